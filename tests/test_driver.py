# ==============================================================================
# test_driver.py  Ramp-plus-resistance fit, tables and effective capacitance
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from tresk import characterise as ch
from tresk import driver, jobs, waveform
from tresk import kit as kitmod
from tresk.driver import DriverError, Table
from tresk.reduce import Pi
from test_jobs import fake_kit

PS = 1e-12
FF = 1e-15
LEVELS = (0.2, 0.5, 0.8)


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference, model, over", [
    (100 * PS, 105.01 * PS, True),
    (100 * PS, 104.99 * PS, False),
    (100 * PS, 94.99 * PS, True),
    (10 * PS, 12.01 * PS, True),
    (10 * PS, 11.99 * PS, False),
    (10 * PS, 7.99 * PS, True),
], ids=["5% over", "5% under", "5% low", "2 ps over", "2 ps under", "2 ps low"])
def test_bound_is_five_percent_or_two_ps(reference, model, over):
    assert (driver.ratio(model, reference) > 1) == over


def test_bound_switches_at_forty_ps():
    assert driver.allowed(40 * PS) == pytest.approx(2 * PS, rel=1e-12)
    assert driver.allowed(39 * PS) == pytest.approx(2 * PS, rel=1e-12)
    assert driver.allowed(41 * PS) == pytest.approx(2.05 * PS, rel=1e-12)


@pytest.mark.parametrize("values, expected", [([0.2, 0.9, 0.5], 1), ([0.9, 0.2, 0.5], 0),
                                              ([0.5, 0.5], 0)],
                         ids=["middle", "first", "tie takes the first"])
def test_worst_takes_the_greatest(values, expected):
    rows = list(enumerate(values))
    row, value = driver.worst(rows, lambda row: row[1])
    assert row[0] == expected and value == max(values)


def test_worst_of_nothing_fails():
    with pytest.raises(driver.DriverError):
        driver.worst([], lambda row: row)


# ------------------------------------------------------------------------------
# Ramp through R into C
# ------------------------------------------------------------------------------

def test_crossings_against_the_closed_form():
    # 100 ps ramp, tau 20 ps. During the ramp t - tau (1 - exp(-t/tau)) = level x T;
    # after it, t = tau ln((tau/T)(exp(T/tau) - 1) / (1 - level))
    duration, tau = 100 * PS, 20 * PS
    at_half = driver.ramp_rc_crossing(0.5, duration, tau)
    assert at_half - tau * -math.expm1(-at_half / tau) == pytest.approx(0.5 * duration,
                                                                        rel=1e-10)
    assert at_half == pytest.approx(69.38 * PS, abs=0.01 * PS)
    at_90 = driver.ramp_rc_crossing(0.9, duration, tau)
    expected = tau * math.log((tau / duration) * math.expm1(duration / tau) / 0.1)
    assert at_90 == pytest.approx(expected, rel=1e-10)
    # a step-like ramp gives the RC time constant's ln 2 plus half the ramp
    assert driver.ramp_rc_crossing(0.5, 1e-4 * tau, tau) == pytest.approx(
        tau * math.log(2) + 0.5e-4 * tau, rel=1e-6)


def test_ramp_rc_fails_without_a_duration_or_tau():
    with pytest.raises(DriverError):
        driver.ramp_rc(np.array([1e-12]), 0.0, 1e-12)
    with pytest.raises(DriverError):
        driver.ramp_rc_crossing(1.0, 1e-12, 1e-12)


# ------------------------------------------------------------------------------
# Fit of one point
# ------------------------------------------------------------------------------

def crossings(start, duration, tau, levels=LEVELS + (driver.TAIL,)):
    return tuple(start + driver.ramp_rc_crossing(level, duration, tau) for level in levels)


