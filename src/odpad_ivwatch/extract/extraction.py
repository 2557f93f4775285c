"""Extraction of one pad"""

import dataclasses
import shutil
import time
from pathlib import Path

import numpy as np

from ..kit import corners, kits, netlist, vt_settings
from ..spice import cache, deck
from ..ibis.model import model_to_json
from ..ibis.parse import IbisParseError, read_ibs
from ..ibis.write import write_ibs
from . import (assemble, input_models, ramp, record, sensitivity, structures, subtract, sweep, tables, transient,
               waveforms)
from . import summary as regression
from .job import (ExtractError, corner_job, curves_of, measured_thresholds, model_arrays, netlist_source, simulate,
                  worker_count)


def ibs_name(cell):
    return f"{cell.lower()}.ibs"


def write_checked(model, ibs_path, written_path):
    """Write a model, read it back through the strict parser, and keep the model as written beside it."""
    write_ibs(model, ibs_path)

    # read the file back through the strict parser before anything else may use it
    try:
        read_ibs(ibs_path)
    except IbisParseError as error:
        ibs_path.unlink(missing_ok=True)
        raise ExtractError(f"the strict parser refuses the written model, so it was removed: {error}") from None
    written_path.write_text(model_to_json(model))


def model_columns(pad_path, pad):
    """The corners of every model, keyed by model name; a driven pad's one model is keyed None.

    The models of one pad differ in Vinl and Vinh alone.
    """
    if not corners.has_models(pad):
        return {None: corners.read_corners(pad_path)}
    return {view["model"]: corners.read_corners(pad_path, input_group=view["liberty_input_voltage"])
            for view in corners.model_views(pad)}


def model_multipliers(pad, netlist_path, netlist_config):
    """The multipliers that the sensitivity sweeps scale, of the pad or of each model's instance.

    A pin that the cell lacks is refused before any simulation.
    """
    cell = pad["cell"]
    if not corners.has_models(pad):
        return sensitivity.plan(netlist_path, cell, netlist_config)
    views = corners.model_views(pad)
    ports = netlist.subckt_ports(netlist_path, cell)
    try:
        for view in views:
            deck.model_ports(view, ports, pad["supplies"]["pins"])
    except deck.DeckError as error:
        raise ExtractError(str(error)) from None
    return {view["figure"]: sensitivity.plan(netlist_path, cell, netlist_config,
                                             instance=deck.model_probe(view).instance)
            for view in views}


def run(pad_path, build="build", netlist_config="netlist.toml", workers=None, log=print):
    """Extract every model of one pad into BUILD/ibis/CELL.ibs; return the extraction's record."""
    pad = corners.load_pad(pad_path)
    several = corners.has_models(pad)
    cell = pad["cell"]
    build = Path(build)
    ibs_path = build / "ibis" / ibs_name(cell)

    # remove the previous model and its records before anything can fail
    for path in (ibs_path, build / "ibis" / f"{cell}.report.json", build / "ibis" / f"{cell}.written.json"):
        path.unlink(missing_ok=True)
    summary_dir = build / "summary" / cell
    if summary_dir.exists():
        shutil.rmtree(summary_dir)
    timings = {}
    started = time.monotonic()

    columns = model_columns(pad_path, pad)
    shared = next(iter(columns.values()))
    netlist_path, subckt_count = netlist.prepare(cell, netlist_config, build / "netlist", kits.of_pad(pad),
                                                 source=netlist_source(pad, pad_path))
    log(f"netlist: {netlist_path} with {subckt_count} subcircuits")
    multipliers = model_multipliers(pad, netlist_path, netlist_config)
    vtyp_mv = shared["typ"].vcc_mv
    vcc_all = [corner.vcc_mv for corner in shared.values()]
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, vcc_all)
    jobs = [corner_job(pad_path, pad, corner, vtyp_mv, vcc_all, netlist_path, build, multipliers)
            for corner in shared.values()]
    timings["prepare"] = time.monotonic() - started

    # simulate what the cache does not hold
    models = f" of {len(columns)} models" if several else ""
    log(f"simulation: {len(jobs)} corners{models}, {workers or worker_count()} workers")
    mark = time.monotonic()
    results = simulate(jobs, build / "raw", workers or worker_count())
    timings["simulate"] = time.monotonic() - mark
    for column, parts in results.items():
        for part, (arrays, meta) in parts.items():
            state = "cached" if meta["cached"] else "simulated"
            log(f"  {column} ({meta['corner']}) {part}s: {state}")

    # tables and the model object of the pad, or of every model under its selector
    substitutions = netlist.applied(netlist_path, kits.of_pad(pad), netlist_config, netlist_source(pad, pad_path))
    extracted = {"pad": pad, "jobs": jobs, "results": results, "netlist_path": netlist_path,
                 "substitutions": substitutions, "vtyp_mv": vtyp_mv, "vlow_mv": vlow_mv,
                 "folder": build / "extract" / cell, "timings": timings, "log": log}
    if several:
        model, summary, entries, last_lines = input_models.selector_models(columns, **extracted)
    else:
        model, summary, entries, last_lines = pad_model(columns[None], **extracted)
    mark = time.monotonic()
    write_checked(model, ibs_path, build / "ibis" / f"{cell}.written.json")
    timings["write"] = time.monotonic() - mark
    timings["total"] = time.monotonic() - started
    summary["seconds"] = timings
    log(f"wrote {ibs_path}" + (f" with {len(columns)} models under [Model Selector] {pad['selector']}"
                               if several else ""))

    # publish the regression summaries once every model is written
    if several:
        regression.publish_models(entries, summary_dir)
        log(f"wrote {len(jobs)} summaries of {len(entries)} models to {summary_dir}")
    else:
        regression.publish(entries, summary_dir)
        log(f"wrote {len(entries)} summaries to {summary_dir}")
    for line in last_lines:
        log(line)
    return summary


