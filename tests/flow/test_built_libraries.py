# ==============================================================================
# test_built_libraries.py  OpenSTA and Yosys on every library written
# ==============================================================================

from pathlib import Path

import pytest

from tresk import sta

ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "build" / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib"
DESIGN = ROOT / "tests" / "cases" / "map_small.v"
LIBRARIES = sorted((ROOT / "lib").glob("*.lib")) + [SAMPLE]


def test_the_sample_was_written():
    assert SAMPLE.is_file(), f"{SAMPLE}: the sample run wrote no library"
    assert len(LIBRARIES) >= 2


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: str(path.relative_to(ROOT)))
def test_opensta_reads_without_a_warning(library):
    assert sta.read_liberty(library) == []


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: str(path.relative_to(ROOT)))
def test_yosys_maps_and_proves_a_small_design(library, tmp_path):
    counts = sta.map_design(library, DESIGN, "map_small", tmp_path)
    assert set(counts) <= {"sg13g2_inv_4", "sg13g2_nand3_1"} and sum(counts.values()) > 0
