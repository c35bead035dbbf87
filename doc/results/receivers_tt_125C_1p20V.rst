.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at tt_125C_1p20V
=====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 bfb06eba22d67e9caf1180cc90890690895470d595b10a60fb9f49502943fc3e
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     9.5717   8.9010    10.1473  0.9746     0.9988
sg13g2_inv_4    A    fall  24     9.3295   8.7684    9.8582   0.9636     0.9999
sg13g2_nand3_1  A    rise  24     2.6687   2.5629    2.7198   0.9899     1.0003
sg13g2_nand3_1  A    fall  24     2.6322   2.4502    2.7305   0.9509     1.0006
sg13g2_nand3_1  B    rise  24     2.6730   2.5508    2.8025   0.9810     0.9998
sg13g2_nand3_1  B    fall  24     2.6472   2.5039    2.7244   0.9563     1.0003
sg13g2_nand3_1  C    rise  24     2.7339   2.6042    2.8721   0.9716     1.0000
sg13g2_nand3_1  C    fall  24     2.6707   2.5855    2.7257   0.9682     1.0006
sg13g2_a21oi_1  A1   rise  24     2.6814   2.6000    2.7345   0.9895     1.0000
sg13g2_a21oi_1  A1   fall  24     2.6620   2.4992    2.7897   0.9533     1.0005
sg13g2_a21oi_1  A2   rise  24     2.7240   2.5946    2.8709   0.9691     0.9994
sg13g2_a21oi_1  A2   fall  24     2.6801   2.5547    2.7950   0.9602     1.0004
sg13g2_a21oi_1  B1   rise  72     2.6797   2.4885    2.7869   0.9657     1.0003
sg13g2_a21oi_1  B1   fall  72     2.6023   2.4608    2.6918   0.9734     1.0005
sg13g2_xnor2_1  A    rise  48     4.9225   4.7013    5.1226   0.9761     0.9987
sg13g2_xnor2_1  A    fall  48     4.8984   4.6646    5.1419   0.9642     1.0001
sg13g2_xnor2_1  B    rise  48     4.3994   3.9648    4.8458   0.9745     0.9991
sg13g2_xnor2_1  B    fall  48     4.5412   4.0812    4.9880   0.9623     1.0003
sg13g2_mux2_1   A0   rise  48     2.3922   2.2301    2.5318   0.9675     0.9987
sg13g2_mux2_1   A0   fall  48     2.3990   2.2188    2.5070   0.9654     0.9989
sg13g2_mux2_1   A1   rise  48     2.3926   2.2299    2.5319   0.9673     0.9988
sg13g2_mux2_1   A1   fall  48     2.3985   2.2184    2.5069   0.9656     0.9989
sg13g2_mux2_1   S    rise  48     4.5496   4.3172    4.8190   0.9742     0.9983
sg13g2_mux2_1   S    fall  48     4.5364   4.2861    4.7793   0.9639     0.9999
sg13g2_buf_8    A    rise  24     7.2375   6.9629    7.4727   0.9807     0.9984
sg13g2_buf_8    A    fall  24     7.0677   6.7736    7.2600   0.9671     1.0002
==============  ===  ====  =====  =======  ========  =======  =========  =========
