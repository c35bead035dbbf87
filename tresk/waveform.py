# ==============================================================================
# waveform.py  Threshold crossings, slews and charge from raw vectors
# ==============================================================================

from __future__ import annotations

import numpy as np


class WaveformError(ValueError):
    pass


def crossing(time: np.ndarray, value: np.ndarray, level: float, edge: str,
             after: float | None = None, name: str = "signal") -> float:
    """First time after `after` that value passes level in the edge's sense."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError(f"{name}: time and value differ in shape or hold under two points")
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    t = time[start:]
    v = value[start:] - level
    if edge == "fall":
        v = -v
    hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    times = t[hits] - v[hits] / (v[hits + 1] - v[hits]) * (t[hits + 1] - t[hits])
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        raise WaveformError(f"{name}: {edge} through {level:.6g} not found"
                            + (f" after {after:.6g} s" if after is not None else ""))
    return float(times[0])


def slew(time: np.ndarray, value: np.ndarray, low: float, high: float, edge: str,
         after: float | None = None, name: str = "signal") -> tuple[float, float, float]:
    """Time between the two levels of one edge, with the two crossing times."""
    if not low < high:
        raise WaveformError(f"{name}: slew levels {low} and {high} are not ordered")
    first, second = (low, high) if edge == "rise" else (high, low)
    start = crossing(time, value, first, edge, after, name)
    end = crossing(time, value, second, edge, start, name)
    return end - start, start, end


def charge(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Integral of current from start to stop by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.diff(time) > 0):
        raise WaveformError("charge needs an increasing time axis the shape of the current")
    if not np.all(np.isfinite(current)):
        raise WaveformError("current holds a non-finite sample")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"charge window {start:.6g} to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.trapezoid(i, t))


def dynamic_charge(time: np.ndarray, current: np.ndarray, switch: float,
                   static: tuple[float, float], name: str = "source") -> float:
    """Charge over the whole run less the source's static current (C).

    The static current is static[0] before `switch` and static[1] after it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    try:
        total = charge(time, current, float(time[0]), float(time[-1]))
    except (WaveformError, IndexError) as error:
        raise WaveformError(f"{name}: {error}") from None
    if not time[0] < switch < time[-1]:
        raise WaveformError(f"{name}: switching time {switch:.6g} s lies outside the run")
    before, after = static
    if not (np.isfinite(before) and np.isfinite(after)):
        raise WaveformError(f"{name}: static current {before!r} or {after!r} is not finite")
    return total - (before * (switch - time[0]) + after * (time[-1] - switch))


def supply_energy(time: np.ndarray, current: np.ndarray, voltage: float, start: float,
                  stop: float, edge: tuple[float, float], name: str = "supply") -> float:
    """Energy a source of fixed voltage delivers from start to stop (J).

    The edge, the times of its two slew crossings, must lie inside the window.
    A source that delivers power has a negative branch current.
    """
    first, last = edge
    if not start <= min(first, last) <= max(first, last) <= stop:
        raise WaveformError(f"{name}: window {start:.6g} to {stop:.6g} s misses the edge "
                            f"from {first:.6g} to {last:.6g} s")
    try:
        return -voltage * charge(time, current, start, stop)
    except WaveformError as error:
        raise WaveformError(f"{name}: {error}") from None


def settled(value: np.ndarray, target: float, swing: float, fraction: float,
            name: str = "signal") -> None:
    """Fail unless the last sample lies within fraction of swing from target."""
    value = np.asarray(value, dtype=float)
    if value.size == 0 or swing <= 0:
        raise WaveformError(f"{name}: no samples, or a swing of {swing}")
    final = float(value[-1])
    if not abs(final - target) <= fraction * swing:
        raise WaveformError(f"{name}: ends at {final:.6g} V, not within "
                            f"{fraction:.3g} of the swing from {target:.6g} V")


# ------------------------------------------------------------------------------
# Ring period
# ------------------------------------------------------------------------------

class ShortRun(WaveformError):
    """Too few rising crossings to measure; the periods found set a rerun."""

    def __init__(self, message: str, crossings: int, periods: tuple[float, ...], first: float):
        super().__init__(message)
        self.crossings = crossings
        self.periods = periods
        self.first = first


class Period:
    """Mean period between rising crossings over the averaged window, the
    spread of its single periods, and the mean between falling crossings."""

    def __init__(self, periods: tuple[float, ...], falling: tuple[float, ...], crossings: int):
        self.periods = periods
        self.falling_periods = falling
        self.crossings = crossings

    @property
    def mean(self) -> float:
        return float(np.mean(self.periods))

    @property
    def spread(self) -> float:
        return (max(self.periods) - min(self.periods)) / self.mean

    @property
    def falling(self) -> float:
        return float(np.mean(self.falling_periods))


def all_crossings(time: np.ndarray, value: np.ndarray, level: float, edge: str) -> np.ndarray:
    """Every time value passes level in the edge's sense."""
    v = np.asarray(value, dtype=float) - level
    if edge == "fall":
        v = -v
    hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return time[hits] - v[hits] / (v[hits + 1] - v[hits]) * (time[hits + 1] - time[hits])


def ring_period(time: np.ndarray, value: np.ndarray, level: float, discard: int = 2,
                average: int = 5, spread: float = 0.01, name: str = "ring") -> Period:
    """Period of a ring from one node: discard periods are dropped and the next
    average kept. Fewer rising crossings than that needs raise ShortRun, a
    node that crosses fewer than twice does not oscillate, and single periods
    spread past spread (a share of the mean) fail."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError(f"{name}: time and value differ in shape or hold under two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError(f"{name}: a sample is not finite")
    if not np.all(np.diff(time) > 0):
        raise WaveformError(f"{name}: time does not increase")
    if discard < 0 or average < 1:
        raise WaveformError(f"{name}: cannot discard {discard} and average {average} periods")
    rising = all_crossings(time, value, level, "rise")
    falling = all_crossings(time, value, level, "fall")
    if rising.size < 2 or falling.size < 2:
        raise WaveformError(f"{name}: does not oscillate ({rising.size} rising and "
                            f"{falling.size} falling crossings of {level:.6g})")
    needed = discard + average + 1
    if rising.size < needed:
        raise ShortRun(f"{name}: {rising.size} rising crossings of {level:.6g}, "
                       f"{needed} needed", int(rising.size), tuple(np.diff(rising)),
                       float(rising[0]))
    periods = tuple(float(p) for p in np.diff(rising[discard:needed]))
    later = falling[falling > rising[discard - 1]] if discard else falling
    if later.size < average + 1:
        raise WaveformError(f"{name}: {later.size} falling crossings in the window, "
                            f"{average + 1} needed")
    found = Period(periods, tuple(float(p) for p in np.diff(later[:average + 1])),
                   int(rising.size))
    if not found.spread <= spread:
        raise WaveformError(f"{name}: single periods spread by {found.spread * 100:.4f}%, "
                            f"more than {spread * 100:g}%")
    return found
