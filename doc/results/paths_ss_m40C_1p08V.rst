.. Written by `tresk paths --corner ss_m40C_1p08V --write`; do not edit.

Timed paths at ss_m40C_1p08V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ss_m40C_1p08V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 0 s of child CPU time, 1 s wall.

Made from:

- library sha256 ccf0c93d3afb8ae6d761c982c804b62847d2ba7bf2950a6c09dfb0d26060d137
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     +3.990   0.8      0.1      395.71      411.50      -2.125  -18.770
inv_4.inv_4.A       fall  9      in     -3.862   0.02     0.02     77.14       74.16       +2.742  -23.485
inv_4.nand3_1.A     rise  9      in     +4.910   0.8      0.02     327.31      343.38      -0.999  +16.494
inv_4.nand3_1.A     fall  9      in     +3.351   0.8      0.002    274.77      283.98      -1.014  +9.046
inv_4.nand3_1.C     rise  9      in     +4.996   0.8      0.02     337.65      354.51      -0.971  +18.447
inv_4.nand3_1.C     fall  9      in     -1.922   0.02     0.002    127.67      125.21      -0.987  +3.608
inv_4.a21oi_1.B1    rise  9      in     +4.267   0.8      0.02     375.00      391.00      -0.978  +61.700
inv_4.a21oi_1.B1    fall  9      in     +4.664   0.8      0.02     304.93      319.15      +1.252  +22.684
inv_4.a21oi_1.A2    rise  9      in     +2.436   0.8      0.002    304.13      311.54      -0.926  +5.485
inv_4.a21oi_1.A2    fall  9      in     -2.043   0.02     0.002    97.29       95.30       -0.978  +8.036
inv_4.xnor2_1.B     rise  9      in     +4.787   0.8      0.002    303.43      317.96      +2.696  +11.162
inv_4.xnor2_1.B     fall  9      in     +2.851   0.8      0.02     415.15      426.98      +1.234  +20.667
inv_4.xnor2_1.A     rise  9      in     +2.460   0.8      0.002    324.51      332.49      -0.498  +6.100
inv_4.xnor2_1.A     fall  9      in     +2.318   0.8      0.02     429.68      439.64      -0.338  +7.093
inv_4.mux2_1.A0     rise  9      in     +3.308   0.8      0.002    367.71      379.88      -0.783  -1.233
inv_4.mux2_1.A0     fall  9      in     +3.011   0.8      0.002    324.67      334.45      -0.955  +23.478
inv_4.mux2_1.S      rise  9      in     +1.518   0.8      0.002    409.50      415.72      -0.605  +0.732
inv_4.mux2_1.S      fall  9      in     -1.834   0.02     0.002    159.58      156.65      -0.672  +1.288
inv_4.buf_8.A       rise  9      in     -1.584   0.02     0.02     123.13      121.18      -1.408  +7.139
inv_4.buf_8.A       fall  9      in     -3.894   0.02     0.002    105.24      101.14      -1.668  +4.307
nand3_1.inv_4.A     rise  9      in     -6.504   0.02     0.002    223.02      208.52      +1.591  -42.107
nand3_1.inv_4.A     fall  9      in     -6.542   0.02     0.02     152.36      142.40      +3.220  -41.015
nand3_1.nand3_1.A   rise  9      in     -3.315   0.02     0.002    162.91      157.51      +1.987  -13.058
nand3_1.nand3_1.A   fall  9      in     +3.372   0.8      0.02     580.99      600.57      +1.752  +7.253
nand3_1.nand3_1.C   rise  9      in     +3.197   0.8      0.02     543.91      561.30      +0.954  -7.732
nand3_1.nand3_1.C   fall  9      in     -3.133   0.02     0.002    164.02      158.88      -1.021  +3.836
nand3_1.a21oi_1.B1  rise  9      in     +3.205   0.8      0.02     576.42      594.89      +1.446  +38.903
nand3_1.a21oi_1.B1  fall  9      in     -4.230   0.02     0.002    94.25       90.27       +2.556  +13.669
nand3_1.a21oi_1.A2  rise  9      in     -3.192   0.02     0.002    219.11      212.12      +0.554  +4.463
nand3_1.a21oi_1.A2  fall  9      in     -3.987   0.02     0.002    135.24      129.85      -0.963  +7.117
nand3_1.xnor2_1.B   rise  9      in     +3.372   0.8      0.02     698.17      721.71      +4.371  +6.683
nand3_1.xnor2_1.B   fall  9      in     -3.346   0.02     0.002    145.06      140.20      +1.508  +17.334
nand3_1.xnor2_1.A   rise  9      in     -3.614   0.02     0.002    250.87      241.80      -0.931  +4.813
nand3_1.xnor2_1.A   fall  9      in     -4.095   0.02     0.002    158.49      152.00      -0.958  +6.089
nand3_1.mux2_1.A0   rise  9      in     -2.160   0.02     0.002    285.16      279.00      +1.043  -3.395
nand3_1.mux2_1.A0   fall  9      in     -3.051   0.02     0.002    185.48      179.82      +0.847  +25.063
nand3_1.mux2_1.S    rise  9      in     -4.753   0.02     0.002    339.07      322.95      -0.902  -0.877
nand3_1.mux2_1.S    fall  9      in     -4.858   0.02     0.002    210.81      200.57      -1.083  +1.429
nand3_1.buf_8.A     rise  9      in     -7.658   0.02     0.02     302.36      279.20      -0.511  -14.216
nand3_1.buf_8.A     fall  9      in     -7.852   0.02     0.002    174.69      160.97      +0.904  -12.275
a21oi_1.inv_4.A     rise  9      in     -5.261   0.02     0.002    173.79      164.65      +1.904  -37.664
a21oi_1.inv_4.A     fall  9      in     -6.625   0.02     0.02     264.06      246.56      +1.822  -47.446
a21oi_1.nand3_1.A   rise  9      in     +4.472   0.8      0.02     512.65      535.57      +1.714  -7.486
a21oi_1.nand3_1.A   fall  9      in     -2.306   0.02     0.002    196.13      191.61      +1.370  -5.907
a21oi_1.nand3_1.C   rise  9      in     +4.795   0.8      0.02     522.93      548.01      +0.795  +13.284
a21oi_1.nand3_1.C   fall  9      in     -4.104   0.02     0.002    225.70      216.43      -0.563  -2.706
a21oi_1.a21oi_1.B1  rise  9      in     +4.502   0.8      0.02     557.33      582.42      +1.349  +44.810
a21oi_1.a21oi_1.B1  fall  9      in     -4.451   0.02     0.02     228.69      218.51      +1.997  -14.115
a21oi_1.a21oi_1.A2  rise  9      in     +2.183   0.8      0.02     651.78      666.00      -0.588  +6.240
a21oi_1.a21oi_1.A2  fall  9      in     -5.215   0.02     0.002    198.50      188.15      -0.519  -4.129
a21oi_1.xnor2_1.B   rise  9      in     +4.431   0.8      0.02     670.92      700.65      +3.897  +10.646
a21oi_1.xnor2_1.B   fall  9      in     -3.740   0.02     0.002    220.82      212.56      +0.808  +7.889
a21oi_1.xnor2_1.A   rise  9      in     +1.774   0.8      0.02     697.27      709.64      -0.779  +6.821
a21oi_1.xnor2_1.A   fall  9      in     -4.971   0.02     0.002    238.05      226.22      -0.594  -4.071
a21oi_1.mux2_1.A0   rise  9      in     +3.111   0.8      0.002    547.28      564.30      +0.941  -2.505
a21oi_1.mux2_1.A0   fall  9      in     -4.298   0.02     0.002    247.73      237.08      +0.593  +19.635
a21oi_1.mux2_1.S    rise  9      in     -2.531   0.02     0.002    297.38      289.86      -0.728  +1.438
a21oi_1.mux2_1.S    fall  9      in     -6.931   0.02     0.002    293.46      273.12      -0.754  -2.592
a21oi_1.buf_8.A     rise  9      in     -5.089   0.02     0.02     247.42      234.82      +0.499  -8.712
a21oi_1.buf_8.A     fall  9      in     -9.188   0.02     0.02     294.22      267.19      -0.498  -21.176
xnor2_1.inv_4.A     rise  9      in     -5.131   0.02     0.002    189.28      179.57      +1.479  -37.500
xnor2_1.inv_4.A     fall  9      in     -5.556   0.02     0.002    240.34      226.99      +1.505  -44.953
xnor2_1.nand3_1.A   rise  9      in     +1.861   0.8      0.02     540.17      550.22      +1.076  -7.479
xnor2_1.nand3_1.A   fall  9      in     +1.593   0.8      0.02     686.32      697.25      +1.017  -5.288
xnor2_1.nand3_1.C   rise  9      in     +2.078   0.8      0.02     550.42      561.86      -0.475  +3.834
xnor2_1.nand3_1.C   fall  9      in     -2.627   0.02     0.002    241.84      235.49      -0.430  -2.582
xnor2_1.a21oi_1.B1  rise  9      in     +2.066   0.8      0.02     585.52      597.61      +0.814  +42.873
xnor2_1.a21oi_1.B1  fall  9      in     -2.679   0.02     0.02     246.46      239.86      +1.408  -10.091
xnor2_1.a21oi_1.A2  rise  9      in     -1.359   0.02     0.002    204.79      202.00      -0.463  +2.663
xnor2_1.a21oi_1.A2  fall  9      in     -3.426   0.02     0.002    215.01      207.65      -0.403  -3.463
xnor2_1.xnor2_1.B   rise  9      in     +2.516   0.8      0.02     693.28      710.72      +2.995  +5.056
xnor2_1.xnor2_1.B   fall  9      in     -2.499   0.02     0.002    236.87      230.95      -0.561  +6.404
xnor2_1.xnor2_1.A   rise  9      in     -1.384   0.02     0.002    227.01      223.87      -0.525  +3.259
xnor2_1.xnor2_1.A   fall  9      in     -3.715   0.02     0.002    254.48      245.02      -0.417  -3.320
xnor2_1.mux2_1.A0   rise  9      in     +1.238   0.8      0.002    576.02      583.15      +0.480  -2.411
xnor2_1.mux2_1.A0   fall  9      in     -2.736   0.02     0.002    264.30      257.06      -0.426  +21.066
xnor2_1.mux2_1.S    rise  9      in     -2.550   0.02     0.002    313.74      305.74      -0.492  -0.673
xnor2_1.mux2_1.S    fall  9      in     -5.807   0.02     0.002    310.47      292.44      -0.584  -2.236
xnor2_1.buf_8.A     rise  9      in     -5.034   0.02     0.02     263.73      250.45      -0.256  -8.465
xnor2_1.buf_8.A     fall  9      in     -7.740   0.02     0.02     311.14      287.06      -0.439  -20.104
mux2_1.inv_4.A      rise  9      in     -2.964   0.02     0.02     238.72      231.64      +1.573  -40.495
mux2_1.inv_4.A      fall  9      in     -2.045   0.8      0.002    566.29      554.71      -1.472  -28.840
mux2_1.nand3_1.A    rise  9      in     +1.108   0.8      0.002    518.35      524.09      -1.583  -2.167
mux2_1.nand3_1.A    fall  9      in     +1.177   0.02     0.02     308.68      312.31      -1.726  +6.491
mux2_1.nand3_1.C    rise  9      in     +0.553   0.8      0.002    546.75      549.77      -1.592  -0.614
mux2_1.nand3_1.C    fall  9      in     +1.303   0.02     0.02     318.57      322.72      -1.716  +8.868
mux2_1.a21oi_1.B1   rise  9      in     +1.478   0.8      0.02     544.33      552.37      -1.591  +13.686
mux2_1.a21oi_1.B1   fall  9      in     +1.128   0.02     0.02     357.81      361.84      -1.715  +54.515
mux2_1.a21oi_1.A2   rise  9      in     +0.616   0.8      0.002    518.59      521.79      -1.576  +2.735
mux2_1.a21oi_1.A2   fall  9      in     -0.566   0.8      0.002    586.39      583.08      -1.711  +2.624
mux2_1.xnor2_1.B    rise  9      in     +0.575   0.8      0.02     651.56      655.31      -1.523  +18.026
mux2_1.xnor2_1.B    fall  9      in     +2.364   0.02     0.002    285.03      291.77      +1.193  +5.403
mux2_1.xnor2_1.A    rise  9      in     -0.814   0.02     0.002    242.79      240.81      -1.506  +2.055
mux2_1.xnor2_1.A    fall  9      in     +0.485   0.02     0.002    303.96      305.44      -1.748  +3.282
mux2_1.mux2_1.A0    rise  9      in     +0.761   0.8      0.002    567.75      572.07      -1.543  +19.633
mux2_1.mux2_1.A0    fall  9      in     +0.713   0.02     0.002    352.19      354.70      -1.620  -1.581
mux2_1.mux2_1.S     rise  9      in     -1.868   0.02     0.002    294.98      289.47      -1.468  -0.376
mux2_1.mux2_1.S     fall  9      in     -0.731   0.8      0.002    693.25      688.18      -1.618  -0.469
mux2_1.buf_8.A      rise  9      in     -3.875   0.02     0.02     274.12      263.49      -1.434  -10.639
mux2_1.buf_8.A      fall  9      in     -1.167   0.8      0.02     635.29      627.87      -1.802  -1.843
buf_8.inv_4.A       rise  9      in     -1.452   0.02     0.02     121.36      119.59      -0.807  -13.935
buf_8.inv_4.A       fall  9      in     +0.698   0.8      0.1      516.58      520.18      -0.754  +5.708
buf_8.nand3_1.A     rise  9      in     -0.979   0.02     0.002    154.76      153.25      -0.694  -0.611
buf_8.nand3_1.A     fall  9      in     +0.735   0.8      0.02     497.06      500.71      -0.653  +7.718
buf_8.nand3_1.C     rise  9      in     -0.980   0.02     0.002    177.98      176.24      -0.697  -0.157
buf_8.nand3_1.C     fall  9      in     +0.757   0.8      0.02     507.13      510.97      -0.650  +5.034
buf_8.a21oi_1.B1    rise  9      in     -1.170   0.02     0.002    107.93      106.67      -0.700  +17.285
buf_8.a21oi_1.B1    fall  9      in     +0.592   0.8      0.02     547.33      550.58      -0.649  +61.388
buf_8.a21oi_1.A2    rise  9      in     -0.977   0.02     0.002    147.98      146.54      -0.679  +0.612
buf_8.a21oi_1.A2    fall  9      in     +0.486   0.8      0.002    473.72      476.02      -0.647  +0.634
buf_8.xnor2_1.B     rise  9      in     -0.958   0.02     0.002    146.73      145.33      -0.648  +20.982
buf_8.xnor2_1.B     fall  9      in     +0.735   0.8      0.002    462.12      465.52      +0.568  +1.582
buf_8.xnor2_1.A     rise  9      in     -0.891   0.02     0.002    157.24      155.84      -0.649  +0.533
buf_8.xnor2_1.A     fall  9      in     +0.431   0.8      0.002    476.45      478.50      -0.613  +0.990
buf_8.mux2_1.A0     rise  9      in     -0.945   0.02     0.002    199.93      198.04      -0.631  +20.337
buf_8.mux2_1.A0     fall  9      in     -0.484   0.02     0.002    253.03      251.81      -0.567  -1.176
buf_8.mux2_1.S      rise  9      in     -0.946   0.02     0.002    208.26      206.29      -0.639  +0.368
buf_8.mux2_1.S      fall  9      in     -0.228   0.15     0.002    340.07      339.30      -0.609  -0.261
buf_8.buf_8.A       rise  9      in     -1.476   0.02     0.002    150.94      148.71      -0.564  -1.813
buf_8.buf_8.A       fall  9      in     +0.556   0.8      0.002    468.71      471.31      -0.531  +1.311
issue               rise  1      in     -7.138   0.06     0.05     352.49      327.33      -5.666  -15.328
issue               fall  1      in     -7.285   0.06     0.05     593.33      550.10      -5.850  -16.190
inv_4_x11           rise  1      in     -7.041   0.06     0.05     424.75      394.84      -7.167  -5.623
inv_4_x11           fall  1      in     -6.942   0.06     0.05     434.05      403.91      -7.506  -2.320
fanout4             rise  9      out    -12.253  0.02     0.02     127.23      111.64      +4.585  -41.920
fanout4             fall  9      out    -16.077  0.02     0.02     148.55      124.67      +5.237  -51.533
fanout4_loaded      rise  9      in     -5.397   0.02     0.002    91.80       86.84       +3.991  -35.026
fanout4_loaded      fall  9      in     -7.107   0.02     0.02     134.21      124.67      +4.671  -44.732
inside_a21oi_1_B1   rise  9      in     +5.999   0.8      0.1      485.06      514.16      +5.316  -29.439
inside_a21oi_1_B1   fall  9      in     -5.021   0.02     0.002    121.54      115.44      +3.934  -30.191
inside_mux2_1_S     rise  9      in     -2.345   0.02     0.002    283.67      277.02      +1.923  -31.054
inside_mux2_1_S     fall  9      in     -4.167   0.02     0.02     270.91      259.62      +1.748  -42.038
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is -9.188% (a21oi_1.buf_8.A, input fall, 0.02 ns, 0.02 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -16.077%. The ten worst paths are listed in the following table.

===============  ====  =====  =======  =======  ==========  ==========  =======
chain            edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
===============  ====  =====  =======  =======  ==========  ==========  =======
fanout4          fall  out    0.02     0.02     148.55      124.67      -16.077
fanout4          rise  out    0.02     0.02     127.23      111.64      -12.253
fanout4          fall  out    0.02     0.1      225.49      199.86      -11.367
fanout4          fall  out    0.15     0.02     227.43      205.35      -9.709
fanout4          fall  out    0.02     0.002    110.74      100.52      -9.226
a21oi_1.buf_8.A  fall  in     0.02     0.02     294.22      267.19      -9.188
a21oi_1.buf_8.A  fall  in     0.02     0.002    278.45      253.45      -8.980
a21oi_1.buf_8.A  fall  in     0.02     0.1      339.59      311.49      -8.274
nand3_1.buf_8.A  fall  in     0.02     0.002    174.69      160.97      -7.852
nand3_1.buf_8.A  fall  in     0.02     0.02     188.89      174.26      -7.742
===============  ====  =====  =======  =======  ==========  ==========  =======
