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
       stand in ``signoff/pending`` as not characterised. The corners stand as
       the project's rows ``tresk:corner:CORNER``, because signoff judges the
       wire spec rows at every corner and so no longer fails a corner's
       ``present`` item for want of a library.
   * - rebuilt
     - the sample built by CI equals the committed library

The wire cases of section 4 are judged by the project's own spec rows, which
signoff runs once for each of the nine corners although the wire values are
the same at every corner. The rows and the planted faults are listed in the
following table, with the figures of the ``signoff run`` in the clean-clone CI
run of section 6, which ended ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - Row or fault
     - Bound
     - Result
   * - ``closed_form_r``, ``closed_form_c``
     - 0.1%
     - 2.2e-14% and 6.7e-14% over the 57 straight and wide cases
   * - ``spef_capacitance``
     - 0.1%
     - 0.00135% over 64 nets, three variants and four Liberty files
   * - ``spef_messages``
     - 0
     - 0
   * - fault ``spef_pf`` (SPEF capacitance in pF under ``*C_UNIT 1 FF``)
     - caught by ``spef_capacitance``
     - 99.9%, over twice the bound
   * - fault ``long_wire_r`` (resistance of a segment over 1000 um dropped)
     - caught by ``closed_form_r``
     - 100%, over twice the bound

``tests/test_faults.py`` applies each patch of ``tests/faults/`` to a copy of
the project and holds the figure it hits above twice its bound.

4. Wire cases
=============

4.1 Cases
---------

Each wire case is one net in one GDS file under ``tests/cases/wires/``, drawn by
``tresk draw`` from ``tests/cases/wires.toml`` on the kit's layer map. Wires are
flush-ended paths on the drawing purpose, and the driver and each sink carry a
pin shape on the pin purpose with a text ``drv``, ``snk0``, ``snk1`` and so on
on the text purpose. Vias are the technology LEF's default single-cut vias
(``Via1_XX``, ``Via2_XX``), drawn with their landing pads. The 64 cases fall in
the families of the following table.

.. list-table::
   :header-rows: 1

   * - Family
     - Layers
     - Width
     - Lengths (um)
     - Sinks
   * - straight
     - Metal1, Metal2, Metal3, Metal5, TopMetal1
     - layer minimum
     - 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000
     - 1
   * - wide
     - Metal2
     - 1.0 um
     - 100, 1000
     - 1
   * - stacked
     - Metal1, Via1, Metal2, Via2, Metal3, a third of the length on each metal
     - minimum
     - 20, 200, 2000 in total
     - 1
   * - branch
     - Metal2, trunk with 5 um stubs at 10% and 90% of its length
     - minimum
     - trunk 50, 500
     - 2 (trunk end, 10% stub), 3 (and the 90% stub)

The reader fails, naming the file, on a second unconnected net, a missing
``drv`` label, a sink label off the metal or without a pin shape, a shape on a
layer that is no metal, via, pin or text layer of the kit, a zero-width path, a
path with extended ends, a metal shape that is not a rectangle and a cut that
is not covered by metal on both sides.

4.2 Extraction
--------------

A wire segment of length L and width W gets R = Rs L / W. Its capacitance is
Ca L W plus Ce on both sides along L, and each free end adds Ce W, so that a
straight wire gets Ca L W + 2 Ce (L + W). A landing pad adds its own area and
edge capacitance to the node at its via. The capacitance of each layer is then
scaled to Ca times the merged area plus Ce times the merged perimeter of that
layer's shapes, so that a pad over a wire end or a stub over the trunk is
counted once. In the run of ``tresk wires --sta`` for this datasheet, which
prints the least scale of each case, it was exactly 1 for the straight and wide
cases and lay between 0.9369 (``stacked_20um``) and 0.9996 for the others. A cut gets
the cut resistance divided by the number of cuts between the same two nodes.

The RC tree has a node at each label, each via, each wire end and each point
where a stub leaves the trunk. Every wire segment between them is divided into
8 pi sections, so that the tree, the ``rc`` SPEF and later the moments describe
a distributed wire (design review DR-1). Eight is the first count of the
ladder's doubling rule, which is not built yet.

4.3 Technology values
---------------------

