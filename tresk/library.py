# ==============================================================================
# library.py  Cell tables and receiver pins joined into Liberty
# ==============================================================================

from __future__ import annotations

import os
import re
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, jobs, liberty, receiver
from . import kit as kitmod
from .characterise import (SETTINGS, CellSpec, Setting, characterise_cell, corner_names,
                           library_name, load_cells, load_settings, read_waveform)
from .kit import Corner, Kit, Thresholds

LIBRARIES = characterise.LIBRARIES


class LibraryError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Liberty cells
# ------------------------------------------------------------------------------

def charge_values(result: characterise.CellTables
                  ) -> dict[str, dict[str, tuple[float, float, float]]]:
    """Charge over swing of each input pin and edge over every side state of its
    arcs and the whole grid: mean, least and greatest (pF)."""
    values: dict[str, dict[str, tuple[float, float, float]]] = {}
    for pin in result.cell.inputs:
        for edge in ("rise", "fall"):
            data = np.concatenate([t.capacitance[edge].ravel() for t in result.arcs
                                   if t.arc.pin == pin])
            values.setdefault(pin, {})[edge] = (float(data.mean()), float(data.min()),
                                                float(data.max()))
    return values


def library_cell(result: characterise.CellTables, area: float,
                 capacitance: dict[str, dict[str, float]]):
    """A Liberty cell whose input pins carry the given capacitance (pF) of each
    pin and input edge."""
    cell = result.cell
    pins = []
    for pin in cell.inputs:
        if pin not in capacitance or sorted(capacitance[pin]) != ["fall", "rise"]:
            raise LibraryError(f"{cell.name}/{pin}: no pin capacitance of both "
                                        f"edges")
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2,
                                rise_capacitance=rise, fall_capacitance=fall,
                                max_transition=result.max_transition))

    def table(values):
        return liberty.Table(result.slews, result.loads, np.asarray(values).tolist())

    output = liberty.Pin(cell.output, "output", function=cell.function,
                         max_capacitance=result.max_capacitance)
    for pin in cell.inputs:
        chosen = [t for t in result.arcs if t.arc.pin == pin]
        groups = [(characterise.slowest(result.arcs, pin), None)]
        if len(chosen) > 1:
            groups += [(t, t.arc) for t in chosen]
        for tables, state in groups:
            output.arcs.append(liberty.Arc(
                pin, tables.arc.sense, state.when if state else None, {
                    "cell_rise": table(tables.delay["rise"]),
                    "rise_transition": table(tables.transition["rise"]),
                    "cell_fall": table(tables.delay["fall"]),
                    "fall_transition": table(tables.transition["fall"]),
                }, sdf_cond=state.sdf_cond if state else None))

        # internal energy of each state, and their mean where no state is known
        powers = [(None, {edge: np.mean([t.power[edge] for t in chosen], axis=0)
                          for edge in ("rise", "fall")})]
        if len(chosen) > 1:
            powers += [(t.arc.when, t.power) for t in chosen]
        for when, power in powers:
            output.power.append(liberty.Power(pin, when, {
                "rise_power": table(power["rise"]),
                "fall_power": table(power["fall"]),
            }))
    pins.append(output)

    leakage = [(characterise.when_of(state), value.total)
               for state, value in result.leakage.items()]
    if not leakage:
        raise LibraryError(f"{cell.name}: no leakage state")
    mean = sum(value for _, value in leakage) / len(leakage)
    return liberty.Cell(cell.name, area, pins, leakage, mean)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass
class CellPins:
    cell: str
    fits: dict        # receiver.PinFit by pin and edge, the library's values
    thresholds: dict  # receiver.PinValue by pin and edge, at the driver's threshold
    charges: dict     # charge over swing by pin and edge (mean, least, greatest; pF)


@dataclass
class CornerResult:
    corner: Corner
    thresholds: Thresholds
    exact: bool              # the shipped Liberty is at the corner's supply and temperature
    target: Path | None      # library written, None when every cell failed
    rows: list[tuple]        # cell, arcs, grid, max_cap fF, between, leakage pW, runs, s
    failed: list[tuple[str, str]]
    made: int                # ngspice runs made
    reused: int              # runs whose record was read
    cpu: float               # s of ngspice CPU time
    wall: float              # s
    workers: int
    pins: list[CellPins] = field(default_factory=list)
    tables: dict = field(default_factory=dict)        # receiver.Tables of the pin fits


