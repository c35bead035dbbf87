.. Written by `tresk paths --corner ff_m40C_1p32V --write`; do not edit.

Timed paths at ff_m40C_1p32V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ff_m40C_1p32V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 1 s of child CPU time and 2 s wall.

Made from:

- library sha256 5e344bf5e5faca791b05d1839a25ca9af488a2f72768e5cc902d9e50c856bc9f
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  ======  =======  =======  ==========  ==========  ======  =========
chain               edge  paths  range  end%    slew_ns  load_pf  ngspice_ps  opensta_ps  stage%  out_slew%
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  ======  =========
inv_4.inv_4.A       rise  9      in     +4.597  0.8      0.1      158.22      165.49      +4.629  -25.926
inv_4.inv_4.A       fall  9      in     +4.704  0.8      0.1      141.74      148.40      +6.897  -29.446
inv_4.nand3_1.A     rise  9      in     +3.910  0.8      0.02     123.72      128.56      -1.604  +7.071
inv_4.nand3_1.A     fall  9      in     +2.597  0.8      0.02     164.74      169.02      -1.695  +4.609
inv_4.nand3_1.C     rise  9      in     +3.798  0.8      0.02     128.99      133.89      -1.899  +7.152
inv_4.nand3_1.C     fall  9      in     +1.628  0.15     0.002    72.54       73.72       +2.363  +3.131
inv_4.a21oi_1.B1    rise  9      in     +3.369  0.8      0.02     141.15      145.91      -2.473  +72.146
inv_4.a21oi_1.B1    fall  9      in     +3.998  0.8      0.02     103.56      107.70      +2.051  +34.076
inv_4.a21oi_1.A2    rise  9      in     +1.922  0.15     0.002    69.67       71.00       -1.061  +5.319
inv_4.a21oi_1.A2    fall  9      in     +1.890  0.15     0.002    61.70       62.87       +2.317  +4.804
inv_4.xnor2_1.B     rise  9      in     +4.217  0.15     0.002    67.13       69.96       +2.486  +7.324
inv_4.xnor2_1.B     fall  9      in     +1.677  0.15     0.002    62.76       63.81       +1.596  +31.983
inv_4.xnor2_1.A     rise  9      in     +2.405  0.15     0.002    74.15       75.94       +1.885  +6.293
inv_4.xnor2_1.A     fall  9      in     +2.711  0.15     0.002    69.21       71.09       +4.196  +5.218
inv_4.mux2_1.A0     rise  9      in     +1.987  0.15     0.002    92.84       94.68       -1.539  +1.984
inv_4.mux2_1.A0     fall  9      in     +2.481  0.15     0.002    81.63       83.65       +2.158  +19.422
inv_4.mux2_1.S      rise  9      in     +1.796  0.15     0.002    106.04      107.95      +3.531  +1.939
inv_4.mux2_1.S      fall  9      in     +2.230  0.15     0.002    89.93       91.94       +5.934  +1.582
inv_4.buf_8.A       rise  9      in     +4.033  0.15     0.002    74.88       77.90       +4.027  +4.647
inv_4.buf_8.A       fall  9      in     +3.620  0.15     0.002    71.79       74.39       +6.076  -3.425
nand3_1.inv_4.A     rise  9      in     -3.903  0.8      0.002    263.80      253.50      +8.100  -45.264
nand3_1.inv_4.A     fall  9      in     -4.207  0.8      0.002    178.50      170.99      +8.004  -42.472
nand3_1.nand3_1.A   rise  9      in     -3.529  0.02     0.02     107.40      103.61      +2.776  -14.791
nand3_1.nand3_1.A   fall  9      in     +3.691  0.8      0.02     215.63      223.59      -1.468  +3.469
nand3_1.nand3_1.C   rise  9      in     -4.226  0.02     0.002    75.45       72.26       -1.543  -10.767
nand3_1.nand3_1.C   fall  9      in     +1.092  0.8      0.02     225.66      228.13      +4.034  +1.774
nand3_1.a21oi_1.B1  rise  9      in     -3.571  0.02     0.002    71.15       68.61       -2.352  +37.930
nand3_1.a21oi_1.B1  fall  9      in     +5.349  0.8      0.1      279.73      294.70      +4.257  +20.590
nand3_1.a21oi_1.A2  rise  9      in     -2.162  0.02     0.002    92.12       90.12       +2.815  -3.922
nand3_1.a21oi_1.A2  fall  9      in     +1.821  0.8      0.02     196.98      200.57      +3.974  +4.175
nand3_1.xnor2_1.B   rise  9      in     +2.943  0.8      0.02     313.05      322.26      +5.319  -5.167
nand3_1.xnor2_1.B   fall  9      in     -3.301  0.8      0.002    154.95      149.83      +2.515  +26.583
nand3_1.xnor2_1.A   rise  9      in     -1.690  0.8      0.002    250.77      246.53      +3.805  +3.846
nand3_1.xnor2_1.A   fall  9      in     +1.537  0.8      0.1      450.06      456.98      +4.834  +4.941
nand3_1.mux2_1.A0   rise  9      in     -2.931  0.02     0.02     156.64      152.05      -1.542  -3.707
nand3_1.mux2_1.A0   fall  9      in     +1.614  0.15     0.002    111.79      113.60      +3.854  +21.887
nand3_1.mux2_1.S    rise  9      in     -2.072  0.8      0.002    288.00      282.03      +6.668  -2.523
nand3_1.mux2_1.S    fall  9      in     -1.866  0.8      0.002    192.91      189.31      +7.237  -1.113
nand3_1.buf_8.A     rise  9      in     -1.823  0.02     0.1      148.98      146.26      +8.772  -12.933
nand3_1.buf_8.A     fall  9      in     +1.640  0.15     0.002    118.97      120.92      +9.071  -8.842
a21oi_1.inv_4.A     rise  9      in     -3.665  0.8      0.002    241.74      232.88      +6.793  -41.122
a21oi_1.inv_4.A     fall  9      in     -3.095  0.8      0.002    211.66      205.10      +8.500  -43.492
a21oi_1.nand3_1.A   rise  9      in     +5.055  0.8      0.1      370.88      389.63      +1.571  +11.167
a21oi_1.nand3_1.A   fall  9      in     -2.869  0.02     0.002    82.93       80.55       +1.054  -5.521
a21oi_1.nand3_1.C   rise  9      in     +4.686  0.8      0.1      376.39      394.03      -1.464  +11.405
a21oi_1.nand3_1.C   fall  9      in     -1.311  0.02     0.002    94.01       92.78       +4.219  -3.056
a21oi_1.a21oi_1.B1  rise  9      in     +3.702  0.8      0.02     244.38      253.43      -2.150  +45.199
a21oi_1.a21oi_1.B1  fall  9      in     -3.179  0.02     0.02     97.40       94.31       +4.043  +8.316
a21oi_1.a21oi_1.A2  rise  9      in     +1.964  0.8      0.02     279.45      284.94      +1.597  +6.262
a21oi_1.a21oi_1.A2  fall  9      in     -2.030  0.02     0.002    83.89       82.19       +4.157  -4.492
a21oi_1.xnor2_1.B   rise  9      in     +4.691  0.8      0.02     295.42      309.28      +3.876  +7.100
a21oi_1.xnor2_1.B   fall  9      in     -3.093  0.8      0.002    183.49      177.82      +2.585  +13.918
a21oi_1.xnor2_1.A   rise  9      in     +1.409  0.8      0.02     306.06      310.37      +2.717  +5.665
a21oi_1.xnor2_1.A   fall  9      in     -1.451  0.02     0.02     153.61      151.38      +5.488  -4.398
a21oi_1.mux2_1.A0   rise  9      in     -1.731  0.02     0.02     147.72      145.16      -1.424  +5.591
a21oi_1.mux2_1.A0   fall  9      in     -2.271  0.02     0.002    104.55      102.18      +3.976  +17.581
a21oi_1.mux2_1.S    rise  9      in     -1.174  0.02     0.02     161.92      160.02      +5.030  +1.526
a21oi_1.mux2_1.S    fall  9      in     -2.040  0.8      0.002    222.34      217.81      +7.838  -3.345
a21oi_1.buf_8.A     rise  9      in     +1.474  0.15     0.002    150.25      152.46      +7.278  -8.144
a21oi_1.buf_8.A     fall  9      in     -1.925  0.02     0.1      143.37      140.61      +9.775  -14.326
xnor2_1.inv_4.A     rise  9      in     -3.059  0.8      0.002    223.60      216.76      +5.907  -37.487
xnor2_1.inv_4.A     fall  9      in     -3.303  0.8      0.002    228.58      221.03      +7.600  -41.086
xnor2_1.nand3_1.A   rise  9      in     +3.452  0.8      0.1      362.29      374.79      +1.306  -9.941
xnor2_1.nand3_1.A   fall  9      in     +2.588  0.8      0.02     268.42      275.37      -0.832  -4.227
xnor2_1.nand3_1.C   rise  9      in     +3.144  0.8      0.1      367.74      379.30      -1.150  +6.760
xnor2_1.nand3_1.C   fall  9      in     -1.084  0.02     0.002    101.40      100.31      +3.336  -2.265
xnor2_1.a21oi_1.B1  rise  9      in     +2.293  0.8      0.1      449.44      459.75      -1.831  +44.522
xnor2_1.a21oi_1.B1  fall  9      in     +3.780  0.8      0.1      334.05      346.68      +2.834  +15.293
xnor2_1.a21oi_1.A2  rise  9      in     +1.270  0.8      0.02     269.23      272.65      +1.307  +3.353
xnor2_1.a21oi_1.A2  fall  9      in     +1.542  0.8      0.02     248.08      251.90      +3.259  -3.778
xnor2_1.xnor2_1.B   rise  9      in     +3.492  0.8      0.02     284.04      293.96      +3.258  +6.470
xnor2_1.xnor2_1.B   fall  9      in     -2.387  0.02     0.002    97.95       95.61       +1.831  +10.950
xnor2_1.xnor2_1.A   rise  9      in     -1.090  0.02     0.002    98.82       97.74       +2.226  +3.643
xnor2_1.xnor2_1.A   fall  9      in     +1.275  0.8      0.1      502.26      508.66      +4.501  -3.709
xnor2_1.mux2_1.A0   rise  9      in     -1.851  0.02     0.02     153.19      150.35      -1.147  +2.904
xnor2_1.mux2_1.A0   fall  9      in     -1.695  0.02     0.002    112.50      110.59      +3.029  +20.784
xnor2_1.mux2_1.S    rise  9      in     -1.321  0.02     0.02     167.32      165.10      +4.231  -1.162
xnor2_1.mux2_1.S    fall  9      in     -1.712  0.02     0.002    129.14      126.93      +6.426  -2.702
xnor2_1.buf_8.A     rise  9      in     -1.643  0.02     0.1      135.14      132.92      +6.264  -8.250
xnor2_1.buf_8.A     fall  9      in     -1.466  0.02     0.1      151.38      149.16      +8.436  -12.833
mux2_1.inv_4.A      rise  9      in     +2.004  0.8      0.1      267.46      272.82      +4.263  -31.049
mux2_1.inv_4.A      fall  9      in     +1.576  0.8      0.1      290.89      295.47      +2.759  -25.632
mux2_1.nand3_1.A    rise  9      in     +1.582  0.8      0.02     293.31      297.95      -1.020  +5.624
mux2_1.nand3_1.A    fall  9      in     +1.175  0.8      0.02     254.04      257.02      -0.910  +3.005
mux2_1.nand3_1.C    rise  9      in     +0.880  0.8      0.002    229.30      231.32      +1.796  +2.638
mux2_1.nand3_1.C    fall  9      in     +1.113  0.8      0.02     258.86      261.75      -1.237  +6.793
mux2_1.a21oi_1.B1   rise  9      in     +2.378  0.8      0.02     230.65      236.13      +1.770  +33.936
mux2_1.a21oi_1.B1   fall  9      in     +1.177  0.8      0.02     271.50      274.69      -1.505  +59.804
mux2_1.a21oi_1.A2   rise  9      in     +1.322  0.8      0.02     271.80      275.40      +1.762  +4.543
mux2_1.a21oi_1.A2   fall  9      in     +0.362  0.8      0.02     308.56      309.68      +0.761  +3.960
mux2_1.xnor2_1.B    rise  9      in     +1.007  0.8      0.02     277.31      280.10      +1.289  +27.467
mux2_1.xnor2_1.B    fall  9      in     +1.854  0.02     0.002    115.73      117.88      +1.935  +6.552
mux2_1.xnor2_1.A    rise  9      in     +1.194  0.8      0.02     284.17      287.56      +2.338  +4.563
mux2_1.xnor2_1.A    fall  9      in     +0.498  0.02     0.002    123.68      124.30      +1.085  +4.641
mux2_1.mux2_1.A0    rise  9      in     +1.647  0.8      0.002    238.51      242.44      +1.667  +16.603
mux2_1.mux2_1.A0    fall  9      in     +0.526  0.8      0.002    263.74      265.13      -0.945  -1.408
mux2_1.mux2_1.S     rise  9      in     +0.865  0.8      0.002    252.70      254.88      +3.427  -0.956
mux2_1.mux2_1.S     fall  9      in     +0.428  0.02     0.002    155.57      156.24      +2.297  +0.842
mux2_1.buf_8.A      rise  9      in     +1.045  0.8      0.002    240.69      243.21      +4.285  -7.514
mux2_1.buf_8.A      fall  9      in     +0.541  0.02     0.002    129.45      130.15      +2.601  -2.464
buf_8.inv_4.A       rise  9      in     -1.069  0.15     0.002    86.28       85.36       +1.108  -13.314
buf_8.inv_4.A       fall  9      in     +1.191  0.8      0.1      205.71      208.16      -0.789  -10.207
buf_8.nand3_1.A     rise  9      in     -0.895  0.02     0.002    69.42       68.80       -1.209  +2.605
buf_8.nand3_1.A     fall  9      in     +0.924  0.8      0.02     196.32      198.14      -1.201  +5.945
buf_8.nand3_1.C     rise  9      in     -0.685  0.02     0.002    79.70       79.15       -0.948  +0.820
buf_8.nand3_1.C     fall  9      in     +0.882  0.8      0.02     201.21      202.98      -1.262  +7.107
buf_8.a21oi_1.B1    rise  9      in     -1.157  0.02     0.002    49.92       49.34       -1.048  +32.653
buf_8.a21oi_1.B1    fall  9      in     +0.771  0.8      0.02     214.94      216.59      -1.307  +70.724
buf_8.a21oi_1.A2    rise  9      in     -0.848  0.02     0.002    68.11       67.54       -0.913  +1.862
buf_8.a21oi_1.A2    fall  9      in     -0.329  0.15     0.002    115.33      114.95      -1.109  +2.192
buf_8.xnor2_1.B     rise  9      in     -0.948  0.02     0.002    66.33       65.70       -1.041  +31.995
buf_8.xnor2_1.B     fall  9      in     +0.721  0.8      0.02     247.14      248.92      -0.927  +4.419
buf_8.xnor2_1.A     rise  9      in     -0.617  0.02     0.002    71.60       71.16       -0.710  +2.067
buf_8.xnor2_1.A     fall  9      in     -0.273  0.15     0.002    116.42      116.11      -0.972  +2.528
buf_8.mux2_1.A0     rise  9      in     -0.950  0.02     0.002    88.96       88.11       -0.891  +15.338
buf_8.mux2_1.A0     fall  9      in     -0.967  0.02     0.02     144.04      142.65      -1.135  -0.956
buf_8.mux2_1.S      rise  9      in     -0.572  0.02     0.002    92.32       91.79       +0.594  +0.650
buf_8.mux2_1.S      fall  9      in     -0.547  0.15     0.02     184.34      183.33      -0.751  +0.442
buf_8.buf_8.A       rise  9      in     -0.823  0.02     0.02     74.99       74.38       +1.001  -2.249
buf_8.buf_8.A       fall  9      in     +0.637  0.8      0.002    184.03      185.21      +0.600  +4.057
issue               rise  1      in     -1.529  0.06     0.05     149.40      147.11      +7.522  -12.454
issue               fall  1      in     -1.765  0.06     0.05     249.77      245.36      +4.837  -15.488
inv_4_x11           rise  1      in     -0.671  0.06     0.05     186.86      185.60      +5.213  -4.753
inv_4_x11           fall  1      in     -0.594  0.06     0.05     190.08      188.95      +5.894  -2.337
fanout4             rise  9      out    -9.677  0.8      0.02     212.33      191.78      +6.866  -47.564
fanout4             fall  9      out    -9.931  0.8      0.02     208.71      187.98      +9.099  -50.376
fanout4_loaded      rise  6      in     +3.482  0.15     0.1      137.68      142.48      +7.333  -19.190
fanout4_loaded      rise  3      out    -4.504  0.8      0.002    175.16      167.27      +6.961  -42.671
fanout4_loaded      fall  6      in     +3.125  0.15     0.1      139.23      143.58      +9.666  -23.455
fanout4_loaded      fall  3      out    -4.300  0.8      0.002    171.74      164.35      +9.218  -45.711
inside_a21oi_1_B1   rise  9      in     +7.135  0.15     0.1      147.14      157.64      +8.979  -19.088
inside_a21oi_1_B1   fall  9      in     +4.668  0.8      0.1      153.48      160.64      +7.535  -20.186
inside_mux2_1_S     rise  9      in     +1.736  0.15     0.1      191.09      194.41      +3.530  -25.468
inside_mux2_1_S     fall  9      in     +1.757  0.15     0.002    125.81      128.03      +5.933  -32.727
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  ======  =========

2. Worst paths
--------------

The worst end error in range is +7.135% (inside_a21oi_1_B1, input rise, 0.15 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -9.931%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  ======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  ======
fanout4            fall  out    0.8      0.02     208.71      187.98      -9.931
fanout4            rise  out    0.8      0.02     212.33      191.78      -9.677
fanout4            fall  out    0.02     0.02     67.14       61.25       -8.770
fanout4            rise  out    0.02     0.02     60.14       55.76       -7.275
inside_a21oi_1_B1  rise  in     0.15     0.1      147.14      157.64      +7.135
fanout4            fall  out    0.02     0.1      101.53      94.56       -6.870
inside_a21oi_1_B1  rise  in     0.8      0.1      189.03      201.88      +6.798
inside_a21oi_1_B1  rise  in     0.15     0.02     109.11      116.23      +6.533
fanout4            rise  out    0.8      0.002    178.61      167.27      -6.349
inside_a21oi_1_B1  rise  in     0.02     0.1      128.30      136.43      +6.335
=================  ====  =====  =======  =======  ==========  ==========  ======
