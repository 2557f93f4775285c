"""Liberty writer and reader tests."""

import dataclasses
import math
import os
import re
import time
from pathlib import Path

import numpy as np
import pytest

from odpad_ivwatch.liberty.model import TABLE_NAMES, Cell, Library, PgPin, Pin, Table, Timing, cell_named, pin_named
from odpad_ivwatch.liberty.parse import LibertyParseError, capacitance_scale, read_library, time_scale
from odpad_ivwatch.liberty.table import interpolate
from odpad_ivwatch.liberty.write import format_library, write_library

CASE_FOLDER = Path(__file__).resolve().parents[1] / "cases" / "liberty"
KIT_FOLDER = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.ref"
KIT_IO_LIBRARY = KIT_FOLDER / "sg13g2_io" / "lib" / "sg13g2_io_typ_1p2V_3p3V_25C.lib"
KIT_STDCELL_LIBRARY = KIT_FOLDER / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
GENERATOR = "written by `ivwatch liberty ihp-sg13g2` of odpad_ivwatch from its own ngspice runs"
TEMPLATE = "delay_template_2x3"
SLEWS = [0.123456789, 2.5]
LOADS = [0.0244444444, 0.1, 0.24]


def make_table(offset):
    """A 2x3 table whose entries all differ, with more digits than the file keeps and one negative delay."""
    values = np.array([[-0.0123456789, 0.234567891, 0.345678912], [1.23456789, 2.34567891, 3.45678912]]) + offset
    return Table(list(SLEWS), list(LOADS), values, TEMPLATE)


def make_tables(offset):
    return {name: make_table(offset + 10.0 * number) for number, name in enumerate(TABLE_NAMES)}


def make_library(**changes):
    supplies = [
        PgPin("iovdd", "primary_power", "iovdd"),
        PgPin("iovss", "primary_ground", "iovss"),
        PgPin("vdd", "primary_power", "vdd"),
        PgPin("vss", "primary_ground", "vss"),
    ]
    input_pad = Cell(
        name="sg13g2_IOPadIn",
        area=14400,
        pg_pins=supplies,
        pins=[
            Pin("pad", "input", capacitance=0.2206571234, is_pad=True, related_power_pin="iovdd",
                related_ground_pin="iovss", input_voltage="pad", max_transition=3.5),
            Pin("p2c", "output", function="pad", related_power_pin="vdd", related_ground_pin="vss",
                output_voltage="core", max_capacitance=0.8135,
                timings=[Timing("pad", "combinational", "positive_unate", make_tables(0.0))]),
        ],
    )
    tristate_pad = Cell(
        name="sg13g2_IOPadTriOut16mA",
        area=14400,
        pg_pins=supplies,
        pins=[
            Pin("pad", "output", function="c2p", three_state="c2p_en'", capacitance=0.24106, is_pad=True,
                related_power_pin="iovdd", related_ground_pin="iovss", output_voltage="pad", max_capacitance=4.2,
                timings=[Timing("c2p_en", "three_state_enable", "positive_unate", make_tables(100.0))]),
            Pin("c2p", "input", capacitance=0.0274344, related_power_pin="vdd", related_ground_pin="vss",
                input_voltage="core", max_transition=2.5),
            Pin("c2p_en", "input", capacitance=0.0259441, related_power_pin="vdd", related_ground_pin="vss",
                input_voltage="core", max_transition=2.5),
        ],
        dont_use=False,
    )
    fields = dict(
        name="ivwatch_sg13g2_io_typ",
        comment="I/O pads of the ihp-sg13g2 kit",
        header={
            "delay_model": "table_lookup",
            "capacitive_load_unit": (1, "pf"),
            "time_unit": "1ns",
            "voltage_unit": "1V",
            "current_unit": "1uA",
            "input_threshold_pct_rise": 50,
            "input_threshold_pct_fall": 50,
            "output_threshold_pct_rise": 50,
            "output_threshold_pct_fall": 50,
            "slew_lower_threshold_pct_rise": 10,
            "slew_lower_threshold_pct_fall": 10,
            "slew_upper_threshold_pct_rise": 90,
            "slew_upper_threshold_pct_fall": 90,
            "nom_process": 1,
            "nom_temperature": 25,
            "nom_voltage": 1.2,
        },
        voltage_map={"vdd": 1.2, "iovdd": 3.3, "iovss": 0.0, "vss": 0.0},
        operating_conditions={"ivwatch_typ": {"process": 1, "temperature": 25, "voltage": 1.2}},
        templates={TEMPLATE: ("input_net_transition", "total_output_net_capacitance", [], [])},
        input_voltages={"pad": {"vih": 3.3, "vil": 0, "vimax": 3.3, "vimin": 0}},
        output_voltages={"pad": {"voh": 3.3, "vol": 0, "vomax": 3.3, "vomin": 0}},
        cells=[input_pad, tristate_pad],
    )
    fields.update(changes)
    return Library(**fields)


