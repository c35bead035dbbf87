# ==============================================================================
# test_ring.py  Ring definitions, period measurement, loop reports and bound
# ==============================================================================

import dataclasses
import inspect
import re
import time
from pathlib import Path

import numpy as np
import pytest

from tresk import characterise, jobs, liberty, ngspice, ring, waveform
from tresk import kit as kitmod
from tresk.ring import Ring, RingError, RingStage, Variant

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_25C_1p20V"


@pytest.fixture(scope="module")
def cells():
    return characterise.load_cells(kitmod.load_kit())


@pytest.fixture(scope="module")
def rings(cells):
    return ring.load_rings(cells)


def rings_file(tmp_path, stages, base=None, long=None, name="ring3"):
    """A rings file of one ring with the committed run and sta tables."""
    text = ring.CASES.read_text()
    head = text[:text.index("[[ring]]")]
    count = len(stages)
    base = base or ["straight_metal1_5um"] * count
    long = long or ["straight_metal2_500um"] * count
    quoted = lambda items: "[" + ", ".join(f'"{item}"' for item in items) + "]"
    path = tmp_path / "rings.toml"
    path.write_text(head + f'[[ring]]\nname = "{name}"\nstages = {quoted(stages)}\n'
                    f"base = {quoted(base)}\nlong = {quoted(long)}\n")
    return path


# ------------------------------------------------------------------------------
# Definitions
# ------------------------------------------------------------------------------

def test_committed_rings_follow_the_architecture(rings):
    names = [entry.name for entry in rings.rings]
    assert names == ["ring11_mix", "ring11_sg13g2_inv_4", "ring11_sg13g2_nand3_1",
                     "ring11_sg13g2_a21oi_1", "ring11_sg13g2_xnor2_1"]
    mix = rings.ring("ring11_mix")
    counts = {}
    for stage in mix.stages:
        counts[stage.cell] = counts.get(stage.cell, 0) + 1
    assert counts == {"sg13g2_inv_4": 3, "sg13g2_nand3_1": 2, "sg13g2_a21oi_1": 2,
                      "sg13g2_xnor2_1": 2, "sg13g2_mux2_1": 1, "sg13g2_buf_8": 1}
    assert sum(stage.inverting for stage in mix.stages) == 9
    for entry in rings.rings:
        assert entry.cases("base") == ("straight_metal1_5um", "straight_metal2_10um") * 5 \
            + ("straight_metal2_50um",)
        assert entry.cases("long") == ("straight_metal2_500um",) * 11
    assert rings.ring("ring11_sg13g2_xnor2_1").stages[0].levels == (("B", 0),)
    assert rings.sta.gate in rings.sta.calculators


def test_a_ring_of_three_inverters_loads(tmp_path, cells):
    found = ring.load_rings(cells, rings_file(tmp_path, ["sg13g2_inv_4 A"] * 3))
    assert [stage.inverting for stage in found.rings[0].stages] == [True] * 3


def test_an_even_number_of_inverting_stages_fails(tmp_path, cells):
    path = rings_file(tmp_path, ["sg13g2_inv_4 A", "sg13g2_inv_4 A", "sg13g2_buf_8 A"])
    with pytest.raises(RingError, match="2 inverting stages, an even number"):
        ring.load_rings(cells, path)


def test_a_tied_pin_at_its_controlling_value_fails(tmp_path, cells):
    path = rings_file(tmp_path, ["sg13g2_inv_4 A", "sg13g2_inv_4 A",
                                 "sg13g2_nand3_1 A B=0 C=1"])
    with pytest.raises(RingError, match="controlling value"):
        ring.load_rings(cells, path)


def test_an_xnor_with_b_at_one_does_not_invert(tmp_path, cells):
    path = rings_file(tmp_path, ["sg13g2_inv_4 A", "sg13g2_inv_4 A", "sg13g2_xnor2_1 A B=1"])
    with pytest.raises(RingError, match="even number"):
        ring.load_rings(cells, path)


