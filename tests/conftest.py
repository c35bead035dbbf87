# ==============================================================================
# conftest.py  Common fixtures for the Tresk tests
# ==============================================================================

from pathlib import Path

import pytest

from tresk import kit as kit_module

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return kit_module.load_kit()


@pytest.fixture(scope="session")
def cases():
    return CASES
