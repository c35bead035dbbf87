.. Written by `tresk drivers --corner ff_m40C_1p32V --write`; do not edit.

Driver models at ff_m40C_1p32V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 564 fit runs and 312 playback runs, 876 made and 0 read from their records, 2408 s of child CPU time, 358 s wall.

Made from:

- library sha256 a73411a4321a5cfa76263485023e30a306b573df4398dbf64dd0e30205408cac
- tables sha256 beeb670af6b8c1df8fc3554f9b66a9db3dad938defb97c2d26fc932bf2d14ecb
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 c6c068ec78a9084a7b3a7743822957e5d7ff38c99d9a1f7ca056e92e3ce68890

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near   between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.668  +3.34    +0.70    +2.91     -0.70     9.744  0.455    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.741  +3.71    +2.05    +3.18     +0.27     8.748  0.479    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  13  0    0.698  +2.21    -1.59    +1.12     -3.49     7.540  0.462    straight_metal1_5000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  12  1    0.934  +4.63    -1.40    +4.67     -1.68     1.485  0.497    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  13  0    0.688  +2.18    -1.54    +1.09     -3.44     7.391  0.462    straight_metal1_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  12  1    0.928  +4.59    -1.40    +4.64     -1.68     1.473  0.484    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  13  0    0.677  +2.16    -1.49    +1.08     -3.39     7.253  0.474    straight_metal1_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  12  1    0.926  +4.59    -1.40    +4.63     -1.68     1.469  0.433    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.865  +4.27    -1.16    +4.33     -1.48     1.604  0.483    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  13  0    0.965  +4.76    -1.91    +4.82     -2.46     3.927  0.484    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.854  +4.21    -1.11    +4.27     -1.43     1.575  0.457    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  13  0    0.961  +4.74    -1.91    +4.81     -2.46     3.912  0.460    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  13  0    0.824  +4.12    -1.43    +3.95     -1.95     4.271  0.343    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  13  0    0.847  +2.38    -2.74    +1.55     -4.23     7.872  0.464    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  12  1    0.852  +4.20    -1.09    +4.26     -1.41     1.569  0.411    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  13  0    0.960  +4.73    -1.89    +4.80     -2.44     3.909  0.457    straight_metal5_5000um  snk0  0.005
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
straight_metal1_5000um      0.005    18  6    0.856  sg13g2_a21oi_1:A1_A21_B10:fall
straight_metal5_5000um      0.005    24  0    0.965  sg13g2_a21oi_1:A1_A21_B10:fall
straight_metal2_100um       0.04601  24  0    0.471  sg13g2_nand3_1:C_A1_B1:rise
stacked_200um               0.04601  24  0    0.464  sg13g2_nand3_1:A_B1_C1:rise
wide_metal2_1000um          0.04601  24  0    0.289  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.409  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    1.825  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.389  sg13g2_inv_4:A:fall
straight_metal2_20um        1.604    24  0    0.480  sg13g2_mux2_1:S_A00_A11:rise
straight_metal2_2000um      1.604    24  0    1.228  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.055
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.051
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.050
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.907
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.899
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.898
