# ==============================================================================
# test_layout.py  Kit layers, case table, drawn and read-back GDS
# ==============================================================================

import re

import klayout.db as db
import pytest

from tresk import layout
from tresk.layout import LayoutError

CASE_COUNT = 64
STRAIGHT_COUNT = 55


@pytest.fixture(scope="module")
def table(cases):
    return layout.load_cases(cases / "wires.toml")


def case_named(table, name):
    return next(case for case in table if case.name == name)


def edited_copy(source, folder, old, new, name):
    text = source.read_text()
    assert text.count(old) >= 1, old
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

def test_layer_map_gives_metal_via_pin_and_text_numbers(layer_map):
    assert layer_map.drawing["Metal1"] == (8, 0)
    assert layer_map.drawing["Metal2"] == (10, 0)
    assert layer_map.drawing["Via1"] == (19, 0)
    assert layer_map.pin["Metal1"] == (8, 2)
    assert layer_map.text["Metal1"] == (8, 25)
    assert layer_map.text["TopMetal1"] == (126, 25)


def test_stack_gives_layers_widths_cuts_and_vias(stack):
    assert stack.routing == ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                             "TopMetal1", "TopMetal2")
    assert stack.width["Metal1"] == pytest.approx(0.16)
    assert stack.width["Metal2"] == pytest.approx(0.20)
    assert stack.width["TopMetal1"] == pytest.approx(1.64)
    assert stack.cuts["Via1"] == ("Metal1", "Metal2")
    assert stack.cut_between("Metal5", "TopMetal1") == "TopVia1"
    assert stack.vias["Via1"].name == "Via1_XX"
    assert stack.vias["Via1"].rects["Via1"] == pytest.approx((-0.095, -0.095, 0.095, 0.095))


def test_stack_without_a_cut_between_fails(stack):
    with pytest.raises(LayoutError, match="no cut layer between Metal1 and Metal3"):
        stack.cut_between("Metal1", "Metal3")


def test_missing_layer_map_fails(tmp_path):
    path = tmp_path / "sg13g2.map"
    with pytest.raises(LayoutError, match=re.escape(f"{path}: layer map missing")):
        layout.read_layer_map(path)


@pytest.mark.parametrize("old, new, message", [
    ("Metal2           NET,SPNET,PIN,LEFPIN,VIA     10                 0",
     "Metal2           NET,SPNET,PIN,LEFPIN,VIA     10                 O", "not integers"),
    ("Metal2           NET,SPNET,PIN,LEFPIN,VIA     10                 0",
     "Metal2           NET,SPNET,PIN,LEFPIN,VIA     10", "found 3 words"),
], ids=["letter for a number", "number lost"])
def test_garbled_layer_map_line_fails(kit, tmp_path, old, new, message):
    path = edited_copy(kit.path("layer_map"), tmp_path, old, new, "sg13g2.map")
    with pytest.raises(LayoutError, match=re.escape(str(path))) as error:
        layout.read_layer_map(path)
    assert message in str(error.value)


def test_layer_map_without_drawing_layers_fails(tmp_path):
    path = tmp_path / "empty.map"
    path.write_text("# nothing but a comment\n")
    with pytest.raises(LayoutError, match="no drawing layers"):
        layout.read_layer_map(path)


def test_missing_technology_lef_fails(tmp_path):
    path = tmp_path / "sg13g2_tech.lef"
    with pytest.raises(LayoutError, match=re.escape(f"{path}: technology LEF missing")):
        layout.read_stack(path)


@pytest.mark.parametrize("old, new, message", [
    ("WIDTH		0.16 ;", "WIDTH		0.1.6 ;", "WIDTH '0.1.6' of Metal1 is not a number"),
    ("WIDTH		0.16 ;", "WIDTH		0.l6 ;", "WIDTH '0.l6' of Metal1 is not a number"),
    ("WIDTH		0.16 ;", "", "routing layer Metal1 has no WIDTH"),
    ("      RECT -0.095 -0.095 0.095 0.095 ;", "      RECT -0.095 -0.095 0.095 ;",
     "not four numbers"),
    ("      RECT -0.095 -0.095 0.095 0.095 ;", "      RECT -0.095 -0.O95 0.095 0.095 ;",
     "not four numbers"),
], ids=["two points", "letter l", "no width", "short rect", "letter in rect"])
def test_garbled_technology_lef_fails(kit, tmp_path, old, new, message):
    path = edited_copy(kit.path("tech_lef"), tmp_path, old, new, "sg13g2_tech.lef")
    with pytest.raises(LayoutError, match=re.escape(str(path))) as error:
        layout.read_stack(path)
    assert message in str(error.value)


