* tresk input capacitance of ${cell} ${pin} by AC runs over the input swing
* ==============================================================================
* input_cap_ac.sp  Small-signal input capacitance across the swing
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}

vdd vdd 0 ${vdd}
vss vss 0 0
vin in 0 dc 0 ac 1
xdut ${nodes} ${cell}
cload out 0 ${load}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

* The points go to a file of their own, because ngspice's notes on stderr can
* land inside a line of its buffered stdout.

.control
set num_threads=1
let level = 0
while level < ${vdd} + 1e-6
  alter vin dc = level
  ac lin 1 1meg 1meg
  let cap = imag(vin#branch) / (2 * 3.14159265358979 * 1meg)
  echo "point $$&level $$&cap" >> points.txt
  let level = level + ${increment}
end
.endc

.end