def test_a_wire_case_outside_the_case_set_fails(tmp_path, cells):
    path = rings_file(tmp_path, ["sg13g2_inv_4 A"] * 3,
                      base=["straight_metal1_5um", "straight_metal1_7um", "straight_metal1_5um"])
    with pytest.raises(RingError, match="straight_metal1_7um.*is not in"):
        ring.load_rings(cells, path)


def test_a_branch_case_with_three_sinks_fails(tmp_path, cells):
    path = rings_file(tmp_path, ["sg13g2_inv_4 A"] * 3,
                      long=["straight_metal2_500um", "branch_metal2_500um_3sinks",
                            "straight_metal2_500um"])
    with pytest.raises(RingError, match="3 sinks"):
        ring.load_rings(cells, path)


@pytest.mark.parametrize("stage, message", [
    ("sg13g2_nand3_1 A B=1", "must tie exactly B, C"),
    ("sg13g2_nand3_1 A B=1 C=1 C=1", "cannot read tied pin"),
    ("sg13g2_nand3_1 A B=2 C=1", "cannot read tied pin"),
    ("sg13g2_nand3_1 D B=1 C=1", "has no input D"),
    ("nokit_inv A", "names no cell"),
])
def test_a_garbled_stage_fails(tmp_path, cells, stage, message):
    path = rings_file(tmp_path, ["sg13g2_inv_4 A", "sg13g2_inv_4 A", stage])
    with pytest.raises(RingError, match=message):
        ring.load_rings(cells, path)


def test_a_routing_of_the_wrong_length_fails(tmp_path, cells):
    path = rings_file(tmp_path, ["sg13g2_inv_4 A"] * 3, base=["straight_metal1_5um"] * 2)
    with pytest.raises(RingError, match="lists 2 nets for 3 stages"):
        ring.load_rings(cells, path)


def test_a_missing_or_garbled_rings_file_fails(tmp_path, cells):
    with pytest.raises(RingError):
        ring.load_rings(cells, tmp_path / "none.toml")
    path = tmp_path / "bad.toml"
    path.write_text("[run\n")
    with pytest.raises(RingError):
        ring.load_rings(cells, path)


def test_a_gate_outside_the_calculators_fails(tmp_path, cells):
    path = rings_file(tmp_path, ["sg13g2_inv_4 A"] * 3)
    path.write_text(path.read_text().replace('gate          = "arnoldi"',
                                             'gate          = "lumped_cap"'))
    with pytest.raises(RingError, match="gate 'lumped_cap'"):
        ring.load_rings(cells, path)


# ------------------------------------------------------------------------------
# Period measurement
# ------------------------------------------------------------------------------

def square_wave(period, count, jitter=None, points=200):
    """A ring-like waveform of count periods that starts low, with smooth
    edges; jitter lengthens single periods by the given shares."""
    lengths = np.full(count, period)
    if jitter:
        for index, share in jitter.items():
            lengths[index] *= 1 + share
    edges = np.concatenate(([0.0], np.cumsum(lengths)))
    time = np.linspace(0, edges[-1], count * points)
    phase = np.zeros_like(time)
    for index in range(count):
        inside = (time >= edges[index]) & (time < edges[index + 1])
        phase[inside] = (time[inside] - edges[index]) / lengths[index]
    return time, 0.6 - 0.6 * np.cos(2 * np.pi * phase)


def test_a_written_waveform_gives_its_period():
    time, value = square_wave(1e-9, 10)
    found = waveform.ring_period(time, value, 0.6)
    assert found.mean == pytest.approx(1e-9, rel=1e-6)
    assert found.falling == pytest.approx(1e-9, rel=1e-6)
    assert found.spread == pytest.approx(0, abs=1e-5)
    assert len(found.periods) == 5


def test_a_spread_just_past_one_percent_fails():
    # a rising crossing lies a quarter into its period, so a period longer by
    # 1.355% makes the next single period 1.016% long, a spread of 1.0135%
    # about the mean of five
    time, value = square_wave(1e-9, 10, {4: 0.01355})
    with pytest.raises(waveform.WaveformError, match="spread by 1.013"):
        waveform.ring_period(time, value, 0.6)
    time, value = square_wave(1e-9, 10, {4: 0.0133})
    assert 0.0098 < waveform.ring_period(time, value, 0.6).spread < 0.01


