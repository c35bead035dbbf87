.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ff_25C_1p32V
====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 1b7c9560072a198d5c82d6060f5ed055e629971c76ca9e660a6159f01151a216
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     10.2372  9.4792    10.9446  0.9601     0.9987
sg13g2_inv_4    A    fall  24     10.0110  9.4420    10.6468  0.9467     0.9995
sg13g2_nand3_1  A    rise  24     2.8042   2.6838    2.8740   0.9807     1.0004
sg13g2_nand3_1  A    fall  24     2.7920   2.5852    2.9387   0.9328     0.9998
sg13g2_nand3_1  B    rise  24     2.8320   2.6780    3.0142   0.9671     1.0000
sg13g2_nand3_1  B    fall  24     2.8050   2.6430    2.9187   0.9403     0.9992
sg13g2_nand3_1  C    rise  24     2.9155   2.7437    3.1199   0.9531     0.9996
sg13g2_nand3_1  C    fall  24     2.8300   2.7304    2.9099   0.9538     0.9999
sg13g2_a21oi_1  A1   rise  24     2.8205   2.7277    2.8944   0.9800     1.0004
sg13g2_a21oi_1  A1   fall  24     2.8428   2.6395    3.0310   0.9334     0.9992
sg13g2_a21oi_1  A2   rise  24     2.9057   2.7365    3.1202   0.9508     0.9998
sg13g2_a21oi_1  A2   fall  24     2.8638   2.7008    3.0372   0.9409     0.9993
sg13g2_a21oi_1  B1   rise  72     2.8342   2.6245    2.9831   0.9491     1.0006
sg13g2_a21oi_1  B1   fall  72     2.7504   2.5988    2.8719   0.9598     0.9999
sg13g2_xnor2_1  A    rise  48     5.2487   4.9708    5.5112   0.9593     0.9988
sg13g2_xnor2_1  A    fall  48     5.2333   4.9362    5.5812   0.9474     0.9993
sg13g2_xnor2_1  B    rise  48     4.6334   4.1594    5.1444   0.9604     0.9989
sg13g2_xnor2_1  B    fall  48     4.8147   4.3099    5.3697   0.9456     0.9995
sg13g2_mux2_1   A0   rise  48     2.5289   2.3429    2.7067   0.9532     0.9976
sg13g2_mux2_1   A0   fall  48     2.5401   2.3446    2.6748   0.9521     0.9975
sg13g2_mux2_1   A1   rise  48     2.5294   2.3432    2.7068   0.9530     0.9976
sg13g2_mux2_1   A1   fall  48     2.5397   2.3439    2.6747   0.9523     0.9975
sg13g2_mux2_1   S    rise  48     4.8486   4.5554    5.2084   0.9573     0.9979
sg13g2_mux2_1   S    fall  48     4.8483   4.5499    5.1913   0.9455     0.9990
sg13g2_buf_8    A    rise  24     7.7215   7.3918    8.0033   0.9680     0.9984
sg13g2_buf_8    A    fall  24     7.5682   7.2343    7.8105   0.9524     0.9994
==============  ===  ====  =====  =======  ========  =======  =========  =========
