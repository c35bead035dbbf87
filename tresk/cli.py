# ==============================================================================
# cli.py  The tresk command
# ==============================================================================

from __future__ import annotations

import argparse
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import (characterise, driver, drivers, extract, jobs, kit as kitmod, ladder, layout,
               liberty, peers, playback, reduce, spef, sta, stage)
from . import values as value_sets

SAMPLE_CELLS = ["sg13g2_inv_4", "sg13g2_nand3_1"]
LIBRARY_CELLS = list(characterise.load_settings()["cell"])
SAMPLE_CORNER = "tt_25C_1p20V"
CASES = kitmod.ROOT / "tests" / "cases" / "wires.toml"
CASE_GDS = kitmod.ROOT / "tests" / "cases" / "wires"
WIRE_DESIGN = "tresk_wires"
WIRE_CELL = "sg13g2_inv_4"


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
    print(f"wrote {result.target}" if result.target else "wrote nothing: every cell failed")


def run_characterise(corner_name: str, cells: list[str], out: Path, runs: Path,
                     workers: int | None) -> int:
    kit = kitmod.load_kit()
    names = characterise.corner_names(corner_name, kit)
    began = time.monotonic()
    results = []
    for name in names:
        result = characterise.characterise_corner(kit, name, cells, out, runs, workers)
        print_corner(result)
        results.append(result)
    if len(results) > 1:
        wall = time.monotonic() - began
        cpu = sum(r.cpu for r in results)
        count = results[0].workers
        print(f"{'corner':<16} {'made':>6} {'read':>6} {'CPU s':>8} {'wall s':>8}")
        for r in results:
            print(f"{r.corner.name:<16} {r.made:>6} {r.reused:>6} {r.cpu:>8.0f} {r.wall:>8.0f}")
        print(f"all corners: {sum(r.made for r in results)} runs made, "
              f"{sum(r.reused for r in results)} read, {cpu:.0f} s ngspice CPU, "
              f"{wall:.0f} s wall on {count} workers of {len(os.sched_getaffinity(0))} cores, "
              f"ngspice share {cpu / (wall * count):.2f}")
    return 1 if any(r.failed or r.target is None for r in results) else 0


def run_spread(libraries: list[Path], cell: str, pin: str, slew: float, load: float) -> int:
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    print(f"{cell} from {pin} at {slew:g} ns and {load * 1e3:g} fF, "
          f"interpolated in each library (ps)")
    print(f"{'library':<34} " + " ".join(f"{kind:>15}" for kind in kinds))
    for path in libraries:
        values = [characterise.library_value(path, cell, pin, kind, slew, load) * 1e3
                  for kind in kinds]
        print(f"{path.stem:<34} " + " ".join(f"{value:>15.2f}" for value in values))
    return 0


# ------------------------------------------------------------------------------
# Wire cases
# ------------------------------------------------------------------------------

def worst(errors: dict[str, float]) -> tuple[str, float]:
    """The key of the greatest error, first in order among equals, and the error."""
    if not errors:
        raise ValueError("no errors to take the worst of")
    name = max(errors, key=errors.get)
    return name, errors[name]


def _wire_kit(kit: kitmod.Kit) -> tuple[layout.Stack, layout.LayerMap]:
    return layout.read_stack(kit.path("tech_lef")), layout.read_layer_map(kit.path("layer_map"))


def run_draw(cases_file: Path, out: Path) -> int:
    kit = kitmod.load_kit()
    stack, layer_map = _wire_kit(kit)
    cases = layout.load_cases(cases_file)
    drawn = [(case, layout.draw(case, stack, layer_map)) for case in cases]
    out.mkdir(parents=True, exist_ok=True)
    for case, drawing in drawn:
        layout.write_gds(drawing, out / f"{case.name}.gds")
    print(f"wrote {len(drawn)} cases into {out} from {cases_file}, on the layers of "
          f"{layer_map.source} and the vias of {stack.source}")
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


VALUES_REPORT = kitmod.ROOT / "doc" / "results" / "wire_values.rst"


