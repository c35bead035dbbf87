# ==============================================================================
# jobs.py  Worker pool for independent ngspice runs
# ==============================================================================

from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from typing import Callable, Iterable, TypeVar

T = TypeVar("T")

# Each ngspice run is a child process with one thread, so a thread pool is
# enough to keep the cores busy.


def workers(requested: int | None = None) -> int:
    if requested is not None:
        if requested < 1:
            raise ValueError(f"worker count must be at least 1, not {requested}")
        return requested
    cores = len(os.sched_getaffinity(0))
    free_gb = _free_memory_gb()
    return max(1, min(cores, int(free_gb // 2) if free_gb else cores))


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
