.. Written by `tresk paths --corner tt_25C_1p20V --write`; do not edit.

Timed paths at tt_25C_1p20V
===========================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_tt_25C_1p20V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 0 s of child CPU time and 2 s wall.

Made from:

- library sha256 4b4e1e85027a72288385f002dac989d717a47c33202e7036a13a354763965197
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%    slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     +5.811  0.8      0.1      223.08      236.04      +4.965   -21.615
inv_4.inv_4.A       fall  9      in     +6.156  0.8      0.1      207.30      220.07      +7.908   -26.152
inv_4.nand3_1.A     rise  9      in     +4.748  0.8      0.02     176.36      184.74      -1.359   +5.815
inv_4.nand3_1.A     fall  9      in     +3.112  0.8      0.02     241.56      249.07      -1.251   +6.766
inv_4.nand3_1.C     rise  9      in     +4.596  0.8      0.02     184.20      192.67      -1.828   +11.188
inv_4.nand3_1.C     fall  9      in     +1.871  0.15     0.002    106.28      108.27      +2.373   +3.920
inv_4.a21oi_1.B1    rise  9      in     +3.912  0.8      0.02     204.72      212.73      -2.232   +68.680
inv_4.a21oi_1.B1    fall  9      in     +5.029  0.8      0.02     154.55      162.32      +2.404   +27.491
inv_4.a21oi_1.A2    rise  9      in     +2.161  0.15     0.002    102.92      105.15      -0.616   +5.436
inv_4.a21oi_1.A2    fall  9      in     +2.455  0.8      0.02     212.51      217.73      +2.475   +6.580
inv_4.xnor2_1.B     rise  9      in     +4.105  0.8      0.02     264.47      275.32      +2.204   +9.717
inv_4.xnor2_1.B     fall  9      in     +2.392  0.8      0.02     220.49      225.76      +2.097   +28.823
inv_4.xnor2_1.A     rise  9      in     +2.422  0.15     0.002    108.73      111.36      +1.291   +6.825
inv_4.xnor2_1.A     fall  9      in     +2.952  0.8      0.02     230.57      237.37      +3.725   +6.896
inv_4.mux2_1.A0     rise  9      in     +2.571  0.8      0.002    191.37      196.29      -1.229   +1.818
inv_4.mux2_1.A0     fall  9      in     +3.184  0.8      0.002    164.13      169.36      +2.501   +20.795
inv_4.mux2_1.S      rise  9      in     +1.634  0.15     0.002    158.52      161.11      +2.812   +1.443
inv_4.mux2_1.S      fall  9      in     +2.104  0.15     0.002    131.81      134.59      +5.589   +2.095
inv_4.buf_8.A       rise  9      in     +3.834  0.15     0.002    105.51      109.55      +3.660   +6.891
inv_4.buf_8.A       fall  9      in     +3.623  0.15     0.002    102.94      106.67      +6.374   -2.875
nand3_1.inv_4.A     rise  9      in     -3.744  0.8      0.002    338.91      326.23      +6.640   -40.373
nand3_1.inv_4.A     fall  9      in     -3.152  0.8      0.002    263.00      254.71      +8.447   -37.826
nand3_1.nand3_1.A   rise  9      in     -3.744  0.02     0.002    100.20      96.45       +2.474   -13.543
nand3_1.nand3_1.A   fall  9      in     +3.884  0.8      0.02     326.96      339.65      +1.406   +2.980
nand3_1.nand3_1.C   rise  9      in     -4.472  0.02     0.002    109.48      104.58      -1.231   -9.378
nand3_1.nand3_1.C   fall  9      in     +1.789  0.8      0.02     345.71      351.90      +4.110   +2.858
nand3_1.a21oi_1.B1  rise  9      in     -4.132  0.02     0.002    103.47      99.19       -2.000   +39.474
nand3_1.a21oi_1.B1  fall  9      in     +4.936  0.8      0.1      424.13      445.07      +4.723   +16.431
nand3_1.a21oi_1.A2  rise  9      in     -2.662  0.02     0.002    136.55      132.92      +2.467   +2.943
nand3_1.a21oi_1.A2  fall  9      in     +2.664  0.8      0.02     302.20      310.25      +4.167   +4.815
nand3_1.xnor2_1.B   rise  9      in     +3.400  0.8      0.02     430.75      445.39      +4.347   -4.383
nand3_1.xnor2_1.B   fall  9      in     -2.380  0.02     0.002    93.03       90.82       +2.673   +23.454
nand3_1.xnor2_1.A   rise  9      in     -1.994  0.02     0.002    155.86      152.75      +2.816   -3.229
nand3_1.xnor2_1.A   fall  9      in     +2.251  0.8      0.02     339.85      347.51      +5.151   +4.355
nand3_1.mux2_1.A0   rise  9      in     -2.762  0.02     0.002    172.30      167.54      -1.156   -2.847
nand3_1.mux2_1.A0   fall  9      in     +2.089  0.8      0.002    250.62      255.85      +4.385   +24.291
nand3_1.mux2_1.S    rise  9      in     -2.172  0.02     0.002    207.32      202.82      +5.663   -1.995
nand3_1.mux2_1.S    fall  9      in     -1.517  0.02     0.002    134.42      132.38      +7.702   -0.872
nand3_1.buf_8.A     rise  9      in     -2.571  0.02     0.1      214.70      209.18      +7.727   -12.795
nand3_1.buf_8.A     fall  9      in     -1.789  0.02     0.02     122.44      120.25      +10.409  -10.204
a21oi_1.inv_4.A     rise  9      in     -3.215  0.8      0.002    318.42      308.18      +5.654   -35.917
a21oi_1.inv_4.A     fall  9      in     -2.383  0.8      0.002    311.80      304.37      +7.817   -40.428
a21oi_1.nand3_1.A   rise  9      in     +4.413  0.8      0.02     313.43      327.27      +1.808   +9.421
a21oi_1.nand3_1.A   fall  9      in     -2.793  0.02     0.002    123.97      120.51      +1.783   -6.129
a21oi_1.nand3_1.C   rise  9      in     +4.438  0.8      0.02     321.33      335.59      -1.117   +9.726
a21oi_1.nand3_1.C   fall  9      in     -1.668  0.02     0.002    141.26      138.91      +4.821   -2.929
a21oi_1.a21oi_1.B1  rise  9      in     +4.133  0.8      0.02     339.21      353.23      -1.716   +48.038
a21oi_1.a21oi_1.B1  fall  9      in     -3.281  0.02     0.02     147.04      142.21      +4.912   +6.738
a21oi_1.a21oi_1.A2  rise  9      in     +2.291  0.8      0.02     398.14      407.26      +1.808   +7.947
a21oi_1.a21oi_1.A2  fall  9      in     -2.248  0.02     0.002    126.12      123.28      +4.858   -4.568
a21oi_1.xnor2_1.B   rise  9      in     +4.900  0.8      0.02     415.19      435.54      +3.546   +9.072
a21oi_1.xnor2_1.B   fall  9      in     -2.780  0.02     0.002    138.02      134.18      +2.659   +10.868
a21oi_1.xnor2_1.A   rise  9      in     +1.912  0.8      0.02     432.41      440.68      +2.267   +7.552
a21oi_1.xnor2_1.A   fall  9      in     -1.474  0.02     0.02     229.59      226.20      +5.526   -5.132
a21oi_1.mux2_1.A0   rise  9      in     +1.961  0.8      0.002    323.61      329.96      -1.028   +4.668
a21oi_1.mux2_1.A0   fall  9      in     -2.322  0.02     0.002    156.77      153.13      +4.911   +19.368
a21oi_1.mux2_1.S    rise  9      in     -1.213  0.02     0.02     240.75      237.83      +4.629   +2.326
a21oi_1.mux2_1.S    fall  9      in     -2.161  0.02     0.002    183.98      180.01      +8.228   -2.879
a21oi_1.buf_8.A     rise  9      in     -1.045  0.02     0.1      185.78      183.84      +6.641   -8.235
a21oi_1.buf_8.A     fall  9      in     -1.888  0.02     0.1      216.92      212.83      +10.297  -16.863
xnor2_1.inv_4.A     rise  9      in     -2.189  0.8      0.002    311.76      304.93      +4.858   -31.737
xnor2_1.inv_4.A     fall  9      in     -2.249  0.8      0.002    331.67      324.21      +7.038   -37.943
xnor2_1.nand3_1.A   rise  9      in     +2.565  0.8      0.02     317.03      325.16      +1.160   -8.068
xnor2_1.nand3_1.A   fall  9      in     +2.377  0.8      0.02     395.23      404.62      +1.137   -4.992
xnor2_1.nand3_1.C   rise  9      in     +2.476  0.8      0.02     325.08      333.13      -1.184   +5.010
xnor2_1.nand3_1.C   fall  9      in     +1.336  0.8      0.02     411.03      416.52      +3.830   -2.650
xnor2_1.a21oi_1.B1  rise  9      in     -2.367  0.02     0.002    99.69       97.34       -1.601   +46.264
xnor2_1.a21oi_1.B1  fall  9      in     +3.038  0.8      0.1      495.52      510.58      +3.565   +15.996
xnor2_1.a21oi_1.A2  rise  9      in     +1.375  0.8      0.02     400.58      406.09      +1.164   +3.875
xnor2_1.a21oi_1.A2  fall  9      in     +1.823  0.8      0.02     368.39      375.11      +3.898   -3.707
xnor2_1.xnor2_1.B   rise  9      in     +3.174  0.8      0.02     416.13      429.34      +2.712   +5.159
xnor2_1.xnor2_1.B   fall  9      in     -1.920  0.02     0.002    149.53      146.66      +1.905   +8.570
xnor2_1.xnor2_1.A   rise  9      in     -1.238  0.02     0.002    145.51      143.70      +1.644   +4.635
xnor2_1.xnor2_1.A   fall  9      in     +1.595  0.8      0.02     408.17      414.68      +4.653   -4.407
xnor2_1.mux2_1.A0   rise  9      in     -1.625  0.02     0.02     229.55      225.82      -0.868   -2.211
xnor2_1.mux2_1.A0   fall  9      in     +1.508  0.8      0.002    315.85      320.61      +3.800   +21.965
xnor2_1.mux2_1.S    rise  9      in     -1.330  0.02     0.02     249.95      246.62      +3.658   +1.205
xnor2_1.mux2_1.S    fall  9      in     -1.687  0.02     0.002    196.31      192.99      +6.850   -2.670
xnor2_1.buf_8.A     rise  9      in     -1.196  0.02     0.1      194.96      192.63      +5.577   -8.311
xnor2_1.buf_8.A     fall  9      in     -1.552  0.02     0.1      229.30      225.74      +9.001   -15.298
mux2_1.inv_4.A      rise  9      in     +1.977  0.8      0.1      375.23      382.65      +4.390   -32.311
mux2_1.inv_4.A      fall  9      in     +2.030  0.8      0.1      417.15      425.62      +2.627   -23.760
mux2_1.nand3_1.A    rise  9      in     +1.790  0.8      0.02     413.77      421.17      +0.734   +4.866
mux2_1.nand3_1.A    fall  9      in     +1.337  0.8      0.02     365.27      370.15      -0.790   +3.476
mux2_1.nand3_1.C    rise  9      in     +1.596  0.8      0.002    322.00      327.14      +2.092   +1.942
mux2_1.nand3_1.C    fall  9      in     +1.253  0.8      0.02     372.85      377.52      -1.121   +7.733
mux2_1.a21oi_1.B1   rise  9      in     +2.831  0.8      0.02     323.92      333.09      +2.219   +32.817
mux2_1.a21oi_1.B1   fall  9      in     +1.094  0.8      0.02     393.75      398.06      -1.389   +58.101
mux2_1.a21oi_1.A2   rise  9      in     +1.825  0.8      0.02     383.17      390.16      +2.138   +4.586
mux2_1.a21oi_1.A2   fall  9      in     +0.343  0.8      0.02     453.50      455.05      +0.576   +3.423
mux2_1.xnor2_1.B    rise  9      in     +1.463  0.8      0.02     391.10      396.82      +1.276   +24.569
mux2_1.xnor2_1.B    fall  9      in     +1.688  0.02     0.002    177.59      180.59      +1.363   +6.577
mux2_1.xnor2_1.A    rise  9      in     +1.612  0.8      0.02     400.47      406.92      +2.377   +3.405
mux2_1.xnor2_1.A    fall  9      in     +0.512  0.8      0.02     469.84      472.25      +0.559   +4.128
mux2_1.mux2_1.A0    rise  9      in     +2.173  0.8      0.002    335.70      343.00      +2.109   +17.021
mux2_1.mux2_1.A0    fall  9      in     +0.650  0.8      0.002    380.83      383.31      -0.728   -1.405
mux2_1.mux2_1.S     rise  9      in     +1.387  0.8      0.002    355.94      360.87      +3.615   +0.557
mux2_1.mux2_1.S     fall  9      in     +0.390  0.8      0.002    413.44      415.05      +1.738   +0.515
mux2_1.buf_8.A      rise  9      in     +1.666  0.8      0.002    335.86      341.46      +4.922   -8.874
mux2_1.buf_8.A      fall  9      in     +0.757  0.02     0.002    195.67      197.15      +2.310   -2.019
buf_8.inv_4.A       rise  9      in     -0.938  0.15     0.002    116.24      115.15      +1.575   -12.657
buf_8.inv_4.A       fall  9      in     +1.135  0.8      0.1      302.50      305.93      +0.897   -7.692
buf_8.nand3_1.A     rise  9      in     -0.940  0.02     0.002    98.09       97.17       -1.056   +1.845
buf_8.nand3_1.A     fall  9      in     +0.871  0.8      0.02     288.45      290.96      -1.090   +8.986
buf_8.nand3_1.C     rise  9      in     -0.582  0.02     0.002    113.07      112.41      -0.780   -0.296
buf_8.nand3_1.C     fall  9      in     +0.862  0.8      0.02     296.06      298.61      -1.149   +7.538
buf_8.a21oi_1.B1    rise  9      in     -0.849  0.15     0.002    119.00      117.99      -0.871   +29.899
buf_8.a21oi_1.B1    fall  9      in     +0.746  0.8      0.02     318.71      321.09      -1.192   +67.571
buf_8.a21oi_1.A2    rise  9      in     -0.702  0.15     0.002    144.83      143.81      -0.726   +1.645
buf_8.a21oi_1.A2    fall  9      in     +0.314  0.8      0.002    271.09      271.94      -0.991   +1.473
buf_8.xnor2_1.B     rise  9      in     -0.756  0.02     0.002    94.06       93.35       -0.893   +29.095
buf_8.xnor2_1.B     fall  9      in     +0.818  0.8      0.002    263.30      265.45      -0.840   +3.396
buf_8.xnor2_1.A     rise  9      in     -0.552  0.15     0.002    150.58      149.75      +0.616   +1.314
buf_8.xnor2_1.A     fall  9      in     +0.306  0.8      0.002    273.19      274.03      -0.893   +1.839
buf_8.mux2_1.A0     rise  9      in     -0.765  0.02     0.002    127.30      126.32      -0.694   +15.704
buf_8.mux2_1.A0     fall  9      in     -0.814  0.02     0.02     218.35      216.57      -1.006   -1.052
buf_8.mux2_1.S      rise  9      in     -0.541  0.15     0.002    181.91      180.92      +1.020   +0.646
buf_8.mux2_1.S      fall  9      in     -0.479  0.15     0.02     271.60      270.29      -0.672   +0.296
buf_8.buf_8.A       rise  9      in     -0.663  0.02     0.02     106.63      105.92      +1.421   -1.671
buf_8.buf_8.A       fall  9      in     +0.779  0.8      0.002    267.55      269.63      +0.902   +2.731
issue               rise  1      in     -2.003  0.06     0.05     223.96      219.47      +7.156   -13.262
issue               fall  1      in     -2.438  0.06     0.05     361.07      352.27      +4.381   -14.209
inv_4_x11           rise  1      in     -1.145  0.06     0.05     272.96      269.83      +5.626   -4.797
inv_4_x11           fall  1      in     -1.047  0.06     0.05     280.57      277.63      +5.957   -2.128
fanout4             rise  9      out    -7.977  0.8      0.02     288.74      265.71      +7.537   -43.063
fanout4             fall  9      out    -9.585  0.02     0.02     97.75       88.38       +10.634  -47.206
fanout4_loaded      rise  6      in     +4.232  0.8      0.1      332.35      346.41      +7.087   -14.030
fanout4_loaded      rise  3      out    -2.868  0.8      0.002    237.53      230.72      +7.548   -37.067
fanout4_loaded      fall  6      in     +4.022  0.8      0.1      331.81      345.15      +10.357  -20.819
fanout4_loaded      fall  3      out    -2.636  0.8      0.002    244.66      238.21      +10.742  -41.377
inside_a21oi_1_B1   rise  9      in     +7.733  0.8      0.1      273.71      294.87      +8.295   -18.727
inside_a21oi_1_B1   fall  9      in     +5.064  0.8      0.1      230.46      242.13      +6.875   -20.274
inside_mux2_1_S     rise  9      in     +1.937  0.8      0.1      349.21      355.97      +3.256   -24.484
inside_mux2_1_S     fall  9      in     +1.822  0.8      0.002    238.96      243.31      +5.589   -33.661
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is +7.733% (inside_a21oi_1_B1, input rise, 0.8 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -9.585%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  ======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  ======
fanout4            fall  out    0.02     0.02     97.75       88.38       -9.585
fanout4            fall  out    0.8      0.02     296.12      271.80      -8.213
fanout4            rise  out    0.8      0.02     288.74      265.71      -7.977
inside_a21oi_1_B1  rise  in     0.8      0.1      273.71      294.87      +7.733
fanout4            rise  out    0.02     0.02     84.15       77.78       -7.567
fanout4            fall  out    0.02     0.1      148.81      137.77      -7.423
inside_a21oi_1_B1  rise  in     0.15     0.1      218.80      234.93      +7.373
inside_a21oi_1_B1  rise  in     0.02     0.1      192.42      205.61      +6.854
inside_a21oi_1_B1  rise  in     0.8      0.02     216.83      231.68      +6.847
inside_a21oi_1_B1  rise  in     0.15     0.02     162.01      172.71      +6.605
=================  ====  =====  =======  =======  ==========  ==========  ======
