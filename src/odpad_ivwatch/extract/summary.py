"""Regression summaries"""

import json
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sweep
from .subtract import CLAMP_TABLES, TABLES, VCC_RELATIVE, SubtractError, on_grid, tables_of

FORMAT = 1
GRID_MV = sweep.COARSE_MV
DIGITS = 7
KEYS = ("summary", "cell", "corner", "column", "change", "conditions", "settings", "ngspice", "inputs",
        "tables", "written")
TABLE_SETS = (TABLES, CLAMP_TABLES)

# Waveforms of an output pad: OUT's edge into 50 ohm to 0 V or to Vcc
EDGES = {"rising_gnd": ("rising", "0 V"), "rising_vcc": ("rising", "Vcc"),
         "falling_gnd": ("falling", "0 V"), "falling_vcc": ("falling", "Vcc")}
WAVEFORM_KEYS = ("time_s", "voltage_v", "v_start", "v_end", "settled", "settle_share")
STORED_KEYS = ("end_ns", "grid_ns", "voltage_v", "v_start", "v_end", "settled", "settle_share")
VOLTAGE_DIGITS = 6
SWING_SHARE = 0.01

# Grid steps in ps, each up to its stop: 0.1 ns to 5 ns, 0.5 ns to 20 ns, then 2 ns
TIME_STEPS_PS = ((5_000, 100), (20_000, 500), (None, 2_000))


class SummaryError(Exception):
    pass


@dataclass
class Move:
    corner: str
    table: str
    table_mv: int
    pad_mv: int
    accepted_a: float
    fresh_a: float
    excess: float


@dataclass
class WaveformMove:
    corner: str
    edge: str
    index: int
    time_ps: int
    accepted_v: float
    fresh_v: float
    excess: float
    swing_v: float


@dataclass
class Change:
    corner: str
    what: str
    accepted: object
    fresh: object


def table_axes(vtyp_mv, vlow_mv, vc_mv):
    """Table-voltage span of each table on the fixed grid; it depends only on Vtyp, Vc and the lowest pad voltage."""
    return {
        "pulldown": (-vtyp_mv, 2 * vtyp_mv),
        "pullup": (-vtyp_mv, 2 * vtyp_mv),
        "gnd_clamp": (vlow_mv, 0),
        "power_clamp": (vlow_mv, vc_mv),
    }