def characterise_corner(kit: Kit, corner_name: str, cells: list[str], out: Path,
                        runs: Path, workers: int | None, settings_file: Path = SETTINGS,
                        limits: Path = kitmod.LIMITS, fit: Path | None = None,
                        tables_from: Path = LIBRARIES) -> CornerResult:
    """Every cell at one corner into one library; finished runs are recorded
    under runs/records and read back instead of being made again. Drivers of
    the pin fit that are not among the cells take their tables from the
    corner's library in tables_from."""
    began = time.monotonic()
    if corner_names(corner_name, kit, limits) != [corner_name]:
        raise kitmod.KitError(f"characterise_corner takes one corner, not {corner_name!r}")
    corner = kitmod.corners(limits, kit_name=kit.name)[corner_name]
    kitmod.model_section(kit, corner.process)
    exact = kitmod.shipped_match(kit, corner)[1]
    thresholds = liberty.thresholds(kit, corner)
    settings = load_settings(settings_file)
    specs = load_cells(kit, cells, settings_file)
    store = jobs.Store(Path(runs) / "records")
    jobs.writable(Path(runs) / corner.name)
    jobs.writable(out)
    count = jobs.workers(workers)
    setting = Setting(kit, corner, thresholds, Path(runs) / corner.name, count, store=store,
                      slots=threading.BoundedSemaphore(count), waveform=read_waveform(settings))

    # the cells run side by side, and the slots keep count ngspice runs going
    cpu_began = characterise._child_cpu()

    fit_set = receiver.load_fit(fit or receiver.FIT)
    drivers = receiver.fit_drivers(kit, fit_set)

    def one(spec: CellSpec):
        cell_began = time.monotonic()
        tables = characterise_cell(setting, spec, settings["grid"])
        samples = receiver.cell_samples(setting, spec, drivers, fit_set)
        return tables, samples, time.monotonic() - cell_began

    outcomes = jobs.run_all([lambda spec=spec: one(spec) for spec in specs.values()],
                            len(specs))
    measured, failed = {}, []
    for name, outcome in zip(specs, outcomes):
        if isinstance(outcome, jobs.JobError):
            raise outcome
        if isinstance(outcome, (characterise.CharacterisationError, receiver.ReceiverError,
                                kitmod.KitError, RuntimeError, ValueError)):
            failed.append((name, str(outcome)))
            continue
        if isinstance(outcome, Exception):
            raise outcome
        measured[name] = outcome

    # The pin fit needs every driver's tables. A driver that is not
    # characterised here is read from the corner's library in tables_from, and
    # one that failed here leaves the fits without it.
    tables = receiver.tables_of_cells([entry[0] for entry in measured.values()])
    others = [spec for name, spec in drivers.items() if name not in specs]
    library_problem = None
    if others:
        source = Path(tables_from) / f"{library_name(corner.name)}.lib"
        try:
            tables.update(receiver.tables_of_library(source, others))
        except (receiver.ReceiverError, OSError, ValueError) as error:
            library_problem = f"driver tables of {', '.join(s.name for s in others)}: {error}"

    built, rows, pins = [], [], []
    for name, (result, samples, seconds) in measured.items():
        try:
            if library_problem:
                raise receiver.ReceiverError(library_problem)
            fits = receiver.fit_pins(samples, tables).get(name, {})
            values = {pin: {edge: fit.value for edge, fit in edges.items()}
                      for pin, edges in fits.items()}
            area = kitmod.cell_area(kit.path("cell_lef"), name)
            cell = library_cell(result, area, values)
        except (characterise.CharacterisationError, receiver.ReceiverError, LibraryError) as error:
            failed.append((name, str(error)))
            continue
        built.append(cell)
        charges = charge_values(result)
        leaks = [value.total for value in result.leakage.values()]
        rows.append((name, len(result.arcs), f"{len(result.slews)}x{len(result.loads)}",
                     result.max_capacitance * 1e3, result.worst_between,
                     f"{min(leaks):.4g}-{max(leaks):.4g}",
                     result.runs + len(drivers) * len(fit_set.slews), seconds))
        pins.append(CellPins(name, fits, receiver.pin_values(samples).get(name, {}), charges))
    failed.sort(key=lambda entry: list(specs).index(entry[0]))

    name = library_name(corner.name)
    source = Path(thresholds.source).name
    library = liberty.Library(
        name=name, voltage=corner.vdd, temperature=corner.temp, process=1.0,
        header=thresholds.header(), cells=built,
        comment=f"tresk characterisation at {corner.name} from ngspice runs; "
                f"thresholds of {source}"
                + ("" if exact else ", the nearest shipped corner of the process"))
    target = Path(out) / f"{name}.lib"
    if built:
        target.write_text(liberty.write(library))
    return CornerResult(corner, thresholds, exact, target if built else None, rows, failed,
                        store.made, store.reused, characterise._child_cpu() - cpu_began,
                        time.monotonic() - began, count, pins, tables)


