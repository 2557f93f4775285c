"""ivwatch command line"""

import argparse
import sys
from pathlib import Path


def pad_file(name):
    path = Path("pads") / f"{name}.toml"
    if not path.is_file():
        sys.exit(f"ivwatch: no pad file {path}")
    return path


def extract(arguments):
    from . import extract as extraction

    summary = extraction.run(pad_file(arguments.pad), build=arguments.build, workers=arguments.workers)
    for name, corner in summary["corners"].items():
        print(f"{name}: C_comp {corner['c_comp_f'] * 1e12:.3f} pF, data leak {corner['data_leak']:.3g}, "
              f"grid excess {corner['grid_excess']}")
    print(f"rows: {summary['rows']}")
    if summary["stuck"] or summary["full"]:
        worst = sorted(summary["stuck"], key=lambda point: -point[3])[:5]
        print(f"{len(summary['stuck'])} grid points stay above half the bound, worst: {worst}; "
              f"tables at their row limit: {summary['full']}")


def playback(arguments):
    from . import extract as extraction, playback as bench
    from .corners import read_corners

    path = pad_file(arguments.pad)
    columns = read_corners(path)
    corner = next((c for c in columns.values() if c.name == arguments.corner), None)
    if corner is None:
        sys.exit(f"ivwatch: corner {arguments.corner} is not one of {[c.name for c in columns.values()]}")

    # the kit's own section of the combined models stands in for signoff's header
    run_dir = Path(arguments.build) / "playback" / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(f'.lib "{extraction.models_path()}" {corner.process}\n.temp {corner.temp:g}\n')
    netlist_path = Path(arguments.build) / "netlist" / f"{corner_cell(path)}.spice"
    record, misses = bench.run(corner.name, header, netlist_path, path, arguments.build, run_dir)
    for miss in misses:
        print(f"miss {miss['figure']} {miss['mode']} {miss['corner']} pad {miss['pad_v']:.4f} V: model "
              f"{miss['model_a']:.4e} A, transistor {miss['transistor_a']:.4e} A, excess {miss['excess']:.3f} "
              f"({miss['convention']})")
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")


def write_report(arguments):
    import json
    import os

    from . import report

    cell = corner_cell(pad_file(arguments.pad))
    summary = json.loads((Path(arguments.build) / "ibis" / f"{cell}.report.json").read_text())
    playback = report.playback_records(arguments.build, summary["corners"])
    command = f"ivwatch report {arguments.pad}"
    out = Path("reports") / f"{cell}.md"
    out.parent.mkdir(exist_ok=True)
    cores = {corner.get("cores") for corner in summary["corners"].values()} - {None}
    cores = cores.pop() if len(cores) == 1 else len(os.sched_getaffinity(0))
    out.write_text(report.markdown(summary, playback, command, cores))
    print(f"wrote {out}")


def corner_cell(path):
    from .corners import load_pad

    return load_pad(path)["cell"]


def main(argv=None):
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
    command = commands.add_parser("report", help="write reports/CELL.md from the last extraction and playback")
    command.add_argument("pad")
    command.set_defaults(run=write_report)
    arguments = parser.parse_args(argv)
    arguments.run(arguments)
