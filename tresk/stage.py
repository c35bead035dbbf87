# ==============================================================================
# stage.py  Reduced models of a driven net against its ladder
# ==============================================================================

from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from . import jobs, ladder, liberty, reduce, waveform
from . import kit as kitmod
from .driver import BOUND_PCT, BOUND_PS, Edge, ratio, worst
from .extract import Tree
from .kit import Kit, Thresholds

START = ladder.START


class StageError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

@dataclass
class SinkResult:
    case: str
    source: float       # ohm
    slew: float         # s, Liberty transition of the input
    sink: str
    ladder: Edge
    model: Edge
    wire: float         # s, near end to sink in the ladder
    elmore: float       # s, wire alone
    two_moment: float   # s, wire alone

    @property
    def delay_ratio(self) -> float:
        return ratio(self.model.delay, self.ladder.delay)

    @property
    def slew_ratio(self) -> float:
        return ratio(self.model.transition, self.ladder.transition)

    @property
    def stage_ratio(self) -> float:
        return max(self.delay_ratio, self.slew_ratio)

    @property
    def elmore_ratio(self) -> float:
        return ratio(self.elmore, self.wire)

    @property
    def two_moment_ratio(self) -> float:
        return ratio(self.two_moment, self.wire)


@dataclass
class NearResult:
    case: str
    source: float
    slew: float
    ladder: Edge
    pi: Edge            # the pi model in ngspice
    model: Edge         # the stage model's near end, computed

    @property
    def pi_ratio(self) -> float:
        return max(ratio(self.pi.delay, self.ladder.delay),
                   ratio(self.pi.transition, self.ladder.transition))


def _measured(time, value, t_input, vdd, thresholds: Thresholds, name: str) -> Edge:
    lower, upper = thresholds.slew_levels("rise")
    at = waveform.crossing(time, value, thresholds.output("rise") * vdd, "rise",
                           after=START, name=name)
    measured, _, _ = waveform.slew(time, value, lower * vdd, upper * vdd, "rise",
                                   after=START, name=name)
    waveform.settled(value, vdd, vdd, 0.01, name=name)
    return Edge(at - t_input, thresholds.liberty_slew(measured))


def _modelled(model: reduce.Stage, node: int, duration: float,
              thresholds: Thresholds) -> Edge:
    lower, upper = thresholds.slew_levels("rise")
    t_input = thresholds.input("rise") * duration
    at = model.crossing(node, duration, thresholds.output("rise"))
    measured = model.crossing(node, duration, upper) - model.crossing(node, duration, lower)
    return Edge(at - t_input, thresholds.liberty_slew(measured))


def run_point(kit: Kit, tree: Tree, source: float, slew: float, vdd: float,
              thresholds: Thresholds, folder: Path) -> tuple[list[SinkResult], NearResult]:
    """One ramp (Liberty transition slew, s) through source (ohm) on the ladder and
    on the pi model, against the stage model and the wire-alone metrics."""
    model = reduce.stage(tree, source)
    alone = reduce.moments(tree)
    duration = thresholds.ramp(slew, "rise")
    built = ladder.ramp_deck(tree, source, duration, vdd,
                             f"ramp {slew * 1e12:g} ps through {source:g} ohm", model.pi)
    found = ladder.simulate(kit, built, folder)
    time = found["time"]
    try:
        t_input = waveform.crossing(time, found["v(in)"], thresholds.input("rise") * vdd,
                                    "rise", name="in")
        near = _measured(time, found["v(near)"], t_input, vdd, thresholds, "near")
        near_pi = _measured(time, found["v(nearpi)"], t_input, vdd, thresholds, "near of pi")
        sinks = []
        for sink, vector in zip(tree.sinks, built.sinks):
            node = tree.sinks[sink]
            measured = _measured(time, found[f"v({vector})"], t_input, vdd, thresholds, sink)
            sinks.append(SinkResult(tree.name, source, slew, sink, measured,
                                    _modelled(model, node, duration, thresholds),
                                    measured.delay - near.delay, reduce.elmore(alone, node),
                                    reduce.two_moment(alone, node)))
    except waveform.WaveformError as error:
        raise StageError(f"{folder}: {error}") from None
    return sinks, NearResult(tree.name, source, slew, near, near_pi,
                             _modelled(model, 0, duration, thresholds))


