# ==============================================================================
# cli.py  The tresk command
# ==============================================================================

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import (characterise, driver, drivers, extract, jobs, kit as kitmod, ladder, layout,
               liberty, ngspice, paths, peers, playback, receiver, reduce, ring, spef,
               sta, stage)
from . import values as value_sets

SAMPLE_CELLS = ["sg13g2_inv_4", "sg13g2_nand3_1"]
LIBRARY_CELLS = list(characterise.load_settings()["cell"])
SAMPLE_CORNER = "tt_25C_1p20V"
CASES = layout.CASES
CASE_GDS = layout.CASE_GDS


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def print_corner(result: characterise.CornerResult) -> None:
    corner, thresholds = result.corner, result.thresholds
    print(f"corner {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C; "
          f"thresholds from {thresholds.source}"
          + ("" if result.exact else " (nearest shipped corner)"))
    print(f"{'cell':<18} {'arcs':>4} {'grid':>6} {'max_cap fF':>10} {'between':>8} "
          f"{'leakage pW':>15} {'runs':>5} {'time s':>7}")
    for cell, arcs, grid, cap, between, leaks, count, seconds in result.rows:
        print(f"{cell:<18} {arcs:>4} {grid:>6} {cap:>10.4g} {between:>8.2f} "
              f"{leaks:>15} {count:>5} {seconds:>7.1f}")
    for cell, reason in result.failed:
        print(f"{cell:<18} left out: {reason}")
    print(f"{result.made} ngspice runs made and {result.reused} read from their records, "
          f"{result.cpu:.0f} s of ngspice CPU time, {result.wall:.0f} s on "
          f"{result.workers} workers")
    if result.pins:
        print(f"{'pin':<21} {'edge':<4} {'fitted fF':>9} {'threshold fF':>12} "
              f"{'charge over swing fF':>20} {'rms residual %':>14}")
    for entry in result.pins:
        for pin, edges in entry.fits.items():
            for edge in ("rise", "fall"):
                fit = edges[edge]
                rms = 100 * (sum(point.residual ** 2 for point in fit.points)
                             / len(fit.points)) ** 0.5
                print(f"{entry.cell + '/' + pin:<21} {edge:<4} {fit.value * 1e3:>9.4f} "
                      f"{entry.thresholds[pin][edge].mean * 1e3:>12.4f} "
                      f"{entry.charges[pin][edge][0] * 1e3:>20.4f} {rms:>14.3f}")
    print(f"wrote {result.target}" if result.target else "wrote nothing: every cell failed")


def run_characterise(corner_name: str, cells: list[str], out: Path, runs: Path,
                     workers: int | None) -> int:
    kit = kitmod.load_kit()
    found = characterise.characterise_corners(kit, corner_name, cells, out, runs, workers,
                                              done=print_corner)
    if len(found.results) > 1:
        count = found.results[0].workers
        print(f"{'corner':<16} {'made':>6} {'read':>6} {'CPU s':>8} {'wall s':>8}")
        for r in found.results:
            print(f"{r.corner.name:<16} {r.made:>6} {r.reused:>6} {r.cpu:>8.0f} {r.wall:>8.0f}")
        print(f"all corners: {found.made} runs made, {found.reused} read, {found.cpu:.0f} s "
              f"ngspice CPU, {found.wall:.0f} s wall on {count} workers of "
              f"{len(os.sched_getaffinity(0))} cores, ngspice share "
              f"{found.cpu / (found.wall * count):.2f}")
    return 0 if found.passed else 1


def print_receivers(entry: receiver.Written) -> None:
    result = entry.result
    count = sum(len(fit.points) for cell in result.pins for edges in cell.fits.values()
                for fit in edges.values())
    print(f"corner {result.corner.name}: {count} receiver samples, {result.made} runs "
          f"made and {result.reused} read, {result.wall:.0f} s")
    print(f"{'pin':<21} {'edge':<4} {'fitted fF':>9} {'threshold':>9} {'swing':>8} "
          f"{'worst fitted %':>14} {'worst threshold %':>17} {'worst swing %':>13}")
    for row in receiver.pin_rows(result):
        print(f"{row.cell + '/' + row.pin:<21} {row.edge:<4} {row.fitted * 1e3:>9.4f} "
              f"{row.threshold * 1e3:>9.4f} {row.swing * 1e3:>8.4f} "
              f"{100 * row.errors[0][1]:>+14.3f} {100 * row.errors[1][1]:>+17.3f} "
              f"{100 * row.errors[2][1]:>+13.3f}")
    for path in entry.libraries:
        print(f"wrote {path}")
    print(f"wrote {entry.results}")


def run_shape(runs: Path, workers: int | None, rounds: int, write: bool) -> int:
    def show(entry: receiver.ShapeRound) -> None:
        print(f"round: {entry.samples} edges, {entry.made} runs made, change "
              f"{entry.change:.4f}")

    found = receiver.fit_shape(kitmod.load_kit(), runs, workers, rounds, done=show)
    shape = found[-1].shape
    print(f"input edge after {len(found)} rounds ([time, share]):")
    print(receiver.shape_text(shape))
    if write:
        receiver.write_shape(shape)
        print(f"wrote {characterise.SETTINGS}")
    return 0


