# ==============================================================================
# report_wires.tcl  Read a SPEF into OpenSTA and report each net's wire C
# ==============================================================================

# Inputs come in TRESK_* variables because sta takes no script arguments
foreach path [split $::env(TRESK_LIBERTY_FILES) "\n"] {
  if {$path ne ""} {
    read_liberty $path
  }
}
read_verilog $::env(TRESK_VERILOG)
link_design $::env(TRESK_DESIGN)
read_spef $::env(TRESK_SPEF)

# Wire capacitance in fF with six digits, so that a 0.15 fF net is not rounded away
set_cmd_units -capacitance fF
foreach net [split $::env(TRESK_NETS) "\n"] {
  if {$net ne ""} {
    puts "tresk net $net"
    report_net -digits 6 $net
  }
}

puts "tresk report_wires done"
