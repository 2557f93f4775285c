"""Extraction of an input pad's models under a [Model Selector]"""

import os
import shutil
import time
from pathlib import Path

import numpy as np

from . import kit as kits
from . import cache, corners, deck, extract, netlist, ramp, sensitivity, structures, sweep, transient, trip
from .extract import ExtractError, progress


def trip_output(pad, corner):
    """The output pin whose half-supply crossing makes a trip point, and that half in volts."""
    settings = pad.get("trip")
    if not isinstance(settings, dict) or "output" not in settings or "supply" not in settings:
        raise ExtractError("the pad file needs [trip] with output and supply for the trip points")
    supply = pad["supplies"]["pins"].get(settings["supply"])
    if supply is None:
        raise ExtractError(f"[trip] supply {settings['supply']} is not a supply pin of the pad file")
    return settings["output"], corner.supplies_mv[supply] / 2000


def output_node(view, pin):
    """Node of an output pin that the pad file leaves open, in one model's instance."""
    if pin not in view.get("open", []):
        raise ExtractError(f"[trip] output {pin} must be listed as open in the pad file")
    return f"{deck.node(pin).lower()}_{view['figure']}"


def model_arrays(arrays, view):
    """One model's arrays from a corner's sweeps, under the names a pad of one model uses."""
    prefix = f"{view['figure']}_"
    return {name[len(prefix):]: value for name, value in arrays.items() if name.startswith(prefix)}


def corner_job(pad_path, pad, views, corner, vtyp_mv, vcc_all_mv, netlist_path, build, multipliers, settings=None):
    """What a worker needs for one corner of every model, with the cache key of its sweeps."""
    settings = dict(settings or deck.SETTINGS)
    spans = {"z": sweep.plan_corner(vtyp_mv, corner.vcc_mv, vcc_all_mv)["z"]}
    netlist_text = str(Path(netlist_path).resolve())
    text = deck.render_models(views, corner, netlist_text, extract.models_line(pad, corner), settings=settings)
    output, half_v = trip_output(pad, corner)
    nodes = {view["figure"]: output_node(view, output) for view in views}

    keyed_deck = extract.keyed(pad, text, netlist_text)
    inputs = extract.job_inputs(pad, pad_path, corner, netlist_path, keyed_deck)
    plan = {
        "spans": {mode: list(span) for mode, span in spans.items()},
        "coarse_mv": sweep.COARSE_MV, "fine_mv": sweep.FINE_MV, "refine_share": sweep.REFINE_SHARE,
        "bound": [sweep.BOUND_RELATIVE, sweep.BOUND_FLOOR_A],
        "c_comp_at_mv": vtyp_mv // 2,
        "charge_ramp": [transient.CHARGE_DELAY_NS, transient.CHARGE_RAMP_NS, transient.CHARGE_HOLD_NS,
                        transient.CHARGE_SPAN_SHARE, transient.CHARGE_STEP_PS],
        "trip": {"step_mv": trip.STEP_MV, "nodes": nodes, "half_v": half_v},
        "multipliers": multipliers,
    }
    key = cache.key(dict(extract.common_key(inputs, keyed_deck, settings), kind="input model sweeps", plan=plan,
                         pad=extract.pad_without(pad, *extract.BENCH_TABLES)))[0]
    return {"corner": corner, "spans": spans, "views": views, "deck": text, "multipliers": multipliers,
            "inputs": inputs, "settings": settings, "vtyp_mv": vtyp_mv, "keys": {"sweep": key},
            "nodes": nodes, "half_v": half_v, "osdi": [str(path) for path in extract.osdi_files(pad)],
            "run_dir": str(Path(build) / "run" / pad["cell"] / corner.name)}


