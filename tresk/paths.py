# ==============================================================================
# paths.py  Timed-path bench: OpenSTA against ngspice on zero-wire chains
# ==============================================================================

from __future__ import annotations

import hashlib
import heapq
import math
import re
import string
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import (characterise, drivers, jobs, kit as kitmod, liberty, ngspice, receiver,
               sta, waveform)
from .characterise import CellSpec, Setting, State

ROOT = kitmod.ROOT
CASES = ROOT / "tests" / "cases" / "paths.toml"
RESULTS = ROOT / "doc" / "results"
LIBRARIES = ROOT / "lib"
RUNS = Path("build/runs")
DECK = characterise.DECKS / "path.sp"
SCRIPT = sta.TCL / "paths.tcl"
DESIGN = "tresk_paths"
MARKER = "tresk report_paths done"
EDGES = ("rise", "fall")
PREFIX = "sg13g2_"
SAMPLE_CORNER = "tt_25C_1p20V"
SAMPLE_CHAIN = "issue"

# Bound of the specification (Verification, Bounds): end arrival of a whole path
BOUND_PCT = 10.0


class PathError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    state: State
    extra: int = 0      # further copies of the next stage on this output


@dataclass(frozen=True)
class Chain:
    name: str
    stages: tuple[Stage, ...]
    slews: tuple[float, ...]    # ns
    loads: tuple[float, ...]    # pF
    loaded: bool = False        # each extra copy drives the final load, else it is open

    def in_range(self, load: float, least: float) -> bool:
        """An extra copy enters the path through its pin capacitance alone, and
        the fit set holds pins whose receivers drive least (pF) or more. An
        extra copy drives the final load of a loaded chain, else nothing."""
        if not any(stage.extra for stage in self.stages):
            return True
        return self.loaded and load >= least


@dataclass
class Cases:
    path: Path
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    stage_ns: float
    receivers: dict[str, list[str]]     # near pin, then far pin
    chains: list[Chain]
    sample: list[str]
    least: float        # pF, the fit set's least receiver load

    def chain(self, name: str) -> Chain:
        for chain in self.chains:
            if chain.name == name:
                return chain
        raise PathError(f"{self.path}: no chain {name}")


def short(cell: str) -> str:
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def stage_of(text: str, cells: dict[str, CellSpec], where: str, pin: str | None = None
             ) -> Stage:
    """A stage from "CELL PIN [SIDE=LEVEL ...]"; with no levels the pin takes its
    first side state. With no pin the cell is driven on its first listed pin."""
    words = text.split()
    if not words or words[0] not in cells:
        raise PathError(f"{where}: stage {text!r} names no cell of the library")
    cell = cells[words[0]]
    states = dict(cell.states or ())
    if len(words) > 1:
        pin = words[1]
    elif pin is None:
        pin = cell.states[0][0]
    if pin not in states:
        raise PathError(f"{where}: {cell.name} has no switching pin {pin}")
    if len(words) <= 2:
        return Stage(cell.name, pin, states[pin][0])
    levels = {}
    for item in words[2:]:
        match = re.fullmatch(r"([A-Za-z_]\w*)=([01])", item)
        if match is None or match.group(1) in levels:
            raise PathError(f"{where}: cannot read side level {item!r} of {text!r}")
        levels[match.group(1)] = int(match.group(2))
    state = tuple(sorted(levels.items()))
    if state not in states[pin]:
        raise PathError(f"{where}: {text!r} is no side state of {cell.name} pin {pin}")
    return Stage(cell.name, pin, state)


def output_edges(chain: Chain, cells: dict[str, CellSpec], edge: str) -> list[str]:
    """Edge at each stage output for an input edge, from each cell's function."""
    found = []
    for stage in chain.stages:
        cell = cells[stage.cell]
        levels = dict(stage.state)
        low = sta.evaluate(cell.function, {**levels, stage.pin: 0})
        high = sta.evaluate(cell.function, {**levels, stage.pin: 1})
        if low == high:
            raise PathError(f"{chain.name}: {cell.name} pin {stage.pin} does not switch "
                            f"the output at {levels}")
        edge = edge if high > low else other(edge)
        found.append(edge)
    return found


def _positive_list(data: dict, key: str, where: str) -> tuple[float, ...]:
    values = data.get(key)
    if not (isinstance(values, list) and values
            and all(isinstance(v, (int, float)) and not isinstance(v, bool)
                    and math.isfinite(v) and v > 0 for v in values)):
        raise PathError(f"{where}: {key} is not a list of positive numbers")
    if len(set(values)) != len(values):
        raise PathError(f"{where}: {key} lists a value twice")
    return tuple(float(v) for v in values)


