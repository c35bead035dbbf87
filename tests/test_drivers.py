# ==============================================================================
# test_drivers.py  Held-out set, worst figures and results of the driver bench
# ==============================================================================

import dataclasses
import json
import math
import re
import types

import pytest

from tresk import characterise, driver, drivers, jobs, playback
from tresk import kit as kitmod
from tresk.characterise import ArcSpec
from tresk.driver import ArcFit, Between, Table
from tresk.drivers import BenchError, CornerBench, Played
from tresk.driver import Edge

PS = 1e-12


# ------------------------------------------------------------------------------
# Held-out set
# ------------------------------------------------------------------------------

def test_committed_heldout_set_reads():
    points = drivers.load_heldout()
    assert len(points) == 13
    assert (0.005, "straight_metal1_2um") in points
    assert (0.1118, "branch_metal2_500um_2sinks") in points
    # every slew but the fastest lies between two fit slews
    from tresk import driver
    slews = driver.fit_grid(0.3)[0]
    for slew, _ in points:
        assert slew == slews[0] or not any(math.isclose(slew, s, rel_tol=1e-3) for s in slews)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[[point]\nslew = 1", "Expected"),
    ("[[point]]\nslew = -1.0\ncases = ['a']\n", "not a positive number"),
    ("[[point]]\nslew = 'fast'\ncases = ['a']\n", "not a positive number"),
    ("[[point]]\nslew = 0.1\ncases = []\n", "lists no cases"),
    ("[[point]]\nslew = 0.1\ncases = ['a', 'a']\n", "listed twice"),
    ("[[point]]\nslew = 0.1\ncases = ['nocase']\n", "is not a wire case"),
    ("", "no held-out points"),
], ids=["missing", "garbled", "negative slew", "text slew", "no cases", "twice", "unknown",
        "empty"])
def test_garbled_heldout_set_fails(tmp_path, text, message):
    path = tmp_path / "heldout.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        drivers.load_heldout(path, known=["a"])


# ------------------------------------------------------------------------------
# Worst figures
# ------------------------------------------------------------------------------

def fit(cell="sg13g2_inv_4", label="A", edge="rise", between=0.4):
    table = Table([0.01, 1.0], [0.001, 0.1], [[0, 0], [0, 0]], [[1, 1], [1, 1]], [[1, 1], [1, 1]])
    return ArcFit(cell, ArcSpec(label, (), "negative_unate"), edge, table, 0.0, 0,
                  Between(between, 0.1, 0.01, "delay", 10))


def row(node, playback_ps, model_ps=None, transistor_ps=(100.0, 50.0), in_range=True,
        edge="rise", slew=0.005):
    """A node's row; figures are (delay, slew) in ps, the model's those of the
    playback unless given."""
    model_ps = model_ps or playback_ps
    return playback.Row("case", "sg13g2_inv_4", "A", "fall", edge, slew * 1e-9, node, 0.01,
                        Edge(transistor_ps[0] * PS, transistor_ps[1] * PS),
                        Edge(playback_ps[0] * PS, playback_ps[1] * PS),
                        Edge(model_ps[0] * PS, model_ps[1] * PS), in_range)


def played(case, delay_ps, in_range=True, cell="sg13g2_inv_4", edge="rise", slew=0.005,
           sinks=None, near_ps=(100.0, 50.0)):
    """A point whose sink has a transistor delay of 100 ps and the given model
    delays, slews equal, and whose near end meets the cell unless told."""
    sinks = sinks or [row("snk0", (delay_ps, 50.0), in_range=in_range, edge=edge, slew=slew)]
    rows = [row(playback.NEAR, near_ps, in_range=in_range, edge=edge, slew=slew)] + sinks
    return Played(cell, "A", edge, slew, case, 0.01, 0.008, rows)


