"""Whole-curve and piecewise subtraction"""

import numpy as np
import pytest

from odpad_ivwatch.extract import record
from odpad_ivwatch.report import report
from odpad_ivwatch.extract import subtract
from odpad_ivwatch.extract.subtract import SubtractError
from odpad_ivwatch.extract.sweep import Curve

VTYP_MV = 3300
VC_MV = 3300
VLOW_MV = -3600


def grid(start, stop):
    return np.arange(start, stop + 1, 50, dtype=np.int64)


def curves(three_state, driver_low, driver_high):
    """Sweeps of a pad from functions of the pad voltage in volts."""
    low = grid(-VTYP_MV, 2 * VTYP_MV)
    high = grid(VC_MV - 2 * VTYP_MV, VC_MV + VTYP_MV)
    z = grid(VLOW_MV, VC_MV - VLOW_MV)
    volts = {name: axis / 1000 for name, axis in (("low", low), ("high", high), ("z", z))}
    return {
        "low": Curve(low, three_state(volts["low"]) + driver_low(volts["low"])),
        "high": Curve(high, three_state(volts["high"]) + driver_high(volts["high"])),
        "z": Curve(z, three_state(volts["z"])),
    }


def pulldown(volts):
    return volts / 20


def pullup(volts):
    return (volts - VC_MV / 1000) / 25


def tables_of(three_state):
    return subtract.subtract("tt", VC_MV, curves(three_state, pulldown, pullup), VLOW_MV)


def listed(differences, table):
    return {d.pad_mv: d for d in differences if d.table == table}


def test_termination_to_vcc_by_hand():
    print("1 kohm to Vcc: the piecewise pulldown keeps I_z(0) below 0 V and I_z above it")
    tables = tables_of(lambda v: (v - 3.3) / 1000)
    differences = subtract.path_differences(tables, VTYP_MV)
    down = listed(differences, "pulldown")

    # hand values of both paths on the pulldown grid
    for pad_mv in grid(-VTYP_MV, 2 * VTYP_MV):
        v = pad_mv / 1000
        driving = v / 20 + (v - 3.3) / 1000
        whole = v / 20
        piecewise = whole - 3.3e-3 if v <= 0 else driving
        excess = abs(piecewise - whole) / max(0.05 * abs(driving), 50e-6)
        assert (pad_mv in down) == bool(excess > 1), pad_mv
        if pad_mv in down:
            assert down[pad_mv].whole_a == pytest.approx(whole, abs=1e-12)
            assert down[pad_mv].piecewise_a == pytest.approx(piecewise, abs=1e-12)
            assert down[pad_mv].excess == pytest.approx(excess, rel=1e-9)
    assert -50 in down and 50 in down and -3300 not in down and 6600 not in down

    # the pullup keeps the whole three-state current below 0 V
    up = listed(differences, "pullup")
    for pad_mv, difference in up.items():
        v = pad_mv / 1000
        assert v < 0
        assert difference.table_mv == VC_MV - pad_mv
        assert difference.piecewise_a - difference.whole_a == pytest.approx((v - 3.3) / 1000, abs=1e-12)


def clamp_only(volts):
    """A GND clamp of 10 ohm beyond -0.5 V and nothing else: zero current at 0 V."""
    return -0.1 * np.maximum(0.0, -volts - 0.5)


def test_gnd_clamp_is_removed_from_the_piecewise_pulldown():
    print("a pad with only a GND clamp: the two pulldowns agree below 0 V")
    tables = tables_of(clamp_only)
    differences = subtract.path_differences(tables, VTYP_MV)
    assert not [d for d in differences if d.table == "pulldown"]
    up = listed(differences, "pullup")
    assert min(up) == -VTYP_MV
    assert max(up) < -500
    worst = max(up.values(), key=lambda d: d.excess)
    assert worst.pad_mv == -VTYP_MV
    assert worst.piecewise_a - worst.whole_a == pytest.approx(-0.28, rel=1e-9)


