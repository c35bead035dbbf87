.. Written by `tresk paths --corner tt_m40C_1p20V --write`; do not edit.

Timed paths at tt_m40C_1p20V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_tt_m40C_1p20V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 1 s of child CPU time, 2 s wall.

Made from:

- library sha256 cd1e69968dacb60d88c09523b7d1f24200c55d1fce7d7ab670d67e190667f43a
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     -3.923   0.8      0.002    158.37      152.16      +2.282  -24.541
inv_4.inv_4.A       fall  9      in     -5.107   0.8      0.002    144.92      137.52      +3.178  -28.285
inv_4.nand3_1.A     rise  9      in     +5.002   0.8      0.02     187.14      196.50      -1.212  +6.624
inv_4.nand3_1.A     fall  9      in     +3.463   0.8      0.02     246.23      254.76      -1.588  +8.358
inv_4.nand3_1.C     rise  9      in     +5.238   0.8      0.02     194.30      204.48      -1.206  +13.324
inv_4.nand3_1.C     fall  9      in     -1.459   0.02     0.002    80.59       79.41       -1.503  +4.270
inv_4.a21oi_1.B1    rise  9      in     +4.728   0.8      0.02     214.46      224.60      -1.317  +66.787
inv_4.a21oi_1.B1    fall  9      in     +4.415   0.8      0.02     159.73      166.79      -1.509  +23.694
inv_4.a21oi_1.A2    rise  9      in     +1.924   0.15     0.002    105.17      107.20      -1.140  +6.147
inv_4.a21oi_1.A2    fall  9      in     -1.738   0.02     0.002    63.03       61.93       -1.380  +7.469
inv_4.xnor2_1.B     rise  9      in     +4.673   0.8      0.02     273.43      286.21      +2.631  +10.945
inv_4.xnor2_1.B     fall  9      in     +2.201   0.8      0.02     227.34      232.34      -0.993  +26.968
inv_4.xnor2_1.A     rise  9      in     +1.991   0.15     0.002    111.05      113.26      -0.625  +7.178
inv_4.xnor2_1.A     fall  9      in     +1.664   0.8      0.02     237.41      241.36      -0.391  +7.588
inv_4.mux2_1.A0     rise  9      in     +2.880   0.8      0.002    205.38      211.30      -0.783  +2.237
inv_4.mux2_1.A0     fall  9      in     +2.140   0.8      0.002    169.75      173.38      -1.223  +23.211
inv_4.mux2_1.S      rise  9      in     +0.805   0.15     0.002    161.17      162.46      -0.742  +1.790
inv_4.mux2_1.S      fall  9      in     -1.653   0.02     0.002    100.56      98.90       -1.034  +2.270
inv_4.buf_8.A       rise  9      in     +1.997   0.15     0.002    109.89      112.09      -0.899  +6.728
inv_4.buf_8.A       fall  9      in     -3.358   0.02     0.02     76.79       74.21       -1.204  -3.541
nand3_1.inv_4.A     rise  9      in     -5.814   0.8      0.002    359.85      338.93      -2.329  -41.494
nand3_1.inv_4.A     fall  9      in     -6.346   0.8      0.002    279.78      262.03      +2.473  -38.383
nand3_1.nand3_1.A   rise  9      in     -3.660   0.02     0.002    99.73       96.08       +2.515  -13.547
nand3_1.nand3_1.A   fall  9      in     +3.810   0.8      0.02     339.76      352.70      +0.845  +3.706
nand3_1.nand3_1.C   rise  9      in     -3.526   0.02     0.002    108.21      104.40      +1.357  -8.721
nand3_1.nand3_1.C   fall  9      in     -2.984   0.02     0.002    103.57      100.48      -0.865  +3.186
nand3_1.a21oi_1.B1  rise  9      in     +2.822   0.8      0.02     362.19      372.42      +1.511  +39.917
nand3_1.a21oi_1.B1  fall  9      in     -4.328   0.02     0.002    60.92       58.28       +1.762  +15.823
nand3_1.a21oi_1.A2  rise  9      in     -3.440   0.02     0.002    134.71      130.08      +1.134  +3.013
nand3_1.a21oi_1.A2  fall  9      in     -3.815   0.02     0.002    87.02       83.70       -0.899  +5.024
nand3_1.xnor2_1.B   rise  9      in     +4.051   0.8      0.02     443.34      461.30      +5.433  +4.387
nand3_1.xnor2_1.B   fall  9      in     -3.137   0.02     0.002    92.24       89.35       -1.651  +22.019
nand3_1.xnor2_1.A   rise  9      in     -3.223   0.02     0.002    154.17      149.21      -1.361  -3.268
nand3_1.xnor2_1.A   fall  9      in     -3.715   0.02     0.002    101.36      97.60       -1.180  +4.731
nand3_1.mux2_1.A0   rise  9      in     -2.422   0.02     0.002    172.07      167.90      +1.538  -2.754
nand3_1.mux2_1.A0   fall  9      in     -2.937   0.02     0.002    116.96      113.53      -0.984  +26.238
nand3_1.mux2_1.S    rise  9      in     -4.403   0.02     0.002    206.03      196.96      -1.431  -1.621
nand3_1.mux2_1.S    fall  9      in     -4.550   0.02     0.002    132.62      126.58      -1.818  +0.875
nand3_1.buf_8.A     rise  9      in     -6.899   0.02     0.02     186.37      173.51      +0.969  -14.683
nand3_1.buf_8.A     fall  9      in     -7.291   0.02     0.02     120.64      111.84      +1.283  -12.232
a21oi_1.inv_4.A     rise  9      in     -4.840   0.8      0.002    341.72      325.18      -1.904  -36.717
a21oi_1.inv_4.A     fall  9      in     -6.719   0.02     0.02     164.89      153.81      -1.757  -43.559
a21oi_1.nand3_1.A   rise  9      in     +4.535   0.8      0.02     330.11      345.08      +1.873  +10.159
a21oi_1.nand3_1.A   fall  9      in     -3.061   0.02     0.002    122.21      118.47      +1.282  -6.178
a21oi_1.nand3_1.C   rise  9      in     +5.047   0.8      0.02     337.36      354.39      +0.906  +10.926
a21oi_1.nand3_1.C   fall  9      in     -4.195   0.02     0.002    139.94      134.07      +0.886  -2.921
a21oi_1.a21oi_1.B1  rise  9      in     +5.007   0.8      0.02     355.04      372.82      +1.165  +47.620
a21oi_1.a21oi_1.B1  fall  9      in     -5.284   0.02     0.02     143.80      136.20      +1.977  -6.913
a21oi_1.a21oi_1.A2  rise  9      in     +1.963   0.8      0.02     412.37      420.47      +0.714  +8.214
a21oi_1.a21oi_1.A2  fall  9      in     -5.293   0.02     0.002    124.44      117.85      +0.688  -5.054
a21oi_1.xnor2_1.B   rise  9      in     +5.385   0.8      0.02     430.18      453.35      +4.489  +10.579
a21oi_1.xnor2_1.B   fall  9      in     -4.004   0.02     0.002    136.73      131.26      -1.282  +10.414
a21oi_1.xnor2_1.A   rise  9      in     -1.836   0.02     0.002    133.72      131.27      -1.163  +8.127
a21oi_1.xnor2_1.A   fall  9      in     -4.848   0.02     0.002    148.42      141.23      +1.106  -5.462
a21oi_1.mux2_1.A0   rise  9      in     +2.378   0.8      0.02     403.46      413.05      +1.146  +4.718
a21oi_1.mux2_1.A0   fall  9      in     -4.512   0.02     0.002    154.21      147.25      +1.132  +19.997
a21oi_1.mux2_1.S    rise  9      in     -2.699   0.02     0.002    184.65      179.66      -1.209  +2.473
a21oi_1.mux2_1.S    fall  9      in     -6.805   0.02     0.002    181.58      169.22      -1.315  -2.897
a21oi_1.buf_8.A     rise  9      in     -4.862   0.02     0.02     156.91      149.28      +0.842  -9.242
a21oi_1.buf_8.A     fall  9      in     -8.416   0.02     0.02     183.23      167.81      +0.697  -20.590
xnor2_1.inv_4.A     rise  9      in     -4.259   0.02     0.002    117.83      112.81      -1.359  -33.318
xnor2_1.inv_4.A     fall  9      in     -6.264   0.02     0.002    149.45      140.09      -1.786  -41.270
xnor2_1.nand3_1.A   rise  9      in     +2.438   0.8      0.02     340.42      348.72      +1.213  -7.796
xnor2_1.nand3_1.A   fall  9      in     +2.283   0.8      0.02     411.89      421.30      -0.853  -5.084
xnor2_1.nand3_1.C   rise  9      in     +2.782   0.8      0.02     347.81      357.49      -0.668  +5.389
xnor2_1.nand3_1.C   fall  9      in     -3.141   0.02     0.002    150.80      146.06      -0.745  -2.773
xnor2_1.a21oi_1.B1  rise  9      in     +2.823   0.8      0.02     366.07      376.40      -0.755  +45.257
xnor2_1.a21oi_1.B1  fall  9      in     -3.686   0.02     0.02     156.02      150.27      +1.116  +14.162
xnor2_1.a21oi_1.A2  rise  9      in     -1.757   0.02     0.002    129.38      127.11      -0.653  +3.761
xnor2_1.a21oi_1.A2  fall  9      in     -4.022   0.02     0.002    135.64      130.19      -0.742  -4.234
xnor2_1.xnor2_1.B   rise  9      in     +3.413   0.8      0.02     437.26      452.18      +3.508  +5.994
xnor2_1.xnor2_1.B   fall  9      in     -2.846   0.02     0.002    147.49      143.30      -1.191  +8.568
xnor2_1.xnor2_1.A   rise  9      in     -2.001   0.02     0.002    143.15      140.29      -0.989  +4.809
xnor2_1.xnor2_1.A   fall  9      in     -3.636   0.02     0.002    159.45      153.65      -0.848  -5.051
xnor2_1.mux2_1.A0   rise  9      in     -1.089   0.02     0.002    166.96      165.14      +0.637  +2.116
xnor2_1.mux2_1.A0   fall  9      in     -3.300   0.02     0.002    165.53      160.07      -0.786  +22.966
xnor2_1.mux2_1.S    rise  9      in     -2.785   0.02     0.002    194.12      188.72      -0.979  +1.157
xnor2_1.mux2_1.S    fall  9      in     -5.735   0.02     0.002    193.06      181.99      -1.293  -2.810
xnor2_1.buf_8.A     rise  9      in     -4.830   0.02     0.02     166.37      158.34      -0.546  -9.266
xnor2_1.buf_8.A     fall  9      in     -7.586   0.02     0.02     194.65      179.88      -0.655  -19.015
mux2_1.inv_4.A      rise  9      in     -3.023   0.02     0.02     151.77      147.18      +1.129  -36.711
mux2_1.inv_4.A      fall  9      in     -1.924   0.15     0.002    209.61      205.58      +0.520  -26.628
mux2_1.nand3_1.A    rise  9      in     +1.895   0.8      0.002    325.43      331.60      -0.819  +4.977
mux2_1.nand3_1.A    fall  9      in     +1.334   0.8      0.02     374.23      379.22      -0.852  +4.484
mux2_1.nand3_1.C    rise  9      in     +1.075   0.8      0.002    343.71      347.41      -0.743  +1.982
mux2_1.nand3_1.C    fall  9      in     +1.501   0.8      0.02     381.19      386.91      -0.844  +9.249
mux2_1.a21oi_1.B1   rise  9      in     +2.450   0.8      0.02     344.09      352.52      +0.821  +29.602
mux2_1.a21oi_1.B1   fall  9      in     +1.450   0.8      0.02     401.84      407.66      -0.900  +57.346
mux2_1.a21oi_1.A2   rise  9      in     +1.315   0.8      0.02     403.13      408.42      -0.668  +4.464
mux2_1.a21oi_1.A2   fall  9      in     -0.361   0.15     0.002    224.32      223.51      -0.817  +3.642
mux2_1.xnor2_1.B    rise  9      in     +1.545   0.8      0.02     410.93      417.28      +0.641  +23.151
mux2_1.xnor2_1.B    fall  9      in     +2.113   0.02     0.002    174.70      178.39      +1.749  +7.101
mux2_1.xnor2_1.A    rise  9      in     +1.235   0.8      0.02     420.09      425.28      -0.451  +3.518
mux2_1.xnor2_1.A    fall  9      in     +0.366   0.8      0.02     475.54      477.29      -0.721  +4.513
mux2_1.mux2_1.A0    rise  9      in     +1.634   0.8      0.002    356.48      362.30      -0.490  +18.654
mux2_1.mux2_1.A0    fall  9      in     +0.742   0.8      0.02     452.31      455.67      -0.674  -1.448
mux2_1.mux2_1.S     rise  9      in     -2.007   0.02     0.002    184.58      180.87      +0.413  -0.600
mux2_1.mux2_1.S     fall  9      in     -0.687   0.15     0.002    286.88      284.91      -0.529  +0.578
mux2_1.buf_8.A      rise  9      in     -4.033   0.02     0.02     173.38      166.39      -0.588  -10.781
mux2_1.buf_8.A      fall  9      in     -1.690   0.02     0.02     203.32      199.88      -1.001  -2.705
buf_8.inv_4.A       rise  9      in     -1.538   0.02     0.02     78.88       77.67       -1.180  -14.359
buf_8.inv_4.A       fall  9      in     -1.253   0.15     0.002    126.55      124.97      -1.101  -8.327
buf_8.nand3_1.A     rise  9      in     -1.013   0.02     0.002    98.02       97.03       -1.112  +2.024
buf_8.nand3_1.A     fall  9      in     +0.903   0.8      0.02     299.27      301.97      -1.082  +9.968
buf_8.nand3_1.C     rise  9      in     -0.903   0.02     0.002    112.81      111.79      -1.095  -0.307
buf_8.nand3_1.C     fall  9      in     +0.940   0.8      0.02     306.28      309.16      -1.080  +8.344
buf_8.a21oi_1.B1    rise  9      in     -1.098   0.02     0.002    69.94       69.17       -1.117  +27.418
buf_8.a21oi_1.B1    fall  9      in     +0.826   0.8      0.02     328.59      331.31      -1.086  +65.921
buf_8.a21oi_1.A2    rise  9      in     -1.016   0.02     0.002    95.38       94.41       -1.070  +1.600
buf_8.a21oi_1.A2    fall  9      in     +0.281   0.8      0.002    283.27      284.06      -1.071  +1.585
buf_8.xnor2_1.B     rise  9      in     -0.917   0.02     0.002    93.93       93.07       -1.057  +27.079
buf_8.xnor2_1.B     fall  9      in     +0.849   0.8      0.002    275.90      278.25      -0.774  +3.687
buf_8.xnor2_1.A     rise  9      in     -0.903   0.02     0.002    100.96      100.05      -1.016  +1.351
buf_8.xnor2_1.A     fall  9      in     -0.269   0.15     0.002    168.09      167.64      -1.032  +1.724
buf_8.mux2_1.A0     rise  9      in     -1.006   0.02     0.002    126.31      125.04      -0.998  +17.637
buf_8.mux2_1.A0     fall  9      in     +0.574   0.8      0.02     380.55      382.74      -0.978  -1.016
buf_8.mux2_1.S      rise  9      in     -1.010   0.02     0.002    131.50      130.17      -1.012  +0.293
buf_8.mux2_1.S      fall  9      in     -0.444   0.15     0.002    218.64      217.66      -1.020  -0.108
buf_8.buf_8.A       rise  9      in     -1.648   0.02     0.02     105.69      103.94      -0.897  -1.948
buf_8.buf_8.A       fall  9      in     +0.483   0.8      0.002    281.88      283.24      -0.905  +2.448
issue               rise  1      in     -6.556   0.06     0.05     222.06      207.50      -4.142  -15.529
issue               fall  1      in     -5.990   0.06     0.05     361.13      339.50      -4.381  -15.968
inv_4_x11           rise  1      in     -5.678   0.06     0.05     270.72      255.34      -5.424  -5.488
inv_4_x11           fall  1      in     -5.546   0.06     0.05     276.48      261.15      -5.832  -2.276
fanout4             rise  9      out    -10.549  0.02     0.02     83.21       74.43       +3.353  -44.978
fanout4             fall  9      out    -14.950  0.02     0.02     96.60       82.16       +3.660  -48.668
fanout4_loaded      rise  9      in     -5.463   0.8      0.002    261.88      247.58      +3.242  -38.878
fanout4_loaded      fall  9      in     -6.629   0.8      0.002    259.88      242.66      +3.586  -42.473
inside_a21oi_1_B1   rise  9      in     +4.921   0.8      0.1      284.43      298.42      +4.709  -24.349
inside_a21oi_1_B1   fall  9      in     -3.350   0.02     0.002    76.71       74.14       +4.086  -24.716
inside_mux2_1_S     rise  9      in     -2.027   0.02     0.002    176.18      172.61      +1.280  -27.959
inside_mux2_1_S     fall  9      in     -4.052   0.02     0.02     171.24      164.30      -1.034  -38.414
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is -8.416% (a21oi_1.buf_8.A, input fall, 0.02 ns, 0.02 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -14.950%. The ten worst paths are listed in the following table.

===============  ====  =====  =======  =======  ==========  ==========  =======
chain            edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
===============  ====  =====  =======  =======  ==========  ==========  =======
fanout4          fall  out    0.02     0.02     96.60       82.16       -14.950
fanout4          fall  out    0.8      0.02     312.55      276.12      -11.654
fanout4          fall  out    0.02     0.1      145.70      129.04      -11.430
fanout4          rise  out    0.02     0.02     83.21       74.43       -10.549
fanout4          rise  out    0.8      0.02     313.90      282.01      -10.160
fanout4          fall  out    0.15     0.02     156.32      141.44      -9.523
fanout4          fall  out    0.8      0.002    265.18      242.66      -8.495
a21oi_1.buf_8.A  fall  in     0.02     0.02     183.23      167.81      -8.416
fanout4          fall  out    0.02     0.002    71.94       66.14       -8.052
a21oi_1.buf_8.A  fall  in     0.02     0.002    172.44      158.76      -7.932
===============  ====  =====  =======  =======  ==========  ==========  =======
