"""ivwatch command line"""

import argparse
import sys
import time
from pathlib import Path


def pad_file(name):
    """A pad by name under pads/, or a pad file given by its path."""
    path = Path(name) if name.endswith(".toml") else Path("pads") / f"{name}.toml"
    if not path.is_file():
        sys.exit(f"ivwatch: no pad file {path}")
    return path


def extract(arguments):
    from .extract import extraction, transient
    from .extract.job import ExtractError
    from .kit.corners import CornerError
    from .kit.netlist import NetlistError
    from .report import report
    from .spice.session import SimulationError

    try:
        summary = extraction.run(pad_file(arguments.pad), build=arguments.build, workers=arguments.workers)
    except (ExtractError, transient.TransientError, CornerError, NetlistError, SimulationError) as error:
        sys.exit(f"ivwatch: {error}")

    # the extraction's record beside the model
    record_path = Path(arguments.build) / "ibis" / f"{summary['cell']}.report.json"
    report.write_summary(summary, record_path)
    print(f"wrote {record_path}")
    if summary["kind"] == "input models":
        print_models(summary)
        return
    left_out = []
    for name, corner in summary["corners"].items():
        leak = f"{corner['data_leak']:.3g}" if summary["kind"] == "output" else "none (no data pin)"
        print(f"{name}: C_comp {corner['c_comp_f'] * 1e12:.3f} pF by AC, {corner['c_comp_charge_f'] * 1e12:.3f} pF "
              f"by charge, data leak {leak}, grid excess {corner['grid_excess']}")
        for edge, entry in corner["ramp"].items():
            if "error" in entry:
                left_out.append(f"{name} {edge}: {entry['error']}")
                continue
            print(f"{name} {edge}: dV/dt {entry['dv']:.4f}/{entry['dt'] * 1e9:.4f}n, DC end {entry['v_end']:.4f} V, "
                  f"tables {entry['v_tables']:.4f} V, end excess {entry['end_excess']:.3f}")
        for wave, entry in summary["waveforms"]["corners"].get(name, {}).items():
            print(f"{name} {wave}: DC {entry['v_start']:.4f} to {entry['v_end']:.4f} V, tables' end "
                  f"{entry['v_tables']:.4f} V (end excess {entry['end_excess']:.3f}), last tenth within "
                  f"{100 * entry['settle_share']:.3f} % of the swing")
    print(f"rows: {summary['rows']}")
    for wave, table in summary["waveforms"]["tables"].items():
        print(f"V-t table {wave}: {table['rows']} rows, worst point {100 * table['worst_share']:.3f} % of its swing")
    if summary["stuck"] or summary["full"]:
        worst = sorted(summary["stuck"], key=lambda point: -point[3])[:5]
        print(f"{len(summary['stuck'])} grid points stay above half the bound, worst: {worst}; "
              f"tables at their row limit: {summary['full']}")
    for line in left_out:
        print(f"left out of [Ramp]: {line}")
    for entry in summary["waveforms"]["left_out"]:
        print(f"left out of the V-t tables: {entry['corner']} {entry['waveform']}: {entry['reason']}")


def print_models(summary):
    """C_comp, structure and trip points of every model of an input pad's extraction."""
    for model, record in summary["models"].items():
        print(f"{model}: {record['structure']}, rows {record['rows']}")
        for name, corner in record["corners"].items():
            trips = record["trips"][name]
            print(f"{model} {name}: C_comp {corner['c_comp_f'] * 1e12:.3f} pF by AC, "
                  f"{corner['c_comp_charge_f'] * 1e12:.3f} pF by charge, grid excess {corner['grid_excess']}, "
                  f"trip {trips['rising_v']:.3f} V rising and {trips['falling_v']:.3f} V falling against "
                  f"Vinl {trips['vinl']:.3f} V and Vinh {trips['vinh']:.3f} V")
            for edge in trips["outside"]:
                print(f"{model} {name}: the {edge} trip point lies outside Vinl to Vinh")


def stand_in(arguments, bench):
    """Pad file, corner, run folder, header and netlist for running a signoff bench outside signoff.

    The kit's own section of the combined models stands in for signoff's header, or nothing for a
    pad whose netlist carries its own models.
    """
    from .extract import job
    from .kit.corners import load_pad, read_corners

    path = pad_file(arguments.pad)
    pad = load_pad(path)
    corner = named_corner(read_corners(path), arguments.corner)
    run_dir = Path(arguments.build) / bench / pad["cell"] / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(f'{job.models_line(pad, corner)}\n.temp {corner.temp:g}\n')
    netlist_path = Path(arguments.build) / "netlist" / f"{pad['cell']}.spice"
    return path, corner, run_dir, header, netlist_path, job.osdi_files(pad)


