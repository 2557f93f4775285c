"""Clamp subtraction"""

from dataclasses import dataclass

import numpy as np

from .sweep import INPUT_MODES, MODES, Curve, bound

TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
CLAMP_TABLES = ("gnd_clamp", "power_clamp")
KEYWORDS = {"pulldown": "Pulldown", "pullup": "Pullup",
            "gnd_clamp": "GND Clamp", "power_clamp": "POWER Clamp"}
VCC_RELATIVE = {"pullup", "power_clamp"}


class SubtractError(Exception):
    pass


@dataclass
class CornerTables:
    """Per-corner tables on the corner's own grid, each axis in table millivolts."""
    corner: str
    vc_mv: int
    tables: dict
    curves: dict
    data_leak: float
    modes: tuple = MODES


SWEEP_NAMES = {"low": "driving-low", "high": "driving-high", "z": "three-state", "z_high": "three-state (data high)"}


def checked_modes(modes, where):
    """The modes of an output pad (low, high, z) or of an input pad (z alone), in sweep order."""
    modes = tuple(modes)
    if len(set(modes)) != len(modes) or set(modes) not in (set(MODES), set(INPUT_MODES)):
        raise SubtractError(f"{where}: the modes {', '.join(map(str, modes)) or '(none)'} are neither those of an "
                            f"output pad ({', '.join(MODES)}) nor that of an input pad ({', '.join(INPUT_MODES)})")
    return tuple(mode for mode in MODES if mode in modes)


def tables_of(modes):
    """The tables that the sweeps of these modes give, in the order they are written."""
    return TABLES if checked_modes(modes, "tables") == MODES else CLAMP_TABLES


def require(curves, mode, corner):
    if mode not in curves:
        raise SubtractError(f"{corner}: the {SWEEP_NAMES[mode]} sweep is missing, so no table can be subtracted")
    return curves[mode]


def on_grid(curve, voltage_mv, corner, what, source="the three-state sweep"):
    index = np.searchsorted(curve.voltage_mv, voltage_mv)
    inside = index < len(curve.voltage_mv)
    if not np.all(inside) or np.any(curve.voltage_mv[np.minimum(index, len(curve.voltage_mv) - 1)] != voltage_mv):
        raise SubtractError(f"{corner}: {what}: {source} has no point at some pad voltage")
    return curve.current[index]


def subtract(corner, vc_mv, curves, vlow_mv, modes=MODES):
    """Whole-curve subtraction, then the Vcc-relative axis, then the clamp chop.

    An input pad (modes z alone) gets the two clamp tables and no data-leak figure.
    """
    if checked_modes(modes, corner) == INPUT_MODES:
        return input_tables(corner, vc_mv, curves, vlow_mv)
    low = require(curves, "low", corner)
    high = require(curves, "high", corner)
    z = require(curves, "z", corner)

    # subtract the three-state curve over the whole range
    pulldown = low.current - on_grid(z, low.voltage_mv, corner, "pulldown")
    pullup = high.current - on_grid(z, high.voltage_mv, corner, "pullup")

    # turn the pullup to Vtable = Vc - Vpad
    pullup_axis = vc_mv - high.voltage_mv[::-1]
    pullup = pullup[::-1]

    tables = {
        "pulldown": Curve(low.voltage_mv.copy(), pulldown),
        "pullup": Curve(pullup_axis, pullup),
    }
    tables.update(chop(corner, vc_mv, z, vlow_mv))
    return CornerTables(corner, vc_mv, tables, curves, data_leak(curves, corner))


def input_tables(corner, vc_mv, curves, vlow_mv):
    z = require(curves, "z", corner)

    # refuse driving sweeps, which would mean the pad file and the sweeps disagree
    extra = [SWEEP_NAMES[mode] for mode in ("low", "high", "z_high") if mode in curves]
    if extra:
        raise SubtractError(f"{corner}: an input pad has the three-state sweep alone, but the "
                            f"{' and '.join(extra)} sweep is given too")
    return CornerTables(corner, vc_mv, chop(corner, vc_mv, z, vlow_mv), curves, float("nan"), INPUT_MODES)


def chop(corner, vc_mv, z, vlow_mv):
    """The two clamp tables from the three-state curve, split at 0 V."""
    zero = on_grid(z, np.array([0]), corner, "clamp split")[0]
    gnd_mask = (z.voltage_mv >= vlow_mv) & (z.voltage_mv <= 0)
    gnd_axis = z.voltage_mv[gnd_mask]
    gnd = z.current[gnd_mask] - zero
    power_mask = z.voltage_mv >= 0
    power_axis = vc_mv - z.voltage_mv[power_mask][::-1]
    power = z.current[power_mask][::-1]
    return {"gnd_clamp": Curve(gnd_axis, gnd), "power_clamp": Curve(power_axis, power)}


