# ==============================================================================
# test_receiver.py  Receiver capacitance of the input pins
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from tresk import characterise, jobs, liberty, receiver
from tresk import kit as kitmod
from tresk.receiver import PinValue, ReceiverError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = sorted(kitmod.corners())

SMALL_FIT = (ROOT / "tests" / "cases" / "receivers_small.toml").read_text()


@pytest.fixture
def small_fit(tmp_path):
    path = tmp_path / "receivers.toml"
    path.write_text(SMALL_FIT)
    return path


def setting(kit, typical, folder, store=True):
    corner, thresholds = typical
    return characterise.Setting(kit, corner, thresholds, folder, 1,
                                store=jobs.Store(folder / "records") if store else None)


# ------------------------------------------------------------------------------
# Equivalent load from the sweep
# ------------------------------------------------------------------------------

LOADS = characterise.geometric(0.0005, 0.04, 25)


def delay_of(load):
    # ns against pF: a bend like a real driver's
    return 0.01 + 2.0 * load + 9.0 * load ** 2


@pytest.mark.parametrize("load", [0.00093, 0.0071, 0.0385])
def test_equivalent_load_between_the_sweep_points(load):
    delays = [delay_of(value) for value in LOADS]
    assert receiver.equivalent(LOADS, delays, delay_of(load)) == pytest.approx(load, rel=2e-3)


def test_equivalent_load_at_a_sweep_point_is_exact():
    delays = [delay_of(value) for value in LOADS]
    assert receiver.equivalent(LOADS, delays, delays[7]) == pytest.approx(LOADS[7], rel=1e-12)


@pytest.mark.parametrize("delay", [delay_of(0.0005) * (1 - 1e-6), delay_of(0.04) * (1 + 1e-6)])
def test_delay_just_outside_the_sweep_fails(delay):
    delays = [delay_of(value) for value in LOADS]
    with pytest.raises(ReceiverError, match="outside the sweep"):
        receiver.equivalent(LOADS, delays, delay)


def test_sweep_that_does_not_rise_fails():
    delays = [delay_of(value) for value in LOADS]
    delays[5], delays[6] = delays[6], delays[5]
    with pytest.raises(ReceiverError, match="do not rise"):
        receiver.equivalent(LOADS, delays, delays[10])
    with pytest.raises(ReceiverError, match="three or more"):
        receiver.equivalent(LOADS[:2], delays[:2], delays[1])


# ------------------------------------------------------------------------------
# Pin values
# ------------------------------------------------------------------------------

def sample(edge, capacitance, driver="sg13g2_inv_4", pin="A"):
    return receiver.Sample("sg13g2_inv_4", pin, pin, edge, driver, 0.05, 0.005,
                           capacitance, capacitance)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_value_is_the_mean_and_its_range_the_extremes(order):
    samples = [sample("rise", 2.0), sample("rise", 7.0), sample("rise", 3.0),
               sample("fall", 5.0), sample("fall", 1.0)][::order]
    value = receiver.pin_values(samples)["sg13g2_inv_4"]["A"]
    assert value["rise"] == PinValue(4.0, 2.0, 7.0, 3)
    assert value["fall"] == PinValue(3.0, 1.0, 5.0, 2)


def test_pin_of_one_edge_only_fails():
    with pytest.raises(ReceiverError, match="one input edge only"):
        receiver.pin_values([sample("rise", 2.0)])


def test_charge_ratio_range_in_both_orders():
    samples = [sample("rise", 2.0), receiver.Sample("sg13g2_inv_4", "A", "A", "rise", "x",
                                                    0.05, 0.005, 2.0, 2.1)]
    for order in (1, -1):
        ratios = receiver.charge_ratios(samples[::order])
        assert ratios[("sg13g2_inv_4", "A", "rise")] == pytest.approx((1.0, 1.05))


# ------------------------------------------------------------------------------
# Fit set
# ------------------------------------------------------------------------------

def test_committed_fit_set_reads():
    fit = receiver.load_fit()
    assert len(fit.drivers) == 6 and len(fit.sweep) >= 3
    assert fit.sweep[0] < fit.sweep[-1]


@pytest.mark.parametrize("change, message", [
    (("slews   = [0.05]", "slews   = [0.4, 0.05]"), "rise with no repeat"),
    (("loads   = [0.005]", "loads   = []"), "list of positive numbers"),
    (("stop_ns = 8.0", "stop_ns = 8.0\nstep = 1"), "unknown key step"),
    (("count = 25", "count = 2"), "count of 3 or more"),
    (("drivers = [\"sg13g2_inv_4\"]", "drivers = \"sg13g2_inv_4\""), "distinct cell names"),
    (("stop_ns = 8.0", "stop_ns = 0"), "stop_ns must be a positive"),
    (("[sweep]", "[sweep"), "cannot be read"),
])
def test_garbled_fit_set_fails(tmp_path, change, message):
    path = tmp_path / "receivers.toml"
    path.write_text(SMALL_FIT.replace(*change))
    with pytest.raises(ReceiverError, match=message):
        receiver.load_fit(path)


