# ==============================================================================
# test_ngspice.py  ngspice runs, raw reader and crossing accuracy
# ==============================================================================

import math
from string import Template

import numpy as np
import pytest

from tresk import ngspice, waveform
from tresk.ngspice import RawError, SimulationError

PS = 1e-12
VDD = 1.2
ACCURACY = 0.1 * PS

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Ramps from 100 ps to 200 ps, driven straight onto a and b.
RAMPS = dict(rise_node="a", fall_node="b", start="100p", stop="200p", vdd=VDD, load="",
             step="1p", end="400p")

# Steps of 1 fs at 100 ps into R = 1k, C = 100f on a and b.
STEPS = dict(rise_node="drive_a", fall_node="drive_b", start="100p", stop="100.001p", vdd=VDD,
             step="1p", end="600p",
             load="r_a drive_a a 1k\nc_a a 0 100f\nr_b drive_b b 1k\nc_b b 0 100f")
STEP_MIDPOINT = 100.0005 * PS
TAU = 1e3 * 100e-15


def deck(cases, **settings):
    return Template((cases / "ramp.sp").read_text()).substitute(settings)


@pytest.fixture(scope="module")
def ramps(kit, cases, tmp_path_factory):
    return ngspice.run(kit, deck(cases, **RAMPS), tmp_path_factory.mktemp("ngspice") / "ramps")


@pytest.fixture(scope="module")
def steps(kit, cases, tmp_path_factory):
    return ngspice.run(kit, deck(cases, **STEPS), tmp_path_factory.mktemp("ngspice") / "steps")


def altered(source, folder, old, new):
    """Copy a raw file with one header byte string replaced exactly once."""
    blob = source.read_bytes()
    assert blob.count(old) == 1, old
    path = folder / "altered.raw"
    path.write_bytes(blob.replace(old, new))
    return path


def point_count(path):
    head = path.read_bytes()[:1000].decode("ascii", errors="replace")
    line = next(line for line in head.splitlines() if line.startswith("No. Points:"))
    return int(line.split(":")[1])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def test_run_writes_its_files(ramps):
    assert ramps.raw.is_file()
    assert (ramps.folder / ".spiceinit").is_file()
    assert ramps.deck.read_text().startswith("* tresk test bench")


@pytest.mark.parametrize("broken", [
    "vbad c pwl(0 0 1p 1)",
    ".tarn 1p 2p",
    "xbad a c nosuchcell",
    "rbad a c",
])
def test_run_fails_on_a_syntax_error(kit, cases, tmp_path, broken):
    with pytest.raises(SimulationError):
        ngspice.run(kit, deck(cases, **{**RAMPS, "load": broken}), tmp_path / "run")


def test_run_fails_on_an_unknown_control_command(kit, cases, tmp_path):
    text = deck(cases, **RAMPS).replace("set num_threads=1", "sett num_threads=1")
    with pytest.raises(SimulationError):
        ngspice.run(kit, text, tmp_path / "run")


def test_run_fails_without_a_raw_file(kit, cases, tmp_path):
    text = deck(cases, **RAMPS).replace("write out.raw v(a) v(b)\n", "")
    with pytest.raises(SimulationError, match="no raw file"):
        ngspice.run(kit, text, tmp_path / "run")
    with pytest.raises(SimulationError, match="no raw file"):
        ngspice.run(kit, deck(cases, **RAMPS), tmp_path / "other", raw_name="other.raw")


