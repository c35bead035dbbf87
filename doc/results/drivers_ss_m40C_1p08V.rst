.. Written by `tresk drivers --corner ss_m40C_1p08V --write`; do not edit.

Driver models at ss_m40C_1p08V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 612 fit runs and 284 playback runs. The start of the command that wrote this file made 0 of them and read 896 from the records of earlier starts and commands, in 0 s of child CPU time and 77 s wall.

Made from:

- library sha256 3c28c64310e7487cc98ea58c0433a8fc17d15f4ca0d26d92aff2e97ee4379ce9
- tables sha256 ce282c189a16a43acf571715f6e2365237dcf231189b98f5f24922cca5ae3623
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near   between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.746  +1.22    -1.38    -0.01     -3.73     7.855  0.487    straight_metal5_5000um  snk0  0.005
sg13g2_inv_4    A           fall  13  0    0.941  +0.82    -2.81    -0.08     -4.70     6.803  0.473    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.524  +2.60    -1.78    +2.62     -1.90     0.707  0.167    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.313  +1.56    -1.44    +1.57     -1.47     0.344  0.207    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.520  +2.58    -1.73    +2.60     -1.84     0.697  0.401    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.310  +1.55    -1.44    +1.55     -1.47     0.340  0.488    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.516  +2.57    -1.68    +2.58     -1.79     0.688  0.287    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.309  +1.54    -1.44    +1.55     -1.47     0.339  0.441    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.327  +1.63    -1.02    +1.64     -1.05     0.366  0.469    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.423  +2.09    -2.05    +2.09     -2.12     0.503  0.209    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.323  +1.61    -0.99    +1.61     -1.02     0.360  0.474    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.423  +2.08    -2.05    +2.08     -2.12     0.504  0.474    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.415  +2.07    -1.32    +2.07     -1.37     0.490  0.219    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.794  +3.01    -3.77    +3.03     -3.97     1.106  0.488    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.322  +1.61    -0.98    +1.61     -1.01     0.359  0.466    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.422  +2.06    -2.05    +2.06     -2.11     0.502  0.470    straight_metal1_2000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  12  1    0.654  +3.23    -2.56    +3.27     -2.83     1.088  0.474    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  12  1    1.044  +3.12    -4.77    +3.17     -5.22     1.687  0.458    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  12  1    0.654  +3.23    -2.56    +3.27     -2.83     1.089  0.469    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  12  1    1.044  +3.12    -4.77    +3.17     -5.22     1.687  0.458    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  12  1    0.651  +3.22    -2.56    +3.26     -2.83     1.084  0.409    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  12  1    1.043  +3.13    -4.76    +3.18     -5.21     1.715  0.475    straight_metal5_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    0.849  +1.27    +4.24    -0.42     +2.87     4.608  0.488    straight_metal5_5000um  snk0  0.005
sg13g2_buf_8    A           fall  13  0    1.427  +2.62    +7.14    +0.79     +5.57     3.525  0.492    straight_metal5_5000um  snk0  0.005
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.123  sg13g2_xnor2_1:A_B0:rise
straight_metal1_1000um      0.005    24  0    0.887  sg13g2_inv_4:A:fall
straight_metal1_2000um      0.005    24  0    1.242  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    4   20   1.037  sg13g2_buf_8:A:fall
straight_metal5_5000um      0.005    10  14   1.427  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.421  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.489  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.229  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.346  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    1.022  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.243  sg13g2_buf_8:A:fall
straight_metal2_20um        1.604    24  0    0.470  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_2000um      1.604    24  0    0.567  sg13g2_inv_4:A:rise
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.359417 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.2554 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.388386 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.26747 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.35952 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.255442 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.388386 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.26747 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.359588 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.255471 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.388386 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.26747 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.392003 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.268982 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.370418 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.259978 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.392047 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.370414 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.259976 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.380953 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.264367 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.320143 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.23909 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.392083 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269016 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.370541 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.260029 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_mux2_1 A0_A10_S0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.727
- sg13g2_mux2_1 A0_A10_S0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.210
- sg13g2_mux2_1 A1_A00_S1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.727
- sg13g2_mux2_1 A1_A00_S1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.210
- sg13g2_mux2_1 S_A00_A11 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.727
- sg13g2_mux2_1 S_A00_A11 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.210