def test_fit_of_a_ramp_through_r_into_c_against_the_hand_calculation():
    # 60 ps ramp through 2 kohm into 10 fF (tau 20 ps), starting 10 ps after the
    # input. The ramp ends at 68.3% of the swing, so 80% to 90% lies on the pure
    # exponential and takes tau ln 2 = 13.863 ps
    start, duration, resistance, load = 10 * PS, 60 * PS, 2e3, 10 * FF
    times = crossings(start, duration, resistance * load)
    assert driver.ramp_rc(np.array([duration]), duration, 20 * PS)[0] == pytest.approx(
        1 - (1 / 3) * -math.expm1(-3.0), rel=1e-12)
    assert times[3] - times[2] == pytest.approx(13.863 * PS, rel=1e-4)
    found = driver.fit_point(LEVELS, times[:3], times[3], load)
    assert found.resistance == pytest.approx(resistance, rel=1e-9)
    assert found.duration == pytest.approx(duration, rel=1e-7)
    assert found.start == pytest.approx(start, rel=1e-6)
    assert found.residual < 1e-6 * PS and not found.limited


@pytest.mark.parametrize("start, duration, resistance, load", [
    (-5 * PS, 100 * PS, 500.0, 50 * FF),
    (2 * PS, 30 * PS, 8e3, 2 * FF),
])
def test_fit_recovers_a_known_driver(start, duration, resistance, load):
    times = crossings(start, duration, resistance * load)
    found = driver.fit_point(LEVELS, times[:3], times[3], load)
    assert found.resistance == pytest.approx(resistance, rel=1e-9)
    assert found.duration == pytest.approx(duration, rel=1e-6)
    assert found.start == pytest.approx(start, rel=1e-6, abs=1e-6 * PS)


def test_ramp_that_ends_before_the_lower_crossing_is_held_at_the_limit():
    # a 5 ps ramp under tau = 160 ps ends before 20%, so 20 to 80% is the step's
    # tau ln 4 and only a ramp of no length meets it with the tail's resistance
    start, duration, resistance, load = 2 * PS, 5 * PS, 8e3, 20 * FF
    times = crossings(start, duration, resistance * load)
    assert times[2] - times[0] == pytest.approx(resistance * load * math.log(4), rel=1e-9)
    found = driver.fit_point(LEVELS, times[:3], times[3], load)
    assert found.limited
    assert found.resistance == pytest.approx(driver.LIMIT * resistance, rel=1e-6)
    tau = found.resistance * load
    assert found.start + driver.ramp_rc_crossing(0.5, found.duration, tau) == pytest.approx(
        times[1], rel=1e-9)


def test_tail_inside_the_ramp_still_meets_the_threshold_and_the_slew():
    # a 300 ps ramp through 100 ohm into 10 fF is still running at 90%, so the
    # tail's resistance is not the driver's, but the fit meets what it must
    start, duration, resistance, load = 0.0, 300 * PS, 100.0, 10 * FF
    times = crossings(start, duration, resistance * load)
    found = driver.fit_point(LEVELS, times[:3], times[3], load)
    assert found.resistance > 10 * resistance
    tau = found.resistance * load
    assert found.start + driver.ramp_rc_crossing(0.5, found.duration, tau) == pytest.approx(
        times[1], rel=1e-9)
    assert (driver.ramp_rc_crossing(0.8, found.duration, tau)
            - driver.ramp_rc_crossing(0.2, found.duration, tau)) == pytest.approx(
        times[2] - times[0], rel=1e-9)


