# ==============================================================================
# test_printed.py  Times, counts and digests that the commands print
# ==============================================================================

# Each command runs here on a stubbed bench whose counts and times all differ,
# so a field printed in the place of another is caught. The benches' own
# measurement of a figure is tested beside its line.

import dataclasses
import hashlib
from pathlib import Path
from types import SimpleNamespace

import pytest

from tresk import (characterise, cli, drivers, jobs, ladder, layout, library, paths, peers,
                   receiver, ring, stage)
from tresk import kit as kitmod
from test_drivers import bench as driver_bench, played
from test_ring import made_up_loop, made_up_period, three_inverters

CORNER = "tt_25C_1p20V"


def printed(capsys) -> list[str]:
    return capsys.readouterr().out.splitlines()


def clock(monkeypatch, module, *readings):
    """The module's time.monotonic gives the readings in turn."""
    found = iter(readings)
    monkeypatch.setattr(module, "time", SimpleNamespace(monotonic=lambda: next(found)))


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ------------------------------------------------------------------------------
# characterise
# ------------------------------------------------------------------------------

def corner_result(name, made, reused, cpu, wall, target=None, rows=()):
    thresholds = SimpleNamespace(source="/kit/typ.lib")
    return library.CornerResult(kitmod.corners()[name], thresholds, True, target, list(rows),
                                [], made, reused, cpu, wall, 3)


def stub_corners(monkeypatch, results, wall):
    def characterise_corners(kit, corner, cells, out, runs, workers, done=None):
        for result in results:
            done(result)
        return library.CornersRun(results, wall)

    monkeypatch.setattr(library, "characterise_corners", characterise_corners)


def test_characterise_prints_each_cells_runs_and_time_and_the_corners_totals(
        monkeypatch, capsys, tmp_path):
    row = ("sg13g2_inv_4", 2, "8x9", 123.4, 0.5, "1-2", 37, 12.34)
    result = corner_result(CORNER, 41, 17, 123.4, 56.7, tmp_path / "x.lib", [row])
    stub_corners(monkeypatch, [result], 60.0)
    assert cli.main(["characterise", "--out", str(tmp_path), "--runs", str(tmp_path)]) == 0
    lines = printed(capsys)
    assert lines[2].split() == ["sg13g2_inv_4", "2", "8x9", "123.4", "0.50", "1-2", "37", "12.3"]
    assert lines[3] == ("41 ngspice runs made and 17 read from their records, 123 s of ngspice "
                        "CPU time, 57 s on 3 workers")


def test_characterise_of_every_corner_prints_each_corner_and_the_sum(
        monkeypatch, capsys, tmp_path):
    first = corner_result(CORNER, 41, 17, 123.4, 56.7, tmp_path / "a.lib")
    second = corner_result("ff_125C_1p32V", 8, 29, 20.2, 11.1, tmp_path / "b.lib")
    stub_corners(monkeypatch, [first, second], 70.0)
    monkeypatch.setattr(library.os, "sched_getaffinity", lambda pid: {0, 1, 2, 3, 4})
    assert cli.main(["characterise", "--corner", "all", "--out", str(tmp_path),
                     "--runs", str(tmp_path)]) == 0
    lines = printed(capsys)
    assert lines[-3].split() == [CORNER, "41", "17", "123", "57"]
    assert lines[-2].split() == ["ff_125C_1p32V", "8", "29", "20", "11"]
    # share 143.6 s over 70 s on 3 workers
    assert lines[-1] == ("all corners: 49 runs made, 46 read, 144 s ngspice CPU, 70 s wall on "
                         "3 workers of 5 cores, ngspice share 0.68")


def test_characterise_corners_time_runs_from_start_to_end(monkeypatch, tmp_path):
    clock(monkeypatch, library, 200.0, 212.5)
    monkeypatch.setattr(library, "characterise_corner",
                        lambda *args: corner_result(CORNER, 1, 2, 3.0, 4.0))
    found = library.characterise_corners(kitmod.load_kit(), CORNER, [], tmp_path, tmp_path, 1)
    assert found.wall == 12.5


