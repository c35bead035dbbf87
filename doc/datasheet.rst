.. ==============================================================================
.. datasheet.rst  Tresk SG13G2 library, method and measured figures
.. ==============================================================================

==================================
Tresk SG13G2 library datasheet
==================================

1. Library
==========

The library ``lib/tresk_sg13g2_tt_25C_1p20V.lib`` holds two kit cells
characterised at ``tt_25C_1p20V`` (section ``mos_tt`` of ``cornerMOSlv.lib``,
1.20 V, 25 C) from the kit's plain SPICE netlists. Every table value comes from
the project's own ngspice 45 runs. The cells are listed in the following table,
which was read from the committed library written by
``tresk characterise --corner tt_25C_1p20V --out lib``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Area (um\ :sup:`2`)
     - Arcs
     - Grid (slews x loads)
     - max_capacitance (fF)
     - Pin capacitance, rise / fall (fF)
   * - sg13g2_inv_4
     - ``!A``
     - 10.8864
     - A to Y
     - 17 x 13
     - 2400
     - A 12.662 / 12.662
   * - sg13g2_nand3_1
     - ``!(A&B&C)``
     - 9.072
     - A, B, C to Y, others at 1
     - 17 x 11
     - 300
     - A 3.750 / 3.749, B 3.694 / 3.645, C 3.685 / 3.630

Each arc has ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition``. Every input pin has ``max_transition`` of 2.5 ns. The area
is the product of the cell's SIZE in the kit's standard-cell LEF. The header
carries the delay and slew thresholds and ``slew_derate_from_library`` of the
shipped typ 1.20 V Liberty, which are 50%, 20% and 80%, and 1. Units are ns, pF,
V, uA and kohm.

2. Method
=========

2.1 Input waveform and measurement
----------------------------------

The input is a straight ramp. For a table slew s, the full swing takes
s x derate / (upper - lower), so with the kit's header a 2.5 ns slew is a
4.167 ns ramp. Delay runs from the input's to the output's threshold crossing,
and transition is the time between the slew thresholds divided by the derate.
Crossings are found by linear interpolation between the two bracketing samples
of the binary raw file, which holds only the input, output and input-source
current vectors of each instance and is deleted after it is measured.

2.2 Runs
--------

One ngspice run covers one arc, side state, input edge and slew, with one cell
instance for each load of the grid. Each instance has its own input source, so
the charge it draws is measured alone. A run uses ``reltol=1e-5``,
``trtol=1`` and a 20 ps maximum step. At one point, sg13g2_inv_4 at a 5 ps rising
slew into 0.5 fF and 50 fF, a run with a 0.1 ps step agrees within 0.5% or
0.2 ps (``test_default_step_against_a_fine_step``). Other slews and cells were
not run at the finer step. Each
run has its own folder with the kit's ``.spiceinit``, ``PDK=ihp-sg13g2`` and one
thread. A failed run, an output that never crosses a threshold, or an output that
ends further than 1% of the swing from its rail leaves the cell out of the
library, and the command lists it and exits with status 1.

2.3 Output load limit
---------------------

``max_capacitance`` is the load at which the slower output edge, driven by the
slowest input slew of the grid (2.5 ns), reaches a transition equal to
``max_transition`` (2.5 ns), taken over every arc and rounded down to two
significant digits. An output slew in range therefore never leaves the slew
index of the next stage. The load is found by the secant method on the output
transition, in at most eight runs an arc and edge, to 0.5% of the target.
``test_max_capacitance_by_ngspice_measure`` measures the transition at the
committed limit with ngspice's own ``meas`` command and holds it between 85%
and 100% of ``max_transition``. In the last run of that test the slower edge
gave 2.437 ns for sg13g2_nand3_1 A at 300 fF.

2.4 Grid
--------

The grid starts from 8 slews from 5 ps to 2.5 ns and 8 loads from 0.5 fF to
``max_capacitance``, both geometric. Every run also measures the arithmetic
middle of each load interval, and a run is made at the middle of each slew
interval. Wherever a middle lies further than 2.5% or 1 ps, whichever is larger,
from the table's bilinear interpolation, that middle joins the grid, for up to
four rounds. A grid that still misses after four rounds fails the cell. The
bound is half of the sign-off bound between points, so that the library keeps a
margin for the sign-off's own runs. The worst middle of the final grids lies at
0.97 (sg13g2_inv_4) and 0.98 (sg13g2_nand3_1) of that bound, as printed by
``tresk characterise --corner tt_25C_1p20V --out lib``.

2.5 Pin capacitance
-------------------

Pin capacitance is the charge drawn from the input source over the whole run
divided by the swing, for the input's own rise and fall. Because the run starts
and ends at rest, the charge is that of the two operating points, and it varies
by under 0.02% over the grid. ``capacitance`` is the mean of rise and fall, and
``rise_capacitance_range`` and ``fall_capacitance_range`` give the spread over
the grid. ``test_pin_capacitance_against_ac_runs`` compares it with a second
simulation, an AC run at 1 MHz at 121 input levels across the swing whose
capacitance is integrated over the swing, and holds the two within 3%. The AC
integral gave 12.661 fF for sg13g2_inv_4 A and 3.655 fF for sg13g2_nand3_1 B.

3. Sign-off
===========

``signoff run signoff/sg13g2.toml`` judges the committed library and the sample
that CI builds again. The figures below are from its run on the committed
library at ``tt_25C_1p20V``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - arcs
     - 48 of 48 items pass (delay and slew at a grid point, between points and
       at bends, and pin capacitance)
   * - reference
     - median error against the kit's tables 4.77% over 2400 entries (bound
       25%, plain netlists)
   * - liberty, logic
     - pass for both cells; the other four cells and the eight other corners
       stand in ``signoff/pending`` as not characterised
   * - rebuilt
     - the sample built by CI equals the committed library

4. Limits of this release
=========================

The library holds no ``internal_power`` or ``leakage_power``, and no ``when``
arcs, because neither cell has more than one side state for an arc. The grid is
refined against the interpolation bound of section 2.4 only, and the pin
capacitance of sg13g2_nand3_1 is measured in the arc's own side state, where the
output switches. Everything of the architecture that is not built yet stands in
``signoff/pending``.

5. CI
=====

``.ci/run`` installs the packages, runs ``make test`` and prints
``signoff/pending``. The times in the following table are from one run of
``.ci/run`` on a clean clone limited to 2 cores (``taskset -c 0,1``) with an empty
HOME. The step times are those that pytest and ``tresk characterise`` print.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - unit tests (283)
     - 12
   * - characterise the sample (392 runs)
     - 249
   * - flow tests (OpenSTA, Yosys)
     - 1
   * - ``signoff run``
     - 3
   * - whole ``.ci/run``, with set-up
     - 297
