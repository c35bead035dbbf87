.. Written by `tresk paths --corner ss_25C_1p08V --write`; do not edit.

Timed paths at ss_25C_1p08V
===========================

Bound: the end arrival of every path in OpenSTA, with the library named below and no wire, lies within 10% of the same chain run in ngspice from the kit's transistor netlists with the same input edge, the input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond 10% misses. An extra copy of a stage enters a path through its pin capacitance alone, which the fit set of the pin values holds for receivers that drive 5 fF or more, so a path whose extra copies drive less is out of range, reported and gating nothing. The worst error at a stage output before the end (stage%) and the error of the end slew (out_slew%) are reported and not bounded.

Paths: 1156 (chain, input slew, final load and input edge) of 66 chains, from lib/tresk_sg13g2_ss_25C_1p08V.lib.

Runs: 194 ngspice runs and one OpenSTA run. The start of the command that wrote this file made 0 of the ngspice runs and read 194 from the records of earlier starts and commands, in 0 s of child CPU time and 2 s wall.

Made from:

- library sha256 e6a2a718bb2ad13401e62d0fb3592271d0f0516bc553d83c637f45ad95786433
- cases sha256 15298daa69327737b48082c6cafa4716fe7d09bc42db21d4256315b4fd8ee5d4
- deck sha256 8b5cb52cf87f3a3cf07048153bd962f9f634c76d2df9c1ce994fb805c66ab7b3
- tcl sha256 f2901f17f522ca65dfad4fbcd10a617ae55b83648689af18a87028f0e5dfb240

1. Worst end error of each chain and input edge
-----------------------------------------------

Each row holds the worst end error over the chain's slews and loads in range, or out of range, where it lies and the two arrivals there.

