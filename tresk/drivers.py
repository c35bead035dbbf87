# ==============================================================================
# drivers.py  Driver-model bench: fit, held-out playback and results of a corner
# ==============================================================================

from __future__ import annotations

import dataclasses
import hashlib
import math
import re
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import (characterise, driver, extract, jobs, kit as kitmod, ladder, layout, liberty,
               playback, reduce)
from .characterise import ArcSpec, CellSpec, Setting
from .driver import BOUND_PCT, BOUND_PS

ROOT = kitmod.ROOT
HELDOUT = ROOT / "tests" / "cases" / "heldout.toml"
CASES = ROOT / "tests" / "cases" / "wires.toml"
CASE_GDS = ROOT / "tests" / "cases" / "wires"
TABLES = ROOT / "lib" / "drivers"
PENDING = ROOT / "signoff" / "pending"
RESULTS = ROOT / "doc" / "results"
RUNS = Path("build/runs")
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
    data = jobs.read_toml(path, BenchError, "held-out set")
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


@dataclass(frozen=True)
class Wires:
    """Where the wire cases come from: cases file, GDS folder, section record
    and value set (None is the kit's primary set)."""
    cases: Path = CASES
    gds: Path = CASE_GDS
    record: Path = ladder.RECORD
    values: str | None = None

    def committed(self, kit: kitmod.Kit) -> bool:
        """The project's own cases, sections and primary value set."""
        primary = kitmod.wire_values(kit).name
        return (kitmod.wire_values(kit, self.values).name == primary
                and Path(self.cases).resolve() == CASES.resolve()
                and Path(self.gds).resolve() == CASE_GDS.resolve()
                and Path(self.record).resolve() == ladder.RECORD.resolve())


WIRES = Wires()


def case_trees(names: list[str], kit: kitmod.Kit,
               wires: Wires = WIRES) -> dict[str, extract.Tree]:
    """Trees of the named wire cases at each case's recorded section count."""
    stack = layout.read_stack(kit.path("tech_lef"))
    layer_map = layout.read_layer_map(kit.path("layer_map"))
    values = kitmod.wire_values(kit, wires.values)
    cases = layout.load_cases(wires.cases)
    known = [case.name for case in cases]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"no wire cases {unknown} in {wires.cases}")
    chosen = [case for case in cases if case.name in names]
    counts = ladder.read_record(wires.record, [case.name for case in chosen],
                                values=values.name)
    return {case.name: tree for case, tree in
            extract.extract_cases(chosen, wires.gds, stack, layer_map, values, counts)}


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

    def near(self) -> playback.Row:
        found = [row for row in self.rows if row.node == playback.NEAR]
        if len(found) != 1:
            raise BenchError(f"{self.cell} {self.arc} {self.out_edge} {self.case} at "
                             f"{self.slew:g} ns: {len(found)} near-end rows, not one")
        return found[0]

    @property
    def ratio(self) -> float:
        """Worst error over the bound of any sink, of the playback and the model."""
        return max(row_ratio(row) for row in self.sinks())


def row_ratio(row: playback.Row) -> float:
    return max(row.playback_ratio, row.model_ratio)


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
    made: int           # ngspice runs made
    read: int           # runs read from their records
    cpu: float          # s of ngspice and other child CPU time
    wall: float         # s


def _child_cpu() -> float:
    return characterise._child_cpu()


