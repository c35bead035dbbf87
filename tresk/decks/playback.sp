* tresk playback ${cell} ${pin} input ${edge} slew ${slew} ns case ${case}
* ==============================================================================
* playback.sp  One cell and its driver model, each on a ladder copy
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

* tie rail of the side inputs; the instance has its own supply below
vdd vdd 0 ${vdd}
vss vss 0 0

${ladder}

* ------------------------------------------------------------------------------
* Cell on the first copy
* ------------------------------------------------------------------------------

${cell_lines}

* ------------------------------------------------------------------------------
* Driver model on the second copy
* ------------------------------------------------------------------------------

${driver_lines}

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
