# ==============================================================================
# kit.py  Kit paths, corners, thresholds and cell views
# ==============================================================================

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import liberty

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent
LIMITS = ROOT / "signoff" / "sg13g2.limits.toml"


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


def thresholds_from(path: Path) -> Thresholds:
    path = Path(path)
    top = liberty.read(path)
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


def shipped_liberty(kit: Kit, corner: Corner) -> Path:
    """The shipped Liberty of the corner's process family at its supply."""
    family = kit.settings["liberty_family"].get(corner.process)
    if family is None:
        raise KitError(f"no shipped Liberty family for process {corner.process!r}")
    folder = kit.path("liberty_dir")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    matches = sorted(folder.glob(f"sg13g2_stdcell_{family}_{volts}V_*.lib"))
    if len(matches) != 1:
        raise KitError(f"{folder}: {len(matches)} shipped Liberty files for {family} at "
                       f"{corner.vdd} V, expected one")
    return matches[0]


@lru_cache(maxsize=None)
def _cached_thresholds(path: str, stamp: float) -> Thresholds:
    return thresholds_from(Path(path))


def thresholds(kit: Kit, corner: Corner) -> Thresholds:
    path = shipped_liberty(kit, corner)
    return _cached_thresholds(str(path), path.stat().st_mtime)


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
