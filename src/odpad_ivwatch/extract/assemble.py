"""IBIS model of an extracted pad"""

import time
from pathlib import Path

import numpy as np

from ..kit.corners import is_terminator
from ..kit.kits import library_lines, of_pad
from ..spice.deck import SETTINGS
from ..ibis.model import CORNERS, IbisModel, IbisRamp, IbisTable, IbisWaveform
from .subtract import TABLES
from .trip import STEP_MV
from .waveforms import ROW_SHARE


KIT_COPYRIGHT = "The kit's netlist and device models are under the Apache License 2.0."


def ibis_model(pad, columns, table_set, results, netlist_path, ramps, substitutions=(), moved=None, vt=None,
               left_out=(), thresholds=None):
    """The written model of one pad from its tables, ramps, V-t tables and corners.

    A pad without an enable and a data pin is written as an Input model with its clamp tables alone.
    """
    cell = pad["cell"]
    typ = columns["typ"]
    version = results["typ"]["sweep"][1]["ngspice"]
    liberty = ", ".join(columns[c].liberty.name for c in CORNERS)
    vcc = {c: columns[c].vcc_mv / 1000 for c in CORNERS}
    gnd = table_set.tables["gnd_clamp"]
    power = table_set.tables["power_clamp"]
    driver = bool(ramps)
    vt = vt or {}

    own = pad.get("models", "kit") == "own"
    kit = of_pad(pad)
    if own:
        origin = (f"odpad_ivwatch from its own test netlist of {cell} ({Path(netlist_path).name}), "
                  f"which carries its own device models.")
    else:
        origin = (f"odpad_ivwatch from {kit['description']} cell {cell} (netlist {Path(netlist_path).name}, "
                  f"prepared as netlist.toml lists) with {kit['models']['description']}, "
                  f"sections {section_text(kit, columns)}.")
    source = [
        origin,
        f"Corners from the Liberty headers {liberty}.",
        f"Simulated in {version} through libngspice with reltol={SETTINGS['reltol']}, "
        f"gmin={SETTINGS['gmin']}, trtol={SETTINGS['trtol']}, one thread, no hsa compatibility mode.",
    ]
    if driver:
        settings = pad["transients"]
        windows = ", ".join(f"{columns[c].name} {settings['window_ns'][columns[c].name]:g} ns" for c in CORNERS)
        source.append(f"The transients ran with a time step limit of {settings['step_ps']:g} ps over windows "
                      f"of {windows}.")
    column_note = " ".join(kit.get("column_note", "").split()).format(cell=liberty_cell(columns["max"]),
                                                                       vmax=vcc["max"], vtyp=vcc["typ"])
    notes = [" ".join([
        f"Columns: typ is {typ.name} at {vcc['typ']:.2f} V and {typ.temp:g} C, min is "
        f"{columns['min'].name} at {vcc['min']:.2f} V and {columns['min'].temp:g} C, max is "
        f"{columns['max'].name} at {vcc['max']:.2f} V and {columns['max'].temp:g} C.", column_note]).strip()]
    if driver:
        notes.append("The pulldown and pullup are the driving sweeps less the three-state sweep over the "
                     "whole pad range, as the IBIS-Users messages of 9 September 2004 and 19 March 2008 "
                     "advise. The clamps were then chopped from the three-state sweep.")
    elif is_terminator(pad):
        notes.append("The pad has neither a driver nor an input buffer, so it is written as a Terminator model "
                     "without thresholds. The clamps were chopped from the sweep of the pad with its other pins "
                     f"open ({', '.join(pad.get('open', [])) or 'none'}).")
    else:
        notes.append("The pad has no driver. The clamps were chopped from the sweep of the pad with its "
                     "input enabled.")
    notes += [
        f"The GND clamp table holds the three-state current less its value at 0 V, from "
        f"{gnd.span[0] / 1000:.2f} V to 0 V. The POWER clamp table holds the three-state current from "
        f"{power.span[0] / 1000:.2f} V to {power.span[1] / 1000:.2f} V Vcc-relative, and a column "
        f"whose Vcc is below {power.span[1] / 1000:.2f} V holds its 0 V pad value beyond its "
        f"own Vcc. Both clamp tables end in two rows of equal current, so that a simulator "
        f"extrapolates them flat and counts the three-state current exactly once.",
        "The model is of the die. The package parasitics are zero.",
    ]
    notes += [" ".join(note.split()) for note in kit.get("notes", [])]
    if driver:
        rising = ramps["typ"]["rising"]
        notes += [
            f"The waveforms follow a 100 ps step on {pad['data']['pin']}, and time zero is its 50 % point. "
            f"Each edge runs into {rising['r_load']:g} ohm to ground and into {rising['r_load']:g} ohm to Vcc. A column "
            f"ends at its corner's window and holds its last value beyond it. Rows were chosen so that "
            f"linear interpolation meets every simulated point within {100 * ROW_SHARE:g} % of the swing. The I-V "
            f"tables hold rows on both sides of every fixture's DC end.",
            f"The ramp is the 20 % to 80 % part of the swing between the DC operating points before "
            f"and after the step, from the waveforms into R_load = {rising['r_load']:g} ohm to ground for "
            f"the rising edge and to Vcc for the falling edge.",
        ]
    notes.append("C_comp is the three-state pad's capacitance at Vtyp/2 from an AC analysis at 1 MHz.")
    if thresholds:
        notes += threshold_notes(pad, columns, thresholds)
    notes += [" ".join(row["note"].split()) for row in substitutions if row.get("note")]
    notes += sensitivity_notes(columns, moved or {})
    if left_out:
        parts = [f"{columns[column].name} {name.replace('_gnd', ' into ground').replace('_vcc', ' into Vcc')} "
                 f"({reason})" for column, name, reason in left_out]
        notes.append(f"Left out of the waveforms, as NA or with the whole waveform: {'; '.join(parts)}.")
    missing = [f"{columns[c].name} {edge}" for c in ramps for edge, entry in ramps[c].items() if "error" in entry]
    if missing:
        notes.append(f"The ramp is NA where its transient could not be measured: {', '.join(missing)}.")

    # the tables of the model type
    names = TABLES if driver else ("gnd_clamp", "power_clamp")
    ibis_tables = []
    for table in names:
        entry = table_set.tables[table]
        ibis_tables.append(IbisTable(entry.keyword, np.asarray(entry.rows_mv, dtype=np.int64),
                                     {c: np.asarray(entry.columns[c], dtype=float) for c in CORNERS}))
    ramp = None
    if driver:
        loads = {entry["r_load"] for c in CORNERS for entry in ramps[c].values()}
        if len(loads) != 1:
            raise ValueError(f"[Ramp] has one R_load, but the fixtures use {sorted(loads)} ohm")
        edges = {edge: {c: None if "error" in ramps[c][edge] else (ramps[c][edge]["dv"], ramps[c][edge]["dt"])
                        for c in CORNERS} for edge in ("rising", "falling")}
        ramp = IbisRamp(r_load=loads.pop(), rising=edges["rising"], falling=edges["falling"])
    written = [IbisWaveform(table.edge, table.r_fixture, dict(table.v_fixture), np.asarray(table.time_fs),
                            {c: table.columns[c] for c in CORNERS}) for table in vt.values()]
    return IbisModel(
        file_name=f"{cell.lower()}.ibs",
        file_rev="0.3",
        date=time.strftime("%Y-%m-%d", time.gmtime()),
        source=source,
        notes=notes,
        disclaimer=[f"This model was extracted by simulation of {'a test' if own else 'the kit'} "
                    f"netlist and carries no measured data."],
        copyright=list(pad.get("ibis", {}).get("copyright", [KIT_COPYRIGHT])),
        component=pad.get("component", cell),
        manufacturer=pad.get("ibis", {}).get("manufacturer", kit["manufacturer"]),
        pin_name=pad["pad"],
        signal_name=pad["pad"],
        model_name=pad.get("model", cell),
        model_type="I/O" if driver else pad.get("model_type", "Input"),
        polarity="Non-Inverting" if driver else "",
        enable=("Active-Low" if pad["enable"].get("active", "low") == "low" else "Active-High") if driver else "",
        c_comp={c: float(results[c]["sweep"][1]["c_comp"]) for c in CORNERS},
        voltage_range=vcc,
        temperature_range={c: float(columns[c].temp) for c in CORNERS},
        vinl={c: float(columns[c].vinl) for c in CORNERS},
        vinh={c: float(columns[c].vinh) for c in CORNERS},
        tables=ibis_tables,
        ramp=ramp,
        waveforms=written,
    )


