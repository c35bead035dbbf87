* tresk ring ${ring} on the ${routing} routing
* ==============================================================================
* ring.sp  One ring oscillator, kit netlists on RC ladders
* ==============================================================================

.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

* supply and tie rails
vdd vdd 0 ${vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Wire ladders, one a case
* ------------------------------------------------------------------------------

${ladders}

* ------------------------------------------------------------------------------
* Stages and nets
* ------------------------------------------------------------------------------

${stages}

* The loop starts from the opened net held low in the operating point; uic is
* left out so that every other node starts from a solved point.
.ic v(${opened})=0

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
