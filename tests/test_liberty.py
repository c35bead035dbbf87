# ==============================================================================
# test_liberty.py  Liberty reader, library writer and the committed lib
# ==============================================================================

import math
from pathlib import Path

import pytest

from tresk.kit import Corner, load_kit, shipped_liberty
from tresk.liberty import thresholds
from tresk.sta import _group_text
from tresk.liberty import (POWER_ORDER, TABLE_ORDER, Arc, Cell, Library, LibertyError, Pin,
                           Power, Table, numbers, parse, read, write)

LIB = Path(__file__).resolve().parents[1] / "lib" / "tresk_sg13g2_tt_25C_1p20V.lib"
CORNER = Corner("tt_25C_1p20V", "tt", 1.20, 25)
CELLS = {"sg13g2_inv_4": ["A"], "sg13g2_nand3_1": ["A", "B", "C"],
         "sg13g2_a21oi_1": ["A1", "A2", "B1"], "sg13g2_xnor2_1": ["A", "B"],
         "sg13g2_mux2_1": ["A0", "A1", "S"], "sg13g2_buf_8": ["A"]}


def six(value):
    return float(f"{value:.6g}")


def sixes(values):
    return [six(value) for value in values]


# ------------------------------------------------------------------------------
# Small library
# ------------------------------------------------------------------------------

def small_library():
    serial = iter(range(100))

    # Each table gets its own serial, so no two values anywhere are equal
    def tables(slews, loads, order=TABLE_ORDER):
        found = {}
        for kind in order:
            k = next(serial)
            values = [[0.0123456789 * (1 + k + 0.1 * i + 0.01 * j) for j in range(len(loads))]
                      for i in range(len(slews))]
            found[kind] = Table(slews, loads, values)
        return found

    inverter_slews = [0.0123456789, 0.234567891]
    inverter_loads = [0.00111111111, 0.0222222222, 0.333333333]
    nand_slews     = [0.0144444444, 0.155555555, 1.66666666]
    nand_loads     = [0.00177777777, 0.0288888888]

    inverter = Cell("tinv", 3.14159265, [
        Pin("A", "input", capacitance=0.00212345678, rise_capacitance=0.00223456789,
            fall_capacitance=0.00201234567, max_transition=1.98765432),
        Pin("Y", "output", function="!A", max_capacitance=0.456789123,
            arcs=[Arc("A", "negative_unate", None, tables(inverter_slews, inverter_loads))]),
    ])
    nand = Cell("tnand2", 5.43210987, [
        Pin("A", "input", capacitance=0.00312345678, rise_capacitance=0.00323456789,
            fall_capacitance=0.00301234567, max_transition=2.12345678),
        Pin("B", "input", capacitance=0.00412345678),
        Pin("Y", "output", function="!(A&B)", max_capacitance=0.321987654, arcs=[
            Arc("A", "negative_unate", "B", tables(nand_slews, nand_loads),
                sdf_cond="(B == 1'b1)"),
            Arc("B", "negative_unate", None, tables(nand_slews, nand_loads)),
        ], power=[
            Power("A", None, tables(nand_slews, nand_loads, POWER_ORDER)),
            Power("A", "B", tables(nand_slews, nand_loads, POWER_ORDER)),
        ]),
    ], leakage=[("!A&!B", 12.3456789), ("A&B", 98.7654321)], cell_leakage_power=55.5555555)
    header = {
        "input_threshold_pct_rise":      48.1234567,
        "input_threshold_pct_fall":      51.7654321,
        "slew_lower_threshold_pct_rise": 19.1111111,
        "slew_upper_threshold_pct_fall": 81.2222222,
        "slew_derate_from_library":      0.987654321,
    }
    library = Library("small", 1.23456789, 26.5432109, 1.01234567, header, [inverter, nand],
                      comment="written for the reader test")

    written = [number for cell in library.cells for pin in cell.pins
               for arc in pin.arcs + pin.power
               for table in arc.tables.values() for row in table.values for number in row]
    assert len(set(sixes(written))) == len(written)
    return library


# ------------------------------------------------------------------------------
# Writer and reader
# ------------------------------------------------------------------------------

