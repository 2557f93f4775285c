"""IBIS model data."""

import json
import math
from dataclasses import dataclass, field, fields, replace

import numpy as np


@dataclass
class IbisTable:
    keyword: str
    voltage_mv: np.ndarray
    # nan marks an NA row, None an NA column
    columns: dict


@dataclass
class IbisRamp:
    r_load: float
    # each corner holds (dv, dt) in volts and seconds, or None for NA
    rising: dict
    falling: dict


@dataclass
class IbisWaveform:
    edge: str
    r_fixture: float
    # V_fixture, V_fixture_min and V_fixture_max in volts under typ, min and max
    v_fixture: dict
    # int64 femtoseconds from 0, strictly increasing
    time_fs: np.ndarray
    # volts, or None for an NA column
    columns: dict


@dataclass
class ModelSelector:
    name: str
    # (model name, description) pairs, the first being the default
    entries: list[tuple[str, str]]


@dataclass
class IbisModel:
    file_name: str
    file_rev: str
    date: str
    source: list[str]
    notes: list[str]
    disclaimer: list[str]
    copyright: list[str]
    component: str
    manufacturer: str
    pin_name: str
    signal_name: str
    model_name: str
    model_type: str
    polarity: str
    enable: str
    c_comp: dict
    voltage_range: dict
    temperature_range: dict
    vinl: dict
    vinh: dict
    tables: list[IbisTable]
    ramp: IbisRamp | None = None
    waveforms: list = field(default_factory=list)
    selector: ModelSelector | None = None
    # further models of the file, of which only the fields in MODEL_FIELDS count
    siblings: list = field(default_factory=list)


CORNERS = ("typ", "min", "max")
TABLE_KEYWORDS = ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp")
MAX_TABLE_ROWS = 100
MAX_WAVEFORM_ROWS = 1000
WAVEFORM_KEYWORDS = {"rising": "Rising Waveform", "falling": "Falling Waveform"}
MAX_LINE_LENGTH = 80
DEFAULT_R_LOAD = 50.0

MODEL_TYPES = (
    "Input", "Output", "I/O", "3-state", "Open_drain", "I/O_open_drain", "Open_sink",
    "I/O_open_sink", "Open_source", "I/O_open_source", "Input_ECL", "Output_ECL",
    "I/O_ECL", "3-state_ECL", "Terminator", "Series", "Series_switch", "Input_diff",
    "Output_diff", "I/O_diff", "3-state_diff",
)

# Model types that need [Pulldown], [Pullup] or [Ramp]
SINKING_MODEL_TYPES = (
    "Output", "I/O", "3-state", "Open_drain", "I/O_open_drain", "Open_sink", "I/O_open_sink",
    "Output_ECL", "I/O_ECL", "3-state_ECL",
)
SOURCING_MODEL_TYPES = (
    "Output", "I/O", "3-state", "Open_source", "I/O_open_source", "Output_ECL", "I/O_ECL",
    "3-state_ECL",
)
NO_RAMP_MODEL_TYPES = ("Input", "Input_ECL", "Input_diff", "Terminator", "Series", "Series_switch")

# Model types that receive, so need Vinl and Vinh
RECEIVER_MODEL_TYPES = (
    "Input", "I/O", "I/O_open_drain", "I/O_open_sink", "I/O_open_source", "Input_ECL", "I/O_ECL",
)

# Model types that have no input thresholds, so hold neither Vinl nor Vinh
NO_THRESHOLD_MODEL_TYPES = ("Terminator", "Series", "Series_switch")

POLARITIES = ("Non-Inverting", "Inverting")
ENABLES = ("Active-High", "Active-Low")

# IBIS column limits of [Pin] and the [Model] name
MAX_PIN_NAME = 5
MAX_SIGNAL_NAME = 40
MAX_MODEL_NAME = 40

