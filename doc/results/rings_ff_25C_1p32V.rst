.. Written by `tresk rings --corner ff_25C_1p32V --write`; do not edit.

Rings at ff_25C_1p32V
=====================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ff_25C_1p32V.lib.

Runs: 10 ngspice rings made and 0 read from their records, whose runs took 123 s of ngspice CPU time as recorded, and 5 OpenSTA runs. This command took 124 s of child CPU time and 34 s wall.

Made from:

- library sha256 1b7c9560072a198d5c82d6060f5ed055e629971c76ca9e660a6159f01151a216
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
ring11_mix_base             1015.300    0.0000   +0.0000   1015.40   0       11.8
ring11_mix_long             3538.288    0.0000   -0.0000   3538.18   0       11.7
ring11_sg13g2_inv_4_base    341.067     0.0002   +0.0000   341.12    0       7.2
ring11_sg13g2_inv_4_long    1066.572    0.0001   -0.0000   1066.72   0       4.3
ring11_sg13g2_nand3_1_base  935.431     0.0001   +0.0000   935.62    0       11.4
ring11_sg13g2_nand3_1_long  4957.655    0.0000   +0.0000   4958.13   0       14.9
ring11_sg13g2_a21oi_1_base  1088.129    0.0001   +0.0000   1088.31   0       10.1
ring11_sg13g2_a21oi_1_long  5298.280    0.0001   +0.0000   5298.74   0       13.5
ring11_sg13g2_xnor2_1_base  1488.397    0.0000   +0.0000   1488.51   0       16.2
ring11_sg13g2_xnor2_1_long  5479.711    0.0000   +0.0000   5480.17   0       22.5
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ff_25C_1p32V.lib
-------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             983.529     -3.705           -3.705             -3.129   -3.705  -3.705
ring11_mix_long             3450.743    -3.344           -3.464             -2.474   -3.344  -3.344
ring11_sg13g2_inv_4_base    326.455     -5.688           -5.691             -4.284   -5.688  -5.688
ring11_sg13g2_inv_4_long    1039.609    -6.894           -8.130             -2.528   -6.894  -6.894
ring11_sg13g2_nand3_1_base  888.117     -5.695           -5.695             -5.058   -5.695  -5.695
ring11_sg13g2_nand3_1_long  4872.501    -2.929           -2.953             -1.718   -2.929  -2.929
ring11_sg13g2_a21oi_1_base  1061.228    -3.067           -3.067             -2.472   -3.067  -3.067
ring11_sg13g2_a21oi_1_long  5177.977    -2.874           -2.889             -2.271   -2.874  -2.874
ring11_sg13g2_xnor2_1_base  1478.216    -1.380           -1.380             -0.684   -1.380  -1.380
ring11_sg13g2_xnor2_1_long  5401.382    -2.324           -2.339             -1.429   -2.324  -2.324
worst                                   -6.894           -8.130             -5.058   -6.894  -6.894
==========================  ==========  ===============  =================  =======  ======  ========
