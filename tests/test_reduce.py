# ==============================================================================
# test_reduce.py  Moments and reduced models against hand figures
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.integrate import quad

from tresk import extract, layout, reduce
from tresk import kit as kit_module
from tresk.reduce import ReductionError

LN2 = math.log(2)
FEMTO = 1e-15


def approx(expected, rel=1e-12, abs=0.0):
    # figures here are in seconds and farads, far below pytest's default abs
    return pytest.approx(expected, rel=rel, abs=abs)


def make_tree(caps, parents, resistances, sinks, name="hand"):
    """A tree from lists; caps in fF, node 0 the driver."""
    size = len(caps)
    return extract.Tree(name, "hand", 1, ["Metal2"] * size,
                        list(caps), list(parents), list(resistances),
                        ["driver"] + ["wire"] * (size - 1), dict(sinks), {"Metal2": 1.0})


def uniform(resistance, cap, sections):
    """A uniform line of pi sections, R in ohm and C in fF."""
    caps = [0.0] * (sections + 1)
    for index in range(sections):
        caps[index] += cap / sections / 2
        caps[index + 1] += cap / sections / 2
    return make_tree(caps, [-1] + list(range(sections)),
                     [0.0] + [resistance / sections] * sections, {"snk0": sections})


def branches(first, second):
    """Trunk 0-1, then two branches off node 1; each branch is (R ohm, C fF)."""
    (r_a, c_a), (r_b, c_b) = first, second
    return make_tree([2.0, 4.0, c_a, c_b], [-1, 0, 1, 1], [0.0, 50.0, r_a, r_b],
                     {"snk0": 2, "snk1": 3})


# ------------------------------------------------------------------------------
# Single RC
# ------------------------------------------------------------------------------

def test_single_rc_two_moment_delay_is_ln2_rc():
    tree = make_tree([3.0, 10.0], [-1, 0], [0.0, 1000.0], {"snk0": 1})
    result = reduce.moments(tree)
    rc = 1000.0 * 10.0 * FEMTO
    assert result.m1[1] == approx(rc, rel=1e-12)
    assert result.m2[1] == approx(rc * rc, rel=1e-12)
    assert reduce.two_moment(result, 1) == approx(LN2 * rc, rel=1e-12)
    assert reduce.elmore(result, 1) == approx(LN2 * rc, rel=1e-12)


def moments_at(m1: float, m2: float) -> reduce.Moments:
    return reduce.Moments(0.0, np.array([0.0, m1]), np.array([0.0, m2]), 1.0, 1.0, 1.0)


def test_two_moment_is_zero_only_where_both_moments_are():
    assert reduce.two_moment(moments_at(0.0, 0.0), 1) == 0.0
    assert reduce.two_moment(moments_at(0.0, 4e-24), 1) == 0.0
    assert reduce.two_moment(moments_at(2e-12, 4e-24), 1) == approx(LN2 * 2e-12, rel=1e-12)


@pytest.mark.parametrize("m2", [0.0, -1e-30], ids=["zero", "negative"])
def test_two_moment_of_a_delay_without_a_second_moment_fails(m2):
    with pytest.raises(reduce.ReductionError, match="second moment"):
        reduce.two_moment(moments_at(1e-12, m2), 1)


def test_source_resistance_sits_inside_the_network():
    tree = make_tree([3.0, 10.0], [-1, 0], [0.0, 1000.0], {"snk0": 1})
    result = reduce.moments(tree, 200.0)
    assert result.m1[0] == approx(200.0 * 13.0 * FEMTO, rel=1e-12)
    assert result.m1[1] == approx((200.0 * 13.0 + 1000.0 * 10.0) * FEMTO, rel=1e-12)
    m2 = 200.0 * (3.0 * result.m1[0] + 10.0 * result.m1[1]) * FEMTO
    assert result.m2[0] == approx(m2, rel=1e-12)
    assert result.m2[1] == approx(m2 + 1000.0 * 10.0 * FEMTO * result.m1[1], rel=1e-12)