def playback(arguments):
    from .verify import playback as bench

    path, corner, run_dir, header, netlist_path, osdi = stand_in(arguments, "playback")
    record, misses = bench.run(corner.name, header, netlist_path, path, arguments.build, run_dir, osdi=osdi)
    for miss in misses:
        print(f"miss {miss.get('model', '') + ' ' if 'model' in miss else ''}{miss['figure']} {miss['mode']} {miss['corner']} pad {miss['pad_v']:.4f} V: model "
              f"{miss['model_a']:.4e} A, transistor {miss['transistor_a']:.4e} A, excess {miss['excess']:.3f} "
              f"({miss['convention']})")
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")


def ramp(arguments):
    from .verify import ramp_check

    from .kit.corners import load_pad
    from .extract.sweep import is_input

    if is_input(load_pad(pad_file(arguments.pad))):
        sys.exit(f"ivwatch: {arguments.pad} is an input pad, which has no [Ramp] to check")
    path, corner, run_dir, header, netlist_path, osdi = stand_in(arguments, "ramp")
    record = ramp_check.run(corner.name, header, netlist_path, path, arguments.build, run_dir, osdi=osdi)
    for edge, entry in record["edges"].items():
        print(f"{edge}: measured {entry['measured_v_per_s'] * 1e-9:.4f} V/ns, written "
              f"{entry.get('written_v_per_s', 0.0) * 1e-9:.4f} V/ns, DC end {entry['v_end']:.4f} V, "
              f"tables {entry['v_tables']:.4f} V")
    for edge in record["missing_ramp"]:
        print(f"{edge}: the written [Ramp] is NA at {corner.name}, which counts as a rate of zero")
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")


def vt(arguments):
    from .verify import vt_check, vt_playback
    from .ibis.parse import IbisParseError
    from .verify.playback import PlaybackError
    from .spice.session import Session, SimulationError

    failures = (vt_check.VtCheckError, vt_playback.VtPlaybackError, PlaybackError, IbisParseError, SimulationError)
    path, corner, run_dir, header, netlist_path, osdi = stand_in(arguments, "vt")
    path, run_dir, header, netlist_path, build = (
        Path(name).resolve() for name in (path, run_dir, header, netlist_path, arguments.build))

    # clear the last run's records, so that a bench that fails leaves none behind for the report
    for name in ("vt_tables.json", "vt_playback.json", vt_playback.PLOT_ARRAYS):
        (run_dir / name).unlink(missing_ok=True)

    # end values and the model in the fixtures, in the one ngspice session that a process can hold
    try:
        session = Session(run_dir, f"vt {corner.name}")
        record = vt_check.bench(corner.name, header, netlist_path, path, build, run_dir, session=session, osdi=osdi)
    except failures as error:
        sys.exit(f"ivwatch: {error}")
    for line in vt_check.summary_lines(record, corner.name):
        print(line)
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")

    # keep the first bench's transistor deck, which the second one would overwrite
    if (run_dir / "transistor.spice").is_file():
        (run_dir / "transistor.spice").replace(run_dir / "vt_tables_transistor.spice")

    # the model into the playback loads, and pybis2spice into its own
    try:
        record, _, _, _ = vt_playback.bench(corner.name, header, netlist_path, path, build, run_dir,
                                            session=session, osdi=osdi)
    except failures as error:
        sys.exit(f"ivwatch: {error}")
    session.close()
    for line in vt_playback.summary_lines(record):
        print(line)
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")


def check_trips(arguments):
    from .verify import trip_check
    from .spice.session import SimulationError

    from .kit.corners import load_pad

    path = pad_file(arguments.pad)
    try:
        if "thresholds" in load_pad(path):
            record = trip_check.run_thresholds(path, arguments.build, arguments.corner or "typ")
        else:
            record = trip_check.run(path, arguments.build, arguments.corner or "tt")
    except (trip_check.TripCheckError, trip_check.trip.TripError, SimulationError) as error:
        sys.exit(f"ivwatch: {error}")
    for row in record["rows"]:
        if row["ramp_v"] is None:
            print(f"trip {record['corner']} {row['model']} {row['edge']}: DC sweep {row['dc_v']:.4f} V, {row['reason']}")
            continue
        print(f"trip {record['corner']} {row['model']} {row['edge']}: DC sweep {row['dc_v']:.4f} V, ramp of "
              f"{record['rate_v_per_ms']:g} V/ms {row['ramp_v']:.4f} V, {row['difference_mv']:+.1f} mV")
    disagree = [row for row in record["rows"] if not row["agrees"]]
    if disagree:
        sys.exit(f"ivwatch: {len(disagree)} trip points differ from the transient ramp by more than "
                 f"{record['limit_mv']:g} mV: " + ", ".join(
                     f"{row['model']} {row['edge']} " + ("no crossing" if row["ramp_v"] is None
                                                         else f"{row['difference_mv']:+.1f} mV") for row in disagree))
    print(f"trip: every DC trip point at {record['corner']} agrees with the transient ramp within "
          f"{record['limit_mv']:g} mV")