def rounded(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise SummaryError(f"{what} holds a value that is not a finite number")
    return [float(f"{value:.{DIGITS}g}") for value in values]


def grid_tables(corner_tables, vtyp_mv, vlow_mv):
    """Every table of one corner at the 50 mV grid points of its span, before row choice.

    An input pad's corner holds the two clamp tables alone.
    """
    try:
        names = tables_of(corner_tables.modes)
    except SubtractError as error:
        raise SummaryError(str(error)) from None
    tables = {}
    for name, (start, stop) in table_axes(vtyp_mv, vlow_mv, corner_tables.vc_mv).items():
        if name not in names:
            continue
        axis = np.arange(start, stop + 1, GRID_MV, dtype=np.int64)
        current = on_grid(corner_tables.tables[name], axis, corner_tables.corner, f"{name} summary",
                          f"the {name} table")
        tables[name] = {"start_mv": int(start), "step_mv": GRID_MV, "current_a": rounded(current, name)}
    return tables


def written_rows(table_set, column):
    """The rows written to the model for one column, for information only."""
    rows = {}
    for name, table in table_set.tables.items():
        values = [None if not math.isfinite(value) else float(f"{value:.{DIGITS}g}")
                  for value in np.asarray(table.columns[column], dtype=float)]
        rows[name] = {"rows_mv": [int(value) for value in table.rows_mv], "current_a": values}
    return rows


HASH_DIGITS = 16


def short_hashes(value):
    """Content hashes cut to 64 bits, which is ample to see a change and halves a summary."""
    if isinstance(value, dict):
        return {key: short_hashes(inner) for key, inner in value.items()}
    if isinstance(value, str) and len(value) == 64 and all(character in "0123456789abcdef" for character in value):
        return value[:HASH_DIGITS]
    return value


def grouped(models):
    """Model file hashes grouped by folder, so that a folder's long path is written once."""
    folders = {}
    for path, digest in sorted(models.items()):
        folder, _, name = path.rpartition("/")
        folders.setdefault(folder, {})[name] = digest
    return folders


def ungrouped(folders):
    return {f"{folder}/{name}": digest for folder, files in folders.items() for name, digest in files.items()}


def time_grid_ps(end_ps):
    """Grid times in ps, from 0 to the first grid time at or beyond the waveform's last time."""
    if end_ps <= 0:
        raise SummaryError(f"a waveform that ends at {end_ps} ps has no time grid")
    times = [0]
    for stop, step in TIME_STEPS_PS:
        while times[-1] < end_ps and (stop is None or times[-1] < stop):
            times.append(times[-1] + step)
    return np.array(times, dtype=np.int64)


def grid_runs(times_ps):
    """A time grid as runs of one step, each [first, last, step] in ns."""
    runs = []
    for start, stop in zip(times_ps[:-1], times_ps[1:]):
        step = int(stop - start)
        if runs and runs[-1][2] == step:
            runs[-1][1] = int(stop)
        else:
            runs.append([int(start), int(stop), step])
    return [[nanoseconds(value) for value in run] for run in runs]


def nanoseconds(ps):
    return ps // 1000 if ps % 1000 == 0 else ps / 1000


def significant(value):
    return float(f"{value:.{VOLTAGE_DIGITS}g}")


def waveform_entry(edge, waveform, where):
    """One simulated waveform on its fixed time grid, refused when it is incomplete or garbled."""
    what = f"{where}: the {edge} waveform"
    if not isinstance(waveform, dict):
        raise SummaryError(f"{what} is not a dict")
    missing = [key for key in WAVEFORM_KEYS if key not in waveform]
    if missing:
        raise SummaryError(f"{what} lacks {', '.join(missing)}")
    time = np.asarray(waveform["time_s"], dtype=float)
    voltage = np.asarray(waveform["voltage_v"], dtype=float)
    if time.ndim != 1 or voltage.shape != time.shape or len(time) < 2:
        raise SummaryError(f"{what} needs equal flat time and voltage arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise SummaryError(f"{what} holds a time or voltage that is not a finite number")
    if abs(time[0]) >= 0.5e-12 or np.any(np.diff(time) <= 0):
        raise SummaryError(f"{what} must start at time zero and increase")
    scalars = {key: waveform[key] for key in ("v_start", "v_end", "settle_share")}
    for key, value in scalars.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.number)) \
                or not math.isfinite(value):
            raise SummaryError(f"{what}: {key} is not a finite number")
    if not isinstance(waveform["settled"], (bool, np.bool_)):
        raise SummaryError(f"{what}: settled is not true or false")

    # interpolate onto the grid, holding the last value beyond the window
    end_ps = round(float(time[-1]) * 1e12)
    grid_ps = time_grid_ps(end_ps)
    on_grid_v = np.interp(grid_ps * 1e-12, time, voltage)
    return {
        "end_ns": nanoseconds(end_ps),
        "grid_ns": grid_runs(grid_ps),
        "voltage_v": [significant(value) for value in on_grid_v],
        "v_start": significant(scalars["v_start"]),
        "v_end": significant(scalars["v_end"]),
        "settled": bool(waveform["settled"]),
        "settle_share": significant(scalars["settle_share"]),
    }


def waveform_entries(waveforms, corner_tables, where):
    if corner_tables.modes != sweep.MODES:
        raise SummaryError(f"{where}: an input pad has no output edges, so its summary holds no waveforms")
    if not isinstance(waveforms, dict) or set(waveforms) != set(EDGES):
        given = ", ".join(sorted(waveforms)) if isinstance(waveforms, dict) else type(waveforms).__name__
        raise SummaryError(f"{where}: the waveforms must be exactly {', '.join(EDGES)}, not {given}")
    return {edge: waveform_entry(edge, waveforms[edge], where) for edge in EDGES}