@dataclass
class CornersRun:
    results: list[CornerResult]
    wall: float              # s

    @property
    def made(self) -> int:
        return sum(result.made for result in self.results)

    @property
    def reused(self) -> int:
        return sum(result.reused for result in self.results)

    @property
    def cpu(self) -> float:
        return sum(result.cpu for result in self.results)

    @property
    def passed(self) -> bool:
        return not any(result.failed or result.target is None for result in self.results)


def characterise_corners(kit: Kit, corner_name: str, cells: list[str], out: Path, runs: Path,
                         workers: int | None, done=None) -> CornersRun:
    """Every corner that corner_name names (one, or all), in table order; done
    is called with each corner's result as it finishes."""
    began = time.monotonic()
    results = []
    for name in corner_names(corner_name, kit):
        result = characterise_corner(kit, name, cells, out, runs, workers)
        results.append(result)
        if done is not None:
            done(result)
    return CornersRun(results, time.monotonic() - began)


# ------------------------------------------------------------------------------
# Receiver pins of the committed libraries
# ------------------------------------------------------------------------------

@dataclass
class Written:
    result: CornerResult
    libraries: list[Path]
    results: Path


def run_corners(kit: kitmod.Kit, corner_name: str, out: Path, runs: Path,
                workers: int | None, write: bool, command: str, fit_path: Path = receiver.FIT,
                done=None) -> list[Written]:
    """Characterise every corner that corner_name names from the run records
    and fit its pins; with write, the input pins of the committed libraries
    (and of the sample at its corner) take the values and doc/results the
    table, else both go under out. The characterised tables must equal the
    committed ones."""
    written = []
    cells = list(load_settings()["cell"])
    for name in corner_names(corner_name, kit):
        result = characterise_corner(
            kit, name, cells, jobs.writable(Path(out) / "characterised"), runs, workers,
            fit=fit_path)
        if result.failed or result.target is None:
            reasons = "; ".join(f"{cell}: {reason}" for cell, reason in result.failed)
            raise receiver.ReceiverError(f"{name}: cells left out, so no library is renewed "
                                         f"({reasons})")
        fresh = result.target.read_text()
        values = {entry.cell: {pin: {edge: fit.value for edge, fit in edges.items()}
                               for pin, edges in entry.fits.items()} for entry in result.pins}
        targets = [receiver.library_path(name)]
        sample = receiver.library_path(name, receiver.SAMPLE)
        if sample.is_file():
            targets.append(sample)
        paths = []
        for target in targets:
            if not target.is_file():
                raise receiver.ReceiverError(f"{target}: library missing")
            text = target.read_text()
            receiver.same_tables(text, fresh, str(target))
            present = set(re.findall(r"^  cell \((\w+)\) \{$", text, re.M))
            updated = receiver.apply(text, {cell: pins for cell, pins in values.items()
                                   if cell in present}, str(target))
            destination = target if write else jobs.writable(Path(out)) / (
                target.name if target.parent == LIBRARIES else f"sample_{target.name}")
            destination.write_text(updated)
            paths.append(destination)
        results = receiver.results_path(name) if write else jobs.writable(Path(out)) / \
            receiver.results_path(name).name
        sources = receiver.made_from(paths[0], fit_path)
        results.write_text(receiver.results_text(result, sources, command))
        entry = Written(result, paths, results)
        written.append(entry)
        if done is not None:
            done(entry)
    return written


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

LIBRARY_CELLS = list(load_settings()["cell"])
SAMPLE_CORNER = "tt_25C_1p20V"


def print_corner(result: CornerResult) -> None:
    corner, thresholds = result.corner, result.thresholds
    print(f"corner {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C; "
          f"thresholds from {thresholds.source}"
          + ("" if result.exact else " (nearest shipped corner)"))
    print(f"{'cell':<18} {'arcs':>4} {'grid':>6} {'max_cap fF':>10} {'between':>8} "
          f"{'leakage pW':>15} {'runs':>5} {'time s':>7}")
    for cell, arcs, grid, cap, between, leaks, count, seconds in result.rows:
        print(f"{cell:<18} {arcs:>4} {grid:>6} {cap:>10.4g} {between:>8.2f} "
              f"{leaks:>15} {count:>5} {seconds:>7.1f}")
    for cell, reason in result.failed:
        print(f"{cell:<18} left out: {reason}")
    print(f"{result.made} ngspice runs made and {result.reused} read from their records, "
          f"{result.cpu:.0f} s of ngspice CPU time, {result.wall:.0f} s on "
          f"{result.workers} workers")
    if result.pins:
        print(f"{'pin':<21} {'edge':<4} {'fitted fF':>9} {'threshold fF':>12} "
              f"{'charge over swing fF':>20} {'rms residual %':>14}")
    for entry in result.pins:
        for pin, edges in entry.fits.items():
            for edge in ("rise", "fall"):
                fit = edges[edge]
                rms = 100 * (sum(point.residual ** 2 for point in fit.points)
                             / len(fit.points)) ** 0.5
                print(f"{entry.cell + '/' + pin:<21} {edge:<4} {fit.value * 1e3:>9.4f} "
                      f"{entry.thresholds[pin][edge].mean * 1e3:>12.4f} "
                      f"{entry.charges[pin][edge][0] * 1e3:>20.4f} {rms:>14.3f}")
    print(f"wrote {result.target}" if result.target else "wrote nothing: every cell failed")


