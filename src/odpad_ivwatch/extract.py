"""Extraction of one pad"""

import dataclasses
import multiprocessing
import os
import shutil
import time
from pathlib import Path

import numpy as np

from . import cache, corners, deck, netlist, sensitivity, sweep, thresholds, transient, vt_playback, waveforms
from . import kit as kits


class ExtractError(Exception):
    pass


# pad-file tables that the sweeps and the transients do not read; the transient key holds its own fixtures
BENCH_TABLES = ("transients", "ramp", "ibis", "vt_playback")


def pad_without(pad, *keys):
    return {name: value for name, value in pad.items() if name not in keys + kits.PAD_KIT_KEYS}


def own_models(pad):
    """True for a pad whose netlist carries its own device models instead of the kit's."""
    models = pad.get("models", "kit")
    if models not in ("kit", "own"):
        raise ExtractError(f"the pad file gives models = '{models}', which is neither 'kit' nor 'own'")
    return models == "own"


def libraries(pad, corner):
    """(unexpanded, expanded) path and section of every model library that a corner's deck reads."""
    if own_models(pad):
        return []
    return [(library, kits.expand(library), section)
            for library, section in kits.library_lines(kits.of_pad(pad), corner)]


def models_line(pad, corner):
    if own_models(pad):
        return "* device models: the pad's own netlist"
    return "\n".join(f'.lib "{path}" {section}' for _, path, section in libraries(pad, corner))


def model_names(pad, corner):
    """Content hash of every model file the deck reads, named by its place under the kit's models."""
    names = {}
    for library, path, section in libraries(pad, corner):
        for file in cache.lib_section_files(path, section):
            relative = os.path.relpath(file, path.parent)
            names[os.path.normpath(os.path.join(os.path.dirname(library), relative))] = cache.file_hash(file)
    return names


def osdi_loads(pad):
    """(kit path, expanded path) of every OSDI file that a session of the pad loads before its deck."""
    if own_models(pad):
        return []
    return kits.osdi_files(kits.of_pad(pad))


def osdi_files(pad):
    """Expanded paths of the OSDI files that a session of the pad loads before its deck."""
    return [path for _, path in osdi_loads(pad)]


def osdi_names(pad):
    """Content hash of every OSDI file a session of the pad loads, named by its kit path.

    The loads and the keys come from one list, so a file that is not loaded keys nothing either.
    """
    names = {}
    for name, path in osdi_loads(pad):
        if not path.is_file():
            raise ExtractError(f"the OSDI file {path} of kit {pad['kit']} does not exist")
        names[name] = cache.file_hash(path)
    return names


def netlist_source(pad, pad_path):
    """The pad's own netlist beside its pad file, or None for the kit's netlist."""
    if "netlist" not in pad:
        return None
    path = Path(pad_path).parent / pad["netlist"]
    if not path.is_file():
        raise ExtractError(f"the pad file names the netlist {path}, which does not exist")
    return path


def keyed(pad, text, netlist_text):
    """A deck with the netlist and the kit named, not their paths, so that a copy of either finds the same cache."""
    keyed_deck = text.replace(netlist_text, "PREPARED_NETLIST")
    if not own_models(pad):
        kit = kits.of_pad(pad)
        for library, _ in kit["models"]["sections"]:
            name = f"{kit['models']['folder']}/{library}"
            keyed_deck = keyed_deck.replace(str(kits.expand(name)), name)
    return keyed_deck


def job_inputs(pad, pad_path, corner, netlist_path, keyed_deck):
    """Content hashes of what a corner's simulation reads, as the summaries keep them.

    The OSDI files enter only for a kit that has them, so the inputs of a kit without them keep
    their old form.
    """
    inputs = {
        "models": model_names(pad, corner),
        "netlist": cache.file_hash(netlist_path),
        "pad_file": cache.file_hash(pad_path),
        "liberty": {"file": corner.liberty.name, "sha256": cache.file_hash(corner.liberty)},
        "deck": cache.text_hash(keyed_deck),
        "ngspice_library": cache.file_hash(cache.ngspice_library()),
    }
    osdi = osdi_names(pad)
    if osdi:
        inputs["osdi"] = osdi
    return inputs


def common_key(inputs, keyed_deck, settings):
    """The part of every cache key of a corner's simulation that its inputs give."""
    common = {
        "models": inputs["models"],
        "netlist": inputs["netlist"],
        "liberty": inputs["liberty"]["sha256"],
        "deck": keyed_deck,
        "settings": settings,
        "ngspice": inputs["ngspice_library"],
    }
    if "osdi" in inputs:
        common["osdi"] = inputs["osdi"]
    return common


