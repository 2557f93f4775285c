"""Second reading of an IBIS file by pyibis-ami."""

import logging
import math
import warnings
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from pyibisami.ibis.parser import parse_ibis_file

from .model import CORNERS, TABLE_KEYWORDS, IbisModel, all_models, model_named, waveform_name
from .parse import IbisParseError, read_ibs
from .write import WAVEFORM_DIGITS

PEER = "pyibis-ami"
STRICT = "strict reader"
PEER_TABLES = dict(zip(TABLE_KEYWORDS, ("pulldown", "pullup", "gnd_clamp", "power_clamp")))
FLOAT_MARGIN = 1e-9

# pyibis-ami 10.1.0 does not read waveforms. Its parser maps [Rising Waveform] and [Falling
# Waveform] to skip_keyword, which leaves this marker, so only the strict reader checks them.
PEER_WAVEFORMS = {"rising_waveform": "Rising Waveform", "falling_waveform": "Falling Waveform"}
PEER_SKIPPED = "(Skipped.)"


@dataclass
class PeerView:
    model_name: str = ""
    model_type: str = ""
    # Vinl and Vinh of [Model], None where the peer found none
    vinl: float | None = None
    vinh: float | None = None
    # keyword -> rows of (volts, [typ, min, max]) with None for NA
    tables: dict = field(default_factory=dict)
    c_comp: list | None = None
    # {"rising": [...], "falling": [...], "load": ohms} with each ratio divided out
    ramp: dict | None = None
    # peer key -> what the peer kept of the last waveform under that keyword
    waveforms: dict = field(default_factory=dict)
    complaints: list = field(default_factory=list)
    # every [Model] name the peer found, and each selector name -> [(model name, description)]
    models: list = field(default_factory=list)
    selectors: dict = field(default_factory=dict)
    # "pin(signal)" -> the model or selector that its [Pin] row names
    pins: dict = field(default_factory=dict)


class PeerLog(logging.Handler):
    def __init__(self):
        super().__init__(logging.WARNING)
        self.messages = []

    def emit(self, record):
        self.messages.append(f"logged {record.levelname} by {record.name}: {record.getMessage()}")


