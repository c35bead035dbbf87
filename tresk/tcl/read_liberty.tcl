# ==============================================================================
# read_liberty.tcl  Read Liberty files into OpenSTA, print every fault
# ==============================================================================

# Paths come one a line in TRESK_LIBERTY_FILES because sta takes no script arguments
foreach path [split $::env(TRESK_LIBERTY_FILES) "\n"] {
  if {$path eq ""} {
    continue
  }

  # Print a read error and go on, to report it rather than stop
  if {[catch {read_liberty $path} message]} {
    puts "Error: [regsub {^Error:\s*} $message {}]"
  }
}

puts "tresk read_liberty done"