# ------------------------------------------------------------------------------
# Break lengths
# ------------------------------------------------------------------------------

def break_length(points: list[tuple[float, float]]) -> float | None:
    """Shortest length (um) whose ratio exceeds 1, from (length, ratio) pairs."""
    over = [length for length, value in points if value > 1]
    return min(over) if over else None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@dataclass
class FailedPoint:
    """A point that did not run."""
    case: str
    source: float       # ohm
    slew: float         # ns
    error: Exception


@dataclass
class BreakRow:
    """Shortest straight length (um) of one layer at which each wire-alone metric
    leaves the bound, None where none does."""
    layer: str
    source: float       # ohm
    slew: float         # ns
    elmore: float | None
    two_moment: float | None


@dataclass
class Bench:
    values: str
    thresholds: str
    vdd: float
    runs: int
    seconds: float
    workers: int
    failed: list[FailedPoint]
    sinks: list[SinkResult]
    nears: list[NearResult]
    breaks: list[BreakRow]
    csv: Path | None = None
    worst: SinkResult | None = None
    worst_ratio: float = 0.0
    worst_near: NearResult | None = None
    near_ratio: float = 0.0
    against_pi: float = 0.0             # s, greatest stage model against pi model
    delay_error_pct: float = 0.0
    slew_error_pct: float = 0.0

    @property
    def missed(self) -> list[SinkResult]:
        return [row for row in self.sinks if row.stage_ratio > 1]

    @property
    def passed(self) -> bool:
        return not self.failed and not self.missed


def error_pct(model: float, reference: float) -> float:
    return 100 * abs(model / reference - 1)


# The rows carry each slew in seconds, scaled from the settings' nanoseconds, so
# a row is matched to its settings slew within a relative tolerance and never
# by float equality.
SLEW_MATCH = 1e-6


def slew_index(slew: float, slews: list[float]) -> int:
    """Index of the settings slew (ns) that a row's slew (s) stands for."""
    found = [index for index, value in enumerate(slews)
             if abs(slew - value * 1e-9) <= SLEW_MATCH * value * 1e-9]
    if len(found) != 1:
        raise StageError(f"slew {slew * 1e12:.6g} ps matches {len(found)} slews of the "
                         f"settings ({', '.join(f'{value:g}' for value in slews)} ns), "
                         f"not one")
    return found[0]


def break_rows(cases: list, sinks: list[SinkResult], sources: ladder.Sources) -> list[BreakRow]:
    """Break lengths of each straight layer under every source and slew."""
    lengths = {case.name: case.length for case in cases}
    layers = sorted({case.layers[0] for case in cases if case.family == "straight"})
    indices = [slew_index(row.slew, sources.slews) for row in sinks]
    rows = []
    for layer in layers:
        members = {case.name for case in cases
                   if case.family == "straight" and case.layers[0] == layer}
        for resistance in sources.resistances:
            for index, slew in enumerate(sources.slews):
                found = [row for row, at in zip(sinks, indices) if row.case in members
                         and row.source == resistance and at == index]
                elmore, two_moment = (break_length([(lengths[row.case], getattr(row, key))
                                                    for row in found])
                                      for key in ("elmore_ratio", "two_moment_ratio"))
                rows.append(BreakRow(layer, resistance, slew, elmore, two_moment))
    return rows


CSV_HEAD = ("case,source_ohm,slew_ps,sink,ladder_delay_ps,model_delay_ps,ladder_slew_ps,"
            "model_slew_ps,wire_delay_ps,elmore_ps,d2m_ps")


def write_csv(path: Path, sinks: list[SinkResult]) -> None:
    lines = [CSV_HEAD]
    for row in sinks:
        lines.append(",".join([row.case, f"{row.source:g}", f"{row.slew * 1e12:g}", row.sink]
                              + [f"{value * 1e12:.6g}" for value in
                                 (row.ladder.delay, row.model.delay, row.ladder.transition,
                                  row.model.transition, row.wire, row.elmore,
                                  row.two_moment)]))
    Path(path).write_text("\n".join(lines) + "\n")