def record(cell, corner, corner_tables, vtyp_mv, vlow_mv, inputs, settings, ngspice, written=None, change=None,
           waveforms=None):
    """One corner's summary; waveforms are the four edges of an output pad, or None."""
    entry = {
        "summary": FORMAT,
        "cell": cell,
        "corner": corner.name,
        "column": corner.column,
        "change": dict(change or {}),
        "conditions": {
            "process": corner.process,
            "temp_c": corner.temp,
            "vcc_v": corner.vcc_mv / 1000,
            "supplies_v": {name: value / 1000 for name, value in sorted(corner.supplies_mv.items())},
            "lowest_pad_v": vlow_mv / 1000,
            "vtyp_v": vtyp_mv / 1000,
        },
        "settings": dict(settings, coarse_mv=sweep.COARSE_MV, fine_mv=sweep.FINE_MV,
                         refine_share=sweep.REFINE_SHARE,
                         bound=[sweep.BOUND_RELATIVE, sweep.BOUND_FLOOR_A]),
        "ngspice": ngspice,
        "inputs": short_hashes(dict(inputs, models=grouped(inputs["models"]))),
        "tables": grid_tables(corner_tables, vtyp_mv, vlow_mv),
        "written": written,
    }
    if waveforms is not None:
        entry["waveforms"] = waveform_entries(waveforms, corner_tables, f"{cell} {corner.name}")
    return entry


NUMBER_LIST = re.compile(r"\[\n(\s*)((?:-?[0-9.eE+-]+|null),?\s*)+\]")
PER_LINE = 8


def dumps(entry):
    """JSON with number lists eight to a line, which keeps a corner near 20 kB and its diffs readable."""
    def pack(match):
        indent = match.group(1)
        numbers = match.group(0)[1:-1].replace(",", " ").split()
        lines = [", ".join(numbers[start:start + PER_LINE]) for start in range(0, len(numbers), PER_LINE)]
        return "[\n" + ",\n".join(indent + line for line in lines) + "\n" + indent[:-1] + "]"

    return NUMBER_LIST.sub(pack, json.dumps(entry, indent=1, sort_keys=True)) + "\n"


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path} does not exist")
    try:
        entry = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path} is not a readable summary ({error}); it may be cut short") from None
    if not isinstance(entry, dict):
        raise SummaryError(f"{path} is not a summary: it holds no JSON object")
    return entry


def read(path):
    """One summary, refused whole when it is missing, cut short or garbled."""
    return check(read_json(path), path)


def check(entry, path):
    """Refuse an entry that lacks a key, a table or a finite value; path names it in the message."""
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise SummaryError(f"{path} is not a summary: it lacks {', '.join(missing)}")
    if entry["summary"] != FORMAT:
        raise SummaryError(f"{path} is summary format {entry['summary']}, not {FORMAT}")
    if not isinstance(entry["tables"], dict):
        raise SummaryError(f"{path} holds no table object")
    names = present_tables(entry)
    if names not in TABLE_SETS:
        # name the first table that the nearer set lacks, or else the table that no set holds
        nearer = TABLES if len(names) > len(CLAMP_TABLES) else CLAMP_TABLES
        lacking = [name for name in nearer if name not in names]
        if lacking:
            raise SummaryError(f"{path} has no complete {lacking[0]} table")
        raise SummaryError(f"{path} holds the tables {', '.join(entry['tables'])}, which are neither those of an "
                           f"output pad ({', '.join(TABLES)}) nor those of an input pad ({', '.join(CLAMP_TABLES)})")
    for name in names:
        table = entry["tables"].get(name)
        if not isinstance(table, dict) or any(key not in table for key in ("start_mv", "step_mv", "current_a")):
            raise SummaryError(f"{path} has no complete {name} table")
        values = table["current_a"]
        if (not isinstance(values, list) or not values
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)
                or not all(math.isfinite(value) for value in values)):
            raise SummaryError(f"{path}: the {name} table holds a value that is not a finite number")
        if not isinstance(table["start_mv"], int) or table["step_mv"] != GRID_MV:
            raise SummaryError(f"{path}: the {name} table is not on the {GRID_MV} mV grid")
    if "waveforms" in entry:
        check_waveforms(path, entry)
    return entry