def load_cases(cells: dict[str, CellSpec], path: Path = CASES,
               fit: Path = receiver.FIT) -> Cases:
    """Grid chains of every driver and receiver pin, then the named chains, with
    the least receiver load of the pin fit set."""
    path = Path(path)
    data = jobs.read_toml(path, PathError, "path cases")
    where = str(path)
    slews = _positive_list(data, "slews", where)
    loads = _positive_list(data, "loads", where)
    stage_ns = data.get("stage_ns")
    if not (isinstance(stage_ns, (int, float)) and not isinstance(stage_ns, bool)
            and stage_ns > 0):
        raise PathError(f"{path}: stage_ns is not a positive number")

    # grid chains
    drivers = data.get("drivers")
    receivers = data.get("receivers")
    if not (isinstance(drivers, list) and drivers):
        raise PathError(f"{path}: no drivers")
    if not (isinstance(receivers, dict) and receivers):
        raise PathError(f"{path}: no receivers")
    chains = []
    for name in drivers:
        first = stage_of(str(name), cells, where)
        for receiving_cell, pins in receivers.items():
            if not (isinstance(pins, list) and 1 <= len(pins) <= 2 and len(set(pins)) == len(pins)):
                raise PathError(f"{path}: receiver {receiving_cell} lists no near and far pin")
            for pin in pins:
                last = stage_of(f"{receiving_cell} {pin}", cells, where)
                chains.append(Chain(f"{short(first.cell)}.{short(receiving_cell)}.{pin}",
                                    (first, last), slews, loads))

    # named chains
    for entry in data.get("chain", []):
        name = entry.get("name")
        if not (isinstance(name, str) and re.fullmatch(r"[A-Za-z0-9_]+", name)):
            raise PathError(f"{path}: chain name {name!r} is not a plain word")
        texts = entry.get("stages")
        if not (isinstance(texts, list) and texts and all(isinstance(t, str) for t in texts)):
            raise PathError(f"{path}: chain {name} lists no stages")
        stages = [stage_of(text, cells, f"{path} chain {name}") for text in texts]
        extra = entry.get("extra", [0] * len(stages))
        if not (isinstance(extra, list) and len(extra) == len(stages)
                and all(isinstance(n, int) and not isinstance(n, bool) and n >= 0
                        for n in extra) and extra[-1] == 0):
            raise PathError(f"{path}: chain {name} extra is not a count a stage, "
                            f"none on the last")
        stages = [Stage(s.cell, s.pin, s.state, n) for s, n in zip(stages, extra)]
        loaded = entry.get("loaded", False)
        if not isinstance(loaded, bool):
            raise PathError(f"{path}: chain {name} loaded is not true or false")
        chains.append(Chain(name, tuple(stages),
                            _positive_list(entry, "slews", f"{path} chain {name}")
                            if "slews" in entry else slews,
                            _positive_list(entry, "loads", f"{path} chain {name}")
                            if "loads" in entry else loads, loaded))
    names = [chain.name for chain in chains]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PathError(f"{path}: chains named twice: {', '.join(twice)}")

    sample = data.get("sample", {}).get("chains")
    if not (isinstance(sample, list) and sample):
        raise PathError(f"{path}: no sample chains")
    unknown = [name for name in sample if name not in names]
    if unknown:
        raise PathError(f"{path}: sample names unknown chains {unknown}")
    if SAMPLE_CHAIN not in sample:
        raise PathError(f"{path}: the sample lacks chain {SAMPLE_CHAIN}")
    try:
        least = receiver.load_fit(fit).loads[0]
    except receiver.ReceiverError as error:
        raise PathError(str(error)) from None
    return Cases(path, slews, loads, float(stage_ns),
                 {str(k): list(v) for k, v in receivers.items()}, chains, list(sample), least)


# ------------------------------------------------------------------------------
# Channel-connected distance
# ------------------------------------------------------------------------------

Device = tuple[str, str, str]      # drain, gate, source


def devices(netlist: Path, cell: str) -> list[Device]:
    """Transistors of one subcircuit of the kit netlist."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends\b", text,
                      re.I | re.M | re.S)
    if match is None:
        raise PathError(f"{netlist}: no subcircuit {cell}")
    found = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) < 6 or not re.search(r"[np]mos", words[5], re.I):
            raise PathError(f"{netlist}: {cell} line {line.strip()[:40]!r} is no transistor")
        found.append((words[1], words[2], words[3]))
    if not found:
        raise PathError(f"{netlist}: {cell} holds no transistor")
    return found


def channel_hops(netlist: Path, cell: CellSpec) -> dict[str, tuple[int, ...]]:
    """Channel hops from the output to each transistor that an input gates,
    sorted nearest first, by input. A gate net is reached at the hops of the
    transistor it drives, so the count runs on through earlier stages."""
    parts = devices(netlist, cell.name)
    rails = set(characterise.SUPPLIES)
    distance = {cell.output: 0}
    hops: dict[int, int] = {}
    queue = [(0, cell.output)]
    while queue:
        reached, net = heapq.heappop(queue)
        if reached > distance.get(net, math.inf):
            continue
        for index, (drain, gate, source) in enumerate(parts):
            if net not in (drain, source):
                continue
            hop = reached + 1
            hops[index] = min(hops.get(index, hop), hop)
            for onward in (source if net == drain else drain, gate):
                if onward not in rails and hop < distance.get(onward, math.inf):
                    distance[onward] = hop
                    heapq.heappush(queue, (hop, onward))
    found = {}
    for pin in cell.inputs:
        gated = [index for index, device in enumerate(parts) if device[1] == pin]
        if not gated or any(index not in hops for index in gated):
            raise PathError(f"{netlist}: {cell.name} pin {pin} gates no transistor "
                            f"reached from {cell.output}")
        found[pin] = tuple(sorted(hops[index] for index in gated))
    return found


def receiver_problems(cases: Cases, cells: dict[str, CellSpec], netlist: Path) -> list[str]:
    """Receivers whose first pin is not the nearest or whose last is not the farthest."""
    problems = []
    for name, pins in cases.receivers.items():
        hops = channel_hops(netlist, cells[name])
        nearest, farthest = min(hops.values()), max(hops.values())
        if hops[pins[0]] != nearest:
            problems.append(f"{name}: near pin {pins[0]} has hops {hops[pins[0]]}, "
                            f"the least is {nearest}")
        if hops[pins[-1]] != farthest:
            problems.append(f"{name}: far pin {pins[-1]} has hops {hops[pins[-1]]}, "
                            f"the most is {farthest}")
        if len(pins) == 2 and not hops[pins[0]] < hops[pins[1]]:
            problems.append(f"{name}: near pin {pins[0]} is not nearer than {pins[1]}")
        if len(pins) == 1 and len(hops) > 1:
            problems.append(f"{name}: one pin listed for a cell of {len(hops)} inputs")
    return problems


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def copies_of(chain: Chain) -> list[tuple[float, str]]:
    """(load, input edge) of each copy in a chain's deck at one slew."""
    return [(load, edge) for load in chain.loads for edge in EDGES]


def stop_time(setting: Setting, chain: Chain, slew: float, stage_ns: float) -> float:
    duration = max(setting.input_time(slew, edge) for edge in EDGES)
    return setting.start_ns + duration + stage_ns * len(chain.stages)


def instance_nodes(cell: CellSpec, stage: Stage, input_node: str, output_node: str
                   ) -> list[str]:
    levels = dict(stage.state)
    nodes = []
    for port in cell.ports:
        if port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("vss")
        elif port == cell.output:
            nodes.append(output_node)
        elif port == stage.pin:
            nodes.append(input_node)
        else:
            nodes.append("vdd" if levels[port] else "vss")
    return nodes


def node_names(chain: Chain, copy: int) -> tuple[str, list[str], list[list[str]]]:
    """Input node, stage outputs and the open outputs of each stage's extra loads."""
    outputs = [f"p{copy}_{index}" for index in range(len(chain.stages))]
    extras = [[f"p{copy}_{index}_x{j}" for j in range(stage.extra)]
              for index, stage in enumerate(chain.stages)]
    return f"p{copy}_in", outputs, extras