def test_the_discarded_periods_are_not_averaged():
    time, value = square_wave(1e-9, 10, {0: 0.5, 1: 0.5})
    assert waveform.ring_period(time, value, 0.6).mean == pytest.approx(1e-9, rel=1e-6)


def test_seven_crossings_ask_for_a_rerun():
    # crossings at the middle of each period: seven periods give seven
    time, value = square_wave(1e-9, 7)
    with pytest.raises(waveform.ShortRun) as raised:
        waveform.ring_period(time, value, 0.6)
    assert raised.value.crossings == 7
    assert np.mean(raised.value.periods) == pytest.approx(1e-9, rel=1e-6)
    time, value = square_wave(1e-9, 8)
    assert waveform.ring_period(time, value, 0.6).crossings == 8


def test_a_node_that_does_not_oscillate_fails():
    time = np.linspace(0, 1e-8, 1000)
    with pytest.raises(waveform.WaveformError, match="does not oscillate"):
        waveform.ring_period(time, np.full_like(time, 0.6 + 1e-3), 0.6)
    value = np.where(time < 5e-9, 0.0, 1.2)
    with pytest.raises(waveform.WaveformError, match="does not oscillate"):
        waveform.ring_period(time, value, 0.6)


def test_a_garbled_waveform_fails():
    time, value = square_wave(1e-9, 10)
    value[100] = np.nan
    with pytest.raises(waveform.WaveformError, match="not finite"):
        waveform.ring_period(time, value, 0.6)
    with pytest.raises(waveform.WaveformError, match="shape"):
        waveform.ring_period(time[:-1], value, 0.6)


# ------------------------------------------------------------------------------
# Reruns
# ------------------------------------------------------------------------------

class FakeRaw:
    def __init__(self, time, value):
        self.time, self.value, self.path = time, value, Path("fake.raw")

    def __getitem__(self, name):
        return self.value


def fake_runs(monkeypatch, counts):
    """measured_run on written waveforms of 1 ns with counts periods a run."""
    stops = []

    def run(setting, text, folder):
        periods = counts[len(stops)]
        stops.append(float(re.search(r"stop=(\S+)", text).group(1)))
        time, value = square_wave(1e-9, periods)
        time = time * stops[-1] / time[-1]
        return FakeRaw(time, value), ngspice.Run(Path(folder), Path("deck.sp"), None,
                                                 Path("log"), 1.0)

    monkeypatch.setattr(ring, "_run", run)
    monkeypatch.setattr(ring, "ring_deck", lambda *args, **keys: f"stop={args[4]!r}")
    return stops


class Setting:
    vdd = 1.2
    thresholds = kitmod.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0, "none")


def three_inverters():
    stage = RingStage("sg13g2_inv_4", "A", (), True)
    return Variant(Ring("ring3", (stage,) * 3, (("base", ("straight_metal1_5um",) * 3),)),
                   "base")


def test_a_run_short_of_crossings_runs_once_more(monkeypatch, rings):
    stops = fake_runs(monkeypatch, [7, 9])
    found, _, stop, _, reruns, cpu, _ = ring.measured_run(
        Setting(), three_inverters(), {}, {}, rings.run, 1e-9, Path("unused"))
    assert reruns == 1 and cpu == 2.0
    assert stops[0] == pytest.approx(9e-9)
    assert stop == stops[1] > stops[0]
    assert found.mean == pytest.approx(stops[1] / 9, rel=1e-6)


def test_a_run_short_of_crossings_twice_fails(monkeypatch, rings):
    fake_runs(monkeypatch, [7, 7])
    with pytest.raises(RingError, match="after a rerun"):
        ring.measured_run(Setting(), three_inverters(), {}, {}, rings.run, 1e-9, Path("unused"))


def test_the_measured_run_ends_in_no_unreachable_line():
    assert "unreachable" not in inspect.getsource(ring.measured_run)


# ------------------------------------------------------------------------------
# ngspice rings
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    kit = kitmod.load_kit()
    corner = kitmod.corners(kit_name=kit.name)[CORNER]
    return characterise.Setting(kit, corner, liberty.thresholds(kit, corner),
                                tmp_path_factory.mktemp("rings"), 1)


