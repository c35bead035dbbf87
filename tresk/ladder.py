# ==============================================================================
# ladder.py  RC ladder decks and the segment-count rule
# ==============================================================================

from __future__ import annotations

import json
import string
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import extract, jobs, layout, ngspice, reduce, waveform
from . import kit as kitmod
from .extract import Tree
from .kit import ROOT, Kit, Thresholds, ValueSet

PACKAGE = Path(__file__).resolve().parent
TEMPLATE = PACKAGE / "decks" / "ladder.sp"
SETTINGS = ROOT / "tests" / "cases" / "ladder.toml"
RECORD = ROOT / "tests" / "cases" / "sections.toml"
CORNER = "tt_25C_1p20V"


class LadderError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class RuleSource:
    resistance: float   # ohm
    slew: float         # s, Liberty transition of the input ramp


@dataclass(frozen=True)
class Rule:
    start: int
    doublings: int
    change_pct: float
    change_ps: float
    sources: tuple[RuleSource, ...]

    def allowed(self, delay: float) -> float:
        """Allowed change (s) of a delay (s) on one doubling."""
        return max(self.change_pct / 100 * abs(delay), self.change_ps * 1e-12)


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


RULE_KEYS = ("start", "doublings", "change_pct", "change_ps", "resistance_ohm", "slew_ns")


def _count(table: dict, key: str) -> int:
    value = table[key]
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{key} = {value!r} is not a count")
    return value


def _number(value, key: str) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{key} holds {value!r}, not a number")
    return float(value)


def rule_from(table, where: str) -> Rule:
    """The segment-count rule of a [sections] or [rule] table."""
    if not isinstance(table, dict):
        raise LadderError(f"{where} is missing")
    unknown = sorted(set(table) - set(RULE_KEYS))
    if unknown:
        raise LadderError(f"{where} holds unknown keys {unknown}")
    try:
        resistances = [_number(value, "resistance_ohm") for value in table["resistance_ohm"]]
        slews = [_number(value, "slew_ns") for value in table["slew_ns"]]
        rule = Rule(_count(table, "start"), _count(table, "doublings"),
                    _number(table["change_pct"], "change_pct"),
                    _number(table["change_ps"], "change_ps"),
                    tuple(RuleSource(resistance, slew / 1e9)
                          for resistance, slew in zip(resistances, slews)))
    except (KeyError, TypeError, ValueError) as error:
        raise LadderError(f"{where} is incomplete or garbled ({error})") from None
    if rule.start < 1 or rule.doublings < 1:
        raise LadderError(f"{where} needs a start and a doubling count of at least 1")
    if not (rule.change_pct > 0 and rule.change_ps > 0):
        raise LadderError(f"{where} needs positive change limits")
    if not resistances or len(resistances) != len(slews):
        raise LadderError(f"{where} needs one slew for each source resistance")
    if not all(value > 0 for value in resistances + slews):
        raise LadderError(f"{where}: source resistances and slews must be positive")
    return rule


def load_rule(path: Path = SETTINGS) -> Rule:
    return rule_from(_settings(path).get("sections"), f"{path}: [sections]")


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
# Case set
# ------------------------------------------------------------------------------

@dataclass
class CaseSet:
    """The cases of a table, read once from their GDS files and extracted at any
    section count."""
    kit: Kit
    cases: list[layout.Case]
    values: ValueSet
    stack: layout.Stack
    geometries: dict[str, layout.Geometry]

    @property
    def names(self) -> list[str]:
        return [case.name for case in self.cases]

    def tree(self, name: str, sections: int) -> Tree:
        return extract.extract(self.geometries[name], self.stack, self.values, sections)


def case_set(cases_file: Path, gds: Path, value_name: str | None = None) -> CaseSet:
    kit = kitmod.load_kit()
    stack, layer_map = layout.kit_layers(kit)
    values = kitmod.wire_values(kit, value_name)
    cases = layout.load_cases(cases_file)
    geometries = {case.name: layout.read(Path(gds) / f"{case.name}.gds", stack, layer_map)
                  for case in cases}
    return CaseSet(kit, cases, values, stack, geometries)


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def node_names(tree: Tree) -> list[str]:
    names = ["drv"] + [f"n{node}" for node in range(1, tree.size)]
    for sink, node in tree.sinks.items():
        names[node] = sink
    return names


