.. Written by `tresk drivers --corner ff_m40C_1p32V --write`; do not edit.

Driver models at ff_m40C_1p32V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 564 fit runs and 312 playback runs, 2932 s of child CPU time, 509 s wall.

Made from:

- library sha256 a73411a4321a5cfa76263485023e30a306b573df4398dbf64dd0e30205408cac
- tables sha256 08f66dd7794748aa755454ac3bf8994c200358854f6226f70cb132e2c107b18b
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.674  +3.37    -2.82    +3.10     -2.84     0.455    stacked_2000um          0.2717
sg13g2_inv_4    A           fall  13  0    0.990  +3.55    +4.95    +3.27     +3.10     0.479    stacked_2000um          0.2717
sg13g2_nand3_1  A_B1_C1     rise  12  1    0.655  +3.27    +2.67    +3.15     -3.17     0.462    straight_metal1_2000um  0.005
sg13g2_nand3_1  A_B1_C1     fall  12  1    1.034  +5.17    +1.63    +4.79     -2.40     0.497    straight_metal1_5000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  12  1    0.647  +3.24    +2.71    +3.13     -3.16     0.462    stacked_2000um          0.2717
sg13g2_nand3_1  B_A1_C1     fall  12  1    1.029  +5.14    -1.54    +4.77     -2.40     0.484    straight_metal1_5000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  12  1    0.641  +3.20    +2.65    +3.11     -3.12     0.474    stacked_2000um          0.2717
sg13g2_nand3_1  C_A1_B1     fall  12  1    1.027  +5.14    -1.54    +4.76     -2.40     0.433    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.884  +4.42    -1.32    +3.88     -2.26     0.483    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  13  0    0.949  +4.74    -2.06    +4.56     -3.28     0.484    straight_metal5_5000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.874  +4.37    -1.26    +3.84     -2.20     0.457    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  13  0    0.947  +4.73    -2.06    +4.55     -3.27     0.460    straight_metal5_5000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  13  0    0.818  +4.09    -1.56    +4.01     -2.92     0.343    straight_metal5_5000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  13  0    0.890  +3.56    -2.80    +3.60     -4.45     0.464    straight_metal5_5000um  0.005
sg13g2_xnor2_1  A_B0        rise  12  1    0.872  +4.36    -1.24    +3.83     -2.17     0.411    straight_metal1_5000um  0.005
sg13g2_xnor2_1  A_B0        fall  13  0    0.946  +4.73    -2.05    +4.55     -3.25     0.457    straight_metal5_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.670  +2.97    -1.97    +2.71     -3.35     0.487    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.888  +2.69    -2.94    +2.44     -4.44     0.435    straight_metal5_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.670  +2.97    -1.97    +2.71     -3.35     0.487    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.890  +2.69    -2.95    +2.44     -4.45     0.434    straight_metal5_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.671  +2.95    -1.97    +2.70     -3.35     0.482    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.885  +2.62    -2.98    +2.36     -4.42     0.449    straight_metal5_5000um  0.005
sg13g2_buf_8    A           rise  13  0    1.853  +3.27    +9.27    -2.30     +8.61     0.486    stacked_2000um          0.2717
sg13g2_buf_8    A           fall  13  0    2.100  +3.54    +10.50   -1.76     +9.76     0.496    stacked_2000um          0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.061  sg13g2_mux2_1:S_A00_A11:rise
straight_metal1_1000um      0.005    24  0    1.987  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.661  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    24  0    1.034  sg13g2_nand3_1:A_B1_C1:fall
straight_metal5_5000um      0.005    15  9    0.949  sg13g2_a21oi_1:A1_A21_B10:fall
straight_metal2_100um       0.04601  24  0    0.519  sg13g2_nand3_1:C_A1_B1:rise
stacked_200um               0.04601  24  0    0.401  sg13g2_nand3_1:A_B1_C1:rise
wide_metal2_1000um          0.04601  24  0    0.349  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.353  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    2.100  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.480  sg13g2_inv_4:A:fall
straight_metal2_20um        1.604    24  0    0.481  sg13g2_mux2_1:S_A00_A11:rise
straight_metal2_2000um      1.604    24  0    1.585  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.622
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.010
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.612
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.006
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.602
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 1.005
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.896
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.890
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.888
