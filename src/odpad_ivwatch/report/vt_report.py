"""V-t playback report section"""

import json
from pathlib import Path

from ..verify.model_run import TIMING_FLOOR_S, TIMING_SHARE
from ..verify.vt_playback import DEPENDENT_SINE, FIXTURE_SHARE, PLOT_ARRAYS

BENCH = "vt"
FILES = {"tables": "vt_tables.json", "playback": "vt_playback.json"}
PLOT_CORNER = "tt"


def run_folder(build, cell, corner):
    return Path(build) / BENCH / cell / corner


def records(build, cell, corner_names):
    """Both records of every corner, or for a record that is missing the words that say so."""
    found = {}
    for name in corner_names:
        folder = run_folder(build, cell, name)
        found[name] = {}
        for key, file_name in FILES.items():
            path = folder / file_name
            if not path.is_file():
                found[name][key] = f"not run: {path} does not exist"
                continue
            try:
                found[name][key] = json.loads(path.read_text())
            except ValueError as error:
                raise ValueError(f"{path} is not a JSON record: {error}") from None
    return found


def plot_name(cell, corner=PLOT_CORNER):
    return f"{cell}_vt_playback_{corner}.png"


def arrays_path(build, cell, corner=PLOT_CORNER):
    return run_folder(build, cell, corner) / PLOT_ARRAYS


def fixture_label(entry):
    return f"{entry['edge']} into {entry['r_fixture']:g} ohm to {entry['v_fixture']:g} V"


def crossing_cell(crossing):
    model = "never" if crossing["model_ps"] is None else f"{crossing['model_ps']:.1f}"
    return f"{crossing['transistor_ps']:.1f} / {model} ({crossing['timing_excess']:.3f})"


def playback_row(corner, entry, side):
    cells = " | ".join(crossing_cell(crossing) for crossing in entry["crossings"])
    if entry.get("problem"):
        voltage = f"did not run: {entry['problem']}"
    else:
        voltage = f"{entry['voltage_percent']:.2f}"
    return (f"| {corner} | {entry['load']} | {entry['edge']} | {side} | {cells} | {entry['timing_excess']:.3f} | "
            f"{voltage} |")