def test_a_deck_that_does_not_oscillate_fails(setting, cells, rings):
    stage = RingStage("sg13g2_inv_4", "A", (), True)
    even = Variant(Ring("ring4", (stage,) * 4, (("base", ("straight_metal1_5um",) * 4),)),
                   "base")
    trees = ring.wire_trees(setting.kit, [even])
    with pytest.raises(RingError, match="does not oscillate"):
        ring.first_period(setting, even, cells, trees, rings.run, setting.folder / "ring4")


def test_the_period_agrees_with_falling_crossings_and_summed_stages(setting, cells, rings):
    variant = Variant(rings.ring("ring11_sg13g2_inv_4"), "base")
    trees = ring.wire_trees(setting.kit, [variant])
    found = ring.run_ring(setting, variant, cells, trees, rings.run, trace=True)
    spice = found.spice
    assert abs(spice.agreement) <= 1e-3
    assert spice.spread <= 1e-2 and spice.crossings >= 8
    summed = sum(row.cell + row.wire for start in ring.EDGES for row in found.stages[start])
    assert summed == pytest.approx(spice.period, rel=1e-3)
    # eleven equal stages: each cell delay lies near a 22nd of the period
    for start in ring.EDGES:
        for row in found.stages[start]:
            assert 0.5 * spice.period / 22 < row.cell < 2 * spice.period / 22
            assert 0 < row.wire < 0.05 * row.cell


# ------------------------------------------------------------------------------
# OpenSTA loop
# ------------------------------------------------------------------------------

def inverter_loop():
    stage = RingStage("sg13g2_inv_4", "A", (), True)
    return Variant(Ring("r", (stage,) * 3, (("base", ("straight_metal1_5um",) * 3),)), "base")


def loop_report(variant, cells, start="rise", skip=None, slew="0.020000"):
    lines = [f"tresk ring {variant.tag} rounds 2 settled 1"]
    for edge in ring.EDGES:
        lines += [f"tresk ring {variant.tag} {edge}", "Startpoint: x (input port)",
                  "       Slew       Delay        Time   Description", "-" * 40,
                  "               0.000000    0.000000 ^ input external delay"]
        moment = 0.0
        for pin, pin_edge in ring.expected_pins(variant, cells, edge):
            if pin == skip:
                continue
            moment += 0.01
            mark = "^" if pin_edge == "rise" else "v"
            lines.append(f"   {slew}    0.010000    {moment:.6f} {mark} {pin} (cell)")
        lines += [f"                           {moment:.6f}   data arrival time", "-" * 40,
                  "(Path is unconstrained)"]
    return lines


def test_a_loop_report_gives_the_sum_of_both_starts(cells):
    variant = inverter_loop()
    found = ring.read_loops(loop_report(variant, cells), [variant], cells, 20)
    loop = found[variant.tag]
    # start port, three stages of two pins, then the copy's input: 8 rows of 10 ps
    assert loop.arrival("rise") == pytest.approx(0.08)
    assert loop.period == pytest.approx(0.16)


def test_a_loop_report_with_a_warning_a_missing_pin_or_no_settling_fails(cells):
    variant = inverter_loop()
    lines = loop_report(variant, cells)
    with pytest.raises(RingError, match="Warning"):
        ring.read_loops(["Warning: r.spef line 3, pin x not found."] + lines, [variant],
                        cells, 20)
    with pytest.raises(RingError, match="no arrival at r_base_s2/A"):
        ring.read_loops(loop_report(variant, cells, skip="r_base_s2/A"), [variant], cells, 20)
    unsettled = [lines[0].replace("settled 1", "settled 0")] + lines[1:]
    with pytest.raises(RingError, match="did not settle in 20 rounds"):
        ring.read_loops(unsettled, [variant], cells, 20)
    with pytest.raises(RingError, match="cannot read"):
        ring.read_loops(lines[:6] + ["   garbled row"] + lines[6:], [variant], cells, 20)
    with pytest.raises(RingError, match="has no slew loop"):
        ring.read_loops([], [variant], cells, 20)


