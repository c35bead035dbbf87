# ==============================================================================
# playback.py  Driver models and cells played into a wire ladder
# ==============================================================================

from __future__ import annotations

import string
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import driver, jobs, ladder, reduce, waveform
from .characterise import ArcSpec, CellSpec, Setting, code_digest, port_nodes, run_record_key
from .driver import Edge
from .extract import Tree
from .kit import Thresholds

TEMPLATE = Path(__file__).resolve().parent / "decks" / "playback.sp"
NEAR = ladder.NEAR

# The run lasts one more driver ramp and this many of the stage model's longest
# time constants past the later of the input ramp and the driver ramp, so that a
# cell with a longer tail than its model still settles inside the run.
SETTLE = 20


class PlaybackError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Driver and range
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Driver:
    """A full-swing ramp starting start (s) after the input's threshold crossing
    and lasting duration (s), in series with resistance (ohm)."""
    start: float
    duration: float
    resistance: float

    def check(self) -> None:
        if not (np.isfinite(self.start) and self.duration > 0 and self.resistance > 0):
            raise PlaybackError(f"driver of start {self.start!r} s, duration "
                                f"{self.duration!r} s and resistance {self.resistance!r} ohm "
                                f"is not valid")


@dataclass(frozen=True)
class Range:
    """Limits of the cell's driver tables, in Liberty units."""
    max_capacitance: float   # pF
    max_transition: float    # ns

    def holds(self, load: float, transition: float) -> bool:
        """Whether a load (pF) and a transistor transition (s) lie inside."""
        if not (self.max_capacitance > 0 and self.max_transition > 0):
            raise PlaybackError(f"range of {self.max_capacitance!r} pF and "
                                f"{self.max_transition!r} ns is not valid")
        if not (np.isfinite(load) and np.isfinite(transition)):
            raise PlaybackError(f"load {load!r} pF or transition {transition!r} s is not finite")
        return load <= self.max_capacitance and transition * 1e9 <= self.max_transition


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@dataclass
class Bench:
    text: str
    vectors: list[str]
    stop: float          # s
    start: float         # s, input ramp start
    t_input: float       # s, input threshold crossing of the source
    edge: str            # input edge
    out_edge: str
    nodes: dict[str, tuple[str, str]]   # near end and sinks: cell vector, driver vector


def _share(level: float, edge: str) -> float:
    """Share of a rising unit response at which an edge passes a level."""
    return level if edge == "rise" else 1.0 - level


def _source(low: float, high: float, begin: float, end: float) -> str:
    return f"pwl(0 {low:.9g} {begin:.9g} {low:.9g} {end:.9g} {high:.9g})"


