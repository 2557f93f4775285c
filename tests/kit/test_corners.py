"""Pad corner tests"""

import os
import re
import tomllib
from pathlib import Path

import pytest

from odpad_ivwatch.kit import kits
from odpad_ivwatch.kit.corners import (
    Corner,
    CornerError,
    load_pad,
    pin_capacitance,
    read_corners,
    read_liberty_header,
)

ROOT = Path(__file__).resolve().parents[2]
PAD_FILE = ROOT / "pads" / "sky130_fd_io__top_gpiov2.toml"
LIMITS_FILE = ROOT / "signoff" / "gpiov2.limits.toml"
KIT_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
TT_LIBERTY = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"

PAD_TAIL = """
  pin (PAD) {
    direction : "inout";
    function : "(OUT)";
    three_state : "OE_N";
    timing () {
      timing_type : "three_state_disable";
    }
  }
}
}
"""


def real_liberty_dir():
    pad = load_pad(PAD_FILE)
    return Path(pad["liberty_dir"].replace("$PDK_ROOT", str(KIT_ROOT)))


def header_text():
    # Take the real tt header up to the cell group
    lines = (real_liberty_dir() / TT_LIBERTY).read_text().splitlines(keepends=True)
    header = []
    for line in lines[:200]:
        if re.match(r"\s*cell\s*\(", line):
            break
        header.append(line)
    return "".join(header) + '  cell ("sky130_fd_io__top_gpiov2") {\n'


def write_kit(folder, header=None, tail=PAD_TAIL):
    # Place one edited Liberty file under every corner name
    folder.mkdir(parents=True, exist_ok=True)
    pad = load_pad(PAD_FILE)
    text = (header if header is not None else header_text()) + tail
    for entry in pad["corners"].values():
        (folder / entry["liberty"]).write_text(text)
    return folder


@pytest.fixture(autouse=True)
def kit_folder(tmp_path, monkeypatch):
    """A copy of the sky130 kit file that each test may point at its own Liberty folder."""
    folder = tmp_path / "kits"
    folder.mkdir()
    (folder / "sky130.toml").write_text((ROOT / "kits" / "sky130.toml").read_text())
    monkeypatch.setattr(kits, "KITS_DIR", folder)
    return folder


def write_pad(path, liberty_dir, drop_section=None):
    # Point the kit copy beside the pad file at the Liberty folder
    kit_file = path.parent / "kits" / "sky130.toml"
    kit_text = re.sub(r'(?m)^folder = "\$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib"$', f'folder = "{liberty_dir}"',
                      kit_file.read_text())
    assert str(liberty_dir) in kit_text
    kit_file.write_text(kit_text)
    text = PAD_FILE.read_text()
    if drop_section:
        text = re.sub(rf"(?ms)^\[{drop_section}\]\n.*?(?=^\[|\Z)", "", text)
    path.write_text(text)
    return path


# Installed kit

def test_corners_match_limits():
    print("reading", PAD_FILE.name, "against", KIT_ROOT)
    corners = read_corners(PAD_FILE)
    assert list(corners) == ["typ", "min", "max"]
    assert all(isinstance(corner, Corner) for corner in corners.values())

    with LIMITS_FILE.open("rb") as stream:
        limits = tomllib.load(stream)
    expected = {row["name"]: row for row in limits["corner"]}
    found = {corner.name: corner for corner in corners.values()}
    print("limits corners", sorted(expected), "pad corners", sorted(found))
    assert set(found) == set(expected)

    for name, row in expected.items():
        corner = found[name]
        print(f"  {name}: VCCD {corner.vcore_mv} mV, VDDIO {corner.vcc_mv} mV, {corner.temp} C")
        assert corner.process == row["process"]
        assert corner.vcore_mv == round(row["vdd"] * 1000)
        assert corner.supplies_mv["VCCD"] == round(row["vdd"] * 1000)
        assert corner.vcc_mv == round(row["params"]["vddio"] * 1000)
        assert corner.supplies_mv["VDDIO"] == round(row["params"]["vddio"] * 1000)
        assert corner.temp == pytest.approx(row["temp"])


