* tresk leakage of ${cell} by a long transient at rest
* ==============================================================================
* leakage_tran.sp  Supply current averaged over a transient, inputs held
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}

vdd vdd 0 ${vdd}
vss vss 0 0
vin in 0 ${level}
xdut ${nodes} ${cell}

* ------------------------------------------------------------------------------
* Run from all nodes at 0 V, average over the second half
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 100p 200n uic
meas tran current avg i(vdd) from=100n to=200n
echo "averaged $$&current"
.endc

.end