def bench_corner(kit: kitmod.Kit, corner_name: str, cells: list[str] | None, runs: Path,
                 workers: int | None, points: list[tuple[float, str]] | None = None,
                 library: Path | None = None, level: float = driver.CHARGE_LEVEL,
                 wires: Wires = WIRES) -> CornerBench:
    """Fit every ring arc and edge of the cells at one corner and play every
    point back. Finished runs are recorded under runs/records and read back
    instead of being made again; ngspice works under runs/drivers."""
    began, cpu_began = time.monotonic(), _child_cpu()
    if characterise.corner_names(corner_name, kit) != [corner_name]:
        raise BenchError(f"bench_corner takes one corner, not {corner_name!r}")
    corner = kitmod.corners(kit_name=kit.name)[corner_name]
    library = Path(library) if library else ROOT / "lib" / f"{characterise.library_name(corner_name)}.lib"
    if not library.is_file():
        raise BenchError(f"{library}: library of {corner_name} missing")
    thresholds = liberty.thresholds(kit, corner)
    specs = characterise.load_cells(kit, cells)
    count = jobs.workers(workers)
    store = jobs.Store(Path(runs) / "records")
    folder = jobs.writable(Path(runs) / "drivers" / corner_name)
    setting = Setting(kit, corner, thresholds, folder, count, store=store,
                      slots=threading.BoundedSemaphore(count))
    points = load_heldout(HELDOUT) if points is None else points
    trees = case_trees(sorted({case for _, case in points}), kit, wires)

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
                    run = (folder / spec.name
                           / f"play_{arc.label}_{out_edge}_{slew * 1e3:.5g}ps_{case}")
                    tasks.append(lambda spec=spec, arc=arc, out_edge=out_edge, slew=slew,
                                 case=case, limits=limits, run=run: play_point(
                                     setting, spec, arc, out_edge, slew, trees[case],
                                     tables[(spec.name, arc.label, out_edge)], limits, run,
                                     level))
    played = []
    jobs.plan(len(tasks))
    for outcome in jobs.run_all(tasks, count):
        if isinstance(outcome, Exception):
            raise outcome
        played.append(outcome)
    return CornerBench(corner_name, fits, played, fit_runs,
                       sum(1 for point in played if point.rows), store.made, store.reused,
                       _child_cpu() - cpu_began, time.monotonic() - began)


# ------------------------------------------------------------------------------
# Digests
# ------------------------------------------------------------------------------

