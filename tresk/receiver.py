# ==============================================================================
# receiver.py  Input pin capacitance from two-stage arrivals
# ==============================================================================

import math
import re
import string
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy.interpolate import PchipInterpolator

from . import characterise, jobs, liberty, ngspice, waveform
from . import kit as kitmod
from .characterise import ArcSpec, CellSpec, Setting

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "tests" / "cases" / "receivers.toml"
DECK = Path(__file__).resolve().parent / "decks" / "receiver.sp"
EDGES = ("rise", "fall")


class ReceiverError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Fit set
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class FitSet:
    drivers: tuple[str, ...]
    slews: tuple[float, ...]     # ns, Liberty slew of the driver's input ramp
    loads: tuple[float, ...]     # pF on the receiver's output
    sweep: tuple[float, ...]     # pF, lumped loads of the driver copies
    stop_ns: float


def _numbers(table: dict, key: str, where: Path) -> tuple[float, ...]:
    values = table.get(key)
    if (not isinstance(values, list) or not values
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values)
            or not all(math.isfinite(v) and v > 0 for v in values)):
        raise ReceiverError(f"{where}: {key} must be a list of positive numbers")
    if list(values) != sorted(set(values)):
        raise ReceiverError(f"{where}: {key} must rise with no repeat")
    return tuple(float(v) for v in values)


def load_fit(path: Path = FIT) -> FitSet:
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReceiverError(f"{path}: fit set cannot be read ({error})") from None
    known = {"drivers", "slews", "loads", "sweep", "stop_ns"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise ReceiverError(f"{path}: unknown key {', '.join(unknown)}")
    drivers = table.get("drivers")
    if (not isinstance(drivers, list) or not drivers
            or not all(isinstance(name, str) for name in drivers)
            or len(set(drivers)) != len(drivers)):
        raise ReceiverError(f"{path}: drivers must be a list of distinct cell names")
    sweep = table.get("sweep")
    if not isinstance(sweep, dict) or sorted(sweep) != ["count", "first", "last"]:
        raise ReceiverError(f"{path}: sweep must hold first, last and count")
    first, last, count = sweep["first"], sweep["last"], sweep["count"]
    if not (isinstance(count, int) and count >= 3 and 0 < first < last):
        raise ReceiverError(f"{path}: sweep needs 0 < first < last and a count of 3 or more")
    stop = table.get("stop_ns")
    if not isinstance(stop, (int, float)) or isinstance(stop, bool) or not stop > 0:
        raise ReceiverError(f"{path}: stop_ns must be a positive number")
    return FitSet(tuple(drivers), _numbers(table, "slews", path), _numbers(table, "loads", path),
                  tuple(characterise.geometric(float(first), float(last), count)), float(stop))


def driving_arc(cell: CellSpec) -> ArcSpec:
    """The first listed pin of a driver at its first listed side state."""
    pin, states = cell.states[0]
    state = states[0]
    return next(arc for arc in characterise.arcs_of(cell)
                if arc.pin == pin and arc.state == state)


def receiving_arcs(cell: CellSpec) -> list[ArcSpec]:
    """Every input pin of a receiver at every listed side state."""
    arcs = characterise.arcs_of(cell)
    return [next(arc for arc in arcs if arc.pin == pin and arc.state == state)
            for pin, states in cell.states for state in states]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Copy:
    edge: str            # driver input edge
    arc: ArcSpec | None  # receiving pin and state; None on a sweep copy
    load: float          # pF: the receiver's output load, or the sweep capacitor
    node: str            # driver output


def copies(receiver: CellSpec, fit: FitSet) -> list[Copy]:
    found = []
    for edge in EDGES:
        for index, load in enumerate(fit.sweep):
            found.append(Copy(edge, None, load, f"s{edge[0]}{index}"))
        for index, (arc, load) in enumerate((arc, load) for arc in receiving_arcs(receiver)
                                            for load in fit.loads):
            found.append(Copy(edge, arc, load, f"d{edge[0]}{index}"))
    return found


def receiver_deck(setting: Setting, driver: CellSpec, receiver: CellSpec, slew: float,
                  fit: FitSet) -> tuple[str, list[Copy]]:
    vdd = setting.vdd
    darc = driving_arc(driver)
    sources, lines, vectors = [], [], []
    for edge in EDGES:
        sources.append(f"vin{edge[0]} in{edge[0]} 0 {setting.source(slew, edge)}")
        vectors.append(f"v(in{edge[0]})")

    found = copies(receiver, fit)
    for index, copy in enumerate(found):
        supply = f"vdd{index}"
        lines.append(f"v{supply} {supply} 0 {vdd:g}")
        nodes = " ".join(_nodes(driver, dict(darc.state), darc.pin, f"in{copy.edge[0]}",
                                copy.node, supply))
        lines.append(f"xdrv{index} {nodes} {driver.name}")
        vectors.append(f"v({copy.node})")
        if copy.arc is None:
            lines.append(f"c{copy.node} {copy.node} 0 {copy.load * 1e3:.9g}f")
            continue
        pin_node, out_node = f"r{copy.node}", f"q{copy.node}"
        lines.append(f"vs{copy.node} {copy.node} {pin_node} 0")
        nodes = " ".join(_nodes(receiver, dict(copy.arc.state), copy.arc.pin, pin_node,
                                out_node, supply))
        lines.append(f"xrcv{index} {nodes} {receiver.name}")
        lines.append(f"c{out_node} {out_node} 0 {copy.load * 1e3:.9g}f")
        vectors += [f"i(vs{copy.node})", f"v({out_node})"]

    kit = setting.kit
    text = string.Template(DECK.read_text()).substitute(
        cell=receiver.name, driver=driver.name, pin=darc.label, slew=f"{slew:.6g}",
        models=kit.path("models"), section=kit.section(setting.corner.process),
        netlist=kit.path("cell_netlist"), temp=f"{setting.corner.temp:g}",
        options=f"{setting.options} {characterise.MANY_CELLS}", vdd=f"{vdd:g}",
        sources="\n".join(sources),
        instances="\n".join(lines), vectors=" ".join(vectors), raw="out.raw",
        step=f"{setting.step_ps:g}p", stop=f"{fit.stop_ns:.9g}n")
    return text, found


def _nodes(cell: CellSpec, levels: dict[str, int], pin: str, pin_node: str,
           output: str, supply: str) -> list[str]:
    nodes = []
    for port in cell.ports:
        if port == "VDD":
            nodes.append(supply)
        elif port == "VSS":
            nodes.append("vss")
        elif port == cell.output:
            nodes.append(output)
        elif port == pin:
            nodes.append(pin_node)
        else:
            nodes.append("vdd" if levels[port] else "vss")
    return nodes


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# A run's record holds, for each copy, the driver output's threshold time from
# the input's threshold, and for a real receiver the charge into its pin up to
# that time, the receiver output's threshold time from the same input crossing
# and the shape of the driver's edge. The capacitances are worked out from
# them afterwards.

# Shares of the swing at which a driver's edge is timed, in units of its own
# time between the slew thresholds from the first of them
SHARES = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)


