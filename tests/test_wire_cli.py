# ==============================================================================
# test_wire_cli.py  tresk wires end to end, SPEF read by OpenSTA
# ==============================================================================

import contextlib
import copy
import io
import re
import shutil
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from tresk import cli, extract, kit as kit_module, ladder, layout, spef, sta
from tresk.sta import ToolError

BOUND = 0.1
DESIGN = "tresk_wires"
METAL1_2UM = "straight_metal1_2um"
OUTPUTS = ["tresk_wires.v", "tresk_wires_c_only.spef", "tresk_wires_lumped.spef",
           "tresk_wires_rc.spef"]
FAULT_NETS = ["straight_metal1_2um", "straight_metal2_100um", "stacked_200um",
              "branch_metal2_500um_3sinks"]


def tresk(*arguments):
    """Exit status, standard output and standard error of one tresk command."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = cli.main([str(argument) for argument in arguments])
    return status, output.getvalue(), errors.getvalue()


def figures(text):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    out = tmp_path_factory.mktemp("wires")
    status, text, errors = tresk("wires", "--out", out, "--sta")
    assert status == 0, errors
    return out, text


@pytest.fixture(scope="module")
def typical(kit):
    return kit_module.shipped_liberty(kit, kit_module.corner("tt_25C_1p20V"))


@pytest.fixture(scope="module")
def setting(kit):
    return (layout.read_stack(kit.path("tech_lef")), layout.read_layer_map(kit.path("layer_map")),
            kit_module.wire_values(kit))


def nets_of(cases, setting, names, cap_scale=1.0):
    stack, layer_map, values = setting
    nets = []
    for name in names:
        tree = extract.extract(layout.read(cases / "wires" / f"{name}.gds", stack, layer_map),
                               stack, values)
        if cap_scale != 1.0:
            tree = copy.deepcopy(tree)
            tree.cap = [value * cap_scale for value in tree.cap]
        sinks = {label: spef.Pin(f"{name}_{label}", "A", ladder.WIRE_CELL) for label in tree.sinks}
        nets.append(spef.Net(name, tree, spef.Pin(f"{name}_drv", "Y", ladder.WIRE_CELL), sinks))
    return nets


def written(folder, nets, variant="rc"):
    verilog, parasitics = folder / f"{DESIGN}.v", folder / f"{DESIGN}_{variant}.spef"
    verilog.write_text(sta.wire_netlist(DESIGN, nets))
    parasitics.write_text(spef.write(DESIGN, nets, variant))
    return verilog, parasitics


# ------------------------------------------------------------------------------
# Clean run
# ------------------------------------------------------------------------------

def test_wires_writes_the_netlist_and_three_spef(run):
    out, _ = run
    assert sorted(path.name for path in out.iterdir()) == OUTPUTS


def test_wires_prints_every_figure_under_its_bound(run):
    _, text = run
    found = figures(text)
    assert set(found) == {"closed_r_error_pct", "closed_c_error_pct", "spef_c_error_pct",
                          "spef_messages"}
    assert found["closed_r_error_pct"] < BOUND
    assert found["closed_c_error_pct"] < BOUND
    assert found["spef_c_error_pct"] < BOUND
    assert found["spef_messages"] == 0


def test_every_case_is_printed(run, cases):
    _, text = run
    for case in layout.load_cases(cases / "wires.toml"):
        assert re.search(rf"^{case.name} +\d+ ", text, re.M), case.name


def nominal_metal1(named: str) -> tuple[float, float]:
    """Metal1 area (aF/um2) and perimeter (aF/um) capacitance of the nominal
    variant, read from the Magic extraction file that a SPEF names."""
    match = re.fullmatch(r"// wire values magic from (\S+) \(style ngspice, variant \(\)\)",
                         named)
    assert match, named
    lines = open(match.group(1)).read().splitlines()
    nominal = lines.index("variants ()")
    found = {}
    for line in lines[nominal + 1:]:
        words = line.split()
        if words[:1] == ["variants"]:
            break
        if words[:3] in (["defaultareacap", "allm1", "metal1"],
                         ["defaultperimeter", "allm1", "metal1"]):
            found.setdefault(words[0], float(words[3]))
    return found["defaultareacap"], found["defaultperimeter"]


@pytest.mark.parametrize("variant", spef.VARIANTS)
def test_opensta_reads_the_2um_metal1_net_in_ff(run, typical, stack, variant):
    out, _ = run
    parasitics = out / f"{DESIGN}_{variant}.spef"
    named = next(line for line in parasitics.read_text().splitlines() if line.startswith("//"))
    area, perimeter = nominal_metal1(named)

    # area under 2 x W and perimeter along 2 x (2 + W), in aF, to fF: 0.182 fF,
    # which report_net in pF would print as zero
    width = stack.width["Metal1"]
    expected = (area * 2 * width + perimeter * 2 * (2 + width)) / 1000
    assert round(expected, 3) == 0.182

    caps, messages = sta.report_wires([typical], out / f"{DESIGN}.v", DESIGN, parasitics,
                                      [METAL1_2UM])
    assert messages == []
    low, high = caps[METAL1_2UM]
    assert low == pytest.approx(expected, rel=1e-3)
    assert high == pytest.approx(expected, rel=1e-3)


def test_opensta_reads_a_branch_net_whole(run, typical):
    out, _ = run
    caps, _ = sta.report_wires([typical], out / f"{DESIGN}.v", DESIGN, out / f"{DESIGN}_rc.spef",
                               ["branch_metal2_500um_3sinks"])
    assert caps["branch_metal2_500um_3sinks"] == pytest.approx((37.347593, 37.347593), rel=1e-3)


# ------------------------------------------------------------------------------
# Faulted SPEF
# ------------------------------------------------------------------------------

def test_spef_in_pf_under_an_ff_unit_is_caught(cases, setting, typical, tmp_path):
    clean = nets_of(cases, setting, FAULT_NETS)
    extracted = {net.name: net.tree.total_cap for net in clean}

    verilog, parasitics = written(tmp_path, clean)
    caps, _ = sta.report_wires([typical], verilog, DESIGN, parasitics, FAULT_NETS)
    for name in FAULT_NETS:
        assert max(100 * abs(read / extracted[name] - 1) for read in caps[name]) < BOUND, name

    faulted = tmp_path / "faulted"
    faulted.mkdir()
    verilog, parasitics = written(faulted, nets_of(cases, setting, FAULT_NETS, 1e-3))
    caps, _ = sta.report_wires([typical], verilog, DESIGN, parasitics, FAULT_NETS)
    for name in FAULT_NETS:
        assert min(100 * abs(read / extracted[name] - 1) for read in caps[name]) > 99, name


# ------------------------------------------------------------------------------
# OpenSTA output that cannot be trusted
# ------------------------------------------------------------------------------

NET_LINE = f'puts "tresk net {METAL1_2UM}"\n'
DONE_LINE = f'puts "{sta.WIRES_MARKER}"\n'


@pytest.mark.parametrize("script, message", [
    (NET_LINE + 'puts " Wire capacitance: x"\n' + DONE_LINE, "unreadable wire capacitance"),
    (NET_LINE + 'puts " Wire capacitance: 0.1x-0.2"\n' + DONE_LINE,
     "unreadable wire capacitance"),
    (NET_LINE + 'puts " Wire capacitance: 0.147680"\n', "stopped before the end"),
    ("", "stopped before the end"),
    (NET_LINE + DONE_LINE, f"no wire capacitance reported for {METAL1_2UM}"),
    ('puts " Wire capacitance: 0.147680"\n' + NET_LINE + DONE_LINE,
     "wire capacitance line outside a net's report"),
    (NET_LINE + 'puts " Wire capacitance: 0.147680"\n' * 2 + DONE_LINE,
     "wire capacitance line outside a net's report"),
    ("error stopped\n", "sta exited with 1"),
], ids=["letter", "garbled range", "no marker", "empty", "no value", "value before net",
        "value twice", "script error"])
def test_garbled_report_fails(run, typical, tmp_path, monkeypatch, script, message):
    out, _ = run
    (tmp_path / "report_wires.tcl").write_text(script)
    monkeypatch.setattr(sta, "TCL", tmp_path)
    with pytest.raises(ToolError, match=re.escape(message)):
        sta.report_wires([typical], out / f"{DESIGN}.v", DESIGN, out / f"{DESIGN}_rc.spef",
                         [METAL1_2UM])


def test_report_of_a_missing_net_fails(run, typical):
    out, _ = run
    with pytest.raises(ToolError, match="nonet"):
        sta.report_wires([typical], out / f"{DESIGN}.v", DESIGN, out / f"{DESIGN}_rc.spef",
                         [METAL1_2UM, "nonet"])


def test_report_without_its_inputs_fails(run, typical, tmp_path):
    out, _ = run
    with pytest.raises(ToolError, match="no such file"):
        sta.report_wires([typical], out / f"{DESIGN}.v", DESIGN, tmp_path / "absent.spef",
                         [METAL1_2UM])
    with pytest.raises(ToolError, match="no Liberty file"):
        sta.report_wires([], out / f"{DESIGN}.v", DESIGN, out / f"{DESIGN}_rc.spef",
                         [METAL1_2UM])
    with pytest.raises(ToolError, match="no nets"):
        sta.report_wires([typical], out / f"{DESIGN}.v", DESIGN, out / f"{DESIGN}_rc.spef", [])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.fixture
def two_net_cases(cases, setting, tmp_path):
    """A copy of the case files whose 2 um Metal1 case holds a second, unconnected wire."""
    stack, layer_map, _ = setting
    folder = tmp_path / "gds"
    shutil.copytree(cases / "wires", folder)
    case = next(case for case in layout.load_cases(cases / "wires.toml")
                if case.name == METAL1_2UM)
    drawing = layout.draw(case, stack, layer_map)
    metal1 = drawing.layer(*layer_map.drawing["Metal1"])
    drawing.top_cell().shapes(metal1).insert(db.Path([db.Point(0, 1000), db.Point(2000, 1000)],
                                                     160))
    layout.write_gds(drawing, folder / f"{METAL1_2UM}.gds")
    return folder


def test_bad_case_file_stops_wires_before_any_output(two_net_cases, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    status, text, errors = tresk("wires", "--out", out, "--gds", two_net_cases, "--sta")

    assert status == 2
    assert errors.startswith("tresk: ")
    assert f"{two_net_cases / METAL1_2UM}.gds: 2 unconnected nets" in errors
    assert "spef_c_error_pct" not in text
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("arguments, message", [
    (["--sections", "0"], "section count must be at least 1, not 0"),
    (["--cases", "absent.toml"], "absent.toml: case table missing"),
], ids=["no sections", "no table"])
def test_bad_option_stops_wires_before_any_output(tmp_path, arguments, message):
    out = tmp_path / "out"
    status, _, errors = tresk("wires", "--out", out, *arguments)
    assert status == 2
    assert message in errors
    assert not out.exists()


def test_table_without_a_straight_case_fails(tmp_path):
    table = tmp_path / "wires.toml"
    table.write_text('[[family]]\nname = "stacked"\nlayers = ["Metal1", "Metal2", "Metal3"]\n'
                     'lengths = [20]\n')
    status, text, errors = tresk("wires", "--cases", table, "--out", tmp_path / "out")
    assert status == 2
    assert "tresk: no straight or wide case to hold against the closed form" in errors
    assert "closed_r_error_pct" not in text


def test_wires_without_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, text, errors = tresk("wires", "--out", tmp_path / "out", "--sta")
    assert status == 2
    assert "tresk: sta is not on PATH" in errors
    assert "spef_c_error_pct" not in text
    assert list((tmp_path / "out").rglob("*.spef")) == []


# ------------------------------------------------------------------------------
# Output only after OpenSTA has read it
# ------------------------------------------------------------------------------

def read_totals(spef_path):
    """Each net's wire C as the D_NET lines give it, low and high alike."""
    found = re.findall(r"^\*D_NET (\S+) (\S+)$", spef_path.read_text(), re.M)
    return {name: (float(total), float(total)) for name, total in found}


