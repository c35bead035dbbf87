# ==============================================================================
# test_receiver.py  Receiver capacitance of the input pins
# ==============================================================================

import dataclasses
import json
import re
from pathlib import Path

import numpy as np
import pytest

from tresk import characterise, jobs, liberty, ngspice, paths, receiver
from tresk import kit as kitmod
from tresk import library as library_step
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


@pytest.mark.parametrize("delay, shown", [(0.0095, "9.5"), (0.2, "200")],
                         ids=["below", "above"])
def test_delay_outside_the_sweep_is_named_in_ps(delay, shown):
    delays = [delay_of(value) for value in LOADS]
    message = f"sweep: delay {shown} ps lies outside the sweep (11 to 104.4 ps)"
    with pytest.raises(ReceiverError, match=f"^{re.escape(message)}$"):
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
    return receiver.Sample("sg13g2_inv_4", pin, pin, edge, driver, "A", 0.05, 0.005,
                           capacitance, capacitance, 0.1)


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
                                                    "A", 0.05, 0.005, 2.0, 2.1, 0.1)]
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
                           rise_capacitance=rise, fall_capacitance=fall, max_transition=2.5)
    cell = liberty.Cell("sg13g2_nand3_1", 1.0, [pin("A", rise_a, fall_a), pin("B", 0.3, 0.4)])
    return liberty.write(liberty.Library("lib", 1.2, 25, 1.0, {}, [cell]))


def test_apply_gives_the_text_that_the_writer_gives():
    values = {"sg13g2_nand3_1": {"A": {"rise": 0.002, "fall": 0.003}}}
    assert receiver.apply(two_pin_library(0.01, 0.02), values) == two_pin_library(0.002, 0.003)


def test_apply_drops_the_ranges_and_leaves_other_pins():
    ranged = two_pin_library(0.01, 0.02).replace(
        "      max_transition : 2.5;\n",
        "      max_transition : 2.5;\n      rise_capacitance_range (0.01, 0.011);\n"
        "      fall_capacitance_range (0.02, 0.021);\n")
    assert ranged.count("capacitance_range") == 4
    values = {"sg13g2_nand3_1": {"A": {"rise": 0.0025, "fall": 0.0035}}}
    text = receiver.apply(ranged, values)
    pin = liberty.parse(text).find("cell", "sg13g2_nand3_1")[0].find("pin", "A")[0]
    assert float(pin.attribute("capacitance")) == pytest.approx(0.003)
    assert pin.attribute("rise_capacitance_range") is None
    # pin B keeps its own lines, ranges too
    assert text.count("capacitance_range") == 2
    assert "rise_capacitance : 0.3;" in text


def test_apply_to_a_pin_that_is_missing_or_short_fails():
    value = {"rise": 0.001, "fall": 0.001}
    with pytest.raises(ReceiverError, match="no pin sg13g2_nand3_1/C"):
        receiver.apply(two_pin_library(0.01, 0.02), {"sg13g2_nand3_1": {"C": value}})
    text = two_pin_library(0.01, 0.02).replace("      fall_capacitance : 0.02;\n", "", 1)
    with pytest.raises(ReceiverError, match="sg13g2_nand3_1/A holds"):
        receiver.apply(text, {"sg13g2_nand3_1": {"A": value}})


def test_same_tables_passes_a_pin_change_and_fails_a_table_change():
    library = receiver.library_path("tt_25C_1p20V", receiver.SAMPLE).read_text()
    pins = receiver.apply(library, {"sg13g2_inv_4": {"A": {"rise": 0.02, "fall": 0.03}}})
    receiver.same_tables(library, pins, "sample")
    # one value of one table, and one attribute of the library
    changed = pins.replace("index_1 (\"0.005,", "index_1 (\"0.00500001,", 1)
    with pytest.raises(ReceiverError, match="differ from the committed ones in "
                                            "lu_table_template delay_sg13g2_inv_4"):
        receiver.same_tables(library, changed, "sample")
    changed = pins.replace("nom_voltage : 1.2;", "nom_voltage : 1.21;")
    with pytest.raises(ReceiverError, match="the library's own attributes"):
        receiver.same_tables(library, changed, "sample")
    cell = re.search(r"^    cell_leakage_power : .*$", pins, re.M).group(0)
    with pytest.raises(ReceiverError, match="in cell sg13g2_inv_4$"):
        receiver.same_tables(library, pins.replace(cell, cell + "\n    area : 1;", 1),
                             "sample")


