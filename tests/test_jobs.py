# ==============================================================================
# test_jobs.py  Worker cap, run keys and the record of finished runs
# ==============================================================================

import io
import json
import os
import shutil
from pathlib import Path

import pytest

from tresk import characterise as ch
from tresk import jobs
from tresk import kit as kitmod
from tresk import library as library_step
from tresk import waveform

KEY = "ab" + "0" * 62


# ------------------------------------------------------------------------------
# Worker cap
# ------------------------------------------------------------------------------

def test_workers_are_capped_at_one_for_each_2_gb_free():
    assert jobs.cap(8, 4.0) == 2
    assert jobs.cap(8, 3.99) == 1
    assert jobs.cap(2, 100.0) == 2
    assert jobs.cap(8, 1.0) == 1
    assert jobs.cap(8, None) == 8


def test_worker_count_as_requested_and_a_bad_count_fails():
    assert jobs.workers(3) == 3
    with pytest.raises(ValueError):
        jobs.workers(0)


# ------------------------------------------------------------------------------
# Run keys
# ------------------------------------------------------------------------------

PARTS = {"deck": "deck", "files": "f 1", "code": "c", "context": "(1,)", "ngspice": "ngspice-45"}


@pytest.mark.parametrize("name", sorted(PARTS))
def test_run_key_changes_with_each_part_and_fails_without_it(name):
    changed = dict(PARTS, **{name: PARTS[name] + "x"})
    assert jobs.run_key(changed) != jobs.run_key(PARTS)
    missing = {key: value for key, value in PARTS.items() if key != name}
    with pytest.raises(jobs.JobError, match=f"lacks its {name} part"):
        jobs.run_key(missing)


