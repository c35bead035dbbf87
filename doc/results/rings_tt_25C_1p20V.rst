.. Written by `tresk rings --corner tt_25C_1p20V --write`; do not edit.

Rings at tt_25C_1p20V
=====================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_tt_25C_1p20V.lib and the kit's sg13g2_stdcell_typ_1p20V_25C.lib.

Runs: 10 ngspice rings, whose runs took 268 s of ngspice CPU time as their records hold it, and 10 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 2 s of child CPU time and 2 s wall.

Made from:

- library sha256 4b4e1e85027a72288385f002dac989d717a47c33202e7036a13a354763965197
- cases sha256 bb11ee8204e0744b55dd81e2b7b9f0755841f1061b9debd5b09f81040a388548
- spef sha256 962aaf78b7cd4d5b83008acdd4a2cc9df67ed7de60ba357aa8f398fefdcfad23
- deck sha256 614486f436e13c49381f5a8d5374f0467a81ead6ec01b3b126d800239a3aa46c
- tcl sha256 0e282cb4646ccba9c945cf1be45089805f43eaeca67e00a28ccde7fd10750dca
- ngspice_build sha256 325b50a307b22fab6c0eb76c59860549c54e143eb73b5bbebbe5470b4c692450

1. ngspice periods
------------------

Each period is the mean of 5 periods between rising crossings at the opened net after 2 are discarded. The spread is that of the 5 single periods, falling% the mean between falling crossings against it, and cpu the ngspice CPU time of the ring's runs.

==========================  ==========  =======  ========  ========  ======  =====
ring                        ngspice_ps  spread%  falling%  first_ps  reruns  cpu_s
==========================  ==========  =======  ========  ========  ======  =====
ring11_mix_base             1482.258    0.0006   +0.0001   1482.31   0       25.0
ring11_mix_long             5288.875    0.0003   +0.0000   5288.98   0       33.3
ring11_sg13g2_inv_4_base    492.935     0.0001   +0.0000   493.01    0       13.6
ring11_sg13g2_inv_4_long    1527.325    0.0000   -0.0000   1527.38   0       7.7
ring11_sg13g2_nand3_1_base  1357.077    0.0000   +0.0000   1357.17   0       26.0
ring11_sg13g2_nand3_1_long  7261.839    0.0000   +0.0000   7261.98   0       28.7
ring11_sg13g2_a21oi_1_base  1593.492    0.0000   -0.0000   1593.57   0       21.5
ring11_sg13g2_a21oi_1_long  8012.667    0.0000   -0.0000   8012.74   0       24.8
ring11_sg13g2_xnor2_1_base  2197.195    0.0000   -0.0000   2197.20   0       44.1
ring11_sg13g2_xnor2_1_long  8381.921    0.0001   -0.0000   8381.97   0       43.2
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_tt_25C_1p20V.lib
-------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1472.598    -1.034           -1.035             -0.652   -1.034  -1.034
ring11_mix_long             5219.098    -2.165           -2.244             -1.319   -2.165  -2.165
ring11_sg13g2_inv_4_base    481.698     -3.618           -3.620             -2.280   -3.618  -3.618
ring11_sg13g2_inv_4_long    1536.348    -4.197           -4.983             +0.591   -4.197  -4.197
ring11_sg13g2_nand3_1_base  1285.607    -5.601           -5.601             -5.266   -5.601  -5.601
ring11_sg13g2_nand3_1_long  7134.161    -2.250           -2.263             -1.758   -2.250  -2.250
ring11_sg13g2_a21oi_1_base  1569.836    -1.799           -1.799             -1.485   -1.799  -1.799
ring11_sg13g2_a21oi_1_long  7877.051    -2.105           -2.117             -1.693   -2.105  -2.105
ring11_sg13g2_xnor2_1_base  2237.786    +1.426           +1.426             +1.847   +1.426  +1.426
ring11_sg13g2_xnor2_1_long  8366.080    -0.626           -0.639             -0.189   -0.626  -0.626
worst                                   -5.601           -5.601             -5.266   -5.601  -5.601
==========================  ==========  ===============  =================  =======  ======  ========

