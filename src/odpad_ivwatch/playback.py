"""Playback of the written tables"""

import csv
import json
import os
import time
from pathlib import Path

import numpy as np

from . import corners, deck, sweep
from .ibis.parse import read_ibs
from .subtract import KEYWORDS, TABLES, VCC_RELATIVE
from .tables import CONVENTIONS, MODE_TABLES

SEED = 20080319
MARGIN_MV = 2.0
DRAW_ATTEMPTS = 200
HOLD_REACH_MV = 100_000
BOUND = 1.0
MODES = ("low", "high", "z")


class PlaybackError(Exception):
    pass


def liberty_enable(corner, pad):
    """Enable pin and levels from the Liberty three_state expression of the pad pin."""
    expression = corner.three_state.strip().strip("()").strip()
    inverted = expression.startswith("!")
    pin = expression.lstrip("!").strip()
    if not pin or any(mark in pin for mark in "&|^ ()"):
        raise PlaybackError(f"three_state '{corner.three_state}' of {corner.liberty.name} is not one pin")
    high = pad["supplies"]["core"]

    # three_state is true when the output is off
    if inverted:
        return {"pin": pin, "on": high, "off": "0"}
    return {"pin": pin, "on": "0", "off": high}


def signoff_environment(bench):
    """What signoff gives a command bench, and the corner figures to hold the Liberty header to."""
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("CORNER", "HEADER", "NETLIST", "DIR")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise PlaybackError(f"{bench} bench: SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
    expect = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("vddio", "vdd", "temp")}
    return environment, expect


def bench_corner(corner_name, pad_path, expect=None):
    """The pad and the corner that signoff names, checked against the Liberty header."""
    pad = corners.load_pad(pad_path)
    columns = corners.read_corners(pad_path)
    matches = [c for c in columns.values() if c.name == corner_name]
    if len(matches) != 1:
        raise PlaybackError(f"corner {corner_name} is not a column of {pad_path}")
    corner = matches[0]
    for name, value in (expect or {}).items():
        have = {"vddio": corner.vcc_mv / 1000, "vdd": corner.vcore_mv / 1000, "temp": corner.temp}[name]
        if value is not None and abs(float(value) - have) > 1e-6:
            raise PlaybackError(f"corner {corner_name}: {name} is {value} here but {have} in the Liberty header")
    return pad, corner


def unseen_points(grid_mv, avoid_mv, rng):
    """One pad voltage inside every grid interval, at least 2 mV from grid points and rows."""
    grid = np.asarray(grid_mv, dtype=float)
    avoid = np.asarray(sorted(avoid_mv), dtype=float)
    points = []
    for left, right in zip(grid[:-1], grid[1:]):
        low, high = left + MARGIN_MV, right - MARGIN_MV
        if high < low:
            raise PlaybackError(f"the interval {left:g}..{right:g} mV is too short for an unseen point")
        near = avoid[(avoid > left - MARGIN_MV) & (avoid < right + MARGIN_MV)]
        for _ in range(DRAW_ATTEMPTS):
            point = round(float(rng.uniform(low, high)), 1)
            if low <= point <= high and np.all(np.abs(near - point) >= MARGIN_MV):
                break
        else:
            raise PlaybackError(f"no unseen point fits in {left:g}..{right:g} mV")
        points.append(point)
    return np.array(points)


def excess(model, reference):
    return np.abs(model - reference) / sweep.bound(reference)


def worst_excess(by_convention):
    """Excess at each point under the worse of the extrapolation conventions."""
    return np.max(list(by_convention.values()), axis=0)


def model_columns(model, column, where):
    """Rows (mV) and one column's currents of every table of a read model."""
    found = {table.keyword: table for table in model.tables}
    result = {}
    for table in TABLES:
        keyword = KEYWORDS[table]
        if keyword not in found:
            raise PlaybackError(f"{where}: [{keyword}] is missing")
        values = found[keyword].columns.get(column)
        if values is None or np.any(np.isnan(values)):
            raise PlaybackError(f"{where}: [{keyword}] has no complete {column} column")
        result[table] = (np.asarray(found[keyword].voltage_mv, dtype=np.int64), np.asarray(values, dtype=float))
    return result


