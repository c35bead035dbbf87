.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ss_25C_1p08V
====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 1065 ngspice runs. The start of the command that wrote this file made 0 of them and read 1065 from the records of earlier starts and commands, in 19 s wall.

Made from:

- library sha256 e6a2a718bb2ad13401e62d0fb3592271d0f0516bc553d83c637f45ad95786433
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF   threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     10.0481  8.7338        11.8785   +0.073     +4.520      -3.581     -7.269      +5.099       +8.802        0.9913     1.0021
sg13g2_inv_4    A    fall  24     9.2493   8.2841        11.8783   +0.329     +4.733      -2.266     -6.725      +7.185       +11.727       0.9926     1.0002
sg13g2_nand3_1  A    rise  24     2.6517   2.5630        3.5530    -0.003     +3.511      -0.231     +3.208      +2.175       +6.580        0.9929     1.0030
sg13g2_nand3_1  A    fall  24     2.4523   2.4270        3.5530    +0.258     +4.194      +0.166     +4.090      +4.085       +8.749        0.9778     1.0007
sg13g2_nand3_1  B    rise  24     2.8226   2.4985        3.4970    +0.040     +3.142      -0.731     -3.597      +1.586       +5.273        0.9967     1.0040
sg13g2_nand3_1  B    fall  24     2.4128   2.4488        3.4162    +0.242     +4.331      +0.373     +4.476      +3.712       +8.381        0.9793     1.0007
sg13g2_nand3_1  C    rise  24     2.9323   2.5135        3.4884    +0.018     +2.812      -0.941     -3.823      +1.253       +4.506        0.9979     1.0036
sg13g2_nand3_1  C    fall  24     2.3857   2.4687        3.3997    +0.234     +4.404      +0.531     +4.735      +3.718       +8.441        0.9906     1.0003
sg13g2_a21oi_1  A1   rise  24     2.6796   2.5697        3.3918    +0.031     +4.195      -0.297     +3.775      +2.048       +6.916        0.9932     1.0011
sg13g2_a21oi_1  A1   fall  24     2.5122   2.4091        3.4756    +0.102     +2.986      -0.167     -3.048      +2.476       +6.047        0.9838     1.0005
sg13g2_a21oi_1  A2   rise  24     2.9467   2.5012        3.3358    +0.059     +3.606      -1.182     -4.763      +1.114       +5.014        0.9942     1.0004
sg13g2_a21oi_1  A2   fall  24     2.5062   2.4213        3.3390    +0.112     +2.733      -0.103     -2.820      +2.116       +5.333        0.9916     1.0003
sg13g2_a21oi_1  B1   rise  72     2.8966   2.5315        3.5527    +0.135     +4.554      -1.232     -5.090      +2.514       +7.591        0.9852     1.0002
sg13g2_a21oi_1  B1   fall  72     2.3028   2.4350        3.5533    +0.130     +3.657      +0.511     +4.159      +3.557       +8.403        0.9882     1.0007
sg13g2_xnor2_1  A    rise  48     5.1286   4.5464        5.4263    +0.112     +3.631      -1.235     -4.908      +0.790       +4.291        0.9930     1.0004
sg13g2_xnor2_1  A    fall  48     4.5946   4.4169        5.3992    +0.180     +3.650      -0.191     -3.417      +1.823       +5.320        0.9925     1.0002
sg13g2_xnor2_1  B    rise  48     4.6431   4.1513        4.8183    +0.082     +4.230      -1.118     -5.589      +0.510       +4.741        0.9882     1.0002
sg13g2_xnor2_1  B    fall  48     4.2762   4.1719        4.7518    +0.150     -4.246      -0.075     -4.759      +1.173       +5.617        0.9852     1.0004
sg13g2_mux2_1   A0   rise  48     2.7216   2.2643        3.3403    +0.037     +3.582      -1.177     -4.634      +1.591       +5.448        0.9779     0.9990
sg13g2_mux2_1   A0   fall  48     2.2603   2.2429        3.3405    +0.014     +2.420      -0.029     -2.478      +2.572       +6.276        0.9724     1.0003
sg13g2_mux2_1   A1   rise  48     2.7214   2.2645        3.3405    +0.037     +3.608      -1.176     -4.618      +1.593       +5.481        0.9775     0.9990
sg13g2_mux2_1   A1   fall  48     2.2610   2.2427        3.3406    +0.014     +2.411      -0.031     -2.485      +2.569       +6.268        0.9726     1.0003
sg13g2_mux2_1   S    rise  48     5.1175   4.1704        5.4355    +0.134     +3.107      -1.779     -6.735      +0.763       +3.699        0.9918     1.0013
sg13g2_mux2_1   S    fall  48     4.5073   4.0612        5.4361    +0.157     +2.942      -0.718     -4.568      +1.937       +4.551        0.9911     1.0012
sg13g2_buf_8    A    rise  24     8.2086   6.6811        9.1031    +0.132     +4.112      -4.008     -8.886      +2.502       +6.191        0.9955     1.0005
sg13g2_buf_8    A    fall  24     7.3551   6.3533        9.1023    +0.383     +4.360      -2.159     -7.402      +4.784       +7.971        0.9912     1.0001
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    77.232      +0.507     9.8689
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     120.569     -0.033     10.0648
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    183.939     +1.134     9.6239
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     231.230     +4.520     8.1165
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    148.553     -0.601     10.1904
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     204.782     -0.946     10.3053
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    310.060     -0.076     10.0727
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     371.822     +2.068     9.3353
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    249.962     -0.762     10.2020
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     322.060     -1.028     10.2693
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    398.083     -0.493     10.1931
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     472.781     +0.067     10.0282
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    266.318     -0.407     10.1397
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     339.959     -0.133     10.0796
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    415.920     -0.326     10.1498
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     491.753     +0.641     9.8478
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    231.512     -0.271     10.1487
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     285.626     -0.290     10.1582
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    372.703     -0.339     10.2511
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     426.918     -0.165     10.1424
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    123.326     -0.663     10.8277
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     165.499     -0.616     10.9320
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    265.196     -0.243     10.6222
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     308.376     +0.200     9.5532
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    71.423      +1.153     8.7992
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     122.584     +0.686     8.8235
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    179.384     +0.793     8.9283
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     232.246     +4.733     6.9863
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    238.516     -1.685     9.5719
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     319.606     -1.535     9.5741
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    391.740     -1.458     9.6522
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     475.908     +0.274     9.1703
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    193.929     -0.806     9.4215
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     262.404     +0.170     9.2085
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    356.401     -0.414     9.3794
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     428.312     +2.143     8.5488
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    209.677     -1.141     9.5138
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     278.742     -0.212     9.3035
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    364.326     -0.578     9.4497
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     436.299     +0.905     8.9294
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    279.843     +0.290     9.1022
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     337.387     +2.082     8.2971
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    425.057     +0.006     9.2448
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     483.017     +1.627     8.2226
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    136.648     +0.111     9.0992
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     187.664     +0.301     8.7282
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    279.427     -0.160     9.6591
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     330.657     +0.617     7.5439
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    144.915     -0.698     3.0581
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     570.238     -0.156     2.9970
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    222.577     +3.511     1.6225
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     651.117     +1.038     1.7738
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    183.200     -1.074     2.9103
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     610.201     -0.390     2.9571
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    310.557     +2.525     2.1768
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     739.168     +1.328     2.0783
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    242.947     -2.021     2.9736
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     671.503     -0.902     3.0382
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    376.043     -0.574     2.7705
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     805.879     -0.269     2.7642
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    260.017     -0.846     2.8002
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     690.073     -0.531     2.8827
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    396.592     +0.458     2.5569
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     827.608     +0.253     2.5484
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    262.321     -0.233     2.7232
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     689.034     -0.133     2.7565
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    402.371     +0.042     2.6326
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     829.542     -0.044     2.6922
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    199.433     -0.988     4.3109
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     624.404     -0.241     3.8744
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    337.978     -0.082     2.8317
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     764.277     -0.044     2.8696
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    87.967      -0.168     2.5143
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     282.676     -0.052     2.5133
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    173.379     +4.194     1.4604
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     369.948     +2.472     1.2864
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    190.439     -3.297     2.8691
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     391.942     -1.929     2.8834
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    322.857     -0.310     2.4969
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     526.877     +1.277     2.1841
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    164.423     -0.992     2.5876
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     363.444     -0.747     2.6637
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    304.383     +1.875     2.1327
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     504.802     +2.489     1.8248
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    181.064     -1.441     2.6736
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     379.625     -0.835     2.7037
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    321.726     +0.121     2.4268
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     521.885     +0.570     2.2820
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    259.278     +0.531     2.3406
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     455.243     +0.650     2.2230
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    402.360     +0.491     2.3076
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     598.442     +0.779     2.1245
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    158.880     -0.124     2.5997
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     353.635     -0.020     2.5049
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    300.453     +0.395     1.6879
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     495.889     +0.266     1.6389
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    160.936     -0.341     3.0328
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     585.684     -0.074     2.9850
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    241.813     +3.142     1.8300
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     669.022     +1.004     1.9535
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    201.503     -0.870     3.0515
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     627.447     -0.322     3.0819
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    331.608     +2.178     2.3621
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     759.234     +1.090     2.3122
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    262.735     -1.668     3.1088
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     690.004     -0.773     3.1621
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    396.935     -0.501     2.9315
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     825.437     -0.279     2.9438
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    280.203     -0.713     2.9566
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     708.608     -0.442     3.0226
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    417.661     +0.443     2.7186
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     847.014     +0.207     2.7279
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    280.525     -0.088     2.8511
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     706.320     -0.071     2.8796
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    421.041     +0.061     2.7940
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     847.203     -0.024     2.8444
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    215.341     -0.759     4.1391
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     639.856     -0.203     3.8438
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    355.028     -0.021     2.8697
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     780.497     -0.020     2.9201
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    94.022      -0.242     2.5084
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     289.372     -0.071     2.4982
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    179.567     +4.331     1.3798
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     376.551     +2.349     1.2869
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    197.511     -3.358     2.8435
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     398.291     -2.009     2.8676
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    330.265     -0.163     2.4364
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     533.377     +1.130     2.1730
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    170.883     -1.012     2.5537
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     369.897     -0.832     2.6518
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    311.063     +2.097     2.0530
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     511.327     +2.341     1.8162
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    187.518     -1.427     2.6345
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     386.076     -0.912     2.6916
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    328.490     +0.199     2.3709
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     528.365     +0.463     2.2728
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    265.345     +0.589     2.2876
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     461.727     +0.557     2.2137
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    408.423     +0.595     2.2367
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     604.938     +0.694     2.1173
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    164.919     -0.121     2.5622
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     360.312     -0.032     2.4978
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    306.588     +0.398     1.6407
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     502.505     +0.249     1.6399
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    168.758     -0.360     3.1594
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     593.510     -0.082     3.1109
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    251.281     +2.812     2.0105
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     678.292     +0.929     2.1179
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    210.557     -0.935     3.1887
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     636.480     -0.351     3.2185
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    341.538     +1.903     2.4938
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     769.023     +0.888     2.4815
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    272.002     -1.416     3.1887
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     699.055     -0.665     3.2343
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    406.318     -0.387     3.0192
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     834.388     -0.255     3.0466
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    289.415     -0.563     3.0427
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     717.323     -0.365     3.1038
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    426.973     +0.493     2.8131
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     855.642     +0.193     2.8412
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    289.676     -0.162     2.9864
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     715.445     -0.098     3.0121
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    430.340     -0.012     2.9379
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     856.473     -0.058     2.9872
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    223.054     -0.784     4.3082
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     647.562     -0.216     4.0098
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    363.213     -0.037     3.0198
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     788.679     -0.027     3.0702
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    97.655      -0.245     2.4862
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     294.909     -0.094     2.5013
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    183.473     +4.404     1.3310
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     381.988     +2.253     1.2910
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    201.969     -3.385     2.8224
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     403.545     -2.065     2.8582
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    335.097     -0.060     2.3944
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     538.702     +1.038     2.1636
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    174.914     -1.029     2.5303
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     375.213     -0.890     2.6451
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    315.401     +2.236     2.0013
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     516.747     +2.228     1.8129
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    191.528     -1.413     2.6067
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     391.361     -0.958     2.6824
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    332.832     +0.243     2.3346
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     533.692     +0.391     2.2667
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    269.088     +0.631     2.2512
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     467.050     +0.492     2.2076
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    412.212     +0.664     2.1891
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     610.272     +0.635     2.1129
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    168.513     -0.078     2.4834
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     365.786     -0.038     2.4896
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    310.307     +0.408     1.5958
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     507.906     +0.240     1.6329
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    123.201     -0.632     2.9734
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     416.909     -0.183     2.9652
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    204.479     +4.195     1.5819
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     500.338     +1.523     1.7136
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    164.011     -1.207     2.9280
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     458.640     -0.514     2.9706
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    294.457     +2.737     2.1976
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     590.651     +1.867     2.0518
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    225.702     -2.182     2.9851
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     522.137     -1.246     3.0752
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    360.207     -0.670     2.8098
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     658.288     -0.358     2.7975
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    243.475     -0.929     2.8288
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     541.666     -0.745     2.9222
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    381.066     +0.456     2.5883
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     680.642     +0.341     2.5674
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    242.708     -0.231     2.7423
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     537.183     -0.171     2.7806
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    383.332     +0.033     2.6658
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     678.030     -0.043     2.7104
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    177.539     -0.903     3.9540
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     471.091     -0.305     3.8094
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    317.767     -0.062     2.8046
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     611.757     -0.033     2.8050
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    146.208     -0.223     2.6532
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     561.228     -0.025     2.5704
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    230.525     +2.986     1.5455
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     647.977     +0.964     1.6427
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    247.149     -2.410     2.9067
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     665.373     -1.025     2.9430
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    379.541     +0.036     2.5061
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     798.981     +0.194     2.4458
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    221.267     -0.590     2.6225
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     639.130     -0.389     2.7217
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    360.880     +1.834     2.1430
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     779.709     +0.934     2.1206
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    237.889     -0.964     2.7119
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     655.511     -0.490     2.7884
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    378.123     +0.294     2.4401
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     796.596     +0.095     2.4653
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    316.518     +0.451     2.3952
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     733.654     +0.118     2.4422
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    459.375     +0.440     2.3627
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     876.806     +0.171     2.4029
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    216.920     -0.248     2.9239
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     632.140     -0.042     2.7131
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    357.924     +0.242     1.9444
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     774.108     +0.092     2.0492
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    131.494     -0.298     3.0906
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     425.079     -0.098     3.0989
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    215.762     +3.606     1.9498
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     510.778     +1.393     2.0416
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    174.476     -1.062     3.1800
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     468.596     -0.440     3.2032
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    307.607     +2.272     2.4820
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     603.082     +1.474     2.3869
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    237.582     -1.726     3.2127
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     533.072     -0.982     3.2711
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    373.125     -0.533     3.0540
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     669.902     -0.293     3.0473
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    255.617     -0.766     3.0757
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     552.269     -0.539     3.1310
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    394.094     +0.488     2.8400
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     691.833     +0.342     2.8226
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    253.384     -0.145     2.9879
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     547.447     -0.112     3.0145
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    394.400     -0.001     2.9472
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     688.614     -0.042     2.9778
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    185.644     -0.763     4.0433
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     479.150     -0.285     3.9991
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    326.626     -0.043     3.0348
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     620.389     -0.032     3.0706
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    158.749     +0.001     2.5056
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     574.934     +0.009     2.4842
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    244.418     +2.733     1.5727
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     661.881     +0.929     1.6506
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    261.130     -2.316     2.9013
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     679.006     -0.978     2.9237
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    394.207     +0.072     2.4937
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     813.179     +0.172     2.4463
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    234.982     -0.615     2.6267
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     652.801     -0.366     2.7066
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    375.285     +1.780     2.1375
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     793.910     +0.888     2.1280
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    251.532     -0.933     2.7078
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     669.136     -0.459     2.7688
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    392.324     +0.257     2.4416
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     810.507     +0.089     2.4616
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    330.096     +0.409     2.3965
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     747.263     +0.135     2.4248
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    473.186     +0.406     2.3651
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     890.535     +0.174     2.3929
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    229.500     -0.061     2.6132
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     645.750     -0.007     2.5393
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    371.061     +0.252     1.8972
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     787.718     +0.108     1.9561
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    81.964      -0.404     3.0146
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     239.171     -0.210     3.0720
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    82.131      -0.375     3.0060
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     239.320     -0.196     3.0603
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    82.318      -0.381     3.0079
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     239.535     -0.198     3.0621
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    166.319     +4.503     1.9318
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     326.283     +3.267     1.5966
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    166.592     +4.543     1.9224
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     326.597     +3.265     1.5967
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    166.796     +4.554     1.9192
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     326.810     +3.263     1.5969
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    125.270     -1.613     3.1539
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     284.898     -0.755     3.1448
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    125.549     -1.599     3.1518
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     285.133     -0.742     3.1405
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    125.764     -1.606     3.1530
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     285.350     -0.744     3.1412
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    257.544     +2.075     2.5326
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     420.909     +3.302     2.0908
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    257.812     +2.111     2.5267
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     421.254     +3.301     2.0906
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    258.056     +2.122     2.5249
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     421.470     +3.300     2.0905
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    187.003     -1.963     3.1362
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     352.982     -1.844     3.2692
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    187.331     -1.946     3.1341
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     353.243     -1.826     3.2655
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    187.589     -1.958     3.1357
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     353.460     -1.826     3.2657
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    321.577     -0.639     3.0110
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     491.281     -0.318     2.9715
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    321.885     -0.621     3.0079
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     491.601     -0.312     2.9702
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    322.158     -0.622     3.0081
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     491.823     -0.313     2.9704
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    204.577     -0.838     3.0139
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     373.234     -0.947     3.0989
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    204.930     -0.833     3.0134
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     373.544     -0.939     3.0973
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    205.195     -0.839     3.0142
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     373.768     -0.941     3.0978
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    342.225     +0.420     2.8145
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     513.788     +0.784     2.6988
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    342.526     +0.439     2.8107
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     514.135     +0.786     2.6983
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    342.802     +0.442     2.8101
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     514.357     +0.785     2.6985
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    204.091     -0.208     2.9446
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     362.879     -0.128     2.9447
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    204.363     -0.204     2.9437
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     363.116     -0.121     2.9423
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    204.567     -0.207     2.9443
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     363.329     -0.122     2.9425
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    345.075     -0.040     2.9116
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     504.132     +0.093     2.8494
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    345.389     -0.046     2.9137
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     504.406     +0.092     2.8496
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    345.600     -0.047     2.9143
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     504.620     +0.091     2.8500
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    136.325     -1.107     4.0344
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     293.208     -0.466     3.9082
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    136.486     -1.086     4.0102
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     293.352     -0.454     3.8792
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    136.670     -1.086     4.0122
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     293.566     -0.455     3.8816
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    277.394     +0.073     2.7676
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     435.300     +0.034     2.8058
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    277.691     +0.061     2.7893
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     435.542     +0.035     2.8033
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    277.884     +0.060     2.7902
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     435.758     +0.034     2.8068
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    104.711     -0.380     2.4795
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     408.250     -0.172     2.6080
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    126.776     -0.381     2.5278
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     543.087     -0.157     2.6876
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    142.040     -0.475     2.6154
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     559.781     -0.163     2.7127
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    187.158     +3.657     1.3794
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     492.352     +1.493     1.3391
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    206.516     +3.495     1.3272
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     624.838     +1.083     1.3887
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    221.852     +3.352     1.3053
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     641.592     +1.043     1.3979
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    202.754     -3.317     2.7485
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     510.874     -1.612     2.7878
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    221.011     -2.510     2.6690
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     640.979     -1.106     2.7345
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    236.882     -2.409     2.6725
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     657.728     -1.088     2.7385
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    334.268     -0.603     2.3930
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     643.556     +0.653     2.1305
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    351.423     +0.083     2.2897
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     771.993     +0.555     2.1227
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    367.288     +0.405     2.2372
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     788.774     +0.532     2.1264
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    177.476     -1.073     2.4638
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     484.598     -0.754     2.6000
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    196.439     -0.490     2.3859
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     616.228     -0.497     2.5615
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    212.083     -0.525     2.3982
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     632.980     -0.497     2.5682
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    316.195     +1.622     2.0146
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     623.647     +1.568     1.8003
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    333.697     +2.121     1.9050
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     753.607     +1.245     1.8077
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    349.191     +2.328     1.8524
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     770.405     +1.204     1.8135
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    193.998     -1.417     2.5394
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     500.668     -0.801     2.6345
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    212.866     -0.813     2.4551
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     632.249     -0.539     2.5956
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    228.492     -0.812     2.4648
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     648.998     -0.537     2.6022
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    334.010     -0.041     2.3116
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     641.272     +0.188     2.2315
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    351.966     +0.384     2.2146
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     771.653     +0.189     2.2138
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    367.547     +0.485     2.1882
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     788.427     +0.174     2.2191
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    272.413     +0.394     2.2147
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     577.351     +0.227     2.1981
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    291.563     +0.662     2.1421
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     709.784     +0.181     2.1972
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    306.991     +0.638     2.1405
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     726.522     +0.168     2.2030
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    415.028     +0.389     2.1833
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     719.882     +0.364     2.1132
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    433.683     +0.601     2.1076
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     851.849     +0.282     2.1253
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    449.053     +0.628     2.0924
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     868.590     +0.269     2.1300
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    175.044     -0.190     2.5638
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     478.776     -0.120     2.7454
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    196.680     -0.255     2.7142
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     613.256     -0.126     2.9169
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    212.004     -0.328     2.8697
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     629.958     -0.132     2.9656
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    315.617     +0.308     1.6739
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     619.967     +0.118     1.8317
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    336.290     +0.259     1.7281
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     753.693     +0.060     2.0051
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    351.655     +0.218     1.7958
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     770.418     +0.049     2.0541
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    143.464     -0.097     5.1886
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     436.137     -0.034     5.1917
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    179.616     -0.047     5.1653
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     376.213     +0.019     5.0979
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    237.060     +3.631     3.8956
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     531.250     +1.600     3.9467
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    272.775     +3.269     3.8544
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     469.737     +1.949     3.8271
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    198.267     -1.015     5.3831
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     491.920     -0.467     5.4148
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    233.890     -0.678     5.3293
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     430.865     -0.351     5.3192
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    344.287     +1.805     4.6743
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     639.513     +1.386     4.5051
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    379.881     +1.740     4.6452
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     577.177     +1.201     4.6239
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    277.453     -1.755     5.4526
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     573.918     -0.971     5.4764
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    312.671     -1.304     5.4002
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     510.162     -0.820     5.4052
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    419.137     -0.386     5.2161
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     717.017     -0.163     5.1886
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    454.410     -0.199     5.1776
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     652.075     -0.138     5.1772
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    295.247     -0.829     5.2905
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     592.911     -0.503     5.3138
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    330.494     -0.514     5.2411
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     528.081     -0.332     5.2437
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    439.023     +0.515     5.0028
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     737.862     +0.423     4.9643
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    474.330     +0.617     4.9658
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     672.017     +0.455     4.9596
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    278.151     -0.348     5.2503
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     571.626     -0.209     5.2769
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    313.736     -0.157     5.1907
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     510.631     -0.076     5.1770
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    419.356     -0.163     5.2144
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     712.970     -0.131     5.2440
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    454.895     -0.038     5.1501
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     651.823     -0.008     5.1354
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    194.659     -0.631     6.0759
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     487.220     -0.237     6.0122
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    230.972     -0.563     6.1430
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     427.557     -0.271     6.0234
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    336.232     +0.040     5.0428
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     629.111     +0.018     5.0558
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    372.247     +0.056     4.9962
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     568.924     +0.070     4.8773
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    163.024     +0.241     4.4245
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     580.437     +0.062     4.4403
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    177.327     +0.140     4.4894
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     470.388     +0.064     4.4671
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    257.499     +2.897     3.5458
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     676.090     +1.033     3.6176
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    272.207     +3.650     3.2314
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     565.514     +1.791     3.2087
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    292.622     -2.484     5.0781
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     712.227     -1.014     5.0563
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    311.797     -2.534     5.1049
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     605.547     -1.322     5.1101
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    435.736     -0.280     4.6565
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     856.229     +0.083     4.5598
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    455.316     -0.040     4.6036
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     749.127     -0.018     4.6011
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    257.400     -0.521     4.7204
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     676.493     -0.313     4.7861
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    274.786     -0.434     4.7032
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     568.336     -0.212     4.7039
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    408.234     +1.217     4.2743
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     827.943     +0.763     4.1988
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    426.271     +1.532     4.1827
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     719.940     +0.919     4.1783
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    273.789     -0.864     4.8188
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     692.705     -0.421     4.8599
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    291.296     -0.788     4.8057
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     584.858     -0.396     4.8068
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    421.157     +0.035     4.5839
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     840.556     +0.084     4.5453
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    439.310     +0.174     4.5409
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     732.971     +0.105     4.5406
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    349.328     +0.585     4.3497
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     767.705     +0.225     4.3891
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    364.834     +0.943     4.1950
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     658.194     +0.539     4.1839
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    493.531     +0.531     4.2822
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     912.021     +0.269     4.3083
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    509.211     +0.880     4.0685
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     802.600     +0.577     4.0518
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    231.793     +0.001     4.5926
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     649.241     +0.004     4.5731
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    246.152     +0.002     4.5912
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     539.236     +0.014     4.5383
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    373.768     +0.232     4.0252
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     791.608     +0.092     4.1207
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    388.267     +0.363     3.6895
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     681.429     +0.221     3.6302
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    132.670     -0.564     4.9320
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     424.281     -0.137     4.8537
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    168.883     +0.064     4.6018
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     363.392     +0.095     4.5131
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    224.086     +3.299     3.6522
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     518.401     +1.442     3.6807
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    257.440     +4.230     3.2003
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     452.660     +2.518     3.1433
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    185.184     -1.890     5.0932
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     478.411     -0.727     5.0757
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    218.880     -0.260     4.7157
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     414.071     -0.094     4.6921
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    328.412     +0.946     4.4132
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     624.035     +1.026     4.1915
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    360.082     +2.486     3.9855
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     556.000     +1.682     3.9604
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    261.023     -2.816     5.1426
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     557.484     -1.398     5.1317
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    292.578     -0.621     4.7650
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     488.570     -0.383     4.7672
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    401.381     -1.304     4.9315
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     699.690     -0.622     4.8671
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    432.021     +0.389     4.5515
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     628.343     +0.272     4.5505
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    278.395     -1.787     4.9790
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     576.285     -0.894     4.9642
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    310.210     +0.176     4.6066
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     506.389     +0.105     4.6081
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    421.042     -0.315     4.7181
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     720.420     +0.028     4.6326
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    452.081     +1.203     4.3386
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     648.552     +0.855     4.3353
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    264.974     -0.853     4.9319
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     557.909     -0.393     4.9142
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    298.585     +0.235     4.5539
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     493.629     +0.189     4.5263
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    405.968     -0.467     4.8847
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     699.199     -0.267     4.8741
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    439.530     +0.267     4.4944
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     634.642     +0.226     4.4633
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    184.328     -0.940     5.9764
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     475.655     -0.286     5.6669
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    221.127     -0.593     5.6989
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     415.556     -0.249     5.4671
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    325.574     -0.073     4.7959
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     617.776     -0.019     4.7186
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    361.492     +0.074     4.4728
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     556.174     +0.106     4.2697
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    150.860     +0.270     4.0887
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     568.809     +0.071     4.0946
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    175.324     -0.246     4.4584
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     461.411     -0.030     4.3339
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    239.138     +4.211     2.8516
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     659.182     +1.418     2.9646
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    269.817     +2.632     3.2922
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     556.942     +1.337     3.2527
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    270.176     -1.061     4.4651
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     691.701     -0.409     4.4512
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    308.331     -4.246     5.1399
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     596.444     -2.221     5.1397
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    409.861     +1.405     3.9864
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     832.476     +1.113     3.8314
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    451.480     -1.770     4.6787
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     740.283     -1.082     4.6763
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    237.170     +0.819     4.1004
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     658.256     +0.048     4.2486
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    272.175     -1.876     4.7515
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     559.688     -0.900     4.7398
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    384.084     +2.931     3.5554
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     805.846     +1.669     3.4546
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    423.303     -0.015     4.2801
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     711.650     -0.003     4.2773
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    253.522     +0.393     4.1827
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     674.227     -0.024     4.2905
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    288.687     -2.152     4.8597
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     576.230     -1.069     4.8480
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    398.682     +1.259     3.9181
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     820.013     +0.711     3.8816
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    436.313     -1.075     4.6112
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     724.387     -0.649     4.6086
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    329.623     +1.724     3.5893
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     749.294     +0.698     3.6510
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    362.630     +0.034     4.2615
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     649.781     +0.052     4.2366
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    473.076     +1.452     3.4663
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     892.879     +0.746     3.5121
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    506.962     +0.185     4.1647
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     794.312     +0.150     4.1353
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    219.528     -0.054     4.3718
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     637.531     +0.005     4.2502
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    244.235     -0.174     4.5961
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     530.333     -0.009     4.3127
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    359.997     +0.331     3.4894
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     778.811     +0.126     3.6318
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    386.154     +0.253     3.6440
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     672.516     +0.202     3.4028
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    178.344     -0.598     3.1210
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     377.939     -0.210     3.0186
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    176.909     -0.777     3.2421
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     377.733     -0.207     3.0166
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    258.988     +3.582     1.5381
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     458.647     +2.073     1.5141
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    257.230     +3.353     1.6126
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     458.193     +2.017     1.5384
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    219.351     -0.957     2.9856
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     419.119     -0.472     2.9705
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    217.745     -1.189     3.0500
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     418.865     -0.527     3.0013
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    348.791     +2.709     2.1521
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     548.593     +1.773     2.1367
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    347.435     +2.333     2.2305
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     548.698     +1.606     2.1908
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    280.971     -1.650     3.0092
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     481.046     -1.002     3.0205
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    279.465     -1.976     3.0692
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     481.069     -1.154     3.0701
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    415.038     -0.337     2.7968
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     615.164     -0.242     2.8013
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    413.604     -0.629     2.8621
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     615.352     -0.402     2.8541
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    298.811     -0.668     2.8523
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     498.917     -0.429     2.8614
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    297.290     -1.011     2.9197
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     498.969     -0.593     2.9152
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    436.006     +0.628     2.5767
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     636.154     +0.427     2.5782
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    434.596     +0.319     2.6447
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     636.390     +0.260     2.6317
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    298.144     -0.247     2.8040
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     497.905     -0.123     2.7900
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    296.577     -0.405     2.8570
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     497.682     -0.166     2.8144
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    438.749     -0.004     2.7236
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     638.506     +0.018     2.7094
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    437.145     -0.120     2.7787
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     638.253     -0.020     2.7357
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    232.793     -0.886     4.3493
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     432.350     -0.405     4.1031
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    231.400     -1.042     4.6428
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     432.183     -0.411     4.1339
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    373.095     -0.154     3.0862
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     572.689     -0.049     2.9009
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    371.426     -0.235     3.2773
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     572.263     -0.042     2.8763
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    223.203     -0.978     3.2865
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     405.628     -0.392     3.0064
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    222.843     -0.727     3.0130
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     394.924     -0.348     2.8998
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    301.511     +2.117     1.3884
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     484.019     +1.444     1.3185
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    301.267     +2.420     1.2846
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     473.391     +1.585     1.2603
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    316.898     -2.392     2.7464
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     500.254     -1.552     2.7515
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    316.642     -2.082     2.6794
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     489.493     -1.449     2.7079
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    446.799     +0.171     2.2270
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     630.350     +0.217     2.2012
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    446.058     +0.595     2.1449
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     619.001     +0.430     2.1452
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    292.341     -0.984     2.5094
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     475.344     -0.585     2.5005
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    292.198     -0.719     2.4415
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     464.763     -0.502     2.4614
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    428.652     +1.700     1.8605
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     611.800     +1.295     1.8301
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    428.069     +2.070     1.7762
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     600.709     +1.489     1.7747
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    308.730     -1.166     2.5779
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     491.702     -0.706     2.5658
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    308.592     -0.916     2.5086
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     481.137     -0.631     2.5272
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    447.225     +0.102     2.2313
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     630.318     +0.120     2.2126
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    446.833     +0.375     2.1543
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     619.434     +0.252     2.1622
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    386.658     +0.210     2.1925
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     569.296     +0.223     2.1547
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    386.560     +0.395     2.1333
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     558.807     +0.289     2.1261
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    528.542     +0.308     2.1380
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     711.189     +0.296     2.1024
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    528.315     +0.480     2.0704
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     700.564     +0.374     2.0640
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    293.114     -0.775     4.1365
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     475.538     -0.351     3.6403
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    292.861     -0.580     3.6500
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     464.934     -0.311     3.4417
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    432.343     -0.161     2.7232
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     614.737     -0.008     2.2935
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    432.206     -0.010     2.2901
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     604.247     +0.041     2.0960
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    177.822     -0.594     3.1179
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     377.362     -0.210     3.0194
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    177.076     -0.771     3.2395
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     377.885     -0.206     3.0158
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    258.464     +3.608     1.5337
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     458.068     +2.086     1.5101
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    257.324     +3.344     1.6141
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     458.272     +2.012     1.5398
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    218.827     -0.962     2.9856
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     418.539     -0.476     2.9716
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    217.835     -1.177     3.0470
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     418.939     -0.524     2.9992
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    348.368     +2.712     2.1522
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     548.119     +1.775     2.1369
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    347.487     +2.334     2.2300
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     548.736     +1.607     2.1902
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    280.527     -1.666     3.0108
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     480.552     -1.012     3.0225
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    279.515     -1.966     3.0676
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     481.105     -1.149     3.0687
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    414.644     -0.348     2.7987
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     614.727     -0.250     2.8037
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    413.643     -0.624     2.8608
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     615.377     -0.398     2.8529
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    298.390     -0.680     2.8542
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     498.449     -0.438     2.8637
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    297.335     -1.004     2.9182
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     499.001     -0.590     2.9138
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    435.629     +0.621     2.5783
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     635.731     +0.421     2.5800
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    434.633     +0.323     2.6437
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     636.414     +0.262     2.6308
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    297.619     -0.253     2.8054
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     497.320     -0.127     2.7920
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    296.676     -0.398     2.8544
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     497.768     -0.164     2.8129
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    438.229     -0.006     2.7241
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     637.930     +0.015     2.7109
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    437.239     -0.116     2.7765
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     638.331     -0.019     2.7344
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    232.265     -0.880     4.3392
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     431.763     -0.404     4.0988
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    231.565     -1.036     4.6365
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     432.332     -0.409     4.1313
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    372.535     -0.151     3.0790
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     572.076     -0.050     2.9034
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    371.557     -0.235     3.2769
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     572.378     -0.044     2.8827
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    223.120     -0.980     3.2873
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     405.538     -0.392     3.0056
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    223.076     -0.729     3.0150
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     395.223     -0.349     2.9012
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    301.487     +2.118     1.3885
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     483.988     +1.448     1.3172
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    301.551     +2.411     1.2874
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     473.740     +1.578     1.2636
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    316.901     -2.395     2.7476
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     500.248     -1.550     2.7517
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    316.884     -2.075     2.6793
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     489.793     -1.444     2.7078
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    446.808     +0.171     2.2276
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     630.350     +0.219     2.2013
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    446.272     +0.597     2.1450
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     619.271     +0.432     2.1454
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    292.330     -0.988     2.5108
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     475.326     -0.584     2.5007
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    292.465     -0.718     2.4421
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     465.092     -0.501     2.4620
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    428.652     +1.701     1.8611
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     611.792     +1.297     1.8300
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    428.311     +2.068     1.7770
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     601.010     +1.487     1.7756
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    308.721     -1.170     2.5794
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     491.685     -0.705     2.5661
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    308.862     -0.915     2.5094
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     481.466     -0.630     2.5278
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    447.224     +0.101     2.2321
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     630.309     +0.122     2.2126
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    447.080     +0.375     2.1548
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     619.740     +0.252     2.1627
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    386.639     +0.210     2.1934
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     569.270     +0.224     2.1547
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    386.846     +0.391     2.1350
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     559.152     +0.287     2.1276
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    528.527     +0.309     2.1386
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     711.167     +0.299     2.1020
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    528.596     +0.477     2.0723
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     700.906     +0.372     2.0660
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    293.054     -0.779     4.1433
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     475.472     -0.352     3.6423
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    293.127     -0.585     3.6616
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     465.266     -0.314     3.4525
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    432.306     -0.162     2.7267
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     614.693     -0.007     2.2893
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    432.492     -0.012     2.2940
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     604.600     +0.040     2.1014
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    190.144     -0.184     5.2693
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     389.593     -0.014     5.1409
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    283.350     +0.042     5.0668
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     455.415     +0.087     4.9503
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    283.604     +3.107     3.8671
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     483.132     +1.886     3.8297
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    376.177     +2.775     3.6400
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     548.228     +1.960     3.5996
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    245.868     -1.244     5.5025
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     445.441     -0.639     5.4753
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    337.325     -0.096     5.1580
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     509.358     -0.001     5.1180
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    392.650     +1.303     4.7458
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     592.287     +0.937     4.7154
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    482.089     +1.841     4.4661
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     654.139     +1.404     4.4432
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    327.149     -2.340     5.6216
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     527.018     -1.440     5.6152
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    413.797     -0.132     5.1540
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     585.842     -0.040     5.1330
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    469.429     -0.985     5.3656
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     669.363     -0.666     5.3560
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    554.579     +0.596     4.9375
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     726.624     +0.499     4.9202
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    345.404     -1.586     5.4760
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     545.314     -0.984     5.4672
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    431.595     +0.400     5.0023
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     603.634     +0.340     4.9809
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    489.652     -0.175     5.1646
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     689.601     -0.090     5.1516
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    574.574     +1.207     4.7296
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     746.610     +0.973     4.7113
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    325.717     -0.620     5.3702
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     525.266     -0.340     5.3411
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    416.994     +0.205     5.0112
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     589.022     +0.200     4.9709
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    467.020     -0.384     5.3418
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     666.573     -0.234     5.3125
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    558.235     +0.212     4.9703
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     730.258     +0.207     4.9293
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    241.468     -0.639     6.3446
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     440.909     -0.282     6.0769
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    335.063     -0.463     6.3219
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     507.121     -0.250     6.0787
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    383.059     -0.060     5.2629
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     582.518     +0.012     5.0740
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    476.618     +0.047     4.9748
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     648.668     +0.081     4.7858
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    235.876     -0.132     4.6425
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     407.836     -0.001     4.5097
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    235.721     +0.264     4.2431
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     435.293     +0.204     4.1307
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    329.531     +2.129     3.5198
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     501.571     +1.451     3.4832
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    329.489     +2.942     3.1604
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     529.030     +1.889     3.1187
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    366.622     -2.718     5.1626
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     539.059     -1.831     5.1522
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    363.681     -1.283     4.8175
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     563.261     -0.781     4.7998
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    509.952     -0.734     4.6954
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     682.488     -0.484     4.6727
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    505.754     +0.401     4.4044
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     705.303     +0.331     4.3891
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    330.609     -0.982     4.8085
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     502.782     -0.616     4.7929
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    329.401     +0.211     4.4419
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     528.953     +0.187     4.4145
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    481.309     +0.741     4.2794
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     653.535     +0.627     4.2466
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    479.502     +1.529     4.0348
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     679.025     +1.127     4.0139
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    347.071     -1.245     4.9119
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     519.233     -0.800     4.8936
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    345.897     -0.124     4.5478
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     545.441     -0.024     4.5194
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    494.259     -0.296     4.6113
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     666.471     -0.163     4.5844
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    492.845     +0.451     4.3475
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     692.364     +0.368     4.3240
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    421.693     +0.277     4.3668
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     593.722     +0.242     4.3345
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    421.100     +1.009     4.0058
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     620.621     +0.736     3.9681
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    565.944     +0.303     4.3038
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     737.977     +0.272     4.2697
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    565.397     +0.882     3.9121
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     764.924     +0.694     3.8744
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    304.784     -0.253     5.1004
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     476.762     -0.100     4.8737
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    304.836     +0.056     4.3796
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     504.377     +0.092     4.1579
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    446.687     +0.024     4.4372
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     618.643     +0.070     4.2212
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    446.880     +0.321     3.5776
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     646.408     +0.269     3.3778
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    123.028     +0.028     8.1943
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     152.303     -0.397     8.4615
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    227.458     +4.112     6.4397
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     256.793     +3.509     6.5112
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    196.050     -0.765     8.4165
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     226.296     -1.253     8.5986
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    355.860     +1.918     7.5771
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     386.632     +1.447     7.6934
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    297.528     -1.116     8.4298
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     329.895     -1.883     8.6192
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    445.048     +0.324     8.1222
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     477.840     -0.331     8.3028
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    315.437     -0.151     8.2402
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     347.977     -0.972     8.4310
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    464.344     +0.895     7.9323
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     497.245     +0.248     8.1275
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    276.848     -0.192     8.2732
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     307.042     -0.606     8.4339
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    418.214     -0.087     8.2565
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     448.414     -0.372     8.4262
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    170.420     -0.607     9.1108
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     199.605     -0.783     9.5761
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    312.895     +0.185     7.7379
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     342.047     +0.025     8.1384
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    126.235     +0.679     6.9180
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     154.720     -0.100     7.4340
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    230.105     +4.360     5.2978
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     258.588     +3.606     5.4466
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    295.788     -2.106     7.7672
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     326.922     -2.729     7.9403
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    447.599     +0.228     7.2909
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     479.127     -0.302     7.4454
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    248.069     -0.438     7.4588
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     277.991     -1.069     7.6361
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    408.736     +1.814     6.7896
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     438.976     +1.325     6.9145
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    264.484     -0.857     7.5715
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     294.417     -1.408     7.7476
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    418.293     +0.487     7.1902
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     448.486     +0.056     7.3348
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    330.443     +1.543     6.7272
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     359.395     +1.096     6.8726
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    475.768     +1.094     6.7413
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     504.735     +0.820     6.8692
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    192.886     +0.344     6.7405
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     221.298     -0.129     7.6194
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    335.615     +0.580     5.8074
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     364.003     +0.290     6.4657
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
