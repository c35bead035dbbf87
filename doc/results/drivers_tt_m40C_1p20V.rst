.. Written by `tresk drivers --corner tt_m40C_1p20V --write`; do not edit.

Driver models at tt_m40C_1p20V
==============================

Bound: 5% or 2 ps, whichever is larger, on every sink's delay and slew, of the driver model played back in ngspice and of the stage model, against the cell's transistor netlist on the same ladder. A ratio is the worst error over that bound; above 1 misses. The near end (the driver pin) is reported in column near and is not bounded.

Points: every slew and case of tests/cases/heldout.toml, 13 in all.

Runs: 676 fit runs and 299 playback runs, 492 made and 483 read from their records, 1494 s of child CPU time, 287 s wall.

Made from:

- library sha256 397ca42b9f208b94f144d9659c2b13c587dce088f9bbdeb879d79cc89fa98e64
- tables sha256 5b790e81b1ec499eba38735458c09659e04c98c9c9665a551fae8d212d1498aa
- decks sha256 cb6c7e1e8ceabc003186273808602123a5f2629543a4b9adf387da6e2f271689
- heldout sha256 b4be5783a7e633569df1d8b75cc9b512a03892d440c05d38ad9b89993f96d008
- wires sha256 c6c068ec78a9084a7b3a7743822957e5d7ff38c99d9a1f7ca056e92e3ce68890

1. Worst held-out error of each arc and output edge
---------------------------------------------------

==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
cell            arc         edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  near    between  case                    node  slew_ns
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======
sg13g2_inv_4    A           rise  13  0    0.674  +3.37    -0.66    +3.07     -1.75     9.244   0.269    stacked_2000um          snk0  0.2717
sg13g2_inv_4    A           fall  13  0    0.671  +3.35    +0.25    +2.99     -1.34     11.062  0.493    stacked_2000um          snk0  0.2717
sg13g2_nand3_1  A_B1_C1     rise  12  1    0.721  +3.60    -2.05    +3.51     -2.59     2.076   0.260    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  A_B1_C1     fall  12  1    0.725  +3.60    -2.10    +3.62     -2.27     0.963   0.230    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     rise  12  1    0.719  +3.60    -1.99    +3.52     -2.53     2.039   0.483    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  B_A1_C1     fall  12  1    0.720  +3.58    -2.10    +3.60     -2.27     0.956   0.451    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     rise  12  1    0.719  +3.59    -1.93    +3.53     -2.46     2.009   0.488    straight_metal5_5000um  snk0  0.005
sg13g2_nand3_1  C_A1_B1     fall  12  1    0.719  +3.57    -2.10    +3.59     -2.27     0.954   0.484    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  rise  12  1    0.718  +3.57    -1.30    +3.59     -1.46     1.019   0.440    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A1_A21_B10  fall  12  1    0.837  +4.14    -2.87    +4.18     -3.20     1.324   0.163    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  rise  12  1    0.710  +3.53    -1.27    +3.55     -1.43     1.002   0.465    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  A2_A11_B10  fall  12  1    0.833  +4.12    -2.88    +4.17     -3.21     1.318   0.342    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  rise  12  1    0.801  +3.96    -1.62    +4.00     -1.89     1.367   0.200    straight_metal5_5000um  snk0  0.005
sg13g2_a21oi_1  B1_A10_A20  fall  12  1    1.023  +3.14    -4.17    +2.94     -5.11     2.511   0.490    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        rise  12  1    0.709  +3.52    -1.25    +3.54     -1.41     0.999   0.400    straight_metal5_5000um  snk0  0.005
sg13g2_xnor2_1  A_B0        fall  12  1    0.831  +4.11    -2.86    +4.15     -3.19     1.316   0.198    straight_metal5_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   rise  13  0    0.685  +2.83    -2.31    +2.21     -3.43     3.713   0.479    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A0_A10_S0   fall  13  0    1.038  +1.10    -3.33    +0.20     -5.19     3.826   0.488    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   rise  13  0    0.686  +2.83    -2.31    +2.21     -3.43     3.715   0.480    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   A1_A00_S1   fall  13  0    1.037  +1.10    -3.33    +0.20     -5.19     3.827   0.490    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   rise  13  0    0.685  +2.82    -2.31    +2.21     -3.43     3.700   0.421    straight_metal1_5000um  snk0  0.005
sg13g2_mux2_1   S_A00_A11   fall  13  0    1.037  +1.09    -3.33    +0.19     -5.19     3.836   0.363    straight_metal1_5000um  snk0  0.005
sg13g2_buf_8    A           rise  13  0    1.045  +1.74    +5.22    +0.30     +3.80     5.020   0.467    straight_metal1_2000um  snk0  0.005
sg13g2_buf_8    A           fall  13  0    1.668  +2.47    +8.34    +0.95     +6.69     3.767   0.448    straight_metal1_2000um  snk0  0.005
==============  ==========  ====  ==  ===  =====  =======  =======  ========  ========  ======  =======  ======================  ====  =======

2. Worst held-out error of each case and slew
---------------------------------------------

==========================  =======  ==  ===  =====  ==============================
case                        slew_ns  in  out  ratio  worst_arc
==========================  =======  ==  ===  =====  ==============================
straight_metal1_2um         0.005    24  0    0.089  sg13g2_mux2_1:S_A00_A11:rise
straight_metal1_1000um      0.005    24  0    1.005  sg13g2_buf_8:A:fall
straight_metal1_2000um      0.005    24  0    1.668  sg13g2_buf_8:A:fall
straight_metal1_5000um      0.005    10  14   1.038  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal5_5000um      0.005    24  0    1.174  sg13g2_buf_8:A:fall
straight_metal2_100um       0.04601  24  0    0.500  sg13g2_a21oi_1:B1_A10_A20:fall
stacked_200um               0.04601  24  0    0.330  sg13g2_inv_4:A:fall
wide_metal2_1000um          0.04601  24  0    0.264  sg13g2_buf_8:A:fall
straight_metal3_500um       0.2717   24  0    0.266  sg13g2_mux2_1:A1_A00_S1:rise
stacked_2000um              0.2717   24  0    1.611  sg13g2_buf_8:A:fall
branch_metal2_500um_2sinks  0.1118   24  0    0.387  sg13g2_buf_8:A:rise
straight_metal2_20um        1.604    24  0    0.465  sg13g2_mux2_1:A0_A10_S0:fall
straight_metal2_2000um      1.604    24  0    0.810  sg13g2_buf_8:A:fall
==========================  =======  ==  ===  =====  ==============================

3. Points outside the driver's range
------------------------------------

Reported, gating nothing (design review DR-4).

- sg13g2_nand3_1 A_B1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.329044 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 A_B1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.371567 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 B_A1_C1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.32913 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 B_A1_C1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.371567 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 C_A1_B1 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.329218 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_nand3_1 C_A1_B1 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.371567 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 A1_A21_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.377296 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 A1_A21_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.34499 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 A2_A11_B10 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.377342 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 A2_A11_B10 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.344978 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 B1_A10_A20 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.361074 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_a21oi_1 B1_A10_A20 fall 0.005 ns straight_metal1_5000um, 423.9 fF: ratio 1.052
- sg13g2_xnor2_1 A_B0 rise 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.377374 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
- sg13g2_xnor2_1 A_B0 fall 0.005 ns straight_metal1_5000um, 423.9 fF: not played: (0.005 ns, 0.34507 pF) lies outside the driver table (0.005 to 2.5 ns, 0.0001 to 0.31 pF)
