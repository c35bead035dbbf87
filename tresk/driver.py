# ==============================================================================
# driver.py  Ramp-plus-resistance driver models of the cells
# ==============================================================================

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import lambertw

from . import jobs, ngspice, waveform
from .characterise import (ArcSpec, CellSpec, CharacterisationError, Setting, arc_deck, arcs_of,
                           bilinear, code_digest, geometric, library_value, run_record_key)
from .kit import Thresholds
from .reduce import Pi


class DriverError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

# Bound of the specification (Verification, Bounds): stage and driver model
BOUND_PCT = 5.0
BOUND_PS = 2.0


def allowed(reference: float) -> float:
    """Allowed error (s) about a reference figure (s)."""
    return max(BOUND_PCT / 100 * abs(reference), BOUND_PS * 1e-12)


def ratio(model: float, reference: float) -> float:
    """Error over the allowed error; above 1 misses the bound."""
    return abs(model - reference) / allowed(reference)


def worst(rows: list, key) -> tuple:
    """The row of greatest key, first in order among equals, and its key."""
    if not rows:
        raise DriverError("no rows to take the worst of")
    best = max(range(len(rows)), key=lambda index: (key(rows[index]), -index))
    return rows[best], key(rows[best])


@dataclass
class Edge:
    delay: float        # s, from the input's threshold point
    transition: float   # s, Liberty transition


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

# The resistance comes from the lumped waveform's tail, from the upper slew
# threshold to this share of the swing, where the output stage works as a
# resistance; the ramp then meets the threshold crossing and the slew exactly.
TAIL = 0.9
# A tail slower than an RC step of the measured slew allows cannot be met by any
# ramp; the resistance is then held at this share of that limit.
LIMIT = 0.98


@dataclass(frozen=True)
class Fit:
    start: float        # s, ramp start after the input's threshold crossing
    duration: float     # s
    resistance: float   # ohm
    residual: float     # s, larger miss of the threshold crossing and the slew
    limited: bool       # the tail's resistance was held at the slew's limit


def tail_resistance(upper: float, tail: float, upper_time: float, tail_time: float,
                    load: float) -> float:
    """Resistance (ohm) of an exponential tail into load (F) that passes the
    upper share at upper_time and the tail share at tail_time (s)."""
    if not (0 < upper < tail < 1):
        raise DriverError(f"tail share {tail} does not lie between {upper} and the rail")
    if not (math.isfinite(upper_time) and math.isfinite(tail_time) and tail_time > upper_time):
        raise DriverError(f"tail crossing at {tail_time!r} s does not follow the upper "
                          f"crossing at {upper_time!r} s")
    if not load > 0:
        raise DriverError(f"load of {load!r} F")
    return (tail_time - upper_time) / math.log((1 - upper) / (1 - tail)) / load


def fit_point(levels: tuple[float, float, float], times: tuple[float, float, float],
              tail_time: float, load: float, tail: float = TAIL) -> Fit:
    """Ramp start, length and resistance of one lumped load (F) from the times
    (s after the input's threshold crossing) at which the output passes the
    lower, threshold and upper levels (shares of the swing) and the tail share.

    The resistance is the tail's; the ramp length then gives the measured time
    from lower to upper, and the start the measured threshold crossing.
    """
    levels = tuple(float(level) for level in levels)
    times = tuple(float(time) for time in times)
    if len(levels) != 3 or not all(0 < level < 1 for level in levels) \
            or sorted(levels) != list(levels) or len(set(levels)) != 3:
        raise DriverError(f"levels {levels} are not three rising shares of the swing")
    if len(times) != 3 or not all(math.isfinite(time) for time in times) \
            or sorted(times) != list(times) or len(set(times)) != 3:
        raise DriverError(f"crossing times {times} are not three rising times")
    if not load > 0:
        raise DriverError(f"load of {load!r} F")
    lower, middle, upper = levels
    resistance = tail_resistance(upper, tail, times[2], tail_time, load)
    span = times[2] - times[0]

    # an RC step is the quickest a resistance can pass from lower to upper
    step_span = math.log((1 - lower) / (1 - upper)) * load
    limited = resistance * step_span >= span
    if limited:
        resistance = LIMIT * span / step_span
    tau = resistance * load

    def miss(duration):
        return (ramp_rc_crossing(upper, duration, tau)
                - ramp_rc_crossing(lower, duration, tau) - span)

    low, high = 1e-9 * tau, span / (upper - lower) + 10 * tau
    for _ in range(60):
        if miss(high) > 0:
            break
        high *= 2
    if not (miss(low) < 0 < miss(high)):
        raise DriverError(f"no ramp through {resistance:.6g} ohm into {load:.6g} F passes "
                          f"from {lower} to {upper} in {span:.6g} s")
    duration = brentq(miss, low, high, xtol=1e-9 * span, rtol=1e-12, maxiter=200)
    start = times[1] - ramp_rc_crossing(middle, duration, tau)
    residual = abs(miss(duration))
    return Fit(start, duration, resistance, residual, limited)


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
        """(start ns, duration ns, resistance kohm) inside the grid, bilinear in
        start, duration and the time constant resistance x load, which is then
        divided by the load: at small loads the tail's resistance falls as one
        over the load and its time constant holds, at large loads both lie
        near a line."""
        if not (self.slews[0] <= slew <= self.slews[-1]
                and self.loads[0] <= load <= self.loads[-1]):
            raise DriverError(f"({slew:.6g} ns, {load:.6g} pF) lies outside the driver table "
                              f"({self.slews[0]:g} to {self.slews[-1]:g} ns, "
                              f"{self.loads[0]:g} to {self.loads[-1]:g} pF)")
        try:
            resistance = np.asarray(self.resistance, dtype=float)
            if not np.all(resistance > 0):
                raise DriverError("a driver table holds a resistance that is not positive")
            start, duration = (bilinear(self.slews, self.loads, values, slew, load)
                               for values in (self.start, self.duration))
            tau = bilinear(self.slews, self.loads, resistance * np.asarray(self.loads), slew,
                           load)
        except CharacterisationError as error:
            raise DriverError(str(error)) from None
        return start, duration, tau / load