JSON_FORMAT = "odpad_ivwatch IBIS model"
JSON_VERSION = 3
CORNER_FIELDS = ("c_comp", "voltage_range", "temperature_range", "vinl", "vinh")
TEXT_FIELDS = ("source", "notes", "disclaimer", "copyright")
MODEL_FIELDS = (
    "model_name", "model_type", "polarity", "enable", "c_comp", "voltage_range", "temperature_range",
    "vinl", "vinh", "tables", "ramp", "waveforms",
)

# Fields that each saved version lacks against the present one
NEWER_FIELDS = {1: ("waveforms", "selector", "siblings"), 2: ("selector", "siblings")}


def with_article(model_type):
    """A Model_type with its article, as in an Input model or a Terminator model."""
    return f"{'an' if model_type[:1] in 'AEIOU' else 'a'} {model_type}"


def all_models(model: IbisModel) -> list[IbisModel]:
    return [model, *model.siblings]


def model_named(model: IbisModel, name) -> IbisModel:
    models = all_models(model)
    for candidate in models:
        if candidate.model_name == name:
            return candidate
    names = [candidate.model_name for candidate in models]
    raise ValueError(f"the file holds no [Model] {name}, only {names}")


def waveform_name(waveforms, index):
    """The keyword of a waveform and its number among those of its edge, as in [Falling Waveform] 2."""
    edge = waveforms[index].edge
    number = sum(waveform.edge == edge for waveform in waveforms[:index + 1])
    return f"[{WAVEFORM_KEYWORDS[edge]}] {number}"


def number_to_json(value):
    if value is None:
        return None
    value = float(value)
    if math.isnan(value):
        return None
    if math.isinf(value):
        raise ValueError(f"cannot save an infinite value ({value})")
    return value


def number_from_json(value, name):
    if value is None:
        return math.nan
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} holds {value!r}, not a number or null")
    return float(value)


def corners_from_json(data, name):
    if not isinstance(data, dict) or set(data) != set(CORNERS):
        raise ValueError(f"{name} needs exactly the keys {CORNERS}")
    return {corner: number_from_json(data[corner], f"{name}.{corner}") for corner in CORNERS}


def ramp_to_json(ramp):
    if ramp is None:
        return None
    saved = {"r_load": number_to_json(ramp.r_load)}
    for edge in ("rising", "falling"):
        saved[edge] = {
            corner: None if ramp_value is None else [number_to_json(part) for part in ramp_value]
            for corner, ramp_value in getattr(ramp, edge).items()
        }
    return saved


def ramp_from_json(data):
    if data is None:
        return None
    if not isinstance(data, dict) or set(data) != {"r_load", "rising", "falling"}:
        raise ValueError("ramp needs exactly the keys r_load, rising and falling")
    edges = {}
    for edge in ("rising", "falling"):
        saved = data[edge]
        if not isinstance(saved, dict) or set(saved) != set(CORNERS):
            raise ValueError(f"ramp.{edge} needs exactly the keys {CORNERS}")
        edges[edge] = {}
        for corner in CORNERS:
            pair = saved[corner]
            if pair is None:
                edges[edge][corner] = None
                continue
            if not isinstance(pair, list) or len(pair) != 2 or None in pair:
                raise ValueError(f"ramp.{edge}.{corner} must be [dv, dt] or null, found {pair!r}")
            name = f"ramp.{edge}.{corner}"
            edges[edge][corner] = tuple(number_from_json(part, name) for part in pair)
    r_load = number_from_json(data["r_load"], "ramp.r_load")
    return IbisRamp(r_load, edges["rising"], edges["falling"])


def table_to_json(table):
    columns = {}
    for corner, column in table.columns.items():
        if column is None:
            columns[corner] = None
        else:
            columns[corner] = [number_to_json(value) for value in np.asarray(column, dtype=float)]
    return {
        "keyword": table.keyword,
        "voltage_mv": [int(millivolts) for millivolts in table.voltage_mv],
        "columns": columns,
    }


