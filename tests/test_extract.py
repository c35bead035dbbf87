# ==============================================================================
# test_extract.py  RC trees of the wire cases against hand figures
# ==============================================================================

import copy
import dataclasses
import re
from pathlib import Path

import pytest

from tresk import extract, kit as kit_module, layout
from tresk.extract import ExtractionError
from tresk.kit import KitError

TOLERANCE = 1e-3
EXACT = 1e-9
VIA_OHM = 20.0
CASE_TABLE = Path(__file__).resolve().parent / "cases" / "wires.toml"

LONGEST = ["straight_metal1_5000um", "straight_metal2_5000um", "straight_metal3_5000um",
           "straight_metal5_5000um", "straight_topmetal1_5000um"]
STRAIGHT_AND_WIDE = [case.name for case in layout.load_cases(CASE_TABLE)
                     if case.family in ("straight", "wide")]


@pytest.fixture(scope="module")
def table(cases):
    return {case.name: case for case in layout.load_cases(cases / "wires.toml")}


@pytest.fixture(scope="module")
def value_sets(kit):
    return {name: kit_module.wire_values(kit, name) for name in ("lef", "magic")}


@pytest.fixture(scope="module")
def trees(table, cases, stack, layer_map, value_sets):
    """Every committed case extracted with each value set, 8 sections a segment."""
    found = {}
    for name, values in value_sets.items():
        results = extract.extract_cases(list(table.values()), cases / "wires", stack, layer_map,
                                        values)
        found[name] = {case.name: tree for case, tree in results}
    return found


def geometry_of(cases, stack, layer_map, name):
    return layout.read(cases / "wires" / f"{name}.gds", stack, layer_map)


def uniform_line(case, stack, values):
    """R (ohm) and C (fF) of one straight run: area C under it and edge C round it."""
    width = case.width or stack.width[case.layers[0]]
    own = values.layer(case.layers[0])
    return (own.sheet * case.length / width,
            own.area * case.length * width + own.edge * 2 * (case.length + width))


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

def test_lef_values_are_read_in_ohm_and_ff(value_sets):
    metal1 = value_sets["lef"].layer("Metal1")
    assert metal1.sheet == pytest.approx(0.135, rel=EXACT)
    assert metal1.area == pytest.approx(34.9e-3, rel=EXACT)
    assert metal1.edge == pytest.approx(31.6e-3, rel=EXACT)
    assert value_sets["lef"].cut("Via1") == pytest.approx(VIA_OHM, rel=EXACT)
    assert value_sets["lef"].cut("Via2") == pytest.approx(VIA_OHM, rel=EXACT)


def test_magic_values_are_read_in_ohm_and_ff(value_sets):
    metal1 = value_sets["magic"].layer("Metal1")
    assert metal1.sheet == pytest.approx(0.110, rel=EXACT)
    assert metal1.area == pytest.approx(35.015e-3, rel=EXACT)
    assert metal1.edge == pytest.approx(39.585e-3, rel=EXACT)
    assert value_sets["magic"].cut("Via1") == pytest.approx(9.0, rel=EXACT)


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

def test_longest_case_of_each_layer_is_checked(table):
    assert set(LONGEST) <= set(STRAIGHT_AND_WIDE)
    layers = {case.layers[0] for case in table.values() if case.family == "straight"}
    assert {f"straight_{layer.lower()}_5000um" for layer in layers} == set(LONGEST)
    assert {"wide_metal2_100um", "wide_metal2_1000um"} <= set(STRAIGHT_AND_WIDE)


@pytest.mark.parametrize("values", ["lef", "magic"])
@pytest.mark.parametrize("name", STRAIGHT_AND_WIDE)
def test_straight_case_meets_the_closed_form(table, stack, value_sets, trees, values, name):
    case, tree = table[name], trees[values][name]
    resistance, cap = uniform_line(case, stack, value_sets[values])

    assert tree.path_resistance(tree.sinks["snk0"]) == pytest.approx(resistance, rel=TOLERANCE)
    assert tree.total_cap == pytest.approx(cap, rel=TOLERANCE)
    assert extract.closed_form(case, stack, value_sets[values]) == \
        pytest.approx((resistance, cap), rel=EXACT)


