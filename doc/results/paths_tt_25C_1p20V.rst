.. Written by `tresk paths --corner tt_25C_1p20V --write`; do not edit.

Timed paths at tt_25C_1p20V
===========================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_tt_25C_1p20V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 0 s of child CPU time, 2 s wall.

Made from:

- library sha256 8f2611996638ca6c4f8defe3adc63b3a04bd6b0dd0328ac4a3e6f0c6342fcc5b
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     +4.230   0.8      0.1      223.08      232.51      +2.674  -22.431
inv_4.inv_4.A       fall  9      in     -5.005   0.8      0.002    134.07      127.36      +3.878  -27.609
inv_4.nand3_1.A     rise  9      in     +4.770   0.8      0.02     176.36      184.77      -1.334  +5.819
inv_4.nand3_1.A     fall  9      in     +2.936   0.8      0.02     241.56      248.65      -1.602  +6.690
inv_4.nand3_1.C     rise  9      in     +4.947   0.8      0.02     184.20      193.31      -1.328  +11.355
inv_4.nand3_1.C     fall  9      in     -1.341   0.02     0.002    81.00       79.91       -1.473  +3.715
inv_4.a21oi_1.B1    rise  9      in     +4.404   0.8      0.02     204.72      213.74      -1.437  +68.680
inv_4.a21oi_1.B1    fall  9      in     +3.619   0.8      0.02     154.55      160.15      -1.491  +26.758
inv_4.a21oi_1.A2    rise  9      in     +1.899   0.15     0.002    102.92      104.88      -1.118  +5.372
inv_4.a21oi_1.A2    fall  9      in     -1.658   0.02     0.002    63.61       62.56       -1.437  +6.173
inv_4.xnor2_1.B     rise  9      in     +4.522   0.8      0.02     264.47      276.43      +3.023  +9.895
inv_4.xnor2_1.B     fall  9      in     +1.902   0.8      0.02     220.49      224.68      +1.262  +28.823
inv_4.xnor2_1.A     rise  9      in     +2.013   0.15     0.002    108.73      110.92      -0.585  +6.713
inv_4.xnor2_1.A     fall  9      in     +1.419   0.8      0.02     230.57      233.84      +0.673  +6.403
inv_4.mux2_1.A0     rise  9      in     +2.729   0.8      0.002    191.37      196.59      -0.879  +1.833
inv_4.mux2_1.A0     fall  9      in     +1.711   0.8      0.002    164.13      166.94      -1.249  +20.543
inv_4.mux2_1.S      rise  9      in     +0.834   0.15     0.002    158.52      159.84      -0.713  +1.355
inv_4.mux2_1.S      fall  9      in     -1.535   0.02     0.002    101.74      100.18      -0.919  +1.844
inv_4.buf_8.A       rise  9      in     +1.959   0.15     0.002    105.51      107.58      -1.031  +6.201
inv_4.buf_8.A       fall  9      in     -3.184   0.02     0.02     77.81       75.33       -1.149  -3.183
nand3_1.inv_4.A     rise  9      in     -5.915   0.8      0.002    338.91      318.87      +2.559  -41.235
nand3_1.inv_4.A     fall  9      in     -6.689   0.8      0.002    263.00      245.41      -2.832  -38.968
nand3_1.nand3_1.A   rise  9      in     -3.694   0.02     0.002    100.20      96.50       +2.540  -13.516
nand3_1.nand3_1.A   fall  9      in     +3.554   0.8      0.02     326.96      338.58      +0.828  +2.832
nand3_1.nand3_1.C   rise  9      in     -3.673   0.02     0.002    109.48      105.45      +1.386  -9.050
nand3_1.nand3_1.C   fall  9      in     -2.772   0.02     0.002    104.43      101.53      -1.115  +2.356
nand3_1.a21oi_1.B1  rise  9      in     -2.886   0.02     0.002    103.47      100.48      +1.432  +39.684
nand3_1.a21oi_1.B1  fall  9      in     -4.306   0.02     0.002    61.70       59.04       +1.772  +15.079
nand3_1.a21oi_1.A2  rise  9      in     -3.277   0.02     0.002    136.55      132.08      +1.408  -3.033
nand3_1.a21oi_1.A2  fall  9      in     -3.566   0.02     0.002    88.11       84.97       -1.143  +3.926
nand3_1.xnor2_1.B   rise  9      in     +4.072   0.8      0.02     430.75      448.29      +5.874  -4.070
nand3_1.xnor2_1.B   fall  9      in     -3.075   0.02     0.002    93.03       90.17       -1.724  +23.458
nand3_1.xnor2_1.A   rise  9      in     -2.897   0.02     0.002    155.86      151.34      -1.483  -3.398
nand3_1.xnor2_1.A   fall  9      in     -3.620   0.02     0.002    102.48      98.77       -1.404  +4.002
nand3_1.mux2_1.A0   rise  9      in     -2.508   0.02     0.002    172.30      167.98      +1.667  -2.817
nand3_1.mux2_1.A0   fall  9      in     -2.896   0.02     0.002    118.72      115.28      -1.120  +23.716
nand3_1.mux2_1.S    rise  9      in     -4.097   0.02     0.002    207.32      198.83      -1.578  -2.095
nand3_1.mux2_1.S    fall  9      in     -4.323   0.02     0.002    134.42      128.61      -2.056  -0.867
nand3_1.buf_8.A     rise  9      in     -6.569   0.02     0.02     186.11      173.89      +1.167  -14.429
nand3_1.buf_8.A     fall  9      in     -6.960   0.02     0.02     122.44      113.92      +1.649  -11.654
a21oi_1.inv_4.A     rise  9      in     -5.112   0.8      0.002    318.42      302.14      -2.152  -36.680
a21oi_1.inv_4.A     fall  9      in     -6.044   0.02     0.002    140.91      132.40      -2.155  -42.439
a21oi_1.nand3_1.A   rise  9      in     +4.446   0.8      0.02     313.43      327.37      +1.863  +9.432
a21oi_1.nand3_1.A   fall  9      in     -3.207   0.02     0.002    123.97      119.99      +1.183  -6.260
a21oi_1.nand3_1.C   rise  9      in     +4.970   0.8      0.02     321.33      337.30      +0.916  +10.095
a21oi_1.nand3_1.C   fall  9      in     -3.833   0.02     0.002    141.26      135.85      +1.249  -3.247
a21oi_1.a21oi_1.B1  rise  9      in     +4.922   0.8      0.02     339.21      355.91      +1.079  +48.395
a21oi_1.a21oi_1.B1  fall  9      in     -5.345   0.02     0.02     147.04      139.18      +1.860  +5.294
a21oi_1.a21oi_1.A2  rise  9      in     +1.885   0.8      0.02     398.14      405.64      +0.913  +7.747
a21oi_1.a21oi_1.A2  fall  9      in     -4.925   0.02     0.002    126.12      119.91      +1.037  -5.212
a21oi_1.xnor2_1.B   rise  9      in     +5.492   0.8      0.02     415.19      438.00      +4.827  +9.423
a21oi_1.xnor2_1.B   fall  9      in     -3.728   0.02     0.002    138.02      132.87      +1.385  +10.865
a21oi_1.xnor2_1.A   rise  9      in     -1.774   0.02     0.002    136.37      133.95      -1.324  +7.309
a21oi_1.xnor2_1.A   fall  9      in     -4.488   0.02     0.002    150.09      143.36      +1.285  -5.817
a21oi_1.mux2_1.A0   rise  9      in     +2.214   0.8      0.002    323.61      330.78      +1.218  +4.720
a21oi_1.mux2_1.A0   fall  9      in     -4.426   0.02     0.002    156.77      149.83      +1.222  +18.759
a21oi_1.mux2_1.S    rise  9      in     -2.613   0.02     0.002    186.95      182.07      -1.410  +2.126
a21oi_1.mux2_1.S    fall  9      in     -6.320   0.02     0.002    183.98      172.35      -1.525  -3.202
a21oi_1.buf_8.A     rise  9      in     -4.634   0.02     0.02     157.91      150.59      +1.017  -9.301
a21oi_1.buf_8.A     fall  9      in     -8.081   0.02     0.02     185.59      170.59      +0.912  -19.671
xnor2_1.inv_4.A     rise  9      in     -3.964   0.8      0.002    311.76      299.40      +1.683  -32.686
xnor2_1.inv_4.A     fall  9      in     -5.916   0.02     0.002    151.83      142.85      -2.083  -40.429
xnor2_1.nand3_1.A   rise  9      in     +2.595   0.8      0.02     317.03      325.26      +1.205  -8.048
xnor2_1.nand3_1.A   fall  9      in     +2.105   0.8      0.02     395.23      403.55      -0.873  -5.122
xnor2_1.nand3_1.C   rise  9      in     +2.955   0.8      0.02     325.08      334.69      -0.630  +5.139
xnor2_1.nand3_1.C   fall  9      in     -2.912   0.02     0.002    152.92      148.47      -0.824  -2.966
xnor2_1.a21oi_1.B1  rise  9      in     +2.972   0.8      0.02     343.47      353.67      -0.723  +46.629
xnor2_1.a21oi_1.B1  fall  9      in     -3.789   0.02     0.02     160.22      154.15      +0.896  +14.510
xnor2_1.a21oi_1.A2  rise  9      in     -1.809   0.02     0.002    131.70      129.32      -0.559  +3.728
xnor2_1.a21oi_1.A2  fall  9      in     -3.763   0.02     0.002    138.14      132.94      -0.849  -4.342
xnor2_1.xnor2_1.B   rise  9      in     +3.703   0.8      0.02     416.13      431.54      +3.806  +5.457
xnor2_1.xnor2_1.B   fall  9      in     -2.730   0.02     0.002    149.53      145.45      -1.235  +8.567
xnor2_1.xnor2_1.A   rise  9      in     -1.916   0.02     0.002    145.51      142.72      -1.036  +4.433
xnor2_1.xnor2_1.A   fall  9      in     -3.522   0.02     0.002    161.92      156.21      -0.982  -5.412
xnor2_1.mux2_1.A0   rise  9      in     -1.488   0.02     0.02     229.55      226.13      +0.678  -2.190
xnor2_1.mux2_1.A0   fall  9      in     -3.275   0.02     0.002    169.01      163.48      -0.806  +21.357
xnor2_1.mux2_1.S    rise  9      in     -2.691   0.02     0.002    196.14      190.86      -1.050  +1.038
xnor2_1.mux2_1.S    fall  9      in     -5.334   0.02     0.002    196.31      185.84      -1.452  -3.176
xnor2_1.buf_8.A     rise  9      in     -4.605   0.02     0.02     167.08      159.38      +0.632  -9.380
xnor2_1.buf_8.A     fall  9      in     -7.356   0.02     0.02     197.88      183.32      -0.666  -18.063
mux2_1.inv_4.A      rise  9      in     -2.711   0.02     0.02     153.64      149.47      +1.347  -35.195
mux2_1.inv_4.A      fall  9      in     -1.743   0.15     0.002    207.71      204.09      +0.810  -25.153
mux2_1.nand3_1.A    rise  9      in     +1.685   0.8      0.02     413.77      420.74      -0.876  +4.804
mux2_1.nand3_1.A    fall  9      in     +1.352   0.8      0.02     365.27      370.21      -0.768  +3.489
mux2_1.nand3_1.C    rise  9      in     +0.825   0.8      0.002    322.00      324.66      -0.672  +1.800
mux2_1.nand3_1.C    fall  9      in     +1.504   0.8      0.02     372.85      378.45      -0.759  +7.891
mux2_1.a21oi_1.B1   rise  9      in     +2.124   0.8      0.02     323.92      330.80      -0.857  +31.618
mux2_1.a21oi_1.B1   fall  9      in     +1.462   0.8      0.02     393.75      399.51      -0.816  +58.349
mux2_1.a21oi_1.A2   rise  9      in     +1.096   0.8      0.02     383.17      387.37      -0.591  +4.289
mux2_1.a21oi_1.A2   fall  9      in     -0.370   0.15     0.002    224.01      223.18      -0.676  +3.376
mux2_1.xnor2_1.B    rise  9      in     +1.270   0.8      0.02     391.10      396.06      +0.733  +24.569
mux2_1.xnor2_1.B    fall  9      in     +2.120   0.02     0.002    177.59      181.36      +1.894  +6.669
mux2_1.xnor2_1.A    rise  9      in     -1.118   0.02     0.002    154.82      153.09      +0.551  +3.181
mux2_1.xnor2_1.A    fall  9      in     -0.349   0.15     0.002    236.86      236.03      -0.666  +4.080
mux2_1.mux2_1.A0    rise  9      in     +1.406   0.8      0.002    335.70      340.42      -0.491  +16.861
mux2_1.mux2_1.A0    fall  9      in     +0.767   0.8      0.002    380.83      383.75      -0.565  -1.393
mux2_1.mux2_1.S     rise  9      in     -1.979   0.02     0.002    186.66      182.97      +0.609  +0.544
mux2_1.mux2_1.S     fall  9      in     -0.818   0.15     0.02     340.30      337.51      -0.491  +0.489
mux2_1.buf_8.A      rise  9      in     -3.921   0.02     0.02     175.55      168.67      -0.561  -10.182
mux2_1.buf_8.A      fall  9      in     -1.620   0.02     0.02     205.49      202.16      -0.895  -2.580
buf_8.inv_4.A       rise  9      in     -1.521   0.15     0.002    116.24      114.47      -1.084  -13.708
buf_8.inv_4.A       fall  9      in     -1.253   0.15     0.002    123.90      122.34      -1.060  -7.956
buf_8.nand3_1.A     rise  9      in     -0.985   0.02     0.002    98.09       97.13       -1.101  +1.836
buf_8.nand3_1.A     fall  9      in     +0.873   0.8      0.02     288.45      290.97      -1.086  +8.986
buf_8.nand3_1.C     rise  9      in     -0.825   0.02     0.002    113.07      112.14      -1.054  -0.298
buf_8.nand3_1.C     fall  9      in     +0.902   0.8      0.02     296.06      298.73      -1.083  +7.557
buf_8.a21oi_1.B1    rise  9      in     -1.103   0.02     0.002    70.06       69.29       -1.102  +29.695
buf_8.a21oi_1.B1    fall  9      in     +0.804   0.8      0.02     318.71      321.27      -1.087  +67.582
buf_8.a21oi_1.A2    rise  9      in     -0.975   0.02     0.002    95.83       94.89       -1.019  +1.603
buf_8.a21oi_1.A2    fall  9      in     +0.273   0.8      0.002    271.09      271.83      -1.056  +1.469
buf_8.xnor2_1.B     rise  9      in     -0.885   0.02     0.002    94.06       93.23       -1.011  +29.095
buf_8.xnor2_1.B     fall  9      in     +0.892   0.8      0.002    263.30      265.65      -0.726  +3.414
buf_8.xnor2_1.A     rise  9      in     -0.886   0.02     0.002    101.31      100.42      -0.962  +1.267
buf_8.xnor2_1.A     fall  9      in     -0.244   0.15     0.002    167.78      167.37      -1.004  +1.829
buf_8.mux2_1.A0     rise  9      in     -0.989   0.02     0.002    127.30      126.04      -0.968  +15.683
buf_8.mux2_1.A0     fall  9      in     -0.797   0.02     0.02     218.35      216.60      -0.973  -1.052
buf_8.mux2_1.S      rise  9      in     -0.979   0.02     0.002    132.58      131.28      -0.944  +0.646
buf_8.mux2_1.S      fall  9      in     -0.624   0.15     0.02     271.60      269.90      -0.982  +0.296
buf_8.buf_8.A       rise  9      in     -1.585   0.02     0.02     106.63      104.94      -0.861  -1.827
buf_8.buf_8.A       fall  9      in     +0.474   0.8      0.002    267.55      268.82      -0.907  +2.649
issue               rise  1      in     -5.886   0.06     0.05     223.96      210.77      -3.301  -14.755
issue               fall  1      in     -5.419   0.06     0.05     361.07      341.51      -3.934  -15.465
inv_4_x11           rise  1      in     -4.921   0.06     0.05     272.96      259.52      -4.562  -5.074
inv_4_x11           fall  1      in     -4.776   0.06     0.05     280.57      267.17      -4.982  -2.214
fanout4             rise  9      out    -10.144  0.8      0.02     288.74      259.45      +3.606  -43.816
fanout4             fall  9      out    -14.174  0.02     0.02     97.75       83.89       +3.950  -48.390
fanout4_loaded      rise  9      in     -5.338   0.8      0.002    237.53      224.85      +3.616  -37.900
fanout4_loaded      fall  9      in     -6.767   0.8      0.002    244.66      228.10      +4.052  -42.692
inside_a21oi_1_B1   rise  9      in     +5.030   0.8      0.1      273.71      287.47      +5.050  -22.798
inside_a21oi_1_B1   fall  9      in     +2.940   0.8      0.1      230.46      237.23      +3.837  -22.302
inside_mux2_1_S     rise  9      in     -1.684   0.02     0.002    178.92      175.90      +1.439  -26.117
inside_mux2_1_S     fall  9      in     -3.553   0.02     0.02     173.69      167.52      +1.098  -36.686
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is -8.081% (a21oi_1.buf_8.A, input fall, 0.02 ns, 0.02 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -14.174%. The ten worst paths are listed in the following table.

===============  ====  =====  =======  =======  ==========  ==========  =======
chain            edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
===============  ====  =====  =======  =======  ==========  ==========  =======
fanout4          fall  out    0.02     0.02     97.75       83.89       -14.174
fanout4          fall  out    0.8      0.02     296.12      261.10      -11.826
fanout4          fall  out    0.02     0.1      148.81      132.61      -10.890
fanout4          rise  out    0.8      0.02     288.74      259.45      -10.144
fanout4          rise  out    0.02     0.02     84.15       75.62       -10.132
fanout4          fall  out    0.15     0.02     154.22      139.73      -9.395
fanout4          fall  out    0.8      0.002    249.66      228.10      -8.634
a21oi_1.buf_8.A  fall  in     0.02     0.02     185.59      170.59      -8.081
a21oi_1.buf_8.A  fall  in     0.02     0.002    174.23      160.97      -7.608
fanout4          fall  out    0.8      0.1      359.88      333.37      -7.367
===============  ====  =====  =======  =======  ==========  ==========  =======
