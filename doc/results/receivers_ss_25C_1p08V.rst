.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ss_25C_1p08V
====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 55a84ed7147dac748366c1226c3b5e417c43abb8484868c2919f96c26e47a2dc
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     8.7338   8.1269    8.9509   0.9913     1.0021
sg13g2_inv_4    A    fall  24     8.2841   7.8558    8.4353   0.9926     1.0002
sg13g2_nand3_1  A    rise  24     2.5630   2.4634    2.6208   0.9929     1.0030
sg13g2_nand3_1  A    fall  24     2.4270   2.2850    2.4849   0.9778     1.0007
sg13g2_nand3_1  B    rise  24     2.4985   2.4448    2.5345   0.9967     1.0040
sg13g2_nand3_1  B    fall  24     2.4488   2.3412    2.4942   0.9793     1.0007
sg13g2_nand3_1  C    rise  24     2.5135   2.4676    2.5451   0.9979     1.0036
sg13g2_nand3_1  C    fall  24     2.4687   2.4109    2.4967   0.9906     1.0003
sg13g2_a21oi_1  A1   rise  24     2.5697   2.4993    2.6195   0.9932     1.0011
sg13g2_a21oi_1  A1   fall  24     2.4091   2.3327    2.4373   0.9838     1.0005
sg13g2_a21oi_1  A2   rise  24     2.5012   2.4576    2.5354   0.9942     1.0004
sg13g2_a21oi_1  A2   fall  24     2.4213   2.3793    2.4411   0.9916     1.0003
sg13g2_a21oi_1  B1   rise  72     2.5315   2.3672    2.6226   0.9852     1.0002
sg13g2_a21oi_1  B1   fall  72     2.4350   2.3107    2.4881   0.9882     1.0007
sg13g2_xnor2_1  A    rise  48     4.5464   4.4406    4.6293   0.9930     1.0004
sg13g2_xnor2_1  A    fall  48     4.4169   4.3175    4.4847   0.9925     1.0002
sg13g2_xnor2_1  B    rise  48     4.1513   3.7585    4.5094   0.9882     1.0002
sg13g2_xnor2_1  B    fall  48     4.1719   3.8075    4.4229   0.9852     1.0004
sg13g2_mux2_1   A0   rise  48     2.2643   2.1338    2.3537   0.9779     0.9990
sg13g2_mux2_1   A0   fall  48     2.2429   2.0936    2.3095   0.9724     1.0003
sg13g2_mux2_1   A1   rise  48     2.2645   2.1333    2.3539   0.9775     0.9990
sg13g2_mux2_1   A1   fall  48     2.2427   2.0940    2.3094   0.9726     1.0003
sg13g2_mux2_1   S    rise  48     4.1704   4.0333    4.2573   0.9918     1.0013
sg13g2_mux2_1   S    fall  48     4.0612   3.9551    4.1286   0.9911     1.0012
sg13g2_buf_8    A    rise  24     6.6811   6.5232    6.7936   0.9955     1.0005
sg13g2_buf_8    A    fall  24     6.3533   6.2183    6.4307   0.9912     1.0001
==============  ===  ====  =====  =======  ========  =======  =========  =========