def pad_model(columns, pad, jobs, results, netlist_path, substitutions, vtyp_mv, vlow_mv, folder, timings, log):
    """The tables, waveforms, [Ramp] and model object of a driven pad, its record and its summaries."""
    cell = pad["cell"]
    # the waveforms of every corner, [Ramp] from two of them, and C_comp by charge
    fixtures = {job["corner"].column: job["fixtures"] for job in jobs}
    waves = {}
    ramps = {}
    charge = {}
    for column, corner in columns.items():
        charge[column] = ramp.charge_c_comp(results[column]["sweep"][0])
        if "transient" in results[column]:
            arrays, meta = results[column]["transient"]
            waves[column] = waveforms.corner_waveforms(corner.name, arrays, meta, fixtures[column])
            ramps[column] = ramp.corner_ramps(corner, waves[column])
    modes = sweep.pad_modes(pad)

    # subtract and assemble, with rows on both sides of every fixture's DC end
    mark = time.monotonic()
    corner_tables = {}
    for column, corner in columns.items():
        arrays, meta = results[column]["sweep"]
        corner_tables[column] = subtract.subtract(corner.name, corner.vcc_mv, curves_of(arrays), vlow_mv, modes)
    anchors = {column: [(ramp.EDGE_MODE[wave.edge], 1000 * wave.v_end) for wave in waves[column].values()]
               for column in waves}
    table_set = tables.assemble(corner_tables, vtyp_mv, vlow_mv, anchors)
    ends = {column: {name: {"edge": wave.edge, "r_load": wave.r_fixture, "v_fixture": wave.v_fixture,
                            "v_start": wave.v_start, "v_end": wave.v_end}
                     for name, wave in waves[column].items()} for column in waves}
    if ends:
        ramp.end_figures(table_set, columns, ends)
    for column in ramps:
        for edge, entry in ramps[column].items():
            entry.update({key: ends[column][entry["waveform"]][key] for key in ("v_tables", "end_excess")})
    timings["tables"] = time.monotonic() - mark

    # the V-t tables, leaving out every column that did not settle
    vt = {}
    left_out = []
    if waves:
        excluded = vt_settings.excluded_columns(pad, columns)
        vt, left_out = waveforms.vt_tables(waves, {column: corner.vcc_mv / 1000 for column, corner in columns.items()},
                                           excluded)

    # the piecewise path, the structures on the pad and the substitution's sensitivity
    differences = []
    if not sweep.is_input(pad):
        differences = [difference for column in columns
                       for difference in subtract.path_differences(corner_tables[column], vtyp_mv)]
    spans = subtract.difference_spans(differences, corner_tables.values())
    found = structures.survey({column: (corner.name, corner.vcc_mv, corner_tables[column].curves["z"])
                               for column, corner in columns.items()}, vtyp_mv)
    moved = {corner.name: sensitivity.moves(results[column]["sweep"][0], results[column]["sweep"][1]["multipliers"],
                                            vlow_mv)
             for column, corner in columns.items()}

    # refuse a model without a typ ramp; min and max may be NA
    missing = [(column, edge, entry["error"]) for column in ramps for edge, entry in ramps[column].items()
               if "error" in entry]
    for column, edge, error in missing:
        if column == "typ":
            raise ExtractError(f"the typ column has no {edge} ramp, so no I/O model can be written: {error}")

    # keep what playback needs beside the model
    folder.mkdir(parents=True, exist_ok=True)
    for column, corner in columns.items():
        np.savez(folder / f"{corner.name}.npz", **results[column]["sweep"][0])
        simulated = folder / f"{corner.name}{waveforms.SIMULATED_SUFFIX}"
        simulated.unlink(missing_ok=True)
        if column in waves:
            np.savez(simulated, **waveforms.simulated_arrays(waves[column]))

    # measured input thresholds take the place of Liberty's vil and vih
    thresholds_found = {job["corner"].column: measured_thresholds(results[job["corner"].column]["sweep"][0], job)
                        for job in jobs if job["thresholds"]}
    written_columns = {column: dataclasses.replace(corner, vinl=thresholds_found[column]["vinl"],
                                                   vinh=thresholds_found[column]["vinh"])
                       if column in thresholds_found else corner for column, corner in columns.items()}
    model = assemble.ibis_model(pad, written_columns, table_set, results, netlist_path, ramps, substitutions, moved,
                                vt, left_out, thresholds_found)
    summary = record.extraction_summary(pad, columns, corner_tables, table_set, results, timings, ramps, charge)
    if thresholds_found:
        summary["thresholds"] = {columns[column].name: dict(entry, liberty_vil=columns[column].vinl,
                                                            liberty_vih=columns[column].vinh)
                                 for column, entry in thresholds_found.items()}
    summary["waveforms"] = waveforms.record(waves, ends, vt, left_out, columns)
    summary["waveforms"]["tail"] = waveforms.tail_record(waves, results, columns)
    summary["piecewise"] = record.piecewise_record(differences, spans)
    summary["structures"] = found
    summary["sensitivity"] = moved
    summary["substitutions"] = substitutions
    summary["models"] = pad.get("models", "kit")
    if sweep.is_input(pad) and pad.get("models", "kit") == "kit":
        summary["pad_capacitance"] = record.pad_capacitance(
            pad, columns, {column: curves_of(results[column]["sweep"][0])["z"] for column in columns}, charge,
            {column: results[column]["sweep"][1]["c_comp"] for column in columns}, vtyp_mv)

    # the regression summary of every corner
    entries = {}
    for job in jobs:
        corner = job["corner"]
        entries[corner.name] = regression.record(
            cell, corner, corner_tables[corner.column], vtyp_mv, vlow_mv, job["inputs"], job["settings"],
            results[corner.column]["sweep"][1]["ngspice"], regression.written_rows(table_set, corner.column),
            waveforms=waveforms.summary_entries(waves.get(corner.column)))

    # name every waveform left out on the last lines
    last_lines = [f"left out of the V-t tables: {columns[column].name} "
                  f"{transient.fixture_text(fixtures[column][name])}: {reason}" for column, name, reason in left_out]
    return model, summary, entries, last_lines