def run_receivers(corner_name: str, out: Path, runs: Path, workers: int | None,
                  write: bool) -> int:
    command = f"tresk receivers --corner {corner_name}" + (" --write" if write else "")
    written = receiver.run_corners(kitmod.load_kit(), corner_name, out, runs, workers,
                                   write, command, done=print_receivers)
    rows = [row for entry in written for row in receiver.pin_rows(entry.result)]
    for label, chosen in (("over every pin", rows),
                          ("at sg13g2_inv_4 A", [row for row in rows
                                                 if (row.cell, row.pin) == ("sg13g2_inv_4", "A")])):
        worst = max(abs(ratio - 1) for row in chosen for ratio in row.charge)
        print(f"greatest charge ratio error {label} {100 * worst:.2f}%")
    return 0


def run_spread(libraries: list[Path], cell: str, pin: str, slew: float, load: float) -> int:
    print(f"{cell} from {pin} at {slew:g} ns and {load * 1e3:g} fF, "
          f"interpolated in each library (ps)")
    print(f"{'library':<34} " + " ".join(f"{kind:>15}" for kind in characterise.SPREAD_KINDS))
    for path, values in characterise.spread(libraries, cell, pin, slew, load):
        print(f"{path.stem:<34} " + " ".join(f"{value * 1e3:>15.2f}" for value in values))
    return 0


# ------------------------------------------------------------------------------
# Wire cases
# ------------------------------------------------------------------------------

def run_draw(cases_file: Path, out: Path) -> int:
    drawn = layout.draw_cases(cases_file, out)
    print(f"wrote {len(drawn.cases)} cases into {drawn.out} from {drawn.table}, on the layers "
          f"of {drawn.layer_map} and the vias of {drawn.stack}")
    return 0


def _cell(number: float | None, width: int = 12) -> str:
    return f"{'not given':>{width}}" if number is None else f"{number:>{width}.4g}"


def _print_values(found: value_sets.ValueTable, layers: list[str], cuts: list[str]) -> None:
    for name, source in found.sources.items():
        print(f"values {name}: {source}")
    print()
    names = list(found.sources)
    for title, attribute, unit in (("R", "resistance", "ohm/um"), ("C", "capacitance", "aF/um")):
        print(f"{title} of a least-width line ({unit})")
        print(f"{'layer':<10} {'width um':>8} {'H um':>6} {'er':>5} "
              + " ".join(f"{name:>12}" for name in names))
        for row in found.rows:
            if row.layer not in layers:
                continue
            print(f"{row.layer:<10} {row.width:>8.3g} {row.height:>6.3g} {row.permittivity:>5.3g} "
                  + " ".join(_cell(getattr(row.sets[name], attribute)) for name in names))
        print()
    print(f"{'cut':<10} " + " ".join(f"{name:>12}" for name in names[:-1]) + "   (ohm a cut)")
    for cut in cuts:
        print(f"{cut:<10} " + " ".join(_cell(found.cuts[cut][name]) for name in names[:-1]))
    print()


VALUES_REPORT = value_sets.REPORT


def run_values(write: Path | None) -> int:
    found = value_sets.kit_table(write)
    _print_values(found, [row.layer for row in found.rows], list(found.cuts))
    if write is not None:
        print(f"wrote {write}")
    return 0


def _print_extraction(run: sta.WireRun) -> None:
    print(f"extraction with the {run.values.name} values, {run.described}")
    print(f"{'case':<28} {'nodes':>5} {'C fF':>10} {'C scale':>8} {'R to each sink, ohm':<28} "
          f"{'R closed %':>10} {'C closed %':>10}")
    for case, tree in run.results:
        resistances = "/".join(f"{tree.path_resistance(node):.5g}" for node in tree.sinks.values())
        row = run.closed.get(case.name)
        errors = f"{row[3]:>10.2e} {row[4]:>10.2e}" if row else f"{'':>10} {'':>10}"
        scale = min(tree.scale.values())
        print(f"{case.name:<28} {tree.size:>5} {tree.total_cap:>10.5g} {scale:>8.4f} "
              f"{resistances:<28} {errors}")
    if run.check is None:
        print(_wrote_wires(run))
    print()
    for quantity, figure, (name, error) in (("R", "closed_r_error_pct", run.worst_r),
                                            ("C", "closed_c_error_pct", run.worst_c)):
        print(f"worst {quantity} against the closed form: {name}")
        print(f"{figure} = {error:.6g}")


def _wrote_wires(run: sta.WireRun) -> str:
    return f"wrote {run.netlist} and the {', '.join(spef.VARIANTS)} SPEF beside it"


def _print_spef_check(check: sta.SpefCheck) -> None:
    for read in check.reads:
        print(f"OpenSTA {read.variant:<7} {read.library.name:<36} worst {read.error:.3g}% on "
              f"{read.net} ({read.low:.6g} to {read.high:.6g} fF read, {read.extracted:.6g} "
              f"extracted)")
    for line in check.messages:
        print(line)
    print(f"worst SPEF capacitance error: {check.worst.where}")
    print(f"spef_c_error_pct = {check.worst.error:.6g}")
    print(f"spef_messages = {len(check.messages)}")


def run_wires(cases_file: Path, gds: Path, out: Path, value_name: str | None,
              sections: int | None, read_back: bool, record: Path = ladder.RECORD) -> int:
    run = sta.run_wires(cases_file, gds, out, value_name, sections, read_back, record)
    _print_values(run.table, run.layers, run.cuts)
    _print_extraction(run)
    if run.check is not None:
        print()
        _print_spef_check(run.check)
    print(_wrote_wires(run))
    return 0


# ------------------------------------------------------------------------------
# Ladders
# ------------------------------------------------------------------------------

