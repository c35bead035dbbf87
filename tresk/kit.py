# ==============================================================================
# kit.py  Kit paths, corners, thresholds and cell views
# ==============================================================================

from __future__ import annotations

import os
import re
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path


PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent
LIMITS = ROOT / "signoff" / "sg13g2.limits.toml"
LEF_KEYS = {"sheet": "RESISTANCE RPERSQ", "area": "CAPACITANCE CPERSQDIST",
            "edge": "EDGECAPACITANCE"}
MAGIC_KEYS = {"sheet": "resist", "area": "defaultareacap", "edge": "defaultperimeter"}


class KitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    settings: dict

    def path(self, key: str) -> Path:
        if key not in self.settings:
            raise KitError(f"kit configuration has no entry {key!r}")
        path = self.root / self.settings[key]
        if not path.exists():
            raise KitError(f"{path}: kit file missing ({key})")
        return path

    def section(self, process: str) -> str:
        try:
            return self.settings["section"][process]
        except KeyError:
            raise KitError(f"no model section for process {process!r}") from None


def load_kit(name: str | None = None, settings_file: Path = PACKAGE / "kit.toml") -> Kit:
    settings = tomllib.loads(Path(settings_file).read_text())
    expected = settings["name"]
    name = name or expected
    if name != expected:
        raise KitError(f"kit {name!r} is not supported; this package serves {expected!r}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"{root}: kit not installed")
    return Kit(name, root, settings)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits: Path = LIMITS, kit_name: str | None = None) -> dict[str, Corner]:
    limits = Path(limits)
    if not limits.is_file():
        raise KitError(f"{limits}: limits file missing")
    data = tomllib.loads(limits.read_text())
    if kit_name is not None and data.get("kit") != kit_name:
        raise KitError(f"{limits}: kit is {data.get('kit')!r}, not {kit_name!r}")
    table = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{limits}: corner entry {entry!r} is incomplete ({error})") from None
        table[corner.name] = corner
    if not table:
        raise KitError(f"{limits}: no corners")
    return table


def corner(name: str, limits: Path = LIMITS) -> Corner:
    table = corners(limits)
    if name not in table:
        raise KitError(f"{limits}: no corner {name!r}")
    return table[name]


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

THRESHOLD_NAMES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def _edge(edge: str) -> str:
    if edge not in ("rise", "fall"):
        raise KitError(f"edge must be rise or fall, not {edge!r}")
    return edge


@dataclass(frozen=True)
class Thresholds:
    """Liberty trip points as fractions of the swing, and the slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float
    source: str

    def input(self, edge: str) -> float:
        return self.input_rise if _edge(edge) == "rise" else self.input_fall

    def output(self, edge: str) -> float:
        return self.output_rise if _edge(edge) == "rise" else self.output_fall

    def slew_levels(self, edge: str) -> tuple[float, float]:
        if _edge(edge) == "rise":
            return self.lower_rise, self.upper_rise
        return self.lower_fall, self.upper_fall

    def ramp(self, slew: float, edge: str) -> float:
        """Full-swing time of a straight ramp whose Liberty transition is slew."""
        lower, upper = self.slew_levels(edge)
        return slew * self.derate / (upper - lower)

    def liberty_slew(self, measured: float) -> float:
        """Liberty transition of a measured time between the slew thresholds."""
        return measured / self.derate

    def header(self) -> dict[str, float]:
        return {
            "input_threshold_pct_rise": 100 * self.input_rise,
            "input_threshold_pct_fall": 100 * self.input_fall,
            "output_threshold_pct_rise": 100 * self.output_rise,
            "output_threshold_pct_fall": 100 * self.output_fall,
            "slew_lower_threshold_pct_rise": 100 * self.lower_rise,
            "slew_lower_threshold_pct_fall": 100 * self.lower_fall,
            "slew_upper_threshold_pct_rise": 100 * self.upper_rise,
            "slew_upper_threshold_pct_fall": 100 * self.upper_fall,
            "slew_derate_from_library": self.derate,
        }


@dataclass(frozen=True)
class Shipped:
    path: Path
    vdd: float
    temp: float


_NOMINAL = {name: re.compile(rf"^\s*nom_{name}\s*:\s*([^;\s]+)\s*;", re.M)
            for name in ("voltage", "temperature")}


def shipped_corner(path: Path) -> Shipped:
    """Supply and temperature of a shipped Liberty, from its header."""
    path = Path(path)
    with open(path, errors="replace") as handle:
        head = handle.read(1 << 16)
    found = {}
    for name, pattern in _NOMINAL.items():
        match = pattern.search(head)
        if match is None:
            raise KitError(f"{path}: header has no nom_{name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise KitError(f"{path}: nom_{name} is {match.group(1)!r}, not a number") from None
    return Shipped(path, found["voltage"], found["temperature"])


def nearest_shipped(candidates: list[Shipped], corner: Corner) -> tuple[Shipped, bool]:
    """The candidate at the corner's supply and temperature, else the one whose
    supply lies nearest and then whose temperature does; whether it matches."""
    if not candidates:
        raise KitError(f"no shipped Liberty for corner {corner.name}")

    def distance(entry: Shipped) -> tuple[float, float]:
        return (round(abs(entry.vdd - corner.vdd), 6), round(abs(entry.temp - corner.temp), 6))

    ranked = sorted(candidates, key=distance)
    best = distance(ranked[0])
    tied = [entry.path.name for entry in ranked if distance(entry) == best]
    if len(tied) > 1:
        raise KitError(f"shipped Liberty files {', '.join(sorted(tied))} lie equally near "
                       f"corner {corner.name}")
    return ranked[0], best == (0.0, 0.0)


def shipped_match(kit: Kit, corner: Corner) -> tuple[Path, bool]:
    """The shipped Liberty of the corner's process family nearest the corner."""
    family = kit.settings["liberty_family"].get(corner.process)
    if family is None:
        raise KitError(f"no shipped Liberty family for process {corner.process!r}")
    folder = kit.path("liberty_dir")
    files = sorted(folder.glob(f"sg13g2_stdcell_{family}_*.lib"))
    if not files:
        raise KitError(f"{folder}: no shipped Liberty of family {family}")
    chosen, exact = nearest_shipped([shipped_corner(path) for path in files], corner)
    return chosen.path, exact


