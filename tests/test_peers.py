# ==============================================================================
# test_peers.py  Magic and klayout-pex runs, their readers, comparison
# ==============================================================================

import contextlib
import io
import platform
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tresk import cli, jobs, peers
from tresk import kit as kitmod
from tresk.extract import Tree
from tresk.peers import ExtNet, KpexCase, KpexNet, PeerCase, PeerError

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


def compared(name, error):
    return peers.Comparison(name, 1.0, {"snk0": 1.0}, cap_error=error)


@pytest.mark.parametrize("reverse", [False, True], ids=["a first", "b first"])
@pytest.mark.parametrize("errors, expected", [((5.0, 5.0), (5.0, "b")),
                                              ((5.0 + 1e-9, 5.0), (5.0 + 1e-9, "a")),
                                              ((5.0, 5.0 + 1e-9), (5.0 + 1e-9, "b"))],
                         ids=["tie", "a larger", "b larger"])
def test_worst_of_equal_errors_is_the_greatest_name(errors, expected, reverse):
    rows = [compared("a", errors[0]), compared("b", errors[1])]
    if reverse:
        rows.reverse()
    assert peers.worst(rows, "cap") == expected


def test_worst_of_no_cases_fails():
    with pytest.raises(PeerError, match="no cases to take the worst kpex_r error of"):
        peers.worst([], "kpex_r")


def test_worst_of_an_unknown_error_fails(tmp_path):
    row = peers.compare(tree(1.0), peer("wire", 1.1, ext_file(tmp_path)))
    with pytest.raises(PeerError, match="no error 'c'; the errors are cap, r, kpex_cap, kpex_r"):
        peers.worst([row], "c")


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


# ------------------------------------------------------------------------------
# klayout-pex netlist reader
# ------------------------------------------------------------------------------

BRANCH = "branch_metal2_500um_3sinks"
BRANCH_SINKS = ["snk0", "snk1", "snk2"]

# As kpex extract --2.5D --mode RC wrote it for the case, its comment banner
# cut down to one line
KPEX_NETLIST = """*** NGSPICE file created by KLayout-PEX 0.6.12

.SUBCKT branch_metal2_500um_3sinks drv snk0 snk1 snk2 sub!
Cext_1 sub! drv 1.83782f
Cext_2 sub! drv|snk0|snk1|snk2 16.6501f
Cext_3 sub! drv|snk0|snk1|snk2.$1.Metal2 16.6501f
Cext_4 sub! snk0 1.83782f
Cext_5 sub! snk1 0.186389f
Cext_6 sub! snk2 0.186389f
Rext_1 drv drv|snk0|snk1|snk2 22
Rext_2 drv|snk0|snk1|snk2 drv|snk0|snk1|snk2.$1.Metal2 176
Rext_3 drv|snk0|snk1|snk2 snk1 2.156
Rext_4 drv|snk0|snk1|snk2.$1.Metal2 snk0 22
Rext_5 drv|snk0|snk1|snk2.$1.Metal2 snk2 2.156
.ENDS branch_metal2_500um_3sinks
"""
KPEX_CAP = 2 * (1.83782 + 16.6501 + 0.186389)
C_LINE = "Cext_3 sub! drv|snk0|snk1|snk2.$1.Metal2 16.6501f"
R_LINE = "Rext_2 drv|snk0|snk1|snk2 drv|snk0|snk1|snk2.$1.Metal2 176"


def kpex_file(folder, old=None, new=None):
    text = KPEX_NETLIST
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = folder / "wire.spice"
    path.write_text(text)
    return path


def test_kpex_netlist_gives_total_c_and_path_r(tmp_path):
    net = peers.read_kpex(kpex_file(tmp_path), BRANCH, "drv", BRANCH_SINKS)
    assert net.cap == pytest.approx(KPEX_CAP, rel=1e-12)
    assert net.resistance["snk0"] == pytest.approx(220.0, rel=1e-12)
    assert net.resistance["snk1"] == pytest.approx(24.156, rel=1e-12)
    assert net.resistance["snk2"] == pytest.approx(200.156, rel=1e-12)