def digest(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing, no digest")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def held_out(points: Path) -> bool:
    return Path(points).resolve() == HELDOUT.resolve()


def shown(path: Path) -> str:
    """A path as the project names it, from its root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def wire_digest(kit: kitmod.Kit, names: list[str], wires: Wires = WIRES) -> str:
    """Digest of what the ladders of the named cases are made from: the case
    table, the section record, the technology LEF (widths and vias), each
    case's GDS, and the value set's name, variant and file."""
    values = kitmod.wire_values(kit, wires.values)
    source, _, variant = values.source.partition(" (")
    found = hashlib.sha256(f"{values.name} ({variant}".encode())
    files = [Path(wires.cases), Path(wires.record), Path(kit.path("tech_lef")), Path(source)]
    files += [Path(wires.gds) / f"{name}.gds" for name in sorted(set(names))]
    for path in files:
        found.update(path.name.encode())
        found.update(bytes.fromhex(digest(path)))
    return found.hexdigest()


def digests(library: Path, tables: Path | None, wires: str,
            points: Path = HELDOUT) -> dict[str, str]:
    """What a corner's results were made from; with no tables file (every arc
    left out) the tables' digest is that of no bytes. The points file is named
    heldout when it is the held-out set."""
    decks = hashlib.sha256(b"".join(Path(deck).read_bytes() for deck in DECKS)).hexdigest()
    return {"library": digest(library),
            "tables": digest(tables) if tables else hashlib.sha256(b"").hexdigest(),
            "decks": decks, "heldout" if held_out(points) else "points": digest(points),
            "wires": wires}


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
    ratio: float        # worst error over the bound of a sink in range
    playback: tuple[float, float]   # delay and slew error of the playback at that sink, %
    model: tuple[float, float]      # the same of the stage model, %
    case: str           # case, sink and slew of the worst ratio
    node: str
    slew: float
    near: float         # worst error over the bound at the near end in range, not bounded
    between: float      # worst lumped error over the bound between the fit grid


def _pct(value: float, reference: float) -> float:
    return 100.0 * (value - reference) / reference


def worst_sink(points: list[Played]) -> tuple[Played, playback.Row]:
    """The point and sink of greatest ratio, first in order among equals."""
    pairs = [(point, row) for point in points for row in point.sinks()]
    try:
        return driver.worst(pairs, lambda pair: row_ratio(pair[1]))[0]
    except driver.DriverError:
        raise BenchError(f"{len(points)} points hold no sink") from None


def worst_near(points: list[Played]) -> float:
    if not points:
        raise BenchError("no points to take the near end's worst of")
    return max(row_ratio(point.near()) for point in points)


def arc_results(bench: CornerBench) -> list[ArcResult]:
    found = []
    for fit in bench.fits:
        mine = [point for point in bench.played if point.cell == fit.cell
                and point.arc == fit.arc.label and point.out_edge == fit.out_edge]
        inside = [point for point in mine if point.in_range]
        if not inside:
            raise BenchError(f"{fit.cell} {fit.arc.label} {fit.out_edge}: no point lies "
                             f"inside the driver's range")
        point, row = worst_sink(inside)
        found.append(ArcResult(
            fit.cell, fit.arc.label, fit.out_edge, len(inside), len(mine) - len(inside),
            row_ratio(row),
            (_pct(row.playback.delay, row.transistor.delay),
             _pct(row.playback.transition, row.transistor.transition)),
            (_pct(row.model.delay, row.transistor.delay),
             _pct(row.model.transition, row.transistor.transition)),
            point.case, row.node, point.slew, worst_near(inside),
            fit.between.ratio if fit.between else float("nan")))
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
               "model_s%", "near", "between", "case", "node", "slew_ns")
HEADER_CASES = ("case", "slew_ns", "in", "out", "ratio", "worst_arc")


def _simple_table(header: tuple[str, ...], rows: list[tuple[str, ...]]) -> list[str]:
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def _title(number: int, text: str) -> list[str]:
    title = f"{number}. {text}"
    return [title, "-" * len(title), ""]


def write_results(path: Path, bench: CornerBench, made_from: dict[str, str], command: str,
                  points: Path = HELDOUT) -> None:
    """One short results table of a corner, with the digests it was made from."""
    arcs = arc_results(bench)
    cases = case_results(bench)
    outside = [p for p in bench.played if not p.in_range]
    title = f"Driver models at {bench.corner}"
    worst = ("Worst held-out error of each" if held_out(points)
             else f"Worst error on {Path(points).name} of each")
    lines = [f".. Written by `{command}`; do not edit.", "", title, "=" * len(title), "",
             f"Bound: {BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger, on every "
             f"sink's delay and slew, of the driver model played back in ngspice and of "
             f"the stage model, against the cell's transistor netlist on the same ladder. "
             f"A ratio is the worst error over that bound; above 1 misses. The near end "
             f"(the driver pin) is reported in column near and is not bounded.", "",
             f"Points: every slew and case of {shown(points)}, "
             f"{len(set((p.slew, p.case) for p in bench.played))} in all.", "",
             f"Runs: {bench.fit_runs} fit runs and {bench.play_runs} playback runs. The "
             f"start of the command that wrote this file made {bench.made} of them and read "
             f"{bench.read} from the records of earlier starts and commands, in "
             f"{bench.cpu:.0f} s of child CPU time and {bench.wall:.0f} s wall.", "",
             "Made from:", ""]
    lines += [f"- {name} sha256 {value}" for name, value in made_from.items()]
    lines += [""] + _title(1, f"{worst} arc and output edge")
    lines += _simple_table(HEADER_ARCS, [(
        a.cell, a.arc, a.edge, str(a.inside), str(a.outside), f"{a.ratio:.3f}",
        f"{a.playback[0]:+.2f}", f"{a.playback[1]:+.2f}", f"{a.model[0]:+.2f}",
        f"{a.model[1]:+.2f}", f"{a.near:.3f}", f"{a.between:.3f}", a.case, a.node,
        f"{a.slew:g}") for a in arcs])
    lines += [""] + _title(2, f"{worst} case and slew")
    lines += _simple_table(HEADER_CASES, [(
        case, f"{slew:g}", str(inside), str(out), "-" if math.isnan(ratio) else f"{ratio:.3f}",
        where.replace(" ", ":") or "-") for case, slew, inside, out, ratio, where in cases])
    lines += [""] + _title(3, "Points outside the driver's range")
    if outside:
        lines += ["Reported, gating nothing (design review DR-4).", ""]
        for p in outside:
            figure = f"ratio {p.ratio:.3f}" if p.rows else p.note
            lines.append(f"- {p.cell} {p.arc} {p.out_edge} {p.slew:g} ns {p.case}, "
                         f"{p.load * 1e3:.4g} fF: {figure}")
    else:
        lines.append("None.")
    jobs.write_lines(path, lines)


@dataclass
class ReadResults:
    corner: str
    made_from: dict[str, str]
    arcs: dict[tuple[str, str, str], float]     # worst ratio in range
    between: dict[tuple[str, str, str], float]  # worst lumped ratio between the grid
    cases: dict[tuple[str, float], float]
    near: dict[tuple[str, str, str], float] = field(default_factory=dict)


def _find_table(lines: list[str], start: int, header: tuple[str, ...]) -> int | None:
    """Index of the top rule of the simple table with these columns, at or after start."""
    for index in range(start, len(lines) - 2):
        if (lines[index].startswith("==") and tuple(lines[index + 1].split()) == header
                and lines[index + 2] == lines[index]):
            return index
    return None


def _table_rows(lines: list[str], start: int, header: tuple[str, ...],
                path: Path) -> tuple[list[list[str]], int]:
    """Rows of the simple table that begins at or after start."""
    index = _find_table(lines, start, header)
    if index is None:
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


def _figure(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_results(path: Path) -> ReadResults:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: driver results missing")
    lines = path.read_text().splitlines()
    title = next((line for line in lines if line.startswith("Driver models at ")), None)
    if title is None:
        raise BenchError(f"{path}: no title naming the corner")
    made_from = dict(re.findall(r"^- (\w+) sha256 ([0-9a-f]{64})$", "\n".join(lines), re.M))
    if set(made_from) not in ({"library", "tables", "decks", "heldout", "wires"},
                              {"library", "tables", "decks", "points", "wires"}):
        raise BenchError(f"{path}: digests of {sorted(made_from)}, not of the library, "
                         f"tables, decks, points and wires")
    header = HEADER_ARCS
    arc_rows, after = _table_rows(lines, 0, header, path)
    case_rows, _ = _table_rows(lines, after, HEADER_CASES, path)
    column = {name: header.index(name) for name in ("ratio", "between")}
    arcs, between, near, cases = {}, {}, {}, {}
    try:
        for row in arc_rows:
            key = (row[0], row[1], row[2])
            if key in arcs:
                raise BenchError(f"{path}: {key} is listed twice")
            arcs[key] = _figure(row[column["ratio"]])
            between[key] = _figure(row[column["between"]])
            near[key] = _figure(row[header.index("near")])
        for row in case_rows:
            cases[(row[0], float(row[1]))] = float("nan") if row[4] == "-" else float(row[4])
    except ValueError as error:
        raise BenchError(f"{path}: a figure cannot be read ({error})") from None
    return ReadResults(title[len("Driver models at "):].strip(), made_from, arcs, between,
                       cases, near)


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


def misses_of(arcs: list[ArcResult],
              points: Path = HELDOUT) -> list[tuple[tuple[str, str, str], str]]:
    """Arcs whose error on the points or between the grid passes the bound; the
    near end never makes an arc miss."""
    name = "held-out ratio" if held_out(points) else f"ratio on {Path(points).name}"
    found = []
    for a in arcs:
        reasons = []
        if a.ratio > 1:
            reasons.append(f"{name} {a.ratio:.3f} ({a.case} {a.node} at {a.slew:g} ns; "
                           f"playback {a.playback[0]:+.2f}% delay, {a.playback[1]:+.2f}% slew; "
                           f"model {a.model[0]:+.2f}%, {a.model[1]:+.2f}%)")
        if not a.between <= 1:
            reasons.append(f"between-grid ratio {a.between:.3f}")
        if reasons:
            found.append(((a.cell, a.arc, a.edge), "; ".join(reasons)))
    return found


def command_line(kit: kitmod.Kit, corner: str, cells: list[str] | None, write: bool,
                 points: Path = HELDOUT, level: float = driver.CHARGE_LEVEL,
                 wires: Wires = WIRES) -> str:
    """The tresk command of one corner, naming every option that is not the
    default."""
    words = ["tresk drivers", f"--corner {corner}"]
    if cells is not None and sorted(cells) != sorted(characterise.load_cells(kit)):
        words.append("--cells " + " ".join(cells))
    if not held_out(points):
        words.append(f"--points {shown(points)}")
    if level != driver.CHARGE_LEVEL:
        words.append(f"--level {level:g}")
    for option, value, default in (("--cases", wires.cases, CASES),
                                   ("--gds", wires.gds, CASE_GDS),
                                   ("--record", wires.record, ladder.RECORD)):
        if Path(value).resolve() != Path(default).resolve():
            words.append(f"{option} {shown(value)}")
    if wires.values is not None:
        words.append(f"--values {wires.values}")
    if write:
        words.append("--write")
    return " ".join(words)


def corner_job(kit: kitmod.Kit, corner: str, cells: list[str] | None, out: Path,
               write: bool, workers: int | None, points: Path = HELDOUT,
               level: float = driver.CHARGE_LEVEL, runs: Path = RUNS,
               wires: Wires = WIRES) -> CornerJob:
    """Bench one corner; write its tables, leaving out every arc that misses,
    and its results table, into the project (write) or under out. Another
    points file, level or wire source is a development run, never written."""
    if write and not (held_out(points) and level == driver.CHARGE_LEVEL
                      and wires.committed(kit)):
        raise BenchError("only the held-out set at the fixed charge level on the committed "
                         "wire cases is written")
    if write and cells is not None and sorted(cells) != sorted(characterise.load_cells(kit)):
        raise BenchError("a corner's tables are written for every cell at once, not for "
                         f"{', '.join(cells)}")
    command = command_line(kit, corner, cells, write, points, level, wires)
    bench = bench_corner(kit, corner, cells, runs, workers, load_heldout(points, None),
                         level=level, wires=wires)
    arcs = arc_results(bench)
    missed = misses_of(arcs, points)
    left = {key for key, _ in missed}
    kept = [fit for fit in bench.fits if (fit.cell, fit.arc.label, fit.out_edge) not in left]
    tables = tables_path(corner, TABLES if write else Path(out) / "tables")
    results = results_path(corner, RESULTS if write else Path(out) / "results")
    if kept:
        driver.write_tables(kept, tables, corner, command)
    elif tables.exists():
        tables.unlink()
    library = ROOT / "lib" / f"{characterise.library_name(corner)}.lib"
    names = [case for _, case in load_heldout(points, None)]
    made_from = digests(library, tables if kept else None, wire_digest(kit, names, wires),
                        points)
    write_results(results, bench, made_from, command, points)
    return CornerJob(bench, arcs, tables, results,
                     [f"{' '.join(key)}: {reason}" for key, reason in missed])


class CornersRun(jobs.CornersRun):
    @property
    def misses(self) -> list[str]:
        return [f"{job.bench.corner} {miss}" for job in self.jobs for miss in job.misses]


def run_corners(kit: kitmod.Kit, corner_name: str, cells: list[str] | None, out: Path,
                write: bool, workers: int | None, points: Path = HELDOUT,
                level: float = driver.CHARGE_LEVEL, runs: Path = RUNS, wires: Wires = WIRES,
                done: Callable[[CornerJob], None] | None = None) -> CornersRun:
    """Every corner that corner_name names (one, or all), in table order; done
    is called with each corner's job as it finishes."""
    return jobs.each_corner(characterise.corner_names(corner_name, kit), lambda name: corner_job(
        kit, name, cells, out, write, workers, points, level, runs, wires), done, CornersRun)


