# ==============================================================================
# test_peers.py  Magic runs, .ext and netlist readers, comparison
# ==============================================================================

import contextlib
import io
import re

import pytest

from tresk import cli, peers
from tresk.extract import Tree
from tresk.peers import ExtNet, PeerCase, PeerError

CASE = "straight_metal2_100um"

# Metal2 at 0.2 um wide and 100 um long, in Magic's ngspice() values
HAND_CAP = 18.18e-3 * 100 * 0.2 + 34.798e-3 * 200.4

EXT = """timestamp 2083213696
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 {cscale} 0.5
resistclasses 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000
port "snk0" 3 19960 -20 20000 20 m2
port "drv" 2 0 -20 40 20 m2
{node}
equiv "snk0" "drv"
substrate "sub!" 0 0 -1073741817 -1073741817 space 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
"""
NODE = 'node "snk0" 44 {cap} 19960 -20 m2 0 0 0 0 0 0 800000 40080 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0'


def ext_file(folder, cscale=1, cap="7337.12", node=NODE):
    path = folder / "wire.ext"
    path.write_text(EXT.format(cscale=cscale, node=node.format(cap=cap)))
    return path


def fake_magic(monkeypatch, folder, body):
    """Put a magic on PATH that runs a shell body in place of Magic."""
    script = folder / "bin" / "magic"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:/usr/bin:/bin")


def tree(cap, resistance=10.0):
    """A driver and one sink joined by one resistor, the C split between them."""
    return Tree("wire", "magic", 1, ["Metal2"] * 2,
                [cap / 2, cap / 2], [-1, 0], [0.0, resistance], ["driver", "wire"],
                {"snk0": 1}, {"Metal2": 1.0})


def peer(name, cap, ext_path):
    return PeerCase(name, net=ExtNet(ext_path, "snk0", cap, ("drv", "snk0"), "ngspice()"))


# ------------------------------------------------------------------------------
# .ext reader
# ------------------------------------------------------------------------------

def test_ext_gives_the_net_cap_in_ff(tmp_path):
    net = peers.read_ext(ext_file(tmp_path))
    assert net.name == "snk0"
    assert net.cap == pytest.approx(7.33712, rel=1e-12)
    assert set(net.ports) == {"drv", "snk0"}
    assert net.style == "ngspice()"


def test_ext_cscale_scales_the_cap(tmp_path):
    net = peers.read_ext(ext_file(tmp_path, cscale=10, cap="733.712"))
    assert net.cap == pytest.approx(7.33712, rel=1e-12)


@pytest.mark.parametrize("cap", ["7337.1x2", "C", "nan", "-7337.12"])
def test_garbled_node_cap_fails(tmp_path, cap):
    with pytest.raises(PeerError, match="node C"):
        peers.read_ext(ext_file(tmp_path, cap=cap))


def test_short_node_line_fails(tmp_path):
    with pytest.raises(PeerError, match="fields"):
        peers.read_ext(ext_file(tmp_path, node='node "snk0" 44 {cap}'))


def test_missing_node_fails(tmp_path):
    with pytest.raises(PeerError, match="no node line"):
        peers.read_ext(ext_file(tmp_path, node=""))


def test_missing_scale_fails(tmp_path):
    path = ext_file(tmp_path)
    path.write_text(path.read_text().replace("scale 1000 1 0.5\n", ""))
    with pytest.raises(PeerError, match="no scale line"):
        peers.read_ext(path)


def test_missing_ext_fails(tmp_path):
    with pytest.raises(PeerError, match="no .ext file"):
        peers.read_ext(tmp_path / "wire.ext")


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

def test_netlist_resistance_through_a_tree_and_a_mesh(tmp_path):
    path = tmp_path / "wire.spice"
    path.write_text(".subckt wire drv snk0 snk1\nR0 drv a 10\nR1 a snk0 20\n"
                    "R2 a b 10\nR3 a b 10\nR4 b snk1 1k\nC0 a 0 1f\n.ends\n")
    found = peers.read_resistance(path, "drv", ["snk0", "snk1"])
    assert found["snk0"] == pytest.approx(30.0, rel=1e-12)
    assert found["snk1"] == pytest.approx(1015.0, rel=1e-12)


def test_netlist_without_a_sink_fails(tmp_path):
    path = tmp_path / "wire.spice"
    path.write_text("R0 drv a 10\n")
    with pytest.raises(PeerError, match="snk0"):
        peers.read_resistance(path, "drv", ["snk0"])


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_cap_error_is_picked(tmp_path, reverse):
    path = ext_file(tmp_path)
    rows = [peers.compare(tree(1.0), peer("low", 1.1, path)),
            peers.compare(tree(1.1), peer("high", 1.0, path))]
    if reverse:
        rows.reverse()
    assert rows[0].cap_error != rows[1].cap_error
    value, name = peers.worst(rows, "cap")
    assert name == "high"
    assert value == pytest.approx(10.0, rel=1e-9)


