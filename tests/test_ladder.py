# ==============================================================================
# test_ladder.py  Ladder decks, the segment-count rule and its record
# ==============================================================================

import dataclasses
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tresk import kit as kit_module
from tresk import ladder, layout, liberty, reduce
from tresk.ladder import LadderError
from test_reduce import approx, make_tree

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
FEMTO = 1e-15


def lumped(r=1000.0, near=3.0, far=10.0):
    return make_tree([near, far], [-1, 0], [0.0, r], {"snk0": 1}, name="lumped")


PS = 1e-12
FAST = ladder.RuleSource(100.0, 5 * PS)
SLOW = ladder.RuleSource(15000.0, 2500 * PS)


def rule(**changes):
    settings = dict(start=8, doublings=3, change_pct=0.1, change_ps=0.05,
                    sources=(FAST, SLOW))
    settings.update(changes)
    return ladder.Rule(**settings)


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def test_subcircuit_holds_every_element_once():
    tree = make_tree([1.0, 2.0, 3.0, 4.0], [-1, 0, 1, 1], [0.0, 10.0, 20.0, 30.0],
                     {"snk0": 2, "snk1": 3})
    lines = ladder.subcircuit(tree, "net").splitlines()
    assert lines[0] == "* wire values hand"
    assert lines[1] == ".subckt net drv snk0 snk1"
    assert lines[-1] == ".ends"
    assert lines[2:5] == ["r1 drv n1 10", "r2 n1 snk0 20", "r3 n1 snk1 30"]
    assert lines[5:9] == ["c0 drv 0 1f", "c1 n1 0 2f", "c2 snk0 0 3f", "c3 snk1 0 4f"]


def test_subcircuit_names_the_value_set_and_its_file():
    tree = dataclasses.replace(lumped(), values="magic", source="sets.tech (style ngspice)")
    assert ladder.subcircuit(tree, "net").splitlines()[0] == \
        "* wire values magic from sets.tech (style ngspice)"
    built = ladder.deck(tree, ladder.Drive(100.0, 1e-11, 1e-11), VDD, 1e-13, 1e-10, "test")
    assert built.text.startswith("* tresk ladder lumped test, magic wire values\n")
    assert "\n* wire values magic from sets.tech (style ngspice)\n.subckt ladder_lumped" \
        in built.text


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
    assert built.text.startswith("* tresk ladder lumped test, hand wire values\n")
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


def test_ramp_delays_of_a_lumped_rc_match_its_two_poles(kit, tmp_path):
    tree = lumped()
    source = ladder.RuleSource(1000.0, 20 * PS)
    thresholds = liberty.thresholds(kit, kit_module.corner("tt_25C_1p20V"))
    delays = ladder.ramp_delays(kit, tree, source, VDD, thresholds, tmp_path / "run")
    assert list(delays) == ["near", "snk0"]

    # The stage model is exact on two capacitors and a resistor
    model = reduce.stage(tree, 1000.0)
    duration = thresholds.ramp(20 * PS, "rise")
    for node, name in ((0, "near"), (1, "snk0")):
        assert delays[name] == approx(model.crossing(node, duration, 0.5) - duration / 2,
                                      rel=2e-3)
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


# ------------------------------------------------------------------------------
# Doubling
# ------------------------------------------------------------------------------

def settled(value=100 * PS):
    return {"near": value, "snk0": value, "snk1": value}


def fake(moves):
    """Delays of every node at every count, with moves[(source, node)] mapping a
    count to a delay; the other delays are the same at every count."""
    calls = []

    def delays_of(count, source):
        calls.append((count, source))
        found = settled()
        for (where, node), table in moves.items():
            if where == source and count in table:
                found[node] = table[count]
        return found
    return delays_of, calls


@pytest.mark.parametrize("before, after, chosen", [
    (100 * PS, 100.0999 * PS, 8),
    (100 * PS, 100.1001 * PS, 16),
    (100 * PS, 99.9001 * PS, 8),
    (100 * PS, 99.8999 * PS, 16),
    (10 * PS, 10.0499 * PS, 8),
    (10 * PS, 10.0501 * PS, 16),
    (10 * PS, 9.9501 * PS, 8),
    (10 * PS, 9.9499 * PS, 16),
], ids=["0.1% inside", "0.1% past", "0.1% low inside", "0.1% low past",
        "0.05 ps inside", "0.05 ps past", "0.05 ps low inside", "0.05 ps low past"])