def test_written_library_reads_back_to_six_digits():
    library = small_library()
    top = parse(write(library), "small.lib")

    assert top.args == ["small"]
    assert top.attribute("comment") == library.comment
    assert top.attribute("default_operating_conditions") == "small"
    nominal = {"nom_process": library.process, "nom_temperature": library.temperature,
               "nom_voltage": library.voltage, **library.header}
    for name, value in nominal.items():
        assert float(top.attribute(name)) == six(value), name
    conditions, = top.find("operating_conditions", "small")
    assert float(conditions.attribute("process")) == six(library.process)
    assert float(conditions.attribute("temperature")) == six(library.temperature)
    assert float(conditions.attribute("voltage")) == six(library.voltage)

    assert [cell.args[0] for cell in top.find("cell")] == ["tinv", "tnand2"]
    for cell in library.cells:
        read_cell, = top.find("cell", cell.name)
        assert float(read_cell.attribute("area")) == six(cell.area)

        # Template
        first = cell.pins[-1].arcs[0].tables["cell_rise"]
        template, = top.find("lu_table_template", f"delay_{cell.name}")
        assert template.attribute("variable_1") == "input_net_transition"
        assert template.attribute("variable_2") == "total_output_net_capacitance"
        assert numbers(template.attribute("index_1"), "template") == sixes(first.slews)
        assert numbers(template.attribute("index_2"), "template") == sixes(first.loads)

        # Pins
        assert [pin.args[0] for pin in read_cell.find("pin")] == [pin.name for pin in cell.pins]
        for pin in cell.pins:
            read_pin, = read_cell.find("pin", pin.name)
            assert read_pin.attribute("direction") == pin.direction
            assert read_pin.attribute("function") == pin.function
            for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                         "max_transition", "max_capacitance"):
                value, text = getattr(pin, name), read_pin.attribute(name)
                assert text is None if value is None else float(text) == six(value), name
            assert read_pin.attribute("rise_capacitance_range") is None
            assert read_pin.attribute("fall_capacitance_range") is None

            # Arcs and tables
            timings = read_pin.find("timing")
            assert len(timings) == len(pin.arcs)
            for arc, timing in zip(pin.arcs, timings):
                assert timing.attribute("related_pin") == arc.related_pin
                assert timing.attribute("timing_sense") == arc.sense
                assert timing.attribute("timing_type") == "combinational"
                assert timing.attribute("when") == arc.when
                assert timing.attribute("sdf_cond") == arc.sdf_cond
                assert [group.kind for group in timing.groups] == list(TABLE_ORDER)
                for kind, table in arc.tables.items():
                    read_table, = timing.find(kind)
                    assert read_table.args == [f"delay_{cell.name}"]
                    assert numbers(read_table.attribute("index_1"), kind) == sixes(table.slews)
                    assert numbers(read_table.attribute("index_2"), kind) == sixes(table.loads)
                    rows = [numbers(row, kind) for row in read_table.attribute("values")]
                    assert rows == [sixes(row) for row in table.values]

            # Internal power
            groups = read_pin.find("internal_power")
            assert len(groups) == len(pin.power)
            for power, group in zip(pin.power, groups):
                assert group.attribute("related_pin") == power.related_pin
                assert group.attribute("when") == power.when
                assert [table.kind for table in group.groups] == list(POWER_ORDER)
                for kind, table in power.tables.items():
                    read_table, = group.find(kind)
                    assert read_table.args == [f"power_{cell.name}"]
                    rows = [numbers(row, kind) for row in read_table.attribute("values")]
                    assert rows == [sixes(row) for row in table.values]

        # Leakage
        text = read_cell.attribute("cell_leakage_power")
        assert (text is None if cell.cell_leakage_power is None
                else float(text) == six(cell.cell_leakage_power))
        read_leakage = [(group.attribute("when"), float(group.attribute("value")))
                        for group in read_cell.find("leakage_power")]
        assert read_leakage == [(when, six(value)) for when, value in cell.leakage]
    template, = top.find("power_lut_template", "power_tnand2")
    assert template.attribute("variable_1") == "input_transition_time"
    assert numbers(template.attribute("index_2"), "template") == sixes(
        library.cells[1].pins[-1].power[0].tables["rise_power"].loads)
    assert not top.find("power_lut_template", "power_tinv")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("place", ["table", "pin", "header"])