def test_cap_error_is_against_magic(tmp_path):
    row = peers.compare(tree(0.9), peer("wire", 1.0, ext_file(tmp_path)))
    assert row.cap_error == pytest.approx(10.0, rel=1e-9)
    assert row.r_error is None


# ------------------------------------------------------------------------------
# Failing Magic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("crash, status", [
    ("exit 139", "exit status 139 (SIGSEGV)"),
    ("kill -SEGV $$", "killed by SIGSEGV (signal 11)"),
])
def test_crash_is_reported_and_never_zero(kit, cases, tmp_path, monkeypatch, crash, status):
    fake_magic(monkeypatch, tmp_path, f"echo Processing cell; {crash}")
    found = peers.run_case(kit, cases / "wires" / f"{CASE}.gds", CASE, ["snk0"],
                           tmp_path / "runs")
    assert found.net is None and found.resistance is None
    for failure in (found.cap_failure, found.r_failure):
        assert status in failure.reason
        assert "last log line: Processing cell" in failure.reason
    row = peers.compare(tree(1.0), found)
    assert row.cap_error is None and row.r_error is None
    assert peers.worst([row], "cap") is None and peers.worst([row], "r") is None


def test_script_error_fails(kit, cases, tmp_path, monkeypatch):
    fake_magic(monkeypatch, tmp_path, "echo Error parsing")
    with pytest.raises(PeerError, match="before the end of its script"):
        peers.magic_cap(kit, cases / "wires" / f"{CASE}.gds", CASE, tmp_path / "run")


def test_hung_magic_times_out(kit, cases, tmp_path, monkeypatch):
    fake_magic(monkeypatch, tmp_path, "sleep 60")
    with pytest.raises(PeerError, match="timed out"):
        peers.magic_cap(kit, cases / "wires" / f"{CASE}.gds", CASE, tmp_path / "run", timeout=1)


def test_command_prints_no_figure_when_magic_fails(cases, tmp_path, monkeypatch, capsys):
    table = tmp_path / "wires.toml"
    table.write_text('[[family]]\nname = "straight"\nlayers = ["Metal2"]\nwidth = 0\n'
                     'lengths = [100]\n')
    fake_magic(monkeypatch, tmp_path, "exit 139")
    status = cli.main(["magic", "--cases", str(table), "--out", str(tmp_path / "runs")])
    output = capsys.readouterr().out
    assert status != 0
    assert "did not run" in output
    assert " = " not in output


def test_missing_magic_fails(kit, cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PeerError, match="not on PATH"):
        peers.run_cases(kit, [(CASE, ["snk0"])], cases / "wires", tmp_path / "runs")
    with pytest.raises(PeerError, match="not on PATH"):
        peers.magic_cap(kit, cases / "wires" / f"{CASE}.gds", CASE, tmp_path / "run")


# ------------------------------------------------------------------------------
# Real Magic
# ------------------------------------------------------------------------------

def test_magic_cap_of_a_straight_wire_meets_the_hand_figure(kit, cases, tmp_path):
    net = peers.magic_cap(kit, cases / "wires" / f"{CASE}.gds", CASE, tmp_path / "run")
    assert set(net.ports) == {"drv", "snk0"}
    assert net.cap == pytest.approx(HAND_CAP, rel=1e-3)
    assert HAND_CAP == pytest.approx(7.337, abs=5e-4)


# ------------------------------------------------------------------------------
# Every case against Magic
# ------------------------------------------------------------------------------

C_BOUND_PCT = 10
R_BOUND_PCT = 2


@pytest.fixture(scope="module")
def every_case(tmp_path_factory):
    out = tmp_path_factory.mktemp("magic")
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        status = cli.main(["magic", "--out", str(out)])
    text = buffer.getvalue()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    return status, text, {name: float(value) for name, value in figures.items()}


def test_magic_c_of_every_case_is_within_its_bound(every_case):
    status, text, figures = every_case
    assert status == 0, text
    assert "capacitance did not run" not in text
    assert figures["c_error_pct"] < C_BOUND_PCT, text


@pytest.mark.xfail(strict=True, reason="Magic 8.3.629 ends its resistance extraction in a "
                                       "segmentation fault on every wire case, so no R figure")
def test_magic_r_of_every_case_is_within_its_bound(every_case):
    _, text, figures = every_case
    assert figures["r_error_pct"] < R_BOUND_PCT, text
