.. Written by `tresk drivers --corner ss_125C_1p08V --write`; do not edit.

Driver models at ss_125C_1p08V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 680 fit runs and 284 playback runs, 964 made and 0 read from their records, 2598 s of child CPU time, 389 s wall.

Made from:

- library sha256 bb14f3fc897cc1a3e9e1f202b545c7b5538667fc64bc1ac663c8f672d6854700
- tables sha256 ff3718d7f44f3e45ef1fa1321e9167af356f38fb719051f36f7cdfac86023ffa
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 c6c068ec78a9084a7b3a7743822957e5d7ff38c99d9a1f7ca056e92e3ce68890

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near   between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.694  +3.42    -1.07    +3.47     -1.38     8.835  0.381    straight_metal1_1000um  snk0  0.005
sg13g2_inv_4    A           fall  13  0    0.881  +1.64    -2.78    +0.84     -4.41     6.835  0.341    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.509  +2.53    -1.33    +2.55     -1.42     0.685  0.145    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.318  +1.59    -0.97    +1.59     -0.99     0.349  0.477    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.501  +2.49    -1.28    +2.50     -1.37     0.669  0.167    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.314  +1.57    -0.97    +1.57     -0.99     0.345  0.498    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.495  +2.46    -1.23    +2.47     -1.32     0.658  0.136    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.313  +1.56    -0.97    +1.56     -0.99     0.344  0.431    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.331  +1.65    -0.68    +1.66     -0.71     0.372  0.192    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.405  +2.02    -1.51    +2.03     -1.56     0.467  0.249    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.324  +1.62    -0.66    +1.62     -0.69     0.363  0.471    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.403  +2.01    -1.51    +2.01     -1.56     0.464  0.475    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.413  +2.06    -0.92    +2.07     -0.97     0.490  0.236    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.654  +2.91    -3.11    +2.92     -3.27     0.892  0.136    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.322  +1.61    -0.65    +1.61     -0.68     0.361  0.445    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.401  +2.00    -1.50    +2.01     -1.56     0.462  0.486    straight_metal1_2000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  12  1    0.647  +3.20    -1.97    +3.23     -2.20     1.064  0.441    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  12  1    0.879  +3.19    -4.02    +3.24     -4.40     1.372  0.479    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  12  1    0.647  +3.20    -1.97    +3.23     -2.20     1.064  0.443    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  12  1    0.879  +3.19    -4.02    +3.24     -4.40     1.372  0.479    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  12  1    0.645  +3.19    -1.97    +3.22     -2.20     1.060  0.497    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  12  1    0.879  +3.19    -4.01    +3.24     -4.39     1.398  0.465    straight_metal5_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    0.734  +1.75    +3.67    -0.42     +2.32     4.609  0.115    straight_metal1_5000um  snk0  0.005
sg13g2_buf_8    A           fall  13  0    1.228  +2.20    +6.14    +0.43     +4.62     3.456  0.496    straight_metal5_5000um  snk0  0.005
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.148  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    0.724  sg13g2_inv_4:A:fall
straight_metal1_2000um      0.005    24  0    0.938  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    4   20   0.951  sg13g2_buf_8:A:fall
straight_metal5_5000um      0.005    10  14   1.228  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.089  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.118  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.194  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.191  sg13g2_inv_4:A:rise
stacked_2000um              0.2717   24  0    0.656  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.193  sg13g2_inv_4:A:rise
straight_metal2_20um        1.604    24  0    0.465  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_2000um      1.604    24  0    0.518  sg13g2_inv_4:A:rise
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.366718 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.258438 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.393716 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269699 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.366851 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.258493 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.393715 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269698 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.366966 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.258541 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.393715 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269698 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.395505 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.270448 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.378441 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.26332 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.395567 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.270473 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.378436 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.263318 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.385707 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.266351 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.335119 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.2453 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.395607 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.27049 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.378501 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.263345 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_mux2_1 A0_A10_S0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.723
- sg13g2_mux2_1 A0_A10_S0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.052
- sg13g2_mux2_1 A1_A00_S1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.723
- sg13g2_mux2_1 A1_A00_S1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.052
- sg13g2_mux2_1 S_A00_A11 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.721
- sg13g2_mux2_1 S_A00_A11 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.052
