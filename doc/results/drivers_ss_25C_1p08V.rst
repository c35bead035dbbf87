.. Written by `tresk drivers --corner ss_25C_1p08V --write`; do not edit.

Driver models at ss_25C_1p08V
=============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 668 fit runs and 284 playback runs, 3102 s of child CPU time, 536 s wall.

Made from:

- library sha256 afe2494a1e10ffa7ce225178ae48e2f7378d4d84c681429655cffec8d26e55ce
- tables sha256 4a6e102a0efe3411d23ad2335a76beba575db5fad845fa99ed0202f920d117e7
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.720  +3.52    -2.97    +3.60     -3.41     0.309    straight_metal1_1000um  0.005
sg13g2_inv_4    A           fall  13  0    0.789  +3.15    +4.91    +3.27     +4.91     0.482    straight_metal1_1000um  0.005
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.581  +2.89    -1.84    +2.91     -1.92     0.139    straight_metal1_2000um  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.377  +1.88    -1.57    +1.89     -1.59     0.206    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.574  +2.85    -1.78    +2.87     -1.86     0.150    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.372  +1.86    -1.57    +1.86     -1.59     0.461    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.569  +2.82    -1.72    +2.84     -1.80     0.357    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.371  +1.85    -1.57    +1.85     -1.59     0.450    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.383  +1.91    -1.04    +1.91     -1.06     0.438    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.482  +2.40    -2.31    +2.41     -2.35     0.162    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.375  +1.87    -1.01    +1.87     -1.03     0.455    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.479  +2.39    -2.31    +2.39     -2.35     0.137    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.479  +2.38    -1.35    +2.39     -1.39     0.239    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.873  +3.27    -4.23    +3.30     -4.37     0.153    stacked_2000um          0.2717
sg13g2_xnor2_1  A_B0        rise  11  2    0.374  +1.86    -1.00    +1.87     -1.02     0.430    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.475  +2.36    -2.30    +2.37     -2.34     0.140    straight_metal1_2000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  12  1    0.719  +3.31    -2.86    +3.11     -3.60     0.383    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  12  1    1.171  +2.52    -4.58    +2.54     -5.86     0.493    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  12  1    0.719  +3.32    -2.86    +3.11     -3.60     0.385    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  12  1    1.171  +2.52    -4.58    +2.55     -5.86     0.494    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  12  1    0.719  +3.31    -2.86    +3.10     -3.60     0.447    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  12  1    1.168  +2.52    -4.56    +2.54     -5.84     0.464    straight_metal1_5000um  0.005
sg13g2_buf_8    A           rise  13  0    0.850  +2.30    +4.25    -1.61     +2.69     0.468    straight_metal1_2000um  0.005
sg13g2_buf_8    A           fall  13  0    1.660  +3.33    +8.30    -1.69     +6.97     0.472    stacked_2000um          0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.155  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    0.789  sg13g2_inv_4:A:fall
straight_metal1_2000um      0.005    24  0    1.652  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   1.171  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal5_5000um      0.005    4   20   1.095  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.435  sg13g2_inv_4:A:fall
stacked_200um               0.04601  24  0    0.379  sg13g2_inv_4:A:fall
wide_metal2_1000um          0.04601  24  0    0.272  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.338  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    1.660  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.313  sg13g2_buf_8:A:fall
straight_metal2_20um        1.604    24  0    0.087  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_2000um      1.604    24  0    0.649  sg13g2_inv_4:A:rise
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.283311 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.397311 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.309238 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.417213 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.283389 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.397372 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.309239 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.417214 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.283485 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.397445 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.309239 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.417214 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.314025 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.420899 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.29177 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.403797 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.314073 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.420936 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.291768 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.403796 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.303643 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.412912 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.243126 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.366192 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.314109 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.420963 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.291867 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.403871 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_mux2_1 A0_A10_S0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.711
- sg13g2_mux2_1 A0_A10_S0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.096
- sg13g2_mux2_1 A1_A00_S1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.712
- sg13g2_mux2_1 A1_A00_S1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.095
- sg13g2_mux2_1 S_A00_A11 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.710
- sg13g2_mux2_1 S_A00_A11 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.095