def table_from_json(data):
    if not isinstance(data, dict) or set(data) != {"keyword", "voltage_mv", "columns"}:
        raise ValueError("a table needs exactly the keys keyword, voltage_mv and columns")
    keyword = data["keyword"]
    if keyword not in TABLE_KEYWORDS:
        raise ValueError(f"unknown table keyword {keyword!r}")
    voltages = data["voltage_mv"]
    if not isinstance(voltages, list) or not all(
        isinstance(value, int) and not isinstance(value, bool) for value in voltages
    ):
        raise ValueError(f"[{keyword}] voltage_mv must be a list of whole millivolts")
    columns = data["columns"]
    if not isinstance(columns, dict) or set(columns) != set(CORNERS):
        raise ValueError(f"[{keyword}] columns needs exactly the keys {CORNERS}")
    read = {}
    for corner in CORNERS:
        column = columns[corner]
        if column is None:
            read[corner] = None
            continue
        if not isinstance(column, list) or len(column) != len(voltages):
            raise ValueError(f"[{keyword}] {corner} column must hold one value a row")
        name = f"[{keyword}] {corner}"
        read[corner] = np.array([number_from_json(value, name) for value in column], dtype=float)
    return IbisTable(keyword, np.array(voltages, dtype=np.int64), read)


def waveform_to_json(waveform):
    return {
        "edge": waveform.edge,
        "r_fixture": number_to_json(waveform.r_fixture),
        "v_fixture": {corner: number_to_json(waveform.v_fixture[corner]) for corner in CORNERS},
        "time_fs": [int(femtoseconds) for femtoseconds in waveform.time_fs],
        "columns": {
            corner: None if column is None
            else [number_to_json(value) for value in np.asarray(column, dtype=float)]
            for corner, column in waveform.columns.items()
        },
    }


def waveform_from_json(data, index):
    name = f"waveform {index + 1}"
    if not isinstance(data, dict) or set(data) != {"edge", "r_fixture", "v_fixture", "time_fs", "columns"}:
        raise ValueError(f"{name} needs exactly the keys edge, r_fixture, v_fixture, time_fs and columns")
    edge = data["edge"]
    if edge not in WAVEFORM_KEYWORDS:
        raise ValueError(f"{name} has the edge {edge!r}, not rising or falling")
    times = data["time_fs"]
    if not isinstance(times, list) or not all(
        isinstance(value, int) and not isinstance(value, bool) for value in times
    ):
        raise ValueError(f"{name} time_fs must be a list of whole femtoseconds")
    columns = data["columns"]
    if not isinstance(columns, dict) or set(columns) != set(CORNERS):
        raise ValueError(f"{name} columns needs exactly the keys {CORNERS}")

    # Read the columns, one value a row
    read = {}
    for corner in CORNERS:
        column = columns[corner]
        if column is None:
            read[corner] = None
            continue
        if not isinstance(column, list) or len(column) != len(times):
            raise ValueError(f"{name} {corner} column must hold one value a row")
        read[corner] = np.array([number_from_json(value, f"{name} {corner}") for value in column], dtype=float)
    return IbisWaveform(
        edge=edge,
        r_fixture=number_from_json(data["r_fixture"], f"{name} r_fixture"),
        v_fixture=corners_from_json(data["v_fixture"], f"{name} v_fixture"),
        time_fs=np.array(times, dtype=np.int64),
        columns=read,
    )


def selector_to_json(selector):
    if selector is None:
        return None
    return {"name": selector.name, "entries": [[name, description] for name, description in selector.entries]}


