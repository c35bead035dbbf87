# ==============================================================================
# test_waveform.py  Crossings, slews, charge and settling on synthetic arrays
# ==============================================================================

import numpy as np
import pytest

from tresk.waveform import WaveformError, charge, crossing, dynamic_charge, settled, slew

NS = 1e-9


def flipped(value, edge, top=1.2):
    """A rising shape as it is, or mirrored into the falling one."""
    value = np.asarray(value, dtype=float)
    return value if edge == "rise" else top - value


# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
RISING = np.array([0.0, 0.2, 1.0, 1.1, 1.2])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("level, expected", [
    (0.5,  1.375),
    (0.1,  0.5),
    (1.15, 3.5),
    (1.0,  2.0),
])
def test_crossing_interpolates_linearly(edge, level, expected):
    value = flipped(RISING, edge)
    level = level if edge == "rise" else 1.2 - level
    assert crossing(TIME, value, level, edge) == pytest.approx(expected * NS, rel=1e-12)


@pytest.mark.parametrize("edge, level", [("rise", 1.3), ("rise", -0.1), ("fall", 1.3), ("fall", -0.1)])
def test_level_never_crossed_fails(edge, level):
    with pytest.raises(WaveformError, match="not found"):
        crossing(TIME, flipped(RISING, edge), level, edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_wrong_edge_of_a_monotonic_wave_fails(edge):
    other = "fall" if edge == "rise" else "rise"
    with pytest.raises(WaveformError, match="not found"):
        crossing(TIME, flipped(RISING, edge), 0.6, other)


PULSES_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
PULSES = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


@pytest.mark.parametrize("edge, after, expected", [
    ("rise", None, 0.5),
    ("rise", 1.5,  2.5),
    ("rise", 0.4,  0.5),
    ("fall", None, 1.5),
    ("fall", 2.5,  3.5),
    ("fall", 1.4,  1.5),
])
def test_after_skips_an_earlier_crossing(edge, after, expected):
    after = None if after is None else after * NS
    found = crossing(PULSES_TIME, PULSES, 0.5, edge, after=after)
    assert found == pytest.approx(expected * NS, rel=1e-12)


@pytest.mark.parametrize("edge, after, expected", [
    ("rise", 0.6, 2.5),
    ("rise", 1.0, 2.5),
    ("fall", 1.6, 3.5),
    ("fall", 2.0, 3.5),
])
def test_after_just_past_a_crossing_in_its_interval(edge, after, expected):
    found = crossing(PULSES_TIME, PULSES, 0.5, edge, after=after * NS)
    assert found == pytest.approx(expected * NS, rel=1e-12)


# Two pulses through the same level, small then big and the reverse.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("heights, expected", [
    ((0.7, 1.2), 0.5 / 0.7),
    ((1.2, 0.7), 0.5 / 1.2),
])
def test_first_of_two_crossings_is_picked(edge, heights, expected):
    time = np.arange(5.0) * NS
    value = flipped([0.0, heights[0], 0.0, heights[1], 0.0], edge)
    level = 0.5 if edge == "rise" else 1.2 - 0.5
    assert crossing(time, value, level, edge) == pytest.approx(expected * NS, rel=1e-12)


@pytest.mark.parametrize("edge", ["up", "Rise", "", "both"])
def test_bad_edge_name_fails(edge):
    with pytest.raises(WaveformError, match="edge"):
        crossing(TIME, RISING, 0.6, edge)


@pytest.mark.parametrize("time, value", [
    (TIME, RISING[:-1]),
    (TIME[:1], RISING[:1]),
])
def test_bad_array_shape_fails(time, value):
    with pytest.raises(WaveformError, match="shape"):
        crossing(time, value, 0.6, "rise")


# ------------------------------------------------------------------------------
# Slew
# ------------------------------------------------------------------------------

