# ==============================================================================
# test_characterise.py  Arcs, grids, refinement and measured figures
# ==============================================================================

import dataclasses
import re
import string
from pathlib import Path

import numpy as np
import pytest

from tresk import characterise as ch
from tresk import kit as kitmod
from tresk import library as library_step
from tresk import liberty, ngspice, sta
from tresk.liberty import numbers

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib"


@pytest.fixture(scope="module")
def sg13g2():
    return kitmod.load_kit()


def setting_for(sg13g2, typical, folder):
    corner, thresholds = typical
    return ch.Setting(sg13g2, corner, thresholds, Path(folder), workers=2)


# ------------------------------------------------------------------------------
# Logic and arcs
# ------------------------------------------------------------------------------

def test_evaluate_nand3_truth_table():
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                expected = 0 if a and b and c else 1
                assert sta.evaluate("!(A&B&C)", dict(A=a, B=b, C=c)) == expected


def test_evaluate_precedence_and_operators():
    assert sta.evaluate("A|B&C", dict(A=0, B=1, C=0)) == 0
    assert sta.evaluate("A^B", dict(A=1, B=1)) == 0
    assert sta.evaluate("A*B+C", dict(A=1, B=1, C=0)) == 1
    assert sta.evaluate("!1", {}) == 0


@pytest.mark.parametrize("function", ["!(A&B", "A&&B", "A&Z", "A B", "A & # B", ""])
def test_evaluate_garbled_fails(function):
    with pytest.raises(sta.LogicError):
        sta.evaluate(function, dict(A=1, B=0))


def spec(name, function, inputs, output="Y"):
    return ch.CellSpec(name, output, function, (output, *inputs, "VDD", "VSS"), tuple(inputs))


def test_arcs_side_states_of_the_six_functions():
    nand3 = ch.arcs_of(spec("nand3", "!(A&B&C)", ["A", "B", "C"]))
    assert [(a.pin, a.state, a.sense) for a in nand3] == [
        ("A", (("B", 1), ("C", 1)), "negative_unate"),
        ("B", (("A", 1), ("C", 1)), "negative_unate"),
        ("C", (("A", 1), ("B", 1)), "negative_unate")]

    a21oi = ch.arcs_of(spec("a21oi", "!((A1&A2)|B1)", ["A1", "A2", "B1"]))
    assert [a.state for a in a21oi if a.pin == "B1"] == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert [a.state for a in a21oi if a.pin == "A1"] == [(("A2", 1), ("B1", 0))]

    xnor = ch.arcs_of(spec("xnor", "!(A^B)", ["A", "B"]))
    assert [(a.pin, a.state, a.sense) for a in xnor] == [
        ("A", (("B", 0),), "negative_unate"), ("A", (("B", 1),), "positive_unate"),
        ("B", (("A", 0),), "negative_unate"), ("B", (("A", 1),), "positive_unate")]

    mux = ch.arcs_of(spec("mux", "(A0&!S)|(A1&S)", ["A0", "A1", "S"], "X"))
    assert [a.state for a in mux if a.pin == "S"] == [(("A0", 0), ("A1", 1)),
                                                      (("A0", 1), ("A1", 0))]
    assert [a.state for a in mux if a.pin == "A0"] == [(("A1", 0), ("S", 0)),
                                                       (("A1", 1), ("S", 0))]


def test_arcs_of_constant_function_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.arcs_of(spec("tie", "A&!A", ["A"]))


def test_edges_follow_the_sense():
    negative = ch.ArcSpec("A", (), "negative_unate")
    positive = ch.ArcSpec("A", (), "positive_unate")
    assert negative.output_edge("rise") == "fall" and negative.input_edge("rise") == "fall"
    assert positive.output_edge("rise") == "rise" and positive.input_edge("fall") == "fall"
    assert ch.ArcSpec("B1", (("A1", 0), ("A2", 1)), "negative_unate").when == "!A1&A2"


def test_load_cells_reads_ports_from_the_netlist(sg13g2):
    cells = ch.load_cells(sg13g2, ["sg13g2_nand3_1"])
    assert cells["sg13g2_nand3_1"].inputs == ("A", "B", "C")
    with pytest.raises(ch.CharacterisationError):
        ch.load_cells(sg13g2, ["sg13g2_nokit_cell"])


def test_sdf_cond_and_when_of_a_state():
    arc = ch.ArcSpec("B1", (("A1", 1), ("A2", 0)), "negative_unate")
    assert arc.when == "A1&!A2"
    assert arc.sdf_cond == "(A1 == 1'b1 && A2 == 1'b0)"
    with pytest.raises(ch.CharacterisationError, match="no single output edge"):
        ch.ArcSpec("A", (), "non_unate").output_edge("rise")


def test_listed_states_of_every_cell_match_the_function(sg13g2):
    cells = ch.load_cells(sg13g2)
    assert len(cells) == 6
    counts = {name: len(ch.arcs_of(cell)) for name, cell in cells.items()}
    assert counts == {"sg13g2_inv_4": 1, "sg13g2_nand3_1": 3, "sg13g2_a21oi_1": 5,
                      "sg13g2_xnor2_1": 4, "sg13g2_mux2_1": 6, "sg13g2_buf_8": 1}


def with_states(cell, listed):
    return ch.CellSpec(cell.name, cell.output, cell.function, cell.ports, cell.inputs,
                       ch.read_states(cell, listed))


XNOR = spec("sg13g2_xnor2_1", "!(A^B)", ["A", "B"])


@pytest.mark.parametrize("listed, message", [
    ({"A": ["B=0", "B=1"], "C": ["A=0"]}, "name pin C, which the cell lacks"),
    ({"A": ["B=0", "Z=1"], "B": ["A=0", "A=1"]}, "names pin Z, which the cell lacks"),
    ({"A": ["B=0", "B=2"], "B": ["A=0", "A=1"]}, "cannot read side state"),
    ({"A": ["B=0", "A=1"], "B": ["A=0", "A=1"]}, "sets A twice or sets the pin"),
    ({"A": ["none", "B=1"], "B": ["A=0", "A=1"]}, "leaves B unset"),
    ({"A": [], "B": ["A=0", "A=1"]}, "lists no side state"),
])
def test_garbled_state_list_fails(listed, message):
    with pytest.raises(ch.CharacterisationError, match=message):
        with_states(XNOR, listed)


