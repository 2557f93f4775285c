"""Extraction time against the hand flow"""

import json
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..kit import corners, kits, netlist
from ..spice import deck
from ..spice.session import refusal
from ..extract import extraction, job, sweep

MODES = ("low", "high", "z", "z_high")
RELATIVE_TOLERANCE = 1e-6
FLOOR_TOLERANCE_A = 1e-12
HEADER = ["v-sweep", "vpad#branch"]


class PerfError(Exception):
    pass


def dc_runs(voltage_mv, what="curve"):
    """Split the kept voltages of one curve into its coarse span and its contiguous fine runs.

    Return (start, stop, step) in millivolts, the coarse span first, as the extraction swept them.
    """
    voltage = np.asarray(voltage_mv, dtype=np.int64)
    if len(voltage) < 2:
        raise PerfError(f"{what}: {len(voltage)} kept points are too few for a sweep")
    steps = np.diff(voltage)
    if np.any(steps <= 0):
        raise PerfError(f"{what}: the kept voltages do not rise strictly")

    # collect the runs of fine steps
    runs = []
    index = 0
    while index < len(steps):
        if steps[index] == sweep.FINE_MV:
            end = index
            while end < len(steps) and steps[end] == sweep.FINE_MV:
                end += 1
            runs.append((int(voltage[index]), int(voltage[end]), sweep.FINE_MV))
            index = end
        elif steps[index] == sweep.COARSE_MV:
            index += 1
        else:
            raise PerfError(f"{what}: a step of {steps[index]} mV at {voltage[index]} mV is on neither grid")
    plan = [(int(voltage[0]), int(voltage[-1]), sweep.COARSE_MV)] + runs

    # check that the plan gives back the kept points
    if not np.array_equal(plan_points(plan), voltage):
        raise PerfError(f"{what}: the kept voltages are not a coarse span with fine runs on its grid")
    return plan


def run_points(start, stop, step):
    if (stop - start) % step:
        raise PerfError(f"a sweep from {start} to {stop} mV is not a whole number of {step} mV steps")
    return np.arange(start, stop + 1, step, dtype=np.int64)


def plan_points(plan):
    return np.unique(np.concatenate([run_points(*run) for run in plan]))


def output_name(mode, index):
    return f"{mode}_{index}.dat"


def dc_command(start, stop, step):
    return f"dc vdrive {start / 1000:.4f} {stop / 1000:.4f} {step / 1000:.4f}"


def sweep_commands(levels, plans):
    """Control lines of every sweep in the extraction's order: each coarse span, then the fine runs."""
    lines = []
    for phase in ("coarse", "fine"):
        for mode, plan in plans.items():
            chosen = [(index, run) for index, run in enumerate(plan) if (index == 0) == (phase == "coarse")]
            if not chosen:
                continue
            enable_v, data_v = levels[mode]
            lines.append(f"alter venable dc = {enable_v:.4f}")
            lines.append(f"alter vdata dc = {data_v:.4f}")
            for index, run in chosen:
                lines.append(dc_command(*run))
                lines.append(f"wrdata {output_name(mode, index)} vpad#branch")
    return lines


def hand_deck(pad, corner, netlist_path, models, levels, plans):
    """The pad fixture deck of the extraction with a control block that runs every planned sweep."""
    fixture = deck.render(pad, corner, str(netlist_path), models, deck.sweep_drive()).rstrip()
    if not fixture.lower().endswith(".end"):
        raise PerfError("the fixture deck does not end with .end")
    control = deck.template("hand_flow.spice").substitute(
        loaded="loaded.stamp", finished="finished.stamp", sweeps="\n".join(sweep_commands(levels, plans)))
    return fixture[:-len(".end")] + control + ".end\n"


