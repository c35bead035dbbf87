# ==============================================================================
# layout.py  Wire cases drawn as GDS and read back
# ==============================================================================

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import jobs
from . import kit as kitmod

DBU = 0.001
GRID = 0.005
LIBNAME = "TRESK_DRAW"
FAMILIES = ("straight", "wide", "stacked", "branch")
FAMILY_KEYS = {"name", "layers", "width", "lengths", "sinks", "taps", "stub"}
CASES = kitmod.ROOT / "tests" / "cases" / "wires.toml"
CASE_GDS = kitmod.ROOT / "tests" / "cases" / "wires"


class LayoutError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LayerMap:
    """GDS numbers of each kit layer's drawing, pin and text purposes."""
    drawing: dict[str, tuple[int, int]]
    pin: dict[str, tuple[int, int]]
    text: dict[str, tuple[int, int]]
    source: str


def read_layer_map(path: Path) -> LayerMap:
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: layer map missing")
    drawing, pin, text = {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4:
            raise LayoutError(f"{path}:{number}: expected a name, purposes and two layer "
                              f"numbers, found {len(words)} words")
        try:
            numbers = (int(words[2]), int(words[3]))
        except ValueError:
            raise LayoutError(f"{path}:{number}: layer numbers are not integers") from None
        purposes = set(words[1].split(","))
        if words[0] == "NAME":
            text[words[1].split("/")[0]] = numbers
        elif purposes & {"NET", "VIA"}:
            drawing.setdefault(words[0], numbers)
        elif purposes == {"PIN", "LEFPIN"}:
            pin[words[0]] = numbers
    if not drawing:
        raise LayoutError(f"{path}: no drawing layers")
    return LayerMap(drawing, pin, text, str(path))


@dataclass(frozen=True)
class ViaShape:
    """A single-cut via of the technology LEF, rectangles about its centre (um)."""
    name: str
    cut: str
    rects: dict[str, tuple[float, float, float, float]]


@dataclass(frozen=True)
class Stack:
    """Routing and cut layers of the technology LEF, bottom to top."""
    routing: tuple[str, ...]
    width: dict[str, float]
    cuts: dict[str, tuple[str, str]]
    vias: dict[str, ViaShape]
    source: str

    def cut_between(self, below: str, above: str) -> str:
        for cut, pair in self.cuts.items():
            if pair == (below, above):
                return cut
        raise LayoutError(f"{self.source}: no cut layer between {below} and {above}")


def _blocks(text: str, keyword: str) -> list[tuple[str, int, str]]:
    """Name, line number of the opening line, and body of each block."""
    pattern = re.compile(rf"^{keyword}\s+(\S+)[^\n]*\n(.*?)^\s*END\s+\1\s*$", re.M | re.S | re.I)
    return [(match.group(1), text.count("\n", 0, match.start()) + 1, match.group(2))
            for match in pattern.finditer(text)]


def read_stack(path: Path) -> Stack:
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: technology LEF missing")
    try:
        text = kitmod.lef_text(path)
        layers = kitmod.lef_layers(path, text)
    except kitmod.KitError as error:
        raise LayoutError(str(error)) from None

    routing, width, cuts, order = [], {}, {}, []
    for layer in layers:
        name = layer.name
        if layer.kind == "ROUTING":
            size = re.search(r"^\s*WIDTH\s+(\S+)\s*;", layer.body, re.M)
            if size is None:
                raise LayoutError(f"{path}: routing layer {name} has no WIDTH")
            try:
                width[name] = float(size.group(1))
            except ValueError:
                raise LayoutError(f"{path}: WIDTH {size.group(1)!r} of {name} is not a "
                                  f"number") from None
            routing.append(name)
            order.append(("routing", name))
        elif layer.kind == "CUT":
            order.append(("cut", name))
    for index, (kind, name) in enumerate(order):
        if kind != "cut" or index == 0 or index + 1 == len(order):
            continue
        if order[index - 1][0] == "routing" and order[index + 1][0] == "routing":
            cuts[name] = (order[index - 1][1], order[index + 1][1])

    vias = {}
    for name, _, body in _blocks(text, "VIA"):
        rects, layer = {}, None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer is not None:
                if layer in rects:
                    rects = {}
                    break
                try:
                    rect = tuple(float(value) for value in words[1:])
                except ValueError:
                    rect = ()
                if len(rect) != 4:
                    raise LayoutError(f"{path}: via {name} has a RECT on {layer} that is not "
                                      f"four numbers")
                rects[layer] = rect
        found = [cut for cut, pair in cuts.items() if set(rects) == {cut, *pair}]
        if found and (found[0] not in vias or name == f"{found[0]}_XX"):
            vias[found[0]] = ViaShape(name, found[0], rects)
    return Stack(tuple(routing), width, cuts, vias, str(path))


def kit_layers(kit: kitmod.Kit) -> tuple[Stack, LayerMap]:
    """The routing stack of the kit's technology LEF and its GDS layer map."""
    return read_stack(kit.path("tech_lef")), read_layer_map(kit.path("layer_map"))


# ------------------------------------------------------------------------------
# Case table
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    name: str
    family: str
    layers: tuple[str, ...]
    length: float
    width: float = 0.0
    sinks: int = 1
    taps: tuple[float, ...] = ()
    stub: float = 0.0


def _case_name(family: str, layers: list[str], length: float, sinks: int) -> str:
    text = f"{length:g}um"
    if family == "stacked":
        return f"stacked_{text}"
    name = f"{family}_{layers[0].lower()}_{text}"
    return f"{name}_{sinks}sinks" if family == "branch" else name


def load_cases(path: Path) -> list[Case]:
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: case table missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from None

    cases = []
    for entry in table.get("family", []):
        unknown = set(entry) - FAMILY_KEYS
        if unknown:
            raise LayoutError(f"{path}: unknown keys {sorted(unknown)} in a family")
        family = entry.get("name")
        if family not in FAMILIES:
            raise LayoutError(f"{path}: family {family!r} is none of {', '.join(FAMILIES)}")
        try:
            layers = [str(layer) for layer in entry["layers"]]
            lengths = [float(length) for length in entry["lengths"]]
            width = float(entry.get("width", 0))
            taps = tuple(float(tap) for tap in entry.get("taps", []))
            stub = float(entry.get("stub", 0))
            sink_counts = [int(count) for count in entry.get("sinks", [1])]
        except (KeyError, TypeError, ValueError) as error:
            raise LayoutError(f"{path}: family {family} is incomplete ({error})") from None
        if family == "stacked" and len(layers) < 2:
            raise LayoutError(f"{path}: a stacked family needs two layers or more")
        if family == "branch" and (stub <= 0 or any(count - 1 > len(taps) for count in sink_counts)):
            raise LayoutError(f"{path}: a branch family needs a stub and a tap for each sink "
                              f"after the first")
        if any(length <= 0 for length in lengths) or width < 0:
            raise LayoutError(f"{path}: family {family} has a length or width not above 0")
        if not all(0 < tap < 1 for tap in taps):
            raise LayoutError(f"{path}: taps of family {family} must lie inside (0, 1)")

        groups = [[layer] for layer in layers] if family != "stacked" else [layers]
        for group in groups:
            for length in lengths:
                for count in sink_counts:
                    cases.append(Case(_case_name(family, group, length, count), family,
                                      tuple(group), length, width, count,
                                      taps[:count - 1], stub))
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise LayoutError(f"{path}: two cases share a name")
    if not cases:
        raise LayoutError(f"{path}: no cases")
    return cases


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _snap(value: float) -> float:
    return round(value / GRID) * GRID


def _units(value: float) -> int:
    return int(round(value / DBU))


class _Drawing:
    def __init__(self, name: str, layer_map: LayerMap):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.map = layer_map

    def _layer(self, table: dict, name: str) -> int:
        if name not in table:
            raise LayoutError(f"{self.map.source}: no layer {name}")
        return self.layout.layer(*table[name])

    def path(self, layer: str, points: list[tuple[float, float]], width: float) -> None:
        shape = db.Path([db.Point(_units(x), _units(y)) for x, y in points], _units(width))
        self.cell.shapes(self._layer(self.map.drawing, layer)).insert(shape)

    def box(self, layer: str, left: float, bottom: float, right: float, top: float,
            purpose: str = "drawing") -> None:
        table = self.map.drawing if purpose == "drawing" else self.map.pin
        box = db.Box(_units(left), _units(bottom), _units(right), _units(top))
        self.cell.shapes(self._layer(table, layer)).insert(box)

    def label(self, layer: str, name: str, x: float, y: float, width: float,
              inward: tuple[int, int]) -> None:
        """A text with a pin shape under it that reaches one width into the wire."""
        along = (x + inward[0] * width, y + inward[1] * width)
        half = width / 2
        if inward[0]:
            self.box(layer, min(x, along[0]), y - half, max(x, along[0]), y + half, "pin")
        else:
            self.box(layer, x - half, min(y, along[1]), x + half, max(y, along[1]), "pin")
        text = db.Text(name, db.Trans(db.Point(_units(x), _units(y))))
        self.cell.shapes(self._layer(self.map.text, layer)).insert(text)

    def via(self, shape: ViaShape, x: float, y: float) -> None:
        for layer, (left, bottom, right, top) in shape.rects.items():
            self.box(layer, x + left, y + bottom, x + right, y + top)


def draw(case: Case, stack: Stack, layer_map: LayerMap) -> db.Layout:
    for layer in case.layers:
        if layer not in stack.width:
            raise LayoutError(f"{case.name}: {layer} is no routing layer of {stack.source}")
        if case.width and _units(case.width) < _units(stack.width[layer]):
            raise LayoutError(f"{case.name}: width {case.width:g} um on {layer} is below its "
                              f"minimum width of {stack.width[layer]:g} um in {stack.source}")
    widths = [case.width or stack.width[layer] for layer in case.layers]
    drawing = _Drawing(case.name, layer_map)
    length = case.length

    if case.family == "stacked":
        ends = [0.0] + [_snap(length * (index + 1) / len(case.layers))
                        for index in range(len(case.layers) - 1)] + [length]
        for index, layer in enumerate(case.layers):
            drawing.path(layer, [(ends[index], 0), (ends[index + 1], 0)], widths[index])
            if index:
                cut = stack.cut_between(case.layers[index - 1], layer)
                if cut not in stack.vias:
                    raise LayoutError(f"{stack.source}: no single-cut via on {cut}")
                drawing.via(stack.vias[cut], ends[index], 0)
        drawing.label(case.layers[0], "drv", 0, 0, widths[0], (1, 0))
        drawing.label(case.layers[-1], "snk0", length, 0, widths[-1], (-1, 0))
        return drawing.layout

    layer, width = case.layers[0], widths[0]
    drawing.path(layer, [(0, 0), (length, 0)], width)
    drawing.label(layer, "drv", 0, 0, min(width, length), (1, 0))
    drawing.label(layer, "snk0", length, 0, min(width, length), (-1, 0))
    for index, tap in enumerate(case.taps, 1):
        x = _snap(tap * length)
        drawing.path(layer, [(x, 0), (x, case.stub)], width)
        drawing.label(layer, f"snk{index}", x, case.stub, min(width, case.stub), (0, -1))
    return drawing.layout


def write_gds(layout: db.Layout, path: Path) -> None:
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = LIBNAME
    layout.write(str(path), options)


@dataclass
class Drawn:
    cases: list[Case]
    table: Path
    out: Path
    layer_map: str      # file of the GDS layer numbers
    stack: str          # file of the via shapes


def draw_cases(cases_file: Path, out: Path) -> Drawn:
    """Every case of a table drawn into its own GDS file under out."""
    stack, layer_map = kit_layers(kitmod.load_kit())
    cases = load_cases(cases_file)
    drawn = [(case, draw(case, stack, layer_map)) for case in cases]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for case, drawing in drawn:
        write_gds(drawing, out / f"{case.name}.gds")
    return Drawn(cases, Path(cases_file), out, layer_map.source, stack.source)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

Point = tuple[int, int]


@dataclass(frozen=True)
class WirePath:
    layer: str
    points: tuple[Point, ...]
    width: int


@dataclass(frozen=True)
class Rect:
    layer: str
    box: tuple[int, int, int, int]

    @property
    def centre(self) -> Point:
        left, bottom, right, top = self.box
        return ((left + right) // 2, (bottom + top) // 2)

    def holds(self, point: Point) -> bool:
        left, bottom, right, top = self.box
        return left <= point[0] <= right and bottom <= point[1] <= top


@dataclass(frozen=True)
class Label:
    name: str
    layer: str
    point: Point


@dataclass
class Geometry:
    """One net of a case file, in database units."""
    name: str
    path: Path
    dbu: float
    paths: list[WirePath]
    pads: list[Rect]
    cuts: list[Rect]
    labels: list[Label]
    area: dict[str, float]
    perimeter: dict[str, float]

    @property
    def driver(self) -> Label:
        return next(label for label in self.labels if label.name == "drv")

    @property
    def sinks(self) -> list[Label]:
        sinks = [label for label in self.labels if label.name != "drv"]
        return sorted(sinks, key=lambda label: int(label.name[3:]))


def _role(layer_map: LayerMap, stack: Stack, numbers: tuple[int, int]) -> tuple[str, str] | None:
    for name, pair in layer_map.drawing.items():
        if pair == numbers and name in stack.routing:
            return name, "metal"
        if pair == numbers and name in stack.cuts:
            return name, "cut"
    for purpose, table in (("pin", layer_map.pin), ("text", layer_map.text)):
        for name, pair in table.items():
            if pair == numbers and name in stack.routing:
                return name, purpose
    return None


def _manhattan(points: list[Point]) -> bool:
    return all((a[0] == b[0]) != (a[1] == b[1]) for a, b in zip(points, points[1:]))


def read(path: Path, stack: Stack, layer_map: LayerMap) -> Geometry:
    """Read a case file into shapes, and fail on anything but one labelled net."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    dbu = layout.dbu

    paths, pads, cuts, pins, labels = [], [], [], [], []
    metal: dict[str, db.Region] = {}
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        if shapes.is_empty():
            continue
        info = layout.get_info(index)
        role = _role(layer_map, stack, (info.layer, info.datatype))
        if role is None:
            raise LayoutError(f"{path}: shapes on layer {info.layer}/{info.datatype}, which is "
                              f"no metal, via, pin or text layer of {layer_map.source}")
        name, purpose = role
        for shape in shapes.each():
            where = f"{path}: {purpose} shape on {name}"
            if purpose == "text":
                if not shape.is_text():
                    raise LayoutError(f"{where} is not a text")
                text = shape.text
                labels.append(Label(text.string, name, (text.x, text.y)))
                continue
            if shape.is_text():
                raise LayoutError(f"{where} is a text off the text purpose")
            if shape.is_path():
                wire = shape.path
                points = [(point.x, point.y) for point in wire.each_point()]
                start = points[0] if points else (0, 0)
                at = f"at ({start[0] * dbu:g}, {start[1] * dbu:g})"
                if purpose != "metal":
                    raise LayoutError(f"{where} {at} is a path; pins and cuts are boxes")
                if wire.width <= 0:
                    raise LayoutError(f"{path}: zero-width path on {name} {at}")
                least = stack.width.get(name)
                if least is not None and wire.width * dbu < least - dbu / 2:
                    raise LayoutError(f"{path}: path on {name} {at} is {wire.width * dbu:g} um "
                                      f"wide, below its minimum width of {least:g} um in "
                                      f"{stack.source}")
                if wire.bgn_ext or wire.end_ext or wire.round:
                    raise LayoutError(f"{path}: path on {name} {at} has extended ends; "
                                      f"only flush ends are read")
                if len(points) < 2 or not _manhattan(points):
                    raise LayoutError(f"{path}: path on {name} {at} is not a run of "
                                      f"horizontal and vertical pieces")
                paths.append(WirePath(name, tuple(points), wire.width))
                metal.setdefault(name, db.Region()).insert(wire.polygon())
                continue
            polygon = shape.polygon
            if polygon is None or not polygon.is_box():
                raise LayoutError(f"{where} is not a rectangle")
            box = polygon.bbox()
            rect = Rect(name, (box.left, box.bottom, box.right, box.top))
            if box.width() <= 0 or box.height() <= 0:
                raise LayoutError(f"{where} at ({box.left * dbu:g}, {box.bottom * dbu:g}) "
                                  f"has no area")
            if purpose == "metal":
                pads.append(rect)
                metal.setdefault(name, db.Region()).insert(box)
            elif purpose == "cut":
                cuts.append(rect)
            else:
                pins.append(rect)

    merged = {name: region.merged() for name, region in metal.items()}
    _check_one_net(path, merged, cuts, stack, dbu)
    _check_labels(path, labels, pins, merged, dbu)
    area = {name: region.area() * dbu * dbu for name, region in merged.items()}
    perimeter = {name: region.perimeter() * dbu for name, region in merged.items()}
    return Geometry(top.name, path, dbu, paths, pads, cuts, labels, area, perimeter)


def _check_one_net(path: Path, merged: dict[str, db.Region], cuts: list[Rect],
                   stack: Stack, dbu: float) -> None:
    pieces = [(name, polygon) for name, region in sorted(merged.items())
              for polygon in region.each()]
    if not pieces:
        raise LayoutError(f"{path}: no metal")
    parent = list(range(len(pieces)))

    def root(index: int) -> int:
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for cut in cuts:
        box = db.Box(*cut.box)
        ends = []
        for layer in stack.cuts[cut.layer]:
            holder = [index for index, (name, polygon) in enumerate(pieces)
                      if name == layer and (db.Region(box) - db.Region(polygon)).is_empty()]
            if not holder:
                x, y = cut.centre
                raise LayoutError(f"{path}: {cut.layer} cut at ({x * dbu:g}, {y * dbu:g}) "
                                  f"is not covered by {layer}")
            ends.append(holder[0])
        parent[root(ends[0])] = root(ends[1])
    nets = len({root(index) for index in range(len(pieces))})
    if nets != 1:
        raise LayoutError(f"{path}: {nets} unconnected nets; a case file holds exactly one")


def _check_labels(path: Path, labels: list[Label], pins: list[Rect],
                  merged: dict[str, db.Region], dbu: float) -> None:
    names = [label.name for label in labels]
    for name in names:
        if name != "drv" and not re.fullmatch(r"snk(0|[1-9][0-9]*)", name):
            raise LayoutError(f"{path}: label {name!r} is neither drv nor snkN")
    if names.count("drv") != 1:
        raise LayoutError(f"{path}: {names.count('drv')} drv labels, expected one")
    sinks = sorted(int(name[3:]) for name in names if name != "drv")
    if sinks != list(range(len(sinks))) or not sinks:
        raise LayoutError(f"{path}: sink labels must be snk0 to snkN, each once "
                          f"(found {', '.join(sorted(names))})")
    for label in labels:
        where = f"({label.point[0] * dbu:g}, {label.point[1] * dbu:g})"
        point = db.Point(*label.point)
        region = merged.get(label.layer, db.Region())
        if not any(polygon.inside(point) for polygon in region.each()):
            raise LayoutError(f"{path}: label {label.name} at {where} lies off the "
                              f"{label.layer} metal")
        if not any(pin.layer == label.layer and pin.holds(label.point) for pin in pins):
            raise LayoutError(f"{path}: label {label.name} at {where} has no {label.layer} "
                              f"pin shape under it")
    for pin in pins:
        if not any(label.layer == pin.layer and pin.holds(label.point) for label in labels):
            left, bottom, right, top = (value * dbu for value in pin.box)
            raise LayoutError(f"{path}: pin shape on {pin.layer} from ({left:g}, {bottom:g}) "
                              f"to ({right:g}, {top:g}) has no label")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _draw_arguments(parser) -> None:
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--out", type=Path, default=CASE_GDS)


def _draw(args) -> int:
    drawn = draw_cases(args.cases, args.out)
    print(f"wrote {len(drawn.cases)} cases into {drawn.out} from {drawn.table}, on the layers "
          f"of {drawn.layer_map} and the vias of {drawn.stack}")
    return 0


DRAW = jobs.Command("draw the wire cases as GDS", _draw_arguments, _draw)
