"""Trip points against a slow transient ramp"""

import json
import time
from pathlib import Path

from ..kit import corners
from ..spice import cache, deck
from ..extract import job, trip
from ..extract.job import output_node, trip_output

CACHE = Path("transistor") / "trip_check"


class TripCheckError(Exception):
    pass


def checked_views(pad):
    """The first model of each threshold mode, named by its Liberty input_voltage group."""
    chosen = {}
    for view in corners.model_views(pad):
        chosen.setdefault(view["liberty_input_voltage"], view)
    return list(chosen.values())


def extracted_trips(build, cell, corner_name, views):
    """The DC trip points of the last extraction, keyed by (model, direction)."""
    path = Path(build) / "ibis" / f"{cell}.report.json"
    if not path.is_file():
        raise TripCheckError(f"{path} does not exist; run the extraction first")
    records = json.loads(path.read_text()).get("models", {})
    found = {}
    for view in views:
        entry = records.get(view["model"], {}).get("trips", {}).get(corner_name)
        if entry is None:
            raise TripCheckError(f"{path} holds no {corner_name} trip points of {view['model']}")
        for edge in trip.DIRECTIONS:
            found[(view["model"], edge)] = float(entry[f"{edge}_v"])
    return found


def pwl_text(points):
    return " ".join(f"{seconds:.9g} {volts:.6f}" for seconds, volts in points)


def ramp_runs(folder, key, run_dir, pad, corner, text, drives, wanted, levels, log):
    """One transient a direction with each named source on its PWL ramp, or the cached arrays and the hit.

    levels sets the enable and data of a pad that has them before the first ramp.
    """
    from ..extract import sweep
    from ..spice.session import Session

    hit = cache.load(folder, key)
    if hit is not None:
        log(f"trip {corner.name}: transient ramps read from the cache, key {key}")
        return hit[0], hit
    started = time.monotonic()
    session = Session(run_dir, f"trip {corner.name}")
    session.load_osdi(job.osdi_files(pad))
    session.load(text)
    sweep.set_levels(session, levels)
    log(f"trip {corner.name}: deck loaded in {time.monotonic() - started:.0f} s")
    arrays = {}
    for edge in trip.DIRECTIONS:
        mark = time.monotonic()
        for source, points in drives[edge].items():
            session.command(f"alter @{source}[pwl] = [ {pwl_text(points)} ]")
        stop = max(points[-1][0] for points in drives[edge].values())
        step = trip.RAMP_STEP_NS * 1e-9
        vectors = session.run_analysis(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"trip {corner.name} {edge} ramp",
                                       wanted)
        for name in wanted:
            arrays[f"{edge}_{name}"] = vectors[name]
        log(f"trip {corner.name}: {edge} ramps of {stop * 1e6:.1f} us {time.monotonic() - mark:.0f} s, "
            f"{len(vectors['time'])} points")
    session.close()
    cache.store(folder, key, arrays, {"cell": pad["cell"], "corner": corner.name})
    return arrays, None


