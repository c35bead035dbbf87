.. Written by `tresk drivers --corner ss_125C_1p08V --write`; do not edit.

Driver models at ss_125C_1p08V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 680 fit runs and 281 playback runs, 3076 s of child CPU time, 533 s wall.

Made from:

- library sha256 bb14f3fc897cc1a3e9e1f202b545c7b5538667fc64bc1ac663c8f672d6854700
- tables sha256 1adea05d6fc18c4fc2fe10a319b4309204264ce85748497679bbf98b48470af8
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.712  +3.49    -2.77    +3.56     -3.35     0.381    straight_metal1_1000um  0.005
sg13g2_inv_4    A           fall  13  0    0.734  +3.40    +3.18    +3.51     -3.67     0.341    straight_metal1_2000um  0.005
sg13g2_nand3_1  A_B1_C1     rise  10  3    0.578  +2.87    -1.55    +2.89     -1.62     0.145    straight_metal1_2000um  0.005
sg13g2_nand3_1  A_B1_C1     fall  10  3    0.377  +1.88    -1.15    +1.89     -1.17     0.477    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  10  3    0.567  +2.82    -1.49    +2.84     -1.56     0.167    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     fall  10  3    0.372  +1.86    -1.15    +1.86     -1.17     0.498    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  10  3    0.560  +2.78    -1.43    +2.80     -1.50     0.136    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     fall  10  3    0.370  +1.85    -1.15    +1.85     -1.17     0.431    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.391  +1.95    -0.81    +1.96     -0.83     0.192    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.472  +2.35    -1.77    +2.36     -1.81     0.249    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.381  +1.90    -0.78    +1.91     -0.80     0.471    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.468  +2.33    -1.77    +2.34     -1.81     0.475    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.484  +2.41    -1.09    +2.42     -1.12     0.236    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.738  +3.24    -3.57    +3.26     -3.69     0.136    stacked_2000um          0.2717
sg13g2_xnor2_1  A_B0        rise  11  2    0.379  +1.89    -0.77    +1.90     -0.79     0.445    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.466  +2.32    -1.76    +2.33     -1.80     0.486    straight_metal1_2000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  11  2    0.516  +2.56    -1.65    +2.58     -1.72     0.441    straight_metal1_2000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  12  1    1.075  +2.53    -4.25    +2.55     -5.37     0.479    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  11  2    0.517  +2.56    -1.65    +2.58     -1.73     0.443    straight_metal1_2000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  12  1    1.075  +2.53    -4.25    +2.55     -5.37     0.479    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  11  2    0.513  +2.55    -1.65    +2.57     -1.72     0.497    straight_metal1_2000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  12  1    1.073  +2.51    -4.24    +2.54     -5.36     0.465    straight_metal1_5000um  0.005
sg13g2_buf_8    A           rise  13  0    0.804  +2.22    +4.02    +1.16     +2.60     0.115    straight_metal1_2000um  0.005
sg13g2_buf_8    A           fall  13  0    1.427  +3.14    +7.13    +0.93     +5.23     0.496    straight_metal1_2000um  0.005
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
straight_metal2_100um       0.04601  24  0    0.094  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.172  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.235  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.254  sg13g2_inv_4:A:fall
stacked_2000um              0.2717   24  0    1.334  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.258  sg13g2_inv_4:A:fall
straight_metal2_20um        1.604    24  0    0.462  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_2000um      1.604    18  6    0.603  sg13g2_inv_4:A:rise
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.286521 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.399773 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 rise 1.604 ns straight_metal2_2000um, 186.1 fF: ratio 0.279
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.313708 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.420654 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 fall 1.604 ns straight_metal2_2000um, 186.1 fF: not played: (1.604 ns, 0.182184 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.286655 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.399876 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 1.604 ns straight_metal2_2000um, 186.1 fF: ratio 0.275
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.313706 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.420653 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 fall 1.604 ns straight_metal2_2000um, 186.1 fF: not played: (1.604 ns, 0.182184 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.28677 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.399964 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 1.604 ns straight_metal2_2000um, 186.1 fF: ratio 0.272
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
