"""IBIS writer and reader tests."""

import datetime
import math

import numpy as np
import pytest

from odpad_ivwatch.ibis.model import MAX_LINE_LENGTH, IbisModel, IbisTable
from odpad_ivwatch.ibis.parse import IbisParseError, parse_number, read_ibs
from odpad_ivwatch.ibis.write import format_ibs, format_millivolts, format_number, write_ibs

FILE_NAME = "sky130_fd_io__top_gpiov2.ibs"


def make_table(keyword, millivolts, scale):
    voltages = np.array(millivolts, dtype=np.int64)
    base = scale * (voltages / 1000.0 + 0.123)
    columns = {"typ": base * 1.0, "min": base * 0.71, "max": base * 1.37}
    return IbisTable(keyword, voltages, columns)


def make_model(**changes):
    fields = dict(
        file_name=FILE_NAME,
        file_rev="1.0",
        date=str(datetime.date.today()),
        source=["I-V tables from ngspice sweeps of the sky130 pad netlist."],
        notes=["The max column is a 5.5 V operating point."],
        disclaimer=["For simulation only."],
        copyright=["Apache-2.0"],
        component="sky130_fd_io__top_gpiov2",
        manufacturer="sky130 PDK",
        pin_name="PAD",
        signal_name="PAD",
        model_name="gpiov2_io",
        model_type="I/O",
        polarity="Non-Inverting",
        enable="Active-Low",
        c_comp={"typ": 2.345e-12, "min": 2.1e-12, "max": 2.6e-12},
        voltage_range={"typ": 3.3, "min": 3.0, "max": 5.5},
        temperature_range={"typ": 25.0, "min": 100.0, "max": -40.0},
        vinl={"typ": 0.8, "min": 0.75, "max": 0.85},
        vinh={"typ": 2.0, "min": 1.9, "max": 2.1},
        tables=[
            make_table("Pulldown", [-3300, -1000, 0, 1650, 6600], 0.05),
            make_table("Pullup", [-3300, 0, 3300, 6600], -0.04),
            make_table("GND Clamp", [-3300, -500, 0], 1e-4),
            make_table("POWER Clamp", [-3300, -10, 0, 3300], -2e-6),
        ],
    )
    fields.update(changes)
    return IbisModel(**fields)


def write_text(folder, text, name=FILE_NAME):
    path = folder / name
    path.write_text(text)
    return path


def test_round_trip(tmp_path):
    print("writing and reading back a four-table model")
    model = make_model()
    path = tmp_path / FILE_NAME
    write_ibs(model, path)
    back = read_ibs(path)

    assert back.file_name == FILE_NAME
    assert back.component == model.component
    assert (back.pin_name, back.signal_name, back.model_name) == ("PAD", "PAD", "gpiov2_io")
    assert (back.model_type, back.polarity, back.enable) == ("I/O", "Non-Inverting", "Active-Low")
    assert back.notes == model.notes
    for name in ("c_comp", "voltage_range", "temperature_range", "vinl", "vinh"):
        for corner in ("typ", "min", "max"):
            expected = getattr(model, name)[corner]
            assert getattr(back, name)[corner] == pytest.approx(expected, rel=5e-4)

    keywords = [table.keyword for table in back.tables]
    assert keywords == ["Pulldown", "Pullup", "GND Clamp", "POWER Clamp"]
    for written, read in zip(model.tables, back.tables):
        assert read.voltage_mv.dtype == np.int64
        np.testing.assert_array_equal(read.voltage_mv, written.voltage_mv)
        for corner in ("typ", "min", "max"):
            np.testing.assert_allclose(read.columns[corner], written.columns[corner], rtol=5e-4)
    print("round trip matches to printed precision")


def test_na_rows_and_columns(tmp_path):
    print("checking NA inside a column and NA columns")
    table = make_table("GND Clamp", [-3300, -500, 0], 1e-4)
    table.columns["min"] = np.array([1e-3, math.nan, 2e-3])
    table.columns["max"] = None
    model = make_model()
    model.tables[2] = table
    path = tmp_path / FILE_NAME
    write_ibs(model, path)
    read = read_ibs(path).tables[2]
    assert math.isnan(read.columns["min"][1])
    assert read.columns["max"] is None


