"""Regression summaries"""

import json
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sweep
from .subtract import TABLES, VCC_RELATIVE, on_grid

FORMAT = 1
GRID_MV = sweep.COARSE_MV
DIGITS = 7
KEYS = ("summary", "cell", "corner", "column", "change", "conditions", "settings", "ngspice", "inputs",
        "tables", "written")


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
    """Every table of one corner at the 50 mV grid points of its span, before row choice."""
    tables = {}
    for name, (start, stop) in table_axes(vtyp_mv, vlow_mv, corner_tables.vc_mv).items():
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


def record(cell, corner, corner_tables, vtyp_mv, vlow_mv, inputs, settings, ngspice, written=None, change=None):
    return {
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


def read(path):
    """One summary, refused whole when it is missing, cut short or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path} does not exist")
    try:
        entry = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path} is not a readable summary ({error}); it may be cut short") from None
    if not isinstance(entry, dict):
        raise SummaryError(f"{path} is not a summary: it holds no JSON object")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise SummaryError(f"{path} is not a summary: it lacks {', '.join(missing)}")
    if entry["summary"] != FORMAT:
        raise SummaryError(f"{path} is summary format {entry['summary']}, not {FORMAT}")
    for name in TABLES:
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
    return entry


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
    found = []
    for name in TABLES:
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
    for name in TABLES:
        before, after = axis(accepted, name), axis(fresh, name)
        if len(before) != len(after) or np.any(before != after):
            values.append((name, None, f"grid {before[0]}..{before[-1]} mV replaced by {after[0]}..{after[-1]} mV"))
            continue
        for table_mv, old, new in zip(before, accepted["tables"][name]["current_a"], fresh["tables"][name]["current_a"]):
            if old != new:
                values.append((name, int(table_mv), f"{old:.6e} A by {new:.6e} A"))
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
