.. Written by `tresk drivers --corner tt_m40C_1p20V --write`; do not edit.

Driver models at tt_m40C_1p20V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 676 fit runs and 298 playback runs, 3320 s of child CPU time, 573 s wall.

Made from:

- library sha256 397ca42b9f208b94f144d9659c2b13c587dce088f9bbdeb879d79cc89fa98e64
- tables sha256 e5f872a1da256a9b1c05fb7a2e4cd0b4a21a60960a21b809ebe95c8e0b14ced2
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.659  +3.29    -2.91    +2.82     -3.27     0.269    stacked_2000um          0.2717
sg13g2_inv_4    A           fall  13  0    0.686  +3.43    +2.94    +2.86     -3.06     0.493    stacked_2000um          0.2717
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.715  +3.52    -1.84    +3.58     -2.01     0.260    straight_metal1_2000um  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.586  +2.92    -1.69    +2.93     -1.74     0.230    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.707  +3.48    -1.75    +3.54     -1.92     0.483    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.578  +2.88    -1.69    +2.89     -1.74     0.451    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.702  +3.45    -1.66    +3.51     -1.83     0.488    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.576  +2.87    -1.69    +2.88     -1.74     0.484    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.581  +2.89    -1.05    +2.91     -1.10     0.440    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.700  +3.48    -2.45    +3.50     -2.55     0.163    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.567  +2.82    -1.01    +2.83     -1.06     0.465    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.695  +3.45    -2.44    +3.47     -2.54     0.342    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.684  +3.39    -1.37    +3.42     -1.45     0.200    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.907  +3.70    -4.23    +3.80     -4.53     0.490    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.564  +2.81    -0.99    +2.82     -1.04     0.400    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.690  +3.43    -2.43    +3.45     -2.53     0.198    straight_metal1_2000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.730  +3.32    -2.31    +3.23     -3.65     0.479    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    1.054  +2.93    -4.09    +3.00     -5.27     0.488    straight_metal5_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.732  +3.32    -2.31    +3.22     -3.66     0.480    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    1.054  +2.93    -4.09    +3.00     -5.27     0.490    straight_metal5_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.732  +3.32    -2.31    +3.20     -3.66     0.421    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    1.055  +2.90    -4.11    +2.97     -5.28     0.363    straight_metal5_5000um  0.005
sg13g2_buf_8    A           rise  13  0    1.414  +2.32    +7.07    +0.98     +6.35     0.467    straight_metal1_2000um  0.005
sg13g2_buf_8    A           fall  13  0    2.099  +3.06    +10.49   +1.58     +9.67     0.448    stacked_2000um          0.2717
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
stacked_200um               0.04601  24  0    0.239  sg13g2_inv_4:A:fall
wide_metal2_1000um          0.04601  24  0    0.325  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.304  sg13g2_inv_4:A:rise
stacked_2000um              0.2717   24  0    2.099  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.407  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.473  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal2_2000um      1.604    24  0    1.217  sg13g2_buf_8:A:fall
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
