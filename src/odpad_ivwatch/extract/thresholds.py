"""Input thresholds of a pad's input buffer"""

import numpy as np

# The pad is swept up and down in 5 mV steps, and each threshold is then located in 0.5 mV steps
COARSE_MV = 5
FINE_TENTHS = 5
FINE_SPAN_MV = 50

# Vinl and Vinh: the output within this share of the core supply from its rail
RAIL_SHARE = 0.1
DIRECTIONS = ("rising", "falling")


class ThresholdError(Exception):
    pass


def settled_index(out_v, inside, what):
    """First sweep index from which the output stays inside its band to the end of the sweep."""
    out_v = np.asarray(out_v, dtype=float)
    if not len(out_v) or not np.all(np.isfinite(out_v)):
        raise ThresholdError(f"{what}: the sweep holds no points or a value that is not finite")
    flags = inside(out_v)
    if not flags[-1]:
        raise ThresholdError(f"{what}: the output never stays within {100 * RAIL_SHARE:g} % of its rail")
    outside = np.flatnonzero(~flags)
    if not len(outside):
        raise ThresholdError(f"{what}: the output is within {100 * RAIL_SHARE:g} % of its rail from the first "
                             f"point on, so it never left the other rail")
    return int(outside[-1]) + 1


def band(direction, supply_v):
    """The band that the output settles into on a sweep of the direction: the high rail rising, the low falling."""
    if direction == "rising":
        return lambda out_v: out_v >= (1 - RAIL_SHARE) * supply_v
    if direction == "falling":
        return lambda out_v: out_v <= RAIL_SHARE * supply_v
    raise ThresholdError(f"unknown direction {direction}")


def pick(pad_v, out_v, supply_v, direction, what):
    """Vinh from a rising sweep or Vinl from a falling one: the pad voltage from which the output stays
    within 10 % of the supply from the rail it moves to."""
    pad_v = np.asarray(pad_v, dtype=float)
    if len(pad_v) != len(out_v) or len(pad_v) < 2:
        raise ThresholdError(f"{what}: the sweep has {len(pad_v)} pad voltages and {len(out_v)} output values")
    steps = np.diff(pad_v)
    if not (np.all(steps > 0) if direction == "rising" else np.all(steps < 0)):
        raise ThresholdError(f"{what}: the pad voltage of a {direction} sweep does not move that way only")
    return float(pad_v[settled_index(out_v, band(direction, supply_v), what)])


def half_crossing(pad_v, out_v, supply_v):
    """Pad voltage where the output crosses half the supply, interpolated, or None where it does not once."""
    out_v = np.asarray(out_v, dtype=float)
    above = out_v > supply_v / 2
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        return None
    index = int(changes[0])
    share = (supply_v / 2 - out_v[index]) / (out_v[index + 1] - out_v[index])
    return float(pad_v[index] + share * (pad_v[index + 1] - pad_v[index]))


def fine_span(coarse_mv, direction, vc_mv):
    """Start and stop in tenths of a millivolt of the fine sweep that ends at a coarse threshold."""
    if direction == "rising":
        return max(0, coarse_mv - FINE_SPAN_MV) * 10, coarse_mv * 10
    return min(vc_mv, coarse_mv + FINE_SPAN_MV) * 10, coarse_mv * 10


def sweep(session, drive, start_tenths, stop_tenths, step_tenths, node, what):
    """One DC sweep of the pad in tenths of a millivolt; the pad voltages and the output."""
    points = abs(stop_tenths - start_tenths) // abs(step_tenths) + 1
    vectors = session.run_dc(f"dc {drive} {start_tenths / 10000:.5f} {stop_tenths / 10000:.5f} "
                             f"{step_tenths / 10000:.5f}", points, what, ["v-sweep", node])
    planned = np.arange(start_tenths, stop_tenths + np.sign(step_tenths), step_tenths) / 10000
    if len(planned) != points or np.max(np.abs(vectors["v-sweep"] - planned)) > 1e-7:
        raise ThresholdError(f"{what}: the swept voltages differ from the plan")
    return vectors["v-sweep"], vectors[node]


def measure(session, drive, vc_mv, node, supply_v, what):
    """Both sweeps of the pad with the output off and the fine sweep that locates each threshold.

    The enable and data levels of three-state must already be set. Arrays are keyed
    threshold_DIRECTION_coarse_v and so on.
    """
    arrays = {}
    for direction in DIRECTIONS:
        start, stop, step = ((0, vc_mv, COARSE_MV) if direction == "rising" else (vc_mv, 0, -COARSE_MV))
        label = f"{what} {direction} threshold sweep"
        pad_v, out_v = sweep(session, drive, start * 10, stop * 10, step * 10, node, label)
        arrays[f"threshold_{direction}_coarse_v"] = pad_v
        arrays[f"threshold_{direction}_coarse_out"] = out_v
        coarse_mv = round(1000 * pick(pad_v, out_v, supply_v, direction, label))
        first, last = fine_span(coarse_mv, direction, vc_mv)
        step_tenths = FINE_TENTHS if direction == "rising" else -FINE_TENTHS
        pad_v, out_v = sweep(session, drive, first, last, step_tenths, node, f"{label} in 0.5 mV steps")
        arrays[f"threshold_{direction}_fine_v"] = pad_v
        arrays[f"threshold_{direction}_fine_out"] = out_v
    session.command(f"alter {drive} dc = 0")
    return arrays


def located(arrays, supply_v, what):
    """Vinl, Vinh and the half-supply crossing of each direction from a corner's threshold sweeps."""
    found = {}
    for direction in DIRECTIONS:
        names = [f"threshold_{direction}_{part}" for part in ("coarse_v", "coarse_out", "fine_v", "fine_out")]
        missing = [name for name in names if name not in arrays]
        if missing:
            raise ThresholdError(f"{what}: the sweeps hold no {', '.join(missing)}")
        coarse_v, coarse_out, fine_v, fine_out = (np.asarray(arrays[name], dtype=float) for name in names)
        label = f"{what} {direction}"

        # the fine sweep must start outside the band and end inside it
        if band(direction, supply_v)(fine_out[:1])[0]:
            raise ThresholdError(f"{label}: the output is already within {100 * RAIL_SHARE:g} % of its rail at "
                                 f"the start of the fine sweep, so the transition is wider than {FINE_SPAN_MV} mV")
        value = pick(fine_v, fine_out, supply_v, direction, f"{label} in 0.5 mV steps")
        half = half_crossing(fine_v, fine_out, supply_v)
        if half is None:
            half = half_crossing(coarse_v, coarse_out, supply_v)
        if half is None:
            raise ThresholdError(f"{label}: the output does not cross half of its supply exactly once")
        found["vinh" if direction == "rising" else "vinl"] = value
        found[f"{direction}_half_v"] = half
    if found["vinl"] >= found["vinh"]:
        raise ThresholdError(f"{what}: Vinl {found['vinl']:.4f} V is not below Vinh {found['vinh']:.4f} V")
    found["hysteresis_v"] = found["rising_half_v"] - found["falling_half_v"]
    return found