def path_deck(setting: Setting, chain: Chain, cells: dict[str, CellSpec], slew: float,
              stop_ns: float) -> str:
    vdd = setting.vdd
    lines, vectors = [], []
    for copy, (load, edge) in enumerate(copies_of(chain)):
        source, outputs, extras = node_names(chain, copy)
        lines.append(f"* copy {copy}: input {edge}, load {load:g} pF")
        lines.append(f"vin{copy} {source} 0 {setting.source(slew, edge)}")
        previous = source
        for index, stage in enumerate(chain.stages):
            cell = cells[stage.cell]
            nodes = " ".join(instance_nodes(cell, stage, previous, outputs[index]))
            lines.append(f"x{copy}_{index} {nodes} {cell.name}")
            following = chain.stages[index + 1] if stage.extra else None
            for j, extra in enumerate(extras[index]):
                nodes = " ".join(instance_nodes(cells[following.cell], following,
                                                outputs[index], extra))
                lines.append(f"x{copy}_{index}_x{j} {nodes} {following.cell}")
                if chain.loaded:
                    lines.append(f"c{copy}_{index}_x{j} {extra} 0 {load * 1e3:.9g}f")
            previous = outputs[index]
        lines.append(f"c{copy} {outputs[-1]} 0 {load * 1e3:.9g}f")
        lines.append("")
        vectors += [f"v({source})"] + [f"v({name})" for name in outputs]
        vectors += [f"v({name})" for names in extras for name in names]
    kit = setting.kit
    return string.Template(DECK.read_text()).substitute(
        chain=chain.name, slew=f"{slew:.6g}", models=kit.path("models"),
        section=kit.section(setting.corner.process), netlist=kit.path("cell_netlist"),
        temp=f"{setting.corner.temp:g}",
        options=f"{setting.options} {characterise.MANY_CELLS}", vdd=f"{vdd:g}",
        copies="\n".join(lines).rstrip(), vectors=" ".join(vectors), raw="out.raw",
        step=f"{setting.step_ps:g}p", stop=f"{stop_ns:.9g}n")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Every node must cross in the direction of its logic and end within this share
# of the swing from its rail, or the run fails.
SETTLED = 0.1


@dataclass
class Measured:
    arrivals: tuple[float, ...]     # ns, each stage output from the input threshold
    slew: float                     # ns, Liberty slew at the end


def measure(raw: ngspice.Raw, setting: Setting, chain: Chain, edges: dict[str, list[str]],
            stop_ns: float) -> list[Measured]:
    """Arrivals of every copy of one run; edges holds the stage output edges of
    each input edge."""
    thresholds = setting.thresholds
    vdd = setting.vdd
    time = raw.time
    characterise.run_ends(raw, stop_ns)
    start = setting.start_ns * 1e-9

    def edge_at(name: str, edge: str, level: float) -> float:
        value = raw[f"v({name})"]
        found = waveform.crossing(time, value, level * vdd, edge, after=start, name=name)
        waveform.settled(value, vdd if edge == "rise" else 0.0, vdd, SETTLED, name=name)
        return found

    found = []
    for copy, (_, edge) in enumerate(copies_of(chain)):
        source, outputs, extras = node_names(chain, copy)
        stage_edges = edges[edge]
        value = raw[f"v({source})"]
        t_in = waveform.crossing(time, value, thresholds.input(edge) * vdd, edge, name=source)
        waveform.settled(value, vdd if edge == "rise" else 0.0, vdd, SETTLED, name=source)
        arrivals = []
        for index, name in enumerate(outputs):
            out_edge = stage_edges[index]
            arrivals.append((edge_at(name, out_edge, thresholds.output(out_edge)) - t_in) * 1e9)
            for extra in extras[index]:
                edge_at(extra, stage_edges[index + 1], thresholds.output(stage_edges[index + 1]))
        lower, upper = thresholds.slew_levels(stage_edges[-1])
        measured, _, _ = waveform.slew(time, raw[f"v({outputs[-1]})"], lower * vdd,
                                       upper * vdd, stage_edges[-1], after=start,
                                       name=outputs[-1])
        found.append(Measured(tuple(arrivals), thresholds.liberty_slew(measured) * 1e9))
    return found


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def measure_code() -> str:
    return characterise.code_digest(((__file__, "Measurement"),), (characterise.run_ends,))


def _measured(figures, count: int, stages: int, where: Path) -> list[Measured]:
    if not isinstance(figures, list) or len(figures) != count:
        raise jobs.JobError(f"{where}: record holds no list of {count} copies")
    found = []
    for entry in figures:
        if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], list)
                and len(entry[0]) == stages and isinstance(entry[1], (int, float))
                and all(isinstance(value, (int, float)) for value in entry[0])):
            raise jobs.JobError(f"{where}: a copy of the record is not {stages} arrivals "
                                f"and a slew")
        found.append(Measured(tuple(float(value) for value in entry[0]), float(entry[1])))
    return found


def run_chain(setting: Setting, chain: Chain, cells: dict[str, CellSpec], slew: float,
              stage_ns: float) -> list[Measured]:
    """One deck of a chain at one slew, each load and input edge a copy; a run
    whose record exists is read back instead."""
    stop = stop_time(setting, chain, slew, stage_ns)
    deck = path_deck(setting, chain, cells, slew, stop)
    edges = {edge: output_edges(chain, cells, edge) for edge in EDGES}
    count = len(copies_of(chain))
    store = setting.store
    if store is not None:
        context = ("path", tuple(copies_of(chain)), tuple(tuple(edges[e]) for e in EDGES),
                   tuple(stage.extra for stage in chain.stages), stop)
        key = characterise.run_record_key(setting, deck, measure_code(), context)
        figures = store.read(key)
        if figures is not None:
            return _measured(figures, count, len(chain.stages), store.path(key))
    folder = setting.folder / chain.name / f"{slew * 1e3:.5g}ps"
    try:
        with setting.slot():
            result = ngspice.run(setting.kit, deck, folder)
        raw = ngspice.read_raw(result.raw)
    except (ngspice.SimulationError, ngspice.RawError) as error:
        raise PathError(str(error)) from None
    try:
        found = measure(raw, setting, chain, edges, stop)
    except (waveform.WaveformError, ngspice.RawError) as error:
        raise PathError(f"{result.log}: {error}") from None
    ngspice.clean(result)
    if store is not None:
        store.write(key, [[list(m.arrivals), m.slew] for m in found],
                    f"paths/{setting.corner.name}/{chain.name}/{slew:g}")
    return found


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Copy:
    """One chain at one slew and load, with its own ports in the netlist."""
    index: int
    chain: Chain
    slew: float
    load: float

    @property
    def input(self) -> str:
        return f"i{self.index}"

    @property
    def output(self) -> str:
        return f"o{self.index}"

    def instance(self, stage: int) -> str:
        return f"p{self.index}_s{stage}"


