# ==============================================================================
# ring.py  Ring oscillators: ngspice period against OpenSTA's opened loop
# ==============================================================================

from __future__ import annotations

import hashlib
import os
import re
import string
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from . import (characterise, driver, drivers, extract, jobs, kit as kitmod, ladder, layout,
               liberty, ngspice, paths, spef, sta, waveform)
from .characterise import CellSpec, Setting
from .paths import EDGES, LIBRARIES, RESULTS, RUNS, other

ROUTINGS = ("base", "long")
PROJECT = "tresk"
KIT = "kit"
CASES = kitmod.ROOT / "tests" / "cases" / "rings.toml"
DECK = characterise.DECKS / "ring.sp"
SCRIPT = sta.TCL / "ring.tcl"
DESIGN = "tresk_rings"
MARKER = "tresk report_rings done"

# Bound of the specification (Verification, Bounds): ring period
BOUND_PCT = 10.0

# Rings that CI runs afresh as sign-off rows, on the base routing
SPEC_RINGS = ("ring11_mix", "ring11_sg13g2_inv_4")
SPEC_ROUTING = "base"


class RingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Definitions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class RingStage:
    cell: str
    pin: str
    levels: tuple[tuple[str, int], ...]     # every tied pin
    inverting: bool

    @property
    def state(self) -> tuple[tuple[str, int], ...]:
        return self.levels

    def output_edge(self, edge: str) -> str:
        return other(edge) if self.inverting else edge


@dataclass(frozen=True)
class Ring:
    name: str
    stages: tuple[RingStage, ...]
    routings: tuple[tuple[str, tuple[str, ...]], ...]   # routing, wire case of each net

    def cases(self, routing: str) -> tuple[str, ...]:
        try:
            return dict(self.routings)[routing]
        except KeyError:
            raise RingError(f"{self.name} has no {routing} routing") from None


@dataclass(frozen=True)
class RunSettings:
    first_stage_ps: float
    first_periods: float
    growth: float
    first_runs: int
    periods: float
    steps_per_stage: int
    discard: int
    average: int
    spread_pct: float
    agree_pct: float


@dataclass(frozen=True)
class StaSettings:
    calculators: tuple[str, ...]
    start_slew_ns: float
    settle_ps: float
    rounds: int
    gate: str | None


@dataclass
class Rings:
    path: Path
    run: RunSettings
    sta: StaSettings
    rings: list[Ring]

    def ring(self, name: str) -> Ring:
        for ring in self.rings:
            if ring.name == name:
                return ring
        raise RingError(f"{self.path}: no ring {name}")


@dataclass(frozen=True)
class Variant:
    """One ring on one routing."""
    ring: Ring
    routing: str

    @property
    def tag(self) -> str:
        return f"{self.ring.name}_{self.routing}"

    @property
    def cases(self) -> tuple[str, ...]:
        return self.ring.cases(self.routing)


def parse_stage(text: str, cells: dict[str, CellSpec], where: str) -> RingStage:
    """A stage from "CELL PIN SIDE=LEVEL ...", every other input named once."""
    words = text.split()
    if len(words) < 2 or words[0] not in cells:
        raise RingError(f"{where}: stage {text!r} names no cell and pin of the library")
    cell = cells[words[0]]
    pin = words[1]
    if pin not in cell.inputs:
        raise RingError(f"{where}: {cell.name} has no input {pin}")
    levels = {}
    for item in words[2:]:
        match = re.fullmatch(r"([A-Za-z_]\w*)=([01])", item)
        if match is None or match.group(1) in levels or match.group(1) == pin:
            raise RingError(f"{where}: cannot read tied pin {item!r} of {text!r}")
        levels[match.group(1)] = int(match.group(2))
    wanted = set(cell.inputs) - {pin}
    if set(levels) != wanted:
        raise RingError(f"{where}: {text!r} must tie exactly {', '.join(sorted(wanted)) or 'no pin'}")
    low = sta.evaluate(cell.function, {**levels, pin: 0})
    high = sta.evaluate(cell.function, {**levels, pin: 1})
    if low == high:
        raise RingError(f"{where}: {text!r} ties a pin at its controlling value, so {pin} "
                        f"cannot switch {cell.output}")
    return RingStage(cell.name, pin, tuple(sorted(levels.items())), inverting=high < low)


def _number(table: dict, key: str, where: str, kind=float, least: float = 0.0,
            above: bool = True) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            (kind is int and not isinstance(value, int)):
        raise RingError(f"{where}: {key} must be a number")
    if not (value > least if above else value >= least):
        raise RingError(f"{where}: {key} = {value} is out of range")
    return kind(value)


def load_rings(cells: dict[str, CellSpec], path: Path = CASES,
               wire_cases: Path = drivers.CASES) -> Rings:
    """The rings file, every ring checked before any run."""
    path = Path(path)
    data = jobs.read_toml(path, RingError, "rings file")
    where = str(path)
    run_table, sta_table = data.get("run"), data.get("sta")
    if not isinstance(run_table, dict) or not isinstance(sta_table, dict):
        raise RingError(f"{where}: needs [run] and [sta] tables")
    run = RunSettings(
        _number(run_table, "first_stage_ps", f"{where} [run]"),
        _number(run_table, "first_periods", f"{where} [run]", least=2.0),
        _number(run_table, "growth", f"{where} [run]", least=1.0),
        _number(run_table, "first_runs", f"{where} [run]", int),
        _number(run_table, "periods", f"{where} [run]"),
        _number(run_table, "steps_per_stage", f"{where} [run]", int),
        _number(run_table, "discard", f"{where} [run]", int, above=False),
        _number(run_table, "average", f"{where} [run]", int),
        _number(run_table, "spread_pct", f"{where} [run]"),
        _number(run_table, "agree_pct", f"{where} [run]"))
    calculators = sta_table.get("calculators")
    if not (isinstance(calculators, list) and calculators
            and all(isinstance(name, str) for name in calculators)
            and len(set(calculators)) == len(calculators)):
        raise RingError(f"{where} [sta]: calculators must be a list of distinct names")
    gate = sta_table.get("gate")
    if gate is not None and gate not in calculators:
        raise RingError(f"{where} [sta]: gate {gate!r} is none of the calculators")
    settings = StaSettings(tuple(calculators),
                           _number(sta_table, "start_slew_ns", f"{where} [sta]"),
                           _number(sta_table, "settle_ps", f"{where} [sta]"),
                           _number(sta_table, "rounds", f"{where} [sta]", int), gate)

    known = {case.name: case for case in layout.load_cases(wire_cases)}
    rings, names = [], set()
    for index, entry in enumerate(data.get("ring", [])):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name or name in names:
            raise RingError(f"{where}: ring {index + 1} has no name of its own")
        names.add(name)
        place = f"{where} ring {name}"
        texts = entry.get("stages")
        if not (isinstance(texts, list) and len(texts) >= 3
                and all(isinstance(text, str) for text in texts)):
            raise RingError(f"{place}: stages must list three or more stages")
        stages = tuple(parse_stage(text, cells, f"{place} stage {number}")
                       for number, text in enumerate(texts, 1))
        inverting = sum(stage.inverting for stage in stages)
        if inverting % 2 == 0:
            raise RingError(f"{place}: {inverting} inverting stages, an even number, so "
                            f"the ring cannot oscillate")
        routings = []
        for routing in ROUTINGS:
            cases = entry.get(routing)
            if not (isinstance(cases, list) and all(isinstance(c, str) for c in cases)):
                raise RingError(f"{place}: {routing} must list a wire case a net")
            if len(cases) != len(stages):
                raise RingError(f"{place}: {routing} lists {len(cases)} nets for "
                                f"{len(stages)} stages")
            for case in cases:
                if case not in known:
                    raise RingError(f"{place}: {routing} wire case {case!r} is not in "
                                    f"{wire_cases}")
                if known[case].sinks != 1:
                    raise RingError(f"{place}: {routing} wire case {case} has "
                                    f"{known[case].sinks} sinks, and a ring net has one")
            routings.append((routing, tuple(cases)))
        extra = set(entry) - {"name", "stages", *ROUTINGS}
        if extra:
            raise RingError(f"{place}: unknown keys {sorted(extra)}")
        rings.append(Ring(name, stages, tuple(routings)))
    if not rings:
        raise RingError(f"{where}: no rings")
    return Rings(path, run, settings, rings)