def test_state_list_must_equal_the_function_states():
    assert len(ch.arcs_of(with_states(XNOR, {"A": ["B=0", "B=1"], "B": ["A=0", "A=1"]}))) == 4
    # one state short, and one state under which the pin does not switch
    short = with_states(XNOR, {"A": ["B=0"], "B": ["A=0", "A=1"]})
    with pytest.raises(ch.CharacterisationError, match="switching but not listed"):
        ch.arcs_of(short)
    nand = spec("sg13g2_nand3_1", "!(A&B&C)", ["A", "B", "C"])
    dead = with_states(nand, {"A": ["B=1 C=1", "B=0 C=1"], "B": ["A=1 C=1"],
                              "C": ["A=1 B=1"]})
    with pytest.raises(ch.CharacterisationError, match="listed but not switching"):
        ch.arcs_of(dead)


# ------------------------------------------------------------------------------
# Grid arithmetic
# ------------------------------------------------------------------------------

def test_round_down_two_digits():
    assert ch.round_down(2.43) == pytest.approx(2.4)
    assert ch.round_down(0.3) == pytest.approx(0.3)
    assert ch.round_down(0.30999) == pytest.approx(0.3)
    assert ch.round_down(1.0999) == pytest.approx(1.0)
    assert ch.round_down(0.0123456) == pytest.approx(0.012)
    with pytest.raises(ch.CharacterisationError):
        ch.round_down(0.0)


def test_geometric_grid_ends_and_bad_input():
    grid = ch.geometric(0.005, 2.5, 8)
    assert grid[0] == pytest.approx(0.005) and grid[-1] == pytest.approx(2.5)
    assert np.allclose(np.diff(np.log(grid)), np.log(500) / 7)
    for args in ((0.005, 2.5, 1), (0.0, 2.5, 8), (2.5, 0.005, 8)):
        with pytest.raises(ch.CharacterisationError):
            ch.geometric(*args)


def test_capacitance_limit_takes_the_least_in_both_orders():
    small = ch.Limit(0.31, 1.0, 1.0)
    large = ch.Limit(2.43, 1.0, 1.0)
    assert ch.capacitance_limit([small, large]) == pytest.approx(0.31)
    assert ch.capacitance_limit([large, small]) == pytest.approx(0.31)
    with pytest.raises(ch.CharacterisationError):
        ch.capacitance_limit([])


def test_settle_time_takes_the_greatest_in_both_orders():
    quick = ch.Limit(0.3, 0.5, 0.2)
    slow = ch.Limit(0.3, 2.0, 1.0)
    assert ch.settle_time([quick, slow]) == pytest.approx(8.0)
    assert ch.settle_time([slow, quick]) == pytest.approx(8.0)
    # a negative delay adds nothing
    assert ch.settle_time([ch.Limit(0.3, -0.1, 1.0)]) == pytest.approx(6.0)
    with pytest.raises(ch.CharacterisationError):
        ch.settle_time([])


# ------------------------------------------------------------------------------
# Interpolation and the between-point bound
# ------------------------------------------------------------------------------

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 5.0, 8.0],
         [7.0, 11.0, 16.0]]


def test_bilinear_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert ch.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i][j])


def test_bilinear_off_grid_in_the_last_interval():
    # slew 0.7 lies 2/3 along 0.1..1.0 and load 0.04 lies 1/3 along 0.01..0.1,
    # so the rows give 6 and 12 2/3, and the value is 6 + 2/3 x 6 2/3 = 94/9
    assert ch.bilinear(SLEWS, LOADS, TABLE, 0.7, 0.04) == pytest.approx(94 / 9)


def test_bilinear_off_grid_in_the_first_interval_each_axis():
    # slew axis only
    assert ch.bilinear(SLEWS, LOADS, TABLE, 0.055, 0.001) == pytest.approx(2.0)
    # load axis only
    assert ch.bilinear(SLEWS, LOADS, TABLE, 0.01, 0.0055) == pytest.approx(1.5)


def test_bilinear_bad_tables_fail():
    with pytest.raises(ch.CharacterisationError):
        ch.bilinear(SLEWS, LOADS, [row[:2] for row in TABLE], 0.1, 0.01)
    with pytest.raises(ch.CharacterisationError):
        ch.bilinear([0.01, 0.1, 0.1], LOADS, TABLE, 0.1, 0.01)


def test_between_error_at_the_bound():
    # 2.5% of 100 ps is 2.5 ps, above the 1 ps floor
    assert ch.between_error(0.100, 0.10249, 2.5, 0.001) < 1
    assert ch.between_error(0.100, 0.10251, 2.5, 0.001) > 1
    assert ch.between_error(0.100, 0.09751, 2.5, 0.001) < 1
    assert ch.between_error(0.100, 0.09749, 2.5, 0.001) > 1
    # 2.5% of 10 ps is 0.25 ps, so the 1 ps floor rules
    assert ch.between_error(0.010, 0.01099, 2.5, 0.001) < 1
    assert ch.between_error(0.010, 0.01101, 2.5, 0.001) > 1


def committed_table(kind):
    top = liberty.read(COMMITTED)
    timing, = [t for pin in top.find("cell", "sg13g2_inv_4")[0].find("pin")
               for t in pin.find("timing")]
    table = timing.find(kind)[0]
    return (numbers(table.attribute("index_1"), kind), numbers(table.attribute("index_2"), kind),
            np.reshape(numbers(table.attribute("values"), kind), (-1, len(numbers(
                table.attribute("index_2"), kind)))))


