# ==============================================================================
# report_wires.tcl  Read a SPEF into OpenSTA and report each net's wire C
# ==============================================================================

# Libraries and netlist
source [file join [file dirname [info script]] read_design.tcl]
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
