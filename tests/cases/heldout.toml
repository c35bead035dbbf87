# ==============================================================================
# heldout.toml  Held-out wire cases and slews of the driver-model bench
# ==============================================================================

# Fixed before any driver fit. No point here chooses a parameter, a fit grid or
# a segment count. Slews are Liberty transitions in ns. The fit slews are the 8
# geometric steps from 0.005 to 2.5 ns; every held-out slew other than the
# fastest lies between two of them. Every case is played back for every cell,
# arc and output edge at every corner; a point whose load or sink slew leaves
# the cell's max_capacitance or max_transition is reported as out of range.

# Fastest slew of the range with the shortest wire, and with a ladder of long
# wires, so that the longest wire inside each cell's range is held at every
# corner (the rise and fall of sg13g2_buf_8 differ most at these ends)
[[point]]
slew  = 0.005
cases = ["straight_metal1_2um", "straight_metal1_1000um", "straight_metal1_2000um",
         "straight_metal1_5000um", "straight_metal5_5000um"]

# Middle slews, between fit slews, on wires of every family
[[point]]
slew  = 0.04601
cases = ["straight_metal2_100um", "stacked_200um", "wide_metal2_1000um"]

[[point]]
slew  = 0.2717
cases = ["straight_metal3_500um", "stacked_2000um"]

# A sink at 10% of a 500 um trunk, where two poles fitted to the sink's own
# moments would turn unstable
[[point]]
slew  = 0.1118
cases = ["branch_metal2_500um_2sinks"]

# Slow input on a short and a long wire
[[point]]
slew  = 1.604
cases = ["straight_metal2_20um", "straight_metal2_2000um"]
