# ==============================================================================
# characterise.py  Arcs, grids and table measurement of kit cells
# ==============================================================================

from __future__ import annotations

import contextlib
import dataclasses
import functools
import hashlib
import inspect
import itertools
import math
import re
import resource
import string
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import jobs, kit as kitmod, ngspice, waveform
from .kit import Corner, Kit, Thresholds
from .sta import evaluate, logic_tokens

PACKAGE = Path(__file__).resolve().parent
SETTINGS = PACKAGE / "cells.toml"
LIBRARIES = PACKAGE.parent / "lib"
DECKS = PACKAGE / "decks"

SUPPLIES = ("VDD", "VSS")


class CharacterisationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cells and arcs
# ------------------------------------------------------------------------------

State = tuple[tuple[str, int], ...]


@dataclass(frozen=True)
class CellSpec:
    name: str
    output: str
    function: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    states: tuple[tuple[str, tuple[State, ...]], ...] | None = None   # listed, by pin


@dataclass(frozen=True)
class ArcSpec:
    pin: str
    state: tuple[tuple[str, int], ...]
    sense: str

    def output_edge(self, input_edge: str) -> str:
        if self.sense == "positive_unate":
            return input_edge
        if self.sense != "negative_unate":
            raise CharacterisationError(f"arc {self.label} of sense {self.sense} has no "
                                        f"single output edge")
        return "fall" if input_edge == "rise" else "rise"

    def input_edge(self, output_edge: str) -> str:
        return self.output_edge(output_edge)

    @property
    def when(self) -> str:
        return "&".join(name if level else f"!{name}" for name, level in self.state)

    @property
    def sdf_cond(self) -> str:
        return "(" + " && ".join(f"{name} == 1'b{level}" for name, level in self.state) + ")"

    @property
    def label(self) -> str:
        state = "".join(f"_{name}{level}" for name, level in self.state)
        return f"{self.pin}{state}"


def load_settings(settings: Path = SETTINGS) -> dict:
    return tomllib.loads(Path(settings).read_text())


def load_cells(kit: Kit, names: list[str] | None = None,
               settings: Path = SETTINGS) -> dict[str, CellSpec]:
    table = load_settings(settings)["cell"]
    names = names or list(table)
    netlist = kit.path("cell_netlist")
    cells = {}
    for name in names:
        if name not in table:
            raise CharacterisationError(f"{settings}: no cell {name}")
        entry = table[name]
        ports = tuple(kitmod.subckt_ports(netlist, name))
        output = entry["output"]
        if output not in ports:
            raise CharacterisationError(f"{name}: output {output} is not a port of the netlist")
        inputs = tuple(p for p in ports if p != output and p not in SUPPLIES)
        cell = CellSpec(name, output, entry["function"], ports, inputs)
        for pin in logic_tokens(cell.function):
            if re.fullmatch(r"[A-Za-z_]\w*", pin) and pin not in inputs:
                raise CharacterisationError(f"{name}: function names {pin}, not an input port")
        if "states" not in entry:
            raise CharacterisationError(f"{settings}: cell {name} lists no side states")
        cell = CellSpec(name, output, entry["function"], ports, inputs,
                        read_states(cell, entry["states"]))
        arcs_of(cell)
        cells[name] = cell
    return cells


def read_states(cell: CellSpec, listed: dict) -> tuple[tuple[str, tuple[State, ...]], ...]:
    """Side states as listed, "PIN=LEVEL ..." for every other input or "none"."""
    if not isinstance(listed, dict):
        raise CharacterisationError(f"{cell.name}: side states are not a table by pin")
    result = []
    for pin, texts in listed.items():
        if pin not in cell.inputs:
            raise CharacterisationError(f"{cell.name}: side states name pin {pin}, "
                                        f"which the cell lacks")
        if not isinstance(texts, list) or not texts:
            raise CharacterisationError(f"{cell.name}: pin {pin} lists no side state")
        states = []
        for text in texts:
            if not isinstance(text, str):
                raise CharacterisationError(f"{cell.name}: side state {text!r} is not text")
            levels: dict[str, int] = {}
            for item in ([] if text.strip() == "none" else text.split()):
                match = re.fullmatch(r"([A-Za-z_]\w*)=([01])", item)
                if match is None:
                    raise CharacterisationError(f"{cell.name}: cannot read side state "
                                                f"{item!r} of pin {pin}")
                side, level = match.group(1), int(match.group(2))
                if side not in cell.inputs:
                    raise CharacterisationError(f"{cell.name}: side state of {pin} names pin "
                                                f"{side}, which the cell lacks")
                if side == pin or side in levels:
                    raise CharacterisationError(f"{cell.name}: side state {text!r} of {pin} "
                                                f"sets {side} twice or sets the pin itself")
                levels[side] = level
            missing = [p for p in cell.inputs if p != pin and p not in levels]
            if missing:
                raise CharacterisationError(f"{cell.name}: side state {text!r} of {pin} "
                                            f"leaves {', '.join(missing)} unset")
            states.append(tuple(sorted(levels.items())))
        result.append((pin, tuple(states)))
    return tuple(result)


