.. Written by `tresk drivers --corner ff_25C_1p32V --write`; do not edit.

Driver models at ff_25C_1p32V
=============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 556 fit runs and 312 playback runs, 2969 s of child CPU time, 513 s wall.

Made from:

- library sha256 d36c9a9b63fb268e7baa8fe1879c1bec3b824024ba6b093bf63ba2ef2d79f88e
- tables sha256 740e1bef546ca85f186db75c50bedebaed0e9931664dbb3c4975cb78ffdf3b6d
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.658  +3.29    -2.87    +3.05     -2.87     0.440    stacked_2000um          0.2717
sg13g2_inv_4    A           fall  13  0    0.883  +3.55    +4.42    +3.32     -2.68     0.472    stacked_2000um          0.2717
sg13g2_nand3_1  A_B1_C1     rise  12  1    0.679  +3.23    +2.64    +3.12     -3.39     0.457    straight_metal1_5000um  0.005
sg13g2_nand3_1  A_B1_C1     fall  12  1    1.040  +5.20    +1.46    +4.85     -2.01     0.466    straight_metal1_5000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  12  1    0.671  +3.17    +2.61    +3.08     -3.36     0.466    straight_metal1_5000um  0.005
sg13g2_nand3_1  B_A1_C1     fall  12  1    1.035  +5.17    -1.24    +4.83     -2.01     0.495    straight_metal1_5000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  12  1    0.659  +3.14    +2.55    +3.07     -3.29     0.473    straight_metal1_5000um  0.005
sg13g2_nand3_1  C_A1_B1     fall  12  1    1.033  +5.17    -1.32    +4.82     -2.01     0.455    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.877  +4.38    -1.24    +3.89     -2.09     0.473    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  12  1    0.843  +4.16    +1.70    +4.21     -2.91     0.462    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.866  +4.33    -1.18    +3.84     -2.03     0.478    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  12  1    0.836  +4.13    -1.54    +4.18     -2.91     0.498    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  12  1    0.767  +3.78    -1.42    +3.84     -2.74     0.349    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  12  1    0.700  +3.50    -2.72    +3.50     -3.34     0.454    stacked_2000um          0.2717
sg13g2_xnor2_1  A_B0        rise  12  1    0.863  +4.32    -1.15    +3.83     -2.00     0.451    straight_metal1_5000um  0.005
sg13g2_xnor2_1  A_B0        fall  12  1    0.834  +4.12    -1.53    +4.17     -2.90     0.416    straight_metal1_2000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.717  +2.94    -1.91    +2.73     -3.59     0.500    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.841  +2.85    -2.68    +2.59     -4.21     0.376    straight_metal5_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.717  +2.94    -1.91    +2.73     -3.59     0.443    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.846  +2.85    -2.68    +2.59     -4.23     0.377    straight_metal5_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.716  +2.92    -1.91    +2.71     -3.58     0.499    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.843  +2.79    -2.74    +2.52     -4.21     0.418    straight_metal5_5000um  0.005
sg13g2_buf_8    A           rise  13  0    1.789  +3.14    +8.94    -2.40     +8.29     0.492    stacked_2000um          0.2717
sg13g2_buf_8    A           fall  13  0    2.043  +3.41    +10.22   -1.60     +9.48     0.480    stacked_2000um          0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.067  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    1.832  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.655  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    24  0    1.040  sg13g2_nand3_1:A_B1_C1:fall
straight_metal5_5000um      0.005    10  14   0.846  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal2_100um       0.04601  24  0    0.513  sg13g2_nand3_1:B_A1_C1:rise
stacked_200um               0.04601  24  0    0.398  sg13g2_nand3_1:A_B1_C1:rise
wide_metal2_1000um          0.04601  24  0    0.340  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.328  sg13g2_inv_4:A:rise
stacked_2000um              0.2717   24  0    2.043  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.466  sg13g2_inv_4:A:fall
straight_metal2_20um        1.604    24  0    0.504  sg13g2_mux2_1:S_A00_A11:rise
straight_metal2_2000um      1.604    24  0    1.442  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.589
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.980
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.578
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.976
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.568
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.975
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.865
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.951
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.859
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.949
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.803
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.845
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.859
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.948