def test_doubling_stops_inside_the_limit(before, after, chosen):
    delays_of, _ = fake({(FAST, "snk1"): {8: before, 16: after, 32: after, 64: after}})
    found = ladder.converge("a", delays_of, rule())
    assert found.chosen == chosen
    assert found.doublings[0].worst.node == "snk1"
    assert found.doublings[0].worst.before == before


@pytest.mark.parametrize("node", ["near", "snk0", "snk1"])
def test_a_change_at_one_node_alone_keeps_doubling(node):
    delays_of, _ = fake({(FAST, node): {8: 2.5 * PS, 16: 2.0 * PS, 32: 1.88 * PS,
                                        64: 1.85 * PS}})
    found = ladder.converge("a", delays_of, rule())
    assert found.chosen == 32
    assert [step.count for step in found.doublings] == [8, 16, 32]
    assert {step.worst.node for step in found.doublings[:2]} == {node}


@pytest.mark.parametrize("source", [FAST, SLOW], ids=["fast", "slow"])
def test_every_source_must_settle(source):
    delays_of, _ = fake({(source, "near"): {8: 3.0 * PS, 16: 2.0 * PS, 32: 2.01 * PS,
                                            64: 2.01 * PS}})
    found = ladder.converge("a", delays_of, rule())
    assert found.chosen == 16
    assert found.doublings[0].worst.source == source


def test_each_count_and_source_runs_once():
    delays_of, calls = fake({(SLOW, "snk0"): {8: 1.0 * PS, 16: 2.0 * PS, 32: 2.2 * PS,
                                              64: 2.2 * PS}})
    found = ladder.converge("a", delays_of, rule())
    assert found.chosen == 32
    assert sorted(calls, key=lambda call: (call[0], call[1].resistance)) == [
        (count, source) for count in (8, 16, 32, 64) for source in (FAST, SLOW)]
    assert found.runs == 8


def test_a_case_that_never_settles_fails_with_its_name():
    delays_of, _ = fake({(SLOW, "snk0"): {8: 100 * PS, 16: 110 * PS, 32: 120 * PS,
                                          64: 130 * PS}})
    with pytest.raises(LadderError, match=r"^a: not settled after 3 doublings; from 32 to 64 "
                                          r"sections the snk0 delay under 15000 ohm and "
                                          r"2500 ps moves 120 to 130 ps \(10 ps, 8.333%, "
                                          r"83.3 of the limit\)$"):
        ladder.converge("a", delays_of, rule())


def test_nodes_that_differ_between_counts_fail():
    def delays_of(count, source):
        return settled() if count == 8 else {"near": 100 * PS, "snk0": 100 * PS}
    with pytest.raises(LadderError, match="differ between counts"):
        ladder.converge("a", delays_of, rule())


def change(node, before, after):
    return ladder.Change(FAST, node, before, after, rule().allowed(before))


@pytest.mark.parametrize("reverse", [False, True], ids=["small first", "large first"])
def test_greatest_change_in_either_order(reverse):
    changes = [change("near", 2.0 * PS, 2.01 * PS), change("snk0", 2.0 * PS, 2.04 * PS)]
    if reverse:
        changes.reverse()
    found = ladder.greatest(changes)
    assert found.node == "snk0"
    assert found.ratio == approx(0.8, rel=1e-9)


def test_greatest_change_of_equals_is_the_first():
    changes = [change("near", 2.0 * PS, 2.01 * PS), change("snk0", 2.0 * PS, 2.01 * PS)]
    assert ladder.greatest(changes).node == "near"


def test_greatest_change_of_nothing_fails():
    with pytest.raises(LadderError, match="no changes"):
        ladder.greatest([])


@pytest.mark.parametrize("reverse", [False, True], ids=["small first", "large first"])
def test_least_settled_case_in_either_order(reverse):
    found = [ladder.Convergence("a", 8, [ladder.Doubling(8, change("near", 2 * PS, 2.01 * PS))], 4),
             ladder.Convergence("b", 16, [ladder.Doubling(8, change("near", 2 * PS, 2.3 * PS)),
                                          ladder.Doubling(16, change("near", 2 * PS, 2.03 * PS))],
                                6)]
    if reverse:
        found.reverse()
    assert ladder.least_settled(found).case == "b"


