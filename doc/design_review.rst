.. ==============================================================================
.. design_review.rst  Findings of the design reviews and what covers them
.. ==============================================================================

=====================================
Tresk design review findings
=====================================

1. Design review of the architecture
====================================

The plan was reviewed once before design work began. The table below gives each
finding of that review in short, its severity, the fix taken in the plan, and the
test, run or open row that covers it here. A part that is not built yet is covered
by its row in ``signoff/pending``, which names the rule the part must keep.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A straight wire left as one RC section gives a two-moment delay equal to
       its Elmore delay and an ``rc`` SPEF equal to the lumped one.
     - high
     - Every segment is divided into the ladder's sections before moments and
       SPEF are written.
     - Every wire segment is split into the section count that the ladder's
       rule gives its case, 8 to 32 (datasheet, sections 4.2 and 5.1).
       ``test_rc_straight_net_differs_from_the_lumped_one`` and
       ``test_one_section_would_make_rc_and_lumped_alike`` in
       ``tests/test_spef.py``, ``test_section_count_moves_neither_r_nor_c``
       and ``test_cases_take_their_own_section_count`` in
       ``tests/test_extract.py``, and
       ``test_straight_case_moments_match_a_uniform_line`` in
       ``tests/test_reduce.py``. ``tresk sections`` in ``make test`` reruns the
       rule and compares it with ``tests/cases/sections.toml``.
   * - DR-2
     - One ramp-plus-resistance triple per input slew misses sg13g2_buf_8 by 11%
       over 1 to 312 fF.
     - high
     - Driver parameters are tabulated over slew and effective capacitance.
     - Built: ``lib/drivers/CORNER.toml`` holds start, length and resistance
       over 8 or more slews and 24 loads for every ring arc and edge within
       the bound (datasheet, sections 6.1 and 6.4). ``test_fit_of_a_ramp_through_r_into_c_against_the_hand_calculation``,
       ``test_table_off_the_grid_in_both_axes_and_the_last_interval`` and
       ``test_iteration_that_does_not_settle_within_its_count_fails`` in
       ``tests/test_driver.py``; each table's lumped error between its grid
       points is measured against the cell's own runs and stands in the
       results of ``tresk drivers``.
   * - DR-3
     - Adding a step-response wire delay to the near-end delay makes the stage
       delay 12 to 16% low on long Metal1.
     - high
     - The driver resistance sits inside the network and the sink waveform is
       the ramp response of the two-pole model.
     - Built with an ideal ramp through 100 ohm and 2 kohm in place of the
       driver: ``tresk stage`` in ``make test`` holds the stage model within
       5% or 2 ps of the ladder at all 280 sink points and reports the Elmore
       and two-moment break lengths (datasheet, section 5.3).
       ``test_source_resistance_sits_inside_the_network`` in
       ``tests/test_reduce.py``. With the cells' driver models it stays open
       row ``tresk:part:driver``.
   * - DR-4
     - Held-out pairs beyond a driver's range would gate CI on nets that no STA
       accepts.
     - high
     - Bounds hold inside ``max_capacitance`` and ``max_transition`` only.
     - ``max_capacitance`` comes from the project's own runs by the rule of the
       datasheet, section 2.3, and ``test_max_capacitance_by_ngspice_measure``
       checks it with ngspice's own measure. ``tresk drivers`` reports every
       held-out point outside the range in section 3 of its results and gates
       none of them (``test_points_out_of_range_gate_nothing`` and
       ``test_range_just_inside_and_past_each_limit``).
   * - DR-5
     - The dropped-resistance fault had no working catch.
     - high
     - Closed-form R and C of every straight case, and R against Magic.
     - Spec rows ``closed_form_r`` and ``closed_form_c`` of ``signoff run``
       hold all 57 straight and wide cases to the closed form within 0.1%, as
       does ``test_straight_case_meets_the_closed_form``, with the 5000 um case
       of each layer named in ``test_longest_case_of_each_layer_is_checked``.
       The fault ``long_wire_r`` is caught by ``closed_form_r`` at 100%.
       Magic's resistance extraction crashes on every case, so the comparison
       of R with Magic did not run and stands open as ``tresk:case:magic_r``,
       an expected failure in ``tests/test_peers.py``. Magic's C is compared
       there by ``test_magic_c_of_every_case_is_within_its_bound``.
   * - DR-6
     - The sg13g2_buf_8 rise and fall swap is invisible over much of the range.
     - medium
     - The held-out set holds the fastest slew with the shortest wire and the
       longest wire in range, and each fault must exceed twice its bound.
     - ``tests/cases/heldout.toml`` holds both for every cell. The fault
       ``buf8_rise_fall`` is caught by the CI sample at the fastest slew on the
       2 um wire, over twice the bound
       (``test_driver_fault_passes_clean_and_misses_by_twice_the_bound``), and
       is a ``[[fault]]`` entry of signoff. The fault ``pi_swap`` asserts twice
       its bound on ``straight_metal1_2000um`` with the 100 ohm source.
   * - DR-7
     - A one-resistor lumped SPEF holds one sink, so a three-sink branch fails
       for a topological reason.
     - medium
     - The lumped variant is a star with one resistor a sink.
     - ``test_lumped_branch_is_a_star_of_path_resistances`` and
       ``test_lumped_branch_caps_are_half_at_the_driver_and_shared_by_path_c``
       in ``tests/test_spef.py``, on ``branch_metal2_500um_3sinks``.
   * - DR-8
     - ``report_net`` in pF prints the 2 um Metal1 net as zero.
     - medium
     - ``set_cmd_units -capacitance fF`` and six significant digits.
     - Spec row ``spef_capacitance`` reads every SPEF into OpenSTA under
       ``set_cmd_units -capacitance fF`` with ``report_net -digits 6`` and
       holds all 64 nets within 0.1%, the 2 um Metal1 net and the 5000 um
       nets among them. ``test_opensta_reads_the_2um_metal1_net_in_ff``
       reads 0.182 fF for the 2 um Metal1 net, derived in the test from the
       Magic extraction file that the SPEF names (R4-3). The fault ``spef_pf`` is
       caught by ``spef_capacitance`` at 99.9%.
   * - DR-9
     - The full set ran to 15 to 32 core-hours.
     - high
     - Fewer periods, study at three corners, resumable per-corner jobs.
     - Open rows ``tresk:part:rings``, ``tresk:part:study`` and
       ``tresk:part:jobs``.
   * - DR-10
     - CI's characterisation assumed 3 s a run, and a dense grid costs 29 to 45
       minutes a corner on 2 cores.
     - high
     - CI rebuilds a fixed sample and ``[[rebuilt]]`` compares it with the
       committed cells.
     - ``make test`` characterises sg13g2_inv_4 and sg13g2_nand3_1 into
       ``build/lib``, and the ``rebuilt`` check of ``signoff run`` compares it
       with the committed sample ``lib/sample/``, because that check compares
       whole files. ``test_committed_sample_cells_equal_the_library_cells`` in
       ``tests/test_liberty.py`` holds the sample's cells equal to those of the
       six-cell library. The CI time on 2 cores is given in the datasheet,
       section 8.
   * - DR-11
     - Ring and playback rows as ``[[spec]]`` rows would rerun at nine corners
       and push CI past 60 minutes.
     - medium
     - Only benches under 20 s a corner become spec rows.
     - One run of ``tresk wires --sta`` took 2.3 s on 2 cores
       (``taskset -c 2,3``), so the wire bench became spec rows. One run of
       ``tresk magic`` took 24.8 s there, so it is a CI test instead. One run
       of ``tresk stage`` took 23 s on 2 cores (``taskset -c 0,1``), so it is
       a ``make test`` step whose failure fails CI, and its fault is a
       ``command`` entry. Rings and the driver bench are open rows
       ``tresk:part:rings`` and ``tresk:part:driver``.
   * - DR-12
     - Saving every vector of a 61-stage ring writes about 4 GB.
     - medium
     - Only measured vectors are saved, raw files are read through
       ``numpy.memmap`` and deleted after measurement.
     - Built for every characterisation run: the arc deck saves and writes only
       the input, output and source-current vectors, and
       ``tests/test_ngspice.py`` covers the raw reader. Every ladder deck
       writes only its input, near-end, sink and pi near-end vectors, and
       ``test_ramp_delays_of_a_lumped_rc_match_its_two_poles`` checks that
       the raw file is gone after measurement. Rings are open row
       ``tresk:part:rings``.
   * - DR-13
     - A slow 61-stage ring ran for hours at a fixed step.
     - medium
     - Merged into DR-9.
     - Open row ``tresk:part:rings``.