def deck(setting: Setting, cell: CellSpec, arc: ArcSpec, edge: str, slew: float,
         tree: Tree, driver: Driver) -> Bench:
    """The cell, driven by a straight ramp of Liberty transition slew (s), on one
    copy of the ladder, and the driver model on another."""
    driver.check()
    if not slew > 0:
        raise PlaybackError(f"input slew {slew!r} s is not positive")
    thresholds = setting.thresholds
    vdd = setting.vdd
    out_edge = arc.output_edge(edge)
    try:
        model = reduce.stage(tree, driver.resistance)
        wire = ladder.subcircuit(tree, f"ladder_{tree.name}")
    except (reduce.ReductionError, ladder.LadderError) as error:
        raise PlaybackError(f"{tree.name}: {error}") from None

    # Input ramp and its threshold crossing. A driver ramp may start before the
    # input crosses its threshold (a strong cell into a large effective load), so
    # the input starts late enough for the driver ramp to start inside the run.
    ramp = thresholds.ramp(slew, edge)
    lead = _share(thresholds.input(edge), edge) * ramp
    start = setting.start_ns * 1e-9 + max(0.0, -(lead + driver.start))
    t_input = start + lead
    begin = t_input + driver.start
    if not begin > 0:
        raise PlaybackError(f"driver ramp would start at {begin:.6g} s, before the run")

    # Run length and step
    longest = max(model.slow, float(np.max(model.driven.m1)))
    stop = max(begin + driver.duration, start + ramp) + driver.duration + SETTLE * longest
    step = max(min(ramp, driver.duration, model.slow) / 400, stop / 50000)

    # Cell copy
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    sinks = list(tree.sinks)
    ports = " ".join(port_nodes(cell, dict(arc.state), 0, arc.pin))
    cell_lines = [f"vin0 in0 0 {_source(low, high, start, start + ramp)}",
                  f"vdd0 vdd0 0 {vdd:g}",
                  f"xdut0 {ports} {cell.name}",
                  f"xcell out0 {' '.join(f'{sink}_cell' for sink in sinks)} ladder_{tree.name}"]

    # Driver copy
    low, high = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    driver_lines = [f"vdrv ramp_drv 0 {_source(low, high, begin, begin + driver.duration)}",
                    f"rdrv ramp_drv near_drv {driver.resistance:.9g}",
                    f"xdrv near_drv {' '.join(f'{sink}_drv' for sink in sinks)} "
                    f"ladder_{tree.name}"]

    nodes = {NEAR: ("v(out0)", "v(near_drv)")}
    nodes.update({sink: (f"v({sink}_cell)", f"v({sink}_drv)") for sink in sinks})
    vectors = ["v(in0)"] + [vector for pair in nodes.values() for vector in pair]
    kit = setting.kit
    text = string.Template(TEMPLATE.read_text()).substitute(
        cell=cell.name, pin=arc.label, edge=edge, slew=f"{slew * 1e9:.6g}", case=tree.name,
        models=kit.path("models"), section=kit.section(setting.corner.process),
        netlist=kit.path("cell_netlist"), temp=f"{setting.corner.temp:g}",
        options=setting.options, vdd=f"{vdd:g}", ladder=wire,
        cell_lines="\n".join(cell_lines), driver_lines="\n".join(driver_lines),
        vectors=" ".join(vectors), raw="out.raw", step=f"{step:.6g}", stop=f"{stop:.9g}")
    return Bench(text, vectors, stop, start, t_input, edge, out_edge, nodes)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _measured(time, value, t_input: float, after: float, vdd: float, thresholds: Thresholds,
              edge: str, name: str) -> Edge:
    lower, upper = thresholds.slew_levels(edge)
    at = waveform.crossing(time, value, thresholds.output(edge) * vdd, edge, after=after,
                           name=name)
    measured, _, _ = waveform.slew(time, value, lower * vdd, upper * vdd, edge, after=after,
                                   name=name)
    waveform.settled(value, vdd if edge == "rise" else 0.0, vdd, 0.01, name=name)
    return Edge(at - t_input, thresholds.liberty_slew(measured))


def measure(found: dict[str, np.ndarray], bench: Bench, vdd: float,
            thresholds: Thresholds) -> dict[str, tuple[Edge, Edge]]:
    """Cell and driver-model figures of the near end and each sink, from the
    input's threshold crossing."""
    missing = [vector for vector in ["time"] + bench.vectors if vector not in found]
    if missing:
        raise PlaybackError(f"run lacks {', '.join(missing)}")
    time = np.asarray(found["time"], dtype=float)
    if time.size < 2 or abs(time[-1] - bench.stop) > 1e-6 * bench.stop:
        raise PlaybackError(f"run ends at {time[-1] if time.size else 0:.6g} s, not at "
                            f"{bench.stop:.6g} s")
    try:
        t_input = waveform.crossing(time, found["v(in0)"], thresholds.input(bench.edge) * vdd,
                                    bench.edge, name="in0")
        figures = {}
        for node, (cell_vector, driver_vector) in bench.nodes.items():
            figures[node] = tuple(
                _measured(time, found[vector], t_input, bench.start, vdd, thresholds,
                          bench.out_edge, f"{node} of the {copy}")
                for copy, vector in (("cell", cell_vector), ("driver model", driver_vector)))
    except waveform.WaveformError as error:
        raise PlaybackError(str(error)) from None
    return figures


# ------------------------------------------------------------------------------
# Stage model
# ------------------------------------------------------------------------------

def modelled(model: reduce.Stage, node: int, driver: Driver, thresholds: Thresholds,
             edge: str) -> Edge:
    """Stage-model figures of a node from the input's threshold crossing; a
    falling edge mirrors the rising one."""
    def at(level):
        return model.crossing(node, driver.duration, _share(level, edge))

    lower, upper = thresholds.slew_levels(edge)
    try:
        return Edge(driver.start + at(thresholds.output(edge)),
                    thresholds.liberty_slew(abs(at(upper) - at(lower))))
    except reduce.ReductionError as error:
        raise PlaybackError(str(error)) from None


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclass
class Row:
    case: str
    cell: str
    arc: str
    edge: str           # input edge
    out_edge: str
    slew: float         # s, Liberty transition of the input
    node: str           # a sink, or the near end
    load: float         # pF, total capacitance of the tree
    transistor: Edge
    playback: Edge      # driver model in ngspice
    model: Edge         # stage model, computed
    in_range: bool

    @property
    def playback_delay(self) -> float:
        return driver.ratio(self.playback.delay, self.transistor.delay)

    @property
    def playback_slew(self) -> float:
        return driver.ratio(self.playback.transition, self.transistor.transition)

    @property
    def model_delay(self) -> float:
        return driver.ratio(self.model.delay, self.transistor.delay)

    @property
    def model_slew(self) -> float:
        return driver.ratio(self.model.transition, self.transistor.transition)

    @property
    def playback_ratio(self) -> float:
        return max(self.playback_delay, self.playback_slew)

    @property
    def model_ratio(self) -> float:
        return max(self.model_delay, self.model_slew)