def corner_job(pad_path, pad, corner, vtyp_mv, vcc_all_mv, netlist_path, build, multipliers=(), settings=None):
    """Everything a worker needs for one corner, with the cache keys of its sweeps and transients."""
    settings = dict(settings or deck.SETTINGS)
    spans = sweep.plan_corner(vtyp_mv, corner.vcc_mv, vcc_all_mv)
    modes = sweep.pad_modes(pad)
    needed = ("z",) if sweep.is_input(pad) else ("low", "high", "z")
    for mode, name in (("low", "driving-low"), ("high", "driving-high"), ("z", "three-state")):
        if mode in needed and mode not in sweep.MODES:
            raise ExtractError(f"{corner.name}: the {name} sweep is missing from the sweep plan, "
                               f"so no table can be subtracted")
    spans = {mode: spans[mode] for mode in modes}
    levels = sweep.plan_levels(pad, corner)
    fixtures = {} if sweep.is_input(pad) else transient.waveform_fixtures(pad, corner)
    netlist_text = str(Path(netlist_path).resolve())
    text = deck.render(pad, corner, netlist_text, models_line(pad, corner), deck.sweep_drive(), settings=settings)

    keyed_deck = keyed(pad, text, netlist_text)
    inputs = job_inputs(pad, pad_path, corner, netlist_path, keyed_deck)
    common = common_key(inputs, keyed_deck, settings)

    # the [transients] table keys only the transients, so that a new window leaves the sweeps cached
    sweep_plan = {
        "modes": list(modes),
        "spans": {mode: list(span) for mode, span in spans.items()},
        "coarse_mv": sweep.COARSE_MV, "fine_mv": sweep.FINE_MV,
        "refine_share": sweep.REFINE_SHARE,
        "bound": [sweep.BOUND_RELATIVE, sweep.BOUND_FLOOR_A],
        "levels": levels,
        "c_comp_at_mv": vtyp_mv // 2,
        "charge_ramp": [transient.CHARGE_DELAY_NS, transient.CHARGE_RAMP_NS, transient.CHARGE_HOLD_NS,
                        transient.CHARGE_SPAN_SHARE, transient.CHARGE_STEP_PS],
        "multipliers": list(multipliers),
    }
    measured = threshold_plan(pad, corner)
    if measured:
        sweep_plan["thresholds"] = dict(measured, coarse_mv=thresholds.COARSE_MV, fine_tenths=thresholds.FINE_TENTHS,
                                        fine_span_mv=thresholds.FINE_SPAN_MV)
    keys = {"sweep": cache.key(dict(common, kind="sweeps", pad=pad_without(pad, *BENCH_TABLES),
                                    plan=sweep_plan))[0]}
    if fixtures:
        transient_plan = {
            "levels": {mode: levels[mode] for mode in ("low", "high")},
            "fixtures": fixtures,
            "edge_s": [transient.EDGE_DELAY_S, transient.EDGE_TRANSITION_S],
            "probes": {name: probe_times(fixture) for name, fixture in fixtures.items()},
        }
        # the corner's own fixtures carry its window, so another corner's window leaves this key alone
        keys["transient"] = cache.key(dict(common, kind="transients",
                                           pad=pad_without(pad, *BENCH_TABLES),
                                           plan=transient_plan))[0]
    return {"corner": corner, "spans": spans, "levels": levels, "fixtures": fixtures, "deck": text,
            "multipliers": list(multipliers), "inputs": inputs, "settings": settings,
            "pad_node": deck.node(pad["pad"]).lower(), "vtyp_mv": vtyp_mv, "keys": keys,
            "osdi": [str(path) for path in osdi_files(pad)], "thresholds": measured,
            "run_dir": str(Path(build) / "run" / pad["cell"] / corner.name)}


