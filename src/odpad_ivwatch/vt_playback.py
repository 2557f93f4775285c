"""V-t playback"""

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import deck
from .ramp import crossing
from .subtract import TABLES, VCC_RELATIVE
from .tables import interpolate

# Two fixtures' equations whose rows are this close to parallel are refused: at a sine of the angle
# s between them, a relative error e in either row moves the coefficients by about e / s. gpiov2's
# rows stay above 0.37.
DEPENDENT_SINE = 0.05

# vt_fixture: 1.0 is 1 % of the waveform's swing; a model that cannot be built or run counts the whole swing
FIXTURE_SHARE = 0.01
NO_MODEL_FIXTURE = 1 / FIXTURE_SHARE

# vt_timing: 1.0 is 10 % of the transistor's delay from time zero to the crossing, or 4 ps
TIMING_SHARE = 0.1
TIMING_FLOOR_S = 4e-12
LEVELS = (0.2, 0.5, 0.8)

# The behavioural model is cheap. With a 1 ps step the worst fixture difference of the max column
# changed by under 0.01 % of the swing.
MODEL_STEP_S = 10e-12

# A load branch that is switched out stays connected through a gigaohm
SWITCH_ON_OHM = 1e-6
SWITCH_OFF_OHM = 1e9

# The transistor must stay past its 80 % level over the last tenth of the window
SETTLED_TAIL = 0.1

EDGES = ("rising", "falling")
LOAD_KEYS = {"name", "r_ohm", "vc_share", "c_pf", "z0_ohm", "delay_ns"}
TRANSISTOR_CACHE = Path("transistor") / "vt_playback"
PLOT_ARRAYS = "waveforms.npz"


class VtPlaybackError(Exception):
    pass


@dataclass
class Coefficients:
    """Ku and Kd of one edge and column at the union of its two waveforms' row times."""
    edge: str
    column: str
    time_s: np.ndarray
    ku: np.ndarray
    kd: np.ndarray
    worst_sine: float


# coefficients from the written file


def column_tables(content, column, where):
    """Rows (mV) and the column's currents of the four tables, as the strict reader gives them."""
    from .playback import PlaybackError, model_columns

    try:
        return model_columns(SimpleNamespace(tables=content["tables"]), column, where, TABLES)
    except PlaybackError as error:
        raise VtPlaybackError(str(error)) from None


def table_current(tables, table, vcc, volts):
    """One table's current into the pad at some pad voltages, extended along its end segments as pwl() is."""
    rows_mv, values = tables[table]
    volts = np.asarray(volts, dtype=float)
    argument = (vcc - volts) if table in VCC_RELATIVE else volts
    return interpolate(rows_mv, values, argument * 1000, "slope")


def edge_waveforms(content, edge, column, where):
    """The two waveforms of an edge, each holding the column, into two different fixtures."""
    found = [waveform for waveform in content["waveforms"] if waveform.edge == edge]
    label = f"[{edge.capitalize()} Waveform]"
    if len(found) != 2:
        raise VtPlaybackError(f"{where}: {len(found)} {label} blocks, not 2")
    for waveform in found:
        if waveform.columns.get(column) is None:
            raise VtPlaybackError(f"{where}: a {label} into {waveform.r_fixture:g} ohm to "
                                  f"{waveform.v_fixture[column]:g} V has no {column} column; it was left out")
    first, second = found
    if first.r_fixture == second.r_fixture and first.v_fixture[column] == second.v_fixture[column]:
        raise VtPlaybackError(f"{where}: both {label} blocks use {first.r_fixture:g} ohm to "
                              f"{first.v_fixture[column]:g} V at {column}, so they give one equation")
    return found


