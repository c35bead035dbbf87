# ==============================================================================
# drivers.py  Driver-model bench: fit, held-out playback and results of a corner
# ==============================================================================

from __future__ import annotations

import hashlib
import math
import re
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import (characterise, driver, extract, jobs, kit as kitmod, ladder, layout, playback,
               reduce)
from .characterise import ArcSpec, CellSpec, Setting
from .stage import BOUND_PCT, BOUND_PS

ROOT = kitmod.ROOT
HELDOUT = ROOT / "tests" / "cases" / "heldout.toml"
CASES = ROOT / "tests" / "cases" / "wires.toml"
CASE_GDS = ROOT / "tests" / "cases" / "wires"
TABLES = ROOT / "lib" / "drivers"
RESULTS = ROOT / "doc" / "results"
DECKS = [characterise.DECKS / "arc.sp", playback.TEMPLATE]
EDGES = ("rise", "fall")

# The CI sample: sg13g2_buf_8, both edges, at the fastest slew on the shortest
# and the longest held-out wires, and the 10% branch sink (design review R2-3)
SAMPLE_CORNER = "tt_25C_1p20V"
SAMPLE_CELL = "sg13g2_buf_8"
SAMPLE_POINTS = [(0.005, "straight_metal1_2um"), (0.005, "straight_metal1_5000um"),
                 (0.005, "straight_metal5_5000um"), (0.1118, "branch_metal2_500um_2sinks")]
MISSES = "driver model misses the bound"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Held-out set
# ------------------------------------------------------------------------------

def load_heldout(path: Path = HELDOUT, known: list[str] | None = None) -> list[tuple[float, str]]:
    """(slew ns, case) of every held-out point, in file order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: held-out set missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    found = []
    for entry in data.get("point", []):
        slew, cases = entry.get("slew"), entry.get("cases")
        if not (isinstance(slew, (int, float)) and not isinstance(slew, bool) and slew > 0
                and math.isfinite(slew)):
            raise BenchError(f"{path}: held-out slew {slew!r} is not a positive number")
        if not (isinstance(cases, list) and cases and all(isinstance(c, str) for c in cases)):
            raise BenchError(f"{path}: held-out point at {slew} ns lists no cases")
        for case in cases:
            if known is not None and case not in known:
                raise BenchError(f"{path}: held-out case {case} is not a wire case")
            if (float(slew), case) in found:
                raise BenchError(f"{path}: {case} at {slew} ns is listed twice")
            found.append((float(slew), case))
    if not found:
        raise BenchError(f"{path}: no held-out points")
    return found


def case_trees(names: list[str], kit: kitmod.Kit) -> dict[str, extract.Tree]:
    """Trees of the named wire cases at each case's recorded section count."""
    stack = layout.read_stack(kit.path("tech_lef"))
    layer_map = layout.read_layer_map(kit.path("layer_map"))
    values = kitmod.wire_values(kit)
    cases = layout.load_cases(CASES)
    known = [case.name for case in cases]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"no wire cases {unknown} in {CASES}")
    chosen = [case for case in cases if case.name in names]
    counts = ladder.read_record(ladder.RECORD, [case.name for case in chosen])
    return {case.name: tree for case, tree in
            extract.extract_cases(chosen, CASE_GDS, stack, layer_map, values, counts)}


# ------------------------------------------------------------------------------
# Playback of one point
# ------------------------------------------------------------------------------

@dataclass
class Played:
    cell: str
    arc: str
    out_edge: str
    slew: float                 # ns
    case: str
    load: float                 # pF, total capacitance of the tree
    effective: float | None     # pF
    rows: list[playback.Row] = field(default_factory=list)
    note: str = ""              # why a point outside the range was not played

    @property
    def in_range(self) -> bool:
        return bool(self.rows) and all(row.in_range for row in self.rows)

    def sinks(self) -> list[playback.Row]:
        return [row for row in self.rows if row.node != playback.NEAR]

    @property
    def ratio(self) -> float:
        """Worst error over the bound of any sink, of the playback and the model."""
        return max(max(row.playback_ratio, row.model_ratio) for row in self.sinks())


