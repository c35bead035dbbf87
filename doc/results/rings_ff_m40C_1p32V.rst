.. Written by `tresk rings --corner ff_m40C_1p32V --write`; do not edit.

Rings at ff_m40C_1p32V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ff_m40C_1p32V.lib and the kit's sg13g2_stdcell_fast_1p32V_m40C.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 211 s of ngspice CPU time as recorded, and 10 OpenSTA runs. This command took 212 s of child CPU time and 55 s wall.

Made from:

- library sha256 e7ece93c9c9040f022c1df046683c7d67b941ab0151d01df76340d83c012a39e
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
ring11_mix_base             983.141     0.0007   -0.0001   983.24    0       20.7
ring11_mix_long             3439.173    0.0000   -0.0000   3439.07   0       20.1
ring11_sg13g2_inv_4_base    330.339     0.0001   -0.0000   330.37    0       10.7
ring11_sg13g2_inv_4_long    1037.863    0.0001   +0.0000   1037.99   0       7.5
ring11_sg13g2_nand3_1_base  906.011     0.0001   +0.0000   906.20    0       25.5
ring11_sg13g2_nand3_1_long  4802.149    0.0000   -0.0000   4802.63   0       22.8
ring11_sg13g2_a21oi_1_base  1050.101    0.0001   -0.0000   1050.28   0       19.4
ring11_sg13g2_a21oi_1_long  5147.602    0.0001   +0.0000   5148.10   0       22.9
ring11_sg13g2_xnor2_1_base  1441.315    0.0001   +0.0000   1441.44   0       27.5
ring11_sg13g2_xnor2_1_long  5342.646    0.0001   -0.0000   5343.18   0       33.9
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ff_m40C_1p32V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             948.952     -4.087           -4.088             -3.477   -4.087  -4.087
ring11_mix_long             3349.395    -3.456           -3.596             -2.610   -3.456  -3.456
ring11_sg13g2_inv_4_base    312.096     -6.973           -6.975             -5.522   -6.973  -6.973
ring11_sg13g2_inv_4_long    1007.637    -6.660           -7.999             -2.912   -6.660  -6.660
ring11_sg13g2_nand3_1_base  857.009     -6.062           -6.062             -5.409   -6.062  -6.062
ring11_sg13g2_nand3_1_long  4719.358    -2.514           -2.541             -1.724   -2.514  -2.514
ring11_sg13g2_a21oi_1_base  1024.464    -3.083           -3.083             -2.441   -3.083  -3.083
ring11_sg13g2_a21oi_1_long  5027.966    -2.942           -2.959             -2.324   -2.942  -2.942
ring11_sg13g2_xnor2_1_base  1428.830    -1.632           -1.632             -0.866   -1.632  -1.632
ring11_sg13g2_xnor2_1_long  5240.786    -2.604           -2.621             -1.907   -2.604  -2.604
worst                                   -6.973           -7.999             -5.522   -6.973  -6.973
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
ring11_mix_base             1      inv_4    rise  11.82    10.79     0.01     0.00      7.30         5.87          7.30        5.87
ring11_mix_base             2      nand3_1  fall  19.53    18.80     0.01     0.00      18.10        17.89         18.10       17.89
ring11_mix_base             3      a21oi_1  rise  45.77    44.30     0.02     0.00      43.38        40.30         43.38       40.30
ring11_mix_base             4      xnor2_1  fall  54.72    54.50     0.01     0.00      44.20        42.01         44.21       42.01
ring11_mix_base             5      mux2_1   rise  88.45    85.81     0.04     0.00      54.69        39.68         54.69       39.68
ring11_mix_base             6      inv_4    rise  19.43    16.40     0.01     0.00      15.29        10.31         15.29       10.31
ring11_mix_base             7      nand3_1  fall  21.79    20.34     0.01     0.00      17.91        17.52         17.91       17.52
ring11_mix_base             8      a21oi_1  rise  46.46    45.08     0.03     0.00      44.35        41.44         44.36       41.44
ring11_mix_base             9      xnor2_1  fall  74.00    73.77     0.03     0.00      84.74        66.85         84.77       66.85
ring11_mix_base             10     buf_8    rise  63.35    55.26     0.05     0.00      15.90        13.32         15.92       13.32
ring11_mix_base             11     inv_4    rise  16.40    15.84     0.27     0.27      12.46        11.29         12.67       11.30
ring11_mix_base             1      inv_4    fall  11.13    10.47     0.01     0.00      7.53         6.77          7.53        6.77
ring11_mix_base             2      nand3_1  rise  40.40    40.44     0.02     0.00      43.82        40.49         43.83       40.49
ring11_mix_base             3      a21oi_1  fall  58.84    58.45     0.02     0.00      50.60        45.44         50.61       45.44
ring11_mix_base             4      xnor2_1  rise  52.93    50.76     0.01     0.00      34.98        32.80         34.98       32.80
ring11_mix_base             5      mux2_1   fall  94.55    95.48     0.04     0.00      53.40        38.77         53.42       38.77
ring11_mix_base             6      inv_4    fall  18.42    16.14     0.01     0.00      15.53        11.98         15.53       11.98
ring11_mix_base             7      nand3_1  rise  40.55    40.46     0.01     0.00      42.39        38.72         42.40       38.72
ring11_mix_base             8      a21oi_1  fall  59.67    59.14     0.03     0.00      51.58        46.83         51.59       46.83
ring11_mix_base             9      xnor2_1  rise  68.31    65.88     0.03     0.00      60.91        50.85         60.94       50.85
ring11_mix_base             10     buf_8    fall  59.13    53.42     0.05     0.00      14.22        12.68         14.24       12.68
ring11_mix_base             11     inv_4    fall  16.46    16.88     0.28     0.28      15.57        13.84         16.00       13.85
ring11_mix_long             1      inv_4    rise  38.12    35.05     4.68     4.99      32.05        32.41         32.75       33.10
ring11_mix_long             2      nand3_1  fall  93.73    93.15     4.74     4.76      112.92       112.97        113.07      113.15
ring11_mix_long             3      a21oi_1  rise  194.52   186.25    5.57     5.31      191.71       188.56        192.06      188.70
ring11_mix_long             4      xnor2_1  fall  230.92   226.95    4.81     4.70      246.57       244.71        247.31      244.80
ring11_mix_long             5      mux2_1   rise  199.23   194.79    6.80     6.57      143.47       134.53        147.87      134.84
ring11_mix_long             6      inv_4    rise  66.08    59.50     4.65     4.89      53.82        50.91         54.23       51.33
ring11_mix_long             7      nand3_1  fall  100.64   102.10    4.73     4.77      113.56       115.52        113.76      115.69
ring11_mix_long             8      a21oi_1  rise  194.56   187.37    5.57     5.31      191.67       188.91        192.02      189.05
ring11_mix_long             9      xnor2_1  fall  249.81   246.00    6.43     5.91      287.86       271.09        288.33      271.21
ring11_mix_long             10     buf_8    rise  113.45   106.38    6.26     6.24      33.59        32.81         35.59       34.20
ring11_mix_long             11     inv_4    rise  35.75    34.26     6.39     6.95      32.99        35.80         34.96       37.10
ring11_mix_long             1      inv_4    fall  37.31    36.04     4.71     4.78      35.92        36.59         36.43       37.18
ring11_mix_long             2      nand3_1  rise  199.10   197.22    4.98     4.72      245.19       243.02        245.53      243.10
ring11_mix_long             3      a21oi_1  fall  251.70   245.40    5.59     5.28      254.38       249.05        254.79      249.16
ring11_mix_long             4      xnor2_1  rise  223.09   214.28    4.74     4.68      196.45       190.55        197.17      190.66
ring11_mix_long             5      mux2_1   fall  195.78   195.15    6.66     6.54      116.44       115.50        119.90      115.89
ring11_mix_long             6      inv_4    fall  60.99    57.07     4.64     4.82      54.30        53.67         54.56       54.06
ring11_mix_long             7      nand3_1  rise  203.35   203.84    4.98     4.73      245.35       243.33        245.69      243.41
ring11_mix_long             8      a21oi_1  fall  251.73   245.48    5.60     5.28      254.27       249.09        254.66      249.20
ring11_mix_long             9      xnor2_1  rise  237.97   229.14    6.27     5.83      227.02       209.75        229.37      209.91
ring11_mix_long             10     buf_8    fall  103.23   97.47     6.17     6.17      28.92        29.33         30.70       30.86
ring11_mix_long             11     inv_4    fall  36.58    36.47     6.55     6.84      39.54        41.16         41.79       42.25
ring11_sg13g2_inv_4_base    1      inv_4    rise  15.67    14.51     0.04     0.00      11.18        9.50          11.20       9.50
ring11_sg13g2_inv_4_base    2      inv_4    fall  14.73    14.27     0.05     0.00      12.70        11.40         12.73       11.40
ring11_sg13g2_inv_4_base    3      inv_4    rise  14.90    13.84     0.04     0.00      10.72        9.18          10.74       9.18
ring11_sg13g2_inv_4_base    4      inv_4    fall  14.62    14.14     0.05     0.00      12.65        11.34         12.68       11.34
ring11_sg13g2_inv_4_base    5      inv_4    rise  14.89    13.82     0.04     0.00      10.71        9.17          10.73       9.17
ring11_sg13g2_inv_4_base    6      inv_4    fall  14.62    14.14     0.05     0.00      12.65        11.34         12.68       11.34
ring11_sg13g2_inv_4_base    7      inv_4    rise  14.89    13.81     0.04     0.00      10.72        9.17          10.73       9.17
ring11_sg13g2_inv_4_base    8      inv_4    fall  14.62    14.14     0.05     0.00      12.65        11.34         12.68       11.34
ring11_sg13g2_inv_4_base    9      inv_4    rise  14.89    13.82     0.04     0.00      10.71        9.17          10.72       9.17
ring11_sg13g2_inv_4_base    10     inv_4    fall  14.65    14.14     0.05     0.00      12.48        11.34         12.50       11.34
ring11_sg13g2_inv_4_base    11     inv_4    rise  16.28    15.08     0.27     0.27      12.34        10.94         12.45       10.95
ring11_sg13g2_inv_4_base    1      inv_4    fall  15.17    14.69     0.04     0.00      12.83        11.43         12.85       11.43
ring11_sg13g2_inv_4_base    2      inv_4    rise  15.03    14.00     0.05     0.00      10.88        9.34          10.90       9.34
ring11_sg13g2_inv_4_base    3      inv_4    fall  14.53    14.04     0.04     0.00      12.46        11.17         12.48       11.17
ring11_sg13g2_inv_4_base    4      inv_4    rise  14.96    13.89     0.05     0.00      10.84        9.30          10.86       9.30
ring11_sg13g2_inv_4_base    5      inv_4    fall  14.52    14.02     0.04     0.00      12.45        11.16         12.48       11.16
ring11_sg13g2_inv_4_base    6      inv_4    rise  14.96    13.89     0.05     0.00      10.84        9.30          10.86       9.30
ring11_sg13g2_inv_4_base    7      inv_4    fall  14.52    14.02     0.04     0.00      12.45        11.16         12.47       11.16
ring11_sg13g2_inv_4_base    8      inv_4    rise  14.96    13.89     0.05     0.00      10.84        9.30          10.85       9.30
ring11_sg13g2_inv_4_base    9      inv_4    fall  14.52    14.02     0.04     0.00      12.45        11.16         12.47       11.16
ring11_sg13g2_inv_4_base    10     inv_4    rise  14.98    13.89     0.05     0.00      10.77        9.30          10.79       9.30
ring11_sg13g2_inv_4_base    11     inv_4    fall  16.06    15.49     0.28     0.28      14.60        13.28         14.77       13.29
ring11_sg13g2_inv_4_long    1      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.95       39.47
ring11_sg13g2_inv_4_long    2      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    3      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.95       39.47
ring11_sg13g2_inv_4_long    4      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    5      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.95       39.47
ring11_sg13g2_inv_4_long    6      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    7      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.95       39.47
ring11_sg13g2_inv_4_long    8      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    9      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.95       39.47
ring11_sg13g2_inv_4_long    10     inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    11     inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.94       39.47
ring11_sg13g2_inv_4_long    1      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    2      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.94       39.47
ring11_sg13g2_inv_4_long    3      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    4      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.94       39.47
ring11_sg13g2_inv_4_long    5      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    6      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.94       39.47
ring11_sg13g2_inv_4_long    7      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    8      inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.94       39.47
ring11_sg13g2_inv_4_long    9      inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_inv_4_long    10     inv_4    rise  40.83    38.16     6.36     6.92      36.16        38.26         37.94       39.47
ring11_sg13g2_inv_4_long    11     inv_4    fall  40.67    39.69     6.50     6.84      41.68        43.29         43.74       44.32
ring11_sg13g2_nand3_1_base  1      nand3_1  rise  47.65    46.44     0.01     0.00      45.90        40.32         45.92       40.32
ring11_sg13g2_nand3_1_base  2      nand3_1  fall  34.42    31.00     0.01     0.00      27.39        23.84         27.39       23.84
ring11_sg13g2_nand3_1_base  3      nand3_1  rise  44.92    44.12     0.01     0.00      44.82        39.54         44.84       39.54
ring11_sg13g2_nand3_1_base  4      nand3_1  fall  34.35    30.81     0.01     0.00      27.30        23.68         27.31       23.68
ring11_sg13g2_nand3_1_base  5      nand3_1  rise  44.91    44.07     0.01     0.00      44.82        39.53         44.83       39.53
ring11_sg13g2_nand3_1_base  6      nand3_1  fall  34.35    30.80     0.01     0.00      27.30        23.68         27.31       23.68
ring11_sg13g2_nand3_1_base  7      nand3_1  rise  44.91    44.07     0.01     0.00      44.82        39.53         44.83       39.53
ring11_sg13g2_nand3_1_base  8      nand3_1  fall  34.35    30.80     0.01     0.00      27.30        23.68         27.31       23.68
ring11_sg13g2_nand3_1_base  9      nand3_1  rise  44.91    44.07     0.01     0.00      44.81        39.53         44.82       39.53
ring11_sg13g2_nand3_1_base  10     nand3_1  fall  34.40    30.80     0.01     0.00      27.12        23.68         27.12       23.68
ring11_sg13g2_nand3_1_base  11     nand3_1  rise  59.22    58.01     0.12     0.00      64.39        57.23         64.51       57.23
ring11_sg13g2_nand3_1_base  1      nand3_1  fall  37.89    34.52     0.01     0.00      30.33        26.60         30.33       26.60
ring11_sg13g2_nand3_1_base  2      nand3_1  rise  46.79    46.38     0.02     0.00      47.11        41.49         47.12       41.49
ring11_sg13g2_nand3_1_base  3      nand3_1  fall  33.99    30.58     0.01     0.00      26.90        23.35         26.90       23.35
ring11_sg13g2_nand3_1_base  4      nand3_1  rise  46.09    45.30     0.02     0.00      46.87        41.18         46.89       41.18
ring11_sg13g2_nand3_1_base  5      nand3_1  fall  33.98    30.50     0.01     0.00      26.88        23.28         26.88       23.28
ring11_sg13g2_nand3_1_base  6      nand3_1  rise  46.09    45.28     0.02     0.00      46.87        41.18         46.89       41.18
ring11_sg13g2_nand3_1_base  7      nand3_1  fall  33.98    30.50     0.01     0.00      26.87        23.28         26.88       23.28
ring11_sg13g2_nand3_1_base  8      nand3_1  rise  46.09    45.28     0.02     0.00      46.88        41.17         46.89       41.17
ring11_sg13g2_nand3_1_base  9      nand3_1  fall  33.98    30.50     0.01     0.00      26.86        23.28         26.86       23.28
ring11_sg13g2_nand3_1_base  10     nand3_1  rise  46.14    45.28     0.02     0.00      44.94        41.17         44.95       41.17
ring11_sg13g2_nand3_1_base  11     nand3_1  fall  42.10    37.91     0.11     0.00      34.86        31.01         34.87       31.01
ring11_sg13g2_nand3_1_long  1      nand3_1  rise  244.43   244.52    4.77     4.71      252.99       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  2      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.79      158.36
ring11_sg13g2_nand3_1_long  3      nand3_1  rise  244.43   244.52    4.77     4.71      252.99       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  4      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.79      158.36
ring11_sg13g2_nand3_1_long  5      nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  6      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.79      158.36
ring11_sg13g2_nand3_1_long  7      nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  8      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.79      158.36
ring11_sg13g2_nand3_1_long  9      nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  10     nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.79      158.36
ring11_sg13g2_nand3_1_long  11     nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  1      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.79      158.36
ring11_sg13g2_nand3_1_long  2      nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  3      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.79      158.36
ring11_sg13g2_nand3_1_long  4      nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  5      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.79      158.36
ring11_sg13g2_nand3_1_long  6      nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  7      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.78      158.36
ring11_sg13g2_nand3_1_long  8      nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  9      nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.78      158.36
ring11_sg13g2_nand3_1_long  10     nand3_1  rise  244.43   244.52    4.77     4.71      253.00       252.98        253.62      253.06
ring11_sg13g2_nand3_1_long  11     nand3_1  fall  182.67   175.07    4.69     4.73      160.66       158.22        160.78      158.36
ring11_sg13g2_a21oi_1_base  1      a21oi_1  rise  50.84    47.84     0.01     0.00      40.31        35.07         40.32       35.07
ring11_sg13g2_a21oi_1_base  2      a21oi_1  fall  47.54    48.40     0.01     0.00      35.40        33.84         35.41       33.84
ring11_sg13g2_a21oi_1_base  3      a21oi_1  rise  45.63    42.85     0.01     0.00      37.48        32.84         37.48       32.84
ring11_sg13g2_a21oi_1_base  4      a21oi_1  fall  47.17    47.80     0.01     0.00      35.29        33.63         35.29       33.63
ring11_sg13g2_a21oi_1_base  5      a21oi_1  rise  45.61    42.78     0.01     0.00      37.47        32.80         37.47       32.80
ring11_sg13g2_a21oi_1_base  6      a21oi_1  fall  47.17    47.79     0.01     0.00      35.28        33.62         35.29       33.62
ring11_sg13g2_a21oi_1_base  7      a21oi_1  rise  45.61    42.78     0.01     0.00      37.47        32.80         37.47       32.80
ring11_sg13g2_a21oi_1_base  8      a21oi_1  fall  47.17    47.79     0.01     0.00      35.29        33.62         35.29       33.62
ring11_sg13g2_a21oi_1_base  9      a21oi_1  rise  45.61    42.78     0.01     0.00      37.46        32.80         37.47       32.80
ring11_sg13g2_a21oi_1_base  10     a21oi_1  fall  47.23    47.79     0.01     0.00      34.86        33.62         34.86       33.62
ring11_sg13g2_a21oi_1_base  11     a21oi_1  rise  56.15    52.87     0.11     0.00      49.62        44.71         49.66       44.71
ring11_sg13g2_a21oi_1_base  1      a21oi_1  fall  49.19    49.76     0.01     0.00      35.16        33.23         35.16       33.23
ring11_sg13g2_a21oi_1_base  2      a21oi_1  rise  46.38    43.61     0.02     0.00      38.51        33.88         38.52       33.88
ring11_sg13g2_a21oi_1_base  3      a21oi_1  fall  46.23    46.87     0.01     0.00      33.77        32.18         33.77       32.18
ring11_sg13g2_a21oi_1_base  4      a21oi_1  rise  46.10    43.25     0.02     0.00      38.38        33.72         38.39       33.72
ring11_sg13g2_a21oi_1_base  5      a21oi_1  fall  46.22    46.83     0.01     0.00      33.76        32.17         33.76       32.17
ring11_sg13g2_a21oi_1_base  6      a21oi_1  rise  46.10    43.25     0.02     0.00      38.38        33.72         38.38       33.72
ring11_sg13g2_a21oi_1_base  7      a21oi_1  fall  46.22    46.83     0.01     0.00      33.77        32.17         33.77       32.17
ring11_sg13g2_a21oi_1_base  8      a21oi_1  rise  46.10    43.25     0.02     0.00      38.38        33.72         38.39       33.72
ring11_sg13g2_a21oi_1_base  9      a21oi_1  fall  46.22    46.83     0.01     0.00      33.76        32.17         33.76       32.17
ring11_sg13g2_a21oi_1_base  10     a21oi_1  rise  46.13    43.25     0.02     0.00      38.28        33.72         38.29       33.72
ring11_sg13g2_a21oi_1_base  11     a21oi_1  fall  58.97    59.28     0.11     0.00      50.58        48.45         50.62       48.45
ring11_sg13g2_a21oi_1_long  1      a21oi_1  rise  232.79   222.45    4.96     4.73      205.79       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  2      a21oi_1  fall  225.49   225.19    4.73     4.71      230.08       230.95        230.38      231.04
ring11_sg13g2_a21oi_1_long  3      a21oi_1  rise  232.79   222.45    4.96     4.74      205.79       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  4      a21oi_1  fall  225.49   225.19    4.73     4.72      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  5      a21oi_1  rise  232.79   222.45    4.96     4.74      205.79       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  6      a21oi_1  fall  225.49   225.19    4.73     4.72      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  7      a21oi_1  rise  232.79   222.45    4.96     4.73      205.79       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  8      a21oi_1  fall  225.49   225.19    4.73     4.72      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  9      a21oi_1  rise  232.79   222.45    4.96     4.74      205.80       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  10     a21oi_1  fall  225.49   225.19    4.73     4.72      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  11     a21oi_1  rise  232.79   222.45    4.96     4.73      205.80       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  1      a21oi_1  fall  225.49   225.19    4.73     4.71      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  2      a21oi_1  rise  232.79   222.45    4.96     4.73      205.80       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  3      a21oi_1  fall  225.49   225.19    4.73     4.72      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  4      a21oi_1  rise  232.79   222.45    4.96     4.73      205.80       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  5      a21oi_1  fall  225.49   225.19    4.73     4.71      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  6      a21oi_1  rise  232.79   222.45    4.96     4.73      205.80       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  7      a21oi_1  fall  225.49   225.19    4.73     4.72      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  8      a21oi_1  rise  232.79   222.45    4.96     4.73      205.80       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  9      a21oi_1  fall  225.49   225.19    4.73     4.72      230.08       230.95        230.37      231.04
ring11_sg13g2_a21oi_1_long  10     a21oi_1  rise  232.79   222.45    4.96     4.74      205.80       199.96        206.14      200.07
ring11_sg13g2_a21oi_1_long  11     a21oi_1  fall  225.49   225.19    4.73     4.72      230.08       230.95        230.37      231.04
ring11_sg13g2_xnor2_1_base  1      xnor2_1  rise  67.09    65.90     0.02     0.00      48.71        44.27         48.71       44.27
ring11_sg13g2_xnor2_1_base  2      xnor2_1  fall  65.94    66.12     0.03     0.00      59.73        56.12         59.73       56.12
ring11_sg13g2_xnor2_1_base  3      xnor2_1  rise  62.81    61.58     0.02     0.00      46.72        43.06         46.72       43.06
ring11_sg13g2_xnor2_1_base  4      xnor2_1  fall  65.60    65.79     0.03     0.00      59.64        56.01         59.65       56.01
ring11_sg13g2_xnor2_1_base  5      xnor2_1  rise  62.80    61.55     0.02     0.00      46.72        43.05         46.72       43.05
ring11_sg13g2_xnor2_1_base  6      xnor2_1  fall  65.60    65.79     0.03     0.00      59.64        56.01         59.64       56.01
ring11_sg13g2_xnor2_1_base  7      xnor2_1  rise  62.80    61.55     0.02     0.00      46.72        43.05         46.72       43.05
ring11_sg13g2_xnor2_1_base  8      xnor2_1  fall  65.60    65.79     0.03     0.00      59.64        56.01         59.65       56.01
ring11_sg13g2_xnor2_1_base  9      xnor2_1  rise  62.80    61.55     0.02     0.00      46.71        43.05         46.72       43.05
ring11_sg13g2_xnor2_1_base  10     xnor2_1  fall  65.62    65.79     0.03     0.00      59.42        56.01         59.42       56.01
ring11_sg13g2_xnor2_1_base  11     xnor2_1  rise  73.01    71.62     0.18     0.16      58.72        55.26         58.74       55.26
ring11_sg13g2_xnor2_1_base  1      xnor2_1  fall  67.90    67.94     0.02     0.00      59.45        55.57         59.45       55.57
ring11_sg13g2_xnor2_1_base  2      xnor2_1  rise  63.53    62.39     0.03     0.00      47.74        44.18         47.74       44.18
ring11_sg13g2_xnor2_1_base  3      xnor2_1  fall  64.72    64.90     0.02     0.00      58.17        54.56         58.17       54.56
ring11_sg13g2_xnor2_1_base  4      xnor2_1  rise  63.35    62.10     0.03     0.00      47.68        44.09         47.69       44.09
ring11_sg13g2_xnor2_1_base  5      xnor2_1  fall  64.71    64.88     0.02     0.00      58.16        54.55         58.16       54.55
ring11_sg13g2_xnor2_1_base  6      xnor2_1  rise  63.35    62.09     0.03     0.00      47.68        44.09         47.68       44.09
ring11_sg13g2_xnor2_1_base  7      xnor2_1  fall  64.71    64.88     0.02     0.00      58.16        54.55         58.17       54.55
ring11_sg13g2_xnor2_1_base  8      xnor2_1  rise  63.35    62.09     0.03     0.00      47.67        44.09         47.68       44.09
ring11_sg13g2_xnor2_1_base  9      xnor2_1  fall  64.71    64.88     0.02     0.00      58.16        54.55         58.17       54.55
ring11_sg13g2_xnor2_1_base  10     xnor2_1  rise  63.35    62.09     0.03     0.00      47.60        44.09         47.61       44.09
ring11_sg13g2_xnor2_1_base  11     xnor2_1  fall  77.10    77.26     0.18     0.16      74.62        70.79         74.65       70.79
ring11_sg13g2_xnor2_1_long  1      xnor2_1  rise  231.70   225.46    5.57     5.31      204.85       202.46        205.18      202.59
ring11_sg13g2_xnor2_1_long  2      xnor2_1  fall  242.83   240.33    5.60     5.33      254.47       259.76        254.88      259.86
ring11_sg13g2_xnor2_1_long  3      xnor2_1  rise  231.70   225.46    5.57     5.31      204.87       202.46        205.21      202.59
ring11_sg13g2_xnor2_1_long  4      xnor2_1  fall  242.83   240.33    5.60     5.33      254.45       259.76        254.87      259.86
ring11_sg13g2_xnor2_1_long  5      xnor2_1  rise  231.70   225.46    5.57     5.31      204.88       202.46        205.22      202.59
ring11_sg13g2_xnor2_1_long  6      xnor2_1  fall  242.82   240.33    5.61     5.33      254.46       259.76        254.85      259.86
ring11_sg13g2_xnor2_1_long  7      xnor2_1  rise  231.70   225.46    5.57     5.31      204.85       202.46        205.21      202.59
ring11_sg13g2_xnor2_1_long  8      xnor2_1  fall  242.83   240.33    5.60     5.33      254.48       259.76        254.88      259.86
ring11_sg13g2_xnor2_1_long  9      xnor2_1  rise  231.70   225.46    5.57     5.31      204.84       202.46        205.17      202.59
ring11_sg13g2_xnor2_1_long  10     xnor2_1  fall  242.83   240.33    5.60     5.33      254.48       259.76        254.88      259.86
ring11_sg13g2_xnor2_1_long  11     xnor2_1  rise  231.70   225.46    5.57     5.31      204.87       202.46        205.20      202.59
ring11_sg13g2_xnor2_1_long  1      xnor2_1  fall  242.83   240.33    5.60     5.33      254.46       259.76        254.87      259.86
ring11_sg13g2_xnor2_1_long  2      xnor2_1  rise  231.70   225.46    5.57     5.31      204.88       202.46        205.22      202.59
ring11_sg13g2_xnor2_1_long  3      xnor2_1  fall  242.82   240.34    5.61     5.33      254.46       259.76        254.84      259.86
ring11_sg13g2_xnor2_1_long  4      xnor2_1  rise  231.70   225.46    5.57     5.31      204.86       202.46        205.22      202.59
ring11_sg13g2_xnor2_1_long  5      xnor2_1  fall  242.83   240.34    5.60     5.33      254.48       259.76        254.87      259.86
ring11_sg13g2_xnor2_1_long  6      xnor2_1  rise  231.70   225.46    5.57     5.31      204.83       202.46        205.18      202.59
ring11_sg13g2_xnor2_1_long  7      xnor2_1  fall  242.83   240.33    5.60     5.33      254.48       259.76        254.88      259.86
ring11_sg13g2_xnor2_1_long  8      xnor2_1  rise  231.70   225.46    5.57     5.31      204.87       202.46        205.20      202.59
ring11_sg13g2_xnor2_1_long  9      xnor2_1  fall  242.83   240.34    5.60     5.33      254.45       259.76        254.87      259.86
ring11_sg13g2_xnor2_1_long  10     xnor2_1  rise  231.70   225.46    5.57     5.31      204.88       202.46        205.22      202.59
ring11_sg13g2_xnor2_1_long  11     xnor2_1  fall  242.82   240.33    5.61     5.33      254.47       259.76        254.85      259.86
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
