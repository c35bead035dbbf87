# ==============================================================================
# receiver.py  Effective input capacitance of a receiving pin
# ==============================================================================

import math
import re
import string
import threading
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import characterise, jobs, ngspice, waveform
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
        vectors.append(f"i(vs{copy.node})")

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
# that time and the shape of the driver's edge. The capacitances are worked
# out from them afterwards.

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
    if abs(time[-1] - stop_ns * 1e-9) > 1e-3 * stop_ns * 1e-9:
        raise waveform.WaveformError(f"{raw.path}: run ends at {time[-1]:.6g} s, "
                                     f"not at {stop_ns:.6g} ns")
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
            entry += edge_shape(time, value, out_edge, vdd, thresholds, start,
                                f"{raw.path} {copy.node}")
        figures.append(entry)
    return figures


def code() -> str:
    from . import driver
    return driver.code_digest(((__file__, "Measurement"),))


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
    slew: float          # ns at the driver's input
    load: float          # pF on the receiver's output
    capacitance: float   # pF, same driver threshold time as the real receiver
    charge: float        # pF, pin charge up to that time over the voltage step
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
                                 darc.output_edge(edge), driver.name, slew, copy.load,
                                 capacitance, entry[1], tuple(entry[2:])))
    return result


def _figures(record, found: list[Copy], where: Path) -> list[list[float]]:
    if not isinstance(record, list) or len(record) != len(found):
        raise jobs.JobError(f"{where}: record holds no list of {len(found)} copies")
    for copy, entry in zip(found, record):
        size = 1 if copy.arc is None else 2 + len(SHARES)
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
# Pin values
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PinValue:
    mean: float    # pF
    least: float
    most: float
    count: int


def pin_values(samples: list[Sample]) -> dict[str, dict[str, dict[str, PinValue]]]:
    """Mean and range over the fit set, by cell, pin and input edge."""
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
        setting = Setting(kit, corner, kitmod.thresholds(kit, corner),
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

_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance",
               "rise_capacitance_range", "fall_capacitance_range")


def pin_lines(value: dict[str, PinValue], indent: str = "      ") -> dict[str, str]:
    """The capacitance lines of one input pin, by attribute."""
    from .liberty import number
    rise, fall = value["rise"], value["fall"]
    return {
        "capacitance": f"{indent}capacitance : {number((rise.mean + fall.mean) / 2)};",
        "rise_capacitance": f"{indent}rise_capacitance : {number(rise.mean)};",
        "fall_capacitance": f"{indent}fall_capacitance : {number(fall.mean)};",
        "rise_capacitance_range":
            f"{indent}rise_capacitance_range ({number(rise.least)}, {number(rise.most)});",
        "fall_capacitance_range":
            f"{indent}fall_capacitance_range ({number(fall.least)}, {number(fall.most)});",
    }


def apply(text: str, values: dict[str, dict[str, dict[str, PinValue]]],
          where: str = "library") -> str:
    """A library's text with the capacitance attributes of each input pin named
    in values replaced; every named pin must be found once, holding each of
    those attributes once."""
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
        if (pin is not None and attribute and attribute.group(1) in _ATTRIBUTES
                and pin in values.get(cell, {})):
            name = attribute.group(1)
            seen[(cell, pin)].append(name)
            line = pin_lines(values[cell][pin])[name]
        elif line == "    }":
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


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass
class CornerReceivers:
    corner: str
    samples: list[Sample]
    values: dict[str, dict[str, dict[str, PinValue]]]
    made: int
    reused: int
    wall: float


def measure_corner(kit: kitmod.Kit, corner_name: str, cells: list[str] | None, runs: Path,
                   workers: int | None, fit_path: Path = FIT) -> CornerReceivers:
    began = clock.monotonic()
    corner = kitmod.corners(kit_name=kit.name)[corner_name]
    fit = load_fit(fit_path)
    store = jobs.Store(Path(runs) / "records")
    count = jobs.workers(workers)
    setting = Setting(kit, corner, kitmod.thresholds(kit, corner), Path(runs) / corner.name,
                      count, store=store, slots=threading.BoundedSemaphore(count),
                      waveform=characterise.read_waveform(characterise.load_settings()))
    receivers = characterise.load_cells(kit, cells)
    drivers = fit_drivers(kit, fit)
    samples = []
    for receiver in receivers.values():
        samples += cell_samples(setting, receiver, drivers, fit)
    return CornerReceivers(corner.name, samples, pin_values(samples), store.made,
                           store.reused, clock.monotonic() - began)


def corner_names(kit: kitmod.Kit, name: str) -> list[str]:
    return characterise.corner_names(name, kit)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