def test_kpex_continuation_line_is_read(tmp_path):
    path = kpex_file(tmp_path, " snk1 snk2 sub!\n", "\n+ snk1 snk2 sub!\n")
    net = peers.read_kpex(path, BRANCH, "drv", BRANCH_SINKS)
    assert set(net.resistance) == set(BRANCH_SINKS)


@pytest.mark.parametrize("old, new, says", [
    (C_LINE, C_LINE.replace("16.6501f", "16.65x01f"), "capacitance '16.65x01f'"),
    (C_LINE, C_LINE.replace("16.6501f", "16.6501fF"), "capacitance '16.6501fF'"),
    (C_LINE, C_LINE.replace("16.6501f", "nan"), "capacitance 'nan'"),
    (C_LINE, C_LINE.replace("16.6501f", "-16.6501f"), "capacitance of -16.6501 fF"),
    (R_LINE, R_LINE.replace(" 176", " 17six"), "resistance '17six'"),
    (R_LINE, R_LINE.replace(" 176", " inf"), "resistance 'inf'"),
    (R_LINE, R_LINE.replace(" 176", " 0"), "resistor of 0 ohm"),
])
def test_garbled_kpex_value_fails(tmp_path, old, new, says):
    with pytest.raises(PeerError, match=re.escape(says)):
        peers.read_kpex(kpex_file(tmp_path, old, new), BRANCH, "drv", BRANCH_SINKS)


@pytest.mark.parametrize("old, new, says", [
    (C_LINE, C_LINE.replace(" 16.6501f", ""), "capacitor line has 3 fields"),
    (R_LINE, R_LINE.replace(" 176", ""), "resistor line has 3 fields"),
    ("Rext_5 drv|snk0|snk1|snk2.$1.Metal2 snk2 2.156\n", "", "no resistor reaches snk2"),
    (" snk2 sub!\n", " sub!\n", "ports snk2 missing"),
    (".ENDS branch_metal2_500um_3sinks\n", "", "has no .ENDS"),
    (".SUBCKT branch_metal2_500um_3sinks", ".SUBCKT other", "no .SUBCKT"),
    ("Cext_6 sub! snk2", "Cext_6 snk1 snk2", "not to sub!"),
    ("Rext_1", "Xext_1", "element Xext_1 is not a resistor or capacitor"),
])
def test_kpex_netlist_missing_a_value_fails(tmp_path, old, new, says):
    with pytest.raises(PeerError, match=re.escape(says)):
        peers.read_kpex(kpex_file(tmp_path, old, new), BRANCH, "drv", BRANCH_SINKS)


def test_kpex_netlist_without_capacitors_fails(tmp_path):
    path = kpex_file(tmp_path)
    path.write_text("".join(line + "\n" for line in KPEX_NETLIST.splitlines()
                            if not line.startswith("C")))
    with pytest.raises(PeerError, match="no capacitors"):
        peers.read_kpex(path, BRANCH, "drv", BRANCH_SINKS)


def test_missing_kpex_netlist_fails(tmp_path):
    with pytest.raises(PeerError, match="wrote no netlist"):
        peers.read_kpex(tmp_path / "wire.spice", BRANCH, "drv", BRANCH_SINKS)


# ------------------------------------------------------------------------------
# Comparison with klayout-pex
# ------------------------------------------------------------------------------