def six_digits(value):
    return float(f"{value:.6g}")


def assert_table_read_back(written, read, label):
    assert read.template == written.template, label
    assert read.index_1 == [six_digits(value) for value in written.index_1], label
    assert read.index_2 == [six_digits(value) for value in written.index_2], label
    expected = np.vectorize(six_digits)(written.values)
    np.testing.assert_array_equal(read.values, expected, err_msg=label)


def test_round_trip(tmp_path):
    print("writing two pad cells and reading them back")
    library = make_library()
    path = tmp_path / "ivwatch_sg13g2_io_typ.lib"
    write_library(library, path, GENERATOR)
    assert list(tmp_path.iterdir()) == [path]
    text = path.read_text()
    assert text.startswith(f"/*\n {GENERATOR}\n*/\n\nlibrary (ivwatch_sg13g2_io_typ) {{\n")
    back = read_library(path)

    # Compare the header
    assert back.name == library.name
    assert back.comment == library.comment
    assert back.header == library.header
    assert back.voltage_map == library.voltage_map
    assert back.operating_conditions == library.operating_conditions
    assert back.input_voltages == library.input_voltages
    assert back.output_voltages == library.output_voltages
    assert back.templates == library.templates
    assert capacitance_scale(back) == 1e-12
    assert time_scale(back) == 1e-9

    # Compare every cell, pin and table
    assert [cell.name for cell in back.cells] == ["sg13g2_IOPadIn", "sg13g2_IOPadTriOut16mA"]
    for written_cell, read_cell in zip(library.cells, back.cells):
        assert read_cell.pg_pins == written_cell.pg_pins
        assert (read_cell.area, read_cell.pad_cell, read_cell.dont_touch, read_cell.dont_use) == (
            written_cell.area, written_cell.pad_cell, written_cell.dont_touch, written_cell.dont_use)
        assert [pin.name for pin in read_cell.pins] == [pin.name for pin in written_cell.pins]
        for written_pin, read_pin in zip(written_cell.pins, read_cell.pins):
            for pin_field in dataclasses.fields(Pin):
                name = pin_field.name
                written_value = getattr(written_pin, name)
                if name == "timings":
                    continue
                if isinstance(written_value, float):
                    written_value = six_digits(written_value)
                assert getattr(read_pin, name) == written_value, f"{read_cell.name} {read_pin.name} {name}"
            assert len(read_pin.timings) == len(written_pin.timings)
            for written_timing, read_timing in zip(written_pin.timings, read_pin.timings):
                assert (read_timing.related_pin, read_timing.timing_type, read_timing.timing_sense) == (
                    written_timing.related_pin, written_timing.timing_type, written_timing.timing_sense)
                assert list(read_timing.tables) == list(TABLE_NAMES)
                for name, table in written_timing.tables.items():
                    assert_table_read_back(table, read_timing.tables[name], f"{read_pin.name} {name}")

    # Spot-check one value against its written text
    enable = pin_named(cell_named(back, "sg13g2_IOPadTriOut16mA"), "pad").timings[0]
    assert enable.timing_type == "three_state_enable" and enable.related_pin == "c2p_en"
    assert enable.tables["rise_transition"].values[0, 0] == 119.988
    assert enable.tables["cell_rise"].values[0, 0] == 99.9877
    assert '"0.123457, 2.5"' in text and '"0.0244444, 0.1, 0.24"' in text
    print("every value equals the written one to 6 significant digits")


def test_round_trip_of_template_with_indices(tmp_path):
    print("writing a template that fixes its indices, as the kit's libraries do")
    templates = {TEMPLATE: ("input_net_transition", "total_output_net_capacitance", list(SLEWS), list(LOADS))}
    library = make_library(templates=templates)
    path = tmp_path / "fixed.lib"
    write_library(library, path, GENERATOR)
    back = read_library(path)
    assert back.templates[TEMPLATE][2] == [six_digits(value) for value in SLEWS]
    assert back.templates[TEMPLATE][3] == [six_digits(value) for value in LOADS]


