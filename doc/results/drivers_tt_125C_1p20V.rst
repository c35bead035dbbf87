.. Written by `tresk drivers --corner tt_125C_1p20V --write`; do not edit.

Driver models at tt_125C_1p20V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 584 fit runs and 292 playback runs. The start of the command that wrote this file made 0 of them and read 876 from the records of earlier starts and commands, in 0 s of child CPU time and 92 s wall.

Made from:

- library sha256 95f5af30d63c39ccf02067da91743b63a28ed1be21737e2ee9cefd547d1c4887
- tables sha256 4d2ba453847fe0943fb9f96ccfd33c4128e1de61d96625550a8fa74ae5409eb1
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near   between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.706  +3.53    -0.59    +3.30     -1.49     9.482  0.500    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.735  +3.67    -0.75    +3.44     -2.01     9.772  0.499    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.611  +3.02    -1.24    +3.06     -1.44     1.027  0.358    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.468  +2.33    -0.82    +2.34     -0.87     0.547  0.472    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.600  +2.96    -1.17    +3.00     -1.36     1.000  0.146    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.462  +2.31    -0.81    +2.31     -0.87     0.541  0.484    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.591  +2.92    -1.10    +2.95     -1.29     0.977  0.142    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.461  +2.30    -0.82    +2.30     -0.87     0.539  0.427    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.459  +2.29    -0.61    +2.29     -0.66     0.562  0.430    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.580  +2.89    -1.31    +2.90     -1.41     0.736  0.498    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.486  -2.43    -1.54    -2.43     -1.54     0.547  0.492    straight_metal2_20um    snk0  1.604
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.576  +2.87    -1.30    +2.88     -1.41     0.731  0.458    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.547  +2.72    -0.84    +2.73     -0.94     0.737  0.311    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.755  +3.73    -2.84    +3.77     -3.15     1.304  0.322    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.445  +2.22    -0.56    +2.23     -0.61     0.544  0.403    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.575  +2.86    -1.30    +2.87     -1.40     0.730  0.494    straight_metal1_2000um  snk0  0.005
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
straight_metal2_100um       0.04601  24  0    0.340  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.394  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.211  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.394  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    1.201  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.333  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.486  sg13g2_a21oi_1:A2_A11_B10:rise
straight_metal2_2000um      1.604    24  0    0.547  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.34305 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.684
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.382988 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.265216 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.3432 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.679
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.382987 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.265216 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.343328 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.676
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.382989 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.265217 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.25 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.384025 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.265649 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.362049 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.812
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.384099 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.26568 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.362048 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.809
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.370178 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.737
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.301465 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.810
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.384141 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.265698 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.362088 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.26 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.808
