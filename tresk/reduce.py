# ==============================================================================
# reduce.py  Moments, Elmore, two-moment, pi and stage models
# ==============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .extract import Tree

FEMTO = 1e-15
LN2 = math.log(2.0)


class ReductionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tree checks
# ------------------------------------------------------------------------------

def check_tree(tree: Tree) -> None:
    """Fail on a tree that is not rooted at node 0 or holds a non-positive element."""
    size = tree.size
    if size < 2:
        raise ReductionError(f"{tree.name}: a tree needs a driver and at least one more node")
    lengths = {len(tree.parent), len(tree.resistance), len(tree.cap)}
    if lengths != {size}:
        raise ReductionError(f"{tree.name}: parent, resistance and cap lists differ in length")
    if tree.parent[0] != -1:
        raise ReductionError(f"{tree.name}: node 0 must be the driver, with no parent")
    for node in range(1, size):
        parent = tree.parent[node]
        if not 0 <= parent < node:
            raise ReductionError(f"{tree.name}: node {node} has parent {parent}; the driver "
                                 f"does not reach it")
        if not tree.resistance[node] > 0:
            raise ReductionError(f"{tree.name}: resistance {tree.resistance[node]!r} ohm into "
                                 f"node {node} is not positive")
    for node in range(size):
        if not tree.cap[node] > 0:
            raise ReductionError(f"{tree.name}: capacitance {tree.cap[node]!r} fF at node "
                                 f"{node} is not positive")


def sink_node(tree: Tree, sink: str) -> int:
    if sink not in tree.sinks:
        raise ReductionError(f"{tree.name}: the tree does not reach sink {sink!r} "
                             f"(it has {', '.join(tree.sinks) or 'none'})")
    node = tree.sinks[sink]
    if not 0 <= node < tree.size:
        raise ReductionError(f"{tree.name}: sink {sink} names node {node}, outside the tree "
                             f"of {tree.size} nodes")
    return node


# ------------------------------------------------------------------------------
# Moments
# ------------------------------------------------------------------------------

@dataclass
class Moments:
    """Transfer moments (s, s^2) of every node, source resistance included, and the
    driving-point admittance moments of the tree alone (F, F s, F s^2)."""
    source: float
    m1: np.ndarray
    m2: np.ndarray
    y1: float
    y2: float
    y3: float


def moments(tree: Tree, source: float = 0.0) -> Moments:
    """Moments by path traversal; the source resistance (ohm) drives node 0."""
    check_tree(tree)
    if source < 0:
        raise ReductionError(f"{tree.name}: source resistance {source} ohm is negative")
    size = tree.size
    cap = np.array(tree.cap, dtype=float) * FEMTO
    resistance = np.array(tree.resistance, dtype=float)
    parent = tree.parent

    # First and second moments
    down = _subtree_sums(cap, parent)
    m1 = _path_sums(source * down[0], resistance * down, parent)
    weighted = _subtree_sums(cap * m1, parent)
    m2 = _path_sums(source * weighted[0], resistance * weighted, parent)

    # Admittance looking into node 0
    series = np.zeros((size, 3))
    series[:, 0] = cap
    for node in range(size - 1, 0, -1):
        a1, a2, a3 = series[node]
        r = resistance[node]
        series[parent[node]] += (a1, a2 - r * a1 * a1, a3 - 2 * r * a1 * a2 + r * r * a1 ** 3)
    y1, y2, y3 = series[0]
    return Moments(source, m1, m2, float(y1), float(y2), float(y3))


def _subtree_sums(values: np.ndarray, parent: list[int]) -> np.ndarray:
    """Sum of values over each node's subtree; parents precede their children."""
    sums = values.copy()
    for node in range(len(values) - 1, 0, -1):
        sums[parent[node]] += sums[node]
    return sums


def _path_sums(root: float, steps: np.ndarray, parent: list[int]) -> np.ndarray:
    """root plus the steps along the path from node 0 to each node."""
    sums = np.empty(len(steps))
    sums[0] = root
    for node in range(1, len(steps)):
        sums[node] = sums[parent[node]] + steps[node]
    return sums


def elmore(result: Moments, node: int) -> float:
    return LN2 * float(result.m1[node])


def two_moment(result: Moments, node: int) -> float:
    """D2M = ln 2 m1^2 / sqrt(m2); zero at a node with no delay."""
    m1, m2 = float(result.m1[node]), float(result.m2[node])
    if m1 == 0 and m2 == 0:
        return 0.0
    if not m2 > 0:
        raise ReductionError(f"second moment {m2!r} at node {node} is not positive")
    return LN2 * m1 * m1 / math.sqrt(m2)


