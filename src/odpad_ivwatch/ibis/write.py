"""IBIS file writer."""

import math
import os
import tempfile
import textwrap
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np

from .model import (
    CORNERS,
    ENABLES,
    MAX_LINE_LENGTH,
    MAX_MODEL_NAME,
    MAX_PIN_NAME,
    MAX_SIGNAL_NAME,
    MAX_TABLE_ROWS,
    MAX_WAVEFORM_ROWS,
    MODEL_TYPES,
    NO_RAMP_MODEL_TYPES,
    NO_THRESHOLD_MODEL_TYPES,
    POLARITIES,
    RECEIVER_MODEL_TYPES,
    SINKING_MODEL_TYPES,
    SOURCING_MODEL_TYPES,
    TABLE_KEYWORDS,
    WAVEFORM_KEYWORDS,
    IbisModel,
    IbisRamp,
    IbisTable,
    IbisWaveform,
    ModelSelector,
    all_models,
    waveform_name,
    with_article,
)

SUFFIX_BY_EXPONENT = {
    12: "T",
    9: "G",
    6: "M",
    3: "k",
    0: "",
    -3: "m",
    -6: "u",
    -9: "n",
    -12: "p",
    -15: "f",
}

TABLE_HEADER = "| Voltage  I(typ)  I(min)  I(max)"
WAVEFORM_DIGITS = 5
LABEL_WIDTH = 20
VALUE_WIDTH = 12
RATIO_WIDTH = 15
PACKAGE_NOTE = "| The model is of the die alone, with no package, so R, L and C are 0."
RESERVED_PIN_MODELS = ("POWER", "GND", "NC")


def format_number(value, digits=4):
    if value is None:
        return "NA"
    value = float(value)
    if math.isnan(value):
        return "NA"
    if math.isinf(value):
        raise ValueError(f"cannot write an infinite value ({value})")
    if value == 0:
        return "0"

    # Round in decimal first, so that 3.3675 gives 3.368 and 999.97 moves up to the next suffix
    magnitude = Decimal(repr(abs(value)))
    lead = magnitude.adjusted()
    rounded = magnitude.quantize(Decimal(1).scaleb(lead - digits + 1), rounding=ROUND_HALF_UP)
    lead = rounded.adjusted()
    sign = "-" if value < 0 else ""

    exponent = 3 * math.floor(lead / 3)
    if exponent not in SUFFIX_BY_EXPONENT:
        return f"{sign}{rounded:.{digits - 1}e}"
    mantissa = rounded.scaleb(-exponent)
    decimals = max(digits - 1 - (lead - exponent), 0)
    return f"{sign}{mantissa:.{decimals}f}{SUFFIX_BY_EXPONENT[exponent]}"


def format_millivolts(millivolts):
    millivolts = int(millivolts)
    if millivolts == 0:
        return "0"
    sign = "-" if millivolts < 0 else ""
    volts, rest = divmod(abs(millivolts), 1000)
    if volts:
        return f"{sign}{volts}.{rest:03d}"
    return f"{sign}{format_number(rest * 1e-3)}"


