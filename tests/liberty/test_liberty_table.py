"""Liberty table lookup tests."""

import numpy as np
import pytest

from odpad_ivwatch.liberty.model import Table
from odpad_ivwatch.liberty.table import OutsideGrid, inside, interpolate

# Input transition (index_1) by output load (index_2), with no two entries equal
INDEX_1 = [0.1, 0.5, 2.0]
INDEX_2 = [0.01, 0.05, 0.2]
VALUES = [
    [1.0, 2.0, 4.0],
    [1.5, 3.0, 7.0],
    [3.0, 5.5, 11.0],
]


def make_table():
    return Table(list(INDEX_1), list(INDEX_2), np.array(VALUES), "delay_3x3")


def test_off_grid_in_both_axes():
    print("interpolating between grid lines in the first and the last interval of both axes")
    table = make_table()

    # First intervals: weights (0.3 - 0.1) / 0.4 = 0.5 and (0.02 - 0.01) / 0.04 = 0.25
    # rows 1.0 + 0.25 * 1.0 = 1.25 and 1.5 + 0.25 * 1.5 = 1.875, so 1.25 + 0.5 * 0.625 = 1.5625
    assert interpolate(table, 0.3, 0.02) == pytest.approx(1.5625, rel=1e-12)

    # Last intervals: weights (1.7 - 0.5) / 1.5 = 0.8 and (0.17 - 0.05) / 0.15 = 0.8
    # rows 3.0 + 0.8 * 4.0 = 6.2 and 5.5 + 0.8 * 5.5 = 9.9, so 6.2 + 0.8 * 3.7 = 9.16
    assert interpolate(table, 1.7, 0.17) == pytest.approx(9.16, rel=1e-12)

    # Last interval of index_1 only: weights 0.5 and 0.5
    # rows 1.5 + 0.5 * 1.5 = 2.25 and 3.0 + 0.5 * 2.5 = 4.25, so 3.25
    assert interpolate(table, 1.25, 0.03) == pytest.approx(3.25, rel=1e-12)

    # Last interval of index_2 only: weights (0.2 - 0.1) / 0.4 = 0.25 and (0.08 - 0.05) / 0.15 = 0.2
    # rows 2.0 + 0.2 * 2.0 = 2.4 and 3.0 + 0.2 * 4.0 = 3.8, so 2.4 + 0.25 * 1.4 = 2.75
    assert interpolate(table, 0.2, 0.08) == pytest.approx(2.75, rel=1e-12)
    print("all four points match the hand calculation")


def test_swapped_axes_differ():
    print("checking that index_1 is the row and index_2 the column")
    table = Table([1.0, 2.0], [1.0, 2.0], np.array([[10.0, 20.0], [30.0, 40.0]]), "delay_2x2")

    # Weights 0.25 on index_1 and 0.75 on index_2: 10 + 0.25 * 20 + 0.75 * 10 = 22.5
    assert interpolate(table, 1.25, 1.75) == pytest.approx(22.5, rel=1e-12)

    # Swapped: 10 + 0.75 * 20 + 0.25 * 10 = 27.5
    assert interpolate(table, 1.75, 1.25) == pytest.approx(27.5, rel=1e-12)


def test_grid_lines_and_corners():
    print("reading the table on grid lines and at its four corners")
    table = make_table()
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert interpolate(table, x1, x2) == VALUES[row][column]

    # On the line index_1 = 0.5 between loads: 1.5 + 0.25 * 1.5
    assert interpolate(table, 0.5, 0.02) == pytest.approx(1.875, rel=1e-12)

    # On the line index_2 = 0.05 between slews: 2.0 + 0.5 * 1.0
    assert interpolate(table, 0.3, 0.05) == pytest.approx(2.5, rel=1e-12)
    print("corners read 1, 4, 3 and 11")


@pytest.mark.parametrize("axis", [1, 2])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_just_past_an_edge_fails(axis, edge):
    print(f"stepping 1e-6 of the span past the {edge} edge of index_{axis}")
    table = make_table()
    index = INDEX_1 if axis == 1 else INDEX_2
    step = 1e-6 * (index[-1] - index[0])
    value = index[0] - step if edge == "low" else index[-1] + step
    point = [0.3, 0.02]
    point[axis - 1] = value
    with pytest.raises(OutsideGrid, match=rf"index_{axis} {value:.6g} lies outside the grid"):
        interpolate(table, *point)
    assert not inside(table, *point)


@pytest.mark.parametrize("axis", [1, 2])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_within_tolerance_of_an_edge_passes(axis, edge):
    print(f"stepping 1e-12 past the {edge} edge of index_{axis}")
    table = make_table()
    index = INDEX_1 if axis == 1 else INDEX_2
    value = index[0] - 1e-12 if edge == "low" else index[-1] + 1e-12
    point = [INDEX_1[0], INDEX_2[0]]
    point[axis - 1] = value
    assert inside(table, *point)
    row = 0 if axis == 2 or edge == "low" else 2
    column = 0 if axis == 1 or edge == "low" else 2
    assert interpolate(table, *point) == pytest.approx(VALUES[row][column], rel=1e-9)


def test_outside_grid_is_a_value_error():
    print("checking that OutsideGrid is a ValueError")
    with pytest.raises(ValueError):
        interpolate(make_table(), 5.0, 0.02)


@pytest.mark.parametrize("point", [(float("nan"), 0.02), (0.3, float("nan")), (float("inf"), 0.02)])
def test_not_a_number_fails(point):
    print(f"looking up {point}, which is no point of any grid")
    with pytest.raises(OutsideGrid, match="is not a finite number"):
        interpolate(make_table(), *point)
    assert not inside(make_table(), *point)


def test_single_point_axis():
    print("a single load point must be hit exactly, the slew axis still interpolates")
    table = Table([0.1, 0.5], [0.05], np.array([[2.0], [3.0]]), "delay_2x1")
    assert interpolate(table, 0.3, 0.05) == pytest.approx(2.5, rel=1e-12)
    assert not inside(table, 0.3, 0.0500001)
    with pytest.raises(OutsideGrid, match="index_2 0.0500001"):
        interpolate(table, 0.3, 0.0500001)
    with pytest.raises(OutsideGrid, match="index_2 0.0499999"):
        interpolate(table, 0.3, 0.0499999)


def test_table_on_index_1_alone_and_scalar():
    print("a table without index_2 ignores the load, a scalar table ignores both")
    table = Table([0.1, 0.5], [], np.array([[2.0], [6.0]]), "slew_2")
    assert interpolate(table, 0.2, 123.0) == pytest.approx(3.0, rel=1e-12)
    with pytest.raises(OutsideGrid, match="index_1"):
        interpolate(table, 0.6, 0.0)
    scalar = Table([], [], np.array([[-4.5]]), "scalar")
    assert interpolate(scalar, 7.0, 8.0) == -4.5
