# ==============================================================================
# ladder.py  RC ladder decks and the segment-count rule
# ==============================================================================

from __future__ import annotations

import json
import shutil
import string
import tempfile
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import extract, jobs, layout, liberty, ngspice, reduce, spef, sta, waveform
from . import values as value_sets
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
    thresholds = liberty.thresholds(found.kit, corner)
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


# ------------------------------------------------------------------------------
# SPEF read check
# ------------------------------------------------------------------------------

WIRE_DESIGN = "tresk_wires"
WIRE_CELL = "sg13g2_inv_4"


@dataclass
class SpefRead:
    """The net of greatest C error when one SPEF is read with one Liberty."""
    variant: str
    library: Path
    net: str
    error: float        # %, of the read C against the extracted
    low: float          # fF read
    high: float         # fF read
    extracted: float    # fF

    @property
    def where(self) -> str:
        return f"{self.variant} SPEF with {self.library.name}, {self.net}"


@dataclass
class SpefCheck:
    reads: list[SpefRead]
    messages: list[str]     # OpenSTA's warnings and errors, each with its SPEF and Liberty
    worst: SpefRead


def wire_nets(results) -> list[spef.Net]:
    """Each extracted case as a net from a driver cell to one cell a sink."""
    nets = []
    for case, tree in results:
        driver = spef.Pin(f"{case.name}_drv", "Y", WIRE_CELL)
        sinks = {label: spef.Pin(f"{case.name}_{label}", "A", WIRE_CELL) for label in tree.sinks}
        nets.append(spef.Net(case.name, tree, driver, sinks))
    return nets


def check_libraries(kit: kitmod.Kit) -> list[Path]:
    """Each shipped Liberty of the corner table, then each committed Tresk Liberty."""
    shipped = {kitmod.shipped_liberty(kit, corner)
               for corner in kitmod.corners(kit_name=kit.name).values()}
    own = sorted((kitmod.ROOT / "lib").glob("*.lib"))
    if not own:
        raise kitmod.KitError(f"{kitmod.ROOT / 'lib'}: no Tresk Liberty to read the SPEF with")
    return sorted(shipped) + own


def check_spef(kit: kitmod.Kit, folder: Path, nets: list[spef.Net]) -> SpefCheck:
    """Read every SPEF variant of the nets in folder into OpenSTA with every
    library, and compare each net's wire C with the extraction."""
    extracted = {net.name: net.tree.total_cap for net in nets}
    libraries = check_libraries(kit)
    reads, messages = [], []
    for variant in spef.VARIANTS:
        for library in libraries:
            netlist = Path(folder) / f"{WIRE_DESIGN}.v"
            caps, found = sta.report_wires([library], netlist, WIRE_DESIGN,
                                           Path(folder) / f"{WIRE_DESIGN}_{variant}.spef",
                                           list(extracted))
            messages += [f"{variant} {library.name}: {line}" for line in found]
            unread = [name for name in extracted if name not in caps]
            if unread:
                raise sta.ToolError(f"no wire capacitance read for {', '.join(unread)} from "
                                f"the {variant} SPEF with {library.name}")
            errors = {name: max(100 * abs(read / extracted[name] - 1) for read in caps[name])
                      for name in extracted}
            name, error = extract.worst(errors)
            reads.append(SpefRead(variant, library, name, error, *caps[name], extracted[name]))
    errors = {index: read.error for index, read in enumerate(reads)}
    return SpefCheck(reads, messages, reads[extract.worst(errors)[0]])


# ------------------------------------------------------------------------------
# Wire cases
# ------------------------------------------------------------------------------

@dataclass
class WireRun:
    values: kitmod.ValueSet
    described: str                  # where the section counts came from
    table: value_sets.ValueTable
    layers: list[str]               # routing layers of the cases
    cuts: list[str]                 # cut layers of the cases
    results: list                   # case, tree
    closed: dict[str, tuple]        # case, its row of extract.closed_form_errors
    worst_r: tuple[str, float]      # case, % against the closed form
    worst_c: tuple[str, float]
    files: list[Path]               # where the netlist and SPEF are
    check: SpefCheck | None

    @property
    def netlist(self) -> Path:
        return self.files[0]


def wire_texts(nets: list[spef.Net]) -> dict[str, str]:
    texts = {f"{WIRE_DESIGN}.v": sta.wire_netlist(WIRE_DESIGN, nets)}
    texts.update({f"{WIRE_DESIGN}_{variant}.spef": spef.write(WIRE_DESIGN, nets, variant)
                  for variant in spef.VARIANTS})
    return texts


