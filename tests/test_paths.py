# ==============================================================================
# test_paths.py  Chains, reports, bound and results of the timed-path bench
# ==============================================================================

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from tresk import characterise, drivers, jobs, liberty, paths, receiver
from tresk import kit as kitmod
from tresk.paths import EDGES, Bench, Chain, PathError, PathPoint, Stage

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib"
CORNER = "tt_25C_1p20V"
MADE_FROM = {"library": "a" * 64, "cases": "b" * 64, "deck": "c" * 64, "tcl": "d" * 64}


@pytest.fixture(scope="module")
def cells():
    return characterise.load_cells(kitmod.load_kit())


@pytest.fixture(scope="module")
def cases(cells):
    return paths.load_cases(cells)


def one_stage(cell="sg13g2_inv_4", pin="A", state=(), slew=0.05, load=0.01):
    return Chain("one", (Stage(cell, pin, state),), (slew,), (load,))


def table_value(cell, related, kind, when, i, j):
    """A committed table at its grid point (i, j), with its indices."""
    top = liberty.read(LIBRARY)
    found = [table for pin in top.find("cell", cell)[0].find("pin")
             for timing in pin.find("timing")
             if timing.attribute("related_pin") == related and timing.attribute("when") == when
             for table in timing.find(kind)]
    assert len(found) == 1
    slews = liberty.numbers(found[0].attribute("index_1"), "slews")
    loads = liberty.numbers(found[0].attribute("index_2"), "loads")
    values = np.reshape(liberty.numbers(found[0].attribute("values"), "values"),
                        (len(slews), len(loads)))
    return slews[i], loads[j], float(values[i, j])


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_committed_cases_hold_every_pair_and_the_named_chains(cases):
    assert len(cases.chains) == 66
    names = [chain.name for chain in cases.chains]
    assert names[:3] == ["inv_4.inv_4.A", "inv_4.nand3_1.A", "inv_4.nand3_1.C"]
    issue = cases.chain("issue")
    assert [stage.cell for stage in issue.stages] == ["sg13g2_inv_4", "sg13g2_nand3_1"] * 2 \
        + ["sg13g2_inv_4"]
    assert issue.stages[1].state == (("B", 1), ("C", 1))
    assert (issue.slews, issue.loads) == ((0.06,), (0.05,))
    assert len(cases.chain("inv_4_x11").stages) == 11
    assert [stage.extra for stage in cases.chain("fanout4").stages] == [3, 0]
    inside = cases.chain("inside_a21oi_1_B1")
    assert inside.stages[1].state == (("A1", 0), ("A2", 0))
    assert "issue" in cases.sample
    assert sum(len(cases.chain(name).slews) for name in cases.sample) <= 30


def test_near_and_far_pins_by_channel_hops_in_the_kit_netlist(cases, cells, kit):
    netlist = kit.path("cell_netlist")
    assert paths.receiver_problems(cases, cells, netlist) == []
    hops = paths.channel_hops(netlist, cells["sg13g2_nand3_1"])
    assert hops == {"A": (1, 1), "B": (1, 2), "C": (1, 3)}
    swapped = paths.Cases(cases.path, cases.slews, cases.loads, cases.stage_ns,
                          {"sg13g2_mux2_1": ["S", "A0"]}, [], [], cases.least)
    assert len(paths.receiver_problems(swapped, cells, netlist)) == 3


def test_transistors_are_read_as_drain_gate_and_source(kit, tmp_path):
    netlist = kit.path("cell_netlist")
    assert paths.devices(netlist, "sg13g2_inv_1") == [("Y", "A", "VSS"), ("Y", "A", "VDD")]
    garbled = tmp_path / "cells.spice"
    garbled.write_text(".subckt probe A Y VDD VSS\nXN1 Y A VSS\n.ends\n")
    with pytest.raises(PathError, match="is no transistor"):
        paths.devices(garbled, "probe")
    with pytest.raises(PathError, match="no subcircuit nocell"):
        paths.devices(netlist, "nocell")