def library_with_table(table):
    library = make_library()
    library.cells[0].pins[1].timings[0].tables["cell_fall"] = table
    return library


@pytest.mark.parametrize(
    "table, message",
    [
        (Table(SLEWS, LOADS, np.ones((3, 2)), TEMPLATE), r"values have the shape \(3, 2\), .* need \(2, 3\)"),
        (Table(SLEWS, [0.1, 0.1, 0.24], np.ones((2, 3)), TEMPLATE), r"index_2 does not strictly increase"),
        (Table([2.5, 0.1], LOADS, np.ones((2, 3)), TEMPLATE), r"index_1 does not strictly increase"),
        (Table(SLEWS, LOADS, np.array([[1.0, 2.0, 3.0], [4.0, math.nan, 6.0]]), TEMPLATE),
         r"the value at \(1, 1\) is nan, not finite"),
        (Table(SLEWS, LOADS, np.ones((2, 3)), "delay_template_9x9"),
         r"the library defines no template delay_template_9x9"),
    ],
    ids=["shape", "index_2 repeats", "index_1 falls", "nan", "unknown template"],
)
def test_writer_refuses_a_bad_table(tmp_path, table, message):
    print(f"writing a table that the writer must refuse: {message}")
    library = library_with_table(table)
    path = tmp_path / "bad.lib"
    path.write_text("an older file\n")
    with pytest.raises(ValueError, match=message) as caught:
        write_library(library, path, GENERATOR)
    assert "cell sg13g2_IOPadIn pin p2c related pin pad cell_fall" in str(caught.value)
    assert not path.exists()
    print("refused, and no file is left behind")


def test_writer_refuses_a_template_of_other_length():
    print("writing a 2x3 table on a template of 7 by 6 points")
    templates = {TEMPLATE: ("input_net_transition", "total_output_net_capacitance", [1, 2, 3, 4, 5, 6, 7],
                            [1, 2, 3, 4, 5, 6])}
    with pytest.raises(ValueError, match="template delay_template_2x3 has 7 points in index_1, the table 2"):
        format_library(make_library(templates=templates), GENERATOR)


def test_writer_refuses_an_index_that_rounding_merges():
    print("writing an index whose two points agree to 6 significant digits")
    table = Table([0.1, 0.1000001], LOADS, np.ones((2, 3)), TEMPLATE)
    with pytest.raises(ValueError, match="index_1 does not strictly increase"):
        format_library(library_with_table(table), GENERATOR)


def test_writer_refuses_a_blank_generator():
    print("writing a library without naming what wrote it")
    with pytest.raises(ValueError, match="generator text is empty"):
        format_library(make_library(), " \n")


def test_writer_refuses_a_missing_unit():
    print("writing a library without its time unit")
    library = make_library()
    del library.header["time_unit"]
    with pytest.raises(ValueError, match="gives no time_unit"):
        format_library(library, GENERATOR)


def test_small_case_reads():
    print("reading the hand-written library with a template-only table, a 1-D table and a scalar table")
    library = read_library(CASE_FOLDER / "small.lib")
    assert capacitance_scale(library) == 1e-15
    assert time_scale(library) == 1e-12
    assert library.voltage_map == {"vdd": 1.2, "vss": 0.0}
    cell = cell_named(library, "small_buffer")
    assert (cell.area, cell.pad_cell, cell.dont_touch, cell.dont_use) == (12.5, False, True, False)
    assert pin_named(cell, "A").capacitance == 2.5
    timing = pin_named(cell, "Y").timings[0]
    assert (timing.related_pin, timing.timing_type, timing.timing_sense) == ("A", None, "positive_unate")
    assert set(timing.tables) == {"cell_rise", "cell_fall", "rise_transition"}

    # The 2x3 table takes both indices from its template
    rise = timing.tables["cell_rise"]
    assert (rise.index_1, rise.index_2) == ([10.0, 200.0], [5.0, 50.0, 500.0])
    np.testing.assert_array_equal(rise.values, [[11, 12, 13], [21, 22, 23]])
    assert interpolate(rise, 200.0, 50.0) == 22.0

    # A 1-D table keeps its one row as a column
    fall = timing.tables["cell_fall"]
    assert (fall.index_1, fall.index_2, fall.values.shape) == ([10.0, 100.0, 1000.0], [], (3, 1))
    assert interpolate(fall, 100.0, 0.0) == 32.0

    # A scalar table is 1x1 without indices
    scalar = timing.tables["rise_transition"]
    assert (scalar.index_1, scalar.index_2, scalar.values.tolist()) == ([], [], [[-4.5]])


