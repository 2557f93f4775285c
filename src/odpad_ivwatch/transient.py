"""Fixture operating points and transients"""

import numpy as np

from .deck import FIXTURE_SHORT_OHM

# OUT steps in 100 ps with its 50 % point at t = 1 ns
EDGE_DELAY_S = 0.95e-9
EDGE_TRANSITION_S = 100e-12

CHARGE_DELAY_NS = 1.0
CHARGE_RAMP_NS = 10.0
CHARGE_HOLD_NS = 10.0
CHARGE_SPAN_SHARE = 0.1
CHARGE_STEP_PS = 50.0


class TransientError(Exception):
    pass


def set_fixture(session, r_ohm, v_fixture):
    """Fixture branch of R_ohm to a constant V_fixture, for DC analyses and transients alike."""
    session.command(f"alter rfixture = {r_ohm:.6g}")
    session.command(f"alter vdrive dc = {v_fixture:.6f}")
    session.command(f"alter @vdrive[pwl] = [ 0 {v_fixture:.6f} 1 {v_fixture:.6f} ]")


def set_inputs(session, levels, data_to=None):
    """Enable and data levels; with data_to, OUT steps to that level at t = 1 ns."""
    enable_v, data_v = levels
    data_to = data_v if data_to is None else data_to
    session.command(f"alter venable dc = {enable_v:.4f}")
    session.command(f"alter vdata dc = {data_v:.4f}")
    session.command(f"alter @vdata[pulse] = [ {data_v:.4f} {data_to:.4f} {EDGE_DELAY_S:.4g} "
                    f"{EDGE_TRANSITION_S:.4g} {EDGE_TRANSITION_S:.4g} 1 2 ]")


def pad_voltage(session, pad_node, what):
    """Pad voltage at the DC operating point of the present settings."""
    vectors = session.run_analysis("op", what, [pad_node])
    return float(vectors[pad_node][0])


def fixture_edge(session, levels_from, levels_to, fixture, pad_node, what):
    """Operating points before and after an OUT step into a fixture, and the transient between.

    fixture holds r_load, v_fixture, window_ns and step_ps. The enable stays at its level
    from levels_from.
    """
    r_load, v_fixture = fixture["r_load"], fixture["v_fixture"]
    set_fixture(session, r_load, v_fixture)
    set_inputs(session, levels_to)
    v_end = pad_voltage(session, pad_node, f"{what}, operating point after the edge")
    set_inputs(session, levels_from)
    v_start = pad_voltage(session, pad_node, f"{what}, operating point before the edge")

    set_inputs(session, levels_from, data_to=levels_to[1])
    step = fixture["step_ps"] * 1e-12
    window = fixture["window_ns"] * 1e-9
    vectors = session.run_analysis(f"tran {step:.4g} {window:.4g} 0 {step:.4g}", what,
                                   ["time", pad_node, "vpad#branch"])
    time, voltage = vectors["time"], vectors[pad_node]
    if time[-1] < window * (1 - 1e-9):
        raise TransientError(f"{what}: the transient stopped at {time[-1] * 1e9:.4g} ns of {fixture['window_ns']} ns")
    if abs(voltage[0] - v_start) > 1e-3 * max(abs(v_end - v_start), 1e-3):
        raise TransientError(f"{what}: the transient starts at {voltage[0]:.6g} V, not at the operating point "
                             f"{v_start:.6g} V")

    # leave the branch short and OUT static for what follows
    set_fixture(session, FIXTURE_SHORT_OHM, 0.0)
    set_inputs(session, levels_from)
    return {"time": time, "voltage": voltage, "current": -vectors["vpad#branch"],
            "v_start": v_start, "v_end": v_end}


def charge_span(vtyp_mv):
    """Pad voltages in volts at the start and the end of the charge ramp."""
    middle = vtyp_mv / 2000
    return middle - CHARGE_SPAN_SHARE * vtyp_mv / 2000, middle + CHARGE_SPAN_SHARE * vtyp_mv / 2000


def charge_ramp(session, levels_z, vtyp_mv, pad_node, what):
    """Three-state pad ramped slowly by a tenth of Vtyp around Vtyp/2 through the short branch."""
    low, high = charge_span(vtyp_mv)
    set_inputs(session, levels_z)
    set_fixture(session, FIXTURE_SHORT_OHM, low)
    start = CHARGE_DELAY_NS
    top = start + CHARGE_RAMP_NS
    stop = top + CHARGE_HOLD_NS
    session.command(f"alter @vdrive[pwl] = [ 0 {low:.6f} {start:g}n {low:.6f} {top:g}n {high:.6f} "
                    f"{stop:g}n {high:.6f} ]")
    step = CHARGE_STEP_PS * 1e-12
    vectors = session.run_analysis(f"tran {step:.4g} {stop:g}n 0 {step:.4g}", what,
                                   ["time", pad_node, "vpad#branch"])
    set_fixture(session, FIXTURE_SHORT_OHM, 0.0)
    return {"time": vectors["time"], "voltage": vectors[pad_node], "current": -vectors["vpad#branch"],
            "span_v": (low, high)}


def edge_levels(levels, edge):
    """Sweep levels before and after an edge: rising goes from driving low to driving high."""
    if edge == "rising":
        return levels["low"], levels["high"]
    if edge == "falling":
        return levels["high"], levels["low"]
    raise TransientError(f"unknown edge {edge}")


def ramp_fixtures(pad, corner):
    """The [Ramp] fixture of each edge: R_load to ground for rising, to Vcc for falling."""
    settings = pad.get("ramp")
    if not isinstance(settings, dict):
        raise TransientError("the pad file has no [ramp] table")
    for key in ("r_load", "step_ps", "window_ns"):
        if key not in settings:
            raise TransientError(f"the pad file's [ramp] table has no {key}")
    windows = settings["window_ns"]
    if corner.name not in windows:
        raise TransientError(f"the pad file's [ramp] window_ns gives no window for corner {corner.name}")
    values = {"r_load": float(settings["r_load"]), "step_ps": float(settings["step_ps"]),
              "window_ns": float(windows[corner.name])}
    for key, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise TransientError(f"the pad file's [ramp] {key} must be positive, not {value}")
    vcc = corner.vcc_mv / 1000
    return {"rising": dict(values, v_fixture=0.0), "falling": dict(values, v_fixture=vcc)}
