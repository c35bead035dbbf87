# ==============================================================================
# peers.py  Magic extraction of the wire cases
# ==============================================================================

from __future__ import annotations

import contextlib
import math
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import jobs
from .extract import Tree
from .kit import Kit

# Each Magic run takes well under a second here, so the limit only stops a hung
# run, which then counts as a failure.
TIMEOUT = 600.0
DONE = "tresk: script done"
NETLIST = "wire.spice"


class PeerError(RuntimeError):
    """A failed peer run: the reason, and the file or log where it shows."""

    def __init__(self, reason: str, where: Path | str = ""):
        super().__init__(f"{where}: {reason}" if where else reason)
        self.reason = reason
        self.where = str(where)


# ------------------------------------------------------------------------------
# Magic runs
# ------------------------------------------------------------------------------

def magic_style(kit: Kit) -> str:
    settings = kit.settings.get("wires", {})
    return f"{settings.get('magic_style', 'ngspice')}({settings.get('magic_variant', '')})"


def _last_line(log: Path) -> str:
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if line.strip() and line.strip() != DONE]
    return lines[-1] if lines else "(empty log)"


def _status_text(status: int) -> str:
    if status < 0:
        try:
            return f"killed by {signal.Signals(-status).name} (signal {-status})"
        except ValueError:
            return f"killed by signal {-status}"
    if status > 128:
        try:
            return f"exit status {status} ({signal.Signals(status - 128).name})"
        except ValueError:
            pass
    return f"exit status {status}"


def run_magic(kit: Kit, script: str, folder: Path, timeout: float = TIMEOUT) -> Path:
    """Run one Tcl script in a fresh folder, fail unless Magic reached its end, and
    return the log."""
    executable = shutil.which("magic")
    if executable is None:
        raise PeerError("magic is not on PATH")
    rc_file = kit.path("magic_rc")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "script.tcl").write_text(f"{script}\nputs stdout \"{DONE}\"\nquit -noprompt\n")
    log = folder / "magic.log"

    # Magic's resistance extraction crashes, so core dumps are switched off to keep
    # them out of the run folders. The command runs in its own session because the
    # magic launcher is a shell script and a time-out must stop what it started.
    command = ["sh", "-c", 'ulimit -c 0; exec "$@"', "magic", executable, "-dnull",
               "-noconsole", "-rcfile", str(rc_file), "script.tcl"]
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise PeerError(f"magic timed out after {timeout:g} s; "
                            f"last log line: {_last_line(log)}", log) from None
    if status != 0:
        raise PeerError(f"magic {_status_text(status)}; last log line: {_last_line(log)}", log)

    # Magic reports a Tcl error in its script and still exits with 0
    text = log.read_text(errors="replace")
    if DONE not in text.splitlines():
        raise PeerError(f"magic stopped before the end of its script; "
                        f"last log line: {_last_line(log)}", log)
    return log


def _read_script(gds: Path, cell: str, style: str) -> str:
    # extresist works on the cell under the box and does nothing without one
    return "\n".join([f"gds read {{{Path(gds).resolve()}}}", f"load {cell}", "select top cell",
                      f"extract style {style}"])


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ExtNet:
    """The one net of a .ext file, its capacitance to substrate in fF."""
    path: Path
    name: str
    cap: float
    ports: tuple[str, ...]
    style: str