def edge_shape(time: np.ndarray, value: np.ndarray, edge: str, vdd: float,
               thresholds: kitmod.Thresholds, after: float, name: str) -> list[float]:
    lower, upper = thresholds.slew_levels(edge)
    first, last = (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)

    def at(share: float) -> float:
        level = share * vdd if edge == "rise" else (1 - share) * vdd
        return waveform.crossing(time, value, level, edge, after=after, name=name)

    begin = at(first)
    unit = at(last) - begin
    if not unit > 0:
        raise waveform.WaveformError(f"{name}: slew thresholds crossed out of order")
    return [(at(share) - begin) / unit for share in SHARES]

def measure(raw: ngspice.Raw, setting: Setting, driver_arc: ArcSpec,
            found: list[Copy], stop_ns: float) -> list[list[float]]:
    thresholds = setting.thresholds
    vdd = setting.vdd
    time = raw.time
    characterise.run_ends(raw, stop_ns)
    start = setting.start_ns * 1e-9
    inputs = {edge: waveform.crossing(time, raw[f"v(in{edge[0]})"],
                                      thresholds.input(edge) * vdd, edge, name=f"in{edge[0]}")
              for edge in EDGES}
    figures = []
    for copy in found:
        out_edge = driver_arc.output_edge(copy.edge)
        level = thresholds.output(out_edge) * vdd
        value = raw[f"v({copy.node})"]
        crossed = waveform.crossing(time, value, level, out_edge, after=start, name=copy.node)
        waveform.settled(value, vdd if out_edge == "rise" else 0.0, vdd, 0.1,
                         name=f"{raw.path} {copy.node}")
        entry = [(crossed - inputs[copy.edge]) * 1e9]
        if copy.arc is not None:
            current = raw[f"i(vs{copy.node})"]
            delivered = waveform.charge(time, current, float(time[0]), crossed)
            step = level - (0.0 if out_edge == "rise" else vdd)
            entry.append(delivered / step * 1e12)

            # two-stage arrival at the receiver's output
            last_edge = copy.arc.output_edge(out_edge)
            output = raw[f"v(q{copy.node})"]
            arrived = waveform.crossing(time, output, thresholds.output(last_edge) * vdd,
                                        last_edge, after=start, name=f"q{copy.node}")
            waveform.settled(output, vdd if last_edge == "rise" else 0.0, vdd, 0.1,
                             name=f"{raw.path} q{copy.node}")
            entry.append((arrived - inputs[copy.edge]) * 1e9)

            entry += edge_shape(time, value, out_edge, vdd, thresholds, start,
                                f"{raw.path} {copy.node}")
        figures.append(entry)
    return figures


def code() -> str:
    return characterise.code_digest(((__file__, "Measurement"),), (characterise.run_ends,))


# ------------------------------------------------------------------------------
# Equivalent capacitance
# ------------------------------------------------------------------------------

