# ==============================================================================
# test_spef.py  SPEF text of the rc, lumped and c_only variants
# ==============================================================================

import re

import pytest

from tresk import extract, kit as kit_module, layout, spef
from tresk.spef import Net, Pin, SpefError

DESIGN = "tresk_wires"
CELL = "sg13g2_inv_4"
EXACT = 1e-9
SIX_DIGITS = 5e-6
NUMBER = re.compile(r"^-?\d+(\.\d+)?(e[-+]\d+)?$")


@pytest.fixture(scope="module")
def setting(kit):
    return (layout.read_stack(kit.path("tech_lef")), layout.read_layer_map(kit.path("layer_map")),
            kit_module.wire_values(kit, "lef"))


def tree_of(cases, setting, name, sections=extract.SECTIONS):
    stack, layer_map, values = setting
    geometry = layout.read(cases / "wires" / f"{name}.gds", stack, layer_map)
    return extract.extract(geometry, stack, values, sections)


def net_of(tree):
    sinks = {label: Pin(f"{tree.name}_{label}", "A", CELL) for label in tree.sinks}
    return Net(tree.name, tree, Pin(f"{tree.name}_drv", "Y", CELL), sinks)


def parsed(text):
    """Each net's total, cap entries and resistor entries as written."""
    nets = {}
    for block in text.split("*D_NET ")[1:]:
        lines = block.strip().splitlines()
        name, total = lines[0].split()
        assert lines[-1] == "*END", name
        caps_at, res_at = lines.index("*CAP"), lines.index("*RES")
        caps = [line.split() for line in lines[caps_at + 1:res_at]]
        resistors = [line.split() for line in lines[res_at + 1:-1]]
        assert [int(entry[0]) for entry in caps] == list(range(1, len(caps) + 1)), name
        assert [int(entry[0]) for entry in resistors] == list(range(1, len(resistors) + 1)), name
        assert all(len(entry) == 3 for entry in caps), name
        assert all(len(entry) == 4 for entry in resistors), name
        nets[name] = {"total": float(total),
                      "caps": [(entry[1], float(entry[2])) for entry in caps],
                      "resistors": [(entry[1], entry[2], float(entry[3])) for entry in resistors],
                      "numbers": [total] + [entry[-1] for entry in caps + resistors]}
    return nets


# ------------------------------------------------------------------------------
# Header and numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("variant", spef.VARIANTS)
def test_header_declares_ff_ohm_and_ps(cases, setting, variant):
    text = spef.write(DESIGN, [net_of(tree_of(cases, setting, "straight_metal1_2um"))], variant)
    lines = text.splitlines()
    assert lines[0] == '*SPEF "IEEE 1481-1998"'
    assert '*DESIGN "tresk_wires"' in lines
    for unit in ("*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*T_UNIT 1 PS"):
        assert lines.count(unit) == 1, unit
    assert not any(line.startswith("*C_UNIT") and line != "*C_UNIT 1 FF" for line in lines)


@pytest.mark.parametrize("name", ["lef", "magic", "hrhc"])
def test_header_names_the_value_set_and_its_file(kit, cases, name):
    setting = (layout.read_stack(kit.path("tech_lef")),
               layout.read_layer_map(kit.path("layer_map")), kit_module.wire_values(kit, name))
    values = setting[2]
    text = spef.write(DESIGN, [net_of(tree_of(cases, setting, "straight_metal1_2um"))], "rc")
    comments = [line for line in text.splitlines() if line.startswith("//")]
    assert comments == [f"// wire values {values.name} from {values.source}"]
    assert text.index(comments[0]) < text.index("*D_NET")


def test_value_keeps_six_significant_digits():
    assert spef.value(1.6875 / 8) == "0.210938"
    assert spef.value(1 / 3) == "0.333333"
    assert spef.value(257.5) == "257.5"
    assert spef.value(1234567.0) == "1.23457e+06"
    assert spef.value(0.0) == "0"


@pytest.mark.parametrize("variant", spef.VARIANTS)
def test_every_number_written_has_six_digits_or_fewer(cases, setting, variant):
    nets = [net_of(tree_of(cases, setting, name)) for name in
            ("straight_metal1_2um", "stacked_200um", "branch_metal2_500um_3sinks")]
    for name, found in parsed(spef.write(DESIGN, nets, variant)).items():
        for number in found["numbers"]:
            assert NUMBER.match(number), (name, number)
            mantissa = re.sub(r"e.*$", "", number).replace(".", "").replace("-", "").lstrip("0")
            assert len(mantissa) <= 6, (name, number)
            assert spef.value(float(number)) == number, (name, number)


