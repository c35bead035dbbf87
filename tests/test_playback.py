# ==============================================================================
# test_playback.py  Driver model and cell played into one wire ladder
# ==============================================================================

import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from tresk import characterise, extract, jobs, ladder, layout, liberty, playback, reduce
from tresk import kit as kit_module
from tresk.characterise import run_record_key
from tresk.playback import Driver, PlaybackError, Range
from tresk.driver import Edge
from test_jobs import fake_kit
from test_reduce import make_tree

PS = 1e-12
CASES = Path(__file__).resolve().parent / "cases"
CELL = "sg13g2_inv_4"
SLEW = 46.01 * PS
DRIVER = Driver(5 * PS, 30 * PS, 1500.0)
WIDE = Range(1.0, 2.0)


# ------------------------------------------------------------------------------
# Range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("load, transition, inside", [
    (0.1, 0.5e-9, True),
    (0.0999999, 0.5e-9, True),
    (0.1000001, 0.5e-9, False),
    (0.05, 0.4999999e-9, True),
    (0.05, 0.5000001e-9, False),
], ids=["at both", "load just inside", "load just past", "slew just inside",
        "slew just past"])
def test_range_just_inside_and_past_each_limit(load, transition, inside):
    assert Range(0.1, 0.5).holds(load, transition) == inside


@pytest.mark.parametrize("limits, load, transition", [
    (Range(0.0, 0.5), 0.05, 0.1e-9),
    (Range(0.1, -1.0), 0.05, 0.1e-9),
    (Range(0.1, 0.5), math.nan, 0.1e-9),
    (Range(0.1, 0.5), 0.05, math.inf),
], ids=["no capacitance", "negative transition", "load not a number", "endless slew"])
def test_garbled_range_fails(limits, load, transition):
    with pytest.raises(PlaybackError):
        limits.holds(load, transition)


@pytest.mark.parametrize("driver", [Driver(5 * PS, 0.0, 1500.0), Driver(5 * PS, 30 * PS, 0.0),
                                    Driver(math.nan, 30 * PS, 1500.0)],
                         ids=["no duration", "no resistance", "start not a number"])
def test_garbled_driver_fails(driver):
    with pytest.raises(PlaybackError):
        driver.check()


# ------------------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------------------

def row(node, delay, in_range=True):
    return playback.Row("case", CELL, "A", "rise", "fall", SLEW, node, 0.01,
                        Edge(100 * PS, 50 * PS), Edge(delay, 50 * PS), Edge(100 * PS, 50 * PS),
                        in_range)


@pytest.mark.parametrize("delays, expected", [([101 * PS, 108 * PS], "b"),
                                              ([108 * PS, 101 * PS], "a"),
                                              ([104 * PS, 104 * PS], "a")],
                         ids=["second", "first", "tie takes the first"])
def test_worst_row_in_both_orders(delays, expected):
    rows = [row("a", delays[0]), row("b", delays[1])]
    found, value = playback.worst(rows, lambda item: item.playback_ratio)
    assert found.node == expected
    assert value == pytest.approx((max(delays) - 100 * PS) / (5 * PS), rel=1e-9)


def test_worst_passes_over_rows_out_of_range():
    rows = [row("a", 101 * PS), row("b", 150 * PS, in_range=False)]
    found, value = playback.worst(rows, lambda item: item.playback_ratio)
    assert found.node == "a" and value == pytest.approx(0.2, rel=1e-9)


def test_worst_with_nothing_in_range_fails():
    with pytest.raises(PlaybackError, match="inside the driver's range"):
        playback.worst([row("a", 150 * PS, in_range=False)], lambda item: item.playback_ratio)


# ------------------------------------------------------------------------------
# Stage model, falling against rising
# ------------------------------------------------------------------------------

def thresholds(output, lower, upper):
    """Falling levels that mirror the rising ones."""
    return kit_module.Thresholds(0.5, 0.5, output, 1 - output, lower, 1 - upper, upper,
                                 1 - lower, 1.0, "hand")


@pytest.mark.parametrize("levels", [(0.5, 0.2, 0.8), (0.4, 0.1, 0.7)],
                         ids=["symmetric", "asymmetric"])