def test_library_value_on_and_off_the_grid_of_a_committed_table():
    slews, loads, values = committed_table("cell_fall")
    assert ch.library_value(COMMITTED, "sg13g2_inv_4", "A", "cell_fall",
                            slews[2], loads[3]) == pytest.approx(values[2, 3], rel=1e-12)
    # a third of the way into the last slew interval, a quarter into the last load one
    slew = slews[-2] + (slews[-1] - slews[-2]) / 3
    load = loads[-2] + (loads[-1] - loads[-2]) / 4
    a, b, c, d = values[-2, -2], values[-2, -1], values[-1, -2], values[-1, -1]
    assert len({a, b, c, d}) == 4
    hand = (2 / 3) * (0.75 * a + 0.25 * b) + (1 / 3) * (0.75 * c + 0.25 * d)
    assert ch.library_value(COMMITTED, "sg13g2_inv_4", "A", "cell_fall",
                            slew, load) == pytest.approx(hand, rel=1e-12)
    # and the same in the first interval of each axis
    slew = slews[0] + (slews[1] - slews[0]) / 3
    load = loads[0] + (loads[1] - loads[0]) / 4
    a, b, c, d = values[0, 0], values[0, 1], values[1, 0], values[1, 1]
    hand = (2 / 3) * (0.75 * a + 0.25 * b) + (1 / 3) * (0.75 * c + 0.25 * d)
    assert ch.library_value(COMMITTED, "sg13g2_inv_4", "A", "cell_fall",
                            slew, load) == pytest.approx(hand, rel=1e-12)


def test_library_value_fails_out_of_range_or_on_a_missing_or_garbled_table(tmp_path):
    slews, loads, _ = committed_table("cell_rise")
    with pytest.raises(ch.CharacterisationError, match="outside the table"):
        ch.library_value(COMMITTED, "sg13g2_inv_4", "A", "cell_rise", slews[-1] * 1.01, loads[0])
    with pytest.raises(ch.CharacterisationError, match="outside the table"):
        ch.library_value(COMMITTED, "sg13g2_inv_4", "A", "cell_rise", slews[0], loads[0] * 0.99)
    with pytest.raises(ch.CharacterisationError, match="0 cells named sg13g2_inv_1"):
        ch.library_value(COMMITTED, "sg13g2_inv_1", "A", "cell_rise", slews[0], loads[0])
    with pytest.raises(ch.CharacterisationError, match="0 cell_rise tables from B"):
        ch.library_value(COMMITTED, "sg13g2_inv_4", "B", "cell_rise", slews[0], loads[0])
    text = COMMITTED.read_text()
    start = text.index("cell (sg13g2_inv_4)")
    start = text.index("values (", text.index("cell_rise", start))
    garbled = tmp_path / "short.lib"
    garbled.write_text(text[:start] + 'values ("0.1", ' + text[start + len("values ("):])
    with pytest.raises(ch.CharacterisationError, match="values for"):
        ch.library_value(garbled, "sg13g2_inv_4", "A", "cell_rise", slews[0], loads[0])


def flat_tables(*arcs):
    """2 x 2 tables of each (arc, base): delay base, transition 10 x base."""
    found = []
    for arc, base in arcs:
        tables = ch.ArcTables(arc)
        for edge in ("rise", "fall"):
            tables.delay[edge] = np.full((2, 2), base)
            tables.transition[edge] = np.full((2, 2), 10 * base)
        found.append(tables)
    return found


def test_slowest_state_in_both_orders():
    early, late = flat_tables(
        (ch.ArcSpec("B1", (("A1", 0), ("A2", 0)), "negative_unate"), 1.0),
        (ch.ArcSpec("B1", (("A1", 1), ("A2", 0)), "negative_unate"), 2.0))
    late.delay["rise"][0, 0] = 0.5
    late.transition["rise"][0, 0] = 5.0
    for order in ([early, late], [late, early]):
        merged = ch.slowest(order, "B1")
        assert merged.delay["rise"].tolist() == [[1.0, 2.0], [2.0, 2.0]]
        assert merged.transition["rise"].tolist() == [[10.0, 20.0], [20.0, 20.0]]
        assert merged.delay["fall"].tolist() == [[2.0, 2.0], [2.0, 2.0]]
    with pytest.raises(ch.CharacterisationError):
        ch.slowest([early], "A1")


def test_slowest_state_of_both_senses_is_non_unate_in_both_orders():
    low, high = flat_tables((ch.ArcSpec("A", (("B", 0),), "negative_unate"), 1.0),
                            (ch.ArcSpec("A", (("B", 1),), "positive_unate"), 3.0))
    low.delay["fall"][1, 1] = 4.0
    low.transition["fall"][1, 1] = 7.0
    for order in ([low, high], [high, low]):
        merged = ch.slowest(order, "A")
        assert merged.arc.sense == "non_unate" and merged.arc.when == ""
        assert merged.delay["fall"].tolist() == [[3.0, 3.0], [3.0, 4.0]]
        assert merged.transition["fall"].tolist() == [[30.0, 30.0], [30.0, 7.0]]
        assert merged.delay["rise"].tolist() == [[3.0, 3.0], [3.0, 3.0]]


# ------------------------------------------------------------------------------
# Refinement on a model cell
# ------------------------------------------------------------------------------

class ModelCell:
    """Stands in for ngspice: delay and transition from closed forms."""

    def __init__(self, delay, transition, fail_pin=None):
        self.delay = delay
        self.transition = transition
        self.fail_pin = fail_pin
        self.calls = 0
        self.points = {}

    def __call__(self, setting, cell, arc, edge, slew, loads, stop_ns, label, step_ps=None):
        self.calls += 1
        if arc.pin == self.fail_pin:
            raise ngspice.SimulationError(f"model run {label} failed")
        points = [ch.Point(self.delay(slew, load), self.transition(slew, load), 0.002,
                           0.6 * self.transition(slew, load), 0.01 + 1.44 * load,
                           (0.05, 0.05 + self.delay(slew, load), stop_ns)) for load in loads]
        self.points.update({(arc, edge, slew, load): point
                            for load, point in zip(loads, points)})
        return points

    @staticmethod
    def leakage(setting, cell):
        # large and unequal, so that a swapped state shows in the energy; each
        # high input adds more, which the supply energy must never lose
        return {state: ch.Leakage(1e5 * (1 + 2 * index),
                                  tuple((pin, 7e5) for pin, level in state if level))
                for index, state in enumerate(ch.input_states(cell))}


