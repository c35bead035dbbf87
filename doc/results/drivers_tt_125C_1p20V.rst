.. Written by `tresk drivers --corner tt_125C_1p20V --write`; do not edit.

Driver models at tt_125C_1p20V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 588 fit runs and 288 playback runs, 2983 s of child CPU time, 515 s wall.

Made from:

- library sha256 83800f592683e1dfcff93d50d12a383e696f0335f0a585094a79e2a1ee3910ce
- tables sha256 5fed36b60e2115cf3e5b2c574ae4376e884624638d0eb2e3dacc152c641ebe94
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.777  +3.88    -2.24    +3.43     -2.56     0.489    stacked_2000um          0.2717
sg13g2_inv_4    A           fall  13  0    0.672  +3.36    +2.71    +2.92     -2.54     0.288    stacked_2000um          0.2717
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.659  +3.24    -1.44    +3.29     -1.58     0.354    straight_metal1_2000um  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.548  +2.73    -1.23    +2.74     -1.23     0.474    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.645  +3.18    -1.36    +3.23     -1.49     0.148    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.540  +2.69    -1.41    +2.70     -1.41     0.478    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.635  +3.13    -1.28    +3.18     -1.41     0.143    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.538  +2.68    -1.68    +2.69     -1.68     0.426    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.533  +2.65    +0.87    +2.66     +0.87     0.431    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.660  +3.28    -1.51    +3.30     -1.58     0.489    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.517  +2.58    -1.62    +2.59     -1.62     0.492    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.655  +3.26    -1.51    +3.28     -1.58     0.454    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.624  +3.10    -0.99    +3.12     -1.06     0.299    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.793  +3.89    -3.18    +3.96     -3.41     0.324    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.514  +2.56    +0.83    +2.57     +0.83     0.403    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.653  +3.25    -1.72    +3.27     -1.72     0.495    straight_metal1_2000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.649  +3.25    -1.93    +3.01     -3.19     0.483    straight_metal5_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.915  +3.14    -3.42    +3.16     -4.58     0.433    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.650  +3.25    -1.93    +3.01     -3.20     0.483    straight_metal5_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.916  +3.14    -3.42    +3.16     -4.58     0.439    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.648  +3.24    -1.93    +3.01     -3.19     0.466    straight_metal5_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.914  +3.13    -3.42    +3.13     -4.57     0.427    straight_metal1_5000um  0.005
sg13g2_buf_8    A           rise  13  0    1.287  -2.34    +6.43    -2.34     +5.14     0.483    straight_metal1_2000um  0.005
sg13g2_buf_8    A           fall  13  0    1.809  +2.75    +9.04    -1.65     +8.15     0.492    stacked_2000um          0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.117  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    1.128  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.729  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   0.916  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal5_5000um      0.005    10  14   0.868  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal2_100um       0.04601  24  0    0.407  sg13g2_inv_4:A:rise
stacked_200um               0.04601  24  0    0.292  sg13g2_inv_4:A:rise
wide_metal2_1000um          0.04601  24  0    0.248  sg13g2_inv_4:A:fall
straight_metal3_500um       0.2717   24  0    0.330  sg13g2_buf_8:A:fall
stacked_2000um              0.2717   24  0    1.809  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.385  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.489  sg13g2_a21oi_1:A2_A11_B10:rise
straight_metal2_2000um      1.604    24  0    0.875  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.606
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.381422 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.302854 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.412305 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.591
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.381532 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.302856 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.412307 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.575
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.381632 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.302856 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.412306 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.27 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.303916 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.413121 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.281813 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.396116 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.303985 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.413174 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.281814 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.396116 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.289963 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.402411 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.920
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.349168 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.304026 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.413206 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.281849 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.396144 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.28 pF)
