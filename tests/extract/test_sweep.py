"""Sweep ranges, grids and refinement"""

import numpy as np
import pytest

from odpad_ivwatch.extract import sweep


def test_worked_example_of_2008():
    print("ranges of the 1.8 V example: Vtyp 1.8, Vmin 1.7, Vmax 1.9")
    vtyp, corners = 1800, {"typ": 1800, "min": 1700, "max": 1900}
    vlow = sweep.lowest_pad_mv(vtyp, corners.values())
    spans = {name: sweep.ranges(vtyp, vc, vlow) for name, vc in corners.items()}
    for name in corners:
        assert spans[name]["low"] == (-1800, 3600)
    assert spans["typ"]["high"] == (-1800, 3600)
    assert spans["min"]["high"] == (-1900, 3500)
    assert spans["max"]["high"] == (-1700, 3700)
    assert sweep.union_range(vtyp, corners.values()) == (-1900, 3700)

    # the project's three-state sweep contains the message's and reaches Vc - vlow
    for name, vc in corners.items():
        low, high = spans[name]["z"]
        assert low == -1900 and high == vc + 1900
        assert low <= -1900 and high >= min(3700, vc + 1900)


def test_grid_in_integer_millivolts():
    print("3.3 V and 1.9 V are whole multiples of 50 mV; 3.33 V is not")
    sweep.require_multiple(3300, 50, "Vc")
    sweep.require_multiple(1900, 50, "Vc")
    with pytest.raises(sweep.SweepError, match="not a whole multiple"):
        sweep.require_multiple(3330, 50, "Vc")
    grid = sweep.coarse_grid((-3300, 6600))
    assert grid.dtype == np.int64 and len(grid) == 199 and grid[-1] == 6600


def test_gpiov2_spans():
    print("gpiov2: three-state from -3.6 V to Vc + 3.6 V at every corner")
    spans = {vc: sweep.plan_corner(3300, vc, [3300, 3000, 5500]) for vc in (3300, 3000, 5500)}
    assert spans[3000]["high"] == (-3600, 6300)
    assert spans[5500]["high"] == (-1100, 8800)
    assert spans[3300]["z"] == (-3600, 6900)
    assert spans[5500]["z"] == (-3600, 9100)
    assert len(sweep.coarse_grid(spans[5500]["z"])) == 255


def test_refinement_just_past_the_limit():
    print("an interval is refined just past a quarter of the bound and not just under it")
    voltage = np.arange(0, 250, 50)

    # a parabola under 1 mA: bound 50 uA, chord error = second difference / 8
    for factor, refined in ((1.02, True), (0.98, False)):
        second = factor * 8 * 0.25 * 50e-6
        current = 0.5 * second * np.arange(len(voltage)) ** 2
        left = sweep.refine_intervals(voltage, current)
        print(f"  factor {factor}: refined {list(left)}")
        assert len(left) == (len(voltage) - 1 if refined else 0)


def test_refinement_of_a_diode_knee():
    print("a diode knee is refined, its flat part is not")
    voltage = np.arange(-1000, 1, 50)
    current = -1e-14 * (np.exp(-voltage / 1000 / 0.026) - 1)
    left = set(sweep.refine_intervals(voltage, current))
    assert -600 in left or -650 in left
    assert -100 not in left and -50 not in left


def test_fine_runs_merge():
    assert sweep.fine_runs([100, 0, 50, 300]) == [(0, 150), (300, 350)]


def test_curve_lookup_off_grid_fails():
    curve = sweep.Curve(np.array([0, 50, 100]), np.array([1.0, 2.0, 3.0]))
    assert list(curve.at(np.array([50, 100]))) == [2.0, 3.0]
    with pytest.raises(sweep.SweepError):
        curve.at(np.array([60]))
    with pytest.raises(sweep.SweepError):
        curve.at(np.array([150]))


def test_garbled_coarse_sweep_fails():
    with pytest.raises(sweep.SweepError):
        sweep.refine_intervals(np.array([0, 50]), np.array([0.0, 1.0]))
    with pytest.raises(sweep.SweepError):
        sweep.refine_intervals(np.array([0, 50, 110]), np.array([0.0, 1.0, 2.0]))


def test_lowest_pad_voltage_in_any_order():
    print("vlow is the least of -Vtyp and Vc - 2 Vtyp, whatever the order of the corners")
    for order in ([3300, 3000, 5500], [5500, 3000, 3300], [3000, 5500, 3300]):
        assert sweep.lowest_pad_mv(3300, order) == -3600
    assert sweep.lowest_pad_mv(3300, [3300, 3400]) == -3300