def test_lumped_rc_gives_back_its_own_pi():
    pi = reduce.pi_model(reduce.moments(make_tree([3.0, 10.0], [-1, 0], [0.0, 1000.0],
                                                  {"snk0": 1})))
    assert pi.near == approx(3.0 * FEMTO, rel=1e-9)
    assert pi.resistance == approx(1000.0, rel=1e-9)
    assert pi.far == approx(10.0 * FEMTO, rel=1e-9)


# ------------------------------------------------------------------------------
# Uniform line
# ------------------------------------------------------------------------------

def test_uniform_line_far_end_first_moment_is_half_rc():
    result = reduce.moments(uniform(500.0, 80.0, 256))
    assert result.m1[256] == approx(500.0 * 80.0 * FEMTO / 2, rel=1e-9)


def test_uniform_line_pi_is_one_sixth_twelve_25ths_five_sixths():
    pi = reduce.pi_model(reduce.moments(uniform(500.0, 80.0, 256)))
    assert pi.near == approx(80.0 * FEMTO / 6, rel=1e-3)
    assert pi.resistance == approx(12 * 500.0 / 25, rel=1e-3)
    assert pi.far == approx(5 * 80.0 * FEMTO / 6, rel=1e-3)


@pytest.fixture(scope="module")
def straight(kit, cases, stack, layer_map):
    values = kit_module.wire_values(kit)
    case = {case.name: case for case in layout.load_cases(cases / "wires.toml")}[
        "straight_metal2_1000um"]
    geometry = layout.read(cases / "wires" / f"{case.name}.gds", stack, layer_map)
    return extract.extract(geometry, stack, values), extract.closed_form(case, stack, values)


def test_straight_case_moments_match_a_uniform_line(straight):
    tree, (resistance, cap) = straight
    result = reduce.moments(tree)
    assert result.m1[tree.sinks["snk0"]] == approx(resistance * cap * FEMTO / 2,
                                                          rel=5e-3)
    pi = reduce.pi_model(result)
    assert pi.resistance == approx(12 * resistance / 25, rel=0.05)
    assert pi.far == approx(5 * cap * FEMTO / 6, rel=0.05)


# ------------------------------------------------------------------------------
# Two branches
# ------------------------------------------------------------------------------

SHORT, LONG = (100.0, 10.0), (300.0, 2.0)


def hand_moments(trunk_r, caps, branch_r):
    """m1 and m2 of each leaf of the two-branch tree, by hand, in s and s^2."""
    c0, c1, c_a, c_b = (cap * FEMTO for cap in caps)
    r_a, r_b = branch_r
    m1_1 = trunk_r * (c1 + c_a + c_b)
    m1_a = m1_1 + r_a * c_a
    m1_b = m1_1 + r_b * c_b
    m2_1 = trunk_r * (c1 * m1_1 + c_a * m1_a + c_b * m1_b)
    return (m1_a, m2_1 + r_a * c_a * m1_a), (m1_b, m2_1 + r_b * c_b * m1_b)


def admittance(tree, omega):
    """Input admittance at j omega, from the impedances of the tree."""
    s = 1j * omega
    values = [s * cap * FEMTO for cap in tree.cap]
    for node in range(tree.size - 1, 0, -1):
        child = values[node]
        values[tree.parent[node]] += child / (1 + tree.resistance[node] * child)
    return values[0]


@pytest.mark.parametrize("first, second", [(SHORT, LONG), (LONG, SHORT)],
                         ids=["short first", "long first"])
def test_two_branch_moments_by_hand(first, second):
    tree = branches(first, second)
    result = reduce.moments(tree)
    hand = hand_moments(50.0, (2.0, 4.0, first[1], second[1]), (first[0], second[0]))
    for sink, (m1, m2) in zip(("snk0", "snk1"), hand):
        node = tree.sinks[sink]
        assert result.m1[node] == approx(m1, rel=1e-12), sink
        assert result.m2[node] == approx(m2, rel=1e-12), sink
    total = 2.0 + 4.0 + first[1] + second[1]
    assert result.y1 == approx(total * FEMTO, rel=1e-12)
    y2 = -(50.0 * (total - 2.0) ** 2 + first[0] * first[1] ** 2 + second[0] * second[1] ** 2)
    assert result.y2 == approx(y2 * FEMTO ** 2, rel=1e-12)

    # y3 from the exact admittance at a low frequency
    omega = 1e-3 / (-result.y2 / result.y1)
    imaginary = admittance(tree, omega).imag
    assert result.y3 == approx((result.y1 * omega - imaginary) / omega ** 3, rel=1e-4)


