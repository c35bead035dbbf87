* tresk fan-out edge ${label}
* ==============================================================================
* fanout_edge.sp  Second stage of the open fan-out, real edge or library edge
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option reltol=1e-5 trtol=1 noopiter

vdd vdd 0 ${vdd}

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------

${stages}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
set filetype=binary
tran 20p 4n 0 20p
write out.raw v(a) v(o)
.endc

.end
