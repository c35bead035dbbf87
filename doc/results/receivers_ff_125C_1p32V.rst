.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ff_125C_1p32V
=====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 1463 ngspice runs. The start of the command that wrote this file made 0 of them and read 1463 from the records of earlier starts and commands, in 29 s wall.

Made from:

- library sha256 8c5518723df6a48fd91720cc806226a6f0a6e880bd9f5dd250099b6dff4285dc
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF   threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     11.7995  10.3626       13.3708   +0.108     +4.240      -3.721     -7.754      +4.208       +8.299        0.9475     0.9981
sg13g2_inv_4    A    fall  24     11.3377  10.2367       13.3713   +0.174     +4.323      -2.603     -6.129      +5.197       +9.158        0.9396     0.9985
sg13g2_nand3_1  A    rise  24     2.8792   2.7770        3.9259    +0.003     -2.591      -0.262     -3.153      +2.587       +8.854        0.9809     1.0005
sg13g2_nand3_1  A    fall  24     3.0314   2.8333        3.9262    +0.254     +4.251      -0.444     -4.018      +3.261       +7.641        0.9324     0.9983
sg13g2_nand3_1  B    rise  24     3.1074   2.8818        3.8681    +0.008     +1.644      -0.527     -2.684      +1.700       +5.669        0.9552     0.9999
sg13g2_nand3_1  B    fall  24     2.9913   2.8349        3.8667    +0.240     +4.077      -0.303     -4.019      +3.146       +7.384        0.9412     0.9975
sg13g2_nand3_1  C    rise  24     3.2830   3.0002        3.8576    -0.002     -1.045      -0.632     -2.326      +1.198       +4.050        0.9371     0.9995
sg13g2_nand3_1  C    fall  24     2.9605   2.8553        3.8531    +0.231     +3.960      -0.130     -3.887      +3.177       +7.317        0.9553     0.9985
sg13g2_a21oi_1  A1   rise  24     2.9542   2.7995        3.8472    -0.004     -2.812      -0.463     -3.732      +2.516       +8.171        0.9792     1.0000
sg13g2_a21oi_1  A1   fall  24     3.1356   2.9381        3.8479    +0.116     +1.590      -0.384     -2.704      +1.819       +3.975        0.9282     0.9971
sg13g2_a21oi_1  A2   rise  24     3.3027   2.9958        3.7897    +0.017     -1.597      -0.822     -3.267      +1.267       +4.229        0.9340     0.9991
sg13g2_a21oi_1  A2   fall  24     3.1303   2.9601        3.7882    +0.100     -1.684      -0.317     -2.650      +1.629       +3.944        0.9350     0.9972
sg13g2_a21oi_1  B1   rise  72     3.2465   2.8522        3.9257    +0.089     +4.566      -1.444     -5.121      +2.568       +7.710        0.9405     1.0004
sg13g2_a21oi_1  B1   fall  72     2.8101   2.7574        3.9265    +0.215     +3.152      +0.062     -3.522      +3.333       +7.614        0.9612     0.9988
sg13g2_xnor2_1  A    rise  48     5.8611   5.3429        6.1723    +0.027     +2.005      -1.103     -3.594      +0.677       +2.840        0.9475     0.9981
sg13g2_xnor2_1  A    fall  48     5.6979   5.3587        6.1662    +0.121     +2.223      -0.557     -2.789      +1.031       +3.309        0.9422     0.9980
sg13g2_xnor2_1  B    rise  48     5.1353   4.6671        5.2055    +0.049     +2.694      -1.055     -4.891      +0.215       +3.029        0.9562     0.9985
sg13g2_xnor2_1  B    fall  48     5.1445   4.8903        5.2305    +0.086     +4.101      -0.450     -4.273      +0.268       +4.367        0.9402     0.9988
sg13g2_mux2_1   A0   rise  48     2.9739   2.5410        3.6905    -0.016     +2.144      -1.182     -4.025      +1.829       +6.190        0.9503     0.9969
sg13g2_mux2_1   A0   fall  48     2.7344   2.5557        3.6907    +0.069     +2.206      -0.372     -3.037      +2.362       +6.030        0.9554     0.9964
sg13g2_mux2_1   A1   rise  48     2.9735   2.5415        3.6905    -0.015     +2.145      -1.179     -4.006      +1.831       +6.191        0.9501     0.9969
sg13g2_mux2_1   A1   fall  48     2.7348   2.5553        3.6907    +0.069     +2.204      -0.374     -3.049      +2.361       +6.031        0.9555     0.9964
sg13g2_mux2_1   S    rise  48     5.7844   4.9461        6.1377    +0.047     -1.519      -1.583     -4.751      +0.705       +2.622        0.9434     0.9978
sg13g2_mux2_1   S    fall  48     5.5910   4.9864        6.1337    +0.086     +1.465      -1.054     -3.852      +1.082       +2.504        0.9383     0.9976
sg13g2_buf_8    A    rise  24     9.2812   7.7990        10.2227   +0.033     +2.621      -3.766     -6.918      +2.360       +5.200        0.9598     0.9978
sg13g2_buf_8    A    fall  24     8.8601   7.7126        10.2218   +0.162     +2.664      -2.693     -5.955      +3.405       +6.046        0.9503     0.9983
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    37.152      +2.167     11.0276
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     59.902      +2.316     10.6329
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    68.874      -0.614     11.9876
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     96.498      +4.240     10.1832
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    71.253      +0.100     11.7728
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     100.182     +0.143     11.7547
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    129.751     -1.944     12.2803
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     163.717     +2.237     11.1631
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    108.650     -0.648     11.9536
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     143.260     -0.273     11.8719
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    159.392     -1.916     12.3067
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     196.799     +0.819     11.5574
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    116.612     -1.317     12.1393
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     152.326     -0.433     11.9226
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    172.475     -2.371     12.5456
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     210.645     +0.444     11.6469
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    115.389     +0.028     11.7878
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     143.344     +0.212     11.7077
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    176.600     -0.200     11.9188
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     204.804     +0.567     11.4578
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    63.268      -0.775     12.9473
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     85.393      -0.602     12.8470
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    119.347     -0.276     12.4157
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     142.737     +0.681     10.1660
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    36.284      +2.108     10.5413
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     60.241      +2.726     9.8319
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    71.594      -0.941     11.6518
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     100.592     +4.323     9.5415
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    120.917     -0.686     11.4874
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     160.298     +0.105     11.3119
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    210.375     -2.364     12.0287
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     251.471     +0.632     11.1400
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    102.062     -0.889     11.5728
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     137.243     +0.237     11.2664
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    184.674     -2.355     12.1059
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     223.060     +1.227     10.9001
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    104.322     -0.848     11.5715
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     139.622     -0.017     11.3431
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    165.969     -1.995     12.0092
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     204.284     +0.937     10.9878
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    124.872     +0.023     11.3283
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     153.760     +1.156     10.8260
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    192.786     -0.389     11.5728
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     222.259     +1.028     10.7022
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    65.660      -0.597     12.2795
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     89.360      -0.047     11.4253
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    118.806     -0.274     11.9849
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     143.595     +1.075     8.5726
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    70.412      +0.670     2.5217
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     292.242     +0.043     2.7851
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    91.439      +2.398     2.1726
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     315.028     +0.457     2.4263
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    89.860      -0.723     3.0512
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     312.165     -0.353     3.1647
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    123.003     +1.975     2.6093
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     344.159     +1.778     2.2327
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    111.971     -2.591     3.3515
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     334.844     -1.067     3.4453
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    147.905     -0.609     2.9709
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     370.964     +0.302     2.7708
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    121.098     -1.929     3.2646
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     344.545     -0.921     3.3875
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    165.126     +0.679     2.7497
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     388.232     +0.977     2.4661
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    132.929     -0.268     2.9732
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     355.064     -0.213     3.0743
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    191.560     +0.210     2.7893
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     413.685     +0.083     2.8041
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    102.148     -0.872     4.5000
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     323.620     -0.297     4.5714
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    156.755     +0.298     2.1867
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     378.879     +0.043     2.6435
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    41.587      +1.988     2.3941
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     130.061     +0.416     2.6358
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    69.105      +1.865     2.5914
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     161.811     +1.816     2.1447
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    93.640      -2.509     3.3685
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     189.382     -2.103     3.5124
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    164.405     -0.758     3.1494
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     263.752     +1.856     2.6404
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    85.639      -1.469     3.2713
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     178.228     -0.818     3.2679
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    149.969     +0.328     2.9739
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     245.197     +4.251     1.9978
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    88.690      -1.938     3.3724
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     180.999     -1.202     3.3955
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    136.860     +0.070     3.0190
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     233.484     +2.665     2.3336
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    114.665     +0.166     2.9903
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     203.692     +0.363     2.8795
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    181.150     +0.029     3.0204
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     270.417     +0.921     2.5550
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    75.512      -0.432     3.5985
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     163.885     -0.355     3.9927
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    128.912     +0.537     1.9954
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     218.072     +0.405     1.7767
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    78.801      +0.695     2.6820
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     300.136     +0.109     2.8606
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    98.589      +1.644     2.5599
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     321.902     +0.370     2.7169
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    98.094      -0.328     3.1979
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     320.091     -0.200     3.2881
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    129.435     +1.227     2.9243
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     351.984     +1.111     2.6756
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    119.410     -1.595     3.4431
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     342.110     -0.717     3.5235
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    153.487     -0.566     3.1990
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     377.325     +0.095     3.0710
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    128.065     -1.311     3.4081
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     351.331     -0.653     3.5039
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    170.423     +0.405     3.0240
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     394.280     +0.626     2.8243
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    141.426     -0.101     3.1461
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     363.242     -0.126     3.2268
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    200.045     +0.135     3.0441
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     422.154     +0.029     3.0797
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    110.317     -0.632     4.3830
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     331.360     -0.222     4.4087
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    164.863     +0.167     2.6935
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     386.649     +0.023     2.9736
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    44.681      +1.628     2.4367
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     133.251     +0.377     2.6232
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    72.534      +2.388     2.4101
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     165.023     +1.664     2.1628
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    97.740      -2.849     3.3799
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     192.512     -2.233     3.5094
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    168.888     -0.500     3.0697
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     266.935     +1.695     2.6310
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    89.287      -1.562     3.2511
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     181.343     -0.922     3.2625
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    154.069     +0.858     2.8396
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     248.397     +4.077     1.9902
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    92.317      -2.059     3.3579
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     184.123     -1.301     3.3913
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    141.109     +0.387     2.9215
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     236.672     +2.508     2.3276
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    117.787     +0.185     2.9447
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     206.834     +0.266     2.8782
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    184.295     +0.190     2.9183
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     273.555     +0.836     2.5536
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    78.607      -0.523     3.6985
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     167.082     -0.355     3.9736
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    132.070     +0.603     1.8208
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     221.213     +0.393     1.7544
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    82.320      +0.616     2.8859
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     303.647     +0.103     3.0456
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    101.819     +1.014     2.9251
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     324.663     +0.239     3.0197
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    101.687     -0.223     3.3524
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     323.698     -0.161     3.4371
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    131.763     +0.901     3.1255
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     354.280     +0.743     2.9623
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    122.512     -1.045     3.5227
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     345.097     -0.514     3.6049
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    155.106     -0.277     3.3302
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     378.465     +0.082     3.2502
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    130.900     -0.936     3.5183
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     353.868     -0.494     3.6084
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    171.939     +0.352     3.2071
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     395.282     +0.440     3.0726
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    145.185     -0.081     3.3149
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     367.037     -0.117     3.3967
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    203.882     +0.039     3.2639
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     426.000     -0.023     3.3058
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    113.643     -0.567     4.4681
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     334.679     -0.198     4.4642
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    168.235     +0.078     3.0840
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     390.023     -0.009     3.3368
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    46.360      +1.410     2.4667
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     135.992     +0.332     2.6290
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    74.539      +2.716     2.2906
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     167.739     +1.548     2.1775
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    100.196     -3.104     3.3855
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     195.106     -2.300     3.5006
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    171.674     -0.316     3.0101
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     269.612     +1.580     2.6222
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    91.399      -1.638     3.2344
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     183.979     -0.995     3.2575
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    156.559     +1.250     2.7393
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     251.065     +3.960     1.9805
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    94.408      -2.156     3.3446
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     186.735     -1.354     3.3820
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    143.728     +0.609     2.8503
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     239.315     +2.410     2.3174
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    119.488     +0.203     2.9092
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     209.463     +0.212     2.8690
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    186.041     +0.301     2.8448
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     276.171     +0.788     2.5443
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    80.268      -0.568     3.7375
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     169.811     -0.357     3.9653
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    133.815     +0.648     1.7040
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     223.900     +0.377     1.7603
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    61.643      +0.577     2.6958
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     213.832     +0.059     2.8632
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    84.066      +2.531     2.2736
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     239.022     +0.558     2.5479
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    81.991      -0.786     3.1167
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     234.526     -0.415     3.1989
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    116.150     +2.031     2.6905
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     269.608     +2.495     2.2604
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    104.606     -2.812     3.4310
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     258.126     -1.404     3.5045
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    141.000     -0.629     3.0451
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     296.970     +0.454     2.8266
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    113.970     -2.186     3.3623
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     268.421     -1.205     3.4511
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    158.162     +0.645     2.8354
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     314.285     +1.347     2.5058
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    124.883     -0.351     3.0641
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     277.286     -0.257     3.1306
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    183.984     +0.219     2.8649
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     336.538     +0.114     2.8727
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    93.086      -1.006     4.5747
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     245.030     -0.395     4.6079
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    148.637     +0.269     2.3802
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     301.104     +0.038     2.7929
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    65.198      +1.136     2.5335
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     243.667     +0.247     2.6598
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    89.958      +1.590     2.6289
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     270.616     +0.525     2.6541
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    114.523     -1.537     3.4052
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     295.934     -0.869     3.5045
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    183.802     -0.342     3.1998
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     366.598     +0.479     2.9793
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    106.883     -0.699     3.2851
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     287.283     -0.395     3.3512
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    169.055     +0.737     2.9874
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     350.200     +1.461     2.5715
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    110.014     -1.053     3.3793
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     290.262     -0.542     3.4495
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    156.254     +0.438     3.0453
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     337.917     +0.880     2.7693
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    136.970     +0.325     3.0342
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     316.214     +0.072     3.0853
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    202.726     +0.186     3.0536
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     382.195     +0.177     2.9937
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    99.106      -0.404     3.8671
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     277.410     -0.148     3.8653
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    151.411     +0.379     2.2428
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     330.452     +0.132     2.4711
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    65.444      +0.680     2.9684
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     217.386     +0.150     3.0609
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    86.900      +1.514     2.8628
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     240.701     +0.441     2.9608
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    85.696      -0.368     3.3944
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     237.956     -0.201     3.4393
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    118.779     +1.182     3.1213
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     272.353     +1.492     2.8401
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    107.530     -1.597     3.6083
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     260.557     -0.799     3.6533
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    142.673     -0.415     3.3709
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     297.833     +0.256     3.2263
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    116.466     -1.388     3.5972
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     270.121     -0.733     3.6433
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    159.589     +0.442     3.2173
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     314.835     +0.875     2.9909
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    128.961     -0.165     3.3581
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     281.123     -0.127     3.3948
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    188.172     +0.046     3.2829
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     340.546     +0.030     3.2802
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    96.587      -0.722     4.5378
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     248.375     -0.288     4.5518
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    151.958     +0.093     3.0953
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     304.150     +0.001     3.3001
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    71.283      +0.939     2.5954
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     249.487     +0.246     2.6454
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    96.878      +1.493     2.6250
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     276.729     +0.450     2.7098
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    121.712     -1.684     3.4376
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     301.848     -0.853     3.4975
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    191.386     -0.188     3.1644
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     372.936     +0.420     2.9912
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    113.761     -0.789     3.3068
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     293.184     -0.396     3.3500
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    176.327     +1.026     2.9178
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     356.568     +1.375     2.5918
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    116.826     -1.112     3.3988
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     296.114     -0.529     3.4403
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    163.630     +0.592     3.0041
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     344.191     +0.816     2.7854
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    143.461     +0.251     3.0495
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     322.046     +0.063     3.0855
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    209.393     +0.173     3.0521
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     388.136     +0.152     3.0063
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    105.095     -0.374     3.8378
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     283.217     -0.135     3.8106
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    157.808     +0.336     2.3147
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     336.288     +0.127     2.4781
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    38.941      +1.537     2.8124
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     119.876     +0.244     3.0484
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    39.146      +1.566     2.8032
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     120.065     +0.247     3.0461
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    39.535      +1.519     2.8135
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     121.231     +0.234     3.0549
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    62.050      +1.421     2.9543
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     147.933     +1.626     2.5453
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    62.272      +1.481     2.9406
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     148.208     +1.616     2.5486
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    62.838      +1.564     2.9220
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     149.417     +1.578     2.5596
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    60.100      -0.759     3.3735
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     142.312     -0.408     3.3955
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    60.332      -0.672     3.3589
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     142.530     -0.392     3.3897
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    60.821      -0.741     3.3710
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     143.705     -0.407     3.3962
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    94.165      +0.481     3.1849
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     181.444     +4.562     2.3886
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    94.298      +0.497     3.1826
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     181.697     +4.566     2.3865
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    95.163      +0.525     3.1787
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     182.916     +4.546     2.3859
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    81.987      -2.216     3.5635
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     167.658     -1.988     3.7307
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    82.244      -2.178     3.5593
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     167.889     -1.973     3.7273
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    82.866      -2.290     3.5757
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     169.103     -1.992     3.7351
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    117.288     -0.795     3.3491
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     209.633     +1.181     3.0140
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    117.432     -0.803     3.3508
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     209.896     +1.183     3.0134
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    118.442     -0.873     3.3614
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     211.161     +1.167     3.0155
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    91.151      -1.975     3.5675
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     178.453     -1.493     3.6390
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    91.418      -1.967     3.5676
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     178.706     -1.486     3.6375
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    92.109      -2.058     3.5827
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     179.935     -1.510     3.6462
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    134.544     -0.032     3.2517
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     226.760     +2.354     2.6863
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    134.647     -0.042     3.2535
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     227.021     +2.354     2.6856
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    135.650     -0.055     3.2556
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     228.296     +2.339     2.6872
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    103.167     -0.386     3.3464
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     184.793     -0.206     3.3349
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    103.392     -0.348     3.3364
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     185.008     -0.200     3.3323
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    103.852     -0.382     3.3453
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     186.184     -0.212     3.3382
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    162.789     -0.090     3.2801
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     244.809     +0.422     3.0364
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    163.031     -0.061     3.2694
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     245.052     +0.424     3.0352
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    163.530     -0.071     3.2730
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     246.229     +0.413     3.0401
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    70.112      -0.956     4.3895
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     150.794     -0.662     4.8510
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    70.321      -0.956     4.3888
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     150.973     -0.658     4.8393
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    70.703      -0.977     4.4171
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     152.128     -0.654     4.8427
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    126.217     +0.148     2.9789
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     208.102     +0.077     3.0272
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    126.491     +0.147     2.9810
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     208.344     +0.072     3.0420
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    126.915     +0.153     2.9695
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     209.500     +0.069     3.0504
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    47.589      +1.400     2.2865
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     180.318     +0.200     2.5364
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    56.069      +1.306     2.2254
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     235.044     +0.205     2.4334
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    63.644      +1.086     2.2627
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     242.961     +0.191     2.4480
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    74.203      +1.927     2.3258
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     209.942     +1.050     2.1247
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    81.666      +2.701     2.0659
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     262.775     +0.889     2.0638
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    89.463      +2.968     1.9264
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     270.718     +0.851     2.0744
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    98.665      -3.136     3.2417
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     236.304     -1.918     3.3743
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    106.360     -2.411     3.1635
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     288.452     -1.253     3.2750
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    114.754     -2.405     3.1836
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     296.387     -1.228     3.2786
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    169.692     -1.073     2.9784
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     309.094     +1.207     2.5110
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    177.120     -0.210     2.8439
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     359.653     +1.229     2.4489
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    185.639     +0.235     2.7710
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     367.598     +1.197     2.4508
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    90.584      -1.776     3.1135
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     226.115     -0.907     3.1561
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    98.121      -0.987     2.9917
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     279.026     -0.550     3.0783
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    106.087     -0.858     2.9779
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     286.968     -0.545     3.0832
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    155.128     +0.294     2.7579
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     291.165     +3.152     1.8968
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    162.263     +1.344     2.5642
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     342.302     +2.722     1.8655
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    170.226     +2.070     2.4195
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     350.246     +2.654     1.8681
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    93.627      -2.200     3.2105
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     228.968     -1.173     3.2735
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    101.211     -1.465     3.0968
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     281.972     -0.760     3.1937
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    109.192     -1.372     3.0942
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     289.907     -0.746     3.1973
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    142.189     -0.166     2.8401
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     279.578     +1.847     2.2293
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    149.633     +0.667     2.6846
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     330.819     +1.657     2.1830
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    157.876     +1.163     2.5827
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     338.771     +1.607     2.1877
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    119.544     -0.034     2.8190
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     252.577     +0.080     2.7671
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    127.093     +0.453     2.6812
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     306.377     +0.160     2.7021
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    134.700     +0.518     2.6550
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     314.299     +0.155     2.7031
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    185.811     +0.034     2.7967
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     318.672     +0.591     2.4407
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    193.046     +0.512     2.6030
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     371.966     +0.578     2.3791
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    200.557     +0.717     2.5121
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     379.892     +0.563     2.3813
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    81.643      -0.533     3.5800
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     214.220     -0.293     3.8847
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    90.224      -0.501     3.6227
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     269.045     -0.212     3.8165
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    97.801      -0.515     3.7078
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     276.959     -0.212     3.8452
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    134.435     +0.559     1.6911
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     267.535     +0.305     1.6303
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    142.443     +0.673     1.3855
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     321.683     +0.266     1.5483
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    150.065     +0.694     1.2782
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     329.608     +0.257     1.5628
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    70.434      +0.933     5.3668
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     222.129     +0.267     5.4230
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    84.346      +0.682     5.4267
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     175.048     +0.415     5.3160
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    95.553      +2.005     5.2180
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     249.021     +0.884     5.1509
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    109.442     +1.573     5.2824
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     200.553     +1.005     5.1896
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    96.021      -0.461     6.0057
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     248.285     -0.178     5.9979
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    109.778     -0.420     6.0122
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     200.733     -0.173     5.9738
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    138.366     +1.072     5.6305
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     292.331     +1.737     5.1759
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    152.336     +0.787     5.6746
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     243.849     +0.678     5.6064
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    123.329     -1.256     6.1454
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     277.164     -0.720     6.2061
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    136.890     -1.027     6.1192
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     228.287     -0.648     6.1290
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    164.277     -0.157     5.8928
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     320.514     +0.515     5.6717
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    177.990     -0.157     5.8956
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     269.905     -0.058     5.8803
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    131.945     -1.165     6.1442
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     286.491     -0.703     6.2098
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    145.524     -0.982     6.1249
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     237.015     -0.609     6.1237
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    179.660     -0.190     5.9096
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     336.139     +0.653     5.5746
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    193.455     -0.228     5.9237
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     285.409     -0.087     5.8961
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    139.484     -0.257     5.9816
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     291.586     -0.150     6.0008
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    153.254     -0.251     5.9908
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     244.160     -0.113     5.9531
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    199.516     -0.163     5.9623
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     351.815     -0.002     5.8631
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    213.320     -0.188     5.9864
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     304.273     -0.068     5.9246
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    99.777      -0.643     7.0004
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     251.324     -0.261     7.0074
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    113.754     -0.672     7.2231
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     204.391     -0.289     6.9059
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    155.410     +0.137     5.5464
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     307.350     +0.048     5.6450
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    169.271     +0.072     5.6820
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     260.063     +0.112     5.4338
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    74.281      +1.119     5.0262
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     253.114     +0.303     5.0845
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    85.709      +1.157     4.9401
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     237.998     +0.445     4.8897
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    103.180     +1.906     5.0076
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     283.399     +0.776     4.9517
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    117.925     +2.223     4.8289
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     270.248     +0.986     4.8144
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    137.703     -1.181     5.9507
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     319.438     -0.731     6.0425
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    154.021     -1.000     5.9172
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     306.348     -0.492     5.9127
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    214.701     -0.383     5.7939
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     397.512     +0.561     5.4652
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    233.693     -0.120     5.7291
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     385.817     -0.052     5.7205
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    125.567     -0.719     5.8886
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     305.888     -0.298     5.8816
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    140.781     -0.681     5.8846
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     293.129     -0.320     5.8809
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    195.447     +0.576     5.5471
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     376.375     +1.451     5.0145
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    214.088     +0.772     5.4856
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     366.241     +0.470     5.4762
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    128.314     -1.093     6.0051
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     308.546     -0.466     5.9971
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    143.438     -1.092     6.0125
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     295.777     -0.519     6.0067
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    180.762     -0.046     5.7106
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     362.068     +0.741     5.3107
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    198.840     +0.143     5.6558
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     351.044     +0.097     5.6473
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    152.747     +0.052     5.6724
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     331.950     +0.050     5.6469
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    165.981     +0.137     5.6301
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     318.308     +0.088     5.6147
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    219.309     +0.030     5.6786
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     398.602     +0.154     5.5228
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    233.291     +0.182     5.5794
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     385.598     +0.127     5.5609
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    106.470     -0.337     6.3514
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     285.225     -0.133     6.3823
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    117.886     -0.311     6.3301
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     270.204     -0.123     6.2702
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    159.181     +0.358     4.8144
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     338.254     +0.139     4.9734
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    171.464     +0.536     4.3326
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     323.761     +0.308     4.2160
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    63.851      +0.334     4.9720
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     216.058     +0.046     5.0618
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    79.140      +1.172     4.4530
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     169.205     +0.645     4.3387
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    87.207      +1.083     4.8128
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     241.763     +0.598     4.6669
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    104.437     +2.694     4.2240
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     194.995     +1.584     4.1444
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    88.051      -1.485     5.5447
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     241.155     -0.543     5.5198
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    103.464     +0.365     5.0246
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     193.858     +0.228     5.0076
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    127.559     -0.710     5.2606
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     282.595     +1.188     4.7041
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    144.786     +2.664     4.6232
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     235.853     +1.738     4.5943
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    113.832     -2.661     5.6939
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     268.598     -1.271     5.7178
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    129.465     -0.197     5.1787
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     220.344     -0.196     5.2077
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    152.733     -1.875     5.4933
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     310.121     -0.122     5.1790
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    170.117     +1.208     4.8898
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     261.530     +0.764     4.8982
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    122.229     -2.437     5.6989
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     277.790     -1.185     5.7095
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    138.615     -0.051     5.1476
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     229.576     -0.071     5.1632
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    168.272     -1.498     5.4993
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     325.863     +0.233     5.0356
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    186.352     +1.207     4.8274
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     277.797     +0.807     4.8307
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    131.548     -0.808     5.4820
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     284.410     -0.391     5.4809
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    146.658     +0.426     4.9421
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     236.988     +0.293     4.9234
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    191.177     -0.519     5.4506
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     344.343     -0.171     5.3116
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    206.677     +0.525     4.8105
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     297.073     +0.416     4.7693
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    93.607      -0.900     6.6578
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     245.465     -0.328     6.5384
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    109.304     -0.690     6.4459
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     199.306     -0.288     6.1249
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    148.759     +0.016     5.1004
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     301.468     -0.008     5.1701
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    164.947     +0.283     4.4579
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     255.124     +0.256     4.1931
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    68.205      +1.845     4.1492
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     247.541     +0.429     4.3159
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    85.294      +0.584     4.7554
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     233.178     +0.224     4.7422
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    97.322      +4.101     3.8158
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     278.496     +1.502     3.8114
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    116.710     +0.462     4.9618
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     265.457     +0.166     4.9963
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    130.996     -0.068     5.1569
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     313.990     -0.350     5.2892
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    151.307     -3.107     5.8267
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     300.250     -1.626     5.8447
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    207.748     +1.564     4.8131
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     391.498     +2.166     4.3654
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    230.445     -2.483     5.7609
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     379.801     -1.586     5.7929
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    118.806     +0.539     5.0190
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     300.077     +0.147     5.0632
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    138.706     -2.315     5.7890
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     287.630     -1.231     5.8469
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    188.964     +2.791     4.4727
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     369.920     +3.389     3.6951
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    211.260     -1.462     5.5492
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     360.763     -0.987     5.6096
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    121.621     -0.019     5.1490
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     302.723     -0.072     5.1856
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    141.374     -2.592     5.9048
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     290.274     -1.377     5.9640
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    174.813     +1.848     4.6707
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     356.622     +2.217     4.0869
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    196.001     -1.811     5.6792
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     345.364     -1.140     5.7357
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    145.002     +1.341     4.5618
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     324.573     +0.650     4.5424
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    164.887     -0.836     5.5656
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     313.435     -0.502     5.6213
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    211.598     +1.253     4.4023
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     391.035     +0.952     4.1560
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    232.034     -0.655     5.5770
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     380.799     -0.471     5.6504
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    101.068     -0.281     5.6510
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     280.183     -0.106     5.6686
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    117.571     -0.423     6.0188
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     265.357     -0.158     5.8705
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    153.590     +0.808     3.2517
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     333.113     +0.335     3.4615
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    170.935     +0.281     4.4178
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     319.001     +0.197     4.2079
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    85.705      +0.473     2.6806
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     178.894     +0.232     2.6732
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    82.259      +0.458     2.6986
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     176.977     +0.242     2.6617
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    108.026     +2.144     2.2316
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     201.384     +1.138     2.2432
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    104.504     +1.825     2.3586
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     199.531     +0.972     2.3525
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    105.845     -0.264     3.0442
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     199.151     -0.210     3.0794
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    102.341     -0.406     3.0794
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     197.213     -0.258     3.1026
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    139.400     +2.123     2.6381
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     232.874     +1.317     2.6273
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    136.217     +1.397     2.7571
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     231.435     +0.930     2.7304
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    128.178     -1.761     3.3381
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     221.692     -1.154     3.3858
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    124.516     -1.888     3.3575
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     219.694     -1.212     3.4054
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    164.230     -0.191     3.0065
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     258.009     -0.190     3.0247
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    160.712     -0.655     3.0838
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     256.353     -0.465     3.0975
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    137.590     -1.372     3.2827
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     231.146     -0.931     3.3237
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    133.909     -1.551     3.3172
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     229.171     -1.024     3.3587
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    181.467     +0.719     2.8194
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     275.214     +0.442     2.8305
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    178.009     +0.254     2.9201
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     273.609     +0.164     2.9210
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    148.766     -0.081     3.0041
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     242.066     -0.100     3.0347
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    145.310     -0.173     3.0373
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     240.169     -0.139     3.0583
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    207.849     +0.370     2.8026
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     301.162     +0.213     2.8316
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    204.458     +0.218     2.8740
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     299.343     +0.128     2.8885
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    117.305     -0.917     4.8199
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     210.458     -0.487     4.7329
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    113.903     -0.980     4.9049
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     208.578     -0.491     4.7445
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    172.950     +0.136     2.6367
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     266.120     +0.089     2.6355
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    169.416     +0.087     2.7613
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     264.150     +0.073     2.6976
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    94.961      +0.428     2.4099
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     187.741     +0.064     2.6385
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    97.594      +0.484     2.3584
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     186.391     +0.179     2.4682
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    120.586     +1.955     1.9530
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     213.680     +0.944     2.0711
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    123.076     +2.206     1.8362
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     212.099     +1.202     1.8964
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    145.563     -2.125     3.1502
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     238.993     -1.591     3.2424
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    148.195     -1.946     3.1212
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     237.552     -1.436     3.1884
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    216.697     -0.166     2.7666
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     310.448     -0.230     2.7978
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    218.721     +0.246     2.6861
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     308.325     +0.091     2.7095
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    136.967     -0.884     2.9563
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     230.129     -0.763     3.0527
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    139.539     -0.693     2.9111
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     228.693     -0.600     2.9832
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    201.175     +1.491     2.4012
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     294.570     +1.015     2.4056
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    203.083     +1.976     2.2889
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     292.407     +1.377     2.2906
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    140.086     -1.297     3.0770
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     233.231     -1.020     3.1780
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    142.707     -1.142     3.0410
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     231.842     -0.882     3.1155
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    188.880     +0.716     2.5667
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     282.327     +0.410     2.5922
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    191.045     +1.101     2.4736
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     280.407     +0.706     2.4903
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    165.597     +0.250     2.6418
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     258.495     -0.006     2.7379
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    168.167     +0.364     2.5978
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     257.091     +0.124     2.6631
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    231.449     +0.499     2.4957
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     324.372     +0.251     2.5672
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    233.849     +0.668     2.4119
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     322.784     +0.417     2.4578
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    129.267     -0.678     4.3077
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     222.024     -0.513     4.7828
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    131.896     -0.614     4.1851
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     220.650     -0.410     4.3555
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    181.382     +0.357     1.7563
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     274.139     +0.132     2.1773
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    184.020     +0.419     1.5853
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     272.782     +0.236     1.7648
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    85.627      +0.477     2.6777
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     178.753     +0.230     2.6753
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    82.336      +0.461     2.6959
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     177.046     +0.246     2.6551
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    107.942     +2.145     2.2316
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     201.247     +1.138     2.2435
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    104.532     +1.825     2.3578
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     199.553     +0.971     2.3529
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    105.753     -0.265     3.0439
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     199.001     -0.213     3.0801
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    102.383     -0.397     3.0767
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     197.248     -0.255     3.1014
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    139.332     +2.119     2.6386
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     232.760     +1.315     2.6278
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    136.228     +1.394     2.7571
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     231.443     +0.929     2.7304
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    128.091     -1.767     3.3384
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     221.554     -1.161     3.3873
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    124.540     -1.875     3.3547
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     219.713     -1.208     3.4040
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    164.162     -0.196     3.0069
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     257.901     -0.195     3.0255
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    160.718     -0.654     3.0833
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     256.358     -0.466     3.0973
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    137.507     -1.376     3.2830
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     231.013     -0.936     3.3247
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    133.927     -1.542     3.3150
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     229.186     -1.021     3.3576
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    181.402     +0.715     2.8199
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     275.108     +0.439     2.8313
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    178.016     +0.254     2.9198
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     273.615     +0.163     2.9209
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    148.677     -0.079     3.0030
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     241.917     -0.102     3.0351
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    145.357     -0.164     3.0339
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     240.210     -0.135     3.0555
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    207.760     +0.368     2.8033
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     301.014     +0.211     2.8326
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    204.496     +0.221     2.8725
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     299.373     +0.128     2.8885
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    117.232     -0.916     4.8188
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     210.321     -0.489     4.7440
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    113.985     -0.976     4.9014
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     208.652     -0.486     4.7317
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    172.857     +0.138     2.6311
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     265.967     +0.089     2.6335
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    169.468     +0.089     2.7556
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     264.195     +0.073     2.6969
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    94.896      +0.429     2.4100
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     187.683     +0.066     2.6364
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    97.645      +0.487     2.3571
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     186.502     +0.180     2.4672
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    120.565     +1.954     1.9540
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     213.664     +0.945     2.0712
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    123.141     +2.204     1.8367
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     212.218     +1.199     1.8981
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    145.552     -2.132     3.1519
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     238.984     -1.593     3.2434
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    148.257     -1.942     3.1210
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     237.663     -1.433     3.1882
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    216.695     -0.167     2.7672
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     310.447     -0.230     2.7981
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    218.772     +0.250     2.6856
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     308.419     +0.093     2.7092
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    136.949     -0.890     2.9580
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     230.115     -0.764     3.0537
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    139.605     -0.691     2.9112
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     228.812     -0.598     2.9832
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    201.169     +1.492     2.4016
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     294.566     +1.016     2.4057
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    203.136     +1.980     2.2884
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     292.506     +1.377     2.2908
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    140.067     -1.303     3.0788
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     233.217     -1.022     3.1792
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    142.774     -1.140     3.0411
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     231.962     -0.880     3.1155
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    188.873     +0.715     2.5673
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     282.322     +0.410     2.5924
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    191.098     +1.104     2.4731
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     280.507     +0.707     2.4904
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    165.564     +0.248     2.6430
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     258.468     -0.006     2.7385
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    168.237     +0.363     2.5987
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     257.218     +0.123     2.6639
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    231.423     +0.499     2.4964
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     324.351     +0.251     2.5675
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    233.918     +0.668     2.4123
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     322.910     +0.416     2.4588
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    129.202     -0.679     4.3078
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     221.966     -0.513     4.7782
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    131.947     -0.613     4.1824
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     220.763     -0.410     4.3559
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    181.343     +0.357     1.7592
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     274.106     +0.132     2.1780
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    184.089     +0.416     1.5923
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     272.910     +0.233     1.7734
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    91.193      +0.702     5.3038
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     184.207     +0.373     5.2688
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    124.938     +0.740     5.1216
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     213.638     +0.383     5.1977
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    116.760     +1.397     5.2401
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     209.932     +0.832     5.2043
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    151.954     +1.455     5.0598
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     240.685     +0.882     5.0890
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    116.843     -0.490     5.9701
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     209.950     -0.275     5.9703
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    151.045     +0.217     5.6806
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     239.747     +0.103     5.7062
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    160.414     +0.323     5.7044
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     253.832     +0.305     5.6656
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    194.237     +1.446     5.3773
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     282.959     +0.974     5.3847
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    144.610     -1.496     6.1764
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     238.042     -0.989     6.2082
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    177.865     +0.102     5.7529
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     266.618     +0.025     5.7728
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    186.750     -0.921     5.9989
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     280.555     -0.640     6.0076
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    219.260     +0.856     5.5552
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     308.002     +0.586     5.5640
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    153.519     -1.519     6.2098
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     247.028     -1.018     6.2397
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    186.898     +0.105     5.7497
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     275.643     +0.036     5.7671
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    202.268     -0.875     6.0328
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     296.097     -0.603     6.0332
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    235.164     +0.607     5.5836
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     323.936     +0.411     5.5972
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    160.311     -0.326     5.9591
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     253.392     -0.210     5.9606
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    194.328     +0.233     5.6370
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     283.022     +0.133     5.6617
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    220.502     -0.262     5.9631
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     313.595     -0.167     5.9455
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    254.782     +0.158     5.6620
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     343.484     +0.096     5.6847
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    120.685     -0.629     7.1303
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     213.665     -0.318     6.9891
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    154.347     -0.432     6.9153
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     243.041     -0.318     7.0950
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    176.385     +0.034     5.6965
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     269.404     +0.039     5.6289
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    210.890     +0.134     5.3838
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     299.605     +0.059     5.5311
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    104.143     +0.719     4.9855
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     192.739     +0.336     5.0667
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    112.092     +1.049     4.6799
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     205.183     +0.590     4.6534
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    133.226     +1.377     4.9520
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     221.998     +0.821     4.9602
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    143.277     +1.465     4.8757
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     236.369     +0.918     4.8516
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    168.188     -1.459     5.9678
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     257.530     -1.138     6.0370
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    175.831     +0.330     5.5062
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     268.978     +0.225     5.5027
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    246.529     -0.846     5.8303
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     336.246     -0.677     5.8494
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    253.793     +0.468     5.4632
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     346.933     +0.357     5.4579
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    155.697     -0.871     5.8742
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     244.625     -0.635     5.9123
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    164.322     +0.143     5.5433
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     257.441     +0.108     5.5349
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    226.766     +0.154     5.5450
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     315.982     +0.184     5.5152
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    235.758     +0.818     5.3358
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     328.902     +0.600     5.3300
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    158.447     -1.178     5.9950
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     247.367     -0.840     6.0363
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    166.986     -0.158     5.6464
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     260.107     -0.087     5.6383
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    211.741     -0.328     5.6961
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     301.001     -0.222     5.6912
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    220.658     +0.467     5.4344
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     313.764     +0.353     5.4225
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    182.410     +0.018     5.5809
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     271.052     -0.025     5.6121
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    191.205     +0.414     5.3473
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     284.283     +0.302     5.3267
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    249.096     -0.002     5.5928
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     337.754     -0.005     5.5963
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    258.370     +0.246     5.4088
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     351.454     +0.201     5.3886
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    136.504     -0.395     6.5719
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     225.090     -0.279     6.7349
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    144.462     -0.176     6.0342
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     237.538     -0.086     5.9491
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    189.231     +0.185     5.0494
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     277.829     +0.089     5.2060
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    198.056     +0.348     4.5561
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     291.148     +0.253     4.4858
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    58.985      +1.908     8.3169
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     73.864      +0.834     8.7547
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    92.146      +2.621     8.3242
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     107.328     +1.830     8.5074
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    93.331      -0.269     9.3635
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     108.706     -0.995     9.6334
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    150.048     +0.921     9.0346
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     166.326     +0.230     9.2133
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    129.583     -0.019     9.2855
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     145.841     -1.015     9.5584
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    179.396     +0.171     9.2353
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     196.382     -0.650     9.4708
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    138.721     -0.517     9.4215
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     155.106     -1.399     9.7002
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    193.958     +0.130     9.2401
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     210.967     -0.591     9.4822
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    136.672     -0.265     9.3956
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     152.001     -0.778     9.6517
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    197.963     -0.067     9.3204
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     213.332     -0.428     9.5492
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    86.080      -0.545     10.2553
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     100.917     -0.951     11.2686
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    143.107     +0.479     8.1112
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     157.966     +0.146     8.8870
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    60.229      +2.253     7.5968
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     74.975      +0.990     8.1703
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    97.373      +2.664     7.7876
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     112.297     +1.847     8.0062
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    145.241     -0.517     8.9797
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     161.457     -1.433     9.2249
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    232.501     -0.167     8.9083
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     249.260     -0.786     9.1005
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    127.071     +0.041     8.8493
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     142.703     -0.789     9.0922
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    208.385     +0.394     8.7294
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     224.586     -0.140     8.9097
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    129.489     -0.231     8.9229
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     145.118     -1.025     9.1700
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    190.649     +0.429     8.7115
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     206.766     -0.182     8.9281
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    148.078     +0.223     8.7620
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     163.104     -0.266     8.9890
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    216.266     +0.190     8.7456
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     231.337     -0.140     8.9502
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    90.675      -0.056     8.9692
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     105.397     -0.618     10.2522
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    144.729     +0.811     6.8877
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     159.445     +0.391     7.7301
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
