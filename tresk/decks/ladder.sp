* tresk ladder ${case} ${purpose}, ${values} wire values
* ==============================================================================
* ladder.sp  Distributed RC ladder of one wire case and its sources
* ==============================================================================

.option reltol=1e-6

${subcircuits}

* ------------------------------------------------------------------------------
* Sources, each with its own copy of the net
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
.endc

.end
