"""Liberty characterisation of the signal pads"""

import math
import os
import time
from pathlib import Path

import numpy as np

from ..kit import kits, netlist
from ..spice import cache, deck
from ..spice.crossing import crossing
from .job import progress

# Delays from 50 % to 50 % of each pin's own supply, slews from 10 % to 90 %
DELAY_SHARE = 0.5
SLEW_SHARES = (0.1, 0.9)

# An edge has settled when its output is within this share of the swing from the rail
SETTLE_SHARE = 0.02
WINDOW_TRIES = 5
FIRST_EDGE_NS = 0.5
FLOOR_WINDOW_NS = 3.0
SETTLE_FACTOR = 3.0
STEPS_A_WINDOW = 100
PAD_STEPS_A_WINDOW = 60
LEAST_STEP_PS = 2.0

# The enabled output is held at the other rail until just before its enable edge
RELEASE_NS = 0.1

# Pin capacitance: charge over swing on a slow ramp of the whole swing
CAPACITANCE_RAMP_NS = 10.0
CAPACITANCE_HOLD_NS = 2.0

# An edge of the pad runs at reltol = 1e-3, as signoff's own arc runs do. An edge of the core output
# keeps the sweeps' 1e-4, because its slews of tens of ps moved by up to 7 % at 1e-3.
SETTINGS = dict(deck.SETTINGS)
PAD_RELTOL = "1e-3"

KINDS = ("in", "out", "triout", "inout")


class CharacteriseError(Exception):
    pass


def library_settings(kit):
    settings = kit.get("library")
    if not isinstance(settings, dict):
        raise CharacteriseError(f"kit {kit['name']} has no [library] section, so no Liberty can be written")
    for key in ("name", "lef", "pins", "supplies", "voltage_groups", "core_transition_ns", "pad_transition_ns",
                "output_load_pf", "points", "cells"):
        if key not in settings:
            raise CharacteriseError(f"kit {kit['name']}: [library] has no {key}")
    for cell in settings["cells"]:
        if cell.get("kind") not in KINDS:
            raise CharacteriseError(f"kit {kit['name']}: cell {cell.get('name')} has the kind {cell.get('kind')!r}, "
                                    f"not one of {', '.join(KINDS)}")
        if cell["kind"] != "in" and ("pad_load_pf" not in cell or "settle_ns_per_pf" not in cell):
            raise CharacteriseError(f"kit {kit['name']}: cell {cell['name']} drives the pad and needs pad_load_pf "
                                    f"and settle_ns_per_pf")
    return settings


def grid(span, points, spacing):
    """Points from the first to the last of a span, evenly on a log or a linear axis, to 4 digits."""
    low, high = float(span[0]), float(span[1])
    if not 0 < low < high or points < 2:
        raise CharacteriseError(f"the span {span} cannot hold {points} points")
    if spacing == "log":
        values = np.exp(np.linspace(math.log(low), math.log(high), points))
    else:
        values = np.linspace(low, high, points)
    return [float(f"{value:.4g}") for value in values]


def cell_arcs(cell, settings):
    """Every arc of a cell: related pin, output pin, timing type, and the input and load grids."""
    pins = settings["pins"]
    points = settings["points"]
    core = grid(settings["core_transition_ns"], points, "log")
    pad_edges = grid(settings["pad_transition_ns"], points, "log")
    if settings.get("pad_transition_midpoints"):
        pad_edges = sorted(pad_edges + [float(f"{(low + high) / 2:.4g}") for low, high in zip(pad_edges, pad_edges[1:])])
    arcs = []
    if cell["kind"] in ("out", "triout", "inout"):
        loads = grid(cell["pad_load_pf"], points, "linear")
        arcs.append({"name": f"{pins['data']}_to_{pins['pad']}", "related": pins["data"], "pin": pins["pad"],
                     "pad": pins["pad"], "input_rises": "with_output",
                     "type": "combinational", "transitions": core, "loads": loads})
    if cell["kind"] in ("triout", "inout"):
        arcs.append({"name": f"{pins['enable']}_to_{pins['pad']}", "related": pins["enable"], "pin": pins["pad"],
                     "pad": pins["pad"], "input_rises": "always",
                     "type": "three_state_enable", "transitions": core, "loads": loads})
    if cell["kind"] in ("in", "inout"):
        loads = grid(settings["output_load_pf"], points, "linear")
        arcs.append({"name": f"{pins['pad']}_to_{pins['output']}", "related": pins["pad"], "pin": pins["output"],
                     "pad": pins["pad"], "input_rises": "with_output",
                     "type": "combinational", "transitions": pad_edges, "loads": loads})
    return arcs


