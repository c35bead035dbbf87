* tresk arc ${cell} ${pin} input ${edge} slew ${slew} ns
* ==============================================================================
* arc.sp  One arc, side state, edge and input slew over every load
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

* tie rail of the side inputs; each instance has its own supply below
vdd vdd 0 ${vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Instances, each with its own supply, input source and load
* ------------------------------------------------------------------------------

${instances}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
set filetype=binary
save ${vectors}
tran ${step} ${stop} 0 ${step}
write ${raw} ${vectors}
* static input currents of the state after the edge, from the sources' dc values
op
print ${statics}
.endc

.end