def run_values(write: Path | None) -> int:
    kit = kitmod.load_kit()
    stack = layout.read_stack(kit.path("tech_lef"))
    found = value_sets.table(kit, stack)
    _print_values(found, list(stack.routing), list(stack.cuts))
    if write is not None:
        value_sets.write_report(found, write, "tresk values --write")
        print(f"wrote {write}")
    return 0


def _wire_nets(results) -> list[spef.Net]:
    nets = []
    for case, tree in results:
        driver = spef.Pin(f"{case.name}_drv", "Y", WIRE_CELL)
        sinks = {label: spef.Pin(f"{case.name}_{label}", "A", WIRE_CELL) for label in tree.sinks}
        nets.append(spef.Net(case.name, tree, driver, sinks))
    return nets


def _print_extraction(cases, results, stack: layout.Stack, values: kitmod.ValueSet,
                      described: str, verilog: Path) -> None:
    closed = {row[0]: row for row in extract.closed_form_errors(results, stack, values)}
    print(f"extraction with the {values.name} values, {described}")
    print(f"{'case':<28} {'nodes':>5} {'C fF':>10} {'C scale':>8} {'R to each sink, ohm':<28} "
          f"{'R closed %':>10} {'C closed %':>10}")
    for case, tree in results:
        resistances = "/".join(f"{tree.path_resistance(node):.5g}" for node in tree.sinks.values())
        row = closed.get(case.name)
        errors = f"{row[3]:>10.2e} {row[4]:>10.2e}" if row else f"{'':>10} {'':>10}"
        scale = min(tree.scale.values())
        print(f"{case.name:<28} {tree.size:>5} {tree.total_cap:>10.5g} {scale:>8.4f} "
              f"{resistances:<28} {errors}")
    print(f"wrote {verilog} and the {', '.join(spef.VARIANTS)} SPEF beside it")
    print()
    for column, quantity, figure in ((3, "R", "closed_r_error_pct"),
                                     (4, "C", "closed_c_error_pct")):
        name, error = worst({name: row[column] for name, row in closed.items()})
        print(f"worst {quantity} against the closed form: {name}")
        print(f"{figure} = {error:.6g}")


def run_wires(cases_file: Path, gds: Path, out: Path, value_name: str | None,
              sections: int | None, read_back: bool, record: Path = ladder.RECORD) -> int:
    kit = kitmod.load_kit()
    stack, layer_map = _wire_kit(kit)
    cases = layout.load_cases(cases_file)
    chosen = kitmod.wire_values(kit, value_name)
    found = value_sets.table(kit, stack)
    if sections is None:
        counts = ladder.read_record(record, [case.name for case in cases])
        described = f"the section counts of {record}"
    else:
        counts = sections
        described = f"{sections} sections a segment"
    results = extract.extract_cases(cases, gds, stack, layer_map, chosen, counts)
    nets = _wire_nets(results)
    texts = {f"{WIRE_DESIGN}.v": sta.wire_netlist(WIRE_DESIGN, nets)}
    texts.update({f"{WIRE_DESIGN}_{variant}.spef": spef.write(WIRE_DESIGN, nets, variant)
                  for variant in spef.VARIANTS})
    out.mkdir(parents=True, exist_ok=True)
    verilog = out / f"{WIRE_DESIGN}.v"

    layers = sorted({layer for case in cases for layer in case.layers}, key=stack.routing.index)
    cuts = sorted({tree.layer[node] for _, tree in results for node in range(tree.size)
                   if tree.kind[node] == "via"}, key=list(stack.cuts).index)
    if not read_back:
        for name, text in texts.items():
            (out / name).write_text(text)
        _print_values(found, layers, cuts)
        _print_extraction(cases, results, stack, chosen, described, verilog)
        return 0

    # The files wait in a scratch folder until OpenSTA has read every one, so
    # that a failed read leaves no SPEF in out, not even one of an earlier run
    scratch = Path(tempfile.mkdtemp(prefix=f".{WIRE_DESIGN}_", dir=out))
    try:
        for name, text in texts.items():
            (scratch / name).write_text(text)
        _print_values(found, layers, cuts)
        _print_extraction(cases, results, stack, chosen, described, verilog)
        print()
        status = _check_spef(kit, scratch, nets, scratch / verilog.name)
        for name in texts:
            (scratch / name).replace(out / name)
    except BaseException:
        for name in texts:
            (out / name).unlink(missing_ok=True)
        raise
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return status


