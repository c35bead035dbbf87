.. Written by `tresk rings --corner ff_125C_1p32V --write`; do not edit.

Rings at ff_125C_1p32V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ff_125C_1p32V.lib.

Runs: 10 ngspice rings, whose runs took 172 s of ngspice CPU time as their records hold it, and 5 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 1 s of child CPU time and 1 s wall.

Made from:

- library sha256 8c5518723df6a48fd91720cc806226a6f0a6e880bd9f5dd250099b6dff4285dc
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
ring11_mix_base             1081.124    0.0001   +0.0000   1081.23   0       14.4
ring11_mix_long             3738.286    0.0013   +0.0001   3738.16   0       12.4
ring11_sg13g2_inv_4_base    361.060     0.0003   -0.0000   361.15    0       10.4
ring11_sg13g2_inv_4_long    1118.435    0.0001   -0.0000   1118.58   0       6.7
ring11_sg13g2_nand3_1_base  1006.695    0.0001   +0.0000   1006.87   0       17.1
ring11_sg13g2_nand3_1_long  5304.499    0.0000   +0.0000   5304.92   0       19.2
ring11_sg13g2_a21oi_1_base  1158.550    0.0001   +0.0000   1158.72   0       17.5
ring11_sg13g2_a21oi_1_long  5552.355    0.0000   -0.0000   5552.76   0       17.0
ring11_sg13g2_xnor2_1_base  1575.071    0.0000   -0.0000   1575.17   0       19.1
ring11_sg13g2_xnor2_1_long  5727.791    0.0000   -0.0000   5728.18   0       38.5
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ff_125C_1p32V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1068.138    -1.710           -1.710             -1.201   -1.710  -1.710
ring11_mix_long             3650.542    -3.120           -3.210             -2.347   -3.120  -3.120
ring11_sg13g2_inv_4_base    359.529     -1.722           -1.723             -0.424   -1.722  -1.722
ring11_sg13g2_inv_4_long    1102.518    -5.156           -6.183             -1.423   -5.156  -5.156
ring11_sg13g2_nand3_1_base  964.800     -4.588           -4.588             -4.162   -4.588  -4.588
ring11_sg13g2_nand3_1_long  5213.716    -2.685           -2.700             -1.711   -2.685  -2.685
ring11_sg13g2_a21oi_1_base  1125.085    -3.399           -3.399             -2.888   -3.399  -3.399
ring11_sg13g2_a21oi_1_long  5398.029    -3.612           -3.624             -2.779   -3.612  -3.612
ring11_sg13g2_xnor2_1_base  1571.408    -0.847           -0.847             -0.233   -0.847  -0.847
ring11_sg13g2_xnor2_1_long  5596.025    -2.976           -2.986             -2.300   -2.976  -2.976
worst                                   -5.156           -6.183             -4.162   -5.156  -5.156
==========================  ==========  ===============  =================  =======  ======  ========