def threshold_plan(pad, corner):
    """The output node and its supply where a pad file asks for its input thresholds to be measured."""
    settings = pad.get("thresholds")
    if settings is None:
        return None
    if not isinstance(settings, dict) or any(key not in settings for key in ("output", "supply")):
        raise ExtractError("the pad file's [thresholds] needs output and supply")
    if sweep.is_input(pad):
        raise ExtractError("[thresholds] measures the input of a bidirectional pad, which needs [enable] and [data]")
    if settings["output"] not in pad.get("open", []):
        raise ExtractError(f"[thresholds] output {settings['output']} must be listed as open in the pad file")
    supply = pad["supplies"]["pins"].get(settings["supply"])
    if supply is None:
        raise ExtractError(f"[thresholds] supply {settings['supply']} is not a supply pin of the pad file")
    return {"node": deck.node(settings["output"]).lower(), "supply_v": corner.supplies_mv[supply] / 1000}


def measured_thresholds(arrays, job):
    """Vinl, Vinh and the crossings of half the supply of a corner from its threshold sweeps."""
    try:
        return thresholds.located(arrays, job["thresholds"]["supply_v"], job["corner"].name)
    except thresholds.ThresholdError as error:
        raise ExtractError(str(error)) from None


# Node voltages are kept at these shares of the loaded edges' windows, to find the node that sets the tail
PROBE_SHARES = (0.1, 0.2, 0.5, 1.0)


def probe_times(fixture):
    """Times after time zero at which every node voltage of a loaded edge is kept, or None."""
    if transient.RAMP_WAVEFORMS.get(fixture["edge"]) != f"{fixture['edge']}_{fixture['fixture']}":
        return None
    span = fixture["window_ns"] * 1e-9 - transient.TIME_ZERO_S
    return [share * span for share in PROBE_SHARES]


def open_session(job):
    """A session in the job's run folder with its deck loaded, and the times before and after the load."""
    from .session import Session

    started = time.monotonic()
    session = Session(job["run_dir"], job["corner"].name)
    session.load_osdi(job["osdi"])
    session.load(job["deck"])
    loaded = time.monotonic()
    progress(f"{job['corner'].name}: load {loaded - started:.0f} s")
    return session, started, loaded


def run_worker(job):
    """Simulate what the cache lacks of one corner in a fresh process, in one session."""
    corner = job["corner"]
    label = corner.name
    session, started, loaded = open_session(job)
    common = {"corner": label, "ngspice": session.version, "cores": len(os.sched_getaffinity(0)),
              "load_s": loaded - started}
    output = {}

    # refuse a pad that does not switch before any sweep
    if job["fixtures"]:
        mark = time.monotonic()
        levels = transient.switch_check(session, job["levels"], corner.vcc_mv / 1000, job["pad_node"],
                                        f"{label} switch check")
        common["switch_v"] = levels
        progress(f"{label}: switch check {time.monotonic() - mark:.1f} s, OUT low {levels['low']:.3f} V, "
                 f"OUT high {levels['high']:.3f} V into {transient.SWITCH_LOAD_OHM:g} ohm to Vcc/2")

    if "sweep" in job["run"]:
        mark = time.monotonic()
        curves, refined = sweep.run_corner(session, job["levels"], corner, job["spans"], tuple(job["spans"]))
        swept = time.monotonic()
        progress(f"{label}: sweeps {swept - mark:.0f} s")
        # every DC sweep runs before the first transient of the session
        varied = sensitivity.run(session, job["multipliers"], job["levels"]["z"], job["spans"], refined,
                                 f"{label} sensitivity")
        varied_arrays, varied_names = sensitivity.arrays(varied)
        scaled = time.monotonic()
        if varied:
            progress(f"{label}: {len(varied)} three-state sweeps with a scaled multiplier {scaled - swept:.0f} s")
        measured = {}
        if job["thresholds"]:
            sweep.set_levels(session, job["levels"]["z"])
            try:
                measured = thresholds.measure(session, "vdrive", corner.vcc_mv, job["thresholds"]["node"],
                                              job["thresholds"]["supply_v"], label)
            except thresholds.ThresholdError as error:
                raise ExtractError(str(error)) from None
            progress(f"{label}: threshold sweeps {time.monotonic() - scaled:.0f} s")
        measured_at = time.monotonic()
        capacitance = sweep.c_comp(session, job["levels"]["z"], job["vtyp_mv"], label)
        charge = transient.charge_ramp(session, job["levels"]["z"], job["vtyp_mv"], job["pad_node"],
                                       f"{label} three-state charge ramp")
        finished = time.monotonic()
        progress(f"{label}: C_comp by AC and charge {finished - measured_at:.0f} s")
        arrays = dict(varied_arrays, **measured)
        for mode, curve in curves.items():
            arrays[f"{mode}_mv"] = curve.voltage_mv
            arrays[f"{mode}_a"] = curve.current
        for name in ("time", "voltage", "current"):
            arrays[f"charge_{name}"] = charge[name]
        seconds = {"load": loaded - started, "sweeps": swept - mark, "c_comp": finished - measured_at,
                   "multipliers": scaled - swept}
        if measured:
            seconds["thresholds"] = measured_at - scaled
        meta = dict(common, c_comp=capacitance, refined_mv=refined, multipliers=varied_names,
                    points={mode: len(curve.voltage_mv) for mode, curve in curves.items()}, seconds=seconds)
        output["sweep"] = (arrays, meta)

    if "transient" in job["run"]:
        arrays = {}
        edges = {}
        seconds = {}
        for name, fixture in job["fixtures"].items():
            mark = time.monotonic()
            levels_from, levels_to = transient.edge_levels(job["levels"], fixture["edge"])
            what = f"{label} {transient.fixture_text(fixture)}"
            probes = probe_times(fixture)
            result = transient.fixture_edge(session, levels_from, levels_to, fixture, job["pad_node"], what, probes)
            for key in ("time", "voltage", "current"):
                arrays[f"{name}_{key}"] = result[key]
            if result["nodes"]:
                nodes = sorted(result["nodes"])
                arrays[f"{name}_probe_nodes"] = np.array(nodes)
                arrays[f"{name}_probe_v"] = np.array([result["nodes"][node] for node in nodes])
                arrays[f"{name}_probe_s"] = np.array(probes)
            edges[name] = {"v_start": result["v_start"], "v_end": result["v_end"], "points": len(result["time"])}
            seconds[name] = time.monotonic() - mark
            progress(f"{label}: {transient.fixture_text(fixture)} {seconds[name]:.0f} s, "
                     f"{len(result['time'])} points")
        output["transient"] = (arrays, dict(common, edges=edges, seconds=seconds))

    session.close()
    for meta in (part[1] for part in output.values()):
        meta["max_rss_kb"] = max_rss_kb()
    return output


