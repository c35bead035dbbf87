# ==============================================================================
# test_folders.py  Unit tests write under their own temporary folders
# ==============================================================================

# The benches write under the project's build folder while unit tests may run
# beside them, so no unit test may name that folder or leave a command or a
# function at a default folder inside it. The flow tests under tests/flow read
# what the benches wrote there and are not unit tests.

import argparse
import ast
import importlib
import inspect
import pkgutil
from pathlib import Path

import pytest

import tresk
from tresk import cli

ROOT = Path(__file__).resolve().parents[1]
BUILD = (ROOT / "build").resolve()
MODULES = sorted(path for path in (ROOT / "tests").glob("test_*.py")
                 if path.name != Path(__file__).name)

# Helpers of the test modules that hand their arguments on to a tresk command
FORWARDERS = {"tresk", "python"}


def in_build(value) -> bool:
    """A path, relative ones taken from the project root, inside build."""
    if not isinstance(value, (str, Path)) or not str(value):
        return False
    path = Path(value)
    return (path if path.is_absolute() else ROOT / path).resolve().is_relative_to(BUILD)


# ------------------------------------------------------------------------------
# Defaults under build
# ------------------------------------------------------------------------------

class Parsed(Exception):
    pass


def command_defaults() -> dict[str, set[str]]:
    """Options of each tresk command whose default lies under build."""
    def capture(parser, *arguments, **options):
        raise Parsed(parser)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(argparse.ArgumentParser, "parse_args", capture)
        with pytest.raises(Parsed) as parsed:
            cli.main(["stage"])
    parser = parsed.value.args[0]
    commands = [action for action in parser._actions
                if isinstance(action, argparse._SubParsersAction)]
    assert len(commands) == 1, "the tresk parser holds no one set of commands"
    found = {}
    for name, command in commands[0].choices.items():
        options = {action.option_strings[-1] for action in command._actions
                   if action.option_strings and in_build(action.default)}
        if options:
            found[name] = options
    return found


def function_defaults() -> dict[tuple[str, str], dict[str, int]]:
    """Parameters of tresk functions whose default lies under build, with their
    positions, by module and function name."""
    found = {}
    for info in pkgutil.iter_modules(tresk.__path__):
        if info.name == "__main__":
            continue
        module = importlib.import_module(f"tresk.{info.name}")
        for name, item in vars(module).items():
            if not (inspect.isfunction(item) and item.__module__ == module.__name__):
                continue
            parameters = list(inspect.signature(item).parameters.values())
            chosen = {parameter.name: index for index, parameter in enumerate(parameters)
                      if in_build(parameter.default)}
            if chosen:
                found[module.__name__, name] = chosen
    return found


@pytest.fixture(scope="module")
def defaults():
    commands, functions = command_defaults(), function_defaults()
    assert {"--out"} <= commands.get("stage", set()), "stage --out is not under build"
    assert {"--runs"} <= commands.get("drivers", set()), "drivers --runs is not under build"
    assert ("tresk.drivers", "corner_job") in functions
    return commands, functions


# ------------------------------------------------------------------------------
# Calls in the test modules
# ------------------------------------------------------------------------------

def words(node: ast.AST) -> list:
    """Constant strings of an argument list, None for what cannot be read."""
    if isinstance(node, ast.Constant):
        return [node.value]
    if isinstance(node, (ast.List, ast.Tuple)):
        return [word for element in node.elts for word in words(element)]
    if isinstance(node, ast.Starred):
        return words(node.value)
    return [None]