@pytest.mark.parametrize("share, limited", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_tail_just_inside_and_past_the_slew_limit(share, limited):
    # the 20-80 span of an RC step is tau ln 4, the quickest any ramp through
    # that resistance gives; a tail past it is held at LIMIT of it
    load, span = 10 * FF, 30 * PS
    limit = span / (math.log(4) * load)
    tail = share * limit * load * math.log(2)
    times = (5 * PS, 15 * PS, 5 * PS + span)
    found = driver.fit_point(LEVELS, times, times[2] + tail, load)
    assert found.limited is limited
    assert found.resistance == pytest.approx(driver.LIMIT * limit if limited else share * limit,
                                             rel=1e-9)
    tau = found.resistance * load
    assert (driver.ramp_rc_crossing(0.8, found.duration, tau)
            - driver.ramp_rc_crossing(0.2, found.duration, tau)) == pytest.approx(span,
                                                                                  rel=1e-6)


def test_tail_resistance_of_both_orders_of_times():
    assert driver.tail_resistance(0.8, 0.9, 10 * PS, 10 * PS + 20 * PS * math.log(2),
                                  10 * FF) == pytest.approx(2e3, rel=1e-12)
    with pytest.raises(DriverError, match="does not follow"):
        driver.tail_resistance(0.8, 0.9, 10 * PS + 20 * PS * math.log(2), 10 * PS, 10 * FF)


@pytest.mark.parametrize("levels, times, tail, load, message", [
    ((0.2, 0.5, 0.8), (3e-12, 2e-12, 4e-12), 5e-12, 1e-14, "rising times"),
    ((0.2, 0.5, 0.8), (1e-12, float("nan"), 4e-12), 5e-12, 1e-14, "rising times"),
    ((0.5, 0.2, 0.8), (1e-12, 2e-12, 4e-12), 5e-12, 1e-14, "rising shares"),
    ((0.0, 0.5, 0.8), (1e-12, 2e-12, 4e-12), 5e-12, 1e-14, "rising shares"),
    ((0.2, 0.5, 0.8), (1e-12, 2e-12, 4e-12), 5e-12, 0.0, "load"),
    ((0.2, 0.5, 0.8), (1e-12, 2e-12, 4e-12), 4e-12, 1e-14, "does not follow"),
    ((0.2, 0.5, 0.8), (1e-12, 2e-12, 4e-12), float("nan"), 1e-14, "does not follow"),
    ((0.2, 0.5, 0.95), (1e-12, 2e-12, 4e-12), 5e-12, 1e-14, "does not lie between"),
], ids=["times out of order", "missing time", "levels out of order", "level at the rail",
        "no load", "tail at the upper crossing", "no tail", "upper past the tail"])
def test_garbled_fit_input_fails(levels, times, tail, load, message):
    with pytest.raises(DriverError, match=message):
        driver.fit_point(levels, times, tail, load)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def corner_table():
    # corners all differ in every parameter
    return Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.1],
                 [[1, 2, 4], [3, 5, 8], [6, 9, 15]],
                 [[10, 20, 40], [30, 50, 80], [60, 90, 150]],
                 [[1.0, 1.1, 1.3], [1.2, 1.5, 1.9], [1.4, 2.0, 2.9]])


def test_table_off_the_grid_in_both_axes_and_the_last_interval():
    table = corner_table()
    slew = 0.1 + 0.9 / 3
    load = 0.01 + 0.09 / 4
    # a third into the last slew interval, a quarter into the last load one; the
    # resistance goes by its time constant, resistance x load, over the load
    start = (2 / 3) * (0.75 * 5 + 0.25 * 8) + (1 / 3) * (0.75 * 9 + 0.25 * 15)
    tau = ((2 / 3) * (0.75 * 1.5 * 0.01 + 0.25 * 1.9 * 0.1)
           + (1 / 3) * (0.75 * 2.0 * 0.01 + 0.25 * 2.9 * 0.1))
    resistance = tau / load
    assert resistance == pytest.approx(2.10256, rel=1e-5)
    found = table.at(slew, load)
    assert found[0] == pytest.approx(start, rel=1e-12)
    assert found[1] == pytest.approx(10 * start, rel=1e-12)
    assert found[2] == pytest.approx(resistance, rel=1e-12)
    # first interval of each axis
    found = table.at(0.01 + 0.09 / 2, 0.001 + 0.009 / 2)
    assert found[0] == pytest.approx((1 + 2 + 3 + 5) / 4, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.01), (1.01, 0.01), (0.1, 0.00099),
                                        (0.1, 0.101)])
def test_table_outside_its_grid_fails(slew, load):
    with pytest.raises(DriverError, match="outside the driver table"):
        corner_table().at(slew, load)


# ------------------------------------------------------------------------------
# Effective capacitance
# ------------------------------------------------------------------------------

def flat_table(resistance_kohm=2.0):
    slews, loads = [0.01, 1.0], [0.0001, 1.0]
    return Table(slews, loads, [[0.0, 0.0], [0.0, 0.0]], [[0.05, 0.05], [0.05, 0.05]],
                 [[resistance_kohm] * 2] * 2)