def liberty_cell(corner):
    """The cell whose Liberty file gives a corner, from the file's name."""
    stem = corner.liberty.name.removesuffix(".lib")
    marker = f"_{corner.process}_"
    return stem[:stem.index(marker)] if marker in stem else stem


def selector_notes(views, models, records, columns):
    """File notes of an input pad's models: the selector, each structure, and the trip points."""
    notes = [f"The pin {views[0]['pad']} is written as {len(views)} Input models under one [Model Selector], "
             f"whose first entry, {views[0]['model']}, is the default."]
    for view, model in zip(views, models):
        record = records[view["model"]]
        levels = ", ".join(f"{pin} at {level if level != '0' else '0 V'}" for pin, level in view["levels"].items()
                           if pin not in records_common(views))
        joins = "; ".join(" joined to ".join(group) for group in view.get("join", []))
        verdict = record["structures"]
        strongest = verdict["fits"][verdict["strongest"]]
        structure = ("no on-die termination or pull (the fitted conductance stays at or below "
                     f"{verdict['threshold_s'] * 1e6:g} uS)" if not verdict["termination"] else
                     f"a {record['structure']} of {1 / strongest['conductance_s']:.4g} ohm at {verdict['strongest']}, "
                     f"which the chop places in [{'] and ['.join(verdict['lands_in'])}]")
        notes.append(f"{view['model']}: {levels}{', ' + joins if joins else ''}. Vinl and Vinh are those of the "
                     f"{view['liberty_input_voltage']} input_voltage group. The fit shows {structure}.")
    for view in views:
        parts = []
        for name, entry in records[view["model"]]["trips"].items():
            text = (f"{name} {entry['rising_v']:.3f} V rising and {entry['falling_v']:.3f} V falling against "
                    f"Vinl {entry['vinl']:.3f} V and Vinh {entry['vinh']:.3f} V")
            if entry["outside"]:
                text += f", the {' and '.join(entry['outside'])} trip point outside them"
            parts.append(text)
        notes.append(f"Trip points of {view['model']} ({view['trip']['output']} at half its supply, DC sweeps of "
                     f"the pad in {STEP_MV} mV steps): {'; '.join(parts)}.")
    return notes