# ------------------------------------------------------------------------------
# Pi model
# ------------------------------------------------------------------------------

@dataclass
class Pi:
    near: float        # F
    resistance: float  # ohm
    far: float         # F


def pi_model(result: Moments) -> Pi:
    """O'Brien and Savarino's pi from y1, y2 and y3."""
    y1, y2, y3 = result.y1, result.y2, result.y3
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ReductionError(f"admittance moments {y1:.6g}, {y2:.6g}, {y3:.6g} give no pi "
                             f"model; they must be positive, negative, positive")
    far = y2 * y2 / y3
    near = y1 - far
    resistance = -y3 * y3 / y2 ** 3
    if near < -1e-9 * y1:
        raise ReductionError(f"pi model near capacitance {near:.6g} F is negative")
    return Pi(max(near, 0.0), resistance, far)


# ------------------------------------------------------------------------------
# Stage model
# ------------------------------------------------------------------------------

@dataclass
class Stage:
    """Two poles of the source resistance driving the pi model, and a zero per
    sink matched to that sink's first moment. Time constants in s."""
    source: float
    pi: Pi
    slow: float
    fast: float
    zeros: dict[int, float]
    driven: Moments | None = None

    def step(self, node: int, time: np.ndarray) -> np.ndarray:
        """Unit step response at a node."""
        zero = self._zero(node)
        t = np.maximum(np.asarray(time, dtype=float), 0.0)
        if self.fast == 0:
            value = 1 - (1 - zero / self.slow) * np.exp(-t / self.slow)
        else:
            first = (self.slow - zero) / (self.slow - self.fast)
            second = (self.fast - zero) / (self.fast - self.slow)
            value = 1 - first * np.exp(-t / self.slow) - second * np.exp(-t / self.fast)
        return np.where(np.asarray(time) > 0, value, 0.0)

    def ramp(self, node: int, time: np.ndarray, duration: float) -> np.ndarray:
        """Response to a unit ramp from 0 at time 0 to 1 at duration."""
        if not duration > 0:
            raise ReductionError(f"ramp duration {duration!r} s is not positive")
        time = np.asarray(time, dtype=float)
        return (self._integral(node, time) - self._integral(node, time - duration)) / duration

    def crossing(self, node: int, duration: float, level: float) -> float:
        """First time the ramp response passes level (a fraction of the swing)."""
        if not 0 < level < 1:
            raise ReductionError(f"level {level} is not inside the swing")
        stop = duration + 40 * self.slow + 40 * abs(self._zero(node))
        grid = np.linspace(0.0, stop, 20001)
        value = self.ramp(node, grid, duration) - level
        above = np.nonzero(value >= 0)[0]
        if above.size == 0 or above[0] == 0:
            raise ReductionError(f"stage response at node {node} never passes {level}")
        index = above[0]
        return brentq(lambda t: float(self.ramp(node, np.array([t]), duration)[0]) - level,
                      grid[index - 1], grid[index], xtol=1e-18, rtol=1e-12)

    def _zero(self, node: int) -> float:
        if node not in self.zeros:
            raise ReductionError(f"the stage model holds no node {node}")
        return self.zeros[node]

    def _integral(self, node: int, time: np.ndarray) -> np.ndarray:
        zero = self._zero(node)
        t = np.maximum(time, 0.0)
        if self.fast == 0:
            first = 1 - zero / self.slow
            value = t - first * self.slow * -np.expm1(-t / self.slow)
        else:
            first = (self.slow - zero) / (self.slow - self.fast)
            second = (self.fast - zero) / (self.fast - self.slow)
            value = (t - first * self.slow * -np.expm1(-t / self.slow)
                     - second * self.fast * -np.expm1(-t / self.fast))
        return np.where(time > 0, value, 0.0)


def stage(tree: Tree, source: float, nodes: list[int] | None = None) -> Stage:
    """Stage model of a source resistance (ohm) driving the tree."""
    if not source > 0:
        raise ReductionError(f"{tree.name}: source resistance {source!r} ohm is not positive")
    result = moments(tree, source)
    pi = pi_model(result)
    b1 = source * (pi.near + pi.far) + pi.resistance * pi.far
    b2 = source * pi.resistance * pi.near * pi.far
    root = math.sqrt(b1 * b1 - 4 * b2)
    slow = (b1 + root) / 2
    fast = b2 / slow if b2 > 0 else 0.0
    nodes = list(tree.sinks.values()) + [0] if nodes is None else nodes
    zeros = {}
    for node in nodes:
        if not 0 <= node < tree.size:
            raise ReductionError(f"{tree.name}: node {node} is outside the tree")
        zeros[node] = b1 - float(result.m1[node])
    return Stage(source, pi, slow, fast, zeros, result)