def line_of(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1)
                if text in line)


@pytest.mark.parametrize("old, new, number, message", [
    ("TYPE		ROUTING ;", "TYPE		ROUTING", 71, "TYPE of layer Metal1 is garbled"),
    ("TYPE		ROUTING ;", "TYPE ;", 71, "TYPE of layer Metal1 is garbled"),
    ("TYPE		ROUTING ;", "TYPE;", 71, "TYPE of layer Metal1 is garbled"),
    ("TYPE	CUT ;", "TYPE	CUT", 101, "TYPE of layer Via1 is garbled"),
    ("TYPE		ROUTING ;", "TYPE		ROUTING ;\n  TYPE CUT ;", 72,
     "layer Metal1 has a second TYPE"),
], ids=["no semicolon", "no kind", "no space", "cut without semicolon", "two types"])
def test_garbled_layer_type_fails_naming_line_and_layer(kit, tmp_path, old, new, number,
                                                        message):
    path = edited_copy(kit.path("tech_lef"), tmp_path, old, new, "sg13g2_tech.lef")
    with pytest.raises(LayoutError, match=re.escape(f"{path}:{number}: {message}")):
        layout.read_stack(path)


def test_layer_type_lines_are_where_the_test_expects(kit):
    # Line numbers of the kit's LEF that the garbled copies above rely on
    path = kit.path("tech_lef")
    assert line_of(path, "TYPE		ROUTING ;") == 71
    assert line_of(path, "TYPE	CUT ;") == 101
    assert line_of(path, "LAYER Metal2") == 113


def test_layer_without_a_type_fails(kit, tmp_path):
    # LEF requires a TYPE in every LAYER block, and the kit's own LEF has one in each
    path = edited_copy(kit.path("tech_lef"), tmp_path, "LAYER Metal2\n  TYPE		ROUTING ;\n",
                       "LAYER Metal2\n", "sg13g2_tech.lef")
    with pytest.raises(LayoutError,
                       match=re.escape(f"{path}:113: layer Metal2 has no TYPE")):
        layout.read_stack(path)


def test_layer_without_its_end_fails(kit, tmp_path):
    path = edited_copy(kit.path("tech_lef"), tmp_path, "END Metal2\n", "END Metal 2\n",
                       "sg13g2_tech.lef")
    with pytest.raises(LayoutError,
                       match=re.escape(f"{path}:113: layer Metal2 has no END Metal2")):
        layout.read_stack(path)


@pytest.mark.parametrize("old, new", [
    ("TYPE MASTERSLICE ;\nEND GatPoly", "TYPE IMPLANT ;\nEND GatPoly"),
    ("TYPE MASTERSLICE ;\nEND GatPoly", "TYPE MASTERSLICE ; # poly\nEND GatPoly"),
], ids=["implant", "trailing comment"])
def test_other_well_formed_layer_type_is_still_read(kit, stack, tmp_path, old, new):
    path = edited_copy(kit.path("tech_lef"), tmp_path, old, new, "sg13g2_tech.lef")
    found = layout.read_stack(path)
    assert found.routing == stack.routing
    assert found.width == stack.width
    assert found.cuts == stack.cuts
    assert found.vias == stack.vias


# ------------------------------------------------------------------------------
# Case table
# ------------------------------------------------------------------------------

def test_committed_table_gives_every_case_once(table):
    names = [case.name for case in table]
    assert len(table) == CASE_COUNT
    assert len(set(names)) == CASE_COUNT
    assert sum(case.family == "straight" for case in table) == STRAIGHT_COUNT
    assert {case.family for case in table} == set(layout.FAMILIES)


