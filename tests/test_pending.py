# ==============================================================================
# test_pending.py  The open-items list holds parts, never accuracy
# ==============================================================================

from pathlib import Path

import pytest

from tresk import kit as kitmod
from tresk import drivers, liberty

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "sg13g2.toml"

PARTS = ("rings", "study", "report", "sdf")
FAULTS = ()
BUILT_PARTS = ("wires", "extraction", "spef", "ladder", "reduce", "power", "jobs", "peers",
               "driver")
BUILT_FAULTS = ("spef_pf", "long_wire_r", "pi_swap", "buf8_rise_fall")
BUILT_CASES = ("review2-1", "review2-2", "review2-3", "review2-4", "review2-5", "review3-1",
               "review3-2", "review3-3", "review3-4", "review3-5", "ladder_near_end",
               "signoff_corners", "review5-5")


def rows_of(text, tmp_path):
    path = tmp_path / "pending"
    path.write_text(text)
    return drivers.read_pending(path)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_missing_list_fails(tmp_path):
    with pytest.raises(drivers.PendingError):
        drivers.read_pending(tmp_path / "pending")


@pytest.mark.parametrize("text", ["sg13g2:liberty:x/present\n", "nocolon  reason\n",
                                  "sg13g2::x  reason\n"])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(drivers.PendingError):
        rows_of(text, tmp_path)


@pytest.mark.parametrize("key", [
    "sg13g2:arcs:sg13g2_inv_4/tt_25C_1p20V/delay/A-Y/rise",
    "sg13g2:reference:tt_25C_1p20V/plain",
    "sg13g2:arcs",
    "sg13g2:liberty:tt_25C_1p20V/opensta",
    "tresk:bound:heldout",
    "tresk:part",
    "tresk:part:rings:period",
    "tresk:corner",
    "tresk:driver",
    "tresk:drivers:tt_25C_1p20V/sg13g2_inv_4/A/fall",
    "sg13g2:spec:spef_capacitance",
    "sg13g2:spec:closed_form_r",
    "sg13g2:spec:magic_r",
    "sg13g2:spec",
])
def test_accuracy_rows_are_found(tmp_path, key):
    rows = rows_of(f"{key}  some reason\n", tmp_path)
    assert drivers.accuracy_rows(rows) == rows


@pytest.mark.parametrize("key, reason", [
    ("sg13g2:liberty:sg13g2_buf_8/tt_25C_1p20V/present", "not characterised yet"),
    ("sg13g2:liberty:ss_125C_1p08V/present", "corner not characterised yet"),
    ("tresk:corner:ss_125C_1p08V", "corner not characterised yet"),
    ("tresk:part:rings", "not built yet"),
    ("sg13g2:liberty:tt_25C_1p20V/opensta", "tool: a wrong complaint, seen as ..."),
    ("tresk:case:magic_r", "did not run: the peer's resistance extraction crashes"),
    ("tresk:driver:tt_25C_1p20V/sg13g2_inv_4/A/fall", "left out: held-out ratio 1.009"),
    ("tresk:path:ss_25C_1p08V/fanout4/fall", "out of range: worst end error -10.640%"),
])
def test_part_rows_pass(tmp_path, key, reason):
    assert drivers.accuracy_rows(rows_of(f"{key}  {reason}\n", tmp_path)) == []


# ------------------------------------------------------------------------------
# The project's list
# ------------------------------------------------------------------------------

def test_no_accuracy_check_stands_on_the_list():
    assert drivers.accuracy_rows(drivers.read_pending(PENDING)) == []


def test_every_missing_cell_and_corner_is_listed():
    keys = {row.key for row in drivers.read_pending(PENDING)}
    limits = kitmod.tomllib.loads(kitmod.LIMITS.read_text())
    entries = {entry["name"]: entry["lib"] for entry in
               kitmod.tomllib.loads(CONFIG.read_text()).get("corner", [])}
    for corner in kitmod.corners():
        library = ROOT / "lib" / f"tresk_sg13g2_{corner}.lib"
        # a corner with a library is judged by signoff; one without stands here
        assert (f"tresk:corner:{corner}" in keys) == (not library.exists()), corner
        assert (corner in entries) == library.exists(), corner
        assert f"sg13g2:liberty:{corner}/present" not in keys, corner
        if not library.exists():
            continue
        assert entries[corner] == [f"lib/{library.name}"], corner
        built = {group.args[0] for group in liberty.read(library).find("cell")}
        for cell in limits["library"]["cells"]:
            listed = f"sg13g2:liberty:{cell}/{corner}/present" in keys
            assert listed == (cell not in built), (cell, corner)


def test_every_part_and_fault_not_built_is_listed():
    keys = {row.key for row in drivers.read_pending(PENDING)}
    for part in PARTS:
        assert f"tresk:part:{part}" in keys, part
    for fault in FAULTS:
        assert f"tresk:fault:{fault}" in keys, fault


def test_built_parts_and_faults_are_not_listed():
    keys = {row.key for row in drivers.read_pending(PENDING)}
    for part in BUILT_PARTS:
        assert f"tresk:part:{part}" not in keys, part
    for fault in BUILT_FAULTS:
        assert f"tresk:fault:{fault}" not in keys, fault
    for case in BUILT_CASES:
        assert f"tresk:case:{case}" not in keys, case


# ------------------------------------------------------------------------------
# Pin capacitance rows
# ------------------------------------------------------------------------------

def test_no_pin_comparison_is_taken_away_from_signoff():
    # a library-wide `differs` would drop the 1.35 check from every pin
    config = kitmod.tomllib.loads(CONFIG.read_text())
    assert "differs" not in config.get("models", {})


def test_capacitance_rows_name_pins_of_the_library():
    limits = kitmod.tomllib.loads(kitmod.LIMITS.read_text())
    library = liberty.read(ROOT / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib")
    inputs = {(cell.args[0], pin.args[0]) for cell in library.find("cell")
              for pin in cell.find("pin") if pin.attribute("direction") == "input"}
    for row in drivers.read_pending(PENDING):
        name, check, *item = row.parts
        if check != "arcs" or "/capacitance/" not in row.key:
            continue
        cell, corner, kind, pin = item[0].split("/")
        assert (name, corner, kind) == ("sg13g2", "*", "capacitance"), row.key
        assert cell in limits["library"]["cells"] and (cell, pin) in inputs, row.key
        assert row.reason.startswith("tool:"), row.key
