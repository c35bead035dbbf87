# ==============================================================================
# test_stage.py  Stage-model bench: bound, worst point and one-case runs
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tresk import kit as kit_module
from tresk import ladder, layout, liberty, reduce, stage
from tresk.driver import Edge
from tresk.stage import StageError
from test_reduce import approx, make_tree

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
CORNER = "tt_25C_1p20V"


@pytest.mark.parametrize("points, expected", [
    ([(10, 0.1), (100, 1.2), (1000, 3.0)], 100),
    ([(1000, 3.0), (100, 1.2), (10, 0.1)], 100),
    ([(10, 1.0), (100, 0.5)], None),
    ([(10, 1.0000001), (100, 0.5)], 10),
], ids=["ascending", "descending", "at the bound", "just past"])
def test_break_length_is_the_shortest_past_the_bound(points, expected):
    assert stage.break_length(points) == expected


# ------------------------------------------------------------------------------
# Bench results
# ------------------------------------------------------------------------------

def sink_row(case, model_ps, elmore_ps=100.0, source=100.0, slew=0.005 * 1e-9):
    """A sink whose ladder delay, slew and wire delay are 100 ps."""
    edge = stage.Edge(100 * PS, 100 * PS)
    return stage.SinkResult(case, source, slew, "snk0", edge, stage.Edge(model_ps * PS, 100 * PS),
                            100 * PS, elmore_ps * PS, 100 * PS)


def bench_of(sinks, failed=()):
    return stage.Bench("magic", "typ.lib", 1.2, len(sinks), 0.0, 1, list(failed), sinks, [], [])


@pytest.mark.parametrize("reverse", [False, True], ids=["inside first", "past first"])
def test_bench_misses_a_point_just_past_the_bound(reverse):
    rows = [sink_row("inside", 104.99), sink_row("past", 105.01)]
    if reverse:
        rows.reverse()
    bench = bench_of(rows)
    assert [row.case for row in bench.missed] == ["past"]
    assert not bench.passed
    assert bench_of([row for row in rows if row.case == "inside"]).passed


def test_bench_with_a_point_that_did_not_run_fails():
    failed = stage.FailedPoint("a", 100.0, 0.005, StageError("no crossing"))
    assert not bench_of([sink_row("a", 100.0)], [failed]).passed


def straight(layer, length, family="straight"):
    return layout.Case(f"{family}_{layer.lower()}_{length:g}um", family, (layer,), length)


@pytest.mark.parametrize("reverse", [False, True], ids=["short first", "long first"])
def test_break_rows_take_the_shortest_length_past_the_bound(reverse):
    cases = [straight("Metal2", 10), straight("Metal2", 100), straight("Metal2", 1000),
             straight("Metal1", 100), straight("Metal2", 2000, "wide")]
    rows = [sink_row(cases[0].name, 100, 100.0), sink_row(cases[1].name, 100, 105.01),
            sink_row(cases[2].name, 100, 130.0), sink_row(cases[3].name, 100, 104.99),
            sink_row(cases[4].name, 100, 300.0)]
    if reverse:
        cases.reverse()
        rows.reverse()
    sources = ladder.Sources([100.0], [0.005])
    found = stage.break_rows(cases, rows, sources)
    assert [(row.layer, row.elmore, row.two_moment) for row in found] == [
        ("Metal1", None, None), ("Metal2", 100, None)]
    assert (found[0].source, found[0].slew) == (100.0, 0.005)


def test_break_rows_match_a_slew_that_differs_in_the_last_bits():
    case = straight("Metal2", 100)
    slew = 0.1 + 0.2                    # 0.30000000000000004 ns
    row = sink_row(case.name, 100, 105.01, slew=0.3e-9)
    assert row.slew != slew * 1e-9
    (found,) = stage.break_rows([case], [row], ladder.Sources([100.0], [slew]))
    assert (found.slew, found.elmore) == (slew, 100)


@pytest.mark.parametrize("scale, index", [(1 + 0.99e-6, 1), (1 - 0.99e-6, 1),
                                          (1 + 1.01e-6, None), (1 - 1.01e-6, None)],
                         ids=["just above", "just below", "past above", "past below"])
def test_slew_is_matched_within_a_part_in_a_million(scale, index):
    slews = [0.005, 0.05, 2.5]
    if index is None:
        with pytest.raises(StageError, match="matches 0 slews of the settings"):
            stage.slew_index(0.05e-9 * scale, slews)
    else:
        assert stage.slew_index(0.05e-9 * scale, slews) == index


def test_slew_that_matches_two_settings_slews_fails():
    with pytest.raises(StageError, match="matches 2 slews"):
        stage.slew_index(0.05e-9, [0.05, 0.05 * (1 + 1e-7)])


def test_break_rows_of_a_slew_not_in_the_settings_fail():
    case = straight("Metal2", 100)
    rows = [sink_row(case.name, 100, 105.01), sink_row(case.name, 100, 105.01, slew=0.04e-9)]
    with pytest.raises(StageError, match="slew 40 ps matches 0 slews"):
        stage.break_rows([case], rows, ladder.Sources([100.0], [0.005]))


