.. Written by `tresk drivers --corner ff_25C_1p32V --write`; do not edit.

Driver models at ff_25C_1p32V
=============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 560 fit runs and 312 playback runs. The start of the command that wrote this file made 0 of them and read 872 from the records of earlier starts and commands, in 0 s of child CPU time and 82 s wall.

Made from:

- library sha256 9a38f26e7c349f1902b0408a033b6597953806ac1981ca3f3efadb44f3b870c8
- tables sha256 f99c2ec692bcdf98dc654ef898db7996d52d2860831d6e2052ea8de2635af6b1
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near    between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.590  +2.95    +0.62    +2.54     -0.70     10.140  0.454    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.656  +3.28    +1.52    +2.78     -0.15     9.081   0.493    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  12  1    0.665  +3.32    -1.36    +3.27     -1.77     3.348   0.468    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  12  1    0.901  +4.46    -1.09    +4.51     -1.34     1.417   0.499    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  12  1    0.655  +3.27    -1.30    +3.25     -1.70     3.281   0.466    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  12  1    0.895  +4.44    -1.09    +4.48     -1.34     1.406   0.452    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  12  1    0.647  +3.23    -1.20    +3.23     -1.60     3.218   0.460    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  12  1    0.894  +4.43    -1.09    +4.47     -1.35     1.402   0.456    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.829  +4.09    -1.05    +4.14     -1.34     1.499   0.473    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  12  1    0.951  +4.69    -1.58    +4.76     -2.07     2.026   0.463    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.818  +4.04    -1.00    +4.09     -1.29     1.474   0.477    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  12  1    0.948  +4.67    -1.58    +4.74     -2.07     2.016   0.495    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  12  1    0.802  +4.01    -1.32    +3.87     -1.79     2.058   0.344    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  12  1    0.788  +2.71    -2.60    +1.97     -3.94     4.412   0.448    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  12  1    0.816  +4.03    -0.98    +4.08     -1.27     1.468   0.483    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  12  1    0.947  +4.67    -1.57    +4.73     -2.06     2.014   0.413    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.699  +2.26    -1.76    +1.28     -3.49     6.271   0.500    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.840  +1.14    -1.77    -0.09     -4.20     6.143   0.376    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.699  +2.26    -1.76    +1.28     -3.49     6.273   0.443    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.847  +1.12    -1.80    -0.11     -4.23     6.140   0.377    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.698  +2.25    -1.75    +1.28     -3.49     6.245   0.499    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.841  +1.12    -1.77    -0.11     -4.21     6.152   0.418    straight_metal1_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    1.366  +0.42    +6.83    -0.38     +5.33     5.572   0.492    stacked_2000um          snk0  0.2717
sg13g2_buf_8    A           fall  13  0    1.721  +0.67    +8.60    -0.17     +6.91     4.541   0.480    stacked_2000um          snk0  0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.071  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    1.360  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.483  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   0.847  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal5_5000um      0.005    24  0    0.951  sg13g2_a21oi_1:A1_A21_B10:fall
straight_metal2_100um       0.04601  24  0    0.463  sg13g2_nand3_1:C_A1_B1:rise
stacked_200um               0.04601  24  0    0.450  sg13g2_a21oi_1:B1_A10_A20:fall
wide_metal2_1000um          0.04601  24  0    0.289  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.375  sg13g2_buf_8:A:rise
stacked_2000um              0.2717   24  0    1.721  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.323  sg13g2_buf_8:A:fall
straight_metal2_20um        1.604    24  0    0.503  sg13g2_mux2_1:S_A00_A11:rise
straight_metal2_2000um      1.604    24  0    1.105  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.671
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.042
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.660
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.037
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.647
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.036
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.889
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.890
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.881
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.888
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.770
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.837
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.879
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.888