The primary value set is the technology LEF, ``sg13g2_tech.lef`` of the kit's
standard-cell library (``RESISTANCE RPERSQ``, ``CAPACITANCE CPERSQDIST``,
``EDGECAPACITANCE`` and each cut layer's ``RESISTANCE``). The second set is the
Magic extraction technology ``ihp-sg13g2-extract.tech``, style ``ngspice``,
variant ``()`` (``resist``, ``contact``, ``defaultareacap``,
``defaultperimeter``). The flow's ``platforms/ihp-sg13g2/setRC.tcl`` of
OpenROAD-flow-scripts is printed beside them, read as kohm/um and pF/um. The
following table was printed by ``tresk wires --sta``. Per-length values are at
the layer's minimum width.

.. list-table::
   :header-rows: 1

   * - Layer
     - Width (um)
     - Rs LEF / Magic (ohm/sq)
     - Ca LEF / Magic (aF/um\ :sup:`2`)
     - Ce LEF / Magic (aF/um)
     - R LEF / Magic / flow (ohm/um)
     - C LEF / Magic / flow (aF/um)
   * - Metal1
     - 0.16
     - 0.135 / 0.110
     - 34.9 / 35.02
     - 31.6 / 39.59
     - 0.844 / 0.688 / 8.55
     - 68.8 / 84.8 / 0.0001
   * - Metal2
     - 0.20
     - 0.103 / 0.088
     - 18.1 / 18.18
     - 44.7 / 34.8
     - 0.515 / 0.440 / 2.54
     - 93.0 / 73.2 / 169.1
   * - Metal3
     - 0.20
     - 0.103 / 0.088
     - 12.0 / 11.99
     - 44.8 / 31.35
     - 0.515 / 0.440 / 1.54
     - 92.0 / 65.1 / 182.8
   * - Metal5
     - 0.20
     - 0.103 / 0.088
     - 7.13 / 7.136
     - 43.7 / 27.53
     - 0.515 / 0.440 / 0.684
     - 88.8 / 56.5 / 85.7
   * - TopMetal1
     - 1.64
     - 0.021 / 0.018
     - 5.64 / 5.649
     - 50.8 / 37.38
     - 0.0128 / 0.0110 / none
     - 110.8 / 84.0 / none

The cut resistance of Via1 and Via2 is 20 ohm in the LEF, 9 ohm in the Magic
technology and 2 ohm in ``setRC.tcl``. The flow's values are a correlation to
routed designs and are not used here (its Metal1 capacitance is set to a
minuscule positive value in the file itself).

4.4 R and C of the cases
------------------------

The following table gives the resistance from ``drv`` to ``snk0`` (ohm) and the
total capacitance (fF) of every straight case with the LEF values, as printed by
``tresk wires --sta``. Each lies within 1e-13% of the closed form
Rs L / W and Ca L W + 2 Ce (L + W).

.. list-table::
   :header-rows: 1

   * - Length (um)
     - Metal1
     - Metal2
     - Metal3
     - Metal5
     - TopMetal1
   * - 2
     - 1.688 / 0.1477
     - 1.03 / 0.2039
     - 1.03 / 0.2019
     - 1.03 / 0.1951
     - 0.02561 / 0.3883
   * - 5
     - 4.219 / 0.354
     - 2.575 / 0.483
     - 2.575 / 0.4779
     - 2.575 / 0.4616
     - 0.06402 / 0.7209
   * - 10
     - 8.438 / 0.698
     - 5.15 / 0.9481
     - 5.15 / 0.9379
     - 5.15 / 0.9057
     - 0.128 / 1.275
   * - 20
     - 16.88 / 1.386
     - 10.3 / 1.878
     - 10.3 / 1.858
     - 10.3 / 1.794
     - 0.2561 / 2.384
   * - 50
     - 42.19 / 3.449
     - 25.75 / 4.669
     - 25.75 / 4.618
     - 25.75 / 4.459
     - 0.6402 / 5.709
   * - 100
     - 84.38 / 6.889
     - 51.5 / 9.32
     - 51.5 / 9.218
     - 51.5 / 8.9
     - 1.28 / 11.25
   * - 200
     - 168.8 / 13.77
     - 103 / 18.62
     - 103 / 18.42
     - 103 / 17.78
     - 2.561 / 22.34
   * - 500
     - 421.9 / 34.4
     - 257.5 / 46.53
     - 257.5 / 46.02
     - 257.5 / 44.43
     - 6.402 / 55.59
   * - 1000
     - 843.8 / 68.79
     - 515 / 93.04
     - 515 / 92.02
     - 515 / 88.84
     - 12.8 / 111
   * - 2000
     - 1688 / 137.6
     - 1030 / 186.1
     - 1030 / 184
     - 1030 / 177.7
     - 25.61 / 221.9
   * - 5000
     - 4219 / 343.9
     - 2575 / 465.1
     - 2575 / 460
     - 2575 / 444.1
     - 64.02 / 554.4

The other cases are given in the following table, from the same run. The
resistance is given to each sink in turn.

.. list-table::
   :header-rows: 1

   * - Case
     - R to each sink (ohm)
     - C (fF)
     - Nodes
   * - wide_metal2_100um
     - 10.3
     - 10.84
     - 9
   * - wide_metal2_1000um
     - 103
     - 107.6
     - 9
   * - stacked_20um
     - 52.49
     - 1.793
     - 27
   * - stacked_200um
     - 164.9
     - 17.02
     - 27
   * - stacked_2000um
     - 1289
     - 169.3
     - 27
   * - branch_metal2_50um_2sinks
     - 25.75, 5.15
     - 5.125
     - 25
   * - branch_metal2_50um_3sinks
     - 25.75, 5.15, 25.75
     - 5.58
     - 41
   * - branch_metal2_500um_2sinks
     - 257.5, 28.32
     - 46.98
     - 25
   * - branch_metal2_500um_3sinks
     - 257.5, 28.32, 234.3
     - 47.44
     - 41

4.5 SPEF
--------

``tresk wires`` writes one design, ``tresk_wires``, that holds every case as a
net driven by an sg13g2_inv_4 from an input port and loading an sg13g2_inv_4 at
each sink. Its Verilog and three SPEF files are written only once every case
has been read and extracted, so that a bad input writes nothing. The SPEF
declares ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF`` and ``*R_UNIT 1 OHM`` and writes
every value with six significant digits. The variants are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Variant
     - Content
   * - ``rc``
     - the tree with its pi sections
   * - ``lumped``
     - a star, each sink on a resistor equal to its path resistance, half the
       total C at the driver and half shared among the sinks in proportion to
       the C along their paths (design review DR-7)
   * - ``c_only``
     - the total C at the driver, each sink joined to it by a 0 ohm resistor

With ``--sta`` every SPEF is read into OpenSTA with each shipped Liberty of the
corner table (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C) and with
each committed Tresk Liberty, 12 runs in all. ``report_net -digits 6`` under
``set_cmd_units -capacitance fF`` gives each net's wire capacitance, which is
compared with the extracted total for all 64 nets (design review DR-8). In the
run of ``tresk wires --sta`` for this datasheet the worst error was 0.00135%, on
the 2 um Metal1 net of the ``lumped`` SPEF with the fast Liberty, and OpenSTA
printed no warning or error.

4.6 Magic as a peer
-------------------

``tresk magic`` reads each case GDS into Magic 8.3.629 with the kit's
``ihp-sg13g2.magicrc``, extracts it with style ``ngspice()`` and reads the net's
capacitance from the ``.ext`` file. The project's extraction with the Magic
values is compared with it. Over the 64 cases the worst C error was 0.659%, on
``stacked_20um``, against a bound of 10%, in the run of ``tresk magic`` for this
datasheet. ``test_magic_c_of_every_case_is_within_its_bound`` in
``tests/test_peers.py`` runs the same comparison in CI. It is a test and not a
spec row, because one run of ``tresk magic`` over the 64 cases took 24.8 s on 2
cores (``taskset -c 2,3``), over the 20 s a corner that a spec row may take. Every straight, wide and branch case lies
within 5e-4%, which is Magic's rounding to 0.01 aF. The stacked cases read lower
in Magic (10.3 aF on ``stacked_20um``), although Magic's area and perimeter of
each layer equal the project's. The difference is taken to be Magic's shielding
where Metal2 lies over Metal1 of the same net at the vias, which the per-area
model does not have.

The resistance was not compared. Magic's resistance extraction (``ext2sim``,
``extresist all``, ``ext2spice extresist on``) ended in a segmentation fault
(signal 11) on all 64 cases, in a second Magic run of each case, and the same
happened on a wire drawn inside Magic and with ``extract do resistance``. Each
case's R is therefore printed as "did not run" with Magic's message and no R
figure is printed. ``test_magic_r_of_every_case_is_within_its_bound`` (bound 2%)
is kept as an expected failure, and the miss stands in ``signoff/pending`` as
``tresk:case:magic_r``. The closed form of section 4.4 is the check of R that
stands in for it.

