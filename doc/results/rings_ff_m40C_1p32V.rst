.. Written by `tresk rings --corner ff_m40C_1p32V --write`; do not edit.

Rings at ff_m40C_1p32V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ff_m40C_1p32V.lib and the kit's sg13g2_stdcell_fast_1p32V_m40C.lib.

Runs: 10 ngspice rings, whose runs took 282 s of ngspice CPU time as their records hold it, and 10 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 2 s of child CPU time and 2 s wall.

Made from:

- library sha256 5e344bf5e5faca791b05d1839a25ca9af488a2f72768e5cc902d9e50c856bc9f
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
ring11_mix_base             983.141     0.0007   -0.0001   983.24    0       32.7
ring11_mix_long             3439.173    0.0000   -0.0000   3439.07   0       23.1
ring11_sg13g2_inv_4_base    330.339     0.0001   -0.0000   330.37    0       13.4
ring11_sg13g2_inv_4_long    1037.863    0.0001   +0.0000   1037.99   0       10.7
ring11_sg13g2_nand3_1_base  906.011     0.0001   +0.0000   906.20    0       29.4
ring11_sg13g2_nand3_1_long  4802.149    0.0000   -0.0000   4802.63   0       31.1
ring11_sg13g2_a21oi_1_base  1050.101    0.0001   -0.0000   1050.28   0       25.1
ring11_sg13g2_a21oi_1_long  5147.602    0.0001   +0.0000   5148.10   0       28.2
ring11_sg13g2_xnor2_1_base  1441.315    0.0001   +0.0000   1441.44   0       43.9
ring11_sg13g2_xnor2_1_long  5342.646    0.0001   -0.0000   5343.18   0       44.0
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ff_m40C_1p32V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             974.402     -1.516           -1.517             -0.889   -1.516  -1.516
ring11_mix_long             3373.825    -2.771           -2.914             -1.900   -2.771  -2.771
ring11_sg13g2_inv_4_base    324.903     -3.164           -3.166             -1.646   -3.164  -3.164
ring11_sg13g2_inv_4_long    1024.793    -5.333           -6.729             -1.259   -5.333  -5.333
ring11_sg13g2_nand3_1_base  858.182     -5.935           -5.935             -5.279   -5.935  -5.935
ring11_sg13g2_nand3_1_long  4720.677    -2.487           -2.513             -1.697   -2.487  -2.487
ring11_sg13g2_a21oi_1_base  1030.655    -2.505           -2.505             -1.852   -2.505  -2.505
ring11_sg13g2_a21oi_1_long  5034.306    -2.819           -2.836             -2.201   -2.819  -2.819
ring11_sg13g2_xnor2_1_base  1463.319    +0.712           +0.712             +1.527   +0.712  +0.712
ring11_sg13g2_xnor2_1_long  5275.905    -1.948           -1.965             -1.249   -1.948  -1.948
worst                                   -5.935           -6.729             -5.279   -5.935  -5.935
==========================  ==========  ===============  =================  =======  ======  ========

3. OpenSTA with the kit's sg13g2_stdcell_fast_1p32V_m40C.lib
------------------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator (the kit's Liberty is reported and gates nothing). ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  =======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima    ccs_ceff
==========================  ==========  ===============  =================  =======  =======  ========
ring11_mix_base             1045.318    +5.642           +5.641             +6.324   +5.642   +5.642
ring11_mix_long             3539.603    +1.796           +1.667             +2.920   +1.796   +1.796
ring11_sg13g2_inv_4_base    397.119     +19.277          +19.275            +20.216  +19.277  +19.277
ring11_sg13g2_inv_4_long    1064.446    -3.454           -4.483             +2.561   -3.454   -3.454
ring11_sg13g2_nand3_1_base  894.590     -2.016           -2.016             -1.261   -2.016   -2.016
ring11_sg13g2_nand3_1_long  5043.033    +3.222           +3.187             +5.016   +3.222   +3.222
ring11_sg13g2_a21oi_1_base  1047.560    -0.958           -0.958             -0.242   -0.958   -0.958
ring11_sg13g2_a21oi_1_long  5342.019    +2.313           +2.292             +3.777   +2.313   +2.313
ring11_sg13g2_xnor2_1_base  1562.434    +7.372           +7.372             +8.403   +7.372   +7.372
ring11_sg13g2_xnor2_1_long  5655.744    +4.723           +4.702             +5.860   +4.723   +4.723
worst                                   +19.277          +19.275            +20.216  +19.277  +19.277
==========================  ==========  ===============  =================  =======  =======  ========

4. Stage trace with arnoldi
---------------------------

Each stage's cell delay (input to output threshold), wire delay (output to the next stage's input) and slews in ps, from a second ngspice run that saves every stage's input and output (ng) and from OpenSTA with the project's Liberty (sta). The edge is the one at the stage's input; the rise rows follow the edge that rises at the opened net.

