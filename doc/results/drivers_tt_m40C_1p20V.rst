.. Written by `tresk drivers --corner tt_m40C_1p20V --write`; do not edit.

Driver models at tt_m40C_1p20V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 360 fit runs and 298 playback runs, 2202 s of child CPU time, 316 s wall.

Made from:

- library sha256 397ca42b9f208b94f144d9659c2b13c587dce088f9bbdeb879d79cc89fa98e64
- tables sha256 8425ba4c9f5ce47f3e00416a06557fd1e1d6762d7441f43023cbf8232eebdcee
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    1.012  -3.71    -4.70    -3.71     -5.06     0.750    straight_metal2_2000um  1.604
sg13g2_inv_4    A           fall  13  0    0.965  -2.46    -4.37    -2.46     -4.83     0.700    straight_metal2_2000um  1.604
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.726  -3.63    +2.11    -3.63     +2.10     0.770    straight_metal2_20um    1.604
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.586  +2.92    -1.69    +2.93     -1.74     0.692    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.707  +3.48    +2.13    +3.54     +2.13     0.697    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.578  +2.88    -2.50    +2.89     -2.50     0.598    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.702  +3.45    +2.18    +3.51     +2.17     0.681    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.576  +2.87    -1.69    +2.88     -1.74     0.617    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.581  +2.89    -2.25    +2.91     -2.25     0.641    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.700  +3.48    -2.44    +3.50     -2.54     0.603    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.567  +2.82    -2.44    +2.83     -2.44     0.630    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.695  +3.45    -2.61    +3.47     -2.61     0.612    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.684  +3.39    +1.84    +3.42     +1.83     0.653    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.907  +3.70    -4.10    +3.80     -4.53     0.652    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.564  +2.81    -2.57    +2.82     -2.57     0.608    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.690  +3.43    -2.50    +3.45     -2.53     0.602    straight_metal1_2000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.730  +3.32    -2.31    +3.23     -3.65     0.530    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    1.054  +2.93    -4.09    +3.00     -5.27     0.510    straight_metal5_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.732  +3.32    -2.31    +3.22     -3.66     0.530    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    1.054  +2.93    -4.09    +3.00     -5.27     0.509    straight_metal5_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.732  +3.32    -2.31    +3.20     -3.66     0.568    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    1.055  +2.90    -4.11    +2.97     -5.28     0.545    straight_metal5_5000um  0.005
sg13g2_buf_8    A           rise  13  0    1.420  -2.48    +7.10    -2.48     +6.41     0.551    stacked_2000um          0.2717
sg13g2_buf_8    A           fall  13  0    2.092  +3.06    +10.46   -2.81     +9.63     0.580    stacked_2000um          0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.092  sg13g2_mux2_1:S_A00_A11:rise
straight_metal1_1000um      0.005    24  0    1.479  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.907  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   0.960  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal5_5000um      0.005    10  14   1.055  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_100um       0.04601  24  0    0.461  sg13g2_a21oi_1:B1_A10_A20:fall
stacked_200um               0.04601  24  0    0.323  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.325  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.656  sg13g2_inv_4:A:rise
stacked_2000um              0.2717   24  0    2.092  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.407  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.743  sg13g2_inv_4:A:rise
straight_metal2_2000um      1.604    24  0    1.183  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.696
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.370661 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.997
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.403515 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.681
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.370727 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.992
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.403516 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.668
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.370795 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.991
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.403516 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.940
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.407946 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.824
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.382907 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.938
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.407982 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.826
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.382897 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.823
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.395413 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.977
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.325096 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.938
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.408007 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.820
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.38297 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
