.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at tt_25C_1p20V
====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 8f2611996638ca6c4f8defe3adc63b3a04bd6b0dd0328ac4a3e6f0c6342fcc5b
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     9.4582   8.7713    9.8566   0.9855     0.9993
sg13g2_inv_4    A    fall  24     9.1334   8.6227    9.4995   0.9746     0.9999
sg13g2_nand3_1  A    rise  24     2.6891   2.5754    2.7414   0.9913     0.9998
sg13g2_nand3_1  A    fall  24     2.6023   2.4304    2.6864   0.9574     1.0007
sg13g2_nand3_1  B    rise  24     2.6495   2.5620    2.7258   0.9878     0.9997
sg13g2_nand3_1  B    fall  24     2.6228   2.4894    2.6986   0.9624     1.0005
sg13g2_nand3_1  C    rise  24     2.6852   2.6012    2.7606   0.9826     0.9996
sg13g2_nand3_1  C    fall  24     2.6468   2.5677    2.7005   0.9737     1.0005
sg13g2_a21oi_1  A1   rise  24     2.6981   2.6164    2.7471   0.9901     1.0000
sg13g2_a21oi_1  A1   fall  24     2.6027   2.4793    2.6744   0.9618     1.0005
sg13g2_a21oi_1  A2   rise  24     2.6731   2.5910    2.7546   0.9815     0.9994
sg13g2_a21oi_1  A2   fall  24     2.6193   2.5325    2.6791   0.9690     1.0004
sg13g2_a21oi_1  B1   rise  72     2.6727   2.4892    2.7623   0.9735     1.0002
sg13g2_a21oi_1  B1   fall  72     2.5933   2.4522    2.6620   0.9777     1.0004
sg13g2_xnor2_1  A    rise  48     4.8612   4.6993    5.0114   0.9840     0.9993
sg13g2_xnor2_1  A    fall  48     4.7938   4.6204    4.9467   0.9731     1.0001
sg13g2_xnor2_1  B    rise  48     4.3768   3.9516    4.7833   0.9812     0.9993
sg13g2_xnor2_1  B    fall  48     4.4757   4.0430    4.8346   0.9709     1.0003
sg13g2_mux2_1   A0   rise  48     2.3870   2.2404    2.5004   0.9720     0.9976
sg13g2_mux2_1   A0   fall  48     2.3886   2.2202    2.4761   0.9679     0.9992
sg13g2_mux2_1   A1   rise  48     2.3873   2.2401    2.5005   0.9718     0.9976
sg13g2_mux2_1   A1   fall  48     2.3882   2.2200    2.4760   0.9680     0.9992
sg13g2_mux2_1   S    rise  48     4.4750   4.2811    4.6425   0.9841     0.9986
sg13g2_mux2_1   S    fall  48     4.4241   4.2433    4.5637   0.9730     1.0000
sg13g2_buf_8    A    rise  24     7.1801   6.9514    7.3589   0.9878     0.9990
sg13g2_buf_8    A    fall  24     6.9464   6.7166    7.0825   0.9742     0.9997
==============  ===  ====  =====  =======  ========  =======  =========  =========
