"""Ramp, fixture ends and C_comp against the transistor netlist"""

import json
import time
from pathlib import Path

import numpy as np

from ..kit.corners import read_corners
from ..spice import deck
from ..extract import ramp, sweep, transient
from .playback import bench_corner, column_tables, liberty_enable

# The check keeps its own copy of the IBIS ramp points and of its bounds, so that a fault in the
# extraction's measurement cannot move both sides of the comparison alike.
RAMP_POINTS = (0.2, 0.8)
RATE_SHARE = 0.05
END_SHARE = 0.02
C_COMP_SHARE = 0.10


class RampCheckError(Exception):
    pass


def measured_crossings(session, pad_node, levels, rising, what):
    """Crossing times of the pad at each level, by ngspice's own measure of the last transient."""
    direction = "rise" if rising else "fall"
    times = []
    for index, level in enumerate(levels):
        name = f"t_cross{index}"
        session.command(f"meas tran {name} when v({pad_node})={level:.6f} {direction}=1", check=False)
        plot = session.ngspice.plot(None, session.ngspice.last_plot)
        if name not in plot:
            raise RampCheckError(f"{what}: ngspice's measure found no {direction} through {level:.4g} V")
        value = float(np.real(np.asarray(plot[name].to_waveform(), dtype=complex))[0])
        if not np.isfinite(value):
            raise RampCheckError(f"{what}: ngspice's measure of {level:.4g} V is not finite")
        times.append(value)
    return times


def bench_figures(edges, written_c_comp, charge_c_comp):
    """Worst rate and end figures over the edges, and the C_comp figure.

    An edge whose written ramp is NA counts as a written rate of zero, so its rate figure fails
    at 1 / RATE_SHARE, and the edge is named.
    """
    end = []
    rate = []
    missing = []
    for edge, entry in edges.items():
        span = abs(entry["v_end"] - entry["v_start"])
        if span <= 0:
            raise RampCheckError(f"the {edge} edge has no DC range")
        end.append(abs(entry["v_tables"] - entry["v_end"]) / (END_SHARE * span))
        written = entry.get("written_v_per_s")
        if written is None:
            missing.append(edge)
            written = 0.0
        rate.append(abs(written / entry["measured_v_per_s"] - 1) / RATE_SHARE)
    if charge_c_comp <= 0:
        raise RampCheckError(f"the charge ramp gives C_comp {charge_c_comp:.4g} F")
    figures = {"rate_excess": max(rate), "end_excess": max(end),
               "c_comp_excess": abs(written_c_comp - charge_c_comp) / (C_COMP_SHARE * charge_c_comp)}
    return figures, missing


def run(corner_name, header, netlist_path, pad_path, build, run_dir, expect=None, osdi=()):
    """Re-simulate one corner's [Ramp], fixture ends and C_comp; return figures and details."""
    from ..spice.session import Session

    started = time.monotonic()
    header, netlist_path, pad_path, build, run_dir = (
        Path(path).resolve() for path in (header, netlist_path, pad_path, build, run_dir))
    pad, corner = bench_corner(corner_name, pad_path, expect)
    column = corner.column

    # the written model, read through the strict parser
    ibs_path = build / "ibis" / f"{pad['cell'].lower()}.ibs"
    if not ibs_path.is_file():
        raise RampCheckError(f"{ibs_path} does not exist; run the extraction first")
    tables, model = column_tables(ibs_path, column)
    if model.ramp is None:
        raise RampCheckError(f"{ibs_path} has no [Ramp]")
    written_c_comp = model.c_comp[column]

    # transistor side with the enable taken from Liberty
    enable = liberty_enable(corner, pad)
    levels = {mode: sweep.mode_levels(pad, corner, mode, enable) for mode in ("low", "high", "z")}
    fixtures = transient.ramp_fixtures(pad, corner)
    pad_node = deck.node(pad["pad"]).lower()
    text = deck.render(pad, corner, str(netlist_path), f'.include "{header}"', deck.sweep_drive(),
                       enable_pin=enable["pin"])
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "transistor.spice").write_text(text)
    session = Session(run_dir, f"ramp {corner.name}")
    session.load_osdi(osdi)
    session.load(text)
    loaded = time.monotonic()

    # static current of the charge ramp's span, swept before any transient
    vtyp_mv = read_corners(pad_path)["typ"].vcc_mv
    low_mv, high_mv = (round(1000 * volts) for volts in transient.charge_span(vtyp_mv))
    sweep.set_levels(session, levels["z"])
    static = sweep.pad_current(session, low_mv, high_mv, (high_mv - low_mv) // 2,
                               f"ramp {corner.name} static current")

    edges = {}
    for edge, fixture in fixtures.items():
        fixture = dict(fixture, r_load=model.ramp.r_load)
        what = f"ramp {corner.name} {edge} into {fixture['r_load']:g} ohm to {fixture['v_fixture']:g} V"
        levels_from, levels_to = transient.edge_levels(levels, edge)
        result = transient.fixture_edge(session, levels_from, levels_to, fixture, pad_node, what)
        v_start, v_end = result["v_start"], result["v_end"]
        swing = v_end - v_start
        marks = [v_start + share * swing for share in RAMP_POINTS]
        times = measured_crossings(session, pad_node, marks, swing > 0, what)
        measured = abs(marks[1] - marks[0]) / (times[1] - times[0])
        solved = ramp.load_line_end(tables, corner.vcc_mv, ramp.EDGE_MODE[edge], fixture["r_load"],
                                    fixture["v_fixture"])
        entry = {"v_start": v_start, "v_end": v_end, "v_tables": solved, "measured_v_per_s": measured,
                 "t_low": times[0], "t_high": times[1]}
        written = getattr(model.ramp, edge)[column]
        if written is not None:
            entry["written_v_per_s"] = written[0] / written[1]
        edges[edge] = entry

    # C_comp by the charge of a slow three-state ramp, less the static current
    charge = transient.charge_ramp(session, levels["z"], vtyp_mv, pad_node, f"ramp {corner.name} charge")
    if [round(1000 * volts) for volts in charge["span_v"]] != [low_mv, high_mv]:
        raise RampCheckError(f"ramp {corner.name}: the charge ramp spans {charge['span_v']} V, not the "
                             f"static sweep's {low_mv}..{high_mv} mV")
    session.close()

    def static_current(volts):
        return np.interp(np.asarray(volts) * 1000, static.voltage_mv, static.current)

    c_charge = ramp.charge_capacitance(charge["time"], charge["current"], charge["voltage"], static_current)
    finished = time.monotonic()

    figures, missing = bench_figures(edges, written_c_comp, c_charge)
    record = {"corner": corner.name, "column": column, "figures": figures, "edges": edges,
              "c_comp": {"written_f": written_c_comp, "charge_f": c_charge}, "missing_ramp": missing,
              "seconds": {"load": loaded - started, "simulation": finished - loaded},
              "ngspice": session.version}
    (run_dir / "ramp.json").write_text(json.dumps(record, indent=1) + "\n")
    return record