def parse_with_pyibisami(path):
    """The peer's parse of the file at path, empty where it failed, and its complaints."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the IBIS file does not exist")
    text = path.read_bytes().decode("latin-1")

    # Parse with every warning caught
    logger = logging.getLogger("pyibisami")
    handler = PeerLog()
    old_level = logger.level
    logger.addHandler(handler)
    if logger.getEffectiveLevel() > logging.WARNING:
        logger.setLevel(logging.WARNING)
    try:
        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always")
            try:
                status, parsed = parse_ibis_file(text)
            except Exception as error:  # the peer's own failure is a finding, not a crash
                status, parsed = f"raised {type(error).__name__}: {error}", {}
    finally:
        logger.removeHandler(handler)
        logger.setLevel(old_level)

    # Collect the complaints
    complaints = []
    if status != "Success!":
        complaints.append(f"failed: {status}")
    complaints += [f"warned: {warning}" for warning in parsed.get("warnings", [])]
    complaints += handler.messages
    complaints += [f"raised {warning.category.__name__}: {warning.message}" for warning in caught]
    return parsed, complaints


def view_model(parsed, model_name, view):
    """Fill view with the values of [Model] model_name as the peer parsed them."""
    models = parsed.get("models", {})
    if model_name not in models:
        view.complaints.append(f"holds the models {sorted(models)}, not {model_name!r}")
        return view
    view.model_name = model_name
    raw = getattr(models[model_name], "_subDict", None)
    if not isinstance(raw, dict):
        view.complaints.append(f"gives no raw sub-dictionary for [Model] {model_name}")
        return view
    for keyword, key in PEER_TABLES.items():
        if key in raw:
            view.tables[keyword] = [(volts, list(currents)) for volts, currents in raw[key]]
    view.c_comp = raw.get("c_comp")
    view.model_type = raw.get("model_type", "")
    view.vinl = raw.get("vinl")
    view.vinh = raw.get("vinh")
    view.ramp = raw.get("ramp")
    view.waveforms = {key: raw[key] for key in PEER_WAVEFORMS if key in raw}
    return view


def view_file(parsed, view):
    """Fill view with the model names, the selectors and the pins as the peer parsed them."""
    view.models = list(parsed.get("models", {}))
    view.selectors = {name: [tuple(entry) for entry in entries]
                      for name, entries in parsed.get("model_selectors", {}).items()}
    for component in parsed.get("components", {}).values():
        view.pins.update({pin: row[0] for pin, row in component.pins.items()})
    return view


def read_with_pyibisami(path, model_name=None) -> PeerView:
    parsed, complaints = parse_with_pyibisami(path)
    view = PeerView(complaints=complaints)
    if not parsed:
        return view
    view_file(parsed, view)

    # Find the model, the only one unless named
    if model_name is None and len(view.models) == 1:
        model_name = view.models[0]
    return view_model(parsed, model_name, view)


def printed_tolerance(value, digits=4):
    """Half a unit in the last significant digit of value, as the writer rounds it."""
    if value == 0:
        return 0.0
    lead = Decimal(repr(abs(float(value)))).adjusted()
    return 0.5 * 10.0 ** (lead - digits + 1) + FLOAT_MARGIN * abs(value)


def within_printed(read, written, digits=4):
    return abs(read - written) <= printed_tolerance(written, digits)


def ratio_bounds(dv, dt):
    """Least and greatest dv/dt that the two printed numbers can give."""
    dv_error = printed_tolerance(dv)
    dt_error = printed_tolerance(dt)
    low = (dv - dv_error) / (dt + dt_error)
    high = (dv + dv_error) / (dt - dt_error)
    return low * (1 - FLOAT_MARGIN), high * (1 + FLOAT_MARGIN)


def is_na(value):
    return value is None or (isinstance(value, float) and math.isnan(value))


def value_difference(label, read, written, digits=4):
    if is_na(written):
        if is_na(read):
            return None
        return f"{label}: read {read!r}, written NA"
    if is_na(read):
        return f"{label}: read NA, written {written:.6e}"
    if within_printed(read, written, digits):
        return None
    return (f"{label}: read {read:.6e}, written {written:.6e}, "
            f"more than {printed_tolerance(written, digits):.3e} apart")


def table_differences(keyword, written, rows):
    differences = []
    if len(rows) != len(written.voltage_mv):
        return [f"[{keyword}] has {len(rows)} rows, written {len(written.voltage_mv)}"]
    for index, ((volts, currents), millivolts) in enumerate(zip(rows, written.voltage_mv)):
        label = f"[{keyword}] row {index + 1} ({int(millivolts)} mV)"
        if abs(volts * 1000 - int(millivolts)) > FLOAT_MARGIN * max(1, abs(int(millivolts))):
            differences.append(f"{label}: voltage read {volts!r} V, written {int(millivolts)} mV")
        for position, corner in enumerate(CORNERS):
            column = written.columns[corner]
            expected = math.nan if column is None else float(column[index])
            read = currents[position] if position < len(currents) else None
            difference = value_difference(f"{label} {corner}", read, expected)
            if difference:
                differences.append(difference)
    return differences


def tables_differences(written: IbisModel, rows_by_keyword):
    """Every written table against the rows a reader gave for it, and any table it gave in excess."""
    differences = []
    tables = dict(rows_by_keyword)
    for table in written.tables:
        if table.keyword not in tables:
            differences.append(f"[{table.keyword}] is missing")
            continue
        differences += table_differences(table.keyword, table, tables.pop(table.keyword))
    return differences + [f"[{keyword}] was not written" for keyword in tables]


def table_rows(table):
    """Rows of a table as the peer gives them: volts and the three currents, None for NA."""
    columns = [table.columns[corner] for corner in CORNERS]
    return [
        (int(millivolts) / 1000, [None if column is None else column[index] for column in columns])
        for index, millivolts in enumerate(table.voltage_mv)
    ]


def waveform_differences(written, read):
    """Every written waveform against the strict reader's, in file order."""
    if [waveform.edge for waveform in read] != [waveform.edge for waveform in written]:
        return [f"waveforms read with the edges {[waveform.edge for waveform in read]}, "
                f"written {[waveform.edge for waveform in written]}"]
    differences = []
    for index, (expected, found) in enumerate(zip(written, read)):
        name = waveform_name(written, index)
        labels = [f"{name} R_fixture"] + [f"{name} V_fixture {corner}" for corner in CORNERS]
        pairs = [(found.r_fixture, expected.r_fixture)]
        pairs += [(found.v_fixture[corner], expected.v_fixture[corner]) for corner in CORNERS]
        for label, (read_value, written_value) in zip(labels, pairs):
            difference = value_difference(label, read_value, written_value)
            if difference:
                differences.append(difference)

        # Compare the times exactly, then each voltage to 5 digits
        if len(found.time_fs) != len(expected.time_fs):
            differences.append(f"{name} has {len(found.time_fs)} rows, written {len(expected.time_fs)}")
            continue
        for row, (read_time, written_time) in enumerate(zip(found.time_fs, expected.time_fs), start=1):
            if int(read_time) != int(written_time):
                differences.append(f"{name} row {row}: time read {int(read_time)} fs, "
                                   f"written {int(written_time)} fs")
        for corner in CORNERS:
            written_column = expected.columns[corner]
            read_column = found.columns[corner]
            if written_column is None or read_column is None:
                if (written_column is None) != (read_column is None):
                    differences.append(f"{name} {corner} column: read "
                                       f"{'NA' if read_column is None else 'values'}, written "
                                       f"{'NA' if written_column is None else 'values'}")
                continue
            for row, (read_value, written_value) in enumerate(zip(read_column, written_column), start=1):
                label = f"{name} row {row} ({int(expected.time_fs[row - 1])} fs) {corner}"
                difference = value_difference(label, float(read_value), float(written_value), WAVEFORM_DIGITS)
                if difference:
                    differences.append(difference)
    return differences


