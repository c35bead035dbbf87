# ==============================================================================
# test_drivers.py  Held-out set, worst figures and results of the driver bench
# ==============================================================================

import math

import pytest

from tresk import drivers, playback
from tresk.characterise import ArcSpec
from tresk.driver import ArcFit, Between, Table
from tresk.drivers import BenchError, CornerBench, Played
from tresk.stage import Edge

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


def played(case, delay_ps, in_range=True, cell="sg13g2_inv_4", edge="rise", slew=0.005):
    """A point whose sink has a transistor delay of 100 ps and the given model
    delays, slews equal."""
    rows = [playback.Row(case, cell, "A", "fall", edge, slew * 1e-9, "snk0", 0.01,
                         Edge(100 * PS, 50 * PS), Edge(delay_ps * PS, 50 * PS),
                         Edge(delay_ps * PS, 50 * PS), in_range)]
    return Played(cell, "A", edge, slew, case, 0.01, 0.008, rows)


def bench(points, fits=None):
    return CornerBench("tt_25C_1p20V", fits or [fit()], points, 15, len(points), 10.0, 2.0)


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
def test_worst_arc_of_a_case_in_both_orders(order):
    points = [played("long", 103.0), played("long", 108.0, edge="fall")]
    if order:
        points.reverse()
    (case, slew, inside, outside, ratio, where), = drivers.case_results(
        bench(points, [fit(), fit(edge="fall")]))
    assert (case, inside, outside, where) == ("long", 2, 0, "sg13g2_inv_4 A fall")
    assert ratio == pytest.approx(8 / 5, rel=1e-9)


def test_signed_worst_keeps_the_sign_in_both_orders():
    assert drivers._signed_worst([3.0, -4.0]) == -4.0
    assert drivers._signed_worst([-4.0, 3.0]) == -4.0


def test_points_out_of_range_gate_nothing():
    points = [played("short", 101.0), played("long", 150.0, in_range=False)]
    arc, = drivers.arc_results(bench(points))
    assert arc.inside == 1 and arc.outside == 1
    assert arc.ratio == pytest.approx(1 / 5, rel=1e-9)


def test_arc_with_no_point_in_range_fails():
    with pytest.raises(BenchError, match="no held-out point"):
        drivers.arc_results(bench([played("long", 150.0, in_range=False)]))


@pytest.mark.parametrize("delay, between, missed", [
    (105.0, 0.4, False), (105.001, 0.4, True), (101.0, 1.0, False), (101.0, 1.001, True),
    (101.0, float("nan"), True),
], ids=["at the bound", "past the bound", "between at the bound", "between past it",
        "between not measured"])
def test_misses_just_at_and_past_each_limit(delay, between, missed):
    arcs = drivers.arc_results(bench([played("long", delay)], [fit(between=between)]))
    assert bool(drivers.misses_of(arcs)) is missed


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------

MADE_FROM = {"library": "a" * 64, "tables": "b" * 64, "decks": "c" * 64, "heldout": "d" * 64}


def written(tmp_path):
    points = [played("short", 103.0), played("long", 107.0),
              played("long", 99.0, edge="fall"), played("huge", 200.0, in_range=False)]
    path = tmp_path / "drivers_tt_25C_1p20V.rst"
    drivers.write_results(path, bench(points, [fit(), fit(edge="fall")]), MADE_FROM, "probe")
    return path


def test_results_round_trip(tmp_path):
    found = drivers.read_results(written(tmp_path))
    assert found.corner == "tt_25C_1p20V"
    assert found.made_from == MADE_FROM
    assert found.arcs == {("sg13g2_inv_4", "A", "rise"): pytest.approx(1.4, rel=1e-3),
                          ("sg13g2_inv_4", "A", "fall"): pytest.approx(0.2, rel=1e-3)}
    assert found.between[("sg13g2_inv_4", "A", "fall")] == pytest.approx(0.4, rel=1e-3)
    assert found.cases[("long", 0.005)] == pytest.approx(1.4, rel=1e-3)
    assert math.isnan(found.cases[("huge", 0.005)])


@pytest.mark.parametrize("old, new, message", [
    ("- decks sha256 " + "c" * 64 + "\n", "", "digests of"),
    ("Driver models at", "Drivers at", "no title"),
    ("1.400", "1.4x0", "cannot be read"),
    ("sg13g2_inv_4  A    fall", "sg13g2_inv_4  A    rise", "listed twice"),
    ("short", "short extra", "cannot read"),
], ids=["digest missing", "title missing", "garbled figure", "arc twice", "extra column"])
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


def test_digest_of_a_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        drivers.digest(tmp_path / "none.lib")


def test_a_development_run_is_never_written(kit, tmp_path):
    dev = drivers.ROOT / "tests" / "cases" / "driver_dev.toml"
    with pytest.raises(BenchError, match="only the held-out set"):
        drivers.corner_job(kit, "tt_25C_1p20V", None, tmp_path, True, 1, "probe", dev)
    with pytest.raises(BenchError, match="only the held-out set"):
        drivers.corner_job(kit, "tt_25C_1p20V", None, tmp_path, True, 1, "probe",
                           level=0.8)


def test_a_run_of_some_cells_is_never_written(kit, tmp_path):
    with pytest.raises(BenchError, match="every cell at once"):
        drivers.corner_job(kit, "tt_25C_1p20V", ["sg13g2_inv_4"], tmp_path, True, 1, "probe")


def test_development_cases_are_not_held_out():
    held = {case for _, case in drivers.load_heldout()}
    dev = {case for _, case in drivers.load_heldout(
        drivers.ROOT / "tests" / "cases" / "driver_dev.toml")}
    assert dev and not dev & held