def test_closed_form_of_a_stacked_case_fails(table, stack, value_sets):
    with pytest.raises(ExtractionError, match="stacked case has no single closed form"):
        extract.closed_form(table["stacked_20um"], stack, value_sets["lef"])


# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

def test_straight_metal1_2um_by_hand(trees):
    tree = trees["lef"]["straight_metal1_2um"]

    # 0.135 ohm/sq over 2 / 0.16 squares
    assert tree.path_resistance(tree.sinks["snk0"]) == pytest.approx(1.6875, rel=EXACT)

    # 34.9 aF/um2 under 2 x 0.16 um, 31.6 aF/um along 2 x (2 + 0.16) um of edge
    assert tree.total_cap == pytest.approx(0.14768, rel=EXACT)
    assert round(tree.total_cap, 3) == 0.148


def test_straight_metal1_2um_by_hand_with_the_primary_set(kit, trees):
    assert kit_module.wire_values(kit).name == "magic"
    tree = trees["magic"]["straight_metal1_2um"]

    # 0.110 ohm/sq over 2 / 0.16 squares
    assert tree.path_resistance(tree.sinks["snk0"]) == pytest.approx(1.375, rel=EXACT)

    # 35.015 aF/um2 under 2 x 0.16 um, 39.585 aF/um along 2 x (2 + 0.16) um of edge
    assert tree.total_cap == pytest.approx(0.0112048 + 0.1710072, rel=EXACT)
    assert round(tree.total_cap, 3) == 0.182


def test_straight_metal2_100um_by_hand(trees):
    tree = trees["lef"]["straight_metal2_100um"]

    # 0.103 ohm/sq over 100 / 0.2 squares
    assert tree.path_resistance(tree.sinks["snk0"]) == pytest.approx(51.5, rel=EXACT)

    # 18.1 aF/um2 under 100 x 0.2 um, 44.7 aF/um along 200.4 um of edge
    assert tree.total_cap == pytest.approx(0.362 + 8.95788, rel=EXACT)
    assert round(tree.total_cap, 2) == 9.32


def test_stacked_20um_is_its_pieces_and_two_cuts(cases, stack, layer_map, value_sets, trees):
    geometry = geometry_of(cases, stack, layer_map, "stacked_20um")
    lef = value_sets["lef"]
    pieces = {}
    for wire in geometry.paths:
        (x0, _), (x1, _) = wire.points
        pieces[wire.layer] = lef.layer(wire.layer).sheet * (x1 - x0) / wire.width

    # Breakpoints at 6.665 and 13.335 um, a third of the length snapped to 5 nm
    assert pieces == pytest.approx({"Metal1": 0.135 * 6.665 / 0.16,
                                    "Metal2": 0.103 * 6.670 / 0.2,
                                    "Metal3": 0.103 * 6.665 / 0.2}, rel=EXACT)
    tree = trees["lef"]["stacked_20um"]
    expected = sum(pieces.values()) + 2 * VIA_OHM
    assert tree.path_resistance(tree.sinks["snk0"]) == pytest.approx(expected, rel=EXACT)
    assert expected == pytest.approx(52.491, abs=1e-3)
    assert sorted(tree.layer[node] for node in range(tree.size) if tree.kind[node] == "via") \
        == ["Via1", "Via2"]


def test_branch_sinks_see_their_path_sums(trees):
    tree = trees["lef"]["branch_metal2_500um_3sinks"]
    found = {label: tree.path_resistance(node) for label, node in tree.sinks.items()}

    # 0.515 ohm/um on Metal2: 500 um of trunk, 50 + 5 um, 450 + 5 um
    assert found == pytest.approx({"snk0": 257.5, "snk1": 28.325, "snk2": 234.325}, rel=EXACT)


