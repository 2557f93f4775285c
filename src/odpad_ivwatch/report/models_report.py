"""Report of an input pad's models"""

import math
import time

from ..extract.structures import siemens

SUMMARY_FILE = "build/ibis/{cell}.report.json"
PLAYBACK_FILE = "build/playback/{cell}/{corner}/figures.json"
TRIP_FILE = "build/trip/{cell}/{corner}/trip_check.json"
BOUND = 1.0
KINDS = ("z", "sum")
EDGES = ("rising", "falling")
SCALED = {0.5: "halved", 2.0: "doubled"}
MOVE_KEYS = ("factor", "pad_v", "move_a", "table_a", "bound_share", "largest_move_a", "largest_at_v")


def field(record, where, *keys):
    """The value under keys, or a ValueError that names the file and the first key it lacks."""
    value = record
    for depth, key in enumerate(keys):
        listed = isinstance(value, list) and isinstance(key, int) and 0 <= key < len(value)
        if not listed and (not isinstance(value, dict) or key not in value):
            raise ValueError(f"{where} has no {'.'.join(str(name) for name in keys[:depth + 1])}")
        value = value[key]
    return value


def number(record, where, *keys):
    """A finite number under keys; a NaN, a text or a flag is refused like a missing key."""
    value = field(record, where, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {'.'.join(str(name) for name in keys)} is {value!r}, not a finite number")
    return float(value)


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def reason_of(value, what):
    """The words that say why a record is missing, or None for a record."""
    if isinstance(value, dict):
        return None
    if isinstance(value, tuple) and len(value) == 2 and value[0] is None:
        value = value[1]
    if isinstance(value, str) and value.strip():
        return value.strip()
    raise ValueError(f"{what} is neither a record nor the words that say why it is missing")


class Extraction:
    """The extraction record, read with the file name in every error."""

    def __init__(self, summary):
        if not isinstance(summary, dict) or not summary.get("cell"):
            raise ValueError("the extraction record is not a dict with a cell")
        self.record = summary
        self.cell = summary["cell"]
        self.source = SUMMARY_FILE.format(cell=self.cell)
        kind = self.get("kind")
        if kind != "input models":
            raise ValueError(f"{self.source} is of kind {kind!r}, not 'input models'; report.markdown writes it")
        models, corners = self.get("models"), self.get("corners")
        if not isinstance(models, dict) or not isinstance(corners, dict) or not models or not corners:
            raise ValueError(f"{self.source} holds no models or no corners")
        self.models = list(models)
        self.corners = list(corners)

        # every model must hold every corner of the pad
        for name in self.models:
            for part in ("corners", "trips", "sensitivity"):
                for corner in self.corners:
                    self.get("models", name, part, corner)
            for corner in self.corners:
                self.get("models", name, "structures", "fits", corner)

    def get(self, *keys):
        return field(self.record, self.source, *keys)

    def number(self, *keys):
        return number(self.record, self.source, *keys)

    def model(self, name, *keys):
        return self.get("models", name, *keys)

    def model_number(self, name, *keys):
        return self.number("models", name, *keys)


def design_section(extraction, pad_name, command, playback, trip_record):
    """Title, the design, the models under the selector and the runs."""
    cell = extraction.cell
    first = extraction.models[0]
    played = [corner for corner in extraction.corners if isinstance(playback.get(corner), dict)]
    playback_run = ""
    if played:
        playback_run = (f"`ivwatch playback {pad_name} --corner C` for "
                        f"{'each corner' if len(played) == len(extraction.corners) else words(played)}, ")
    trip_run = ""
    if isinstance(trip_record, dict):
        trip_run = f"`ivwatch trip {pad_name} --corner {field(trip_record, 'the trip check record', 'corner')}`, "
    lines = [
        f"# {cell}: input models under [Model Selector] and playback",
        "",
        f"{cell} is written as {len(extraction.models)} IBIS Input models under [Model Selector] "
        f"{extraction.get('selector')}, the first of them its default. Each model holds the clamp tables of the "
        f"pad with its input buffer enabled and the trip points of that buffer. The models differ in the supply "
        f"that sets the thresholds and in whether the weak pull-up of the cell is joined to the pad. You choose "
        f"the model that matches how your design ties the threshold mode and the pull-up.",
        "",
        "| model | description | Liberty input_voltage group | structure |",
        "| --- | --- | --- | --- |",
    ]
    for name in extraction.models:
        lines.append(f"| {name} | {extraction.model(name, 'description')} | "
                     f"{extraction.model(name, 'liberty_input_voltage')} | {extraction.model(name, 'structure')} |")
    lines += [
        "",
        f"This file is generated by `{command}` from {extraction.source}, "
        f"{PLAYBACK_FILE.format(cell=cell, corner='*')} and {TRIP_FILE.format(cell=cell, corner='*')}. "
        f"Do not edit it.",
        "",
        f"The runs were `ivwatch extract {pad_name}`, {playback_run}{trip_run}`ivwatch regress {pad_name}` and "
        f"`{command}`, on {time.strftime('%Y-%m-%d', time.gmtime())}. The extraction ran "
        f"{extraction.get('ngspice')} through libngspice with reltol = "
        f"{extraction.model(first, 'settings', 'reltol')} and gmin = {extraction.model(first, 'settings', 'gmin')}. "
        f"The pad has no enable and no data pin, so no model has "
        f"driving tables, transients or [Ramp].",
        "",
    ]
    return lines


def figures_section(extraction, playback):
    """Playback figures of every model at every corner."""
    lines = [
        "## Figures by corner and model",
        "",
        "Playback runs every model of a corner in one session against the transistor netlist. z_excess "
        "is the worst of the points that the extraction did not sweep, and sum_excess the worst of its grid "
        "points. A figure of 1.0 is the bound, which is 5 % of |I_transistor| or 50 uA, whichever is larger.",
        "",
        "| corner | Vcc (V) | temp (C) | model | z_excess | sum_excess | unseen points | verdict |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    missed = []
    counted = []
    skipped = []
    for corner in extraction.corners:
        vcc = extraction.number("corners", corner, "vcc")
        temp = extraction.number("corners", corner, "temp")
        where = PLAYBACK_FILE.format(cell=extraction.cell, corner=corner)
        if corner not in playback:
            raise ValueError(f"the playback records hold no entry for {corner} ({where})")
        record = playback[corner]
        reason = reason_of(record, f"the playback record of {corner} ({where})")
        if reason is not None:
            skipped.append(f"Playback was not run at {corner}: {reason}.")
            lines.append(f"| {corner} | {vcc:.2f} | {temp:g} | every model | not run | | | |")
            continue
        counted.append(f"{int(number(record, where, 'misses'))} at {corner}")

        # figures carry the model's figure prefix, as in vddio_z_excess
        for name in extraction.models:
            tag = extraction.model(name, "figure")
            values = {kind: number(record, where, "figures", f"{tag}_{kind}_excess") for kind in KINDS}
            over = [f"{kind}_excess {value:.3f}" for kind, value in values.items() if value > BOUND]
            if over:
                missed.append(f"{name} at {corner} ({', '.join(over)})")
            lines.append(f"| {corner} | {vcc:.2f} | {temp:g} | {name} | {values['z']:.3f} | {values['sum']:.3f} | "
                         f"{field(record, where, 'points', name)} | {'miss' if over else 'pass'} |")
    lines.append("")
    if missed:
        lines.append(f"Playback missed the bound: {'; '.join(missed)}. Each miss is listed with its model, pad "
                     f"voltage and both currents in misses.csv beside the corner's record.")
    elif counted:
        lines.append("Every figure of every played model is within the bound.")
    if counted:
        lines[-1] += f" The records count these misses: {', '.join(counted)}."
    lines += skipped + [""]
    return lines


def structures_section(extraction):
    """The straight-line fit of every model and where a termination lands."""
    first = extraction.models[0]
    low, high = extraction.model(first, "structures", "fit_span")
    threshold = extraction.model_number(first, "structures", "threshold_s")
    lines = [
        "## On-die structures",
        "",
        f"A straight line is fitted to the three-state current of every model on {low:g} Vc to {high:g} Vc at "
        f"every corner. A conductance above {threshold * 1e6:g} uS is a termination, and the voltage where the "
        f"fit crosses zero names its rail. The extraction refuses a model whose verdict is not the structure "
        f"that the pad file states for it.",
        "",
        "| model | corner | Vc (V) | conductance | resistance (ohm) | zero crossing (V) | verdict | lands in |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    found = []
    quiet = []
    for name in extraction.models:
        structure = extraction.model(name, "structure")
        termination = extraction.model(name, "structures", "termination")
        lands = " and ".join(f"[{table}]" for table in extraction.model(name, "structures", "lands_in")) \
            if termination else ""
        for corner in extraction.corners:
            keys = ("structures", "fits", corner)
            conductance = extraction.model_number(name, *keys, "conductance_s")
            held = extraction.model(name, *keys, "termination")
            lines.append(f"| {name} | {corner} | {extraction.model_number(name, *keys, 'vc'):.2f} | "
                         f"{siemens(conductance)} | {f'{1 / conductance:.0f}' if held else ''} | "
                         f"{extraction.model_number(name, *keys, 'zero_v'):.4f} | {structure if held else 'none'} | "
                         f"{lands if held else 'nothing'} |")
        if not termination:
            quiet.append(name)
            continue
        ohms = ", ".join(f"{1 / extraction.model_number(name, 'structures', 'fits', corner, 'conductance_s'):.4g} "
                         f"ohm at {corner}" for corner in extraction.corners)
        found.append(f"The {structure} of {name} ({ohms}) lands in {lands}. Under the chop every pad voltage "
                     f"above 0 V belongs to [POWER Clamp], so the pull current is written there and a simulator "
                     f"sees it only through that table.")

        # name a current that a table ending at Vtyp would have lost
        for index in range(len(extraction.model(name, "structures", "gaps"))):
            keys = ("structures", "gaps", index)
            share = extraction.model_number(name, *keys, "bound_share")
            if share <= BOUND:
                continue
            top = extraction.model(name, *keys, "span_v")[1]
            found.append(f"At {extraction.model(name, *keys, 'corner')} the current of {name} on 0 to {top:.2f} V, "
                         f"which a [POWER Clamp] ending at Vtyp would not hold, reaches "
                         f"{extraction.model_number(name, *keys, 'current_a'):.4e} A at "
                         f"{extraction.model_number(name, *keys, 'pad_v'):.2f} V ({share:.3g} of the playback "
                         f"bound). The written [POWER Clamp] axis reaches the highest Vc, so this current is in "
                         f"the model.")
    lines.append("")
    if quiet:
        found.append(f"No termination or pull was found on {words(quiet)}: the fitted conductance stays at or "
                     f"below {threshold * 1e6:g} uS at every corner.")
    lines += [" ".join(found), ""]
    return lines


def outside_edges(extraction, name, corner):
    """The directions whose trip point lies outside Vinl to Vinh, checked against the record's own list."""
    keys = ("trips", corner)
    vinl = extraction.model_number(name, *keys, "vinl")
    vinh = extraction.model_number(name, *keys, "vinh")
    found = [edge for edge in EDGES if not vinl <= extraction.model_number(name, *keys, f"{edge}_v") <= vinh]
    listed = extraction.model(name, *keys, "outside")
    if sorted(listed) != sorted(found):
        raise ValueError(f"{extraction.source}: models.{name}.trips.{corner}.outside lists "
                         f"{', '.join(listed) or 'nothing'}, but the trip points outside Vinl to Vinh are "
                         f"{', '.join(found) or 'none'}")
    return found


def trips_section(extraction, trip_record, pad_name):
    """Trip points of every model against its Vinl and Vinh."""
    groups = {}
    for name in extraction.models:
        groups.setdefault(extraction.model(name, "liberty_input_voltage"), []).append(name)
    lines = [
        "## Trip points",
        "",
        "The pad is swept up from 0 V and back down from Vc, and a trip point is the pad voltage where the "
        "buffer's output crosses half of its supply. Vinl and Vinh of each model come from an input_voltage "
        "group of the kit's Liberty view at the same corner: "
        + "; ".join(f"{group} for {words(names)}" for group, names in groups.items()) + ".",
        "",
        "| corner | model | rising (V) | falling (V) | hysteresis (mV) | Vinl (V) | Vinh (V) | inside Vinl to Vinh |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    outside = []
    for corner in extraction.corners:
        for name in extraction.models:
            edges = outside_edges(extraction, name, corner)
            volts = {edge: extraction.model_number(name, "trips", corner, f"{edge}_v") for edge in EDGES}
            vinl = extraction.model_number(name, "trips", corner, "vinl")
            vinh = extraction.model_number(name, "trips", corner, "vinh")
            for edge in edges:
                side = f"below Vinl ({vinl:.3f} V)" if volts[edge] < vinl else f"above Vinh ({vinh:.3f} V)"
                outside.append(f"the {edge} trip point of {name} at {corner}, {volts[edge]:.3f} V, lies {side}")
            lines.append(f"| {corner} | {name} | {volts['rising']:.4f} | {volts['falling']:.4f} | "
                         f"{1000 * (volts['rising'] - volts['falling']):.0f} | {vinl:.3f} | {vinh:.3f} | "
                         f"{'yes' if not edges else 'no, ' + ' and '.join(edges) + ' outside'} |")
    lines.append("")
    if outside:
        text = "; ".join(outside)
        lines.append(f"Outside Vinl to Vinh: {text}. A receiver built from such a model switches at a level "
                     f"that the Liberty view does not promise.")
    else:
        lines.append("Every trip point of every model lies inside its Vinl to Vinh at every corner.")
    lines.append("")
    return lines + ramp_lines(extraction, trip_record, pad_name)


def ramp_lines(extraction, trip_record, pad_name):
    """The transient ramp check of the DC trip points."""
    reason = reason_of(trip_record, "the trip check record")
    if reason is not None:
        return [f"The DC trip points were not checked against a transient ramp: {reason}.", ""]
    corner = field(trip_record, TRIP_FILE.format(cell=extraction.cell, corner="C"), "corner")
    where = TRIP_FILE.format(cell=extraction.cell, corner=corner)
    rate = number(trip_record, where, "rate_v_per_ms")
    limit = number(trip_record, where, "limit_mv")
    rows = field(trip_record, where, "rows")
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{where} holds no rows")
    lines = [
        f"A DC sweep cannot show a lag of the buffer, so `ivwatch trip {pad_name} --corner {corner}` ramps the pad "
        f"of the first model of each threshold mode at {rate:g} V/ms across each DC trip point and takes the pad "
        f"voltage where the output crosses half its supply. A crossing agrees when it lies within {limit:g} mV "
        f"of the DC trip point.",
        "",
        "| model | edge | DC sweep (V) | ramp (V) | difference (mV) | agrees |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    ramped = []
    disagree = []
    for index in range(len(rows)):
        name = field(trip_record, where, "rows", index, "model")
        edge = field(trip_record, where, "rows", index, "edge")
        dc = number(trip_record, where, "rows", index, "dc_v")
        agrees = field(trip_record, where, "rows", index, "agrees")
        if name not in ramped:
            ramped.append(name)
        if field(trip_record, where, "rows", index, "ramp_v") is None:
            reason = field(trip_record, where, "rows", index, "reason")
            lines.append(f"| {name} | {edge} | {dc:.4f} | no crossing: {reason} | | no |")
            disagree.append(f"{name} {edge} (no crossing)")
            continue
        difference = number(trip_record, where, "rows", index, "difference_mv")
        if agrees != (abs(difference) <= limit):
            raise ValueError(f"{where}: row {index} says agrees = {agrees} for a difference of {difference:+.2f} mV "
                             f"against the {limit:g} mV limit")
        if not agrees:
            disagree.append(f"{name} {edge} ({difference:+.1f} mV)")
        ramp = number(trip_record, where, "rows", index, "ramp_v")
        lines.append(f"| {name} | {edge} | {dc:.4f} | {ramp:.4f} | {difference:+.2f} | {'yes' if agrees else 'no'} |")
    lines.append("")
    if disagree:
        text = f"These crossings differ from the DC trip point by more than {limit:g} mV: {'; '.join(disagree)}."
    else:
        text = f"Every ramp crossing agrees with its DC trip point within {limit:g} mV."
    others = [name for name in extraction.models if name not in ramped]
    if others:
        text += (f" {words(others)} {'shares' if len(others) == 1 else 'share'} the thresholds of a ramped model "
                 f"and {'was' if len(others) == 1 else 'were'} not ramped.")
    rest = [name for name in extraction.corners if name != corner]
    text += (f" The ramps were {'read from the cache' if field(trip_record, where, 'cached') else 'simulated'} "
             f"at {corner}" + (f", and no ramp was run at {words(rest)}." if rest else "."))
    return lines + [text, ""]


def c_comp_section(extraction):
    lines = [
        "## C_comp",
        "",
        "C_comp is written from the AC analysis at 1 MHz with the three-stated pad at Vtyp/2. The second method "
        "is the charge that the pad draws while it is ramped by 0.1 Vtyp around Vtyp/2 in 10 ns and held for "
        "10 ns, less the static current of the three-state sweep.",
        "",
        "| model | corner | C_comp by AC (pF) | by charge (pF) | AC against charge (%) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for name in extraction.models:
        for corner in extraction.corners:
            ac = extraction.model_number(name, "corners", corner, "c_comp_f")
            charge = extraction.model_number(name, "corners", corner, "c_comp_charge_f")
            lines.append(f"| {name} | {corner} | {ac * 1e12:.4f} | {charge * 1e12:.4f} | "
                         f"{100 * (ac / charge - 1):+.1f} |")
    lines.append("")
    return lines


def sensitivity_section(extraction):
    """How far [GND Clamp] moves with the substituted device's multiplier scaled."""
    lines = ["## ESD substitution", ""]
    substitutions = extraction.get("substitutions")
    if not substitutions:
        raise ValueError(f"{extraction.source} names no substitution, so the GND clamp moves have no device")
    for index in range(len(substitutions)):
        lines.append(" ".join(str(extraction.get("substitutions", index, "note")).split()))
    lines += [
        "",
        "The three-state sweep of the GND clamp range was run again in each corner's session with the "
        "multiplier of the substituted device scaled, and the GND clamp table compared point by point with the "
        "nominal one. The worst pad voltage is the one of largest move in units of the playback bound.",
        "",
        "| model | corner | factor | worst pad (V) | move (uA) | table there (mA) | share of the bound | largest move (uA) | at (V) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    worst = None
    for name in extraction.models:
        for corner in extraction.corners:
            entries = extraction.model(name, "sensitivity", corner)
            if not entries:
                raise ValueError(f"{extraction.source} has no GND clamp move in models.{name}.sensitivity.{corner}")
            for index in range(len(entries)):
                value = {key: extraction.model_number(name, "sensitivity", corner, index, key) for key in MOVE_KEYS}
                lines.append(f"| {name} | {corner} | {value['factor']:g} | {value['pad_v']:.3f} | "
                             f"{value['move_a'] * 1e6:+.4g} | {value['table_a'] * 1e3:.5g} | "
                             f"{value['bound_share']:.3g} | {value['largest_move_a'] * 1e6:+.4g} | "
                             f"{value['largest_at_v']:.3f} |")
                if worst is None or value["bound_share"] > worst[0]:
                    worst = (value["bound_share"], name, corner, value["factor"])
    share, name, corner, factor = worst
    scaled = SCALED.get(factor, f"scaled by {factor:g}")
    lines.append("")
    if share > BOUND:
        lines.append(f"The largest move is {share:.3g} of the playback bound ({name} at {corner} with the multiplier "
                     f"{scaled}), so the substitution alone can move [GND Clamp] by more than playback allows.")
    else:
        lines.append(f"The largest move is {share:.3g} of the playback bound ({name} at {corner} with the "
                     f"multiplier {scaled}), so no scaling moves [GND Clamp] past the bound.")
    lines.append("")
    return lines


def regression_section(extraction, regression, pad_name):
    lines = [
        "## Regression",
        "",
        f"`ivwatch regress {pad_name}` compared the summaries of this extraction with the accepted ones in "
        f"tests/cases/{extraction.cell}/, one file a corner with every model, point by point on the 50 mV grid. "
        f"A value has moved when it "
        f"differs from the accepted one by more than 1 playback bound.",
        "",
        "| model | corners | values | moved | inputs changed |",
        "| --- | --- | --- | --- | --- |",
    ]
    moved = []
    changed = []
    for name in extraction.models:
        if name not in regression:
            raise ValueError(f"the regression comparison has no result for {name} "
                             f"(tests/cases/{extraction.cell}/{name})")
        result = regression[name]
        if not isinstance(result, (tuple, list)) or len(result) != 4:
            raise ValueError(f"the regression result of {name} is not (moves, changes, names, points)")
        moves, changes, names, points = result
        if moves:
            moved.append(f"{name} ({len(moves)} values)")
        if changes:
            changed.append(f"{name} ({len(changes)})")
        lines.append(f"| {name} | {', '.join(names)} | {points} | {len(moves)} | {len(changes)} |")
    lines.append("")
    text = (f"Values moved past the playback bound in {'; '.join(moved)}, so the gate fails." if moved
            else "Nothing moved past the playback bound in any model.")
    text += (f" Inputs differ from the accepted ones in {'; '.join(changed)}." if changed
             else " No input, condition or setting differs from the accepted ones.")
    return lines + [text, ""]


def sweep_seconds(extraction, corner, tag):
    """One model's I-V sweeps with its scaled-multiplier sweeps, which a run times apart."""
    total = extraction.number("run_seconds", corner, f"{tag}_sweeps")
    if f"{tag}_multipliers" in extraction.get("run_seconds", corner):
        total += extraction.number("run_seconds", corner, f"{tag}_multipliers")
    return total


def runs_section(extraction, playback, cores, trip_record):
    """Seconds, cores and caches of the runs that made the figures."""
    tags = [extraction.model(name, "figure") for name in extraction.models]
    cached = {corner: extraction.get("cached", corner) for corner in extraction.corners}
    read = [corner for corner, hit in cached.items() if hit]
    fresh = [corner for corner, hit in cached.items() if not hit]
    if not fresh:
        caches = ("The extraction read every corner from the raw cache, so its times are those of the runs that "
                  "filled it.")
    elif read:
        caches = f"The extraction simulated {words(fresh)} and read {words(read)} from the raw cache."
    else:
        caches = f"The extraction simulated {words(fresh)}."
    lines = [
        "## Runs and time",
        "",
        f"Each corner of the extraction ran in its own process with one ngspice thread, with {cores} cores "
        f"available. {caches} The sweep and trip columns give each model's time in the order {', '.join(tags)}.",
        "",
        "| corner | extraction | load (s) | sweeps (s) | trip sweeps (s) | C_comp, both methods (s) | peak memory (MB) | playback transistor side | playback load (s) | playback sweeps (s) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner in extraction.corners:
        sweeps = ", ".join(f"{sweep_seconds(extraction, corner, tag):.1f}" for tag in tags)
        trips = ", ".join(f"{extraction.number('run_seconds', corner, f'{tag}_trips'):.1f}" for tag in tags)
        memory = extraction.number("corners", corner, "max_rss_kb") / 1024
        record = playback[corner]
        if isinstance(record, dict):
            where = PLAYBACK_FILE.format(cell=extraction.cell, corner=corner)
            side = "read from the cache" if field(record, where, "transistor", "cached") else "simulated"
            played = (f"{side} | {number(record, where, 'seconds', 'load'):.0f} | "
                      f"{number(record, where, 'seconds', 'sweeps'):.1f}")
        else:
            played = "not run | | "
        lines.append(f"| {corner} | {'cached' if cached[corner] else 'simulated'} | "
                     f"{extraction.number('run_seconds', corner, 'load'):.0f} | {sweeps} | {trips} | "
                     f"{extraction.number('run_seconds', corner, 'c_comp'):.1f} | {memory:.0f} | {played} |")
    text = (f"The last extraction took {extraction.number('seconds', 'total'):.0f} s in all: "
            f"{extraction.number('seconds', 'prepare'):.1f} s to prepare the netlist and plan, "
            f"{extraction.number('seconds', 'simulate'):.1f} s to simulate or read the cache and "
            f"{extraction.number('seconds', 'write'):.2f} s to write the models.")
    if isinstance(trip_record, dict):
        where = TRIP_FILE.format(cell=extraction.cell, corner=trip_record["corner"])
        text += f" The trip check took {number(trip_record, where, 'seconds'):.0f} s."
    return lines + ["", text, ""]


def markdown(summary, playback, trip_record, regression, command, cores, pad_name):
    """The committed report of an input pad written as several models under [Model Selector].

    playback maps each corner to its figures.json record or to the words that say why it is missing.
    trip_record is the trip check record, or the words (alone or after None) that say why it is
    missing. regression maps each model to what regress.compare returns.
    """
    extraction = Extraction(summary)
    if not isinstance(playback, dict):
        raise ValueError("the playback records are not a dict by corner")
    if not isinstance(regression, dict):
        raise ValueError("the regression results are not a dict by model")
    if trip_record is None:
        raise ValueError(f"no trip check record ({TRIP_FILE.format(cell=extraction.cell, corner='tt')}) and no "
                         f"reason why it is missing")
    lines = design_section(extraction, pad_name, command, playback, trip_record)
    lines += figures_section(extraction, playback)
    lines += structures_section(extraction)
    lines += trips_section(extraction, trip_record, pad_name)
    lines += c_comp_section(extraction)
    lines += sensitivity_section(extraction)
    lines += regression_section(extraction, regression, pad_name)
    lines += runs_section(extraction, playback, cores, trip_record)
    return "\n".join(lines)
