# ==============================================================================
# test_kit.py  Kit paths, corners, thresholds and cell views
# ==============================================================================

import re
from pathlib import Path

import pytest

from tresk import kit as kitmod
from tresk import layout
from tresk.kit import (LIMITS, THRESHOLD_NAMES, Corner, Kit, KitError, Shipped, cell_area,
                       corner, corners, load_kit, model_section, nearest_shipped,
                       shipped_corner, shipped_liberty, shipped_match, subckt_ports)
from tresk.liberty import thresholds, thresholds_from

PERCENT_NAMES = THRESHOLD_NAMES[:-1]
DERATE = "slew_derate_from_library"

CORNERS = {
    "tt_25C_1p20V":  ("tt", 1.20, 25),
    "tt_m40C_1p20V": ("tt", 1.20, -40),
    "tt_125C_1p20V": ("tt", 1.20, 125),
    "ss_125C_1p08V": ("ss", 1.08, 125),
    "ss_m40C_1p08V": ("ss", 1.08, -40),
    "ss_25C_1p08V":  ("ss", 1.08, 25),
    "ff_m40C_1p32V": ("ff", 1.32, -40),
    "ff_125C_1p32V": ("ff", 1.32, 125),
    "ff_25C_1p32V":  ("ff", 1.32, 25),
}

SHIPPED = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def header_copy(cases, folder, name="header.lib", **values):
    """Copy the test header into folder with attributes set, or removed by None."""
    text = (cases / "liberty_header.lib").read_text()
    for attribute, value in values.items():
        line = re.compile(rf"^\s*{attribute}\s*:[^;]*;\n", re.M)
        replacement = "" if value is None else f"  {attribute} : {value};\n"
        text, count = line.subn(replacement, text)
        assert count == 1, attribute
    path = folder / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Threshold header
# ------------------------------------------------------------------------------

def test_header_reads_every_attribute_into_its_own_field(cases, tmp_path):
    values = dict(zip(PERCENT_NAMES, (41, 42, 43, 44, 11, 12, 81, 82)))
    values[DERATE] = 0.7
    found = thresholds_from(header_copy(cases, tmp_path, **values))

    assert found.header() == pytest.approx(values, rel=1e-12)
    assert found.input("rise") == pytest.approx(0.41)
    assert found.input("fall") == pytest.approx(0.42)
    assert found.output("rise") == pytest.approx(0.43)
    assert found.output("fall") == pytest.approx(0.44)
    assert found.slew_levels("rise") == pytest.approx((0.11, 0.81))
    assert found.slew_levels("fall") == pytest.approx((0.12, 0.82))


@pytest.mark.parametrize("name", THRESHOLD_NAMES)
def test_missing_attribute_fails_naming_the_file(cases, tmp_path, name):
    path = header_copy(cases, tmp_path, **{name: None})
    with pytest.raises(KitError, match=re.escape(str(path))) as error:
        thresholds_from(path)
    assert name in str(error.value)


@pytest.mark.parametrize("name", ["input_threshold_pct_rise", "slew_upper_threshold_pct_fall", DERATE])
@pytest.mark.parametrize("garbled", ["fifty", '"50 %"', "5O"])
def test_garbled_value_fails(cases, tmp_path, name, garbled):
    with pytest.raises(KitError, match="not a number"):
        thresholds_from(header_copy(cases, tmp_path, **{name: garbled}))


@pytest.mark.parametrize("name", PERCENT_NAMES)
@pytest.mark.parametrize("value", [0, 100])
def test_percent_past_limit_fails(cases, tmp_path, name, value):
    with pytest.raises(KitError, match="outside"):
        thresholds_from(header_copy(cases, tmp_path, **{name: value}))


@pytest.mark.parametrize("value", [0, 1.0001])
def test_derate_past_limit_fails(cases, tmp_path, value):
    with pytest.raises(KitError, match="outside"):
        thresholds_from(header_copy(cases, tmp_path, **{DERATE: value}))


def inside_cases():
    found = []
    for name in PERCENT_NAMES:
        edge = name.rsplit("_", 1)[1]
        if name.startswith("slew_lower"):
            found += [{name: 0.001}, {name: 99.998, f"slew_upper_threshold_pct_{edge}": 99.999}]
        elif name.startswith("slew_upper"):
            found += [{name: 99.999}, {name: 0.002, f"slew_lower_threshold_pct_{edge}": 0.001}]
        else:
            found += [{name: 0.001}, {name: 99.999}]
    return found + [{DERATE: 1}, {DERATE: 0.0001}]


