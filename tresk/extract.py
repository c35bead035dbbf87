# ==============================================================================
# extract.py  R and C of wire cases from the kit's technology values
# ==============================================================================

from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .kit import ValueSet
from .layout import Case, Geometry, Stack, read

SECTIONS = 8


class ExtractionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# RC tree
# ------------------------------------------------------------------------------

@dataclass
class Tree:
    """A net as a tree rooted at the driver. Node 0 is the driver; every other
    node has a parent and the resistance to it (ohm). Capacitance is in fF."""
    name: str
    values: str
    sections: int
    layer: list[str]
    cap: list[float]
    parent: list[int]
    resistance: list[float]
    kind: list[str]
    sinks: dict[str, int]
    scale: dict[str, float]
    source: str = ""                # file and variant the values came from

    @property
    def size(self) -> int:
        return len(self.cap)

    @property
    def total_cap(self) -> float:
        return sum(self.cap)

    def path(self, node: int) -> list[int]:
        """Nodes from the driver to node, both included."""
        nodes = [node]
        while nodes[-1] != 0:
            nodes.append(self.parent[nodes[-1]])
        return nodes[::-1]

    def path_resistance(self, node: int) -> float:
        return sum(self.resistance[index] for index in self.path(node)[1:])

    def path_cap(self, node: int) -> float:
        return sum(self.cap[index] for index in self.path(node))


class _Nodes:
    """Points of the drawing that become nodes, with pads merging theirs."""

    def __init__(self):
        self.index: dict[tuple[str, int, int], int] = {}
        self.points: list[tuple[str, int, int]] = []
        self.parent: list[int] = []

    def add(self, key: tuple[str, int, int]) -> int:
        if key not in self.index:
            self.index[key] = len(self.points)
            self.points.append(key)
            self.parent.append(len(self.parent))
        return self.index[key]

    def root(self, node: int) -> int:
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first: int, second: int) -> None:
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def _pieces(geometry: Geometry):
    for wire in geometry.paths:
        for start, end in zip(wire.points, wire.points[1:]):
            yield wire, start, end


def _on_piece(point, start, end, half: int) -> tuple[int, int] | None:
    """The point's foot on the piece's centreline, if the point lies on the piece."""
    (x0, y0), (x1, y1) = start, end
    if y0 == y1:
        inside = min(x0, x1) <= point[0] <= max(x0, x1) and abs(point[1] - y0) <= half
        return (point[0], y0) if inside else None
    inside = min(y0, y1) <= point[1] <= max(y0, y1) and abs(point[0] - x0) <= half
    return (x0, point[1]) if inside else None


