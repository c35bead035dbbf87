.. Written by `tresk rings --corner tt_125C_1p20V --write`; do not edit.

Rings at tt_125C_1p20V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_tt_125C_1p20V.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 138 s of ngspice CPU time as recorded, and 5 OpenSTA runs. This command took 139 s of child CPU time and 38 s wall.

Made from:

- library sha256 bfb06eba22d67e9caf1180cc90890690895470d595b10a60fb9f49502943fc3e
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
ring11_mix_base             1531.245    0.0001   -0.0000   1531.30   0       11.2
ring11_mix_long             5394.077    0.0002   +0.0000   5394.23   0       17.0
ring11_sg13g2_inv_4_base    506.944     0.0002   +0.0000   507.04    0       6.4
ring11_sg13g2_inv_4_long    1561.900    0.0000   -0.0000   1561.97   0       4.3
ring11_sg13g2_nand3_1_base  1413.410    0.0000   +0.0000   1413.50   0       11.9
ring11_sg13g2_nand3_1_long  7525.987    0.0000   +0.0000   7526.11   0       16.7
ring11_sg13g2_a21oi_1_base  1653.177    0.0000   -0.0000   1653.25   0       12.5
ring11_sg13g2_a21oi_1_long  8127.925    0.0000   +0.0000   8127.99   0       14.5
ring11_sg13g2_xnor2_1_base  2269.972    0.0000   +0.0000   2269.96   0       18.6
ring11_sg13g2_xnor2_1_long  8479.196    0.0000   -0.0000   8479.23   0       25.3
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_tt_125C_1p20V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1476.498    -3.896           -3.896             -3.575   -3.896  -3.896
ring11_mix_long             5262.876    -3.135           -3.196             -2.432   -3.135  -3.135
ring11_sg13g2_inv_4_base    477.149     -7.101           -7.102             -5.877   -7.101  -7.101
ring11_sg13g2_inv_4_long    1532.281    -5.339           -5.917             -1.896   -5.339  -5.339
ring11_sg13g2_nand3_1_base  1341.704    -5.360           -5.360             -5.073   -5.360  -5.360
ring11_sg13g2_nand3_1_long  7388.540    -2.337           -2.347             -1.826   -2.337  -2.337
ring11_sg13g2_a21oi_1_base  1599.688    -3.437           -3.437             -3.236   -3.437  -3.437
ring11_sg13g2_a21oi_1_long  7923.310    -2.981           -2.987             -2.517   -2.981  -2.981
ring11_sg13g2_xnor2_1_base  2235.373    -1.769           -1.769             -1.524   -1.769  -1.769
ring11_sg13g2_xnor2_1_long  8345.301    -2.053           -2.059             -1.579   -2.053  -2.053
worst                                   -7.101           -7.102             -5.877   -7.101  -7.101
==========================  ==========  ===============  =================  =======  ======  ========