def play_point(setting: Setting, cell: CellSpec, arc: ArcSpec, out_edge: str, slew: float,
               tree: extract.Tree, table: driver.Table, limits: playback.Range,
               folder: Path, level: float = driver.CHARGE_LEVEL) -> Played:
    """Effective capacitance on the pi model, matched at level (a share of the
    swing), the table's driver there, and the cell and its driver on the case's
    ladder."""
    pi = reduce.pi_model(reduce.moments(tree))
    load = tree.total_cap * 1e-3
    found = Played(cell.name, arc.label, out_edge, slew, tree.name, load, None)
    try:
        effective, _ = driver.effective_capacitance(pi, table, slew, level)
        start, duration, resistance = table.at(slew, effective)
    except driver.DriverError as error:
        # a load past max_capacitance may settle past the table; that point is
        # outside the driver's range and is reported as such
        if load > limits.max_capacitance and "outside the driver table" in str(error):
            found.note = f"not played: {error}"
            return found
        raise
    found.effective = effective
    model = playback.Driver(start * 1e-9, duration * 1e-9, resistance * 1e3)
    found.rows = playback.run_point(setting, cell, arc, arc.input_edge(out_edge), slew * 1e-9,
                                    tree, model, limits, folder)
    return found


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

@dataclass
class CornerBench:
    corner: str
    fits: list[driver.ArcFit]
    played: list[Played]
    fit_runs: int
    play_runs: int
    cpu: float          # s of ngspice and other child CPU time
    wall: float         # s


def _child_cpu() -> float:
    return characterise._child_cpu()


def bench_corner(kit: kitmod.Kit, corner_name: str, cells: list[str] | None, folder: Path,
                 workers: int | None, points: list[tuple[float, str]] | None = None,
                 library: Path | None = None,
                 level: float = driver.CHARGE_LEVEL) -> CornerBench:
    """Fit every ring arc and edge of the cells at one corner and play every
    held-out point back."""
    began, cpu_began = time.monotonic(), _child_cpu()
    if characterise.corner_names(corner_name, kit) != [corner_name]:
        raise BenchError(f"bench_corner takes one corner, not {corner_name!r}")
    corner = kitmod.corners(kit_name=kit.name)[corner_name]
    library = Path(library) if library else ROOT / "lib" / f"{characterise.library_name(corner_name)}.lib"
    if not library.is_file():
        raise BenchError(f"{library}: library of {corner_name} missing")
    thresholds = kitmod.thresholds(kit, corner)
    specs = characterise.load_cells(kit, cells)
    count = jobs.workers(workers)
    jobs.writable(Path(folder) / corner_name)
    setting = Setting(kit, corner, thresholds, Path(folder) / corner_name, count,
                      slots=threading.BoundedSemaphore(count))
    points = load_heldout(HELDOUT) if points is None else points
    trees = case_trees(sorted({case for _, case in points}), kit)

    # fits, cells side by side under one pool of ngspice slots
    outcomes = jobs.run_all([lambda spec=spec: driver.fit_cells(setting, [spec], library)
                             for spec in specs.values()], len(specs))
    fits = []
    for outcome in outcomes:
        if isinstance(outcome, Exception):
            raise outcome
        fits += outcome
    fit_runs = sum(len(fit.table.slews) + len(fit.table.slews) - 1 for fit in fits)

    # playback of every held-out point
    tables = {(fit.cell, fit.arc.label, fit.out_edge): fit.table for fit in fits}
    tasks = []
    for spec in specs.values():
        limits = playback.Range(driver.max_capacitance(library, spec.name),
                                characterise.load_settings()["grid"]["slew_max"])
        for arc in driver.ring_arcs(spec):
            for out_edge in EDGES:
                for slew, case in points:
                    run = (Path(folder) / corner_name / spec.name
                           / f"play_{arc.label}_{out_edge}_{slew * 1e3:.5g}ps_{case}")
                    tasks.append(lambda spec=spec, arc=arc, out_edge=out_edge, slew=slew,
                                 case=case, limits=limits, run=run: play_point(
                                     setting, spec, arc, out_edge, slew, trees[case],
                                     tables[(spec.name, arc.label, out_edge)], limits, run,
                                     level))
    played = []
    for outcome in jobs.run_all(tasks, count):
        if isinstance(outcome, Exception):
            raise outcome
        played.append(outcome)
    return CornerBench(corner_name, fits, played, fit_runs,
                       sum(1 for point in played if point.rows),
                       _child_cpu() - cpu_began, time.monotonic() - began)