def _check_spef(kit: kitmod.Kit, out: Path, nets: list[spef.Net], verilog: Path) -> int:
    """Read every SPEF into OpenSTA with each shipped Liberty of the corner table
    and each committed Tresk Liberty, and compare its wire C with the extraction."""
    extracted = {net.name: net.tree.total_cap for net in nets}
    shipped = {kitmod.shipped_liberty(kit, corner)
               for corner in kitmod.corners(kit_name=kit.name).values()}
    own = sorted((kitmod.ROOT / "lib").glob("*.lib"))
    if not own:
        raise kitmod.KitError(f"{kitmod.ROOT / 'lib'}: no Tresk Liberty to read the SPEF with")
    libraries = [("kit", path) for path in sorted(shipped)] + [("tresk", path) for path in own]

    found_errors, messages = {}, []
    for variant in spef.VARIANTS:
        for label, library in libraries:
            caps, found = sta.report_wires([library], verilog, WIRE_DESIGN,
                                           out / f"{WIRE_DESIGN}_{variant}.spef",
                                           list(extracted))
            messages += [f"{variant} {library.name}: {line}" for line in found]
            errors = {name: max(100 * abs(read / extracted[name] - 1) for read in caps[name])
                      for name in extracted}
            name, error = worst(errors)
            low, high = caps[name]
            print(f"OpenSTA {variant:<7} {library.name:<36} worst {error:.3g}% on "
                  f"{name} ({low:.6g} to {high:.6g} fF read, {extracted[name]:.6g} extracted)")
            found_errors[f"{variant} SPEF with {library.name}, {name}"] = error
    for line in messages:
        print(line)
    where, error = worst(found_errors)
    print(f"worst SPEF capacitance error: {where}")
    print(f"spef_c_error_pct = {error:.6g}")
    print(f"spef_messages = {len(messages)}")
    return 0


# ------------------------------------------------------------------------------
# Ladders
# ------------------------------------------------------------------------------

def _case_trees(cases_file: Path, gds: Path, value_name: str | None = None):
    """Reader of each case's geometry, extracted at any section count."""
    kit = kitmod.load_kit()
    stack, layer_map = _wire_kit(kit)
    values = kitmod.wire_values(kit, value_name)
    cases = layout.load_cases(cases_file)
    geometries = {case.name: layout.read(gds / f"{case.name}.gds", stack, layer_map)
                  for case in cases}

    def tree(name: str, sections: int) -> extract.Tree:
        return extract.extract(geometries[name], stack, values, sections)
    return kit, cases, values, tree


def _source(source: ladder.RuleSource) -> str:
    return f"{source.resistance:g} ohm {source.slew * 1e12:g} ps"


