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
    if after is not None:
        hits = hits[t[hits + 1] >= after]
    if hits.size == 0:
        raise WaveformError(f"{name}: {edge} through {level:.6g} not found"
                            + (f" after {after:.6g} s" if after is not None else ""))
    k = hits[0]
    fraction = -v[k] / (v[k + 1] - v[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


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
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"charge window {start:.6g} to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.trapezoid(i, t))


def settled(value: np.ndarray, target: float, swing: float, fraction: float,
            name: str = "signal") -> None:
    """Fail unless the last sample lies within fraction of swing from target."""
    final = float(np.asarray(value)[-1])
    if abs(final - target) > fraction * swing:
        raise WaveformError(f"{name}: ends at {final:.6g} V, not within "
                            f"{fraction:.3g} of the swing from {target:.6g} V")
