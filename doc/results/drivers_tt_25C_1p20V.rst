.. Written by `tresk drivers --corner tt_25C_1p20V --write`; do not edit.

Driver models at tt_25C_1p20V
=============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 648 fit runs and 298 playback runs. The start of the command that wrote this file made 0 of them and read 946 from the records of earlier starts and commands, in 0 s of child CPU time and 75 s wall.

Made from:

- library sha256 4b4e1e85027a72288385f002dac989d717a47c33202e7036a13a354763965197
- tables sha256 cbaf091e7ed4bca02a8e4c246c729c061612cca0190ceae20b2774d6af7ffcb8
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 f208c341ffbe81cd68d5d3d7e06a3457702af3f1b5fbcb6940dbde8c6c446410

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near    between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.714  +3.57    -0.71    +3.30     -1.71     9.037   0.297    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.752  +3.76    -0.39    +3.44     -1.88     10.767  0.490    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.646  +3.20    -1.45    +3.23     -1.66     1.087   0.273    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.505  +2.52    -1.19    +2.52     -1.25     0.596   0.486    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.636  +3.14    -1.38    +3.18     -1.59     1.059   0.489    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.499  +2.49    -1.19    +2.49     -1.25     0.588   0.471    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.628  +3.11    -1.31    +3.14     -1.52     1.036   0.490    straight_metal1_2000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.497  +2.48    -1.19    +2.49     -1.25     0.586   0.491    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.480  +2.39    -0.77    +2.40     -0.83     0.585   0.456    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.619  +3.08    -1.81    +3.09     -1.94     0.797   0.146    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.469  +2.34    -0.74    +2.34     -0.79     0.569   0.457    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.615  +3.06    -1.81    +3.08     -1.94     0.792   0.456    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.576  +2.86    -1.03    +2.88     -1.13     0.772   0.255    straight_metal1_2000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.781  +3.77    -3.51    +3.83     -3.90     1.405   0.495    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.466  +2.32    -0.72    +2.33     -0.78     0.566   0.493    straight_metal1_2000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.613  +3.05    -1.80    +3.06     -1.93     0.789   0.297    straight_metal1_2000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.680  +3.40    -2.01    +3.35     -2.50     3.440   0.478    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    1.006  +1.45    -3.29    +0.60     -5.03     3.816   0.496    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.680  +3.40    -2.01    +3.35     -2.50     3.441   0.482    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    1.006  +1.45    -3.29    +0.60     -5.03     3.817   0.496    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.679  +3.39    -2.01    +3.34     -2.50     3.428   0.431    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    1.005  +1.45    -3.29    +0.59     -5.03     3.821   0.459    straight_metal1_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    0.940  +1.69    +4.70    +0.30     +3.25     4.999   0.479    straight_metal1_2000um  snk0  0.005
sg13g2_buf_8    A           fall  13  0    1.589  +2.34    +7.94    +0.85     +6.30     3.701   0.469    straight_metal1_2000um  snk0  0.005
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.093  sg13g2_mux2_1:A1_A00_S1:rise
straight_metal1_1000um      0.005    24  0    0.902  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.589  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   1.006  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal5_5000um      0.005    10  14   1.151  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.511  sg13g2_a21oi_1:B1_A10_A20:fall
stacked_200um               0.04601  24  0    0.356  sg13g2_inv_4:A:fall
wide_metal2_1000um          0.04601  24  0    0.243  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.344  sg13g2_nand3_1:A_B1_C1:fall
stacked_2000um              0.2717   24  0    1.493  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.361  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.430  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal2_2000um      1.604    24  0    0.721  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.336379 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.715
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.374895 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.732
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.336502 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.712
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.374896 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.727
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.336582 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.710
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.374893 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.725
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.38084 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.692
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.349936 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.844
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.3809 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.684
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.349938 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.842
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.365873 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.775
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.280341 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.954
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.380938 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.682
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.350014 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 282.4 fF: ratio 0.840