def test_committed_table_cases_are_spelled_out(table):
    branch = case_named(table, "branch_metal2_500um_3sinks")
    assert branch.layers == ("Metal2",)
    assert branch.length == 500
    assert branch.sinks == 3
    assert branch.taps == (0.1, 0.9)
    assert branch.stub == 5
    assert case_named(table, "branch_metal2_50um_2sinks").taps == (0.1,)
    assert case_named(table, "stacked_200um").layers == ("Metal1", "Metal2", "Metal3")
    assert case_named(table, "wide_metal2_1000um").width == 1.0
    assert case_named(table, "straight_topmetal1_5000um").width == 0


def family_table(tmp_path, *families):
    path = tmp_path / "wires.toml"
    path.write_text("".join(f"[[family]]\n{body}\n" for body in families))
    return path


STRAIGHT = 'name = "straight"\nlayers = ["Metal1"]\nlengths = [2]\n'
BRANCH = 'name = "branch"\nlayers = ["Metal2"]\nlengths = [50]\nstub = 5\n'


@pytest.mark.parametrize("families, message", [
    ([STRAIGHT + "colour = 1\n"], r"unknown keys \['colour'\]"),
    (['name = "spiral"\nlayers = ["Metal1"]\nlengths = [2]\n'], "family 'spiral' is none of"),
    ([BRANCH + "sinks = [2, 3]\n"], "a branch family needs a stub and a tap"),
    ([BRANCH + "sinks = [3]\ntaps = [0.5]\n"], "a branch family needs a stub and a tap"),
    ([BRANCH.replace("stub = 5", "stub = 0") + "sinks = [2]\ntaps = [0.5]\n"],
     "a branch family needs a stub"),
    ([BRANCH + "sinks = [2]\ntaps = [1.0]\n"], r"must lie inside \(0, 1\)"),
    ([BRANCH + "sinks = [2]\ntaps = [0.0]\n"], r"must lie inside \(0, 1\)"),
    (['name = "stacked"\nlayers = ["Metal1"]\nlengths = [20]\n'], "two layers or more"),
    ([STRAIGHT.replace("[2]", "[0]")], "not above 0"),
    ([STRAIGHT + "width = -0.1\n"], "not above 0"),
    (['name = "straight"\nlengths = [2]\n'], "incomplete"),
    ([STRAIGHT.replace("[2]", '["two"]')], "incomplete"),
    ([STRAIGHT, STRAIGHT], "two cases share a name"),
    ([], "no cases"),
], ids=["unknown key", "unknown family", "branch without taps", "one tap short",
        "branch without stub", "tap at 1", "tap at 0", "stacked on one layer", "zero length",
        "negative width", "no layers", "length a word", "same name twice", "empty"])
def test_bad_case_table_fails(tmp_path, families, message):
    path = family_table(tmp_path, *families)
    with pytest.raises(LayoutError, match=re.escape(str(path))) as error:
        layout.load_cases(path)
    assert re.search(message, str(error.value)), error.value


def test_table_just_inside_its_limits_loads(tmp_path):
    path = family_table(tmp_path, BRANCH + "sinks = [2, 3]\ntaps = [0.001, 0.999]\n",
                        'name = "stacked"\nlayers = ["Metal1", "Metal2"]\nlengths = [0.01]\n')
    found = {case.name: case for case in layout.load_cases(path)}
    assert set(found) == {"branch_metal2_50um_2sinks", "branch_metal2_50um_3sinks",
                          "stacked_0.01um"}
    assert found["branch_metal2_50um_2sinks"].taps == (0.001,)
    assert found["branch_metal2_50um_3sinks"].taps == (0.001, 0.999)


def test_garbled_case_table_fails(tmp_path):
    path = tmp_path / "wires.toml"
    path.write_text('[[family]]\nname = "straight\n')
    with pytest.raises(LayoutError, match=re.escape(str(path))):
        layout.load_cases(path)


def test_missing_case_table_fails(tmp_path):
    path = tmp_path / "wires.toml"
    with pytest.raises(LayoutError, match=re.escape(f"{path}: case table missing")):
        layout.load_cases(path)


# ------------------------------------------------------------------------------
# Drawing and reading back
# ------------------------------------------------------------------------------