3. OpenSTA with the kit's sg13g2_stdcell_typ_1p20V_25C.lib
----------------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator (the kit's Liberty is reported and gates nothing). ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  =======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima    ccs_ceff
==========================  ==========  ===============  =================  =======  =======  ========
ring11_mix_base             1567.971    +5.310           +5.310             +5.783   +5.310   +5.310
ring11_mix_long             5416.978    +1.439           +1.375             +2.422   +1.439   +1.439
ring11_sg13g2_inv_4_base    561.125     +12.742          +12.740            +13.833  +12.742  +12.742
ring11_sg13g2_inv_4_long    1563.365    -1.867           -2.492             +2.360   -1.867   -1.867
ring11_sg13g2_nand3_1_base  1313.140    -3.608           -3.608             -3.238   -3.608   -3.608
ring11_sg13g2_nand3_1_long  7556.893    +2.436           +2.421             +4.063   +2.436   +2.436
ring11_sg13g2_a21oi_1_base  1593.567    -0.413           -0.413             +0.005   -0.413   -0.413
ring11_sg13g2_a21oi_1_long  8290.400    +2.089           +2.079             +3.466   +2.089   +2.089
ring11_sg13g2_xnor2_1_base  2409.157    +8.764           +8.764             +9.647   +8.764   +8.764
ring11_sg13g2_xnor2_1_long  8852.328    +4.373           +4.362             +5.612   +4.373   +4.373
worst                                   +12.742          +12.740            +13.833  +12.742  +12.742
==========================  ==========  ===============  =================  =======  =======  ========

4. Stage trace with arnoldi
---------------------------

Each stage's cell delay (input to output threshold), wire delay (output to the next stage's input) and slews in ps, from a second ngspice run that saves every stage's input and output (ng) and from OpenSTA with the project's Liberty (sta). The edge is the one at the stage's input; the rise rows follow the edge that rises at the opened net.