def test_missing_fit_set_fails(tmp_path):
    with pytest.raises(ReceiverError, match="cannot be read"):
        receiver.load_fit(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Liberty pins
# ------------------------------------------------------------------------------

def two_pin_library(rise_a, fall_a):
    def pin(name, rise, fall):
        return liberty.Pin(name, "input", capacitance=(rise + fall) / 2,
                           rise_capacitance=rise, fall_capacitance=fall,
                           rise_capacitance_range=(rise, rise),
                           fall_capacitance_range=(fall, fall), max_transition=2.5)
    cell = liberty.Cell("sg13g2_nand3_1", 1.0, [pin("A", rise_a, fall_a), pin("B", 0.3, 0.4)])
    return liberty.write(liberty.Library("lib", 1.2, 25, 1.0, {}, [cell]))


def test_apply_gives_the_text_that_the_writer_gives():
    values = {"sg13g2_nand3_1": {"A": {"rise": PinValue(0.002, 0.002, 0.002, 1),
                                       "fall": PinValue(0.003, 0.003, 0.003, 1)}}}
    assert receiver.apply(two_pin_library(0.01, 0.02), values) == two_pin_library(0.002, 0.003)


def test_apply_writes_the_range_and_leaves_other_pins():
    values = {"sg13g2_nand3_1": {"A": {"rise": PinValue(0.0025, 0.002, 0.003, 4),
                                       "fall": PinValue(0.0035, 0.003, 0.004, 4)}}}
    text = receiver.apply(two_pin_library(0.01, 0.02), values)
    pin = liberty.parse(text).find("cell", "sg13g2_nand3_1")[0].find("pin", "A")[0]
    assert float(pin.attribute("capacitance")) == pytest.approx(0.003)
    assert "rise_capacitance_range (0.002, 0.003);" in text
    assert "fall_capacitance_range (0.003, 0.004);" in text
    assert "rise_capacitance : 0.3;" in text


def test_apply_to_a_pin_that_is_missing_or_short_fails():
    value = {"rise": PinValue(1, 1, 1, 1), "fall": PinValue(1, 1, 1, 1)}
    with pytest.raises(ReceiverError, match="no pin sg13g2_nand3_1/C"):
        receiver.apply(two_pin_library(0.01, 0.02), {"sg13g2_nand3_1": {"C": value}})
    text = two_pin_library(0.01, 0.02).replace("      fall_capacitance_range (0.02, 0.02);\n",
                                               "", 1)
    with pytest.raises(ReceiverError, match="sg13g2_nand3_1/A holds"):
        receiver.apply(text, {"sg13g2_nand3_1": {"A": value}})


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

CAP_CELL = """* a 5 fF capacitor as a receiver, for the tests
.include "{netlist}"
.subckt tresk_cap Y A VDD VSS
c1 A VSS 5f
r1 Y VSS 1k
.ends
"""


def test_plain_capacitor_receiver_by_hand(kit, typical, tmp_path, small_fit):
    # a receiver that is a 5 fF capacitor must measure 5 fF both ways
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CAP_CELL.format(netlist=kit.path("cell_netlist")))
    own = kitmod.Kit(kit.name, kit.root, {**kit.settings, "cell_netlist": str(netlist)})
    cap = characterise.CellSpec("tresk_cap", "Y", "!A", ("Y", "A", "VDD", "VSS"), ("A",),
                                (("A", ((),)),))
    driver = characterise.load_cells(kit, ["sg13g2_inv_4"])["sg13g2_inv_4"]
    found = receiver.simulate(setting(own, typical, tmp_path, store=False), driver, cap, 0.05,
                              receiver.load_fit(small_fit))
    assert sorted(s.edge for s in found) == ["fall", "rise"]
    for entry in found:
        assert entry.capacitance == pytest.approx(0.005, rel=3e-3)
        assert entry.charge == pytest.approx(0.005, rel=3e-3)


def test_inv_4_receiver_against_the_charge_to_the_threshold(kit, typical, tmp_path,
                                                            small_fit):
    # second method: the pin's charge up to the driver's threshold over the step
    cells = characterise.load_cells(kit, ["sg13g2_inv_4"])
    inv = cells["sg13g2_inv_4"]
    first = setting(kit, typical, tmp_path)
    found = receiver.simulate(first, inv, inv, 0.05, receiver.load_fit(small_fit))
    assert first.store.made == 1 and len(found) == 2
    for entry in found:
        assert entry.charge == pytest.approx(entry.capacitance, rel=0.05)
        # well below the charge over the whole swing (12.66 fF at this corner)
        assert 0.008 < entry.capacitance < 0.011
    # the record gives the same samples without a run
    second = setting(kit, typical, tmp_path)
    again = receiver.simulate(second, inv, inv, 0.05, receiver.load_fit(small_fit))
    assert again == found and (second.store.made, second.store.reused) == (0, 1)