@pytest.mark.parametrize("old, new, message", [
    ('"sg13g2_nand3_1 A B=1 C=1"', '"sg13g2_nand3_1 A B=0 C=1"', "no side state"),
    ('"B1", "A2"', '"B1", "B2"', "no switching pin"),
    ('extra  = [3, 0]', 'extra  = [3, 1]', "none on the last"),
    ('chains = ["issue", ', 'chains = [', "lacks chain issue"),
    ('slews = [0.02', 'slews = [-0.02', "positive numbers"),
], ids=["state", "pin", "extra", "sample", "slew"])
def test_garbled_cases_fail(cells, tmp_path, old, new, message):
    text = paths.CASES.read_text()
    assert old in text
    path = tmp_path / "paths.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PathError, match=message):
        paths.load_cases(cells, path)


# ------------------------------------------------------------------------------
# Bound and worst path
# ------------------------------------------------------------------------------

def point(sta_ns, spice_ns=0.625, chain="c", edge="rise", stage=None):
    stages = () if stage is None else (stage,)
    return PathPoint(chain, edge, 0.02, 0.002, (*stages, spice_ns), (*stages, sta_ns),
                     0.05, 0.05)


# 0.6875 and 0.5625 ns lie exactly 10% either side of 0.625 ns in binary
@pytest.mark.parametrize("sta_ns, missed", [
    (0.6875, False), (0.5625, False), (0.625 * 1.10001, True), (0.625 * 0.89999, True),
], ids=["+10%", "-10%", "+10.001%", "-10.001%"])
def test_bound_just_at_and_past_ten_percent(sta_ns, missed):
    found = point(sta_ns)
    assert paths.misses_bound(found.error) is missed
    bench = Bench(CORNER, LIBRARY, [], 0.005, [found], 1, 1, 0, 0.0, 0.0)
    assert bench.misses == ([found] if missed else [])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_path_in_both_orders(order):
    rows = [point(0.65, chain="small"), point(0.55, chain="large")]
    rows = rows if order == 0 else rows[::-1]
    assert paths.worst(rows).chain == "large"
    assert paths.worst([point(0.6875, chain="first"), point(0.5625, chain="second")]
                       ).chain == "first"


def test_worst_of_no_paths_fails():
    with pytest.raises(PathError, match="no paths"):
        paths.worst([])


# ------------------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------------------

REPORT = """\
tresk path i0 {edge}
Startpoint: i0 (input port)
Endpoint: o0 (output port)
Path Group: unconstrained
Path Type: max
       Slew       Delay        Time   Description
----------------------------------------------------------------------------
               0.000000    0.000000 {mark} input external delay
   0.050000    0.000000    0.000000 {mark} i0 (in)
   0.042843    0.062916    0.062916 {out} p0_s0/Y (sg13g2_inv_4)
   0.042843    0.000000    0.062916 {out} o0 (out)
                           0.062916   data arrival time
----------------------------------------------------------------------------
(Path is unconstrained)"""


def report() -> list[str]:
    return "\n".join([REPORT.format(edge="rise", mark="^", out="v"),
                      REPORT.format(edge="fall", mark="v", out="^")]).splitlines()


def test_report_reads_each_arrival_and_end_slew(cells):
    found = paths.read_report(report(), paths.sta_copies([one_stage()]), cells)
    assert found[0, "rise"].arrivals == (0.062916,)
    assert found[0, "fall"].slew == 0.042843


@pytest.mark.parametrize("old, new, message", [
    ("p0_s0/Y", "p0_s9/Y", "no arrival at p0_s0/Y"),
    ("   0.042843    0.062916    0.062916 v p0_s0/Y (sg13g2_inv_4)\n", "", "no arrival"),
    ("0.062916   data arrival time", "0.06x916   data arrival time", "cannot read"),
    ("Path Type: max", "Path Typo: max", "cannot read"),
    ("tresk path i0 fall", "tresk path i1 fall", "not reported"),
    ("(Path is unconstrained)", "Warning: constant net", "Warning"),
    ("0.062916 v o0", "0.062916 ^ o0", "not those of the logic"),
], ids=["wrong pin", "missing row", "garbled arrival", "garbled head", "missing path",
        "warning", "wrong edge"])