# ------------------------------------------------------------------------------
# Effective capacitance of a pi load
# ------------------------------------------------------------------------------

# Share of the output swing at which the charge of the pi model and of the
# effective capacitance are matched, chosen on the development wire cases,
# never on the held-out ones (datasheet, driver models)
CHARGE_LEVEL = 0.75

def pi_response(pi: Pi, resistance: float, duration: float,
                time: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Near-end share of the swing and charge (share x F) of a ramp of the given
    duration through resistance (ohm) into the pi model, at each time (s).

    With x' = A x + b u, the response to u = t is
    x_r(t) = A^-2 (exp(At) - I) b - A^-1 b t, and the ramp that holds at one
    after the duration T is (x_r(t) - x_r(t - T)) / T, each term taken where its
    time is positive; A is diagonalised once, its two poles real and negative.
    """
    time = np.asarray(time, dtype=float)
    if not (resistance > 0 and duration > 0 and pi.resistance > 0 and pi.far > 0):
        raise DriverError(f"pi response of {resistance!r} ohm, {duration!r} s and {pi}")
    near = max(pi.near, 1e-6 * (pi.near + pi.far))
    matrix = np.array([[-(1 / resistance + 1 / pi.resistance) / near, 1 / (pi.resistance * near)],
                       [1 / (pi.resistance * pi.far), -1 / (pi.resistance * pi.far)]])
    drive = np.array([1 / (resistance * near), 0.0])
    poles, vectors = np.linalg.eig(matrix)
    poles, vectors = poles.real, vectors.real
    # drive in the pole basis
    weights = np.linalg.solve(vectors, drive)

    def ramp(moment):
        moment = np.maximum(moment, 0.0)[:, None]
        modal = weights * (np.expm1(poles * moment) / poles ** 2 - moment / poles)
        return modal @ vectors.T

    states = (ramp(time) - ramp(time - duration)) / duration
    charge = pi.near * states[:, 0] + pi.far * states[:, 1]
    return states[:, 0], charge


def effective_capacitance(pi: Pi, table: Table, slew: float, level: float,
                          tolerance: float = 1e-4, count: int = 30) -> tuple[float, int]:
    """Load (pF) whose charge at the time the near end passes level (a share of
    the swing) equals that of the pi model, each driven by the table's
    parameters at that load; the iteration must settle within count steps."""
    if not 0 < level < 1:
        raise DriverError(f"level {level} is not inside the swing")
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
        grid = np.linspace(0.0, stop, 20001)
        near, _ = pi_response(pi, resistance, duration, grid)
        above = np.nonzero(near >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise DriverError(f"the pi model's near end never reaches {level} of the swing")
        index = above[0]
        moment = brentq(lambda t: pi_response(pi, resistance, duration, np.array([t]))[0][0]
                        - level, grid[index - 1], grid[index], xtol=1e-9 * stop, rtol=1e-12)
        _, charge = pi_response(pi, resistance, duration, np.array([moment]))
        found = float(charge[0]) / level * 1e12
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
# Measurement
# ------------------------------------------------------------------------------

def share_levels(thresholds: Thresholds, out_edge: str) -> tuple[float, float, float]:
    """Lower, threshold and upper crossing as shares of the output's swing."""
    lower, upper = thresholds.slew_levels(out_edge)
    middle = thresholds.output(out_edge)
    if out_edge == "rise":
        return lower, middle, upper
    return 1 - upper, 1 - middle, 1 - lower


def measure_crossings(raw: ngspice.Raw, setting: Setting, arc: ArcSpec, edge: str,
                      count: int) -> list[tuple[float, float, float, float]]:
    """Times (s) from each instance's input threshold crossing to its output's
    lower, threshold, upper and tail crossings, as shares of the swing."""
    out_edge = arc.output_edge(edge)
    vdd = setting.vdd
    time = raw.time
    start = setting.start_ns * 1e-9
    levels = share_levels(setting.thresholds, out_edge) + (TAIL,)
    volts = [level * vdd if out_edge == "rise" else (1 - level) * vdd for level in levels]
    found = []
    for index in range(count):
        t_in = waveform.crossing(time, raw[f"v(in{index})"], setting.thresholds.input(edge) * vdd,
                                 edge, name=f"in{index}")
        output = raw[f"v(out{index})"]
        waveform.settled(output, vdd if out_edge == "rise" else 0.0, vdd, 0.01,
                         name=f"{raw.path} out{index}")
        found.append(tuple(waveform.crossing(time, output, volt, out_edge, after=start,
                                             name=f"out{index}") - t_in for volt in volts))
    return found


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

# A fit run's record holds the crossing times of each load and a playback run's
# the measured edges of each node, never a fitted figure, so a change to the
# fitting code keeps every record. The key covers everything that made the
# figures: the deck, the files it and .spiceinit read, the measuring code, the
# measurement's settings and the ngspice build.

def fit_code() -> str:
    return code_digest(((__file__, "Measurement"),))


def read_crossings(figures, count: int, where: Path) -> list[tuple[float, float, float, float]]:
    """Crossing times of a fit run's record: four numbers for each of count loads."""
    if not isinstance(figures, list) or len(figures) != count:
        raise jobs.JobError(f"{where}: record holds no list of {count} loads")
    found = []
    for entry in figures:
        if not (isinstance(entry, list) and len(entry) == 4
                and all(isinstance(value, (int, float)) for value in entry)):
            raise jobs.JobError(f"{where}: a load of the record is not four crossing times")
        found.append(tuple(float(value) for value in entry))
    return found


# ------------------------------------------------------------------------------
# Fit grid runs
# ------------------------------------------------------------------------------

SLEWS = (0.005, 2.5, 8)         # ns, least, greatest and count of the fit slews
LEAST_LOAD = 0.0001             # pF
LOADS = 24


def fit_grid(max_capacitance: float) -> tuple[list[float], list[float]]:
    """Fit slews (ns) and loads (pF), both geometric, inside the cell's range."""
    return geometric(*SLEWS), geometric(LEAST_LOAD, max_capacitance, LOADS)


def between(values: list[float]) -> list[float]:
    """Geometric middles of each interval of a grid."""
    return [math.sqrt(low * high) for low, high in zip(values, values[1:])]


def lumped(table: Table, levels: tuple[float, float, float], slew: float,
           load: float) -> tuple[float, float]:
    """Threshold delay and lower-to-upper time (s) of the table's driver into a
    lumped load (pF) at slew (ns)."""
    start, duration, resistance = table.at(slew, load)
    tau = resistance * 1e3 * load * 1e-12
    duration *= 1e-9
    lower, middle, upper = levels
    return (start * 1e-9 + ramp_rc_crossing(middle, duration, tau),
            ramp_rc_crossing(upper, duration, tau) - ramp_rc_crossing(lower, duration, tau))


@dataclass
class Between:
    """Worst miss of the table between its grid points, against the cell's own
    runs into lumped loads; ratio is the error over the bound."""
    ratio: float
    slew: float          # ns
    load: float          # pF
    figure: str          # delay or slew
    points: int


# A slew interval whose middle lies past half the bound is split in thirds, so
# that the held-out slews, which lie at the middles of the first grid, stay
# between fit slews; at most this many rounds
HALF = 0.5
ROUNDS = 3


def split(grid: list[float], ratios: dict[float, float]) -> tuple[list[float], list[float]]:
    """New fit slews and new middle slews after splitting in thirds every
    interval of the grid whose middle's ratio (keyed by the middle) passes
    HALF. The middle third keeps the interval's middle, already measured."""
    fits, middles = [], []
    for low, high in zip(grid, grid[1:]):
        middle = math.sqrt(low * high)
        if middle not in ratios:
            raise DriverError(f"the middle {middle:.6g} ns of {low:.6g} to {high:.6g} ns "
                              f"was not checked")
        if ratios[middle] <= HALF:
            continue
        first, second = low * (high / low) ** (1 / 3), low * (high / low) ** (2 / 3)
        fits += [first, second]
        middles += [math.sqrt(low * first), math.sqrt(second * high)]
    return fits, middles


def fit_arc(setting: Setting, cell: CellSpec, arc: ArcSpec, out_edge: str,
            slews: list[float], loads: list[float],
            stop) -> tuple[Table, float, int, Between]:
    """One run a fit slew over every fit load and the middles between them, and
    one run a middle slew over the middle loads; the table is fitted on the grid
    alone and checked at every other load, and slew intervals are split while
    their middles miss half the bound. stop(slew) gives a run's length (ns).
    Returns the table, the worst residual (s), the count of limited entries
    and the check."""
    edge = arc.input_edge(out_edge)
    levels = share_levels(setting.thresholds, out_edge)
    thresholds = setting.thresholds
    middles = between(loads)
    interleaved = [value for pair in zip(loads, middles + [None]) for value in pair
                   if value is not None]

    def one(slew, run_loads):
        folder = setting.folder / cell.name / f"driver_{arc.label}_{out_edge}_{slew * 1e3:.5g}ps"
        deck = arc_deck(setting, cell, arc, edge, slew, run_loads, stop(slew))
        store = setting.store
        if store is not None:
            key = run_record_key(setting, deck, fit_code(),
                             ("driver fit", arc, edge, len(run_loads), levels + (TAIL,)))
            figures = store.read(key)
            if figures is not None:
                return read_crossings(figures, len(run_loads), store.path(key))
        with setting.slot():
            result = ngspice.run(setting.kit, deck, folder)
        try:
            found = measure_crossings(ngspice.read_raw(result.raw), setting, arc, edge,
                                      len(run_loads))
        except waveform.WaveformError as error:
            raise DriverError(f"{result.log}: {error}") from None
        ngspice.clean(result)
        if store is not None:
            store.write(key, [list(times) for times in found], f"{cell.name}/{folder.name}")
        return found

    measured, checked = {}, {}

    def run(fit_slews, check_slews):
        runs = [(slew, interleaved) for slew in fit_slews] + [(slew, middles)
                                                              for slew in check_slews]
        jobs.plan(len(runs))
        outcomes = jobs.run_all([lambda slew=slew, run_loads=run_loads: one(slew, run_loads)
                                 for slew, run_loads in runs], setting.workers)
        for outcome in outcomes:
            if isinstance(outcome, Exception):
                raise outcome
        measured.update(zip(fit_slews, outcomes[:len(fit_slews)]))
        checked.update(zip(check_slews, outcomes[len(fit_slews):]))

    def fitted(grid):
        start, duration, resistance = ([[0.0] * len(loads) for _ in grid] for _ in range(3))
        worst, limited = 0.0, 0
        for i, slew in enumerate(grid):
            for j, load in enumerate(loads):
                times = measured[slew][2 * j]
                fit = fit_point(levels, times[:3], times[3], load * 1e-12)
                start[i][j] = fit.start * 1e9
                duration[i][j] = fit.duration * 1e9
                resistance[i][j] = fit.resistance / 1e3
                worst = max(worst, fit.residual)
                limited += fit.limited
        return Table(list(grid), list(loads), start, duration, resistance), worst, limited

    def middle_checks(slew):
        # a middle third's middle is its interval's, up to rounding
        key = next((known for known in checked if math.isclose(known, slew, rel_tol=1e-9)),
                   None)
        if key is None:
            raise DriverError(f"the middle slew {slew:.6g} ns was not run")
        return [(slew, middles[j], checked[key][j]) for j in range(len(middles))]

    grid = sorted(slews)
    run(grid, between(grid))
    for round_ in range(ROUNDS + 1):
        table, worst, limited = fitted(grid)
        ratios = {middle: between_check(table, levels, thresholds, middle_checks(middle)).ratio
                  for middle in between(grid)}
        fits, new_middles = split(grid, ratios)
        if not fits or round_ == ROUNDS:
            break
        run(fits, new_middles)
        grid = sorted(grid + fits)

    # every load between grid loads at the fit slews, every middle load at the
    # middle slews
    checks = [(slew, middles[j], measured[slew][2 * j + 1]) for slew in grid
              for j in range(len(middles))]
    checks += [check for middle in between(grid) for check in middle_checks(middle)]
    return table, worst, limited, between_check(table, levels, thresholds, checks)


def between_check(table: Table, levels: tuple[float, float, float], thresholds: Thresholds,
                  checks: list[tuple[float, float, tuple]]) -> Between:
    """Worst error over the bound of the table's driver into lumped loads against
    the cell's crossing times (s) at (slew ns, load pF), first among equals."""
    if not checks:
        raise DriverError("no lumped points between the grid to check")
    found = None
    for slew, load, times in checks:
        delay, span = lumped(table, levels, slew, load)
        for figure, model, reference in (
                ("delay", delay, times[1]),
                ("slew", thresholds.liberty_slew(span),
                 thresholds.liberty_slew(times[2] - times[0]))):
            value = ratio(model, reference)
            if found is None or value > found.ratio:
                found = Between(value, slew, load, figure, len(checks))
    return found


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
    limited: int = 0      # entries whose resistance was held at the slew's limit
    between: Between | None = None


def stop_time(library: Path, cell: str, arc: ArcSpec, out_edge: str, setting: Setting,
              slew: float, load: float) -> float:
    """Run length (ns) from the library's delay and transition at the top load."""
    edge = arc.input_edge(out_edge)
    delay = library_value(library, cell, arc.pin, f"cell_{out_edge}", slew, load)
    transition = library_value(library, cell, arc.pin, f"{out_edge}_transition", slew, load)
    return (setting.start_ns + setting.thresholds.ramp(slew, edge) + 2 * max(delay, 0.0)
            + 6 * transition + 0.5)


def max_capacitance(library: Path, cell: str) -> float:
    """The output pin's max_capacitance (pF) of a cell in a library."""
    from . import liberty

    groups = liberty.read(library).find("cell", cell)
    if len(groups) != 1:
        raise DriverError(f"{library}: {len(groups)} cells named {cell}")
    pins = [pin for pin in groups[0].find("pin") if pin.attribute("max_capacitance")]
    if len(pins) != 1:
        raise DriverError(f"{library}: {cell} has no single output max_capacitance")
    return float(pins[0].attribute("max_capacitance"))


def fit_cells(setting: Setting, cells: list[CellSpec], library: Path) -> list[ArcFit]:
    """Every ring arc and output edge of the cells at the setting's corner."""
    found = []
    for cell in cells:
        slews, loads = fit_grid(max_capacitance(library, cell.name))
        for arc in ring_arcs(cell):
            for out_edge in ("rise", "fall"):
                def stop(slew, arc=arc, out_edge=out_edge):
                    return stop_time(library, cell.name, arc, out_edge, setting, slew,
                                     loads[-1])

                table, residual, limited, check = fit_arc(setting, cell, arc, out_edge,
                                                          slews, loads, stop)
                found.append(ArcFit(cell.name, arc, out_edge, table, residual, limited, check))
    return found


def _rows(values: list[list[float]]) -> str:
    return "[\n" + "".join("    [" + ", ".join(f"{value:.6g}" for value in row) + "],\n"
                           for row in values) + "]"


def write_tables(fits: list[ArcFit], path: Path, corner: str, command: str) -> None:
    """One short TOML file of every fitted table of a corner."""
    lines = ["# " + "=" * 78, f"# {Path(path).name}  Driver models at {corner}", "# " + "=" * 78,
             "", f"# Written by `{command}`; do not edit. Slews and ramp start and",
             "# length in ns, loads in pF, resistance in kohm; the start runs from the",
             "# input's threshold crossing. Each entry is fitted to the cell's own",
             "# ngspice run into a lumped load of the grid.", "", f'corner = "{corner}"']
    for fit in fits:
        lines += ["", "[[driver]]", f'cell       = "{fit.cell}"', f'pin        = "{fit.arc.pin}"',
                  f'state      = "{fit.arc.label}"', f'edge       = "{fit.out_edge}"',
                  f"residual   = {fit.residual * 1e12:.4g}   # ps, worst miss of a fit",
                  f"limited    = {fit.limited}   # entries held at the slew's limit"]
        if fit.between is not None:
            check = fit.between
            lines += [f"between    = {check.ratio:.3g}   # worst error over the bound, "
                      f"{check.figure} at {check.slew:.4g} ns and {check.load:.4g} pF, "
                      f"{check.points} lumped points between the grid"]
        lines += ["slews      = [" + ", ".join(f"{x:.6g}" for x in fit.table.slews) + "]",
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