def input_pins(cell, settings):
    pins = settings["pins"]
    return {"in": [], "out": [pins["data"]], "triout": [pins["data"], pins["enable"]],
            "inout": [pins["data"], pins["enable"]]}[cell["kind"]]


def pin_supply(pin, settings, corner):
    """The supply in volts of a signal pin's own domain."""
    supplies = settings["supplies"]
    name = supplies["pad"] if pin == settings["pins"]["pad"] else supplies["core"]
    return corner.supplies_mv[name] / 1000


def render(cell, settings, corner, netlist_path, models):
    """The cell's deck at one corner, every input a PWL source and every output a load capacitor."""
    ports = netlist.subckt_ports(netlist_path, cell["name"])
    supplies = settings["supplies"]
    pins = settings["pins"]
    supply_lines = []
    for role in ("core", "core_ground", "pad", "pad_ground"):
        name = supplies[role]
        volts = corner.supplies_mv[name] / 1000 if name in corner.supplies_mv else 0.0
        supply_lines.append(f"Vsupply_{name} {deck.node(name)} 0 dc {volts:g}")
    inputs = [f"Vin_{pin} {deck.node(pin)} 0 dc 0 pwl(0 0 1 0)" for pin in input_pins(cell, settings)]
    loads = [f"Cload_{pins['pad']} {deck.node(pins['pad'])} 0 1p"]
    if pins["output"] in ports:
        loads.append(f"Cload_{pins['output']} {deck.node(pins['output'])} 0 0.1p")
    known = {supplies[role] for role in supplies} | set(input_pins(cell, settings)) | {pins["pad"], pins["output"]}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise CharacteriseError(f"{cell['name']}: the ports {', '.join(unknown)} are neither supplies nor pins of "
                                f"the [library] section")
    return deck.template("liberty.spice").substitute(
        cell=cell["name"], corner=corner.name, models=models, netlist=netlist_path, temp=f"{corner.temp:g}",
        reltol=SETTINGS["reltol"], gmin=SETTINGS["gmin"], trtol=SETTINGS["trtol"],
        supplies="\n".join(supply_lines), inputs="\n".join(inputs) or "* none", pad_node=deck.node(pins["pad"]),
        loads="\n".join(loads), ports=" ".join(deck.node(port) for port in ports))


def pwl(points):
    return " ".join(f"{seconds:.6e} {volts:.6f}" for seconds, volts in points)


def edge_window_ns(cell, arc, transition_ns, load_pf):
    """First window of an edge: its input ramp, then the settling that the load asks for."""
    ramp = transition_ns / (SLEW_SHARES[1] - SLEW_SHARES[0])
    if "settle_ns_per_pf" not in cell or arc["pin"] != arc["pad"]:
        settle = FLOOR_WINDOW_NS
    else:
        settle = max(FLOOR_WINDOW_NS, SETTLE_FACTOR * cell["settle_ns_per_pf"] * load_pf)
    return ramp + settle


