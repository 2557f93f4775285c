"""V-t waveforms and their tables"""

from dataclasses import dataclass, field

import numpy as np

from . import transient

COLUMNS = ("typ", "min", "max")
MAX_ROWS = 1000
# 0.1 %: at 0.25 % the switching-coefficient model of the ff column missed its falling
# fixture to ground by 1.57 % of the swing; see the design review's V-t playback section
ROW_SHARE = 0.001
TIME_RESOLUTION_FS = 100


class WaveformError(Exception):
    pass


@dataclass
class Waveform:
    """One simulated edge into one fixture at one corner, from time zero on."""
    name: str
    edge: str
    fixture: str
    r_fixture: float
    v_fixture: float
    time_s: np.ndarray
    voltage_v: np.ndarray
    v_start: float
    v_end: float
    settle_share: float

    @property
    def swing(self):
        return abs(self.v_end - self.v_start)

    @property
    def settled(self):
        return self.settle_share <= transient.SETTLE_SHARE


@dataclass
class VtTable:
    """The three columns of one waveform on one time axis; a column left out is None."""
    name: str
    edge: str
    fixture: str
    r_fixture: float
    v_fixture: dict
    time_fs: np.ndarray
    columns: dict
    worst_share: float
    left_out: dict = field(default_factory=dict)


def corner_waveforms(corner_name, arrays, meta, fixtures):
    """The four waveforms of one corner from its transient results, each with its settle figure."""
    found = {}
    for name, fixture in fixtures.items():
        for key in (f"{name}_time", f"{name}_voltage"):
            if key not in arrays:
                raise WaveformError(f"{corner_name}: the transient results hold no {key}")
        if name not in meta.get("edges", {}):
            raise WaveformError(f"{corner_name}: the transient results hold no operating points of {name}")
        entry = meta["edges"][name]
        time, voltage = transient.waveform_part(arrays[f"{name}_time"], arrays[f"{name}_voltage"])
        found[name] = Waveform(name, fixture["edge"], fixture["fixture"], fixture["r_load"], fixture["v_fixture"],
                               time, voltage, float(entry["v_start"]), float(entry["v_end"]),
                               transient.settle_share(time, voltage, entry["v_start"], entry["v_end"]))
    return found


# The simulated waveforms of a corner go beside its sweeps, for the V-t playback's fixture figure
SIMULATED_SUFFIX = ".waveforms.npz"


def simulated_arrays(by_name):
    """Arrays of a corner's simulated waveforms from time zero on, with their DC ends, by fixture name."""
    arrays = {}
    for name, waveform in by_name.items():
        arrays[f"{name}_s"] = waveform.time_s
        arrays[f"{name}_v"] = waveform.voltage_v
        arrays[f"{name}_ends_v"] = np.array([waveform.v_start, waveform.v_end])
    return arrays


def read_simulated(path, names):
    """Time, voltage and DC ends of each named waveform that simulated_arrays wrote."""
    if not path.is_file():
        raise WaveformError(f"{path} does not exist; run the extraction first")
    found = {}
    with np.load(path) as arrays:
        for name in names:
            keys = [f"{name}_s", f"{name}_v", f"{name}_ends_v"]
            missing = [key for key in keys if key not in arrays.files]
            if missing:
                raise WaveformError(f"{path} holds no {', '.join(missing)}")
            time, voltage, ends = (np.asarray(arrays[key], dtype=float) for key in keys)
            if len(time) < 2 or len(time) != len(voltage) or len(ends) != 2 or np.any(np.diff(time) <= 0):
                raise WaveformError(f"{path}: the {name} waveform is not a time series with two DC ends")
            if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(ends))):
                raise WaveformError(f"{path}: the {name} waveform holds a value that is not finite")
            found[name] = (time, voltage, float(ends[0]), float(ends[1]))
    return found


def column_at(waveform, time_s):
    """A column's voltage at some times, its last value held beyond its own window."""
    return np.interp(np.asarray(time_s, dtype=float), waveform.time_s, waveform.voltage_v)