@pytest.fixture(scope="module")
def opened(cells, tmp_path_factory):
    """Netlist and SPEF of the three-inverter ring."""
    variant = three_inverters()
    trees = ring.wire_trees(kitmod.load_kit(), [variant])
    return variant, *ring.write_design(tmp_path_factory.mktemp("opened"), [variant], cells,
                                       trees)


def test_the_slew_loop_runs_until_the_returning_slews_settle(cells, rings, opened, tmp_path):
    variant, netlist, parasitics = opened
    library = ROOT / "lib" / f"tresk_sg13g2_{CORNER}.lib"
    settings = rings.sta
    loop = ring.run_sta(library, [variant], cells, netlist, parasitics, "arnoldi", settings,
                        tmp_path)[variant.tag]
    assert 2 <= loop.rounds < settings.rounds

    # each start's slew is the one that returns to the copy from the other start
    copy = [next(row for row in loop.rows[start] if row.pin == loop.copy) for start in ring.EDGES]
    begun = [loop.rows[start][0] for start in ring.EDGES]
    assert begun[0].slew != settings.start_slew_ns
    assert abs(copy[0].slew - begun[1].slew) < settings.settle_ps * 1e-3
    assert abs(copy[1].slew - begun[0].slew) < settings.settle_ps * 1e-3


def test_a_failed_opensta_loop_names_its_library_and_kept_log(cells, rings, opened, tmp_path):
    variant, netlist, parasitics = opened
    library = tmp_path / "garbled.lib"
    library.write_text("library (garbled) {\n")
    log = tmp_path / "sta" / "sta.log"
    with pytest.raises(RingError, match=re.escape(f"OpenSTA with arnoldi on {library}: "
                                                  f"{log}: sta exited with 1")):
        ring.run_sta(library, [variant], cells, netlist, parasitics, "arnoldi", rings.sta,
                     tmp_path / "sta")
    assert "syntax error" in log.read_text()


def test_netlist_and_spef_name_the_ring_pins(cells, rings):
    variant = Variant(rings.ring("ring11_mix"), "base")
    text = ring.verilog([variant], cells)
    assert "sg13g2_nand3_1 ring11_mix_base_s2 (.Y(ring11_mix_base_n2), " \
           ".A(ring11_mix_base_n1), .B(1'b1), .C(1'b1));" in text
    assert "sg13g2_inv_4 ring11_mix_base_copy (.Y(ring11_mix_base_stop), " \
           ".A(ring11_mix_base_n11));" in text
    trees = ring.wire_trees(kitmod.load_kit(), [variant])
    nets = ring.spef_nets([variant], cells, trees)
    assert [net.name for net in nets][-1] == "ring11_mix_base_n11"
    assert nets[-1].sinks["snk0"].name == "ring11_mix_base_copy:A"
    assert nets[-1].tree.name == "straight_metal2_50um"
    assert nets[4].driver.name == "ring11_mix_base_s5:X"


# ------------------------------------------------------------------------------
# Bound and choice
# ------------------------------------------------------------------------------

def test_a_ring_just_past_the_bound_misses():
    assert ring.misses_bound(10.001) and ring.misses_bound(-10.001)
    assert not ring.misses_bound(9.999) and not ring.misses_bound(-10.0)
    assert ring.misses_bound(float("nan"))


def test_the_worst_ring_is_picked_in_both_orders():
    assert ring.worst({"a": -3.0, "b": 5.0}) == ("b", 5.0)
    assert ring.worst({"b": 5.0, "a": -3.0}) == ("b", 5.0)
    assert ring.worst({"a": -6.0, "b": 5.0}) == ("a", -6.0)
    with pytest.raises(RingError):
        ring.worst({})


def test_the_gate_is_the_least_worst_calculator_in_both_orders():
    errors = {"x": {"r1": -7.0, "r2": 1.0}, "y": {"r1": -6.0, "r2": 2.0}}
    assert ring.choose_gate(errors, ("x", "y")) == "y"
    assert ring.choose_gate(errors, ("y", "x")) == "y"
    errors["y"]["r2"] = 7.5
    assert ring.choose_gate(errors, ("x", "y")) == "x"
    with pytest.raises(RingError, match="no ring errors of z"):
        ring.choose_gate(errors, ("x", "z"))