5. Limits of this release
=========================

The library holds no ``internal_power`` or ``leakage_power``, and no ``when``
arcs, because neither cell has more than one side state for an arc. The grid is
refined against the interpolation bound of section 2.4 only, and the pin
capacitance of sg13g2_nand3_1 is measured in the arc's own side state, where the
output switches.

The wire extraction models no coupling between wires and no temperature
dependence of the metal, and a landing pad does not shorten the wire resistance
under it (0.135 ohm/sq x 0.145 um / 0.16 um, about 0.12 ohm, on a Metal1 pad). Every segment is split into 8
sections until the ladder's segment-count rule is built. klayout-pex is not run
yet, and Magic's resistance is not compared (section 4.6). Everything of the
architecture that is not built yet stands in ``signoff/pending``.

6. CI
=====

``.ci/run`` installs the packages, runs ``make test`` and prints
``signoff/pending``. The times in the following table are from one run of
``.ci/run`` on a clean clone limited to 2 cores (``taskset -c 0,1``) with an empty
HOME. The step times are those that pytest, ``tresk characterise`` and
``signoff run`` print.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - unit tests (583 passed, 1 expected failure, Magic's R)
     - 45
   * - characterise the sample (392 runs)
     - 230
   * - ``tresk wires --sta`` (64 cases, 12 OpenSTA runs)
     - 2
   * - flow tests (OpenSTA, Yosys)
     - 1
   * - ``signoff run``, of which spec rows 10 and faults 20
     - 37
   * - whole ``make test``, with set-up
     - 335