2. Second review of the plan
============================

A second reading of the plan raised five cases. The table below gives each, the
result, and its row or test. R2-2 was built with the power tables, R2-3 was run
once the stage model was built, R2-5 was built with the run records and R2-1 with
the driver bench. R2-4 was built with the 11-stage rings.

.. list-table::
   :header-rows: 1
   :widths: 7 40 18 35

   * - Id
     - Case
     - Result
     - Covered by
   * - R2-1
     - The held-out gate ran only on a CI sample at one corner, so a driver
       model wrong at another corner would ship.
     - built: ``tresk drivers --corner all --write`` fits and plays back every
       cell, arc, edge and corner and commits one results table a corner with
       the digests it was made from
     - ``tests/test_driver_results.py`` fails on a missing corner, arc or edge,
       on a results table made from another library, table, deck or held-out
       set, and on an arc past the bound that is still shipped or not listed.
   * - R2-2
     - Internal power written as the whole supply energy counts the load's
       CV\ :sup:`2` twice.
     - built: each arc's ``internal_power`` is the supply energy of its own
       instance over the window, less the leakage of the states before and
       after the output threshold and, on a rising output, less the load's
       CV\ :sup:`2`
     - ``test_internal_energy_by_hand`` in ``tests/test_power.py`` checks the
       subtraction, the rising-only CV\ :sup:`2` and the leakage split on hand
       numbers. ``test_buf8_supply_energy_against_cv2`` runs ngspice on
       sg13g2_buf_8 at its ``max_capacitance`` and holds the rising output's
       supply energy between 1.0 and 1.2 CV\ :sup:`2` and the falling output's
       below 0.2 CV\ :sup:`2`. ``signoff run`` compares each pin's rise plus
       fall energy with its own ngspice runs (factor 1.35).
   * - R2-3
     - Two poles fitted to m1 and m2 alone turn unstable at a sink near the
       driver (m2 above m1\ :sup:`2`).
     - confirmed: m1\ :sup:`2` - m2 = -69.5 ps\ :sup:`2` at the 10% sink of
       ``branch_metal2_500um_2sinks`` with 500 ohm and the LEF values, and
       -36.5 ps\ :sup:`2` with the Magic nominal set
     - ``test_two_poles_fitted_to_a_near_sink_alone_are_unstable`` and
       ``test_stage_poles_stay_stable_at_the_near_sink`` in
       ``tests/test_reduce.py``. Both poles come from the source on the pi
       model, and ``tresk stage`` in ``make test`` holds the 10% sinks of both
       500 um branch cases within the bound. The driver
       bench's CI sample plays sg13g2_buf_8 onto
       ``branch_metal2_500um_2sinks``, whose second sink is the 10% one.
   * - R2-4
     - CI read committed 61-stage results that no longer match a changed
       library.
     - built for the 11-stage rings: ``tresk rings --corner all --write``
       stores each ring's ngspice period, the stop time and step it was run
       at and its deck digest in ``doc/results/rings_CORNER.toml``
     - ``test_every_ring_retimed_with_the_present_liberty_and_spef_holds_the_bound``
       in ``tests/test_ring_results.py`` builds the netlist and SPEF with the
       present code, times every stored ring with the present library and the
       gated calculator, and fails past the bound.
       ``test_every_stored_ring_was_run_from_the_deck_the_code_writes`` writes
       each deck again at its stored stop and step and fails on another
       digest, and ``test_a_changed_deck_is_found`` shows that a doubled step
       is found. The 61-stage rings stand in ``tresk:part:rings``.
   * - R2-5
     - Jobs keyed by deck content alone keep old figures after the measuring
       code changes.
     - built: a finished run's measured points are recorded under
       ``build/runs/records`` and read back only under an equal key
     - ``tresk/jobs.py`` keys each characterisation run by its deck, every
       file that the deck and ``.spiceinit`` bring in (model sections and the
       files they include, the cell netlist, the OSDI models), the measuring
       code (the Measurement and Leakage sections of ``characterise.py``,
       ``waveform.py``, ``ngspice.py`` and the threshold class), the
       thresholds and the output of ``ngspice --version``.
       ``test_run_key_changes_with_each_part_and_fails_without_it``,
       ``test_record_key_changes_with_every_file_the_deck_reads`` and
       ``test_record_key_changes_with_deck_code_context_and_version`` in
       ``tests/test_jobs.py`` change each part once and require a new key;
       ``test_resume_makes_only_the_missing_runs`` reruns a corner whose
       records were cut short.

