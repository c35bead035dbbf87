.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ss_125C_1p08V
=====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 1102 ngspice runs. The start of the command that wrote this file made 0 of them and read 1102 from the records of earlier starts and commands, in 20 s wall.

Made from:

- library sha256 de6dd110f78af36b48273e18f85380c741c3c2d10b6e00eb2c979b0083217ce6
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF   threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     10.1901  8.8342        11.8913   +0.062     +4.541      -3.760     -7.210      +4.823       +8.946        0.9896     0.9996
sg13g2_inv_4    A    fall  24     9.4640   8.4608        11.8909   +0.254     +4.628      -2.512     -6.359      +6.761       +11.123       0.9878     0.9999
sg13g2_nand3_1  A    rise  24     2.6878   2.5531        3.5566    +0.025     +3.435      -0.310     +2.956      +2.101       +6.579        0.9937     1.0009
sg13g2_nand3_1  A    fall  24     2.5452   2.4480        3.5561    +0.246     +4.028      -0.122     -4.106      +3.838       +8.593        0.9733     1.0007
sg13g2_nand3_1  B    rise  24     2.8475   2.5060        3.4962    +0.031     +2.876      -0.762     -3.557      +1.493       +4.991        0.9958     0.9997
sg13g2_nand3_1  B    fall  24     2.5085   2.4681        3.4559    +0.230     +4.229      +0.079     +4.052      +3.570       +8.382        0.9765     1.0007
sg13g2_nand3_1  C    rise  24     2.9591   2.5329        3.4848    +0.003     +2.488      -0.948     -3.662      +1.147       +4.133        0.9953     0.9997
sg13g2_nand3_1  C    fall  24     2.4837   2.4903        3.4369    +0.221     +4.346      +0.245     +4.374      +3.559       +8.459        0.9866     1.0004
sg13g2_a21oi_1  A1   rise  24     2.7311   2.5612        3.4386    +0.049     +4.126      -0.441     +3.440      +2.031       +6.985        0.9933     1.0005
sg13g2_a21oi_1  A1   fall  24     2.6024   2.4419        3.4686    +0.092     +2.699      -0.338     -3.341      +2.268       +5.546        0.9782     1.0006
sg13g2_a21oi_1  A2   rise  24     2.9792   2.5211        3.3784    +0.031     +3.298      -1.220     -4.657      +1.099       +4.811        0.9928     0.9992
sg13g2_a21oi_1  A2   fall  24     2.5987   2.4562        3.3680    +0.096     +2.450      -0.274     -3.110      +1.978       +5.000        0.9850     1.0004
sg13g2_a21oi_1  B1   rise  72     2.9369   2.5323        3.5562    +0.104     +4.461      -1.416     -5.282      +2.364       +7.655        0.9853     0.9999
sg13g2_a21oi_1  B1   fall  72     2.3910   2.4477        3.5566    +0.149     +3.564      +0.318     +3.797      +3.434       +8.354        0.9866     1.0004
sg13g2_xnor2_1  A    rise  48     5.1925   4.5799        5.4773    +0.086     +3.295      -1.309     -4.868      +0.730       +3.980        0.9918     0.9995
sg13g2_xnor2_1  A    fall  48     4.7758   4.4851        5.4529    +0.197     +3.529      -0.419     -3.647      +1.594       +4.865        0.9869     1.0000
sg13g2_xnor2_1  B    rise  48     4.6752   4.1651        4.8045    +0.073     +4.073      -1.166     -5.567      +0.382       +4.402        0.9885     0.9997
sg13g2_xnor2_1  B    fall  48     4.4017   4.2192        4.7486    +0.128     +4.403      -0.274     -4.858      +0.889       +5.467        0.9824     1.0004
sg13g2_mux2_1   A0   rise  48     2.7412   2.2633        3.3428    +0.027     +3.334      -1.237     -4.612      +1.536       +5.211        0.9811     0.9989
sg13g2_mux2_1   A0   fall  48     2.3364   2.2528        3.3430    +0.029     -2.420      -0.182     -2.842      +2.460       +6.156        0.9740     1.0003
sg13g2_mux2_1   A1   rise  48     2.7409   2.2635        3.3428    +0.027     +3.353      -1.236     -4.596      +1.539       +5.236        0.9808     0.9989
sg13g2_mux2_1   A1   fall  48     2.3370   2.2525        3.3430    +0.029     -2.424      -0.184     -2.851      +2.457       +6.147        0.9742     1.0003
sg13g2_mux2_1   S    rise  48     5.1741   4.2164        5.4808    +0.108     +2.679      -1.804     -6.461      +0.711       +3.289        0.9913     0.9994
sg13g2_mux2_1   S    fall  48     4.6790   4.1368        5.4723    +0.134     +2.680      -0.941     -4.731      +1.663       +3.996        0.9873     0.9999
sg13g2_buf_8    A    rise  24     8.2191   6.7243        9.1125    +0.098     +3.852      -3.978     -8.586      +2.473       +6.168        0.9940     0.9995
sg13g2_buf_8    A    fall  24     7.5160   6.4547        9.1119    +0.313     +4.012      -2.479     -7.277      +4.468       +7.690        0.9867     0.9999
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    73.441      +0.537     9.9894
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     119.212     +0.033     10.1729
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    155.406     +0.802     9.9289
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     205.747     +4.541     8.4359
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    142.097     -0.489     10.3068
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     201.396     -0.966     10.4586
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    278.632     -0.261     10.2672
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     344.333     +2.047     9.5326
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    235.970     -0.648     10.3240
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     311.351     -0.953     10.4009
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    356.389     -0.616     10.3594
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     434.698     +0.116     10.1571
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    253.194     -0.667     10.3419
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     330.464     -0.291     10.2608
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    375.740     -0.613     10.3708
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     455.479     +0.581     10.0147
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    229.779     -0.138     10.2438
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     286.895     -0.131     10.2420
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    349.849     -0.311     10.3733
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     407.110     -0.045     10.2156
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    120.773     -0.551     10.8308
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     165.493     -0.535     10.9647
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    239.129     -0.277     10.7603
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     285.076     +0.311     9.4990
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    68.926      +1.112     9.0495
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     120.339     +0.788     8.9919
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    154.075     +0.270     9.3682
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     208.472     +4.628     7.4702
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    234.408     -1.135     9.6819
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     320.158     -1.292     9.7403
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    365.645     -1.416     9.8265
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     454.858     +0.277     9.3891
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    193.362     -0.671     9.6163
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     265.714     +0.066     9.4474
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    333.783     -0.910     9.7426
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     410.174     +1.794     8.8852
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    207.873     -0.943     9.6955
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     280.780     -0.299     9.5442
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    338.558     -0.786     9.7201
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     414.751     +0.774     9.2042
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    268.810     +0.088     9.4217
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     328.543     +1.743     8.6321
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    390.408     -0.182     9.5887
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     450.764     +1.448     8.5552
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    130.883     +0.015     9.4451
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     182.173     +0.263     9.0307
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    248.576     -0.248     10.0184
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     300.295     +0.721     7.6928
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    145.254     -0.496     2.9900
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     590.458     -0.130     2.9955
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    199.633     +3.435     1.7225
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     647.946     +0.890     1.8897
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    182.876     -1.032     2.9497
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     629.729     -0.377     3.0081
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    285.148     +2.481     2.2380
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     733.409     +1.259     2.1264
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    239.230     -2.045     3.0331
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     687.688     -0.893     3.1039
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    343.173     -0.503     2.7868
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     792.927     -0.192     2.7704
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    257.332     -1.088     2.8886
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     707.554     -0.634     2.9885
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    366.081     +0.406     2.6032
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     817.171     +0.220     2.5915
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    265.552     +0.004     2.6866
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     712.269     -0.065     2.7408
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    383.861     +0.236     2.5885
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     831.029     +0.032     2.6595
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    200.409     -0.777     3.9903
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     645.389     -0.210     3.7769
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    315.012     +0.079     2.5341
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     761.351     -0.002     2.6957
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    85.478      +0.069     2.5204
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     280.505     -0.017     2.5645
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    150.716     +4.028     1.6531
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     347.600     +2.322     1.4322
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    190.041     -3.325     2.9687
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     393.904     -2.042     3.0032
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    301.224     -0.368     2.5948
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     508.310     +1.163     2.3103
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    166.236     -0.978     2.6806
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     366.669     -0.842     2.7872
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    285.328     +1.707     2.2669
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     487.485     +2.613     1.8998
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    181.746     -1.443     2.7693
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     381.659     -0.939     2.8294
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    298.459     +0.077     2.5303
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     500.455     +0.740     2.3346
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    248.816     +0.530     2.4363
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     445.159     +0.671     2.3108
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    368.279     +0.495     2.4085
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     564.768     +0.841     2.2046
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    153.271     -0.153     2.7165
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     348.395     -0.082     2.7515
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    269.831     +0.513     1.6745
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     465.694     +0.323     1.6396
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    161.993     -0.230     2.9962
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     606.496     -0.065     2.9994
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    219.402     +2.876     1.9659
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     666.390     +0.817     2.0976
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    201.575     -0.852     3.0832
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     647.325     -0.317     3.1226
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    306.283     +1.977     2.4316
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     753.877     +0.958     2.3736
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    258.954     -1.634     3.1492
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     706.156     -0.748     3.2077
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    363.819     -0.439     2.9394
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     812.479     -0.224     2.9476
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    277.386     -0.927     3.0325
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     725.978     -0.533     3.1110
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    386.861     +0.339     2.7693
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     836.522     +0.150     2.7760
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    284.356     +0.081     2.8209
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     730.047     -0.020     2.8645
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    403.190     +0.203     2.7586
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     849.274     +0.033     2.8179
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    217.081     -0.606     3.9003
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     661.423     -0.176     3.7540
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    332.831     +0.080     2.6844
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     778.191     +0.007     2.8153
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    91.871      -0.045     2.5259
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     287.534     -0.044     2.5610
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    157.196     +4.229     1.5436
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     354.507     +2.195     1.4349
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    197.819     -3.446     2.9539
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     400.614     -2.122     2.9906
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    309.455     -0.230     2.5397
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     515.158     +1.020     2.3002
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    173.247     -1.016     2.6507
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     373.456     -0.930     2.7799
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    292.614     +1.998     2.1801
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     494.397     +2.457     1.8942
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    188.744     -1.452     2.7368
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     388.427     -1.015     2.8206
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    305.878     +0.175     2.4745
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     507.254     +0.636     2.3254
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    255.237     +0.601     2.3834
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     451.970     +0.575     2.3044
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    374.689     +0.630     2.3335
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     571.584     +0.752     2.2001
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    159.656     -0.177     2.7146
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     355.365     -0.089     2.7374
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    276.311     +0.513     1.6312
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     472.611     +0.304     1.6430
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    169.902     -0.274     3.1400
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     614.387     -0.072     3.1269
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    228.890     +2.488     2.1645
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     675.691     +0.731     2.2785
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    210.593     -0.908     3.2207
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     656.299     -0.336     3.2550
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    316.137     +1.654     2.5725
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     763.544     +0.739     2.5541
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    268.020     -1.350     3.2239
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     714.979     -0.625     3.2745
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    372.904     -0.310     3.0262
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     821.041     -0.202     3.0525
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    286.374     -0.761     3.1179
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     734.352     -0.446     3.1889
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    395.897     +0.375     2.8696
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     844.718     +0.126     2.8967
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    293.561     -0.005     2.9607
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     739.233     -0.050     3.0013
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    412.576     +0.116     2.9071
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     858.636     -0.007     2.9651
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    224.885     -0.640     4.0830
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     669.237     -0.191     3.9313
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    341.131     +0.039     2.8784
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     786.487     -0.009     3.0036
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    95.655      -0.090     2.5198
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     293.382     -0.068     2.5669
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    161.179     +4.346     1.4855
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     360.224     +2.097     1.4407
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    202.680     -3.530     2.9425
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     406.163     -2.168     2.9814
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    314.746     -0.141     2.5030
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     520.808     +0.932     2.2916
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    177.532     -1.032     2.6292
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     379.081     -0.992     2.7771
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    297.250     +2.180     2.1243
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     500.072     +2.358     1.8883
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    193.009     -1.446     2.7116
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     394.032     -1.067     2.8161
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    310.558     +0.230     2.4389
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     512.926     +0.557     2.3218
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    259.105     +0.655     2.3467
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     457.599     +0.509     2.3006
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    378.605     +0.719     2.2836
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     577.210     +0.690     2.1977
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    163.394     -0.154     2.6676
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     361.159     -0.099     2.7448
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    280.172     +0.520     1.5934
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     478.305     +0.293     1.6389
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    124.142     -0.500     2.9746
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     432.330     -0.158     2.9959
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    182.125     +4.126     1.7098
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     492.535     +1.305     1.8678
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    164.273     -1.174     2.9841
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     473.371     -0.491     3.0302
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    269.851     +2.658     2.2740
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     580.545     +1.777     2.1157
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    222.646     -2.173     3.0570
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     533.614     -1.214     3.1480
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    328.234     -0.603     2.8423
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     641.076     -0.252     2.8153
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    241.571     -1.208     2.9350
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     554.611     -0.861     3.0354
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    351.472     +0.404     2.6483
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     666.032     +0.318     2.6190
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    246.718     -0.002     2.7316
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     555.731     -0.073     2.7758
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    365.678     +0.234     2.6408
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     674.941     +0.061     2.6885
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    179.231     -0.787     3.8415
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     487.300     -0.277     3.7801
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    295.597     +0.049     2.6442
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     604.180     +0.007     2.7042
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    141.507     -0.049     2.6325
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     548.916     -0.004     2.6120
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    205.267     +2.699     1.7738
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     615.029     +0.812     1.8667
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    243.518     -2.342     2.9887
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     654.667     -1.000     3.0214
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    354.276     -0.048     2.6112
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     766.937     +0.184     2.5409
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    220.130     -0.562     2.7101
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     630.669     -0.400     2.8190
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    338.473     +1.661     2.2795
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     750.074     +0.921     2.2216
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    235.593     -0.931     2.7970
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     645.862     -0.498     2.8815
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    351.611     +0.297     2.5343
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     762.847     +0.157     2.5278
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    303.395     +0.451     2.4871
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     712.838     +0.124     2.5290
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    422.442     +0.441     2.4606
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     832.241     +0.173     2.4943
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    209.036     -0.234     2.9717
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     616.637     -0.060     2.8725
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    324.947     +0.317     1.9367
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     733.519     +0.110     2.0898
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    132.652     -0.268     3.1144
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     440.648     -0.095     3.1374
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    193.473     +3.298     2.1094
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     502.984     +1.123     2.2162
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    174.617     -1.054     3.2217
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     483.165     -0.425     3.2462
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    282.647     +2.049     2.5610
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     592.727     +1.308     2.4592
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    233.887     -1.700     3.2605
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     543.911     -0.947     3.3208
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    340.383     -0.484     3.0723
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     651.953     -0.231     3.0601
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    253.011     -1.024     3.1616
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     564.422     -0.656     3.2233
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    363.710     +0.372     2.9000
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     676.399     +0.266     2.8793
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    257.450     +0.017     2.9744
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     565.981     -0.039     3.0039
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    376.869     +0.141     2.9230
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     685.586     +0.033     2.9554
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    187.568     -0.685     3.9628
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     495.505     -0.260     3.9593
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    304.708     +0.016     2.9491
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     612.964     -0.009     3.0131
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    154.498     +0.072     2.5511
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     562.858     +0.020     2.5497
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    219.503     +2.450     1.8023
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     629.107     +0.778     1.8791
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    258.083     -2.259     2.9874
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     668.522     -0.953     3.0047
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    369.603     +0.002     2.5983
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     781.370     +0.164     2.5435
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    234.321     -0.576     2.7144
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     644.546     -0.379     2.8074
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    353.398     +1.651     2.2673
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     764.505     +0.875     2.2311
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    249.718     -0.898     2.7946
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     659.689     -0.467     2.8653
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    366.365     +0.280     2.5328
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     777.010     +0.147     2.5277
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    317.347     +0.412     2.4899
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     726.665     +0.136     2.5171
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    436.669     +0.409     2.4638
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     846.193     +0.172     2.4894
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    222.067     -0.115     2.7904
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     630.491     -0.034     2.7600
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    338.517     +0.293     1.9629
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     747.354     +0.116     2.0460
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    79.903      -0.293     3.0232
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     246.062     -0.200     3.1143
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    80.113      -0.269     3.0160
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     246.258     -0.191     3.1057
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    80.350      -0.269     3.0163
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     246.708     -0.195     3.1095
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    141.187     +4.395     2.0892
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     310.182     +2.895     1.7850
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    141.511     +4.453     2.0772
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     310.554     +2.894     1.7855
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    141.780     +4.461     2.0745
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     310.998     +2.889     1.7858
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    122.475     -1.683     3.2094
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     291.139     -0.776     3.2073
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    122.793     -1.652     3.2045
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     291.424     -0.762     3.2024
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    123.083     -1.670     3.2079
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     291.879     -0.766     3.2041
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    229.992     +1.743     2.6358
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     402.772     +3.171     2.1674
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    230.304     +1.797     2.6261
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     403.172     +3.173     2.1666
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    230.641     +1.808     2.6240
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     403.630     +3.169     2.1668
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    180.568     -1.894     3.1873
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     355.960     -1.902     3.3485
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    180.942     -1.861     3.1834
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     356.275     -1.882     3.3442
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    181.298     -1.891     3.1875
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     356.744     -1.887     3.3457
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    286.024     -0.599     3.0365
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     466.031     -0.261     2.9977
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    286.378     -0.568     3.0315
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     466.412     -0.253     2.9959
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    286.774     -0.580     3.0335
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     466.882     -0.256     2.9967
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    199.227     -1.173     3.1076
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     377.858     -1.226     3.2170
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    199.639     -1.160     3.1060
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     378.225     -1.217     3.2149
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    200.015     -1.182     3.1092
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     378.700     -1.222     3.2164
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    309.116     +0.255     2.8893
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     491.202     +0.700     2.7593
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    309.467     +0.286     2.8835
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     491.610     +0.704     2.7582
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    309.861     +0.285     2.8837
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     492.089     +0.700     2.7591
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    205.139     -0.023     2.9423
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     373.046     +0.005     2.9350
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    205.454     -0.011     2.9394
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     373.336     +0.011     2.9325
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    205.729     -0.019     2.9414
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     373.782     +0.010     2.9331
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    324.556     +0.118     2.8963
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     492.802     +0.244     2.8182
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    324.909     +0.121     2.8952
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     493.132     +0.244     2.8182
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    325.193     +0.116     2.8969
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     493.582     +0.242     2.8191
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    135.069     -0.999     3.9405
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     301.004     -0.458     3.9415
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    135.291     -0.992     3.9313
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     301.206     -0.452     3.9251
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    135.529     -0.991     3.9316
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     301.656     -0.455     3.9338
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    252.290     +0.159     2.6952
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     419.451     +0.089     2.7217
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    252.646     +0.145     2.7159
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     419.757     +0.088     2.7255
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    252.896     +0.145     2.7158
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     420.200     +0.087     2.7271
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    101.176     -0.159     2.4622
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     400.844     -0.114     2.5881
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    122.142     -0.154     2.4784
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     530.710     -0.094     2.6148
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    137.864     -0.238     2.5426
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     547.814     -0.101     2.6395
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    163.318     +3.564     1.5257
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     464.684     +1.416     1.4533
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    181.576     +3.541     1.4375
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     592.178     +1.046     1.4814
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    197.419     +3.418     1.4017
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     609.322     +1.006     1.4901
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    201.433     -3.474     2.8590
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     507.174     -1.670     2.8874
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    218.889     -2.662     2.7795
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     631.911     -1.115     2.8194
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    235.548     -2.529     2.7794
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     649.067     -1.097     2.8239
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    311.736     -0.782     2.5006
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     619.086     +0.657     2.2252
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    328.204     -0.075     2.4021
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     741.990     +0.600     2.2043
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    344.935     +0.317     2.3427
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     759.192     +0.572     2.2089
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    178.164     -1.137     2.5613
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     482.267     -0.831     2.7157
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    196.045     -0.530     2.4802
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     608.683     -0.544     2.6684
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    212.296     -0.532     2.4871
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     625.847     -0.543     2.6760
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    296.086     +1.415     2.1505
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     600.612     +1.717     1.8543
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    312.557     +2.037     2.0256
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     725.150     +1.382     1.8543
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    328.662     +2.379     1.9497
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     742.358     +1.334     1.8608
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    193.598     -1.501     2.6401
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     497.160     -0.877     2.7507
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    211.424     -0.879     2.5539
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     623.560     -0.583     2.7024
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    227.667     -0.854     2.5596
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     640.704     -0.578     2.7083
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    309.704     -0.147     2.4206
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     614.108     +0.350     2.2653
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    326.677     +0.370     2.3124
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     739.099     +0.338     2.2405
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    342.894     +0.572     2.2657
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     756.284     +0.317     2.2465
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    260.874     +0.405     2.3025
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     561.964     +0.273     2.2665
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    278.973     +0.740     2.2156
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     689.387     +0.246     2.2495
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    294.887     +0.745     2.2054
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     706.515     +0.232     2.2541
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    379.806     +0.396     2.2770
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     680.799     +0.431     2.1744
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    397.344     +0.680     2.1835
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     807.672     +0.361     2.1706
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    413.188     +0.745     2.1558
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     824.818     +0.345     2.1758
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    168.441     -0.200     2.6502
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     468.292     -0.122     2.8230
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    189.033     -0.233     2.7456
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     597.856     -0.111     2.9069
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    204.815     -0.285     2.8578
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     614.962     -0.116     2.9477
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    283.930     +0.443     1.6028
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     584.492     +0.185     1.7146
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    303.558     +0.410     1.6020
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     713.259     +0.127     1.8083
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    319.402     +0.379     1.6256
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     730.379     +0.117     1.8435
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    143.664     -0.105     5.2594
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     450.653     -0.044     5.2809
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    177.832     -0.079     5.2559
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     375.333     -0.001     5.1942
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    213.229     +3.295     4.0694
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     521.800     +1.317     4.1278
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    246.937     +2.871     4.0575
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     444.805     +1.658     4.0224
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    197.082     -0.981     5.4478
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     505.092     -0.445     5.4844
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    230.666     -0.705     5.4085
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     428.593     -0.367     5.3997
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    317.982     +1.830     4.7634
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     627.743     +1.357     4.5880
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    351.460     +1.658     4.7617
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     549.770     +1.128     4.7364
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    271.178     -1.689     5.5179
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     582.208     -0.933     5.5536
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    304.178     -1.293     5.4733
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     502.690     -0.808     5.4798
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    384.407     -0.326     5.2635
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     697.105     -0.124     5.2390
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    417.406     -0.194     5.2387
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     616.154     -0.129     5.2374
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    290.045     -0.985     5.3944
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     602.512     -0.606     5.4337
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    323.002     -0.704     5.3539
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     521.682     -0.455     5.3595
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    406.365     +0.401     5.0968
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     720.219     +0.319     5.0646
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    439.351     +0.451     5.0756
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     638.224     +0.323     5.0717
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    281.259     -0.192     5.2622
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     589.117     -0.134     5.2930
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    314.831     -0.062     5.2179
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     512.696     -0.022     5.2070
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    401.106     -0.039     5.2125
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     709.136     -0.060     5.2459
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    434.635     +0.042     5.1688
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     632.534     +0.047     5.1549
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    195.811     -0.545     6.0043
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     502.707     -0.209     5.9862
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    230.096     -0.500     6.0747
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     427.578     -0.238     5.9685
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    313.680     +0.123     4.9590
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     620.958     +0.052     5.0010
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    347.667     +0.125     4.9300
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     545.310     +0.108     4.8385
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    159.336     +0.313     4.5513
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     568.984     +0.078     4.5784
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    176.195     +0.257     4.5767
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     483.833     +0.100     4.5643
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    232.241     +2.813     3.7872
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     643.056     +0.949     3.8573
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    250.063     +3.529     3.4856
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     557.932     +1.610     3.4669
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    289.951     -2.112     5.1870
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     702.563     -0.880     5.1729
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    312.793     -2.208     5.2218
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     621.120     -1.136     5.2303
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    411.209     -0.094     4.7957
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     825.002     +0.175     4.7044
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    434.940     +0.138     4.7460
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     743.305     +0.083     4.7454
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    257.376     -0.537     4.9063
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     669.041     -0.298     4.9561
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    278.285     -0.549     4.9147
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     586.435     -0.273     4.9210
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    386.509     +1.210     4.4674
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     798.914     +0.811     4.3624
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    408.598     +1.488     4.3860
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     716.833     +0.855     4.3837
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    272.562     -0.843     4.9953
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     684.030     -0.394     5.0218
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    293.584     -0.866     5.0091
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     601.738     -0.435     5.0155
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    395.878     +0.123     4.7403
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     807.942     +0.178     4.6750
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    417.856     +0.232     4.7074
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     726.107     +0.127     4.7108
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    337.339     +0.561     4.5512
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     747.955     +0.215     4.5867
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    356.057     +0.849     4.4296
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     663.997     +0.464     4.4239
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    457.836     +0.427     4.5462
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     868.581     +0.230     4.5471
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    476.854     +0.728     4.3770
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     784.817     +0.454     4.3667
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    224.866     -0.025     4.8183
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     634.546     -0.010     4.8240
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    241.840     -0.007     4.7880
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     549.500     +0.005     4.7575
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    341.735     +0.292     4.1331
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     751.817     +0.111     4.2408
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    358.945     +0.464     3.7296
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     666.664     +0.263     3.6772
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    131.713     -0.531     4.9769
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     437.898     -0.138     4.9269
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    166.666     +0.139     4.5829
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     362.249     +0.126     4.4958
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    199.016     +3.010     3.8130
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     508.062     +1.187     3.8490
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    231.364     +4.073     3.3394
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     427.566     +2.320     3.2809
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    182.766     -1.916     5.1468
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     490.701     -0.720     5.1340
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    215.319     -0.246     4.7459
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     411.584     -0.102     4.7305
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    300.648     +0.761     4.5042
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     611.242     +0.931     4.2702
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    331.364     +2.516     4.0580
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     528.391     +1.646     4.0357
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    253.454     -2.804     5.1926
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     564.903     -1.370     5.1925
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    284.077     -0.564     4.7898
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     481.264     -0.384     4.8057
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    365.104     -1.389     4.9682
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     678.722     -0.617     4.9010
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    394.833     +0.524     4.5572
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     592.394     +0.332     4.5641
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    271.806     -1.999     5.0686
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     584.969     -1.007     5.0665
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    302.752     +0.043     4.6659
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     500.149     -0.012     4.6794
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    386.835     -0.553     4.8035
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     701.729     -0.100     4.7145
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    417.029     +1.176     4.3853
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     614.735     +0.799     4.3877
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    266.779     -0.727     4.9302
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     574.492     -0.337     4.9208
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    299.099     +0.409     4.5154
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     495.255     +0.279     4.4973
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    386.353     -0.389     4.8705
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     694.412     -0.216     4.8640
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    418.624     +0.427     4.4441
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     614.837     +0.326     4.4190
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    184.294     -0.841     5.8540
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     490.301     -0.275     5.6721
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    219.812     -0.486     5.5273
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     415.309     -0.188     5.2932
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    301.733     -0.004     4.6830
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     608.730     -0.002     4.6825
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    336.383     +0.197     4.2740
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     532.105     +0.189     4.0691
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    147.066     +0.450     4.0967
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     557.289     +0.108     4.1315
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    174.844     -0.147     4.5100
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     475.051     -0.000     4.4025
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    214.310     +4.403     2.9905
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     626.524     +1.411     3.0943
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    248.273     +2.301     3.5638
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     549.573     +1.091     3.5317
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    269.295     -1.023     4.5828
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     684.031     -0.404     4.5711
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    308.766     -3.966     5.2135
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     611.268     -2.062     5.2270
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    387.588     +1.464     4.1161
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     803.601     +1.164     3.9552
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    430.421     -1.804     4.7951
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     733.644     -1.092     4.8041
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    238.088     +0.651     4.2583
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     651.951     +0.020     4.3905
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    275.524     -2.045     4.9274
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     577.451     -1.004     4.9362
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    363.795     +2.975     3.6993
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     778.252     +1.782     3.5468
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    405.323     -0.260     4.4705
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     708.139     -0.178     4.4833
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    253.328     +0.248     4.3430
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     666.726     -0.046     4.4285
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    290.812     -2.272     5.0245
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     592.752     -1.144     5.0330
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    374.693     +1.354     4.0384
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     788.759     +0.835     3.9557
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    414.547     -1.182     4.7552
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     717.073     -0.717     4.7688
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    318.018     +1.720     3.7509
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     729.861     +0.704     3.7984
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    354.197     -0.186     4.4783
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     655.597     -0.088     4.4683
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    437.779     +1.450     3.6647
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     849.742     +0.771     3.6712
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    474.914     -0.106     4.4605
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     776.546     -0.054     4.4501
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    212.644     -0.014     4.4250
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     622.956     +0.001     4.3960
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    240.558     -0.184     4.7279
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     540.766     -0.020     4.4827
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    328.035     +0.502     3.3395
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     739.136     +0.187     3.5160
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    357.450     +0.316     3.6848
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     657.948     +0.224     3.4739
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    178.337     -0.541     3.1159
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     379.591     -0.169     2.9900
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    174.656     -0.723     3.2369
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     377.776     -0.163     2.9825
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    235.842     +3.334     1.6724
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     437.169     +1.858     1.6373
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    231.852     +3.064     1.7689
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     435.135     +1.783     1.6809
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    218.484     -0.945     3.0121
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     419.947     -0.464     2.9965
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    214.568     -1.182     3.0775
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     418.019     -0.511     3.0240
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    323.015     +2.560     2.2168
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     524.556     +1.634     2.2001
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    319.303     +2.109     2.3073
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     523.009     +1.441     2.2618
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    276.545     -1.660     3.0502
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     478.384     -1.013     3.0673
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    272.488     -1.941     3.1032
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     476.553     -1.136     3.1093
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    381.584     -0.274     2.7998
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     583.515     -0.200     2.8063
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    377.531     -0.576     2.8641
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     581.851     -0.355     2.8569
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    295.549     -0.916     2.9299
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     497.449     -0.586     2.9433
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    291.419     -1.220     2.9913
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     495.626     -0.723     2.9905
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    404.977     +0.556     2.6132
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     606.947     +0.364     2.6159
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    400.928     +0.226     2.6880
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     605.333     +0.196     2.6723
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    300.940     -0.046     2.7565
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     502.398     -0.003     2.7427
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    297.060     -0.199     2.8081
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     500.500     -0.039     2.7633
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    419.862     +0.182     2.6606
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     621.315     +0.144     2.6469
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    415.957     +0.052     2.7182
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     619.405     +0.102     2.6740
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    233.588     -0.824     4.2415
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     434.816     -0.362     3.9687
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    229.944     -0.985     4.5247
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     433.019     -0.363     3.9779
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    350.026     -0.076     2.9019
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     551.265     +0.013     2.6968
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    346.078     -0.167     3.0909
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     549.200     +0.021     2.6706
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    213.729     -0.788     3.1292
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     406.081     -0.311     2.9310
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    216.300     -0.560     2.8994
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     398.502     -0.245     2.7904
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    271.965     +2.058     1.4977
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     464.399     +1.298     1.4429
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    274.677     +2.352     1.3890
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     456.942     +1.451     1.3668
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    309.963     -2.420     2.8213
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     503.437     -1.573     2.8409
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    312.811     -2.118     2.7606
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     495.923     -1.452     2.7935
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    418.995     +0.020     2.3326
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     612.771     +0.075     2.3164
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    421.346     +0.476     2.2487
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     604.606     +0.323     2.2515
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    287.051     -0.962     2.5738
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     480.097     -0.613     2.5889
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    289.910     -0.707     2.5115
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     472.713     -0.511     2.5429
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    402.771     +1.698     1.9525
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     596.002     +1.241     1.9261
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    405.124     +2.117     1.8579
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     588.007     +1.476     1.8555
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    302.388     -1.166     2.6457
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     495.408     -0.744     2.6593
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    305.272     -0.930     2.5840
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     488.045     -0.651     2.6134
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    417.120     +0.183     2.2879
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     610.277     +0.160     2.2752
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    419.699     +0.492     2.2061
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     602.543     +0.324     2.2142
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    369.226     +0.298     2.2428
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     561.831     +0.238     2.2226
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    372.065     +0.477     2.1861
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     554.481     +0.324     2.1842
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    487.382     +0.383     2.1930
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     679.995     +0.313     2.1730
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    490.065     +0.569     2.1227
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     672.492     +0.416     2.1220
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    280.652     -0.718     3.9722
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     472.957     -0.326     3.5879
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    283.322     -0.538     3.5604
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     465.516     -0.275     3.3639
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    394.824     -0.037     2.4316
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     587.141     +0.057     2.1176
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    397.639     +0.106     2.0627
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     579.825     +0.117     1.8973
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    177.899     -0.536     3.1125
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     379.072     -0.167     2.9876
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    174.834     -0.714     3.2326
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     377.935     -0.163     2.9823
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    235.389     +3.353     1.6687
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     436.636     +1.867     1.6335
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    231.950     +3.055     1.7703
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     435.215     +1.778     1.6826
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    218.030     -0.949     3.0119
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     419.415     -0.465     2.9964
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    214.663     -1.170     3.0744
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     418.096     -0.508     3.0219
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    322.646     +2.560     2.2174
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     524.117     +1.634     2.2006
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    319.357     +2.110     2.3068
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     523.047     +1.441     2.2614
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    276.149     -1.674     3.0517
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     477.918     -1.022     3.0692
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    272.542     -1.932     3.1016
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     476.591     -1.132     3.1080
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    381.240     -0.285     2.8018
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     583.107     -0.209     2.8087
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    377.570     -0.571     2.8628
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     581.876     -0.353     2.8558
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    295.176     -0.928     2.9316
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     497.009     -0.595     2.9455
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    291.466     -1.213     2.9897
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     495.658     -0.720     2.9892
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    404.643     +0.549     2.6146
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     606.553     +0.358     2.6178
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    400.965     +0.230     2.6869
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     605.357     +0.197     2.6715
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    300.482     -0.047     2.7568
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     501.862     -0.004     2.7431
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    297.165     -0.192     2.8056
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     500.587     -0.037     2.7617
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    419.413     +0.182     2.6606
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     620.788     +0.143     2.6470
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    416.053     +0.056     2.7163
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     619.484     +0.103     2.6728
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    233.141     -0.818     4.2310
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     434.286     -0.359     3.9575
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    230.116     -0.976     4.5145
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     433.173     -0.362     3.9761
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    349.550     -0.074     2.8964
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     550.709     +0.015     2.6904
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    346.213     -0.167     3.0902
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     549.316     +0.020     2.6759
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    213.622     -0.792     3.1324
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     405.977     -0.311     2.9307
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    216.508     -0.559     2.8983
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     398.792     -0.246     2.7926
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    271.924     +2.059     1.4981
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     464.360     +1.302     1.4418
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    274.937     +2.343     1.3918
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     457.281     +1.445     1.3700
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    309.954     -2.424     2.8227
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     503.428     -1.573     2.8413
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    313.029     -2.111     2.7603
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     496.212     -1.447     2.7932
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    418.993     +0.021     2.3331
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     612.768     +0.076     2.3167
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    421.535     +0.480     2.2487
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     604.864     +0.325     2.2516
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    287.028     -0.967     2.5753
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     480.074     -0.613     2.5892
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    290.151     -0.705     2.5120
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     473.029     -0.510     2.5433
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    402.759     +1.699     1.9530
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     595.991     +1.243     1.9262
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    405.339     +2.115     1.8585
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     588.293     +1.475     1.8562
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    302.366     -1.171     2.6474
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     495.387     -0.743     2.6597
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    305.514     -0.929     2.5846
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     488.361     -0.650     2.6139
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    417.106     +0.182     2.2888
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     610.264     +0.161     2.2753
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    419.918     +0.493     2.2063
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     602.835     +0.325     2.2144
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    369.190     +0.297     2.2439
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     561.797     +0.239     2.2229
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    372.322     +0.474     2.1873
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     554.819     +0.322     2.1858
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    487.352     +0.383     2.1937
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     679.966     +0.315     2.1726
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    490.318     +0.566     2.1242
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     672.823     +0.414     2.1236
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    280.569     -0.723     3.9810
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     472.875     -0.327     3.5910
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    283.557     -0.540     3.5645
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     465.832     -0.277     3.3711
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    394.765     -0.038     2.4348
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     587.085     +0.058     2.1171
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    397.900     +0.104     2.0679
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     580.165     +0.115     1.9027
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    190.144     -0.229     5.3693
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     391.217     -0.021     5.2113
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    276.310     +0.008     5.1645
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     458.414     +0.065     5.0457
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    259.583     +2.679     4.0710
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     460.734     +1.592     4.0203
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    345.606     +2.425     3.8581
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     527.779     +1.641     3.8187
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    244.203     -1.193     5.5578
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     445.411     -0.593     5.5218
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    329.140     -0.145     5.2365
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     511.271     -0.034     5.1967
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    365.833     +1.263     4.8350
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     567.138     +0.912     4.7958
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    448.984     +1.764     4.5873
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     631.124     +1.308     4.5627
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    320.021     -2.211     5.6724
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     521.596     -1.338     5.6629
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    400.597     -0.158     5.2195
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     582.759     -0.058     5.1982
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    433.853     -0.931     5.4015
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     635.575     -0.607     5.3903
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    512.909     +0.624     4.9915
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     695.084     +0.504     4.9743
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    339.380     -1.665     5.5700
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     541.033     -1.019     5.5581
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    419.441     +0.223     5.1076
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     601.610     +0.205     5.0863
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    456.165     -0.288     5.2508
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     657.929     -0.161     5.2356
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    535.010     +1.081     4.8319
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     717.184     +0.850     4.8136
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    328.360     -0.461     5.3692
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     529.531     -0.229     5.3301
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    413.059     +0.267     5.0336
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     595.185     +0.237     4.9946
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    448.311     -0.271     5.3292
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     649.501     -0.142     5.2916
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    532.970     +0.289     4.9796
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     715.092     +0.260     4.9396
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    242.423     -0.601     6.3208
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     443.485     -0.247     6.0095
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    328.949     -0.441     6.2778
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     511.019     -0.225     6.0249
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    360.295     -0.012     5.2008
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     561.372     +0.058     4.9783
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    446.916     +0.092     4.9280
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     629.026     +0.114     4.7447
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    229.451     -0.090     4.7770
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     411.453     +0.025     4.6348
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    235.240     +0.287     4.3931
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     436.403     +0.237     4.2417
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    301.705     +1.994     3.7802
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     483.793     +1.301     3.7390
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    308.098     +2.680     3.4652
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     509.310     +1.687     3.4159
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    361.284     -2.474     5.2732
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     544.019     -1.644     5.2689
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    364.386     -1.006     4.9243
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     565.589     -0.586     4.9008
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    482.959     -0.703     4.8514
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     665.874     -0.457     4.8327
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    484.971     +0.517     4.5511
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     686.206     +0.412     4.5345
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    327.927     -1.013     4.9898
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     510.263     -0.624     4.9747
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    332.983     +0.066     4.6583
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     534.178     +0.108     4.6249
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    457.108     +0.643     4.4867
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     639.563     +0.548     4.4510
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    461.773     +1.385     4.2582
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     662.935     +1.024     4.2323
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    343.169     -1.247     5.0836
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     525.495     -0.786     5.0664
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    348.257     -0.222     4.7526
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     549.460     -0.077     4.7195
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    466.390     -0.276     4.7721
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     648.798     -0.136     4.7425
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    471.294     +0.448     4.5256
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     672.502     +0.365     4.5004
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    406.962     +0.238     4.5641
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     589.070     +0.207     4.5340
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    412.806     +0.875     4.2574
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     613.961     +0.653     4.2117
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    527.523     +0.194     4.5593
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     709.640     +0.189     4.5233
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    533.511     +0.688     4.2484
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     734.663     +0.554     4.2018
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    295.136     -0.287     5.3211
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     477.165     -0.118     5.1045
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    301.151     +0.003     4.6733
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     502.348     +0.067     4.4298
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    411.929     +0.055     4.5318
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     593.970     +0.087     4.3451
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    418.190     +0.346     3.7569
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     619.323     +0.299     3.4986
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    119.337     +0.129     8.1526
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     149.533     -0.436     8.5008
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    199.527     +3.852     6.7332
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     229.888     +3.140     6.8319
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    189.693     -0.735     8.4216
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     221.120     -1.371     8.6545
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    324.709     +1.757     7.6855
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     356.903     +1.167     7.8322
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    283.584     -0.960     8.4134
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     317.487     -1.920     8.6497
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    403.182     +0.444     8.1057
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     437.670     -0.396     8.3278
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    302.586     -0.195     8.2610
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     336.756     -1.187     8.4997
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    424.345     +0.639     8.0272
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     459.006     -0.145     8.2654
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    275.038     +0.129     8.1734
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     306.398     -0.414     8.3894
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    395.252     +0.055     8.1900
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     426.631     -0.318     8.3991
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    168.066     -0.497     8.9561
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     198.136     -0.757     9.5452
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    287.055     +0.302     7.5342
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     317.121     +0.082     8.0152
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    121.709     +0.803     7.0259
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     151.705     -0.071     7.5704
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    204.167     +4.012     5.7751
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     234.195     +3.184     5.9394
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    291.741     -1.507     7.8081
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     324.957     -2.312     8.0103
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    421.905     -0.046     7.5283
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     455.642     -0.681     7.7101
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    247.462     -0.484     7.6302
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     279.248     -1.192     7.8304
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    386.670     +1.664     7.0228
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     418.897     +1.084     7.1707
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    262.604     -0.852     7.7299
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     294.406     -1.486     7.9303
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    392.636     +0.506     7.3548
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     424.782     -0.019     7.5224
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    318.333     +1.337     6.9972
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     348.933     +0.854     7.1550
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    440.175     +0.948     7.0335
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     470.808     +0.635     7.1720
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    185.188     +0.320     6.9761
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     215.104     -0.195     7.8991
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    302.963     +0.681     5.8814
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     332.863     +0.339     6.5860
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
