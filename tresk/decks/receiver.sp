* tresk receiver ${cell} driven by ${driver} ${pin} slew ${slew} ns
* ==============================================================================
* receiver.sp  Driver copies into real receivers and into a capacitor sweep
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

* tie rail of the side inputs; each copy has its own supply below
vdd vdd 0 ${vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Input ramps, one for each input edge
* ------------------------------------------------------------------------------

${sources}

* ------------------------------------------------------------------------------
* Driver copies
* ------------------------------------------------------------------------------

* Each real receiver hangs on its own driver copy behind a 0 V source that
* carries the receiver's pin current. The sweep copies drive capacitors alone.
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
.endc

.end