def point_plan(cell, settings, corner, arc, direction, transition_ns, load_pf, window_ns):
    """Sources, switch and load of the transient of one edge, which starts from the DC operating point."""
    pins = settings["pins"]
    ramp = transition_ns / (SLEW_SHARES[1] - SLEW_SHARES[0]) * 1e-9
    window = window_ns * 1e-9
    first = FIRST_EDGE_NS * 1e-9
    release = RELEASE_NS * 1e-9
    core_v = corner.supplies_mv[settings["supplies"]["core"]] / 1000
    pad_v = corner.supplies_mv[settings["supplies"]["pad"]] / 1000
    rising = direction == "rise"
    sources = {pin: [(0, 0.0)] for pin in input_pins(cell, settings)}
    switch = [(0, 0.0)]
    pad_source = [(0, 0.0)]
    loads = {pins["pad"]: 1e-12}
    if cell["kind"] in ("in", "inout"):
        loads[pins["output"]] = 0.1e-12

    def edge(low, high):
        start, end = (low, high) if rising else (high, low)
        return [(0, start), (first, start), (first + ramp, end)]

    if arc["type"] == "combinational" and arc["related"] == pins["data"]:
        # data moves with the driver enabled
        sources[pins["data"]] = edge(0.0, core_v)
        if pins["enable"] in sources:
            sources[pins["enable"]] = [(0, core_v)]
        loads[pins["pad"]] = load_pf * 1e-12
    elif arc["type"] == "three_state_enable":
        # the pad is held at the other rail, released, and the enable ramps up
        sources[pins["enable"]] = [(0, 0.0), (first, 0.0), (first + ramp, core_v)]
        sources[pins["data"]] = [(0, core_v if rising else 0.0)]
        switch = [(0, 1.0), (first - release, 1.0), (first - release + 1e-12, 0.0)]
        pad_source = [(0, 0.0 if rising else pad_v)]
        loads[pins["pad"]] = load_pf * 1e-12
    else:
        # the pad is driven as an input through the closed switch, any driver off
        switch = [(0, 1.0)]
        pad_source = edge(0.0, pad_v)
        loads[pins["output"]] = load_pf * 1e-12
    # an edge of the pad takes the pad's reltol and fewer steps a window; its slews are hundreds of ps
    steps = PAD_STEPS_A_WINDOW if arc["pin"] == pins["pad"] else STEPS_A_WINDOW
    step = max(LEAST_STEP_PS * 1e-12, window / steps)
    reltol = PAD_RELTOL if arc["pin"] == pins["pad"] else SETTINGS["reltol"]
    return {"sources": sources, "switch": switch, "pad_source": pad_source, "loads": loads, "reltol": reltol,
            "start_s": first,
            "ramp_s": ramp, "window_s": window, "stop_s": first + ramp + window, "step_s": step}


def apply_plan(session, plan, settings):
    session.command(f"option reltol={plan.get('reltol', SETTINGS['reltol'])}")
    for pin, points in plan["sources"].items():
        session.command(f"alter @vin_{deck.node(pin).lower()}[pwl] = [ {pwl(points)} ]")
    session.command(f"alter @vpadswitch[pwl] = [ {pwl(plan['switch'])} ]")
    session.command(f"alter @vpadsource[pwl] = [ {pwl(plan['pad_source'])} ]")
    for pin, farads in plan["loads"].items():
        session.command(f"alter cload_{deck.node(pin).lower()} = {farads:.6e}")


def measure_edge(time_s, input_v, output_v, start, end, direction, input_rising, input_supply, output_supply,
                 what):
    """Delay, slew and settling of one edge between its start and the end of its window."""
    inside = (time_s >= start) & (time_s <= end)
    if np.count_nonzero(inside) < 3:
        raise CharacteriseError(f"{what}: the transient holds fewer than 3 points in the edge's window")
    times, inputs, outputs = time_s[inside], input_v[inside], output_v[inside]
    rising = direction == "rise"
    t_in = crossing(times, inputs, DELAY_SHARE * input_supply, input_rising)
    t_out = crossing(times, outputs, DELAY_SHARE * output_supply, rising)
    low = crossing(times, outputs, SLEW_SHARES[0 if rising else 1] * output_supply, rising)
    high = crossing(times, outputs, SLEW_SHARES[1 if rising else 0] * output_supply, rising)
    rail = output_supply if rising else 0.0
    settled = abs(outputs[-1] - rail) <= SETTLE_SHARE * output_supply
    found = None not in (t_in, t_out, low, high)
    return {"delay_s": (t_out - t_in) if found else None, "slew_s": (high - low) if found else None,
            "settled": bool(settled and found), "end_v": float(outputs[-1])}