def run(pad_path, build="build", corner_name="tt", log=print):
    """Ramp each threshold mode's pad slowly across its DC trip points and compare the crossings."""
    started = time.monotonic()
    pad_path, build = Path(pad_path).resolve(), Path(build).resolve()
    pad = corners.load_pad(pad_path)
    cell = pad["cell"]
    views = checked_views(pad)
    columns = corners.read_corners(pad_path)
    matches = [corner for corner in columns.values() if corner.name == corner_name]
    if len(matches) != 1:
        raise TripCheckError(f"corner {corner_name} is not a column of {pad_path}")
    corner = matches[0]
    output, half_v = trip_output(pad, corner)
    dc = extracted_trips(build, cell, corner.name, views)
    netlist_path = build / "netlist" / f"{cell}.spice"
    if not netlist_path.is_file():
        raise TripCheckError(f"{netlist_path} does not exist; run the extraction first")

    # one transient an edge, every mode ramping across its own window at once
    plans = {edge: {view["figure"]: trip.ramp_plan(dc[(view["model"], edge)], edge, corner.vcc_mv / 1000)
                    for view in views} for edge in trip.DIRECTIONS}
    drives = {view["figure"]: f"Vdrive_{view['figure']} pad_drive_{view['figure']} 0 dc 0 "
                              f"pwl({pwl_text(plans['rising'][view['figure']])})" for view in views}
    text = deck.render_models(views, corner, str(netlist_path), job.models_line(pad, corner), drives)
    run_dir = build / "trip" / cell / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "transient.spice").write_text(text)
    nodes = {view["figure"]: (deck.model_probe(view).pad_node, output_node(view, output)) for view in views}
    parts = {"kind": "trip ramp", "deck": text.replace(str(netlist_path), "PREPARED_NETLIST"),
             "netlist": cache.file_hash(netlist_path), "models": job.model_names(pad, corner),
             "plans": plans, "step_ns": trip.RAMP_STEP_NS, "ngspice": cache.file_hash(cache.ngspice_library())}

    # a kit without OSDI files keys as before they entered
    osdi = job.osdi_names(pad)
    if osdi:
        parts["osdi"] = osdi
    key = cache.key(parts)[0]
    drives = {edge: {f"vdrive_{tag}": points for tag, points in plans[edge].items()} for edge in trip.DIRECTIONS}
    wanted = ["time"] + [node for pair in nodes.values() for node in pair]
    arrays, hit = ramp_runs(build / CACHE, key, run_dir, pad, corner, text, drives, wanted, None, log)

    # the crossing of each ramp after its hold; a ramp that does not cross once disagrees
    ramp = {}
    failed = {}
    for view in views:
        pad_node, out_node = nodes[view["figure"]]
        for edge in trip.DIRECTIONS:
            hold = plans[edge][view["figure"]][2][0]
            try:
                ramp[(view["model"], edge)] = trip.ramp_crossing(
                    arrays[f"{edge}_time"], arrays[f"{edge}_{pad_node}"], arrays[f"{edge}_{out_node}"], half_v, hold,
                    f"{corner.name} {view['model']} {edge} ramp")
            except trip.TripError as error:
                failed[(view["model"], edge)] = str(error)
    rows = trip.compare({key: value for key, value in dc.items() if key not in failed}, ramp)
    rows += [{"model": model, "edge": edge, "dc_v": dc[(model, edge)], "ramp_v": None, "difference_mv": None,
              "agrees": False, "reason": reason} for (model, edge), reason in sorted(failed.items())]
    record = {"corner": corner.name, "rate_v_per_ms": trip.RAMP_V_PER_MS, "limit_mv": trip.AGREE_MV, "rows": rows,
              "cached": hit is not None, "seconds": time.monotonic() - started}
    (run_dir / "trip_check.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_thresholds(pad_path, build="build", corner_name="typ", log=print):
    """Ramp a pad slowly across its measured Vinl and Vinh, a bidirectional pad's output off, and compare
    where the input buffer's output enters its band with the DC values."""
    from ..extract import sweep, thresholds
    from .playback import liberty_enable

    started = time.monotonic()
    pad_path, build = Path(pad_path).resolve(), Path(build).resolve()
    pad = corners.load_pad(pad_path)
    cell = pad["cell"]
    columns = corners.read_corners(pad_path)
    matches = [corner for corner in columns.values() if corner.name == corner_name]
    if len(matches) != 1:
        raise TripCheckError(f"corner {corner_name} is not a column of {pad_path}")
    corner = matches[0]
    record_path = build / "ibis" / f"{cell}.report.json"
    if not record_path.is_file():
        raise TripCheckError(f"{record_path} does not exist; run the extraction first")
    entry = json.loads(record_path.read_text()).get("thresholds", {}).get(corner.name)
    if entry is None:
        raise TripCheckError(f"{record_path} holds no {corner.name} thresholds")
    plan = job.threshold_plan(pad, corner)
    dc = {(pad["model"], "rising"): float(entry["vinh"]), (pad["model"], "falling"): float(entry["vinl"])}
    netlist_path = build / "netlist" / f"{cell}.spice"
    if not netlist_path.is_file():
        raise TripCheckError(f"{netlist_path} does not exist; run the extraction first")

    # one ramp a direction, the output of a pad that has one off by the Liberty enable
    vc_v = corner.vcc_mv / 1000
    plans = {edge: trip.ramp_plan(dc[(pad["model"], edge)], edge, vc_v) for edge in trip.DIRECTIONS}
    levels = None if sweep.is_input(pad) else sweep.mode_levels(pad, corner, "z", liberty_enable(corner, pad))
    text = deck.render(pad, corner, str(netlist_path), job.models_line(pad, corner), deck.sweep_drive())
    run_dir = build / "trip" / cell / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "transient.spice").write_text(text)
    pad_node, out_node = deck.node(pad["pad"]).lower(), plan["node"]
    key = cache.key({"kind": "threshold ramp", "deck": text.replace(str(netlist_path), "PREPARED_NETLIST"),
                     "netlist": cache.file_hash(netlist_path), "models": job.model_names(pad, corner),
                     "osdi": job.osdi_names(pad), "plans": plans, "levels": levels,
                     "step_ns": trip.RAMP_STEP_NS, "ngspice": cache.file_hash(cache.ngspice_library())})[0]
    drives = {edge: {"vdrive": plans[edge]} for edge in trip.DIRECTIONS}
    arrays, hit = ramp_runs(build / CACHE, key, run_dir, pad, corner, text, drives, ["time", pad_node, out_node],
                            levels, log)

    # where the output enters its band after the hold; a ramp that does not get there disagrees
    ramp = {}
    failed = {}
    for edge in trip.DIRECTIONS:
        level = (1 - thresholds.RAIL_SHARE if edge == "rising" else thresholds.RAIL_SHARE) * plan["supply_v"]
        try:
            ramp[(pad["model"], edge)] = trip.ramp_crossing(
                arrays[f"{edge}_time"], arrays[f"{edge}_{pad_node}"], arrays[f"{edge}_{out_node}"], level,
                plans[edge][2][0], f"{corner.name} {pad['model']} {edge} threshold ramp")
        except trip.TripError as error:
            failed[(pad["model"], edge)] = str(error)
    rows = trip.compare({key: value for key, value in dc.items() if key not in failed}, ramp)
    rows += [{"model": model, "edge": edge, "dc_v": dc[(model, edge)], "ramp_v": None, "difference_mv": None,
              "agrees": False, "reason": reason} for (model, edge), reason in sorted(failed.items())]
    record = {"corner": corner.name, "rate_v_per_ms": trip.RAMP_V_PER_MS, "limit_mv": trip.AGREE_MV, "rows": rows,
              "cached": hit is not None, "seconds": time.monotonic() - started, "kind": "thresholds"}
    (run_dir / "trip.json").write_text(json.dumps(record, indent=1) + "\n")
    return record
