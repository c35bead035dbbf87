.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at tt_25C_1p20V
====================================

Each input pin's rise_capacitance and fall_capacitance is the one load, between the drivers' least table load and their least max_capacitance, that minimises the sum of squared relative differences between the library's two-stage arrival and ngspice's over the fit set of tests/cases/receivers.toml. The arrival runs from the driver's input threshold crossing to the receiver's output threshold crossing, and the tables predict it as the driver's delay at its slew and the pin load plus the receiver's delay at the driver's slew there and its own load. The threshold value is the mean lumped load that gives the driver the same output threshold time as the real receiver, and the swing value the mean charge over swing of the pin's arc runs. Each error is the mean and the worst relative arrival difference over the fit set at that value. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the threshold value.

Runs: 1505 ngspice runs. The start of the command that wrote this file made 0 of them and read 1505 from the records of earlier starts and commands, in 32 s wall.

Made from:

- library sha256 4b4e1e85027a72288385f002dac989d717a47c33202e7036a13a354763965197
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Pin values
-------------

==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
cell            pin  edge  count  fit_fF   threshold_fF  swing_fF  fit_mean%  fit_worst%  thr_mean%  thr_worst%  swing_mean%  swing_worst%  charge_lo  charge_hi
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========
sg13g2_inv_4    A    rise  24     10.9031  9.4582        12.6588   +0.078     +5.242      -3.824     -7.354      +4.675       +9.728        0.9855     0.9993
sg13g2_inv_4    A    fall  24     10.1450  9.1334        12.6588   +0.240     +5.243      -2.354     -5.988      +6.386       +11.237       0.9746     0.9999
sg13g2_nand3_1  A    rise  24     2.8002   2.6891        3.7482    +0.013     +3.330      -0.290     -3.296      +2.439       +7.360        0.9913     0.9998
sg13g2_nand3_1  A    fall  24     2.6808   2.6023        3.7485    +0.277     +3.642      -0.010     -4.129      +3.974       +7.758        0.9574     1.0007
sg13g2_nand3_1  B    rise  24     2.9783   2.6495        3.6928    +0.011     +2.420      -0.832     -3.915      +1.700       +5.226        0.9878     0.9997
sg13g2_nand3_1  B    fall  24     2.6368   2.6228        3.6445    +0.257     -3.712      +0.207     -3.819      +3.709       +7.793        0.9624     1.0005
sg13g2_nand3_1  C    rise  24     3.1138   2.6852        3.6838    +0.010     +1.916      -1.034     -3.974      +1.303       +4.159        0.9826     0.9996
sg13g2_nand3_1  C    fall  24     2.6072   2.6468        3.6288    +0.247     -3.857      +0.387     +3.718      +3.721       +8.032        0.9737     1.0005
sg13g2_a21oi_1  A1   rise  24     2.8438   2.6981        3.6263    +0.029     +3.659      -0.429     -3.929      +2.340       +7.088        0.9901     1.0000
sg13g2_a21oi_1  A1   fall  24     2.7789   2.6027        3.6729    +0.110     -2.282      -0.349     -3.340      +2.308       +5.664        0.9618     1.0005
sg13g2_a21oi_1  A2   rise  24     3.1333   2.6731        3.5711    +0.044     +2.551      -1.306     -5.049      +1.246       +4.342        0.9815     0.9994
sg13g2_a21oi_1  A2   fall  24     2.7713   2.6193        3.5688    +0.103     -2.248      -0.281     -3.124      +2.010       +5.227        0.9690     1.0004
sg13g2_a21oi_1  B1   rise  72     3.0611   2.6727        3.7479    +0.125     +4.255      -1.429     -5.852      +2.674       +7.096        0.9735     1.0002
sg13g2_a21oi_1  B1   fall  72     2.5148   2.5933        3.7485    +0.191     -3.733      +0.420     +3.643      +3.630       +8.630        0.9777     1.0004
sg13g2_xnor2_1  A    rise  48     5.5351   4.8612        5.8030    +0.086     +3.151      -1.477     -4.997      +0.694       +3.928        0.9840     0.9993
sg13g2_xnor2_1  A    fall  48     5.1063   4.7938        5.7829    +0.168     +3.102      -0.476     -3.224      +1.528       +4.832        0.9731     1.0001
sg13g2_xnor2_1  B    rise  48     4.9375   4.3768        5.0597    +0.077     +3.836      -1.291     -5.869      +0.374       +4.251        0.9812     0.9993
sg13g2_xnor2_1  B    fall  48     4.6723   4.4757        5.0062    +0.147     +4.537      -0.273     -4.537      +0.861       +5.639        0.9709     1.0003
sg13g2_mux2_1   A0   rise  48     2.8527   2.3870        3.5231    -0.002     +3.177      -1.300     -4.874      +1.754       +5.614        0.9720     0.9976
sg13g2_mux2_1   A0   fall  48     2.4292   2.3886        3.5234    +0.021     +2.609      -0.081     -2.653      +2.684       +6.894        0.9679     0.9992
sg13g2_mux2_1   A1   rise  48     2.8527   2.3873        3.5232    -0.002     +3.188      -1.299     -4.855      +1.755       +5.616        0.9718     0.9976
sg13g2_mux2_1   A1   fall  48     2.4298   2.3882        3.5235    +0.021     +2.602      -0.084     -2.663      +2.681       +6.889        0.9680     0.9992
sg13g2_mux2_1   S    rise  48     5.4930   4.4750        5.7908    +0.096     +2.630      -1.961     -6.500      +0.683       +3.350        0.9841     0.9986
sg13g2_mux2_1   S    fall  48     5.0068   4.4241        5.7877    +0.131     +2.314      -0.994     -4.237      +1.608       +3.962        0.9730     1.0000
sg13g2_buf_8    A    rise  24     8.7681   7.1801        9.6885    +0.091     +4.265      -4.062     -8.360      +2.458       +7.036        0.9878     0.9990
sg13g2_buf_8    A    fall  24     7.9676   6.9464        9.6878    +0.270     +3.852      -2.334     -6.794      +4.390       +8.397        0.9742     0.9997
==============  ===  ====  =====  =======  ============  ========  =========  ==========  =========  ==========  ===========  ============  =========  =========

2. Samples
----------

Each sample's residual at the fitted value, and its own root, the pin load at which the tables meet its ngspice arrival (none where there is none between the interval's ends).