def test_two_branch_sinks_follow_their_own_branch():
    one = reduce.moments(branches(SHORT, LONG))
    other = reduce.moments(branches(LONG, SHORT))
    assert one.m1[2] == approx(other.m1[3], rel=1e-12)
    assert one.m1[3] == approx(other.m1[2], rel=1e-12)
    assert one.m1[2] != approx(one.m1[3], rel=1e-3)
    assert (one.y1, one.y2, one.y3) == approx((other.y1, other.y2, other.y3),
                                                     rel=1e-12)


# ------------------------------------------------------------------------------
# Stage model
# ------------------------------------------------------------------------------

def test_stage_is_exact_for_a_lumped_rc():
    tree = make_tree([3.0, 10.0], [-1, 0], [0.0, 1000.0], {"snk0": 1})
    model = reduce.stage(tree, 200.0)
    b1 = (200.0 * 13.0 + 1000.0 * 10.0) * FEMTO
    b2 = 200.0 * 1000.0 * 3.0 * 10.0 * FEMTO ** 2
    assert model.slow + model.fast == approx(b1, rel=1e-12)
    assert model.slow * model.fast == approx(b2, rel=1e-9)
    assert model.slow > model.fast > 0
    assert model.zeros[1] == approx(0.0, abs=1e-9 * b1)
    assert model.zeros[0] == approx(1000.0 * 10.0 * FEMTO, rel=1e-9)