def stored(tmp_path, gate_error=-6.5, tags=None, gate="arnoldi"):
    tags = tags or [variant.tag for variant in
                    ring.variants(ring.load_rings(characterise.load_cells(
                        kitmod.load_kit())).rings)]
    lines = [f'corner = "{CORNER}"', 'ngspice = "x"', f'gate = "{gate}"']
    lines += [f'{name} = "{"a" * 64}"' for name in ring.MADE_FROM]
    for tag in tags:
        lines += [f"[ring.{tag}]", "period = 1e-9", "spread = 1e-5", "falling = 1e-9",
                  "first = 1e-9", "stop = 9e-9", "step = 1e-12", "cpu = 3.0",
                  f'deck = "{"b" * 64}"', f"gate = {gate_error}"]
    path = tmp_path / "rings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_committed_problems_name_a_stored_miss_and_a_missing_ring(tmp_path, rings):
    assert ring.committed_problems(ring.read_stored(stored(tmp_path)), rings) == []
    found = ring.read_stored(stored(tmp_path, gate_error=10.01))
    assert len(ring.committed_problems(found, rings)) == 10
    found = ring.read_stored(stored(tmp_path, tags=["ring11_mix_base", "ring9_x_base"]))
    problems = ring.committed_problems(found, rings)
    assert "tt_25C_1p20V: ring11_mix_long has no stored period" in problems
    assert "tt_25C_1p20V: ring9_x_base is no ring of the cases" in problems
    found = ring.read_stored(stored(tmp_path, gate="prima"))
    assert any("configured 'arnoldi'" in problem
               for problem in ring.committed_problems(found, rings))


def test_a_garbled_or_missing_stored_file_fails(tmp_path):
    path = stored(tmp_path)
    with pytest.raises(RingError):
        ring.read_stored(tmp_path / "none.toml")
    path.write_text(path.read_text().replace("period = 1e-9", 'period = "x"', 1))
    with pytest.raises(RingError, match="period is not a number"):
        ring.read_stored(path)
    path = stored(tmp_path)
    path.write_text(path.read_text().replace("spread = 1e-5\n", "", 1))
    with pytest.raises(RingError, match="holds"):
        ring.read_stored(path)
    path = stored(tmp_path)
    path.write_text(path.read_text().replace(f'spef = "{"a" * 64}"', 'spef = "x"'))
    with pytest.raises(RingError, match="no spef digest"):
        ring.read_stored(path)


def test_a_stopped_ring_bench_reads_its_records(setting, cells, rings, tmp_path):
    stage = RingStage("sg13g2_inv_4", "A", (), True)
    three = Variant(Ring("ring3", (stage,) * 3, (("base", ("straight_metal1_5um",) * 3),)),
                    "base")
    trees = ring.wire_trees(setting.kit, [three])
    store = jobs.Store(tmp_path / "records")
    mine = characterise.Setting(setting.kit, setting.corner, setting.thresholds,
                                tmp_path / "ngspice", 1, store=store)
    made = ring.run_ring(mine, three, cells, trees, rings.run)
    again = ring.run_ring(mine, three, cells, trees, rings.run)
    assert (store.made, store.reused) == (1, 1)
    assert again.spice == made.spice
    record = next((tmp_path / "records").rglob("*.json"))
    record.write_text(record.read_text().replace('"period"', '"periods"'))
    with pytest.raises(jobs.JobError, match="lacks its period"):
        ring.run_ring(mine, three, cells, trees, rings.run)


# ------------------------------------------------------------------------------
# Sign-off rows, corner runs and results
# ------------------------------------------------------------------------------

def made_up_period(period=1e-9):
    return ring.SpicePeriod(period, 1e-4, period, 9, period, 9 * period, 1e-12, 0, 3.0,
                            "d" * 64)


