.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at tt_m40C_1p20V
=====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 2399 ngspice runs. The start of the command that wrote this file made 0 of them and read 2399 from the records of earlier starts and commands, in 37 s wall.

Made from:

- library sha256 3840d63c24b9b8ce902109e5506d6e1ae4b0b54e702f44b767ebe5600804d839
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF   threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     10.8771  9.4383        12.7133   +0.083     +5.461      -3.709     -7.422      +4.804       +10.296       0.9877     0.9996
sg13g2_inv_4    A    fall  24     10.1136  9.0746        12.7139   +0.237     +5.049      -2.361     -6.269      +6.532       +11.307       0.9795     1.0000
sg13g2_nand3_1  A    rise  24     2.7821   2.7079        3.7619    +0.001     +3.470      -0.197     -3.170      +2.454       +7.476        0.9906     1.0001
sg13g2_nand3_1  A    fall  24     2.6444   2.5980        3.7621    +0.276     +3.704      +0.107     -4.028      +4.137       +7.987        0.9619     1.0006
sg13g2_nand3_1  B    rise  24     2.9593   2.6521        3.7046    +0.005     +2.618      -0.768     -3.942      +1.739       +5.427        0.9916     1.0001
sg13g2_nand3_1  B    fall  24     2.5984   2.6203        3.6377    +0.258     -3.828      +0.336     -3.660      +3.819       +7.675        0.9666     1.0005
sg13g2_nand3_1  C    rise  24     3.0936   2.6781        3.6972    +0.010     +2.140      -0.992     -4.098      +1.354       +4.406        0.9883     1.0002
sg13g2_nand3_1  C    fall  24     2.5682   2.6440        3.6236    +0.248     -3.949      +0.518     +3.659      +3.844       +7.947        0.9766     1.0004
sg13g2_a21oi_1  A1   rise  24     2.8216   2.7163        3.6154    +0.024     +3.864      -0.301     -3.790      +2.326       +7.415        0.9895     1.0000
sg13g2_a21oi_1  A1   fall  24     2.7458   2.5900        3.6856    +0.111     -2.435      -0.299     -3.384      +2.446       +5.962        0.9673     1.0005
sg13g2_a21oi_1  A2   rise  24     3.1105   2.6657        3.5582    +0.048     +2.807      -1.245     -5.160      +1.253       +4.683        0.9869     0.9996
sg13g2_a21oi_1  A2   fall  24     2.7368   2.6059        3.5609    +0.105     -2.389      -0.229     -3.155      +2.103       +5.442        0.9743     1.0004
sg13g2_a21oi_1  B1   rise  72     3.0249   2.6826        3.7616    +0.081     +4.395      -1.270     -5.842      +2.763       +7.437        0.9765     1.0002
sg13g2_a21oi_1  B1   fall  72     2.4847   2.5972        3.7621    +0.186     -3.822      +0.515     +3.611      +3.754       +8.737        0.9808     1.0004
sg13g2_xnor2_1  A    rise  48     5.4802   4.8578        5.7987    +0.044     +3.346      -1.393     -5.123      +0.761       +4.340        0.9881     0.9994
sg13g2_xnor2_1  A    fall  48     5.0581   4.7670        5.7764    +0.172     +3.023      -0.428     -3.321      +1.632       +5.007        0.9793     1.0001
sg13g2_xnor2_1  B    rise  48     4.9176   4.3857        5.0908    +0.073     +4.066      -1.215     -5.937      +0.492       +4.672        0.9836     0.9995
sg13g2_xnor2_1  B    fall  48     4.6340   4.4624        5.0313    +0.149     +4.375      -0.217     -4.638      +0.996       +5.723        0.9758     1.0003
sg13g2_mux2_1   A0   rise  48     2.8283   2.3958        3.5362    -0.004     +3.422      -1.198     -4.914      +1.836       +5.934        0.9745     0.9983
sg13g2_mux2_1   A0   fall  48     2.3764   2.3924        3.5365    +0.051     -2.598      +0.091     +2.547      +2.880       +7.080        0.9671     0.9993
sg13g2_mux2_1   A1   rise  48     2.8282   2.3961        3.5361    -0.003     +3.436      -1.197     -4.894      +1.837       +5.954        0.9743     0.9983
sg13g2_mux2_1   A1   fall  48     2.3765   2.3921        3.5364    +0.050     -2.603      +0.090     +2.539      +2.879       +7.075        0.9673     0.9993
sg13g2_mux2_1   S    rise  48     5.4284   4.4616        5.7901    +0.077     +2.834      -1.879     -6.689      +0.791       +3.815        0.9883     0.9992
sg13g2_mux2_1   S    fall  48     4.9414   4.3904        5.7902    +0.152     +2.309      -0.915     -4.350      +1.775       +4.252        0.9792     0.9999
sg13g2_buf_8    A    rise  24     8.7711   7.1861        9.7296    +0.099     +4.605      -3.958     -8.468      +2.502       +7.468        0.9902     0.9994
sg13g2_buf_8    A    fall  24     7.9536   6.9155        9.7287    +0.285     +3.832      -2.331     -6.930      +4.472       +8.412        0.9785     0.9999
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    53.193      +1.939     10.1737
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     80.391      +1.702     10.0452
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    116.923     +1.169     10.5145
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     148.817     +5.461     8.9667
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    99.740      -0.905     11.1205
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     135.478     -0.980     11.1737
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    213.322     -1.073     11.2359
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     255.988     +1.817     10.2246
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    158.130     -1.019     11.1064
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     204.214     -1.354     11.1982
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    263.224     -0.968     11.1788
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     313.126     +0.027     10.8686
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    168.424     -0.900     11.0924
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     215.546     -0.606     11.0284
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    276.527     -0.760     11.1317
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     326.871     +0.674     10.6484
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    151.913     -0.401     11.0454
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     186.339     -0.532     11.1021
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    256.995     -0.295     11.0875
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     291.584     -0.100     10.9441
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    84.837      -0.822     12.0366
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     111.119     -0.739     12.0784
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    187.785     -0.022     10.9321
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     215.317     +0.678     9.0924
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    50.516      +2.184     9.2343
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     81.773      +2.192     8.8207
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    121.904     +0.274     10.0204
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     156.690     +5.049     8.1239
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    154.080     -1.401     10.4126
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     205.917     -1.268     10.4074
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    276.604     -2.041     10.7238
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     333.189     +0.244     10.0374
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    129.274     -1.025     10.3776
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     173.020     +0.037     10.1033
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    256.675     -1.449     10.6299
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     305.709     +1.636     9.5069
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    137.199     -1.197     10.4432
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     181.339     -0.386     10.2276
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    255.666     -0.878     10.4486
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     303.936     +0.982     9.7338
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    176.199     -0.116     10.1633
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     212.502     +1.428     9.4670
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    281.026     -0.371     10.3420
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     318.015     +1.188     9.3628
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    91.823      -0.447     10.8212
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     122.975     +0.043     10.0319
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    188.687     -0.066     10.2918
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     220.334     +1.069     7.0584
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    92.952      +0.289     2.6324
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     358.475     +0.033     2.7178
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    134.042     +3.470     1.9263
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     401.541     +1.189     1.9283
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    118.938     -1.026     3.0181
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     385.399     -0.386     3.0604
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    200.769     +2.257     2.4257
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     468.008     +1.680     2.1956
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    154.271     -2.735     3.2545
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     421.725     -1.123     3.2890
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    240.796     -0.615     2.8857
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     509.656     -0.154     2.8334
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    165.203     -1.563     3.0674
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     433.663     -0.800     3.1502
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    257.235     +0.738     2.6365
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     526.688     +0.627     2.5454
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    170.446     -0.659     3.0040
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     436.561     -0.311     3.0407
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    273.896     +0.010     2.7772
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     540.425     -0.028     2.8080
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    131.659     -0.959     4.4608
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     396.675     -0.263     4.1290
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    231.384     +0.247     2.2651
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     497.498     +0.097     2.3556
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    58.447      +1.280     2.1959
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     176.640     +0.333     2.3026
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    112.443     +2.580     2.0804
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     231.560     +2.856     1.4909
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    123.001     -3.665     3.1153
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     246.258     -1.974     3.0917
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    221.318     -0.767     2.7501
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     347.398     +2.084     2.2520
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    109.722     -1.427     2.8676
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     230.809     -0.700     2.8491
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    213.988     +1.409     2.4065
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     336.445     +3.704     1.7873
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    118.534     -1.944     2.9839
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     239.383     -0.970     2.9455
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    221.239     +0.456     2.5511
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     344.148     +1.510     2.2296
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    162.519     +0.034     2.6362
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     281.366     +0.383     2.4973
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    264.698     -0.053     2.6620
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     383.671     +0.797     2.2877
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    104.703     -0.391     3.1515
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     222.775     -0.167     3.0915
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    200.280     +0.726     1.3942
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     319.048     +0.530     1.2350
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    103.288     +0.464     2.6977
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     368.245     +0.104     2.7544
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    146.373     +2.618     2.2520
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     412.964     +0.923     2.2710
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    130.282     -0.717     3.1511
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     395.961     -0.285     3.1858
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    213.920     +1.858     2.6460
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     480.857     +1.218     2.5152
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    166.060     -2.277     3.3897
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     432.570     -0.973     3.4216
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    253.335     -0.434     3.0365
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     521.297     -0.181     3.0225
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    177.132     -1.330     3.2258
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     444.391     -0.685     3.2921
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    269.799     +0.729     2.8080
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     538.145     +0.498     2.7631
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    181.720     -0.511     3.1384
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     447.148     -0.247     3.1670
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    285.640     -0.003     2.9610
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     551.428     -0.036     2.9936
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    141.680     -0.716     4.2837
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     406.303     -0.217     4.0872
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    242.247     +0.227     2.4686
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     507.671     +0.090     2.5548
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    62.334      +1.050     2.2102
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     180.829     +0.301     2.2821
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    116.392     +3.023     1.9230
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     235.751     +2.688     1.4944
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    127.749     -3.828     3.0981
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     250.354     -2.113     3.0844
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    226.481     -0.541     2.6733
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     351.598     +1.849     2.2465
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    114.007     -1.449     2.8294
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     234.912     -0.817     2.8413
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    218.531     +1.782     2.2963
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     340.645     +3.481     1.7844
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    122.811     -1.958     2.9452
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     243.457     -1.063     2.9338
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    225.941     +0.550     2.4856
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     348.309     +1.336     2.2279
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    166.447     +0.096     2.5751
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     285.490     +0.272     2.4924
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    268.625     +0.097     2.5663
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     387.804     +0.696     2.2837
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    108.585     -0.399     3.1296
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     226.966     -0.168     3.0586
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    204.253     +0.792     1.2334
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     323.201     +0.511     1.2232
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    108.119     +0.420     2.8476
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     373.054     +0.102     2.8928
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    152.215     +2.140     2.4896
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     418.623     +0.736     2.5312
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    135.666     -0.661     3.2887
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     401.299     -0.262     3.3174
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    219.797     +1.708     2.7855
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     486.544     +0.978     2.7150
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    171.431     -1.939     3.4773
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     437.750     -0.853     3.5135
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    258.664     -0.157     3.1279
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     526.111     -0.102     3.1375
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    182.441     -1.059     3.3160
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     449.316     -0.569     3.3804
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    275.111     +0.852     2.9053
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     542.785     +0.479     2.8923
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    187.188     -0.528     3.2823
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     452.598     -0.250     3.3042
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    291.273     -0.051     3.1199
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     557.040     -0.065     3.1564
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    146.317     -0.704     4.4275
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     410.926     -0.216     4.2213
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    247.242     +0.179     2.7014
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     512.653     +0.071     2.7750
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    64.599      +0.900     2.2261
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     184.296     +0.274     2.2739
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    118.817     +3.273     1.8293
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     239.181     +2.580     1.4941
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    130.677     -3.949     3.0867
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     253.670     -2.168     3.0731
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    229.776     -0.373     2.6199
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     354.996     +1.716     2.2390
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    116.598     -1.484     2.8066
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     238.270     -0.876     2.8322
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    221.402     +2.039     2.2226
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     344.086     +3.338     1.7810
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    125.380     -1.979     2.9204
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     246.812     -1.113     2.9241
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    228.904     +0.609     2.4435
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     351.703     +1.231     2.2241
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    168.781     +0.122     2.5386
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     288.848     +0.216     2.4832
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    271.005     +0.187     2.5065
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     391.165     +0.642     2.2755
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    110.815     -0.385     3.0883
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     230.425     -0.169     3.0379
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    206.603     +0.825     1.1460
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     326.608     +0.503     1.2029
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    80.597      +0.335     2.6791
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     263.029     +0.081     2.7098
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    124.168     +3.864     1.9579
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     308.154     +1.765     1.8787
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    108.073     -1.091     3.0431
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     291.056     -0.496     3.0829
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    192.310     +2.436     2.4575
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     376.628     +2.371     2.1734
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    144.440     -3.107     3.3079
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     328.734     -1.539     3.3385
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    232.376     -0.653     2.9263
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     418.800     -0.167     2.8661
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    155.831     -1.812     3.1243
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     341.301     -1.090     3.1988
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    248.892     +0.807     2.6698
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     436.099     +0.863     2.5613
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    159.137     -0.715     3.0328
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     341.940     -0.405     3.0752
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    263.194     +0.018     2.8137
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     446.241     -0.017     2.8341
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    118.928     -0.984     4.3030
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     301.092     -0.334     4.0831
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    220.078     +0.288     2.2666
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     402.729     +0.146     2.3101
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    92.630      +0.824     2.2748
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     340.357     +0.215     2.3033
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    145.537     +2.080     2.1524
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     394.673     +0.835     2.1140
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    155.950     -2.435     3.1495
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     405.734     -1.019     3.1699
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    254.161     -0.102     2.7618
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     505.160     +0.409     2.6237
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    142.809     -0.749     2.9002
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     392.158     -0.380     2.9539
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    246.645     +1.697     2.4171
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     496.701     +1.289     2.2666
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    151.640     -1.208     3.0193
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     400.831     -0.536     3.0554
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    253.902     +0.717     2.5784
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     503.891     +0.495     2.5280
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    196.029     +0.113     2.7127
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     444.808     +0.009     2.7397
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    297.861     +0.093     2.7113
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     546.924     +0.081     2.6917
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    138.842     -0.361     3.3835
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     386.444     -0.094     3.1981
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    233.912     +0.479     1.7273
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     482.324     +0.209     1.8285
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    85.803      +0.542     2.8654
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     268.026     +0.174     2.8664
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    131.274     +2.807     2.4409
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     314.594     +1.305     2.3830
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    114.189     -0.812     3.3065
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     296.751     -0.334     3.3127
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    200.319     +2.048     2.7766
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     384.214     +1.741     2.5982
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    150.932     -2.451     3.5234
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     334.453     -1.198     3.5400
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    239.619     -0.311     3.1722
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     424.839     -0.069     3.1334
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    162.379     -1.416     3.3666
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     346.650     -0.807     3.4094
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    256.139     +0.908     2.9255
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     441.815     +0.783     2.8548
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    165.417     -0.588     3.2906
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     347.878     -0.311     3.3092
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    269.882     -0.054     3.1360
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     452.525     -0.037     3.1387
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    123.808     -0.789     4.3444
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     305.887     -0.283     4.1984
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    225.493     +0.196     2.7240
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     407.887     +0.103     2.7447
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    100.644     +0.767     2.2656
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     348.699     +0.228     2.2557
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    154.370     +1.945     2.1540
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     403.277     +0.784     2.1326
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    164.878     -2.389     3.1487
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     414.114     -0.986     3.1533
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    263.696     -0.016     2.7394
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     514.042     +0.356     2.6290
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    151.521     -0.791     2.9073
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     400.542     -0.370     2.9428
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    255.892     +1.759     2.3870
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     505.584     +1.213     2.2787
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    160.282     -1.194     3.0178
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     409.165     -0.512     3.0370
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    263.085     +0.714     2.5661
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     512.573     +0.459     2.5318
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    204.570     +0.060     2.7187
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     453.140     +0.015     2.7271
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    306.630     +0.069     2.7105
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     555.394     +0.070     2.6889
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    146.760     -0.248     3.1952
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     394.761     -0.068     3.0722
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    242.305     +0.446     1.7573
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     490.672     +0.213     1.7897
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    54.399      +0.917     2.7656
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     151.068     +0.188     2.8846
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    54.564      +0.925     2.7631
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     151.218     +0.195     2.8795
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    54.742      +0.916     2.7650
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     151.460     +0.193     2.8810
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    100.322     +2.757     2.5167
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     198.832     +3.839     1.7582
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    100.530     +2.820     2.5046
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     199.081     +3.832     1.7597
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    100.736     +2.854     2.4977
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     199.323     +3.826     1.7601
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    83.067      -1.326     3.2586
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     181.451     -0.736     3.2703
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    83.284      -1.292     3.2529
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     181.645     -0.721     3.2657
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    83.495      -1.302     3.2550
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     181.891     -0.725     3.2673
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    168.480     +1.387     2.8379
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     270.760     +4.394     2.1831
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    168.672     +1.446     2.8296
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     271.022     +4.395     2.1824
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    168.937     +1.469     2.8264
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     271.270     +4.392     2.1825
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    119.143     -3.235     3.4620
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     221.829     -2.461     3.5507
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    119.386     -3.213     3.4594
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     222.036     -2.447     3.5478
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    119.641     -3.231     3.4620
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     222.288     -2.450     3.5492
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    206.742     -0.593     3.1249
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     314.338     +0.247     2.9772
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    206.949     -0.549     3.1173
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     314.586     +0.253     2.9759
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    207.247     -0.551     3.1176
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     314.837     +0.251     2.9763
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    130.342     -1.875     3.3010
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     234.854     -1.497     3.3626
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    130.605     -1.861     3.2993
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     235.089     -1.492     3.3615
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    130.866     -1.868     3.3004
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     235.344     -1.497     3.3629
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    223.199     +0.634     2.9138
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     331.545     +1.730     2.6409
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    223.396     +0.677     2.9062
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     331.808     +1.733     2.6400
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    223.702     +0.679     2.9058
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     332.063     +1.731     2.6404
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    134.250     -0.909     3.2469
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     231.827     -0.596     3.2622
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    134.457     -0.897     3.2437
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     232.015     -0.591     3.2596
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    134.660     -0.905     3.2459
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     232.259     -0.593     3.2608
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    238.708     -0.167     3.0948
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     336.658     +0.103     2.9700
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    238.948     -0.165     3.0937
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     336.880     +0.102     2.9704
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    239.151     -0.164     3.0935
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     337.124     +0.100     2.9715
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    92.537      -1.135     4.3356
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     188.778     -0.581     4.3294
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    92.689      -1.127     4.3249
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     188.912     -0.572     4.3088
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    92.863      -1.128     4.3276
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     189.155     -0.573     4.3129
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    194.221     +0.368     2.4058
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     291.791     +0.253     2.4060
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    194.468     +0.359     2.4223
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     292.003     +0.251     2.4108
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    194.655     +0.361     2.4176
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     292.247     +0.249     2.4163
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    67.913      +0.852     2.1283
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     250.042     +0.125     2.2966
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    80.577      +0.710     2.1228
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     329.109     +0.097     2.2870
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    90.286      +0.499     2.2005
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     339.595     +0.086     2.3048
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    119.899     +2.532     1.8913
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     302.745     +1.786     1.5160
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    130.661     +2.988     1.7191
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     380.123     +1.349     1.5413
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    140.324     +3.197     1.6242
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     390.643     +1.305     1.5462
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    130.355     -3.822     3.0065
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     315.798     -1.663     2.9874
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    141.127     -2.921     2.9189
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     392.038     -1.117     2.9187
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    151.321     -2.696     2.9058
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     402.555     -1.094     2.9212
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    227.871     -1.133     2.6452
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     414.781     +1.210     2.2062
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    237.776     -0.304     2.5294
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     489.278     +1.043     2.1947
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    248.078     +0.308     2.4383
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     499.816     +1.015     2.1963
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    117.306     -1.487     2.7352
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     301.617     -0.715     2.7689
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    128.281     -0.788     2.6307
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     378.777     -0.446     2.7151
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    138.223     -0.717     2.6251
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     389.295     -0.442     2.7195
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    220.572     +1.191     2.2775
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     405.157     +2.487     1.7754
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    230.376     +1.945     2.1331
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     480.675     +2.015     1.7864
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    240.211     +2.527     2.0167
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     491.210     +1.966     1.7886
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    126.107     -1.922     2.8447
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     310.197     -0.890     2.8587
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    137.107     -1.245     2.7398
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     387.386     -0.585     2.8029
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    147.062     -1.178     2.7382
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     397.903     -0.578     2.8073
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    228.326     +0.170     2.4488
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     413.274     +0.864     2.1926
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    238.605     +0.670     2.3378
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     489.142     +0.754     2.1747
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    248.608     +0.984     2.2640
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     499.674     +0.732     2.1773
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    170.172     -0.050     2.4973
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     352.947     +0.072     2.4492
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    181.344     +0.275     2.4104
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     430.749     +0.091     2.4284
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    191.118     +0.270     2.4088
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     441.250     +0.085     2.4311
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    271.839     -0.043     2.4992
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     454.507     +0.431     2.2513
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    282.486     +0.316     2.3732
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     531.769     +0.373     2.2442
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    292.183     +0.459     2.3190
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     542.285     +0.361     2.2475
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    114.125     -0.408     3.0765
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     296.140     -0.189     3.1797
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    126.759     -0.400     3.1443
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     375.175     -0.157     3.2360
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    136.463     -0.450     3.2818
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     385.655     -0.158     3.2631
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    208.883     +0.683     1.2578
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     391.473     +0.357     1.2970
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    220.740     +0.663     1.2086
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     469.814     +0.277     1.3552
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    230.494     +0.604     1.2698
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     480.314     +0.266     1.3732
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    93.769      +0.808     5.0802
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     275.538     +0.274     5.0857
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    114.651     +0.687     5.0626
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     234.198     +0.414     4.9695
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    146.652     +3.346     4.5858
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     329.612     +1.716     4.4757
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    167.302     +2.983     4.5695
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     287.065     +1.885     4.4977
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    129.699     -1.188     5.8072
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     312.129     -0.468     5.7790
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    150.266     -0.875     5.7598
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     270.021     -0.416     5.7171
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    228.244     +1.137     5.2175
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     412.370     +1.537     4.8742
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    248.714     +1.051     5.2147
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     368.807     +0.833     5.1694
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    175.460     -1.959     5.8656
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     359.892     -1.148     5.9241
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    195.696     -1.503     5.8106
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     315.817     -0.909     5.8002
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    271.890     -0.603     5.6182
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     458.270     -0.072     5.5059
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    292.100     -0.462     5.5944
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     412.470     -0.287     5.5797
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    186.697     -1.112     5.7289
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     371.911     -0.745     5.7807
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    206.925     -0.780     5.6748
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     327.120     -0.461     5.6607
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    287.069     +0.333     5.3950
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     473.907     +0.661     5.2222
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    307.279     +0.380     5.3758
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     427.671     +0.330     5.3547
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    180.911     -0.728     5.7748
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     363.142     -0.367     5.7670
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    201.469     -0.530     5.7194
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     321.168     -0.273     5.6752
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    285.818     -0.245     5.6351
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     468.219     -0.111     5.5912
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    306.352     -0.145     5.5787
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     426.067     -0.046     5.5235
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    129.339     -0.666     6.5691
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     310.929     -0.246     6.4392
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    150.385     -0.639     6.7007
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     269.842     -0.271     6.4054
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    231.722     +0.290     4.8924
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     413.684     +0.162     4.8974
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    252.515     +0.281     4.8589
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     372.118     +0.252     4.6614
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    104.053     +0.955     4.4458
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     352.914     +0.277     4.4610
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    115.221     +0.901     4.4418
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     297.470     +0.393     4.3678
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    164.823     +2.260     4.3307
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     414.439     +0.989     4.2701
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    177.082     +3.023     4.0415
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     359.511     +1.564     3.9939
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    185.151     -1.875     5.4386
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     435.695     -0.837     5.4459
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    200.018     -1.872     5.4518
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     382.711     -0.956     5.4402
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    295.222     -0.636     5.2000
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     546.865     +0.312     4.9355
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    311.017     -0.352     5.1391
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     493.801     -0.189     5.1270
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    166.278     -0.773     5.2555
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     416.166     -0.315     5.2547
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    179.915     -0.707     5.2448
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     362.475     -0.320     5.2276
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    281.122     +0.908     4.8126
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     531.620     +1.089     4.5292
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    295.930     +1.267     4.7048
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     478.599     +0.831     4.6837
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    174.665     -1.065     5.3477
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     424.466     -0.430     5.3352
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    188.375     -1.044     5.3503
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     370.942     -0.503     5.3343
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    284.800     +0.283     4.9698
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     535.166     +0.450     4.8081
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    299.510     +0.474     4.9057
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     482.184     +0.330     4.8878
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    216.877     +0.196     4.9649
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     466.237     +0.118     4.9394
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    229.157     +0.480     4.8248
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     411.555     +0.314     4.7845
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    320.389     +0.260     4.8894
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     569.870     +0.215     4.8133
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    332.976     +0.576     4.6785
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     515.412     +0.418     4.6326
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    148.375     -0.209     5.4513
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     397.163     -0.063     5.3738
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    159.624     -0.215     5.4799
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     341.873     -0.062     5.3175
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    244.395     +0.438     4.0614
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     493.530     +0.212     4.0914
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    255.877     +0.703     3.4240
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     438.176     +0.458     3.2414
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    86.469      +0.313     4.7734
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     267.992     +0.107     4.7692
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    107.552     +1.003     4.3407
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     225.858     +0.569     4.2375
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    137.369     +2.394     4.3094
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     320.832     +1.361     4.1404
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    157.009     +4.066     3.7549
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     275.814     +2.499     3.6735
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    120.749     -1.974     5.4343
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     303.321     -0.729     5.3713
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    140.677     -0.198     4.9767
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     259.405     -0.043     4.9411
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    216.440     -0.017     4.9215
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     401.276     +1.101     4.4937
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    234.667     +2.247     4.3811
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     354.055     +1.603     4.3430
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    164.378     -3.119     5.5064
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     349.159     -1.582     5.5132
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    183.249     -0.723     5.0660
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     302.525     -0.438     5.0638
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    259.040     -1.649     5.2835
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     446.211     -0.577     5.1197
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    276.802     +0.524     4.7947
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     396.496     +0.382     4.7900
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    175.327     -2.036     5.3444
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     361.045     -1.121     5.3566
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    194.431     +0.171     4.8804
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     313.799     +0.141     4.8690
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    274.194     -0.580     5.0617
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     461.846     +0.256     4.8200
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    292.345     +1.347     4.5649
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     412.073     +0.991     4.5542
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    172.057     -1.139     5.3655
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     354.284     -0.531     5.3228
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    191.944     +0.009     4.9139
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     310.564     +0.061     4.8759
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    276.689     -0.469     5.2106
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     459.248     -0.216     5.1301
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    296.556     +0.309     4.7148
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     415.239     +0.279     4.6645
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    122.492     -0.914     6.3451
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     303.641     -0.302     6.0577
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    144.264     -0.670     6.1557
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     262.483     -0.285     5.8672
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    224.417     +0.200     4.5237
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     406.440     +0.116     4.5102
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    245.669     +0.406     4.0386
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     364.113     +0.350     3.8028
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    96.185      +1.230     3.8905
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     345.562     +0.331     3.9281
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    113.860     +0.478     4.3077
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     291.278     +0.214     4.2654
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    152.800     +4.375     3.3449
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     403.350     +1.829     3.2462
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    175.389     +1.451     4.1437
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     353.746     +0.741     4.1340
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    172.239     -0.633     4.7502
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     424.189     -0.298     4.7635
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    197.145     -3.821     5.4392
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     375.988     -2.056     5.4480
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    278.858     +1.274     4.3691
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     531.878     +1.876     3.9500
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    307.650     -2.513     5.2169
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     487.176     -1.626     5.2273
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    154.255     +0.617     4.4908
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     405.496     +0.169     4.5351
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    177.740     -2.303     5.2493
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     356.225     -1.194     5.2631
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    265.642     +2.985     3.8818
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     517.236     +2.597     3.4598
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    293.287     -0.648     4.8162
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     472.574     -0.430     4.8278
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    162.774     +0.159     4.5945
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     413.795     +0.040     4.6098
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    186.200     -2.539     5.3539
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     364.670     -1.341     5.3664
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    270.858     +1.747     4.1225
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     522.445     +1.409     3.9056
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    296.798     -1.015     4.9637
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     475.858     -0.661     4.9757
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    205.055     +1.465     3.9855
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     455.251     +0.705     3.9605
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    227.492     -0.443     4.8515
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     405.606     -0.252     4.8524
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    307.802     +1.412     3.8135
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     558.092     +0.917     3.7317
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    331.240     -0.196     4.7643
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     509.595     -0.126     4.7619
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    140.988     -0.182     4.9657
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     390.232     -0.040     4.8303
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    158.366     -0.364     5.3485
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     335.745     -0.135     5.1887
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    235.797     +0.721     3.0327
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     485.672     +0.339     3.1023
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    254.434     +0.528     3.4061
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     432.076     +0.359     3.2281
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    113.794     +0.181     2.7192
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     235.323     +0.172     2.6144
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    111.547     +0.078     2.7818
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     234.271     +0.192     2.5898
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    156.846     +3.422     1.8639
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     278.404     +2.036     1.8120
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    154.585     +3.038     1.9783
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     277.420     +1.903     1.8783
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    141.171     -0.793     3.0380
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     262.834     -0.397     3.0234
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    138.838     -0.982     3.0903
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     261.774     -0.443     3.0460
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    224.524     +2.451     2.3969
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     346.270     +1.673     2.3753
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    222.474     +1.877     2.4990
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     345.659     +1.392     2.4511
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    177.393     -2.373     3.2829
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     299.294     -1.440     3.2920
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    175.001     -2.617     3.3294
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     298.324     -1.548     3.3289
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    264.733     -0.255     2.8753
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     386.751     -0.182     2.8772
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    262.352     -0.596     2.9381
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     385.950     -0.376     2.9294
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    188.816     -1.345     3.0992
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     310.751     -0.842     3.1066
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    186.374     -1.620     3.1554
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     309.770     -0.970     3.1509
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    281.373     +0.894     2.6361
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     403.396     +0.630     2.6347
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    279.015     +0.525     2.7156
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     402.628     +0.424     2.6980
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    192.350     -0.622     3.0502
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     314.007     -0.357     3.0363
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    190.079     -0.749     3.0946
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     313.005     -0.394     3.0587
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    296.361     +0.017     2.8198
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     418.021     +0.033     2.8043
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    294.070     -0.094     2.8759
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     417.005     -0.010     2.8352
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    152.242     -0.891     4.5461
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     273.741     -0.413     4.2586
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    150.098     -1.029     4.7969
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     272.785     -0.423     4.2965
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    253.401     +0.173     2.4451
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     374.922     +0.173     2.2607
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    251.018     +0.115     2.5741
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     373.755     +0.181     2.2358
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    138.627     -0.189     2.5434
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     251.716     +0.074     2.2580
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    139.491     -0.019     2.3934
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     246.238     +0.097     2.2239
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    187.767     +2.153     1.6079
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     300.931     +1.540     1.5155
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    188.546     +2.503     1.5017
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     295.355     +1.698     1.4556
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    198.911     -2.598     2.9065
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     312.679     -1.659     2.9049
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    199.785     -2.300     2.8445
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     307.120     -1.572     2.8667
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    295.408     -0.260     2.4232
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     409.478     -0.055     2.3900
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    295.815     +0.245     2.3324
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     403.324     +0.202     2.3273
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    185.954     -1.085     2.6606
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     299.451     -0.622     2.6370
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    186.860     -0.840     2.5959
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     293.985     -0.557     2.6050
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    287.435     +1.767     1.9838
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     401.120     +1.435     1.9364
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    287.880     +2.236     1.8809
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     395.110     +1.685     1.8675
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    194.813     -1.419     2.7783
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     308.306     -0.849     2.7541
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    195.754     -1.207     2.7174
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     302.869     -0.801     2.7256
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    295.941     +0.554     2.2287
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     409.598     +0.477     2.2033
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    296.599     +0.889     2.1435
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     403.809     +0.653     2.1447
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    238.640     -0.136     2.4238
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     351.892     +0.005     2.3736
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    239.581     +0.014     2.3713
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     346.483     +0.046     2.3530
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    339.551     +0.184     2.2995
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     452.809     +0.239     2.2433
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    340.336     +0.370     2.2218
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     447.240     +0.322     2.1995
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    184.907     -0.742     4.1780
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     297.996     -0.310     3.5874
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    185.775     -0.608     3.8515
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     292.510     -0.290     3.4865
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    278.586     +0.226     1.7906
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     391.661     +0.285     1.3948
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    279.531     +0.333     1.5458
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     386.270     +0.312     1.3235
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    113.516     +0.185     2.7169
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     234.992     +0.172     2.6144
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    111.656     +0.084     2.7783
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     234.369     +0.194     2.5859
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    156.584     +3.436     1.8620
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     278.096     +2.043     1.8107
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    154.641     +3.035     1.9784
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     277.465     +1.902     1.8781
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    140.894     -0.799     3.0390
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     262.510     -0.403     3.0256
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    138.899     -0.972     3.0877
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     261.825     -0.437     3.0431
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    224.323     +2.448     2.3978
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     346.030     +1.670     2.3765
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    222.503     +1.879     2.4985
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     345.679     +1.392     2.4508
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    177.151     -2.390     3.2849
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     299.011     -1.452     3.2948
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    175.037     -2.602     3.3267
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     298.351     -1.539     3.3263
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    264.540     -0.265     2.8770
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     386.520     -0.190     2.8793
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    262.375     -0.591     2.9371
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     385.965     -0.374     2.9287
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    188.586     -1.356     3.1009
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     310.482     -0.852     3.1092
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    186.407     -1.608     3.1533
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     309.793     -0.964     3.1489
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    281.183     +0.888     2.6375
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     403.170     +0.624     2.6366
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    279.038     +0.528     2.7147
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     402.643     +0.425     2.6974
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    192.072     -0.625     3.0508
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     313.681     -0.361     3.0383
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    190.150     -0.739     3.0917
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     313.065     -0.388     3.0552
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    296.088     +0.014     2.8210
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     417.700     +0.031     2.8063
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    294.133     -0.091     2.8744
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     417.057     -0.007     2.8330
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    151.970     -0.893     4.5467
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     273.417     -0.415     4.2655
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    150.212     -1.023     4.7894
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     272.888     -0.420     4.2875
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    253.112     +0.176     2.4396
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     374.583     +0.174     2.2584
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    251.101     +0.115     2.5751
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     373.826     +0.181     2.2327
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    138.577     -0.189     2.5440
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     251.663     +0.075     2.2556
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    139.612     -0.017     2.3915
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     246.408     +0.099     2.2209
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    187.756     +2.155     1.6078
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     300.915     +1.542     1.5149
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    188.688     +2.496     1.5032
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     295.544     +1.693     1.4575
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    198.912     -2.603     2.9075
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     312.674     -1.661     2.9055
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    199.909     -2.294     2.8439
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     307.284     -1.567     2.8657
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    295.415     -0.262     2.4236
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     409.479     -0.055     2.3902
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    295.915     +0.248     2.3320
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     403.462     +0.204     2.3269
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    185.947     -1.088     2.6613
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     299.439     -0.623     2.6373
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    186.995     -0.837     2.5957
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     294.165     -0.555     2.6045
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    287.438     +1.766     1.9841
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     401.118     +1.436     1.9364
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    287.993     +2.235     1.8809
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     395.265     +1.684     1.8677
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    194.807     -1.422     2.7791
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     308.295     -0.850     2.7546
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    195.891     -1.205     2.7173
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     303.049     -0.799     2.7250
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    295.943     +0.553     2.2292
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     409.594     +0.478     2.2033
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    296.715     +0.890     2.1432
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     403.968     +0.654     2.1444
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    238.625     -0.135     2.4236
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     351.873     +0.006     2.3733
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    239.727     +0.013     2.3720
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     346.675     +0.045     2.3535
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    339.541     +0.184     2.2996
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     452.796     +0.240     2.2432
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    340.476     +0.368     2.2225
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     447.427     +0.321     2.2005
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    184.864     -0.745     4.1828
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     297.950     -0.310     3.5866
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    185.903     -0.608     3.8534
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     292.689     -0.291     3.4904
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    278.563     +0.227     1.7880
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     391.635     +0.286     1.3921
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    279.678     +0.331     1.5516
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     386.466     +0.310     1.3290
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    121.744     +0.568     5.0637
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     243.158     +0.375     4.9487
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    176.677     +0.633     4.8502
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     283.410     +0.497     4.7006
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    174.758     +2.834     4.5313
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     296.220     +1.787     4.4716
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    229.458     +2.576     4.3555
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     336.201     +1.845     4.3028
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    158.118     -1.294     5.8590
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     279.619     -0.663     5.8170
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    212.202     -0.181     5.5096
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     318.927     -0.025     5.4449
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    257.622     +0.626     5.2662
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     379.243     +0.534     5.2251
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    309.507     +1.378     4.9916
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     416.236     +1.099     4.9599
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    205.004     -2.441     5.9838
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     326.762     -1.517     5.9765
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    256.364     -0.275     5.5070
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     363.108     -0.114     5.4747
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    302.126     -1.193     5.7295
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     424.005     -0.816     5.7162
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    351.594     +0.433     5.2983
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     458.328     +0.399     5.2722
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    216.538     -1.743     5.8762
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     338.316     -1.091     5.8638
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    267.615     +0.255     5.3449
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     374.360     +0.260     5.3094
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    317.466     -0.316     5.5171
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     439.391     -0.190     5.5019
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    366.953     +1.012     5.0927
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     473.702     +0.845     5.0664
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    209.333     -0.899     5.8454
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     330.810     -0.511     5.8018
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    263.319     -0.039     5.4510
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     370.043     +0.055     5.3830
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    314.353     -0.412     5.7128
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     435.847     -0.249     5.6665
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    368.276     +0.142     5.3130
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     475.009     +0.173     5.2472
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    157.468     -0.657     6.7358
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     278.870     -0.290     6.4495
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    212.692     -0.495     6.7332
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     319.413     -0.236     6.3619
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    259.892     +0.184     5.0115
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     381.309     +0.185     4.8114
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    315.073     +0.328     4.5377
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     421.803     +0.316     4.2798
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    148.410     +0.474     4.5072
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     255.085     +0.392     4.3246
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    150.641     +0.894     4.1343
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     272.130     +0.572     4.0077
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    208.690     +1.784     4.2177
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     315.407     +1.299     4.1466
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    211.567     +2.309     3.9972
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     333.021     +1.544     3.9475
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    230.084     -2.131     5.4755
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     337.203     -1.448     5.4710
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    231.007     -0.716     5.1184
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     352.487     -0.403     5.0933
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    340.741     -1.016     5.2005
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     448.061     -0.675     5.1663
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    340.040     +0.021     4.9359
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     461.521     +0.069     4.9173
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    210.752     -0.995     5.2611
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     317.611     -0.593     5.2277
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    212.758     -0.054     4.9589
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     334.244     +0.033     4.9249
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    325.803     +0.572     4.7639
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     432.778     +0.567     4.7092
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    327.037     +1.191     4.5648
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     448.492     +0.928     4.5389
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    219.202     -1.247     5.3636
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     326.055     -0.772     5.3290
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    221.208     -0.344     5.0578
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     342.686     -0.154     5.0222
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    329.324     +0.029     4.9311
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     436.280     +0.110     4.8898
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    330.899     +0.696     4.6874
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     452.381     +0.561     4.6614
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    260.899     +0.069     4.9022
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     367.631     +0.128     4.8389
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    263.200     +0.659     4.5663
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     384.649     +0.518     4.5102
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    364.451     +0.171     4.8157
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     471.185     +0.204     4.7472
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    366.898     +0.592     4.5046
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     488.360     +0.496     4.4546
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    192.919     -0.358     5.8205
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     299.623     -0.141     5.4790
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    195.303     -0.100     5.1823
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     316.778     +0.010     4.9031
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    288.882     +0.231     4.3192
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     395.578     +0.240     4.0563
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    291.470     +0.595     3.3559
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     412.956     +0.473     3.1556
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    81.452      +1.563     7.9874
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     99.903      +0.740     8.3160
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    144.362     +4.605     7.2353
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     162.995     +3.887     7.3145
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    128.991     -0.929     9.0393
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     148.202     -1.535     9.2759
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    241.551     +1.646     8.2133
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     261.648     +1.124     8.3620
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    187.656     -1.232     9.0548
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     208.414     -2.148     9.3124
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    291.884     +0.180     8.7176
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     313.339     -0.555     8.9460
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    198.992     -0.804     8.9669
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     219.882     -1.691     9.2197
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    306.188     +0.810     8.5137
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     327.674     +0.109     8.7344
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    180.084     -0.775     9.0734
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     199.256     -1.250     9.3065
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    285.348     -0.269     8.9365
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     304.538     -0.599     9.1616
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    114.208     -0.690     9.9397
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     132.563     -0.926     10.5912
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    217.806     +0.680     7.0054
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     236.179     +0.434     7.5427
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    84.440      +1.872     6.8042
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     102.628     +0.752     7.3922
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    154.264     +3.832     6.4680
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     172.488     +3.128     6.6043
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    190.808     -1.890     8.3798
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     210.836     -2.638     8.6030
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    312.184     +0.039     7.9421
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     332.873     -0.508     8.1098
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    164.069     -0.204     8.0054
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     183.259     -0.961     8.2240
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    290.497     +1.265     7.5134
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     310.225     +0.810     7.6523
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    172.412     -0.647     8.1265
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     191.617     -1.337     8.3473
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    290.418     +0.617     7.7164
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     310.042     +0.144     7.8951
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    208.429     +0.528     7.7192
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     226.943     +0.064     7.9228
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    313.478     +0.510     7.6363
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     332.029     +0.218     7.8108
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    127.021     +0.064     7.8262
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     145.157     -0.465     9.0112
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    224.014     +1.014     5.6166
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     242.141     +0.622     6.3102
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
