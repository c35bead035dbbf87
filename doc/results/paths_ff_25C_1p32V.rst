.. Written by `tresk paths --corner ff_25C_1p32V --write`; do not edit.

Timed paths at ff_25C_1p32V
===========================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ff_25C_1p32V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 0 s of child CPU time, 1 s wall.

Made from:

- library sha256 1b7c9560072a198d5c82d6060f5ed055e629971c76ca9e660a6159f01151a216
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     -5.409   0.8      0.002    90.50       85.61       +3.231  -24.807
inv_4.inv_4.A       fall  9      in     -6.374   0.8      0.002    88.47       82.83       +4.328  -28.934
inv_4.nand3_1.A     rise  9      in     +3.890   0.8      0.02     118.61      123.22      -2.066  +6.235
inv_4.nand3_1.A     fall  9      in     +2.342   0.15     0.002    61.56       63.00       -1.708  +3.772
inv_4.nand3_1.C     rise  9      in     +3.896   0.8      0.02     124.34      129.19      -1.727  +6.360
inv_4.nand3_1.C     fall  9      in     +1.053   0.15     0.002    73.15       73.92       -2.436  +2.437
inv_4.a21oi_1.B1    rise  9      in     +3.633   0.8      0.02     136.98      141.96      -1.749  +73.373
inv_4.a21oi_1.B1    fall  9      in     -2.787   0.8      0.002    69.67       67.73       -2.533  +35.703
inv_4.a21oi_1.A2    rise  9      in     +1.910   0.15     0.002    69.04       70.36       -1.707  +4.951
inv_4.a21oi_1.A2    fall  9      in     +1.189   0.15     0.002    62.15       62.89       -2.408  +3.921
inv_4.xnor2_1.B     rise  9      in     +5.120   0.15     0.002    66.27       69.66       +4.512  +7.026
inv_4.xnor2_1.B     fall  9      in     +1.421   0.15     0.002    62.62       63.51       +1.498  +34.148
inv_4.xnor2_1.A     rise  9      in     +2.274   0.15     0.002    73.40       75.07       +1.720  +5.809
inv_4.xnor2_1.A     fall  9      in     +1.337   0.15     0.002    69.36       70.28       +1.706  +4.191
inv_4.mux2_1.A0     rise  9      in     +2.115   0.15     0.002    92.12       94.07       -1.248  +1.645
inv_4.mux2_1.A0     fall  9      in     +1.687   0.15     0.002    83.09       84.49       -1.513  +16.894
inv_4.mux2_1.S      rise  9      in     +1.161   0.15     0.002    105.60      106.82      +1.827  +1.503
inv_4.mux2_1.S      fall  9      in     -1.450   0.8      0.002    125.07      123.26      +1.888  +0.869
inv_4.buf_8.A       rise  9      in     +1.965   0.15     0.002    73.12       74.56       -1.807  +3.560
inv_4.buf_8.A       fall  9      in     -3.255   0.8      0.02     121.56      117.60      -1.908  -3.237
nand3_1.inv_4.A     rise  9      in     -5.777   0.8      0.002    262.10      246.96      +5.495  -44.936
nand3_1.inv_4.A     fall  9      in     -7.909   0.8      0.002    170.97      157.44      +4.449  -42.432
nand3_1.nand3_1.A   rise  9      in     -3.581   0.02     0.02     111.75      107.75      +3.193  -14.622
nand3_1.nand3_1.A   fall  9      in     +3.435   0.8      0.02     213.83      221.17      -2.150  +2.903
nand3_1.nand3_1.C   rise  9      in     -3.726   0.02     0.002    77.75       74.85       +1.591  -10.673
nand3_1.nand3_1.C   fall  9      in     -1.910   0.8      0.002    140.47      137.79      -3.748  +1.506
nand3_1.a21oi_1.B1  rise  9      in     -2.557   0.02     0.02     130.08      126.75      +1.621  +37.258
nand3_1.a21oi_1.B1  fall  9      in     -5.001   0.8      0.002    110.76      105.22      -3.383  +21.178
nand3_1.a21oi_1.A2  rise  9      in     -2.006   0.02     0.002    94.72       92.82       +3.062  -4.335
nand3_1.a21oi_1.A2  fall  9      in     -2.237   0.8      0.002    133.37      130.39      -3.780  +3.513
nand3_1.xnor2_1.B   rise  9      in     +4.510   0.8      0.02     316.23      330.50      +8.427  -4.870
nand3_1.xnor2_1.B   fall  9      in     -2.939   0.8      0.002    146.65      142.34      +2.603  +27.776
nand3_1.xnor2_1.A   rise  9      in     -1.636   0.02     0.002    108.59      106.81      +3.555  -3.999
nand3_1.xnor2_1.A   fall  9      in     -2.494   0.8      0.002    159.50      155.53      -2.779  +4.256
nand3_1.mux2_1.A0   rise  9      in     -2.729   0.02     0.02     161.56      157.15      +2.202  -3.619
nand3_1.mux2_1.A0   fall  9      in     -2.216   0.02     0.002    83.58       81.73       -2.196  +18.841
nand3_1.mux2_1.S    rise  9      in     -3.094   0.02     0.002    142.20      137.80      +3.984  -2.747
nand3_1.mux2_1.S    fall  9      in     -4.351   0.8      0.002    185.99      177.89      -3.466  -1.768
nand3_1.buf_8.A     rise  9      in     -5.275   0.02     0.02     132.54      125.55      +2.370  -14.410
nand3_1.buf_8.A     fall  9      in     -5.545   0.8      0.02     200.70      189.57      +2.063  -9.726
a21oi_1.inv_4.A     rise  9      in     -5.536   0.8      0.002    234.12      221.16      +4.618  -40.745
a21oi_1.inv_4.A     fall  9      in     -6.555   0.8      0.002    205.44      191.97      +4.700  -43.540
a21oi_1.nand3_1.A   rise  9      in     +5.079   0.8      0.1      375.81      394.89      +1.904  +10.327
a21oi_1.nand3_1.A   fall  9      in     -3.002   0.02     0.002    85.19       82.64       -1.337  -5.414
a21oi_1.nand3_1.C   rise  9      in     +4.898   0.8      0.1      381.67      400.36      -1.146  +10.511
a21oi_1.nand3_1.C   fall  9      in     -2.111   0.8      0.002    169.59      166.01      +2.765  -3.306
a21oi_1.a21oi_1.B1  rise  9      in     +4.555   0.8      0.02     240.87      251.84      -1.221  +45.794
a21oi_1.a21oi_1.B1  fall  9      in     -4.371   0.02     0.02     100.75      96.35       -2.115  +9.309
a21oi_1.a21oi_1.A2  rise  9      in     +2.013   0.8      0.02     276.13      281.69      +1.807  +5.970
a21oi_1.a21oi_1.A2  fall  9      in     -2.804   0.02     0.002    85.83       83.42       +2.666  -4.885
a21oi_1.xnor2_1.B   rise  9      in     +5.873   0.8      0.02     292.76      309.96      +6.262  +6.727
a21oi_1.xnor2_1.B   fall  9      in     -3.430   0.8      0.002    177.10      171.03      -2.509  +14.476
a21oi_1.xnor2_1.A   rise  9      in     +1.349   0.8      0.02     301.98      306.05      +2.408  +5.369
a21oi_1.xnor2_1.A   fall  9      in     -3.288   0.8      0.002    190.47      184.21      -2.771  -5.116
a21oi_1.mux2_1.A0   rise  9      in     -1.662   0.02     0.02     152.61      150.07      +1.208  +5.495
a21oi_1.mux2_1.A0   fall  9      in     -3.393   0.02     0.002    107.64      103.99      +1.932  +15.272
a21oi_1.mux2_1.S    rise  9      in     -2.101   0.02     0.002    129.41      126.69      +2.720  -1.605
a21oi_1.mux2_1.S    fall  9      in     -5.007   0.8      0.002    217.41      206.52      -3.107  -3.978
a21oi_1.buf_8.A     rise  9      in     -4.584   0.02     0.02     113.92      108.70      +1.838  -9.672
a21oi_1.buf_8.A     fall  9      in     -6.805   0.02     0.02     125.58      117.03      +1.801  -15.958
xnor2_1.inv_4.A     rise  9      in     -4.938   0.8      0.002    210.69      200.29      +3.937  -37.075
xnor2_1.inv_4.A     fall  9      in     -6.111   0.8      0.002    223.40      209.75      +4.028  -41.387
xnor2_1.nand3_1.A   rise  9      in     +3.449   0.8      0.1      362.68      375.19      +1.581  -10.102
xnor2_1.nand3_1.A   fall  9      in     -2.371   0.02     0.002    93.21       91.00       -1.001  -4.306
xnor2_1.nand3_1.C   rise  9      in     +3.301   0.8      0.1      368.49      380.65      -0.873  -6.247
xnor2_1.nand3_1.C   fall  9      in     -1.773   0.02     0.002    103.76      101.92      +1.874  -2.474
xnor2_1.a21oi_1.B1  rise  9      in     +3.128   0.8      0.02     227.19      234.30      -0.964  +45.101
xnor2_1.a21oi_1.B1  fall  9      in     -3.302   0.02     0.02     109.95      106.32      -1.581  +14.802
xnor2_1.a21oi_1.A2  rise  9      in     +1.344   0.8      0.02     261.29      264.80      +1.466  +3.222
xnor2_1.a21oi_1.A2  fall  9      in     -2.321   0.02     0.002    93.94       91.76       +1.786  -3.958
xnor2_1.xnor2_1.B   rise  9      in     +4.580   0.8      0.02     276.67      289.35      +5.332  +5.622
xnor2_1.xnor2_1.B   fall  9      in     -2.500   0.02     0.002    99.91       97.42       -1.849  +10.946
xnor2_1.xnor2_1.A   rise  9      in     -1.350   0.02     0.002    101.70      100.32      +1.925  +4.172
xnor2_1.xnor2_1.A   fall  9      in     -2.761   0.02     0.002    109.12      106.11      -2.099  -4.522
xnor2_1.mux2_1.A0   rise  9      in     -1.787   0.02     0.02     157.93      155.11      +0.981  +2.765
xnor2_1.mux2_1.A0   fall  9      in     -2.838   0.02     0.002    116.16      112.86      +1.181  +18.093
xnor2_1.mux2_1.S    rise  9      in     -2.225   0.02     0.002    134.66      131.66      +2.216  -1.494
xnor2_1.mux2_1.S    fall  9      in     -4.010   0.02     0.002    132.47      127.15      -2.335  -3.393
xnor2_1.buf_8.A     rise  9      in     -4.642   0.02     0.02     119.13      113.60      +1.392  -9.731
xnor2_1.buf_8.A     fall  9      in     -6.043   0.02     0.02     134.06      125.96      -1.366  -14.549
mux2_1.inv_4.A      rise  9      in     -1.799   0.15     0.002    132.03      129.65      +2.257  -32.134
mux2_1.inv_4.A      fall  9      in     -1.627   0.15     0.002    145.36      143.00      +1.790  -26.214
mux2_1.nand3_1.A    rise  9      in     +1.281   0.8      0.02     287.94      291.63      -0.962  +4.604
mux2_1.nand3_1.A    fall  9      in     +1.197   0.8      0.02     258.24      261.33      +0.979  -2.583
mux2_1.nand3_1.C    rise  9      in     +0.340   0.8      0.02     299.67      300.69      +1.201  +2.338
mux2_1.nand3_1.C    fall  9      in     +1.236   0.8      0.02     263.41      266.67      -0.792  +5.931
mux2_1.a21oi_1.B1   rise  9      in     +1.493   0.8      0.02     222.90      226.23      +0.929  +30.613
mux2_1.a21oi_1.B1   fall  9      in     +1.455   0.8      0.02     276.46      280.49      -0.775  +60.079
mux2_1.a21oi_1.A2   rise  9      in     +0.704   0.8      0.02     265.46      267.33      +1.157  +3.700
mux2_1.a21oi_1.A2   fall  9      in     +0.389   0.8      0.02     314.91      316.13      +0.915  +3.582
mux2_1.xnor2_1.B    rise  9      in     +0.629   0.8      0.02     270.80      272.51      +1.186  +28.813
mux2_1.xnor2_1.B    fall  9      in     +2.571   0.02     0.002    118.94      122.00      +2.892  +5.974
mux2_1.xnor2_1.A    rise  9      in     -0.524   0.15     0.002    145.90      145.14      +1.146  +3.451
mux2_1.xnor2_1.A    fall  9      in     +0.363   0.8      0.02     325.99      327.17      +0.934  +4.257
mux2_1.mux2_1.A0    rise  9      in     +0.856   0.8      0.002    230.56      232.53      +0.770  +14.112
mux2_1.mux2_1.A0    fall  9      in     +0.696   0.8      0.002    266.80      268.65      +0.618  -1.253
mux2_1.mux2_1.S     rise  9      in     -1.055   0.02     0.002    132.03      130.63      +1.480  -0.926
mux2_1.mux2_1.S     fall  9      in     -0.700   0.15     0.02     233.66      232.03      +1.308  +0.600
mux2_1.buf_8.A      rise  9      in     -3.177   0.02     0.02     124.66      120.70      +0.682  -8.238
mux2_1.buf_8.A      fall  9      in     -1.824   0.15     0.02     176.26      173.04      -0.757  -3.132
buf_8.inv_4.A       rise  9      in     -1.471   0.15     0.002    83.76       82.53       -0.890  -12.901
buf_8.inv_4.A       fall  9      in     -1.308   0.15     0.002    88.05       86.90       -0.913  -9.269
buf_8.nand3_1.A     rise  9      in     -0.901   0.02     0.002    71.03       70.39       -1.171  +2.218
buf_8.nand3_1.A     fall  9      in     +0.835   0.8      0.02     196.91      198.55      -1.112  +5.379
buf_8.nand3_1.C     rise  9      in     -0.718   0.02     0.002    81.59       81.01       -1.012  +0.772
buf_8.nand3_1.C     fall  9      in     +0.812   0.8      0.02     202.13      203.78      -1.135  +5.784
buf_8.a21oi_1.B1    rise  9      in     -1.297   0.02     0.002    50.85       50.19       -1.137  +33.844
buf_8.a21oi_1.B1    fall  9      in     +0.766   0.8      0.02     216.26      217.92      -1.122  +71.960
buf_8.a21oi_1.A2    rise  9      in     -0.908   0.02     0.002    69.81       69.18       -0.980  +1.554
buf_8.a21oi_1.A2    fall  9      in     -0.326   0.15     0.002    115.93      115.56      -1.032  +2.053
buf_8.xnor2_1.B     rise  9      in     -0.889   0.02     0.002    67.65       67.05       -1.012  +33.782
buf_8.xnor2_1.B     fall  9      in     +0.795   0.8      0.002    178.90      180.32      -0.655  +3.935
buf_8.xnor2_1.A     rise  9      in     -0.838   0.02     0.002    73.24       72.63       -0.923  +1.761
buf_8.xnor2_1.A     fall  9      in     -0.275   0.15     0.002    117.05      116.73      -0.940  +2.410
buf_8.mux2_1.A0     rise  9      in     -1.053   0.02     0.002    91.47       90.50       -0.999  +13.739
buf_8.mux2_1.A0     fall  9      in     -0.971   0.02     0.02     148.22      146.78      -1.012  -0.855
buf_8.mux2_1.S      rise  9      in     -0.872   0.02     0.002    94.85       94.02       -0.853  +0.652
buf_8.mux2_1.S      fall  9      in     -0.661   0.15     0.02     187.42      186.18      -0.892  +0.481
buf_8.buf_8.A       rise  9      in     -1.511   0.02     0.02     76.91       75.75       -0.840  -2.257
buf_8.buf_8.A       fall  9      in     -0.587   0.02     0.02     83.93       83.44       -0.904  +3.672
issue               rise  1      in     -4.007   0.06     0.05     152.66      146.55      +4.548  -12.854
issue               fall  1      in     -3.846   0.06     0.05     257.38      247.48      -2.542  -16.233
inv_4_x11           rise  1      in     -2.990   0.06     0.05     191.34      185.62      +3.121  -4.584
inv_4_x11           fall  1      in     -2.926   0.06     0.05     195.38      189.67      +3.302  -2.362
fanout4             rise  9      out    -11.698  0.8      0.02     199.95      176.56      +4.216  -46.662
fanout4             fall  9      out    -12.835  0.8      0.02     204.32      178.09      -4.535  -49.864
fanout4_loaded      rise  9      in     -7.105   0.8      0.002    163.78      152.15      +5.028  -42.064
fanout4_loaded      fall  9      in     -8.162   0.8      0.002    168.65      154.89      +5.444  -45.656
inside_a21oi_1_B1   rise  9      in     +4.962   0.8      0.1      185.42      194.62      +6.804  -20.893
inside_a21oi_1_B1   fall  9      in     +2.706   0.8      0.1      159.44      163.76      +5.235  -20.611
inside_mux2_1_S     rise  9      in     -1.098   0.02     0.002    121.77      120.43      +2.321  -25.911
inside_mux2_1_S     fall  9      in     -2.195   0.02     0.02     121.98      119.31      +2.261  -33.740
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is -8.162% (fanout4_loaded, input fall, 0.8 ns, 0.002 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -12.835%. The ten worst paths are listed in the following table.

==============  ====  =====  =======  =======  ==========  ==========  =======
chain           edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
==============  ====  =====  =======  =======  ==========  ==========  =======
fanout4         fall  out    0.8      0.02     204.32      178.09      -12.835
fanout4         rise  out    0.8      0.02     199.95      176.56      -11.698
fanout4         fall  out    0.02     0.02     68.40       60.54       -11.489
fanout4         fall  out    0.8      0.002    172.07      154.89      -9.986
fanout4         fall  out    0.02     0.1      104.98      95.49       -9.035
fanout4         fall  out    0.15     0.02     111.69      101.68      -8.961
fanout4         rise  out    0.02     0.02     61.72       56.21       -8.933
fanout4         rise  out    0.8      0.002    167.03      152.15      -8.913
fanout4         fall  out    0.8      0.1      253.52      231.42      -8.716
fanout4_loaded  fall  in     0.8      0.002    168.65      154.89      -8.162
==============  ====  =====  =======  =======  ==========  ==========  =======