def test_characterise_corner_measures_runs_time_and_counts(kit, monkeypatch, tmp_path):
    # one cell of 37 runs, the fit set's one driver at 3 slews adding 3
    tables = SimpleNamespace(arcs=[1, 2], slews=[1] * 8, loads=[1] * 9, max_capacitance=0.1234,
                             worst_between=0.5, runs=37,
                             leakage={1: SimpleNamespace(total=1.0),
                                      2: SimpleNamespace(total=2.0)})

    def characterise_cell(setting, spec, grid):
        setting.store.made += 5
        setting.store.reused += 11
        return tables

    monkeypatch.setattr(library, "characterise_cell", characterise_cell)
    monkeypatch.setattr(library.receiver, "fit_drivers", lambda kit, fit: {"sg13g2_inv_4": 1})
    monkeypatch.setattr(library.receiver, "load_fit",
                        lambda path: SimpleNamespace(slews=(0.1, 0.2, 0.3)))
    monkeypatch.setattr(library.receiver, "cell_samples", lambda *args: [])
    monkeypatch.setattr(library.receiver, "tables_of_cells", lambda results: {})
    monkeypatch.setattr(library.receiver, "fit_pins", lambda samples, found: {})
    monkeypatch.setattr(library.receiver, "pin_values", lambda samples: {})
    monkeypatch.setattr(library, "library_cell", lambda *args: None)
    monkeypatch.setattr(library, "charge_values", lambda result: {})
    monkeypatch.setattr(library.liberty, "write", lambda found: "library\n")
    cpu = iter([30.0, 39.5])
    monkeypatch.setattr(library.characterise, "_child_cpu", lambda: next(cpu))
    clock(monkeypatch, library, 100.0, 101.0, 104.5, 110.25)
    found = library.characterise_corner(kit, CORNER, ["sg13g2_inv_4"], tmp_path / "lib",
                                        tmp_path / "runs", 2)
    name, arcs, grid, _, _, leaks, runs, seconds = found.rows[0]
    assert (name, arcs, grid, leaks, runs, seconds) == ("sg13g2_inv_4", 2, "8x9", "1-2", 40, 3.5)
    assert (found.made, found.reused, found.workers) == (5, 11, 2)
    assert (found.cpu, found.wall) == (9.5, 10.25)


# ------------------------------------------------------------------------------
# receivers
# ------------------------------------------------------------------------------

def test_receivers_prints_the_samples_and_runs_of_each_corner(monkeypatch, capsys, tmp_path):
    edges = {"A": {"rise": SimpleNamespace(points=[1] * 3), "fall": SimpleNamespace(points=[1])},
             "B": {"rise": SimpleNamespace(points=[1] * 4), "fall": SimpleNamespace(points=[1])}}
    result = corner_result(CORNER, 41, 17, 0.0, 56.7)
    result.pins = [library.CellPins("sg13g2_nand2_1", edges, {}, {})]

    def run_corners(kit, corner, out, runs, workers, write, command, done=None):
        entry = library.Written(result, [tmp_path / "a.lib"], tmp_path / "a.rst")
        done(entry)
        return [entry]

    monkeypatch.setattr(library, "run_corners", run_corners)
    monkeypatch.setattr(library.receiver, "pin_rows", lambda found: [])
    assert cli.main(["receivers", "--out", str(tmp_path), "--runs", str(tmp_path)]) == 0
    assert printed(capsys)[0] == (f"corner {CORNER}: 9 receiver samples, 41 runs made and 17 "
                                  f"read, 57 s")


def test_receiver_results_are_made_from_the_digests_of_their_files(tmp_path):
    lib, fit = tmp_path / "a.lib", tmp_path / "fit.toml"
    lib.write_text("library (a) {}\n")
    fit.write_text("slews = [0.1]\n")
    assert receiver.made_from(lib, fit) == {"library": sha256(lib), "fit": sha256(fit),
                                            "deck": sha256(receiver.DECK)}


@pytest.mark.parametrize("corner", sorted(kitmod.corners()))
def test_committed_receiver_results_name_the_digests_of_the_committed_files(corner):
    found = receiver.read_results(receiver.results_path(corner))
    assert found.made_from == {"library": sha256(receiver.library_path(corner)),
                               "fit": sha256(receiver.FIT), "deck": sha256(receiver.DECK)}


# ------------------------------------------------------------------------------
# shape
# ------------------------------------------------------------------------------

def test_shape_prints_each_rounds_edges_and_runs(monkeypatch, capsys, tmp_path):
    def fit_shape(kit, runs, workers, rounds, done=None):
        found = [receiver.ShapeRound(characterise.RAMP, 0.0312, 7, 5),
                 receiver.ShapeRound(characterise.RAMP, 0.0046, 11, 3)]
        for entry in found:
            done(entry)
        return found

    monkeypatch.setattr(receiver, "fit_shape", fit_shape)
    assert cli.main(["shape", "--runs", str(tmp_path)]) == 0
    assert printed(capsys)[:3] == ["round: 7 edges, 5 runs made, change 0.0312",
                                   "round: 11 edges, 3 runs made, change 0.0046",
                                   "input edge after 2 rounds ([time, share]):"]


