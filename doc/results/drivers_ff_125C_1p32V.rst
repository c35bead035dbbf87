.. Written by `tresk drivers --corner ff_125C_1p32V --write`; do not edit.

Driver models at ff_125C_1p32V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 516 fit runs and 305 playback runs, 2469 s of child CPU time, 430 s wall.

Made from:

- library sha256 3fc717f3722e1f29c37d3f0c9e9fd7b1cdc87e1f46c464d1a3768881cb6c8f53
- tables sha256 4f53b2eed0d41d3ae5474d554c8a3a1368d60cab7508bffedfd6ee1348fcba83
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.651  +3.22    -2.53    +3.25     -2.53     0.489    straight_metal2_2000um  1.604
sg13g2_inv_4    A           fall  13  0    0.666  +3.33    +3.29    +3.32     -2.32     0.439    stacked_2000um          0.2717
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.621  -32.15   +2.32    -32.15    +2.32     0.473    stacked_2000um          0.2717
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.656  +3.26    +1.39    +3.28     +1.38     0.413    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.611  +3.05    +2.35    +2.98     +2.35     0.447    stacked_2000um          0.2717
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.646  +3.21    +0.96    +3.23     +0.95     0.406    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.602  +3.01    +2.33    +2.95     +2.33     0.437    stacked_2000um          0.2717
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.644  +3.20    +0.75    +3.22     +0.75     0.442    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.841  +4.20    -1.11    +3.74     -1.88     0.465    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  12  1    0.852  +4.26    +1.49    +3.79     -2.38     0.475    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.830  +4.15    -1.05    +3.69     -1.81     0.428    straight_metal1_5000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  12  1    0.850  +4.25    -1.31    +3.76     -2.38     0.495    straight_metal1_5000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  12  1    0.712  +3.56    -1.32    +3.56     -2.52     0.483    straight_metal1_5000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  12  1    0.715  +3.56    +2.37    +3.43     -3.58     0.474    straight_metal1_5000um  0.005
sg13g2_xnor2_1  A_B0        rise  12  1    0.827  +4.13    -1.02    +3.68     -1.79     0.449    straight_metal1_5000um  0.005
sg13g2_xnor2_1  A_B0        fall  12  1    0.851  +4.25    -1.30    +3.76     -2.37     0.488    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.707  +2.77    -1.80    +2.58     -3.53     0.490    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.749  +2.99    -2.42    +2.84     -3.75     0.445    straight_metal5_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.707  +2.78    -1.80    +2.59     -3.53     0.491    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.750  +2.99    -2.42    +2.84     -3.75     0.445    straight_metal5_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.708  +2.76    -1.80    +2.57     -3.54     0.484    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.750  +2.94    -2.42    +2.81     -3.75     0.413    straight_metal5_5000um  0.005
sg13g2_buf_8    A           rise  13  0    1.740  +3.00    +8.70    -2.28     +8.02     0.458    stacked_2000um          0.2717
sg13g2_buf_8    A           fall  13  0    1.940  +3.13    +9.70    -1.44     +8.95     0.482    stacked_2000um          0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.091  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal1_1000um      0.005    24  0    1.558  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.637  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    18  6    0.852  sg13g2_a21oi_1:A1_A21_B10:fall
straight_metal5_5000um      0.005    10  14   0.750  sg13g2_mux2_1:S_A00_A11:fall
straight_metal2_100um       0.04601  24  0    0.471  sg13g2_nand3_1:B_A1_C1:rise
stacked_200um               0.04601  24  0    0.399  sg13g2_nand3_1:A_B1_C1:rise
wide_metal2_1000um          0.04601  24  0    0.311  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.298  sg13g2_a21oi_1:A1_A21_B10:fall
stacked_2000um              0.2717   24  0    1.940  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.386  sg13g2_inv_4:A:fall
straight_metal2_20um        1.604    24  0    0.485  sg13g2_mux2_1:S_A00_A11:rise
straight_metal2_2000um      1.604    24  0    1.201  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.669
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.354974 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.34 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.994
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.406447 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.34 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.652
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.355115 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.34 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.989
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.406447 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.34 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.634
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.35524 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.34 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.988
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.406448 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.34 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.808
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.909
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.802
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.908
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.760
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.748
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.400313 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.4 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: ratio 0.907
