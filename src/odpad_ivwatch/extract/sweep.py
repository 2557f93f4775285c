"""Sweep ranges and grids"""

from dataclasses import dataclass, field

import numpy as np

COARSE_MV = 50
FINE_MV = 10
BOUND_RELATIVE = 0.05
BOUND_FLOOR_A = 50e-6
REFINE_SHARE = 0.25

MODES = ("low", "high", "z")
INPUT_MODES = ("z",)


class SweepError(Exception):
    pass


def bound(current):
    """Playback bound at a current: 5 % of its magnitude or 50 uA, whichever is larger."""
    return np.maximum(BOUND_RELATIVE * np.abs(current), BOUND_FLOOR_A)


def require_multiple(value_mv, step_mv, what):
    if value_mv % step_mv:
        raise SweepError(f"{what} of {value_mv} mV is not a whole multiple of the {step_mv} mV grid step")


def lowest_pad_mv(vtyp_mv, vcc_mv):
    """Lowest pad voltage that any corner sweeps: -Vtyp, or Vc - 2 Vtyp for a corner below Vtyp."""
    return min([-vtyp_mv] + [vc - 2 * vtyp_mv for vc in vcc_mv])


def ranges(vtyp_mv, vc_mv, vlow_mv):
    """Pad ranges of one corner in millivolts, keyed by mode.

    The three-state range is [vlow, Vc - vlow], wider than the union of the 2008 message, so that
    both clamp tables start at vlow on the axis that every column shares and playback never
    extrapolates a clamp table inside a sweep.
    """
    low = (-vtyp_mv, 2 * vtyp_mv)
    high = (vc_mv - 2 * vtyp_mv, vc_mv + vtyp_mv)
    return {"low": low, "high": high, "z": (vlow_mv, vc_mv - vlow_mv)}


def union_range(vtyp_mv, vcc_mv):
    """Three-state range of the 2008 message: every driving range of every corner."""
    spans = []
    for vc in vcc_mv:
        spans.append((-vtyp_mv, 2 * vtyp_mv))
        spans.append((vc - 2 * vtyp_mv, vc + vtyp_mv))
    return min(span[0] for span in spans), max(span[1] for span in spans)


def plan_corner(vtyp_mv, vc_mv, vcc_all_mv):
    require_multiple(vtyp_mv, COARSE_MV, "Vtyp")
    for vc in vcc_all_mv:
        require_multiple(vc, COARSE_MV, "Vc")
    vlow = lowest_pad_mv(vtyp_mv, vcc_all_mv)
    spans = ranges(vtyp_mv, vc_mv, vlow)
    for mode in ("low", "high"):
        if spans[mode][0] < spans["z"][0] or spans[mode][1] > spans["z"][1]:
            raise SweepError(f"the three-state sweep does not cover the {mode} sweep")
    return spans


def coarse_grid(span):
    return np.arange(span[0], span[1] + 1, COARSE_MV, dtype=np.int64)


def refine_intervals(voltage_mv, current):
    """Return the left ends of coarse intervals whose chord error calls for the fine step.

    The chord error of an interval is estimated as an eighth of the larger second difference at
    its two ends and is compared with a quarter of the playback bound at the smaller current.
    """
    voltage_mv = np.asarray(voltage_mv)
    current = np.asarray(current, dtype=float)
    if len(voltage_mv) < 3:
        raise SweepError("a coarse sweep of fewer than 3 points cannot be refined")
    if np.any(np.diff(voltage_mv) != COARSE_MV):
        raise SweepError("refinement needs the coarse grid of one sweep")
    second = np.zeros(len(current))
    second[1:-1] = np.abs(current[2:] - 2 * current[1:-1] + current[:-2])
    second[0] = second[1]
    second[-1] = second[-2]
    chord = np.maximum(second[:-1], second[1:]) / 8
    limit = REFINE_SHARE * bound(np.minimum(np.abs(current[:-1]), np.abs(current[1:])))
    return voltage_mv[:-1][chord > limit]


def fine_runs(left_ends):
    """Merge refined intervals into contiguous runs (start, stop) of the fine sweep."""
    runs = []
    for left in sorted(int(value) for value in left_ends):
        if runs and runs[-1][1] == left:
            runs[-1][1] = left + COARSE_MV
        else:
            runs.append([left, left + COARSE_MV])
    return [tuple(run) for run in runs]


@dataclass
class Curve:
    voltage_mv: np.ndarray
    current: np.ndarray

    def merge(self, other):
        voltage = np.concatenate([self.voltage_mv, other.voltage_mv])
        current = np.concatenate([self.current, other.current])
        voltage, index = np.unique(voltage, return_index=True)
        return Curve(voltage, current[index])

    def at(self, voltage_mv):
        index = np.searchsorted(self.voltage_mv, voltage_mv)
        if (np.any(index >= len(self.voltage_mv))
                or np.any(self.voltage_mv[np.minimum(index, len(self.voltage_mv) - 1)] != voltage_mv)):
            raise SweepError("a voltage asked of a curve is not on its grid")
        return self.current[index]


