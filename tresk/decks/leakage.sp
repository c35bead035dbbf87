* tresk leakage ${cell} in every input state
* ==============================================================================
* leakage.sp  DC operating point of one cell in each input state
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

* input rails; each instance has its own supply below
vhigh high 0 ${vdd}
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
