# ==============================================================================
# test_power.py  Supply energy, internal energy and leakage
# ==============================================================================

import re
import string
from pathlib import Path

import numpy as np
import pytest

from tresk import characterise as ch
from tresk import kit as kitmod
from tresk import liberty, ngspice, waveform

CASES = Path(__file__).resolve().parent / "cases"
COMMITTED = Path(__file__).resolve().parents[1] / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib"


# ------------------------------------------------------------------------------
# Supply energy
# ------------------------------------------------------------------------------

TIME = np.linspace(0.0, 2e-9, 201)


def test_supply_energy_of_a_constant_current():
    # 1 mA drawn for 1 ns from 1.2 V is 1.2 pJ; the source's branch current is negative
    current = np.where((TIME >= 0.5e-9) & (TIME <= 1.5e-9), -1e-3, 0.0)
    energy = waveform.supply_energy(TIME, current, 1.2, 0.2e-9, 1.8e-9, (0.9e-9, 1.1e-9))
    assert energy == pytest.approx(1.2e-12, rel=0.02)
    # a current into the source gives the sign away
    assert waveform.supply_energy(TIME, -current, 1.2, 0.2e-9, 1.8e-9,
                                  (0.9e-9, 1.1e-9)) == pytest.approx(-energy, abs=0)


@pytest.mark.parametrize("window, edge", [
    ((0.2e-9, 1.0e-9), (0.9e-9, 1.1e-9)),     # ends inside the edge
    ((1.0e-9, 1.8e-9), (0.9e-9, 1.1e-9)),     # starts inside the edge
    ((0.2e-9, 0.8e-9), (0.9e-9, 1.1e-9)),     # ends before it
])
def test_window_that_misses_the_edge_fails(window, edge):
    with pytest.raises(waveform.WaveformError, match="misses the edge"):
        waveform.supply_energy(TIME, np.zeros_like(TIME), 1.2, *window, edge)


def test_window_just_holding_the_edge_passes():
    assert waveform.supply_energy(TIME, np.zeros_like(TIME), 1.2, 0.9e-9, 1.1e-9,
                                  (0.9e-9, 1.1e-9)) == 0


@pytest.mark.parametrize("garble", ["nan", "short", "outside"])
def test_garbled_current_vector_fails(garble):
    current = np.full_like(TIME, -1e-4)
    stop = 1.8e-9
    if garble == "nan":
        current[50] = np.nan
    elif garble == "short":
        current = current[:-1]
    else:
        stop = 2.5e-9
    with pytest.raises(waveform.WaveformError):
        waveform.supply_energy(TIME, current, 1.2, 0.2e-9, stop, (0.9e-9, 1.1e-9))


# ------------------------------------------------------------------------------
# Internal energy
# ------------------------------------------------------------------------------

def point(energy, window):
    return ch.Point(0.1, 0.1, 0.002, 0.08, energy, window)


def test_internal_energy_by_hand():
    # 100 pW for 1 ns and 200 pW for 2 ns are 0.5 aJ; 10 fF at 1.2 V is 14.4 fJ
    sample = point(0.0200, (0.0, 1.0, 3.0))
    rise = ch.internal_energy(sample, 0.010, 1.2, "rise", 100.0, 200.0)
    fall = ch.internal_energy(sample, 0.010, 1.2, "fall", 100.0, 200.0)
    assert rise == pytest.approx(0.0200 - 5e-7 - 0.0144, rel=1e-9, abs=0)
    assert fall == pytest.approx(0.0200 - 5e-7, rel=1e-9, abs=0)
    # the two leakage states weigh their own parts of the window
    swapped = ch.internal_energy(sample, 0.010, 1.2, "fall", 200.0, 100.0)
    assert swapped == pytest.approx(0.0200 - 4e-7, rel=1e-9, abs=0)


