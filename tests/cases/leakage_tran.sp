* tresk leakage of ${cell} by a long transient at rest, every source
* ==============================================================================
* leakage_tran.sp  Source currents averaged over a transient, inputs held
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}

vdd vdd 0 ${vdd}
vss vss 0 0
${sources}
xdut ${nodes} ${cell}

* ------------------------------------------------------------------------------
* Run from all nodes at 0 V, average over the second half
* ------------------------------------------------------------------------------

* A node between off transistors settles through leakage alone, over
* microseconds (sg13g2_a21oi_1 with every input high is still 29% high between
* 100 and 200 ns), so the run lasts 20 us. The averages go to a file of their
* own, because ngspice's notes on stderr can land inside a line of its
* buffered stdout.

.control
set num_threads=1
tran 1n 20u uic
${measures}
.endc

.end
