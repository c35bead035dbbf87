.. Written by `tresk rings --corner ss_25C_1p08V --write`; do not edit.

Rings at ss_25C_1p08V
=====================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ss_25C_1p08V.lib.

Runs: 10 ngspice rings, whose runs took 158 s of ngspice CPU time as their records hold it, and 5 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 1 s of child CPU time and 1 s wall.

Made from:

- library sha256 e6a2a718bb2ad13401e62d0fb3592271d0f0516bc553d83c637f45ad95786433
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
ring11_mix_base             2373.319    0.0009   +0.0001   2373.30   0       11.8
ring11_mix_long             8783.701    0.0001   -0.0000   8783.71   0       17.7
ring11_sg13g2_inv_4_base    775.873     0.0002   -0.0000   776.03    0       4.9
ring11_sg13g2_inv_4_long    2398.628    0.0000   -0.0000   2398.62   0       6.6
ring11_sg13g2_nand3_1_base  2216.344    0.0000   -0.0000   2216.34   0       11.9
ring11_sg13g2_nand3_1_long  11962.104   0.0000   -0.0000   11961.89  0       17.7
ring11_sg13g2_a21oi_1_base  2545.979    0.0000   +0.0000   2545.94   0       12.4
ring11_sg13g2_a21oi_1_long  13338.087   0.0002   +0.0000   13337.72  0       17.2
ring11_sg13g2_xnor2_1_base  3507.556    0.0001   -0.0000   3507.38   0       27.0
ring11_sg13g2_xnor2_1_long  14063.208   0.0001   +0.0000   14062.69  0       30.5
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ss_25C_1p08V.lib
-------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             2370.109    -0.357           -0.357             -0.135   -0.357  -0.357
ring11_mix_long             8724.659    -1.436           -1.483             -0.672   -1.436  -1.436
ring11_sg13g2_inv_4_base    749.561     -4.890           -4.892             -3.391   -4.890  -4.890
ring11_sg13g2_inv_4_long    2427.853    -2.727           -3.125             +1.218   -2.727  -2.727
ring11_sg13g2_nand3_1_base  2104.747    -5.306           -5.306             -5.035   -5.306  -5.306
ring11_sg13g2_nand3_1_long  11961.040   -1.229           -1.243             -0.009   -1.229  -1.229
ring11_sg13g2_a21oi_1_base  2551.078    +0.061           +0.061             +0.200   +0.061  +0.061
ring11_sg13g2_a21oi_1_long  13315.102   -0.958           -0.974             -0.172   -0.958  -0.958
ring11_sg13g2_xnor2_1_base  3615.187    +2.929           +2.929             +3.069   +2.929  +2.929
ring11_sg13g2_xnor2_1_long  14201.673   +0.142           +0.131             +0.985   +0.142  +0.142
worst                                   -5.306           -5.306             -5.035   -5.306  -5.306
==========================  ==========  ===============  =================  =======  ======  ========