def reference_pi_response(pi, resistance, duration, time):
    """The same response stepped by scipy's matrix exponential."""
    from scipy.linalg import expm
    near, far, wire = pi.near, pi.far, pi.resistance
    matrix = np.array([[-(1 / resistance + 1 / wire) / near, 1 / (wire * near)],
                       [1 / (wire * far), -1 / (wire * far)]])
    full = np.zeros((4, 4))
    full[:2, :2] = matrix
    full[:2, 2] = [1 / (resistance * near), 0.0]
    full[2, 3] = 1.0
    found = []
    for moment in time:
        state = expm(full * min(moment, duration)) @ np.array([0.0, 0.0, 0.0, 1 / duration])
        if moment > duration:
            rest = np.zeros((3, 3))
            rest[:2, :3] = full[:2, :3]
            state = expm(rest * (moment - duration)) @ np.array([state[0], state[1], 1.0])
        found.append(state[:2])
    found = np.array(found)
    return found[:, 0], near * found[:, 0] + far * found[:, 1]


@pytest.mark.parametrize("pi", [Pi(12 * FF, 410.0, 57 * FF), Pi(20 * FF, 1e-3, 30 * FF),
                                Pi(1e-3 * FF, 5e3, 300 * FF)])
def test_pi_response_against_a_matrix_exponential(pi):
    time = np.array([0.0, 3e-12, 20e-12, 33.5e-12, 50e-12, 400e-12, 40e-9])
    near, charge = driver.pi_response(pi, 473.0, 33.5e-12, time)
    want_near, want_charge = reference_pi_response(pi, 473.0, 33.5e-12, time)
    assert near == pytest.approx(want_near, rel=1e-6, abs=1e-9)
    assert charge == pytest.approx(want_charge, rel=1e-6, abs=1e-9 * FF)
    # a full swing at the end holds the total charge
    assert charge[-1] == pytest.approx(pi.near + pi.far, rel=1e-6, abs=0)
    assert near[-1] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_tight_pi_is_its_total_capacitance():
    pi = Pi(20 * FF, 1e-3, 30 * FF)
    found, steps = driver.effective_capacitance(pi, flat_table(), 0.1, 0.5)
    assert found == pytest.approx(0.050, rel=2e-3)


def test_shielded_far_end_lowers_the_effective_capacitance():
    # 100 kohm between the ends hides most of the far 50 fF by the 50% point
    pi = Pi(20 * FF, 1e5, 50 * FF)
    found, _ = driver.effective_capacitance(pi, flat_table(), 0.1, 0.5)
    assert 0.020 < found < 0.035
    # the same capacitances tied by a small resistance count in full
    tight, _ = driver.effective_capacitance(Pi(20 * FF, 1e-3, 50 * FF), flat_table(), 0.1,
                                           0.5)
    assert tight == pytest.approx(0.070, rel=2e-3) and found < 0.5 * tight


def test_a_later_level_counts_more_of_a_shielded_far_end():
    pi = Pi(20 * FF, 1e5, 50 * FF)
    half, _ = driver.effective_capacitance(pi, flat_table(), 0.1, 0.5)
    upper, _ = driver.effective_capacitance(pi, flat_table(), 0.1, 0.8)
    assert half < upper < 0.070
    # a tight pi is its total at any level
    tight, _ = driver.effective_capacitance(Pi(20 * FF, 1e-3, 50 * FF), flat_table(), 0.1, 0.8)
    assert tight == pytest.approx(0.070, rel=2e-3)
    with pytest.raises(DriverError, match="inside the swing"):
        driver.effective_capacitance(pi, flat_table(), 0.1, 1.0)


def recording(table):
    """The table, keeping the load of every lookup."""
    seen, lookup = [], table.at

    def at(slew, load):
        seen.append(load)
        return lookup(slew, load)

    table.at = at
    return table, seen


