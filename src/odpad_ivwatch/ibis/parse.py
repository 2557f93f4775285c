"""IBIS file reader."""

import math
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import numpy as np

from .model import (
    CORNERS,
    DEFAULT_R_LOAD,
    ENABLES,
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
    with_article,
)


class IbisParseError(ValueError):
    pass


# The writer keeps to 80 characters, but IBIS 4.1 and later allow 120 characters a line, not
# counting the line end (General Syntax Rules and Guidelines), so the reader holds files to that.
MAX_IBIS_LINE_LENGTH = 120
MAX_PIN_VALUE = 9
IBIS_VERSION = "5.0"

SCALE = {
    "T": 1e12,
    "G": 1e9,
    "M": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}
SCALE_EXPONENT = {letter: round(math.log10(scale)) for letter, scale in SCALE.items()}
UNITS = {"", "V", "A", "F", "H", "s", "ohm", "ohms", "Ohm", "Ohms"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
WORD = re.compile(r"[A-Za-z]+")
ASSIGNMENT = re.compile(r"([A-Za-z]\w*)\s*=\s*(.*)")
COMMENT_CHARACTERS = "!\"#$%&'()*,:;<>?@\\^`{|}~"

KEYWORDS = (
    "IBIS Ver", "Comment Char", "File Name", "File Rev", "Date", "Source", "Notes",
    "Disclaimer", "Copyright", "Component", "Manufacturer", "Package", "Pin",
    "Package Model", "Alternate Package Models", "End Alternate Package Models",
    "Pin Mapping", "Diff Pin", "Series Pin Mapping", "Series Switch Groups",
    "Model Selector", "Model", "Model Spec", "Receiver Thresholds", "Add Submodel",
    "Driver Schedule", "Temperature Range", "Voltage Range", "Pullup Reference",
    "Pulldown Reference", "POWER Clamp Reference", "GND Clamp Reference",
    "External Reference", "TTgnd", "TTpower", "Pulldown", "Pullup", "GND Clamp",
    "POWER Clamp", "ISSO PU", "ISSO PD", "Rgnd", "Rpower", "Rac", "Cac", "On", "Off",
    "R Series", "L Series", "Rl Series", "C Series", "Lc Series", "Rc Series",
    "Series Current", "Series MOSFET", "Ramp", "Rising Waveform", "Falling Waveform",
    "Composite Current", "Test Data", "Rising Waveform Near", "Falling Waveform Near",
    "Rising Waveform Far", "Falling Waveform Far", "Diff Rising Waveform Near",
    "Diff Falling Waveform Near", "Diff Rising Waveform Far", "Diff Falling Waveform Far",
    "Test Load", "Submodel", "Submodel Spec", "GND Pulse Table", "POWER Pulse Table",
    "External Model", "End External Model", "External Circuit", "End External Circuit",
    "Node Declarations", "End Node Declarations", "Circuit Call", "End Circuit Call",
    "Algorithmic Model", "End Algorithmic Model", "Define Package Model",
    "End Package Model", "OEM", "Description", "Number Of Sections", "Number Of Pins",
    "Pin Numbers", "Model Data", "End Model Data", "Resistance Matrix",
    "Inductance Matrix", "Capacitance Matrix", "Bandwidth", "Row", "Banded Matrix",
    "Sparse Matrix", "Full Matrix", "End",
)
MODEL_SUBPARAMETERS = (
    "Model_type", "Polarity", "Enable", "Vinl", "Vinh", "Vmeas", "Vref", "Cref", "Rref",
    "Cref_rising", "Cref_falling", "Rref_rising", "Rref_falling", "Vref_rising",
    "Vref_falling", "Vmeas_rising", "Vmeas_falling", "Rref_diff", "Cref_diff",
    "C_comp", "C_comp_pullup", "C_comp_pulldown", "C_comp_power_clamp",
    "C_comp_gnd_clamp",
)
MODEL_SPEC_SUBPARAMETERS = (
    "Vinh", "Vinl", "Vinh+", "Vinh-", "Vinl+", "Vinl-", "S_overshoot_high",
    "S_overshoot_low", "D_overshoot_high", "D_overshoot_low", "D_overshoot_time",
    "Pulse_high", "Pulse_low", "Pulse_time", "Vmeas", "Vref", "Cref", "Rref",
    "Cref_rising", "Cref_falling", "Rref_rising", "Rref_falling", "Vref_rising",
    "Vref_falling", "Vmeas_rising", "Vmeas_falling", "Rref_diff", "Cref_diff",
)
PACKAGE_SUBPARAMETERS = ("R_pkg", "L_pkg", "C_pkg")
FIXTURE_SUBPARAMETERS = ("R_fixture", "V_fixture", "V_fixture_min", "V_fixture_max")
UNREAD_FIXTURE_SUBPARAMETERS = ("C_fixture", "L_fixture", "R_dut", "L_dut", "C_dut")

HEADER_KEYWORDS = ("IBIS Ver", "File Name", "File Rev", "Date")
TEXT_KEYWORDS = ("Source", "Notes", "Disclaimer", "Copyright")
COMPONENT_KEYWORDS = ("Manufacturer", "Package", "Pin")
WAVEFORM_EDGES = {keyword: edge for edge, keyword in WAVEFORM_KEYWORDS.items()}
MODEL_KEYWORDS = (
    ("Model Spec", "Temperature Range", "Voltage Range", "Ramp") + TABLE_KEYWORDS + tuple(WAVEFORM_EDGES)
)
REPEATED_KEYWORDS = tuple(WAVEFORM_EDGES)
READ_KEYWORDS = (
    HEADER_KEYWORDS + TEXT_KEYWORDS + ("Component",) + COMPONENT_KEYWORDS + ("Model Selector", "Model")
    + MODEL_KEYWORDS + ("End",)
)
REQUIRED_KEYWORDS = (
    "IBIS Ver", "File Name", "File Rev", "Component", "Manufacturer", "Package", "Pin", "Model", "End",
)
ONE_LINE_KEYWORDS = HEADER_KEYWORDS + (
    "Component", "Manufacturer", "Temperature Range", "Voltage Range", "End",
)
BARE_KEYWORDS = ("Package", "Model Spec", "Ramp", "End") + TABLE_KEYWORDS + REPEATED_KEYWORDS
TABLE_FILE_KEYWORDS = (
    ("Model Selector", "Model", "Model Spec", "Voltage Range", "Ramp", "End") + TABLE_KEYWORDS
    + REPEATED_KEYWORDS
)
NAMED_KEYWORDS = HEADER_KEYWORDS + ("Component", "Manufacturer", "Model Selector", "Model", "Pin")
RESERVED_PIN_MODELS = ("POWER", "GND", "NC")


def normalise(name):
    return " ".join(name.replace("_", " ").split()).lower()


CANONICAL_KEYWORD = {normalise(name): name for name in KEYWORDS}
CANONICAL_SUBPARAMETER = {name.lower(): name for name in MODEL_SUBPARAMETERS}
CANONICAL_SPEC = {name.lower(): name for name in MODEL_SPEC_SUBPARAMETERS}
CANONICAL_PACKAGE = {name.lower(): name for name in PACKAGE_SUBPARAMETERS}
CANONICAL_MODEL_TYPE = {name.lower(): name for name in MODEL_TYPES}
CANONICAL_FIXTURE = {name.lower(): name for name in FIXTURE_SUBPARAMETERS + UNREAD_FIXTURE_SUBPARAMETERS}


def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    mantissa, tail = match.groups()
    if tail[:1] in ("e", "E"):
        raise ValueError(f"{text!r} has a garbled exponent")

    # Take a leading scale letter unless the whole tail is a unit (F is farad, f is femto)
    if tail in UNITS:
        scale = 1.0
    elif tail[0] in SCALE and tail[1:] in UNITS:
        scale = SCALE[tail[0]]
        if "e" in mantissa.lower():
            raise ValueError(f"{text!r} has both an exponent and a scale suffix")
    else:
        raise ValueError(f"{text!r} has the suffix {tail!r}, which IBIS does not know")

    value = float(mantissa) * scale
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is out of range")
    return value


def parse_femtoseconds(text):
    parse_number(text)

    # Scale the decimal text exactly, as a float of seconds cannot hold every femtosecond
    mantissa, tail = NUMBER.fullmatch(text).groups()
    exponent = 0 if tail in UNITS else SCALE_EXPONENT[tail[0]]
    femtoseconds = Decimal(mantissa).scaleb(exponent + 15)
    if femtoseconds != femtoseconds.to_integral_value():
        raise ValueError(f"{text} is not a whole number of femtoseconds")
    return int(femtoseconds)


def ends_in_number(text):
    return NUMBER.fullmatch(text.rsplit("/", 1)[-1]) is not None


@dataclass
class Section:
    keyword: str
    argument: str
    line: int
    body: list = field(default_factory=list)


@dataclass
class ModelBlock:
    line: int
    fields: dict = field(default_factory=dict)
    # keyword -> first line, within this model
    seen: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    waveforms: list = field(default_factory=list)
    ramp: IbisRamp | None = None


@dataclass
class SelectorBlock:
    name: str
    line: int
    # (line, model name, description)
    rows: list


@dataclass
class Walk:
    seen: dict
    fields: dict
    pins: list
    selector: SelectorBlock | None
    # model name -> ModelBlock, in file order
    blocks: dict


class Reader:
    def __init__(self, path):
        self.path = Path(path)
        self.last_line = 0

    def fail(self, line, message):
        raise IbisParseError(f"{self.path}:{line}: {message}")

    def number(self, line, text, allow_na=False):
        if text.upper() == "NA":
            if allow_na:
                return math.nan
            self.fail(line, "NA is not allowed here")
        try:
            return parse_number(text)
        except ValueError as error:
            self.fail(line, str(error))

    def values(self, line, text):
        parts = text.split()
        for before, after in zip(parts, parts[1:]):
            if WORD.fullmatch(after) and after.upper() != "NA" and ends_in_number(before):
                message = f"scale suffix stands apart from its number ({before} {after})"
                self.fail(line, message)
        return parts

    def corners(self, line, fields, label):
        if len(fields) != 3:
            self.fail(line, f"{label} needs typ, min and max, found {len(fields)} values")
        values = [self.number(line, text, allow_na=True) for text in fields]
        if math.isnan(values[0]):
            self.fail(line, f"{label} typ may not be NA")
        return dict(zip(CORNERS, values))

    def comment_change(self, number, raw, comment):
        pattern = rf"\[comment[ _]char\][ \t]+(\S)_char[ \t]*(?:{re.escape(comment)}.*)?"
        change = re.fullmatch(pattern, raw, re.IGNORECASE)
        if not change:
            self.fail(number, f"cannot read {raw.strip()!r}, which needs a character and _char")
        if change.group(1) not in COMMENT_CHARACTERS:
            self.fail(number, f"{change.group(1)!r} cannot be a comment character")
        return change.group(1)

    def split(self, text):
        sections = []
        comment = "|"
        ended = False
        lines = text.split("\n")
        if lines and lines[-1] == "":
            lines.pop()
        for number, raw in enumerate(lines, start=1):
            self.last_line = number
            raw = raw.removesuffix("\r")
            if not raw.isascii():
                self.fail(number, "the line holds characters that are not ASCII")
            if any((ord(character) < 32 and character != "\t") or ord(character) == 127
                   for character in raw):
                self.fail(number, "the line holds an ASCII control character")
            if len(raw) > MAX_IBIS_LINE_LENGTH:
                message = (f"the line has {len(raw)} characters, more than the IBIS limit of "
                           f"{MAX_IBIS_LINE_LENGTH}")
                self.fail(number, message)

            if ended and raw.split(comment, 1)[0].strip():
                self.fail(number, "text after [End]")

            # Follow a change of comment character
            if re.match(r"\[comment[ _]char\]", raw, re.IGNORECASE):
                if not sections:
                    self.fail(number, "[Comment Char] comes before [IBIS Ver]")
                comment = self.comment_change(number, raw, comment)
                continue

            line = raw.split(comment, 1)[0].rstrip()
            if not line.strip():
                continue
            if not line.startswith("["):
                if not sections:
                    self.fail(number, "text before the first keyword")
                sections[-1].body.append((number, line.strip()))
                continue

            match = re.match(r"\[([^\]]+)\](.*)", line)
            if not match:
                self.fail(number, f"unclosed keyword {line!r}")
            keyword = CANONICAL_KEYWORD.get(normalise(match.group(1)))
            if keyword is None:
                self.fail(number, f"unknown keyword [{match.group(1)}]")
            if keyword not in READ_KEYWORDS:
                self.fail(number, f"[{keyword}] is an IBIS keyword that this reader does not read")
            if not sections and keyword != "IBIS Ver":
                self.fail(number, f"[{keyword}] comes before [IBIS Ver]")
            sections.append(Section(keyword, match.group(2).strip(), number))
            ended = keyword == "End"
        return sections

    def millivolts(self, line, text):
        volts = self.number(line, text)
        millivolts = round(volts * 1000)
        if abs(volts - millivolts / 1000) > 1e-6:
            self.fail(line, f"{text} is not a whole number of millivolts")
        return millivolts

    def femtoseconds(self, line, text):
        self.number(line, text)
        try:
            return parse_femtoseconds(text)
        except ValueError as error:
            self.fail(line, str(error))

    def grid(self, section, rows, limit, key, label):
        """The rows of a typ/min/max table as its first column through key and the three columns."""
        if len(rows) > limit:
            self.fail(rows[limit][0], f"[{section.keyword}] has more than {limit} rows")
        if len(rows) < 2:
            self.fail(section.line, f"[{section.keyword}] needs at least 2 rows, found {len(rows)}")

        # Read the rows
        keys = []
        values = []
        for line, text in rows:
            fields = self.values(line, text)
            if len(fields) != 4:
                self.fail(line, f"a [{section.keyword}] row needs 4 columns, found {len(fields)}")
            value = key(line, fields[0])
            if keys and value <= keys[-1]:
                self.fail(line, f"[{section.keyword}] {label} are not strictly increasing")
            keys.append(value)
            values.append([self.number(line, entry, allow_na=True) for entry in fields[1:]])

        # Check the NA pattern of each column
        values = np.array(values, dtype=np.float64)
        columns = {}
        for index, corner in enumerate(CORNERS):
            column = values[:, index].copy()
            if np.all(np.isnan(column)):
                if corner == "typ":
                    self.fail(section.line, f"[{section.keyword}] typ column is NA throughout")
                columns[corner] = None
                continue
            for line, value in ((rows[0][0], column[0]), (rows[-1][0], column[-1])):
                if np.isnan(value):
                    message = f"[{section.keyword}] {corner} column is NA in its first or last row"
                    self.fail(line, message)
            columns[corner] = column
        return np.array(keys, dtype=np.int64), columns

    def table(self, section):
        voltages, columns = self.grid(section, section.body, MAX_TABLE_ROWS, self.millivolts, "voltages")
        return IbisTable(section.keyword, voltages, columns)

    def waveform(self, section, fields):
        keyword = section.keyword
        model_type = fields["model_type"]
        if model_type in NO_RAMP_MODEL_TYPES:
            self.fail(section.line, f"[Model] {fields['model_name']}: [{keyword}] is not allowed in "
                                    f"{with_article(model_type)} model")

        # Read the fixture, which comes ahead of the table
        fixture = {}
        given = {}
        rows = []
        for line, text in section.body:
            match = ASSIGNMENT.fullmatch(text)
            if not match:
                rows.append((line, text))
                continue
            name = CANONICAL_FIXTURE.get(match.group(1).lower())
            if name is None:
                self.fail(line, f"unknown [{keyword}] subparameter {match.group(1)}")
            if rows:
                self.fail(line, f"{name} comes after the [{keyword}] table has started")
            if name in UNREAD_FIXTURE_SUBPARAMETERS:
                self.fail(line, f"{name} is an IBIS subparameter that this reader does not read")
            if name in given:
                self.fail(line, f"{name} is given twice, first on line {given[name]}")
            given[name] = line
            values = self.values(line, match.group(2))
            if len(values) != 1:
                self.fail(line, f"{name} takes one value, found {len(values)}")
            fixture[name] = self.number(line, values[0])
        for name in ("R_fixture", "V_fixture"):
            if name not in fixture:
                self.fail(section.line, f"[{keyword}] lacks {name}")
        if fixture["R_fixture"] <= 0:
            self.fail(given["R_fixture"], f"R_fixture must be positive, found {fixture['R_fixture']:g}")

        # Read the table, whose time 0 is the input's 50 % point in this project's fixtures
        times, columns = self.grid(section, rows, MAX_WAVEFORM_ROWS, self.femtoseconds, "times")
        if times[0] != 0:
            first = rows[0][1].split()[0]
            self.fail(rows[0][0], f"the first [{keyword}] row is at {first}, not at time 0")
        typical = fixture["V_fixture"]
        return IbisWaveform(
            edge=WAVEFORM_EDGES[keyword],
            r_fixture=fixture["R_fixture"],
            v_fixture={
                "typ": typical,
                "min": fixture.get("V_fixture_min", typical),
                "max": fixture.get("V_fixture_max", typical),
            },
            time_fs=times,
            columns=columns,
        )

    def subparameters(self, section, canonical):
        """Each row of a typ/min/max section as (line, name, values), names known and given once."""
        given = {}
        for line, text in section.body:
            parts = self.values(line, text)
            name = canonical.get(parts[0].lower())
            if name is None:
                self.fail(line, f"unknown [{section.keyword}] subparameter {parts[0]}")
            if name in given:
                self.fail(line, f"{name} is given twice, first on line {given[name]}")
            given[name] = line
            yield line, name, self.corners(line, parts[1:], name)

    def package(self, section):
        given = {name: line for line, name, _ in self.subparameters(section, CANONICAL_PACKAGE)}
        for name in PACKAGE_SUBPARAMETERS:
            if name not in given:
                self.fail(section.line, f"[Package] lacks {name}")

    def pins(self, section):
        header = section.argument.split()
        expected = ["signal_name", "model_name"]
        parasitics = ["r_pin", "l_pin", "c_pin"]
        lowered = [name.lower() for name in header]
        if lowered[:2] != expected or lowered[2:] not in ([], parasitics):
            message = "[Pin] needs the columns signal_name model_name and optionally R_pin L_pin C_pin"
            self.fail(section.line, message)
        width = len(header) + 1

        # Read the rows
        pins = []
        seen = {}
        for line, text in section.body:
            parts = text.split()
            self.values(line, " ".join(parts[2:]))
            if len(parts) != width:
                self.fail(line, f"a [Pin] row needs {width} columns, found {len(parts)}")
            pin, signal, model_name = parts[:3]
            for label, value, limit in (
                ("pin name", pin, MAX_PIN_NAME),
                ("signal_name", signal, MAX_SIGNAL_NAME),
                ("model_name", model_name, MAX_MODEL_NAME),
            ):
                if len(value) > limit:
                    self.fail(line, f"the {label} {value} is longer than {limit} characters")
            for value in parts[3:]:
                if len(value) > MAX_PIN_VALUE:
                    self.fail(line, f"the pin value {value} is longer than {MAX_PIN_VALUE} characters")
                self.number(line, value, allow_na=True)
            if pin in seen:
                self.fail(line, f"pin {pin} is given twice, first on line {seen[pin]}")
            seen[pin] = line
            pins.append((line, pin, signal, model_name))
        if not pins:
            self.fail(section.line, "[Pin] lists no pin")
        return pins

    def model(self, section, fields):
        name = section.argument
        if len(name.split()) != 1:
            self.fail(section.line, f"a [Model] name is one word, found {name!r}")
        if len(name) > MAX_MODEL_NAME:
            self.fail(section.line, f"the [Model] name {name} is longer than {MAX_MODEL_NAME} characters")
        fields["model_name"] = name

        given = {}
        thresholds = {}
        for line, text in section.body:
            match = re.fullmatch(r"([^\s=]+)\s*=?\s*(.*)", text)
            if not match:
                self.fail(line, f"cannot read the [Model] line {text!r}")
            subparameter = CANONICAL_SUBPARAMETER.get(match.group(1).lower())
            if subparameter is None:
                self.fail(line, f"unknown [Model] subparameter {match.group(1)}")
            if subparameter in given:
                self.fail(line, f"{subparameter} is given twice, first on line {given[subparameter]}")
            given[subparameter] = line
            values = self.values(line, match.group(2))

            if subparameter in ("Model_type", "Polarity", "Enable"):
                if len(values) != 1:
                    self.fail(line, f"{subparameter} takes one value")
                fields[subparameter.lower()] = values[0]
            elif subparameter.startswith("C_comp"):
                corners = self.corners(line, values, subparameter)
                if subparameter == "C_comp":
                    fields["c_comp"] = corners
            else:
                if len(values) != 1:
                    self.fail(line, f"{subparameter} takes one value")
                if subparameter in ("Vinl", "Vinh"):
                    thresholds[subparameter] = (line, values[0])
                else:
                    self.number(line, values[0])

        # Check the named values
        if "Model_type" not in given:
            self.fail(section.line, f"[Model] {name} lacks Model_type")
        model_type = CANONICAL_MODEL_TYPE.get(fields["model_type"].lower())
        if model_type is None:
            self.fail(given["Model_type"], f"unknown Model_type {fields['model_type']}")
        if model_type.endswith("_diff"):
            message = f"Model_type {model_type} needs an [External Model], which this reader does not read"
            self.fail(given["Model_type"], message)
        fields["model_type"] = model_type
        # Refuse the thresholds of a model type that has none before reading their values
        for subparameter, (line, value) in thresholds.items():
            if model_type in NO_THRESHOLD_MODEL_TYPES:
                self.fail(line, f"[Model] {name}: {subparameter} is not allowed in {with_article(model_type)} model, "
                                f"which has no input thresholds")
            fields[f"model_{subparameter.lower()}"] = self.number(line, value)
        for subparameter, allowed in (("Polarity", POLARITIES), ("Enable", ENABLES)):
            if subparameter in given and fields[subparameter.lower()] not in allowed:
                value = fields[subparameter.lower()]
                self.fail(given[subparameter], f"{subparameter} {value} is not one of {allowed}")
        if "C_comp" not in given:
            self.fail(section.line, f"[Model] {name} lacks C_comp")

    def model_spec(self, section, fields):
        for line, name, corners in self.subparameters(section, CANONICAL_SPEC):
            if name in ("Vinl", "Vinh"):
                if fields["model_type"] in NO_THRESHOLD_MODEL_TYPES:
                    self.fail(line, f"[Model] {fields['model_name']}: [Model Spec] {name} is not allowed in "
                                    f"{with_article(fields['model_type'])} model, which has no input thresholds")
                fields[name.lower()] = corners

    def ratio(self, line, text, label):
        if text.upper() == "NA":
            return None
        parts = text.split("/")
        if len(parts) != 2:
            self.fail(line, f"cannot read the {label} ratio {text!r} as dV/dt")
        dv, dt = (self.number(line, part) for part in parts)
        if dv <= 0:
            self.fail(line, f"the {label} dV of {text} must be positive")
        if dt <= 0:
            self.fail(line, f"the {label} dt of {text} must be positive")
        return (dv, dt)

    def ramp(self, section):
        r_load = DEFAULT_R_LOAD
        edges = {}
        given = {}
        for line, text in section.body:
            match = re.fullmatch(r"(R_load)\s*=\s*(.*)|(dV/dt_[rf])\s+(.*)", text, re.IGNORECASE)
            if not match:
                self.fail(line, f"cannot read the [Ramp] line {text!r}")
            name = "R_load" if match.group(1) else "dV/dt_" + match.group(3)[-1].lower()
            if name in given:
                self.fail(line, f"{name} is given twice, first on line {given[name]}")
            given[name] = line

            if name == "R_load":
                values = self.values(line, match.group(2))
                if len(values) != 1:
                    self.fail(line, f"R_load takes one value, found {len(values)}")
                r_load = self.number(line, values[0])
                if r_load <= 0:
                    self.fail(line, f"R_load must be positive, found {values[0]}")
                continue

            values = self.values(line, match.group(4))
            if len(values) != 3:
                self.fail(line, f"{name} needs typ, min and max, found {len(values)} values")
            ratios = [self.ratio(line, value, f"{name} {corner}") for corner, value in zip(CORNERS, values)]
            if ratios[0] is None:
                self.fail(line, f"{name} typ may not be NA")
            edges[name] = dict(zip(CORNERS, ratios))

        for name in ("dV/dt_r", "dV/dt_f"):
            if name not in edges:
                self.fail(section.line, f"[Ramp] lacks {name}")
        return IbisRamp(r_load, edges["dV/dt_r"], edges["dV/dt_f"])

    def corner_range(self, section):
        values = self.values(section.line, section.argument)
        corners = self.corners(section.line, values, f"[{section.keyword}]")

        # Check that the range follows the columns (min is the slow corner, hot and low)
        if section.keyword == "Voltage Range":
            if not ordered(corners["min"], corners["typ"], corners["max"]):
                self.fail(section.line, "[Voltage Range] must hold min <= typ <= max")
        elif not ordered(corners["max"], corners["typ"], corners["min"]):
            self.fail(section.line, f"[{section.keyword}] must hold min >= typ >= max")
        return corners

    def sections(self):
        try:
            text = self.path.read_bytes().decode("latin-1")
        except OSError as error:
            raise IbisParseError(f"{self.path}:0: {error.strerror}") from error
        sections = self.split(text)
        if not sections:
            self.fail(self.last_line, "the file holds no keyword")
        return sections

    def place(self, section, seen, present, scope):
        """Check the place and shape of a keyword, and note its first line in seen, or in scope for a keyword of
        the current model."""
        keyword = section.keyword
        given = scope if keyword in MODEL_KEYWORDS else seen
        if keyword == "Model Selector" and keyword in seen:
            self.fail(section.line, f"this reader takes one [Model Selector], and one is on line {seen[keyword]}")
        if keyword in given and keyword not in REPEATED_KEYWORDS + ("Model",):
            self.fail(section.line, f"[{keyword}] is given twice, first on line {given[keyword]}")
        given.setdefault(keyword, section.line)

        for scope_keyword, members in (("Component", COMPONENT_KEYWORDS), ("Model", MODEL_KEYWORDS)):
            if keyword in members and scope_keyword not in seen:
                if scope_keyword in present:
                    self.fail(section.line, f"[{keyword}] comes before [{scope_keyword}]")
                self.fail(section.line, f"missing [{scope_keyword}] before [{keyword}]")
        if keyword in COMPONENT_KEYWORDS and "Model" in seen:
            self.fail(section.line, f"[{keyword}] comes after [Model]")

        # Keep the selector ahead of the models, with the component keywords among which IBIS Version 5.0
        # lists it (Section 5, Component Description)
        if keyword == "Model Selector" and "Model" in seen:
            self.fail(section.line, "[Model Selector] comes after [Model]")
        if keyword in BARE_KEYWORDS and section.argument:
            self.fail(section.line, f"[{keyword}] takes nothing on its own line")
        if keyword in NAMED_KEYWORDS and not section.argument:
            self.fail(section.line, f"[{keyword}] needs a value on its own line")
        if keyword in ONE_LINE_KEYWORDS and section.body:
            self.fail(section.body[0][0], f"[{keyword}] takes its value on its own line only")

    def require(self, keywords, seen):
        for keyword in keywords:
            if keyword in seen:
                continue
            if keyword in COMPONENT_KEYWORDS and "Component" in seen:
                line = seen["Component"]
            elif keyword in HEADER_KEYWORDS:
                line = seen["IBIS Ver"]
            else:
                line = self.last_line
            self.fail(line, f"missing [{keyword}]")

    def selector(self, section):
        name = section.argument
        if len(name.split()) != 1:
            self.fail(section.line, f"a [Model Selector] name is one word, found {name!r}")
        if len(name) > MAX_MODEL_NAME:
            self.fail(section.line, f"the [Model Selector] name {name} is longer than {MAX_MODEL_NAME} characters")
        if name.upper() in RESERVED_PIN_MODELS:
            self.fail(section.line, f"[Model Selector] {name} has a name that [Pin] keeps for rails")

        # Read each row, a model name and then its description (IBIS Quality Specification Version 3.0,
        # section 4.1)
        rows = []
        given = {}
        for line, text in section.body:
            parts = text.split(None, 1)
            if len(parts) != 2:
                self.fail(line, f"a [Model Selector] row needs a model name and a description, found {text!r}")
            model_name, description = parts
            if len(model_name) > MAX_MODEL_NAME:
                self.fail(line, f"the model name {model_name} is longer than {MAX_MODEL_NAME} characters")
            if model_name in given:
                self.fail(line, f"[Model Selector] {name} names {model_name} twice, first on line {given[model_name]}")
            given[model_name] = line
            rows.append((line, model_name, description))
        if not rows:
            self.fail(section.line, f"[Model Selector] {name} lists no model")
        return SelectorBlock(name, section.line, rows)

    def allowed(self, section, fields):
        """Refuse a driver's keyword in a model that does not drive that way, as the writer does."""
        keyword = section.keyword
        model_type = fields["model_type"]
        if (
            (keyword == "Pulldown" and model_type not in SINKING_MODEL_TYPES)
            or (keyword == "Pullup" and model_type not in SOURCING_MODEL_TYPES)
            or (keyword == "Ramp" and model_type in NO_RAMP_MODEL_TYPES)
        ):
            self.fail(section.line, f"[Model] {fields['model_name']}: [{keyword}] is not allowed in "
                                    f"{with_article(model_type)} model")

    def walk(self, keywords) -> Walk:
        """Read the sections of the given keywords, the file's own fields apart from each model's."""
        sections = self.sections()
        present = {section.keyword for section in sections}
        seen = {}
        fields = {name: [] for name in ("source", "notes", "disclaimer", "copyright")}
        pins = []
        selector = None
        blocks = {}
        block = None
        for section in sections:
            keyword = section.keyword
            if keyword not in keywords:
                continue
            self.place(section, seen, present, block.seen if block else {})

            if keyword == "IBIS Ver":
                if section.argument != IBIS_VERSION:
                    message = f"this reader takes IBIS {IBIS_VERSION} only, found {section.argument!r}"
                    self.fail(section.line, message)
            elif keyword == "File Name":
                name = section.argument
                if name != name.lower() or not name.endswith(".ibs"):
                    self.fail(section.line, f"[File Name] {name} must be lower case and end in .ibs")
                if name != self.path.name:
                    self.fail(section.line, f"[File Name] {name} differs from {self.path.name}")
                fields["file_name"] = name
            elif keyword in ("File Rev", "Date", "Component", "Manufacturer"):
                fields[keyword.lower().replace(" ", "_")] = section.argument
            elif keyword in TEXT_KEYWORDS:
                text_lines = [section.argument] if section.argument else []
                fields[keyword.lower()] = text_lines + [line for _, line in section.body]
            elif keyword == "Package":
                self.package(section)
            elif keyword == "Pin":
                pins = self.pins(section)
            elif keyword == "Model Selector":
                selector = self.selector(section)
            elif keyword == "Model":
                if section.argument in blocks:
                    first = blocks[section.argument].line
                    self.fail(section.line, f"[Model] {section.argument} is given twice, first on line {first}")
                block = ModelBlock(section.line)
                self.model(section, block.fields)
                blocks[block.fields["model_name"]] = block
            elif keyword == "Model Spec":
                self.model_spec(section, block.fields)
            elif keyword in ("Temperature Range", "Voltage Range"):
                block.fields[keyword.lower().replace(" ", "_")] = self.corner_range(section)
            elif keyword in TABLE_KEYWORDS:
                self.allowed(section, block.fields)
                block.tables[keyword] = self.table(section)
            elif keyword == "Ramp":
                self.allowed(section, block.fields)
                block.ramp = self.ramp(section)
            elif keyword in WAVEFORM_EDGES:
                block.waveforms.append(self.waveform(section, block.fields))
        return Walk(seen, fields, pins, selector, blocks)

    def check_model(self, block, complete):
        """Check that a model holds what its Model_type needs; complete adds the driver's tables and ramp."""
        model_type = block.fields["model_type"]
        if "Voltage Range" not in block.seen:
            self.fail(block.line, "missing [Voltage Range]")

        # Take Vinl and Vinh from [Model] where [Model Spec] lacks them, and require them of a receiver, as
        # the IBIS Quality Specification Version 3.0, section 5.2.2, does of Input and I/O models
        for name in ("vinl", "vinh"):
            if name not in block.fields:
                typical = block.fields.get(f"model_{name}", math.nan)
                block.fields[name] = {"typ": typical, "min": math.nan, "max": math.nan}
            if model_type in RECEIVER_MODEL_TYPES and math.isnan(block.fields[name]["typ"]):
                message = f"lacks {name.capitalize()}, which {with_article(model_type)} model needs"
                self.fail(block.line, f"[Model] {block.fields['model_name']} {message}")

        # Refuse a Vinl at or above its Vinh, in [Model] and in each column of [Model Spec]
        pairs = [("[Model]", block.fields.get("model_vinl", math.nan), block.fields.get("model_vinh", math.nan))]
        pairs += [(f"[Model Spec] {corner}", block.fields["vinl"][corner], block.fields["vinh"][corner])
                  for corner in CORNERS]
        for where, low, high in pairs:
            if low >= high:
                self.fail(block.line, f"[Model] {block.fields['model_name']}: Vinl {low:g} V is not below Vinh "
                                      f"{high:g} V in {where}")
        if not complete:
            return
        needed = []
        if model_type in SINKING_MODEL_TYPES:
            needed.append("Pulldown")
        if model_type in SOURCING_MODEL_TYPES:
            needed.append("Pullup")
        if model_type not in NO_RAMP_MODEL_TYPES:
            needed.append("Ramp")
        for keyword in needed:
            if keyword not in block.seen:
                self.fail(block.line, f"missing [{keyword}] for {with_article(model_type)} model")

    def check_selector(self, selector, blocks):
        if selector is None:
            return
        if selector.name in blocks:
            message = f"has the name of the [Model] on line {blocks[selector.name].line}"
            self.fail(selector.line, f"[Model Selector] {selector.name} {message}")
        for line, model_name, _ in selector.rows:
            if model_name not in blocks:
                self.fail(line, f"[Model Selector] {selector.name} names the model {model_name}, which the file does "
                                f"not hold")

    def model_of(self, block, file_fields, pin):
        fields = block.fields
        return IbisModel(
            file_name=file_fields["file_name"],
            file_rev=file_fields["file_rev"],
            date=file_fields.get("date", ""),
            source=file_fields["source"],
            notes=file_fields["notes"],
            disclaimer=file_fields["disclaimer"],
            copyright=file_fields["copyright"],
            component=file_fields["component"],
            manufacturer=file_fields["manufacturer"],
            pin_name=pin[1],
            signal_name=pin[2],
            model_name=fields["model_name"],
            model_type=fields["model_type"],
            polarity=fields.get("polarity", ""),
            enable=fields.get("enable", ""),
            c_comp=fields["c_comp"],
            voltage_range=fields["voltage_range"],
            temperature_range=fields.get("temperature_range", dict.fromkeys(CORNERS, math.nan)),
            vinl=fields["vinl"],
            vinh=fields["vinh"],
            tables=[block.tables[keyword] for keyword in TABLE_KEYWORDS if keyword in block.tables],
            ramp=block.ramp,
            waveforms=block.waveforms,
        )

    def read(self) -> IbisModel:
        walk = self.walk(READ_KEYWORDS)

        # Check the required keywords of the file, then of each model
        self.require(REQUIRED_KEYWORDS, walk.seen)
        self.check_selector(walk.selector, walk.blocks)
        for block in walk.blocks.values():
            self.check_model(block, complete=True)

        # Check the pins, each naming a model or the selector
        selected = {}
        if walk.selector is not None:
            selected[walk.selector.name] = [model_name for _, model_name, _ in walk.selector.rows]
        reached = {}
        for pin in walk.pins:
            line, _, _, model_name = pin
            if model_name in RESERVED_PIN_MODELS:
                continue
            if model_name in selected:
                names = selected[model_name]
            elif model_name in walk.blocks:
                names = [model_name]
            else:
                self.fail(line, f"[Pin] names the model {model_name}, which the file does not hold as a [Model] "
                                f"or [Model Selector]")
            for name in names:
                model_type = walk.blocks[name].fields["model_type"]
                if model_type in ("Series", "Series_switch"):
                    self.fail(line, f"[Pin] may not name the {model_type} model {name}")
                reached.setdefault(name, pin)

        # Give the first model the file's fields, the selector and the others as siblings
        models = [self.model_of(block, walk.fields, reached.get(name, (None, "", "", "")))
                  for name, block in walk.blocks.items()]
        first = models[0]
        first.siblings = models[1:]
        if walk.selector is not None:
            first.selector = ModelSelector(
                walk.selector.name, [(model_name, description) for _, model_name, description in walk.selector.rows]
            )
        return first

    def read_tables(self, model_name=None):
        walk = self.walk(TABLE_FILE_KEYWORDS)

        # Require [End] too, so that a file cut short at a row boundary fails
        self.require(("Model", "End"), walk.seen)
        self.check_selector(walk.selector, walk.blocks)
        for block in walk.blocks.values():
            self.check_model(block, complete=False)

        # Take the named model, or the first
        if model_name is None:
            model_name = next(iter(walk.blocks))
        if model_name not in walk.blocks:
            self.fail(0, f"the file holds no [Model] {model_name}, only {list(walk.blocks)}")
        block = walk.blocks[model_name]
        return {
            "model_name": model_name,
            "model_type": block.fields["model_type"],
            "c_comp": block.fields.get("c_comp"),
            "voltage_range": block.fields["voltage_range"],
            "tables": [block.tables[keyword] for keyword in TABLE_KEYWORDS if keyword in block.tables],
            "waveforms": block.waveforms,
        }


def ordered(low, middle, high):
    values = [value for value in (low, middle, high) if not math.isnan(value)]
    return values == sorted(values)


def read_ibs(path) -> IbisModel:
    return Reader(path).read()


def read_tables(path, model_name=None) -> dict:
    """The name, type, C_comp, voltage_range, tables and waveforms of the named model of an IBIS file, or of its
    first, under read_ibs's checks of the models."""
    return Reader(path).read_tables(model_name)
