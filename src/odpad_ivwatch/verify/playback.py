"""Playback of the written tables"""

import csv
import json
import os
import time
from pathlib import Path

import numpy as np

from ..kit import corners, kits
from ..spice import cache, deck
from ..ibis.model import model_named
from ..ibis.parse import read_ibs
from ..extract import sweep
from ..extract.subtract import CLAMP_TABLES, KEYWORDS, TABLES, VCC_RELATIVE
from ..extract.tables import CONVENTIONS, MODE_TABLES

SEED = 20080319
MARGIN_MV = 2.0
HOLD_REACH_MV = 100_000
BOUND = 1.0
MODES = ("low", "high", "z")

# unseen points lie on a 0.1 mV step, so that distances compare exactly in whole tenths
TENTHS = 10

TRANSISTOR_CACHE = Path("transistor") / "playback"
HEADER_PLACEHOLDER = "SIGNOFF_HEADER"
NETLIST_PLACEHOLDER = "SIGNOFF_NETLIST"


class PlaybackError(Exception):
    pass


def liberty_enable(corner, pad):
    """Enable pin and levels from the Liberty three_state expression of the pad pin."""
    expression = corner.three_state.strip().strip("()").strip()

    # Liberty writes an inversion as a leading ! or a trailing '
    inverted = expression.startswith("!") != expression.endswith("'")
    pin = expression.lstrip("!").rstrip("'").strip()
    if not pin or any(mark in pin for mark in "&|^ ()"):
        raise PlaybackError(f"three_state '{corner.three_state}' of {corner.liberty.name} is not one pin")
    high = pad["supplies"]["core"]

    # three_state is true when the output is off
    if inverted:
        return {"pin": pin, "on": high, "off": "0"}
    return {"pin": pin, "on": "0", "off": high}


