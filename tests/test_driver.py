# ==============================================================================
# test_driver.py  Ramp-plus-resistance fit, tables and effective capacitance
# ==============================================================================

import math

import numpy as np
import pytest

from tresk import driver
from tresk.driver import DriverError, Table
from tresk.reduce import Pi

PS = 1e-12
FF = 1e-15
LEVELS = (0.2, 0.5, 0.8)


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

def crossings(start, duration, tau):
    return tuple(start + driver.ramp_rc_crossing(level, duration, tau) for level in LEVELS)


@pytest.mark.parametrize("start, duration, resistance, load", [
    (10 * PS, 60 * PS, 2e3, 10 * FF),
    (-5 * PS, 400 * PS, 500.0, 50 * FF),
])
def test_fit_recovers_a_known_driver(start, duration, resistance, load):
    # a hint 30% off still picks the right one of the exact answers
    times = crossings(start, duration, resistance * load)
    found = driver.fit_point(LEVELS, times, load, 1.3 * resistance)
    assert found.residual < 1e-3 * PS
    assert found.start == pytest.approx(start, abs=0.01 * PS)
    assert found.duration == pytest.approx(duration, rel=1e-3)
    assert found.resistance == pytest.approx(resistance, rel=1e-3)


def test_two_exact_answers_are_told_apart_by_the_hint():
    # a 60 ps ramp through 2 kohm and a 69.9 ps ramp through 790 ohm both cross
    # 20, 50 and 80% of 10 fF within 1e-13 ps
    times = crossings(10 * PS, 60 * PS, 2e3 * 10 * FF)
    high = driver.fit_point(LEVELS, times, 10 * FF, 2.5e3)
    low = driver.fit_point(LEVELS, times, 10 * FF, 600.0)
    assert high.resistance == pytest.approx(2e3, rel=1e-3)
    assert low.resistance == pytest.approx(790.4, rel=2e-3)
    assert low.duration == pytest.approx(69.86 * PS, rel=2e-3)
    assert max(high.residual, low.residual) < 1e-3 * PS


def test_fit_of_a_ramp_far_shorter_than_tau_keeps_what_it_can_tell():
    # with T = 5 ps under tau = 160 ps the response is nearly exponential, so the
    # ramp's start and length are not fixed apart; the resistance is, and the
    # fit predicts the crossings into twice the load within 1%
    start, duration, resistance, load = 2 * PS, 5 * PS, 8e3, 20 * FF
    found = driver.fit_point(LEVELS, crossings(start, duration, resistance * load), load,
                             resistance)
    assert found.residual < 1e-3 * PS
    assert found.resistance == pytest.approx(resistance, rel=1e-3)
    for level in LEVELS:
        assert found.start + driver.ramp_rc_crossing(
            level, found.duration, found.resistance * 2 * load) == pytest.approx(
            start + driver.ramp_rc_crossing(level, duration, resistance * 2 * load),
            rel=0.01)


def test_fit_of_a_shape_no_ramp_can_make_reports_its_miss():
    # 20-50 is as long as 50-80 only for a pure ramp; a tail longer than an
    # exponential's cannot be met, and the miss is reported, not hidden
    found = driver.fit_point(LEVELS, (0.0, 10 * PS, 60 * PS), 10 * FF, 3e3)
    assert found.residual > 1 * PS


def test_resistance_hint_from_the_delay_slope():
    loads = [1 * FF, 2 * FF, 4 * FF]
    delays = [math.log(2) * 1e3 * load + 3 * PS for load in loads]
    assert driver.resistance_hint(loads, delays, 1) == pytest.approx(1e3, rel=1e-9)
    assert driver.resistance_hint(loads, delays, 0) == pytest.approx(1e3, rel=1e-9)
    with pytest.raises(DriverError, match="does not grow"):
        driver.resistance_hint(loads, [3 * PS, 3 * PS, 3 * PS], 2)
    with pytest.raises(DriverError, match="two loads"):
        driver.resistance_hint(loads[:1], delays[:1], 0)


@pytest.mark.parametrize("levels, times, load, message", [
    ((0.2, 0.5, 0.8), (3e-12, 2e-12, 4e-12), 1e-14, "rising times"),
    ((0.2, 0.5, 0.8), (1e-12, float("nan"), 4e-12), 1e-14, "rising times"),
    ((0.5, 0.2, 0.8), (1e-12, 2e-12, 4e-12), 1e-14, "rising shares"),
    ((0.0, 0.5, 0.8), (1e-12, 2e-12, 4e-12), 1e-14, "rising shares"),
    ((0.2, 0.5, 0.8), (1e-12, 2e-12, 4e-12), 0.0, "load"),
], ids=["times out of order", "missing time", "levels out of order", "level at the rail",
        "no load"])
def test_garbled_fit_input_fails(levels, times, load, message):
    with pytest.raises(DriverError, match=message):
        driver.fit_point(levels, times, load, 1e3)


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
    # a third into the last slew interval, a quarter into the last load one
    start = (2 / 3) * (0.75 * 5 + 0.25 * 8) + (1 / 3) * (0.75 * 9 + 0.25 * 15)
    resistance = (2 / 3) * (0.75 * 1.5 + 0.25 * 1.9) + (1 / 3) * (0.75 * 2.0 + 0.25 * 2.9)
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


def test_tight_pi_is_its_total_capacitance():
    pi = Pi(20 * FF, 1e-3, 30 * FF)
    found, steps = driver.effective_capacitance(pi, flat_table(), 0.1)
    assert found == pytest.approx(0.050, rel=2e-3)


def test_shielded_far_end_lowers_the_effective_capacitance():
    # 100 kohm between the ends hides most of the far 50 fF by the 50% point
    pi = Pi(20 * FF, 1e5, 50 * FF)
    found, _ = driver.effective_capacitance(pi, flat_table(), 0.1)
    assert 0.020 < found < 0.035
    # the same capacitances tied by a small resistance count in full
    tight, _ = driver.effective_capacitance(Pi(20 * FF, 1e-3, 50 * FF), flat_table(), 0.1)
    assert tight == pytest.approx(0.070, rel=2e-3) and found < 0.5 * tight


def test_iteration_that_does_not_settle_within_its_count_fails():
    # resistance that grows with load makes the first steps move
    slews, loads = [0.01, 1.0], [0.0001, 1.0]
    table = Table(slews, loads, [[0.0, 0.0], [0.0, 0.0]], [[0.05, 0.05], [0.05, 0.05]],
                  [[0.5, 50.0], [0.5, 50.0]])
    pi = Pi(20 * FF, 2e4, 50 * FF)
    with pytest.raises(DriverError, match="did not settle in 1 steps"):
        driver.effective_capacitance(pi, table, 0.1, count=1)
    found, steps = driver.effective_capacitance(pi, table, 0.1, count=60)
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
    # two slews and three loads of the real cell; every entry's fit must
    # reproduce its own crossings within the 2 ps floor of the playback bound,
    # and the resistance falls as the load grows
    from tresk import characterise as ch
    corner, thresholds = typical
    setting = ch.Setting(kit, corner, thresholds, tmp_path, 2)
    cell = ch.load_cells(kit, ["sg13g2_inv_4"])["sg13g2_inv_4"]
    arc, = driver.ring_arcs(cell)
    table, residual = driver.fit_arc(setting, cell, arc, "fall", [0.02, 0.1],
                                     [0.005, 0.02, 0.08], [2.0, 2.0])
    assert residual < 2 * PS
    for row in table.resistance:
        assert row[0] > row[-1] > 0
