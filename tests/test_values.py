# ==============================================================================
# test_values.py  Stack reader, lone-line closed form and value-set table
# ==============================================================================

import pytest

from tresk import kit as kitmod
from tresk import values
from tresk.kit import KitError

STACK = """$ a made-up three-level stack
DIELECTRIC air     {THICKNESS=5.0  ER=1.0 }
DIELECTRIC ox2     {THICKNESS=1.0  ER=4.0 }
CONDUCTOR  MetalB  {THICKNESS=0.5  WMIN=0.2 SMIN=0.2 RPSQ=0.08 }
DIELECTRIC ox1     {THICKNESS=2.0  ER=3.0 }
CONDUCTOR  MetalA  {THICKNESS=0.4  WMIN=0.1 SMIN=0.1 RPSQ=0.1 }
DIELECTRIC base    {THICKNESS=1.0  ER=6.0 }
"""


def stack_file(tmp_path, text=STACK):
    path = tmp_path / "stack.itf"
    path.write_text(text)
    return kitmod.read_itf(path)


# ------------------------------------------------------------------------------
# Stack
# ------------------------------------------------------------------------------

def test_dielectric_under_each_conductor_in_series(tmp_path):
    layers = stack_file(tmp_path)
    lower = kitmod.dielectric_under(layers, "MetalA")
    assert lower.height == pytest.approx(1.0) and lower.permittivity == pytest.approx(6.0)
    upper = kitmod.dielectric_under(layers, "MetalB")
    # 2 um at 3 over 1 um at 6: 3 um / (2/3 + 1/6)
    assert upper.height == pytest.approx(3.0)
    assert upper.permittivity == pytest.approx(3.0 / (2 / 3 + 1 / 6), rel=1e-12)
    assert [name for name, _, _ in upper.layers] == ["ox1", "base"]


@pytest.mark.parametrize("text, message", [
    ("CONDUCTOR M {THICKNESS=0.4 WMIN=0.1 }\nDIELECTRIC d {THICKNESS=1 ER=4}\n", "no RPSQ"),
    ("DIELECTRIC d {THICKNESS=1 }\n", "has no ER"),
    ("DIELECTRIC d {ER=4 }\n", "no THICKNESS"),
    ("DIELECTRIC d {THICKNESS=0 ER=4 }\n", "0 um thick"),
    ("DIELECTRIC d {THICKNESS=1 ER=0.5 }\n", "ER 0.5"),
    ("DIELECTRIC d {THICKNESS=1x ER=4 }\n", "not a number"),
    ("DIELECTRIC d THICKNESS=1 ER=4\n", "cannot read"),
    ("$ nothing here\n", "no DIELECTRIC or CONDUCTOR"),
], ids=["no sheet", "no permittivity", "no thickness", "zero thickness", "permittivity below 1",
        "garbled number", "no braces", "empty"])
def test_garbled_stack_fails(tmp_path, text, message):
    with pytest.raises(KitError, match=message):
        stack_file(tmp_path, text)


def test_missing_conductor_or_dielectric_fails(tmp_path):
    layers = stack_file(tmp_path)
    with pytest.raises(KitError, match="no conductor MetalC"):
        kitmod.dielectric_under(layers, "MetalC")
    bare = stack_file(tmp_path, "CONDUCTOR M {THICKNESS=0.4 WMIN=0.1 RPSQ=0.1 }\n")
    with pytest.raises(KitError, match="no dielectric under M"):
        kitmod.dielectric_under(bare, "M")
    with pytest.raises(KitError, match="not above 0"):
        kitmod.lone_line(layers, "MetalA", 0.0)


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

def test_lone_metal2_line_against_a_hand_calculation(kit):
    # least Metal2, 0.2 um wide and 0.49 um thick, sits 2.40 um up: Trench 0.4
    # at 8.85, fox 0.4 at 3.95, nitride 0.04 at 6.5, dummyOx 0.64 at 4.1 and
    # ox1 0.92 at 4.1; 2.40 / 0.533106 gives er 4.5019
    layers = kitmod.read_itf(kit.path("stack_itf"))
    under = kitmod.dielectric_under(layers, "Metal2")
    assert under.height == pytest.approx(2.40, rel=1e-12)
    assert under.permittivity == pytest.approx(4.5019, rel=1e-4)
    # 1.15 x 0.2/2.4 + 2.80 x (0.49/2.4)^0.222 = 0.095833 + 1.967756 = 2.063589;
    # 8.8542e-12 x 4.5019 x 2.063589 = 82.26e-12 F/m, 82.26 aF/um
    resistance, capacitance = kitmod.lone_line(layers, "Metal2", 0.2)
    assert resistance == pytest.approx(0.088 / 0.2, rel=1e-12)
    assert capacitance == pytest.approx(82.26, rel=2e-4)