def _ext_number(text: str, where: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PeerError(f"{what} {text!r} is not a number", where) from None
    if not math.isfinite(value) or value < 0:
        raise PeerError(f"{what} {text!r} is not a finite number of 0 or more", where)
    return value


def read_ext(path: Path) -> ExtNet:
    path = Path(path)
    if not path.is_file():
        raise PeerError("Magic wrote no .ext file", path)
    cscale, style, nodes, ports, groups = None, "", [], [], {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "scale":
            if len(words) != 4:
                raise PeerError("scale line is not 'scale rscale cscale lscale'", where)
            cscale = _ext_number(words[2], where, "cscale")
            if cscale == 0:
                raise PeerError("cscale is 0", where)
        elif words[0] == "style" and len(words) == 2:
            style = words[1]
        elif words[0] == "node":
            if len(words) < 7:
                raise PeerError(f"node line has {len(words)} fields, not 7 or more", where)
            nodes.append((words[1].strip('"'), _ext_number(words[3], where, "node C"), where))
        elif words[0] == "port" and len(words) >= 2:
            ports.append(words[1].strip('"'))
        elif words[0] == "equiv" and len(words) == 3:
            first, second = (word.strip('"') for word in words[1:])
            merged = groups.get(first, {first}) | groups.get(second, {second})
            for name in merged:
                groups[name] = merged
    if cscale is None:
        raise PeerError("no scale line, so the capacitance unit is unknown", path)
    if not nodes:
        raise PeerError("no node line, so Magic found no net", path)
    if len(nodes) > 1:
        raise PeerError(f"{len(nodes)} nets ({', '.join(node[0] for node in nodes)}), "
                        f"expected one", path)
    name, cap, where = nodes[0]
    members = groups.get(name, {name})
    apart = [port for port in ports if port not in members]
    if apart:
        raise PeerError(f"ports {', '.join(apart)} are not on net {name}", where)

    # C is in aF times cscale
    return ExtNet(path, name, cap * cscale / 1000.0, tuple(ports), style)


def magic_cap(kit: Kit, gds: Path, cell: str, folder: Path, timeout: float = TIMEOUT) -> ExtNet:
    style = magic_style(kit)
    run_magic(kit, "\n".join([_read_script(gds, cell, style), "extract all"]), folder, timeout)
    net = read_ext(Path(folder) / f"{cell}.ext")
    if net.style != style:
        raise PeerError(f"extraction style {net.style or 'missing'}, not {style}", net.path)
    return net


# ------------------------------------------------------------------------------
# Resistance
# ------------------------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def _spice_number(text: str, where: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*",
                         text.lower())
    if match is None:
        raise PeerError(f"{text!r} is not a SPICE number", where)
    return float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)


def read_resistance(path: Path, driver: str, sinks: list[str]) -> dict[str, float]:
    """Resistance (ohm) from the driver to each sink through the R elements of a
    netlist, found by nodal analysis so that meshes are read right too."""
    path = Path(path)
    if not path.is_file():
        raise PeerError("Magic wrote no netlist", path)
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    elements = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "rR":
            continue
        if len(words) < 4:
            raise PeerError("resistor line has fewer than 4 fields", f"{path}:{number}")
        value = _spice_number(words[3], f"{path}:{number}")
        if value <= 0:
            raise PeerError(f"resistor of {value:g} ohm", f"{path}:{number}")
        elements.append((words[1], words[2], value))
    if not elements:
        raise PeerError("no resistors", path)

    # Conductance matrix, grounded at the driver
    names = sorted({node for first, second, _ in elements for node in (first, second)})
    index = {name: position for position, name in enumerate(names)}
    for name in [driver, *sinks]:
        if name not in index:
            raise PeerError(f"no resistor reaches {name}", path)
    matrix = np.zeros((len(names), len(names)))
    for first, second, value in elements:
        a, b = index[first], index[second]
        matrix[a, a] += 1 / value
        matrix[b, b] += 1 / value
        matrix[a, b] -= 1 / value
        matrix[b, a] -= 1 / value
    keep = [position for position in range(len(names)) if position != index[driver]]
    reduced = matrix[np.ix_(keep, keep)]
    if np.linalg.matrix_rank(reduced) < len(keep):
        raise PeerError(f"some resistors are not connected to {driver}", path)
    found = {}
    for sink in sinks:
        current = np.zeros(len(keep))
        current[keep.index(index[sink])] = 1.0
        found[sink] = float(np.linalg.solve(reduced, current)[keep.index(index[sink])])
    return found


