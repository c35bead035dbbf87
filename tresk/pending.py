# ==============================================================================
# pending.py  Reader of the open-items list
# ==============================================================================

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


class PendingError(ValueError):
    pass


# Checks that judge accuracy; none of them may stand on the list.
ACCURACY_CHECKS = ("arcs", "reference")
# a driver row names an arc left out of the driver tables, and a path row a
# chain out of range past the bound, each with its error
PROJECT_KINDS = ("part", "fault", "case", "corner", "driver", "path")

_ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def parts(self) -> list[str]:
        return self.key.split(":")


def read(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        match = _ROW.match(text)
        if match is None:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason")
        key = match.group("key")
        if key.count(":") < 1 or any(not piece for piece in key.split(":")):
            raise PendingError(f"{path}:{number}: key {key!r} is not NAME:CHECK[:ITEM]")
        rows.append(Row(key, match.group("reason").strip(), number))
    return rows


def accuracy_rows(rows: list[Row], project: str = "tresk") -> list[Row]:
    """Rows that would let an accuracy check stand open."""
    found = []
    for row in rows:
        name, check, *_ = row.parts
        if name == project:
            if check not in PROJECT_KINDS or len(row.parts) != 3:
                found.append(row)
        elif row.reason.startswith("tool:"):
            continue
        elif check in ACCURACY_CHECKS or not row.key.endswith("/present"):
            found.append(row)
    return found