def run_sections(cases_file: Path, gds: Path, settings: Path, record: Path, out: Path,
                 write: bool, workers: int | None, value_name: str | None = None) -> int:
    began = time.monotonic()
    kit, cases, values, tree = _case_trees(cases_file, gds, value_name)
    names = [case.name for case in cases]
    rule = ladder.load_rule(settings)
    corner = kitmod.corner(SAMPLE_CORNER)
    thresholds = kitmod.thresholds(kit, corner)
    choice = ladder.choose(kit, names, tree, rule, corner.vdd, thresholds, out / "sections",
                           workers)

    print(f"segment-count rule: doubling from {rule.start} sections, at most "
          f"{rule.doublings} times, until the 50% delay of the near end and of every sink "
          f"changes by under the larger of {rule.change_pct:g}% and {rule.change_ps:g} ps under "
          f"{' and '.join(_source(source) for source in rule.sources)}; {values.name} values, "
          f"thresholds of {Path(thresholds.source).name}")
    print(f"{'case':<28} {'N':>4} {'runs':>4}  {'greatest change on doubling N':<30} "
          f"{'delay ps':>11} {'change ps':>10} {'change %':>9} {'ratio':>6}  "
          f"ratio at each doubling")
    for found in choice.found:
        change = found.doublings[-1].worst
        print(f"{found.case:<28} {found.chosen:>4} {found.runs:>4}  "
              f"{change.node + ' ' + _source(change.source):<30} {change.before * 1e12:>11.6f} "
              f"{abs(change.after - change.before) * 1e12:>10.6f} {change.pct:>9.4f} "
              f"{change.ratio:>6.3f}  "
              + " ".join(f"{step.worst.ratio:.3g}" for step in found.doublings))
    for name, message in choice.failed:
        print(f"{name:<28} fails: {message}")
    print()

    counts = {found.case: found.chosen for found in choice.found}
    spread = sorted(set(counts.values()))
    if spread:
        print("counts: " + ", ".join(f"{count} on {list(counts.values()).count(count)} cases"
                                     for count in spread))
        worst_found = ladder.least_settled(choice.found)
        print(f"greatest change at the chosen counts: {worst_found.case}, from "
              f"{worst_found.chosen} sections {worst_found.doublings[-1].worst.describe()}")
        print(f"sections_max = {max(spread)}")
        print(f"sections_above_start = {sum(count > rule.start for count in counts.values())}")
        print(f"sections_change_ratio = {worst_found.doublings[-1].worst.ratio:.6g}")
    print(f"{choice.runs} ngspice runs in {time.monotonic() - began:.1f} s on "
          f"{jobs.workers(workers)} workers")
    if choice.failed:
        print(f"the rule does not settle on {len(choice.failed)} cases: "
              f"{', '.join(name for name, _ in choice.failed)}; no record is written")
        return 1

    text = ladder.record_text(rule, choice.found)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sections.toml").write_text(text)
    if write:
        record.write_text(text)
        print(f"wrote {record}")
        return 0
    committed = ladder.read_record(record, names, exact=True)
    if ladder.read_record_rule(record) != rule:
        print(f"{record} was written under another rule than {settings}")
        return 1
    differ = [name for name in names if committed[name] != counts[name]]
    if differ:
        print(f"{record} differs from this run on {len(differ)} cases, first {differ[0]} "
              f"({committed[differ[0]]} recorded, {counts[differ[0]]} now)")
        return 1
    print(f"{record} holds the same count for every case")
    return 0


def _ps(value: float) -> str:
    return f"{value * 1e12:>9.3f}"


def _pct(model: float, reference: float) -> str:
    return f"{100 * (model / reference - 1):>+8.2f}"