def equivalent(loads: list[float], delays: list[float], delay: float,
               where: str = "sweep") -> float:
    """Lumped load (pF) at which the sweep's delay equals delay, by a monotone
    cubic through the sweep; the delay must lie inside the sweep."""
    loads = np.asarray(loads, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if loads.size < 3 or loads.shape != delays.shape:
        raise ReceiverError(f"{where}: sweep needs three or more loads with a delay each")
    if not (np.all(np.diff(loads) > 0) and np.all(np.diff(delays) > 0)):
        raise ReceiverError(f"{where}: sweep delays do not rise with the load")
    if not delays[0] <= delay <= delays[-1]:
        raise ReceiverError(f"{where}: delay {delay * 1e3:.4g} ps lies outside the sweep "
                            f"({delays[0] * 1e3:.4g} to {delays[-1] * 1e3:.4g} ps)")
    return float(PchipInterpolator(delays, loads)(delay))


@dataclass(frozen=True)
class Sample:
    cell: str
    pin: str
    state: str           # arc label
    edge: str            # receiver's input edge
    driver: str
    driver_arc: str      # label of the driving arc
    slew: float          # ns at the driver's input
    load: float          # pF on the receiver's output
    capacitance: float   # pF, same driver threshold time as the real receiver
    charge: float        # pF, pin charge up to that time over the voltage step
    arrival: float       # ns, driver input to receiver output, threshold to threshold
    shape: tuple[float, ...] = ()   # the driver's edge at SHARES


def samples_of(figures: list[list[float]], found: list[Copy], receiver: CellSpec,
               driver: CellSpec, slew: float, where: str) -> list[Sample]:
    darc = driving_arc(driver)
    result = []
    for edge in EDGES:
        sweep = [(copy.load, entry[0]) for copy, entry in zip(found, figures)
                 if copy.edge == edge and copy.arc is None]
        loads, delays = zip(*sweep)
        for copy, entry in zip(found, figures):
            if copy.edge != edge or copy.arc is None:
                continue
            capacitance = equivalent(list(loads), list(delays), entry[0],
                                     f"{where} {copy.node}")
            result.append(Sample(receiver.name, copy.arc.pin, copy.arc.label,
                                 darc.output_edge(edge), driver.name, darc.label, slew,
                                 copy.load,
                                 capacitance, entry[1], entry[2], tuple(entry[3:])))
    return result


def _figures(record, found: list[Copy], where: Path) -> list[list[float]]:
    if not isinstance(record, list) or len(record) != len(found):
        raise jobs.JobError(f"{where}: record holds no list of {len(found)} copies")
    for copy, entry in zip(found, record):
        size = 1 if copy.arc is None else 3 + len(SHARES)
        if not isinstance(entry, list) or len(entry) != size:
            raise jobs.JobError(f"{where}: a copy of the record lacks or adds a figure")
    return record


def simulate(setting: Setting, driver: CellSpec, receiver: CellSpec, slew: float,
             fit: FitSet) -> list[Sample]:
    deck, found = receiver_deck(setting, driver, receiver, slew, fit)
    label = f"{receiver.name}/{driver.name}_{slew:g}"
    store = setting.store
    key = None
    if store is not None:
        key = characterise.run_record_key(setting, deck, code(),
                                          ("receiver", len(found), fit.stop_ns))
        record = store.read(key)
        if record is not None:
            figures = _figures(record, found, store.path(key))
            return samples_of(figures, found, receiver, driver, slew, str(store.path(key)))
    with setting.slot():
        result = ngspice.run(setting.kit, deck, setting.folder / "receivers" / label)
    raw = ngspice.read_raw(result.raw)
    try:
        figures = measure(raw, setting, driving_arc(driver), found, fit.stop_ns)
    except waveform.WaveformError as error:
        raise ReceiverError(f"{result.log}: {error}") from None
    samples = samples_of(figures, found, receiver, driver, slew, str(result.log))
    ngspice.clean(result)
    if store is not None:
        store.write(key, figures, label)
    return samples


# ------------------------------------------------------------------------------
# Threshold values
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PinValue:
    mean: float    # pF
    least: float
    most: float
    count: int


def pin_values(samples: list[Sample]) -> dict[str, dict[str, dict[str, PinValue]]]:
    """Mean and range of the threshold value over the fit set, by cell, pin and
    input edge."""
    grouped: dict[tuple[str, str, str], list[float]] = {}
    for sample in samples:
        grouped.setdefault((sample.cell, sample.pin, sample.edge), []).append(
            sample.capacitance)
    values: dict[str, dict[str, dict[str, PinValue]]] = {}
    for (cell, pin, edge), found in grouped.items():
        values.setdefault(cell, {}).setdefault(pin, {})[edge] = PinValue(
            float(np.mean(found)), min(found), max(found), len(found))
    for cell, pins in values.items():
        for pin, edges in pins.items():
            if sorted(edges) != sorted(EDGES):
                raise ReceiverError(f"{cell}/{pin}: samples of one input edge only")
    return values


def mean_shape(samples: list[Sample]) -> characterise.Waveform:
    """The mean edge of the drivers over every sample, as an input waveform;
    its ends are carried on from the two nearest shares."""
    if not samples or any(len(sample.shape) != len(SHARES) for sample in samples):
        raise ReceiverError("no edge shape of every sample to take the mean of")
    times = np.mean([sample.shape for sample in samples], axis=0)
    first = times[0] - (times[1] - times[0]) * SHARES[0] / (SHARES[1] - SHARES[0])
    last = times[-1] + (times[-1] - times[-2]) * (1 - SHARES[-1]) / (SHARES[-1] - SHARES[-2])
    points = [(float(first), 0.0)] + [(float(t), share) for t, share in zip(times, SHARES)]
    points.append((float(last), 1.0))
    return characterise.Waveform(tuple((round(t, 4), share) for t, share in points))


def cell_samples(setting: Setting, receiver: CellSpec, drivers: dict[str, CellSpec],
                 fit: FitSet) -> list[Sample]:
    """Every driver and slew of the fit set into every pin and state of one cell."""
    tasks = [lambda driver=driver, slew=slew: simulate(setting, driver, receiver, slew, fit)
             for driver in drivers.values() for slew in fit.slews]
    jobs.plan(len(tasks))
    outcomes = jobs.run_all(tasks, len(tasks))
    samples = []
    for outcome in outcomes:
        if isinstance(outcome, Exception):
            raise outcome
        samples += outcome
    return samples


def fit_drivers(kit: kitmod.Kit, fit: FitSet) -> dict[str, CellSpec]:
    return characterise.load_cells(kit, list(fit.drivers))


# ------------------------------------------------------------------------------
# Library tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcTable:
    """Delay and transition of one arc at one side state, as the library holds
    them: index_1 input slew (ns), index_2 load (pF), values by output edge."""
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    delay: dict[str, np.ndarray]
    transition: dict[str, np.ndarray]
    sense: str
    max_capacitance: float   # pF, of the cell's output

    def output_edge(self, input_edge: str) -> str:
        if self.sense == "positive_unate":
            return input_edge
        if self.sense == "negative_unate":
            return "fall" if input_edge == "rise" else "rise"
        raise ReceiverError(f"arc of sense {self.sense} has no single output edge")


Tables = dict[tuple[str, str], ArcTable]    # by cell and arc label


def lookup(table: ArcTable, kind: str, edge: str, slew, load) -> np.ndarray:
    """Bilinear value of a table at (slew, load), either of them an array, with
    straight extrapolation past the last interval as OpenSTA reads it."""
    slews = np.asarray(table.slews, dtype=float)
    loads = np.asarray(table.loads, dtype=float)
    values = np.asarray(getattr(table, kind)[edge], dtype=float)
    slew, load = np.broadcast_arrays(np.asarray(slew, dtype=float),
                                     np.asarray(load, dtype=float))
    i = np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, slews.size - 2)
    j = np.clip(np.searchsorted(loads, load, side="right") - 1, 0, loads.size - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    w = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * ((1 - w) * values[i, j] + w * values[i, j + 1])
            + u * ((1 - w) * values[i + 1, j] + w * values[i + 1, j + 1]))


