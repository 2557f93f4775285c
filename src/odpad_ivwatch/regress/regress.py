"""Regression against the accepted summaries"""

import dataclasses
import shutil
from pathlib import Path

from ..kit import corners
from ..spice import deck
from ..extract import extraction
from ..extract import summary as regression
from ..extract.job import own_models
from ..extract.subtract import tables_of
from ..extract.sweep import MODES

CHANGES = ("process", "temp", "reltol", "gmin")
NAMES = {"pulldown": "[Pulldown]", "pullup": "[Pullup]", "gnd_clamp": "[GND Clamp]",
         "power_clamp": "[POWER Clamp]"}


class RegressError(Exception):
    pass


def requested(process=None, temp=None, reltol=None, gmin=None):
    """The requested change as a dict, with each value checked."""
    change = {}
    if process is not None:
        if not process.strip() or any(character.isspace() for character in process):
            raise RegressError(f"--process '{process}' is not a section name")
        change["process"] = process
    if temp is not None:
        change["temp"] = float(temp)
    for name, value in (("reltol", reltol), ("gmin", gmin)):
        if value is None:
            continue
        try:
            number = float(value)
        except ValueError:
            raise RegressError(f"--{name} {value} is not a number") from None
        if not number > 0:
            raise RegressError(f"--{name} {value} is not above zero")
        change[name] = f"{number:g}"
    return change


def label(change, corner_names):
    parts = ["_".join(corner_names) if corner_names else "all"]
    parts += [f"{name}{change[name]:g}" if isinstance(change[name], float) else f"{name}{change[name]}"
              for name in CHANGES if name in change]
    return "_".join(parts).replace("-", "m")


def chosen_corners(columns, corner_names):
    names = [corner.name for corner in columns.values()]
    unknown = [name for name in corner_names if name not in names]
    if unknown:
        raise RegressError(f"corner {', '.join(unknown)} is not one of {names}")
    return [corner for corner in columns.values() if not corner_names or corner.name in corner_names]


def rerun(pad_path, change, corner_names, build, netlist_config="netlist.toml", workers=None, log=print):
    """Run the sweeps and transients of the chosen corners again under a requested change, into their own build folder."""
    pad = corners.load_pad(pad_path)
    cell = pad["cell"]
    build = Path(build)
    columns = corners.read_corners(pad_path)
    chosen = chosen_corners(columns, corner_names)
    if "process" in change and own_models(pad):
        raise RegressError(f"{cell} carries its own device models, so --process has nothing to change")
    settings = dict(deck.SETTINGS, **{name: change[name] for name in ("reltol", "gmin") if name in change})
    summary_dir = build / "summary" / cell
    if summary_dir.exists():
        shutil.rmtree(summary_dir)
    varied = {name: change[name] for name in ("process", "temp") if name in change}

    # the same netlist and plan as the extraction, every model of a pad in one session a corner
    several = corners.has_models(pad)
    names = ", ".join(corner.name for corner in chosen)
    what = "sweeps of every model" if several else "sweeps and transients"
    log(f"regress: {what} of {names} under {change or 'no change'} into {build}")
    try:
        entries, runs = extraction.rerun(pad_path, change, [dataclasses.replace(corner, **varied) for corner in chosen],
                                         build, settings, netlist_config, workers, log)
    except extraction.ExtractError as error:
        raise RegressError(str(error)) from None
    if several:
        regression.publish_models(entries, summary_dir)
    else:
        regression.publish(entries, summary_dir)
    return entries, runs


def compare(accepted_dir, fresh_dir, tolerance=1.0, corner_names=()):
    """Moves and changed inputs of every compared corner; a corner that one side lacks is refused."""
    return compare_entries(regression.read_folder(accepted_dir), regression.read_folder(fresh_dir), tolerance,
                           corner_names, accepted_dir, fresh_dir)


