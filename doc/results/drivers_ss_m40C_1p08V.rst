.. Written by `tresk drivers --corner ss_m40C_1p08V --write`; do not edit.

Driver models at ss_m40C_1p08V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 612 fit runs and 284 playback runs, 3004 s of child CPU time, 519 s wall.

Made from:

- library sha256 ba9c1c7fde79672fee5c8898f47f41c4d4f84159e49c74276708aae09a8f7890
- tables sha256 0aca040bebe1707322857f46a9381cb1ee1b6247b1083392721a11bb6075a6f4
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.710  +3.47    +4.39    +3.55     +4.39     0.489    straight_metal1_1000um  0.005
sg13g2_inv_4    A           fall  13  0    0.818  +3.07    +5.20    +3.20     +5.20     0.469    straight_metal1_1000um  0.005
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.592  +2.94    -2.07    +2.96     -2.15     0.146    straight_metal1_2000um  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.370  +1.85    -1.72    +1.85     -1.74     0.202    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.587  +2.91    -2.00    +2.94     -2.08     0.405    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.366  +1.83    -1.72    +1.83     -1.74     0.482    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.582  +2.89    -1.94    +2.91     -2.02     0.283    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.364  +1.82    -1.72    +1.82     -1.74     0.458    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.387  +1.93    -1.21    +1.93     -1.23     0.452    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.497  +2.43    -2.44    +2.44     -2.49     0.203    stacked_2000um          0.2717
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.380  +1.90    -1.18    +1.90     -1.20     0.470    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.497  +2.41    -2.44    +2.42     -2.49     0.473    stacked_2000um          0.2717
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.485  +2.42    -1.55    +2.43     -1.59     0.219    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.906  +3.29    -4.39    +3.32     -4.53     0.494    stacked_2000um          0.2717
sg13g2_xnor2_1  A_B0        rise  11  2    0.380  +1.89    -1.17    +1.90     -1.19     0.466    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.496  +2.39    -2.43    +2.39     -2.48     0.484    stacked_2000um          0.2717
sg13g2_mux2_1   A0_A10_S0   rise  12  1    0.779  +3.13    -3.09    +2.89     -3.90     0.474    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  12  1    1.200  +2.55    -4.69    +2.57     -6.00     0.458    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  12  1    0.779  +3.13    -3.09    +2.89     -3.90     0.469    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  12  1    1.200  +2.55    -4.69    +2.57     -6.00     0.458    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  12  1    0.779  +3.13    -3.09    +2.88     -3.89     0.409    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  12  1    1.198  +2.55    -4.68    +2.57     -5.99     0.475    straight_metal1_5000um  0.005
sg13g2_buf_8    A           rise  13  0    0.965  +2.39    +4.83    -1.49     +2.83     0.488    straight_metal1_2000um  0.005
sg13g2_buf_8    A           fall  13  0    1.740  +3.40    +8.70    -1.50     +7.41     0.492    stacked_2000um          0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.132  sg13g2_nand3_1:C_A1_B1:fall
straight_metal1_1000um      0.005    24  0    0.818  sg13g2_inv_4:A:fall
straight_metal1_2000um      0.005    24  0    1.719  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   1.200  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal5_5000um      0.005    4   20   1.141  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.474  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.464  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.283  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.300  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    1.740  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.341  sg13g2_buf_8:A:fall
straight_metal2_20um        1.604    24  0    0.467  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_2000um      1.604    24  0    0.669  sg13g2_inv_4:A:rise
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.279019 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.394021 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.308248 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.416452 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.2791 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.394083 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.308249 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.416452 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.279173 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.394139 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.308249 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.416453 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.19 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.311924 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.41928 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.290157 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.402556 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.311965 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.419312 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.290156 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.402555 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.300793 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.410723 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.240476 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.363688 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.311998 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.419337 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.290268 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.402641 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.2 pF)
- sg13g2_mux2_1 A0_A10_S0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.710
- sg13g2_mux2_1 A0_A10_S0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.134
- sg13g2_mux2_1 A1_A00_S1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.710
- sg13g2_mux2_1 A1_A00_S1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.134
- sg13g2_mux2_1 S_A00_A11 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.709
- sg13g2_mux2_1 S_A00_A11 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.134