def _written(values) -> np.ndarray:
    # the library's values are those its text holds, six significant digits
    return np.vectorize(lambda value: float(liberty.number(float(value))))(
        np.asarray(values, dtype=float))


def tables_of_cells(results: list) -> Tables:
    """Tables of characterised cells (characterise.CellTables), each arc at its
    own side state, rounded as the library writes them."""
    found: Tables = {}
    for result in results:
        slews = tuple(_written(result.slews).tolist())
        loads = tuple(_written(result.loads).tolist())
        for arc in result.arcs:
            found[(result.cell.name, arc.arc.label)] = ArcTable(
                slews, loads, {edge: _written(arc.delay[edge]) for edge in EDGES},
                {edge: _written(arc.transition[edge]) for edge in EDGES}, arc.arc.sense,
                float(liberty.number(result.max_capacitance)))
    return found


def tables_of_library(path: Path, cells: list[CellSpec]) -> Tables:
    """Tables of the named cells as a written library holds them: a pin of one
    side state has its arc without a when, a pin of several the arc of each."""
    top = liberty.read(path)
    found: Tables = {}
    for cell in cells:
        groups = top.find("cell", cell.name)
        if len(groups) != 1:
            raise ReceiverError(f"{path}: {len(groups)} cells named {cell.name}")
        output = groups[0].find("pin", cell.output)
        if len(output) != 1:
            raise ReceiverError(f"{path}: {cell.name} has no single pin {cell.output}")
        limit = output[0].attribute("max_capacitance")
        counts = {pin: len(states) for pin, states in cell.states}
        for arc in characterise.arcs_of(cell):
            when = arc.when if counts[arc.pin] > 1 else None
            timings = [timing for timing in output[0].find("timing")
                       if timing.attribute("related_pin") == arc.pin
                       and timing.attribute("when") == when]
            where = f"{path}: {cell.name} {arc.label}"
            if len(timings) != 1 or limit is None:
                raise ReceiverError(f"{where}: no single timing group and max_capacitance")
            tables = {}
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                groups = timings[0].find(kind)
                if len(groups) != 1:
                    raise ReceiverError(f"{where}: no single {kind} table")
                slews = liberty.numbers(groups[0].attribute("index_1") or "", where)
                loads = liberty.numbers(groups[0].attribute("index_2") or "", where)
                values = liberty.numbers(groups[0].attribute("values") or "", where)
                if len(values) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
                    raise ReceiverError(f"{where}: {kind} holds {len(values)} values for "
                                        f"{len(slews)} x {len(loads)} indices")
                tables[kind] = (tuple(slews), tuple(loads),
                                np.reshape(values, (len(slews), len(loads))))
            if len({(entry[0], entry[1]) for entry in tables.values()}) != 1:
                raise ReceiverError(f"{where}: tables of one arc on different indices")
            slews, loads, _ = tables["cell_rise"]
            found[(cell.name, arc.label)] = ArcTable(
                slews, loads, {"rise": tables["cell_rise"][2], "fall": tables["cell_fall"][2]},
                {"rise": tables["rise_transition"][2], "fall": tables["fall_transition"][2]},
                timings[0].attribute("timing_sense") or "", float(limit))
    return found


# ------------------------------------------------------------------------------
# Two-stage fit
# ------------------------------------------------------------------------------

# A sample's two-stage arrival, from the driver's input threshold crossing to
# the receiver's output threshold crossing, is predicted from the tables for a
# pin load C as the driver's delay at its input slew and C, plus the receiver's
# delay at the driver's slew there and at the receiver's own load. Each pin and
# edge takes the one C that minimises the sum of squared relative differences
# over the fit set.

SCAN = 2001    # geometric points of the scan between the interval's ends