def strict_differences(written: IbisModel, read: IbisModel):
    differences = []
    if read.model_name != written.model_name:
        differences.append(f"[Model] {read.model_name}, written {written.model_name}")
    if read.model_type != written.model_type:
        differences.append(f"Model_type {read.model_type}, written {written.model_type}")
    for name in ("c_comp", "vinl", "vinh"):
        label = "C_comp" if name == "c_comp" else name.capitalize()
        for corner in CORNERS:
            difference = value_difference(f"{label} {corner}", getattr(read, name)[corner],
                                          getattr(written, name)[corner])
            if difference:
                differences.append(difference)

    differences += tables_differences(written, {table.keyword: table_rows(table) for table in read.tables})
    differences += waveform_differences(written.waveforms, read.waveforms)

    # Compare the ramp
    if written.ramp is None or read.ramp is None:
        if (written.ramp is None) != (read.ramp is None):
            differences.append(f"[Ramp] read {read.ramp!r}, written {written.ramp!r}")
        return differences
    difference = value_difference("[Ramp] R_load", read.ramp.r_load, written.ramp.r_load)
    if difference:
        differences.append(difference)
    for name, edge in (("dV/dt_r", "rising"), ("dV/dt_f", "falling")):
        for corner in CORNERS:
            expected = getattr(written.ramp, edge)[corner]
            found = getattr(read.ramp, edge)[corner]
            if expected is None or found is None:
                if (expected is None) != (found is None):
                    differences.append(f"[Ramp] {name} {corner}: read {found!r}, written {expected!r}")
                continue
            for part, read_value, written_value in zip(("dV", "dt"), found, expected):
                difference = value_difference(f"[Ramp] {name} {corner} {part}", read_value, written_value)
                if difference:
                    differences.append(difference)
    return differences