def _source(source: ladder.RuleSource) -> str:
    return f"{source.resistance:g} ohm {source.slew * 1e12:g} ps"


def _print_record_check(check: ladder.RecordCheck, settings: Path) -> None:
    if check.missing:
        print(f"{check.record} holds no count for {len(check.missing)} cases of this run: "
              f"{', '.join(check.missing)}; run with --write to record them")
    if check.unknown:
        print(f"{check.record} holds {len(check.unknown)} cases that this run lacks, first "
              f"{check.unknown[0]}; run with --write to record this run alone")
    if check.other_rule:
        print(f"{check.record} was written under another rule than {settings}")
    if check.differ:
        name, recorded, now = check.differ[0]
        print(f"{check.record} differs from this run on {len(check.differ)} cases, first "
              f"{name} ({recorded} recorded, {now} now)")
    if check.holds:
        print(f"{check.record} holds the same count for every case")


def run_sections(cases_file: Path, gds: Path, settings: Path, record: Path, out: Path,
                 write: bool, workers: int | None, value_name: str | None = None) -> int:
    run = ladder.run_sections(cases_file, gds, settings, record, out, write, workers,
                              value_name)
    rule = run.rule
    print(f"segment-count rule: doubling from {rule.start} sections, at most "
          f"{rule.doublings} times, until the 50% delay of the near end and of every sink "
          f"changes by under the larger of {rule.change_pct:g}% and {rule.change_ps:g} ps under "
          f"{' and '.join(_source(source) for source in rule.sources)}; {run.values} values, "
          f"thresholds of {Path(run.thresholds).name}")
    print(f"{'case':<28} {'N':>4} {'runs':>4}  {'greatest change on doubling N':<30} "
          f"{'delay ps':>11} {'change ps':>10} {'change %':>9} {'ratio':>6}  "
          f"ratio at each doubling")
    for found in run.choice.found:
        change = found.doublings[-1].worst
        print(f"{found.case:<28} {found.chosen:>4} {found.runs:>4}  "
              f"{change.node + ' ' + _source(change.source):<30} {change.before * 1e12:>11.6f} "
              f"{abs(change.after - change.before) * 1e12:>10.6f} {change.pct:>9.4f} "
              f"{change.ratio:>6.3f}  "
              + " ".join(f"{step.worst.ratio:.3g}" for step in found.doublings))
    for name, message in run.choice.failed:
        print(f"{name:<28} fails: {message}")
    print()

    if run.least is not None:
        least = run.least
        print("counts: " + ", ".join(f"{count} on {cases} cases"
                                     for count, cases in run.spread.items()))
        print(f"greatest change at the chosen counts: {least.case}, from "
              f"{least.chosen} sections {least.doublings[-1].worst.describe()}")
        print(f"sections_max = {run.largest}")
        print(f"sections_above_start = {run.above_start}")
        print(f"sections_change_ratio = {least.doublings[-1].worst.ratio:.6g}")
    print(f"{run.choice.runs} ngspice runs in {run.seconds:.1f} s on {run.workers} workers")
    if run.choice.failed:
        print(f"the rule does not settle on {len(run.choice.failed)} cases: "
              f"{', '.join(name for name, _ in run.choice.failed)}; no record is written")
    elif run.recorded:
        print(f"wrote {run.record}")
    else:
        _print_record_check(run.check, settings)
    return 0 if run.passed else 1


def _ps(value: float) -> str:
    return f"{value * 1e12:>9.3f}"


def _pct(model: float, reference: float) -> str:
    return f"{100 * (model / reference - 1):>+8.2f}"


def _length(value: float | None) -> str:
    return f"{'none' if value is None else f'{value:g}':>8}"