def present_tables(entry):
    """The names of an entry's tables in the written order; an unknown name is kept at the end."""
    held = list(entry["tables"])
    return tuple([name for name in TABLES if name in held] + [name for name in held if name not in TABLES])


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_waveforms(path, entry):
    """Refuse a waveform set that is not complete, or a waveform off its grid or with a garbled value."""
    waveforms = entry["waveforms"]
    if present_tables(entry) != TABLES:
        raise SummaryError(f"{path} holds waveforms but not the driving tables of an output pad")
    if not isinstance(waveforms, dict) or set(waveforms) != set(EDGES):
        given = ", ".join(sorted(waveforms)) if isinstance(waveforms, dict) else "no object"
        raise SummaryError(f"{path}: the waveforms must be exactly {', '.join(EDGES)}, not {given}")
    for edge in EDGES:
        waveform = waveforms[edge]
        if not isinstance(waveform, dict):
            raise SummaryError(f"{path}: the {edge} waveform is not an object")
        missing = [key for key in STORED_KEYS if key not in waveform]
        if missing:
            raise SummaryError(f"{path}: the {edge} waveform lacks {', '.join(missing)}")
        for key in ("end_ns", "v_start", "v_end", "settle_share"):
            if not number(waveform[key]):
                raise SummaryError(f"{path}: the {edge} waveform's {key} is not a finite number")
        if not isinstance(waveform["settled"], bool):
            raise SummaryError(f"{path}: the {edge} waveform's settled is not true or false")
        values = waveform["voltage_v"]
        if not isinstance(values, list) or not all(number(value) for value in values):
            raise SummaryError(f"{path}: the {edge} waveform holds a voltage that is not a finite number")

        # the grid must be the one that the rule gives for the waveform's last time
        end_ps = round(waveform["end_ns"] * 1000)
        if end_ps <= 0:
            raise SummaryError(f"{path}: the {edge} waveform ends at {waveform['end_ns']} ns")
        expected = time_grid_ps(end_ps)
        if waveform["grid_ns"] != grid_runs(expected):
            raise SummaryError(f"{path}: the {edge} waveform's time grid {waveform['grid_ns']} does not follow "
                               f"the rule for a last time of {waveform['end_ns']} ns")
        if len(values) != len(expected):
            raise SummaryError(f"{path}: the {edge} waveform holds {len(values)} voltages for {len(expected)} "
                               f"grid times")


def read_folder(folder):
    """Every summary of one pad, keyed by corner name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SummaryError(f"{folder} does not exist")
    entries = {}
    for path in sorted(folder.glob("*.json")):
        entry = read(path)
        if entry["corner"] != path.stem:
            raise SummaryError(f"{path} holds corner {entry['corner']}, not {path.stem}")
        entries[path.stem] = entry
    if not entries:
        raise SummaryError(f"{folder} holds no summary")
    return entries


# Several models of one pad share a corner's conditions, settings and inputs, so a corner's file
# holds those once and the tables and written rows of each model under its name.
MODEL_PARTS = ("tables", "written")


def merged(entries):
    """One corner's summaries of several models as one entry; they must agree in all but their tables."""
    names = list(entries)
    if not names:
        raise SummaryError("no model summary to merge")
    shared = {key: value for key, value in entries[names[0]].items() if key not in MODEL_PARTS}
    for name in names[1:]:
        other = {key: value for key, value in entries[name].items() if key not in MODEL_PARTS}
        differ = sorted(key for key in set(shared) | set(other) if shared.get(key) != other.get(key))
        if differ:
            raise SummaryError(f"the summaries of {names[0]} and {name} differ in {', '.join(differ)}")
    return dict(shared, models={name: {key: entries[name][key] for key in MODEL_PARTS} for name in names})