def test_number_formatting():
    print("checking number formatting against worked values")
    assert format_number(1.234e-3) == "1.234m"
    assert format_number(-3.3675) == "-3.368"
    assert format_number(0.0) == "0"
    assert format_number(56.78e-6) == "56.78u"
    assert format_number(1.0) == "1.000"
    assert format_number(999.96) == "1.000k"
    assert format_number(math.nan) == "NA"
    assert format_millivolts(10) == "10.00m"
    assert format_millivolts(-3300) == "-3.300"
    assert format_millivolts(1000) == "1.000"
    assert format_millivolts(0) == "0"


def test_suffix_parsing():
    print("checking SI suffixes and units")
    assert parse_number("1M") == pytest.approx(1e6)
    assert parse_number("1m") == pytest.approx(1e-3)
    assert parse_number("1.2mA") == pytest.approx(1.2e-3)
    assert parse_number("3.3V") == pytest.approx(3.3)
    assert parse_number("2pF") == pytest.approx(2e-12)
    assert parse_number("2f") == pytest.approx(2e-15)
    assert parse_number("2F") == pytest.approx(2.0)
    assert parse_number("-4.5e-3") == pytest.approx(-4.5e-3)
    assert parse_number("7k") == pytest.approx(7e3)
    for text in ("1.2x", "1meg", "abc", "1.2.3"):
        with pytest.raises(ValueError):
            parse_number(text)


def test_writer_refusals(tmp_path):
    print("checking writer refusals")
    long_table = IbisTable(
        "Pulldown",
        np.arange(101, dtype=np.int64) * 10,
        {"typ": np.ones(101), "min": None, "max": None},
    )
    short_table = IbisTable(
        "Pulldown",
        np.array([0], dtype=np.int64),
        {"typ": np.ones(1), "min": None, "max": None},
    )
    na_first = make_table("Pulldown", [-3300, 0, 3300], 0.05)
    na_first.columns["min"][0] = math.nan
    no_typ = make_table("Pulldown", [-3300, 0, 3300], 0.05)
    no_typ.columns["typ"] = None
    for table in (long_table, short_table, na_first, no_typ):
        model = make_model()
        model.tables[0] = table
        with pytest.raises(ValueError):
            format_ibs(model)

    for name in ("Upper.ibs", "x" * 37 + ".ibs"):
        with pytest.raises(ValueError):
            format_ibs(make_model(file_name=name))


def test_lines_are_wrapped():
    print("checking that no line is longer than 80 characters")
    long_name = "a_signal_name_longer_than_its_column"
    text = format_ibs(make_model(signal_name=long_name))
    assert f" {long_name} gpiov2_io" in text
    words = "The pullup is written against Vcc as IBIS defines it for the sky130 pad. " * 6
    text = format_ibs(make_model(source=[words], notes=[words, words]))
    assert max(len(line) for line in text.splitlines()) <= 80
    assert "Vcc as IBIS" in text

    with pytest.raises(ValueError):
        format_ibs(make_model(notes=["x" * 81]))


def test_write_replaces_atomically(tmp_path):
    print("checking that write_ibs replaces an old file and leaves no temporary")
    path = tmp_path / FILE_NAME
    path.write_text("old\n")
    write_ibs(make_model(), path)
    assert path.read_text().startswith("[IBIS Ver]")
    assert [entry.name for entry in tmp_path.iterdir()] == [FILE_NAME]

    with pytest.raises(ValueError):
        write_ibs(make_model(), tmp_path / "nokit_io.ibs")


@pytest.fixture
def good_text():
    return format_ibs(make_model())


def refuse(tmp_path, text, pattern, name=FILE_NAME):
    path = write_text(tmp_path, text, name)
    with pytest.raises(IbisParseError, match=pattern) as caught:
        read_ibs(path)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert message.startswith(f"{path}:")
    return message


