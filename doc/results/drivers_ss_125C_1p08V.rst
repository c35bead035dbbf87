.. Written by `tresk drivers --corner ss_125C_1p08V --write`; do not edit.

Driver models at ss_125C_1p08V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 360 fit runs and 281 playback runs, 2085 s of child CPU time, 275 s wall.

Made from:

- library sha256 bb14f3fc897cc1a3e9e1f202b545c7b5538667fc64bc1ac663c8f672d6854700
- tables sha256 25c505eeac0aed14e12a0142de91a7551298f984829414c0065f8c7f60d602f9
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.918  +3.49    -4.34    +3.56     -4.59     0.723    straight_metal2_2000um  1.604
sg13g2_inv_4    A           fall  13  0    0.923  +3.40    -4.30    +3.51     -4.62     0.685    straight_metal2_2000um  1.604
sg13g2_nand3_1  A_B1_C1     rise  10  3    0.655  -3.27    -1.86    -3.27     -1.86     0.686    straight_metal2_20um    1.604
sg13g2_nand3_1  A_B1_C1     fall  10  3    0.454  -2.27    -1.80    -2.27     -1.80     0.562    straight_metal2_20um    1.604
sg13g2_nand3_1  B_A1_C1     rise  10  3    0.646  -3.23    -2.13    -3.23     -2.13     0.665    straight_metal2_20um    1.604
sg13g2_nand3_1  B_A1_C1     fall  10  3    0.486  -1.88    -2.43    -1.88     -2.43     0.758    straight_metal2_20um    1.604
sg13g2_nand3_1  C_A1_B1     rise  10  3    0.636  -3.18    -2.26    -3.18     -2.26     0.657    straight_metal2_20um    1.604
sg13g2_nand3_1  C_A1_B1     fall  10  3    0.470  -2.35    -1.24    -2.35     -1.24     0.594    straight_metal2_20um    1.604
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.463  -2.32    -1.78    -2.32     -1.78     0.812    straight_metal2_20um    1.604
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.541  -2.70    -2.16    -2.70     -2.16     0.703    straight_metal2_20um    1.604
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.505  -2.52    -1.93    -2.52     -1.93     0.735    straight_metal2_20um    1.604
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.499  -2.49    -2.34    -2.49     -2.34     0.678    straight_metal2_20um    1.604
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.542  -2.71    -1.68    -2.71     -1.68     0.887    straight_metal2_20um    1.604
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.738  +3.24    -3.57    +3.26     -3.69     0.694    stacked_2000um          0.2717
sg13g2_xnor2_1  A_B0        rise  11  2    0.491  -2.46    -2.26    -2.46     -2.26     0.678    straight_metal2_20um    1.604
sg13g2_xnor2_1  A_B0        fall  11  2    0.500  -2.50    -2.12    -2.50     -2.12     0.743    straight_metal2_20um    1.604
sg13g2_mux2_1   A0_A10_S0   rise  11  2    0.533  -2.67    -1.69    -2.67     -1.72     0.535    straight_metal2_20um    1.604
sg13g2_mux2_1   A0_A10_S0   fall  12  1    1.075  +2.53    -4.25    +2.55     -5.37     0.603    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  11  2    0.533  -2.67    -1.69    -2.67     -1.73     0.535    straight_metal2_20um    1.604
sg13g2_mux2_1   A1_A00_S1   fall  12  1    1.075  +2.53    -4.25    +2.55     -5.37     0.583    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  11  2    0.513  -2.57    -1.68    +2.57     -1.72     0.516    straight_metal1_2000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  12  1    1.073  +2.51    -4.24    +2.54     -5.36     0.574    straight_metal1_5000um  0.005
sg13g2_buf_8    A           rise  13  0    0.804  -2.59    +4.02    -2.59     +2.60     0.595    straight_metal1_2000um  0.005
sg13g2_buf_8    A           fall  13  0    1.427  +3.14    +7.13    -2.75     +5.49     0.562    straight_metal1_2000um  0.005
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.155  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    0.712  sg13g2_inv_4:A:rise
straight_metal1_2000um      0.005    24  0    1.427  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    7   17   1.075  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal5_5000um      0.005    4   20   1.000  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.424  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.620  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.235  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.452  sg13g2_inv_4:A:rise
stacked_2000um              0.2717   24  0    1.389  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.445  sg13g2_inv_4:A:rise
straight_metal2_20um        1.604    24  0    0.655  sg13g2_nand3_1:A_B1_C1:rise
straight_metal2_2000um      1.604    18  6    0.923  sg13g2_inv_4:A:fall
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.286521 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.399773 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 rise 1.604 ns straight_metal2_2000um, 186.1 fF: ratio 0.260
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.313708 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.420654 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 fall 1.604 ns straight_metal2_2000um, 186.1 fF: not played: (1.604 ns, 0.182184 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.286655 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.399876 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 1.604 ns straight_metal2_2000um, 186.1 fF: ratio 0.259
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.313706 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.420653 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 fall 1.604 ns straight_metal2_2000um, 186.1 fF: not played: (1.604 ns, 0.182184 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.28677 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.399964 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 1.604 ns straight_metal2_2000um, 186.1 fF: ratio 0.259
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.313706 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.420653 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 fall 1.604 ns straight_metal2_2000um, 186.1 fF: not played: (1.604 ns, 0.182184 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.315507 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.422041 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.29833 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.408832 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.315569 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.422089 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.298325 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.408828 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.305647 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.414452 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.254771 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.37537 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.31561 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.42212 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.29839 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.408878 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_mux2_1 A0_A10_S0 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.670
- sg13g2_mux2_1 A0_A10_S0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.708
- sg13g2_mux2_1 A0_A10_S0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.962
- sg13g2_mux2_1 A1_A00_S1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.670
- sg13g2_mux2_1 A1_A00_S1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.708
- sg13g2_mux2_1 A1_A00_S1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.962
- sg13g2_mux2_1 S_A00_A11 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.669
- sg13g2_mux2_1 S_A00_A11 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.707
- sg13g2_mux2_1 S_A00_A11 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.962
