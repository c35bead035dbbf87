# ==============================================================================
# paths.toml  Zero-wire chains of the timed-path bench
# ==============================================================================

# Every chain is timed at each input slew (ns, the Liberty slew of the input
# edge), each final load (pF) and both input edges, unless it lists its own.
# All lie inside every cell's max_transition (2.5 ns) and max_capacitance
# (0.16 pF or more) at every corner.
slews = [0.02, 0.15, 0.8]
loads = [0.002, 0.02, 0.1]

# The ngspice run of a chain stops this long after its input ramp for every
# stage, and each node must have settled by then or the run fails.
stage_ns = 4.0

# ------------------------------------------------------------------------------
# Driver and receiver pairs
# ------------------------------------------------------------------------------

# Every driver drives every receiver pin below, and the receiver's output
# takes the final load. A driver is driven on its first pin at that pin's
# first side state of tresk/cells.toml, and a receiver pin takes its own first
# side state there. Chains are named DRIVER.RECEIVER.PIN without the sg13g2_
# prefix (inv_4.nand3_1.C).
drivers = ["sg13g2_inv_4", "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_xnor2_1",
           "sg13g2_mux2_1", "sg13g2_buf_8"]

# Each receiver is timed on the pin nearest its output and the pin farthest
# from it, in that order, by channel-connected distance in the kit netlist.
# The distance of a pin is the channel hops from the output net of the stage
# that drives the cell output to each transistor the pin gates, nearest
# transistor first, so that the series stack breaks a tie of parallel devices.
[receivers]
sg13g2_inv_4   = ["A"]
sg13g2_nand3_1 = ["A", "C"]
sg13g2_a21oi_1 = ["B1", "A2"]
sg13g2_xnor2_1 = ["B", "A"]
sg13g2_mux2_1  = ["A0", "S"]
sg13g2_buf_8   = ["A"]

# ------------------------------------------------------------------------------
# Named chains
# ------------------------------------------------------------------------------

# A stage is "CELL PIN", at the pin's first side state, or "CELL PIN SIDE=LEVEL
# ...", which must be one of the pin's side states.

# The reported slow path
[[chain]]
name   = "issue"
stages = ["sg13g2_inv_4 A", "sg13g2_nand3_1 A B=1 C=1", "sg13g2_inv_4 A",
          "sg13g2_nand3_1 A", "sg13g2_inv_4 A"]
slews  = [0.06]
loads  = [0.05]

[[chain]]
name   = "inv_4_x11"
stages = ["sg13g2_inv_4 A", "sg13g2_inv_4 A", "sg13g2_inv_4 A", "sg13g2_inv_4 A",
          "sg13g2_inv_4 A", "sg13g2_inv_4 A", "sg13g2_inv_4 A", "sg13g2_inv_4 A",
          "sg13g2_inv_4 A", "sg13g2_inv_4 A", "sg13g2_inv_4 A"]
slews  = [0.06]
loads  = [0.05]

# Three more copies of the second stage hang on the first stage's output with
# their own outputs open, and the chain runs at the bench grid. An extra copy
# enters the path through its pin capacitance alone, and the fit set of the
# pin values (tests/cases/receivers.toml) holds pins whose receivers drive its
# least receiver load (5 fF) or more. A path whose extra copies drive less is
# out of range: it is reported, gates nothing, and stands in signoff/pending
# with its error while it misses the bound.
[[chain]]
name   = "fanout4"
stages = ["sg13g2_inv_4 A", "sg13g2_inv_4 A"]
extra  = [3, 0]

# The same fan-out with each extra copy driving the final load as well
[[chain]]
name   = "fanout4_loaded"
stages = ["sg13g2_inv_4 A", "sg13g2_inv_4 A"]
extra  = [3, 0]
loaded = true

# A side-state cell inside a path, in a state that is not its slowest, so that
# the arc timed is not the one without a condition, and its output slew drives
# the next stage. Both run at the bench grid.
[[chain]]
name   = "inside_a21oi_1_B1"
stages = ["sg13g2_inv_4 A", "sg13g2_a21oi_1 B1 A1=0 A2=0", "sg13g2_inv_4 A"]

[[chain]]
name   = "inside_mux2_1_S"
stages = ["sg13g2_inv_4 A", "sg13g2_mux2_1 S A0=0 A1=1", "sg13g2_inv_4 A"]

# ------------------------------------------------------------------------------
# CI sample
# ------------------------------------------------------------------------------

# Run at tt_25C_1p20V, 23 ngspice runs in all
[sample]
chains = ["issue", "inv_4_x11", "fanout4", "fanout4_loaded", "nand3_1.inv_4.A", "inv_4.nand3_1.C",
          "nand3_1.a21oi_1.A2", "buf_8.xnor2_1.A", "xnor2_1.mux2_1.S"]
