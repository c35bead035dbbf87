# ==============================================================================
# peers.py  Magic and klayout-pex extraction of the wire cases
# ==============================================================================

from __future__ import annotations

import contextlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import extract, jobs, layout
from . import kit as kitmod
from .extract import Tree
from .kit import ROOT, Kit, ValueSet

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


def _run_logged(name: str, command: list[str], folder: Path, log: Path, timeout: float,
                environment: dict[str, str] | None = None) -> None:
    """Run a peer in its own session with its output in log; a hang past the
    limit kills the whole session and fails, as does a non-zero exit."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise PeerError(f"{name} timed out after {timeout:g} s; "
                            f"last log line: {_last_line(log)}", log) from None
    if status != 0:
        raise PeerError(f"{name} {_status_text(status)}; last log line: {_last_line(log)}", log)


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
    _run_logged("magic", command, folder, log, timeout)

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
    netlist."""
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
    return path_resistance(elements, driver, sinks, path)


def path_resistance(elements: list[tuple[str, str, float]], driver: str, sinks: list[str],
                    where: Path | str) -> dict[str, float]:
    """Resistance (ohm) from the driver to each sink of a resistor network given as
    (node, node, ohm), found by nodal analysis so that meshes are read right too."""
    if not elements:
        raise PeerError("no resistors", where)

    # Conductance matrix, grounded at the driver
    names = sorted({node for first, second, _ in elements for node in (first, second)})
    index = {name: position for position, name in enumerate(names)}
    for name in [driver, *sinks]:
        if name not in index:
            raise PeerError(f"no resistor reaches {name}", where)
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
        raise PeerError(f"some resistors are not connected to {driver}", where)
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
# klayout-pex runs
# ------------------------------------------------------------------------------

# make setup builds klayout-pex's own environment, because it needs a newer
# Python than the project's.
KPEX = ROOT / ".venv-kpex" / "bin" / "kpex"
KPEX_PDK = "ihp-sg13g2"
SUBSTRATE = "sub!"


@dataclass(frozen=True)
class KpexNet:
    """The one net of a klayout-pex netlist: total C in fF and the resistance (ohm)
    from the driver to each sink."""
    path: Path
    cap: float
    resistance: dict[str, float]


@dataclass
class KpexCase:
    """klayout-pex's figures of one case, or why its run failed."""
    name: str
    net: KpexNet | None = None
    failure: PeerError | None = None


def kpex_executable(executable: Path = KPEX) -> Path:
    executable = Path(executable)
    if not (executable.is_file() and os.access(executable, os.X_OK)):
        raise PeerError("klayout-pex is not installed (make setup builds its environment)",
                        executable)
    return executable


def _kpex_env() -> dict[str, str]:
    # Without a terminal, rich wraps klayout-pex's log at 80 columns, which cuts
    # the message of a failure over several lines.
    return {**os.environ, "COLUMNS": "200"}


def kpex_version(executable: Path = KPEX) -> str:
    executable = kpex_executable(executable)
    try:
        done = subprocess.run([str(executable), "--version"], capture_output=True, text=True,
                              env=_kpex_env(), timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PeerError(f"kpex --version timed out after {TIMEOUT:g} s", executable) from None
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 2 or words[0] != "kpex":
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["(no output)"]
        raise PeerError(f"kpex --version {_status_text(done.returncode)}; {last[0]}", executable)
    return words[1]


def run_kpex(gds: Path, cell: str, folder: Path, executable: Path = KPEX,
             timeout: float = TIMEOUT) -> Path:
    """Run the 2.5D engine on one cell in a fresh folder and return the netlist."""
    executable = kpex_executable(executable)
    if shutil.which("klayout") is None:
        raise PeerError("klayout is not on PATH, and klayout-pex runs its LVS")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder.resolve() / NETLIST
    log = folder / "kpex.log"

    # One thread a run, as for ngspice. The LVS cache is off because every run
    # starts in an empty folder.
    command = [str(executable), "extract", "--pdk", KPEX_PDK, "--gds", str(Path(gds).resolve()),
               "--cell", cell, "--2.5D", "--mode", "RC", "--threads", "1",
               "--cache-lvs", "false", "--out-dir", "out", "--out-netlist", str(netlist)]
    _run_logged("kpex", command, folder, log, timeout, _kpex_env())
    return netlist


def _kpex_number(text: str, where: str, what: str) -> float:
    # Stricter than _spice_number: klayout-pex writes a bare number with at most a
    # scale letter, so anything after it is a garbled value, not a unit.
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?",
                         text.lower())
    if match is None:
        raise PeerError(f"{what} {text!r} is not a SPICE number", where)
    return float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)


