.. Written by `tresk drivers --corner tt_m40C_1p20V --write`; do not edit.

Driver models at tt_m40C_1p20V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 676 fit runs and 299 playback runs. The start of the command that wrote this file made 0 of them and read 975 from the records of earlier starts and commands, in 0 s of child CPU time and 96 s wall.

Made from:

- library sha256 3840d63c24b9b8ce902109e5506d6e1ae4b0b54e702f44b767ebe5600804d839
- tables sha256 bad205053fd55bd8f49556a07e0c2fc2ada374ff1847d31de9c680a4692664f5
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near    between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.721  +3.60    -0.70    +3.30     -1.78     9.250   0.281    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.691  +3.45    +0.08    +3.09     -1.51     11.063  0.487    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.672  +3.32    -1.60    +3.36     -1.84     1.160   0.499    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.503  +2.51    -1.45    +2.51     -1.52     0.593   0.227    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.663  +3.28    -1.53    +3.32     -1.76     1.130   0.148    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.497  +2.48    -1.45    +2.48     -1.52     0.586   0.451    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.657  +3.25    -1.45    +3.29     -1.69     1.109   0.467    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.495  +2.47    -1.45    +2.48     -1.52     0.583   0.482    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.501  +2.50    -0.90    +2.51     -0.96     0.614   0.440    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.619  +3.08    -2.14    +3.09     -2.28     0.796   0.156    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.490  +2.44    -0.86    +2.45     -0.93     0.598   0.472    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.615  +3.06    -2.13    +3.08     -2.27     0.791   0.341    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.601  +2.99    -1.17    +3.01     -1.29     0.814   0.200    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.852  +3.72    -3.83    +3.78     -4.26     1.435   0.490    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.489  +2.43    -0.84    +2.44     -0.91     0.595   0.390    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.612  +3.04    -2.13    +3.06     -2.27     0.787   0.189    straight_metal1_2000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.685  +2.83    -2.31    +2.21     -3.43     3.713   0.479    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    1.038  +1.10    -3.33    +0.20     -5.19     3.826   0.488    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.686  +2.83    -2.31    +2.21     -3.43     3.715   0.480    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    1.037  +1.10    -3.33    +0.20     -5.19     3.827   0.490    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.685  +2.82    -2.31    +2.21     -3.43     3.700   0.421    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    1.037  +1.09    -3.33    +0.19     -5.19     3.836   0.363    straight_metal1_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    1.045  +1.74    +5.22    +0.30     +3.80     5.020   0.467    straight_metal1_2000um  snk0  0.005
sg13g2_buf_8    A           fall  13  0    1.668  +2.47    +8.34    +0.95     +6.69     3.767   0.448    straight_metal1_2000um  snk0  0.005
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.089  sg13g2_mux2_1:S_A00_A11:rise
straight_metal1_1000um      0.005    24  0    1.005  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.668  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   1.038  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal5_5000um      0.005    10  14   1.174  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.545  sg13g2_nand3_1:A_B1_C1:rise
stacked_200um               0.04601  24  0    0.334  sg13g2_inv_4:A:fall
wide_metal2_1000um          0.04601  24  0    0.264  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.266  sg13g2_mux2_1:A1_A00_S1:rise
stacked_2000um              0.2717   24  0    1.611  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.387  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.465  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal2_2000um      1.604    24  0    0.810  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.329146 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.721
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.371644 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.725
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.329247 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.719
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.371641 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.720
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.329344 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.719
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.371641 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.719
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.37735 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.718
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.344987 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.836
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.377402 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.710
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.344992 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.834
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.361128 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.801
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.049
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 1.023
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.377439 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.709
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.345077 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.831
