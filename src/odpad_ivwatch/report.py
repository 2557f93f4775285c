"""Model assembly and reports"""

import json
import time
from pathlib import Path

import numpy as np

from .deck import SETTINGS
from .ibis.model import IbisModel, IbisTable
from .subtract import TABLES

COLUMNS = ("typ", "min", "max")


def ibis_model(pad, columns, table_set, results, netlist_path):
    """The written model of one pad from its tables and corners."""
    cell = pad["cell"]
    typ = columns["typ"]
    version = results["typ"][1]["ngspice"]
    liberty = ", ".join(columns[c].liberty.name for c in COLUMNS)
    vcc = {c: columns[c].vcc_mv / 1000 for c in COLUMNS}
    gnd = table_set.tables["gnd_clamp"]
    power = table_set.tables["power_clamp"]

    source = [
        f"odpad_ivwatch from the sky130 kit cell {cell} (netlist {Path(netlist_path).name}, "
        f"prepared as netlist.toml lists) with the kit's combined device models, "
        f"sections {', '.join(columns[c].process for c in COLUMNS)}.",
        f"Corners from the Liberty headers {liberty}.",
        f"Simulated in {version} through libngspice with reltol={SETTINGS['reltol']}, "
        f"gmin={SETTINGS['gmin']}, one thread, no hsa compatibility mode.",
    ]
    notes = [
        f"Columns: typ is {typ.name} at {vcc['typ']:.2f} V and {typ.temp:g} C, min is "
        f"{columns['min'].name} at {vcc['min']:.2f} V and {columns['min'].temp:g} C, max is "
        f"{columns['max'].name} at {vcc['max']:.2f} V and {columns['max'].temp:g} C. The kit "
        f"ships no ff Liberty for this pad at 3.6 V, so the max column is a 5.5 V operating "
        f"point and not a +10 % corner of 3.3 V.",
        "The pulldown and pullup are the driving sweeps less the three-state sweep over the "
        "whole pad range, as the IBIS-Users messages of 9 September 2004 and 19 March 2008 "
        "advise. The clamps were then chopped from the three-state sweep.",
        f"The GND clamp table holds the three-state current less its value at 0 V, from "
        f"{gnd.span[0] / 1000:.2f} V to 0 V. The POWER clamp table holds the three-state current from "
        f"{power.span[0] / 1000:.2f} V to {power.span[1] / 1000:.2f} V Vcc-relative, and a column "
        f"whose Vcc is below {power.span[1] / 1000:.2f} V holds its 0 V pad value beyond its "
        f"own Vcc. Both clamp tables end in two rows of equal current, so that a simulator "
        f"extrapolates them flat and counts the three-state current exactly once.",
        "The model is of the die. The package parasitics are zero.",
        "The local ESD device of the input path is simulated at W = 17.5 um with the "
        "multiplier 5.4/17.5, because the kit's model bins start at W = 17.495 um.",
        "This file has no ramp and no V-t waveforms yet.",
    ]
    ibis_tables = []
    for table in TABLES:
        entry = table_set.tables[table]
        ibis_tables.append(IbisTable(entry.keyword, np.asarray(entry.rows_mv, dtype=np.int64),
                                     {c: np.asarray(entry.columns[c], dtype=float) for c in COLUMNS}))
    return IbisModel(
        file_name=f"{cell.lower()}.ibs",
        file_rev="0.1",
        date=time.strftime("%Y-%m-%d", time.gmtime()),
        source=source,
        notes=notes,
        disclaimer=["This model was extracted by simulation of the kit's netlist and carries no "
                    "measured data."],
        copyright=["The kit's netlist and device models are under the Apache License 2.0."],
        component=pad.get("component", cell),
        manufacturer="SkyWater sky130 open kit",
        pin_name=pad["pad"],
        signal_name=pad["pad"],
        model_name=pad.get("model", cell),
        model_type="I/O",
        polarity="Non-Inverting",
        enable="Active-Low" if pad["enable"].get("active", "low") == "low" else "Active-High",
        c_comp={c: float(results[c][1]["c_comp"]) for c in COLUMNS},
        voltage_range=vcc,
        temperature_range={c: float(columns[c].temp) for c in COLUMNS},
        vinl={c: float(columns[c].vinl) for c in COLUMNS},
        vinh={c: float(columns[c].vinh) for c in COLUMNS},
        tables=ibis_tables,
    )