# Both levels lie in one interval, so the second search starts inside it.
@pytest.mark.parametrize("edge, start, end", [("rise", 1.2, 1.8), ("fall", 1.2, 1.8)])
def test_slew_inside_one_interval(edge, start, end):
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    value = flipped([0.0, 0.0, 1.2, 1.2], edge)
    found = slew(time, value, 0.24, 0.96, edge)
    assert found == pytest.approx(((end - start) * NS, start * NS, end * NS), rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_over_several_intervals(edge):
    value = flipped(RISING, edge)
    low, high = (0.1, 1.15) if edge == "rise" else (0.05, 1.1)
    found = slew(TIME, value, low, high, edge)
    assert found == pytest.approx((3.0 * NS, 0.5 * NS, 3.5 * NS), rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("low, high", [(0.96, 0.24), (0.6, 0.6)])
def test_slew_with_unordered_levels_fails(edge, low, high):
    with pytest.raises(WaveformError, match="not ordered"):
        slew(TIME, flipped(RISING, edge), low, high, edge)


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

def test_charge_of_a_constant_current():
    time = np.arange(5.0) * NS
    current = np.full(5, 2e-3)
    assert charge(time, current, 0.5 * NS, 3.25 * NS) == pytest.approx(2e-3 * 2.75 * NS, rel=1e-12)


# Triangle of 1 mA peak at 1 ns, zero at 0 and 3 ns, so 1.5 pC in all.
@pytest.mark.parametrize("start, stop, expected", [
    (0.0, 4.0, 1.5e-12),
    (0.5, 2.0, 0.375e-12 + 0.75e-12),
    (2.5, 4.0, 0.5 * 0.5e-9 * 0.25e-3),
    (3.2, 3.9, 0.0),
])
def test_charge_of_a_triangular_current(start, stop, expected):
    time = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    current = np.array([0.0, 1e-3, 0.0, 0.0])
    assert charge(time, current, start * NS, stop * NS) == pytest.approx(expected, rel=1e-12, abs=1e-30)


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (1.0, 4.1), (2.0, 2.0), (3.0, 1.0)])
def test_charge_window_outside_the_run_fails(start, stop):
    time = np.arange(5.0) * NS
    with pytest.raises(WaveformError, match="outside"):
        charge(time, np.ones(5), start * NS, stop * NS)


def test_charge_of_a_current_with_a_missing_sample_fails():
    time = np.arange(5.0) * NS
    current = np.array([1.0, 1.0, np.nan, 1.0, 1.0])
    with pytest.raises(WaveformError):
        charge(time, current, 0.0, 4.0 * NS)


# Static 20 pA before 1.5 ns and -50 pA after it, with a 1 fC triangle of
# displacement current between 1 and 2 ns, over a 10 ns run.
STATIC_TIME = np.array([0.0, 1.0, 1.5, 2.0, 10.0]) * NS


def static_current():
    return np.array([20e-12, 20e-12, 2e-6 + 20e-12, -50e-12, -50e-12])


def test_dynamic_charge_by_hand():
    current = static_current()
    # the trapezoid adds the static parts of the triangle's own samples
    total = charge(STATIC_TIME, current, 0.0, 10 * NS)
    static = 20e-12 * 1.5 * NS - 50e-12 * 8.5 * NS
    assert dynamic_charge(STATIC_TIME, current, 1.5 * NS, (20e-12, -50e-12)) == \
        pytest.approx(total - static, rel=1e-12, abs=0)
    assert total - static == pytest.approx(1e-15, rel=0.02)


def test_dynamic_charge_weighs_each_static_current_its_own_side():
    current = static_current()
    right = dynamic_charge(STATIC_TIME, current, 1.5 * NS, (20e-12, -50e-12))
    swapped = dynamic_charge(STATIC_TIME, current, 1.5 * NS, (-50e-12, 20e-12))
    # 70 pA a side, 1.5 ns before and 8.5 ns after the switch
    assert right - swapped == pytest.approx(70e-12 * (8.5 - 1.5) * NS, rel=1e-9)