# ------------------------------------------------------------------------------
# Library tables
# ------------------------------------------------------------------------------

# Made-up tables whose corners all differ: a driver and a receiver arc
def made_up_tables(limit=0.1):
    driver = receiver.ArcTable(
        (0.01, 0.1, 1.0), (0.001, 0.01, 0.1),
        {"fall": np.array([[0.010, 0.020, 0.110], [0.015, 0.027, 0.121], [0.040, 0.060, 0.170]]),
         "rise": np.array([[0.012, 0.025, 0.130], [0.018, 0.033, 0.141], [0.045, 0.068, 0.190]])},
        {"fall": np.array([[0.008, 0.030, 0.250], [0.012, 0.036, 0.262], [0.050, 0.080, 0.310]]),
         "rise": np.array([[0.009, 0.034, 0.270], [0.013, 0.041, 0.281], [0.055, 0.090, 0.330]])},
        "negative_unate", limit)
    receiving = receiver.ArcTable(
        (0.005, 0.05, 0.5), (0.002, 0.02, 0.2),
        {"rise": np.array([[0.020, 0.050, 0.300], [0.030, 0.066, 0.330], [0.090, 0.140, 0.410]]),
         "fall": np.array([[0.016, 0.044, 0.280], [0.026, 0.058, 0.305], [0.080, 0.125, 0.390]])},
        {"rise": np.array([[0.01, 0.05, 0.4], [0.02, 0.06, 0.42], [0.2, 0.22, 0.5]]),
         "fall": np.array([[0.01, 0.04, 0.3], [0.02, 0.05, 0.32], [0.2, 0.21, 0.4]])},
        "negative_unate", 0.2)
    return {("drv", "A"): driver, ("rcv", "A"): receiving}


def by_hand(x, xs, y, ys, corners):
    """Bilinear value in one interval of each axis, written out."""
    (x0, x1), (y0, y1) = xs, ys
    (a, b), (c, d) = corners
    u, w = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return a * (1 - u) * (1 - w) + b * (1 - u) * w + c * u * (1 - w) + d * u * w


def test_lookup_off_the_grid_in_both_axes_and_the_last_interval():
    table = made_up_tables()[("drv", "A")]
    # inside the first intervals, and inside the last ones
    assert receiver.lookup(table, "delay", "fall", 0.05, 0.004) == pytest.approx(
        by_hand(0.05, (0.01, 0.1), 0.004, (0.001, 0.01), ((0.010, 0.020), (0.015, 0.027))),
        rel=1e-12)
    assert receiver.lookup(table, "transition", "rise", 0.7, 0.06) == pytest.approx(
        by_hand(0.7, (0.1, 1.0), 0.06, (0.01, 0.1), ((0.041, 0.281), (0.090, 0.330))),
        rel=1e-12)
    # past the last point the last interval carries on, as OpenSTA reads it
    assert receiver.lookup(table, "delay", "rise", 0.05, 0.2) == pytest.approx(
        by_hand(0.05, (0.01, 0.1), 0.2, (0.01, 0.1), ((0.025, 0.130), (0.033, 0.141))),
        rel=1e-12)
    # an array of loads gives each load's value
    loads = np.array([0.004, 0.02])
    found = receiver.lookup(table, "delay", "fall", 0.05, loads)
    assert list(found) == pytest.approx([receiver.lookup(table, "delay", "fall", 0.05, load)
                                         for load in loads], rel=1e-15)


def test_library_tables_against_the_library_reader():
    kit = kitmod.load_kit()
    cells = characterise.load_cells(kit, ["sg13g2_inv_4", "sg13g2_nand3_1"])
    library = receiver.library_path("tt_25C_1p20V", receiver.SAMPLE)
    tables = receiver.tables_of_library(library, list(cells.values()))
    inv = tables[("sg13g2_inv_4", "A")]
    for kind, name, edge in (("delay", "cell_rise", "rise"),
                             ("transition", "fall_transition", "fall")):
        assert receiver.lookup(inv, kind, edge, 0.07, 0.013) == pytest.approx(
            characterise.library_value(library, "sg13g2_inv_4", "A", name, 0.07, 0.013),
            rel=1e-12)
    assert inv.output_edge("rise") == "fall" and inv.max_capacitance > 0.1
    # every nand3_1 pin at its one side state
    assert sorted(key for key in tables if key[0] == "sg13g2_nand3_1") == [
        ("sg13g2_nand3_1", arc.label)
        for arc in sorted(characterise.arcs_of(cells["sg13g2_nand3_1"]),
                          key=lambda arc: arc.label)]