def drawn_and_read(table, stack, layer_map, folder, name):
    path = folder / f"{name}.gds"
    layout.write_gds(layout.draw(case_named(table, name), stack, layer_map), path)
    return layout.read(path, stack, layer_map)


def test_straight_metal1_2um_reads_back_as_drawn(table, stack, layer_map, tmp_path):
    geometry = drawn_and_read(table, stack, layer_map, tmp_path, "straight_metal1_2um")

    assert geometry.name == "straight_metal1_2um"
    assert geometry.driver.point == (0, 0)
    assert [(label.name, label.point) for label in geometry.sinks] == [("snk0", (2000, 0))]
    assert {label.layer for label in geometry.labels} == {"Metal1"}
    assert len(geometry.paths) == 1 and geometry.paths[0].width == 160
    assert geometry.pads == [] and geometry.cuts == []

    # 2 um by 0.16 um
    assert geometry.area == {"Metal1": pytest.approx(0.32, rel=1e-12)}
    assert geometry.perimeter == {"Metal1": pytest.approx(4.32, rel=1e-12)}


def test_wide_metal2_reads_back_as_drawn(table, stack, layer_map, tmp_path):
    geometry = drawn_and_read(table, stack, layer_map, tmp_path, "wide_metal2_100um")
    assert geometry.paths[0].width == 1000
    assert geometry.area == {"Metal2": pytest.approx(100.0, rel=1e-12)}
    assert geometry.perimeter == {"Metal2": pytest.approx(202.0, rel=1e-12)}


def test_branch_stubs_merge_with_the_trunk(table, stack, layer_map, tmp_path):
    geometry = drawn_and_read(table, stack, layer_map, tmp_path, "branch_metal2_500um_3sinks")
    points = {label.name: label.point for label in geometry.labels}
    assert points == {"drv": (0, 0), "snk0": (500000, 0), "snk1": (50000, 5000),
                      "snk2": (450000, 5000)}

    # Trunk 500 by 0.2 um, and two stubs 0.2 um wide that rise 4.9 um above it
    assert geometry.area["Metal2"] == pytest.approx(500 * 0.2 + 2 * 0.2 * 4.9, rel=1e-12)
    assert geometry.perimeter["Metal2"] == pytest.approx(2 * (500 + 0.2) + 2 * 2 * 4.9,
                                                         rel=1e-12)


def test_stacked_case_reads_back_with_its_vias(table, stack, layer_map, tmp_path):
    geometry = drawn_and_read(table, stack, layer_map, tmp_path, "stacked_20um")
    assert [(wire.layer, wire.points) for wire in geometry.paths] == [
        ("Metal1", ((0, 0), (6665, 0))),
        ("Metal2", ((6665, 0), (13335, 0))),
        ("Metal3", ((13335, 0), (20000, 0))),
    ]
    assert [(cut.layer, cut.centre) for cut in geometry.cuts] == [("Via1", (6665, 0)),
                                                                 ("Via2", (13335, 0))]
    assert geometry.sinks[0].layer == "Metal3"


def test_committed_gds_are_what_draw_writes(table, stack, layer_map, cases, tmp_path):
    committed = cases / "wires"
    assert sorted(path.stem for path in committed.glob("*.gds")) == \
        sorted(case.name for case in table)
    for case in table:
        path = tmp_path / f"{case.name}.gds"
        layout.write_gds(layout.draw(case, stack, layer_map), path)
        assert path.read_bytes() == (committed / path.name).read_bytes(), case.name


def test_every_committed_gds_reads_back(table, stack, layer_map, cases):
    for case in table:
        geometry = layout.read(cases / "wires" / f"{case.name}.gds", stack, layer_map)
        assert geometry.name == case.name
        assert len(geometry.sinks) == case.sinks
        assert set(geometry.area) == set(case.layers)


def test_draw_on_a_layer_outside_the_stack_fails(stack, layer_map):
    case = layout.Case("straight_gatpoly_2um", "straight", ("GatPoly",), 2.0)
    with pytest.raises(LayoutError, match="GatPoly is no routing layer"):
        layout.draw(case, stack, layer_map)