def progress(text):
    print(text, flush=True)


def max_rss_kb():
    import resource

    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss


PARTS = ("sweep", "transient")


def simulate(jobs, raw_dir, workers, parts=PARTS, worker=None):
    """Return cached or fresh sweeps and transients of every job, simulating the misses in parallel."""
    results = {}
    misses = []
    for job in jobs:
        column = job["corner"].column
        results[column] = {}
        job["run"] = []
        for part in parts:
            if part not in job["keys"]:
                continue
            hit = cache.load(raw_dir, job["keys"][part])
            if hit is None:
                job["run"].append(part)
            else:
                results[column][part] = (hit[0], dict(hit[1], cached=True))
        if job["run"]:
            misses.append(job)
    if misses:
        # start the widest sweeps first, so that the slowest corner does not run last alone
        misses.sort(key=lambda job: -("sweep" in job["run"]) * sum(high - low for low, high in job["spans"].values()))
        context = multiprocessing.get_context("spawn")
        with context.Pool(processes=min(workers, len(misses)), maxtasksperchild=1) as pool:
            outputs = pool.map(worker or run_worker, misses, chunksize=1)
        for job, output in zip(misses, outputs):
            for part, (arrays, meta) in output.items():
                meta["cached"] = False
                cache.store(raw_dir, job["keys"][part], arrays, meta)
                results[job["corner"].column][part] = (arrays, meta)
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


def write_checked(model, ibs_path, written_path):
    """Write a model, read it back through the strict parser, and keep the model as written beside it."""
    from .ibis.model import model_to_json
    from .ibis.parse import IbisParseError, read_ibs
    from .ibis.write import write_ibs

    write_ibs(model, ibs_path)

    # read the file back through the strict parser before anything else may use it
    try:
        read_ibs(ibs_path)
    except IbisParseError as error:
        ibs_path.unlink(missing_ok=True)
        raise ExtractError(f"the strict parser refuses the written model, so it was removed: {error}") from None
    written_path.write_text(model_to_json(model))