def run_worker(job):
    """Sweep every model of one corner in one fresh session: I-V, trip points, C_comp by AC and by charge."""
    corner = job["corner"]
    label = corner.name
    session, started, loaded = extract.open_session(job)
    arrays = {}
    seconds = {"load": loaded - started}
    refined = {}
    points = {}
    varied_names = {}

    # every DC sweep of every model runs before the first transient of the session
    vc_mv = corner.vcc_mv
    for view in job["views"]:
        tag = view["figure"]
        probe = deck.model_probe(view)
        what = f"{label} {view['model']}"
        mark = time.monotonic()
        curves, left_ends = sweep.run_corner(session, {"z": None}, corner, job["spans"], ("z",), probe, what)
        varied = sensitivity.run(session, job["multipliers"][tag], None, job["spans"], left_ends,
                                 f"{what} sensitivity", probe)
        stored, names = sensitivity.arrays(varied)
        arrays.update({f"{tag}_{name}": value for name, value in stored.items()})
        arrays[f"{tag}_z_mv"] = curves["z"].voltage_mv
        arrays[f"{tag}_z_a"] = curves["z"].current
        refined[tag] = left_ends
        points[tag] = len(curves["z"].voltage_mv)
        varied_names[tag] = names
        swept = time.monotonic()

        # trip points: up from 0 V and back down from Vc
        node = job["nodes"][tag]
        for edge, (start, stop, step) in (("rising", (0, vc_mv, trip.STEP_MV)),
                                          ("falling", (vc_mv, 0, -trip.STEP_MV))):
            vectors = session.dc(probe.drive, start, stop, step, f"{what} {edge} trip sweep", ["v-sweep", node])
            arrays[f"{tag}_trip_{edge}_v"] = vectors["v-sweep"]
            arrays[f"{tag}_trip_{edge}_out"] = vectors[node]
        session.command(f"alter {probe.drive} dc = 0")
        tripped = time.monotonic()
        seconds[f"{tag}_sweeps"] = swept - mark
        seconds[f"{tag}_trips"] = tripped - swept
        progress(f"{label}: {view['model']} sweeps {swept - mark:.0f} s, {len(varied)} with a scaled multiplier, "
                 f"trip sweeps {tripped - swept:.0f} s")

    # C_comp by AC, then by the charge ramps, which are transients
    mark = time.monotonic()
    c_comp = {}
    for view in job["views"]:
        probe = deck.model_probe(view)
        c_comp[view["figure"]] = sweep.c_comp(session, None, job["vtyp_mv"], f"{label} {view['model']}", probe=probe)
    for view in job["views"]:
        tag = view["figure"]
        probe = deck.model_probe(view)
        charge = transient.charge_ramp(session, None, job["vtyp_mv"], probe.pad_node,
                                       f"{label} {view['model']} charge ramp", probe)
        for name in ("time", "voltage", "current"):
            arrays[f"{tag}_charge_{name}"] = charge[name]
    seconds["c_comp"] = time.monotonic() - mark
    progress(f"{label}: C_comp by AC and charge of {len(job['views'])} models {seconds['c_comp']:.0f} s")
    session.close()

    meta = {"corner": label, "ngspice": session.version, "cores": len(os.sched_getaffinity(0)),
            "load_s": loaded - started, "c_comp": c_comp, "refined_mv": refined, "points": points,
            "multipliers": varied_names, "seconds": seconds, "max_rss_kb": extract.max_rss_kb()}
    return {"sweep": (arrays, meta)}


def model_results(results, view):
    """One model's sweep results, in the layout of a pad of one model."""
    tag = view["figure"]
    shaped = {}
    for column, parts in results.items():
        arrays, meta = parts["sweep"]
        own = dict(meta, c_comp=meta["c_comp"][tag], refined_mv=meta["refined_mv"][tag],
                   points={"z": meta["points"][tag]}, multipliers=meta["multipliers"][tag],
                   seconds={name: value for name, value in meta["seconds"].items()
                            if not any(name.startswith(f"{other}_") for other in meta["points"] if other != tag)})
        shaped[column] = {"sweep": (model_arrays(arrays, view), own)}
    return shaped


def structure_name(verdict, reference):
    """The structure that the fit found, in the words a pad file states."""
    if not verdict["termination"]:
        return "none"
    return {"GND": "pull-down to GND", "Vcc": f"pull-up to {reference}",
            "split": "termination to a split reference"}[verdict["kind"]]


def check_structure(view, verdict):
    """Refuse a model whose fitted structure is not the one its pad file states."""
    found = structure_name(verdict, view["supplies"]["reference"])
    expected = view["structure"]
    if found == expected:
        return found
    article = {"none": "none"}
    wanted = article.get(expected, f"a {expected}")
    seen = article.get(found, f"a {found}")
    raise ExtractError(f"{view['model']}: expected {wanted}, found {seen} "
                       f"({structures.describe(verdict)})")


def corner_trips(arrays, view, columns, half_v):
    """Trip points of one model at every corner, with that corner's Vinl and Vinh."""
    found = {}
    for column, corner in columns.items():
        sweeps = [(arrays[column][f"trip_{edge}_v"], arrays[column][f"trip_{edge}_out"])
                  for edge in trip.DIRECTIONS]
        try:
            points = trip.trip_points(sweeps, half_v[column], f"{corner.name} {view['model']}")
        except trip.TripError as error:
            raise ExtractError(str(error)) from None
        found[corner.name] = {"column": column, "rising_v": points["rising"], "falling_v": points["falling"],
                              "vinl": corner.vinl, "vinh": corner.vinh, "half_v": half_v[column],
                              "outside": [edge for edge, _ in trip.outside(points, corner.vinl, corner.vinh)]}
    return found


