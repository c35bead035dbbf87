.. Written by `tresk drivers --corner ff_125C_1p32V --write`; do not edit.

Driver models at ff_125C_1p32V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 520 fit runs and 309 playback runs. The start of the command that wrote this file made 0 of them and read 829 from the records of earlier starts and commands, in 0 s of child CPU time and 75 s wall.

Made from:

- library sha256 8c5518723df6a48fd91720cc806226a6f0a6e880bd9f5dd250099b6dff4285dc
- tables sha256 bd6e32bb3b7a7fde25ad6644298bfefbf148aa594c935ccd378f6c87d9fcaaf7
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near    between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.587  +2.92    -1.68    +2.93     -1.93     10.490  0.450    straight_metal2_2000um  snk0  1.604
sg13g2_inv_4    A           fall  13  0    0.630  +3.15    +0.85    +2.73     -0.60     9.850   0.456    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  12  1    0.626  +3.13    -1.24    +3.08     -1.60     3.051   0.473    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  12  1    0.800  +3.97    -0.78    +4.00     -0.97     1.207   0.413    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  12  1    0.616  +3.08    -1.14    +3.05     -1.50     2.993   0.444    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  12  1    0.795  +3.94    -0.78    +3.97     -0.97     1.197   0.414    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  12  1    0.608  +3.04    -1.05    +3.04     -1.40     2.939   0.436    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  12  1    0.793  +3.93    -0.78    +3.97     -0.97     1.195   0.483    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.772  +3.81    -0.90    +3.86     -1.16     1.397   0.462    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  12  1    0.887  +4.36    -1.21    +4.43     -1.58     1.723   0.472    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.763  +3.76    -0.85    +3.81     -1.11     1.375   0.430    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  12  1    0.884  +4.35    -1.21    +4.42     -1.58     1.716   0.494    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  12  1    0.752  +3.76    -1.16    +3.61     -1.59     1.905   0.489    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  12  1    0.762  +3.76    -2.15    +3.81     -2.64     3.649   0.470    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  12  1    0.761  +3.75    -0.83    +3.80     -1.09     1.370   0.451    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  12  1    0.883  +4.35    -1.20    +4.42     -1.57     1.715   0.491    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.659  +2.32    -1.72    +1.42     -3.30     5.777   0.490    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.809  +1.80    -2.04    +0.75     -4.05     5.915   0.445    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.659  +2.32    -1.72    +1.42     -3.30     5.779   0.491    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.811  +1.79    -2.05    +0.74     -4.05     5.915   0.445    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.658  +2.32    -1.71    +1.42     -3.29     5.757   0.484    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.813  +1.78    -2.06    +0.73     -4.06     5.911   0.413    straight_metal1_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    1.280  +0.43    +6.40    -0.36     +4.75     5.161   0.458    stacked_2000um          snk0  0.2717
sg13g2_buf_8    A           fall  13  0    1.523  +0.57    +7.61    -0.26     +5.79     4.573   0.482    stacked_2000um          snk0  0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.090  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal1_1000um      0.005    24  0    1.088  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.398  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   0.813  sg13g2_mux2_1:S_A00_A11:fall
straight_metal5_5000um      0.005    24  0    0.904  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.487  sg13g2_nand3_1:C_A1_B1:rise
stacked_200um               0.04601  24  0    0.451  sg13g2_nand3_1:A_B1_C1:rise
wide_metal2_1000um          0.04601  24  0    0.267  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.340  sg13g2_a21oi_1:B1_A10_A20:rise
stacked_2000um              0.2717   24  0    1.523  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.287  sg13g2_inv_4:A:fall
straight_metal2_20um        1.604    24  0    0.486  sg13g2_mux2_1:S_A00_A11:rise
straight_metal2_2000um      1.604    24  0    0.904  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.632
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.375395 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.32 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.618
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.375397 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.32 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.605
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.375396 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.32 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.841
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.896
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.833
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.894
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.746
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.806
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.832
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.894