def check_diode(arguments):
    from .verify import diode_check

    try:
        record = diode_check.run(pad_file(arguments.pad), arguments.build, arguments.corner)
    except diode_check.DiodeCheckError as error:
        sys.exit(f"ivwatch: {error}")
    if record["problem"]:
        print(f"diode {record['corner']}: not run: {record['problem']}")
        return
    print(f"diode {record['corner']}: with tt at {record['scale']:g} of the kit's value the waveforms differ from "
          f"those with tt = 0 by at most {100 * record['worst']:.2g} % of their swing")


def check(arguments):
    from .ibis.model import model_from_json
    from .ibis.peer import compare

    cell = corner_cell(pad_file(arguments.pad))
    folder = Path(arguments.build) / "ibis"
    ibs_path = folder / f"{cell.lower()}.ibs"
    written_path = folder / f"{cell}.written.json"
    for path in (ibs_path, written_path):
        if not path.is_file():
            sys.exit(f"ivwatch: {path} does not exist; run ivwatch extract {arguments.pad} first")
    problems = compare(model_from_json(written_path.read_text()), ibs_path)
    for problem in problems:
        print(f"check: {problem}")
    if problems:
        sys.exit(f"ivwatch: {len(problems)} complaints or differences in {ibs_path}")
    print(f"check: the strict parser and pyibis-ami read {ibs_path} with no complaint and with the "
          f"values written")


def write_report(arguments):
    import json
    import os

    from .kit import kits
    from .regress import regress
    from .report import report, vt_report
    from .extract import waveforms
    from .kit.corners import load_pad

    pad = load_pad(pad_file(arguments.pad))
    kit = kits.of_pad(pad)
    cell = pad["cell"]
    build = Path(arguments.build)
    summary = json.loads((build / "ibis" / f"{cell}.report.json").read_text())
    playback = report.bench_records(build, cell, summary["corners"], "playback", "figures.json")
    command = f"ivwatch report {arguments.pad}"
    if summary.get("kind") == "input models":
        write_models_report(arguments, cell, build, summary, playback, command)
        return
    out = Path("reports") / f"{cell}.md"
    out.parent.mkdir(exist_ok=True)
    typ = next(name for name, corner in summary["corners"].items() if corner["column"] == "typ")
    checks = timesteps = tail = vt = vt_plot = None
    if summary.get("kind", "output") == "output":
        checks = report.bench_records(build, cell, summary["corners"], "ramp", "ramp.json")
        timesteps = report.bench_records(build, cell, summary["corners"], "timestep", "timestep.json")
        try:
            tail = waveforms.tail_text(summary, typ, pad["transients"]["r_fixture"])
        except waveforms.WaveformError as error:
            sys.exit(f"ivwatch: the report names the node that sets the tail, which failed: {error}")
        try:
            vt = vt_report.records(build, cell, summary["corners"])
        except ValueError as error:
            sys.exit(f"ivwatch: {error}")
        vt_plot = draw_vt_plot(build, cell, vt, out.parent, command, typ)
    cores = {corner.get("cores") for corner in summary["corners"].values()} - {None}
    cores = cores.pop() if len(cores) == 1 else len(os.sched_getaffinity(0))
    try:
        regression = regress.compare(Path("tests/cases") / cell, build / "summary" / cell)
    except (regress.RegressError, regress.regression.SummaryError) as error:
        sys.exit(f"ivwatch: the report needs the regression comparison, which failed: {error}")
    related = sorted(path.name for path in out.parent.glob(f"{cell}_*.md"))
    records = kit_records(build, cell, pad, kit, typ)
    out.write_text(report.markdown(summary, playback, checks, command, cores, arguments.pad, regression, related,
                                   timesteps, tail, vt, vt_plot, kit=kit, pad=pad, records=records))
    print(f"wrote {out}")


def kit_records(build, cell, pad, kit, corner):
    """What the report's kit sections read, or None for a pad whose kit and pad file ask for none.

    A missing trip or diode record stays as the words that say so, because the report must name a
    check that was not run.
    """
    import json

    from .kit import netlist

    copies = netlist.kit_rows(netlist.load_config("netlist.toml"), "copy", kit)
    if not kit.get("osdi") and not copies and "thresholds" not in pad:
        return None

    # read the OSDI hashes from the extraction's summary at the corner
    summary_path = build / "summary" / cell / f"{corner}.json"
    osdi = json.loads(summary_path.read_text())["inputs"].get("osdi", {}) if summary_path.is_file() else {}

    # read the trip and diode records at the same corner
    found = {"corner": corner, "copies": copies, "osdi": osdi}
    for bench in ("trip", "diode"):
        path = build / bench / cell / corner / f"{bench}.json"
        found[bench] = json.loads(path.read_text()) if path.is_file() else f"{path} does not exist"
    return found