def test_rc_values_are_the_tree_rounded_to_six_digits(cases, setting):
    tree = tree_of(cases, setting, "straight_metal1_2um")
    found = parsed(spef.write(DESIGN, [net_of(tree)], "rc"))["straight_metal1_2um"]
    assert [value for _, value in found["caps"]] == pytest.approx(tree.cap, rel=SIX_DIGITS)
    assert [entry[2] for entry in found["resistors"]] == [0.210938] * 8


# ------------------------------------------------------------------------------
# Distributed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sections", [1, 8, 16])
def test_rc_straight_net_holds_sections_plus_one_nodes(cases, setting, sections):
    tree = tree_of(cases, setting, "straight_metal2_100um", sections)
    found = parsed(spef.write(DESIGN, [net_of(tree)], "rc"))["straight_metal2_100um"]

    nodes = {node for node, _ in found["caps"]}
    nodes |= {node for first, second, _ in found["resistors"] for node in (first, second)}
    assert len(nodes) == sections + 1
    assert len(found["caps"]) == sections + 1
    assert len(found["resistors"]) == sections
    assert sum(entry[2] for entry in found["resistors"]) == pytest.approx(51.5, rel=SIX_DIGITS)
    assert sum(value for _, value in found["caps"]) == pytest.approx(9.31988, rel=SIX_DIGITS)
    assert found["total"] == pytest.approx(9.31988, rel=SIX_DIGITS)


def test_rc_chain_runs_from_the_driver_pin_to_the_sink_pin(cases, setting):
    tree = tree_of(cases, setting, "straight_metal1_2um")
    found = parsed(spef.write(DESIGN, [net_of(tree)], "rc"))["straight_metal1_2um"]
    chain = [found["resistors"][0][0]] + [second for _, second, _ in found["resistors"]]
    assert chain[0] == "straight_metal1_2um_drv:Y"
    assert chain[-1] == "straight_metal1_2um_snk0:A"
    assert chain[1:-1] == [f"straight_metal1_2um:{index}" for index in range(1, 8)]
    assert all(first == chain[index] for index, (first, _, _)
               in enumerate(found["resistors"]))


def test_rc_branch_resistors_sum_to_each_sink(cases, setting):
    tree = tree_of(cases, setting, "branch_metal2_500um_3sinks")
    found = parsed(spef.write(DESIGN, [net_of(tree)], "rc"))["branch_metal2_500um_3sinks"]
    parent = {second: (first, value) for first, second, value in found["resistors"]}
    for label, expected in (("snk0", 257.5), ("snk1", 28.325), ("snk2", 234.325)):
        node, total = f"branch_metal2_500um_3sinks_{label}:A", 0.0
        while node in parent:
            node, value = parent[node]
            total += value
        assert node == "branch_metal2_500um_3sinks_drv:Y"
        assert total == pytest.approx(expected, rel=SIX_DIGITS)


# ------------------------------------------------------------------------------
# Lumped star and C only
# ------------------------------------------------------------------------------

def test_lumped_branch_is_a_star_of_path_resistances(cases, setting):
    tree = tree_of(cases, setting, "branch_metal2_500um_3sinks")
    found = parsed(spef.write(DESIGN, [net_of(tree)], "lumped"))["branch_metal2_500um_3sinks"]
    driver = "branch_metal2_500um_3sinks_drv:Y"

    assert [(first, second) for first, second, _ in found["resistors"]] == [
        (driver, f"branch_metal2_500um_3sinks_snk{index}:A") for index in range(3)]
    assert [value for _, _, value in found["resistors"]] == \
        pytest.approx([257.5, 28.325, 234.325], rel=SIX_DIGITS)


def test_lumped_branch_caps_are_half_at_the_driver_and_shared_by_path_c(cases, setting):
    tree = tree_of(cases, setting, "branch_metal2_500um_3sinks")
    caps = dict(parsed(spef.write(DESIGN, [net_of(tree)], "lumped"))
                ["branch_metal2_500um_3sinks"]["caps"])
    total = tree.total_cap
    sinks = [caps[f"branch_metal2_500um_3sinks_snk{index}:A"] for index in range(3)]

    assert len(caps) == 4
    assert caps["branch_metal2_500um_3sinks_drv:Y"] == pytest.approx(total / 2, rel=SIX_DIGITS)
    assert sum(sinks) == pytest.approx(total / 2, rel=SIX_DIGITS)
    shares = [tree.path_cap(node) for node in tree.sinks.values()]
    assert sinks == pytest.approx([total / 2 * share / sum(shares) for share in shares],
                                  rel=SIX_DIGITS)

    # Hand figure for snk1. Each pi section puts half its C on either end, so a path holds
    # every segment it runs along, a sixteenth of each segment that leaves it, and the end
    # caps of 44.7 aF/um across 0.2 um. The scale to the merged shape cancels in the shares.
    def segment(length):
        return 0.0181 * length * 0.2 + 2 * 0.0447 * length

    first, middle, stub, end = segment(50), segment(400), segment(5), 0.0447 * 0.2
    path_snk0 = first + middle + first + 2 * stub / 16 + 2 * end
    path_snk1 = first + middle / 16 + stub + 2 * end
    path_snk2 = first + middle + first / 16 + stub + stub / 16 + 2 * end
    assert path_snk1 == pytest.approx(7.45948, rel=EXACT)
    assert path_snk0 + path_snk1 + path_snk2 == pytest.approx(96.70723375, rel=EXACT)
    assert total == pytest.approx(47.439476, rel=EXACT)
    assert sinks[1] == pytest.approx(47.439476 / 2 * 7.45948 / 96.70723375, rel=SIX_DIGITS)
    assert sinks[1] == pytest.approx(1.82961, abs=1e-5)