def fixture_lines(found):
    lines = [
        "| corner | waveform | swing (V) | fixture figure | worst at (ns) | worst sine of the edge |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in found.items():
        record = corner["tables"]
        if isinstance(record, str):
            lines.append(f"| {name} | {record} | | | | |")
            continue
        for entry in record["fixtures"]:
            where = (f"{entry['worst_at_ns']:.3f}" if "worst_at_ns" in entry
                     else f"the model did not run: {entry['problem']}")
            lines.append(f"| {name} | {fixture_label(entry)} | {entry['swing_v']:.4f} | "
                         f"{entry['fixture_excess']:.3f} | {where} | {sine_cell(record, entry['edge'])} |")
        for edge in record.get("left_out", []):
            lines.append(f"| {name} | {edge}: left out of the file, listed in signoff/pending | | | | |")
    return lines


def sine_cell(record, edge):
    sine = record["worst_sine"].get(edge)
    return "not solved" if sine is None else f"{sine:.3f}"


def playback_lines(found):
    lines = [
        "| corner | load | edge | model | 20 % (ps) | 50 % (ps) | 80 % (ps) | timing figure | voltage difference (% of swing) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in found.items():
        record = corner["playback"]
        if isinstance(record, str):
            lines.append(f"| {name} | {record} | | | | | | | |")
            continue
        outside = {(entry["load"], entry["edge"]): entry for entry in record["pybis2spice"]["entries"]}
        for entry in record["entries"]:
            lines.append(playback_row(name, entry, "written"))
            if (entry["load"], entry["edge"]) in outside:
                lines.append(playback_row(name, outside[(entry["load"], entry["edge"])], "pybis2spice"))
        for edge in record.get("left_out", []):
            lines.append(f"| {name} | every load | {edge} | left out of the file, listed in signoff/pending | | | | | |")
    return lines


def converter_lines(found):
    """pybis2spice's load, the choices it makes on its own and the edges it was not given."""
    played = {name: corner["playback"] for name, corner in found.items() if not isinstance(corner["playback"], str)}
    if not played:
        return []
    loads = sorted({record["pybis2spice"]["load"] for record in played.values()})
    choices = []
    for record in played.values():
        choices += [choice for choice in record["pybis2spice"]["choices"] if choice not in choices]
    lines = [f"pybis2spice converts the same file into its own subcircuit, which was run into {', '.join(loads)}. "
             f"Its figures are shown beside the model's and gate nothing. The converter makes these choices of "
             f"its own, which the written model does not:", ""]
    lines += [f"- {choice[0].upper()}{choice[1:]}." for choice in choices]
    lines.append("")
    left_out = [f"the {edge} edge at {name}" for name, record in played.items()
                for edge in record["pybis2spice"]["left_out"]]
    not_given = [f"the {edge} edge at {name}" for name, record in played.items()
                 for edge in record["pybis2spice"].get("not_given", [])]
    if left_out:
        lines += [f"Left out of the file, so not converted: {', '.join(left_out)}.", ""]
    if not_given:
        lines += [f"Held by the file but not converted, because the converter solves both edges of a column and "
                  f"turns an NA column into NaN sources: {', '.join(not_given)}. These stand in signoff/pending.", ""]
    if not left_out and not not_given:
        lines += ["Every edge of every corner that ran was converted.", ""]
    return lines


def run_lines(found, pad_name):
    lines = [
        "| corner | command | transistor side | transistor (s) | model (s) | pybis2spice (s) | fixtures (s) | window (ns) | step (ps) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in found.items():
        command = f"`ivwatch vt {pad_name} --corner {name}`"
        tables, record = corner["tables"], corner["playback"]
        fixtures = "not run" if isinstance(tables, str) else f"{tables['seconds']['fixtures']:.0f}"
        if isinstance(record, str):
            lines.append(f"| {name} | {command} | not run | | | | {fixtures} | | |")
            continue
        state = "read from the cache" if record["transistor"]["cached"] else "simulated"
        seconds = record["seconds"]
        lines.append(f"| {name} | {command} | {state} | {seconds['transistor']:.0f} | {seconds['model']:.0f} | "
                     f"{seconds['pybis2spice']:.0f} | {fixtures} | {record['window_ns']:g} | {record['step_ps']:g} |")
    return lines


def section(cell, pad_name, found, plot):
    """The report's V-t playback section from every corner's records and the tt plot (a file name or a reason)."""
    lines = [
        "## V-t playback",
        "",
        f"`ivwatch vt {pad_name} --corner C` runs what signoff's vt_tables and vt_playback benches run, outside "
        f"signoff with the same stand-in header as `ivwatch playback`, into build/vt/{cell}/C. The written "
        f"column of the corner is turned into a behavioural model. At every row time of an edge the switching "
        f"coefficients Ku and Kd are solved from the equations of the edge's two fixtures, and a solve where the "
        f"sine of the angle between them falls below {DEPENDENT_SINE:g} is refused. The fixture figure is the worst "
        f"difference of the model in a fixture from the extraction's own transient, where 1.0 is "
        f"{100 * FIXTURE_SHARE:g} % of the waveform's swing.",
        "",
    ]
    lines += fixture_lines(found)
    lines += [
        "",
        f"The model is then played into loads that no fixture uses, against the transistor into the same load. "
        f"Times are counted from time zero of the V-t tables. Each crossing cell gives the transistor's time, "
        f"the model's time and the timing figure of that level, which is the difference over the larger of "
        f"{100 * TIMING_SHARE:g} % of the transistor's delay and {TIMING_FLOOR_S * 1e12:g} ps. A model that "
        f"never crosses counts the whole window. The voltage difference is the worst over the window and "
        f"gates nothing.",
        "",
    ]
    lines += playback_lines(found)
    lines.append("")
    lines += converter_lines(found)
    corner = plot.get("corner", PLOT_CORNER)
    if "image" in plot:
        lines += [f"Both edges at {corner} of the transistor, the written model and pybis2spice into "
                  f"pybis2spice's load:", "",
                  f"![V-t playback of {cell} at {corner}]({plot['image']})", ""]
    else:
        lines += [f"No plot of {corner} was drawn, because {plot['reason']}.", ""]
    lines += ["The runs that made these records:", ""]
    lines += run_lines(found, pad_name)
    lines.append("")
    return lines


def ran(found):
    """Corners with both records."""
    return [name for name, corner in found.items() if not any(isinstance(record, str) for record in corner.values())]
