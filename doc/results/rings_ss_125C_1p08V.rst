.. Written by `tresk rings --corner ss_125C_1p08V --write`; do not edit.

Rings at ss_125C_1p08V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ss_125C_1p08V.lib and the kit's sg13g2_stdcell_slow_1p08V_125C.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 214 s of ngspice CPU time as recorded, and 10 OpenSTA runs. This command took 215 s of child CPU time and 59 s wall.

Made from:

- library sha256 2a3067e6a9aeddb9265142c9d26c4d1f025b02ac7a2bcac853749eeeda7b8b98
- cases sha256 b05d1c32b67fb7523eb4c1b337c66fc64b79ea04d88700f987425d2ac0345fdd
- spef sha256 962aaf78b7cd4d5b83008acdd4a2cc9df67ed7de60ba357aa8f398fefdcfad23
- deck sha256 614486f436e13c49381f5a8d5374f0467a81ead6ec01b3b126d800239a3aa46c
- tcl sha256 931f4c98d8a0ce775abbd40a4a2b8c40cb8f132f921e83c4405afa207d282aec
- ngspice_build sha256 325b50a307b22fab6c0eb76c59860549c54e143eb73b5bbebbe5470b4c692450

1. ngspice periods
------------------

Each period is the mean of 5 periods between rising crossings at the opened net after 2 are discarded. The spread is that of the 5 single periods, falling% the mean between falling crossings against it, and cpu the ngspice CPU time of the ring's runs.

==========================  ==========  =======  ========  ========  ======  =====
ring                        ngspice_ps  spread%  falling%  first_ps  reruns  cpu_s
==========================  ==========  =======  ========  ========  ======  =====
ring11_mix_base             2360.244    0.0000   -0.0000   2360.23   0       19.9
ring11_mix_long             8574.748    0.0002   -0.0001   8574.75   0       24.4
ring11_sg13g2_inv_4_base    768.229     0.0002   +0.0000   768.38    0       7.4
ring11_sg13g2_inv_4_long    2369.782    0.0000   +0.0000   2369.77   0       6.6
ring11_sg13g2_nand3_1_base  2212.895    0.0000   -0.0000   2212.89   0       18.0
ring11_sg13g2_nand3_1_long  11888.876   0.0000   -0.0000   11888.66  0       23.3
ring11_sg13g2_a21oi_1_base  2551.693    0.0000   -0.0000   2551.66   0       22.7
ring11_sg13g2_a21oi_1_long  12992.241   0.0000   -0.0000   12991.93  0       23.3
ring11_sg13g2_xnor2_1_base  3511.544    0.0000   -0.0000   3511.40   0       29.9
ring11_sg13g2_xnor2_1_long  13679.605   0.0001   -0.0000   13679.21  0       38.6
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ss_125C_1p08V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             2269.283    -4.043           -4.043             -3.854   -4.043  -4.043
ring11_mix_long             8396.232    -2.800           -2.837             -2.082   -2.800  -2.800
ring11_sg13g2_inv_4_base    710.232     -8.897           -8.898             -7.549   -8.897  -8.897
ring11_sg13g2_inv_4_long    2343.265    -4.917           -5.240             -1.119   -4.917  -4.917
ring11_sg13g2_nand3_1_base  2094.056    -5.603           -5.603             -5.370   -5.603  -5.603
ring11_sg13g2_nand3_1_long  11737.711   -2.247           -2.252             -1.271   -2.247  -2.247
ring11_sg13g2_a21oi_1_base  2497.004    -2.262           -2.262             -2.143   -2.262  -2.262
ring11_sg13g2_a21oi_1_long  12792.824   -2.289           -2.293             -1.535   -2.289  -2.289
ring11_sg13g2_xnor2_1_base  3466.861    -1.393           -1.393             -1.272   -1.393  -1.393
ring11_sg13g2_xnor2_1_long  13540.551   -1.785           -1.793             -1.017   -1.785  -1.785
worst                                   -8.897           -8.898             -7.549   -8.897  -8.897
==========================  ==========  ===============  =================  =======  ======  ========