def test_stage_model_falling_mirrors_rising(levels):
    tree = make_tree([2.0, 10.0, 10.0], [-1, 0, 1], [0.0, 300.0, 300.0], {"snk0": 2})
    model = reduce.stage(tree, 1500.0)
    found = thresholds(*levels)
    for node in (0, 2):
        rising = playback.modelled(model, node, DRIVER, found, "rise")
        falling = playback.modelled(model, node, DRIVER, found, "fall")
        assert falling.delay == pytest.approx(rising.delay, rel=1e-9)
        assert falling.transition == pytest.approx(rising.transition, rel=1e-9)


# ------------------------------------------------------------------------------
# Measurement of waveforms
# ------------------------------------------------------------------------------

def bench(stop=400 * PS):
    nodes = {"near": ("v(out0)", "v(near_drv)"), "snk0": ("v(snk0_cell)", "v(snk0_drv)")}
    vectors = ["v(in0)"] + [vector for pair in nodes.values() for vector in pair]
    return playback.Bench("", vectors, stop, 50 * PS, 75 * PS, "rise", "fall", nodes)


def waveforms(built, vdd=1.2):
    """A 50 ps input ramp and outputs that fall linearly over 100 ps from 100 ps."""
    time = np.linspace(0.0, built.stop, 4001)
    found = {"time": time, "v(in0)": np.interp(time, [50 * PS, 100 * PS], [0.0, vdd])}
    falling = np.interp(time, [100 * PS, 200 * PS], [vdd, 0.0])
    for vector in built.vectors[1:]:
        found[vector] = falling.copy()
    return found


def test_measure_of_a_straight_fall(typical):
    _, found_thresholds = typical
    built = bench()
    figures = playback.measure(waveforms(built), built, 1.2, found_thresholds)
    lower, upper = found_thresholds.slew_levels("fall")
    for transistor, model in figures.values():
        for edge in (transistor, model):
            assert edge.delay == pytest.approx(75 * PS, rel=1e-6)
            assert edge.transition == pytest.approx(
                found_thresholds.liberty_slew((upper - lower) * 100 * PS), rel=1e-6)


def test_missing_vector_fails(typical):
    built = bench()
    found = waveforms(built)
    del found["v(snk0_drv)"]
    with pytest.raises(PlaybackError, match="snk0_drv"):
        playback.measure(found, built, 1.2, typical[1])


def test_output_that_never_crosses_fails(typical):
    built = bench()
    found = waveforms(built)
    found["v(snk0_cell)"] = np.full_like(found["time"], 1.2)
    with pytest.raises(PlaybackError, match="snk0 of the cell"):
        playback.measure(found, built, 1.2, typical[1])


def test_output_short_of_its_rail_fails(typical):
    built = bench()
    found = waveforms(built)
    found["v(near_drv)"] = np.maximum(found["v(near_drv)"], 0.02)
    with pytest.raises(PlaybackError, match="near of the driver model.*not within"):
        playback.measure(found, built, 1.2, typical[1])


def test_run_that_ends_early_fails(typical):
    built = bench()
    found = waveforms(bench(stop=300 * PS))
    with pytest.raises(PlaybackError, match="run ends"):
        playback.measure(found, built, 1.2, typical[1])


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

def test_figures_of_a_record_read_back_in_node_order(tmp_path):
    built = bench()
    where = tmp_path / "r.json"
    found = playback.read_figures([["near", 1e-11, 2e-11, 1.1e-11, 2.1e-11],
                                   ["snk0", 3e-11, 4e-11, 3.1e-11, 4.1e-11]], built, where)
    assert list(found) == ["near", "snk0"]
    assert found["snk0"] == (Edge(3e-11, 4e-11), Edge(3.1e-11, 4.1e-11))


