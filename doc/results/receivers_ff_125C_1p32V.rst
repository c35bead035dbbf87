.. Written by `tresk receivers --corner all --write`; do not edit.

Receiver capacitance at ff_125C_1p32V
=====================================

Each input pin's capacitance is the lumped load that gives its driver the same output threshold time as the real receiver, over the drivers, slews and loads of tests/cases/receivers.toml and every listed side state. The Liberty value is the mean and the range the least and greatest. The charge ratio is the pin charge up to the driver's threshold over the voltage step, divided by the receiver value (bound 5%).

Runs: 0 made and 72 read from their records, 1 s wall.

Made from:

- library sha256 19d24bd27a993edce09baf981b4e6b53c3703a3467a9623d4fd9af2742598708
- fit sha256 4baf7d1247229a0f937301ceff861d84429bac417d1c2d6419a46a4cdd88ebaa
- deck sha256 94ad6bdafea453be4628e46fc2c9c177ab9c94daa9f5cfa65320f7e3a902c700

1. Receiver capacitance of each input pin and edge
--------------------------------------------------

==============  ===  ====  =====  =======  ========  =======  =========  =========
cell            pin  edge  count  mean_fF  least_fF  most_fF  charge_lo  charge_hi
==============  ===  ====  =====  =======  ========  =======  =========  =========
sg13g2_inv_4    A    rise  24     10.3626  9.6230    11.2433  0.9475     0.9981
sg13g2_inv_4    A    fall  24     10.2367  9.6128    11.0834  0.9396     0.9985
sg13g2_nand3_1  A    rise  24     2.7770   2.6665    2.8680   0.9809     1.0005
sg13g2_nand3_1  A    fall  24     2.8333   2.6129    3.0656   0.9324     0.9983
sg13g2_nand3_1  B    rise  24     2.8818   2.6678    3.1568   0.9552     0.9999
sg13g2_nand3_1  B    fall  24     2.8349   2.6612    3.0151   0.9412     0.9975
sg13g2_nand3_1  C    rise  24     3.0002   2.7574    3.2815   0.9371     0.9995
sg13g2_nand3_1  C    fall  24     2.8553   2.7496    2.9828   0.9553     0.9985
sg13g2_a21oi_1  A1   rise  24     2.7995   2.7038    2.9025   0.9792     1.0000
sg13g2_a21oi_1  A1   fall  24     2.9381   2.6704    3.2184   0.9282     0.9971
sg13g2_a21oi_1  A2   rise  24     2.9958   2.7504    3.2898   0.9340     0.9991
sg13g2_a21oi_1  A2   fall  24     2.9601   2.7327    3.2245   0.9350     0.9972
sg13g2_a21oi_1  B1   rise  72     2.8522   2.6297    3.0629   0.9405     1.0004
sg13g2_a21oi_1  B1   fall  72     2.7574   2.6069    2.9297   0.9612     0.9988
sg13g2_xnor2_1  A    rise  48     5.3429   4.9880    5.6859   0.9475     0.9981
sg13g2_xnor2_1  A    fall  48     5.3587   4.9886    5.7915   0.9422     0.9980
sg13g2_xnor2_1  B    rise  48     4.6671   4.1653    5.2545   0.9562     0.9985
sg13g2_xnor2_1  B    fall  48     4.8903   4.3479    5.5410   0.9402     0.9988
sg13g2_mux2_1   A0   rise  48     2.5410   2.3385    2.7602   0.9503     0.9969
sg13g2_mux2_1   A0   fall  48     2.5557   2.3473    2.7260   0.9554     0.9964
sg13g2_mux2_1   A1   rise  48     2.5415   2.3387    2.7602   0.9501     0.9969
sg13g2_mux2_1   A1   fall  48     2.5553   2.3465    2.7260   0.9555     0.9964
sg13g2_mux2_1   S    rise  48     4.9461   4.5965    5.4224   0.9434     0.9978
sg13g2_mux2_1   S    fall  48     4.9864   4.6103    5.4442   0.9383     0.9976
sg13g2_buf_8    A    rise  24     7.7990   7.4100    8.1599   0.9598     0.9978
sg13g2_buf_8    A    fall  24     7.7126   7.3085    8.0400   0.9503     0.9983
==============  ===  ====  =====  =======  ========  =======  =========  =========