def variants(rings: list[Ring], routings: tuple[str, ...] = ROUTINGS) -> list[Variant]:
    return [Variant(ring, routing) for ring in rings for routing in routings]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

OPENED = "a1"


def input_node(stage: int, count: int) -> str:
    """Node of the switching pin of stage (1 to count); past the last it wraps."""
    return f"a{(stage - 1) % count + 1}"


def output_node(stage: int) -> str:
    return f"y{stage}"


def ladder_name(case: str) -> str:
    return f"w_{case}"


def ring_deck(setting: Setting, variant: Variant, cells: dict[str, CellSpec],
              trees: dict[str, extract.Tree], stop: float, step: float,
              every_node: bool = False) -> str:
    """The closed ring; stop and step in s. The raw file holds the opened net,
    or with every_node each stage's input and output."""
    ring = variant.ring
    count = len(ring.stages)
    ladders = [ladder.subcircuit(trees[case], ladder_name(case))
               for case in dict.fromkeys(variant.cases)]
    lines = []
    for number, (stage, case) in enumerate(zip(ring.stages, variant.cases), 1):
        nodes = paths.instance_nodes(cells[stage.cell], stage, input_node(number, count),
                                     output_node(number))
        lines.append(f"x{number} {' '.join(nodes)} {stage.cell}")
        lines.append(f"xw{number} {output_node(number)} {input_node(number + 1, count)} "
                     f"{ladder_name(case)}")
    if every_node:
        vectors = [f"v({input_node(n, count)})" for n in range(1, count + 1)]
        vectors += [f"v({output_node(n)})" for n in range(1, count + 1)]
    else:
        vectors = [f"v({OPENED})"]
    kit = setting.kit
    return string.Template(DECK.read_text()).substitute(
        ring=ring.name, routing=variant.routing, models=kit.path("models"),
        section=kit.section(setting.corner.process), netlist=kit.path("cell_netlist"),
        temp=f"{setting.corner.temp:g}",
        options=f"{setting.options} {characterise.MANY_CELLS}", vdd=f"{setting.vdd:g}",
        ladders="\n\n".join(ladders), stages="\n".join(lines), opened=OPENED,
        vectors=" ".join(vectors), raw="out.raw", step=f"{step:.6g}", stop=f"{stop:.9g}")


def deck_digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


# ------------------------------------------------------------------------------
# ngspice period
# ------------------------------------------------------------------------------

@dataclass
class SpicePeriod:
    period: float           # s, mean of the averaged periods between rising crossings
    spread: float           # share of the mean over the single periods
    falling: float          # s, mean between falling crossings, the second method
    crossings: int          # rising crossings of the measured run
    first: float            # s, period of the first run
    stop: float             # s, of the measured run
    step: float             # s, its maximum step
    reruns: int             # measured runs past the first
    cpu: float              # s of ngspice CPU time over every run
    deck: str               # digest of the measured deck

    @property
    def agreement(self) -> float:
        return (self.falling - self.period) / self.period


def measure_code() -> str:
    return driver.code_digest(((waveform.__file__, "Ring period"),
                               (__file__, "ngspice period")))


def _run(setting: Setting, text: str, folder: Path) -> tuple[ngspice.Raw, ngspice.Run]:
    try:
        with setting.slot():
            result = ngspice.run(setting.kit, text, folder)
        return ngspice.read_raw(result.raw), result
    except (ngspice.SimulationError, ngspice.RawError) as error:
        raise RingError(str(error)) from None


def _stop_problem(raw: ngspice.Raw, stop: float, log: Path) -> None:
    if abs(raw.time[-1] - stop) > 1e-6 * stop:
        raise RingError(f"{log}: run ends at {raw.time[-1]:.6g} s, not at {stop:.6g} s")


def first_period(setting: Setting, variant: Variant, cells: dict[str, CellSpec],
                 trees: dict[str, extract.Tree], params: RunSettings, folder: Path
                 ) -> tuple[float, float]:
    """Period from short runs of the same deck, and their CPU time. Each run too
    short for two periods is followed by a longer one, up to first_runs."""
    count = len(variant.ring.stages)
    stage = params.first_stage_ps * 1e-12
    level = setting.thresholds.output("rise") * setting.vdd
    cpu = 0.0
    for attempt in range(params.first_runs):
        stop = params.first_periods * 2 * count * stage
        text = ring_deck(setting, variant, cells, trees, stop, stage / params.steps_per_stage)
        raw, result = _run(setting, text, folder / f"first{attempt}")
        cpu += result.cpu
        _stop_problem(raw, stop, result.log)
        rising = waveform.all_crossings(raw.time, raw[f"v({OPENED})"], level, "rise")
        if rising.size >= 3:
            ngspice.clean(result)
            return float(rising[-1] - rising[-2]), cpu
        stage *= params.growth
    raise RingError(f"{result.log}: {variant.tag} gave {rising.size} rising crossings in "
                    f"{params.first_runs} first runs, the last {stop:.6g} s long; it does "
                    f"not oscillate")


