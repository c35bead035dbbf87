.. Written by `tresk drivers --corner tt_25C_1p20V --write`; do not edit.

Driver models at tt_25C_1p20V
=============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 656 fit runs and 299 playback runs, 0 made and 955 read from their records, 0 s of child CPU time, 75 s wall.

Made from:

- library sha256 1b28877f6a431b0594ab7793d36d5f66f3d7ee926b8027fc686f17c9411812d8
- tables sha256 71be71e6b8df3337c705373fa4071ad3edfd951c71a65bd06471f35591ebe0f8
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 c6c068ec78a9084a7b3a7743822957e5d7ff38c99d9a1f7ca056e92e3ce68890

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near    between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.743  +3.71    -0.69    +3.44     -1.69     9.036   0.298    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.701  +3.50    -0.19    +3.18     -1.67     10.766  0.498    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  12  1    0.715  +3.58    -1.90    +3.52     -2.38     1.933   0.296    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  12  1    0.732  +3.64    -1.74    +3.66     -1.90     0.973   0.486    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  12  1    0.711  +3.56    -1.83    +3.51     -2.32     1.899   0.150    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  12  1    0.727  +3.62    -1.74    +3.63     -1.90     0.966   0.471    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  12  1    0.710  +3.55    -1.77    +3.52     -2.26     1.870   0.146    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  12  1    0.725  +3.61    -1.74    +3.63     -1.90     0.964   0.491    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.692  +3.44    -1.13    +3.46     -1.28     0.971   0.457    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  12  1    0.844  +4.18    -2.47    +4.22     -2.78     1.334   0.135    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.684  +3.40    -1.10    +3.42     -1.25     0.955   0.441    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  12  1    0.842  +4.16    -2.47    +4.21     -2.78     1.329   0.472    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  12  1    0.775  +3.83    -1.44    +3.87     -1.69     1.295   0.256    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  12  1    0.954  +3.39    -3.89    +3.23     -4.77     2.479   0.305    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  12  1    0.682  +3.39    -1.09    +3.41     -1.23     0.952   0.494    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  12  1    0.840  +4.15    -2.46    +4.20     -2.77     1.326   0.499    straight_metal5_5000um  snk0  0.005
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

==========================  =======  ==  ===  =====  ============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ============================
straight_metal1_2um         0.005    24  0    0.093  sg13g2_mux2_1:A1_A00_S1:rise
straight_metal1_1000um      0.005    24  0    0.902  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.589  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   1.006  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal5_5000um      0.005    24  0    1.151  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.362  sg13g2_inv_4:A:fall
stacked_200um               0.04601  24  0    0.355  sg13g2_inv_4:A:fall
wide_metal2_1000um          0.04601  24  0    0.243  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.350  sg13g2_nand3_1:A_B1_C1:fall
stacked_2000um              0.2717   24  0    1.493  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.361  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.430  sg13g2_mux2_1:A1_A00_S1:fall
straight_metal2_2000um      1.604    24  0    0.721  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.336292 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.374845 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.336412 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.374843 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.336503 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.374844 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.380787 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.349858 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.38084 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.349855 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.365804 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.3 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.016
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.380895 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.29 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.349952 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.29 pF)
