"""Table lookup."""

import bisect
import math

import numpy as np

from .model import Table

RELATIVE_TOLERANCE = 1e-9


class OutsideGrid(ValueError):
    pass


def locate(index, value, axis):
    """The interval of an index that holds a value, as (lower position, weight of the upper point).

    A point within the tolerance past an edge is taken as on the edge, so that a load or slew
    that went through a unit conversion still finds its grid line.
    """
    if not math.isfinite(value):
        raise OutsideGrid(f"{axis} {value} is not a finite number")
    if len(index) == 0:
        return 0, 0.0
    first, last = index[0], index[-1]
    tolerance = RELATIVE_TOLERANCE * (last - first if len(index) > 1 else abs(first))
    if value < first - tolerance or value > last + tolerance:
        raise OutsideGrid(f"{axis} {value:.6g} lies outside the grid {first:.6g} to {last:.6g}")
    if len(index) == 1:
        return 0, 0.0
    value = min(max(value, first), last)
    lower = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    weight = (value - index[lower]) / (index[lower + 1] - index[lower])
    return lower, weight


def inside(table: Table, x1, x2) -> bool:
    try:
        locate(list(table.index_1), float(x1), "index_1")
        locate(list(table.index_2), float(x2), "index_2")
    except OutsideGrid:
        return False
    return True


def interpolate(table: Table, x1, x2) -> float:
    """The table's value at index_1 = x1 and index_2 = x2, bilinear between grid points."""
    row, weight_1 = locate(list(table.index_1), float(x1), "index_1")
    column, weight_2 = locate(list(table.index_2), float(x2), "index_2")
    values = np.asarray(table.values, dtype=float)

    # Blend along index_2 in the two rows, then along index_1
    def along_2(at):
        if weight_2 == 0.0:
            return values[at, column]
        return (1 - weight_2) * values[at, column] + weight_2 * values[at, column + 1]

    if weight_1 == 0.0:
        return float(along_2(row))
    return float((1 - weight_1) * along_2(row) + weight_1 * along_2(row + 1))