def refusing_read(calls):
    """A report_wires that refuses the second SPEF it is given."""
    def report_wires(libraries, verilog, design, parasitics, nets):
        calls.append(parasitics)
        if len(calls) == 2:
            raise ToolError("sta exited with 1: Error: refused")
        return read_totals(parasitics), []
    return report_wires


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """The scratch folders of a read, under the test's own folder."""
    folder = tmp_path / "scratch"
    folder.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(folder))
    return folder


def test_failed_opensta_read_leaves_out_as_it_was(tmp_path, monkeypatch, scratch):
    out = tmp_path / "out"
    out.mkdir()
    for name in OUTPUTS:
        (out / name).write_text("from an earlier run\n")
    calls = []
    monkeypatch.setattr(sta, "report_wires", refusing_read(calls))
    status, text, errors = tresk("wires", "--out", out, "--sta")

    assert status == 2
    assert "tresk: sta exited with 1: Error: refused" in errors
    assert "spef_c_error_pct" not in text and "wrote" not in text
    assert len(calls) == 2
    assert sorted(path.name for path in out.iterdir()) == OUTPUTS
    for name in OUTPUTS:
        assert (out / name).read_text() == "from an earlier run\n", name

    # The files that OpenSTA read stay where the message names them
    kept = calls[1].parent
    assert kept.parent == scratch.resolve()
    assert f"(the files read are kept in {kept})" in errors
    assert sorted(path.name for path in kept.iterdir()) == OUTPUTS


