"""Playback misses and their causes"""

import csv
import json
from pathlib import Path

import numpy as np

from ..kit import corners
from ..extract import job, subtract, sweep
from ..extract.tables import MODE_TABLES, coordinate, interpolate

FIELDS = ("figure", "mode", "corner", "pad_v", "model_a", "transistor_a", "excess", "convention")
MODEL_FIELDS = ("model",) + FIELDS
ROW_CHOICE = "row choice: the corner's own tables meet the bound here, the written rows do not"
GRID = "grid: the corner's own tables miss here too, so the sweep's linear interpolation does"


class MissError(Exception):
    pass


def read_misses(path, fields=FIELDS):
    """The miss list that one playback run wrote; a run of several models adds the model column."""
    path = Path(path)
    if not path.is_file():
        raise MissError(f"{path} does not exist; run ivwatch playback first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != fields:
            raise MissError(f"{path} has the columns {reader.fieldnames}, not {list(fields)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                for key in ("pad_v", "model_a", "transistor_a", "excess"):
                    row[key] = float(row[key])
            except ValueError:
                raise MissError(f"{path}: line {number} holds a value that is not a number") from None
            rows.append(row)
    return rows


def read_run(folder, corner_name, fields):
    """figures.json and misses.csv of one playback run, whose miss counts must agree."""
    figures_path = Path(folder) / "figures.json"
    if not figures_path.is_file():
        raise MissError(f"{figures_path} does not exist; run ivwatch playback for {corner_name} first")
    record = json.loads(figures_path.read_text())
    rows = read_misses(Path(folder) / "misses.csv", fields)
    if len(rows) != record["misses"]:
        raise MissError(f"{folder}: misses.csv holds {len(rows)} rows, figures.json counts {record['misses']}")
    return record, rows


def own_model(corner_tables, mode, pad_mv, convention):
    """The mode's current from the corner's own tables before row choice, each held flat beyond its data."""
    total = np.zeros(len(pad_mv))
    for table in MODE_TABLES[mode]:
        curve = corner_tables.tables[table]
        x = coordinate(table, corner_tables.vc_mv, np.asarray(pad_mv, dtype=float))
        total += interpolate(curve.voltage_mv, curve.current, x, "hold" if convention == "hold" else "slope")
    return total


def cause(miss, corner_tables):
    """Why a point misses: the written rows, or the swept grid itself."""
    if miss["mode"] not in corner_tables.modes:
        raise MissError(f"{corner_tables.corner}: a miss names the mode {miss['mode']}, which the pad does not have")
    if miss["figure"] == "grid":
        return ROW_CHOICE
    pad_mv = np.array([1000 * miss["pad_v"]])
    reference = np.array([miss["transistor_a"]])
    model = own_model(corner_tables, miss["mode"], pad_mv, miss["convention"])
    share = float(np.abs(model - reference)[0] / sweep.bound(reference)[0])
    return ROW_CHOICE if share <= 1.0 else GRID


def pad_misses(pad_path, build="build"):
    """Figures and misses of every corner of one pad, each miss with its cause."""
    pad = corners.load_pad(pad_path)
    columns = corners.read_corners(pad_path)
    cell = pad["cell"]
    modes = sweep.pad_modes(pad)
    expected = {f"{mode}_excess" for mode in modes} | {"sum_excess"}
    vtyp_mv = columns["typ"].vcc_mv
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, [corner.vcc_mv for corner in columns.values()])
    result = {}
    for column, corner in columns.items():
        folder = Path(build) / "playback" / cell / corner.name
        figures_path = folder / "figures.json"
        record, rows = read_run(folder, corner.name, FIELDS)
        named = set(record["figures"])
        missing = sorted(expected - named)
        foreign = sorted(f"{mode}_excess" for mode in sweep.MODES if mode not in modes and f"{mode}_excess" in named)
        if missing or foreign:
            raise MissError(f"{figures_path} " + (f"lacks {', '.join(missing)}" if missing else
                                                  f"holds {', '.join(foreign)}, which an input pad does not have"))
        if rows:
            raw = Path(build) / "extract" / cell / f"{corner.name}.npz"
            if not raw.is_file():
                raise MissError(f"{raw} does not exist; run the extraction first")
            with np.load(raw) as arrays:
                tables = subtract.subtract(corner.name, corner.vcc_mv, job.curves_of(arrays), vlow_mv, modes)
            for row in rows:
                row["cause"] = cause(row, tables)
        result[corner.name] = {"column": column, "modes": modes, "figures": record["figures"], "misses": rows,
                               "ngspice": record.get("ngspice")}
    return cell, result


def model_misses(pad_path, build="build"):
    """Figures and misses of every model and corner of a pad written under [Model Selector].

    Returns a dict keyed CELL/MODEL, each like the corners of pad_misses.
    """
    pad = corners.load_pad(pad_path)
    views = corners.model_views(pad)
    columns = corners.read_corners(pad_path)
    cell = pad["cell"]
    modes = sweep.INPUT_MODES
    vtyp_mv = columns["typ"].vcc_mv
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, [corner.vcc_mv for corner in columns.values()])
    result = {f"{cell}/{view['model']}": {} for view in views}
    for column, corner in columns.items():
        folder = Path(build) / "playback" / cell / corner.name
        figures_path = folder / "figures.json"
        record, rows = read_run(folder, corner.name, MODEL_FIELDS)
        for view in views:
            tag = view["figure"]
            expected = {f"{tag}_{mode}_excess" for mode in modes} | {f"{tag}_sum_excess"}
            missing = sorted(expected - set(record["figures"]))
            if missing:
                raise MissError(f"{figures_path} lacks {', '.join(missing)}")
            own = [row for row in rows if row["model"] == view["model"]]
            if own:
                raw = Path(build) / "extract" / cell / view["model"] / f"{corner.name}.npz"
                if not raw.is_file():
                    raise MissError(f"{raw} does not exist; run the extraction first")
                with np.load(raw) as arrays:
                    tables = subtract.subtract(corner.name, corner.vcc_mv, job.curves_of(arrays), vlow_mv, modes)
                for row in own:
                    row["cause"] = cause(row, tables)
            figures = {name.removeprefix(f"{tag}_"): value for name, value in record["figures"].items()
                       if name in expected}
            result[f"{cell}/{view['model']}"][corner.name] = {"column": column, "modes": modes, "figures": figures,
                                                             "misses": own, "ngspice": record.get("ngspice")}
        strays = [row["model"] for row in rows if row["model"] not in {view["model"] for view in views}]
        if strays:
            raise MissError(f"{folder}/misses.csv names {', '.join(sorted(set(strays)))}, which the pad file lacks")
    return result


