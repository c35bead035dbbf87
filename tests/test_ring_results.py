# ==============================================================================
# test_ring_results.py  Committed ring periods, retimed with the present models
# ==============================================================================

import pytest

from tresk import characterise, ring
from tresk import kit as kitmod

CORNERS = list(kitmod.corners())


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


@pytest.fixture(scope="module")
def rings():
    return ring.load_rings(characterise.load_cells(kitmod.load_kit()))


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_has_its_table_and_stored_periods(corner, rings):
    assert ring.results_path(corner).is_file()
    stored = ring.read_stored(ring.stored_path(corner))
    assert stored.corner == corner
    assert ring.committed_problems(stored, rings) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_every_stored_ring_was_run_from_the_deck_the_code_writes(kit, corner, rings):
    stored = ring.read_stored(ring.stored_path(corner))
    assert ring.deck_problems(kit, stored, rings) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_every_ring_retimed_with_the_present_liberty_and_spef_holds_the_bound(
        kit, corner, rings, tmp_path):
    stored = ring.read_stored(ring.stored_path(corner))
    errors = ring.retime(kit, stored, rings, ring.library_path(corner), tmp_path)
    assert set(errors) == set(stored.rings)
    misses = {tag: round(error, 3) for tag, error in errors.items() if ring.misses_bound(error)}
    assert misses == {}


def test_the_gate_stays_as_chosen_before_the_pin_fit(rings):
    # The choice was made once on the 11-stage rings, before the pin values of
    # the two-stage fit, and is not made again on the rings (design review
    # R5-4); the rings report every calculator beside it.
    assert rings.sta.gate == "arnoldi"


def test_a_changed_deck_is_found(kit, rings):
    stored = ring.read_stored(ring.stored_path(ring.CHOOSING_CORNER))
    tag = "ring11_mix_base"
    stored.rings[tag] = dict(stored.rings[tag], step=stored.rings[tag]["step"] * 2)
    assert ring.deck_problems(kit, stored, rings) == [
        f"{ring.CHOOSING_CORNER}: {tag} deck differs from the one run"]