def test_single_pole_ramp_response_by_hand():
    tau, duration = 10e-12, 40e-12
    model = reduce.Stage(100.0, reduce.Pi(0.0, 0.0, 0.0), tau, 0.0, {0: 0.0})
    times = np.array([-1e-12, 0.0, 15e-12, duration, 70e-12])
    hand = [0.0, 0.0,
            (15e-12 - tau * (1 - math.exp(-1.5))) / duration,
            (duration - tau * (1 - math.exp(-4))) / duration,
            1 - tau * (math.exp(-7) * (math.exp(4) - 1)) / duration]
    assert model.ramp(0, times, duration) == approx(hand, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("zero", [0.0, 4e-12, -3e-12], ids=["no zero", "zero", "rhp zero"])
def test_two_pole_ramp_response_is_the_integral_of_the_step(zero):
    model = reduce.Stage(100.0, reduce.Pi(0.0, 0.0, 0.0), 20e-12, 5e-12, {1: zero})
    duration = 30e-12
    for time in (10e-12, 30e-12, 55e-12, 200e-12):
        integral, _ = quad(lambda u: float(model.step(1, np.array([u]))[0]),
                           time - duration, time, points=[0.0], epsabs=1e-22)
        assert float(model.ramp(1, np.array([time]), duration)[0]) == approx(
            integral / duration, rel=1e-7)


def test_crossing_lands_on_the_level():
    model = reduce.Stage(100.0, reduce.Pi(0.0, 0.0, 0.0), 20e-12, 5e-12, {1: -3e-12})
    for level in (0.2, 0.5, 0.8):
        at = model.crossing(1, 30e-12, level)
        assert float(model.ramp(1, np.array([at]), 30e-12)[0]) == approx(level,
                                                                                 abs=1e-9)


@pytest.mark.parametrize("level", [0.0, 1.0, -0.1])
def test_crossing_outside_the_swing_fails(level):
    model = reduce.Stage(100.0, reduce.Pi(0.0, 0.0, 0.0), 20e-12, 5e-12, {1: 0.0})
    with pytest.raises(ReductionError, match="not inside the swing"):
        model.crossing(1, 30e-12, level)


def test_stage_of_a_node_it_lacks_fails():
    model = reduce.stage(make_tree([3.0, 10.0], [-1, 0], [0.0, 1000.0], {"snk0": 1}), 200.0)
    with pytest.raises(ReductionError, match="holds no node 5"):
        model.ramp(5, np.array([1e-12]), 1e-12)


@pytest.mark.parametrize("source", [0.0, -10.0])
def test_stage_needs_a_positive_source(source):
    with pytest.raises(ReductionError, match="not positive"):
        reduce.stage(make_tree([3.0, 10.0], [-1, 0], [0.0, 1000.0], {"snk0": 1}), source)


# ------------------------------------------------------------------------------
# Near sink of a branch (design review case R2-3)
# ------------------------------------------------------------------------------

# The review's figure (-70 ps^2) was worked with the LEF values, which this
# fixture keeps; the primary set gives -36.5 ps^2, unstable all the same
@pytest.fixture(scope="module")
def branch(kit, cases, stack, layer_map):
    values = kit_module.wire_values(kit, "lef")
    geometry = layout.read(cases / "wires" / "branch_metal2_500um_2sinks.gds", stack,
                           layer_map)
    return extract.extract(geometry, stack, values)


def test_two_poles_fitted_to_a_near_sink_alone_are_unstable(branch):
    result = reduce.moments(branch, 500.0)
    near = branch.sinks["snk1"]
    b2 = (result.m1[near] ** 2 - result.m2[near]) * 1e24
    assert b2 == approx(-70.0, abs=1.0)


def test_stage_poles_stay_stable_at_the_near_sink(branch):
    model = reduce.stage(branch, 500.0)
    assert model.slow > model.fast > 0
    near = branch.sinks["snk1"]
    assert model.crossing(near, 10e-12, 0.5) > 0


# ------------------------------------------------------------------------------
# Bad trees
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("caps, resistances, message", [
    ([3.0, 10.0], [0.0, 0.0], "resistance 0.0 ohm into node 1 is not positive"),
    ([3.0, 10.0], [0.0, -5.0], "resistance -5.0 ohm into node 1 is not positive"),
    ([3.0, 0.0], [0.0, 100.0], "capacitance 0.0 fF at node 1 is not positive"),
    ([-1.0, 10.0], [0.0, 100.0], "capacitance -1.0 fF at node 0 is not positive"),
    ([3.0, float("nan")], [0.0, 100.0], "capacitance nan fF at node 1 is not positive"),
], ids=["zero r", "negative r", "zero c", "negative c", "nan c"])
def test_non_positive_element_fails(caps, resistances, message):
    with pytest.raises(ReductionError, match=message):
        reduce.moments(make_tree(caps, [-1, 0], resistances, {"snk0": 1}))


def test_node_the_driver_does_not_reach_fails():
    tree = make_tree([3.0, 10.0, 4.0], [-1, 2, 0], [0.0, 100.0, 100.0], {"snk0": 1})
    with pytest.raises(ReductionError, match="node 1 has parent 2; the driver does not reach"):
        reduce.moments(tree)


def test_sink_the_tree_does_not_reach_fails():
    tree = make_tree([3.0, 10.0], [-1, 0], [0.0, 100.0], {"snk0": 7})
    with pytest.raises(ReductionError, match="sink snk0 names node 7, outside the tree"):
        reduce.sink_node(tree, "snk0")
    with pytest.raises(ReductionError, match="does not reach sink 'snk3'"):
        reduce.sink_node(tree, "snk3")


def test_negative_source_fails():
    with pytest.raises(ReductionError, match="negative"):
        reduce.moments(make_tree([3.0, 10.0], [-1, 0], [0.0, 100.0], {"snk0": 1}), -1.0)


def test_moments_that_give_no_pi_fail():
    result = reduce.Moments(0.0, np.zeros(1), np.zeros(1), 1e-15, 1e-27, 1e-40)
    with pytest.raises(ReductionError, match="give no pi model"):
        reduce.pi_model(result)