def use_model(monkeypatch, model):
    monkeypatch.setattr(ch, "simulate", model)
    monkeypatch.setattr(ch, "leakage", model.leakage)


GRID = dict(slew_min=0.005, slew_max=2.5, load_min=0.0005, slews=8, loads=8,
            between_pct=2.5, between_ps=1.0, rounds=4)


def model_setting(sg13g2, typical, tmp_path):
    return setting_for(sg13g2, typical, tmp_path)


def test_linear_cell_keeps_the_starting_grid(sg13g2, typical, tmp_path, monkeypatch):
    model = ModelCell(lambda s, c: 0.01 + 0.3 * s + 2.0 * c, lambda s, c: 0.005 + 3.0 * c)
    use_model(monkeypatch, model)
    cell = spec("sg13g2_inv_4", "!A", ["A"])
    result = ch.characterise_cell(model_setting(sg13g2, typical, tmp_path), cell, GRID)
    assert (len(result.slews), len(result.loads)) == (8, 8)
    # transition reaches 2.5 ns at (2.5 - 0.005) / 3 pF, rounded down
    assert result.max_capacitance == pytest.approx(0.83)
    assert result.worst_between < 1e-6


def test_internal_energy_takes_each_edge_its_own_states(sg13g2, typical, tmp_path,
                                                         monkeypatch):
    model = ModelCell(lambda s, c: 0.01 + 0.3 * s + 2.0 * c, lambda s, c: 0.005 + 3.0 * c)
    use_model(monkeypatch, model)
    cell = spec("sg13g2_inv_4", "!A", ["A"])
    result = ch.characterise_cell(model_setting(sg13g2, typical, tmp_path), cell, GRID)
    tables, = result.arcs
    assert result.leakage == {(("A", 0),): ch.Leakage(1e5, ()),
                              (("A", 1),): ch.Leakage(3e5, (("A", 7e5),))}
    slew, load = result.slews[2], result.loads[3]
    vdd = typical[0].vdd
    # a rising input leaves A=0 for A=1, and only a rising output pays the load's CV2
    for in_edge, out_edge, before, after, stored in (
            ("rise", "fall", 1e5, 3e5, 0.0), ("fall", "rise", 3e5, 1e5, load * vdd * vdd)):
        point = model.points[tables.arc, in_edge, slew, load]
        begin, middle, end = point.window
        expected = (point.energy - (before * (middle - begin) + after * (end - middle)) * 1e-9
                    - stored)
        value = tables.power[out_edge][2, 3]
        assert value == pytest.approx(expected, rel=1e-12, abs=0), out_edge
        swapped = point.energy - (after * (middle - begin) + before * (end - middle)) * 1e-9
        assert abs(value + stored - swapped) > 1e-6, out_edge


def test_curved_cell_gains_slews_and_loads(sg13g2, typical, tmp_path, monkeypatch):
    # saturating terms bend hardest near 50 ps and 5 fF
    model = ModelCell(lambda s, c: 0.05 + 0.3 * s / (s + 0.05) + 0.3 * c / (c + 0.005),
                      lambda s, c: 0.005 + 3.0 * c)
    use_model(monkeypatch, model)
    cell = spec("sg13g2_inv_4", "!A", ["A"])
    result = ch.characterise_cell(model_setting(sg13g2, typical, tmp_path), cell, GRID)
    assert len(result.slews) > 8 and len(result.loads) > 8
    assert result.worst_between <= 1
    tables = result.arcs[0]
    for i, slew in enumerate(result.slews[:-1]):
        middle = (slew + result.slews[i + 1]) / 2
        load = (result.loads[-2] + result.loads[-1]) / 2
        estimate = ch.bilinear(result.slews, result.loads, tables.delay["fall"], middle, load)
        exact = model.delay(middle, load)
        assert ch.between_error(exact, estimate, 2.5, 0.001) <= 1


def test_grid_that_never_converges_fails(sg13g2, typical, tmp_path, monkeypatch):
    step = lambda s, c: 0.01 + (0.5 if s > 0.3 else 0.0) + 2.0 * c
    model = ModelCell(step, lambda s, c: 0.005 + 3.0 * c)
    use_model(monkeypatch, model)
    cell = spec("sg13g2_inv_4", "!A", ["A"])
    with pytest.raises(ch.CharacterisationError, match="still misses"):
        ch.characterise_cell(model_setting(sg13g2, typical, tmp_path), cell,
                             dict(GRID, rounds=2))


def test_load_limit_secant_and_its_run_count(sg13g2, typical, tmp_path, monkeypatch):
    setting = model_setting(sg13g2, typical, tmp_path)
    cell = spec("sg13g2_inv_4", "!A", ["A"])
    arc = ch.arcs_of(cell)[0]

    # a straight line is solved by the first secant step, after the two probes
    model = ModelCell(lambda s, c: 0.1, lambda s, c: 0.005 + 3.0 * c)
    monkeypatch.setattr(ch, "simulate", model)
    limit = ch.load_limit(setting, cell, arc, "rise", 2.5, 2.5)
    assert limit.load == pytest.approx(2.495 / 3.0) and model.calls == 2
    assert limit.runs == model.calls

    # a curve needs more steps, and one step too few fails
    curve = lambda s, c: 0.005 + 3.0 * c + 4.0 * c * c
    monkeypatch.setattr(ch, "simulate", ModelCell(lambda s, c: 0.1, curve))
    limit = ch.load_limit(setting, cell, arc, "rise", 2.5, 2.5)
    assert curve(2.5, limit.load) == pytest.approx(2.5, rel=0.005)
    needed = ch.simulate.calls - 1
    assert limit.runs == ch.simulate.calls
    monkeypatch.setattr(ch, "simulate", ModelCell(lambda s, c: 0.1, curve))
    with pytest.raises(ch.CharacterisationError, match="not found"):
        ch.load_limit(setting, cell, arc, "rise", 2.5, 2.5, tries=needed - 1)

    # a transition that does not grow with load has no limit
    monkeypatch.setattr(ch, "simulate", ModelCell(lambda s, c: 0.1, lambda s, c: 0.2))
    with pytest.raises(ch.CharacterisationError, match="does not change"):
        ch.load_limit(setting, cell, arc, "rise", 2.5, 2.5)


