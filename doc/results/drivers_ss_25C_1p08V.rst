.. Written by `tresk drivers --corner ss_25C_1p08V --write`; do not edit.

Driver models at ss_25C_1p08V
=============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 668 fit runs and 284 playback runs. The start of the command that wrote this file made 0 of them and read 952 from the records of earlier starts and commands, in 0 s of child CPU time and 81 s wall.

Made from:

- library sha256 e6a2a718bb2ad13401e62d0fb3592271d0f0516bc553d83c637f45ad95786433
- tables sha256 18f2d84e03753aa63eecfe930e7f16087cc56fab94137f6cb3300f2f814be244
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near   between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.714  +1.61    -1.38    +0.44     -3.57     8.240  0.309    straight_metal5_5000um  snk0  0.005
sg13g2_inv_4    A           fall  13  0    0.926  +1.01    -2.79    +0.12     -4.63     6.845  0.489    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.512  +2.55    -1.59    +2.56     -1.69     0.684  0.169    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.318  +1.59    -1.32    +1.59     -1.35     0.351  0.201    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.507  +2.52    -1.54    +2.53     -1.64     0.671  0.143    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.315  +1.57    -1.32    +1.57     -1.35     0.347  0.493    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.502  +2.50    -1.49    +2.51     -1.59     0.662  0.342    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.314  +1.57    -1.32    +1.57     -1.35     0.345  0.420    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.323  +1.61    -0.87    +1.62     -0.90     0.361  0.471    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.414  +2.07    -1.95    +2.07     -2.01     0.478  0.208    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.318  +1.59    -0.85    +1.59     -0.88     0.354  0.462    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.412  +2.05    -1.95    +2.06     -2.01     0.478  0.150    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.408  +2.04    -1.15    +2.04     -1.19     0.481  0.239    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.767  +2.98    -3.64    +3.00     -3.84     1.063  0.152    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.317  +1.58    -0.84    +1.58     -0.87     0.352  0.424    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.409  +2.04    -1.94    +2.04     -2.01     0.477  0.133    straight_metal1_2000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  12  1    0.651  +3.22    -2.31    +3.25     -2.56     1.060  0.383    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  12  1    1.009  +3.12    -4.61    +3.17     -5.05     1.611  0.493    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  12  1    0.651  +3.22    -2.31    +3.25     -2.56     1.060  0.385    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  12  1    1.009  +3.12    -4.61    +3.17     -5.05     1.611  0.494    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  12  1    0.649  +3.21    -2.31    +3.24     -2.55     1.055  0.447    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  12  1    1.007  +3.12    -4.60    +3.17     -5.04     1.641  0.464    straight_metal5_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    0.767  +1.20    +3.84    -0.45     +2.46     4.712  0.468    straight_metal5_5000um  snk0  0.005
sg13g2_buf_8    A           fall  13  0    1.371  +2.54    +6.86    +0.73     +5.30     3.544  0.472    straight_metal5_5000um  snk0  0.005
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =====  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.149  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    0.848  sg13g2_inv_4:A:fall
straight_metal1_2000um      0.005    24  0    1.170  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    4   20   1.005  sg13g2_buf_8:A:fall
straight_metal5_5000um      0.005    10  14   1.371  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.401  sg13g2_inv_4:A:fall
stacked_200um               0.04601  24  0    0.425  sg13g2_inv_4:A:fall
wide_metal2_1000um          0.04601  24  0    0.225  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.382  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    0.960  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.214  sg13g2_buf_8:A:fall
straight_metal2_20um        1.604    24  0    0.096  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_2000um      1.604    24  0    0.545  sg13g2_inv_4:A:rise
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.363644 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.257158 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.389357 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.267876 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.363757 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.257205 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.389358 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.267876 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.363838 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.257239 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.389357 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.267876 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.18 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.394092 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269856 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.372044 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.260655 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.394146 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269879 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.372034 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.260651 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.383785 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.265549 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.323376 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.240417 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.394187 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.269896 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.372141 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 282.4 fF: not played: (0.005 ns, 0.260695 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.17 pF)
- sg13g2_mux2_1 A0_A10_S0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.736
- sg13g2_mux2_1 A0_A10_S0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.174
- sg13g2_mux2_1 A1_A00_S1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.736
- sg13g2_mux2_1 A1_A00_S1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.173
- sg13g2_mux2_1 S_A00_A11 rise 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 0.735
- sg13g2_mux2_1 S_A00_A11 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.172
