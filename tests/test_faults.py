# ==============================================================================
# test_faults.py  Planted faults must push their figure past the bound
# ==============================================================================

import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PYTHON = ROOT / ".venv" / "bin" / "python"
COPIED = ["tresk", "tests/cases", "lib", "signoff"]
BOUND = 0.1
TIMEOUT = 600

# Figure that each fault must push past twice the bound
HIT = {
    "spef_pf":     "spef_c_error_pct",
    "long_wire_r": "closed_r_error_pct",
}
FIGURES = ["closed_r_error_pct", "closed_c_error_pct", "spef_c_error_pct"]

# Faults caught by the stage-model bench: the case and source of the check point
STAGE = {
    "pi_swap": ("straight_metal1_2000um", 100.0),
}
STAGE_MESSAGE = "stage model misses the bound"

# Faults caught by the driver bench's CI sample: the case and slew (ns) of the
# check point
DRIVER = {
    "buf8_rise_fall": ("straight_metal1_2um", 0.005),
}
DRIVER_MESSAGE = "driver model misses the bound"

# Faults caught by the long transient over every source: cell, input levels
# and the bound of the leakage check
LEAKAGE = {
    "supply_only_leakage": ("sg13g2_a21oi_1", {"A1": 1, "A2": 1, "B1": 1}, 0.02),
}
LEAKAGE_SCRIPT = """
import sys
from pathlib import Path
from tresk import characterise as ch, kit as km, liberty
kit = km.load_kit()
corner = km.corners()["tt_25C_1p20V"]
setting = ch.Setting(kit, corner, liberty.thresholds(kit, corner), Path("out"))
cell = ch.load_cells(kit, [sys.argv[1]])[sys.argv[1]]
for state, value in ch.leakage(setting, cell).items():
    print(ch.when_of(state), repr(value.total))
"""


def project_copy(folder):
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part,
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    return folder


def patch(folder, fault, *options):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    return subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", *options,
                           "-i", str(FAULTS / f"{fault}.patch")],
                          cwd=folder, capture_output=True, text=True, timeout=60)