def compare_models(accepted_dir, fresh_dir, tolerance=1.0, corner_names=()):
    """compare() for a pad of several models, keyed by model; a model that one side lacks is refused."""
    accepted = regression.read_model_folder(accepted_dir)
    fresh = regression.read_model_folder(fresh_dir)
    for name in sorted(set(accepted) | set(fresh)):
        if name not in accepted:
            raise RegressError(f"{accepted_dir} has no accepted summary of {name}; run ivwatch accept")
        if name not in fresh:
            raise RegressError(f"{fresh_dir} has no summary of {name}, which is accepted")
    return {name: compare_entries(accepted[name], fresh[name], tolerance, corner_names, accepted_dir, fresh_dir)
            for name in fresh}


def compare_entries(accepted, fresh, tolerance, corner_names, accepted_dir, fresh_dir):
    names = list(corner_names) or sorted(set(accepted) | set(fresh))
    for name in names:
        if name not in accepted:
            raise RegressError(f"{accepted_dir} has no accepted summary of {name}; run ivwatch accept")
        if name not in fresh:
            raise RegressError(f"{fresh_dir} has no summary of {name}; the extraction did not finish")
    moves = []
    changes = []
    for name in names:
        try:
            moves += regression.moves(accepted[name], fresh[name], tolerance)
            moves += regression.waveform_moves(accepted[name], fresh[name], tolerance)
        except regression.SummaryError as error:
            raise RegressError(str(error)) from None
        changes += regression.changes(accepted[name], fresh[name])
    points = sum(len(fresh[name]["tables"][table]["current_a"]) for name in names for table in fresh[name]["tables"])
    points += sum(regression.waveform_values(fresh[name]) for name in names)
    return moves, changes, names, points


def split(moves):
    """Table moves and waveform moves of one comparison."""
    tables = [move for move in moves if isinstance(move, regression.Move)]
    waveforms = [move for move in moves if isinstance(move, regression.WaveformMove)]
    if len(tables) + len(waveforms) != len(moves):
        raise RegressError("a move is neither a table value nor a waveform value")
    return tables, waveforms


def accept(fresh_dir, accepted_dir, corner_names):
    """Copy an extraction's summaries over the accepted ones; return what was replaced."""
    fresh = regression.read_folder(fresh_dir)
    checked(fresh, fresh_dir, corner_names)
    old, text = read_old(accepted_dir, regression.read_folder)
    text += replaced_lines(old, fresh)
    regression.publish(fresh, accepted_dir)
    text.append(f"accept: {len(fresh)} summaries copied from {fresh_dir} to {accepted_dir}")
    return text


def accept_models(fresh_dir, accepted_dir, corner_names):
    """accept() for a pad of several models, whose corners are copied as one file each."""
    fresh = regression.read_model_folder(fresh_dir)
    for entries in fresh.values():
        checked(entries, fresh_dir, corner_names)
    old, text = read_old(accepted_dir, regression.read_model_folder)
    for name, entries in fresh.items():
        text += [f"{name}: {line}" for line in replaced_lines(old.get(name, {}), entries)]
    text += [f"removed: {name}, which the extraction no longer has" for name in sorted(set(old) - set(fresh))]
    regression.publish_models(fresh, accepted_dir)
    count = len(next(iter(fresh.values())))
    text.append(f"accept: {count} summaries of {len(fresh)} models copied from {fresh_dir} to {accepted_dir}")
    return text


def read_old(accepted_dir, reader):
    """The accepted summaries that a copy replaces; a garbled file does not stop the copy."""
    if not Path(accepted_dir).is_dir():
        return {}, []
    try:
        return reader(accepted_dir), []
    except regression.SummaryError as error:
        return {}, [f"accept: the accepted summaries could not be read ({error}), so they are replaced whole"]


def checked(fresh, fresh_dir, corner_names):
    """Refuse summaries run under a requested change, or lacking a corner."""
    varied = sorted(name for name, entry in fresh.items() if entry["change"])
    if varied:
        raise RegressError(f"{fresh_dir} holds summaries of {', '.join(varied)} run under a requested change; "
                           f"only an extraction's summaries are accepted")
    missing = [name for name in corner_names if name not in fresh]
    if missing:
        raise RegressError(f"{fresh_dir} has no summary of {', '.join(missing)}; the extraction did not finish")


