# ==============================================================================
# cli.py  The tresk command
# ==============================================================================

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import characterise, kit as kitmod, liberty

SAMPLE_CELLS = ["sg13g2_inv_4", "sg13g2_nand3_1"]
SAMPLE_CORNER = "tt_25C_1p20V"


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def library_name(corner: str) -> str:
    return f"tresk_sg13g2_{corner}"


def run_characterise(corner_name: str, cells: list[str], out: Path, runs: Path,
                     workers: int | None) -> int:
    kit = kitmod.load_kit()
    table = kitmod.corners(kit_name=kit.name)
    if corner_name not in table:
        raise kitmod.KitError(f"no corner {corner_name!r}; the corners are {', '.join(table)}")
    corner = table[corner_name]
    thresholds = kitmod.thresholds(kit, corner)
    settings = characterise.load_settings()
    specs = characterise.load_cells(kit, cells)
    setting = characterise.Setting(kit, corner, thresholds, runs / corner.name, workers)

    built, failed, rows = [], [], []
    for name, spec in specs.items():
        began = time.monotonic()
        try:
            result = characterise.characterise_cell(setting, spec, settings["grid"])
        except (characterise.CharacterisationError, kitmod.KitError,
                RuntimeError, ValueError) as error:
            failed.append((name, str(error)))
            continue
        area = kitmod.cell_area(kit.path("cell_lef"), name)
        built.append(characterise.library_cell(result, area))
        rows.append((name, len(result.arcs), f"{len(result.slews)}x{len(result.loads)}",
                     result.max_capacitance * 1e3, result.worst_between, result.runs,
                     time.monotonic() - began))

    name = library_name(corner.name)
    library = liberty.Library(
        name=name, voltage=corner.vdd, temperature=corner.temp, process=1.0,
        header=thresholds.header(), cells=built,
        comment=f"tresk characterisation at {corner.name} from ngspice runs; "
                f"thresholds of {Path(thresholds.source).name}")
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{name}.lib"
    if built:
        target.write_text(liberty.write(library))

    print(f"corner {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C; "
          f"thresholds from {thresholds.source}")
    print(f"{'cell':<18} {'arcs':>4} {'grid':>6} {'max_cap fF':>10} {'between':>8} "
          f"{'runs':>5} {'time s':>7}")
    for cell, arcs, grid, cap, between, count, seconds in rows:
        print(f"{cell:<18} {arcs:>4} {grid:>6} {cap:>10.4g} {between:>8.2f} "
              f"{count:>5} {seconds:>7.1f}")
    for cell, reason in failed:
        print(f"{cell:<18} left out: {reason}")
    print(f"wrote {target}" if built else "wrote nothing: every cell failed")
    return 1 if failed else 0


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tresk", description=__doc__)
    commands = parser.add_subparsers(dest="command")
    run = commands.add_parser("characterise", help="characterise cells into Liberty")
    run.add_argument("--corner", default=SAMPLE_CORNER)
    run.add_argument("--cells", nargs="+", default=SAMPLE_CELLS)
    run.add_argument("--out", type=Path, default=Path("build/lib"))
    run.add_argument("--runs", type=Path, default=Path("build/runs"))
    run.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    if args.command in (None, "characterise"):
        if args.command is None:
            args = run.parse_args([])
        try:
            return run_characterise(args.corner, args.cells, args.out, args.runs, args.jobs)
        except (kitmod.KitError, liberty.LibertyError) as error:
            print(f"tresk: {error}", file=sys.stderr)
            return 2
    parser.error(f"unknown command {args.command}")
    return 2


if __name__ == "__main__":
    sys.exit(main())