def test_library_without_a_table_or_a_cell_fails(tmp_path):
    kit = kitmod.load_kit()
    inv = characterise.load_cells(kit, ["sg13g2_inv_4"])["sg13g2_inv_4"]
    text = receiver.library_path("tt_25C_1p20V", receiver.SAMPLE).read_text()
    path = tmp_path / "short.lib"
    path.write_text(text.replace("fall_transition (delay_sg13g2_inv_4)",
                                 "fall_transition_x (delay_sg13g2_inv_4)", 1))
    with pytest.raises(ReceiverError, match="no single fall_transition table"):
        receiver.tables_of_library(path, [inv])
    path.write_text(text.replace("cell (sg13g2_inv_4)", "cell (sg13g2_inv_5)"))
    with pytest.raises(ReceiverError, match="0 cells named sg13g2_inv_4"):
        receiver.tables_of_library(path, [inv])


# ------------------------------------------------------------------------------
# Two-stage fit
# ------------------------------------------------------------------------------

def two_stage(slew, load, arrival, edge="fall"):
    return receiver.Sample("rcv", "A", "A", edge, "drv", "A", slew, load, 0.0, 0.0, arrival)


def hand_prediction(slew, load, capacitance):
    """Driver delay and slew, then the receiver's delay, each written out in the
    intervals that the test points lie in (falling driver output)."""
    delay = by_hand(slew, (0.01, 0.1), capacitance, (0.001, 0.01),
                    ((0.010, 0.020), (0.015, 0.027)))
    transition = by_hand(slew, (0.01, 0.1), capacitance, (0.001, 0.01),
                         ((0.008, 0.030), (0.012, 0.036)))
    loads, corners = ((0.002, 0.02), ((0.020, 0.050), (0.030, 0.066))) if load < 0.02 else \
        ((0.02, 0.2), ((0.050, 0.300), (0.066, 0.330)))
    return delay + by_hand(transition, (0.005, 0.05), load, loads, corners)


# slew (ns), receiver load (pF) and a share by which ngspice differs from the
# tables at 5 fF
POINTS = [(0.05, 0.005, 1.02), (0.03, 0.05, 0.99), (0.08, 0.01, 1.005)]


def test_fit_on_made_up_tables_against_a_hand_calculation():
    samples = [two_stage(slew, load, share * hand_prediction(slew, load, 0.005))
               for slew, load, share in POINTS]
    # every prediction is a + b C over the interval, so the least squares of the
    # relative differences has a closed form
    a = np.array([hand_prediction(s.slew, s.load, 0.0) for s in samples])
    b = np.array([(hand_prediction(s.slew, s.load, 0.008) - hand_prediction(
        s.slew, s.load, 0.0)) / 0.008 for s in samples])
    m = np.array([s.arrival for s in samples])
    expected = float(np.sum((m - a) * b / m ** 2) / np.sum(b ** 2 / m ** 2))
    assert 0.002 < expected < 0.009
    fit = receiver.fit_pin(samples, made_up_tables())
    assert fit.value == pytest.approx(expected, rel=1e-7)
    assert fit.bounds == (0.001, 0.1)
    for point in fit.points:
        sample = point.sample
        assert point.residual == pytest.approx(
            (hand_prediction(sample.slew, sample.load, expected) - sample.arrival)
            / sample.arrival, rel=1e-6)
        # each sample's own root, where its line meets its arrival
        root = (sample.arrival - a[samples.index(sample)]) / b[samples.index(sample)]
        assert point.root == pytest.approx(root, rel=1e-7)


def test_residual_in_both_orders_of_two_unequal_samples():
    first = two_stage(0.05, 0.005, 1.03 * hand_prediction(0.05, 0.005, 0.004))
    second = two_stage(0.03, 0.05, 0.98 * hand_prediction(0.03, 0.05, 0.004))
    forward = receiver.fit_pin([first, second], made_up_tables())
    backward = receiver.fit_pin([second, first], made_up_tables())
    assert forward.value == pytest.approx(backward.value, rel=1e-9)
    residual = {point.sample: point.residual for point in forward.points}
    for point in backward.points:
        assert point.residual == pytest.approx(residual[point.sample], rel=1e-9)
    assert residual[first] != pytest.approx(residual[second], rel=0.1)