def column_tables(ibs_path, column):
    """Rows (mV) and the column's currents of every table, as the strict reader gives them."""
    model = read_ibs(ibs_path)
    return model_columns(model, column, ibs_path), model


def pwl_rows(rows_mv, values, convention):
    rows = [(x / 1000, y) for x, y in zip(rows_mv, values)]
    if convention == "hold":
        rows = [((rows_mv[0] - HOLD_REACH_MV) / 1000, values[0])] + rows
        rows.append(((rows_mv[-1] + HOLD_REACH_MV) / 1000, values[-1]))
    lines = [f"+ {x:.6f}, {y:.9e}" for x, y in rows]
    return ",\n".join(lines)


def model_deck(tables, column, corner, model_name, drive_v):
    """Behavioural deck: one pad node per mode and convention, all on one index drive."""
    pads = []
    for mode in MODES:
        for convention in CONVENTIONS:
            sources = []
            for table in MODE_TABLES[mode]:
                rows_mv, values = tables[table]
                node = f"pad_{mode}_{convention}"
                vcc = f"{corner.vcc_mv / 1000:.4f}"
                argument = f"{vcc} - v({node})" if table in VCC_RELATIVE else f"v({node})"
                sources.append(deck.template("playback_source.spice").substitute(
                    table=table, mode=mode, convention=convention, argument=argument,
                    rows=pwl_rows(rows_mv, values, convention)))
            pads.append(deck.template("playback_pad.spice").substitute(
                mode=mode, convention=convention, sources="\n".join(sources)))
    return deck.template("playback_model.spice").substitute(
        model=model_name, column=column, corner=corner.name,
        table=deck.index_table(drive_v), pads="\n".join(pads))


