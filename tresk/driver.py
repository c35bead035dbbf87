# ==============================================================================
# driver.py  Ramp-plus-resistance driver models of the cells
# ==============================================================================

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares
from scipy.special import lambertw

from . import jobs, ngspice, waveform
from .characterise import (ArcSpec, CellSpec, CharacterisationError, Setting, arc_deck, arcs_of,
                           bilinear, geometric, library_value)
from .kit import Thresholds
from .reduce import Pi


class DriverError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Ramp through a resistance into a capacitance
# ------------------------------------------------------------------------------

def ramp_rc(time: np.ndarray, duration: float, tau: float) -> np.ndarray:
    """Share of the swing at time (s after the ramp starts) for a ramp of the
    given duration through R into C, tau = RC."""
    time = np.asarray(time, dtype=float)
    if not (duration > 0 and tau > 0):
        raise DriverError(f"ramp of {duration!r} s and tau of {tau!r} s")
    inside = np.clip(time, 0.0, duration)
    during = (inside - tau * -np.expm1(-inside / tau)) / duration
    # (tau/T)(exp(T/tau) - 1) exp(-t/tau), written so that neither term overflows
    late = np.maximum(time, duration)
    after = 1.0 - (tau / duration) * (np.exp((duration - late) / tau) - np.exp(-late / tau))
    return np.where(time <= 0, 0.0, np.where(time <= duration, during, after))


def ramp_rc_crossing(level: float, duration: float, tau: float) -> float:
    """Time (s after the ramp starts) at which ramp_rc reaches level.

    While the ramp lasts, x - 1 + exp(-x) = a with x = t/tau and a = level T/tau,
    so x = a + 1 + W0(-exp(-(a + 1))); after it, the exponential tail is solved
    for t directly.
    """
    if not 0 < level < 1:
        raise DriverError(f"level {level} is not inside the swing")
    if not (duration > 0 and tau > 0):
        raise DriverError(f"ramp of {duration!r} s and tau of {tau!r} s")
    ratio = duration / tau
    at_end = 1.0 - (-math.expm1(-ratio)) / ratio
    if level <= at_end:
        a = level * ratio
        return tau * (a + 1.0 + float(lambertw(-math.exp(-(a + 1.0)), 0).real))
    # log((tau/T)(exp(T/tau) - 1) / (1 - level)) without overflow
    return tau * (ratio + math.log(-math.expm1(-ratio)) - math.log(ratio)
                  - math.log(1.0 - level))


# ------------------------------------------------------------------------------
# Fit of one point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    start: float        # s, ramp start after the input's threshold crossing
    duration: float     # s
    resistance: float   # ohm
    residual: float     # s, largest miss of the three crossings


def fit_point(levels: tuple[float, float, float], times: tuple[float, float, float],
              load: float, hint: float) -> Fit:
    """Ramp start, length and resistance whose response into load (F) crosses
    the three levels (lower, threshold, upper) at the measured times (s after
    the input's threshold crossing).

    Three crossings into one load can have more than one exact answer: a longer
    ramp through a smaller resistance can cross the same three levels at the
    same times. Of the answers found, the one whose resistance lies nearest the
    hint (ohm, from how the delay grows with load) is taken.
    """
    levels = tuple(float(level) for level in levels)
    times = tuple(float(time) for time in times)
    if not all(0 < level < 1 for level in levels) or sorted(levels) != list(levels) \
            or len(set(levels)) != 3:
        raise DriverError(f"levels {levels} are not three rising shares of the swing")
    if len(times) != 3 or not all(math.isfinite(time) for time in times) \
            or sorted(times) != list(times) or len(set(times)) != 3:
        raise DriverError(f"crossing times {times} are not three rising times")
    if not (load > 0 and hint > 0):
        raise DriverError(f"load of {load!r} F or resistance hint of {hint!r} ohm")

    span = times[2] - times[0]

    def misses(parameters):
        start, log_duration, log_resistance = parameters
        try:
            duration, tau = math.exp(log_duration), math.exp(log_resistance) * load
            return [(start + ramp_rc_crossing(level, duration, tau) - time) / span
                    for level, time in zip(levels, times)]
        except (ValueError, OverflowError, DriverError):
            # a step of the search far outside any driver
            return [1e6] * 3

    found = []
    for share in (0.25, 0.5, 1.0, 2.0, 4.0):
        for ramp in (0.3, 1.0, 3.0):
            resistance = hint * share
            duration = ramp * span / 0.6
            start = times[1] - ramp_rc_crossing(levels[1], duration, resistance * load)
            result = least_squares(misses, [start, math.log(duration), math.log(resistance)],
                                   method="lm", xtol=1e-12, ftol=1e-12, max_nfev=400)
            found.append((max(abs(value) for value in misses(result.x)) * span, result.x))
    exact = [entry for entry in found if entry[0] <= 1e-4 * span]
    if exact:
        residual, best = min(exact, key=lambda entry: abs(entry[1][2] - math.log(hint)))
    else:
        residual, best = min(found, key=lambda entry: entry[0])
    start, log_duration, log_resistance = best
    return Fit(float(start), math.exp(log_duration), math.exp(log_resistance), float(residual))