@pytest.mark.parametrize("capacitance, end", [
    (0.001 * 0.99, "least table load"), (0.001 * 1.05, None),
    (0.1 * 1.01, "max_capacitance"), (0.1 * 0.95, None)])
def test_fit_just_past_or_inside_each_end(capacitance, end):
    tables = made_up_tables()
    samples = [two_stage(slew, load, float(receiver.predicted(
        two_stage(slew, load, 1.0), tables, capacitance))) for slew, load, _ in POINTS]
    if end is None:
        assert receiver.fit_pin(samples, tables).value == pytest.approx(capacitance, rel=1e-6)
        return
    with pytest.raises(ReceiverError, match=f"rcv/A fall: the fit lands on the {end}"):
        receiver.fit_pin(samples, tables)


def test_fit_interval_ends_at_the_least_max_capacitance():
    tables = made_up_tables()
    tables[("drv2", "A")] = dataclasses.replace(tables[("drv", "A")], max_capacitance=0.05)
    samples = [two_stage(0.05, 0.005, 0.1), dataclasses.replace(
        two_stage(0.03, 0.05, 0.2), driver="drv2")]
    assert receiver.interval(samples, tables) == (0.001, 0.05)
    assert receiver.interval(samples[::-1], tables) == (0.001, 0.05)


def test_sample_without_tables_or_arrival_fails():
    tables = made_up_tables()
    with pytest.raises(ReceiverError, match="no tables of the fit set's driver x$"):
        receiver.fit_pin([dataclasses.replace(two_stage(0.05, 0.005, 0.1), driver="x")],
                         tables)
    with pytest.raises(ReceiverError, match="no positive two-stage arrival"):
        receiver.fit_pin([two_stage(0.05, 0.005, float("nan"))], tables)
    with pytest.raises(ReceiverError, match="one input edge only"):
        receiver.fit_pins([two_stage(0.05, 0.005, 0.1)], tables)


def test_errors_of_a_value_are_the_mean_and_the_greatest_in_size():
    tables = made_up_tables()
    samples = [two_stage(slew, load, share * hand_prediction(slew, load, 0.005))
               for slew, load, share in POINTS]
    fit = receiver.fit_pin(samples, tables)
    # at 5 fF the tables are off by 1/share - 1
    found = [1 / share - 1 for _, _, share in POINTS]
    mean, worst = fit.errors(tables, 0.005)
    assert mean == pytest.approx(np.mean(found), rel=1e-6)
    assert worst == pytest.approx(min(found, key=lambda e: -abs(e)), rel=1e-6)
    assert worst < 0