@pytest.mark.parametrize("leak_a, expected", [(51e-6, True), (49e-6, False)])
def test_bound_just_past_the_floor(leak_a, expected):
    print(f"a constant three-state current of {leak_a * 1e6:g} uA against the 50 uA floor at 0 V")
    tables = tables_of(lambda v: np.full(len(v), leak_a))
    down = listed(subtract.path_differences(tables, VTYP_MV), "pulldown")
    assert (0 in down) == expected


def test_spans_join_neighbouring_grid_points_and_keep_the_worst():
    print("listed points on neighbouring grid points form one run with its worst point")
    tables = tables_of(lambda v: (v - 3.3) / 1000)
    differences = subtract.path_differences(tables, VTYP_MV)
    spans = subtract.difference_spans(differences, [tables])
    for span in spans:
        inside = [d for d in differences if d.table == span["table"] and span["from_mv"] <= d.pad_mv <= span["to_mv"]]
        assert len(inside) == span["points"]
        assert span["worst"].excess == max(d.excess for d in inside)
    assert sum(span["points"] for span in spans) == len(differences)

    # the same differences in reverse order give the same runs
    again = subtract.difference_spans(list(reversed(differences)), [tables])
    assert [(s["table"], s["from_mv"], s["to_mv"]) for s in again] == [(s["table"], s["from_mv"], s["to_mv"]) for s in spans]


def test_spans_stop_at_a_grid_point_that_is_not_listed():
    print("two listed points with an unlisted grid point between them are two runs")
    tables = tables_of(lambda v: (v - 3.3) / 1000)
    differences = [d for d in subtract.path_differences(tables, VTYP_MV)
                   if d.table == "pulldown" and d.pad_mv in (-100, 0)]
    spans = subtract.difference_spans(differences, [tables])
    assert [(s["from_mv"], s["to_mv"]) for s in spans] == [(-100, -100), (0, 0)]


def test_missing_sweep_and_axis_fail():
    print("a piecewise path without its driving sweep, or with a clamp table off the grid, is refused")
    tables = tables_of(clamp_only)
    del tables.curves["high"]
    with pytest.raises(SubtractError, match="driving-high sweep is missing"):
        subtract.piecewise(tables, VTYP_MV)
    tables = tables_of(clamp_only)
    gnd = tables.tables["gnd_clamp"]
    tables.tables["gnd_clamp"] = Curve(gnd.voltage_mv[::2], gnd.current[::2])
    with pytest.raises(SubtractError, match="GND clamp table has no point"):
        subtract.piecewise(tables, VTYP_MV)


def test_report_states_what_was_found():
    print("the report names both tables, their runs and both values")
    tables = tables_of(lambda v: (v - 3.3) / 1000 + clamp_only(v))
    differences = subtract.path_differences(tables, VTYP_MV)
    spans = subtract.difference_spans(differences, [tables])
    summary = {"cell": "test_pad", "piecewise": record.piecewise_record(differences, spans)}
    text = "\n".join(report.piecewise_section(summary))
    assert "the piecewise pulldown keeps the POWER clamp" in text
    assert "the piecewise pullup keeps the GND clamp" in text
    assert f"{len(differences)} grid points are listed" in text
    quiet = {"cell": "test_pad", "piecewise": record.piecewise_record([], [])}
    assert "differ by no more than the bound" in "\n".join(report.piecewise_section(quiet))


def test_input_pad_has_no_piecewise_path():
    print("an input pad's tables are refused by the piecewise path, and give no difference runs")
    full = curves(clamp_only, pulldown, pullup)
    tables = subtract.subtract("tt", VC_MV, {"z": full["z"]}, VLOW_MV, modes=("z",))
    with pytest.raises(SubtractError, match="which an input pad does not have"):
        subtract.path_differences(tables, VTYP_MV)
    with pytest.raises(SubtractError, match="which an input pad does not have"):
        subtract.piecewise(tables, VTYP_MV)
    assert subtract.difference_spans([], [tables]) == []
    stray = subtract.path_differences(tables_of(lambda v: (v - 3.3) / 1000), VTYP_MV)[:1]
    with pytest.raises(SubtractError, match="which has no grid"):
        subtract.difference_spans(stray, [tables])