def peer_differences(written: IbisModel, view: PeerView):
    differences = []
    if view.model_name != written.model_name:
        return [f"[Model] {view.model_name!r}, written {written.model_name}"]
    if view.model_type != written.model_type:
        differences.append(f"Model_type {view.model_type!r}, written {written.model_type}")

    # Compare Vinl and Vinh of [Model], which the peer reads as its typ values; a Terminator has neither
    for name in ("vinl", "vinh"):
        difference = value_difference(name.capitalize(), getattr(view, name), getattr(written, name)["typ"])
        if difference:
            differences.append(difference)

    # Compare C_comp, where the peer takes an NA min or max as typ
    c_comp = view.c_comp or []
    for position, corner in enumerate(CORNERS):
        expected = written.c_comp[corner]
        read = c_comp[position] if position < len(c_comp) else None
        if is_na(expected) and c_comp and read == c_comp[0]:
            continue
        difference = value_difference(f"C_comp {corner}", read, expected)
        if difference:
            differences.append(difference)

    differences += tables_differences(written, view.tables)

    # Report a peer that has learned to read waveforms, which this comparison would then miss
    for key, value in view.waveforms.items():
        if value != PEER_SKIPPED:
            differences.append(f"[{PEER_WAVEFORMS[key]}] is read now, and compare does not check it")

    # Compare the ramp as divided out
    if written.ramp is None or view.ramp is None:
        if (written.ramp is None) != (view.ramp is None):
            differences.append(f"[Ramp] read {view.ramp!r}, written {written.ramp!r}")
        return differences
    difference = value_difference("[Ramp] R_load", view.ramp.get("load"), written.ramp.r_load)
    if difference:
        differences.append(difference)
    for name, edge in (("dV/dt_r", "rising"), ("dV/dt_f", "falling")):
        ratios = list(view.ramp.get(edge, []))
        for position, corner in enumerate(CORNERS):
            expected = getattr(written.ramp, edge)[corner]
            read = ratios[position] if position < len(ratios) else None
            label = f"[Ramp] {name} {corner}"
            if expected is None or read is None:
                if (expected is None) != (read is None):
                    differences.append(f"{label}: read {read!r}, written {expected!r}")
                continue
            low, high = ratio_bounds(*expected)
            if not low <= read <= high:
                differences.append(f"{label}: read {read:.6e} V/s, written "
                                   f"{expected[0]!r}/{expected[1]!r}, outside {low:.6e} to {high:.6e}")
    return differences


def selector_differences(written: IbisModel, selectors, models, pins=None):
    """The selector, the models in file order and the pin, where given, that a reader gave against those written."""
    differences = []
    expected = {} if written.selector is None else {written.selector.name: list(written.selector.entries)}
    if selectors != expected:
        differences.append(f"[Model Selector] read {selectors}, written {expected}")
    names = [model.model_name for model in all_models(written)]
    if list(models) != names:
        differences.append(f"[Model] read {list(models)}, written {names}")
    if pins is None:
        return differences
    pin = f"{written.pin_name}({written.signal_name})"
    pin_model = written.model_name if written.selector is None else written.selector.name
    if pins.get(pin) != pin_model:
        differences.append(f"[Pin] {written.pin_name} names {pins.get(pin)!r}, written {pin_model}")
    return differences


def compare(written: IbisModel, path) -> list[str]:
    """Differences between the written models and what both readers make of the file at path, model by model."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the IBIS file does not exist")
    differences = []
    models = all_models(written)

    # Name the model in each difference where the file holds several
    def labelled(model, lines):
        if len(models) == 1:
            return list(lines)
        return [f"[Model] {model.model_name}: {line}" for line in lines]

    # Read with the strict reader
    try:
        read = read_ibs(path)
    except IbisParseError as error:
        differences.append(f"{STRICT}: {error}")
    else:
        selector = {} if read.selector is None else {read.selector.name: list(read.selector.entries)}
        found = selector_differences(written, selector, [model.model_name for model in all_models(read)])
        for model in models:
            try:
                found += labelled(model, strict_differences(model, model_named(read, model.model_name)))
            except ValueError as error:
                found.append(str(error))
        differences += [f"{STRICT}: {difference}" for difference in found]

    # Read with the peer, once, and take each model from its parse
    parsed, complaints = parse_with_pyibisami(path)
    differences += [f"{PEER}: {complaint}" for complaint in complaints]
    if parsed:
        view = view_file(parsed, PeerView())
        found = selector_differences(written, view.selectors, view.models, view.pins)
        for name, entries in view.selectors.items():
            found += [f"[Model Selector] {name} names {model_name}, which the peer did not find"
                      for model_name, _ in entries if model_name not in view.models]
        for model in models:
            model_view = view_model(parsed, model.model_name, PeerView())
            found += labelled(model, model_view.complaints)
            if model_view.model_name:
                found += labelled(model, peer_differences(model, model_view))
        differences += [f"{PEER}: {difference}" for difference in found]
    return differences