def test_stage_csv_holds_a_line_a_sink_point(tmp_path):
    path = tmp_path / "stage.csv"
    stage.write_csv(path, [sink_row("a", 101.0), sink_row("b", 99.0, source=2000.0)])
    lines = path.read_text().splitlines()
    assert lines[0] == stage.CSV_HEAD
    assert lines[1:] == ["a,100,5,snk0,100,101,100,100,100,100,100",
                         "b,2000,5,snk0,100,99,100,100,100,100,100"]


# ------------------------------------------------------------------------------
# One run on a lumped RC, where the stage model is exact
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def setting():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = kit_module.load_kit()
    corner = kit_module.corner(CORNER)
    return kit, corner, liberty.thresholds(kit, corner)


@pytest.fixture(scope="module")
def lumped_run(setting, tmp_path_factory):
    kit, corner, thresholds = setting
    tree = make_tree([3.0, 40.0], [-1, 0], [0.0, 500.0], {"snk0": 1}, name="lumped")
    return stage.run_point(kit, tree, 2000.0, 20 * PS, corner.vdd, thresholds,
                           tmp_path_factory.mktemp("stage") / "run")


def test_lumped_rc_model_matches_ngspice(lumped_run):
    sinks, near = lumped_run
    (sink,) = sinks
    assert sink.model.delay == approx(sink.ladder.delay, rel=2e-3)
    assert sink.model.transition == approx(sink.ladder.transition, rel=2e-3)
    assert near.pi.delay == approx(near.ladder.delay, rel=2e-3)
    assert near.model.delay == approx(near.pi.delay, rel=2e-3)


def test_lumped_rc_wire_metrics_by_hand(lumped_run):
    (sink,), near = lumped_run
    assert sink.elmore == approx(math.log(2) * 500.0 * 40e-15, rel=1e-9)
    assert sink.two_moment == approx(math.log(2) * 500.0 * 40e-15, rel=1e-9)
    assert sink.wire == approx(sink.ladder.delay - near.ladder.delay, rel=1e-12)


def test_slow_ramp_delay_by_hand(setting, tmp_path):
    """Under a ramp far slower than the net, the sink lags the input by its
    first moment, so the delay is m1 and the transition that of the input."""
    kit, corner, thresholds = setting
    tree = make_tree([1.0, 4.0], [-1, 0], [0.0, 200.0], {"snk0": 1}, name="slow")
    (sink,), _ = stage.run_point(kit, tree, 1000.0, 500 * PS, corner.vdd, thresholds,
                                 tmp_path / "run")
    m1 = (1000.0 * 5.0 + 200.0 * 4.0) * 1e-15
    assert sink.ladder.delay == approx(m1, rel=1e-2)
    assert sink.ladder.transition == approx(500 * PS, rel=1e-2)


# ------------------------------------------------------------------------------
# Near end of a long resistive ladder
# ------------------------------------------------------------------------------

def test_near_end_is_settled_at_the_chosen_count(setting, tmp_path):
    kit, corner, thresholds = setting
    name = "straight_metal1_5000um"
    rule = ladder.load_rule()
    chosen = ladder.read_record(ladder.RECORD, [name])[name]
    tree = ladder.case_set(layout.CASES, layout.CASE_GDS).tree
    found = {}
    for count in (chosen, 4 * chosen):
        (sink,), near = stage.run_point(kit, tree(name, count), 100.0, 5 * PS, corner.vdd,
                                        thresholds, tmp_path / f"n{count}")
        found[count] = (near.ladder.delay, sink.ladder.delay)
    for node in (0, 1):
        coarse, fine = found[chosen][node], found[4 * chosen][node]
        assert abs(coarse - fine) < rule.allowed(coarse)


# ------------------------------------------------------------------------------
# Failed points and code errors
# ------------------------------------------------------------------------------

BENCH_CASE = "straight_metal1_2000um"


def bench_with(monkeypatch, tmp_path, error):
    """The bench on one case with every point raising error."""
    def raising(*arguments):
        raise error

    monkeypatch.setattr(stage, "run_point", raising)
    return stage.run_bench(layout.CASES, layout.CASE_GDS, ladder.SETTINGS, ladder.RECORD,
                           tmp_path / "out", [BENCH_CASE], 1)


@pytest.mark.parametrize("error", [StageError("near: no crossing"),
                                   ladder.LadderError("ladder run failed"),
                                   reduce.ReductionError("stage response never passes 0.5")],
                         ids=["measurement", "ngspice", "model"])
def test_a_point_that_fails_its_run_is_a_failed_point(monkeypatch, tmp_path, error):
    bench = bench_with(monkeypatch, tmp_path, error)
    sources = ladder.load_sources()
    assert len(bench.failed) == bench.runs == len(sources.resistances) * len(sources.slews)
    assert all(point.error is error for point in bench.failed)
    assert not bench.passed


