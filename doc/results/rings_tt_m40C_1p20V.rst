.. Written by `tresk rings --corner tt_m40C_1p20V --write`; do not edit.

Rings at tt_m40C_1p20V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_tt_m40C_1p20V.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 147 s of ngspice CPU time as recorded, and 5 OpenSTA runs. This command took 148 s of child CPU time and 46 s wall.

Made from:

- library sha256 cd1e69968dacb60d88c09523b7d1f24200c55d1fce7d7ab670d67e190667f43a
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
ring11_mix_base             1459.928    0.0005   +0.0000   1459.98   0       12.9
ring11_mix_long             5244.134    0.0000   +0.0000   5244.23   0       18.4
ring11_sg13g2_inv_4_base    485.128     0.0001   -0.0000   485.19    0       6.4
ring11_sg13g2_inv_4_long    1505.429    0.0000   +0.0000   1505.49   0       5.6
ring11_sg13g2_nand3_1_base  1345.508    0.0000   +0.0000   1345.59   0       12.6
ring11_sg13g2_nand3_1_long  7198.111    0.0000   +0.0000   7198.25   0       15.9
ring11_sg13g2_a21oi_1_base  1560.742    0.0000   +0.0000   1560.83   0       11.4
ring11_sg13g2_a21oi_1_long  7918.968    0.0001   +0.0000   7919.06   0       15.2
ring11_sg13g2_xnor2_1_base  2153.341    0.0000   +0.0000   2153.35   0       20.7
ring11_sg13g2_xnor2_1_long  8304.813    0.0002   -0.0000   8304.86   0       28.3
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_tt_m40C_1p20V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1404.564    -4.238           -4.239             -3.792   -4.238  -4.238
ring11_mix_long             5136.019    -2.821           -2.906             -2.062   -2.821  -2.821
ring11_sg13g2_inv_4_base    447.740     -9.038           -9.039             -7.707   -9.038  -9.038
ring11_sg13g2_inv_4_long    1487.609    -6.174           -7.029             -1.184   -6.174  -6.174
ring11_sg13g2_nand3_1_base  1272.728    -5.756           -5.756             -5.409   -5.756  -5.756
ring11_sg13g2_nand3_1_long  7136.699    -1.771           -1.786             -0.853   -1.771  -1.771
ring11_sg13g2_a21oi_1_base  1526.403    -2.775           -2.775             -2.200   -2.775  -2.775
ring11_sg13g2_a21oi_1_long  7793.135    -2.002           -2.017             -1.589   -2.002  -2.002
ring11_sg13g2_xnor2_1_base  2139.465    -1.331           -1.331             -0.644   -1.331  -1.331
ring11_sg13g2_xnor2_1_long  8241.619    -1.214           -1.227             -0.761   -1.214  -1.214
worst                                   -9.038           -9.039             -7.707   -9.038  -9.038
==========================  ==========  ===============  =================  =======  ======  ========
