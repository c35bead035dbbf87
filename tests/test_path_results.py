# ==============================================================================
# test_path_results.py  Committed results of the timed-path bench
# ==============================================================================

# Every corner of the locked table has a results table made by `tresk paths
# --corner NAME --write` from the library and cases committed now, every chain
# and input edge of tests/cases/paths.toml stands in it, and no path's end
# arrival lies beyond the bound.

from pathlib import Path

import pytest

from tresk import characterise, paths
from tresk import kit as kitmod

CORNERS = sorted(kitmod.corners())


@pytest.fixture(scope="module")
def chains(kit):
    return paths.load_cases(characterise.load_cells(kit)).chains


@pytest.mark.parametrize("corner", CORNERS)
def test_results_are_made_from_the_committed_files(corner):
    found = paths.read_results(paths.results_path(corner))
    assert found.corner == corner
    assert paths.digest_problems(found, paths.library_path(corner)) == [], (
        f"run `tresk paths --corner {corner} --write`")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_chain_and_edge_is_within_the_bound(corner, chains):
    found = paths.read_results(paths.results_path(corner))
    assert paths.committed_problems(found, chains) == []


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------

def read(errors, chains):
    outside = {(chain.name, edge) for chain in chains for edge in paths.EDGES
               if not chain.in_range}
    return paths.ReadResults("tt_25C_1p20V", {}, dict(errors), {}, outside)


@pytest.mark.parametrize("error, problem", [
    (10.0, None), (-10.0, None), (10.001, "misses the bound"), (-10.001, "misses the bound"),
], ids=["at the bound", "at the bound fast", "past it", "past it fast"])
def test_committed_check_at_and_past_the_bound(chains, error, problem):
    errors = {(chain.name, edge): 1.0 for chain in chains for edge in paths.EDGES}
    errors[("issue", "fall")] = error
    found = paths.committed_problems(read(errors, chains), chains)
    if problem is None:
        assert found == []
    else:
        assert found == [f"issue fall {problem} ({error:+.3f}%)"]


def test_missing_chain_and_stray_row_fail(chains):
    errors = {(chain.name, edge): 1.0 for chain in chains for edge in paths.EDGES}
    del errors[("fanout4_loaded", "rise")]
    errors[("nochain", "rise")] = 1.0
    assert paths.committed_problems(read(errors, chains), chains) == [
        "fanout4_loaded rise has no results", "nochain rise is no chain of the cases"]


def test_out_of_range_chain_gates_nothing_but_must_be_marked(chains):
    errors = {(chain.name, edge): 1.0 for chain in chains for edge in paths.EDGES}
    errors[("fanout4", "fall")] = -14.2
    found = read(errors, chains)
    assert paths.committed_problems(found, chains) == []
    # a mark that differs from the cases fails either way
    found.outside = {("fanout4", "rise"), ("issue", "fall")}
    assert paths.committed_problems(found, chains) == [
        "fanout4 fall is marked in range against the cases",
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