# ------------------------------------------------------------------------------
# Committed libraries
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_libraries_hold_the_committed_receiver_values(corner):
    found = receiver.read_results(receiver.results_path(corner))
    assert found.corner == corner
    library = receiver.library_path(corner)
    assert found.made_from == receiver.made_from(library), (
        f"{corner}: run `tresk receivers --corner {corner} --write`")
    top = liberty.read(library)
    for (cell, pin, edge), (mean, least, most, _, _) in found.values.items():
        group = top.find("cell", cell)[0].find("pin", pin)[0]
        assert float(group.attribute(f"{edge}_capacitance")) * 1e3 == pytest.approx(
            mean, abs=1e-4)
        low, high = liberty.numbers(group.attribute(f"{edge}_capacitance_range"), cell)
        assert (low * 1e3, high * 1e3) == pytest.approx((least, most), abs=1e-4)


# The 5% bound of the second method is held at sg13g2_inv_4 A by the run above.
# At the three ff corners some pins lie further off (down to 0.928 of the
# receiver value at ff_125C_1p32V, a fast driver into the pin), so those corners
# are listed misses of this wider check.
WIDER_MISSES = {"ff_125C_1p32V", "ff_25C_1p32V", "ff_m40C_1p32V"}


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(
        strict=True, reason="charge to the threshold over 5% below the receiver value"))
    if corner in WIDER_MISSES else corner for corner in CORNERS])
def test_charge_to_the_threshold_within_five_percent_everywhere(corner):
    found = receiver.read_results(receiver.results_path(corner))
    for key, (_, _, _, low, high) in found.values.items():
        assert 0.95 <= low <= high <= 1.05, key


def test_garbled_or_missing_results_fail(tmp_path):
    with pytest.raises(ReceiverError, match="missing"):
        receiver.read_results(tmp_path / "none.rst")
    text = receiver.results_path("tt_25C_1p20V").read_text()
    bad = tmp_path / "bad.rst"
    bad.write_text(text.replace("sg13g2_inv_4    A    rise", "sg13g2_inv_4    A    up", 1))
    with pytest.raises(ReceiverError, match="cannot read row"):
        receiver.read_results(bad)
    bad.write_text(text.replace("- fit sha256", "- fits sha256"))
    with pytest.raises(ReceiverError, match="digests"):
        receiver.read_results(bad)


# ------------------------------------------------------------------------------
# Input edge from the fit set
# ------------------------------------------------------------------------------

def shaped(times):
    return receiver.Sample("sg13g2_inv_4", "A", "A", "rise", "sg13g2_inv_4", 0.05, 0.005,
                           0.009, 0.009, tuple(times))


def test_mean_shape_by_hand():
    # two edges a straight ramp apart in the tail; the ends carry on the nearest slope
    ramp = [(share - 0.2) / 0.6 for share in receiver.SHARES]
    tail = [t if share <= 0.8 else t + 1.0 for t, share in zip(ramp, receiver.SHARES)]
    for order in (1, -1):
        shape = receiver.mean_shape([shaped(ramp), shaped(tail)][::order])
        times = dict((share, t) for t, share in shape.points)
        assert times[0.5] == pytest.approx(0.5, abs=1e-4)
        assert times[0.9] == pytest.approx(ramp[-3] + 0.5, abs=1e-4)
        assert times[0.0] == pytest.approx(-1 / 3, abs=1e-4)
        assert times[1.0] == pytest.approx(4 / 3 + 0.5, abs=1e-4)


def test_mean_shape_without_edges_fails():
    with pytest.raises(ReceiverError, match="no edge shape"):
        receiver.mean_shape([])
    with pytest.raises(ReceiverError, match="no edge shape"):
        receiver.mean_shape([sample("rise", 2.0)])


def test_shape_change_of_a_ramp_against_itself_and_a_stretched_tail():
    ramp = characterise.RAMP
    assert receiver.shape_change(ramp, ramp) == 0.0
    tail = characterise.Waveform(((0.0, 0.0), (1.0, 0.2), (3.0, 0.8), (5.0, 1.0)))
    # scaled to one unit from 20 to 80%, the new end lies 1 unit past the ramp's 1/3
    assert receiver.shape_change(ramp, tail) == pytest.approx(2 / 3, rel=1e-12)


def test_write_shape_renews_only_the_points(tmp_path):
    path = tmp_path / "cells.toml"
    text = characterise.SETTINGS.read_text()
    path.write_text(text)
    shape = characterise.Waveform(((-0.5, 0.0), (0.0, 0.2), (1.0, 0.8), (2.0, 1.0)))
    receiver.write_shape(shape, path)
    assert characterise.read_waveform(characterise.load_settings(path)) == shape
    assert path.read_text().replace(receiver.shape_text(shape), "") == text.replace(
        receiver.shape_text(characterise.read_waveform(characterise.load_settings())), "")
    path.write_text(text.replace("[waveform]", "[shape]"))
    with pytest.raises(ReceiverError, match="no \\[waveform\\] points"):
        receiver.write_shape(shape, path)
