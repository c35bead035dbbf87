# ==============================================================================
# wires.toml  Wire cases drawn as GDS by tresk draw
# ==============================================================================

# Lengths are in um. A width of 0 is the layer's minimum from the technology
# LEF. `tresk draw` writes one GDS file a case into tests/cases/wires/.

# ------------------------------------------------------------------------------
# Families
# ------------------------------------------------------------------------------

[[family]]
name    = "straight"
layers  = ["Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1"]
width   = 0
lengths = [2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000]

[[family]]
name    = "wide"
layers  = ["Metal2"]
width   = 1.0
lengths = [100, 1000]

# One third of the length on each layer, joined by the kit's default vias
[[family]]
name    = "stacked"
layers  = ["Metal1", "Metal2", "Metal3"]
width   = 0
lengths = [20, 200, 2000]

# snk0 ends the trunk, snk1 and snk2 end stubs that leave it at the taps
[[family]]
name    = "branch"
layers  = ["Metal2"]
width   = 0
lengths = [50, 500]
sinks   = [2, 3]
taps    = [0.1, 0.9]
stub    = 5