def measured_run(setting: Setting, variant: Variant, cells: dict[str, CellSpec],
                 trees: dict[str, extract.Tree], params: RunSettings, first: float,
                 folder: Path, every_node: bool = False
                 ) -> tuple[waveform.Period, ngspice.Raw, float, float, int, float, str]:
    """The measured run: periods first periods long, a step of the stage delay
    over steps_per_stage. A run short of crossings is made once more, as long
    as the periods it gave ask for, and fails if it falls short again."""
    count = len(variant.ring.stages)
    step = first / (2 * count) / params.steps_per_stage
    level = setting.thresholds.output("rise") * setting.vdd
    cpu = 0.0

    def attempt(number: int, stop: float):
        nonlocal cpu
        text = ring_deck(setting, variant, cells, trees, stop, step, every_node)
        raw, result = _run(setting, text, folder / f"run{number}")
        cpu += result.cpu
        _stop_problem(raw, stop, result.log)
        try:
            found = waveform.ring_period(raw.time, raw[f"v({OPENED})"], level, params.discard,
                                         params.average, params.spread_pct / 100,
                                         name=f"{result.log} {variant.tag}")
        except waveform.ShortRun:
            raise
        except (waveform.WaveformError, ngspice.RawError) as error:
            raise RingError(str(error)) from None
        if not abs(found.falling - found.mean) <= params.agree_pct / 100 * found.mean:
            raise RingError(f"{result.log}: {variant.tag} period {found.mean:.6g} s between "
                            f"rising crossings and {found.falling:.6g} s between falling "
                            f"ones differ by more than {params.agree_pct:g}%")
        ngspice.clean(result)
        return found, raw, stop, step, number, cpu, deck_digest(text)

    try:
        return attempt(0, params.periods * first)
    except waveform.ShortRun as short:
        needed = params.discard + params.average + 1
        stop = short.first + (needed - 0.5) * float(np.mean(short.periods))
    try:
        return attempt(1, stop)
    except waveform.ShortRun as short:
        raise RingError(f"{short} after a rerun") from None


# ------------------------------------------------------------------------------
# Stage trace
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StageTime:
    """One stage of a ring for one start edge: times from its input's threshold
    crossing and Liberty slews, in s."""
    stage: int
    edge: str               # at the stage's input
    cell: float             # to its output's threshold crossing
    wire: float             # from there to the next stage's input
    out_slew: float
    in_slew: float          # at the next stage's input


def trace_stages(raw: ngspice.Raw, setting: Setting, variant: Variant, period: float,
                 discard: int) -> dict[str, list[StageTime]]:
    """Each stage's delay and slew, following the edge that rises at the
    opened net at crossing discard around the loop, then the falling edge
    that returns from it."""
    ring = variant.ring
    count = len(ring.stages)
    thresholds = setting.thresholds
    vdd = setting.vdd
    time = raw.time
    # an edge is searched from a quarter stage before where it is due
    early = period / (2 * count) / 4

    def crossing(node: str, edge: str, level: float, after: float) -> float:
        try:
            return waveform.crossing(time, raw[f"v({node})"], level * vdd, edge, after=after,
                                     name=f"{raw.path} {node}")
        except (waveform.WaveformError, ngspice.RawError) as error:
            raise RingError(str(error)) from None

    def slew(node: str, edge: str, middle: float) -> float:
        # the first slew level is the last crossing before the edge's middle,
        # the second the first after it, so a slow edge keeps its own pair
        lower, upper = thresholds.slew_levels(edge)
        first, second = (lower, upper) if edge == "rise" else (upper, lower)
        value = raw[f"v({node})"]
        before = waveform.all_crossings(time, value, first * vdd, edge)
        after = waveform.all_crossings(time, value, second * vdd, edge)
        before, after = before[before <= middle], after[after >= middle]
        if not (before.size and after.size):
            raise RingError(f"{raw.path} {node}: no {edge} slew around {middle:.6g} s")
        return thresholds.liberty_slew(float(after[0] - before[-1]))

    rising = waveform.all_crossings(time, raw[f"v({OPENED})"],
                                    thresholds.input("rise") * vdd, "rise")
    if rising.size <= discard:
        raise RingError(f"{raw.path}: {rising.size} rising crossings at {OPENED}")
    moment = float(rising[discard])
    found = {}
    for start in EDGES:
        edge = start
        t_in = moment if start == "rise" else crossing(OPENED, "fall",
                                                       thresholds.input("fall"), moment)
        rows = []
        for number, stage in enumerate(ring.stages, 1):
            out_edge = stage.output_edge(edge)
            out = output_node(number)
            t_out = crossing(out, out_edge, thresholds.output(out_edge), t_in - early)
            following = input_node(number + 1, count)
            t_next = crossing(following, out_edge, thresholds.input(out_edge), t_out - early)
            rows.append(StageTime(number, edge, t_out - t_in, t_next - t_out,
                                  slew(out, out_edge, t_out), slew(following, out_edge, t_next)))
            edge, t_in = out_edge, t_next
        found[start] = rows
    return found


# ------------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------------

def _stage_record(rows: dict[str, list[StageTime]]) -> dict:
    return {start: [[row.cell, row.wire, row.out_slew, row.in_slew] for row in found]
            for start, found in rows.items()}


def _stages_from(record, variant: Variant, where: Path) -> dict[str, list[StageTime]]:
    count = len(variant.ring.stages)
    if not (isinstance(record, dict) and set(record) == set(EDGES)):
        raise jobs.JobError(f"{where}: stage record holds no rise and fall starts")
    found = {}
    for start in EDGES:
        entries = record[start]
        if not (isinstance(entries, list) and len(entries) == count and all(
                isinstance(entry, list) and len(entry) == 4
                and all(isinstance(value, (int, float)) for value in entry)
                for entry in entries)):
            raise jobs.JobError(f"{where}: {start} start does not hold {count} stages")
        rows, edge = [], start
        for number, (entry, stage) in enumerate(zip(entries, variant.ring.stages), 1):
            rows.append(StageTime(number, edge, *map(float, entry)))
            edge = stage.output_edge(edge)
        found[start] = rows
    return found


@dataclass
class RingRun:
    variant: Variant
    spice: SpicePeriod
    stages: dict[str, list[StageTime]] | None     # with a trace run


_PERIOD_KEYS = ("period", "spread", "falling", "crossings", "first", "stop", "step", "reruns",
                "cpu", "deck")