SAMPLE_COLUMNS = ("cell", "arc", "edge", "slew_ns", "case", "node", "in_range",
                  "transistor_delay_ps", "transistor_slew_ps", "playback_delay_ps",
                  "playback_slew_ps", "model_delay_ps", "model_slew_ps")


@dataclass
class Sample:
    bench: CornerBench
    tables: Path
    figures: Path
    ratio: float        # worst error over the bound of a sink in range, shipped edges
    between: float      # worst lumped error over the bound between the fit grid, the same
    edges: list[tuple[tuple[str, str, str], float, float, str]] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def missed(self) -> bool:
        return bool(self.problems)


def sample_worst(bench: CornerBench,
                 keys: set[tuple[str, str, str]] | None = None) -> tuple[float, float]:
    """Worst ratio of a sink in range and worst between-grid ratio of a bench,
    over the arcs and edges of keys (all when None)."""
    def taken(cell, arc, edge):
        return keys is None or (cell, arc, edge) in keys

    inside = [row_ratio(row) for point in bench.played for row in point.sinks()
              if row.in_range and taken(point.cell, point.arc, point.out_edge)]
    fits = [fit for fit in bench.fits if taken(fit.cell, fit.arc.label, fit.out_edge)]
    if not inside:
        raise BenchError("no sink of the sample lies inside the driver's range")
    if not fits or any(fit.between is None for fit in fits):
        raise BenchError("the sample's fits hold no between-grid check")
    return max(inside), max(fit.between.ratio for fit in fits)