def magic_resistance(kit: Kit, gds: Path, cell: str, folder: Path, sinks: list[str],
                     timeout: float = TIMEOUT) -> dict[str, float]:
    """Driver-to-sink resistance of Magic's full resistance extraction."""
    script = "\n".join([
        _read_script(gds, cell, magic_style(kit)),
        "extract all",
        "ext2sim labels on",
        "ext2sim",
        "extresist tolerance 10",
        "extresist all",
        "ext2spice cthresh 0",
        "ext2spice rthresh 0",
        "ext2spice extresist on",
        f"ext2spice -o {NETLIST}",
    ])
    run_magic(kit, script, folder, timeout)
    return read_resistance(Path(folder) / NETLIST, "drv", sinks)


# ------------------------------------------------------------------------------
# Case runs
# ------------------------------------------------------------------------------

@dataclass
class PeerCase:
    """Magic's figures of one case, or why each run failed."""
    name: str
    net: ExtNet | None = None
    cap_failure: PeerError | None = None
    resistance: dict[str, float] | None = None
    r_failure: PeerError | None = None


def run_case(kit: Kit, gds: Path, cell: str, sinks: list[str], out: Path,
             timeout: float = TIMEOUT) -> PeerCase:
    """Both Magic runs of one case, each in its own folder under out/cell."""
    found = PeerCase(cell)
    try:
        found.net = magic_cap(kit, gds, cell, Path(out) / cell / "capacitance", timeout)
    except PeerError as error:
        found.cap_failure = error
    try:
        found.resistance = magic_resistance(kit, gds, cell, Path(out) / cell / "resistance",
                                            sinks, timeout)
    except PeerError as error:
        found.r_failure = error
    return found


def run_cases(kit: Kit, cases: list[tuple[str, list[str]]], gds_folder: Path, out: Path,
              workers: int | None = None, timeout: float = TIMEOUT) -> list[PeerCase]:
    """Every case, given by name and sink labels, with one Magic process a run folder."""
    if shutil.which("magic") is None:
        raise PeerError("magic is not on PATH")
    kit.path("magic_rc")
    gds_folder = Path(gds_folder)
    for name, _ in cases:
        if not (gds_folder / f"{name}.gds").is_file():
            raise PeerError("case layout missing", gds_folder / f"{name}.gds")
    tasks = [lambda name=name, sinks=sinks: run_case(kit, gds_folder / f"{name}.gds", name,
                                                     sinks, out, timeout)
             for name, sinks in cases]
    results = jobs.run_all(tasks, workers)
    for result in results:
        if isinstance(result, Exception):
            raise result
    return results


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def error_pct(ours: float, theirs: float) -> float:
    return 100 * abs(ours / theirs - 1)


@dataclass
class Comparison:
    """Our extraction against Magic's on one case. Errors are in %, and R runs
    from the driver to every sink, its error being the worst sink's."""
    name: str
    our_cap: float
    our_resistance: dict[str, float]
    magic_cap: float | None = None
    cap_error: float | None = None
    magic_resistance: dict[str, float] | None = None
    r_error: float | None = None
    cap_failure: PeerError | None = None
    r_failure: PeerError | None = None


def compare(tree: Tree, peer: PeerCase) -> Comparison:
    ours = {sink: tree.path_resistance(node) for sink, node in tree.sinks.items()}
    row = Comparison(peer.name, tree.total_cap, ours, cap_failure=peer.cap_failure,
                     r_failure=peer.r_failure)
    if peer.net is not None:
        row.magic_cap = peer.net.cap
        row.cap_error = error_pct(tree.total_cap, peer.net.cap)
    if peer.resistance is not None:
        missing = sorted(set(ours) - set(peer.resistance))
        if missing:
            row.r_failure = PeerError(f"Magic gave no resistance to {', '.join(missing)}",
                                      peer.name)
        else:
            row.magic_resistance = peer.resistance
            row.r_error = max(error_pct(ours[sink], peer.resistance[sink]) for sink in ours)
    return row


def worst(rows: list[Comparison], quantity: str) -> tuple[float, str] | None:
    """Largest error of 'cap' or 'r' over the cases where Magic ran, and its case."""
    values = [(getattr(row, f"{quantity}_error"), row.name) for row in rows]
    values = [(value, name) for value, name in values if value is not None]
    return max(values) if values else None
