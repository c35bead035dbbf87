# ==============================================================================
# test_cli.py  The command maps names to the steps' own entries
# ==============================================================================

from pathlib import Path

import pytest

from tresk import cli, drivers, jobs, kit as kitmod, library, paths, ring

CLI = Path(cli.__file__)


def tresk(*arguments):
    return cli.main([str(argument) for argument in arguments])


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


def test_no_command_is_the_characterisation():
    assert cli.parser().parse_args([]).command is None
    assert cli.COMMANDS[cli.DEFAULT] is library.CHARACTERISE


def test_a_steps_error_ends_in_one_line_and_any_other_propagates(monkeypatch, capsys, tmp_path):
    def failing(args):
        raise kitmod.KitError("no corner nokit")

    monkeypatch.setitem(cli.COMMANDS, "rings", jobs.Command("", ring.RINGS.arguments, failing))
    assert tresk("rings", "--out", tmp_path, "--runs", tmp_path) == 2
    assert capsys.readouterr().err == "tresk: no corner nokit\n"

    def broken(args):
        raise KeyError("x")

    monkeypatch.setitem(cli.COMMANDS, "rings", jobs.Command("", ring.RINGS.arguments, broken))
    with pytest.raises(KeyError):
        tresk("rings", "--out", tmp_path, "--runs", tmp_path)


# ------------------------------------------------------------------------------
# Progress of the long benches
# ------------------------------------------------------------------------------

class Found:
    """A bench result with nothing in it, for the print code."""
    jobs, results, misses, passed = [], [], [], True


@pytest.mark.parametrize("command, module, function, run", [
    ("characterise", library, "characterise_corners",
     lambda out: tresk("characterise", "--out", out, "--runs", out)),
    ("receivers", library, "run_corners",
     lambda out: tresk("receivers", "--out", out, "--runs", out)),
    ("drivers", drivers, "run_corners", lambda out: tresk("drivers", "--out", out, "--runs", out)),
    ("paths", paths, "run_corners", lambda out: tresk("paths", "--out", out, "--runs", out)),
    ("rings", ring, "run_corners", lambda out: tresk("rings", "--out", out, "--runs", out)),
])
def test_each_long_bench_runs_inside_a_progress(monkeypatch, tmp_path, command, module,
                                                function, run):
    shown = []

    def bench(*args, **options):
        shown.extend(entry.label for entry in jobs._progress)
        return [] if module is library and function == "run_corners" else Found()

    monkeypatch.setattr(kitmod, "load_kit", lambda: None)
    monkeypatch.setattr(module, function, bench)
    run(tmp_path)
    assert shown == [command]
    assert jobs._progress == []