def run_wires(cases_file: Path, gds: Path, out: Path, value_name: str | None = None,
              sections: int | None = None, read_back: bool = False,
              record: Path = RECORD) -> WireRun:
    """Extract every case, at the recorded section counts unless sections is
    given, and write its Verilog netlist and SPEF into out. With read_back the
    files reach out only after OpenSTA has read every SPEF, and out is left as
    it was when a read fails."""
    kit = kitmod.load_kit()
    stack, layer_map = layout.kit_layers(kit)
    cases = layout.load_cases(cases_file)
    chosen = kitmod.wire_values(kit, value_name)
    table = value_sets.table(kit, stack)
    if sections is None:
        counts = read_record(record, [case.name for case in cases], values=chosen.name)
        described = f"the section counts of {record}"
    else:
        counts = sections
        described = f"{sections} sections a segment"
    results = extract.extract_cases(cases, gds, stack, layer_map, chosen, counts)
    closed = {row[0]: row for row in extract.closed_form_errors(results, stack, chosen)}
    nets = wire_nets(results)
    texts = wire_texts(nets)

    layers = sorted({layer for case in cases for layer in case.layers}, key=stack.routing.index)
    cuts = sorted({tree.layer[node] for _, tree in results for node in range(tree.size)
                   if tree.kind[node] == "via"}, key=list(stack.cuts).index)
    out = Path(out)
    run = WireRun(chosen, described, table, layers, cuts, results, closed,
                  extract.worst({name: row[3] for name, row in closed.items()}),
                  extract.worst({name: row[4] for name, row in closed.items()}),
                  [out / name for name in texts], None)

    if not read_back:
        out.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (out / name).write_text(text)
        return run

    # The files wait in a scratch folder outside out until OpenSTA has read
    # every one, so that a failed read leaves out untouched. After a failed
    # read the folder is kept and named, as OpenSTA's message names its files.
    scratch = Path(tempfile.mkdtemp(prefix=f"{WIRE_DESIGN}_")).resolve()
    try:
        for name, text in texts.items():
            (scratch / name).write_text(text)
        check = check_spef(kit, scratch, nets)
    except sta.ToolError as error:
        raise sta.ToolError(f"{error} (the files read are kept in {scratch})") from None
    except BaseException:
        shutil.rmtree(scratch, ignore_errors=True)
        raise
    out.mkdir(parents=True, exist_ok=True)
    for name in texts:
        shutil.move(scratch / name, out / name)
    scratch.rmdir()

    # The messages name the files where they now lie
    check.messages = [line.replace(str(scratch), str(out.resolve())) for line in check.messages]
    run.check = check
    return run


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def _print_extraction(run: WireRun) -> None:
    print(f"extraction with the {run.values.name} values, {run.described}")
    print(f"{'case':<28} {'nodes':>5} {'C fF':>10} {'C scale':>8} {'R to each sink, ohm':<28} "
          f"{'R closed %':>10} {'C closed %':>10}")
    for case, tree in run.results:
        resistances = "/".join(f"{tree.path_resistance(node):.5g}" for node in tree.sinks.values())
        row = run.closed.get(case.name)
        errors = f"{row[3]:>10.2e} {row[4]:>10.2e}" if row else f"{'':>10} {'':>10}"
        scale = min(tree.scale.values())
        print(f"{case.name:<28} {tree.size:>5} {tree.total_cap:>10.5g} {scale:>8.4f} "
              f"{resistances:<28} {errors}")
    if run.check is None:
        print(_wrote_wires(run))
    print()
    for quantity, figure, (name, error) in (("R", "closed_r_error_pct", run.worst_r),
                                            ("C", "closed_c_error_pct", run.worst_c)):
        print(f"worst {quantity} against the closed form: {name}")
        print(f"{figure} = {error:.6g}")


def _wrote_wires(run: WireRun) -> str:
    return f"wrote {run.netlist} and the {', '.join(spef.VARIANTS)} SPEF beside it"


def _print_spef_check(check: SpefCheck) -> None:
    for read in check.reads:
        print(f"OpenSTA {read.variant:<7} {read.library.name:<36} worst {read.error:.3g}% on "
              f"{read.net} ({read.low:.6g} to {read.high:.6g} fF read, {read.extracted:.6g} "
              f"extracted)")
    for line in check.messages:
        print(line)
    print(f"worst SPEF capacitance error: {check.worst.where}")
    print(f"spef_c_error_pct = {check.worst.error:.6g}")
    print(f"spef_messages = {len(check.messages)}")


def _wires_arguments(parser) -> None:
    parser.add_argument("--cases", type=Path, default=layout.CASES)
    parser.add_argument("--gds", type=Path, default=layout.CASE_GDS)
    parser.add_argument("--out", type=Path, default=Path("build/wires"))
    parser.add_argument("--values", choices=kitmod.VALUE_SETS, default=None,
                        help="wire value set (default the kit's primary set, magic)")
    parser.add_argument("--sections", type=int, default=None,
                        help="sections a segment (default: each case's count in the record)")
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--sta", action="store_true",
                        help="read every SPEF into OpenSTA with every shipped and Tresk Liberty")


