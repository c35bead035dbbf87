.. Written by `tresk paths --corner ss_125C_1p08V --write`; do not edit.

Timed paths at ss_125C_1p08V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ss_125C_1p08V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 0 s of child CPU time, 2 s wall.

Made from:

- library sha256 2a3067e6a9aeddb9265142c9d26c4d1f025b02ac7a2bcac853749eeeda7b8b98
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     +4.034   0.8      0.1      320.73      333.67      +2.398  -18.891
inv_4.inv_4.A       fall  9      in     -4.597   0.8      0.002    194.63      185.68      +3.336  -22.308
inv_4.nand3_1.A     rise  9      in     +4.393   0.8      0.02     258.55      269.91      -0.941  +9.901
inv_4.nand3_1.A     fall  9      in     +2.896   0.8      0.002    199.80      205.58      -1.083  +7.246
inv_4.nand3_1.C     rise  9      in     +4.491   0.8      0.02     270.34      282.48      -0.891  +13.056
inv_4.nand3_1.C     fall  9      in     -1.622   0.02     0.002    128.47      126.39      -1.091  +3.266
inv_4.a21oi_1.B1    rise  9      in     +3.864   0.8      0.02     304.20      315.96      -0.912  +66.413
inv_4.a21oi_1.B1    fall  9      in     +3.989   0.8      0.02     234.10      243.44      +1.286  +27.174
inv_4.a21oi_1.A2    rise  9      in     +1.685   0.15     0.002    152.24      154.81      -0.848  +4.864
inv_4.a21oi_1.A2    fall  9      in     -1.809   0.02     0.002    99.05       97.26       -1.060  +6.492
inv_4.xnor2_1.B     rise  9      in     +4.673   0.8      0.002    228.38      239.05      +3.445  +9.239
inv_4.xnor2_1.B     fall  9      in     +2.243   0.8      0.02     342.31      349.99      +1.863  +25.880
inv_4.xnor2_1.A     rise  9      in     +1.759   0.15     0.002    159.51      162.32      +0.811  +5.559
inv_4.xnor2_1.A     fall  9      in     +1.819   0.8      0.02     357.50      364.00      +0.997  +6.371
inv_4.mux2_1.A0     rise  9      in     +2.890   0.8      0.002    285.64      293.90      +0.676  -1.210
inv_4.mux2_1.A0     fall  9      in     +2.587   0.8      0.002    250.76      257.25      -0.952  +20.777
inv_4.mux2_1.S      rise  9      in     +0.784   0.8      0.002    328.17      330.74      +0.665  +0.727
inv_4.mux2_1.S      fall  9      in     -1.685   0.02     0.002    160.29      157.59      +0.973  +1.423
inv_4.buf_8.A       rise  9      in     -1.477   0.02     0.02     120.50      118.72      -1.434  +6.083
inv_4.buf_8.A       fall  9      in     -3.407   0.02     0.002    102.83      99.33       -1.688  +3.697
nand3_1.inv_4.A     rise  9      in     -5.486   0.02     0.02     259.48      245.25      -2.162  -36.053
nand3_1.inv_4.A     fall  9      in     -6.079   0.02     0.02     149.53      140.44      +2.445  -35.070
nand3_1.nand3_1.A   rise  9      in     -3.951   0.02     0.002    161.04      154.68      +1.906  -13.702
nand3_1.nand3_1.A   fall  9      in     +3.068   0.8      0.02     502.13      517.54      +1.572  +5.062
nand3_1.nand3_1.C   rise  9      in     -3.874   0.02     0.002    175.02      168.24      +0.905  -9.210
nand3_1.nand3_1.C   fall  9      in     -2.950   0.02     0.002    164.37      159.52      +1.092  +3.246
nand3_1.a21oi_1.B1  rise  9      in     -3.038   0.02     0.002    165.67      160.63      +1.100  +38.797
nand3_1.a21oi_1.B1  fall  9      in     -4.610   0.02     0.002    93.04       88.75       +2.434  +18.301
nand3_1.a21oi_1.A2  rise  9      in     -3.434   0.02     0.002    217.77      210.30      +0.883  -3.156
nand3_1.a21oi_1.A2  fall  9      in     -3.851   0.02     0.002    136.72      131.46      +0.911  +5.444
nand3_1.xnor2_1.B   rise  9      in     +3.020   0.8      0.02     623.17      641.99      +4.856  -3.928
nand3_1.xnor2_1.B   fall  9      in     -3.324   0.02     0.002    143.71      138.94      +1.931  +21.803
nand3_1.xnor2_1.A   rise  9      in     -3.643   0.02     0.002    248.55      239.50      -1.142  +3.310
nand3_1.xnor2_1.A   fall  9      in     -3.836   0.02     0.002    158.48      152.40      +1.284  +4.871
nand3_1.mux2_1.A0   rise  9      in     -2.605   0.02     0.002    274.69      267.54      +1.224  -3.535
nand3_1.mux2_1.A0   fall  9      in     -2.939   0.02     0.002    185.62      180.17      +1.159  +22.478
nand3_1.mux2_1.S    rise  9      in     -4.764   0.02     0.002    331.04      315.27      -1.267  -2.071
nand3_1.mux2_1.S    fall  9      in     -4.462   0.02     0.002    210.52      201.13      -1.547  +1.044
nand3_1.buf_8.A     rise  9      in     -7.015   0.02     0.02     294.05      273.42      -0.990  -15.166
nand3_1.buf_8.A     fall  9      in     -6.853   0.02     0.02     185.40      172.69      +1.443  -11.869
a21oi_1.inv_4.A     rise  9      in     -4.671   0.02     0.002    170.52      162.55      -1.871  -31.903
a21oi_1.inv_4.A     fall  9      in     -6.230   0.02     0.02     253.85      238.04      -1.719  -40.635
a21oi_1.nand3_1.A   rise  9      in     +4.220   0.8      0.02     444.59      463.36      +1.530  -8.112
a21oi_1.nand3_1.A   fall  9      in     -2.874   0.02     0.002    193.33      187.77      +1.145  -5.616
a21oi_1.nand3_1.C   rise  9      in     +4.655   0.8      0.02     456.54      477.80      +0.658  +10.992
a21oi_1.nand3_1.C   fall  9      in     -3.752   0.02     0.002    222.92      214.55      +0.885  -2.762
a21oi_1.a21oi_1.B1  rise  9      in     +4.389   0.8      0.02     486.59      507.95      +0.949  +45.824
a21oi_1.a21oi_1.B1  fall  9      in     -4.894   0.02     0.02     230.18      218.91      +1.759  +5.083
a21oi_1.a21oi_1.A2  rise  9      in     +1.819   0.8      0.02     579.80      590.35      +0.637  +6.499
a21oi_1.a21oi_1.A2  fall  9      in     -4.883   0.02     0.002    197.11      187.49      +0.690  -4.759
a21oi_1.xnor2_1.B   rise  9      in     +4.420   0.8      0.02     599.25      625.74      +4.176  +9.118
a21oi_1.xnor2_1.B   fall  9      in     -3.829   0.02     0.002    215.00      206.77      +1.066  +10.792
a21oi_1.xnor2_1.A   rise  9      in     -1.761   0.02     0.002    214.20      210.43      -1.040  +7.170
a21oi_1.xnor2_1.A   fall  9      in     -4.698   0.02     0.002    233.65      222.67      +0.900  -4.700
a21oi_1.mux2_1.A0   rise  9      in     +2.643   0.8      0.002    464.14      476.41      +1.026  -2.689
a21oi_1.mux2_1.A0   fall  9      in     -4.173   0.02     0.002    245.42      235.17      +0.890  +17.731
a21oi_1.mux2_1.S    rise  9      in     -2.768   0.02     0.002    295.05      286.89      -1.132  +1.684
a21oi_1.mux2_1.S    fall  9      in     -6.433   0.02     0.002    288.66      270.09      -1.098  -3.122
a21oi_1.buf_8.A     rise  9      in     -5.113   0.02     0.02     246.33      233.73      -0.826  -9.677
a21oi_1.buf_8.A     fall  9      in     -8.285   0.02     0.02     283.45      259.97      -0.887  -19.148
xnor2_1.inv_4.A     rise  9      in     -4.484   0.02     0.002    184.55      176.28      -1.195  -31.667
xnor2_1.inv_4.A     fall  9      in     -5.877   0.02     0.002    229.70      216.20      -1.559  -38.390
xnor2_1.nand3_1.A   rise  9      in     -2.097   0.02     0.002    151.66      148.48      +0.957  -8.142
xnor2_1.nand3_1.A   fall  9      in     -1.787   0.02     0.002    210.96      207.19      +0.664  -4.549
xnor2_1.nand3_1.C   rise  9      in     +2.211   0.8      0.02     472.77      483.23      -0.473  -4.527
xnor2_1.nand3_1.C   fall  9      in     -2.814   0.02     0.002    241.04      234.25      -0.556  -2.214
xnor2_1.a21oi_1.B1  rise  9      in     +2.190   0.8      0.02     503.60      514.63      -0.505  +44.252
xnor2_1.a21oi_1.B1  fall  9      in     -3.574   0.02     0.02     250.60      241.64      +0.944  +14.367
xnor2_1.a21oi_1.A2  rise  9      in     -1.654   0.02     0.002    206.86      203.44      -0.373  +2.934
xnor2_1.a21oi_1.A2  fall  9      in     -3.676   0.02     0.002    215.74      207.81      -0.570  -3.790
xnor2_1.xnor2_1.B   rise  9      in     +2.905   0.8      0.02     611.76      629.53      +3.285  +4.635
xnor2_1.xnor2_1.B   fall  9      in     -2.927   0.02     0.002    233.01      226.19      -0.863  +8.302
xnor2_1.xnor2_1.A   rise  9      in     -1.871   0.02     0.002    228.98      224.70      -0.722  +3.380
xnor2_1.xnor2_1.A   fall  9      in     -3.740   0.02     0.002    252.19      242.76      -0.614  -3.945
xnor2_1.mux2_1.A0   rise  9      in     +1.100   0.8      0.002    481.10      486.39      +0.516  -2.638
xnor2_1.mux2_1.A0   fall  9      in     -3.028   0.02     0.002    264.26      256.26      -0.647  +19.692
xnor2_1.mux2_1.S    rise  9      in     -2.799   0.02     0.002    309.90      301.23      -0.749  -1.275
xnor2_1.mux2_1.S    fall  9      in     -5.587   0.02     0.002    307.94      290.73      -0.989  -2.987
xnor2_1.buf_8.A     rise  9      in     -5.038   0.02     0.02     261.10      247.94      -0.547  -9.534
xnor2_1.buf_8.A     fall  9      in     -7.060   0.02     0.02     302.66      281.29      -0.841  -17.692
mux2_1.inv_4.A      rise  9      in     -2.685   0.02     0.02     239.05      232.63      +1.114  -33.585
mux2_1.inv_4.A      fall  9      in     -1.719   0.15     0.002    303.07      297.86      +0.843  -25.652
mux2_1.nand3_1.A    rise  9      in     +1.873   0.8      0.002    438.75      446.97      -0.507  +3.244
mux2_1.nand3_1.A    fall  9      in     +1.176   0.8      0.02     523.91      530.07      -0.614  +4.559
mux2_1.nand3_1.C    rise  9      in     +1.167   0.8      0.002    468.59      474.06      -0.414  +1.166
mux2_1.nand3_1.C    fall  9      in     +1.295   0.8      0.02     535.43      542.37      -0.597  +7.847
mux2_1.a21oi_1.B1   rise  9      in     +2.239   0.8      0.02     469.77      480.29      +0.708  +26.448
mux2_1.a21oi_1.B1   fall  9      in     +1.219   0.8      0.02     569.44      576.38      -0.616  +56.947
mux2_1.a21oi_1.A2   rise  9      in     +1.288   0.8      0.002    441.76      447.45      -0.387  +3.127
mux2_1.a21oi_1.A2   fall  9      in     -0.168   0.15     0.02     495.66      494.82      -0.564  +2.540
mux2_1.xnor2_1.B    rise  9      in     +1.183   0.8      0.02     578.89      585.74      -0.476  +22.605
mux2_1.xnor2_1.B    fall  9      in     +2.084   0.02     0.002    277.10      282.88      +1.447  +5.473
mux2_1.xnor2_1.A    rise  9      in     +0.878   0.8      0.02     593.67      598.88      -0.408  +2.647
mux2_1.xnor2_1.A    fall  9      in     +0.226   0.8      0.02     687.00      688.55      -0.742  +3.569
mux2_1.mux2_1.A0    rise  9      in     +1.565   0.8      0.002    488.95      496.60      -0.369  +17.332
mux2_1.mux2_1.A0    fall  9      in     +0.730   0.8      0.002    550.86      554.88      -0.507  -1.536
mux2_1.mux2_1.S     rise  9      in     -1.739   0.02     0.002    297.06      291.89      -0.364  -0.721
mux2_1.mux2_1.S     fall  9      in     -0.687   0.15     0.002    428.95      426.01      -0.605  -0.498
mux2_1.buf_8.A      rise  9      in     -3.243   0.02     0.02     273.45      264.58      -0.373  -10.194
mux2_1.buf_8.A      fall  9      in     -1.253   0.02     0.1      362.84      358.29      -0.752  -2.523
buf_8.inv_4.A       rise  9      in     -1.328   0.02     0.02     120.48      118.88      -0.832  -11.841
buf_8.inv_4.A       fall  9      in     +0.868   0.8      0.1      433.87      437.64      -0.771  +5.777
buf_8.nand3_1.A     rise  9      in     -0.697   0.02     0.002    153.39      152.33      -0.822  +0.901
buf_8.nand3_1.A     fall  9      in     +0.828   0.8      0.02     413.57      417.00      -0.760  +7.516
buf_8.nand3_1.C     rise  9      in     -0.752   0.02     0.002    178.14      176.80      -0.797  +0.410
buf_8.nand3_1.C     fall  9      in     +0.829   0.8      0.02     425.18      428.71      -0.754  +5.100
buf_8.a21oi_1.B1    rise  9      in     -1.087   0.02     0.002    106.53      105.37      -0.827  +26.030
buf_8.a21oi_1.B1    fall  9      in     +0.706   0.8      0.02     461.80      465.07      -0.756  +65.224
buf_8.a21oi_1.A2    rise  9      in     -0.867   0.02     0.002    149.22      147.93      -0.765  +0.662
buf_8.a21oi_1.A2    fall  9      in     +0.450   0.8      0.002    387.18      388.92      -0.729  +0.773
buf_8.xnor2_1.B     rise  9      in     -0.798   0.02     0.002    145.96      144.79      -0.721  +26.405
buf_8.xnor2_1.B     fall  9      in     +0.940   0.8      0.002    375.20      378.73      +0.690  +1.960
buf_8.xnor2_1.A     rise  9      in     -0.772   0.02     0.002    157.67      156.45      -0.689  +0.698
buf_8.xnor2_1.A     fall  9      in     +0.409   0.8      0.002    390.46      392.06      -0.675  +0.915
buf_8.mux2_1.A0     rise  9      in     -0.832   0.02     0.002    199.76      198.10      -0.714  +17.269
buf_8.mux2_1.A0     fall  9      in     +0.558   0.8      0.002    446.22      448.71      -0.636  -1.135
buf_8.mux2_1.S      rise  9      in     -0.869   0.02     0.002    208.62      206.80      -0.676  +0.471
buf_8.mux2_1.S      fall  9      in     -0.292   0.15     0.02     406.09      404.90      -0.660  +0.169
buf_8.buf_8.A       rise  9      in     -1.289   0.02     0.02     163.11      161.01      -0.614  -2.329
buf_8.buf_8.A       fall  9      in     +0.576   0.8      0.002    378.52      380.70      -0.611  +1.642
issue               rise  1      in     -6.453   0.06     0.05     342.88      320.75      -4.389  -13.535
issue               fall  1      in     -6.027   0.06     0.05     573.20      538.65      -4.864  -15.876
inv_4_x11           rise  1      in     -5.961   0.06     0.05     418.25      393.32      -5.979  -4.685
inv_4_x11           fall  1      in     -5.868   0.06     0.05     427.31      402.23      -6.351  -2.144
fanout4             rise  9      out    -11.879  0.02     0.02     127.58      112.43      +4.086  -39.898
fanout4             fall  9      out    -14.906  0.02     0.02     144.76      123.19      +3.959  -44.820
fanout4_loaded      rise  9      in     -4.736   0.8      0.002    322.41      307.15      +3.970  -33.449
fanout4_loaded      fall  9      in     -6.362   0.02     0.02     131.56      123.19      +3.952  -38.200
inside_a21oi_1_B1   rise  9      in     +5.406   0.8      0.1      411.63      433.89      +4.790  -20.418
inside_a21oi_1_B1   fall  9      in     -3.600   0.02     0.002    119.23      114.94      +3.368  -23.825
inside_mux2_1_S     rise  9      in     -1.868   0.02     0.002    278.12      272.92      +1.340  -26.859
inside_mux2_1_S     fall  9      in     -3.708   0.02     0.02     271.16      261.11      +1.023  -35.512
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is -8.285% (a21oi_1.buf_8.A, input fall, 0.02 ns, 0.02 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -14.906%. The ten worst paths are listed in the following table.

===============  ====  =====  =======  =======  ==========  ==========  =======
chain            edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
===============  ====  =====  =======  =======  ==========  ==========  =======
fanout4          fall  out    0.02     0.02     144.76      123.19      -14.906
fanout4          rise  out    0.02     0.02     127.58      112.43      -11.879
fanout4          fall  out    0.02     0.1      227.43      203.45      -10.545
fanout4          fall  out    0.8      0.02     403.85      362.83      -10.155
fanout4          fall  out    0.15     0.02     210.62      189.67      -9.946
fanout4          rise  out    0.8      0.02     391.48      355.33      -9.235
a21oi_1.buf_8.A  fall  in     0.02     0.02     283.45      259.97      -8.285
fanout4          fall  out    0.02     0.002    105.45      96.99       -8.023
a21oi_1.buf_8.A  fall  in     0.02     0.002    265.88      244.76      -7.943
a21oi_1.buf_8.A  fall  in     0.02     0.1      332.10      306.90      -7.589
===============  ====  =====  =======  =======  ==========  ==========  =======