def made_up_loop(variant, rise_ns, fall_ns):
    copy = f"{ring.loop_name(variant, 'copy')}/A"
    return ring.Loop(2, {"rise": [ring.PinTime(copy, "fall", 0.02, rise_ns)],
                         "fall": [ring.PinTime(copy, "rise", 0.02, fall_ns)]}, copy)


@pytest.fixture
def spice_runs(monkeypatch):
    """ngspice rings of 1 ns and OpenSTA loops of 1.05 ns; each trace flag asked for."""
    traces = []

    def run_ring(setting, variant, cells, trees, params, trace=False):
        traces.append(trace)
        return ring.RingRun(variant, made_up_period(), None)

    def run_sta(library, chosen, cells, netlist, parasitics, calculator, settings, folder):
        return {variant.tag: made_up_loop(variant, 0.5, 0.55) for variant in chosen}

    monkeypatch.setattr(ring, "run_ring", run_ring)
    monkeypatch.setattr(ring, "run_sta", run_sta)
    return traces


def test_the_sign_off_rows_make_no_stage_trace(kit, rings, spice_runs, tmp_path):
    assert ring.traced_corner(kit, kitmod.corners()[CORNER])
    figures = ring.spec_figures(kit, CORNER, tmp_path, 1)
    assert figures == {f"{name}_error_pct": pytest.approx(5.0) for name in ring.SPEC_RINGS}
    assert spice_runs == [False] * len(ring.SPEC_RINGS)

    # the bench itself traces at the same corner
    chosen = [Variant(rings.ring(name), ring.SPEC_ROUTING) for name in ring.SPEC_RINGS]
    ring.bench_corner(kit, CORNER, chosen, rings, tmp_path / "bench", 1,
                      ring.library_path(CORNER), calculators=("arnoldi",), kit_liberty=False)
    assert spice_runs[len(chosen):] == [True] * len(chosen)


def test_the_wall_time_of_every_corner_is_the_time_they_took(kit, tmp_path, monkeypatch):
    clock = iter([1000.0, 1007.5])
    monkeypatch.setattr(time, "monotonic", lambda: next(clock))
    bench = dataclasses.make_dataclass("Bench", ["corner", "cpu", "made", "read"])

    def corner_job(kit, corner, out, write, workers, cases, runs, library_dir):
        return ring.CornerJob(bench(corner, 2.0, 1, 0), tmp_path, tmp_path, None, None)

    monkeypatch.setattr(ring, "corner_job", corner_job)
    seen = []
    found = ring.run_corners(kit, "all", tmp_path, False, 1, runs=tmp_path / "runs",
                             done=seen.append)
    assert found.wall == 7.5
    assert found.cpu == 2.0 * len(kitmod.corners())
    assert (found.made, found.read) == (len(kitmod.corners()), 0)
    assert seen == found.jobs and [job.bench.corner for job in seen] == list(kitmod.corners())


def test_the_runs_line_counts_the_runs_of_the_start_that_wrote_it(tmp_path):
    variants = [three_inverters(), dataclasses.replace(three_inverters(), routing="long")]
    bench = ring.RingBench(
        CORNER, ROOT / "lib" / f"tresk_sg13g2_{CORNER}.lib", None, variants,
        {variant.tag: ring.RingRun(variant, made_up_period(), None) for variant in variants},
        [ring.Timing(ring.PROJECT, "arnoldi",
                     {variant.tag: made_up_loop(variant, 0.5, 0.55) for variant in variants})],
        "arnoldi", tmp_path / "rings.spef", 3, 5, 12.0, 30.0)
    path = tmp_path / "rings.rst"
    ring.write_results(path, bench, {"library": "a" * 64}, "probe")
    runs = [line for line in path.read_text().splitlines() if line.startswith("Runs:")]
    assert runs == ["Runs: 2 ngspice rings, whose runs took 6 s of ngspice CPU time as their "
                    "records hold it, and 1 OpenSTA runs. The start of the command that wrote "
                    "this file made 3 of the rings and read 5 from the records of earlier "
                    "starts and commands, in 12 s of child CPU time and 30 s wall."]
    rings = [line for line in path.read_text().splitlines() if line.startswith("Rings:")]
    assert len(rings) == 1 and rings[0].startswith("Rings: 2 (ring and routing), with ")
