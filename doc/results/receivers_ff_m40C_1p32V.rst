.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ff_m40C_1p32V
=====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 1587 ngspice runs. The start of the command that wrote this file made 0 of them and read 1587 from the records of earlier starts and commands, in 30 s wall.

Made from:

- library sha256 5e344bf5e5faca791b05d1839a25ca9af488a2f72768e5cc902d9e50c856bc9f
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF   threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     11.7214  10.1927       13.4813   +0.037     +4.393      -3.884     -6.978      +4.501       +9.321        0.9676     0.9988
sg13g2_inv_4    A    fall  24     11.0969  9.9529        13.4816   +0.151     +4.398      -2.618     -6.055      +5.854       +10.236       0.9518     0.9998
sg13g2_nand3_1  A    rise  24     2.9102   2.8297        3.9538    +0.013     +2.705      -0.206     -2.737      +2.698       +7.935        0.9807     0.9997
sg13g2_nand3_1  A    fall  24     2.9033   2.7822        3.9537    +0.244     +4.336      -0.190     -4.155      +3.822       +8.537        0.9347     1.0001
sg13g2_nand3_1  B    rise  24     3.1244   2.8197        3.9003    +0.000     +1.747      -0.772     -2.993      +1.831       +5.319        0.9714     0.9992
sg13g2_nand3_1  B    fall  24     2.8559   2.7991        3.8551    +0.231     +4.103      +0.030     -3.935      +3.610       +8.119        0.9419     0.9997
sg13g2_nand3_1  C    rise  24     3.2725   2.8808        3.8931    -0.036     -1.122      -0.990     -2.934      +1.346       +4.027        0.9608     0.9991
sg13g2_nand3_1  C    fall  24     2.8235   2.8248        3.8425    +0.223     +3.966      +0.227     +3.971      +3.651       +8.048        0.9551     1.0001
sg13g2_a21oi_1  A1   rise  24     2.9453   2.8439        3.8390    +0.004     +3.203      -0.313     -3.213      +2.660       +7.356        0.9804     0.9992
sg13g2_a21oi_1  A1   fall  24     3.0246   2.8128        3.8808    +0.106     -1.825      -0.450     -3.081      +2.237       +4.785        0.9370     0.9998
sg13g2_a21oi_1  A2   rise  24     3.2741   2.8706        3.7856    -0.018     +1.853      -1.210     -3.885      +1.374       +3.974        0.9590     0.9982
sg13g2_a21oi_1  A2   fall  24     3.0127   2.8330        3.7820    +0.095     -1.886      -0.364     -2.911      +1.968       +4.545        0.9446     0.9998
sg13g2_a21oi_1  B1   rise  72     3.1852   2.8388        3.9532    +0.050     +4.775      -1.340     -4.672      +2.911       +8.376        0.9536     0.9993
sg13g2_a21oi_1  B1   fall  72     2.7124   2.7558        3.9537    +0.212     -3.371      +0.340     +3.334      +3.718       +8.139        0.9601     1.0001
sg13g2_xnor2_1  A    rise  48     5.8998   5.2176        6.1690    +0.035     +2.371      -1.495     -4.349      +0.638       +3.333        0.9653     0.9991
sg13g2_xnor2_1  A    fall  48     5.6106   5.1878        6.1489    +0.153     +2.494      -0.694     -3.551      +1.228       +4.007        0.9512     0.9997
sg13g2_xnor2_1  B    rise  48     5.1983   4.6334        5.3055    +0.063     +3.182      -1.278     -5.223      +0.316       +3.543        0.9631     0.9991
sg13g2_xnor2_1  B    fall  48     5.0645   4.7933        5.2826    +0.122     +4.296      -0.444     -4.905      +0.577       +5.015        0.9496     0.9998
sg13g2_mux2_1   A0   rise  48     2.9375   2.5349        3.7170    -0.026     +2.637      -1.155     -3.855      +2.066       +6.307        0.9553     0.9968
sg13g2_mux2_1   A0   fall  48     2.5995   2.5430        3.7168    +0.061     -2.445      -0.083     -2.722      +2.826       +6.952        0.9523     0.9981
sg13g2_mux2_1   A1   rise  48     2.9370   2.5353        3.7171    -0.025     +2.640      -1.152     -3.838      +2.068       +6.308        0.9550     0.9968
sg13g2_mux2_1   A1   fall  48     2.5999   2.5426        3.7169    +0.061     -2.451      -0.085     -2.732      +2.824       +6.950        0.9524     0.9981
sg13g2_mux2_1   S    rise  48     5.8154   4.8088        6.1374    +0.067     +1.856      -1.926     -5.542      +0.704       +2.818        0.9645     0.9984
sg13g2_mux2_1   S    fall  48     5.4888   4.7970        6.1329    +0.133     -1.762      -1.171     -4.389      +1.345       +3.210        0.9505     0.9995
sg13g2_buf_8    A    rise  24     9.2673   7.7086        10.3058   +0.026     +2.643      -4.078     -7.734      +2.537       +5.654        0.9722     0.9986
sg13g2_buf_8    A    fall  24     8.7067   7.5308        10.3046   +0.199     +2.712      -2.772     -6.443      +3.881       +6.718        0.9554     0.9997
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    37.774      +1.788     11.0626
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     56.908      +2.357     10.5742
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    74.566      -0.470     11.8650
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     98.497      +4.393     10.1527
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    70.718      -0.443     11.8473
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     95.877      -0.225     11.7936
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    144.262     -1.627     12.1863
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     175.877     +1.730     11.1767
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    106.889     -0.436     11.8306
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     138.302     -0.413     11.8331
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    172.934     -1.182     12.0551
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     208.024     +0.783     11.4867
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    114.032     -1.298     12.0708
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     146.241     -0.584     11.8894
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    184.501     -1.665     12.2848
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     219.902     +0.684     11.4769
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    107.604     -0.477     11.9276
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     131.673     -0.401     11.8982
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    178.007     -0.431     12.0085
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     202.297     +0.126     11.6389
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    61.465      -0.821     13.0339
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     79.837      -0.693     12.9685
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    127.430     -0.422     12.7404
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     146.958     +0.616     10.1763
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    36.442      +1.922     10.3178
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     57.788      +2.772     9.5253
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    79.080      -0.816     11.3810
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     104.940     +4.398     9.3002
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    110.479     -0.939     11.3154
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     146.770     -0.543     11.2369
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    202.509     -2.180     11.7406
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     242.517     +0.531     10.9297
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    94.282      -0.565     11.2522
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     125.595     +0.493     10.9491
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    185.527     -1.870     11.7275
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     221.633     +1.568     10.5419
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    97.107      -0.972     11.3791
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     128.600     -0.171     11.1500
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    174.301     -1.464     11.6435
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     209.743     +0.969     10.7147
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    119.599     -0.545     11.3460
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     145.153     +0.778     10.7237
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    192.569     -0.636     11.5075
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     218.865     +0.917     10.4943
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    65.267      -0.558     12.0890
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     86.397      -0.059     11.2188
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    126.837     -0.470     12.3234
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     148.772     +1.055     8.1664
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    64.251      +0.642     2.6069
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     250.431     +0.081     2.7653
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    87.540      +2.705     2.2247
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     274.909     +1.106     2.0705
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    83.470      -0.743     3.0782
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     270.245     -0.345     3.1557
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    130.407     +1.536     2.6903
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     316.976     +1.966     2.2782
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    105.608     -2.298     3.3316
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     292.990     -0.999     3.3855
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    152.834     -0.808     3.0297
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     341.230     +0.277     2.8255
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    113.481     -1.882     3.2837
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     301.528     -0.860     3.3334
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    168.032     +0.545     2.8091
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     356.629     +1.127     2.5051
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    120.790     -0.567     3.1106
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     307.231     -0.297     3.1693
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    189.047     +0.051     2.8867
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     375.740     +0.004     2.9064
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    93.912      -0.981     4.7125
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     279.624     -0.321     4.5784
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    157.778     +0.283     2.2966
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     344.301     +0.089     2.4998
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    40.408      +2.042     2.2736
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     119.875     +0.472     2.4802
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    73.201      +1.355     2.5940
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     154.203     +2.891     1.6855
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    86.966      -3.265     3.3473
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     171.430     -2.038     3.3642
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    156.892     -1.449     3.1114
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     244.032     +2.169     2.4914
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    79.371      -0.783     3.0363
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     161.579     -0.419     3.0263
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    150.373     +0.257     2.8591
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     234.066     +4.336     1.9161
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    83.344      -1.840     3.2466
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     165.324     -1.133     3.2549
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    145.120     +0.052     2.8942
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     229.808     +2.572     2.2689
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    109.933     -0.372     2.9976
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     189.798     +0.161     2.8368
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    180.664     -0.191     2.9740
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     260.674     +0.881     2.4735
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    73.708      -0.514     3.5805
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     152.994     -0.323     3.7702
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    134.873     +0.475     1.9763
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     214.833     +0.531     1.3658
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    71.653      +0.806     2.6973
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     257.339     +0.161     2.8254
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    95.454      +1.747     2.6308
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     282.350     +0.717     2.5481
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    91.211      -0.454     3.2374
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     277.429     -0.244     3.3043
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    138.280     +1.042     2.9637
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     325.372     +1.194     2.7168
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    113.085     -1.491     3.4271
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     299.878     -0.708     3.4876
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    160.079     -0.543     3.2100
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     348.353     +0.069     3.1022
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    120.895     -1.380     3.4261
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     308.210     -0.666     3.4772
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    175.205     +0.492     3.0275
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     363.578     +0.747     2.8397
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    128.559     -0.394     3.2738
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     314.495     -0.222     3.3254
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    197.127     +0.013     3.1181
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     383.387     -0.040     3.1607
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    101.043     -0.773     4.5976
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     286.382     -0.271     4.5384
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    165.293     +0.162     2.7547
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     351.292     +0.039     2.9374
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    43.163      +1.715     2.2920
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     122.724     +0.426     2.4620
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    76.120      +2.018     2.3849
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     157.075     +2.721     1.6894
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    90.537      -3.524     3.3430
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     174.250     -2.192     3.3592
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    160.903     -1.200     3.0292
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     246.936     +1.934     2.4854
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    82.540      -0.851     3.0029
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     164.390     -0.554     3.0212
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    153.916     +0.755     2.7256
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     236.975     +4.103     1.9132
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    86.500      -1.919     3.2183
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     168.135     -1.251     3.2502
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    148.819     +0.259     2.8101
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     232.679     +2.368     2.2651
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    112.725     -0.326     2.9394
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     192.621     +0.055     2.8329
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    183.461     +0.001     2.8554
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     263.506     +0.779     2.4717
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    76.450      -0.547     3.6025
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     155.864     -0.326     3.7538
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    137.672     +0.598     1.6974
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     217.677     +0.508     1.3671
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    74.904      +0.709     2.8773
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     260.561     +0.150     2.9868
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    98.960      +1.109     2.9428
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     285.632     +0.432     2.9112
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    94.643      -0.437     3.3876
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     280.834     -0.242     3.4667
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    141.473     +0.871     3.1327
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     328.368     +0.806     2.9841
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    116.249     -1.096     3.5109
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     302.886     -0.548     3.5734
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    162.744     -0.207     3.3061
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     350.436     +0.055     3.2541
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    123.979     -1.122     3.5352
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     310.974     -0.568     3.5949
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    177.912     +0.535     3.1634
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     365.620     +0.548     3.0534
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    132.083     -0.442     3.4459
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     318.007     -0.245     3.4981
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    200.779     -0.079     3.3113
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     387.023     -0.094     3.3596
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    104.092     -0.760     4.7406
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     289.426     -0.271     4.6762
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    168.505     +0.047     3.1636
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     354.462     -0.012     3.3320
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    44.726      +1.453     2.3283
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     125.127     +0.390     2.4534
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    77.868      +2.415     2.2543
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     159.459     +2.604     1.6915
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    92.720      -3.734     3.3422
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     176.558     -2.266     3.3499
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    163.431     -0.997     2.9676
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     249.300     +1.806     2.4751
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    84.424      -0.937     2.9859
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     166.730     -0.642     3.0175
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    156.092     +1.143     2.6265
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     239.358     +3.966     1.9058
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    88.363      -2.007     3.2032
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     170.454     -1.315     3.2430
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    151.120     +0.427     2.7477
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     235.052     +2.241     2.2591
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    114.314     -0.312     2.9036
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     194.952     -0.003     2.8249
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    185.089     +0.119     2.7792
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     265.832     +0.721     2.4651
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    77.978      -0.576     3.6247
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     158.257     -0.314     3.7074
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    139.284     +0.656     1.5552
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     220.018     +0.505     1.3274
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    56.401      +0.581     2.7134
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     183.748     +0.108     2.8082
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    81.300      +3.203     2.2112
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     210.005     +1.537     2.0808
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    76.533      -1.035     3.1505
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     204.287     -0.453     3.1799
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    125.023     +1.564     2.7317
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     253.619     +2.692     2.2688
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    99.195      -2.601     3.3766
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     227.861     -1.413     3.4466
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    147.486     -0.873     3.0695
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     278.314     +0.388     2.8509
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    107.362     -2.038     3.3133
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     236.858     -1.205     3.3909
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    162.660     +0.555     2.8462
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     293.830     +1.474     2.5200
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    113.491     -0.774     3.1909
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     241.012     -0.407     3.2135
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    182.295     -0.011     2.9498
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     310.029     -0.004     2.9483
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    85.680      -1.120     4.7081
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     212.743     -0.423     4.5753
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    150.521     +0.242     2.4589
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     278.135     +0.108     2.5497
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    62.567      +1.197     2.4289
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     225.683     +0.295     2.5142
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    93.912      +1.731     2.5176
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     258.168     +0.821     2.3857
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    107.825     -1.825     3.3322
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     272.861     -0.882     3.3832
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    177.149     -0.682     3.1354
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     343.504     +0.428     2.9004
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    100.402     -0.131     3.0527
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     264.825     -0.159     3.1107
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    170.455     +0.809     2.8666
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     335.561     +1.392     2.5324
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    104.395     -1.043     3.2682
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     268.678     -0.513     3.3176
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    165.353     +0.550     2.9119
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     330.618     +0.779     2.7204
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    131.461     -0.124     3.0632
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     295.197     -0.098     3.0912
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    201.697     +0.084     2.9900
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     365.692     +0.118     2.9388
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    95.873      -0.495     3.9072
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     258.796     -0.167     3.8016
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    156.405     +0.324     2.2761
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     319.997     +0.146     2.3439
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    59.904      +0.747     2.9503
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     187.003     +0.219     2.9816
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    85.242      +1.853     2.8166
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     213.326     +0.942     2.7125
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    80.293      -0.706     3.4321
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     207.688     -0.291     3.4404
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    129.187     +1.040     3.1249
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     257.783     +1.601     2.8453
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    102.605     -1.622     3.5710
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     230.672     -0.875     3.6171
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    150.889     -0.465     3.3428
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     280.845     +0.202     3.2221
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    110.682     -1.442     3.5601
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     239.261     -0.808     3.6036
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    166.008     +0.549     3.1722
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     296.112     +1.000     2.9672
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    117.439     -0.614     3.4810
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     244.676     -0.304     3.4837
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    186.541     -0.141     3.3366
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     313.980     -0.084     3.3357
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    88.879      -0.927     4.7638
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     215.821     -0.355     4.6496
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    153.895     +0.034     3.2030
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     281.204     +0.012     3.2280
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    68.087      +1.030     2.4613
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     231.096     +0.290     2.4930
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    100.076     +1.709     2.4858
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     263.842     +0.744     2.4236
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    114.167     -1.886     3.3435
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     278.352     -0.876     3.3738
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    184.040     -0.558     3.1054
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     349.428     +0.351     2.9096
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    106.510     -0.212     3.0601
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     270.305     -0.173     3.1077
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    177.040     +1.009     2.8111
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     341.493     +1.293     2.5486
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    110.429     -1.046     3.2664
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     274.110     -0.506     3.3063
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    171.961     +0.611     2.8840
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     336.427     +0.713     2.7306
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    137.302     -0.168     3.0666
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     300.613     -0.102     3.0833
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    207.742     +0.086     2.9764
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     371.229     +0.091     2.9453
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    101.284     -0.420     3.7953
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     264.197     -0.146     3.7138
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    162.199     +0.305     2.2901
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     325.432     +0.145     2.3274
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    37.606      +1.527     2.7752
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     104.588     +0.312     2.9693
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    37.754      +1.578     2.7607
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     104.730     +0.319     2.9646
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    37.969      +1.572     2.7607
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     105.152     +0.313     2.9678
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    63.746      +1.484     2.9099
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     133.052     +3.442     2.0123
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    63.927      +1.581     2.8913
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     133.262     +3.436     2.0129
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    64.207      +1.644     2.8789
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     133.687     +3.420     2.0146
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    58.441      -1.440     3.4101
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     126.628     -0.521     3.3434
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    58.615      -1.375     3.3987
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     126.795     -0.510     3.3399
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    58.879      -1.395     3.4029
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     127.226     -0.519     3.3431
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    107.099     -0.017     3.1873
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     179.361     +4.768     2.3383
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    107.259     +0.054     3.1787
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     179.571     +4.775     2.3361
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    107.667     +0.081     3.1753
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     180.010     +4.767     2.3359
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    80.498      -2.212     3.5009
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     151.778     -2.112     3.6641
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    80.692      -2.161     3.4938
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     151.953     -2.095     3.6604
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    81.019      -2.217     3.5024
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     152.395     -2.105     3.6642
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    128.068     -1.081     3.3238
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     204.816     +1.153     2.9787
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    128.233     -1.024     3.3168
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     205.025     +1.163     2.9766
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    128.690     -1.039     3.3189
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     205.484     +1.154     2.9780
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    88.552      -1.986     3.4989
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     161.088     -1.513     3.5477
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    88.762      -1.947     3.4928
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     161.282     -1.504     3.5456
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    89.112      -1.988     3.4999
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     161.729     -1.518     3.5501
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    143.346     -0.076     3.1977
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     220.120     +2.513     2.6421
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    143.497     -0.024     3.1893
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     220.335     +2.520     2.6402
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    143.963     -0.026     3.1896
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     220.797     +2.512     2.6412
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    95.450      -1.004     3.4562
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     162.931     -0.532     3.4092
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    95.617      -0.978     3.4489
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     163.089     -0.527     3.4070
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    95.862      -0.989     3.4521
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     163.516     -0.532     3.4095
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    164.682     -0.302     3.3021
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     232.572     +0.193     3.0871
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    164.873     -0.282     3.2945
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     232.759     +0.193     3.0869
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    165.129     -0.281     3.2941
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     233.187     +0.188     3.0893
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    66.651      -1.278     4.6722
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     133.206     -0.731     4.8377
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    66.798      -1.276     4.6662
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     133.335     -0.729     4.8281
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    67.010      -1.279     4.6726
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     133.757     -0.731     4.8374
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    131.927     +0.082     3.0396
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     199.691     +0.186     2.7151
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    132.136     +0.077     3.0496
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     199.876     +0.180     2.7296
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    132.363     +0.087     3.0307
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     200.293     +0.180     2.7302
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    46.223      +1.462     2.1685
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     166.943     +0.240     2.3989
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    54.207      +1.254     2.1394
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     217.870     +0.209     2.3436
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    60.978      +1.004     2.1999
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     225.019     +0.206     2.3368
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    77.800      +2.013     2.2318
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     199.420     +1.889     1.6624
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    84.553      +2.709     2.0102
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     248.912     +1.472     1.6646
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    91.348      +3.176     1.8358
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     256.091     +1.423     1.6701
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    91.676      -3.371     3.1843
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     215.725     -1.778     3.2371
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    98.719      -2.694     3.1181
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     264.553     -1.174     3.1522
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    106.054     -2.529     3.1132
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     271.731     -1.151     3.1551
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    161.196     -1.875     2.9865
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     286.536     +1.442     2.3901
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    167.735     -0.924     2.8516
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     333.935     +1.345     2.3570
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    175.229     -0.265     2.7532
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     341.127     +1.310     2.3590
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    84.111      -0.925     2.8750
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     206.751     -0.550     2.9265
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    91.107      -0.338     2.7767
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     256.253     -0.290     2.8571
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    98.138      -0.217     2.7560
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     263.434     -0.295     2.8633
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    154.567     +0.067     2.7006
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     277.338     +3.146     1.8622
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    160.855     +1.094     2.5151
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     325.338     +2.643     1.8623
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    167.840     +1.921     2.3577
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     332.531     +2.578     1.8653
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    88.093      -1.960     3.0894
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     210.577     -1.075     3.1534
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    95.150      -1.388     3.0005
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     260.152     -0.705     3.0826
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    102.187     -1.264     2.9882
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     267.318     -0.693     3.0865
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    149.640     -0.349     2.7764
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     273.294     +1.673     2.2094
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    156.274     +0.398     2.6367
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     321.452     +1.433     2.1940
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    163.489     +0.937     2.5289
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     328.637     +1.394     2.1968
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    114.703     -0.406     2.8211
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     235.738     -0.071     2.7501
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    121.821     +0.033     2.7029
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     285.885     +0.018     2.7004
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    128.628     +0.122     2.6757
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     293.046     +0.014     2.7030
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    185.049     -0.062     2.7354
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     305.940     +0.537     2.3988
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    191.746     +0.343     2.5795
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     355.604     +0.493     2.3714
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    198.467     +0.569     2.4867
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     362.768     +0.479     2.3742
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    79.646      -0.528     3.5023
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     200.167     -0.271     3.7049
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    87.735      -0.512     3.5953
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     251.199     -0.213     3.7269
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    94.496      -0.547     3.7218
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     258.345     -0.204     3.7085
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    140.153     +0.562     1.5920
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     261.215     +0.387     1.3271
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    147.648     +0.632     1.3831
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     311.630     +0.319     1.3260
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    154.468     +0.663     1.2677
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     318.792     +0.308     1.3391
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    65.385      +1.245     5.3105
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     192.263     +0.386     5.3708
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    79.100      +0.995     5.3282
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     159.930     +0.571     5.2403
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    95.337      +2.371     5.2369
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     223.209     +1.451     4.9896
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    108.891     +1.974     5.2667
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     189.938     +1.298     5.1788
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    90.945      -0.587     6.0731
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     218.324     -0.272     6.0821
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    104.451     -0.441     6.0501
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     185.445     -0.184     6.0104
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    150.075     +0.443     5.8039
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     279.164     +1.431     5.3612
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    163.402     +0.302     5.8282
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     244.821     +0.347     5.7770
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    118.641     -1.278     6.1836
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     247.449     -0.760     6.2293
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    131.896     -0.978     6.1429
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     213.212     -0.615     6.1439
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    174.468     -0.530     6.0145
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     305.557     +0.213     5.8252
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    187.596     -0.489     6.0142
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     269.277     -0.297     5.9989
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    126.475     -1.140     6.1705
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     255.833     -0.666     6.1990
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    139.710     -0.898     6.1368
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     221.091     -0.558     6.1303
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    188.091     +0.162     5.8591
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     319.370     +0.835     5.5714
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    201.227     +0.115     5.8687
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     282.923     +0.146     5.8445
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    127.758     -0.441     6.0932
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     254.923     -0.252     6.1154
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    141.271     -0.326     6.0587
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     222.218     -0.159     6.0207
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    197.620     -0.111     5.9758
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     324.970     -0.022     5.9236
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    211.114     -0.072     5.9524
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     292.099     +0.002     5.8976
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    92.382      -0.723     7.0997
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     219.073     -0.306     7.0915
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    106.197     -0.712     7.2668
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     186.946     -0.326     6.9874
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    157.842     +0.157     5.5627
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     284.915     +0.069     5.6368
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    171.492     +0.135     5.5844
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     252.353     +0.160     5.3543
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    70.901      +1.381     4.8121
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     234.472     +0.383     4.8851
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    79.768      +1.403     4.7338
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     207.112     +0.572     4.6859
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    107.145     +1.941     4.9590
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     271.360     +1.026     4.7659
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    117.798     +2.494     4.7232
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     245.294     +1.234     4.6978
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    128.851     -1.608     5.9605
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     294.232     -0.734     5.9575
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    140.974     -1.607     5.9720
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     268.612     -0.854     5.9756
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    207.964     -0.912     5.8206
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     374.665     +0.389     5.4612
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    221.749     -0.581     5.7492
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     349.396     -0.357     5.7447
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    117.340     -0.392     5.7195
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     281.843     -0.127     5.6914
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    128.536     -0.388     5.7226
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     256.099     -0.194     5.7216
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    196.534     +0.334     5.5196
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     361.778     +1.226     5.0390
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    209.726     +0.706     5.4109
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     337.322     +0.464     5.3992
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    120.800     -0.977     5.8975
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     285.227     -0.390     5.8673
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    131.989     -1.013     5.9171
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     259.551     -0.516     5.9169
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    189.169     +0.247     5.5382
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     354.458     +0.742     5.2313
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    201.978     +0.545     5.4446
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     329.592     +0.352     5.4357
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    145.887     +0.192     5.5165
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     309.755     +0.069     5.5394
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    155.815     +0.379     5.4207
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     283.257     +0.234     5.3980
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    217.496     +0.138     5.5157
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     381.477     +0.201     5.3738
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    227.901     +0.385     5.3414
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     355.375     +0.270     5.3167
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    102.468     -0.310     6.2014
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     265.943     -0.130     6.2465
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    111.338     -0.285     6.1827
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     238.686     -0.113     6.0957
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    163.561     +0.361     4.7424
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     327.317     +0.160     4.8471
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    172.875     +0.616     4.0897
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     300.291     +0.374     4.0086
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    59.916      +0.612     4.9286
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     186.998     +0.147     5.0027
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    74.095      +1.443     4.4313
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     154.174     +0.802     4.3201
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    88.221      +1.180     4.8877
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     216.805     +1.042     4.5610
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    102.599     +3.182     4.2540
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     183.064     +1.973     4.1626
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    84.205      -1.565     5.6354
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     212.085     -0.646     5.6212
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    98.013      +0.406     5.0774
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     178.384     +0.291     5.0423
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    140.589     -1.137     5.4328
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     270.500     +0.850     4.8870
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    154.017     +2.058     4.7428
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     235.019     +1.459     4.7081
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    110.474     -2.562     5.7420
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     239.895     -1.318     5.7560
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    124.024     -0.135     5.2289
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     204.814     -0.127     5.2452
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    164.287     -2.026     5.6177
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     296.304     -0.466     5.3571
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    177.453     +0.982     4.9838
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     258.712     +0.678     4.9835
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    118.112     -2.365     5.7366
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     248.175     -1.184     5.7179
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    131.976     +0.006     5.1969
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     212.854     -0.018     5.2051
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    178.047     -1.127     5.4724
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     310.214     +0.292     5.0863
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    191.658     +1.511     4.8127
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     272.947     +1.080     4.8084
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    121.184     -1.023     5.6334
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     248.705     -0.505     5.6186
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    134.874     +0.258     5.0806
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     215.161     +0.213     5.0453
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    190.706     -0.404     5.4698
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     318.558     -0.170     5.3779
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    204.462     +0.555     4.8118
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     284.816     +0.462     4.7550
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    87.352      -1.022     6.8023
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     214.032     -0.392     6.6527
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    102.043     -0.721     6.5695
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     182.031     -0.303     6.2177
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    152.356     +0.027     5.1427
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     279.831     +0.007     5.1736
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    167.014     +0.370     4.3648
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     247.185     +0.336     4.0883
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    65.235      +1.897     4.0647
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     229.300     +0.471     4.2059
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    78.924      +0.812     4.5530
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     202.582     +0.354     4.4996
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    99.689      +4.296     3.7606
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     264.484     +2.110     3.4492
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    116.468     +0.564     4.8625
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     240.939     +0.263     4.8710
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    120.834     -0.469     5.1561
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     287.370     -0.207     5.1535
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    138.474     -3.711     5.9077
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     263.223     -2.040     5.9345
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    197.833     +1.144     4.8211
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     365.282     +2.260     4.2710
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    218.671     -3.071     5.8013
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     343.957     -2.018     5.8213
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    109.626     +1.013     4.8126
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     275.112     +0.408     4.8275
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    126.634     -2.074     5.6696
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     251.202     -1.131     5.7111
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    186.899     +2.662     4.3930
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     352.382     +3.269     3.6672
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    207.208     -1.565     5.5106
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     332.466     -1.056     5.5445
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    113.262     +0.150     5.0250
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     278.593     +0.056     5.0309
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    130.107     -2.587     5.8586
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     254.633     -1.402     5.8956
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    180.440     +2.066     4.5023
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     346.346     +2.177     4.0381
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    199.410     -1.388     5.4895
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     324.509     -0.921     5.5212
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    138.081     +1.449     4.3980
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     302.498     +0.647     4.4237
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    154.574     -0.668     5.4039
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     278.762     -0.387     5.4129
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    209.229     +1.399     4.2254
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     373.644     +1.035     4.0679
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    226.546     -0.481     5.4047
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     350.967     -0.337     5.4306
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    97.470      -0.272     5.5799
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     261.323     -0.110     5.6089
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    110.605     -0.432     5.9302
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     234.181     -0.154     5.7104
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    157.885     +0.850     3.1039
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     322.203     +0.387     3.2648
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    171.974     +0.345     4.2067
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     295.806     +0.261     3.9591
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    78.706      +0.595     2.6070
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     161.221     +0.294     2.6032
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    76.470      +0.570     2.6270
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     160.176     +0.322     2.5707
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    103.376     +2.637     2.1606
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     185.950     +1.501     2.1453
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    101.149     +2.146     2.3136
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     185.008     +1.297     2.2536
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    98.653      -0.435     3.0484
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     181.277     -0.297     3.0767
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    96.353      -0.611     3.0914
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     180.221     -0.346     3.1001
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    146.534     +1.954     2.6214
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     229.288     +1.299     2.6098
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    144.447     +1.216     2.7423
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     228.637     +0.910     2.7081
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    121.135     -1.710     3.2893
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     203.946     -1.154     3.3345
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    118.712     -1.881     3.3211
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     202.872     -1.235     3.3628
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    168.947     -0.185     2.9678
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     251.945     -0.178     2.9811
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    166.524     -0.640     3.0419
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     251.085     -0.451     3.0477
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    129.338     -1.455     3.2591
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     212.177     -1.001     3.2979
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    126.878     -1.677     3.3054
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     211.101     -1.108     3.3373
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    184.233     +0.889     2.7555
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     267.219     +0.585     2.7647
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    181.845     +0.420     2.8521
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     266.387     +0.309     2.8461
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    135.710     -0.471     3.1159
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     218.321     -0.336     3.1421
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    133.467     -0.570     3.1519
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     217.305     -0.363     3.1594
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    204.453     +0.156     2.8635
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     287.071     +0.074     2.8879
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    202.221     +0.016     2.9297
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     286.084     +0.006     2.9333
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    108.148     -0.951     4.8027
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     190.622     -0.517     4.7224
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    105.987     -1.015     4.9088
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     189.650     -0.507     4.6971
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    173.029     +0.204     2.4673
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     255.533     +0.143     2.4509
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    170.698     +0.151     2.5917
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     254.425     +0.140     2.4613
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    90.898      +0.436     2.2623
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     168.974     +0.134     2.4066
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    92.738      +0.501     2.2098
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     166.658     +0.227     2.2823
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    120.894     +2.079     1.8366
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     199.103     +1.254     1.8499
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    122.598     +2.422     1.7110
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     196.607     +1.505     1.7189
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    135.494     -2.445     3.0978
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     214.146     -1.797     3.1698
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    137.349     -2.213     3.0538
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     211.752     -1.650     3.1166
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    204.698     -0.535     2.6959
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     283.678     -0.386     2.6948
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    206.109     -0.017     2.6026
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     280.715     -0.042     2.6099
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    127.669     -0.528     2.7384
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     206.077     -0.531     2.8218
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    129.490     -0.324     2.6854
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     203.714     -0.385     2.7586
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    197.198     +1.500     2.2740
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     275.814     +1.173     2.2480
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    198.526     +2.050     2.1537
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     272.879     +1.534     2.1445
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    131.752     -1.324     2.9745
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     210.149     -1.045     3.0645
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    133.610     -1.156     2.9294
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     207.826     -0.929     3.0076
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    192.871     +0.651     2.4518
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     271.512     +0.476     2.4489
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    194.435     +1.055     2.3590
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     268.797     +0.754     2.3637
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    158.119     -0.069     2.6252
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     236.307     -0.158     2.6872
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    159.948     +0.043     2.5834
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     233.981     -0.058     2.6316
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    227.900     +0.320     2.4530
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     306.107     +0.184     2.4874
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    229.576     +0.501     2.3693
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     303.625     +0.328     2.4011
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    124.573     -0.635     4.1660
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     202.624     -0.462     4.4528
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    126.401     -0.577     4.0282
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     200.305     -0.399     4.1655
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    184.352     +0.421     1.4978
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     262.416     +0.242     1.6902
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    186.216     +0.491     1.3112
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     260.120     +0.322     1.4146
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    78.591      +0.593     2.6082
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     161.061     +0.291     2.6057
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    76.538      +0.571     2.6254
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     160.237     +0.323     2.5682
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    103.269     +2.640     2.1603
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     185.803     +1.504     2.1444
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    101.178     +2.146     2.3129
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     185.031     +1.297     2.2530
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    98.533      -0.435     3.0478
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     181.116     -0.298     3.0764
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    96.392      -0.601     3.0886
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     180.254     -0.342     3.0976
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    146.453     +1.949     2.6219
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     229.175     +1.297     2.6102
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    144.460     +1.215     2.7420
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     228.646     +0.910     2.7077
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    121.028     -1.720     3.2904
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     203.802     -1.161     3.3359
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    118.735     -1.869     3.3186
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     202.890     -1.229     3.3607
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    168.867     -0.191     2.9684
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     251.836     -0.184     2.9819
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    166.533     -0.638     3.0413
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     251.092     -0.451     3.0471
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    129.236     -1.463     3.2600
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     212.039     -1.007     3.2992
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    126.897     -1.667     3.3032
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     211.116     -1.104     3.3355
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    184.154     +0.885     2.7561
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     267.111     +0.581     2.7655
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    181.855     +0.420     2.8516
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     266.394     +0.310     2.8457
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    135.591     -0.471     3.1153
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     218.159     -0.337     3.1419
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    133.512     -0.560     3.1482
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     217.344     -0.357     3.1557
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    204.335     +0.155     2.8634
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     286.913     +0.074     2.8880
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    202.258     +0.019     2.9281
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     286.115     +0.007     2.9321
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    108.040     -0.948     4.8009
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     190.468     -0.516     4.7229
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    106.062     -1.006     4.8997
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     189.717     -0.500     4.6813
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    172.906     +0.208     2.4592
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     255.366     +0.146     2.4422
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    170.748     +0.153     2.5873
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     254.468     +0.141     2.4570
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    90.853      +0.434     2.2660
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     168.932     +0.136     2.4055
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    92.807      +0.500     2.2119
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     166.771     +0.226     2.2851
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    120.879     +2.079     1.8372
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     199.092     +1.255     1.8493
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    122.674     +2.417     1.7122
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     196.724     +1.502     1.7203
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    135.487     -2.451     3.0993
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     214.140     -1.798     3.1704
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    137.418     -2.207     3.0535
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     211.858     -1.644     3.1157
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    204.699     -0.536     2.6966
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     283.678     -0.385     2.6950
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    206.162     -0.013     2.6022
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     280.800     -0.040     2.6096
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    127.656     -0.531     2.7395
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     206.067     -0.530     2.8220
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    129.566     -0.322     2.6855
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     203.829     -0.382     2.7582
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    197.195     +1.500     2.2746
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     275.812     +1.174     2.2481
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    198.585     +2.052     2.1537
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     272.973     +1.534     2.1448
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    131.739     -1.328     2.9758
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     210.138     -1.045     3.0648
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    133.686     -1.154     2.9297
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     207.941     -0.926     3.0072
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    192.867     +0.649     2.4526
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     271.510     +0.477     2.4491
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    194.495     +1.057     2.3588
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     268.892     +0.754     2.3638
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    158.097     -0.072     2.6266
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     236.288     -0.158     2.6875
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    160.031     +0.039     2.5852
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     234.106     -0.061     2.6333
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    227.885     +0.320     2.4535
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     306.094     +0.185     2.4870
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    229.656     +0.500     2.3704
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     303.745     +0.327     2.4020
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    124.528     -0.640     4.1751
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     202.582     -0.463     4.4515
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    126.470     -0.580     4.0325
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     200.417     -0.401     4.1696
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    184.326     +0.419     1.5026
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     262.394     +0.242     1.6885
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    186.299     +0.487     1.3220
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     260.246     +0.319     1.4249
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    84.402      +1.029     5.1888
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     166.808     +0.550     5.1545
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    118.341     +1.023     4.9592
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     192.233     +0.598     5.0024
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    114.665     +1.856     5.1949
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     197.129     +1.168     5.1469
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    148.906     +1.776     5.0438
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     222.807     +1.167     5.0568
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    110.103     -0.612     6.0326
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     192.594     -0.353     6.0330
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    143.835     +0.253     5.6981
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     217.733     +0.145     5.7136
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    170.312     -0.177     5.8587
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     253.012     -0.032     5.8270
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    202.368     +1.006     5.5194
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     276.262     +0.727     5.5233
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    138.341     -1.619     6.2309
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     221.059     -1.069     6.2507
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    170.734     +0.076     5.7915
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     244.641     +0.031     5.8012
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    195.009     -1.166     6.0953
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     277.975     -0.829     6.0975
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    225.751     +0.593     5.6484
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     299.670     +0.429     5.6548
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    146.384     -1.562     6.2408
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     229.150     -1.044     6.2574
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    178.706     +0.083     5.7880
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     252.615     +0.039     5.7972
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    208.722     -0.479     5.9486
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     291.685     -0.331     5.9430
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    239.712     +0.916     5.5186
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     313.618     +0.689     5.5236
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    146.929     -0.504     6.0683
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     229.386     -0.317     6.0637
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    180.563     +0.140     5.7316
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     254.453     +0.081     5.7471
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    216.901     -0.204     5.9676
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     299.376     -0.138     5.9571
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    250.559     +0.267     5.5856
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     324.449     +0.194     5.5992
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    111.563     -0.643     7.1079
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     193.955     -0.341     7.0070
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    145.535     -0.437     6.9075
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     219.400     -0.310     6.9792
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    177.083     +0.099     5.5792
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     259.504     +0.085     5.5187
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    211.316     +0.233     5.1596
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     285.210     +0.154     5.2301
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    99.326      +0.946     4.7218
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     173.171     +0.509     4.7699
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    103.793     +1.363     4.3617
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     186.239     +0.787     4.3208
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    135.465     +1.563     4.8298
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     209.369     +1.057     4.8040
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    141.000     +1.734     4.7317
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     223.453     +1.120     4.7145
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    157.655     -1.762     5.9528
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     231.985     -1.313     5.9929
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    161.337     -0.336     5.5785
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     243.800     -0.202     5.5702
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    237.614     -1.259     5.8156
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     312.252     -0.947     5.8090
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    240.117     -0.033     5.4975
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     322.594     -0.008     5.4918
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    145.865     -0.563     5.6812
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     219.914     -0.423     5.7047
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    150.367     +0.324     5.3754
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     232.840     +0.224     5.3676
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    225.618     +0.079     5.4643
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     299.883     +0.156     5.4252
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    229.717     +0.729     5.2561
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     312.171     +0.560     5.2461
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    149.367     -1.067     5.8719
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     223.413     -0.770     5.8981
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    153.854     -0.187     5.5573
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     236.309     -0.100     5.5453
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    217.957     +0.052     5.4714
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     292.209     +0.080     5.4531
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    222.171     +0.798     5.2141
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     304.629     +0.603     5.2042
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    174.099     +0.128     5.4139
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     247.985     +0.055     5.4425
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    178.847     +0.638     5.1149
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     261.299     +0.455     5.0989
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    245.765     +0.120     5.3957
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     319.660     +0.099     5.3898
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    250.777     +0.427     5.1525
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     333.224     +0.339     5.1343
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    131.078     -0.348     6.3372
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     204.925     -0.253     6.4534
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    135.598     -0.106     5.7465
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     218.045     -0.044     5.6595
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    192.169     +0.220     4.8674
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     266.017     +0.139     4.9442
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    197.087     +0.463     4.1690
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     279.562     +0.335     4.1352
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    57.152      +2.000     8.2711
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     70.195      +1.084     8.6069
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    94.805      +2.643     8.3558
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     108.125     +2.110     8.4430
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    90.681      -0.442     9.4078
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     104.281     -1.084     9.6589
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    163.172     +1.023     8.9592
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     177.828     +0.419     9.1310
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    126.603     -0.606     9.4091
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     141.191     -1.550     9.6672
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    191.243     +0.350     9.1673
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     206.674     -0.450     9.4048
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    134.579     -0.376     9.3723
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     149.273     -1.288     9.6599
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    203.854     +0.478     9.1084
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     219.272     -0.223     9.3458
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    126.915     -0.633     9.5492
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     140.452     -1.095     9.8018
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    197.487     -0.325     9.4825
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     211.053     -0.626     9.7068
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    81.788      -0.605     10.3826
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     94.772      -0.908     11.2193
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    148.413     +0.483     8.0256
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     161.440     +0.248     8.5750
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    58.856      +2.423     7.2867
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     71.564      +1.258     7.8136
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    102.445     +2.712     7.6252
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     115.284     +2.152     7.7463
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    134.895     -0.553     8.8405
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     149.079     -1.471     9.1019
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    224.976     -0.179     8.7504
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     239.910     -0.776     8.9325
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    118.064     -0.104     8.7343
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     131.623     -0.857     8.9583
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    208.388     +0.606     8.5347
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     222.617     +0.143     8.6638
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    121.187     -0.766     8.9203
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     134.750     -1.449     9.1619
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    197.811     +0.767     8.4760
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     211.905     +0.229     8.6334
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    141.514     +0.125     8.6462
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     154.500     -0.300     8.8640
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    214.760     +0.106     8.6365
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     227.794     -0.153     8.8131
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    88.752      -0.003     8.7122
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     101.430     -0.511     9.9493
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    150.850     +0.853     6.6630
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     163.532     +0.522     7.2855
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
