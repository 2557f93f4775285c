"""On-die structures of the pad"""

from dataclasses import dataclass

import numpy as np

from .sweep import bound

COLUMNS = ("typ", "min", "max")
FIT_SPAN = (0.1, 0.9)
THRESHOLD_S = 10e-6
MIN_FIT_POINTS = 5

# A fitted zero crossing within this share of Vc from a rail names that rail.
RAIL_SHARE = 0.1


class StructureError(Exception):
    pass


@dataclass
class Fit:
    corner: str
    column: str
    vc_mv: int
    conductance_s: float
    intercept_a: float
    points: int
    residual_a: float

    @property
    def zero_v(self):
        if self.conductance_s == 0:
            return float("nan")
        return -self.intercept_a / self.conductance_s


def fit_span(vc_mv):
    return FIT_SPAN[0] * vc_mv, FIT_SPAN[1] * vc_mv


def fit(corner, column, vc_mv, curve):
    """Least-squares conductance and intercept of the three-state current on 0.1 Vc to 0.9 Vc."""
    low, high = fit_span(vc_mv)
    voltage_mv = np.asarray(curve.voltage_mv)
    current = np.asarray(curve.current, dtype=float)
    if len(voltage_mv) != len(current):
        raise StructureError(f"{corner}: the three-state curve has {len(voltage_mv)} voltages and "
                             f"{len(current)} currents")
    inside = (voltage_mv >= low) & (voltage_mv <= high)
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        raise StructureError(f"{corner}: the three-state curve has {np.count_nonzero(inside)} points on "
                             f"{low / 1000:.3f} to {high / 1000:.3f} V, fewer than {MIN_FIT_POINTS}")
    if not np.all(np.isfinite(current[inside])):
        raise StructureError(f"{corner}: the three-state curve is not finite on the fit span")
    volts = voltage_mv[inside] / 1000
    slope, intercept = np.polyfit(volts, current[inside], 1)
    residual = float(np.max(np.abs(slope * volts + intercept - current[inside])))
    return Fit(corner, column, int(vc_mv), float(slope), float(intercept), int(np.count_nonzero(inside)),
               residual)


def is_termination(one):
    return one.conductance_s > THRESHOLD_S


def classify(one):
    """GND, Vcc or split, from where the fitted current crosses zero."""
    vc = one.vc_mv / 1000
    zero = one.zero_v
    if abs(zero) <= RAIL_SHARE * vc:
        return "GND"
    if abs(zero - vc) <= RAIL_SHARE * vc:
        return "Vcc"
    return "split"


def landing_table(pad_mv):
    """The clamp table that holds the three-state current at a pad voltage under the chop."""
    return "GND Clamp" if pad_mv <= 0 else "POWER Clamp"


def gap_current(corner, vc_mv, vtyp_mv, curve):
    """Largest three-state current on 0 V to Vc - Vtyp, the span that no clamp table of Vtyp reached."""
    top = vc_mv - vtyp_mv
    if top <= 0:
        return None
    voltage_mv = np.asarray(curve.voltage_mv)
    inside = (voltage_mv >= 0) & (voltage_mv <= top)
    if not np.any(inside):
        raise StructureError(f"{corner}: the three-state curve has no point on 0 to {top / 1000:.3f} V")
    current = np.asarray(curve.current, dtype=float)[inside]
    index = int(np.argmax(np.abs(current)))
    return {"corner": corner, "span_v": [0.0, top / 1000], "pad_v": float(voltage_mv[inside][index] / 1000),
            "current_a": float(current[index]), "bound_share": float(np.abs(current[index]) / bound(current[index]))}


def survey(three_state, vtyp_mv):
    """Fits at every corner and the verdict of the pad.

    three_state maps each column to (corner name, Vc in mV, three-state Curve). The largest
    conductance of all corners decides the kind of a termination.
    """
    missing = [column for column in COLUMNS if column not in three_state]
    if missing:
        raise StructureError(f"the three-state curve of the {', '.join(missing)} column is missing, so the "
                             f"structures cannot be judged at every corner")
    fits = [fit(name, column, vc_mv, curve) for column, (name, vc_mv, curve) in
            ((column, three_state[column]) for column in COLUMNS)]
    strongest = max(fits, key=lambda one: one.conductance_s)
    found = [one for one in fits if is_termination(one)]
    verdict = {
        "threshold_s": THRESHOLD_S,
        "fit_span": list(FIT_SPAN),
        "fits": {one.corner: {"column": one.column, "vc": one.vc_mv / 1000, "conductance_s": one.conductance_s,
                              "intercept_a": one.intercept_a, "zero_v": one.zero_v, "points": one.points,
                              "residual_a": one.residual_a, "termination": is_termination(one)}
                 for one in fits},
        "termination": bool(found),
        "strongest": strongest.corner,
    }
    if found:
        kinds = {classify(one) for one in found}
        verdict["kind"] = classify(strongest)
        verdict["kinds"] = sorted(kinds)
        low, high = fit_span(strongest.vc_mv)
        verdict["lands_in"] = sorted({landing_table(low), landing_table(high)})
    gaps = [gap_current(name, vc_mv, vtyp_mv, curve) for name, vc_mv, curve in three_state.values()]
    verdict["gaps"] = [gap for gap in gaps if gap is not None]
    return verdict


def siemens(value):
    """A conductance with the prefix that suits it."""
    for scale, unit in ((1, "S"), (1e-3, "mS"), (1e-6, "uS"), (1e-9, "nS")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value / 1e-12:.4g} pS"


def describe(verdict):
    """One plain sentence on what the fit found."""
    fits = verdict["fits"]
    figures = ", ".join(f"{name} {siemens(entry['conductance_s'])} crossing zero at {entry['zero_v']:.3g} V"
                        for name, entry in fits.items())
    if not verdict["termination"]:
        return (f"No termination or pull was found: the fitted conductance stays at or below "
                f"{verdict['threshold_s'] * 1e6:g} uS at every corner ({figures}).")
    rail = {"GND": "to GND", "Vcc": "to Vcc", "split": "to a split reference"}[verdict["kind"]]
    strongest = fits[verdict["strongest"]]
    return (f"A termination {rail} was found: {1 / strongest['conductance_s']:.4g} ohm at "
            f"{verdict['strongest']}, above the {verdict['threshold_s'] * 1e6:g} uS threshold ({figures}). "
            f"Under the chop it lands in [{'] and ['.join(verdict['lands_in'])}].")