def test_writer_refuses_a_non_finite_value(place, value):
    library = small_library()
    if place == "table":
        library.cells[1].pins[-1].arcs[1].tables["fall_transition"].values[2][1] = value
    elif place == "pin":
        library.cells[0].pins[0].capacitance = value
    else:
        library.header["slew_derate_from_library"] = value

    with pytest.raises(LibertyError, match="non-finite"):
        write(library)


def test_writer_refuses_a_table_that_does_not_fit_its_indices():
    library = small_library()
    library.cells[0].pins[-1].arcs[0].tables["rise_transition"].values.pop()

    with pytest.raises(LibertyError):
        write(library)


# ------------------------------------------------------------------------------
# Parser faults
# ------------------------------------------------------------------------------

# The comment spans two lines so that the line count is tested across it
HEAD = "library (bad) {\n  /* two-line\n     comment */\n  cell (x) {\n"


@pytest.mark.parametrize("text, message", [
    (HEAD + "    area : 1;\n", r"bad\.lib: group cell \(x\) from line 4 is not closed"),
    (HEAD + "    area : ;\n  }\n}\n", r"bad\.lib:5: attribute area has no value"),
    (HEAD + "    area : 1;\n    stray\n  }\n}\n", r"bad\.lib:6: stray is neither"),
    (HEAD + "    area : 1;\n    ;\n  }\n}\n", r"bad\.lib:6: unexpected ';'"),
    (HEAD + "    area : 1 2;\n  }\n}\n", r"bad\.lib:5: expected ';', found '2'"),
    (HEAD + "    area : 1;\n  }\n}\ncell (y) {\n}\n", r"bad\.lib:8: text after the library group"),
    (HEAD + '    index_1 ("1")\n    area : 1;\n  }\n}\n', r"bad\.lib:[56]:"),
], ids=["unclosed", "no value", "stray word", "stray semicolon", "two values", "trailing group",
        "no semicolon"])
def test_parser_names_file_and_line_of_a_fault(text, message):
    with pytest.raises(LibertyError, match=message):
        parse(text, "bad.lib")


def test_parser_quotes_the_text_at_an_unreadable_token():
    # an unclosed string matches no token; the error quotes 20 characters from it
    tail = '"unclosed value;\n  }\n}\n'
    with pytest.raises(LibertyError) as raised:
        parse(HEAD + "    pin_name : " + tail, "bad.lib")
    assert str(raised.value) == f"bad.lib:5: cannot read {tail[:20]!r}"


@pytest.mark.parametrize("text", [
    "0.1, 0.2x, 0.3",
    "0.1, 0.2 0.3",
    ["0.1, 0.2", "0.3, nine"],
    "0.1, , 0.3",
], ids=["letter", "no comma", "row list", "empty entry"])
def test_numbers_refuses_a_garbled_entry(text):
    with pytest.raises(LibertyError, match="bad.lib"):
        numbers(text, "bad.lib")


# ------------------------------------------------------------------------------
# Committed library
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    return read(LIB)


def timings(cell):
    return [timing for pin in cell.find("pin") for timing in pin.find("timing")]


def test_committed_lib_holds_six_cells_with_an_arc_from_every_input(committed):
    assert sorted(cell.args[0] for cell in committed.find("cell")) == sorted(CELLS)
    for name, inputs in CELLS.items():
        cell, = committed.find("cell", name)
        pins = [timing.attribute("related_pin") for timing in timings(cell)]
        assert sorted(set(pins)) == sorted(inputs)
        for pin in inputs:
            # one arc without when, and one with when and sdf_cond for each state
            chosen = [timing for timing in timings(cell)
                      if timing.attribute("related_pin") == pin]
            plain = [timing for timing in chosen if timing.attribute("when") is None]
            assert len(plain) == 1, (name, pin)
            assert all(timing.attribute("sdf_cond") for timing in chosen
                       if timing.attribute("when") is not None), (name, pin)
            assert len(chosen) != 2, (name, pin)