def test_report_with_a_missing_or_garbled_line_fails(cells, old, new, message):
    text = "\n".join(report())
    assert old in text
    lines = text.replace(old, new, 1).splitlines()
    with pytest.raises(PathError, match=message):
        paths.read_report(lines, paths.sta_copies([one_stage()]), cells)


def test_report_of_no_path_fails(cells):
    lines = report()
    cut = lines.index("tresk path i0 fall")
    lines = lines[:cut + 1] + ["No paths found."]
    with pytest.raises(PathError, match="i0 fall .*found no path"):
        paths.read_report(lines, paths.sta_copies([one_stage()]), cells)


def test_verilog_ties_side_pins_and_hangs_the_fanout_on_open_wires(cells):
    chain = Chain("fan", (Stage("sg13g2_inv_4", "A", (), 2),
                          Stage("sg13g2_nand3_1", "C", (("A", 1), ("B", 0)))), (0.1,), (0.01,))
    text = paths.verilog(paths.sta_copies([chain]), cells, "probe")
    assert "module probe (i0, o0);" in text
    assert "sg13g2_inv_4 p0_s0 (.Y(p0_n0), .A(i0));" in text
    for j in range(2):
        assert (f"sg13g2_nand3_1 p0_s0_x{j} (.Y(p0_n0_x{j}), .A(1'b1), .B(1'b0), "
                f".C(p0_n0));") in text
        assert f"  wire p0_n0_x{j};" in text
    assert "sg13g2_nand3_1 p0_s1 (.Y(o0), .A(1'b1), .B(1'b0), .C(p0_n0));" in text


# ------------------------------------------------------------------------------
# OpenSTA and ngspice by hand
# ------------------------------------------------------------------------------

def test_opensta_arrival_of_one_stage_is_the_table_entry(cells, tmp_path):
    slew, load, value = table_value("sg13g2_inv_4", "A", "cell_fall", None, 3, 4)
    copies = paths.sta_copies([one_stage(slew=slew, load=load)])
    found = paths.run_sta(LIBRARY, copies, cells, tmp_path / "sta")
    assert abs(found[0, "rise"].arrivals[0] - value) <= 1e-5


def test_opensta_times_the_when_arc_of_the_tied_side_state(cells, tmp_path):
    state = (("A0", 0), ("A1", 1))
    slew, load, value = table_value("sg13g2_mux2_1", "S", "cell_fall", "!A0&A1", 2, 3)
    slowest = table_value("sg13g2_mux2_1", "S", "cell_fall", None, 2, 3)[2]
    assert slowest > value * 1.05
    copies = paths.sta_copies([one_stage("sg13g2_mux2_1", "S", state, slew, load)])
    found = paths.run_sta(LIBRARY, copies, cells, tmp_path / "sta")
    assert abs(found[0, "fall"].arrivals[0] - value) <= 1e-5


def test_ngspice_arrival_of_one_stage_is_the_arc_run_and_is_recorded(kit, typical, cells,
                                                                     tmp_path):
    corner, thresholds = typical
    slew, load = 0.0506222, 0.0122706
    store = jobs.Store(tmp_path / "records")
    setting = characterise.Setting(kit, corner, thresholds, tmp_path / "runs", store=store)
    chain = one_stage(slew=slew, load=load)
    found = paths.run_chain(setting, chain, cells, slew, 4.0)
    arc = characterise.ArcSpec("A", (), "negative_unate")
    for (_, edge), measured in zip(paths.copies_of(chain), found):
        stop = setting.start_ns + thresholds.ramp(slew, edge) + 4.0
        direct = characterise.simulate(
            characterise.Setting(kit, corner, thresholds, tmp_path / "arc"),
            cells["sg13g2_inv_4"], arc, edge, slew, [load], stop, f"arc_{edge}")[0]
        assert measured.arrivals[0] == pytest.approx(direct.delay, rel=0.005)
    assert paths.run_chain(setting, chain, cells, slew, 4.0) == found
    assert (store.made, store.reused) == (1, 1)


