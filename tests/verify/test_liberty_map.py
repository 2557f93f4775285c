"""Pad library mapping in Yosys"""

import re
from pathlib import Path

import pytest
from conftest import ROOT

from odpad_ivwatch.kit.kits import kit_root
from odpad_ivwatch.verify import liberty_map
from odpad_ivwatch.verify.liberty_map import MapError

CASES = ROOT / "tests/cases/liberty_map"
PAD_AREA = 14400.0

# rounding of the stat's area column, 0.0005 a cell type
LISTED_TOLERANCE = 0.005


def library_area(path, name):
    match = re.search(rf"cell \(\"?{name}\"?\) \{{\s*area : ([0-9.]+);", path.read_text())
    assert match, f"{path} gives no area for {name}"
    return float(match[1])


def edited_pads(tmp_path, old, new, name):
    """The hand-written pad library with its first copy of one piece of text replaced."""
    text = (CASES / "pads.lib").read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_design_maps_with_the_pad_library(tmp_path):
    print("pad_counter maps with the hand-written pads: 3 inputs and 4 outputs of 14400 each")
    record = liberty_map.run(CASES / "pads.lib", tmp_path / "run")
    assert record["library"] == str((CASES / "pads.lib").resolve())
    assert record["pads"] == {"sg13g2_IOPadIn": {"count": 3, "area": PAD_AREA},
                              "sg13g2_IOPadOut16mA": {"count": 4, "area": PAD_AREA}}
    assert record["seconds"] > 0

    # Add up the standard-cell areas of the kit by hand
    stdcell = Path(kit_root()) / liberty_map.STDCELL
    standard_cells = {name: count for name, count in record["cells"].items() if name not in liberty_map.PADS}
    hand_cells = sum(count * library_area(stdcell, name) for name, count in standard_cells.items())
    hand_chip = 7 * PAD_AREA + hand_cells
    print(f"  standard cells {record['standard_cell_area']:.4f} against {hand_cells:.4f} by hand, "
          f"chip {record['chip_area']:.4f} against 7 x 14400 + {hand_cells:.4f} = {hand_chip:.4f}")
    assert record["chip_area"] > 0
    assert record["chip_area"] == pytest.approx(7 * PAD_AREA + record["standard_cell_area"], abs=LISTED_TOLERANCE)
    assert record["standard_cell_area"] == pytest.approx(hand_cells, abs=LISTED_TOLERANCE)
    assert record["chip_area"] == pytest.approx(hand_chip, abs=1e-3)

    print("  the 4-bit count is held in 4 flip-flops")
    assert sum(count for name, count in standard_cells.items() if name.startswith("sg13g2_df")) == 4


def test_missing_output_pad_fails(tmp_path):
    print("a pad library without sg13g2_IOPadOut16mA fails by the cell's name")
    text = (CASES / "pads.lib").read_text()
    path = edited_pads(tmp_path, text[text.index("  cell (sg13g2_IOPadOut16mA)"):], "}\n", "no_output_pad.lib")
    with pytest.raises(MapError, match="lacks the pad cell sg13g2_IOPadOut16mA") as error:
        liberty_map.run(path, tmp_path / "run")
    print(f"  {str(error.value).splitlines()[0]}")


def test_pad_without_area_fails(tmp_path):
    print("a pad cell without area fails, though Yosys maps it")
    path = edited_pads(tmp_path, "  cell (sg13g2_IOPadIn) {\n    area : 14400;\n", "  cell (sg13g2_IOPadIn) {\n",
                       "no_area.lib")
    with pytest.raises(MapError, match="gives sg13g2_IOPadIn no area") as error:
        liberty_map.run(path, tmp_path / "run")
    print(f"  {error.value}")


