# ==============================================================================
# stage.py  Reduced models of a driven net against its ladder
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import ladder, reduce, waveform
from .extract import Tree
from .kit import Kit, Thresholds

# Bound of the specification (Verification, Bounds): stage and driver model
BOUND_PCT = 5.0
BOUND_PS = 2.0

START = ladder.START


class StageError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

def allowed(reference: float) -> float:
    """Allowed error (s) about a reference figure (s)."""
    return max(BOUND_PCT / 100 * abs(reference), BOUND_PS * 1e-12)


def ratio(model: float, reference: float) -> float:
    """Error over the allowed error; above 1 misses the bound."""
    return abs(model - reference) / allowed(reference)


def worst(rows: list, key) -> tuple:
    """The row of greatest key, first in order among equals, and its key."""
    if not rows:
        raise StageError("no rows to take the worst of")
    best = max(range(len(rows)), key=lambda index: (key(rows[index]), -index))
    return rows[best], key(rows[best])


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

@dataclass
class Edge:
    delay: float        # s, from the input's threshold point
    transition: float   # s, Liberty transition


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