def resistance_hint(loads: list[float], delays: list[float], index: int) -> float:
    """Resistance (ohm) from the growth of the threshold delay (s) with load (F)
    about one entry, as for an RC step, t50 = ln 2 R C."""
    low, high = max(index - 1, 0), min(index + 1, len(loads) - 1)
    if low == high:
        raise DriverError("a resistance hint needs two loads")
    growth = (delays[high] - delays[low]) / (loads[high] - loads[low])
    if not growth > 0:
        raise DriverError(f"the delay does not grow with load near {loads[index]:.6g} F")
    return growth / math.log(2)


# ------------------------------------------------------------------------------
# Tables over slew and load
# ------------------------------------------------------------------------------

@dataclass
class Table:
    """Fitted parameters of one arc and output edge over input slew (ns) and
    load (pF), each a list of rows by slew."""
    slews: list[float]
    loads: list[float]
    start: list[list[float]]        # ns
    duration: list[list[float]]     # ns
    resistance: list[list[float]]   # kohm

    def at(self, slew: float, load: float) -> tuple[float, float, float]:
        """(start ns, duration ns, resistance kohm) inside the grid, bilinear."""
        if not (self.slews[0] <= slew <= self.slews[-1]
                and self.loads[0] <= load <= self.loads[-1]):
            raise DriverError(f"({slew:.6g} ns, {load:.6g} pF) lies outside the driver table "
                              f"({self.slews[0]:g} to {self.slews[-1]:g} ns, "
                              f"{self.loads[0]:g} to {self.loads[-1]:g} pF)")
        try:
            return tuple(bilinear(self.slews, self.loads, values, slew, load)
                         for values in (self.start, self.duration, self.resistance))
        except CharacterisationError as error:
            raise DriverError(str(error)) from None


# ------------------------------------------------------------------------------
# Effective capacitance of a pi load
# ------------------------------------------------------------------------------