def write_models_report(arguments, cell, build, summary, playback, command):
    """reports/CELL.md of an input pad written as several models."""
    import json
    import os

    from .report import models_report
    from .regress import regress

    path = build / "trip" / cell / "tt" / "trip_check.json"
    trip_record = json.loads(path.read_text()) if path.is_file() else (None, f"{path} does not exist")
    try:
        regression = regress.compare_models(Path("tests/cases") / cell, build / "summary" / cell)
    except (regress.RegressError, regress.regression.SummaryError) as error:
        sys.exit(f"ivwatch: the report needs the regression comparison, which failed: {error}")
    cores = {entry.get("cores") for entry in summary["corners"].values()} - {None}
    cores = cores.pop() if len(cores) == 1 else len(os.sched_getaffinity(0))
    out = Path("reports") / f"{cell}.md"
    out.parent.mkdir(exist_ok=True)
    try:
        text = models_report.markdown(summary, playback, trip_record, regression, command, cores, arguments.pad)
    except ValueError as error:
        sys.exit(f"ivwatch: {error}")
    out.write_text(text)
    print(f"wrote {out}")


def draw_vt_plot(build, cell, records, out_dir, command, corner):
    """The typ column's V-t playback plot beside the report: its file name, or the reason it was not drawn."""
    from .report import plots, vt_report

    out = Path(out_dir) / vt_report.plot_name(cell, corner)
    arrays = vt_report.arrays_path(build, cell, corner)
    record = records.get(corner, {}).get("playback", f"not run: corner {corner} is not a corner of {cell}")
    if not arrays.is_file() or isinstance(record, str):
        # remove an older plot, so that no drawing of an earlier run stays beside the report
        out.unlink(missing_ok=True)
        reason = f"{arrays} does not exist" if not arrays.is_file() else record.removeprefix("not run: ")
        print(f"report: no V-t playback plot, {reason}")
        return {"reason": reason, "corner": corner}
    try:
        plots.write_vt_playback(arrays, out, cell, corner, record["pybis2spice"]["load"], record["window_ns"],
                                command)
    except plots.PlotError as error:
        sys.exit(f"ivwatch: {error}")
    print(f"wrote {out}")
    return {"image": out.name, "corner": corner}


