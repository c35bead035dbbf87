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


def printed(supply=None, inputs=None):
    """Operating-point print of four states: supply k delivers (k + 1) x 0.1 nA,
    and each input 10 pA times its state's number, low inputs too."""
    supply = supply or {}
    inputs = inputs or {}
    lines = []
    for index, state in enumerate(STATES):
        for pin, _ in state:
            name = f"vin{index}_{pin.lower()}#branch"
            lines.append(f"{name} = {inputs.get(name, -(index + 1) * 1e-11):.6e}")
        name = f"vdd{index}#branch"
        lines.append(f"{name} = {supply.get(name, -(index + 1) * 1e-10):.6e}")
    return "\n".join(lines)


def test_read_leakage_by_hand():
    # 0.1 nA from 1.2 V is 120 pW, and 10 pA into a high input 12 pW
    found = ch.read_leakage(printed(), STATES, 1.2, "log")
    assert [found[state].supply for state in STATES] == pytest.approx(
        [120.0, 240.0, 360.0, 480.0], rel=1e-9, abs=0)
    assert [found[state].total for state in STATES] == pytest.approx(
        [120.0, 240.0 + 24.0, 360.0 + 36.0, 480.0 + 2 * 48.0], rel=1e-9, abs=0)


def test_input_held_low_is_not_counted():
    # a large current on a low input, and a small one on a high input
    text = printed(inputs={"vin2_b#branch": -5e-9, "vin2_a#branch": -1e-12})
    found = ch.read_leakage(text, STATES, 1.2, "log")[STATES[2]]
    assert found.inputs == (("A", pytest.approx(1.2, rel=1e-9)),)
    assert found.total == pytest.approx(360.0 + 1.2, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    (printed().replace("vdd3#branch", "vdd9#branch"), "no current printed for vdd3"),
    (printed().replace("vin1_b#branch", "vin9_b#branch"), "no current printed for vin1_b"),
    (printed().replace("vin0_a#branch", "vin9_a#branch"), "no current printed for vin0_a"),
    (printed(supply={"vdd3#branch": -4e-10}).replace("-4.000000e-10", "garbled"),
     "is not a number"),
    (printed().replace("-2.000000e-11", "2.0e-1x"), "is not a number"),
    (printed().replace("-4.000000e-10", "nan"), "not a current"),
    (printed().replace("-3.000000e-11", "inf"), "not a current"),
    (printed().replace("-2.000000e-10", "2.000000e-10"), "delivers no power"),
    (printed(supply={"vdd1#branch": 0.0}), "delivers no power"),
])
def test_read_leakage_garbled_fails(text, message):
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.read_leakage(text, STATES, 1.2, "log")


def test_read_leakage_total_of_zero_fails():
    # the supply delivers 12 pW and the high input takes back exactly as much
    text = printed(supply={"vdd2#branch": -1e-11}, inputs={"vin2_a#branch": 1e-11})
    with pytest.raises(ch.CharacterisationError, match="takes 0 pW"):
        ch.read_leakage(text, STATES, 1.2, "log")
    # just short of it is still power delivered
    text = printed(supply={"vdd2#branch": -1e-11}, inputs={"vin2_a#branch": 0.999e-11})
    assert ch.read_leakage(text, STATES, 1.2, "log")[STATES[2]].total == pytest.approx(
        0.012, rel=1e-6)


def test_leakage_deck_gives_every_input_its_own_source(kit, typical, tmp_path):
    corner, thresholds = typical
    cell = ch.load_cells(kit, ["sg13g2_a21oi_1"])["sg13g2_a21oi_1"]
    setting = ch.Setting(kit, corner, thresholds, tmp_path)
    states = ch.input_states(cell)
    deck = ch.leakage_deck(setting, cell, states)
    index = states.index((("A1", 1), ("A2", 0), ("B1", 1)))
    assert f"vin{index}_a1 in{index}_a1 0 1.2" in deck
    assert f"vin{index}_a2 in{index}_a2 0 0" in deck
    assert f"vin{index}_b1 in{index}_b1 0 1.2" in deck
    assert re.search(rf"^xdut{index} .*in{index}_a1 .*sg13g2_a21oi_1$", deck, re.M)
    assert f"vin{index}_b1#branch" in deck.split("print", 1)[1]


def test_input_states_and_their_when(kit):
    cell = ch.load_cells(kit, ["sg13g2_a21oi_1"])["sg13g2_a21oi_1"]
    states = ch.input_states(cell)
    assert len(states) == 8 and len(set(states)) == 8
    assert ch.when_of(states[0]) == "!A1&!A2&!B1" and ch.when_of(states[-1]) == "A1&A2&B1"