def kpex_peer(name, cap, resistance):
    return KpexCase(name, net=KpexNet(f"{name}.spice", cap, {"snk0": resistance}))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_kpex_errors_are_picked(reverse):
    rows = [peers.compare(tree(1.0, 10.0), PeerCase("low"), kpex_peer("low", 1.05, 10.1)),
            peers.compare(tree(1.0, 10.0), PeerCase("high"), kpex_peer("high", 1.08, 10.15))]
    if reverse:
        rows.reverse()
    assert rows[0].kpex_r_error != rows[1].kpex_r_error
    assert rows[0].kpex_cap_error != rows[1].kpex_cap_error
    assert peers.worst(rows, "kpex_r")[1] == "high"
    assert peers.worst(rows, "kpex_cap")[1] == "high"
    assert peers.worst(rows, "kpex_r")[0] == pytest.approx(peers.error_pct(10.0, 10.15),
                                                           rel=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sink_of_a_case_is_picked(reverse):
    fork = Tree("fork", "magic", 1, ["Metal2"] * 3, [0.5, 0.25, 0.25], [-1, 0, 0],
                [0.0, 10.0, 20.0], ["driver", "wire", "wire"], {"snk0": 1, "snk1": 2},
                {"Metal2": 1.0})
    errors = [0.5, 1.5][::-1] if reverse else [0.5, 1.5]
    theirs = {"snk0": 10.0 / (1 + errors[0] / 100), "snk1": 20.0 / (1 + errors[1] / 100)}
    row = peers.compare(fork, PeerCase("fork"), KpexCase("fork", KpexNet("fork.spice", 1.0,
                                                                         theirs)))
    assert row.kpex_r_sink == ("snk0" if reverse else "snk1")
    assert row.kpex_r_error == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("cap_pct, r_pct, missed", [
    (9.99, 1.99, []),
    (10.01, 1.99, ["klayout-pex C"]),
    (9.99, 2.01, ["klayout-pex R"]),
])
def test_kpex_error_just_past_its_bound_fails(cap_pct, r_pct, missed):
    assert (peers.C_BOUND_PCT, peers.R_BOUND_PCT) == (10, 2)
    row = peers.compare(tree(1.0, 10.0), PeerCase("wire"),
                        kpex_peer("wire", 1.0 / (1 + cap_pct / 100), 10.0 / (1 + r_pct / 100)))
    assert row.kpex_cap_error == pytest.approx(cap_pct, rel=1e-9)
    assert row.kpex_r_error == pytest.approx(r_pct, rel=1e-9)
    found = peers.misses([row])
    assert len(found) == len(missed)
    for reason, label in zip(found, missed):
        assert reason.startswith(f"wire: {label} error ")


def test_magic_c_just_past_its_bound_fails(tmp_path):
    row = peers.compare(tree(1.1001), peer("wire", 1.0, ext_file(tmp_path)))
    assert peers.misses([row], kpex=False) == ["wire: Magic C error 10.01% is past 10%"]


def test_kpex_failure_is_a_miss_and_never_a_figure():
    failed = KpexCase("wire", failure=PeerError("kpex exit status 1", "wire/kpex.log"))
    row = peers.compare(tree(1.0), PeerCase("wire"), failed)
    assert row.kpex_failure is failed.failure
    assert row.kpex_cap_error is None and row.kpex_r_error is None
    assert peers.worst([row], "kpex_cap") is None and peers.worst([row], "kpex_r") is None
    assert peers.misses([row]) == ["wire: klayout-pex did not run"]


@pytest.mark.parametrize("reverse", [False, True])
def test_figures_are_the_worst_of_every_case(reverse):
    rows = [peers.compare(tree(1.0, 10.0), PeerCase("low"), kpex_peer("low", 1.05, 10.1)),
            peers.compare(tree(1.0, 10.0), PeerCase("high"), kpex_peer("high", 1.08, 10.15))]
    if reverse:
        rows.reverse()
    found = peers.figures(rows)
    assert sorted(found) == ["kpex_cap", "kpex_r"]
    assert found["kpex_cap"] == (pytest.approx(peers.error_pct(1.0, 1.08), rel=1e-12), "high")
    assert found["kpex_r"][1] == "high"
    assert peers.figures(rows, kpex=False) == {}


def test_figures_leave_out_a_peer_that_failed_on_one_case(tmp_path):
    path = ext_file(tmp_path)
    good = peers.compare(tree(1.0, 10.0), PeerCase("good", net=ExtNet(path, "snk0", 1.1,
                                                                      ("drv",), "ngspice()"),
                                                    resistance={"snk0": 10.1}),
                         kpex_peer("good", 1.05, 10.1))
    bad = peers.compare(tree(1.0, 10.0), PeerCase("bad", cap_failure=PeerError("crash"),
                                                  resistance={"snk0": 10.2}),
                        KpexCase("bad", failure=PeerError("kpex exit status 1")))
    assert sorted(peers.figures([good])) == ["cap", "kpex_cap", "kpex_r", "r"]
    assert sorted(peers.figures([good, bad])) == ["r"]
    assert sorted(peers.figures([bad, good])) == ["r"]


def test_kpex_without_a_sink_fails():
    row = peers.compare(tree(1.0), PeerCase("wire"),
                        KpexCase("wire", net=KpexNet("wire.spice", 1.0, {"snk9": 10.0})))
    assert "no resistance to snk0" in row.kpex_failure.reason
    assert row.kpex_cap_error is None


# ------------------------------------------------------------------------------
# Failing klayout-pex
# ------------------------------------------------------------------------------

def fake_kpex(folder, extract):
    """A kpex that runs a shell body for extract and hands anything else, and its
    Python, to the real klayout-pex environment."""
    real = peers.kpex_executable()
    (folder / "bin").mkdir()
    for name, body in (("kpex", f'[ "$1" = extract ] || exec {real} "$@"\n{extract}'),
                       ("python", f'exec {real.parent / "python"} "$@"')):
        script = folder / "bin" / name
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
    return folder / "bin" / "kpex"


def test_crashing_kpex_is_reported(cases, tmp_path):
    kpex = fake_kpex(tmp_path, "echo LVS failed; exit 3")
    found = peers.kpex_case(cases / "wires" / f"{CASE}.gds", CASE, ["snk0"], tmp_path / "runs",
                            kpex)
    assert found.net is None
    assert "kpex exit status 3" in found.failure.reason
    assert "last log line: LVS failed" in found.failure.reason


def test_kpex_that_writes_no_netlist_fails(cases, tmp_path):
    kpex = fake_kpex(tmp_path, "exit 0")
    found = peers.kpex_case(cases / "wires" / f"{CASE}.gds", CASE, ["snk0"], tmp_path / "runs",
                            kpex)
    assert "wrote no netlist" in found.failure.reason


def test_hung_kpex_times_out(cases, tmp_path):
    kpex = fake_kpex(tmp_path, "sleep 60")
    with pytest.raises(PeerError, match="timed out"):
        peers.run_kpex(cases / "wires" / f"{CASE}.gds", CASE, tmp_path / "run", kpex, timeout=1)


def test_kpex_case_reads_the_netlist_it_was_told_to_write(cases, tmp_path):
    (tmp_path / "netlist").write_text(KPEX_NETLIST)
    kpex = fake_kpex(tmp_path, f'echo "$@" > args\nwhile [ $# -gt 1 ]; do '
                               f'[ "$1" = --out-netlist ] && cp {tmp_path / "netlist"} "$2"; '
                               f'shift; done')
    found = peers.kpex_case(cases / "wires" / f"{BRANCH}.gds", BRANCH, BRANCH_SINKS,
                            tmp_path / "runs", kpex)
    assert found.failure is None
    assert found.net.cap == pytest.approx(KPEX_CAP, rel=1e-12)
    args = (tmp_path / "runs" / BRANCH / "kpex" / "args").read_text().split()
    assert {"--2.5D", "--pdk", "ihp-sg13g2", "--cell", BRANCH} <= set(args)
    assert args[args.index("--threads") + 1] == "1"


def test_missing_kpex_fails(kit, cases, tmp_path):
    with pytest.raises(PeerError, match="klayout-pex is not installed"):
        peers.run_peers(kit, [(CASE, ["snk0"])], cases / "wires", tmp_path / "runs",
                        kpex=tmp_path / "kpex")
    found = peers.kpex_case(cases / "wires" / f"{CASE}.gds", CASE, ["snk0"], tmp_path / "runs",
                            tmp_path / "kpex")
    assert "klayout-pex is not installed" in found.failure.reason


def test_kpex_without_klayout_fails(kit, cases, tmp_path, monkeypatch):
    kpex = peers.kpex_executable()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PeerError, match="klayout is not on PATH"):
        peers.run_kpex(cases / "wires" / f"{CASE}.gds", CASE, tmp_path / "run", kpex)