def extraction_summary(pad, columns, corner_tables, table_set, results, timings):
    corners = {}
    for column in COLUMNS:
        corner = columns[column]
        meta = results[column][1]
        corners[corner.name] = {
            "column": column,
            "vcc": corner.vcc_mv / 1000,
            "vcore": corner.vcore_mv / 1000,
            "temp": corner.temp,
            "c_comp_f": meta["c_comp"],
            "data_leak": corner_tables[column].data_leak,
            "points": meta["points"],
            "refined_intervals": len(meta["refined_mv"]),
            "grid_excess": {mode: table_set.excess[(column, mode)] for mode in ("low", "high", "z")},
            "seconds": meta["seconds"],
            "max_rss_kb": meta["max_rss_kb"],
            "cores": meta.get("cores"),
            "cached": meta["cached"],
        }
    return {
        "cell": pad["cell"],
        "ngspice": results["typ"][1]["ngspice"],
        "settings": SETTINGS,
        "corners": corners,
        "rows": {name: len(table.rows_mv) for name, table in table_set.tables.items()},
        "flat_end_change_a": {name: table.flat_change for name, table in table_set.tables.items()
                              if table.pins},
        "stuck": table_set.stuck,
        "full": table_set.full,
    }


def write_summary(summary, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1, default=float) + "\n")


def playback_records(build, corner_names):
    records = {}
    for name in corner_names:
        path = Path(build) / "playback" / name / "figures.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist; run ivwatch playback for corner {name} first")
        records[name] = json.loads(path.read_text())
    return records


def markdown(summary, playback, command, cores):
    """The committed short report of one extraction and its playback."""
    cell = summary["cell"]
    lines = [
        f"# {cell}: I-V tables and playback",
        "",
        f"This file is generated by `{command}` from build/ibis/{cell}.report.json and "
        f"build/playback/*/figures.json. Do not edit it.",
        "",
        f"The runs were `ivwatch extract {cell}`, `ivwatch playback {cell} --corner C` for each "
        f"corner and `{command}`, on {time.strftime('%Y-%m-%d', time.gmtime())}, with {cores} cores "
        f"available to each. The extraction ran {summary['ngspice']} through libngspice with reltol = "
        f"{summary['settings']['reltol']} and gmin = {summary['settings']['gmin']}. Playback ran "
        f"against the same prepared netlist and the kit's combined models. A figure of 1.0 is the "
        f"bound (5 % of the transistor current or 50 uA, whichever is larger).",
        "",
        "## Figures by corner",
        "",
        "| corner | Vcc (V) | temp (C) | low_excess | high_excess | z_excess | sum_excess | misses | C_comp (pF) | data leak |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in summary["corners"].items():
        figures = playback[name]["figures"]
        lines.append(
            f"| {name} | {corner['vcc']:.2f} | {corner['temp']:g} | {figures['low_excess']:.3f} | "
            f"{figures['high_excess']:.3f} | {figures['z_excess']:.3f} | {figures['sum_excess']:.3f} | "
            f"{playback[name]['misses']} | {corner['c_comp_f'] * 1e12:.3f} | {corner['data_leak']:.2g} |")
    lines += [
        "",
        "The data-leak figure is the largest difference between the three-state sweeps with the data "
        "input low and high, in playback bounds. It is reported and does not change the tables.",
        "",
        "## Rows and points",
        "",
        "| table | rows |",
        "| --- | --- |",
    ]
    for name, rows in summary["rows"].items():
        lines.append(f"| {name} | {rows} |")
    lines += [
        "",
        "| corner | swept points (low, high, z, z with data high) | refined intervals | unseen points (low, high, z) |",
        "| --- | --- | --- | --- |",
    ]
    for name, corner in summary["corners"].items():
        points = corner["points"]
        unseen = playback[name]["points"]
        lines.append(f"| {name} | {points['low']}, {points['high']}, {points['z']}, {points['z_high']} | "
                     f"{corner['refined_intervals']} | {unseen['low']}, {unseen['high']}, {unseen['z']} |")
    lines += [
        "",
        "## Time and memory",
        "",
        "Each corner ran in its own process with one ngspice thread. The sweep times are those of the run "
        "that filled the raw-sweep cache.",
        "",
        "| corner | load (s) | sweeps (s) | AC (s) | peak memory (MB) | playback load (s) | playback sweeps (s) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in summary["corners"].items():
        seconds = corner["seconds"]
        played = playback[name]["seconds"]
        lines.append(f"| {name} | {seconds['load']:.0f} | {seconds['sweeps']:.0f} | {seconds['ac']:.1f} | "
                     f"{corner['max_rss_kb'] / 1024:.0f} | {played['load']:.0f} | {played['sweeps']:.0f} |")
    steps = summary["seconds"]
    lines += [
        "",
        f"The extraction took {steps['total']:.0f} s in all: "
        f"{steps['prepare']:.1f} s to prepare the netlist and plan, "
        f"{steps['simulate']:.1f} s to simulate or read the cache, {steps['tables']:.1f} s to subtract "
        f"and choose rows and {steps['write']:.2f} s to write the model.",
        "",
    ]
    return "\n".join(lines)
