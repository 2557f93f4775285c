"""Time step check of the transients"""

import json
import multiprocessing
import time
from pathlib import Path

import numpy as np

from ..kit import corners, kits, netlist
from ..extract import sweep, transient
from ..extract.job import corner_job, netlist_source, progress, worker_count

# Halving the largest step may move no waveform by more than this share of its swing
STEP_SHARE = 0.001


class TimestepError(Exception):
    pass


def moved_share(coarse_time, coarse_voltage, fine_time, fine_voltage, swing):
    """Largest difference at the coarse run's own points, the fine run interpolated there, per swing."""
    for name, values in (("coarse", coarse_time), ("fine", fine_time)):
        if len(values) < 2 or np.any(np.diff(values) <= 0):
            raise TimestepError(f"the {name} run's time axis is not increasing")
    if not swing > 0:
        raise TimestepError(f"a swing of {swing} V cannot scale the difference")
    if fine_time[-1] < coarse_time[-1] * (1 - 1e-9) or fine_time[0] > coarse_time[0]:
        raise TimestepError("the two runs do not span the same window")
    fine_there = np.interp(coarse_time, fine_time, fine_voltage)
    difference = np.abs(fine_there - np.asarray(coarse_voltage, dtype=float)) / swing
    index = int(np.argmax(difference))
    return float(difference[index]), float(coarse_time[index])


def run_corner(job):
    """Every waveform of one corner at the pad file's step and at half of it, in one session."""
    from ..spice.session import Session

    corner = job["corner"]
    started = time.monotonic()
    session = Session(job["run_dir"], f"timestep {corner.name}")
    session.load_osdi(job["osdi"])
    session.load(job["deck"])
    progress(f"{corner.name}: load {time.monotonic() - started:.0f} s")
    found = {}
    for name, fixture in job["fixtures"].items():
        levels_from, levels_to = transient.edge_levels(job["levels"], fixture["edge"])
        runs = {}
        for label, step in (("coarse", fixture["step_ps"]), ("fine", fixture["step_ps"] / 2)):
            mark = time.monotonic()
            result = transient.fixture_edge(session, levels_from, levels_to, dict(fixture, step_ps=step),
                                            job["pad_node"], f"{corner.name} {name} at {step:g} ps")
            runs[label] = (result, time.monotonic() - mark, len(result["time"]))
            progress(f"{corner.name}: {transient.fixture_text(fixture)} at {step:g} ps "
                             f"{runs[label][1]:.0f} s, {runs[label][2]} points")
        coarse, fine = runs["coarse"][0], runs["fine"][0]
        share, at = moved_share(coarse["time"], coarse["voltage"], fine["time"], fine["voltage"],
                                abs(coarse["v_end"] - coarse["v_start"]))
        found[name] = {"share": share, "at_ns": (at - transient.TIME_ZERO_S) * 1e9, "step_ps": fixture["step_ps"],
                       "points": [runs["coarse"][2], runs["fine"][2]],
                       "seconds": [runs["coarse"][1], runs["fine"][1]]}
    session.close()
    return {"corner": corner.name, "waveforms": found, "ngspice": session.version,
            "worst": max(entry["share"] for entry in found.values())}


def run(pad_path, corner_names, build="build", netlist_config="netlist.toml", workers=None):
    """Check the time step of the named corners in parallel and write one record a corner."""
    pad = corners.load_pad(pad_path)
    if sweep.is_input(pad):
        raise TimestepError(f"{pad['cell']} is an input pad and has no transients")
    build = Path(build)
    columns = corners.read_corners(pad_path)
    chosen = [corner for corner in columns.values() if not corner_names or corner.name in corner_names]
    unknown = set(corner_names or ()) - {corner.name for corner in chosen}
    if unknown:
        raise TimestepError(f"corner {', '.join(sorted(unknown))} is not a column of {pad_path}")
    netlist_path, _ = netlist.prepare(pad["cell"], netlist_config, build / "netlist", kits.of_pad(pad),
                                      source=netlist_source(pad, pad_path))
    vtyp_mv = columns["typ"].vcc_mv
    vcc_all = [corner.vcc_mv for corner in columns.values()]
    jobs = []
    for corner in chosen:
        job = corner_job(pad_path, pad, corner, vtyp_mv, vcc_all, netlist_path, build)
        job["run_dir"] = str(build / "timestep" / pad["cell"] / corner.name)
        jobs.append(job)
    context = multiprocessing.get_context("spawn")
    count = min(workers or worker_count(), len(jobs))
    with context.Pool(processes=count, maxtasksperchild=1) as pool:
        records = pool.map(run_corner, jobs, chunksize=1)
    for record in records:
        record["limit"] = STEP_SHARE
        path = build / "timestep" / pad["cell"] / record["corner"] / "timestep.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
    return records