def solve(pair, tables, c_comp, vcc, column, edge):
    """Ku and Kd at every row time of either waveform of the pair.

    Each fixture gives (V_fixture - V) / R_fixture = Ku I_pullup(Vcc - V) + Kd I_pulldown(V)
    + I_gnd_clamp(V) + I_power_clamp(Vcc - V) + C_comp dV/dt, with V of a waveform held at its
    last value beyond its last row.
    """
    time_fs = np.unique(np.concatenate([np.asarray(waveform.time_fs, dtype=np.int64) for waveform in pair]))
    if len(time_fs) < 2:
        raise VtPlaybackError(f"{column} {edge}: the waveforms hold fewer than two row times")
    time_s = time_fs * 1e-15
    rows = []
    for waveform in pair:
        volts = np.interp(time_s, np.asarray(waveform.time_fs) * 1e-15, waveform.columns[column])
        slope = np.gradient(volts, time_s)
        fixture = (waveform.v_fixture[column] - volts) / waveform.r_fixture
        rest = (fixture - table_current(tables, "gnd_clamp", vcc, volts)
                - table_current(tables, "power_clamp", vcc, volts) - c_comp * slope)
        rows.append((table_current(tables, "pullup", vcc, volts), table_current(tables, "pulldown", vcc, volts),
                     rest))
    (up_1, down_1, rest_1), (up_2, down_2, rest_2) = rows
    determinant = up_1 * down_2 - down_1 * up_2
    sine = np.abs(determinant) / (np.hypot(up_1, down_1) * np.hypot(up_2, down_2))
    sine = np.where(np.isfinite(sine), sine, 0.0)
    weak = np.flatnonzero(sine < DEPENDENT_SINE)
    if len(weak):
        at = weak[0]
        raise VtPlaybackError(f"{column} {edge}: the two fixtures' equations are nearly dependent at "
                              f"{time_s[at] * 1e9:.4f} ns (sine of their angle {sine[at]:.3g}, limit "
                              f"{DEPENDENT_SINE:g})")
    ku = (rest_1 * down_2 - down_1 * rest_2) / determinant
    kd = (up_1 * rest_2 - rest_1 * up_2) / determinant
    if not (np.all(np.isfinite(ku)) and np.all(np.isfinite(kd))):
        raise VtPlaybackError(f"{column} {edge}: a coefficient is not finite")
    return Coefficients(edge, column, time_s, ku, kd, float(np.min(sine)))


def held_edges(content, column, left_out, where):
    """The edges whose waveforms hold the column; an edge the pad file leaves out must be NA there."""
    held = []
    for edge in EDGES:
        waveforms = [waveform for waveform in content["waveforms"] if waveform.edge == edge]
        if edge not in left_out:
            held.append(edge)
        elif any(waveform.columns.get(column) is not None for waveform in waveforms):
            raise VtPlaybackError(f"{where}: the pad file leaves the {edge} edge out at the {column} column, "
                                  f"but the file holds it")
    if not held:
        raise VtPlaybackError(f"{where}: every edge is left out at the {column} column, so nothing can be judged")
    return held


def column_values(content, column, where):
    """C_comp, Vcc and the four tables of a column of a file read by read_tables."""
    c_comp = (content.get("c_comp") or {}).get(column)
    if c_comp is None or not math.isfinite(c_comp):
        raise VtPlaybackError(f"{where}: C_comp has no {column} value")
    vcc = content["voltage_range"][column]
    if not math.isfinite(vcc):
        raise VtPlaybackError(f"{where}: [Voltage Range] gives no {column} value")
    return c_comp, vcc, column_tables(content, column, where)


def solve_held(content, column, held, where):
    """Ku and Kd of each held edge, or the reason its coefficients could not be solved, by edge.

    An edge that cannot be solved fails its own figures and leaves the other edge alone.
    """
    c_comp, vcc, tables = column_values(content, column, where)
    solved = {}
    for edge in held:
        try:
            solved[edge] = solve(edge_waveforms(content, edge, column, where), tables, c_comp, vcc, column, edge)
        except VtPlaybackError as error:
            solved[edge] = str(error)
    return solved, tables, c_comp, vcc


# behavioural decks


def pwl_pairs(first, second, separator=", "):
    lines = [f"+ {x:.9e}{separator}{y:.9e}" for x, y in zip(first, second)]
    return (",\n" if separator == ", " else "\n").join(lines)


