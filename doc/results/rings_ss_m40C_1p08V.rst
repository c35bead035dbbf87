.. Written by `tresk rings --corner ss_m40C_1p08V --write`; do not edit.

Rings at ss_m40C_1p08V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ss_m40C_1p08V.lib.

Runs: 10 ngspice rings, whose runs took 144 s of ngspice CPU time as their records hold it, and 5 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 1 s of child CPU time and 0 s wall.

Made from:

- library sha256 3c28c64310e7487cc98ea58c0433a8fc17d15f4ca0d26d92aff2e97ee4379ce9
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
ring11_mix_base             2379.564    0.0000   +0.0000   2379.55   0       12.2
ring11_mix_long             8883.312    0.0001   -0.0000   8883.31   0       17.9
ring11_sg13g2_inv_4_base    776.879     0.0002   -0.0000   777.06    0       4.9
ring11_sg13g2_inv_4_long    2398.628    0.0000   +0.0000   2398.62   0       4.1
ring11_sg13g2_nand3_1_base  2250.061    0.0000   -0.0000   2250.06   0       11.1
ring11_sg13g2_nand3_1_long  12141.099   0.0000   +0.0000   12140.87  0       17.2
ring11_sg13g2_a21oi_1_base  2535.191    0.0000   -0.0000   2535.15   0       11.0
ring11_sg13g2_a21oi_1_long  13422.234   0.0001   +0.0000   13421.82  0       16.0
ring11_sg13g2_xnor2_1_base  3486.666    0.0000   -0.0000   3486.49   0       20.2
ring11_sg13g2_xnor2_1_long  14165.494   0.0001   -0.0000   14164.90  0       30.1
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ss_m40C_1p08V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             2377.259    -0.331           -0.331             -0.097   -0.331  -0.331
ring11_mix_long             8856.569    -1.160           -1.211             -0.301   -1.160  -1.160
ring11_sg13g2_inv_4_base    746.037     -5.515           -5.517             -3.970   -5.515  -5.515
ring11_sg13g2_inv_4_long    2434.571    -2.629           -3.066             +1.498   -2.629  -2.629
ring11_sg13g2_nand3_1_base  2135.559    -5.370           -5.370             -5.089   -5.370  -5.370
ring11_sg13g2_nand3_1_long  12194.958   -0.716           -0.738             +0.444   -0.716  -0.716
ring11_sg13g2_a21oi_1_base  2547.849    +0.352           +0.352             +0.499   +0.352  +0.352
ring11_sg13g2_a21oi_1_long  13484.729   -0.338           -0.348             +0.466   -0.338  -0.338
ring11_sg13g2_xnor2_1_base  3604.015    +3.219           +3.219             +3.366   +3.219  +3.219
ring11_sg13g2_xnor2_1_long  14374.918   +0.633           +0.621             +1.478   +0.633  +0.633
worst                                   -5.515           -5.517             -5.089   -5.515  -5.515
==========================  ==========  ===============  =================  =======  ======  ========