def predicted(sample: Sample, tables: Tables, capacitance) -> np.ndarray:
    """Two-stage arrival (ns) of a sample for pin loads (pF)."""
    driving = tables.get((sample.driver, sample.driver_arc))
    receiving = tables.get((sample.cell, sample.state))
    for name, found in ((f"{sample.driver} {sample.driver_arc}", driving),
                        (f"{sample.cell} {sample.state}", receiving)):
        if found is None:
            raise ReceiverError(f"no tables of {name}")
    delay = lookup(driving, "delay", sample.edge, sample.slew, capacitance)
    slew = lookup(driving, "transition", sample.edge, sample.slew, capacitance)
    return delay + lookup(receiving, "delay", receiving.output_edge(sample.edge), slew,
                          sample.load)


def residuals(samples: list[Sample], tables: Tables, capacitance) -> np.ndarray:
    """Relative difference of the predicted arrival from ngspice's, one row a
    sample, for pin loads (pF)."""
    return np.array([(predicted(sample, tables, capacitance) - sample.arrival)
                     / sample.arrival for sample in samples])


@dataclass(frozen=True)
class Point:
    sample: Sample
    residual: float          # at the fitted value
    root: float | None       # pF, the sample's own value, where one exists


@dataclass(frozen=True)
class PinFit:
    cell: str
    pin: str
    edge: str                # the pin's input edge
    value: float             # pF
    bounds: tuple[float, float]
    points: tuple[Point, ...]

    def errors(self, tables: Tables, capacitance: float) -> tuple[float, float]:
        """Mean and worst (greatest in size) relative arrival difference over the
        fit set at a pin load."""
        found = residuals([point.sample for point in self.points], tables, capacitance)
        return float(np.mean(found)), float(found[np.argmax(np.abs(found))])


def interval(samples: list[Sample], tables: Tables) -> tuple[float, float]:
    """From the greatest least table load to the least max_capacitance of the
    drivers of the samples."""
    missing = sorted({sample.driver for sample in samples
                      if (sample.driver, sample.driver_arc) not in tables})
    if not samples or missing:
        raise ReceiverError(f"no tables of the fit set's driver {', '.join(missing)}")
    drivers = [tables[sample.driver, sample.driver_arc] for sample in samples]
    return (max(entry.loads[0] for entry in drivers),
            min(entry.max_capacitance for entry in drivers))


def own_root(grid: np.ndarray, row: np.ndarray, sample: Sample, tables: Tables,
             value: float) -> float | None:
    """The pin load at which the sample's prediction meets ngspice, the one
    nearest the fitted value where there are several; None where there is none."""
    signs = np.sign(row)
    brackets = [index for index in range(grid.size - 1)
                if signs[index] == 0 or signs[index] * signs[index + 1] < 0]
    if signs[-1] == 0:
        brackets.append(grid.size - 1)
    roots = []
    for index in brackets:
        if signs[index] == 0:
            roots.append(float(grid[index]))
            continue
        roots.append(float(optimize.brentq(
            lambda c: float(residuals([sample], tables, c)[0]), grid[index], grid[index + 1],
            xtol=1e-15, rtol=1e-12)))
    return min(roots, key=lambda root: (abs(root - value), root)) if roots else None


def fit_pin(samples: list[Sample], tables: Tables) -> PinFit:
    """Least-squares pin load of one pin and edge over its samples."""
    keys = {(sample.cell, sample.pin, sample.edge) for sample in samples}
    if len(keys) != 1:
        raise ReceiverError("a fit takes the samples of one pin and edge")
    cell, pin, edge = keys.pop()
    name = f"{cell}/{pin} {edge}"
    if any(not (math.isfinite(s.arrival) and s.arrival > 0) for s in samples):
        raise ReceiverError(f"{name}: a sample has no positive two-stage arrival")
    low, high = interval(samples, tables)
    if not 0 < low < high:
        raise ReceiverError(f"{name}: empty interval {low * 1e3:.4g} to {high * 1e3:.4g} fF")
    grid = np.geomspace(low, high, SCAN)
    rows = residuals(samples, tables, grid)
    total = np.sum(rows ** 2, axis=0)
    best = int(np.argmin(total))
    if best in (0, grid.size - 1):
        end = "least table load" if best == 0 else "max_capacitance"
        raise ReceiverError(f"{name}: the fit lands on the {end} of its interval "
                            f"({low * 1e3:.4g} to {high * 1e3:.4g} fF)")

    def objective(capacitance: float) -> float:
        return float(np.sum(residuals(samples, tables, capacitance) ** 2))

    found = optimize.minimize_scalar(objective, bounds=(grid[best - 1], grid[best + 1]),
                                     method="bounded", options={"xatol": 1e-12})
    value = float(found.x) if found.fun <= total[best] else float(grid[best])
    at = residuals(samples, tables, value)
    points = tuple(Point(sample, float(residual), own_root(grid, row, sample, tables, value))
                   for sample, residual, row in zip(samples, at, rows))
    return PinFit(cell, pin, edge, value, (low, high), points)


def fit_pins(samples: list[Sample], tables: Tables) -> dict[str, dict[str, dict[str, PinFit]]]:
    """The fit of every pin and edge, by cell, pin and edge; a pin needs both."""
    grouped: dict[tuple[str, str, str], list[Sample]] = {}
    for sample in samples:
        grouped.setdefault((sample.cell, sample.pin, sample.edge), []).append(sample)
    fits: dict[str, dict[str, dict[str, PinFit]]] = {}
    for (cell, pin, edge), found in grouped.items():
        fits.setdefault(cell, {}).setdefault(pin, {})[edge] = fit_pin(found, tables)
    for cell, pins in fits.items():
        for pin, edges in pins.items():
            if sorted(edges) != sorted(EDGES):
                raise ReceiverError(f"{cell}/{pin}: samples of one input edge only")
    return fits