@dataclass
class Timed:
    arrivals: tuple[float, ...]     # ns at each stage output
    slew: float                     # ns at the output port


def sta_copies(chains: list[Chain]) -> list[Copy]:
    found = []
    for chain in chains:
        for slew in chain.slews:
            for load in chain.loads:
                found.append(Copy(len(found), chain, slew, load))
    return found


def _connections(cell: CellSpec, stage: Stage, input_net: str, output_net: str) -> str:
    levels = dict(stage.state)
    pins = []
    for port in cell.ports:
        if port in characterise.SUPPLIES:
            continue
        if port == cell.output:
            net = output_net
        elif port == stage.pin:
            net = input_net
        else:
            net = f"1'b{levels[port]}"
        pins.append(f".{port}({net})")
    return ", ".join(pins)


def extra_nets(copy: Copy) -> list[str]:
    """Output nets of the extra copies of a chain copy, in stage order."""
    return [f"p{copy.index}_n{index}_x{j}" for index, stage in enumerate(copy.chain.stages)
            for j in range(stage.extra)]


def verilog(copies: list[Copy], cells: dict[str, CellSpec], design: str = DESIGN) -> str:
    """One module; each copy has its own input and output port, side pins are
    constants, and extra loads drive wires of their own."""
    ports, wires, body = [], [], []
    for copy in copies:
        ports += [copy.input, copy.output]
        stages = copy.chain.stages
        previous = copy.input
        for index, stage in enumerate(stages):
            net = copy.output if index == len(stages) - 1 else f"p{copy.index}_n{index}"
            if net != copy.output:
                wires.append(net)
            body.append(f"  {stage.cell} {copy.instance(index)} "
                        f"({_connections(cells[stage.cell], stage, previous, net)});")
            for j in range(stage.extra):
                following = stages[index + 1]
                open_net = extra_nets(copy)[sum(s.extra for s in stages[:index]) + j]
                wires.append(open_net)
                body.append(f"  {following.cell} {copy.instance(index)}_x{j} "
                            f"({_connections(cells[following.cell], following, net, open_net)});")
            previous = net
    return sta.module_text(design, ports, ports[0::2], ports[1::2], wires, body)


_BLOCK = re.compile(r"^tresk path (\S+) (rise|fall)$")


def read_report(lines: list[str], copies: list[Copy], cells: dict[str, CellSpec]
                ) -> dict[tuple[int, str], Timed]:
    """Arrival at every stage output and slew at the end of each copy and input
    edge from OpenSTA's full path reports. A warning, an error, a line that
    does not parse or a missing path fails."""
    blocks, _ = sta.report_blocks(lines, _BLOCK, PathError)
    found = {}
    for copy in copies:
        chain = copy.chain
        for edge in EDGES:
            where = f"OpenSTA path {copy.input} {edge} ({chain.name} at {copy.slew:g} ns, " \
                    f"{copy.load:g} pF)"
            stage_edges = output_edges(chain, cells, edge)
            pins = [copy.input] + [f"{copy.instance(index)}/{cells[stage.cell].output}"
                                   for index, stage in enumerate(chain.stages)] + [copy.output]
            marks = [sta.MARKS[e] for e in [edge, *stage_edges, stage_edges[-1]]]
            rows = sta.path_rows(blocks, (copy.input, edge), where, pins, marks, PathError)
            found[copy.index, edge] = Timed(tuple(row[3] for row in rows[1:-1]), rows[-1][2])
    extra = sorted(set(blocks) - {(copy.input, edge) for copy in copies for edge in EDGES})
    if extra:
        raise PathError(f"OpenSTA: reports of paths {extra[:3]} that were not asked for")
    return found


def run_sta(library: Path, copies: list[Copy], cells: dict[str, CellSpec], folder: Path
            ) -> dict[tuple[int, str], Timed]:
    """Time every copy in one OpenSTA run; the netlist, ports and log stay in folder."""
    folder = jobs.writable(folder).resolve()
    netlist = folder / f"{DESIGN}.v"
    netlist.write_text(verilog(copies, cells))
    ports = folder / "ports.txt"
    ports.write_text("".join(f"{copy.input} {copy.output} {copy.slew:.9g} {copy.load:.9g}\n"
                             for copy in copies))
    nets = folder / "nets.txt"
    nets.write_text("".join(f"{net} {copy.load:.9g}\n" for copy in copies if copy.chain.loaded
                            for net in extra_nets(copy)))
    try:
        lines = sta.time_design(SCRIPT, folder, MARKER, [library], TRESK_VERILOG=str(netlist),
                                TRESK_DESIGN=DESIGN, TRESK_PORTS=str(ports),
                                TRESK_NETS=str(nets))
    except sta.ToolError as error:
        raise PathError(f"OpenSTA on {library}: {error}") from None
    return read_report(lines, copies, cells)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def error_pct(model: float, reference: float) -> float:
    return 100.0 * (model - reference) / reference


def misses_bound(error: float) -> bool:
    return not abs(error) <= BOUND_PCT


@dataclass
class PathPoint:
    chain: str
    edge: str                       # input edge
    slew: float                     # ns
    load: float                     # pF
    spice: tuple[float, ...]        # ns, ngspice arrival at each stage output
    sta: tuple[float, ...]          # ns, OpenSTA's
    spice_slew: float               # ns, Liberty slew at the end
    sta_slew: float
    in_range: bool = True

    @property
    def error(self) -> float:
        """End arrival error, %; the gated figure."""
        return error_pct(self.sta[-1], self.spice[-1])

    @property
    def stage_errors(self) -> list[float]:
        """Arrival errors at the stage outputs before the end, %."""
        return [error_pct(s, r) for s, r in zip(self.sta[:-1], self.spice[:-1])]

    @property
    def stage_error(self) -> float | None:
        errors = self.stage_errors
        return max(errors, key=abs) if errors else None

    @property
    def slew_error(self) -> float:
        return error_pct(self.sta_slew, self.spice_slew)