def python(folder, *arguments):
    """Run the project's interpreter in a copy, so that -m finds the copy's tresk."""
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run([str(PYTHON), *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT)


def wires(folder):
    result = python(folder, "-m", "tresk", "wires", "--out", "out", "--sta")
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert set(FIGURES) <= set(found), result.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = project_copy(tmp_path_factory.mktemp("clean"))
    return folder, wires(folder)


# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

def stage_run(folder, case):
    """Stage bench on one case; exit status, output and the worst error over the
    bound at each source resistance."""
    from tresk.driver import allowed
    result = python(folder, "-m", "tresk", "stage", "--only", case, "--out", "out")
    table = folder / "out" / "stage.csv"
    assert table.is_file(), result.stdout[-2000:] + result.stderr
    worst = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            source = float(row["source_ohm"])
            for ladder, model in (("ladder_delay_ps", "model_delay_ps"),
                                  ("ladder_slew_ps", "model_slew_ps")):
                reference, value = float(row[ladder]) * 1e-12, float(row[model]) * 1e-12
                ratio = abs(value - reference) / allowed(reference)
                worst[source] = max(worst.get(source, 0.0), ratio)
    return result, worst


def driver_run(folder):
    """Driver sample; exit status, output and the worst error over the bound of
    the playback and the stage model at each in-range case and slew."""
    from tresk.driver import allowed
    result = python(folder, "-m", "tresk", "drivers", "--sample", "--out", "out",
                    "--runs", "runs")
    table = folder / "out" / "drivers_sample.csv"
    assert table.is_file(), result.stdout[-2000:] + result.stderr
    worst = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            if row["node"] == "near" or row["in_range"] != "1":
                continue
            key = (row["case"], float(row["slew_ns"]))
            for kind in ("delay", "slew"):
                reference = float(row[f"transistor_{kind}_ps"]) * 1e-12
                for model in ("playback", "model"):
                    value = float(row[f"{model}_{kind}_ps"]) * 1e-12
                    worst[key] = max(worst.get(key, 0.0),
                                     abs(value - reference) / allowed(reference))
    return result, worst


ALL = sorted(HIT) + sorted(STAGE) + sorted(LEAKAGE) + sorted(DRIVER)


def test_every_patch_has_a_figure():
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(ALL)


@pytest.mark.parametrize("fault", ALL)
def test_patch_says_it_is_a_deliberate_bug(fault):
    first = (FAULTS / f"{fault}.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), first


@pytest.mark.parametrize("fault", ALL)
def test_patch_still_applies_cleanly(fault, tmp_path):
    folder = project_copy(tmp_path)
    result = patch(folder, fault, "--dry-run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "fuzz" not in result.stdout, result.stdout


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_copy_imports_its_own_package(clean):
    folder, _ = clean
    result = python(folder, "-c", "import tresk, tresk.kit; print(tresk.__file__); "
                                  "print(tresk.kit.ROOT)")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(folder / "tresk" / "__init__.py"), str(folder)]


def test_clean_copy_keeps_every_figure_under_the_bound(clean):
    _, found = clean
    for name in FIGURES:
        assert found[name] < BOUND, name
    assert found["spef_messages"] == 0


@pytest.mark.parametrize("fault", sorted(HIT))
def test_fault_pushes_its_figure_past_twice_the_bound(fault, clean, tmp_path):
    folder = project_copy(tmp_path)
    result = patch(folder, fault)
    assert result.returncode == 0, result.stdout + result.stderr

    found = wires(folder)
    figure = HIT[fault]
    assert found[figure] > 2 * BOUND, (figure, found[figure])

    # A figure apart from the clean run shows that the patched copy ran
    assert found[figure] != clean[1][figure]
    for name in ("extract.py", "spef.py"):
        assert "Deliberate test bug" not in (ROOT / "tresk" / name).read_text()


@pytest.mark.parametrize("fault", sorted(STAGE))
def test_stage_fault_passes_clean_and_misses_by_twice_the_bound(fault, clean, tmp_path):
    case, source = STAGE[fault]
    folder, _ = clean
    result, worst = stage_run(folder, case)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert worst[source] <= 1

    patched = project_copy(tmp_path)
    applied = patch(patched, fault)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result, worst = stage_run(patched, case)
    assert result.returncode == 1
    assert STAGE_MESSAGE in result.stdout
    assert worst[source] > 2, worst
    assert "Deliberate test bug" not in (ROOT / "tresk" / "reduce.py").read_text()


def copy_leakage(folder, cell):
    """Static power (pW) of every state of a cell, by the copy's own code."""
    result = python(folder, "-c", LEAKAGE_SCRIPT, cell)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    found = dict(line.rsplit(" ", 1) for line in result.stdout.splitlines())
    assert found, result.stdout
    return {when: float(value) for when, value in found.items()}


@pytest.mark.parametrize("fault", sorted(LEAKAGE))
def test_leakage_fault_misses_the_long_transient_by_twice_the_bound(fault, clean, tmp_path):
    from tresk import characterise as ch, kit as kitmod
    from test_power import transient_leakage

    cell, levels, bound = LEAKAGE[fault]
    when = ch.when_of(tuple(levels.items()))
    kit = kitmod.load_kit()
    corner = kitmod.corners()["tt_25C_1p20V"]
    reference = sum(transient_leakage(kit, corner, cell, levels, tmp_path / "tran").values())

    folder, _ = clean
    assert abs(copy_leakage(folder, cell)[when] / reference - 1) <= bound

    patched = project_copy(tmp_path / "patched")
    applied = patch(patched, fault)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    error = abs(copy_leakage(patched, cell)[when] / reference - 1)
    assert error > 2 * bound, error
    assert "Deliberate test bug" not in (ROOT / "tresk" / "characterise.py").read_text()


@pytest.mark.parametrize("fault", sorted(DRIVER))
def test_driver_fault_passes_clean_and_misses_by_twice_the_bound(fault, clean, tmp_path):
    point = DRIVER[fault]
    folder, _ = clean
    result, worst = driver_run(folder)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert worst[point] <= 1

    patched = project_copy(tmp_path)
    applied = patch(patched, fault)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result, worst = driver_run(patched)
    assert result.returncode == 1
    assert DRIVER_MESSAGE in result.stdout
    assert worst[point] > 2, worst
    assert "Deliberate test bug" not in (ROOT / "tresk" / "driver.py").read_text()