def test_opensta_messages_name_the_files_in_out(tmp_path, monkeypatch, scratch):
    def report_wires(libraries, verilog, design, parasitics, nets):
        return read_totals(parasitics), [f"Warning: {parasitics} line 1, made-up warning."]

    monkeypatch.setattr(sta, "report_wires", report_wires)
    out = tmp_path / "out"
    status, text, errors = tresk("wires", "--out", out, "--sta")

    assert status == 0, errors
    named = re.findall(r"Warning: (\S+) line 1", text)
    assert len(named) == len(spef.VARIANTS) * len(ladder.check_libraries(kit_module.load_kit()))
    assert all(Path(name).parent == out.resolve() and Path(name).is_file() for name in named)
    assert list(scratch.iterdir()) == []


def test_failed_opensta_read_makes_no_out(tmp_path, monkeypatch, scratch):
    out = tmp_path / "new" / "out"
    calls = []
    monkeypatch.setattr(sta, "report_wires", refusing_read(calls))
    status, _, _ = tresk("wires", "--out", out, "--sta")
    assert status == 2 and len(calls) == 2
    assert not (tmp_path / "new").exists()


def test_spef_reaches_out_only_after_every_read(run, tmp_path, monkeypatch):
    clean, _ = run
    out = tmp_path / "out"
    read = {}

    def report_wires(libraries, verilog, design, parasitics, nets):
        assert not list(out.glob("*.spef")) and not (out / f"{DESIGN}.v").exists()
        read.setdefault(parasitics.name, parasitics.read_text())
        return read_totals(parasitics), []

    monkeypatch.setattr(sta, "report_wires", report_wires)
    status, text, errors = tresk("wires", "--out", out, "--sta")

    assert status == 0, errors
    assert sorted(path.name for path in out.iterdir()) == OUTPUTS
    assert sorted(read) == [name for name in OUTPUTS if name.endswith(".spef")]
    for name, written_text in read.items():
        assert (out / name).read_text() == written_text == (clean / name).read_text(), name
    assert (out / f"{DESIGN}.v").read_text() == (clean / f"{DESIGN}.v").read_text()
    assert figures(text)["spef_c_error_pct"] < BOUND

    # The files are named where they are, once every read is done
    lines = text.splitlines()
    wrote = [index for index, line in enumerate(lines) if line.startswith("wrote ")]
    assert wrote == [len(lines) - 1]
    assert lines[-1] == f"wrote {out / DESIGN}.v and the rc, lumped, c_only SPEF beside it"
    assert lines.index("spef_messages = 0") < wrote[0]