def data_leak(curves, corner):
    """Largest difference of the three-state sweeps with data high and low, in playback bounds."""
    if "z_high" not in curves:
        return float("nan")
    z_high = curves["z_high"]
    z = on_grid(curves["z"], z_high.voltage_mv, corner, "data-leak check")
    return float(np.max(np.abs(z_high.current - z) / bound(z)))


@dataclass
class Difference:
    table: str
    corner: str
    pad_mv: int
    table_mv: int
    whole_a: float
    piecewise_a: float
    excess: float


def piecewise(corner_tables, vtyp_mv):
    """The s2ibis path: each driver table loses only its own clamp, over that clamp's range.

    The pulldown loses the GND clamp on -Vtyp to 0 V and keeps the POWER clamp. The pullup loses
    the POWER clamp on that table's axis of this corner and keeps the GND clamp. Both tables are
    on the axes of the whole-curve path.
    """
    name = corner_tables.corner
    vc_mv = corner_tables.vc_mv
    if tuple(corner_tables.modes) != MODES:
        raise SubtractError(f"{name}: the piecewise path subtracts from the driving sweeps, which an input pad "
                            f"does not have")
    low = require(corner_tables.curves, "low", name)
    high = require(corner_tables.curves, "high", name)
    gnd = corner_tables.tables["gnd_clamp"]
    power = corner_tables.tables["power_clamp"]

    # pulldown less the GND clamp on -Vtyp..0
    pulldown = low.current.copy()
    inside = (low.voltage_mv >= -vtyp_mv) & (low.voltage_mv <= 0)
    pulldown[inside] -= on_grid(gnd, low.voltage_mv[inside], name, "piecewise pulldown", "the GND clamp table")

    # pullup less the POWER clamp on its own axis
    axis = vc_mv - high.voltage_mv[::-1]
    pullup = high.current[::-1].copy()
    inside = (axis >= power.voltage_mv[0]) & (axis <= power.voltage_mv[-1])
    pullup[inside] -= on_grid(power, axis[inside], name, "piecewise pullup", "the POWER clamp table")
    return {"pulldown": Curve(low.voltage_mv.copy(), pulldown), "pullup": Curve(axis, pullup)}


def path_differences(corner_tables, vtyp_mv):
    """Grid points where the piecewise and whole-curve driver tables differ by more than the bound.

    The bound is the playback bound of the driving sweep's own current at that pad voltage, so a
    listed point is a clamp current that the piecewise model counts twice and playback would miss.
    """
    name = corner_tables.corner
    vc_mv = corner_tables.vc_mv
    other = piecewise(corner_tables, vtyp_mv)
    differences = []
    for table, mode in (("pulldown", "low"), ("pullup", "high")):
        whole = corner_tables.tables[table]
        split = other[table]
        if not np.array_equal(whole.voltage_mv, split.voltage_mv):
            raise SubtractError(f"{name}: the two paths give the {table} on different axes")
        pad_mv = whole.voltage_mv if table == "pulldown" else vc_mv - whole.voltage_mv
        driving = corner_tables.curves[mode].at(pad_mv)
        share = np.abs(split.current - whole.current) / bound(driving)
        for index in np.flatnonzero(share > 1.0):
            differences.append(Difference(table, name, int(pad_mv[index]), int(whole.voltage_mv[index]),
                                          float(whole.current[index]), float(split.current[index]),
                                          float(share[index])))
    return differences


def difference_spans(differences, corner_tables):
    """Runs of listed points on neighbouring grid points, by table and corner, with the worst of each."""
    grids = {}
    rank = {}
    for tables in corner_tables:
        rank[tables.corner] = len(rank)
        vc_mv = tables.vc_mv
        if "pulldown" in tables.tables:
            grids[(tables.corner, "pulldown")] = tables.tables["pulldown"].voltage_mv
        if "pullup" in tables.tables:
            grids[(tables.corner, "pullup")] = np.sort(vc_mv - tables.tables["pullup"].voltage_mv)
    spans = []
    for difference in sorted(differences, key=lambda d: (d.table, rank.get(d.corner, -1), d.pad_mv)):
        grid = grids.get((difference.corner, difference.table))
        if grid is None:
            raise SubtractError(f"a difference names {difference.table} at {difference.corner}, which has no grid")
        position = int(np.searchsorted(grid, difference.pad_mv))
        last = spans[-1] if spans else None
        if (last and last["table"] == difference.table and last["corner"] == difference.corner
                and last["position"] + 1 == position):
            last["to_mv"] = difference.pad_mv
            last["points"] += 1
            if difference.excess > last["worst"].excess:
                last["worst"] = difference
        else:
            last = {"table": difference.table, "corner": difference.corner, "from_mv": difference.pad_mv,
                    "to_mv": difference.pad_mv, "points": 1, "worst": difference}
            spans.append(last)
        last["position"] = position
    for span in spans:
        del span["position"]
    return spans
