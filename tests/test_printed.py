# ==============================================================================
# test_printed.py  Times, counts and digests that the commands print
# ==============================================================================

# Each command runs here on a stubbed bench whose counts and times all differ,
# so a field printed in the place of another is caught. The benches' own
# measurement of a figure is tested beside its line.

import hashlib
from pathlib import Path
from types import SimpleNamespace

import pytest

from tresk import characterise, cli, jobs, ladder, layout, library, receiver, stage
from tresk import kit as kitmod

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
    monkeypatch.setattr(ladder, "load_rule", lambda path: None)
    monkeypatch.setattr(ladder.liberty, "thresholds",
                        lambda kit, corner: SimpleNamespace(source="typ.lib"))
    monkeypatch.setattr(ladder, "choose", lambda *args: ladder.Choice([], [("a", "x")], 9))
    run = ladder.run_sections(tmp_path, tmp_path, tmp_path, tmp_path / "record.toml",
                              tmp_path / "out", False, 3)
    assert (run.seconds, run.workers, run.choice.runs) == (8.25, jobs.workers(3), 9)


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


def test_stage_prints_how_many_runs_did_not_run(monkeypatch, capsys, tmp_path):
    bench = stage_bench(tmp_path, False)
    bench.failed = [SimpleNamespace(case="one", source=100.0, slew=0.005, error="no raw")] * 2
    bench.runs = 7
    monkeypatch.setattr(stage, "run_bench", lambda *args: bench)
    assert cli.main(["stage", "--out", str(tmp_path)]) == 1
    assert printed(capsys)[-1] == "stage bench failed: 2 of 7 runs did not run"