def bench(points, fits=None):
    return CornerBench("tt_25C_1p20V", fits or [fit()], points, 15, len(points), 12, 6,
                       10.0, 2.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_of_an_arc_in_both_orders(order):
    points = [played("short", 103.0), played("long", 107.0)]
    if order:
        points.reverse()
    arcs = drivers.arc_results(bench(points))
    assert len(arcs) == 1
    assert arcs[0].case == "long" and arcs[0].ratio == pytest.approx(7 / 5, rel=1e-9)
    assert arcs[0].playback[0] == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_figures_beside_the_worst_ratio_are_those_of_its_point_and_sink(order):
    # a 10 ps slew 0.9 ps off is +9% but inside the 2 ps floor (ratio 0.45); the
    # worst ratio is a +6% delay at snk1 of the long wire, whose slew is +1%
    short = played("short", None, sinks=[row("snk0", (100.5, 10.9), transistor_ps=(100, 10))])
    long = played("long", None, sinks=[row("snk0", (101.0, 50.0)),
                                       row("snk1", (106.0, 50.5), (98.0, 51.5))])
    points = [short, long] if order else [long, short]
    arc, = drivers.arc_results(bench(points))
    assert (arc.case, arc.node) == ("long", "snk1")
    assert arc.ratio == pytest.approx(6 / 5, rel=1e-9)
    assert arc.playback == pytest.approx((6.0, 1.0), rel=1e-9)
    assert arc.model == pytest.approx((-2.0, 3.0), rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_sink_of_a_point_in_both_orders(order):
    sinks = [row("snk0", (102.0, 50.0)), row("snk1", (100.0, 47.0))]
    if order:
        sinks.reverse()
    arc, = drivers.arc_results(bench([played("long", None, sinks=sinks)]))
    assert arc.node == "snk1" and arc.ratio == pytest.approx(3 / 2.5, rel=1e-9)
    assert arc.playback == pytest.approx((0.0, -6.0), abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_near_end_in_both_orders(order):
    points = [played("short", 101.0, near_ps=(103.0, 50.0)),
              played("long", 101.0, near_ps=(100.0, 56.0))]
    if order:
        points.reverse()
    arc, = drivers.arc_results(bench(points))
    assert arc.near == pytest.approx(6 / 2.5, rel=1e-9)
    assert arc.ratio == pytest.approx(1 / 5, rel=1e-9)


def test_near_end_past_the_bound_leaves_the_arc_shipped(tmp_path):
    points = [played("long", 104.0, near_ps=(110.0, 50.0))]
    arcs = drivers.arc_results(bench(points))
    assert arcs[0].near == pytest.approx(2.0, rel=1e-9)
    assert drivers.misses_of(arcs) == []
    path = tmp_path / "drivers_tt_25C_1p20V.rst"
    drivers.write_results(path, bench(points), MADE_FROM, "probe")
    found = drivers.read_results(path)
    assert found.near[RISE] == pytest.approx(2.0, rel=1e-3)
    assert drivers.committed_problems(found, {RISE}, {RISE}, {}) == []


def test_point_without_its_near_end_fails():
    point = played("long", 101.0)
    point.rows = point.sinks()
    with pytest.raises(BenchError, match="0 near-end rows"):
        drivers.arc_results(bench([point]))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_of_a_case_in_both_orders(order):
    points = [played("long", 103.0), played("long", 108.0, edge="fall")]
    if order:
        points.reverse()
    (case, slew, inside, outside, ratio, where), = drivers.case_results(
        bench(points, [fit(), fit(edge="fall")]))
    assert (case, inside, outside, where) == ("long", 2, 0, "sg13g2_inv_4 A fall")
    assert ratio == pytest.approx(8 / 5, rel=1e-9)


def test_points_out_of_range_gate_nothing():
    points = [played("short", 101.0), played("long", 150.0, in_range=False)]
    arc, = drivers.arc_results(bench(points))
    assert arc.inside == 1 and arc.outside == 1
    assert arc.ratio == pytest.approx(1 / 5, rel=1e-9)


def test_arc_with_no_point_in_range_fails():
    with pytest.raises(BenchError, match="no point lies inside"):
        drivers.arc_results(bench([played("long", 150.0, in_range=False)]))


@pytest.mark.parametrize("delay, between, missed", [
    (105.0, 0.4, False), (105.001, 0.4, True), (101.0, 1.0, False), (101.0, 1.001, True),
    (101.0, float("nan"), True),
], ids=["at the bound", "past the bound", "between at the bound", "between past it",
        "between not measured"])
def test_misses_just_at_and_past_each_limit(delay, between, missed):
    arcs = drivers.arc_results(bench([played("long", delay)], [fit(between=between)]))
    assert bool(drivers.misses_of(arcs)) is missed


PENDING = re.compile(r"held-out ratio (\S+) \((\S+) (\S+) at (\S+) ns; playback (\S+)% delay, "
                     r"(\S+)% slew; model (\S+)%, (\S+)%\)$")


@pytest.mark.parametrize("playback_ps, model_ps", [
    ((107.0, 51.0), (104.0, 48.5)),
    ((101.0, 54.0), (102.5, 53.0)),
], ids=["delay errors larger", "slew errors larger"])
def test_pending_row_holds_each_figure_of_its_point(playback_ps, model_ps):
    # every error differs from every other, so a figure taken from the wrong
    # place shows
    sinks = [row("snk0", (100.5, 50.0)), row("snk1", playback_ps, model_ps)]
    points = [played("short", 101.0), played("long", None, sinks=sinks, slew=0.2717)]
    arc, = drivers.arc_results(bench(points))
    (key, reason), = drivers.misses_of([arc])
    assert key == RISE
    found = PENDING.fullmatch(reason)
    assert found, reason
    ratio, case, node, slew, *errors = found.groups()
    expected = [100 * (value - reference) / reference for value, reference in
                zip(playback_ps + model_ps, (100.0, 50.0, 100.0, 50.0))]
    assert len(set(expected)) == 4
    assert (case, node, float(slew)) == ("long", "snk1", 0.2717)
    assert ratio == f"{arc.ratio:.3f}"
    assert [float(error) for error in errors] == pytest.approx(expected, abs=0.005)
    assert errors == [f"{value:+.2f}" for value in arc.playback + arc.model]


def test_pending_row_of_another_points_file_names_it():
    arcs = drivers.arc_results(bench([played("long", 107.0)]))
    (_, reason), = drivers.misses_of(arcs, DEV)
    assert reason.startswith("ratio on driver_dev.toml 1.400 (long snk0 at 0.005 ns;")


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------

MADE_FROM = {"library": "a" * 64, "tables": "b" * 64, "decks": "c" * 64, "heldout": "d" * 64,
             "wires": "e" * 64}
RISE, FALL = ("sg13g2_inv_4", "A", "rise"), ("sg13g2_inv_4", "A", "fall")
DEV = drivers.ROOT / "tests" / "cases" / "driver_dev.toml"


def written(tmp_path):
    points = [played("short", 103.0), played("long", 107.0),
              played("long", 99.0, edge="fall", near_ps=(102.0, 50.0)),
              played("huge", 200.0, in_range=False)]
    path = tmp_path / "drivers_tt_25C_1p20V.rst"
    drivers.write_results(path, bench(points, [fit(), fit(edge="fall")]), MADE_FROM, "probe")
    return path


def test_results_round_trip(tmp_path):
    path = written(tmp_path)
    found = drivers.read_results(path)
    assert found.corner == "tt_25C_1p20V"
    assert found.made_from == MADE_FROM
    assert found.arcs == {RISE: pytest.approx(1.4, rel=1e-3), FALL: pytest.approx(0.2, rel=1e-3)}
    assert found.near == {RISE: 0.0, FALL: pytest.approx(0.4, rel=1e-3)}
    assert found.between[FALL] == pytest.approx(0.4, rel=1e-3)
    assert found.cases[("long", 0.005)] == pytest.approx(1.4, rel=1e-3)
    assert math.isnan(found.cases[("huge", 0.005)])
    text = path.read_text()
    assert "made 12 of them and read 6 from the records" in text
    assert "1. Worst held-out error of each arc and output edge\n" in text


OLD_LAYOUT = """\
Driver models at tt_25C_1p20V
==============================

- library sha256 {a}
- tables sha256 {b}
- decks sha256 {c}
- heldout sha256 {d}

============  ===  ====  ==  ===  =====  =======  =======  ========  ========  =======  ====  =======
cell          arc  edge  in  out  ratio  play_d%  play_s%  model_d%  model_s%  between  case  slew_ns
============  ===  ====  ==  ===  =====  =======  =======  ========  ========  =======  ====  =======
sg13g2_inv_4  A    rise  13  0    1.250  +3.37    -2.82    +3.10     -2.84     0.455    long  0.2717
============  ===  ====  ==  ===  =====  =======  =======  ========  ========  =======  ====  =======

====  =======  ==  ===  =====  ==================
case  slew_ns  in  out  ratio  worst_arc
====  =======  ==  ===  =====  ==================
long  0.2717   2   0    1.250  sg13g2_inv_4:A:rise
====  =======  ==  ===  =====  ==================
""".format(a="a" * 64, b="b" * 64, c="c" * 64, d="d" * 64)


def test_results_of_the_layout_before_the_near_column_fail(tmp_path):
    path = tmp_path / "old.rst"
    path.write_text(OLD_LAYOUT)
    with pytest.raises(BenchError, match="not of the library, tables, decks, points and wires"):
        drivers.read_results(path)
    path.write_text(OLD_LAYOUT.replace("- decks", "- wires sha256 " + "e" * 64 + "\n- decks"))
    with pytest.raises(BenchError, match="table with columns cell arc edge .* near .* missing"):
        drivers.read_results(path)


@pytest.mark.parametrize("old, new, message", [
    ("- decks sha256 " + "c" * 64 + "\n", "", "digests of"),
    ("Driver models at", "Drivers at", "no title"),
    ("1.400", "1.4x0", "cannot be read"),
    ("0.400  0.400", "0.400  0.4x0", "cannot be read"),
    ("sg13g2_inv_4  A    fall", "sg13g2_inv_4  A    rise", "listed twice"),
    ("short", "short extra", "cannot read"),
    ("snk0 ", "", "cannot read"),
], ids=["digest missing", "title missing", "garbled figure", "garbled near",
        "arc twice", "extra column", "node missing"])
def test_garbled_results_fail(tmp_path, old, new, message):
    path = written(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        drivers.read_results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        drivers.read_results(tmp_path / "none.rst")


def kit_with_lef(kit, path):
    return dataclasses.replace(kit, settings={**kit.settings, "tech_lef": str(path)})


def test_wire_digest_follows_the_technology_lef(kit, tmp_path):
    names = ["straight_metal2_100um"]
    lef = kit.path("tech_lef")
    copy = tmp_path / lef.name
    copy.write_bytes(lef.read_bytes())
    assert drivers.wire_digest(kit_with_lef(kit, copy), names) == drivers.wire_digest(kit, names)

    text = lef.read_text()
    width = re.search(r"^\s*WIDTH\s+(\S+)\s*;", text, re.M)
    assert width is not None
    copy.write_text(text[:width.start(1)] + f"{float(width.group(1)) + 0.001:g}"
                    + text[width.end(1):])
    assert drivers.wire_digest(kit_with_lef(kit, copy), names) != drivers.wire_digest(kit, names)


def test_wire_digest_without_the_technology_lef_fails(kit, tmp_path):
    with pytest.raises(kitmod.KitError, match="kit file missing"):
        drivers.wire_digest(kit_with_lef(kit, tmp_path / "none.lef"), ["straight_metal2_100um"])


def test_digest_of_a_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        drivers.digest(tmp_path / "none.lib")


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

def test_a_development_run_is_never_written(kit, tmp_path):
    refused = [dict(points=DEV), dict(level=0.8),
               dict(wires=drivers.Wires(values="lef")),
               dict(wires=drivers.Wires(values="hrhc")),
               dict(wires=drivers.Wires(cases=tmp_path / "wires.toml")),
               dict(wires=drivers.Wires(gds=tmp_path)),
               dict(wires=drivers.Wires(record=tmp_path / "sections.toml"))]
    for options in refused:
        with pytest.raises(BenchError, match="only the held-out set"):
            drivers.corner_job(kit, "tt_25C_1p20V", None, tmp_path, True, 1,
                               runs=tmp_path / "runs", **options)


def test_the_primary_set_by_name_is_the_committed_wire_source(kit, tmp_path):
    assert drivers.Wires().committed(kit)
    assert drivers.Wires(values="magic").committed(kit)
    assert not drivers.Wires(values="lef").committed(kit)
    assert not drivers.Wires(record=tmp_path / "sections.toml").committed(kit)


def test_a_run_of_some_cells_is_never_written(kit, tmp_path):
    with pytest.raises(BenchError, match="every cell at once"):
        drivers.corner_job(kit, "tt_25C_1p20V", ["sg13g2_inv_4"], tmp_path, True, 1,
                           runs=tmp_path / "runs")


def test_development_cases_are_not_held_out():
    held = {case for _, case in drivers.load_heldout()}
    dev = {case for _, case in drivers.load_heldout(DEV)}
    assert dev and not dev & held


@pytest.fixture
def stub_bench(monkeypatch):
    """corner_job on a made-up bench; the points it was asked for are kept."""
    asked = []

    def made_up(kit, corner, cells, runs, workers, points, **options):
        asked.append((corner, points, options))
        found = [played("long", 103.0), played("long", 99.0, edge="fall")]
        return dataclasses.replace(bench(found, [fit(), fit(edge="fall")]), corner=corner)

    monkeypatch.setattr(drivers, "bench_corner", made_up)
    return asked


@pytest.mark.parametrize("points", [drivers.HELDOUT, DEV], ids=["held-out", "development"])
def test_results_name_the_command_and_points_that_were_run(kit, tmp_path, stub_bench,
                                                           points):
    job = drivers.corner_job(kit, "tt_25C_1p20V", None, tmp_path, False, 1, points,
                             runs=tmp_path / "runs")
    assert stub_bench[0][1] == drivers.load_heldout(points)
    text = job.results.read_text()
    found = drivers.read_results(job.results)
    if points == DEV:
        command = "tresk drivers --corner tt_25C_1p20V --points tests/cases/driver_dev.toml"
        assert found.made_from["points"] == drivers.digest(DEV)
        assert "heldout" not in found.made_from and "held-out" not in text
        assert "1. Worst error on driver_dev.toml of each arc and output edge\n" in text
    else:
        command = "tresk drivers --corner tt_25C_1p20V"
        assert found.made_from["heldout"] == drivers.digest(drivers.HELDOUT)
        assert "1. Worst held-out error of each arc and output edge\n" in text
    assert text.startswith(f".. Written by `{command}`;")
    assert f"Points: every slew and case of {drivers.shown(points)}, 1 in all." in text
    assert f"# Written by `{command}`;" in job.tables.read_text()


def test_command_names_every_option_that_is_not_the_default(kit, tmp_path):
    plain = drivers.command_line(kit, "ss_125C_1p08V", None, True)
    assert plain == "tresk drivers --corner ss_125C_1p08V --write"
    every = list(characterise.load_cells(kit))
    assert drivers.command_line(kit, "ss_125C_1p08V", every[::-1], False) == \
        "tresk drivers --corner ss_125C_1p08V"
    wires = drivers.Wires(tmp_path / "w.toml", tmp_path / "gds", tmp_path / "s.toml", "lrlc")
    found = drivers.command_line(kit, "tt_25C_1p20V", ["sg13g2_inv_4"], False, DEV, 0.8, wires)
    assert found == (f"tresk drivers --corner tt_25C_1p20V --cells sg13g2_inv_4 --points "
                     f"tests/cases/driver_dev.toml --level 0.8 --cases {tmp_path / 'w.toml'} "
                     f"--gds {tmp_path / 'gds'} --record {tmp_path / 's.toml'} --values lrlc")


def test_run_corners_takes_every_corner_in_table_order(kit, tmp_path, stub_bench):
    seen = []
    found = drivers.run_corners(kit, "all", None, tmp_path, False, 1, DEV,
                                runs=tmp_path / "runs",
                                done=lambda job: seen.append(job.bench.corner))
    assert seen == [job.bench.corner for job in found.jobs] == list(kitmod.corners())
    assert [corner for corner, _, _ in stub_bench] == seen
    assert (found.made, found.read) == (12 * 9, 6 * 9)
    assert found.misses == []
    one = drivers.run_corners(kit, "tt_25C_1p20V", None, tmp_path, False, 1,
                              runs=tmp_path / "runs")
    assert [job.bench.corner for job in one.jobs] == ["tt_25C_1p20V"]


def test_run_corners_lists_each_miss_with_its_corner(kit, tmp_path, monkeypatch):
    def made_up(kit, corner, cells, runs, workers, points, **options):
        return dataclasses.replace(bench([played("long", 106.0)]), corner=corner)

    monkeypatch.setattr(drivers, "bench_corner", made_up)
    found = drivers.run_corners(kit, "ff_25C_1p32V", None, tmp_path, False, 1,
                                runs=tmp_path / "runs")
    miss, = found.misses
    assert miss.startswith("ff_25C_1p32V sg13g2_inv_4 A rise: held-out ratio 1.200 (long snk0")


def test_trees_on_another_value_set_than_the_record_fail(kit):
    from tresk.ladder import LadderError
    with pytest.raises(LadderError, match="not on the magic hrhc values"):
        drivers.case_trees(["straight_metal2_100um"], kit, drivers.Wires(values="hrhc"))
    assert set(drivers.case_trees(["straight_metal2_100um"], kit)) == {"straight_metal2_100um"}


def test_wire_sources_reach_their_readers(kit, tmp_path, monkeypatch):
    seen = {}

    def recorder(name, result):
        def read(*args, **options):
            seen[name] = args + tuple(options.items())
            return result(*args, **options)
        return read

    value_set = types.SimpleNamespace(name="magic hrhc")
    monkeypatch.setattr(drivers.kitmod, "wire_values",
                        recorder("values", lambda kit, name: value_set))
    monkeypatch.setattr(drivers.layout, "load_cases", recorder(
        "cases", lambda path: [types.SimpleNamespace(name="a"), types.SimpleNamespace(name="b")]))
    monkeypatch.setattr(drivers.ladder, "read_record",
                        recorder("record", lambda path, names, values: {"b": 3}))
    monkeypatch.setattr(drivers.extract, "extract_cases", recorder(
        "gds", lambda chosen, gds, stack, layer_map, values, counts:
        [(case, f"tree {case.name}") for case in chosen]))
    wires = drivers.Wires(tmp_path / "w.toml", tmp_path / "gds", tmp_path / "s.toml", "hrhc")
    assert drivers.case_trees(["b"], kit, wires) == {"b": "tree b"}
    assert seen["values"][1] == "hrhc"
    assert seen["cases"] == (tmp_path / "w.toml",)
    assert seen["record"] == (tmp_path / "s.toml", ["b"], ("values", "magic hrhc"))
    assert seen["gds"][1] == tmp_path / "gds" and seen["gds"][4] is value_set
    with pytest.raises(BenchError, match=f"no wire cases \\['c'\\] in {tmp_path / 'w.toml'}"):
        drivers.case_trees(["c"], kit, wires)


def test_primary_value_set_by_default(kit, monkeypatch):
    asked = []

    def stop(kit, name):
        asked.append(name)
        raise kitmod.KitError("stopped")

    monkeypatch.setattr(drivers.kitmod, "wire_values", stop)
    with pytest.raises(kitmod.KitError):
        drivers.case_trees(["straight_metal2_2um"], kit)
    assert asked == [None]


# ------------------------------------------------------------------------------
# Sample
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_sample_worst_in_both_orders_passes_over_points_out_of_range(order):
    points = [played("short", 103.0), played("long", 104.0, near_ps=(120.0, 50.0)),
              played("huge", 150.0, in_range=False)]
    fits = [fit(between=0.3), fit(edge="fall", between=0.7)]
    if order:
        points.reverse()
        fits.reverse()
    ratio, between = drivers.sample_worst(bench(points, fits))
    assert ratio == pytest.approx(4 / 5, rel=1e-9)
    assert between == 0.7


def test_sample_with_no_sink_in_range_fails():
    with pytest.raises(BenchError, match="no sink of the sample"):
        drivers.sample_worst(bench([played("huge", 150.0, in_range=False)]))


# ------------------------------------------------------------------------------
# Run records of a small bench
# ------------------------------------------------------------------------------

def small_bench(kit, runs):
    return drivers.bench_corner(kit, "tt_25C_1p20V", ["sg13g2_inv_4"], runs, 4,
                                points=[(0.005, "straight_metal2_2um")])


def figures(found):
    return ([(fit.table, fit.residual, fit.between) for fit in found.fits],
            [(point.effective, point.rows) for point in found.played])


def test_resumed_bench_makes_only_the_runs_without_records(kit, tmp_path, monkeypatch):
    # two fit slews over three loads of sg13g2_inv_4 and one short wire; the
    # slew intervals may still split, which the second bench repeats
    monkeypatch.setattr(driver, "SLEWS", (0.005, 0.04, 2))
    monkeypatch.setattr(driver, "LOADS", 3)
    first = small_bench(kit, tmp_path / "runs")
    records = sorted((tmp_path / "runs" / "records").rglob("*.json"))
    assert first.read == 0 and first.made == len(records)
    assert first.made == first.fit_runs + first.play_runs
    labels = [json.loads(path.read_text())["label"] for path in records]
    cut = [path for path, label in zip(records, labels) if "/play_" in label][:1]
    cut += [path for path, label in zip(records, labels) if "/driver_" in label][:2]
    for path in cut:
        path.unlink()
    again = small_bench(kit, tmp_path / "runs")
    assert (again.made, again.read) == (3, first.made - 3)
    assert figures(again) == figures(first)
    # a truncated record stops the bench with its path
    records[-1].write_text(records[-1].read_text()[:50])
    with pytest.raises(jobs.JobError, match=str(records[-1])):
        small_bench(kit, tmp_path / "runs")


# ------------------------------------------------------------------------------
# Sample verdict
# ------------------------------------------------------------------------------

RISE_KEY, FALL_KEY = ("sg13g2_inv_4", "A", "rise"), ("sg13g2_inv_4", "A", "fall")


def sample_bench(rise_ps, fall_ps, rise_between=0.4, fall_between=0.4):
    points = [played("long", rise_ps), played("long", fall_ps, edge="fall")]
    return bench(points, [fit(between=rise_between), fit(edge="fall", between=fall_between)])


@pytest.mark.parametrize("rise_ps, rise_between, missed", [
    (105.0, 1.0, False), (105.01, 0.4, True), (103.0, 1.001, True)],
    ids=["at the bound", "past the bound", "between past it"])
def test_sample_gates_a_shipped_edge_just_at_and_past_the_bound(rise_ps, rise_between, missed):
    found = drivers.sample_verdict(sample_bench(rise_ps, 150.0, rise_between),
                                   {RISE_KEY}, {FALL_KEY: "held-out ratio 10.000"})
    assert found.missed == missed
    assert found.ratio == pytest.approx((rise_ps - 100.0) / 5, rel=1e-9)
    assert [state for *_, state in found.edges] == ["shipped", "left out and listed"]


@pytest.mark.parametrize("rise_ps, fall_ps", [(104.0, 103.0), (103.0, 104.0)])
def test_sample_takes_the_worst_of_the_shipped_edges_in_both_orders(rise_ps, fall_ps):
    found = drivers.sample_verdict(sample_bench(rise_ps, fall_ps), {RISE_KEY, FALL_KEY}, {})
    assert found.ratio == pytest.approx(4 / 5, rel=1e-9) and not found.missed


def test_sample_edge_neither_shipped_nor_listed_fails():
    found = drivers.sample_verdict(sample_bench(101.0, 101.0), {RISE_KEY}, {})
    assert found.missed
    assert found.problems == ["sg13g2_inv_4 A fall is neither in the driver tables of "
                              "tt_25C_1p20V nor listed as left out"]


def test_sample_that_gates_nothing_fails():
    with pytest.raises(BenchError, match="the sample gates nothing"):
        drivers.sample_verdict(sample_bench(101.0, 101.0), set(),
                               {RISE_KEY: "x", FALL_KEY: "y"})


def test_points_line_counts_each_slew_and_case_once(tmp_path):
    lines = written(tmp_path).read_text().splitlines()
    points = [line for line in lines if line.startswith("Points:")]
    assert len(points) == 1 and points[0].endswith(", 3 in all.")


def test_runs_line_says_what_the_start_that_wrote_it_made_and_read(tmp_path):
    lines = written(tmp_path).read_text().splitlines()
    runs = [line for line in lines if line.startswith("Runs:")]
    assert " ".join(runs) == (
        "Runs: 15 fit runs and 4 playback runs. The start of the command that wrote this "
        "file made 12 of them and read 6 from the records of earlier starts and commands, "
        "in 10 s of child CPU time and 2 s wall.")