def read_kpex(path: Path, cell: str, driver: str, sinks: list[str]) -> KpexNet:
    """Total C and driver-to-sink R of the one net of a klayout-pex netlist."""
    path = Path(path)
    if not path.is_file():
        raise PeerError("klayout-pex wrote no netlist", path)
    lines = path.read_text(errors="replace").splitlines()

    # Continuation lines join the line before
    joined: list[tuple[int, str]] = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:]}")
        else:
            joined.append((number, line))

    ports, inside, ended = None, False, False
    cap, caps, resistors = 0.0, 0, []
    for number, line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) >= 2 and words[1] == cell:
                ports, inside = words[2:], True
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] == "c":
            if len(words) != 4:
                raise PeerError(f"capacitor line has {len(words)} fields, not 4", where)
            if SUBSTRATE not in words[1:3]:
                raise PeerError(f"capacitor between {words[1]} and {words[2]}, not to "
                                f"{SUBSTRATE}, on a case of one net", where)
            value = _kpex_number(words[3], where, "capacitance") * 1e15
            if value < 0:
                raise PeerError(f"capacitance of {value:g} fF", where)
            cap += value
            caps += 1
        elif keyword[0] == "r":
            if len(words) != 4:
                raise PeerError(f"resistor line has {len(words)} fields, not 4", where)
            value = _kpex_number(words[3], where, "resistance")
            if value <= 0:
                raise PeerError(f"resistor of {value:g} ohm", where)
            resistors.append((words[1], words[2], value))
        else:
            raise PeerError(f"element {words[0]} is not a resistor or capacitor", where)

    if ports is None:
        raise PeerError(f"no .SUBCKT {cell}", path)
    if not ended:
        raise PeerError(f".SUBCKT {cell} has no .ENDS", path)
    absent = [name for name in [driver, *sinks] if name not in ports]
    if absent:
        raise PeerError(f"ports {', '.join(absent)} missing from .SUBCKT {cell}", path)
    if caps == 0:
        raise PeerError("no capacitors", path)
    return KpexNet(path, cap, path_resistance(resistors, driver, sinks, path))


def kpex_case(gds: Path, cell: str, sinks: list[str], out: Path, executable: Path = KPEX,
              timeout: float = TIMEOUT) -> KpexCase:
    """klayout-pex on one case in its own folder under out/cell."""
    found = KpexCase(cell)
    try:
        netlist = run_kpex(gds, cell, Path(out) / cell / "kpex", executable, timeout)
        found.net = read_kpex(netlist, cell, "drv", sinks)
    except PeerError as error:
        found.failure = error
    return found


# ------------------------------------------------------------------------------
# klayout-pex values
# ------------------------------------------------------------------------------

