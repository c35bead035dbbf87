# ==============================================================================
# ladder.toml  Segment-count rule and ideal sources of the ladder benches
# ==============================================================================

# The rule doubles the pi sections a segment from `start` until the 50% delay
# of the near end and of every sink changes by less than `change_pct` of the
# delay at the lower count or `change_ps`, whichever is larger, under each
# source. A source is an ideal ramp through a resistance, applied as on the
# stage bench. Its Liberty transition at the kit's slew thresholds and derate
# is the slew, and delays run from the input's 50% point. The count before the
# last doubling is chosen, and every case gets its own count.
[sections]
start          = 8
doublings      = 5
change_pct     = 0.1
change_ps      = 0.05
resistance_ohm = [100, 15000]
slew_ns        = [0.005, 2.5]

# Until the driver models land, an ideal rising ramp of each Liberty
# transition drives every case through each resistance.
[sources]
resistance_ohm = [100, 2000]
slew_ns        = [0.005, 0.1]