@pytest.mark.parametrize("switch", [0.0, 10.0, -1.0, 10.5])
def test_dynamic_charge_switch_outside_the_run_fails(switch):
    with pytest.raises(WaveformError, match="outside the run"):
        dynamic_charge(STATIC_TIME, static_current(), switch * NS, (0.0, 0.0))


@pytest.mark.parametrize("static", [(np.nan, 0.0), (0.0, np.inf)])
def test_dynamic_charge_with_a_static_current_not_finite_fails(static):
    with pytest.raises(WaveformError, match="not finite"):
        dynamic_charge(STATIC_TIME, static_current(), 1.5 * NS, static)


def test_dynamic_charge_of_a_garbled_current_fails():
    current = static_current()
    current[3] = np.nan
    with pytest.raises(WaveformError):
        dynamic_charge(STATIC_TIME, current, 1.5 * NS, (0.0, 0.0))
    with pytest.raises(WaveformError):
        dynamic_charge(STATIC_TIME, current[:-1], 1.5 * NS, (0.0, 0.0))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", [1.2, 0.0])
@pytest.mark.parametrize("side", [1, -1])
def test_settled_passes_just_inside(target, side):
    settled(np.array([0.6, target + side * 0.0119]), target, 1.2, 0.01)


@pytest.mark.parametrize("target", [1.2, 0.0])
@pytest.mark.parametrize("side", [1, -1])
def test_settled_fails_just_past(target, side):
    with pytest.raises(WaveformError, match="not within"):
        settled(np.array([0.6, target + side * 0.0121]), target, 1.2, 0.01)


def test_settled_judges_the_last_sample():
    with pytest.raises(WaveformError):
        settled(np.array([1.2, 1.2, 0.6]), 1.2, 1.2, 0.01)
    settled(np.array([0.0, 0.6, 1.2]), 1.2, 1.2, 0.01)


# Each trace leaves the band of 0.01 of 1.2 V about 1.2 V at every sample but
# its last one.
UNSETTLED = {
    "ringing": [0.0, 0.9, 1.5, 0.95, 1.35, 1.05, 1.25, 1.1, 1.205],
    "still moving": [0.0, 0.6, 0.9, 1.05, 1.13, 1.17, 1.195],
}


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="settled judges the last sample only, so a trace "
                   "that rings or still moves and is inside the band at its last sample "
                   "passes; the fix changes waveform.py, whose text is in the run key, "
                   "so it re-keys every run record and waits for a rerun of every bench")
@pytest.mark.parametrize("trace", list(UNSETTLED))
def test_settled_refuses_a_trace_inside_the_band_at_its_last_sample_only(trace):
    values = np.array(UNSETTLED[trace])
    assert np.all(np.abs(values[:-1] - 1.2) > 0.012) and abs(values[-1] - 1.2) <= 0.012
    with pytest.raises(WaveformError):
        settled(values, 1.2, 1.2, 0.01)


def test_settled_fails_on_a_missing_last_sample():
    with pytest.raises(WaveformError):
        settled(np.array([0.0, 1.2, np.nan]), 1.2, 1.2, 0.01)


@pytest.mark.parametrize("swing", [0.0, -1.2])
def test_settled_fails_on_a_swing_that_is_not_above_zero(swing):
    # a zero swing would let a flat trace at the target pass
    with pytest.raises(WaveformError, match="a swing of"):
        settled(np.array([0.0, 0.0]), 0.0, swing, 0.01)


@pytest.mark.parametrize("target, final", [(1.0, 0.75), (0.0, 0.25)])
def test_settled_passes_exactly_at_the_limit(target, final):
    # 0.25 of a swing of 1.0 is exact in binary, so the limit itself is met
    settled(np.array([0.5, final]), target, 1.0, 0.25)
    past = final + (final - target) * 1e-9
    with pytest.raises(WaveformError, match="not within"):
        settled(np.array([0.5, past]), target, 1.0, 0.25)
