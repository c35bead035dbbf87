# ==============================================================================
# sta.py  OpenSTA and Yosys runs on Liberty and wire SPEF
# ==============================================================================

from __future__ import annotations

import copy
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import liberty as liberty_format

TCL = Path(__file__).resolve().parent / "tcl"
MARKER = "tresk read_liberty done"
TIMEOUT = 300


class ToolError(RuntimeError):
    pass


class ProofError(ToolError):
    pass


class LogicError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

_LOGIC_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&*|+^()]))")


def logic_tokens(expression: str) -> list[str]:
    tokens, position = [], 0
    expression = expression.rstrip()
    while position < len(expression):
        match = _LOGIC_TOKEN.match(expression, position)
        if match is None or match.end() == position:
            raise LogicError(f"cannot read function {expression!r} at {position}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return tokens


def evaluate(expression: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function; | + lowest, then ^, then & *, then !."""
    tokens = logic_tokens(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = value | exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = value ^ both()
        return value

    def both():
        value = unary()
        while peek() in ("&", "*"):
            take()
            value = value & unary()
        return value

    def unary():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            if peek() != ")":
                raise LogicError(f"unbalanced parentheses in {expression!r}")
            take()
            return value
        if token in ("0", "1"):
            return int(token)
        if token is None or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            raise LogicError(f"unexpected {token!r} in {expression!r}")
        if token not in values:
            raise LogicError(f"function {expression!r} names unknown pin {token}")
        return int(values[token])

    result = either()
    if position != len(tokens):
        raise LogicError(f"text left over in function {expression!r}")
    return result


def _tool(name: str) -> str:
    executable = shutil.which(name)
    if executable is None:
        raise ToolError(f"{name} is not on PATH")
    return executable


def _run(command: list[str], environment: dict, folder: Path | None = None) -> tuple[int, str]:
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{Path(command[0]).name} did not finish in {TIMEOUT} s") from None
    return result.returncode, result.stdout


def _existing(path) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise ToolError(f"{path}: no such file")
    return path


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def read_liberty(paths) -> list[str]:
    """Read Liberty files into OpenSTA and return every warning and error line."""
    if isinstance(paths, (str, Path)):
        paths = [paths]

    # A clean read prints nothing but the marker, so every other line is a finding
    return _sta_script("read_liberty.tcl", _liberty_environment(paths), MARKER)


def _liberty_environment(libraries, **variables: str) -> dict:
    """The environment of a script: Liberty files one a line, then its own variables."""
    files = [_existing(path) for path in libraries]
    if not files:
        raise ToolError("no Liberty file to read")
    return dict(os.environ, TRESK_LIBERTY_FILES="\n".join(str(path) for path in files),
                **variables)


def _sta_script(script: str, environment: dict, marker: str, log: Path | None = None
                ) -> list[str]:
    """Run one of the package's OpenSTA scripts; return its lines before the
    marker. With log, the whole output is kept there and a failure names it."""
    command = [_tool("sta"), "-no_init", "-no_splash", "-exit", str(TCL / script)]
    status, output = _run(command, environment)
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    where = "sta"
    if log is not None:
        log.write_text(output)
        where = f"{log}: sta"
    if status != 0:
        raise ToolError(f"{where} exited with {status}: {lines[-1] if lines else 'no output'}")
    if not lines or lines[-1] != marker:
        raise ToolError(f"{where} stopped before the end of {script}")
    return lines[:-1]


# ------------------------------------------------------------------------------
# Timing of a design
# ------------------------------------------------------------------------------

DESIGN_SCRIPT = TCL / "read_design.tcl"
MARKS = {"rise": "^", "fall": "v"}

_NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
_ROW = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
_EXTERNAL = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER}\s+[\^v]\s+input external delay\s*$")
_ARRIVAL = re.compile(rf"^\s*{_NUMBER}\s+data arrival time\s*$")
_HEAD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type):\s|^\s*Slew\s+Delay\s+Time"
                   r"\s+Description\s*$|^-+$|^\(Path is unconstrained\)$")


def module_text(design: str, ports: list[str], inputs: list[str], outputs: list[str],
                wires: list[str], body: list[str]) -> str:
    """Verilog of one flat module from its ports, wires and instance lines."""
    lines = [f"module {design} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  wire {name};" for name in wires]
    return "\n".join(lines + body + ["endmodule", ""])


def script_digest(script: Path) -> str:
    """Digest of a timing script and of the design reading that it sources."""
    digest = hashlib.sha256()
    for path in (script, DESIGN_SCRIPT):
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def time_design(script: Path, folder: Path, marker: str, libraries: list[Path],
                **variables: str) -> list[str]:
    """Run a timing script of the package on a design whose files lie in
    folder; its whole output stays there in sta.log."""
    environment = _liberty_environment(libraries, **variables)
    return _sta_script(Path(script).name, environment, marker, Path(folder) / "sta.log")


def no_messages(lines: list[str], error: type[Exception] = ToolError) -> None:
    """Fail on any warning or error that OpenSTA printed."""
    messages = [line for line in lines if re.match(r"^\s*(Warning|Error)\b", line)]
    if messages:
        raise error(f"OpenSTA: {messages[0]}" + (f" (and {len(messages) - 1} more)"
                                                  if len(messages) > 1 else ""))


def report_blocks(lines: list[str], header: re.Pattern, error: type[Exception] = ToolError,
                  between: re.Pattern | None = None
                  ) -> tuple[dict[tuple[str, str], list[str]], list[re.Match]]:
    """The lines of each report under a header line whose two groups name it,
    and the matches of between, a line that stands outside every report. A
    warning, an error or a line outside a report fails."""
    no_messages(lines, error)
    blocks: dict[tuple[str, str], list[str]] = {}
    notes, current = [], None
    for line in lines:
        match = between.match(line) if between is not None else None
        if match:
            notes.append(match)
            current = None
            continue
        match = header.match(line)
        if match:
            current = (match.group(1), match.group(2))
            if current in blocks:
                raise error(f"OpenSTA: {' '.join(current)} reported twice")
            blocks[current] = []
        elif current is None:
            raise error(f"OpenSTA: cannot read {line[:80]!r} outside a report")
        else:
            blocks[current].append(line)
    return blocks, notes


def block_rows(block: list[str], where: str, error: type[Exception] = ToolError
               ) -> tuple[list[tuple[str, str, float, float]], float | None]:
    """(pin, edge mark, slew, time) of every row of one full path report, and
    its data arrival time; any other line fails."""
    rows, arrival = [], None
    for line in block:
        if _HEAD.match(line) or _EXTERNAL.match(line):
            continue
        match = _ROW.match(line)
        if match:
            rows.append((match.group(5), match.group(4), float(match.group(1)),
                         float(match.group(3))))
            continue
        if line.strip() == "No paths found.":
            raise error(f"{where}: OpenSTA found no path")
        match = _ARRIVAL.match(line)
        if match and arrival is None:
            arrival = float(match.group(1))
            continue
        raise error(f"{where}: cannot read {line.strip()[:80]!r}")
    return rows, arrival


def path_rows(blocks: dict[tuple[str, str], list[str]], key: tuple[str, str], where: str,
              pins: list[str], marks: list[str], error: type[Exception] = ToolError
              ) -> list[tuple[str, str, float, float]]:
    """The rows of one report, which must pass the pins in order with the
    edge marks of the logic and arrive at the last."""
    if key not in blocks:
        raise error(f"{where}: not reported")
    rows, arrival = block_rows(blocks[key], where, error)
    found = [row[0] for row in rows]
    if found != pins:
        missing = [pin for pin in pins if pin not in found]
        raise error(f"{where}: no arrival at {', '.join(missing) or 'the pins in order'}")
    if [row[1] for row in rows] != marks:
        raise error(f"{where}: edges {' '.join(row[1] for row in rows)} are not those of "
                    f"the logic, {' '.join(marks)}")
    if arrival is None or arrival != rows[-1][3]:
        raise error(f"{where}: no data arrival time at {pins[-1]}")
    if not all(math.isfinite(row[2]) and math.isfinite(row[3]) for row in rows):
        raise error(f"{where}: a figure is not finite")
    return rows


# ------------------------------------------------------------------------------
# Tied-input views for ABC
# ------------------------------------------------------------------------------

_BARE = re.compile(r"[\w.+-]+")


def _quoted(value: str) -> str:
    return value if _BARE.fullmatch(value) else f'"{value}"'


def _group_text(group: liberty_format.Group, depth: int) -> str:
    pad = "  " * depth
    lines = [f"{pad}{group.kind} ({', '.join(group.args)}) {{"]
    for name, value in group.attributes:
        if isinstance(value, list):
            lines.append(f"{pad}  {name} ({', '.join(_quoted(item) for item in value)});")
        else:
            lines.append(f"{pad}  {name} : {_quoted(value)};")
    lines += [_group_text(child, depth + 1) for child in group.groups]
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def _pins(cell: liberty_format.Group, direction: str) -> list[liberty_format.Group]:
    return [pin for pin in cell.find("pin") if pin.attribute("direction") == direction]


# Truth tables over (00, 01, 10, 11) of AND2, NAND2, OR2 and NOR2
TWO_INPUT_GATES = {(0, 0, 0, 1), (1, 1, 1, 0), (0, 1, 1, 1), (1, 0, 0, 0)}


def _two_input_gate(function: str, first: str, second: str) -> bool:

    table = tuple(evaluate(function, {first: a, second: b}) for a in (0, 1) for b in (0, 1))
    return table in TWO_INPUT_GATES


def _tied_views(top: liberty_format.Group) -> tuple[str, str]:
    """Views whose last input is tied to the one before where that makes a
    two-input AND, NAND, OR or NOR, and their techmap."""
    cells = top.find("cell")
    for cell in cells:
        inputs = [pin.args[0] for pin in _pins(cell, "input")]
        outputs = _pins(cell, "output")
        if (len(inputs) == 2 and len(outputs) == 1 and outputs[0].attribute("function")
                and _two_input_gate(outputs[0].attribute("function"), *inputs)):
            return "", ""

    views, modules = [], []
    for cell in cells:
        inputs = [pin.args[0] for pin in _pins(cell, "input")]
        outputs = _pins(cell, "output")
        if len(inputs) != 3 or len(outputs) != 1 or outputs[0].attribute("function") is None:
            continue
        name, kept, tied, output = cell.args[0], inputs[-2], inputs[-1], outputs[0].args[0]
        function = outputs[0].attribute("function")
        tied_function = re.sub(rf"\b{re.escape(tied)}\b", kept, function)
        if not _two_input_gate(tied_function, inputs[0], kept):
            continue

        view = copy.deepcopy(cell)
        view.args = [f"tresk_tied_{name}"]
        view.groups = [group for group in view.groups
                       if not (group.kind == "pin" and group.args == [tied])]
        pin = view.find("pin", output)[0]
        pin.attributes = [(key, re.sub(rf"\b{re.escape(tied)}\b", kept, value)
                           if key == "function" else value)
                          for key, value in pin.attributes]
        pin.groups = [group for group in pin.groups
                      if not (group.kind == "timing" and group.attribute("related_pin") == tied)]
        views.append(_group_text(view, 1))

        ports = ", ".join(inputs[:-1] + [output])
        connections = ", ".join([f".{port}({port})" for port in inputs[:-1]]
                                + [f".{tied}({kept})", f".{output}({output})"])
        modules.append(f"module tresk_tied_{name} ({ports});\n"
                       f"  input {', '.join(inputs[:-1])};\n"
                       f"  output {output};\n"
                       f"  {name} _TECHMAP_REPLACE_ ({connections});\n"
                       f"endmodule\n")
    return "\n".join(views), "\n".join(modules)


# ------------------------------------------------------------------------------
# Yosys
# ------------------------------------------------------------------------------

def _yosys(script: str, folder: Path, name: str) -> tuple[int, str]:
    (folder / f"{name}.ys").write_text(script)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)

    # Yosys runs abc in a folder under TMPDIR, and abc hangs when that path is long
    environment = dict(os.environ, TMPDIR="/tmp")
    status, output = _run([_tool("yosys"), "-q", "-l", log.name, "-s", f"{name}.ys"],
                          environment, folder)
    text = log.read_text(errors="replace") if log.is_file() else output
    return status, text


def _first_error(text: str) -> str:
    match = re.search(r"^ERROR:.*$", text, re.M)
    return match.group(0) if match else "no ERROR line"


def map_design(liberty, verilog, top: str, folder, models=None) -> dict[str, int]:
    """Map a combinational design onto the library, prove it equal to the RTL, count cells.

    The proof takes its cell models from the functions in models, which is the
    mapped library unless given.
    """
    library = _existing(liberty)
    models = _existing(models or liberty)
    verilog = _existing(verilog)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    top_group = liberty_format.read(library)
    cells = {cell.args[0] for cell in top_group.find("cell")}

    # ABC refuses a library of fewer than three functions, and its supergate
    # mapper needs a two-input AND, NAND, OR or NOR. A library without one (the
    # six cells, whose only two-input cell is xnor2_1) is therefore given
    # tied-input views for ABC alone, and techmap turns them back into their cells.
    views, techmap = _tied_views(top_group)
    mapper = library
    if views:
        text = library.read_text().rstrip()
        if not text.endswith("}"):
            raise ToolError(f"{library}: does not end with the library group")
        mapper = folder / "mapper.lib"
        mapper.write_text(f"{text[:-1]}{views}\n}}\n")
        (folder / "tied.v").write_text(techmap)

    # The &nf mapper of Yosys' default ABC script crashes on a library without a
    # buffer, so the supergate mapper runs instead
    (folder / "map.abc").write_text("strash\ndc2\ndch -f\nmap\ntopo\n")

    # Mapping
    steps = [
        f"read_liberty -lib {library}",
        f"read_verilog {verilog}",
        f"hierarchy -check -top {top}",
        f"synth -flatten -top {top}",
        f"abc -liberty {mapper} -script map.abc",
        "techmap -map tied.v" if views else "",
        "opt_clean -purge",
        "write_verilog -noattr mapped.v",
        "write_json mapped.json",
    ]
    status, log = _yosys("\n".join(step for step in steps if step) + "\n", folder, "map")
    if status != 0:
        raise ToolError(f"{folder / 'map.log'}: yosys failed ({_first_error(log)})")

    netlist = json.loads((folder / "mapped.json").read_text())["modules"].get(top)
    if netlist is None:
        raise ToolError(f"{folder / 'mapped.json'}: no module {top}")
    counts: dict[str, int] = {}
    for cell in netlist["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    foreign = sorted(set(counts) - cells)
    if foreign:
        raise ToolError(f"{folder / 'mapped.v'}: cells outside the library: {', '.join(foreign)}")

    # Equivalence proof
    steps = [
        f"read_verilog {verilog}",
        f"hierarchy -check -top {top}",
        "proc",
        "flatten",
        f"rename {top} gold",
        "design -stash gold",
        f"read_liberty {models}",
        "read_verilog mapped.v",
        f"hierarchy -check -top {top}",
        "flatten",
        f"rename {top} gate",
        "design -stash gate",
        "design -copy-from gold -as gold gold",
        "design -copy-from gate -as gate gate",
        "miter -equiv -flatten -make_outputs gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove trigger 0 -show-ports miter",
    ]
    status, log = _yosys("\n".join(steps) + "\n", folder, "prove")
    if status != 0 and "proof did fail" in log:
        raise ProofError(f"{folder / 'prove.log'}: mapped netlist differs from the RTL")
    if status != 0:
        raise ToolError(f"{folder / 'prove.log'}: yosys failed ({_first_error(log)})")
    if "SAT proof finished - no model found: SUCCESS!" not in log:
        raise ToolError(f"{folder / 'prove.log'}: no proof result")
    return counts


# ------------------------------------------------------------------------------
# Wire nets
# ------------------------------------------------------------------------------

WIRES_MARKER = "tresk report_wires done"
_WIRE_CAP = re.compile(r"^\s*Wire capacitance:\s*(\S+?)(?:-(\S+))?\s*$")


def wire_netlist(design: str, nets) -> str:
    """Verilog of the nets, each driven from an input port and loading its sink pins."""
    ports, body = [], []
    for net in nets:
        ports.append(f"{net.name}_in")
        body.append(f"  {net.driver.cell} {net.driver.instance} (.A({net.name}_in), "
                    f".{net.driver.pin}({net.name}));")
        for index, label in enumerate(net.sinks):
            pin = net.sinks[label]
            ports.append(f"{net.name}_out{index}")
            body.append(f"  {pin.cell} {pin.instance} (.{pin.pin}({net.name}), "
                        f".Y({net.name}_out{index}));")
    inputs = [port for port in ports if port.endswith("_in")]
    outputs = [port for port in ports if not port.endswith("_in")]
    return module_text(design, ports, inputs, outputs, [net.name for net in nets], body)


def report_wires(libraries, verilog, design: str, spef, nets: list[str]
                 ) -> tuple[dict[str, tuple[float, float]], list[str]]:
    """Least and greatest wire capacitance (fF) that OpenSTA reads from a SPEF for
    each net, and every warning or error it prints."""
    if not nets:
        raise ToolError("no nets to report")
    environment = _liberty_environment(
        libraries, TRESK_VERILOG=str(_existing(verilog)), TRESK_DESIGN=design,
        TRESK_SPEF=str(_existing(spef)), TRESK_NETS="\n".join(nets))
    lines = _sta_script("report_wires.tcl", environment, WIRES_MARKER)

    caps, messages, current = {}, [], None
    for line in lines:
        if line.startswith("tresk net "):
            current = line.split()[2]
            continue
        if re.match(r"^(Warning|Error)\b", line):
            messages.append(line)
            continue
        match = _WIRE_CAP.match(line)
        if match:
            if current is None or current in caps:
                raise ToolError(f"wire capacitance line outside a net's report: {line}")
            try:
                low = float(match.group(1))
                caps[current] = (low, float(match.group(2) or low))
            except ValueError:
                raise ToolError(f"unreadable wire capacitance: {line}") from None
    missing = [net for net in nets if net not in caps]
    if missing:
        raise ToolError(f"no wire capacitance reported for {', '.join(missing)}")
    return caps, messages
