# ==============================================================================
# test_driver_results.py  Committed results of the whole driver bench
# ==============================================================================

# Every corner of the locked table has a results table made by `tresk drivers
# --corner NAME --write` from the library, tables, decks and held-out set that
# are committed now (design review R2-1). Every ring arc and output edge of the
# six cells stands in it. An arc within the bound is in the corner's driver
# tables; one past it is left out of them and listed by name with its error.

from pathlib import Path

import pytest

from tresk import characterise, driver, drivers
from tresk import kit as kitmod

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CORNERS = sorted(kitmod.corners())


def ring_keys(kit):
    return {(cell.name, arc.label, edge)
            for cell in characterise.load_cells(kit).values()
            for arc in driver.ring_arcs(cell) for edge in drivers.EDGES}


def made_from(corner):
    """The digests that a corner's results name, and those of the files now."""
    found = drivers.read_results(drivers.results_path(corner))
    assert found.corner == corner
    library = ROOT / "lib" / f"{characterise.library_name(corner)}.lib"
    tables = drivers.tables_path(corner)
    names = [case for _, case in drivers.load_heldout()]
    want = drivers.digests(library, tables if tables.exists() else None,
                           drivers.wire_digest(kitmod.load_kit(), names))
    return found.made_from, want


def stale(corner, name):
    return (f"{corner}: the results were made from another {name}; run "
            f"`tresk drivers --corner {corner} --write`")


@pytest.mark.parametrize("corner", CORNERS)
def test_results_are_made_from_the_committed_files(corner):
    found, want = made_from(corner)
    assert set(found) == set(want)
    for name in sorted(set(want) - {"wires"}):
        assert found[name] == want[name], stale(corner, name)


@pytest.mark.parametrize("corner", CORNERS)
def test_results_are_made_from_the_committed_wires(corner):
    found, want = made_from(corner)
    assert found["wires"] == want["wires"], stale(corner, "wires")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_arc_and_edge_is_within_the_bound_or_left_out_and_listed(corner, kit):
    found = drivers.read_results(drivers.results_path(corner))
    tables = drivers.tables_path(corner)
    shipped = set(driver.read_tables(tables)) if tables.exists() else set()
    listed = drivers.left_out(drivers.read_pending(PENDING), corner)
    assert drivers.committed_problems(found, ring_keys(kit), shipped, listed) == []


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------

RISE, FALL = ("sg13g2_inv_4", "A", "rise"), ("sg13g2_inv_4", "A", "fall")


def results(ratios, betweens=None):
    betweens = betweens or {key: 0.5 for key in ratios}
    return drivers.ReadResults("tt_25C_1p20V", {}, dict(ratios), dict(betweens), {})


@pytest.mark.parametrize("ratio, between, shipped, listed, problem", [
    (1.0, 1.0, True, None, None),
    (1.001, 0.5, False, "held-out ratio 1.001", None),
    (0.5, 1.001, False, "between-grid ratio 1.001", None),
    (1.001, 0.5, True, "held-out ratio 1.001", "but is in the tables"),
    (1.001, 0.5, False, None, "not listed as left out"),
    (1.001, 0.5, False, "held-out ratio 1.2", "without its figure"),
    (1.0, 0.5, False, None, "not in the tables"),
    (1.0, 0.5, True, "held-out ratio 1.0", "listed as left out"),
], ids=["at the bound", "past the bound", "between past it", "shipped past the bound",
        "not listed", "listed without its figure", "within but not shipped",
        "within but listed"])
def test_committed_check_just_at_and_past_each_limit(ratio, between, shipped, listed,
                                                     problem):
    found = results({RISE: ratio, FALL: 0.2}, {RISE: between, FALL: 0.2})
    tables = {RISE, FALL} if shipped else {FALL}
    names = {RISE: listed} if listed else {}
    problems = drivers.committed_problems(found, {RISE, FALL}, tables, names)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problem in problems[0], problems


def test_committed_check_finds_missing_and_extra_arcs():
    found = results({RISE: 0.5, ("sg13g2_inv_4", "B", "rise"): 0.5})
    problems = drivers.committed_problems(found, {RISE, FALL}, {RISE}, {("x", "y", "z"): "1"})
    assert any("A fall has no results" in problem for problem in problems)
    assert any("B rise is no ring arc" in problem for problem in problems)
    assert any("x y z is listed" in problem for problem in problems)


def test_left_out_rows_of_one_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text("tresk:driver:tt_25C_1p20V/sg13g2_inv_4/A/fall  left out: ratio 1.2\n"
                    "tresk:driver:ff_25C_1p32V/sg13g2_inv_4/A/fall  left out: ratio 1.3\n")
    assert drivers.left_out(drivers.read_pending(path), "tt_25C_1p20V") == {
        ("sg13g2_inv_4", "A", "fall"): "left out: ratio 1.2"}


@pytest.mark.parametrize("corner", CORNERS)
def test_held_out_slews_stay_between_the_fit_slews(corner):
    # the fastest held-out slew is the grid's first; every other lies strictly
    # between two fit slews of every committed table, after any split
    tables = drivers.tables_path(corner)
    if not tables.exists():
        pytest.fail(f"{tables}: no driver tables at {corner}")
    slews = sorted({slew for slew, _ in drivers.load_heldout()})
    for key, table in driver.read_tables(tables).items():
        assert slews[0] == table.slews[0], key
        for slew in slews[1:]:
            assert not any(abs(slew - fit) <= 1e-3 * fit for fit in table.slews), (key, slew)
            assert table.slews[0] < slew < table.slews[-1], (key, slew)
