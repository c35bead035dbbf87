* tresk test bench, rising and falling drive on nodes a and b
* ==============================================================================
* ramp.sp  PWL ramps with an optional load, binary raw
* ==============================================================================

vrise ${rise_node} 0 pwl(0 0 ${start} 0 ${stop} ${vdd})
vfall ${fall_node} 0 pwl(0 ${vdd} ${start} ${vdd} ${stop} 0)

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

${load}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
set filetype=binary
tran ${step} ${end} 0 ${step}
write out.raw v(a) v(b)
.endc

.end