3. Review of the changes at the third landing
=============================================

Three parts of the plan changed after the wires, ladders and six cells had
landed: leakage from every source, a segment-count rule that watches the near
end, and the wire value sets with klayout-pex. A reading of those changes
raised five cases, recorded here as R3-1 to R3-5. All five are built. The
near-end rule itself is covered by the tests in the last row.

.. list-table::
   :header-rows: 1
   :widths: 7 40 18 35

   * - Id
     - Case
     - Result
     - Covered by
   * - R3-1
     - klayout-pex carries its own copy of the Magic nominal values, so a
       verdict on which value set to trust, taken against it, names the Magic
       set by construction.
     - built: ``tresk values`` and ``tresk wires`` print the LEF, Magic
       nominal, ``hrhc`` and ``lrlc``, ``setRC.tcl`` and a closed form of a
       lone line from the stack file; every ratio in
       ``doc/results/wire_values.rst`` is to Magic nominal and to the closed
       form, and the datasheet (section 4.3) names the LEF R as the
       high-resistance corner
     - ``test_lone_metal2_line_against_a_hand_calculation``,
       ``test_lef_resistance_is_that_of_the_high_resistance_corner`` and
       ``test_report_of_the_committed_values_is_current`` in
       ``tests/test_values.py``. ``test_kpex_values_are_the_magic_nominal_set``
       in ``tests/test_peers.py`` holds klayout-pex's own values equal to the
       Magic nominal set, so its comparison checks geometry handling only.
   * - R3-2
     - The flow's ``setRC.tcl`` is a routing fit (Metal1 C clamped, no
       TopMetal values), so ranking it per layer is meaningless and a missing
       value could print as zero.
     - built: ``tresk wires`` and ``tresk values`` print it as a routing
       correlation fit, with "not given" where it has no value, and the
       datasheet (section 4.3) leaves it out of the choice of a value set
     - ``test_setrc_gaps_stay_not_given`` in ``tests/test_values.py`` holds
       TopMetal1 and TopMetal2 as not given, in the table and in the printed
       line.
   * - R3-3
     - signoff passes a state whose leakage matches either the supply-only or
       the all-source figure, so a slip back to supply-only leakage
       (sg13g2_a21oi_1 with A1, A2 and B1 high, 22 against 96 pW) would pass
       CI.
     - built: ``leakage_power`` is the static power of the supply and of every
       input held high, from one operating point a cell
     - ``test_leakage_against_a_long_transient_over_every_source`` in
       ``tests/test_power.py`` holds the committed figure of sg13g2_a21oi_1
       ``A1&A2&B1``, sg13g2_inv_4 ``A`` and sg13g2_inv_4 ``!A`` within 2% of a
       20 us ``uic`` transient averaged over every source.
       ``test_leakage_fault_misses_the_long_transient_by_twice_the_bound`` in
       ``tests/test_faults.py`` applies ``tests/faults/supply_only_leakage.patch``,
       which drops the inputs' share, to a copy and requires the copy's figure
       to miss the transient by more than 4%. ``test_supply_alone_misses_the_long_transient``,
       ``test_input_held_low_is_not_counted`` and
       ``test_read_leakage_total_of_zero_fails`` cover the sum itself.
   * - R3-4
     - Charge over swing integrates an input's static gate current, so the pin
       capacitance would grow with the run's length and the corner.
     - built, with a smaller effect than the case states: the gate current of
       sg13g2_a21oi_1 A1 at ``ff_m40C_1p32V`` is 54 pA low and 94 pA high, which
       over a 10 ns run is 0.4 to 0.7 aF, not 0.45 fF (datasheet, section 2.5)
     - Each run's static current before the edge is its first sample, and that
       after the edge comes from an operating point of the state after it in
       the same ngspice run. ``test_pin_capacitance_at_the_fast_corner_against_ac``
       in ``tests/test_characterise.py`` holds both edges of sg13g2_a21oi_1 A1 at
       ``ff_m40C_1p32V`` within 3% of the AC integral, and
       ``test_dynamic_charge_by_hand`` and
       ``test_dynamic_charge_weighs_each_static_current_its_own_side`` in
       ``tests/test_waveform.py`` check the subtraction.
   * - R3-5
     - A klayout-pex environment found by name can be a shim that exits 127,
       so every case would print "did not run" while CI stayed green.
     - built: ``make setup`` builds ``.venv-kpex`` from ``KPEX_PYTHON``
       (``/usr/bin/python3.13``), fails with the interpreter named when it does
       not run or is older than 3.12, and extracts ``straight_metal2_100um``
       with ``kpex`` once before the set-up passes
     - ``test_kpex_setup_fails_on_an_old_interpreter`` and
       ``test_kpex_setup_fails_on_an_interpreter_that_does_not_run`` in
       ``tests/test_peers.py`` run the set-up with Python 3.11, a shim that
       exits with an error and a missing path.
   * - near end
     - A rule that watched only the far end through 1 kohm left the near end of
       ``straight_metal1_5000um`` 36% off under 100 ohm and 5 ps.
     - built: every case takes its own count, settled at the near end and at
       every sink under 100 ohm at 5 ps and 15 kohm at 2.5 ns
     - ``test_near_end_is_settled_at_the_chosen_count`` in
       ``tests/test_stage.py`` runs that case at its recorded count and four
       times it. ``test_a_change_at_one_node_alone_keeps_doubling``,
       ``test_every_source_must_settle``, ``test_doubling_stops_inside_the_limit``
       and ``test_a_case_that_never_settles_fails_with_its_name`` in
       ``tests/test_ladder.py`` cover the rule, and ``tresk sections`` in
       ``make test`` reruns it on every case against
       ``tests/cases/sections.toml``.