def read_models(path):
    """Every model's summary of one corner from its shared file, each checked as a summary of its own."""
    entry = read_json(path)
    models = entry.get("models")
    if not isinstance(models, dict) or not models:
        raise SummaryError(f"{path} is not a summary of several models: it holds no models object")
    shared = {key: value for key, value in entry.items() if key != "models"}
    found = {}
    for name, parts in models.items():
        if not isinstance(parts, dict) or any(key not in parts for key in MODEL_PARTS):
            raise SummaryError(f"{path}: model {name} lacks its {' or '.join(MODEL_PARTS)}")
        found[name] = check(dict(shared, **{key: parts[key] for key in MODEL_PARTS}), f"{path} ({name})")
    return found


def read_model_folder(folder):
    """Every summary of a pad of several models, keyed by model and then by corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SummaryError(f"{folder} does not exist")
    by_model = {}
    for path in sorted(folder.glob("*.json")):
        for name, entry in read_models(path).items():
            if entry["corner"] != path.stem:
                raise SummaryError(f"{path} holds corner {entry['corner']}, not {path.stem}")
            by_model.setdefault(name, {})[path.stem] = entry
    if not by_model:
        raise SummaryError(f"{folder} holds no summary")
    corners_of = {name: sorted(entries) for name, entries in by_model.items()}
    if len({tuple(names) for names in corners_of.values()}) != 1:
        raise SummaryError(f"{folder}: the models do not hold the same corners ({corners_of})")
    return by_model


def publish_models(entries, folder):
    """Write a pad's summaries of several models, one shared file a corner."""
    corner_names = sorted({corner for corners_of in entries.values() for corner in corners_of})
    publish({corner: merged({name: entries[name][corner] for name in entries}) for corner in corner_names}, folder)


def publish(entries, folder):
    """Write a pad's summaries as one folder, replacing the old one only once every file is written."""
    folder = Path(folder)
    partial = folder.with_name(folder.name + ".partial")
    old = folder.with_name(folder.name + ".old")
    for path in (partial, old):
        if path.exists():
            shutil.rmtree(path)
    partial.mkdir(parents=True)
    for name, entry in entries.items():
        (partial / f"{name}.json").write_text(dumps(entry))
    if folder.exists():
        folder.rename(old)
    partial.rename(folder)
    if old.exists():
        shutil.rmtree(old)


def axis(entry, name):
    table = entry["tables"][name]
    count = len(table["current_a"])
    return np.arange(table["start_mv"], table["start_mv"] + count * table["step_mv"], table["step_mv"])


def pad_mv(entry, name, table_mv):
    vc_mv = round(entry["conditions"]["vcc_v"] * 1000)
    return vc_mv - table_mv if name in VCC_RELATIVE else table_mv


def moves(accepted, fresh, tolerance=1.0):
    """Every grid value that moved by more than the tolerance, in playback bounds of the accepted value."""
    if tolerance <= 0:
        raise SummaryError(f"a tolerance of {tolerance} playback bounds is not above zero")
    corner = accepted["corner"]
    if fresh["corner"] != corner or fresh["cell"] != accepted["cell"]:
        raise SummaryError(f"the fresh summary of {fresh['cell']} {fresh['corner']} is compared with "
                           f"{accepted['cell']} {corner}")
    names = same_tables(accepted, fresh)
    found = []
    for name in names:
        before = axis(accepted, name)
        after = axis(fresh, name)
        if len(before) != len(after) or np.any(before != after):
            raise SummaryError(
                f"{corner} {name}: the fresh grid runs {after[0]} to {after[-1]} mV in {len(after)} points and "
                f"the accepted one {before[0]} to {before[-1]} mV in {len(before)}; summaries on different "
                f"grids are not compared, and are never interpolated")
        old = np.asarray(accepted["tables"][name]["current_a"])
        new = np.asarray(fresh["tables"][name]["current_a"])
        excess = np.abs(new - old) / sweep.bound(old)
        for index in np.flatnonzero(excess > tolerance):
            table_mv = int(before[index])
            found.append(Move(corner, name, table_mv, pad_mv(accepted, name, table_mv), float(old[index]),
                              float(new[index]), float(excess[index])))
    return found