3. OpenSTA with the kit's sg13g2_stdcell_slow_1p08V_125C.lib
------------------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator (the kit's Liberty is reported and gates nothing). ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             2482.758    +5.045           +5.045             +5.191   +5.045  +5.045
ring11_mix_long             8760.545    +1.382           +1.355             +2.167   +1.382  +1.382
ring11_sg13g2_inv_4_base    845.849     +8.821           +8.820             +10.104  +8.821  +8.821
ring11_sg13g2_inv_4_long    2415.008    -0.637           -0.928             +1.908   -0.637  -0.637
ring11_sg13g2_nand3_1_base  2150.150    -3.078           -3.078             -2.835   -3.078  -3.078
ring11_sg13g2_nand3_1_long  12310.890   +2.187           +2.180             +3.550   +2.187  +2.187
ring11_sg13g2_a21oi_1_base  2555.659    +0.023           +0.023             +0.155   +0.023  +0.023
ring11_sg13g2_a21oi_1_long  13393.784   +1.931           +1.920             +3.091   +1.931  +1.931
ring11_sg13g2_xnor2_1_base  3808.848    +8.341           +8.341             +8.466   +8.341  +8.341
ring11_sg13g2_xnor2_1_long  14391.580   +4.178           +4.169             +5.205   +4.178  +4.178
worst                                   +8.821           +8.820             +10.104  +8.821  +8.821
==========================  ==========  ===============  =================  =======  ======  ========

4. Stage trace with arnoldi
---------------------------

Each stage's cell delay (input to output threshold), wire delay (output to the next stage's input) and slews in ps, from a second ngspice run that saves every stage's input and output (ng) and from OpenSTA with the project's Liberty (sta). The edge is the one at the stage's input; the rise rows follow the edge that rises at the opened net.