@pytest.mark.parametrize("error, name", [(TypeError("unsupported operand"), "TypeError"),
                                         (KeyError("v(snk0)"), "KeyError"),
                                         (OSError(28, "No space left on device"), "OSError")],
                         ids=["type", "key", "disk"])
def test_a_code_error_fails_the_bench_and_names_its_cause(monkeypatch, tmp_path, error, name):
    with pytest.raises(StageError, match=f"^{BENCH_CASE} .* ns: code error {name}: ") as raised:
        bench_with(monkeypatch, tmp_path, error)
    assert raised.value.__cause__ is error


def bench_of_points(monkeypatch, tmp_path, near_ps, clock=(100.0, 100.0)):
    """The bench on one case, each point's near-end model less pi delay taken in
    turn from near_ps."""
    differences = iter(near_ps)
    times = iter(clock)
    monkeypatch.setattr(stage.time, "monotonic", lambda: next(times))

    def point(kit, tree, source, slew, vdd, thresholds, folder):
        ladder_edge = Edge(100 * PS, 50 * PS)
        sink = stage.SinkResult(tree.name, source, slew, "snk0", ladder_edge,
                                Edge(101 * PS, 50 * PS), 10 * PS, 11 * PS, 10 * PS)
        model = Edge(100 * PS + next(differences) * PS, 50 * PS)
        return [sink], stage.NearResult(tree.name, source, slew, ladder_edge,
                                        Edge(100 * PS, 50 * PS), model)

    monkeypatch.setattr(stage, "run_point", point)
    return stage.run_bench(layout.CASES, layout.CASE_GDS, ladder.SETTINGS, ladder.RECORD,
                           tmp_path / "out", [BENCH_CASE], 1)


@pytest.mark.parametrize("order", ["negative first", "negative last"])
def test_worst_near_end_difference_of_either_sign_is_its_size(monkeypatch, tmp_path, order):
    sources = ladder.load_sources()
    count = len(sources.resistances) * len(sources.slews)
    near_ps = [-3.0] + [1.0] * (count - 1)
    if order == "negative last":
        near_ps.reverse()
    bench = bench_of_points(monkeypatch, tmp_path, near_ps)
    assert bench.against_pi == pytest.approx(3 * PS, rel=1e-9)


def test_bench_time_runs_from_start_to_end(monkeypatch, tmp_path):
    count = len(ladder.load_sources().resistances) * len(ladder.load_sources().slews)
    bench = bench_of_points(monkeypatch, tmp_path, [0.5] * count, clock=(100.0, 107.25))
    assert bench.seconds == pytest.approx(7.25)


def test_time_of_a_bench_with_failed_points_runs_from_start_to_end(monkeypatch, tmp_path):
    times = iter((50.0, 52.5))
    monkeypatch.setattr(stage.time, "monotonic", lambda: next(times))
    bench = bench_with(monkeypatch, tmp_path, StageError("near: no crossing"))
    assert bench.failed and bench.seconds == pytest.approx(2.5)


def test_a_code_error_fails_the_stage_command(monkeypatch, tmp_path, capsys):
    from tresk import cli

    def raising(*arguments):
        raise KeyError("v(snk0)")

    monkeypatch.setattr(stage, "run_point", raising)
    status = cli.main(["stage", "--only", BENCH_CASE, "--out", str(tmp_path)])
    found = capsys.readouterr()
    assert status == 2
    assert "code error KeyError: 'v(snk0)'" in found.err
    assert "did not run" not in found.out


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def tresk(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "tresk", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=600)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_stage_command_on_two_cases(tmp_path):
    result = tresk("stage", "--only", "straight_metal1_2000um", "branch_metal2_500um_3sinks",
                   "--out", str(tmp_path))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    found = figures(result.stdout)
    assert 0 < found["stage_ratio"] <= 1
    assert found["stage_against_pi_ps"] < 0.01
    assert "stage model within the bound on all 16 sink points" in result.stdout
    assert (tmp_path / "stage.csv").read_text().count("\n") == 17


def test_stage_command_of_an_unknown_case_fails(tmp_path):
    result = tresk("stage", "--only", "nokit_1um", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "no cases ['nokit_1um']" in result.stderr


def test_stage_command_with_a_garbled_record_fails(tmp_path):
    record = tmp_path / "sections.toml"
    record.write_text('values = "magic"\n[case]\nstraight_metal1_2um = 8\n')
    result = tresk("stage", "--record", str(record), "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert "cases missing" in result.stderr


def test_stage_command_on_another_value_set_than_the_record_fails(tmp_path):
    result = tresk("stage", "--values", "lef", "--only", "straight_metal1_2000um",
                   "--out", str(tmp_path))
    assert result.returncode == 2
    assert "counts chosen on the magic wire values, not on the lef values" in result.stderr
    assert not any(tmp_path.iterdir())