def _wires(args) -> int:
    run = run_wires(args.cases, args.gds, args.out, args.values, args.sections, args.sta,
                    args.record)
    value_sets.print_table(run.table, run.layers, run.cuts)
    _print_extraction(run)
    if run.check is not None:
        print()
        _print_spef_check(run.check)
    print(_wrote_wires(run))
    return 0


def _source(source: RuleSource) -> str:
    return f"{source.resistance:g} ohm {source.slew * 1e12:g} ps"


def _print_record_check(check: RecordCheck, settings: Path) -> None:
    if check.missing:
        print(f"{check.record} holds no count for {len(check.missing)} cases of this run: "
              f"{', '.join(check.missing)}; run with --write to record them")
    if check.unknown:
        print(f"{check.record} holds {len(check.unknown)} cases that this run lacks, first "
              f"{check.unknown[0]}; run with --write to record this run alone")
    if check.other_rule:
        print(f"{check.record} was written under another rule than {settings}")
    if check.differ:
        name, recorded, now = check.differ[0]
        print(f"{check.record} differs from this run on {len(check.differ)} cases, first "
              f"{name} ({recorded} recorded, {now} now)")
    if check.holds:
        print(f"{check.record} holds the same count for every case")


def bench_arguments(parser, out: str) -> None:
    """Arguments shared by the benches on the wire cases and their ladders."""
    parser.add_argument("--cases", type=Path, default=layout.CASES)
    parser.add_argument("--gds", type=Path, default=layout.CASE_GDS)
    parser.add_argument("--settings", type=Path, default=SETTINGS)
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--out", type=Path, default=Path(out))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--values", choices=kitmod.VALUE_SETS, default=None,
                        help="wire value set (default the kit's primary set, magic)")


def _sections_arguments(parser) -> None:
    bench_arguments(parser, "build/ladder")
    parser.add_argument("--write", action="store_true", help="write the record afresh")


def _sections(args) -> int:
    run = run_sections(args.cases, args.gds, args.settings, args.record, args.out, args.write,
                       args.jobs, args.values)
    rule = run.rule
    print(f"segment-count rule: doubling from {rule.start} sections, at most "
          f"{rule.doublings} times, until the 50% delay of the near end and of every sink "
          f"changes by under the larger of {rule.change_pct:g}% and {rule.change_ps:g} ps under "
          f"{' and '.join(_source(source) for source in rule.sources)}; {run.values} values, "
          f"thresholds of {Path(run.thresholds).name}")
    print(f"{'case':<28} {'N':>4} {'runs':>4}  {'greatest change on doubling N':<30} "
          f"{'delay ps':>11} {'change ps':>10} {'change %':>9} {'ratio':>6}  "
          f"ratio at each doubling")
    for found in run.choice.found:
        change = found.doublings[-1].worst
        print(f"{found.case:<28} {found.chosen:>4} {found.runs:>4}  "
              f"{change.node + ' ' + _source(change.source):<30} {change.before * 1e12:>11.6f} "
              f"{abs(change.after - change.before) * 1e12:>10.6f} {change.pct:>9.4f} "
              f"{change.ratio:>6.3f}  "
              + " ".join(f"{step.worst.ratio:.3g}" for step in found.doublings))
    for name, message in run.choice.failed:
        print(f"{name:<28} fails: {message}")
    print()

    if run.least is not None:
        least = run.least
        print("counts: " + ", ".join(f"{count} on {cases} cases"
                                     for count, cases in run.spread.items()))
        print(f"greatest change at the chosen counts: {least.case}, from "
              f"{least.chosen} sections {least.doublings[-1].worst.describe()}")
        print(f"sections_max = {run.largest}")
        print(f"sections_above_start = {run.above_start}")
        print(f"sections_change_ratio = {least.doublings[-1].worst.ratio:.6g}")
    print(f"{run.choice.runs} ngspice runs in {run.seconds:.1f} s on {run.workers} workers")
    if run.choice.failed:
        print(f"the rule does not settle on {len(run.choice.failed)} cases: "
              f"{', '.join(name for name, _ in run.choice.failed)}; no record is written")
    elif run.recorded:
        print(f"wrote {run.record}")
    else:
        _print_record_check(run.check, args.settings)
    return 0 if run.passed else 1


WIRES = jobs.Command("extract the wire cases and write SPEF", _wires_arguments, _wires)
SECTIONS = jobs.Command("choose the ladder section count", _sections_arguments, _sections)