def run_stage(cases_file: Path, gds: Path, settings: Path, record: Path, out: Path,
              only: list[str] | None, workers: int | None,
              value_name: str | None = None) -> int:
    began = time.monotonic()
    kit, cases, values, tree = _case_trees(cases_file, gds, value_name)
    names = [case.name for case in cases]
    if only:
        unknown = [name for name in only if name not in names]
        if unknown:
            raise ladder.LadderError(f"no cases {unknown} in {cases_file}")
        cases = [case for case in cases if case.name in only]
    counts = ladder.read_record(record, names)
    sources = ladder.load_sources(settings)
    corner = kitmod.corner(SAMPLE_CORNER)
    thresholds = kitmod.thresholds(kit, corner)
    trees = {case.name: tree(case.name, counts[case.name]) for case in cases}

    points = [(case, resistance, slew) for case in cases for resistance in sources.resistances
              for slew in sources.slews]

    def task(case, resistance, slew):
        folder = out / case.name / f"r{resistance:g}_s{slew * 1e3:g}ps"
        return stage.run_point(kit, trees[case.name], resistance, slew * 1e-9, corner.vdd,
                               thresholds, folder)

    results = jobs.run_all([lambda point=point: task(*point) for point in points], workers)
    failed = [(point, result) for point, result in zip(points, results)
              if isinstance(result, Exception)]
    for (case, resistance, slew), error in failed:
        print(f"{case.name} {resistance:g} ohm {slew:g} ns: did not run, {error}")
    if failed:
        print(f"stage bench failed: {len(failed)} of {len(points)} runs did not run")
        return 1
    sinks = [row for found, _ in results for row in found]
    nears = [near for _, near in results]

    print(f"stage model against the ladder: ideal rising ramp through a resistance, "
          f"{values.name} values, thresholds of {Path(thresholds.source).name}, "
          f"{corner.vdd:g} V")
    print(f"bound {stage.BOUND_PCT:g}% or {stage.BOUND_PS:g} ps, whichever is larger; "
          f"wire delay is near end to sink in the ladder")
    print(f"{'case':<28} {'ohm':>5} {'slew':>5} {'sink':<5} {'delay ps':>9} {'model':>9} "
          f"{'err %':>8} {'slew ps':>9} {'model':>9} {'err %':>8} {'wire ps':>9} "
          f"{'Elmore':>8} {'D2M':>8}")
    for row in sinks:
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
    for near in nears:
        print(f"{near.case:<28} {near.source:>5g} {near.slew * 1e12:>5g} "
              f"{_ps(near.ladder.delay)} {_ps(near.pi.delay)} "
              f"{_pct(near.pi.delay, near.ladder.delay)} {_ps(near.ladder.transition)} "
              f"{_ps(near.pi.transition)} {_pct(near.pi.transition, near.ladder.transition)} "
              f"{abs(near.model.delay - near.pi.delay) * 1e12:>11.4f}")
    print()

    lengths = {case.name: case.length for case in cases}
    families = sorted({(case.family, case.layers[0]) for case in cases
                       if case.family == "straight"}, key=lambda item: item[1])
    if families:
        print("shortest straight length (um) at which each wire-alone metric leaves the bound")
        print(f"{'layer':<10} {'ohm':>5} {'slew':>5} {'Elmore':>8} {'D2M':>8}")
        for family, layer in families:
            members = {case.name for case in cases
                       if case.family == family and case.layers[0] == layer}
            for resistance in sources.resistances:
                for slew in sources.slews:
                    rows = [row for row in sinks if row.case in members
                            and row.source == resistance and row.slew == slew * 1e-9]
                    found = [stage.break_length([(lengths[row.case], getattr(row, key))
                                                 for row in rows])
                             for key in ("elmore_ratio", "two_moment_ratio")]
                    print(f"{layer:<10} {resistance:>5g} {slew * 1e3:>5g} "
                          + " ".join(f"{'none' if value is None else f'{value:g}':>8}"
                                     for value in found))
        print()

    with open(out / "stage.csv", "w") as handle:
        handle.write("case,source_ohm,slew_ps,sink,ladder_delay_ps,model_delay_ps,"
                     "ladder_slew_ps,model_slew_ps,wire_delay_ps,elmore_ps,d2m_ps\n")
        for row in sinks:
            handle.write(",".join([row.case, f"{row.source:g}", f"{row.slew * 1e12:g}", row.sink]
                                  + [f"{value * 1e12:.6g}" for value in
                                     (row.ladder.delay, row.model.delay, row.ladder.transition,
                                      row.model.transition, row.wire, row.elmore,
                                      row.two_moment)]) + "\n")

    row, value = stage.worst(sinks, lambda row: row.stage_ratio)
    print(f"worst stage-model point: {row.case} {row.sink}, {row.source:g} ohm, "
          f"{row.slew * 1e12:g} ps (delay {100 * (row.model.delay / row.ladder.delay - 1):+.2f}%, "
          f"slew {100 * (row.model.transition / row.ladder.transition - 1):+.2f}%)")
    near, near_value = stage.worst(nears, lambda near: near.pi_ratio)
    check, check_value = stage.worst(nears, lambda near: abs(near.model.delay - near.pi.delay))
    print(f"worst pi near end: {near.case}, {near.source:g} ohm, {near.slew * 1e12:g} ps")
    print(f"stage_ratio = {value:.6g}")
    print(f"stage_delay_error_pct = "
          f"{max(100 * abs(row.model.delay / row.ladder.delay - 1) for row in sinks):.6g}")
    print(f"stage_slew_error_pct = "
          f"{max(100 * abs(row.model.transition / row.ladder.transition - 1) for row in sinks):.6g}")
    print(f"pi_near_ratio = {near_value:.6g}")
    print(f"stage_against_pi_ps = {check_value * 1e12:.6g}")
    print(f"wrote {out / 'stage.csv'}")
    print(f"{len(points)} ngspice runs in {time.monotonic() - began:.1f} s on "
          f"{jobs.workers(workers)} workers")
    missed = [row for row in sinks if row.stage_ratio > 1]
    if missed:
        print(f"stage model misses the bound on {len(missed)} of {len(sinks)} sink points: "
              + ", ".join(f"{row.case} {row.sink} {row.source:g} ohm {row.slew * 1e12:g} ps"
                          for row in missed))
        return 1
    print(f"stage model within the bound on all {len(sinks)} sink points")
    return 0


