.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ss_m40C_1p08V
=====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 ccf0c93d3afb8ae6d761c982c804b62847d2ba7bf2950a6c09dfb0d26060d137
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     8.7190   8.1100    8.9693   0.9923     1.0066
sg13g2_inv_4    A    fall  24     8.2390   7.8185    8.4245   0.9942     1.0056
sg13g2_nand3_1  A    rise  24     2.5727   2.4728    2.6347   0.9921     1.0058
sg13g2_nand3_1  A    fall  24     2.4265   2.2873    2.4880   0.9789     1.0003
sg13g2_nand3_1  B    rise  24     2.5050   2.4551    2.5374   0.9970     1.0079
sg13g2_nand3_1  B    fall  24     2.4488   2.3459    2.4936   0.9804     1.0004
sg13g2_nand3_1  C    rise  24     2.5166   2.4732    2.5447   0.9976     1.0081
sg13g2_nand3_1  C    fall  24     2.4674   2.4137    2.4992   0.9926     1.0001
sg13g2_a21oi_1  A1   rise  24     2.5797   2.5091    2.6326   0.9934     1.0025
sg13g2_a21oi_1  A1   fall  24     2.4093   2.3411    2.4355   0.9852     1.0001
sg13g2_a21oi_1  A2   rise  24     2.5052   2.4671    2.5352   0.9954     1.0034
sg13g2_a21oi_1  A2   fall  24     2.4207   2.3865    2.4389   0.9940     1.0001
sg13g2_a21oi_1  B1   rise  72     2.5410   2.3766    2.6341   0.9835     1.0010
sg13g2_a21oi_1  B1   fall  72     2.4388   2.3197    2.4939   0.9887     1.0009
sg13g2_xnor2_1  A    rise  48     4.5483   4.4428    4.6212   0.9940     1.0029
sg13g2_xnor2_1  A    fall  48     4.4098   4.3175    4.4722   0.9950     1.0016
sg13g2_xnor2_1  B    rise  48     4.1610   3.7686    4.5182   0.9873     1.0010
sg13g2_xnor2_1  B    fall  48     4.1719   3.8117    4.4174   0.9862     1.0007
sg13g2_mux2_1   A0   rise  48     2.2737   2.1450    2.3529   0.9748     0.9991
sg13g2_mux2_1   A0   fall  48     2.2467   2.1022    2.3124   0.9714     0.9999
sg13g2_mux2_1   A1   rise  48     2.2739   2.1445    2.3531   0.9744     0.9991
sg13g2_mux2_1   A1   fall  48     2.2466   2.1027    2.3123   0.9716     0.9999
sg13g2_mux2_1   S    rise  48     4.1664   4.0316    4.2438   0.9923     1.0040
sg13g2_mux2_1   S    fall  48     4.0464   3.9458    4.1126   0.9931     1.0048
sg13g2_buf_8    A    rise  24     6.6883   6.5393    6.7901   0.9962     1.0030
sg13g2_buf_8    A    fall  24     6.3363   6.2213    6.4092   0.9934     1.0004
==============  ===  ====  =====  =======  ========  =======  =========  =========