def values_line(tree: Tree) -> str:
    """Comment naming the wire value set of a tree and the file it came from."""
    return f"* wire values {tree.values}" + (f" from {tree.source}" if tree.source else "")


def subcircuit(tree: Tree, name: str) -> str:
    """The tree as a subcircuit with ports drv and each sink, R in ohm, C in fF."""
    try:
        reduce.check_tree(tree)
    except reduce.ReductionError as error:
        raise LadderError(f"ladder {name}: {error}") from None
    for sink in tree.sinks:
        reduce.sink_node(tree, sink)
    names = node_names(tree)
    lines = [values_line(tree), f".subckt {name} drv {' '.join(tree.sinks)}"]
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
        case=tree.name, purpose=purpose, values=tree.values,
        subcircuits="\n\n".join(parts),
        instances="\n".join(lines), vectors=" ".join(vectors), raw="out.raw",
        step=f"{step:.6g}", stop=f"{stop:.9g}")
    return Deck(text, vectors, stop, sinks)


START = 10e-12


def ramp_deck(tree: Tree, source: float, duration: float, vdd: float, purpose: str,
              pi: reduce.Pi | None = None) -> Deck:
    """A ramp of duration (s) from START through source (ohm), run until the
    slowest node of the stage model has settled."""
    try:
        model = reduce.stage(tree, source)
    except reduce.ReductionError as error:
        raise LadderError(f"ladder {tree.name}: {error}") from None
    longest = max(model.slow, float(np.max(model.driven.m1)))
    stop = START + duration + 10 * longest
    step = max(min(duration, model.slow) / 400, stop / 50000)
    return deck(tree, Drive(source, START, duration), vdd, step, stop, purpose, pi)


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

NEAR = "near"


def ramp_delays(kit: Kit, tree: Tree, source: RuleSource, vdd: float,
                thresholds: Thresholds, folder: Path) -> dict[str, float]:
    """50% delay (s) of the near end and of each sink from the input's 50% point,
    under the stage bench's ramp of the source's Liberty transition."""
    duration = thresholds.ramp(source.slew, "rise")
    built = ramp_deck(tree, source.resistance, duration, vdd,
                      f"ramp {source.slew * 1e12:g} ps through {source.resistance:g} ohm")
    found = simulate(kit, built, folder)
    time = found["time"]
    try:
        start = waveform.crossing(time, found["v(in)"], vdd / 2, "rise", name="in")
        delays = {NEAR: waveform.crossing(time, found["v(near)"], vdd / 2, "rise",
                                          after=START, name=NEAR) - start}
        for sink, vector in zip(tree.sinks, built.sinks):
            delays[sink] = waveform.crossing(time, found[f"v({vector})"], vdd / 2, "rise",
                                             after=START, name=sink) - start
    except waveform.WaveformError as error:
        raise LadderError(f"{folder}: {error}") from None
    return delays


@dataclass
class Change:
    """The delay of one node at a count and at twice that count."""
    source: RuleSource
    node: str
    before: float       # s
    after: float        # s
    allowed: float      # s

    @property
    def ratio(self) -> float:
        return abs(self.after - self.before) / self.allowed

    @property
    def pct(self) -> float:
        return 100 * abs(self.after / self.before - 1) if self.before else float("inf")

    def describe(self) -> str:
        return (f"the {self.node} delay under {self.source.resistance:g} ohm and "
                f"{self.source.slew * 1e12:g} ps moves {self.before * 1e12:.6g} to "
                f"{self.after * 1e12:.6g} ps ({abs(self.after - self.before) * 1e12:.4g} ps, "
                f"{self.pct:.4g}%, {self.ratio:.3g} of the limit)")


def greatest(changes: list[Change]) -> Change:
    """The change of greatest ratio to its limit, first in order among equals."""
    if not changes:
        raise LadderError("no changes to take the greatest of")
    best = max(range(len(changes)), key=lambda index: (changes[index].ratio, -index))
    return changes[best]


def node_changes(rule: Rule, source: RuleSource, before: dict[str, float],
                 after: dict[str, float]) -> list[Change]:
    if list(before) != list(after):
        raise LadderError(f"nodes {list(before)} and {list(after)} differ between counts")
    return [Change(source, node, before[node], after[node], rule.allowed(before[node]))
            for node in before]