def test_branch_total_cap_is_that_of_the_merged_shape(trees):
    tree = trees["lef"]["branch_metal2_500um_3sinks"]

    # Trunk 500 x 0.2 um and two stubs 0.2 um wide rising 4.9 um above it
    area = 500 * 0.2 + 2 * 0.2 * 4.9
    perimeter = 2 * (500 + 0.2) + 2 * 2 * 4.9
    assert tree.total_cap == pytest.approx(18.1e-3 * area + 44.7e-3 * perimeter, rel=EXACT)


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sections", [1, 8, 16])
def test_straight_case_has_sections_plus_one_nodes(cases, stack, layer_map, value_sets,
                                                   sections):
    geometry = geometry_of(cases, stack, layer_map, "straight_metal1_100um")
    tree = extract.extract(geometry, stack, value_sets["lef"], sections)

    assert tree.size == sections + 1
    assert tree.sections == sections
    assert tree.path(tree.sinks["snk0"]) == list(range(sections + 1))
    assert tree.path_resistance(tree.sinks["snk0"]) == pytest.approx(84.375, rel=EXACT)
    assert tree.total_cap == pytest.approx(34.9e-3 * 100 * 0.16 + 31.6e-3 * 2 * 100.16,
                                           rel=EXACT)
    assert tree.resistance[1:] == pytest.approx([84.375 / sections] * sections, rel=EXACT)


def test_section_count_moves_neither_r_nor_c(cases, stack, layer_map, value_sets):
    for name in ("stacked_200um", "branch_metal2_50um_3sinks"):
        geometry = geometry_of(cases, stack, layer_map, name)
        coarse = extract.extract(geometry, stack, value_sets["lef"], 8)
        fine = extract.extract(geometry, stack, value_sets["lef"], 16)
        assert fine.total_cap == pytest.approx(coarse.total_cap, rel=EXACT)
        for label, node in coarse.sinks.items():
            assert fine.path_resistance(fine.sinks[label]) == \
                pytest.approx(coarse.path_resistance(node), rel=EXACT)


def test_branch_splits_each_of_its_five_segments(trees):
    assert trees["lef"]["branch_metal2_500um_3sinks"].size == 1 + 5 * 8
    assert trees["lef"]["branch_metal2_500um_2sinks"].size == 1 + 3 * 8
    assert trees["lef"]["stacked_20um"].size == 1 + 3 * 8 + 2


def test_tree_carries_no_node_places(trees):
    # Nothing downstream reads where a section node lies, so the tree holds no places
    names = {field.name for field in dataclasses.fields(extract.Tree)}
    assert not names & {"x", "y"}
    tree = trees["lef"]["straight_metal1_2um"]
    assert not hasattr(tree, "x") and not hasattr(tree, "y")


@pytest.mark.parametrize("sections", [0, -1])
def test_section_count_below_one_fails(cases, stack, layer_map, value_sets, sections):
    geometry = geometry_of(cases, stack, layer_map, "straight_metal1_2um")
    with pytest.raises(ExtractionError, match=f"section count must be at least 1, not {sections}"):
        extract.extract(geometry, stack, value_sets["lef"], sections)


# ------------------------------------------------------------------------------
# Worst error against the closed form
# ------------------------------------------------------------------------------

def scaled(tree, resistance, cap):
    changed = copy.deepcopy(tree)
    changed.resistance = [value * resistance for value in changed.resistance]
    changed.cap = [value * cap for value in changed.cap]
    return changed


@pytest.mark.parametrize("reverse", [False, True], ids=["worst last", "worst first"])
def test_closed_form_errors_give_each_case_its_own(table, stack, value_sets, trees, reverse):
    lef = trees["lef"]
    results = [(table["straight_metal1_2um"], scaled(lef["straight_metal1_2um"], 0.98, 1.01)),
               (table["straight_metal2_100um"], scaled(lef["straight_metal2_100um"], 1.03, 0.96)),
               (table["stacked_20um"], lef["stacked_20um"])]
    if reverse:
        results.reverse()
    rows = {row[0]: row for row in extract.closed_form_errors(results, stack, value_sets["lef"])}

    assert set(rows) == {"straight_metal1_2um", "straight_metal2_100um"}
    assert rows["straight_metal1_2um"][3:] == pytest.approx((2.0, 1.0), rel=1e-6)
    assert rows["straight_metal2_100um"][3:] == pytest.approx((3.0, 4.0), rel=1e-6)
    assert rows["straight_metal2_100um"][1:3] == pytest.approx((51.5 * 1.03, 9.31988 * 0.96),
                                                               rel=1e-6)
    assert max(row[3] for row in rows.values()) == pytest.approx(3.0, rel=1e-6)
    assert max(row[4] for row in rows.values()) == pytest.approx(4.0, rel=1e-6)