def test_small_case_rewritten(tmp_path):
    print("writing the hand-written library out again, with its 1-D and scalar tables")
    library = read_library(CASE_FOLDER / "small.lib")
    library.templates["scalar"] = ("input_net_transition", None, [], [])
    path = tmp_path / "small_copy.lib"
    write_library(library, path, GENERATOR)
    back = read_library(path)
    written = pin_named(cell_named(library, "small_buffer"), "Y").timings[0].tables
    read = pin_named(cell_named(back, "small_buffer"), "Y").timings[0].tables
    assert list(read) == list(written)
    for name, table in written.items():
        assert_table_read_back(table, read[name], name)
    assert 'values ( \\\n            "31, 32, 33" \\\n' in path.read_text()


@pytest.mark.parametrize(
    "name, line, message",
    [
        ("row_short.lib", 47, r"cell small_buffer pin Y related pin A cell_rise values have rows of \[3, 2\] numbers"),
        ("unterminated_group.lib", 66, r"group library opened at line 2 is not closed"),
        ("missing_semicolon.lib", 26, r"missing semicolon after attribute area"),
        ("unterminated_string.lib", 3, r"unterminated string"),
        ("stray_brace.lib", 10, r"'voltage_map' after the end of the library group"),
    ],
)
def test_reader_refuses_a_garbled_file(name, line, message):
    print(f"reading {name}, which must fail at line {line}")
    path = CASE_FOLDER / name
    with pytest.raises(LibertyParseError, match=rf"^{re.escape(str(path))}:{line}: {message}"):
        read_library(path)


def test_reader_refuses_garbled_text(tmp_path):
    print("reading a number that is not one, a stray token and a values row of the wrong count")
    small = (CASE_FOLDER / "small.lib").read_text()
    cases = [
        (small.replace("capacitance : 2.5;", "capacitance : 2.5x;"), 38, "pin A capacitance is '2.5x', not a number"),
        (small.replace("    area : 12.5;", "    area : 12.5;\n    ;"), 27,
         "expected an attribute or group name, found ';'"),
        (small.replace('"31, 32, 33"', '"31, 32"'), 53, r"cell_fall values have rows of \[2\] numbers"),
        (small.replace('"11, 12, 13", \\', '"11, 12, nan", \\'), 47, "cell_rise values is 'nan', not a number"),
        (small.replace("/* A small", "/ A small"), 1, r"expected : or \( after /"),
        (small + "/* an open comment\n", 68, "unterminated comment"),
    ]
    for number, (text, line, message) in enumerate(cases):
        path = tmp_path / f"garbled_{number}.lib"
        path.write_text(text)
        with pytest.raises(LibertyParseError, match=rf"^{re.escape(str(path))}:{line}: .*{message}"):
            read_library(path)


def test_missing_file_fails(tmp_path):
    print("reading a file that is not there")
    path = tmp_path / "nokit" / "nokit_typ.lib"
    with pytest.raises(LibertyParseError, match=rf"^{re.escape(str(path))}: cannot read the file"):
        read_library(path)


def test_units_refused():
    print("refusing capacitance and time units the project does not take")
    library = make_library()
    library.header["capacitive_load_unit"] = (1, "nf")
    with pytest.raises(ValueError, match="capacitance unit nf, not ff or pf"):
        capacitance_scale(library)
    library.header["time_unit"] = "1fortnight"
    with pytest.raises(ValueError, match="time unit '1fortnight'"):
        time_scale(library)
    del library.header["capacitive_load_unit"]
    with pytest.raises(ValueError, match="gives no capacitive_load_unit"):
        capacitance_scale(library)
    library.header["capacitive_load_unit"] = (1, "ff")
    library.header["time_unit"] = "1ps"
    assert (capacitance_scale(library), time_scale(library)) == (1e-15, 1e-12)