# stop of the limit run, by hand: base 0.05 + 0.5 ramp, full 0.6 * 0.305 / 0.8 = 0.22875,
# probe delay held to zero when negative and scale held to 1 below the second probe
@pytest.mark.parametrize("delay, target, stop", [
    (0.3, 2.5, 0.55 + 0.3 * 2.495 / 0.3 + 6 * 0.22875 * 2.495 / 0.3 + 1.0),
    (-0.05, 0.2, 0.55 + 6 * 0.22875 + 1.0)])
def test_load_limit_stop_time_by_hand(sg13g2, typical, tmp_path, monkeypatch,
                                      delay, target, stop):
    corner, thresholds = typical
    thresholds = dataclasses.replace(thresholds, lower_rise=0.1, upper_rise=0.9,
                                     lower_fall=0.2, upper_fall=0.8, derate=1.0)
    setting = ch.Setting(sg13g2, corner, thresholds, tmp_path, workers=2)
    cell = spec("sg13g2_inv_4", "!A", ["A"])
    arc = ch.arcs_of(cell)[0]
    model = ModelCell(lambda s, c: delay, lambda s, c: 0.005 + 3.0 * c)
    monkeypatch.setattr(ch, "simulate", model)

    limit = ch.load_limit(setting, cell, arc, "rise", 0.3, target)
    assert model.calls == 2
    assert model.points[arc, "fall", 0.3, 0.1].window[2] == pytest.approx(0.55 + 20.0)
    assert model.points[arc, "fall", 0.3, limit.load].window[2] == pytest.approx(stop,
                                                                                  rel=1e-9)


