.. Written by `tresk paths --corner tt_125C_1p20V --write`; do not edit.

Timed paths at tt_125C_1p20V
============================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_tt_125C_1p20V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 1 s of child CPU time and 2 s wall.

Made from:

- library sha256 95f5af30d63c39ccf02067da91743b63a28ed1be21737e2ee9cefd547d1c4887
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%    slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     +4.857  0.8      0.1      211.08      221.34      +4.935   -20.297
inv_4.inv_4.A       fall  9      in     +4.812  0.8      0.1      195.91      205.33      +7.462   -23.802
inv_4.nand3_1.A     rise  9      in     +4.142  0.8      0.02     168.65      175.64      +0.926   +5.286
inv_4.nand3_1.A     fall  9      in     +2.337  0.15     0.002    87.76       89.81       -1.062   +4.782
inv_4.nand3_1.C     rise  9      in     +3.944  0.8      0.02     177.14      184.12      -1.294   +8.315
inv_4.nand3_1.C     fall  9      in     +1.644  0.15     0.002    105.45      107.19      +2.648   +2.821
inv_4.a21oi_1.B1    rise  9      in     +3.364  0.8      0.02     197.16      203.80      -1.821   +72.041
inv_4.a21oi_1.B1    fall  9      in     +4.190  0.8      0.02     148.17      154.38      +2.920   +32.621
inv_4.a21oi_1.A2    rise  9      in     +2.106  0.15     0.002    99.77       101.88      +0.786   +4.579
inv_4.a21oi_1.A2    fall  9      in     +2.073  0.15     0.002    88.45       90.28       +2.807   +4.905
inv_4.xnor2_1.B     rise  9      in     +3.826  0.15     0.002    94.93       98.57       +2.869   +7.491
inv_4.xnor2_1.B     fall  9      in     +1.945  0.8      0.02     215.43      219.62      +2.399   +32.622
inv_4.xnor2_1.A     rise  9      in     +2.306  0.15     0.002    105.44      107.87      +1.936   +6.000
inv_4.xnor2_1.A     fall  9      in     +2.316  0.8      0.02     226.30      231.54      +3.993   +5.869
inv_4.mux2_1.A0     rise  9      in     +2.381  0.8      0.002    181.01      185.32      -0.555   +1.531
inv_4.mux2_1.A0     fall  9      in     +2.761  0.8      0.002    156.33      160.64      +3.101   +16.409
inv_4.mux2_1.S      rise  9      in     +1.587  0.15     0.002    154.87      157.33      +3.605   +1.268
inv_4.mux2_1.S      fall  9      in     +1.782  0.15     0.002    130.66      132.99      +5.889   +1.204
inv_4.buf_8.A       rise  9      in     +3.245  0.15     0.002    101.36      104.65      +4.151   +4.990
inv_4.buf_8.A       fall  9      in     +2.789  0.15     0.002    98.51       101.25      +6.365   -2.440
nand3_1.inv_4.A     rise  9      in     -3.857  0.8      0.002    330.72      317.97      +7.872   -40.310
nand3_1.inv_4.A     fall  9      in     -3.672  0.8      0.002    231.13      222.64      +9.217   -36.211
nand3_1.nand3_1.A   rise  9      in     -3.313  0.02     0.02     166.03      160.53      +3.294   -13.453
nand3_1.nand3_1.A   fall  9      in     +3.769  0.8      0.02     312.03      323.79      +1.805   +2.470
nand3_1.nand3_1.C   rise  9      in     -3.841  0.02     0.002    114.59      110.19      +1.305   -9.824
nand3_1.nand3_1.C   fall  9      in     +1.573  0.8      0.02     328.99      334.17      +4.309   +2.182
nand3_1.a21oi_1.B1  rise  9      in     -3.508  0.02     0.002    107.52      103.75      -1.665   +37.994
nand3_1.a21oi_1.B1  fall  9      in     +4.556  0.8      0.1      419.20      438.30      +5.202   +20.572
nand3_1.a21oi_1.A2  rise  9      in     -2.152  0.02     0.002    140.76      137.73      +3.157   -3.615
nand3_1.a21oi_1.A2  fall  9      in     +2.496  0.8      0.02     282.77      289.83      +4.468   +3.541
nand3_1.xnor2_1.B   rise  9      in     +3.129  0.8      0.02     427.65      441.04      +5.034   -5.227
nand3_1.xnor2_1.B   fall  9      in     -2.228  0.02     0.002    94.62       92.51       +2.990   +26.305
nand3_1.xnor2_1.A   rise  9      in     -1.649  0.02     0.002    160.91      158.25      +3.231   -3.871
nand3_1.xnor2_1.A   fall  9      in     +2.381  0.8      0.02     317.58      325.14      +5.588   +3.690
nand3_1.mux2_1.A0   rise  9      in     -2.496  0.02     0.02     243.69      237.60      +2.266   -2.840
nand3_1.mux2_1.A0   fall  9      in     +2.271  0.8      0.002    225.85      230.98      +4.964   +19.983
nand3_1.mux2_1.S    rise  9      in     -1.916  0.02     0.02     271.56      266.36      +6.191   -2.529
nand3_1.mux2_1.S    fall  9      in     -1.300  0.02     0.002    138.20      136.40      +8.091   +0.916
nand3_1.buf_8.A     rise  9      in     -2.011  0.02     0.1      224.49      219.97      +8.450   -12.863
nand3_1.buf_8.A     fall  9      in     +1.428  0.15     0.002    160.92      163.22      +10.802  -9.044
a21oi_1.inv_4.A     rise  9      in     -3.594  0.8      0.002    301.81      290.96      +6.753   -36.168
a21oi_1.inv_4.A     fall  9      in     -2.918  0.8      0.002    274.77      266.75      +8.953   -38.533
a21oi_1.nand3_1.A   rise  9      in     +4.269  0.8      0.1      534.61      557.43      +2.470   +8.644
a21oi_1.nand3_1.A   fall  9      in     -2.645  0.02     0.002    126.71      123.36      +2.057   -5.274
a21oi_1.nand3_1.C   rise  9      in     +4.340  0.8      0.02     311.60      325.12      -0.865   +8.486
a21oi_1.nand3_1.C   fall  9      in     -1.350  0.02     0.002    143.96      142.01      +4.788   -2.765
a21oi_1.a21oi_1.B1  rise  9      in     +4.087  0.8      0.02     328.90      342.34      -1.556   +45.897
a21oi_1.a21oi_1.B1  fall  9      in     -3.108  0.02     0.02     151.66      146.95      +5.203   +10.451
a21oi_1.a21oi_1.A2  rise  9      in     +2.240  0.8      0.02     385.16      393.79      +2.378   +6.729
a21oi_1.a21oi_1.A2  fall  9      in     -1.941  0.02     0.002    128.49      125.99      +4.990   -4.480
a21oi_1.xnor2_1.B   rise  9      in     +4.947  0.8      0.02     403.89      423.87      +4.053   +7.589
a21oi_1.xnor2_1.B   fall  9      in     -2.428  0.02     0.002    138.19      134.84      +2.749   +12.670
a21oi_1.xnor2_1.A   rise  9      in     +1.921  0.8      0.02     417.65      425.68      +2.627   +5.873
a21oi_1.xnor2_1.A   fall  9      in     -1.278  0.02     0.02     238.66      235.61      +5.680   -5.345
a21oi_1.mux2_1.A0   rise  9      in     +2.052  0.8      0.002    311.08      317.46      +1.675   +4.671
a21oi_1.mux2_1.A0   fall  9      in     -2.093  0.02     0.002    160.36      157.01      +5.352   +16.364
a21oi_1.mux2_1.S    rise  9      in     -1.129  0.02     0.02     251.23      248.40      +5.054   +1.526
a21oi_1.mux2_1.S    fall  9      in     -1.737  0.02     0.002    186.28      183.05      +8.087   -3.160
a21oi_1.buf_8.A     rise  9      in     -0.926  0.02     0.1      195.66      193.85      +7.266   -8.472
a21oi_1.buf_8.A     fall  9      in     -1.586  0.02     0.1      218.47      215.01      +10.415  -14.992
xnor2_1.inv_4.A     rise  9      in     -2.675  0.8      0.002    285.22      277.59      +5.909   -32.513
xnor2_1.inv_4.A     fall  9      in     -2.638  0.8      0.002    296.10      288.29      +8.007   -36.432
xnor2_1.nand3_1.A   rise  9      in     +2.753  0.8      0.1      527.95      542.48      +1.710   -8.425
xnor2_1.nand3_1.A   fall  9      in     +2.270  0.8      0.02     378.49      387.08      +1.299   -4.940
xnor2_1.nand3_1.C   rise  9      in     +2.664  0.8      0.02     304.72      312.84      -0.648   -5.333
xnor2_1.nand3_1.C   fall  9      in     +1.089  0.8      0.02     392.41      396.68      +3.546   -2.838
xnor2_1.a21oi_1.B1  rise  9      in     +2.475  0.8      0.02     322.44      330.43      -1.321   +45.413
xnor2_1.a21oi_1.B1  fall  9      in     +2.869  0.8      0.1      489.16      503.20      +3.619   +17.252
xnor2_1.a21oi_1.A2  rise  9      in     +1.446  0.8      0.02     377.33      382.78      +1.610   +3.539
xnor2_1.a21oi_1.A2  fall  9      in     +1.630  0.8      0.02     347.29      352.96      +3.675   -3.929
xnor2_1.xnor2_1.B   rise  9      in     +3.476  0.8      0.02     394.71      408.44      +3.194   +4.229
xnor2_1.xnor2_1.B   fall  9      in     -2.040  0.02     0.002    150.20      147.13      +1.846   +9.251
xnor2_1.xnor2_1.A   rise  9      in     +1.215  0.8      0.02     406.76      411.71      +1.959   +3.806
xnor2_1.xnor2_1.A   fall  9      in     +1.485  0.8      0.02     383.75      389.45      +4.449   -4.095
xnor2_1.mux2_1.A0   rise  9      in     -1.566  0.02     0.02     238.29      234.56      +1.051   +2.375
xnor2_1.mux2_1.A0   fall  9      in     +1.507  0.8      0.002    289.38      293.74      +4.052   +18.559
xnor2_1.mux2_1.S    rise  9      in     -1.231  0.02     0.02     259.99      256.79      +4.090   -1.064
xnor2_1.mux2_1.S    fall  9      in     -1.647  0.02     0.002    199.25      195.97      +6.427   -2.912
xnor2_1.buf_8.A     rise  9      in     -1.091  0.02     0.1      204.37      202.14      +6.208   -8.581
xnor2_1.buf_8.A     fall  9      in     -1.452  0.02     0.1      231.74      228.38      +8.886   -13.613
mux2_1.inv_4.A      rise  9      in     +2.050  0.8      0.1      364.33      371.80      +4.579   -28.744
mux2_1.inv_4.A      fall  9      in     +2.084  0.8      0.1      402.29      410.68      +3.365   -23.475
mux2_1.nand3_1.A    rise  9      in     +1.491  0.8      0.002    288.32      292.62      +0.836   +3.978
mux2_1.nand3_1.A    fall  9      in     +1.449  0.8      0.02     349.82      354.89      +0.957   +2.336
mux2_1.nand3_1.C    rise  9      in     +1.176  0.8      0.002    306.87      310.48      +2.141   +1.781
mux2_1.nand3_1.C    fall  9      in     +1.389  0.8      0.02     357.76      362.73      -0.676   +6.359
mux2_1.a21oi_1.B1   rise  9      in     +2.442  0.8      0.02     310.45      318.04      +2.373   +32.847
mux2_1.a21oi_1.B1   fall  9      in     +1.263  0.8      0.02     378.19      382.97      -0.978   +58.795
mux2_1.a21oi_1.A2   rise  9      in     +1.416  0.8      0.02     375.22      380.54      +2.243   +3.896
mux2_1.a21oi_1.A2   fall  9      in     +0.472  0.8      0.02     437.77      439.84      +0.940   +3.413
mux2_1.xnor2_1.B    rise  9      in     +1.048  0.8      0.02     382.28      386.29      +1.259   +27.445
mux2_1.xnor2_1.B    fall  9      in     +1.647  0.02     0.002    178.76      181.71      +1.631   +4.989
mux2_1.xnor2_1.A    rise  9      in     +1.266  0.8      0.02     392.70      397.67      +2.403   +3.023
mux2_1.xnor2_1.A    fall  9      in     +0.503  0.8      0.02     453.69      455.97      +0.796   +3.655
mux2_1.mux2_1.A0    rise  9      in     +1.891  0.8      0.002    321.08      327.15      +2.302   +14.281
mux2_1.mux2_1.A0    fall  9      in     +0.871  0.8      0.002    363.57      366.74      +0.531   -1.145
mux2_1.mux2_1.S     rise  9      in     +1.033  0.8      0.002    341.73      345.26      +3.573   -0.699
mux2_1.mux2_1.S     fall  9      in     +0.361  0.8      0.002    394.86      396.28      +2.041   +0.689
mux2_1.buf_8.A      rise  9      in     +1.488  0.8      0.002    319.73      324.49      +5.013   -7.317
mux2_1.buf_8.A      fall  9      in     +0.917  0.02     0.002    196.97      198.77      +2.937   -2.193
buf_8.inv_4.A       rise  9      in     -0.841  0.15     0.002    111.94      111.00      +1.645   -11.084
buf_8.inv_4.A       fall  9      in     +1.171  0.8      0.1      280.54      283.82      +1.000   -7.304
buf_8.nand3_1.A     rise  9      in     -0.758  0.02     0.002    102.81      102.03      -0.946   +1.384
buf_8.nand3_1.A     fall  9      in     +0.778  0.8      0.02     266.99      269.07      -0.963   +6.487
buf_8.nand3_1.C     rise  9      in     -0.488  0.15     0.002    161.54      160.75      -0.687   +0.302
buf_8.nand3_1.C     fall  9      in     +0.760  0.8      0.02     275.03      277.11      -1.027   +5.596
buf_8.a21oi_1.B1    rise  9      in     -0.768  0.15     0.002    115.43      114.54      -0.742   +32.352
buf_8.a21oi_1.B1    fall  9      in     +0.702  0.8      0.02     297.13      299.22      -1.075   +70.612
buf_8.a21oi_1.A2    rise  9      in     -0.640  0.15     0.002    144.05      143.13      -0.626   +1.059
buf_8.a21oi_1.A2    fall  9      in     +0.255  0.8      0.002    247.64      248.27      -0.879   +1.532
buf_8.xnor2_1.B     rise  9      in     -0.688  0.15     0.002    140.89      139.92      -0.791   +32.391
buf_8.xnor2_1.B     fall  9      in     +0.821  0.8      0.002    240.14      242.11      -0.700   +2.942
buf_8.xnor2_1.A     rise  9      in     -0.483  0.15     0.002    149.44      148.72      +0.756   +1.312
buf_8.xnor2_1.A     fall  9      in     +0.291  0.8      0.002    249.60      250.32      -0.765   +1.610
buf_8.mux2_1.A0     rise  9      in     -0.708  0.02     0.002    133.13      132.19      -0.573   +12.802
buf_8.mux2_1.A0     fall  9      in     -0.765  0.02     0.02     222.41      220.71      -0.866   -0.771
buf_8.mux2_1.S      rise  9      in     -0.504  0.15     0.002    181.96      181.04      +1.154   +0.634
buf_8.mux2_1.S      fall  9      in     -0.488  0.15     0.02     270.66      269.33      +0.735   +0.354
buf_8.buf_8.A       rise  9      in     -0.538  0.02     0.02     110.25      109.65      +1.572   +1.449
buf_8.buf_8.A       fall  9      in     +0.738  0.8      0.002    243.27      245.06      +1.075   +2.741
issue               rise  1      in     -1.317  0.06     0.05     226.39      223.41      +7.153   -11.911
issue               fall  1      in     -1.750  0.06     0.05     376.36      369.77      +4.085   -14.296
inv_4_x11           rise  1      in     -1.204  0.06     0.05     279.92      276.55      +4.752   -4.075
inv_4_x11           fall  1      in     -1.123  0.06     0.05     285.32      282.12      +5.268   -2.001
fanout4             rise  9      out    -8.269  0.8      0.02     264.49      242.62      +8.034   -41.978
fanout4             fall  9      out    -8.651  0.02     0.02     97.99       89.51       +10.489  -44.646
fanout4_loaded      rise  6      in     +4.296  0.8      0.1      312.78      326.21      +8.548   -13.841
fanout4_loaded      rise  3      out    -3.399  0.8      0.002    215.54      208.21      +8.125   -36.928
fanout4_loaded      fall  6      in     +4.233  0.8      0.1      309.09      322.17      +11.454  -18.649
fanout4_loaded      fall  3      out    -3.033  0.8      0.002    218.46      211.83      +10.591  -39.575
inside_a21oi_1_B1   rise  9      in     +7.421  0.8      0.1      269.08      289.04      +9.161   -15.753
inside_a21oi_1_B1   fall  9      in     +4.865  0.8      0.1      224.92      235.86      +7.391   -18.237
inside_mux2_1_S     rise  9      in     +2.071  0.15     0.1      289.16      295.15      +3.670   -23.627
inside_mux2_1_S     fall  9      in     +1.622  0.8      0.002    228.98      232.69      +5.889   -30.274
==================  ====  =====  =====  ======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is +7.421% (inside_a21oi_1_B1, input rise, 0.8 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -8.651%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  ======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  ======
fanout4            fall  out    0.02     0.02     97.99       89.51       -8.651
fanout4            rise  out    0.8      0.02     264.49      242.62      -8.269
fanout4            fall  out    0.8      0.02     266.68      244.82      -8.196
inside_a21oi_1_B1  rise  in     0.8      0.1      269.08      289.04      +7.421
inside_a21oi_1_B1  rise  in     0.15     0.1      220.31      236.47      +7.337
fanout4            rise  out    0.02     0.02     87.26       80.88       -7.321
fanout4            fall  out    0.02     0.1      153.97      143.60      -6.731
inside_a21oi_1_B1  rise  in     0.02     0.1      198.01      211.32      +6.726
inside_a21oi_1_B1  rise  in     0.15     0.02     158.50      169.00      +6.621
inside_a21oi_1_B1  rise  in     0.8      0.02     207.05      220.43      +6.462
=================  ====  =====  =======  =======  ==========  ==========  ======