def test_committed_sample_cells_equal_the_library_cells(committed):
    # signoff's rebuilt check compares the CI sample with this committed sample
    sample = read(LIB.parent / "sample" / LIB.name)
    assert [cell.args[0] for cell in sample.find("cell")] == ["sg13g2_inv_4", "sg13g2_nand3_1"]
    for cell in sample.find("cell"):
        ours, = committed.find("cell", cell.args[0])
        assert _group_text(cell, 1) == _group_text(ours, 1), cell.args[0]
    heads = [[(key, value) for key, value in top.attributes] for top in (sample, committed)]
    assert heads[0] == heads[1]


def test_committed_senses_of_the_state_arcs(committed):
    for name, pin, expected in [("sg13g2_xnor2_1", "A", ["non_unate", "negative_unate",
                                                          "positive_unate"]),
                                ("sg13g2_mux2_1", "S", ["non_unate", "positive_unate",
                                                        "negative_unate"]),
                                ("sg13g2_a21oi_1", "B1", ["negative_unate"] * 4),
                                ("sg13g2_buf_8", "A", ["positive_unate"])]:
        cell, = committed.find("cell", name)
        senses = [timing.attribute("timing_sense") for timing in timings(cell)
                  if timing.attribute("related_pin") == pin]
        assert senses == expected, (name, pin)


def test_committed_power_and_leakage_of_every_cell(committed):
    for name, inputs in CELLS.items():
        cell, = committed.find("cell", name)
        leakage = cell.find("leakage_power")
        assert len(leakage) == 2 ** len(inputs), name
        values = [float(group.attribute("value")) for group in leakage]
        assert min(values) > 0
        mean = float(cell.attribute("cell_leakage_power"))
        assert mean == pytest.approx(sum(values) / len(values), rel=1e-5), name
        output = next(pin for pin in cell.find("pin") if pin.attribute("direction") == "output")
        related = [group.attribute("related_pin") for group in output.find("internal_power")]
        assert sorted(set(related)) == sorted(inputs), name
        for pin in inputs:
            states = [timing for timing in timings(cell)
                      if timing.attribute("related_pin") == pin]
            assert related.count(pin) == len(states), (name, pin)


def test_committed_tables_have_the_template_sizes(committed):
    for name in CELLS:
        cell, = committed.find("cell", name)
        for timing in timings(cell):
            assert sorted(group.kind for group in timing.groups) == sorted(TABLE_ORDER)
            for table in timing.groups:
                where = f"{name} {timing.attribute('related_pin')} {table.kind}"
                template, = committed.find("lu_table_template", table.args[0])
                slews = numbers(template.attribute("index_1"), where)
                loads = numbers(template.attribute("index_2"), where)
                assert numbers(table.attribute("index_1"), where) == slews, where
                assert numbers(table.attribute("index_2"), where) == loads, where
                rows = table.attribute("values")
                assert len(rows) == len(slews), where
                sizes = [len(numbers(row, where)) for row in rows]
                assert sizes == [len(loads)] * len(slews), where


def test_committed_transitions_are_positive(committed):
    for name in CELLS:
        cell, = committed.find("cell", name)
        for timing in timings(cell):
            for kind in ("rise_transition", "fall_transition"):
                table, = timing.find(kind)
                where = f"{name} {timing.attribute('related_pin')} {kind}"
                values = numbers(table.attribute("values"), where)
                assert values and min(values) > 0, where


def test_committed_header_has_the_shipped_typ_thresholds(committed):
    kit = load_kit()
    assert shipped_liberty(kit, CORNER).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    expected = thresholds(kit, CORNER).header()

    assert float(committed.attribute("nom_voltage")) == six(CORNER.vdd)
    assert float(committed.attribute("nom_temperature")) == six(CORNER.temp)
    for name, value in expected.items():
        text = committed.attribute(name)
        assert text is not None, name
        assert float(text) == six(value), name


def test_signoff_runs_the_input_edge_of_the_tables():
    import tomllib
    from tresk import characterise
    edge = characterise.read_waveform(characterise.load_settings())
    config = tomllib.loads((LIB.parents[1] / "signoff" / "sg13g2.toml").read_text())
    assert [tuple(point) for point in config["models"]["waveform"]] == list(edge.points)