def buffer_subckt(name, coefficients_of_edge, tables, c_comp, vcc, model_name):
    """A subcircuit of one pin: the four tables, pullup and pulldown scaled by Ku and Kd, and C_comp."""
    table_rows = {table: pwl_pairs(np.asarray(rows_mv) / 1000, values) for table, (rows_mv, values) in tables.items()}
    return deck.template("vt_buffer.spice").substitute(
        name=name, model=model_name, column=coefficients_of_edge.column, edge=coefficients_of_edge.edge,
        vcc=f"{vcc:.6f}", c_comp=f"{c_comp:.6e}",
        ku=pwl_pairs(coefficients_of_edge.time_s, coefficients_of_edge.ku, " "),
        kd=pwl_pairs(coefficients_of_edge.time_s, coefficients_of_edge.kd, " "), **table_rows)


def model_deck(title, subckts, instances):
    return deck.template("vt_model.spice").substitute(
        title=title, reltol=deck.SETTINGS["reltol"], gmin=deck.SETTINGS["gmin"], trtol=deck.SETTINGS["trtol"],
        subckts="\n".join(subckts), instances="\n".join(instances))


def run_model(session, text, node, window_s, what):
    """Transient of a behavioural deck from time zero; None with the message when it does not run."""
    from .session import SimulationError

    try:
        session.load(text)
        vectors = session.run_analysis(f"tran {MODEL_STEP_S:.4g} {window_s:.6g} 0 {MODEL_STEP_S:.4g}", what,
                                       ["time", node])
    except SimulationError as error:
        return None, str(error)
    if vectors["time"][-1] < window_s * (1 - 1e-9):
        return None, f"{what}: the transient stopped at {vectors['time'][-1] * 1e9:.4g} ns"
    return (vectors["time"], vectors[node]), None


# fixture figure


def fixture_name(edge, fixture):
    return f"{edge}_{fixture}"


def fixture_of(waveform, column):
    """gnd or vcc: which of the extraction's fixtures a written waveform stands for."""
    return "gnd" if waveform.v_fixture[column] == 0 else "vcc"


def fixture_excess(model_v, simulated_v, v_start, v_end):
    """Worst difference of the model from the extraction's transient, in units of 1 % of its swing."""
    swing = abs(v_end - v_start)
    if not swing > 0:
        raise VtPlaybackError("a waveform without a swing cannot be compared")
    return float(np.max(np.abs(np.asarray(model_v) - np.asarray(simulated_v))) / (FIXTURE_SHARE * swing))


def fixture_figures(content, column, simulated, session, run_dir, where, left_out=()):
    """The model of each held edge in each of its fixtures against the extraction's own transient.

    simulated maps a fixture name (rising_gnd, ...) to (time, voltage, v_start, v_end) from time zero.
    An edge whose coefficients cannot be solved, or whose model does not run, counts its whole swing.
    """
    solved, tables, c_comp, vcc = solve_held(content, column, held_edges(content, column, left_out, where), where)
    entries = []
    sines = {edge: found.worst_sine for edge, found in solved.items() if isinstance(found, Coefficients)}
    for edge, found in solved.items():
        unsolved = None if isinstance(found, Coefficients) else found
        for waveform in (waveform for waveform in content["waveforms"] if waveform.edge == edge):
            name = fixture_name(edge, fixture_of(waveform, column))
            if name not in simulated:
                raise VtPlaybackError(f"{where}: the extraction kept no transient of {name} at the {column} column")
            time_s, voltage, v_start, v_end = simulated[name]
            entry = {"waveform": name, "edge": edge, "r_fixture": waveform.r_fixture,
                     "v_fixture": waveform.v_fixture[column], "swing_v": abs(v_end - v_start)}
            played, problem = None, unsolved
            if unsolved is None:
                subckt = buffer_subckt("buffer", found, tables, c_comp, vcc, content["model_name"])
                instance = (f"Xpad pad buffer\nRfixture pad fixture {waveform.r_fixture:.6g}\n"
                            f"Vfixture fixture 0 dc {waveform.v_fixture[column]:.6f}")
                text = model_deck(f"{content['model_name']} {column} {name}", [subckt], [instance])
                Path(run_dir, f"vt_fixture_{name}.spice").write_text(text)
                played, problem = run_model(session, text, "pad", time_s[-1], f"vt_fixture {column} {name}")
            if played is None:
                entry.update(fixture_excess=NO_MODEL_FIXTURE, problem=problem)
            else:
                model_v = np.interp(time_s, *played)
                worst = int(np.argmax(np.abs(model_v - voltage)))
                entry.update(fixture_excess=fixture_excess(model_v, voltage, v_start, v_end),
                             worst_at_ns=float(time_s[worst] * 1e9))
            entries.append(entry)
    return entries, sines


