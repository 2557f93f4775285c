"""Transients with the kit's diode transit time scaled"""

import json
import time
from pathlib import Path

from ..kit import corners, kits, netlist
from ..extract import transient, waveforms
from ..extract.job import corner_job, netlist_source
from .timestep import moved_share

# The copy row's tt = 0 is compared with a hundredth of the kit's own transit time
SCALE = 0.01


class DiodeCheckError(Exception):
    pass


def run(pad_path, build="build", corner_name="typ", netlist_config="netlist.toml", log=print):
    """Every waveform of a corner again with the copied diodes at a hundredth of the kit's tt.

    The difference from the extraction's own waveforms (tt = 0) is given in shares of each swing. A
    transient that does not run is recorded with what ngspice printed, not retried.
    """
    from ..spice.session import Session, SimulationError

    started = time.monotonic()
    pad_path, build = Path(pad_path).resolve(), Path(build).resolve()
    pad = corners.load_pad(pad_path)
    kit = kits.of_pad(pad)
    rows = netlist.kit_rows(netlist.load_config(netlist_config), "copy", kit)
    if not rows:
        raise DiodeCheckError(f"kit {kit['name']} has no copy row to compare")
    columns = corners.read_corners(pad_path)
    matches = [corner for corner in columns.values() if corner.name == corner_name]
    if len(matches) != 1:
        raise DiodeCheckError(f"corner {corner_name} is not a column of {pad_path}")
    corner = matches[0]
    folder = build / "diode" / pad["cell"] / corner.name
    netlist_path, _ = netlist.prepare(pad["cell"], netlist_config, folder / "netlist", kit,
                                      source=netlist_source(pad, pad_path), copy_scale=SCALE)
    vtyp_mv = columns["typ"].vcc_mv
    job = corner_job(pad_path, pad, corner, vtyp_mv, [c.vcc_mv for c in columns.values()], netlist_path,
                             build)
    names = list(job["fixtures"])
    try:
        own = waveforms.read_simulated(build / "extract" / pad["cell"] / f"{corner.name}{waveforms.SIMULATED_SUFFIX}",
                                       names)
    except waveforms.WaveformError as error:
        raise DiodeCheckError(str(error)) from None

    # the extraction's fixtures with the scaled copy, in one session
    session = Session(folder, f"diode {corner.name}")
    found = {}
    problem = None
    try:
        session.load_osdi(job["osdi"])
        session.load(job["deck"])
        for name, fixture in job["fixtures"].items():
            mark = time.monotonic()
            levels_from, levels_to = transient.edge_levels(job["levels"], fixture["edge"])
            result = transient.fixture_edge(session, levels_from, levels_to, fixture, job["pad_node"],
                                            f"diode {corner.name} {name}")
            time_s, voltage = transient.waveform_part(result["time"], result["voltage"])
            own_time, own_voltage, v_start, v_end = own[name]
            share, at = moved_share(own_time, own_voltage, time_s, voltage, abs(v_end - v_start))
            found[name] = {"share": share, "at_ns": at * 1e9, "seconds": time.monotonic() - mark}
            log(f"diode {corner.name}: {transient.fixture_text(fixture)} differs by {100 * share:.2g} % of its "
                f"swing at {at * 1e9:.2f} ns")
    except (SimulationError, transient.TransientError) as error:
        problem = str(error)
        log(f"diode {corner.name}: the transients with tt scaled by {SCALE:g} did not run: {problem}")
    session.close()
    record = {"corner": corner.name, "scale": SCALE, "rows": [row["name"] for row in rows], "waveforms": found,
              "problem": problem, "ngspice": session.version, "seconds": time.monotonic() - started,
              "worst": max((entry["share"] for entry in found.values()), default=None)}
    (folder / "diode.json").write_text(json.dumps(record, indent=1) + "\n")
    return record