def kpex_tech_file(executable: Path = KPEX) -> Path:
    """The technology file that klayout-pex reads for the kit."""
    python = kpex_executable(executable).parent / "python"
    code = ("from klayout_pex.pdk_config import PDK; "
            f"print(PDK.from_string({KPEX_PDK!r}).config.tech_pb_json_path)")
    try:
        done = subprocess.run([str(python), "-c", code], capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PeerError(f"klayout-pex's Python timed out after {TIMEOUT:g} s", python) from None
    if done.returncode != 0:
        last = done.stderr.strip().splitlines()[-1:] or ["(no output)"]
        raise PeerError(f"no technology file for {KPEX_PDK}: {last[0]}", python)
    path = Path(done.stdout.strip())
    if not path.is_file():
        raise PeerError("klayout-pex's technology file is missing", path)
    return path


def _tech_value(entry: dict, key: str, where: str) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise PeerError(f"{entry.get('layer_name') or entry.get('via_name')} has {key} "
                        f"{value!r}, not a number above 0", where)
    return float(value)


def kpex_values(path: Path) -> ValueSet:
    """Sheet R, area and edge C a layer and R a cut of a klayout-pex technology
    file, which keeps them in mohm/sq, aF/um2, aF/um and mohm a cut."""
    path = Path(path)
    if not path.is_file():
        raise PeerError("klayout-pex's technology file is missing", path)
    found: dict[str, dict[str, float]] = {}
    try:
        parasitics = json.loads(path.read_text())["process_parasitics"]
        for entry in parasitics["resistance"]["layers"]:
            found.setdefault(entry["layer_name"], {})["sheet"] = \
                _tech_value(entry, "resistance", str(path)) / 1000
        for entry in parasitics["capacitance"]["substrates"]:
            values = found.setdefault(entry["layer_name"], {})
            values["area"] = _tech_value(entry, "area_capacitance", str(path)) / 1000
            if "perimeter_capacitance" in entry:
                values["edge"] = _tech_value(entry, "perimeter_capacitance", str(path)) / 1000
        cuts = {entry["via_name"]: _tech_value(entry, "resistance", str(path)) / 1000
                for entry in parasitics["resistance"]["vias"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PeerError(f"parasitics not readable ({type(error).__name__}: {error})", path) \
            from None
    return ValueSet("klayout-pex", str(path), found, cuts)


def value_differences(theirs: ValueSet, ours: ValueSet) -> list[str]:
    """Every layer and cut value of ours that theirs lacks or gives otherwise."""
    found = []
    for layer, values in ours.found.items():
        for quantity, value in values.items():
            other = theirs.found.get(layer, {}).get(quantity)
            if other is None:
                found.append(f"{layer} {quantity} missing")
            elif not math.isclose(other, value, rel_tol=1e-9):
                found.append(f"{layer} {quantity} {other:g} against {value:g}")
    for cut, value in ours.cuts.items():
        other = theirs.cuts.get(cut)
        if other is None:
            found.append(f"{cut} missing")
        elif not math.isclose(other, value, rel_tol=1e-9):
            found.append(f"{cut} {other:g} ohm against {value:g}")
    return found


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
    return run_peers(kit, cases, gds_folder, out, workers, None, timeout)[0]


def run_peers(kit: Kit, cases: list[tuple[str, list[str]]], gds_folder: Path, out: Path,
              workers: int | None = None, kpex: Path | None = KPEX,
              timeout: float = TIMEOUT) -> tuple[list[PeerCase], list[KpexCase] | None]:
    """Magic and, unless kpex is None, klayout-pex on every case, all runs sharing one
    pool with one process a run folder."""
    if shutil.which("magic") is None:
        raise PeerError("magic is not on PATH")
    kit.path("magic_rc")
    if kpex is not None:
        kpex_executable(kpex)
        if shutil.which("klayout") is None:
            raise PeerError("klayout is not on PATH, and klayout-pex runs its LVS")
    gds_folder = Path(gds_folder)
    for name, _ in cases:
        if not (gds_folder / f"{name}.gds").is_file():
            raise PeerError("case layout missing", gds_folder / f"{name}.gds")

    tasks = [lambda name=name, sinks=sinks: run_case(kit, gds_folder / f"{name}.gds", name,
                                                     sinks, out, timeout)
             for name, sinks in cases]
    if kpex is not None:
        tasks += [lambda name=name, sinks=sinks: kpex_case(gds_folder / f"{name}.gds", name,
                                                           sinks, out, kpex, timeout)
                  for name, sinks in cases]
    results = jobs.run_all(tasks, workers)
    for result in results:
        if isinstance(result, Exception):
            raise result
    return results[:len(cases)], (results[len(cases):] if kpex is not None else None)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def error_pct(ours: float, theirs: float) -> float:
    return 100 * abs(ours / theirs - 1)


@dataclass
class Comparison:
    """Our extraction against Magic's and klayout-pex's on one case. Errors are in %,
    and R runs from the driver to every sink, its error being the worst sink's."""
    name: str
    our_cap: float
    our_resistance: dict[str, float]
    magic_cap: float | None = None
    cap_error: float | None = None
    magic_resistance: dict[str, float] | None = None
    r_error: float | None = None
    cap_failure: PeerError | None = None
    r_failure: PeerError | None = None
    kpex_cap: float | None = None
    kpex_cap_error: float | None = None
    kpex_resistance: dict[str, float] | None = None
    kpex_r_error: float | None = None
    kpex_r_sink: str | None = None
    kpex_failure: PeerError | None = None


def compare(tree: Tree, peer: PeerCase, kpex: KpexCase | None = None) -> Comparison:
    ours = {sink: tree.path_resistance(node) for sink, node in tree.sinks.items()}
    row = Comparison(peer.name, tree.total_cap, ours, cap_failure=peer.cap_failure,
                     r_failure=peer.r_failure)
    if kpex is not None:
        _compare_kpex(row, kpex)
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


def _compare_kpex(row: Comparison, kpex: KpexCase) -> None:
    if kpex.failure is not None or kpex.net is None:
        row.kpex_failure = kpex.failure or PeerError("klayout-pex gave no netlist", kpex.name)
        return
    missing = sorted(set(row.our_resistance) - set(kpex.net.resistance))
    if missing:
        row.kpex_failure = PeerError(f"klayout-pex gave no resistance to {', '.join(missing)}",
                                     kpex.net.path)
        return
    row.kpex_cap = kpex.net.cap
    row.kpex_cap_error = error_pct(row.our_cap, kpex.net.cap)
    row.kpex_resistance = kpex.net.resistance
    row.kpex_r_error, row.kpex_r_sink = max(
        (error_pct(ours, kpex.net.resistance[sink]), sink)
        for sink, ours in row.our_resistance.items())


QUANTITIES = ("cap", "r", "kpex_cap", "kpex_r")


def worst(rows: list[Comparison], quantity: str) -> tuple[float, str] | None:
    """Largest error of 'cap', 'r', 'kpex_cap' or 'kpex_r' over the cases where the
    peer ran, and its case, or None where it ran on none."""
    if quantity not in QUANTITIES:
        raise PeerError(f"no error {quantity!r}; the errors are {', '.join(QUANTITIES)}")
    if not rows:
        raise PeerError(f"no cases to take the worst {quantity} error of")
    values = [(getattr(row, f"{quantity}_error"), row.name) for row in rows]
    values = [(value, name) for value, name in values if value is not None]
    # equal errors go to the greatest case name, so the pick does not hang on row order
    return max(values) if values else None


# Bounds of our extraction against a peer's, in %
R_BOUND_PCT = 2.0
C_BOUND_PCT = 10.0


def misses(rows: list[Comparison], kpex: bool = True) -> list[str]:
    """Why the comparison fails: a case on which Magic's capacitance run or
    klayout-pex did not run, or an error past its bound. Magic's resistance run
    failing is reported apart and is no miss."""
    found = []
    for row in rows:
        if row.cap_failure is not None:
            found.append(f"{row.name}: Magic capacitance did not run")
        if kpex and row.kpex_failure is not None:
            found.append(f"{row.name}: klayout-pex did not run")
        checks = [("Magic C", row.cap_error, C_BOUND_PCT), ("Magic R", row.r_error, R_BOUND_PCT)]
        if kpex:
            checks += [("klayout-pex C", row.kpex_cap_error, C_BOUND_PCT),
                       ("klayout-pex R", row.kpex_r_error, R_BOUND_PCT)]
        for label, error, bound in checks:
            if error is not None and not error <= bound:
                found.append(f"{row.name}: {label} error {error:.4g}% is past {bound:g}%")
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

REPORT = ROOT / "doc" / "results" / "peers.rst"


def _report_figure(value: float | None, form: str) -> str:
    return "did not run" if value is None else format(value, form)


def report(rows: list[Comparison], command: str, described: list[str]) -> str:
    """Per-case table of our R and C beside klayout-pex's and Magic's, in
    reStructuredText for doc/results; a failed run is written as such."""
    lines = [
        ".. " + "=" * 78,
        ".. peers.rst  The wire cases against Magic and klayout-pex",
        ".. " + "=" * 78,
        "",
        f".. Generated by ``{command}``; do not edit.",
        "",
        "Wire cases against the peers",
        "============================",
        "",
        *described,
        "",
        "Each case is listed in the following table. R runs from ``drv`` to the sink",
        "of the case's largest klayout-pex R error, in ohm, and C is the net's total in",
        "fF. Errors are ours against the peer, in %.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Sink",
        "     - R ours",
        "     - R klayout-pex",
        "     - R error",
        "     - C ours",
        "     - C klayout-pex",
        "     - C error",
        "     - C Magic",
        "     - C Magic error",
    ]
    for row in rows:
        sink = row.kpex_r_sink or next(iter(row.our_resistance))
        theirs = None if row.kpex_resistance is None else row.kpex_resistance.get(sink)
        lines += [f"   * - {row.name}", f"     - {sink}",
                  f"     - {row.our_resistance[sink]:.5g}",
                  f"     - {_report_figure(theirs, '.5g')}",
                  f"     - {_report_figure(row.kpex_r_error, '.2e')}",
                  f"     - {row.our_cap:.5g}",
                  f"     - {_report_figure(row.kpex_cap, '.5g')}",
                  f"     - {_report_figure(row.kpex_cap_error, '.2e')}",
                  f"     - {_report_figure(row.magic_cap, '.5g')}",
                  f"     - {_report_figure(row.cap_error, '.2e')}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@dataclass
class KpexSetting:
    version: str
    tech: Path
    differences: list[str]      # against the values of our extraction


@dataclass
class PeerBench:
    style: str
    rc_file: Path
    out: Path
    values: ValueSet
    kpex: KpexSetting | None
    rows: list[Comparison]
    seconds: float
    workers: int
    figures: dict[str, tuple[float, str]] = field(default_factory=dict)   # quantity, worst
    report: Path | None = None

    @property
    def cap_failed(self) -> list[Comparison]:
        return [row for row in self.rows if row.cap_failure is not None]

    @property
    def r_failures(self) -> dict[str, list[str]]:
        """Each reason Magic's resistance run failed, and the logs that show it."""
        found: dict[str, list[str]] = {}
        for row in self.rows:
            if row.r_failure is not None:
                found.setdefault(row.r_failure.reason, []).append(row.r_failure.where)
        return found

    @property
    def kpex_failed(self) -> list[Comparison]:
        return [row for row in self.rows if row.kpex_failure is not None]

    @property
    def misses(self) -> list[str]:
        return misses(self.rows, self.kpex is not None)

    @property
    def passed(self) -> bool:
        return not self.misses


def figures(rows: list[Comparison], kpex: bool = True) -> dict[str, tuple[float, str]]:
    """The worst error and its case of each quantity that every case has;
    klayout-pex's only when kpex is set."""
    wanted = [quantity for quantity in QUANTITIES if kpex or not quantity.startswith("kpex")]
    return {quantity: worst(rows, quantity) for quantity in wanted
            if all(getattr(row, f"{quantity}_error") is not None for row in rows)}


def run_bench(cases_file: Path, gds: Path, out: Path, workers: int | None = None,
              only: list[str] | None = None, kpex: Path | None = KPEX,
              write: Path | None = None, value_name: str = "magic") -> PeerBench:
    """Our extraction of every case, or of those named in only, against Magic's
    and, unless kpex is None, klayout-pex's. A worst error is taken only where
    the peer ran on every case."""
    began = time.monotonic()
    kit = kitmod.load_kit()
    stack, layer_map = layout.kit_layers(kit)
    cases = layout.load_cases(cases_file)
    if only:
        unknown = [name for name in only if name not in {case.name for case in cases}]
        if unknown:
            raise PeerError(f"no cases {', '.join(unknown)} in {cases_file}")
        cases = [case for case in cases if case.name in only]
    values = kitmod.wire_values(kit, value_name)
    setting = None
    if kpex is not None:
        tech = kpex_tech_file(kpex)
        setting = KpexSetting(kpex_version(kpex), tech,
                              value_differences(kpex_values(tech), values))
    results = extract.extract_cases(cases, gds, stack, layer_map, values)
    magic, found = run_peers(kit, [(case.name, list(tree.sinks)) for case, tree in results],
                             gds, out, workers, kpex)
    rows = [compare(tree, peer, other)
            for (_, tree), peer, other in zip(results, magic, found or [None] * len(magic))]
    bench = PeerBench(magic_style(kit), kit.path("magic_rc"), Path(out), values, setting, rows,
                      time.monotonic() - began, jobs.workers(workers))

    bench.figures = figures(rows, setting is not None)
    if write is not None:
        described = [f"Extraction with the {values.name} values; Magic style {bench.style}; "
                     f"klayout-pex {setting.version}, 2.5D engine in RC mode.",
                     "Magic's resistance did not run (segmentation fault), so only its C is "
                     "listed."] if setting is not None else []
        Path(write).parent.mkdir(parents=True, exist_ok=True)
        Path(write).write_text(report(rows, "tresk peers --write", described))
        bench.report = Path(write)
    return bench


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def _plain(text: str) -> str:
    # signoff reads every "name = number" line as a figure, so a peer's own text
    # is printed without that pattern.
    return text.replace(" = ", "=")


def _figure(value: float | None, form: str) -> str:
    return "did not run" if value is None else format(value, form)


def print_bench(bench: PeerBench) -> int:
    rows, setting = bench.rows, bench.kpex

    # Header
    print(f"Magic style {bench.style} with {bench.rc_file}, runs in {bench.out}")
    print(f"values {bench.values.name}: {bench.values.source}")
    if setting is not None:
        print(f"klayout-pex {setting.version}, 2.5D engine in RC mode, values of "
              f"{setting.tech}, "
              + ("equal to the Magic nominal set" if not setting.differences else
                 f"unlike the Magic nominal set in {'; '.join(setting.differences)}"))
        print(f"R in ohm from drv to the sink of the largest klayout-pex R error, C in fF, "
              f"% columns are errors against the peer, bounds {R_BOUND_PCT:g}% on R "
              f"and {C_BOUND_PCT:g}% on C")
    print()

    # Table
    head = (f"{'case':<28} {'sink':<5} {'R ours':>9} {'C ours':>9} {'C magic':>11} "
            f"{'C magic %':>11} {'R magic %':>11}")
    if setting is not None:
        head += f" {'R kpex':>9} {'R kpex %':>9} {'C kpex':>9} {'C kpex %':>9}"
    print(head)
    for row in rows:
        sink = row.kpex_r_sink or next(iter(row.our_resistance))
        line = (f"{row.name:<28} {sink:<5} {row.our_resistance[sink]:>9.5g} "
                f"{row.our_cap:>9.5g} {_figure(row.magic_cap, '.5g'):>11} "
                f"{'' if row.cap_error is None else format(row.cap_error, '.2e'):>11} "
                f"{_figure(row.r_error, '.2e'):>11}")
        if setting is not None and row.kpex_failure is not None:
            line += f"  did not run: {_plain(str(row.kpex_failure))}"
        elif setting is not None:
            line += (f" {row.kpex_resistance[sink]:>9.5g} {row.kpex_r_error:>9.2e} "
                     f"{row.kpex_cap:>9.5g} {row.kpex_cap_error:>9.2e}")
        print(line)
    print()

    # Runs that failed
    for row in bench.cap_failed:
        print(f"{row.name}: capacitance did not run, {_plain(str(row.cap_failure))}")
    reasons = bench.r_failures
    for reason, logs in reasons.items():
        print(f"resistance did not run on {len(logs)} of {len(rows)} cases: {_plain(reason)} "
              f"(first log {logs[0]})")
    if bench.kpex_failed:
        print(f"klayout-pex did not run on {len(bench.kpex_failed)} of {len(rows)} cases")

    # Figures
    unrun = {"cap": f"capacitance run failed on {len(bench.cap_failed)}",
             "r": f"resistance run did not run on "
                  f"{sum(len(logs) for logs in reasons.values())}"}
    for quantity, label, figure in (("cap", "C", "c_error_pct"), ("r", "R", "r_error_pct")):
        if quantity in bench.figures:
            value, name = bench.figures[quantity]
            print(f"worst Magic {label} error {value:.3g}% on {name}")
            print(f"{figure} = {value:.6g}")
        else:
            print(f"no {label} figure, because Magic's {unrun[quantity]} of {len(rows)} cases")
    if setting is not None and bench.kpex_failed:
        print("no klayout-pex figure, because klayout-pex did not run on every case")
    for label, quantity, figure in (("R", "kpex_r", "kpex_r_error_pct"),
                                    ("C", "kpex_cap", "kpex_c_error_pct")):
        if quantity in bench.figures:
            value, name = bench.figures[quantity]
            print(f"worst klayout-pex {label} error {value:.3g}% on {name}")
            print(f"{figure} = {value:.6g}")
    print(f"{len(rows)} cases in {bench.seconds:.1f} s wall time on {bench.workers} workers")

    if bench.report is not None:
        print(f"wrote {bench.report}")
    for reason in bench.misses:
        print(f"fails: {_plain(reason)}")
    return 0 if bench.passed else 1


def _arguments(parser, out: str) -> None:
    parser.add_argument("--cases", type=Path, default=layout.CASES)
    parser.add_argument("--gds", type=Path, default=layout.CASE_GDS)
    parser.add_argument("--out", type=Path, default=Path(out))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--only", nargs="+", default=None, metavar="CASE")
    parser.add_argument("--values", choices=kitmod.VALUE_SETS, default="magic",
                        help="wire value set of the project's extraction (default magic, "
                             "the set of the Magic extraction technology)")


def _magic_arguments(parser) -> None:
    _arguments(parser, "build/magic")


def _peers_arguments(parser) -> None:
    _arguments(parser, "build/peers")
    parser.add_argument("--kpex", type=Path, default=KPEX, help="kpex executable")
    parser.add_argument("--write", type=Path, nargs="?", const=REPORT, default=None,
                        help="also write the per-case report (default doc/results/peers.rst)")


def _magic(args) -> int:
    return print_bench(run_bench(args.cases, args.gds, args.out, args.jobs, args.only, None,
                                 None, args.values))


def _peers(args) -> int:
    return print_bench(run_bench(args.cases, args.gds, args.out, args.jobs, args.only,
                                 args.kpex, args.write, args.values))


MAGIC = jobs.Command("extract the wire cases with Magic alone and compare", _magic_arguments,
                     _magic)
PEERS = jobs.Command("extract the wire cases with Magic and klayout-pex and compare",
                     _peers_arguments, _peers)
