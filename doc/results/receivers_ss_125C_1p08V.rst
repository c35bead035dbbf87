.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ss_125C_1p08V
=====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 2a3067e6a9aeddb9265142c9d26c4d1f025b02ac7a2bcac853749eeeda7b8b98
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     8.8342   8.2480    9.1358   0.9896     0.9996
sg13g2_inv_4    A    fall  24     8.4608   7.9840    8.7252   0.9878     0.9999
sg13g2_nand3_1  A    rise  24     2.5531   2.4547    2.6030   0.9937     1.0009
sg13g2_nand3_1  A    fall  24     2.4480   2.2995    2.5049   0.9733     1.0007
sg13g2_nand3_1  B    rise  24     2.5060   2.4373    2.5600   0.9958     0.9997
sg13g2_nand3_1  B    fall  24     2.4681   2.3520    2.5159   0.9765     1.0007
sg13g2_nand3_1  C    rise  24     2.5329   2.4706    2.5844   0.9953     0.9997
sg13g2_nand3_1  C    fall  24     2.4903   2.4265    2.5178   0.9866     1.0004
sg13g2_a21oi_1  A1   rise  24     2.5612   2.4890    2.6065   0.9933     1.0005
sg13g2_a21oi_1  A1   fall  24     2.4419   2.3453    2.4891   0.9782     1.0006
sg13g2_a21oi_1  A2   rise  24     2.5211   2.4577    2.5768   0.9928     0.9992
sg13g2_a21oi_1  A2   fall  24     2.4562   2.3945    2.4932   0.9850     1.0004
sg13g2_a21oi_1  B1   rise  72     2.5323   2.3653    2.6175   0.9853     0.9999
sg13g2_a21oi_1  B1   fall  72     2.4477   2.3197    2.4968   0.9866     1.0004
sg13g2_xnor2_1  A    rise  48     4.5799   4.4574    4.6908   0.9918     0.9995
sg13g2_xnor2_1  A    fall  48     4.4851   4.3593    4.5837   0.9869     1.0000
sg13g2_xnor2_1  B    rise  48     4.1651   3.7692    4.5315   0.9885     0.9997
sg13g2_xnor2_1  B    fall  48     4.2192   3.8394    4.5043   0.9824     1.0004
sg13g2_mux2_1   A0   rise  48     2.2633   2.1267    2.3547   0.9811     0.9989
sg13g2_mux2_1   A0   fall  48     2.2528   2.0946    2.3248   0.9740     1.0003
sg13g2_mux2_1   A1   rise  48     2.2635   2.1261    2.3548   0.9808     0.9989
sg13g2_mux2_1   A1   fall  48     2.2525   2.0947    2.3247   0.9742     1.0003
sg13g2_mux2_1   S    rise  48     4.2164   4.0650    4.3397   0.9913     0.9994
sg13g2_mux2_1   S    fall  48     4.1368   3.9941    4.2269   0.9873     0.9999
sg13g2_buf_8    A    rise  24     6.7243   6.5428    6.8720   0.9940     0.9995
sg13g2_buf_8    A    fall  24     6.4547   6.2697    6.5593   0.9867     0.9999
==============  ===  ====  =====  =======  ========  =======  =========  =========