@pytest.mark.parametrize("values", inside_cases(),
                         ids=lambda values: ",".join(f"{k}={v}" for k, v in values.items()))
def test_value_just_inside_limit_passes(cases, tmp_path, values):
    header = thresholds_from(header_copy(cases, tmp_path, **values)).header()
    for name, value in values.items():
        assert header[name] == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(80, 20), (50, 50), (20.001, 20)])
def test_unordered_slew_thresholds_fail(cases, tmp_path, edge, lower, upper):
    path = header_copy(cases, tmp_path, **{f"slew_lower_threshold_pct_{edge}": lower,
                                           f"slew_upper_threshold_pct_{edge}": upper})
    with pytest.raises(KitError, match=f"{edge} edge are not ordered"):
        thresholds_from(path)


@pytest.mark.parametrize("method", ["input", "output", "slew_levels"])
def test_bad_edge_name_fails(cases, method):
    found = thresholds_from(cases / "liberty_header.lib")
    with pytest.raises(ValueError):
        getattr(found, method)("up")


def test_shipped_typical_liberty_gives_its_own_header(kit):
    typical = corner("tt_25C_1p20V")
    path = shipped_liberty(kit, typical)
    assert path.name == "sg13g2_stdcell_typ_1p20V_25C.lib"

    text = path.read_text()
    written = {}
    for name in THRESHOLD_NAMES:
        matches = re.findall(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
        assert len(matches) == 1, name
        written[name] = float(matches[0])

    found = thresholds(kit, typical)
    assert found.header() == pytest.approx(written, rel=1e-12)
    assert written == {**{name: 50 for name in PERCENT_NAMES[:4]},
                       "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                       "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                       DERATE: 1}


# ------------------------------------------------------------------------------
# Slew derate
# ------------------------------------------------------------------------------

# Liberty takes the time between the slew thresholds as the table transition times
# slew_derate_from_library, and with 20/80 thresholds a full ramp is that time / 0.6.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("derate, full, measured", [
    (1,   0.3e-9 / 0.6, 0.3e-9),
    (0.6, 0.3e-9,       0.18e-9),
])
def test_ramp_and_liberty_slew_follow_the_derate(cases, tmp_path, edge, derate, full, measured):
    found = thresholds_from(header_copy(cases, tmp_path, **{DERATE: derate}))
    assert found.ramp(0.3e-9, edge) == pytest.approx(full, rel=1e-12)
    assert found.liberty_slew(measured) == pytest.approx(0.3e-9, rel=1e-12)


def test_derate_one_ramp_is_longer_by_one_over_point_six(cases, tmp_path):
    full = {}
    for derate in (1, 0.6):
        found = thresholds_from(header_copy(cases, tmp_path, name=f"{derate}.lib", **{DERATE: derate}))
        full[derate] = found.ramp(0.3e-9, "rise"), found.ramp(0.3e-9, "fall")
    assert full[1][0] / full[0.6][0] == pytest.approx(1 / 0.6, rel=1e-12)
    assert full[1][1] / full[0.6][1] == pytest.approx(1 / 0.6, rel=1e-12)


def test_ramp_uses_the_thresholds_of_its_own_edge(cases, tmp_path):
    path = header_copy(cases, tmp_path, slew_lower_threshold_pct_rise=30,
                       slew_upper_threshold_pct_rise=70, slew_lower_threshold_pct_fall=10,
                       slew_upper_threshold_pct_fall=90)
    found = thresholds_from(path)
    assert found.ramp(0.2e-9, "rise") == pytest.approx(0.2e-9 / 0.4, rel=1e-12)
    assert found.ramp(0.2e-9, "fall") == pytest.approx(0.2e-9 / 0.8, rel=1e-12)


# ------------------------------------------------------------------------------
# Kit and corners
# ------------------------------------------------------------------------------

def test_limits_file_gives_the_nine_corners():
    table = corners(kit_name="ihp-sg13g2")
    assert set(table) == set(CORNERS)
    for name, (process, vdd, temp) in CORNERS.items():
        assert table[name].process == process
        assert table[name].vdd == pytest.approx(vdd, abs=1e-12)
        assert table[name].temp == temp


def test_missing_limits_file_fails(tmp_path):
    path = tmp_path / "sg13g2.limits.toml"
    with pytest.raises(KitError, match=re.escape(str(path))):
        corners(path)


def test_incomplete_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt_25C_1p20V"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(KitError, match="incomplete"):
        corners(path)


def test_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(KitError, match="no corners"):
        corners(path)


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="no corner"):
        corner("tt_25C_1p00V")


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        corners(LIMITS, kit_name="nokit")
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        load_kit()


