"""V-t playback"""

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ..kit.vt_settings import EDGES, VtPlaybackError, left_out_edges, outside_load, read_loads, read_window
from ..spice import deck
from ..spice.loads import load_elements, model_load
from ..extract.subtract import TABLES, VCC_RELATIVE
from ..extract.tables import interpolate
from .model_run import LEVELS, compare, run_model, swing_levels

# Two fixtures' equations whose rows are this close to parallel are refused: at a sine of the angle
# s between them, a relative error e in either row moves the coefficients by about e / s. gpiov2's
# rows stay above 0.37.
DEPENDENT_SINE = 0.05

# vt_fixture: 1.0 is 1 % of the waveform's swing; a model that cannot be built or run counts the whole swing
FIXTURE_SHARE = 0.01
NO_MODEL_FIXTURE = 1 / FIXTURE_SHARE


# A load branch that is switched out stays connected through a gigaohm
SWITCH_ON_OHM = 1e-6
SWITCH_OFF_OHM = 1e9

# The transistor must stay past its 80 % level over the last tenth of the window
SETTLED_TAIL = 0.1

TRANSISTOR_CACHE = Path("transistor") / "vt_playback"
PLOT_ARRAYS = "waveforms.npz"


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


def transistor_loads(loads, vcc):
    """Drive section of the transistor deck: the fixture source and every load behind its own switch."""
    lines = []
    for index, load in enumerate(loads):
        lines.append(f"* {load['name']}")
        lines.append(f"Rswitch{index} pad_fixture load{index} {SWITCH_OFF_OHM:g}")
        lines += load_elements(load, index, f"load{index}", vcc)
    return deck.template("vt_loads.spice").substitute(loads="\n".join(lines))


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
    from ..extract import transient

    return [transient.EDGE_DELAY_S, transient.EDGE_TRANSITION_S]


def switch_load(session, loads, active):
    """Connect one load to the pad and leave the others and the fixture branch open."""
    from ..extract import transient

    transient.set_fixture(session, SWITCH_OFF_OHM, 0.0)
    for index in range(len(loads)):
        session.command(f"alter rswitch{index} = {SWITCH_ON_OHM if index == active else SWITCH_OFF_OHM:g}")


def transistor_runs(session, text, loads, levels, window_s, step_s, pad_node, corner_name, log):
    """Operating points and transient of each edge into each load; arrays keyed by load index and edge."""
    from ..extract import transient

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
    from ..spice import cache
    from ..kit import corners
    from . import playback, pybis2spice_client
    from ..extract import sweep
    from ..ibis.parse import read_tables
    from ..spice.session import Session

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