def worst(rows: list, key: Callable = lambda row: abs(row.error)):
    """The row of greatest key, first in order among equals."""
    if not rows:
        raise PathError("no paths to take the worst of")
    best = max(range(len(rows)), key=lambda index: (key(rows[index]), -index))
    return rows[best]


@dataclass
class Bench:
    corner: str
    library: Path
    chains: list[Chain]
    least: float        # pF, the fit set's least receiver load
    points: list[PathPoint]
    runs: int           # ngspice runs of the bench
    made: int           # made now
    read: int           # read from their records
    cpu: float          # s of ngspice and OpenSTA CPU time
    wall: float         # s

    @property
    def misses(self) -> list[PathPoint]:
        return [point for point in self.points
                if point.in_range and misses_bound(point.error)]

    @property
    def outside(self) -> list[PathPoint]:
        return [point for point in self.points if not point.in_range]


def same_thresholds(library: Path, thresholds: kitmod.Thresholds,
                    error: type[Exception] = PathError) -> None:
    """The library under test must time at the trip points that ngspice measures at."""
    found = liberty.thresholds_from(library)
    if found.header() != thresholds.header():
        raise error(f"{library}: thresholds differ from those of {thresholds.source}")


def bench_setting(kit: kitmod.Kit, corner_name: str, library: Path, runs: Path, bench: str,
                  workers: int | None, error: type[Exception] = PathError, **options
                  ) -> Setting:
    """The ngspice setting of a bench at one corner, whose library must time at
    the thresholds of its runs. ngspice works under runs/BENCH/CORNER/ngspice
    and finished runs are recorded under runs/records."""
    if characterise.corner_names(corner_name, kit) != [corner_name]:
        raise error(f"bench_corner takes one corner, not {corner_name!r}")
    library = Path(library)
    if not library.is_file():
        raise error(f"{library}: library of {corner_name} missing")
    corner = kitmod.corners(kit_name=kit.name)[corner_name]
    kitmod.model_section(kit, corner.process)
    thresholds = liberty.thresholds(kit, corner)
    same_thresholds(library, thresholds, error)
    folder = jobs.writable(Path(runs) / bench / corner_name)
    return Setting(kit, corner, thresholds, folder / "ngspice", jobs.workers(workers),
                   store=jobs.Store(Path(runs) / "records"), **options)


def first_failure(outcomes: list, error: type[Exception] = PathError) -> None:
    """Raise the first failed task of a pool, a record or kit error as error."""
    for outcome in outcomes:
        if isinstance(outcome, (jobs.JobError, kitmod.KitError)):
            raise error(str(outcome))
        if isinstance(outcome, Exception):
            raise outcome


def bench_corner(kit: kitmod.Kit, corner_name: str, chains: list[Chain], runs: Path,
                 workers: int | None, library: Path, stage_ns: float, least: float,
                 label: str = "bench") -> Bench:
    """Every chain at one corner in ngspice and in OpenSTA with library; least
    (pF) is the fit set's least receiver load. ngspice works under
    runs/paths/CORNER/ngspice, finished runs are recorded under runs/records,
    and OpenSTA works in runs/paths/CORNER/opensta/LABEL."""
    began, cpu_began = time.monotonic(), characterise._child_cpu()
    if not chains:
        raise PathError("no chains to time")
    setting = bench_setting(kit, corner_name, library, runs, "paths", workers,
                            waveform=characterise.read_waveform(characterise.load_settings()))
    cells = characterise.load_cells(kit)

    # ngspice, one run a chain and slew
    plan = [(chain, slew) for chain in chains for slew in chain.slews]
    jobs.plan(len(plan))
    outcomes = jobs.run_all([lambda chain=chain, slew=slew: run_chain(
        setting, chain, cells, slew, stage_ns) for chain, slew in plan], setting.workers)
    first_failure(outcomes)
    measured = dict(zip(plan, outcomes))

    # OpenSTA, one run over every copy
    copies = sta_copies(chains)
    timed = run_sta(library, copies, cells, setting.folder.parent / "opensta" / label)

    points = []
    for copy in copies:
        chain = copy.chain
        runs_of = dict(zip(copies_of(chain), measured[chain, copy.slew]))
        for edge in EDGES:
            spice = runs_of[copy.load, edge]
            model = timed[copy.index, edge]
            points.append(PathPoint(chain.name, edge, copy.slew, copy.load, spice.arrivals,
                                    model.arrivals, spice.slew, model.slew,
                                    chain.in_range(copy.load, least)))
    return Bench(corner_name, Path(library), list(chains), least, points, len(plan),
                 setting.store.made, setting.store.reused, characterise._child_cpu() - cpu_began,
                 time.monotonic() - began)


# ------------------------------------------------------------------------------
# Digests
# ------------------------------------------------------------------------------

