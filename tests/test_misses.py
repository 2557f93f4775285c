"""Playback misses and their causes"""

import numpy as np
import pytest

from odpad_ivwatch import misses, subtract
from odpad_ivwatch.misses import MissError
from odpad_ivwatch.sweep import Curve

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