def run_edge(session, cell, settings, corner, arc, direction, transition_ns, load_pf, what):
    """One edge of a grid point from DC, with the window doubled until the output has crossed and settled."""
    window = edge_window_ns(cell, arc, transition_ns, load_pf)
    input_node = deck.node(arc["related"]).lower()
    output_node = deck.node(arc["pin"]).lower()
    input_supply = pin_supply(arc["related"], settings, corner)
    output_supply = pin_supply(arc["pin"], settings, corner)
    input_rising = direction == "rise" or arc["input_rises"] == "always"
    for attempt in range(WINDOW_TRIES):
        plan = point_plan(cell, settings, corner, arc, direction, transition_ns, load_pf, window)
        apply_plan(session, plan, settings)
        vectors = session.run_analysis(f"tran {plan['step_s']:.4e} {plan['stop_s']:.6e} 0 {plan['step_s']:.4e}",
                                       f"{what} {direction}", ["time", input_node, output_node])
        found = measure_edge(vectors["time"], vectors[input_node], vectors[output_node], 0.0, plan["stop_s"],
                             direction, input_rising, input_supply, output_supply, f"{what} {direction}")
        if found["settled"]:
            return found, plan, attempt
        window *= 2
    raise CharacteriseError(f"{what}: the output did not cross and settle in a window of {window / 2:.1f} ns on "
                            f"the {direction} edge (it ends at {found['end_v']:.3f} V), after {WINDOW_TRIES} tries")


def run_point(session, cell, settings, corner, arc, transition_ns, load_pf, what):
    """Both edges of one grid point, each in its own transient from the DC operating point."""
    results, plans, tries = {}, {}, {}
    for direction in ("rise", "fall"):
        results[direction], plans[direction], tries[direction] = run_edge(
            session, cell, settings, corner, arc, direction, transition_ns, load_pf, what)
    return results, plans, tries


def capacitance_plan(settings, corner, pin):
    """A slow ramp of one input pin up and back down, for its charge over the swing."""
    supply = pin_supply(pin, settings, corner)
    ramp = CAPACITANCE_RAMP_NS * 1e-9
    hold = CAPACITANCE_HOLD_NS * 1e-9
    points = [(0, 0.0), (hold, 0.0), (hold + ramp, supply), (2 * hold + ramp, supply),
              (2 * hold + 2 * ramp, 0.0), (3 * hold + 2 * ramp, 0.0)]
    return points, {"rise": (hold, hold + ramp), "fall": (2 * hold + ramp, 2 * hold + 2 * ramp)}, supply


def capacitance_setup(cell, settings, corner, pin):
    """The sources of a pin's slow ramp, the source whose charge is taken, and the spans of both ramps.

    A three-state or bidirectional pad is ramped with its driver off.
    """
    pins = settings["pins"]
    points, spans, supply = capacitance_plan(settings, corner, pin)

    # hold the pad at 0 V through the switch while a core pin ramps, because with the driver off and
    # the switch open only reverse-biased junctions tie it, and the operating point fails
    plan = {"sources": {name: [(0, 0.0)] for name in input_pins(cell, settings)}, "switch": [(0, 1.0)],
            "pad_source": [(0, 0.0)], "loads": {pins["pad"]: 1e-18}}
    if cell["kind"] in ("in", "inout"):
        plan["loads"][pins["output"]] = 1e-18
    if pin == pins["pad"]:
        plan["pad_source"] = points
        source = "vpadsource"
    else:
        plan["sources"][pin] = points
        source = f"vin_{deck.node(pin).lower()}"
    plan["stop_s"] = points[-1][0]
    plan["step_s"] = CAPACITANCE_RAMP_NS * 1e-9 / STEPS_A_WINDOW
    return plan, source, spans, supply


