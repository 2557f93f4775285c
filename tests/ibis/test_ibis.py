"""IBIS writer and reader tests."""

import dataclasses
import datetime
import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from odpad_ivwatch.ibis.model import (
    MAX_LINE_LENGTH,
    MODEL_FIELDS,
    IbisModel,
    IbisRamp,
    IbisTable,
    IbisWaveform,
    ModelSelector,
    all_models,
    model_from_json,
    model_named,
    model_to_json,
)
from odpad_ivwatch.ibis.parse import IbisParseError, parse_femtoseconds, parse_number, read_ibs, read_tables
from odpad_ivwatch.ibis.write import (
    format_femtoseconds,
    format_ibs,
    format_millivolts,
    format_number,
    write_ibs,
)

FILE_NAME = "sky130_fd_io__top_gpiov2.ibs"
CASE_FOLDER = Path(__file__).resolve().parents[1] / "cases" / "ibis"


def load_generator():
    spec = importlib.util.spec_from_file_location("ibis_case_generator", CASE_FOLDER / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = load_generator()


def make_ramp():
    return IbisRamp(
        r_load=50.0,
        rising={"typ": (1.5123, 623.45e-12), "min": (1.3361, 918.27e-12), "max": (1.7134, 401.73e-12)},
        falling={"typ": (1.4987, 587.11e-12), "min": (1.3242, 866.55e-12), "max": (1.7026, 377.38e-12)},
    )


def make_table(keyword, millivolts, scale):
    voltages = np.array(millivolts, dtype=np.int64)
    base = scale * (voltages / 1000.0 + 0.123)
    columns = {"typ": base * 1.0, "min": base * 0.71, "max": base * 1.37}
    return IbisTable(keyword, voltages, columns)


def make_waveform(edge, v_fixture, scale):
    times = np.array([0, 12345700, 40000000, 123456789], dtype=np.int64)
    typical = np.array([0.123456, 1.234567, 2.345678, 3.210987]) * scale
    columns = {"typ": typical, "min": typical * 0.9, "max": typical * 1.1}
    return IbisWaveform(edge, 50.0, {"typ": v_fixture, "min": v_fixture * 0.9, "max": v_fixture * 1.1}, times, columns)


def make_waveforms():
    return [
        make_waveform("rising", 0.0, 1.0),
        make_waveform("falling", 0.0, 0.5),
        make_waveform("rising", 3.3, 0.8),
        make_waveform("falling", 3.3, 0.7),
    ]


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
        ramp=make_ramp(),
        waveforms=make_waveforms(),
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


# Committed reader cases
def refused_line(path, start):
    lines = path.read_bytes().decode("latin-1").split("\n")
    if lines[-1] == "":
        lines.pop()
    if start is None:
        return len(lines)
    return next(number for number, line in enumerate(lines, start=1) if line.startswith(start))


ALL_CASES = generator.CASES + generator.SELECTOR_CASES + generator.INPUT_CASES + generator.TERMINATOR_CASES


@pytest.mark.parametrize("case", ALL_CASES, ids=[case[0] for case in ALL_CASES])
def test_case_file_is_refused(case):
    name, _, pattern, start = case
    path = CASE_FOLDER / name
    line = refused_line(path, start)
    print(f"checking that {name} is refused at line {line} with /{pattern}/")
    with pytest.raises(IbisParseError) as caught:
        read_ibs(path)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert re.search(pattern, message)
    assert message.startswith(f"{path}:{line}: ")


def test_case_names_follow_ibis():
    print("checking that every case file is named as IBIS allows and holds its own name")
    for name, _, _, _ in ALL_CASES:
        assert name == name.lower() and name.endswith(".ibs")
        assert len(name.removesuffix(".ibs")) <= 40
        text = (CASE_FOLDER / name).read_bytes().decode("latin-1")
        file_name = re.search(r"^\[File Name\] +(\S+)", text, re.MULTILINE)
        if name == "wrong_file_name.ibs":
            assert file_name.group(1) != name
        elif file_name:
            assert file_name.group(1) == name


def test_good_case_reads():
    print("checking that good.ibs reads without error")
    model = read_ibs(CASE_FOLDER / "good.ibs")
    assert (model.component, model.model_name) == ("nokit_pad", "nokit_io")
    assert [table.keyword for table in model.tables] == ["Pulldown", "Pullup", "GND Clamp", "POWER Clamp"]
    assert model.ramp is not None


def test_cases_match_generator(tmp_path):
    print("checking that the generator gives the committed case files byte for byte")
    names = generator.generate(tmp_path)
    committed = sorted(path.name for path in CASE_FOLDER.glob("*.ibs"))
    assert committed == names
    for name in names:
        assert (tmp_path / name).read_bytes() == (CASE_FOLDER / name).read_bytes(), name
    print(f"  {len(names)} files match")


# Ramp
def test_ramp_reads_back_to_printed_precision(tmp_path):
    print("checking that the written [Ramp] reads back to 4 significant digits")
    model = make_model()
    path = tmp_path / FILE_NAME
    write_ibs(model, path)
    text = path.read_text()
    assert "R_load = 50.00\n" in text
    assert "dV/dt_r             1.512/623.5p   1.336/918.3p   1.713/401.7p" in text
    back = read_ibs(path).ramp
    assert back.r_load == 50.0
    for edge in ("rising", "falling"):
        for corner in ("typ", "min", "max"):
            for read, written in zip(getattr(back, edge)[corner], getattr(model.ramp, edge)[corner]):
                assert format_number(read) == format_number(written)
                assert read == pytest.approx(written, rel=5e-4)


def test_ramp_na_min_and_max(tmp_path):
    print("checking that NA min and max in [Ramp] read back as None")
    ramp = make_ramp()
    ramp.rising["min"] = None
    ramp.falling["max"] = None
    path = tmp_path / FILE_NAME
    write_ibs(make_model(ramp=ramp), path)
    assert "1.512/623.5p   NA             1.713/401.7p" in path.read_text()
    back = read_ibs(path).ramp
    assert back.rising["min"] is None and back.falling["max"] is None
    assert back.rising["max"] is not None and back.falling["min"] is not None


def test_ramp_r_load(tmp_path, good_text):
    print("checking that R_load defaults to 50 ohm and is read when given")
    path = write_text(tmp_path, good_text.replace("R_load = 50.00\n", ""))
    assert read_ibs(path).ramp.r_load == 50.0
    path = write_text(tmp_path, good_text.replace("R_load = 50.00", "R_load = 300ohms"))
    assert read_ibs(path).ramp.r_load == 300.0
    falling = next(line for line in good_text.split("\n") if line.startswith("dV/dt_f"))
    text = good_text.replace("R_load = 50.00\n", "").replace(falling, falling + "\nR_load = 75")
    assert read_ibs(write_text(tmp_path, text)).ramp.r_load == 75.0
    refuse(tmp_path, good_text.replace("R_load = 50.00", "R_load = -50"), "R_load must be positive")
    refuse(tmp_path, good_text.replace("R_load = 50.00", "R_load = 50.00\nR_load = 50.00"),
           "R_load is given twice")


def test_writer_refuses_bad_ramps():
    print("checking that the writer refuses a missing, NA or non-positive ramp")
    with pytest.raises(ValueError, match=r"needs a \[Ramp\]"):
        format_ibs(make_model(ramp=None))
    for edge, corner, value, pattern in (
        ("rising", "typ", None, "typ may not be NA"),
        ("rising", "min", (0.0, 1e-9), "dV must be positive"),
        ("falling", "max", (1.0, -1e-9), "dt must be positive"),
        ("falling", "typ", (1.0, math.inf), "dt must be positive"),
        ("rising", "max", (math.nan, 1e-9), "dV must be positive"),
        ("rising", "max", (1.0,), r"must be \(dV, dt\)"),
    ):
        ramp = make_ramp()
        getattr(ramp, edge)[corner] = value
        with pytest.raises(ValueError, match=pattern):
            format_ibs(make_model(ramp=ramp))
    for r_load in (0.0, -50.0, math.nan, None):
        with pytest.raises(ValueError, match="R_load"):
            format_ibs(make_model(ramp=dataclasses.replace(make_ramp(), r_load=r_load)))


def test_writer_refuses_model_fields():
    print("checking that the writer refuses what the reader would refuse in [Model]")
    for changes, pattern in (
        ({"model_type": "Bidirectional"}, "unknown Model_type"),
        ({"model_type": "I/O_diff"}, "cannot write a Model_type I/O_diff"),
        ({"model_type": "Series"}, "cannot write a Model_type Series"),
        ({"polarity": "Inverted"}, "Polarity 'Inverted'"),
        ({"enable": "Low"}, "Enable 'Low'"),
    ):
        with pytest.raises(ValueError, match=pattern):
            format_ibs(make_model(**changes))


def make_input_model():
    model = make_model(model_type="Input", polarity="", enable="", ramp=None, waveforms=[])
    model.tables = model.tables[2:]
    return model


def test_input_model_round_trip(tmp_path):
    print("checking that an Input model is written with its clamps alone and reads back")
    model = make_input_model()
    path = tmp_path / FILE_NAME
    write_ibs(model, path)
    text = path.read_text()
    for absent in ("Polarity", "Enable", "[Pulldown]", "[Pullup]", "[Ramp]", "Waveform]"):
        assert absent not in text, absent
    back = read_ibs(path)
    assert (back.model_type, back.polarity, back.enable, back.ramp) == ("Input", "", "", None)
    assert [table.keyword for table in back.tables] == ["GND Clamp", "POWER Clamp"]
    assert back.waveforms == []
    assert format_ibs(model_from_json(model_to_json(back))) == text


def test_writer_refuses_driver_parts_on_input():
    print("checking that an Input model may hold no [Pulldown], [Pullup], [Ramp] or waveform")
    for changes, pattern in (
        ({"tables": make_model().tables}, r"may not hold a \[Pulldown\] table"),
        ({"ramp": make_ramp()}, r"may not hold a \[Ramp\]"),
        ({"waveforms": make_waveforms()}, "may not hold waveforms"),
        ({"polarity": "Inverted"}, "Polarity 'Inverted'"),
    ):
        model = make_input_model()
        for name, value in changes.items():
            setattr(model, name, value)
        with pytest.raises(ValueError, match=pattern):
            format_ibs(model)
    model = make_input_model()
    model.tables = model.tables[:1]
    with pytest.raises(ValueError, match=r"needs the tables \['POWER Clamp'\]"):
        format_ibs(model)


# Terminator
def make_terminator_model():
    model = make_input_model()
    model.model_type = "Terminator"
    model.vinl = dict.fromkeys(("typ", "min", "max"), math.nan)
    model.vinh = dict(model.vinl)
    return model


def test_terminator_round_trip(tmp_path):
    print("checking that a Terminator is written with its clamps and C_comp alone and reads back")
    model = make_terminator_model()
    path = tmp_path / FILE_NAME
    write_ibs(model, path)
    text = path.read_text()
    for absent in ("Vinl", "Vinh", "[Model Spec]", "Polarity", "Enable", "[Pulldown]", "[Pullup]", "[Ramp]",
                   "Waveform]"):
        assert absent not in text, absent
    back = read_ibs(path)
    assert (back.model_type, back.ramp, back.waveforms) == ("Terminator", None, [])
    assert [table.keyword for table in back.tables] == ["GND Clamp", "POWER Clamp"]
    assert all(math.isnan(back.vinl[corner]) and math.isnan(back.vinh[corner]) for corner in ("typ", "min", "max"))
    assert back.c_comp == pytest.approx(model.c_comp, rel=1e-12)
    assert format_ibs(model_from_json(model_to_json(back))) == text


@pytest.mark.parametrize("keyword", ["Pulldown", "Pullup", "Ramp", "waveforms", "Vinl", "Vinh"])
def test_writer_refuses_on_terminator(keyword):
    print(f"checking that the writer refuses {keyword} in a Terminator, naming the model")
    model = make_terminator_model()
    if keyword in ("Pulldown", "Pullup"):
        model.tables = [table for table in make_model().tables if table.keyword == keyword] + model.tables
        pattern = rf"\[Model\] gpiov2_io: a Terminator model may not hold a \[{keyword}\] table"
    elif keyword == "Ramp":
        model.ramp = make_ramp()
        pattern = r"\[Model\] gpiov2_io: a Terminator model may not hold a \[Ramp\]"
    elif keyword == "waveforms":
        model.waveforms = make_waveforms()
        pattern = r"\[Model\] gpiov2_io: a Terminator model may not hold waveforms"
    else:
        setattr(model, keyword.lower(), {"typ": math.nan, "min": 0.8, "max": math.nan})
        pattern = rf"\[Model\] gpiov2_io: a Terminator model has no input thresholds, so it may not hold {keyword} \(min\)"
    with pytest.raises(ValueError, match=pattern):
        format_ibs(model)


@pytest.mark.parametrize("corner", ["typ", "min", "max"])
@pytest.mark.parametrize("gap_v", [0.0, -1e-4, 1e-4])
def test_writer_refuses_vinl_at_or_above_vinh(corner, gap_v):
    print(f"Vinh - Vinl = {gap_v * 1000:g} mV in the {corner} column")
    model = make_input_model()
    model.vinl = dict(model.vinl, **{corner: 0.5893})
    model.vinh = dict(model.vinh, **{corner: 0.5893 + gap_v})
    if gap_v > 0:
        format_ibs(model)
        return
    with pytest.raises(ValueError, match=rf"\[Model\] gpiov2_io: Vinl 0\.5893 V is not below Vinh [0-9.]+ V in the "
                                         rf"{corner} column"):
        format_ibs(model)


def test_clamps_are_optional_for_the_reader(tmp_path, good_text):
    print("checking that the reader, like IBIS, does not require the clamp tables")
    start = good_text.index("[GND Clamp]")
    end = good_text.index("[Ramp]")
    back = read_ibs(write_text(tmp_path, good_text[:start] + good_text[end:]))
    assert [table.keyword for table in back.tables] == ["Pulldown", "Pullup"]


# Limits just past each edge
def test_reader_accepts_100_rows(tmp_path, good_text):
    print("checking the reader takes a table of exactly 100 rows")
    lines = good_text.split("\n")
    first = lines.index("[GND Clamp]") + 2
    last = lines.index("", first)
    lines[first:last] = [f"{10 * (index - 100)}m  1.000m  NA  NA" for index in range(99)] + ["0  1.000m  NA  NA"]
    table = read_ibs(write_text(tmp_path, "\n".join(lines))).tables[2]
    assert len(table.voltage_mv) == 100


def test_line_length_limit(tmp_path, good_text):
    print("checking that a line of 120 characters passes and one of 121 fails")
    for length, passes in ((120, True), (121, False)):
        text = good_text.replace("[Notes]\n", "[Notes]\n" + "n" * length + "\n")
        if passes:
            assert read_ibs(write_text(tmp_path, text)).notes[0] == "n" * length
        else:
            refuse(tmp_path, text, "121 characters, more than the IBIS limit of 120")
    text = good_text.replace("[Notes]\n", "[Notes]\n" + "| " + "c" * 118 + "\r\n")
    read_ibs(write_text(tmp_path, text))


def test_ranges_in_both_orders(tmp_path):
    print("checking unequal range values in the right and the swapped order")
    path = tmp_path / FILE_NAME
    for name, right, swapped, pattern in (
        ("voltage_range", {"typ": 3.3, "min": 3.0, "max": 3.6},
         {"typ": 3.3, "min": 3.6, "max": 3.0}, "min <= typ <= max"),
        ("voltage_range", {"typ": 3.3, "min": 3.0, "max": 3.6},
         {"typ": 3.0, "min": 3.3, "max": 3.6}, "min <= typ <= max"),
        ("temperature_range", {"typ": 25.0, "min": 100.0, "max": -40.0},
         {"typ": 25.0, "min": -40.0, "max": 100.0}, "min >= typ >= max"),
        ("temperature_range", {"typ": 25.0, "min": 100.0, "max": -40.0},
         {"typ": 100.0, "min": 25.0, "max": -40.0}, "min >= typ >= max"),
    ):
        write_ibs(make_model(**{name: right}), path)
        assert getattr(read_ibs(path), name) == pytest.approx(right)
        write_ibs(make_model(**{name: swapped}), path)
        with pytest.raises(IbisParseError, match=pattern):
            read_ibs(path)
        print(f"  {name} {right} passes, {swapped} fails")


def test_name_limits():
    print("checking the [Pin] and [Model] name limits in the writer")
    for field, value in (("pin_name", "A1234"), ("model_name", "m" * 40), ("signal_name", "s" * 40)):
        assert value in format_ibs(make_model(**{field: value})).split()
    for field, value in (("pin_name", "A12345"), ("model_name", "m" * 41), ("signal_name", "s" * 41)):
        with pytest.raises(ValueError, match="longer than the IBIS limit"):
            format_ibs(make_model(**{field: value}))


def test_reader_refuses_more(tmp_path):
    print("checking further refusals of the reader")
    good_text = format_ibs(make_model(waveforms=[]))
    pin_row = next(line for line in good_text.split("\n") if line.startswith("PAD "))
    for old, new, pattern in (
        ("Polarity            Non-Inverting", "Polarity            Inverted", "Polarity Inverted"),
        ("Model_type          I/O", "Model_type          I/O_diff", r"needs an \[External Model\]"),
        ("Model_type          I/O", "Model_type          Series", r"Vinl is not allowed in a Series model"),
        ("Model_type          I/O", "Model_type          Bidirectional", "unknown Model_type"),
        ("Enable              Active-Low", "Enable              Active-Low\nC_comp 1p 1p 1p",
         "C_comp is given twice"),
        (pin_row, pin_row.replace("PAD     PAD", "PAD123  PAD"), "pin name PAD123 is longer than 5"),
        (pin_row, pin_row + "\n" + pin_row, "pin PAD is given twice"),
        ("R_pin L_pin C_pin", "R_pin L_pin", "needs the columns signal_name model_name"),
        ("[Model Spec]\n", "[Model Spec]\nVswing 1 1 1\n", r"unknown \[Model Spec\] subparameter"),
        ("[Package]", "[Package] 0", r"\[Package\] takes nothing on its own line"),
        ("[Component]         ", "[Component]\n", r"\[Component\] needs a value"),
        ("[File Name]         ", "[File Name]\n", r"\[File Name\] needs a value"),
        ("[Ramp]", "[Ramp]\ndV/dt_x 1/1n 1/1n 1/1n", r"cannot read the \[Ramp\] line"),
        ("[Disclaimer]", "[Disclaimer]\nbell \a", "control character"),
        ("[Notes]", "[Comment Char] a_char\n[Notes]", "cannot be a comment character"),
        ("[Notes]", "[Comment Char] #\n[Notes]", r"cannot read '\[Comment Char\] #'"),
        ("[Voltage Range]     3.300", "[Voltage Range]     3.300 V", "stands apart"),
        ("[End]\n", "[End]\n[Comment Char] #_char\n", r"text after \[End\]"),
    ):
        text = good_text.replace(old, new, 1)
        assert text != good_text, old
        refuse(tmp_path, text, pattern)

    # a Series model without thresholds still may not hold a driver's table
    series = good_text.replace("Model_type          I/O", "Model_type          Series", 1)
    series = re.sub(r"(?m)^Vin[lh] .*\n", "", series)
    series = re.sub(r"(?ms)^\[Model Spec\]\n.*?\n\n", "", series)
    refuse(tmp_path, series, r"\[Model\] gpiov2_io: \[Pulldown\] is not allowed in a Series model")


def test_reader_refuses_series_on_pin(tmp_path):
    print("checking that a [Pin] may not name a Series model")
    text = format_ibs(make_input_model()).replace("Model_type          Input", "Model_type          Series")
    text = re.sub(r"(?ms)^\[Model Spec\]\n.*?\n\n", "", re.sub(r"(?m)^Vin[lh] .*\n", "", text))
    refuse(tmp_path, text, "may not name the Series model gpiov2_io")


def test_pin_rows(tmp_path, good_text):
    print("checking [Pin] rows with numeric pin names and a detached suffix")
    pin_row = next(line for line in good_text.split("\n") if line.startswith("PAD "))
    text = good_text.replace(pin_row, pin_row + "\n1       VDDIO               POWER               NA    NA    NA")
    back = read_ibs(write_text(tmp_path, text))
    assert (back.pin_name, back.signal_name) == ("PAD", "PAD")
    text = good_text.replace(pin_row, pin_row.replace("NA    NA    NA", "10 m  NA    NA"))
    refuse(tmp_path, text, r"scale suffix stands apart from its number \(10 m\)")


def test_comment_character_change(tmp_path):
    print("checking that a changed comment character is followed")
    good_text = format_ibs(make_model(waveforms=[]))
    change = "[Comment Char] #_char\n"
    text = good_text.replace("[End]", change + "# a comment | kept out\n[End]")
    read_ibs(write_text(tmp_path, text))
    text = good_text.replace("[End]", change + "| no longer a comment\n[End]")
    refuse(tmp_path, text, r"cannot read the \[Ramp\] line '\| no longer a comment'")


def test_number_corner_cases():
    print("checking numbers with exponents, suffixes and units")
    assert parse_number("1.5E-3") == pytest.approx(1.5e-3)
    assert parse_number("+.5n") == pytest.approx(0.5e-9)
    assert parse_number("300ohms") == pytest.approx(300.0)
    assert parse_number("3") == 3.0
    for text, pattern in (
        ("1.2e", "garbled exponent"),
        ("1e3m", "both an exponent and a scale suffix"),
        ("1..2", "cannot read"),
        ("1meg", "suffix 'meg'"),
        ("", "cannot read"),
    ):
        with pytest.raises(ValueError, match=pattern):
            parse_number(text)


def test_missing_file(tmp_path):
    print("checking that a missing file fails")
    with pytest.raises(IbisParseError, match=":0: "):
        read_ibs(tmp_path / "absent.ibs")
    empty = tmp_path / "empty.ibs"
    empty.write_text("")
    with pytest.raises(IbisParseError, match="holds no keyword"):
        read_ibs(empty)


# Saved model
def test_model_json_round_trip():
    print("checking that a model survives JSON at full precision")
    model = make_model()
    model.tables[2].columns["min"] = np.array([1e-3, math.nan, 2e-3])
    model.tables[2].columns["max"] = None
    model.ramp.rising["min"] = None
    model.c_comp["max"] = math.nan
    back = model_from_json(model_to_json(model))

    assert model_to_json(back) == model_to_json(model)
    assert back.ramp == model.ramp
    assert back.c_comp["typ"] == model.c_comp["typ"] and math.isnan(back.c_comp["max"])
    assert back.vinl == model.vinl and back.notes == model.notes
    for written, read in zip(model.tables, back.tables):
        assert read.keyword == written.keyword
        assert read.voltage_mv.dtype == np.int64
        np.testing.assert_array_equal(read.voltage_mv, written.voltage_mv)
        for corner in ("typ", "min", "max"):
            if written.columns[corner] is None:
                assert read.columns[corner] is None
            else:
                np.testing.assert_array_equal(read.columns[corner], written.columns[corner])
    assert format_ibs(back) == format_ibs(model)
    assert "NaN" not in model_to_json(model)


def test_model_json_refusals():
    print("checking that a garbled saved model fails")
    text = model_to_json(make_model())
    for old, new, pattern in (
        ('"model_name"', '"model"', "lacks"),
        ('"format": "odpad_ivwatch IBIS model"', '"format": "other"', "not a saved model"),
        ('"version": 3', '"version": 4', "not a saved model"),
        ('"edge": "rising"', '"edge": "up"', "not rising or falling"),
        ('"time_fs": [\n    0,\n    12345700', '"time_fs": [\n    0,\n    12345700.5', "whole femtoseconds"),
        ('"r_load": 50.0', '"r_load": "50"', "not a number"),
        ('"keyword": "Pulldown"', '"keyword": "Pull"', "unknown table keyword"),
    ):
        assert old in text, old
        with pytest.raises(ValueError, match=pattern):
            model_from_json(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        model_from_json(text[:-10])
    model = make_model()
    model.c_comp["typ"] = math.inf
    with pytest.raises(ValueError, match="infinite"):
        model_to_json(model)


def test_model_json_version_1():
    print("checking that a model saved before waveforms reads with none, and only without them")
    text = model_to_json(make_model(waveforms=[]))
    without_selector = text.replace(',\n "selector": null,\n "siblings": []', "")
    old = without_selector.replace('"version": 3', '"version": 1').replace(',\n "waveforms": []', "")
    assert old != text and "waveforms" not in old and "selector" not in old
    assert model_from_json(old).waveforms == []
    with pytest.raises(ValueError, match="unknown keys"):
        model_from_json(without_selector.replace('"version": 3', '"version": 1'))


def test_model_json_version_2():
    print("checking that a model saved before selectors reads as one model, and only without them")
    text = model_to_json(make_model())
    old = text.replace('"version": 3', '"version": 2').replace(',\n "selector": null,\n "siblings": []', "")
    assert "selector" not in old and "siblings" not in old
    back = model_from_json(old)
    assert back.selector is None and back.siblings == []
    assert model_to_json(back) == text
    with pytest.raises(ValueError, match=r"unknown keys \['selector', 'siblings'\]"):
        model_from_json(text.replace('"version": 3', '"version": 2'))


# Waveforms
def rows_of(count):
    return [f"{index}p  {1 + index * 1e-4:.4f}  NA  NA" for index in range(count)]


def waveform_text(rows, fixture="R_fixture = 50\nV_fixture = 0\n"):
    block = "[Rising Waveform]\n" + fixture + "".join(f"{row}\n" for row in rows) + "\n"
    return format_ibs(make_model(waveforms=[])).replace("[End]", block + "[End]")


def test_waveforms_round_trip(tmp_path):
    print("checking that waveforms pass the writer, the strict reader and JSON")
    model = make_model()
    model.waveforms[1].columns["min"] = None
    path = tmp_path / FILE_NAME
    write_ibs(model, path)
    text = path.read_text()
    assert "\n12.3457n            1.2346      1.1111      1.3580\n" in text
    assert "\n123.456789n         3.2110      2.8899      3.5321\n" in text
    back = read_ibs(path).waveforms
    assert [waveform.edge for waveform in back] == ["rising", "falling", "rising", "falling"]
    for written, read in zip(model.waveforms, back):
        assert read.time_fs.dtype == np.int64
        np.testing.assert_array_equal(read.time_fs, written.time_fs)
        assert read.r_fixture == 50.0
        for corner in ("typ", "min", "max"):
            assert format_number(read.v_fixture[corner]) == format_number(written.v_fixture[corner])
            if written.columns[corner] is None:
                assert read.columns[corner] is None
                continue
            assert [format_number(value, digits=5) for value in read.columns[corner]] == [
                format_number(value, digits=5) for value in written.columns[corner]]
    saved = model_from_json(model_to_json(model))
    assert model_to_json(saved) == model_to_json(model)
    assert format_ibs(saved) == text
    print(f"  {len(back)} waveforms match to printed precision")


def test_time_format():
    print("checking that times are written exactly and read back to the femtosecond")
    for femtoseconds, text in ((0, "0"), (1, "1f"), (1500, "1.5p"), (12345700, "12.3457n"),
                               (123456789, "123.456789n"), (2 * 10**15, "2")):
        assert format_femtoseconds(femtoseconds) == text
        assert parse_femtoseconds(text) == femtoseconds
    assert parse_femtoseconds("1.5e-12") == 1500 and parse_femtoseconds("2ns") == 2000000
    for text, pattern in (("1.5f", "whole number of femtoseconds"), ("0.1234567p", "whole number"),
                          ("1x", "suffix 'x'")):
        with pytest.raises(ValueError, match=pattern):
            parse_femtoseconds(text)


def ramp_columns(count):
    return {"typ": np.linspace(0.0, 1.0, count), "min": None, "max": None}


def test_writer_refuses_bad_waveforms():
    print("checking each writer refusal of a waveform")

    def changed(**fields):
        waveform = make_waveform("rising", 0.0, 1.0)
        for name, value in fields.items():
            setattr(waveform, name, value)
        return make_model(waveforms=[waveform])

    def times(*values):
        return np.array(values, dtype=np.int64)

    long_times = np.arange(1001, dtype=np.int64) * 1000
    garbled = make_waveform("rising", 0.0, 1.0).columns
    garbled["typ"] = garbled["typ"].copy()
    garbled["typ"][1] = math.nan
    for model, pattern in (
        (changed(edge="up"), "waveform 1 has the edge 'up', not rising or falling"),
        (changed(r_fixture=0.0), r"\[Rising Waveform\] 1 R_fixture must be positive and finite"),
        (changed(r_fixture=math.inf), "R_fixture must be positive and finite"),
        (changed(v_fixture={"typ": math.nan, "min": 0.0, "max": 0.0}), "V_fixture typ must be a finite number"),
        (changed(v_fixture={"typ": 0.0, "min": 0.0, "max": -math.inf}), "V_fixture max must be a finite number"),
        (changed(time_fs=times(0), columns=ramp_columns(1)), "needs at least 2 rows, found 1"),
        (changed(time_fs=long_times, columns=ramp_columns(1001)), "has 1001 rows, more than 1000"),
        (changed(time_fs=times(0, 2, 2, 3)), "times are not strictly increasing"),
        (changed(time_fs=times(1, 2, 3, 4)), "starts at 1 fs, not at time 0"),
        (changed(time_fs=np.array([0.0, 1.0, 2.0, 3.0])), "integer femtoseconds"),
        (changed(columns={"typ": None, "min": np.ones(4), "max": None}), "has no typ column"),
        (changed(columns=garbled), "typ column holds nan in row 2"),
        (changed(columns={"typ": np.ones(4), "min": np.array([1, 1, np.inf, 1]), "max": None}),
         "min column holds inf in row 3"),
        (changed(columns={"typ": np.ones(4), "min": None, "max": np.ones(3)}),
         r"max column has shape \(3,\) for 4 rows"),
    ):
        with pytest.raises(ValueError, match=pattern):
            format_ibs(model)

    model = changed(time_fs=np.arange(1000, dtype=np.int64) * 1000, columns=ramp_columns(1000))
    assert format_ibs(model).count("\n999p ") == 1
    print("  1000 rows are written, 1001 refused")


def test_reader_waveform_row_limit(tmp_path):
    print("checking that 1000 waveform rows read and 1001 fail at row 1001")
    back = read_ibs(write_text(tmp_path, waveform_text(rows_of(1000)))).waveforms[0]
    assert len(back.time_fs) == 1000 and back.columns["min"] is None
    text = waveform_text(rows_of(1001))
    message = refuse(tmp_path, text, r"\[Rising Waveform\] has more than 1000 rows")
    assert f":{text.split(chr(10)).index(rows_of(1001)[-1]) + 1}:" in message


def test_reader_refuses_waveforms(tmp_path):
    print("checking the reader's refusals inside a waveform")
    rows = rows_of(3)
    for text, pattern in (
        (waveform_text(rows, "R_fixture = 50\nV_fixture = 0\nC_fixture = 1p\n"),
         "C_fixture is an IBIS subparameter that this reader does not read"),
        (waveform_text(rows, "R_fixture = 50\nL_dut = 1n\nV_fixture = 0\n"), "L_dut is an IBIS subparameter"),
        (waveform_text(rows + ["V_fixture_max = 1"]),
         r"V_fixture_max comes after the \[Rising Waveform\] table has started"),
        (waveform_text([]), r"\[Rising Waveform\] needs at least 2 rows, found 0"),
        (waveform_text(rows, "R_fixture = 50\nR_fixture = 50\nV_fixture = 0\n"), "R_fixture is given twice"),
        (waveform_text(rows, "R_fixture = 0\nV_fixture = 0\n"), "R_fixture must be positive"),
        (waveform_text(rows, "R_fixture = 50\nV_fixture = NA\n"), "NA is not allowed here"),
        (waveform_text(rows, "R_fixture = 50\nV_fixtures = 0\n"), r"unknown \[Rising Waveform\] subparameter"),
        (waveform_text(["0  1  1  1", "1.5f  1  1  1"]), "1.5f is not a whole number of femtoseconds"),
        (waveform_text(["0  1  1  1", "1p  1  1x  1"]), "suffix 'x'"),
        (waveform_text(["0  1  NA  1", "1p  1  1  1"]), "min column is NA in its first or last row"),
        (waveform_text(rows).replace("[Rising Waveform]", "[Rising Waveform] 1"), "takes nothing on its own line"),
    ):
        refuse(tmp_path, text, pattern)


def test_reader_fixture_defaults(tmp_path):
    print("checking that V_fixture_min and V_fixture_max default to V_fixture and inner NA reads")
    rows = ["0  1.0  1.0  1.0", "1p  NA  1.1  1.2", "2p  1.3  1.4  1.5"]
    text = waveform_text(rows, "R_fixture = 75\nV_fixture = 1.8\nV_fixture_max = 1.98\n")
    back = read_ibs(write_text(tmp_path, text)).waveforms[0]
    assert back.r_fixture == 75.0 and back.v_fixture == {"typ": 1.8, "min": 1.8, "max": 1.98}
    assert math.isnan(back.columns["typ"][1])


def test_read_tables_without_ramp(tmp_path):
    print("checking that read_tables reads a file with no [Ramp], [Pin] or [Package]")
    text = generator.good_text()
    for keyword, following in (("[Ramp]", "[Rising Waveform]"), ("[Package]", "[Model] ")):
        text = text[:text.index(keyword)] + text[text.index(following):]
    path = write_text(tmp_path, text, "good.ibs")
    with pytest.raises(IbisParseError, match=r"missing \[Package\]"):
        read_ibs(path)
    content = read_tables(path)
    assert content["model_type"] == "I/O"
    assert content["voltage_range"] == {"typ": 3.3, "min": 3.0, "max": 3.6}
    assert [table.keyword for table in content["tables"]] == ["Pulldown", "Pullup", "GND Clamp", "POWER Clamp"]
    assert [waveform.edge for waveform in content["waveforms"]] == ["rising", "rising", "falling", "falling"]
    np.testing.assert_array_equal(content["waveforms"][0].time_fs, [0, 150000, 412300, 987600, 2000000])

    # Cut the file at a row boundary, which only the missing [End] gives away
    cut = text[:text.index("1.7n")]
    with pytest.raises(IbisParseError, match=r"missing \[End\]"):
        read_tables(write_text(tmp_path, cut, "good.ibs"))


# read_tables reads no [Pin], so it cannot refuse a pin that names an unknown selector
TABLE_CASES = [case for case in generator.CASES if case[0].startswith(("waveform_", "table_", "voltage_range_"))]
TABLE_CASES += [case for case in generator.SELECTOR_CASES if case[0] != "selector_pin_unknown.ibs"]


@pytest.mark.parametrize("case", TABLE_CASES, ids=[case[0] for case in TABLE_CASES])
def test_read_tables_refuses_case(case):
    name, _, pattern, start = case
    path = CASE_FOLDER / name
    line = refused_line(path, start)
    print(f"checking that read_tables refuses {name} at line {line} as read_ibs does")
    with pytest.raises(IbisParseError, match=pattern) as caught:
        read_tables(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")


def test_good_input_case_reads():
    print("checking that good_input.ibs reads as an Input model")
    model = read_ibs(CASE_FOLDER / "good_input.ibs")
    assert (model.model_type, model.polarity, model.enable, model.ramp) == ("Input", "", "", None)
    assert [table.keyword for table in model.tables] == ["GND Clamp", "POWER Clamp"]
    assert read_tables(CASE_FOLDER / "good_input.ibs")["waveforms"] == []


# Model Selector
def make_selector_model():
    first = dataclasses.replace(make_input_model(), model_name="padin_a")
    second = dataclasses.replace(
        make_input_model(),
        model_name="padin_b",
        c_comp={"typ": 1.9e-12, "min": 1.7e-12, "max": 2.1e-12},
        voltage_range={"typ": 1.8, "min": 1.62, "max": 1.98},
    )
    third = dataclasses.replace(make_input_model(), model_name="padin_c", vinl={"typ": 0.7, "min": 0.65, "max": 0.75})
    first.selector = ModelSelector("padin", [
        ("padin_a", "Input at 3.3 V"),
        ("padin_b", "Input at 1.8 V"),
        ("padin_c", "Input at 3.3 V with the weak pullup on"),
    ])
    first.siblings = [second, third]
    return first


def test_selector_round_trip(tmp_path):
    print("checking that three Input models under a [Model Selector] are written and read back, each by name")
    model = make_selector_model()
    path = tmp_path / FILE_NAME
    write_ibs(model, path)
    lines = path.read_text().split("\n")
    pin_index = next(index for index, line in enumerate(lines) if line.startswith("PAD "))
    assert lines[pin_index].split()[2] == "padin"
    assert lines[pin_index + 2:pin_index + 6] == [
        "[Model Selector]    padin",
        "padin_a             Input at 3.3 V",
        "padin_b             Input at 1.8 V",
        "padin_c             Input at 3.3 V with the weak pullup on",
    ]
    assert [line.split()[1] for line in lines if line.startswith("[Model] ")] == ["padin_a", "padin_b", "padin_c"]

    back = read_ibs(path)
    assert back.selector == model.selector
    assert [each.model_name for each in all_models(back)] == ["padin_a", "padin_b", "padin_c"]
    assert (back.pin_name, back.signal_name) == ("PAD", "PAD")
    for written in all_models(model):
        read = model_named(back, written.model_name)
        assert (read.model_type, read.polarity, read.enable, read.ramp) == ("Input", "", "", None)
        for name in ("c_comp", "voltage_range", "temperature_range", "vinl", "vinh"):
            for corner in ("typ", "min", "max"):
                assert getattr(read, name)[corner] == pytest.approx(getattr(written, name)[corner], rel=5e-4)
        for written_table, read_table in zip(written.tables, read.tables, strict=True):
            np.testing.assert_array_equal(read_table.voltage_mv, written_table.voltage_mv)
            for corner in ("typ", "min", "max"):
                np.testing.assert_allclose(read_table.columns[corner], written_table.columns[corner], rtol=5e-4)
        content = read_tables(path, written.model_name)
        assert (content["model_name"], content["voltage_range"]) == (written.model_name, read.voltage_range)
    assert read_tables(path)["model_name"] == "padin_a"
    with pytest.raises(IbisParseError, match=r":0: the file holds no \[Model\] padin_z, only \['padin_a'"):
        read_tables(path, "padin_z")

    # Save and write again, which must give the same text
    saved = model_from_json(model_to_json(back))
    assert saved.selector == model.selector
    assert [sibling.file_name for sibling in saved.siblings] == [FILE_NAME, FILE_NAME]
    assert format_ibs(saved) == path.read_text()
    print(f"  {len(all_models(back))} models match to printed precision")


def test_model_named():
    print("checking that a model is found by name and an unknown name is reported with the file's models")
    model = make_selector_model()
    assert model_named(model, "padin_b") is model.siblings[0]
    assert model_named(model, "padin_a") is model
    with pytest.raises(ValueError, match=r"holds no \[Model\] padin_z, only \['padin_a', 'padin_b', 'padin_c'\]"):
        model_named(model, "padin_z")


def test_sibling_json_keeps_model_fields_only():
    print("checking that a saved sibling holds its model fields alone")
    text = model_to_json(make_selector_model())
    sibling = json.loads(text)["siblings"][0]
    assert sorted(sibling) == sorted(MODEL_FIELDS)
    for old, new, pattern in (
        ('"entries": [', '"entries": 1, "x": [', "selector needs exactly the keys"),
        ('"name": "padin"', '"name": 7', "selector name must be a string"),
        ('"siblings": [\n  {\n   "model_name"', '"siblings": [\n  {\n   "model"', r"sibling 1 lacks \['model_name'\]"),
    ):
        assert old in text, old
        with pytest.raises(ValueError, match=pattern):
            model_from_json(text.replace(old, new, 1))


def selector_changed(change):
    model = make_selector_model()
    change(model)
    return model


def test_writer_refuses_bad_selectors():
    print("checking each writer refusal of a [Model Selector] and its models")

    def entries(*pairs):
        return lambda model: setattr(model.selector, "entries", list(pairs))

    def rename(index, name):
        return lambda model: setattr(all_models(model)[index], "model_name", name)

    described = [("padin_a", "a"), ("padin_b", "b")]
    for change, pattern in (
        (entries(("padin_a", "a"), ("padin_b", "b"), ("padin_c", "c"), ("padin_d", "d")),
         "names padin_d, which the file does not hold"),
        (entries(*described), r"does not name the models \['padin_c'\]"),
        (entries(("padin_a", "a"), ("padin_a", "again"), ("padin_b", "b"), ("padin_c", "c")), "names padin_a twice"),
        (rename(2, "padin_b"), r"the models \['padin_b'\] are given twice"),
        (lambda model: setattr(model.selector, "name", "padin_b"), "has the name of a \\[Model\\]"),
        (lambda model: setattr(model.selector, "name", "GND"), "keeps for rails"),
        (lambda model: setattr(model.selector, "name", "p" * 41), "longer than the IBIS limit of 40"),
        (lambda model: setattr(model.selector, "name", "pad in"), "must be one word"),
        (entries(), "lists no model"),
        (entries(("padin_a", "a"), ("padin_b", "\u00e9"), ("padin_c", "c")), "not printable ASCII"),
        (entries(("padin_a", "a"), ("padin_b", "tab\there"), ("padin_c", "c")), "not printable ASCII"),
        (entries(("padin_a", "a"), ("padin_b", "x" * 61), ("padin_c", "c")),
         r"the \[Model Selector\] row of padin_b has 81 characters, more than 80"),
        (entries(("padin_a", "a"), ("padin_b", " b"), ("padin_c", "c")), "start or end with a space"),
        (entries(("padin_a", "a"), ("padin_b", "b | c"), ("padin_c", "c")), "may not hold '\\|'"),
        (entries(("padin_a", "a"), ("padin_b", ""), ("padin_c", "c")), "gives padin_b no description"),
        (entries(("padin_a", "a"), ("padin_b",), ("padin_c", "c")), "is not a \\(model name, description\\) pair"),
        (lambda model: setattr(model, "selector", None), "need a \\[Model Selector\\] to share pin PAD"),
        (lambda model: setattr(model, "selector", "padin"), "must be a ModelSelector"),
        (lambda model: setattr(model.siblings[0], "ramp", make_ramp()),
         r"\[Model\] padin_b: an Input model may not hold a \[Ramp\]"),
        (lambda model: setattr(model.siblings[1], "tables", make_model().tables),
         r"\[Model\] padin_c: an Input model may not hold a \[Pulldown\] table"),
        (lambda model: setattr(model.siblings[1], "vinh", {"typ": math.nan, "min": 2.0, "max": 2.0}),
         r"\[Model\] padin_c: an Input model needs a finite typ Vinh"),
        (rename(1, "m" * 41), r"\[Model\] m{41}: model_name 'm{41}' is longer than the IBIS limit of 40"),
    ):
        with pytest.raises(ValueError, match=pattern) as caught:
            format_ibs(selector_changed(change))
        print(f"  refused: {caught.value}")

    # The longest description that keeps its row within 80 characters passes
    text = format_ibs(selector_changed(entries(("padin_a", "a"), ("padin_b", "x" * 60), ("padin_c", "c"))))
    assert f"padin_b             {'x' * 60}\n" in text


def test_writer_requires_thresholds_of_input():
    print("checking that an Input model without a typ Vinl is refused")
    with pytest.raises(ValueError, match="an Input model needs a finite typ Vinl"):
        format_ibs(dataclasses.replace(make_input_model(), vinl={"typ": math.nan, "min": 0.7, "max": 0.9}))


def test_selector_case_reads():
    print("checking that good_selector.ibs reads as three Input models under one selector")
    path = CASE_FOLDER / "good_selector.ibs"
    model = read_ibs(path)
    assert model.selector.name == "padin"
    assert [entry[0] for entry in model.selector.entries] == ["padin_a", "padin_b", "padin_b_pullup"]
    assert [each.model_name for each in all_models(model)] == ["padin_a", "padin_b", "padin_b_pullup"]
    assert {each.model_type for each in all_models(model)} == {"Input"}
    assert model_named(model, "padin_b").voltage_range == {"typ": 1.8, "min": 1.62, "max": 1.98}
    assert read_tables(path, "padin_b_pullup")["c_comp"]["typ"] == pytest.approx(1.301e-12)


def test_reader_refuses_selector_details(tmp_path):
    print("checking further refusals of a [Model Selector] by the reader")
    text = generator.good_selector_text(FILE_NAME)
    selector = "[Model Selector]    padin\n"
    for old, new, pattern in (
        (selector, "[Model Selector]    pad in\n", "a \\[Model Selector\\] name is one word"),
        (selector, "[Model Selector]\n", "\\[Model Selector\\] needs a value on its own line"),
        (selector, "[Model Selector]    " + "p" * 41 + "\n", "is longer than 40 characters"),
        (selector, "[Model Selector]    GND\n", "keeps for rails"),
        ("padin_b             Input", "padin_a             Input", "names padin_a twice, first on line"),
        ("padin_b             Input", "p" * 41 + " Input", "the model name p{41} is longer than 40 characters"),
        ("[Model]             padin_a", selector + "padin_a  a\n\n[Model]             padin_a",
         "this reader takes one \\[Model Selector\\], and one is on line"),
    ):
        assert text.count(old) >= 1, old
        refuse(tmp_path, text.replace(old, new, 1), pattern)