==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========
chain               edge  paths  range  end%     slew_ns  load_pf  ngspice_ps  opensta_ps  stage%   out_slew%
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========
inv_4.inv_4.A       rise  9      in     +5.723   0.8      0.1      365.00      385.89      +4.518   -17.703
inv_4.inv_4.A       fall  9      in     +6.034   0.8      0.1      352.31      373.57      +6.996   -21.837
inv_4.nand3_1.A     rise  9      in     +4.768   0.8      0.02     297.25      311.42      -1.207   +14.301
inv_4.nand3_1.A     fall  9      in     +3.268   0.8      0.002    242.93      250.87      -0.837   +8.944
inv_4.nand3_1.C     rise  9      in     +4.549   0.8      0.02     308.49      322.52      -1.672   +16.670
inv_4.nand3_1.C     fall  9      in     +2.782   0.8      0.002    274.28      281.91      +2.029   +3.751
inv_4.a21oi_1.B1    rise  9      in     +3.626   0.8      0.02     345.39      357.92      -2.148   +63.099
inv_4.a21oi_1.B1    fall  9      in     +5.664   0.8      0.02     275.08      290.67      +2.945   +24.914
inv_4.a21oi_1.A2    rise  9      in     +2.429   0.8      0.002    272.81      279.43      -0.487   +4.970
inv_4.a21oi_1.A2    fall  9      in     +3.264   0.8      0.002    247.77      255.85      +2.077   +8.186
inv_4.xnor2_1.B     rise  9      in     +4.262   0.8      0.002    270.65      282.19      +2.140   +10.462
inv_4.xnor2_1.B     fall  9      in     +3.022   0.8      0.02     383.65      395.24      +2.138   +22.579
inv_4.xnor2_1.A     rise  9      in     +2.566   0.8      0.002    292.71      300.22      +0.909   +5.952
inv_4.xnor2_1.A     fall  9      in     +3.456   0.8      0.002    276.71      286.27      +2.812   +7.430
inv_4.mux2_1.A0     rise  9      in     +3.092   0.8      0.002    331.51      341.75      -0.993   -1.317
inv_4.mux2_1.A0     fall  9      in     +4.318   0.8      0.002    293.57      306.24      +2.597   +23.110
inv_4.mux2_1.S      rise  9      in     +2.306   0.8      0.002    376.05      384.72      +2.094   +0.644
inv_4.mux2_1.S      fall  9      in     +3.361   0.8      0.002    328.78      339.83      +4.725   +1.380
inv_4.buf_8.A       rise  9      in     +3.336   0.8      0.002    301.19      311.24      +3.421   +7.706
inv_4.buf_8.A       fall  9      in     +3.602   0.8      0.002    295.94      306.60      +5.885   +4.524
nand3_1.inv_4.A     rise  9      in     -2.198   0.8      0.002    510.85      499.62      +6.398   -36.368
nand3_1.inv_4.A     fall  9      in     +3.578   0.8      0.1      554.89      574.74      +9.259   -36.034
nand3_1.nand3_1.A   rise  9      in     -3.801   0.02     0.002    160.15      154.07      +1.557   -13.000
nand3_1.nand3_1.A   fall  9      in     +3.530   0.8      0.02     548.73      568.11      +2.000   +6.466
nand3_1.nand3_1.C   rise  9      in     -4.212   0.02     0.002    172.83      165.55      -1.501   -8.526
nand3_1.nand3_1.C   fall  9      in     +2.202   0.8      0.002    408.38      417.37      +4.580   +3.825
nand3_1.a21oi_1.B1  rise  9      in     -4.052   0.02     0.002    165.55      158.84      -2.158   +38.848
nand3_1.a21oi_1.B1  fall  9      in     +4.591   0.8      0.02     415.20      434.26      +5.217   +14.994
nand3_1.a21oi_1.A2  rise  9      in     -2.867   0.02     0.002    218.58      212.31      +1.363   +4.396
nand3_1.a21oi_1.A2  fall  9      in     +3.058   0.8      0.02     507.03      522.53      +4.607   +7.208
nand3_1.xnor2_1.B   rise  9      in     +2.738   0.8      0.02     668.54      686.85      +3.008   +6.097
nand3_1.xnor2_1.B   fall  9      in     -2.736   0.02     0.002    145.44      141.46      +2.669   +18.706
nand3_1.xnor2_1.A   rise  9      in     -3.039   0.02     0.002    249.12      241.55      +1.552   +5.078
nand3_1.xnor2_1.A   fall  9      in     +2.682   0.8      0.02     556.49      571.42      +4.960   +6.497
nand3_1.mux2_1.A0   rise  9      in     -2.536   0.02     0.002    279.88      272.78      -1.029   -3.612
nand3_1.mux2_1.A0   fall  9      in     +3.533   0.8      0.002    427.94      443.06      +4.901   +25.085
nand3_1.mux2_1.S    rise  9      in     -3.034   0.02     0.002    335.41      325.23      +4.262   -1.317
nand3_1.mux2_1.S    fall  9      in     -1.762   0.02     0.002    211.11      207.39      +7.997   +1.570
nand3_1.buf_8.A     rise  9      in     -2.798   0.02     0.1      338.42      328.95      +7.698   -12.931
nand3_1.buf_8.A     fall  9      in     +1.940   0.8      0.002    477.23      486.49      +10.624  -11.106
a21oi_1.inv_4.A     rise  9      in     +3.670   0.8      0.1      628.85      651.92      +6.203   -32.342
a21oi_1.inv_4.A     fall  9      in     -1.160   0.02     0.02     264.61      261.54      +7.834   -41.282
a21oi_1.nand3_1.A   rise  9      in     +4.482   0.8      0.02     483.95      505.64      +1.311   +7.385
a21oi_1.nand3_1.A   fall  9      in     -2.286   0.02     0.002    196.33      191.84      +1.630   -6.035
a21oi_1.nand3_1.C   rise  9      in     +4.388   0.8      0.02     495.28      517.01      -1.428   +12.960
a21oi_1.nand3_1.C   fall  9      in     -1.485   0.02     0.002    226.26      222.90      +4.654   -2.520
a21oi_1.a21oi_1.B1  rise  9      in     +3.720   0.8      0.02     529.06      548.74      -1.968   +45.714
a21oi_1.a21oi_1.B1  fall  9      in     -2.539   0.02     0.02     230.99      225.12      +4.783   -9.354
a21oi_1.a21oi_1.A2  rise  9      in     +2.384   0.8      0.02     626.60      641.54      +1.129   +6.312
a21oi_1.a21oi_1.A2  fall  9      in     -1.994   0.02     0.002    199.80      195.81      +4.657   -3.944
a21oi_1.xnor2_1.B   rise  9      in     +4.019   0.8      0.02     644.22      670.11      +2.680   +10.476
a21oi_1.xnor2_1.B   fall  9      in     -3.030   0.02     0.002    221.78      215.06      +2.043   +8.333
a21oi_1.xnor2_1.A   rise  9      in     +1.986   0.8      0.02     671.30      684.63      +1.387   +7.201
a21oi_1.xnor2_1.A   fall  9      in     -1.886   0.02     0.002    238.94      234.44      +4.855   -3.690
a21oi_1.mux2_1.A0   rise  9      in     +2.895   0.8      0.002    511.98      526.80      -0.843   -2.679
a21oi_1.mux2_1.A0   fall  9      in     -1.836   0.02     0.002    248.54      243.98      +4.737   +19.826
a21oi_1.mux2_1.S    rise  9      in     +1.304   0.8      0.002    585.46      593.10      +3.735   +1.819
a21oi_1.mux2_1.S    fall  9      in     -2.565   0.02     0.002    294.54      286.99      +7.839   -2.254
a21oi_1.buf_8.A     rise  9      in     +1.696   0.8      0.002    539.74      548.90      +6.890   -7.669
a21oi_1.buf_8.A     fall  9      in     -1.805   0.02     0.1      341.97      335.80      +10.330  -18.695
xnor2_1.inv_4.A     rise  9      in     +2.267   0.8      0.1      637.56      652.01      +5.230   -32.364
xnor2_1.inv_4.A     fall  9      in     +1.772   0.8      0.1      685.38      697.52      +6.955   -38.715
xnor2_1.nand3_1.A   rise  9      in     -1.901   0.02     0.002    149.53      146.69      +0.745   -7.345
xnor2_1.nand3_1.A   fall  9      in     +1.629   0.8      0.02     655.44      666.12      +1.194   -5.100
xnor2_1.nand3_1.C   rise  9      in     -1.911   0.02     0.002    160.40      157.34      -1.112   +4.033
xnor2_1.nand3_1.C   fall  9      in     +1.374   0.8      0.002    509.88      516.89      +4.012   -2.160
xnor2_1.a21oi_1.B1  rise  9      in     -1.958   0.02     0.002    155.39      152.34      -1.714   +43.865
xnor2_1.a21oi_1.B1  fall  9      in     +2.069   0.8      0.02     521.34      532.13      +3.801   +8.492
xnor2_1.a21oi_1.A2  rise  9      in     -1.144   0.02     0.002    206.36      204.00      +0.622   +2.837
xnor2_1.a21oi_1.A2  fall  9      in     +1.514   0.8      0.02     611.66      620.92      +4.068   -2.902
xnor2_1.xnor2_1.B   rise  9      in     +2.179   0.8      0.02     665.62      680.12      +1.969   +4.932
xnor2_1.xnor2_1.B   fall  9      in     -1.915   0.02     0.002    238.92      234.35      +1.593   +6.618
xnor2_1.xnor2_1.A   rise  9      in     -1.055   0.02     0.002    228.02      225.62      +0.929   +3.547
xnor2_1.xnor2_1.A   fall  9      in     +1.352   0.8      0.02     666.14      675.15      +4.326   -2.882
xnor2_1.mux2_1.A0   rise  9      in     +1.058   0.8      0.002    539.45      545.16      -0.586   -2.584
xnor2_1.mux2_1.A0   fall  9      in     +1.762   0.8      0.002    532.16      541.54      +3.860   +21.538
xnor2_1.mux2_1.S    rise  9      in     -1.304   0.02     0.002    312.93      308.85      +2.877   -0.800
xnor2_1.mux2_1.S    fall  9      in     -1.701   0.02     0.002    312.76      307.44      +6.929   -2.037
xnor2_1.buf_8.A     rise  9      in     -1.366   0.02     0.1      302.63      298.50      +5.727   -7.554
xnor2_1.buf_8.A     fall  9      in     +1.120   0.8      0.002    591.97      598.60      +9.323   -17.568
mux2_1.inv_4.A      rise  9      in     +0.734   0.8      0.1      585.23      589.52      +4.388   -35.480
mux2_1.inv_4.A      fall  9      in     +2.303   0.02     0.1      378.68      387.40      +2.662   -24.927
mux2_1.nand3_1.A    rise  9      in     +1.067   0.02     0.002    216.53      218.84      -1.803   +2.479
mux2_1.nand3_1.A    fall  9      in     -1.204   0.8      0.002    503.22      497.16      -1.974   +6.213
mux2_1.nand3_1.C    rise  9      in     +1.106   0.02     0.002    244.35      247.05      +1.936   +0.738
mux2_1.nand3_1.C    fall  9      in     -0.749   0.8      0.002    513.04      509.20      -2.199   +8.414
mux2_1.a21oi_1.B1   rise  9      in     +1.919   0.8      0.02     510.81      520.61      +2.094   +19.905
mux2_1.a21oi_1.B1   fall  9      in     -1.289   0.8      0.002    508.28      501.73      -2.423   +55.637
mux2_1.a21oi_1.A2   rise  9      in     +1.253   0.02     0.002    216.37      219.08      +1.956   +3.325
mux2_1.a21oi_1.A2   fall  9      in     -0.616   0.8      0.002    559.40      555.95      -1.665   +2.492
mux2_1.xnor2_1.B    rise  9      in     +0.601   0.8      0.02     616.81      620.51      -1.615   +19.230
mux2_1.xnor2_1.B    fall  9      in     +1.843   0.02     0.002    286.47      291.75      -1.490   +5.505
mux2_1.xnor2_1.A    rise  9      in     +0.710   0.8      0.02     630.40      634.88      +1.914   +2.530
mux2_1.xnor2_1.A    fall  9      in     +0.616   0.02     0.002    306.61      308.50      -1.749   +3.612
mux2_1.mux2_1.A0    rise  9      in     +1.361   0.8      0.002    532.75      540.00      +1.940   +18.905
mux2_1.mux2_1.A0    fall  9      in     +0.493   0.02     0.002    349.24      350.96      -1.918   -1.702
mux2_1.mux2_1.S     rise  9      in     +0.551   0.8      0.002    562.31      565.41      +3.201   -0.399
mux2_1.mux2_1.S     fall  9      in     -0.396   0.8      0.002    665.29      662.66      -1.147   -0.568
mux2_1.buf_8.A      rise  9      in     +0.644   0.02     0.002    257.86      259.52      +4.844   -9.790
mux2_1.buf_8.A      fall  9      in     +1.610   0.02     0.002    313.88      318.93      +2.380   +1.432
buf_8.inv_4.A       rise  9      in     +0.760   0.8      0.1      461.09      464.59      +1.756   -12.552
buf_8.inv_4.A       fall  9      in     +0.996   0.8      0.1      492.17      497.08      +1.042   +6.190
buf_8.nand3_1.A     rise  9      in     -0.875   0.02     0.002    151.73      150.40      -0.706   +0.748
buf_8.nand3_1.A     fall  9      in     +0.799   0.8      0.02     472.03      475.80      -0.713   +8.133
buf_8.nand3_1.C     rise  9      in     -0.660   0.02     0.002    175.63      174.47      +0.574   -0.219
buf_8.nand3_1.C     fall  9      in     +0.772   0.8      0.02     483.05      486.78      -0.763   +5.526
buf_8.a21oi_1.B1    rise  9      in     -0.860   0.02     0.002    106.43      105.51      +0.681   +20.333
buf_8.a21oi_1.B1    fall  9      in     +0.594   0.8      0.02     522.82      525.92      -0.812   +62.602
buf_8.a21oi_1.A2    rise  9      in     -0.619   0.02     0.002    146.31      145.40      +0.573   +0.586
buf_8.a21oi_1.A2    fall  9      in     +0.535   0.8      0.002    447.54      449.93      -0.635   +0.720
buf_8.xnor2_1.B     rise  9      in     -0.808   0.02     0.002    145.11      143.94      -0.567   +22.643
buf_8.xnor2_1.B     fall  9      in     +0.769   0.8      0.002    434.94      438.28      -0.516   +1.632
buf_8.xnor2_1.A     rise  9      in     -0.474   0.02     0.002    155.53      154.80      +0.753   +0.559
buf_8.xnor2_1.A     fall  9      in     +0.492   0.8      0.002    450.44      452.66      -0.566   +0.813
buf_8.mux2_1.A0     rise  9      in     -0.668   0.02     0.002    197.67      196.35      +0.618   +19.238
buf_8.mux2_1.A0     fall  9      in     +0.490   0.8      0.002    512.13      514.64      -0.628   -1.267
buf_8.mux2_1.S      rise  9      in     -0.415   0.02     0.002    206.40      205.54      +1.182   +0.306
buf_8.mux2_1.S      fall  9      in     +0.338   0.8      0.002    534.61      536.41      +0.501   -0.182
buf_8.buf_8.A       rise  9      in     +0.578   0.8      0.002    418.18      420.59      +1.573   -1.982
buf_8.buf_8.A       fall  9      in     +0.892   0.8      0.002    439.45      443.37      +0.942   +1.700
issue               rise  1      in     -2.855   0.06     0.05     351.54      341.50      +6.438   -13.438
issue               fall  1      in     -3.051   0.06     0.05     577.79      560.16      +4.587   -14.100
inv_4_x11           rise  1      in     -2.404   0.06     0.05     422.08      411.93      +4.291   -5.249
inv_4_x11           fall  1      in     -2.409   0.06     0.05     434.34      423.88      +3.425   -2.090
fanout4             rise  9      out    -8.449   0.02     0.02     126.63      115.93      +9.617   -39.156
fanout4             fall  9      out    -10.640  0.02     0.02     148.81      132.98      +12.396  -46.295
fanout4_loaded      rise  6      in     +5.184   0.8      0.1      507.31      533.61      +7.218   -10.764
fanout4_loaded      rise  3      out    -1.191   0.8      0.002    375.54      371.06      +9.173   -32.211
fanout4_loaded      fall  6      in     +5.048   0.8      0.1      516.49      542.56      +9.787   -22.662
fanout4_loaded      fall  3      out    +0.586   0.15     0.002    179.25      180.30      +11.990  -39.073
inside_a21oi_1_B1   rise  9      in     +8.638   0.8      0.1      451.99      491.03      +7.569   -20.943
inside_a21oi_1_B1   fall  9      in     +5.840   0.8      0.02     302.99      320.68      +6.442   -24.352
inside_mux2_1_S     rise  9      in     +2.440   0.8      0.1      574.68      588.70      +3.490   -26.601
inside_mux2_1_S     fall  9      in     +2.716   0.8      0.002    412.04      423.23      +5.128   -36.919
==================  ====  =====  =====  =======  =======  =======  ==========  ==========  =======  =========