def arcs_of(cell: CellSpec) -> list[ArcSpec]:
    """Every related pin at every side state under which it switches the output."""
    found = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low = evaluate(cell.function, {**state, pin: 0})
            high = evaluate(cell.function, {**state, pin: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                found.append(ArcSpec(pin, tuple(sorted(state.items())), sense))
    if not found:
        raise CharacterisationError(f"{cell.name}: no input switches the output")
    if cell.states is not None:
        listed = {(pin, state) for pin, states in cell.states for state in states}
        derived = {(arc.pin, arc.state) for arc in found}
        if listed != derived:
            extra = sorted(f"{pin} {dict(state)}" for pin, state in listed - derived)
            lacking = sorted(f"{pin} {dict(state)}" for pin, state in derived - listed)
            raise CharacterisationError(
                f"{cell.name}: listed side states differ from the function's; "
                f"listed but not switching: {extra or 'none'}; "
                f"switching but not listed: {lacking or 'none'}")
    return found


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def geometric(first: float, last: float, count: int) -> list[float]:
    if count < 2 or not 0 < first < last:
        raise CharacterisationError(f"grid from {first} to {last} in {count} points is not valid")
    return [float(v) for v in np.geomspace(first, last, count)]


def round_down(value: float, digits: int = 2) -> float:
    if value <= 0:
        raise CharacterisationError(f"cannot round {value} to a limit")
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale * (1 + 1e-12)) * scale


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# In decks of many cells side by side, the first Newton pass of the operating
# point can meet a singular matrix (sg13g2_xnor2_1 with A and B high leaves a
# node between two off transistors), so such decks start at gmin stepping.
MANY_CELLS = "noopiter"


@dataclass(frozen=True)
class Waveform:
    """Shape of an input edge as (time, share of the swing travelled) points,
    from 0 to 1. Times are scaled so that the slew thresholds lie slew x derate
    apart, so a Liberty slew means the same for every shape."""
    points: tuple[tuple[float, float], ...]

    def __post_init__(self):
        times = [t for t, _ in self.points]
        shares = [share for _, share in self.points]
        if (len(self.points) < 2 or shares[0] != 0.0 or shares[-1] != 1.0
                or any(b <= a for a, b in zip(times, times[1:]))
                or any(b <= a for a, b in zip(shares, shares[1:]))):
            raise CharacterisationError("an input waveform must rise from share 0 to 1 "
                                        "with time and share both increasing")

    def edge(self, thresholds: Thresholds, slew: float, edge: str) -> list[tuple[float, float]]:
        """(ns from the start of the edge, share of the swing travelled)."""
        times = np.array([t for t, _ in self.points])
        shares = np.array([share for _, share in self.points])
        lower, upper = thresholds.slew_levels(edge)
        first, last = (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)
        span = float(np.interp(last, shares, times) - np.interp(first, shares, times))
        scale = slew * thresholds.derate / span
        return [((t - times[0]) * scale, float(share)) for t, share in zip(times, shares)]


RAMP = Waveform(((0.0, 0.0), (1.0, 1.0)))


def read_waveform(settings: dict) -> Waveform:
    """The input edge of cells.toml, or a straight ramp where it names none."""
    entry = settings.get("waveform")
    if entry is None:
        return RAMP
    points = entry.get("points") if isinstance(entry, dict) else None
    if (not isinstance(points, list)
            or not all(isinstance(p, list) and len(p) == 2
                       and all(isinstance(v, (int, float)) and not isinstance(v, bool)
                               for v in p) for p in points)):
        raise CharacterisationError("waveform points must be [time, share] pairs of numbers")
    return Waveform(tuple((float(t), float(share)) for t, share in points))


@dataclass
class Setting:
    kit: Kit
    corner: Corner
    thresholds: Thresholds
    folder: Path
    workers: int | None = None
    start_ns: float = 0.05
    step_ps: float = 20.0
    options: str = "reltol=1e-5 trtol=1"
    store: jobs.Store | None = None
    slots: threading.Semaphore | None = None   # ngspice runs at once, over every cell
    waveform: Waveform = RAMP

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def slot(self):
        return self.slots if self.slots is not None else contextlib.nullcontext()

    def input_time(self, slew: float, edge: str) -> float:
        """ns from the start of an input edge to its end."""
        return self.waveform.edge(self.thresholds, slew, edge)[-1][0]

    def source(self, slew: float, edge: str) -> str:
        """PWL of an input edge that starts at start_ns."""
        low, high = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
        points = [f"0 {low:g}"] + [f"{self.start_ns + t:.9g}n {low + (high - low) * share:.9g}"
                                   for t, share in self.waveform.edge(self.thresholds, slew,
                                                                      edge)]
        return f"pwl({' '.join(points)})"


def _template(name: str) -> string.Template:
    return string.Template((DECKS / name).read_text())


def _port_nodes(cell: CellSpec, levels: dict[str, int], index: int,
                pin: str | None = None, sources: bool = False) -> list[str]:
    """Nodes of instance `index`: its own supply and output, `pin` on its input
    source, and every other input tied to the vdd or vss rail, or with sources
    set, on a node of its own for a source of its own."""
    nodes = []
    for port in cell.ports:
        if port == "VDD":
            nodes.append(f"vdd{index}")
        elif port == "VSS":
            nodes.append("vss")
        elif port == cell.output:
            nodes.append(f"out{index}")
        elif port == pin:
            nodes.append(f"in{index}")
        elif sources:
            nodes.append(f"in{index}_{port.lower()}")
        else:
            nodes.append("vdd" if levels[port] else "vss")
    return nodes


# the playback bench writes its cell instance the same way
port_nodes = _port_nodes


def arc_deck(setting: Setting, cell: CellSpec, arc: ArcSpec, edge: str, slew: float,
             loads: list[float], stop_ns: float, step_ps: float | None = None) -> str:
    """Deck of one arc, input edge and Liberty slew (ns) over loads (pF)."""
    vdd = setting.vdd
    high = vdd if edge == "rise" else 0.0
    lines, vectors = [], []
    for index, load in enumerate(loads):
        nodes = " ".join(_port_nodes(cell, dict(arc.state), index, arc.pin))
        # the dc value serves the operating point after the transient
        lines.append(f"vin{index} in{index} 0 dc {high} {setting.source(slew, edge)}")
        lines.append(f"vdd{index} vdd{index} 0 {vdd:g}")
        lines.append(f"xdut{index} {nodes} {cell.name}")
        lines.append(f"cload{index} out{index} 0 {load * 1e3:.9g}f")
        vectors += [f"v(in{index})", f"v(out{index})", f"vin{index}#branch",
                    f"vdd{index}#branch"]
    kit = setting.kit
    return _template("arc.sp").substitute(
        cell=cell.name, pin=arc.label, edge=edge, slew=f"{slew:.6g}",
        models=kit.path("models"), section=kit.section(setting.corner.process),
        netlist=kit.path("cell_netlist"), temp=f"{setting.corner.temp:g}",
        options=setting.options, vdd=f"{vdd:g}", instances="\n".join(lines),
        vectors=" ".join(vectors), raw="out.raw",
        statics=" ".join(f"vin{index}#branch" for index in range(len(loads))),
        step=f"{(step_ps or setting.step_ps):g}p", stop=f"{stop_ns:.9g}n")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclass
class Point:
    delay: float        # ns, input to output threshold
    transition: float   # ns, Liberty transition of the output
    capacitance: float  # pF, input charge less static current, over swing
    settle: float       # ns, output slew-threshold time as measured
    energy: float       # pJ, drawn from the instance's supply over the window
    window: tuple[float, float, float]   # ns: input ramp start, output threshold, run end


def run_ends(raw: ngspice.Raw, stop_ns: float) -> None:
    """Fail unless the run reached its stop time."""
    end = float(raw.time[-1])
    if abs(end - stop_ns * 1e-9) > 1e-3 * stop_ns * 1e-9:
        raise waveform.WaveformError(f"{raw.path}: run ends at {end:.6g} s, "
                                     f"not at {stop_ns:.6g} ns")


def measure(raw: ngspice.Raw, setting: Setting, arc: ArcSpec, edge: str,
            count: int, stop_ns: float, statics: dict[int, float]) -> list[Point]:
    """Points of one run; statics holds each input source's current (A) at the
    operating point of the state after the edge."""
    thresholds = setting.thresholds
    vdd = setting.vdd
    out_edge = arc.output_edge(edge)
    time = raw.time
    run_ends(raw, stop_ns)
    start = setting.start_ns * 1e-9
    lower, upper = thresholds.slew_levels(out_edge)
    points = []
    for index in range(count):
        vin = raw[f"v(in{index})"]
        vout = raw[f"v(out{index})"]
        current = _branch(raw, f"vin{index}")
        t_in = waveform.crossing(time, vin, thresholds.input(edge) * vdd, edge,
                                 name=f"in{index}")
        t_out = waveform.crossing(time, vout, thresholds.output(out_edge) * vdd, out_edge,
                                  after=start, name=f"out{index}")
        measured, first, last = waveform.slew(time, vout, lower * vdd, upper * vdd, out_edge,
                                              after=start, name=f"out{index}")
        waveform.settled(vout, vdd if out_edge == "rise" else 0.0, vdd, 0.01,
                         name=f"{raw.path} out{index}")
        # gate current of the static states is no part of the pin capacitance
        if index not in statics:
            raise waveform.WaveformError(f"{raw.path}: no static current of vin{index}")
        delivered = -waveform.dynamic_charge(time, current, t_in,
                                             (float(current[0]), statics[index]),
                                             name=f"vin{index}")
        swing = vdd if edge == "rise" else -vdd
        capacitance = delivered / swing
        if capacitance <= 0:
            raise waveform.WaveformError(f"{raw.path}: input charge of in{index} has the "
                                         f"wrong sign ({delivered:.6g} C)")
        end = float(time[-1])
        energy = waveform.supply_energy(time, _branch(raw, f"vdd{index}"), vdd, start, end,
                                        (first, last), name=f"vdd{index}")
        points.append(Point((t_out - t_in) * 1e9, thresholds.liberty_slew(measured) * 1e9,
                            capacitance * 1e12, measured * 1e9, energy * 1e12,
                            (start * 1e9, t_out * 1e9, end * 1e9)))
    return points


_STATIC = re.compile(r"^\s*vin(\d+)#branch\s*=\s*(\S+)\s*$", re.M)


def read_statics(text: str, count: int) -> dict[int, float]:
    """Input source currents (A) printed at the operating point after the run."""
    found: dict[int, float] = {}
    for index, value in _STATIC.findall(text):
        try:
            current = float(value)
        except ValueError:
            raise waveform.WaveformError(f"static current of vin{index} is {value!r}, "
                                         f"not a number") from None
        if not math.isfinite(current):
            raise waveform.WaveformError(f"static current of vin{index} is {current!r}")
        found[int(index)] = current
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise waveform.WaveformError(f"no static current printed for "
                                     f"{', '.join(f'vin{index}' for index in missing)}")
    return found


def internal_energy(point: Point, load: float, vdd: float, out_edge: str,
                    before: float, after: float) -> float:
    """Internal energy (pJ) of one output edge into load (pF).

    Supply energy over the window less the supply's static power in the state
    before the output threshold and in the state after it (pW), and on a rising
    output less the load's C x VDD^2.
    """
    begin, middle, end = point.window
    if not begin <= middle <= end:
        raise CharacterisationError(f"window {point.window} ns does not hold its threshold")
    if before < 0 or after < 0:
        raise CharacterisationError(f"leakage {before:.6g} or {after:.6g} pW is negative")
    leakage = (before * (middle - begin) + after * (end - middle)) * 1e-9
    stored = load * vdd * vdd if out_edge == "rise" else 0.0
    return point.energy - leakage - stored


def _branch(raw: ngspice.Raw, source: str) -> np.ndarray:
    for name in (f"i({source})", f"{source}#branch"):
        try:
            return raw[name]
        except ngspice.RawError:
            continue
    return raw[f"i({source})"]


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Leakage:
    """Static power (pW) of one input state, by the source that delivers it."""
    supply: float
    inputs: tuple[tuple[str, float], ...]   # pin, pW; a pin held low delivers none

    @property
    def total(self) -> float:
        return self.supply + sum(value for _, value in self.inputs)


def input_states(cell: CellSpec) -> list[State]:
    return [tuple(zip(cell.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def full_state(cell: CellSpec, arc: ArcSpec, level: int) -> State:
    """The input state of an arc with its pin at level, in the cell's input order."""
    levels = dict(arc.state, **{arc.pin: level})
    return tuple((pin, levels[pin]) for pin in cell.inputs)


def when_of(state: State) -> str:
    return "&".join(name if level else f"!{name}" for name, level in state)


def input_source(index: int, pin: str) -> str:
    return f"vin{index}_{pin.lower()}"


def leakage_deck(setting: Setting, cell: CellSpec, states: list[State]) -> str:
    """One instance a state, each with its own supply and a source on every input."""
    lines, vectors = [], []
    for index, state in enumerate(states):
        for pin, level in state:
            name = input_source(index, pin)
            lines.append(f"{name} in{index}_{pin.lower()} 0 {setting.vdd * level:g}")
            vectors.append(f"{name}#branch")
        nodes = " ".join(_port_nodes(cell, dict(state), index, sources=True))
        lines.append(f"vdd{index} vdd{index} 0 {setting.vdd:g}")
        lines.append(f"xdut{index} {nodes} {cell.name}")
        vectors.append(f"vdd{index}#branch")
    kit = setting.kit
    return _template("leakage.sp").substitute(
        cell=cell.name, models=kit.path("models"), section=kit.section(setting.corner.process),
        netlist=kit.path("cell_netlist"), temp=f"{setting.corner.temp:g}",
        options=setting.options, vdd=f"{setting.vdd:g}", instances="\n".join(lines),
        vectors=" ".join(vectors))


_PRINTED = re.compile(r"^\s*(v\w+#branch)\s*=\s*(\S+)\s*$", re.M)


def read_leakage(text: str, states: list[State], vdd: float,
                 source: str) -> dict[State, Leakage]:
    """Static power (pW) of each state from the printed source currents.

    A source that delivers power has a negative branch current. The supply must
    deliver power, and so must the state as a whole.
    """
    printed: dict[str, float] = {}
    for name, value in _PRINTED.findall(text):
        try:
            printed[name.lower()] = float(value)
        except ValueError:
            raise CharacterisationError(f"{source}: {name} = {value!r} is not a number") \
                from None

    def current(name: str, state: State) -> float:
        if name not in printed:
            raise CharacterisationError(f"{source}: no current printed for {name}")
        found = printed[name]
        if not math.isfinite(found):
            raise CharacterisationError(f"{source}: {name} of {when_of(state)} is "
                                        f"{found!r}, not a current")
        return found

    result = {}
    for index, state in enumerate(states):
        supply = current(f"vdd{index}#branch", state)
        if supply >= 0:
            raise CharacterisationError(f"{source}: supply vdd{index} of {when_of(state)} "
                                        f"delivers no power ({supply:.6g} A)")
        inputs = []
        for pin, level in state:
            delivered = current(f"{input_source(index, pin)}#branch", state)
            if level:
                inputs.append((pin, -delivered * vdd * 1e12))
        found = Leakage(-supply * vdd * 1e12, tuple(inputs))
        if not found.total > 0:
            raise CharacterisationError(f"{source}: {when_of(state)} takes "
                                        f"{found.total:.6g} pW from all its sources")
        result[state] = found
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A finished run's measured figures are recorded under the key of everything
# that made them, and a run whose record exists is not made again (jobs.Store).

def code_digest(sections: tuple[tuple[str, str], ...], functions: tuple = ()) -> str:
    """Digest of the measuring code as this process loaded it: the ruled
    sections (file, title), the functions, waveform.py, ngspice.py and the
    Thresholds class."""
    files = {str(path) for path, _ in sections}
    files |= {inspect.getsourcefile(function) for function in functions}
    files |= {waveform.__file__, ngspice.__file__, kitmod.__file__}
    stamps = tuple(sorted(f"{path} {Path(path).stat().st_mtime_ns}" for path in files))
    return _code_digest(tuple((str(path), title) for path, title in sections), functions,
                        stamps)


@functools.lru_cache(maxsize=16)
def _code_digest(sections: tuple[tuple[str, str], ...], functions: tuple,
                 stamps: tuple[str, ...]) -> str:
    # stamps are the cache key only: a moved change time reads the code again
    code = [jobs.section_text(Path(path), title) for path, title in sections]
    code += [inspect.getsource(function) for function in functions]
    code += [Path(module.__file__).read_text() for module in (waveform, ngspice)]
    code.append(inspect.getsource(kitmod.Thresholds))
    return hashlib.sha256("\n".join(code).encode()).hexdigest()


def run_record_key(setting: Setting, deck: str, code: str, context: tuple) -> str:
    """Key of one run from its deck, every file it and .spiceinit read, the
    digest of the code that measures it, its context and the ngspice build."""
    kit = setting.kit
    environment = {"PDK_ROOT": str(kit.root.parent), "PDK": kit.name}
    files = jobs.included_files(deck, kit.path("models").parent)
    files += jobs.spiceinit_files(kit.path("spiceinit"), environment)
    thresholds = dataclasses.astuple(setting.thresholds)[:-1]
    return jobs.run_key({
        "deck": deck,
        "files": jobs.files_part(files),
        "code": code,
        "context": repr((thresholds, setting.start_ns, setting.vdd) + context),
        "ngspice": jobs.ngspice_version(),
    })


def record_key(setting: Setting, deck: str, context: tuple) -> str:
    return run_record_key(setting, deck, code_digest(((__file__, "Measurement"),
                                                      (__file__, "Leakage"))), context)


def _points(figures, count: int, where: Path) -> list[Point]:
    names = [f.name for f in dataclasses.fields(Point)]
    if not isinstance(figures, list) or len(figures) != count:
        raise jobs.JobError(f"{where}: record holds no list of {count} points")
    points = []
    for entry in figures:
        if not isinstance(entry, dict) or sorted(entry) != sorted(names):
            raise jobs.JobError(f"{where}: a point of the record lacks or adds a figure")
        window = entry["window"]
        if not isinstance(window, list) or len(window) != 3:
            raise jobs.JobError(f"{where}: a point's window is not three times")
        values = {name: entry[name] for name in names if name != "window"}
        if not all(isinstance(value, (int, float)) for value in values.values()):
            raise jobs.JobError(f"{where}: a figure of the record is not a number")
        points.append(Point(**values, window=tuple(float(t) for t in window)))
    return points


def simulate(setting: Setting, cell: CellSpec, arc: ArcSpec, edge: str, slew: float,
             loads: list[float], stop_ns: float, label: str,
             step_ps: float | None = None) -> list[Point]:
    folder = setting.folder / cell.name / label
    deck = arc_deck(setting, cell, arc, edge, slew, loads, stop_ns, step_ps)
    store = setting.store
    if store is not None:
        key = record_key(setting, deck, ("arc", arc, edge, len(loads), stop_ns))
        figures = store.read(key)
        if figures is not None:
            return _points(figures, len(loads), store.path(key))
    with setting.slot():
        result = ngspice.run(setting.kit, deck, folder)
    raw = ngspice.read_raw(result.raw)
    try:
        statics = read_statics(result.log.read_text(errors="replace"), len(loads))
        points = measure(raw, setting, arc, edge, len(loads), stop_ns, statics)
    except waveform.WaveformError as error:
        raise CharacterisationError(f"{result.log}: {error}") from None
    ngspice.clean(result)
    if store is not None:
        store.write(key, [dataclasses.asdict(point) for point in points],
                    f"{cell.name}/{label}")
    return points


def _leaks(figures, states: list[State], where: Path) -> dict[State, Leakage]:
    if not isinstance(figures, list) or len(figures) != len(states):
        raise jobs.JobError(f"{where}: record holds no list of {len(states)} states")
    result = {}
    for state, entry in zip(states, figures):
        try:
            when, supply, inputs = entry
            inputs = tuple((str(pin), float(value)) for pin, value in inputs)
        except (TypeError, ValueError):
            raise jobs.JobError(f"{where}: a state of the record is garbled") from None
        if when != when_of(state) or not isinstance(supply, (int, float)):
            raise jobs.JobError(f"{where}: state {when!r} of the record is not "
                                f"{when_of(state)!r} with a supply figure")
        result[state] = Leakage(float(supply), inputs)
    return result


def leakage(setting: Setting, cell: CellSpec) -> dict[State, Leakage]:
    """Static power of every input state from one operating-point run."""
    states = input_states(cell)
    deck = leakage_deck(setting, cell, states)
    store = setting.store
    if store is not None:
        key = record_key(setting, deck, ("leakage", len(states)))
        figures = store.read(key)
        if figures is not None:
            return _leaks(figures, states, store.path(key))
    with setting.slot():
        result = ngspice.run(setting.kit, deck, setting.folder / cell.name / "leakage",
                             raw_name=None)
    found = read_leakage(result.log.read_text(errors="replace"), states, setting.vdd,
                         str(result.log))
    if store is not None:
        store.write(key, [[when_of(state), value.supply, [list(item) for item in value.inputs]]
                          for state, value in found.items()], f"{cell.name}/leakage")
    return found


# ------------------------------------------------------------------------------
# Output load limit
# ------------------------------------------------------------------------------

@dataclass
class Limit:
    load: float          # pF where the output transition reaches the target
    delay: float         # ns at that load
    settle: float        # ns, measured slew-threshold time at that load
    runs: int = 1        # ngspice runs that found it


def load_limit(setting: Setting, cell: CellSpec, arc: ArcSpec, out_edge: str,
               slew: float, target: float, probes: tuple[float, float] = (0.02, 0.1),
               tolerance: float = 0.005, tries: int = 8) -> Limit:
    """Load at which the output transition at input slew `slew` equals `target`.

    The transition grows almost linearly with load, so the secant method on
    (load, transition) pairs converges in a few runs.
    """
    edge = arc.input_edge(out_edge)
    base = setting.start_ns + setting.input_time(slew, edge)
    stop = base + 20.0
    points = simulate(setting, cell, arc, edge, slew, list(probes), stop,
                      f"limit_{arc.label}_{out_edge}_0")
    history = list(zip(probes, points))
    for attempt in range(1, tries + 1):
        (c1, p1), (c2, p2) = history[-2], history[-1]
        if p2.transition == p1.transition:
            raise CharacterisationError(f"{cell.name} {arc.label}: transition does not "
                                        f"change with load near {c2} pF")
        guess = c2 + (target - p2.transition) * (c2 - c1) / (p2.transition - p1.transition)
        if guess <= 0:
            raise CharacterisationError(f"{cell.name} {arc.label}: no positive load gives "
                                        f"a {target} ns transition")
        full = p2.settle / (setting.thresholds.slew_levels(out_edge)[1]
                            - setting.thresholds.slew_levels(out_edge)[0])
        scale = max(guess / c2, 1.0)
        stop = base + max(p2.delay, 0.0) * scale + 6 * full * scale + 1.0
        point = simulate(setting, cell, arc, edge, slew, [guess], stop,
                         f"limit_{arc.label}_{out_edge}_{attempt}")[0]
        history.append((guess, point))
        if abs(point.transition - target) <= tolerance * target:
            return Limit(guess, point.delay, point.settle, attempt + 1)
    raise CharacterisationError(f"{cell.name} {arc.label}: load limit not found in "
                                f"{tries} runs")


def capacitance_limit(limits: list[Limit]) -> float:
    """max_capacitance: the least load limit of every arc and edge, two digits down."""
    if not limits:
        raise CharacterisationError("no load limit to choose from")
    return round_down(min(limit.load for limit in limits))


def settle_time(limits: list[Limit]) -> float:
    """Time after the input ramp that the slowest output needs to come to rest."""
    if not limits:
        raise CharacterisationError("no load limit to take a settling time from")
    return max(max(limit.delay, 0.0) + 6 * limit.settle for limit in limits)


# ------------------------------------------------------------------------------
# Cell tables
# ------------------------------------------------------------------------------

@dataclass
class ArcTables:
    arc: ArcSpec
    delay: dict[str, np.ndarray] = field(default_factory=dict)        # by output edge
    transition: dict[str, np.ndarray] = field(default_factory=dict)   # by output edge
    capacitance: dict[str, np.ndarray] = field(default_factory=dict)  # by input edge
    power: dict[str, np.ndarray] = field(default_factory=dict)        # by output edge, pJ


@dataclass
class CellTables:
    cell: CellSpec
    slews: list[float]
    loads: list[float]
    max_capacitance: float
    max_transition: float
    arcs: list[ArcTables]
    runs: int
    worst_between: float = 0.0     # share of the between-point bound
    leakage: dict[State, Leakage] = field(default_factory=dict)   # by input state


def midpoints(values: list[float]) -> list[float]:
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def bilinear(slews: list[float], loads: list[float], table, slew: float,
             load: float) -> float:
    """Table value at (slew, load) by bilinear interpolation, as OpenSTA reads it."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (slews.size, loads.size) or slews.size < 2 or loads.size < 2:
        raise CharacterisationError(f"table of shape {table.shape} does not fit "
                                    f"{slews.size} slews and {loads.size} loads")
    if not (np.all(np.diff(slews) > 0) and np.all(np.diff(loads) > 0)):
        raise CharacterisationError("table indices are not increasing")
    i = min(max(int(np.searchsorted(slews, slew, side="right")) - 1, 0), slews.size - 2)
    j = min(max(int(np.searchsorted(loads, load, side="right")) - 1, 0), loads.size - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    w = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * ((1 - w) * table[i, j] + w * table[i, j + 1])
                 + u * ((1 - w) * table[i + 1, j] + w * table[i + 1, j + 1]))


def between_error(measured: float, interpolated: float, percent: float,
                  floor_ns: float) -> float:
    """Interpolation error as a share of the bound; above 1 is out."""
    return abs(measured - interpolated) / max(abs(measured) * percent / 100, floor_ns)


@dataclass
class Refinement:
    percent: float
    floor_ns: float
    rounds: int


def characterise_cell(setting: Setting, cell: CellSpec, grid: dict) -> CellTables:
    arcs = arcs_of(cell)
    slew_max = float(grid["slew_max"])
    leaks = leakage(setting, cell)
    refine = Refinement(float(grid["between_pct"]), float(grid["between_ps"]) / 1e3,
                        int(grid["rounds"]))

    # load limit of every arc and output edge
    limit_tasks = [
        (lambda arc=arc, out_edge=out_edge: load_limit(setting, cell, arc, out_edge,
                                                       slew_max, slew_max))
        for arc in arcs for out_edge in ("rise", "fall")]
    jobs.plan(len(limit_tasks))
    limits = jobs.run_all(limit_tasks, setting.workers)
    for outcome in limits:
        if isinstance(outcome, Exception):
            raise outcome
    max_capacitance = capacitance_limit(limits)
    loads = geometric(float(grid["load_min"]), max_capacitance, int(grid["loads"]))
    settle = settle_time(limits)
    runs = sum(limit.runs for limit in limits) + 1

    # one run per arc, input edge and slew, over the loads it still lacks
    rows: dict[tuple[ArcSpec, str, float], dict[float, Point]] = {}

    def ensure(slews: list[float], loads: list[float]):
        nonlocal runs
        plan = []
        for arc in arcs:
            for edge in ("rise", "fall"):
                for slew in slews:
                    row = rows.setdefault((arc, edge, slew), {})
                    missing = [load for load in loads if load not in row]
                    if not missing:
                        continue
                    stop = setting.start_ns + setting.input_time(slew, edge) + settle + 0.5
                    label = f"{arc.label}_{edge}_{slew * 1e3:.5g}ps_{len(row)}"
                    plan.append(((arc, edge, slew), missing, lambda arc=arc, edge=edge,
                                 slew=slew, stop=stop, label=label, missing=missing:
                                 simulate(setting, cell, arc, edge, slew, missing, stop, label)))
        jobs.plan(len(plan))
        outcomes = jobs.run_all([task for *_, task in plan], setting.workers)
        runs += len(plan)
        for (key, missing, _), outcome in zip(plan, outcomes):
            if isinstance(outcome, Exception):
                raise outcome
            rows[key].update(zip(missing, outcome))

    def value(arc, edge, slew, load, k):
        point = rows[arc, edge, slew][load]
        return point.delay if k == 0 else point.transition

    def interpolate(arc, edge, slews, loads, slew, load, k):
        table = [[value(arc, edge, a, b, k) for b in loads] for a in slews]
        return bilinear(slews, loads, table, slew, load)

    # grid gains slews and loads wherever a midpoint misses the between-point bound
    slews = geometric(float(grid["slew_min"]), slew_max, int(grid["slews"]))
    for attempt in range(refine.rounds + 1):
        load_middles = midpoints(loads)
        slew_middles = midpoints(slews)
        ensure(slews + slew_middles, sorted(loads + load_middles))
        worst = 0.0
        split_loads, split_slews = set(), set()
        for arc in arcs:
            for edge in ("rise", "fall"):
                for k in range(2):
                    for slew in slews:
                        for j, load in enumerate(load_middles):
                            error = between_error(value(arc, edge, slew, load, k),
                                                  interpolate(arc, edge, slews, loads,
                                                              slew, load, k),
                                                  refine.percent, refine.floor_ns)
                            worst = max(worst, error)
                            if error > 1:
                                split_loads.add(j)
                    for i, slew in enumerate(slew_middles):
                        for load in sorted(loads + load_middles):
                            error = between_error(value(arc, edge, slew, load, k),
                                                  interpolate(arc, edge, slews, loads,
                                                              slew, load, k),
                                                  refine.percent, refine.floor_ns)
                            worst = max(worst, error)
                            if error > 1:
                                split_slews.add(i)
        if not split_loads and not split_slews:
            break
        if attempt == refine.rounds:
            raise CharacterisationError(
                f"{cell.name}: the grid still misses the between-point bound after "
                f"{refine.rounds} rounds ({len(split_slews)} slew and {len(split_loads)} "
                f"load intervals, worst {worst:.2f} times the bound)")
        loads = sorted(loads + [load_middles[j] for j in split_loads])
        slews = sorted(slews + [slew_middles[i] for i in split_slews])

    tables = {arc: ArcTables(arc) for arc in arcs}
    shape = (len(slews), len(loads))
    for arc in arcs:
        entry = tables[arc]
        for edge in ("rise", "fall"):
            out_edge = arc.output_edge(edge)
            delay = np.zeros(shape)
            transition = np.zeros(shape)
            capacitance = np.zeros(shape)
            power = np.zeros(shape)
            start = 0 if edge == "rise" else 1
            # the supply energy is the supply's alone, so only its static power goes
            before = leaks[full_state(cell, arc, start)].supply
            after = leaks[full_state(cell, arc, 1 - start)].supply
            for i, slew in enumerate(slews):
                chosen = [rows[arc, edge, slew][load] for load in loads]
                delay[i] = [p.delay for p in chosen]
                transition[i] = [p.transition for p in chosen]
                capacitance[i] = [p.capacitance for p in chosen]
                power[i] = [internal_energy(p, load, setting.vdd, out_edge, before, after)
                            for p, load in zip(chosen, loads)]
            entry.delay[out_edge] = delay
            entry.transition[out_edge] = transition
            entry.capacitance[edge] = capacitance
            entry.power[out_edge] = power
    return CellTables(cell, slews, loads, max_capacitance, slew_max,
                      [tables[arc] for arc in arcs], runs, worst, leaks)


def slowest(tables: list[ArcTables], pin: str) -> ArcTables:
    """Arc of a pin that carries, at each point, the slowest of its side states."""
    chosen = [t for t in tables if t.arc.pin == pin]
    if not chosen:
        raise CharacterisationError(f"no arc from pin {pin}")
    if len(chosen) == 1:
        return chosen[0]
    senses = {t.arc.sense for t in chosen}
    merged = ArcTables(ArcSpec(pin, (), senses.pop() if len(senses) == 1 else "non_unate"))
    for out_edge in ("rise", "fall"):
        delays = np.stack([t.delay[out_edge] for t in chosen])
        pick = np.argmax(delays, axis=0)
        merged.delay[out_edge] = np.take_along_axis(delays, pick[None], 0)[0]
        transitions = np.stack([t.transition[out_edge] for t in chosen])
        merged.transition[out_edge] = np.take_along_axis(transitions, pick[None], 0)[0]
    return merged


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def library_name(corner: str) -> str:
    return f"tresk_sg13g2_{corner}"


def _child_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_names(name: str, kit: Kit, limits: Path = kitmod.LIMITS) -> list[str]:
    """The corners that a --corner argument names: one of the table, or all."""
    table = kitmod.corners(limits, kit_name=kit.name)
    if name == "all":
        return list(table)
    if name not in table:
        raise kitmod.KitError(f"no corner {name!r}; the corners are {', '.join(table)} or all")
    return [name]


SPREAD_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def spread(libraries: list[Path], cell: str, pin: str, slew: float,
           load: float) -> list[tuple[Path, list[float]]]:
    """Each library's delay and transition tables of one arc at (slew ns, load pF)."""
    return [(Path(path), [library_value(path, cell, pin, kind, slew, load)
                          for kind in SPREAD_KINDS]) for path in libraries]


def library_value(path: Path, cell: str, related: str, kind: str, slew: float,
                  load: float) -> float:
    """A table of a written library at (slew ns, load pF), read as OpenSTA reads
    it; the arc is the one without a `when`, and the point must lie in range."""
    from . import liberty

    top = liberty.read(path)
    cells = top.find("cell", cell)
    if len(cells) != 1:
        raise CharacterisationError(f"{path}: {len(cells)} cells named {cell}")
    tables = [table for pin in cells[0].find("pin") for timing in pin.find("timing")
              if timing.attribute("related_pin") == related
              and timing.attribute("when") is None for table in timing.find(kind)]
    if len(tables) != 1:
        raise CharacterisationError(f"{path}: {cell} has {len(tables)} {kind} tables "
                                    f"from {related} without a when")
    where = f"{path}: {cell} {related} {kind}"
    slews = liberty.numbers(tables[0].attribute("index_1"), where)
    loads = liberty.numbers(tables[0].attribute("index_2"), where)
    values = liberty.numbers(tables[0].attribute("values"), where)
    if len(values) != len(slews) * len(loads):
        raise CharacterisationError(f"{where}: {len(values)} values for "
                                    f"{len(slews)} x {len(loads)} indices")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CharacterisationError(f"{where}: ({slew} ns, {load} pF) lies outside the table")
    rows = np.reshape(values, (len(slews), len(loads)))
    return bilinear(slews, loads, rows, slew, load)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _spread_arguments(parser) -> None:
    parser.add_argument("libraries", type=Path, nargs="+")
    parser.add_argument("--cell", default="sg13g2_inv_4")
    parser.add_argument("--pin", default="A")
    parser.add_argument("--slew", type=float, default=0.1, help="ns")
    parser.add_argument("--load", type=float, default=0.01, help="pF")


def _spread(args) -> int:
    print(f"{args.cell} from {args.pin} at {args.slew:g} ns and {args.load * 1e3:g} fF, "
          f"interpolated in each library (ps)")
    print(f"{'library':<34} " + " ".join(f"{kind:>15}" for kind in SPREAD_KINDS))
    for path, values in spread(args.libraries, args.cell, args.pin, args.slew, args.load):
        print(f"{path.stem:<34} " + " ".join(f"{value * 1e3:>15.2f}" for value in values))
    return 0


SPREAD = jobs.Command("one arc's delay and slew in each library", _spread_arguments, _spread)
