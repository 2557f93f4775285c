"""Fixture operating points and transients"""

import numpy as np

from ..spice.deck import FIXTURE_SHORT_OHM, Probe

# OUT steps in 100 ps with its 50 % point at t = 1 ns, which is time zero of every waveform
EDGE_DELAY_S = 0.95e-9
EDGE_TRANSITION_S = 100e-12
TIME_ZERO_S = EDGE_DELAY_S + EDGE_TRANSITION_S / 2

# The switch check loads the pad lightly, so that a weak driver at its slow corner still passes
SWITCH_LOAD_OHM = 1000.0
SWITCH_SHARE = 0.5

# A waveform has settled when its last tenth stays within 0.2 % of the swing of its DC end
SETTLE_SHARE = 0.002
SETTLE_TAIL = 0.1

# Fixtures of the V-t tables: each edge into R_fixture to ground and to Vcc
FIXTURES = {"gnd": "0 V", "vcc": "Vcc"}
EDGES = ("rising", "falling")

CHARGE_DELAY_NS = 1.0
CHARGE_RAMP_NS = 10.0
CHARGE_HOLD_NS = 10.0
CHARGE_SPAN_SHARE = 0.1
CHARGE_STEP_PS = 50.0


class TransientError(Exception):
    pass


def set_fixture(session, r_ohm, v_fixture, probe=None):
    """Fixture branch of R_ohm to a constant V_fixture, for DC analyses and transients alike."""
    probe = probe or Probe()
    session.command(f"alter {probe.fixture} = {r_ohm:.6g}")
    session.command(f"alter {probe.drive} dc = {v_fixture:.6f}")
    session.command(f"alter @{probe.drive}[pwl] = [ 0 {v_fixture:.6f} 1 {v_fixture:.6f} ]")


def set_inputs(session, levels, data_to=None):
    """Enable and data levels; with data_to, OUT steps to that level at t = 1 ns."""
    if levels is None:
        return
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


def fixture_edge(session, levels_from, levels_to, fixture, pad_node, what, probe_times=None):
    """Operating points before and after an OUT step into a fixture, and the transient between.

    fixture holds r_load, v_fixture, window_ns and step_ps. The enable stays at its level
    from levels_from. With probe_times (seconds after time zero), every node voltage of the
    transient is also returned at those times.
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

    nodes = node_voltages(session, time, probe_times) if probe_times else None

    # leave the branch short and OUT static for what follows
    set_fixture(session, FIXTURE_SHORT_OHM, 0.0)
    set_inputs(session, levels_from)
    return {"time": time, "voltage": voltage, "current": -vectors["vpad#branch"],
            "v_start": v_start, "v_end": v_end, "nodes": nodes}


def node_voltages(session, time, probe_times):
    """Every node voltage of the last transient at some times after time zero, keyed by node."""
    plot = session.ngspice.plot(None, session.ngspice.last_plot)
    at = TIME_ZERO_S + np.asarray(probe_times, dtype=float)
    if at[-1] > time[-1] * (1 + 1e-9):
        raise TransientError(f"a probe time of {at[-1] * 1e9:.4g} ns lies past the transient's end")
    found = {}
    for name in plot:
        if name == "time" or "#" in name:
            continue
        values = np.real(np.asarray(plot[name].to_waveform(), dtype=complex))
        if len(values) != len(time):
            continue
        found[name.lower()] = [float(value) for value in np.interp(at, time, values)]
    return found


def check_switched(v_low, v_high, vcc, levels, what):
    """Refuse a pad whose OUT levels into the light load differ by no more than half of Vcc."""
    apart = v_high - v_low
    if not np.isfinite(apart) or apart <= SWITCH_SHARE * vcc:
        raise TransientError(
            f"{what}: the pad did not switch: into {SWITCH_LOAD_OHM:g} ohm to {vcc / 2:g} V it sits at "
            f"{v_low:.4g} V with enable {levels['low'][0]:g} V and OUT {levels['low'][1]:g} V, and at "
            f"{v_high:.4g} V with enable {levels['high'][0]:g} V and OUT {levels['high'][1]:g} V, "
            f"{apart:.4g} V apart, which is not more than half of Vcc ({SWITCH_SHARE * vcc:g} V)")
    return apart


def switch_check(session, levels, vcc, pad_node, what):
    """Operating points with OUT low and OUT high into the light load to Vcc/2, before any sweep."""
    set_fixture(session, SWITCH_LOAD_OHM, vcc / 2)
    found = {}
    for mode in ("low", "high"):
        set_inputs(session, levels[mode])
        found[mode] = pad_voltage(session, pad_node, f"{what}, OUT {mode}")
    set_fixture(session, FIXTURE_SHORT_OHM, 0.0)
    set_inputs(session, levels["low"])
    check_switched(found["low"], found["high"], vcc, levels, what)
    return found


def settle_share(time, voltage, v_start, v_end):
    """Largest distance from the DC end over the last tenth of the waveform, as a share of its swing."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    swing = abs(v_end - v_start)
    if len(time) < 2 or not np.all(np.isfinite(voltage)) or not np.isfinite(swing):
        raise TransientError("a waveform needs at least 2 finite points and a finite swing")
    if swing == 0:
        return float("inf")
    tail = time >= time[-1] - SETTLE_TAIL * (time[-1] - time[0])
    return float(np.max(np.abs(voltage[tail] - v_end)) / swing)


