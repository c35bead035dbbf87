.. Written by `tresk rings --corner ff_25C_1p32V --write`; do not edit.

Rings at ff_25C_1p32V
=====================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_ff_25C_1p32V.lib.

Runs: 10 ngspice rings, whose runs took 167 s of ngspice CPU time as their records hold it, and 5 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 1 s of child CPU time and 1 s wall.

Made from:

- library sha256 9a38f26e7c349f1902b0408a033b6597953806ac1981ca3f3efadb44f3b870c8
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
ring11_mix_base             1015.300    0.0000   +0.0000   1015.40   0       15.1
ring11_mix_long             3538.288    0.0000   -0.0000   3538.18   0       21.2
ring11_sg13g2_inv_4_base    341.067     0.0002   +0.0000   341.12    0       7.7
ring11_sg13g2_inv_4_long    1066.572    0.0001   -0.0000   1066.72   0       6.8
ring11_sg13g2_nand3_1_base  935.431     0.0001   +0.0000   935.62    0       16.1
ring11_sg13g2_nand3_1_long  4957.655    0.0000   +0.0000   4958.13   0       19.3
ring11_sg13g2_a21oi_1_base  1088.129    0.0001   +0.0000   1088.31   0       12.8
ring11_sg13g2_a21oi_1_long  5298.280    0.0001   +0.0000   5298.74   0       19.4
ring11_sg13g2_xnor2_1_base  1488.397    0.0000   +0.0000   1488.51   0       23.4
ring11_sg13g2_xnor2_1_long  5479.711    0.0000   +0.0000   5480.17   0       25.6
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_ff_25C_1p32V.lib
-------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1005.281    -1.574           -1.575             -0.987   -1.574  -1.574
ring11_mix_long             3471.538    -2.761           -2.884             -1.886   -2.761  -2.761
ring11_sg13g2_inv_4_base    337.257     -2.469           -2.472             -1.117   -2.469  -2.469
ring11_sg13g2_inv_4_long    1053.742    -5.693           -6.914             -1.203   -5.693  -5.693
ring11_sg13g2_nand3_1_base  887.585     -5.752           -5.752             -5.115   -5.752  -5.752
ring11_sg13g2_nand3_1_long  4872.019    -2.938           -2.963             -1.727   -2.938  -2.938
ring11_sg13g2_a21oi_1_base  1066.418    -2.599           -2.599             -1.995   -2.599  -2.599
ring11_sg13g2_a21oi_1_long  5183.222    -2.775           -2.790             -2.172   -2.775  -2.775
ring11_sg13g2_xnor2_1_base  1501.303    +0.137           +0.137             +0.867   +0.137  +0.137
ring11_sg13g2_xnor2_1_long  5425.179    -1.896           -1.911             -0.995   -1.896  -1.896
worst                                   -5.752           -6.914             -5.115   -5.752  -5.752
==========================  ==========  ===============  =================  =======  ======  ========
