# ==============================================================================
# test_ladder.py  Ladder decks, the segment-count rule and its record
# ==============================================================================

import re
import shutil

import numpy as np
import pytest

from tresk import kit as kit_module
from tresk import ladder, reduce
from tresk.ladder import LadderError
from test_reduce import approx, make_tree

VDD = 1.2
FEMTO = 1e-15


def lumped(r=1000.0, near=3.0, far=10.0):
    return make_tree([near, far], [-1, 0], [0.0, r], {"snk0": 1}, name="lumped")


def rule(**changes):
    settings = dict(source=1000.0, start=8, change_pct=0.1, doublings=3, training=["a"])
    settings.update(changes)
    return ladder.Rule(**settings)


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def test_subcircuit_holds_every_element_once():
    tree = make_tree([1.0, 2.0, 3.0, 4.0], [-1, 0, 1, 1], [0.0, 10.0, 20.0, 30.0],
                     {"snk0": 2, "snk1": 3})
    lines = ladder.subcircuit(tree, "net").splitlines()
    assert lines[0] == ".subckt net drv snk0 snk1"
    assert lines[-1] == ".ends"
    assert lines[1:4] == ["r1 drv n1 10", "r2 n1 snk0 20", "r3 n1 snk1 30"]
    assert lines[4:8] == ["c0 drv 0 1f", "c1 n1 0 2f", "c2 snk0 0 3f", "c3 snk1 0 4f"]


@pytest.mark.parametrize("caps, resistances, message", [
    ([3.0, 10.0], [0.0, 0.0], "resistance 0.0 ohm into node 1 is not positive"),
    ([3.0, -2.0], [0.0, 10.0], "capacitance -2.0 fF at node 1 is not positive"),
], ids=["zero r", "negative c"])
def test_subcircuit_of_a_non_positive_element_fails(caps, resistances, message):
    tree = make_tree(caps, [-1, 0], resistances, {"snk0": 1})
    with pytest.raises(LadderError, match=f"ladder net: .*{message}"):
        ladder.subcircuit(tree, "net")


def test_subcircuit_of_a_sink_outside_the_tree_fails():
    tree = make_tree([3.0, 10.0], [-1, 0], [0.0, 10.0], {"snk0": 4})
    with pytest.raises(reduce.ReductionError, match="outside the tree"):
        ladder.subcircuit(tree, "net")


def test_pi_subcircuit_of_a_zero_element_fails():
    with pytest.raises(LadderError, match="near capacitance 0.0 is not positive"):
        ladder.pi_subcircuit(reduce.Pi(0.0, 100.0, 1e-15), "pi")


@pytest.mark.parametrize("drive", [ladder.Drive(0.0, 0.0, 1e-12),
                                   ladder.Drive(100.0, 0.0, 0.0),
                                   ladder.Drive(100.0, -1e-12, 1e-12)],
                         ids=["no resistance", "no duration", "negative start"])
def test_deck_of_a_bad_drive_fails(drive):
    with pytest.raises(LadderError, match="needs a positive resistance"):
        ladder.deck(lumped(), drive, VDD, 1e-13, 1e-10, "test")


def test_deck_begins_with_its_title_and_saves_only_measured_vectors():
    built = ladder.deck(lumped(), ladder.Drive(100.0, 1e-11, 1e-11), VDD, 1e-13, 1e-10,
                        "test", reduce.Pi(3e-15, 1000.0, 1e-14))
    assert built.text.startswith("* tresk ladder lumped test\n")
    assert re.search(r"^save v\(in\) v\(near\) v\(snk0_l\) v\(nearpi\)$", built.text, re.M)
    assert "set num_threads=1" in built.text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return kit_module.load_kit()


def test_step_delay_of_a_lumped_rc_matches_its_two_poles(kit, tmp_path):
    tree = lumped()
    delay = ladder.step_delay(kit, tree, 1000.0, VDD, tmp_path / "run")

    # The stage model is exact on two capacitors and a resistor
    m1 = reduce.moments(tree, 1000.0).m1[1]
    model = reduce.stage(tree, 1000.0)
    duration = m1 * 1e-3
    hand = model.crossing(1, duration, 0.5) - duration / 2
    assert delay == approx(hand, rel=1e-3)
    assert not (tmp_path / "run" / "out.raw").exists()


def test_ladder_run_that_fails_to_converge_names_its_log(kit, tmp_path):
    built = ladder.deck(lumped(), ladder.Drive(100.0, 1e-11, 1e-11), VDD, 1e-13, 1e-10,
                        "test")
    built.text = built.text.replace("rsource", "vshort in 0 0\nrsource")
    with pytest.raises(LadderError, match=r"ladder run failed: .*ngspice.log: .*"
                                          r"(singular matrix|timestep too small)"):
        ladder.simulate(kit, built, tmp_path / "run")
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_run_that_stops_short_fails(kit, tmp_path):
    built = ladder.deck(lumped(), ladder.Drive(100.0, 1e-11, 1e-11), VDD, 1e-13, 1e-10,
                        "test")
    built.stop = 2e-10
    with pytest.raises(LadderError, match="run ends at 1e-10 s, not at 2e-10 s"):
        ladder.simulate(kit, built, tmp_path / "run")


