.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ff_m40C_1p32V
=====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 e7ece93c9c9040f022c1df046683c7d67b941ab0151d01df76340d83c012a39e
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     10.1927  9.4524    10.7532  0.9676     0.9988
sg13g2_inv_4    A    fall  24     9.9529   9.3899    10.5489  0.9518     0.9998
sg13g2_nand3_1  A    rise  24     2.8297   2.7039    2.8861   0.9807     0.9997
sg13g2_nand3_1  A    fall  24     2.7822   2.5813    2.8991   0.9347     1.0001
sg13g2_nand3_1  B    rise  24     2.8197   2.6940    2.9497   0.9714     0.9992
sg13g2_nand3_1  B    fall  24     2.7991   2.6422    2.9007   0.9419     0.9997
sg13g2_nand3_1  C    rise  24     2.8808   2.7497    3.0202   0.9608     0.9991
sg13g2_nand3_1  C    fall  24     2.8248   2.7266    2.9048   0.9551     1.0001
sg13g2_a21oi_1  A1   rise  24     2.8439   2.7496    2.9002   0.9804     0.9992
sg13g2_a21oi_1  A1   fall  24     2.8128   2.6351    2.9555   0.9370     0.9998
sg13g2_a21oi_1  A2   rise  24     2.8706   2.7429    3.0178   0.9590     0.9982
sg13g2_a21oi_1  A2   fall  24     2.8330   2.6944    2.9615   0.9446     0.9998
sg13g2_a21oi_1  B1   rise  72     2.8388   2.6350    2.9520   0.9536     0.9993
sg13g2_a21oi_1  B1   fall  72     2.7558   2.6030    2.8576   0.9601     1.0001
sg13g2_xnor2_1  A    rise  48     5.2176   4.9847    5.4350   0.9653     0.9991
sg13g2_xnor2_1  A    fall  48     5.1878   4.9269    5.4696   0.9512     0.9997
sg13g2_xnor2_1  B    rise  48     4.6334   4.1702    5.0953   0.9631     0.9991
sg13g2_xnor2_1  B    fall  48     4.7933   4.3073    5.2960   0.9496     0.9998
sg13g2_mux2_1   A0   rise  48     2.5349   2.3575    2.6888   0.9553     0.9968
sg13g2_mux2_1   A0   fall  48     2.5430   2.3555    2.6692   0.9523     0.9981
sg13g2_mux2_1   A1   rise  48     2.5353   2.3578    2.6889   0.9550     0.9968
sg13g2_mux2_1   A1   fall  48     2.5426   2.3549    2.6691   0.9524     0.9981
sg13g2_mux2_1   S    rise  48     4.8088   4.5573    5.0680   0.9645     0.9984
sg13g2_mux2_1   S    fall  48     4.7970   4.5376    5.0693   0.9505     0.9995
sg13g2_buf_8    A    rise  24     7.7086   7.4202    7.9409   0.9722     0.9986
sg13g2_buf_8    A    fall  24     7.5308   7.2251    7.7471   0.9554     0.9997
==============  ===  ====  =====  =======  ========  =======  =========  =========
