.. Written by `tresk paths --corner ff_m40C_1p32V --write`; do not edit.

Timed paths at ff_m40C_1p32V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ff_m40C_1p32V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 0 s of child CPU time, 1 s wall.

Made from:

- library sha256 e7ece93c9c9040f022c1df046683c7d67b941ab0151d01df76340d83c012a39e
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     -4.978   0.8      0.002    99.87       94.90       +2.806  -26.446
inv_4.inv_4.A       fall  9      in     -6.868   0.8      0.002    88.72       82.63       +3.405  -30.475
inv_4.nand3_1.A     rise  9      in     +3.894   0.8      0.02     123.72      128.54      -1.633  +7.071
inv_4.nand3_1.A     fall  9      in     +2.528   0.8      0.02     164.74      168.91      -1.832  +4.580
inv_4.nand3_1.C     rise  9      in     +4.101   0.8      0.02     128.99      134.28      -1.326  +7.295
inv_4.nand3_1.C     fall  9      in     -0.869   0.02     0.002    56.27       55.78       -2.402  +2.963
inv_4.a21oi_1.B1    rise  9      in     +3.850   0.8      0.02     141.15      146.59      -1.448  +72.152
inv_4.a21oi_1.B1    fall  9      in     -2.958   0.8      0.002    68.44       66.42       -2.434  +33.501
inv_4.a21oi_1.A2    rise  9      in     +1.767   0.15     0.002    69.67       70.90       -1.419  +5.274
inv_4.a21oi_1.A2    fall  9      in     -1.209   0.02     0.002    44.65       44.11       -2.365  +4.524
inv_4.xnor2_1.B     rise  9      in     +4.938   0.15     0.002    67.13       70.45       +3.821  +7.562
inv_4.xnor2_1.B     fall  9      in     +1.314   0.8      0.02     147.53      149.47      -1.573  +31.983
inv_4.xnor2_1.A     rise  9      in     +2.010   0.15     0.002    74.15       75.64       +1.102  +6.169
inv_4.xnor2_1.A     fall  9      in     +1.182   0.15     0.002    69.21       70.03       -1.267  +4.737
inv_4.mux2_1.A0     rise  9      in     +2.144   0.15     0.002    92.84       94.83       -1.039  +2.011
inv_4.mux2_1.A0     fall  9      in     +1.764   0.15     0.002    81.63       83.07       -1.643  +19.255
inv_4.mux2_1.S      rise  9      in     +0.968   0.15     0.002    106.04      107.07      +1.143  +1.826
inv_4.mux2_1.S      fall  9      in     -1.837   0.8      0.002    123.24      120.97      -1.823  +1.340
inv_4.buf_8.A       rise  9      in     +1.876   0.15     0.002    74.88       76.29       -1.451  +3.956
inv_4.buf_8.A       fall  9      in     -3.393   0.8      0.02     120.55      116.46      -1.873  -3.448
nand3_1.inv_4.A     rise  9      in     -5.677   0.8      0.002    263.80      248.82      +4.838  -45.914
nand3_1.inv_4.A     fall  9      in     -7.940   0.8      0.002    178.50      164.33      -3.355  -43.467
nand3_1.nand3_1.A   rise  9      in     -3.555   0.02     0.02     107.40      103.58      +2.728  -14.813
nand3_1.nand3_1.A   fall  9      in     +3.540   0.8      0.02     215.63      223.27      -1.815  +3.451
nand3_1.nand3_1.C   rise  9      in     -3.574   0.02     0.002    75.45       72.75       +1.471  -10.455
nand3_1.nand3_1.C   fall  9      in     -2.488   0.8      0.002    147.89      144.21      -3.007  +1.691
nand3_1.a21oi_1.B1  rise  9      in     +2.547   0.8      0.1      472.32      484.35      +1.402  +38.182
nand3_1.a21oi_1.B1  fall  9      in     -4.846   0.8      0.002    117.65      111.94      -2.659  +19.525
nand3_1.a21oi_1.A2  rise  9      in     -2.495   0.02     0.002    92.12       89.82       +2.246  -3.994
nand3_1.a21oi_1.A2  fall  9      in     -2.860   0.8      0.002    140.38      136.37      -3.033  +3.978
nand3_1.xnor2_1.B   rise  9      in     +3.886   0.8      0.02     313.05      325.21      +7.391  +5.363
nand3_1.xnor2_1.B   fall  9      in     -3.921   0.8      0.002    154.95      148.87      -3.173  +26.578
nand3_1.xnor2_1.A   rise  9      in     -2.361   0.02     0.002    105.70      103.20      +2.617  -3.985
nand3_1.xnor2_1.A   fall  9      in     -3.751   0.8      0.002    167.50      161.22      -3.376  +4.658
nand3_1.mux2_1.A0   rise  9      in     -2.651   0.02     0.02     156.64      152.49      +1.927  -3.652
nand3_1.mux2_1.A0   fall  9      in     -2.369   0.02     0.002    81.07       79.15       -1.998  +21.469
nand3_1.mux2_1.S    rise  9      in     -3.780   0.8      0.002    288.00      277.11      +2.997  -2.694
nand3_1.mux2_1.S    fall  9      in     -5.623   0.8      0.002    192.91      182.07      -4.108  -1.426
nand3_1.buf_8.A     rise  9      in     -5.896   0.02     0.02     129.60      121.96      +1.998  -14.605
nand3_1.buf_8.A     fall  9      in     -6.042   0.8      0.02     207.96      195.39      -2.141  -10.285
a21oi_1.inv_4.A     rise  9      in     -5.273   0.8      0.002    241.74      228.99      +4.019  -41.732
a21oi_1.inv_4.A     fall  9      in     -6.625   0.8      0.002    211.66      197.63      +3.293  -44.696
a21oi_1.nand3_1.A   rise  9      in     +5.039   0.8      0.1      370.88      389.57      +1.532  +11.157
a21oi_1.nand3_1.A   fall  9      in     -3.028   0.02     0.002    82.93       80.42       -1.202  -5.558
a21oi_1.nand3_1.C   rise  9      in     +4.995   0.8      0.1      376.39      395.19      -0.890  +11.583
a21oi_1.nand3_1.C   fall  9      in     -2.721   0.8      0.002    174.69      169.94      -1.785  -3.416
a21oi_1.a21oi_1.B1  rise  9      in     +4.473   0.8      0.02     244.38      255.31      -1.125  +45.502
a21oi_1.a21oi_1.B1  fall  9      in     -4.678   0.02     0.02     97.40       92.84       +1.765  +6.844
a21oi_1.a21oi_1.A2  rise  9      in     +1.741   0.8      0.02     279.45      284.32      -1.363  +6.132
a21oi_1.a21oi_1.A2  fall  9      in     -3.674   0.02     0.002    83.89       80.81       -1.801  -4.918
a21oi_1.xnor2_1.B   rise  9      in     +5.520   0.8      0.02     295.42      311.73      +5.565  +7.297
a21oi_1.xnor2_1.B   fall  9      in     -3.669   0.8      0.002    183.49      176.76      -2.232  +13.914
a21oi_1.xnor2_1.A   rise  9      in     -1.451   0.02     0.002    93.46       92.11       -2.097  +5.410
a21oi_1.xnor2_1.A   fall  9      in     -3.826   0.02     0.002    99.24       95.44       -2.242  -5.085
a21oi_1.mux2_1.A0   rise  9      in     -1.516   0.02     0.02     147.72      145.48      +0.992  +5.687
a21oi_1.mux2_1.A0   fall  9      in     -3.693   0.02     0.002    104.55      100.69      +1.496  +17.187
a21oi_1.mux2_1.S    rise  9      in     -2.335   0.02     0.002    126.03      123.09      -2.226  +1.400
a21oi_1.mux2_1.S    fall  9      in     -5.622   0.8      0.002    222.34      209.84      -2.755  -3.833
a21oi_1.buf_8.A     rise  9      in     -4.836   0.02     0.02     110.93      105.57      +1.519  -9.430
a21oi_1.buf_8.A     fall  9      in     -7.555   0.02     0.02     122.79      113.52      -1.523  -16.799
xnor2_1.inv_4.A     rise  9      in     -4.523   0.8      0.002    223.60      213.49      +3.387  -38.047
xnor2_1.inv_4.A     fall  9      in     -6.168   0.8      0.002    228.58      214.48      +2.797  -42.294
xnor2_1.nand3_1.A   rise  9      in     +3.437   0.8      0.1      362.29      374.74      +1.274  -9.956
xnor2_1.nand3_1.A   fall  9      in     +2.475   0.8      0.02     268.42      275.06      -1.003  -4.277
xnor2_1.nand3_1.C   rise  9      in     +3.423   0.8      0.1      367.74      380.33      -0.577  +6.895
xnor2_1.nand3_1.C   fall  9      in     -2.360   0.02     0.002    101.40      99.01       -1.508  -2.510
xnor2_1.a21oi_1.B1  rise  9      in     +2.943   0.8      0.02     235.47      242.40      -0.808  +44.832
xnor2_1.a21oi_1.B1  fall  9      in     -3.508   0.02     0.02     105.99      102.27      -1.355  +14.234
xnor2_1.a21oi_1.A2  rise  9      in     -1.439   0.02     0.002    89.18       87.89       +0.918  +3.256
xnor2_1.a21oi_1.A2  fall  9      in     -3.015   0.02     0.002    91.56       88.80       -1.521  -4.202
xnor2_1.xnor2_1.B   rise  9      in     +4.264   0.8      0.02     284.04      296.16      +4.733  +6.386
xnor2_1.xnor2_1.B   fall  9      in     -2.905   0.02     0.002    97.95       95.10       -1.685  +10.946
xnor2_1.xnor2_1.A   rise  9      in     -1.644   0.02     0.002    98.82       97.20       -1.446  +3.520
xnor2_1.xnor2_1.A   fall  9      in     -3.293   0.02     0.002    106.75      103.23      -1.754  -4.387
xnor2_1.mux2_1.A0   rise  9      in     -1.647   0.02     0.02     153.19      150.66      +0.816  +2.978
xnor2_1.mux2_1.A0   fall  9      in     -2.940   0.02     0.002    112.50      109.19      -0.977  +20.361
xnor2_1.mux2_1.S    rise  9      in     -2.466   0.02     0.002    131.43      128.19      +1.602  -1.281
xnor2_1.mux2_1.S    fall  9      in     -4.751   0.02     0.002    129.14      123.00      -2.193  -3.066
xnor2_1.buf_8.A     rise  9      in     -4.902   0.02     0.02     116.30      110.60      +1.127  -9.552
xnor2_1.buf_8.A     fall  9      in     -6.682   0.02     0.02     130.74      122.00      -1.320  -15.273
mux2_1.inv_4.A      rise  9      in     -2.265   0.02     0.02     106.17      103.77      +1.629  -33.408
mux2_1.inv_4.A      fall  9      in     -1.837   0.15     0.002    144.53      141.87      +1.341  -26.353
mux2_1.nand3_1.A    rise  9      in     +1.541   0.8      0.02     293.31      297.83      -1.090  +5.597
mux2_1.nand3_1.A    fall  9      in     +1.166   0.8      0.02     254.04      257.00      -0.925  +3.001
mux2_1.nand3_1.C    rise  9      in     +0.432   0.8      0.02     305.09      306.41      +0.691  +2.522
mux2_1.nand3_1.C    fall  9      in     +1.297   0.8      0.02     258.86      262.22      -0.954  +6.926
mux2_1.a21oi_1.B1   rise  9      in     +1.851   0.8      0.02     230.65      234.92      -0.998  +33.099
mux2_1.a21oi_1.B1   fall  9      in     +1.490   0.8      0.02     271.50      275.54      -1.000  +60.012
mux2_1.a21oi_1.A2   rise  9      in     +0.849   0.8      0.02     271.80      274.11      +0.640  +4.337
mux2_1.a21oi_1.A2   fall  9      in     -0.382   0.15     0.002    153.11      152.53      -0.686  +3.932
mux2_1.xnor2_1.B    rise  9      in     +0.885   0.8      0.02     277.31      279.76      +0.962  +27.472
mux2_1.xnor2_1.B    fall  9      in     +2.443   0.02     0.002    115.73      118.56      +2.635  +6.719
mux2_1.xnor2_1.A    rise  9      in     -0.729   0.02     0.002    107.22      106.44      +0.876  +4.307
mux2_1.xnor2_1.A    fall  9      in     -0.325   0.15     0.002    161.83      161.30      +0.667  +4.576
mux2_1.mux2_1.A0    rise  9      in     +1.131   0.8      0.002    238.51      241.21      -0.589  +16.481
mux2_1.mux2_1.A0    fall  9      in     +0.675   0.8      0.002    263.74      265.52      -0.700  -1.398
mux2_1.mux2_1.S     rise  9      in     -1.398   0.02     0.002    128.16      126.37      +1.044  -0.956
mux2_1.mux2_1.S     fall  9      in     -0.775   0.15     0.02     229.49      227.71      +1.038  +0.796
mux2_1.buf_8.A      rise  9      in     -3.366   0.02     0.02     120.99      116.92      -0.715  -8.859
mux2_1.buf_8.A      fall  9      in     -1.886   0.15     0.02     174.71      171.41      -0.962  -3.195
buf_8.inv_4.A       rise  9      in     -1.537   0.15     0.002    86.28       84.96       -1.090  -13.749
buf_8.inv_4.A       fall  9      in     -1.378   0.15     0.002    89.05       87.82       -1.036  -10.393
buf_8.nand3_1.A     rise  9      in     -0.912   0.02     0.002    69.42       68.79       -1.227  +2.602
buf_8.nand3_1.A     fall  9      in     +0.922   0.8      0.02     196.32      198.13      -1.204  +5.945
buf_8.nand3_1.C     rise  9      in     -0.847   0.02     0.002    79.70       79.02       -1.129  +0.804
buf_8.nand3_1.C     fall  9      in     +0.913   0.8      0.02     201.21      203.05      -1.209  +7.126
buf_8.a21oi_1.B1    rise  9      in     -1.408   0.02     0.002    49.92       49.22       -1.216  +32.524
buf_8.a21oi_1.B1    fall  9      in     +0.823   0.8      0.02     214.94      216.71      -1.211  +70.724
buf_8.a21oi_1.A2    rise  9      in     -1.048   0.02     0.002    68.11       67.40       -1.097  +1.835
buf_8.a21oi_1.A2    fall  9      in     -0.355   0.15     0.002    115.33      114.92      -1.143  +2.189
buf_8.xnor2_1.B     rise  9      in     -1.029   0.02     0.002    66.33       65.64       -1.114  +31.995
buf_8.xnor2_1.B     fall  9      in     +0.805   0.8      0.002    179.59      181.03      -0.776  +4.449
buf_8.xnor2_1.A     rise  9      in     -0.963   0.02     0.002    71.60       70.92       -1.038  +2.020
buf_8.xnor2_1.A     fall  9      in     -0.343   0.15     0.002    116.42      116.02      -1.065  +2.516
buf_8.mux2_1.A0     rise  9      in     -1.098   0.02     0.002    88.96       87.98       -1.070  +15.319
buf_8.mux2_1.A0     fall  9      in     -0.943   0.02     0.02     144.04      142.68      -1.089  -0.956
buf_8.mux2_1.S      rise  9      in     -1.004   0.02     0.002    92.32       91.39       -1.004  +0.650
buf_8.mux2_1.S      fall  9      in     -0.679   0.15     0.02     184.34      183.09      -1.026  +0.442
buf_8.buf_8.A       rise  9      in     -1.614   0.02     0.02     74.99       73.78       -0.914  -2.260
buf_8.buf_8.A       fall  9      in     -0.637   0.02     0.1      100.31      99.67       -0.980  +3.948
issue               rise  1      in     -4.863   0.06     0.05     149.40      142.13      +4.161  -13.723
issue               fall  1      in     -4.080   0.06     0.05     249.77      239.58      -2.665  -16.598
inv_4_x11           rise  1      in     -3.881   0.06     0.05     186.86      179.61      -3.397  -4.845
inv_4_x11           fall  1      in     -3.856   0.06     0.05     190.08      182.75      -3.798  -2.364
fanout4             rise  9      out    -11.719  0.8      0.02     212.33      187.45      -4.059  -48.149
fanout4             fall  9      out    -13.890  0.8      0.02     208.71      179.72      -4.257  -51.559
fanout4_loaded      rise  9      in     -6.860   0.8      0.002    175.16      163.15      +4.247  -43.311
fanout4_loaded      fall  9      in     -8.866   0.8      0.002    171.74      156.51      +3.940  -47.006
inside_a21oi_1_B1   rise  9      in     +4.712   0.8      0.1      189.03      197.94      +5.786  -22.136
inside_a21oi_1_B1   fall  9      in     +2.936   0.8      0.1      153.48      157.98      +4.982  -21.614
inside_mux2_1_S     rise  9      in     -1.342   0.02     0.002    118.41      116.82      +1.899  -26.655
inside_mux2_1_S     fall  9      in     -2.965   0.02     0.02     118.35      114.84      -1.823  -35.192
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is -8.866% (fanout4_loaded, input fall, 0.8 ns, 0.002 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -13.890%. The ten worst paths are listed in the following table.

==============  ====  =====  =======  =======  ==========  ==========  =======
chain           edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
==============  ====  =====  =======  =======  ==========  ==========  =======
fanout4         fall  out    0.8      0.02     208.71      179.72      -13.890
fanout4         fall  out    0.02     0.02     67.14       58.73       -12.522
fanout4         rise  out    0.8      0.02     212.33      187.45      -11.719
fanout4         fall  out    0.8      0.002    175.41      156.51      -10.775
fanout4         fall  out    0.15     0.02     112.57      101.58      -9.764
fanout4         fall  out    0.02     0.1      101.53      91.63       -9.752
fanout4         fall  out    0.8      0.1      255.78      231.47      -9.503
fanout4         rise  out    0.02     0.02     60.14       54.49       -9.388
fanout4_loaded  fall  in     0.8      0.002    171.74      156.51      -8.866
fanout4         rise  out    0.8      0.002    178.61      163.15      -8.659
==============  ====  =====  =======  =======  ==========  ==========  =======
