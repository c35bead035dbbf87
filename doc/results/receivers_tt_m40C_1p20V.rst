.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at tt_m40C_1p20V
=====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 cd1e69968dacb60d88c09523b7d1f24200c55d1fce7d7ab670d67e190667f43a
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     9.4383   8.7577    9.7235   0.9877     0.9996
sg13g2_inv_4    A    fall  24     9.0746   8.5750    9.3810   0.9795     1.0000
sg13g2_nand3_1  A    rise  24     2.7079   2.5912    2.7657   0.9906     1.0001
sg13g2_nand3_1  A    fall  24     2.5980   2.4301    2.6823   0.9619     1.0006
sg13g2_nand3_1  B    rise  24     2.6521   2.5772    2.7079   0.9916     1.0001
sg13g2_nand3_1  B    fall  24     2.6203   2.4904    2.6955   0.9666     1.0005
sg13g2_nand3_1  C    rise  24     2.6781   2.6094    2.7302   0.9883     1.0002
sg13g2_nand3_1  C    fall  24     2.6440   2.5658    2.6962   0.9766     1.0004
sg13g2_a21oi_1  A1   rise  24     2.7163   2.6338    2.7696   0.9895     1.0000
sg13g2_a21oi_1  A1   fall  24     2.5900   2.4799    2.6461   0.9673     1.0005
sg13g2_a21oi_1  A2   rise  24     2.6657   2.5994    2.7224   0.9869     0.9996
sg13g2_a21oi_1  A2   fall  24     2.6059   2.5314    2.6507   0.9743     1.0004
sg13g2_a21oi_1  B1   rise  72     2.6826   2.5012    2.7781   0.9765     1.0002
sg13g2_a21oi_1  B1   fall  72     2.5972   2.4575    2.6644   0.9808     1.0004
sg13g2_xnor2_1  A    rise  48     4.8578   4.7182    4.9859   0.9881     0.9994
sg13g2_xnor2_1  A    fall  48     4.7670   4.6203    4.8912   0.9793     1.0001
sg13g2_xnor2_1  B    rise  48     4.3857   3.9603    4.7775   0.9836     0.9995
sg13g2_xnor2_1  B    fall  48     4.4624   4.0427    4.7889   0.9758     1.0003
sg13g2_mux2_1   A0   rise  48     2.3958   2.2552    2.5056   0.9745     0.9983
sg13g2_mux2_1   A0   fall  48     2.3924   2.2300    2.4746   0.9671     0.9993
sg13g2_mux2_1   A1   rise  48     2.3961   2.2550    2.5057   0.9743     0.9983
sg13g2_mux2_1   A1   fall  48     2.3921   2.2298    2.4745   0.9673     0.9993
sg13g2_mux2_1   S    rise  48     4.4616   4.2858    4.5856   0.9883     0.9992
sg13g2_mux2_1   S    fall  48     4.3904   4.2327    4.4984   0.9792     0.9999
sg13g2_buf_8    A    rise  24     7.1861   6.9798    7.3360   0.9902     0.9994
sg13g2_buf_8    A    fall  24     6.9155   6.7128    7.0333   0.9785     0.9999
==============  ===  ====  =====  =======  ========  =======  =========  =========