def fake_kit(tmp_path):
    """A kit tree of our own: models that include a parameter file, a netlist,
    and a .spiceinit that loads one OSDI file."""
    root = tmp_path / "pdk" / "ihp-sg13g2"
    models = root / "models"
    models.mkdir(parents=True)
    (models / "corner.lib").write_text(".LIB mos_tt\n.include mod.lib\n.ENDL mos_tt\n")
    (models / "mod.lib").write_text(".include parm.lib\n* model cards\n")
    (models / "parm.lib").write_text(".param a = 1\n")
    (root / "cells.spice").write_text(".subckt inv A Y VDD VSS\n.ends\n")
    (root / "x.osdi").write_bytes(b"\x7fELF osdi")
    (root / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/x.osdi'\n")
    settings = {"models": "models/corner.lib", "cell_netlist": "cells.spice",
                "spiceinit": ".spiceinit", "section": {"tt": "mos_tt"}}
    return kitmod.Kit("ihp-sg13g2", root, settings)


def key_of(kit, typical, deck=None):
    corner, thresholds = typical
    setting = ch.Setting(kit, corner, thresholds, Path("unused"))
    deck = deck or (f'.lib "{kit.path("models")}" mos_tt\n'
                    f'.include "{kit.path("cell_netlist")}"\n.end\n')
    return ch.record_key(setting, deck, ("arc", 1))


@pytest.mark.parametrize("changed", ["models/corner.lib", "models/mod.lib", "models/parm.lib",
                                     "cells.spice", ".spiceinit", "x.osdi"])
def test_record_key_changes_with_every_file_the_deck_reads(tmp_path, typical, changed):
    kit = fake_kit(tmp_path)
    before = key_of(kit, typical)
    assert key_of(kit, typical) == before
    path = kit.root / changed
    path.write_bytes(path.read_bytes() + b"\n* changed\n")
    assert key_of(kit, typical) != before


def test_record_key_changes_with_deck_code_context_and_version(tmp_path, typical,
                                                               monkeypatch):
    kit = fake_kit(tmp_path)
    corner, thresholds = typical
    before = key_of(kit, typical)
    deck = (f'.lib "{kit.path("models")}" mos_tt\n'
            f'.include "{kit.path("cell_netlist")}"\n.temp 26\n.end\n')
    assert key_of(kit, typical, deck) != before
    # thresholds are the measurement's own setting, not the deck's
    shifted = (corner, kitmod.Thresholds(*([0.5] * 4 + [0.1, 0.2, 0.9, 0.8, 1.0]),
                                         thresholds.source))
    assert key_of(kit, shifted) != before
    # measuring code: a changed copy of waveform.py
    copy = tmp_path / "waveform.py"
    copy.write_text(Path(waveform.__file__).read_text().replace("swing <= 0", "swing < 0"))
    monkeypatch.setattr(waveform, "__file__", str(copy))
    assert key_of(kit, typical) != before
    monkeypatch.undo()
    assert key_of(kit, typical) == before
    monkeypatch.setattr(jobs, "_version", ["ngspice-46"])
    assert key_of(kit, typical) != before


def test_measuring_sections_hold_the_measuring_code():
    source = Path(ch.__file__)
    measurement = jobs.section_text(source, "Measurement")
    leakage = jobs.section_text(source, "Leakage")
    for name in ("def measure(", "def read_statics(", "def _branch("):
        assert name in measurement
    assert "def read_leakage(" in leakage
    # each section ends where the next ruled title begins
    assert "# Leakage" not in measurement and "def record_key(" not in leakage
    with pytest.raises(jobs.JobError, match="no ruled section 'Nothing'"):
        jobs.section_text(source, "Nothing")


def test_included_files_skip_section_headers_and_fail_on_a_missing_file(tmp_path):
    kit = fake_kit(tmp_path)
    deck = f'.lib "{kit.path("models")}" mos_tt\n.lib mos_ff\n'
    found = jobs.included_files(deck, tmp_path)
    assert [p.name for p in found] == ["corner.lib", "mod.lib", "parm.lib"]
    (kit.root / "models" / "parm.lib").unlink()
    with pytest.raises(jobs.JobError, match="parm.lib: included file missing"):
        jobs.included_files(deck, tmp_path)


def test_spiceinit_files_fail_on_a_missing_osdi_or_an_unset_variable(tmp_path):
    kit = fake_kit(tmp_path)
    environment = {"PDK_ROOT": str(kit.root.parent), "PDK": kit.name}
    assert len(jobs.spiceinit_files(kit.root / ".spiceinit", environment)) == 2
    with pytest.raises(jobs.JobError, match="cannot expand"):
        jobs.spiceinit_files(kit.root / ".spiceinit", {"PDK": kit.name})
    (kit.root / "x.osdi").unlink()
    with pytest.raises(jobs.JobError, match="OSDI file .* missing"):
        jobs.spiceinit_files(kit.root / ".spiceinit", environment)


def test_ngspice_version_fails_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setattr(jobs, "_version", [])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(jobs.JobError, match="not on PATH"):
        jobs.ngspice_version()


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_record_round_trip_counts_and_leaves_no_scratch(tmp_path):
    store = jobs.Store(tmp_path / "records")
    assert store.read(KEY) is None
    store.write(KEY, [{"delay": 0.1, "window": (0.0, 0.5, 1.0)}], "inv/A")
    assert store.read(KEY) == [{"delay": 0.1, "window": [0.0, 0.5, 1.0]}]
    assert (store.made, store.reused) == (1, 1)
    assert [p.name for p in store.path(KEY).parent.iterdir()] == [f"{KEY}.json"]


@pytest.mark.parametrize("text, message", [
    ('{"key": "' + KEY + '", "figures": [1.0, ', "cannot be read"),
    ("\x00\x01", "cannot be read"),
    ('{"key": "' + "cd" * 32 + '", "figures": []}', "not one of key"),
    ('{"key": "' + KEY + '"}', "not one of key"),
    ('{"key": "' + KEY + '", "figures": [NaN]}', "holds nan"),
    ('{"key": "' + KEY + '", "figures": [true]}', "truth value"),
    ('{"key": "' + KEY + '", "figures": [null]}', "holds NoneType"),
], ids=["truncated", "binary", "other key", "no figures", "nan", "bool", "null"])
def test_garbled_record_fails_with_its_path(tmp_path, text, message):
    store = jobs.Store(tmp_path / "records")
    path = store.path(KEY)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(jobs.JobError, match=message) as raised:
        store.read(KEY)
    assert str(path) in str(raised.value)


def test_record_of_the_wrong_shape_is_not_read_as_points(tmp_path):
    where = tmp_path / "r.json"
    point = {"delay": 0.1, "transition": 0.2, "capacitance": 0.003, "settle": 0.1,
             "energy": 0.01, "window": [0.05, 0.2, 1.0]}
    assert ch._points([point], 1, where)[0].window == (0.05, 0.2, 1.0)
    with pytest.raises(jobs.JobError, match="list of 2 points"):
        ch._points([point], 2, where)
    with pytest.raises(jobs.JobError, match="lacks or adds"):
        ch._points([{k: v for k, v in point.items() if k != "energy"}], 1, where)
    with pytest.raises(jobs.JobError, match="three times"):
        ch._points([dict(point, window=[0.0, 1.0])], 1, where)
    with pytest.raises(jobs.JobError, match="not a number"):
        ch._points([dict(point, delay="0.1")], 1, where)


def test_record_key_that_is_no_digest_fails(tmp_path):
    store = jobs.Store(tmp_path / "records")
    with pytest.raises(jobs.JobError, match="not a sha256"):
        store.path("../../escape")


def test_folder_that_cannot_be_written_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    with pytest.raises(jobs.JobError, match="job folder cannot be written"):
        jobs.Store(blocker / "records")


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_counts_planned_read_and_made_runs_on_a_terminal(tmp_path):
    stream = Terminal()
    store = jobs.Store(tmp_path / "records")
    store.write(KEY, [1.0], "made before")
    with jobs.progress("bench", stream) as shown:
        jobs.plan(3)
        assert store.read(KEY) == [1.0]
        other = "cd" + "0" * 62
        assert store.read(other) is None
        store.write(other, [2.0], "made now")
        assert (shown.planned, shown.started, shown.done, shown.total) == (3, 2, 2, 3)
    assert "bench" in stream.getvalue() and "2/3" in stream.getvalue()
    # outside the block nothing is counted
    jobs.plan(5)
    assert shown.planned == 3


def test_progress_plan_rises_with_runs_that_were_not_planned(tmp_path):
    store = jobs.Store(tmp_path / "records")
    with jobs.progress("bench", Terminal()) as shown:
        jobs.plan(1)
        for index in range(3):
            key = f"{index:02d}" + "0" * 62
            store.read(key)
            store.write(key, [float(index)], "run")
        assert (shown.total, shown.done) == (3, 3)


def test_progress_prints_nothing_off_a_terminal(tmp_path):
    stream = io.StringIO()
    store = jobs.Store(tmp_path / "records")
    with jobs.progress("bench", stream) as shown:
        jobs.plan(2)
        store.read(KEY)
        store.write(KEY, [1.0], "run")
    assert stream.getvalue() == ""
    assert (shown.planned, shown.done) == (2, 1)


def test_a_failed_run_counts_as_started_and_not_done(tmp_path):
    store = jobs.Store(tmp_path / "records")
    with jobs.progress("bench", io.StringIO()) as shown:
        jobs.plan(1)
        store.read(KEY)
    assert (shown.started, shown.done, shown.total) == (1, 0, 1)


# ------------------------------------------------------------------------------
# Corners with records, on a small grid
# ------------------------------------------------------------------------------

SMALL = """
[grid]
slew_min = 0.02
slew_max = 0.5
load_min = 0.002
slews    = 2
loads    = 2
between_pct = 1000
between_ps  = 1000
rounds      = 0

[cell.sg13g2_inv_4]
output   = "Y"
function = "!A"

[cell.sg13g2_inv_4.states]
A = ["none"]
"""


# one receiver run a cell: sg13g2_inv_4 driving itself
SMALL_FIT = Path(__file__).resolve().parent / "cases" / "receivers_small.toml"


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("grid")
    (folder / "cells.toml").write_text(SMALL)
    (folder / "receivers.toml").write_text(SMALL_FIT.read_text())
    return folder


def corner_run(kit, small, name, folder, out):
    return library_step.characterise_corner(kit, name, ["sg13g2_inv_4"], out, folder, 2,
                                  settings_file=small / "cells.toml",
                                  fit=small / "receivers.toml")


def test_resume_makes_only_the_missing_runs(kit, small, tmp_path):
    first = corner_run(kit, small, "tt_25C_1p20V", tmp_path / "runs", tmp_path / "a")
    assert first.reused == 0 and first.made == first.rows[0][6] and not first.failed
    records = sorted((tmp_path / "runs" / "records").rglob("*.json"))
    assert len(records) == first.made
    # three runs without records, as an interrupt leaves them
    for path in records[:3]:
        path.unlink()
    again = corner_run(kit, small, "tt_25C_1p20V", tmp_path / "runs", tmp_path / "b")
    assert (again.made, again.reused) == (3, first.made - 3)
    assert again.target.read_text() == first.target.read_text()
    # a damaged record stops the corner and writes no library
    records[5].write_text(records[5].read_text()[:40])
    with pytest.raises(jobs.JobError, match=str(records[5])):
        corner_run(kit, small, "tt_25C_1p20V", tmp_path / "runs", tmp_path / "c")
    assert not (tmp_path / "c" / "tresk_sg13g2_tt_25C_1p20V.lib").exists()


def test_two_corners_in_both_orders_give_the_same_libraries(kit, small, tmp_path):
    names = ["tt_25C_1p20V", "ss_125C_1p08V"]
    texts = {}
    for order in (names, names[::-1]):
        folder = tmp_path / "-".join(order)
        for name in order:
            result = corner_run(kit, small, name, folder / "runs", folder / "lib")
            assert result.reused == 0
            texts.setdefault(name, []).append(result.target.read_text())
    for name in names:
        assert texts[name][0] == texts[name][1]
    assert texts[names[0]][0] != texts[names[1]][0]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unknown_corner_fails_and_writes_nothing(kit, small, tmp_path):
    with pytest.raises(kitmod.KitError, match="no corner 'tt_30C_1p20V'"):
        corner_run(kit, small, "tt_30C_1p20V", tmp_path / "runs", tmp_path / "lib")
    assert not (tmp_path / "lib").exists()


def test_missing_model_section_fails_and_writes_nothing(tmp_path):
    # a kit of the made-up name nokit whose model library lacks mos_ss
    root = tmp_path / "pdk" / "nokit"
    root.mkdir(parents=True)
    (root / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    kit = kitmod.Kit("nokit", root, {"models": "cornerMOSlv.lib",
                                     "section": {"tt": "mos_tt", "ss": "mos_ss"}})
    assert kitmod.model_section(kit, "tt") == "mos_tt"
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\nkit = "nokit"\n[[corner]]\nname = "ss_125C_1p08V"\n'
                      'process = "ss"\nvdd = 1.08\ntemp = 125\n')
    with pytest.raises(kitmod.KitError, match="no section mos_ss for process ss in kit nokit"):
        library_step.characterise_corner(kit, "ss_125C_1p08V", ["sg13g2_inv_4"], tmp_path / "lib",
                               tmp_path / "runs", 1, limits=limits)
    assert not (tmp_path / "lib").exists() and not (tmp_path / "runs").exists()


def test_job_folder_that_cannot_be_written_fails_in_the_command(tmp_path, capsys):
    from tresk import cli
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    status = cli.main(["characterise", "--corner", "tt_25C_1p20V", "--cells", "sg13g2_inv_4",
                       "--out", str(tmp_path / "lib"), "--runs", str(blocker / "runs")])
    assert status == 2
    assert "job folder cannot be written" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_corner_all_names_the_nine_corners_in_table_order(kit):
    names = ch.corner_names("all", kit)
    assert names == list(kitmod.corners()) and len(names) == 9
    assert ch.corner_names("ss_m40C_1p08V", kit) == ["ss_m40C_1p08V"]
    with pytest.raises(kitmod.KitError, match="or all"):
        ch.corner_names("every", kit)