def pi_response(pi: Pi, resistance: float, duration: float,
                time: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Near-end share of the swing and charge (share x F) of a ramp of the given
    duration through resistance (ohm) into the pi model, at each time (s)."""
    time = np.asarray(time, dtype=float)
    near = max(pi.near, 1e-6 * (pi.near + pi.far))
    matrix = np.array([[-(1 / resistance + 1 / pi.resistance) / near, 1 / (pi.resistance * near)],
                       [1 / (pi.resistance * pi.far), -1 / (pi.resistance * pi.far)]])
    drive = np.array([1 / (resistance * near), 0.0])
    # exact steps for a piecewise-linear source: augment the state with u and du/dt
    full = np.zeros((4, 4))
    full[:2, :2] = matrix
    full[:2, 2] = drive
    full[2, 3] = 1.0
    states = np.zeros((time.size, 2))
    for index, moment in enumerate(time):
        if moment <= 0:
            continue
        ramp = min(moment, duration)
        state = expm(full * ramp) @ np.array([0.0, 0.0, 0.0, 1 / duration])
        if moment > duration:
            rest = np.zeros((3, 3))
            rest[:2, :2] = matrix
            rest[:2, 2] = drive
            state = expm(rest * (moment - duration)) @ np.array([state[0], state[1], 1.0])
        states[index] = state[:2]
    charge = pi.near * states[:, 0] + pi.far * states[:, 1]
    return states[:, 0], charge


def effective_capacitance(pi: Pi, table: Table, slew: float, level: float = 0.5,
                          tolerance: float = 1e-4, count: int = 30) -> tuple[float, int]:
    """Load (pF) whose charge at the driver's threshold crossing equals that of
    the pi model, each driven by the table's parameters at that load; the
    iteration must settle within count steps."""
    # a long resistive net can shield its far end below max_capacitance, so the
    # first step starts inside the table and only a settled value must lie in it
    total = (pi.near + pi.far) * 1e12
    effective = min(max(total, table.loads[0]), table.loads[-1])
    for step in range(1, count + 1):
        _, duration, resistance = table.at(slew, effective)
        duration *= 1e-9
        resistance *= 1e3
        tau = resistance * (pi.near + pi.far)
        stop = duration + 30 * tau + 30 * resistance * pi.far
        grid = np.linspace(0.0, stop, 4001)
        near, charge = pi_response(pi, resistance, duration, grid)
        above = np.nonzero(near >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise DriverError(f"the pi model's near end never reaches {level} of the swing")
        index = above[0]
        share = (level - near[index - 1]) / (near[index] - near[index - 1])
        crossed = charge[index - 1] + share * (charge[index] - charge[index - 1])
        found = crossed / level * 1e12
        if abs(found - effective) <= tolerance * effective:
            return found, step
        effective = found
    raise DriverError(f"effective capacitance did not settle in {count} steps "
                      f"(last {effective:.6g} pF)")


# ------------------------------------------------------------------------------
# Arcs of the rings
# ------------------------------------------------------------------------------

def ring_arcs(cell: CellSpec) -> list[ArcSpec]:
    """One arc a pin, in the first side state that the cell lists for it, as the
    rings use it; sg13g2_xnor2_1 switches on A alone, with B tied to 0."""
    found = []
    for pin, states in cell.states:
        state = states[0]
        if cell.name == "sg13g2_xnor2_1":
            if pin != "A":
                continue
            state = (("B", 0),)
        arc = next(arc for arc in arcs_of(cell) if arc.pin == pin and arc.state == state)
        found.append(arc)
    return found


# ------------------------------------------------------------------------------
# Fit grid runs
# ------------------------------------------------------------------------------

SLEWS = (0.005, 2.5, 8)         # ns, least, greatest and count of the fit slews
LEAST_LOAD = 0.0001             # pF
LOADS = 8


def fit_grid(max_capacitance: float) -> tuple[list[float], list[float]]:
    """Fit slews (ns) and loads (pF), both geometric, inside the cell's range."""
    return geometric(*SLEWS), geometric(LEAST_LOAD, max_capacitance, LOADS)


def share_levels(thresholds: Thresholds, out_edge: str) -> tuple[float, float, float]:
    """Lower, threshold and upper crossing as shares of the output's swing."""
    lower, upper = thresholds.slew_levels(out_edge)
    middle = thresholds.output(out_edge)
    if out_edge == "rise":
        return lower, middle, upper
    return 1 - upper, 1 - middle, 1 - lower


def measure_crossings(raw: ngspice.Raw, setting: Setting, arc: ArcSpec, edge: str,
                      count: int) -> list[tuple[float, float, float]]:
    """Times (s) from each instance's input threshold crossing to its output's
    three crossings, in the order of share_levels."""
    out_edge = arc.output_edge(edge)
    vdd = setting.vdd
    time = raw.time
    start = setting.start_ns * 1e-9
    found = []
    for index in range(count):
        t_in = waveform.crossing(time, raw[f"v(in{index})"], setting.thresholds.input(edge) * vdd,
                                 edge, name=f"in{index}")
        output = raw[f"v(out{index})"]
        waveform.settled(output, vdd if out_edge == "rise" else 0.0, vdd, 0.01,
                         name=f"{raw.path} out{index}")
        levels = share_levels(setting.thresholds, out_edge)
        volts = [level * vdd if out_edge == "rise" else (1 - level) * vdd for level in levels]
        found.append(tuple(waveform.crossing(time, output, volt, out_edge, after=start,
                                             name=f"out{index}") - t_in for volt in volts))
    return found


def fit_arc(setting: Setting, cell: CellSpec, arc: ArcSpec, out_edge: str,
            slews: list[float], loads: list[float], stops: list[float]) -> tuple[Table, float]:
    """One run a fit slew over every fit load, and an entry a grid point fitted to
    its own load and its neighbours; returns the table and its worst residual (s)."""
    edge = arc.input_edge(out_edge)
    levels = share_levels(setting.thresholds, out_edge)

    def one(slew, stop):
        folder = setting.folder / cell.name / f"driver_{arc.label}_{out_edge}_{slew * 1e3:.5g}ps"
        deck = arc_deck(setting, cell, arc, edge, slew, loads, stop)
        with setting.slot():
            result = ngspice.run(setting.kit, deck, folder)
        try:
            found = measure_crossings(ngspice.read_raw(result.raw), setting, arc, edge,
                                      len(loads))
        except waveform.WaveformError as error:
            raise DriverError(f"{result.log}: {error}") from None
        ngspice.clean(result)
        return found

    outcomes = jobs.run_all([lambda slew=slew, stop=stop: one(slew, stop)
                             for slew, stop in zip(slews, stops)], setting.workers)
    for outcome in outcomes:
        if isinstance(outcome, Exception):
            raise outcome

    start, duration, resistance = ([[0.0] * len(loads) for _ in slews] for _ in range(3))
    worst = 0.0
    farads = [load * 1e-12 for load in loads]
    for i, crossings in enumerate(outcomes):
        delays = [times[1] for times in crossings]
        for j in range(len(loads)):
            hint = resistance_hint(farads, delays, j)
            fit = fit_point(levels, crossings[j], farads[j], hint)
            start[i][j] = fit.start * 1e9
            duration[i][j] = fit.duration * 1e9
            resistance[i][j] = fit.resistance / 1e3
            worst = max(worst, fit.residual)
    return Table(list(slews), list(loads), start, duration, resistance), worst


# ------------------------------------------------------------------------------
# Corner tables
# ------------------------------------------------------------------------------

@dataclass
class ArcFit:
    cell: str
    arc: ArcSpec
    out_edge: str
    table: Table
    residual: float       # s, worst miss of the table's fits


def stop_times(library: Path, cell: str, arc: ArcSpec, out_edge: str, setting: Setting,
               slews: list[float], load: float) -> list[float]:
    """Run lengths (ns) from the library's delay and transition at the top load."""
    edge = arc.input_edge(out_edge)
    stops = []
    for slew in slews:
        delay = library_value(library, cell, arc.pin, f"cell_{out_edge}", slew, load)
        transition = library_value(library, cell, arc.pin, f"{out_edge}_transition", slew,
                                   load)
        stops.append(setting.start_ns + setting.thresholds.ramp(slew, edge)
                     + 2 * max(delay, 0.0) + 6 * transition + 0.5)
    return stops


def fit_cells(setting: Setting, cells: list[CellSpec], library: Path) -> list[ArcFit]:
    """Every ring arc and output edge of the cells at the setting's corner."""
    from . import liberty

    top = liberty.read(library)
    found = []
    for cell in cells:
        groups = top.find("cell", cell.name)
        if len(groups) != 1:
            raise DriverError(f"{library}: {len(groups)} cells named {cell.name}")
        pins = [pin for pin in groups[0].find("pin") if pin.attribute("max_capacitance")]
        if len(pins) != 1:
            raise DriverError(f"{library}: {cell.name} has no single output max_capacitance")
        slews, loads = fit_grid(float(pins[0].attribute("max_capacitance")))
        for arc in ring_arcs(cell):
            for out_edge in ("rise", "fall"):
                stops = stop_times(library, cell.name, arc, out_edge, setting, slews, loads[-1])
                table, residual = fit_arc(setting, cell, arc, out_edge, slews, loads, stops)
                found.append(ArcFit(cell.name, arc, out_edge, table, residual))
    return found


def _rows(values: list[list[float]]) -> str:
    return "[\n" + "".join("    [" + ", ".join(f"{value:.6g}" for value in row) + "],\n"
                           for row in values) + "]"


def write_tables(fits: list[ArcFit], path: Path, corner: str, command: str) -> None:
    """One short TOML file of every fitted table of a corner."""
    lines = ["# " + "=" * 78, f"# {Path(path).name}  Driver models at {corner}", "# " + "=" * 78,
             "", f"# Written by `{command}`; do not edit. Slews and ramp start and",
             "# length in ns, loads in pF, resistance in kohm; the start runs from the",
             "# input's threshold crossing.", "", f'corner = "{corner}"']
    for fit in fits:
        lines += ["", "[[driver]]", f'cell       = "{fit.cell}"', f'pin        = "{fit.arc.pin}"',
                  f'state      = "{fit.arc.label}"', f'edge       = "{fit.out_edge}"',
                  f"residual   = {fit.residual * 1e12:.4g}   # ps, worst miss of a fit",
                  "slews      = [" + ", ".join(f"{x:.6g}" for x in fit.table.slews) + "]",
                  "loads      = [" + ", ".join(f"{x:.6g}" for x in fit.table.loads) + "]",
                  f"start      = {_rows(fit.table.start)}",
                  f"duration   = {_rows(fit.table.duration)}",
                  f"resistance = {_rows(fit.table.resistance)}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_tables(path: Path) -> dict[tuple[str, str, str], Table]:
    """Tables of a written file by (cell, arc label, output edge)."""
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"{path}: driver tables missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DriverError(f"{path}: {error}") from None
    found = {}
    for entry in data.get("driver", []):
        try:
            key = (entry["cell"], entry["state"], entry["edge"])
            table = Table([float(x) for x in entry["slews"]], [float(x) for x in entry["loads"]],
                          entry["start"], entry["duration"], entry["resistance"])
        except (KeyError, TypeError, ValueError) as error:
            raise DriverError(f"{path}: a driver entry is incomplete ({error})") from None
        shape = (len(table.slews), len(table.loads))
        for name in ("start", "duration", "resistance"):
            try:
                values = np.asarray(getattr(table, name), dtype=float)
            except (TypeError, ValueError):
                values = None
            if values is None or values.shape != shape or not np.all(np.isfinite(values)):
                raise DriverError(f"{path}: {key} {name} is not a finite {shape} table")
        if key in found:
            raise DriverError(f"{path}: {key} is listed twice")
        found[key] = table
    if not found:
        raise DriverError(f"{path}: no driver entries")
    return found
