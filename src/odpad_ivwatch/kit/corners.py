"""Pad corners from Liberty"""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kits

COLUMNS = ("typ", "min", "max")
CORNER_KEYS = ("name", "process", "liberty")
SUPPLY_KEYS = ("reference", "core", "pins")
PAD_KEYS = ("kit", "cell", "pad", "supplies", "levels")
MODEL_KEYS = ("name", "figure", "description", "liberty_input_voltage", "structure")
MODEL_OPTIONAL = ("levels", "join")

# Structures a model can state; a pull-up names the reference supply, as in "pull-up to VDDIO"
STRUCTURES = ("none", "pull-up to {reference}", "pull-down to GND", "termination to a split reference")
DEFAULT_KIT_ROOT = "/opt/pdk"

# Tolerance for whole millivolts
MILLIVOLT_TOLERANCE = 1e-6

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/', re.DOTALL)
BRACE = re.compile(r'"(?:[^"\\]|\\.)*"|[{}]')
CELL_START = re.compile(r"\bcell\s*\(")
NOM_TEMPERATURE = re.compile(r"\bnom_temperature\s*:\s*([^;\n]+);")
VOLTAGE_MAP = re.compile(r'\bvoltage_map\s*\(\s*"?([^",()\s]+)"?\s*,\s*([^,()\s]+)\s*\)')


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    column: str
    name: str
    process: str
    liberty: Path
    temp: float
    supplies_mv: dict[str, int]
    vcc_mv: int
    vcore_mv: int
    vinl: float
    vinh: float
    three_state: str
    res: str = ""