==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
ring                        stage  cell     in    cell_ng  cell_sta  wire_ng  wire_sta  out_slew_ng  out_slew_sta  in_slew_ng  in_slew_sta
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
ring11_mix_base             1      inv_4    rise  11.82    10.94     0.01     0.00      7.30         5.99          7.30        5.99
ring11_mix_base             2      nand3_1  fall  19.53    18.94     0.01     0.00      18.10        18.02         18.10       18.02
ring11_mix_base             3      a21oi_1  rise  45.77    44.78     0.02     0.00      43.38        40.84         43.38       40.84
ring11_mix_base             4      xnor2_1  fall  54.72    55.59     0.01     0.00      44.20        43.31         44.21       43.31
ring11_mix_base             5      mux2_1   rise  88.45    88.25     0.04     0.00      54.69        41.88         54.69       41.88
ring11_mix_base             6      inv_4    rise  19.43    16.76     0.01     0.00      15.29        10.65         15.29       10.65
ring11_mix_base             7      nand3_1  fall  21.79    20.59     0.01     0.00      17.91        17.67         17.91       17.67
ring11_mix_base             8      a21oi_1  rise  46.46    45.56     0.03     0.00      44.35        41.98         44.36       41.98
ring11_mix_base             9      xnor2_1  fall  74.00    78.91     0.03     0.00      84.74        73.58         84.77       73.58
ring11_mix_base             10     buf_8    rise  63.35    57.65     0.05     0.00      15.90        13.85         15.92       13.85
ring11_mix_base             11     inv_4    rise  16.40    16.25     0.27     0.28      12.46        11.67         12.67       11.68
ring11_mix_base             1      inv_4    fall  11.13    10.61     0.01     0.00      7.53         6.86          7.53        6.86
ring11_mix_base             2      nand3_1  rise  40.40    40.76     0.02     0.00      43.82        40.88         43.83       40.88
ring11_mix_base             3      a21oi_1  fall  58.84    60.35     0.02     0.00      50.60        47.79         50.61       47.79
ring11_mix_base             4      xnor2_1  rise  52.93    51.18     0.01     0.00      34.98        32.73         34.98       32.73
ring11_mix_base             5      mux2_1   fall  94.55    96.72     0.04     0.00      53.40        39.78         53.42       39.78
ring11_mix_base             6      inv_4    fall  18.42    16.32     0.01     0.00      15.53        12.16         15.53       12.16
ring11_mix_base             7      nand3_1  rise  40.55    40.80     0.01     0.00      42.39        39.10         42.40       39.10
ring11_mix_base             8      a21oi_1  fall  59.67    61.04     0.03     0.00      51.58        49.18         51.59       49.18
ring11_mix_base             9      xnor2_1  rise  68.31    69.55     0.03     0.00      60.91        54.64         60.94       54.64
ring11_mix_base             10     buf_8    fall  59.13    54.86     0.05     0.00      14.22        12.95         14.24       12.95
ring11_mix_base             11     inv_4    fall  16.46    17.43     0.28     0.30      15.57        14.49         16.00       14.50
ring11_mix_long             1      inv_4    rise  38.12    35.38     4.68     4.99      32.05        32.61         32.75       33.30
ring11_mix_long             2      nand3_1  fall  93.73    93.33     4.74     4.77      112.92       113.11        113.07      113.30
ring11_mix_long             3      a21oi_1  rise  194.52   186.70    5.57     5.34      191.71       189.11        192.06      189.26
ring11_mix_long             4      xnor2_1  fall  230.92   227.99    4.81     4.76      246.57       246.25        247.31      246.33
ring11_mix_long             5      mux2_1   rise  199.23   196.59    6.80     6.79      143.47       137.13        147.87      137.45
ring11_mix_long             6      inv_4    rise  66.08    60.02     4.65     4.89      53.82        51.36         54.23       51.78
ring11_mix_long             7      nand3_1  fall  100.64   102.40    4.73     4.78      113.56       115.70        113.76      115.88
ring11_mix_long             8      a21oi_1  rise  194.56   187.84    5.57     5.34      191.67       189.47        192.02      189.61
ring11_mix_long             9      xnor2_1  fall  249.81   250.92    6.43     6.21      287.86       278.04        288.33      278.17
ring11_mix_long             10     buf_8    rise  113.45   107.73    6.26     6.45      33.59        33.33         35.59       34.81
ring11_mix_long             11     inv_4    rise  35.75    34.64     6.39     7.09      32.99        36.35         34.96       37.68
ring11_mix_long             1      inv_4    fall  37.31    36.25     4.71     4.79      35.92        36.74         36.43       37.33
ring11_mix_long             2      nand3_1  rise  199.10   197.55    4.98     4.74      245.19       243.41        245.53      243.50
ring11_mix_long             3      a21oi_1  fall  251.70   247.26    5.59     5.38      254.38       251.44        254.79      251.55
ring11_mix_long             4      xnor2_1  rise  223.09   214.73    4.74     4.67      196.45       190.59        197.17      190.69
ring11_mix_long             5      mux2_1   fall  195.78   195.88    6.66     6.67      116.44       116.66        119.90      117.06
ring11_mix_long             6      inv_4    fall  60.99    57.36     4.64     4.83      54.30        53.93         54.56       54.32
ring11_mix_long             7      nand3_1  rise  203.35   204.22    4.98     4.74      245.35       243.72        245.69      243.81
ring11_mix_long             8      a21oi_1  fall  251.73   247.34    5.60     5.38      254.27       251.48        254.66      251.59
ring11_mix_long             9      xnor2_1  rise  237.97   232.62    6.27     6.04      227.02       213.68        229.37      213.85
ring11_mix_long             10     buf_8    fall  103.23   98.17     6.17     6.28      28.92        29.60         30.70       31.18
ring11_mix_long             11     inv_4    fall  36.58    36.91     6.55     7.09      39.54        42.01         41.79       43.17
ring11_sg13g2_inv_4_base    1      inv_4    rise  15.67    14.98     0.04     0.00      11.18        9.89          11.20       9.89
ring11_sg13g2_inv_4_base    2      inv_4    fall  14.73    14.93     0.05     0.00      12.70        12.05         12.73       12.05
ring11_sg13g2_inv_4_base    3      inv_4    rise  14.90    14.36     0.04     0.00      10.72        9.54          10.74       9.54
ring11_sg13g2_inv_4_base    4      inv_4    fall  14.62    14.79     0.05     0.00      12.65        12.00         12.68       12.00
ring11_sg13g2_inv_4_base    5      inv_4    rise  14.89    14.34     0.04     0.00      10.71        9.54          10.73       9.54
ring11_sg13g2_inv_4_base    6      inv_4    fall  14.62    14.78     0.05     0.00      12.65        12.00         12.68       12.00
ring11_sg13g2_inv_4_base    7      inv_4    rise  14.89    14.34     0.04     0.00      10.72        9.54          10.73       9.54
ring11_sg13g2_inv_4_base    8      inv_4    fall  14.62    14.78     0.05     0.00      12.65        12.00         12.68       12.00
ring11_sg13g2_inv_4_base    9      inv_4    rise  14.89    14.34     0.04     0.00      10.71        9.54          10.72       9.54
ring11_sg13g2_inv_4_base    10     inv_4    fall  14.65    14.78     0.05     0.00      12.48        12.00         12.50       12.00
ring11_sg13g2_inv_4_base    11     inv_4    rise  16.28    15.59     0.27     0.28      12.34        11.32         12.45       11.33
ring11_sg13g2_inv_4_base    1      inv_4    fall  15.17    15.35     0.04     0.00      12.83        12.08         12.85       12.08
ring11_sg13g2_inv_4_base    2      inv_4    rise  15.03    14.52     0.05     0.00      10.88        9.71          10.90       9.71
ring11_sg13g2_inv_4_base    3      inv_4    fall  14.53    14.69     0.04     0.00      12.46        11.82         12.48       11.82
ring11_sg13g2_inv_4_base    4      inv_4    rise  14.96    14.42     0.05     0.00      10.84        9.67          10.86       9.67
ring11_sg13g2_inv_4_base    5      inv_4    fall  14.52    14.67     0.04     0.00      12.45        11.82         12.48       11.82
ring11_sg13g2_inv_4_base    6      inv_4    rise  14.96    14.41     0.05     0.00      10.84        9.67          10.86       9.67
ring11_sg13g2_inv_4_base    7      inv_4    fall  14.52    14.67     0.04     0.00      12.45        11.82         12.47       11.82
ring11_sg13g2_inv_4_base    8      inv_4    rise  14.96    14.41     0.05     0.00      10.84        9.67          10.85       9.67
ring11_sg13g2_inv_4_base    9      inv_4    fall  14.52    14.67     0.04     0.00      12.45        11.82         12.47       11.82
ring11_sg13g2_inv_4_base    10     inv_4    rise  14.98    14.41     0.05     0.00      10.77        9.67          10.79       9.67
ring11_sg13g2_inv_4_base    11     inv_4    fall  16.06    16.09     0.28     0.30      14.60        13.95         14.77       13.96
ring11_sg13g2_inv_4_long    1      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.95       40.17
ring11_sg13g2_inv_4_long    2      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    3      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.95       40.17
ring11_sg13g2_inv_4_long    4      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    5      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.95       40.17
ring11_sg13g2_inv_4_long    6      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    7      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.95       40.17
ring11_sg13g2_inv_4_long    8      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    9      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.95       40.17
ring11_sg13g2_inv_4_long    10     inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    11     inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.94       40.17
ring11_sg13g2_inv_4_long    1      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    2      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.94       40.17
ring11_sg13g2_inv_4_long    3      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    4      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.94       40.17
ring11_sg13g2_inv_4_long    5      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    6      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.94       40.17
ring11_sg13g2_inv_4_long    7      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    8      inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.94       40.17
ring11_sg13g2_inv_4_long    9      inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_inv_4_long    10     inv_4    rise  40.83    38.72     6.36     7.06      36.16        38.93         37.94       40.17
ring11_sg13g2_inv_4_long    11     inv_4    fall  40.67    40.29     6.50     7.09      41.68        44.26         43.74       45.35
ring11_sg13g2_nand3_1_base  1      nand3_1  rise  47.65    46.48     0.01     0.00      45.90        40.35         45.92       40.35
ring11_sg13g2_nand3_1_base  2      nand3_1  fall  34.42    31.07     0.01     0.00      27.39        23.90         27.39       23.90
ring11_sg13g2_nand3_1_base  3      nand3_1  rise  44.92    44.16     0.01     0.00      44.82        39.57         44.84       39.57
ring11_sg13g2_nand3_1_base  4      nand3_1  fall  34.35    30.87     0.01     0.00      27.30        23.74         27.31       23.74
ring11_sg13g2_nand3_1_base  5      nand3_1  rise  44.91    44.11     0.01     0.00      44.82        39.56         44.83       39.56
ring11_sg13g2_nand3_1_base  6      nand3_1  fall  34.35    30.86     0.01     0.00      27.30        23.74         27.31       23.74
ring11_sg13g2_nand3_1_base  7      nand3_1  rise  44.91    44.11     0.01     0.00      44.82        39.55         44.83       39.55
ring11_sg13g2_nand3_1_base  8      nand3_1  fall  34.35    30.86     0.01     0.00      27.30        23.74         27.31       23.74
ring11_sg13g2_nand3_1_base  9      nand3_1  rise  44.91    44.11     0.01     0.00      44.81        39.55         44.82       39.55
ring11_sg13g2_nand3_1_base  10     nand3_1  fall  34.40    30.86     0.01     0.00      27.12        23.74         27.12       23.74
ring11_sg13g2_nand3_1_base  11     nand3_1  rise  59.22    58.05     0.12     0.00      64.39        57.26         64.51       57.26
ring11_sg13g2_nand3_1_base  1      nand3_1  fall  37.89    34.60     0.01     0.00      30.33        26.67         30.33       26.67
ring11_sg13g2_nand3_1_base  2      nand3_1  rise  46.79    46.42     0.02     0.00      47.11        41.52         47.12       41.52
ring11_sg13g2_nand3_1_base  3      nand3_1  fall  33.99    30.65     0.01     0.00      26.90        23.41         26.90       23.41
ring11_sg13g2_nand3_1_base  4      nand3_1  rise  46.09    45.34     0.02     0.00      46.87        41.21         46.89       41.21
ring11_sg13g2_nand3_1_base  5      nand3_1  fall  33.98    30.57     0.01     0.00      26.88        23.35         26.88       23.35
ring11_sg13g2_nand3_1_base  6      nand3_1  rise  46.09    45.31     0.02     0.00      46.87        41.20         46.89       41.20
ring11_sg13g2_nand3_1_base  7      nand3_1  fall  33.98    30.57     0.01     0.00      26.87        23.35         26.88       23.35
ring11_sg13g2_nand3_1_base  8      nand3_1  rise  46.09    45.31     0.02     0.00      46.88        41.20         46.89       41.20
ring11_sg13g2_nand3_1_base  9      nand3_1  fall  33.98    30.57     0.01     0.00      26.86        23.35         26.86       23.35
ring11_sg13g2_nand3_1_base  10     nand3_1  rise  46.14    45.31     0.02     0.00      44.94        41.20         44.95       41.20
ring11_sg13g2_nand3_1_base  11     nand3_1  fall  42.10    37.97     0.11     0.00      34.86        31.08         34.87       31.08
ring11_sg13g2_nand3_1_long  1      nand3_1  rise  244.43   244.57    4.77     4.71      252.99       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  2      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.79      158.43
ring11_sg13g2_nand3_1_long  3      nand3_1  rise  244.43   244.57    4.77     4.71      252.99       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  4      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.79      158.43
ring11_sg13g2_nand3_1_long  5      nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  6      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.79      158.43
ring11_sg13g2_nand3_1_long  7      nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  8      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.79      158.43
ring11_sg13g2_nand3_1_long  9      nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  10     nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.79      158.43
ring11_sg13g2_nand3_1_long  11     nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  1      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.79      158.43
ring11_sg13g2_nand3_1_long  2      nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  3      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.79      158.43
ring11_sg13g2_nand3_1_long  4      nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  5      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.79      158.43
ring11_sg13g2_nand3_1_long  6      nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  7      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.78      158.43
ring11_sg13g2_nand3_1_long  8      nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  9      nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.78      158.43
ring11_sg13g2_nand3_1_long  10     nand3_1  rise  244.43   244.57    4.77     4.71      253.00       253.01        253.62      253.10
ring11_sg13g2_nand3_1_long  11     nand3_1  fall  182.67   175.14    4.69     4.74      160.66       158.30        160.78      158.43
ring11_sg13g2_a21oi_1_base  1      a21oi_1  rise  50.84    48.16     0.01     0.00      40.31        35.37         40.32       35.37
ring11_sg13g2_a21oi_1_base  2      a21oi_1  fall  47.54    48.65     0.01     0.00      35.40        34.09         35.41       34.09
ring11_sg13g2_a21oi_1_base  3      a21oi_1  rise  45.63    43.16     0.01     0.00      37.48        33.13         37.48       33.13
ring11_sg13g2_a21oi_1_base  4      a21oi_1  fall  47.17    48.05     0.01     0.00      35.29        33.88         35.29       33.88
ring11_sg13g2_a21oi_1_base  5      a21oi_1  rise  45.61    43.09     0.01     0.00      37.47        33.10         37.47       33.10
ring11_sg13g2_a21oi_1_base  6      a21oi_1  fall  47.17    48.04     0.01     0.00      35.28        33.88         35.29       33.88
ring11_sg13g2_a21oi_1_base  7      a21oi_1  rise  45.61    43.09     0.01     0.00      37.47        33.10         37.47       33.10
ring11_sg13g2_a21oi_1_base  8      a21oi_1  fall  47.17    48.04     0.01     0.00      35.29        33.88         35.29       33.88
ring11_sg13g2_a21oi_1_base  9      a21oi_1  rise  45.61    43.09     0.01     0.00      37.46        33.10         37.47       33.10
ring11_sg13g2_a21oi_1_base  10     a21oi_1  fall  47.23    48.04     0.01     0.00      34.86        33.88         34.86       33.88
ring11_sg13g2_a21oi_1_base  11     a21oi_1  rise  56.15    53.18     0.11     0.00      49.62        45.00         49.66       45.00
ring11_sg13g2_a21oi_1_base  1      a21oi_1  fall  49.19    50.03     0.01     0.00      35.16        33.48         35.16       33.48
ring11_sg13g2_a21oi_1_base  2      a21oi_1  rise  46.38    43.91     0.02     0.00      38.51        34.17         38.52       34.17
ring11_sg13g2_a21oi_1_base  3      a21oi_1  fall  46.23    47.13     0.01     0.00      33.77        32.43         33.77       32.43
ring11_sg13g2_a21oi_1_base  4      a21oi_1  rise  46.10    43.55     0.02     0.00      38.38        34.01         38.39       34.01
ring11_sg13g2_a21oi_1_base  5      a21oi_1  fall  46.22    47.09     0.01     0.00      33.76        32.42         33.76       32.42
ring11_sg13g2_a21oi_1_base  6      a21oi_1  rise  46.10    43.55     0.02     0.00      38.38        34.01         38.38       34.01
ring11_sg13g2_a21oi_1_base  7      a21oi_1  fall  46.22    47.09     0.01     0.00      33.77        32.42         33.77       32.42
ring11_sg13g2_a21oi_1_base  8      a21oi_1  rise  46.10    43.55     0.02     0.00      38.38        34.01         38.39       34.01
ring11_sg13g2_a21oi_1_base  9      a21oi_1  fall  46.22    47.09     0.01     0.00      33.76        32.42         33.76       32.42
ring11_sg13g2_a21oi_1_base  10     a21oi_1  rise  46.13    43.55     0.02     0.00      38.28        34.01         38.29       34.01
ring11_sg13g2_a21oi_1_base  11     a21oi_1  fall  58.97    59.54     0.11     0.00      50.58        48.70         50.62       48.70
ring11_sg13g2_a21oi_1_long  1      a21oi_1  rise  232.79   222.76    4.96     4.75      205.79       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  2      a21oi_1  fall  225.49   225.43    4.73     4.73      230.08       231.22        230.38      231.31
ring11_sg13g2_a21oi_1_long  3      a21oi_1  rise  232.79   222.76    4.96     4.75      205.79       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  4      a21oi_1  fall  225.49   225.43    4.73     4.72      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  5      a21oi_1  rise  232.79   222.76    4.96     4.75      205.79       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  6      a21oi_1  fall  225.49   225.43    4.73     4.72      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  7      a21oi_1  rise  232.79   222.76    4.96     4.75      205.79       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  8      a21oi_1  fall  225.49   225.43    4.73     4.72      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  9      a21oi_1  rise  232.79   222.76    4.96     4.75      205.80       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  10     a21oi_1  fall  225.49   225.43    4.73     4.72      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  11     a21oi_1  rise  232.79   222.76    4.96     4.75      205.80       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  1      a21oi_1  fall  225.49   225.43    4.73     4.73      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  2      a21oi_1  rise  232.79   222.76    4.96     4.75      205.80       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  3      a21oi_1  fall  225.49   225.43    4.73     4.72      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  4      a21oi_1  rise  232.79   222.76    4.96     4.75      205.80       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  5      a21oi_1  fall  225.49   225.43    4.73     4.73      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  6      a21oi_1  rise  232.79   222.76    4.96     4.75      205.80       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  7      a21oi_1  fall  225.49   225.43    4.73     4.73      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  8      a21oi_1  rise  232.79   222.76    4.96     4.75      205.80       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  9      a21oi_1  fall  225.49   225.43    4.73     4.73      230.08       231.22        230.37      231.31
ring11_sg13g2_a21oi_1_long  10     a21oi_1  rise  232.79   222.76    4.96     4.75      205.80       200.27        206.14      200.38
ring11_sg13g2_a21oi_1_long  11     a21oi_1  fall  225.49   225.43    4.73     4.73      230.08       231.22        230.37      231.31
ring11_sg13g2_xnor2_1_base  1      xnor2_1  rise  67.09    66.96     0.02     0.00      48.71        45.05         48.71       45.05
ring11_sg13g2_xnor2_1_base  2      xnor2_1  fall  65.94    68.13     0.03     0.00      59.73        58.52         59.73       58.52
ring11_sg13g2_xnor2_1_base  3      xnor2_1  rise  62.81    62.73     0.02     0.00      46.72        43.78         46.72       43.78
ring11_sg13g2_xnor2_1_base  4      xnor2_1  fall  65.60    67.78     0.03     0.00      59.64        58.40         59.65       58.40
ring11_sg13g2_xnor2_1_base  5      xnor2_1  rise  62.80    62.70     0.02     0.00      46.72        43.77         46.72       43.77
ring11_sg13g2_xnor2_1_base  6      xnor2_1  fall  65.60    67.78     0.03     0.00      59.64        58.40         59.64       58.40
ring11_sg13g2_xnor2_1_base  7      xnor2_1  rise  62.80    62.70     0.02     0.00      46.72        43.77         46.72       43.77
ring11_sg13g2_xnor2_1_base  8      xnor2_1  fall  65.60    67.78     0.03     0.00      59.64        58.40         59.65       58.40
ring11_sg13g2_xnor2_1_base  9      xnor2_1  rise  62.80    62.70     0.02     0.00      46.71        43.77         46.72       43.77
ring11_sg13g2_xnor2_1_base  10     xnor2_1  fall  65.62    67.78     0.03     0.00      59.42        58.40         59.42       58.40
ring11_sg13g2_xnor2_1_base  11     xnor2_1  rise  73.01    72.78     0.18     0.16      58.72        55.98         58.74       55.98
ring11_sg13g2_xnor2_1_base  1      xnor2_1  fall  67.90    69.96     0.02     0.00      59.45        57.94         59.45       57.94
ring11_sg13g2_xnor2_1_base  2      xnor2_1  rise  63.53    63.55     0.03     0.00      47.74        44.90         47.74       44.90
ring11_sg13g2_xnor2_1_base  3      xnor2_1  fall  64.72    66.89     0.02     0.00      58.17        56.95         58.17       56.95
ring11_sg13g2_xnor2_1_base  4      xnor2_1  rise  63.35    63.25     0.03     0.00      47.68        44.82         47.69       44.82
ring11_sg13g2_xnor2_1_base  5      xnor2_1  fall  64.71    66.87     0.02     0.00      58.16        56.94         58.16       56.94
ring11_sg13g2_xnor2_1_base  6      xnor2_1  rise  63.35    63.25     0.03     0.00      47.68        44.82         47.68       44.82
ring11_sg13g2_xnor2_1_base  7      xnor2_1  fall  64.71    66.87     0.02     0.00      58.16        56.94         58.17       56.94
ring11_sg13g2_xnor2_1_base  8      xnor2_1  rise  63.35    63.25     0.03     0.00      47.67        44.82         47.68       44.82
ring11_sg13g2_xnor2_1_base  9      xnor2_1  fall  64.71    66.87     0.02     0.00      58.16        56.94         58.17       56.94
ring11_sg13g2_xnor2_1_base  10     xnor2_1  rise  63.35    63.25     0.03     0.00      47.60        44.82         47.61       44.82
ring11_sg13g2_xnor2_1_base  11     xnor2_1  fall  77.10    79.18     0.18     0.17      74.62        73.20         74.65       73.20
ring11_sg13g2_xnor2_1_long  1      xnor2_1  rise  231.70   226.61    5.57     5.34      204.85       203.32        205.18      203.45
ring11_sg13g2_xnor2_1_long  2      xnor2_1  fall  242.83   242.24    5.60     5.44      254.47       262.40        254.88      262.50
ring11_sg13g2_xnor2_1_long  3      xnor2_1  rise  231.70   226.61    5.57     5.34      204.87       203.32        205.21      203.45
ring11_sg13g2_xnor2_1_long  4      xnor2_1  fall  242.83   242.24    5.60     5.44      254.45       262.40        254.87      262.50
ring11_sg13g2_xnor2_1_long  5      xnor2_1  rise  231.70   226.61    5.57     5.34      204.88       203.32        205.22      203.45
ring11_sg13g2_xnor2_1_long  6      xnor2_1  fall  242.82   242.24    5.61     5.43      254.46       262.40        254.85      262.50
ring11_sg13g2_xnor2_1_long  7      xnor2_1  rise  231.70   226.61    5.57     5.34      204.85       203.32        205.21      203.45
ring11_sg13g2_xnor2_1_long  8      xnor2_1  fall  242.83   242.24    5.60     5.44      254.48       262.40        254.88      262.50
ring11_sg13g2_xnor2_1_long  9      xnor2_1  rise  231.70   226.61    5.57     5.34      204.84       203.32        205.17      203.45
ring11_sg13g2_xnor2_1_long  10     xnor2_1  fall  242.83   242.24    5.60     5.43      254.48       262.40        254.88      262.50
ring11_sg13g2_xnor2_1_long  11     xnor2_1  rise  231.70   226.61    5.57     5.34      204.87       203.32        205.20      203.45
ring11_sg13g2_xnor2_1_long  1      xnor2_1  fall  242.83   242.24    5.60     5.44      254.46       262.40        254.87      262.50
ring11_sg13g2_xnor2_1_long  2      xnor2_1  rise  231.70   226.61    5.57     5.34      204.88       203.32        205.22      203.45
ring11_sg13g2_xnor2_1_long  3      xnor2_1  fall  242.82   242.24    5.61     5.43      254.46       262.40        254.84      262.50
ring11_sg13g2_xnor2_1_long  4      xnor2_1  rise  231.70   226.61    5.57     5.34      204.86       203.32        205.22      203.45
ring11_sg13g2_xnor2_1_long  5      xnor2_1  fall  242.83   242.24    5.60     5.44      254.48       262.40        254.87      262.50
ring11_sg13g2_xnor2_1_long  6      xnor2_1  rise  231.70   226.61    5.57     5.34      204.83       203.32        205.18      203.45
ring11_sg13g2_xnor2_1_long  7      xnor2_1  fall  242.83   242.24    5.60     5.43      254.48       262.40        254.88      262.50
ring11_sg13g2_xnor2_1_long  8      xnor2_1  rise  231.70   226.61    5.57     5.34      204.87       203.32        205.20      203.45
ring11_sg13g2_xnor2_1_long  9      xnor2_1  fall  242.83   242.24    5.60     5.44      254.45       262.40        254.87      262.50
ring11_sg13g2_xnor2_1_long  10     xnor2_1  rise  231.70   226.61    5.57     5.34      204.88       203.32        205.22      203.45
ring11_sg13g2_xnor2_1_long  11     xnor2_1  fall  242.82   242.24    5.61     5.44      254.47       262.40        254.85      262.50
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