def _locate(geometry: Geometry, layer: str, point) -> tuple[str, int, int] | None:
    for wire, start, end in _pieces(geometry):
        if wire.layer == layer:
            foot = _on_piece(point, start, end, wire.width // 2)
            if foot is not None:
                return (layer, *foot)
    for pad in geometry.pads:
        if pad.layer == layer and pad.holds(point):
            return (layer, *point)
    return None


def extract(geometry: Geometry, stack: Stack, values: ValueSet,
            sections: int = SECTIONS) -> Tree:
    """The distributed RC tree of one case, each wire segment in `sections` pi sections."""
    if sections < 1:
        raise ExtractionError(f"section count must be at least 1, not {sections}")
    dbu = geometry.dbu
    where = str(geometry.path)
    nodes = _Nodes()

    # Points on each wire piece
    marks: dict[int, set] = defaultdict(set)
    pieces = list(_pieces(geometry))
    for index, (wire, start, end) in enumerate(pieces):
        marks[index].update((start, end))
    located = []
    for cut in geometry.cuts:
        ends = []
        for layer in stack.cuts[cut.layer]:
            key = _locate(geometry, layer, cut.centre)
            if key is None:
                x, y = cut.centre
                raise ExtractionError(f"{where}: {cut.layer} cut at ({x * dbu:g}, {y * dbu:g}) "
                                      f"meets no {layer} wire or pad")
            ends.append(key)
        located.append((cut, ends))
    labels = {}
    for label in geometry.labels:
        key = _locate(geometry, label.layer, label.point)
        if key is None:
            raise ExtractionError(f"{where}: label {label.name} meets no wire or pad")
        labels[label.name] = key
    extra = [key for _, ends in located for key in ends] + list(labels.values())
    extra += [(wire.layer, *point) for wire in geometry.paths
              for point in (wire.points[0], wire.points[-1])]
    for index, (wire, start, end) in enumerate(pieces):
        for layer, x, y in extra:
            if layer == wire.layer and _on_piece((x, y), start, end, 0) is not None:
                marks[index].add((x, y))

    # Segments between marks, pads merging the points they hold
    segments = []
    for index, (wire, start, end) in enumerate(pieces):
        axis = 0 if start[1] == end[1] else 1
        points = sorted(marks[index], key=lambda point: point[axis])
        for first, second in zip(points, points[1:]):
            segments.append((wire, nodes.add((wire.layer, *first)),
                             nodes.add((wire.layer, *second)), abs(second[axis] - first[axis])))
    for key in extra:
        nodes.add(key)
    pad_nodes = []
    for pad in geometry.pads:
        held = [node for node, key in enumerate(nodes.points)
                if key[0] == pad.layer and pad.holds(key[1:])]
        if not held:
            x, y = pad.centre
            raise ExtractionError(f"{where}: {pad.layer} pad at ({x * dbu:g}, {y * dbu:g}) "
                                  f"holds no wire end, cut or label")
        for node in held[1:]:
            nodes.join(held[0], node)
        pad_nodes.append((pad, held[0]))

    # Capacitance by the formula, then scaled to the merged shapes of each layer
    formula: dict[str, float] = defaultdict(float)
    node_cap: dict[int, list[tuple[str, float]]] = defaultdict(list)
    wires = []
    for wire, first, second, length in segments:
        first, second = nodes.root(first), nodes.root(second)
        if first == second:
            continue
        layer_values = values.layer(wire.layer)
        length_um, width_um = length * dbu, wire.width * dbu
        cap = layer_values.area * length_um * width_um + 2 * layer_values.edge * length_um
        formula[wire.layer] += cap
        wires.append((first, second, layer_values.sheet * length_um / width_um, cap, wire.layer))
    degree = defaultdict(int)
    for first, second, *_ in wires:
        degree[first] += 1
        degree[second] += 1
    padded = {nodes.root(node) for _, node in pad_nodes}
    for wire in geometry.paths:
        for point in (wire.points[0], wire.points[-1]):
            node = nodes.root(nodes.index[(wire.layer, *point)])
            if degree[node] == 1 and node not in padded:
                cap = values.layer(wire.layer).edge * wire.width * dbu
                formula[wire.layer] += cap
                node_cap[node].append((wire.layer, cap))
    for pad, node in pad_nodes:
        left, bottom, right, top = pad.box
        width, height = (right - left) * dbu, (top - bottom) * dbu
        layer_values = values.layer(pad.layer)
        cap = layer_values.area * width * height + layer_values.edge * 2 * (width + height)
        formula[pad.layer] += cap
        node_cap[nodes.root(node)].append((pad.layer, cap))
    scale = {}
    for layer, cap in formula.items():
        layer_values = values.layer(layer)
        merged = (layer_values.area * geometry.area[layer]
                  + layer_values.edge * geometry.perimeter[layer])
        scale[layer] = merged / cap

    # Cuts, parallel ones as one element
    grouped: dict[tuple[int, int], list] = defaultdict(list)
    for cut, (below, above) in located:
        pair = (nodes.root(nodes.index[below]), nodes.root(nodes.index[above]))
        grouped[pair].append(cut)
    vias = [(first, second, values.cut(cuts[0].layer) / len(cuts), cuts[0].layer)
            for (first, second), cuts in grouped.items()]

    # Tree from the driver
    adjacent: dict[int, list] = defaultdict(list)
    for first, second, resistance, cap, layer in wires:
        element = ("wire", resistance, cap * scale[layer], layer)
        adjacent[first].append((second, element))
        adjacent[second].append((first, element))
    for first, second, resistance, layer in vias:
        element = ("via", resistance, 0.0, layer)
        adjacent[first].append((second, element))
        adjacent[second].append((first, element))
    driver = nodes.root(nodes.index[labels["drv"]])
    built = _Builder(sections)
    built.grow(driver, nodes, adjacent)
    used = {nodes.root(node) for node in range(len(nodes.points))}
    if len(built.seen) != len(used):
        raise ExtractionError(f"{where}: {len(used) - len(built.seen)} nodes are not reached "
                              f"from drv; a wire that touches another must end on its centreline")
    if len(wires) + len(vias) != len(used) - 1:
        raise ExtractionError(f"{where}: the net has a loop; only trees are extracted")
    for node, entries in node_cap.items():
        for layer, cap in entries:
            built.cap[built.seen[node]] += cap * scale[layer]
    sinks = {name: built.seen[nodes.root(nodes.index[key])]
             for name, key in labels.items() if name != "drv"}
    return Tree(geometry.name, values.name, sections, built.layer, built.cap,
                built.parent, built.resistance, built.kind,
                dict(sorted(sinks.items(), key=lambda item: int(item[0][3:]))), scale,
                values.source)


class _Builder:
    """Walks the graph from the driver, splitting each wire into pi sections."""

    def __init__(self, sections: int):
        self.sections = sections
        self.seen: dict[int, int] = {}
        self.layer, self.cap = [], []
        self.parent, self.resistance, self.kind = [], [], []

    def _node(self, layer: str, parent: int, resistance: float, kind: str) -> int:
        self.layer.append(layer)
        self.cap.append(0.0)
        self.parent.append(parent)
        self.resistance.append(resistance)
        self.kind.append(kind)
        return len(self.cap) - 1

    def grow(self, driver: int, nodes: _Nodes, adjacent: dict) -> None:
        self.seen[driver] = self._node(nodes.points[driver][0], -1, 0.0, "driver")
        queue = [driver]
        while queue:
            here = queue.pop(0)
            for there, (kind, resistance, cap, layer) in adjacent[here]:
                if there in self.seen:
                    continue
                start = self.seen[here]
                if kind == "via":
                    self.seen[there] = self._node(layer, start, resistance, "via")
                    queue.append(there)
                    continue
                count = self.sections
                previous = start
                for _ in range(count):
                    previous_node = self._node(layer, previous, resistance / count, "wire")
                    self.cap[previous] += cap / count / 2
                    self.cap[previous_node] += cap / count / 2
                    previous = previous_node
                self.seen[there] = previous
                queue.append(there)


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

def closed_form(case: Case, stack: Stack, values: ValueSet) -> tuple[float, float]:
    """R (ohm) and C (fF) of a straight or wide case as one uniform line."""
    if case.family not in ("straight", "wide"):
        raise ExtractionError(f"{case.name}: a {case.family} case has no single closed form")
    layer = case.layers[0]
    width = case.width or stack.width[layer]
    layer_values = values.layer(layer)
    resistance = layer_values.sheet * case.length / width
    cap = (layer_values.area * case.length * width
           + 2 * layer_values.edge * (case.length + width))
    return resistance, cap


# ------------------------------------------------------------------------------
# Case set
# ------------------------------------------------------------------------------

def extract_cases(cases: list[Case], folder, stack: Stack, layer_map, values: ValueSet,
                  sections: int | dict[str, int] = SECTIONS) -> list[tuple[Case, Tree]]:
    """Every case read from its GDS file and extracted, at one section count or
    at each case's own; the first fault stops all."""
    if isinstance(sections, dict):
        missing = [case.name for case in cases if case.name not in sections]
        if missing:
            raise ExtractionError(f"no section count for {', '.join(missing)}")
    results = []
    for case in cases:
        geometry = read(Path(folder) / f"{case.name}.gds", stack, layer_map)
        if geometry.name != case.name:
            raise ExtractionError(f"{geometry.path}: top cell {geometry.name}, expected "
                                  f"{case.name}")
        sinks = [label.name for label in geometry.sinks]
        if len(sinks) != case.sinks:
            raise ExtractionError(f"{geometry.path}: {len(sinks)} sinks, the table gives "
                                  f"{case.sinks}")
        count = sections[case.name] if isinstance(sections, dict) else sections
        results.append((case, extract(geometry, stack, values, count)))
    return results


def worst(errors: dict) -> tuple:
    """The key of the greatest error, first in order among equals, and the error."""
    if not errors:
        raise ExtractionError("no errors to take the worst of")
    unread = [name for name, error in errors.items() if math.isnan(error)]
    if unread:
        raise ExtractionError(f"error of {unread[0]} is not a number")
    name = max(errors, key=errors.get)
    return name, errors[name]


def closed_form_errors(results: list[tuple[Case, Tree]], stack: Stack,
                       values: ValueSet) -> list[tuple[str, float, float, float, float]]:
    """Per straight case: R and C, and their errors (%) against the closed form."""
    rows = []
    for case, tree in results:
        if case.family not in ("straight", "wide"):
            continue
        resistance, cap = closed_form(case, stack, values)
        extracted_r = tree.path_resistance(tree.sinks["snk0"])
        rows.append((case.name, extracted_r, tree.total_cap,
                     100 * abs(extracted_r / resistance - 1), 100 * abs(tree.total_cap / cap - 1)))
    if not rows:
        raise ExtractionError("no straight or wide case to hold against the closed form")
    return rows