def read_output(path, run, what):
    """Pad voltages (mV) and currents into the pad of one wrdata file, checked against its sweep."""
    path = Path(path)
    if not path.is_file():
        raise PerfError(f"{what}: the output {path} is missing")
    rows = path.read_text().splitlines()
    if not rows or rows[0].split() != HEADER:
        raise PerfError(f"{what}: {path} does not begin with the header {' '.join(HEADER)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        try:
            if len(words) != 2:
                raise ValueError
            values.append([float(word) for word in words])
        except ValueError:
            raise PerfError(f"{what}: {path} line {number} is not two numbers: {row.strip()!r}") from None
    planned = run_points(*run)
    if len(values) != len(planned):
        raise PerfError(f"{what}: {path} holds {len(values)} points, {len(planned)} were planned")
    data = np.array(values, dtype=float).reshape(-1, 2)
    if not np.all(np.isfinite(data)):
        raise PerfError(f"{what}: {path} holds a value that is not finite")
    if np.max(np.abs(data[:, 0] * 1000 - planned)) > 1e-3:
        raise PerfError(f"{what}: the swept voltages in {path} differ from the plan")

    # turn the current into the source into current into the pad
    return sweep.Curve(planned, -data[:, 1])


def read_sweeps(run_dir, plans, label):
    """Merge every output of a hand run into one curve a mode; a coarse point keeps its coarse value."""
    curves = {}
    for mode, plan in plans.items():
        curve = None
        for index, run in enumerate(plan):
            part = read_output(Path(run_dir) / output_name(mode, index), run, f"{label} {mode}")
            curve = part if curve is None else curve.merge(part)
        curves[mode] = curve
    return curves


def check_log(text, label):
    """Refuse a hand run whose log shows what the extraction's session refuses."""
    problem = refusal(text.splitlines())
    if problem:
        raise PerfError(f"{label}: {problem}")


def ngspice_program():
    program = shutil.which("ngspice")
    if program is None:
        raise PerfError("the ngspice program is not on PATH, so the hand flow cannot run")
    return program


def program_version(program):
    result = subprocess.run([program, "--version"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if result.returncode != 0 or not match:
        raise PerfError(f"{program} --version exited with {result.returncode} and printed no version")
    return match.group(0)


def read_stamp(path, label):
    """Time at which the hand run touched a stamp file."""
    path = Path(path)
    if not path.is_file():
        raise PerfError(f"{label}: the hand run left no time stamp {path}")
    return path.stat().st_mtime_ns / 1e9


def run_hand(program, job):
    """Run one corner's deck with ngspice -b in its own folder and return its times and curves."""
    label = job["label"]
    run_dir = Path(job["run_dir"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "hand.spice").write_text(job["deck"])
    environment = dict(os.environ, HOME=str(run_dir),
                       OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")

    # wait4 gives the peak memory of this ngspice alone
    with open(run_dir / "ngspice.log", "w") as log:
        launched = time.time()
        started = time.monotonic()
        process = subprocess.Popen([program, "-b", "hand.spice"], cwd=run_dir, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.monotonic() - started
        process.returncode = os.waitstatus_to_exitcode(status)

    text = (run_dir / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-5:])
        raise PerfError(f"{label}: ngspice -b exited with {process.returncode} (see {run_dir / 'ngspice.log'}): {tail}")
    check_log(text, label)
    loaded = read_stamp(run_dir / "loaded.stamp", label)
    finished = read_stamp(run_dir / "finished.stamp", label)
    curves = read_sweeps(run_dir, job["plans"], label)
    return {"wall": wall, "load": loaded - launched, "sweeps": finished - loaded,
            "max_rss_mb": usage.ru_maxrss / 1024, "cpu": usage.ru_utime + usage.ru_stime,
            "points": {mode: len(curve.voltage_mv) for mode, curve in curves.items()}, "curves": curves}


def run_hands(program, jobs, workers, log=print):
    """Run the hand decks in parallel, at most workers at a time; return results by label and the wall time."""
    def one(job):
        log(f"hand flow {job['label']}: ngspice -b in {job['run_dir']}")
        result = run_hand(program, job)
        log(f"hand flow {job['label']}: {result['wall']:.0f} s, load {result['load']:.0f} s, "
            f"{result['max_rss_mb']:.0f} MB")
        return result

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        results = list(pool.map(one, jobs))
    return {job["label"]: result for job, result in zip(jobs, results)}, time.monotonic() - started


def whole_netlist(config_path, out_dir, kit, source=None):
    """Write the whole source netlist with the substitutions applied; return its path and the rows applied.

    Every substitution of the kit must apply to the kit's netlist. A pad's own netlist takes only the
    rows whose subcircuit it defines, as the prepared netlist does.
    """
    config = netlist.load_config(config_path)
    source_path = Path(source) if source else kits.expand(kit["netlist"]["source"])
    subckts = netlist.read_subckts(source_path)
    rows = [row for row in netlist.kit_rows(config, "substitution", kit)
            if source is None or row["subckt"].lower() in subckts]
    for row in rows:
        netlist.apply_substitution(subckts, row)

    # copy every card, with each subcircuit as substituted
    body = [f"* {source_path.name} whole, written by odpad_ivwatch.perf",
            f"* {len(rows)} substitutions of {Path(config_path).name} applied"]
    inside = False
    for card in netlist.join_continuations(source_path.read_text()):
        words = card.split()
        keyword = words[0].lower() if words else ""
        if inside:
            inside = keyword != ".ends"
            continue
        if keyword == ".subckt":
            inside = True
            body.extend(netlist.wrap_card(line) for line in subckts[words[1].lower()].lines)
            continue
        body.append(card)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / source_path.name
    out.write_text("\n".join(body) + "\n")
    return out, rows


def read_kept(path, label):
    """The curves that the extraction kept for one corner."""
    path = Path(path)
    if not path.is_file():
        raise PerfError(f"{label}: the extraction kept no sweeps at {path}")
    with np.load(path) as arrays:
        missing = [mode for mode in MODES if f"{mode}_mv" not in arrays.files or f"{mode}_a" not in arrays.files]
        if missing:
            raise PerfError(f"{label}: {path} has no {', '.join(missing)} curve")
        return {mode: sweep.Curve(np.asarray(arrays[f"{mode}_mv"], dtype=np.int64),
                                  np.asarray(arrays[f"{mode}_a"], dtype=float)) for mode in MODES}


def compare(kept, hand):
    """Compare the hand flow's currents with the extraction's, point by point, by corner and mode."""
    worst = {"share": -1.0}
    points = 0
    for name, curves in kept.items():
        for mode, curve in curves.items():
            other = hand[name][mode]
            if not np.array_equal(curve.voltage_mv, other.voltage_mv):
                raise PerfError(f"{name} {mode}: the hand flow swept other pad voltages than the extraction")
            difference = np.abs(other.current - curve.current)
            tolerance = np.maximum(RELATIVE_TOLERANCE * np.abs(curve.current), FLOOR_TOLERANCE_A)
            share = difference / tolerance
            index = int(np.argmax(share))
            points += len(share)
            if share[index] > worst["share"]:
                worst = {"share": float(share[index]), "corner": name, "mode": mode,
                         "pad_mv": int(curve.voltage_mv[index]), "difference_a": float(difference[index]),
                         "extraction_a": float(curve.current[index]), "hand_a": float(other.current[index])}
    largest = max(float(np.max(np.abs(hand[name][mode].current - curves[mode].current)))
                  for name, curves in kept.items() for mode in curves)
    return {"points": points, "largest_difference_a": largest, "worst": worst,
            "tolerance": {"relative": RELATIVE_TOLERANCE, "floor_a": FLOOR_TOLERANCE_A},
            "within_tolerance": worst["share"] <= 1.0}


def parallel_span(seconds, workers):
    """Wall time of jobs given longest first to the first free worker."""
    slots = [0.0] * max(1, min(workers, len(seconds)))
    for value in sorted(seconds, reverse=True):
        slots[slots.index(min(slots))] += value
    return max(slots)


def totals(per_corner, extraction_wall, hand_wall, workers):
    """Wall and summed seconds of the three flows and their ratios.

    per_corner maps a corner to its extraction, hand and limit seconds.
    """
    sums = {flow: sum(corner[flow] for corner in per_corner.values()) for flow in ("extraction", "hand", "limit")}
    wall = {"extraction": extraction_wall, "hand": hand_wall,
            "limit": parallel_span([corner["limit"] for corner in per_corner.values()], workers)}

    def ratios(figures):
        return {"hand_to_extraction": figures["hand"] / figures["extraction"],
                "extraction_to_limit": figures["extraction"] / figures["limit"],
                "hand_to_limit": figures["hand"] / figures["limit"]}

    return {"wall": wall, "sum": sums}, {"wall": ratios(wall), "sum": ratios(sums)}


def extraction_seconds(corner):
    """Load, sweeps, other work and total of one corner's extraction worker."""
    seconds = corner["seconds"]
    other = seconds["multipliers"] + seconds["c_comp"] + sum(corner["transient_seconds"].values())
    return {"load": seconds["load"], "sweeps": seconds["sweeps"], "multipliers": seconds["multipliers"],
            "c_comp": seconds["c_comp"], "transients": sum(corner["transient_seconds"].values()),
            "other": other, "total": seconds["load"] + seconds["sweeps"] + other}


def run(pad_path, build="build", workers=None, log=print, netlist_config="netlist.toml", command=None):
    """Time the extraction with an empty cache, the hand flow and the limit; write BUILD/perf/CELL.json.

    With a command, BUILD/perf/CELL.md is written as well. Return the record.
    """
    program = ngspice_program()
    version = program_version(program)
    pad = corners.load_pad(pad_path)
    cell = pad["cell"]
    workers = workers or job.worker_count()
    root = Path(build) / "perf" / cell
    extract_build = root / "extract"
    record_path = Path(build) / "perf" / f"{cell}.json"
    record_path.unlink(missing_ok=True)
    for folder in (extract_build, root / "hand", root / "netlist"):
        shutil.rmtree(folder, ignore_errors=True)

    # extract with an empty cache
    log(f"extraction of {cell} into {extract_build}, {workers} workers")
    started = time.monotonic()
    summary = extraction.run(pad_path, build=str(extract_build), netlist_config=netlist_config, workers=workers, log=log)
    extraction_wall = time.monotonic() - started
    stale = [name for name, corner in summary["corners"].items() if any(corner["cached"].values())]
    if stale:
        raise PerfError(f"corners {', '.join(stale)} came from a cache, so the extraction was not timed")
    columns = corners.read_corners(pad_path)
    kept = {corner.name: read_kept(extract_build / "extract" / cell / f"{corner.name}.npz", corner.name)
            for corner in columns.values()}
    log(f"extraction: {extraction_wall:.0f} s")

    # write the whole netlist and one deck a corner
    mark = time.monotonic()
    whole_path, rows = whole_netlist(netlist_config, root / "netlist", kits.of_pad(pad),
                                     job.netlist_source(pad, pad_path))
    jobs = []
    for corner in columns.values():
        plans = {mode: dc_runs(curve.voltage_mv, f"{corner.name} {mode}") for mode, curve in kept[corner.name].items()}
        text = hand_deck(pad, corner, whole_path.resolve(), job.models_line(pad, corner),
                         sweep.plan_levels(pad, corner), plans)
        jobs.append({"label": corner.name, "plans": plans, "deck": text,
                     "run_dir": str(root / "hand" / corner.name),
                     "points": sum(len(curve.voltage_mv) for curve in kept[corner.name].values())})
    jobs.sort(key=lambda job: -job["points"])
    prepare_seconds = time.monotonic() - mark
    log(f"hand flow: {whole_path} with {len(rows)} substitutions, {len(jobs)} decks")

    # run the hand flow with the same parallel count
    hands, hand_wall = run_hands(program, jobs, workers, log)
    log(f"hand flow: {hand_wall:.0f} s")

    # compare the currents point by point
    currents = compare(kept, {name: result["curves"] for name, result in hands.items()})
    worst = currents["worst"]
    log(f"currents: {currents['points']} points, worst {worst['difference_a']:.3g} A "
        f"({worst['share']:.3g} of the tolerance) at {worst['corner']} {worst['mode']} {worst['pad_mv']} mV")

    # gather the seconds of every flow by corner
    per_corner = {}
    for name, corner in summary["corners"].items():
        figures = extraction_seconds(corner)
        hand = {key: value for key, value in hands[name].items() if key != "curves"}
        per_corner[name] = {"extraction": figures, "hand": hand, "limit": figures["load"] + figures["sweeps"],
                            "points": corner["points"]}
    flat = {name: {"extraction": entry["extraction"]["total"], "hand": entry["hand"]["wall"], "limit": entry["limit"]}
            for name, entry in per_corner.items()}
    total, ratio = totals(flat, extraction_wall, hand_wall, workers)

    record = {
        "cell": cell, "pad": str(pad_path),
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "cores": len(os.sched_getaffinity(0)), "workers": workers, "models": pad.get("models", "kit"),
        "ngspice": {"extraction": summary["ngspice"], "hand": version},
        "corners": per_corner, "totals": total, "ratios": ratio,
        "extraction_steps": summary["seconds"],
        "hand_netlist": {"path": str(whole_path), "substitutions": len(rows), "prepare_seconds": prepare_seconds},
        "currents": currents,
    }
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps(record, indent=1))
    log(f"wrote {record_path}")
    if command:
        markdown_path = record_path.with_suffix(".md")
        markdown_path.write_text(markdown(record, command))
        log(f"wrote {markdown_path}")
    if not currents["within_tolerance"]:
        raise PerfError(f"the hand flow's current differs from the extraction's by {worst['share']:.3g} times "
                        f"the tolerance at {worst['corner']} {worst['mode']} {worst['pad_mv']} mV")
    return record


def markdown(record, command):
    """The short report of one comparison."""
    cell = record["cell"]
    ratios = record["ratios"]
    total = record["totals"]
    currents = record["currents"]
    worst = currents["worst"]
    versions = sorted(set(record["ngspice"].values()))
    if record.get("models") == "own":
        sources = "the pad's own netlist and device models"
    else:
        sources = ("`.lib` of the kit's models, `.include` of the whole kit netlist with the substitutions "
                   "of netlist.toml")
    lines = [
        f"# {cell}: extraction time against the hand flow",
        "",
        f"The three corners of {cell} were extracted with an empty cache and then swept again as the hand "
        f"flow, which is one `ngspice -b` run a corner with {sources}, the extraction's fixture and one `dc` "
        f"command for each coarse span and each fine run of the extraction. The limit of a corner is one load plus the "
        f"points, taken from the extraction's own load and sweep times. Both flows ran {record['workers']} "
        f"corners at a time with one ngspice thread each, on {record['cores']} cores.",
        "",
        f"The record was made by `{command}` on {record['date'][:10]} with {' and '.join(versions)} "
        f"(libngspice for the extraction, the ngspice program for the hand flow).",
        "",
        "## Time by corner",
        "",
        "| corner | extraction load (s) | extraction sweeps (s) | extraction other work (s) | extraction (s) | "
        "hand flow load (s) | hand flow sweeps (s) | hand flow (s) | limit (s) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in record["corners"].items():
        extraction = corner["extraction"]
        hand = corner["hand"]
        lines.append(f"| {name} | {extraction['load']:.1f} | {extraction['sweeps']:.1f} | {extraction['other']:.1f} | "
                     f"{extraction['total']:.1f} | {hand['load']:.1f} | {hand['sweeps']:.1f} | {hand['wall']:.1f} | "
                     f"{corner['limit']:.1f} |")
    lines += [
        "",
        "Other work is the sweeps with a scaled multiplier, C_comp by AC and by charge, and the ramp transients.",
        "",
        "## Totals and ratios",
        "",
        "The wall clock of the extraction is the whole `extract` call, with netlist preparation, tables and "
        "writing. The wall clock of the hand flow runs from the first launch to the last exit. The limit's "
        "wall clock is its largest corner when every corner has its own worker.",
        "",
        "| figure | extraction | hand flow | limit | hand / extraction | extraction / limit | hand / limit |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for key, label in (("wall", "wall clock (s)"), ("sum", "sum over corners (s)")):
        lines.append(f"| {label} | {total[key]['extraction']:.1f} | {total[key]['hand']:.1f} | "
                     f"{total[key]['limit']:.1f} | {ratios[key]['hand_to_extraction']:.2f} | "
                     f"{ratios[key]['extraction_to_limit']:.2f} | {ratios[key]['hand_to_limit']:.2f} |")
    lines += [
        "",
        "The extraction also measures C_comp, repeats the three-state sweep with the substituted device scaled "
        "and simulates the ramp transients, none of which the hand flow does. Its sweep part (load and sweeps, "
        "the limit column) is the like-for-like figure, and hand / limit compares the hand flow with it.",
        "",
    ]
    if ratios["wall"]["hand_to_limit"] < 1:
        lines += [below_limit(record), ""]
    lines += [
        "## Same points",
        "",
        f"The hand flow's currents were compared with the extraction's kept currents at all {currents['points']} "
        f"points, with a tolerance of {currents['tolerance']['relative']:g} of the current or "
        f"{currents['tolerance']['floor_a']:g} A, whichever is larger. The largest difference was "
        f"{worst['difference_a']:.3g} A at {worst['pad_mv'] / 1000:.3f} V in the {worst['mode']} sweep at "
        f"{worst['corner']}, which is {worst['share']:.3g} of the tolerance there.",
        "",
    ]
    if not currents["within_tolerance"]:
        lines += ["The currents are outside the tolerance, so these runs did not simulate the same points.", ""]
    return "\n".join(lines)


def below_limit(record):
    """A sentence on a hand flow that finished under the limit, with the mean load and sweep times."""
    entries = list(record["corners"].values())

    def mean(flow, part):
        return sum(corner[flow][part] for corner in entries) / len(entries)

    return (f"The hand flow finished under the limit. Its loads took {mean('hand', 'load'):.1f} s on average "
            f"against {mean('extraction', 'load'):.1f} s in the extraction, whose load time also covers starting "
            f"libngspice through InSpice, and its sweeps took {mean('hand', 'sweeps'):.1f} s against "
            f"{mean('extraction', 'sweeps'):.1f} s.")