def format_femtoseconds(femtoseconds):
    femtoseconds = int(femtoseconds)
    if femtoseconds == 0:
        return "0"

    # Write the time exactly under the largest suffix that leaves a whole part
    exponent = min(3 * ((len(str(abs(femtoseconds))) - 1) // 3) - 15, 12)
    value = Decimal(femtoseconds).scaleb(-exponent - 15).normalize()
    return f"{value:f}{SUFFIX_BY_EXPONENT[exponent]}"


def check_file_name(name):
    if name != name.lower():
        raise ValueError(f"[File Name] {name!r} must be lower case")
    if len(name) > 40:
        raise ValueError(f"[File Name] {name!r} is longer than 40 characters")
    if not name.endswith(".ibs") or any(character.isspace() for character in name):
        raise ValueError(f"[File Name] {name!r} must end in .ibs and hold no spaces")


def check_table(table: IbisTable):
    voltages = np.asarray(table.voltage_mv)
    rows = len(voltages)
    if rows > MAX_TABLE_ROWS:
        raise ValueError(f"[{table.keyword}] has {rows} rows, more than {MAX_TABLE_ROWS}")
    if rows < 2:
        raise ValueError(f"[{table.keyword}] needs at least 2 rows, found {rows}")
    if not np.issubdtype(voltages.dtype, np.integer):
        raise ValueError(f"[{table.keyword}] voltages must be integer millivolts")
    if np.any(np.diff(voltages) <= 0):
        raise ValueError(f"[{table.keyword}] voltages are not strictly increasing")
    if set(table.columns) != set(CORNERS):
        raise ValueError(f"[{table.keyword}] needs exactly the columns {CORNERS}")
    if table.columns["typ"] is None:
        raise ValueError(f"[{table.keyword}] has no typ column")

    for corner in CORNERS:
        currents = table.columns[corner]
        if currents is None:
            continue
        currents = np.asarray(currents, dtype=float)
        if currents.shape != (rows,):
            raise ValueError(
                f"[{table.keyword}] {corner} column has shape {currents.shape} for {rows} rows"
            )
        if np.isnan(currents[0]) or np.isnan(currents[-1]):
            raise ValueError(f"[{table.keyword}] {corner} column is NA in its first or last row")
        if np.any(np.isinf(currents)):
            raise ValueError(f"[{table.keyword}] {corner} column holds an infinite value")


def finite(value):
    try:
        return math.isfinite(float(value))
    except (TypeError, ValueError):
        return False


def positive(value):
    return finite(value) and float(value) > 0


def check_ramp(ramp):
    if not isinstance(ramp, IbisRamp):
        raise ValueError(f"[Ramp] must be an IbisRamp, found {type(ramp).__name__}")
    if not positive(ramp.r_load):
        raise ValueError(f"[Ramp] R_load must be positive and finite, found {ramp.r_load!r}")
    for name, edge in (("dV/dt_r", ramp.rising), ("dV/dt_f", ramp.falling)):
        if not isinstance(edge, dict) or set(edge) != set(CORNERS):
            raise ValueError(f"[Ramp] {name} needs exactly the corners {CORNERS}")
        if edge["typ"] is None:
            raise ValueError(f"[Ramp] {name} typ may not be NA")
        for corner in CORNERS:
            if edge[corner] is None:
                continue
            pair = edge[corner]
            if not isinstance(pair, (tuple, list)) or len(pair) != 2:
                raise ValueError(f"[Ramp] {name} {corner} must be (dV, dt) or None, found {pair!r}")
            for part, value in zip(("dV", "dt"), pair):
                if not positive(value):
                    raise ValueError(
                        f"[Ramp] {name} {corner} {part} must be positive and finite, found {value!r}"
                    )


def check_waveform(waveform: IbisWaveform, name):
    # Check the fixture
    if not positive(waveform.r_fixture):
        raise ValueError(f"{name} R_fixture must be positive and finite, found {waveform.r_fixture!r}")
    if not isinstance(waveform.v_fixture, dict) or set(waveform.v_fixture) != set(CORNERS):
        raise ValueError(f"{name} V_fixture needs exactly the corners {CORNERS}")
    for corner, value in waveform.v_fixture.items():
        if not finite(value):
            raise ValueError(f"{name} V_fixture {corner} must be a finite number, found {value!r}")

    # Check the time column
    times = np.asarray(waveform.time_fs)
    if times.ndim != 1 or not np.issubdtype(times.dtype, np.integer):
        raise ValueError(f"{name} time_fs must be a one-dimensional array of integer femtoseconds")
    rows = len(times)
    if rows > MAX_WAVEFORM_ROWS:
        raise ValueError(f"{name} has {rows} rows, more than {MAX_WAVEFORM_ROWS}")
    if rows < 2:
        raise ValueError(f"{name} needs at least 2 rows, found {rows}")
    if times[0] != 0:
        raise ValueError(f"{name} starts at {int(times[0])} fs, not at time 0")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} times are not strictly increasing")

    # Check the voltage columns, which this writer never leaves NA inside
    if not isinstance(waveform.columns, dict) or set(waveform.columns) != set(CORNERS):
        raise ValueError(f"{name} needs exactly the columns {CORNERS}")
    if waveform.columns["typ"] is None:
        raise ValueError(f"{name} has no typ column")
    for corner in CORNERS:
        voltages = waveform.columns[corner]
        if voltages is None:
            continue
        voltages = np.asarray(voltages, dtype=float)
        if voltages.shape != (rows,):
            raise ValueError(f"{name} {corner} column has shape {voltages.shape} for {rows} rows")
        if not np.all(np.isfinite(voltages)):
            row_number = int(np.flatnonzero(~np.isfinite(voltages))[0]) + 1
            raise ValueError(f"{name} {corner} column holds {voltages[row_number - 1]} in row {row_number}")


def check_text(keyword, lines):
    for line in lines:
        if "|" in line:
            raise ValueError(f"[{keyword}] text may not hold '|', an IBIS comment: {line!r}")
        if line.lstrip().startswith("["):
            raise ValueError(f"[{keyword}] text may not start with '[': {line!r}")


def wrap_text(lines):
    wrapped = []
    for line in lines:
        wrapped.extend(
            textwrap.wrap(
                line,
                width=MAX_LINE_LENGTH,
                break_long_words=False,
                break_on_hyphens=False,
            )
        )
    return wrapped


def row(label, values):
    fields = [f"{label:<{LABEL_WIDTH - 1}}"] + [f"{value:<{VALUE_WIDTH - 1}}" for value in values]
    return " ".join(fields).rstrip()


def pin_row(pin, signal, model_name, parasitics):
    padded = f"{pin:<7} {signal:<19} {model_name:<19} {parasitics}"
    if len(padded) <= MAX_LINE_LENGTH:
        return padded
    return " ".join((pin, signal, model_name, parasitics))


def corner_row(label, values):
    return row(label, [format_number(values[corner]) for corner in CORNERS])


def format_table(table: IbisTable):
    lines = [f"[{table.keyword}]", TABLE_HEADER]
    columns = [table.columns[corner] for corner in CORNERS]
    for index, millivolts in enumerate(table.voltage_mv):
        currents = [format_number(None if column is None else column[index]) for column in columns]
        lines.append(row(format_millivolts(millivolts), currents))
    return lines


# Write dV and dt apart, because IBIS forbids reducing the ramp fraction
def format_ratio(pair):
    if pair is None:
        return "NA"
    dv, dt = pair
    return f"{format_number(dv)}/{format_number(dt)}"


def ramp_row(label, values):
    fields = [f"{label:<{LABEL_WIDTH - 1}}"] + [f"{value:<{RATIO_WIDTH - 1}}" for value in values]
    return " ".join(fields).rstrip()


def format_ramp(ramp: IbisRamp):
    return [
        "[Ramp]",
        ramp_row("| variable", CORNERS),
        f"R_load = {format_number(ramp.r_load)}",
        ramp_row("dV/dt_r", [format_ratio(ramp.rising[corner]) for corner in CORNERS]),
        ramp_row("dV/dt_f", [format_ratio(ramp.falling[corner]) for corner in CORNERS]),
    ]


def format_waveform(waveform: IbisWaveform):
    lines = [
        f"[{WAVEFORM_KEYWORDS[waveform.edge]}]",
        f"R_fixture = {format_number(waveform.r_fixture)}",
        f"V_fixture = {format_number(waveform.v_fixture['typ'])}",
        f"V_fixture_min = {format_number(waveform.v_fixture['min'])}",
        f"V_fixture_max = {format_number(waveform.v_fixture['max'])}",
        row("| time", [f"V({corner})" for corner in CORNERS]),
    ]
    columns = [waveform.columns[corner] for corner in CORNERS]
    for index, femtoseconds in enumerate(waveform.time_fs):
        voltages = [
            format_number(None if column is None else column[index], digits=WAVEFORM_DIGITS)
            for column in columns
        ]
        lines.append(row(format_femtoseconds(femtoseconds), voltages))
    return lines


def check_name(label, value, limit):
    if not isinstance(value, str) or not value or any(character.isspace() for character in value):
        raise ValueError(f"{label} {value!r} must be one word")
    if len(value) > limit:
        raise ValueError(f"{label} {value!r} is longer than the IBIS limit of {limit}")


def check_model(model: IbisModel):
    """The tables of a model by keyword, once its own fields pass."""
    check_name("model_name", model.model_name, MAX_MODEL_NAME)

    # Refuse the model types that need keywords this writer lacks
    if model.model_type not in MODEL_TYPES:
        raise ValueError(f"unknown Model_type {model.model_type!r}")
    if model.model_type.endswith("_diff") or model.model_type.startswith("Series"):
        raise ValueError(f"cannot write a Model_type {model.model_type} model on a [Pin]")

    # Take an empty Polarity or Enable as absent
    if model.polarity not in POLARITIES + ("",) or model.enable not in ENABLES + ("",):
        raise ValueError(f"Polarity {model.polarity!r} or Enable {model.enable!r} is not IBIS")

    # Require the thresholds of a receiver, which the IBIS Quality Specification Version 3.0,
    # section 5.2.2, needs for Input and I/O models, and refuse them where the type has none
    if model.model_type in RECEIVER_MODEL_TYPES:
        for name in ("vinl", "vinh"):
            if not finite(getattr(model, name)["typ"]):
                raise ValueError(f"{with_article(model.model_type)} model needs a finite typ {name.capitalize()}")
    elif model.model_type in NO_THRESHOLD_MODEL_TYPES:
        for name in ("vinl", "vinh"):
            given = [corner for corner in CORNERS if finite(getattr(model, name)[corner])]
            if given:
                raise ValueError(f"{with_article(model.model_type)} model has no input thresholds, so it may not hold "
                                 f"{name.capitalize()} ({', '.join(given)})")

    # Refuse a Vinl at or above its Vinh, which no receiver can have
    for corner in CORNERS:
        low, high = model.vinl[corner], model.vinh[corner]
        if finite(low) and finite(high) and low >= high:
            raise ValueError(f"Vinl {low:g} V is not below Vinh {high:g} V in the {corner} column")

    # Check the tables
    tables = {}
    for table in model.tables:
        if table.keyword not in TABLE_KEYWORDS:
            raise ValueError(f"unknown table keyword [{table.keyword}]")
        if table.keyword in tables:
            raise ValueError(f"[{table.keyword}] is given twice")
        check_table(table)
        tables[table.keyword] = table
    needed = ["GND Clamp", "POWER Clamp"]
    for keyword, types in (("Pulldown", SINKING_MODEL_TYPES), ("Pullup", SOURCING_MODEL_TYPES)):
        if model.model_type in types:
            needed.append(keyword)
        elif keyword in tables:
            raise ValueError(f"{with_article(model.model_type)} model may not hold a [{keyword}] table")
    missing = [keyword for keyword in TABLE_KEYWORDS if keyword in needed and keyword not in tables]
    if missing:
        raise ValueError(f"{with_article(model.model_type)} model needs the tables {missing}")

    # Check the ramp, which IBIS requires of every driver
    if model.ramp is None:
        if model.model_type not in NO_RAMP_MODEL_TYPES:
            raise ValueError(f"{with_article(model.model_type)} model needs a [Ramp]")
    elif model.model_type in NO_RAMP_MODEL_TYPES:
        raise ValueError(f"{with_article(model.model_type)} model may not hold a [Ramp]")
    else:
        check_ramp(model.ramp)

    # Check the waveforms
    if not isinstance(model.waveforms, list):
        raise ValueError(f"waveforms must be a list, found {type(model.waveforms).__name__}")
    if model.waveforms and model.model_type in NO_RAMP_MODEL_TYPES:
        raise ValueError(f"{with_article(model.model_type)} model may not hold waveforms")
    for index, waveform in enumerate(model.waveforms, start=1):
        if not isinstance(waveform, IbisWaveform):
            raise ValueError(f"waveform {index} must be an IbisWaveform, found {type(waveform).__name__}")
        if waveform.edge not in WAVEFORM_KEYWORDS:
            raise ValueError(f"waveform {index} has the edge {waveform.edge!r}, not rising or falling")
    for index, waveform in enumerate(model.waveforms):
        check_waveform(waveform, waveform_name(model.waveforms, index))
    return tables


def selector_row(model_name, description):
    return f"{model_name:<{LABEL_WIDTH - 1}} {description}"


def check_selector(selector, models):
    if not isinstance(selector, ModelSelector):
        raise ValueError(f"the selector must be a ModelSelector, found {type(selector).__name__}")

    # The selector stands in the model_name column of [Pin], so it takes that column's limit
    check_name("[Model Selector] name", selector.name, MAX_MODEL_NAME)
    names = [model.model_name for model in models]
    if selector.name in names:
        raise ValueError(f"[Model Selector] {selector.name} has the name of a [Model]")
    if selector.name.upper() in RESERVED_PIN_MODELS:
        raise ValueError(f"[Model Selector] {selector.name} has a name that [Pin] keeps for rails")
    if not isinstance(selector.entries, list) or not selector.entries:
        raise ValueError(f"[Model Selector] {selector.name} lists no model")

    # Check each row, a model name and then its description (IBIS Quality Specification
    # Version 3.0, section 4.1)
    listed = []
    for entry in selector.entries:
        if not isinstance(entry, tuple) or len(entry) != 2:
            raise ValueError(f"[Model Selector] entry {entry!r} is not a (model name, description) pair")
        model_name, description = entry
        check_name("[Model Selector] model name", model_name, MAX_MODEL_NAME)
        if model_name not in names:
            raise ValueError(f"[Model Selector] {selector.name} names {model_name}, which the file does not hold")
        if model_name in listed:
            raise ValueError(f"[Model Selector] {selector.name} names {model_name} twice")
        listed.append(model_name)
        if not isinstance(description, str) or not description.strip():
            raise ValueError(f"[Model Selector] {selector.name} gives {model_name} no description")
        if not description.isascii() or not description.isprintable():
            raise ValueError(f"the description of {model_name} holds characters that are not printable ASCII: "
                             f"{description!r}")
        if description != description.strip() or "|" in description:
            raise ValueError(f"the description of {model_name} may not hold '|' or start or end with a space: "
                             f"{description!r}")
        row_text = selector_row(model_name, description)
        if len(row_text) > MAX_LINE_LENGTH:
            raise ValueError(f"the [Model Selector] row of {model_name} has {len(row_text)} characters, "
                             f"more than {MAX_LINE_LENGTH}")
    unlisted = [name for name in names if name not in listed]
    if unlisted:
        raise ValueError(f"[Model Selector] {selector.name} does not name the models {unlisted}")


def format_model(model: IbisModel, tables):
    """The lines of a [Model] block, from its keyword to its last waveform."""
    lines = [
        row("[Model]", [model.model_name]),
        row("Model_type", [model.model_type]),
    ]
    lines += [row(label, [value]) for label, value in (("Polarity", model.polarity), ("Enable", model.enable))
              if value]
    # a model type without thresholds writes neither Vinl nor Vinh, and so no [Model Spec]
    thresholds = model.model_type not in NO_THRESHOLD_MODEL_TYPES
    if thresholds:
        lines += [row("Vinl =", [format_number(model.vinl["typ"])]), row("Vinh =", [format_number(model.vinh["typ"])])]
    lines += [row("|", CORNERS), corner_row("C_comp", model.c_comp), ""]
    if thresholds:
        lines += ["[Model Spec]", row("|", CORNERS), corner_row("Vinl", model.vinl), corner_row("Vinh", model.vinh), ""]
    lines += [
        row("|", CORNERS),
        corner_row("[Temperature Range]", model.temperature_range),
        corner_row("[Voltage Range]", model.voltage_range),
    ]

    # Write the I-V tables, the ramp and the waveforms
    for keyword in TABLE_KEYWORDS:
        if keyword in tables:
            lines.append("")
            lines += format_table(tables[keyword])
    if model.ramp is not None:
        lines.append("")
        lines += format_ramp(model.ramp)
    for waveform in model.waveforms:
        lines.append("")
        lines += format_waveform(waveform)
    return lines


def format_ibs(model: IbisModel) -> str:
    check_file_name(model.file_name)
    check_name("pin_name", model.pin_name, MAX_PIN_NAME)
    check_name("signal_name", model.signal_name, MAX_SIGNAL_NAME)
    for keyword in ("File Rev", "Date", "Component", "Manufacturer"):
        check_text(keyword, [getattr(model, keyword.lower().replace(" ", "_"))])

    # Check every model, naming it where the file holds several
    if not isinstance(model.siblings, list):
        raise ValueError(f"siblings must be a list, found {type(model.siblings).__name__}")
    models = all_models(model)
    for sibling in model.siblings:
        if not isinstance(sibling, IbisModel):
            raise ValueError(f"a sibling must be an IbisModel, found {type(sibling).__name__}")
    tables = []
    for each in models:
        try:
            tables.append(check_model(each))
        except ValueError as error:
            raise ValueError(f"[Model] {each.model_name}: {error}") from None
    names = [each.model_name for each in models]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"the models {twice} are given twice")

    # Check the selector, which several models need to share the pin
    if model.selector is None:
        if model.siblings:
            raise ValueError(f"the models {names} need a [Model Selector] to share pin {model.pin_name}")
    else:
        check_selector(model.selector, models)

    # Write the file header
    lines = [
        row("[IBIS Ver]", ["5.0"]),
        row("[File Name]", [model.file_name]),
        row("[File Rev]", [model.file_rev]),
        row("[Date]", [model.date]),
    ]
    for keyword, text in (
        ("Source", model.source),
        ("Notes", model.notes),
        ("Disclaimer", model.disclaimer),
        ("Copyright", model.copyright),
    ):
        check_text(keyword, text)
        wrapped = wrap_text(text)

        # wrapping can move a bracket to the start of a line, where a reader sees a keyword
        check_text(keyword, wrapped)
        lines.append(f"[{keyword}]")
        lines.extend(wrapped)

    # Write the component, package and pin
    pin_model = model.model_name if model.selector is None else model.selector.name
    lines += [
        "",
        row("[Component]", [model.component]),
        row("[Manufacturer]", [model.manufacturer]),
        "[Package]",
        PACKAGE_NOTE,
        row("|", CORNERS),
        row("R_pkg", ["0"] * 3),
        row("L_pkg", ["0"] * 3),
        row("C_pkg", ["0"] * 3),
        "",
        pin_row("[Pin]", "signal_name", "model_name", "R_pin L_pin C_pin"),
        pin_row(model.pin_name, model.signal_name, pin_model, "NA    NA    NA"),
        "",
    ]

    # Write the selector, its default first (IBIS Quality Specification Version 3.0, section 4.2)
    if model.selector is not None:
        lines.append(row("[Model Selector]", [model.selector.name]))
        lines += [selector_row(name, description) for name, description in model.selector.entries]
        lines.append("")

    # Write each model and its ranges
    for each, each_tables in zip(models, tables):
        lines += format_model(each, each_tables)
        lines.append("")
    lines.append("[End]")

    # Refuse what IBIS cannot hold
    for number, line in enumerate(lines, start=1):
        if len(line) > MAX_LINE_LENGTH:
            raise ValueError(f"line {number} is longer than {MAX_LINE_LENGTH} characters: {line!r}")
        if not line.isascii():
            raise ValueError(f"line {number} holds characters that are not ASCII: {line!r}")
    return "\n".join(lines) + "\n"


def write_ibs(model: IbisModel, path) -> None:
    path = Path(path)
    if path.name != model.file_name:
        raise ValueError(f"{path} does not match [File Name] {model.file_name}")

    # Delete the old file first, so that a failed run leaves no stale copy behind
    path.unlink(missing_ok=True)
    text = format_ibs(model)

    # Write under a temporary name and rename
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