# ------------------------------------------------------------------------------
# Peer extractors
# ------------------------------------------------------------------------------

def _plain(text: str) -> str:
    # signoff reads every "name = number" line as a figure, so a peer's own text
    # is printed without that pattern.
    return text.replace(" = ", "=")


def _figure(value: float | None, form: str) -> str:
    return "did not run" if value is None else format(value, form)


PEERS_REPORT = kitmod.ROOT / "doc" / "results" / "peers.rst"


def run_peers(cases_file: Path, gds: Path, out: Path, workers: int | None,
              only: list[str] | None, kpex: Path | None, write: Path | None = None,
              value_name: str = "magic") -> int:
    began = time.monotonic()
    kit = kitmod.load_kit()
    stack, layer_map = _wire_kit(kit)
    cases = layout.load_cases(cases_file)
    if only:
        unknown = [name for name in only if name not in {case.name for case in cases}]
        if unknown:
            raise peers.PeerError(f"no cases {', '.join(unknown)} in {cases_file}")
        cases = [case for case in cases if case.name in only]
    values = kitmod.wire_values(kit, value_name)
    results = extract.extract_cases(cases, gds, stack, layer_map, values)
    magic, found = peers.run_peers(kit, [(case.name, list(tree.sinks)) for case, tree in results],
                                   gds, out, workers, kpex)
    rows = [peers.compare(tree, peer, other)
            for (_, tree), peer, other in zip(results, magic, found or [None] * len(magic))]

    # Header
    print(f"Magic style {peers.magic_style(kit)} with {kit.path('magic_rc')}, runs in {out}")
    print(f"values {values.name}: {values.source}")
    if kpex is not None:
        tech = peers.kpex_tech_file(kpex)
        differences = peers.value_differences(peers.kpex_values(tech), values)
        print(f"klayout-pex {peers.kpex_version(kpex)}, 2.5D engine in RC mode, values of {tech}, "
              + ("equal to the Magic nominal set" if not differences else
                 f"unlike the Magic nominal set in {'; '.join(differences)}"))
        print(f"R in ohm from drv to the sink of the largest klayout-pex R error, C in fF, "
              f"% columns are errors against the peer, bounds {peers.R_BOUND_PCT:g}% on R "
              f"and {peers.C_BOUND_PCT:g}% on C")
    print()

    # Table
    head = (f"{'case':<28} {'sink':<5} {'R ours':>9} {'C ours':>9} {'C magic':>11} "
            f"{'C magic %':>11} {'R magic %':>11}")
    if kpex is not None:
        head += f" {'R kpex':>9} {'R kpex %':>9} {'C kpex':>9} {'C kpex %':>9}"
    print(head)
    for row in rows:
        sink = row.kpex_r_sink or next(iter(row.our_resistance))
        line = (f"{row.name:<28} {sink:<5} {row.our_resistance[sink]:>9.5g} "
                f"{row.our_cap:>9.5g} {_figure(row.magic_cap, '.5g'):>11} "
                f"{'' if row.cap_error is None else format(row.cap_error, '.2e'):>11} "
                f"{_figure(row.r_error, '.2e'):>11}")
        if kpex is not None and row.kpex_failure is not None:
            line += f"  did not run: {_plain(str(row.kpex_failure))}"
        elif kpex is not None:
            line += (f" {row.kpex_resistance[sink]:>9.5g} {row.kpex_r_error:>9.2e} "
                     f"{row.kpex_cap:>9.5g} {row.kpex_cap_error:>9.2e}")
        print(line)
    print()

    # Runs that failed
    cap_failed = [row for row in rows if row.cap_failure is not None]
    for row in cap_failed:
        print(f"{row.name}: capacitance did not run, {_plain(str(row.cap_failure))}")
    reasons: dict[str, list[str]] = {}
    for row in rows:
        if row.r_failure is not None:
            reasons.setdefault(row.r_failure.reason, []).append(row.r_failure.where)
    for reason, logs in reasons.items():
        print(f"resistance did not run on {len(logs)} of {len(rows)} cases: {_plain(reason)} "
              f"(first log {logs[0]})")
    kpex_failed = [row for row in rows if row.kpex_failure is not None]
    if kpex_failed:
        print(f"klayout-pex did not run on {len(kpex_failed)} of {len(rows)} cases")

    # Figures
    if cap_failed:
        print(f"no C figure, because Magic's capacitance run failed on {len(cap_failed)} "
              f"of {len(rows)} cases")
    else:
        value, name = peers.worst(rows, "cap")
        print(f"worst Magic C error {value:.3g}% on {name}")
        print(f"c_error_pct = {value:.6g}")
    if reasons:
        print(f"no R figure, because Magic's resistance run did not run on "
              f"{sum(len(logs) for logs in reasons.values())} of {len(rows)} cases")
    else:
        value, name = peers.worst(rows, "r")
        print(f"worst Magic R error {value:.3g}% on {name}")
        print(f"r_error_pct = {value:.6g}")
    if kpex is not None and kpex_failed:
        print("no klayout-pex figure, because klayout-pex did not run on every case")
    elif kpex is not None:
        for label, quantity, figure in (("R", "kpex_r", "kpex_r_error_pct"),
                                        ("C", "kpex_cap", "kpex_c_error_pct")):
            value, name = peers.worst(rows, quantity)
            print(f"worst klayout-pex {label} error {value:.3g}% on {name}")
            print(f"{figure} = {value:.6g}")
    print(f"{len(rows)} cases in {time.monotonic() - began:.1f} s wall time on "
          f"{jobs.workers(workers)} workers")

    if write is not None:
        described = [f"Extraction with the {values.name} values; Magic style "
                     f"{peers.magic_style(kit)}; klayout-pex {peers.kpex_version(kpex)}, "
                     f"2.5D engine in RC mode.", "Magic's resistance did not run (segmentation "
                     "fault), so only its C is listed."] if kpex is not None else []
        write.parent.mkdir(parents=True, exist_ok=True)
        write.write_text(peers.report(rows, "tresk peers --write", described))
        print(f"wrote {write}")
    missed = peers.misses(rows, kpex is not None)
    for reason in missed:
        print(f"fails: {_plain(reason)}")
    return 1 if missed else 0


