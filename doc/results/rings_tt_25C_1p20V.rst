.. Written by `tresk rings --corner tt_25C_1p20V --write`; do not edit.

Rings at tt_25C_1p20V
=====================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_tt_25C_1p20V.lib and the kit's sg13g2_stdcell_typ_1p20V_25C.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 231 s of ngspice CPU time as recorded, and 10 OpenSTA runs. This command took 232 s of child CPU time and 68 s wall.

Made from:

- library sha256 8f2611996638ca6c4f8defe3adc63b3a04bd6b0dd0328ac4a3e6f0c6342fcc5b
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
ring11_mix_base             1482.258    0.0006   +0.0001   1482.31   0       21.4
ring11_mix_long             5288.875    0.0003   +0.0000   5288.98   0       27.0
ring11_sg13g2_inv_4_base    492.935     0.0001   +0.0000   493.01    0       11.5
ring11_sg13g2_inv_4_long    1527.325    0.0000   -0.0000   1527.38   0       7.1
ring11_sg13g2_nand3_1_base  1357.077    0.0000   +0.0000   1357.17   0       21.6
ring11_sg13g2_nand3_1_long  7261.839    0.0000   +0.0000   7261.98   0       24.5
ring11_sg13g2_a21oi_1_base  1593.492    0.0000   -0.0000   1593.57   0       20.4
ring11_sg13g2_a21oi_1_long  8012.667    0.0000   -0.0000   8012.74   0       23.8
ring11_sg13g2_xnor2_1_base  2197.195    0.0000   -0.0000   2197.20   0       31.6
ring11_sg13g2_xnor2_1_long  8381.921    0.0001   -0.0000   8381.97   0       41.9
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_tt_25C_1p20V.lib
-------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1427.276    -4.076           -4.076             -3.709   -4.076  -4.076
ring11_mix_long             5171.546    -2.948           -3.024             -2.218   -2.948  -2.948
ring11_sg13g2_inv_4_base    459.756     -7.982           -7.983             -6.731   -7.982  -7.982
ring11_sg13g2_inv_4_long    1510.174    -5.799           -6.553             -1.123   -5.799  -5.799
ring11_sg13g2_nand3_1_base  1282.936    -5.791           -5.791             -5.463   -5.791  -5.791
ring11_sg13g2_nand3_1_long  7130.937    -2.295           -2.307             -1.803   -2.295  -2.295
ring11_sg13g2_a21oi_1_base  1552.083    -2.901           -2.901             -2.599   -2.901  -2.901
ring11_sg13g2_a21oi_1_long  7858.908    -2.333           -2.345             -1.919   -2.333  -2.333
ring11_sg13g2_xnor2_1_base  2174.912    -1.415           -1.415             -1.014   -1.415  -1.415
ring11_sg13g2_xnor2_1_long  8299.730    -1.425           -1.437             -0.981   -1.425  -1.425
worst                                   -7.982           -7.983             -6.731   -7.982  -7.982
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
ring11_mix_base             1      inv_4    rise  18.09    16.24     0.01     0.00      10.47        8.39          10.47       8.39
ring11_mix_base             2      nand3_1  fall  30.04    28.98     0.01     0.00      27.70        27.59         27.70       27.59
ring11_mix_base             3      a21oi_1  rise  66.18    63.41     0.02     0.00      58.49        53.76         58.49       53.76
ring11_mix_base             4      xnor2_1  fall  84.89    84.67     0.01     0.00      65.19        62.44         65.19       62.44
ring11_mix_base             5      mux2_1   rise  131.33   127.31    0.04     0.00      79.61        56.49         79.62       56.49
ring11_mix_base             6      inv_4    rise  30.49    25.63     0.01     0.00      22.30        14.75         22.30       14.75
ring11_mix_base             7      nand3_1  fall  33.79    31.24     0.01     0.00      27.21        26.88         27.21       26.88
ring11_mix_base             8      a21oi_1  rise  67.10    64.44     0.03     0.00      60.00        55.39         60.01       55.39
ring11_mix_base             9      xnor2_1  fall  113.00   112.99    0.03     0.00      124.30       99.30         124.34      99.30
ring11_mix_base             10     buf_8    rise  97.44    83.89     0.04     0.00      22.74        18.86         22.75       18.86
ring11_mix_base             11     inv_4    rise  24.43    23.05     0.25     0.25      17.00        15.44         17.13       15.44
ring11_mix_base             1      inv_4    fall  17.01    15.86     0.01     0.00      10.76        9.92          10.76       9.92
ring11_mix_base             2      nand3_1  rise  57.89    57.09     0.01     0.00      59.55        55.41         59.56       55.41
ring11_mix_base             3      a21oi_1  fall  90.65    89.86     0.02     0.00      73.86        67.32         73.87       67.32
ring11_mix_base             4      xnor2_1  rise  80.61    77.22     0.01     0.00      48.31        45.22         48.31       45.22
ring11_mix_base             5      mux2_1   fall  143.27   145.55    0.04     0.00      75.77        55.71         75.80       55.71
ring11_mix_base             6      inv_4    fall  29.57    26.33     0.01     0.00      22.49        17.79         22.49       17.79
ring11_mix_base             7      nand3_1  rise  58.50    57.75     0.01     0.00      57.49        53.22         57.49       53.22
ring11_mix_base             8      a21oi_1  fall  91.86    90.97     0.03     0.00      75.66        69.60         75.67       69.60
ring11_mix_base             9      xnor2_1  rise  101.56   97.69     0.03     0.00      79.63        68.58         79.66       68.58
ring11_mix_base             10     buf_8    fall  88.56    81.13     0.04     0.00      19.95        17.96         19.96       17.96
ring11_mix_base             11     inv_4    fall  25.06    25.47     0.25     0.26      22.26        20.27         22.60       20.27
ring11_mix_long             1      inv_4    rise  59.20    55.13     4.64     4.86      45.75        46.16         46.13       46.66
ring11_mix_long             2      nand3_1  fall  146.05   146.62    4.68     4.70      173.89       174.80        173.98      174.91
ring11_mix_long             3      a21oi_1  rise  292.90   280.35    5.47     5.17      270.66       265.86        270.95      265.96
ring11_mix_long             4      xnor2_1  fall  367.99   364.97    4.74     4.64      377.19       377.24        377.95      377.29
ring11_mix_long             5      mux2_1   rise  314.55   308.79    6.51     6.30      215.57       203.06        219.82      203.24
ring11_mix_long             6      inv_4    rise  107.83   99.46     4.63     4.76      80.64        72.89         80.90       73.26
ring11_mix_long             7      nand3_1  fall  158.25   160.87    4.68     4.70      174.63       176.87        174.73      176.98
ring11_mix_long             8      a21oi_1  rise  292.96   281.20    5.46     5.17      270.62       266.23        270.90      266.33
ring11_mix_long             9      xnor2_1  fall  396.12   393.79    6.18     5.74      436.90       415.40        437.45      415.47
ring11_mix_long             10     buf_8    rise  183.85   172.84    6.14     6.12      49.74        47.62         51.01       48.51
ring11_mix_long             11     inv_4    rise  54.98    53.68     6.19     6.53      46.00        49.60         47.24       50.47
ring11_mix_long             1      inv_4    fall  57.58    57.21     4.67     4.84      52.41        53.87         52.62       54.26
ring11_mix_long             2      nand3_1  rise  289.46   286.68    4.91     4.65      344.42       341.35        344.71      341.42
ring11_mix_long             3      a21oi_1  fall  401.81   393.23    5.49     5.17      385.96       379.93        386.30      380.00
ring11_mix_long             4      xnor2_1  rise  352.11   339.20    4.67     4.62      281.15       272.58        281.80      272.66
ring11_mix_long             5      mux2_1   fall  304.52   301.49    6.38     6.24      164.79       164.43        167.40      164.68
ring11_mix_long             6      inv_4    fall  98.53    94.28     4.62     4.77      79.37        79.72         79.60       79.99
ring11_mix_long             7      nand3_1  rise  296.01   297.53    4.91     4.65      344.59       341.92        344.87      341.98
ring11_mix_long             8      a21oi_1  fall  401.89   393.40    5.49     5.17      385.82       380.00        386.14      380.06
ring11_mix_long             9      xnor2_1  rise  372.71   359.97    6.02     5.65      320.68       298.40        322.28      298.52
ring11_mix_long             10     buf_8    fall  163.77   156.01    6.06     6.02      41.08        40.99         42.21       41.99
ring11_mix_long             11     inv_4    fall  56.95    57.87     6.32     6.55      57.70        59.86         59.33       60.54
ring11_sg13g2_inv_4_base    1      inv_4    rise  23.45    21.18     0.03     0.00      15.47        13.05         15.48       13.05
ring11_sg13g2_inv_4_base    2      inv_4    fall  22.08    21.36     0.04     0.00      18.06        16.45         18.09       16.45
ring11_sg13g2_inv_4_base    3      inv_4    rise  22.18    20.06     0.03     0.00      14.83        12.54         14.84       12.54
ring11_sg13g2_inv_4_base    4      inv_4    fall  21.91    21.16     0.04     0.00      18.00        16.36         18.03       16.36
ring11_sg13g2_inv_4_base    5      inv_4    rise  22.17    20.02     0.03     0.00      14.83        12.53         14.84       12.53
ring11_sg13g2_inv_4_base    6      inv_4    fall  21.91    21.16     0.04     0.00      18.00        16.36         18.03       16.36
ring11_sg13g2_inv_4_base    7      inv_4    rise  22.17    20.02     0.03     0.00      14.83        12.53         14.84       12.53
ring11_sg13g2_inv_4_base    8      inv_4    fall  21.91    21.16     0.04     0.00      18.00        16.36         18.03       16.36
ring11_sg13g2_inv_4_base    9      inv_4    rise  22.17    20.02     0.03     0.00      14.82        12.53         14.83       12.53
ring11_sg13g2_inv_4_base    10     inv_4    fall  21.97    21.16     0.04     0.00      17.78        16.36         17.80       16.36
ring11_sg13g2_inv_4_base    11     inv_4    rise  24.32    22.01     0.25     0.25      17.18        14.99         17.26       15.00
ring11_sg13g2_inv_4_base    1      inv_4    fall  22.77    21.86     0.03     0.00      18.11        16.52         18.13       16.52
ring11_sg13g2_inv_4_base    2      inv_4    rise  22.33    20.31     0.04     0.00      15.04        12.78         15.06       12.78
ring11_sg13g2_inv_4_base    3      inv_4    fall  21.77    21.00     0.03     0.00      17.69        16.11         17.71       16.11
ring11_sg13g2_inv_4_base    4      inv_4    rise  22.26    20.15     0.04     0.00      15.00        12.71         15.01       12.71
ring11_sg13g2_inv_4_base    5      inv_4    fall  21.76    20.97     0.03     0.00      17.69        16.09         17.71       16.09
ring11_sg13g2_inv_4_base    6      inv_4    rise  22.26    20.14     0.04     0.00      15.00        12.71         15.01       12.71
ring11_sg13g2_inv_4_base    7      inv_4    fall  21.76    20.97     0.03     0.00      17.69        16.09         17.71       16.09
ring11_sg13g2_inv_4_base    8      inv_4    rise  22.26    20.14     0.04     0.00      15.00        12.71         15.01       12.71
ring11_sg13g2_inv_4_base    9      inv_4    fall  21.76    20.97     0.03     0.00      17.69        16.09         17.70       16.09
ring11_sg13g2_inv_4_base    10     inv_4    rise  22.29    20.14     0.04     0.00      14.94        12.71         14.95       12.71
ring11_sg13g2_inv_4_base    11     inv_4    fall  24.21    23.30     0.25     0.26      21.03        19.29         21.17       19.29
ring11_sg13g2_inv_4_long    1      inv_4    rise  63.26    61.69     6.17     6.51      50.84        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    2      inv_4    fall  63.12    62.56     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    3      inv_4    rise  63.26    61.69     6.17     6.51      50.84        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    4      inv_4    fall  63.12    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    5      inv_4    rise  63.26    61.69     6.17     6.51      50.84        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    6      inv_4    fall  63.12    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    7      inv_4    rise  63.26    61.69     6.17     6.51      50.84        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    8      inv_4    fall  63.12    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    9      inv_4    rise  63.26    61.69     6.17     6.51      50.84        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    10     inv_4    fall  63.12    62.56     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    11     inv_4    rise  63.26    61.69     6.17     6.51      50.84        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    1      inv_4    fall  63.12    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    2      inv_4    rise  63.26    61.69     6.17     6.51      50.84        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    3      inv_4    fall  63.12    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    4      inv_4    rise  63.26    61.69     6.17     6.51      50.84        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    5      inv_4    fall  63.12    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    6      inv_4    rise  63.26    61.69     6.17     6.51      50.83        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    7      inv_4    fall  63.12    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    8      inv_4    rise  63.26    61.69     6.17     6.51      50.83        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    9      inv_4    fall  63.12    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_inv_4_long    10     inv_4    rise  63.26    61.69     6.17     6.51      50.83        51.19         52.01       52.20
ring11_sg13g2_inv_4_long    11     inv_4    fall  63.11    62.55     6.30     6.54      60.28        62.15         61.74       62.81
ring11_sg13g2_nand3_1_base  1      nand3_1  rise  70.31    67.90     0.01     0.00      61.72        56.17         61.73       56.17
ring11_sg13g2_nand3_1_base  2      nand3_1  fall  53.07    48.48     0.01     0.00      39.87        35.66         39.87       35.66
ring11_sg13g2_nand3_1_base  3      nand3_1  rise  65.77    64.06     0.01     0.00      60.10        54.66         60.10       54.66
ring11_sg13g2_nand3_1_base  4      nand3_1  fall  52.92    47.95     0.01     0.00      39.76        35.36         39.76       35.36
ring11_sg13g2_nand3_1_base  5      nand3_1  rise  65.75    63.96     0.01     0.00      60.09        54.62         60.10       54.62
ring11_sg13g2_nand3_1_base  6      nand3_1  fall  52.92    47.93     0.01     0.00      39.75        35.35         39.75       35.35
ring11_sg13g2_nand3_1_base  7      nand3_1  rise  65.75    63.96     0.01     0.00      60.09        54.62         60.10       54.62
ring11_sg13g2_nand3_1_base  8      nand3_1  fall  52.92    47.93     0.01     0.00      39.76        35.35         39.76       35.35
ring11_sg13g2_nand3_1_base  9      nand3_1  rise  65.75    63.96     0.01     0.00      60.07        54.62         60.08       54.62
ring11_sg13g2_nand3_1_base  10     nand3_1  fall  53.00    47.93     0.01     0.00      39.52        35.35         39.52       35.35
ring11_sg13g2_nand3_1_base  11     nand3_1  rise  86.34    84.18     0.11     0.00      87.14        79.56         87.23       79.56
ring11_sg13g2_nand3_1_base  1      nand3_1  fall  59.43    54.86     0.01     0.00      44.03        39.22         44.03       39.22
ring11_sg13g2_nand3_1_base  2      nand3_1  rise  68.44    67.25     0.01     0.00      63.09        57.52         63.10       57.52
ring11_sg13g2_nand3_1_base  3      nand3_1  fall  52.52    47.87     0.01     0.00      39.10        34.79         39.10       34.79
ring11_sg13g2_nand3_1_base  4      nand3_1  rise  67.38    65.69     0.01     0.00      62.79        56.93         62.81       56.93
ring11_sg13g2_nand3_1_base  5      nand3_1  fall  52.49    47.67     0.01     0.00      39.07        34.67         39.07       34.67
ring11_sg13g2_nand3_1_base  6      nand3_1  rise  67.38    65.65     0.01     0.00      62.79        56.91         62.81       56.91
ring11_sg13g2_nand3_1_base  7      nand3_1  fall  52.49    47.66     0.01     0.00      39.06        34.66         39.06       34.66
ring11_sg13g2_nand3_1_base  8      nand3_1  rise  67.38    65.65     0.01     0.00      62.79        56.91         62.80       56.91
ring11_sg13g2_nand3_1_base  9      nand3_1  fall  52.49    47.66     0.01     0.00      39.05        34.66         39.05       34.66
ring11_sg13g2_nand3_1_base  10     nand3_1  rise  67.48    65.65     0.01     0.00      61.01        56.91         61.01       56.91
ring11_sg13g2_nand3_1_base  11     nand3_1  fall  64.61    59.08     0.10     0.00      51.30        46.65         51.31       46.65
ring11_sg13g2_nand3_1_long  1      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.06      357.80
ring11_sg13g2_nand3_1_long  2      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  3      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.06      357.80
ring11_sg13g2_nand3_1_long  4      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  5      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.06      357.80
ring11_sg13g2_nand3_1_long  6      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  7      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.06      357.80
ring11_sg13g2_nand3_1_long  8      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  9      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.06      357.80
ring11_sg13g2_nand3_1_long  10     nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  11     nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.06      357.80
ring11_sg13g2_nand3_1_long  1      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  2      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.07      357.80
ring11_sg13g2_nand3_1_long  3      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  4      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.07      357.80
ring11_sg13g2_nand3_1_long  5      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  6      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.07      357.80
ring11_sg13g2_nand3_1_long  7      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  8      nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.07      357.80
ring11_sg13g2_nand3_1_long  9      nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_nand3_1_long  10     nand3_1  rise  362.65   361.65    4.70     4.65      355.62       357.74        356.07      357.80
ring11_sg13g2_nand3_1_long  11     nand3_1  fall  288.17   277.29    4.65     4.68      236.89       234.74        236.95      234.83
ring11_sg13g2_a21oi_1_base  1      a21oi_1  rise  76.64    71.56     0.01     0.00      55.44        48.38         55.44       48.38
ring11_sg13g2_a21oi_1_base  2      a21oi_1  fall  73.75    75.49     0.01     0.00      52.77        51.44         52.78       51.44
ring11_sg13g2_a21oi_1_base  3      a21oi_1  rise  67.72    62.84     0.01     0.00      51.09        44.96         51.10       44.96
ring11_sg13g2_a21oi_1_base  4      a21oi_1  fall  73.03    74.31     0.01     0.00      52.65        51.17         52.66       51.17
ring11_sg13g2_a21oi_1_base  5      a21oi_1  rise  67.71    62.74     0.01     0.00      51.07        44.92         51.08       44.92
ring11_sg13g2_a21oi_1_base  6      a21oi_1  fall  73.03    74.30     0.01     0.00      52.64        51.16         52.65       51.16
ring11_sg13g2_a21oi_1_base  7      a21oi_1  rise  67.70    62.74     0.01     0.00      51.07        44.92         51.08       44.92
ring11_sg13g2_a21oi_1_base  8      a21oi_1  fall  73.03    74.30     0.01     0.00      52.64        51.16         52.64       51.16
ring11_sg13g2_a21oi_1_base  9      a21oi_1  rise  67.70    62.74     0.01     0.00      51.08        44.92         51.09       44.92
ring11_sg13g2_a21oi_1_base  10     a21oi_1  fall  73.11    74.30     0.01     0.00      52.07        51.16         52.08       51.16
ring11_sg13g2_a21oi_1_base  11     a21oi_1  rise  83.15    77.70     0.11     0.00      68.48        62.01         68.51       62.01
ring11_sg13g2_a21oi_1_base  1      a21oi_1  fall  76.88    78.26     0.01     0.00      51.77        50.08         51.77       50.08
ring11_sg13g2_a21oi_1_base  2      a21oi_1  rise  68.56    63.74     0.01     0.00      52.46        46.39         52.47       46.39
ring11_sg13g2_a21oi_1_base  3      a21oi_1  fall  71.61    72.93     0.01     0.00      50.18        48.84         50.18       48.84
ring11_sg13g2_a21oi_1_base  4      a21oi_1  rise  68.26    63.26     0.01     0.00      52.34        46.21         52.35       46.21
ring11_sg13g2_a21oi_1_base  5      a21oi_1  fall  71.60    72.87     0.01     0.00      50.17        48.82         50.17       48.82
ring11_sg13g2_a21oi_1_base  6      a21oi_1  rise  68.26    63.25     0.01     0.00      52.35        46.21         52.36       46.21
ring11_sg13g2_a21oi_1_base  7      a21oi_1  fall  71.60    72.86     0.01     0.00      50.18        48.82         50.18       48.82
ring11_sg13g2_a21oi_1_base  8      a21oi_1  rise  68.26    63.25     0.01     0.00      52.35        46.21         52.36       46.21
ring11_sg13g2_a21oi_1_base  9      a21oi_1  fall  71.60    72.86     0.01     0.00      50.18        48.82         50.18       48.82
ring11_sg13g2_a21oi_1_base  10     a21oi_1  rise  68.30    63.25     0.01     0.00      52.33        46.21         52.34       46.21
ring11_sg13g2_a21oi_1_base  11     a21oi_1  fall  91.52    92.54     0.10     0.00      76.76        74.44         76.79       74.44
ring11_sg13g2_a21oi_1_long  1      a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  2      a21oi_1  fall  360.99   363.24    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  3      a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  4      a21oi_1  fall  360.99   363.24    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  5      a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  6      a21oi_1  fall  360.99   363.24    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  7      a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  8      a21oi_1  fall  360.99   363.23    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  9      a21oi_1  rise  357.89   341.89    4.87     4.66      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  10     a21oi_1  fall  360.99   363.23    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  11     a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  1      a21oi_1  fall  360.99   363.23    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  2      a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  3      a21oi_1  fall  360.99   363.23    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  4      a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  5      a21oi_1  fall  360.99   363.24    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  6      a21oi_1  rise  357.89   341.89    4.87     4.66      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  7      a21oi_1  fall  360.99   363.23    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  8      a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  9      a21oi_1  fall  360.99   363.24    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_a21oi_1_long  10     a21oi_1  rise  357.89   341.89    4.87     4.65      295.10       286.30        295.41      286.38
ring11_sg13g2_a21oi_1_long  11     a21oi_1  fall  360.99   363.23    4.67     4.66      352.81       355.75        353.08      355.81
ring11_sg13g2_xnor2_1_base  1      xnor2_1  rise  102.52   99.52     0.02     0.00      66.85        60.81         66.85       60.81
ring11_sg13g2_xnor2_1_base  2      xnor2_1  fall  101.80   102.61    0.03     0.00      87.56        82.73         87.57       82.73
ring11_sg13g2_xnor2_1_base  3      xnor2_1  rise  94.55    92.06     0.02     0.00      63.82        58.30         63.82       58.30
ring11_sg13g2_xnor2_1_base  4      xnor2_1  fall  101.16   101.69    0.03     0.00      87.44        82.56         87.45       82.56
ring11_sg13g2_xnor2_1_base  5      xnor2_1  rise  94.54    92.01     0.02     0.00      63.83        58.29         63.83       58.29
ring11_sg13g2_xnor2_1_base  6      xnor2_1  fall  101.16   101.68    0.03     0.00      87.45        82.56         87.46       82.56
ring11_sg13g2_xnor2_1_base  7      xnor2_1  rise  94.54    92.01     0.02     0.00      63.82        58.29         63.83       58.29
ring11_sg13g2_xnor2_1_base  8      xnor2_1  fall  101.16   101.68    0.03     0.00      87.45        82.56         87.46       82.56
ring11_sg13g2_xnor2_1_base  9      xnor2_1  rise  94.54    92.01     0.02     0.00      63.82        58.29         63.83       58.29
ring11_sg13g2_xnor2_1_base  10     xnor2_1  fall  101.18   101.68    0.03     0.00      87.18        82.56         87.19       82.56
ring11_sg13g2_xnor2_1_base  11     xnor2_1  rise  109.57   106.66    0.16     0.15      81.02        75.73         81.04       75.73
ring11_sg13g2_xnor2_1_base  1      xnor2_1  fall  105.27   105.80    0.02     0.00      86.50        81.41         86.50       81.41
ring11_sg13g2_xnor2_1_base  2      xnor2_1  rise  95.35    93.12     0.03     0.00      65.23        59.85         65.24       59.85
ring11_sg13g2_xnor2_1_base  3      xnor2_1  fall  99.80    100.35    0.02     0.00      85.07        80.22         85.07       80.22
ring11_sg13g2_xnor2_1_base  4      xnor2_1  rise  95.15    92.76     0.03     0.00      65.19        59.73         65.19       59.73
ring11_sg13g2_xnor2_1_base  5      xnor2_1  fall  99.79    100.31    0.02     0.00      85.06        80.21         85.06       80.21
ring11_sg13g2_xnor2_1_base  6      xnor2_1  rise  95.15    92.75     0.03     0.00      65.19        59.73         65.20       59.73
ring11_sg13g2_xnor2_1_base  7      xnor2_1  fall  99.79    100.30    0.02     0.00      85.06        80.21         85.06       80.21
ring11_sg13g2_xnor2_1_base  8      xnor2_1  rise  95.15    92.75     0.03     0.00      65.19        59.73         65.19       59.73
ring11_sg13g2_xnor2_1_base  9      xnor2_1  fall  99.79    100.30    0.02     0.00      85.06        80.21         85.07       80.21
ring11_sg13g2_xnor2_1_base  10     xnor2_1  rise  95.16    92.75     0.03     0.00      65.14        59.73         65.15       59.73
ring11_sg13g2_xnor2_1_base  11     xnor2_1  fall  119.32   119.78    0.16     0.15      111.04       107.48        111.07      107.48
ring11_sg13g2_xnor2_1_long  1      xnor2_1  rise  364.30   356.75    5.49     5.17      292.52       288.84        292.80      288.94
ring11_sg13g2_xnor2_1_long  2      xnor2_1  fall  386.71   387.39    5.51     5.21      387.85       399.21        388.15      399.28
ring11_sg13g2_xnor2_1_long  3      xnor2_1  rise  364.29   356.75    5.48     5.17      292.54       288.84        292.81      288.94
ring11_sg13g2_xnor2_1_long  4      xnor2_1  fall  386.72   387.39    5.49     5.21      387.83       399.21        388.18      399.28
ring11_sg13g2_xnor2_1_long  5      xnor2_1  rise  364.30   356.75    5.49     5.17      292.51       288.84        292.81      288.94
ring11_sg13g2_xnor2_1_long  6      xnor2_1  fall  386.71   387.39    5.50     5.21      387.84       399.21        388.16      399.28
ring11_sg13g2_xnor2_1_long  7      xnor2_1  rise  364.29   356.75    5.48     5.17      292.55       288.84        292.79      288.94
ring11_sg13g2_xnor2_1_long  8      xnor2_1  fall  386.72   387.39    5.49     5.21      387.84       399.21        388.18      399.28
ring11_sg13g2_xnor2_1_long  9      xnor2_1  rise  364.30   356.75    5.49     5.17      292.49       288.84        292.82      288.94
ring11_sg13g2_xnor2_1_long  10     xnor2_1  fall  386.72   387.39    5.50     5.21      387.83       399.21        388.17      399.28
ring11_sg13g2_xnor2_1_long  11     xnor2_1  rise  364.29   356.75    5.48     5.17      292.55       288.84        292.76      288.94
ring11_sg13g2_xnor2_1_long  1      xnor2_1  fall  386.72   387.39    5.50     5.21      387.85       399.21        388.15      399.28
ring11_sg13g2_xnor2_1_long  2      xnor2_1  rise  364.29   356.75    5.49     5.17      292.49       288.84        292.83      288.94
ring11_sg13g2_xnor2_1_long  3      xnor2_1  fall  386.72   387.39    5.49     5.21      387.81       399.21        388.18      399.28
ring11_sg13g2_xnor2_1_long  4      xnor2_1  rise  364.30   356.75    5.48     5.17      292.54       288.84        292.77      288.94
ring11_sg13g2_xnor2_1_long  5      xnor2_1  fall  386.72   387.39    5.50     5.21      387.85       399.21        388.15      399.28
ring11_sg13g2_xnor2_1_long  6      xnor2_1  rise  364.29   356.75    5.49     5.17      292.49       288.84        292.83      288.94
ring11_sg13g2_xnor2_1_long  7      xnor2_1  fall  386.72   387.39    5.49     5.21      387.81       399.21        388.19      399.28
ring11_sg13g2_xnor2_1_long  8      xnor2_1  rise  364.30   356.75    5.48     5.17      292.54       288.84        292.77      288.94
ring11_sg13g2_xnor2_1_long  9      xnor2_1  fall  386.72   387.39    5.50     5.21      387.85       399.21        388.15      399.28
ring11_sg13g2_xnor2_1_long  10     xnor2_1  rise  364.29   356.75    5.49     5.17      292.49       288.84        292.83      288.94
ring11_sg13g2_xnor2_1_long  11     xnor2_1  fall  386.72   387.39    5.49     5.21      387.81       399.21        388.19      399.28
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