def test_iteration_starts_at_the_total_held_inside_the_table():
    # inside the table the first lookup is at the total of 50 fF
    table, seen = recording(flat_table())
    driver.effective_capacitance(Pi(20 * FF, 1e-3, 30 * FF), table, 0.1, 0.5)
    assert seen[0] == pytest.approx(0.050, rel=1e-12)
    # a total past the last load of 40 fF starts there and settles inside
    table, seen = recording(Table([0.01, 1.0], [0.0001, 0.04], [[0.0, 0.0]] * 2,
                                  [[0.05, 0.05]] * 2, [[2.0, 2.0]] * 2))
    found, _ = driver.effective_capacitance(Pi(20 * FF, 1e5, 50 * FF), table, 0.1, 0.5)
    assert seen[0] == 0.04 and found < 0.04
    # a total of 0.05 fF below the first load of 0.1 fF starts at the first load;
    # it settles below the table, which fails at the second lookup
    table, seen = recording(flat_table())
    with pytest.raises(DriverError, match="outside the driver table"):
        driver.effective_capacitance(Pi(0.02 * FF, 1e-3, 0.03 * FF), table, 0.1, 0.5)
    assert seen[0] == 0.0001 and seen[1] == pytest.approx(0.00005, rel=2e-3)


def test_iteration_that_does_not_settle_within_its_count_fails():
    # resistance that grows with load makes the first steps move
    slews, loads = [0.01, 1.0], [0.0001, 1.0]
    table = Table(slews, loads, [[0.0, 0.0], [0.0, 0.0]], [[0.05, 0.05], [0.05, 0.05]],
                  [[0.5, 50.0], [0.5, 50.0]])
    pi = Pi(20 * FF, 2e4, 50 * FF)
    with pytest.raises(DriverError, match="did not settle in 1 steps"):
        driver.effective_capacitance(pi, table, 0.1, 0.5, count=1)
    found, steps = driver.effective_capacitance(pi, table, 0.1, 0.5, count=60)
    assert steps > 1


# ------------------------------------------------------------------------------
# Ring arcs, grid and tables on file
# ------------------------------------------------------------------------------

def test_ring_arcs_take_the_first_state_and_xnor_switches_on_a_alone(kit):
    from tresk import characterise as ch
    cells = ch.load_cells(kit)
    labels = {name: [arc.label for arc in driver.ring_arcs(cell)] for name, cell in cells.items()}
    assert labels["sg13g2_xnor2_1"] == ["A_B0"]
    assert labels["sg13g2_a21oi_1"] == ["A1_A21_B10", "A2_A11_B10", "B1_A10_A20"]
    assert labels["sg13g2_buf_8"] == ["A"] and len(labels["sg13g2_nand3_1"]) == 3


def test_fit_grid_ends_inside_the_cell_range():
    slews, loads = driver.fit_grid(0.3)
    assert slews[0] == pytest.approx(0.005) and slews[-1] == pytest.approx(2.5)
    assert loads[0] == pytest.approx(driver.LEAST_LOAD) and loads[-1] == pytest.approx(0.3)
    assert len(slews) == 8 and len(loads) == driver.LOADS


def test_share_levels_of_both_edges(typical):
    _, thresholds = typical
    assert driver.share_levels(thresholds, "rise") == pytest.approx((0.2, 0.5, 0.8))
    assert driver.share_levels(thresholds, "fall") == pytest.approx((0.2, 0.5, 0.8))


def test_tables_round_trip_and_a_garbled_file_fails(tmp_path):
    from tresk.characterise import ArcSpec
    fit = driver.ArcFit("sg13g2_inv_4", ArcSpec("A", (), "negative_unate"), "rise",
                        corner_table(), 1.5e-12)
    path = tmp_path / "drivers" / "tt.toml"
    driver.write_tables([fit], path, "tt_25C_1p20V", "probe")
    read = driver.read_tables(path)[("sg13g2_inv_4", "A", "rise")]
    assert read.at(0.3, 0.02) == pytest.approx(corner_table().at(0.3, 0.02), rel=1e-6)
    text = path.read_text()
    path.write_text(text.replace("[1, 2, 4]", "[1, 2]"))
    with pytest.raises(DriverError, match="not a finite"):
        driver.read_tables(path)
    path.write_text(text.replace('cell       = "sg13g2_inv_4"\n', ""))
    with pytest.raises(DriverError, match="incomplete"):
        driver.read_tables(path)
    path.write_text(text + text[text.index("[[driver]]"):])
    with pytest.raises(DriverError, match="listed twice"):
        driver.read_tables(path)
    with pytest.raises(DriverError, match="missing"):
        driver.read_tables(tmp_path / "none.toml")