def test_corner_values():
    corners = read_corners(PAD_FILE, kit_root=KIT_ROOT)
    expected = {
        "typ": ("tt", "tt", 1800, 3300, 25.0),
        "min": ("ss", "ss", 1600, 3000, 100.0),
        "max": ("ff", "ff", 1950, 5500, -40.0),
    }
    for column, (name, process, vccd, vddio, temp) in expected.items():
        corner = corners[column]
        print(f"  {column}: {corner.liberty.name}")
        assert corner.column == column
        assert (corner.name, corner.process) == (name, process)
        assert corner.liberty.is_absolute() and corner.liberty.is_file()
        assert (corner.vcore_mv, corner.vcc_mv, corner.temp) == (vccd, vddio, temp)

        # Check supplies that follow VDDIO
        for supply in ("VDDA", "VSWITCH", "VDDIO_Q"):
            assert corner.supplies_mv[supply] == vddio
        assert corner.supplies_mv["VCCHIB"] == vccd
        for ground in ("VSSA", "VSSD", "VSSIO", "VSSIO_Q"):
            assert corner.supplies_mv[ground] == 0
        assert corner.three_state == "OE_N"

    print("  tt input levels", corners["typ"].vinl, corners["typ"].vinh)
    assert corners["typ"].vinl == pytest.approx(0.825)
    assert corners["typ"].vinh == pytest.approx(2.475)


def test_header_reader():
    path = real_liberty_dir() / TT_LIBERTY
    header = read_liberty_header(path, "GENERAL_CORE_VOLTAGE", "PAD")
    print("  core input levels", header["vil"], header["vih"])
    assert header["temp"] == 25.0
    assert header["voltage_map"]["VSS"] == 0.0
    assert (header["vil"], header["vih"]) == (0.540, 1.260)
    assert header["three_state"] == "OE_N"


def test_synthetic_kit_reads(tmp_path):
    folder = write_kit(tmp_path / "lib")
    pad = write_pad(tmp_path / "pad.toml", folder)
    corners = read_corners(pad)
    print("  synthetic tt", corners["typ"].supplies_mv["VDDIO"], corners["typ"].three_state)
    assert corners["typ"].vcc_mv == 3300
    assert corners["max"].three_state == "OE_N"


# Failures

def expect_error(call, *words):
    with pytest.raises(CornerError) as caught:
        call()
    message = str(caught.value)
    print("  raised:", message)
    for word in words:
        assert word in message
    return message


def test_missing_liberty_file(tmp_path):
    folder = write_kit(tmp_path / "lib")
    missing = folder / TT_LIBERTY
    missing.unlink()
    pad = write_pad(tmp_path / "pad.toml", folder)
    expect_error(lambda: read_corners(pad), str(missing), "does not exist")
    expect_error(lambda: read_liberty_header(missing, "GENERAL_IO_VDDIO_VOLTAGE", "PAD"), TT_LIBERTY)


def test_unknown_kit(tmp_path):
    pad = write_pad(tmp_path / "pad.toml", "$PDK_ROOT/nokit/libs.ref/x/lib")
    expect_error(lambda: read_corners(pad, kit_root=KIT_ROOT), str(pad), "nokit", "not installed")


def test_missing_liberty_folder(tmp_path):
    pad = write_pad(tmp_path / "pad.toml", tmp_path / "absent")
    expect_error(lambda: read_corners(pad), "absent", "does not exist")


def test_header_without_temperature(tmp_path):
    header = re.sub(r"(?m)^\s*nom_temperature\s*:.*\n", "", header_text())
    assert "nom_temperature" not in header
    folder = write_kit(tmp_path / "lib", header)
    pad = write_pad(tmp_path / "pad.toml", folder)
    expect_error(lambda: read_corners(pad), TT_LIBERTY, "nom_temperature")


