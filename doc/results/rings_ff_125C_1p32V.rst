.. Written by `tresk rings --corner ff_125C_1p32V --write`; do not edit.

Rings at ff_125C_1p32V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ff_125C_1p32V.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 136 s of ngspice CPU time as recorded, and 5 OpenSTA runs. This command took 137 s of child CPU time and 39 s wall.

Made from:

- library sha256 19d24bd27a993edce09baf981b4e6b53c3703a3467a9623d4fd9af2742598708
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
ring11_mix_base             1081.124    0.0001   +0.0000   1081.23   0       12.3
ring11_mix_long             3738.286    0.0013   +0.0001   3738.16   0       11.1
ring11_sg13g2_inv_4_base    361.060     0.0003   -0.0000   361.15    0       6.1
ring11_sg13g2_inv_4_long    1118.435    0.0001   -0.0000   1118.58   0       4.0
ring11_sg13g2_nand3_1_base  1006.695    0.0001   +0.0000   1006.87   0       10.6
ring11_sg13g2_nand3_1_long  5304.499    0.0000   +0.0000   5304.92   0       16.0
ring11_sg13g2_a21oi_1_base  1158.550    0.0001   +0.0000   1158.72   0       11.7
ring11_sg13g2_a21oi_1_long  5552.355    0.0000   -0.0000   5552.76   0       16.7
ring11_sg13g2_xnor2_1_base  1575.071    0.0000   -0.0000   1575.17   0       19.5
ring11_sg13g2_xnor2_1_long  5727.791    0.0000   -0.0000   5728.18   0       28.1
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ff_125C_1p32V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1053.351    -3.052           -3.053             -2.569   -3.052  -3.052
ring11_mix_long             3636.468    -3.495           -3.585             -2.724   -3.495  -3.495
ring11_sg13g2_inv_4_base    352.300     -3.691           -3.692             -2.426   -3.691  -3.691
ring11_sg13g2_inv_4_long    1093.352    -5.925           -6.931             -2.243   -5.925  -5.925
ring11_sg13g2_nand3_1_base  966.963     -4.373           -4.373             -3.947   -4.373  -4.373
ring11_sg13g2_nand3_1_long  5215.827    -2.645           -2.661             -1.672   -2.645  -2.645
ring11_sg13g2_a21oi_1_base  1125.913    -3.327           -3.327             -2.817   -3.327  -3.327
ring11_sg13g2_a21oi_1_long  5399.020    -3.589           -3.601             -2.762   -3.589  -3.589
ring11_sg13g2_xnor2_1_base  1565.554    -1.212           -1.212             -0.604   -1.212  -1.212
ring11_sg13g2_xnor2_1_long  5589.645    -3.086           -3.096             -2.412   -3.086  -3.086
worst                                   -5.925           -6.931             -3.947   -5.925  -5.925
==========================  ==========  ===============  =================  =======  ======  ========