# ------------------------------------------------------------------------------
# Driver models
# ------------------------------------------------------------------------------

def print_arcs(arcs: list[drivers.ArcResult]) -> None:
    print(f"{'cell':<16} {'arc':<11} {'edge':<4} {'in':>3} {'out':>3} {'ratio':>6} "
          f"{'play d%':>8} {'play s%':>8} {'model d%':>8} {'model s%':>8} {'between':>7}  "
          f"worst at")
    for a in arcs:
        print(f"{a.cell:<16} {a.arc:<11} {a.edge:<4} {a.inside:>3} {a.outside:>3} "
              f"{a.ratio:>6.3f} {a.playback[0]:>+8.2f} {a.playback[1]:>+8.2f} "
              f"{a.model[0]:>+8.2f} {a.model[1]:>+8.2f} {a.between:>7.3f}  "
              f"{a.case} {a.slew:g} ns")


def run_drivers(corner_name: str, cells: list[str], out: Path, write: bool,
                workers: int | None, points: Path, level: float) -> int:
    kit = kitmod.load_kit()
    names = characterise.corner_names(corner_name, kit)
    began = time.monotonic()
    missed, cpu = [], 0.0
    for name in names:
        command = f"tresk drivers --corner {name}" + (" --write" if write else "")
        job = drivers.corner_job(kit, name, cells, out, write, workers, command, points, level)
        bench = job.bench
        cpu += bench.cpu
        print(f"corner {name}: {bench.fit_runs} fit runs, {bench.play_runs} playback runs, "
              f"{bench.cpu:.0f} s child CPU, {bench.wall:.0f} s wall")
        print_arcs(job.arcs)
        for miss in job.misses:
            print(f"left out: {name} {miss}")
        print(f"wrote {job.tables if job.tables.exists() else 'no tables'} and {job.results}")
        missed += job.misses
    if len(names) > 1:
        print(f"all corners: {cpu:.0f} s child CPU, {time.monotonic() - began:.0f} s wall")
    if missed:
        print(f"{drivers.MISSES}: {len(missed)} arcs and edges left out")
        return 1
    return 0


