# ==============================================================================
# test_layers.py  Imports run one way through the package's layers
# ==============================================================================

import ast
import shutil
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "tresk"

# Layers of the design's package section, lowest first. A module imports only
# modules of the layers below it or listed before it in its own layer.
LAYERS = (
    ("kit", "ngspice", "waveform", "jobs", "liberty", "sta"),
    ("layout", "extract", "values", "spef", "ladder", "reduce"),
    ("characterise", "driver", "playback"),
    ("receiver", "library"),
    ("stage", "drivers", "paths", "ring", "sdf", "study", "peers"),
    ("report", "cli"),
)
ORDER = [name for layer in LAYERS for name in layer]

# package files that are no step of their own
ENTRY = {"__init__", "__main__"}

# Listed misses: imports against the order that stand until the change named in
# the reason lands.
MISSES = {
    ("ladder", "reduce"): "the ladder's ramp decks take their stop time and step from "
                          "reduce's stage model and carry its pi model; moving that "
                          "changes every section and stage run",
}


# ------------------------------------------------------------------------------
# Import reader
# ------------------------------------------------------------------------------

def imported(path: Path) -> list[tuple[str, int]]:
    """Package modules that one file imports, deferred imports included."""
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                found.append((node.module.split(".")[0], node.lineno))
            elif node.level == 1:
                found += [(alias.name, node.lineno) for alias in node.names]
            elif node.level == 0 and node.module == "tresk":
                found += [(alias.name, node.lineno) for alias in node.names]
            elif node.level == 0 and (node.module or "").startswith("tresk."):
                found.append((node.module.split(".")[1], node.lineno))
            elif node.level > 1:
                raise AssertionError(f"{path}:{node.lineno}: import from outside the package")
        elif isinstance(node, ast.Import):
            found += [(alias.name.split(".")[1], node.lineno) for alias in node.names
                      if alias.name.startswith("tresk.")]
    # names of the package itself (its version) are no module
    return [(name, line) for name, line in found if not name.startswith("__")]


def against_order(folder: Path) -> list[tuple[str, str, int]]:
    """Every import of a module of the folder against the order of the layers."""
    found = []
    for path in sorted(folder.glob("*.py")):
        module = path.stem
        if module in ENTRY:
            continue
        if module not in ORDER:
            found.append((module, "(no layer)", 0))
            continue
        for name, line in imported(path):
            if name not in ORDER or ORDER.index(name) >= ORDER.index(module):
                found.append((module, name, line))
    return found


# ------------------------------------------------------------------------------
# The package
# ------------------------------------------------------------------------------

def modules() -> list[str]:
    return sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem not in ENTRY)


def test_every_module_stands_in_a_layer():
    assert [name for name in modules() if name not in ORDER] == []


def module_cases() -> list:
    cases = []
    for name in modules():
        reasons = [reason for (module, _), reason in MISSES.items() if module == name]
        marks = [pytest.mark.xfail(strict=True, reason=reasons[0])] if reasons else []
        cases.append(pytest.param(name, marks=marks))
    return cases


@pytest.mark.parametrize("module", module_cases())
def test_imports_follow_the_layers(module):
    wrong = [(name, line) for found, name, line in against_order(PACKAGE) if found == module]
    assert wrong == []


def test_listed_misses_are_the_only_ones():
    wrong = {(module, name) for module, name, _ in against_order(PACKAGE)}
    assert wrong == set(MISSES)


def test_each_listed_miss_stands_in_the_pending_list():
    rows = (PACKAGE.parent / "signoff" / "pending").read_text()
    for module, name in MISSES:
        assert f"tresk:case:layers-{module} " in rows, module


# ------------------------------------------------------------------------------
# The reader on copies
# ------------------------------------------------------------------------------

def copy_of_package(tmp_path: Path) -> Path:
    folder = tmp_path / "tresk"
    shutil.copytree(PACKAGE, folder, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def test_an_import_against_the_order_fails(tmp_path):
    folder = copy_of_package(tmp_path)
    path = folder / "kit.py"
    path.write_text(path.read_text() + "\nfrom . import ring\n")
    assert ("kit", "ring", len(path.read_text().splitlines())) in against_order(folder)


def test_a_deferred_import_against_the_order_fails(tmp_path):
    folder = copy_of_package(tmp_path)
    path = folder / "characterise.py"
    path.write_text(path.read_text() + "\n\ndef late():\n    from .library import LIBRARIES\n"
                    "    return LIBRARIES\n")
    assert any(entry[:2] == ("characterise", "library") for entry in against_order(folder))


def test_an_import_within_a_layer_follows_its_listed_order(tmp_path):
    folder = copy_of_package(tmp_path)
    path = folder / "drivers.py"
    path.write_text(path.read_text() + "\nfrom .paths import CASES\n")
    wrong = {entry[:2] for entry in against_order(folder)}
    assert ("drivers", "paths") in wrong
    path = folder / "ring.py"
    path.write_text(path.read_text() + "\nfrom .paths import CASES\n")
    assert ("ring", "paths") not in {entry[:2] for entry in against_order(folder)}


def test_a_module_outside_the_layers_fails(tmp_path):
    folder = copy_of_package(tmp_path)
    (folder / "extra.py").write_text("from . import kit\n")
    assert ("extra", "(no layer)", 0) in against_order(folder)


def test_a_self_import_and_package_forms_are_read(tmp_path):
    path = tmp_path / "probe.py"
    path.write_text("import tresk.ring\nfrom tresk import paths\nfrom tresk.sdf import x\n"
                    "from . import ladder as rungs\nfrom .kit import Kit\nfrom . import __version__\n")
    assert [name for name, _ in imported(path)] == ["ring", "paths", "sdf", "ladder", "kit"]


def test_an_unreadable_module_fails(tmp_path):
    folder = copy_of_package(tmp_path)
    (folder / "kit.py").write_text("def broken(:\n")
    with pytest.raises(SyntaxError):
        against_order(folder)
