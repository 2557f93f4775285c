"""Clamp subtraction"""

from dataclasses import dataclass

import numpy as np

from .sweep import Curve, bound

TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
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


def require(curves, mode, corner):
    names = {"low": "driving-low", "high": "driving-high", "z": "three-state", "z_high": "three-state (data high)"}
    if mode not in curves:
        raise SubtractError(f"{corner}: the {names[mode]} sweep is missing, so no table can be subtracted")
    return curves[mode]


def on_grid(curve, voltage_mv, corner, what):
    index = np.searchsorted(curve.voltage_mv, voltage_mv)
    inside = index < len(curve.voltage_mv)
    if not np.all(inside) or np.any(curve.voltage_mv[index] != voltage_mv):
        raise SubtractError(f"{corner}: {what}: the three-state sweep has no point at some pad voltage")
    return curve.current[index]


def subtract(corner, vc_mv, curves, vlow_mv):
    """Whole-curve subtraction, then the Vcc-relative axis, then the clamp chop."""
    low = require(curves, "low", corner)
    high = require(curves, "high", corner)
    z = require(curves, "z", corner)

    # subtract the three-state curve over the whole range
    pulldown = low.current - on_grid(z, low.voltage_mv, corner, "pulldown")
    pullup = high.current - on_grid(z, high.voltage_mv, corner, "pullup")

    # turn the pullup to Vtable = Vc - Vpad
    pullup_axis = vc_mv - high.voltage_mv[::-1]
    pullup = pullup[::-1]

    # chop the three-state curve into the two clamps
    zero = on_grid(z, np.array([0]), corner, "clamp split")[0]
    gnd_mask = (z.voltage_mv >= vlow_mv) & (z.voltage_mv <= 0)
    gnd_axis = z.voltage_mv[gnd_mask]
    gnd = z.current[gnd_mask] - zero
    power_mask = z.voltage_mv >= 0
    power_axis = vc_mv - z.voltage_mv[power_mask][::-1]
    power = z.current[power_mask][::-1]

    tables = {
        "pulldown": Curve(low.voltage_mv.copy(), pulldown),
        "pullup": Curve(pullup_axis, pullup),
        "gnd_clamp": Curve(gnd_axis, gnd),
        "power_clamp": Curve(power_axis, power),
    }
    return CornerTables(corner, vc_mv, tables, curves, data_leak(curves, corner))


def data_leak(curves, corner):
    """Largest difference of the three-state sweeps with data high and low, in playback bounds."""
    if "z_high" not in curves:
        return float("nan")
    z_high = curves["z_high"]
    z = on_grid(curves["z"], z_high.voltage_mv, corner, "data-leak check")
    return float(np.max(np.abs(z_high.current - z) / bound(z)))
