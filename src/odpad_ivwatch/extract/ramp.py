"""Ramp, fixture end values and C_comp by charge"""

import numpy as np

from ..spice.crossing import crossing
from .subtract import VCC_RELATIVE
from .tables import MODE_TABLES, interpolate
from .transient import RAMP_WAVEFORMS

LEVELS = (0.2, 0.8)
MIN_SWING_SHARE = 0.1
BISECTION_STEPS = 80


class RampError(Exception):
    pass


def ramp_rate(time, voltage, v_start, v_end, vcc, what):
    """dV and dt between the 20 % and 80 % points of the swing from v_start to v_end.

    The swing is taken between DC operating points, so the waveform needs to run only past its
    80 % point. A swing below a tenth of Vcc means that the pad did not switch.
    """
    swing = v_end - v_start
    if not np.isfinite(swing) or abs(swing) < MIN_SWING_SHARE * vcc:
        raise RampError(f"{what}: the pad did not switch (swing {swing:.4g} V from {v_start:.4g} V, "
                        f"less than {MIN_SWING_SHARE:g} of Vcc {vcc:g} V)")
    rising = swing > 0
    times = []
    for share in LEVELS:
        level = v_start + share * swing
        found = crossing(time, voltage, level, rising)
        if found is None:
            raise RampError(f"{what}: the waveform never crosses {100 * share:.0f} % of its swing ({level:.4g} V) "
                            f"within {time[-1] * 1e9:.3g} ns")
        times.append(found)
    dt = times[1] - times[0]
    if dt <= 0:
        raise RampError(f"{what}: the {100 * LEVELS[1]:.0f} % point comes before the {100 * LEVELS[0]:.0f} % point")
    return abs(swing) * (LEVELS[1] - LEVELS[0]), dt, times


def mode_current(tables, vcc_mv, mode, pad_mv):
    """Summed table current into the pad of one mode, tables held flat beyond their rows."""
    pad_mv = np.asarray(pad_mv, dtype=float)
    total = np.zeros(pad_mv.shape)
    for table in MODE_TABLES[mode]:
        if table not in tables:
            raise RampError(f"the {table} table is missing")
        rows_mv, values = tables[table]
        x = vcc_mv - pad_mv if table in VCC_RELATIVE else pad_mv
        total = total + interpolate(rows_mv, values, x, "hold")
    return total


def load_line_end(tables, vcc_mv, mode, r_load, v_fixture):
    """Pad voltage where the mode's summed tables meet the load line of R_load to V_fixture.

    Solves (V_fixture - V) / R_load = I(V) by bisection on a bracket from Vcc below ground to Vcc
    above the fixture, where the clamp tables carry the current far past the load line.
    """
    if r_load <= 0:
        raise RampError(f"R_load must be positive, not {r_load}")
    vcc = vcc_mv / 1000

    def excess(volts):
        return float(mode_current(tables, vcc_mv, mode, volts * 1000)) - (v_fixture - volts) / r_load

    low = min(0.0, v_fixture) - vcc
    high = max(vcc, v_fixture) + vcc
    if not excess(low) < 0 < excess(high):
        raise RampError(f"{mode} into {r_load:g} ohm to {v_fixture:g} V: the tables do not cross the load line "
                        f"between {low:g} and {high:g} V")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def charge_capacitance(time, current, voltage, static_current):
    """Capacitance from the charge drawn between two settled levels, less the static current.

    static_current(volts) gives the DC current at a pad voltage, so that leakage along the
    ramp is not counted as charge.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise RampError("the charge ramp needs at least 3 increasing time points")
    step = voltage[-1] - voltage[0]
    if step == 0:
        raise RampError("the charge ramp did not move the pad")
    charge = np.trapezoid(current - static_current(voltage), time)
    return float(charge / step)


EDGE_MODE = {"rising": "high", "falling": "low"}
END_SHARE = 0.02


def corner_ramps(corner, waveforms):
    """[Ramp] figures of both edges of one corner; an edge that cannot be measured carries its error.

    The rising edge is taken into R_fixture to ground and the falling edge into R_fixture to Vcc,
    and times are counted from OUT's 50 % point.
    """
    vcc = corner.vcc_mv / 1000
    result = {}
    for edge, name in RAMP_WAVEFORMS.items():
        if name not in waveforms:
            raise RampError(f"{corner.name}: the {name} waveform is missing")
        waveform = waveforms[name]
        entry = {"waveform": name, "v_start": waveform.v_start, "v_end": waveform.v_end,
                 "v_window_end": float(waveform.voltage_v[-1]), "r_load": waveform.r_fixture,
                 "v_fixture": waveform.v_fixture, "unsettled": waveform.settle_share}
        try:
            dv, dt, times = ramp_rate(waveform.time_s, waveform.voltage_v, waveform.v_start, waveform.v_end, vcc,
                                      f"{corner.name} {edge} edge into {waveform.r_fixture:g} ohm")
            entry.update(dv=dv, dt=dt, t_low=times[0], t_high=times[1])
        except RampError as error:
            entry["error"] = str(error)
        result[edge] = entry
    return result


def column_tables(table_set, column):
    """Rows and one column's values of every table of a TableSet, as load_line_end takes them."""
    return {name: (np.asarray(table.rows_mv), np.asarray(table.columns[column], dtype=float))
            for name, table in table_set.tables.items()}


def end_figure(tables, vcc_mv, edge, r_load, v_fixture, v_start, v_end):
    """An edge's DC end against the tables' load-line solution, in units of 2 % of its DC range."""
    solved = load_line_end(tables, vcc_mv, EDGE_MODE[edge], r_load, v_fixture)
    span = abs(v_end - v_start)
    figure = abs(solved - v_end) / (END_SHARE * span) if span > 0 else float("inf")
    return solved, figure


def end_figures(table_set, columns, entries):
    """End figures of every edge entry of every column, written into each entry as v_tables and end_excess.

    entries maps a column to its entries by name, each with edge (or its name as the edge),
    r_load, v_fixture, v_start and v_end.
    """
    figures = {}
    for column, corner in columns.items():
        tables = column_tables(table_set, column)
        for name, entry in entries[column].items():
            edge = entry.get("edge", name)
            entry["v_tables"], entry["end_excess"] = end_figure(tables, corner.vcc_mv, edge, entry["r_load"],
                                                                entry["v_fixture"], entry["v_start"], entry["v_end"])
            figures[(column, name)] = entry["end_excess"]
    return figures


def charge_c_comp(arrays):
    """C_comp from the charge ramp of one corner, less the three-state sweep's static current."""
    for name in ("charge_time", "charge_current", "charge_voltage", "z_mv", "z_a"):
        if name not in arrays:
            raise RampError(f"the sweep results hold no {name}")
    static_mv = np.asarray(arrays["z_mv"], dtype=float)
    static_a = np.asarray(arrays["z_a"], dtype=float)

    def static_current(volts):
        return np.interp(np.asarray(volts) * 1000, static_mv, static_a)

    return charge_capacitance(arrays["charge_time"], arrays["charge_current"], arrays["charge_voltage"],
                              static_current)