def test_choose_lists_a_case_that_fails_and_keeps_the_others(monkeypatch, tmp_path):
    def ramp_delays(kit, tree, source, vdd, thresholds, folder):
        if tree == "b" and count_of[folder.name] >= 16:
            raise LadderError(f"{folder}: run failed")
        return settled()
    count_of = {f"n{count}_r{source.resistance:g}": count
                for count in (8, 16, 32) for source in (FAST, SLOW)}
    monkeypatch.setattr(ladder, "ramp_delays", ramp_delays)
    choice = ladder.choose(None, ["a", "b"], lambda name, count: name, rule(), VDD, None,
                           tmp_path, workers=1)
    assert [found.case for found in choice.found] == ["a"]
    assert [name for name, _ in choice.failed] == ["b"]
    assert "run failed" in choice.failed[0][1]
    assert choice.runs == 4 + 2


def test_choose_passes_on_an_error_that_is_no_ladder_failure(monkeypatch, tmp_path):
    def ramp_delays(*arguments):
        raise ZeroDivisionError("bug")
    monkeypatch.setattr(ladder, "ramp_delays", ramp_delays)
    with pytest.raises(ZeroDivisionError):
        ladder.choose(None, ["a"], lambda name, count: name, rule(), VDD, None, tmp_path, 1)


# ------------------------------------------------------------------------------
# Settings and record
# ------------------------------------------------------------------------------

def test_committed_settings_read():
    found = ladder.load_rule()
    assert found == rule_text()
    sources = ladder.load_sources()
    assert sources.resistances == [100.0, 2000.0]


RULE_TEXT = """[sections]
start          = 8
doublings      = 5
change_pct     = 0.1
change_ps      = 0.05
resistance_ohm = [100, 15000]
slew_ns        = [0.005, 2.5]
"""


def rule_text():
    return ladder.rule_from(tomllib.loads(RULE_TEXT)["sections"], "here")


def test_rule_text_reads():
    found = rule_text()
    assert (found.start, found.doublings, found.change_pct, found.change_ps) == (8, 5, 0.1, 0.05)
    assert [(source.resistance, source.slew) for source in found.sources] == [
        (100.0, approx(5 * PS)), (15000.0, approx(2500 * PS))]


@pytest.mark.parametrize("old, new, message", [
    ("[sections]", "[other]", "\\[sections\\] is missing"),
    ("change_ps      = 0.05\n", "", "incomplete or garbled \\('change_ps'\\)"),
    ("start          = 8\n", "start = 8\nsource_ohm = 1000\n", "unknown keys \\['source_ohm'\\]"),
    ("start          = 8", "start = 8.5", "start = 8.5 is not a count"),
    ("doublings      = 5", "doublings = true", "doublings = True is not a count"),
    ("doublings      = 5", "doublings = 0", "doubling count of at least 1"),
    ("change_pct     = 0.1", "change_pct = 0", "positive change limits"),
    ("change_ps      = 0.05", "change_ps = -0.05", "positive change limits"),
    ("change_ps      = 0.05", "change_ps = '0.05'", "change_ps holds '0.05', not a number"),
    ("slew_ns        = [0.005, 2.5]", "slew_ns = [0.005]", "one slew for each source"),
    ("[100, 15000]", "[]", "one slew for each source"),
    ("[100, 15000]", "[100, 0]", "must be positive"),
    ("[100, 15000]", "['x', 15000]", "resistance_ohm holds 'x', not a number"),
    ("[100, 15000]", "100", "incomplete or garbled"),
    ("[sections]", "[sections", "Expected"),
], ids=["no table", "incomplete", "old key", "fraction count", "boolean count", "no doubling",
        "zero percent", "negative ps", "text limit", "unpaired slew", "no source",
        "zero resistance", "text resistance", "not a list", "garbled"])
def test_bad_rule_fails(tmp_path, old, new, message):
    assert old in RULE_TEXT
    path = tmp_path / "ladder.toml"
    path.write_text(RULE_TEXT.replace(old, new, 1))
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


VALUES = 'values = "magic"\n'


def convergence(case, chosen):
    return ladder.Convergence(case, chosen, [ladder.Doubling(chosen, change("near", PS, PS))], 4)


def test_record_reads_back_what_it_wrote(tmp_path):
    path = tmp_path / "sections.toml"
    written = rule_text()
    path.write_text(ladder.record_text(written, [convergence("a", 8), convergence("bb", 32)],
                                       "magic hrhc"))
    assert ladder.read_record(path, ["a", "bb"], exact=True, values="magic hrhc") == {
        "a": 8, "bb": 32}
    assert ladder.read_record_rule(path) == written
    assert "Generated by `tresk sections --write`" in path.read_text()
    assert 'values = "magic hrhc"\n' in path.read_text()