def test_shape_round_counts_its_samples_and_the_runs_it_made(kit, monkeypatch, tmp_path):
    receivers = {"sg13g2_inv_1": "one", "sg13g2_inv_4": "four"}
    monkeypatch.setattr(receiver.characterise, "load_cells", lambda kit: receivers)
    monkeypatch.setattr(receiver, "fit_drivers", lambda kit, fit: {})
    made = iter([2, 3, 4, 6])

    def cell_samples(setting, cell, drivers, fit):
        setting.store.made += next(made)
        return [cell] * (3 if cell == "one" else 4)

    monkeypatch.setattr(receiver, "cell_samples", cell_samples)
    monkeypatch.setattr(receiver, "mean_shape", lambda samples: characterise.RAMP)
    changes = iter([0.5, 0.001])
    monkeypatch.setattr(receiver, "shape_change", lambda old, new: next(changes))
    found = receiver.fit_shape(kit, tmp_path / "runs", 1)
    assert [(entry.samples, entry.made) for entry in found] == [(7, 5), (7, 10)]


# ------------------------------------------------------------------------------
# draw
# ------------------------------------------------------------------------------

def test_draw_prints_the_cases_it_wrote(monkeypatch, capsys, tmp_path):
    table = tmp_path / "wires.toml"
    monkeypatch.setattr(layout, "draw_cases", lambda cases, out: layout.Drawn(
        ["a", "b", "c"], cases, out, "map", "lef"))
    assert cli.main(["draw", "--cases", str(table), "--out", str(tmp_path)]) == 0
    assert printed(capsys) == [f"wrote 3 cases into {tmp_path} from {table}, on the layers of "
                               f"map and the vias of lef"]


# ------------------------------------------------------------------------------
# wires
# ------------------------------------------------------------------------------

class Tree:
    size = 17
    total_cap = 1.5
    scale = {0: 1.0}
    sinks = {"snk0": 16}

    def path_resistance(self, node):
        return 42.0


def test_wires_prints_each_cases_nodes_and_the_spef_messages(monkeypatch, capsys, tmp_path):
    worst = SimpleNamespace(where="rc SPEF with a.lib, one", error=0.01)
    check = ladder.SpefCheck([], ["rc a.lib: warning 1", "rc b.lib: warning 2"], worst)
    run = ladder.WireRun(SimpleNamespace(name="magic"), "8 sections a segment", None, [], [],
                         [(SimpleNamespace(name="one"), Tree())], {}, ("one", 0.01),
                         ("one", 0.02), [tmp_path / "tresk_wires.v"], check)
    monkeypatch.setattr(ladder, "run_wires", lambda *args: run)
    monkeypatch.setattr(ladder.value_sets, "print_table", lambda *args: None)
    assert cli.main(["wires", "--sta", "--out", str(tmp_path)]) == 0
    lines = printed(capsys)
    assert lines[2].split() == ["one", "17", "1.5", "1.0000", "42"]
    assert lines[-6:-4] == check.messages
    assert lines[-2] == "spef_messages = 2"


def test_spef_check_keeps_every_message_of_every_read(kit, monkeypatch, tmp_path):
    libraries = [Path("a.lib"), Path("b.lib")]
    monkeypatch.setattr(ladder, "check_libraries", lambda kit: libraries)
    monkeypatch.setattr(ladder.sta, "report_wires", lambda found, verilog, design, spef, nets: (
        {"one": (1.0, 1.0)}, [f"{Path(spef).stem} {found[0].name}"]))
    net = SimpleNamespace(name="one", tree=SimpleNamespace(total_cap=1.0))
    found = ladder.check_spef(kit, tmp_path, [net])
    assert found.messages == [f"{variant} {library.name}: tresk_wires_{variant} {library.name}"
                              for variant in ladder.spef.VARIANTS for library in libraries]


# ------------------------------------------------------------------------------
# sections
# ------------------------------------------------------------------------------

def convergence(case, chosen, runs, ratio):
    change = ladder.Change(ladder.RuleSource(100.0, 5e-12), "snk0", 1e-10, 1.001e-10,
                           0.1e-12 / ratio)
    return ladder.Convergence(case, chosen, [ladder.Doubling(chosen, change)], runs)


def test_sections_prints_each_cases_runs_and_the_bench_time_and_workers(
        monkeypatch, capsys, tmp_path):
    found = [convergence("one", 16, 6, 0.5), convergence("two", 32, 8, 0.7)]
    rule = ladder.Rule(8, 5, 1.0, 0.05, (ladder.RuleSource(100.0, 5e-12),))
    run = ladder.SectionRun(rule, "magic", "/kit/typ.lib", ladder.Choice(found, [], 14),
                            {"one": 16, "two": 32}, {8: 3, 16: 1, 32: 2}, found[1], 5, 3.27, 4,
                            tmp_path / "sections.toml", tmp_path / "record.toml", True, None)
    monkeypatch.setattr(ladder, "run_sections", lambda *args: run)
    assert cli.main(["sections", "--out", str(tmp_path)]) == 0
    lines = printed(capsys)
    assert [line.split()[:3] for line in lines[2:4]] == [["one", "16", "6"], ["two", "32", "8"]]
    assert lines[5] == "counts: 8 on 3 cases, 16 on 1 cases, 32 on 2 cases"
    assert lines[7:10] == ["sections_max = 32", "sections_above_start = 5",
                           "sections_change_ratio = 0.7"]
    assert lines[10] == "14 ngspice runs in 3.3 s on 4 workers"