def waveform_part(time, voltage):
    """The part of a transient from time zero on, with time counted from it."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    after = time > TIME_ZERO_S
    if not np.any(after) or time[0] > TIME_ZERO_S:
        raise TransientError("the transient does not span time zero")
    first = float(np.interp(TIME_ZERO_S, time, voltage))
    return (np.concatenate([[0.0], time[after] - TIME_ZERO_S]),
            np.concatenate([[first], voltage[after]]))


def charge_span(vtyp_mv):
    """Pad voltages in volts at the start and the end of the charge ramp."""
    middle = vtyp_mv / 2000
    return middle - CHARGE_SPAN_SHARE * vtyp_mv / 2000, middle + CHARGE_SPAN_SHARE * vtyp_mv / 2000


def charge_ramp(session, levels_z, vtyp_mv, pad_node, what, probe=None):
    """Three-state pad ramped slowly by a tenth of Vtyp around Vtyp/2 through the short branch."""
    probe = probe or Probe()
    low, high = charge_span(vtyp_mv)
    set_inputs(session, levels_z)
    set_fixture(session, FIXTURE_SHORT_OHM, low, probe)
    start = CHARGE_DELAY_NS
    top = start + CHARGE_RAMP_NS
    stop = top + CHARGE_HOLD_NS
    session.command(f"alter @{probe.drive}[pwl] = [ 0 {low:.6f} {start:g}n {low:.6f} {top:g}n {high:.6f} "
                    f"{stop:g}n {high:.6f} ]")
    step = CHARGE_STEP_PS * 1e-12
    vectors = session.run_analysis(f"tran {step:.4g} {stop:g}n 0 {step:.4g}", what,
                                   ["time", pad_node, probe.branch])
    set_fixture(session, FIXTURE_SHORT_OHM, 0.0, probe)
    return {"time": vectors["time"], "voltage": vectors[pad_node], "current": -vectors[probe.branch],
            "span_v": (low, high)}


def edge_levels(levels, edge):
    """Sweep levels before and after an edge: rising goes from driving low to driving high."""
    if edge == "rising":
        return levels["low"], levels["high"]
    if edge == "falling":
        return levels["high"], levels["low"]
    raise TransientError(f"unknown edge {edge}")


def waveform_fixtures(pad, corner):
    """The four fixtures of a corner: each edge into R_fixture to ground and to Vcc.

    Keys are EDGE_FIXTURE (rising_gnd, rising_vcc, falling_gnd, falling_vcc).
    """
    settings = pad.get("transients")
    if not isinstance(settings, dict):
        raise TransientError("the pad file has no [transients] table")
    for key in ("r_fixture", "step_ps", "window_ns"):
        if key not in settings:
            raise TransientError(f"the pad file's [transients] table has no {key}")
    windows = settings["window_ns"]
    if not isinstance(windows, dict) or corner.name not in windows:
        raise TransientError(f"the pad file's [transients] window_ns gives no window for corner {corner.name}")
    values = {}
    for key, value in (("r_load", settings["r_fixture"]), ("step_ps", settings["step_ps"]),
                       ("window_ns", windows[corner.name])):
        try:
            values[key] = float(value)
        except (TypeError, ValueError):
            raise TransientError(f"the pad file's [transients] {key} is not a number: {value!r}") from None
        if not np.isfinite(values[key]) or values[key] <= 0:
            raise TransientError(f"the pad file's [transients] {key} must be positive, not {value}")
    if values["window_ns"] * 1e-9 <= 10 * TIME_ZERO_S:
        raise TransientError(f"the {corner.name} window of {values['window_ns']:g} ns is too short to hold an edge")
    vcc = corner.vcc_mv / 1000
    return {f"{edge}_{fixture}": dict(values, edge=edge, fixture=fixture,
                                      v_fixture=0.0 if fixture == "gnd" else vcc)
            for edge in EDGES for fixture in FIXTURES}


def ramp_fixtures(pad, corner):
    """The ramp bench's fixture of each edge: R_fixture to ground for rising, to Vcc for falling.

    The bench's window comes from the [ramp] table and needs to reach only past the 80 % point.
    """
    fixtures = waveform_fixtures(pad, corner)
    settings = pad.get("ramp")
    if not isinstance(settings, dict) or not isinstance(settings.get("window_ns"), dict):
        raise TransientError("the pad file has no [ramp] table with window_ns")
    if corner.name not in settings["window_ns"]:
        raise TransientError(f"the pad file's [ramp] window_ns gives no window for corner {corner.name}")
    window = settings["window_ns"][corner.name]
    if not isinstance(window, (int, float)) or not np.isfinite(window) or window * 1e-9 <= 10 * TIME_ZERO_S:
        raise TransientError(f"the pad file's [ramp] window of {window!r} ns at {corner.name} is too short")
    return {edge: dict(fixtures[name], window_ns=float(window)) for edge, name in RAMP_WAVEFORMS.items()}


def fixture_text(fixture):
    """Words for a fixture, such as 'rising into 50 ohm to 0 V'."""
    return f"{fixture['edge']} into {fixture['r_load']:g} ohm to {FIXTURES[fixture['fixture']]}"


# [Ramp] takes the edges that move the most current: rising into ground, falling into Vcc
RAMP_WAVEFORMS = {"rising": "rising_gnd", "falling": "falling_vcc"}