# ------------------------------------------------------------------------------
# Input waveform of the tables
# ------------------------------------------------------------------------------

# The tables' input edge is the mean edge of the library's own cells driving
# real receivers over the fit set. Those drivers are themselves driven by the
# input edge, so the shape is found by repeating from a straight ramp until it
# stands still.

SHAPE_CORNER = "tt_25C_1p20V"


def shape_change(old: characterise.Waveform, new: characterise.Waveform) -> float:
    """Greatest time shift, in units of the slew-threshold time, at the shares
    of the new shape, each shape scaled so that 20 to 80% spans one unit."""
    def scaled(shape):
        times = np.array([t for t, _ in shape.points])
        shares = np.array([share for _, share in shape.points])
        begin, end = np.interp([0.2, 0.8], shares, times)
        return (times - begin) / (end - begin), shares

    old_times, old_shares = scaled(old)
    new_times, new_shares = scaled(new)
    return float(np.max(np.abs(np.interp(new_shares, old_shares, old_times) - new_times)))


@dataclass
class ShapeRound:
    shape: characterise.Waveform
    change: float
    samples: int
    made: int


def fit_shape(kit: kitmod.Kit, runs: Path, workers: int | None, rounds: int = 6,
              tolerance: float = 0.01, fit_path: Path = FIT, done=None) -> list[ShapeRound]:
    corner = kitmod.corners(kit_name=kit.name)[SHAPE_CORNER]
    fit = load_fit(fit_path)
    store = jobs.Store(Path(runs) / "records")
    count = jobs.workers(workers)
    receivers = characterise.load_cells(kit)
    drivers = fit_drivers(kit, fit)
    current = characterise.RAMP
    found = []
    for _ in range(rounds):
        made = store.made
        setting = Setting(kit, corner, liberty.thresholds(kit, corner),
                          Path(runs) / corner.name, count, store=store,
                          slots=threading.BoundedSemaphore(count), waveform=current)
        samples = []
        for receiver in receivers.values():
            samples += cell_samples(setting, receiver, drivers, fit)
        shape = mean_shape(samples)
        entry = ShapeRound(shape, shape_change(current, shape), len(samples),
                           store.made - made)
        found.append(entry)
        if done is not None:
            done(entry)
        if entry.change <= tolerance:
            return found
        current = shape
    raise ReceiverError(f"input edge still moves by {found[-1].change:.4f} after {rounds} "
                        f"rounds (bound {tolerance})")


def shape_text(shape: characterise.Waveform) -> str:
    pairs = [f"[{t:.4f}, {share:.2f}]" for t, share in shape.points]
    lines = ["points = [" + ", ".join(pairs[:4]) + ","]
    for index in range(4, len(pairs), 4):
        lines.append("          " + ", ".join(pairs[index:index + 4]) + ",")
    lines[-1] = lines[-1].rstrip(",") + "]"
    return "\n".join(lines)


def write_shape(shape: characterise.Waveform, settings: Path = characterise.SETTINGS) -> None:
    """Put the shape into the [waveform] points of the cells file."""
    text = Path(settings).read_text()
    match = re.search(r"^\[waveform\]\npoints = \[.*?\]\]$", text, re.M | re.S)
    if match is None:
        raise ReceiverError(f"{settings}: no [waveform] points to renew")
    Path(settings).write_text(text[:match.start()] + "[waveform]\n" + shape_text(shape)
                              + text[match.end():])


# ------------------------------------------------------------------------------
# Liberty pins
# ------------------------------------------------------------------------------

_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
_RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def pin_lines(value: dict[str, float], indent: str = "      ") -> dict[str, str]:
    """The capacitance lines of one input pin (pF by input edge), by attribute."""
    rise, fall = value["rise"], value["fall"]
    return {
        "capacitance": f"{indent}capacitance : {liberty.number((rise + fall) / 2)};",
        "rise_capacitance": f"{indent}rise_capacitance : {liberty.number(rise)};",
        "fall_capacitance": f"{indent}fall_capacitance : {liberty.number(fall)};",
    }


def apply(text: str, values: dict[str, dict[str, dict[str, float]]],
          where: str = "library") -> str:
    """A library's text with the capacitance attributes of each input pin named
    in values replaced and its capacitance ranges dropped; every named pin must
    be found once, holding each of those attributes once."""
    kept: list[str] = []
    seen: dict[tuple[str, str], list[str]] = {}
    cell = pin = None
    for line in text.splitlines():
        match = re.fullmatch(r"  cell \((\w+)\) \{", line)
        if match:
            cell, pin = match.group(1), None
        match = re.fullmatch(r"    pin \((\w+)\) \{", line)
        if match:
            pin = match.group(1)
            if (cell, pin) in seen:
                raise ReceiverError(f"{where}: pin {cell}/{pin} stands twice")
            seen[(cell, pin)] = []
        attribute = re.fullmatch(r"      (\w+) ?[:(].*", line)
        if pin is not None and attribute and pin in values.get(cell, {}):
            name = attribute.group(1)
            if name in _RANGES:
                continue
            if name in _ATTRIBUTES:
                seen[(cell, pin)].append(name)
                line = pin_lines(values[cell][pin])[name]
        if line == "    }":
            pin = None
        kept.append(line)

    problems = []
    for cell_name, pins in values.items():
        for pin_name in pins:
            found = seen.get((cell_name, pin_name))
            if found is None:
                problems.append(f"no pin {cell_name}/{pin_name}")
            elif sorted(found) != sorted(_ATTRIBUTES):
                problems.append(f"{cell_name}/{pin_name} holds "
                                f"{', '.join(sorted(found)) or 'no capacitance'}, not "
                                f"each of {', '.join(_ATTRIBUTES)} once")
    if problems:
        raise ReceiverError(f"{where}: {'; '.join(problems)}")
    return "\n".join(kept) + ("\n" if text.endswith("\n") else "")