def run_stage(cases_file: Path, gds: Path, settings: Path, record: Path, out: Path,
              only: list[str] | None, workers: int | None,
              value_name: str | None = None) -> int:
    bench = stage.run_bench(cases_file, gds, settings, record, out, only, workers, value_name)
    for point in bench.failed:
        print(f"{point.case} {point.source:g} ohm {point.slew:g} ns: did not run, {point.error}")
    if bench.failed:
        print(f"stage bench failed: {len(bench.failed)} of {bench.runs} runs did not run")
        return 1

    print(f"stage model against the ladder: ideal rising ramp through a resistance, "
          f"{bench.values} values, thresholds of {Path(bench.thresholds).name}, "
          f"{bench.vdd:g} V")
    print(f"bound {stage.BOUND_PCT:g}% or {stage.BOUND_PS:g} ps, whichever is larger; "
          f"wire delay is near end to sink in the ladder")
    print(f"{'case':<28} {'ohm':>5} {'slew':>5} {'sink':<5} {'delay ps':>9} {'model':>9} "
          f"{'err %':>8} {'slew ps':>9} {'model':>9} {'err %':>8} {'wire ps':>9} "
          f"{'Elmore':>8} {'D2M':>8}")
    for row in bench.sinks:
        print(f"{row.case:<28} {row.source:>5g} {row.slew * 1e12:>5g} {row.sink:<5} "
              f"{_ps(row.ladder.delay)} {_ps(row.model.delay)} "
              f"{_pct(row.model.delay, row.ladder.delay)} {_ps(row.ladder.transition)} "
              f"{_ps(row.model.transition)} {_pct(row.model.transition, row.ladder.transition)} "
              f"{_ps(row.wire)} {_pct(row.elmore, row.wire) if row.wire > 0 else '':>8} "
              f"{_pct(row.two_moment, row.wire) if row.wire > 0 else '':>8}")
    print()

    print("near end: pi model in ngspice against the ladder, and the computed stage model "
          "against the pi model in ngspice")
    print(f"{'case':<28} {'ohm':>5} {'slew':>5} {'delay ps':>9} {'pi':>9} {'err %':>8} "
          f"{'slew ps':>9} {'pi':>9} {'err %':>8} {'model-pi ps':>11}")
    for near in bench.nears:
        print(f"{near.case:<28} {near.source:>5g} {near.slew * 1e12:>5g} "
              f"{_ps(near.ladder.delay)} {_ps(near.pi.delay)} "
              f"{_pct(near.pi.delay, near.ladder.delay)} {_ps(near.ladder.transition)} "
              f"{_ps(near.pi.transition)} {_pct(near.pi.transition, near.ladder.transition)} "
              f"{abs(near.model.delay - near.pi.delay) * 1e12:>11.4f}")
    print()

    if bench.breaks:
        print("shortest straight length (um) at which each wire-alone metric leaves the bound")
        print(f"{'layer':<10} {'ohm':>5} {'slew':>5} {'Elmore':>8} {'D2M':>8}")
        for found in bench.breaks:
            print(f"{found.layer:<10} {found.source:>5g} {found.slew * 1e3:>5g} "
                  f"{_length(found.elmore)} {_length(found.two_moment)}")
        print()

    row, near = bench.worst, bench.worst_near
    print(f"worst stage-model point: {row.case} {row.sink}, {row.source:g} ohm, "
          f"{row.slew * 1e12:g} ps (delay {100 * (row.model.delay / row.ladder.delay - 1):+.2f}%, "
          f"slew {100 * (row.model.transition / row.ladder.transition - 1):+.2f}%)")
    print(f"worst pi near end: {near.case}, {near.source:g} ohm, {near.slew * 1e12:g} ps")
    print(f"stage_ratio = {bench.worst_ratio:.6g}")
    print(f"stage_delay_error_pct = {bench.delay_error_pct:.6g}")
    print(f"stage_slew_error_pct = {bench.slew_error_pct:.6g}")
    print(f"pi_near_ratio = {bench.near_ratio:.6g}")
    print(f"stage_against_pi_ps = {bench.against_pi * 1e12:.6g}")
    print(f"wrote {bench.csv}")
    print(f"{bench.runs} ngspice runs in {bench.seconds:.1f} s on {bench.workers} workers")
    missed = bench.missed
    if missed:
        print(f"stage model misses the bound on {len(missed)} of {len(bench.sinks)} sink points: "
              + ", ".join(f"{row.case} {row.sink} {row.source:g} ohm {row.slew * 1e12:g} ps"
                          for row in missed))
    else:
        print(f"stage model within the bound on all {len(bench.sinks)} sink points")
    return 0 if bench.passed else 1


# ------------------------------------------------------------------------------
# Peer extractors
# ------------------------------------------------------------------------------

def _plain(text: str) -> str:
    # signoff reads every "name = number" line as a figure, so a peer's own text
    # is printed without that pattern.
    return text.replace(" = ", "=")


def _figure(value: float | None, form: str) -> str:
    return "did not run" if value is None else format(value, form)


PEERS_REPORT = peers.REPORT


def run_peers(cases_file: Path, gds: Path, out: Path, workers: int | None,
              only: list[str] | None, kpex: Path | None, write: Path | None = None,
              value_name: str = "magic") -> int:
    bench = peers.run_bench(cases_file, gds, out, workers, only, kpex, write, value_name)
    rows, setting = bench.rows, bench.kpex

    # Header
    print(f"Magic style {bench.style} with {bench.rc_file}, runs in {bench.out}")
    print(f"values {bench.values.name}: {bench.values.source}")
    if setting is not None:
        print(f"klayout-pex {setting.version}, 2.5D engine in RC mode, values of "
              f"{setting.tech}, "
              + ("equal to the Magic nominal set" if not setting.differences else
                 f"unlike the Magic nominal set in {'; '.join(setting.differences)}"))
        print(f"R in ohm from drv to the sink of the largest klayout-pex R error, C in fF, "
              f"% columns are errors against the peer, bounds {peers.R_BOUND_PCT:g}% on R "
              f"and {peers.C_BOUND_PCT:g}% on C")
    print()

    # Table
    head = (f"{'case':<28} {'sink':<5} {'R ours':>9} {'C ours':>9} {'C magic':>11} "
            f"{'C magic %':>11} {'R magic %':>11}")
    if setting is not None:
        head += f" {'R kpex':>9} {'R kpex %':>9} {'C kpex':>9} {'C kpex %':>9}"
    print(head)
    for row in rows:
        sink = row.kpex_r_sink or next(iter(row.our_resistance))
        line = (f"{row.name:<28} {sink:<5} {row.our_resistance[sink]:>9.5g} "
                f"{row.our_cap:>9.5g} {_figure(row.magic_cap, '.5g'):>11} "
                f"{'' if row.cap_error is None else format(row.cap_error, '.2e'):>11} "
                f"{_figure(row.r_error, '.2e'):>11}")
        if setting is not None and row.kpex_failure is not None:
            line += f"  did not run: {_plain(str(row.kpex_failure))}"
        elif setting is not None:
            line += (f" {row.kpex_resistance[sink]:>9.5g} {row.kpex_r_error:>9.2e} "
                     f"{row.kpex_cap:>9.5g} {row.kpex_cap_error:>9.2e}")
        print(line)
    print()

    # Runs that failed
    for row in bench.cap_failed:
        print(f"{row.name}: capacitance did not run, {_plain(str(row.cap_failure))}")
    reasons = bench.r_failures
    for reason, logs in reasons.items():
        print(f"resistance did not run on {len(logs)} of {len(rows)} cases: {_plain(reason)} "
              f"(first log {logs[0]})")
    if bench.kpex_failed:
        print(f"klayout-pex did not run on {len(bench.kpex_failed)} of {len(rows)} cases")

    # Figures
    if "cap" in bench.figures:
        value, name = bench.figures["cap"]
        print(f"worst Magic C error {value:.3g}% on {name}")
        print(f"c_error_pct = {value:.6g}")
    else:
        print(f"no C figure, because Magic's capacitance run failed on "
              f"{len(bench.cap_failed)} of {len(rows)} cases")
    if "r" in bench.figures:
        value, name = bench.figures["r"]
        print(f"worst Magic R error {value:.3g}% on {name}")
        print(f"r_error_pct = {value:.6g}")
    else:
        print(f"no R figure, because Magic's resistance run did not run on "
              f"{sum(len(logs) for logs in reasons.values())} of {len(rows)} cases")
    if setting is not None and bench.kpex_failed:
        print("no klayout-pex figure, because klayout-pex did not run on every case")
    for label, quantity, figure in (("R", "kpex_r", "kpex_r_error_pct"),
                                    ("C", "kpex_cap", "kpex_c_error_pct")):
        if quantity in bench.figures:
            value, name = bench.figures[quantity]
            print(f"worst klayout-pex {label} error {value:.3g}% on {name}")
            print(f"{figure} = {value:.6g}")
    print(f"{len(rows)} cases in {bench.seconds:.1f} s wall time on {bench.workers} workers")

    if bench.report is not None:
        print(f"wrote {bench.report}")
    for reason in bench.misses:
        print(f"fails: {_plain(reason)}")
    return 0 if bench.passed else 1


