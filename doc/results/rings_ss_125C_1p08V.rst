.. Written by `tresk rings --corner ss_125C_1p08V --write`; do not edit.

Rings at ss_125C_1p08V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ss_125C_1p08V.lib and the kit's sg13g2_stdcell_slow_1p08V_125C.lib.

Runs: 10 ngspice rings, whose runs took 238 s of ngspice CPU time as their records hold it, and 10 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 1 s of child CPU time and 1 s wall.

Made from:

- library sha256 de6dd110f78af36b48273e18f85380c741c3c2d10b6e00eb2c979b0083217ce6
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
ring11_mix_base             2360.244    0.0000   -0.0000   2360.23   0       20.9
ring11_mix_long             8574.748    0.0002   -0.0001   8574.75   0       24.0
ring11_sg13g2_inv_4_base    768.229     0.0002   +0.0000   768.38    0       11.0
ring11_sg13g2_inv_4_long    2369.782    0.0000   +0.0000   2369.77   0       6.6
ring11_sg13g2_nand3_1_base  2212.895    0.0000   -0.0000   2212.89   0       20.7
ring11_sg13g2_nand3_1_long  11888.876   0.0000   -0.0000   11888.66  0       27.3
ring11_sg13g2_a21oi_1_base  2551.693    0.0000   -0.0000   2551.66   0       23.0
ring11_sg13g2_a21oi_1_long  12992.241   0.0000   -0.0000   12991.93  0       25.4
ring11_sg13g2_xnor2_1_base  3511.544    0.0000   -0.0000   3511.40   0       33.2
ring11_sg13g2_xnor2_1_long  13679.605   0.0001   -0.0000   13679.21  0       46.0
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ss_125C_1p08V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             2345.917    -0.805           -0.805             -0.607   -0.805  -0.805
ring11_mix_long             8468.121    -1.972           -2.012             -1.244   -1.972  -1.972
ring11_sg13g2_inv_4_base    748.579     -3.985           -3.986             -2.558   -3.985  -3.985
ring11_sg13g2_inv_4_long    2384.918    -3.222           -3.554             +0.639   -3.222  -3.222
ring11_sg13g2_nand3_1_base  2108.529    -4.955           -4.956             -4.716   -4.955  -4.955
ring11_sg13g2_nand3_1_long  11752.579   -2.122           -2.128             -1.146   -2.122  -2.122
ring11_sg13g2_a21oi_1_base  2531.029    -0.931           -0.931             -0.810   -0.931  -0.931
ring11_sg13g2_a21oi_1_long  12826.562   -2.030           -2.034             -1.275   -2.030  -2.030
ring11_sg13g2_xnor2_1_base  3572.307    +1.605           +1.605             +1.730   +1.605  +1.605
ring11_sg13g2_xnor2_1_long  13644.496   -1.028           -1.036             -0.257   -1.028  -1.028
worst                                   -4.955           -4.956             -4.716   -4.955  -4.955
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
ring11_mix_base             1      inv_4    rise  28.66    26.71     0.01     0.00      16.25        13.52         16.25       13.52
ring11_mix_base             2      nand3_1  fall  47.01    46.06     0.01     0.00      42.48        43.29         42.48       43.29
ring11_mix_base             3      a21oi_1  rise  105.77   103.21    0.02     0.00      91.87        86.98         91.88       86.98
ring11_mix_base             4      xnor2_1  fall  135.74   139.48    0.01     0.00      97.80        99.51         97.80       99.51
ring11_mix_base             5      mux2_1   rise  207.54   207.70    0.03     0.00      118.07       90.39         118.08      90.39
ring11_mix_base             6      inv_4    rise  48.56    42.73     0.01     0.00      34.22        24.29         34.22       24.29
ring11_mix_base             7      nand3_1  fall  53.30    50.55     0.01     0.00      41.74        42.42         41.74       42.42
ring11_mix_base             8      a21oi_1  rise  107.31   105.10    0.02     0.00      94.47        89.63         94.47       89.63
ring11_mix_base             9      xnor2_1  fall  176.92   189.47    0.03     0.00      178.96       163.23        179.00      163.23
ring11_mix_base             10     buf_8    rise  153.30   141.01    0.04     0.00      34.22        29.93         34.23       29.93
ring11_mix_base             11     inv_4    rise  38.72    38.22     0.23     0.25      26.30        25.30         26.45       25.30
ring11_mix_base             1      inv_4    fall  27.13    25.96     0.01     0.00      16.33        15.44         16.33       15.44
ring11_mix_base             2      nand3_1  rise  94.14    93.83     0.01     0.00      96.17        91.43         96.18       91.43
ring11_mix_base             3      a21oi_1  fall  145.19   148.06    0.02     0.00      109.71       107.39        109.71      107.39
ring11_mix_base             4      xnor2_1  rise  131.09   127.54    0.01     0.00      76.23        73.01         76.23       73.01
ring11_mix_base             5      mux2_1   fall  226.38   233.35    0.03     0.00      117.34       89.72         117.37      89.72
ring11_mix_base             6      inv_4    fall  48.58    43.97     0.01     0.00      34.81        28.09         34.81       28.09
ring11_mix_base             7      nand3_1  rise  95.01    94.76     0.01     0.00      92.56        87.48         92.56       87.48
ring11_mix_base             8      a21oi_1  fall  146.90   149.68    0.02     0.00      112.77       110.80        112.78      110.80
ring11_mix_base             9      xnor2_1  rise  162.79   165.24    0.03     0.00      122.49       116.56        122.52      116.56
ring11_mix_base             10     buf_8    fall  140.13   131.28    0.04     0.00      30.64        28.49         30.65       28.49
ring11_mix_base             11     inv_4    fall  39.21    41.47     0.23     0.26      32.02        31.73         32.30       31.74
ring11_mix_long             1      inv_4    rise  95.76    92.78     4.61     4.74      71.69        70.64         71.83       71.02
ring11_mix_long             2      nand3_1  fall  230.58   232.54    4.63     4.67      266.94       268.33        266.97      268.41
ring11_mix_long             3      a21oi_1  rise  476.73   459.19    5.31     5.11      436.66       432.52        436.89      432.58
ring11_mix_long             4      xnor2_1  fall  598.75   598.84    4.67     4.67      579.39       588.21        580.60      588.25
ring11_mix_long             5      mux2_1   rise  508.99   505.95    6.23     6.34      322.65       314.51        326.05      314.63
ring11_mix_long             6      inv_4    rise  178.14   166.68    4.57     4.68      127.60       116.05        127.95      116.28
ring11_mix_long             7      nand3_1  fall  251.34   257.79    4.60     4.67      267.93       274.42        268.04      274.49
ring11_mix_long             8      a21oi_1  rise  476.83   462.10    5.32     5.11      436.55       433.36        436.82      433.42
ring11_mix_long             9      xnor2_1  fall  640.49   648.86    5.95     5.90      665.38       654.65        666.55      654.70
ring11_mix_long             10     buf_8    rise  301.22   286.71    5.99     6.22      76.04        73.87         77.00       74.45
ring11_mix_long             11     inv_4    rise  89.63    92.39     6.01     6.36      72.07        76.47         73.02       77.12
ring11_mix_long             1      inv_4    fall  92.30    92.46     4.64     4.76      78.70        81.42         78.98       81.68
ring11_mix_long             2      nand3_1  rise  476.40   474.19    4.82     4.62      564.39       559.97        564.62      560.00
ring11_mix_long             3      a21oi_1  fall  659.72   647.53    5.33     5.19      594.55       595.07        594.84      595.12
ring11_mix_long             4      xnor2_1  rise  586.88   570.22    4.62     4.57      453.64       444.04        454.29      444.09
ring11_mix_long             5      mux2_1   fall  501.48   503.12    6.15     6.19      264.67       264.74        266.91      264.89
ring11_mix_long             6      inv_4    fall  165.22   158.81    4.60     4.71      123.89       123.79        123.93      123.96
ring11_mix_long             7      nand3_1  rise  487.52   492.66    4.82     4.62      564.58       561.08        564.81      561.11
ring11_mix_long             8      a21oi_1  fall  659.91   647.89    5.33     5.19      594.39       595.20        594.66      595.25
ring11_mix_long             9      xnor2_1  rise  618.62   607.12    5.81     5.72      514.30       489.44        515.84      489.51
ring11_mix_long             10     buf_8    fall  271.44   259.08    5.92     6.05      64.73        64.43         65.38       65.05
ring11_mix_long             11     inv_4    fall  90.79    94.61     6.10     6.51      85.64        91.06         86.78       91.51
ring11_sg13g2_inv_4_base    1      inv_4    rise  36.70    34.89     0.03     0.00      23.66        21.41         23.67       21.41
ring11_sg13g2_inv_4_base    2      inv_4    fall  34.34    34.46     0.04     0.00      26.35        26.20         26.37       26.20
ring11_sg13g2_inv_4_base    3      inv_4    rise  34.64    32.95     0.03     0.00      22.76        20.67         22.77       20.67
ring11_sg13g2_inv_4_base    4      inv_4    fall  34.10    34.11     0.04     0.00      26.26        26.08         26.28       26.08
ring11_sg13g2_inv_4_base    5      inv_4    rise  34.63    32.90     0.03     0.00      22.75        20.65         22.76       20.65
ring11_sg13g2_inv_4_base    6      inv_4    fall  34.10    34.10     0.04     0.00      26.26        26.08         26.28       26.08
ring11_sg13g2_inv_4_base    7      inv_4    rise  34.62    32.90     0.03     0.00      22.74        20.65         22.75       20.65
ring11_sg13g2_inv_4_base    8      inv_4    fall  34.10    34.10     0.04     0.00      26.26        26.08         26.28       26.08
ring11_sg13g2_inv_4_base    9      inv_4    rise  34.62    32.90     0.03     0.00      22.74        20.65         22.74       20.65
ring11_sg13g2_inv_4_base    10     inv_4    fall  34.19    34.10     0.04     0.00      26.01        26.08         26.03       26.08
ring11_sg13g2_inv_4_base    11     inv_4    rise  38.20    36.36     0.23     0.25      26.64        24.66         26.71       24.66
ring11_sg13g2_inv_4_base    1      inv_4    fall  35.59    35.61     0.03     0.00      26.39        26.25         26.40       26.25
ring11_sg13g2_inv_4_base    2      inv_4    rise  34.86    33.33     0.04     0.00      23.10        21.05         23.11       21.05
ring11_sg13g2_inv_4_base    3      inv_4    fall  33.89    33.90     0.03     0.00      25.80        25.68         25.81       25.68
ring11_sg13g2_inv_4_base    4      inv_4    rise  34.77    33.06     0.04     0.00      23.04        20.96         23.05       20.96
ring11_sg13g2_inv_4_base    5      inv_4    fall  33.88    33.85     0.03     0.00      25.80        25.66         25.81       25.66
ring11_sg13g2_inv_4_base    6      inv_4    rise  34.76    33.06     0.04     0.00      23.05        20.96         23.06       20.96
ring11_sg13g2_inv_4_base    7      inv_4    fall  33.88    33.85     0.03     0.00      25.80        25.66         25.81       25.66
ring11_sg13g2_inv_4_base    8      inv_4    rise  34.76    33.06     0.04     0.00      23.04        20.96         23.06       20.96
ring11_sg13g2_inv_4_base    9      inv_4    fall  33.88    33.85     0.03     0.00      25.79        25.66         25.80       25.66
ring11_sg13g2_inv_4_base    10     inv_4    rise  34.82    33.06     0.04     0.00      22.97        20.96         22.98       20.96
ring11_sg13g2_inv_4_base    11     inv_4    fall  37.75    37.69     0.23     0.27      30.88        30.58         30.99       30.58
ring11_sg13g2_inv_4_long    1      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    2      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    3      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    4      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    5      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    6      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    7      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    8      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    9      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    10     inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    11     inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    1      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    2      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    3      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    4      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    5      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    6      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    7      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    8      inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    9      inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_inv_4_long    10     inv_4    rise  102.39   101.54    5.99     6.35      79.16        80.56         80.01       81.18
ring11_sg13g2_inv_4_long    11     inv_4    fall  100.97   102.42    6.08     6.50      89.50        94.53         90.48       94.96
ring11_sg13g2_nand3_1_base  1      nand3_1  rise  113.96   111.36    0.01     0.00      98.32        91.18         98.33       91.18
ring11_sg13g2_nand3_1_base  2      nand3_1  fall  86.89    79.76     0.01     0.00      62.14        56.47         62.14       56.47
ring11_sg13g2_nand3_1_base  3      nand3_1  rise  106.66   104.90    0.01     0.00      96.09        89.38         96.10       89.38
ring11_sg13g2_nand3_1_base  4      nand3_1  fall  86.70    79.17     0.01     0.00      62.00        56.10         62.00       56.10
ring11_sg13g2_nand3_1_base  5      nand3_1  rise  106.65   104.76    0.01     0.00      96.09        89.35         96.10       89.35
ring11_sg13g2_nand3_1_base  6      nand3_1  fall  86.70    79.16     0.01     0.00      62.00        56.09         62.00       56.09
ring11_sg13g2_nand3_1_base  7      nand3_1  rise  106.65   104.76    0.01     0.00      96.10        89.35         96.10       89.35
ring11_sg13g2_nand3_1_base  8      nand3_1  fall  86.70    79.16     0.01     0.00      62.00        56.09         62.00       56.09
ring11_sg13g2_nand3_1_base  9      nand3_1  rise  106.64   104.76    0.01     0.00      96.08        89.35         96.09       89.35
ring11_sg13g2_nand3_1_base  10     nand3_1  fall  86.82    79.16     0.01     0.00      61.69        56.09         61.69       56.09
ring11_sg13g2_nand3_1_base  11     nand3_1  rise  140.49   138.32    0.10     0.00      140.39       130.36        140.47      130.36
ring11_sg13g2_nand3_1_base  1      nand3_1  fall  98.77    90.52     0.01     0.00      69.15        62.87         69.15       62.87
ring11_sg13g2_nand3_1_base  2      nand3_1  rise  111.16   110.57    0.01     0.00      100.93       93.89         100.95      93.89
ring11_sg13g2_nand3_1_base  3      nand3_1  fall  86.26    78.86     0.01     0.00      61.04        55.27         61.04       55.27
ring11_sg13g2_nand3_1_base  4      nand3_1  rise  109.35   107.66    0.01     0.00      100.50       93.18         100.51      93.18
ring11_sg13g2_nand3_1_base  5      nand3_1  fall  86.21    78.63     0.01     0.00      60.99        55.12         60.99       55.12
ring11_sg13g2_nand3_1_base  6      nand3_1  rise  109.34   107.60    0.01     0.00      100.49       93.17         100.50      93.17
ring11_sg13g2_nand3_1_base  7      nand3_1  fall  86.21    78.63     0.01     0.00      60.98        55.12         60.98       55.12
ring11_sg13g2_nand3_1_base  8      nand3_1  rise  109.34   107.60    0.01     0.00      100.48       93.17         100.49      93.17
ring11_sg13g2_nand3_1_base  9      nand3_1  fall  86.21    78.63     0.01     0.00      60.97        55.12         60.97       55.12
ring11_sg13g2_nand3_1_base  10     nand3_1  rise  109.51   107.60    0.01     0.00      98.05        93.17         98.06       93.17
ring11_sg13g2_nand3_1_base  11     nand3_1  fall  105.24   96.96     0.10     0.00      79.76        73.64         79.77       73.64
ring11_sg13g2_nand3_1_long  1      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.60      583.66
ring11_sg13g2_nand3_1_long  2      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  3      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.60      583.66
ring11_sg13g2_nand3_1_long  4      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  5      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.60      583.66
ring11_sg13g2_nand3_1_long  6      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  7      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.60      583.66
ring11_sg13g2_nand3_1_long  8      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  9      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.60      583.66
ring11_sg13g2_nand3_1_long  10     nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  11     nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.60      583.66
ring11_sg13g2_nand3_1_long  1      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  2      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.60      583.66
ring11_sg13g2_nand3_1_long  3      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  4      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.59      583.66
ring11_sg13g2_nand3_1_long  5      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  6      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.59      583.66
ring11_sg13g2_nand3_1_long  7      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  8      nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.59      583.66
ring11_sg13g2_nand3_1_long  9      nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_nand3_1_long  10     nand3_1  rise  593.03   598.19    4.64     4.61      578.19       583.62        578.59      583.66
ring11_sg13g2_nand3_1_long  11     nand3_1  fall  478.54   460.97    4.60     4.65      370.12       369.63        370.14      369.69
ring11_sg13g2_a21oi_1_base  1      a21oi_1  rise  123.19   115.89    0.01     0.00      86.22        78.14         86.22       78.14
ring11_sg13g2_a21oi_1_base  2      a21oi_1  fall  117.94   122.66    0.01     0.00      79.55        80.11         79.56       80.11
ring11_sg13g2_a21oi_1_base  3      a21oi_1  rise  108.39   102.94    0.01     0.00      79.69        72.53         79.70       72.53
ring11_sg13g2_a21oi_1_base  4      a21oi_1  fall  116.76   120.78    0.01     0.00      79.39        79.60         79.39       79.60
ring11_sg13g2_a21oi_1_base  5      a21oi_1  rise  108.37   102.75    0.01     0.00      79.68        72.44         79.69       72.44
ring11_sg13g2_a21oi_1_base  6      a21oi_1  fall  116.76   120.75    0.01     0.00      79.37        79.59         79.37       79.59
ring11_sg13g2_a21oi_1_base  7      a21oi_1  rise  108.37   102.75    0.01     0.00      79.69        72.44         79.69       72.44
ring11_sg13g2_a21oi_1_base  8      a21oi_1  fall  116.76   120.75    0.01     0.00      79.39        79.59         79.39       79.59
ring11_sg13g2_a21oi_1_base  9      a21oi_1  rise  108.37   102.75    0.01     0.00      79.67        72.44         79.68       72.44
ring11_sg13g2_a21oi_1_base  10     a21oi_1  fall  116.90   120.75    0.01     0.00      78.69        79.59         78.70       79.59
ring11_sg13g2_a21oi_1_base  11     a21oi_1  rise  133.61   127.77    0.10     0.00      108.51       100.12        108.54      100.12
ring11_sg13g2_a21oi_1_base  1      a21oi_1  fall  124.42   126.99    0.01     0.00      77.99        78.36         77.99       78.36
ring11_sg13g2_a21oi_1_base  2      a21oi_1  rise  109.72   104.69    0.01     0.00      82.02        74.89         82.03       74.89
ring11_sg13g2_a21oi_1_base  3      a21oi_1  fall  114.70   118.59    0.01     0.00      75.59        76.06         75.59       76.06
ring11_sg13g2_a21oi_1_base  4      a21oi_1  rise  109.25   103.84    0.01     0.00      81.85        74.52         81.85       74.52
ring11_sg13g2_a21oi_1_base  5      a21oi_1  fall  114.68   118.47    0.01     0.00      75.59        76.02         75.59       76.02
ring11_sg13g2_a21oi_1_base  6      a21oi_1  rise  109.25   103.83    0.01     0.00      81.85        74.51         81.86       74.51
ring11_sg13g2_a21oi_1_base  7      a21oi_1  fall  114.68   118.47    0.01     0.00      75.61        76.02         75.61       76.02
ring11_sg13g2_a21oi_1_base  8      a21oi_1  rise  109.25   103.83    0.01     0.00      81.86        74.51         81.87       74.51
ring11_sg13g2_a21oi_1_base  9      a21oi_1  fall  114.68   118.47    0.01     0.00      75.60        76.02         75.60       76.02
ring11_sg13g2_a21oi_1_base  10     a21oi_1  rise  109.31   103.83    0.01     0.00      81.88        74.51         81.89       74.51
ring11_sg13g2_a21oi_1_base  11     a21oi_1  fall  145.90   149.48    0.10     0.00      116.56       115.43        116.58      115.43
ring11_sg13g2_a21oi_1_long  1      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.30
ring11_sg13g2_a21oi_1_long  2      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  3      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  4      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  5      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  6      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  7      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  8      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  9      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  10     a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  11     a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  1      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  2      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  3      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  4      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  5      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  6      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  7      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  8      a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  9      a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_a21oi_1_long  10     a21oi_1  rise  583.76   562.95    4.77     4.62      473.07       464.25        473.27      464.29
ring11_sg13g2_a21oi_1_long  11     a21oi_1  fall  587.94   593.83    4.63     4.65      543.95       553.76        544.21      553.80
ring11_sg13g2_xnor2_1_base  1      xnor2_1  rise  166.41   166.16    0.02     0.00      104.09       97.15         104.09      97.15
ring11_sg13g2_xnor2_1_base  2      xnor2_1  fall  161.02   166.85    0.02     0.00      130.06       130.43        130.06      130.43
ring11_sg13g2_xnor2_1_base  3      xnor2_1  rise  152.52   152.56    0.02     0.00      99.60        94.02         99.61       94.02
ring11_sg13g2_xnor2_1_base  4      xnor2_1  fall  160.00   165.70    0.02     0.00      129.93       130.16        129.93      130.16
ring11_sg13g2_xnor2_1_base  5      xnor2_1  rise  152.50   152.46    0.02     0.00      99.60        93.99         99.61       93.99
ring11_sg13g2_xnor2_1_base  6      xnor2_1  fall  160.00   165.69    0.02     0.00      129.92       130.16        129.93      130.16
ring11_sg13g2_xnor2_1_base  7      xnor2_1  rise  152.51   152.46    0.02     0.00      99.58        93.99         99.58       93.99
ring11_sg13g2_xnor2_1_base  8      xnor2_1  fall  160.00   165.69    0.02     0.00      129.92       130.16        129.93      130.16
ring11_sg13g2_xnor2_1_base  9      xnor2_1  rise  152.50   152.46    0.02     0.00      99.60        93.99         99.60       93.99
ring11_sg13g2_xnor2_1_base  10     xnor2_1  fall  160.04   165.69    0.02     0.00      129.70       130.16        129.70      130.16
ring11_sg13g2_xnor2_1_base  11     xnor2_1  rise  177.17   176.43    0.15     0.15      128.10       122.65        128.13      122.65
ring11_sg13g2_xnor2_1_base  1      xnor2_1  fall  167.98   173.08    0.02     0.00      128.46       128.79        128.46      128.79
ring11_sg13g2_xnor2_1_base  2      xnor2_1  rise  153.76   154.37    0.02     0.00      101.96       96.64         101.97      96.64
ring11_sg13g2_xnor2_1_base  3      xnor2_1  fall  158.01   163.65    0.02     0.00      126.25       126.59        126.26      126.59
ring11_sg13g2_xnor2_1_base  4      xnor2_1  rise  153.42   153.53    0.02     0.00      101.90       96.45         101.91      96.45
ring11_sg13g2_xnor2_1_base  5      xnor2_1  fall  158.00   163.58    0.02     0.00      126.25       126.57        126.25      126.57
ring11_sg13g2_xnor2_1_base  6      xnor2_1  rise  153.41   153.52    0.02     0.00      101.90       96.45         101.90      96.45
ring11_sg13g2_xnor2_1_base  7      xnor2_1  fall  158.00   163.58    0.02     0.00      126.25       126.57        126.25      126.57
ring11_sg13g2_xnor2_1_base  8      xnor2_1  rise  153.41   153.52    0.02     0.00      101.89       96.45         101.90      96.45
ring11_sg13g2_xnor2_1_base  9      xnor2_1  fall  158.00   163.58    0.02     0.00      126.25       126.57        126.25      126.57
ring11_sg13g2_xnor2_1_base  10     xnor2_1  rise  153.43   153.52    0.02     0.00      101.85       96.45         101.86      96.45
ring11_sg13g2_xnor2_1_base  11     xnor2_1  fall  188.74   193.94    0.15     0.15      166.44       166.41        166.47      166.41
ring11_sg13g2_xnor2_1_long  1      xnor2_1  rise  605.53   596.93    5.34     5.11      470.86       468.82        471.06      468.88
ring11_sg13g2_xnor2_1_long  2      xnor2_1  fall  627.39   633.15    5.35     5.22      595.47       620.90        595.71      620.94
ring11_sg13g2_xnor2_1_long  3      xnor2_1  rise  605.52   596.93    5.34     5.11      470.81       468.82        471.14      468.88
ring11_sg13g2_xnor2_1_long  4      xnor2_1  fall  627.41   633.14    5.33     5.22      595.45       620.90        595.75      620.94
ring11_sg13g2_xnor2_1_long  5      xnor2_1  rise  605.53   596.93    5.34     5.11      470.89       468.82        471.09      468.88
ring11_sg13g2_xnor2_1_long  6      xnor2_1  fall  627.40   633.14    5.34     5.22      595.49       620.90        595.71      620.94
ring11_sg13g2_xnor2_1_long  7      xnor2_1  rise  605.53   596.93    5.34     5.11      470.84       468.82        471.08      468.88
ring11_sg13g2_xnor2_1_long  8      xnor2_1  fall  627.40   633.14    5.34     5.22      595.43       620.90        595.72      620.94
ring11_sg13g2_xnor2_1_long  9      xnor2_1  rise  605.52   596.93    5.34     5.11      470.83       468.82        471.12      468.88
ring11_sg13g2_xnor2_1_long  10     xnor2_1  fall  627.41   633.14    5.33     5.22      595.45       620.90        595.76      620.94
ring11_sg13g2_xnor2_1_long  11     xnor2_1  rise  605.53   596.93    5.34     5.11      470.89       468.82        471.09      468.88
ring11_sg13g2_xnor2_1_long  1      xnor2_1  fall  627.39   633.14    5.34     5.22      595.49       620.90        595.70      620.94
ring11_sg13g2_xnor2_1_long  2      xnor2_1  rise  605.53   596.93    5.34     5.11      470.84       468.82        471.10      468.88
ring11_sg13g2_xnor2_1_long  3      xnor2_1  fall  627.40   633.14    5.34     5.22      595.42       620.90        595.73      620.94
ring11_sg13g2_xnor2_1_long  4      xnor2_1  rise  605.52   596.93    5.33     5.11      470.84       468.82        471.12      468.88
ring11_sg13g2_xnor2_1_long  5      xnor2_1  fall  627.41   633.14    5.33     5.22      595.45       620.90        595.75      620.94
ring11_sg13g2_xnor2_1_long  6      xnor2_1  rise  605.53   596.93    5.34     5.11      470.88       468.82        471.08      468.88
ring11_sg13g2_xnor2_1_long  7      xnor2_1  fall  627.39   633.15    5.35     5.22      595.49       620.90        595.68      620.94
ring11_sg13g2_xnor2_1_long  8      xnor2_1  rise  605.52   596.93    5.34     5.11      470.82       468.82        471.12      468.88
ring11_sg13g2_xnor2_1_long  9      xnor2_1  fall  627.40   633.14    5.33     5.22      595.43       620.90        595.75      620.94
ring11_sg13g2_xnor2_1_long  10     xnor2_1  rise  605.53   596.93    5.34     5.11      470.87       468.82        471.10      468.88
ring11_sg13g2_xnor2_1_long  11     xnor2_1  fall  627.40   633.14    5.33     5.22      595.47       620.90        595.74      620.94
==========================  =====  =======  ====  =======  ========  =======  ========  ===========  ============  ==========  ===========
