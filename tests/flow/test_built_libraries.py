# ==============================================================================
# test_built_libraries.py  OpenSTA and Yosys on every library and SPEF written
# ==============================================================================

import re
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


SAMPLE_CELLS = {"sg13g2_inv_4", "sg13g2_nand3_1"}
LIBRARY_CELLS = SAMPLE_CELLS | {"sg13g2_a21oi_1", "sg13g2_xnor2_1", "sg13g2_mux2_1",
                                "sg13g2_buf_8"}


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: str(path.relative_to(ROOT)))
def test_yosys_maps_and_proves_a_small_design(library, tmp_path):
    counts = sta.map_design(library, DESIGN, "map_small", tmp_path)
    if library == SAMPLE:
        # the sample has two cells, and ABC maps onto them through the tied view
        assert set(counts) <= SAMPLE_CELLS and sum(counts.values()) > 0
        assert (tmp_path / "tied.v").is_file()
    else:
        # the design needs a mux, an xnor and an and-or-invert
        assert set(counts) <= LIBRARY_CELLS
        assert {"sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_a21oi_1"} <= set(counts), counts


# ------------------------------------------------------------------------------
# SPEF of the wire cases
# ------------------------------------------------------------------------------

WIRES = ROOT / "build" / "wires"


@pytest.mark.parametrize("variant", ["rc", "lumped", "c_only"])
def test_opensta_reads_the_built_spef_with_the_built_sample(variant):
    spef = WIRES / f"tresk_wires_{variant}.spef"
    verilog = WIRES / "tresk_wires.v"
    assert spef.is_file() and verilog.is_file(), f"{WIRES}: the wire run wrote no SPEF"
    nets = re.findall(r"^\*D_NET (\S+) (\S+)$", spef.read_text(), re.M)
    assert len(nets) == 64

    caps, messages = sta.report_wires([SAMPLE], verilog, "tresk_wires", spef,
                                      [name for name, _ in nets])

    assert messages == []
    for name, total in nets:
        for read in caps[name]:
            assert read == pytest.approx(float(total), rel=1e-3), name
