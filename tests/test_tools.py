# ==============================================================================
# test_tools.py  OpenSTA reads and Yosys maps the committed library
# ==============================================================================

import re
from pathlib import Path

import pytest

from tresk import sta
from tresk.sta import ProofError, ToolError, map_design, read_liberty

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib"
SAMPLE = ROOT / "lib" / "sample" / "tresk_sg13g2_tt_25C_1p20V.lib"
MAP_SMALL = ROOT / "tests" / "cases" / "map_small.v"
NAND3 = 'function : "!(A&B&C)";'
NOR3 = 'function : "!(A|B|C)";'


def edited_copy(folder, old, new, name="edited.lib", source=LIB):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def test_opensta_reads_the_committed_lib_without_a_message():
    assert read_liberty([LIB]) == []


@pytest.mark.parametrize("old, new", [
    ('"0.00963177, 0.0106261, ', '"0.00963177, '),
    ("0.0106261", "0.01x6261"),
    ("\n}\n", "\n"),
], ids=["row short", "letter in value", "library not closed"])
def test_opensta_reports_a_broken_copy(tmp_path, old, new):
    broken = edited_copy(tmp_path, old, new)
    messages = read_liberty([broken])

    assert messages
    assert all(str(broken) in message for message in messages), messages


def test_a_run_that_cannot_start_fails(tmp_path, monkeypatch):
    with pytest.raises(ToolError, match="no such file"):
        read_liberty([tmp_path / "absent.lib"])

    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="sta is not on PATH"):
        read_liberty([LIB])
    with pytest.raises(ToolError, match="yosys is not on PATH"):
        map_design(LIB, MAP_SMALL, "map_small", tmp_path / "map")


@pytest.mark.parametrize("script, message", [
    ("exit 0\n", "stopped before the end"),
    ("error stopped\n", "sta exited with 1"),
], ids=["no marker", "script error"])
def test_a_script_that_stops_early_is_not_a_clean_read(tmp_path, monkeypatch, script, message):
    (tmp_path / "read_liberty.tcl").write_text(script)
    monkeypatch.setattr(sta, "TCL", tmp_path)

    with pytest.raises(ToolError, match=message):
        read_liberty([LIB])


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

HEADER = re.compile(r"^report (\S+) (rise|fall)$")
BETWEEN = re.compile(r"^note (\S+)$")
BLOCK = ["       Slew       Delay        Time   Description",
         "   0.050000    0.000000    0.000000 ^ a (in)",
         "   0.040000    0.060000    0.060000 v b (out)",
         "                           0.060000   data arrival time"]


def test_report_blocks_split_under_their_headers():
    lines = ["note x", "report a rise", *BLOCK, "note y", "report a fall", *BLOCK]
    blocks, notes = sta.report_blocks(lines, HEADER, between=BETWEEN)
    assert blocks == {("a", "rise"): BLOCK, ("a", "fall"): BLOCK}
    assert [note.group(1) for note in notes] == ["x", "y"]


@pytest.mark.parametrize("lines, message", [
    (["report a rise", *BLOCK, "report a rise"], "a rise reported twice"),
    ([BLOCK[1], "report a rise"], "outside a report"),
    (["note x", BLOCK[1]], "outside a report"),
    (["report a rise", "Warning: made up", "Error: made up"], "Warning: made up .and 1 more"),
], ids=["twice", "before a header", "after a note", "warning"])
def test_report_blocks_with_a_stray_line_fail(lines, message):
    with pytest.raises(ToolError, match=message):
        sta.report_blocks(lines, HEADER, between=BETWEEN)


@pytest.mark.parametrize("old, new, message", [
    (None, None, None),
    ("v b (out)", "^ b (out)", "edges \\^ \\^ are not those of the logic, \\^ v"),
    ("b (out)", "c (out)", "no arrival at b"),
    ("0.060000   data arrival time", "0.070000   data arrival time", "no data arrival time at b"),
    ("   0.040000    0.060000", "   4e999    0.060000", "a figure is not finite"),
    ("   0.040000 ", "   0.04x000 ", "cannot read"),
], ids=["whole", "edge", "pin", "arrival", "infinite", "garbled"])
def test_path_rows_follow_the_pins_and_edges(old, new, message):
    block = [line.replace(old, new) for line in BLOCK] if old else BLOCK
    blocks = {("a", "rise"): block}
    if message is None:
        rows = sta.path_rows(blocks, ("a", "rise"), "a", ["a", "b"], ["^", "v"])
        assert rows == [("a", "^", 0.05, 0.0), ("b", "v", 0.04, 0.06)]
        return
    with pytest.raises(ToolError, match=message):
        sta.path_rows(blocks, ("a", "rise"), "a", ["a", "b"], ["^", "v"])


