"""The corner job of every pad"""

import multiprocessing
import os
import time
from pathlib import Path

import numpy as np

from ..kit import corners, kits
from ..spice import cache, deck
from . import sensitivity, sweep, thresholds, transient, trip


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


def corner_job(pad_path, pad, corner, vtyp_mv, vcc_all_mv, netlist_path, build, multipliers=None, settings=None):
    """Everything a worker needs for one corner of every model of a pad, with the cache keys of its parts.

    A driven pad is one model of three modes in the pad deck. A pad of several models, each of one
    mode, places one instance a model in one deck, and its arrays and figures carry each model's
    figure prefix.
    """
    settings = dict(settings or deck.SETTINGS)
    views = corners.model_views(pad)
    several = corners.has_models(pad)
    if multipliers is None:
        multipliers = {view["figure"]: [] for view in views} if several else []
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
    if several:
        text = deck.render_models(views, corner, netlist_text, models_line(pad, corner), settings=settings)
    else:
        text = deck.render(pad, corner, netlist_text, models_line(pad, corner), deck.sweep_drive(), settings=settings)

    keyed_deck = keyed(pad, text, netlist_text)
    inputs = job_inputs(pad, pad_path, corner, netlist_path, keyed_deck)
    common = common_key(inputs, keyed_deck, settings)

    # the [transients] table keys only the transients, so that a new window leaves the sweeps cached
    sweep_plan = {
        "spans": {mode: list(span) for mode, span in spans.items()},
        "coarse_mv": sweep.COARSE_MV, "fine_mv": sweep.FINE_MV,
        "refine_share": sweep.REFINE_SHARE,
        "bound": [sweep.BOUND_RELATIVE, sweep.BOUND_FLOOR_A],
        "c_comp_at_mv": vtyp_mv // 2,
        "charge_ramp": [transient.CHARGE_DELAY_NS, transient.CHARGE_RAMP_NS, transient.CHARGE_HOLD_NS,
                        transient.CHARGE_SPAN_SHARE, transient.CHARGE_STEP_PS],
        "multipliers": multipliers,
    }

    # A pad of several models keys its plan by its trip sweeps and the other pads by their modes and
    # levels, the two forms that their cached sweeps were stored under.
    trips = None
    kind = "sweeps"
    if several:
        output, half_v = trip_output(pad, corner)
        trips = {"step_mv": trip.STEP_MV, "nodes": {view["figure"]: output_node(view, output) for view in views},
                 "half_v": half_v}
        sweep_plan["trip"] = trips
        kind = "input model sweeps"
    else:
        sweep_plan.update(modes=list(modes), levels=levels)
    measured = threshold_plan(pad, corner)
    if measured:
        sweep_plan["thresholds"] = dict(measured, coarse_mv=thresholds.COARSE_MV, fine_tenths=thresholds.FINE_TENTHS,
                                        fine_span_mv=thresholds.FINE_SPAN_MV)
    keys = {"sweep": cache.key(dict(common, kind=kind, pad=pad_without(pad, *BENCH_TABLES), plan=sweep_plan))[0]}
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

    # every model with its probe and its multipliers; a driven pad's one model keeps the pad deck's names
    pad_node = deck.node(pad["pad"]).lower()
    if several:
        models = [{"figure": view["figure"], "name": view["model"], "probe": deck.model_probe(view),
                   "pad_node": deck.model_probe(view).pad_node, "multipliers": multipliers[view["figure"]]}
                  for view in views]
    else:
        models = [{"figure": "", "name": None, "probe": deck.Probe(), "pad_node": pad_node,
                   "multipliers": list(multipliers)}]
    return {"corner": corner, "spans": spans, "levels": levels, "fixtures": fixtures, "deck": text,
            "models": models, "several": several, "trip": trips, "inputs": inputs, "settings": settings,
            "pad_node": pad_node, "vtyp_mv": vtyp_mv, "keys": keys,
            "osdi": [str(path) for path in osdi_files(pad)], "thresholds": measured,
            "run_dir": str(Path(build) / "run" / pad["cell"] / corner.name)}


def threshold_plan(pad, corner):
    """The output node and its supply where a pad file asks for its input thresholds to be measured."""
    settings = pad.get("thresholds")
    if settings is None:
        return None
    if not isinstance(settings, dict) or any(key not in settings for key in ("output", "supply")):
        raise ExtractError("the pad file's [thresholds] needs output and supply")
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
    from ..spice.session import Session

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
        output["sweep"] = model_sweeps(session, job, common)
    if "transient" in job["run"]:
        output["transient"] = fixture_transients(session, job, common)

    session.close()
    for meta in (part[1] for part in output.values()):
        meta["max_rss_kb"] = max_rss_kb()
    return output


