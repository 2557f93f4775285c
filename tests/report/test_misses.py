"""Playback misses and their causes"""

import numpy as np
import pytest

from odpad_ivwatch.report import misses
from odpad_ivwatch.extract import subtract
from odpad_ivwatch.report.misses import MissError
from odpad_ivwatch.extract.sweep import Curve

HEADER = "figure,mode,corner,pad_v,model_a,transistor_a,excess,convention\n"


def test_read_misses(tmp_path):
    print("a miss list is read with numbers; a missing file, a wrong header or a garbled number fail")
    path = tmp_path / "misses.csv"
    path.write_text(HEADER + "unseen,low,tt,0.1234,1e-3,2e-3,10.0,slope\n")
    rows = misses.read_misses(path)
    assert rows[0]["pad_v"] == pytest.approx(0.1234) and rows[0]["mode"] == "low"
    with pytest.raises(MissError, match="does not exist"):
        misses.read_misses(tmp_path / "none.csv")
    path.write_text("figure,mode\nunseen,low\n")
    with pytest.raises(MissError, match="has the columns"):
        misses.read_misses(path)
    path.write_text(HEADER + "unseen,low,tt,abc,1e-3,2e-3,10.0,slope\n")
    with pytest.raises(MissError, match="line 2"):
        misses.read_misses(path)


def corner_tables(knee_mv):
    """A three-state curve with a 1 ohm clamp beyond a knee, swept on a 50 mV grid."""
    grid = np.arange(-3600, 6601, 50, dtype=np.int64)
    volts = grid / 1000
    z = clamp(volts, knee_mv)
    curves = {"low": Curve(grid, z + volts / 20), "high": Curve(grid, z + (volts - 3.3) / 25), "z": Curve(grid, z)}
    return subtract.subtract("tt", 3300, curves, -3600)


def clamp(volts, knee_mv):
    return -1.0 * np.maximum(0.0, knee_mv / 1000 - volts)


def test_cause_between_grid_points_and_row_choice():
    print("a knee between grid points is the grid's; a point the corner's own tables meet is the rows'")
    tables = corner_tables(-525)

    # the chord from -0.55 V to -0.50 V cuts the knee at -0.525 V
    pad = -0.5123
    transistor = float(clamp(np.array(pad), -525) + pad / 20)
    kink = {"figure": "unseen", "mode": "low", "pad_v": pad, "transistor_a": transistor, "convention": "slope"}
    assert misses.cause(kink, tables) == misses.GRID

    # on the straight part the corner's own tables are exact, so only the written rows can miss
    pad = -2.0123
    straight = dict(kink, pad_v=pad, transistor_a=float(clamp(np.array(pad), -525) + pad / 20))
    assert misses.cause(straight, tables) == misses.ROW_CHOICE
    assert misses.cause(dict(straight, convention="hold"), tables) == misses.ROW_CHOICE

    # a grid point of the sum-back is always the written rows'
    assert misses.cause(dict(kink, figure="grid"), tables) == misses.ROW_CHOICE


def test_case_rows_against_the_misses(tmp_path):
    print("a test pad's corner with misses needs its case row; a row with nothing under it must go")
    pending = tmp_path / "pending"
    pads = {"test_pad": {"tt": {"misses": [{"mode": "z"}]}, "ff": {"misses": []}}}
    pending.write_text("plan:x  not built\n")
    assert misses.case_rows(pending, pads) == ["case:test_pad:tt misses but has no row"]
    pending.write_text("case:test_pad:tt  listed\ncase:test_pad:ff  listed\n")
    assert misses.case_rows(pending, pads) == ["case:test_pad:ff stands in the list but nothing misses under it"]
    pending.write_text("case:test_pad:tt  listed\n")
    assert misses.case_rows(pending, pads) == []
    assert misses.case_rows(tmp_path / "none", pads) == [f"{tmp_path / 'none'} does not exist"]