def test_sections_time_runs_from_start_to_end(monkeypatch, tmp_path):
    clock(monkeypatch, ladder, 50.0, 58.25)
    values = SimpleNamespace(name="magic")
    monkeypatch.setattr(ladder, "case_set", lambda *args: SimpleNamespace(
        kit=None, names=[], tree=None, values=values))
    rule = ladder.Rule(8, 5, 1.0, 0.05, (ladder.RuleSource(100.0, 5e-12),))
    monkeypatch.setattr(ladder, "load_rule", lambda path: rule)
    monkeypatch.setattr(ladder.liberty, "thresholds",
                        lambda kit, corner: SimpleNamespace(source="typ.lib"))
    found = [convergence("one", 32, 6, 0.5), convergence("two", 8, 4, 0.3),
             convergence("three", 32, 8, 0.7)]
    monkeypatch.setattr(ladder, "choose", lambda *args: ladder.Choice(found, [("a", "x")], 9))
    run = ladder.run_sections(tmp_path, tmp_path, tmp_path, tmp_path / "record.toml",
                              tmp_path / "out", False, 3)
    assert (run.seconds, run.workers, run.choice.runs) == (8.25, jobs.workers(3), 9)
    assert (run.spread, run.above_start, run.largest) == ({8: 1, 32: 2}, 2, 32)


# ------------------------------------------------------------------------------
# stage
# ------------------------------------------------------------------------------

def edge(delay_ps, slew_ps):
    return SimpleNamespace(delay=delay_ps * 1e-12, transition=slew_ps * 1e-12)


def stage_bench(tmp_path, missed):
    row = SimpleNamespace(case="one", source=100.0, slew=5e-12, sink="snk0",
                          ladder=edge(100, 200), model=edge(101, 202), wire=50e-12,
                          elmore=51e-12, two_moment=50.5e-12)
    near = SimpleNamespace(case="one", source=100.0, slew=5e-12, ladder=edge(80, 90),
                           pi=edge(81, 91), model=edge(81.5, 91))
    return SimpleNamespace(failed=[], runs=23, seconds=7.36, workers=4, values="magic",
                           thresholds="/kit/typ.lib", vdd=1.2, sinks=[row] * 3, nears=[near],
                           breaks=[], worst=row, worst_near=near, worst_ratio=0.5,
                           near_ratio=0.4, against_pi=0.5e-12, delay_error_pct=1.0,
                           slew_error_pct=1.0, csv=tmp_path / "stage.csv",
                           missed=[row] if missed else [], passed=not missed)


@pytest.mark.parametrize("missed, last", [
    (False, "stage model within the bound on all 3 sink points"),
    (True, "stage model misses the bound on 1 of 3 sink points: one snk0 100 ohm 5 ps")],
    ids=["within", "missed"])
def test_stage_prints_the_runs_time_workers_and_sink_points(monkeypatch, capsys, tmp_path,
                                                            missed, last):
    monkeypatch.setattr(stage, "run_bench", lambda *args: stage_bench(tmp_path, missed))
    assert cli.main(["stage", "--out", str(tmp_path)]) == int(missed)
    assert printed(capsys)[-2:] == ["23 ngspice runs in 7.4 s on 4 workers", last]


def test_stage_bench_counts_its_runs_and_workers(monkeypatch, tmp_path):
    def raising(*arguments):
        raise stage.StageError("near: no crossing")

    monkeypatch.setattr(stage, "run_point", raising)
    bench = stage.run_bench(layout.CASES, layout.CASE_GDS, ladder.SETTINGS, ladder.RECORD,
                            tmp_path / "out", ["straight_metal1_2000um"], 2)
    sources = ladder.load_sources()
    assert bench.runs == len(sources.resistances) * len(sources.slews) == len(bench.failed)
    assert bench.workers == jobs.workers(2)


def test_stage_prints_how_many_runs_did_not_run(monkeypatch, capsys, tmp_path):
    bench = stage_bench(tmp_path, False)
    bench.failed = [SimpleNamespace(case="one", source=100.0, slew=0.005, error="no raw")] * 2
    bench.runs = 7
    monkeypatch.setattr(stage, "run_bench", lambda *args: bench)
    assert cli.main(["stage", "--out", str(tmp_path)]) == 1
    assert printed(capsys)[-1] == "stage bench failed: 2 of 7 runs did not run"


