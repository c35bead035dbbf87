.. Written by `tresk rings --corner ss_25C_1p08V --write`; do not edit.

Rings at ss_25C_1p08V
=====================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ss_25C_1p08V.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 146 s of ngspice CPU time as recorded, and 5 OpenSTA runs. This command took 147 s of child CPU time and 41 s wall.

Made from:

- library sha256 55a84ed7147dac748366c1226c3b5e417c43abb8484868c2919f96c26e47a2dc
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
ring11_mix_base             2373.319    0.0009   +0.0001   2373.30   0       12.5
ring11_mix_long             8783.701    0.0001   -0.0000   8783.71   0       17.5
ring11_sg13g2_inv_4_base    775.873     0.0002   -0.0000   776.03    0       5.8
ring11_sg13g2_inv_4_long    2398.628    0.0000   -0.0000   2398.62   0       4.2
ring11_sg13g2_nand3_1_base  2216.344    0.0000   -0.0000   2216.34   0       12.5
ring11_sg13g2_nand3_1_long  11962.104   0.0000   -0.0000   11961.89  0       17.5
ring11_sg13g2_a21oi_1_base  2545.979    0.0000   +0.0000   2545.94   0       11.4
ring11_sg13g2_a21oi_1_long  13338.087   0.0002   +0.0000   13337.72  0       18.2
ring11_sg13g2_xnor2_1_base  3507.556    0.0001   -0.0000   3507.38   0       18.7
ring11_sg13g2_xnor2_1_long  14063.208   0.0001   +0.0000   14062.69  0       28.1
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ss_25C_1p08V.lib
-------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  =======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima    ccs_ceff
==========================  ==========  ===============  =================  =======  =======  ========
ring11_mix_base             2294.361    -3.543           -3.543             -3.327   -3.543   -3.543
ring11_mix_long             8653.057    -2.241           -2.285             -1.487   -2.241   -2.241
ring11_sg13g2_inv_4_base    708.013     -10.151          -10.152            -8.746   -10.151  -10.151
ring11_sg13g2_inv_4_long    2380.918    -4.022           -4.363             -0.738   -4.022   -4.022
ring11_sg13g2_nand3_1_base  2107.544    -5.178           -5.178             -4.909   -5.178   -5.178
ring11_sg13g2_nand3_1_long  11963.968   -1.205           -1.219             +0.016   -1.205   -1.205
ring11_sg13g2_a21oi_1_base  2531.141    -0.721           -0.721             -0.583   -0.721   -0.721
ring11_sg13g2_a21oi_1_long  13295.601   -1.105           -1.121             -0.319   -1.105   -1.105
ring11_sg13g2_xnor2_1_base  3515.286    +0.085           +0.085             +0.220   +0.085   +0.085
ring11_sg13g2_xnor2_1_long  14101.349   -0.571           -0.582             +0.271   -0.571   -0.571
worst                                   -10.151          -10.152            -8.746   -10.151  -10.151
==========================  ==========  ===============  =================  =======  =======  ========