def sample_verdict(bench: CornerBench, shipped: set[tuple[str, str, str]],
                   listed: dict[tuple[str, ...], str]) -> Sample:
    """The sample gates the arcs and edges that the committed tables ship at its
    corner, as the whole bench does; an edge left out of them must stand in the
    pending list, and its figures are reported."""
    keys = [(fit.cell, fit.arc.label, fit.out_edge) for fit in bench.fits]
    gated = {key for key in keys if key in shipped}
    if not gated:
        raise BenchError(f"the sample gates nothing: no arc and edge of {SAMPLE_CELL} is "
                         f"in the driver tables of {SAMPLE_CORNER}")
    edges, problems = [], []
    for key in keys:
        ratio, between = sample_worst(bench, {key})
        if key in gated:
            state = "shipped"
            if not (ratio <= 1 and between <= 1):
                problems.append(f"{' '.join(key)} misses the bound (ratio {ratio:.3f}, "
                                f"between-grid {between:.3f})")
        elif key in listed:
            state = "left out and listed"
        else:
            state = "neither shipped nor listed"
            problems.append(f"{' '.join(key)} is neither in the driver tables of "
                            f"{SAMPLE_CORNER} nor listed as left out")
        edges.append((key, ratio, between, state))
    ratio, between = sample_worst(bench, gated)
    return Sample(bench, Path(), Path(), ratio, between, edges, problems)


