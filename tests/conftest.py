# ==============================================================================
# conftest.py  Common fixtures for the Tresk tests
# ==============================================================================

from pathlib import Path

import pytest

from tresk import kit as kit_module
from tresk import layout

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return kit_module.load_kit()


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def stack(kit):
    return layout.read_stack(kit.path("tech_lef"))


@pytest.fixture(scope="session")
def layer_map(kit):
    return layout.read_layer_map(kit.path("layer_map"))


@pytest.fixture(scope="session")
def typical(kit):
    """The first corner and the thresholds of its shipped Liberty header."""
    corner = kit_module.corners()["tt_25C_1p20V"]
    return corner, kit_module.thresholds(kit, corner)
