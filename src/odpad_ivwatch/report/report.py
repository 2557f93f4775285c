"""Extraction reports"""

import json
import time
from pathlib import Path

from ..extract.thresholds import COARSE_MV, FINE_TENTHS, RAIL_SHARE
from ..extract.waveforms import waveform_title


KEPT = {"pulldown": "the POWER clamp (the three-state current above 0 V and its 0 V value below)",
        "pullup": "the GND clamp and the 0 V three-state current below 0 V"}


def piecewise_section(summary):
    """Where the piecewise subtraction counts clamp current twice."""
    spans = summary["piecewise"]["spans"]
    lines = [
        "## Piecewise subtraction",
        "",
        "The written tables come from the whole-curve path: the three-state curve is subtracted from each "
        "driving sweep over its whole range before the clamps are chopped. The piecewise path of s2ibis is "
        "computed beside it from the same sweeps: the pulldown loses only the GND clamp table over -Vtyp to "
        "0 V and keeps the POWER clamp, and the pullup loses only the POWER clamp table over that table's own "
        "axis at its corner and keeps the GND clamp. A point is listed where the two paths differ by more "
        "than the playback bound of the driving sweep's current at that pad voltage, because there a model "
        "built from the piecewise tables counts that clamp current twice.",
        "",
    ]
    if not spans:
        lines += ["The two paths differ by no more than the bound at any grid point of any corner.", ""]
        return lines
    found = []
    for table in ("pulldown", "pullup"):
        runs = [span for span in spans if span["table"] == table]
        if runs:
            where = ", ".join(f"{span['from_mv'] / 1000:.2f} to {span['to_mv'] / 1000:.2f} V at {span['corner']}"
                              for span in runs)
            found.append(f"the piecewise {table} keeps {KEPT[table]}, which exceeds the bound on {where}")
    lines += [
        f"Found: {'; '.join(found)}. The whole-curve path that is written has no such double count, and "
        f"{len(summary['piecewise']['points'])} grid points are listed in all.",
        "",
        "| table | corner | pad from (V) | pad to (V) | points | worst pad (V) | whole-curve (A) | piecewise (A) | excess |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for span in spans:
        worst = span["worst"]
        lines.append(f"| {span['table']} | {span['corner']} | {span['from_mv'] / 1000:.3f} | "
                     f"{span['to_mv'] / 1000:.3f} | {span['points']} | {worst['pad_mv'] / 1000:.3f} | "
                     f"{worst['whole_a']:.4e} | {worst['piecewise_a']:.4e} | {worst['excess']:.3g} |")
    lines += ["", f"`ivwatch piecewise {summary['cell']}` prints every listed point with both values.", ""]
    return lines


def structures_section(summary):
    """Terminations and pulls seen on the three-state curve."""
    from ..extract.structures import describe, siemens

    found = summary["structures"]

    low, high = found["fit_span"]
    lines = [
        "## On-die structures",
        "",
        f"A straight line is fitted to the three-state current on {low:g} Vc to {high:g} Vc at every corner. "
        f"A conductance above {found['threshold_s'] * 1e6:g} uS at any corner is a termination, and the "
        f"voltage where the fit crosses zero names its rail (within 10 % of Vc from 0 V or from Vc, "
        f"otherwise a split reference).",
        "",
        describe(found),
        "",
        "| corner | Vc (V) | conductance | intercept (A) | zero crossing (V) | points | largest residual (A) | termination |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, entry in found["fits"].items():
        lines.append(f"| {name} | {entry['vc']:.2f} | {siemens(entry['conductance_s'])} | "
                     f"{entry['intercept_a']:.4e} | {entry['zero_v']:.4g} | {entry['points']} | "
                     f"{entry['residual_a']:.3e} | {'yes' if entry['termination'] else 'no'} |")
    lines.append("")
    if found["termination"]:
        lines += [
            "Under the chop every pad voltage above 0 V belongs to [POWER Clamp], so the termination is "
            "written there whatever its rail, and [GND Clamp] holds only how the three-state current "
            "changes below 0 V. A simulator that moves the ground rail of the model (ground bounce) "
            "therefore does not move a termination to GND with it. Playback with ideal rails cannot see "
            "this.",
            "",
        ]
    for gap in found["gaps"]:
        lines += [
            f"At {gap['corner']} the three-state current on {gap['span_v'][0]:g} to {gap['span_v'][1]:.2f} V, "
            f"which a POWER clamp table ending at Vtyp would leave between the clamp tables, is at most "
            f"{gap['current_a']:.4e} A (at {gap['pad_v']:.3f} V, {gap['bound_share']:.3g} of the playback "
            f"bound). The written POWER clamp axis reaches the highest Vc, so this current is in the model.",
            "",
        ]
    return lines


def sensitivity_section(summary):
    """How far [GND Clamp] moves with a substituted device's multiplier scaled."""
    moved = summary.get("sensitivity", {})
    if not any(moved.values()):
        return []
    lines = [
        "## ESD substitution",
        "",
        "The three-state sweep of the GND clamp range was run again in each corner's session with the "
        "instance multiplier of every substituted device scaled, and the GND clamp table (the current less "
        "its 0 V value) compared point by point with the nominal one. The worst pad voltage is the one of "
        "largest move in units of the playback bound.",
        "",
        "| corner | factor | worst pad (V) | move (uA) | table there (mA) | share of the bound | largest move (uA) | at (V) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, entries in moved.items():
        for entry in entries:
            lines.append(f"| {name} | {entry['factor']:g} | {entry['pad_v']:.3f} | {entry['move_a'] * 1e6:+.4g} | "
                         f"{entry['table_a'] * 1e3:.5g} | {entry['bound_share']:.3g} | "
                         f"{entry['largest_move_a'] * 1e6:+.4g} | {entry['largest_at_v']:.3f} |")
    lines.append("")
    return lines


def write_summary(summary, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1, default=float) + "\n")


def bench_records(build, cell, corner_names, bench, file_name):
    records = {}
    for name in corner_names:
        path = Path(build) / bench / cell / name / file_name
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist; run ivwatch {bench} for corner {name} first")
        records[name] = json.loads(path.read_text())
    return records


def ramp_section(summary, checks, data_pin="OUT"):
    """The ramp, fixture-end and C_comp part of the report."""
    lines = [
        "## Ramp and C_comp",
        "",
        f"Each edge is a 100 ps step on {data_pin}, into R_load to ground (rising) or to Vcc (falling), taken from "
        f"the waveforms below. Times are counted from {data_pin}'s 50 % point. The swing runs "
        f"between the DC operating points before and after the step, so [Ramp] is the 20 % to 80 % part of "
        f"that swing over its time. The DC end is compared with the load-line solution of the written I-V "
        f"tables. The end figure is that difference in units of 2 % of the edge's DC range. The last column "
        f"gives how far the last tenth of the waveform strays from its DC end, in % of the swing.",
        "",
        "| corner | edge | DC start (V) | DC end (V) | tables' end (V) | end figure | 20 % (ns) | 80 % (ns) | dV/dt | last tenth (%) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in summary["corners"].items():
        for edge, entry in corner["ramp"].items():
            if "error" in entry:
                timing = f"not measured: {entry['error']} | | |"
            else:
                timing = (f"{entry['t_low'] * 1e9:.3f} | {entry['t_high'] * 1e9:.3f} | "
                          f"{entry['dv']:.4f}/{entry['dt'] * 1e9:.4f}n |")
            lines.append(f"| {name} | {edge} | {entry['v_start']:.4f} | {entry['v_end']:.4f} | {entry['v_tables']:.4f} | "
                         f"{entry['end_excess']:.3f} | {timing} {100 * entry['unsettled']:.2f} |")
    lines += [
        "",
        "C_comp is written from the AC analysis at 1 MHz with the three-stated pad at Vtyp/2. The second "
        "method is the charge that the pad draws while it is ramped by 0.1 Vtyp around Vtyp/2 in 10 ns and "
        "held for 10 ns, less the static current of the three-state sweep.",
        "",
        "| corner | C_comp by AC (pF) | by charge (pF) | AC against charge (%) |",
        "| --- | --- | --- | --- |",
    ]
    for name, corner in summary["corners"].items():
        ac, charge = corner["c_comp_f"], corner["c_comp_charge_f"]
        lines.append(f"| {name} | {ac * 1e12:.4f} | {charge * 1e12:.4f} | {100 * (ac / charge - 1):+.1f} |")
    lines += [
        "",
        "The ramp bench (`benches/ramp.py`, run by `ivwatch ramp`) simulates the same edges and the charge "
        "ramp again from the header and netlist it is given, measures the crossings with ngspice's own "
        "measure and compares them with the written file. A figure of 1.0 is its bound: 5 % of the measured "
        "rate, 2 % of the DC range, 10 % of the charge value.",
        "",
        "| corner | rate_excess | end_excess | c_comp_excess | rising measured (V/ns) | falling measured (V/ns) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for name in summary["corners"]:
        figures = checks[name]["figures"]
        rate = figures.get("rate_excess")
        rate = f"{rate:.3f}" if rate is not None else "not measured"
        edges = checks[name]["edges"]
        lines.append(f"| {name} | {rate} | {figures['end_excess']:.3f} | {figures['c_comp_excess']:.3f} | "
                     f"{edges['rising']['measured_v_per_s'] * 1e-9:.4f} | "
                     f"{edges['falling']['measured_v_per_s'] * 1e-9:.4f} |")
    lines.append("")
    return lines


def waveform_section(summary, timesteps, tail, data_pin="OUT", r_fixture=50):
    """The V-t tables: settling, end values, rows, the time step and the node that sets the tail."""
    waves = summary["waveforms"]
    lines = [
        "## V-t tables",
        "",
        f"Each corner's session steps {data_pin} in 100 ps into {r_fixture:g} ohm to 0 V and into {r_fixture:g} ohm "
        f"to Vcc for both edges, after its DC sweeps, with a time step limit of {summary['step_ps']:g} ps. Time zero "
        f"of every waveform is {data_pin}'s 50 % point. A waveform has settled when the last tenth of its window "
        f"stays within {100 * waves['settle_share']:g} % of its swing from the operating point at the final "
        f"{data_pin} level. A "
        f"waveform that has not settled is left out of the file. The tables' end is the load-line solution of "
        f"the written I-V tables for the fixture, and the end figure is its distance from the DC end in units of "
        f"2 % of the DC range.",
        "",
        "| corner | waveform | DC start (V) | DC end (V) | tables' end (V) | end figure | last time (ns) | points | last tenth (%) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in waves["corners"].items():
        for wave, entry in corner.items():
            lines.append(f"| {name} | {waveform_title(wave, r_fixture)} | {entry['v_start']:.4f} | "
                         f"{entry['v_end']:.4f} | {entry['v_tables']:.4f} | {entry['end_excess']:.3f} | "
                         f"{entry['window_ns']:.0f} | {entry['points']} | {100 * entry['settle_share']:.3f} |")
    lines += [
        "",
        f"The columns of each waveform share one time axis, chosen by greedy insertion from every simulated time "
        f"until linear interpolation meets every simulated point within {100 * waves['row_share']:g} % of its "
        f"column's swing. A column whose window is shorter holds its last value.",
        "",
        "| waveform | rows | worst point (% of swing) | left out |",
        "| --- | --- | --- | --- |",
    ]
    for wave, table in waves["tables"].items():
        gone = "; ".join(f"{column}: {reason}" for column, reason in table["left_out"].items()) or "nothing"
        lines.append(f"| {waveform_title(wave, r_fixture)} | {table['rows']} | {100 * table['worst_share']:.3f} | "
                     f"{gone} |")
    lines.append("")
    if waves["left_out"]:
        gone = "; ".join(f"{entry['corner']} {waveform_title(entry['waveform'], r_fixture)} ({entry['reason']})"
                         for entry in waves["left_out"])
        lines += [f"Left out of the file: {gone}.", ""]
    else:
        lines += ["Every waveform settled at every corner, so nothing was left out.", ""]
    if timesteps:
        lines += [
            f"The time step was checked by `ivwatch timestep`, which runs every waveform again at half the step "
            f"limit in the same session and compares the two runs at the points of the first, the second "
            f"interpolated there. Halving must move no waveform by more than 0.1 % of its swing.",
            "",
            "| corner | step limit (ps) | worst waveform | moved (% of swing) | at (ns) | points, at the step and at half |",
            "| --- | --- | --- | --- | --- | --- |",
        ]
        for name, record in timesteps.items():
            worst = max(record["waveforms"].items(), key=lambda item: item[1]["share"])
            lines.append(f"| {name} | {worst[1]['step_ps']:g} | {waveform_title(worst[0], r_fixture)} | "
                         f"{100 * worst[1]['share']:.4f} | {worst[1]['at_ns']:.2f} | "
                         f"{worst[1]['points'][0]}, {worst[1]['points'][1]} |")
        lines.append("")
        failed = [name for name, record in timesteps.items() if record["worst"] > record["limit"]]
        if failed:
            lines += [f"The check fails at {words(failed)}, where halving moves a waveform by more than "
                      f"{100 * timesteps[failed[0]]['limit']:g} % of its swing. The V-t tables there are still "
                      f"written from the runs at the step limit.", ""]
    if tail:
        lines += [tail, ""]
    return lines


def plain(text):
    return " ".join(str(text).split())


def unsigned_zero(value, digits):
    """A value to the given decimals, without the sign of a value that rounds to zero."""
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def netlist_rows_section(summary, kit, copies, pad_name):
    """The netlist.toml rows that the extraction applied, with their notes."""
    applied = summary.get("substitutions", [])
    if not applied:
        return []
    names = {row["name"] for row in copies}
    lines = [
        "## Netlist rows",
        "",
        f"`ivwatch extract {pad_name}` applied these rows of netlist.toml for {kit['description']} to the kit's "
        f"netlist before any simulation. The benches read the same prepared netlist, except `ivwatch diode`, "
        f"which prepares its own with the transit time of the copies scaled.",
        "",
        "| row | where | change | note |",
        "| --- | --- | --- | --- |",
    ]
    for row in applied:
        if row["subckt"] in names:
            lines.append(f"| copy | {row['subckt']}, a copy of {row['instance']} from {row['before']} | "
                         f"{row['after']} | {plain(row['note'])} |")
        else:
            lines.append(f"| substitution | {row['subckt']}, instance {row['instance']} | `{row['before']}` "
                         f"becomes `{row['after']}` | {plain(row['note'])} |")
    lines.append("")
    return lines


def osdi_section(kit, hashes, pad_name, corner):
    """The compiled Verilog-A files that every session of the kit loads."""
    osdi = kit.get("osdi")
    if not osdi:
        return []
    reason = f", because {osdi['reason']}" if osdi.get("reason") else ""
    lines = [
        "## OSDI files",
        "",
        f"Every session of the extraction and of the benches loads these compiled Verilog-A files of "
        f"{kit['description']} from {osdi['folder']} before its deck{reason}. The hashes are those that "
        f"`ivwatch extract {pad_name}` kept in its {corner} summary.",
        "",
        "| file | sha256 (first 16 digits) |",
        "| --- | --- |",
    ]
    for name in osdi["files"]:
        path = f"{osdi['folder']}/{name}"
        lines.append(f"| {name} | {hashes.get(path, 'not in the summary')} |")
    lines.append("")
    return lines


def thresholds_section(summary, settings, trip, pad_name, corner):
    """Measured Vinl and Vinh beside Liberty's, and the slow ramp's check of them."""
    found = summary.get("thresholds")
    if not found:
        return []
    driven = summary.get("kind", "output") == "output"
    output, supply = settings["output"], settings["supply"]
    lines = [
        "## Input thresholds",
        "",
        f"The Liberty input_voltage group of the pad gives the rails, so Vinl and Vinh are measured on {output}"
        f"{' with the output off' if driven else ''}, by `ivwatch extract {pad_name}`. The pad is swept up and "
        f"down in {COARSE_MV:g} mV "
        f"steps and again in {FINE_TENTHS / 10:g} mV steps near each threshold. Vinh is the pad voltage from which "
        f"{output} stays within {100 * RAIL_SHARE:g} % of {supply} from its high rail on the rising sweep, and "
        f"Vinl the same for the low rail on the falling sweep. The measured values are written to the model. The hysteresis is the rising half-supply "
        f"crossing of {output} less the falling one.",
        "",
        "| corner | Vinl (V) | Vinh (V) | Liberty vil (V) | Liberty vih (V) | rising half-supply (V) | "
        "falling half-supply (V) | hysteresis (mV) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, entry in found.items():
        lines.append(f"| {name} | {entry['vinl']:.4f} | {entry['vinh']:.4f} | {entry['liberty_vil']:.2f} | "
                     f"{entry['liberty_vih']:.2f} | {entry['rising_half_v']:.4f} | {entry['falling_half_v']:.4f} | "
                     f"{unsigned_zero(1000 * entry['hysteresis_v'], 3)} |")
    lines.append("")
    command = f"`ivwatch trip {pad_name} --corner {corner}`"
    if isinstance(trip, str):
        lines += [f"The slow transient ramp at {corner} ({command}) was not run, because {trip}. The thresholds "
                  f"above have no transient check.", ""]
        return lines
    failed = [row for row in trip["rows"] if not row["agrees"]]
    verdict = ("Each threshold agrees." if not failed
               else f"{len(failed)} of {len(trip['rows'])} thresholds disagree, so the check fails.")
    lines += [
        f"{command} ramps the pad at {trip['rate_v_per_ms']:g} V/ms across each threshold at {trip['corner']} "
        f"and takes the pad voltage where {output} enters its band. It must agree with the DC value within "
        f"{trip['limit_mv']:g} mV. {verdict}",
        "",
        "| threshold | ramp | DC sweep (V) | ramp (V) | difference (mV) | agrees |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for row in trip["rows"]:
        name = "Vinh" if row["edge"] == "rising" else "Vinl"
        if row["ramp_v"] is None:
            lines.append(f"| {name} | {row['edge']} | {row['dc_v']:.4f} | no crossing: {row['reason']} | | no |")
            continue
        lines.append(f"| {name} | {row['edge']} | {row['dc_v']:.4f} | {row['ramp_v']:.4f} | "
                     f"{row['difference_mv']:+.1f} | {'yes' if row['agrees'] else 'no'} |")
    lines.append("")
    return lines


def diode_section(copies, diode, pad_name, corner, r_fixture=50, transients=True):
    """How far the waveforms move with the copied diodes' transit time restored in part."""
    if not copies:
        return []
    names = words(f"{row['name']} (the copy of {row['device']})" for row in copies)
    command = f"`ivwatch diode {pad_name} --corner {corner}`"
    lines = ["## Diode transit time", ""]
    if not transients:
        return lines + [f"The extraction simulates {names} with tt = 0. The pad has no waveforms, so {command}, "
                        f"which compares waveforms, does not apply and was not run. The transit time enters only "
                        f"the diffusion charge, which the DC sweeps do not see; the AC and charge-ramp C_comp at "
                        f"Vtyp/2 were not run with the kit's tt.", ""]
    if isinstance(diode, str):
        return lines + [f"The extraction simulates {names} with tt = 0. The comparison with part of the kit's "
                        f"transit time ({command}) was not run, because {diode}.", ""]
    if diode["problem"]:
        return lines + [f"The extraction simulates {names} with tt = 0. {command} set tt to {diode['scale']:g} of "
                        f"the kit's value, and the transients of {diode['corner']} did not run, so there is no "
                        f"comparison. {diode['ngspice']} reported: {plain(diode['problem'])}", ""]
    lines += [
        f"The extraction simulates {names} with tt = 0. {command} ran the four waveforms of {diode['corner']} again "
        f"with tt at {diode['scale']:g} of the kit's value and compared them with the extraction's own. The "
        f"largest move is {100 * diode['worst']:.2g} % of the swing. The comparison gates nothing.",
        "",
        "| waveform | largest move (% of swing) | at (ns) |",
        "| --- | --- | --- |",
    ]
    for name, entry in diode["waveforms"].items():
        lines.append(f"| {waveform_title(name, r_fixture)} | {100 * entry['share']:.2g} | {entry['at_ns']:.2f} |")
    lines.append("")
    return lines


def kit_sections(summary, kit, pad, records, pad_name):
    """Netlist rows, OSDI files, thresholds and the diode check of a pad whose kit or pad file asks for them."""
    corner = records["corner"]
    r_fixture = pad.get("transients", {}).get("r_fixture", 50)
    lines = netlist_rows_section(summary, kit, records["copies"], pad_name)
    lines += osdi_section(kit, records["osdi"], pad_name, corner)
    if "thresholds" in pad:
        lines += thresholds_section(summary, pad["thresholds"], records["trip"], pad_name, corner)
    lines += pad_capacitance_section(summary, pad_name)
    lines += diode_section(records["copies"], records["diode"], pad_name, corner, r_fixture,
                           transients=summary.get("kind", "output") == "output")
    return lines


def pad_capacitance_section(summary, pad_name):
    """An input pad's C_comp and clamp currents beside the kit's Liberty capacitance of its pad pin."""
    found = summary.get("pad_capacitance")
    if not found:
        return []
    voltages = list(next(iter(found.values()))["currents_a"])

    def farads(value):
        return "none" if value is None else f"{value * 1e15:.1f}"

    def amperes(value):
        if value is None:
            return "not swept"
        for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA")):
            if abs(value) >= scale:
                return f"{value / scale:.3g} {unit}"
        return f"{value / 1e-12:.3g} pA"

    lines = [
        "## C_comp against the kit's Liberty",
        "",
        f"C_comp and the three-state currents are this extraction's (`ivwatch extract {pad_name}`): C_comp at Vtyp/2 "
        f"by AC at 1 MHz and by the charge drawn on a slow ramp of 0.1 Vtyp around Vtyp/2, and the currents from "
        f"the pad sweep of each corner. The Liberty figures are the capacitance, rise_capacitance and "
        f"fall_capacitance of the pad pin in the kit's library of the same corner, read by the same run. They are "
        f"facts about the kit's library, stated beside the model, and gate nothing.",
        "",
        "| corner | C_comp by AC (fF) | C_comp by charge (fF) | Liberty capacitance (fF) | Liberty rise, fall (fF) | "
        + " | ".join(f"I at {volts} V" for volts in voltages) + " | Liberty file |",
        "| --- | --- | --- | --- | --- | " + " | ".join("---" for _ in voltages) + " | --- |",
    ]
    for name, entry in found.items():
        liberty = entry["liberty_f"]
        lines.append(f"| {name} | {farads(entry['c_comp_f'])} | {farads(entry['c_comp_charge_f'])} | "
                     f"{farads(liberty['capacitance'])} | {farads(liberty['rise_capacitance'])}, "
                     f"{farads(liberty['fall_capacitance'])} | "
                     + " | ".join(amperes(entry["currents_a"][volts]) for volts in voltages)
                     + f" | {entry['liberty_file']} |")
    ratios = [entry["liberty_f"]["capacitance"] / entry["c_comp_f"] for entry in found.values()
              if entry["liberty_f"]["capacitance"] is not None and entry["c_comp_f"] > 0]
    lines.append("")
    if ratios:
        lines += [f"The kit's Liberty capacitance is {min(ratios):.2f} to {max(ratios):.2f} times the AC C_comp of "
                  f"the same corner.", ""]
    else:
        lines += ["The kit's Liberty gives the pad pin no capacitance at any corner.", ""]
    return lines


def regression_section(cell, regression):
    """The comparison of this extraction's summaries with the accepted ones."""
    if regression is None:
        return []
    moves, changes, names, points = regression
    lines = ["## Regression", ""]
    text = (f"The summaries of this extraction were compared with the accepted ones in tests/cases/{cell}/ "
            f"(`ivwatch regress`), {points} values at {', '.join(names)} on the 50 mV grid. ")
    if moves:
        text += f"{len(moves)} values moved past the playback bound, so the gate fails. "
    else:
        text += "Nothing moved past the playback bound. "
    text += (f"{len(changes)} inputs differ from the accepted ones." if changes
             else "No input, condition or setting differs from the accepted ones.")
    lines += [text, ""]
    return lines


def words(names):
    """Names joined as in a sentence, such as tt, ss and ff."""
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def markdown(summary, playback, checks, command, cores, pad_name=None, regression=None, related=(), timesteps=None,
             tail=None, vt=None, vt_plot=None, *, kit, pad, records=None):
    """The committed short report of one extraction and its playback.

    vt holds every corner's V-t playback records or the words for a missing one, and vt_plot the tt
    plot's file name (image) or why it was not drawn (reason). records holds what the kit sections read
    (see kit_sections), or None for a pad that has none.
    """
    from . import vt_report

    cell = summary["cell"]
    pad_name = pad_name or cell
    output = summary.get("kind", "output") == "output"
    models = ("the device models that the test netlist carries" if summary.get("models") == "own"
              else kit["models"]["description"])
    data_pin = pad.get("data", {}).get("pin", "OUT")
    r_fixture = pad.get("transients", {}).get("r_fixture", 50)
    title = "I-V tables, V-t tables, ramp and playback" if output else "clamp tables of an input pad and playback"
    sources = ["build/playback/*/figures.json"] + (["build/ramp/*/ramp.json"] if output else [])
    runs = (f"`ivwatch extract {pad_name}`, `ivwatch playback {pad_name} --corner C` and "
            f"`ivwatch ramp {pad_name} --corner C` for each corner"
            + (f", `ivwatch timestep {pad_name}`" if timesteps else "") if output
            else f"`ivwatch extract {pad_name}` and `ivwatch playback {pad_name} --corner C` for each corner")
    benches = " and the ramp bench" if output else ""
    kit_runs = []
    if records is not None:
        ran_at = records["corner"]
        if kit.get("osdi"):
            sources.append(f"build/summary/{cell}/{ran_at}.json")
        for bench in ("trip", "diode"):
            if not isinstance(records[bench], str):
                sources.append(f"build/{bench}/{cell}/{ran_at}/{bench}.json")
                kit_runs.append(f", `ivwatch {bench} {pad_name} --corner {ran_at}`")
    if vt is not None:
        sources.append(f"the vt_tables.json, vt_playback.json and waveforms.npz of build/vt/{cell}/*")
        played = vt_report.ran(vt)
        if played:
            missing = [name for name in vt if name not in played]
            corners_run = ("each corner" if not missing
                           else f"{words(played)} (not for {words(missing)})")
            runs += f", `ivwatch vt {pad_name} --corner C` for {corners_run}"
            benches = ", the ramp bench and the V-t bench"
    runs += "".join(kit_runs)
    modes = ("low", "high", "z") if output else ("z",)
    figure_names = [f"{mode}_excess" for mode in modes] + ["sum_excess"]
    lines = [
        f"# {cell}: {title}",
        "",
        f"This file is generated by `{command}` from build/ibis/{cell}.report.json and {words(sources)}. "
        f"Do not edit it.",
        "",
        f"The runs were {runs} and `{command}`, on {time.strftime('%Y-%m-%d', time.gmtime())}, with {cores} cores "
        f"available to each. The extraction ran {summary['ngspice']} through libngspice with reltol = "
        f"{summary['settings']['reltol']} and gmin = {summary['settings']['gmin']}. Playback"
        f"{benches} ran against the same prepared netlist and {models}. A "
        f"playback figure of 1.0 is the bound (5 % of the transistor current or 50 uA, whichever is larger).",
        "",
    ]
    if not output:
        model_type = summary.get("model_type", "Input")
        kind = ("an Input model with its clamp tables alone" if model_type == "Input" else
                f"a {model_type} model with its clamp tables alone and without Vinl and Vinh, because it has no "
                f"input buffer")
        lines += [f"The pad file gives no enable and no data pin, so the pad is written as {kind}, and it has no "
                  f"switch check, no transients and no [Ramp].", ""]
    lines += [
        "## Figures by corner",
        "",
        "| corner | Vcc (V) | temp (C) | " + " | ".join(figure_names) + " | misses | C_comp (pF) | data leak |",
        "| --- | --- | --- | " + " | ".join("---" for _ in figure_names) + " | --- | --- | --- |",
    ]
    for name, corner in summary["corners"].items():
        figures = playback[name]["figures"]
        values = " | ".join(f"{figures[figure]:.3f}" for figure in figure_names)
        lines.append(f"| {name} | {corner['vcc']:.2f} | {corner['temp']:g} | {values} | {playback[name]['misses']} | "
                     f"{corner['c_comp_f'] * 1e12:.3f} | {f'{corner["data_leak"]:.2g}' if output else 'none'} |")
    lines.append("")
    if output:
        lines += [
            "The data-leak figure is the largest difference between the three-state sweeps with the data "
            "input low and high, in playback bounds. It is reported and does not change the tables.",
            "",
            f"Right after each corner's load the pad must switch: the operating points with {data_pin} low and "
            f"{data_pin} high into 1 kohm to Vcc/2 must differ by more than half of Vcc.",
            "",
            f"| corner | {data_pin} low (V) | {data_pin} high (V) | apart (V) | half of Vcc (V) |",
            "| --- | --- | --- | --- | --- |",
        ]
        for name, corner in summary["corners"].items():
            switch = corner.get("switch_v") or {}
            if switch:
                lines.append(f"| {name} | {switch['low']:.4f} | {switch['high']:.4f} | "
                             f"{switch['high'] - switch['low']:.4f} | {corner['vcc'] / 2:.2f} |")
        lines.append("")
    lines += [
        "## Rows and points",
        "",
        "| table | rows |",
        "| --- | --- |",
    ]
    for name, rows in summary["rows"].items():
        lines.append(f"| {name} | {rows} |")
    swept = ("low, high, z, z with data high" if output else "z")
    lines += [
        "",
        f"| corner | swept points ({swept}) | refined intervals | unseen points ({', '.join(modes)}) |",
        "| --- | --- | --- | --- |",
    ]
    for name, corner in summary["corners"].items():
        points = corner["points"]
        unseen = playback[name]["points"]
        counts = ", ".join(str(points[mode]) for mode in (("low", "high", "z", "z_high") if output else ("z",)))
        lines.append(f"| {name} | {counts} | {corner['refined_intervals']} | "
                     f"{', '.join(str(unseen[mode]) for mode in modes)} |")
    lines.append("")
    if output:
        lines += piecewise_section(summary)
    lines += structures_section(summary) + sensitivity_section(summary)
    if output:
        lines += waveform_section(summary, timesteps, tail, data_pin, r_fixture)
        if vt is not None:
            lines += vt_report.section(cell, pad_name, vt, vt_plot)
        lines += ramp_section(summary, checks, data_pin)
    if records is not None:
        lines += kit_sections(summary, kit, pad, records, pad_name)
    lines += regression_section(cell, regression)
    if related:
        lines += ["Further reports of this pad: " + ", ".join(f"[{name}]({name})" for name in related) + ".", ""]
    lines += [
        "## Time and memory",
        "",
        "Each corner ran in its own process with one ngspice thread. The sweep and transient times are those "
        "of the runs that filled the raw caches.",
        "",
        "| corner | load (s) | sweeps (s) | scaled-multiplier sweeps (s) | C_comp, both methods (s) | transients (s) | peak memory (MB) | playback load (s) | playback sweeps (s) | ramp bench (s) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in summary["corners"].items():
        seconds = corner["seconds"]
        played = playback[name]["seconds"]
        transients = sum(corner["transient_seconds"].values()) if corner["transient_seconds"] else None
        bench = sum(checks[name]["seconds"].values()) if checks else None
        lines.append(f"| {name} | {seconds['load']:.0f} | {seconds['sweeps']:.0f} | {seconds['multipliers']:.0f} | "
                     f"{seconds['c_comp']:.1f} | {'none' if transients is None else f'{transients:.0f}'} | "
                     f"{corner['max_rss_kb'] / 1024:.0f} | {played['load']:.0f} | {played['sweeps']:.0f} | "
                     f"{'none' if bench is None else f'{bench:.0f}'} |")
    steps = summary["seconds"]
    cached = all(all(value is not False for value in corner["cached"].values())
                 for corner in summary["corners"].values())
    lines += [
        "",
        f"The last extraction {'read every corner from the caches and ' if cached else ''}took "
        f"{steps['total']:.0f} s in all: "
        f"{steps['prepare']:.1f} s to prepare the netlist and plan, "
        f"{steps['simulate']:.1f} s to simulate or read the cache, {steps['tables']:.1f} s to subtract "
        f"and choose rows and {steps['write']:.2f} s to write the model.",
        "",
    ]
    return "\n".join(lines)
