# ==============================================================================
# rings.toml  Ring oscillators of the six cells and their routings
# ==============================================================================

# Compositions and routings are those of "Tresk wire and driver models for IHP
# SG13G2: architecture", sections 11.1 (Composition) and 11.2 (Routing). Each
# stage is "CELL PIN SIDE=LEVEL ...", naming every tied pin. Net k is the
# output of stage k and ends on the switching pin of stage k + 1; the last net
# returns to stage 1. Each routing lists the wire case of every net in order.

# ------------------------------------------------------------------------------
# ngspice period
# ------------------------------------------------------------------------------

# The first run assumes first_stage_ps a stage and lasts first_periods ring
# periods of that guess; one too short for two periods is run again growth
# times longer, at most first_runs runs in all. The measured run lasts
# periods periods of the first run, with a maximum step of the stage delay
# (period over twice the stages) over steps_per_stage.
[run]
first_stage_ps  = 100
first_periods   = 4
growth          = 4
first_runs      = 4
periods         = 9
steps_per_stage = 40
discard         = 2
average         = 5
spread_pct      = 1.0
agree_pct       = 0.1

# ------------------------------------------------------------------------------
# OpenSTA loop
# ------------------------------------------------------------------------------

# Input slews start at start_slew_ns and follow the returning slews until both
# move by under settle_ps, in at most rounds rounds.
#
# The gate is the calculator of least worst error over the 11-stage rings of
# both routings at tt_25C_1p20V with the project's Liberty, chosen once and
# held at every other corner. It was chosen before the pins took their fitted
# values and is not chosen again on the rings. `tresk rings --corner
# tt_25C_1p20V` on the libraries of commit 7f9d3f1 gave these worst errors
# (ring11_sg13g2_inv_4 on the base routing in each case):
#
#   dmp_ceff_elmore    -7.982%
#   dmp_ceff_two_pole  -7.983%
#   arnoldi            -6.731%
#   prima              -7.982%
#   ccs_ceff           -7.982%
[sta]
calculators   = ["dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff"]
gate          = "arnoldi"
start_slew_ns = 0.05
settle_ps     = 0.1
rounds        = 20

# ------------------------------------------------------------------------------
# Rings of 11 stages
# ------------------------------------------------------------------------------

[[ring]]
name   = "ring11_mix"
stages = ["sg13g2_inv_4 A",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_mux2_1 A0 A1=0 S=0",
          "sg13g2_inv_4 A",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_buf_8 A",
          "sg13g2_inv_4 A"]
base   = ["straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal1_5um", "straight_metal2_10um",
          "straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal2_50um"]
long   = ["straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um"]

[[ring]]
name   = "ring11_sg13g2_inv_4"
stages = ["sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A",
          "sg13g2_inv_4 A"]
base   = ["straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal1_5um", "straight_metal2_10um",
          "straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal2_50um"]
long   = ["straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um"]

[[ring]]
name   = "ring11_sg13g2_nand3_1"
stages = ["sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1",
          "sg13g2_nand3_1 A B=1 C=1"]
base   = ["straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal1_5um", "straight_metal2_10um",
          "straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal2_50um"]
long   = ["straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um"]

[[ring]]
name   = "ring11_sg13g2_a21oi_1"
stages = ["sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0",
          "sg13g2_a21oi_1 A1 A2=1 B1=0"]
base   = ["straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal1_5um", "straight_metal2_10um",
          "straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal2_50um"]
long   = ["straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um"]

[[ring]]
name   = "ring11_sg13g2_xnor2_1"
stages = ["sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0",
          "sg13g2_xnor2_1 A B=0"]
base   = ["straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal1_5um", "straight_metal2_10um",
          "straight_metal1_5um", "straight_metal2_10um", "straight_metal1_5um",
          "straight_metal2_10um", "straight_metal2_50um"]
long   = ["straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um", "straight_metal2_500um",
          "straight_metal2_500um", "straight_metal2_500um"]
