# ==============================================================================
# jobs.py  Worker pool, run records and corner runs of a bench
# ==============================================================================

from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Callable, Iterable, NamedTuple, TypeVar

from tqdm import tqdm

T = TypeVar("T")


class JobError(RuntimeError):
    pass


class Command(NamedTuple):
    """One subcommand of tresk: its help line, its arguments and its entry."""
    help: str
    arguments: Callable      # fills an argparse parser
    run: Callable            # takes the parsed arguments, returns the exit status


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

# Each ngspice run is a child process with one thread, so a thread pool is
# enough to keep the cores busy.

def workers(requested: int | None = None) -> int:
    """Worker count: as requested, else the cores, capped at one per 2 GB free."""
    if requested is not None:
        if requested < 1:
            raise ValueError(f"worker count must be at least 1, not {requested}")
        return requested
    return cap(len(os.sched_getaffinity(0)), _free_memory_gb())


def cap(cores: int, free_gb: float | None) -> int:
    if free_gb is None:
        return max(1, cores)
    return max(1, min(cores, int(free_gb // 2)))


def _free_memory_gb() -> float | None:
    try:
        with open("/proc/meminfo") as handle:
            for line in handle:
                if line.startswith("MemAvailable:"):
                    return int(line.split()[1]) / 1024 / 1024
    except OSError:
        return None
    return None


def run_all(tasks: Iterable[Callable[[], T]], count: int | None = None) -> list:
    """Run every task; return results or exceptions in task order."""
    tasks = list(tasks)

    def guarded(task):
        try:
            return task()
        except Exception as error:   # collected, reported by the caller
            return error

    with ThreadPoolExecutor(max_workers=workers(count)) as pool:
        return list(pool.map(guarded, tasks))


def writable(folder: Path) -> Path:
    """Make the folder and prove that a file can be written in it."""
    folder = Path(folder)
    probe = folder / ".write-probe"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe.write_text("probe\n")
        probe.unlink()
    except OSError as error:
        raise JobError(f"{folder}: job folder cannot be written ({error.strerror or error})") \
            from None
    return folder


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

# A bench plans its runs as it queues them, and every record read or written
# counts one run done. A run that starts without being planned raises the plan,
# so the count never passes it.

class Progress:
    """Runs done of the runs planned, as a tqdm bar on a terminal stream."""

    def __init__(self, label: str, stream=None):
        stream = sys.stderr if stream is None else stream
        self.label = label
        self.planned = 0
        self.started = 0
        self.done = 0
        self._lock = threading.Lock()
        self._bar = tqdm(total=0, desc=label, unit="run", file=stream, leave=False,
                         dynamic_ncols=True, mininterval=0.1) if stream.isatty() else None

    def plan(self, count: int) -> None:
        with self._lock:
            self.planned += count
            self._show()

    def start(self) -> None:
        with self._lock:
            self.started += 1
            self._show()

    def finish(self) -> None:
        with self._lock:
            self.done += 1
            self._show()

    @property
    def total(self) -> int:
        return max(self.planned, self.started, self.done)

    def _show(self) -> None:
        # update() redraws at most every tenth of a second
        if self._bar is not None:
            self._bar.total = self.total
            self._bar.update(self.done - self._bar.n)

    def close(self) -> None:
        if self._bar is not None:
            self._bar.total = self.total
            self._bar.n = self.done
            self._bar.refresh()
            self._bar.close()


_progress: list[Progress] = []


@contextmanager
def progress(label: str, stream=None):
    """Show the runs of the block on stream (standard error) while it is a terminal."""
    shown = Progress(label, stream)
    _progress.append(shown)
    try:
        yield shown
    finally:
        _progress.remove(shown)
        shown.close()


def plan(count: int) -> None:
    """Add count runs to the plan of the progress shown, if any."""
    for shown in _progress:
        shown.plan(count)


def _started() -> None:
    for shown in _progress:
        shown.start()


def _finished() -> None:
    for shown in _progress:
        shown.finish()


# ------------------------------------------------------------------------------
# Run keys
# ------------------------------------------------------------------------------

# A record stands for one run only while everything that made its figures is
# unchanged: the deck, every file that the deck or .spiceinit brings in, the
# measuring code, the measurement's own settings and the ngspice build.

_INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+["']?([^\s"']+)["']?(\s+\S+)?\s*$""",
                      re.I | re.M)
_OSDI = re.compile(r"""^\s*osdi\s+["']?([^\s"']+)["']?\s*$""", re.M)
_digests: dict[tuple[str, int, int], str] = {}
_lock = threading.Lock()


def file_digest(path: Path) -> str:
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        raise JobError(f"{path}: file of a run key is missing") from None
    stamp = (str(path.resolve()), status.st_size, status.st_mtime_ns)
    with _lock:
        if stamp in _digests:
            return _digests[stamp]
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    with _lock:
        _digests[stamp] = digest
    return digest


def included_files(deck_text: str, base: Path) -> list[Path]:
    """Every file that a deck includes, and those that they include in turn.

    A `.lib NAME` line with no file is a section header and brings nothing in.
    Relative names are taken from the including file's folder.
    """
    lines = tuple(match.group(0) for match in _INCLUDE.finditer(deck_text))
    found = list(_included(lines, str(Path(base).resolve())))
    for path in found:
        if not path.is_file():
            raise JobError(f"{path}: included file missing")
    return found


@lru_cache(maxsize=64)
def _included(lines: tuple[str, ...], base: str) -> tuple[Path, ...]:
    # read once a process for each set of include lines; each file's digest
    # is still taken afresh whenever its size or change time moves
    found: list[Path] = []
    pending = [("\n".join(lines), Path(base))]
    while pending:
        text, folder = pending.pop()
        for directive, name, section in _INCLUDE.findall(text):
            # ".lib mos_tt" opens a section; ".lib FILE mos_tt" includes one
            if directive.lower() == "lib" and not section.strip():
                continue
            path = Path(name) if Path(name).is_absolute() else folder / name
            path = path.resolve()
            if path in found:
                continue
            if not path.is_file():
                raise JobError(f"{path}: included file missing")
            found.append(path)
            pending.append((path.read_text(errors="replace"), path.parent))
    return tuple(sorted(found))


def spiceinit_files(spiceinit: Path, environment: dict[str, str]) -> list[Path]:
    """The .spiceinit itself and every OSDI model that it loads."""
    spiceinit = Path(spiceinit)
    if not spiceinit.is_file():
        raise JobError(f"{spiceinit}: .spiceinit missing")
    found = [spiceinit.resolve()]
    for name in _OSDI.findall(spiceinit.read_text(errors="replace")):
        expanded = re.sub(r"\$(\w+)", lambda m: environment.get(m.group(1), m.group(0)), name)
        if "$" in expanded:
            raise JobError(f"{spiceinit}: cannot expand {name!r}")
        path = Path(expanded)
        if not path.is_file():
            raise JobError(f"{spiceinit}: OSDI file {path} missing")
        found.append(path.resolve())
    return found


_version: list[str] = []


def ngspice_version() -> str:
    """What the ngspice on PATH prints for --version (build and date), read once."""
    with _lock:
        if _version:
            return _version[0]
    executable = shutil.which("ngspice")
    if executable is None:
        raise JobError("ngspice is not on PATH")
    result = subprocess.run([executable, "--version"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout.strip()
    if result.returncode != 0 or not re.search(r"ngspice-\d+", text):
        raise JobError(f"ngspice --version gave no version (exit {result.returncode})")
    with _lock:
        _version[:] = [text]
    return text


def section_text(path: Path, title: str) -> str:
    """Text of one ruled section of a source file, up to the next ruled title."""
    lines = Path(path).read_text().splitlines()
    rule = "# " + "-" * 78
    for index in range(len(lines) - 2):
        if lines[index] == rule and lines[index + 1] == f"# {title}" and lines[index + 2] == rule:
            end = index + 3
            while end < len(lines) and not (lines[end] == rule and end + 2 < len(lines)
                                            and lines[end + 2] == rule):
                end += 1
            return "\n".join(lines[index:end])
    raise JobError(f"{path}: no ruled section {title!r}")


def run_key(parts: dict[str, str]) -> str:
    """Digest of the named parts of a run key; every part must be given."""
    for name in ("deck", "files", "code", "context", "ngspice"):
        if not parts.get(name):
            raise JobError(f"run key lacks its {name} part")
    text = json.dumps(parts, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def files_part(paths: Iterable[Path]) -> str:
    return "\n".join(f"{path} {file_digest(path)}" for path in sorted(set(paths)))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

class Store:
    """Measured figures of finished runs under folder, one JSON file a key.

    A record is written whole to a temporary name and then renamed, so an
    interrupted run leaves no record. A record that cannot be read fails with
    its path; it is never taken as a result nor silently replaced.
    """

    def __init__(self, folder: Path):
        self.folder = writable(folder)
        self.made = 0
        self.reused = 0
        self._lock = threading.Lock()

    def path(self, key: str) -> Path:
        if not re.fullmatch(r"[0-9a-f]{64}", key):
            raise JobError(f"run key {key!r} is not a sha256 digest")
        return self.folder / key[:2] / f"{key}.json"

    def read(self, key: str) -> dict | None:
        path = self.path(key)
        _started()
        if not path.exists():
            return None
        try:
            record = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise JobError(f"{path}: record cannot be read ({error})") from None
        if not isinstance(record, dict) or record.get("key") != key or "figures" not in record:
            raise JobError(f"{path}: record is not one of key {key[:12]}")
        _finite(record["figures"], path)
        with self._lock:
            self.reused += 1
        _finished()
        return record["figures"]

    def write(self, key: str, figures, label: str) -> None:
        _finite(figures, self.path(key))
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        scratch = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
        scratch.write_text(json.dumps({"key": key, "label": label, "figures": figures},
                                      indent=1) + "\n")
        os.replace(scratch, path)
        with self._lock:
            self.made += 1
        _finished()


def _finite(value, path: Path) -> None:
    """Records hold numbers, text and lists of them; every number is finite."""
    if isinstance(value, bool):
        raise JobError(f"{path}: record holds a truth value where a figure belongs")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise JobError(f"{path}: record holds {value!r}")
        return
    if isinstance(value, str):
        return
    if isinstance(value, (list, tuple)):
        for item in value:
            _finite(item, path)
        return
    if isinstance(value, dict):
        for item in value.values():
            _finite(item, path)
        return
    raise JobError(f"{path}: record holds {type(value).__name__}, not a figure")


# ------------------------------------------------------------------------------
# Corner runs
# ------------------------------------------------------------------------------

@dataclass
class CornersRun:
    """The corner jobs of one start of a bench command, each holding its bench."""
    jobs: list
    cpu: float          # s of child CPU time over every corner
    wall: float         # s

    @property
    def misses(self) -> list[str]:
        return [miss for job in self.jobs for miss in job.misses]

    @property
    def passed(self) -> bool:
        return not self.misses

    @property
    def made(self) -> int:
        return sum(job.bench.made for job in self.jobs)

    @property
    def read(self) -> int:
        return sum(job.bench.read for job in self.jobs)


def each_corner(names: list[str], job: Callable[[str], T],
                done: Callable[[T], None] | None = None,
                kind: type[CornersRun] = CornersRun) -> CornersRun:
    """The job of every named corner in order, as a run of kind; done is
    called with each job as it finishes."""
    began = time.monotonic()
    found = []
    for name in names:
        found.append(job(name))
        if done is not None:
            done(found[-1])
    return kind(found, sum(item.bench.cpu for item in found), time.monotonic() - began)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_toml(path: Path, error: type[Exception], missing: str) -> dict:
    """A TOML file that must exist; missing names what it is when it does not."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {missing} missing")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise error(f"{path}: {problem}") from None


def write_lines(path: Path, lines: list[str]) -> None:
    """Lines into a file, its folder made first."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