def rows_of(figures: dict[str, tuple[Edge, Edge]], model: reduce.Stage, tree: Tree,
            driver: Driver, thresholds: Thresholds, limits: Range, cell: str, arc: str,
            edge: str, out_edge: str, slew: float) -> list[Row]:
    load = tree.total_cap * 1e-3
    rows = []
    for node, (transistor, playback) in figures.items():
        index = 0 if node == NEAR else tree.sinks[node]
        rows.append(Row(tree.name, cell, arc, edge, out_edge, slew, node, load, transistor,
                        playback, modelled(model, index, driver, thresholds, out_edge),
                        limits.holds(load, transistor.transition)))
    return rows


def measuring_code() -> str:
    return code_digest(((__file__, "Measurement"),), (ladder.simulate,))


def read_figures(figures, bench: Bench, where: Path) -> dict[str, tuple[Edge, Edge]]:
    """Figures of a playback run's record: one entry a node of the bench, in
    order, each the node's name and the cell's and driver model's delay and
    transition."""
    nodes = list(bench.nodes)
    if not isinstance(figures, list) or len(figures) != len(nodes):
        raise jobs.JobError(f"{where}: record holds no list of {len(nodes)} nodes")
    found = {}
    for node, entry in zip(nodes, figures):
        if not (isinstance(entry, list) and len(entry) == 5 and entry[0] == node
                and all(isinstance(value, (int, float)) for value in entry[1:])):
            raise jobs.JobError(f"{where}: the record's entry of {node} is not its name and "
                                f"four figures")
        found[node] = (Edge(float(entry[1]), float(entry[2])),
                       Edge(float(entry[3]), float(entry[4])))
    return found


def run_point(setting: Setting, cell: CellSpec, arc: ArcSpec, edge: str, slew: float,
              tree: Tree, driver: Driver, limits: Range, folder: Path) -> list[Row]:
    """Near-end and sink rows of one cell, arc, input edge and slew (s) on a case;
    with a store in the setting, a run with a record is read and not made."""
    bench = deck(setting, cell, arc, edge, slew, tree, driver)
    store = setting.store
    figures = None
    if store is not None:
        key = run_record_key(setting, bench.text, measuring_code(),
                         ("playback", bench.edge, bench.out_edge, tuple(bench.nodes.items())))
        found = store.read(key)
        if found is not None:
            figures = read_figures(found, bench, store.path(key))
    if figures is None:
        try:
            found = ladder.simulate(setting.kit,
                                    ladder.Deck(bench.text, bench.vectors, bench.stop), folder)
        except ladder.LadderError as error:
            raise PlaybackError(f"{folder}: {error}") from None
        try:
            figures = measure(found, bench, setting.vdd, setting.thresholds)
        except PlaybackError as error:
            raise PlaybackError(f"{folder}: {error}") from None
        if store is not None:
            store.write(key, [[node, cell_edge.delay, cell_edge.transition, model_edge.delay,
                               model_edge.transition]
                              for node, (cell_edge, model_edge) in figures.items()],
                        f"{cell.name}/{Path(folder).name}")
    model = reduce.stage(tree, driver.resistance)
    return rows_of(figures, model, tree, driver, setting.thresholds, limits, cell.name,
                   arc.label, edge, bench.out_edge, slew)


def worst(rows: list[Row], key) -> tuple[Row, float]:
    """The in-range row of greatest key, first in order among equals."""
    inside = [row for row in rows if row.in_range]
    if not inside:
        raise PlaybackError(f"none of {len(rows)} rows lies inside the driver's range")
    try:
        return driver.worst(inside, key)
    except driver.DriverError as error:
        raise PlaybackError(str(error)) from None