def test_committed_record_is_as_its_generator_writes_it():
    counts = ladder.record_counts(ladder.RECORD)
    found = [ladder.Convergence(name, count, [], 4) for name, count in counts.items()]
    text = ladder.record_text(ladder.read_record_rule(ladder.RECORD), found,
                              ladder.primary_values())
    assert text == ladder.RECORD.read_text()


def test_committed_record_is_of_the_primary_set(cases):
    from tresk import layout
    names = [case.name for case in layout.load_cases(cases / "wires.toml")]
    assert ladder.primary_values() == "magic"
    assert ladder.read_record(ladder.RECORD, names, values="magic") == \
        ladder.read_record(ladder.RECORD, names)


@pytest.mark.parametrize("values", ["lef", "magic hrhc", "magic lrlc"])
def test_record_of_another_value_set_fails(values):
    with pytest.raises(LadderError, match=f"counts chosen on the magic wire values, not on "
                                          f"the {values} values asked for"):
        ladder.read_record(ladder.RECORD, ["straight_metal1_2um"], values=values)
    with pytest.raises(LadderError, match="not on the"):
        ladder.record_counts(ladder.RECORD, values)


@pytest.mark.parametrize("head", ["", 'values = ""\n', "values = 3\n", "values = [\"magic\"]\n"],
                         ids=["missing", "empty", "number", "list"])
def test_record_that_names_no_value_set_fails(tmp_path, head):
    path = tmp_path / "sections.toml"
    path.write_text(head + "[case]\na = 8\n")
    with pytest.raises(LadderError, match="the record names no wire value set"):
        ladder.read_record(path, ["a"], values="magic")
    with pytest.raises(LadderError, match="the record names no wire value set"):
        ladder.read_record(path, ["a"])


def test_committed_record_covers_every_case(cases):
    from tresk import layout
    names = [case.name for case in layout.load_cases(cases / "wires.toml")]
    counts = ladder.read_record(ladder.RECORD, names, exact=True)
    settings = ladder.load_rule()
    assert ladder.read_record_rule(ladder.RECORD) == settings
    reachable = {settings.start * 2 ** step for step in range(settings.doublings)}
    assert set(counts.values()) <= reachable
    assert counts["straight_metal1_5000um"] > settings.start


@pytest.mark.parametrize("body, message", [
    ("", "\\[rule\\] is missing"),
    ("[rule]\nstart = 8\n", "incomplete or garbled"),
    ("[rule]\nstart = 8\nchosen = 8\n", "unknown keys \\['chosen'\\]"),
    ("[rule\n", "Expected"),
], ids=["no table", "incomplete", "old key", "garbled"])
def test_bad_record_rule_fails(tmp_path, body, message):
    path = tmp_path / "sections.toml"
    path.write_text(body)
    with pytest.raises(LadderError, match=message):
        ladder.read_record_rule(path)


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
    path.write_text(VALUES + body)
    with pytest.raises(LadderError, match=message):
        ladder.read_record(path, ["a", "b"], exact=True)


def test_record_may_cover_more_cases_than_asked(tmp_path):
    path = tmp_path / "sections.toml"
    path.write_text(VALUES + "[case]\na = 8\nb = 16\n")
    assert ladder.read_record(path, ["b"]) == {"b": 16}


def test_missing_record_fails(tmp_path):
    with pytest.raises(LadderError, match="section record missing"):
        ladder.read_record(tmp_path / "sections.toml", ["a"])


# ------------------------------------------------------------------------------
# Run against the record
# ------------------------------------------------------------------------------

def record_of(folder, counts, written=None):
    path = folder / "sections.toml"
    path.write_text(VALUES + "\n".join(["[rule]", *ladder.rule_lines(written or rule_text()),
                                        "", "[case]", *(f"{name} = {count}"
                                                        for name, count in counts.items())])
                    + "\n")
    return path


def test_record_that_holds_the_run(tmp_path):
    check = ladder.check_record(record_of(tmp_path, {"a": 8, "b": 16}), rule_text(),
                                {"a": 8, "b": 16})
    assert check.holds
    assert (check.missing, check.unknown, check.other_rule, check.differ) == ([], [], False, [])


