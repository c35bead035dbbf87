.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ff_25C_1p32V
====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 1662 ngspice runs. The start of the command that wrote this file made 0 of them and read 1662 from the records of earlier starts and commands, in 31 s wall.

Made from:

- library sha256 9a38f26e7c349f1902b0408a033b6597953806ac1981ca3f3efadb44f3b870c8
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF   threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     11.7377  10.2372       13.4109   +0.057     +4.118      -3.854     -7.226      +4.366       +8.634        0.9601     0.9987
sg13g2_inv_4    A    fall  24     11.1344  10.0110       13.4113   +0.166     +4.526      -2.621     -6.165      +5.709       +10.161       0.9467     0.9995
sg13g2_nand3_1  A    rise  24     2.8942   2.8042        3.9363    +0.015     +2.544      -0.229     -2.735      +2.695       +8.255        0.9807     1.0004
sg13g2_nand3_1  A    fall  24     2.9204   2.7920        3.9362    +0.242     +4.226      -0.215     -4.056      +3.697       +8.176        0.9328     0.9998
sg13g2_nand3_1  B    rise  24     3.1144   2.8320        3.8824    +0.005     +1.634      -0.702     -2.755      +1.804       +5.441        0.9671     1.0000
sg13g2_nand3_1  B    fall  24     2.8789   2.8050        3.8561    +0.229     +4.023      -0.030     -3.950      +3.515       +7.827        0.9403     0.9992
sg13g2_nand3_1  C    rise  24     3.2682   2.9155        3.8739    -0.028     -1.037      -0.873     -2.571      +1.306       +4.034        0.9531     0.9996
sg13g2_nand3_1  C    fall  24     2.8480   2.8300        3.8420    +0.220     +3.891      +0.158     +3.815      +3.541       +7.746        0.9538     0.9999
sg13g2_a21oi_1  A1   rise  24     2.9601   2.8205        3.8428    +0.010     +2.911      -0.423     -3.319      +2.613       +7.474        0.9800     1.0004
sg13g2_a21oi_1  A1   fall  24     3.0481   2.8428        3.8621    +0.108     +1.808      -0.422     -2.914      +2.104       +4.552        0.9334     0.9992
sg13g2_a21oi_1  A2   rise  24     3.2869   2.9057        3.7894    -0.009     +1.659      -1.121     -3.553      +1.341       +3.966        0.9508     0.9998
sg13g2_a21oi_1  A2   fall  24     3.0379   2.8638        3.7817    +0.097     -1.796      -0.340     -2.783      +1.874       +4.317        0.9409     0.9993
sg13g2_a21oi_1  B1   rise  72     3.2081   2.8342        3.9357    +0.057     +4.620      -1.437     -4.647      +2.764       +8.080        0.9491     1.0006
sg13g2_a21oi_1  B1   fall  72     2.7361   2.7504        3.9360    +0.211     -3.287      +0.252     +3.285      +3.581       +7.966        0.9598     0.9999
sg13g2_xnor2_1  A    rise  48     5.8634   5.2487        6.1640    +0.027     +2.012      -1.359     -4.031      +0.684       +2.952        0.9593     0.9988
sg13g2_xnor2_1  A    fall  48     5.6130   5.2333        6.1458    +0.143     +2.440      -0.619     -3.214      +1.199       +3.864        0.9474     0.9993
sg13g2_xnor2_1  B    rise  48     5.1655   4.6334        5.2731    +0.059     +2.814      -1.210     -5.050      +0.315       +3.154        0.9604     0.9989
sg13g2_xnor2_1  B    fall  48     5.0704   4.8147        5.2520    +0.109     +4.296      -0.429     -4.648      +0.491       +4.888        0.9456     0.9995
sg13g2_mux2_1   A0   rise  48     2.9575   2.5289        3.7002    -0.017     +2.333      -1.204     -3.831      +1.949       +6.118        0.9532     0.9976
sg13g2_mux2_1   A0   fall  48     2.6331   2.5401        3.7004    +0.057     -2.407      -0.176     -2.867      +2.667       +6.684        0.9521     0.9975
sg13g2_mux2_1   A1   rise  48     2.9572   2.5294        3.7001    -0.016     +2.334      -1.201     -3.813      +1.951       +6.118        0.9530     0.9976
sg13g2_mux2_1   A1   fall  48     2.6334   2.5397        3.7004    +0.057     -2.412      -0.179     -2.876      +2.666       +6.682        0.9523     0.9975
sg13g2_mux2_1   S    rise  48     5.7896   4.8486        6.1315    +0.051     -1.549      -1.815     -5.251      +0.714       +2.581        0.9573     0.9979
sg13g2_mux2_1   S    fall  48     5.4985   4.8483        6.1231    +0.111     +1.641      -1.117     -4.126      +1.279       +3.004        0.9455     0.9990
sg13g2_buf_8    A    rise  24     9.2749   7.7215        10.2530   +0.023     +2.440      -4.001     -7.361      +2.425       +5.176        0.9680     0.9984
sg13g2_buf_8    A    fall  24     8.7101   7.5682        10.2518   +0.167     +2.747      -2.706     -6.044      +3.775       +6.676        0.9524     0.9994
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    37.623      +1.873     11.0604
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     57.881      +2.307     10.6148
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    73.413      -0.521     11.9001
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     98.500      +4.118     10.2122
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    71.154      -0.189     11.7899
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     97.620      -0.062     11.7572
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    140.078     -1.750     12.2172
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     172.420     +1.753     11.2023
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    108.210     -0.393     11.8339
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     140.711     -0.260     11.8073
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    168.486     -1.391     12.1245
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     204.215     +0.842     11.4826
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    115.780     -1.329     12.0889
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     149.196     -0.517     11.8850
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    180.721     -1.926     12.3686
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     216.987     +0.538     11.5495
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    109.474     -0.256     11.8452
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     134.877     -0.170     11.8109
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    174.033     -0.300     11.9227
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     199.653     +0.311     11.5476
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    61.397      -0.842     13.0182
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     80.902      -0.689     12.9340
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    120.981     -0.400     12.6450
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     141.658     +0.611     10.2820
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    35.920      +1.996     10.3556
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     58.554      +2.716     9.6102
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    73.577      -0.836     11.4131
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     100.791     +4.526     9.3052
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    112.492     -0.888     11.3361
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     150.192     -0.472     11.2544
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    200.885     -2.289     11.7977
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     241.357     +0.552     10.9627
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    95.746      -0.549     11.2811
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     128.746     +0.438     11.0049
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    181.229     -2.049     11.8103
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     218.320     +1.481     10.6032
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    98.245      -0.918     11.3921
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     131.406     -0.161     11.1835
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    166.926     -1.619     11.7016
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     203.629     +0.961     10.7725
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    121.607     -0.346     11.2864
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     148.697     +0.906     10.7130
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    193.046     -0.500     11.4534
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     220.815     +0.995     10.4846
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    65.656      -0.580     12.1199
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     88.076      -0.059     11.2521
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    124.726     -0.396     12.1436
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     148.004     +1.068     8.2117
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    65.675      +0.662     2.5751
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     260.466     +0.064     2.7748
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    89.362      +2.544     2.2069
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     285.561     +0.857     2.1839
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    85.203      -0.711     3.0546
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     280.587     -0.364     3.1578
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    128.422     +1.620     2.6641
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     323.380     +1.887     2.2666
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    107.678     -2.236     3.2969
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     303.710     -0.995     3.3709
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    150.727     -0.679     2.9951
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     347.595     +0.333     2.7878
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    116.161     -1.848     3.2567
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     312.871     -0.887     3.3356
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    166.807     +0.539     2.7937
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     363.865     +1.053     2.5004
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    123.453     -0.456     3.0506
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     318.544     -0.277     3.1330
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    185.787     +0.125     2.8404
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     381.079     +0.015     2.8815
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    95.286      -0.937     4.5889
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     289.672     -0.326     4.5929
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    153.125     +0.312     2.2194
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     348.263     +0.064     2.5855
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    40.621      +2.055     2.2880
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     124.832     +0.414     2.5361
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    69.342      +1.724     2.5332
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     155.915     +2.464     1.8167
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    88.600      -3.101     3.3391
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     178.422     -2.182     3.4257
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    156.107     -1.126     3.0845
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     248.713     +2.030     2.5190
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    80.943      -0.957     3.0807
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     168.285     -0.629     3.1072
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    146.936     +0.374     2.8567
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     235.958     +4.226     1.9330
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    84.495      -1.950     3.2750
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     171.594     -1.276     3.3179
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    138.505     +0.157     2.8924
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     228.621     +2.565     2.2661
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    111.966     -0.202     2.9710
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     196.623     +0.183     2.8442
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    181.531     -0.054     2.9408
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     266.351     +0.872     2.4797
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    74.818      -0.446     3.5024
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     158.871     -0.327     3.8094
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    133.761     +0.534     1.8691
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     218.528     +0.471     1.4921
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    73.292      +0.770     2.6943
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     267.612     +0.131     2.8595
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    96.938      +1.634     2.6204
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     292.707     +0.566     2.6166
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    92.975      -0.393     3.2126
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     287.886     -0.244     3.2980
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    135.669     +1.041     2.9544
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     331.450     +1.134     2.7124
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    114.970     -1.351     3.3869
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     310.549     -0.673     3.4658
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    157.283     -0.500     3.1939
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     354.315     +0.105     3.0789
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    123.275     -1.315     3.4025
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     319.405     -0.664     3.4741
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    173.222     +0.408     3.0332
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     370.376     +0.669     2.8481
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    131.356     -0.287     3.2206
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     325.991     -0.196     3.2897
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    193.908     +0.080     3.0779
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     388.872     -0.022     3.1340
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    102.651     -0.721     4.4707
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     296.611     -0.254     4.4411
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    160.723     +0.172     2.7200
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     355.379     +0.025     2.9888
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    43.572      +1.682     2.3230
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     127.854     +0.379     2.5159
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    72.511      +2.324     2.3421
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     158.964     +2.306     1.8262
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    92.441      -3.410     3.3480
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     181.386     -2.297     3.4184
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    160.360     -0.886     3.0092
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     251.763     +1.841     2.5116
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    84.354      -1.061     3.0599
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     171.262     -0.740     3.1022
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    150.722     +0.887     2.7266
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     239.031     +4.023     1.9298
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    87.888      -2.062     3.2592
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     174.554     -1.362     3.3099
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    142.464     +0.407     2.8055
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     231.665     +2.385     2.2642
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    114.946     -0.165     2.9206
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     199.615     +0.090     2.8408
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    184.526     +0.122     2.8329
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     269.342     +0.787     2.4771
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    77.761      -0.508     3.5681
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     161.919     -0.332     3.8052
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    136.762     +0.624     1.6497
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     221.526     +0.457     1.4727
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    76.585      +0.668     2.8842
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     270.887     +0.117     3.0361
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    100.278     +0.982     2.9549
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     295.737     +0.327     2.9684
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    96.384      -0.346     3.3651
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     291.263     -0.222     3.4542
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    138.483     +0.821     3.1363
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     334.074     +0.753     2.9875
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    118.003     -0.908     3.4663
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     313.405     -0.491     3.5444
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    159.491     -0.198     3.3008
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     355.939     +0.071     3.2431
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    126.172     -1.037     3.5135
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     321.958     -0.551     3.5898
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    175.443     +0.400     3.1854
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     371.916     +0.463     3.0739
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    134.886     -0.314     3.3887
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     329.531     -0.211     3.4612
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    197.541     -0.015     3.2756
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     392.492     -0.069     3.3334
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    105.745     -0.692     4.5855
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     299.728     -0.256     4.5941
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    163.926     +0.056     3.1362
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     358.550     -0.023     3.3830
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    45.260      +1.429     2.3563
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     130.449     +0.331     2.5211
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    74.425      +2.702     2.2161
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     161.532     +2.195     1.8308
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    94.804      -3.641     3.3520
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     183.889     -2.370     3.4114
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    163.057     -0.700     2.9511
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     254.328     +1.714     2.5036
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    86.399      -1.148     3.0450
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     173.779     -0.816     3.0978
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    153.080     +1.269     2.6297
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     241.595     +3.891     1.9228
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    89.911      -2.152     3.2463
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     177.064     -1.425     3.3048
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    144.944     +0.598     2.7396
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     234.206     +2.270     2.2580
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    116.662     -0.145     2.8849
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     202.122     +0.035     2.8330
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    186.272     +0.243     2.7563
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     271.848     +0.733     2.4706
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    79.418      -0.535     3.5900
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     164.494     -0.325     3.7762
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    138.502     +0.681     1.5085
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     224.057     +0.450     1.4498
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    57.682      +0.529     2.7440
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     191.418     +0.091     2.8390
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    82.882      +2.911     2.2469
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     218.395     +1.180     2.2348
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    78.119      -0.980     3.1546
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     212.269     -0.432     3.1878
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    122.689     +1.601     2.7427
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     257.722     +2.654     2.2722
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    101.092     -2.466     3.3641
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     236.237     -1.321     3.4349
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    145.011     -0.749     3.0673
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     282.417     +0.538     2.8235
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    109.853     -1.963     3.3125
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     245.889     -1.161     3.3957
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    161.060     +0.483     2.8731
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     298.803     +1.443     2.5284
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    116.058     -0.637     3.1569
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     249.993     -0.339     3.1808
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    178.911     +0.076     2.9294
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     313.045     +0.042     2.9310
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    86.942      -1.121     4.6953
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     220.412     -0.421     4.5876
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    145.712     +0.206     2.5474
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     279.723     +0.075     2.6769
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    63.737      +1.143     2.4692
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     235.444     +0.270     2.5631
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    90.642      +1.808     2.5120
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     263.811     +0.731     2.4392
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    109.947     -1.701     3.3377
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     283.876     -0.868     3.4139
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    176.433     -0.582     3.1452
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     351.714     +0.455     2.9087
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    102.563     -0.259     3.1039
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     275.781     -0.222     3.1706
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    167.123     +0.731     2.9048
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     341.075     +1.374     2.5408
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    106.147     -1.089     3.3006
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     279.213     -0.534     3.3573
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    158.920     +0.462     2.9526
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     333.098     +0.798     2.7266
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    134.241     -0.013     3.0523
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     306.641     -0.050     3.0826
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    203.216     +0.164     2.9785
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     375.880     +0.154     2.9303
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    97.927      -0.470     3.8881
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     269.452     -0.159     3.7996
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    156.097     +0.322     2.2812
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     328.328     +0.137     2.3762
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    61.227      +0.658     2.9940
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     194.722     +0.185     3.0283
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    86.381      +1.659     2.8487
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     221.102     +0.743     2.8013
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    81.759      -0.609     3.4297
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     215.563     -0.248     3.4374
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    126.209     +0.986     3.1461
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     261.299     +1.556     2.8560
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    104.197     -1.401     3.5444
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     238.766     -0.763     3.5929
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    147.717     -0.448     3.3536
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     284.279     +0.272     3.2138
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    112.769     -1.325     3.5520
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     247.896     -0.749     3.6005
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    163.652     +0.393     3.2131
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     300.372     +0.923     2.9922
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    119.975     -0.477     3.4440
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     253.637     -0.236     3.4483
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    183.060     -0.072     3.3180
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     316.931     -0.039     3.3150
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    90.189      -0.899     4.7086
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     223.531     -0.342     4.6170
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    149.000     +0.008     3.2694
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     282.707     -0.002     3.2955
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    69.579      +0.976     2.5047
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     241.089     +0.271     2.5317
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    97.220      +1.754     2.4872
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     269.735     +0.657     2.4808
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    116.737     -1.796     3.3571
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     289.611     -0.858     3.4039
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    183.756     -0.453     3.1154
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     357.907     +0.378     2.9206
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    109.075     -0.339     3.1139
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     281.501     -0.235     3.1696
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    174.124     +0.961     2.8442
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     347.279     +1.275     2.5602
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    112.586     -1.099     3.3027
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     284.883     -0.529     3.3484
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    165.966     +0.557     2.9192
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     339.182     +0.728     2.7399
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    140.445     -0.056     3.0559
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     312.294     -0.059     3.0793
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    209.634     +0.161     2.9678
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     381.656     +0.125     2.9407
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    103.666     -0.401     3.7879
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     275.085     -0.135     3.6969
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    162.240     +0.301     2.3021
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     333.997     +0.132     2.3786
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    38.019      +1.389     2.8316
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     109.105     +0.277     3.0087
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    38.182      +1.436     2.8179
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     109.259     +0.283     3.0041
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    38.440      +1.432     2.8172
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     109.886     +0.273     3.0103
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    64.194      +1.444     2.9248
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     138.405     +2.726     2.1916
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    64.394      +1.546     2.9041
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     138.634     +2.723     2.1919
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    64.749      +1.605     2.8917
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     139.271     +2.698     2.1964
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    59.136      -1.272     3.4113
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     131.506     -0.472     3.3591
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    59.326      -1.194     3.3983
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     131.686     -0.458     3.3541
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    59.651      -1.229     3.4048
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     132.320     -0.468     3.3582
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    103.662     +0.016     3.2062
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     180.453     +4.612     2.3724
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    103.828     +0.076     3.1990
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     180.679     +4.620     2.3700
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    104.361     +0.102     3.1958
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     181.332     +4.610     2.3695
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    81.398      -1.936     3.4815
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     157.085     -1.924     3.6506
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    81.610      -1.878     3.4735
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     157.276     -1.905     3.6463
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    82.016      -1.950     3.4843
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     157.934     -1.923     3.6522
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    124.435     -1.012     3.3374
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     205.910     +1.229     2.9808
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    124.617     -0.975     3.3330
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     206.138     +1.239     2.9788
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    125.216     -0.998     3.3362
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     206.820     +1.227     2.9804
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    90.014      -1.819     3.4948
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     167.087     -1.407     3.5517
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    90.244      -1.775     3.4881
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     167.296     -1.395     3.5487
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    90.688      -1.833     3.4977
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     167.956     -1.413     3.5546
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    140.591     -0.216     3.2438
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     222.078     +2.378     2.6802
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    140.749     -0.182     3.2382
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     222.311     +2.384     2.6784
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    141.352     -0.183     3.2384
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     222.998     +2.373     2.6797
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    97.183      -0.836     3.4264
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     168.860     -0.406     3.3769
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    97.364      -0.802     3.4171
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     169.032     -0.399     3.3740
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    97.662      -0.815     3.4208
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     169.666     -0.408     3.3781
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    160.471     -0.207     3.2868
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     232.551     +0.268     3.0770
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    160.676     -0.179     3.2762
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     232.754     +0.271     3.0756
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    160.995     -0.182     3.2773
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     233.388     +0.263     3.0792
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    67.029      -1.233     4.5988
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     137.744     -0.717     4.8218
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    67.191      -1.230     4.5909
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     137.886     -0.714     4.8110
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    67.447      -1.231     4.5962
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     138.511     -0.717     4.8244
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    126.238     +0.036     3.1447
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     198.128     +0.132     2.8673
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    126.466     +0.031     3.1537
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     198.329     +0.126     2.8821
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    126.741     +0.044     3.1321
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     198.950     +0.124     2.8871
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    46.606      +1.399     2.2111
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     173.919     +0.217     2.4412
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    54.927      +1.189     2.1834
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     227.186     +0.199     2.3708
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    62.142      +0.953     2.2389
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     234.747     +0.187     2.3813
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    74.173      +2.205     2.2144
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     203.021     +1.590     1.7818
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    81.308      +2.832     2.0021
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     254.690     +1.254     1.7660
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    88.610      +3.234     1.8354
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     262.270     +1.220     1.7645
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    93.466      -3.287     3.1922
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     224.534     -1.841     3.2885
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    100.858     -2.643     3.1314
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     275.550     -1.218     3.2014
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    108.710     -2.512     3.1332
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     283.126     -1.183     3.2002
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    160.719     -1.632     2.9783
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     293.074     +1.404     2.4078
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    167.657     -0.686     2.8413
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     342.615     +1.327     2.3674
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    175.633     -0.079     2.7486
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     350.209     +1.296     2.3681
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    85.813      -1.130     2.9326
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     215.326     -0.674     3.0020
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    93.120      -0.525     2.8351
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     267.041     -0.383     2.9301
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    100.635     -0.388     2.8137
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     274.627     -0.375     2.9316
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    151.425     +0.089     2.7207
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     281.046     +3.127     1.8629
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    158.087     +1.155     2.5289
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     331.184     +2.634     1.8549
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    165.541     +1.972     2.3721
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     338.776     +2.572     1.8559
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    89.373      -2.103     3.1315
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     218.691     -1.136     3.2052
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    96.740      -1.511     3.0433
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     270.497     -0.751     3.1346
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    104.257     -1.365     3.0291
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     278.071     -0.730     3.1338
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    143.278     -0.347     2.7995
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     273.897     +1.739     2.2029
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    150.274     +0.462     2.6485
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     324.164     +1.500     2.1834
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    157.979     +1.013     2.5374
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     331.759     +1.462     2.1852
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    116.845     -0.298     2.8154
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     244.481     -0.020     2.7468
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    124.245     +0.141     2.6958
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     296.913     +0.064     2.6937
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    131.500     +0.234     2.6657
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     304.482     +0.061     2.6942
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    186.074     +0.037     2.7221
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     313.547     +0.569     2.3901
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    193.085     +0.439     2.5624
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     365.490     +0.528     2.3544
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    200.245     +0.664     2.4662
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     373.068     +0.518     2.3543
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    80.917      -0.520     3.5136
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     208.056     -0.268     3.7352
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    89.333      -0.515     3.6253
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     261.412     -0.203     3.7218
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    96.544      -0.544     3.7443
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     268.969     -0.201     3.7398
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    139.213     +0.546     1.6219
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     266.872     +0.358     1.3871
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    147.027     +0.614     1.4093
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     319.614     +0.295     1.3781
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    154.291     +0.652     1.2755
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     327.183     +0.287     1.3844
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    66.581      +1.065     5.3475
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     199.852     +0.341     5.3761
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    80.882      +0.820     5.3788
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     166.656     +0.502     5.2564
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    95.919      +2.012     5.2652
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     230.388     +1.225     5.0268
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    110.082     +1.623     5.3079
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     196.138     +1.101     5.1976
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    92.385      -0.382     5.9775
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     226.197     -0.136     5.9568
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    106.477     -0.289     5.9633
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     192.465     -0.079     5.9110
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    146.549     +1.045     5.6549
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     282.147     +1.839     5.2060
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    160.541     +0.819     5.6836
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     246.992     +0.720     5.6220
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    120.289     -1.247     6.1388
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     255.677     -0.719     6.1789
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    134.135     -0.972     6.1039
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     220.480     -0.580     6.0961
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    170.599     -0.704     6.0143
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     308.356     +0.225     5.7829
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    184.363     -0.656     6.0159
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     271.123     -0.377     5.9912
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    128.576     -1.175     6.1417
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     264.580     -0.661     6.1643
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    142.407     -0.952     6.1145
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     228.826     -0.553     6.0948
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    185.018     -0.103     5.8894
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     323.023     +0.755     5.5599
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    198.797     -0.134     5.8998
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     285.589     -0.008     5.8665
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    130.448     -0.400     6.0354
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     264.051     -0.211     6.0431
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    144.553     -0.315     6.0148
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     230.483     -0.135     5.9655
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    194.309     -0.184     5.9817
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     328.106     -0.023     5.8869
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    208.409     -0.163     5.9758
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     294.381     -0.043     5.9045
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    93.620      -0.707     7.0134
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     226.709     -0.277     6.9420
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    108.012     -0.706     7.1991
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     193.699     -0.288     6.8274
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    152.787     +0.116     5.6140
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     286.248     +0.064     5.6106
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    167.024     +0.083     5.6692
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     252.869     +0.130     5.4043
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    72.462      +1.249     4.8743
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     244.578     +0.356     4.9096
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    81.173      +1.279     4.8028
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     214.965     +0.536     4.7165
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    103.932     +1.908     4.9608
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     276.908     +0.934     4.7900
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    114.840     +2.440     4.7314
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     248.745     +1.185     4.6873
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    131.664     -1.442     5.9229
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     305.864     -0.686     5.9392
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    144.117     -1.432     5.9285
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     278.134     -0.722     5.9189
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    207.098     -0.439     5.7108
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     382.581     +0.670     5.3582
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    221.600     -0.133     5.6437
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     355.569     -0.044     5.6294
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    120.137     -0.579     5.7738
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     293.328     -0.195     5.7388
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    131.586     -0.585     5.7799
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     265.546     -0.261     5.7632
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    193.244     +0.216     5.5543
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     367.182     +1.217     5.0310
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    207.197     +0.558     5.4559
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     341.142     +0.387     5.4337
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    123.233     -1.103     5.9341
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     296.341     -0.425     5.8958
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    134.652     -1.149     5.9549
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     268.610     -0.549     5.9381
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    182.952     +0.094     5.5862
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     356.996     +0.741     5.2296
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    196.426     +0.378     5.5011
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     330.395     +0.267     5.4798
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    149.332     +0.115     5.5548
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     321.759     +0.066     5.5431
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    159.324     +0.268     5.4750
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     293.171     +0.194     5.4293
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    219.439     +0.091     5.5513
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     391.979     +0.189     5.3917
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    229.992     +0.309     5.4030
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     363.860     +0.238     5.3577
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    104.933     -0.298     6.1841
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     276.929     -0.096     6.0888
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    113.650     -0.287     6.1895
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     247.427     -0.084     5.9790
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    163.599     +0.355     4.7316
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     335.895     +0.170     4.7544
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    172.870     +0.587     4.1246
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     306.681     +0.379     3.9116
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    60.853      +0.443     4.9660
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     194.393     +0.119     5.0007
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    75.853      +1.305     4.4550
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     160.890     +0.728     4.3330
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    88.534      +0.946     4.9014
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     223.833     +0.885     4.5756
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    104.278     +2.814     4.2755
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     189.739     +1.738     4.1754
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    85.330      -1.431     5.5481
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     219.754     -0.533     5.5072
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    100.137     +0.499     5.0164
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     185.489     +0.336     4.9821
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    136.757     -0.736     5.3046
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     273.262     +1.197     4.7495
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    151.863     +2.494     4.6566
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     237.872     +1.720     4.6187
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    111.761     -2.524     5.6973
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     247.863     -1.247     5.6990
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    126.458     -0.067     5.1805
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     212.244     -0.073     5.1924
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    160.088     -2.194     5.6141
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     298.844     -0.377     5.2968
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    175.040     +0.888     4.9731
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     261.326     +0.614     4.9680
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    119.841     -2.402     5.7106
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     256.651     -1.145     5.6743
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    134.986     +0.015     5.1619
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     220.875     +0.005     5.1636
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    174.643     -1.374     5.4984
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     313.595     +0.285     5.0538
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    190.134     +1.312     4.8314
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     276.446     +0.937     4.8211
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    123.525     -0.982     5.5755
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     257.611     -0.460     5.5468
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    138.121     +0.315     5.0245
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     223.388     +0.249     4.9877
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    187.034     -0.499     5.4801
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     321.447     -0.175     5.3426
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    201.779     +0.524     4.8246
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     287.116     +0.436     4.7668
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    88.323      -0.995     6.6923
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     221.483     -0.356     6.4814
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    103.801     -0.731     6.5358
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     188.763     -0.302     6.1841
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    147.046     -0.014     5.1943
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     281.021     -0.001     5.1710
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    162.636     +0.326     4.4298
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     247.767     +0.304     4.1278
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    66.550      +1.821     4.0929
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     239.159     +0.465     4.1874
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    80.284      +0.720     4.6102
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     210.197     +0.267     4.6302
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    96.779      +4.296     3.7535
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     270.421     +1.919     3.5028
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    113.382     +0.558     4.8676
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     244.096     +0.224     4.8963
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    123.908     -0.371     5.1412
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     299.301     -0.239     5.1733
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    141.349     -3.495     5.8454
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     272.341     -1.917     5.8789
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    197.920     +1.561     4.7505
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     374.084     +2.437     4.2266
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    218.288     -2.641     5.6813
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     349.781     -1.726     5.7066
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    112.520     +0.783     4.8776
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     286.726     +0.302     4.8934
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    129.455     -2.203     5.7062
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     260.305     -1.214     5.7661
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    184.450     +2.603     4.4203
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     358.493     +3.254     3.6522
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    204.418     -1.666     5.5421
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     335.921     -1.116     5.5868
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    115.763     -0.003     5.0711
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     289.805     -0.009     5.0758
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    132.535     -2.663     5.8736
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     263.348     -1.454     5.9304
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    174.910     +1.995     4.5461
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     349.470     +2.205     4.0240
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    193.598     -1.563     5.5345
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     324.954     -1.023     5.5776
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    141.332     +1.409     4.4343
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     314.285     +0.650     4.4356
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    157.949     -0.709     5.4400
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     288.421     -0.437     5.4823
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    211.141     +1.349     4.2378
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     384.051     +1.008     4.0610
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    228.495     -0.542     5.4427
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     359.184     -0.398     5.4971
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    99.682      -0.282     5.6100
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     272.094     -0.089     5.5200
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    112.868     -0.409     5.8893
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     242.681     -0.172     5.8033
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    157.793     +0.832     3.0975
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     330.669     +0.379     3.2067
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    171.921     +0.325     4.2390
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     301.985     +0.224     4.0758
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    80.911      +0.544     2.6469
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     168.622     +0.270     2.6365
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    78.414      +0.514     2.6705
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     167.376     +0.293     2.6090
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    105.952     +2.333     2.2185
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     193.756     +1.295     2.2105
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    103.420     +1.899     2.3657
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     192.578     +1.114     2.3161
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    101.145     -0.351     3.0474
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     188.971     -0.248     3.0762
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    98.580      -0.527     3.0904
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     187.705     -0.297     3.0997
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    145.148     +1.932     2.6436
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     233.111     +1.249     2.6329
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    142.795     +1.208     2.7634
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     232.246     +0.874     2.7308
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    123.898     -1.552     3.2741
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     211.920     -1.040     3.3181
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    121.184     -1.707     3.3019
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     210.608     -1.107     3.3415
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    167.426     -0.129     2.9791
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     255.658     -0.146     2.9948
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    164.750     -0.593     3.0555
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     254.590     -0.414     3.0625
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    132.704     -1.364     3.2582
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     220.763     -0.932     3.2971
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    129.958     -1.578     3.3022
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     219.457     -1.032     3.3336
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    183.579     +0.767     2.7980
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     271.790     +0.486     2.8087
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    180.938     +0.301     2.8955
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     270.754     +0.216     2.8914
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    139.159     -0.314     3.0735
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     226.973     -0.235     3.0990
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    136.648     -0.418     3.1106
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     225.750     -0.267     3.1185
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    201.971     +0.266     2.8373
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     289.794     +0.146     2.8630
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    199.485     +0.115     2.9058
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     288.611     +0.070     2.9118
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    110.328     -0.949     4.7902
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     198.002     -0.503     4.6989
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    107.899     -1.018     4.9021
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     196.812     -0.492     4.6717
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    169.161     +0.165     2.5743
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     256.861     +0.115     2.5540
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    166.571     +0.108     2.7097
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     255.554     +0.108     2.5765
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    91.911      +0.384     2.3315
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     174.740     +0.077     2.5178
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    94.346      +0.458     2.2698
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     172.903     +0.185     2.3640
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    118.050     +2.035     1.8738
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     201.082     +1.123     1.9263
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    120.354     +2.355     1.7407
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     199.039     +1.391     1.7674
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    137.929     -2.407     3.1195
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     221.369     -1.777     3.2016
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    140.393     -2.188     3.0807
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     219.451     -1.619     3.1459
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    204.909     -0.376     2.7024
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     288.670     -0.311     2.7128
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    206.885     +0.118     2.6112
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     286.161     +0.036     2.6240
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    129.973     -0.648     2.8017
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     213.158     -0.621     2.8944
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    132.382     -0.442     2.7497
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     211.257     -0.460     2.8247
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    194.741     +1.508     2.3054
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     278.150     +1.115     2.2909
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    196.618     +2.052     2.1842
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     275.631     +1.493     2.1788
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    133.619     -1.391     3.0188
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     216.793     -1.093     3.1179
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    136.071     -1.221     2.9759
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     214.937     -0.961     3.0553
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    187.217     +0.719     2.4658
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     270.645     +0.483     2.4723
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    189.330     +1.138     2.3661
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     268.356     +0.783     2.3743
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    160.825     +0.025     2.6238
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     243.776     -0.122     2.7015
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    163.232     +0.143     2.5798
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     241.905     -0.003     2.6349
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    229.533     +0.403     2.4446
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     312.506     +0.217     2.4956
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    231.780     +0.583     2.3582
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     310.461     +0.379     2.3951
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    126.470     -0.660     4.2607
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     209.267     -0.488     4.6258
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    128.895     -0.591     4.0986
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     207.425     -0.408     4.2610
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    184.027     +0.391     1.5758
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     266.861     +0.187     1.8839
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    186.481     +0.461     1.3820
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     265.019     +0.285     1.5278
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    80.814      +0.545     2.6464
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     168.476     +0.269     2.6372
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    78.485      +0.518     2.6671
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     167.440     +0.295     2.6057
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    105.858     +2.334     2.2188
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     193.617     +1.297     2.2104
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    103.449     +1.899     2.3650
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     192.601     +1.115     2.3152
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    101.041     -0.352     3.0471
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     188.821     -0.250     3.0766
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    98.619      -0.517     3.0877
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     187.738     -0.292     3.0971
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    145.074     +1.928     2.6442
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     233.001     +1.247     2.6333
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    142.808     +1.206     2.7633
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     232.255     +0.874     2.7305
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    123.802     -1.560     3.2750
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     211.783     -1.048     3.3199
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    121.207     -1.695     3.2993
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     210.626     -1.101     3.3393
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    167.355     -0.135     2.9797
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     255.555     -0.152     2.9957
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    164.758     -0.592     3.0551
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     254.597     -0.414     3.0620
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    132.613     -1.371     3.2590
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     220.633     -0.938     3.2986
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    129.977     -1.569     3.3001
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     219.473     -1.027     3.3317
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    183.508     +0.762     2.7987
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     271.687     +0.482     2.8096
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    180.946     +0.300     2.8953
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     270.761     +0.216     2.8911
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    139.057     -0.314     3.0730
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     226.823     -0.236     3.0990
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    136.695     -0.408     3.1067
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     225.790     -0.261     3.1148
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    201.869     +0.264     2.8380
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     289.647     +0.143     2.8642
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    199.522     +0.117     2.9045
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     288.642     +0.071     2.9106
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    110.238     -0.947     4.7901
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     197.860     -0.501     4.6964
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    107.977     -1.009     4.8931
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     196.882     -0.488     4.6621
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    169.054     +0.168     2.5675
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     256.706     +0.116     2.5480
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    166.622     +0.110     2.7035
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     255.598     +0.110     2.5702
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    91.858      +0.386     2.3315
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     174.692     +0.080     2.5146
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    94.408      +0.458     2.2705
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     173.013     +0.185     2.3650
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    118.032     +2.038     1.8734
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     201.068     +1.125     1.9259
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    120.427     +2.350     1.7421
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     199.157     +1.386     1.7698
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    137.920     -2.412     3.1207
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     221.363     -1.779     3.2024
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    140.460     -2.184     3.0805
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     219.557     -1.615     3.1454
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    204.907     -0.376     2.7026
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     288.670     -0.311     2.7131
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    206.938     +0.121     2.6109
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     286.249     +0.037     2.6239
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    129.957     -0.651     2.8026
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     213.146     -0.622     2.8950
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    132.453     -0.441     2.7497
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     211.372     -0.459     2.8247
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    194.736     +1.509     2.3053
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     278.147     +1.116     2.2910
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    196.674     +2.053     2.1842
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     275.727     +1.491     2.1794
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    133.604     -1.395     3.0199
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     216.781     -1.094     3.1185
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    136.144     -1.218     2.9759
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     215.053     -0.960     3.0552
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    187.211     +0.720     2.4659
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     270.641     +0.483     2.4724
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    189.388     +1.138     2.3662
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     268.452     +0.782     2.3750
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    160.798     +0.024     2.6247
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     243.755     -0.122     2.7019
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    163.310     +0.139     2.5812
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     242.030     -0.006     2.6367
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    229.513     +0.404     2.4445
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     312.490     +0.218     2.4954
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    231.856     +0.582     2.3589
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     310.583     +0.377     2.3964
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    126.417     -0.662     4.2617
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     209.220     -0.488     4.6194
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    128.956     -0.592     4.0981
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     207.535     -0.409     4.2620
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    183.996     +0.391     1.5767
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     266.835     +0.187     1.8828
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    186.560     +0.457     1.3919
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     265.146     +0.281     1.5414
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    86.540      +0.871     5.2425
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     174.125     +0.461     5.2081
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    121.162     +0.866     5.0492
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     199.657     +0.487     5.1052
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    116.227     +1.523     5.2441
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     203.905     +0.946     5.1983
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    151.473     +1.511     5.0880
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     229.994     +0.967     5.1079
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    112.454     -0.422     5.9370
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     200.132     -0.235     5.9347
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    147.071     +0.346     5.6359
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     225.574     +0.200     5.6535
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    167.760     +0.335     5.7136
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     255.685     +0.305     5.6845
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    201.046     +1.446     5.3931
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     279.565     +1.023     5.3994
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    140.881     -1.527     6.1809
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     228.833     -1.006     6.2051
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    174.245     +0.122     5.7511
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     252.792     +0.048     5.7679
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    192.173     -1.324     6.1068
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     280.391     -0.924     6.1110
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    224.117     +0.490     5.6512
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     302.667     +0.338     5.6609
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    149.416     -1.549     6.2119
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     237.414     -1.026     6.2312
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    182.754     +0.085     5.7616
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     261.291     +0.030     5.7754
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    206.697     -0.730     5.9933
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     294.929     -0.510     5.9913
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    238.934     +0.725     5.5531
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     317.477     +0.525     5.5623
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    150.525     -0.447     6.0107
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     238.180     -0.282     6.0099
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    185.009     +0.168     5.6913
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     263.512     +0.093     5.7120
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    214.505     -0.261     5.9735
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     302.165     -0.170     5.9577
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    249.069     +0.201     5.6260
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     327.582     +0.132     5.6481
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    113.742     -0.643     7.0672
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     201.310     -0.335     6.9658
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    148.337     -0.437     6.8586
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     226.808     -0.314     6.9620
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    172.966     +0.048     5.6737
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     260.569     +0.049     5.6093
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    208.010     +0.164     5.3233
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     286.528     +0.088     5.4436
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    101.001     +0.835     4.8092
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     179.437     +0.428     4.8715
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    105.978     +1.235     4.4598
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     193.629     +0.696     4.4301
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    132.430     +1.479     4.8587
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     210.967     +0.953     4.8460
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    138.780     +1.641     4.7629
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     226.427     +1.034     4.7425
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    160.552     -1.613     5.9166
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     239.553     -1.223     5.9683
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    164.952     -0.116     5.5288
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     252.631     -0.062     5.5234
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    236.838     -0.840     5.7098
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     316.165     -0.638     5.7107
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    240.561     +0.385     5.3994
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     328.245     +0.295     5.3948
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    148.775     -0.714     5.7417
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     227.462     -0.533     5.7734
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    153.992     +0.193     5.4314
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     241.646     +0.146     5.4188
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    222.497     -0.036     5.5095
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     301.429     +0.058     5.4744
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    227.769     +0.606     5.3054
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     315.427     +0.459     5.2962
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    151.905     -1.165     5.9124
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     230.585     -0.838     5.9463
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    157.083     -0.259     5.5920
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     244.738     -0.144     5.5795
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    211.918     -0.093     5.5289
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     290.843     -0.038     5.5154
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    217.171     +0.657     5.2776
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     304.824     +0.490     5.2671
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    177.640     +0.073     5.4549
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     256.128     +0.009     5.4907
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    183.074     +0.545     5.1665
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     270.713     +0.393     5.1449
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    247.821     +0.068     5.4466
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     326.327     +0.049     5.4500
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    253.593     +0.356     5.2254
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     341.223     +0.287     5.2020
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    133.655     -0.357     6.3689
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     212.091     -0.261     6.5083
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    138.673     -0.110     5.7651
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     226.302     -0.042     5.6632
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    192.321     +0.199     4.9178
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     270.754     +0.117     5.0184
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    197.879     +0.416     4.2760
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     285.542     +0.301     4.2220
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    57.822      +1.945     8.3105
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     71.682      +0.982     8.6738
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    94.743      +2.440     8.4024
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     108.886     +1.853     8.5188
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    91.886      -0.346     9.3825
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     106.293     -1.015     9.6370
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    159.477     +0.893     9.0153
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     174.894     +0.264     9.1915
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    128.289     -0.175     9.3151
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     143.662     -1.153     9.5688
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    187.235     +0.303     9.1908
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     203.404     -0.507     9.4263
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    136.829     -0.422     9.3910
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     152.318     -1.311     9.6707
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    200.725     +0.308     9.1752
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     216.903     -0.402     9.4139
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    129.500     -0.482     9.4839
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     143.848     -0.963     9.7347
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    194.198     -0.232     9.4185
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     208.579     -0.558     9.6420
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    82.529      -0.590     10.3427
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     96.337      -0.928     11.2261
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    142.862     +0.456     8.1624
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     156.705     +0.184     8.7825
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    58.851      +2.333     7.3735
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     72.270      +1.104     7.9358
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    97.709      +2.747     7.6324
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     111.276     +2.063     7.7934
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    136.848     -0.617     8.8601
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     151.733     -1.544     9.1211
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    222.906     -0.191     8.7648
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     238.426     -0.802     8.9536
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    119.918     -0.091     8.7338
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     134.203     -0.888     8.9782
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    204.128     +0.566     8.5519
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     219.029     +0.059     8.6924
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    122.676     -0.684     8.9022
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     136.964     -1.415     9.1545
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    190.666     +0.722     8.5010
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     205.454     +0.133     8.6688
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    143.922     +0.131     8.6491
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     157.624     -0.324     8.8745
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    215.622     +0.139     8.6216
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     229.370     -0.152     8.8127
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    89.660      -0.017     8.7448
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     103.050     -0.561     10.0408
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    149.365     +0.840     6.6561
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     162.760     +0.468     7.3799
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