def transient_leakage(kit, corner, cell, levels, folder):
    """Power (pW) that each source delivers, averaged over a long uic transient."""
    ports = kitmod.subckt_ports(kit.path("cell_netlist"), cell)
    nodes = {"VDD": "vdd", "VSS": "vss", "Y": "out", "X": "out"}
    sources, measures = [], ["meas tran current_vdd avg i(vdd) from=10u to=20u",
                             'echo "vdd $&current_vdd" >> averages.txt']
    for pin, level in levels.items():
        nodes[pin] = f"in_{pin.lower()}"
        sources.append(f"v_{pin.lower()} in_{pin.lower()} 0 {level * corner.vdd:g}")
        measures += [f"meas tran current_{pin.lower()} avg i(v_{pin.lower()}) "
                     f"from=10u to=20u",
                     f'echo "{pin} $&current_{pin.lower()}" >> averages.txt']
    deck = string.Template((CASES / "leakage_tran.sp").read_text()).substitute(
        cell=cell, models=kit.path("models"), section=kit.section(corner.process),
        netlist=kit.path("cell_netlist"), temp=corner.temp, vdd=corner.vdd,
        sources="\n".join(sources), measures="\n".join(measures),
        nodes=" ".join(nodes[port] for port in ports))
    run = ngspice.run(kit, deck, folder, raw_name=None)
    averages = run.folder / "averages.txt"
    assert averages.is_file(), f"{run.log}: no averages written"
    found = {}
    for line in averages.read_text().splitlines():
        match = re.fullmatch(r"(\w+) (\S+)", line.strip())
        assert match, f"{averages}: cannot read {line!r}"
        found[match.group(1)] = float(match.group(2))
    assert set(found) == {"vdd", *levels}, found
    voltages = {"vdd": corner.vdd, **{pin: level * corner.vdd for pin, level in levels.items()}}
    return {name: -found[name] * voltages[name] * 1e12 for name in found}


def committed_leakage(cell):
    group, = liberty.read(COMMITTED).find("cell", cell)
    return {leak.attribute("when"): float(leak.attribute("value"))
            for leak in group.find("leakage_power")}


LONG_TRANSIENT = [
    ("sg13g2_a21oi_1", {"A1": 1, "A2": 1, "B1": 1}, "A1&A2&B1"),
    ("sg13g2_inv_4", {"A": 1}, "A"),
    ("sg13g2_inv_4", {"A": 0}, "!A"),
]


@pytest.mark.parametrize("cell, levels, when", LONG_TRANSIENT)
def test_leakage_against_a_long_transient_over_every_source(kit, typical, tmp_path, cell,
                                                            levels, when):
    corner, _ = typical
    powers = transient_leakage(kit, corner, cell, levels, tmp_path / "tran")
    committed = committed_leakage(cell)[when]
    assert committed == pytest.approx(sum(powers.values()), rel=0.02), powers
    # an input held low delivers nothing at 0 V
    assert all(powers[pin] == 0 for pin, level in levels.items() if not level)


def test_supply_alone_misses_the_long_transient(kit, typical, tmp_path):
    """With every input high, sg13g2_a21oi_1 draws most of its static power
    through the inputs, so the supply's share alone must miss the 2% check."""
    corner, _ = typical
    powers = transient_leakage(kit, corner, "sg13g2_a21oi_1", {"A1": 1, "A2": 1, "B1": 1},
                               tmp_path / "tran")
    total = sum(powers.values())
    assert powers["vdd"] != pytest.approx(total, rel=0.02 * 2), powers
    assert committed_leakage("sg13g2_a21oi_1")["A1&A2&B1"] != pytest.approx(powers["vdd"],
                                                                            rel=0.02)


def kit_leakage(kit, corner, cell):
    """The kit's leakage of each input state (pW), its output dropped from when."""
    group, = liberty.read(kitmod.shipped_liberty(kit, corner)).find("cell", cell)
    output, = [pin.args[0] for pin in group.find("pin")
               if pin.attribute("direction") == "output"]
    found = {}
    for leak in group.find("leakage_power"):
        terms = leak.attribute("when").strip('"').replace(" ", "").split("&")
        found[frozenset(term for term in terms if term.lstrip("!") != output)] = \
            float(leak.attribute("value"))
    return found


@pytest.mark.parametrize("cell", ["sg13g2_inv_4", "sg13g2_nand3_1", "sg13g2_a21oi_1",
                                  "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_buf_8"])
def test_leakage_states_against_the_kit_typ_table(kit, typical, cell):
    """Every state within a factor of 1.25 of the kit's own table, which a
    supply-only figure (0.23 on sg13g2_a21oi_1 A1&A2&B1) or a factor of 2 misses."""
    corner, _ = typical
    theirs = kit_leakage(kit, corner, cell)
    ours = committed_leakage(cell)
    assert len(theirs) == len(ours)
    ratios = {when: value / theirs[frozenset(when.split("&"))] for when, value in ours.items()}
    assert all(1 / 1.25 <= ratio <= 1.25 for ratio in ratios.values()), ratios