def test_internal_energy_refuses_a_bad_window_or_leakage():
    with pytest.raises(ch.CharacterisationError, match="does not hold"):
        ch.internal_energy(point(0.02, (0.0, 4.0, 3.0)), 0.01, 1.2, "rise", 1.0, 1.0)
    with pytest.raises(ch.CharacterisationError, match="negative"):
        ch.internal_energy(point(0.02, (0.0, 1.0, 3.0)), 0.01, 1.2, "rise", -1.0, 1.0)


def test_buf8_supply_energy_against_cv2(kit, typical, tmp_path):
    """Hand check: at the largest load the supply energy of a rising output is
    about C x VDD^2, and that of a falling output a small share of it."""
    corner, thresholds = typical
    top = liberty.read(COMMITTED)
    cell_group, = top.find("cell", "sg13g2_buf_8")
    load = float(cell_group.find("pin", "X")[0].attribute("max_capacitance"))
    setting = ch.Setting(kit, corner, thresholds, tmp_path, workers=1)
    cell = ch.load_cells(kit, ["sg13g2_buf_8"])["sg13g2_buf_8"]
    arc, = ch.arcs_of(cell)
    cv2 = load * corner.vdd ** 2
    ratios = {}
    for edge in ("rise", "fall"):
        found, = ch.simulate(setting, cell, arc, edge, 0.1, [load], 20.0, f"hand_{edge}")
        ratios[arc.output_edge(edge)] = found.energy / cv2
    assert 1.0 <= ratios["rise"] <= 1.2, ratios
    assert ratios["fall"] < 0.2, ratios


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

STATES = [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0)),
          (("A", 1), ("B", 1))]
PRINTED = "\n".join(f"vdd{k}#branch = {-(k + 1) * 1e-10:.6e}" for k in range(4))


def test_read_leakage_by_hand():
    # 0.1 nA from 1.2 V is 120 pW
    found = ch.read_leakage(PRINTED, STATES, 1.2, "log")
    assert [found[state] for state in STATES] == pytest.approx([120.0, 240.0, 360.0, 480.0],
                                                               rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("vdd3#branch", "vdd9#branch"), "no current printed for vdd3"),
    (PRINTED.replace("-4.000000e-10", "garbled"), "is not a number"),
    (PRINTED.replace("-4.000000e-10", "nan"), "delivers no power"),
    (PRINTED.replace("-2.000000e-10", "2.000000e-10"), "delivers no power"),
])
def test_read_leakage_garbled_fails(text, message):
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.read_leakage(text, STATES, 1.2, "log")


def test_input_states_and_their_when(kit):
    cell = ch.load_cells(kit, ["sg13g2_a21oi_1"])["sg13g2_a21oi_1"]
    states = ch.input_states(cell)
    assert len(states) == 8 and len(set(states)) == 8
    assert ch.when_of(states[0]) == "!A1&!A2&!B1" and ch.when_of(states[-1]) == "A1&A2&B1"


def test_inv4_leakage_against_a_long_transient(kit, typical, tmp_path):
    corner, _ = typical
    top = liberty.read(COMMITTED)
    cell_group, = top.find("cell", "sg13g2_inv_4")
    committed = {group.attribute("when"): float(group.attribute("value"))
                 for group in cell_group.find("leakage_power")}
    nodes = {"A": "in", "Y": "out", "VDD": "vdd", "VSS": "vss"}
    ports = kitmod.subckt_ports(kit.path("cell_netlist"), "sg13g2_inv_4")
    deck = string.Template((CASES / "leakage_tran.sp").read_text()).substitute(
        cell="sg13g2_inv_4", models=kit.path("models"),
        section=kit.section(corner.process), netlist=kit.path("cell_netlist"),
        temp=corner.temp, vdd=corner.vdd, level=0, nodes=" ".join(nodes[p] for p in ports))
    run = ngspice.run(kit, deck, tmp_path / "tran", raw_name=None)
    match = re.search(r"^averaged\s+(\S+)", run.log.read_text(), re.M)
    assert match, f"{run.log}: no current printed"
    power = -float(match.group(1)) * corner.vdd * 1e12
    assert committed["!A"] == pytest.approx(power, rel=0.02)