==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
cell            pin  state       edge  driver          slew_ns  load_pF  ngspice_ps  residual%  root_fF
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.005    52.587      +2.038     10.1883
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.05     0.05     80.738      +1.775     10.0531
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.005    109.629     +1.008     10.5977
sg13g2_inv_4    A    A           rise  sg13g2_inv_4    0.4      0.05     142.688     +5.242     9.0803
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.005    99.732      -0.744     11.0996
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.05     0.05     136.920     -0.856     11.1582
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.005    204.658     -1.373     11.3388
sg13g2_inv_4    A    A           rise  sg13g2_nand3_1  0.4      0.05     248.819     +1.535     10.3732
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.005    158.754     -0.867     11.0961
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.05     0.05     206.405     -1.102     11.1626
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.005    252.577     -1.130     11.2347
sg13g2_inv_4    A    A           rise  sg13g2_a21oi_1  0.4      0.05     303.942     +0.017     10.8980
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.005    169.819     -0.897     11.1250
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.05     0.05     218.636     -0.432     11.0161
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.005    266.995     -1.008     11.2239
sg13g2_inv_4    A    A           rise  sg13g2_xnor2_1  0.4      0.05     318.953     +0.574     10.7157
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.005    152.154     -0.310     11.0315
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.05     0.05     187.961     -0.408     11.0730
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.005    246.192     -0.271     11.0852
sg13g2_inv_4    A    A           rise  sg13g2_mux2_1   0.4      0.05     282.172     -0.008     10.9082
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.005    83.671      -0.791     11.9650
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.05     0.05     110.880     -0.686     11.9755
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.005    174.236     -0.083     11.0901
sg13g2_inv_4    A    A           rise  sg13g2_buf_8    0.4      0.05     202.762     +0.639     9.3917
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.005    49.334      +2.228     9.2807
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.05     0.05     82.335      +2.172     8.8716
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.005    110.520     +0.314     10.0428
sg13g2_inv_4    A    A           fall  sg13g2_inv_4    0.4      0.05     147.133     +5.243     8.1151
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.005    152.175     -1.208     10.4008
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.05     0.05     206.412     -1.215     10.4274
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.005    264.317     -2.117     10.7549
sg13g2_inv_4    A    A           fall  sg13g2_nand3_1  0.4      0.05     322.961     +0.214     10.0798
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.005    128.303     -1.088     10.4224
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.05     0.05     174.519     -0.153     10.1881
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.005    244.182     -1.660     10.7076
sg13g2_inv_4    A    A           fall  sg13g2_a21oi_1  0.4      0.05     295.567     +1.517     9.6018
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.005    135.846     -1.207     10.4735
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.05     0.05     182.427     -0.523     10.2997
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.005    240.635     -0.969     10.4913
sg13g2_inv_4    A    A           fall  sg13g2_xnor2_1  0.4      0.05     291.325     +0.999     9.7761
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.005    176.918     +0.002     10.1441
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.05     0.05     215.359     +1.526     9.4742
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.005    274.345     -0.289     10.3117
sg13g2_inv_4    A    A           fall  sg13g2_mux2_1   0.4      0.05     313.538     +1.304     9.3686
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.005    91.786      -0.406     10.7707
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.05     0.05     124.702     +0.089     9.9777
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.005    180.476     -0.093     10.3778
sg13g2_inv_4    A    A           fall  sg13g2_buf_8    0.4      0.05     213.951     +1.077     7.2280
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.005    92.675      +0.341     2.6271
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.05     0.05     361.544     +0.040     2.7225
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.005    129.318     +3.330     1.9608
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_inv_4    0.4      0.05     400.073     +1.106     1.9628
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.005    119.389     -1.023     3.0315
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.05     0.05     389.191     -0.374     3.0675
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.005    193.373     +2.167     2.4662
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_nand3_1  0.4      0.05     463.797     +1.665     2.2173
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.005    155.426     -2.636     3.2506
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.05     0.05     426.328     -1.089     3.2879
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.005    230.579     -0.600     2.8957
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_a21oi_1  0.4      0.05     502.919     -0.070     2.8229
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.005    167.278     -1.524     3.0780
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.05     0.05     439.289     -0.799     3.1671
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.005    248.553     +0.693     2.6686
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_xnor2_1  0.4      0.05     521.528     +0.667     2.5521
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.005    170.598     -0.541     2.9753
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.05     0.05     440.108     -0.265     3.0137
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.005    262.884     +0.064     2.7722
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_mux2_1   0.4      0.05     532.763     +0.008     2.7935
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.005    130.774     -0.891     4.2887
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.05     0.05     399.193     -0.256     4.0701
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.005    218.334     +0.224     2.3638
sg13g2_nand3_1  A    A_B1_C1     rise  sg13g2_buf_8    0.4      0.05     487.764     +0.081     2.4564
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.005    58.284      +1.281     2.2381
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.05     0.05     183.079     +0.321     2.3428
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.005    104.141     +2.873     2.0528
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_inv_4    0.4      0.05     230.045     +2.757     1.4827
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.005    123.084     -3.515     3.1337
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.05     0.05     253.402     -1.985     3.1458
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.005    211.781     -0.758     2.7835
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_nand3_1  0.4      0.05     345.052     +1.938     2.3108
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.005    110.363     -1.491     2.9144
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.05     0.05     238.394     -0.777     2.9148
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.005    203.996     +1.332     2.4617
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_a21oi_1  0.4      0.05     333.458     +3.642     1.8344
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.005    118.776     -1.999     3.0278
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.05     0.05     246.543     -1.035     3.0089
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.005    207.957     +0.403     2.6024
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_xnor2_1  0.4      0.05     337.917     +1.577     2.2468
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.005    163.659     +0.052     2.6686
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.05     0.05     289.192     +0.401     2.5276
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.005    258.528     -0.004     2.6822
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_mux2_1   0.4      0.05     384.184     +0.832     2.3135
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.005    105.650     -0.335     3.1061
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.05     0.05     230.370     -0.152     3.0902
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.005    193.231     +0.773     1.3714
sg13g2_nand3_1  A    A_B1_C1     fall  sg13g2_buf_8    0.4      0.05     318.688     +0.509     1.2943
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.005    103.167     +0.473     2.7153
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.05     0.05     371.461     +0.100     2.7834
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.005    141.461     +2.420     2.3057
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_inv_4    0.4      0.05     411.415     +0.829     2.3240
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.005    130.723     -0.711     3.1680
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.05     0.05     399.775     -0.277     3.1981
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.005    206.069     +1.729     2.6925
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_nand3_1  0.4      0.05     476.464     +1.168     2.5498
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.005    166.982     -2.119     3.3769
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.05     0.05     437.014     -0.918     3.4129
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.005    242.627     -0.392     3.0496
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_a21oi_1  0.4      0.05     514.283     -0.119     3.0192
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.005    178.921     -1.263     3.2319
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.05     0.05     449.801     -0.669     3.3032
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.005    260.590     +0.670     2.8438
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_xnor2_1  0.4      0.05     532.671     +0.503     2.7824
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.005    181.964     -0.381     3.1072
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.05     0.05     450.788     -0.196     3.1384
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.005    274.683     +0.026     2.9661
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_mux2_1   0.4      0.05     543.868     -0.017     2.9931
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.005    140.955     -0.670     4.1661
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.05     0.05     408.925     -0.208     4.0245
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.005    229.233     +0.204     2.5649
sg13g2_nand3_1  B    B_A1_C1     rise  sg13g2_buf_8    0.4      0.05     497.994     +0.074     2.6595
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.005    62.502      +1.041     2.2549
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.05     0.05     187.574     +0.282     2.3320
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.005    108.441     +3.304     1.8949
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_inv_4    0.4      0.05     234.521     +2.600     1.4859
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.005    128.248     -3.712     3.1239
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.05     0.05     257.798     -2.112     3.1396
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.005    217.375     -0.532     2.7094
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_nand3_1  0.4      0.05     349.529     +1.714     2.3058
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.005    115.033     -1.531     2.8819
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.05     0.05     242.814     -0.893     2.9104
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.005    208.939     +1.740     2.3492
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_a21oi_1  0.4      0.05     337.968     +3.417     1.8334
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.005    123.439     -2.035     2.9956
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.05     0.05     250.924     -1.124     2.9995
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.005    213.076     +0.524     2.5341
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_xnor2_1  0.4      0.05     342.387     +1.404     2.2460
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.005    167.936     +0.101     2.6128
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.05     0.05     293.608     +0.294     2.5229
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.005    262.801     +0.149     2.5892
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_mux2_1   0.4      0.05     388.611     +0.731     2.3102
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.005    109.866     -0.349     3.0936
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.05     0.05     234.859     -0.157     3.0686
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.005    197.538     +0.827     1.2280
sg13g2_nand3_1  B    B_A1_C1     fall  sg13g2_buf_8    0.4      0.05     323.129     +0.491     1.2818
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.005    108.029     +0.411     2.8764
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.05     0.05     376.313     +0.091     2.9340
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.005    147.157     +1.916     2.5563
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_inv_4    0.4      0.05     416.913     +0.638     2.5970
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.005    136.035     -0.651     3.3041
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.05     0.05     405.041     -0.257     3.3322
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.005    211.658     +1.542     2.8354
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_nand3_1  0.4      0.05     481.837     +0.900     2.7578
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.005    172.147     -1.742     3.4562
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.05     0.05     441.956     -0.783     3.4979
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.005    247.592     -0.130     3.1409
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_a21oi_1  0.4      0.05     518.623     -0.066     3.1417
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.005    184.000     -0.969     3.3168
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.05     0.05     454.406     -0.537     3.3838
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.005    265.555     +0.754     2.9456
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_xnor2_1  0.4      0.05     536.838     +0.445     2.9220
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.005    187.405     -0.377     3.2441
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.05     0.05     456.211     -0.188     3.2679
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.005    280.292     -0.032     3.1290
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_mux2_1   0.4      0.05     549.453     -0.054     3.1637
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.005    145.618     -0.665     4.3232
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.05     0.05     413.568     -0.205     4.1508
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.005    234.203     +0.151     2.8032
sg13g2_nand3_1  C    C_A1_B1     rise  sg13g2_buf_8    0.4      0.05     502.942     +0.056     2.8723
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.005    65.015      +0.879     2.2743
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.05     0.05     191.339     +0.259     2.3214
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.005    111.121     +3.544     1.8007
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_inv_4    0.4      0.05     238.252     +2.493     1.4867
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.005    131.483     -3.857     3.1172
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.05     0.05     261.424     -2.167     3.1297
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.005    220.989     -0.361     2.6566
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_nand3_1  0.4      0.05     353.262     +1.574     2.3005
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.005    117.909     -1.577     2.8621
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.05     0.05     246.463     -0.944     2.9010
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.005    212.106     +2.022     2.2728
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_a21oi_1  0.4      0.05     341.714     +3.273     1.8303
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.005    126.291     -2.068     2.9741
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.05     0.05     254.575     -1.170     2.9902
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.005    216.348     +0.601     2.4893
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_xnor2_1  0.4      0.05     346.090     +1.300     2.2421
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.005    170.516     +0.127     2.5769
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.05     0.05     297.266     +0.235     2.5149
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.005    265.424     +0.245     2.5289
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_mux2_1   0.4      0.05     392.273     +0.675     2.3029
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.005    112.349     -0.343     3.0642
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.05     0.05     238.612     -0.156     3.0426
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.005    200.140     +0.850     1.1539
sg13g2_nand3_1  C    C_A1_B1     fall  sg13g2_buf_8    0.4      0.05     326.830     +0.482     1.2639
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.005    80.631      +0.365     2.6907
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.05     0.05     266.332     +0.076     2.7396
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.005    119.638     +3.659     2.0088
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_inv_4    0.4      0.05     306.890     +1.607     1.9383
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.005    108.817     -1.118     3.0697
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.05     0.05     295.090     -0.487     3.1001
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.005    185.079     +2.323     2.5048
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_nand3_1  0.4      0.05     372.687     +2.321     2.2084
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.005    145.865     -2.975     3.3059
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.05     0.05     333.613     -1.487     3.3414
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.005    222.376     -0.627     2.9387
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_a21oi_1  0.4      0.05     412.432     -0.061     2.8595
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.005    158.188     -1.738     3.1345
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.05     0.05     347.247     -1.079     3.2180
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.005    240.425     +0.767     2.7049
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_xnor2_1  0.4      0.05     431.327     +0.917     2.5714
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.005    159.636     -0.567     3.0054
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.05     0.05     345.743     -0.348     3.0558
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.005    252.528     +0.049     2.8236
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_mux2_1   0.4      0.05     438.869     +0.019     2.8306
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.005    118.384     -0.950     4.2111
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.05     0.05     303.828     -0.332     4.0582
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.005    207.279     +0.252     2.3946
sg13g2_a21oi_1  A1   A1_A21_B10  rise  sg13g2_buf_8    0.4      0.05     393.216     +0.106     2.4885
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.005    93.790      +0.824     2.3048
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.05     0.05     353.033     +0.204     2.3469
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.005    138.345     +2.164     2.1420
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_inv_4    0.4      0.05     399.076     +0.804     2.1129
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.005    156.951     -2.282     3.1636
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.05     0.05     418.471     -0.963     3.1964
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.005    245.174     -0.126     2.7987
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_nand3_1  0.4      0.05     508.013     +0.352     2.6699
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.005    144.490     -0.780     2.9421
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.05     0.05     405.537     -0.400     3.0056
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.005    237.363     +1.575     2.4773
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_a21oi_1  0.4      0.05     499.176     +1.194     2.3219
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.005    152.934     -1.223     3.0599
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.05     0.05     413.807     -0.545     3.1071
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.005    241.402     +0.677     2.6258
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_xnor2_1  0.4      0.05     503.139     +0.486     2.5606
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.005    198.316     +0.132     2.7408
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.05     0.05     458.699     +0.017     2.7680
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.005    292.735     +0.130     2.7319
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_mux2_1   0.4      0.05     553.431     +0.094     2.7156
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.005    141.077     -0.298     3.3004
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.05     0.05     400.241     -0.084     3.1850
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.005    228.099     +0.490     1.7426
sg13g2_a21oi_1  A1   A1_A21_B10  fall  sg13g2_buf_8    0.4      0.05     488.096     +0.201     1.8720
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.005    85.887      +0.529     2.8970
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.05     0.05     271.369     +0.158     2.9120
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.005    126.460     +2.551     2.5094
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_inv_4    0.4      0.05     313.048     +1.150     2.4552
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.005    114.805     -0.806     3.3257
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.05     0.05     300.656     -0.324     3.3281
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.005    192.596     +1.868     2.8293
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_nand3_1  0.4      0.05     379.888     +1.628     2.6470
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.005    152.013     -2.238     3.5077
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.05     0.05     338.986     -1.119     3.5337
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.005    229.086     -0.294     3.1883
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_a21oi_1  0.4      0.05     417.950     -0.025     3.1412
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.005    164.347     -1.304     3.3685
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.05     0.05     352.153     -0.779     3.4220
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.005    247.123     +0.823     2.9643
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_xnor2_1  0.4      0.05     436.482     +0.761     2.8817
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.005    165.890     -0.416     3.2566
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.05     0.05     351.639     -0.239     3.2822
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.005    259.171     -0.032     3.1470
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_mux2_1   0.4      0.05     445.112     -0.014     3.1435
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.005    123.305     -0.766     4.2826
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.05     0.05     308.647     -0.281     4.1815
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.005    212.639     +0.162     2.8367
sg13g2_a21oi_1  A2   A2_A11_B10  rise  sg13g2_buf_8    0.4      0.05     398.301     +0.071     2.8896
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.005    102.355     +0.747     2.3084
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.05     0.05     361.789     +0.217     2.3013
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.005    147.777     +2.002     2.1489
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_inv_4    0.4      0.05     408.101     +0.751     2.1364
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.005    166.532     -2.248     3.1663
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.05     0.05     427.269     -0.928     3.1800
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.005    255.404     -0.034     2.7768
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_nand3_1  0.4      0.05     517.344     +0.303     2.6762
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.005    153.821     -0.819     2.9507
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.05     0.05     414.333     -0.386     2.9939
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.005    247.278     +1.655     2.4449
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_a21oi_1  0.4      0.05     508.509     +1.121     2.3356
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.005    162.191     -1.207     3.0601
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.05     0.05     422.552     -0.518     3.0874
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.005    251.254     +0.687     2.6114
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_xnor2_1  0.4      0.05     512.271     +0.450     2.5661
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.005    207.451     +0.078     2.7479
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.05     0.05     467.450     +0.022     2.7565
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.005    302.121     +0.105     2.7325
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_mux2_1   0.4      0.05     562.322     +0.085     2.7136
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.005    149.568     -0.212     3.1596
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.05     0.05     408.965     -0.058     3.0589
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.005    237.075     +0.448     1.7904
sg13g2_a21oi_1  A2   A2_A11_B10  fall  sg13g2_buf_8    0.4      0.05     496.855     +0.204     1.8361
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.005    54.151      +0.932     2.8030
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.05     0.05     153.953     +0.199     2.9119
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.005    54.326      +0.949     2.7982
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.05     0.05     154.116     +0.205     2.9079
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.005    54.531      +0.933     2.8019
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.05     0.05     154.484     +0.197     2.9132
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.005    95.313      +2.550     2.5870
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_inv_4    0.4      0.05     197.130     +3.515     1.8439
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.005    95.544      +2.620     2.5733
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_inv_4    0.4      0.05     197.394     +3.509     1.8449
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.005    95.786      +2.659     2.5654
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_inv_4    0.4      0.05     197.759     +3.501     1.8458
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.005    83.422      -1.302     3.2898
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.05     0.05     185.100     -0.666     3.2849
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.005    83.651      -1.256     3.2820
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.05     0.05     185.307     -0.651     3.2800
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.005    83.900      -1.273     3.2852
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.05     0.05     185.680     -0.658     3.2827
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.005    160.604     +1.302     2.8884
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_nand3_1  0.4      0.05     266.453     +4.251     2.2458
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.005    160.819     +1.371     2.8791
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_nand3_1  0.4      0.05     266.731     +4.255     2.2445
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.005    161.152     +1.394     2.8760
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_nand3_1  0.4      0.05     267.110     +4.248     2.2448
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.005    119.962     -2.874     3.4459
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.05     0.05     226.319     -2.269     3.5467
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.005    120.218     -2.840     3.4416
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.05     0.05     226.541     -2.253     3.5434
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.005    120.530     -2.870     3.4458
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.05     0.05     226.923     -2.259     3.5455
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.005    195.934     -0.498     3.1433
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_a21oi_1  0.4      0.05     307.644     +0.383     2.9827
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.005    196.160     -0.445     3.1347
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_a21oi_1  0.4      0.05     307.910     +0.393     2.9808
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.005    196.549     -0.457     3.1367
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_a21oi_1  0.4      0.05     308.295     +0.389     2.9815
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.005    132.057     -1.629     3.3006
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.05     0.05     240.435     -1.368     3.3711
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.005    132.340     -1.605     3.2972
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.05     0.05     240.689     -1.360     3.3693
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.005    132.668     -1.624     3.3001
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.05     0.05     241.074     -1.368     3.3717
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.005    213.967     +0.575     2.9593
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_xnor2_1  0.4      0.05     326.470     +1.774     2.6684
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.005    214.188     +0.624     2.9509
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_xnor2_1  0.4      0.05     326.750     +1.781     2.6669
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.005    214.568     +0.629     2.9500
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_xnor2_1  0.4      0.05     327.135     +1.778     2.6671
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.005    134.435     -0.632     3.2099
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.05     0.05     235.264     -0.440     3.2320
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.005    134.649     -0.607     3.2036
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.05     0.05     235.464     -0.432     3.2285
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.005    134.884     -0.616     3.2060
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.05     0.05     235.828     -0.433     3.2295
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.005    227.743     -0.148     3.1174
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_mux2_1   0.4      0.05     328.953     +0.194     2.9644
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.005    227.991     -0.138     3.1139
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_mux2_1   0.4      0.05     329.188     +0.195     2.9642
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.005    228.237     -0.141     3.1148
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_mux2_1   0.4      0.05     329.553     +0.193     2.9652
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.005    91.687      -1.109     4.2783
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.05     0.05     191.092     -0.562     4.2868
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.005    91.853      -1.102     4.2693
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.05     0.05     191.240     -0.555     4.2704
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.005    92.056      -1.109     4.2790
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.05     0.05     191.600     -0.555     4.2731
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.005    181.071     +0.349     2.5231
sg13g2_a21oi_1  B1   B1_A10_A20  rise  sg13g2_buf_8    0.4      0.05     281.836     +0.195     2.6089
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.005    181.334     +0.341     2.5362
sg13g2_a21oi_1  B1   B1_A10_A21  rise  sg13g2_buf_8    0.4      0.05     282.063     +0.193     2.6144
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.005    181.552     +0.342     2.5336
sg13g2_a21oi_1  B1   B1_A11_A20  rise  sg13g2_buf_8    0.4      0.05     282.432     +0.189     2.6230
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.005    67.953      +0.877     2.1500
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.05     0.05     259.034     +0.122     2.3259
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.005    81.028      +0.741     2.1371
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.05     0.05     341.114     +0.096     2.3134
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.005    91.428      +0.546     2.2016
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.05     0.05     352.214     +0.092     2.3156
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.005    111.817     +2.764     1.8625
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_inv_4    0.4      0.05     303.689     +1.735     1.4919
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.005    122.988     +3.194     1.6817
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_inv_4    0.4      0.05     384.023     +1.308     1.5128
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.005    133.355     +3.361     1.5872
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_inv_4    0.4      0.05     395.166     +1.263     1.5184
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.005    130.585     -3.733     3.0256
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.05     0.05     325.324     -1.663     3.0338
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.005    141.752     -2.854     2.9418
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.05     0.05     404.427     -1.110     2.9615
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.005    152.702     -2.646     2.9325
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.05     0.05     415.568     -1.088     2.9649
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.005    218.510     -1.144     2.6745
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_nand3_1  0.4      0.05     414.732     +1.086     2.2589
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.005    228.823     -0.301     2.5585
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_nand3_1  0.4      0.05     492.017     +0.962     2.2389
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.005    239.861     +0.313     2.4680
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_nand3_1  0.4      0.05     503.179     +0.930     2.2420
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.005    118.068     -1.573     2.7806
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.05     0.05     311.626     -0.773     2.8319
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.005    129.401     -0.849     2.6731
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.05     0.05     391.667     -0.490     2.7762
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.005    140.067     -0.769     2.6670
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.05     0.05     402.813     -0.484     2.7807
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.005    210.731     +1.103     2.3278
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_a21oi_1  0.4      0.05     404.459     +2.412     1.8167
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.005    220.877     +1.905     2.1780
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_a21oi_1  0.4      0.05     482.761     +1.956     1.8216
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.005    231.407     +2.526     2.0556
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_a21oi_1  0.4      0.05     493.921     +1.900     1.8258
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.005    126.483     -2.008     2.8888
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.05     0.05     319.781     -0.938     2.9183
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.005    137.850     -1.307     2.7821
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.05     0.05     399.868     -0.621     2.8615
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.005    148.528     -1.232     2.7806
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.05     0.05     411.000     -0.608     2.8641
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.005    215.166     +0.096     2.4955
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_xnor2_1  0.4      0.05     409.328     +0.908     2.2044
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.005    225.779     +0.649     2.3785
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_xnor2_1  0.4      0.05     487.958     +0.794     2.1833
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.005    236.496     +1.011     2.2963
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_xnor2_1  0.4      0.05     499.119     +0.763     2.1887
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.005    171.408     -0.049     2.5268
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.05     0.05     363.175     +0.096     2.4676
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.005    182.908     +0.312     2.4321
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.05     0.05     443.896     +0.113     2.4449
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.005    193.373     +0.317     2.4271
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.05     0.05     455.019     +0.109     2.4457
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.005    265.774     -0.007     2.5171
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_mux2_1   0.4      0.05     457.394     +0.464     2.2648
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.005    276.722     +0.385     2.3833
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_mux2_1   0.4      0.05     537.542     +0.407     2.2524
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.005    287.099     +0.538     2.3260
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_mux2_1   0.4      0.05     548.679     +0.394     2.2557
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.005    115.249     -0.332     2.9884
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.05     0.05     306.254     -0.167     3.1351
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.005    128.274     -0.317     3.0315
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.05     0.05     388.281     -0.138     3.1817
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.005    138.671     -0.359     3.1457
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.05     0.05     399.376     -0.133     3.1768
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.005    201.997     +0.704     1.2585
sg13g2_a21oi_1  B1   B1_A10_A20  fall  sg13g2_buf_8    0.4      0.05     393.602     +0.346     1.3258
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.005    214.234     +0.679     1.2073
sg13g2_a21oi_1  B1   B1_A10_A21  fall  sg13g2_buf_8    0.4      0.05     474.907     +0.265     1.3899
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.005    224.687     +0.611     1.2798
sg13g2_a21oi_1  B1   B1_A11_A20  fall  sg13g2_buf_8    0.4      0.05     486.032     +0.258     1.3959
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.005    93.759      +0.833     5.1096
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.05     0.05     278.766     +0.279     5.1150
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.005    115.503     +0.687     5.1009
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.05     0.05     241.774     +0.398     5.0160
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.005    141.002     +3.151     4.6504
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_inv_4    0.4      0.05     327.224     +1.572     4.5411
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.005    162.503     +2.736     4.6478
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_inv_4    0.4      0.05     289.038     +1.679     4.5740
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.005    130.335     -1.029     5.8149
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.05     0.05     316.088     -0.395     5.7856
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.005    151.744     -0.758     5.7761
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.05     0.05     278.256     -0.342     5.7329
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.005    220.195     +1.064     5.2955
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_nand3_1  0.4      0.05     407.798     +1.499     4.9467
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.005    241.480     +0.924     5.3058
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_nand3_1  0.4      0.05     368.386     +0.732     5.2594
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.005    176.594     -1.545     5.8368
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.05     0.05     364.635     -0.989     5.9165
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.005    197.621     -1.151     5.7875
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.05     0.05     324.558     -0.682     5.7786
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.005    261.420     -0.450     5.6331
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_a21oi_1  0.4      0.05     451.626     +0.053     5.5164
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.005    282.398     -0.354     5.6188
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_a21oi_1  0.4      0.05     409.644     -0.208     5.6060
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.005    188.680     -1.006     5.7599
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.05     0.05     377.606     -0.651     5.7974
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.005    209.681     -0.719     5.7150
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.05     0.05     336.713     -0.421     5.7026
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.005    277.945     +0.381     5.4416
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_xnor2_1  0.4      0.05     468.675     +0.719     5.2599
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.005    298.921     +0.380     5.4343
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_xnor2_1  0.4      0.05     426.181     +0.325     5.4128
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.005    181.568     -0.574     5.7614
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.05     0.05     367.106     -0.277     5.7475
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.005    202.979     -0.408     5.7156
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.05     0.05     329.442     -0.195     5.6741
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.005    275.368     -0.190     5.6468
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_mux2_1   0.4      0.05     461.086     -0.064     5.5955
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.005    296.761     -0.110     5.6049
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_mux2_1   0.4      0.05     423.242     -0.018     5.5510
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.005    128.753     -0.623     6.5104
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.05     0.05     313.610     -0.235     6.4209
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.005    150.637     -0.590     6.6217
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.05     0.05     276.796     -0.239     6.3373
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.005    218.762     +0.289     4.9900
sg13g2_xnor2_1  A    A_B0        rise  sg13g2_buf_8    0.4      0.05     403.976     +0.151     5.0122
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.005    240.409     +0.269     4.9751
sg13g2_xnor2_1  A    A_B1        rise  sg13g2_buf_8    0.4      0.05     366.747     +0.238     4.7843
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.005    105.903     +0.964     4.4819
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.05     0.05     366.181     +0.273     4.5016
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.005    115.532     +0.930     4.4738
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.05     0.05     301.099     +0.405     4.3922
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.005    157.493     +2.332     4.3288
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_inv_4    0.4      0.05     418.574     +0.946     4.2807
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.005    168.416     +3.102     4.0352
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_inv_4    0.4      0.05     354.150     +1.547     3.9864
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.005    186.707     -1.699     5.4807
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.05     0.05     448.871     -0.785     5.4927
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.005    200.392     -1.730     5.5005
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.05     0.05     386.407     -0.882     5.4930
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.005    286.220     -0.649     5.2499
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_nand3_1  0.4      0.05     549.573     +0.268     4.9985
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.005    301.167     -0.361     5.1882
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_nand3_1  0.4      0.05     487.238     -0.193     5.1770
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.005    168.648     -0.778     5.3083
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.05     0.05     430.097     -0.336     5.3234
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.005    181.037     -0.738     5.3023
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.05     0.05     366.912     -0.336     5.2865
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.005    272.083     +0.793     4.8957
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_a21oi_1  0.4      0.05     534.195     +1.007     4.6080
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.005    285.978     +1.166     4.7887
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_a21oi_1  0.4      0.05     471.942     +0.752     4.7689
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.005    176.649     -1.044     5.3941
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.05     0.05     437.991     -0.434     5.3955
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.005    189.099     -1.054     5.4016
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.05     0.05     374.983     -0.508     5.3873
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.005    272.978     +0.215     5.0419
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_xnor2_1  0.4      0.05     534.948     +0.428     4.8683
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.005    286.651     +0.417     4.9784
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_xnor2_1  0.4      0.05     472.623     +0.286     4.9619
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.005    220.218     +0.165     5.0296
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.05     0.05     481.048     +0.098     5.0087
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.005    231.149     +0.438     4.9002
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.05     0.05     416.867     +0.288     4.8631
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.005    316.277     +0.225     4.9680
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_mux2_1   0.4      0.05     577.226     +0.187     4.8984
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.005    327.596     +0.538     4.7722
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_mux2_1   0.4      0.05     513.354     +0.387     4.7313
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.005    151.341     -0.161     5.4078
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.05     0.05     411.560     -0.049     5.3527
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.005    161.069     -0.166     5.4267
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.05     0.05     346.655     -0.041     5.2759
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.005    239.231     +0.453     4.0878
sg13g2_xnor2_1  A    A_B0        fall  sg13g2_buf_8    0.4      0.05     499.816     +0.207     4.1439
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.005    249.254     +0.719     3.4675
sg13g2_xnor2_1  A    A_B1        fall  sg13g2_buf_8    0.4      0.05     434.867     +0.461     3.2802
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.005    86.286      +0.305     4.7996
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.05     0.05     271.179     +0.089     4.8147
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.005    108.289     +1.049     4.3390
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.05     0.05     233.312     +0.578     4.2351
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.005    131.608     +2.199     4.3676
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_inv_4    0.4      0.05     318.442     +1.228     4.1979
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.005    152.558     +3.836     3.8063
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_inv_4    0.4      0.05     278.065     +2.290     3.7188
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.005    121.148     -1.956     5.4433
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.05     0.05     307.175     -0.713     5.3786
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.005    142.106     -0.120     4.9729
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.05     0.05     267.582     -0.007     4.9414
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.005    208.099     -0.266     4.9949
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_nand3_1  0.4      0.05     396.558     +0.986     4.5599
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.005    227.667     +2.150     4.4362
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_nand3_1  0.4      0.05     353.838     +1.490     4.4006
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.005    165.184     -2.876     5.4764
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.05     0.05     353.727     -1.505     5.5028
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.005    185.158     -0.412     5.0214
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.05     0.05     311.238     -0.254     5.0233
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.005    248.171     -1.721     5.2996
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_a21oi_1  0.4      0.05     439.316     -0.552     5.1257
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.005    267.171     +0.657     4.7910
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_a21oi_1  0.4      0.05     393.701     +0.452     4.7900
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.005    176.955     -2.039     5.3762
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.05     0.05     366.545     -1.101     5.3709
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.005    197.220     +0.247     4.8795
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.05     0.05     323.433     +0.163     4.8755
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.005    264.683     -0.735     5.1127
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_xnor2_1  0.4      0.05     456.386     +0.222     4.8543
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.005    284.147     +1.375     4.5914
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_xnor2_1  0.4      0.05     410.737     +0.975     4.5855
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.005    172.452     -1.083     5.3530
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.05     0.05     358.129     -0.492     5.3061
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.005    193.284     +0.137     4.8804
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.05     0.05     318.651     +0.133     4.8473
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.005    265.968     -0.504     5.2295
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_mux2_1   0.4      0.05     451.982     -0.216     5.1392
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.005    286.788     +0.375     4.7085
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_mux2_1   0.4      0.05     412.225     +0.317     4.6627
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.005    121.728     -0.892     6.2692
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.05     0.05     306.234     -0.299     6.0317
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.005    144.426     -0.610     6.0216
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.05     0.05     269.357     -0.241     5.7296
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.005    211.286     +0.178     4.6122
sg13g2_xnor2_1  B    B_A0        rise  sg13g2_buf_8    0.4      0.05     396.673     +0.093     4.6241
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.005    233.518     +0.406     4.1130
sg13g2_xnor2_1  B    B_A1        rise  sg13g2_buf_8    0.4      0.05     358.680     +0.338     3.8925
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.005    97.598      +1.287     3.8875
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.05     0.05     358.440     +0.335     3.9371
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.005    113.920     +0.512     4.3248
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.05     0.05     294.571     +0.222     4.2880
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.005    145.374     +4.537     3.2978
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_inv_4    0.4      0.05     407.391     +1.765     3.2103
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.005    166.441     +1.535     4.1399
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_inv_4    0.4      0.05     347.971     +0.752     4.1324
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.005    173.816     -0.576     4.7795
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.05     0.05     437.471     -0.330     4.8208
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.005    196.946     -3.604     5.4616
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.05     0.05     379.008     -1.932     5.4765
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.005    270.345     +1.303     4.4056
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_nand3_1  0.4      0.05     535.033     +1.778     4.0100
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.005    297.185     -2.527     5.2494
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_nand3_1  0.4      0.05     479.918     -1.618     5.2649
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.005    156.409     +0.558     4.5411
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.05     0.05     419.321     +0.102     4.6104
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.005    178.390     -2.289     5.2858
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.05     0.05     360.128     -1.191     5.3066
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.005    256.777     +2.974     3.9420
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_a21oi_1  0.4      0.05     519.926     +2.523     3.5145
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.005    282.804     -0.792     4.8897
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_a21oi_1  0.4      0.05     465.336     -0.528     4.9089
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.005    164.547     +0.125     4.6409
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.05     0.05     427.200     -0.007     4.6769
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.005    186.447     -2.504     5.3822
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.05     0.05     368.169     -1.325     5.4022
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.005    259.023     +1.762     4.1821
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_xnor2_1  0.4      0.05     522.221     +1.411     3.9447
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.005    283.405     -1.138     5.0238
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_xnor2_1  0.4      0.05     465.721     -0.736     5.0436
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.005    207.878     +1.471     4.0389
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.05     0.05     469.577     +0.697     4.0126
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.005    229.122     -0.509     4.9139
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.05     0.05     410.487     -0.298     4.9231
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.005    303.223     +1.432     3.8380
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_mux2_1   0.4      0.05     564.979     +0.907     3.7516
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.005    325.490     -0.276     4.8449
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_mux2_1   0.4      0.05     507.088     -0.184     4.8503
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.005    143.504     -0.095     4.8447
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.05     0.05     404.245     -0.018     4.7644
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.005    159.546     -0.304     5.2576
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.05     0.05     340.160     -0.108     5.1108
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.005    230.210     +0.742     3.0445
sg13g2_xnor2_1  B    B_A0        fall  sg13g2_buf_8    0.4      0.05     491.583     +0.335     3.1243
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.005    247.551     +0.540     3.4415
sg13g2_xnor2_1  B    B_A1        fall  sg13g2_buf_8    0.4      0.05     428.399     +0.361     3.2599
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.005    114.789     +0.213     2.7258
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.05     0.05     243.307     +0.136     2.6813
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.005    112.273     +0.108     2.7894
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.05     0.05     242.002     +0.162     2.6473
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.005    153.397     +3.177     1.9245
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_inv_4    0.4      0.05     281.953     +1.790     1.8939
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.005    150.842     +2.782     2.0472
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_inv_4    0.4      0.05     280.686     +1.667     1.9600
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.005    142.831     -0.728     3.0439
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.05     0.05     271.497     -0.402     3.0531
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.005    140.205     -0.925     3.0983
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.05     0.05     270.159     -0.440     3.0743
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.005    218.273     +2.332     2.4477
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_nand3_1  0.4      0.05     347.027     +1.514     2.4358
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.005    215.884     +1.738     2.5522
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_nand3_1  0.4      0.05     346.119     +1.237     2.5120
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.005    179.664     -2.154     3.2637
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.05     0.05     308.588     -1.332     3.2877
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.005    176.913     -2.383     3.3066
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.05     0.05     307.293     -1.423     3.3191
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.005    255.612     -0.207     2.8892
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_a21oi_1  0.4      0.05     384.670     -0.181     2.9006
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.005    252.845     -0.563     2.9515
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_a21oi_1  0.4      0.05     383.544     -0.371     2.9507
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.005    192.041     -1.197     3.0948
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.05     0.05     321.004     -0.784     3.1169
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.005    189.231     -1.465     3.1492
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.05     0.05     319.701     -0.900     3.1576
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.005    273.807     +0.845     2.6764
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_xnor2_1  0.4      0.05     402.872     +0.548     2.6851
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.005    271.062     +0.459     2.7572
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_xnor2_1  0.4      0.05     401.778     +0.344     2.7473
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.005    193.741     -0.431     3.0015
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.05     0.05     322.399     -0.276     3.0114
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.005    191.179     -0.561     3.0458
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.05     0.05     321.116     -0.307     3.0296
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.005    286.579     +0.097     2.8074
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_mux2_1   0.4      0.05     415.243     +0.059     2.8129
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.005    284.007     -0.029     2.8664
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_mux2_1   0.4      0.05     413.959     +0.016     2.8422
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.005    152.671     -0.865     4.4558
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.05     0.05     281.150     -0.426     4.3058
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.005    150.246     -0.996     4.6842
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.05     0.05     279.929     -0.423     4.3006
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.005    241.608     +0.137     2.5677
sg13g2_mux2_1   A0   A0_A10_S0   rise  sg13g2_buf_8    0.4      0.05     370.109     +0.117     2.4807
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.005    238.941     +0.076     2.6957
sg13g2_mux2_1   A0   A0_A11_S0   rise  sg13g2_buf_8    0.4      0.05     368.682     +0.127     2.4471
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.005    138.237     -0.154     2.5645
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.05     0.05     255.909     -0.189     2.7371
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.005    140.425     +0.022     2.4095
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.05     0.05     251.236     -0.040     2.4924
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.005    179.325     +2.236     1.5999
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_inv_4    0.4      0.05     297.070     +1.302     1.6284
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.005    181.404     +2.609     1.4755
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_inv_4    0.4      0.05     292.273     +1.580     1.4974
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.005    198.618     -2.454     2.9318
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.05     0.05     317.000     -1.781     3.0070
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.005    200.855     -2.142     2.8694
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.05     0.05     312.286     -1.593     2.9367
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.005    285.536     -0.201     2.4652
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_nand3_1  0.4      0.05     404.251     -0.205     2.4804
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.005    287.288     +0.332     2.3698
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_nand3_1  0.4      0.05     398.904     +0.148     2.3926
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.005    186.171     -1.029     2.6992
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.05     0.05     304.288     -0.826     2.7813
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.005    188.416     -0.767     2.6316
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.05     0.05     299.636     -0.650     2.7011
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.005    277.056     +1.772     2.0416
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_a21oi_1  0.4      0.05     395.362     +1.229     2.0501
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.005    278.779     +2.289     1.9280
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_a21oi_1  0.4      0.05     390.107     +1.584     1.9475
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.005    194.665     -1.382     2.8189
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.05     0.05     312.760     -1.049     2.9010
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.005    196.940     -1.150     2.7547
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.05     0.05     308.140     -0.894     2.8237
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.005    282.211     +0.596     2.2748
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_xnor2_1  0.4      0.05     400.491     +0.327     2.3105
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.005    284.171     +0.975     2.1763
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_xnor2_1  0.4      0.05     395.478     +0.599     2.2143
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.005    239.308     -0.032     2.4401
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.05     0.05     357.151     -0.130     2.4950
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.005    241.554     +0.136     2.3826
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.05     0.05     352.528     +0.013     2.4229
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.005    332.907     +0.280     2.3153
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_mux2_1   0.4      0.05     450.767     +0.145     2.3499
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.005    334.984     +0.487     2.2305
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_mux2_1   0.4      0.05     445.963     +0.314     2.2593
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.005    185.566     -0.681     4.0510
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.05     0.05     303.240     -0.507     4.4000
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.005    187.768     -0.542     3.7293
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.05     0.05     298.563     -0.380     3.8773
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.005    271.249     +0.214     1.8699
sg13g2_mux2_1   A0   A0_A10_S0   fall  sg13g2_buf_8    0.4      0.05     388.902     +0.087     2.1033
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.005    273.515     +0.331     1.5942
sg13g2_mux2_1   A0   A0_A11_S0   fall  sg13g2_buf_8    0.4      0.05     384.320     +0.201     1.7070
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.005    114.548     +0.213     2.7257
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.05     0.05     243.009     +0.139     2.6767
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.005    112.385     +0.112     2.7866
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.05     0.05     242.102     +0.163     2.6464
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.005    153.164     +3.188     1.9233
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_inv_4    0.4      0.05     281.665     +1.795     1.8931
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.005    150.899     +2.779     2.0475
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_inv_4    0.4      0.05     280.732     +1.664     1.9607
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.005    142.586     -0.735     3.0452
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.05     0.05     271.197     -0.408     3.0561
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.005    140.267     -0.917     3.0961
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.05     0.05     270.210     -0.437     3.0729
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.005    218.091     +2.329     2.4486
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_nand3_1  0.4      0.05     346.803     +1.511     2.4370
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.005    215.914     +1.740     2.5518
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_nand3_1  0.4      0.05     346.139     +1.238     2.5117
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.005    179.447     -2.167     3.2652
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.05     0.05     308.326     -1.343     3.2904
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.005    176.949     -2.369     3.3042
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.05     0.05     307.320     -1.416     3.3172
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.005    255.437     -0.215     2.8905
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_a21oi_1  0.4      0.05     384.456     -0.189     2.9025
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.005    252.866     -0.558     2.9506
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_a21oi_1  0.4      0.05     383.558     -0.368     2.9501
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.005    191.835     -1.205     3.0959
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.05     0.05     320.755     -0.792     3.1192
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.005    189.264     -1.455     3.1474
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.05     0.05     319.725     -0.896     3.1563
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.005    273.636     +0.840     2.6776
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_xnor2_1  0.4      0.05     402.662     +0.543     2.6868
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.005    271.084     +0.462     2.7564
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_xnor2_1  0.4      0.05     401.793     +0.346     2.7467
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.005    193.494     -0.435     3.0027
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.05     0.05     322.097     -0.280     3.0136
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.005    191.250     -0.554     3.0438
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.05     0.05     321.176     -0.304     3.0282
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.005    286.336     +0.095     2.8084
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_mux2_1   0.4      0.05     414.947     +0.055     2.8152
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.005    284.070     -0.026     2.8651
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_mux2_1   0.4      0.05     414.011     +0.017     2.8415
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.005    152.435     -0.868     4.4602
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.05     0.05     280.858     -0.423     4.2964
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.005    150.364     -0.991     4.6780
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.05     0.05     280.035     -0.422     4.2991
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.005    241.352     +0.138     2.5659
sg13g2_mux2_1   A1   A1_A00_S1   rise  sg13g2_buf_8    0.4      0.05     369.798     +0.116     2.4836
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.005    239.027     +0.074     2.6988
sg13g2_mux2_1   A1   A1_A01_S1   rise  sg13g2_buf_8    0.4      0.05     368.755     +0.125     2.4526
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.005    138.179     -0.157     2.5673
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.05     0.05     255.850     -0.188     2.7356
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.005    140.535     +0.024     2.4086
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.05     0.05     251.403     -0.040     2.4940
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.005    179.307     +2.236     1.6006
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_inv_4    0.4      0.05     297.053     +1.303     1.6282
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.005    181.538     +2.602     1.4773
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_inv_4    0.4      0.05     292.462     +1.574     1.5001
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.005    198.614     -2.460     2.9334
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.05     0.05     316.994     -1.782     3.0080
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.005    200.972     -2.135     2.8691
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.05     0.05     312.451     -1.588     2.9363
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.005    285.539     -0.203     2.4660
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_nand3_1  0.4      0.05     404.252     -0.204     2.4808
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.005    287.384     +0.336     2.3696
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_nand3_1  0.4      0.05     399.043     +0.151     2.3925
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.005    186.159     -1.033     2.7008
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.05     0.05     304.275     -0.827     2.7820
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.005    188.544     -0.764     2.6316
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.05     0.05     299.814     -0.648     2.7012
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.005    277.054     +1.771     2.0424
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_a21oi_1  0.4      0.05     395.359     +1.231     2.0504
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.005    278.886     +2.289     1.9284
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_a21oi_1  0.4      0.05     390.262     +1.583     1.9482
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.005    194.653     -1.387     2.8206
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.05     0.05     312.748     -1.050     2.9018
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.005    197.070     -1.147     2.7549
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.05     0.05     308.320     -0.892     2.8239
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.005    282.208     +0.595     2.2758
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_xnor2_1  0.4      0.05     400.486     +0.327     2.3109
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.005    284.281     +0.976     2.1765
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_xnor2_1  0.4      0.05     395.636     +0.600     2.2147
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.005    239.288     -0.032     2.4407
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.05     0.05     357.131     -0.129     2.4950
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.005    241.693     +0.135     2.3833
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.05     0.05     352.718     +0.012     2.4237
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.005    332.892     +0.280     2.3162
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_mux2_1   0.4      0.05     450.752     +0.145     2.3501
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.005    335.117     +0.486     2.2315
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_mux2_1   0.4      0.05     446.148     +0.312     2.2606
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.005    185.515     -0.686     4.0603
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.05     0.05     303.188     -0.507     4.4008
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.005    187.886     -0.544     3.7333
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.05     0.05     298.736     -0.381     3.8840
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.005    271.220     +0.214     1.8705
sg13g2_mux2_1   A1   A1_A00_S1   fall  sg13g2_buf_8    0.4      0.05     388.872     +0.088     2.0988
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.005    273.653     +0.330     1.5973
sg13g2_mux2_1   A1   A1_A01_S1   fall  sg13g2_buf_8    0.4      0.05     384.512     +0.199     1.7130
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.005    122.818     +0.599     5.0987
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.05     0.05     251.204     +0.344     5.0319
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.005    179.044     +0.615     4.9216
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.05     0.05     289.827     +0.337     4.9856
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.005    170.233     +2.630     4.6151
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_inv_4    0.4      0.05     298.669     +1.582     4.5698
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.005    226.438     +2.358     4.4494
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_inv_4    0.4      0.05     337.245     +1.550     4.4713
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.005    159.791     -1.116     5.8621
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.05     0.05     288.286     -0.590     5.8436
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.005    215.254     -0.088     5.5321
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.05     0.05     326.043     -0.089     5.5533
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.005    250.670     +0.546     5.3538
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_nand3_1  0.4      0.05     379.310     +0.441     5.3235
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.005    303.981     +1.341     5.0719
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_nand3_1  0.4      0.05     414.778     +0.960     5.0815
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.005    207.141     -2.013     5.9498
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.05     0.05     335.938     -1.269     5.9579
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.005    259.860     +0.069     5.4735
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.05     0.05     370.659     +0.020     5.4849
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.005    292.736     -1.047     5.7461
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_a21oi_1  0.4      0.05     421.676     -0.723     5.7437
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.005    343.532     +0.610     5.3164
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_a21oi_1  0.4      0.05     454.351     +0.436     5.3261
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.005    219.558     -1.597     5.9041
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.05     0.05     348.400     -1.025     5.9090
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.005    271.977     +0.328     5.3855
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.05     0.05     382.777     +0.206     5.3978
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.005    309.450     -0.275     5.5677
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_xnor2_1  0.4      0.05     438.421     -0.180     5.5619
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.005    360.306     +1.074     5.1465
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_xnor2_1  0.4      0.05     471.116     +0.800     5.1558
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.005    211.013     -0.723     5.8214
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.05     0.05     339.479     -0.424     5.8019
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.005    266.370     +0.065     5.4556
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.05     0.05     377.156     +0.020     5.4772
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.005    304.941     -0.347     5.7171
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_mux2_1   0.4      0.05     433.407     -0.216     5.6905
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.005    360.242     +0.194     5.3445
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_mux2_1   0.4      0.05     471.031     +0.127     5.3660
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.005    157.975     -0.621     6.6855
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.05     0.05     286.351     -0.294     6.5173
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.005    214.423     -0.476     6.7071
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.05     0.05     325.185     -0.349     6.8402
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.005    248.011     +0.169     5.1321
sg13g2_mux2_1   S    S_A00_A11   rise  sg13g2_buf_8    0.4      0.05     376.408     +0.143     5.0299
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.005    304.533     +0.303     4.7116
sg13g2_mux2_1   S    S_A01_A10   rise  sg13g2_buf_8    0.4      0.05     415.315     +0.198     4.7973
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.005    149.609     +0.483     4.5639
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.05     0.05     260.320     +0.239     4.6250
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.005    151.523     +0.905     4.1920
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.05     0.05     279.985     +0.527     4.1300
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.005    200.787     +1.809     4.2406
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_inv_4    0.4      0.05     311.547     +1.156     4.2486
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.005    203.578     +2.314     4.0217
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_inv_4    0.4      0.05     332.018     +1.466     3.9896
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.005    230.899     -1.925     5.5178
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.05     0.05     342.109     -1.423     5.5624
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.005    231.690     -0.487     5.1291
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.05     0.05     360.170     -0.278     5.1145
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.005    330.931     -0.972     5.2533
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_nand3_1  0.4      0.05     442.395     -0.735     5.2542
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.005    330.498     +0.091     4.9835
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_nand3_1  0.4      0.05     458.966     +0.096     4.9725
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.005    212.453     -0.967     5.3212
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.05     0.05     323.380     -0.699     5.3517
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.005    214.289     -0.025     5.0150
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.05     0.05     342.750     +0.023     4.9949
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.005    316.072     +0.495     4.8555
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_a21oi_1  0.4      0.05     427.139     +0.409     4.8389
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.005    317.484     +1.110     4.6619
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_a21oi_1  0.4      0.05     445.970     +0.818     4.6499
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.005    220.511     -1.199     5.4167
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.05     0.05     331.437     -0.860     5.4476
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.005    222.330     -0.290     5.1053
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.05     0.05     350.783     -0.143     5.0837
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.005    316.797     -0.001     5.0070
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_xnor2_1  0.4      0.05     427.850     -0.006     5.0095
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.005    318.391     +0.670     4.7719
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_xnor2_1  0.4      0.05     446.865     +0.507     4.7572
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.005    263.551     +0.067     4.9695
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.05     0.05     374.324     +0.020     4.9908
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.005    265.691     +0.627     4.6605
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.05     0.05     394.136     +0.458     4.6313
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.005    359.661     +0.147     4.9044
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_mux2_1   0.4      0.05     470.450     +0.098     4.9174
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.005    362.000     +0.561     4.6153
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_mux2_1   0.4      0.05     490.444     +0.445     4.5866
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.005    195.232     -0.330     5.8060
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.05     0.05     305.976     -0.254     5.9713
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.005    197.291     -0.063     5.1565
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.05     0.05     325.739     -0.001     5.0123
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.005    283.079     +0.232     4.3903
sg13g2_mux2_1   S    S_A00_A11   fall  sg13g2_buf_8    0.4      0.05     393.824     +0.135     4.5081
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.005    285.413     +0.600     3.4310
sg13g2_mux2_1   S    S_A01_A10   fall  sg13g2_buf_8    0.4      0.05     413.868     +0.443     3.3198
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.005    81.339      +1.608     7.9815
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.05     0.05     100.832     +0.739     8.3200
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.005    138.070     +4.265     7.3611
sg13g2_buf_8    A    A           rise  sg13g2_inv_4    0.4      0.05     157.758     +3.510     7.4519
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.005    129.564     -0.740     8.9778
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.05     0.05     149.869     -1.392     9.2206
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.005    233.442     +1.346     8.3315
sg13g2_buf_8    A    A           rise  sg13g2_nand3_1  0.4      0.05     254.713     +0.790     8.4910
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.005    188.621     -1.054     9.0086
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.05     0.05     210.561     -2.012     9.2730
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.005    281.379     +0.213     8.7080
sg13g2_buf_8    A    A           rise  sg13g2_a21oi_1  0.4      0.05     304.080     -0.583     8.9439
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.005    200.846     -0.742     8.9480
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.05     0.05     222.942     -1.656     9.2075
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.005    296.981     +0.750     8.5395
sg13g2_buf_8    A    A           rise  sg13g2_xnor2_1  0.4      0.05     319.737     -0.003     8.7689
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.005    180.786     -0.568     8.9837
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.05     0.05     201.045     -1.078     9.2193
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.005    275.007     -0.150     8.8536
sg13g2_buf_8    A    A           rise  sg13g2_mux2_1   0.4      0.05     295.288     -0.512     9.0796
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.005    113.546     -0.629     9.7907
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.05     0.05     132.944     -0.890     10.4625
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.005    204.791     +0.623     7.2410
sg13g2_buf_8    A    A           rise  sg13g2_buf_8    0.4      0.05     224.215     +0.353     7.8249
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.005    83.549      +1.894     6.8308
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.05     0.05     102.457     +0.706     7.4479
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.005    143.678     +3.852     6.5099
sg13g2_buf_8    A    A           fall  sg13g2_inv_4    0.4      0.05     162.627     +3.052     6.6669
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.005    189.216     -1.776     8.3676
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.05     0.05     210.085     -2.587     8.6058
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.005    299.844     +0.044     7.9552
sg13g2_buf_8    A    A           fall  sg13g2_nand3_1  0.4      0.05     321.402     -0.557     8.1347
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.005    163.651     -0.198     8.0176
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.05     0.05     183.646     -1.010     8.2526
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.005    278.493     +1.091     7.5991
sg13g2_buf_8    A    A           fall  sg13g2_a21oi_1  0.4      0.05     299.053     +0.603     7.7509
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.005    171.584     -0.597     8.1261
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.05     0.05     191.591     -1.343     8.3644
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.005    275.818     +0.555     7.7651
sg13g2_buf_8    A    A           fall  sg13g2_xnor2_1  0.4      0.05     296.272     +0.036     7.9535
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.005    209.418     +0.582     7.7185
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.05     0.05     228.685     +0.089     7.9265
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.005    307.112     +0.550     7.6467
sg13g2_buf_8    A    A           fall  sg13g2_mux2_1   0.4      0.05     326.416     +0.232     7.8244
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.005    127.300     +0.120     7.7352
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.05     0.05     146.154     -0.446     8.9646
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.005    216.183     +1.008     5.6353
sg13g2_buf_8    A    A           fall  sg13g2_buf_8    0.4      0.05     235.033     +0.579     6.4019
==============  ===  ==========  ====  ==============  =======  =======  ==========  =========  =======