2. Worst paths
--------------

The worst end error in range is +8.638% (inside_a21oi_1_B1, input rise, 0.8 ns, 0.1 pF), and 0 of 1132 paths in range miss the bound; 24 paths lie out of range, the worst at -10.640%. The ten worst paths are listed in the following table.

=================  ====  =====  =======  =======  ==========  ==========  =======
chain              edge  range  slew_ns  load_pf  ngspice_ps  opensta_ps  end%
=================  ====  =====  =======  =======  ==========  ==========  =======
fanout4            fall  out    0.02     0.02     148.81      132.98      -10.640
inside_a21oi_1_B1  rise  in     0.8      0.1      451.99      491.03      +8.638
fanout4            rise  out    0.02     0.02     126.63      115.93      -8.449
inside_a21oi_1_B1  rise  in     0.15     0.1      344.26      373.28      +8.430
inside_a21oi_1_B1  rise  in     0.02     0.1      300.31      325.29      +8.319
inside_a21oi_1_B1  rise  in     0.8      0.02     365.31      393.38      +7.682
fanout4            fall  out    0.02     0.1      226.98      210.18      -7.402
inside_a21oi_1_B1  rise  in     0.15     0.02     257.63      276.68      +7.394
inside_a21oi_1_B1  rise  in     0.02     0.02     213.68      228.69      +7.022
inside_a21oi_1_B1  rise  in     0.8      0.002    330.80      352.14      +6.453
=================  ====  =====  =======  =======  ==========  ==========  =======