# ------------------------------------------------------------------------------
# Bad case files
# ------------------------------------------------------------------------------

class Sketch:
    """A one-cell GDS drawn straight with klayout, on the kit's layer numbers."""

    def __init__(self, layer_map, name="sketch"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.map = layer_map

    def shapes(self, numbers):
        return self.cell.shapes(self.layout.layer(*numbers))

    def path(self, layer, points, width, extension=0, round_ends=False):
        wire = db.Path([db.Point(*point) for point in points], width, extension, extension,
                       round_ends)
        self.shapes(self.map.drawing[layer]).insert(wire)

    def box(self, numbers, left, bottom, right, top):
        self.shapes(numbers).insert(db.Box(left, bottom, right, top))

    def text(self, layer, name, x, y):
        self.shapes(self.map.text[layer]).insert(db.Text(name, db.Trans(db.Point(x, y))))

    def save(self, path):
        self.layout.write(str(path))
        return path


def wire_2um(sketch, drv=True, snk0=(2000, 0), snk0_pin=True):
    """The 2 um Metal1 case as drawn, in database units."""
    sketch.path("Metal1", [(0, 0), (2000, 0)], 160)
    sketch.box(sketch.map.pin["Metal1"], 0, -80, 160, 80)
    if drv:
        sketch.text("Metal1", "drv", 0, 0)
    if snk0_pin:
        sketch.box(sketch.map.pin["Metal1"], snk0[0] - 160, -80, snk0[0], 80)
    sketch.text("Metal1", "snk0", *snk0)


def via1_at_1um(sketch, metal2_top=100):
    sketch.box(sketch.map.drawing["Via1"], 905, -95, 1095, 95)
    sketch.box(sketch.map.drawing["Metal1"], 855, -105, 1145, 105)
    if metal2_top is not None:
        sketch.box(sketch.map.drawing["Metal2"], 855, -100, 1145, metal2_top)


def two_nets(sketch):
    wire_2um(sketch)
    sketch.path("Metal1", [(0, 1000), (2000, 1000)], 160)


def unknown_layer(sketch):
    wire_2um(sketch)
    sketch.box((235, 0), 0, 0, 100, 100)


def zero_width_path(sketch):
    wire_2um(sketch)
    sketch.path("Metal1", [(1000, 0), (1000, 500)], 0)


def no_drv_label(sketch):
    wire_2um(sketch, drv=False)


def sink_off_the_metal(sketch):
    wire_2um(sketch, snk0=(2001, 0))


def label_without_pin(sketch):
    wire_2um(sketch, snk0_pin=False)


def l_shaped_polygon(sketch):
    wire_2um(sketch)
    corners = [(900, 0), (1100, 0), (1100, 400), (1000, 400), (1000, 100), (900, 100)]
    sketch.shapes(sketch.map.drawing["Metal1"]).insert(
        db.Polygon([db.Point(*corner) for corner in corners]))


def cut_without_metal2(sketch):
    wire_2um(sketch)
    via1_at_1um(sketch, metal2_top=None)


def cut_one_unit_outside_metal2(sketch):
    wire_2um(sketch)
    via1_at_1um(sketch, metal2_top=94)


def extended_path_ends(sketch):
    wire_2um(sketch)
    sketch.path("Metal1", [(1000, 0), (1000, 500)], 160, extension=80)


def round_path_ends(sketch):
    wire_2um(sketch)
    sketch.path("Metal1", [(1000, 0), (1000, 500)], 160, extension=80, round_ends=True)


def diagonal_path(sketch):
    wire_2um(sketch)
    sketch.path("Metal1", [(1000, 0), (1500, 500)], 160)


def two_drv_labels(sketch):
    wire_2um(sketch)
    sketch.text("Metal1", "drv", 100, 0)


def stray_label(sketch):
    wire_2um(sketch)
    sketch.text("Metal1", "out", 1000, 0)


def sink_numbers_with_a_gap(sketch):
    wire_2um(sketch)
    sketch.text("Metal1", "snk2", 1000, 0)


def pin_drawn_as_path(sketch):
    wire_2um(sketch)
    sketch.shapes(sketch.map.pin["Metal1"]).insert(
        db.Path([db.Point(1000, 0), db.Point(1000, 500)], 160))


def pin_without_label(sketch):
    wire_2um(sketch)
    sketch.box(sketch.map.pin["Metal1"], 900, -80, 1100, 80)


def nothing_but_labels(sketch):
    sketch.text("Metal1", "drv", 0, 0)
    sketch.text("Metal1", "snk0", 2000, 0)


@pytest.mark.parametrize("drawing, message", [
    (two_nets, "2 unconnected nets"),
    (unknown_layer, "shapes on layer 235/0, which is no metal, via, pin or text layer"),
    (zero_width_path, "zero-width path on Metal1 at (1, 0)"),
    (no_drv_label, "0 drv labels, expected one"),
    (sink_off_the_metal, "label snk0 at (2.001, 0) lies off the Metal1 metal"),
    (label_without_pin, "label snk0 at (2, 0) has no Metal1 pin shape under it"),
    (l_shaped_polygon, "metal shape on Metal1 is not a rectangle"),
    (cut_without_metal2, "Via1 cut at (1, 0) is not covered by Metal2"),
    (cut_one_unit_outside_metal2, "Via1 cut at (1, 0) is not covered by Metal2"),
    (extended_path_ends, "path on Metal1 at (1, 0) has extended ends"),
    (round_path_ends, "path on Metal1 at (1, 0) has extended ends"),
    (diagonal_path, "is not a run of horizontal and vertical pieces"),
    (two_drv_labels, "2 drv labels, expected one"),
    (stray_label, "label 'out' is neither drv nor snkN"),
    (sink_numbers_with_a_gap, "sink labels must be snk0 to snkN"),
    (pin_drawn_as_path, "pin shape on Metal1 at (1, 0) is a path"),
    (pin_without_label, "pin shape on Metal1 from (0.9, -0.08) to (1.1, 0.08) has no label"),
    (nothing_but_labels, "no metal"),
], ids=lambda value: value.__name__ if callable(value) else None)
def test_bad_case_file_fails_naming_it(stack, layer_map, tmp_path, drawing, message):
    sketch = Sketch(layer_map)
    drawing(sketch)
    path = sketch.save(tmp_path / f"{drawing.__name__}.gds")

    with pytest.raises(LayoutError, match=re.escape(str(path))) as error:
        layout.read(path, stack, layer_map)
    assert message in str(error.value)


def test_committed_case_without_one_label_fails(stack, layer_map, cases, tmp_path):
    drawing = db.Layout()
    drawing.read(str(cases / "wires" / "branch_metal2_500um_3sinks.gds"))
    shapes = drawing.top_cell().shapes(drawing.layer(*layer_map.text["Metal2"]))
    label = next(shape for shape in shapes.each() if shape.text.string == "snk2")
    shapes.erase(label)
    path = tmp_path / "branch_metal2_500um_3sinks.gds"
    drawing.write(str(path))

    # The snk2 pin reaches one 0.2 um width down the stub from the label at (450, 5)
    with pytest.raises(LayoutError, match=re.escape(
            f"{path}: pin shape on Metal2 from (449.9, 4.8) to (450.1, 5) has no label")):
        layout.read(path, stack, layer_map)


def test_sketch_of_the_good_case_reads(stack, layer_map, tmp_path):
    sketch = Sketch(layer_map)
    wire_2um(sketch)
    geometry = layout.read(sketch.save(tmp_path / "good.gds"), stack, layer_map)
    assert geometry.area == {"Metal1": pytest.approx(0.32, rel=1e-12)}


def test_cut_exactly_covered_by_both_metals_reads(stack, layer_map, tmp_path):
    sketch = Sketch(layer_map)
    wire_2um(sketch)
    via1_at_1um(sketch, metal2_top=95)
    geometry = layout.read(sketch.save(tmp_path / "via.gds"), stack, layer_map)
    assert [cut.layer for cut in geometry.cuts] == ["Via1"]
    assert set(geometry.area) == {"Metal1", "Metal2"}


def test_missing_and_unreadable_case_files_fail(stack, layer_map, tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(LayoutError, match=re.escape(f"{path}: no such file")):
        layout.read(path, stack, layer_map)

    path = tmp_path / "text.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(LayoutError, match=re.escape(f"{path}: cannot be read")):
        layout.read(path, stack, layer_map)


def test_two_top_cells_fail(stack, layer_map, tmp_path):
    sketch = Sketch(layer_map)
    wire_2um(sketch)
    sketch.layout.create_cell("other")
    path = sketch.save(tmp_path / "two_tops.gds")
    with pytest.raises(LayoutError, match=re.escape(f"{path}: 2 top cells")):
        layout.read(path, stack, layer_map)


# ------------------------------------------------------------------------------
# Drawing a table
# ------------------------------------------------------------------------------

def test_draw_cases_writes_one_file_a_case(stack, layer_map, tmp_path):
    table = tmp_path / "wires.toml"
    table.write_text('[[family]]\nname = "straight"\nlayers = ["Metal3"]\nlengths = [3, 7]\n')
    drawn = layout.draw_cases(table, tmp_path / "gds")
    names = ["straight_metal3_3um", "straight_metal3_7um"]
    assert [case.name for case in drawn.cases] == names
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == [
        f"{name}.gds" for name in names]
    for name in names:
        assert layout.read(tmp_path / "gds" / f"{name}.gds", stack, layer_map).name == name
    assert (drawn.layer_map, drawn.stack) == (layer_map.source, stack.source)


def test_draw_cases_of_a_missing_table_writes_nothing(tmp_path):
    with pytest.raises(LayoutError, match="case table missing"):
        layout.draw_cases(tmp_path / "wires.toml", tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


# ------------------------------------------------------------------------------
# Least width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, fails", [(0.195, True), (0.2, False), (0.205, False)],
                         ids=["just below", "at the minimum", "just above"])
def test_a_case_below_its_layers_minimum_width_fails_before_it_is_drawn(stack, layer_map,
                                                                         width, fails):
    assert stack.width["Metal2"] == 0.2
    case = layout.Case("straight_metal2_100um", "straight", ("Metal2",), 100.0, width)
    if fails:
        with pytest.raises(LayoutError, match=re.escape(
                "straight_metal2_100um: width 0.195 um on Metal2 is below its minimum "
                "width of 0.2 um in ")):
            layout.draw(case, stack, layer_map)
    else:
        layout.draw(case, stack, layer_map)


def test_draw_of_a_table_with_a_narrow_case_writes_nothing(tmp_path, capsys):
    from tresk import cli

    table = tmp_path / "wires.toml"
    table.write_text('[[family]]\nname = "straight"\nlayers = ["Metal2"]\nwidth = 0.01\n'
                     'lengths = [100]\n')
    status = cli.main(["draw", "--cases", str(table), "--out", str(tmp_path / "gds")])
    assert status == 2
    assert capsys.readouterr().err.startswith(
        "tresk: straight_metal2_100um: width 0.01 um on Metal2 is below its minimum width of "
        "0.2 um in ")
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("width, fails", [(159, True), (160, False)],
                         ids=["one unit below", "at the minimum"])
def test_a_path_below_its_layers_minimum_width_is_not_read(stack, layer_map, tmp_path, width,
                                                            fails):
    sketch = Sketch(layer_map)
    wire_2um(sketch)
    sketch.path("Metal1", [(0, 0), (1000, 0)], width)
    path = sketch.save(tmp_path / "narrow.gds")
    if fails:
        with pytest.raises(LayoutError, match=re.escape(
                f"{path}: path on Metal1 at (0, 0) is 0.159 um wide, below its minimum "
                f"width of 0.16 um in ")):
            layout.read(path, stack, layer_map)
    else:
        assert layout.read(path, stack, layer_map).area["Metal1"] == \
            pytest.approx(0.32, rel=1e-12)


def test_a_via_shape_matches_one_cut_alone(stack):
    # each cut's layer set holds that cut and two routing layers, so no two cuts share one
    sets = {cut: frozenset({cut, *pair}) for cut, pair in stack.cuts.items()}
    assert len(set(sets.values())) == len(sets)
    for cut, layers in sets.items():
        assert layers & set(stack.cuts) == {cut}
        assert layers - {cut} <= set(stack.routing)
