.. Written by `tresk rings --corner tt_125C_1p20V --write`; do not edit.

Rings at tt_125C_1p20V
======================

Bound: the period of every ring, opened at stage 1 and timed by OpenSTA with the library named below, the rc SPEF of its nets and the gated delay calculator, lies within 10% of the period of the closed ring in ngspice from the kit's transistor netlists on the nets' RC ladders. An error is 100 (OpenSTA - ngspice) / ngspice. The gated calculator is arnoldi.

Rings: 10 (ring and routing), with lib/tresk_sg13g2_tt_125C_1p20V.lib.

Runs: 10 ngspice rings, whose runs took 166 s of ngspice CPU time as their records hold it, and 5 OpenSTA runs. The start of the command that wrote this file made 0 of the rings and read 10 from the records of earlier starts and commands, in 1 s of child CPU time and 1 s wall.

Made from:

- library sha256 95f5af30d63c39ccf02067da91743b63a28ed1be21737e2ee9cefd547d1c4887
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
ring11_mix_base             1531.245    0.0001   -0.0000   1531.30   0       13.9
ring11_mix_long             5394.077    0.0002   +0.0000   5394.23   0       28.1
ring11_sg13g2_inv_4_base    506.944     0.0002   +0.0000   507.04    0       8.0
ring11_sg13g2_inv_4_long    1561.900    0.0000   -0.0000   1561.97   0       7.2
ring11_sg13g2_nand3_1_base  1413.410    0.0000   +0.0000   1413.50   0       11.2
ring11_sg13g2_nand3_1_long  7525.987    0.0000   +0.0000   7526.11   0       23.5
ring11_sg13g2_a21oi_1_base  1653.177    0.0000   -0.0000   1653.25   0       12.6
ring11_sg13g2_a21oi_1_long  8127.925    0.0000   +0.0000   8127.99   0       15.3
ring11_sg13g2_xnor2_1_base  2269.972    0.0000   +0.0000   2269.96   0       18.6
ring11_sg13g2_xnor2_1_long  8479.196    0.0000   -0.0000   8479.23   0       27.7
==========================  ==========  =======  ========  ========  ======  =====

2. OpenSTA with lib/tresk_sg13g2_tt_125C_1p20V.lib
--------------------------------------------------

Each calculator's period error in percent, with the OpenSTA period of the gated calculator. ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds no current tables.

==========================  ==========  ===============  =================  =======  ======  ========
ring                        arnoldi_ps  dmp_ceff_elmore  dmp_ceff_two_pole  arnoldi  prima   ccs_ceff
==========================  ==========  ===============  =================  =======  ======  ========
ring11_mix_base             1517.734    -1.220           -1.221             -0.882   -1.220  -1.220
ring11_mix_long             5303.008    -2.401           -2.463             -1.688   -2.401  -2.401
ring11_sg13g2_inv_4_base    496.119     -3.430           -3.431             -2.135   -3.430  -3.430
ring11_sg13g2_inv_4_long    1554.955    -3.989           -4.587             -0.445   -3.989  -3.989
ring11_sg13g2_nand3_1_base  1352.656    -4.595           -4.595             -4.298   -4.595  -4.595
ring11_sg13g2_nand3_1_long  7400.624    -2.175           -2.185             -1.666   -2.175  -2.175
ring11_sg13g2_a21oi_1_base  1619.749    -2.228           -2.228             -2.022   -2.228  -2.228
ring11_sg13g2_a21oi_1_long  7943.635    -2.730           -2.736             -2.267   -2.730  -2.730
ring11_sg13g2_xnor2_1_base  2287.271    +0.508           +0.508             +0.762   +0.508  +0.508
ring11_sg13g2_xnor2_1_long  8400.084    -1.404           -1.410             -0.933   -1.404  -1.404
worst                                   -4.595           -4.595             -4.298   -4.595  -4.595
==========================  ==========  ===============  =================  =======  ======  ========