def run_ring(setting: Setting, variant: Variant, cells: dict[str, CellSpec],
             trees: dict[str, extract.Tree], params: RunSettings, trace: bool = False
             ) -> RingRun:
    """The period of one ring, and with trace its stage times from a second run
    that saves every node. A run whose record exists is read back instead; the
    key is the first run's deck, from which every later run follows."""
    count = len(variant.ring.stages)
    stage = params.first_stage_ps * 1e-12
    opening = ring_deck(setting, variant, cells, trees, params.first_periods * 2 * count * stage,
                        stage / params.steps_per_stage)
    store = setting.store
    context = ("ring", variant.tag, tuple(vars(params).items()), trace)
    key = characterise.run_record_key(setting, opening, measure_code(), context)
    where = store.path(key) if store is not None else None
    if store is not None:
        record = store.read(key)
        if record is not None:
            if not (isinstance(record, dict) and set(record) >= set(_PERIOD_KEYS)):
                raise jobs.JobError(f"{where}: ring record lacks its period")
            spice = SpicePeriod(**{name: record[name] for name in _PERIOD_KEYS})
            stages = _stages_from(record["stages"], variant, where) if trace else None
            return RingRun(variant, spice, stages)

    folder = setting.folder / variant.tag
    first, cpu = first_period(setting, variant, cells, trees, params, folder)
    found, raw, stop, step, reruns, more, digest = measured_run(
        setting, variant, cells, trees, params, first, folder)
    spice = SpicePeriod(found.mean, found.spread, found.falling, found.crossings, first, stop,
                        step, reruns, cpu + more, digest)
    stages = None
    if trace:
        text = ring_deck(setting, variant, cells, trees, stop, step, every_node=True)
        raw, result = _run(setting, text, folder / "trace")
        spice.cpu += result.cpu
        _stop_problem(raw, stop, result.log)
        stages = trace_stages(raw, setting, variant, found.mean, params.discard)
        ngspice.clean(result)
    if store is not None:
        record = {name: getattr(spice, name) for name in _PERIOD_KEYS}
        if stages is not None:
            record["stages"] = _stage_record(stages)
        store.write(key, record, f"rings/{setting.corner.name}/{variant.tag}")
    return RingRun(variant, spice, stages)


# ------------------------------------------------------------------------------
# OpenSTA loop
# ------------------------------------------------------------------------------

def loop_name(variant: Variant, part: str) -> str:
    """Netlist name of a part of an opened ring: instance s1 to sN and the
    copy, net n1 to nN, and the start and stop ports."""
    return f"{variant.tag}_{part}"


def verilog(chosen: list[Variant], cells: dict[str, CellSpec], design: str = DESIGN) -> str:
    """Every ring opened at stage 1's switching pin: stages 1 to N from a start
    port, and a copy of stage 1 on the return net that drives a stop port."""
    ports, wires, body = [], [], []
    for variant in chosen:
        stages = variant.ring.stages
        start, stop = loop_name(variant, "start"), loop_name(variant, "stop")
        ports += [start, stop]
        previous = start
        for number, stage in enumerate(stages, 1):
            net = loop_name(variant, f"n{number}")
            wires.append(net)
            body.append(f"  {stage.cell} {loop_name(variant, f's{number}')} "
                        f"({paths._connections(cells[stage.cell], stage, previous, net)});")
            previous = net
        first = stages[0]
        body.append(f"  {first.cell} {loop_name(variant, 'copy')} "
                    f"({paths._connections(cells[first.cell], first, previous, stop)});")
    return sta.module_text(design, ports, ports[0::2], ports[1::2], wires, body)


def spef_nets(chosen: list[Variant], cells: dict[str, CellSpec],
              trees: dict[str, extract.Tree]) -> list[spef.Net]:
    """The rc tree of every ring net under the netlist's net and pin names."""
    nets = []
    for variant in chosen:
        stages = variant.ring.stages
        for number, (stage, case) in enumerate(zip(stages, variant.cases), 1):
            tree = trees[case]
            if list(tree.sinks) != ["snk0"]:
                raise RingError(f"{variant.tag} net {number}: case {case} has sinks "
                                f"{list(tree.sinks)}, not snk0 alone")
            if number < len(stages):
                following, name = stages[number], loop_name(variant, f"s{number + 1}")
            else:
                following, name = stages[0], loop_name(variant, "copy")
            nets.append(spef.Net(loop_name(variant, f"n{number}"), tree,
                                 spef.Pin(loop_name(variant, f"s{number}"),
                                          cells[stage.cell].output, stage.cell),
                                 {"snk0": spef.Pin(name, following.pin, following.cell)}))
    return nets


@dataclass(frozen=True)
class PinTime:
    pin: str
    edge: str
    slew: float     # ns
    time: float     # ns


@dataclass
class Loop:
    """One ring in one OpenSTA run: rounds of the slew loop and the rows of the
    rising and falling start, port to port."""
    rounds: int
    rows: dict[str, list[PinTime]]
    copy: str

    def arrival(self, start: str) -> float:
        return next(row.time for row in self.rows[start] if row.pin == self.copy)

    @property
    def period(self) -> float:
        """ns, the sum of the rising and the falling start's loop delay."""
        return self.arrival("rise") + self.arrival("fall")


_ROUNDS = re.compile(r"^tresk ring (\S+) rounds (\d+) settled ([01])$")
_BLOCK = re.compile(r"^tresk ring (\S+) (rise|fall)$")


def expected_pins(variant: Variant, cells: dict[str, CellSpec], start: str
                  ) -> list[tuple[str, str]]:
    """Pin and edge of every row of a loop report from the start port."""
    stages = variant.ring.stages
    names = [loop_name(variant, f"s{number}") for number in range(1, len(stages) + 1)]
    rows = [(loop_name(variant, "start"), start)]
    edge = start
    for name, stage in zip(names + [loop_name(variant, "copy")], stages + stages[:1]):
        rows.append((f"{name}/{stage.pin}", edge))
        edge = stage.output_edge(edge)
        rows.append((f"{name}/{cells[stage.cell].output}", edge))
    rows.append((loop_name(variant, "stop"), edge))
    return rows


def read_loops(lines: list[str], chosen: list[Variant], cells: dict[str, CellSpec],
               rounds: int) -> dict[str, Loop]:
    """Every ring's loop from OpenSTA's report. A warning, an error, a line that
    does not parse, a missing pin or edge, or an unsettled slew loop fails."""
    blocks, notes = sta.report_blocks(lines, _BLOCK, RingError, _ROUNDS)
    settled: dict[str, int] = {}
    for match in notes:
        if match.group(3) != "1":
            raise RingError(f"OpenSTA: {match.group(1)} input slews did not settle in "
                            f"{rounds} rounds")
        settled[match.group(1)] = int(match.group(2))

    found = {}
    for variant in chosen:
        tag = variant.tag
        if tag not in settled:
            raise RingError(f"OpenSTA: {tag} has no slew loop")
        rows_of = {}
        for start in EDGES:
            wanted = expected_pins(variant, cells, start)
            rows = sta.path_rows(blocks, (tag, start), f"OpenSTA {tag} {start} start",
                                 [pin for pin, _ in wanted],
                                 [sta.MARKS[edge] for _, edge in wanted], RingError)
            rows_of[start] = [PinTime(pin, "rise" if mark == "^" else "fall", slew, moment)
                              for pin, mark, slew, moment in rows]
        copy = f"{loop_name(variant, 'copy')}/{variant.ring.stages[0].pin}"
        found[tag] = Loop(settled[tag], rows_of, copy)
    extra = sorted(set(settled) - {variant.tag for variant in chosen})
    if extra:
        raise RingError(f"OpenSTA: rings {extra[:3]} that were not asked for")
    return found


