.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at tt_125C_1p20V
=====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 1411 ngspice runs. The start of the command that wrote this file made 0 of them and read 1411 from the records of earlier starts and commands, in 28 s wall.

Made from:

- library sha256 95f5af30d63c39ccf02067da91743b63a28ed1be21737e2ee9cefd547d1c4887
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF   threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     11.0620  9.5717        12.6453   +0.093     +4.002      -3.952     -7.069      +4.330       +8.066        0.9746     0.9988
sg13g2_inv_4    A    fall  24     10.4002  9.3295        12.6456   +0.241     +4.172      -2.566     -5.978      +5.880       +9.919        0.9636     0.9999
sg13g2_nand3_1  A    rise  24     2.8135   2.6687        3.7449    +0.010     +2.975      -0.375     -3.365      +2.324       +7.360        0.9899     1.0003
sg13g2_nand3_1  A    fall  24     2.7812   2.6322        3.7451    +0.284     +3.533      -0.262     -4.174      +3.625       +7.109        0.9509     1.0006
sg13g2_nand3_1  B    rise  24     3.0017   2.6730        3.6853    +0.027     +2.110      -0.778     -3.568      +1.577       +5.007        0.9810     0.9998
sg13g2_nand3_1  B    fall  24     2.7386   2.6472        3.6715    +0.269     +3.334      -0.060     -3.963      +3.460       +7.277        0.9563     1.0003
sg13g2_nand3_1  C    rise  24     3.1321   2.7339        3.6738    +0.002     +1.608      -0.912     -3.447      +1.183       +3.861        0.9716     1.0000
sg13g2_nand3_1  C    fall  24     2.7120   2.6707        3.6545    +0.257     +3.503      +0.110     -3.766      +3.456       +7.483        0.9682     1.0006
sg13g2_a21oi_1  A1   rise  24     2.8692   2.6814        3.6567    +0.021     +3.251      -0.555     -4.053      +2.274       +6.958        0.9895     1.0000
sg13g2_a21oi_1  A1   fall  24     2.8703   2.6620        3.6638    +0.118     +2.026      -0.422     -3.166      +2.049       +4.823        0.9533     1.0005
sg13g2_a21oi_1  A2   rise  24     3.1620   2.7240        3.5970    +0.033     +2.203      -1.191     -4.554      +1.194       +4.006        0.9691     0.9994
sg13g2_a21oi_1  A2   fall  24     2.8642   2.6801        3.5899    +0.107     -1.932      -0.355     -3.006      +1.821       +4.581        0.9602     1.0004
sg13g2_a21oi_1  B1   rise  72     3.1051   2.6797        3.7446    +0.110     +4.002      -1.554     -5.855      +2.480       +6.635        0.9657     1.0003
sg13g2_a21oi_1  B1   fall  72     2.6008   2.6023        3.7450    +0.216     -3.406      +0.221     -3.395      +3.422       +8.021        0.9734     1.0005
sg13g2_xnor2_1  A    rise  48     5.5842   4.9225        5.8390    +0.082     +2.782      -1.410     -4.537      +0.641       +3.421        0.9761     0.9987
sg13g2_xnor2_1  A    fall  48     5.2454   4.8984        5.8245    +0.159     +2.908      -0.551     -3.212      +1.314       +4.124        0.9642     1.0001
sg13g2_xnor2_1  B    rise  48     4.9543   4.3994        5.0205    +0.078     +3.463      -1.256     -5.516      +0.237       +3.671        0.9745     0.9991
sg13g2_xnor2_1  B    fall  48     4.7794   4.5412        4.9938    +0.129     +4.479      -0.380     -4.398      +0.587       +5.151        0.9623     1.0003
sg13g2_mux2_1   A0   rise  48     2.8755   2.3922        3.5196    -0.002     +2.717      -1.330     -4.696      +1.648       +5.397        0.9675     0.9987
sg13g2_mux2_1   A0   fall  48     2.5230   2.3990        3.5198    +0.045     +2.478      -0.266     -2.892      +2.446       +6.259        0.9654     0.9989
sg13g2_mux2_1   A1   rise  48     2.8753   2.3926        3.5196    -0.001     +2.724      -1.328     -4.676      +1.650       +5.398        0.9673     0.9988
sg13g2_mux2_1   A1   fall  48     2.5235   2.3985        3.5199    +0.044     +2.471      -0.269     -2.902      +2.444       +6.256        0.9656     0.9989
sg13g2_mux2_1   S    rise  48     5.5383   4.5496        5.8221    +0.084     +2.169      -1.871     -5.904      +0.628       +2.754        0.9742     0.9983
sg13g2_mux2_1   S    fall  48     5.1557   4.5364        5.8147    +0.117     +2.056      -1.067     -4.141      +1.351       +3.205        0.9639     0.9999
sg13g2_buf_8    A    rise  24     8.8217   7.2375        9.6784    +0.088     +3.249      -4.029     -7.994      +2.309       +5.558        0.9807     0.9984
sg13g2_buf_8    A    fall  24     8.1718   7.0677        9.6773    +0.242     +3.136      -2.500     -6.663      +3.929       +6.740        0.9671     1.0002
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    50.961      +1.359     10.5678
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     81.754      +1.246     10.4201
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    97.717      -0.420     11.1973
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     133.547     +4.002     9.5042
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    97.932      -0.242     11.1248
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     138.107     -0.528     11.2200
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    186.784     -1.391     11.4624
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     233.270     +1.703     10.5121
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    155.816     -0.392     11.1495
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     205.938     -0.505     11.1841
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    229.671     -1.183     11.3800
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     282.987     +0.367     10.9563
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    167.544     -0.835     11.2676
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     219.046     -0.290     11.1397
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    245.303     -1.142     11.4024
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     299.574     +0.742     10.8302
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    155.926     +0.072     11.0315
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     194.729     +0.025     11.0513
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    238.132     -0.071     11.1082
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     277.136     +0.328     10.8605
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    83.989      -0.657     11.9157
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     113.958     -0.552     11.9192
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    161.727     -0.068     11.2031
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     193.027     +0.666     9.5970
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    48.535      +1.515     9.8014
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     82.847      +1.811     9.3040
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    99.849      -0.894     10.7126
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     138.589     +4.172     8.6103
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    157.263     -0.627     10.5338
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     214.207     -0.441     10.5063
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    259.246     -2.123     10.9914
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     319.299     +0.315     10.3052
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    132.509     -0.704     10.5724
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     181.962     +0.198     10.3461
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    235.804     -1.864     10.9968
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     289.710     +1.324     9.9441
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    139.642     -0.812     10.6109
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     189.370     -0.151     10.4432
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    227.195     -1.152     10.7839
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     280.626     +0.991     10.0451
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    176.412     +0.338     10.2592
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     217.262     +1.665     9.6951
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    262.025     -0.059     10.4452
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     303.612     +1.434     9.5935
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    90.081      -0.366     10.9245
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     124.294     +0.174     10.0912
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    164.899     -0.076     10.5724
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     199.871     +1.125     7.6238
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    96.175      +0.291     2.6571
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     391.213     +0.012     2.7884
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    125.775     +2.975     1.9932
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     422.662     +0.827     2.0653
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    122.904     -1.023     3.0636
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     418.889     -0.371     3.1161
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    182.040     +2.239     2.4701
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     477.991     +1.542     2.2206
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    157.987     -2.527     3.2590
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     455.035     -1.039     3.3231
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    213.830     -0.444     2.8812
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     511.849     +0.060     2.7925
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    170.719     -1.632     3.1230
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     468.925     -0.875     3.2550
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    233.511     +0.677     2.6892
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     532.161     +0.619     2.5690
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    178.551     -0.376     2.9352
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     474.345     -0.200     2.9799
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    258.480     +0.191     2.7352
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     554.539     +0.063     2.7593
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    135.876     -0.774     4.1144
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     430.567     -0.242     4.0624
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    211.043     +0.186     2.4383
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     506.692     +0.049     2.5830
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    58.050      +1.311     2.3402
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     187.208     +0.305     2.4597
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    97.235      +2.843     2.1387
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     228.316     +2.433     1.6035
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    126.682     -2.986     3.1621
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     263.169     -2.036     3.2565
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    207.522     -0.557     2.8586
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     347.337     +1.668     2.4484
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    114.346     -1.558     3.0240
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     247.721     -0.854     3.0369
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    197.231     +1.065     2.6057
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     332.439     +3.533     1.9336
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    122.216     -2.013     3.1279
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     255.270     -1.078     3.1217
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    194.673     +0.373     2.7143
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     330.553     +1.843     2.2919
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    163.125     +0.127     2.7517
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     293.071     +0.506     2.5871
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    246.861     +0.165     2.7283
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     376.961     +0.952     2.3460
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    104.617     -0.318     3.1646
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     233.740     -0.174     3.2359
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    178.992     +0.791     1.4569
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     308.843     +0.465     1.4715
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    107.442     +0.410     2.7590
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     401.857     +0.075     2.8402
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    137.969     +2.110     2.3515
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     434.277     +0.625     2.4105
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    134.734     -0.657     3.1933
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     430.042     -0.254     3.2304
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    194.193     +1.666     2.7146
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     490.817     +1.052     2.5668
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    169.571     -1.847     3.3666
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     466.012     -0.808     3.4230
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    225.169     -0.233     3.0468
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     523.284     -0.006     3.0044
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    182.167     -1.233     3.2631
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     479.583     -0.674     3.3629
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    244.651     +0.622     2.8771
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     543.244     +0.456     2.8101
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    190.590     -0.158     3.0571
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     485.748     -0.111     3.0984
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    270.869     +0.131     2.9445
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     566.400     +0.029     2.9760
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    146.895     -0.595     4.0677
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     441.034     -0.189     3.9922
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    222.618     +0.179     2.6265
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     517.625     +0.051     2.7561
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    62.515      +1.083     2.3495
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     191.901     +0.282     2.4340
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    101.857     +3.276     1.9747
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     233.009     +2.283     1.6097
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    132.312     -3.250     3.1611
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     267.749     -2.155     3.2495
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    213.580     -0.372     2.7907
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     352.019     +1.477     2.4406
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    119.392     -1.599     2.9911
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     252.331     -0.960     3.0308
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    202.622     +1.494     2.4903
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     337.150     +3.334     1.9294
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    127.248     -2.053     3.0967
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     259.860     -1.168     3.1131
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    200.253     +0.537     2.6410
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     335.227     +1.678     2.2880
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    167.630     +0.201     2.6912
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     297.701     +0.398     2.5834
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    251.370     +0.337     2.6296
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     381.599     +0.854     2.3436
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    109.090     -0.333     3.1540
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     238.436     -0.172     3.1983
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    183.536     +0.841     1.3178
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     313.510     +0.441     1.4757
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    112.504     +0.330     2.9296
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     406.910     +0.063     2.9971
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    143.664     +1.608     2.6117
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     439.723     +0.469     2.6764
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    140.183     -0.629     3.3254
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     435.488     -0.257     3.3712
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    199.636     +1.327     2.8676
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     496.118     +0.739     2.7877
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    174.735     -1.473     3.4363
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     470.974     -0.681     3.4995
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    229.873     -0.053     3.1427
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     527.363     -0.011     3.1370
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    187.191     -0.939     3.3396
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     484.121     -0.541     3.4319
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    249.300     +0.619     2.9882
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     547.068     +0.357     2.9599
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    196.238     -0.167     3.1932
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     491.400     -0.113     3.2336
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    276.684     +0.042     3.1133
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     572.206     -0.028     3.1581
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    151.754     -0.593     4.2221
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     445.924     -0.198     4.1707
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    227.758     +0.141     2.8315
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     522.759     +0.039     2.9441
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    65.114      +0.927     2.3671
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     195.941     +0.239     2.4466
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    104.667     +3.503     1.8821
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     236.960     +2.174     1.6176
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    135.800     -3.446     3.1637
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     271.591     -2.213     3.2439
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    217.448     -0.211     2.7416
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     355.939     +1.367     2.4338
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    122.445     -1.648     2.9743
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     256.229     -1.029     3.0297
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    205.999     +1.820     2.4092
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     341.111     +3.205     1.9265
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    130.279     -2.097     3.0792
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     263.739     -1.223     3.1095
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    203.761     +0.658     2.5922
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     339.156     +1.572     2.2855
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    170.283     +0.239     2.6555
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     301.586     +0.334     2.5802
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    254.059     +0.445     2.5681
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     385.464     +0.799     2.3384
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    111.665     -0.335     3.1381
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     242.445     -0.180     3.2032
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    186.211     +0.850     1.2655
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     317.445     +0.419     1.4940
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    83.598      +0.276     2.7471
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     287.409     +0.043     2.8053
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    115.567     +3.251     2.0644
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     321.228     +1.172     2.0905
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    111.857     -1.152     3.1238
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     316.250     -0.463     3.1459
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    173.124     +2.408     2.5211
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     378.644     +2.175     2.2256
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    147.970     -2.851     3.3257
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     353.881     -1.396     3.3766
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    205.106     -0.449     2.9343
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     413.324     +0.124     2.8355
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    161.193     -1.826     3.1864
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     368.576     -1.155     3.3053
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    224.826     +0.756     2.7371
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     433.973     +0.879     2.5962
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    167.253     -0.361     2.9751
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     371.535     -0.249     3.0248
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    247.798     +0.151     2.8111
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     452.301     +0.096     2.8039
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    123.054     -0.885     4.1457
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     326.650     -0.312     4.0521
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    199.517     +0.203     2.4990
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     403.634     +0.058     2.6558
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    93.698      +0.810     2.4110
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     358.020     +0.187     2.4759
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    130.851     +2.026     2.2377
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     396.912     +0.715     2.2127
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    159.622     -1.899     3.1904
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     426.978     -0.886     3.2529
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    239.227     -0.103     2.8872
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     508.137     +0.336     2.7609
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    147.782     -0.820     3.0439
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     414.321     -0.423     3.1134
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    229.001     +1.256     2.6261
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     496.476     +1.118     2.4248
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    155.681     -1.191     3.1450
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     422.025     -0.541     3.1950
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    226.757     +0.639     2.7345
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     494.219     +0.571     2.6197
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    197.400     +0.222     2.8061
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     462.945     +0.067     2.8261
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    280.529     +0.253     2.7760
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     546.363     +0.173     2.7480
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    140.146     -0.283     3.3466
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     404.403     -0.088     3.2884
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    213.737     +0.491     1.8276
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     478.825     +0.195     1.9572
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    89.102      +0.419     2.9643
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     292.680     +0.115     2.9851
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    122.004     +2.203     2.5734
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     326.941     +0.849     2.5702
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    117.864     -0.810     3.3631
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     321.857     -0.304     3.3607
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    179.916     +1.689     2.8647
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     385.418     +1.424     2.6788
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    153.744     -1.979     3.5054
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     358.946     -0.975     3.5412
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    210.966     -0.204     3.1984
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     418.270     +0.078     3.1359
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    166.812     -1.287     3.4040
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     373.015     -0.792     3.4815
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    230.522     +0.716     3.0131
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     438.411     +0.678     2.9191
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    173.674     -0.192     3.2220
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     377.600     -0.127     3.2455
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    254.580     +0.055     3.1398
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     458.725     +0.047     3.1288
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    128.233     -0.718     4.2425
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     331.687     -0.261     4.1691
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    205.030     +0.136     2.9061
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     408.855     +0.043     3.0026
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    102.607     +0.708     2.4305
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     366.980     +0.194     2.4448
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    140.695     +1.861     2.2476
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     406.127     +0.660     2.2447
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    169.816     -1.932     3.2033
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     435.988     -0.856     3.2396
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    250.070     -0.002     2.8646
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     517.675     +0.290     2.7683
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    157.596     -0.855     3.0535
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     423.321     -0.411     3.1040
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    239.442     +1.404     2.5828
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     506.027     +1.048     2.4400
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    165.430     -1.187     3.1489
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     430.975     -0.518     3.1792
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    237.186     +0.686     2.7138
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     503.595     +0.530     2.6278
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    206.911     +0.163     2.8155
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     471.887     +0.068     2.8188
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    290.272     +0.233     2.7756
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     555.439     +0.159     2.7498
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    148.989     -0.219     3.2520
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     413.338     -0.070     3.2057
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    223.053     +0.435     1.9069
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     487.772     +0.191     1.9559
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    53.987      +0.812     2.8795
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     163.832     +0.137     2.9950
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    54.200      +0.832     2.8740
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     164.028     +0.141     2.9918
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    54.501      +0.815     2.8777
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     164.803     +0.136     2.9954
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    87.916      +2.450     2.6334
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     200.753     +2.683     2.0439
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    88.200      +2.528     2.6174
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     201.069     +2.676     2.0460
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    88.582      +2.567     2.6087
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     201.856     +2.656     2.0496
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    83.422      -1.362     3.3446
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     195.223     -0.652     3.3373
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    83.695      -1.305     3.3349
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     195.472     -0.638     3.3324
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    84.064      -1.328     3.3394
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     196.268     -0.650     3.3375
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    145.656     +1.127     2.9348
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     261.775     +3.998     2.2821
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    145.906     +1.201     2.9251
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     262.101     +4.002     2.2806
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    146.448     +1.224     2.9219
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     262.913     +3.987     2.2817
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    118.922     -2.593     3.4533
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     235.702     -2.132     3.5877
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    119.231     -2.554     3.4484
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     235.969     -2.116     3.5840
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    119.720     -2.615     3.4569
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     236.791     -2.131     3.5890
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    175.458     -0.419     3.1688
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     298.116     +0.607     2.9733
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    175.736     -0.372     3.1618
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     298.438     +0.616     2.9716
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    176.382     -0.403     3.1666
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     299.283     +0.601     2.9741
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    131.875     -1.577     3.3396
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     251.058     -1.476     3.4601
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    132.215     -1.548     3.3355
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     251.360     -1.466     3.4577
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    132.738     -1.594     3.3425
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     252.194     -1.487     3.4638
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    195.126     +0.457     3.0228
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     318.762     +1.758     2.7043
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    195.386     +0.501     3.0147
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     319.097     +1.763     2.7029
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    196.042     +0.493     3.0162
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     319.952     +1.749     2.7054
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    139.099     -0.308     3.1821
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     250.126     -0.232     3.1974
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    139.359     -0.270     3.1728
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     250.373     -0.224     3.1940
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    139.714     -0.288     3.1772
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     251.165     -0.233     3.1979
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    220.156     -0.069     3.1292
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     331.589     +0.340     2.9438
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    220.447     -0.052     3.1233
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     331.869     +0.340     2.9436
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    220.825     -0.059     3.1256
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     332.654     +0.335     2.9459
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    93.224      -1.075     4.2512
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     202.794     -0.550     4.3256
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    93.437      -1.074     4.2492
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     202.983     -0.548     4.3180
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    93.734      -1.078     4.2557
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     203.769     -0.555     4.3378
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    170.271     +0.360     2.5558
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     281.202     +0.122     2.8097
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    170.582     +0.356     2.5619
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     281.474     +0.119     2.8162
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    170.900     +0.361     2.5551
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     282.261     +0.112     2.8330
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    67.510      +0.936     2.2214
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     263.161     +0.144     2.3794
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    80.513      +0.896     2.1545
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     345.646     +0.131     2.3270
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    91.398      +0.661     2.2286
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     357.171     +0.118     2.3460
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    104.810     +2.711     1.9372
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     301.745     +1.556     1.5779
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    116.014     +3.159     1.7402
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     382.278     +1.209     1.5680
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    126.935     +3.318     1.6267
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     393.836     +1.162     1.5776
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    134.021     -3.406     3.0595
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     334.622     -1.732     3.1353
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    145.291     -2.656     2.9902
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     413.733     -1.138     3.0510
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    156.971     -2.510     2.9900
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     425.286     -1.116     3.0543
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    214.373     -0.998     2.7434
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     416.615     +0.983     2.3599
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    224.980     -0.208     2.6317
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     493.848     +0.927     2.3236
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    236.761     +0.344     2.5480
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     505.415     +0.899     2.3259
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    121.782     -1.704     2.8829
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     320.605     -0.853     2.9428
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    133.041     -0.940     2.7721
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     400.749     -0.532     2.8776
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    144.289     -0.813     2.7583
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     412.306     -0.530     2.8842
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    203.984     +0.831     2.4598
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     402.962     +2.418     1.8814
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    214.265     +1.687     2.3022
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     481.187     +1.992     1.8735
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    225.384     +2.370     2.1676
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     492.768     +1.935     1.8774
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    129.654     -2.088     2.9778
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     328.165     -0.990     3.0163
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    140.961     -1.358     2.8696
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     408.373     -0.643     2.9486
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    152.227     -1.247     2.8617
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     419.918     -0.635     2.9539
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    201.797     +0.022     2.5967
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     401.407     +1.147     2.2231
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    212.501     +0.652     2.4743
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     479.925     +1.008     2.1932
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    223.850     +1.097     2.3805
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     491.499     +0.975     2.1970
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    170.601     +0.026     2.5945
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     366.927     +0.189     2.5071
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    181.978     +0.470     2.4775
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     447.938     +0.216     2.4665
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    192.928     +0.500     2.4639
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     459.468     +0.203     2.4715
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    253.926     +0.164     2.5465
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     450.065     +0.589     2.2711
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    264.839     +0.592     2.3954
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     530.525     +0.535     2.2398
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    275.673     +0.765     2.3277
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     542.064     +0.518     2.2440
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    114.028     -0.308     3.0201
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     309.635     -0.159     3.1721
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    126.992     -0.237     2.9700
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     392.066     -0.114     3.1351
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    137.873     -0.294     3.0962
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     403.580     -0.116     3.1609
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    187.558     +0.702     1.3521
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     383.763     +0.325     1.4354
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    199.760     +0.691     1.2678
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     465.477     +0.258     1.4502
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    210.706     +0.618     1.3420
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     477.004     +0.244     1.4861
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    96.482      +0.714     5.1694
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     299.549     +0.227     5.1789
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    117.656     +0.554     5.1869
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     248.831     +0.346     5.0799
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    134.849     +2.782     4.6999
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     339.338     +1.232     4.6307
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    155.796     +2.306     4.7315
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     287.343     +1.396     4.6459
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    132.804     -0.902     5.8373
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     336.693     -0.334     5.8129
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    153.624     -0.708     5.8153
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     285.146     -0.314     5.7728
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    205.952     +1.146     5.3344
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     411.766     +1.469     4.9822
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    226.659     +0.900     5.3673
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     358.653     +0.713     5.3141
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    177.467     -1.245     5.8493
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     383.804     -0.854     5.9435
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    197.830     -0.929     5.8059
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     329.906     -0.563     5.8055
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    241.792     -0.304     5.6477
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     450.514     +0.188     5.5163
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    262.078     -0.267     5.6450
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     394.531     -0.141     5.6323
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    190.210     -1.093     5.8374
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     397.629     -0.671     5.8770
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    210.528     -0.851     5.8044
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     342.687     -0.503     5.7937
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    259.785     +0.335     5.5043
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     469.184     +0.681     5.3129
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    280.066     +0.283     5.5108
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     412.555     +0.255     5.4878
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    189.189     -0.396     5.7444
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     392.891     -0.174     5.7252
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    210.027     -0.298     5.7190
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     341.488     -0.125     5.6751
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    270.808     -0.100     5.6400
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     474.715     +0.000     5.5839
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    291.643     -0.071     5.6270
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     423.136     +0.017     5.5697
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    133.327     -0.564     6.4657
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     336.281     -0.215     6.4232
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    154.611     -0.558     6.6013
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     285.694     -0.216     6.3042
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    210.614     +0.255     5.0788
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     413.955     +0.122     5.1206
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    231.677     +0.218     5.1075
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     362.961     +0.209     4.8711
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    106.421     +0.955     4.6321
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     371.698     +0.260     4.6695
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    118.431     +0.950     4.5948
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     322.248     +0.390     4.5205
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    149.482     +2.297     4.4311
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     415.669     +0.893     4.3807
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    163.634     +2.908     4.1638
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     367.639     +1.338     4.1303
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    190.859     -1.618     5.5977
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     458.859     -0.738     5.6014
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    208.094     -1.639     5.6140
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     412.275     -0.818     5.6097
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    280.096     -0.541     5.3652
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     549.491     +0.288     5.1278
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    299.458     -0.270     5.3068
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     503.619     -0.143     5.3000
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    173.143     -0.650     5.4119
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     439.960     -0.311     5.4423
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    188.917     -0.616     5.4069
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     393.017     -0.276     5.3954
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    263.737     +0.594     5.0890
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     531.367     +0.983     4.7531
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    282.075     +0.887     5.0049
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     486.184     +0.542     4.9922
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    180.686     -0.907     5.4910
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     447.376     -0.402     5.5072
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    196.480     -0.917     5.4979
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     400.578     -0.431     5.4866
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    259.199     +0.150     5.2030
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     526.741     +0.506     4.9699
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    276.977     +0.331     5.1489
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     481.102     +0.213     5.1376
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    220.232     +0.146     5.1804
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     486.087     +0.101     5.1487
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    234.142     +0.355     5.0854
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     438.092     +0.225     5.0562
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    304.548     +0.217     5.1202
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     570.517     +0.191     5.0424
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    319.013     +0.474     4.9702
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     522.999     +0.321     4.9402
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    151.002     -0.146     5.5092
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     416.236     -0.054     5.5125
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    163.117     -0.123     5.4765
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     366.936     -0.019     5.3236
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    225.232     +0.444     4.2272
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     490.827     +0.189     4.3137
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    237.847     +0.680     3.6498
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     441.721     +0.403     3.4923
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    88.074      +0.227     4.8478
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     291.302     +0.045     4.8872
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    110.162     +0.994     4.3683
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     240.247     +0.550     4.2548
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    124.481     +2.028     4.3902
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     329.929     +0.983     4.2602
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    146.441     +3.463     3.8525
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     277.012     +2.008     3.7581
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    122.575     -1.885     5.4551
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     327.071     -0.664     5.3981
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    143.904     -0.088     4.9808
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     274.459     +0.004     4.9519
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    192.720     -0.315     5.0196
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     399.712     +0.946     4.5766
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    213.771     +2.204     4.4595
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     345.029     +1.476     4.4230
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    164.916     -2.631     5.4601
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     372.128     -1.374     5.5113
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    185.631     -0.199     4.9955
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     316.861     -0.149     5.0061
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    227.270     -1.725     5.2990
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     437.296     -0.417     5.1014
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    247.854     +0.846     4.7750
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     379.552     +0.555     4.7756
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    177.298     -2.184     5.4392
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     385.771     -1.129     5.4350
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    198.535     +0.100     4.9304
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     329.890     +0.053     4.9336
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    245.265     -0.906     5.1627
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     455.987     +0.185     4.8822
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    266.501     +1.376     4.6206
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     398.305     +0.935     4.6183
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    178.954     -0.945     5.3256
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     383.175     -0.412     5.2811
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    199.990     +0.295     4.8298
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     330.472     +0.221     4.8024
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    260.221     -0.475     5.2158
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     464.805     -0.180     5.1223
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    281.348     +0.489     4.6730
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     411.891     +0.391     4.6291
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    125.359     -0.851     6.2163
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     328.226     -0.291     6.0496
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    148.074     -0.527     5.8800
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     278.091     -0.195     5.5905
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    202.166     +0.155     4.6556
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     405.987     +0.068     4.7004
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    224.621     +0.364     4.1901
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     354.833     +0.309     3.9384
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    97.833      +1.399     3.9387
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     363.665     +0.351     4.0107
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    117.267     +0.496     4.4389
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     315.617     +0.198     4.4182
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    138.270     +4.479     3.3498
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     405.349     +1.646     3.2772
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    161.949     +1.347     4.2745
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     361.234     +0.608     4.2763
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    179.120     -0.548     4.8855
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     448.641     -0.353     4.9321
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    204.399     -3.351     5.5412
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     404.294     -1.765     5.5665
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    266.786     +1.302     4.5156
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     537.268     +1.687     4.1489
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    295.213     -2.449     5.3404
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     495.681     -1.531     5.3644
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    161.557     +0.562     4.6503
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     429.852     +0.059     4.7448
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    186.177     -2.178     5.3578
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     385.803     -1.125     5.3887
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    250.595     +2.748     4.1175
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     518.830     +2.516     3.6234
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    278.699     -1.112     5.0835
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     479.109     -0.734     5.1224
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    169.223     +0.143     4.7446
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     437.217     -0.041     4.8040
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    193.738     -2.379     5.4443
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     393.350     -1.248     5.4758
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    246.870     +1.766     4.3197
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     515.340     +1.578     3.9888
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    273.518     -1.338     5.1731
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     473.741     -0.853     5.2116
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    208.010     +1.474     4.1782
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     474.604     +0.714     4.1330
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    232.342     -0.655     5.0788
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     431.522     -0.391     5.1069
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    291.930     +1.446     3.9996
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     558.501     +0.914     3.8577
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    317.112     -0.404     5.0170
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     516.524     -0.278     5.0432
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    142.942     -0.019     4.8123
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     408.663     +0.002     4.7700
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    162.048     -0.277     5.3028
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     360.359     -0.099     5.1896
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    216.263     +0.766     3.1254
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     482.581     +0.333     3.2076
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    236.594     +0.484     3.6345
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     435.137     +0.306     3.4578
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    118.330     +0.127     2.7968
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     252.439     +0.102     2.7398
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    114.448     +0.032     2.8562
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     250.222     +0.121     2.7148
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    150.078     +2.717     2.0030
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     284.254     +1.494     1.9692
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    146.097     +2.357     2.1319
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     282.050     +1.371     2.0456
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    146.407     -0.713     3.0805
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     280.673     -0.383     3.0862
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    142.381     -0.891     3.1295
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     278.392     -0.419     3.1061
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    206.915     +2.312     2.4715
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     341.290     +1.458     2.4567
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    203.119     +1.690     2.5835
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     339.455     +1.170     2.5403
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    182.184     -1.968     3.2625
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     316.747     -1.212     3.2884
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    177.938     -2.154     3.2953
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     314.432     -1.284     3.3133
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    238.815     -0.094     2.8916
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     373.550     -0.103     2.9031
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    234.560     -0.478     2.9563
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     371.457     -0.306     2.9567
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    195.481     -1.206     3.1288
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     330.096     -0.787     3.1538
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    191.155     -1.437     3.1754
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     327.772     -0.889     3.1906
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    258.684     +0.762     2.7200
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     393.430     +0.478     2.7279
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    254.451     +0.351     2.8045
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     391.382     +0.261     2.7952
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    201.825     -0.192     2.9433
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     336.083     -0.128     2.9508
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    197.862     -0.308     2.9835
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     333.864     -0.163     2.9711
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    282.321     +0.235     2.7728
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     416.592     +0.157     2.7747
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    278.376     +0.097     2.8332
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     414.401     +0.102     2.8099
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    157.936     -0.851     4.4436
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     292.007     -0.410     4.2726
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    154.123     -0.971     4.6374
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     289.846     -0.408     4.2659
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    234.491     +0.079     2.7059
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     368.577     +0.085     2.5886
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    230.446     +0.023     2.8270
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     366.230     +0.092     2.5686
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    137.764     -0.036     2.5543
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     266.140     -0.164     2.7946
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    141.017     +0.101     2.4344
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     262.710     -0.008     2.5364
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    172.629     +2.140     1.6679
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     301.144     +1.121     1.7449
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    175.782     +2.478     1.5369
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     297.572     +1.406     1.5724
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    202.352     -2.270     2.9756
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     331.561     -1.678     3.0702
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    205.714     -1.993     2.9236
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     328.123     -1.485     2.9990
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    282.123     -0.184     2.5569
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     411.674     -0.244     2.5877
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    284.929     +0.310     2.4657
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     407.567     +0.104     2.4956
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    189.892     -0.974     2.7712
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     318.775     -0.811     2.8675
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    193.205     -0.723     2.7092
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     315.366     -0.623     2.7841
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    270.720     +1.600     2.1700
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     399.828     +1.039     2.1883
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    273.415     +2.121     2.0524
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     395.705     +1.414     2.0724
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    197.850     -1.306     2.8779
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     326.704     -1.012     2.9737
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    201.195     -1.083     2.8200
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     323.335     -0.845     2.8944
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    269.200     +0.608     2.3753
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     398.278     +0.307     2.4139
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    272.157     +1.011     2.2760
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     394.432     +0.603     2.3109
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    238.462     +0.157     2.4698
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     367.012     -0.032     2.5394
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    241.730     +0.324     2.4122
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     363.605     +0.126     2.4581
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    321.147     +0.480     2.3233
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     449.717     +0.253     2.3762
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    324.235     +0.690     2.2343
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     446.127     +0.436     2.2723
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    184.333     -0.610     3.9160
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     312.696     -0.478     4.3740
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    187.607     -0.499     3.6747
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     309.295     -0.354     3.8720
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    256.892     +0.204     1.9922
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     385.259     +0.040     2.3650
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    260.226     +0.310     1.7215
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     381.897     +0.172     1.8597
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    118.130     +0.132     2.7931
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     252.165     +0.105     2.7361
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    114.570     +0.040     2.8510
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     250.330     +0.125     2.7094
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    149.873     +2.724     2.0017
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     283.980     +1.498     1.9677
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    146.156     +2.354     2.1320
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     282.096     +1.370     2.0456
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    146.192     -0.717     3.0810
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     280.389     -0.387     3.0875
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    142.448     -0.882     3.1268
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     278.446     -0.415     3.1037
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    206.751     +2.308     2.4723
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     341.068     +1.456     2.4574
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    203.149     +1.690     2.5832
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     339.476     +1.170     2.5400
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    181.991     -1.977     3.2633
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     316.491     -1.219     3.2899
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    177.977     -2.141     3.2928
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     314.460     -1.277     3.3111
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    238.659     -0.102     2.8926
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     373.342     -0.110     2.9045
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    234.582     -0.474     2.9555
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     371.471     -0.304     2.9561
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    195.297     -1.213     3.1295
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     329.853     -0.792     3.1549
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    191.188     -1.430     3.1739
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     327.796     -0.886     3.1894
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    258.531     +0.757     2.7209
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     393.227     +0.473     2.7291
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    254.472     +0.352     2.8039
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     391.395     +0.261     2.7946
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    201.612     -0.197     2.9447
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     335.802     -0.133     2.9532
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    197.937     -0.304     2.9817
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     333.925     -0.161     2.9696
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    282.111     +0.233     2.7733
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     416.314     +0.155     2.7758
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    278.440     +0.100     2.8315
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     414.453     +0.104     2.8085
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    157.740     -0.847     4.4371
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     291.736     -0.407     4.2639
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    154.248     -0.963     4.6259
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     289.957     -0.404     4.2537
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    234.272     +0.079     2.7064
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     368.285     +0.085     2.5911
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    230.536     +0.021     2.8299
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     366.306     +0.090     2.5721
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    137.686     -0.039     2.5572
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     266.068     -0.163     2.7933
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    141.113     +0.102     2.4347
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     262.875     -0.010     2.5394
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    172.602     +2.142     1.6679
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     301.121     +1.123     1.7444
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    175.903     +2.471     1.5388
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     297.759     +1.400     1.5753
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    202.342     -2.274     2.9768
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     331.552     -1.679     3.0709
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    205.821     -1.989     2.9238
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     328.287     -1.481     2.9989
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    282.122     -0.184     2.5573
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     411.673     -0.242     2.5878
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    285.018     +0.313     2.4655
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     407.709     +0.106     2.4957
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    189.874     -0.978     2.7725
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     318.759     -0.812     2.8682
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    193.320     -0.722     2.7097
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     315.543     -0.622     2.7845
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    270.713     +1.601     2.1703
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     399.823     +1.041     2.1883
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    273.511     +2.121     2.0526
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     395.861     +1.413     2.0731
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    197.831     -1.310     2.8793
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     326.688     -1.013     2.9746
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    201.311     -1.081     2.8205
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     323.513     -0.844     2.8949
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    269.191     +0.609     2.3758
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     398.271     +0.308     2.4140
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    272.256     +1.012     2.2762
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     394.589     +0.603     2.3113
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    238.430     +0.158     2.4702
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     366.984     -0.031     2.5394
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    241.856     +0.322     2.4133
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     363.795     +0.125     2.4591
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    321.121     +0.481     2.3237
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     449.695     +0.254     2.3763
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    324.357     +0.687     2.2357
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     446.314     +0.434     2.2739
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    184.265     -0.615     3.9252
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     312.632     -0.479     4.3752
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    187.709     -0.501     3.6794
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     309.467     -0.357     3.8818
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    256.849     +0.206     1.9865
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     385.220     +0.042     2.3577
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    260.350     +0.309     1.7241
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     382.090     +0.170     1.8663
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    126.317     +0.460     5.1895
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     260.237     +0.283     5.1081
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    180.210     +0.507     5.0325
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     301.770     +0.264     5.0938
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    164.909     +2.169     4.7078
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     298.918     +1.283     4.6539
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    219.539     +1.995     4.5414
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     341.194     +1.242     4.5727
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    162.906     -1.001     5.8806
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     296.947     -0.509     5.8546
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    216.569     -0.087     5.5771
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     338.192     -0.094     5.6041
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    237.050     +0.551     5.4009
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     371.284     +0.453     5.3620
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    289.435     +1.327     5.1300
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     411.074     +0.910     5.1408
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    208.464     -1.688     5.9555
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     342.887     -1.060     5.9666
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    259.831     +0.255     5.4649
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     381.500     +0.134     5.4815
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    273.652     -0.943     5.7593
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     408.318     -0.631     5.7579
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    323.528     +0.725     5.3349
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     445.216     +0.494     5.3476
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    221.572     -1.617     5.9704
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     356.064     -1.027     5.9758
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    272.755     +0.207     5.4689
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     394.431     +0.106     5.4871
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    291.871     -0.356     5.6332
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     426.547     -0.222     5.6241
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    341.938     +1.017     5.2169
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     463.613     +0.723     5.2287
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    219.298     -0.554     5.7968
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     353.318     -0.311     5.7712
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    272.777     +0.126     5.4662
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     394.394     +0.054     5.4932
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    301.042     -0.267     5.7038
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     435.058     -0.147     5.6689
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    354.585     +0.235     5.3691
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     476.208     +0.148     5.3948
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    163.325     -0.605     6.6969
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     297.227     -0.275     6.4960
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    217.344     -0.468     6.6893
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     338.923     -0.345     6.8641
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    240.648     +0.099     5.3136
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     374.579     +0.105     5.1709
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    295.055     +0.243     4.8700
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     416.679     +0.137     5.0066
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    150.277     +0.463     4.7355
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     271.758     +0.213     4.8055
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    155.870     +0.849     4.3848
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     289.880     +0.506     4.3020
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    193.112     +1.700     4.3804
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     314.684     +1.026     4.3949
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    200.288     +2.056     4.1994
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     334.296     +1.287     4.1569
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    235.290     -1.801     5.6326
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     357.538     -1.342     5.6893
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    240.060     -0.288     5.2338
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     374.122     -0.147     5.2179
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    325.267     -0.914     5.3884
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     447.838     -0.708     5.4016
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    329.558     +0.254     5.0901
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     463.595     +0.220     5.0758
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    217.185     -0.873     5.4346
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     339.004     -0.644     5.4754
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    223.129     +0.118     5.1180
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     357.182     +0.114     5.0976
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    308.223     +0.271     5.0730
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     430.244     +0.237     5.0558
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    314.510     +0.860     4.8877
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     448.561     +0.639     4.8714
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    224.759     -1.087     5.5195
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     346.566     -0.786     5.5595
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    230.674     -0.128     5.1986
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     364.681     -0.030     5.1715
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    303.410     -0.075     5.1804
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     425.418     -0.057     5.1818
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    309.547     +0.599     4.9540
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     443.576     +0.459     4.9344
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    263.727     +0.055     5.1267
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     385.308     +0.005     5.1519
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    270.031     +0.531     4.8730
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     404.034     +0.400     4.8372
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    348.128     +0.129     5.0709
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     469.726     +0.077     5.0880
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    354.784     +0.490     4.8326
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     488.795     +0.393     4.7992
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    195.042     -0.335     5.9399
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     316.516     -0.240     6.0676
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    200.800     -0.086     5.3566
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     334.813     -0.010     5.1935
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    269.249     +0.205     4.5953
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     390.747     +0.113     4.7098
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    275.530     +0.510     3.7474
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     409.565     +0.377     3.6072
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    80.945      +1.279     8.1586
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     101.679     +0.346     8.5964
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    128.128     +3.249     7.6283
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     149.108     +2.456     7.7782
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    128.904     -0.456     8.9501
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     150.509     -1.234     9.2241
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    216.208     +1.235     8.4513
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     238.823     +0.580     8.6314
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    186.092     -0.685     8.9784
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     209.340     -1.732     9.2603
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    258.585     +0.448     8.7036
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     282.621     -0.456     8.9517
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    199.166     -0.611     8.9710
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     222.616     -1.592     9.2499
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    275.768     +0.808     8.5886
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     299.896     -0.036     8.8329
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    185.569     -0.123     8.8685
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     207.126     -0.722     9.1256
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    267.922     +0.160     8.7360
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     289.510     -0.274     8.9786
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    115.166     -0.505     9.6279
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     135.800     -0.857     10.4336
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    193.655     +0.589     7.4831
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     214.335     +0.249     8.1984
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    82.894      +1.749     7.1017
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     103.351     +0.513     7.7795
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    134.490     +3.136     6.8620
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     155.024     +2.287     7.0763
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    193.984     -1.159     8.4248
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     216.595     -2.061     8.6676
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    293.987     +0.159     8.1288
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     317.255     -0.521     8.3219
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    168.562     -0.227     8.2337
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     190.260     -1.068     8.4956
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    270.674     +0.875     7.8897
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     292.980     +0.317     8.0621
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    175.993     -0.530     8.3229
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     197.695     -1.314     8.5876
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    262.801     +0.545     7.9885
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     284.999     -0.050     8.1900
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    209.392     +0.744     7.8707
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     230.258     +0.197     8.0846
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    295.330     +0.678     7.8060
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     316.240     +0.305     7.9967
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    125.773     +0.192     7.8232
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     146.177     -0.426     9.0720
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    201.070     +0.981     5.9255
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     221.473     +0.496     6.7934
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