@dataclass
class CornerSweeps:
    corner: str
    vc_mv: int
    curves: dict = field(default_factory=dict)
    refined: list = field(default_factory=list)


MODE_LEVELS = {
    "low": ("on", "low"),
    "high": ("on", "high"),
    "z": ("off", "low"),
    "z_high": ("off", "high"),
}


def is_input(pad):
    """True for a pad file with neither an enable nor a data pin."""
    return "enable" not in pad


def pad_modes(pad):
    """Sweep modes of a pad: the three of an output pad, or three-state alone for an input pad."""
    return INPUT_MODES if is_input(pad) else MODES


def mode_levels(pad, corner, mode, enable=None):
    """Enable and data levels of a mode in volts; enable may come from Liberty instead of the pad file."""
    from ..spice.deck import level_mv

    enable = enable or pad["enable"]
    enable_state, data_state = MODE_LEVELS[mode]
    return (level_mv(enable[enable_state], corner) / 1000,
            level_mv(pad["data"][data_state], corner) / 1000)


def plan_levels(pad, corner):
    """Enable and data levels of every sweep of the extraction, in volts, keyed by mode.

    An input pad has no such pins, so its one mode has no levels (None).
    """
    if is_input(pad):
        return {"z": None}
    return {mode: mode_levels(pad, corner, mode) for mode in MODE_LEVELS}


def set_levels(session, levels):
    if levels is None:
        return
    enable_v, data_v = levels
    session.command(f"alter venable dc = {enable_v:.4f}")
    session.command(f"alter vdata dc = {data_v:.4f}")


def pad_current(session, start_mv, stop_mv, step_mv, what, probe=None):
    from ..spice.deck import Probe

    probe = probe or Probe()
    vectors = session.dc(probe.drive, start_mv, stop_mv, step_mv, what, ["v-sweep", probe.branch])
    voltage_mv = np.arange(start_mv, stop_mv + 1, step_mv, dtype=np.int64)
    if np.max(np.abs(vectors["v-sweep"] * 1000 - voltage_mv)) > 1e-3:
        raise SweepError(f"{what}: the swept voltages differ from the plan")

    # IBIS counts current into the pad; ngspice reports it into the source
    return Curve(voltage_mv, -vectors[probe.branch])


def run_corner(session, levels, corner, spans, modes=MODES, probe=None, label=None):
    """Run every sweep of one corner in its session and return the curves and refined intervals."""
    label = label or corner.name
    curves = {}
    for mode in modes:
        set_levels(session, levels[mode])
        start, stop = spans[mode]
        curves[mode] = pad_current(session, start, stop, COARSE_MV, f"{label} {mode} coarse sweep", probe)

    # data-leak check on the coarse grid only
    if "z_high" in levels:
        set_levels(session, levels["z_high"])
        start, stop = spans["z"]
        curves["z_high"] = pad_current(session, start, stop, COARSE_MV, f"{label} z_high coarse sweep")

    left_ends = set()
    for mode in modes:
        left_ends.update(int(value) for value in refine_intervals(curves[mode].voltage_mv,
                                                                  curves[mode].current))
    runs = fine_runs(left_ends)
    for mode in modes:
        set_levels(session, levels[mode])
        curves[mode] = refine(session, curves[mode], spans[mode], runs, f"{label} {mode}", probe)
    return curves, sorted(left_ends)


def refine(session, curve, span, runs, label, probe=None):
    """Add the fine sweeps of the refined runs inside a span to a coarse curve, at the present levels."""
    start, stop = span
    for run_start, run_stop in runs:
        low, high = max(run_start, start), min(run_stop, stop)
        if high <= low:
            continue
        fine = pad_current(session, low, high, FINE_MV, f"{label} fine sweep {low}..{high} mV", probe)
        curve = curve.merge(fine)
    return curve


def c_comp(session, levels, vtyp_mv, label, frequency=1e6, probe=None):
    """Pad capacitance in three-state at Vtyp/2 from an AC analysis."""
    from ..spice.deck import Probe

    probe = probe or Probe()
    set_levels(session, levels)
    session.command(f"alter {probe.drive} dc = {vtyp_mv / 2000:.4f}")
    session.command(f"ac lin 1 {frequency:g} {frequency:g}")
    plot = session.ngspice.plot(None, session.ngspice.last_plot)
    if probe.branch not in plot:
        raise SweepError(f"{label}: the AC analysis gave no pad current")
    current = -complex(np.asarray(plot[probe.branch].to_waveform(), dtype=complex)[0])
    session.command(f"alter {probe.drive} dc = 0")
    return current.imag / (2 * np.pi * frequency)