def load_pad(path) -> dict:
    path = Path(path)
    try:
        with path.open("rb") as stream:
            pad = tomllib.load(stream)
    except FileNotFoundError:
        raise CornerError(f"pad file {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"pad file {path} is not valid TOML: {error}") from None

    # Check top-level keys
    missing = [key for key in PAD_KEYS if key not in pad]
    if missing:
        raise CornerError(f"pad file {path} is missing {', '.join(missing)}")

    # Take the Liberty folder and the corners from the kit file
    given = [key for key in kits.KIT_FACTS if key in pad]
    if given:
        raise CornerError(f"pad file {path} gives {', '.join(given)}, which its kit file holds")
    try:
        kit = kits.load_kit(pad["kit"])
    except kits.KitError as error:
        raise CornerError(f"pad file {path}: {error}") from None
    liberty_cell = pad.get("liberty_cell", pad["cell"])
    if not isinstance(liberty_cell, str) or not liberty_cell:
        raise CornerError(f"pad file {path}: liberty_cell must name a cell")
    pad.update(kits.pad_facts(kit, liberty_cell))

    # Check that an output pad gives both its enable and its data pin
    if ("enable" in pad) != ("data" in pad):
        given, lacking = ("enable", "data") if "enable" in pad else ("data", "enable")
        raise CornerError(f"pad file {path} gives [{given}] without [{lacking}]; an input pad gives neither")

    # Check corner columns
    corners = _table(pad, "corners", path)
    for column in COLUMNS:
        if column not in corners:
            raise CornerError(f"pad file {path} has no [corners].{column}")
        entry = _table(corners, column, path, f"corners.{column}")
        for key in CORNER_KEYS:
            if key not in entry:
                raise CornerError(f"pad file {path} has no {key} in [corners].{column}")

    # Check supplies
    supplies = _table(pad, "supplies", path)
    for key in SUPPLY_KEYS:
        if key not in supplies:
            raise CornerError(f"pad file {path} has no {key} in [supplies]")
    _table(supplies, "pins", path, "supplies.pins")

    if isinstance(pad.get("model"), list):
        _check_models(pad, path)
    _check_model_type(pad, path)
    return pad


# Model types that a pad file may ask of an input pad; a pad with [enable] is an I/O model
INPUT_MODEL_TYPES = ("Input", "Terminator")


def _check_model_type(pad, path):
    """Refuse a model_type that the pad cannot be written as, and thresholds on a Terminator."""
    if "model_type" not in pad:
        return
    if "enable" in pad or isinstance(pad.get("model"), list):
        raise CornerError(f"pad file {path}: model_type is for a pad of one input model, without [enable] or "
                          f"[[model]] entries")
    if pad["model_type"] not in INPUT_MODEL_TYPES:
        raise CornerError(f"pad file {path}: model_type {pad['model_type']!r} is not one of "
                          f"{', '.join(INPUT_MODEL_TYPES)}")
    if pad["model_type"] == "Terminator":
        given = [key for key in ("liberty_input_voltage", "thresholds") if key in pad]
        if given:
            raise CornerError(f"pad file {path}: a Terminator has no input thresholds, so it may not give "
                              f"{' or '.join(given)}")


def is_terminator(pad):
    """True for a pad written as a Terminator model: clamps and C_comp, no thresholds."""
    return pad.get("model_type") == "Terminator"


def _check_models(pad, path):
    """Refuse a [[model]] list that an input pad's extraction cannot run."""
    if "enable" in pad:
        raise CornerError(f"pad file {path}: [[model]] entries are for input pads, which give no [enable]")
    if "liberty_input_voltage" in pad:
        raise CornerError(f"pad file {path}: with [[model]] entries each model names its liberty_input_voltage")
    if not isinstance(pad.get("selector"), str) or not pad["selector"].strip():
        raise CornerError(f"pad file {path}: [[model]] entries need a selector name for [Model Selector]")
    if not pad["model"]:
        raise CornerError(f"pad file {path}: the [[model]] list is empty")
    names = set()
    figures = set()
    for index, entry in enumerate(pad["model"], start=1):
        where = f"pad file {path}: [[model]] {index}"
        if not isinstance(entry, dict):
            raise CornerError(f"{where} is not a table")
        missing = [key for key in MODEL_KEYS if key not in entry]
        if missing:
            raise CornerError(f"{where} is missing {', '.join(missing)}")
        unknown = sorted(set(entry) - set(MODEL_KEYS) - set(MODEL_OPTIONAL))
        if unknown:
            raise CornerError(f"{where} has unknown keys {', '.join(unknown)}")
        name = entry["name"]
        if name in names or entry["figure"] in figures:
            raise CornerError(f"{where} repeats the name {name} or the figure prefix {entry['figure']}")
        names.add(name)
        figures.add(entry["figure"])
        if not str(entry["figure"]).isidentifier():
            raise CornerError(f"{where}: figure prefix {entry['figure']!r} is not one word")
        known = structures_of(pad)
        if entry["structure"] not in known:
            raise CornerError(f"{where}: structure {entry['structure']!r} is not one of {', '.join(known)}")
        if not isinstance(entry.get("levels", {}), dict):
            raise CornerError(f"{where}: levels must be a table")
        joins = entry.get("join", [])
        if not isinstance(joins, list) or any(
                not isinstance(group, list) or len(group) < 2 or not all(isinstance(pin, str) for pin in group)
                for group in joins):
            raise CornerError(f"{where}: join must be a list of pin lists, each of two or more pins")
        joined = [pin for group in joins for pin in group]
        if len(joined) != len(set(joined)):
            raise CornerError(f"{where}: a pin is joined twice")
        driven = set(pad["levels"]) | set(entry.get("levels", {})) | set(pad["supplies"]["pins"]) | {pad["pad"]}
        tied = sorted(pin for pin in joined if pin in driven)
        if tied:
            raise CornerError(f"{where}: the joined pins {', '.join(tied)} are driven by a level, a supply or "
                              f"the pad source")


def structures_of(pad):
    """The structure names a pad file may state, with its reference supply's pin in the pull-up's."""
    return [name.format(reference=pad["supplies"]["reference"]) for name in STRUCTURES]


def model_views(pad):
    """One pad dict a model: the pad's own for a pad of one model, else each [[model]] merged in.

    A view of a [[model]] entry holds the model's name under "model", its levels over the pad's,
    its joined pin groups under "join", and its figure prefix, description and expected structure.
    """
    if not isinstance(pad.get("model"), list):
        return [pad]
    views = []
    for entry in pad["model"]:
        view = {key: value for key, value in pad.items() if key not in ("model", "selector")}
        view["model"] = entry["name"]
        view["levels"] = dict(pad["levels"], **entry.get("levels", {}))
        view["join"] = [list(group) for group in entry.get("join", [])]
        for key in ("figure", "description", "liberty_input_voltage", "structure"):
            view[key] = entry[key]
        views.append(view)
    return views


def has_models(pad):
    """True for a pad file that writes several models under a [Model Selector]."""
    return isinstance(pad.get("model"), list)


def read_liberty_header(path, input_group, pad_pin, three_state=True, cell=None) -> dict:
    path = Path(path)
    try:
        raw = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise CornerError(f"Liberty file {path} does not exist") from None
    text = _clean(raw)

    # Split off the library header
    first_cell = CELL_START.search(text)
    header_end = first_cell.start() if first_cell else len(text)
    header = text[:header_end]

    # Read nominal temperature
    found = NOM_TEMPERATURE.search(header)
    if found is None:
        raise CornerError(f"Liberty file {path} has no nom_temperature in its library header")
    temp = _number(found.group(1), path, "nom_temperature")

    # Read voltage maps
    voltage_map = {}
    for name, value in VOLTAGE_MAP.findall(header):
        volts = _number(value, path, f"voltage_map {name}")
        if name in voltage_map and voltage_map[name] != volts:
            raise CornerError(f"Liberty file {path} gives voltage_map {name} twice with different values")
        voltage_map[name] = volts

    # Read input thresholds, which a pad without any (input_group None) leaves not a number
    levels = {"vil": math.nan, "vih": math.nan}
    group = _group(header, "input_voltage", input_group) if input_group is not None else ""
    if group is None:
        raise CornerError(f"Liberty file {path} has no input_voltage ({input_group}) group in its library header")
    for key in ("vil", "vih") if input_group is not None else ():
        found = re.search(rf"\b{key}\s*:\s*([^;\n]+);", _top_level(group))
        if found is None:
            raise CornerError(f"Liberty file {path} has no {key} in input_voltage ({input_group})")
        levels[key] = _number(found.group(1), path, f"input_voltage ({input_group}) {key}")

    # Read the pad pin enable, inside the cell's group where the library holds several cells
    scope = text
    start = header_end
    if cell is not None:
        scope = _group(text, "cell", cell, header_end)
        if scope is None:
            raise CornerError(f"Liberty file {path} has no cell ({cell}) group")
        start = 0
    pin = _group(scope, "pin", pad_pin, start)
    if pin is None:
        raise CornerError(f"Liberty file {path} has no pin ({pad_pin}) group")
    found = re.search(r'\bthree_state\s*:\s*("(?:[^"\\]|\\.)*"|[^;\n]+);', _top_level(pin))
    if found is None and three_state:
        raise CornerError(f"Liberty file {path} has no three_state in pin ({pad_pin})")
    three_state = found.group(1).strip().strip('"').strip() if found else ""

    return {
        "temp": temp,
        "voltage_map": voltage_map,
        "vil": levels["vil"],
        "vih": levels["vih"],
        "three_state": three_state,
    }


# Liberty's capacitive_load_unit names a multiple of one of these units
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
CAPACITIVE_LOAD_UNIT = re.compile(r"\bcapacitive_load_unit\s*\(\s*([^,()\s]+)\s*,\s*\"?(\w+)\"?\s*\)")
PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


def pin_capacitance(path, cell, pin) -> dict:
    """capacitance, rise_capacitance and fall_capacitance of a cell's pin in farads, None where the pin
    gives none; a value needs the library's capacitive_load_unit."""
    path = Path(path)
    try:
        text = _clean(path.read_text(encoding="utf-8", errors="replace"))
    except FileNotFoundError:
        raise CornerError(f"Liberty file {path} does not exist") from None
    first_cell = CELL_START.search(text)
    header = text[:first_cell.start() if first_cell else len(text)]
    scope = _group(text, "cell", cell, len(header))
    if scope is None:
        raise CornerError(f"Liberty file {path} has no cell ({cell}) group")
    group = _group(scope, "pin", pin)
    if group is None:
        raise CornerError(f"Liberty file {path} has no pin ({pin}) group in cell ({cell})")
    attributes = _top_level(group)
    found = {}
    for name in PIN_CAPACITANCES:
        match = re.search(rf"(?<![\w_]){name}\s*:\s*([^;\n]+);", attributes)
        found[name] = None if match is None else _number(match.group(1), path, f"pin ({pin}) {name}")
    if all(value is None for value in found.values()):
        return found
    unit = CAPACITIVE_LOAD_UNIT.search(header)
    if unit is None:
        raise CornerError(f"Liberty file {path} gives pin ({pin}) a capacitance but no capacitive_load_unit")
    scale = CAPACITANCE_UNITS.get(unit.group(2).lower())
    if scale is None:
        raise CornerError(f"Liberty file {path}: capacitive_load_unit {unit.group(2)!r} is not one of "
                          f"{', '.join(CAPACITANCE_UNITS)}")
    scale *= _number(unit.group(1), path, "capacitive_load_unit")
    return {name: None if value is None else value * scale for name, value in found.items()}


def read_corners(pad_path, kit_root=None, input_group=None) -> dict:
    """Corners of every column; Vinl and Vinh from input_group, by default the pad's or its first model's."""
    pad_path = Path(pad_path)
    pad = load_pad(pad_path)
    if input_group is None:
        input_group = pad["model"][0]["liberty_input_voltage"] if has_models(pad) else pad.get("liberty_input_voltage")
    if "liberty_dir" not in pad:
        raise CornerError(f"pad file {pad_path} is missing liberty_dir")
    if input_group is None and not is_terminator(pad):
        raise CornerError(f"pad file {pad_path} is missing liberty_input_voltage")
    if kit_root is None:
        kit_root = os.environ.get("PDK_ROOT") or DEFAULT_KIT_ROOT
    liberty_dir = _liberty_dir(pad["liberty_dir"], Path(kit_root), pad_path)
    try:
        kits.check_liberty(kits.load_kit(pad["kit"]), pad.get("liberty_cell", pad["cell"]))
    except kits.KitError as error:
        raise CornerError(f"pad file {pad_path}: {error}") from None

    supplies = pad["supplies"]
    pins = supplies["pins"]
    reference = pins.get(supplies["reference"], supplies["reference"])
    core = pins.get(supplies["core"], supplies["core"])

    corners = {}
    for column in COLUMNS:
        entry = pad["corners"][column]
        liberty = Path(os.path.abspath(liberty_dir / entry["liberty"]))
        header = read_liberty_header(liberty, input_group, pad["pad"], three_state="enable" in pad,
                                     cell=pad.get("liberty_cell", pad["cell"]))

        # Convert supplies to millivolts
        supplies_mv = {name: _millivolts(volts, liberty, name) for name, volts in header["voltage_map"].items()}
        for pin, name in pins.items():
            if name not in supplies_mv:
                raise CornerError(f"Liberty file {liberty} has no voltage_map entry {name} for supply pin {pin}")
        for role, name in (("reference", reference), ("core", core)):
            if name not in supplies_mv:
                raise CornerError(f"Liberty file {liberty} has no voltage_map entry {name} for the {role} supply")

        corners[column] = Corner(
            column=column,
            name=str(entry["name"]),
            process=str(entry["process"]),
            liberty=liberty,
            temp=header["temp"],
            supplies_mv=supplies_mv,
            vcc_mv=supplies_mv[reference],
            vcore_mv=supplies_mv[core],
            vinl=header["vil"],
            vinh=header["vih"],
            three_state=header["three_state"],
            res=str(entry.get("res", "")),
        )
    return corners


def _table(parent, key, path, label=None):
    value = parent[key]
    if not isinstance(value, dict):
        raise CornerError(f"pad file {path}: [{label or key}] must be a table")
    return value


def _liberty_dir(pattern, kit_root, pad_path):
    expanded = str(pattern).replace("${PDK_ROOT}", str(kit_root)).replace("$PDK_ROOT", str(kit_root))
    folder = Path(expanded)
    if not folder.is_absolute():
        folder = pad_path.parent / folder
    if folder.is_dir():
        return folder

    # Name the kit when the kit itself is absent
    if str(pattern).startswith(("$PDK_ROOT/", "${PDK_ROOT}/")):
        kit = str(pattern).split("/")[1]
        if not (kit_root / kit).is_dir():
            raise CornerError(
                f"pad file {pad_path}: liberty_dir {pattern} names kit {kit}, "
                f"which is not installed under {kit_root}"
            )
    raise CornerError(f"pad file {pad_path}: liberty_dir {folder} does not exist")


def _clean(text):
    # Drop comments and line continuations, keep strings
    text = TOKEN.sub(lambda match: match.group(0) if match.group(0).startswith('"') else " ", text)
    return re.sub(r"\\\r?\n", " ", text)


def _group(text, kind, name, start=0):
    opening = re.compile(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{')
    found = opening.search(text, start)
    if found is None:
        return None

    # Find the matching close brace
    depth = 1
    for token in BRACE.finditer(text, found.end()):
        if token.group(0) == "{":
            depth += 1
        elif token.group(0) == "}":
            depth -= 1
            if depth == 0:
                return text[found.end():token.start()]
    return text[found.end():]


def _top_level(body):
    # Keep only attributes of this group, not of its subgroups
    parts = []
    depth = 0
    position = 0
    for token in BRACE.finditer(body):
        mark = token.group(0)
        if mark not in ("{", "}"):
            continue
        if depth == 0:
            parts.append(body[position:token.start()])
        depth += 1 if mark == "{" else -1
        depth = max(depth, 0)
        position = token.end()
    if depth == 0:
        parts.append(body[position:])
    return "\n".join(parts)


def _number(value, path, label):
    try:
        return float(value.strip().strip('"'))
    except ValueError:
        raise CornerError(f"Liberty file {path}: {label} value {value.strip()!r} is not a number") from None


def _millivolts(volts, path, name):
    millivolts = round(volts * 1000)
    if abs(volts - millivolts / 1000) > MILLIVOLT_TOLERANCE:
        raise CornerError(f"Liberty file {path}: voltage_map {name} is {volts} V, not a whole millivolt")
    return int(millivolts)