def choose_rows(waveforms, share=ROW_SHARE, max_rows=MAX_ROWS):
    """One time axis for every column by greedy insertion from the union of the simulated times.

    Starts from the first and the last time and adds the simulated point of largest error,
    in shares of its own column's swing, until every point is within share. Times are on a
    100 fs grid. Returns the axis in femtoseconds and the worst share left.
    """
    if not waveforms:
        raise WaveformError("no column to tabulate")
    for waveform in waveforms:
        if waveform.swing <= 0 or not np.isfinite(waveform.swing):
            raise WaveformError(f"{waveform.name}: a column without a swing cannot be tabulated")
        if np.any(np.diff(waveform.time_s) <= 0) or waveform.time_s[0] != 0:
            raise WaveformError(f"{waveform.name}: the time axis must start at 0 and increase")
    times_fs = np.unique(np.concatenate([
        np.round(waveform.time_s * 1e15 / TIME_RESOLUTION_FS).astype(np.int64) * TIME_RESOLUTION_FS
        for waveform in waveforms]))
    rows = {int(times_fs[0]), int(times_fs[-1])}
    samples = [(np.round(waveform.time_s * 1e15 / TIME_RESOLUTION_FS).astype(np.int64) * TIME_RESOLUTION_FS,
                waveform) for waveform in waveforms]
    while True:
        axis = np.array(sorted(rows), dtype=np.int64)
        worst = (0.0, None)
        for sample_fs, waveform in samples:
            values = column_at(waveform, axis * 1e-15)
            error = np.abs(np.interp(sample_fs, axis, values) - waveform.voltage_v) / waveform.swing
            index = int(np.argmax(error))
            if error[index] > worst[0]:
                worst = (float(error[index]), int(sample_fs[index]))
        if worst[0] <= share:
            return axis, worst[0]
        if len(rows) >= max_rows:
            raise WaveformError(f"{waveforms[0].name}: {max_rows} rows reproduce the waveforms only within "
                                f"{100 * worst[0]:.3g} % of the swing, not {100 * share:g} %")
        if worst[1] in rows:
            raise WaveformError(f"{waveforms[0].name}: the point of largest error at {worst[1]} fs is a row already")
        rows.add(worst[1])


def vt_table(name, by_column, vcc, excluded=None):
    """The V-t table of one waveform over the columns; an unsettled column is left out with its figure.

    excluded maps a column to the reason it must be left out although it settled.
    """
    excluded = excluded or {}
    kept = {}
    left_out = {}
    for column in COLUMNS:
        waveform = by_column.get(column)
        if waveform is None:
            left_out[column] = "not simulated"
        elif column in excluded:
            left_out[column] = excluded[column]
        elif not waveform.settled:
            left_out[column] = (f"its last tenth is {100 * waveform.settle_share:.3g} % of the swing from the DC end, "
                                f"more than {100 * transient.SETTLE_SHARE:g} %")
        else:
            kept[column] = waveform
    if "typ" not in kept:
        for column in kept:
            left_out[column] = "the typ column is left out, and IBIS allows no NA typ column"
        return None, left_out
    first = kept["typ"]
    try:
        axis, worst = choose_rows(list(kept.values()))
    except WaveformError as error:
        return None, {column: f"no time axis: {error}" for column in COLUMNS}
    columns = {column: column_at(kept[column], axis * 1e-15) if column in kept else None for column in COLUMNS}
    v_fixture = {column: (0.0 if first.fixture == "gnd" else vcc[column]) for column in COLUMNS}
    return VtTable(name, first.edge, first.fixture, first.r_fixture, v_fixture, axis, columns, worst,
                   left_out), left_out


def vt_tables(per_column, vcc, excluded=None):
    """Every waveform's V-t table; per_column maps a column to its corner's waveforms by name.

    excluded maps (column, edge) to the reason that the edge's waveforms leave that column out.
    """
    excluded = excluded or {}
    names = sorted({name for waveforms in per_column.values() for name in waveforms},
                   key=lambda name: (name.split("_")[0] != "rising", name))
    written = {}
    left_out = []
    for name in names:
        edge = name.split("_")[0]
        table, missing = vt_table(name, {column: per_column[column].get(name)
                                         for column in COLUMNS if column in per_column}, vcc,
                                  {column: reason for (column, excluded_edge), reason in excluded.items()
                                   if excluded_edge == edge})
        for column, reason in missing.items():
            left_out.append((column, name, reason))
        if table is not None:
            written[name] = table
    return written, left_out


def summary_entries(waveforms):
    """The waveforms of one corner as the regression summary takes them, or None for an input pad."""
    if not waveforms:
        return None
    return {name: {"time_s": waveform.time_s, "voltage_v": waveform.voltage_v, "v_start": waveform.v_start,
                   "v_end": waveform.v_end, "settled": waveform.settled, "settle_share": waveform.settle_share}
            for name, waveform in waveforms.items()}


def record(per_column, ends, tables, left_out, columns):
    """What the extraction's report keeps of the waveforms: figures by corner and the tables' rows."""
    corners = {}
    for column, waveforms in per_column.items():
        corners[columns[column].name] = {
            name: {"edge": waveform.edge, "fixture": waveform.fixture, "v_fixture": waveform.v_fixture,
                   "v_start": waveform.v_start, "v_end": waveform.v_end,
                   "v_window_end": float(waveform.voltage_v[-1]), "window_ns": float(waveform.time_s[-1] * 1e9),
                   "points": len(waveform.time_s), "settle_share": waveform.settle_share,
                   "settled": waveform.settled, "v_tables": ends[column][name]["v_tables"],
                   "end_excess": ends[column][name]["end_excess"]}
            for name, waveform in waveforms.items()}
    return {
        "corners": corners,
        "tables": {name: {"rows": len(table.time_fs), "worst_share": table.worst_share,
                          "left_out": table.left_out} for name, table in tables.items()},
        "left_out": [{"corner": columns[column].name, "waveform": name, "reason": reason}
                     for column, name, reason in left_out],
        "row_share": ROW_SHARE,
        "settle_share": transient.SETTLE_SHARE,
    }


