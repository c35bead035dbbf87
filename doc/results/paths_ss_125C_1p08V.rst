.. Written by `tresk paths --corner ss_125C_1p08V --write`; do not edit.

Timed paths at ss_125C_1p08V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ss_125C_1p08V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 1 s of child CPU time and 2 s wall.

Made from:

- library sha256 de6dd110f78af36b48273e18f85380c741c3c2d10b6e00eb2c979b0083217ce6
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%    slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     +5.698  0.8      0.1      320.73      339.01      +5.206   -17.944
inv_4.inv_4.A       fall  9      in     +6.157  0.8      0.1      305.48      324.29      +7.573   -20.806
inv_4.nand3_1.A     rise  9      in     +4.548  0.8      0.02     258.55      270.31      +1.021   +9.988
inv_4.nand3_1.A     fall  9      in     +3.308  0.8      0.002    199.80      206.41      +1.063   +7.334
inv_4.nand3_1.C     rise  9      in     +4.364  0.8      0.02     270.34      282.14      -1.138   +12.998
inv_4.nand3_1.C     fall  9      in     +2.473  0.8      0.002    230.79      236.50      +2.410   +3.425
inv_4.a21oi_1.B1    rise  9      in     +3.522  0.8      0.02     304.20      314.92      -1.676   +66.408
inv_4.a21oi_1.B1    fall  9      in     +5.430  0.8      0.02     234.10      246.82      +3.299   +28.277
inv_4.a21oi_1.A2    rise  9      in     +2.074  0.8      0.002    231.11      235.91      +0.262   +4.923
inv_4.a21oi_1.A2    fall  9      in     +3.060  0.8      0.002    204.80      211.07      +2.540   +6.834
inv_4.xnor2_1.B     rise  9      in     +4.257  0.8      0.002    228.38      238.10      +2.885   +9.143
inv_4.xnor2_1.B     fall  9      in     +2.672  0.8      0.02     342.31      351.46      +2.679   +25.885
inv_4.xnor2_1.A     rise  9      in     +2.357  0.8      0.002    248.67      254.53      +1.781   +5.656
inv_4.xnor2_1.A     fall  9      in     +3.116  0.8      0.002    230.23      237.40      +3.410   +6.643
inv_4.mux2_1.A0     rise  9      in     +2.929  0.8      0.002    285.64      294.01      +0.746   -1.210
inv_4.mux2_1.A0     fall  9      in     +4.140  0.8      0.002    250.76      261.14      +2.912   +20.974
inv_4.mux2_1.S      rise  9      in     +2.072  0.8      0.002    328.17      334.97      +3.082   +0.796
inv_4.mux2_1.S      fall  9      in     +2.874  0.8      0.002    282.37      290.48      +5.333   +1.578
inv_4.buf_8.A       rise  9      in     +3.013  0.15     0.002    150.40      154.94      +4.223   +6.636
inv_4.buf_8.A       fall  9      in     +3.219  0.8      0.002    244.56      252.44      +6.388   +4.749
nand3_1.inv_4.A     rise  9      in     -2.561  0.8      0.002    461.15      449.34      +6.503   -34.670
nand3_1.inv_4.A     fall  9      in     +3.835  0.8      0.1      501.99      521.24      +8.772   -31.729
nand3_1.nand3_1.A   rise  9      in     -3.596  0.02     0.002    161.04      155.25      +2.396   -13.499
nand3_1.nand3_1.A   fall  9      in     +3.408  0.8      0.02     502.13      519.25      +2.415   +5.201
nand3_1.nand3_1.C   rise  9      in     -4.168  0.02     0.002    175.02      167.73      -0.718   -9.345
nand3_1.nand3_1.C   fall  9      in     +1.867  0.8      0.02     534.81      544.80      +4.824   +3.524
nand3_1.a21oi_1.B1  rise  9      in     -3.932  0.02     0.002    165.67      159.15      -1.475   +38.669
nand3_1.a21oi_1.B1  fall  9      in     +4.433  0.8      0.02     363.64      379.76      +5.639   +19.687
nand3_1.a21oi_1.A2  rise  9      in     -2.717  0.02     0.002    217.77      211.86      +2.157   +3.203
nand3_1.a21oi_1.A2  fall  9      in     +2.773  0.8      0.02     459.13      471.87      +4.918   +6.018
nand3_1.xnor2_1.B   rise  9      in     +2.594  0.8      0.02     623.17      639.34      +3.837   -4.159
nand3_1.xnor2_1.B   fall  9      in     -2.633  0.02     0.002    143.71      139.93      +3.138   +21.801
nand3_1.xnor2_1.A   rise  9      in     -2.523  0.02     0.002    248.55      242.28      +2.592   +3.657
nand3_1.xnor2_1.A   fall  9      in     +2.572  0.8      0.02     506.83      519.87      +5.421   +5.630
nand3_1.mux2_1.A0   rise  9      in     -2.541  0.02     0.002    274.69      267.71      +1.366   -3.526
nand3_1.mux2_1.A0   fall  9      in     +3.340  0.8      0.002    373.58      386.06      +5.240   +22.872
nand3_1.mux2_1.S    rise  9      in     -2.728  0.02     0.002    331.04      322.01      +5.268   -1.891
nand3_1.mux2_1.S    fall  9      in     -1.584  0.02     0.002    210.52      207.19      +8.370   +1.463
nand3_1.buf_8.A     rise  9      in     -2.391  0.02     0.1      340.11      331.97      +8.184   -13.493
nand3_1.buf_8.A     fall  9      in     -1.474  0.02     0.02     185.40      182.66      +10.675  -10.396
a21oi_1.inv_4.A     rise  9      in     +3.567  0.8      0.1      588.72      609.72      +5.811   -30.012
a21oi_1.inv_4.A     fall  9      in     -1.338  0.8      0.002    440.46      434.56      +7.665   -37.052
a21oi_1.nand3_1.A   rise  9      in     +4.442  0.8      0.02     444.59      464.35      +1.954   -7.960
a21oi_1.nand3_1.A   fall  9      in     -2.261  0.02     0.002    193.33      188.96      +2.042   -5.475
a21oi_1.nand3_1.C   rise  9      in     +4.469  0.8      0.02     456.54      476.95      -0.825   +10.860
a21oi_1.nand3_1.C   fall  9      in     -1.345  0.02     0.002    222.92      219.92      +4.815   -2.558
a21oi_1.a21oi_1.B1  rise  9      in     +3.855  0.8      0.02     486.59      505.35      -1.425   +45.547
a21oi_1.a21oi_1.B1  fall  9      in     -2.615  0.02     0.02     230.18      224.16      +5.121   +6.958
a21oi_1.a21oi_1.A2  rise  9      in     +2.256  0.8      0.02     579.80      592.88      +1.739   +6.702
a21oi_1.a21oi_1.A2  fall  9      in     -1.862  0.02     0.002    197.11      193.44      +4.906   -4.226
a21oi_1.xnor2_1.B   rise  9      in     +4.065  0.8      0.02     599.25      623.61      +3.291   +8.905
a21oi_1.xnor2_1.B   fall  9      in     -2.944  0.02     0.002    215.00      208.67      +2.317   +10.796
a21oi_1.xnor2_1.A   rise  9      in     +1.861  0.8      0.02     624.15      635.77      +2.228   +7.466
a21oi_1.xnor2_1.A   fall  9      in     -1.765  0.02     0.002    233.65      229.52      +5.203   -3.882
a21oi_1.mux2_1.A0   rise  9      in     +2.701  0.8      0.002    464.14      476.67      +1.149   -2.689
a21oi_1.mux2_1.A0   fall  9      in     -1.775  0.02     0.002    245.42      241.06      +5.102   +18.242
a21oi_1.mux2_1.S    rise  9      in     -1.153  0.02     0.002    295.05      291.65      +4.544   +1.909
a21oi_1.mux2_1.S    fall  9      in     -2.371  0.02     0.002    288.66      281.82      +7.988   -2.692
a21oi_1.buf_8.A     rise  9      in     -1.284  0.02     0.1      291.27      287.53      +7.249   -8.372
a21oi_1.buf_8.A     fall  9      in     -1.843  0.02     0.1      332.10      325.98      +10.132  -16.390
xnor2_1.inv_4.A     rise  9      in     +2.337  0.8      0.1      590.20      603.99      +5.001   -29.246
xnor2_1.inv_4.A     fall  9      in     +1.896  0.8      0.1      620.49      632.26      +6.773   -35.122
xnor2_1.nand3_1.A   rise  9      in     +2.087  0.8      0.02     460.81      470.42      +1.304   -7.988
xnor2_1.nand3_1.A   fall  9      in     +1.786  0.8      0.02     598.85      609.55      +1.454   -4.350
xnor2_1.nand3_1.C   rise  9      in     +2.045  0.8      0.02     472.77      482.44      -0.684   -4.621
xnor2_1.nand3_1.C   fall  9      in     +1.310  0.8      0.002    443.92      449.73      +3.959   -1.842
xnor2_1.a21oi_1.B1  rise  9      in     -1.948  0.02     0.002    156.71      153.65      -1.159   +44.031
xnor2_1.a21oi_1.B1  fall  9      in     +2.261  0.8      0.02     460.05      470.45      +3.898   +16.104
xnor2_1.a21oi_1.A2  rise  9      in     +1.084  0.8      0.02     594.75      601.20      +1.148   +3.073
xnor2_1.a21oi_1.A2  fall  9      in     +1.571  0.8      0.02     553.91      562.61      +4.081   -3.011
xnor2_1.xnor2_1.B   rise  9      in     +2.585  0.8      0.02     611.76      627.58      +2.539   +4.456
xnor2_1.xnor2_1.B   fall  9      in     -2.101  0.02     0.002    233.01      228.11      +1.718   +8.306
xnor2_1.xnor2_1.A   rise  9      in     +1.111  0.8      0.02     633.94      640.98      +1.662   +3.588
xnor2_1.xnor2_1.A   fall  9      in     +1.280  0.8      0.02     606.34      614.10      +4.477   -3.139
xnor2_1.mux2_1.A0   rise  9      in     +1.151  0.8      0.002    481.10      486.63      +0.617   -2.637
xnor2_1.mux2_1.A0   fall  9      in     +1.924  0.8      0.002    467.41      476.41      +4.046   +20.196
xnor2_1.mux2_1.S    rise  9      in     -1.274  0.02     0.002    309.90      305.96      +3.603   -1.147
xnor2_1.mux2_1.S    fall  9      in     -1.737  0.02     0.002    307.94      302.59      +6.822   -2.557
xnor2_1.buf_8.A     rise  9      in     -1.419  0.02     0.1      306.05      301.71      +6.128   -8.226
xnor2_1.buf_8.A     fall  9      in     -1.108  0.02     0.1      351.45      347.55      +8.931   -14.983
mux2_1.inv_4.A      rise  9      in     +1.917  0.8      0.1      545.07      555.52      +4.027   -30.431
mux2_1.inv_4.A      fall  9      in     +2.230  0.8      0.1      599.28      612.64      +2.540   -23.983
mux2_1.nand3_1.A    rise  9      in     +2.068  0.8      0.002    438.75      447.83      +0.818   +3.332
mux2_1.nand3_1.A    fall  9      in     +1.293  0.8      0.02     523.91      530.69      +0.649   +4.661
mux2_1.nand3_1.C    rise  9      in     +1.975  0.8      0.002    468.59      477.84      +2.052   +1.322
mux2_1.nand3_1.C    fall  9      in     +1.197  0.8      0.02     535.43      541.84      -0.747   +7.779
mux2_1.a21oi_1.B1   rise  9      in     +2.980  0.8      0.02     469.77      483.77      +2.254   +27.705
mux2_1.a21oi_1.B1   fall  9      in     +0.937  0.8      0.02     569.44      574.77      -1.081   +56.786
mux2_1.a21oi_1.A2   rise  9      in     +2.222  0.8      0.002    441.76      451.58      +2.118   +3.467
mux2_1.a21oi_1.A2   fall  9      in     +0.440  0.02     0.002    277.14      278.36      +0.563   +2.610
mux2_1.xnor2_1.B    rise  9      in     +1.370  0.8      0.02     578.89      586.82      +0.951   +22.601
mux2_1.xnor2_1.B    fall  9      in     +1.776  0.02     0.002    277.10      282.02      +1.073   +5.401
mux2_1.xnor2_1.A    rise  9      in     +1.625  0.8      0.002    467.03      474.61      +2.051   +2.914
mux2_1.xnor2_1.A    fall  9      in     +0.569  0.02     0.002    296.82      298.51      +0.434   +3.650
mux2_1.mux2_1.A0    rise  9      in     +2.388  0.8      0.002    488.95      500.63      +2.110   +17.523
mux2_1.mux2_1.A0    fall  9      in     +0.760  0.8      0.002    550.86      555.05      -0.468   -1.536
mux2_1.mux2_1.S     rise  9      in     +1.431  0.8      0.002    519.32      526.75      +3.298   -0.764
mux2_1.mux2_1.S     fall  9      in     +0.361  0.02     0.002    376.24      377.60      +1.557   -0.512
mux2_1.buf_8.A      rise  9      in     +1.559  0.8      0.002    480.90      488.40      +4.782   -8.822
mux2_1.buf_8.A      fall  9      in     +1.400  0.02     0.002    303.40      307.65      +2.857   -1.785
buf_8.inv_4.A       rise  9      in     +0.839  0.8      0.1      414.04      417.52      +1.780   -10.886
buf_8.inv_4.A       fall  9      in     +1.116  0.8      0.1      433.87      438.71      +1.105   +5.947
buf_8.nand3_1.A     rise  9      in     -0.632  0.02     0.002    153.39      152.43      -0.751   +0.910
buf_8.nand3_1.A     fall  9      in     +0.847  0.8      0.02     413.57      417.08      -0.728   +7.527
buf_8.nand3_1.C     rise  9      in     -0.488  0.02     0.002    178.14      177.27      +0.624   +0.422
buf_8.nand3_1.C     fall  9      in     +0.814  0.8      0.02     425.18      428.64      -0.780   +5.094
buf_8.a21oi_1.B1    rise  9      in     -0.699  0.02     0.002    106.53      105.78      +0.760   +26.223
buf_8.a21oi_1.B1    fall  9      in     +0.663  0.8      0.02     461.80      464.87      -0.839   +65.206
buf_8.a21oi_1.A2    rise  9      in     -0.520  0.02     0.002    149.22      148.44      +0.644   +0.695
buf_8.a21oi_1.A2    fall  9      in     +0.501  0.8      0.002    387.18      389.12      -0.648   +0.777
buf_8.xnor2_1.B     rise  9      in     -0.672  0.02     0.002    145.96      144.97      -0.602   +26.405
buf_8.xnor2_1.B     fall  9      in     +0.889  0.8      0.002    375.20      378.54      +0.564   +1.951
buf_8.xnor2_1.A     rise  9      in     +0.402  0.8      0.002    371.76      373.25      +0.868   +0.729
buf_8.xnor2_1.A     fall  9      in     +0.500  0.8      0.002    390.46      392.41      -0.528   +0.923
buf_8.mux2_1.A0     rise  9      in     -0.587  0.02     0.002    199.76      198.59      +0.699   +17.286
buf_8.mux2_1.A0     fall  9      in     +0.563  0.8      0.002    446.22      448.73      -0.626   -1.135
buf_8.mux2_1.S      rise  9      in     -0.351  0.02     0.002    208.62      207.88      +1.297   +0.479
buf_8.mux2_1.S      fall  9      in     +0.340  0.8      0.002    470.43      472.03      +0.691   +0.169
buf_8.buf_8.A       rise  9      in     +0.643  0.8      0.002    365.60      367.95      +1.632   -2.324
buf_8.buf_8.A       fall  9      in     +0.935  0.8      0.002    378.52      382.06      +1.085   +1.718
issue               rise  1      in     -2.295  0.06     0.05     342.88      335.01      +6.447   -12.090
issue               fall  1      in     -2.344  0.06     0.05     573.20      559.76      +4.255   -14.331
inv_4_x11           rise  1      in     -1.762  0.06     0.05     418.25      410.88      +4.561   -4.580
inv_4_x11           fall  1      in     -1.768  0.06     0.05     427.31      419.75      +3.792   -2.101
fanout4             rise  9      out    -8.520  0.02     0.02     127.58      116.71      +9.327   -38.867
fanout4             fall  9      out    -9.803  0.02     0.02     144.76      130.57      +11.597  -41.800
fanout4_loaded      rise  6      in     +5.060  0.8      0.1      460.33      483.62      +8.267   -10.663
fanout4_loaded      rise  3      out    -1.747  0.8      0.002    322.41      316.78      +9.204   -32.307
fanout4_loaded      fall  6      in     +5.255  0.8      0.1      464.44      488.85      +10.722  -20.020
fanout4_loaded      fall  3      out    -1.115  0.8      0.002    335.37      331.63      +11.590  -35.363
inside_a21oi_1_B1   rise  9      in     +8.439  0.8      0.1      411.63      446.37      +7.743   -15.875
inside_a21oi_1_B1   fall  9      in     +5.695  0.8      0.02     258.84      273.58      +6.869   -21.155
inside_mux2_1_S     rise  9      in     +2.321  0.8      0.1      528.92      541.19      +3.351   -24.989
inside_mux2_1_S     fall  9      in     +2.372  0.8      0.002    363.55      372.17      +5.332   -32.240
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is +8.439% (inside_a21oi_1_B1, input rise, 0.8 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -9.803%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  ======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  ======
fanout4            fall  out    0.02     0.02     144.76      130.57      -9.803
fanout4            rise  out    0.02     0.02     127.58      116.71      -8.520
inside_a21oi_1_B1  rise  in     0.8      0.1      411.63      446.37      +8.439
inside_a21oi_1_B1  rise  in     0.15     0.1      334.02      360.98      +8.072
inside_a21oi_1_B1  rise  in     0.02     0.1      298.27      321.33      +7.730
inside_a21oi_1_B1  rise  in     0.8      0.02     320.26      343.89      +7.380
inside_a21oi_1_B1  rise  in     0.15     0.02     242.70      259.59      +6.959
fanout4            fall  out    0.02     0.1      227.43      211.84      -6.853
fanout4            rise  out    0.8      0.02     391.48      365.65      -6.599
inside_a21oi_1_B1  rise  in     0.02     0.02     206.96      219.96      +6.278
=================  ====  =====  =======  =======  ==========  ==========  ======