# ------------------------------------------------------------------------------
# magic and peers
# ------------------------------------------------------------------------------

def test_magic_prints_how_many_cases_each_peer_did_not_run_on(monkeypatch, capsys, tmp_path):
    failure = peers.PeerError("no node", "log")
    rows = [peers.Comparison(f"case{index}", 1.0, {"snk0": 10.0}) for index in range(5)]
    rows[0].cap_failure = peers.PeerError("exit 139")
    for row in rows[1:3]:
        row.r_failure = failure
    for row in rows[2:]:
        row.kpex_failure = peers.PeerError("LVS failed")
    values = kitmod.wire_values(kitmod.load_kit(), "magic")
    bench = peers.PeerBench("ihp-sg13g2", Path("rc"), Path("out"), values, None, rows, 12.34, 4)
    monkeypatch.setattr(peers, "run_bench", lambda *args: bench)
    monkeypatch.setattr(peers.PeerBench, "misses", property(lambda self: []))
    assert cli.main(["magic", "--out", str(tmp_path)]) == 0
    assert printed(capsys)[-6:] == [
        "case0: capacitance did not run, exit 139",
        "resistance did not run on 2 of 5 cases: no node (first log log)",
        "klayout-pex did not run on 3 of 5 cases",
        "no C figure, because Magic's capacitance run failed on 1 of 5 cases",
        "no R figure, because Magic's resistance run did not run on 2 of 5 cases",
        "5 cases in 12.3 s wall time on 4 workers"]


# ------------------------------------------------------------------------------
# drivers
# ------------------------------------------------------------------------------

ARC = drivers.ArcResult("sg13g2_inv_4", "A", "rise", 3, 1, 0.5, (1.0, 2.0), (1.5, 2.5), "one",
                        "snk0", 0.005, 0.2, 0.4)


def corners_of(monkeypatch, module, found, run):
    """The module's run_corners stubbed to hand each job of found to done and to
    take 31 s of child CPU time and 45 s wall in all."""
    def run_corners(*args, done=None):
        for job in found:
            done(job)
        return run(found, 31.0, 45.0)

    monkeypatch.setattr(module, "run_corners", run_corners)


def driver_job(tmp_path, corner, made, read, cpu, wall, misses=()):
    bench = drivers.CornerBench(corner, [], [], 15, 4, made, read, cpu, wall)
    return drivers.CornerJob(bench, [ARC], tmp_path / "none.lib", tmp_path / "results.rst",
                             list(misses))


def test_drivers_prints_each_corners_runs_and_times_and_their_sum(monkeypatch, capsys,
                                                                   tmp_path):
    found = [driver_job(tmp_path, CORNER, 12, 6, 10.4, 2.2),
             driver_job(tmp_path, "ff_125C_1p32V", 8, 3, 20.6, 30.3, ["x: ratio 1.2"])]

    corners_of(monkeypatch, drivers, found, drivers.CornersRun)
    assert cli.main(["drivers", "--out", str(tmp_path), "--runs", str(tmp_path)]) == 1
    lines = printed(capsys)
    assert lines[0] == (f"corner {CORNER}: 15 fit runs, 4 playback runs, 12 runs made, 6 read "
                        f"from their records, 10 s child CPU, 2 s wall")
    assert lines[2].split()[:5] == ["sg13g2_inv_4", "A", "rise", "3", "1"]
    assert lines[-2:] == ["all corners: 20 runs made, 9 read from their records, 31 s child "
                          "CPU, 45 s wall", f"{drivers.MISSES}: 1 arcs and edges left out"]


def test_drivers_sample_prints_its_runs_and_times(monkeypatch, capsys, tmp_path):
    bench = drivers.CornerBench(CORNER, [], [], 15, 4, 12, 6, 10.4, 2.2)
    sample = drivers.Sample(bench, tmp_path / "tables.lib", tmp_path / "figures.csv", 0.5, 0.4)
    monkeypatch.setattr(drivers, "sample_job", lambda *args: sample)
    assert cli.main(["drivers", "--sample", "--out", str(tmp_path), "--runs", str(tmp_path)]) == 0
    assert printed(capsys)[0] == (
        f"sample: {drivers.SAMPLE_CELL} at {drivers.SAMPLE_CORNER}, 15 fit runs, 4 playback "
        f"runs, 12 runs made, 6 read from their records, 10 s child CPU, 2 s wall")


def test_arc_counts_its_points_in_and_out_of_range():
    points = [played("short", 101.0), played("long", 102.0),
              played("huge", 150.0, in_range=False)]
    arc, = drivers.arc_results(driver_bench(points))
    assert (arc.inside, arc.outside) == (2, 1)


