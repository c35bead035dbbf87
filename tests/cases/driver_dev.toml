# ==============================================================================
# driver_dev.toml  Development wire cases of the driver-model bench
# ==============================================================================

# Wire cases and slews on which the driver-model rules are chosen (the tail
# levels of the resistance and the charge level of the effective capacitance).
# None of these cases is in the held-out set, and both slews are fit slews, so
# that these runs see the model and not the interpolation in slew. Run with
# `tresk drivers --corner tt_25C_1p20V --points tests/cases/driver_dev.toml
# --level L`; such a run is never written into lib/ or doc/results/.

[[point]]
slew  = 0.005
cases = ["straight_metal1_5um", "straight_metal1_200um", "straight_metal1_500um",
         "straight_metal2_1000um", "straight_metal3_2000um", "straight_metal2_5000um",
         "straight_topmetal1_5000um", "stacked_20um", "wide_metal2_100um",
         "branch_metal2_500um_3sinks", "straight_metal3_5000um"]

[[point]]
slew  = 0.0717251
cases = ["straight_metal1_5um", "straight_metal1_200um", "straight_metal1_500um",
         "straight_metal2_1000um", "straight_metal3_2000um", "straight_metal2_5000um",
         "straight_topmetal1_5000um", "stacked_20um", "wide_metal2_100um",
         "branch_metal2_500um_3sinks", "straight_metal3_5000um"]