# loads of the playback bench


def read_loads(pad):
    """The [vt_playback] loads of a pad file, each checked for known keys and positive numbers."""
    settings = pad.get("vt_playback")
    if not isinstance(settings, dict):
        raise VtPlaybackError("the pad file has no [vt_playback] table")
    loads = settings.get("loads")
    if not isinstance(loads, list) or not loads:
        raise VtPlaybackError("the pad file's [vt_playback] table gives no loads")
    checked = []
    for index, load in enumerate(loads, start=1):
        if not isinstance(load, dict):
            raise VtPlaybackError(f"[vt_playback] load {index} is not a table")
        name = load.get("name")
        label = f"[vt_playback] load {index} ({name})" if name else f"[vt_playback] load {index}"
        unknown = sorted(set(load) - LOAD_KEYS)
        if unknown:
            raise VtPlaybackError(f"{label}: unknown key {', '.join(unknown)}")
        if not isinstance(name, str) or not name.strip():
            raise VtPlaybackError(f"{label}: a load needs a name")
        values = {}
        for key in sorted(set(load) - {"name"}):
            value = load[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VtPlaybackError(f"{label}: {key} is not a number: {value!r}")
            if value < 0 or (value == 0 and key != "vc_share"):
                raise VtPlaybackError(f"{label}: {key} must be positive, not {value}")
            values[key] = float(value)
        if ("z0_ohm" in values) != ("delay_ns" in values):
            raise VtPlaybackError(f"{label}: a line needs both z0_ohm and delay_ns")
        if "vc_share" in values and "r_ohm" not in values:
            raise VtPlaybackError(f"{label}: vc_share needs r_ohm")
        if values.get("vc_share", 0.0) > 1:
            raise VtPlaybackError(f"{label}: vc_share is a share of Vcc from 0 to 1, not {values['vc_share']}")
        if not {"r_ohm", "c_pf"} & set(values):
            raise VtPlaybackError(f"{label}: a load needs r_ohm or c_pf at its end")
        checked.append(dict(values, name=name.strip()))
    names = [load["name"] for load in checked]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise VtPlaybackError(f"[vt_playback] more than one load is named {', '.join(repeated)}")
    return checked


def outside_load(pad, loads):
    """Index of the load that pybis2spice's subcircuit runs into, named by [vt_playback] pybis2spice_load."""
    name = (pad.get("vt_playback") or {}).get("pybis2spice_load")
    matches = [index for index, load in enumerate(loads) if load["name"] == name]
    if len(matches) != 1:
        raise VtPlaybackError(f"the pad file's [vt_playback] pybis2spice_load {name!r} names none of its loads")
    return matches[0]


def declared_left_out(pad, corner_names):
    """Edges that the pad file leaves out of the written waveforms at a corner, with their timing figures.

    Only a miss may be left out, so each entry carries its measured timing figure above the bound.
    """
    entries = (pad.get("vt_playback") or {}).get("left_out", [])
    if not isinstance(entries, list):
        raise VtPlaybackError("the pad file's [vt_playback] left_out is not a list")
    found = {}
    for index, entry in enumerate(entries, start=1):
        label = f"[vt_playback] left_out entry {index}"
        if not isinstance(entry, dict) or set(entry) != {"corner", "edge", "timing_excess"}:
            raise VtPlaybackError(f"{label} needs exactly corner, edge and timing_excess")
        corner, edge, figure = entry["corner"], entry["edge"], entry["timing_excess"]
        if corner not in corner_names:
            raise VtPlaybackError(f"{label}: {corner!r} is not a corner of the pad")
        if edge not in EDGES:
            raise VtPlaybackError(f"{label}: {edge!r} is not an edge")
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not figure > 1.0:
            raise VtPlaybackError(f"{label}: only a miss is left out, and a timing_excess of {figure!r} is none")
        if (corner, edge) in found:
            raise VtPlaybackError(f"{label}: {corner} {edge} is left out twice")
        found[(corner, edge)] = float(figure)
    return found


def excluded_columns(pad, columns):
    """The reason each left-out edge gives for its column, keyed by (column, edge), for the V-t tables."""
    names = {corner.name: column for column, corner in columns.items()}
    return {(names[corner], edge): f"its V-t playback missed vt_timing with {figure:g}; it stands in signoff/pending"
            for (corner, edge), figure in declared_left_out(pad, list(names)).items()}


def left_out_edges(pad, corner_name, corner_names):
    return {edge for (corner, edge) in declared_left_out(pad, corner_names) if corner == corner_name}


def read_window(pad, corner):
    """Window and step limit of the playback transients at a corner, in seconds."""
    settings = pad.get("vt_playback") or {}
    windows = settings.get("window_ns")
    if not isinstance(windows, dict) or corner.name not in windows:
        raise VtPlaybackError(f"the pad file's [vt_playback] window_ns gives no window for corner {corner.name}")
    found = {}
    for key, value in (("window_ns", windows[corner.name]), ("step_ps", settings.get("step_ps"))):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise VtPlaybackError(f"the pad file's [vt_playback] {key} must be a positive number, not {value!r}")
        found[key] = float(value)
    return found["window_ns"] * 1e-9, found["step_ps"] * 1e-12


def line_elements(name, node, end, load):
    """A lossless line as an LTRA of zero loss and unit length.

    ngspice's T element stopped a transistor transient at 13.5 ns at tt with "timestep too small",
    while this line gave the same crossings within 0.2 ps and ran to the end.
    """
    inductance = load["z0_ohm"] * load["delay_ns"] * 1e-9
    capacitance = load["delay_ns"] * 1e-9 / load["z0_ohm"]
    return [f"O{name} {node} 0 {end} 0 {name}_line",
            f".model {name}_line ltra r=0 g=0 l={inductance:.6g} c={capacitance:.6g} len=1"]


def load_elements(load, index, node, vcc):
    """Elements of one load from a node: an optional line, then R to its source and C to ground."""
    end = node
    lines = []
    if "z0_ohm" in load:
        end = f"load{index}_end"
        lines += line_elements(f"load{index}", node, end, load)
    if "r_ohm" in load:
        lines.append(f"Rload{index} {end} load{index}_source {load['r_ohm']:g}")
        lines.append(f"Vload{index} load{index}_source 0 dc {load.get('vc_share', 0.0) * vcc:.6f}")
    if "c_pf" in load:
        lines.append(f"Cload{index} {end} 0 {load['c_pf']:g}p")
    return lines


def transistor_loads(loads, vcc):
    """Drive section of the transistor deck: the fixture source and every load behind its own switch."""
    lines = []
    for index, load in enumerate(loads):
        lines.append(f"* {load['name']}")
        lines.append(f"Rswitch{index} pad_fixture load{index} {SWITCH_OFF_OHM:g}")
        lines += load_elements(load, index, f"load{index}", vcc)
    return deck.template("vt_loads.spice").substitute(loads="\n".join(lines))


def model_load(load, vcc):
    """The model side's load at node pad.

    The model side writes its loads apart from the transistor side, so that a mistake in one of them
    cannot pass through both and leave the crossings equal.
    """
    end = "pad"
    lines = []
    if "z0_ohm" in load:
        end = "far"
        lines += line_elements("load", "pad", end, load)
    if "r_ohm" in load:
        lines.append(f"Rload {end} source {load['r_ohm']:g}")
        lines.append(f"Vload source 0 dc {load.get('vc_share', 0.0) * vcc:.6f}")
    if "c_pf" in load:
        lines.append(f"Cload {end} 0 {load['c_pf']:g}p")
    return lines


# crossings and the timing figure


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


def check_window(time_s, voltage, v_start, v_end, window_s, what):
    """Refuse a transistor waveform that is not past its 80 % level over the window's last tenth."""
    level = swing_levels(v_start, v_end)[LEVELS[-1]]
    tail = time_s >= time_s[-1] - SETTLED_TAIL * window_s
    past = voltage[tail] >= level if v_end > v_start else voltage[tail] <= level
    if not np.all(past):
        raise VtPlaybackError(f"{what}: the window of {window_s * 1e9:g} ns ends before the transistor's last "
                              f"{100 * LEVELS[-1]:g} % crossing; lengthen [vt_playback] window_ns")


# transistor side


def transistor_key(header, netlist_path, text, loads, levels, window_s, step_s, osdi=()):
    from .playback import content_key

    return content_key("vt_playback transistor side", header, netlist_path, text, osdi, loads=loads, levels=levels,
                       window_s=window_s, step_s=step_s, edge_s=edge_timing())


def edge_timing():
    from . import transient

    return [transient.EDGE_DELAY_S, transient.EDGE_TRANSITION_S]


def switch_load(session, loads, active):
    """Connect one load to the pad and leave the others and the fixture branch open."""
    from . import transient

    transient.set_fixture(session, SWITCH_OFF_OHM, 0.0)
    for index in range(len(loads)):
        session.command(f"alter rswitch{index} = {SWITCH_ON_OHM if index == active else SWITCH_OFF_OHM:g}")


def transistor_runs(session, text, loads, levels, window_s, step_s, pad_node, corner_name, log):
    """Operating points and transient of each edge into each load; arrays keyed by load index and edge."""
    from . import transient

    session.load(text)
    arrays = {}
    for index, load in enumerate(loads):
        switch_load(session, loads, index)
        for edge in EDGES:
            started = time.monotonic()
            what = f"vt_playback {corner_name} {edge} into {load['name']}"
            levels_from, levels_to = transient.edge_levels(levels, edge)
            transient.set_inputs(session, levels_to)
            v_end = transient.pad_voltage(session, pad_node, f"{what}, operating point after the edge")
            transient.set_inputs(session, levels_from)
            v_start = transient.pad_voltage(session, pad_node, f"{what}, operating point before the edge")
            transient.set_inputs(session, levels_from, data_to=levels_to[1])
            vectors = session.run_analysis(f"tran {step_s:.4g} {transient.TIME_ZERO_S + window_s:.6g} 0 {step_s:.4g}",
                                           what, ["time", pad_node])
            if abs(vectors[pad_node][0] - v_start) > 1e-3 * max(abs(v_end - v_start), 1e-3):
                raise VtPlaybackError(f"{what}: the transient starts at {vectors[pad_node][0]:.6g} V, not at the "
                                      f"operating point {v_start:.6g} V")
            time_s, voltage = transient.waveform_part(vectors["time"], vectors[pad_node])
            if time_s[-1] < window_s * (1 - 1e-9):
                raise VtPlaybackError(f"{what}: the transient stopped at {time_s[-1] * 1e9:.4g} ns")
            prefix = f"load{index}_{edge}"
            arrays[f"{prefix}_s"] = time_s
            arrays[f"{prefix}_v"] = voltage
            arrays[f"{prefix}_ends_v"] = np.array([v_start, v_end])
            transient.set_inputs(session, levels_from)
            log(f"vt_playback {corner_name}: {edge} into {load['name']} {time.monotonic() - started:.0f} s")
    return arrays


def transistor_waveform(arrays, index, edge, where):
    prefix = f"load{index}_{edge}"
    keys = [f"{prefix}_s", f"{prefix}_v", f"{prefix}_ends_v"]
    missing = [key for key in keys if key not in arrays]
    if missing:
        raise VtPlaybackError(f"{where} holds no {', '.join(missing)}")
    time_s, voltage, ends = (np.asarray(arrays[key], dtype=float) for key in keys)
    if len(time_s) < 2 or len(time_s) != len(voltage) or len(ends) != 2:
        raise VtPlaybackError(f"{where}: {prefix} is not a waveform with two DC ends")
    return {"time_s": time_s, "voltage": voltage, "v_start": float(ends[0]), "v_end": float(ends[1])}


# the bench


def bench(corner_name, header, netlist_path, pad_path, build, run_dir, expect=None, log=print, session=None,
          osdi=()):
    """Transistor and written model of a corner's column into every load and edge; figures and entries."""
    from . import cache, corners, playback, pybis2spice_client, sweep
    from .ibis.parse import read_tables
    from .session import Session

    started = time.monotonic()
    header, netlist_path, pad_path, build, run_dir = (
        Path(path).resolve() for path in (header, netlist_path, pad_path, build, run_dir))
    pad, corner = playback.bench_corner(corner_name, pad_path, expect)
    column = corner.column
    loads = read_loads(pad)
    window_s, step_s = read_window(pad, corner)
    vcc = corner.vcc_mv / 1000

    # transistor side, from the cache where the same deck, loads and window ran before
    enable = playback.liberty_enable(corner, pad)
    levels = {mode: sweep.mode_levels(pad, corner, mode, enable) for mode in ("low", "high")}
    text = deck.render(pad, corner, str(netlist_path), f'.include "{header}"', transistor_loads(loads, vcc),
                       enable_pin=enable["pin"])
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "transistor.spice").write_text(text)
    key = transistor_key(header, netlist_path, text, loads, levels, window_s, step_s, osdi)
    folder = build / TRANSISTOR_CACHE
    own_session = session is None
    if own_session:
        session = Session(run_dir, f"vt_playback {corner.name}")
    session.load_osdi(osdi)
    hit = cache.load(folder, key)
    if hit is None:
        arrays = transistor_runs(session, text, loads, levels, window_s, step_s, deck.node(pad["pad"]).lower(),
                                 corner.name, log)
        cache.store(folder, key, arrays, {"corner": corner.name, "ngspice": session.version,
                                          "seconds": time.monotonic() - started})
        cached = False
    else:
        arrays = hit[0]
        cached = True
    simulated = time.monotonic()
    transistor = {(index, edge): transistor_waveform(arrays, index, edge, f"{folder}/{key}.npz")
                  for index in range(len(loads)) for edge in EDGES}
    for (index, edge), waveform in transistor.items():
        check_window(waveform["time_s"], waveform["voltage"], waveform["v_start"], waveform["v_end"], window_s,
                     f"vt_playback {corner.name} {edge} into {loads[index]['name']}")

    # model side: the written file's column into the same loads
    ibs_path = build / "ibis" / f"{pad['cell'].lower()}.ibs"
    if not ibs_path.is_file():
        raise VtPlaybackError(f"{ibs_path} does not exist; run the extraction first")
    content = read_tables(ibs_path)
    left_out = left_out_edges(pad, corner.name, [other.name for other in corners.read_corners(pad_path).values()])
    solved, tables, c_comp, model_vcc = solve_held(content, column, held_edges(content, column, left_out,
                                                                                str(ibs_path)), str(ibs_path))
    entries = []
    for index, load in enumerate(loads):
        for edge, found in solved.items():
            name = f"{edge} into {load['name']}"
            played, problem = None, None if isinstance(found, Coefficients) else found
            if problem is None:
                subckt = buffer_subckt("buffer", found, tables, c_comp, model_vcc, content["model_name"])
                instance = "\n".join(["Xpad pad buffer"] + model_load(load, model_vcc))
                model_text = model_deck(f"{content['model_name']} {column} {name}", [subckt], [instance])
                (run_dir / f"model_load{index}_{edge}.spice").write_text(model_text)
                played, problem = run_model(session, model_text, "pad", window_s, f"vt_playback {corner.name} {name}")
            entry = compare(transistor[(index, edge)], played, window_s)
            entry.update(load=load["name"], edge=edge, problem=problem if played is None else None)
            if played is not None:
                entry["model_time_s"], entry["model_v"] = played
            entries.append(entry)
    modelled = time.monotonic()

    # the outside client into its own load, at every edge the file holds
    outside_index = outside_load(pad, loads)
    try:
        outside = pybis2spice_client.run(session, content, ibs_path, pad["cell"], column, loads[outside_index], vcc,
                                         {edge: transistor[(outside_index, edge)] for edge in EDGES}, window_s,
                                         run_dir)
    except pybis2spice_client.ConverterError as error:
        raise VtPlaybackError(str(error)) from None
    if own_session:
        session.close()

    record = {
        "corner": corner.name, "column": column, "window_ns": window_s * 1e9, "step_ps": step_s * 1e12,
        "figures": {"timing_excess": max(entry["timing_excess"] for entry in entries)},
        "left_out": sorted(left_out),
        "loads": loads, "transistor": {"cached": cached, "key": key},
        "seconds": {"transistor": simulated - started, "model": modelled - simulated,
                    "pybis2spice": time.monotonic() - modelled},
        "pybis2spice": {"load": loads[outside_index]["name"], "left_out": outside["left_out"],
                        "not_given": outside["not_given"],
                        "choices": outside["choices"],
                        "timing_excess": max((entry["timing_excess"] for entry in outside["entries"]), default=None),
                        "entries": [{name: value for name, value in entry.items() if name not in ("time_s", "voltage")}
                                    for entry in outside["entries"]]},
        "entries": [{name: value for name, value in entry.items() if name not in ("model_time_s", "model_v")}
                    for entry in entries],
    }
    (run_dir / "vt_playback.json").write_text(json.dumps(record, indent=1) + "\n")

    # keep the three waveforms of the outside client's load for the report's plot
    arrays = {}
    for edge in EDGES:
        own = transistor[(outside_index, edge)]
        arrays[f"{edge}_transistor_s"], arrays[f"{edge}_transistor_v"] = own["time_s"], own["voltage"]
        for entry in entries:
            if entry["load"] == loads[outside_index]["name"] and entry["edge"] == edge and "model_v" in entry:
                arrays[f"{edge}_model_s"], arrays[f"{edge}_model_v"] = entry["model_time_s"], entry["model_v"]
        for entry in outside["entries"]:
            if entry["edge"] == edge:
                arrays[f"{edge}_pybis2spice_s"], arrays[f"{edge}_pybis2spice_v"] = entry["time_s"], entry["voltage"]
    np.savez(run_dir / PLOT_ARRAYS, **arrays)
    return record, transistor, entries, outside