def test_peers_command_prints_did_not_run_when_kpex_fails(tmp_path, capsys):
    kpex = fake_kpex(tmp_path, "echo LVS failed; exit 1")
    status = cli.main(["peers", "--only", CASE, "--kpex", str(kpex),
                       "--out", str(tmp_path / "runs")])
    output = capsys.readouterr().out
    assert status == 1
    line = next(line for line in output.splitlines() if line.startswith(CASE))
    assert "did not run: " in line and "LVS failed" in line
    assert "kpex_r_error_pct" not in output and "kpex_c_error_pct" not in output
    assert f"fails: {CASE}: klayout-pex did not run" in output


def test_peers_command_rejects_an_unknown_case(tmp_path, capsys):
    status = cli.main(["peers", "--only", "nocase", "--out", str(tmp_path / "runs")])
    assert status == 2
    assert "no cases nocase" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# klayout-pex set-up
# ------------------------------------------------------------------------------

def kpex_setup(tmp_path, python):
    return subprocess.run(["make", "-C", str(kitmod.ROOT), "--no-print-directory",
                           f"KPEX_PYTHON={python}", f"KPEX_VENV={tmp_path / 'venv'}", "kpex"],
                          capture_output=True, text=True, timeout=300)


def test_kpex_setup_fails_on_an_old_interpreter(tmp_path):
    assert sys.version_info < (3, 12)
    done = kpex_setup(tmp_path, sys.executable)
    assert done.returncode != 0
    assert (f"KPEX_PYTHON {sys.executable} is Python {platform.python_version()}; "
            f"klayout-pex needs 3.12 or later") in done.stderr
    assert not (tmp_path / "venv").exists()


