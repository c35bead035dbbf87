.. Written by `tresk rings --corner tt_m40C_1p20V --write`; do not edit.

Rings at tt_m40C_1p20V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_tt_m40C_1p20V.lib.

Runs: 10 ngspice rings, whose runs took 187 s of ngspice CPU time as their records hold it, and 5 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 1 s of child CPU time and 1 s wall.

Made from:

- library sha256 3840d63c24b9b8ce902109e5506d6e1ae4b0b54e702f44b767ebe5600804d839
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
ring11_mix_base             1459.928    0.0005   +0.0000   1459.98   0       17.8
ring11_mix_long             5244.134    0.0000   +0.0000   5244.23   0       20.4
ring11_sg13g2_inv_4_base    485.128     0.0001   -0.0000   485.19    0       8.3
ring11_sg13g2_inv_4_long    1505.429    0.0000   +0.0000   1505.49   0       4.5
ring11_sg13g2_nand3_1_base  1345.508    0.0000   +0.0000   1345.59   0       18.1
ring11_sg13g2_nand3_1_long  7198.111    0.0000   +0.0000   7198.25   0       20.6
ring11_sg13g2_a21oi_1_base  1560.742    0.0000   +0.0000   1560.83   0       14.0
ring11_sg13g2_a21oi_1_long  7918.968    0.0001   +0.0000   7919.06   0       22.0
ring11_sg13g2_xnor2_1_base  2153.341    0.0000   +0.0000   2153.35   0       24.0
ring11_sg13g2_xnor2_1_long  8304.813    0.0002   -0.0000   8304.86   0       37.5
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_tt_m40C_1p20V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1449.351    -1.256           -1.257             -0.724   -1.256  -1.256
ring11_mix_long             5179.354    -2.011           -2.099             -1.235   -2.011  -2.011
ring11_sg13g2_inv_4_base    471.573     -4.158           -4.160             -2.794   -4.158  -4.158
ring11_sg13g2_inv_4_long    1516.834    -4.403           -5.298             +0.758   -4.403  -4.403
ring11_sg13g2_nand3_1_base  1269.619    -5.988           -5.988             -5.640   -5.988  -5.988
ring11_sg13g2_nand3_1_long  7133.673    -1.813           -1.828             -0.895   -1.813  -1.813
ring11_sg13g2_a21oi_1_base  1539.037    -1.984           -1.984             -1.391   -1.984  -1.984
ring11_sg13g2_a21oi_1_long  7806.090    -1.837           -1.851             -1.425   -1.837  -1.837
ring11_sg13g2_xnor2_1_base  2199.205    +1.399           +1.399             +2.130   +1.399  +1.399
ring11_sg13g2_xnor2_1_long  8304.762    -0.447           -0.461             -0.001   -0.447  -0.447
worst                                   -5.988           -5.988             -5.640   -5.988  -5.988
==========================  ==========  ===============  =================  =======  ======  ========