def test_failed_run_leaves_the_cell_out(sg13g2, tmp_path, monkeypatch, capsys):
    from tresk import cli
    model = ModelCell(lambda s, c: 0.01 + 0.3 * s + 2.0 * c, lambda s, c: 0.005 + 3.0 * c,
                      fail_pin="B")
    use_model(monkeypatch, model)

    # with inv_4 as the fit set's only driver, inv_4 keeps its place
    fit = tmp_path / "receivers.toml"
    fit.write_text((CASES / "receivers_small.toml").read_text())
    found = library_step.characterise_corner(sg13g2, "tt_25C_1p20V", ["sg13g2_inv_4", "sg13g2_nand3_1"],
                                   tmp_path / "small", tmp_path / "runs", 2, fit=fit)
    assert [name for name, _ in found.failed] == ["sg13g2_nand3_1"]
    top = liberty.parse(found.target.read_text())
    assert [cell.args[0] for cell in top.find("cell")] == ["sg13g2_inv_4"]

    # nand3_1 drives inv_4 A in the whole fit set, so inv_4 has no pin fit either
    status = cli.main(["characterise", "--corner", "tt_25C_1p20V", "--cells", "sg13g2_inv_4",
                       "sg13g2_nand3_1", "--out", str(tmp_path / "lib"), "--runs",
                       str(tmp_path / "runs"), "--jobs", "2"])
    assert status == 1
    assert not (tmp_path / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib").exists()
    printed = capsys.readouterr().out
    assert re.search(r"sg13g2_inv_4\s+left out: no tables of the fit set's driver "
                     r"sg13g2_nand3_1", printed)
    assert re.search(r"sg13g2_nand3_1\s+left out: .*model run .* failed", printed)


def test_driver_tables_from_a_missing_or_garbled_library_leave_the_cells_out(
        sg13g2, tmp_path, monkeypatch):
    model = ModelCell(lambda s, c: 0.01 + 0.3 * s + 2.0 * c, lambda s, c: 0.005 + 3.0 * c)
    use_model(monkeypatch, model)
    # nand3_1 drives the fit set but is not characterised, so its tables are read
    fit = tmp_path / "receivers.toml"
    fit.write_text((CASES / "receivers_small.toml").read_text().replace(
        '["sg13g2_inv_4"]', '["sg13g2_nand3_1"]'))
    library = (ROOT / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib").read_text()
    for name, text in (("missing", None),
                       ("garbled", library.replace("cell (sg13g2_nand3_1)", "cell (x)"))):
        folder = tmp_path / name
        folder.mkdir()
        if text is not None:
            (folder / "tresk_sg13g2_tt_25C_1p20V.lib").write_text(text)
        found = library_step.characterise_corner(sg13g2, "tt_25C_1p20V", ["sg13g2_inv_4"],
                                       folder / "lib", tmp_path / "runs", 1, fit=fit,
                                       tables_from=folder)
        assert found.target is None, name
        (cell, reason), = found.failed
        assert cell == "sg13g2_inv_4" and "driver tables of sg13g2_nand3_1" in reason, name


# ------------------------------------------------------------------------------
# Figures against a second simulation
# ------------------------------------------------------------------------------

def fill(template, **values):
    return string.Template((CASES / template).read_text()).substitute(values)


def cell_nodes(sg13g2, cell, pin, state):
    fixed = {"VDD": "vdd", "VSS": "vss", pin: "in", "Y": "out", "X": "out"}
    nodes = []
    for port in kitmod.subckt_ports(sg13g2.path("cell_netlist"), cell):
        if port in fixed:
            nodes.append(fixed[port])
        else:
            nodes.append("vdd" if state[port] else "vss")
    return " ".join(nodes)


def ac_capacitance(sg13g2, typical, folder, cell, pin, state):
    corner, _ = typical
    increment = 0.01
    deck = fill("input_cap_ac.sp", cell=cell, pin=pin, models=sg13g2.path("models"),
                section=sg13g2.section(corner.process), netlist=sg13g2.path("cell_netlist"),
                temp=corner.temp, vdd=corner.vdd, load="10f", increment=increment,
                nodes=cell_nodes(sg13g2, cell, pin, state))
    run = ngspice.run(sg13g2, deck, folder, raw_name=None)
    written = run.folder / "points.txt"
    assert written.is_file(), f"{run.log}: no points written"
    points = []
    for line in written.read_text().splitlines():
        match = re.fullmatch(r"point (\S+) (\S+)", line.strip())
        assert match, f"{written}: cannot read {line!r}"
        points.append([float(match.group(1)), float(match.group(2))])
    points = np.array(points)
    assert len(points) == round(corner.vdd / increment) + 1
    # the source current of a capacitor lags, so its imaginary part is negative
    return -np.trapezoid(points[:, 1], points[:, 0]) / corner.vdd * 1e15


@pytest.mark.parametrize("cell, pin, state", [
    ("sg13g2_inv_4", "A", {}),
    ("sg13g2_nand3_1", "B", {"A": 1, "C": 1}),
])
def test_pin_capacitance_against_ac_runs(sg13g2, typical, tmp_path, cell, pin, state):
    # charge over swing at one point; the library holds the receiver value instead
    ac_ff = ac_capacitance(sg13g2, typical, tmp_path / "ac", cell, pin, state)
    setting = setting_for(sg13g2, typical, tmp_path)
    measured = ch.load_cells(sg13g2, [cell])[cell]
    arc, = [a for a in ch.arcs_of(measured) if a.pin == pin and dict(a.state) == state]
    for edge in ("rise", "fall"):
        found, = ch.simulate(setting, measured, arc, edge, 0.1, [0.01], 10.0, f"point_{edge}")
        assert found.capacitance * 1e3 == pytest.approx(ac_ff, rel=0.03), edge


@pytest.mark.parametrize("state", [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}])
def test_state_pin_capacitance_against_ac_runs(sg13g2, typical, tmp_path, state):
    """mux2_1 S differs by state, so each state's own point is compared."""
    ac_ff = ac_capacitance(sg13g2, typical, tmp_path / "ac", "sg13g2_mux2_1", "S", state)
    setting = setting_for(sg13g2, typical, tmp_path)
    cell = ch.load_cells(sg13g2, ["sg13g2_mux2_1"])["sg13g2_mux2_1"]
    arc, = [a for a in ch.arcs_of(cell) if a.pin == "S" and dict(a.state) == state]
    for edge in ("rise", "fall"):
        found, = ch.simulate(setting, cell, arc, edge, 0.1, [0.01], 10.0, f"point_{edge}")
        assert found.capacitance * 1e3 == pytest.approx(ac_ff, rel=0.03), edge


def test_pin_capacitance_at_the_fast_corner_against_ac(sg13g2, tmp_path):
    """sg13g2_a21oi_1 A1 draws the most gate current at ff_m40C_1p32V; a 10 ns
    run holds the pin at each level for most of its length."""
    corner = kitmod.corners()["ff_m40C_1p32V"]
    fast = (corner, liberty.thresholds(sg13g2, corner))
    state = {"A2": 1, "B1": 0}
    ac_ff = ac_capacitance(sg13g2, fast, tmp_path / "ac", "sg13g2_a21oi_1", "A1", state)
    setting = ch.Setting(sg13g2, corner, fast[1], tmp_path, workers=1)
    cell = ch.load_cells(sg13g2, ["sg13g2_a21oi_1"])["sg13g2_a21oi_1"]
    arc, = [a for a in ch.arcs_of(cell) if a.pin == "A1"]
    statics = {}
    for edge in ("rise", "fall"):
        deck = ch.arc_deck(setting, cell, arc, edge, 0.1, [0.01], 10.0)
        run = ngspice.run(sg13g2, deck, tmp_path / edge)
        raw = ngspice.read_raw(run.raw)
        after = ch.read_statics(run.log.read_text(), 1)[0]
        statics[edge] = (float(raw["i(vin0)"][0]), after)
        found, = ch.measure(raw, setting, arc, edge, 1, 10.0, {0: after})
        assert found.capacitance * 1e3 == pytest.approx(ac_ff, rel=0.03), edge
    # the operating point after one edge is the state at the start of the other
    assert statics["rise"][1] == pytest.approx(statics["fall"][0], rel=1e-3)
    assert statics["fall"][1] == pytest.approx(statics["rise"][0], rel=1e-3)
    # a high input draws tens of pA here
    assert 10e-12 < -statics["rise"][1] < 1e-9


def test_read_statics_by_hand():
    text = "vin0#branch = -2.000000e-11\n vin1#branch = 3.5e-11\nvdd0#branch = 1\n"
    assert ch.read_statics(text, 2) == {0: -2e-11, 1: 3.5e-11}


@pytest.mark.parametrize("text, message", [
    ("vin0#branch = -2e-11\n", "no static current printed for vin1"),
    ("vin0#branch = -2e-11\nvin1#branch = 3e-1x\n", "not a number"),
    ("vin0#branch = nan\nvin1#branch = 3e-11\n", "nan"),
    ("", "vin0, vin1"),
])
def test_read_statics_missing_or_garbled_fails(text, message):
    from tresk import waveform
    with pytest.raises(waveform.WaveformError, match=message):
        ch.read_statics(text, 2)


def inv4_run(sg13g2, typical, folder):
    """One rising run of sg13g2_inv_4 at 50 ps into 1 fF that stops at 1 ns."""
    setting = setting_for(sg13g2, typical, folder)
    cell = ch.load_cells(sg13g2, ["sg13g2_inv_4"])["sg13g2_inv_4"]
    arc, = ch.arcs_of(cell)
    run = ngspice.run(sg13g2, ch.arc_deck(setting, cell, arc, "rise", 0.05, [0.001], 1.0),
                      folder / "run")
    return setting, arc, run


def test_measure_without_a_static_current_fails(sg13g2, typical, tmp_path):
    setting, arc, run = inv4_run(sg13g2, typical, tmp_path)
    from tresk import waveform
    with pytest.raises(waveform.WaveformError, match="no static current of vin0"):
        ch.measure(ngspice.read_raw(run.raw), setting, arc, "rise", 1, 1.0, {})


def test_measure_fails_on_a_run_that_ends_away_from_its_stop(sg13g2, typical, tmp_path):
    # the run stops at 1 ns; the bound is 0.1% of the stop time that measure is given
    setting, arc, run = inv4_run(sg13g2, typical, tmp_path)
    raw = ngspice.read_raw(run.raw)
    statics = ch.read_statics(run.log.read_text(errors="replace"), 1)
    assert raw.time[-1] == pytest.approx(1e-9, rel=1e-9)
    from tresk import waveform
    for stop in (1.0009, 0.9991):
        ch.measure(raw, setting, arc, "rise", 1, stop, statics)
    # 1.0011: ngspice stopped early; 0.9989: it ran past the stop
    for stop in (1.0011, 0.9989):
        with pytest.raises(waveform.WaveformError, match="run ends at 1e-09 s"):
            ch.measure(raw, setting, arc, "rise", 1, stop, statics)


def capacitance_cell(order):
    """Two-state pin A of an xnor with capacitances that spread over the grid."""
    cell = ch.CellSpec("xnor", "Y", "!(A^B)", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"))
    arcs = [ch.ArcSpec("A", (("B", 0),), "negative_unate"),
            ch.ArcSpec("A", (("B", 1),), "positive_unate"),
            ch.ArcSpec("B", (("A", 0),), "negative_unate")]
    tables = flat_tables(*((arc, 1.0) for arc in arcs))
    rise = ([[1.0, 2.0], [2.0, 3.0]], [[3.0, 4.0], [4.0, 15.0]], [[7.0, 7.0], [7.0, 7.0]])
    fall = ([[2.0, 2.0], [2.0, 2.0]], [[6.0, 2.0], [2.0, 2.0]], [[7.0, 7.0], [7.0, 7.0]])
    for table, up, down in zip(tables, rise, fall):
        values = np.array(up), np.array(down)
        if order < 0:
            values = tuple(v[::-1, ::-1] for v in values)
        table.capacitance = {"rise": values[0], "fall": values[1]}
        table.power = {"rise": np.ones((2, 2)), "fall": np.ones((2, 2))}
    leakage = {state: ch.Leakage(1.0, ()) for state in ch.input_states(cell)}
    if order < 0:
        tables = [tables[1], tables[0], tables[2]]
    return ch.CellTables(cell, [0.01, 0.1], [0.001, 0.01], 0.01, 0.5, tables, 0,
                         leakage=leakage)


@pytest.mark.parametrize("order", [1, -1])
def test_charge_over_swing_is_the_mean_and_its_range_the_extremes(order):
    # A rise: 1 2 2 3 3 4 4 15, mean 4.25; A fall: 2 2 2 2 6 2 2 2, mean 2.5
    values = library_step.charge_values(capacitance_cell(order))
    assert values["A"]["rise"] == pytest.approx((4.25, 1.0, 15.0), rel=1e-12)
    assert values["A"]["fall"] == pytest.approx((2.5, 2.0, 6.0), rel=1e-12)
    # B's one arc is flat at 7 and takes nothing from A's arcs
    assert values["B"]["rise"] == (7.0, 7.0, 7.0)


def test_library_pins_carry_the_fitted_values_and_no_range():
    fitted = {"A": {"rise": 4.0, "fall": 2.0}, "B": {"rise": 7.0, "fall": 6.0}}
    cell = library_step.library_cell(capacitance_cell(1), 1.0, fitted)
    pin = next(p for p in cell.pins if p.name == "A")
    assert (pin.rise_capacitance, pin.fall_capacitance, pin.capacitance) == (4.0, 2.0, 3.0)
    assert not hasattr(pin, "rise_capacitance_range")
    # a pin without both edges fails
    one_edge = {**fitted, "B": {"rise": 7.0}}
    with pytest.raises(library_step.LibraryError, match="xnor/B: no pin capacitance"):
        library_step.library_cell(capacitance_cell(1), 1.0, one_edge)


@pytest.mark.parametrize("cell, pin, state", [
    ("sg13g2_inv_4", "A", {}),
    ("sg13g2_nand3_1", "A", {"B": 1, "C": 1}),
    ("sg13g2_nand3_1", "B", {"A": 1, "C": 1}),
    ("sg13g2_nand3_1", "C", {"A": 1, "B": 1}),
])
def test_max_capacitance_by_ngspice_measure(sg13g2, typical, tmp_path, cell, pin, state):
    corner, thresholds = typical
    top = liberty.read(COMMITTED)
    group = top.find("cell", cell)[0]
    output = next(p for p in group.find("pin") if p.attribute("direction") == "output")
    load = float(output.attribute("max_capacitance"))
    slew = float(group.find("pin", pin)[0].attribute("max_transition"))
    worst = 0.0
    for out_edge in ("rise", "fall"):
        in_edge = "fall" if out_edge == "rise" else "rise"
        ramp = thresholds.ramp(slew, in_edge)
        lower, upper = thresholds.slew_levels(out_edge)
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        deck = fill("transition_meas.sp", cell=cell, pin=pin, models=sg13g2.path("models"),
                    section=sg13g2.section(corner.process),
                    netlist=sg13g2.path("cell_netlist"), temp=corner.temp, vdd=corner.vdd,
                    nodes=cell_nodes(sg13g2, cell, pin, state), load=f"{load}p",
                    low=0 if in_edge == "rise" else corner.vdd,
                    high=corner.vdd if in_edge == "rise" else 0,
                    start="0.1n", end=f"{0.1 + ramp}n", stop=f"{0.1 + ramp + 30}n",
                    first=first * corner.vdd, second=second * corner.vdd,
                    sense=out_edge)
        run = ngspice.run(sg13g2, deck, tmp_path / out_edge, raw_name=None)
        match = re.search(r"^transition\s+(\S+)", run.log.read_text(), re.M)
        assert match, f"{run.log}: no transition printed"
        transition = thresholds.liberty_slew(float(match.group(1))) * 1e9
        worst = max(worst, transition)
    # the rule: the slower edge at the slowest slew reaches max_transition,
    # and two-digit rounding of the load keeps it within 15% below
    assert 0.85 * slew <= worst <= slew * 1.005


def test_default_step_against_a_fine_step(sg13g2, typical, tmp_path):
    setting = setting_for(sg13g2, typical, tmp_path)
    cells = ch.load_cells(sg13g2, ["sg13g2_inv_4"])
    cell = cells["sg13g2_inv_4"]
    arc = ch.arcs_of(cell)[0]
    loads = [0.0005, 0.05]
    coarse = ch.simulate(setting, cell, arc, "rise", 0.005, loads, 2.0, "coarse")
    fine_setting = ch.Setting(setting.kit, setting.corner, setting.thresholds, tmp_path,
                              step_ps=0.1, options="reltol=1e-5 trtol=1")
    fine = ch.simulate(fine_setting, cell, arc, "rise", 0.005, loads, 2.0, "fine")
    for a, b in zip(coarse, fine):
        assert abs(a.delay - b.delay) <= max(0.005 * b.delay, 0.0002)
        assert abs(a.transition - b.transition) <= max(0.005 * b.transition, 0.0002)
        assert a.capacitance == pytest.approx(b.capacitance, rel=0.002)


def test_spread_prints_the_interpolated_values(capsys):
    from tresk import cli
    assert cli.main(["spread", str(COMMITTED), "--slew", "0.1", "--load", "0.01"]) == 0
    row = capsys.readouterr().out.splitlines()[-1].split()
    assert row[0] == "tresk_sg13g2_tt_25C_1p20V"
    expected = ch.library_value(COMMITTED, "sg13g2_inv_4", "A", "cell_fall", 0.1, 0.01)
    assert float(row[2]) == pytest.approx(expected * 1e3, abs=0.005)
    assert cli.main(["spread", str(COMMITTED), "--cell", "sg13g2_inv_1"]) == 2


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("failing", [None, "ss_125C_1p08V"])
def test_corners_run_in_table_order_and_fail_with_any_corner(kit, monkeypatch, failing):
    seen, done = [], []

    def made_up(kit, name, cells, out, runs, workers):
        seen.append(name)
        failed = [("sg13g2_inv_4", "run failed")] if name == failing else []
        return library_step.CornerResult(kitmod.corners()[name], None, True, Path(f"{name}.lib"), [],
                               failed, 3, 2, 1.5, 1.0, 2)

    monkeypatch.setattr(library_step, "characterise_corner", made_up)
    found = library_step.characterise_corners(kit, "all", ["sg13g2_inv_4"], Path("lib"), Path("runs"), 2,
                                    done=lambda result: done.append(result.corner.name))
    assert seen == done == list(kitmod.corners())
    assert (found.made, found.reused, found.cpu) == (27, 18, 13.5)
    assert found.passed == (failing is None)


def test_corner_that_wrote_no_library_fails_the_run(kit, monkeypatch):
    def made_up(kit, name, cells, out, runs, workers):
        return library_step.CornerResult(kitmod.corners()[name], None, True, None, [], [], 0, 0, 0.0,
                               0.0, 1)

    monkeypatch.setattr(library_step, "characterise_corner", made_up)
    assert not library_step.characterise_corners(kit, "tt_25C_1p20V", [], Path("lib"), Path("runs"),
                                       1).passed


# ------------------------------------------------------------------------------
# Input edge
# ------------------------------------------------------------------------------

def test_straight_ramp_edge_is_the_thresholds_ramp(typical):
    _, thresholds = typical
    for edge in ("rise", "fall"):
        points = ch.RAMP.edge(thresholds, 0.3, edge)
        assert points[-1][0] == pytest.approx(thresholds.ramp(0.3, edge), rel=1e-12)


def test_shaped_edge_by_hand(typical):
    # 20% at time 1 and 80% at time 3.5 (interpolated), so 0.3 ns spans 2.5 units
    _, thresholds = typical
    shape = ch.Waveform(((0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (4.0, 0.9), (6.0, 1.0)))
    points = shape.edge(thresholds, 0.3, "rise")
    assert [t for t, _ in points] == pytest.approx([0.0, 0.12, 0.24, 0.48, 0.72], rel=1e-12)
    # a falling edge travels from 20% (1 - 0.8) to 80% of its swing the same way
    assert shape.edge(thresholds, 0.3, "fall") == points


def test_source_of_a_shaped_falling_edge(sg13g2, typical, tmp_path):
    corner, thresholds = typical
    shape = ch.Waveform(((0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (4.0, 0.9), (6.0, 1.0)))
    setting = ch.Setting(sg13g2, corner, thresholds, tmp_path, waveform=shape)
    assert setting.source(0.3, "fall") == ("pwl(0 1.2 0.05n 1.2 0.17n 0.96 0.29n 0.6 "
                                           "0.53n 0.12 0.77n 0)")
    assert setting.input_time(0.3, "fall") == pytest.approx(0.72, rel=1e-12)


@pytest.mark.parametrize("points", [
    [[0.0, 0.1], [1.0, 1.0]], [[0.0, 0.0], [1.0, 0.9]], [[0.0, 0.0], [0.0, 0.5], [1.0, 1.0]],
    [[0.0, 0.0], [1.0, 0.6], [2.0, 0.5], [3.0, 1.0]], [[0.0, 0.0]], [[0.0, "x"], [1.0, 1.0]],
], ids=["start above 0", "end below 1", "time repeats", "share falls", "one point", "text"])
def test_garbled_input_edge_fails(points):
    with pytest.raises(ch.CharacterisationError):
        ch.read_waveform({"waveform": {"points": points}})


def test_cells_file_without_an_edge_is_a_straight_ramp():
    assert ch.read_waveform({}) == ch.RAMP
