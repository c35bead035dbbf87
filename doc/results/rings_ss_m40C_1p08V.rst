.. Written by `tresk rings --corner ss_m40C_1p08V --write`; do not edit.

Rings at ss_m40C_1p08V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ss_m40C_1p08V.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 153 s of ngspice CPU time as recorded, and 5 OpenSTA runs. This command took 154 s of child CPU time and 44 s wall.

Made from:

- library sha256 ccf0c93d3afb8ae6d761c982c804b62847d2ba7bf2950a6c09dfb0d26060d137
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
ring11_mix_base             2379.564    0.0000   +0.0000   2379.55   0       11.8
ring11_mix_long             8883.312    0.0001   -0.0000   8883.31   0       17.5
ring11_sg13g2_inv_4_base    776.879     0.0002   -0.0000   777.06    0       4.9
ring11_sg13g2_inv_4_long    2398.628    0.0000   +0.0000   2398.62   0       6.7
ring11_sg13g2_nand3_1_base  2250.061    0.0000   -0.0000   2250.06   0       15.2
ring11_sg13g2_nand3_1_long  12141.099   0.0000   +0.0000   12140.87  0       14.9
ring11_sg13g2_a21oi_1_base  2535.191    0.0000   -0.0000   2535.15   0       17.4
ring11_sg13g2_a21oi_1_long  13422.234   0.0001   +0.0000   13421.82  0       18.0
ring11_sg13g2_xnor2_1_base  3486.666    0.0000   -0.0000   3486.49   0       17.8
ring11_sg13g2_xnor2_1_long  14165.494   0.0001   -0.0000   14164.90  0       29.0
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ss_m40C_1p08V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  =======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima    ccs_ceff
==========================  ==========  ===============  =================  =======  =======  ========
ring11_mix_base             2303.984    -3.403           -3.403             -3.176   -3.403   -3.403
ring11_mix_long             8787.025    -1.928           -1.977             -1.084   -1.928   -1.928
ring11_sg13g2_inv_4_base    706.972     -10.455          -10.456            -8.998   -10.455  -10.455
ring11_sg13g2_inv_4_long    2390.175    -3.770           -4.177             -0.352   -3.770   -3.770
ring11_sg13g2_nand3_1_base  2144.297    -4.982           -4.982             -4.701   -4.982   -4.982
ring11_sg13g2_nand3_1_long  12203.996   -0.643           -0.664             +0.518   -0.643   -0.643
ring11_sg13g2_a21oi_1_base  2533.108    -0.230           -0.230             -0.082   -0.230   -0.230
ring11_sg13g2_a21oi_1_long  13470.449   -0.445           -0.455             +0.359   -0.445   -0.445
ring11_sg13g2_xnor2_1_base  3511.915    +0.581           +0.581             +0.724   +0.581   +0.581
ring11_sg13g2_xnor2_1_long  14281.671   -0.029           -0.041             +0.820   -0.029   -0.029
worst                                   -10.455          -10.456            -8.998   -10.455  -10.455
==========================  ==========  ===============  =================  =======  =======  ========
