# ==============================================================================
# ladder.toml  Segment-count rule and ideal sources of the ladder benches
# ==============================================================================

# The rule doubles the pi sections a segment from `start` until the far-end
# 50% delay of a step through `source_ohm` changes by less than `change_pct`.
# It is run on the training cases only, and their greatest count is given to
# every case.
[sections]
source_ohm = 1000
start      = 8
change_pct = 0.1
doublings  = 5
training   = ["straight_metal2_10um", "straight_metal2_100um", "straight_metal2_1000um"]

# Until the driver models land, an ideal rising ramp of each Liberty
# transition drives every case through each resistance.
[sources]
resistance_ohm = [100, 2000]
slew_ns        = [0.005, 0.1]