def test_closed_form_errors_without_a_straight_case_fail(table, stack, value_sets, trees):
    results = [(table[name], trees["lef"][name]) for name in ("stacked_20um",
                                                               "branch_metal2_50um_2sinks")]
    with pytest.raises(ExtractionError, match="no straight or wide case"):
        extract.closed_form_errors(results, stack, value_sets["lef"])


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def lines_removed(source, folder, pattern, name):
    text, count = re.subn(pattern, "", source.read_text(), flags=re.M)
    assert count, pattern
    path = folder / name
    path.write_text(text)
    return path


def test_lef_without_metal2_edge_cap_fails(kit, cases, stack, layer_map, tmp_path):
    path = lines_removed(kit.path("tech_lef"), tmp_path,
                         r"^  EDGECAPACITANCE  4\.47E-05 ;\n", "sg13g2_tech.lef")
    values = kit_module.lef_values(path)

    metal1 = geometry_of(cases, stack, layer_map, "straight_metal1_2um")
    assert extract.extract(metal1, stack, values).total_cap == pytest.approx(0.14768, rel=EXACT)

    metal2 = geometry_of(cases, stack, layer_map, "straight_metal2_2um")
    with pytest.raises(KitError, match=re.escape(f"{path}: Metal2 has no EDGECAPACITANCE")):
        extract.extract(metal2, stack, values)


@pytest.mark.parametrize("old, new, message", [
    ("EDGECAPACITANCE  4.47E-05 ;", "EDGECAPACITANCE  -4.47E-05 ;",
     "EDGECAPACITANCE of Metal2 is -0.0447, not above 0"),
    ("RESISTANCE RPERSQ 0.103 ;", "RESISTANCE RPERSQ 0 ;",
     "RESISTANCE RPERSQ of Metal2 is 0, not above 0"),
], ids=["negative edge", "zero sheet"])
def test_lef_value_not_above_zero_fails(kit, cases, stack, layer_map, tmp_path, old, new,
                                        message):
    text = kit.path("tech_lef").read_text()
    path = tmp_path / "sg13g2_tech.lef"
    path.write_text(text.replace(old, new, 1))
    values = kit_module.lef_values(path)

    metal2 = geometry_of(cases, stack, layer_map, "straight_metal2_2um")
    with pytest.raises(KitError, match=re.escape(message)):
        extract.extract(metal2, stack, values)


def test_cut_resistance_of_zero_fails(kit, tmp_path):
    text = kit.path("tech_lef").read_text()
    path = tmp_path / "sg13g2_tech.lef"
    path.write_text(text.replace("  RESISTANCE 20 ;\n  DCCURRENTDENSITY AVERAGE 0.4 ;",
                                 "  RESISTANCE 0 ;\n  DCCURRENTDENSITY AVERAGE 0.4 ;", 1))
    values = kit_module.lef_values(path)

    assert values.cut("Via2") == 20
    with pytest.raises(KitError, match="resistance of cut layer Via1 is 0, not above 0"):
        values.cut("Via1")


def test_magic_file_without_metal1_perimeter_cap_fails(kit, cases, stack, layer_map, tmp_path):
    path = lines_removed(kit.path("magic_extract"), tmp_path,
                         r"^\s*defaultperimeter\s+allm1\s+metal1\s.*\n", "extract.tech")
    values = kit_module.magic_values(path, kit.path("magic_tech"))

    metal2 = geometry_of(cases, stack, layer_map, "straight_metal2_2um")
    assert extract.extract(metal2, stack, values).total_cap > 0

    metal1 = geometry_of(cases, stack, layer_map, "straight_metal1_2um")
    with pytest.raises(KitError, match=re.escape(str(path))) as error:
        extract.extract(metal1, stack, values)
    assert "Metal1 has no defaultperimeter" in str(error.value)


@pytest.mark.parametrize("old, new", [
    ("RESISTANCE RPERSQ 0.135 ;", "RESISTANCE RPERSQ 0.1e5e ;"),
    ("CAPACITANCE  CPERSQDIST 3.49E-05 ;", "CAPACITANCE  CPERSQDIST 3.49E-O5 ;"),
    ("RESISTANCE 20 ;", "RESISTANCE 2O ;"),
], ids=["sheet", "area cap", "cut"])
def test_lef_with_a_garbled_number_fails(kit, tmp_path, old, new):
    text = kit.path("tech_lef").read_text()
    assert old in text, old
    path = tmp_path / "sg13g2_tech.lef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(KitError, match=re.escape(str(path))) as error:
        kit_module.lef_values(path)
    assert "is not a number" in str(error.value)