def test_fit_of_inv_4_into_lumped_loads_meets_its_own_crossings(kit, typical, tmp_path):
    # two slews and three loads of the real cell; every entry meets its own
    # threshold crossing and slew, the tail's resistance falls as the load
    # grows, and the table meets the cell's own runs between its grid points
    from tresk import characterise as ch
    corner, thresholds = typical
    setting = ch.Setting(kit, corner, thresholds, tmp_path, 2)
    cell = ch.load_cells(kit, ["sg13g2_inv_4"])["sg13g2_inv_4"]
    arc, = driver.ring_arcs(cell)
    slews = [0.02, 0.1]
    table, residual, limited, check = driver.fit_arc(setting, cell, arc, "fall", slews,
                                                     [0.005, 0.02, 0.08], lambda slew: 2.0)
    assert residual < 1e-3 * PS and limited == 0
    for row in table.resistance:
        assert row[0] > row[-1] > 0
    # every fit slew x 2 middle loads, and every middle slew x 2 middle loads
    assert check.points == 2 * len(table.slews) + 2 * (len(table.slews) - 1)
    assert table.slews[0] == 0.02 and table.slews[-1] == 0.1
    # a grid this coarse is not the bench's; the check only has to measure it
    assert math.isfinite(check.ratio) and check.ratio > 0


@pytest.mark.parametrize("ratio, split", [(driver.HALF, False), (driver.HALF + 1e-9, True)])
def test_slew_interval_split_just_at_and_past_half_the_bound(ratio, split):
    grid = [1.0, 8.0, 27.0]
    middles = driver.between(grid)
    fits, new = driver.split(grid, {middles[0]: 0.1, middles[1]: ratio})
    if not split:
        assert fits == [] and new == []
        return
    # thirds of 8 to 27 in a geometric sense, and the middles of the outer two;
    # the middle third keeps the old middle
    assert fits == pytest.approx([12.0, 18.0], rel=1e-12)
    assert new == pytest.approx([math.sqrt(8 * 12), math.sqrt(18 * 27)], rel=1e-12)
    assert math.sqrt(fits[0] * fits[1]) == pytest.approx(middles[1], rel=1e-12)


def test_split_without_a_checked_middle_fails():
    with pytest.raises(DriverError, match="was not checked"):
        driver.split([1.0, 4.0], {})


def test_between_takes_geometric_middles():
    assert driver.between([1.0, 4.0, 16.0]) == pytest.approx([2.0, 8.0], rel=1e-12)