def write_design(folder: Path, chosen: list[Variant], cells: dict[str, CellSpec],
                 trees: dict[str, extract.Tree]) -> tuple[Path, Path]:
    """Netlist and rc SPEF of the opened rings in folder."""
    folder = jobs.writable(folder)
    netlist = folder / f"{DESIGN}.v"
    netlist.write_text(verilog(chosen, cells))
    parasitics = folder / f"{DESIGN}.spef"
    parasitics.write_text(spef.write(DESIGN, spef_nets(chosen, cells, trees), "rc"))
    return netlist, parasitics


def run_sta(library: Path, chosen: list[Variant], cells: dict[str, CellSpec], netlist: Path,
            parasitics: Path, calculator: str, settings: StaSettings, folder: Path
            ) -> dict[str, Loop]:
    """Time every ring with one calculator; the list and log stay in folder."""
    folder = jobs.writable(folder).resolve()
    listing = folder / "rings.txt"
    listing.write_text("".join(
        f"{variant.tag} {loop_name(variant, 'start')} {loop_name(variant, 'copy')}/"
        f"{variant.ring.stages[0].pin} {loop_name(variant, 'stop')}\n" for variant in chosen))
    try:
        lines = sta.time_design(
            SCRIPT, folder, MARKER, [library], TRESK_VERILOG=str(Path(netlist).resolve()),
            TRESK_DESIGN=DESIGN, TRESK_SPEF=str(Path(parasitics).resolve()),
            TRESK_CALCULATOR=calculator, TRESK_RINGS=str(listing),
            TRESK_START_SLEW=f"{settings.start_slew_ns:g}",
            TRESK_SETTLE=f"{settings.settle_ps * 1e-3:g}", TRESK_ROUNDS=str(settings.rounds))
    except sta.ToolError as error:
        raise RingError(f"OpenSTA with {calculator} on {library}: {error}") from None
    return read_loops(lines, chosen, cells, settings.rounds)


# ------------------------------------------------------------------------------
# Bench of a corner
# ------------------------------------------------------------------------------

def error_pct(model: float, reference: float) -> float:
    return 100.0 * (model - reference) / reference


def misses_bound(error: float) -> bool:
    return not abs(error) <= BOUND_PCT


def worst(errors: dict[str, float]) -> tuple[str, float]:
    """Key and value of the greatest error in size; the first listed on a tie."""
    if not errors:
        raise RingError("no errors to take the worst of")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def choose_gate(errors: dict[str, dict[str, float]], calculators: tuple[str, ...]) -> str:
    """The calculator of least worst error over the rings it timed, errors
    holding each calculator's error by ring; the first listed on a tie."""
    missing = [name for name in calculators if not errors.get(name)]
    if missing:
        raise RingError(f"no ring errors of {', '.join(missing)} to choose from")
    return min(calculators, key=lambda name: abs(worst(errors[name])[1]))


@dataclass
class Timing:
    library: str                # PROJECT or KIT
    calculator: str
    loops: dict[str, Loop]      # by ring tag


@dataclass
class RingBench:
    corner: str
    library: Path
    shipped: Path | None        # the kit's Liberty where it is at this corner
    variants: list[Variant]
    runs: dict[str, RingRun]    # by ring tag
    timings: list[Timing]
    gate: str | None
    spef: Path
    made: int                   # ngspice records made now
    read: int                   # read from their records
    cpu: float                  # s of ngspice and OpenSTA CPU time
    wall: float                 # s

    @property
    def ngspice_cpu(self) -> float:
        """s, over every ring's runs as their records hold it"""
        return sum(run.spice.cpu for run in self.runs.values())

    def timing(self, library: str, calculator: str) -> Timing:
        for timing in self.timings:
            if timing.library == library and timing.calculator == calculator:
                return timing
        raise RingError(f"{self.corner}: no timing with {calculator} and the {library} Liberty")

    def error(self, tag: str, library: str, calculator: str) -> float:
        loop = self.timing(library, calculator).loops[tag]
        return error_pct(loop.period * 1e-9, self.runs[tag].spice.period)

    def errors(self, library: str, calculator: str) -> dict[str, float]:
        return {variant.tag: self.error(variant.tag, library, calculator)
                for variant in self.variants}

    @property
    def misses(self) -> list[str]:
        if self.gate is None:
            return []
        return [f"{self.corner} {tag}: {error:+.3f}% with {self.gate}"
                for tag, error in self.errors(PROJECT, self.gate).items()
                if misses_bound(error)]


def traced_corner(kit: kitmod.Kit, corner: kitmod.Corner) -> bool:
    """Stage traces and the kit's Liberty belong to corners it ships."""
    return kitmod.shipped_match(kit, corner)[1]


def wire_trees(kit: kitmod.Kit, chosen: list[Variant]) -> dict[str, extract.Tree]:
    names = sorted({case for variant in chosen for case in variant.cases})
    return drivers.case_trees(names, kit)


def bench_corner(kit: kitmod.Kit, corner_name: str, chosen: list[Variant], params: Rings,
                 runs: Path, workers: int | None, library: Path, label: str = "bench",
                 calculators: tuple[str, ...] | None = None, kit_liberty: bool = True,
                 trace: bool = True) -> RingBench:
    """Every ring at one corner in ngspice and in OpenSTA with each calculator,
    the project's library and, where the kit ships one, the kit's. Stage
    traces are made where the kit ships the corner, unless trace is false.
    ngspice works under runs/rings/CORNER/ngspice, finished runs are recorded
    under runs/records, and OpenSTA works in runs/rings/CORNER/LABEL."""
    began, cpu_began = time.monotonic(), characterise._child_cpu()
    if not chosen:
        raise RingError("no rings to time")
    setting = paths.bench_setting(kit, corner_name, library, runs, "rings", workers, RingError)
    shipped_corner = traced_corner(kit, setting.corner)
    shipped = (kitmod.shipped_liberty(kit, setting.corner) if shipped_corner and kit_liberty
               else None)
    cells = characterise.load_cells(kit)
    trees = wire_trees(kit, chosen)

    # ngspice, one ring a worker
    jobs.plan(len(chosen))
    outcomes = jobs.run_all([lambda variant=variant: run_ring(
        setting, variant, cells, trees, params.run, shipped_corner and trace)
        for variant in chosen], setting.workers)
    paths.first_failure(outcomes, RingError)
    found = {variant.tag: outcome for variant, outcome in zip(chosen, outcomes)}

    # OpenSTA, one run a library and calculator
    work = setting.folder.parent / label
    netlist, parasitics = write_design(work, chosen, cells, trees)
    libraries = [(PROJECT, Path(library))] + ([(KIT, shipped)] if shipped is not None else [])
    calculators = calculators or params.sta.calculators
    plan = [(name, path, calculator) for name, path in libraries for calculator in calculators]
    outcomes = jobs.run_all([lambda name=name, path=path, calculator=calculator: run_sta(
        path, chosen, cells, netlist, parasitics, calculator, params.sta,
        work / f"{name}_{calculator}") for name, path, calculator in plan], setting.workers)
    paths.first_failure(outcomes, RingError)
    timings = [Timing(name, calculator, loops)
               for (name, _, calculator), loops in zip(plan, outcomes)]
    return RingBench(corner_name, Path(library), shipped, list(chosen), found, timings,
                     params.sta.gate, parasitics, setting.store.made, setting.store.reused,
                     characterise._child_cpu() - cpu_began, time.monotonic() - began)


