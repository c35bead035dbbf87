# ==============================================================================
# test_built_peers.py  The CI sample of the peers against the committed report
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "peers" / "peers.rst"
COMMITTED = ROOT / "doc" / "results" / "peers.rst"
SAMPLE = ["straight_metal2_100um", "stacked_200um", "branch_metal2_500um_3sinks"]


def rows_of(path):
    cells = re.findall(r"^   \* - (.*)$|^     - (.*)$", path.read_text(), re.M)
    flat = [first or second for first, second in cells]
    return {row[0]: row for row in (flat[index:index + 10]
                                    for index in range(10, len(flat), 10))}


def test_the_sample_report_was_written():
    assert BUILT.is_file(), f"{BUILT}: the peers sample wrote no report"
    assert sorted(rows_of(BUILT)) == sorted(SAMPLE)


@pytest.mark.parametrize("case", SAMPLE)
def test_sample_case_equals_its_committed_row(case):
    # a changed extraction, kit file or klayout-pex release shows here first
    assert rows_of(BUILT)[case] == rows_of(COMMITTED)[case]
