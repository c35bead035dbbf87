# ==============================================================================
# cli.py  The tresk command
# ==============================================================================

"""Wire, driver and cell models for IHP SG13G2, proved against ngspice."""

from __future__ import annotations

import argparse
import sys

from . import (characterise, drivers, ladder, layout, library, paths, peers, receiver, ring,
               stage, values)

# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

COMMANDS = {
    "characterise": library.CHARACTERISE,
    "receivers":    library.RECEIVERS,
    "shape":        receiver.SHAPE,
    "spread":       characterise.SPREAD,
    "values":       values.VALUES,
    "draw":         layout.DRAW,
    "wires":        ladder.WIRES,
    "sections":     ladder.SECTIONS,
    "stage":        stage.STAGE,
    "magic":        peers.MAGIC,
    "peers":        peers.PEERS,
    "drivers":      drivers.DRIVERS,
    "paths":        paths.PATHS,
    "rings":        ring.RINGS,
}

# with no command, tresk characterises the sample corner
DEFAULT = "characterise"


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    found = argparse.ArgumentParser(prog="tresk", description=__doc__)
    commands = found.add_subparsers(dest="command")
    for name, command in COMMANDS.items():
        command.arguments(commands.add_parser(name, help=command.help))
    return found


def main(argv: list[str] | None = None) -> int:
    found = parser()
    args = found.parse_args(argv)
    if args.command is None:
        args = found.parse_args([DEFAULT])
    try:
        return COMMANDS[args.command].run(args)
    except Exception as error:
        # the steps' own errors end the command with a line; any other is a fault
        if not type(error).__module__.startswith(f"{__package__}."):
            raise
        print(f"tresk: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