@pytest.mark.parametrize("figures, message", [
    ([["near", 1e-11, 2e-11, 1.1e-11, 2.1e-11]], "list of 2 nodes"),
    ({"near": [1e-11]}, "list of 2 nodes"),
    ([["snk0", 1e-11, 2e-11, 1.1e-11, 2.1e-11], ["near", 1e-11, 2e-11, 1.1e-11, 2.1e-11]],
     "entry of near"),
    ([["near", 1e-11, 2e-11, 1.1e-11], ["snk0", 1e-11, 2e-11, 1.1e-11, 2.1e-11]],
     "entry of near"),
    ([["near", 1e-11, 2e-11, 1.1e-11, 2.1e-11], ["snk0", 1e-11, "2e-11", 1.1e-11, 2.1e-11]],
     "entry of snk0"),
], ids=["short", "not a list", "nodes swapped", "figure missing", "text figure"])
def test_garbled_record_figures_fail_with_the_path(tmp_path, figures, message):
    where = tmp_path / "r.json"
    with pytest.raises(jobs.JobError, match=message) as raised:
        playback.read_figures(figures, bench(), where)
    assert str(where) in str(raised.value)


def playback_key(kit, typical, context=("playback", "rise", "fall")):
    corner, found_thresholds = typical
    setting = characterise.Setting(kit, corner, found_thresholds, Path("unused"))
    deck = f'.lib "{kit.path("models")}" mos_tt\n.include "{kit.path("cell_netlist")}"\n.end\n'
    return run_record_key(setting, deck, playback.measuring_code(), context)


def test_playback_key_follows_the_measuring_code_and_not_the_stage_model(tmp_path, typical,
                                                                         monkeypatch):
    kit = fake_kit(tmp_path)
    before = playback_key(kit, typical)
    assert playback_key(kit, typical, ("playback", "fall", "rise")) != before
    source = Path(playback.__file__).read_text()
    measuring = jobs.section_text(Path(playback.__file__), "Measurement")
    assert "def measure(" in measuring and "def modelled(" not in measuring
    # stage model only
    copy = tmp_path / "model" / "playback.py"
    copy.parent.mkdir()
    copy.write_text(source.replace("def modelled(", "def modelled_again("))
    monkeypatch.setattr(playback, "__file__", str(copy))
    assert playback_key(kit, typical) == before
    # measurement
    copy = tmp_path / "measuring" / "playback.py"
    copy.parent.mkdir()
    copy.write_text(source.replace(measuring, measuring.replace("vdd, 0.01,", "vdd, 0.02,")))
    assert measuring.count("vdd, 0.01,") == 1
    monkeypatch.setattr(playback, "__file__", str(copy))
    assert playback_key(kit, typical) != before
    monkeypatch.undo()
    assert playback_key(kit, typical) == before
    # the ladder run that reads the vectors
    monkeypatch.setattr(playback.ladder, "simulate", make_tree)
    assert playback_key(kit, typical) != before


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = kit_module.load_kit()
    corner = kit_module.corner("tt_25C_1p20V")
    cell = characterise.load_cells(kit, [CELL])[CELL]
    (arc,) = characterise.arcs_of(cell)
    return (characterise.Setting(kit, corner, liberty.thresholds(kit, corner),
                                 tmp_path_factory.mktemp("playback")), cell, arc)


def case_tree(kit, stack, layer_map, name):
    cases = [case for case in layout.load_cases(CASES / "wires.toml") if case.name == name]
    counts = ladder.read_record(ladder.RECORD, [name])
    ((_, tree),) = extract.extract_cases(cases, CASES / "wires", stack, layer_map,
                                         kit_module.wire_values(kit), counts)
    return tree


@pytest.fixture(scope="module")
def short_tree(kit, stack, layer_map):
    return case_tree(kit, stack, layer_map, "straight_metal2_2um")


@pytest.mark.parametrize("edge, source", [("rise", "pwl(0 1.2 {0} 1.2 {1} 0)"),
                                          ("fall", "pwl(0 0 {0} 0 {1} 1.2)")])
def test_driver_source_follows_the_output_edge(setting, short_tree, edge, source):
    found, cell, arc = setting
    built = playback.deck(found, cell, arc, edge, SLEW, short_tree, DRIVER)
    begin = built.t_input + DRIVER.start
    assert built.t_input == pytest.approx(50 * PS + 0.5 * SLEW / 0.6, rel=1e-12)
    assert f"vdrv ramp_drv 0 {source.format(f'{begin:.9g}', f'{begin + 30 * PS:.9g}')}" \
        in built.text