def _characterise_arguments(parser) -> None:
    parser.add_argument("--corner", default=SAMPLE_CORNER)
    parser.add_argument("--cells", nargs="+", default=LIBRARY_CELLS)
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--runs", type=Path, default=Path("build/runs"))
    parser.add_argument("--jobs", type=int, default=None)


def _characterise(args) -> int:
    kit = kitmod.load_kit()
    with jobs.progress("characterise"):
        found = characterise_corners(kit, args.corner, args.cells, args.out, args.runs,
                                     args.jobs, done=print_corner)
    if len(found.results) > 1:
        count = found.results[0].workers
        print(f"{'corner':<16} {'made':>6} {'read':>6} {'CPU s':>8} {'wall s':>8}")
        for r in found.results:
            print(f"{r.corner.name:<16} {r.made:>6} {r.reused:>6} {r.cpu:>8.0f} {r.wall:>8.0f}")
        print(f"all corners: {found.made} runs made, {found.reused} read, {found.cpu:.0f} s "
              f"ngspice CPU, {found.wall:.0f} s wall on {count} workers of "
              f"{len(os.sched_getaffinity(0))} cores, ngspice share "
              f"{found.cpu / (found.wall * count):.2f}")
    return 0 if found.passed else 1


def print_receivers(entry: Written) -> None:
    result = entry.result
    count = sum(len(fit.points) for cell in result.pins for edges in cell.fits.values()
                for fit in edges.values())
    print(f"corner {result.corner.name}: {count} receiver samples, {result.made} runs "
          f"made and {result.reused} read, {result.wall:.0f} s")
    print(f"{'pin':<21} {'edge':<4} {'fitted fF':>9} {'threshold':>9} {'swing':>8} "
          f"{'worst fitted %':>14} {'worst threshold %':>17} {'worst swing %':>13}")
    for row in receiver.pin_rows(result):
        print(f"{row.cell + '/' + row.pin:<21} {row.edge:<4} {row.fitted * 1e3:>9.4f} "
              f"{row.threshold * 1e3:>9.4f} {row.swing * 1e3:>8.4f} "
              f"{100 * row.errors[0][1]:>+14.3f} {100 * row.errors[1][1]:>+17.3f} "
              f"{100 * row.errors[2][1]:>+13.3f}")
    for path in entry.libraries:
        print(f"wrote {path}")
    print(f"wrote {entry.results}")


def _receivers_arguments(parser) -> None:
    parser.add_argument("--corner", default=SAMPLE_CORNER)
    parser.add_argument("--out", type=Path, default=Path("build/receivers"))
    parser.add_argument("--runs", type=Path, default=Path("build/runs"))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--write", action="store_true",
                        help="renew the input pins of lib/ and write doc/results")


def _receivers(args) -> int:
    command = f"tresk receivers --corner {args.corner}" + (" --write" if args.write else "")
    with jobs.progress("receivers"):
        written = run_corners(kitmod.load_kit(), args.corner, args.out, args.runs, args.jobs,
                              args.write, command, done=print_receivers)
    rows = [row for entry in written for row in receiver.pin_rows(entry.result)]
    for label, chosen in (("over every pin", rows),
                          ("at sg13g2_inv_4 A", [row for row in rows
                                                 if (row.cell, row.pin) == ("sg13g2_inv_4", "A")])):
        if chosen:
            worst = max(abs(ratio - 1) for row in chosen for ratio in row.charge)
            print(f"greatest charge ratio error {label} {100 * worst:.2f}%")
    return 0


CHARACTERISE = jobs.Command("characterise cells into Liberty", _characterise_arguments,
                            _characterise)
RECEIVERS = jobs.Command("fitted capacitance of every input pin", _receivers_arguments,
                         _receivers)