def test_kpex_setup_fails_on_an_interpreter_that_does_not_run(tmp_path):
    shim = tmp_path / "python3.12"
    shim.write_text("#!/bin/sh\necho 'pyenv: python3.12: command not found' >&2\nexit 127\n")
    shim.chmod(0o755)
    for python in (shim, tmp_path / "missing" / "python3.12"):
        done = kpex_setup(tmp_path, python)
        assert done.returncode != 0
        assert f"KPEX_PYTHON {python} does not run" in done.stderr
        assert not (tmp_path / "venv").exists()
    assert "pyenv: python3.12: command not found" in kpex_setup(tmp_path, shim).stderr


# ------------------------------------------------------------------------------
# klayout-pex values
# ------------------------------------------------------------------------------

def test_kpex_values_are_the_magic_nominal_set(kit):
    theirs = peers.kpex_values(peers.kpex_tech_file())
    ours = kitmod.wire_values(kit, "magic")
    assert peers.value_differences(theirs, ours) == []
    assert theirs.layer("Metal2").sheet == pytest.approx(0.088, rel=1e-12)
    assert theirs.cut("Via1") == pytest.approx(ours.cut("Via1"), rel=1e-12)


def test_value_differences_are_found(kit):
    ours = kitmod.wire_values(kit, "magic")
    theirs = peers.kpex_values(peers.kpex_tech_file())
    theirs.found["Metal1"]["sheet"] = 0.135
    del theirs.cuts["TopVia2"]
    assert peers.value_differences(theirs, ours) == ["Metal1 sheet 0.135 against 0.11",
                                                     "TopVia2 missing"]


@pytest.mark.parametrize("text, says", [
    ("{}", "process_parasitics"),
    ("{", "JSONDecodeError"),
    ('{"process_parasitics": {"resistance": {"layers": [{"layer_name": "Metal1", '
     '"resistance": "110x"}], "vias": []}, "capacitance": {"substrates": []}}}',
     "Metal1 has resistance '110x'"),
])
def test_garbled_kpex_tech_file_fails(tmp_path, text, says):
    path = tmp_path / "tech.pb.json"
    path.write_text(text)
    with pytest.raises(PeerError, match=re.escape(says)):
        peers.kpex_values(path)