@dataclass
class Doubling:
    count: int          # the lower count
    worst: Change


@dataclass
class Convergence:
    case: str
    chosen: int
    doublings: list[Doubling]
    runs: int


def least_settled(found: list[Convergence]) -> Convergence:
    """The case whose chosen count came closest to the limit, first among equals."""
    if not found:
        raise LadderError("no settled cases to compare")
    best = max(range(len(found)), key=lambda index: (found[index].doublings[-1].worst.ratio,
                                                     -index))
    return found[best]


def converge(case: str, delays_of, rule: Rule) -> Convergence:
    """Double the section count from the rule's start until no node's delay under
    any of the rule's sources changes by its limit; the count before the last
    doubling is chosen. delays_of(count, source) gives the delay (s) of each node."""
    found = {}

    def delays(count, source):
        if (count, source) not in found:
            found[(count, source)] = delays_of(count, source)
        return found[(count, source)]

    count = rule.start
    doublings = []
    for _ in range(rule.doublings):
        changes = [change for source in rule.sources
                   for change in node_changes(rule, source, delays(count, source),
                                              delays(2 * count, source))]
        doublings.append(Doubling(count, greatest(changes)))
        if doublings[-1].worst.ratio < 1:
            return Convergence(case, count, doublings, len(found))
        count *= 2
    raise LadderError(f"{case}: not settled after {rule.doublings} doublings; from "
                      f"{count // 2} to {count} sections {doublings[-1].worst.describe()}")


@dataclass
class Choice:
    found: list[Convergence]
    failed: list[tuple[str, str]]   # case, message
    runs: int


def choose(kit: Kit, names: list[str], tree_of, rule: Rule, vdd: float,
           thresholds: Thresholds, folder: Path, workers: int | None = None) -> Choice:
    """Run the rule on every named case; tree_of(name, count) extracts a case."""
    lock = threading.Lock()
    runs = [0]

    def delays_of(name):
        def run(count, source):
            with lock:
                runs[0] += 1
            return ramp_delays(kit, tree_of(name, count), source, vdd, thresholds,
                               folder / name / f"n{count}_r{source.resistance:g}")
        return run

    results = jobs.run_all([lambda name=name: converge(name, delays_of(name), rule)
                            for name in names], workers)
    found, failed = [], []
    for name, result in zip(names, results):
        if isinstance(result, LadderError):
            failed.append((name, str(result)))
        elif isinstance(result, Exception):
            raise result
        else:
            found.append(result)
    return Choice(found, failed, runs[0])


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

RECORD_BANNER = """\
# ==============================================================================
# sections.toml  Pi sections a segment of each wire case
# ==============================================================================

# Generated by `tresk sections --write`, which runs the rule of [rule] in
# ngspice on every case. Each case holds its own count, chosen on the wire
# value set that values names."""


def rule_lines(rule: Rule) -> list[str]:
    resistances = ", ".join(repr(source.resistance) for source in rule.sources)
    slews = ", ".join(f"{source.slew * 1e9:.12g}" for source in rule.sources)
    return [f"start          = {rule.start}",
            f"doublings      = {rule.doublings}",
            f"change_pct     = {rule.change_pct!r}",
            f"change_ps      = {rule.change_ps!r}",
            f"resistance_ohm = [{resistances}]",
            f"slew_ns        = [{slews}]"]


def record_text(rule: Rule, found: list[Convergence], values: str) -> str:
    """The record of a settled run on the wire value set named values."""
    width = max(len(convergence.case) for convergence in found)
    return "\n".join([RECORD_BANNER, "", f"values = {json.dumps(values)}", "", "[rule]",
                      *rule_lines(rule), "", "[case]"]
                     + [f"{convergence.case:<{width}} = {convergence.chosen}"
                        for convergence in found]) + "\n"


