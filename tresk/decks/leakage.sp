* tresk leakage ${cell} in every input state
* ==============================================================================
* leakage.sp  DC operating point of one cell in each input state
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

* tie rail of the inputs; each instance has its own supply below
vdd vdd 0 ${vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Instances, one for each input state, outputs open
* ------------------------------------------------------------------------------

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