# ------------------------------------------------------------------------------
# Digests
# ------------------------------------------------------------------------------

def digest(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: missing, no digest")
    return hashlib.sha256(path.read_bytes()).hexdigest()


shown = paths.shown


# ------------------------------------------------------------------------------
# Results of a corner
# ------------------------------------------------------------------------------

TITLE = "Rings at "


_simple_table, _title = paths._simple_table, paths._title


def stage_rows(bench: RingBench, variant: Variant, calculator: str
               ) -> list[tuple[str, ...]]:
    """Each stage and start edge: cell and wire delay and the output slew in
    ngspice and OpenSTA, in ps."""
    run = bench.runs[variant.tag]
    loop = bench.timing(PROJECT, calculator).loops[variant.tag]
    rows = []
    for start in EDGES:
        timed = loop.rows[start]
        for row in run.stages[start]:
            at_in, at_out, at_next = timed[2 * row.stage - 1], timed[2 * row.stage], \
                timed[2 * row.stage + 1]
            stage = variant.ring.stages[row.stage - 1]
            rows.append((variant.tag, str(row.stage), stage.cell.removeprefix("sg13g2_"),
                         row.edge, f"{row.cell * 1e12:.2f}",
                         f"{(at_out.time - at_in.time) * 1e3:.2f}",
                         f"{row.wire * 1e12:.2f}", f"{(at_next.time - at_out.time) * 1e3:.2f}",
                         f"{row.out_slew * 1e12:.2f}", f"{at_out.slew * 1e3:.2f}",
                         f"{row.in_slew * 1e12:.2f}", f"{at_next.slew * 1e3:.2f}"))
    return rows


STAGE_HEADER = ("ring", "stage", "cell", "in", "cell_ng", "cell_sta", "wire_ng", "wire_sta",
                "out_slew_ng", "out_slew_sta", "in_slew_ng", "in_slew_sta")


def write_results(path: Path, bench: RingBench, made_from: dict[str, str], command: str
                  ) -> None:
    """The corner's ring table for the datasheet, with the digests it was made from."""
    title = f"{TITLE}{bench.corner}"
    calculators = [timing.calculator for timing in bench.timings if timing.library == PROJECT]
    gate = bench.gate
    lines = [f".. Written by `{command}`; do not edit.", "", title, "=" * len(title), "",
             f"Bound: the period of every ring, opened at stage 1 and timed by OpenSTA "
             f"with the library named below, the rc SPEF of its nets and the gated delay "
             f"calculator, lies within {BOUND_PCT:g}% of the period of the closed ring in "
             f"ngspice from the kit's transistor netlists on the nets' RC ladders. An error "
             f"is 100 (OpenSTA - ngspice) / ngspice. "
             + (f"The gated calculator is {gate}." if gate else
                "No calculator is gated yet, so no ring is held to the bound."), "",
             f"Rings: {len(bench.variants)} (ring and routing), with {shown(bench.library)}"
             + (f" and the kit's {bench.shipped.name}" if bench.shipped else "") + ".", "",
             f"Runs: {len(bench.runs)} ngspice rings, whose runs took "
             f"{bench.ngspice_cpu:.0f} s of ngspice CPU time as their records hold it, and "
             f"{len(bench.timings)} OpenSTA runs. The start of the command that wrote this "
             f"file made {bench.made} of the rings and read {bench.read} from the records "
             f"of earlier starts and commands, in {bench.cpu:.0f} s of child CPU time and "
             f"{bench.wall:.0f} s wall.", ""]
    lines += paths.made_from_lines(made_from)

    lines += [""] + _title(1, "ngspice periods")
    lines += ["Each period is the mean of 5 periods between rising crossings at the "
              "opened net after 2 are discarded. The spread is that of the 5 single "
              "periods, falling% the mean between falling crossings against it, and cpu "
              "the ngspice CPU time of the ring's runs.", ""]
    lines += _simple_table(("ring", "ngspice_ps", "spread%", "falling%", "first_ps",
                            "reruns", "cpu_s"), [(
        variant.tag, f"{run.spice.period * 1e12:.3f}", f"{run.spice.spread * 100:.4f}",
        f"{run.spice.agreement * 100:+.4f}", f"{run.spice.first * 1e12:.2f}",
        str(run.spice.reruns), f"{run.spice.cpu:.1f}")
        for variant in bench.variants for run in [bench.runs[variant.tag]]])

    libraries = [PROJECT] + ([KIT] if bench.shipped else [])
    for number, library in enumerate(libraries, 2):
        name = shown(bench.library) if library == PROJECT else f"the kit's {bench.shipped.name}"
        lines += [""] + _title(number, f"OpenSTA with {name}")
        lines += ["Each calculator's period error in percent, with the OpenSTA period of "
                  "the gated calculator"
                  + (" (the kit's Liberty is reported and gates nothing)"
                     if library == KIT else "")
                  + ". ccs_ceff falls back to dmp_ceff_elmore while the Liberty holds "
                  "no current tables.", ""]
        shown_gate = gate or calculators[0]
        rows = []
        for variant in bench.variants:
            loop = bench.timing(library, shown_gate).loops[variant.tag]
            rows.append((variant.tag, f"{loop.period * 1e3:.3f}", *(
                f"{bench.error(variant.tag, library, calculator):+.3f}"
                for calculator in calculators)))
        worst_row = ("worst", "", *(f"{worst(bench.errors(library, c))[1]:+.3f}"
                                    for c in calculators))
        lines += _simple_table(("ring", f"{shown_gate}_ps", *calculators), rows + [worst_row])

    if all(run.stages for run in bench.runs.values()):
        number = len(libraries) + 2
        shown_gate = gate or calculators[0]
        lines += [""] + _title(number, f"Stage trace with {shown_gate}")
        lines += ["Each stage's cell delay (input to output threshold), wire delay (output "
                  "to the next stage's input) and slews in ps, from a second ngspice run "
                  "that saves every stage's input and output (ng) and from OpenSTA with "
                  "the project's Liberty (sta). The edge is the one at the stage's input; "
                  "the rise rows follow the edge that rises at the opened net.", ""]
        rows = [row for variant in bench.variants
                for row in stage_rows(bench, variant, shown_gate)]
        lines += _simple_table(STAGE_HEADER, rows)
    jobs.write_lines(path, lines)


# ------------------------------------------------------------------------------
# Stored periods
# ------------------------------------------------------------------------------

STORED_KEYS = ("period", "spread", "falling", "first", "stop", "step", "cpu", "deck", "gate")


def write_stored(path: Path, bench: RingBench, made_from: dict[str, str], command: str
                 ) -> None:
    """The ngspice period of every ring beside its table, with what the deck
    was run at, for the retiming test."""
    lines = ["# " + "=" * 78,
             f"# {Path(path).name}  ngspice ring periods at {bench.corner}",
             "# " + "=" * 78, "", f"# Written by `{command}`; do not edit.", "",
             f'{"corner":<13} = "{bench.corner}"', f'{"ngspice":<13} = "{ngspice_name()}"',
             f'{"gate":<13} = "{bench.gate or ""}"', ""]
    lines += [f'{name:<13} = "{value}"' for name, value in made_from.items()]
    for variant in bench.variants:
        spice = bench.runs[variant.tag].spice
        gate = bench.error(variant.tag, PROJECT, bench.gate) if bench.gate else None
        lines += ["", f"[ring.{variant.tag}]",
                  f"period  = {spice.period!r}", f"spread  = {spice.spread!r}",
                  f"falling = {spice.falling!r}", f"first   = {spice.first!r}",
                  f"stop    = {spice.stop!r}", f"step    = {spice.step!r}",
                  f"cpu     = {round(spice.cpu, 2)!r}", f'deck    = "{spice.deck}"']
        if gate is not None:
            lines.append(f"gate    = {round(gate, 4)!r}")
    jobs.write_lines(path, lines)


@dataclass
class Stored:
    corner: str
    gate: str
    made_from: dict[str, str]
    rings: dict[str, dict]      # by ring tag


MADE_FROM = ("library", "cases", "spef", "deck", "tcl", "ngspice_build")


def read_stored(path: Path) -> Stored:
    path = Path(path)
    data = jobs.read_toml(path, RingError, "stored ring periods")
    corner, gate = data.get("corner"), data.get("gate")
    if not (isinstance(corner, str) and corner and isinstance(gate, str)):
        raise RingError(f"{path}: no corner or gate")
    made_from = {name: data.get(name) for name in MADE_FROM}
    for name, value in made_from.items():
        if not (isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value)):
            raise RingError(f"{path}: no {name} digest")
    rings = data.get("ring")
    if not (isinstance(rings, dict) and rings):
        raise RingError(f"{path}: no rings")
    for tag, entry in rings.items():
        wanted = set(STORED_KEYS) - ({"gate"} if not gate else set())
        if not (isinstance(entry, dict) and set(entry) == wanted):
            raise RingError(f"{path}: ring {tag} holds {sorted(entry)}, not {sorted(wanted)}")
        for name in wanted - {"deck"}:
            value = entry[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not np.isfinite(value):
                raise RingError(f"{path}: ring {tag} {name} is not a number")
        if not entry["period"] > 0:
            raise RingError(f"{path}: ring {tag} period is not positive")
    return Stored(corner, gate, made_from, rings)


def results_path(corner: str, root: Path = RESULTS) -> Path:
    return Path(root) / f"rings_{corner}.rst"


def stored_path(corner: str, root: Path = RESULTS) -> Path:
    return Path(root) / f"rings_{corner}.toml"


def library_path(corner: str, library_dir: Path = LIBRARIES) -> Path:
    return Path(library_dir) / f"tresk_sg13g2_{corner}.lib"


def ngspice_name() -> str:
    found = re.search(r"ngspice-\S+", jobs.ngspice_version())
    if found is None:
        raise RingError("ngspice prints no version")
    return found.group(0)


def digests(library: Path, parasitics: Path, cases: Path = CASES) -> dict[str, str]:
    return {"library": digest(library), "cases": digest(cases), "spef": digest(parasitics),
            "deck": digest(DECK), "tcl": sta.script_digest(SCRIPT),
            "ngspice_build": hashlib.sha256(jobs.ngspice_version().encode()).hexdigest()}


# ------------------------------------------------------------------------------
# Corner jobs
# ------------------------------------------------------------------------------

def command_line(corner: str, write: bool, cases: Path = CASES,
                 library_dir: Path = LIBRARIES) -> str:
    return paths.command_line(corner, write, cases, library_dir, "tresk rings", CASES)


@dataclass
class CornerJob:
    bench: RingBench
    results: Path               # under out
    stored: Path
    written: Path | None        # doc/results copy
    choice: str | None          # calculator the bench would choose, at the choosing corner

    @property
    def misses(self) -> list[str]:
        return self.bench.misses


CHOOSING_CORNER = "tt_25C_1p20V"


def corner_job(kit: kitmod.Kit, corner: str, out: Path, write: bool, workers: int | None,
               cases: Path = CASES, runs: Path = RUNS, library_dir: Path = LIBRARIES
               ) -> CornerJob:
    """Every ring of the cases at one corner; results go under out and, with
    write, into the project. Other cases or libraries are a development run,
    never written."""
    if write and not (Path(cases).resolve() == CASES.resolve()
                      and Path(library_dir).resolve() == LIBRARIES.resolve()):
        raise RingError("only the committed cases on the committed libraries are written")
    cells = characterise.load_cells(kit)
    params = load_rings(cells, cases)
    if write and params.sta.gate is None and corner != CHOOSING_CORNER:
        raise RingError(f"no gated calculator in {shown(cases)}; it is chosen at "
                        f"{CHOOSING_CORNER} first")
    library = library_path(corner, library_dir)
    chosen = variants(params.rings)
    bench = bench_corner(kit, corner, chosen, params, runs, workers, library)
    made_from = digests(library, bench.spef, cases)
    command = command_line(corner, write, cases, library_dir)
    results = results_path(corner, out)
    stored = stored_path(corner, out)
    write_results(results, bench, made_from, command)
    write_stored(stored, bench, made_from, command)
    written = None
    if write:
        written = results_path(corner)
        write_results(written, bench, made_from, command)
        write_stored(stored_path(corner), bench, made_from, command)
    choice = None
    if corner == CHOOSING_CORNER:
        choice = choose_gate({calculator: bench.errors(PROJECT, calculator)
                              for calculator in params.sta.calculators},
                             params.sta.calculators)
    return CornerJob(bench, results, stored, written, choice)


def run_corners(kit: kitmod.Kit, corner_name: str, out: Path, write: bool,
                workers: int | None, cases: Path = CASES, runs: Path = RUNS,
                library_dir: Path = LIBRARIES,
                done: Callable[[CornerJob], None] | None = None) -> jobs.CornersRun:
    return jobs.each_corner(characterise.corner_names(corner_name, kit), lambda name: corner_job(
        kit, name, out, write, workers, cases, runs, library_dir), done)


# ------------------------------------------------------------------------------
# Sign-off rows
# ------------------------------------------------------------------------------

def spec_figures(kit: kitmod.Kit, corner: str, out: Path, workers: int | None,
                 library_dir: Path = LIBRARIES) -> dict[str, float]:
    """The sign-off rings on the base routing afresh at one corner, timed with
    the gated calculator: each ring's error in percent by figure name."""
    cells = characterise.load_cells(kit)
    params = load_rings(cells)
    if params.sta.gate is None:
        raise RingError(f"no gated calculator in {shown(CASES)}")
    chosen = [Variant(params.ring(name), SPEC_ROUTING) for name in SPEC_RINGS]
    bench = bench_corner(kit, corner, chosen, params, Path(out) / "runs", workers,
                         library_path(corner, library_dir), "spec", (params.sta.gate,),
                         kit_liberty=False, trace=False)
    return {f"{variant.ring.name}_error_pct": bench.error(variant.tag, PROJECT, params.sta.gate)
            for variant in chosen}


# ------------------------------------------------------------------------------
# Committed results
# ------------------------------------------------------------------------------

def committed_problems(stored: Stored, params: Rings) -> list[str]:
    """Rings missing from or foreign to the stored periods, a gate other than
    the configured one, and a stored error past the bound."""
    expected = {variant.tag for variant in variants(params.rings)}
    problems = [f"{stored.corner}: {tag} has no stored period"
                for tag in sorted(expected - set(stored.rings))]
    problems += [f"{stored.corner}: {tag} is no ring of the cases"
                 for tag in sorted(set(stored.rings) - expected)]
    if stored.gate != (params.sta.gate or ""):
        problems.append(f"{stored.corner}: stored with gate {stored.gate or 'none'!r}, "
                        f"configured {params.sta.gate or 'none'!r}")
    problems += [f"{stored.corner}: {tag} stored {entry['gate']:+.3f}%, past the bound"
                 for tag, entry in sorted(stored.rings.items())
                 if "gate" in entry and misses_bound(entry["gate"])]
    return problems


def deck_problems(kit: kitmod.Kit, stored: Stored, params: Rings) -> list[str]:
    """Rings whose deck, written by the present code at the stored stop and
    step, has a digest other than the stored one."""
    cells = characterise.load_cells(kit)
    corner = kitmod.corners(kit_name=kit.name)[stored.corner]
    thresholds = liberty.thresholds(kit, corner)
    setting = Setting(kit, corner, thresholds, Path("unused"))
    chosen = [variant for variant in variants(params.rings) if variant.tag in stored.rings]
    trees = wire_trees(kit, chosen)
    problems = []
    for variant in chosen:
        entry = stored.rings[variant.tag]
        text = ring_deck(setting, variant, cells, trees, entry["stop"], entry["step"])
        if deck_digest(text) != entry["deck"]:
            problems.append(f"{stored.corner}: {variant.tag} deck differs from the one run")
    return problems


def retime(kit: kitmod.Kit, stored: Stored, params: Rings, library: Path, folder: Path
           ) -> dict[str, float]:
    """Each stored ring timed again with the present library and SPEF and the
    stored gate: its error against the stored ngspice period, by tag."""
    if not stored.gate:
        raise RingError(f"{stored.corner}: stored with no gated calculator")
    cells = characterise.load_cells(kit)
    chosen = [variant for variant in variants(params.rings) if variant.tag in stored.rings]
    trees = wire_trees(kit, chosen)
    netlist, parasitics = write_design(folder, chosen, cells, trees)
    loops = run_sta(library, chosen, cells, netlist, parasitics, stored.gate, params.sta,
                    Path(folder) / stored.gate)
    return {variant.tag: error_pct(loops[variant.tag].period * 1e-9,
                                   stored.rings[variant.tag]["period"])
            for variant in chosen}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def print_corner(job: CornerJob) -> None:
    bench = job.bench
    print(f"corner {bench.corner}: {len(bench.variants)} rings, {bench.made} ngspice rings "
          f"made and {bench.read} read, {bench.cpu:.0f} s of child CPU time, "
          f"{bench.wall:.0f} s")
    calculators = [t.calculator for t in bench.timings if t.library == PROJECT]
    libraries = [PROJECT] + ([KIT] if bench.shipped else [])
    print(f"{'ring':<28} {'ngspice ps':>11} {'cpu s':>6} "
          + " ".join(f"{name[:13]:>13}" for name in calculators) + "  library")
    for variant in bench.variants:
        spice = bench.runs[variant.tag].spice
        for library in libraries:
            print(f"{variant.tag:<28} {spice.period * 1e12:>11.2f} {spice.cpu:>6.1f} "
                  + " ".join(f"{bench.error(variant.tag, library, c):>+13.3f}"
                             for c in calculators) + f"  {library}")
    for library in libraries:
        print(f"{'worst':<28} {'':>11} {'':>6} "
              + " ".join(f"{worst(bench.errors(library, c))[1]:>+13.3f}"
                         for c in calculators) + f"  {library}")
    if job.choice is not None:
        print(f"least worst error at {bench.corner}: {job.choice}"
              + (f" (configured gate {bench.gate})" if bench.gate else " (no gate configured)"))
    for miss in job.misses:
        print(f"misses the bound: {miss}")
    print(f"wrote {job.results} and {job.stored}"
          + (f", and {job.written}" if job.written else ""))


def _run_corners(args) -> int:
    found = run_corners(kitmod.load_kit(), args.corner, args.out, args.write, args.jobs,
                        args.cases, args.runs, args.lib, done=print_corner)
    if len(found.jobs) > 1:
        print(f"all corners: {found.cpu:.0f} s of child CPU time, {found.wall:.0f} s")
    if found.misses:
        print(f"{len(found.misses)} rings miss the bound of {BOUND_PCT:g}%")
        return 1
    return 0


def _run_spec(args) -> int:
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("tresk: --spec runs under signoff, which sets SIGNOFF_CORNER", file=sys.stderr)
        return 2
    for name, value in spec_figures(kitmod.load_kit(), corner, jobs.writable(args.out),
                                    args.jobs).items():
        print(f"{name} = {value:.4f}")
    return 0


def _arguments(parser) -> None:
    paths.bench_arguments(parser, "build/rings", CASES,
                          "doc/results/rings_CORNER.rst and .toml")
    parser.add_argument("--spec", action="store_true",
                        help="the sign-off rings at $SIGNOFF_CORNER, as name = value")


def _rings(args) -> int:
    with jobs.progress("rings"):
        return _run_spec(args) if args.spec else _run_corners(args)


RINGS = jobs.Command("ring periods in ngspice and OpenSTA", _arguments, _rings)