def test_closed_form_grows_with_width_and_falls_with_height(tmp_path):
    layers = stack_file(tmp_path)
    narrow = kitmod.lone_line(layers, "MetalA", 0.1)[1]
    wide = kitmod.lone_line(layers, "MetalA", 1.0)[1]
    assert wide > narrow
    # MetalB lies three times higher and is thicker, yet under a lower permittivity
    eps = kitmod.EPSILON_0 * 1e12
    high = kitmod.lone_line(layers, "MetalB", 0.1)[1]
    assert high == pytest.approx(eps * (3.0 / (2 / 3 + 1 / 6)) * (
        1.15 * 0.1 / 3.0 + 2.80 * (0.5 / 3.0) ** 0.222), rel=1e-12)
    assert narrow == pytest.approx(eps * 6.0 * (1.15 * 0.1 + 2.80 * 0.4 ** 0.222), rel=1e-12)


# ------------------------------------------------------------------------------
# Value sets
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def table(kit, stack):
    return values.table(kit, stack)


def test_magic_corners_bracket_the_nominal_set(kit):
    nominal = kitmod.wire_values(kit, "magic").layer("Metal2")
    high = kitmod.magic_corner_values(kit, "hrhc").layer("Metal2")
    low = kitmod.magic_corner_values(kit, "lrlc").layer("Metal2")
    for quantity in ("sheet", "area", "edge"):
        assert getattr(low, quantity) < getattr(nominal, quantity) < getattr(high, quantity)
    with pytest.raises(KitError, match="no values for style ngspice variant"):
        kitmod.magic_corner_values(kit, "nocorner")


def test_lef_resistance_is_that_of_the_high_resistance_corner(table):
    # except on TopMetal2, where the LEF has 0.0145 ohm/sq and the corner 0.015
    for row in table.rows:
        ratio = row.sets["lef"].resistance / row.sets["magic hrhc"].resistance
        expected = 0.0145 / 0.015 if row.layer == "TopMetal2" else 1.0
        assert ratio == pytest.approx(expected, rel=1e-12), row.layer
    for cut, entry in table.cuts.items():
        assert entry["lef"] == entry["magic hrhc"], cut


def test_setrc_gaps_stay_not_given(table, capsys):
    from tresk import cli
    rows = {row.layer: row for row in table.rows}
    for layer in ("TopMetal1", "TopMetal2"):
        assert rows[layer].sets["setRC fit"] == values.PerLength(None, None)
        assert rows[layer].sets["setRC fit"].product is None
    assert cli.main(["values"]) == 0
    printed = capsys.readouterr().out
    line = next(line for line in printed.splitlines() if line.startswith("TopMetal1"))
    assert "not given" in line and " 0 " not in line


def test_ratio_and_bad_reference():
    assert values.ratio(2.0, 4.0) == 0.5
    assert values.ratio(None, 4.0) is None and values.ratio(2.0, None) is None
    with pytest.raises(KitError, match="zero"):
        values.ratio(1.0, 0.0)


def test_report_of_the_committed_values_is_current(table):
    text = values.report(table, "tresk values --write")
    assert values.REPORT.read_text() == text
    # Magic nominal against itself is 1 in every column, and a missing fit stays named
    assert "     - 1, " in text and "not given" in text
    assert "/opt/" not in text


def test_report_figures_of_metal2_at_1000_um(table):
    row = next(row for row in table.rows if row.layer == "Metal2")
    closed = row.sets["closed form"]
    assert closed.resistance * 1000 == pytest.approx(440.0, rel=1e-12)
    assert closed.product == pytest.approx(0.44 * 82.26, rel=2e-4)
    assert row.sets["magic"].capacitance == pytest.approx(
        1000 * (0.01818 * 0.2 + 2 * 0.034798), rel=1e-9)


def test_kit_table_writes_the_report_only_when_asked(table, tmp_path):
    path = tmp_path / "doc" / "wire_values.rst"
    found = values.kit_table(path, "tresk values --write")
    assert path.read_text() == values.report(table, "tresk values --write")
    assert [row.layer for row in found.rows] == [row.layer for row in table.rows]
    values.kit_table()
    assert list(tmp_path.iterdir()) == [tmp_path / "doc"]