def digest(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: missing, no digest")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def digests(library: Path, cases: Path = CASES) -> dict[str, str]:
    """What a corner's results were made from."""
    return {"library": digest(library), "cases": digest(cases), "deck": digest(DECK),
            "tcl": sta.script_digest(SCRIPT)}


def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ------------------------------------------------------------------------------
# Results of a corner
# ------------------------------------------------------------------------------

@dataclass
class ChainRow:
    chain: str
    edge: str
    count: int                  # paths over slews and loads
    worst: PathPoint            # of greatest end error
    stage: float | None         # worst stage-output error over every path, %
    slew: float                 # worst end slew error over every path, %
    in_range: bool = True


def chain_rows(bench: Bench) -> list[ChainRow]:
    """A row for the paths in range of each chain and edge, and one for those
    out of range, where there are any."""
    found = []
    for chain in bench.chains:
        for edge in EDGES:
            every = [p for p in bench.points if p.chain == chain.name and p.edge == edge]
            if not every:
                raise PathError(f"{chain.name} {edge}: no paths")
            for in_range in (True, False):
                mine = [p for p in every if p.in_range == in_range]
                if not mine:
                    continue
                stages = [p.stage_error for p in mine if p.stage_error is not None]
                found.append(ChainRow(chain.name, edge, len(mine), worst(mine),
                                      max(stages, key=abs) if stages else None,
                                      max((p.slew_error for p in mine), key=abs),
                                      in_range))
    return found


HEADER = ("chain", "edge", "paths", "range", "end%", "slew_ns", "load_pf", "ngspice_ps",
          "opensta_ps", "stage%", "out_slew%")
HEADER_WORST = ("chain", "edge", "range", "slew_ns", "load_pf", "ngspice_ps", "opensta_ps",
                "end%")
FIGURES = ("chain", "edge", "slew_ns", "load_pf", "ngspice_ns", "opensta_ns", "end_pct",
           "stage_pct", "ngspice_slew_ns", "opensta_slew_ns", "slew_pct",
           "ngspice_stages_ns", "opensta_stages_ns")
TITLE = "Timed paths at "


def _simple_table(header: tuple[str, ...], rows: list[tuple[str, ...]]) -> list[str]:
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def _title(number: int, text: str) -> list[str]:
    title = f"{number}. {text}"
    return [title, "-" * len(title), ""]


def _signed(value: float | None) -> str:
    return "-" if value is None else f"{value:+.3f}"


def made_from_lines(made_from: dict[str, str]) -> list[str]:
    return ["Made from:", ""] + [f"- {name} sha256 {value}" for name, value in made_from.items()]


def write_results(path: Path, bench: Bench, made_from: dict[str, str], command: str) -> None:
    """One short results table of a corner, with the digests it was made from."""
    rows = chain_rows(bench)
    ranked = sorted(range(len(bench.points)),
                    key=lambda index: (-abs(bench.points[index].error), index))
    title = f"{TITLE}{bench.corner}"
    lines = [f".. Written by `{command}`; do not edit.", "", title, "=" * len(title), "",
             f"Bound: the end arrival of every path in OpenSTA, with the library named "
             f"below and no wire, lies within {BOUND_PCT:g}% of the same chain run in "
             f"ngspice from the kit's transistor netlists with the same input edge, the "
             f"input waveform of the library's tables. An error is 100 (OpenSTA - ngspice) / ngspice, and a path beyond "
             f"{BOUND_PCT:g}% misses. An extra copy of a stage enters a path through its pin "
             f"capacitance alone, which the fit set of the pin values holds for "
             f"receivers that drive {bench.least * 1e3:g} fF or more, so a path whose "
             f"extra copies drive less is out of range, reported and gating nothing. The "
             f"worst error at a stage output before the end "
             f"(stage%) and the error of the end slew (out_slew%) are reported and not "
             f"bounded.", "",
             f"Paths: {len(bench.points)} (chain, input slew, final load and input edge) "
             f"of {len(bench.chains)} chains, from {shown(bench.library)}.", "",
             f"Runs: {bench.runs} ngspice runs and one OpenSTA run. The start of the "
             f"command that wrote this file made {bench.made} of the ngspice runs and read "
             f"{bench.read} from the records of earlier starts and commands, in "
             f"{bench.cpu:.0f} s of child CPU time and {bench.wall:.0f} s wall.", ""]
    lines += made_from_lines(made_from)
    lines += [""] + _title(1, "Worst end error of each chain and input edge")
    lines += ["Each row holds the worst end error over the chain's slews and loads in "
              "range, or out of range, where it lies and the two arrivals there.", ""]
    lines += _simple_table(HEADER, [(
        row.chain, row.edge, str(row.count), "in" if row.in_range else "out",
        f"{row.worst.error:+.3f}",
        f"{row.worst.slew:g}", f"{row.worst.load:g}", f"{row.worst.spice[-1] * 1e3:.2f}",
        f"{row.worst.sta[-1] * 1e3:.2f}", _signed(row.stage), f"{row.slew:+.3f}")
        for row in rows])
    lines += [""] + _title(2, "Worst paths")
    inside = [point for point in bench.points if point.in_range]
    top = worst(inside)
    lines += [f"The worst end error in range is {top.error:+.3f}% ({top.chain}, input "
              f"{top.edge}, {top.slew:g} ns, {top.load:g} pF), and {len(bench.misses)} of "
              f"{len(inside)} paths in range miss the bound"
              + (f"; {len(bench.outside)} paths lie out of range, the worst at "
                 f"{worst(bench.outside).error:+.3f}%" if bench.outside else "")
              + ". The ten worst paths are listed in the following table.", ""]
    lines += _simple_table(HEADER_WORST, [(
        p.chain, p.edge, "in" if p.in_range else "out", f"{p.slew:g}", f"{p.load:g}",
        f"{p.spice[-1] * 1e3:.2f}",
        f"{p.sta[-1] * 1e3:.2f}", f"{p.error:+.3f}")
        for p in (bench.points[index] for index in ranked[:10])])
    jobs.write_lines(path, lines)


def write_figures(path: Path, bench: Bench) -> None:
    """Every path of a corner, one line each."""
    rows = [",".join(FIGURES)]
    for p in bench.points:
        rows.append(",".join([
            p.chain, p.edge, f"{p.slew:g}", f"{p.load:g}", f"{p.spice[-1]:.6g}",
            f"{p.sta[-1]:.6g}", f"{p.error:.4f}", _signed(p.stage_error),
            f"{p.spice_slew:.6g}", f"{p.sta_slew:.6g}", f"{p.slew_error:.4f}",
            " ".join(f"{value:.6g}" for value in p.spice),
            " ".join(f"{value:.6g}" for value in p.sta)]))
    jobs.write_lines(path, rows)


@dataclass
class ReadResults:
    corner: str
    made_from: dict[str, str]
    errors: dict[tuple[str, str], float]            # worst end error in range, %
    stages: dict[tuple[str, str], float | None] = field(default_factory=dict)
    outside: dict[tuple[str, str], float] = field(default_factory=dict)  # out of range, %


def read_results(path: Path) -> ReadResults:
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: path results missing")
    lines = path.read_text().splitlines()
    title = next((line for line in lines if line.startswith(TITLE)), None)
    if title is None or not title[len(TITLE):].strip():
        raise PathError(f"{path}: no title naming the corner")
    made_from = dict(re.findall(r"^- (\w+) sha256 ([0-9a-f]{64})$", "\n".join(lines), re.M))
    if set(made_from) != {"library", "cases", "deck", "tcl"}:
        raise PathError(f"{path}: digests of {sorted(made_from)}, not of the library, "
                        f"cases, deck and tcl")
    start = next((index for index in range(len(lines) - 2)
                  if lines[index].startswith("==") and tuple(lines[index + 1].split()) == HEADER
                  and lines[index + 2] == lines[index]), None)
    if start is None:
        raise PathError(f"{path}: table with columns {' '.join(HEADER)} missing")
    errors, stages, outside = {}, {}, {}
    index = start + 3
    while index < len(lines) and not lines[index].startswith("="):
        cells = lines[index].split()
        if len(cells) != len(HEADER):
            raise PathError(f"{path}:{index + 1}: cannot read '{lines[index][:60]}'")
        key = (cells[0], cells[1])
        marked = cells[HEADER.index("range")]
        if marked not in ("in", "out"):
            raise PathError(f"{path}:{index + 1}: range {marked!r} is neither in nor out")
        table = errors if marked == "in" else outside
        if key in table:
            raise PathError(f"{path}: {' '.join(key)} is listed twice {marked} range")
        try:
            table[key] = drivers._figure(cells[HEADER.index("end%")])
            if marked == "in":
                stage = cells[HEADER.index("stage%")]
                stages[key] = None if stage == "-" else drivers._figure(stage)
        except ValueError as error:
            raise PathError(f"{path}:{index + 1}: a figure cannot be read ({error})") from None
        index += 1
    if index >= len(lines):
        raise PathError(f"{path}: table with columns {' '.join(HEADER)} is not closed")
    if not errors:
        raise PathError(f"{path}: the table holds no rows in range")
    return ReadResults(title[len(TITLE):].strip(), made_from, errors, stages, outside)


def results_path(corner: str, root: Path = RESULTS) -> Path:
    return Path(root) / f"paths_{corner}.rst"


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

def library_path(corner: str, library_dir: Path = LIBRARIES) -> Path:
    return Path(library_dir) / f"{characterise.library_name(corner)}.lib"


def command_line(corner: str, write: bool, cases: Path = CASES,
                 library_dir: Path = LIBRARIES, command: str = "tresk paths",
                 committed: Path = CASES) -> str:
    """The bench command that writes a corner's results; committed is its own
    cases file, which goes unnamed."""
    words = [command, f"--corner {corner}"]
    if Path(cases).resolve() != Path(committed).resolve():
        words.append(f"--cases {shown(cases)}")
    if Path(library_dir).resolve() != LIBRARIES.resolve():
        words.append(f"--lib {shown(library_dir)}")
    if write:
        words.append("--write")
    return " ".join(words)


def miss_lines(bench: Bench) -> list[str]:
    return [f"{bench.corner} {p.chain} input {p.edge} at {p.slew:g} ns, {p.load:g} pF: "
            f"{p.error:+.3f}% (ngspice {p.spice[-1] * 1e3:.2f} ps, OpenSTA "
            f"{p.sta[-1] * 1e3:.2f} ps)" for p in bench.misses]


@dataclass
class CornerJob:
    bench: Bench
    rows: list[ChainRow]
    results: Path               # under out
    figures: Path               # every path, under out
    written: Path | None        # doc/results copy
    misses: list[str]


def corner_job(kit: kitmod.Kit, corner: str, out: Path, write: bool, workers: int | None,
               cases: Path = CASES, runs: Path = RUNS,
               library_dir: Path = LIBRARIES) -> CornerJob:
    """Bench one corner with its library of library_dir; results go under out
    and, with write, into the project. Other cases or libraries are a
    development run, never written."""
    if write and not (Path(cases).resolve() == CASES.resolve()
                      and Path(library_dir).resolve() == LIBRARIES.resolve()):
        raise PathError("only the committed cases on the committed libraries are written")
    cells = characterise.load_cells(kit)
    found = load_cases(cells, cases)
    library = library_path(corner, library_dir)
    command = command_line(corner, write, cases, library_dir)
    bench = bench_corner(kit, corner, found.chains, runs, workers, library, found.stage_ns,
                         found.least)
    made_from = digests(library, cases)
    results = results_path(corner, out)
    write_results(results, bench, made_from, command)
    figures = Path(out) / f"paths_{corner}.csv"
    write_figures(figures, bench)
    written = None
    if write:
        written = results_path(corner)
        write_results(written, bench, made_from, command)
    return CornerJob(bench, chain_rows(bench), results, figures, written, miss_lines(bench))


def run_corners(kit: kitmod.Kit, corner_name: str, out: Path, write: bool,
                workers: int | None, cases: Path = CASES, runs: Path = RUNS,
                library_dir: Path = LIBRARIES,
                done: Callable[[CornerJob], None] | None = None) -> jobs.CornersRun:
    """Every corner that corner_name names (one, or all), in table order; done
    is called with each corner's job as it finishes."""
    return jobs.each_corner(characterise.corner_names(corner_name, kit), lambda name: corner_job(
        kit, name, out, write, workers, cases, runs, library_dir), done)


@dataclass
class Sample:
    bench: Bench
    rows: list[ChainRow]
    results: Path
    figures: Path
    problems: list[str]

    @property
    def passed(self) -> bool:
        return not self.problems

    @property
    def lines(self) -> list[str]:
        found = [f"{row.chain} input {row.edge}: worst end error {row.worst.error:+.3f}% at "
                 f"{row.worst.slew:g} ns, {row.worst.load:g} pF (ngspice "
                 f"{row.worst.spice[-1] * 1e3:.2f} ps, OpenSTA {row.worst.sta[-1] * 1e3:.2f} ps)"
                 + ("" if row.in_range else ", out of range, gates nothing")
                 for row in self.rows]
        found += [f"misses the bound: {problem}" for problem in self.problems]
        found.append(f"paths sample at {self.bench.corner}: {len(self.bench.points)} paths, "
                     f"{self.bench.runs} ngspice runs ({self.bench.made} made), "
                     f"{'passed' if self.passed else 'FAILED'}")
        return found


def sample_job(kit: kitmod.Kit, out: Path, workers: int | None, command: str,
               runs: Path = RUNS, library: Path | None = None) -> Sample:
    """The sample chains at the sample corner against the committed library
    unless another is given; writes their results and figures into out."""
    cells = characterise.load_cells(kit)
    cases = load_cases(cells)
    library = Path(library) if library else library_path(SAMPLE_CORNER)
    chains = [cases.chain(name) for name in cases.sample]
    bench = bench_corner(kit, SAMPLE_CORNER, chains, runs, workers, library, cases.stage_ns,
                         cases.least,
                         "sample")
    results = Path(out) / f"paths_sample_{SAMPLE_CORNER}.rst"
    write_results(results, bench, digests(library), command)
    figures = Path(out) / f"paths_sample_{SAMPLE_CORNER}.csv"
    write_figures(figures, bench)
    return Sample(bench, chain_rows(bench), results, figures, miss_lines(bench))


# ------------------------------------------------------------------------------
# Committed results
# ------------------------------------------------------------------------------

def listed_paths(rows: list, corner: str) -> dict[tuple[str, str], str]:
    """Chains and edges of a corner that the pending list names as out of range
    past the bound."""
    prefix = f"tresk:path:{corner}/"
    return {tuple(row.key[len(prefix):].split("/")): row.reason for row in rows
            if row.key.startswith(prefix)}


def committed_problems(found: ReadResults, chains: list[Chain], least: float,
                       listed: dict[tuple[str, str], str]) -> list[str]:
    """A chain and edge without its rows in and out of range, or with rows but
    no chain; an end error in range past the bound; and one out of range past
    it that the pending list does not name with its figure, or one named
    there that lies within it."""
    inside = {(chain.name, edge) for chain in chains for edge in EDGES
              if any(chain.in_range(load, least) for load in chain.loads)}
    outside = {(chain.name, edge) for chain in chains for edge in EDGES
               if not all(chain.in_range(load, least) for load in chain.loads)}
    known = {(chain.name, edge) for chain in chains for edge in EDGES}
    problems = []
    for marked, expected, table in (("in", inside, found.errors),
                                    ("out of", outside, found.outside)):
        problems += [f"{' '.join(key)} has no results {marked} range"
                     for key in sorted(expected - set(table))]
        problems += [f"{' '.join(key)} is no chain of the cases"
                     for key in sorted(set(table) - known)]
        problems += [f"{' '.join(key)} is marked {marked} range against the cases"
                     for key in sorted((set(table) & known) - expected)]
    problems += [f"{' '.join(key)} misses the bound ({found.errors[key]:+.3f}%)"
                 for key in sorted(set(found.errors) & inside)
                 if misses_bound(found.errors[key])]
    for key in sorted(set(found.outside) & outside):
        error, reason = found.outside[key], listed.get(key)
        if misses_bound(error) and reason is None:
            problems.append(f"{' '.join(key)} lies out of range past the bound "
                            f"({error:+.3f}%) and is not listed")
        elif misses_bound(error) and f"{error:+.3f}%" not in reason:
            problems.append(f"{' '.join(key)} is listed without its figure {error:+.3f}%")
        elif not misses_bound(error) and reason is not None:
            problems.append(f"{' '.join(key)} is listed but lies within the bound "
                            f"({error:+.3f}%)")
    problems += [f"{' '.join(key)} is listed but has no results out of range"
                 for key in sorted(set(listed) - set(found.outside))]
    return problems


def digest_problems(found: ReadResults, library: Path, cases: Path = CASES) -> list[str]:
    """Files whose digest differs from the one the results were made from."""
    want = digests(library, cases)
    return [f"{found.corner}: the results were made from another {name}"
            for name in want if found.made_from.get(name) != want[name]]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def print_corner(job: CornerJob) -> None:
    bench = job.bench
    print(f"corner {bench.corner}: {len(bench.points)} paths of {len(bench.chains)} chains, "
          f"{bench.runs} ngspice runs ({bench.made} made, {bench.read} read), "
          f"{bench.cpu:.0f} s of child CPU time, {bench.wall:.0f} s; library {bench.library}")
    for label, rows in (("in range", [row for row in job.rows if row.in_range]),
                        ("out of range", [row for row in job.rows if not row.in_range])):
        if rows:
            row = worst(rows, key=lambda entry: abs(entry.worst.error))
            print(f"worst end error {label} {row.worst.error:+.3f}% ({row.chain} input "
                  f"{row.edge} at {row.worst.slew:g} ns, {row.worst.load:g} pF)")
    for miss in job.misses:
        print(f"misses the bound: {miss}")
    for path in (job.results, job.figures, job.written):
        if path is not None:
            print(f"wrote {path}")


def _run_corners(args) -> int:
    found = run_corners(kitmod.load_kit(), args.corner, args.out, args.write, args.jobs,
                        args.cases, args.runs, args.lib, done=print_corner)
    if len(found.jobs) > 1:
        print(f"all corners: {found.made} ngspice runs made, {found.read} read, "
              f"{found.cpu:.0f} s of child CPU time, {found.wall:.0f} s")
    if not found.passed:
        print(f"{len(found.misses)} paths miss the bound of {BOUND_PCT:g}%")
        return 1
    return 0


def _run_sample(args) -> int:
    sample = sample_job(kitmod.load_kit(), jobs.writable(args.out), args.jobs,
                        "tresk paths --sample", args.runs)
    for line in sample.lines:
        print(line)
    print(f"wrote {sample.results} and {sample.figures}")
    return 0 if sample.passed else 1


def bench_arguments(parser, out: str, cases: Path, written: str) -> None:
    """Arguments of the benches that time the cells in OpenSTA and ngspice."""
    parser.add_argument("--corner", default="all")
    parser.add_argument("--out", type=Path, default=Path(out))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--write", action="store_true", help=f"also write {written}")
    parser.add_argument("--cases", type=Path, default=cases)
    parser.add_argument("--lib", type=Path, default=LIBRARIES,
                        help="folder of the libraries to time with")
    parser.add_argument("--runs", type=Path, default=RUNS)


def _arguments(parser) -> None:
    bench_arguments(parser, "build/paths", CASES, "doc/results/paths_CORNER.rst")
    parser.add_argument("--sample", action="store_true",
                        help=f"the CI sample at {SAMPLE_CORNER}")


def _paths(args) -> int:
    with jobs.progress("paths"):
        return _run_sample(args) if args.sample else _run_corners(args)


PATHS = jobs.Command("time zero-wire chains in OpenSTA and ngspice", _arguments, _paths)