==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
ring                        stage  cell     in    cell_ng  cell_sta  wire_ng  wire_sta  out_slew_ng  out_slew_sta  in_slew_ng  in_slew_sta
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
ring11_mix_base             1      inv_4    rise  18.09    16.58     0.01     0.00      10.47        8.57          10.47       8.57
ring11_mix_base             2      nand3_1  fall  30.04    29.35     0.01     0.00      27.70        27.98         27.70       27.98
ring11_mix_base             3      a21oi_1  rise  66.18    64.28     0.02     0.00      58.49        54.63         58.49       54.63
ring11_mix_base             4      xnor2_1  fall  84.89    87.14     0.01     0.00      65.19        65.28         65.19       65.28
ring11_mix_base             5      mux2_1   rise  131.33   131.58    0.04     0.00      79.61        60.42         79.62       60.42
ring11_mix_base             6      inv_4    rise  30.49    26.36     0.01     0.00      22.30        15.37         22.30       15.37
ring11_mix_base             7      nand3_1  fall  33.79    31.80     0.01     0.00      27.21        27.35         27.21       27.35
ring11_mix_base             8      a21oi_1  rise  67.10    65.35     0.03     0.00      60.00        56.26         60.01       56.26
ring11_mix_base             9      xnor2_1  fall  113.00   121.59    0.03     0.00      124.30       110.75        124.34      110.75
ring11_mix_base             10     buf_8    rise  97.44    87.96     0.04     0.00      22.74        19.78         22.75       19.78
ring11_mix_base             11     inv_4    rise  24.43    23.84     0.25     0.26      17.00        16.07         17.13       16.08
ring11_mix_base             1      inv_4    fall  17.01    16.12     0.01     0.00      10.76        10.10         10.76       10.10
ring11_mix_base             2      nand3_1  rise  57.89    57.77     0.01     0.00      59.55        56.24         59.56       56.24
ring11_mix_base             3      a21oi_1  fall  90.65    93.36     0.02     0.00      73.86        71.48         73.87       71.48
ring11_mix_base             4      xnor2_1  rise  80.61    78.53     0.01     0.00      48.31        45.25         48.31       45.25
ring11_mix_base             5      mux2_1   fall  143.27   147.98    0.04     0.00      75.77        57.46         75.80       57.46
ring11_mix_base             6      inv_4    fall  29.57    26.73     0.01     0.00      22.49        18.16         22.49       18.16
ring11_mix_base             7      nand3_1  rise  58.50    58.52     0.01     0.00      57.49        54.05         57.49       54.05
ring11_mix_base             8      a21oi_1  fall  91.86    94.47     0.03     0.00      75.66        73.77         75.67       73.77
ring11_mix_base             9      xnor2_1  rise  101.56   102.96    0.03     0.00      79.63        73.62         79.66       73.62
ring11_mix_base             10     buf_8    fall  88.56    83.35     0.04     0.00      19.95        18.37         19.96       18.37
ring11_mix_base             11     inv_4    fall  25.06    26.43     0.25     0.28      22.26        21.36         22.60       21.36
ring11_mix_long             1      inv_4    rise  59.20    55.64     4.64     4.86      45.75        46.46         46.13       46.95
ring11_mix_long             2      nand3_1  fall  146.05   147.04    4.68     4.72      173.89       175.22        173.98      175.33
ring11_mix_long             3      a21oi_1  rise  292.90   281.18    5.47     5.20      270.66       266.80        270.95      266.90
ring11_mix_long             4      xnor2_1  fall  367.99   367.36    4.74     4.72      377.19       380.50        377.95      380.56
ring11_mix_long             5      mux2_1   rise  314.55   312.27    6.51     6.54      215.57       207.35        219.82      207.55
ring11_mix_long             6      inv_4    rise  107.83   100.43    4.63     4.76      80.64        73.64         80.90       74.01
ring11_mix_long             7      nand3_1  fall  158.25   161.51    4.68     4.72      174.63       177.37        174.73      177.49
ring11_mix_long             8      a21oi_1  rise  292.96   282.08    5.46     5.20      270.62       267.18        270.90      267.28
ring11_mix_long             9      xnor2_1  fall  396.12   402.42    6.18     6.06      436.90       426.95        437.45      427.03
ring11_mix_long             10     buf_8    rise  183.85   175.22    6.14     6.34      49.74        48.46         51.01       49.41
ring11_mix_long             11     inv_4    rise  54.98    56.38     6.19     6.69      46.00        49.09         47.24       50.21
ring11_mix_long             1      inv_4    fall  57.58    57.14     4.67     4.85      52.41        53.88         52.62       54.27
ring11_mix_long             2      nand3_1  rise  289.46   287.29    4.91     4.67      344.42       342.19        344.71      342.25
ring11_mix_long             3      a21oi_1  fall  401.81   396.65    5.49     5.28      385.96       384.16        386.30      384.24
ring11_mix_long             4      xnor2_1  rise  352.11   340.36    4.67     4.61      281.15       272.88        281.80      272.95
ring11_mix_long             5      mux2_1   fall  304.52   302.93    6.38     6.39      164.79       166.35        167.40      166.60
ring11_mix_long             6      inv_4    fall  98.53    94.86     4.62     4.78      79.37        80.21         79.60       80.48
ring11_mix_long             7      nand3_1  rise  296.01   298.34    4.91     4.67      344.59       342.78        344.87      342.84
ring11_mix_long             8      a21oi_1  fall  401.89   396.83    5.49     5.28      385.82       384.24        386.14      384.31
ring11_mix_long             9      xnor2_1  rise  372.71   368.58    6.02     5.85      320.68       301.63        322.28      301.78
ring11_mix_long             10     buf_8    fall  163.77   156.79    6.06     6.16      41.08        41.34         42.21       42.39
ring11_mix_long             11     inv_4    fall  56.95    58.66     6.32     6.80      57.70        61.11         59.33       61.84
ring11_sg13g2_inv_4_base    1      inv_4    rise  23.45    22.10     0.03     0.00      15.47        13.70         15.48       13.70
ring11_sg13g2_inv_4_base    2      inv_4    fall  22.08    22.47     0.04     0.00      18.06        17.55         18.09       17.55
ring11_sg13g2_inv_4_base    3      inv_4    rise  22.18    20.95     0.03     0.00      14.83        13.19         14.84       13.19
ring11_sg13g2_inv_4_base    4      inv_4    fall  21.91    22.27     0.04     0.00      18.00        17.46         18.03       17.46
ring11_sg13g2_inv_4_base    5      inv_4    rise  22.17    20.91     0.03     0.00      14.83        13.17         14.84       13.17
ring11_sg13g2_inv_4_base    6      inv_4    fall  21.91    22.26     0.04     0.00      18.00        17.45         18.03       17.45
ring11_sg13g2_inv_4_base    7      inv_4    rise  22.17    20.91     0.03     0.00      14.83        13.17         14.84       13.17
ring11_sg13g2_inv_4_base    8      inv_4    fall  21.91    22.26     0.04     0.00      18.00        17.45         18.03       17.45
ring11_sg13g2_inv_4_base    9      inv_4    rise  22.17    20.91     0.03     0.00      14.82        13.17         14.83       13.17
ring11_sg13g2_inv_4_base    10     inv_4    fall  21.97    22.26     0.04     0.00      17.78        17.45         17.80       17.45
ring11_sg13g2_inv_4_base    11     inv_4    rise  24.32    22.86     0.25     0.26      17.18        15.66         17.26       15.66
ring11_sg13g2_inv_4_base    1      inv_4    fall  22.77    23.00     0.03     0.00      18.11        17.62         18.13       17.62
ring11_sg13g2_inv_4_base    2      inv_4    rise  22.33    21.21     0.04     0.00      15.04        13.42         15.06       13.42
ring11_sg13g2_inv_4_base    3      inv_4    fall  21.77    22.10     0.03     0.00      17.69        17.20         17.71       17.20
ring11_sg13g2_inv_4_base    4      inv_4    rise  22.26    21.04     0.04     0.00      15.00        13.35         15.01       13.35
ring11_sg13g2_inv_4_base    5      inv_4    fall  21.76    22.07     0.03     0.00      17.69        17.19         17.71       17.19
ring11_sg13g2_inv_4_base    6      inv_4    rise  22.26    21.03     0.04     0.00      15.00        13.35         15.01       13.35
ring11_sg13g2_inv_4_base    7      inv_4    fall  21.76    22.07     0.03     0.00      17.69        17.19         17.71       17.19
ring11_sg13g2_inv_4_base    8      inv_4    rise  22.26    21.03     0.04     0.00      15.00        13.35         15.01       13.35
ring11_sg13g2_inv_4_base    9      inv_4    fall  21.76    22.07     0.03     0.00      17.69        17.19         17.70       17.19
ring11_sg13g2_inv_4_base    10     inv_4    rise  22.29    21.03     0.04     0.00      14.94        13.35         14.95       13.35
ring11_sg13g2_inv_4_base    11     inv_4    fall  24.21    24.32     0.25     0.28      21.03        20.43         21.17       20.44
ring11_sg13g2_inv_4_long    1      inv_4    rise  63.26    62.66     6.17     6.66      50.84        52.04         52.01       53.09
ring11_sg13g2_inv_4_long    2      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    3      inv_4    rise  63.26    62.66     6.17     6.66      50.84        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    4      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    5      inv_4    rise  63.26    62.66     6.17     6.66      50.84        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    6      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    7      inv_4    rise  63.26    62.66     6.17     6.66      50.84        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    8      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    9      inv_4    rise  63.26    62.66     6.17     6.66      50.84        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    10     inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    11     inv_4    rise  63.26    62.66     6.17     6.66      50.84        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    1      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    2      inv_4    rise  63.26    62.66     6.17     6.66      50.84        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    3      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    4      inv_4    rise  63.26    62.66     6.17     6.66      50.84        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    5      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    6      inv_4    rise  63.26    62.66     6.17     6.66      50.83        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    7      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    8      inv_4    rise  63.26    62.66     6.17     6.66      50.83        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    9      inv_4    fall  63.12    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_inv_4_long    10     inv_4    rise  63.26    62.66     6.17     6.66      50.83        52.04         52.01       53.08
ring11_sg13g2_inv_4_long    11     inv_4    fall  63.11    63.56     6.30     6.79      60.28        63.53         61.74       64.22
ring11_sg13g2_nand3_1_base  1      nand3_1  rise  70.31    67.94     0.01     0.00      61.72        56.15         61.73       56.15
ring11_sg13g2_nand3_1_base  2      nand3_1  fall  53.07    48.68     0.01     0.00      39.87        35.87         39.87       35.87
ring11_sg13g2_nand3_1_base  3      nand3_1  rise  65.77    64.10     0.01     0.00      60.10        54.65         60.10       54.65
ring11_sg13g2_nand3_1_base  4      nand3_1  fall  52.92    48.15     0.01     0.00      39.76        35.58         39.76       35.58
ring11_sg13g2_nand3_1_base  5      nand3_1  rise  65.75    64.00     0.01     0.00      60.09        54.61         60.10       54.61
ring11_sg13g2_nand3_1_base  6      nand3_1  fall  52.92    48.13     0.01     0.00      39.75        35.57         39.75       35.57
ring11_sg13g2_nand3_1_base  7      nand3_1  rise  65.75    64.00     0.01     0.00      60.09        54.61         60.10       54.61
ring11_sg13g2_nand3_1_base  8      nand3_1  fall  52.92    48.13     0.01     0.00      39.76        35.57         39.76       35.57
ring11_sg13g2_nand3_1_base  9      nand3_1  rise  65.75    64.00     0.01     0.00      60.07        54.61         60.08       54.61
ring11_sg13g2_nand3_1_base  10     nand3_1  fall  53.00    48.13     0.01     0.00      39.52        35.57         39.52       35.57
ring11_sg13g2_nand3_1_base  11     nand3_1  rise  86.34    84.22     0.11     0.00      87.14        79.54         87.23       79.54
ring11_sg13g2_nand3_1_base  1      nand3_1  fall  59.43    55.08     0.01     0.00      44.03        39.43         44.03       39.43
ring11_sg13g2_nand3_1_base  2      nand3_1  rise  68.44    67.29     0.01     0.00      63.09        57.51         63.10       57.51
ring11_sg13g2_nand3_1_base  3      nand3_1  fall  52.52    48.08     0.01     0.00      39.10        35.00         39.10       35.00
ring11_sg13g2_nand3_1_base  4      nand3_1  rise  67.38    65.73     0.01     0.00      62.79        56.91         62.81       56.91
ring11_sg13g2_nand3_1_base  5      nand3_1  fall  52.49    47.87     0.01     0.00      39.07        34.88         39.07       34.88
ring11_sg13g2_nand3_1_base  6      nand3_1  rise  67.38    65.69     0.01     0.00      62.79        56.90         62.81       56.90
ring11_sg13g2_nand3_1_base  7      nand3_1  fall  52.49    47.86     0.01     0.00      39.06        34.88         39.06       34.88
ring11_sg13g2_nand3_1_base  8      nand3_1  rise  67.38    65.69     0.01     0.00      62.79        56.90         62.80       56.90
ring11_sg13g2_nand3_1_base  9      nand3_1  fall  52.49    47.86     0.01     0.00      39.05        34.88         39.05       34.88
ring11_sg13g2_nand3_1_base  10     nand3_1  rise  67.48    65.69     0.01     0.00      61.01        56.90         61.01       56.90
ring11_sg13g2_nand3_1_base  11     nand3_1  fall  64.61    59.28     0.10     0.00      51.30        46.86         51.31       46.86
ring11_sg13g2_nand3_1_long  1      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.06      357.79
ring11_sg13g2_nand3_1_long  2      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  3      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.06      357.79
ring11_sg13g2_nand3_1_long  4      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  5      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.06      357.79
ring11_sg13g2_nand3_1_long  6      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  7      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.06      357.79
ring11_sg13g2_nand3_1_long  8      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  9      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.06      357.79
ring11_sg13g2_nand3_1_long  10     nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  11     nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.06      357.79
ring11_sg13g2_nand3_1_long  1      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  2      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.07      357.79
ring11_sg13g2_nand3_1_long  3      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  4      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.07      357.79
ring11_sg13g2_nand3_1_long  5      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  6      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.07      357.79
ring11_sg13g2_nand3_1_long  7      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  8      nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.07      357.79
ring11_sg13g2_nand3_1_long  9      nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_nand3_1_long  10     nand3_1  rise  362.65   361.71    4.70     4.65      355.62       357.73        356.07      357.79
ring11_sg13g2_nand3_1_long  11     nand3_1  fall  288.17   277.51    4.65     4.69      236.89       234.98        236.95      235.07
ring11_sg13g2_a21oi_1_base  1      a21oi_1  rise  76.64    72.33     0.01     0.00      55.44        49.06         55.44       49.06
ring11_sg13g2_a21oi_1_base  2      a21oi_1  fall  73.75    76.31     0.01     0.00      52.77        52.25         52.78       52.25
ring11_sg13g2_a21oi_1_base  3      a21oi_1  rise  67.72    63.64     0.01     0.00      51.09        45.62         51.10       45.62
ring11_sg13g2_a21oi_1_base  4      a21oi_1  fall  73.03    75.13     0.01     0.00      52.65        51.98         52.66       51.98
ring11_sg13g2_a21oi_1_base  5      a21oi_1  rise  67.71    63.54     0.01     0.00      51.07        45.59         51.08       45.59
ring11_sg13g2_a21oi_1_base  6      a21oi_1  fall  73.03    75.11     0.01     0.00      52.64        51.98         52.65       51.98
ring11_sg13g2_a21oi_1_base  7      a21oi_1  rise  67.70    63.54     0.01     0.00      51.07        45.59         51.08       45.59
ring11_sg13g2_a21oi_1_base  8      a21oi_1  fall  73.03    75.11     0.01     0.00      52.64        51.98         52.64       51.98
ring11_sg13g2_a21oi_1_base  9      a21oi_1  rise  67.70    63.54     0.01     0.00      51.08        45.59         51.09       45.59
ring11_sg13g2_a21oi_1_base  10     a21oi_1  fall  73.11    75.11     0.01     0.00      52.07        51.98         52.08       51.98
ring11_sg13g2_a21oi_1_base  11     a21oi_1  rise  83.15    78.53     0.11     0.00      68.48        62.67         68.51       62.67
ring11_sg13g2_a21oi_1_base  1      a21oi_1  fall  76.88    79.08     0.01     0.00      51.77        50.88         51.77       50.88
ring11_sg13g2_a21oi_1_base  2      a21oi_1  rise  68.56    64.54     0.01     0.00      52.46        47.06         52.47       47.06
ring11_sg13g2_a21oi_1_base  3      a21oi_1  fall  71.61    73.74     0.01     0.00      50.18        49.65         50.18       49.65
ring11_sg13g2_a21oi_1_base  4      a21oi_1  rise  68.26    64.05     0.01     0.00      52.34        46.88         52.35       46.88
ring11_sg13g2_a21oi_1_base  5      a21oi_1  fall  71.60    73.68     0.01     0.00      50.17        49.64         50.17       49.64
ring11_sg13g2_a21oi_1_base  6      a21oi_1  rise  68.26    64.05     0.01     0.00      52.35        46.88         52.36       46.88
ring11_sg13g2_a21oi_1_base  7      a21oi_1  fall  71.60    73.68     0.01     0.00      50.18        49.64         50.18       49.64
ring11_sg13g2_a21oi_1_base  8      a21oi_1  rise  68.26    64.05     0.01     0.00      52.35        46.88         52.36       46.88
ring11_sg13g2_a21oi_1_base  9      a21oi_1  fall  71.60    73.68     0.01     0.00      50.18        49.64         50.18       49.64
ring11_sg13g2_a21oi_1_base  10     a21oi_1  rise  68.30    64.05     0.01     0.00      52.33        46.88         52.34       46.88
ring11_sg13g2_a21oi_1_base  11     a21oi_1  fall  91.52    93.37     0.10     0.00      76.76        75.24         76.79       75.24
ring11_sg13g2_a21oi_1_long  1      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  2      a21oi_1  fall  360.99   364.04    4.67     4.68      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  3      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  4      a21oi_1  fall  360.99   364.04    4.67     4.69      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  5      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  6      a21oi_1  fall  360.99   364.04    4.67     4.69      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  7      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  8      a21oi_1  fall  360.99   364.04    4.67     4.68      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  9      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  10     a21oi_1  fall  360.99   364.04    4.67     4.69      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  11     a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  1      a21oi_1  fall  360.99   364.04    4.67     4.68      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  2      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  3      a21oi_1  fall  360.99   364.04    4.67     4.69      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  4      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  5      a21oi_1  fall  360.99   364.04    4.67     4.68      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  6      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  7      a21oi_1  fall  360.99   364.04    4.67     4.69      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  8      a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  9      a21oi_1  fall  360.99   364.04    4.67     4.68      352.81       356.58        353.08      356.64
ring11_sg13g2_a21oi_1_long  10     a21oi_1  rise  357.89   342.69    4.87     4.68      295.10       287.03        295.41      287.10
ring11_sg13g2_a21oi_1_long  11     a21oi_1  fall  360.99   364.04    4.67     4.69      352.81       356.58        353.08      356.64
ring11_sg13g2_xnor2_1_base  1      xnor2_1  rise  102.52   101.67    0.02     0.00      66.85        62.14         66.85       62.14
ring11_sg13g2_xnor2_1_base  2      xnor2_1  fall  101.80   106.32    0.03     0.00      87.56        86.93         87.57       86.93
ring11_sg13g2_xnor2_1_base  3      xnor2_1  rise  94.55    94.08     0.02     0.00      63.82        59.59         63.82       59.59
ring11_sg13g2_xnor2_1_base  4      xnor2_1  fall  101.16   105.38    0.03     0.00      87.44        86.77         87.45       86.77
ring11_sg13g2_xnor2_1_base  5      xnor2_1  rise  94.54    94.03     0.02     0.00      63.83        59.58         63.83       59.58
ring11_sg13g2_xnor2_1_base  6      xnor2_1  fall  101.16   105.37    0.03     0.00      87.45        86.77         87.46       86.77
ring11_sg13g2_xnor2_1_base  7      xnor2_1  rise  94.54    94.03     0.02     0.00      63.82        59.58         63.83       59.58
ring11_sg13g2_xnor2_1_base  8      xnor2_1  fall  101.16   105.37    0.03     0.00      87.45        86.77         87.46       86.77
ring11_sg13g2_xnor2_1_base  9      xnor2_1  rise  94.54    94.03     0.02     0.00      63.82        59.58         63.83       59.58
ring11_sg13g2_xnor2_1_base  10     xnor2_1  fall  101.18   105.37    0.03     0.00      87.18        86.77         87.19       86.77
ring11_sg13g2_xnor2_1_base  11     xnor2_1  rise  109.57   108.72    0.16     0.15      81.02        77.01         81.04       77.01
ring11_sg13g2_xnor2_1_base  1      xnor2_1  fall  105.27   109.43    0.02     0.00      86.50        85.64         86.50       85.64
ring11_sg13g2_xnor2_1_base  2      xnor2_1  rise  95.35    95.15     0.03     0.00      65.23        61.14         65.24       61.14
ring11_sg13g2_xnor2_1_base  3      xnor2_1  fall  99.80    104.04    0.02     0.00      85.07        84.42         85.07       84.42
ring11_sg13g2_xnor2_1_base  4      xnor2_1  rise  95.15    94.78     0.03     0.00      65.19        61.02         65.19       61.02
ring11_sg13g2_xnor2_1_base  5      xnor2_1  fall  99.79    104.00    0.02     0.00      85.06        84.42         85.06       84.42
ring11_sg13g2_xnor2_1_base  6      xnor2_1  rise  95.15    94.78     0.03     0.00      65.19        61.02         65.20       61.02
ring11_sg13g2_xnor2_1_base  7      xnor2_1  fall  99.79    104.00    0.02     0.00      85.06        84.42         85.06       84.42
ring11_sg13g2_xnor2_1_base  8      xnor2_1  rise  95.15    94.78     0.03     0.00      65.19        61.02         65.19       61.02
ring11_sg13g2_xnor2_1_base  9      xnor2_1  fall  99.79    104.00    0.02     0.00      85.06        84.42         85.07       84.42
ring11_sg13g2_xnor2_1_base  10     xnor2_1  rise  95.16    94.78     0.03     0.00      65.14        61.02         65.15       61.02
ring11_sg13g2_xnor2_1_base  11     xnor2_1  fall  119.32   123.34    0.16     0.16      111.04       112.03        111.07      112.03
ring11_sg13g2_xnor2_1_long  1      xnor2_1  rise  364.30   359.01    5.49     5.21      292.52       290.36        292.80      290.46
ring11_sg13g2_xnor2_1_long  2      xnor2_1  fall  386.71   391.01    5.51     5.33      387.85       403.88        388.15      403.94
ring11_sg13g2_xnor2_1_long  3      xnor2_1  rise  364.29   359.01    5.48     5.21      292.54       290.36        292.81      290.46
ring11_sg13g2_xnor2_1_long  4      xnor2_1  fall  386.72   391.01    5.49     5.33      387.83       403.88        388.18      403.94
ring11_sg13g2_xnor2_1_long  5      xnor2_1  rise  364.30   359.01    5.49     5.21      292.51       290.36        292.81      290.46
ring11_sg13g2_xnor2_1_long  6      xnor2_1  fall  386.71   391.01    5.50     5.33      387.84       403.88        388.16      403.94
ring11_sg13g2_xnor2_1_long  7      xnor2_1  rise  364.29   359.01    5.48     5.21      292.55       290.36        292.79      290.46
ring11_sg13g2_xnor2_1_long  8      xnor2_1  fall  386.72   391.01    5.49     5.33      387.84       403.88        388.18      403.94
ring11_sg13g2_xnor2_1_long  9      xnor2_1  rise  364.30   359.01    5.49     5.21      292.49       290.36        292.82      290.46
ring11_sg13g2_xnor2_1_long  10     xnor2_1  fall  386.72   391.01    5.50     5.33      387.83       403.88        388.17      403.94
ring11_sg13g2_xnor2_1_long  11     xnor2_1  rise  364.29   359.01    5.48     5.21      292.55       290.36        292.76      290.46
ring11_sg13g2_xnor2_1_long  1      xnor2_1  fall  386.72   391.01    5.50     5.33      387.85       403.88        388.15      403.94
ring11_sg13g2_xnor2_1_long  2      xnor2_1  rise  364.29   359.01    5.49     5.21      292.49       290.36        292.83      290.46
ring11_sg13g2_xnor2_1_long  3      xnor2_1  fall  386.72   391.01    5.49     5.33      387.81       403.88        388.18      403.94
ring11_sg13g2_xnor2_1_long  4      xnor2_1  rise  364.30   359.01    5.48     5.20      292.54       290.36        292.77      290.46
ring11_sg13g2_xnor2_1_long  5      xnor2_1  fall  386.72   391.01    5.50     5.33      387.85       403.88        388.15      403.94
ring11_sg13g2_xnor2_1_long  6      xnor2_1  rise  364.29   359.01    5.49     5.21      292.49       290.36        292.83      290.46
ring11_sg13g2_xnor2_1_long  7      xnor2_1  fall  386.72   391.01    5.49     5.33      387.81       403.88        388.19      403.94
ring11_sg13g2_xnor2_1_long  8      xnor2_1  rise  364.30   359.01    5.48     5.21      292.54       290.36        292.77      290.46
ring11_sg13g2_xnor2_1_long  9      xnor2_1  fall  386.72   391.01    5.50     5.33      387.85       403.88        388.15      403.94
ring11_sg13g2_xnor2_1_long  10     xnor2_1  rise  364.29   359.01    5.49     5.21      292.49       290.36        292.83      290.46
ring11_sg13g2_xnor2_1_long  11     xnor2_1  fall  386.72   391.01    5.49     5.33      387.81       403.88        388.19      403.94
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