def shipped_liberty(kit: Kit, corner: Corner) -> Path:
    return shipped_match(kit, corner)[0]


def model_section(kit: Kit, process: str) -> str:
    """The corner's section of the model library, which must open in that file."""
    section = kit.section(process)
    models = kit.path("models")
    pattern = re.compile(rf"^\s*\.lib\s+{re.escape(section)}\s*$", re.I | re.M)
    if pattern.search(models.read_text(errors="replace")) is None:
        raise KitError(f"{models}: no section {section} for process {process} "
                       f"in kit {kit.name}")
    return section


# ------------------------------------------------------------------------------
# Cell views
# ------------------------------------------------------------------------------

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.I | re.M)
    match = pattern.search(text)
    if match is None:
        raise KitError(f"{netlist}: no subcircuit {cell}")
    ports = []
    for word in match.group(1).split():
        if word.upper() == "PARAMS:" or "=" in word:
            break
        ports.append(word)
    return ports


def cell_area(lef: Path, cell: str) -> float:
    text = Path(lef).read_text()
    block = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if block is None:
        raise KitError(f"{lef}: no macro {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", block.group(1), re.M)
    if size is None:
        raise KitError(f"{lef}: macro {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# ------------------------------------------------------------------------------
# Technology LEF layers
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LefLayer:
    """One LAYER block of a technology LEF, comments blanked."""
    name: str
    line: int          # of the LAYER statement
    kind: str          # its TYPE, upper case
    body: str


# A LAYER statement that opens a block ends at the name, whereas the LAYER lines
# inside VIA and VIARULE blocks end with a semicolon.
_LAYER_OPENING = re.compile(r"^[^\S\n]*LAYER[^\S\n]+(\S+)[^\S\n]*$", re.M | re.I)


def lef_text(path: Path) -> str:
    """The text of a technology LEF with its comments blanked and its lines kept."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: technology LEF missing")
    return re.sub(r"#[^\n]*", "", path.read_text())


def _layer_type(path: Path, name: str, start: int, body: str) -> str:
    """The TYPE of one LAYER block, which LEF requires once in every block."""
    found = [(start + offset, line) for offset, line in enumerate(body.splitlines(), 1)
             if re.match(r"\s*TYPE\b", line)]
    if not found:
        raise KitError(f"{path}:{start}: layer {name} has no TYPE")
    if len(found) > 1:
        raise KitError(f"{path}:{found[1][0]}: layer {name} has a second TYPE")
    number, line = found[0]
    kind = re.match(r"\s*TYPE\s+(\w+)\s*;", line)
    if kind is None:
        raise KitError(f"{path}:{number}: TYPE of layer {name} is garbled "
                       f"({line.strip()!r}, expected 'TYPE kind ;')")
    return kind.group(1).upper()


def lef_layers(path: Path, text: str | None = None) -> list[LefLayer]:
    """Every LAYER block of a technology LEF, in the order of the file, from its
    text as lef_text gives it. A block must end in END and its name before the
    next LAYER statement."""
    path = Path(path)
    text = lef_text(path) if text is None else text
    openings = list(_LAYER_OPENING.finditer(text))
    layers = []
    for index, opening in enumerate(openings):
        name = opening.group(1)
        number = text.count("\n", 0, opening.start()) + 1
        limit = openings[index + 1].start() if index + 1 < len(openings) else len(text)
        closing = re.compile(rf"^[^\S\n]*END[^\S\n]+{re.escape(name)}[^\S\n]*$",
                             re.M | re.I).search(text, opening.end(), limit)
        if closing is None:
            raise KitError(f"{path}:{number}: layer {name} has no END {name}")
        body = text[opening.end() + 1:closing.start()]
        layers.append(LefLayer(name, number, _layer_type(path, name, number, body), body))
    return layers


# ------------------------------------------------------------------------------
# Wire values
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LayerValues:
    sheet: float
    area: float
    edge: float


@dataclass(frozen=True)
class ValueSet:
    """Sheet resistance (ohm/sq), area (fF/um2) and edge (fF/um) capacitance,
    and cut resistance (ohm), as one kit file gives them."""
    name: str
    source: str
    found: dict[str, dict[str, float]]
    cuts: dict[str, float]
    keys: dict[str, str] = field(default_factory=dict)

    def layer(self, name: str) -> LayerValues:
        values = self.found.get(name, {})
        for quantity in ("sheet", "area", "edge"):
            if quantity not in values:
                raise KitError(f"{self.source}: {name} has no "
                               f"{self.keys.get(quantity, quantity)}")
            if not values[quantity] > 0:
                raise KitError(f"{self.source}: {self.keys.get(quantity, quantity)} of {name} "
                               f"is {values[quantity]:g}, not above 0")
        return LayerValues(values["sheet"], values["area"], values["edge"])

    def cut(self, name: str) -> float:
        if name not in self.cuts:
            raise KitError(f"{self.source}: cut layer {name} has no resistance")
        if not self.cuts[name] > 0:
            raise KitError(f"{self.source}: resistance of cut layer {name} is "
                           f"{self.cuts[name]:g}, not above 0")
        return self.cuts[name]


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{where}: {text!r} is not a number") from None


def lef_values(path: Path) -> ValueSet:
    """Values of the technology LEF, whose capacitances are in pF."""
    path = Path(path)
    text = lef_text(path)
    units = re.search(r"^\s*UNITS\b(.*?)^\s*END\s+UNITS", text, re.M | re.S)
    if units and re.search(r"\b(CAPACITANCE|RESISTANCE)\b", units.group(1)):
        raise KitError(f"{path}: UNITS sets capacitance or resistance units, "
                       f"which are not read here")

    found, cuts = {}, {}
    for layer in lef_layers(path, text):
        where = f"{path}:{layer.line}: layer {layer.name}"
        if layer.kind == "ROUTING":
            values = {}
            for quantity, pattern_text in (("sheet", r"RESISTANCE\s+RPERSQ"),
                                           ("area", r"CAPACITANCE\s+CPERSQDIST"),
                                           ("edge", r"EDGECAPACITANCE")):
                value = re.search(rf"^\s*{pattern_text}\s+(\S+)\s*;", layer.body, re.M)
                if value:
                    values[quantity] = _number(value.group(1), where)
            for quantity in ("area", "edge"):
                if quantity in values:
                    values[quantity] *= 1000.0
            found[layer.name] = values
        elif layer.kind == "CUT":
            value = re.search(r"^\s*RESISTANCE\s+(\S+)\s*;", layer.body, re.M)
            if value:
                cuts[layer.name] = _number(value.group(1), where)
    return ValueSet("lef", str(path), found, cuts, LEF_KEYS)


def _magic_lef_names(tech: Path) -> tuple[dict[str, str], dict[str, str]]:
    """LEF names of Magic's routing planes and contact types."""
    text = tech.read_text()
    types = re.search(r"^types\s*$(.*?)^end\s*$", text, re.M | re.S)
    lef = re.search(r"^lef\s*$(.*?)^end\s*$", text, re.M | re.S)
    if types is None or lef is None:
        raise KitError(f"{tech}: no types or lef section")
    plane_of = {}
    for line in types.group(1).splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith(("#", "-")):
            for name in words[1].split(","):
                plane_of.setdefault(name, words[0])
    planes, contacts = {}, {}
    for line in lef.group(1).splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "routing" and words[1] in plane_of:
            planes[plane_of[words[1]]] = words[2]
        elif len(words) == 3 and words[0] == "cut":
            contacts[words[1]] = words[2]
    return planes, contacts


def magic_values(extract: Path, tech: Path, style: str = "ngspice", variant: str = "") -> ValueSet:
    """Values of one style and variant of the Magic extraction technology, whose
    resistances are in milliohm and capacitances in aF."""
    extract, tech = Path(extract), Path(tech)
    for path in (extract, tech):
        if not path.is_file():
            raise KitError(f"{path}: Magic technology file missing")
    planes, contacts = _magic_lef_names(tech)
    wanted = f"({variant})"

    found: dict[str, dict[str, float]] = defaultdict(dict)
    cuts, in_style, applies = {}, False, True
    for number, line in enumerate(extract.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{extract}:{number}"
        if words[0] == "style":
            in_style = words[1] == style
            applies = True
            continue
        if not in_style:
            continue
        if words[0] == "variants":
            applies = words[1] == "*" or wanted in words[1].split(",")
            continue
        if not applies:
            continue
        if words[0] == "resist" and len(words) >= 3 and "/" in words[1]:
            plane = words[1].split("/")[-1]
            if plane in planes:
                found[planes[plane]]["sheet"] = _number(words[2], where) / 1000.0
        elif words[0] == "contact" and len(words) == 3 and words[1] in contacts:
            cuts[contacts[words[1]]] = _number(words[2], where) / 1000.0
        elif words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4:
            if words[2] in planes:
                quantity = "area" if words[0] == "defaultareacap" else "edge"
                found[planes[words[2]]][quantity] = _number(words[3], where) / 1000.0
    if not found:
        raise KitError(f"{extract}: no values for style {style} variant {wanted}")
    return ValueSet("magic", f"{extract} (style {style}, variant {wanted})", dict(found),
                    cuts, MAGIC_KEYS)


@dataclass(frozen=True)
class FlowValues:
    """Per-length values of the flow's set_layer_rc, in ohm/um and fF/um, and via ohm."""
    source: str
    layers: dict[str, tuple[float, float]]
    vias: dict[str, float]


def setrc_values(path: Path) -> FlowValues:
    """Read set_layer_rc lines, whose values are in kohm and pF."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: the flow's setRC.tcl missing")
    layers, vias = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if words[:1] != ["set_layer_rc"]:
            continue
        options = dict(zip(words[1::2], words[2::2]))
        where = f"{path}:{number}"
        if "-layer" in options:
            layers[options["-layer"]] = (
                _number(options.get("-resistance", "nan"), where) * 1000.0,
                _number(options.get("-capacitance", "nan"), where) * 1000.0)
        elif "-via" in options:
            vias[options["-via"]] = _number(options.get("-resistance", "nan"), where) * 1000.0
    if not layers:
        raise KitError(f"{path}: no set_layer_rc lines")
    return FlowValues(str(path), layers, vias)


VALUE_SETS = ("lef", "magic", "hrhc", "lrlc")


def wire_values(kit: Kit, name: str | None = None) -> ValueSet:
    """The named value set, by default the primary one of the kit configuration:
    the technology LEF (the router's set), the Magic nominal set, or one of the
    Magic corners hrhc and lrlc."""
    settings = kit.settings.get("wires", {})
    name = name or settings.get("primary")
    if name == "lef":
        return lef_values(kit.path("tech_lef"))
    if name == "magic":
        return magic_values(kit.path("magic_extract"), kit.path("magic_tech"),
                            settings.get("magic_style", "ngspice"),
                            settings.get("magic_variant", ""))
    if name in ("hrhc", "lrlc"):
        return magic_corner_values(kit, name)
    raise KitError(f"no wire value set {name!r}; the sets are {', '.join(VALUE_SETS)}")


def flow_values(kit: Kit) -> FlowValues:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise KitError("FLOW_HOME is not set, so the flow's setRC.tcl cannot be read")
    return setrc_values(Path(flow) / kit.settings["wires"]["setrc"])


def magic_corner_values(kit: Kit, variant: str) -> ValueSet:
    """A corner variant of the Magic extraction technology (hrhc, lrlc, ...)."""
    settings = kit.settings.get("wires", {})
    found = magic_values(kit.path("magic_extract"), kit.path("magic_tech"),
                         settings.get("magic_style", "ngspice"), variant)
    return ValueSet(f"magic {variant}", found.source, found.found, found.cuts, found.keys)


# ------------------------------------------------------------------------------
# Dielectric stack
# ------------------------------------------------------------------------------

EPSILON_0 = 8.8541878128e-12   # F/m


@dataclass(frozen=True)
class StackLayer:
    kind: str                  # DIELECTRIC or CONDUCTOR
    name: str
    thickness: float           # um
    permittivity: float | None
    sheet: float | None        # ohm/sq
    width: float | None        # um, least drawn width


@dataclass(frozen=True)
class Dielectric:
    """What lies between a conductor's bottom and the substrate."""
    height: float              # um
    permittivity: float        # relative, of the layers in series
    layers: tuple[tuple[str, float, float], ...]   # name, um, relative permittivity


_ITF_LAYER = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}\s*$")
_ITF_FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")


def read_itf(path: Path) -> list[StackLayer]:
    """Layers of an ITF stack file, top first, as the file lists them."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: stack file missing")
    layers = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("$")[0].strip()
        if not words.upper().startswith(("DIELECTRIC", "CONDUCTOR")):
            continue
        where = f"{path}:{number}"
        match = _ITF_LAYER.match(words)
        if match is None:
            raise KitError(f"{where}: cannot read {words!r}")
        kind, name, body = match.groups()
        fields = dict(_ITF_FIELD.findall(body))
        if "THICKNESS" not in fields:
            raise KitError(f"{where}: {name} has no THICKNESS")
        thickness = _number(fields["THICKNESS"], where)
        if not thickness > 0:
            raise KitError(f"{where}: {name} is {thickness:g} um thick")
        if kind == "DIELECTRIC":
            if "ER" not in fields:
                raise KitError(f"{where}: dielectric {name} has no ER")
            layer = StackLayer(kind, name, thickness, _number(fields["ER"], where), None, None)
            if not layer.permittivity >= 1:
                raise KitError(f"{where}: dielectric {name} has ER {layer.permittivity:g}")
        else:
            for key in ("RPSQ", "WMIN"):
                if key not in fields:
                    raise KitError(f"{where}: conductor {name} has no {key}")
            layer = StackLayer(kind, name, thickness, None, _number(fields["RPSQ"], where),
                               _number(fields["WMIN"], where))
        layers.append(layer)
    if not layers:
        raise KitError(f"{path}: no DIELECTRIC or CONDUCTOR lines")
    return layers


def dielectric_under(layers: list[StackLayer], conductor: str) -> Dielectric:
    """Dielectrics below a conductor, down to the substrate.

    A conductor sits on the top of the dielectric listed after it, so its height
    is the sum of every dielectric listed after it; conductors further down are
    embedded in their dielectrics and add no height.
    """
    names = [layer.name for layer in layers if layer.kind == "CONDUCTOR"]
    if conductor not in names:
        raise KitError(f"stack has no conductor {conductor}; it has {', '.join(names)}")
    position = next(index for index, layer in enumerate(layers)
                    if layer.kind == "CONDUCTOR" and layer.name == conductor)
    below = [layer for layer in layers[position + 1:] if layer.kind == "DIELECTRIC"]
    if not below:
        raise KitError(f"stack has no dielectric under {conductor}")
    height = sum(layer.thickness for layer in below)
    series = sum(layer.thickness / layer.permittivity for layer in below)
    return Dielectric(height, height / series,
                      tuple((layer.name, layer.thickness, layer.permittivity) for layer in below))


def stack_conductor(layers: list[StackLayer], name: str) -> StackLayer:
    for layer in layers:
        if layer.kind == "CONDUCTOR" and layer.name == name:
            return layer
    raise KitError(f"stack has no conductor {name}")


def lone_line(layers: list[StackLayer], name: str, width: float) -> tuple[float, float]:
    """R (ohm/um) and C (aF/um) of a lone line of the given width over the
    substrate: Rs / W, and Sakurai and Tamaru's fit
    C = eps (1.15 W/H + 2.80 (T/H)^0.222), with eps that of the dielectrics
    under the line in series."""
    if not width > 0:
        raise KitError(f"{name}: width {width:g} um is not above 0")
    conductor = stack_conductor(layers, name)
    under = dielectric_under(layers, name)
    shape = 1.15 * width / under.height + 2.80 * (conductor.thickness / under.height) ** 0.222
    farad_per_m = EPSILON_0 * under.permittivity * shape
    return conductor.sheet / width, farad_per_m * 1e12