def capacitance(session, cell, settings, corner, pin, what):
    """Rise, fall and mean capacitance of an input pin, as the charge drawn over its swing on a slow ramp."""
    plan, source, spans, supply = capacitance_setup(cell, settings, corner, pin)
    apply_plan(session, plan, settings)
    vectors = session.run_analysis(f"tran {plan['step_s']:.4e} {plan['stop_s']:.6e} 0 {plan['step_s']:.4e}", what,
                                   ["time", f"{source}#branch"])
    found = {}
    for direction, (start, end) in spans.items():
        inside = (vectors["time"] >= start) & (vectors["time"] <= end)
        charge = -np.trapezoid(vectors[f"{source}#branch"][inside], vectors["time"][inside])
        found[direction] = abs(charge) / supply
    found["mean"] = (found["rise"] + found["fall"]) / 2
    if not all(value > 0 and math.isfinite(value) for value in found.values()):
        raise CharacteriseError(f"{what}: the charge over the swing gave {found}")
    return found


# A disabled pad must draw less than this at either rail, so that it follows a weak pull
FLOAT_LIMIT_A = 1e-6
FLOAT_ANALYSIS = "tran 1e-10 1e-9"


def disabled_currents(session, cell, settings, corner, what):
    """Pad current with the driver off at 0 V and at the pad supply, with c2p low and high."""
    pins = settings["pins"]
    core_v = corner.supplies_mv[settings["supplies"]["core"]] / 1000
    pad_v = corner.supplies_mv[settings["supplies"]["pad"]] / 1000
    found = {}
    for data in (0.0, core_v):
        for pad in (0.0, pad_v):
            plan = {"sources": {pins["data"]: [(0, data)], pins["enable"]: [(0, 0.0)]}, "switch": [(0, 1.0)],
                    "pad_source": [(0, pad)], "loads": {pins["pad"]: 1e-12}}
            if cell["kind"] == "inout":
                plan["loads"][pins["output"]] = 1e-13
            apply_plan(session, plan, settings)

            # a short transient of constant sources, because ngspice's op command meets a singular matrix
            # in some of these states where the transient's own operating point does not
            vectors = session.run_analysis(FLOAT_ANALYSIS, f"{what} with {pins['data']} at {data:g} V and the pad "
                                           f"at {pad:g} V", ["time", "vpadsource#branch"])
            found[f"{pins['data']} {data:g} V, pad {pad:g} V"] = float(-vectors["vpadsource#branch"][-1])
    return found


def check_floating(currents, what):
    """Refuse a disabled pad that draws FLOAT_LIMIT_A or more at any state."""
    worst = max(currents, key=lambda name: abs(currents[name]))
    if abs(currents[worst]) >= FLOAT_LIMIT_A:
        raise CharacteriseError(f"{what}: the disabled pad draws {currents[worst] * 1e6:.3g} uA with {worst}, "
                                f"{FLOAT_LIMIT_A * 1e6:g} uA or more, so it does not float")
    return worst


def point_key(common, cell, arc, transition_ns, load_pf, plans):
    return cache.key(dict(common, kind="liberty point", cell=cell["name"],
                          arc={key: arc[key] for key in ("name", "type", "related", "pin", "input_rises")},
                          transition_ns=transition_ns, load_pf=load_pf,
                          plans=[{key: plan[key] for key in ("sources", "switch", "pad_source", "loads", "reltol",
                                                             "step_s", "stop_s")} for plan in plans],
                          measure=[DELAY_SHARE, SLEW_SHARES, SETTLE_SHARE, WINDOW_TRIES]))[0]


def capacitance_key(common, cell, settings, corner, pin):
    plan, source, spans, supply = capacitance_setup(cell, settings, corner, pin)
    return cache.key(dict(common, kind="liberty capacitance", cell=cell["name"], pin=pin, plan=plan, source=source,
                          spans=spans, supply=supply))[0]