def test_driver_bench_counts_its_runs_and_times_them(kit, monkeypatch, tmp_path):
    library = tmp_path / "a.lib"
    library.write_text("library (a) {}\n")

    def fit_cells(setting, specs, found):
        setting.store.reused += 2
        fits = [SimpleNamespace(cell=spec.name, arc=arc, out_edge=edge,
                                table=SimpleNamespace(slews=[1] * 3))
                for spec in specs for arc in drivers.driver.ring_arcs(spec)
                for edge in drivers.EDGES]
        return fits

    played = iter([[1], [], [1], [1]] * 4)

    def play_point(setting, spec, arc, edge, slew, tree, table, limits, run, level):
        setting.store.made += 1
        return SimpleNamespace(rows=next(played))

    monkeypatch.setattr(drivers.driver, "fit_cells", fit_cells)
    monkeypatch.setattr(drivers.driver, "max_capacitance", lambda found, name: 0.1)
    monkeypatch.setattr(drivers, "case_trees", lambda names, kit, wires: dict.fromkeys(names))
    monkeypatch.setattr(drivers, "play_point", play_point)
    cpu = iter([5.0, 12.5])
    monkeypatch.setattr(drivers, "_child_cpu", lambda: next(cpu))
    clock(monkeypatch, drivers, 10.0, 14.25)
    found = drivers.bench_corner(kit, CORNER, ["sg13g2_inv_4"], tmp_path / "runs", 1,
                                 [(0.005, "one"), (0.01, "two")], library)
    # one arc, two edges, 5 fit runs an edge; four points, three with rows
    assert (found.fit_runs, found.play_runs, found.made, found.read) == (10, 3, 4, 2)
    assert (found.cpu, found.wall) == (7.5, 4.25)


# ------------------------------------------------------------------------------
# paths
# ------------------------------------------------------------------------------

def path_job(tmp_path, corner, made, read, cpu, wall, misses=()):
    bench = paths.Bench(corner, tmp_path / "a.lib", [None] * 2, 0.005, [None] * 6, 11, made,
                        read, cpu, wall)
    return paths.CornerJob(bench, [], tmp_path / "a.rst", tmp_path / "a.csv", None, list(misses))


def test_paths_prints_each_corners_paths_runs_and_times_and_their_sum(monkeypatch, capsys,
                                                                      tmp_path):
    found = [path_job(tmp_path, CORNER, 5, 3, 7.4, 13.2),
             path_job(tmp_path, "ff_125C_1p32V", 4, 1, 20.6, 30.3, ["one", "two"])]

    corners_of(monkeypatch, paths, found, jobs.CornersRun)
    assert cli.main(["paths", "--out", str(tmp_path), "--runs", str(tmp_path)]) == 1
    lines = printed(capsys)
    assert lines[0] == (f"corner {CORNER}: 6 paths of 2 chains, 11 ngspice runs (5 made, 3 "
                        f"read), 7 s of child CPU time, 13 s; library {tmp_path / 'a.lib'}")
    assert lines[-2:] == ["all corners: 9 ngspice runs made, 4 read, 31 s of child CPU time, "
                          "45 s", "2 paths miss the bound of 10%"]


def test_paths_sample_prints_its_paths_and_runs(monkeypatch, capsys, tmp_path):
    bench = path_job(tmp_path, CORNER, 5, 3, 7.4, 13.2).bench
    sample = paths.Sample(bench, [], tmp_path / "a.rst", tmp_path / "a.csv", [])
    monkeypatch.setattr(paths, "sample_job", lambda *args: sample)
    assert cli.main(["paths", "--sample", "--out", str(tmp_path), "--runs", str(tmp_path)]) == 0
    assert printed(capsys)[0] == f"paths sample at {CORNER}: 6 paths, 11 ngspice runs (5 made), passed"


def test_path_bench_counts_its_runs_and_times_them(kit, monkeypatch, tmp_path):
    store = SimpleNamespace(made=0, reused=0)
    setting = SimpleNamespace(store=store, workers=1, folder=tmp_path / "ngspice")

    def run_chain(found, chain, cells, slew, stage_ns):
        store.made += 2
        store.reused += 1
        return []

    monkeypatch.setattr(paths, "bench_setting", lambda *args, **options: setting)
    monkeypatch.setattr(paths, "run_chain", run_chain)
    monkeypatch.setattr(paths, "sta_copies", lambda chains: [])
    monkeypatch.setattr(paths, "run_sta", lambda *args: {})
    cpu = iter([5.0, 12.5])
    monkeypatch.setattr(paths.characterise, "_child_cpu", lambda: next(cpu))
    clock(monkeypatch, paths, 10.0, 14.25)
    chains = [paths.Chain("one", (), (0.1, 0.2, 0.3), (0.002,)),
              paths.Chain("two", (), (0.5,), (0.05,))]
    found = paths.bench_corner(kit, CORNER, chains, tmp_path / "runs", 1, tmp_path / "a.lib",
                               0.1, 0.005)
    assert (found.runs, found.made, found.read) == (4, 8, 4)
    assert (found.cpu, found.wall) == (7.5, 4.25)


