.. Written by `tresk paths --corner ss_m40C_1p08V --write`; do not edit.

Timed paths at ss_m40C_1p08V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ss_m40C_1p08V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 1 s of child CPU time and 2 s wall.

Made from:

- library sha256 3c28c64310e7487cc98ea58c0433a8fc17d15f4ca0d26d92aff2e97ee4379ce9
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     +5.534   0.8      0.1      395.71      417.61      +4.331   -17.864
inv_4.inv_4.A       fall  9      in     +5.938   0.8      0.1      381.14      403.78      +6.540   -22.208
inv_4.nand3_1.A     rise  9      in     +4.707   0.8      0.02     327.31      342.72      -1.304   +16.390
inv_4.nand3_1.A     fall  9      in     +3.416   0.8      0.002    274.77      284.16      -0.923   +9.060
inv_4.nand3_1.C     rise  9      in     +4.519   0.8      0.02     337.65      352.90      -1.707   +18.247
inv_4.nand3_1.C     fall  9      in     +2.907   0.8      0.002    305.77      314.66      +1.721   +3.730
inv_4.a21oi_1.B1    rise  9      in     +3.625   0.8      0.02     375.00      388.59      -2.092   +61.695
inv_4.a21oi_1.B1    fall  9      in     +5.666   0.8      0.02     304.93      322.21      +2.675   +23.365
inv_4.a21oi_1.A2    rise  9      in     +2.584   0.8      0.002    304.13      311.99      -0.708   +5.502
inv_4.a21oi_1.A2    fall  9      in     +3.367   0.8      0.002    278.48      287.86      +1.766   +8.306
inv_4.xnor2_1.B     rise  9      in     +4.178   0.8      0.002    303.43      316.11      +1.885   +11.029
inv_4.xnor2_1.B     fall  9      in     +3.154   0.8      0.02     415.15      428.24      +1.776   +20.664
inv_4.xnor2_1.A     rise  9      in     +2.736   0.8      0.002    324.51      333.39      +0.631   +6.133
inv_4.xnor2_1.A     fall  9      in     +3.544   0.8      0.002    307.50      318.40      +2.434   +7.316
inv_4.mux2_1.A0     rise  9      in     +3.108   0.8      0.002    367.71      379.14      -1.137   -1.233
inv_4.mux2_1.A0     fall  9      in     +4.321   0.8      0.002    324.67      338.70      +2.328   +23.631
inv_4.mux2_1.S      rise  9      in     +2.488   0.8      0.002    409.50      419.69      +1.760   +0.769
inv_4.mux2_1.S      fall  9      in     +3.538   0.8      0.002    359.40      372.12      +4.255   +1.421
inv_4.buf_8.A       rise  9      in     +3.522   0.8      0.002    336.57      348.43      +3.210   +7.528
inv_4.buf_8.A       fall  9      in     +3.887   0.8      0.002    326.54      339.23      +5.531   +5.089
nand3_1.inv_4.A     rise  9      in     -2.274   0.02     0.02     266.16      260.11      +6.931   -39.528
nand3_1.inv_4.A     fall  9      in     +3.691   0.8      0.1      579.66      601.06      +9.280   -38.268
nand3_1.nand3_1.A   rise  9      in     -3.832   0.02     0.002    162.91      156.67      +1.317   -13.330
nand3_1.nand3_1.A   fall  9      in     +3.433   0.8      0.02     580.99      600.93      +1.905   +7.278
nand3_1.nand3_1.C   rise  9      in     -4.159   0.02     0.002    174.44      167.18      -1.647   -8.258
nand3_1.nand3_1.C   fall  9      in     +2.281   0.8      0.002    437.58      447.56      +4.198   +4.065
nand3_1.a21oi_1.B1  rise  9      in     -4.064   0.02     0.002    168.44      161.59      -2.250   +38.687
nand3_1.a21oi_1.B1  fall  9      in     +4.610   0.8      0.02     442.20      462.59      +4.971   +14.016
nand3_1.a21oi_1.A2  rise  9      in     -2.904   0.02     0.002    219.11      212.75      +1.030   +4.534
nand3_1.a21oi_1.A2  fall  9      in     +3.062   0.8      0.02     535.93      552.34      +4.179   +7.598
nand3_1.xnor2_1.B   rise  9      in     +2.738   0.8      0.02     698.17      717.28      +2.753   +6.302
nand3_1.xnor2_1.B   fall  9      in     -2.818   0.02     0.002    145.06      140.97      +2.363   +17.334
nand3_1.xnor2_1.A   rise  9      in     -3.123   0.02     0.002    250.87      243.03      +1.222   +4.938
nand3_1.xnor2_1.A   fall  9      in     +2.814   0.8      0.02     584.85      601.30      +4.529   +6.655
nand3_1.mux2_1.A0   rise  9      in     -2.530   0.02     0.002    285.16      277.94      -1.009   -3.413
nand3_1.mux2_1.A0   fall  9      in     +3.548   0.8      0.002    456.59      472.79      +4.525   +25.376
nand3_1.mux2_1.S    rise  9      in     -3.120   0.02     0.002    339.07      328.49      +3.913   +0.971
nand3_1.mux2_1.S    fall  9      in     +1.962   0.8      0.002    515.73      525.85      +7.517   +1.726
nand3_1.buf_8.A     rise  9      in     -2.789   0.02     0.1      344.84      335.23      +7.774   -12.805
nand3_1.buf_8.A     fall  9      in     +2.283   0.8      0.002    505.30      516.84      +10.440  -10.813
a21oi_1.inv_4.A     rise  9      in     +3.508   0.8      0.1      659.49      682.62      +6.700   -35.209
a21oi_1.inv_4.A     fall  9      in     -1.332   0.02     0.02     264.06      260.54      +8.151   -44.155
a21oi_1.nand3_1.A   rise  9      in     +4.174   0.8      0.02     512.65      534.04      +1.130   -7.696
a21oi_1.nand3_1.A   fall  9      in     -2.186   0.02     0.002    196.13      191.84      +1.533   -5.881
a21oi_1.nand3_1.C   rise  9      in     +4.080   0.8      0.02     522.93      544.27      -1.544   +12.760
a21oi_1.nand3_1.C   fall  9      in     -1.615   0.02     0.002    225.70      222.05      +4.319   -2.525
a21oi_1.a21oi_1.B1  rise  9      in     +3.505   0.8      0.02     557.33      576.86      -2.024   +44.392
a21oi_1.a21oi_1.B1  fall  9      in     -2.537   0.02     0.02     228.69      222.89      +4.611   -12.552
a21oi_1.a21oi_1.A2  rise  9      in     +2.346   0.8      0.02     651.78      667.07      +0.850   +6.293
a21oi_1.a21oi_1.A2  fall  9      in     -2.134   0.02     0.002    198.50      194.26      +4.336   -3.582
a21oi_1.xnor2_1.B   rise  9      in     +3.902   0.8      0.02     670.92      697.10      +2.481   +10.300
a21oi_1.xnor2_1.B   fall  9      in     -3.051   0.02     0.002    220.82      214.08      +1.717   +7.889
a21oi_1.xnor2_1.A   rise  9      in     +2.017   0.8      0.02     697.27      711.33      +1.120   +6.930
a21oi_1.xnor2_1.A   fall  9      in     -2.047   0.02     0.002    238.05      233.18      +4.490   -3.392
a21oi_1.mux2_1.A0   rise  9      in     +2.805   0.8      0.002    547.28      562.63      -0.792   -2.511
a21oi_1.mux2_1.A0   fall  9      in     -1.925   0.02     0.002    247.73      242.96      +4.476   +20.135
a21oi_1.mux2_1.S    rise  9      in     +1.372   0.8      0.002    618.47      626.96      +3.445   +1.565
a21oi_1.mux2_1.S    fall  9      in     -2.631   0.02     0.002    293.46      285.74      +7.496   -2.197
a21oi_1.buf_8.A     rise  9      in     +1.776   0.8      0.002    576.33      586.57      +7.000   -7.626
a21oi_1.buf_8.A     fall  9      in     -1.865   0.02     0.1      339.59      333.25      +10.389  -18.840
xnor2_1.inv_4.A     rise  9      in     +2.180   0.8      0.1      669.17      683.75      +5.688   -35.082
xnor2_1.inv_4.A     fall  9      in     +1.798   0.8      0.1      711.25      724.04      +7.388   -41.749
xnor2_1.nand3_1.A   rise  9      in     -1.854   0.02     0.002    150.22      147.43      -0.811   -7.688
xnor2_1.nand3_1.A   fall  9      in     +1.651   0.8      0.02     686.32      697.65      +1.164   -5.251
xnor2_1.nand3_1.C   rise  9      in     -1.833   0.02     0.002    160.06      157.13      -1.277   -3.773
xnor2_1.nand3_1.C   fall  9      in     +1.469   0.8      0.002    538.30      546.21      +3.795   -2.259
xnor2_1.a21oi_1.B1  rise  9      in     -1.886   0.02     0.002    156.20      153.25      -1.869   +42.451
xnor2_1.a21oi_1.B1  fall  9      in     +2.130   0.8      0.02     547.61      559.27      +3.749   -8.471
xnor2_1.a21oi_1.A2  rise  9      in     -1.126   0.02     0.002    204.79      202.48      +0.406   +2.712
xnor2_1.a21oi_1.A2  fall  9      in     +1.572   0.8      0.02     639.54      649.59      +3.835   -2.771
xnor2_1.xnor2_1.B   rise  9      in     +2.055   0.8      0.02     693.28      707.53      +1.812   +4.742
xnor2_1.xnor2_1.B   fall  9      in     -1.851   0.02     0.002    236.87      232.48      +1.366   +6.404
xnor2_1.xnor2_1.A   rise  9      in     -1.009   0.02     0.002    227.01      224.72      +0.714   +3.344
xnor2_1.xnor2_1.A   fall  9      in     +1.416   0.8      0.02     694.42      704.25      +4.061   -2.648
xnor2_1.mux2_1.A0   rise  9      in     -1.010   0.02     0.002    272.02      269.27      -0.578   -2.415
xnor2_1.mux2_1.A0   fall  9      in     +1.814   0.8      0.002    560.16      570.32      +3.724   +21.544
xnor2_1.mux2_1.S    rise  9      in     -1.299   0.02     0.002    313.74      309.67      +2.648   +0.693
xnor2_1.mux2_1.S    fall  9      in     -1.707   0.02     0.002    310.47      305.17      +6.712   -1.842
xnor2_1.buf_8.A     rise  9      in     -1.266   0.02     0.1      305.35      301.49      +5.839   -7.385
xnor2_1.buf_8.A     fall  9      in     +1.326   0.8      0.002    621.66      629.90      +9.462   -17.789
mux2_1.inv_4.A      rise  9      in     +0.636   0.8      0.1      617.53      621.45      +4.359   -37.920
mux2_1.inv_4.A      fall  9      in     +2.294   0.02     0.1      374.28      382.87      +2.889   -27.253
mux2_1.nand3_1.A    rise  9      in     +1.161   0.02     0.002    219.58      222.13      -1.557   -2.156
mux2_1.nand3_1.A    fall  9      in     -0.960   0.8      0.002    532.48      527.37      -1.876   +6.356
mux2_1.nand3_1.C    rise  9      in     +1.173   0.8      0.002    546.75      553.16      +1.692   +0.605
mux2_1.nand3_1.C    fall  9      in     +0.768   0.02     0.02     318.57      321.01      -2.079   +8.615
mux2_1.a21oi_1.B1   rise  9      in     +1.941   0.8      0.02     544.33      554.89      +1.905   +14.357
mux2_1.a21oi_1.B1   fall  9      in     -1.018   0.8      0.002    537.80      532.33      -2.264   +54.229
mux2_1.a21oi_1.A2   rise  9      in     +1.327   0.02     0.002    218.07      220.97      +1.704   +2.931
mux2_1.a21oi_1.A2   fall  9      in     +0.542   0.02     0.002    285.46      287.01      -1.603   +2.645
mux2_1.xnor2_1.B    rise  9      in     +0.690   0.8      0.02     651.56      656.06      -1.396   +18.017
mux2_1.xnor2_1.B    fall  9      in     +1.899   0.02     0.002    285.03      290.44      -1.395   +5.303
mux2_1.xnor2_1.A    rise  9      in     +0.779   0.8      0.002    543.82      548.05      +1.685   +2.262
mux2_1.xnor2_1.A    fall  9      in     +0.699   0.02     0.002    303.96      306.09      -1.627   +3.307
mux2_1.mux2_1.A0    rise  9      in     +1.372   0.8      0.002    567.75      575.54      +1.741   +19.700
mux2_1.mux2_1.A0    fall  9      in     +0.499   0.02     0.002    352.19      353.94      -1.793   -1.585
mux2_1.mux2_1.S     rise  9      in     +0.654   0.8      0.002    596.33      600.23      +2.916   -0.376
mux2_1.mux2_1.S     fall  9      in     +0.425   0.02     0.002    389.47      391.12      -1.085   -0.461
mux2_1.buf_8.A      rise  9      in     +0.560   0.02     0.002    259.96      261.42      +4.612   -9.360
mux2_1.buf_8.A      fall  9      in     +1.622   0.02     0.002    314.74      319.85      +2.308   -1.428
buf_8.inv_4.A       rise  9      in     +0.682   0.8      0.1      497.72      501.12      +1.653   -13.123
buf_8.inv_4.A       fall  9      in     +0.901   0.8      0.1      516.58      521.23      +1.073   +5.865
buf_8.nand3_1.A     rise  9      in     -0.967   0.02     0.002    154.76      153.27      -0.684   -0.611
buf_8.nand3_1.A     fall  9      in     +0.714   0.8      0.02     497.06      500.61      -0.690   +7.703
buf_8.nand3_1.C     rise  9      in     -0.731   0.02     0.002    177.98      176.68      +0.515   +0.164
buf_8.nand3_1.C     fall  9      in     +0.708   0.8      0.02     507.13      510.72      -0.739   +5.012
buf_8.a21oi_1.B1    rise  9      in     -0.877   0.02     0.002    107.93      106.98      +0.627   +17.377
buf_8.a21oi_1.B1    fall  9      in     +0.525   0.8      0.02     547.33      550.21      -0.784   +61.361
buf_8.a21oi_1.A2    rise  9      in     -0.651   0.02     0.002    147.98      147.02      +0.512   +0.636
buf_8.a21oi_1.A2    fall  9      in     +0.501   0.8      0.002    473.72      476.10      -0.621   +0.634
buf_8.xnor2_1.B     rise  9      in     -0.867   0.02     0.002    146.73      145.46      -0.579   +20.982
buf_8.xnor2_1.B     fall  9      in     +0.672   0.8      0.002    462.12      465.23      -0.513   +1.571
buf_8.xnor2_1.A     rise  9      in     -0.512   0.02     0.002    157.24      156.44      +0.667   +0.554
buf_8.xnor2_1.A     fall  9      in     +0.461   0.8      0.002    476.45      478.65      -0.561   +0.993
buf_8.mux2_1.A0     rise  9      in     -0.722   0.02     0.002    199.93      198.49      +0.563   +20.343
buf_8.mux2_1.A0     fall  9      in     -0.515   0.02     0.002    253.03      251.73      -0.609   -1.176
buf_8.mux2_1.S      rise  9      in     -0.441   0.02     0.002    208.26      207.34      +1.066   +0.368
buf_8.mux2_1.S      fall  9      in     +0.314   0.8      0.002    562.38      564.14      +0.442   -0.261
buf_8.buf_8.A       rise  9      in     +0.547   0.8      0.002    456.17      458.67      +1.502   -1.796
buf_8.buf_8.A       fall  9      in     +0.821   0.8      0.002    468.71      472.55      +0.942   +1.372
issue               rise  1      in     -3.211   0.06     0.05     352.49      341.17      +6.183   -14.002
issue               fall  1      in     -3.392   0.06     0.05     593.33      573.21      +4.858   -14.625
inv_4_x11           rise  1      in     -2.844   0.06     0.05     424.75      412.67      +3.992   -5.531
inv_4_x11           fall  1      in     -2.827   0.06     0.05     434.05      421.78      +3.097   -2.288
fanout4             rise  9      out    -8.659   0.02     0.02     127.23      116.21      +9.970   -40.850
fanout4             fall  9      out    -11.107  0.02     0.02     148.55      132.05      +12.518  -48.740
fanout4_loaded      rise  6      in     +4.999   0.8      0.1      538.36      565.27      +6.879   -11.606
fanout4_loaded      rise  3      out    -1.008   0.02     0.002    91.80       90.87       +9.345   -33.829
fanout4_loaded      fall  6      in     +5.016   0.8      0.1      542.01      569.20      +9.063   -23.784
fanout4_loaded      fall  3      out    +0.704   0.15     0.002    183.84      185.13      +11.913  -41.546
inside_a21oi_1_B1   rise  9      in     +8.424   0.02     0.1      299.42      324.65      +7.238   -25.231
inside_a21oi_1_B1   fall  9      in     +5.722   0.8      0.02     333.09      352.15      +6.377   -27.627
inside_mux2_1_S     rise  9      in     +2.544   0.8      0.1      603.28      618.63      +3.653   -29.032
inside_mux2_1_S     fall  9      in     +2.886   0.8      0.002    443.19      455.98      +5.153   -39.265
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is +8.424% (inside_a21oi_1_B1, input rise, 0.02 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -11.107%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  =======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  =======
fanout4            fall  out    0.02     0.02     148.55      132.05      -11.107
fanout4            rise  out    0.02     0.02     127.23      116.21      -8.659
inside_a21oi_1_B1  rise  in     0.02     0.1      299.42      324.65      +8.424
inside_a21oi_1_B1  rise  in     0.8      0.1      485.06      525.76      +8.392
inside_a21oi_1_B1  rise  in     0.15     0.1      349.40      378.60      +8.356
fanout4            fall  out    0.02     0.1      225.49      208.19      -7.673
inside_a21oi_1_B1  rise  in     0.8      0.02     399.89      430.23      +7.587
inside_a21oi_1_B1  rise  in     0.15     0.02     264.27      284.11      +7.507
inside_a21oi_1_B1  rise  in     0.02     0.02     214.29      230.15      +7.404
inside_a21oi_1_B1  rise  in     0.8      0.002    366.27      390.65      +6.654
=================  ====  =====  =======  =======  ==========  ==========  =======