4. Review of the changes before the rings
=========================================

The plan changed before the rings were built: the Magic nominal set became the
primary wire values, and the rings, the study and the budgets gained detail. A
reading of those changes raised five cases, recorded here as R4-1 to R4-5. R4-2
and R4-3 were built with the change of the primary set and R4-5 with the
11-stage rings. R4-1 and part of R4-4 lie in parts that are not built yet, so
their rules stand in the open rows.

.. list-table::
   :header-rows: 1
   :widths: 7 40 18 35

   * - Id
     - Case
     - Result
     - Covered by
   * - R4-1
     - The study's break length of present practice would count the kit
       tables' own error (sg13g2_buf_8 22 to 26% slow at 1 fF) as the wire's.
     - not built yet
     - Open row ``tresk:part:study``.
   * - R4-2
     - The LEF set was called the high-resistance corner, but its C lies
       outside the Magic corners on both sides.
     - built: the kit configuration names the Magic nominal set as primary,
       ``tresk values`` and ``doc/results/wire_values.rst`` describe the LEF as
       the router's set and no corner of the nominal set, and the wire corners
       are ``hrhc`` and ``lrlc``, each by name on every extracting command
       (``--values lef|magic|hrhc|lrlc``)
     - ``test_primary_set_is_magic_nominal_and_the_lef_is_named_apart``,
       ``test_magic_corners_by_name`` and ``test_unknown_value_set_fails`` in
       ``tests/test_kit.py``. ``test_header_names_the_value_set_and_its_file``
       in ``tests/test_spef.py`` and
       ``test_subcircuit_names_the_value_set_and_its_file`` in
       ``tests/test_ladder.py`` hold the set and its file in every SPEF and
       ladder. ``test_straight_case_meets_the_closed_form`` runs on the LEF
       and the primary set.
   * - R4-3
     - The SPEF check's 2 um Metal1 figure of 0.148 fF is the LEF value, so a
       test written from the plan fails by 23% under the Magic nominal set.
     - built: the figure is 0.182 fF under the primary set
     - ``test_opensta_reads_the_2um_metal1_net_in_ff`` in
       ``tests/test_wire_cli.py`` reads the Metal1 area and perimeter
       capacitance from the Magic file that the SPEF names and derives the
       figure from them. ``test_straight_metal1_2um_by_hand_with_the_primary_set``
       in ``tests/test_extract.py`` writes out the hand calculation (1.375 ohm,
       0.182212 fF), and ``test_straight_metal1_2um_by_hand`` keeps the LEF's
       0.148 fF.
   * - R4-4
     - A corner job of the plan did not fit an hour on 2 cores, and the run
       figures were stale.
     - built for the parts that exist: characterisation and the driver bench
       run one corner a job, each run under a content key
     - ``test_resume_makes_only_the_missing_runs`` in ``tests/test_jobs.py``
       and ``test_resumed_bench_makes_only_the_runs_without_records`` in
       ``tests/test_drivers.py``. The driver bench at nine corners, stopped
       once, made only the runs it lacked on its next start (datasheet,
       section 6.7). The 11-stage rings keep a record a ring under the key of
       its first deck (``test_a_stopped_ring_bench_reads_its_records``). The
       61-stage rings and the study are open rows ``tresk:part:rings`` and
       ``tresk:part:study``.
   * - R4-5
     - A ring that gave 6 periods passed the rerun guard, and the OpenSTA
       estimate set the deck's stop time.
     - built: the measured run lasts 9 periods of a short first ngspice run
       of the same deck, the measurement needs 8 rising crossings, a run
       short of them is made once more and then fails, and nothing from
       OpenSTA enters a deck
     - ``test_seven_crossings_ask_for_a_rerun``,
       ``test_a_run_short_of_crossings_runs_once_more`` and
       ``test_a_run_short_of_crossings_twice_fails`` in ``tests/test_ring.py``.
       ``ring_deck`` takes no Liberty, and the stored deck digest of every
       ring is checked in ``tests/test_ring_results.py``.