def test_missing_tool_or_file_fails(tmp_path, monkeypatch):
    print("a missing pad library, a missing standard-cell library and yosys off PATH each fail")
    with pytest.raises(MapError, match="pad library .* does not exist"):
        liberty_map.run(tmp_path / "nokit.lib", tmp_path / "run")
    with pytest.raises(MapError, match="standard-cell library .* does not exist"):
        liberty_map.run(CASES / "pads.lib", tmp_path / "run", stdcell_path=tmp_path / "nokit" / "stdcell.lib")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MapError, match="yosys is not on PATH"):
        liberty_map.run(CASES / "pads.lib", tmp_path / "run")


def test_pad_counts_past_the_limits():
    print("3 and 4 pads pass; 2 or 4 inputs, 3 or 5 outputs fail")

    def stat(inputs, outputs):
        return {"cells": {"sg13g2_IOPadIn": {"count": inputs, "area": inputs * PAD_AREA},
                          "sg13g2_IOPadOut16mA": {"count": outputs, "area": outputs * PAD_AREA}}}

    assert liberty_map.pad_entries(stat(3, 4), "pads.lib")["sg13g2_IOPadOut16mA"] == {"count": 4, "area": PAD_AREA}
    for inputs, outputs, name in ((2, 4, "sg13g2_IOPadIn"), (4, 4, "sg13g2_IOPadIn"),
                                  (3, 3, "sg13g2_IOPadOut16mA"), (3, 5, "sg13g2_IOPadOut16mA")):
        with pytest.raises(MapError, match=f"holds {inputs if name == 'sg13g2_IOPadIn' else outputs} {name},"):
            liberty_map.pad_entries(stat(inputs, outputs), "pads.lib")


def test_stat_parses_and_garbled_stat_fails():
    print("the stored stat of the hand-written library parses to 18 cells and 101081.232")
    text = (CASES / "stat.txt").read_text()
    stat = liberty_map.parse_stat(text)
    assert stat["module"] == "pad_counter" and stat["total"] == 18
    assert stat["cells"]["sg13g2_IOPadOut16mA"] == {"count": 4, "area": 57600.0}
    assert stat["cells"]["sg13g2_dfrbpq_1"] == {"count": 4, "area": 195.955}
    assert stat["chip_area"] == 101081.232

    print("a junk cell line, a bad area, a cut chip area line, a wrong total, a second module and an empty file fail")
    garbled = {
        "unparsed line in the cell list": text.replace("        1    9.072   sg13g2_and2_1",
                                                       "        1    9.072   sg13g2_and2_1 junk"),
        "unreadable area": text.replace("  195.955   sg13g2_dfrbpq_1", "  19.5.55   sg13g2_dfrbpq_1"),
        "no chip area line": text.replace("   Chip area for module '\\pad_counter': 101081.232000\n", ""),
        "but the total is 17": text.replace("       18 1.01E+05 cells", "       17 1.01E+05 cells"),
        "not flat": text + "\n=== design hierarchy ===\n",
        "no module section": "",
    }
    for reason, wrong in garbled.items():
        assert wrong != text or not wrong
        with pytest.raises(MapError, match=reason):
            liberty_map.parse_stat(wrong)

    print("a pad cell of unknown area reads as None")
    unknown = text.replace("    43200   sg13g2_IOPadIn", "        -   sg13g2_IOPadIn").replace(
        "\n   Chip area", "\n   Area for cell type \\sg13g2_IOPadIn is unknown!\n\n   Chip area")
    assert liberty_map.parse_stat(unknown)["cells"]["sg13g2_IOPadIn"] == {"count": 3, "area": None}


def test_pad_library_warnings():
    print("warnings naming the pad library or a pad cell are picked; ABC's and other warnings are not")
    log = "\n".join(["Warning: Ignoring attribute in /work/pads.lib.",
                     "Warning: Cell sg13g2_IOPadIn has a pin without function.",
                     "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
                     "Warning: Wire pad_counter.\\core_clock is used but has no driver.",
                     "Warnings: 3 unique messages, 3 total"])
    assert liberty_map.pad_warnings(log, "/work/pads.lib") == log.splitlines()[:2]
