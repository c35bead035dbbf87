# ==============================================================================
# paths.tcl  Time every chain copy of the path bench
# ==============================================================================

# Libraries and netlist
source [file join [file dirname [info script]] read_design.tcl]

# Side pins are Verilog constants. Under constants OpenSTA 3.1.0 disables each
# `when` arc whose condition is false and the arc without a `when` beside a
# true one, so the arc of the actual side state is timed. Cleared, this
# variable would disable every arc without a `when` on a cell that has any,
# sg13g2_a21oi_1 A1 and A2 among them, so it is kept set.
set sta_cond_default_arcs_enabled 1

# Units
set_cmd_units -time ns -capacitance pF

# Copies, one a line: input port, output port, slew (ns), load (pF)
set handle [open $::env(TRESK_PORTS)]
set copies [split [string trim [read $handle]] "\n"]
close $handle
foreach copy $copies {
  lassign $copy input output slew load
  set_input_transition $slew [get_ports $input]
  set_load $load [get_ports $output]
}

# Loads on the outputs of extra copies, one a line: net, load (pF)
set handle [open $::env(TRESK_NETS)]
set nets [split [string trim [read $handle]] "\n"]
close $handle
foreach entry $nets {
  lassign $entry net load
  set_load $load [get_nets $net]
}

# Reports
foreach copy $copies {
  lassign $copy input output
  foreach edge {rise fall} {
    puts "tresk path $input $edge"
    report_checks -${edge}_from [get_ports $input] -to [get_ports $output] \
      -path_delay max -format full -fields {slew} -digits 6 -unconstrained
  }
}

puts "tresk report_paths done"