5. Review of the changes after the 11-stage rings
==================================================

The plan changed after the timed paths and the 11-stage rings: the pin
capacitance became the value that gives the next stage's arrival, the choice
of the gated ring calculator was restated, the study gained the ``rc`` SPEF
under every calculator, the sign-off configuration gained a rule for pin
values that differ from the command's, and the package gained a layering rule.
A reading of those changes raised five cases, recorded here as R5-1 to R5-5.
R5-1 to R5-4 were built with the two-stage pin fit, and R5-5 with the
structure repair, which leaves one import against the order open.

.. list-table::
   :header-rows: 1
   :widths: 7 40 18 35

   * - Id
     - Case
     - Result
     - Covered by
   * - R5-1
     - OpenSTA times max paths at the upper end of ``rise_capacitance_range``
       and ``fall_capacitance_range``, so the rings and paths were timed at
       the greatest value of the fit set (9.86 fF on sg13g2_inv_4 A at
       ``tt_25C_1p20V``), not at the fitted one.
     - built: the library writes ``rise_capacitance`` and
       ``fall_capacitance`` and no ranges, and the spread over the fit set
       stands in the receiver results as each sample's residual and root
     - ``test_library_pins_carry_the_fitted_values_and_no_range`` in
       ``tests/test_characterise.py`` and the writer round trip in
       ``tests/test_liberty.py``. ``test_apply_drops_the_ranges_and_leaves_other_pins``
       in ``tests/test_receiver.py`` renews a ranged pin, and
       ``test_libraries_hold_the_committed_receiver_values`` holds every pin
       of the nine committed libraries to its results row with no range.
   * - R5-2
     - A mean of per-sample two-stage roots is ill-posed where a strong driver
       meets a small receiver, and at -2% such a sample has no root.
     - built: one least-squares value for each pin and edge over the fit set,
       between the drivers' least table load and their least
       ``max_capacitance``, with each sample's residual and own root (or
       none) in ``doc/results/receivers_CORNER.rst``
     - ``test_fit_on_made_up_tables_against_a_hand_calculation``,
       ``test_fit_just_past_or_inside_each_end``,
       ``test_residual_in_both_orders_of_two_unequal_samples`` and
       ``test_opensta_two_stage_arrival_against_the_table_sum`` in
       ``tests/test_receiver.py``.
   * - R5-3
     - ``[models] differs = {capacitance}`` would take the 1.35 comparison
       away from every pin, so a doubled pin that no ring or path switches
       would pass.
     - built: ``differs`` is not used, and a pin outside signoff's factor
       keeps a ``tool:`` row of its own
     - ``test_no_pin_comparison_is_taken_away_from_signoff`` and
       ``test_capacitance_rows_name_pins_of_the_library`` in
       ``tests/test_pending.py``. ``signoff run`` compares every pin at every
       corner.
   * - R5-4
     - Choosing the gated calculator again on the tt rings at each library
       renewal makes the tt ring error the least of five, never a held-out
       figure.
     - built: the gate chosen before the pin fit stands and the rings report
       every calculator beside it
     - ``test_the_gate_stays_as_chosen_before_the_pin_fit`` in
       ``tests/test_ring_results.py``. The choice by the study's stage errors
       waits for the study, open row ``tresk:part:study``.
   * - R5-5
     - The layering rule could not hold as written, because ``receiver`` needs
       every driver's tables and ``characterise`` imports ``receiver``.
     - built: ``tresk/library.py`` joins the tables and the receiver values
       above ``receiver``, and no import is deferred. ``ladder`` still
       imports ``reduce``, which the order places after it, because the
       ladder's ramp decks take their stop time and step from the stage
       model; that import is a listed miss and a pending row.
     - ``test_imports_follow_the_layers``,
       ``test_listed_misses_are_the_only_ones`` and
       ``test_an_import_against_the_order_fails`` in
       ``tests/test_layers.py``.