def test_driver_ramp_that_leads_the_input_moves_the_input_later(setting, short_tree):
    found, cell, arc = setting
    early = dataclasses.replace(DRIVER, start=-1e-9)
    built = playback.deck(found, cell, arc, "rise", SLEW, short_tree, early)
    assert built.t_input + early.start == pytest.approx(50 * PS, rel=1e-12)
    assert built.t_input == pytest.approx(50 * PS + 1e-9, rel=1e-12)
    # with no lead-in at all, the driver ramp would start at time zero
    with pytest.raises(PlaybackError, match="before the run"):
        playback.deck(dataclasses.replace(found, start_ns=0.0), cell, arc, "rise", SLEW,
                      short_tree, early)


# ------------------------------------------------------------------------------
# Runs of sg13g2_inv_4
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def short_runs(setting, short_tree):
    found, cell, arc = setting
    return {edge: {row.node: row for row in playback.run_point(
                found, cell, arc, edge, SLEW, short_tree, DRIVER, WIDE,
                found.folder / f"short_{edge}")}
            for edge in ("rise", "fall")}


def ramp_through_rc(level, duration, tau):
    """Crossing of a ramp through RC while the ramp lasts."""
    at = brentq(lambda t: t - tau * -math.expm1(-t / tau) - level * duration, 0.0, duration,
                xtol=1e-20)
    assert at < duration
    return at


def test_short_wire_near_end_against_the_closed_form(setting, short_tree, short_runs):
    """2 um of Metal2 holds about 1 ohm, so the ladder is a lumped capacitor."""
    tau = DRIVER.resistance * short_tree.total_cap * 1e-15
    near = short_runs["rise"]["near"].playback
    assert near.delay == pytest.approx(DRIVER.start + ramp_through_rc(0.5, DRIVER.duration, tau),
                                       abs=0.02 * PS)
    assert near.transition == pytest.approx(ramp_through_rc(0.8, DRIVER.duration, tau)
                                            - ramp_through_rc(0.2, DRIVER.duration, tau),
                                            abs=0.02 * PS)


def test_falling_playback_mirrors_rising(short_runs):
    for node in ("near", "snk0"):
        falling, rising = short_runs["rise"][node], short_runs["fall"][node]
        assert (falling.out_edge, rising.out_edge) == ("fall", "rise")
        assert falling.playback.delay == pytest.approx(rising.playback.delay, abs=0.01 * PS)
        assert falling.playback.transition == pytest.approx(rising.playback.transition,
                                                            abs=0.01 * PS)


def test_inv_4_on_100um_of_metal2(setting, kit, stack, layer_map):
    found, cell, arc = setting
    tree = case_tree(kit, stack, layer_map, "straight_metal2_100um")
    rows = playback.run_point(found, cell, arc, "rise", SLEW, tree, DRIVER, WIDE,
                              found.folder / "metal2_100um")
    assert [row.node for row in rows] == ["near", "snk0"]
    for item in rows:
        assert item.out_edge == "fall" and item.in_range
        for edge in (item.transistor, item.playback, item.model):
            assert edge.delay > 0 and edge.transition > 0
        assert item.model.delay == pytest.approx(item.playback.delay, abs=0.1 * PS)


def test_recorded_point_is_read_and_not_run_again(setting, short_tree, tmp_path):
    found, cell, arc = setting
    recorded = dataclasses.replace(found, store=jobs.Store(tmp_path / "records"))
    first = playback.run_point(recorded, cell, arc, "rise", SLEW, short_tree, DRIVER, WIDE,
                               tmp_path / "first")
    assert (recorded.store.made, recorded.store.reused) == (1, 0)
    again = playback.run_point(recorded, cell, arc, "rise", SLEW, short_tree, DRIVER, WIDE,
                               tmp_path / "again")
    assert (recorded.store.made, recorded.store.reused) == (1, 1)
    assert again == first and not (tmp_path / "again").exists()
    # another driver is another run
    other = dataclasses.replace(DRIVER, resistance=1600.0)
    playback.run_point(recorded, cell, arc, "rise", SLEW, short_tree, other, WIDE,
                       tmp_path / "other")
    assert recorded.store.made == 2
