.. Written by `tresk drivers --corner ff_m40C_1p32V --write`; do not edit.

Driver models at ff_m40C_1p32V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 564 fit runs and 312 playback runs. The start of the command that wrote this file made 0 of them and read 876 from the records of earlier starts and commands, in 0 s of child CPU time and 86 s wall.

Made from:

- library sha256 5e344bf5e5faca791b05d1839a25ca9af488a2f72768e5cc902d9e50c856bc9f
- tables sha256 eacc6bc3d57501bb0a588d128a17d6c9f205be3398029169cb6bb5b2ffb8ff11
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near   between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.626  +3.13    +0.85    +2.69     -0.55     9.751  0.455    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.694  +3.47    +2.01    +2.94     +0.22     8.749  0.498    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  12  1    0.684  +3.42    -1.49    +3.34     -1.95     3.690  0.492    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  12  1    0.934  +4.63    -1.40    +4.67     -1.68     1.485  0.497    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  12  1    0.673  +3.37    -1.38    +3.31     -1.83     3.610  0.446    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  12  1    0.928  +4.59    -1.40    +4.64     -1.68     1.473  0.490    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  12  1    0.667  +3.33    -1.27    +3.30     -1.72     3.539  0.474    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  12  1    0.926  +4.59    -1.40    +4.63     -1.68     1.469  0.434    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.866  +4.27    -1.16    +4.33     -1.48     1.604  0.484    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  12  1    0.965  +4.76    -1.91    +4.82     -2.46     2.127  0.479    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.855  +4.21    -1.11    +4.27     -1.43     1.576  0.456    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  12  1    0.962  +4.74    -1.91    +4.81     -2.46     2.117  0.459    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  12  1    0.825  +4.12    -1.42    +3.95     -1.95     2.222  0.334    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  12  1    0.845  +2.38    -2.73    +1.55     -4.22     4.739  0.453    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  12  1    0.852  +4.20    -1.09    +4.26     -1.41     1.569  0.411    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  12  1    0.960  +4.73    -1.90    +4.80     -2.45     2.114  0.459    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.729  +2.11    -1.73    +1.06     -3.65     6.727  0.487    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.841  +2.17    -2.71    +1.43     -4.20     6.015  0.435    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.730  +2.11    -1.74    +1.06     -3.65     6.730  0.487    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.840  +2.17    -2.71    +1.43     -4.20     6.016  0.434    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.729  +2.11    -1.73    +1.06     -3.65     6.695  0.482    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.843  +2.14    -2.73    +1.41     -4.22     6.033  0.449    straight_metal5_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    1.459  +0.43    +7.30    -0.37     +5.86     5.425  0.486    stacked_2000um          snk0  0.2717
sg13g2_buf_8    A           fall  13  0    1.825  +0.66    +9.12    -0.18     +7.48     4.572  0.496    stacked_2000um          snk0  0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.060  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    1.522  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.522  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   0.761  sg13g2_mux2_1:S_A00_A11:fall
straight_metal5_5000um      0.005    24  0    0.965  sg13g2_a21oi_1:A1_A21_B10:fall
straight_metal2_100um       0.04601  24  0    0.473  sg13g2_nand3_1:C_A1_B1:rise
stacked_200um               0.04601  24  0    0.466  sg13g2_nand3_1:A_B1_C1:rise
wide_metal2_1000um          0.04601  24  0    0.290  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.409  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    1.825  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.353  sg13g2_inv_4:A:fall
straight_metal2_20um        1.604    24  0    0.480  sg13g2_mux2_1:S_A00_A11:rise
straight_metal2_2000um      1.604    24  0    1.228  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.699
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.056
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.686
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.051
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.675
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.050
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.907
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.856
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.899
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.854
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.770
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.755
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.898
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.854