RESULTS = ROOT / "doc" / "results"
LIBRARIES = ROOT / "lib"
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
    """Least and greatest charge-to-threshold value over the receiver value, by
    cell, pin and edge."""
    found: dict[tuple[str, str, str], list[float]] = {}
    for sample in samples:
        found.setdefault((sample.cell, sample.pin, sample.edge), []).append(
            sample.charge / sample.capacitance)
    return {key: (min(values), max(values)) for key, values in found.items()}


def results_text(found: CornerReceivers, sources: dict[str, str], command: str) -> str:
    ratios = charge_ratios(found.samples)
    title = f"Receiver capacitance at {found.corner}"
    lines = [f".. Written by `{command}`; do not edit.", "", title, "=" * len(title), "",
             "Each input pin's capacitance is the lumped load that gives its driver the "
             "same output threshold time as the real receiver, over the drivers, slews "
             "and loads of tests/cases/receivers.toml and every listed side state. The "
             "Liberty value is the mean and the range the least and greatest. The charge "
             "ratio is the pin charge up to the driver's threshold over the voltage step, "
             "divided by the receiver value (bound 5%).", "",
             f"Runs: {found.made} made and {found.reused} read from their records, "
             f"{found.wall:.0f} s wall.", "", "Made from:", ""]
    lines += [f"- {name} sha256 {value}" for name, value in sources.items()]
    lines += ["", "1. Receiver capacitance of each input pin and edge",
              "-" * 50, ""]
    header = ("cell", "pin", "edge", "count", "mean_fF", "least_fF", "most_fF",
              "charge_lo", "charge_hi")
    rows = []
    for cell, pins in found.values.items():
        for pin, edges in pins.items():
            for edge in EDGES:
                value = edges[edge]
                low, high = ratios[(cell, pin, edge)]
                rows.append((cell, pin, edge, str(value.count), f"{value.mean * 1e3:.4f}",
                             f"{value.least * 1e3:.4f}", f"{value.most * 1e3:.4f}",
                             f"{low:.4f}", f"{high:.4f}"))
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    return "\n".join(lines)


@dataclass
class ReadReceivers:
    corner: str
    made_from: dict[str, str]
    values: dict[tuple[str, str, str], tuple[float, float, float, float, float]]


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
    if len(rules) != 3:
        raise ReceiverError(f"{path}: table 1 is not whole")
    values = {}
    for line in lines[rules[1] + 1:rules[2]]:
        cells = line.split()
        if len(cells) != 9 or cells[2] not in EDGES:
            raise ReceiverError(f"{path}: cannot read row {line!r}")
        try:
            figures = tuple(float(text) for text in cells[4:])
        except ValueError:
            raise ReceiverError(f"{path}: cannot read row {line!r}") from None
        values[tuple(cells[:3])] = figures
    if not values:
        raise ReceiverError(f"{path}: table 1 holds no row")
    return ReadReceivers(title.removeprefix("Receiver capacitance at ").strip(), sources, values)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@dataclass
class Written:
    corner: CornerReceivers
    libraries: list[Path]
    results: Path


def run_corners(kit: kitmod.Kit, corner_name: str, cells: list[str] | None, out: Path,
                runs: Path, workers: int | None, write: bool, command: str,
                fit_path: Path = FIT, done=None) -> list[Written]:
    """Measure every corner that corner_name names; with write, the input pins of
    the committed libraries (and of the sample at its corner) take the values
    and doc/results the table, else both go under out."""
    written = []
    for name in corner_names(kit, corner_name):
        found = measure_corner(kit, name, cells, runs, workers, fit_path)
        targets = [library_path(name)]
        sample = library_path(name, SAMPLE)
        if sample.is_file():
            targets.append(sample)
        paths = []
        for target in targets:
            text = target.read_text() if target.is_file() else None
            if text is None:
                raise ReceiverError(f"{target}: library missing")
            present = set(re.findall(r"^  cell \((\w+)\) \{$", text, re.M))
            values = {cell: pins for cell, pins in found.values.items() if cell in present}
            updated = apply(text, values, str(target))
            destination = target if write else jobs.writable(Path(out)) / (
                target.name if target.parent == LIBRARIES else f"sample_{target.name}")
            destination.write_text(updated)
            paths.append(destination)
        results = results_path(name) if write else jobs.writable(Path(out)) / \
            results_path(name).name
        results.write_text(results_text(found, made_from(paths[0], fit_path), command))
        entry = Written(found, paths, results)
        written.append(entry)
        if done is not None:
            done(entry)
    return written