def summary_lines(record):
    """Lines of text for each load and edge: crossings, figures and the worst voltage difference."""
    corner = record["corner"]
    state = "read from the cache" if record["transistor"]["cached"] else "simulated"
    lines = [f"vt_playback {corner}: the transistor side was {state} ({record['seconds']['transistor']:.0f} s), "
             f"the model side took {record['seconds']['model']:.0f} s"]
    for entry in record["entries"]:
        parts = []
        for crossing in entry["crossings"]:
            model = "never" if crossing["model_ps"] is None else f"{crossing['model_ps']:.1f} ps"
            parts.append(f"{100 * crossing['share']:g} % transistor {crossing['transistor_ps']:.1f} ps model {model}")
        lines.append(f"vt_playback {corner} {entry['edge']} into {entry['load']}: {'; '.join(parts)}; "
                     f"timing {entry['timing_excess']:.3f}")
        if entry.get("problem"):
            lines.append(f"vt_playback {corner} {entry['edge']} into {entry['load']}: the model did not run: "
                         f"{entry['problem']}")
    for edge in record.get("left_out", []):
        lines.append(f"vt_playback {corner}: the {edge} edge is left out of the file at this corner and stands in "
                     f"signoff/pending, so it is not played back")
    for load in record["loads"]:
        worst = max(entry["voltage_percent"] for entry in record["entries"] if entry["load"] == load["name"])
        lines.append(f"vt_playback {corner} into {load['name']}: worst voltage difference {worst:.2f} % of the "
                     f"swing (gates nothing)")

    # the outside client's figure, beside the model's and gating nothing
    outside = record["pybis2spice"]
    for entry in outside["entries"]:
        crossings = "; ".join(
            f"{100 * crossing['share']:g} % " + ("never" if crossing["model_ps"] is None else f"{crossing['model_ps']:.1f} ps")
            for crossing in entry["crossings"])
        lines.append(f"vt_playback {corner} pybis2spice {entry['edge']} into {entry['load']}: {crossings}; timing "
                     f"{entry['timing_excess']:.3f}, worst voltage difference {entry['voltage_percent']:.2f} % "
                     f"(gates nothing)")
    for edge in outside["left_out"]:
        lines.append(f"vt_playback {corner} pybis2spice: the {edge} edge is left out of the file at this corner, "
                     f"so it was not converted")
    for edge in outside.get("not_given", []):
        lines.append(f"vt_playback {corner} pybis2spice: the {edge} edge was not converted either, because the "
                     f"converter's subcircuit holds both edges of a column; it stands in signoff/pending")
    lines.append(f"vt_playback {corner} pybis2spice choices: {'; '.join(outside['choices'])}")
    return lines
