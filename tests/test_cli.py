# ==============================================================================
# test_cli.py  The command maps names to the steps' own entries
# ==============================================================================

from pathlib import Path

import pytest

from tresk import cli, drivers, jobs, kit as kitmod, library, paths, ring

CLI = Path(cli.__file__)


# ------------------------------------------------------------------------------
# Command module
# ------------------------------------------------------------------------------

def test_command_module_stays_under_150_lines():
    assert len(CLI.read_text().splitlines()) < 150


def test_every_command_is_a_step_modules_own():
    for name, command in cli.COMMANDS.items():
        assert isinstance(command, jobs.Command), name
        assert command.run.__module__ != cli.__name__, name
        assert command.run.__module__.startswith("tresk."), name


def test_no_command_runs_the_characterisation(monkeypatch):
    called = []
    monkeypatch.setitem(cli.COMMANDS, "characterise", jobs.Command(
        "characterise", library.CHARACTERISE.arguments,
        lambda args: called.append((args.corner, args.cells)) or 0))
    assert cli.main([]) == 0
    assert called == [(library.SAMPLE_CORNER, library.LIBRARY_CELLS)]


def test_a_steps_error_ends_in_one_line_and_any_other_propagates(monkeypatch, capsys):
    def failing(args):
        raise kitmod.KitError("no corner nokit")

    monkeypatch.setitem(cli.COMMANDS, "rings", jobs.Command("", ring.RINGS.arguments, failing))
    assert cli.main(["rings"]) == 2
    assert capsys.readouterr().err == "tresk: no corner nokit\n"

    def broken(args):
        raise KeyError("x")

    monkeypatch.setitem(cli.COMMANDS, "rings", jobs.Command("", ring.RINGS.arguments, broken))
    with pytest.raises(KeyError):
        cli.main(["rings"])


# ------------------------------------------------------------------------------
# Progress of the long benches
# ------------------------------------------------------------------------------

class Found:
    """A bench result with nothing in it, for the print code."""
    jobs, results, misses, passed = [], [], [], True


@pytest.mark.parametrize("argv, module, function, label", [
    (["characterise", "--corner", "tt_25C_1p20V"], library, "characterise_corners",
     "characterise"),
    (["receivers"], library, "run_corners", "receivers"),
    (["drivers"], drivers, "run_corners", "drivers"),
    (["paths"], paths, "run_corners", "paths"),
    (["rings"], ring, "run_corners", "rings"),
])
def test_each_long_bench_runs_inside_a_progress(monkeypatch, argv, module, function, label):
    shown = []

    def bench(*args, **options):
        shown.extend(entry.label for entry in jobs._progress)
        return [] if module is library and function == "run_corners" else Found()

    monkeypatch.setattr(kitmod, "load_kit", lambda: None)
    monkeypatch.setattr(module, function, bench)
    cli.main(argv)
    assert shown == [label]
    assert jobs._progress == []