def test_path_results_are_made_from_the_digests_of_their_files(tmp_path):
    library, cases = tmp_path / "a.lib", tmp_path / "paths.toml"
    library.write_text("library (a) {}\n")
    cases.write_text("[[chain]]\n")
    tcl = hashlib.sha256(paths.SCRIPT.read_bytes() + paths.sta.DESIGN_SCRIPT.read_bytes())
    assert paths.digests(library, cases) == {
        "library": sha256(library), "cases": sha256(cases), "deck": sha256(paths.DECK),
        "tcl": tcl.hexdigest()}


@pytest.mark.parametrize("corner", sorted(kitmod.corners()))
def test_committed_path_results_name_the_digests_of_the_committed_files(corner):
    tcl = hashlib.sha256(paths.SCRIPT.read_bytes() + paths.sta.DESIGN_SCRIPT.read_bytes())
    assert paths.read_results(paths.results_path(corner)).made_from == {
        "library": sha256(paths.library_path(corner)), "cases": sha256(paths.CASES),
        "deck": sha256(paths.DECK), "tcl": tcl.hexdigest()}


# ------------------------------------------------------------------------------
# rings
# ------------------------------------------------------------------------------

def ring_bench(tmp_path, corner, made, read, cpu, wall):
    variants = [three_inverters(), dataclasses.replace(three_inverters(), routing="long")]
    periods = [made_up_period(), dataclasses.replace(made_up_period(), cpu=4.5)]
    return ring.RingBench(
        corner, tmp_path / "a.lib", None, variants,
        {variant.tag: ring.RingRun(variant, period, None)
         for variant, period in zip(variants, periods)},
        [ring.Timing(ring.PROJECT, "arnoldi",
                     {variant.tag: made_up_loop(variant, 0.5, 0.55) for variant in variants})],
        "arnoldi", tmp_path / "rings.spef", made, read, cpu, wall)


def test_rings_prints_each_corners_rings_runs_and_times_and_their_sum(monkeypatch, capsys,
                                                                      tmp_path):
    found = [ring.CornerJob(ring_bench(tmp_path, CORNER, 1, 3, 12.2, 30.4), tmp_path / "a.rst",
                            tmp_path / "a.toml", None, None),
             ring.CornerJob(ring_bench(tmp_path, "ff_125C_1p32V", 0, 2, 18.8, 14.6),
                            tmp_path / "b.rst", tmp_path / "b.toml", None, None)]

    corners_of(monkeypatch, ring, found, jobs.CornersRun)
    monkeypatch.setattr(ring, "BOUND_PCT", 4.5)
    assert cli.main(["rings", "--out", str(tmp_path), "--runs", str(tmp_path)]) == 1
    lines = printed(capsys)
    assert lines[0] == (f"corner {CORNER}: 2 rings, 1 ngspice rings made and 3 read, 12 s of "
                        f"child CPU time, 30 s")
    assert [line.split()[2] for line in lines[2:4]] == ["3.0", "4.5"]
    assert lines[-2:] == ["all corners: 31 s of child CPU time, 45 s",
                          "4 rings miss the bound of 4.5%"]


def test_ring_cpu_time_is_that_of_the_first_and_the_measured_runs(monkeypatch, tmp_path):
    found = SimpleNamespace(mean=1e-9, spread=1e-4, falling=1e-9, crossings=9)
    monkeypatch.setattr(ring, "ring_deck", lambda *args, **options: "deck")
    monkeypatch.setattr(ring.characterise, "run_record_key", lambda *args: "0" * 64)
    monkeypatch.setattr(ring, "first_period", lambda *args: (1e-9, 1.25))
    monkeypatch.setattr(ring, "measured_run", lambda *args: (
        found, None, 9e-9, 1e-12, 1, 2.5, "d" * 64))
    setting = SimpleNamespace(store=None, folder=tmp_path)
    run = ring.run_ring(setting, three_inverters(), {}, {}, SimpleNamespace(
        first_stage_ps=10.0, first_periods=2, steps_per_stage=20))
    assert run.spice.cpu == 3.75