def test_kit_io_library():
    print(f"reading the kit's io library {KIT_IO_LIBRARY}")
    start = time.perf_counter()
    library = read_library(KIT_IO_LIBRARY)
    elapsed = time.perf_counter() - start
    print(f"read {len(library.cells)} cells in {elapsed:.3f} s")
    assert elapsed < 2.0
    assert capacitance_scale(library) == 1e-12
    assert time_scale(library) == 1e-9

    # Find the pads and their pins
    names = [cell.name for cell in library.cells]
    for name in ("sg13g2_IOPadIn", "sg13g2_IOPadOut16mA", "sg13g2_IOPadInOut16mA"):
        assert name in names
    pad_in = cell_named(library, "sg13g2_IOPadIn")
    assert [pin.name for pin in pad_in.pins] == ["p2c", "pad"]
    assert [pin.name for pin in cell_named(library, "sg13g2_IOPadOut16mA").pins] == ["pad", "c2p"]
    inout = cell_named(library, "sg13g2_IOPadInOut16mA")
    assert [pin.name for pin in inout.pins] == ["pad", "p2c", "c2p", "c2p_en"]
    assert [pg_pin.name for pg_pin in pad_in.pg_pins] == ["iovdd", "iovss", "vdd", "vss"]

    # Check the input pad's capacitance and its pad-to-p2c timing
    pad = pin_named(pad_in, "pad")
    assert (pad.direction, pad.is_pad, pad.capacitance, pad.max_transition) == ("input", True, 0.220657, 3.5)
    timing = pin_named(pad_in, "p2c").timings[0]
    assert (timing.related_pin, timing.timing_type, timing.timing_sense) == ("pad", "combinational", "positive_unate")
    rise = timing.tables["cell_rise"]
    assert rise.template == "delay_template_7x6_16"
    assert rise.values[0, 0] == 0.0829273
    assert (rise.index_1[0], rise.index_1[-1], rise.index_2[0], rise.index_2[-1]) == (0.12, 3.5, 0.024, 0.24)
    assert rise.values.shape == (7, 6)
    assert timing.tables["cell_fall"].values[6, 5] == 2.38737

    # Interpolate midway in the first cell: (0.0829273 + 0.101695 + 0.0829283 + 0.101696) / 4
    assert interpolate(rise, 0.18, 0.036) == pytest.approx(0.09231165, rel=1e-12)

    # Check the three-state pad's timing groups
    timings = pin_named(inout, "pad").timings
    assert pin_named(inout, "pad").three_state == "c2p_en'"
    assert [(timing.related_pin, timing.timing_type, timing.timing_sense) for timing in timings] == [
        ("c2p", "combinational", "positive_unate"),
        ("c2p_en", "three_state_disable", "negative_unate"),
        ("c2p_en", "three_state_enable", "positive_unate"),
    ]

    # The analog pad's tables leave their indices to the template
    analog = pin_named(cell_named(library, "sg13g2_IOPadAnalog"), "pad").timings[0].tables["cell_rise"]
    assert (analog.index_1, analog.index_2, analog.values.tolist()) == ([10.0, 200.0], [500.0, 30000.0],
                                                                         [[1000.0, 1000.0], [1000.0, 1000.0]])


def test_kit_io_library_rewritten(tmp_path):
    print("writing the kit's io library out again and reading it back")
    library = read_library(KIT_IO_LIBRARY)
    path = tmp_path / "copy.lib"
    write_library(library, path, GENERATOR)
    back = read_library(path)
    assert back.header == library.header
    for cell, read_cell in zip(library.cells, back.cells, strict=True):
        for pin, read_pin in zip(cell.pins, read_cell.pins, strict=True):
            for timing, read_timing in zip(pin.timings, read_pin.timings, strict=True):
                for name, table in timing.tables.items():
                    np.testing.assert_array_equal(read_timing.tables[name].values, table.values)


def test_kit_stdcell_library():
    print(f"reading the kit's standard-cell library {KIT_STDCELL_LIBRARY}")
    start = time.perf_counter()
    library = read_library(KIT_STDCELL_LIBRARY)
    print(f"read {len(library.cells)} cells in {time.perf_counter() - start:.3f} s")
    inverter = cell_named(library, "sg13g2_inv_1")
    timing = pin_named(inverter, "Y").timings[0]
    assert (timing.related_pin, timing.timing_sense) == ("A", "negative_unate")
    assert timing.tables["cell_rise"].values.shape == (7, 7)
    assert library.templates["mpw_CONSTRAINT_4x4"][1:] == (None, [0.0186, 0.51636, 1.263, 2.5074], [])