==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
ring                        stage  cell     in    cell_ng  cell_sta  wire_ng  wire_sta  out_slew_ng  out_slew_sta  in_slew_ng  in_slew_sta
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
ring11_mix_base             1      inv_4    rise  28.66    26.17     0.01     0.00      16.25        13.17         16.25       13.17
ring11_mix_base             2      nand3_1  fall  47.01    45.32     0.01     0.00      42.48        42.49         42.48       42.49
ring11_mix_base             3      a21oi_1  rise  105.77   101.42    0.02     0.00      91.87        85.21         91.88       85.21
ring11_mix_base             4      xnor2_1  fall  135.74   135.15    0.01     0.00      97.80        94.62         97.80       94.62
ring11_mix_base             5      mux2_1   rise  207.54   200.98    0.03     0.00      118.07       84.23         118.08      84.23
ring11_mix_base             6      inv_4    rise  48.56    41.35     0.01     0.00      34.22        23.20         34.22       23.20
ring11_mix_base             7      nand3_1  fall  53.30    49.40     0.01     0.00      41.74        41.57         41.74       41.57
ring11_mix_base             8      a21oi_1  rise  107.31   103.28    0.02     0.00      94.47        87.86         94.47       87.86
ring11_mix_base             9      xnor2_1  fall  176.92   176.25    0.03     0.00      178.96       146.50        179.00      146.50
ring11_mix_base             10     buf_8    rise  153.30   133.54    0.04     0.00      34.22        28.59         34.23       28.59
ring11_mix_base             11     inv_4    rise  38.72    36.78     0.23     0.23      26.30        24.17         26.45       24.18
ring11_mix_base             1      inv_4    fall  27.13    25.39     0.01     0.00      16.33        15.12         16.33       15.12
ring11_mix_base             2      nand3_1  rise  94.14    92.58     0.01     0.00      96.17        89.96         96.18       89.96
ring11_mix_base             3      a21oi_1  fall  145.19   142.67    0.02     0.00      109.71       101.18        109.71      101.18
ring11_mix_base             4      xnor2_1  rise  131.09   125.21    0.01     0.00      76.23        72.37         76.23       72.37
ring11_mix_base             5      mux2_1   fall  226.38   229.70    0.03     0.00      117.34       86.50         117.37      86.50
ring11_mix_base             6      inv_4    fall  48.58    43.12     0.01     0.00      34.81        27.37         34.81       27.37
ring11_mix_base             7      nand3_1  rise  95.01    93.37     0.01     0.00      92.56        86.00         92.56       86.00
ring11_mix_base             8      a21oi_1  fall  146.90   144.29    0.02     0.00      112.77       104.59        112.78      104.59
ring11_mix_base             9      xnor2_1  rise  162.79   155.96    0.03     0.00      122.49       107.59        122.52      107.59
ring11_mix_base             10     buf_8    fall  140.13   127.15    0.04     0.00      30.64        27.74         30.65       27.74
ring11_mix_base             11     inv_4    fall  39.21    39.75     0.23     0.24      32.02        30.05         32.30       30.06
ring11_mix_long             1      inv_4    rise  95.76    90.42     4.61     4.73      71.69        71.83         71.83       72.14
ring11_mix_long             2      nand3_1  fall  230.58   232.66    4.63     4.64      266.94       267.62        266.97      267.70
ring11_mix_long             3      a21oi_1  rise  476.73   457.57    5.31     5.07      436.66       430.73        436.89      430.79
ring11_mix_long             4      xnor2_1  fall  598.75   594.74    4.67     4.59      579.39       582.79        580.60      582.83
ring11_mix_long             5      mux2_1   rise  508.99   500.29    6.23     6.10      322.65       307.98        326.05      308.10
ring11_mix_long             6      inv_4    rise  178.14   164.98    4.57     4.67      127.60       114.77        127.95      114.99
ring11_mix_long             7      nand3_1  fall  251.34   256.55    4.60     4.64      267.93       273.47        268.04      273.55
ring11_mix_long             8      a21oi_1  rise  476.83   460.36    5.32     5.07      436.55       431.54        436.82      431.60
ring11_mix_long             9      xnor2_1  fall  640.49   636.03    5.95     5.60      665.38       637.59        666.55      637.64
ring11_mix_long             10     buf_8    rise  301.22   282.55    5.99     5.99      76.04        72.45         77.00       72.99
ring11_mix_long             11     inv_4    rise  89.63    91.07     6.01     6.19      72.07        75.18         73.02       75.81
ring11_mix_long             1      inv_4    fall  92.30    91.81     4.64     4.74      78.70        80.99         78.98       81.24
ring11_mix_long             2      nand3_1  rise  476.40   472.90    4.82     4.60      564.39       558.47        564.62      558.50
ring11_mix_long             3      a21oi_1  fall  659.72   642.40    5.33     5.08      594.55       588.80        594.84      588.85
ring11_mix_long             4      xnor2_1  rise  586.88   567.89    4.62     4.57      453.64       443.10        454.29      443.15
ring11_mix_long             5      mux2_1   fall  501.48   500.16    6.15     6.02      264.67       261.17        266.91      261.31
ring11_mix_long             6      inv_4    fall  165.22   157.66    4.60     4.69      123.89       122.86        123.93      123.03
ring11_mix_long             7      nand3_1  rise  487.52   491.16    4.82     4.60      564.58       559.57        564.81      559.60
ring11_mix_long             8      a21oi_1  fall  659.91   642.75    5.33     5.08      594.39       588.93        594.66      588.98
ring11_mix_long             9      xnor2_1  rise  618.62   598.04    5.81     5.51      514.30       480.22        515.84      480.29
ring11_mix_long             10     buf_8    fall  271.44   256.87    5.92     5.89      64.73        63.59         65.38       64.18
ring11_mix_long             11     inv_4    fall  90.79    93.06     6.10     6.26      85.64        89.22         86.78       89.64
ring11_sg13g2_inv_4_base    1      inv_4    rise  36.70    33.33     0.03     0.00      23.66        20.22         23.67       20.22
ring11_sg13g2_inv_4_base    2      inv_4    fall  34.34    32.59     0.04     0.00      26.35        24.46         26.37       24.46
ring11_sg13g2_inv_4_base    3      inv_4    rise  34.64    31.32     0.03     0.00      22.76        19.51         22.77       19.51
ring11_sg13g2_inv_4_base    4      inv_4    fall  34.10    32.26     0.04     0.00      26.26        24.34         26.28       24.34
ring11_sg13g2_inv_4_base    5      inv_4    rise  34.63    31.26     0.03     0.00      22.75        19.50         22.76       19.50
ring11_sg13g2_inv_4_base    6      inv_4    fall  34.10    32.25     0.04     0.00      26.26        24.34         26.28       24.34
ring11_sg13g2_inv_4_base    7      inv_4    rise  34.62    31.26     0.03     0.00      22.74        19.50         22.75       19.50
ring11_sg13g2_inv_4_base    8      inv_4    fall  34.10    32.25     0.04     0.00      26.26        24.34         26.28       24.34
ring11_sg13g2_inv_4_base    9      inv_4    rise  34.62    31.26     0.03     0.00      22.74        19.50         22.74       19.50
ring11_sg13g2_inv_4_base    10     inv_4    fall  34.19    32.25     0.04     0.00      26.01        24.34         26.03       24.34
ring11_sg13g2_inv_4_base    11     inv_4    rise  38.20    34.69     0.23     0.23      26.64        23.48         26.71       23.48
ring11_sg13g2_inv_4_base    1      inv_4    fall  35.59    33.72     0.03     0.00      26.39        24.51         26.40       24.51
ring11_sg13g2_inv_4_base    2      inv_4    rise  34.86    31.70     0.04     0.00      23.10        19.90         23.11       19.90
ring11_sg13g2_inv_4_base    3      inv_4    fall  33.89    32.05     0.03     0.00      25.80        23.94         25.81       23.94
ring11_sg13g2_inv_4_base    4      inv_4    rise  34.77    31.43     0.04     0.00      23.04        19.80         23.05       19.80
ring11_sg13g2_inv_4_base    5      inv_4    fall  33.88    32.01     0.03     0.00      25.80        23.92         25.81       23.92
ring11_sg13g2_inv_4_base    6      inv_4    rise  34.76    31.42     0.04     0.00      23.05        19.80         23.06       19.80
ring11_sg13g2_inv_4_base    7      inv_4    fall  33.88    32.01     0.03     0.00      25.80        23.92         25.81       23.92
ring11_sg13g2_inv_4_base    8      inv_4    rise  34.76    31.42     0.04     0.00      23.04        19.80         23.06       19.80
ring11_sg13g2_inv_4_base    9      inv_4    fall  33.88    32.01     0.03     0.00      25.79        23.92         25.80       23.92
ring11_sg13g2_inv_4_base    10     inv_4    rise  34.82    31.42     0.04     0.00      22.97        19.80         22.98       19.80
ring11_sg13g2_inv_4_base    11     inv_4    fall  37.75    35.83     0.23     0.24      30.88        28.82         30.99       28.82
ring11_sg13g2_inv_4_long    1      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    2      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    3      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    4      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    5      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    6      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    7      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    8      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    9      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    10     inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    11     inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    1      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    2      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    3      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    4      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    5      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    6      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    7      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    8      inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    9      inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_inv_4_long    10     inv_4    rise  102.39   99.94     5.99     6.18      79.16        79.17         80.01       79.77
ring11_sg13g2_inv_4_long    11     inv_4    fall  100.97   100.65    6.08     6.25      89.50        92.54         90.48       92.95
ring11_sg13g2_nand3_1_base  1      nand3_1  rise  113.96   110.73    0.01     0.00      98.32        90.58         98.33       90.58
ring11_sg13g2_nand3_1_base  2      nand3_1  fall  86.89    79.08     0.01     0.00      62.14        55.86         62.14       55.86
ring11_sg13g2_nand3_1_base  3      nand3_1  rise  106.66   104.25    0.01     0.00      96.09        88.82         96.10       88.82
ring11_sg13g2_nand3_1_base  4      nand3_1  fall  86.70    78.51     0.01     0.00      62.00        55.50         62.00       55.50
ring11_sg13g2_nand3_1_base  5      nand3_1  rise  106.65   104.11    0.01     0.00      96.09        88.78         96.10       88.78
ring11_sg13g2_nand3_1_base  6      nand3_1  fall  86.70    78.50     0.01     0.00      62.00        55.49         62.00       55.49
ring11_sg13g2_nand3_1_base  7      nand3_1  rise  106.65   104.11    0.01     0.00      96.10        88.78         96.10       88.78
ring11_sg13g2_nand3_1_base  8      nand3_1  fall  86.70    78.50     0.01     0.00      62.00        55.49         62.00       55.49
ring11_sg13g2_nand3_1_base  9      nand3_1  rise  106.64   104.11    0.01     0.00      96.08        88.78         96.09       88.78
ring11_sg13g2_nand3_1_base  10     nand3_1  fall  86.82    78.50     0.01     0.00      61.69        55.49         61.69       55.49
ring11_sg13g2_nand3_1_base  11     nand3_1  rise  140.49   137.67    0.10     0.00      140.39       129.81        140.47      129.81
ring11_sg13g2_nand3_1_base  1      nand3_1  fall  98.77    89.80     0.01     0.00      69.15        62.27         69.15       62.27
ring11_sg13g2_nand3_1_base  2      nand3_1  rise  111.16   109.92    0.01     0.00      100.93       93.33         100.95      93.33
ring11_sg13g2_nand3_1_base  3      nand3_1  fall  86.26    78.19     0.01     0.00      61.04        54.67         61.04       54.67
ring11_sg13g2_nand3_1_base  4      nand3_1  rise  109.35   107.01    0.01     0.00      100.50       92.62         100.51      92.62
ring11_sg13g2_nand3_1_base  5      nand3_1  fall  86.21    77.97     0.01     0.00      60.99        54.52         60.99       54.52
ring11_sg13g2_nand3_1_base  6      nand3_1  rise  109.34   106.95    0.01     0.00      100.49       92.60         100.50      92.60
ring11_sg13g2_nand3_1_base  7      nand3_1  fall  86.21    77.96     0.01     0.00      60.98        54.52         60.98       54.52
ring11_sg13g2_nand3_1_base  8      nand3_1  rise  109.34   106.95    0.01     0.00      100.48       92.60         100.49      92.60
ring11_sg13g2_nand3_1_base  9      nand3_1  fall  86.21    77.96     0.01     0.00      60.97        54.52         60.97       54.52
ring11_sg13g2_nand3_1_base  10     nand3_1  rise  109.51   106.95    0.01     0.00      98.05        92.60         98.06       92.60
ring11_sg13g2_nand3_1_base  11     nand3_1  fall  105.24   96.32     0.10     0.00      79.76        73.03         79.77       73.03
ring11_sg13g2_nand3_1_long  1      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.60      583.05
ring11_sg13g2_nand3_1_long  2      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  3      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.60      583.05
ring11_sg13g2_nand3_1_long  4      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  5      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.60      583.05
ring11_sg13g2_nand3_1_long  6      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  7      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.60      583.05
ring11_sg13g2_nand3_1_long  8      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  9      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.60      583.05
ring11_sg13g2_nand3_1_long  10     nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  11     nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.60      583.05
ring11_sg13g2_nand3_1_long  1      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  2      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.60      583.05
ring11_sg13g2_nand3_1_long  3      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  4      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.59      583.05
ring11_sg13g2_nand3_1_long  5      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  6      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.59      583.05
ring11_sg13g2_nand3_1_long  7      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  8      nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.59      583.05
ring11_sg13g2_nand3_1_long  9      nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_nand3_1_long  10     nand3_1  rise  593.03   597.54    4.64     4.60      578.19       583.02        578.59      583.05
ring11_sg13g2_nand3_1_long  11     nand3_1  fall  478.54   460.30    4.60     4.63      370.12       369.00        370.14      369.06
ring11_sg13g2_a21oi_1_base  1      a21oi_1  rise  123.19   114.37    0.01     0.00      86.22        76.91         86.22       76.91
ring11_sg13g2_a21oi_1_base  2      a21oi_1  fall  117.94   121.05    0.01     0.00      79.55        78.49         79.56       78.49
ring11_sg13g2_a21oi_1_base  3      a21oi_1  rise  108.39   101.47    0.01     0.00      79.69        71.30         79.70       71.30
ring11_sg13g2_a21oi_1_base  4      a21oi_1  fall  116.76   119.14    0.01     0.00      79.39        77.99         79.39       77.99
ring11_sg13g2_a21oi_1_base  5      a21oi_1  rise  108.37   101.29    0.01     0.00      79.68        71.22         79.69       71.22
ring11_sg13g2_a21oi_1_base  6      a21oi_1  fall  116.76   119.10    0.01     0.00      79.37        77.99         79.37       77.99
ring11_sg13g2_a21oi_1_base  7      a21oi_1  rise  108.37   101.28    0.01     0.00      79.69        71.22         79.69       71.22
ring11_sg13g2_a21oi_1_base  8      a21oi_1  fall  116.76   119.10    0.01     0.00      79.39        77.99         79.39       77.99
ring11_sg13g2_a21oi_1_base  9      a21oi_1  rise  108.37   101.28    0.01     0.00      79.67        71.22         79.68       71.22
ring11_sg13g2_a21oi_1_base  10     a21oi_1  fall  116.90   119.10    0.01     0.00      78.69        77.99         78.70       77.99
ring11_sg13g2_a21oi_1_base  11     a21oi_1  rise  133.61   126.32    0.10     0.00      108.51       98.88         108.54      98.88
ring11_sg13g2_a21oi_1_base  1      a21oi_1  fall  124.42   125.36    0.01     0.00      77.99        76.74         77.99       76.74
ring11_sg13g2_a21oi_1_base  2      a21oi_1  rise  109.72   103.22    0.01     0.00      82.02        73.66         82.03       73.66
ring11_sg13g2_a21oi_1_base  3      a21oi_1  fall  114.70   116.99    0.01     0.00      75.59        74.43         75.59       74.43
ring11_sg13g2_a21oi_1_base  4      a21oi_1  rise  109.25   102.37    0.01     0.00      81.85        73.30         81.85       73.30
ring11_sg13g2_a21oi_1_base  5      a21oi_1  fall  114.68   116.87    0.01     0.00      75.59        74.40         75.59       74.40
ring11_sg13g2_a21oi_1_base  6      a21oi_1  rise  109.25   102.36    0.01     0.00      81.85        73.29         81.86       73.29
ring11_sg13g2_a21oi_1_base  7      a21oi_1  fall  114.68   116.87    0.01     0.00      75.61        74.40         75.61       74.40
ring11_sg13g2_a21oi_1_base  8      a21oi_1  rise  109.25   102.36    0.01     0.00      81.86        73.29         81.87       73.29
ring11_sg13g2_a21oi_1_base  9      a21oi_1  fall  114.68   116.87    0.01     0.00      75.60        74.40         75.60       74.40
ring11_sg13g2_a21oi_1_base  10     a21oi_1  rise  109.31   102.35    0.01     0.00      81.88        73.29         81.89       73.29
ring11_sg13g2_a21oi_1_base  11     a21oi_1  fall  145.90   147.89    0.10     0.00      116.56       113.79        116.58      113.79
ring11_sg13g2_a21oi_1_long  1      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  2      a21oi_1  fall  587.94   592.27    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  3      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  4      a21oi_1  fall  587.94   592.28    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  5      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  6      a21oi_1  fall  587.94   592.27    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  7      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  8      a21oi_1  fall  587.94   592.28    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  9      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  10     a21oi_1  fall  587.94   592.28    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  11     a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  1      a21oi_1  fall  587.94   592.27    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  2      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  3      a21oi_1  fall  587.94   592.27    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  4      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  5      a21oi_1  fall  587.94   592.27    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  6      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  7      a21oi_1  fall  587.94   592.27    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  8      a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  9      a21oi_1  fall  587.94   592.27    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_a21oi_1_long  10     a21oi_1  rise  583.76   561.49    4.77     4.60      473.07       462.96        473.27      463.01
ring11_sg13g2_a21oi_1_long  11     a21oi_1  fall  587.94   592.28    4.63     4.62      543.95       552.09        544.21      552.13
ring11_sg13g2_xnor2_1_base  1      xnor2_1  rise  166.41   162.21    0.02     0.00      104.09       94.88         104.09      94.88
ring11_sg13g2_xnor2_1_base  2      xnor2_1  fall  161.02   161.15    0.02     0.00      130.06       124.09        130.06      124.09
ring11_sg13g2_xnor2_1_base  3      xnor2_1  rise  152.52   148.67    0.02     0.00      99.60        91.75         99.61       91.75
ring11_sg13g2_xnor2_1_base  4      xnor2_1  fall  160.00   160.02    0.02     0.00      129.93       123.82        129.93      123.82
ring11_sg13g2_xnor2_1_base  5      xnor2_1  rise  152.50   148.56    0.02     0.00      99.60        91.73         99.61       91.73
ring11_sg13g2_xnor2_1_base  6      xnor2_1  fall  160.00   160.01    0.02     0.00      129.92       123.82        129.93      123.82
ring11_sg13g2_xnor2_1_base  7      xnor2_1  rise  152.51   148.56    0.02     0.00      99.58        91.73         99.58       91.73
ring11_sg13g2_xnor2_1_base  8      xnor2_1  fall  160.00   160.01    0.02     0.00      129.92       123.82        129.93      123.82
ring11_sg13g2_xnor2_1_base  9      xnor2_1  rise  152.50   148.56    0.02     0.00      99.60        91.73         99.60       91.73
ring11_sg13g2_xnor2_1_base  10     xnor2_1  fall  160.04   160.01    0.02     0.00      129.70       123.82        129.70      123.82
ring11_sg13g2_xnor2_1_base  11     xnor2_1  rise  177.17   172.53    0.15     0.14      128.10       120.42        128.13      120.42
ring11_sg13g2_xnor2_1_base  1      xnor2_1  fall  167.98   167.31    0.02     0.00      128.46       122.49        128.46      122.49
ring11_sg13g2_xnor2_1_base  2      xnor2_1  rise  153.76   150.47    0.02     0.00      101.96       94.38         101.97      94.38
ring11_sg13g2_xnor2_1_base  3      xnor2_1  fall  158.01   157.96    0.02     0.00      126.25       120.25        126.26      120.25
ring11_sg13g2_xnor2_1_base  4      xnor2_1  rise  153.42   149.63    0.02     0.00      101.90       94.19         101.91      94.19
ring11_sg13g2_xnor2_1_base  5      xnor2_1  fall  158.00   157.89    0.02     0.00      126.25       120.23        126.25      120.23
ring11_sg13g2_xnor2_1_base  6      xnor2_1  rise  153.41   149.62    0.02     0.00      101.90       94.18         101.90      94.18
ring11_sg13g2_xnor2_1_base  7      xnor2_1  fall  158.00   157.89    0.02     0.00      126.25       120.23        126.25      120.23
ring11_sg13g2_xnor2_1_base  8      xnor2_1  rise  153.41   149.62    0.02     0.00      101.89       94.18         101.90      94.18
ring11_sg13g2_xnor2_1_base  9      xnor2_1  fall  158.00   157.89    0.02     0.00      126.25       120.23        126.25      120.23
ring11_sg13g2_xnor2_1_base  10     xnor2_1  rise  153.43   149.62    0.02     0.00      101.85       94.18         101.86      94.18
ring11_sg13g2_xnor2_1_base  11     xnor2_1  fall  188.74   188.41    0.15     0.14      166.44       160.06        166.47      160.06
ring11_sg13g2_xnor2_1_long  1      xnor2_1  rise  605.53   593.08    5.34     5.07      470.86       466.23        471.06      466.29
ring11_sg13g2_xnor2_1_long  2      xnor2_1  fall  627.39   627.71    5.35     5.11      595.47       614.03        595.71      614.07
ring11_sg13g2_xnor2_1_long  3      xnor2_1  rise  605.52   593.08    5.34     5.07      470.81       466.23        471.14      466.29
ring11_sg13g2_xnor2_1_long  4      xnor2_1  fall  627.41   627.70    5.33     5.11      595.45       614.03        595.75      614.07
ring11_sg13g2_xnor2_1_long  5      xnor2_1  rise  605.53   593.08    5.34     5.07      470.89       466.23        471.09      466.29
ring11_sg13g2_xnor2_1_long  6      xnor2_1  fall  627.40   627.71    5.34     5.11      595.49       614.03        595.71      614.07
ring11_sg13g2_xnor2_1_long  7      xnor2_1  rise  605.53   593.08    5.34     5.07      470.84       466.23        471.08      466.29
ring11_sg13g2_xnor2_1_long  8      xnor2_1  fall  627.40   627.70    5.34     5.11      595.43       614.03        595.72      614.07
ring11_sg13g2_xnor2_1_long  9      xnor2_1  rise  605.52   593.07    5.34     5.07      470.83       466.23        471.12      466.29
ring11_sg13g2_xnor2_1_long  10     xnor2_1  fall  627.41   627.70    5.33     5.11      595.45       614.03        595.76      614.07
ring11_sg13g2_xnor2_1_long  11     xnor2_1  rise  605.53   593.07    5.34     5.07      470.89       466.23        471.09      466.29
ring11_sg13g2_xnor2_1_long  1      xnor2_1  fall  627.39   627.71    5.34     5.11      595.49       614.03        595.70      614.07
ring11_sg13g2_xnor2_1_long  2      xnor2_1  rise  605.53   593.08    5.34     5.07      470.84       466.23        471.10      466.29
ring11_sg13g2_xnor2_1_long  3      xnor2_1  fall  627.40   627.70    5.34     5.11      595.42       614.03        595.73      614.07
ring11_sg13g2_xnor2_1_long  4      xnor2_1  rise  605.52   593.08    5.33     5.07      470.84       466.23        471.12      466.29
ring11_sg13g2_xnor2_1_long  5      xnor2_1  fall  627.41   627.71    5.33     5.11      595.45       614.03        595.75      614.07
ring11_sg13g2_xnor2_1_long  6      xnor2_1  rise  605.53   593.08    5.34     5.07      470.88       466.23        471.08      466.29
ring11_sg13g2_xnor2_1_long  7      xnor2_1  fall  627.39   627.71    5.35     5.11      595.49       614.03        595.68      614.07
ring11_sg13g2_xnor2_1_long  8      xnor2_1  rise  605.52   593.07    5.34     5.07      470.82       466.23        471.12      466.29
ring11_sg13g2_xnor2_1_long  9      xnor2_1  fall  627.40   627.71    5.33     5.11      595.43       614.03        595.75      614.07
ring11_sg13g2_xnor2_1_long  10     xnor2_1  rise  605.53   593.08    5.34     5.07      470.87       466.23        471.10      466.29
ring11_sg13g2_xnor2_1_long  11     xnor2_1  fall  627.40   627.70    5.33     5.11      595.47       614.03        595.74      614.07
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