def test_lumped_figures_of_a_table_against_the_closed_form():
    table = corner_table()
    delay, span = driver.lumped(table, LEVELS, 0.01, 0.001)
    # first grid point: start 1 ns, ramp 10 ns, 1 kohm into 1 fF (tau 1 ps)
    tau, duration = 1e-12, 10e-9
    assert delay == pytest.approx(1e-9 + driver.ramp_rc_crossing(0.5, duration, tau),
                                  rel=1e-12)
    # a ramp far longer than tau passes 20 to 80% in 60% of its length
    assert span == pytest.approx(0.6 * duration, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_between_check_takes_the_worst_point_in_both_orders(order, typical):
    # the table's own lumped figures at two points, the cell's delay 2% and 4%
    # later than the model's
    _, thresholds = typical
    table = corner_table()
    checks = []
    for slew, load, share in ((0.05, 0.005, 0.02), (0.5, 0.05, 0.04)):
        delay, span = driver.lumped(table, LEVELS, slew, load)
        lower = delay - 0.5 * span
        checks.append((slew, load, (lower, (1 + share) * delay, lower + span)))
    if order:
        checks.reverse()
    found = driver.between_check(table, LEVELS, thresholds, checks)
    assert (found.slew, found.load, found.figure) == (0.5, 0.05, "delay")
    assert found.ratio == pytest.approx(0.04 / (0.05 * 1.04), rel=1e-6)
    assert found.points == 2
    with pytest.raises(DriverError, match="no lumped points"):
        driver.between_check(table, LEVELS, thresholds, [])


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

def fit_key(kit, typical, deck=None, context=("driver fit", 3), code=None):
    corner, thresholds = typical
    setting = ch.Setting(kit, corner, thresholds, Path("unused"))
    deck = deck or (f'.lib "{kit.path("models")}" mos_tt\n'
                    f'.include "{kit.path("cell_netlist")}"\n.end\n')
    return ch.run_record_key(setting, deck, code or driver.fit_code(), context)


@pytest.mark.parametrize("changed", ["models/corner.lib", "models/mod.lib", "models/parm.lib",
                                     "cells.spice", ".spiceinit", "x.osdi"])
def test_fit_key_changes_with_every_file_the_deck_reads(tmp_path, typical, changed):
    kit = fake_kit(tmp_path)
    before = fit_key(kit, typical)
    assert fit_key(kit, typical) == before
    path = kit.root / changed
    path.write_bytes(path.read_bytes() + b"\n* changed\n")
    assert fit_key(kit, typical) != before


def test_fit_key_changes_with_deck_context_and_version(tmp_path, typical, monkeypatch):
    kit = fake_kit(tmp_path)
    corner, thresholds = typical
    before = fit_key(kit, typical)
    deck = (f'.lib "{kit.path("models")}" mos_tt\n'
            f'.include "{kit.path("cell_netlist")}"\n.temp 26\n.end\n')
    assert fit_key(kit, typical, deck) != before
    assert fit_key(kit, typical, context=("driver fit", 4)) != before
    shifted = (corner, kitmod.Thresholds(*([0.5] * 4 + [0.1, 0.2, 0.9, 0.8, 1.0]),
                                         thresholds.source))
    assert fit_key(kit, shifted) != before
    monkeypatch.setattr(jobs, "_version", ["ngspice-46"])
    assert fit_key(kit, typical) != before


def test_fit_key_follows_the_measuring_code_and_not_the_fitting_code(tmp_path, typical,
                                                                      monkeypatch):
    kit = fake_kit(tmp_path)
    before = fit_key(kit, typical)
    source = Path(driver.__file__).read_text()
    copy = tmp_path / "driver.py"
    # fitting code: the split share
    assert "\nHALF = 0.5\n" in source
    copy.write_text(source.replace("\nHALF = 0.5\n", "\nHALF = 0.4\n"))
    monkeypatch.setattr(driver, "__file__", str(copy))
    assert fit_key(kit, typical) == before
    # measuring code: the settling tolerance of measure_crossings
    measuring = jobs.section_text(Path(driver.__file__), "Measurement")
    assert "vdd, 0.01," in measuring
    # a file of its own, since a change time may not move between two quick writes
    other = tmp_path / "measuring" / "driver.py"
    other.parent.mkdir()
    other.write_text(source.replace(measuring, measuring.replace("vdd, 0.01,", "vdd, 0.02,")))
    monkeypatch.setattr(driver, "__file__", str(other))
    assert fit_key(kit, typical) != before
    monkeypatch.undo()
    assert fit_key(kit, typical) == before
    # and the shared measuring code
    changed = tmp_path / "waveform.py"
    changed.write_text(Path(waveform.__file__).read_text() + "\n# changed\n")
    monkeypatch.setattr(waveform, "__file__", str(changed))
    assert fit_key(kit, typical) != before


def test_measurement_section_holds_the_measuring_code():
    measuring = jobs.section_text(Path(driver.__file__), "Measurement")
    assert "def measure_crossings(" in measuring and "def share_levels(" in measuring
    assert "def fit_point(" not in measuring and "def record_key(" not in measuring


def test_crossings_of_a_record_read_back_and_a_garbled_one_fails(tmp_path):
    where = tmp_path / "r.json"
    assert driver.read_crossings([[1e-12, 2e-12, 3e-12, 4e-12]], 1, where) == [
        (1e-12, 2e-12, 3e-12, 4e-12)]
    for figures, message in (([[1e-12, 2e-12, 3e-12, 4e-12]], "list of 2 loads"),
                             ({"a": 1}, "list of 2 loads"),
                             ([[1e-12, 2e-12, 3e-12]] * 2, "not four crossing times"),
                             ([[1e-12, 2e-12, 3e-12, "4"]] * 2, "not four crossing times")):
        with pytest.raises(jobs.JobError, match=message) as raised:
            driver.read_crossings(figures, 2, where)
        assert str(where) in str(raised.value)
