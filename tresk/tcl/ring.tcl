# ==============================================================================
# ring.tcl  Time every opened ring with one delay calculator
# ==============================================================================

# Libraries and netlist
source [file join [file dirname [info script]] read_design.tcl]
read_spef $::env(TRESK_SPEF)
set_delay_calculator $::env(TRESK_CALCULATOR)

# Tied pins are Verilog constants, as on the path bench
set sta_cond_default_arcs_enabled 1

# Units
set_cmd_units -time ns -capacitance pF

set start_slew $::env(TRESK_START_SLEW)
set settle $::env(TRESK_SETTLE)
set rounds $::env(TRESK_ROUNDS)

# ------------------------------------------------------------------------------
# Slew that returns to the copy of stage 1
# ------------------------------------------------------------------------------

proc report_loop {start copy stop edge} {
  report_checks -${edge}_from [get_ports $start] -through [get_pins $copy] \
    -to [get_ports $stop] -path_delay max -format full -fields {slew input_pins} \
    -digits 6 -unconstrained
}

# with_output_to_variable runs its body in its own scope, so the body is a
# list with the values in place.
proc returning {start copy stop edge} {
  with_output_to_variable text [list report_loop $start $copy $stop $edge]
  foreach line [split $text "\n"] {
    if {[regexp {^\s*(\S+)\s+\S+\s+\S+\s+([\^v])\s+(\S+)\s+\(} $line -> slew mark pin]
        && $pin eq $copy} {
      return [list $mark $slew]
    }
  }
  puts "tresk ring no arrival at $copy from a $edge start"
  exit 1
}

# ------------------------------------------------------------------------------
# Rings, one a line: tag, start port, copy pin, stop port
# ------------------------------------------------------------------------------

set handle [open $::env(TRESK_RINGS)]
set rings [split [string trim [read $handle]] "\n"]
close $handle

foreach entry $rings {
  lassign $entry tag start copy stop
  set slew(rise) $start_slew
  set slew(fall) $start_slew
  set settled 0
  for {set round 1} {$round <= $rounds} {incr round} {
    set_input_transition -rise $slew(rise) [get_ports $start]
    set_input_transition -fall $slew(fall) [get_ports $start]
    foreach edge {rise fall} {
      lassign [returning $start $copy $stop $edge] mark value
      set back([expr {$mark eq "^" ? "rise" : "fall"}]) $value
    }
    if {![info exists back(rise)] || ![info exists back(fall)]} {
      puts "tresk ring $tag returns one edge only"
      exit 1
    }
    if {abs($back(rise) - $slew(rise)) < $settle && abs($back(fall) - $slew(fall)) < $settle} {
      set settled 1
      break
    }
    set slew(rise) $back(rise)
    set slew(fall) $back(fall)
    unset back
  }
  puts "tresk ring $tag rounds [expr {min($round, $rounds)}] settled $settled"
  foreach edge {rise fall} {
    puts "tresk ring $tag $edge"
    report_loop $start $copy $stop $edge
  }
  unset -nocomplain back
}

puts "tresk report_rings done"
