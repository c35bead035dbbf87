.. Written by `tresk paths --corner ff_125C_1p32V --write`; do not edit.

Timed paths at ff_125C_1p32V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ff_125C_1p32V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 0 s of child CPU time, 1 s wall.

Made from:

- library sha256 19d24bd27a993edce09baf981b4e6b53c3703a3467a9623d4fd9af2742598708
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     -5.179   0.8      0.002    87.85       83.30       +4.887   -22.310
inv_4.inv_4.A       fall  9      in     -6.412   0.8      0.002    81.09       75.89       +5.478   -24.622
inv_4.nand3_1.A     rise  9      in     +3.693   0.8      0.02     120.96      125.43      -2.323   +4.679
inv_4.nand3_1.A     fall  9      in     +2.239   0.15     0.002    63.28       64.70       -1.897   +3.193
inv_4.nand3_1.C     rise  9      in     +3.386   0.8      0.02     127.17      131.48      -1.771   +5.249
inv_4.nand3_1.C     fall  9      in     +1.428   0.15     0.002    75.42       76.50       -3.360   +2.461
inv_4.a21oi_1.B1    rise  9      in     +3.076   0.8      0.02     140.26      144.57      -1.742   +75.982
inv_4.a21oi_1.B1    fall  9      in     -2.402   0.8      0.002    64.15       62.60       -3.347   +36.619
inv_4.a21oi_1.A2    rise  9      in     +2.130   0.15     0.002    69.41       70.89       -1.863   +4.572
inv_4.a21oi_1.A2    fall  9      in     +1.703   0.15     0.002    63.64       64.72       -3.326   +3.637
inv_4.xnor2_1.B     rise  9      in     +5.247   0.15     0.002    66.79       70.29       +5.480   +5.614
inv_4.xnor2_1.B     fall  9      in     +1.844   0.15     0.002    62.57       63.72       +2.561   +36.852
inv_4.xnor2_1.A     rise  9      in     +2.583   0.15     0.002    73.61       75.51       +2.793   +5.299
inv_4.xnor2_1.A     fall  9      in     +1.770   0.15     0.002    70.27       71.52       +2.571   +4.191
inv_4.mux2_1.A0     rise  9      in     +1.969   0.15     0.002    94.32       96.17       +1.339   +1.070
inv_4.mux2_1.A0     fall  9      in     +1.667   0.15     0.002    86.08       87.51       -1.470   +13.328
inv_4.mux2_1.S      rise  9      in     +1.428   0.15     0.002    106.96      108.49      +3.251   +1.204
inv_4.mux2_1.S      fall  9      in     +1.010   0.15     0.002    93.32       94.27       +3.279   +0.913
inv_4.buf_8.A       rise  9      in     +1.806   0.15     0.002    73.64       74.97       -2.002   +2.521
inv_4.buf_8.A       fall  9      in     -2.771   0.8      0.02     116.52      113.29      -2.454   -2.765
nand3_1.inv_4.A     rise  9      in     -5.162   0.8      0.002    279.06      264.66      +7.771   -42.992
nand3_1.inv_4.A     fall  9      in     -8.550   0.8      0.002    149.88      137.07      +6.228   -38.725
nand3_1.nand3_1.A   rise  9      in     -3.145   0.02     0.02     120.08      116.30      +4.388   -13.558
nand3_1.nand3_1.A   fall  9      in     +3.821   0.8      0.02     206.91      214.82      -2.969   +1.944
nand3_1.nand3_1.C   rise  9      in     -3.501   0.02     0.02     125.71      121.31      +2.506   -10.633
nand3_1.nand3_1.C   fall  9      in     +1.230   0.8      0.02     212.22      214.83      +4.356   +1.358
nand3_1.a21oi_1.B1  rise  9      in     -2.727   0.02     0.02     138.75      134.97      +2.527   +35.877
nand3_1.a21oi_1.B1  fall  9      in     -5.583   0.8      0.002    89.62       84.62       -5.273   +22.551
nand3_1.a21oi_1.A2  rise  9      in     -1.185   0.02     0.02     174.55      172.48      +4.856   -4.363
nand3_1.a21oi_1.A2  fall  9      in     +2.081   0.8      0.02     180.22      183.97      +4.323   +3.088
nand3_1.xnor2_1.B   rise  9      in     +4.644   0.8      0.02     336.92      352.56      +10.193  -4.960
nand3_1.xnor2_1.B   fall  9      in     -2.215   0.8      0.002    124.33      121.58      +3.624   +29.923
nand3_1.xnor2_1.A   rise  9      in     +0.949   0.8      0.1      659.47      665.73      +4.349   -4.586
nand3_1.xnor2_1.A   fall  9      in     +1.384   0.8      0.02     206.74      209.60      +3.964   +3.688
nand3_1.mux2_1.A0   rise  9      in     -2.623   0.02     0.02     173.23      168.69      +3.071   -3.563
nand3_1.mux2_1.A0   fall  9      in     -1.891   0.02     0.002    88.70       87.02       -2.896   +15.779
nand3_1.mux2_1.S    rise  9      in     -2.258   0.02     0.02     192.84      188.49      +5.115   -4.022
nand3_1.mux2_1.S    fall  9      in     -3.072   0.8      0.002    166.17      161.06      +4.746   -1.311
nand3_1.buf_8.A     rise  9      in     -4.593   0.02     0.1      165.41      157.81      +3.138   -14.659
nand3_1.buf_8.A     fall  9      in     -5.038   0.8      0.02     180.39      171.30      +3.056   -8.856
a21oi_1.inv_4.A     rise  9      in     -5.387   0.8      0.002    239.21      226.32      +6.657   -38.759
a21oi_1.inv_4.A     fall  9      in     -6.946   0.8      0.002    189.80      176.62      +6.613   -40.478
a21oi_1.nand3_1.A   rise  9      in     +5.003   0.8      0.1      393.96      413.67      +2.919   -9.820
a21oi_1.nand3_1.A   fall  9      in     -2.991   0.02     0.002    89.35       86.68       -1.734   -4.715
a21oi_1.nand3_1.C   rise  9      in     +4.662   0.8      0.1      400.10      418.75      +1.435   +9.442
a21oi_1.nand3_1.C   fall  9      in     -1.475   0.8      0.002    156.60      154.29      +4.191   -2.543
a21oi_1.a21oi_1.B1  rise  9      in     +4.277   0.8      0.02     250.00      260.69      +1.496   +44.075
a21oi_1.a21oi_1.B1  fall  9      in     -4.573   0.8      0.002    125.13      119.41      -3.064   +12.293
a21oi_1.a21oi_1.A2  rise  9      in     +2.505   0.8      0.02     282.34      289.41      +3.389   +5.398
a21oi_1.a21oi_1.A2  fall  9      in     -1.739   0.02     0.002    89.52       87.96       +4.197   -4.270
a21oi_1.xnor2_1.B   rise  9      in     +6.586   0.8      0.02     302.31      322.22      +8.028   +6.182
a21oi_1.xnor2_1.B   fall  9      in     -2.300   0.8      0.002    161.28      157.57      +3.271   +15.473
a21oi_1.xnor2_1.A   rise  9      in     +2.294   0.8      0.02     307.81      314.87      +3.564   +4.907
a21oi_1.xnor2_1.A   fall  9      in     -2.020   0.02     0.002    104.60      102.48      +3.676   -4.876
a21oi_1.mux2_1.A0   rise  9      in     -1.717   0.02     0.02     163.84      161.03      +1.916   +4.837
a21oi_1.mux2_1.A0   fall  9      in     -3.067   0.02     0.002    112.87      109.41      +2.710   +11.995
a21oi_1.mux2_1.S    rise  9      in     -1.639   0.02     0.02     179.14      176.21      +4.111   -2.060
a21oi_1.mux2_1.S    fall  9      in     -3.485   0.8      0.002    204.29      197.17      +4.280   -3.952
a21oi_1.buf_8.A     rise  9      in     -3.829   0.02     0.02     122.65      117.96      +2.672   -10.157
a21oi_1.buf_8.A     fall  9      in     -5.652   0.02     0.02     128.72      121.44      +2.611   -14.774
xnor2_1.inv_4.A     rise  9      in     -5.196   0.8      0.002    207.29      196.52      +5.843   -35.757
xnor2_1.inv_4.A     fall  9      in     -6.409   0.8      0.002    210.18      196.71      +5.729   -38.219
xnor2_1.nand3_1.A   rise  9      in     +3.308   0.8      0.1      373.43      385.79      +2.361   -10.035
xnor2_1.nand3_1.A   fall  9      in     -2.448   0.02     0.002    98.02       95.62       -1.156   -3.939
xnor2_1.nand3_1.C   rise  9      in     +2.997   0.8      0.1      379.55      390.93      -1.172   -6.747
xnor2_1.nand3_1.C   fall  9      in     -0.967   0.02     0.002    108.24      107.20      +2.781   -2.418
xnor2_1.a21oi_1.B1  rise  9      in     +3.024   0.8      0.02     228.04      234.94      -1.205   +44.000
xnor2_1.a21oi_1.B1  fall  9      in     -3.357   0.02     0.02     116.32      112.41      -2.124   +17.066
xnor2_1.a21oi_1.A2  rise  9      in     +1.780   0.8      0.02     259.62      264.24      +2.721   +3.041
xnor2_1.a21oi_1.A2  fall  9      in     -1.664   0.02     0.002    97.96       96.33       +2.791   -3.415
xnor2_1.xnor2_1.B   rise  9      in     +4.939   0.8      0.02     278.23      291.97      +6.633   +3.648
xnor2_1.xnor2_1.B   fall  9      in     -1.885   0.02     0.002    102.56      100.63      -2.180   +11.173
xnor2_1.xnor2_1.A   rise  9      in     +1.310   0.8      0.02     282.14      285.84      +2.616   +2.961
xnor2_1.xnor2_1.A   fall  9      in     -1.897   0.02     0.002    112.79      110.65      +2.255   -4.612
xnor2_1.mux2_1.A0   rise  9      in     -1.852   0.02     0.02     169.09      165.96      +1.498   -2.299
xnor2_1.mux2_1.A0   fall  9      in     -2.647   0.02     0.002    121.97      118.74      +1.713   +14.816
xnor2_1.mux2_1.S    rise  9      in     -1.809   0.02     0.02     184.31      180.98      +3.108   -1.893
xnor2_1.mux2_1.S    fall  9      in     -3.029   0.02     0.002    137.52      133.35      +2.605   -3.199
xnor2_1.buf_8.A     rise  9      in     -3.932   0.02     0.02     127.75      122.73      +2.133   -10.153
xnor2_1.buf_8.A     fall  9      in     -5.225   0.02     0.02     137.80      130.60      +1.692   -13.782
mux2_1.inv_4.A      rise  9      in     -1.237   0.15     0.002    136.16      134.48      +3.230   -29.193
mux2_1.inv_4.A      fall  9      in     +1.241   0.8      0.1      297.46      301.15      +3.139   -26.639
mux2_1.nand3_1.A    rise  9      in     +1.036   0.8      0.02     300.47      303.58      -0.735   +3.342
mux2_1.nand3_1.A    fall  9      in     +1.154   0.8      0.02     258.65      261.64      +1.459   -3.648
mux2_1.nand3_1.C    rise  9      in     +0.569   0.02     0.002    120.17      120.85      +1.866   +2.072
mux2_1.nand3_1.C    fall  9      in     +1.077   0.8      0.02     264.03      266.87      +0.563   +3.714
mux2_1.a21oi_1.B1   rise  9      in     +1.066   0.8      0.02     226.55      228.97      +1.214   +28.101
mux2_1.a21oi_1.B1   fall  9      in     +1.204   0.8      0.02     277.25      280.58      +0.611   +60.089
mux2_1.a21oi_1.A2   rise  9      in     +0.670   0.8      0.02     274.50      276.34      +1.854   +3.619
mux2_1.a21oi_1.A2   fall  9      in     +0.816   0.02     0.002    121.89      122.88      +1.677   +3.181
mux2_1.xnor2_1.B    rise  9      in     +0.578   0.8      0.02     278.89      280.50      +1.471   +30.806
mux2_1.xnor2_1.B    fall  9      in     +2.685   0.02     0.002    123.09      126.40      +3.445   +4.202
mux2_1.xnor2_1.A    rise  9      in     +0.415   0.8      0.02     287.04      288.23      +1.536   +2.848
mux2_1.xnor2_1.A    fall  9      in     +0.503   0.02     0.002    130.95      131.60      +1.358   +3.437
mux2_1.mux2_1.A0    rise  9      in     +0.673   0.8      0.002    233.68      235.25      +1.132   +11.391
mux2_1.mux2_1.A0    fall  9      in     +0.609   0.8      0.002    267.48      269.11      +0.941   -1.290
mux2_1.mux2_1.S     rise  9      in     -0.687   0.15     0.02     217.25      215.75      +1.927   -1.167
mux2_1.mux2_1.S     fall  9      in     -0.524   0.15     0.02     240.03      238.77      +1.815   +0.584
mux2_1.buf_8.A      rise  9      in     -2.600   0.02     0.02     133.08      129.62      +1.062   -7.194
mux2_1.buf_8.A      fall  9      in     -1.657   0.15     0.02     178.81      175.85      +0.726   -3.806
buf_8.inv_4.A       rise  9      in     -1.255   0.15     0.002    83.84       82.79       +0.708   -10.460
buf_8.inv_4.A       fall  9      in     -1.106   0.15     0.002    85.48       84.53       -0.665   -8.083
buf_8.nand3_1.A     rise  9      in     -0.836   0.02     0.002    76.75       76.11       -1.054   +1.294
buf_8.nand3_1.A     fall  9      in     +0.733   0.8      0.02     190.19      191.59      -0.940   +3.591
buf_8.nand3_1.C     rise  9      in     -0.518   0.15     0.002    120.32      119.70      -0.828   +0.834
buf_8.nand3_1.C     fall  9      in     +0.693   0.8      0.02     195.67      197.02      -1.006   +4.344
buf_8.a21oi_1.B1    rise  9      in     -1.073   0.02     0.02     87.28       86.35       -0.976   +36.032
buf_8.a21oi_1.B1    fall  9      in     +0.673   0.8      0.02     209.92      211.33      -1.002   +73.387
buf_8.a21oi_1.A2    rise  9      in     -0.678   0.15     0.002    108.04      107.31      -0.791   +1.220
buf_8.a21oi_1.A2    fall  9      in     -0.313   0.15     0.002    114.50      114.14      -0.849   +2.052
buf_8.xnor2_1.B     rise  9      in     -0.654   0.15     0.002    104.60      103.92      -0.838   +36.249
buf_8.xnor2_1.B     fall  9      in     +0.811   0.8      0.02     244.45      246.43      +0.681   +2.916
buf_8.xnor2_1.A     rise  9      in     -0.640   0.15     0.002    111.40      110.68      -0.728   +1.596
buf_8.xnor2_1.A     fall  9      in     +0.284   0.8      0.02     249.24      249.95      -0.741   +2.059
buf_8.mux2_1.A0     rise  9      in     -0.963   0.02     0.002    98.50       97.55       -0.864   +11.018
buf_8.mux2_1.A0     fall  9      in     -0.995   0.02     0.02     155.36      153.81      -0.888   -0.823
buf_8.mux2_1.S      rise  9      in     -0.731   0.15     0.02     176.54      175.25      -0.640   +0.784
buf_8.mux2_1.S      fall  9      in     -0.641   0.15     0.02     191.43      190.20      -0.670   +0.513
buf_8.buf_8.A       rise  9      in     -1.312   0.02     0.02     81.63       80.56       -0.692   -2.156
buf_8.buf_8.A       fall  9      in     -0.577   0.02     0.02     86.38       85.88       -0.756   +2.749
issue               rise  1      in     -2.809   0.06     0.05     159.28      154.81      +5.110   -11.525
issue               fall  1      in     -2.654   0.06     0.05     279.15      271.75      +2.686   -15.465
inv_4_x11           rise  1      in     -1.487   0.06     0.05     202.07      199.06      +4.230   -3.847
inv_4_x11           fall  1      in     -1.421   0.06     0.05     203.74      200.85      +4.538   -2.656
fanout4             rise  9      out    -10.582  0.8      0.02     194.99      174.35      +5.960   -43.772
fanout4             fall  9      out    -11.600  0.8      0.02     192.22      169.92      +5.476   -45.205
fanout4_loaded      rise  9      in     -6.535   0.8      0.002    159.97      149.52      +7.576   -40.029
fanout4_loaded      fall  9      in     -7.668   0.8      0.002    158.07      145.95      +7.473   -41.479
inside_a21oi_1_B1   rise  9      in     +5.156   0.8      0.1      192.81      202.76      +8.081   -18.677
inside_a21oi_1_B1   fall  9      in     +3.403   0.8      0.1      161.01      166.49      +6.901   -19.954
inside_mux2_1_S     rise  9      in     +1.305   0.15     0.1      202.25      204.89      +3.427   -25.575
inside_mux2_1_S     fall  9      in     -1.260   0.02     0.002    115.92      114.46      +3.340   -30.804
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is -8.550% (nand3_1.inv_4.A, input fall, 0.8 ns, 0.002 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -11.600%. The ten worst paths are listed in the following table.

===============  ====  =====  =======  =======  ==========  ==========  =======
chain            edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
===============  ====  =====  =======  =======  ==========  ==========  =======
fanout4          fall  out    0.8      0.02     192.22      169.92      -11.600
fanout4          rise  out    0.8      0.02     194.99      174.35      -10.582
fanout4          fall  out    0.02     0.02     69.99       63.11       -9.829
fanout4          fall  out    0.8      0.002    161.07      145.95      -9.386
nand3_1.inv_4.A  fall  in     0.8      0.002    149.88      137.07      -8.550
fanout4          rise  out    0.8      0.002    162.96      149.52      -8.250
fanout4          fall  out    0.02     0.1      111.17      102.49      -7.807
fanout4          rise  out    0.02     0.02     65.44       60.37       -7.738
fanout4_loaded   fall  in     0.8      0.002    158.07      145.95      -7.668
fanout4          fall  out    0.15     0.02     109.09      100.90      -7.507
===============  ====  =====  =======  =======  ==========  ==========  =======