INPUT_PAD = """kit = "sky130"
cell = "nokit_input"
pad = "PAD"
liberty_cell = "sky130_fd_io__top_gpiov2"
liberty_input_voltage = "GENERAL_IO_VDDIO_VOLTAGE"

[supplies]
reference = "VDDIO"
core = "VCCD"
pins = { VCCD = "VCCD", VDDIO = "VDDIO", VSSIO = "VSSIO" }

[levels]
"""


def playback_runs(tmp_path, figures):
    """An input pad file and one playback record a corner, each without misses."""
    import json

    pad_path = tmp_path / "nokit_input.toml"
    pad_path.write_text(INPUT_PAD)
    for corner in ("tt", "ss", "ff"):
        folder = tmp_path / "build/playback/nokit_input" / corner
        folder.mkdir(parents=True)
        (folder / "figures.json").write_text(json.dumps({"figures": figures, "misses": 0, "ngspice": "ngspice-45"}))
        (folder / "misses.csv").write_text(HEADER)
    return pad_path


def test_input_pad_figures_and_table(tmp_path):
    print("an input pad has z_excess and sum_excess alone; its table shows a dash for the driving figures")
    pad_path = playback_runs(tmp_path, {"z_excess": 0.25, "sum_excess": 0.5})
    cell, corners_of = misses.pad_misses(pad_path, tmp_path / "build")
    assert cell == "nokit_input" and corners_of["tt"]["modes"] == ("z",)
    text = misses.markdown({cell: corners_of}, "ivwatch misses", "today")
    print(text)
    assert "| tt | - | - | 0.250 | 0.500 | 0 |" in text
    assert "shown as a dash" in text


@pytest.mark.parametrize("figures, message", [
    ({"sum_excess": 0.5}, "lacks z_excess"),
    ({"z_excess": 0.25}, "lacks sum_excess"),
    ({"low_excess": 0.1, "z_excess": 0.25, "sum_excess": 0.5}, "holds low_excess, which an input pad"),
])
def test_input_pad_figures_out_of_step_fail(tmp_path, figures, message):
    print(f"an input pad's playback record with the figures {sorted(figures)} is refused")
    pad_path = playback_runs(tmp_path, figures)
    with pytest.raises(MissError, match=message):
        misses.pad_misses(pad_path, tmp_path / "build")


def test_output_pad_table_and_missing_figure():
    print("an output pad's table keeps every figure, and a figure missing from its record fails")
    entry = {"modes": ("low", "high", "z"), "misses": [], "ngspice": "ngspice-45",
             "figures": {"low_excess": 0.1, "high_excess": 0.2, "z_excess": 0.3, "sum_excess": 0.4}}
    text = misses.markdown({"pad": {"tt": entry}}, "ivwatch misses", "today")
    assert "| tt | 0.100 | 0.200 | 0.300 | 0.400 | 0 |" in text and "dash" not in text
    del entry["figures"]["high_excess"]
    with pytest.raises(MissError, match="no high_excess"):
        misses.markdown({"pad": {"tt": entry}}, "ivwatch misses", "today")


def test_cause_of_an_input_pad_miss():
    print("an input pad's three-state miss gets its cause from the clamp tables; a driving-mode miss is refused")
    grid = np.arange(-3600, 6601, 50, dtype=np.int64)
    tables = subtract.subtract("tt", 3300, {"z": Curve(grid, clamp(grid / 1000, -525))}, -3600, modes=("z",))
    pad = -0.5123
    miss = {"figure": "unseen", "mode": "z", "pad_v": pad, "transistor_a": float(clamp(np.array(pad), -525)),
            "convention": "slope"}
    assert misses.cause(miss, tables) == misses.GRID
    assert misses.cause(dict(miss, pad_v=-2.0123, transistor_a=float(clamp(np.array(-2.0123), -525))),
                        tables) == misses.ROW_CHOICE
    with pytest.raises(MissError, match="mode low, which the pad does not have"):
        misses.cause(dict(miss, mode="low"), tables)