def test_fractional_millivolt(tmp_path):
    header = header_text().replace('voltage_map("VCCD",1.800000);', 'voltage_map("VCCD",1.8004);')
    assert "1.8004" in header
    folder = write_kit(tmp_path / "lib", header)
    pad = write_pad(tmp_path / "pad.toml", folder)
    expect_error(lambda: read_corners(pad), "VCCD", "1.8004", "millivolt")


def test_missing_supply_map(tmp_path):
    header = re.sub(r'(?m)^\s*voltage_map\("VSWITCH".*\n', "", header_text())
    folder = write_kit(tmp_path / "lib", header)
    pad = write_pad(tmp_path / "pad.toml", folder)
    expect_error(lambda: read_corners(pad), "voltage_map", "VSWITCH")


def test_missing_input_group(tmp_path):
    header = header_text().replace("input_voltage (GENERAL_IO_VDDIO_VOLTAGE)", "input_voltage (OTHER_VOLTAGE)")
    folder = write_kit(tmp_path / "lib", header)
    pad = write_pad(tmp_path / "pad.toml", folder)
    expect_error(lambda: read_corners(pad), "input_voltage", "GENERAL_IO_VDDIO_VOLTAGE")


def test_pad_pin_without_three_state(tmp_path):
    tail = PAD_TAIL.replace('    three_state : "OE_N";\n', "")
    folder = write_kit(tmp_path / "lib", tail=tail)
    pad = write_pad(tmp_path / "pad.toml", folder)
    expect_error(lambda: read_corners(pad), "three_state", "PAD")


def test_pad_file_without_enable(tmp_path):
    pad = write_pad(tmp_path / "pad.toml", real_liberty_dir(), drop_section="enable")
    assert "[enable]" not in pad.read_text()
    expect_error(lambda: load_pad(pad), str(pad), "enable")
    expect_error(lambda: read_corners(pad), "enable")


def test_missing_pad_file(tmp_path):
    expect_error(lambda: load_pad(tmp_path / "none.toml"), "none.toml", "does not exist")


# Input and Terminator pads of the sg13g2_io kit

IHP_IN = ROOT / "pads" / "sg13g2_IOPadIn.toml"
IHP_ANALOG = ROOT / "pads" / "sg13g2_IOPadAnalog.toml"


@pytest.fixture(autouse=True)
def ihp_kit_file(kit_folder):
    """The ihp-sg13g2 kit file beside the sky130 copy, for the pads of that kit."""
    (kit_folder / "ihp-sg13g2.toml").write_text((ROOT / "kits" / "ihp-sg13g2.toml").read_text())


def pad_text_with(path, tmp_path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new))
    return copy


def test_terminator_corners_have_no_thresholds():
    found = read_corners(IHP_ANALOG)
    for column, corner in found.items():
        print(f"  {column}: {corner.name} Vcc {corner.vcc_mv} mV, Vinl {corner.vinl}, Vinh {corner.vinh}")
        assert corner.vinl != corner.vinl and corner.vinh != corner.vinh
    assert [found[c].name for c in ("typ", "min", "max")] == ["typ", "slow", "fast"]
    assert [found[c].vcc_mv for c in ("typ", "min", "max")] == [3300, 3000, 3600]
    assert read_corners(IHP_IN)["typ"].vinh == pytest.approx(3.3)