def _groups(text: str, cells: set[str]) -> tuple[list[str], dict[str, list[str]]]:
    """The top-level attribute lines of a library, and each group that belongs
    to one of the cells (the cell and its templates), with the capacitance
    attributes of the input pins left out."""
    top, groups, current = [], {}, None
    for line in text.splitlines():
        match = re.fullmatch(r"  (\w+) \((\w+)\) \{", line)
        if match and current is None:
            kind, name = match.groups()
            owner = name.split("_", 1)[1] if kind.endswith("template") else name
            current = f"{kind} {name}" if owner in cells else ""
            if current:
                groups[current] = []
            continue
        if current is not None:
            if line == "  }":
                current = None
            elif current:
                attribute = re.fullmatch(r"      (\w+) ?[:(].*", line)
                if not (attribute and attribute.group(1) in _ATTRIBUTES + _RANGES):
                    groups[current].append(line)
            continue
        top.append(line)
    return top, groups


def same_tables(committed: str, fresh: str, where: str) -> None:
    """Fail unless every cell of the committed library, and the library's own
    lines, stand in the fresh one as they are, but for the pin capacitance."""
    cells = set(re.findall(r"^  cell \((\w+)\) \{$", committed, re.M))
    top, groups = _groups(committed, cells)
    fresh_top, fresh_groups = _groups(fresh, cells)
    differ = sorted(name for name in groups if groups[name] != fresh_groups.get(name))
    if top != fresh_top:
        differ.insert(0, "the library's own attributes")
    if differ:
        raise ReceiverError(f"{where}: the characterised tables differ from the committed "
                            f"ones in {', '.join(differ)}")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

RESULTS = ROOT / "doc" / "results"
LIBRARIES = characterise.LIBRARIES
SAMPLE = LIBRARIES / "sample"


def results_path(corner: str, folder: Path = RESULTS) -> Path:
    return Path(folder) / f"receivers_{corner}.rst"


def library_path(corner: str, folder: Path = LIBRARIES) -> Path:
    return Path(folder) / f"{characterise.library_name(corner)}.lib"


def digest(path: Path) -> str:
    return jobs.file_digest(Path(path))


def made_from(library: Path, fit_path: Path = FIT) -> dict[str, str]:
    return {"library": digest(library), "fit": digest(fit_path), "deck": digest(DECK)}


def charge_ratios(samples: list[Sample]) -> dict[tuple[str, str, str], tuple[float, float]]:
    """Least and greatest charge-to-threshold value over the threshold value, by
    cell, pin and edge."""
    found: dict[tuple[str, str, str], list[float]] = {}
    for sample in samples:
        found.setdefault((sample.cell, sample.pin, sample.edge), []).append(
            sample.charge / sample.capacitance)
    return {key: (min(values), max(values)) for key, values in found.items()}


PIN_HEADER = ("cell", "pin", "edge", "count", "fit_fF", "threshold_fF", "swing_fF",
              "fit_mean%", "fit_worst%", "thr_mean%", "thr_worst%", "swing_mean%",
              "swing_worst%", "charge_lo", "charge_hi")
SAMPLE_HEADER = ("cell", "pin", "state", "edge", "driver", "slew_ns", "load_pF",
                 "ngspice_ps", "residual%", "root_fF")


@dataclass(frozen=True)
class PinRow:
    cell: str
    pin: str
    edge: str
    count: int
    fitted: float       # pF
    threshold: float    # pF, mean over the fit set
    swing: float        # pF, charge over swing, mean over the arc runs
    errors: tuple[tuple[float, float], ...]    # mean and worst, each definition
    charge: tuple[float, float]                # charge-to-threshold ratio range


def pin_rows(result) -> list[PinRow]:
    """Every pin and edge of a corner (a library.CornerResult) with its three
    values and the two-stage error of each over the fit set."""
    rows = []
    for entry in result.pins:
        for pin, edges in entry.fits.items():
            for edge in EDGES:
                fit = edges[edge]
                samples = [point.sample for point in fit.points]
                threshold = entry.thresholds[pin][edge].mean
                swing = entry.charges[pin][edge][0]
                errors = tuple(fit.errors(result.tables, value)
                               for value in (fit.value, threshold, swing))
                rows.append(PinRow(entry.cell, pin, edge, len(samples), fit.value,
                                   threshold, swing, errors,
                                   charge_ratios(samples)[(entry.cell, pin, edge)]))
    return rows