def test_run_fails_without_ngspice(kit, cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        ngspice.run(kit, deck(cases, **RAMPS), tmp_path / "run")


# ------------------------------------------------------------------------------
# Raw reader
# ------------------------------------------------------------------------------

def test_raw_holds_time_and_both_vectors(ramps):
    raw = ngspice.read_raw(ramps.raw)
    assert raw.names == ["time", "v(a)", "v(b)"]
    assert raw.data.shape == (point_count(ramps.raw), 3)
    assert raw.time[0] == 0.0
    assert raw.time[-1] == pytest.approx(400 * PS, rel=1e-9)
    assert np.array_equal(raw["V(A)"], raw["v(a)"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="missing"):
        ngspice.read_raw(tmp_path / "out.raw")


def test_missing_vector_fails(ramps):
    raw = ngspice.read_raw(ramps.raw)
    with pytest.raises(RawError, match="no vector"):
        raw["v(c)"]


@pytest.mark.parametrize("cut", [1, 8, 24])
def test_truncated_raw_fails(ramps, tmp_path, cut):
    path = tmp_path / "cut.raw"
    path.write_bytes(ramps.raw.read_bytes()[:-cut])
    with pytest.raises(RawError, match="truncated"):
        ngspice.read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"Binary:\n",         b"Binarx:\n"),
    (b"No. Variables: 3",  b"No. Variables: 4"),
    (b"No. Variables: 3",  b"No. Variables: 2"),
    (b"No. Variables: 3",  b"No. Variables: x"),
    (b"No. Points:",       b"No. Pints:"),
    (b"\t1\tv(a)\tvoltage", b"\t1\tv(a)"),
    (b"Flags: real",       b"Flags: complex"),
])
def test_garbled_header_fails(ramps, tmp_path, old, new):
    with pytest.raises(RawError):
        ngspice.read_raw(altered(ramps.raw, tmp_path, old, new))


@pytest.mark.parametrize("change", [
    1,
    -1,
])
def test_point_count_unlike_the_file_fails(ramps, tmp_path, change):
    points = point_count(ramps.raw)
    path = altered(ramps.raw, tmp_path, f"No. Points: {points}\n".encode(),
                   f"No. Points: {points + change}\n".encode())
    with pytest.raises(RawError):
        ngspice.read_raw(path)


@pytest.mark.parametrize("shift", ["equal", "earlier"])
def test_non_increasing_time_fails(ramps, tmp_path, shift):
    blob = bytearray(ramps.raw.read_bytes())
    offset = blob.find(b"Binary:\n") + len(b"Binary:\n")
    data = np.frombuffer(blob, dtype="<f8", offset=offset).reshape(-1, 3)
    data = data.copy()
    data[50, 0] = data[49, 0] if shift == "equal" else data[48, 0]
    blob[offset:] = data.tobytes()
    path = tmp_path / "time.raw"
    path.write_bytes(bytes(blob))
    with pytest.raises(RawError, match="not increasing"):
        ngspice.read_raw(path)


# ------------------------------------------------------------------------------
# Crossing accuracy
# ------------------------------------------------------------------------------

# Ramp from 100 ps to 200 ps, so a fraction f of the swing is passed at
# 100 + 100 f ps on the rise and 200 - 100 f ps on the fall.
@pytest.mark.parametrize("edge, node", [("rise", "v(a)"), ("fall", "v(b)")])
@pytest.mark.parametrize("fraction", [0.5, 0.2, 0.8, 0.35])
def test_ramp_crossing(ramps, edge, node, fraction):
    raw = ngspice.read_raw(ramps.raw)
    expected = (100 + 100 * fraction) * PS if edge == "rise" else (200 - 100 * fraction) * PS
    found = waveform.crossing(raw.time, raw[node], fraction * VDD, edge, name=node)
    assert found == pytest.approx(expected, abs=ACCURACY)


@pytest.mark.parametrize("edge, node", [("rise", "v(a)"), ("fall", "v(b)")])
def test_ramp_slew(ramps, edge, node):
    raw = ngspice.read_raw(ramps.raw)
    measured, start, end = waveform.slew(raw.time, raw[node], 0.2 * VDD, 0.8 * VDD, edge, name=node)
    assert measured == pytest.approx(60 * PS, abs=ACCURACY)
    assert start == pytest.approx(120 * PS, abs=ACCURACY)
    assert end == pytest.approx(180 * PS, abs=ACCURACY)


@pytest.mark.parametrize("edge, node", [("rise", "v(a)"), ("fall", "v(b)")])
def test_rc_step_half_point(steps, edge, node):
    raw = ngspice.read_raw(steps.raw)
    found = waveform.crossing(raw.time, raw[node], 0.5 * VDD, edge, name=node)
    assert found == pytest.approx(STEP_MIDPOINT + TAU * math.log(2), abs=ACCURACY)