def run(pad_path, build="build", netlist_config="netlist.toml", workers=None, log=print):
    """Extract every model of an input pad into one BUILD/ibis/CELL.ibs; return the report dict."""
    from . import report, subtract, tables
    from . import summary as regression
    from .ibis import assemble
    from .ibis.model import ModelSelector

    pad = corners.load_pad(pad_path)
    views = corners.model_views(pad)
    cell = pad["cell"]
    build = Path(build)
    ibs_path = build / "ibis" / extract.ibs_name(cell)

    # remove the previous model and its records before anything can fail
    for path in (ibs_path, build / "ibis" / f"{cell}.report.json", build / "ibis" / f"{cell}.written.json"):
        path.unlink(missing_ok=True)
    summary_root = build / "summary" / cell
    if summary_root.exists():
        shutil.rmtree(summary_root)
    timings = {}
    started = time.monotonic()

    # corners of each model, which differ in Vinl and Vinh alone
    columns = {view["model"]: corners.read_corners(pad_path, input_group=view["liberty_input_voltage"])
               for view in views}
    shared = columns[views[0]["model"]]
    netlist_path, subckt_count = netlist.prepare(cell, netlist_config, build / "netlist", kits.of_pad(pad),
                                                 source=extract.netlist_source(pad, pad_path))
    log(f"netlist: {netlist_path} with {subckt_count} subcircuits")

    # refuse a pin that the cell lacks before any simulation
    ports = netlist.subckt_ports(netlist_path, cell)
    supplies = pad["supplies"]["pins"]
    try:
        for view in views:
            deck.model_ports(view, ports, supplies)
    except deck.DeckError as error:
        raise ExtractError(str(error)) from None
    multipliers = {view["figure"]: sensitivity.plan(netlist_path, cell, netlist_config,
                                                    instance=deck.model_probe(view).instance)
                   for view in views}
    vtyp_mv = shared["typ"].vcc_mv
    vcc_all = [corner.vcc_mv for corner in shared.values()]
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, vcc_all)
    jobs = [corner_job(pad_path, pad, views, corner, vtyp_mv, vcc_all, netlist_path, build, multipliers)
            for corner in shared.values()]
    timings["prepare"] = time.monotonic() - started

    # simulate what the cache does not hold
    log(f"simulation: {len(jobs)} corners of {len(views)} models, {workers or extract.worker_count()} workers")
    mark = time.monotonic()
    results = extract.simulate(jobs, build / "raw", workers or extract.worker_count(), worker=run_worker)
    timings["simulate"] = time.monotonic() - mark
    for column, parts in results.items():
        arrays, meta = parts["sweep"]
        log(f"  {column} ({meta['corner']}) sweeps: {'cached' if meta['cached'] else 'simulated'}")
    half_v = {job["corner"].column: job["half_v"] for job in jobs}

    # tables, structures, trip points and the model of every view
    substitutions = netlist.applied(netlist_path, kits.of_pad(pad), netlist_config)
    written = []
    records = {}
    entries = {}
    for view in views:
        name = view["model"]
        own = model_results(results, view)
        model_columns = columns[name]
        corner_tables = {}
        for column, corner in model_columns.items():
            corner_tables[column] = subtract.subtract(corner.name, corner.vcc_mv, extract.curves_of(own[column]["sweep"][0]),
                                                      vlow_mv, sweep.INPUT_MODES)
        table_set = tables.assemble(corner_tables, vtyp_mv, vlow_mv, {})
        verdict = structures.survey({column: (corner.name, corner.vcc_mv, corner_tables[column].curves["z"])
                                     for column, corner in model_columns.items()}, vtyp_mv)
        found = check_structure(view, verdict)
        log(f"{name}: {found}, as the pad file states")
        trips = corner_trips({column: own[column]["sweep"][0] for column in own}, view, model_columns, half_v)
        moved = {corner.name: sensitivity.moves(own[column]["sweep"][0], own[column]["sweep"][1]["multipliers"],
                                                vlow_mv)
                 for column, corner in model_columns.items()}
        charge = {column: ramp.charge_c_comp(own[column]["sweep"][0]) for column in model_columns}
        model = assemble.ibis_model(view, model_columns, table_set, own, netlist_path, {}, substitutions, moved)
        written.append(model)

        # keep what playback needs beside the model
        folder = build / "extract" / cell / name
        folder.mkdir(parents=True, exist_ok=True)
        for column, corner in model_columns.items():
            np.savez(folder / f"{corner.name}.npz", **own[column]["sweep"][0])
        record = report.extraction_summary(view, model_columns, corner_tables, table_set, own, {}, {}, charge)
        record.update(model=name, figure=view["figure"], description=view["description"],
                      structures=verdict, structure=found, trips=trips, sensitivity=moved,
                      liberty_input_voltage=view["liberty_input_voltage"])
        records[name] = record
        entries[name] = {
            job["corner"].name: regression.record(
                cell, job["corner"], corner_tables[job["corner"].column], vtyp_mv, vlow_mv, job["inputs"],
                job["settings"], results[job["corner"].column]["sweep"][1]["ngspice"],
                regression.written_rows(table_set, job["corner"].column))
            for job in jobs}

    # one file: the first model with the others as siblings under the selector
    mark = time.monotonic()
    first = written[0]
    first.siblings = written[1:]
    first.selector = ModelSelector(pad["selector"], [(view["model"], view["description"]) for view in views])
    first.file_name = extract.ibs_name(cell)
    first.notes = assemble.selector_notes(views, written, records, shared) + first.notes
    extract.write_checked(first, ibs_path, build / "ibis" / f"{cell}.written.json")
    timings["write"] = time.monotonic() - mark
    timings["total"] = time.monotonic() - started
    summary = {"cell": cell, "kind": "input models", "selector": pad["selector"], "models": records,
               "corners": next(iter(records.values()))["corners"], "substitutions": substitutions,
               "ngspice": next(iter(records.values()))["ngspice"], "seconds": timings,
               "run_seconds": {job["corner"].name: results[job["corner"].column]["sweep"][1]["seconds"]
                               for job in jobs},
               "cached": {job["corner"].name: results[job["corner"].column]["sweep"][1]["cached"] for job in jobs}}
    report.write_summary(summary, build / "ibis" / f"{cell}.report.json")
    log(f"wrote {ibs_path} with {len(written)} models under [Model Selector] {pad['selector']}")

    # publish the regression summaries once every model is written
    regression.publish_models(entries, summary_root)
    log(f"wrote {len(jobs)} summaries of {len(entries)} models to {summary_root}")
    for name, record in records.items():
        for corner_name, entry in record["trips"].items():
            for edge in entry["outside"]:
                log(f"trip point outside Vinl to Vinh: {name} {corner_name} {edge} "
                    f"{entry[f'{edge}_v']:.3f} V against {entry['vinl']:.3f} to {entry['vinh']:.3f} V")
    return summary