def _table(header: tuple[str, ...], rows: list[tuple[str, ...]]) -> list[str]:
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def results_text(result, sources: dict[str, str], command: str) -> str:
    title = f"Receiver capacitance at {result.corner.name}"
    lines = [f".. Written by `{command}`; do not edit.", "", title, "=" * len(title), "",
             "Each input pin's rise_capacitance and fall_capacitance is the one load, "
             "between the drivers' least table load and their least max_capacitance, "
             "that minimises the sum of squared relative differences between the "
             "library's two-stage arrival and ngspice's over the fit set of "
             "tests/cases/receivers.toml. The arrival runs from the driver's input "
             "threshold crossing to the receiver's output threshold crossing, and the "
             "tables predict it as the driver's delay at its slew and the pin load plus "
             "the receiver's delay at the driver's slew there and its own load. The "
             "threshold value is the mean lumped load that gives the driver the same "
             "output threshold time as the real receiver, and the swing value the mean "
             "charge over swing of the pin's arc runs. Each error is the mean and the "
             "worst relative arrival difference over the fit set at that value. The "
             "charge ratio is the pin charge up to the driver's threshold over the "
             "voltage step, divided by the threshold value.", "",
             f"Runs: {result.made + result.reused} ngspice runs. The start of the command "
             f"that wrote this file made {result.made} of them and read {result.reused} "
             f"from the records of earlier starts and commands, in {result.wall:.0f} s "
             f"wall.", "", "Made from:", ""]
    lines += [f"- {name} sha256 {value}" for name, value in sources.items()]
    lines += ["", "1. Pin values", "-" * 13, ""]
    rows = []
    for row in pin_rows(result):
        figures = [f"{value * 1e3:.4f}" for value in (row.fitted, row.threshold, row.swing)]
        figures += [f"{100 * value:+.3f}" for pair in row.errors for value in pair]
        figures += [f"{value:.4f}" for value in row.charge]
        rows.append((row.cell, row.pin, row.edge, str(row.count), *figures))
    lines += _table(PIN_HEADER, rows)
    lines += ["2. Samples", "-" * 10, "",
              "Each sample's residual at the fitted value, and its own root, the pin load "
              "at which the tables meet its ngspice arrival (none where there is none "
              "between the interval's ends).", ""]
    rows = []
    for entry in result.pins:
        for pin, edges in entry.fits.items():
            for edge in EDGES:
                for point in edges[edge].points:
                    sample = point.sample
                    rows.append((sample.cell, sample.pin, sample.state, sample.edge,
                                 sample.driver, f"{sample.slew:g}", f"{sample.load:g}",
                                 f"{sample.arrival * 1e3:.3f}",
                                 f"{100 * point.residual:+.3f}",
                                 "none" if point.root is None else f"{point.root * 1e3:.4f}"))
    lines += _table(SAMPLE_HEADER, rows)
    return "\n".join(lines)


@dataclass
class ReadReceivers:
    corner: str
    made_from: dict[str, str]
    values: dict[tuple[str, str, str], tuple[float, ...]]   # PIN_HEADER from fit_fF on
    samples: list[tuple[str, ...]]                          # SAMPLE_HEADER rows


def _rows(path: Path, lines: list[str], rules: list[int], header: tuple[str, ...],
          what: str) -> list[list[str]]:
    if lines[rules[0] + 1].split() != list(header):
        raise ReceiverError(f"{path}: {what} has not the columns {' '.join(header)}")
    rows = [line.split() for line in lines[rules[1] + 1:rules[2]]]
    if not rows:
        raise ReceiverError(f"{path}: {what} holds no row")
    for row in rows:
        if len(row) != len(header):
            raise ReceiverError(f"{path}: cannot read row {' '.join(row)!r} of {what}")
    return rows


def read_results(path: Path) -> ReadReceivers:
    path = Path(path)
    if not path.is_file():
        raise ReceiverError(f"{path}: receiver results missing")
    lines = path.read_text().splitlines()
    title = next((line for line in lines if line.startswith("Receiver capacitance at ")), None)
    if title is None:
        raise ReceiverError(f"{path}: no title line")
    sources = {}
    for line in lines:
        match = re.fullmatch(r"- (\w+) sha256 ([0-9a-f]{64})", line)
        if match:
            sources[match.group(1)] = match.group(2)
    if sorted(sources) != ["deck", "fit", "library"]:
        raise ReceiverError(f"{path}: the digests of library, fit and deck are not all given")
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line)]
    if len(rules) != 6:
        raise ReceiverError(f"{path}: tables 1 and 2 are not whole")
    values = {}
    for row in _rows(path, lines, rules[:3], PIN_HEADER, "table 1"):
        if row[2] not in EDGES:
            raise ReceiverError(f"{path}: cannot read row {' '.join(row)!r} of table 1")
        try:
            values[tuple(row[:3])] = tuple(float(text) for text in row[4:])
        except ValueError:
            raise ReceiverError(f"{path}: cannot read row {' '.join(row)!r} of table 1") \
                from None
    samples = _rows(path, lines, rules[3:], SAMPLE_HEADER, "table 2")
    for row in samples:
        try:
            [float(text) for text in row[5:9]]
            if row[9] != "none":
                float(row[9])
        except ValueError:
            raise ReceiverError(f"{path}: cannot read row {' '.join(row)!r} of table 2") \
                from None
    return ReadReceivers(title.removeprefix("Receiver capacitance at ").strip(), sources,
                         values, [tuple(row) for row in samples])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _shape_arguments(parser) -> None:
    parser.add_argument("--runs", type=Path, default=Path("build/runs"))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--rounds", type=int, default=6)
    parser.add_argument("--write", action="store_true", help="renew tresk/cells.toml")


def _shape(args) -> int:
    def show(entry: ShapeRound) -> None:
        print(f"round: {entry.samples} edges, {entry.made} runs made, change "
              f"{entry.change:.4f}")

    found = fit_shape(kitmod.load_kit(), args.runs, args.jobs, args.rounds, done=show)
    shape = found[-1].shape
    print(f"input edge after {len(found)} rounds ([time, share]):")
    print(shape_text(shape))
    if args.write:
        write_shape(shape)
        print(f"wrote {characterise.SETTINGS}")
    return 0


SHAPE = jobs.Command("input edge of the tables from the fit set", _shape_arguments, _shape)
