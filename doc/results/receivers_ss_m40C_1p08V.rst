.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ss_m40C_1p08V
=====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 1243 ngspice runs. The start of the command that wrote this file made 0 of them and read 1243 from the records of earlier starts and commands, in 19 s wall.

Made from:

- library sha256 3c28c64310e7487cc98ea58c0433a8fc17d15f4ca0d26d92aff2e97ee4379ce9
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  ======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF  threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  ======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     9.9891  8.7190        11.9191   +0.099     +4.517      -3.382     -7.213      +5.323       +8.777        0.9923     1.0066
sg13g2_inv_4    A    fall  24     9.2086  8.2390        11.9187   +0.351     +4.533      -2.252     -7.023      +7.401       +12.108       0.9942     1.0056
sg13g2_nand3_1  A    rise  24     2.6503  2.5727        3.5635    +0.025     +3.379      -0.168     +3.137      +2.162       +6.397        0.9921     1.0058
sg13g2_nand3_1  A    fall  24     2.4314  2.4265        3.5633    +0.279     +3.928      +0.262     +3.910      +4.209       +8.217        0.9789     1.0003
sg13g2_nand3_1  B    rise  24     2.7973  2.5050        3.4936    +0.039     +3.043      -0.637     -3.418      +1.593       +5.075        0.9970     1.0079
sg13g2_nand3_1  B    fall  24     2.3896  2.4488        3.4040    +0.265     +4.043      +0.478     +4.262      +3.775       +7.810        0.9804     1.0004
sg13g2_nand3_1  C    rise  24     2.9076  2.5166        3.4859    +0.021     +2.772      -0.850     -3.718      +1.276       +4.405        0.9976     1.0081
sg13g2_nand3_1  C    fall  24     2.3624  2.4674        3.3894    +0.259     +4.107      +0.635     +4.493      +3.792       +7.882        0.9926     1.0001
sg13g2_a21oi_1  A1   rise  24     2.6767  2.5797        3.3750    +0.077     +4.028      -0.203     +3.689      +2.003       +6.467        0.9934     1.0025
sg13g2_a21oi_1  A1   fall  24     2.4888  2.4093        3.4741    +0.115     +2.913      -0.093     -2.922      +2.566       +6.094        0.9852     1.0001
sg13g2_a21oi_1  A2   rise  24     2.9206  2.5052        3.3051    +0.072     +3.513      -1.056     -4.618      +1.092       +4.793        0.9954     1.0034
sg13g2_a21oi_1  A2   fall  24     2.4793  2.4207        3.3148    +0.129     +2.684      -0.020     -2.689      +2.159       +5.315        0.9940     1.0001
sg13g2_a21oi_1  B1   rise  72     2.8858  2.5410        3.5631    +0.158     +4.446      -1.100     -5.031      +2.564       +7.301        0.9835     1.0010
sg13g2_a21oi_1  B1   fall  72     2.2870  2.4388        3.5636    +0.138     +3.432      +0.574     +3.963      +3.641       +8.073        0.9887     1.0009
sg13g2_xnor2_1  A    rise  48     5.0963  4.5483        5.4134    +0.125     +3.614      -1.120     -4.824      +0.834       +4.260        0.9940     1.0029
sg13g2_xnor2_1  A    fall  48     4.5526  4.4098        5.3813    +0.199     +3.450      -0.100     -3.288      +1.897       +5.097        0.9950     1.0016
sg13g2_xnor2_1  B    rise  48     4.6243  4.1610        4.8448    +0.091     +4.175      -1.020     -5.407      +0.617       +4.760        0.9873     1.0010
sg13g2_xnor2_1  B    fall  48     4.2513  4.1719        4.7717    +0.167     -4.326      -0.005     -4.724      +1.288       +5.405        0.9862     1.0007
sg13g2_mux2_1   A0   rise  48     2.7158  2.2737        3.3501    +0.037     +3.452      -1.117     -4.580      +1.608       +5.231        0.9748     0.9991
sg13g2_mux2_1   A0   fall  48     2.2476  2.2467        3.3503    +0.019     +2.321      +0.016     -2.324      +2.623       +6.243        0.9714     0.9999
sg13g2_mux2_1   A1   rise  48     2.7156  2.2739        3.3503    +0.038     +3.480      -1.116     -4.564      +1.611       +5.265        0.9744     0.9991
sg13g2_mux2_1   A1   fall  48     2.2484  2.2466        3.3505    +0.018     -2.321      +0.014     -2.330      +2.620       +6.233        0.9716     0.9999
sg13g2_mux2_1   S    rise  48     5.0798  4.1664        5.4243    +0.143     +3.175      -1.684     -6.622      +0.816       +3.773        0.9923     1.0040
sg13g2_mux2_1   S    fall  48     4.4639  4.0464        5.4289    +0.175     +2.863      -0.652     -4.570      +2.034       +4.625        0.9931     1.0048
sg13g2_buf_8    A    rise  24     8.2260  6.6883        9.1343    +0.162     +4.307      -3.947     -9.017      +2.539       +6.251        0.9962     1.0030
sg13g2_buf_8    A    fall  24     7.3565  6.3363        9.1332    +0.403     +4.259      -2.172     -7.587      +4.850       +7.703        0.9934     1.0004
==============  ===  ====  =====  ======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    78.499      +0.403     9.8432
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     121.361     -0.141     10.0606
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    198.443     +1.454     9.3912
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     244.661     +4.517     7.8998
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    149.494     -0.662     10.1473
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     204.416     -0.993     10.2618
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    322.951     +0.220     9.9152
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     383.007     +2.210     9.2042
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    251.219     -0.864     10.1619
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     321.537     -1.223     10.2519
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    412.565     -0.321     10.0864
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     485.299     +0.125     9.9509
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    266.602     -0.326     10.0579
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     338.241     -0.245     10.0441
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    429.319     -0.057     10.0072
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     503.041     +0.728     9.7566
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    234.291     -0.276     10.0928
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     287.256     -0.330     10.1161
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    390.055     -0.329     10.1958
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     443.109     -0.207     10.1131
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    126.223     -0.670     10.8106
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     167.971     -0.630     10.9268
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    284.369     -0.202     10.5184
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     326.995     +0.187     9.4799
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    73.383      +1.151     8.7511
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     122.439     +0.686     8.7875
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    197.324     +1.019     8.7567
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     247.760     +4.533     6.9208
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    247.695     -1.893     9.5663
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     325.535     -1.554     9.5317
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    415.311     -1.350     9.5874
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     495.782     +0.315     9.1175
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    198.943     -0.813     9.3805
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     264.454     +0.265     9.1461
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    375.896     -0.236     9.2852
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     444.525     +2.127     8.4980
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    214.943     -1.189     9.4811
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     281.066     -0.146     9.2451
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    384.431     -0.474     9.3776
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     453.256     +0.950     8.8660
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    281.440     +0.393     9.0164
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     336.385     +2.098     8.2910
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    438.984     +0.089     9.1419
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     494.251     +1.575     8.2274
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    137.696     +0.099     9.0725
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     186.567     +0.298     8.6932
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    292.927     -0.111     9.5132
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     341.948     +0.589     7.4921
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    148.223     -0.789     3.1235
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     580.828     -0.166     3.0261
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    239.315     +3.379     1.5668
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     675.232     +1.018     1.7409
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    185.543     -1.028     2.9057
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     619.872     -0.377     2.9557
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    324.972     +2.619     2.1258
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     760.956     +1.302     2.0612
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    244.081     -1.884     2.9526
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     679.861     -0.845     3.0189
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    390.256     -0.384     2.7287
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     827.260     -0.219     2.7409
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    259.968     -0.609     2.7565
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     697.056     -0.456     2.8514
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    409.402     +0.655     2.5120
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     847.407     +0.310     2.5219
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    266.933     -0.236     2.7258
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     700.964     -0.131     2.7582
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    421.727     +0.014     2.6435
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     856.220     -0.059     2.7073
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    204.402     -1.061     4.5264
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     636.629     -0.246     3.9601
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    359.293     -0.146     3.0068
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     792.900     -0.067     3.0070
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    88.498      -0.248     2.5220
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     275.085     -0.055     2.4926
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    189.662     +3.928     1.4232
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     378.051     +2.448     1.2546
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    193.594     -3.237     2.8333
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     386.657     -1.862     2.8297
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    340.711     -0.261     2.4701
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     536.026     +1.295     2.1606
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    165.396     -0.840     2.5442
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     355.954     -0.610     2.5962
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    319.864     +1.826     2.1116
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     511.691     +2.432     1.8233
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    182.275     -1.315     2.6287
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     372.449     -0.722     2.6379
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    337.633     +0.194     2.3900
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     529.293     +0.600     2.2539
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    259.905     +0.621     2.2959
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     447.659     +0.711     2.1759
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    415.527     +0.529     2.2634
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     603.396     +0.790     2.0809
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    158.617     -0.146     2.6060
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     345.213     -0.005     2.4454
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    312.745     +0.376     1.6636
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     499.981     +0.260     1.6156
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    163.762     -0.422     3.0637
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     595.844     -0.085     2.9873
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    258.114     +3.043     1.7539
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     692.687     +0.994     1.8909
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    203.458     -0.889     3.0356
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     636.769     -0.328     3.0677
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    345.697     +2.204     2.3041
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     780.643     +1.061     2.2766
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    263.612     -1.682     3.0845
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     698.109     -0.766     3.1377
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    410.910     -0.394     2.8859
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     846.561     -0.249     2.9084
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    279.893     -0.593     2.9089
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     715.388     -0.403     2.9822
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    430.213     +0.572     2.6615
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     866.595     +0.249     2.6815
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    284.712     -0.133     2.8419
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     717.857     -0.085     2.8680
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    439.941     +0.012     2.7914
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     873.444     -0.046     2.8424
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    219.856     -0.811     4.2709
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     651.683     -0.204     3.8759
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    375.933     -0.069     2.9732
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     808.744     -0.034     2.9805
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    94.055      -0.306     2.5083
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     281.301     -0.076     2.4776
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    195.350     +4.043     1.3461
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     384.167     +2.331     1.2531
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    200.026     -3.269     2.8005
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     392.503     -1.955     2.8127
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    347.410     -0.123     2.4081
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     541.992     +1.148     2.1473
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    171.272     -0.850     2.5058
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     361.873     -0.694     2.5802
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    325.911     +2.023     2.0337
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     517.689     +2.285     1.8126
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    188.144     -1.288     2.5855
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     378.358     -0.796     2.6210
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    343.778     +0.265     2.3328
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     535.214     +0.500     2.2404
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    265.425     +0.682     2.2394
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     453.643     +0.620     2.1639
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    421.040     +0.625     2.1903
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     609.380     +0.712     2.0703
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    164.156     -0.131     2.5520
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     351.403     -0.015     2.4294
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    318.367     +0.381     1.6119
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     506.075     +0.254     1.5875
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    171.298     -0.419     3.1767
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     603.384     -0.088     3.1019
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    267.344     +2.772     1.9252
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     701.737     +0.936     2.0440
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    212.349     -0.961     3.1753
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     645.636     -0.357     3.2055
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    355.557     +1.955     2.4344
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     790.396     +0.891     2.4366
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    272.862     -1.475     3.1672
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     707.206     -0.681     3.2131
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    420.344     -0.303     2.9777
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     855.660     -0.226     3.0113
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    289.106     -0.465     2.9985
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     724.210     -0.328     3.0635
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    439.573     +0.613     2.7553
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     875.406     +0.243     2.7907
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    293.659     -0.203     2.9776
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     726.783     -0.111     3.0014
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    449.021     -0.052     2.9344
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     882.500     -0.077     2.9839
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    227.314     -0.826     4.4242
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     659.145     -0.217     4.0394
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    383.885     -0.074     3.0996
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     816.688     -0.037     3.1083
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    97.306      -0.274     2.4721
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     286.382     -0.096     2.4749
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    198.882     +4.107     1.2999
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     389.148     +2.244     1.2549
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    204.054     -3.284     2.7771
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     397.282     -2.009     2.8014
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    351.771     -0.035     2.3676
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     546.860     +1.058     2.1373
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    174.888     -0.861     2.4809
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     366.747     -0.757     2.5734
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    329.796     +2.147     1.9843
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     522.630     +2.180     1.8075
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    191.745     -1.269     2.5562
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     383.212     -0.850     2.6126
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    347.677     +0.307     2.2967
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     540.110     +0.424     2.2349
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    268.782     +0.723     2.2026
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     458.510     +0.561     2.1559
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    424.436     +0.689     2.1427
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     614.258     +0.660     2.0641
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    167.365     -0.067     2.4470
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     356.430     -0.020     2.4153
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    321.689     +0.396     1.5575
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     511.050     +0.243     1.5874
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    125.022     -0.667     2.9936
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     421.704     -0.173     2.9506
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    219.778     +4.028     1.5289
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     518.611     +1.517     1.6610
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    164.916     -1.142     2.9160
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     462.523     -0.481     2.9550
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    307.451     +2.824     2.1438
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     606.553     +1.837     2.0271
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    225.451     -2.069     2.9674
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     524.663     -1.157     3.0489
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    373.046     -0.455     2.7672
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     673.782     -0.273     2.7677
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    242.011     -0.654     2.7812
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     542.768     -0.636     2.8859
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    392.480     +0.666     2.5444
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     694.522     +0.426     2.5374
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    245.891     -0.219     2.7382
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     543.335     -0.154     2.7707
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    401.217     +0.015     2.6698
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     698.874     -0.044     2.7106
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    181.019     -0.913     4.0263
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     477.540     -0.289     3.7945
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    337.627     -0.095     2.8892
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     634.570     -0.035     2.8229
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    145.030     -0.309     2.6786
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     547.682     -0.034     2.5662
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    245.157     +2.913     1.4995
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     650.217     +0.994     1.5909
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    248.829     -2.415     2.8720
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     654.601     -1.044     2.9041
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    396.015     +0.077     2.4756
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     802.912     +0.224     2.4136
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    220.650     -0.492     2.5782
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     626.011     -0.345     2.6635
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    374.853     +1.820     2.1176
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     781.143     +0.953     2.0983
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    237.514     -0.888     2.6649
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     642.667     -0.459     2.7322
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    392.546     +0.342     2.4043
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     798.521     +0.120     2.4311
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    315.496     +0.524     2.3488
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     720.205     +0.155     2.3955
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    470.932     +0.481     2.3141
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     875.923     +0.197     2.3573
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    215.009     -0.313     3.0085
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     617.796     -0.047     2.7064
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    368.570     +0.211     1.9688
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     772.320     +0.091     2.0229
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    132.981     -0.320     3.0775
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     429.581     -0.092     3.0648
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    230.769     +3.513     1.8650
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     528.793     +1.402     1.9608
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    175.193     -1.077     3.1604
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     472.314     -0.438     3.1803
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    320.470     +2.320     2.4220
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     618.855     +1.464     2.3427
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    237.304     -1.783     3.1844
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     535.614     -0.972     3.2413
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    385.952     -0.424     3.0089
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     685.446     -0.244     3.0063
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    254.128     -0.635     3.0273
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     553.472     -0.485     3.0877
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    405.475     +0.616     2.7823
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     705.825     +0.402     2.7714
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    256.311     -0.185     2.9748
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     553.378     -0.123     2.9977
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    411.996     -0.040     2.9391
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     709.205     -0.060     2.9672
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    188.830     -0.759     4.0604
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     485.351     -0.272     3.9668
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    346.221     -0.059     3.0549
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     642.988     -0.031     3.0532
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    156.690     -0.028     2.4979
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     560.606     +0.007     2.4629
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    258.160     +2.684     1.5211
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     663.327     +0.965     1.5912
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    261.890     -2.329     2.8632
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     667.448     -0.997     2.8824
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    409.706     +0.097     2.4623
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     816.284     +0.198     2.4119
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    233.470     -0.525     2.5791
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     638.917     -0.326     2.6471
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    388.307     +1.756     2.1119
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     794.524     +0.906     2.1028
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    250.271     -0.867     2.6583
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     655.532     -0.431     2.7111
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    405.817     +0.297     2.4043
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     811.634     +0.112     2.4247
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    328.168     +0.483     2.3460
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     733.030     +0.172     2.3738
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    483.822     +0.445     2.3144
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     888.850     +0.202     2.3423
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    226.677     -0.076     2.6108
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     630.634     -0.005     2.5016
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    380.782     +0.247     1.8527
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     785.131     +0.113     1.8893
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    83.087      -0.476     3.0274
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     239.237     -0.205     3.0583
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    83.242      -0.446     3.0185
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     239.364     -0.188     3.0436
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    83.424      -0.447     3.0189
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     239.544     -0.188     3.0440
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    180.947     +4.407     1.8417
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     339.748     +3.208     1.5359
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    181.211     +4.433     1.8348
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     340.042     +3.208     1.5359
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    181.403     +4.446     1.8310
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     340.222     +3.205     1.5362
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    125.684     -1.578     3.1404
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     284.076     -0.749     3.1342
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    125.958     -1.577     3.1403
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     284.293     -0.735     3.1295
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    126.163     -1.579     3.1409
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     284.474     -0.736     3.1298
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    270.310     +2.219     2.4730
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     432.064     +3.264     2.0553
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    270.567     +2.246     2.4683
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     432.390     +3.263     2.0552
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    270.793     +2.257     2.4662
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     432.571     +3.262     2.0551
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    186.697     -2.072     3.1296
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     350.898     -1.809     3.2478
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    187.017     -2.067     3.1290
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     351.143     -1.791     3.2442
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    187.258     -2.073     3.1299
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     351.326     -1.792     3.2445
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    334.525     -0.500     2.9787
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     502.105     -0.207     2.9357
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    334.822     -0.489     2.9767
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     502.406     -0.202     2.9344
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    335.079     -0.489     2.9767
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     502.590     -0.202     2.9345
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    203.134     -0.659     2.9774
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     369.705     -0.844     3.0654
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    203.468     -0.659     2.9775
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     369.994     -0.835     3.0636
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    203.718     -0.663     2.9781
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     370.177     -0.836     3.0639
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    353.767     +0.596     2.7657
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     523.022     +0.885     2.6610
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    354.049     +0.610     2.7627
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     523.349     +0.886     2.6606
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    354.309     +0.613     2.7622
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     523.535     +0.886     2.6607
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    206.727     -0.219     2.9379
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     364.351     -0.151     2.9440
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    206.998     -0.223     2.9390
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     364.570     -0.143     2.9412
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    207.192     -0.223     2.9391
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     364.750     -0.144     2.9414
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    362.381     -0.057     2.9089
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     520.258     +0.051     2.8580
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    362.693     -0.068     2.9133
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     520.512     +0.052     2.8577
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    362.889     -0.067     2.9129
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     520.692     +0.052     2.8580
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    139.121     -1.101     4.0718
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     294.933     -0.436     3.8637
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    139.265     -1.074     4.0407
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     295.055     -0.419     3.8256
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    139.444     -1.071     4.0391
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     295.234     -0.420     3.8263
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    296.631     +0.053     2.7806
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     453.378     +0.033     2.7896
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    296.915     +0.042     2.8034
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     453.596     +0.037     2.7788
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    297.102     +0.042     2.8031
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     453.777     +0.036     2.7810
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    105.155     -0.462     2.4984
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     398.687     -0.204     2.6338
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    126.932     -0.481     2.5656
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     530.929     -0.192     2.7373
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    141.235     -0.588     2.6638
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     546.638     -0.196     2.7595
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    203.546     +3.432     1.3504
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     498.619     +1.487     1.3180
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    222.707     +3.292     1.3022
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     628.644     +1.078     1.3753
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    237.073     +3.171     1.2838
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     644.412     +1.038     1.3854
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    205.870     -3.237     2.7138
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     503.651     -1.581     2.7414
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    223.834     -2.436     2.6348
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     631.237     -1.093     2.6933
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    238.654     -2.324     2.6345
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     646.997     -1.077     2.6975
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    352.155     -0.523     2.3676
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     650.994     +0.673     2.1115
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    369.108     +0.116     2.2683
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     777.086     +0.561     2.1079
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    383.929     +0.414     2.2186
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     792.879     +0.537     2.1120
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    178.440     -0.915     2.4218
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     475.172     -0.661     2.5364
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    197.154     -0.359     2.3466
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     604.279     -0.430     2.5011
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    211.768     -0.388     2.3556
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     620.046     -0.433     2.5082
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    331.732     +1.594     1.9965
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     628.775     +1.539     1.8011
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    349.059     +2.052     1.8936
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     756.359     +1.224     1.8099
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    363.545     +2.236     1.8467
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     772.165     +1.184     1.8158
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    195.198     -1.292     2.4982
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     491.532     -0.727     2.5745
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    213.795     -0.704     2.4157
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     620.572     -0.486     2.5392
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    228.397     -0.699     2.4223
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     636.337     -0.488     2.5462
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    349.951     +0.040     2.2781
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     646.843     +0.212     2.2080
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    367.715     +0.424     2.1879
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     774.794     +0.204     2.1934
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    382.274     +0.515     2.1638
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     790.578     +0.188     2.1990
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    273.109     +0.501     2.1710
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     567.952     +0.269     2.1607
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    292.095     +0.729     2.1041
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     697.922     +0.203     2.1670
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    306.546     +0.697     2.1043
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     713.672     +0.188     2.1733
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    428.319     +0.450     2.1383
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     723.093     +0.383     2.0778
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    446.897     +0.626     2.0686
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     852.659     +0.291     2.0956
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    461.285     +0.647     2.0550
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     868.419     +0.277     2.1016
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    174.738     -0.226     2.5985
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     468.403     -0.134     2.7726
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    196.104     -0.312     2.7911
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     600.319     -0.151     3.0106
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    210.468     -0.398     2.9726
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     616.030     -0.155     3.0503
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    327.911     +0.280     1.6818
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     622.170     +0.101     1.8750
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    348.364     +0.207     1.7990
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     753.374     +0.035     2.1105
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    362.753     +0.163     1.8869
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     769.110     +0.025     2.1578
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    145.007     -0.109     5.1656
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     440.758     -0.030     5.1539
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    180.608     -0.034     5.1236
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     369.072     +0.027     5.0525
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    251.974     +3.614     3.8087
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     549.207     +1.601     3.8712
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    287.081     +3.365     3.7372
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     475.851     +2.084     3.7074
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    198.980     -1.086     5.3722
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     495.638     -0.483     5.3974
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    233.982     -0.657     5.2923
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     422.791     -0.344     5.2809
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    357.097     +1.834     4.6154
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     655.220     +1.375     4.4597
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    391.962     +1.890     4.5527
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     581.052     +1.331     4.5313
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    277.505     -1.864     5.4415
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     576.642     -1.004     5.4595
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    312.026     -1.284     5.3633
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     501.289     -0.813     5.3660
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    432.287     -0.376     5.1841
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     732.714     -0.141     5.1495
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    466.833     -0.094     5.1200
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     656.201     -0.053     5.1150
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    294.131     -0.887     5.2694
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     594.309     -0.512     5.2859
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    328.688     -0.444     5.1929
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     518.020     -0.283     5.1927
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    450.842     +0.529     4.9639
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     752.121     +0.444     4.9203
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    485.444     +0.728     4.9002
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     674.883     +0.546     4.8932
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    280.962     -0.414     5.2453
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     577.468     -0.235     5.2678
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    315.902     -0.154     5.1585
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     504.642     -0.074     5.1440
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    436.766     -0.210     5.2139
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     733.405     -0.155     5.2403
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    471.663     -0.040     5.1204
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     660.426     -0.009     5.1042
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    197.889     -0.638     6.0962
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     493.508     -0.229     5.9853
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    233.676     -0.568     6.1545
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     422.123     -0.276     6.0219
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    355.786     +0.017     5.0564
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     651.726     +0.012     5.0434
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    391.268     +0.042     4.9869
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     579.830     +0.058     4.8735
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    160.910     +0.240     4.3881
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     565.998     +0.068     4.3914
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    178.983     +0.116     4.4661
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     475.109     +0.061     4.4329
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    271.277     +2.801     3.4879
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     677.501     +1.052     3.5584
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    289.643     +3.450     3.1850
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     586.029     +1.744     3.1578
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    294.515     -2.530     5.0288
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     701.689     -1.036     4.9990
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    317.326     -2.554     5.0572
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     614.170     -1.331     5.0601
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    451.991     -0.212     4.5997
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     859.980     +0.136     4.4968
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    475.156     -0.032     4.5599
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     772.071     -0.012     4.5569
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    256.433     -0.418     4.6501
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     663.074     -0.271     4.7101
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    277.472     -0.325     4.6328
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     574.113     -0.153     4.6301
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    421.625     +1.263     4.2153
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     828.855     +0.812     4.1390
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    443.231     +1.515     4.1356
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     739.994     +0.922     4.1299
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    273.082     -0.798     4.7529
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     679.568     -0.394     4.7889
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    294.241     -0.707     4.7388
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     590.905     -0.350     4.7375
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    435.130     +0.125     4.5145
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     842.067     +0.140     4.4729
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    456.891     +0.236     4.4786
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     753.640     +0.149     4.4760
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    346.885     +0.666     4.2680
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     752.890     +0.267     4.3068
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    366.077     +0.985     4.1220
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     662.516     +0.566     4.1069
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    503.511     +0.624     4.1778
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     909.629     +0.313     4.2148
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    522.823     +0.949     3.9764
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     819.303     +0.628     3.9575
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    228.875     -0.019     4.5855
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     633.965     +0.006     4.5253
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    246.975     -0.021     4.5922
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     543.135     +0.007     4.5238
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    383.353     +0.225     3.9747
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     788.826     +0.096     4.0461
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    401.577     +0.335     3.6711
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     697.812     +0.211     3.5911
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    134.049     -0.587     4.9289
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     428.627     -0.122     4.8121
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    170.365     +0.001     4.6239
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     356.777     +0.075     4.5233
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    238.837     +3.394     3.5531
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     536.110     +1.476     3.5987
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    272.351     +4.175     3.1300
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     459.428     +2.594     3.0685
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    185.750     -1.868     5.0736
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     481.902     -0.712     5.0555
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    219.576     -0.332     4.7180
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     406.623     -0.123     4.6879
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    341.093     +1.136     4.3364
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     639.538     +1.069     4.1402
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    372.991     +2.514     3.9327
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     560.707     +1.754     3.9035
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    260.950     -2.795     5.1200
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     560.034     -1.386     5.1127
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    292.746     -0.715     4.7648
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     480.526     -0.427     4.7609
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    414.409     -1.153     4.8868
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     715.228     -0.549     4.8264
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    445.400     +0.375     4.5334
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     633.501     +0.280     4.5286
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    277.179     -1.704     4.9435
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     577.526     -0.856     4.9336
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    309.253     +0.135     4.5964
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     497.186     +0.099     4.5916
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    432.766     -0.162     4.6638
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     734.527     +0.098     4.5861
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    464.146     +1.201     4.3128
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     652.343     +0.885     4.3045
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    267.626     -0.841     4.9164
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     563.514     -0.386     4.8985
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    301.430     +0.151     4.5656
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     488.347     +0.148     4.5324
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    423.233     -0.449     4.8713
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     719.408     -0.263     4.8637
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    457.023     +0.191     4.5115
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     643.981     +0.184     4.4727
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    187.407     -0.958     6.0455
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     481.700     -0.272     5.6380
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    224.271     -0.642     5.8132
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     410.632     -0.281     5.5674
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    344.998     -0.092     4.8372
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     640.149     -0.017     4.6981
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    380.953     +0.024     4.5638
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     567.521     +0.081     4.3185
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    149.637     +0.221     4.1019
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     555.194     +0.067     4.0859
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    177.390     -0.292     4.4659
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     466.373     -0.033     4.3140
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    254.041     +3.952     2.8363
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     661.629     +1.405     2.9511
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    287.705     +2.550     3.2383
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     577.799     +1.341     3.1907
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    272.478     -0.991     4.4229
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     681.411     -0.365     4.3998
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    314.793     -4.326     5.1155
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     605.889     -2.251     5.1064
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    426.735     +1.402     3.9581
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     836.656     +1.155     3.7994
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    472.321     -1.714     4.6477
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     764.069     -1.039     4.6365
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    236.921     +0.983     4.0486
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     645.358     +0.133     4.1775
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    275.616     -1.837     4.7018
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     566.077     -0.860     4.6786
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    398.373     +2.869     3.5306
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     807.471     +1.685     3.4324
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    441.071     +0.041     4.2399
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     732.357     +0.050     4.2283
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    253.509     +0.538     4.1287
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     661.619     +0.044     4.2264
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    292.390     -2.110     4.8144
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     582.896     -1.028     4.7916
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    413.414     +1.311     3.8732
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     822.110     +0.765     3.8354
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    454.712     -0.983     4.5625
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     745.731     -0.581     4.5500
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    328.380     +1.766     3.5311
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     735.600     +0.724     3.5964
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    364.446     +0.119     4.1987
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     654.532     +0.113     4.1627
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    484.347     +1.454     3.4118
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     891.699     +0.746     3.4598
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    521.169     +0.287     4.0760
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     811.455     +0.228     4.0363
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    217.535     -0.106     4.4395
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     623.102     -0.002     4.2597
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    245.492     -0.219     4.6578
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     534.483     -0.014     4.3074
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    370.609     +0.276     3.5613
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     776.947     +0.114     3.6581
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    399.903     +0.234     3.6342
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     689.186     +0.202     3.3407
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    179.629     -0.659     3.1621
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     370.779     -0.253     3.0691
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    178.404     -0.839     3.2858
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     370.831     -0.255     3.0751
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    273.772     +3.452     1.4969
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     464.995     +2.076     1.4755
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    272.206     +3.274     1.5512
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     464.759     +2.040     1.4907
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    219.840     -1.003     2.9961
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     411.155     -0.512     2.9832
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    218.449     -1.222     3.0576
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     411.153     -0.563     3.0117
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    361.369     +2.729     2.1067
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     552.703     +1.829     2.0932
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    360.239     +2.399     2.1791
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     553.046     +1.678     2.1428
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    280.433     -1.684     3.0105
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     472.016     -1.035     3.0204
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    279.223     -2.007     3.0680
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     472.345     -1.187     3.0674
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    427.579     -0.231     2.7690
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     619.208     -0.174     2.7736
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    426.465     -0.510     2.8332
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     619.701     -0.330     2.8254
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    297.037     -0.555     2.8242
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     488.643     -0.366     2.8330
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    295.829     -0.896     2.8909
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     489.006     -0.533     2.8867
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    447.102     +0.748     2.5450
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     638.738     +0.521     2.5465
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    446.020     +0.456     2.6106
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     639.285     +0.358     2.5986
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    300.935     -0.314     2.8238
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     492.237     -0.169     2.8108
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    299.581     -0.466     2.8764
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     492.270     -0.211     2.8353
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    456.247     -0.070     2.7515
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     647.552     -0.032     2.7391
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    454.854     -0.174     2.8043
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     647.545     -0.065     2.7630
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    235.706     -0.905     4.4477
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     426.842     -0.439     4.2353
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    234.525     -1.064     4.7588
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     426.929     -0.450     4.2852
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    392.408     -0.191     3.2118
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     583.568     -0.085     3.0432
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    390.938     -0.265     3.4052
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     583.383     -0.077     3.0146
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    225.743     -1.012     3.2974
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     404.650     -0.446     3.0770
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    223.570     -0.811     3.0728
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     393.259     -0.406     2.9746
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    320.142     +2.064     1.3539
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     499.104     +1.430     1.2934
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    318.069     +2.321     1.2652
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     487.808     +1.551     1.2440
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    322.290     -2.320     2.7091
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     502.040     -1.530     2.7163
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    320.114     -2.044     2.6487
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     490.532     -1.431     2.6753
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    467.123     +0.228     2.2022
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     647.033     +0.241     2.1819
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    464.492     +0.597     2.1300
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     634.996     +0.433     2.1317
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    295.524     -0.864     2.4626
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     474.947     -0.527     2.4578
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    293.516     -0.636     2.4043
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     463.656     -0.450     2.4226
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    446.537     +1.672     1.8484
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     626.064     +1.275     1.8249
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    444.112     +1.989     1.7770
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     614.315     +1.446     1.7771
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    312.116     -1.056     2.5292
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     491.525     -0.657     2.5229
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    310.121     -0.844     2.4706
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     480.247     -0.588     2.4880
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    465.498     +0.149     2.2049
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     644.994     +0.141     2.1923
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    463.255     +0.379     2.1399
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     633.424     +0.257     2.1481
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    389.683     +0.276     2.1552
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     568.786     +0.253     2.1243
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    387.769     +0.426     2.1059
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     557.626     +0.308     2.1005
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    544.268     +0.351     2.0983
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     723.358     +0.320     2.0670
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    542.217     +0.493     2.0394
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     712.077     +0.384     2.0346
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    294.933     -0.797     4.1963
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     473.842     -0.394     3.7947
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    292.859     -0.639     3.7864
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     462.548     -0.357     3.6061
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    446.835     -0.181     2.7963
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     625.688     -0.040     2.4178
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    444.865     -0.057     2.4179
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     614.539     -0.002     2.2558
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    179.056     -0.655     3.1593
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     370.150     -0.251     3.0671
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    178.566     -0.834     3.2841
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     370.979     -0.252     3.0715
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    273.200     +3.480     1.4918
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     464.369     +2.090     1.4706
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    272.299     +3.267     1.5522
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     464.837     +2.036     1.4918
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    219.264     -1.009     2.9962
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     410.530     -0.516     2.9842
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    218.537     -1.212     3.0549
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     411.226     -0.559     3.0093
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    360.903     +2.735     2.1065
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     552.191     +1.831     2.0933
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    360.292     +2.401     2.1785
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     553.084     +1.679     2.1422
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    279.950     -1.701     3.0121
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     471.487     -1.046     3.0227
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    279.273     -1.996     3.0663
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     472.381     -1.181     3.0659
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    427.153     -0.242     2.7711
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     618.739     -0.183     2.7763
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    426.504     -0.505     2.8318
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     619.726     -0.327     2.8242
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    296.578     -0.567     2.8261
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     488.140     -0.375     2.8355
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    295.874     -0.888     2.8893
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     489.038     -0.529     2.8853
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    446.688     +0.741     2.5467
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     638.281     +0.514     2.5486
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    446.058     +0.460     2.6095
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     639.309     +0.360     2.5976
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    300.359     -0.321     2.8257
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     491.611     -0.174     2.8135
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    299.679     -0.460     2.8741
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     492.353     -0.208     2.8333
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    455.676     -0.073     2.7523
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     646.931     -0.035     2.7406
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    454.946     -0.171     2.8023
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     647.622     -0.063     2.7613
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    235.125     -0.900     4.4371
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     426.201     -0.435     4.2228
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    234.684     -1.059     4.7551
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     427.075     -0.447     4.2776
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    391.800     -0.191     3.2102
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     582.902     -0.084     3.0410
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    391.066     -0.266     3.4073
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     583.496     -0.078     3.0187
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    225.669     -1.012     3.2961
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     404.566     -0.445     3.0741
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    223.826     -0.811     3.0729
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     393.575     -0.407     2.9754
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    320.123     +2.067     1.3537
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     499.074     +1.433     1.2924
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    318.372     +2.310     1.2687
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     488.170     +1.544     1.2476
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    322.297     -2.321     2.7102
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     502.035     -1.529     2.7168
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    320.371     -2.039     2.6491
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     490.840     -1.427     2.6754
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    467.135     +0.229     2.2028
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     647.033     +0.243     2.1822
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    464.719     +0.598     2.1304
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     635.273     +0.434     2.1320
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    295.518     -0.866     2.4637
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     474.930     -0.526     2.4582
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    293.802     -0.636     2.4054
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     463.996     -0.449     2.4233
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    446.540     +1.674     1.8490
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     626.056     +1.277     1.8250
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    444.371     +1.985     1.7782
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     614.627     +1.443     1.7783
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    312.111     -1.058     2.5304
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     491.510     -0.656     2.5234
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    310.407     -0.844     2.4719
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     480.585     -0.587     2.4888
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    465.500     +0.149     2.2056
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     644.986     +0.142     2.1925
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    463.517     +0.378     2.1408
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     633.740     +0.257     2.1489
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    389.668     +0.277     2.1558
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     568.760     +0.254     2.1243
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    388.070     +0.423     2.1076
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     557.985     +0.305     2.1022
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    544.257     +0.352     2.0988
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     723.336     +0.322     2.0668
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    542.514     +0.488     2.0418
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     712.431     +0.381     2.0368
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    294.881     -0.799     4.1984
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     473.780     -0.394     3.7931
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    293.145     -0.643     3.7944
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     462.891     -0.359     3.6130
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    446.803     -0.181     2.7949
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     625.646     -0.039     2.4115
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    445.173     -0.057     2.4215
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     614.904     -0.002     2.2575
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    190.969     -0.182     5.2320
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     381.988     -0.023     5.1183
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    282.580     +0.038     5.0344
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     452.251     +0.081     4.9230
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    297.706     +3.175     3.7579
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     488.788     +1.988     3.7246
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    388.699     +2.916     3.5130
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     558.387     +2.073     3.4818
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    245.828     -1.281     5.4795
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     436.955     -0.676     5.4546
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    335.819     -0.129     5.1345
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     505.472     -0.031     5.0996
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    404.474     +1.427     4.6588
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     595.650     +1.035     4.6315
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    492.785     +1.920     4.3832
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     662.455     +1.469     4.3635
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    326.294     -2.378     5.5916
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     517.667     -1.486     5.5852
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    411.879     -0.206     5.1365
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     581.537     -0.098     5.1180
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    481.560     -0.893     5.3101
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     672.961     -0.611     5.2993
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    565.800     +0.594     4.8973
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     735.458     +0.495     4.8820
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    343.317     -1.565     5.4321
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     534.721     -0.984     5.4236
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    428.532     +0.377     4.9721
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     598.199     +0.315     4.9542
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    500.414     -0.072     5.0995
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     691.849     -0.019     5.0870
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    584.503     +1.225     4.6809
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     754.158     +0.987     4.6650
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    327.772     -0.659     5.3547
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     518.879     -0.376     5.3280
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    417.580     +0.162     4.9946
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     587.232     +0.162     4.9593
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    483.671     -0.406     5.3304
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     674.784     -0.261     5.3038
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    573.421     +0.172     4.9549
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     743.068     +0.171     4.9189
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    243.976     -0.636     6.3258
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     434.968     -0.291     6.0851
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    335.965     -0.461     6.2946
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     505.610     -0.250     6.0616
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    401.902     -0.070     5.2654
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     592.922     -0.001     5.0833
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    493.862     +0.043     4.9397
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     663.520     +0.073     4.7593
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    235.812     -0.124     4.5886
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     405.415     -0.009     4.4800
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    237.057     +0.260     4.2075
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     428.129     +0.212     4.0862
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    345.361     +2.087     3.4532
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     515.015     +1.446     3.4199
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    346.594     +2.863     3.0898
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     537.721     +1.890     3.0567
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    370.799     -2.785     5.1151
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     540.809     -1.891     5.1051
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    369.031     -1.327     4.7769
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     560.163     -0.831     4.7614
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    528.528     -0.680     4.6391
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     698.631     -0.457     4.6187
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    525.484     +0.415     4.3564
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     716.610     +0.341     4.3435
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    331.792     -0.926     4.7402
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     501.572     -0.588     4.7275
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    331.892     +0.291     4.3758
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     522.987     +0.237     4.3511
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    496.890     +0.781     4.2205
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     666.726     +0.651     4.1928
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    496.284     +1.555     3.9753
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     687.359     +1.167     3.9560
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    348.514     -1.211     4.8467
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     518.287     -0.787     4.8317
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    348.648     -0.069     4.4860
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     539.744     +0.006     4.4611
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    510.427     -0.225     4.5434
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     680.240     -0.120     4.5202
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    510.252     +0.512     4.2808
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     701.348     +0.412     4.2613
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    421.410     +0.332     4.2912
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     591.065     +0.277     4.2623
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    422.134     +1.061     3.9209
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     613.208     +0.778     3.8855
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    578.083     +0.371     4.2082
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     747.730     +0.320     4.1785
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    578.836     +0.955     3.8135
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     769.911     +0.756     3.7793
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    303.925     -0.259     5.0743
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     473.552     -0.117     4.8922
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    305.342     +0.053     4.3409
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     496.468     +0.081     4.1608
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    458.331     +0.031     4.3694
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     627.921     +0.067     4.1813
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    459.886     +0.320     3.4894
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     651.011     +0.263     3.3303
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    124.575     -0.050     8.2521
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     152.645     -0.441     8.5111
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    241.955     +4.307     6.2146
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     270.067     +3.725     6.2911
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    197.100     -0.723     8.4250
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     226.028     -1.183     8.5970
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    368.774     +2.061     7.5240
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     398.133     +1.632     7.6287
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    298.885     -1.270     8.4784
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     329.713     -1.951     8.6507
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    459.552     +0.359     8.1270
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     490.726     -0.217     8.2895
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    315.638     -0.251     8.2784
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     346.598     -0.989     8.4509
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    477.587     +1.124     7.8846
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     508.857     +0.531     8.0489
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    279.912     -0.329     8.3396
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     308.796     -0.699     8.4912
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    435.835     -0.144     8.3040
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     464.725     -0.398     8.4544
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    173.563     -0.617     9.1808
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     201.555     -0.788     9.6447
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    332.272     +0.175     7.7370
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     360.226     +0.026     8.1462
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    128.460     +0.667     6.9239
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     156.330     -0.080     7.4194
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    248.107     +4.259     5.2328
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     275.965     +3.569     5.3816
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    304.508     -2.198     7.7818
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     334.828     -2.755     7.9382
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    470.569     +0.222     7.2933
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     501.206     -0.251     7.4319
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    252.826     -0.356     7.4395
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     281.994     -0.946     7.6012
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    427.828     +1.858     6.7611
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     457.273     +1.408     6.8773
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    269.507     -0.803     7.5566
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     298.688     -1.315     7.7168
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    438.085     +0.579     7.1555
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     467.496     +0.184     7.2888
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    332.341     +1.549     6.7280
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     360.607     +1.120     6.8628
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    489.955     +1.074     6.7143
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     518.232     +0.816     6.8424
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    194.174     +0.335     6.7496
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     221.977     -0.122     7.6097
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    349.344     +0.561     5.8020
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     377.118     +0.288     6.4257
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
