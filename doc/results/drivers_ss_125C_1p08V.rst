.. Written by `tresk drivers --corner ss_125C_1p08V --write`; do not edit.

Driver models at ss_125C_1p08V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 688 fit runs and 278 playback runs. The start of the command that wrote this file made 0 of them and read 966 from the records of earlier starts and commands, in 0 s of child CPU time and 82 s wall.

Made from:

- library sha256 de6dd110f78af36b48273e18f85380c741c3c2d10b6e00eb2c979b0083217ce6
- tables sha256 6ca91092b552dc39a75299e2cc7e1592fadd1b1c531f309eed2e34947ef85e2c
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near   between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.696  +3.43    -1.10    +3.48     -1.42     8.854  0.380    straight_metal1_1000um  snk0  0.005
sg13g2_inv_4    A           fall  13  0    0.880  +1.64    -2.77    +0.84     -4.40     6.835  0.346    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     rise  10  3    0.388  +1.93    -1.15    +1.94     -1.21     0.480  0.157    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     fall  10  3    0.256  +1.28    -0.81    +1.28     -0.83     0.275  0.484    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  B_A1_C1     rise  10  3    0.382  +1.90    -1.10    +1.91     -1.16     0.470  0.132    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  B_A1_C1     fall  10  3    0.254  +1.27    -0.81    +1.27     -0.83     0.272  0.431    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  C_A1_B1     rise  10  3    0.377  +1.88    -1.05    +1.88     -1.11     0.462  0.140    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  C_A1_B1     fall  10  3    0.247  +1.23    -0.81    +1.23     -0.83     0.265  0.386    stacked_2000um          snk0  0.2717
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.331  +1.65    -0.68    +1.66     -0.71     0.372  0.146    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.405  +2.02    -1.51    +2.03     -1.56     0.467  0.248    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.324  +1.62    -0.66    +1.62     -0.69     0.363  0.470    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.403  +2.01    -1.51    +2.01     -1.56     0.464  0.468    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.413  +2.06    -0.92    +2.07     -0.97     0.490  0.234    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.655  +2.91    -3.11    +2.92     -3.28     0.893  0.135    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.322  +1.61    -0.65    +1.61     -0.67     0.361  0.445    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.401  +2.00    -1.50    +2.01     -1.56     0.463  0.138    straight_metal1_2000um  snk0  0.005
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
straight_metal1_1000um      0.005    24  0    0.728  sg13g2_inv_4:A:fall
straight_metal1_2000um      0.005    18  6    0.938  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    4   20   0.951  sg13g2_buf_8:A:fall
straight_metal5_5000um      0.005    10  14   1.228  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.093  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.133  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.194  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.179  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    0.656  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.178  sg13g2_inv_4:A:rise
straight_metal2_20um        1.604    24  0    0.465  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_2000um      1.604    24  0    0.535  sg13g2_inv_4:A:rise
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_2000um, 169.6 fF: not played: (0.005 ns, 0.160705 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.366877 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.258504 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_2000um, 169.6 fF: not played: (0.005 ns, 0.164841 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.393808 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269737 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_2000um, 169.6 fF: not played: (0.005 ns, 0.160727 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.367024 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.258565 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_2000um, 169.6 fF: not played: (0.005 ns, 0.164841 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.393808 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269737 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_2000um, 169.6 fF: not played: (0.005 ns, 0.160747 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.367154 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.258619 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_2000um, 169.6 fF: not played: (0.005 ns, 0.164841 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.393808 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269737 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.16 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.395565 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.270473 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.378544 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.263363 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.395634 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.270501 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.378542 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.263362 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.385776 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.26638 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.335245 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.245349 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.395678 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.27052 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.378611 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.263391 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_mux2_1 A0_A10_S0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.723
- sg13g2_mux2_1 A0_A10_S0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.052
- sg13g2_mux2_1 A1_A00_S1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.723
- sg13g2_mux2_1 A1_A00_S1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.052
- sg13g2_mux2_1 S_A00_A11 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.721
- sg13g2_mux2_1 S_A00_A11 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.052