def test_kit_file_missing_fails(kit, tmp_path):
    moved = Kit(kit.name, tmp_path, kit.settings)
    with pytest.raises(KitError, match="kit file missing"):
        moved.path("cell_lef")
    with pytest.raises(KitError, match="no entry"):
        kit.path("nosuchfile")
    with pytest.raises(KitError, match="no model section"):
        kit.section("xx")


@pytest.mark.parametrize("name", CORNERS)
def test_shipped_liberty_of_each_corner(kit, name):
    chosen = corner(name)
    assert shipped_liberty(kit, chosen).name == SHIPPED[chosen.process]


EXACT = {"tt_25C_1p20V", "ss_125C_1p08V", "ff_m40C_1p32V"}


@pytest.mark.parametrize("name", CORNERS)
def test_shipped_liberty_matches_three_corners_and_is_nearest_for_six(kit, name):
    path, exact = shipped_match(kit, corner(name))
    assert exact == (name in EXACT)


@pytest.mark.parametrize("made_up, expected", [
    (Corner("tt_25C_1p00V", "tt", 1.00, 25), "sg13g2_stdcell_typ_1p20V_25C.lib"),
    (Corner("tt_25C_1p40V", "tt", 1.40, 25), "sg13g2_stdcell_typ_1p50V_25C.lib"),
    (Corner("ss_125C_1p20V", "ss", 1.20, 125), "sg13g2_stdcell_slow_1p08V_125C.lib"),
])
def test_corner_off_the_shipped_supplies_takes_the_nearest(kit, made_up, expected):
    path, exact = shipped_match(kit, made_up)
    assert path.name == expected and not exact


def test_corner_of_no_shipped_family_fails(kit):
    with pytest.raises(KitError, match="no shipped Liberty family"):
        shipped_liberty(kit, Corner("xx_25C_1p20V", "xx", 1.20, 25))


def entries(*pairs):
    return [Shipped(Path(f"lib{index}.lib"), vdd, temp) for index, (vdd, temp) in enumerate(pairs)]


def test_nearest_shipped_takes_supply_first_then_temperature_in_both_orders():
    target = Corner("tt_m40C_1p20V", "tt", 1.20, -40)
    # same supply far in temperature beats a near temperature at another supply
    for order in (1, -1):
        found, exact = nearest_shipped(entries((1.20, 25), (1.25, -40))[::order], target)
        assert (found.vdd, found.temp, exact) == (1.20, 25, False)
        found, exact = nearest_shipped(entries((1.20, 25), (1.20, 0))[::order], target)
        assert (found.vdd, found.temp, exact) == (1.20, 0, False)
        found, exact = nearest_shipped(entries((1.20, -40), (1.20, -39))[::order], target)
        assert (found.temp, exact) == (-40, True)


def test_nearest_shipped_fails_on_a_tie_or_no_candidate():
    target = Corner("tt_25C_1p20V", "tt", 1.20, 25)
    with pytest.raises(KitError, match="equally near"):
        nearest_shipped(entries((1.10, 25), (1.30, 25)), target)
    with pytest.raises(KitError, match="no shipped Liberty"):
        nearest_shipped([], target)


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n nom_temperature : 25;\n", "no nom_voltage"),
    ("library (x) {\n nom_voltage : 1.2V;\n nom_temperature : 25;\n", "not a number"),
])
def test_shipped_header_without_a_readable_supply_fails(tmp_path, text, message):
    path = tmp_path / "x.lib"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        shipped_corner(path)


