* tresk output transition of ${cell} ${pin} by ngspice measure
* ==============================================================================
* transition_meas.sp  Output slew at one load, measured inside ngspice
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}

vdd vdd 0 ${vdd}
vss vss 0 0
vin in 0 pwl(0 ${low} ${start} ${low} ${end} ${high})
xdut ${nodes} ${cell}
cload out 0 ${load}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 1p ${stop} 0 5p
meas tran first when v(out)=${first} ${sense}=1
meas tran second when v(out)=${second} ${sense}=1
let transition = second - first
echo "transition $$&transition"
.endc

.end