# ------------------------------------------------------------------------------
# Digests
# ------------------------------------------------------------------------------

def digest(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing, no digest")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def digests(library: Path, tables: Path | None) -> dict[str, str]:
    """What a corner's results were made from; with no tables file (every arc
    left out) the tables' digest is that of no bytes."""
    decks = hashlib.sha256(b"".join(Path(deck).read_bytes() for deck in DECKS)).hexdigest()
    return {"library": digest(library),
            "tables": digest(tables) if tables else hashlib.sha256(b"").hexdigest(),
            "decks": decks, "heldout": digest(HELDOUT)}


# ------------------------------------------------------------------------------
# Results of a corner
# ------------------------------------------------------------------------------

@dataclass
class ArcResult:
    cell: str
    arc: str
    edge: str           # output edge
    inside: int         # points in range
    outside: int        # points out of range
    ratio: float        # worst error over the bound in range
    playback: tuple[float, float]   # worst delay and slew error of the playback, %
    model: tuple[float, float]      # the same of the stage model, %
    case: str           # case and slew of the worst point
    slew: float
    between: float      # worst lumped error over the bound between the fit grid


def _pct(value: float, reference: float) -> float:
    return 100.0 * (value - reference) / reference


def _signed_worst(values: list[float]) -> float:
    """The value of greatest size, the first among equals."""
    return max(values, key=abs) if values else 0.0


def arc_results(bench: CornerBench) -> list[ArcResult]:
    found = []
    for fit in bench.fits:
        mine = [point for point in bench.played if point.cell == fit.cell
                and point.arc == fit.arc.label and point.out_edge == fit.out_edge]
        inside = [point for point in mine if point.in_range]
        if not inside:
            raise BenchError(f"{fit.cell} {fit.arc.label} {fit.out_edge}: no held-out point "
                             f"lies inside the driver's range")
        worst = max(inside, key=lambda point: point.ratio)
        rows = [row for point in inside for row in point.sinks()]
        found.append(ArcResult(
            fit.cell, fit.arc.label, fit.out_edge, len(inside), len(mine) - len(inside),
            worst.ratio,
            (_signed_worst([_pct(r.playback.delay, r.transistor.delay) for r in rows]),
             _signed_worst([_pct(r.playback.transition, r.transistor.transition) for r in rows])),
            (_signed_worst([_pct(r.model.delay, r.transistor.delay) for r in rows]),
             _signed_worst([_pct(r.model.transition, r.transistor.transition) for r in rows])),
            worst.case, worst.slew, fit.between.ratio if fit.between else float("nan")))
    return found


def case_results(bench: CornerBench) -> list[tuple[str, float, int, int, float, str]]:
    """(case, slew, in range, out of range, worst ratio in range, where) by point."""
    found = []
    keys = []
    for point in bench.played:
        if (point.case, point.slew) not in keys:
            keys.append((point.case, point.slew))
    for case, slew in keys:
        mine = [p for p in bench.played if p.case == case and p.slew == slew]
        inside = [p for p in mine if p.in_range]
        if inside:
            worst = max(inside, key=lambda p: p.ratio)
            where = f"{worst.cell} {worst.arc} {worst.out_edge}"
            found.append((case, slew, len(inside), len(mine) - len(inside), worst.ratio, where))
        else:
            found.append((case, slew, 0, len(mine), float("nan"), ""))
    return found


HEADER_ARCS = ("cell", "arc", "edge", "in", "out", "ratio", "play_d%", "play_s%", "model_d%",
               "model_s%", "between", "case", "slew_ns")
HEADER_CASES = ("case", "slew_ns", "in", "out", "ratio", "worst_arc")


def _simple_table(header: tuple[str, ...], rows: list[tuple[str, ...]]) -> list[str]:
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def write_results(path: Path, bench: CornerBench, made_from: dict[str, str],
                  command: str) -> None:
    """One short results table of a corner, with the digests it was made from."""
    arcs = arc_results(bench)
    cases = case_results(bench)
    outside = [p for p in bench.played if not p.in_range]
    title = f"Driver models at {bench.corner}"
    lines = [f".. Written by `{command}`; do not edit.", "", title, "=" * len(title), "",
             f"Bound: {BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger, on every "
             f"sink's delay and slew, of the driver model played back in ngspice and of "
             f"the stage model, against the cell's transistor netlist on the same ladder. "
             f"A ratio is the worst error over that bound; above 1 misses.", "",
             f"Runs: {bench.fit_runs} fit runs and {bench.play_runs} playback runs, "
             f"{bench.cpu:.0f} s of child CPU time, {bench.wall:.0f} s wall.", "",
             "Made from:", ""]
    lines += [f"- {name} sha256 {value}" for name, value in made_from.items()]
    lines += ["", "1. Worst held-out error of each arc and output edge", "-" * 52, ""]
    lines += _simple_table(HEADER_ARCS, [(
        a.cell, a.arc, a.edge, str(a.inside), str(a.outside), f"{a.ratio:.3f}",
        f"{a.playback[0]:+.2f}", f"{a.playback[1]:+.2f}", f"{a.model[0]:+.2f}",
        f"{a.model[1]:+.2f}", f"{a.between:.3f}", a.case, f"{a.slew:g}") for a in arcs])
    lines += ["", "2. Worst held-out error of each case and slew", "-" * 45, ""]
    lines += _simple_table(HEADER_CASES, [(
        case, f"{slew:g}", str(inside), str(out), "-" if math.isnan(ratio) else f"{ratio:.3f}",
        where.replace(" ", ":") or "-") for case, slew, inside, out, ratio, where in cases])
    lines += ["", "3. Points outside the driver's range", "-" * 36, ""]
    if outside:
        lines += ["Reported, gating nothing (design review DR-4).", ""]
        for p in outside:
            figure = f"ratio {p.ratio:.3f}" if p.rows else p.note
            lines.append(f"- {p.cell} {p.arc} {p.out_edge} {p.slew:g} ns {p.case}, "
                         f"{p.load * 1e3:.4g} fF: {figure}")
    else:
        lines.append("None.")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class ReadResults:
    corner: str
    made_from: dict[str, str]
    arcs: dict[tuple[str, str, str], float]     # worst ratio in range
    between: dict[tuple[str, str, str], float]  # worst lumped ratio between the grid
    cases: dict[tuple[str, float], float]


def _table_rows(lines: list[str], start: int, header: tuple[str, ...],
                path: Path) -> tuple[list[list[str]], int]:
    """Rows of the simple table that begins at or after start."""
    index = start
    while index + 2 < len(lines) and not (lines[index].startswith("==")
                                          and tuple(lines[index + 1].split()) == header
                                          and lines[index + 2] == lines[index]):
        index += 1
    if index + 2 >= len(lines):
        raise BenchError(f"{path}: table with columns {' '.join(header)} missing")
    rows, index = [], index + 3
    while index < len(lines) and not lines[index].startswith("="):
        cells = lines[index].split()
        if len(cells) != len(header):
            raise BenchError(f"{path}:{index + 1}: cannot read '{lines[index][:60]}'")
        rows.append(cells)
        index += 1
    if index >= len(lines):
        raise BenchError(f"{path}: table with columns {' '.join(header)} is not closed")
    return rows, index + 1


def read_results(path: Path) -> ReadResults:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: driver results missing")
    lines = path.read_text().splitlines()
    title = next((line for line in lines if line.startswith("Driver models at ")), None)
    if title is None:
        raise BenchError(f"{path}: no title naming the corner")
    made_from = dict(re.findall(r"^- (\w+) sha256 ([0-9a-f]{64})$", "\n".join(lines), re.M))
    if set(made_from) != {"library", "tables", "decks", "heldout"}:
        raise BenchError(f"{path}: digests of {sorted(made_from)}, not of the library, "
                         f"tables, decks and held-out set")
    arc_rows, after = _table_rows(lines, 0, HEADER_ARCS, path)
    case_rows, _ = _table_rows(lines, after, HEADER_CASES, path)
    arcs, between, cases = {}, {}, {}
    try:
        for row in arc_rows:
            key = (row[0], row[1], row[2])
            if key in arcs:
                raise BenchError(f"{path}: {key} is listed twice")
            ratio, grid = float(row[5]), float(row[10])
            if not (math.isfinite(ratio) and math.isfinite(grid)):
                raise ValueError(f"{row[5]} or {row[10]}")
            arcs[key], between[key] = ratio, grid
        for row in case_rows:
            cases[(row[0], float(row[1]))] = float("nan") if row[4] == "-" else float(row[4])
    except ValueError as error:
        raise BenchError(f"{path}: a figure cannot be read ({error})") from None
    return ReadResults(title[len("Driver models at "):].strip(), made_from, arcs, between,
                       cases)


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def tables_path(corner: str, root: Path = TABLES) -> Path:
    return Path(root) / f"{corner}.toml"


def results_path(corner: str, root: Path = RESULTS) -> Path:
    return Path(root) / f"drivers_{corner}.rst"


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

@dataclass
class CornerJob:
    bench: CornerBench
    arcs: list[ArcResult]
    tables: Path
    results: Path
    misses: list[str]           # arcs left out of the tables, with their figures


def misses_of(arcs: list[ArcResult]) -> list[tuple[tuple[str, str, str], str]]:
    """Arcs whose held-out error or between-grid error passes the bound."""
    found = []
    for a in arcs:
        reasons = []
        if a.ratio > 1:
            reasons.append(f"held-out ratio {a.ratio:.3f} ({a.case} at {a.slew:g} ns; playback "
                           f"{a.playback[0]:+.2f}% delay, {a.playback[1]:+.2f}% slew; model "
                           f"{a.model[0]:+.2f}%, {a.model[1]:+.2f}%)")
        if not a.between <= 1:
            reasons.append(f"between-grid ratio {a.between:.3f}")
        if reasons:
            found.append(((a.cell, a.arc, a.edge), "; ".join(reasons)))
    return found


def corner_job(kit: kitmod.Kit, corner: str, cells: list[str] | None, out: Path,
               write: bool, workers: int | None, command: str, points: Path = HELDOUT,
               level: float = driver.CHARGE_LEVEL) -> CornerJob:
    """Bench one corner; write its tables, leaving out every arc that misses,
    and its results table, into the project (write) or under out. Another
    points file or level is a development run, never written."""
    if write and (Path(points).resolve() != HELDOUT.resolve() or level != driver.CHARGE_LEVEL):
        raise BenchError("only the held-out set at the fixed charge level is written")
    if write and cells is not None and sorted(cells) != sorted(characterise.load_cells(kit)):
        raise BenchError("a corner's tables are written for every cell at once, not for "
                         f"{', '.join(cells)}")
    bench = bench_corner(kit, corner, cells, out / "runs", workers,
                         load_heldout(points, None), level=level)
    arcs = arc_results(bench)
    missed = misses_of(arcs)
    left = {key for key, _ in missed}
    kept = [fit for fit in bench.fits if (fit.cell, fit.arc.label, fit.out_edge) not in left]
    tables = tables_path(corner, TABLES if write else out / "tables")
    results = results_path(corner, RESULTS if write else out / "results")
    if kept:
        driver.write_tables(kept, tables, corner, command)
    elif tables.exists():
        tables.unlink()
    library = ROOT / "lib" / f"{characterise.library_name(corner)}.lib"
    made_from = digests(library, tables if kept else None)
    write_results(results, bench, made_from, command)
    return CornerJob(bench, arcs, tables, results,
                     [f"{' '.join(key)}: {reason}" for key, reason in missed])


SAMPLE_COLUMNS = ("cell", "arc", "edge", "slew_ns", "case", "node", "in_range",
                  "transistor_delay_ps", "transistor_slew_ps", "playback_delay_ps",
                  "playback_slew_ps", "model_delay_ps", "model_slew_ps")


def sample_job(kit: kitmod.Kit, out: Path, workers: int | None,
               command: str) -> tuple[CornerBench, Path, Path]:
    """Fit sg13g2_buf_8 at the sample corner and play the sample points back;
    writes its tables and one line a sink into out."""
    bench = bench_corner(kit, SAMPLE_CORNER, [SAMPLE_CELL], out / "runs", workers,
                         points=SAMPLE_POINTS)
    tables = tables_path(SAMPLE_CORNER, out)
    driver.write_tables(bench.fits, tables, SAMPLE_CORNER, command)
    rows = [",".join(SAMPLE_COLUMNS)]
    for point in bench.played:
        for row in point.rows:
            rows.append(",".join([point.cell, point.arc, point.out_edge, f"{point.slew:g}",
                                  point.case, row.node, str(int(row.in_range))]
                                 + [f"{value * 1e12:.6g}" for value in (
                                     row.transistor.delay, row.transistor.transition,
                                     row.playback.delay, row.playback.transition,
                                     row.model.delay, row.model.transition)]))
        if not point.rows:
            raise BenchError(f"sample point {point.case} at {point.slew:g} ns was not played: "
                             f"{point.note}")
    figures = out / "drivers_sample.csv"
    figures.write_text("\n".join(rows) + "\n")
    return bench, tables, figures


# ------------------------------------------------------------------------------
# Committed results
# ------------------------------------------------------------------------------

def left_out(rows: list, corner: str) -> dict[tuple[str, ...], str]:
    """Arcs and edges of a corner that the pending list names as left out."""
    prefix = f"tresk:driver:{corner}/"
    return {tuple(row.key[len(prefix):].split("/")): row.reason for row in rows
            if row.key.startswith(prefix)}


def committed_problems(found: ReadResults, expected: set[tuple[str, str, str]],
                       shipped: set[tuple[str, str, str]],
                       listed: dict[tuple[str, ...], str]) -> list[str]:
    """What is wrong with one corner's committed results: a missing or extra
    arc and edge, one within the bound but not shipped, one past it but
    shipped, and one left out but not listed with its figure."""
    problems = []
    missing, extra = expected - set(found.arcs), set(found.arcs) - expected
    problems += [f"{' '.join(key)} has no results" for key in sorted(missing)]
    problems += [f"{' '.join(key)} is no ring arc and edge" for key in sorted(extra)]
    for key in sorted(set(found.arcs) & expected):
        ratio, between = found.arcs[key], found.between[key]
        name = " ".join(key)
        if ratio <= 1 and between <= 1:
            if key not in shipped:
                problems.append(f"{name} is within the bound but not in the tables")
            if key in listed:
                problems.append(f"{name} is within the bound but listed as left out")
            continue
        figure = f"{ratio:.3f}" if ratio > 1 else f"{between:.3f}"
        if key in shipped:
            problems.append(f"{name} misses the bound ({figure}) but is in the tables")
        if key not in listed:
            problems.append(f"{name} misses the bound ({figure}) but is not listed as left out")
        elif figure not in listed[key]:
            problems.append(f"{name} is listed without its figure {figure}")
    problems += [f"{' '.join(key)} is listed as left out but is no ring arc and edge"
                 for key in sorted(set(listed) - expected)]
    return problems