# Nodes whose probe values agree within this are one net; a node that moves with the pad is tied to it
SAME_NET_V = 1e-3
WITH_PAD_SHARE = 0.1
TAIL_NODES = 5


def tail_nodes(nodes, values, pad_node="pad"):
    """Internal nets ranked by how far they still move in the tail of a loaded edge.

    values holds each node's voltage at the probe times; the tail is from the second probe to
    the last. Nodes outside the cell, and nodes that move with the pad within a tenth of its own
    change, are left out. Nodes within 1 mV of each other at every probe are one net, named by its
    shortest name.
    """
    nodes = [str(node) for node in nodes]
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] != len(nodes) or values.shape[1] < 2:
        raise WaveformError("the probe values need one row a node and at least two probe times")
    if pad_node not in nodes:
        raise WaveformError(f"the probes hold no pad node {pad_node}")
    pad = values[nodes.index(pad_node)]
    pad_change = pad[-1] - pad[1]
    ranked = []
    for node, row in zip(nodes, values):
        if not node.startswith("xdut.") or not np.all(np.isfinite(row)):
            continue
        change = row[-1] - row[1]
        if abs(change - pad_change) <= WITH_PAD_SHARE * abs(pad_change):
            continue
        ranked.append((abs(change), node, row))
    ranked.sort(key=lambda item: (-item[0], len(item[1]), item[1]))
    nets = []
    for change, node, row in ranked:
        for net in nets:
            if np.max(np.abs(net["row"] - row)) <= SAME_NET_V:
                net["members"] += 1
                if len(node) < len(net["node"]):
                    net["node"] = node
                break
        else:
            if len(nets) == TAIL_NODES:
                break
            nets.append({"node": node, "row": row, "change_v": float(change), "members": 1})
    return [{"node": net["node"], "values_v": [float(value) for value in net["row"]], "change_v": net["change_v"],
             "members": net["members"]} for net in nets], [float(value) for value in pad]


def tail_record(per_column, results, columns):
    """The ranked tail nets of every loaded edge of every corner, for the report."""
    found = {}
    for column, waves in per_column.items():
        arrays = results[column]["transient"][0]
        for name in waves:
            if f"{name}_probe_nodes" not in arrays:
                continue
            nets, pad = tail_nodes(arrays[f"{name}_probe_nodes"], arrays[f"{name}_probe_v"])
            found.setdefault(columns[column].name, {})[name] = {
                "probe_ns": [float(value) * 1e9 for value in arrays[f"{name}_probe_s"]], "pad_v": pad, "nets": nets}
    return found


def waveform_title(name, r_fixture=50):
    """Words for a waveform name, such as 'rising into 50 ohm to 0 V' for rising_gnd."""
    edge, _, fixture = name.partition("_")
    return f"{edge} into {r_fixture:g} ohm to {transient.FIXTURES.get(fixture, fixture)}"


def tail_text(summary, corner="tt", r_fixture=50):
    """The sentences of the report that name the net whose slow settling sets the tail at one corner."""
    tail = summary["waveforms"].get("tail", {}).get(corner)
    if not tail:
        raise WaveformError(f"the extraction kept no node voltages of the loaded edges at {corner}")
    parts = []
    times = []
    for name, entry in tail.items():
        if not entry["nets"]:
            raise WaveformError(f"{corner} {name}: no internal net moves in the tail apart from the pad")
        first = entry["nets"][0]
        times = entry["probe_ns"]
        nodes = "one node" if first["members"] == 1 else f"{first['members']} nodes"
        rest = " and ".join(f"{net['node']} ({net['values_v'][1]:.4f} to {net['values_v'][-1]:.4f} V)"
                            for net in entry["nets"][1:3])
        parts.append(
            f"In the edge {waveform_title(name, r_fixture)} the pad moves from {entry['pad_v'][1]:.4f} V at {times[1]:.1f} ns "
            f"to {entry['pad_v'][-1]:.4f} V at {times[-1]:.1f} ns. The net that still moves most, and so sets the "
            f"tail, is {first['node']} ({nodes}), from {first['values_v'][1]:.4f} V to {first['values_v'][-1]:.4f} V. "
            f"Next come {rest}.")
    return (f"The node voltages of the two loaded edges at {corner} were kept at {len(times)} times of the window "
            f"({', '.join(f'{value:.1f}' for value in times)} ns), and the internal nets are ranked by how far they "
            f"move from the second time to the last, leaving out the nets that follow the pad. " + " ".join(parts))
