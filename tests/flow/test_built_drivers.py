# ==============================================================================
# test_built_drivers.py  The CI sample of the driver bench
# ==============================================================================

import csv
from pathlib import Path

import pytest

from tresk import characterise, drivers
from tresk.driver import allowed

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "drivers" / "drivers_sample.csv"
LIBRARY = ROOT / "lib" / f"{characterise.library_name(drivers.SAMPLE_CORNER)}.lib"


def rows():
    assert BUILT.is_file(), f"{BUILT}: the driver sample wrote no figures"
    with open(BUILT) as handle:
        return list(csv.DictReader(handle))


def test_the_sample_holds_every_point_and_edge():
    found = {(row["case"], float(row["slew_ns"]), row["edge"]) for row in rows()}
    assert found == {(case, slew, edge) for slew, case in drivers.SAMPLE_POINTS
                     for edge in drivers.EDGES}


@pytest.mark.parametrize("edge", drivers.EDGES)
def test_the_short_wire_against_the_committed_library(edge, kit):
    # the cell on the 2 um wire is a second run of the characterisation's own
    # arc at 5 ps, where rise and fall lie 7.7 ps apart. The library's least
    # load is 0.5 fF against the wire's 0.15 fF; at 0.7 ps a femtofarad the
    # 0.35 fF between them moves sg13g2_buf_8 by about 0.25 ps
    slew, case = drivers.SAMPLE_POINTS[0]
    tree = drivers.case_trees([case], kit)[case]
    assert tree.total_cap * 1e-3 < 0.0005
    load = 0.0005
    row, = [row for row in rows() if row["case"] == case and row["edge"] == edge
            and row["node"] == "snk0"]
    for kind, figure in (("cell", "delay"), ("transition", "slew")):
        table = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
        library = characterise.library_value(LIBRARY, drivers.SAMPLE_CELL, "A", table, slew,
                                             load) * 1e-9
        # the near end of a 2 um wire is its sink within 0.01 ps
        measured = float(row[f"transistor_{figure}_ps"]) * 1e-12
        assert abs(measured - library) <= allowed(library), (edge, figure, measured, library)