def sample_job(kit: kitmod.Kit, out: Path, workers: int | None, command: str,
               runs: Path = RUNS) -> Sample:
    """Fit sg13g2_buf_8 at the sample corner and play the sample points back;
    writes its tables and one line a node into out."""
    bench = bench_corner(kit, SAMPLE_CORNER, [SAMPLE_CELL], runs, workers,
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
    figures = Path(out) / "drivers_sample.csv"
    figures.write_text("\n".join(rows) + "\n")
    committed = tables_path(SAMPLE_CORNER)
    shipped = set(driver.read_tables(committed)) if committed.exists() else set()
    verdict = sample_verdict(bench, shipped, left_out(read_pending(PENDING), SAMPLE_CORNER))
    return dataclasses.replace(verdict, tables=tables, figures=figures)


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


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

class PendingError(ValueError):
    pass


# Checks that judge accuracy; none of them may stand on the list.
ACCURACY_CHECKS = ("arcs", "reference")
# a driver row names an arc left out of the driver tables, and a path row a
# chain out of range past the bound, each with its error
PROJECT_KINDS = ("part", "fault", "case", "corner", "driver", "path")

_PENDING_ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


@dataclass(frozen=True)
class PendingRow:
    key: str
    reason: str
    line: int

    @property
    def parts(self) -> list[str]:
        return self.key.split(":")


def pending_row(text: str, where: str, number: int) -> PendingRow:
    match = _PENDING_ROW.match(text)
    if match is None:
        raise PendingError(f"{where}:{number}: a row needs a key and a reason")
    key = match.group("key")
    if key.count(":") < 1 or any(not piece for piece in key.split(":")):
        raise PendingError(f"{where}:{number}: key {key!r} is not NAME:CHECK[:ITEM]")
    return PendingRow(key, match.group("reason").strip(), number)


def read_pending(path: Path) -> list[PendingRow]:
    """Rows of the pending list; blank lines and comments are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list missing")
    lines = enumerate(path.read_text().splitlines(), 1)
    return [pending_row(text, str(path), number) for number, text in lines
            if text.strip() and not text.lstrip().startswith("#")]


def accuracy_rows(rows: list[PendingRow], project: str = "tresk") -> list[PendingRow]:
    """Rows that would let an accuracy check stand open."""
    found = []
    for row in rows:
        name, check, *_ = row.parts
        if name == project:
            if check not in PROJECT_KINDS or len(row.parts) != 3:
                found.append(row)
        elif row.reason.startswith("tool:"):
            continue
        elif check in ACCURACY_CHECKS or not row.key.endswith("/present"):
            found.append(row)
    return found


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def print_arcs(arcs: list[ArcResult]) -> None:
    print(f"{'cell':<16} {'arc':<11} {'edge':<4} {'in':>3} {'out':>3} {'ratio':>6} "
          f"{'play d%':>8} {'play s%':>8} {'model d%':>8} {'model s%':>8} {'near':>6} "
          f"{'between':>7}  worst at")
    for a in arcs:
        print(f"{a.cell:<16} {a.arc:<11} {a.edge:<4} {a.inside:>3} {a.outside:>3} "
              f"{a.ratio:>6.3f} {a.playback[0]:>+8.2f} {a.playback[1]:>+8.2f} "
              f"{a.model[0]:>+8.2f} {a.model[1]:>+8.2f} {a.near:>6.3f} {a.between:>7.3f}  "
              f"{a.case} {a.node} {a.slew:g} ns")


def print_corner(job: CornerJob) -> None:
    bench = job.bench
    print(f"corner {bench.corner}: {bench.fit_runs} fit runs, {bench.play_runs} playback "
          f"runs, {bench.made} runs made, {bench.read} read from their records, "
          f"{bench.cpu:.0f} s child CPU, {bench.wall:.0f} s wall")
    print_arcs(job.arcs)
    for miss in job.misses:
        print(f"left out: {bench.corner} {miss}")
    print(f"wrote {job.tables if job.tables.exists() else 'no tables'} and {job.results}")


def _run_corners(args) -> int:
    found = run_corners(kitmod.load_kit(), args.corner, args.cells, args.out, args.write,
                        args.jobs, args.points, args.level, args.runs,
                        Wires(args.cases, args.gds, args.record, args.values), done=print_corner)
    if len(found.jobs) > 1:
        print(f"all corners: {found.made} runs made, {found.read} read from their records, "
              f"{found.cpu:.0f} s child CPU, {found.wall:.0f} s wall")
    if found.misses:
        print(f"{MISSES}: {len(found.misses)} arcs and edges left out")
        return 1
    return 0


def _run_sample(args) -> int:
    sample = sample_job(kitmod.load_kit(), args.out, args.jobs, "tresk drivers --sample",
                        args.runs)
    bench = sample.bench
    print(f"sample: {SAMPLE_CELL} at {SAMPLE_CORNER}, {bench.fit_runs} fit runs, "
          f"{bench.play_runs} playback runs, {bench.made} runs made, {bench.read} read from "
          f"their records, {bench.cpu:.0f} s child CPU, {bench.wall:.0f} s wall")
    print(f"{'edge':<4} {'slew':>6} {'case':<28} {'sink':<5} {'in':<3} {'delay ps':>9} "
          f"{'play':>9} {'model':>9} {'slew ps':>9} {'play':>9} {'model':>9} {'ratio':>6}")
    for point in bench.played:
        for row in point.sinks():
            print(f"{point.out_edge:<4} {point.slew:>6g} {point.case:<28} {row.node:<5} "
                  f"{'yes' if row.in_range else 'no':<3} {row.transistor.delay * 1e12:>9.2f} "
                  f"{row.playback.delay * 1e12:>9.2f} {row.model.delay * 1e12:>9.2f} "
                  f"{row.transistor.transition * 1e12:>9.2f} "
                  f"{row.playback.transition * 1e12:>9.2f} {row.model.transition * 1e12:>9.2f} "
                  f"{row_ratio(row):>6.3f}")
    for fit in bench.fits:
        print(f"{fit.cell} {fit.arc.label} {fit.out_edge}: between-grid ratio "
              f"{fit.between.ratio:.3f} ({fit.between.figure} at {fit.between.slew:.4g} ns, "
              f"{fit.between.load * 1e3:.4g} fF)")
    for key, ratio, between, state in sample.edges:
        print(f"{' '.join(key)}: ratio {ratio:.3f}, between-grid {between:.3f}, {state}")
    print(f"worst ratio in range of the shipped edges {sample.ratio:.3f}; wrote "
          f"{sample.tables} and {sample.figures}")
    for problem in sample.problems:
        print(f"fails: {problem}")
    if sample.missed:
        print(MISSES)
        return 1
    return 0


def _arguments(parser) -> None:
    parser.add_argument("--corner", default="all")
    parser.add_argument("--cells", nargs="+", default=list(characterise.load_settings()["cell"]))
    parser.add_argument("--out", type=Path, default=Path("build/drivers"))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--write", action="store_true",
                        help="write lib/drivers and doc/results instead of under --out")
    parser.add_argument("--points", type=Path, default=HELDOUT,
                        help="wire cases and slews to play back (default the held-out set)")
    parser.add_argument("--level", type=float, default=driver.CHARGE_LEVEL,
                        help="share of the swing at which the effective capacitance matches "
                             "charge")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--cases", type=Path, default=layout.CASES)
    parser.add_argument("--gds", type=Path, default=layout.CASE_GDS)
    parser.add_argument("--record", type=Path, default=ladder.RECORD)
    parser.add_argument("--values", choices=kitmod.VALUE_SETS, default=None)
    parser.add_argument("--sample", action="store_true",
                        help=f"the CI sample: {SAMPLE_CELL} at {SAMPLE_CORNER}")


def _drivers(args) -> int:
    with jobs.progress("drivers"):
        return _run_sample(args) if args.sample else _run_corners(args)


DRIVERS = jobs.Command("fit driver models and play them back on the held-out wires",
                       _arguments, _drivers)
