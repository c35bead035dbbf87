* tresk path ${chain} input slew ${slew} ns
* ==============================================================================
* path.sp  One chain at one input slew over every load and input edge
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

* supply and tie rails of every copy
vdd vdd 0 ${vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Copies, each with its own ramp source and final load
* ------------------------------------------------------------------------------

${copies}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
set filetype=binary
save ${vectors}
tran ${step} ${stop} 0 ${step}
write ${raw} ${vectors}
.endc

.end