# A point fails when its run or its measurement does; any other exception is a
# fault of the code and stops the bench rather than standing as a failed point.
POINT_FAILURES = (StageError, ladder.LadderError, reduce.ReductionError)


def failed_points(points: list[tuple[str, float, float]], results: list) -> list[FailedPoint]:
    """The points whose run or measurement failed; a code error fails the bench."""
    failed = []
    for (name, resistance, slew), result in zip(points, results):
        if isinstance(result, POINT_FAILURES):
            failed.append(FailedPoint(name, resistance, slew, result))
        elif isinstance(result, Exception):
            raise StageError(f"{name} {resistance:g} ohm {slew:g} ns: code error "
                             f"{type(result).__name__}: {result}") from result
    return failed


def run_bench(cases_file: Path, gds: Path, settings: Path, record: Path, out: Path,
              only: list[str] | None = None, workers: int | None = None,
              value_name: str | None = None) -> Bench:
    """Every case, or those named in only, at its recorded section count under
    every source and slew of the settings, in ngspice and in the stage model."""
    began = time.monotonic()
    found = ladder.case_set(cases_file, gds, value_name)
    cases = found.cases
    if only:
        unknown = [name for name in only if name not in found.names]
        if unknown:
            raise StageError(f"no cases {unknown} in {cases_file}")
        cases = [case for case in cases if case.name in only]
    counts = ladder.read_record(record, found.names, values=found.values.name)
    sources = ladder.load_sources(settings)
    corner = kitmod.corner(ladder.CORNER)
    thresholds = liberty.thresholds(found.kit, corner)
    trees = {case.name: found.tree(case.name, counts[case.name]) for case in cases}

    points = [(case.name, resistance, slew) for case in cases
              for resistance in sources.resistances for slew in sources.slews]

    def task(name, resistance, slew):
        folder = Path(out) / name / f"r{resistance:g}_s{slew * 1e3:g}ps"
        return run_point(found.kit, trees[name], resistance, slew * 1e-9, corner.vdd,
                         thresholds, folder)

    results = jobs.run_all([lambda point=point: task(*point) for point in points], workers)
    bench = Bench(found.values.name, thresholds.source, corner.vdd, len(points), 0.0,
                  jobs.workers(workers), failed_points(points, results), [], [], [])
    if bench.failed:
        bench.seconds = time.monotonic() - began
        return bench

    bench.sinks = [row for sinks, _ in results for row in sinks]
    bench.nears = [near for _, near in results]
    bench.breaks = break_rows(cases, bench.sinks, sources)
    Path(out).mkdir(parents=True, exist_ok=True)
    bench.csv = Path(out) / "stage.csv"
    write_csv(bench.csv, bench.sinks)

    bench.worst, bench.worst_ratio = worst(bench.sinks, lambda row: row.stage_ratio)
    bench.worst_near, bench.near_ratio = worst(bench.nears, lambda near: near.pi_ratio)
    _, bench.against_pi = worst(bench.nears, lambda near: abs(near.model.delay - near.pi.delay))
    bench.delay_error_pct = max(error_pct(row.model.delay, row.ladder.delay)
                                for row in bench.sinks)
    bench.slew_error_pct = max(error_pct(row.model.transition, row.ladder.transition)
                               for row in bench.sinks)
    bench.seconds = time.monotonic() - began
    return bench


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _ps(value: float) -> str:
    return f"{value * 1e12:>9.3f}"


def _pct(model: float, reference: float) -> str:
    return f"{100 * (model / reference - 1):>+8.2f}"


def _length(value: float | None) -> str:
    return f"{'none' if value is None else f'{value:g}':>8}"


def _stage_arguments(parser) -> None:
    ladder.bench_arguments(parser, "build/stage")
    parser.add_argument("--only", nargs="+", default=None, metavar="CASE")


