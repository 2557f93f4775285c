"""The behavioural model run and its crossings"""

import math

import numpy as np

from ..kit.vt_settings import VtPlaybackError
from ..spice.crossing import crossing

# vt_timing: 1.0 is 10 % of the transistor's delay from time zero to the crossing, or 4 ps
TIMING_SHARE = 0.1
TIMING_FLOOR_S = 4e-12
LEVELS = (0.2, 0.5, 0.8)


# The behavioural model is cheap. With a 1 ps step the worst fixture difference of the max column
# changed by under 0.01 % of the swing.
MODEL_STEP_S = 10e-12


def run_model(session, text, node, window_s, what):
    """Transient of a behavioural deck from time zero; None with the message when it does not run."""
    from ..spice.session import SimulationError

    try:
        session.load(text)
        vectors = session.run_analysis(f"tran {MODEL_STEP_S:.4g} {window_s:.6g} 0 {MODEL_STEP_S:.4g}", what,
                                       ["time", node])
    except SimulationError as error:
        return None, str(error)
    if vectors["time"][-1] < window_s * (1 - 1e-9):
        return None, f"{what}: the transient stopped at {vectors['time'][-1] * 1e9:.4g} ns"
    return (vectors["time"], vectors[node]), None


def swing_levels(v_start, v_end):
    return {share: v_start + share * (v_end - v_start) for share in LEVELS}


def timing_excess(transistor_s, model_s, window_s):
    """Crossing-time difference over the larger of 10 % of the transistor's delay and 4 ps.

    A model that never crosses counts the whole window.
    """
    if transistor_s is None or not transistor_s >= 0:
        raise VtPlaybackError(f"the transistor's crossing at {transistor_s} s is not a delay after time zero")
    bound = max(TIMING_SHARE * transistor_s, TIMING_FLOOR_S)
    if model_s is None:
        return window_s / bound
    return abs(model_s - transistor_s) / bound


def compare(transistor, played, window_s):
    """Crossings and figures of one model waveform against the transistor's of the same load and edge.

    transistor holds time_s and voltage from time zero and its DC ends; played is (time, voltage)
    or None for a model that did not run.
    """
    v_start, v_end = transistor["v_start"], transistor["v_end"]
    rising = v_end > v_start
    crossings = []
    worst = 0.0
    for share, level in swing_levels(v_start, v_end).items():
        own = crossing(transistor["time_s"], transistor["voltage"], level, rising)
        if own is None:
            raise VtPlaybackError(f"the transistor never crosses its own {100 * share:g} % level of {level:.4f} V")
        model = None if played is None else crossing(played[0], played[1], level, rising)
        figure = timing_excess(own, model, window_s)
        crossings.append({"share": share, "level_v": level, "transistor_ps": own * 1e12,
                          "model_ps": None if model is None else model * 1e12, "timing_excess": figure})
        worst = max(worst, figure)
    voltage_share = math.inf
    if played is not None:
        model_v = np.interp(transistor["time_s"], played[0], played[1])
        voltage_share = float(np.max(np.abs(model_v - transistor["voltage"])) / abs(v_end - v_start))
    return {"crossings": crossings, "timing_excess": worst, "voltage_percent": 100 * voltage_share}
