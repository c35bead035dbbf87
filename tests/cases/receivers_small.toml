# ==============================================================================
# receivers_small.toml  One receiver run a cell, for the tests
# ==============================================================================

# sg13g2_inv_4 drives the receiver at one slew into one load
drivers = ["sg13g2_inv_4"]
slews   = [0.05]
loads   = [0.005]
stop_ns = 8.0

[sweep]
first = 0.0005
last  = 0.04
count = 25