def replaced_lines(old, fresh):
    """What copying the fresh summaries over the old ones replaces, corner by corner."""
    text = []
    for name, entry in fresh.items():
        if name not in old:
            text.append(f"new: {name}, no accepted summary before")
            continue
        for table, table_mv, what in regression.replaced(old[name], entry):
            where = "" if table_mv is None else f" at pad {regression.pad_mv(entry, table, table_mv) / 1000:.3f} V"
            text.append(f"replaced: {name} {table}{where}: {what}")
        for edge, time_ps, what in regression.replaced_waveforms(old[name], entry):
            where = "" if time_ps is None else f" at {time_ps / 1000:.1f} ns"
            text.append(f"replaced: {name} {regression.edge_text(edge)}{where}: {what}")
        for change in regression.changes(old[name], entry):
            text.append(f"changed input: {name} {change.what}: {value_text(change.accepted)} -> "
                        f"{value_text(change.fresh)}")
    for name in sorted(set(old) - set(fresh)):
        text.append(f"removed: {name}, which the extraction no longer has")
    return text


def value_text(value):
    return "absent" if value is None else str(value)


def lines(moves, changes, names, points, tolerance):
    """What the regress command prints: every move, one line a run, then the changed inputs."""
    table_moves, waveform_moves = split(moves)
    text = []
    for move in table_moves:
        text.append(f"moved: {move.corner} {move.table} at pad {move.pad_mv / 1000:.3f} V "
                    f"(table {move.table_mv / 1000:.3f} V): accepted {move.accepted_a:.4e} A, now {move.fresh_a:.4e} A, "
                    f"{move.excess:.3g} of the tolerance")
    for span in regression.spans(table_moves):
        worst = span["worst"]
        values = "value" if span["count"] == 1 else "values"
        text.append(f"{span['corner']} {span['table']}: {span['count']} {values} moved on table "
                    f"{span['start_mv'] / 1000:.3f} to {span['stop_mv'] / 1000:.3f} V, largest at pad "
                    f"{worst.pad_mv / 1000:.3f} V ({worst.excess:.3g} of the tolerance)")
    for move in waveform_moves:
        text.append(f"moved: {move.corner} {regression.edge_text(move.edge)} at {move.time_ps / 1000:.1f} ns: "
                    f"accepted {move.accepted_v:.6g} V, now {move.fresh_v:.6g} V, {move.excess:.3g} of the tolerance")
    for span in regression.waveform_spans(waveform_moves):
        worst = span["worst"]
        values = "value" if span["count"] == 1 else "values"
        text.append(f"{span['corner']} {regression.edge_text(span['edge'])}: {span['count']} {values} moved from "
                    f"{span['start_ps'] / 1000:.1f} to {span['stop_ps'] / 1000:.1f} ns, largest at "
                    f"{worst.time_ps / 1000:.1f} ns ({worst.excess:.3g} of the tolerance)")
    for change in changes:
        text.append(f"changed input: {change.corner} {change.what}: {value_text(change.accepted)} -> "
                    f"{value_text(change.fresh)}")
    if moves:
        text.append(f"regress: {len(moves)} of {points} values moved past {tolerance:g} playback bound "
                    f"({tolerance:g} % of the swing for a waveform) at {', '.join(sorted({move.corner for move in moves}))}")
    else:
        text.append(f"regress: nothing moved in {points} values of {', '.join(names)} "
                    f"(tolerance {tolerance:g} playback bound, or {tolerance:g} % of the swing for a waveform); "
                    f"{len(changes)} inputs changed")
    return text


def markdown(cell, moves, changes, names, points, tolerance, command, facts, modes=MODES):
    """The report of one regression run; modes are the pad's own, which name the tables it has."""
    return "\n".join(heading(cell, tolerance, command, facts)
                     + sections(moves, changes, names, points, modes, "##"))