def model_sweeps(session, job, common):
    """I-V, scaled-multiplier, threshold and trip sweeps of every model, then C_comp by AC and by charge."""
    corner = job["corner"]
    label = corner.name
    levels = job["levels"]
    arrays = {}
    found = {}
    seconds = {"load": common["load_s"]}

    # every DC sweep of every model runs before the first transient of the session
    for model in job["models"]:
        tag = model["figure"]
        prefix = f"{tag}_" if tag else ""
        what = f"{label} {model['name']}" if tag else label
        mark = time.monotonic()
        curves, refined = sweep.run_corner(session, levels, corner, job["spans"], tuple(job["spans"]), model["probe"],
                                           what)
        swept = time.monotonic()
        varied = sensitivity.run(session, model["multipliers"], levels["z"], job["spans"], refined,
                                 f"{what} sensitivity", model["probe"])
        stored, names = sensitivity.arrays(varied)
        scaled = time.monotonic()
        progress(f"{what}: sweeps {swept - mark:.0f} s, {len(varied)} three-state sweeps with a scaled "
                 f"multiplier {scaled - swept:.0f} s")
        seconds[f"{prefix}sweeps"] = swept - mark
        seconds[f"{prefix}multipliers"] = scaled - swept
        if job["thresholds"]:
            stored.update(threshold_sweeps(session, job, model["probe"], what))
            seconds[f"{prefix}thresholds"] = time.monotonic() - scaled
        if job["trip"]:
            stored.update(trip_sweeps(session, job, model, what))
            seconds[f"{prefix}trips"] = time.monotonic() - scaled
        for mode, curve in curves.items():
            stored[f"{mode}_mv"] = curve.voltage_mv
            stored[f"{mode}_a"] = curve.current
        arrays.update({f"{prefix}{name}": value for name, value in stored.items()})
        found[tag] = {"refined_mv": refined, "multipliers": names,
                      "points": {mode: len(curve.voltage_mv) for mode, curve in curves.items()}}

    # C_comp by AC, then by the charge ramps, which are transients
    mark = time.monotonic()
    for model in job["models"]:
        what = f"{label} {model['name']}" if model["figure"] else label
        found[model["figure"]]["c_comp"] = sweep.c_comp(session, levels["z"], job["vtyp_mv"], what,
                                                        probe=model["probe"])
    for model in job["models"]:
        prefix = f"{model['figure']}_" if model["figure"] else ""
        what = f"{label} {model['name']}" if model["figure"] else label
        charge = transient.charge_ramp(session, levels["z"], job["vtyp_mv"], model["pad_node"],
                                       f"{what} three-state charge ramp", model["probe"])
        for name in ("time", "voltage", "current"):
            arrays[f"{prefix}charge_{name}"] = charge[name]
    seconds["c_comp"] = time.monotonic() - mark
    progress(f"{label}: C_comp by AC and charge of {len(job['models'])} models {seconds['c_comp']:.0f} s")

    # a pad of several models keys each figure by the model's prefix
    if job["several"]:
        figures = {name: {tag: entry[name] for tag, entry in found.items()}
                   for name in ("c_comp", "refined_mv", "multipliers")}
        figures["points"] = {tag: entry["points"]["z"] for tag, entry in found.items()}
    else:
        figures = found[""]
    return arrays, dict(common, **figures, seconds=seconds)


def threshold_sweeps(session, job, probe, what):
    """The pad swept up and down with the output off, for Vinl and Vinh."""
    sweep.set_levels(session, job["levels"]["z"])
    try:
        return thresholds.measure(session, probe.drive, job["corner"].vcc_mv, job["thresholds"]["node"],
                                  job["thresholds"]["supply_v"], what)
    except thresholds.ThresholdError as error:
        raise ExtractError(str(error)) from None


def trip_sweeps(session, job, model, what):
    """Trip points of one model: up from 0 V and back down from Vc."""
    vc_mv = job["corner"].vcc_mv
    drive = model["probe"].drive
    node = job["trip"]["nodes"][model["figure"]]
    arrays = {}
    for edge, (start, stop, step) in (("rising", (0, vc_mv, trip.STEP_MV)),
                                      ("falling", (vc_mv, 0, -trip.STEP_MV))):
        vectors = session.dc(drive, start, stop, step, f"{what} {edge} trip sweep", ["v-sweep", node])
        arrays[f"trip_{edge}_v"] = vectors["v-sweep"]
        arrays[f"trip_{edge}_out"] = vectors[node]
    session.command(f"alter {drive} dc = 0")
    return arrays


def fixture_transients(session, job, common):
    """Every fixture edge of a driven pad, with the node voltages of the loaded edges at their probe times."""
    label = job["corner"].name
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
    return arrays, dict(common, edges=edges, seconds=seconds)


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
