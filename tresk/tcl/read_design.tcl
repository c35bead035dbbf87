# ==============================================================================
# read_design.tcl  Read the Liberty files and link the Verilog design
# ==============================================================================

# Inputs come in TRESK_* variables because sta takes no script arguments
foreach path [split $::env(TRESK_LIBERTY_FILES) "\n"] {
  if {$path ne ""} {
    read_liberty $path
  }
}
read_verilog $::env(TRESK_VERILOG)
link_design $::env(TRESK_DESIGN)