def test_reader_accepts_writer_output(tmp_path, good_text):
    print("checking that the reader accepts the written text")
    read_ibs(write_text(tmp_path, good_text))


def test_reader_refuses_too_many_rows(tmp_path, good_text):
    print("checking the reader refuses 101 rows")
    rows = "\n".join(f"{format_millivolts(10 * index)}  1.000m  NA  NA" for index in range(101))
    text = good_text.replace("[Pulldown]\n", f"[Pulldown]\n{rows}\n", 1)
    refuse(tmp_path, text, "more than 100 rows")


def test_reader_refuses_one_row(tmp_path, good_text):
    print("checking the reader refuses a one-row table")
    start = good_text.index("[GND Clamp]")
    end = good_text.index("[POWER Clamp]")
    text = good_text[:start] + "[GND Clamp]\n0  1.000m  NA  NA\n\n" + good_text[end:]
    refuse(tmp_path, text, "at least 2 rows")


def test_reader_refuses_na_first_row(tmp_path, good_text):
    print("checking the reader refuses NA in a first row")
    start = good_text.index("[GND Clamp]")
    end = good_text.index("[POWER Clamp]")
    table = "[GND Clamp]\n-1.000  NA  1.000m  NA\n0  1.000m  2.000m  NA\n\n"
    message = refuse(tmp_path, good_text[:start] + table + good_text[end:], "first or last row")
    assert f":{good_text[:start].count(chr(10)) + 2}:" in message


def test_reader_refuses_bad_rows(tmp_path, good_text):
    print("checking the reader refuses bad columns, order and millivolts")
    start = good_text.index("[GND Clamp]")
    end = good_text.index("[POWER Clamp]")
    for rows, pattern in (
        ("-1.000  1m  1m\n0  1m  1m  1m\n", "4 columns"),
        ("0  1m  1m  1m\n-1.000  1m  1m  1m\n", "strictly increasing"),
        ("-1.0005  1m  1m  1m\n0  1m  1m  1m\n", "millivolts"),
        ("-1.000  1.2x  1m  1m\n0  1m  1m  1m\n", "suffix"),
    ):
        refuse(tmp_path, good_text[:start] + "[GND Clamp]\n" + rows + good_text[end:], pattern)


def test_reader_refuses_keywords(tmp_path, good_text):
    print("checking the reader refuses unknown and missing keywords")
    refuse(tmp_path, good_text.replace("[Package]", "[Packaging]"), "unknown keyword")

    start = good_text.index("[Pulldown]")
    end = good_text.index("[Pullup]")
    refuse(tmp_path, good_text[:start] + good_text[end:], r"missing \[Pulldown\]")

    text = good_text.replace("[Voltage Range]", "| [Voltage Range]")
    refuse(tmp_path, text, r"missing \[Voltage Range\]")
    refuse(tmp_path, good_text.replace("[End]\n", ""), r"missing \[End\]")


def test_reader_refuses_wrong_file_name(tmp_path, good_text):
    print("checking the reader refuses a [File Name] that is not the file's")
    refuse(tmp_path, good_text, "differs", name="nokit_io.ibs")


def test_reader_refuses_swapped_ranges(tmp_path, good_text):
    print("checking the reader refuses min and max exchanged in [Voltage Range]")
    line = next(line for line in good_text.splitlines() if line.startswith("[Voltage Range]"))
    swapped = line.replace("3.000", "X").replace("5.500", "3.000").replace("X", "5.500")
    refuse(tmp_path, good_text.replace(line, swapped), "min <= typ <= max")


def test_wrapped_bracket_is_refused():
    print("a note whose wrap would start a line with a bracket is refused")
    words = "The table ends flat at every corner so the clamps add up exactly once, here."
    note = words + " [GND Clamp] holds the rest."
    assert len(words) < MAX_LINE_LENGTH < len(note)
    with pytest.raises(ValueError, match="may not start with"):
        format_ibs(make_model(notes=[note]))