def rerun(pad_path, change, chosen, build, settings, netlist_config="netlist.toml", workers=None, log=print):
    """Simulate the chosen corners again under a requested change; return their summaries and runs.

    chosen holds the corners with the change already applied. The summaries are keyed by corner,
    and for a pad of several models by model and corner. The scaled-multiplier sweeps stay out,
    because no summary holds them.
    """
    pad = corners.load_pad(pad_path)
    several = corners.has_models(pad)
    cell = pad["cell"]
    build = Path(build)
    netlist_path, _ = netlist.prepare(cell, netlist_config, build / "netlist", kits.of_pad(pad),
                                      source=netlist_source(pad, pad_path))
    shared = corners.read_corners(pad_path)
    vtyp_mv = shared["typ"].vcc_mv
    vcc_all = [corner.vcc_mv for corner in shared.values()]
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, vcc_all)
    jobs = []
    for corner in chosen:
        try:
            jobs.append(corner_job(pad_path, pad, corner, vtyp_mv, vcc_all, netlist_path, build, settings=settings))
        except cache.CacheError as error:
            raise ExtractError(f"{corner.name}: {error}") from None
    results = simulate(jobs, build / "raw", workers or worker_count())

    # subtract every model of every corner
    views = corners.model_views(pad)
    modes = sweep.pad_modes(pad)
    entries = {view["model"]: {} for view in views} if several else {}
    runs = {}
    for job in jobs:
        corner = job["corner"]
        parts = results[corner.column]
        arrays, meta = parts["sweep"]
        runs[corner.name] = {"cached": all(part[1]["cached"] for part in parts.values()),
                             "seconds": sum(sum(part[1]["seconds"].values()) for part in parts.values())}
        log(f"  {corner.name}: {'cached' if runs[corner.name]['cached'] else 'simulated'}")
        waves = None
        if "transient" in parts:
            waves = waveforms.summary_entries(waveforms.corner_waveforms(
                corner.name, parts["transient"][0], parts["transient"][1], job["fixtures"]))
        for view in views:
            own = model_arrays(arrays, view) if several else arrays
            corner_tables = subtract.subtract(corner.name, corner.vcc_mv, curves_of(own), vlow_mv, modes)
            entry = regression.record(cell, corner, corner_tables, vtyp_mv, vlow_mv, job["inputs"], settings,
                                      meta["ngspice"], written=None, change=change, waveforms=waves)
            if several:
                entries[view["model"]][corner.name] = entry
            else:
                entries[corner.name] = entry
    return entries, runs