def _record(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise LadderError(f"{path}: section record missing; run tresk sections --write")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LadderError(f"{path}: {error}") from None


def primary_values() -> str:
    """Name of the kit's primary wire value set."""
    return kitmod.wire_values(kitmod.load_kit()).name


def _same_values(record: dict, path: Path, values: str | None) -> None:
    values = primary_values() if values is None else values
    found = record.get("values")
    if not isinstance(found, str) or not found:
        raise LadderError(f"{path}: the record names no wire value set; "
                          f"run tresk sections --write")
    if found != values:
        raise LadderError(f"{path}: counts chosen on the {found} wire values, not on the "
                          f"{values} values asked for")


def read_record_rule(path: Path) -> Rule:
    return rule_from(_record(path).get("rule"), f"{path}: [rule]")


def read_record(path: Path, cases: list[str], exact: bool = False,
                values: str | None = None) -> dict[str, int]:
    """Section count of each named case, from a record made on the wire value
    set named values (None is the kit's primary set). A missing or garbled
    entry fails, and so does an entry for a case not named when exact is set."""
    record = _record(path)
    _same_values(record, path, values)
    table = record.get("case")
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


def record_counts(path: Path, values: str | None = None) -> dict[str, int]:
    """Every section count of a record made on the wire value set named values
    (None is the kit's primary set); a garbled entry fails."""
    record = _record(path)
    _same_values(record, path, values)
    table = record.get("case")
    if not isinstance(table, dict):
        raise LadderError(f"{path}: no [case] table")
    counts = {}
    for name, value in table.items():
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LadderError(f"{path}: {name} = {value!r} is not a section count")
        counts[name] = value
    return counts


@dataclass
class RecordCheck:
    """A run's counts against a record."""
    record: Path
    missing: list[str]                      # cases of the run the record lacks
    unknown: list[str]                      # cases of the record the run lacks
    other_rule: bool
    differ: list[tuple[str, int, int]]      # case, recorded, now

    @property
    def holds(self) -> bool:
        return not (self.missing or self.unknown or self.other_rule or self.differ)


def check_record(record: Path, rule: Rule, counts: dict[str, int],
                 values: str | None = None) -> RecordCheck:
    recorded = record_counts(record, values)
    return RecordCheck(Path(record),
                       [name for name in counts if name not in recorded],
                       sorted(set(recorded) - set(counts)),
                       read_record_rule(record) != rule,
                       [(name, recorded[name], counts[name]) for name in counts
                        if name in recorded and recorded[name] != counts[name]])


# ------------------------------------------------------------------------------
# Section run
# ------------------------------------------------------------------------------

@dataclass
class SectionRun:
    rule: Rule
    values: str                     # name of the wire value set
    thresholds: str                 # file the thresholds came from
    choice: Choice
    counts: dict[str, int]
    spread: dict[int, int]          # count, cases that chose it
    least: Convergence | None       # closest to its limit at the chosen count
    above_start: int
    seconds: float
    workers: int
    written: Path | None            # this run's counts under out
    record: Path
    recorded: bool                  # the record was written afresh
    check: RecordCheck | None

    @property
    def largest(self) -> int | None:
        return max(self.spread) if self.spread else None

    @property
    def passed(self) -> bool:
        if self.choice.failed:
            return False
        return self.recorded or (self.check is not None and self.check.holds)


def run_sections(cases_file: Path, gds: Path, settings: Path, record: Path, out: Path,
                 write: bool, workers: int | None = None,
                 value_name: str | None = None) -> SectionRun:
    """Choose the section count of every case. A settled run writes its counts
    under out and, with write, into the record; otherwise it is held against
    the record. A case that does not settle stops any writing."""
    began = time.monotonic()
    found = case_set(cases_file, gds, value_name)
    rule = load_rule(settings)
    corner = kitmod.corner(CORNER)
    thresholds = kitmod.thresholds(found.kit, corner)
    choice = choose(found.kit, found.names, found.tree, rule, corner.vdd, thresholds,
                    Path(out) / "sections", workers)

    counts = {convergence.case: convergence.chosen for convergence in choice.found}
    spread = {count: list(counts.values()).count(count) for count in sorted(set(counts.values()))}
    run = SectionRun(rule, found.values.name, thresholds.source, choice, counts, spread,
                     least_settled(choice.found) if choice.found else None,
                     sum(count > rule.start for count in counts.values()),
                     time.monotonic() - began, jobs.workers(workers), None, Path(record),
                     False, None)
    if choice.failed:
        return run

    text = record_text(rule, choice.found, found.values.name)
    Path(out).mkdir(parents=True, exist_ok=True)
    run.written = Path(out) / "sections.toml"
    run.written.write_text(text)
    if write:
        Path(record).write_text(text)
        run.recorded = True
    else:
        run.check = check_record(record, rule, counts, found.values.name)
    return run