def same_tables(accepted, fresh):
    """The tables that both summaries hold; a table that one of them lacks is refused, never skipped."""
    before, after = present_tables(accepted), present_tables(fresh)
    if before != after:
        raise SummaryError(f"{accepted['corner']}: the accepted summary holds {', '.join(before) or 'no table'} and "
                           f"the fresh one {', '.join(after) or 'no table'}; a table that one side lacks is not "
                           f"compared")
    return before


def time_ps(waveform):
    """The grid times of a stored waveform in ps."""
    return time_grid_ps(round(waveform["end_ns"] * 1000))


def edge_text(edge):
    direction, rail = EDGES[edge]
    return f"{direction} waveform into 50 ohm to {rail}"


def same_waveforms(accepted, fresh):
    """The waveforms that both summaries hold on one grid, or None when neither holds any."""
    corner = accepted["corner"]
    before, after = accepted.get("waveforms"), fresh.get("waveforms")
    if before is None and after is None:
        return None
    if before is None or after is None:
        lacking, holding = ("accepted", "fresh") if before is None else ("fresh", "accepted")
        raise SummaryError(f"{corner}: the {lacking} summary holds no waveforms and the {holding} one does; "
                           f"a waveform that one side lacks is not compared")
    for edge in EDGES:
        old, new = before[edge], after[edge]
        if old["grid_ns"] != new["grid_ns"]:
            old_ps, new_ps = time_ps(old), time_ps(new)
            raise SummaryError(
                f"{corner} {edge}: the fresh time grid runs to {new_ps[-1] / 1000:g} ns in {len(new_ps)} points and "
                f"the accepted one to {old_ps[-1] / 1000:g} ns in {len(old_ps)}; waveforms on different grids are "
                f"not compared, and are never interpolated")
    return before, after


def waveform_moves(accepted, fresh, tolerance=1.0):
    """Every waveform value that moved by more than the tolerance, in shares of 1 % of the accepted swing."""
    if tolerance <= 0:
        raise SummaryError(f"a tolerance of {tolerance} is not above zero")
    pair = same_waveforms(accepted, fresh)
    if pair is None:
        return []
    before, after = pair
    found = []
    for edge in EDGES:
        old = np.asarray(before[edge]["voltage_v"], dtype=float)
        new = np.asarray(after[edge]["voltage_v"], dtype=float)
        swing = abs(before[edge]["v_end"] - before[edge]["v_start"])
        change = np.abs(new - old)

        # a flat accepted waveform has no bound, so any change at all moves it
        if swing > 0:
            excess = change / (SWING_SHARE * swing)
        else:
            excess = np.where(change > 0, np.inf, 0.0)
        times = time_ps(before[edge])
        for index in np.flatnonzero(excess > tolerance):
            found.append(WaveformMove(accepted["corner"], edge, int(index), int(times[index]), float(old[index]),
                                      float(new[index]), float(excess[index]), float(swing)))
    return found


def waveform_values(entry):
    return sum(len(waveform["voltage_v"]) for waveform in entry.get("waveforms", {}).values())


def flat(prefix, value):
    if isinstance(value, dict):
        items = {}
        for key, inner in value.items():
            items.update(flat(f"{prefix} {key}" if prefix else str(key), inner))
        return items
    return {prefix: value}


