"""Crossing search"""

import numpy as np


def crossing(time, voltage, level, rising):
    """First time the waveform crosses a level, searched from a sample on the starting side.

    Returns None when the waveform never reaches the level after it has been on the starting side.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    before = voltage < level if rising else voltage > level
    starts = np.flatnonzero(before)
    if not len(starts):
        return None
    first = starts[0]
    after = np.flatnonzero(~before[first:])
    if not len(after):
        return None
    index = first + after[0]
    v0, v1 = voltage[index - 1], voltage[index]
    t0, t1 = time[index - 1], time[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