def records_common(views):
    """Pins whose level every model shares, which the model notes leave out."""
    first = views[0]["levels"]
    return {pin for pin, level in first.items() if all(view["levels"].get(pin) == level for view in views)}


def sensitivity_notes(columns, moved):
    """One note a corner on how far the GND clamp table moves with a substituted multiplier scaled."""
    notes = []
    for column in CORNERS:
        name = columns[column].name
        entries = moved.get(name, [])
        if not entries:
            continue
        parts = [f"{scaled(entry['factor'])}, it moves by {entry['move_a'] * 1e6:+.3g} uA at {entry['pad_v']:.3f} V "
                 f"where it holds {entry['table_a'] * 1e3:.4g} mA ({entry['bound_share']:.2g} of the "
                 f"playback bound)" for entry in entries]
        notes.append(f"At {name}, with the multiplier of that device scaled, the GND clamp table moves "
                     f"as follows. {'. '.join(parts)}.")
    return notes


def scaled(factor):
    return {0.5: "Halved", 2.0: "Doubled"}.get(factor, f"Times {factor:g}")


def section_text(kit, columns):
    """The model library sections of every column, as the source line names them."""
    per_column = []
    for column in CORNERS:
        names = [section for _, section in library_lines(kit, columns[column])]
        per_column.append(", ".join(dict.fromkeys(names)))
    return ("; " if any("," in text for text in per_column) else ", ").join(per_column)


def threshold_notes(pad, columns, thresholds):
    """How Vinl and Vinh were measured, and what the sweeps show of hysteresis."""
    settings = pad["thresholds"]
    values = "; ".join(f"{columns[c].name} Vinl {thresholds[c]['vinl']:.4f} V and Vinh {thresholds[c]['vinh']:.4f} V"
                       for c in CORNERS)
    crossings = "; ".join(f"{columns[c].name} {thresholds[c]['rising_half_v']:.4f} V rising and "
                          f"{thresholds[c]['falling_half_v']:.4f} V falling" for c in CORNERS)
    widest = max(abs(thresholds[c]["hysteresis_v"]) for c in CORNERS)
    hysteresis = ("No hysteresis was found: at every corner the two directions cross within 0.5 mV, the step "
                  "of the sweeps, of each other." if widest <= 0.5e-3 else
                  f"The directions differ by up to {1000 * widest:.2f} mV, which is the receiver's hysteresis.")
    return [
        f"Vinl and Vinh are measured, because the Liberty input_voltage group of the pad gives the rails. "
        f"{'With the output off, the' if 'enable' in pad else 'The'} pad was swept up and down in 5 mV steps and "
        f"each threshold located in 0.5 mV steps. Vinl "
        f"is the highest pad voltage at which {settings['output']} stays within 10 % of {settings['supply']} from "
        f"its low rail on the falling sweep, and Vinh the lowest at which it stays within 10 % of its high rail on "
        f"the rising sweep: {values}.",
        f"{settings['output']} crosses half of {settings['supply']} at {crossings}. {hysteresis}",
    ]