# ------------------------------------------------------------------------------
# Driver models
# ------------------------------------------------------------------------------

def print_arcs(arcs: list[drivers.ArcResult]) -> None:
    print(f"{'cell':<16} {'arc':<11} {'edge':<4} {'in':>3} {'out':>3} {'ratio':>6} "
          f"{'play d%':>8} {'play s%':>8} {'model d%':>8} {'model s%':>8} {'near':>6} "
          f"{'between':>7}  worst at")
    for a in arcs:
        print(f"{a.cell:<16} {a.arc:<11} {a.edge:<4} {a.inside:>3} {a.outside:>3} "
              f"{a.ratio:>6.3f} {a.playback[0]:>+8.2f} {a.playback[1]:>+8.2f} "
              f"{a.model[0]:>+8.2f} {a.model[1]:>+8.2f} {a.near:>6.3f} {a.between:>7.3f}  "
              f"{a.case} {a.node} {a.slew:g} ns")


def run_drivers(corner_name: str, cells: list[str], out: Path, write: bool,
                workers: int | None, points: Path, level: float, runs: Path,
                wires: drivers.Wires) -> int:
    kit = kitmod.load_kit()

    def report(job: drivers.CornerJob) -> None:
        bench = job.bench
        print(f"corner {bench.corner}: {bench.fit_runs} fit runs, {bench.play_runs} playback "
              f"runs, {bench.made} runs made, {bench.read} read from their records, "
              f"{bench.cpu:.0f} s child CPU, {bench.wall:.0f} s wall")
        print_arcs(job.arcs)
        for miss in job.misses:
            print(f"left out: {bench.corner} {miss}")
        print(f"wrote {job.tables if job.tables.exists() else 'no tables'} and {job.results}")

    found = drivers.run_corners(kit, corner_name, cells, out, write, workers, points, level,
                                runs, wires, done=report)
    if len(found.jobs) > 1:
        print(f"all corners: {found.made} runs made, {found.read} read from their records, "
              f"{found.cpu:.0f} s child CPU, {found.wall:.0f} s wall")
    if found.misses:
        print(f"{drivers.MISSES}: {len(found.misses)} arcs and edges left out")
        return 1
    return 0


def run_driver_sample(out: Path, workers: int | None, runs: Path) -> int:
    kit = kitmod.load_kit()
    sample = drivers.sample_job(kit, out, workers, "tresk drivers --sample", runs)
    bench = sample.bench
    print(f"sample: {drivers.SAMPLE_CELL} at {drivers.SAMPLE_CORNER}, {bench.fit_runs} fit runs, "
          f"{bench.play_runs} playback runs, {bench.made} runs made, {bench.read} read from "
          f"their records, {bench.cpu:.0f} s child CPU, {bench.wall:.0f} s wall")
    print(f"{'edge':<4} {'slew':>6} {'case':<28} {'sink':<5} {'in':<3} {'delay ps':>9} "
          f"{'play':>9} {'model':>9} {'slew ps':>9} {'play':>9} {'model':>9} {'ratio':>6}")
    for point in bench.played:
        for row in point.sinks():
            print(f"{point.out_edge:<4} {point.slew:>6g} {point.case:<28} {row.node:<5} "
                  f"{'yes' if row.in_range else 'no':<3} {row.transistor.delay * 1e12:>9.2f} "
                  f"{row.playback.delay * 1e12:>9.2f} {row.model.delay * 1e12:>9.2f} "
                  f"{row.transistor.transition * 1e12:>9.2f} "
                  f"{row.playback.transition * 1e12:>9.2f} {row.model.transition * 1e12:>9.2f} "
                  f"{drivers.row_ratio(row):>6.3f}")
    for fit in bench.fits:
        print(f"{fit.cell} {fit.arc.label} {fit.out_edge}: between-grid ratio "
              f"{fit.between.ratio:.3f} ({fit.between.figure} at {fit.between.slew:.4g} ns, "
              f"{fit.between.load * 1e3:.4g} fF)")
    for key, ratio, between, state in sample.edges:
        print(f"{' '.join(key)}: ratio {ratio:.3f}, between-grid {between:.3f}, {state}")
    print(f"worst ratio in range of the shipped edges {sample.ratio:.3f}; wrote "
          f"{sample.tables} and {sample.figures}")
    for problem in sample.problems:
        print(f"fails: {problem}")
    if sample.missed:
        print(drivers.MISSES)
        return 1
    return 0