# ------------------------------------------------------------------------------
# Real klayout-pex
# ------------------------------------------------------------------------------

def test_kpex_on_a_straight_wire_meets_the_hand_figure(cases, tmp_path):
    found = peers.kpex_case(cases / "wires" / f"{CASE}.gds", CASE, ["snk0"], tmp_path)
    assert found.failure is None, found.failure
    assert found.net.cap == pytest.approx(HAND_CAP, rel=1e-3)
    assert found.net.resistance["snk0"] == pytest.approx(0.088 * 100 / 0.2, rel=1e-9)


# ------------------------------------------------------------------------------
# Per-case report
# ------------------------------------------------------------------------------

REPORT = peers.REPORT


def report_rows(text):
    """Rows of the report's table, each as its ten cells."""
    cells = re.findall(r"^   \* - (.*)$|^     - (.*)$", text, re.M)
    flat = [first or second for first, second in cells]
    rows = [flat[index:index + 10] for index in range(0, len(flat), 10)]
    assert all(len(row) == 10 for row in rows)
    return rows[1:]


def test_report_writes_a_failed_run_as_did_not_run():
    good = peers.Comparison("ok", 2.0, {"snk": 10.0}, magic_cap=2.01, cap_error=0.5,
                            kpex_cap=2.02, kpex_cap_error=0.99, kpex_resistance={"snk": 10.1},
                            kpex_r_error=0.99, kpex_r_sink="snk")
    bad = peers.Comparison("bad", 3.0, {"snk": 20.0},
                           kpex_failure=PeerError("kpex exited with 1"))
    rows = report_rows(peers.report([good, bad], "tresk peers --write", []))
    assert rows[0] == ["ok", "snk", "10", "10.1", "9.90e-01", "2", "2.02", "9.90e-01",
                       "2.01", "5.00e-01"]
    assert rows[1][:3] == ["bad", "snk", "20"]
    assert rows[1][3:5] == ["did not run", "did not run"]
    assert rows[1][6:] == ["did not run"] * 4


def test_committed_report_holds_every_case_within_its_bounds(cases):
    from tresk import layout
    names = [case.name for case in layout.load_cases(cases / "wires.toml")]
    rows = report_rows(REPORT.read_text())
    assert [row[0] for row in rows] == names and len(names) == 64
    for row in rows:
        assert "did not run" not in row[2:8], row[0]
        assert float(row[4]) <= peers.R_BOUND_PCT, row[0]
        assert float(row[7]) <= peers.C_BOUND_PCT, row[0]


def test_command_prints_the_bench_time_and_workers(monkeypatch, capsys, tmp_path):
    values = kitmod.wire_values(kitmod.load_kit(), "magic")
    bench = peers.PeerBench("ihp-sg13g2", Path("rc"), Path("out"), values, None, [], 12.34, 3)
    monkeypatch.setattr(peers, "run_bench", lambda *args: bench)
    monkeypatch.setattr(peers.PeerBench, "misses", property(lambda self: []))
    assert cli.main(["magic", "--out", str(tmp_path)]) == 0
    assert "0 cases in 12.3 s wall time on 3 workers" in capsys.readouterr().out.splitlines()


def test_bench_time_runs_from_start_to_end(monkeypatch, tmp_path):
    clock = iter([100.0, 103.5])
    monkeypatch.setattr(peers.time, "monotonic", lambda: next(clock))
    monkeypatch.setattr(peers, "run_peers", lambda *args: ([], None))
    table = tmp_path / "wires.toml"
    table.write_text('[[family]]\nname = "straight"\nlayers = ["Metal2"]\nwidth = 0\n'
                     'lengths = [100]\n')
    monkeypatch.setattr(peers.extract, "extract_cases", lambda *args: [])
    monkeypatch.setattr(peers, "figures", lambda *args: {})
    bench = peers.run_bench(table, tmp_path, tmp_path / "out", 2, None, None)
    assert bench.seconds == pytest.approx(3.5)
    assert bench.workers == jobs.workers(2)
