.. Written by `tresk drivers --corner tt_25C_1p20V --write`; do not edit.

Driver models at tt_25C_1p20V
=============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses.

Runs: 656 fit runs and 295 playback runs, 3309 s of child CPU time, 573 s wall.

Made from:

- library sha256 1b28877f6a431b0594ab7793d36d5f66f3d7ee926b8027fc686f17c9411812d8
- tables sha256 b4cc6e201bd831d3c1d30d0e79926f5c9e924a4ef15a6032a3c7c098696bb345
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008

1. Worst held-out error of each arc and output edge
----------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case                    slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======
sg13g2_inv_4    A           rise  13  0    0.726  +3.63    -2.65    +3.17     -2.98     0.298    stacked_2000um          0.2717
sg13g2_inv_4    A           fall  13  0    0.681  +3.40    +2.82    +2.84     -2.88     0.498    stacked_2000um          0.2717
sg13g2_nand3_1  A_B1_C1     rise  11  2    0.695  +3.42    -1.67    +3.47     -1.82     0.296    straight_metal1_2000um  0.005
sg13g2_nand3_1  A_B1_C1     fall  11  2    0.589  +2.94    -1.39    +2.95     -1.44     0.486    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     rise  11  2    0.683  +3.36    -1.59    +3.41     -1.74     0.150    straight_metal1_2000um  0.005
sg13g2_nand3_1  B_A1_C1     fall  11  2    0.581  +2.90    -1.39    +2.91     -1.43     0.471    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     rise  11  2    0.675  +3.32    -1.51    +3.38     -1.66     0.146    straight_metal1_2000um  0.005
sg13g2_nand3_1  C_A1_B1     fall  11  2    0.579  +2.88    -1.39    +2.89     -1.43     0.491    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  11  2    0.558  +2.78    -0.91    +2.79     -0.95     0.457    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  11  2    0.701  +3.48    -2.08    +3.50     -2.17     0.135    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  11  2    0.542  +2.70    -0.87    +2.71     -0.91     0.441    straight_metal1_2000um  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  11  2    0.696  +3.46    -2.08    +3.48     -2.17     0.472    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  11  2    0.657  +3.26    -1.20    +3.28     -1.28     0.256    straight_metal1_2000um  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  11  2    0.832  +3.81    -3.87    +3.90     -4.16     0.305    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        rise  11  2    0.540  +2.69    -0.85    +2.70     -0.89     0.494    straight_metal1_2000um  0.005
sg13g2_xnor2_1  A_B0        fall  11  2    0.692  +3.44    -2.07    +3.46     -2.16     0.499    straight_metal1_2000um  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.692  +3.36    -2.16    +3.15     -3.46     0.478    straight_metal1_5000um  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    0.998  +3.00    -3.87    +3.07     -4.99     0.496    straight_metal5_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.692  +3.36    -2.16    +3.15     -3.46     0.482    straight_metal1_5000um  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    0.998  +3.00    -3.87    +3.07     -4.99     0.496    straight_metal5_5000um  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.692  +3.35    -2.16    +3.13     -3.46     0.431    straight_metal1_5000um  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    0.998  +2.97    -3.87    +3.04     -4.99     0.459    straight_metal5_5000um  0.005
sg13g2_buf_8    A           rise  13  0    1.326  +2.27    +6.63    -1.02     +5.77     0.479    straight_metal1_2000um  0.005
sg13g2_buf_8    A           fall  13  0    2.019  +2.95    +10.10   +1.56     +9.24     0.469    stacked_2000um          0.2717
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  =======  ======================  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.092  sg13g2_mux2_1:S_A00_A11:fall
straight_metal1_1000um      0.005    24  0    1.353  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.851  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   0.955  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal5_5000um      0.005    10  14   0.998  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal2_100um       0.04601  24  0    0.392  sg13g2_inv_4:A:fall
stacked_200um               0.04601  24  0    0.261  sg13g2_inv_4:A:fall
wide_metal2_1000um          0.04601  24  0    0.305  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.271  sg13g2_inv_4:A:rise
stacked_2000um              0.2717   24  0    2.019  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.395  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.436  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal2_2000um      1.604    24  0    1.100  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.658
- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.376272 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 1.021
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.406051 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.643
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.376365 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 1.016
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.40605 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.629
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.376435 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 1.014
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.406051 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.300695 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.410646 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.858
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.386733 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.300749 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.410687 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.856
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.38673 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.830
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.399066 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.965
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.331817 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 343.9 fF: not played: (0.005 ns, 0.300803 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.29 pF)
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.41073 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.29 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 343.9 fF: ratio 0.855
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal5_5000um, 444.1 fF: not played: (0.005 ns, 0.386813 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.29 pF)