def cell_job(cell, settings, corner, kit, netlist_path, build):
    """Everything one worker needs for a cell at a corner, with the cache key of every point."""
    models = "\n".join(f'.lib "{kits.expand(library)}" {section}' for library, section in kits.library_lines(kit, corner))
    netlist_text = str(Path(netlist_path).resolve())
    text = render(cell, settings, corner, netlist_text, models)
    keyed = text.replace(netlist_text, "PREPARED_NETLIST")
    for library, _ in kit["models"]["sections"]:
        name = f"{kit['models']['folder']}/{library}"
        keyed = keyed.replace(str(kits.expand(name)), name)
    inputs = {"models": {}, "netlist": cache.file_hash(netlist_path), "ngspice_library": cache.file_hash(cache.ngspice_library())}
    for library, path, section in [(library, kits.expand(library), section)
                                   for library, section in kits.library_lines(kit, corner)]:
        for file in cache.lib_section_files(path, section):
            inputs["models"][os.path.relpath(file, Path(path).parent)] = cache.file_hash(file)
    osdi = {name: cache.file_hash(path) for name, path in kits.osdi_files(kit)}
    common = {"models": inputs["models"], "netlist": inputs["netlist"], "deck": keyed, "settings": SETTINGS,
              "ngspice": inputs["ngspice_library"], "osdi": osdi, "corner": corner.name}
    points = []
    for arc in cell_arcs(cell, settings):
        for transition_ns in arc["transitions"]:
            for load_pf in arc["loads"]:
                window = edge_window_ns(cell, arc, transition_ns, load_pf)
                plans = [point_plan(cell, settings, corner, arc, direction, transition_ns, load_pf, window)
                         for direction in ("rise", "fall")]
                points.append({"arc": arc, "transition_ns": transition_ns, "load_pf": load_pf,
                               "key": point_key(common, cell, arc, transition_ns, load_pf, plans)})
    capacitances = [{"pin": pin, "key": capacitance_key(common, cell, settings, corner, pin)}
                    for pin in capacitance_pins(cell, settings)]
    floating = None
    if cell["kind"] in ("triout", "inout"):
        floating = cache.key(dict(common, kind="liberty disabled pad", cell=cell["name"], analysis=FLOAT_ANALYSIS,
                                  limit=FLOAT_LIMIT_A))[0]
    return {"cell": cell, "settings": settings, "corner": corner, "deck": text, "points": points,
            "capacitances": capacitances, "floating": floating,
            "osdi": [str(path) for _, path in kits.osdi_files(kit)],
            "run_dir": str(Path(build).resolve() / "run" / "liberty" / cell["name"] / corner.name),
            "raw": str(Path(build).resolve() / "raw" / "liberty")}


def capacitance_pins(cell, settings):
    """Input pins that carry a capacitance: the core inputs, and the pad where it is an input or three-state."""
    pins = input_pins(cell, settings)
    if cell["kind"] != "out":
        pins = pins + [settings["pins"]["pad"]]
    return pins


def run_job(job):
    """Simulate the points and capacitances of one cell and corner that the cache lacks."""
    from ..spice.session import Session

    cell, corner, settings = job["cell"], job["corner"], job["settings"]
    started = time.monotonic()
    results = {"points": {}, "capacitances": {}}
    missing = [point for point in job["points"] if cache.load(job["raw"], point["key"]) is None]
    missing_caps = [entry for entry in job["capacitances"] if cache.load(job["raw"], entry["key"]) is None]
    missing_float = job["floating"] is not None and cache.load(job["raw"], job["floating"]) is None
    simulated = 0
    if missing or missing_caps or missing_float:
        session = Session(job["run_dir"], f"liberty {cell['name']} {corner.name}")
        session.load_osdi(job["osdi"])
        session.load(job["deck"])

        # the currents of the disabled pad
        if missing_float:
            currents = disabled_currents(session, cell, settings, corner, f"{cell['name']} {corner.name} disabled pad")
            names = sorted(currents)
            cache.store(job["raw"], job["floating"], {"current_a": np.array([currents[name] for name in names])},
                        {"states": names})
        for point in missing:
            arc = point["arc"]
            what = (f"{cell['name']} {corner.name} {arc['name']} at {point['transition_ns']:g} ns and "
                    f"{point['load_pf']:g} pF")
            mark = time.monotonic()
            found, plans, tries = run_point(session, cell, settings, corner, arc, point["transition_ns"],
                                            point["load_pf"], what)
            figures = np.array([found["rise"]["delay_s"], found["rise"]["slew_s"], found["fall"]["delay_s"],
                                found["fall"]["slew_s"]])
            cache.store(job["raw"], point["key"], {"figures": figures},
                        {"window_ns": {direction: plan["window_s"] * 1e9 for direction, plan in plans.items()},
                         "tries": tries, "seconds": time.monotonic() - mark})
            simulated += 1
        for entry in missing_caps:
            found = capacitance(session, cell, settings, corner, entry["pin"],
                                f"{cell['name']} {corner.name} capacitance of {entry['pin']}")
            cache.store(job["raw"], entry["key"], {"capacitance": np.array([found["rise"], found["fall"]])}, {})
        session.close()
    for point in job["points"]:
        arrays, meta = cache.load(job["raw"], point["key"])
        results["points"][point["key"]] = (arrays["figures"].tolist(), meta)
    for entry in job["capacitances"]:
        arrays, _ = cache.load(job["raw"], entry["key"])
        results["capacitances"][entry["pin"]] = arrays["capacitance"].tolist()
    if job["floating"] is not None:
        arrays, meta = cache.load(job["raw"], job["floating"])
        results["floating"] = dict(zip(meta["states"], arrays["current_a"].tolist()))
        check_floating(results["floating"], f"{cell['name']} {corner.name}")
    seconds = time.monotonic() - started
    progress(f"liberty {cell['name']} {corner.name}: {simulated} of {len(job['points'])} transients simulated, "
             f"{seconds:.0f} s")
    return results