def test_model_section_must_open_in_the_model_library(kit, tmp_path):
    for process in ("tt", "ss", "ff"):
        assert model_section(kit, process) == f"mos_{process}"
    root = tmp_path / "nokit"
    root.mkdir()
    (root / "m.lib").write_text(".LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    made_up = Kit("nokit", root, {"models": "m.lib", "section": {"tt": "mos_tt"}})
    with pytest.raises(KitError, match="no section mos_tt for process tt in kit nokit"):
        model_section(made_up, "tt")


# ------------------------------------------------------------------------------
# Cell views
# ------------------------------------------------------------------------------

def test_cell_area_from_lef_size(kit):
    assert cell_area(kit.path("cell_lef"), "sg13g2_nand3_1") == pytest.approx(2.4 * 3.78, rel=1e-12)


@pytest.mark.parametrize("cell", ["sg13g2_nocell_1", "sg13g2_nand3"])
def test_unknown_cell_fails(kit, cell):
    with pytest.raises(KitError, match=cell):
        cell_area(kit.path("cell_lef"), cell)
    with pytest.raises(KitError, match=cell):
        subckt_ports(kit.path("cell_netlist"), cell)


def test_macro_without_size_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO sg13g2_nand3_1\n  CLASS CORE ;\nEND sg13g2_nand3_1\n")
    with pytest.raises(KitError, match="no SIZE"):
        cell_area(lef, "sg13g2_nand3_1")


def test_subckt_port_order(kit):
    ports = subckt_ports(kit.path("cell_netlist"), "sg13g2_nand3_1")
    assert ports == ["Y", "A", "B", "C", "VDD", "VSS"]


# ------------------------------------------------------------------------------
# Technology LEF layers
# ------------------------------------------------------------------------------

LEF_LAYERS = ["OVERLAP", "LOCKED", "LOCKED1", "LOCKED2", "GatPoly", "Cont", "Metal1", "Via1",
              "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
              "TopMetal1", "TopVia2", "TopMetal2"]


def lef_copy(kit, folder, old, new):
    text = kit.path("tech_lef").read_text()
    assert text.count(old) == 1, old
    path = folder / "sg13g2_tech.lef"
    path.write_text(text.replace(old, new))
    return path


def test_lef_layers_are_the_blocks_and_not_the_via_lines(kit):
    found = kitmod.lef_layers(kit.path("tech_lef"))
    assert [layer.name for layer in found] == LEF_LAYERS
    metal2 = found[LEF_LAYERS.index("Metal2")]
    assert (metal2.line, metal2.kind) == (113, "ROUTING")
    assert "WIDTH" in metal2.body and "END" not in metal2.body


def test_indented_layer_line_is_read(kit, stack, tmp_path):
    path = lef_copy(kit, tmp_path, "\nLAYER Metal2\n", "\n   LAYER Metal2\n")
    assert layout.read_stack(path).routing == stack.routing
    assert kitmod.lef_values(path).found == kitmod.lef_values(kit.path("tech_lef")).found
    assert [layer.name for layer in kitmod.lef_layers(path)] == LEF_LAYERS


@pytest.mark.parametrize("old, new", [("END Metal2\n", "END Metal 2\n"),
                                      ("END Metal2\n", "")],
                         ids=["garbled end", "no end"])
def test_layer_without_its_end_fails_in_both_readers(kit, tmp_path, old, new):
    path = lef_copy(kit, tmp_path, old, new)
    message = re.escape(f"{path}:113: layer Metal2 has no END Metal2")
    with pytest.raises(KitError, match=message):
        kitmod.lef_values(path)
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_stack(path)


@pytest.mark.parametrize("new, where, message", [
    ("LAYER Metal2\n  TYPE ROUTING\n", 114, "TYPE of layer Metal2 is garbled"),
    ("LAYER Metal2\n", 113, "layer Metal2 has no TYPE"),
    ("LAYER Metal2\n  TYPE ROUTING ;\n  TYPE CUT ;\n", 115, "layer Metal2 has a second TYPE"),
], ids=["garbled", "none", "two"])
def test_layer_without_a_readable_type_fails_in_both_readers(kit, tmp_path, new, where,
                                                              message):
    path = lef_copy(kit, tmp_path, "LAYER Metal2\n  TYPE\t\tROUTING ;\n", new)
    with pytest.raises(KitError, match=re.escape(f"{path}:{where}: {message}")):
        kitmod.lef_values(path)
    with pytest.raises(layout.LayoutError, match=re.escape(f"{path}:{where}: {message}")):
        layout.read_stack(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(KitError, match="technology LEF missing"):
        kitmod.lef_layers(tmp_path / "sg13g2_tech.lef")


# ------------------------------------------------------------------------------
# Wire value sets
# ------------------------------------------------------------------------------

def test_primary_set_is_magic_nominal_and_the_lef_is_named_apart(kit):
    primary = kitmod.wire_values(kit)
    assert primary.name == "magic"
    assert "variant ()" in primary.source
    assert kitmod.wire_values(kit, "lef").name == "lef"


@pytest.mark.parametrize("name, sheet", [("hrhc", 0.135), ("lrlc", 0.085)])
def test_magic_corners_by_name(kit, name, sheet):
    found = kitmod.wire_values(kit, name)
    assert found.name == f"magic {name}"
    assert f"variant ({name})" in found.source
    assert found.layer("Metal1").sheet == pytest.approx(sheet, rel=1e-12)


@pytest.mark.parametrize("name", ["nokit", "typ", "Magic"])
def test_unknown_value_set_fails(kit, name):
    with pytest.raises(KitError, match=f"no wire value set '{name}'; the sets are lef, magic, "
                                       f"hrhc, lrlc"):
        kitmod.wire_values(kit, name)
