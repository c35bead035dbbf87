.. Written by `tresk paths --corner ff_25C_1p32V --write`; do not edit.

Timed paths at ff_25C_1p32V
===========================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ff_25C_1p32V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 1 s of child CPU time and 2 s wall.

Made from:

- library sha256 9a38f26e7c349f1902b0408a033b6597953806ac1981ca3f3efadb44f3b870c8
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%    slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     +4.601  0.8      0.1      151.73      158.72      +4.935   -24.348
inv_4.inv_4.A       fall  9      in     +4.187  0.8      0.1      143.96      149.98      +7.287   -28.108
inv_4.nand3_1.A     rise  9      in     +3.825  0.8      0.02     118.61      123.14      -2.210   +6.211
inv_4.nand3_1.A     fall  9      in     +2.413  0.15     0.002    61.56       63.04       -1.520   +3.791
inv_4.nand3_1.C     rise  9      in     +3.680  0.8      0.02     124.34      128.92      -2.220   +6.267
inv_4.nand3_1.C     fall  9      in     +1.485  0.15     0.002    73.15       74.24       +2.257   +2.533
inv_4.a21oi_1.B1    rise  9      in     +3.206  0.8      0.02     136.98      141.37      -2.832   +73.368
inv_4.a21oi_1.B1    fall  9      in     +3.314  0.8      0.02     107.32      110.88      +2.314   +36.226
inv_4.a21oi_1.A2    rise  9      in     +1.912  0.15     0.002    69.04       70.36       -1.700   +4.951
inv_4.a21oi_1.A2    fall  9      in     +1.776  0.15     0.002    62.15       63.26       +2.321   +4.094
inv_4.xnor2_1.B     rise  9      in     +4.203  0.15     0.002    66.27       69.06       +2.701   +6.751
inv_4.xnor2_1.B     fall  9      in     +1.493  0.15     0.002    62.62       63.55       +1.608   +34.148
inv_4.xnor2_1.A     rise  9      in     +2.361  0.15     0.002    73.40       75.13       +1.908   +5.837
inv_4.xnor2_1.A     fall  9      in     +2.449  0.15     0.002    69.36       71.05       +3.941   +4.543
inv_4.mux2_1.A0     rise  9      in     +2.023  0.15     0.002    92.12       93.98       -1.588   +1.628
inv_4.mux2_1.A0     fall  9      in     +2.376  0.15     0.002    83.09       85.06       +2.469   +17.042
inv_4.mux2_1.S      rise  9      in     +1.752  0.15     0.002    105.60      107.45      +3.678   +1.582
inv_4.mux2_1.S      fall  9      in     +2.007  0.15     0.002    90.98       92.80       +5.660   +1.033
inv_4.buf_8.A       rise  9      in     +4.016  0.15     0.002    73.12       76.06       +4.200   +4.179
inv_4.buf_8.A       fall  9      in     +3.395  0.15     0.002    71.75       74.19       +6.245   -3.042
nand3_1.inv_4.A     rise  9      in     -4.198  0.8      0.002    262.10      251.09      +8.439   -44.363
nand3_1.inv_4.A     fall  9      in     -4.706  0.8      0.002    170.97      162.92      +8.455   -41.587
nand3_1.nand3_1.A   rise  9      in     -3.695  0.02     0.02     111.75      107.62      +2.982   -14.709
nand3_1.nand3_1.A   fall  9      in     +3.558  0.8      0.02     213.83      221.44      -1.843   +2.917
nand3_1.nand3_1.C   rise  9      in     -4.225  0.02     0.002    77.75       74.46       -1.551   -10.912
nand3_1.nand3_1.C   fall  9      in     +0.940  0.8      0.02     221.99      224.08      +4.220   +1.566
nand3_1.a21oi_1.B1  rise  9      in     -3.392  0.02     0.002    73.00       70.52       -2.257   +37.039
nand3_1.a21oi_1.B1  fall  9      in     +5.027  0.8      0.1      283.17      297.41      +4.713   +22.175
nand3_1.a21oi_1.A2  rise  9      in     -2.002  0.02     0.002    94.72       92.83       +3.070   -4.335
nand3_1.a21oi_1.A2  fall  9      in     +1.736  0.8      0.02     192.93      196.28      +4.264   +3.650
nand3_1.xnor2_1.B   rise  9      in     +3.258  0.8      0.02     316.23      326.54      +5.665   -5.544
nand3_1.xnor2_1.B   fall  9      in     -2.797  0.8      0.002    146.65      142.55      +2.761   +27.771
nand3_1.xnor2_1.A   rise  9      in     -1.466  0.02     0.002    108.59      107.00      +3.830   -3.952
nand3_1.xnor2_1.A   fall  9      in     +1.779  0.8      0.1      456.52      464.64      +5.167   +4.476
nand3_1.mux2_1.A0   rise  9      in     -2.897  0.02     0.02     161.56      156.88      +1.715   -3.649
nand3_1.mux2_1.A0   fall  9      in     +1.676  0.15     0.002    112.32      114.20      +4.403   +19.211
nand3_1.mux2_1.S    rise  9      in     -1.931  0.02     0.02     180.57      177.09      +6.743   -2.618
nand3_1.mux2_1.S    fall  9      in     -1.142  0.8      0.002    185.99      183.86      +7.612   -1.390
nand3_1.buf_8.A     rise  9      in     -1.621  0.02     0.1      153.11      150.62      +8.722   -12.805
nand3_1.buf_8.A     fall  9      in     +1.648  0.15     0.002    118.41      120.36      +9.481   -8.342
a21oi_1.inv_4.A     rise  9      in     -4.079  0.8      0.002    234.12      224.57      +7.133   -40.249
a21oi_1.inv_4.A     fall  9      in     -3.620  0.8      0.002    205.44      198.00      +9.034   -42.555
a21oi_1.nand3_1.A   rise  9      in     +5.012  0.8      0.1      375.81      394.64      -1.860   +10.284
a21oi_1.nand3_1.A   fall  9      in     -2.872  0.02     0.002    85.19       82.75       +1.165   -5.369
a21oi_1.nand3_1.C   rise  9      in     +4.674  0.8      0.1      381.67      399.51      -1.594   +10.378
a21oi_1.nand3_1.C   fall  9      in     -1.110  0.02     0.002    95.97       94.90       +4.236   -3.066
a21oi_1.a21oi_1.B1  rise  9      in     +3.864  0.8      0.02     240.87      250.18      -2.205   +45.433
a21oi_1.a21oi_1.B1  fall  9      in     -2.944  0.02     0.02     100.75      97.79       +4.356   +10.659
a21oi_1.a21oi_1.A2  rise  9      in     +2.016  0.8      0.02     276.13      281.70      +1.815   +5.972
a21oi_1.a21oi_1.A2  fall  9      in     -1.735  0.02     0.002    85.83       84.34       +4.318   -4.608
a21oi_1.xnor2_1.B   rise  9      in     +4.813  0.8      0.02     292.76      306.86      +4.026   +6.494
a21oi_1.xnor2_1.B   fall  9      in     -3.312  0.8      0.002    177.10      171.24      +2.441   +14.476
a21oi_1.xnor2_1.A   rise  9      in     +1.452  0.8      0.02     301.98      306.37      +2.634   +5.425
a21oi_1.xnor2_1.A   fall  9      in     -1.415  0.8      0.002    190.47      187.78      +5.190   -4.568
a21oi_1.mux2_1.A0   rise  9      in     -1.789  0.02     0.02     152.61      149.88      -1.325   +5.441
a21oi_1.mux2_1.A0   fall  9      in     -2.043  0.02     0.002    107.64      105.44      +4.506   +15.627
a21oi_1.mux2_1.S    rise  9      in     -1.299  0.02     0.02     167.48      165.31      +4.965   +1.721
a21oi_1.mux2_1.S    fall  9      in     -2.241  0.8      0.002    217.41      212.53      +7.499   -3.598
a21oi_1.buf_8.A     rise  9      in     -1.376  0.02     0.1      133.92      132.08      +7.332   -8.435
a21oi_1.buf_8.A     fall  9      in     -1.461  0.02     0.1      147.43      145.28      +9.927   -13.595
xnor2_1.inv_4.A     rise  9      in     -3.554  0.8      0.002    210.69      203.20      +6.230   -36.559
xnor2_1.inv_4.A     fall  9      in     -3.766  0.8      0.002    223.40      214.99      +8.016   -40.471
xnor2_1.nand3_1.A   rise  9      in     +3.387  0.8      0.1      362.68      374.96      +1.434   -10.173
xnor2_1.nand3_1.A   fall  9      in     +2.380  0.8      0.02     270.27      276.70      -0.844   -4.262
xnor2_1.nand3_1.C   rise  9      in     +3.095  0.8      0.1      368.49      379.89      -1.335   -6.437
xnor2_1.nand3_1.C   fall  9      in     -1.030  0.02     0.002    103.76      102.69      +3.153   -2.319
xnor2_1.a21oi_1.B1  rise  9      in     +2.455  0.8      0.02     227.19      232.77      -1.980   +44.730
xnor2_1.a21oi_1.B1  fall  9      in     +3.456  0.8      0.1      341.07      352.86      +2.975   +15.668
xnor2_1.a21oi_1.A2  rise  9      in     +1.347  0.8      0.02     261.29      264.81      +1.473   +3.222
xnor2_1.a21oi_1.A2  fall  9      in     -1.344  0.02     0.002    93.94       92.68       +3.223   -3.681
xnor2_1.xnor2_1.B   rise  9      in     +3.576  0.8      0.02     276.67      286.57      +3.368   +5.638
xnor2_1.xnor2_1.B   fall  9      in     -2.395  0.02     0.002    99.91       97.52       -1.731   +10.946
xnor2_1.xnor2_1.A   rise  9      in     -1.226  0.02     0.002    101.70      100.45      +2.123   +4.350
xnor2_1.xnor2_1.A   fall  9      in     -1.101  0.02     0.02     166.91      165.07      +4.089   -3.987
xnor2_1.mux2_1.A0   rise  9      in     -1.908  0.02     0.02     157.93      154.92      -1.101   +2.720
xnor2_1.mux2_1.A0   fall  9      in     -1.585  0.02     0.002    116.16      114.32      +3.407   +18.480
xnor2_1.mux2_1.S    rise  9      in     -1.421  0.02     0.02     172.72      170.27      +4.195   -1.405
xnor2_1.mux2_1.S    fall  9      in     -1.662  0.02     0.002    132.47      130.26      +5.958   -3.118
xnor2_1.buf_8.A     rise  9      in     -1.563  0.02     0.1      139.13      136.95      +6.324   -8.478
xnor2_1.buf_8.A     fall  9      in     -1.324  0.02     0.1      155.99      153.93      +8.443   -12.345
mux2_1.inv_4.A      rise  9      in     +1.901  0.8      0.1      261.20      266.16      +4.489   -30.180
mux2_1.inv_4.A      fall  9      in     +1.586  0.8      0.1      295.57      300.26      +3.099   -25.631
mux2_1.nand3_1.A    rise  9      in     +1.317  0.8      0.02     287.94      291.73      -0.899   +4.627
mux2_1.nand3_1.A    fall  9      in     +1.157  0.8      0.02     258.24      261.22      +0.889   -2.627
mux2_1.nand3_1.C    rise  9      in     +0.581  0.8      0.02     299.67      301.41      +1.877   +2.412
mux2_1.nand3_1.C    fall  9      in     +1.102  0.8      0.02     263.41      266.32      -1.009   +5.831
mux2_1.a21oi_1.B1   rise  9      in     +2.030  0.8      0.02     222.90      227.43      +1.961   +31.395
mux2_1.a21oi_1.B1   fall  9      in     +1.177  0.8      0.02     276.46      279.72      -1.252   +59.885
mux2_1.a21oi_1.A2   rise  9      in     +1.023  0.8      0.02     265.46      268.18      +1.915   +3.834
mux2_1.a21oi_1.A2   fall  9      in     +0.390  0.8      0.02     314.91      316.14      +0.919   +3.582
mux2_1.xnor2_1.B    rise  9      in     +0.656  0.8      0.02     270.80      272.58      +1.255   +28.809
mux2_1.xnor2_1.B    fall  9      in     +1.803  0.02     0.002    118.94      121.09      +1.949   +5.742
mux2_1.xnor2_1.A    rise  9      in     +0.860  0.8      0.02     277.99      280.38      +2.298   +3.676
mux2_1.xnor2_1.A    fall  9      in     +0.435  0.02     0.002    127.08      127.63      +1.033   +4.274
mux2_1.mux2_1.A0    rise  9      in     +1.404  0.8      0.002    230.56      233.79      +1.932   +14.231
mux2_1.mux2_1.A0    fall  9      in     +0.611  0.8      0.002    266.80      268.43      -0.672   -1.258
mux2_1.mux2_1.S     rise  9      in     +0.514  0.8      0.002    244.70      245.96      +3.408   -0.920
mux2_1.mux2_1.S     fall  9      in     +0.394  0.02     0.002    159.27      159.89      +2.268   +0.610
mux2_1.buf_8.A      rise  9      in     +0.870  0.8      0.002    232.44      234.46      +4.517   -6.947
mux2_1.buf_8.A      fall  9      in     +0.512  0.02     0.002    132.39      133.07      +2.732   -2.429
buf_8.inv_4.A       rise  9      in     -1.060  0.15     0.002    83.76       82.87       +1.190   -12.542
buf_8.inv_4.A       fall  9      in     +1.148  0.8      0.1      206.24      208.61      -0.682   -9.099
buf_8.nand3_1.A     rise  9      in     -0.887  0.02     0.002    71.03       70.40       -1.155   +2.221
buf_8.nand3_1.A     fall  9      in     +0.828  0.8      0.02     196.91      198.54      -1.125   +5.374
buf_8.nand3_1.C     rise  9      in     -0.621  0.02     0.002    81.59       81.09       -0.902   +0.781
buf_8.nand3_1.C     fall  9      in     +0.790  0.8      0.02     202.13      203.73      -1.177   +5.771
buf_8.a21oi_1.B1    rise  9      in     -1.049  0.02     0.002    50.85       50.31       -0.969   +33.989
buf_8.a21oi_1.B1    fall  9      in     +0.719  0.8      0.02     216.26      217.82      -1.214   +71.960
buf_8.a21oi_1.A2    rise  9      in     -0.777  0.02     0.002    69.81       69.27       -0.855   +1.572
buf_8.a21oi_1.A2    fall  9      in     -0.326  0.15     0.002    115.93      115.56      -1.030   +2.053
buf_8.xnor2_1.B     rise  9      in     -0.871  0.02     0.002    67.65       67.06       -0.996   +33.777
buf_8.xnor2_1.B     fall  9      in     +0.691  0.8      0.02     249.92      251.64      -0.854   +3.896
buf_8.xnor2_1.A     rise  9      in     -0.595  0.15     0.002    108.13      107.49      -0.663   +1.793
buf_8.xnor2_1.A     fall  9      in     -0.259  0.15     0.002    117.05      116.75      -0.919   +2.410
buf_8.mux2_1.A0     rise  9      in     -0.902  0.02     0.002    91.47       90.64       -0.811   +13.750
buf_8.mux2_1.A0     fall  9      in     -0.985  0.02     0.02     148.22      146.76      -1.040   -0.855
buf_8.mux2_1.S      rise  9      in     -0.573  0.15     0.02     168.88      167.91      +0.682   +0.652
buf_8.mux2_1.S      fall  9      in     -0.566  0.15     0.02     187.42      186.35      -0.689   +0.483
buf_8.buf_8.A       rise  9      in     -0.739  0.02     0.02     76.91       76.34       +1.135   -2.235
buf_8.buf_8.A       fall  9      in     +0.596  0.8      0.002    182.45      183.54      +0.650   +3.764
issue               rise  1      in     -1.272  0.06     0.05     152.66      150.72      +7.368   -11.811
issue               fall  1      in     -1.766  0.06     0.05     257.38      252.83      +4.623   -15.251
inv_4_x11           rise  1      in     -0.258  0.06     0.05     191.34      190.85      +5.554   -4.482
inv_4_x11           fall  1      in     -0.186  0.06     0.05     195.38      195.02      +6.267   -2.338
fanout4             rise  9      out    -9.804  0.8      0.02     199.95      180.35      +7.052   -46.117
fanout4             fall  9      out    -9.608  0.8      0.02     204.32      184.69      +8.997   -48.856
fanout4_loaded      rise  6      in     +3.552  0.15     0.1      138.01      142.91      +7.886   -17.791
fanout4_loaded      rise  3      out    -4.902  0.8      0.002    163.78      155.75      +7.125   -41.472
fanout4_loaded      fall  6      in     +3.185  0.15     0.1      140.40      144.87      +10.269  -22.441
fanout4_loaded      fall  3      out    -4.447  0.8      0.002    168.65      161.15      +9.071   -44.563
inside_a21oi_1_B1   rise  9      in     +6.978  0.15     0.1      149.08      159.48      +9.555   -18.641
inside_a21oi_1_B1   fall  9      in     +4.250  0.8      0.1      159.44      166.22      +7.608   -19.347
inside_mux2_1_S     rise  9      in     +1.753  0.15     0.1      195.05      198.47      +3.678   -24.859
inside_mux2_1_S     fall  9      in     +1.689  0.15     0.002    127.93      130.09      +5.660   -31.705
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is +6.978% (inside_a21oi_1_B1, input rise, 0.15 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -9.804%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  ======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  ======
fanout4            rise  out    0.8      0.02     199.95      180.35      -9.804
fanout4            fall  out    0.8      0.02     204.32      184.69      -9.608
fanout4            fall  out    0.02     0.02     68.40       62.68       -8.369
fanout4            rise  out    0.02     0.02     61.72       57.39       -7.011
inside_a21oi_1_B1  rise  in     0.15     0.1      149.08      159.48      +6.978
inside_a21oi_1_B1  rise  in     0.8      0.1      185.42      197.94      +6.753
fanout4            rise  out    0.8      0.002    167.03      155.75      -6.752
fanout4            fall  out    0.02     0.1      104.98      97.98       -6.670
inside_a21oi_1_B1  rise  in     0.15     0.02     108.81      115.81      +6.435
fanout4            fall  out    0.8      0.002    172.07      161.15      -6.345
=================  ====  =====  =======  =======  ==========  ==========  ======