def test_c_only_puts_the_whole_c_at_the_driver(cases, setting):
    tree = tree_of(cases, setting, "branch_metal2_500um_3sinks")
    found = parsed(spef.write(DESIGN, [net_of(tree)], "c_only"))["branch_metal2_500um_3sinks"]

    assert found["caps"] == [("branch_metal2_500um_3sinks_drv:Y",
                              pytest.approx(47.439476, rel=SIX_DIGITS))]
    assert [value for _, _, value in found["resistors"]] == [0.0, 0.0, 0.0]
    assert {second for _, second, _ in found["resistors"]} == {
        f"branch_metal2_500um_3sinks_snk{index}:A" for index in range(3)}


@pytest.mark.parametrize("variant", spef.VARIANTS)
def test_every_variant_holds_the_whole_c(cases, setting, variant):
    trees = [tree_of(cases, setting, name) for name in
             ("straight_topmetal1_5000um", "stacked_2000um", "branch_metal2_50um_2sinks")]
    found = parsed(spef.write(DESIGN, [net_of(tree) for tree in trees], variant))
    for tree in trees:
        net = found[tree.name]
        assert sum(value for _, value in net["caps"]) == pytest.approx(tree.total_cap,
                                                                       rel=SIX_DIGITS)
        assert net["total"] == pytest.approx(tree.total_cap, rel=SIX_DIGITS)


# ------------------------------------------------------------------------------
# Distributed against lumped
# ------------------------------------------------------------------------------

def body(text, name):
    net = parsed(text)[name]
    return [value for _, value in net["caps"]], [value for _, _, value in net["resistors"]]


def test_rc_straight_net_differs_from_the_lumped_one(cases, setting):
    net = net_of(tree_of(cases, setting, "straight_metal1_1000um"))
    rc = body(spef.write(DESIGN, [net], "rc"), net.name)
    lumped = body(spef.write(DESIGN, [net], "lumped"), net.name)

    assert len(rc[0]) == extract.SECTIONS + 1 and len(lumped[0]) == 2
    assert len(rc[1]) == extract.SECTIONS and len(lumped[1]) == 1
    assert rc[0][0] != pytest.approx(lumped[0][0], rel=0.01)
    assert sum(rc[1]) == pytest.approx(sum(lumped[1]), rel=SIX_DIGITS)


def test_one_section_would_make_rc_and_lumped_alike(cases, setting):
    net = net_of(tree_of(cases, setting, "straight_metal1_1000um", sections=1))
    rc = body(spef.write(DESIGN, [net], "rc"), net.name)
    lumped = body(spef.write(DESIGN, [net], "lumped"), net.name)
    assert rc[0] == pytest.approx(lumped[0], rel=SIX_DIGITS)
    assert rc[1] == pytest.approx(lumped[1], rel=SIX_DIGITS)


# ------------------------------------------------------------------------------
# Bad requests
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("variant", ["elmore", "RC", ""])
def test_unknown_variant_fails(cases, setting, variant):
    net = net_of(tree_of(cases, setting, "straight_metal1_2um"))
    with pytest.raises(SpefError, match=f"variant {variant!r} is none of rc, lumped, c_only"):
        spef.write(DESIGN, [net], variant)


@pytest.mark.parametrize("labels", [["snk0"], ["snk0", "snk1", "snk3"],
                                    ["snk0", "snk1", "snk2", "snk3"], []],
                         ids=["one short", "wrong name", "one over", "none"])
def test_mismatched_sink_pins_fail(cases, setting, labels):
    tree = tree_of(cases, setting, "branch_metal2_50um_3sinks")
    sinks = {label: Pin(f"x_{label}", "A", CELL) for label in labels}
    net = Net(tree.name, tree, Pin("x_drv", "Y", CELL), sinks)
    for variant in spef.VARIANTS:
        with pytest.raises(SpefError, match="branch_metal2_50um_3sinks: pins for"):
            spef.write(DESIGN, [net], variant)