def test_wires_without_sta_writes_spef_and_reads_none(tmp_path, monkeypatch):
    def report_wires(*arguments):
        raise AssertionError("OpenSTA run without --sta")

    monkeypatch.setattr(sta, "report_wires", report_wires)
    out = tmp_path / "out"
    status, text, errors = tresk("wires", "--out", out)
    assert status == 0, errors
    assert sorted(path.name for path in out.iterdir()) == OUTPUTS
    assert "spef_c_error_pct" not in text
    assert f"wrote {out / DESIGN}.v and the rc, lumped, c_only SPEF beside it" in text


# ------------------------------------------------------------------------------
# Worst read of a check
# ------------------------------------------------------------------------------

CHECK_NETS = ["straight_metal1_2um", "straight_metal2_100um"]


def scaled_read(monkeypatch, extracted, scale):
    """A report_wires that reads each net's C as extracted times scale(variant,
    library, net)."""
    def report_wires(libraries, verilog, design, parasitics, nets):
        variant = parasitics.stem[len(DESIGN) + 1:]
        return {name: (extracted[name] * scale(variant, libraries[0].name, name),) * 2
                for name in nets}, []
    monkeypatch.setattr(sta, "report_wires", report_wires)


@pytest.mark.parametrize("where", ["first", "last"])
def test_check_takes_the_worst_read_in_either_order(kit, cases, setting, tmp_path, monkeypatch,
                                                    where):
    nets = nets_of(cases, setting, CHECK_NETS)
    extracted = {net.name: net.tree.total_cap for net in nets}
    libraries = [path.name for path in ladder.check_libraries(kit)]
    variant, library = (("rc", libraries[0]) if where == "first"
                        else ("c_only", libraries[-1]))
    net = CHECK_NETS[0] if where == "first" else CHECK_NETS[-1]

    def scale(read_variant, read_library, name):
        if (read_variant, read_library, name) == (variant, library, net):
            return 1.02
        return 1.001 if name == net else 0.9995
    scaled_read(monkeypatch, extracted, scale)
    check = ladder.check_spef(kit, tmp_path, nets)

    assert len(check.reads) == len(spef.VARIANTS) * len(libraries)
    assert check.worst.where == f"{variant} SPEF with {library}, {net}"
    assert check.worst.error == pytest.approx(2.0, rel=1e-9)
    assert all(read.net == net for read in check.reads)