def test_a_node_that_has_not_settled_by_the_stop_fails_with_its_log(kit, typical, cells,
                                                                    tmp_path):
    corner, thresholds = typical
    setting = characterise.Setting(kit, corner, thresholds, tmp_path / "runs")
    chain = one_stage("sg13g2_nand3_1", "C", (("A", 1), ("B", 1)), 0.02, 0.1)
    with pytest.raises(PathError, match=r"ngspice\.log: .*(not found|not within)"):
        paths.run_chain(setting, chain, cells, 0.02, 0.05)


def test_a_failed_opensta_run_names_its_log_which_is_kept(cells, tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text("library (garbled) {\n")
    log = tmp_path / "sta" / "sta.log"
    with pytest.raises(PathError) as failure:
        paths.run_sta(library, paths.sta_copies([one_stage()]), cells, tmp_path / "sta")
    message = str(failure.value)
    assert message.startswith(f"OpenSTA on {library}: {log}: sta exited with 1: ")
    assert log.is_file() and message.split(": ", 4)[-1] in log.read_text()


@pytest.mark.parametrize("entry, message", [
    ([[0.1, 0.2], 0.05], None),
    ([[0.1, 0.2, 0.3], 0.05], "not 2 arrivals"),
    ([[0.1], 0.05], "not 2 arrivals"),
    ([[0.1, 0.2], "0.05"], "not 2 arrivals"),
    ([[0.1, "0.2"], 0.05], "not 2 arrivals"),
    ([[0.1, 0.2]], "not 2 arrivals"),
], ids=["whole", "one arrival too many", "one too few", "slew as text", "arrival as text",
        "no slew"])
def test_a_record_of_other_arrivals_or_no_slew_is_refused(tmp_path, entry, message):
    where = tmp_path / "record.json"
    if message is None:
        found = paths._measured([entry, entry], 2, 2, where)
        assert found == [paths.Measured((0.1, 0.2), 0.05)] * 2
        return
    with pytest.raises(jobs.JobError, match=message):
        paths._measured([[[0.1, 0.2], 0.05], entry], 2, 2, where)
    with pytest.raises(jobs.JobError, match="no list of 2 copies"):
        paths._measured([entry], 2, 2, where)


def test_a_library_of_other_thresholds_is_refused(kit, typical, tmp_path):
    text = LIBRARY.read_text().replace("input_threshold_pct_rise : 50",
                                       "input_threshold_pct_rise : 40", 1)
    library = tmp_path / "other.lib"
    library.write_text(text)
    with pytest.raises(PathError, match="thresholds differ"):
        paths.same_thresholds(library, typical[1])


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def bench():
    chains = [Chain("a.b.C", (), (0.02,), (0.002,)), Chain("issue", (), (0.06,), (0.05,))]
    points = [point(0.65, chain="a.b.C", stage=0.1), point(0.6, chain="a.b.C", edge="fall"),
              point(0.7, chain="issue", stage=0.2), point(0.64, chain="issue", edge="fall")]
    return Bench(CORNER, LIBRARY, chains, 0.005, points, 2, 1, 1, 3.0, 4.0), chains


def written(tmp_path):
    path = tmp_path / "paths_tt_25C_1p20V.rst"
    paths.write_results(path, bench()[0], MADE_FROM, "probe")
    return path


def test_results_round_trip(tmp_path):
    path = written(tmp_path)
    found = paths.read_results(path)
    assert found.corner == CORNER
    assert found.made_from == MADE_FROM
    assert found.errors == {("a.b.C", "rise"): 4.0, ("a.b.C", "fall"): -4.0,
                            ("issue", "rise"): 12.0, ("issue", "fall"): 2.4}
    assert found.stages[("a.b.C", "rise")] == 0.0 and found.stages[("a.b.C", "fall")] is None
    text = path.read_text()
    assert text.startswith(".. Written by `probe`; do not edit.\n")
    assert "worst end error in range is +12.000% (issue, input rise" in text
    assert paths.committed_problems(found, bench()[1], 0.005, {}) == [
        "issue rise misses the bound (+12.000%)"]


def test_the_runs_line_counts_the_runs_of_the_start_that_wrote_it(tmp_path):
    path = tmp_path / "paths.rst"
    made = dataclasses.replace(bench()[0], runs=5, made=2, read=3)
    paths.write_results(path, made, MADE_FROM, "probe")
    runs = [line for line in path.read_text().splitlines() if line.startswith("Runs:")]
    assert runs == ["Runs: 5 ngspice runs and one OpenSTA run. The start of the command that "
                    "wrote this file made 2 of the ngspice runs and read 3 from the records of "
                    "earlier starts and commands, in 3 s of child CPU time and 4 s wall."]


def test_paths_in_and_out_of_range_stand_in_rows_of_their_own(tmp_path):
    # fan: an open extra copy at 0.002 pF, out of range; one loaded at 0.02 pF
    stages = (Stage("sg13g2_inv_4", "A", (), 1), Stage("sg13g2_inv_4", "A", ()))
    fan = Chain("fan", stages, (0.02,), (0.002, 0.02), loaded=True)
    chains = [fan, Chain("issue", (), (0.06,), (0.05,))]
    points = []
    for load, error_ns in ((0.002, 0.70), (0.02, 0.66)):
        for edge in EDGES:
            found = dataclasses.replace(point(error_ns, chain="fan", edge=edge), load=load,
                                        in_range=fan.in_range(load, 0.005))
            points.append(found)
    points += [point(0.63, chain="issue"), point(0.62, chain="issue", edge="fall")]
    path = tmp_path / "paths.rst"
    paths.write_results(path, Bench(CORNER, LIBRARY, chains, 0.005, points, 2, 0, 2, 1.0, 1.0),
                        MADE_FROM, "probe")
    found = paths.read_results(path)
    assert found.errors[("fan", "rise")] == pytest.approx(5.6, abs=1e-3)
    assert found.outside == {("fan", "rise"): pytest.approx(12.0, abs=1e-3),
                             ("fan", "fall"): pytest.approx(12.0, abs=1e-3)}
    assert "receivers that drive 5 fF or more" in path.read_text()

    # out of range past the bound, listed with its figure or not
    assert paths.committed_problems(found, chains, 0.005, {}) == [
        "fan fall lies out of range past the bound (+12.000%) and is not listed",
        "fan rise lies out of range past the bound (+12.000%) and is not listed"]
    listed = {("fan", edge): "out of range: worst end error +12.000%" for edge in EDGES}
    assert paths.committed_problems(found, chains, 0.005, listed) == []
    listed[("fan", "rise")] = "out of range: worst end error +11.9%"
    assert paths.committed_problems(found, chains, 0.005, listed) == [
        "fan rise is listed without its figure +12.000%"]
    # the same paths in range once the fit set's least load falls below 2 fF
    assert paths.committed_problems(found, chains, 0.002, {}) == [
        "fan fall is marked out of range against the cases",
        "fan rise is marked out of range against the cases"]


def test_listed_out_of_range_path_within_the_bound_fails():
    stages = (Stage("sg13g2_inv_4", "A", (), 1), Stage("sg13g2_inv_4", "A", ()))
    chains = [Chain("fan", stages, (0.02,), (0.002,))]
    found = paths.ReadResults(CORNER, {}, {}, {}, {("fan", "rise"): -9.9, ("fan", "fall"): 10.0})
    listed = {("fan", "rise"): "out of range: -9.900%", ("gone", "rise"): "x"}
    assert paths.committed_problems(found, chains, 0.005, listed) == [
        "fan rise is listed but lies within the bound (-9.900%)",
        "gone rise is listed but has no results out of range"]


def test_listed_paths_of_one_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text("tresk:path:ss_25C_1p08V/fanout4/fall  out of range: -10.640%\n"
                    "tresk:path:ss_m40C_1p08V/fanout4/fall  out of range: -11.107%\n")
    assert paths.listed_paths(drivers.read_pending(path), "ss_25C_1p08V") == {
        ("fanout4", "fall"): "out of range: -10.640%"}


def test_committed_check_names_a_missing_and_an_extra_chain(tmp_path):
    found = paths.read_results(written(tmp_path))
    chains = [Chain("a.b.C", (), (0.02,), (0.002,)), Chain("other", (), (0.02,), (0.002,))]
    assert paths.committed_problems(found, chains, 0.005, {}) == [
        "other fall has no results in range", "other rise has no results in range",
        "issue fall is no chain of the cases", "issue rise is no chain of the cases"]


@pytest.mark.parametrize("old, new, message", [
    ("- tcl sha256 " + "d" * 64 + "\n", "", "digests of"),
    ("Timed paths at", "Paths at", "no title"),
    ("+12.000", "+12.0x0", "cannot be read"),
    ("a.b.C  fall", "a.b.C  rise", "listed twice in range"),
    ("a.b.C  fall  1      in", "a.b.C  fall  1      up", "neither in nor out"),
    ("issue  fall  1 ", "issue  fall  x  1 ", "cannot read"),
    ("chain  edge  paths", "chain  edges  paths", "missing"),
], ids=["digest missing", "title missing", "garbled figure", "row twice", "range garbled",
        "extra column", "header"])
def test_garbled_results_fail(tmp_path, old, new, message):
    path = written(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PathError, match=message):
        paths.read_results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(PathError, match="missing"):
        paths.read_results(tmp_path / "none.rst")


def test_a_development_run_is_never_written(kit, tmp_path):
    with pytest.raises(PathError, match="only the committed cases"):
        paths.corner_job(kit, CORNER, tmp_path, True, 1, cases=tmp_path / "paths.toml",
                         runs=tmp_path / "runs")
    with pytest.raises(PathError, match="only the committed cases"):
        paths.corner_job(kit, CORNER, tmp_path, True, 1, runs=tmp_path / "runs",
                         library_dir=tmp_path)


# ------------------------------------------------------------------------------
# Range of a chain
# ------------------------------------------------------------------------------

def test_range_rule_from_the_fit_set_just_at_and_past_its_least_load(cases):
    least = receiver.load_fit().loads[0]
    assert cases.least == least == 0.005
    open_copies, loaded = cases.chain("fanout4"), cases.chain("fanout4_loaded")
    assert not any(open_copies.in_range(load, least) for load in (0.002, 0.02, 0.1))
    assert loaded.in_range(least, least) and loaded.in_range(0.1, least)
    assert not loaded.in_range(least * (1 - 1e-9), least)
    # no other chain has an extra copy, so every path of theirs is in range
    assert all(chain.in_range(load, least) for chain in cases.chains
               if chain.name not in ("fanout4", "fanout4_loaded") for load in (0.0, 1.0))


def test_cases_without_a_fit_set_fail(tmp_path, cells):
    with pytest.raises(paths.PathError, match="fit set cannot be read"):
        paths.load_cases(cells, fit=tmp_path / "none.toml")


def test_loaded_that_is_not_a_truth_value_fails(tmp_path, cells):
    text = paths.CASES.read_text().replace("loaded = true", 'loaded = "yes"')
    path = tmp_path / "paths.toml"
    path.write_text(text)
    with pytest.raises(paths.PathError, match="loaded is not true or false"):
        paths.load_cases(cells, path)


def test_loaded_extra_copies_take_the_final_load_in_both_tools(cases, cells, kit, typical,
                                                               tmp_path):
    corner, thresholds = typical
    chain = cases.chain("fanout4_loaded")
    setting = characterise.Setting(kit, corner, thresholds, tmp_path)
    deck = paths.path_deck(setting, chain, cells, 0.02, 10.0)
    assert "c0_0_x2 p0_0_x2 0 2f" in deck
    assert "c0_0_x0" not in paths.path_deck(setting, cases.chain("fanout4"), cells, 0.02, 10.0)
    copy = paths.sta_copies([chain])[4]
    assert paths.extra_nets(copy) == ["p4_n0_x0", "p4_n0_x1", "p4_n0_x2"]
    assert "sg13g2_inv_4 p4_s0_x2 (.Y(p4_n0_x2), .A(p4_n0));" in paths.verilog([copy], cells)


# ------------------------------------------------------------------------------
# The open fan-out, slew value against edge shape
# ------------------------------------------------------------------------------

OPEN_FAN_OUT = """vin in 0 {source}
x1 a in vdd 0 sg13g2_inv_4
x2 o a vdd 0 sg13g2_inv_4
xe1 e1 a vdd 0 sg13g2_inv_4
xe2 e2 a vdd 0 sg13g2_inv_4
xe3 e3 a vdd 0 sg13g2_inv_4
co o 0 20f"""

LIBRARY_EDGE = """vin a 0 {source}
x2 o a vdd 0 sg13g2_inv_4
co o 0 20f"""


def test_open_fan_out_miss_splits_into_slew_value_and_edge_shape(kit, typical, tmp_path):
    # fanout4 at 0.02 ns, falling input, 20 fF: the second stage from the real
    # first-stage edge, from the library's edge at the real slew, and from the
    # library's edge at the table's slew
    import string
    from tresk import ngspice, waveform
    corner, thresholds = typical
    setting = characterise.Setting(kit, corner, thresholds, tmp_path,
                                   waveform=characterise.read_waveform(
                                       characterise.load_settings()))
    template = string.Template((Path(__file__).parent / "cases" / "fanout_edge.sp").read_text())

    def run(label, stages):
        deck = template.substitute(label=label, models=kit.path("models"),
                                   section=kit.section(corner.process),
                                   netlist=kit.path("cell_netlist"), temp=f"{corner.temp:g}",
                                   vdd=f"{corner.vdd:g}", stages=stages)
        raw = ngspice.read_raw(ngspice.run(kit, deck, tmp_path / label).raw)

        def at(node, share, edge):
            return waveform.crossing(raw.time, raw[f"v({node})"], share * corner.vdd, edge,
                                     after=setting.start_ns * 1e-9)
        return at

    real = run("real", OPEN_FAN_OUT.format(source=setting.source(0.02, "fall")))
    slew = real("a", 0.8, "rise") - real("a", 0.2, "rise")
    real_delay = real("o", 0.5, "fall") - real("a", 0.5, "rise")

    library = paths.library_path("tt_25C_1p20V")
    pin = liberty.read(library).find("cell", "sg13g2_inv_4")[0].find("pin", "A")[0]
    value = float(pin.attribute("rise_capacitance"))
    table_slew = characterise.library_value(library, "sg13g2_inv_4", "A", "rise_transition",
                                            0.02, 4 * value)
    delays = []
    for label, value in (("real_slew", slew * 1e9), ("table_slew", table_slew)):
        stage = run(label, LIBRARY_EDGE.format(source=setting.source(value, "rise")))
        delays.append(stage("o", 0.5, "fall") - stage("a", 0.5, "rise"))
    shape, value = real_delay - delays[0], delays[0] - delays[1]
    # the table's slew is short by about 30%, and each part holds over a third of the miss
    assert table_slew < 0.8 * slew * 1e9
    assert shape > 0.35 * (shape + value) and value > 0.35 * (shape + value)