def case_rows(pending, pads):
    """Compare case:CELL:CORNER rows of the pending list with the corners that miss."""
    if not pending.is_file():
        return [f"{pending} does not exist"]
    rows = set()
    for line in pending.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("case:"):
            rows.add(words[0])
    missing = {f"case:{cell}:{corner}" for cell, corners_of in pads.items()
               for corner, entry in corners_of.items() if entry["misses"]}
    known = {f"case:{cell}:{corner}" for cell, corners_of in pads.items() for corner in corners_of}
    problems = [f"{row} misses but has no row" for row in sorted(missing - rows)]
    problems += [f"{row} stands in the list but nothing misses under it" for row in sorted((rows & known) - missing)]
    return problems


def markdown(pads, command, date):
    """The committed miss list of every playback."""
    lines = [
        "# Playback misses",
        "",
        f"This file is generated by `{command}` on {date} from build/playback/CELL/CORNER/ of the last "
        f"`ivwatch playback` runs of each pad and corner. Do not edit it. A miss is a point whose excess is "
        f"above 1.0, that is above 5 % of the transistor current or 50 uA, whichever is larger. Unseen points "
        f"are pad voltages that no sweep used; grid points are the sum-back of the written tables at the "
        f"swept voltages. Each miss is listed under both extrapolation conventions where both miss.",
        "",
    ]
    for cell, corners_of in pads.items():
        count = sum(len(entry["misses"]) for entry in corners_of.values())
        versions = sorted({entry["ngspice"] or "an unrecorded ngspice" for entry in corners_of.values()})
        lines += [f"## {cell}", "", f"Playback ran {', '.join(versions)} through libngspice at every corner.", ""]
        lines += ["| corner | low_excess | high_excess | z_excess | sum_excess | misses |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for name, entry in corners_of.items():
            cells = [figure_text(entry, f"{mode}_excess", mode) for mode in sweep.MODES]
            cells.append(figure_text(entry, "sum_excess"))
            lines.append(f"| {name} | {' | '.join(cells)} | {len(entry['misses'])} |")
        lines.append("")
        if any(tuple(entry["modes"]) != sweep.MODES for entry in corners_of.values()):
            lines += ["This is an input pad, which has no driving modes, so low_excess and high_excess are shown as a dash.", ""]
        if not count:
            lines += ["No point misses at any corner.", ""]
            continue
        lines += ["| corner | mode | points | pad (V) | model (A) | transistor (A) | excess | convention | cause |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for name, entry in corners_of.items():
            for row in entry["misses"]:
                lines.append(f"| {name} | {row['mode']} | {row['figure']} | {row['pad_v']:.4f} | "
                             f"{row['model_a']:.4e} | {row['transistor_a']:.4e} | {row['excess']:.3f} | "
                             f"{row['convention']} | {row['cause']} |")
        lines.append("")
    return "\n".join(lines)


def figure_text(entry, figure, mode=None):
    """A playback figure, or a dash for a mode that the pad does not have."""
    if mode is not None and mode not in entry["modes"]:
        return "-"
    if figure not in entry["figures"]:
        raise MissError(f"the playback record has no {figure}")
    return f"{entry['figures'][figure]:.3f}"
