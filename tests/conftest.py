# ==============================================================================
# conftest.py  Common fixtures for the Tresk tests
# ==============================================================================

from pathlib import Path

import pytest

from tresk import kit as kit_module
from tresk import layout, liberty

CASES = Path(__file__).resolve().parent / "cases"

# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

# pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, which
# is a whole picosecond or picofarad on the SI values these tests compare; here
# a comparison is relative only, unless it names its own absolute tolerance.
_approx = pytest.approx


def _relative_approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        abs = 0.0
        rel = 1e-6 if rel is None else rel
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = _relative_approx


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
    return corner, liberty.thresholds(kit, corner)
