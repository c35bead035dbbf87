* tresk leakage ${cell} in every input state
* ==============================================================================
* leakage.sp  DC operating point of one cell in each input state
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

vss vss 0 0

* ------------------------------------------------------------------------------
* Instances, one for each input state, outputs open
* ------------------------------------------------------------------------------

* Every instance has its own supply and a source on each input, so that the
* static power of an input held high is counted with the supply's.

${instances}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
print ${vectors}
.endc

.end