def run(corner_name, header, netlist_path, pad_path, build, run_dir, expect=None, log=print):
    """Play one corner's column back against the transistor netlist; return figures and misses."""
    from .session import Session

    started = time.monotonic()

    # the session moves into the run folder, so every path is made absolute first
    header, netlist_path, pad_path, build, run_dir = (
        Path(path).resolve() for path in (header, netlist_path, pad_path, build, run_dir))
    pad, corner = bench_corner(corner_name, pad_path, expect)
    column = corner.column

    # tables of this column and the swept grid
    cell = pad["cell"]
    ibs_path = Path(build) / "ibis" / f"{cell.lower()}.ibs"
    if not ibs_path.is_file():
        raise PlaybackError(f"{ibs_path} does not exist; run the extraction first")
    tables, model = column_tables(ibs_path, column)
    raw_path = Path(build) / "extract" / cell / f"{corner.name}.npz"
    if not raw_path.is_file():
        raise PlaybackError(f"{raw_path} does not exist; run the extraction first")
    with np.load(raw_path) as arrays:
        grids = {mode: (arrays[f"{mode}_mv"], arrays[f"{mode}_a"]) for mode in MODES if f"{mode}_mv" in arrays}
    for mode in MODES:
        if mode not in grids:
            raise PlaybackError(f"{raw_path} has no {mode} sweep")

    # draw the unseen pad voltages
    rng = np.random.default_rng(SEED)
    avoid = set()
    for table in TABLES:
        rows_mv = tables[table][0]
        avoid.update((corner.vcc_mv - rows_mv) if table in VCC_RELATIVE else rows_mv)
    unseen = {mode: unseen_points(grids[mode][0], avoid, rng) for mode in MODES}

    # transistor side: one load, one DC sweep per mode
    session = Session(run_dir, f"playback {corner.name}")
    order = [(mode, unseen[mode] / 1000) for mode in MODES]
    drive_v = np.concatenate([volts for _, volts in order])
    enable = liberty_enable(corner, pad)
    text = deck.render(pad, corner, str(Path(netlist_path).resolve()), f'.include "{Path(header).resolve()}"',
                       deck.index_drive(drive_v), enable_pin=enable["pin"])
    (Path(run_dir) / "transistor.spice").write_text(text)
    session.load(text)
    loaded = time.monotonic()
    transistor = {}
    first = 0
    for mode, volts in order:
        enable_v, data_v = sweep.mode_levels(pad, corner, mode, enable)
        session.command(f"alter venable dc = {enable_v:.4f}")
        session.command(f"alter vdata dc = {data_v:.4f}")
        last = first + len(volts) - 1
        vectors = session.index_sweep(first, last, f"playback {corner.name} {mode}",
                                      ["pad_drive", "vpad#branch"])
        if np.max(np.abs(vectors["pad_drive"] - volts)) > 1e-6:
            raise PlaybackError(f"{corner.name} {mode}: the pad voltages differ from the unseen points")
        transistor[mode] = -vectors["vpad#branch"]
        first = last + 1
    swept = time.monotonic()

    # model side: unseen points and grid points of every mode on one behavioural sweep
    segments = []
    for mode in MODES:
        segments.append(("unseen", mode, unseen[mode]))
    for mode in MODES:
        segments.append(("grid", mode, grids[mode][0].astype(float)))
    model_v = np.concatenate([points for _, _, points in segments]) / 1000
    model_text = model_deck(tables, column, corner, model.model_name, model_v)
    (Path(run_dir) / "model.spice").write_text(model_text)
    session.load(model_text)
    names = [f"vpad_{mode}_{convention}#branch" for mode in MODES for convention in CONVENTIONS]
    vectors = session.index_sweep(0, len(model_v) - 1, f"playback {corner.name} model", ["drive"] + names)
    if np.max(np.abs(vectors["drive"] - model_v)) > 1e-6:
        raise PlaybackError(f"{corner.name}: the model drive differs from the planned voltages")
    session.close()

    # figures and misses
    figures = {}
    misses = []
    offset = 0
    sum_worst = 0.0
    for kind, mode, points in segments:
        span = slice(offset, offset + len(points))
        offset += len(points)
        reference = transistor[mode] if kind == "unseen" else grids[mode][1]
        currents = {convention: -vectors[f"vpad_{mode}_{convention}#branch"][span] for convention in CONVENTIONS}
        by_convention = {convention: excess(current, reference) for convention, current in currents.items()}
        worst = worst_excess(by_convention)
        for convention, current in currents.items():
            values = by_convention[convention]
            for index in np.flatnonzero(values > BOUND):
                misses.append({"figure": kind, "mode": mode, "corner": corner.name,
                               "pad_v": points[index] / 1000, "model_a": current[index],
                               "transistor_a": reference[index], "excess": values[index],
                               "convention": convention})
        if kind == "unseen":
            figures[f"{mode}_excess"] = float(np.max(worst))
        else:
            sum_worst = max(sum_worst, float(np.max(worst)))
    figures["sum_excess"] = sum_worst
    finished = time.monotonic()

    run_dir = Path(run_dir)
    np.savez(run_dir / "transistor.npz", **{f"{mode}_{kind}": values for mode in MODES
                                           for kind, values in (("mv", unseen[mode]), ("a", transistor[mode]))})
    with open(run_dir / "misses.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["figure", "mode", "corner", "pad_v", "model_a", "transistor_a",
                                         "excess", "convention"])
        writer.writeheader()
        writer.writerows(misses)
    record = {"corner": corner.name, "column": column, "figures": figures,
              "points": {mode: len(unseen[mode]) for mode in MODES}, "misses": len(misses),
              "seconds": {"load": loaded - started, "sweeps": swept - loaded, "model": finished - swept},
              "ngspice": session.version}
    (run_dir / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return record, misses