# ------------------------------------------------------------------------------
# Timed paths
# ------------------------------------------------------------------------------

def print_paths(job: paths.CornerJob) -> None:
    bench = job.bench
    print(f"corner {bench.corner}: {len(bench.points)} paths of {len(bench.chains)} chains, "
          f"{bench.runs} ngspice runs ({bench.made} made, {bench.read} read), "
          f"{bench.cpu:.0f} s of child CPU time, {bench.wall:.0f} s; library {bench.library}")
    for label, rows in (("in range", [row for row in job.rows if row.in_range]),
                        ("out of range", [row for row in job.rows if not row.in_range])):
        if rows:
            row = paths.worst(rows, key=lambda entry: abs(entry.worst.error))
            print(f"worst end error {label} {row.worst.error:+.3f}% ({row.chain} input "
                  f"{row.edge} at {row.worst.slew:g} ns, {row.worst.load:g} pF)")
    for miss in job.misses:
        print(f"misses the bound: {miss}")
    for path in (job.results, job.figures, job.written):
        if path is not None:
            print(f"wrote {path}")


def run_paths(corner_name: str, out: Path, write: bool, workers: int | None, cases: Path,
              library_dir: Path, runs: Path) -> int:
    found = paths.run_corners(kitmod.load_kit(), corner_name, out, write, workers, cases, runs,
                              library_dir, done=print_paths)
    if len(found.jobs) > 1:
        print(f"all corners: {found.made} ngspice runs made, {found.read} read, "
              f"{found.cpu:.0f} s of child CPU time, {found.wall:.0f} s")
    if not found.passed:
        print(f"{len(found.misses)} paths miss the bound of {paths.BOUND_PCT:g}%")
        return 1
    return 0


def run_path_sample(out: Path, workers: int | None, runs: Path) -> int:
    sample = paths.sample_job(kitmod.load_kit(), jobs.writable(out), workers,
                              "tresk paths --sample", runs)
    for line in sample.lines:
        print(line)
    print(f"wrote {sample.results} and {sample.figures}")
    return 0 if sample.passed else 1


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def print_rings(job: ring.CornerJob) -> None:
    bench = job.bench
    print(f"corner {bench.corner}: {len(bench.variants)} rings, {bench.made} ngspice rings "
          f"made and {bench.read} read, {bench.cpu:.0f} s of child CPU time, "
          f"{bench.wall:.0f} s")
    calculators = [t.calculator for t in bench.timings if t.library == ring.PROJECT]
    libraries = [ring.PROJECT] + ([ring.KIT] if bench.shipped else [])
    print(f"{'ring':<28} {'ngspice ps':>11} {'cpu s':>6} "
          + " ".join(f"{name[:13]:>13}" for name in calculators) + "  library")
    for variant in bench.variants:
        spice = bench.runs[variant.tag].spice
        for library in libraries:
            print(f"{variant.tag:<28} {spice.period * 1e12:>11.2f} {spice.cpu:>6.1f} "
                  + " ".join(f"{bench.error(variant.tag, library, c):>+13.3f}"
                             for c in calculators) + f"  {library}")
    for library in libraries:
        print(f"{'worst':<28} {'':>11} {'':>6} "
              + " ".join(f"{ring.worst(bench.errors(library, c))[1]:>+13.3f}"
                         for c in calculators) + f"  {library}")
    if job.choice is not None:
        print(f"least worst error at {bench.corner}: {job.choice}"
              + (f" (configured gate {bench.gate})" if bench.gate else " (no gate configured)"))
    for miss in job.misses:
        print(f"misses the bound: {miss}")
    print(f"wrote {job.results} and {job.stored}"
          + (f", and {job.written}" if job.written else ""))


def run_rings(corner_name: str, out: Path, write: bool, workers: int | None, cases: Path,
              library_dir: Path, runs: Path) -> int:
    found = ring.run_corners(kitmod.load_kit(), corner_name, out, write, workers, cases, runs,
                             library_dir, done=print_rings)
    if len(found.jobs) > 1:
        print(f"all corners: {found.cpu:.0f} s of child CPU time, {found.wall:.0f} s")
    if found.misses:
        print(f"{len(found.misses)} rings miss the bound of {ring.BOUND_PCT:g}%")
        return 1
    return 0


