# ==============================================================================
# spef.py  SPEF of RC trees: distributed, lumped star and C-only
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass

from . import __version__
from .extract import Tree

VARIANTS = ("rc", "lumped", "c_only")

HEADER = """\
*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE "not recorded"
*VENDOR "Tresk"
*PROGRAM "tresk"
*VERSION "{version}"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    pin: str
    cell: str

    @property
    def name(self) -> str:
        return f"{self.instance}:{self.pin}"


@dataclass(frozen=True)
class Net:
    """A tree and the pins it joins: the driver at node 0 and one pin a sink label."""
    name: str
    tree: Tree
    driver: Pin
    sinks: dict[str, Pin]


def value(number: float) -> str:
    """Six significant digits."""
    return f"{number:.6g}"


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

def _distributed(net: Net) -> tuple[list[tuple[str, float]], list[tuple[str, str, float]]]:
    tree = net.tree
    names = {0: net.driver.name}
    for label, node in tree.sinks.items():
        if node in names:
            raise SpefError(f"{net.name}: {label} shares node {node} with another pin")
        names[node] = net.sinks[label].name
    count = 0
    for node in range(tree.size):
        if node not in names:
            count += 1
            names[node] = f"{net.name}:{count}"
    caps = [(names[node], tree.cap[node]) for node in range(tree.size)]
    resistors = [(names[tree.parent[node]], names[node], tree.resistance[node])
                 for node in range(1, tree.size)]
    return caps, resistors


def _lumped(net: Net) -> tuple[list[tuple[str, float]], list[tuple[str, str, float]]]:
    tree = net.tree
    total = tree.total_cap
    shares = {label: tree.path_cap(node) for label, node in tree.sinks.items()}
    weight = sum(shares.values())
    caps = [(net.driver.name, total / 2)]
    resistors = []
    for label, node in tree.sinks.items():
        caps.append((net.sinks[label].name, total / 2 * shares[label] / weight))
        resistors.append((net.driver.name, net.sinks[label].name, tree.path_resistance(node)))
    return caps, resistors


def _c_only(net: Net) -> tuple[list[tuple[str, float]], list[tuple[str, str, float]]]:
    caps = [(net.driver.name, net.tree.total_cap)]
    resistors = [(net.driver.name, net.sinks[label].name, 0.0) for label in net.tree.sinks]
    return caps, resistors


_BUILDERS = {"rc": _distributed, "lumped": _lumped, "c_only": _c_only}


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def write(design: str, nets: list[Net], variant: str) -> str:
    """SPEF text of the nets in one variant, in fF, ohm and ps."""
    if variant not in _BUILDERS:
        raise SpefError(f"variant {variant!r} is none of {', '.join(VARIANTS)}")
    lines = [HEADER.format(design=design, version=__version__)]
    lines += [f"// wire values {name}" + (f" from {source}" if source else "")
              for name, source in dict.fromkeys((net.tree.values, net.tree.source)
                                                for net in nets)]
    if nets:
        lines.append("")
    for net in nets:
        if set(net.sinks) != set(net.tree.sinks):
            raise SpefError(f"{net.name}: pins for {sorted(net.sinks)} but the tree has sinks "
                            f"{sorted(net.tree.sinks)}")
        caps, resistors = _BUILDERS[variant](net)
        lines.append(f"*D_NET {net.name} {value(sum(cap for _, cap in caps))}")
        lines.append("*CONN")
        lines.append(f"*I {net.driver.name} O *D {net.driver.cell}")
        for label in net.tree.sinks:
            pin = net.sinks[label]
            lines.append(f"*I {pin.name} I *D {pin.cell}")
        lines.append("*CAP")
        lines += [f"{index} {node} {value(cap)}" for index, (node, cap) in enumerate(caps, 1)]
        lines.append("*RES")
        lines += [f"{index} {first} {second} {value(resistance)}"
                  for index, (first, second, resistance) in enumerate(resistors, 1)]
        lines.append("*END\n")
    return "\n".join(lines)
