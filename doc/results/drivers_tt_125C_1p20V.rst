.. Written by `tresk drivers --corner tt_125C_1p20V --write`; do not edit.

Driver models at tt_125C_1p20V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 588 fit runs and 298 playback runs, 886 made and 0 read from their records, 2426 s of child CPU time, 359 s wall.

Made from:

- library sha256 83800f592683e1dfcff93d50d12a383e696f0335f0a585094a79e2a1ee3910ce
- tables sha256 c72a2d30dbb3a9cfb70bdfaf9a773b4e1025091ea8f1b276616ad4633ae6c0e2
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 c6c068ec78a9084a7b3a7743822957e5d7ff38c99d9a1f7ca056e92e3ce68890

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near   between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.748  +3.74    -0.69    +3.51     -1.60     9.459  0.489    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.742  +3.71    -0.82    +3.47     -2.09     9.773  0.288    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.611  +3.02    -1.24    +3.06     -1.43     1.027  0.354    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.468  +2.33    -0.82    +2.34     -0.87     0.548  0.474    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.600  +2.97    -1.17    +3.00     -1.36     1.000  0.148    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.462  +2.30    -0.81    +2.31     -0.87     0.541  0.478    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.591  +2.92    -1.10    +2.96     -1.29     0.977  0.143    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.461  +2.30    -0.82    +2.30     -0.87     0.539  0.426    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.459  +2.29    -0.61    +2.29     -0.66     0.562  0.431    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.580  +2.89    -1.30    +2.90     -1.41     0.737  0.489    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.489  -2.44    -1.56    -2.44     -1.56     0.547  0.492    straight_metal2_20um    snk0  1.604
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.576  +2.87    -1.31    +2.88     -1.41     0.731  0.454    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.547  +2.72    -0.84    +2.73     -0.93     0.737  0.299    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.755  +3.73    -2.83    +3.77     -3.15     1.304  0.324    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.445  +2.22    -0.56    +2.23     -0.61     0.544  0.403    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.575  +2.86    -1.30    +2.87     -1.40     0.730  0.495    straight_metal1_2000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.650  +3.25    -1.78    +3.18     -2.22     3.238  0.483    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.918  +2.19    -3.16    +1.48     -4.59     3.633  0.433    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.650  +3.25    -1.78    +3.18     -2.22     3.239  0.483    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.918  +2.19    -3.16    +1.48     -4.59     3.634  0.439    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.648  +3.24    -1.78    +3.17     -2.22     3.228  0.466    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.918  +2.19    -3.16    +1.47     -4.59     3.630  0.427    straight_metal1_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    0.897  +2.01    +4.49    +0.03     +3.19     4.680  0.483    straight_metal5_5000um  snk0  0.005
sg13g2_buf_8    A           fall  13  0    1.398  +2.03    +6.99    +0.61     +5.33     3.726  0.492    straight_metal1_2000um  snk0  0.005
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.115  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal1_1000um      0.005    24  0    0.710  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.398  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   0.918  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal5_5000um      0.005    10  14   1.115  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.352  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.395  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.199  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.394  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    1.201  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.333  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.489  sg13g2_a21oi_1:A2_A11_B10:rise
straight_metal2_2000um      1.604    24  0    0.547  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.342955 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.684
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.382932 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.687
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.343098 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.679
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.382934 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.683
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.343227 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.675
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.382934 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.681
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.383987 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.663
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.361984 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.812
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.384056 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.654
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.361985 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.809
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.370134 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.737
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.301574 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.810
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.384097 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.652
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.362021 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.808
