"""Liberty reader tests."""

from pathlib import Path

import pytest

from busk import libread

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
STANDIN = CASES / "standin_tt.lib"
GRIDDED = CASES / "gridded_tt.lib"


# Groups and attributes


def test_standin_groups():
    print("read: stand-in typical Liberty")
    library = libread.read(STANDIN)
    assert library.name == "busk__tt_025C_1v80"
    assert library.time_unit_ns == 1.0
    assert [cell.name for cell in library.root.all("cell")] == ["busk_endcap", "busk_clkdrv", "busk_sdff_1"]
    assert library.root.attributes["delay_model"] == "table_lookup"
    assert library.root.complex["capacitive_load_unit"] == [["1.0", "pf"]]
    assert library.root.complex["voltage_map"] == [["VPWR", "1.8"], ["VGND", "0.0"]]

    # Several attributes share a line, as in the stand-in
    sdff = library.cell("busk_sdff_1")
    assert sdff.attributes["area"] == "35.0336"
    assert sdff.find("ff", "IQ").arguments == ["IQ", "IQ_N"]
    assert sdff.find("ff", "IQ").attributes["next_state"] == "(D&!SE) | (SI&SE)"
    assert sdff.pin("CLK").attributes == {
        "direction": "input",
        "clock": "true",
        "capacitance": "0.004",
        "related_power_pin": "VPWR",
        "related_ground_pin": "VGND",
    }


def test_standin_timing_lookup():
    print("read: timing groups by related pin and type")
    library = libread.read(STANDIN)
    d = library.cell("busk_sdff_1").pin("D")
    assert len(d.timings()) == 2
    assert len(d.timings(related_pin="CLK")) == 2
    assert d.timings(related_pin="CK") == []
    (setup,) = d.timings(related_pin="CLK", timing_type="setup_rising")
    (hold,) = d.timings(timing_type="hold_rising")
    assert library.table(setup.all("fall_constraint")[0]).at(()) == 0.4
    assert library.table(hold.all("rise_constraint")[0]).at(()) == -0.05

    # A timing group without timing_type is combinational
    (arc,) = library.cell("busk_clkdrv").pin("CLKB").timings(timing_type="combinational")
    assert arc.attributes["timing_sense"] == "negative_unate"


def test_standin_tables_are_scalar():
    print("read: every table of the stand-in")
    tables = libread.read(STANDIN).tables()
    assert len(tables) == 24
    assert all(table.variables == () and table.indices == () for table in tables)


# Tables


def test_table_with_own_indices():
    print("table: 5 x 5 delay with its own indices, over continued lines")
    library = libread.read(GRIDDED)
    (arc,) = library.cell("busk_sdff_1").pin("Q").timings(related_pin="CLK", timing_type="rising_edge")
    table = library.table(arc.all("cell_rise")[0])
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert table.indices == ((0.01, 0.02, 0.045, 0.2, 0.5), (0.0005, 0.002, 0.006, 0.02, 0.06))
    assert table.values[0] == [0.5, 0.501, 0.502, 0.503, 0.504]
    assert table.at((2, 1)) == 0.521
    assert table.at((1, 2)) == 0.512
    assert table.at((4, 0)) == 0.54


def test_table_indices_from_template():
    print("table: 2 x 2 constraint that takes its indices from the template")
    library = libread.read(GRIDDED)
    (hold,) = library.cell("busk_sdff_1").pin("SE").timings(timing_type="hold_rising")
    table = library.table(hold.all("fall_constraint")[0])
    assert table.variables == ("related_pin_transition", "constrained_pin_transition")
    assert table.indices == ((0.01, 0.06), (0.035, 0.5))
    assert table.values == [[-0.51, -0.5], [-0.49, -0.48]]


def test_table_variables_in_template_order():
    print("table: a template with the load first")
    library = libread.read(GRIDDED)
    (arc,) = library.cell("busk_clkdrv").pin("CLKB").timings(related_pin="CK")
    table = library.table(arc.all("cell_fall")[0])
    assert table.variables == ("total_output_net_capacitance", "input_net_transition")
    assert table.indices[0] == (0.0005, 0.002, 0.006, 0.02, 0.06)


def test_table_read_at_wrong_rank():
    print("table: read with too few positions")
    library = libread.read(GRIDDED)
    (arc,) = library.cell("busk_clkdrv").pin("CLK").timings()
    table = library.table(arc.all("cell_rise")[0])
    with pytest.raises(libread.LibertyError, match="a table of 2 indices cannot be read at 1"):
        table.at((0,))


# Garbled input


@pytest.mark.parametrize(
    "name, message",
    [
        ("unclosed_group.lib", "unclosed_group.lib:2: unbalanced braces, library (busk__tt_025C_1v80) is not closed"),
        ("stray_brace.lib", "stray_brace.lib:8: unbalanced braces, '}' closes no group"),
        ("unclosed_comment.lib", "unclosed_comment.lib:4: a comment is not closed"),
    ],
)
def test_garbled_syntax(name, message):
    print(f"garbled: {name}")
    with pytest.raises(libread.LibertyError) as caught:
        libread.read(CASES / name)
    assert str(caught.value) == f"{CASES / message}"


@pytest.mark.parametrize(
    "name, message",
    [
        ("short_row.lib", "short_row.lib:16: rise_constraint has rows of 2, 1 values where its 2 x 2 points need 2 rows of 2"),
        ("long_index.lib", "long_index.lib:14: rise_constraint has 2 values where its 3 points need 3"),
        ("not_number.lib", "not_number.lib:9: cell_rise holds '0.1O', which is not a number"),
    ],
)
def test_garbled_tables(name, message):
    print(f"garbled table: {name}")
    library = libread.read(CASES / name)
    with pytest.raises(libread.LibertyError) as caught:
        library.tables()
    assert str(caught.value) == f"{CASES / message}"
    assert "\n" not in str(caught.value)


def test_missing_file(tmp_path):
    print("missing: no file")
    with pytest.raises(libread.LibertyError, match=r"none\.lib: cannot read: No such file or directory$"):
        libread.read(tmp_path / "none.lib")


def test_empty_file():
    print("missing: a file of one comment")
    with pytest.raises(libread.LibertyError, match=r"empty\.lib: no library group$"):
        libread.read(CASES / "empty.lib")


def test_missing_cell_and_pin():
    print("missing: cell and pin")
    library = libread.read(STANDIN)
    with pytest.raises(libread.LibertyError, match=r"standin_tt\.lib: no cell busk_sdff_2$"):
        library.cell("busk_sdff_2")
    with pytest.raises(libread.LibertyError, match=r"standin_tt\.lib:\d+: cell busk_sdff_1 has no pin DE$"):
        library.cell("busk_sdff_1").pin("DE")


def test_time_unit():
    print("time unit: 1 ps, none and an unknown one")
    library = libread.read(CASES / "points.lib")
    assert library.time_unit_ns == 0.001
    library.root.attributes["time_unit"] = "2ns"
    with pytest.raises(libread.LibertyError, match="unknown time_unit '2ns'"):
        library.time_unit_ns
    library.root.attributes.pop("time_unit")
    with pytest.raises(libread.LibertyError, match="library points has no time_unit"):
        library.time_unit_ns