def run_ring_spec(out: Path, workers: int | None) -> int:
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("tresk: --spec runs under signoff, which sets SIGNOFF_CORNER", file=sys.stderr)
        return 2
    for name, value in ring.spec_figures(kitmod.load_kit(), corner, jobs.writable(out),
                                         workers).items():
        print(f"{name} = {value:.4f}")
    return 0


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tresk", description=__doc__)
    commands = parser.add_subparsers(dest="command")
    run = commands.add_parser("characterise", help="characterise cells into Liberty")
    run.add_argument("--corner", default=SAMPLE_CORNER)
    run.add_argument("--cells", nargs="+", default=LIBRARY_CELLS)
    run.add_argument("--out", type=Path, default=Path("build/lib"))
    run.add_argument("--runs", type=Path, default=Path("build/runs"))
    run.add_argument("--jobs", type=int, default=None)
    pins = commands.add_parser("receivers", help="fitted capacitance of every input pin")
    pins.add_argument("--corner", default=SAMPLE_CORNER)
    pins.add_argument("--out", type=Path, default=Path("build/receivers"))
    pins.add_argument("--runs", type=Path, default=Path("build/runs"))
    pins.add_argument("--jobs", type=int, default=None)
    pins.add_argument("--write", action="store_true",
                      help="renew the input pins of lib/ and write doc/results")
    edge = commands.add_parser("shape", help="input edge of the tables from the fit set")
    edge.add_argument("--runs", type=Path, default=Path("build/runs"))
    edge.add_argument("--jobs", type=int, default=None)
    edge.add_argument("--rounds", type=int, default=6)
    edge.add_argument("--write", action="store_true", help="renew tresk/cells.toml")
    spread = commands.add_parser("spread", help="one arc's delay and slew in each library")
    spread.add_argument("libraries", type=Path, nargs="+")
    spread.add_argument("--cell", default="sg13g2_inv_4")
    spread.add_argument("--pin", default="A")
    spread.add_argument("--slew", type=float, default=0.1, help="ns")
    spread.add_argument("--load", type=float, default=0.01, help="pF")
    table = commands.add_parser("values", help="every wire value set of the kit, per layer")
    table.add_argument("--write", type=Path, nargs="?", const=VALUES_REPORT, default=None,
                       help="also write the per-layer report (default doc/results/wire_values.rst)")
    draw = commands.add_parser("draw", help="draw the wire cases as GDS")
    draw.add_argument("--cases", type=Path, default=CASES)
    draw.add_argument("--out", type=Path, default=CASE_GDS)
    wires = commands.add_parser("wires", help="extract the wire cases and write SPEF")
    wires.add_argument("--cases", type=Path, default=CASES)
    wires.add_argument("--gds", type=Path, default=CASE_GDS)
    wires.add_argument("--out", type=Path, default=Path("build/wires"))
    wires.add_argument("--values", choices=kitmod.VALUE_SETS, default=None,
                       help="wire value set (default the kit's primary set, magic)")
    wires.add_argument("--sections", type=int, default=None,
                       help="sections a segment (default: each case's count in the record)")
    wires.add_argument("--record", type=Path, default=ladder.RECORD)
    wires.add_argument("--sta", action="store_true",
                       help="read every SPEF into OpenSTA with every shipped and Tresk Liberty")
    sections = commands.add_parser("sections", help="choose the ladder section count")
    bench = commands.add_parser("stage", help="reduced models of every case against its ladder")
    for command, out in ((sections, "build/ladder"), (bench, "build/stage")):
        command.add_argument("--cases", type=Path, default=CASES)
        command.add_argument("--gds", type=Path, default=CASE_GDS)
        command.add_argument("--settings", type=Path, default=ladder.SETTINGS)
        command.add_argument("--record", type=Path, default=ladder.RECORD)
        command.add_argument("--out", type=Path, default=Path(out))
        command.add_argument("--jobs", type=int, default=None)
        command.add_argument("--values", choices=kitmod.VALUE_SETS, default=None,
                             help="wire value set (default the kit's primary set, magic)")
    sections.add_argument("--write", action="store_true", help="write the record afresh")
    bench.add_argument("--only", nargs="+", default=None, metavar="CASE")
    magic = commands.add_parser("magic", help="extract the wire cases with Magic alone and "
                                              "compare")
    both = commands.add_parser("peers", help="extract the wire cases with Magic and "
                                             "klayout-pex and compare")
    for command, out in ((magic, "build/magic"), (both, "build/peers")):
        command.add_argument("--cases", type=Path, default=CASES)
        command.add_argument("--gds", type=Path, default=CASE_GDS)
        command.add_argument("--out", type=Path, default=Path(out))
        command.add_argument("--jobs", type=int, default=None)
        command.add_argument("--only", nargs="+", default=None, metavar="CASE")
        command.add_argument("--values", choices=kitmod.VALUE_SETS, default="magic",
                             help="wire value set of the project's extraction (default magic, "
                                  "the set of the Magic extraction technology)")
    both.add_argument("--kpex", type=Path, default=peers.KPEX, help="kpex executable")
    both.add_argument("--write", type=Path, nargs="?", const=PEERS_REPORT, default=None,
                      help="also write the per-case report (default doc/results/peers.rst)")
    fits = commands.add_parser("drivers", help="fit driver models and play them back on the "
                                               "held-out wires")
    fits.add_argument("--corner", default="all")
    fits.add_argument("--cells", nargs="+", default=LIBRARY_CELLS)
    fits.add_argument("--out", type=Path, default=Path("build/drivers"))
    fits.add_argument("--jobs", type=int, default=None)
    fits.add_argument("--write", action="store_true",
                      help="write lib/drivers and doc/results instead of under --out")
    fits.add_argument("--points", type=Path, default=drivers.HELDOUT,
                      help="wire cases and slews to play back (default the held-out set)")
    fits.add_argument("--level", type=float, default=driver.CHARGE_LEVEL,
                      help="share of the swing at which the effective capacitance matches "
                           "charge")
    fits.add_argument("--runs", type=Path, default=drivers.RUNS)
    fits.add_argument("--cases", type=Path, default=CASES)
    fits.add_argument("--gds", type=Path, default=CASE_GDS)
    fits.add_argument("--record", type=Path, default=ladder.RECORD)
    fits.add_argument("--values", choices=kitmod.VALUE_SETS, default=None)
    fits.add_argument("--sample", action="store_true",
                      help=f"the CI sample: {drivers.SAMPLE_CELL} at {drivers.SAMPLE_CORNER}")
    timed = commands.add_parser("paths", help="time zero-wire chains in OpenSTA and ngspice")
    timed.add_argument("--corner", default="all")
    timed.add_argument("--out", type=Path, default=Path("build/paths"))
    timed.add_argument("--jobs", type=int, default=None)
    timed.add_argument("--write", action="store_true",
                       help="also write doc/results/paths_CORNER.rst")
    timed.add_argument("--cases", type=Path, default=paths.CASES)
    timed.add_argument("--lib", type=Path, default=paths.LIBRARIES,
                       help="folder of the libraries to time with")
    timed.add_argument("--runs", type=Path, default=paths.RUNS)
    timed.add_argument("--sample", action="store_true",
                       help=f"the CI sample at {paths.SAMPLE_CORNER}")
    loops = commands.add_parser("rings", help="ring periods in ngspice and OpenSTA")
    loops.add_argument("--corner", default="all")
    loops.add_argument("--out", type=Path, default=Path("build/rings"))
    loops.add_argument("--jobs", type=int, default=None)
    loops.add_argument("--write", action="store_true",
                       help="also write doc/results/rings_CORNER.rst and .toml")
    loops.add_argument("--cases", type=Path, default=ring.CASES)
    loops.add_argument("--lib", type=Path, default=ring.LIBRARIES,
                       help="folder of the libraries to time with")
    loops.add_argument("--runs", type=Path, default=ring.RUNS)
    loops.add_argument("--spec", action="store_true",
                       help="the sign-off rings at $SIGNOFF_CORNER, as name = value")
    args = parser.parse_args(argv)

    failures = (kitmod.KitError, liberty.LibertyError, layout.LayoutError,
                extract.ExtractionError, spef.SpefError, sta.ToolError, peers.PeerError,
                ladder.LadderError, reduce.ReductionError, stage.StageError,
                characterise.CharacterisationError, driver.DriverError, drivers.BenchError,
                playback.PlaybackError, jobs.JobError, receiver.ReceiverError,
                paths.PathError, ring.RingError, ngspice.SimulationError)
    commands = {
        "draw": lambda: run_draw(args.cases, args.out),
        "wires": lambda: run_wires(args.cases, args.gds, args.out, args.values, args.sections,
                                   args.sta, args.record),
        "sections": lambda: run_sections(args.cases, args.gds, args.settings, args.record,
                                         args.out, args.write, args.jobs, args.values),
        "stage": lambda: run_stage(args.cases, args.gds, args.settings, args.record, args.out,
                                   args.only, args.jobs, args.values),
        "magic": lambda: run_peers(args.cases, args.gds, args.out, args.jobs, args.only, None,
                                   None, args.values),
        "peers": lambda: run_peers(args.cases, args.gds, args.out, args.jobs, args.only,
                                   args.kpex, args.write, args.values),
        "values": lambda: run_values(args.write),
        "paths": lambda: (run_path_sample(args.out, args.jobs, args.runs) if args.sample
                          else run_paths(args.corner, args.out, args.write, args.jobs,
                                         args.cases, args.lib, args.runs)),
        "rings": lambda: (run_ring_spec(args.out, args.jobs) if args.spec
                          else run_rings(args.corner, args.out, args.write, args.jobs,
                                         args.cases, args.lib, args.runs)),
        "shape": lambda: run_shape(args.runs, args.jobs, args.rounds, args.write),
        "receivers": lambda: run_receivers(args.corner, args.out, args.runs, args.jobs,
                                           args.write),
        "spread": lambda: run_spread(args.libraries, args.cell, args.pin, args.slew, args.load),
        "drivers": lambda: (run_driver_sample(args.out, args.jobs, args.runs) if args.sample
                            else run_drivers(args.corner, args.cells, args.out, args.write,
                                             args.jobs, args.points, args.level, args.runs,
                                             drivers.Wires(args.cases, args.gds, args.record,
                                                           args.values))),
    }
    if args.command in commands:
        try:
            return commands[args.command]()
        except failures as error:
            print(f"tresk: {error}", file=sys.stderr)
            return 2

    if args.command in (None, "characterise"):
        if args.command is None:
            args = run.parse_args([])
        try:
            return run_characterise(args.corner, args.cells, args.out, args.runs, args.jobs)
        except (kitmod.KitError, liberty.LibertyError, jobs.JobError,
                characterise.CharacterisationError, receiver.ReceiverError) as error:
            print(f"tresk: {error}", file=sys.stderr)
            return 2
    parser.error(f"unknown command {args.command}")
    return 2


if __name__ == "__main__":
    sys.exit(main())