@pytest.mark.parametrize("order", [("snk0", "snk1"), ("snk1", "snk0")])
def test_far_sink_is_the_slowest_in_either_order(order):
    sinks = dict(zip(order, (2, 3)))
    tree = make_tree([1.0, 2.0, 3.0, 4.0], [-1, 0, 1, 1], [0.0, 10.0, 20.0, 300.0], sinks)
    assert ladder.far_sink(tree) == order[1]


# ------------------------------------------------------------------------------
# Doubling
# ------------------------------------------------------------------------------

def delays_from(table):
    return lambda tree, count: table[count]


@pytest.mark.parametrize("change, chosen", [(0.0999, 8), (0.1001, 16)],
                         ids=["just under", "just over"])
def test_doubling_stops_below_the_limit(change, chosen):
    table = {8: 100.0, 16: 100.0 * (1 + change / 100), 32: 100.0 * (1 + change / 100)}
    found = ladder.converge("a", lambda count: count, delays_from(table), rule())
    assert found.chosen == chosen
    assert found.delays[0] == (8, table[8])


def test_doubling_that_never_settles_fails():
    table = {8: 1.0, 16: 2.0, 32: 3.0, 64: 4.0}
    with pytest.raises(LadderError, match=r"a: the far-end delay still changes by 33.3% "
                                          r"from 32 to 64 sections, after 3 doublings"):
        ladder.converge("a", lambda count: count, delays_from(table), rule())


# ------------------------------------------------------------------------------
# Settings and record
# ------------------------------------------------------------------------------

def test_committed_settings_read():
    found = ladder.load_rule()
    assert (found.source, found.start, found.change_pct) == (1000.0, 8, 0.1)
    assert found.training == ["straight_metal2_10um", "straight_metal2_100um",
                              "straight_metal2_1000um"]
    sources = ladder.load_sources()
    assert sources.resistances == [100.0, 2000.0]


@pytest.mark.parametrize("text, message", [
    ("", "no \\[sections\\] table"),
    ("[sections]\nsource_ohm = 1000\n", "incomplete or garbled"),
    ("[sections]\nsource_ohm = 0\nstart = 8\nchange_pct = 0.1\ndoublings = 3\n"
     "training = ['a']\n", "positive source"),
    ("[sections]\nsource_ohm = 1000\nstart = 8\nchange_pct = 0.1\ndoublings = 3\n"
     "training = []\n", "no training case"),
    ("[sections\n", "Expected"),
], ids=["no table", "incomplete", "zero source", "no training", "garbled"])
def test_bad_rule_fails(tmp_path, text, message):
    path = tmp_path / "ladder.toml"
    path.write_text(text)
    with pytest.raises(LadderError, match=message):
        ladder.load_rule(path)


@pytest.mark.parametrize("text, message", [
    ("", "no \\[sources\\] table"),
    ("[sources]\nresistance_ohm = [100]\n", "incomplete or garbled"),
    ("[sources]\nresistance_ohm = [100, -1]\nslew_ns = [0.01]\n", "must be positive"),
    ("[sources]\nresistance_ohm = []\nslew_ns = [0.01]\n", "needs a resistance"),
    ("[sources]\nresistance_ohm = ['x']\nslew_ns = [0.01]\n", "incomplete or garbled"),
], ids=["no table", "no slew", "negative", "empty", "text"])
def test_bad_sources_fail(tmp_path, text, message):
    path = tmp_path / "ladder.toml"
    path.write_text(text)
    with pytest.raises(LadderError, match=message):
        ladder.load_sources(path)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(LadderError, match="ladder settings missing"):
        ladder.load_rule(tmp_path / "none.toml")


def test_record_reads_back_what_it_wrote(tmp_path):
    found = ladder.Convergence("a", 8, [(8, 1e-12), (16, 1.0001e-12)])
    path = tmp_path / "sections.toml"
    path.write_text(ladder.record_text(rule(), [found], 8, ["a", "b"]))
    assert ladder.read_record(path, ["a", "b"]) == {"a": 8, "b": 8}


def test_committed_record_covers_every_case(cases):
    from tresk import layout
    names = [case.name for case in layout.load_cases(cases / "wires.toml")]
    counts = ladder.read_record(ladder.RECORD, names)
    assert set(counts.values()) == {8}


@pytest.mark.parametrize("body, message", [
    ("[case]\na = 8\n", r"cases missing \['b'\]"),
    ("[case]\na = 8\nb = 8\nc = 8\n", r"cases unknown \['c'\]"),
    ("[case]\na = 8\nb = 0\n", "b = 0 is not a section count"),
    ("[case]\na = 8\nb = 8.5\n", "b = 8.5 is not a section count"),
    ("[case]\na = 8\nb = true\n", "b = True is not a section count"),
    ("[case]\na = 8\nb = \n", "Invalid value"),
    ("a = 8\n", "no \\[case\\] table"),
], ids=["missing", "extra", "zero", "fraction", "boolean", "garbled", "no table"])
def test_bad_record_fails(tmp_path, body, message):
    path = tmp_path / "sections.toml"
    path.write_text(body)
    with pytest.raises(LadderError, match=message):
        ladder.read_record(path, ["a", "b"], exact=True)


def test_record_may_cover_more_cases_than_asked(tmp_path):
    path = tmp_path / "sections.toml"
    path.write_text("[case]\na = 8\nb = 16\n")
    assert ladder.read_record(path, ["b"]) == {"b": 16}


def test_missing_record_fails(tmp_path):
    with pytest.raises(LadderError, match="section record missing"):
        ladder.read_record(tmp_path / "sections.toml", ["a"])
