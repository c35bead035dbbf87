# ==============================================================================
# test_path_results.py  Committed results of the timed-path bench
# ==============================================================================

# Every corner of the locked table has a results table made by `tresk paths
# --corner NAME --write` from the library and cases committed now, every chain
# and input edge of tests/cases/paths.toml stands in it, no path's end arrival
# in range lies beyond the bound, and each chain and edge out of range past it
# stands in signoff/pending with its figure.

from pathlib import Path

import pytest

from tresk import characterise, drivers, paths
from tresk import kit as kitmod

CORNERS = sorted(kitmod.corners())
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


@pytest.fixture(scope="module")
def cases(kit):
    return paths.load_cases(characterise.load_cells(kit))


@pytest.fixture(scope="module")
def chains(cases):
    return cases.chains


@pytest.mark.parametrize("corner", CORNERS)
def test_results_are_made_from_the_committed_files(corner):
    found = paths.read_results(paths.results_path(corner))
    assert found.corner == corner
    assert paths.digest_problems(found, paths.library_path(corner)) == [], (
        f"run `tresk paths --corner {corner} --write`")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_chain_and_edge_is_within_the_bound_or_listed(corner, cases):
    found = paths.read_results(paths.results_path(corner))
    listed = paths.listed_paths(drivers.read_pending(PENDING), corner)
    assert paths.committed_problems(found, cases.chains, cases.least, listed) == []


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------

def read(errors, outside=None):
    return paths.ReadResults("tt_25C_1p20V", {}, dict(errors), {}, dict(outside or {}))


def in_range_errors(chains):
    return {(chain.name, edge): 1.0 for chain in chains for edge in paths.EDGES
            if chain.name != "fanout4"}


FANOUT4 = {("fanout4", edge): 1.0 for edge in paths.EDGES}
LOADED = {("fanout4_loaded", edge): 1.0 for edge in paths.EDGES}


@pytest.mark.parametrize("error, problem", [
    (10.0, None), (-10.0, None), (10.001, "misses the bound"), (-10.001, "misses the bound"),
], ids=["at the bound", "at the bound fast", "past it", "past it fast"])
def test_committed_check_at_and_past_the_bound(cases, error, problem):
    errors = in_range_errors(cases.chains)
    errors[("issue", "fall")] = error
    found = paths.committed_problems(read(errors, FANOUT4 | LOADED), cases.chains,
                                     cases.least, {})
    if problem is None:
        assert found == []
    else:
        assert found == [f"issue fall {problem} ({error:+.3f}%)"]


def test_missing_chain_and_stray_row_fail(cases):
    errors = in_range_errors(cases.chains)
    del errors[("fanout4_loaded", "rise")]
    errors[("nochain", "rise")] = 1.0
    assert paths.committed_problems(read(errors, FANOUT4 | LOADED), cases.chains,
                                    cases.least, {}) == [
        "fanout4_loaded rise has no results in range", "nochain rise is no chain of the cases"]


@pytest.mark.parametrize("error, listed, problem", [
    (-10.0, None, None), (-10.001, None, "and is not listed"),
    (-10.001, "out of range: -10.001%", None),
    (-10.0, "out of range: -10.000%", "listed but lies within the bound")],
    ids=["at the bound", "past it", "past it and listed", "listed at the bound"])
def test_out_of_range_chain_gates_nothing_but_must_be_listed_past_the_bound(
        cases, error, listed, problem):
    outside = FANOUT4 | LOADED | {("fanout4", "fall"): error}
    names = {("fanout4", "fall"): listed} if listed else {}
    found = paths.committed_problems(read(in_range_errors(cases.chains), outside),
                                     cases.chains, cases.least, names)
    if problem is None:
        assert found == []
    else:
        assert len(found) == 1 and problem in found[0], found


def test_a_mark_against_the_cases_fails_either_way(cases):
    errors = in_range_errors(cases.chains) | {("fanout4", "rise"): 1.0}
    outside = FANOUT4 | LOADED | {("issue", "fall"): 1.0}
    assert paths.committed_problems(read(errors, outside), cases.chains, cases.least, {}) == [
        "fanout4 rise is marked in range against the cases",
        "issue fall is marked out of range against the cases"]


def test_missing_corner_table_fails(tmp_path):
    with pytest.raises(paths.PathError, match="path results missing"):
        paths.read_results(paths.results_path("tt_25C_1p20V", tmp_path))


def test_stale_digest_is_named(tmp_path):
    library = tmp_path / "lib.lib"
    library.write_text("library (x) {}\n")
    found = paths.ReadResults("tt_25C_1p20V", {**paths.digests(library), "library": "0" * 64}, {})
    assert paths.digest_problems(found, library) == [
        "tt_25C_1p20V: the results were made from another library"]