def rerun(pad_path, change, chosen, build, settings, netlist_config="netlist.toml", workers=None, log=print):
    """Sweep the chosen corners of every model again under a requested change; return summaries by model.

    chosen holds the corners with the change already applied. The scaled-multiplier sweeps stay
    out, because no summary holds them.
    """
    from . import subtract
    from . import summary as regression

    pad = corners.load_pad(pad_path)
    views = corners.model_views(pad)
    cell = pad["cell"]
    build = Path(build)
    netlist_path, _ = netlist.prepare(cell, netlist_config, build / "netlist", kits.of_pad(pad),
                                      source=extract.netlist_source(pad, pad_path))
    shared = corners.read_corners(pad_path)
    vtyp_mv = shared["typ"].vcc_mv
    vcc_all = [corner.vcc_mv for corner in shared.values()]
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, vcc_all)
    multipliers = {view["figure"]: [] for view in views}
    jobs = [corner_job(pad_path, pad, views, corner, vtyp_mv, vcc_all, netlist_path, build, multipliers, settings)
            for corner in chosen]
    results = extract.simulate(jobs, build / "raw", workers or extract.worker_count(), worker=run_worker)
    entries = {view["model"]: {} for view in views}
    runs = {}
    for job in jobs:
        corner = job["corner"]
        arrays, meta = results[corner.column]["sweep"]
        runs[corner.name] = {"cached": meta["cached"], "seconds": sum(meta["seconds"].values())}
        log(f"  {corner.name}: {'cached' if meta['cached'] else 'simulated'}")
        for view in views:
            tables = subtract.subtract(corner.name, corner.vcc_mv, extract.curves_of(model_arrays(arrays, view)),
                                       vlow_mv, sweep.INPUT_MODES)
            entries[view["model"]][corner.name] = regression.record(
                cell, corner, tables, vtyp_mv, vlow_mv, job["inputs"], settings, meta["ngspice"], written=None,
                change=change)
    return entries, runs