def _stage(args) -> int:
    bench = run_bench(args.cases, args.gds, args.settings, args.record, args.out, args.only,
                      args.jobs, args.values)
    for point in bench.failed:
        print(f"{point.case} {point.source:g} ohm {point.slew:g} ns: did not run, {point.error}")
    if bench.failed:
        print(f"stage bench failed: {len(bench.failed)} of {bench.runs} runs did not run")
        return 1

    print(f"stage model against the ladder: ideal rising ramp through a resistance, "
          f"{bench.values} values, thresholds of {Path(bench.thresholds).name}, "
          f"{bench.vdd:g} V")
    print(f"bound {BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger; "
          f"wire delay is near end to sink in the ladder")
    print(f"{'case':<28} {'ohm':>5} {'slew':>5} {'sink':<5} {'delay ps':>9} {'model':>9} "
          f"{'err %':>8} {'slew ps':>9} {'model':>9} {'err %':>8} {'wire ps':>9} "
          f"{'Elmore':>8} {'D2M':>8}")
    for row in bench.sinks:
        print(f"{row.case:<28} {row.source:>5g} {row.slew * 1e12:>5g} {row.sink:<5} "
              f"{_ps(row.ladder.delay)} {_ps(row.model.delay)} "
              f"{_pct(row.model.delay, row.ladder.delay)} {_ps(row.ladder.transition)} "
              f"{_ps(row.model.transition)} {_pct(row.model.transition, row.ladder.transition)} "
              f"{_ps(row.wire)} {_pct(row.elmore, row.wire) if row.wire > 0 else '':>8} "
              f"{_pct(row.two_moment, row.wire) if row.wire > 0 else '':>8}")
    print()

    print("near end: pi model in ngspice against the ladder, and the computed stage model "
          "against the pi model in ngspice")
    print(f"{'case':<28} {'ohm':>5} {'slew':>5} {'delay ps':>9} {'pi':>9} {'err %':>8} "
          f"{'slew ps':>9} {'pi':>9} {'err %':>8} {'model-pi ps':>11}")
    for near in bench.nears:
        print(f"{near.case:<28} {near.source:>5g} {near.slew * 1e12:>5g} "
              f"{_ps(near.ladder.delay)} {_ps(near.pi.delay)} "
              f"{_pct(near.pi.delay, near.ladder.delay)} {_ps(near.ladder.transition)} "
              f"{_ps(near.pi.transition)} {_pct(near.pi.transition, near.ladder.transition)} "
              f"{abs(near.model.delay - near.pi.delay) * 1e12:>11.4f}")
    print()

    if bench.breaks:
        print("shortest straight length (um) at which each wire-alone metric leaves the bound")
        print(f"{'layer':<10} {'ohm':>5} {'slew':>5} {'Elmore':>8} {'D2M':>8}")
        for found in bench.breaks:
            print(f"{found.layer:<10} {found.source:>5g} {found.slew * 1e3:>5g} "
                  f"{_length(found.elmore)} {_length(found.two_moment)}")
        print()

    row, near = bench.worst, bench.worst_near
    print(f"worst stage-model point: {row.case} {row.sink}, {row.source:g} ohm, "
          f"{row.slew * 1e12:g} ps (delay {100 * (row.model.delay / row.ladder.delay - 1):+.2f}%, "
          f"slew {100 * (row.model.transition / row.ladder.transition - 1):+.2f}%)")
    print(f"worst pi near end: {near.case}, {near.source:g} ohm, {near.slew * 1e12:g} ps")
    print(f"stage_ratio = {bench.worst_ratio:.6g}")
    print(f"stage_delay_error_pct = {bench.delay_error_pct:.6g}")
    print(f"stage_slew_error_pct = {bench.slew_error_pct:.6g}")
    print(f"pi_near_ratio = {bench.near_ratio:.6g}")
    print(f"stage_against_pi_ps = {bench.against_pi * 1e12:.6g}")
    print(f"wrote {bench.csv}")
    print(f"{bench.runs} ngspice runs in {bench.seconds:.1f} s on {bench.workers} workers")
    missed = bench.missed
    if missed:
        print(f"stage model misses the bound on {len(missed)} of {len(bench.sinks)} sink points: "
              + ", ".join(f"{row.case} {row.sink} {row.source:g} ohm {row.slew * 1e12:g} ps"
                          for row in missed))
    else:
        print(f"stage model within the bound on all {len(bench.sinks)} sink points")
    return 0 if bench.passed else 1


STAGE = jobs.Command("reduced models of every case against its ladder", _stage_arguments,
                     _stage)