def changes(accepted, fresh):
    """Every input, condition, setting or requested change whose hash or value differs."""
    found = []
    for section in ("change", "conditions", "settings", "ngspice", "inputs"):
        old, new = accepted[section], fresh[section]
        if section == "inputs":
            old = dict(old, models=ungrouped(old.get("models", {})))
            new = dict(new, models=ungrouped(new.get("models", {})))
        before = flat(section, old)
        after = flat(section, new)
        for key in sorted(set(before) | set(after)):
            if before.get(key) != after.get(key):
                found.append(Change(accepted["corner"], key, before.get(key), after.get(key)))
    return found


def replaced(accepted, fresh):
    """Every stored grid value that differs at all, for the accept command."""
    values = []
    old_names, new_names = present_tables(accepted), present_tables(fresh)
    for name in TABLES:
        if name not in old_names and name not in new_names:
            continue
        if name not in new_names:
            values.append((name, None, "removed, the fresh summary has no such table"))
            continue
        if name not in old_names:
            values.append((name, None, "added, the accepted summary had no such table"))
            continue
        before, after = axis(accepted, name), axis(fresh, name)
        if len(before) != len(after) or np.any(before != after):
            values.append((name, None, f"grid {before[0]}..{before[-1]} mV replaced by {after[0]}..{after[-1]} mV"))
            continue
        for table_mv, old, new in zip(before, accepted["tables"][name]["current_a"], fresh["tables"][name]["current_a"]):
            if old != new:
                values.append((name, int(table_mv), f"{old:.6e} A by {new:.6e} A"))
    return values


def replaced_waveforms(accepted, fresh):
    """Every stored waveform value that differs at all, as (edge, time in ps or None, what)."""
    before, after = accepted.get("waveforms"), fresh.get("waveforms")
    values = []
    for edge in EDGES:
        if before is None and after is None:
            break
        if after is None:
            values.append((edge, None, "removed, the fresh summary has no waveforms"))
            continue
        if before is None:
            values.append((edge, None, "added, the accepted summary had no waveforms"))
            continue
        old, new = before[edge], after[edge]
        if old["grid_ns"] != new["grid_ns"]:
            values.append((edge, None, f"time grid to {time_ps(old)[-1] / 1000:g} ns replaced by one to "
                                       f"{time_ps(new)[-1] / 1000:g} ns"))
        else:
            for time, old_v, new_v in zip(time_ps(old), old["voltage_v"], new["voltage_v"]):
                if old_v != new_v:
                    values.append((edge, int(time), f"{old_v:.6g} V by {new_v:.6g} V"))
        for key in ("v_start", "v_end", "settled", "settle_share"):
            if old[key] != new[key]:
                values.append((edge, None, f"{key} {old[key]} by {new[key]}"))
    return values


def spans(found):
    """Runs of moved grid points per corner and table, each with its largest move."""
    runs = []
    for move in sorted(found, key=lambda move: (move.corner, TABLES.index(move.table), move.table_mv)):
        last = runs[-1] if runs else None
        if (last and last["corner"] == move.corner and last["table"] == move.table
                and move.table_mv - last["stop_mv"] == GRID_MV):
            last["stop_mv"] = move.table_mv
            last["count"] += 1
            if move.excess > last["worst"].excess:
                last["worst"] = move
        else:
            runs.append({"corner": move.corner, "table": move.table, "start_mv": move.table_mv,
                         "stop_mv": move.table_mv, "count": 1, "worst": move})
    return runs


def waveform_spans(found):
    """Runs of moved neighbouring grid times per corner and waveform, each with its largest move."""
    order = list(EDGES)
    runs = []
    for move in sorted(found, key=lambda move: (move.corner, order.index(move.edge), move.index)):
        last = runs[-1] if runs else None
        if last and last["corner"] == move.corner and last["edge"] == move.edge and move.index - last["stop"] == 1:
            last["stop"] = move.index
            last["stop_ps"] = move.time_ps
            last["count"] += 1
            if move.excess > last["worst"].excess:
                last["worst"] = move
        else:
            runs.append({"corner": move.corner, "edge": move.edge, "stop": move.index, "start_ps": move.time_ps,
                         "stop_ps": move.time_ps, "count": 1, "worst": move})
    return runs
