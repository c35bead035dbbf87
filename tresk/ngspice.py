# ==============================================================================
# ngspice.py  One ngspice run in its own folder, raw reader
# ==============================================================================

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit import Kit


class SimulationError(RuntimeError):
    pass


# Lines of an ngspice log that void a run. ngspice ignores a bad element line
# with only a warning, so that warning voids the run too.
_FAILURE = re.compile(r"(?im)^(?!circuit:).*(error|aborted|timestep too small|singular matrix|"
                      r"no such vector|no such command|cannot open|not found|fatal|"
                      r"ignored!).*$")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    deck: Path
    raw: Path | None
    log: Path
    cpu: float = 0.0        # s, user and system time of the ngspice process


def run(kit: Kit, deck_text: str, folder: Path, raw_name: str | None = "out.raw") -> Run:
    """Run one deck in batch mode in its own folder and return its files.

    A deck that prints its figures to the log, and writes no raw file, is run
    with raw_name None.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit.path("spiceinit"), folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    log = folder / "ngspice.log"
    raw = folder / raw_name if raw_name else None

    environment = dict(os.environ)
    environment.update(PDK=kit.name, PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        process = subprocess.Popen([executable, "-b", deck.name], cwd=folder, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time while other threads run theirs
        _, code, usage = os.wait4(process.pid, 0)
        process.returncode = status = os.waitstatus_to_exitcode(code)
    text = log.read_text(errors="replace")
    failure = _FAILURE.search(text)
    if status != 0:
        reason = f": {failure.group(0).strip()}" if failure else ""
        raise SimulationError(f"{log}: ngspice exited with {status}{reason}")
    if failure:
        raise SimulationError(f"{log}: {failure.group(0).strip()}")
    if raw is not None and not raw.is_file():
        raise SimulationError(f"{log}: no raw file written")
    return Run(folder, deck, raw, log, usage.ru_utime + usage.ru_stime)


def clean(result: Run) -> None:
    """Delete the raw file of a run that was measured."""
    if result.raw is not None:
        result.raw.unlink(missing_ok=True)


# ------------------------------------------------------------------------------
# Raw reader
# ------------------------------------------------------------------------------

class RawError(ValueError):
    pass


@dataclass
class Raw:
    path: Path
    names: list[str]
    data: np.ndarray

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        for index, vector in enumerate(self.names):
            if vector.lower() == key:
                return self.data[:, index]
        raise RawError(f"{self.path}: no vector {name!r} (has {', '.join(self.names)})")

    @property
    def time(self) -> np.ndarray:
        return self["time"]


def read_raw(path: Path) -> Raw:
    """Read a binary ngspice raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file missing")
    with open(path, "rb") as handle:
        blob = handle.read(1 << 16)
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section in the header")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                variables.append(parts[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read here")
    if len(variables) != count:
        raise RawError(f"{path}: header lists {len(variables)} of {count} variables")
    offset = marker + len(b"Binary:\n")
    expected = offset + points * count * 8
    size = path.stat().st_size
    if size < expected:
        raise RawError(f"{path}: truncated, {size} bytes of {expected}")
    if size > expected:
        raise RawError(f"{path}: {size - expected} bytes beyond the {points} points declared")
    if points < 2:
        raise RawError(f"{path}: only {points} points")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    data = np.array(data)
    if variables[0].lower() == "time":
        time = data[:, 0]
        if not np.all(np.diff(time) > 0):
            raise RawError(f"{path}: time axis is not increasing")
    return Raw(path, variables, data)