def characterise(jobs, workers):
    """Results of every job, simulated in parallel, the largest first."""
    import multiprocessing

    order = sorted(range(len(jobs)), key=lambda index: -len(jobs[index]["points"]))
    context = multiprocessing.get_context("spawn")
    with context.Pool(processes=max(1, min(workers, len(jobs))), maxtasksperchild=1) as pool:
        outputs = pool.map(run_job, [jobs[index] for index in order], chunksize=1)
    results = [None] * len(jobs)
    for index, output in zip(order, outputs):
        results[index] = output
    return results


def kit_corners(kit, settings):
    """The kit's three corners, with supplies and temperature from each corner's Liberty header."""
    from ..kit.corners import Corner, read_liberty_header

    folder = kits.expand(kit["liberty"]["folder"])
    first = settings["cells"][0]["name"]
    found = {}
    for column, entry in kit["corners"].items():
        path = folder / kits.liberty_name(kit, column, first)
        header = read_liberty_header(path, None, settings["pins"]["pad"], three_state=False, cell=first)
        supplies_mv = {name: round(volts * 1000) for name, volts in header["voltage_map"].items()}
        found[column] = Corner(column, entry["name"], entry["process"], path, header["temp"], supplies_mv,
                               supplies_mv[settings["supplies"]["pad"]], supplies_mv[settings["supplies"]["core"]],
                               math.nan, math.nan, "", str(entry.get("res", "")))
    return found


def run(kit_name, build="build", netlist_config="netlist.toml", workers=None, log=print):
    """Characterise every cell of the kit's [library] at every corner; the results by corner and cell."""
    kit = kits.load_kit(kit_name)
    settings = library_settings(kit)
    corners = kit_corners(kit, settings)
    build = Path(build)
    jobs = []
    for cell in settings["cells"]:
        netlist_path, _ = netlist.prepare(cell["name"], netlist_config, build / "netlist", kit)
        for corner in corners.values():
            jobs.append(cell_job(cell, settings, corner, kit, netlist_path, build))
    log(f"liberty {kit_name}: {len(settings['cells'])} cells at {len(corners)} corners, "
        f"{sum(len(job['points']) for job in jobs)} transients, {workers or cores()} workers")
    outputs = characterise(jobs, workers or cores())
    results = {corner.name: {} for corner in corners.values()}
    for job, output in zip(jobs, outputs):
        arcs = {}
        for point in job["points"]:
            figures, _ = output["points"][point["key"]]
            arcs.setdefault(point["arc"]["name"], {})[(point["transition_ns"], point["load_pf"])] = figures
        results[job["corner"].name][job["cell"]["name"]] = {"arcs": arcs, "capacitances": output["capacitances"],
                                                            "floating": output.get("floating")}
    return kit, settings, corners, results


def cores():
    """One worker a core that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))