@pytest.mark.parametrize("new, where, message", [
    ("TYPE ROUTING", 114, "TYPE of layer Metal2 is garbled"),
    ("TYPE ;", 114, "TYPE of layer Metal2 is garbled"),
    ("", 113, "layer Metal2 has no TYPE"),
], ids=["no semicolon", "no kind", "no type"])
def test_lef_values_of_a_layer_with_a_garbled_type_fail(kit, tmp_path, new, where, message):
    text = kit.path("tech_lef").read_text()
    old = re.search(r"^LAYER Metal2\n\s*(TYPE\s+ROUTING\s*;)", text, re.M)
    assert old, "no Metal2 TYPE line in the kit's LEF"
    start, end = old.span(1)
    path = tmp_path / "sg13g2_tech.lef"
    path.write_text(text[:start] + new + text[end:])
    with pytest.raises(KitError, match=re.escape(f"{path}:{where}: {message}")):
        kit_module.lef_values(path)


def test_case_file_of_another_case_fails(table, cases, stack, layer_map, value_sets, tmp_path):
    (tmp_path / "straight_metal1_5um.gds").write_bytes(
        (cases / "wires" / "straight_metal1_2um.gds").read_bytes())
    with pytest.raises(ExtractionError, match="top cell straight_metal1_2um, expected "
                                              "straight_metal1_5um"):
        extract.extract_cases([table["straight_metal1_5um"]], tmp_path, stack, layer_map,
                              value_sets["lef"])


def test_case_file_with_too_few_sinks_fails(table, cases, stack, layer_map, value_sets,
                                            tmp_path):
    case = table["branch_metal2_50um_3sinks"]
    other = table["branch_metal2_50um_2sinks"]
    path = tmp_path / f"{case.name}.gds"
    drawing = layout.draw(dataclasses.replace(other, name=case.name), stack, layer_map)
    layout.write_gds(drawing, path)
    with pytest.raises(ExtractionError, match=re.escape(f"{path}: 2 sinks, the table gives 3")):
        extract.extract_cases([case], tmp_path, stack, layer_map, value_sets["lef"])


def test_missing_case_file_fails(table, stack, layer_map, value_sets, tmp_path):
    with pytest.raises(layout.LayoutError, match="no such file"):
        extract.extract_cases([table["straight_metal1_2um"]], tmp_path, stack, layer_map,
                              value_sets["lef"])


def test_case_without_a_section_count_fails(table, cases, stack, layer_map, value_sets):
    with pytest.raises(ExtractionError, match="no section count for straight_metal1_5um"):
        extract.extract_cases([table["straight_metal1_5um"]], cases / "wires", stack,
                              layer_map, value_sets["lef"], {"straight_metal1_2um": 8})


def test_cases_take_their_own_section_count(table, cases, stack, layer_map, value_sets):
    picked = [table["straight_metal1_2um"], table["straight_metal1_5um"]]
    results = extract.extract_cases(picked, cases / "wires", stack, layer_map,
                                    value_sets["lef"],
                                    {"straight_metal1_2um": 4, "straight_metal1_5um": 16})
    assert [tree.size for _, tree in results] == [5, 17]


# ------------------------------------------------------------------------------
# Worst of a set
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [{"short": 0.001, "long": 0.3},
                                    {"long": 0.3, "short": 0.001}], ids=["rising", "falling"])
def test_worst_takes_the_greatest_in_either_order(errors):
    assert extract.worst(errors) == ("long", 0.3)


def test_worst_of_equals_is_the_first():
    assert extract.worst({"a": 0.3, "b": 0.3}) == ("a", 0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(ExtractionError, match="no errors to take the worst of"):
        extract.worst({})


def test_worst_of_an_unread_error_fails():
    with pytest.raises(ExtractionError, match="error of long is not a number"):
        extract.worst({"short": 0.001, "long": float("nan")})