@pytest.mark.parametrize("old, new, words", [
    ('model_type = "Terminator"', 'model_type = "Output"', ("model_type 'Output' is not one of Input, Terminator",)),
    ('model_type = "Terminator"', 'model_type = "Terminator"\nliberty_input_voltage = "pad"',
     ("a Terminator has no input thresholds", "liberty_input_voltage")),
    ('[levels]', '[levels]\n\n[thresholds]\noutput = "padres"\nsupply = "vdd"',
     ("a Terminator has no input thresholds", "thresholds")),
    ('[levels]', '[levels]\n\n[enable]\npin = "padres"\non = "vdd"\noff = "0"\n\n[data]\npin = "pad"\nlow = "0"\nhigh = "vdd"',
     ("model_type is for a pad of one input model",)),
])
def test_model_type_refusals(tmp_path, old, new, words):
    path = pad_text_with(IHP_ANALOG, tmp_path, old, new)
    expect_error(lambda: load_pad(path), *words)


def test_input_pad_without_its_group_is_refused(tmp_path):
    path = pad_text_with(IHP_IN, tmp_path, 'liberty_input_voltage = "pad"\n', "")
    expect_error(lambda: read_corners(path), "missing liberty_input_voltage")


LIBERTY_PIN = """library (nokit_io) {
  %s
  nom_temperature : 25;
  cell (nokit_in) {
    pin (pad) {
      direction : input;
      %s
    }
    pin (p2c) {
      direction : output;
      capacitance : 9.9;
    }
  }
}
"""


def write_liberty(tmp_path, unit, pin):
    path = tmp_path / "nokit.lib"
    path.write_text(LIBERTY_PIN % (unit, pin))
    return path


@pytest.mark.parametrize("unit, scale", [("capacitive_load_unit (1,pf);", 1e-12), ("capacitive_load_unit (1,ff);", 1e-15),
                                         ('capacitive_load_unit (10, "ff");', 1e-14)])
def test_pin_capacitance_in_farads(tmp_path, unit, scale):
    path = write_liberty(tmp_path, unit, "capacitance : 0.25; rise_capacitance : 0.3; fall_capacitance : 0.2;")
    found = pin_capacitance(path, "nokit_in", "pad")
    print(f"  {unit}: {found}")
    assert found["capacitance"] == pytest.approx(0.25 * scale)
    assert found["rise_capacitance"] == pytest.approx(0.3 * scale)
    assert found["fall_capacitance"] == pytest.approx(0.2 * scale)


def test_pin_capacitance_reads_the_named_pin_only(tmp_path):
    path = write_liberty(tmp_path, "capacitive_load_unit (1,pf);", "max_capacitance : 500;")
    found = pin_capacitance(path, "nokit_in", "pad")
    print(f"  a pin with max_capacitance alone: {found}")
    assert found == {"capacitance": None, "rise_capacitance": None, "fall_capacitance": None}
    assert pin_capacitance(path, "nokit_in", "p2c")["capacitance"] == pytest.approx(9.9e-12)


@pytest.mark.parametrize("unit, pin, cell, words", [
    ("", "capacitance : 0.25;", "nokit_in", ("no capacitive_load_unit",)),
    ("capacitive_load_unit (1,uf);", "capacitance : 0.25;", "nokit_in", ("capacitive_load_unit 'uf'",)),
    ("capacitive_load_unit (1,pf);", "capacitance : 0.2x5;", "nokit_in", ("capacitance value '0.2x5' is not a number",)),
    ("capacitive_load_unit (1,pf);", "capacitance : 0.25;", "nokit_out", ("has no cell (nokit_out) group",)),
])
def test_pin_capacitance_refusals(tmp_path, unit, pin, cell, words):
    path = write_liberty(tmp_path, unit, pin)
    expect_error(lambda: pin_capacitance(path, cell, "pad"), *words)


def test_pin_capacitance_of_the_kit_at_typ():
    corner = read_corners(IHP_IN)["typ"]
    found = pin_capacitance(corner.liberty, "sg13g2_IOPadIn", "pad")
    print(f"  {corner.liberty.name}: {found}")
    assert found["capacitance"] == pytest.approx(220.657e-15)
    assert pin_capacitance(corner.liberty, "sg13g2_IOPadAnalog", "pad")["capacitance"] is None