def test_ring_bench_counts_its_runs_and_times_them(kit, monkeypatch, tmp_path):
    store = SimpleNamespace(made=0, reused=0)
    setting = SimpleNamespace(store=store, workers=1, folder=tmp_path / "ngspice",
                              corner=kitmod.corners()[CORNER])

    def run_ring(found, variant, cells, trees, params, trace=False):
        store.made += 1
        store.reused += 2
        return ring.RingRun(variant, made_up_period(), None)

    monkeypatch.setattr(ring.paths, "bench_setting", lambda *args, **options: setting)
    monkeypatch.setattr(ring, "run_ring", run_ring)
    monkeypatch.setattr(ring, "wire_trees", lambda kit, chosen: {})
    monkeypatch.setattr(ring, "write_design", lambda *args: (tmp_path / "a.v", tmp_path / "a.spef"))
    monkeypatch.setattr(ring, "run_sta", lambda *args: {})
    cpu = iter([5.0, 12.5])
    monkeypatch.setattr(ring.characterise, "_child_cpu", lambda: next(cpu))
    clock(monkeypatch, ring, 10.0, 14.25)
    params = SimpleNamespace(run=None, sta=SimpleNamespace(gate="arnoldi", calculators=("a",)))
    chosen = [three_inverters()] * 3
    found = ring.bench_corner(kit, CORNER, chosen, params, tmp_path / "runs", 1,
                              tmp_path / "a.lib", kit_liberty=False)
    assert (found.made, found.read) == (3, 6)
    assert (found.cpu, found.wall) == (7.5, 4.25)


def ring_digests(library, spef, cases):
    tcl = hashlib.sha256(ring.SCRIPT.read_bytes() + ring.sta.DESIGN_SCRIPT.read_bytes())
    build = hashlib.sha256(jobs.ngspice_version().encode())
    return {"library": sha256(library), "cases": sha256(cases), "spef": sha256(spef),
            "deck": sha256(ring.DECK), "tcl": tcl.hexdigest(), "ngspice_build": build.hexdigest()}


def test_ring_results_are_made_from_the_digests_of_their_files(tmp_path):
    library, spef, cases = tmp_path / "a.lib", tmp_path / "a.spef", tmp_path / "rings.toml"
    for path in (library, spef, cases):
        path.write_text(f"{path.name}\n")
    assert ring.digests(library, spef, cases) == ring_digests(library, spef, cases)


@pytest.mark.parametrize("corner", sorted(kitmod.corners()))
def test_committed_ring_results_name_the_digests_of_the_committed_files(corner):
    # the SPEF of a start lies under its own folder, and the ngspice build is
    # that of the machine, so the committed files are held on the other four
    want = ring_digests(ring.library_path(corner), ring.CASES, ring.CASES)
    del want["spef"], want["ngspice_build"]
    text = ring.results_path(corner).read_text()
    stored = ring.read_stored(ring.stored_path(corner)).made_from
    for name, value in want.items():
        assert f"- {name} sha256 {value}" in text.splitlines(), name
        assert stored[name] == value, name


# ------------------------------------------------------------------------------
# Made from, drivers
# ------------------------------------------------------------------------------

def decks_digest():
    return hashlib.sha256(b"".join(path.read_bytes() for path in drivers.DECKS)).hexdigest()


@pytest.mark.parametrize("tables, points, named", [
    (True, None, "heldout"), (False, "other.toml", "points")], ids=["held-out", "other points"])
def test_driver_results_are_made_from_the_digests_of_their_files(tmp_path, tables, points,
                                                                 named):
    library, table = tmp_path / "a.lib", tmp_path / "tables.lib"
    library.write_text("library (a) {}\n")
    table.write_text("library (tables) {}\n")
    chosen = drivers.HELDOUT
    if points is not None:
        chosen = tmp_path / points
        chosen.write_text("points = []\n")
    found = drivers.digests(library, table if tables else None, "e" * 64, chosen)
    assert found == {"library": sha256(library),
                     "tables": sha256(table) if tables else hashlib.sha256(b"").hexdigest(),
                     "decks": decks_digest(), named: sha256(chosen), "wires": "e" * 64}


def test_wire_digest_by_hand(kit):
    name = "straight_metal2_100um"
    values = kitmod.wire_values(kit, None)
    source, _, variant = values.source.partition(" (")
    found = hashlib.sha256(f"{values.name} ({variant}".encode())
    for path in (drivers.CASES, ladder.RECORD, kit.path("tech_lef"), Path(source),
                 drivers.CASE_GDS / f"{name}.gds"):
        found.update(Path(path).name.encode() + bytes.fromhex(sha256(path)))
    assert drivers.wire_digest(kit, [name]) == found.hexdigest()


@pytest.mark.parametrize("corner", sorted(kitmod.corners()))
def test_committed_driver_results_name_the_digests_of_the_committed_files(corner):
    tables = drivers.tables_path(corner)
    found = drivers.read_results(drivers.results_path(corner)).made_from
    del found["wires"]
    assert found == {
        "library": sha256(paths.library_path(corner)),
        "tables": sha256(tables) if tables.exists() else hashlib.sha256(b"").hexdigest(),
        "decks": decks_digest(), "heldout": sha256(drivers.HELDOUT)}
