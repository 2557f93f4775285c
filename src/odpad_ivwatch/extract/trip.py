"""Trip points of an input buffer"""

import numpy as np

# DC sweeps of the pad in both directions
STEP_MV = 5

# The transient ramp crosses a window around each DC trip point at 1 V/ms. The filter ahead of the
# buffer (about 163 ns at tt) alone would allow 30 V/ms, but the VCCHIB mode's rising trip lags
# its DC value by 18.9 mV at 10 V/ms, 10.2 mV at 3 V/ms and 5.7 mV at 1 V/ms (tt), growing about as
# the square root of the rate.
RAMP_V_PER_MS = 1.0
RAMP_HALF_SPAN_MV = 15
RAMP_LEAD_US = 1.0
RAMP_HOLD_US = 1.0
RAMP_STEP_NS = 10.0
AGREE_MV = 10.0
DIRECTIONS = ("rising", "falling")


class TripError(Exception):
    pass


def crossing(pad_v, out_v, half_v, what):
    """Pad voltage at which the output crosses half its supply, between the sweep points around it."""
    pad_v = np.asarray(pad_v, dtype=float)
    out_v = np.asarray(out_v, dtype=float)
    if len(pad_v) != len(out_v) or len(pad_v) < 2:
        raise TripError(f"{what}: the sweep has {len(pad_v)} pad voltages and {len(out_v)} output values")
    if not (np.all(np.isfinite(pad_v)) and np.all(np.isfinite(out_v))):
        raise TripError(f"{what}: the sweep holds a value that is not finite")
    above = out_v > half_v
    changes = np.flatnonzero(above[1:] != above[:-1])
    if not len(changes):
        raise TripError(f"{what}: the output never crosses {half_v:.3f} V on {pad_v[0]:.3f} to {pad_v[-1]:.3f} V")
    if len(changes) > 1:
        places = ", ".join(f"{pad_v[index]:.3f} V" for index in changes)
        raise TripError(f"{what}: the output crosses {half_v:.3f} V {len(changes)} times, after {places}")
    index = int(changes[0])
    share = (half_v - out_v[index]) / (out_v[index + 1] - out_v[index])
    return float(pad_v[index] + share * (pad_v[index + 1] - pad_v[index]))


def direction(pad_v, what):
    """Rising or falling, for a sweep whose pad voltage moves one way only."""
    steps = np.diff(np.asarray(pad_v, dtype=float))
    if len(steps) and np.all(steps > 0):
        return "rising"
    if len(steps) and np.all(steps < 0):
        return "falling"
    raise TripError(f"{what}: the pad voltage of the sweep does not move one way only")


def trip_points(sweeps, half_v, what):
    """Rising and falling trip points of two sweeps (pad, output), each named by its own direction."""
    found = {}
    for pad_v, out_v in sweeps:
        edge = direction(pad_v, what)
        if edge in found:
            raise TripError(f"{what}: both sweeps are {edge}")
        found[edge] = crossing(pad_v, out_v, half_v, f"{what} {edge} sweep")
    missing = [edge for edge in DIRECTIONS if edge not in found]
    if missing:
        raise TripError(f"{what}: no {' or '.join(missing)} sweep")
    return {edge: found[edge] for edge in DIRECTIONS}


def outside(trips, vinl, vinh):
    """Trip points outside Vinl to Vinh, as (direction, volts)."""
    return [(edge, volts) for edge, volts in trips.items() if not vinl <= volts <= vinh]


def ramp_plan(trip_v, edge, vc_v):
    """Pad PWL of the transient check: a quick move to the window's start, a hold, then the slow ramp.

    The move starts from the rail that puts the buffer on the right branch of its hysteresis.
    """
    span = RAMP_HALF_SPAN_MV / 1000
    start_v, stop_v, rail = ((trip_v - span, trip_v + span, 0.0) if edge == "rising"
                             else (trip_v + span, trip_v - span, vc_v))
    lead = RAMP_LEAD_US * 1e-6
    hold = lead + RAMP_HOLD_US * 1e-6
    end = hold + abs(stop_v - start_v) / (RAMP_V_PER_MS * 1e3)
    return [(0.0, rail), (lead, start_v), (hold, start_v), (end, stop_v)]


def ramp_crossing(time_s, pad_v, out_v, half_v, after_s, what):
    """Pad voltage at the time the output crosses half its supply, after the hold."""
    time_s = np.asarray(time_s, dtype=float)
    pad_v = np.asarray(pad_v, dtype=float)
    out_v = np.asarray(out_v, dtype=float)
    late = time_s >= after_s
    if np.count_nonzero(late) < 2:
        raise TripError(f"{what}: the transient holds no ramp after {after_s * 1e6:.2f} us")
    time_s, pad_v, out_v = time_s[late], pad_v[late], out_v[late]
    above = out_v > half_v
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise TripError(f"{what}: the output crosses {half_v:.3f} V {len(changes)} times on the ramp from "
                        f"{pad_v[0]:.3f} to {pad_v[-1]:.3f} V, not once")
    index = int(changes[0])
    share = (half_v - out_v[index]) / (out_v[index + 1] - out_v[index])
    at = time_s[index] + share * (time_s[index + 1] - time_s[index])
    return float(np.interp(at, time_s, pad_v))


def compare(dc, ramp, limit_mv=AGREE_MV):
    """Differences in mV of the ramp's crossings from the DC trip points, with those past the limit."""
    rows = []
    for key in sorted(dc):
        if key not in ramp:
            raise TripError(f"the transient ramp has no {key[0]} {key[1]} crossing")
        difference = 1000 * (ramp[key] - dc[key])
        rows.append({"model": key[0], "edge": key[1], "dc_v": dc[key], "ramp_v": ramp[key],
                     "difference_mv": difference, "agrees": abs(difference) <= limit_mv})
    return rows