def test_check_of_a_net_left_unread_fails(kit, cases, setting, tmp_path, monkeypatch):
    nets = nets_of(cases, setting, CHECK_NETS)

    def report_wires(libraries, verilog, design, parasitics, nets):
        return {CHECK_NETS[0]: (1.0, 1.0)}, []
    monkeypatch.setattr(sta, "report_wires", report_wires)
    with pytest.raises(ToolError, match=f"no wire capacitance read for {CHECK_NETS[1]}"):
        ladder.check_spef(kit, tmp_path, nets)


def test_check_without_a_tresk_liberty_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(kit_module, "ROOT", tmp_path)
    with pytest.raises(kit_module.KitError, match="no Tresk Liberty"):
        ladder.check_libraries(kit)


def test_wires_on_another_value_set_than_the_record_fail(tmp_path):
    status, output, errors = tresk("wires", "--values", "lef", "--out", tmp_path / "lef")
    assert status == 2
    assert "counts chosen on the magic wire values, not on the lef values asked for" in errors
    assert not (tmp_path / "lef").exists()
    # a count given outright needs no record
    status, output, errors = tresk("wires", "--values", "lef", "--sections", 2,
                                   "--out", tmp_path / "given")
    assert status == 0, errors
    assert "extraction with the lef values, 2 sections a segment" in output