def signoff_environment(bench):
    """What signoff gives a command bench, and the corner figures to hold the Liberty header to.

    The OSDI files are those that signoff's own start-up file loads, which libngspice does not read,
    so the bench loads them into its session itself.
    """
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("CORNER", "HEADER", "NETLIST", "DIR")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise PlaybackError(f"{bench} bench: SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
    environment["OSDI"] = signoff_osdi(os.environ.get("SPICE_USERINIT_DIR"))
    expect = {name[len("SIGNOFF_"):].lower(): value for name, value in os.environ.items()
              if name.startswith("SIGNOFF_") and name[len("SIGNOFF_"):] not in environment}
    return environment, expect


def signoff_osdi(folder):
    """The OSDI files that the start-up file in signoff's folder loads, in its order."""
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise PlaybackError(f"signoff's start-up file {path} does not exist")
    files = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == "osdi":
            files.append(Path(words[1].strip("'\"")))
    return files


def bench_corner(corner_name, pad_path, expect=None):
    """The pad and the corner that signoff names, checked against the Liberty header."""
    pad = corners.load_pad(pad_path)
    columns = corners.read_corners(pad_path)
    matches = [c for c in columns.values() if c.name == corner_name]
    if len(matches) != 1:
        raise PlaybackError(f"corner {corner_name} is not a column of {pad_path}")
    corner = matches[0]
    reference = kits.of_pad(pad)["signoff_reference"]
    for name, have in ((reference, corner.vcc_mv / 1000), ("vdd", corner.vcore_mv / 1000), ("temp", corner.temp)):
        value = (expect or {}).get(name)
        if value is not None and abs(float(value) - have) > 1e-6:
            raise PlaybackError(f"corner {corner_name}: {name} is {value} here but {have} in the Liberty header")
    return pad, corner


def tenths(values_mv, what):
    values = np.asarray(sorted(values_mv) if isinstance(values_mv, set) else values_mv, dtype=float)
    scaled = np.rint(values * TENTHS).astype(np.int64)
    if np.any(np.abs(scaled - values * TENTHS) > 1e-6):
        raise PlaybackError(f"{what} holds a voltage that is not on the 0.1 mV step")
    return scaled


def unseen_points(grid_mv, avoid_mv, rng):
    """One pad voltage inside every grid interval, at least 2 mV from every voltage to avoid."""
    grid = tenths(grid_mv, "the grid")
    avoid = np.unique(tenths(avoid_mv, "the voltages to avoid"))
    margin = int(round(MARGIN_MV * TENTHS))
    points = []
    for left, right in zip(grid[:-1], grid[1:]):
        low, high = left + margin, right - margin
        if high < low:
            raise PlaybackError(f"the interval {left / TENTHS:g}..{right / TENTHS:g} mV is too short "
                                f"for an unseen point")

        # draw among the free tenths of the interval
        candidates = np.arange(low, high + 1)
        near = avoid[(avoid > left - margin) & (avoid < right + margin)]
        free = candidates[np.all(np.abs(candidates[:, None] - near[None, :]) >= margin, axis=1)]
        if not len(free):
            raise PlaybackError(f"no unseen point fits in {left / TENTHS:g}..{right / TENTHS:g} mV")
        points.append(free[rng.integers(len(free))] / TENTHS)
    return np.array(points, dtype=float)


def sweep_grids(build, cell, corner_names, model=None):
    """Pad-voltage grids (mV) of every sweep kept for each corner, and the swept currents.

    A model of an input pad's selector keeps its sweeps in a folder of its own name.
    """
    grids = {}
    currents = {}
    folder = Path(build) / "extract" / cell
    if model is not None:
        folder = folder / model
    for name in corner_names:
        path = folder / f"{name}.npz"
        if not path.is_file():
            raise PlaybackError(f"{path} does not exist; run the extraction first")
        with np.load(path) as arrays:
            grids[name] = {key[:-3]: np.asarray(arrays[key]) for key in arrays.files if key.endswith("_mv")}
            currents[name] = {key[:-2]: np.asarray(arrays[key]) for key in arrays.files if key.endswith("_a")}
        if not grids[name]:
            raise PlaybackError(f"{path} holds no sweep")
    return grids, currents


def unseen_voltages(grids, corner_name, modes):
    """Unseen pad voltages of one corner, drawn from the sweeps of every corner alone.

    Every interval of the corner's own grid of each mode holds one point, and every point keeps its
    distance from every grid point of every corner and sweep.
    """
    avoid = np.unique(np.concatenate([grid for sweeps in grids.values() for grid in sweeps.values()]))
    rng = np.random.default_rng(SEED)
    unseen = {}
    for mode in modes:
        if mode not in grids[corner_name]:
            raise PlaybackError(f"corner {corner_name} has no {mode} sweep")
        unseen[mode] = unseen_points(grids[corner_name][mode], avoid, rng)
    return unseen


def excess(model, reference):
    return np.abs(model - reference) / sweep.bound(reference)


def worst_excess(by_convention):
    """Excess at each point under the worse of the extrapolation conventions."""
    return np.max(list(by_convention.values()), axis=0)


def model_columns(model, column, where, names=TABLES):
    """Rows (mV) and one column's currents of the named tables of a read model."""
    found = {table.keyword: table for table in model.tables}
    result = {}
    for table in names:
        keyword = KEYWORDS[table]
        if keyword not in found:
            raise PlaybackError(f"{where}: [{keyword}] is missing")
        values = found[keyword].columns.get(column)
        if values is None or np.any(np.isnan(values)):
            raise PlaybackError(f"{where}: [{keyword}] has no complete {column} column")
        result[table] = (np.asarray(found[keyword].voltage_mv, dtype=np.int64), np.asarray(values, dtype=float))
    return result


def column_tables(ibs_path, column, names=TABLES):
    """Rows (mV) and the column's currents of the named tables, as the strict reader gives them."""
    model = read_ibs(ibs_path)
    return model_columns(model, column, ibs_path, names), model


def played_tables(pad):
    """Tables that the playback of a pad reads: the clamps alone for an input pad."""
    return CLAMP_TABLES if sweep.is_input(pad) else TABLES


def pwl_rows(rows_mv, values, convention):
    rows = [(x / 1000, y) for x, y in zip(rows_mv, values)]
    if convention == "hold":
        rows = [((rows_mv[0] - HOLD_REACH_MV) / 1000, values[0])] + rows
        rows.append(((rows_mv[-1] + HOLD_REACH_MV) / 1000, values[-1]))
    lines = [f"+ {x:.6f}, {y:.9e}" for x, y in rows]
    return ",\n".join(lines)


def model_modes(model, enable, modes):
    """The tables that the model plays in each transistor mode, decided by the written Enable keyword.

    The transistor side sets the enable pin as Liberty says. The model side reads the pin's level of
    each mode through the file's own Enable, so a wrong keyword plays the wrong tables.
    """
    if enable is None:
        return {mode: mode for mode in modes}
    if model.enable not in ("Active-High", "Active-Low"):
        raise PlaybackError(f"[Model] {model.model_name} has no Enable to read the enable pin by")
    played = {}
    for mode in modes:
        pin_high = str(enable[sweep.MODE_LEVELS[mode][0]]) != "0"
        enabled = pin_high == (model.enable == "Active-High")
        played[mode] = sweep.MODE_LEVELS[mode][1] if enabled else "z"
    return played


def model_deck(tables, column, corner, model_name, drive_v, modes=MODES, played=None):
    """Behavioural deck: one pad node per mode and convention, all on one index drive."""
    played = played or {}
    pads = []
    for mode in modes:
        for convention in CONVENTIONS:
            sources = []
            for table in MODE_TABLES[played.get(mode, mode)]:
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


def transistor_deck(pad, corner, header, netlist_path, unseen, modes, enable):
    """Transistor deck that steps the pad through the unseen points of every mode in turn."""
    drive_v = np.concatenate([unseen[mode] / 1000 for mode in modes])
    return deck.render(pad, corner, str(netlist_path), f'.include "{header}"', deck.index_drive(drive_v),
                       enable_pin=enable["pin"] if enable else None)


def transistor_key(header, netlist_path, text, unseen, levels, osdi=()):
    """Cache key of the transistor side, from contents only, so that a copied run folder finds it."""
    return content_key("playback transistor side", header, netlist_path, text, osdi,
                       unseen_mv={mode: [float(value) for value in points] for mode, points in unseen.items()},
                       levels=levels)


def content_key(kind, header, netlist_path, text, osdi=(), **parts):
    """Key of a bench's transistor side: signoff's header with its includes, the netlist, the deck and the
    OSDI files by content; a kit without OSDI files keeps the key it had before they entered."""
    keyed_deck = text.replace(str(header), HEADER_PLACEHOLDER).replace(str(netlist_path), NETLIST_PLACEHOLDER)
    try:
        header_files = cache.header_files(header)
    except cache.CacheError as error:
        raise PlaybackError(f"the transistor side cannot be keyed: {error}") from None
    parts = dict(parts, kind=kind, header=[cache.file_hash(path) for path in header_files],
                 netlist=cache.file_hash(netlist_path), deck=keyed_deck,
                 ngspice=cache.file_hash(cache.ngspice_library()))
    if osdi:
        parts["osdi"] = [cache.file_hash(path) for path in osdi]
    return cache.key(parts)[0]


def cached_transistor(folder, key, unseen):
    """Transistor currents of a cache hit, or None; the stored voltages must be the planned ones."""
    hit = cache.load(folder, key)
    if hit is None:
        return None
    arrays, _ = hit
    currents = {}
    for mode, points in unseen.items():
        if f"{mode}_mv" not in arrays or f"{mode}_a" not in arrays:
            raise PlaybackError(f"{folder}/{key}.npz has no {mode} currents")
        if not np.array_equal(arrays[f"{mode}_mv"], points) or len(arrays[f"{mode}_a"]) != len(points):
            raise PlaybackError(f"{folder}/{key}.npz holds other voltages than its key names")
        currents[mode] = arrays[f"{mode}_a"]
    return currents


def sweep_transistor(session, corner, unseen, levels, log=print):
    """Sweep every mode's unseen points on the loaded transistor deck; return the currents by mode."""
    currents = {}
    first = 0
    for mode, volts in ((mode, points / 1000) for mode, points in unseen.items()):
        mark = time.monotonic()
        sweep.set_levels(session, levels[mode])
        last = first + len(volts) - 1
        vectors = session.index_sweep(first, last, f"playback {corner.name} {mode}", ["pad_drive", "vpad#branch"])
        if np.max(np.abs(vectors["pad_drive"] - volts)) > 1e-6:
            raise PlaybackError(f"{corner.name} {mode}: the pad voltages differ from the unseen points")
        currents[mode] = -vectors["vpad#branch"]
        first = last + 1
        log(f"playback {corner.name}: {mode} sweep of {len(volts)} unseen points {time.monotonic() - mark:.0f} s")
    return currents


def sweep_model(session, text, model_v, modes, what, log=print):
    """Load a behavioural deck and step it through its planned pad voltages; return the vectors."""
    mark = time.monotonic()
    session.load(text)
    branches = [f"vpad_{mode}_{convention}#branch" for mode in modes for convention in CONVENTIONS]
    vectors = session.index_sweep(0, len(model_v) - 1, what, ["drive"] + branches)
    if np.max(np.abs(vectors["drive"] - model_v)) > 1e-6:
        raise PlaybackError(f"{what}: the model drive differs from the planned voltages")
    log(f"{what}: loaded and swept through {len(model_v)} points in {time.monotonic() - mark:.1f} s")
    return vectors


def judge(segments, transistor, currents, vectors, corner_name):
    """Figures and misses of one model: each mode's unseen points, and the grid points as sum_excess."""
    figures = {}
    misses = []
    offset = 0
    sum_worst = 0.0
    for kind, mode, points in segments:
        span = slice(offset, offset + len(points))
        offset += len(points)
        reference = transistor[mode] if kind == "unseen" else currents[mode]
        played = {convention: -vectors[f"vpad_{mode}_{convention}#branch"][span] for convention in CONVENTIONS}
        by_convention = {convention: excess(current, reference) for convention, current in played.items()}
        worst = worst_excess(by_convention)
        for convention, current in played.items():
            values = by_convention[convention]
            for index in np.flatnonzero(values > BOUND):
                misses.append({"figure": kind, "mode": mode, "corner": corner_name,
                               "pad_v": points[index] / 1000, "model_a": current[index],
                               "transistor_a": reference[index], "excess": values[index],
                               "convention": convention})
        if kind == "unseen":
            figures[f"{mode}_excess"] = float(np.max(worst))
        else:
            sum_worst = max(sum_worst, float(np.max(worst)))
    figures["sum_excess"] = sum_worst
    return figures, misses


def segments_of(unseen, grids, modes):
    """The model side's points: the unseen points of every mode, then its grid points."""
    return ([("unseen", mode, unseen[mode]) for mode in modes]
            + [("grid", mode, grids[mode].astype(float)) for mode in modes])


MISS_FIELDS = ["figure", "mode", "corner", "pad_v", "model_a", "transistor_a", "excess", "convention"]


def write_misses(path, misses, fields=MISS_FIELDS):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        writer.writerows(misses)


def run(corner_name, header, netlist_path, pad_path, build, run_dir, expect=None, log=print, osdi=()):
    """Play one corner's column back against the transistor netlist; return figures and misses."""
    from ..spice.session import Session

    if corners.has_models(corners.load_pad(pad_path)):
        return run_models(corner_name, header, netlist_path, pad_path, build, run_dir, expect, log, osdi)
    started = time.monotonic()

    # the session moves into the run folder, so every path is made absolute first
    header, netlist_path, pad_path, build, run_dir = (
        Path(path).resolve() for path in (header, netlist_path, pad_path, build, run_dir))
    pad, corner = bench_corner(corner_name, pad_path, expect)
    column = corner.column
    modes = sweep.pad_modes(pad)

    # tables of this column and the sweeps of every corner
    cell = pad["cell"]
    ibs_path = build / "ibis" / f"{cell.lower()}.ibs"
    if not ibs_path.is_file():
        raise PlaybackError(f"{ibs_path} does not exist; run the extraction first")
    tables, model = column_tables(ibs_path, column, played_tables(pad))
    names = [other.name for other in corners.read_corners(pad_path).values()]
    grids, currents = sweep_grids(build, cell, names)
    for mode in modes:
        if mode not in currents[corner.name] or len(currents[corner.name][mode]) != len(grids[corner.name][mode]):
            raise PlaybackError(f"{build / 'extract' / cell / corner.name}.npz has no complete {mode} sweep")
    unseen = unseen_voltages(grids, corner.name, modes)

    # levels of each mode; an input pad has no enable or data pin to set
    if sweep.is_input(pad):
        enable = None
        levels = {mode: None for mode in modes}
    else:
        enable = liberty_enable(corner, pad)
        levels = {mode: sweep.mode_levels(pad, corner, mode, enable) for mode in modes}

    # transistor side, from the cache where the same deck and voltages ran before
    run_dir.mkdir(parents=True, exist_ok=True)
    text = transistor_deck(pad, corner, header, netlist_path, unseen, modes, enable)
    (run_dir / "transistor.spice").write_text(text)
    key = transistor_key(header, netlist_path, text, unseen, levels, osdi)
    cache_dir = build / TRANSISTOR_CACHE
    transistor = cached_transistor(cache_dir, key, unseen)
    cached = transistor is not None
    session = Session(run_dir, f"playback {corner.name}")
    session.load_osdi(osdi)
    if cached:
        loaded = time.monotonic()
        log(f"playback {corner.name}: transistor side read from the cache, key {key}")
    else:
        session.load(text)
        loaded = time.monotonic()
        log(f"playback {corner.name}: transistor deck loaded in {loaded - started:.0f} s")
        transistor = sweep_transistor(session, corner, unseen, levels, log)
        arrays = {f"{mode}_{kind}": values for mode in modes
                  for kind, values in (("mv", unseen[mode]), ("a", transistor[mode]))}
        cache.store(cache_dir, key, arrays, {"cell": cell, "corner": corner.name, "ngspice": session.version,
                                             "seconds": {"load": loaded - started,
                                                         "sweeps": time.monotonic() - loaded}})
        log(f"playback {corner.name}: transistor side simulated and cached, key {key}")
    swept = time.monotonic()

    # model side: unseen points and grid points of every mode on one behavioural sweep
    segments = segments_of(unseen, grids[corner.name], modes)
    model_v = np.concatenate([points for _, _, points in segments]) / 1000
    model_text = model_deck(tables, column, corner, model.model_name, model_v, modes,
                            model_modes(model, enable, modes))
    (run_dir / "model.spice").write_text(model_text)
    vectors = sweep_model(session, model_text, model_v, modes, f"playback {corner.name} model", log)
    session.close()

    # figures and misses
    figures, misses = judge(segments, transistor, currents[corner.name], vectors, corner.name)
    finished = time.monotonic()

    np.savez(run_dir / "transistor.npz", **{f"{mode}_{kind}": values for mode in modes
                                           for kind, values in (("mv", unseen[mode]), ("a", transistor[mode]))})
    write_misses(run_dir / "misses.csv", misses)
    record = {"corner": corner.name, "column": column, "figures": figures,
              "points": {mode: len(unseen[mode]) for mode in modes}, "misses": len(misses),
              "transistor": {"cached": cached, "key": key},
              "seconds": {"load": loaded - started, "sweeps": swept - loaded, "model": finished - swept},
              "ngspice": session.version}
    (run_dir / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return record, misses


def shared_index(points):
    """Lists of pad voltages made as long as the longest, each held at its own last point."""
    if not points or any(not len(values) for values in points.values()):
        raise PlaybackError("every model needs at least one unseen point on the shared index")
    count = max(len(values) for values in points.values())
    return {tag: np.concatenate([values, np.full(count - len(values), values[-1])]) for tag, values in points.items()}


def run_models(corner_name, header, netlist_path, pad_path, build, run_dir, expect=None, log=print, osdi=()):
    """Play every model of an input pad back in one session: one transistor deck, one model deck each.

    Figures carry each model's figure prefix, as in vddio_z_excess.
    """
    from ..spice.session import Session

    started = time.monotonic()
    header, netlist_path, pad_path, build, run_dir = (
        Path(path).resolve() for path in (header, netlist_path, pad_path, build, run_dir))
    pad, corner = bench_corner(corner_name, pad_path, expect)
    views = corners.model_views(pad)
    column = corner.column
    modes = sweep.INPUT_MODES
    cell = pad["cell"]
    ibs_path = build / "ibis" / f"{cell.lower()}.ibs"
    if not ibs_path.is_file():
        raise PlaybackError(f"{ibs_path} does not exist; run the extraction first")
    written = read_ibs(ibs_path)
    names = [other.name for other in corners.read_corners(pad_path).values()]

    # every model's tables, sweeps and unseen points
    parts = {}
    for view in views:
        tag = view["figure"]
        try:
            model = model_named(written, view["model"])
        except ValueError as error:
            raise PlaybackError(f"{ibs_path}: {error}") from None
        tables = model_columns(model, column, f"{ibs_path} {view['model']}", CLAMP_TABLES)
        grids, currents = sweep_grids(build, cell, names, view["model"])
        for mode in modes:
            if mode not in currents[corner.name] or len(currents[corner.name][mode]) != len(grids[corner.name][mode]):
                raise PlaybackError(f"{build / 'extract' / cell / view['model'] / corner.name}.npz has no complete "
                                    f"{mode} sweep")
        parts[tag] = {"view": view, "model": model, "tables": tables, "grids": grids, "currents": currents,
                      "unseen": unseen_voltages(grids, corner.name, modes)}

    # transistor side: every model's pad on the one index, the shorter lists held at their last point
    padded = shared_index({tag: part["unseen"]["z"] for tag, part in parts.items()})
    count = len(next(iter(padded.values())))
    drives = {tag: deck.model_index_drive(tag, points / 1000) for tag, points in padded.items()}
    run_dir.mkdir(parents=True, exist_ok=True)
    text = deck.render_models(views, corner, str(netlist_path), f'.include "{header}"', drives)
    (run_dir / "transistor.spice").write_text(text)
    key = content_key("playback transistor side of input models", header, netlist_path, text, osdi,
                      unseen_mv={tag: [float(value) for value in part["unseen"]["z"]] for tag, part in parts.items()})
    cache_dir = build / TRANSISTOR_CACHE
    hit = cache.load(cache_dir, key)
    session = Session(run_dir, f"playback {corner.name}")
    session.load_osdi(osdi)
    if hit is not None:
        transistor = {}
        for tag, part in parts.items():
            arrays = hit[0]
            if not np.array_equal(arrays.get(f"{tag}_z_mv"), part["unseen"]["z"]):
                raise PlaybackError(f"{cache_dir}/{key}.npz holds other voltages than its key names")
            transistor[tag] = {"z": np.asarray(arrays[f"{tag}_z_a"])}
        loaded = swept = time.monotonic()
        log(f"playback {corner.name}: transistor side read from the cache, key {key}")
    else:
        session.load(text)
        loaded = time.monotonic()
        log(f"playback {corner.name}: transistor deck of {len(parts)} models loaded in {loaded - started:.0f} s")
        probes = {tag: deck.model_probe(part["view"]) for tag, part in parts.items()}
        vectors = session.index_sweep(0, count - 1, f"playback {corner.name} models",
                                      [probe.drive_node for probe in probes.values()]
                                      + [probe.branch for probe in probes.values()])
        swept = time.monotonic()
        transistor = {}
        for tag, part in parts.items():
            points = len(part["unseen"]["z"])
            if np.max(np.abs(vectors[probes[tag].drive_node][:points] - part["unseen"]["z"] / 1000)) > 1e-6:
                raise PlaybackError(f"{corner.name} {part['view']['model']}: the pad voltages differ from the "
                                    f"unseen points")
            transistor[tag] = {"z": -vectors[probes[tag].branch][:points]}
        log(f"playback {corner.name}: sweep of {count} unseen points of {len(parts)} models {swept - loaded:.0f} s")
        cache.store(cache_dir, key, {f"{tag}_z_{kind}": values for tag, part in parts.items()
                                     for kind, values in (("mv", part["unseen"]["z"]), ("a", transistor[tag]["z"]))},
                    {"cell": cell, "corner": corner.name, "ngspice": session.version,
                     "seconds": {"load": loaded - started, "sweeps": swept - loaded}})

    # model side, one behavioural deck a model
    figures = {}
    misses = []
    for tag, part in parts.items():
        segments = segments_of(part["unseen"], part["grids"][corner.name], modes)
        model_v = np.concatenate([points for _, _, points in segments]) / 1000
        model_text = model_deck(part["tables"], column, corner, part["model"].model_name, model_v, modes)
        (run_dir / f"model_{tag}.spice").write_text(model_text)
        vectors = sweep_model(session, model_text, model_v, modes,
                              f"playback {corner.name} {part['view']['model']}", log)
        own, found = judge(segments, transistor[tag], part["currents"][corner.name], vectors, corner.name)
        figures.update({f"{tag}_{name}": value for name, value in own.items()})
        misses += [dict(miss, model=part["view"]["model"]) for miss in found]
    session.close()
    finished = time.monotonic()

    np.savez(run_dir / "transistor.npz", **{f"{tag}_z_{kind}": values for tag, part in parts.items()
                                           for kind, values in (("mv", part["unseen"]["z"]),
                                                                ("a", transistor[tag]["z"]))})
    write_misses(run_dir / "misses.csv", misses, ["model"] + MISS_FIELDS)
    record = {"corner": corner.name, "column": column, "figures": figures,
              "points": {parts[tag]["view"]["model"]: len(parts[tag]["unseen"]["z"]) for tag in parts},
              "misses": len(misses), "transistor": {"cached": hit is not None, "key": key},
              "seconds": {"load": loaded - started, "sweeps": swept - loaded, "model": finished - swept},
              "ngspice": session.version}
    (run_dir / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return record, misses
