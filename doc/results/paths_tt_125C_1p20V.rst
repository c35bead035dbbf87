.. Written by `tresk paths --corner tt_125C_1p20V --write`; do not edit.

Timed paths at tt_125C_1p20V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_tt_125C_1p20V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 0 s of child CPU time, 1 s wall.

Made from:

- library sha256 bfb06eba22d67e9caf1180cc90890690895470d595b10a60fb9f49502943fc3e
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     -4.906   0.8      0.002    123.64      117.58      +2.976  -20.851
inv_4.inv_4.A       fall  9      in     -6.071   0.8      0.002    116.61      109.53      +3.942  -24.884
inv_4.nand3_1.A     rise  9      in     +3.959   0.8      0.02     168.65      175.33      -1.155  +5.238
inv_4.nand3_1.A     fall  9      in     +2.029   0.15     0.002    87.76       89.54       -1.651  +4.683
inv_4.nand3_1.C     rise  9      in     +3.992   0.8      0.02     177.14      184.21      -1.212  +8.336
inv_4.nand3_1.C     fall  9      in     -1.069   0.02     0.002    85.16       84.25       -1.525  +2.680
inv_4.a21oi_1.B1    rise  9      in     +3.643   0.8      0.02     197.16      204.35      -1.288  +72.041
inv_4.a21oi_1.B1    fall  9      in     +2.830   0.8      0.02     148.17      152.37      -1.578  +31.889
inv_4.a21oi_1.A2    rise  9      in     +1.913   0.15     0.002    99.77       101.68      -0.991  +4.530
inv_4.a21oi_1.A2    fall  9      in     -1.317   0.02     0.002    67.00       66.12       -1.476  +4.633
inv_4.xnor2_1.B     rise  9      in     +4.415   0.15     0.002    94.93       99.12       +3.994  +7.697
inv_4.xnor2_1.B     fall  9      in     +1.642   0.8      0.02     215.43      218.97      +1.779  +32.619
inv_4.xnor2_1.A     rise  9      in     +2.047   0.15     0.002    105.44      107.59      +1.395  +5.925
inv_4.xnor2_1.A     fall  9      in     +1.234   0.8      0.02     226.30      229.10      +1.405  +5.503
inv_4.mux2_1.A0     rise  9      in     +2.331   0.8      0.002    181.01      185.23      -0.678  +1.525
inv_4.mux2_1.A0     fall  9      in     +1.454   0.8      0.002    156.33      158.60      -0.954  +16.209
inv_4.mux2_1.S      rise  9      in     +0.939   0.15     0.002    154.87      156.33      +1.428  +1.189
inv_4.mux2_1.S      fall  9      in     -1.273   0.02     0.002    105.86      104.51      +1.577  +1.016
inv_4.buf_8.A       rise  9      in     +1.430   0.15     0.002    101.36      102.81      -1.800  +4.409
inv_4.buf_8.A       fall  9      in     -2.971   0.02     0.02     79.41       77.05       -2.041  -2.726
nand3_1.inv_4.A     rise  9      in     -5.708   0.8      0.002    330.72      311.85      +4.394  -41.076
nand3_1.inv_4.A     fall  9      in     -7.153   0.8      0.002    231.13      214.60      +4.158  -37.285
nand3_1.nand3_1.A   rise  9      in     -3.648   0.02     0.02     166.03      159.97      +2.690  -13.702
nand3_1.nand3_1.A   fall  9      in     +3.256   0.8      0.02     312.03      322.19      -1.130  +2.267
nand3_1.nand3_1.C   rise  9      in     -3.722   0.02     0.002    114.59      110.33      +1.465  -9.773
nand3_1.nand3_1.C   fall  9      in     -2.038   0.02     0.002    108.26      106.06      -2.000  +1.845
nand3_1.a21oi_1.B1  rise  9      in     -2.724   0.02     0.002    107.52      104.59      +1.529  +38.119
nand3_1.a21oi_1.B1  fall  9      in     -4.007   0.02     0.002    62.40       59.90       +2.057  +19.211
nand3_1.a21oi_1.A2  rise  9      in     -2.617   0.02     0.002    140.76      137.08      +2.343  -3.706
nand3_1.a21oi_1.A2  fall  9      in     -2.733   0.02     0.002    91.39       88.89       -2.034  +2.979
nand3_1.xnor2_1.B   rise  9      in     +3.959   0.8      0.02     427.65      444.59      +7.044  -4.741
nand3_1.xnor2_1.B   fall  9      in     -2.699   0.02     0.002    94.62       92.07       -2.215  +26.308
nand3_1.xnor2_1.A   rise  9      in     -2.189   0.02     0.002    160.91      157.38      +2.291  -4.049
nand3_1.xnor2_1.A   fall  9      in     -3.087   0.02     0.002    105.20      101.96      -2.291  +3.479
nand3_1.mux2_1.A0   rise  9      in     -2.583   0.02     0.002    177.08      172.50      +2.071  -2.851
nand3_1.mux2_1.A0   fall  9      in     -2.645   0.02     0.002    122.89      119.64      +1.401  +19.490
nand3_1.mux2_1.S    rise  9      in     -3.424   0.02     0.002    212.38      205.11      +2.645  -2.719
nand3_1.mux2_1.S    fall  9      in     -3.569   0.02     0.002    138.20      133.27      -2.916  -0.861
nand3_1.buf_8.A     rise  9      in     -6.022   0.02     0.02     193.15      181.52      +1.668  -14.592
nand3_1.buf_8.A     fall  9      in     -6.258   0.02     0.02     123.83      116.08      +2.260  -10.445
a21oi_1.inv_4.A     rise  9      in     -5.261   0.8      0.002    301.81      285.93      +3.729  -36.851
a21oi_1.inv_4.A     fall  9      in     -6.352   0.8      0.002    274.77      257.32      +3.619  -39.938
a21oi_1.nand3_1.A   rise  9      in     +4.091   0.8      0.1      534.61      556.48      +1.965  +8.541
a21oi_1.nand3_1.A   fall  9      in     -3.286   0.02     0.002    126.71      122.55      +1.075  -5.465
a21oi_1.nand3_1.C   rise  9      in     +4.415   0.8      0.02     311.60      325.36      +0.964  +8.511
a21oi_1.nand3_1.C   fall  9      in     -2.850   0.02     0.002    143.96      139.86      +2.132  -2.990
a21oi_1.a21oi_1.B1  rise  9      in     +4.560   0.8      0.02     328.90      343.89      +1.114  +46.122
a21oi_1.a21oi_1.B1  fall  9      in     -5.209   0.02     0.02     151.66      143.77      +1.910  +9.181
a21oi_1.a21oi_1.A2  rise  9      in     +1.949   0.8      0.02     385.16      392.67      +1.696  +6.567
a21oi_1.a21oi_1.A2  fall  9      in     -3.894   0.02     0.002    128.49      123.48      +2.024  -4.968
a21oi_1.xnor2_1.B   rise  9      in     +5.668   0.8      0.02     403.89      426.78      +5.735  +7.962
a21oi_1.xnor2_1.B   fall  9      in     -3.075   0.02     0.002    138.19      133.95      +1.839  +12.662
a21oi_1.xnor2_1.A   rise  9      in     +1.591   0.8      0.02     417.65      424.30      +1.833  +5.693
a21oi_1.xnor2_1.A   fall  9      in     -3.645   0.02     0.002    151.50      145.98      +1.889  -5.971
a21oi_1.mux2_1.A0   rise  9      in     +1.968   0.8      0.002    311.08      317.20      +1.512  +4.652
a21oi_1.mux2_1.A0   fall  9      in     -4.075   0.02     0.002    160.36      153.83      +1.661  +15.883
a21oi_1.mux2_1.S    rise  9      in     -2.271   0.02     0.002    192.44      188.07      +2.077  +1.290
a21oi_1.mux2_1.S    fall  9      in     -5.112   0.02     0.002    186.28      176.76      -2.132  -3.432
a21oi_1.buf_8.A     rise  9      in     -4.182   0.02     0.02     165.13      158.22      +1.471  -9.813
a21oi_1.buf_8.A     fall  9      in     -7.274   0.02     0.02     185.38      171.89      +1.357  -17.640
xnor2_1.inv_4.A     rise  9      in     -4.296   0.8      0.002    285.22      272.97      +3.178  -33.208
xnor2_1.inv_4.A     fall  9      in     -5.653   0.8      0.002    296.10      279.36      +3.103  -38.304
xnor2_1.nand3_1.A   rise  9      in     +2.594   0.8      0.1      527.95      541.65      +1.287  -8.627
xnor2_1.nand3_1.A   fall  9      in     -2.336   0.02     0.002    138.96      135.72      -0.764  -5.125
xnor2_1.nand3_1.C   rise  9      in     +2.732   0.8      0.02     304.72      313.05      -0.548  -5.292
xnor2_1.nand3_1.C   fall  9      in     -2.215   0.02     0.002    156.06      152.61      -1.305  -3.060
xnor2_1.a21oi_1.B1  rise  9      in     +2.905   0.8      0.02     322.44      331.81      -0.661  +45.650
xnor2_1.a21oi_1.B1  fall  9      in     -3.881   0.02     0.02     165.87      159.43      -1.226  +15.866
xnor2_1.a21oi_1.A2  rise  9      in     -1.686   0.02     0.002    136.21      133.92      +1.040  +3.417
xnor2_1.a21oi_1.A2  fall  9      in     -3.050   0.02     0.002    141.12      136.81      -1.318  -4.407
xnor2_1.xnor2_1.B   rise  9      in     +4.170   0.8      0.02     394.71      411.17      +4.648  +4.558
xnor2_1.xnor2_1.B   fall  9      in     -2.589   0.02     0.002    150.20      146.31      -1.450  +9.243
xnor2_1.xnor2_1.A   rise  9      in     -1.479   0.02     0.002    150.72      148.49      +1.268  +3.671
xnor2_1.xnor2_1.A   fall  9      in     -3.164   0.02     0.002    163.86      158.68      -1.498  -5.017
xnor2_1.mux2_1.A0   rise  9      in     -1.614   0.02     0.02     238.29      234.45      +0.916  +2.364
xnor2_1.mux2_1.A0   fall  9      in     -3.130   0.02     0.002    173.43      168.00      +0.860  +18.043
xnor2_1.mux2_1.S    rise  9      in     -2.357   0.02     0.002    201.22      196.47      +1.510  -1.153
xnor2_1.mux2_1.S    fall  9      in     -4.595   0.02     0.002    199.25      190.09      -1.910  -3.372
xnor2_1.buf_8.A     rise  9      in     -4.201   0.02     0.02     173.84      166.54      +1.050  -9.917
xnor2_1.buf_8.A     fall  9      in     -6.784   0.02     0.02     198.52      185.05      -0.939  -16.204
mux2_1.inv_4.A      rise  9      in     -1.834   0.02     0.02     160.00      157.06      +2.070  -31.307
mux2_1.inv_4.A      fall  9      in     -1.348   0.15     0.002    202.87      200.14      +1.780  -24.656
mux2_1.nand3_1.A    rise  9      in     +1.294   0.8      0.02     408.58      413.86      -0.830  +3.884
mux2_1.nand3_1.A    fall  9      in     +1.321   0.8      0.02     349.82      354.44      +0.684  +2.225
mux2_1.nand3_1.C    rise  9      in     +0.571   0.8      0.002    306.87      308.62      +0.876  +1.674
mux2_1.nand3_1.C    fall  9      in     +1.424   0.8      0.02     357.76      362.85      -0.621  +6.382
mux2_1.a21oi_1.B1   rise  9      in     +1.632   0.8      0.02     310.45      315.52      +0.819  +31.595
mux2_1.a21oi_1.B1   fall  9      in     +1.474   0.8      0.02     378.19      383.76      -0.612  +58.959
mux2_1.a21oi_1.A2   rise  9      in     +0.831   0.8      0.02     375.22      378.34      +0.828  +3.661
mux2_1.a21oi_1.A2   fall  9      in     +0.338   0.8      0.02     437.77      439.25      +0.570  +3.376
mux2_1.xnor2_1.B    rise  9      in     +0.898   0.8      0.02     382.28      385.72      +0.870  +27.448
mux2_1.xnor2_1.B    fall  9      in     +2.230   0.02     0.002    178.76      182.75      +2.361  +5.133
mux2_1.xnor2_1.A    rise  9      in     -0.870   0.02     0.002    162.63      161.21      +0.766  +2.778
mux2_1.xnor2_1.A    fall  9      in     +0.370   0.8      0.02     453.69      455.37      -0.460  +3.616
mux2_1.mux2_1.A0    rise  9      in     +1.087   0.8      0.002    321.08      324.57      +0.607  +14.129
mux2_1.mux2_1.A0    fall  9      in     +0.834   0.8      0.002    363.57      366.60      +0.445  -1.148
mux2_1.mux2_1.S     rise  9      in     -1.533   0.02     0.002    195.55      192.55      +0.991  -0.818
mux2_1.mux2_1.S     fall  9      in     -0.755   0.15     0.02     340.23      337.66      +0.736  +0.650
mux2_1.buf_8.A      rise  9      in     -3.329   0.02     0.02     182.39      176.31      +0.603  -8.582
mux2_1.buf_8.A      fall  9      in     -1.625   0.02     0.02     207.44      204.07      -0.629  -2.799
buf_8.inv_4.A       rise  9      in     -1.393   0.15     0.002    111.94      110.38      -0.827  -11.997
buf_8.inv_4.A       fall  9      in     -1.191   0.15     0.002    117.27      115.87      -0.837  -7.541
buf_8.nand3_1.A     rise  9      in     -0.830   0.02     0.002    102.81      101.96      -1.024  +1.373
buf_8.nand3_1.A     fall  9      in     +0.756   0.8      0.02     266.99      269.01      -1.001  +6.472
buf_8.nand3_1.C     rise  9      in     -0.635   0.02     0.002    118.82      118.07      -0.903  -0.296
buf_8.nand3_1.C     fall  9      in     +0.765   0.8      0.02     275.03      277.13      -1.017  +5.599
buf_8.a21oi_1.B1    rise  9      in     -1.067   0.02     0.002    72.29       71.52       -1.006  +32.162
buf_8.a21oi_1.B1    fall  9      in     +0.737   0.8      0.02     297.13      299.32      -1.006  +70.618
buf_8.a21oi_1.A2    rise  9      in     -0.828   0.15     0.002    144.05      142.86      -0.868  +1.027
buf_8.a21oi_1.A2    fall  9      in     -0.265   0.15     0.002    160.55      160.13      -0.932  +1.526
buf_8.xnor2_1.B     rise  9      in     -0.760   0.02     0.002    97.75       97.00       -0.880  +32.391
buf_8.xnor2_1.B     fall  9      in     +0.917   0.8      0.002    240.14      242.34      +0.817  +2.967
buf_8.xnor2_1.A     rise  9      in     -0.771   0.15     0.002    149.44      148.29      -0.808  +1.272
buf_8.xnor2_1.A     fall  9      in     +0.246   0.8      0.002    249.60      250.21      -0.842  +1.603
buf_8.mux2_1.A0     rise  9      in     -0.925   0.02     0.002    133.13      131.90      -0.859  +12.783
buf_8.mux2_1.A0     fall  9      in     -0.771   0.02     0.02     222.41      220.69      -0.879  -0.771
buf_8.mux2_1.S      rise  9      in     -0.874   0.15     0.002    181.96      180.37      -0.750  +0.630
buf_8.mux2_1.S      fall  9      in     -0.612   0.15     0.02     270.66      269.00      -0.797  +0.353
buf_8.buf_8.A       rise  9      in     -1.419   0.02     0.02     110.25      108.68      -0.753  -1.501
buf_8.buf_8.A       fall  9      in     +0.400   0.8      0.002    243.27      244.24      -0.823  +2.645
issue               rise  1      in     -4.768   0.06     0.05     226.39      215.60      +3.432  -13.209
issue               fall  1      in     -4.284   0.06     0.05     376.36      360.24      -3.221  -15.415
inv_4_x11           rise  1      in     -4.346   0.06     0.05     279.92      267.75      -4.008  -4.292
inv_4_x11           fall  1      in     -4.243   0.06     0.05     285.32      273.21      -4.397  -2.090
fanout4             rise  9      out    -10.115  0.8      0.02     264.49      237.74      +4.626  -42.612
fanout4             fall  9      out    -12.549  0.02     0.02     97.99       85.69       +4.540  -45.754
fanout4_loaded      rise  9      in     -5.533   0.8      0.002    215.54      203.61      +5.123  -37.617
fanout4_loaded      fall  9      in     -6.871   0.8      0.002    218.46      203.45      +5.454  -40.784
inside_a21oi_1_B1   rise  9      in     +5.048   0.8      0.1      269.08      282.66      +5.520  -19.162
inside_a21oi_1_B1   fall  9      in     +2.892   0.8      0.1      224.92      231.42      +4.427  -19.938
inside_mux2_1_S     rise  9      in     -1.120   0.02     0.002    181.71      179.68      +2.090  -24.884
inside_mux2_1_S     fall  9      in     -2.590   0.02     0.02     180.14      175.48      +1.828  -32.905
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is -7.274% (a21oi_1.buf_8.A, input fall, 0.02 ns, 0.02 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -12.549%. The ten worst paths are listed in the following table.

===============  ====  =====  =======  =======  ==========  ==========  =======
chain            edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
===============  ====  =====  =======  =======  ==========  ==========  =======
fanout4          fall  out    0.02     0.02     97.99       85.69       -12.549
fanout4          fall  out    0.8      0.02     266.68      235.97      -11.514
fanout4          rise  out    0.8      0.02     264.49      237.74      -10.115
fanout4          fall  out    0.02     0.1      153.97      139.13      -9.634
fanout4          rise  out    0.02     0.02     87.26       78.95       -9.521
fanout4          fall  out    0.15     0.02     148.02      134.82      -8.914
fanout4          fall  out    0.8      0.002    222.73      203.45      -8.658
fanout4          rise  out    0.8      0.002    219.60      203.61      -7.279
a21oi_1.buf_8.A  fall  in     0.02     0.02     185.38      171.89      -7.274
nand3_1.inv_4.A  fall  in     0.8      0.002    231.13      214.60      -7.153
===============  ====  =====  =======  =======  ==========  ==========  =======