class Scan(ast.NodeVisitor):
    def __init__(self, path: Path, commands: dict, functions: dict):
        self.path = path
        self.commands = commands
        self.functions = functions
        self.modules: dict[str, str] = {}               # alias: tresk module
        self.names: dict[str, tuple[str, str]] = {}     # alias: tresk module, function
        self.scopes: list[dict[str, ast.AST]] = [{}]
        self.helpers: list[str] = []
        self.problems: list[str] = []

    def where(self, node: ast.AST) -> str:
        return f"{self.path.relative_to(ROOT)}:{node.lineno}"

    def visit_Import(self, node):
        for alias in node.names:
            if alias.name.startswith("tresk.") and alias.asname:
                self.modules[alias.asname] = alias.name

    def visit_ImportFrom(self, node):
        for alias in node.names:
            if node.module == "tresk":
                self.modules[alias.asname or alias.name] = f"tresk.{alias.name}"
            elif node.module and node.module.startswith("tresk."):
                self.names[alias.asname or alias.name] = (node.module, alias.name)

    def visit_FunctionDef(self, node):
        assigned = {target.id: statement.value for statement in ast.walk(node)
                    if isinstance(statement, ast.Assign)
                    for target in statement.targets if isinstance(target, ast.Name)}
        self.scopes.append(assigned)
        self.helpers.append(node.name)
        self.generic_visit(node)
        self.helpers.pop()
        self.scopes.pop()

    def visit_Module(self, node):
        self.scopes[0] = {target.id: statement.value for statement in node.body
                          if isinstance(statement, ast.Assign)
                          for target in statement.targets if isinstance(target, ast.Name)}
        self.generic_visit(node)

    def visit_Constant(self, node):
        if isinstance(node.value, str) and (node.value == "build"
                                            or node.value.startswith("build/")):
            self.problems.append(f"{self.where(node)}: names the build folder")

    def resolved(self, node: ast.AST) -> list:
        """Words of an argument, a list named in the function or module included."""
        named = node.value if isinstance(node, ast.Starred) else node
        if isinstance(named, ast.Name):
            for scope in reversed(self.scopes):
                if named.id in scope:
                    return words(scope[named.id])
        return words(node)

    def command_words(self, node: ast.Call) -> list | None:
        """The words of a tresk command that the call runs, None for no command."""
        function = node.func
        if (isinstance(function, ast.Attribute) and function.attr == "main"
                and isinstance(function.value, ast.Name)
                and self.modules.get(function.value.id) == "tresk.cli") or (
                isinstance(function, ast.Name)
                and self.names.get(function.id) == ("tresk.cli", "main")):
            return self.resolved(node.args[0]) if node.args else []
        found = [word for argument in node.args for word in self.resolved(argument)]
        if "-m" in found and "tresk" in found:
            return found[found.index("tresk") + 1:]
        if isinstance(function, ast.Name) and function.id == "tresk":
            return found
        return None

    def visit_Call(self, node):
        called = self.command_words(node)
        if called is not None and not (self.helpers and self.helpers[-1] in FORWARDERS):
            self.check_command(node, called)
        self.check_function(node)
        self.generic_visit(node)

    def check_command(self, node: ast.Call, called: list) -> None:
        if not called or called[0] is None:
            self.problems.append(f"{self.where(node)}: cannot tell which command runs")
            return
        missing = sorted(self.commands.get(called[0], set()) - set(called))
        if missing and None in called:
            self.problems.append(f"{self.where(node)}: cannot tell whether {called[0]} is "
                                 f"given {', '.join(missing)}")
        elif missing:
            self.problems.append(f"{self.where(node)}: {called[0]} leaves "
                                 f"{', '.join(missing)} under build")

    def check_function(self, node: ast.Call) -> None:
        function = node.func
        if (isinstance(function, ast.Attribute) and isinstance(function.value, ast.Name)
                and function.value.id in self.modules):
            key = (self.modules[function.value.id], function.attr)
        elif isinstance(function, ast.Name) and function.id in self.names:
            key = self.names[function.id]
        else:
            return
        positions = self.functions.get(key, {})
        given = {keyword.arg for keyword in node.keywords}
        plain = len(node.args) if not any(isinstance(argument, ast.Starred)
                                          for argument in node.args) else None
        for parameter, index in positions.items():
            if parameter in given or (plain is not None and plain > index):
                continue
            if None in given or plain is None:
                self.problems.append(f"{self.where(node)}: cannot tell whether {key[1]} is "
                                     f"given {parameter}")
            else:
                self.problems.append(f"{self.where(node)}: {key[1]} leaves {parameter} "
                                     f"under build")


def problems(path: Path, commands: dict, functions: dict) -> list[str]:
    scan = Scan(path, commands, functions)
    scan.visit(ast.parse(path.read_text(), str(path)))
    return scan.problems


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", MODULES, ids=[path.stem for path in MODULES])
def test_no_unit_test_writes_under_build(path, defaults):
    assert problems(path, *defaults) == []


SOURCES = {
    "command without its folder":
        'def test_a(tmp_path):\n    tresk("stage", "--only", "a")\n',
    "command in a list without its runs":
        'from tresk import cli\n\ndef test_a(tmp_path):\n'
        '    command = ["drivers", "--sample", "--out", tmp_path]\n'
        '    cli.main(command)\n    tresk(*command)\n',
    "build named":
        'from pathlib import Path\nOUT = Path("build") / "stage"\n',
    "function at its default runs":
        'from tresk import drivers\n\ndef test_a(kit, tmp_path):\n'
        '    drivers.corner_job(kit, "tt_25C_1p20V", None, tmp_path, False, 1)\n',
    "function with unknown options":
        'from tresk.drivers import run_corners\n\ndef test_a(kit, tmp_path, options):\n'
        '    run_corners(kit, "all", None, tmp_path, False, 1, **options)\n',
    "command that cannot be told":
        'def test_a(arguments):\n    tresk(*arguments)\n',
}


@pytest.mark.parametrize("source", list(SOURCES))
def test_a_test_that_would_write_under_build_is_found(defaults, source):
    path = ROOT / "tests" / "test_scan.py"
    found = Scan(path, *defaults)
    found.visit(ast.parse(SOURCES[source]))
    assert found.problems, source


def test_a_test_on_its_own_folders_passes(defaults):
    source = ('from tresk import cli, drivers\n\ndef test_a(kit, tmp_path):\n'
              '    command = ["drivers", "--sample", "--out", tmp_path, "--runs", tmp_path]\n'
              '    tresk(*command)\n    cli.main(["values"])\n'
              '    drivers.corner_job(kit, "tt_25C_1p20V", None, tmp_path, False, 1,\n'
              '                       runs=tmp_path / "runs")\n')
    found = Scan(ROOT / "tests" / "test_scan.py", *defaults)
    found.visit(ast.parse(source))
    assert found.problems == []