def list_misses(arguments):
    import time

    from .report import misses

    from .kit.corners import has_models, load_pad

    pads = {}
    for name in arguments.pads:
        try:
            if has_models(load_pad(pad_file(name))):
                pads.update(misses.model_misses(pad_file(name), arguments.build))
            else:
                cell, corners_of = misses.pad_misses(pad_file(name), arguments.build)
                pads[cell] = corners_of
        except misses.MissError as error:
            sys.exit(f"ivwatch: {error}")
    for cell, corners_of in pads.items():
        for corner, entry in corners_of.items():
            for row in entry["misses"]:
                print(f"miss {cell} {corner} {row['mode']} {row['figure']} pad {row['pad_v']:.4f} V: excess "
                      f"{row['excess']:.3f} ({row['convention']}), {row['cause']}")
            print(f"{cell} {corner}: {len(entry['misses'])} misses")
    if arguments.report:
        command = "ivwatch misses " + " ".join(arguments.pads) + f" --report {arguments.report}"
        out = Path(arguments.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(misses.markdown(pads, command, time.strftime("%Y-%m-%d", time.gmtime())))
        print(f"wrote {out}")
    if arguments.pending:
        problems = misses.case_rows(Path(arguments.pending), pads)
        for problem in problems:
            print(f"misses: {problem}")
        if problems:
            sys.exit(f"ivwatch: the test pads' misses and the case rows of {arguments.pending} disagree")
        print(f"misses: every test-pad corner with misses has its row in {arguments.pending}, and no other")


def plot(arguments):
    import numpy as np

    from .kit import corners
    from .extract import extraction, job, subtract, sweep
    from .report import plots
    from .ibis.model import model_named
    from .ibis.parse import read_ibs

    path = pad_file(arguments.pad)
    pad = corners.load_pad(path)
    columns = corners.read_corners(path)
    cell = pad["cell"]
    build = Path(arguments.build)
    ibs_path = build / "ibis" / extraction.ibs_name(cell)
    if not ibs_path.is_file():
        sys.exit(f"ivwatch: {ibs_path} does not exist; run ivwatch extract {arguments.pad} first")
    model = read_ibs(ibs_path)
    vtyp_mv = columns["typ"].vcc_mv
    vlow_mv = sweep.lowest_pad_mv(vtyp_mv, [corner.vcc_mv for corner in columns.values()])
    modes = sweep.pad_modes(pad)

    # one set of plots a model: its own sweeps, its unseen points under its figure prefix
    parts = [(model, build / "extract" / cell, "", build / "plots" / cell)]
    if corners.has_models(pad):
        parts = [(model_named(model, view["model"]), build / "extract" / cell / view["model"], f"{view['figure']}_",
                  build / "plots" / cell / view["model"]) for view in corners.model_views(pad)]
    for one, raw_dir, prefix, out_dir in parts:
        grid_tables = {}
        unseen = {}
        for column, corner in columns.items():
            raw = raw_dir / f"{corner.name}.npz"
            if not raw.is_file():
                sys.exit(f"ivwatch: {raw} does not exist; run ivwatch extract {arguments.pad} first")
            with np.load(raw) as arrays:
                grid_tables[column] = subtract.subtract(corner.name, corner.vcc_mv, job.curves_of(arrays),
                                                        vlow_mv, modes).tables
            points = build / "playback" / cell / corner.name / "transistor.npz"
            if points.is_file():
                unseen[column] = plots.read_unseen(points, modes, prefix)
            else:
                print(f"plots: {corner.name} has no playback run, so its plots carry no unseen points")
        written = plots.write_plots(one, {column: (corner.name, corner.vcc_mv) for column, corner in columns.items()},
                                    grid_tables, unseen, out_dir, modes)
        print(f"wrote {len(written)} plots of {one.model_name} to {out_dir}")


def print_piecewise(arguments):
    import json

    cell = corner_cell(pad_file(arguments.pad))
    path = Path(arguments.build) / "ibis" / f"{cell}.report.json"
    if not path.is_file():
        sys.exit(f"ivwatch: {path} does not exist; run ivwatch extract {arguments.pad} first")
    summary = json.loads(path.read_text())
    if "piecewise" not in summary:
        sys.exit(f"ivwatch: {arguments.pad} is written as input models, which have no driving tables to subtract")
    points = summary["piecewise"]["points"]
    for point in points:
        print(f"{point['table']} {point['corner']} pad {point['pad_mv'] / 1000:.3f} V (table {point['table_mv'] / 1000:.3f} V): "
              f"whole-curve {point['whole_a']:.4e} A, piecewise {point['piecewise_a']:.4e} A, excess {point['excess']:.3g}")
    print(f"{len(points)} points where the two paths differ by more than the bound")


def accept(arguments):
    from .kit import corners
    from .regress import regress

    path = pad_file(arguments.pad)
    pad = corners.load_pad(path)
    cell = pad["cell"]
    names = [corner.name for corner in corners.read_corners(path).values()]
    accept_of = regress.accept_models if corners.has_models(pad) else regress.accept
    try:
        lines = accept_of(Path(arguments.build) / "summary" / cell, Path(arguments.cases) / cell, names)
    except (regress.RegressError, regress.regression.SummaryError) as error:
        sys.exit(f"ivwatch: {error}; nothing was accepted")
    for line in lines:
        print(line)


def run_regress(arguments):
    import time

    from .kit import corners
    from .extract import sweep
    from .regress import regress

    path = pad_file(arguments.pad)
    pad = corners.load_pad(path)
    cell = pad["cell"]
    build = Path(arguments.build)
    started = time.monotonic()
    if corners.has_models(pad):
        run_models_regress(arguments, pad, build)
        return
    try:
        change = regress.requested(arguments.process, arguments.temp, arguments.reltol, arguments.gmin)
        names = arguments.corner or []
        if change:
            rerun_build = build / "regress" / cell / regress.label(change, names)
            entries, runs = regress.rerun(path, change, names, rerun_build, workers=arguments.workers)
            fresh_dir = rerun_build / "summary" / cell
            names = list(entries)
        else:
            fresh_dir = build / "summary" / cell
        moves, changes, names, points = regress.compare(Path(arguments.cases) / cell, fresh_dir, arguments.tolerance,
                                                        names)
    except (regress.RegressError, regress.regression.SummaryError, OSError) as error:
        # keep exit status 1 for a move
        print(f"ivwatch: {error}", file=sys.stderr)
        sys.exit(2)
    for line in regress.lines(moves, changes, names, points, arguments.tolerance):
        print(line)
    if arguments.report:
        ngspice = regress.regression.read_folder(fresh_dir)[names[0]]["ngspice"]
        facts = report_facts(change, names, fresh_dir, runs if change else {}, started, ngspice)
        out = Path(arguments.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        modes = sweep.pad_modes(corners.load_pad(path))
        out.write_text(regress.markdown(cell, moves, changes, names, points, arguments.tolerance,
                                        "ivwatch " + " ".join(sys.argv[1:]), facts, modes))
        print(f"wrote {out}")
    if moves:
        sys.exit(1)


def report_facts(change, names, fresh_dir, runs, started, ngspice):
    """What the regression report says of its run: title, date, tools, time and the summaries it read."""
    import os
    import time

    words = {"process": "the process section {}", "temp": "the temperature {:g} C", "reltol": "reltol {}",
             "gmin": "gmin {}"}
    asked = " and ".join(words[name].format(value) for name, value in change.items())
    return {"title": f"{', '.join(names)} with {asked}" if change else "no requested change",
            "date": time.strftime("%Y-%m-%d", time.gmtime()), "ngspice": ngspice,
            "cores": len(os.sched_getaffinity(0)), "seconds": time.monotonic() - started,
            "what": (f"The sweeps of {', '.join(names)} were run again with {asked} into {fresh_dir.parent.parent}, "
                     + ", ".join(f"{name} in {run['seconds']:.0f} s on one core"
                                 + (" (read from that folder's cache by this command)" if run["cached"] else "")
                                 for name, run in runs.items()) + "."
                     if change else f"The summaries of the last extraction in {fresh_dir} were read.")}


def run_models_regress(arguments, pad, build):
    """Compare every model's fresh summaries with its accepted ones; exit 1 on a move."""
    import time

    from .extract import sweep
    from .regress import regress

    cell = pad["cell"]
    started = time.monotonic()
    runs = {}
    try:
        change = regress.requested(arguments.process, arguments.temp, arguments.reltol, arguments.gmin)
        names = arguments.corner or []
        fresh_root = build / "summary" / cell
        if change:
            rerun_build = build / "regress" / cell / regress.label(change, names)
            entries, runs = regress.rerun(pad_file(arguments.pad), change, names, rerun_build,
                                          workers=arguments.workers)
            fresh_root = rerun_build / "summary" / cell
            names = sorted(next(iter(entries.values())))
        found = regress.compare_models(Path(arguments.cases) / cell, fresh_root, arguments.tolerance, names)
    except (regress.RegressError, regress.regression.SummaryError, OSError) as error:
        print(f"ivwatch: {error}", file=sys.stderr)
        sys.exit(2)
    moved = False
    for model, (moves, changes, names, points) in found.items():
        for line in regress.lines(moves, changes, names, points, arguments.tolerance):
            print(f"{model}: {line}")
        moved = moved or bool(moves)
    if arguments.report:
        fresh = regress.regression.read_model_folder(fresh_root)
        first = next(iter(fresh.values()))
        facts = report_facts(change, names, fresh_root, runs, started, first[sorted(first)[0]]["ngspice"])
        out = Path(arguments.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(regress.markdown_models(cell, found, arguments.tolerance, "ivwatch " + " ".join(sys.argv[1:]),
                                               facts, sweep.INPUT_MODES))
        print(f"wrote {out}")
    if moved:
        sys.exit(1)


def time_flows(arguments):
    import shutil

    from .report import perf

    command = "ivwatch " + " ".join(sys.argv[1:])
    try:
        record = perf.run(pad_file(arguments.pad), build=arguments.build, workers=arguments.workers, command=command)
    except perf.PerfError as error:
        sys.exit(f"ivwatch: {error}")
    for name, value in record["ratios"]["wall"].items():
        print(f"wall clock {name}: {value:.2f}")
    if arguments.report:
        out = Path(arguments.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(arguments.build) / "perf" / f"{record['cell']}.md", out)
        print(f"wrote {out}")


def check_timestep(arguments):
    from .verify import timestep

    try:
        records = timestep.run(pad_file(arguments.pad), arguments.corner or [], build=arguments.build,
                               workers=arguments.workers)
    except timestep.TimestepError as error:
        sys.exit(f"ivwatch: {error}")
    failed = []
    for record in records:
        for name, entry in record["waveforms"].items():
            print(f"timestep {record['corner']} {name}: halving {entry['step_ps']:g} ps moves the waveform by "
                  f"{100 * entry['share']:.4f} % of its swing at {entry['at_ns']:.3f} ns")
        if record["worst"] > record["limit"]:
            failed.append(record["corner"])
    if failed:
        sys.exit(f"ivwatch: halving the time step moves a waveform by more than "
                 f"{100 * records[0]['limit']:g} % of its swing at {', '.join(failed)}")


def named_corner(columns, name):
    corner = next((c for c in columns.values() if c.name == name), None)
    if corner is None:
        sys.exit(f"ivwatch: corner {name} is not one of {[c.name for c in columns.values()]}")
    return corner


def corner_cell(path):
    from .kit.corners import load_pad

    return load_pad(path)["cell"]


def liberty(arguments):
    """Characterise the kit's signal pads and write one Liberty library a corner to BUILD/liberty/."""
    import json

    from .extract import characterise, liberty_assemble
    from .liberty.write import write_library

    started = time.monotonic()
    try:
        kit, settings, corners, results = characterise.run(arguments.kit, arguments.build, workers=arguments.workers)
        folder = Path(arguments.build) / "liberty"
        record = {"kit": arguments.kit, "corners": {}}
        for corner in corners.values():
            name = f"{settings['name']}_{corner.name}"
            written = liberty_assemble.library(kit, settings, corner, settings["cells"], results[corner.name], name)
            path = folder / f"{name}.lib"
            generator = (f"Written by `ivwatch liberty {arguments.kit}` of odpad_ivwatch from its own ngspice runs of "
                         f"the kit's netlist at {corner.name} ({corner.liberty.name} gives the supplies and "
                         f"temperature).\nDelays 50 % to 50 %, slews 10 % to 90 %, input edges straight ramps.")
            write_library(written, path, generator)
            record["corners"][corner.name] = {
                "library": str(path), "liberty": corner.liberty.name,
                "cells": {cell["name"]: {"arcs": [{key: arc[key] for key in ("name", "type", "related", "pin",
                                                                               "transitions", "loads")}
                                                  for arc in characterise.cell_arcs(cell, settings)],
                                         "capacitance_f": results[corner.name][cell["name"]]["capacitances"],
                                         "disabled_a": results[corner.name][cell["name"]]["floating"]}
                          for cell in settings["cells"]}}
            print(f"wrote {path} with {len(written.cells)} cells")
    except (characterise.CharacteriseError, ValueError) as error:
        sys.exit(f"ivwatch: {error}")
    record["seconds"] = time.monotonic() - started
    (Path(arguments.build) / "liberty" / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"liberty: {record['seconds']:.0f} s")


def kit_tables(arguments):
    """Compare each written library with the kit's library of the same corner."""
    from .extract import characterise
    from .kit import kits
    from .verify import kit_tables as comparison

    kit = kits.load_kit(arguments.kit)
    settings = characterise.library_settings(kit)
    failed = []
    for corner in characterise.kit_corners(kit, settings).values():
        written = Path(arguments.build) / "liberty" / f"{settings['name']}_{corner.name}.lib"
        try:
            record = comparison.compare(written, corner.liberty)
        except comparison.KitTablesError as error:
            sys.exit(f"ivwatch: {corner.name}: {error}")
        for line in comparison.summary_lines(record, corner.name):
            print(line)
        if record["median"] > record["limit"]:
            failed.append(f"{corner.name} {100 * record['median']:.1f} %")
    if failed:
        sys.exit(f"ivwatch: the median relative error against the kit's tables exceeds "
                 f"{100 * comparison.MEDIAN_LIMIT:g} % at {', '.join(failed)}")


def map_pads(arguments):
    """Map the small pad design with each written library in Yosys and print the pads that stat counts."""
    from .extract import characterise
    from .kit import kits
    from .verify import liberty_map

    kit = kits.load_kit(arguments.kit)
    settings = characterise.library_settings(kit)
    for corner in characterise.kit_corners(kit, settings).values():
        path = Path(arguments.build) / "liberty" / f"{settings['name']}_{corner.name}.lib"
        try:
            stdcell = settings.get("stdcell", {}).get(corner.name)
            record = liberty_map.run(path, Path(arguments.build) / "liberty" / "map" / corner.name,
                                     kits.expand(stdcell) if stdcell else None)
        except liberty_map.MapError as error:
            sys.exit(f"ivwatch: {corner.name}: {error}")
        pads = ", ".join(f"{entry['count']} {name} of {entry['area']:g} um2" for name, entry in record["pads"].items())
        print(f"map {corner.name}: Yosys counts {pads}, chip area {record['chip_area']:.1f} um2")


def liberty_report(arguments):
    """Write reports/NAME.md from the last characterisation, the kit comparison and the last signoff run."""
    import json

    from .extract import characterise
    from .kit import kits
    from .report import liberty_report as writer
    from .verify import kit_tables as comparison

    kit = kits.load_kit(arguments.kit)
    settings = characterise.library_settings(kit)
    build = Path(arguments.build)
    record_path = build / "liberty" / "record.json"
    if not record_path.is_file():
        sys.exit(f"ivwatch: {record_path} does not exist; run ivwatch liberty {arguments.kit} first")
    record = json.loads(record_path.read_text())
    comparisons, facts = {}, {}
    for corner in characterise.kit_corners(kit, settings).values():
        written = build / "liberty" / f"{settings['name']}_{corner.name}.lib"
        try:
            comparisons[corner.name] = comparison.compare(written, corner.liberty)
        except comparison.KitTablesError as error:
            sys.exit(f"ivwatch: {corner.name}: {error}")
        facts[corner.name] = writer.kit_facts(written, corner.liberty)
    text = writer.markdown(record, comparisons, facts, build / "signoff" / f"{settings['name']}_liberty" / "report.json",
                           f"ivwatch liberty-report {arguments.kit}")
    path = Path("reports") / f"{settings['name']}_liberty.md"
    path.write_text(text + "\n")
    print(f"wrote {path}")


def main(argv=None):
    arguments = command_parser().parse_args(argv)
    arguments.run(arguments)


def command_parser():
    parser = argparse.ArgumentParser(prog="ivwatch")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("extract", help="sweep, subtract and write PAD's .ibs")
    command.add_argument("pad")
    command.add_argument("--workers", type=int, default=None)
    command.set_defaults(run=extract)
    command = commands.add_parser("playback", help="play one corner's column back")
    command.add_argument("pad")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=playback)
    command = commands.add_parser("ramp", help="re-simulate one corner's ramp, fixture ends and C_comp")
    command.add_argument("pad")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=ramp)
    command = commands.add_parser("vt", help="run the V-t tables and V-t playback benches of one corner")
    command.add_argument("pad")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=vt)
    command = commands.add_parser("trip", help="compare an input pad's DC trip points, or a bidirectional pad's "
                                               "measured Vinl and Vinh, with a slow transient ramp")
    command.add_argument("pad")
    command.add_argument("--corner", help="the corner to ramp (default: tt, or typ for measured thresholds)")
    command.set_defaults(run=check_trips)
    command = commands.add_parser("diode", help="run a corner's waveforms again with the copied diodes at a hundredth "
                                                "of the kit's transit time")
    command.add_argument("pad")
    command.add_argument("--corner", default="typ")
    command.set_defaults(run=check_diode)
    command = commands.add_parser("check", help="read PAD's .ibs with both parsers against what was written")
    command.add_argument("pad")
    command.set_defaults(run=check)
    command = commands.add_parser("report", help="write reports/CELL.md from the last extraction and playback")
    command.add_argument("pad")
    command.set_defaults(run=write_report)
    command = commands.add_parser("misses", help="list every playback miss of some pads with its cause")
    command.add_argument("pads", nargs="+")
    command.add_argument("--report", help="write the list as markdown to this file")
    command.add_argument("--pending", help="check the case rows of this pending list against the misses")
    command.set_defaults(run=list_misses)
    command = commands.add_parser("plots", help="write PNG plots of every table and corner to BUILD/plots/CELL")
    command.add_argument("pad")
    command.set_defaults(run=plot)
    command = commands.add_parser("piecewise", help="print every point where the two subtraction paths differ")
    command.add_argument("pad")
    command.set_defaults(run=print_piecewise)
    command = commands.add_parser("accept", help="copy BUILD/summary/CELL over the accepted summaries in tests/cases/CELL")
    command.add_argument("pad")
    command.add_argument("--cases", default="tests/cases")
    command.set_defaults(run=accept)
    command = commands.add_parser("regress", help="compare the fresh summaries with the accepted ones point by point")
    command.add_argument("pad")
    command.add_argument("--cases", default="tests/cases")
    command.add_argument("--tolerance", type=float, default=1.0,
                         help="in playback bounds (5 %% of the accepted current or 50 uA); default 1")
    command.add_argument("--corner", action="append", help="compare or re-run only this corner (repeatable)")
    command.add_argument("--process", help="re-run the sweeps with this section of the kit's models")
    command.add_argument("--temp", type=float, help="re-run the sweeps at this temperature in C")
    command.add_argument("--reltol", help="re-run the sweeps with this reltol")
    command.add_argument("--gmin", help="re-run the sweeps with this gmin")
    command.add_argument("--workers", type=int, default=None)
    command.add_argument("--report", help="write the comparison as markdown to this file")
    command.set_defaults(run=run_regress)
    command = commands.add_parser("timestep", help="run every waveform again at half the time step and compare")
    command.add_argument("pad")
    command.add_argument("--corner", action="append", help="check only this corner (repeatable)")
    command.add_argument("--workers", type=int, default=None)
    command.set_defaults(run=check_timestep)
    command = commands.add_parser("liberty", help="characterise a kit's signal pads and write BUILD/liberty/*.lib")
    command.add_argument("kit")
    command.add_argument("--workers", type=int, default=None)
    command.set_defaults(run=liberty)
    command = commands.add_parser("kit-tables", help="compare the written libraries with the kit's own tables")
    command.add_argument("kit")
    command.set_defaults(run=kit_tables)
    command = commands.add_parser("liberty-report", help="write the report of the pad libraries")
    command.add_argument("kit")
    command.set_defaults(run=liberty_report)
    command = commands.add_parser("map", help="map a small design with each written pad library in Yosys")
    command.add_argument("kit")
    command.set_defaults(run=map_pads)
    command = commands.add_parser("perf", help="time the extraction with an empty cache against the hand flow and the limit")
    command.add_argument("pad")
    command.add_argument("--workers", type=int, default=None)
    command.add_argument("--report", help="copy the markdown record to this file")
    command.set_defaults(run=time_flows)
    return parser