def selector_from_json(data):
    if data is None:
        return None
    if not isinstance(data, dict) or set(data) != {"name", "entries"}:
        raise ValueError("selector needs exactly the keys name and entries")
    if not isinstance(data["name"], str):
        raise ValueError(f"selector name must be a string, found {data['name']!r}")
    entries = data["entries"]
    if not isinstance(entries, list) or not all(
        isinstance(entry, list) and len(entry) == 2 and all(isinstance(part, str) for part in entry)
        for entry in entries
    ):
        raise ValueError("selector entries must be a list of [model name, description] pairs")
    return ModelSelector(data["name"], [tuple(entry) for entry in entries])


def field_to_json(name, value):
    if name in CORNER_FIELDS:
        return {corner: number_to_json(value[corner]) for corner in CORNERS}
    if name == "tables":
        return [table_to_json(table) for table in value]
    if name == "ramp":
        return ramp_to_json(value)
    if name == "waveforms":
        return [waveform_to_json(waveform) for waveform in value]
    if name == "selector":
        return selector_to_json(value)
    if name in TEXT_FIELDS:
        return list(value)
    return value


def field_from_json(name, value):
    if name in CORNER_FIELDS:
        return corners_from_json(value, name)
    if name == "tables":
        if not isinstance(value, list):
            raise ValueError("tables must be a list")
        return [table_from_json(table) for table in value]
    if name == "ramp":
        return ramp_from_json(value)
    if name == "waveforms":
        if not isinstance(value, list):
            raise ValueError("waveforms must be a list")
        return [waveform_from_json(waveform, index) for index, waveform in enumerate(value)]
    if name == "selector":
        return selector_from_json(value)
    if name in TEXT_FIELDS:
        if not isinstance(value, list) or not all(isinstance(line, str) for line in value):
            raise ValueError(f"{name} must be a list of lines")
        return value
    if not isinstance(value, str):
        raise ValueError(f"{name} must be a string, found {value!r}")
    return value


def check_keys(data, names, label):
    found = set(data)
    if found != set(names):
        missing = sorted(set(names) - found)
        unknown = sorted(found - set(names))
        raise ValueError(f"{label} lacks {missing} and holds unknown keys {unknown}")


def model_to_json(model: IbisModel) -> str:
    saved = {"format": JSON_FORMAT, "version": JSON_VERSION}
    for model_field in fields(IbisModel):
        name = model_field.name
        value = getattr(model, name)
        if name == "siblings":
            value = [{key: field_to_json(key, getattr(sibling, key)) for key in MODEL_FIELDS} for sibling in value]
        else:
            value = field_to_json(name, value)
        saved[name] = value
    return json.dumps(saved, indent=1, allow_nan=False) + "\n"


def model_from_json(text) -> IbisModel:
    data = json.loads(text)
    if not isinstance(data, dict):
        raise ValueError("the saved model is not a JSON object")
    version = data.get("version")
    if data.get("format") != JSON_FORMAT or version not in (1, 2, JSON_VERSION):
        raise ValueError(f"not a saved model of format {JSON_FORMAT!r} version 1 to {JSON_VERSION}")

    # Take an older model as one without the fields it was saved before
    names = [model_field.name for model_field in fields(IbisModel)]
    names = [name for name in names if name not in NEWER_FIELDS.get(version, ())]
    saved = {key: value for key, value in data.items() if key not in ("format", "version")}
    check_keys(saved, names, "the saved model")

    # Read every field, the siblings last
    read = {name: field_from_json(name, saved[name]) for name in names if name != "siblings"}
    model = IbisModel(**read)
    siblings = saved.get("siblings", [])
    if not isinstance(siblings, list):
        raise ValueError("siblings must be a list")
    for index, sibling in enumerate(siblings, start=1):
        if not isinstance(sibling, dict):
            raise ValueError(f"sibling {index} is not a JSON object")
        check_keys(sibling, MODEL_FIELDS, f"sibling {index}")

        # Fill the file-level fields of a sibling from the first model
        own = {name: field_from_json(name, sibling[name]) for name in MODEL_FIELDS}
        model.siblings.append(replace(model, **own, selector=None, siblings=[]))
    return model