def test_path_rows_of_a_report_not_made_fail():
    with pytest.raises(ToolError, match="a fall: not reported"):
        sta.path_rows({("a", "rise"): BLOCK}, ("a", "fall"), "a fall", ["a", "b"], ["v", "^"])


# ------------------------------------------------------------------------------
# Yosys
# ------------------------------------------------------------------------------

def test_yosys_maps_map_small_onto_the_six_cells_and_proves_it(tmp_path):
    counts = map_design(LIB, MAP_SMALL, "map_small", tmp_path)

    assert {"sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_a21oi_1"} <= set(counts), counts
    # xnor2_1 is the only two-input cell, so ABC still needs the tied views
    assert "module tresk_tied_sg13g2_nand3_1" in (tmp_path / "tied.v").read_text()


def test_yosys_maps_map_small_onto_both_sample_cells_and_proves_it(tmp_path):
    counts = map_design(SAMPLE, MAP_SMALL, "map_small", tmp_path)

    assert set(counts) == {"sg13g2_inv_4", "sg13g2_nand3_1"}
    assert min(counts.values()) > 0


@pytest.mark.parametrize("function, first, second, gate", [
    ("!(A&B)", "A", "B", True), ("A&B", "A", "B", True), ("A|B", "A", "B", True),
    ("!(A|B)", "A", "B", True), ("!(A^B)", "A", "B", False), ("A^B", "A", "B", False),
    ("!A", "A", "B", False), ("A&!B", "A", "B", False),
])
def test_two_input_gate_by_truth_table(function, first, second, gate):
    assert sta._two_input_gate(function, first, second) is gate


def test_tied_views_only_where_they_make_a_two_input_gate():
    views, techmap = sta._tied_views(sta.liberty_format.read(LIB))
    # nand3 tied is a NAND2 and mux2 with S on A1 an OR2; a21oi tied is !A2
    assert "tresk_tied_sg13g2_nand3_1" in views and "tresk_tied_sg13g2_mux2_1" in views
    assert "a21oi" not in views and ".S(A1)" in techmap
    # a library with a NAND2 needs none
    nand2 = sta.liberty_format.parse(
        'library (x) { cell (n2) { pin (A) { direction : input; } '
        'pin (B) { direction : input; } '
        'pin (Y) { direction : output; function : "!(A&B)"; } } }')
    assert sta._tied_views(nand2) == ("", "")


@pytest.mark.parametrize("mapped_with_nor", [True, False], ids=["mapped as nor", "proved as nor"])
def test_a_nand3_read_as_nor_fails_the_proof(tmp_path, mapped_with_nor):
    # the sample, whose mapping of map_small needs nand3_1
    nor = edited_copy(tmp_path, NAND3, NOR3, "nor.lib", source=SAMPLE)
    library, models = (nor, SAMPLE) if mapped_with_nor else (SAMPLE, nor)

    with pytest.raises(ProofError):
        map_design(library, MAP_SMALL, "map_small", tmp_path / "map", models=models)


@pytest.mark.parametrize("status, log, message", [
    (1, "ERROR: Can't open input file `mapped.v' for reading\n", "yosys failed"),
    (0, "proof did fail\n", "no proof result"),
], ids=["yosys failed without a proof", "no failure status"])
def test_a_proof_that_did_not_run_is_no_failed_proof(tmp_path, monkeypatch, status, log,
                                                    message):
    real = sta._yosys

    def yosys(script, folder, name):
        return (status, log) if name == "prove" else real(script, folder, name)

    monkeypatch.setattr(sta, "_yosys", yosys)
    with pytest.raises(ToolError, match=message) as raised:
        map_design(LIB, MAP_SMALL, "map_small", tmp_path / "map")
    assert not isinstance(raised.value, ProofError)


def test_a_cell_outside_the_library_fails(tmp_path):
    design = tmp_path / "register.v"
    design.write_text("module register (input wire clock, input wire d, output reg q);\n"
                      "  always @(posedge clock) q <= d;\n"
                      "endmodule\n")

    with pytest.raises(ToolError, match=r"cells outside the library: \$_DFF_P_"):
        map_design(LIB, design, "register", tmp_path / "map")
