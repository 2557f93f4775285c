"""Extraction of one pad"""

import multiprocessing
import os
import time
from pathlib import Path

import numpy as np

from . import cache, corners, deck, netlist, sweep

KIT_MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


class ExtractError(Exception):
    pass


def models_path():
    return netlist.expand_path(KIT_MODELS)


def corner_job(pad_path, pad, corner, vtyp_mv, vcc_all_mv, netlist_path, build):
    """Everything a worker needs for one corner, with the cache key."""
    spans = sweep.plan_corner(vtyp_mv, corner.vcc_mv, vcc_all_mv)
    for mode, name in (("low", "driving-low"), ("high", "driving-high"), ("z", "three-state")):
        if mode not in sweep.MODES:
            raise ExtractError(f"{corner.name}: the {name} sweep is missing from the sweep plan, "
                               f"so no table can be subtracted")
    models = f'.lib "{models_path()}" {corner.process}'
    netlist_text = str(Path(netlist_path).resolve())
    text = deck.render(pad, corner, netlist_text, models, deck.sweep_drive())
    model_files = cache.lib_section_files(models_path(), corner.process)
    plan = {
        "modes": list(sweep.MODES),
        "spans": {mode: list(span) for mode, span in spans.items()},
        "coarse_mv": sweep.COARSE_MV, "fine_mv": sweep.FINE_MV,
        "refine_share": sweep.REFINE_SHARE,
        "bound": [sweep.BOUND_RELATIVE, sweep.BOUND_FLOOR_A],
        "levels": {mode: sweep.mode_levels(pad, corner, mode) for mode in sweep.MODE_LEVELS},
        "c_comp_at_mv": vtyp_mv // 2,
    }
    parts = {
        "models": {str(path): cache.file_hash(path) for path in model_files},
        "netlist": cache.file_hash(netlist_path),
        "pad": cache.file_hash(pad_path),
        # the netlist enters by its content, so that a copy of the tree finds the same cache
        "deck": text.replace(netlist_text, "PREPARED_NETLIST"),
        "plan": plan,
        "settings": deck.SETTINGS,
        "ngspice": cache.file_hash(cache.ngspice_library()),
    }
    digest, _ = cache.key(parts)
    return {"corner": corner, "pad": pad, "spans": spans, "deck": text, "key": digest,
            "parts": parts, "vtyp_mv": vtyp_mv, "run_dir": str(Path(build) / "run" / corner.name)}


def run_worker(job):
    """Simulate one corner in a fresh process and return its arrays and figures."""
    from .session import Session

    corner = job["corner"]
    started = time.monotonic()
    session = Session(job["run_dir"], f"{corner.name}")
    session.load(job["deck"])
    loaded = time.monotonic()
    curves, refined = sweep.run_corner(session, job["pad"], corner, job["spans"])
    swept = time.monotonic()
    capacitance = sweep.c_comp(session, job["pad"], corner, job["vtyp_mv"])
    finished = time.monotonic()
    session.close()

    arrays = {}
    for mode, curve in curves.items():
        arrays[f"{mode}_mv"] = curve.voltage_mv
        arrays[f"{mode}_a"] = curve.current
    meta = {
        "corner": corner.name, "ngspice": session.version, "c_comp": capacitance,
        "refined_mv": refined, "points": {mode: len(curve.voltage_mv) for mode, curve in curves.items()},
        "seconds": {"load": loaded - started, "sweeps": swept - loaded, "ac": finished - swept},
        "max_rss_kb": max_rss_kb(),
        "cores": len(os.sched_getaffinity(0)),
    }
    return arrays, meta


def max_rss_kb():
    import resource

    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss


def simulate(jobs, raw_dir, workers):
    """Return cached or fresh results for every job, simulating the misses in parallel."""
    results = {}
    misses = []
    for job in jobs:
        hit = cache.load(raw_dir, job["key"])
        if hit is None:
            misses.append(job)
        else:
            results[job["corner"].column] = (hit[0], dict(hit[1], cached=True))
    if misses:
        # start the widest sweeps first, so that the slowest corner does not run last alone
        misses.sort(key=lambda job: -sum(high - low for low, high in job["spans"].values()))
        context = multiprocessing.get_context("spawn")
        with context.Pool(processes=min(workers, len(misses)), maxtasksperchild=1) as pool:
            outputs = pool.map(run_worker, misses, chunksize=1)
        for job, (arrays, meta) in zip(misses, outputs):
            meta["cached"] = False
            cache.store(raw_dir, job["key"], arrays, meta)
            results[job["corner"].column] = (arrays, meta)
    return results


def curves_of(arrays, modes=("low", "high", "z", "z_high")):
    curves = {}
    for mode in modes:
        if f"{mode}_mv" not in arrays:
            continue
        curves[mode] = sweep.Curve(np.asarray(arrays[f"{mode}_mv"], dtype=np.int64),
                                   np.asarray(arrays[f"{mode}_a"], dtype=float))
    return curves


def worker_count():
    """One worker a core that this process may use, at most one a corner."""
    return max(1, min(3, len(os.sched_getaffinity(0))))


def ibs_name(cell):
    return f"{cell.lower()}.ibs"


def run(pad_path, build="build", netlist_config="netlist.toml", workers=None, log=print):
    """Extract one pad into BUILD/ibis/CELL.ibs with its report; return the report dict."""
    from . import report, subtract, tables
    from .ibis.write import write_ibs

    pad = corners.load_pad(pad_path)
    cell = pad["cell"]
    build = Path(build)
    ibs_path = build / "ibis" / ibs_name(cell)

    # remove the previous model before anything can fail
    if ibs_path.exists():
        ibs_path.unlink()
    timings = {}
    started = time.monotonic()

    columns = corners.read_corners(pad_path)
    netlist_path, subckt_count = netlist.prepare(cell, netlist_config, build / "netlist")
    log(f"netlist: {netlist_path} with {subckt_count} subcircuits")
    vtyp_mv = columns["typ"].vcc_mv
    vcc_all = [corner.vcc_mv for corner in columns.values()]
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, vcc_all)
    jobs = [corner_job(pad_path, pad, corner, vtyp_mv, vcc_all, netlist_path, build)
            for corner in columns.values()]
    timings["prepare"] = time.monotonic() - started

    # simulate the corners that the cache does not hold
    log(f"sweeps: {len(jobs)} corners, {workers or worker_count()} workers")
    mark = time.monotonic()
    results = simulate(jobs, build / "raw", workers or worker_count())
    timings["simulate"] = time.monotonic() - mark
    for column, (arrays, meta) in results.items():
        state = "cached" if meta["cached"] else "simulated"
        log(f"  {column} ({meta['corner']}): {state}, points {meta['points']}")

    # subtract and assemble
    mark = time.monotonic()
    corner_tables = {}
    for column, corner in columns.items():
        arrays, meta = results[column]
        corner_tables[column] = subtract.subtract(corner.name, corner.vcc_mv, curves_of(arrays), vlow_mv)
    table_set = tables.assemble(corner_tables, vtyp_mv, vlow_mv)
    timings["tables"] = time.monotonic() - mark

    # keep what playback needs beside the model
    playback_dir = build / "extract" / cell
    playback_dir.mkdir(parents=True, exist_ok=True)
    for column, corner in columns.items():
        arrays, meta = results[column]
        np.savez(playback_dir / f"{corner.name}.npz", **arrays)

    mark = time.monotonic()
    model = report.ibis_model(pad, columns, table_set, results, netlist_path)
    summary = report.extraction_summary(pad, columns, corner_tables, table_set, results, timings)
    write_ibs(model, ibs_path)
    timings["write"] = time.monotonic() - mark
    timings["total"] = time.monotonic() - started
    summary["seconds"] = timings
    report.write_summary(summary, build / "ibis" / f"{cell}.report.json")
    log(f"wrote {ibs_path}")
    return summary
