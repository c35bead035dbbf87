# ==============================================================================
# liberty.py  Liberty reader and the library writer
# ==============================================================================

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .kit import THRESHOLD_NAMES, Corner, Kit, KitError, Thresholds, shipped_liberty


class LibertyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: list[tuple[str, object]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0

    def attribute(self, name: str, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups
                if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


_TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\n|\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.|\\\n)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
""", re.S | re.X)


def _tokens(text: str, source: str):
    position = 0
    line = 1
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()


def _value(kind: str, text: str):
    if kind == "string":
        return text[1:-1].replace("\\\n", "")
    return text


def parse(text: str, source: str = "<liberty>") -> Group:
    """Parse Liberty text into its top group."""
    tokens = list(_tokens(text, source))
    index = 0

    def expect(value: str):
        nonlocal index
        if index >= len(tokens) or tokens[index][1] != value:
            got = tokens[index][1] if index < len(tokens) else "end of file"
            line = tokens[index][2] if index < len(tokens) else tokens[-1][2]
            raise LibertyError(f"{source}:{line}: expected {value!r}, found {got!r}")
        index += 1

    def arguments() -> list[str]:
        nonlocal index
        expect("(")
        values = []
        while index < len(tokens) and tokens[index][1] != ")":
            kind, text_, line = tokens[index]
            if kind in ("string", "word"):
                values.append(_value(kind, text_))
            elif text_ != ",":
                raise LibertyError(f"{source}:{line}: unexpected {text_!r} in arguments")
            index += 1
        expect(")")
        return values

    def group_body(group: Group):
        nonlocal index
        expect("{")
        while True:
            if index >= len(tokens):
                raise LibertyError(f"{source}: group {group.kind} ({', '.join(group.args)}) "
                                   f"from line {group.line} is not closed")
            kind, name, line = tokens[index]
            if name == "}":
                index += 1
                return
            if kind != "word":
                raise LibertyError(f"{source}:{line}: unexpected {name!r}")
            index += 1
            following = tokens[index][1] if index < len(tokens) else ""
            if following == ":":
                index += 1
                if index >= len(tokens) or tokens[index][0] not in ("word", "string"):
                    raise LibertyError(f"{source}:{line}: attribute {name} has no value")
                group.attributes.append((name, _value(tokens[index][0], tokens[index][1])))
                index += 1
                expect(";")
            elif following == "(":
                args = arguments()
                if index < len(tokens) and tokens[index][1] == "{":
                    child = Group(name, args, line=line)
                    group_body(child)
                    group.groups.append(child)
                else:
                    group.attributes.append((name, args))
                    expect(";")
            else:
                raise LibertyError(f"{source}:{line}: {name} is neither an attribute nor a group")

    kind, name, line = tokens[0] if tokens else ("", "", 0)
    if name != "library":
        raise LibertyError(f"{source}: does not start with a library group")
    index = 1
    top = Group("library", arguments(), line=line)
    group_body(top)
    if index != len(tokens):
        raise LibertyError(f"{source}:{tokens[index][2]}: text after the library group")
    return top


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text(), str(path))


def numbers(text: str | list[str], source: str) -> list[float]:
    """Split a Liberty index or values string into floats."""
    joined = ",".join(text) if isinstance(text, list) else text
    values = []
    pieces = joined.replace("\\\n", "").split(",")
    if len(pieces) == 1 and not pieces[0].strip():
        return values
    for piece in pieces:
        piece = piece.strip()
        if not piece:
            raise LibertyError(f"{source}: an entry is empty in {joined!r}")
        try:
            values.append(float(piece))
        except ValueError:
            raise LibertyError(f"{source}: {piece!r} is not a number") from None
    return values


# ------------------------------------------------------------------------------
# Header thresholds
# ------------------------------------------------------------------------------

def thresholds_from(path: Path) -> Thresholds:
    path = Path(path)
    top = read(path)
    found = {}
    for name in THRESHOLD_NAMES:
        text = top.attribute(name)
        if text is None:
            raise KitError(f"{path}: header has no {name}")
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise KitError(f"{path}: {name} is {text!r}, not a number") from None
        found[name] = value
    for name, value in found.items():
        if name == "slew_derate_from_library":
            if not 0 < value <= 1:
                raise KitError(f"{path}: {name} = {value} lies outside (0, 1]")
        elif not 0 < value < 100:
            raise KitError(f"{path}: {name} = {value} lies outside (0, 100)")
    for edge in ("rise", "fall"):
        if found[f"slew_lower_threshold_pct_{edge}"] >= found[f"slew_upper_threshold_pct_{edge}"]:
            raise KitError(f"{path}: slew thresholds of the {edge} edge are not ordered")
    pct = {name: value / 100 for name, value in found.items()}
    return Thresholds(
        pct["input_threshold_pct_rise"], pct["input_threshold_pct_fall"],
        pct["output_threshold_pct_rise"], pct["output_threshold_pct_fall"],
        pct["slew_lower_threshold_pct_rise"], pct["slew_lower_threshold_pct_fall"],
        pct["slew_upper_threshold_pct_rise"], pct["slew_upper_threshold_pct_fall"],
        found["slew_derate_from_library"], str(path))


@lru_cache(maxsize=None)
def _cached_thresholds(path: str, stamp: float) -> Thresholds:
    return thresholds_from(Path(path))


def thresholds(kit: Kit, corner: Corner) -> Thresholds:
    path = shipped_liberty(kit, corner)
    return _cached_thresholds(str(path), path.stat().st_mtime)


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def number(value: float) -> str:
    if not math.isfinite(value):
        raise LibertyError(f"non-finite value {value} cannot be written")
    return f"{value:.6g}"


def _row(values) -> str:
    return ", ".join(number(v) for v in values)


def _text(value: str) -> str:
    if '"' in value or "\n" in value:
        raise LibertyError(f"string {value!r} holds a quote or a line break")
    return value


def _check(table: "Table", where: str) -> None:
    shape = (len(table.slews), len(table.loads))
    if len(table.values) != shape[0] or any(len(row) != shape[1] for row in table.values):
        raise LibertyError(f"{where}: table rows do not fit {shape[0]} slews and "
                           f"{shape[1]} loads")


@dataclass
class Table:
    """One lookup table: index_1 input slew (ns), index_2 load (pF)."""
    slews: list[float]
    loads: list[float]
    values: list[list[float]]


@dataclass
class Arc:
    related_pin: str
    sense: str
    when: str | None
    tables: dict[str, Table]
    sdf_cond: str | None = None


@dataclass
class Power:
    """internal_power of an output pin: energy per output edge (pJ)."""
    related_pin: str
    when: str | None
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    arcs: list[Arc] = field(default_factory=list)
    power: list[Power] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    leakage: list[tuple[str, float]] = field(default_factory=list)   # when, pW
    cell_leakage_power: float | None = None                          # pW


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    process: float
    header: dict[str, float]
    cells: list[Cell]
    comment: str = ""


TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_ORDER = ("rise_power", "fall_power")


def _table_lines(put, kind: str, template: str, table: Table, where: str) -> None:
    _check(table, where)
    put(f"        {kind} ({template}) {{")
    put(f'          index_1 ("{_row(table.slews)}");')
    put(f'          index_2 ("{_row(table.loads)}");')
    put("          values ( \\")
    rows = [f'            "{_row(row)}"' for row in table.values]
    put(", \\\n".join(rows) + " \\")
    put("          );")
    put("        }")


def write(library: Library) -> str:
    out: list[str] = []
    put = out.append

    put(f"library ({library.name}) {{")
    if library.comment:
        put(f'  comment : "{_text(library.comment)}";')
    put("  delay_model : table_lookup;")
    put("  time_unit : \"1ns\";")
    put("  voltage_unit : \"1V\";")
    put("  current_unit : \"1uA\";")
    put("  pulling_resistance_unit : \"1kohm\";")
    put("  leakage_power_unit : \"1pW\";")
    put("  capacitive_load_unit (1, pf);")
    put(f"  nom_process : {number(library.process)};")
    put(f"  nom_temperature : {number(library.temperature)};")
    put(f"  nom_voltage : {number(library.voltage)};")
    for name in sorted(library.header):
        put(f"  {name} : {number(library.header[name])};")
    put(f"  operating_conditions ({library.name}) {{")
    put(f"    process : {number(library.process)};")
    put(f"    temperature : {number(library.temperature)};")
    put(f"    voltage : {number(library.voltage)};")
    put("  }")
    put(f"  default_operating_conditions : {library.name};")

    def template(kind: str, name: str, slew: str, table: Table) -> None:
        put(f"  {kind} ({name}) {{")
        put(f"    variable_1 : {slew};")
        put("    variable_2 : total_output_net_capacitance;")
        put(f'    index_1 ("{_row(table.slews)}");')
        put(f'    index_2 ("{_row(table.loads)}");')
        put("  }")

    for cell in library.cells:
        first = next((arc for pin in cell.pins for arc in pin.arcs), None)
        if first is not None:
            template("lu_table_template", f"delay_{cell.name}", "input_net_transition",
                     first.tables[TABLE_ORDER[0]])
        power = next((entry for pin in cell.pins for entry in pin.power), None)
        if power is not None:
            template("power_lut_template", f"power_{cell.name}", "input_transition_time",
                     power.tables[POWER_ORDER[0]])

    for cell in library.cells:
        put(f"  cell ({cell.name}) {{")
        put(f"    area : {number(cell.area)};")
        if cell.cell_leakage_power is not None:
            put(f"    cell_leakage_power : {number(cell.cell_leakage_power)};")
        for when, value in cell.leakage:
            put("    leakage_power () {")
            put(f"      value : {number(value)};")
            put(f'      when : "{_text(when)}";')
            put("    }")
        for pin in cell.pins:
            put(f"    pin ({pin.name}) {{")
            put(f"      direction : {pin.direction};")
            if pin.function:
                put(f'      function : "{_text(pin.function)}";')
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance",
                              "max_transition", "max_capacitance"):
                value = getattr(pin, attribute)
                if value is not None:
                    put(f"      {attribute} : {number(value)};")
            for arc in pin.arcs:
                put("      timing () {")
                put(f'        related_pin : "{arc.related_pin}";')
                put(f"        timing_sense : {arc.sense};")
                put("        timing_type : combinational;")
                if arc.when:
                    put(f'        when : "{_text(arc.when)}";')
                if arc.sdf_cond:
                    put(f'        sdf_cond : "{_text(arc.sdf_cond)}";')
                for kind in TABLE_ORDER:
                    _table_lines(put, kind, f"delay_{cell.name}", arc.tables[kind],
                                 f"{cell.name}/{pin.name}/{arc.related_pin}/{kind}")
                put("      }")
            for entry in pin.power:
                put("      internal_power () {")
                put(f'        related_pin : "{entry.related_pin}";')
                if entry.when:
                    put(f'        when : "{_text(entry.when)}";')
                for kind in POWER_ORDER:
                    _table_lines(put, kind, f"power_{cell.name}", entry.tables[kind],
                                 f"{cell.name}/{pin.name}/{entry.related_pin}/{kind}")
                put("      }")
            put("    }")
        put("  }")
    put("}")
    return "\n".join(out) + "\n"
