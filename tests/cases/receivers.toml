# ==============================================================================
# receivers.toml  Fit set of the receiver input capacitance
# ==============================================================================

# Every input pin and listed side state of a receiver hangs on a copy of each
# driver below, driven on its first listed pin and state by the tables' input
# edge at each slew, with each load on the receiver's output. The sweep copies
# of the same driver drive lumped capacitors. The slews and loads lie between
# those of the timed-path bench (tests/cases/paths.toml), whose chains take no
# part in this set. The set was fixed before any receiver capacitance was
# fitted.

drivers = ["sg13g2_inv_4", "sg13g2_nand3_1", "sg13g2_a21oi_1",
           "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_buf_8"]
slews   = [0.05, 0.4]          # ns
loads   = [0.005, 0.05]        # pF
stop_ns = 8.0

# pF, geometric
[sweep]
first = 0.0005
last  = 0.04
count = 25
