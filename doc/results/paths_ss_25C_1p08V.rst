.. Written by `tresk paths --corner ss_25C_1p08V --write`; do not edit.

Timed paths at ss_25C_1p08V
===========================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. A chain whose extra copies drive no load runs them below the least load of every table, so it is marked out of range, reported and gates nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ss_25C_1p08V.lib.

Runs: 194 ngspice runs, 0 made and 194 read from their records, and one OpenSTA run, 0 s of child CPU time, 1 s wall.

Made from:

- library sha256 55a84ed7147dac748366c1226c3b5e417c43abb8484868c2919f96c26e47a2dc
- cases sha256 255fded4792c9d654f707c1979333df397d8c706377c7a965edd28b4e3ec22bd
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 12541f3f5a1b1b2deb3ff7ab86e645cf402b1946a463c9f89e5d9149f4805b74

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     +4.003   0.8      0.1      365.00      379.62      -2.268  -18.710
inv_4.inv_4.A       fall  9      in     -3.938   0.02     0.02     77.12       74.08       +2.761  -23.357
inv_4.nand3_1.A     rise  9      in     +4.893   0.8      0.02     297.25      311.80      -1.000  +14.368
inv_4.nand3_1.A     fall  9      in     +3.124   0.8      0.002    242.93      250.52      -1.053  +8.913
inv_4.nand3_1.C     rise  9      in     +4.963   0.8      0.02     308.49      323.80      -0.966  +16.848
inv_4.nand3_1.C     fall  9      in     -1.852   0.02     0.002    126.58      124.24      -1.026  +3.599
inv_4.a21oi_1.B1    rise  9      in     +4.234   0.8      0.02     345.39      360.02      -0.970  +63.111
inv_4.a21oi_1.B1    fall  9      in     +4.453   0.8      0.02     275.08      287.33      +1.329  +24.036
inv_4.a21oi_1.A2    rise  9      in     +2.171   0.8      0.002    272.81      278.73      -0.902  +4.942
inv_4.a21oi_1.A2    fall  9      in     -2.052   0.02     0.002    96.92       94.93       -1.018  +7.848
inv_4.xnor2_1.B     rise  9      in     +4.845   0.8      0.002    270.65      283.77      +2.885  +10.591
inv_4.xnor2_1.B     fall  9      in     +2.607   0.8      0.02     383.65      393.65      +1.424  +22.576
inv_4.xnor2_1.A     rise  9      in     +2.161   0.8      0.002    292.71      299.03      -0.501  +5.900
inv_4.xnor2_1.A     fall  9      in     +2.132   0.8      0.02     397.91      406.40      +0.417  +7.165
inv_4.mux2_1.A0     rise  9      in     +3.254   0.8      0.002    331.51      342.29      -0.675  -1.317
inv_4.mux2_1.A0     fall  9      in     +2.851   0.8      0.002    293.57      301.94      -0.930  +22.932
inv_4.mux2_1.S      rise  9      in     +1.205   0.8      0.002    376.05      380.58      -0.583  +0.592
inv_4.mux2_1.S      fall  9      in     -1.840   0.02     0.002    159.01      156.08      -0.634  +1.238
inv_4.buf_8.A       rise  9      in     -1.508   0.02     0.002    108.17      106.54      -1.520  +7.285
inv_4.buf_8.A       fall  9      in     -3.762   0.02     0.002    104.58      100.64      -1.793  +3.650
nand3_1.inv_4.A     rise  9      in     -6.474   0.02     0.02     259.42      242.62      -1.300  -39.197
nand3_1.inv_4.A     fall  9      in     -6.679   0.02     0.02     153.03      142.80      +2.674  -39.242
nand3_1.nand3_1.A   rise  9      in     -3.512   0.02     0.002    160.15      154.53      +1.946  -12.846
nand3_1.nand3_1.A   fall  9      in     +3.386   0.8      0.02     548.73      567.31      +1.684  +6.408
nand3_1.nand3_1.C   rise  9      in     -3.246   0.02     0.002    172.83      167.22      +0.911  -8.114
nand3_1.nand3_1.C   fall  9      in     -3.215   0.02     0.002    163.73      158.47      -1.090  +3.559
nand3_1.a21oi_1.B1  rise  9      in     +3.068   0.8      0.02     545.37      562.10      +1.325  +39.039
nand3_1.a21oi_1.B1  fall  9      in     -4.423   0.02     0.002    94.62       90.43       +2.491  +14.588
nand3_1.a21oi_1.A2  rise  9      in     -3.313   0.02     0.002    218.58      211.34      +0.592  +4.279
nand3_1.a21oi_1.A2  fall  9      in     -4.135   0.02     0.002    135.66      130.05      -1.012  +6.645
nand3_1.xnor2_1.B   rise  9      in     +3.312   0.8      0.02     668.54      690.68      +4.446  +6.424
nand3_1.xnor2_1.B   fall  9      in     -3.406   0.02     0.002    145.44      140.48      +1.568  +18.712
nand3_1.xnor2_1.A   rise  9      in     -3.687   0.02     0.002    249.12      239.94      -1.078  +4.911
nand3_1.xnor2_1.A   fall  9      in     -4.086   0.02     0.002    158.87      152.37      -0.994  +5.852
nand3_1.mux2_1.A0   rise  9      in     -2.262   0.02     0.002    279.88      273.55      +1.090  -3.600
nand3_1.mux2_1.A0   fall  9      in     -3.026   0.02     0.002    185.27      179.67      +1.057  +24.736
nand3_1.mux2_1.S    rise  9      in     -4.739   0.02     0.002    335.41      319.51      -1.062  -1.453
nand3_1.mux2_1.S    fall  9      in     -4.871   0.02     0.002    211.11      200.83      -1.237  +1.221
nand3_1.buf_8.A     rise  9      in     -7.400   0.02     0.02     295.12      273.28      -0.570  -14.339
nand3_1.buf_8.A     fall  9      in     -7.555   0.02     0.002    174.48      161.30      +1.061  -12.567
a21oi_1.inv_4.A     rise  9      in     -5.352   0.02     0.002    169.57      160.49      +1.238  -35.006
a21oi_1.inv_4.A     fall  9      in     -6.807   0.02     0.02     264.61      246.59      +1.049  -45.125
a21oi_1.nand3_1.A   rise  9      in     +4.663   0.8      0.02     483.95      506.52      +1.651  +7.531
a21oi_1.nand3_1.A   fall  9      in     -2.522   0.02     0.002    196.33      191.37      +1.306  -6.091
a21oi_1.nand3_1.C   rise  9      in     +4.996   0.8      0.02     495.28      520.03      +0.728  +13.382
a21oi_1.nand3_1.C   fall  9      in     -4.127   0.02     0.002    226.26      216.92      +0.625  -2.789
a21oi_1.a21oi_1.B1  rise  9      in     +4.653   0.8      0.02     529.06      553.68      +1.219  +46.067
a21oi_1.a21oi_1.B1  fall  9      in     -4.602   0.02     0.02     230.99      220.36      +1.930  -11.201
a21oi_1.a21oi_1.A2  rise  9      in     +2.114   0.8      0.02     626.60      639.84      -0.599  +6.228
a21oi_1.a21oi_1.A2  fall  9      in     -5.254   0.02     0.002    199.80      189.30      -0.498  -4.535
a21oi_1.xnor2_1.B   rise  9      in     +4.500   0.8      0.02     644.22      673.21      +3.941  +10.770
a21oi_1.xnor2_1.B   fall  9      in     -3.891   0.02     0.002    221.78      213.15      +0.889  +8.329
a21oi_1.xnor2_1.A   rise  9      in     +1.647   0.8      0.02     671.30      682.36      -0.864  +7.056
a21oi_1.xnor2_1.A   fall  9      in     -4.945   0.02     0.002    238.94      227.13      +0.601  -4.449
a21oi_1.mux2_1.A0   rise  9      in     +3.141   0.8      0.002    511.98      528.06      +0.993  -2.675
a21oi_1.mux2_1.A0   fall  9      in     -4.239   0.02     0.002    248.54      238.01      +0.780  +19.314
a21oi_1.mux2_1.S    rise  9      in     -2.607   0.02     0.002    296.79      289.05      -0.861  +1.674
a21oi_1.mux2_1.S    fall  9      in     -6.967   0.02     0.002    294.54      274.02      -0.833  -2.636
a21oi_1.buf_8.A     rise  9      in     -4.989   0.02     0.02     244.15      231.97      -0.589  -8.759
a21oi_1.buf_8.A     fall  9      in     -8.941   0.02     0.02     294.53      268.20      -0.660  -21.196
xnor2_1.inv_4.A     rise  9      in     -5.165   0.02     0.002    184.87      175.32      +0.880  -34.983
xnor2_1.inv_4.A     fall  9      in     -6.003   0.02     0.002    240.78      226.32      -0.879  -42.392
xnor2_1.nand3_1.A   rise  9      in     +1.920   0.8      0.02     510.25      520.05      +1.019  -7.225
xnor2_1.nand3_1.A   fall  9      in     +1.510   0.8      0.02     655.44      665.34      +0.904  -5.176
xnor2_1.nand3_1.C   rise  9      in     +2.147   0.8      0.02     521.51      532.70      -0.484  +4.420
xnor2_1.nand3_1.C   fall  9      in     -2.837   0.02     0.002    243.50      236.59      -0.445  -2.528
xnor2_1.a21oi_1.B1  rise  9      in     +2.127   0.8      0.02     556.04      567.87      +0.701  +44.219
xnor2_1.a21oi_1.B1  fall  9      in     -3.011   0.02     0.02     250.04      242.51      +1.265  +6.811
xnor2_1.a21oi_1.A2  rise  9      in     -1.507   0.02     0.002    206.36      203.25      -0.463  +2.762
xnor2_1.a21oi_1.A2  fall  9      in     -3.687   0.02     0.002    217.47      209.45      -0.420  -3.696
xnor2_1.xnor2_1.B   rise  9      in     +2.597   0.8      0.02     665.62      682.90      +3.019  +5.195
xnor2_1.xnor2_1.B   fall  9      in     -2.722   0.02     0.002    238.92      232.42      -0.696  +6.614
xnor2_1.xnor2_1.A   rise  9      in     -1.550   0.02     0.002    228.02      224.49      -0.630  +3.436
xnor2_1.xnor2_1.A   fall  9      in     -3.730   0.02     0.002    256.47      246.91      -0.500  -3.634
xnor2_1.mux2_1.A0   rise  9      in     +1.253   0.8      0.002    539.45      546.21      +0.502  -2.580
xnor2_1.mux2_1.A0   fall  9      in     -2.832   0.02     0.002    266.30      258.75      -0.483  +21.046
xnor2_1.mux2_1.S    rise  9      in     -2.594   0.02     0.002    312.93      304.81      -0.587  -0.798
xnor2_1.mux2_1.S    fall  9      in     -5.891   0.02     0.002    312.76      294.33      -0.727  -2.417
xnor2_1.buf_8.A     rise  9      in     -4.914   0.02     0.02     260.26      247.47      -0.407  -8.642
xnor2_1.buf_8.A     fall  9      in     -7.522   0.02     0.02     312.61      289.10      -0.575  -20.034
mux2_1.inv_4.A      rise  9      in     -3.177   0.02     0.02     237.61      230.06      -1.504  -38.556
mux2_1.inv_4.A      fall  9      in     -2.201   0.8      0.002    536.93      525.11      -1.502  -26.646
mux2_1.nand3_1.A    rise  9      in     +0.949   0.02     0.002    216.53      218.59      -1.864  +2.451
mux2_1.nand3_1.A    fall  9      in     -1.107   0.8      0.002    503.22      497.65      -1.877  +6.298
mux2_1.nand3_1.C    rise  9      in     +0.354   0.8      0.002    511.79      513.60      -1.867  -0.720
mux2_1.nand3_1.C    fall  9      in     +1.122   0.02     0.02     322.80      326.43      -1.866  +8.634
mux2_1.a21oi_1.B1   rise  9      in     +1.376   0.8      0.02     510.81      517.84      -1.874  +18.995
mux2_1.a21oi_1.B1   fall  9      in     +1.004   0.02     0.02     361.64      365.27      -1.869  +55.895
mux2_1.a21oi_1.A2   rise  9      in     +0.424   0.8      0.02     605.21      607.77      -1.845  +3.027
mux2_1.a21oi_1.A2   fall  9      in     -0.795   0.8      0.002    559.40      554.95      -1.860  +2.455
mux2_1.xnor2_1.B    rise  9      in     +0.442   0.8      0.02     616.81      619.53      -1.800  +19.236
mux2_1.xnor2_1.B    fall  9      in     +2.263   0.02     0.002    286.47      292.95      -1.236  +5.594
mux2_1.xnor2_1.A    rise  9      in     -0.932   0.02     0.002    241.18      238.93      -1.765  +2.299
mux2_1.xnor2_1.A    fall  9      in     -0.642   0.8      0.002    581.49      577.76      -1.938  +3.577
mux2_1.mux2_1.A0    rise  9      in     +0.689   0.8      0.002    532.75      536.42      -1.799  +18.754
mux2_1.mux2_1.A0    fall  9      in     +0.662   0.02     0.002    349.24      351.55      -1.770  -1.699
mux2_1.mux2_1.S     rise  9      in     -1.994   0.02     0.002    293.28      287.43      -1.729  -0.405
mux2_1.mux2_1.S     fall  9      in     -0.919   0.8      0.002    665.29      659.18      -1.803  -0.561
mux2_1.buf_8.A      rise  9      in     -3.815   0.02     0.02     272.66      262.26      -1.654  -11.069
mux2_1.buf_8.A      fall  9      in     -1.262   0.8      0.002    591.74      584.28      -1.947  -1.721
buf_8.inv_4.A       rise  9      in     -1.517   0.02     0.02     120.05      118.23      -0.846  -13.502
buf_8.inv_4.A       fall  9      in     +0.768   0.8      0.1      492.17      495.95      -0.797  +6.028
buf_8.nand3_1.A     rise  9      in     -0.899   0.02     0.002    151.73      150.36      -0.728  +0.745
buf_8.nand3_1.A     fall  9      in     +0.812   0.8      0.02     472.03      475.86      -0.690  +8.142
buf_8.nand3_1.C     rise  9      in     -0.936   0.02     0.002    175.63      173.98      -0.725  -0.218
buf_8.nand3_1.C     fall  9      in     +0.816   0.8      0.02     483.05      486.99      -0.687  +5.546
buf_8.a21oi_1.B1    rise  9      in     -1.190   0.02     0.002    106.43      105.16      -0.731  +20.208
buf_8.a21oi_1.B1    fall  9      in     +0.660   0.8      0.02     522.82      526.27      -0.684  +62.625
buf_8.a21oi_1.A2    rise  9      in     -0.979   0.02     0.002    146.31      144.88      -0.701  +0.557
buf_8.a21oi_1.A2    fall  9      in     +0.508   0.8      0.002    447.54      449.81      -0.680  +0.719
buf_8.xnor2_1.B     rise  9      in     -0.925   0.02     0.002    145.11      143.77      -0.662  +22.643
buf_8.xnor2_1.B     fall  9      in     +0.831   0.8      0.002    434.94      438.55      +0.596  +1.642
buf_8.xnor2_1.A     rise  9      in     -0.887   0.02     0.002    155.53      154.15      -0.655  +0.533
buf_8.xnor2_1.A     fall  9      in     +0.447   0.8      0.002    450.44      452.45      -0.641  +0.809
buf_8.mux2_1.A0     rise  9      in     -0.902   0.02     0.002    197.67      195.88      -0.639  +19.226
buf_8.mux2_1.A0     fall  9      in     +0.507   0.8      0.002    512.13      514.73      -0.594  -1.269
buf_8.mux2_1.S      rise  9      in     -0.951   0.02     0.002    206.40      204.44      -0.646  +0.309
buf_8.mux2_1.S      fall  9      in     -0.258   0.15     0.02     418.82      417.74      -0.634  -0.182
buf_8.buf_8.A       rise  9      in     -1.459   0.02     0.002    149.08      146.90      -0.579  -1.993
buf_8.buf_8.A       fall  9      in     +0.607   0.8      0.002    439.45      442.12      -0.567  +1.636
issue               rise  1      in     -7.171   0.06     0.05     351.54      326.33      -5.508  -14.925
issue               fall  1      in     -7.047   0.06     0.05     577.79      537.07      -5.712  -15.703
inv_4_x11           rise  1      in     -6.897   0.06     0.05     422.08      392.97      -7.008  -5.359
inv_4_x11           fall  1      in     -6.760   0.06     0.05     434.34      404.98      -7.369  -2.123
fanout4             rise  9      out    -12.142  0.02     0.02     126.63      111.25      +3.963  -40.201
fanout4             fall  9      out    -16.040  0.02     0.02     148.81      124.94      +4.460  -49.566
fanout4_loaded      rise  9      in     -5.369   0.02     0.002    90.30       85.45       +3.542  -33.375
fanout4_loaded      fall  9      in     -7.148   0.02     0.02     134.56      124.94      +4.082  -42.784
inside_a21oi_1_B1   rise  9      in     +5.769   0.8      0.1      451.99      478.06      +5.154  -25.870
inside_a21oi_1_B1   fall  9      in     -4.699   0.02     0.002    120.44      114.78      +3.494  -27.157
inside_mux2_1_S     rise  9      in     -2.263   0.02     0.002    284.33      277.90      +1.588  -28.755
inside_mux2_1_S     fall  9      in     -4.240   0.02     0.02     270.55      259.08      -1.350  -40.093
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is -8.941% (a21oi_1.buf_8.A, input fall, 0.02 ns, 0.02 pF), and 0 of 1138 paths in range miss the bound; 18 paths lie out of range, the worst at -16.040%. The ten worst paths are listed in the following table.

===============  ====  =====  =======  =======  ==========  ==========  =======
chain            edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
===============  ====  =====  =======  =======  ==========  ==========  =======
fanout4          fall  out    0.02     0.02     148.81      124.94      -16.040
fanout4          rise  out    0.02     0.02     126.63      111.25      -12.142
fanout4          fall  out    0.02     0.1      226.98      201.07      -11.415
fanout4          fall  out    0.15     0.02     223.43      200.74      -10.155
fanout4          fall  out    0.02     0.002    110.26      100.11      -9.204
a21oi_1.buf_8.A  fall  in     0.02     0.02     294.53      268.20      -8.941
fanout4          fall  out    0.8      0.02     462.10      421.15      -8.863
a21oi_1.buf_8.A  fall  in     0.02     0.002    277.91      253.79      -8.679
a21oi_1.buf_8.A  fall  in     0.02     0.1      341.97      314.39      -8.065
fanout4          rise  out    0.8      0.02     441.13      406.98      -7.742
===============  ====  =====  =======  =======  ==========  ==========  =======