def run(pad_path, build="build", netlist_config="netlist.toml", workers=None, log=print):
    """Extract one pad into BUILD/ibis/CELL.ibs with its report; return the report dict."""
    from . import ramp, report, structures, subtract, tables
    from . import summary as regression
    from .ibis import assemble

    pad = corners.load_pad(pad_path)
    if corners.has_models(pad):
        from . import input_models

        return input_models.run(pad_path, build, netlist_config, workers, log)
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

    columns = corners.read_corners(pad_path)
    netlist_path, subckt_count = netlist.prepare(cell, netlist_config, build / "netlist", kits.of_pad(pad),
                                                 source=netlist_source(pad, pad_path))
    log(f"netlist: {netlist_path} with {subckt_count} subcircuits")
    multipliers = sensitivity.plan(netlist_path, cell, netlist_config)
    vtyp_mv = columns["typ"].vcc_mv
    vcc_all = [corner.vcc_mv for corner in columns.values()]
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, vcc_all)
    jobs = [corner_job(pad_path, pad, corner, vtyp_mv, vcc_all, netlist_path, build, multipliers)
            for corner in columns.values()]
    timings["prepare"] = time.monotonic() - started

    # simulate what the cache does not hold
    log(f"simulation: {len(jobs)} corners, {workers or worker_count()} workers")
    mark = time.monotonic()
    results = simulate(jobs, build / "raw", workers or worker_count())
    timings["simulate"] = time.monotonic() - mark
    for column, parts in results.items():
        for part, (arrays, meta) in parts.items():
            state = "cached" if meta["cached"] else "simulated"
            log(f"  {column} ({meta['corner']}) {part}s: {state}")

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
        excluded = vt_playback.excluded_columns(pad, columns)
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
    playback_dir = build / "extract" / cell
    playback_dir.mkdir(parents=True, exist_ok=True)
    for column, corner in columns.items():
        np.savez(playback_dir / f"{corner.name}.npz", **results[column]["sweep"][0])
        simulated = playback_dir / f"{corner.name}{waveforms.SIMULATED_SUFFIX}"
        simulated.unlink(missing_ok=True)
        if column in waves:
            np.savez(simulated, **waveforms.simulated_arrays(waves[column]))

    mark = time.monotonic()
    substitutions = netlist.applied(netlist_path, kits.of_pad(pad), netlist_config)

    # measured input thresholds take the place of Liberty's vil and vih
    thresholds_found = {job["corner"].column: measured_thresholds(results[job["corner"].column]["sweep"][0], job)
                        for job in jobs if job["thresholds"]}
    written_columns = {column: dataclasses.replace(corner, vinl=thresholds_found[column]["vinl"],
                                                   vinh=thresholds_found[column]["vinh"])
                       if column in thresholds_found else corner for column, corner in columns.items()}
    model = assemble.ibis_model(pad, written_columns, table_set, results, netlist_path, ramps, substitutions, moved,
                                vt, left_out, thresholds_found)
    summary = report.extraction_summary(pad, columns, corner_tables, table_set, results, timings, ramps, charge)
    if thresholds_found:
        summary["thresholds"] = {columns[column].name: dict(entry, liberty_vil=columns[column].vinl,
                                                            liberty_vih=columns[column].vinh)
                                 for column, entry in thresholds_found.items()}
    summary["waveforms"] = waveforms.record(waves, ends, vt, left_out, columns)
    summary["waveforms"]["tail"] = waveforms.tail_record(waves, results, columns)
    summary["piecewise"] = report.piecewise_record(differences, spans)
    summary["structures"] = found
    summary["sensitivity"] = moved
    summary["substitutions"] = substitutions
    summary["models"] = pad.get("models", "kit")
    write_checked(model, ibs_path, build / "ibis" / f"{cell}.written.json")
    timings["write"] = time.monotonic() - mark
    timings["total"] = time.monotonic() - started
    summary["seconds"] = timings
    report.write_summary(summary, build / "ibis" / f"{cell}.report.json")
    log(f"wrote {ibs_path}")

    # publish the regression summaries once every corner has its model
    entries = {}
    for job in jobs:
        corner = job["corner"]
        entries[corner.name] = regression.record(
            cell, corner, corner_tables[corner.column], vtyp_mv, vlow_mv, job["inputs"], job["settings"],
            results[corner.column]["sweep"][1]["ngspice"], regression.written_rows(table_set, corner.column),
            waveforms=waveforms.summary_entries(waves.get(corner.column)))
    regression.publish(entries, summary_dir)
    log(f"wrote {len(entries)} summaries to {summary_dir}")

    # name every waveform left out on the last lines
    for column, name, reason in left_out:
        log(f"left out of the V-t tables: {columns[column].name} {transient.fixture_text(fixtures[column][name])}: {reason}")
    return summary
