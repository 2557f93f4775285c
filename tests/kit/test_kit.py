"""Kit file tests"""

import re

import pytest
from conftest import ROOT

from odpad_ivwatch.kit import kits
from odpad_ivwatch.kit.corners import CornerError, load_pad, read_corners

IHP = "ihp-sg13g2"
IHP_FILE = ROOT / "kits" / f"{IHP}.toml"
IHP_PAD = ROOT / "pads" / "sg13g2_IOPadInOut16mA.toml"
GPIO_PAD = ROOT / "pads" / "sky130_fd_io__top_gpiov2.toml"


def write_kit(folder, text):
    path = folder / f"{IHP}.toml"
    path.write_text(text)
    return path


def drop_section(text, section):
    edited = re.sub(rf"(?ms)^\[{section}\]\n.*?(?=^\[|\Z)", "", text)
    assert f"[{section}]" not in edited
    return edited


def expect_kit_error(call, *words):
    with pytest.raises(kits.KitError) as caught:
        call()
    message = str(caught.value)
    print("  raised:", message)
    for word in words:
        assert word in message
    return message


def expect_corner_error(call, *words):
    with pytest.raises(CornerError) as caught:
        call()
    message = str(caught.value)
    print("  raised:", message)
    for word in words:
        assert word in message
    return message


# Kit file checks

def test_kit_files_load():
    for name in ("sky130", IHP):
        kit = kits.load_kit(name)
        print(f"  {name}: {kit['path']}")
        assert kit["name"] == name


@pytest.mark.parametrize("section", ["liberty", "netlist", "models", "corners"])
def test_kit_without_section(tmp_path, section):
    print(f"the ihp kit file without [{section}]")
    path = write_kit(tmp_path, drop_section(IHP_FILE.read_text(), section))
    expect_kit_error(lambda: kits.load_kit(IHP, folder=tmp_path), str(path), section)


def test_kit_with_unknown_key(tmp_path):
    print("the ihp kit file with an unknown key in [liberty]")
    text = IHP_FILE.read_text().replace("[liberty]\n", '[liberty]\nmirror = "/elsewhere"\n')
    write_kit(tmp_path, text)
    expect_kit_error(lambda: kits.load_kit(IHP, folder=tmp_path), "unknown key", "mirror", "[liberty]")


def test_kit_with_unknown_corner_key(tmp_path):
    print("a corner of the ihp kit file with an unknown key")
    text = IHP_FILE.read_text().replace('typ = { name = "typ",', 'typ = { name = "typ", voltage = "1.2",')
    write_kit(tmp_path, text)
    expect_kit_error(lambda: kits.load_kit(IHP, folder=tmp_path), "voltage", "[corners].typ")


def test_garbled_kit_file(tmp_path):
    print("a kit file that is not TOML")
    write_kit(tmp_path, IHP_FILE.read_text().replace("[liberty]", "[liberty"))
    expect_kit_error(lambda: kits.load_kit(IHP, folder=tmp_path), "not valid TOML")


def test_kit_file_of_another_name(tmp_path):
    print("a kit file whose name key differs from its file name")
    (tmp_path / "nokit.toml").write_text(IHP_FILE.read_text())
    expect_kit_error(lambda: kits.load_kit("nokit", folder=tmp_path), "nokit", IHP)


# Liberty files of the corners

def test_installed_liberty_files():
    kits.check_liberty(kits.load_kit(IHP), "sg13g2_IOPadInOut16mA")
    kits.check_liberty(kits.load_kit("sky130"), "sky130_fd_io__top_gpiov2")


@pytest.mark.parametrize("column", kits.COLUMNS)
def test_absent_liberty_file(tmp_path, column):
    kit = kits.load_kit(IHP)
    kit["liberty"]["folder"] = str(tmp_path)
    for other in kits.COLUMNS:
        if other != column:
            (tmp_path / kit["corners"][other]["liberty"]).write_text("library (x) { }\n")
    absent = tmp_path / kit["corners"][column]["liberty"]
    print(f"the Liberty file of the {column} corner removed: {absent.name}")
    expect_kit_error(lambda: kits.check_liberty(kit, "sg13g2_IOPadInOut16mA"),
                     column, kit["corners"][column]["name"], str(absent), "does not exist")


# Pad files that name their kit

def test_pad_of_unknown_kit(tmp_path):
    print("a pad file that names the kit nokit")
    pad = tmp_path / "pad.toml"
    pad.write_text(IHP_PAD.read_text().replace(f'kit = "{IHP}"', 'kit = "nokit"'))
    expect_corner_error(lambda: load_pad(pad), str(pad), "nokit", "no kit file")


def test_pad_giving_liberty_dir(tmp_path):
    print("a pad file that gives liberty_dir itself")
    pad = tmp_path / "pad.toml"
    text = IHP_PAD.read_text().replace(f'kit = "{IHP}"\n',
                                       f'kit = "{IHP}"\nliberty_dir = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib"\n')
    pad.write_text(text)
    expect_corner_error(lambda: load_pad(pad), str(pad), "liberty_dir", "kit file")


def test_pad_giving_corners(tmp_path):
    print("a pad file that gives [corners] itself")
    pad = tmp_path / "pad.toml"
    pad.write_text(IHP_PAD.read_text() + '\n[corners]\ntyp = { name = "typ", process = "tt", '
                   'liberty = "sg13g2_io_typ_1p2V_3p3V_25C.lib" }\n')
    expect_corner_error(lambda: load_pad(pad), str(pad), "corners", "kit file")


# Model libraries and kit facts

def test_ihp_libraries_at_slow_corner():
    kit = kits.load_kit(IHP)
    corner = read_corners(IHP_PAD)["min"]
    print(f"  {corner.name}: process {corner.process}, resistors {corner.res}")
    folder = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    assert kits.library_lines(kit, corner) == [
        (f"{folder}/cornerMOSlv.lib", "mos_ss"),
        (f"{folder}/cornerMOShv.lib", "mos_ss"),
        (f"{folder}/cornerDIO.lib", "dio_ss"),
        (f"{folder}/cornerRES.lib", "res_wcs"),
    ]


def test_sky130_facts_as_pad_file_held_them():
    print("the sky130 kit gives the gpiov2 pad the Liberty folder and corners its pad file held")
    facts = kits.pad_facts(kits.load_kit("sky130"), "sky130_fd_io__top_gpiov2")
    assert facts == {
        "liberty_dir": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib",
        "corners": {
            "typ": {"name": "tt", "process": "tt", "liberty": "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"},
            "min": {"name": "ss", "process": "ss", "liberty": "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib"},
            "max": {"name": "ff", "process": "ff", "liberty": "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib"},
        },
    }
    pad = load_pad(GPIO_PAD)
    assert (pad["liberty_dir"], pad["corners"]) == (facts["liberty_dir"], facts["corners"])


def test_osdi_files_in_order():
    names = [path.name for _, path in kits.osdi_files(kits.load_kit(IHP))]
    print("  ihp OSDI files:", ", ".join(names))
    assert names == ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    assert kits.osdi_files(kits.load_kit("sky130")) == []
