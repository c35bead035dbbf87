# ==============================================================================
# ladder.py  RC ladder decks and the segment-count rule
# ==============================================================================

from __future__ import annotations

import string
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice, reduce, waveform
from .extract import Tree
from .kit import ROOT, Kit

PACKAGE = Path(__file__).resolve().parent
TEMPLATE = PACKAGE / "decks" / "ladder.sp"
SETTINGS = ROOT / "tests" / "cases" / "ladder.toml"
RECORD = ROOT / "tests" / "cases" / "sections.toml"


class LadderError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

@dataclass
class Rule:
    source: float         # ohm
    start: int
    change_pct: float
    doublings: int
    training: list[str]


@dataclass
class Sources:
    resistances: list[float]   # ohm
    slews: list[float]         # ns, Liberty transition of the input ramp


def _settings(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise LadderError(f"{path}: ladder settings missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LadderError(f"{path}: {error}") from None


def load_rule(path: Path = SETTINGS) -> Rule:
    table = _settings(path).get("sections")
    if not isinstance(table, dict):
        raise LadderError(f"{path}: no [sections] table")
    try:
        rule = Rule(float(table["source_ohm"]), int(table["start"]), float(table["change_pct"]),
                    int(table["doublings"]), [str(name) for name in table["training"]])
    except (KeyError, TypeError, ValueError) as error:
        raise LadderError(f"{path}: [sections] is incomplete or garbled ({error})") from None
    if rule.source <= 0 or rule.start < 1 or rule.change_pct <= 0 or rule.doublings < 1:
        raise LadderError(f"{path}: [sections] needs a positive source, start, change and "
                          f"doubling count")
    if not rule.training:
        raise LadderError(f"{path}: [sections] names no training case")
    return rule


def load_sources(path: Path = SETTINGS) -> Sources:
    table = _settings(path).get("sources")
    if not isinstance(table, dict):
        raise LadderError(f"{path}: no [sources] table")
    try:
        sources = Sources([float(value) for value in table["resistance_ohm"]],
                          [float(value) for value in table["slew_ns"]])
    except (KeyError, TypeError, ValueError) as error:
        raise LadderError(f"{path}: [sources] is incomplete or garbled ({error})") from None
    if not sources.resistances or not sources.slews:
        raise LadderError(f"{path}: [sources] needs a resistance and a slew")
    if any(value <= 0 for value in sources.resistances + sources.slews):
        raise LadderError(f"{path}: source resistances and slews must be positive")
    return sources


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def node_names(tree: Tree) -> list[str]:
    names = ["drv"] + [f"n{node}" for node in range(1, tree.size)]
    for sink, node in tree.sinks.items():
        names[node] = sink
    return names


def subcircuit(tree: Tree, name: str) -> str:
    """The tree as a subcircuit with ports drv and each sink, R in ohm, C in fF."""
    try:
        reduce.check_tree(tree)
    except reduce.ReductionError as error:
        raise LadderError(f"ladder {name}: {error}") from None
    for sink in tree.sinks:
        reduce.sink_node(tree, sink)
    names = node_names(tree)
    lines = [f".subckt {name} drv {' '.join(tree.sinks)}"]
    for node in range(1, tree.size):
        lines.append(f"r{node} {names[tree.parent[node]]} {names[node]} "
                     f"{tree.resistance[node]:.9g}")
    for node in range(tree.size):
        lines.append(f"c{node} {names[node]} 0 {tree.cap[node]:.9g}f")
    lines.append(".ends")
    return "\n".join(lines)


def pi_subcircuit(pi: reduce.Pi, name: str) -> str:
    for label, value in (("near capacitance", pi.near), ("resistance", pi.resistance),
                         ("far capacitance", pi.far)):
        if not value > 0:
            raise LadderError(f"pi model {name}: {label} {value!r} is not positive")
    return "\n".join([f".subckt {name} near far",
                      f"rpi near far {pi.resistance:.9g}",
                      f"cnear near 0 {pi.near / reduce.FEMTO:.9g}f",
                      f"cfar far 0 {pi.far / reduce.FEMTO:.9g}f",
                      ".ends"])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass
class Drive:
    """A ramp from 0 to vdd, starting at start and lasting duration (s), through
    a resistance (ohm)."""
    resistance: float
    start: float
    duration: float


@dataclass
class Deck:
    text: str
    vectors: list[str]
    stop: float
    sinks: list[str] = field(default_factory=list)


def deck(tree: Tree, drive: Drive, vdd: float, step: float, stop: float, purpose: str,
         pi: reduce.Pi | None = None) -> Deck:
    """One drive on the ladder and, if given, the same drive on the pi model."""
    if not (drive.resistance > 0 and drive.duration > 0 and drive.start >= 0):
        raise LadderError(f"{tree.name}: a drive needs a positive resistance and duration")
    if not 0 < step < stop:
        raise LadderError(f"{tree.name}: step {step!r} and stop {stop!r} are not ordered")
    ladder_name = f"ladder_{tree.name}"
    parts = [subcircuit(tree, ladder_name)]
    source = (f"pwl(0 0 {drive.start:.9g} 0 {drive.start + drive.duration:.9g} {vdd:.9g})")
    sinks = [f"{sink}_l" for sink in tree.sinks]
    lines = [f"vin in 0 {source}",
             f"rsource in near {drive.resistance:.9g}",
             f"xladder near {' '.join(sinks)} {ladder_name}"]
    vectors = ["v(in)", "v(near)"] + [f"v({sink})" for sink in sinks]
    if pi is not None:
        pi_name = f"pi_{tree.name}"
        parts.append(pi_subcircuit(pi, pi_name))
        lines += [f"vpi inpi 0 {source}",
                  f"rpisource inpi nearpi {drive.resistance:.9g}",
                  f"xpi nearpi farpi {pi_name}"]
        vectors.append("v(nearpi)")
    text = string.Template(TEMPLATE.read_text()).substitute(
        case=tree.name, purpose=purpose, subcircuits="\n\n".join(parts),
        instances="\n".join(lines), vectors=" ".join(vectors), raw="out.raw",
        step=f"{step:.6g}", stop=f"{stop:.9g}")
    return Deck(text, vectors, stop, sinks)


def simulate(kit: Kit, built: Deck, folder: Path) -> dict[str, np.ndarray]:
    """Run a deck and return its time axis and vectors; the raw file is deleted."""
    try:
        result = ngspice.run(kit, built.text, folder)
        raw = ngspice.read_raw(result.raw)
        found = {"time": raw.time.copy()}
        for vector in built.vectors:
            found[vector] = raw[vector].copy()
    except (ngspice.SimulationError, ngspice.RawError) as error:
        raise LadderError(f"ladder run failed: {error}") from None
    end = found["time"][-1]
    if abs(end - built.stop) > 1e-6 * built.stop:
        raise LadderError(f"{folder}: run ends at {end:.6g} s, not at {built.stop:.6g} s")
    ngspice.clean(result)
    return found


# ------------------------------------------------------------------------------
# Segment-count rule
# ------------------------------------------------------------------------------

def far_sink(tree: Tree) -> str:
    """The sink of greatest Elmore delay from the driver."""
    result = reduce.moments(tree)
    return max(tree.sinks, key=lambda sink: (result.m1[tree.sinks[sink]], sink))


def step_delay(kit: Kit, tree: Tree, source: float, vdd: float, folder: Path) -> float:
    """Far-end 50% delay (s) of a step through the source resistance.

    The step is a ramp a thousandth of the far end's first moment long, and the
    delay is taken from its own 50% point.
    """
    sink = far_sink(tree)
    m1 = float(reduce.moments(tree, source).m1[tree.sinks[sink]])
    drive = Drive(source, 0.0, m1 * 1e-3)
    built = deck(tree, drive, vdd, m1 / 500, 6 * m1, f"step through {source:g} ohm")
    found = simulate(kit, built, folder)
    try:
        start = waveform.crossing(found["time"], found["v(in)"], vdd / 2, "rise", name="in")
        end = waveform.crossing(found["time"], found[f"v({sink}_l)"], vdd / 2, "rise",
                                name=sink)
    except waveform.WaveformError as error:
        raise LadderError(f"{folder}: {error}") from None
    return end - start


@dataclass
class Convergence:
    case: str
    chosen: int
    delays: list[tuple[int, float]]    # sections, far-end delay (s)

    def change(self, index: int) -> float:
        """Change (%) of the delay from entry index - 1 to index."""
        return 100 * abs(self.delays[index][1] / self.delays[index - 1][1] - 1)


def converge(case: str, extract_at, delay_of, rule: Rule) -> Convergence:
    """Double the section count from the rule's start until the far-end delay
    changes by less than the rule's limit; the count before the last doubling
    is chosen."""
    sections = rule.start
    delays = [(sections, delay_of(extract_at(sections), sections))]
    for _ in range(rule.doublings):
        sections *= 2
        delays.append((sections, delay_of(extract_at(sections), sections)))
        found = Convergence(case, delays[-2][0], delays)
        if found.change(len(delays) - 1) < rule.change_pct:
            return found
    raise LadderError(f"{case}: the far-end delay still changes by "
                      f"{found.change(len(delays) - 1):.3g}% from {delays[-2][0]} to "
                      f"{sections} sections, after {rule.doublings} doublings")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

RECORD_BANNER = """\
# ==============================================================================
# sections.toml  Pi sections a segment of each wire case
# ==============================================================================

# Generated by `tresk sections --write`, which runs the rule of [rule] in
# ngspice on its training cases. Every case takes the rule's count."""


def record_text(rule: Rule, training: list[Convergence], chosen: int,
                cases: list[str]) -> str:
    lines = [RECORD_BANNER, "", "[rule]",
             f"source_ohm = {rule.source:g}",
             f"start      = {rule.start}",
             f"change_pct = {rule.change_pct:g}",
             f"chosen     = {chosen}", ""]
    for found in training:
        lines.append(f"[training.{found.case}]")
        lines.append(f"chosen    = {found.chosen}")
        lines.append(f"sections  = [{', '.join(str(count) for count, _ in found.delays)}]")
        lines.append(f"delay_ps  = [{', '.join(f'{delay * 1e12:.6f}' for _, delay in found.delays)}]")
        lines.append("")
    lines.append("[case]")
    width = max(len(name) for name in cases)
    lines += [f"{name:<{width}} = {chosen}" for name in cases]
    return "\n".join(lines) + "\n"


def read_record(path: Path, cases: list[str], exact: bool = False) -> dict[str, int]:
    """Section count of each named case. A missing or garbled entry fails, and so
    does an entry for a case not named when exact is set."""
    path = Path(path)
    if not path.is_file():
        raise LadderError(f"{path}: section record missing; run tresk sections --write")
    try:
        table = tomllib.loads(path.read_text()).get("case")
    except tomllib.TOMLDecodeError as error:
        raise LadderError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise LadderError(f"{path}: no [case] table")
    missing = [name for name in cases if name not in table]
    extra = sorted(set(table) - set(cases)) if exact else []
    if missing or extra:
        raise LadderError(f"{path}: cases missing {missing}, cases unknown {extra}")
    counts = {}
    for name in cases:
        value = table[name]
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LadderError(f"{path}: {name} = {value!r} is not a section count")
        counts[name] = value
    return counts