@pytest.mark.parametrize("recorded, missing, unknown, differ", [
    ({"a": 8}, ["b"], [], []),
    ({"a": 8, "b": 16, "c": 8}, [], ["c"], []),
    ({"a": 8, "b": 32}, [], [], [("b", 32, 16)]),
    ({"a": 16, "b": 16}, [], [], [("a", 16, 8)]),
], ids=["missing", "unknown", "later differs", "first differs"])
def test_record_that_does_not_hold_the_run(tmp_path, recorded, missing, unknown, differ):
    check = ladder.check_record(record_of(tmp_path, recorded), rule_text(), {"a": 8, "b": 16})
    assert not check.holds
    assert (check.missing, check.unknown, check.differ) == (missing, unknown, differ)


def test_record_of_another_rule_does_not_hold(tmp_path):
    other = dataclasses.replace(rule_text(), change_ps=0.04)
    check = ladder.check_record(record_of(tmp_path, {"a": 8}, other), rule_text(), {"a": 8})
    assert check.other_rule and not check.holds


@pytest.mark.parametrize("body, message", [
    ("[case]\na = 8\nc = 0\n", "c = 0 is not a section count"),
    ("[case]\na = 8\nc = '8'\n", "c = '8' is not a section count"),
    ("[case\n", "Expected"),
    ("a = 8\n", "no \\[case\\] table"),
], ids=["zero elsewhere", "text elsewhere", "garbled", "no table"])
def test_garbled_record_fails_the_check(tmp_path, body, message):
    path = tmp_path / "sections.toml"
    path.write_text(VALUES + body)
    with pytest.raises(LadderError, match=message):
        ladder.check_record(path, rule_text(), {"a": 8})


def test_record_of_another_value_set_fails_the_check(tmp_path):
    path = record_of(tmp_path, {"a": 8})
    assert ladder.check_record(path, rule_text(), {"a": 8}, "magic").holds
    with pytest.raises(LadderError, match="not on the lef values"):
        ladder.check_record(path, rule_text(), {"a": 8}, "lef")


def test_missing_record_fails_the_check(tmp_path):
    with pytest.raises(LadderError, match="section record missing"):
        ladder.check_record(tmp_path / "sections.toml", rule_text(), {"a": 8})


def section_run(failed=(), recorded=False, check=None):
    choice = ladder.Choice([], list(failed), 0)
    return ladder.SectionRun(rule_text(), "magic", "typ.lib", choice, {}, {}, None, 0, 0.0, 1,
                             None, Path("sections.toml"), recorded, check)


@pytest.mark.parametrize("run, passed", [
    (section_run(), False),
    (section_run(recorded=True), True),
    (section_run(failed=[("a", "not settled")], recorded=True), False),
    (section_run(check=ladder.RecordCheck(Path("r"), [], [], False, [])), True),
    (section_run(check=ladder.RecordCheck(Path("r"), ["a"], [], False, [])), False),
], ids=["no check", "recorded", "unsettled", "held", "not held"])
def test_section_run_verdict(run, passed):
    assert run.passed == passed


def test_case_set_without_its_gds_fails(cases, tmp_path):
    with pytest.raises(layout.LayoutError, match="no such file"):
        ladder.case_set(cases / "wires.toml", tmp_path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def tresk(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "tresk", *map(str, arguments)], cwd=cwd,
                          capture_output=True, text=True, timeout=600)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_sections_command_matches_the_record(tmp_path):
    result = tresk("sections", "--out", str(tmp_path))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    found = figures(result.stdout)
    assert found["sections_max"] >= 16
    assert found["sections_above_start"] >= 1
    assert found["sections_change_ratio"] < 1
    assert "holds the same count for every case" in result.stdout
    assert re.search(r"^straight_metal1_5000um +32 ", result.stdout, re.M)


LONG_METAL1 = """[[family]]
name    = "straight"
layers  = ["Metal1"]
width   = 0
lengths = [2000, 5000]
"""


def long_metal1(folder, counts=(16, 32), rule_text=None):
    """A case table of the two longest Metal1 wires and a record for it."""
    cases = folder / "wires.toml"
    cases.write_text(LONG_METAL1)
    text = (ROOT / "tests" / "cases" / "sections.toml").read_text()
    head = text[:text.index("[case]")]
    if rule_text is not None:
        changed = rule_text(head)
        assert changed != head
        head = changed
    record = folder / "sections.toml"
    record.write_text(head + f"[case]\nstraight_metal1_2000um = {counts[0]}\n"
                             f"straight_metal1_5000um = {counts[1]}\n")
    return cases, record