def run_driver_sample(out: Path, workers: int | None) -> int:
    kit = kitmod.load_kit()
    bench, tables, figures = drivers.sample_job(kit, out, workers, "tresk drivers --sample")
    print(f"sample: {drivers.SAMPLE_CELL} at {drivers.SAMPLE_CORNER}, {bench.fit_runs} fit runs, "
          f"{bench.play_runs} playback runs, {bench.cpu:.0f} s child CPU, "
          f"{bench.wall:.0f} s wall")
    print(f"{'edge':<4} {'slew':>6} {'case':<28} {'sink':<5} {'in':<3} {'delay ps':>9} "
          f"{'play':>9} {'model':>9} {'slew ps':>9} {'play':>9} {'model':>9} {'ratio':>6}")
    worst = 0.0
    for point in bench.played:
        for row in point.sinks():
            ratio = max(row.playback_ratio, row.model_ratio)
            if row.in_range:
                worst = max(worst, ratio)
            print(f"{point.out_edge:<4} {point.slew:>6g} {point.case:<28} {row.node:<5} "
                  f"{'yes' if row.in_range else 'no':<3} {row.transistor.delay * 1e12:>9.2f} "
                  f"{row.playback.delay * 1e12:>9.2f} {row.model.delay * 1e12:>9.2f} "
                  f"{row.transistor.transition * 1e12:>9.2f} "
                  f"{row.playback.transition * 1e12:>9.2f} {row.model.transition * 1e12:>9.2f} "
                  f"{ratio:>6.3f}")
    for fit in bench.fits:
        print(f"{fit.cell} {fit.arc.label} {fit.out_edge}: between-grid ratio "
              f"{fit.between.ratio:.3f} ({fit.between.figure} at {fit.between.slew:.4g} ns, "
              f"{fit.between.load * 1e3:.4g} fF)")
    print(f"worst ratio in range {worst:.3f}; wrote {tables} and {figures}")
    between = max(fit.between.ratio for fit in bench.fits)
    if worst > 1 or between > 1:
        print(drivers.MISSES)
        return 1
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
    fits.add_argument("--sample", action="store_true",
                      help=f"the CI sample: {drivers.SAMPLE_CELL} at {drivers.SAMPLE_CORNER}")
    args = parser.parse_args(argv)

    failures = (kitmod.KitError, liberty.LibertyError, layout.LayoutError,
                extract.ExtractionError, spef.SpefError, sta.ToolError, peers.PeerError,
                ladder.LadderError, reduce.ReductionError, stage.StageError,
                characterise.CharacterisationError, driver.DriverError, drivers.BenchError,
                playback.PlaybackError, jobs.JobError)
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
        "spread": lambda: run_spread(args.libraries, args.cell, args.pin, args.slew, args.load),
        "drivers": lambda: (run_driver_sample(args.out, args.jobs) if args.sample else
                            run_drivers(args.corner, args.cells, args.out, args.write, args.jobs,
                                        args.points, args.level)),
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
                characterise.CharacterisationError) as error:
            print(f"tresk: {error}", file=sys.stderr)
            return 2
    parser.error(f"unknown command {args.command}")
    return 2


if __name__ == "__main__":
    sys.exit(main())