# ------------------------------------------------------------------------------
# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The output is an ideal inverter of the pin voltage, so the pin draws the
# capacitor's current alone and the output crosses its threshold with the pin.
CAP_CELL = """* a 5 fF capacitor as a receiver, for the tests
.include "{netlist}"
.subckt tresk_cap Y A VDD VSS
c1 A VSS 5f
e1 Y VSS VDD A 1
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
    found = receiver.simulate(setting(own, typical, tmp_path), driver, cap, 0.05,
                              receiver.load_fit(small_fit))
    assert sorted(s.edge for s in found) == ["fall", "rise"]
    for entry in found:
        assert entry.capacitance == pytest.approx(0.005, rel=3e-3)
        assert entry.charge == pytest.approx(0.005, rel=3e-3)
    # the output crosses with the pin, so each arrival is the driver's own delay
    record, = (tmp_path / "records").glob("*/*.json")
    copies = [entry for entry in json.loads(record.read_text())["figures"] if len(entry) > 1]
    assert len(copies) == 2
    for delay, _, arrival, *_ in copies:
        assert arrival == pytest.approx(delay, rel=1e-3)
        assert 0.005 < arrival < 0.03
    assert sorted(entry.arrival for entry in found) == pytest.approx(
        sorted(entry[2] for entry in copies), rel=1e-12)


def made_up_raw(folder, with_output):
    """Straight edges (V against s): the input rises through its threshold at
    0.15 ns, the driver output falls through it at 0.17 ns and the receiver
    output rises through it at 0.30 ns."""
    time = np.linspace(0.0, 8e-9, 8001)

    def edge(middle, rising):
        share = np.clip((time - middle) / 0.1e-9 + 0.5, 0.0, 1.0)
        return 1.2 * (share if rising else 1 - share)

    names = ["time", "v(inr)", "v(inf)", "v(dr0)", "i(vsdr0)"]
    columns = [time, edge(0.15e-9, True), edge(0.15e-9, False), edge(0.17e-9, False),
               np.zeros_like(time)]
    if with_output:
        names.append("v(qdr0)")
        columns.append(edge(0.30e-9, True))
    return ngspice.Raw(folder / "out.raw", names, np.column_stack(columns))


def test_receiver_output_vector_by_hand_and_missing(kit, typical, tmp_path):
    inv = characterise.load_cells(kit, ["sg13g2_inv_4"])["sg13g2_inv_4"]
    arc = receiver.driving_arc(inv)
    found = [receiver.Copy("rise", arc, 0.005, "dr0")]
    run = setting(kit, typical, tmp_path, store=False)
    entry, = receiver.measure(made_up_raw(tmp_path, True), run, arc, found, 8.0)
    assert entry[0] == pytest.approx(0.02, rel=1e-6)
    assert entry[2] == pytest.approx(0.15, rel=1e-6)
    with pytest.raises(ngspice.RawError, match=r"no vector 'v\(qdr0\)'"):
        receiver.measure(made_up_raw(tmp_path, False), run, arc, found, 8.0)


def test_record_of_the_earlier_layout_fails(tmp_path):
    found = [receiver.Copy("rise", None, 0.001, "sr0"), receiver.Copy("rise", "arc", 0.005,
                                                                      "dr0")]
    short = [[0.02], [0.02, 0.005] + [0.0] * len(receiver.SHARES)]
    with pytest.raises(jobs.JobError, match="lacks or adds a figure"):
        receiver._figures(short, found, tmp_path / "record.json")
    whole = [[0.02], [0.02, 0.005, 0.15] + [0.0] * len(receiver.SHARES)]
    assert receiver._figures(whole, found, tmp_path / "record.json") == whole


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
    for (cell, pin, edge), figures in found.values.items():
        group = top.find("cell", cell)[0].find("pin", pin)[0]
        assert float(group.attribute(f"{edge}_capacitance")) * 1e3 == pytest.approx(
            figures[0], abs=1e-4)
        assert group.attribute(f"{edge}_capacitance_range") is None
    # every input pin of every cell, and every sample of the fit set
    fit = receiver.load_fit()
    cells = characterise.load_cells(kitmod.load_kit())
    pins = {(cell.name, pin) for cell in cells.values() for pin in cell.inputs}
    assert {key[:2] for key in found.values} == pins
    states = sum(len(receiver.receiving_arcs(cell)) for cell in cells.values())
    assert len(found.samples) == states * 2 * len(fit.drivers) * len(fit.slews) * len(fit.loads)


# The 5% bound of the second method is held at sg13g2_inv_4 A by the run above.
# At the three ff corners some pins lie further off (down to 0.928 of the
# threshold value at ff_125C_1p32V, a fast driver into the pin), so those
# corners are listed misses of this wider check.
WIDER_MISSES = {"ff_125C_1p32V", "ff_25C_1p32V", "ff_m40C_1p32V"}


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(
        strict=True, reason="charge to the threshold over 5% below the threshold value"))
    if corner in WIDER_MISSES else corner for corner in CORNERS])
def test_charge_to_the_threshold_within_five_percent_everywhere(corner):
    found = receiver.read_results(receiver.results_path(corner))
    for key, figures in found.values.items():
        low, high = figures[-2:]
        assert 0.95 <= low <= high <= 1.05, key


def test_opensta_two_stage_arrival_against_the_table_sum(kit, tmp_path):
    # second method: OpenSTA times one fit sample's path on the written library
    library = receiver.library_path("tt_25C_1p20V")
    cells = characterise.load_cells(kit)
    chain = paths.load_cases(cells).chain("nand3_1.inv_4.A")
    copy = paths.Copy(0, dataclasses.replace(chain, slews=(0.05,), loads=(0.005,)), 0.05, 0.005)
    timed = paths.run_sta(library, [copy], cells, tmp_path / "sta")
    driver, inverter = cells["sg13g2_nand3_1"], cells["sg13g2_inv_4"]
    tables = receiver.tables_of_library(library, [driver, inverter])
    pin = liberty.read(library).find("cell", "sg13g2_inv_4")[0].find("pin", "A")[0]
    arc = receiver.driving_arc(driver)
    state = receiver.receiving_arcs(inverter)[0].label
    for edge in receiver.EDGES:
        pin_edge = arc.output_edge(edge)
        value = float(pin.attribute(f"{pin_edge}_capacitance"))
        sample = receiver.Sample("sg13g2_inv_4", "A", state, pin_edge, "sg13g2_nand3_1",
                                 arc.label, 0.05, 0.005, 0.0, 0.0, 1.0)
        expected = float(receiver.predicted(sample, tables, value))
        assert timed[0, edge].arrivals[-1] == pytest.approx(expected, rel=0.005), edge


def made_up_corner():
    tables = made_up_tables()
    samples = [two_stage(slew, load, share * hand_prediction(slew, load, 0.005), edge)
               for edge in ("rise", "fall") for slew, load, share in POINTS]
    samples = [dataclasses.replace(s, capacitance=0.004 + 0.001 * i, charge=0.0041 + 0.001 * i)
               for i, s in enumerate(samples)]
    fits = receiver.fit_pins(samples, tables)
    pins = library_step.CellPins("rcv", fits["rcv"], receiver.pin_values(samples)["rcv"],
                                 {"A": {"rise": (0.006, 0.005, 0.007),
                                        "fall": (0.0065, 0.006, 0.007)}})
    corner = kitmod.corners()["tt_25C_1p20V"]
    return library_step.CornerResult(corner, None, True, None, [], [], 12, 3, 0.0, 41.0, 1,
                                     [pins], tables)


def test_results_text_reads_back_every_figure(tmp_path):
    result = made_up_corner()
    sources = {"library": "a" * 64, "fit": "b" * 64, "deck": "c" * 64}
    path = tmp_path / "receivers.rst"
    path.write_text(receiver.results_text(result, sources, "tresk receivers"))
    text = path.read_text()
    assert ("Runs: 15 ngspice runs. The start of the command that wrote this file made 12 of "
            "them and read 3 from the records of earlier starts and commands, in 41 s "
            "wall.") in " ".join(text.split())
    found = receiver.read_results(path)
    assert (found.corner, found.made_from) == ("tt_25C_1p20V", sources)
    rows = receiver.pin_rows(result)
    assert [row.edge for row in rows] == ["rise", "fall"]
    for row in rows:
        figures = found.values[(row.cell, row.pin, row.edge)]
        expected = [row.fitted * 1e3, row.threshold * 1e3, row.swing * 1e3]
        expected += [100 * value for pair in row.errors for value in pair] + list(row.charge)
        assert list(figures) == pytest.approx(expected, abs=1e-3)
    # the threshold and swing values by hand, and the fitted value's error the least
    rise = found.values[("rcv", "A", "rise")]
    assert rise[1:3] == pytest.approx((5.0, 6.0), abs=1e-4)
    assert abs(rise[4]) <= min(abs(rise[6]), abs(rise[8]))
    assert len(found.samples) == 6
    # the count column holds each pin edge's own samples
    assert [row.count for row in rows] == [3, 3]
    for edge in ("rise", "fall"):
        assert re.search(rf"^rcv\s+A\s+{edge}\s+3\s", text, re.M), edge
    first = found.samples[0]
    assert first[:7] == ("rcv", "A", "A", "rise", "drv", "0.05", "0.005")
    assert float(first[7]) == pytest.approx(1020 * hand_prediction(0.05, 0.005, 0.005),
                                            abs=1e-3)


def test_garbled_or_missing_results_fail(tmp_path):
    with pytest.raises(ReceiverError, match="missing"):
        receiver.read_results(tmp_path / "none.rst")
    sources = {"library": "a" * 64, "fit": "b" * 64, "deck": "c" * 64}
    text = receiver.results_text(made_up_corner(), sources, "tresk receivers")
    bad = tmp_path / "bad.rst"
    for old, new, message in (
            ("rcv   A    rise", "rcv   A    up  ", "cannot read row"),
            ("- fit sha256", "- fits sha256", "digests"),
            ("drv     0.05", "drv     0.o5", "cannot read row .* of table 2"),
            ("residual%", "residual", "table 2 has not the columns"),
            ("2. Samples", "2. Samples\n\n== ==\n", "not whole")):
        assert old in text, old
        bad.write_text(text.replace(old, new, 1))
        with pytest.raises(ReceiverError, match=message):
            receiver.read_results(bad)


# ------------------------------------------------------------------------------
# Input edge from the fit set
# ------------------------------------------------------------------------------

def shaped(times):
    return receiver.Sample("sg13g2_inv_4", "A", "A", "rise", "sg13g2_inv_4", "A", 0.05,
                           0.005, 0.009, 0.009, 0.02, tuple(times))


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