def test_sections_command_on_two_cases(tmp_path):
    cases, record = long_metal1(tmp_path)
    result = tresk("sections", "--cases", str(cases), "--record", str(record),
                   "--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert re.search(r"^straight_metal1_2000um +16 +6 ", result.stdout, re.M)
    assert re.search(r"^straight_metal1_5000um +32 +8 ", result.stdout, re.M)
    assert "14 ngspice runs in" in result.stdout
    assert "holds the same count for every case" in result.stdout


def test_sections_command_finds_a_changed_record(tmp_path):
    cases, record = long_metal1(tmp_path, counts=(16, 16))
    result = tresk("sections", "--cases", str(cases), "--record", str(record),
                   "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert ("differs from this run on 1 cases, first straight_metal1_5000um "
            "(16 recorded, 32 now)") in result.stdout


def test_sections_command_finds_a_record_of_another_rule(tmp_path):
    cases, record = long_metal1(tmp_path, rule_text=lambda head: head.replace(
        "change_ps      = 0.05", "change_ps      = 0.04"))
    result = tresk("sections", "--cases", str(cases), "--record", str(record),
                   "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "was written under another rule" in result.stdout


def test_sections_command_that_does_not_settle_writes_no_record(tmp_path):
    cases, _ = long_metal1(tmp_path)
    settings = tmp_path / "ladder.toml"
    text = (ROOT / "tests" / "cases" / "ladder.toml").read_text()
    settings.write_text(text.replace("doublings      = 5", "doublings      = 2"))
    record = tmp_path / "new.toml"
    result = tresk("sections", "--cases", str(cases), "--settings", str(settings),
                   "--record", str(record), "--out", str(tmp_path / "out"), "--write")
    assert result.returncode == 1
    assert re.search(r"^straight_metal1_5000um +fails: straight_metal1_5000um: not settled "
                     r"after 2 doublings; from 16 to 32 sections the near delay under 100 ohm "
                     r"and 5 ps moves", result.stdout, re.M)
    assert "the rule does not settle on 1 cases: straight_metal1_5000um" in result.stdout
    assert not record.exists()


def test_sections_command_with_a_rule_of_the_old_form_fails(tmp_path):
    settings = tmp_path / "ladder.toml"
    text = (ROOT / "tests" / "cases" / "ladder.toml").read_text()
    settings.write_text(text.replace("change_ps      = 0.05", "source_ohm     = 1000"))
    result = tresk("sections", "--settings", str(settings), "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert "unknown keys ['source_ohm']" in result.stderr


SHORT_METAL3 = """[[family]]
name    = "straight"
layers  = ["Metal3"]
width   = 0
lengths = [3, 7]
"""
SHORT_NAMES = ["straight_metal3_3um", "straight_metal3_7um"]


@pytest.fixture
def short_cases(tmp_path):
    """A case table of two short Metal3 wires that the committed record lacks, drawn."""
    table = tmp_path / "short.toml"
    table.write_text(SHORT_METAL3)
    gds = tmp_path / "gds"
    drawn = tresk("draw", "--cases", table, "--out", gds)
    assert drawn.returncode == 0, drawn.stderr
    assert sorted(path.stem for path in gds.iterdir()) == SHORT_NAMES
    return table, gds


def test_sections_command_on_a_new_case_table(short_cases, tmp_path):
    table, gds = short_cases
    record = tmp_path / "sections.toml"
    record.write_text(ladder.RECORD.read_text())
    command = ["sections", "--cases", table, "--gds", gds, "--record", record,
               "--out", tmp_path / "out"]

    # The committed record holds none of the cases, so the run asks for --write
    result = tresk(*command)
    assert result.returncode == 1, result.stdout[-3000:] + result.stderr
    assert (f"{record} holds no count for 2 cases of this run: {', '.join(SHORT_NAMES)}; "
            f"run with --write to record them") in result.stdout
    assert f"{record} holds 64 cases that this run lacks, first " in result.stdout
    assert record.read_text() == ladder.RECORD.read_text()
    assert (tmp_path / "out" / "sections.toml").is_file()
    found = figures(result.stdout)
    assert (found["sections_max"], found["sections_above_start"]) == (8, 0)

    result = tresk(*command, "--write")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert f"wrote {record}" in result.stdout
    assert ladder.read_record(record, SHORT_NAMES, exact=True) == dict.fromkeys(SHORT_NAMES, 8)

    result = tresk(*command)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert f"{record} holds the same count for every case" in result.stdout
