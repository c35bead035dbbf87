.. Written by `tresk paths --corner tt_m40C_1p20V --write`; do not edit.

Timed paths at tt_m40C_1p20V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_tt_m40C_1p20V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 1 s of child CPU time and 2 s wall.

Made from:

- library sha256 3840d63c24b9b8ce902109e5506d6e1ae4b0b54e702f44b767ebe5600804d839
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%    slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     +5.607  0.8      0.1      237.81      251.14      +4.752   -23.592
inv_4.inv_4.A       fall  9      in     +6.461  0.8      0.1      215.97      229.92      +7.440   -26.620
inv_4.nand3_1.A     rise  9      in     +4.850  0.8      0.02     187.14      196.22      -1.406   +6.538
inv_4.nand3_1.A     fall  9      in     +3.515  0.8      0.02     246.23      254.89      -1.495   +8.380
inv_4.nand3_1.C     rise  9      in     +4.737  0.8      0.02     194.30      203.51      -1.859   +13.074
inv_4.nand3_1.C     fall  9      in     +2.023  0.15     0.002    108.74      110.94      +2.258   +4.474
inv_4.a21oi_1.B1    rise  9      in     +4.098  0.8      0.02     214.46      223.25      -2.231   +66.783
inv_4.a21oi_1.B1    fall  9      in     +5.635  0.8      0.02     159.73      168.73      +1.870   +24.269
inv_4.a21oi_1.A2    rise  9      in     +2.169  0.15     0.002    105.17      107.46      -0.697   +6.210
inv_4.a21oi_1.A2    fall  9      in     +2.862  0.8      0.02     217.79      224.03      +2.365   +7.902
inv_4.xnor2_1.B     rise  9      in     +4.250  0.8      0.02     273.43      285.05      +1.888   +10.757
inv_4.xnor2_1.B     fall  9      in     +2.671  0.8      0.02     227.34      233.41      +1.644   +26.972
inv_4.xnor2_1.A     rise  9      in     +2.435  0.15     0.002    111.05      113.75      +0.896   +7.304
inv_4.xnor2_1.A     fall  9      in     +3.262  0.8      0.02     237.41      245.15      +3.534   +8.075
inv_4.mux2_1.A0     rise  9      in     +2.540  0.8      0.002    205.38      210.60      -1.457   +2.196
inv_4.mux2_1.A0     fall  9      in     +3.555  0.8      0.002    169.75      175.78      +1.930   +23.460
inv_4.mux2_1.S      rise  9      in     +1.624  0.15     0.002    161.17      163.78      +2.185   +1.879
inv_4.mux2_1.S      fall  9      in     +2.234  0.8      0.002    193.56      197.88      +5.515   +2.517
inv_4.buf_8.A       rise  9      in     +3.864  0.15     0.002    109.89      114.14      +3.394   +7.454
inv_4.buf_8.A       fall  9      in     +3.859  0.15     0.002    105.42      109.49      +6.198   +3.639
nand3_1.inv_4.A     rise  9      in     -3.446  0.8      0.002    359.85      347.45      +6.376   -40.518
nand3_1.inv_4.A     fall  9      in     +2.770  0.8      0.1      371.22      381.50      +8.625   -37.150
nand3_1.nand3_1.A   rise  9      in     -3.996  0.02     0.002    99.73       95.74       +2.080   -13.728
nand3_1.nand3_1.A   fall  9      in     +3.903  0.8      0.02     339.76      353.02      +1.002   +3.751
nand3_1.nand3_1.C   rise  9      in     -4.635  0.02     0.002    108.21      103.20      -1.414   -9.187
nand3_1.nand3_1.C   fall  9      in     +1.933  0.8      0.02     359.73      366.69      +3.705   +3.690
nand3_1.a21oi_1.B1  rise  9      in     -4.334  0.02     0.002    103.02      98.56       -2.098   +39.643
nand3_1.a21oi_1.B1  fall  9      in     +5.198  0.8      0.1      431.58      454.01      +4.136   +16.427
nand3_1.a21oi_1.A2  rise  9      in     -2.852  0.02     0.002    134.71      130.87      +2.108   +3.217
nand3_1.a21oi_1.A2  fall  9      in     +2.843  0.8      0.02     315.57      324.54      +3.726   +5.926
nand3_1.xnor2_1.B   rise  9      in     +3.398  0.8      0.02     443.34      458.41      +3.994   -4.585
nand3_1.xnor2_1.B   fall  9      in     -2.513  0.02     0.002    92.24       89.92       +2.133   +22.015
nand3_1.xnor2_1.A   rise  9      in     -2.259  0.02     0.002    154.17      150.69      +2.554   +3.456
nand3_1.xnor2_1.A   fall  9      in     +2.272  0.8      0.02     354.46      362.51      +4.371   +5.471
nand3_1.mux2_1.A0   rise  9      in     -2.958  0.02     0.002    172.07      166.98      -1.586   -2.816
nand3_1.mux2_1.A0   fall  9      in     +2.153  0.8      0.002    264.18      269.87      +3.810   +26.782
nand3_1.mux2_1.S    rise  9      in     -2.446  0.02     0.002    206.03      200.99      +5.228   -1.507
nand3_1.mux2_1.S    fall  9      in     -1.790  0.02     0.002    132.62      130.24      +6.829   +1.290
nand3_1.buf_8.A     rise  9      in     -2.671  0.02     0.02     186.37      181.39      +7.738   -12.994
nand3_1.buf_8.A     fall  9      in     -2.074  0.02     0.02     120.64      118.14      +9.996   -10.776
a21oi_1.inv_4.A     rise  9      in     +2.888  0.8      0.1      443.68      456.49      +5.640   -35.845
a21oi_1.inv_4.A     fall  9      in     -1.931  0.02     0.1      225.15      220.80      +7.663   -39.955
a21oi_1.nand3_1.A   rise  9      in     +4.328  0.8      0.1      540.84      564.24      +1.508   +10.077
a21oi_1.nand3_1.A   fall  9      in     -2.946  0.02     0.002    122.21      118.61      +1.447   -6.142
a21oi_1.nand3_1.C   rise  9      in     +4.322  0.8      0.02     337.36      351.94      -1.208   +10.407
a21oi_1.nand3_1.C   fall  9      in     -1.965  0.02     0.002    139.94      137.19      +4.514   -2.608
a21oi_1.a21oi_1.B1  rise  9      in     +4.047  0.8      0.02     355.04      369.41      -1.712   +47.173
a21oi_1.a21oi_1.B1  fall  9      in     -3.573  0.02     0.02     143.80      138.66      +4.466   +5.460
a21oi_1.a21oi_1.A2  rise  9      in     +2.348  0.8      0.02     412.37      422.06      +1.533   +8.399
a21oi_1.a21oi_1.A2  fall  9      in     -2.546  0.02     0.002    124.44      121.27      +4.554   -4.429
a21oi_1.xnor2_1.B   rise  9      in     +4.819  0.8      0.02     430.18      450.91      +3.285   +10.225
a21oi_1.xnor2_1.B   fall  9      in     -3.144  0.02     0.002    136.73      132.43      +2.332   +10.417
a21oi_1.xnor2_1.A   rise  9      in     +1.932  0.8      0.02     448.14      456.79      +2.060   +8.385
a21oi_1.xnor2_1.A   fall  9      in     -1.973  0.02     0.002    148.42      145.49      +5.052   -4.843
a21oi_1.mux2_1.A0   rise  9      in     +1.928  0.8      0.02     403.46      411.24      -1.303   +4.612
a21oi_1.mux2_1.A0   fall  9      in     -2.594  0.02     0.002    154.21      150.21      +4.448   +20.597
a21oi_1.mux2_1.S    rise  9      in     -1.175  0.02     0.002    184.65      182.48      +4.281   +2.670
a21oi_1.mux2_1.S    fall  9      in     -2.684  0.02     0.002    181.58      176.70      +7.633   -2.551
a21oi_1.buf_8.A     rise  9      in     +1.225  0.8      0.002    381.78      386.45      +6.658   -8.170
a21oi_1.buf_8.A     fall  9      in     -2.055  0.02     0.1      212.86      208.48      +10.161  -17.738
xnor2_1.inv_4.A     rise  9      in     +2.068  0.8      0.1      440.15      449.25      +4.812   -32.196
xnor2_1.inv_4.A     fall  9      in     -1.768  0.8      0.002    351.64      345.42      +6.787   -37.800
xnor2_1.nand3_1.A   rise  9      in     +2.308  0.8      0.1      551.37      564.10      +0.916   -7.939
xnor2_1.nand3_1.A   fall  9      in     +2.358  0.8      0.02     411.89      421.61      +0.896   -5.050
xnor2_1.nand3_1.C   rise  9      in     -2.337  0.02     0.002    102.58      100.18      -1.379   +5.193
xnor2_1.nand3_1.C   fall  9      in     +1.480  0.8      0.02     429.02      435.38      +3.730   -2.460
xnor2_1.a21oi_1.B1  rise  9      in     -2.296  0.02     0.002    98.83       96.56       -1.756   +44.808
xnor2_1.a21oi_1.B1  fall  9      in     +3.089  0.8      0.1      506.38      522.02      +3.312   +15.495
xnor2_1.a21oi_1.A2  rise  9      in     -1.327  0.02     0.002    129.38      127.66      +0.941   +3.893
xnor2_1.a21oi_1.A2  fall  9      in     +1.966  0.8      0.02     385.52      393.10      +3.804   -3.617
xnor2_1.xnor2_1.B   rise  9      in     +2.925  0.8      0.02     437.26      450.05      +2.483   +5.690
xnor2_1.xnor2_1.B   fall  9      in     -2.043  0.02     0.002    147.49      144.48      +1.709   +8.571
xnor2_1.xnor2_1.A   rise  9      in     -1.280  0.02     0.002    143.15      141.32      +1.476   +5.027
xnor2_1.xnor2_1.A   fall  9      in     +1.516  0.8      0.02     425.99      432.45      +4.328   -4.329
xnor2_1.mux2_1.A0   rise  9      in     -1.478  0.02     0.002    166.96      164.49      -1.163   -2.088
xnor2_1.mux2_1.A0   fall  9      in     +1.520  0.8      0.002    333.53      338.60      +3.464   +23.548
xnor2_1.mux2_1.S    rise  9      in     -1.341  0.02     0.002    194.12      191.52      +3.352   +1.318
xnor2_1.mux2_1.S    fall  9      in     -1.884  0.02     0.002    193.06      189.43      +6.561   -2.448
xnor2_1.buf_8.A     rise  9      in     -1.221  0.02     0.02     166.37      164.34      +5.578   -8.192
xnor2_1.buf_8.A     fall  9      in     -1.612  0.02     0.1      224.34      220.72      +9.021   -16.200
mux2_1.inv_4.A      rise  9      in     +2.057  0.8      0.1      393.84      401.94      +4.460   -33.701
mux2_1.inv_4.A      fall  9      in     +1.940  0.8      0.1      425.22      433.46      +2.500   -25.039
mux2_1.nand3_1.A    rise  9      in     +1.929  0.8      0.002    325.43      331.71      -0.772   +4.994
mux2_1.nand3_1.A    fall  9      in     +1.230  0.8      0.02     374.23      378.83      -0.993   +4.404
mux2_1.nand3_1.C    rise  9      in     +1.802  0.8      0.002    343.71      349.91      +1.870   +2.125
mux2_1.nand3_1.C    fall  9      in     +1.153  0.8      0.02     381.19      385.58      -1.320   +9.035
mux2_1.a21oi_1.B1   rise  9      in     +2.987  0.8      0.02     344.09      354.36      +1.925   +30.558
mux2_1.a21oi_1.B1   fall  9      in     +0.993  0.8      0.02     401.84      405.83      -1.568   +57.057
mux2_1.a21oi_1.A2   rise  9      in     +2.023  0.8      0.002    327.79      334.42      +1.899   +4.755
mux2_1.a21oi_1.A2   fall  9      in     +0.275  0.8      0.02     459.32      460.59      -0.496   +3.685
mux2_1.xnor2_1.B    rise  9      in     +1.703  0.8      0.02     410.93      417.93      +1.110   +23.148
mux2_1.xnor2_1.B    fall  9      in     +1.717  0.8      0.02     462.56      470.50      +1.266   +7.025
mux2_1.xnor2_1.A    rise  9      in     +1.783  0.8      0.02     420.09      427.58      +2.056   +3.704
mux2_1.xnor2_1.A    fall  9      in     +0.563  0.8      0.02     475.54      478.22      +0.482   +4.557
mux2_1.mux2_1.A0    rise  9      in     +2.278  0.8      0.002    356.48      364.60      +1.824   +18.803
mux2_1.mux2_1.A0    fall  9      in     +0.526  0.8      0.02     452.31      454.69      -0.995   -1.477
mux2_1.mux2_1.S     rise  9      in     +1.565  0.8      0.002    376.38      382.27      +3.245   +0.601
mux2_1.mux2_1.S     fall  9      in     +0.441  0.8      0.02     475.66      477.76      +1.578   +0.606
mux2_1.buf_8.A      rise  9      in     +1.819  0.8      0.002    356.56      363.05      +4.639   -9.469
mux2_1.buf_8.A      fall  9      in     +0.744  0.8      0.002    384.71      387.57      +2.190   -2.134
buf_8.inv_4.A       rise  9      in     -0.911  0.15     0.002    121.33      120.22      +1.500   -13.270
buf_8.inv_4.A       fall  9      in     +1.109  0.8      0.1      313.52      317.00      +0.924   -8.063
buf_8.nand3_1.A     rise  9      in     -1.001  0.02     0.002    98.02       97.04       -1.101   +2.026
buf_8.nand3_1.A     fall  9      in     +0.886  0.8      0.02     299.27      301.92      -1.108   +9.955
buf_8.nand3_1.C     rise  9      in     -0.656  0.02     0.002    112.81      112.07      -0.839   -0.307
buf_8.nand3_1.C     fall  9      in     +0.884  0.8      0.02     306.28      308.99      -1.166   +8.317
buf_8.a21oi_1.B1    rise  9      in     -0.844  0.15     0.002    123.96      122.91      -0.944   +27.572
buf_8.a21oi_1.B1    fall  9      in     +0.754  0.8      0.02     328.59      331.07      -1.205   +65.905
buf_8.a21oi_1.A2    rise  9      in     -0.700  0.15     0.002    149.48      148.43      -0.797   +1.641
buf_8.a21oi_1.A2    fall  9      in     +0.320  0.8      0.002    283.27      284.17      -1.014   +1.592
buf_8.xnor2_1.B     rise  9      in     -0.804  0.02     0.002    93.93       93.17       -0.960   +27.079
buf_8.xnor2_1.B     fall  9      in     +0.778  0.8      0.002    275.90      278.05      -0.876   +3.668
buf_8.xnor2_1.A     rise  9      in     -0.573  0.15     0.002    155.29      154.40      -0.673   +1.391
buf_8.xnor2_1.A     fall  9      in     +0.297  0.8      0.002    285.49      286.34      -0.922   +1.733
buf_8.mux2_1.A0     rise  9      in     -0.809  0.02     0.002    126.31      125.29      -0.770   +17.660
buf_8.mux2_1.A0     fall  9      in     +0.540  0.8      0.02     380.55      382.61      -1.043   -1.016
buf_8.mux2_1.S      rise  9      in     -0.566  0.15     0.002    185.90      184.85      +0.866   +0.297
buf_8.mux2_1.S      fall  9      in     -0.270  0.15     0.002    218.64      218.05      -0.728   -0.108
buf_8.buf_8.A       rise  9      in     -0.731  0.02     0.02     105.69      104.91      +1.324   -1.800
buf_8.buf_8.A       fall  9      in     +0.781  0.8      0.002    281.88      284.08      +0.880   +2.526
issue               rise  1      in     -2.328  0.06     0.05     222.06      216.89      +7.125   -13.949
issue               fall  1      in     -2.659  0.06     0.05     361.13      351.53      +4.715   -14.521
inv_4_x11           rise  1      in     -1.506  0.06     0.05     270.72      266.64      +5.265   -5.190
inv_4_x11           fall  1      in     -1.413  0.06     0.05     276.48      272.57      +5.407   -2.276
fanout4             rise  9      out    -7.583  0.02     0.02     83.21       76.90       +7.878   -43.938
fanout4             fall  9      out    -9.926  0.02     0.02     96.60       87.01       +10.977  -47.265
fanout4_loaded      rise  6      in     +4.312  0.8      0.1      353.55      368.80      +6.828   -14.525
fanout4_loaded      rise  3      out    -2.209  0.8      0.002    261.88      256.10      +7.762   -37.723
fanout4_loaded      fall  6      in     +4.451  0.8      0.1      345.42      360.80      +9.766   -21.863
fanout4_loaded      fall  3      out    -1.945  0.8      0.002    259.88      254.83      +10.898  -40.901
inside_a21oi_1_B1   rise  9      in     +7.656  0.8      0.1      284.43      306.20      +7.800   -19.770
inside_a21oi_1_B1   fall  9      in     +5.434  0.8      0.1      232.67      245.31      +7.038   -22.419
inside_mux2_1_S     rise  9      in     +1.840  0.8      0.1      358.69      365.29      +3.200   -26.123
inside_mux2_1_S     fall  9      in     +2.014  0.8      0.002    246.13      251.09      +5.515   -35.149
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is +7.656% (inside_a21oi_1_B1, input rise, 0.8 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -9.926%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  ======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  ======
fanout4            fall  out    0.02     0.02     96.60       87.01       -9.926
inside_a21oi_1_B1  rise  in     0.8      0.1      284.43      306.20      +7.656
fanout4            fall  out    0.02     0.1      145.70      134.60      -7.620
fanout4            rise  out    0.02     0.02     83.21       76.90       -7.583
fanout4            fall  out    0.8      0.02     312.55      289.08      -7.509
inside_a21oi_1_B1  rise  in     0.15     0.1      219.75      235.74      +7.275
fanout4            rise  out    0.8      0.02     313.90      291.11      -7.262
inside_a21oi_1_B1  rise  in     0.8      0.02     229.70      245.68      +6.955
inside_a21oi_1_B1  rise  in     0.02     0.1      189.05      202.06      +6.878
inside_a21oi_1_B1  rise  in     0.15     0.02     165.07      176.22      +6.755
=================  ====  =====  =======  =======  ==========  ==========  ======