def markdown_models(cell, found, tolerance, command, facts, modes=MODES):
    """The report of one regression run of a pad of several models, a section a model."""
    out = heading(cell, tolerance, command, facts)
    for model, (moves, changes, names, points) in found.items():
        out += [f"## {model}", ""] + sections(moves, changes, names, points, modes, "###")
    return "\n".join(out)


def heading(cell, tolerance, command, facts):
    out = [f"# Regression of {cell}: {facts['title']}", ""]
    out.append(
        f"This report was written by `{command}` on {facts['date']} with {facts['ngspice']}, on "
        f"{facts['cores']} cores in {facts['seconds']:.0f} s. {facts['what']} The fresh summaries were compared "
        f"with the accepted ones in tests/cases/{cell}/ point by point on the 50 mV grid of every table, "
        f"before row choice. A value has moved when it differs from the accepted value by more than "
        f"{tolerance:g} playback bound (5 % of the accepted current or 50 uA, whichever is larger). "
        f"Where the summaries hold the output waveforms, they were compared on their fixed time grid, and a "
        f"waveform value has moved when it differs by more than {tolerance:g} % of the accepted waveform's swing.")
    out.append("")
    return out


def sections(moves, changes, names, points, modes, level):
    """Moved tables, moved waveforms and changed inputs of one comparison, under headings of the level."""
    table_moves, waveform_moves = split(moves)
    out = [f"{level} Moved tables", ""]
    runs = regression.spans(table_moves)
    if not moves:
        out.append(f"Nothing moved in the {points} values of {', '.join(names)}.")
    elif not runs:
        out.append(f"No table value moved at {', '.join(names)}.")
    else:
        out.append("| corner | table | table voltage (V) | values moved | largest move at pad (V) | accepted (A) "
                   "| now (A) | change of \\|I\\| | of the tolerance |")
        out.append("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
        for run in runs:
            worst = run["worst"]
            change = abs(worst.fresh_a) / abs(worst.accepted_a) - 1 if worst.accepted_a else float("inf")
            out.append(f"| {run['corner']} | {NAMES[run['table']]} | {run['start_mv'] / 1000:.2f} to "
                       f"{run['stop_mv'] / 1000:.2f} | {run['count']} | {worst.pad_mv / 1000:.2f} | "
                       f"{worst.accepted_a:.4e} | {worst.fresh_a:.4e} | {change:+.1%} | {worst.excess:.3g} |")
        still = [f"{NAMES[table]} at {name}" for name in names for table in tables_of(modes)
                 if not any(move.corner == name and move.table == table for move in table_moves)]
        out.append("")
        out.append(f"{len(moves)} of {points} values moved. "
                   + (f"Nothing moved in {', '.join(still)}." if still else "Every table moved somewhere."))
    out.append("")
    out.append(f"{level} Moved waveforms")
    out.append("")
    runs = regression.waveform_spans(waveform_moves)
    if not runs:
        out.append("No waveform value moved.")
    else:
        out.append("| corner | waveform | time (ns) | values moved | largest move at (ns) | accepted (V) | now (V) "
                   "| swing (V) | of the tolerance |")
        out.append("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
        for run in runs:
            worst = run["worst"]
            out.append(f"| {run['corner']} | {regression.edge_text(run['edge'])} | {run['start_ps'] / 1000:.1f} to "
                       f"{run['stop_ps'] / 1000:.1f} | {run['count']} | {worst.time_ps / 1000:.1f} | "
                       f"{worst.accepted_v:.6g} | {worst.fresh_v:.6g} | {worst.swing_v:.4g} | {worst.excess:.3g} |")
        if not table_moves:
            out.append("")
            out.append(f"{len(moves)} of {points} values moved.")
    out.append("")
    out.append(f"{level} Changed inputs")
    out.append("")
    if not changes:
        out.append("No input, condition or setting differs from the accepted summaries.")
    else:
        out.append("| corner | input | accepted | now |")
        out.append("| --- | --- | --- | --- |")
        for change in changes:
            out.append(f"| {change.corner} | {change.what} | {value_text(change.accepted)} | "
                       f"{value_text(change.fresh)} |")
    out.append("")
    return out
