.. Written by `tresk paths --corner ff_125C_1p32V --write`; do not edit.

Timed paths at ff_125C_1p32V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ff_125C_1p32V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 0 s of child CPU time and 2 s wall.

Made from:

- library sha256 8c5518723df6a48fd91720cc806226a6f0a6e880bd9f5dd250099b6dff4285dc
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%    slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     -4.379  0.8      0.002    87.85       84.01       +5.824   -22.068
inv_4.inv_4.A       fall  9      in     -4.436  0.8      0.002    81.09       77.50       +7.638   -24.056
inv_4.nand3_1.A     rise  9      in     +3.580  0.8      0.02     120.96      125.29      -2.581   +4.635
inv_4.nand3_1.A     fall  9      in     +2.275  0.15     0.002    63.28       64.72       -1.779   +3.201
inv_4.nand3_1.C     rise  9      in     +3.315  0.8      0.02     127.17      131.39      -1.943   +5.219
inv_4.nand3_1.C     fall  9      in     +1.432  0.15     0.002    75.42       76.50       -3.346   +2.463
inv_4.a21oi_1.B1    rise  9      in     +2.734  0.8      0.02     140.26      144.09      -2.664   +75.987
inv_4.a21oi_1.B1    fall  9      in     +3.020  0.8      0.02     107.47      110.72      +2.915   +36.989
inv_4.a21oi_1.A2    rise  9      in     +1.864  0.15     0.002    69.41       70.70       -2.571   +4.492
inv_4.a21oi_1.A2    fall  9      in     +1.745  0.15     0.002    63.64       64.75       -3.196   +3.649
inv_4.xnor2_1.B     rise  9      in     +4.068  0.15     0.002    66.79       69.51       +3.323   +5.280
inv_4.xnor2_1.B     fall  9      in     +1.478  0.15     0.002    62.57       63.49       -2.783   +36.848
inv_4.xnor2_1.A     rise  9      in     +2.336  0.15     0.002    73.61       75.33       +2.298   +5.222
inv_4.xnor2_1.A     fall  9      in     +2.261  0.15     0.002    70.27       71.86       +3.676   +4.352
inv_4.mux2_1.A0     rise  9      in     +1.987  0.15     0.002    94.32       96.19       +1.391   +1.073
inv_4.mux2_1.A0     fall  9      in     +2.204  0.15     0.002    86.08       87.97       +2.798   +13.432
inv_4.mux2_1.S      rise  9      in     +1.697  0.15     0.002    106.96      108.77      +4.036   +1.241
inv_4.mux2_1.S      fall  9      in     +1.787  0.15     0.002    93.32       94.99       +5.346   +0.933
inv_4.buf_8.A       rise  9      in     +3.567  0.15     0.002    73.64       76.27       +4.927   +3.036
inv_4.buf_8.A       fall  9      in     +3.229  0.15     0.002    71.33       73.63       +6.432   -2.515
nand3_1.inv_4.A     rise  9      in     -4.374  0.8      0.002    279.06      266.86      +9.337   -42.657
nand3_1.inv_4.A     fall  9      in     -5.958  0.8      0.002    149.88      140.95      +9.121   -38.159
nand3_1.nand3_1.A   rise  9      in     -3.367  0.02     0.02     120.08      116.03      +3.983   -13.739
nand3_1.nand3_1.A   fall  9      in     +3.891  0.8      0.02     206.91      214.96      -2.721   +1.952
nand3_1.nand3_1.C   rise  9      in     -3.641  0.02     0.02     125.71      121.14      +2.244   -10.728
nand3_1.nand3_1.C   fall  9      in     +1.237  0.8      0.02     212.22      214.85      +4.369   +1.359
nand3_1.a21oi_1.B1  rise  9      in     -3.394  0.02     0.02     138.75      134.04      -2.003   +35.808
nand3_1.a21oi_1.B1  fall  9      in     +4.836  0.8      0.1      286.13      299.97      +5.429   +23.251
nand3_1.a21oi_1.A2  rise  9      in     -1.782  0.02     0.002    99.76       97.98       +3.779   -4.542
nand3_1.a21oi_1.A2  fall  9      in     +2.156  0.8      0.02     180.22      184.10      +4.441   +3.096
nand3_1.xnor2_1.B   rise  9      in     +3.083  0.8      0.02     336.92      347.31      +6.428   -5.923
nand3_1.xnor2_1.B   fall  9      in     -3.146  0.8      0.002    124.33      120.42      -4.904   +29.915
nand3_1.xnor2_1.A   rise  9      in     -1.224  0.02     0.02     191.38      189.04      +3.539   -4.745
nand3_1.xnor2_1.A   fall  9      in     +2.164  0.8      0.02     206.74      211.21      +5.233   +3.773
nand3_1.mux2_1.A0   rise  9      in     -2.588  0.02     0.02     173.23      168.75      +3.172   -3.555
nand3_1.mux2_1.A0   fall  9      in     +1.880  0.15     0.002    112.99      115.12      +4.972   +16.066
nand3_1.mux2_1.S    rise  9      in     -1.759  0.02     0.02     192.84      189.45      +6.452   -3.955
nand3_1.mux2_1.S    fall  9      in     -1.028  0.8      0.002    166.17      164.46      +7.480   -1.311
nand3_1.buf_8.A     rise  9      in     -1.454  0.02     0.1      165.41      163.01      +8.985   -13.136
nand3_1.buf_8.A     fall  9      in     +1.783  0.15     0.002    116.32      118.39      +9.726   -7.634
a21oi_1.inv_4.A     rise  9      in     -4.638  0.8      0.002    239.21      228.11      +7.998   -38.480
a21oi_1.inv_4.A     fall  9      in     -4.768  0.8      0.002    189.80      180.75      +9.712   -39.814
a21oi_1.nand3_1.A   rise  9      in     +4.887  0.8      0.1      393.96      413.22      +2.592   -9.958
a21oi_1.nand3_1.A   fall  9      in     -2.918  0.02     0.002    89.35       86.74       -1.584   -4.694
a21oi_1.nand3_1.C   rise  9      in     +4.587  0.8      0.1      400.10      418.45      -1.561   +9.395
a21oi_1.nand3_1.C   fall  9      in     -1.464  0.8      0.002    156.60      154.31      +4.205   -2.540
a21oi_1.a21oi_1.B1  rise  9      in     +3.702  0.8      0.02     250.00      259.25      -2.220   +43.739
a21oi_1.a21oi_1.B1  fall  9      in     -2.929  0.02     0.02     106.41      103.30      +4.678   +13.278
a21oi_1.a21oi_1.A2  rise  9      in     +2.127  0.8      0.02     282.34      288.34      +2.499   +5.155
a21oi_1.a21oi_1.A2  fall  9      in     -1.660  0.02     0.002    89.52       88.03       +4.329   -4.244
a21oi_1.xnor2_1.B   rise  9      in     +5.170  0.8      0.02     302.31      317.94      +4.930   +5.777
a21oi_1.xnor2_1.B   fall  9      in     -3.050  0.8      0.002    161.28      156.36      -3.140   +15.484
a21oi_1.xnor2_1.A   rise  9      in     +1.986  0.8      0.02     307.81      313.92      +2.874   +4.734
a21oi_1.xnor2_1.A   fall  9      in     -1.230  0.02     0.02     169.40      167.31      +5.074   -4.602
a21oi_1.mux2_1.A0   rise  9      in     -1.691  0.02     0.02     163.84      161.07      +1.998   +4.845
a21oi_1.mux2_1.A0   fall  9      in     -1.948  0.02     0.002    112.87      110.67      +4.982   +12.260
a21oi_1.mux2_1.S    rise  9      in     -1.263  0.02     0.02     179.14      176.88      +5.224   -2.014
a21oi_1.mux2_1.S    fall  9      in     -1.637  0.8      0.02     248.06      244.00      +7.244   -3.702
a21oi_1.buf_8.A     rise  9      in     -0.970  0.02     0.1      145.05      143.64      +7.644   -8.932
a21oi_1.buf_8.A     fall  9      in     -1.144  0.02     0.1      152.09      150.35      +9.818   -12.705
xnor2_1.inv_4.A     rise  9      in     -4.455  0.8      0.002    207.29      198.06      +7.076   -35.494
xnor2_1.inv_4.A     fall  9      in     -4.698  0.8      0.002    210.18      200.31      +8.568   -37.551
xnor2_1.nand3_1.A   rise  9      in     +3.200  0.8      0.1      373.43      385.38      -2.103   -10.183
xnor2_1.nand3_1.A   fall  9      in     -2.382  0.02     0.002    98.02       95.68       -1.063   -3.919
xnor2_1.nand3_1.C   rise  9      in     +2.928  0.8      0.1      379.55      390.67      -1.340   -6.823
xnor2_1.nand3_1.C   fall  9      in     -0.960  0.02     0.002    108.24      107.20      +2.793   -2.415
xnor2_1.a21oi_1.B1  rise  9      in     -2.503  0.02     0.002    75.57       73.68       -2.110   +43.649
xnor2_1.a21oi_1.B1  fall  9      in     +3.043  0.8      0.1      354.80      365.60      +3.233   +17.743
xnor2_1.a21oi_1.A2  rise  9      in     +1.410  0.8      0.02     259.62      263.28      -1.958   +2.849
xnor2_1.a21oi_1.A2  fall  9      in     -1.592  0.02     0.002    97.96       96.40       +2.905   -3.391
xnor2_1.xnor2_1.B   rise  9      in     +3.631  0.8      0.02     278.23      288.33      +3.921   +3.407
xnor2_1.xnor2_1.B   fall  9      in     -2.469  0.02     0.002    102.56      100.03      -2.882   +11.200
xnor2_1.xnor2_1.A   rise  9      in     -1.205  0.02     0.002    107.50      106.21      -2.197   +2.922
xnor2_1.xnor2_1.A   fall  9      in     -1.103  0.02     0.02     178.24      176.27      +3.476   -4.346
xnor2_1.mux2_1.A0   rise  9      in     -1.826  0.02     0.02     169.09      166.00      +1.569   -2.295
xnor2_1.mux2_1.A0   fall  9      in     -1.623  0.02     0.02     164.53      161.86      +3.658   +15.099
xnor2_1.mux2_1.S    rise  9      in     -1.450  0.02     0.02     184.31      181.64      +4.084   -1.847
xnor2_1.mux2_1.S    fall  9      in     -1.618  0.02     0.002    137.52      135.29      +5.183   -3.010
xnor2_1.buf_8.A     rise  9      in     -1.146  0.02     0.1      150.15      148.43      +6.706   -8.912
xnor2_1.buf_8.A     fall  9      in     -1.404  0.02     0.1      161.27      159.01      +8.233   -11.934
mux2_1.inv_4.A      rise  9      in     +1.890  0.8      0.1      267.21      272.26      +4.812   -27.782
mux2_1.inv_4.A      fall  9      in     +1.592  0.8      0.1      297.46      302.20      +3.859   -26.276
mux2_1.nand3_1.A    rise  9      in     +1.056  0.8      0.02     300.47      303.64      -0.699   +3.351
mux2_1.nand3_1.A    fall  9      in     +1.080  0.8      0.02     258.65      261.45      +1.289   -3.734
mux2_1.nand3_1.C    rise  9      in     +0.573  0.02     0.002    120.17      120.85      +1.872   +2.074
mux2_1.nand3_1.C    fall  9      in     +1.029  0.8      0.02     264.03      266.74      -0.479   +3.670
mux2_1.a21oi_1.B1   rise  9      in     +1.510  0.8      0.02     226.55      229.97      +2.064   +28.741
mux2_1.a21oi_1.B1   fall  9      in     +0.963  0.8      0.02     277.25      279.92      -0.809   +59.911
mux2_1.a21oi_1.A2   rise  9      in     +0.695  0.8      0.02     274.50      276.41      +1.915   +3.630
mux2_1.a21oi_1.A2   fall  9      in     +0.474  0.02     0.002    121.89      122.47      +1.212   +3.106
mux2_1.xnor2_1.B    rise  9      in     -0.458  0.15     0.002    143.35      142.69      +1.072   +30.810
mux2_1.xnor2_1.B    fall  9      in     +1.634  0.02     0.002    123.09      125.10      +2.119   +3.845
mux2_1.xnor2_1.A    rise  9      in     +0.645  0.8      0.02     287.04      288.89      +2.115   +2.972
mux2_1.xnor2_1.A    fall  9      in     +0.356  0.8      0.02     326.92      328.09      +1.053   +3.379
mux2_1.mux2_1.A0    rise  9      in     +1.151  0.8      0.002    233.68      236.37      +2.134   +11.490
mux2_1.mux2_1.A0    fall  9      in     +0.626  0.8      0.002    267.48      269.16      +0.982   -1.286
mux2_1.mux2_1.S     rise  9      in     +0.255  0.8      0.002    247.65      248.29      +3.138   -1.081
mux2_1.mux2_1.S     fall  9      in     -0.325  0.15     0.02     240.03      239.25      +2.299   +0.590
mux2_1.buf_8.A      rise  9      in     +0.781  0.8      0.002    234.16      235.99      +4.473   -6.050
mux2_1.buf_8.A      fall  9      in     +0.551  0.02     0.002    137.47      138.23      +3.199   -3.085
buf_8.inv_4.A       rise  9      in     -0.956  0.15     0.002    83.84       83.04       +1.193   -10.222
buf_8.inv_4.A       fall  9      in     +1.108  0.8      0.1      199.61      201.82      +0.696   -7.989
buf_8.nand3_1.A     rise  9      in     -0.828  0.02     0.002    76.75       76.12       -1.045   +1.296
buf_8.nand3_1.A     fall  9      in     +0.721  0.8      0.02     190.19      191.56      -0.964   +3.581
buf_8.nand3_1.C     rise  9      in     -0.517  0.15     0.002    120.32      119.70      -0.826   +0.834
buf_8.nand3_1.C     fall  9      in     +0.685  0.8      0.02     195.67      197.01      -1.023   +4.340
buf_8.a21oi_1.B1    rise  9      in     -0.945  0.02     0.02     87.28       86.46       -0.838   +36.133
buf_8.a21oi_1.B1    fall  9      in     +0.631  0.8      0.02     209.92      211.24      -1.087   +73.392
buf_8.a21oi_1.A2    rise  9      in     -0.671  0.15     0.002    108.04      107.32      -0.781   +1.220
buf_8.a21oi_1.A2    fall  9      in     -0.361  0.15     0.002    114.50      114.09      -0.915   +2.040
buf_8.xnor2_1.B     rise  9      in     -0.731  0.02     0.002    72.32       71.79       -0.927   +36.245
buf_8.xnor2_1.B     fall  9      in     +0.694  0.8      0.02     244.45      246.14      -0.706   +2.866
buf_8.xnor2_1.A     rise  9      in     -0.545  0.15     0.002    111.40      110.79      -0.598   +1.611
buf_8.xnor2_1.A     fall  9      in     -0.281  0.15     0.002    115.66      115.34      -0.806   +2.052
buf_8.mux2_1.A0     rise  9      in     -0.851  0.02     0.02     140.70      139.50      -0.702   +11.028
buf_8.mux2_1.A0     fall  9      in     -0.993  0.02     0.02     155.36      153.81      -0.883   -0.823
buf_8.mux2_1.S      rise  9      in     -0.607  0.15     0.02     176.54      175.47      +0.726   +0.784
buf_8.mux2_1.S      fall  9      in     -0.596  0.15     0.02     191.43      190.28      -0.567   +0.513
buf_8.buf_8.A       rise  9      in     -0.655  0.02     0.02     81.63       81.09       +1.218   -2.030
buf_8.buf_8.A       fall  9      in     +0.504  0.8      0.002    174.18      175.06      +0.830   +2.848
issue               rise  1      in     -0.943  0.06     0.05     159.28      157.78      +7.075   -10.826
issue               fall  1      in     -1.536  0.06     0.05     279.15      274.87      +3.968   -14.924
inv_4_x11           rise  1      in     +0.200  0.06     0.05     202.07      202.47      +5.776   -3.682
inv_4_x11           fall  1      in     +0.294  0.06     0.05     203.74      204.34      +6.716   -2.642
fanout4             rise  9      out    -9.586  0.8      0.02     194.99      176.30      +7.499   -43.459
fanout4             fall  9      out    -9.609  0.8      0.02     192.22      173.75      +8.791   -44.565
fanout4_loaded      rise  6      in     +3.675  0.15     0.1      141.02      146.20      +9.138   -16.682
fanout4_loaded      rise  3      out    -5.378  0.8      0.002    159.97      151.37      +7.430   -39.695
fanout4_loaded      fall  6      in     +3.154  0.15     0.1      142.38      146.87      +10.852  -19.327
fanout4_loaded      fall  3      out    -5.362  0.8      0.002    158.07      149.59      +8.682   -40.795
inside_a21oi_1_B1   rise  9      in     +6.584  0.15     0.1      155.92      166.18      +10.014  -17.038
inside_a21oi_1_B1   fall  9      in     +4.386  0.8      0.1      161.01      168.08      +8.451   -19.252
inside_mux2_1_S     rise  9      in     +1.870  0.15     0.1      202.25      206.03      +4.136   -24.986
inside_mux2_1_S     fall  9      in     +1.662  0.15     0.02     146.56      149.00      +5.346   -29.368
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is +6.584% (inside_a21oi_1_B1, input rise, 0.15 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -9.609%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  ======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  ======
fanout4            fall  out    0.8      0.02     192.22      173.75      -9.609
fanout4            rise  out    0.8      0.02     194.99      176.30      -9.586
fanout4            fall  out    0.02     0.02     69.99       64.62       -7.667
fanout4            fall  out    0.8      0.002    161.07      149.59      -7.123
fanout4            rise  out    0.8      0.002    162.96      151.37      -7.114
fanout4            rise  out    0.02     0.02     65.44       61.01       -6.768
inside_a21oi_1_B1  rise  in     0.15     0.1      155.92      166.18      +6.584
inside_a21oi_1_B1  rise  in     0.8      0.1      192.81      205.11      +6.379
inside_a21oi_1_B1  rise  in     0.15     0.02     111.10      118.12      +6.317
fanout4            fall  out    0.02     0.1      111.17      104.25      -6.226
=================  ====  =====  =======  =======  ==========  ==========  ======
