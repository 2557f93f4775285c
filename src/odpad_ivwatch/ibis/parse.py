"""IBIS file reader."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .model import CORNERS, MAX_TABLE_ROWS, TABLE_KEYWORDS, IbisModel, IbisTable


class IbisParseError(ValueError):
    pass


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
UNITS = {"", "V", "A", "F", "H", "s", "ohm", "ohms", "Ohm", "Ohms"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")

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
MODEL_TYPES = (
    "Input", "Output", "I/O", "3-state", "Open_drain", "I/O_open_drain", "Open_sink",
    "I/O_open_sink", "Open_source", "I/O_open_source", "Input_ECL", "Output_ECL",
    "I/O_ECL", "3-state_ECL", "Terminator", "Series", "Series_switch", "Input_diff",
    "Output_diff", "I/O_diff", "3-state_diff",
)
REQUIRED_TABLES = {"I/O": TABLE_KEYWORDS}
REQUIRED_KEYWORDS = ("IBIS Ver", "File Name", "Component", "Model", "Voltage Range", "End")
MODEL_KEYWORDS = ("Model Spec", "Temperature Range", "Voltage Range") + TABLE_KEYWORDS
TEXT_KEYWORDS = ("Source", "Notes", "Disclaimer", "Copyright")


def normalise(name):
    return " ".join(name.replace("_", " ").split()).lower()


CANONICAL_KEYWORD = {normalise(name): name for name in KEYWORDS}
CANONICAL_SUBPARAMETER = {name.lower(): name for name in MODEL_SUBPARAMETERS}
CANONICAL_MODEL_TYPE = {name.lower(): name for name in MODEL_TYPES}


def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    mantissa, tail = match.groups()

    # Take a leading scale letter unless the whole tail is a unit (F is farad, f is femto)
    if tail in UNITS:
        scale = 1.0
    elif tail[0] in SCALE and tail[1:] in UNITS:
        scale = SCALE[tail[0]]
    else:
        raise ValueError(f"{text!r} has the suffix {tail!r}, which IBIS does not know")

    value = float(mantissa) * scale
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is out of range")
    return value


@dataclass
class Section:
    keyword: str
    argument: str
    line: int
    body: list = field(default_factory=list)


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

    def corners(self, line, fields, label):
        if len(fields) != 3:
            self.fail(line, f"{label} needs typ, min and max, found {len(fields)} values")
        values = [self.number(line, text, allow_na=True) for text in fields]
        if math.isnan(values[0]):
            self.fail(line, f"{label} typ may not be NA")
        return dict(zip(CORNERS, values))

    def split(self, text):
        sections = []
        comment = "|"
        lines = text.split("\n")
        if lines and lines[-1] == "":
            lines.pop()
        for number, raw in enumerate(lines, start=1):
            self.last_line = number
            raw = raw.rstrip("\r")
            if not raw.isascii():
                self.fail(number, "the line holds characters that are not ASCII")

            # Follow a change of comment character
            change = re.match(r"\[comment[ _]char\]\s+(\S)_char", raw, re.IGNORECASE)
            if change:
                comment = change.group(1)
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
            if not sections and keyword != "IBIS Ver":
                self.fail(number, f"[{keyword}] comes before [IBIS Ver]")
            sections.append(Section(keyword, match.group(2).strip(), number))
            if keyword == "End":
                break
        return sections

    def table(self, section):
        rows = section.body
        if len(rows) > MAX_TABLE_ROWS:
            message = f"[{section.keyword}] has more than {MAX_TABLE_ROWS} rows"
            self.fail(rows[MAX_TABLE_ROWS][0], message)
        if len(rows) < 2:
            self.fail(section.line, f"[{section.keyword}] needs at least 2 rows, found {len(rows)}")

        # Read the rows
        voltages = []
        currents = []
        for line, text in rows:
            fields = text.split()
            if len(fields) != 4:
                self.fail(line, f"a [{section.keyword}] row needs 4 columns, found {len(fields)}")
            volts = self.number(line, fields[0])
            millivolts = round(volts * 1000)
            if abs(volts - millivolts / 1000) > 1e-6:
                self.fail(line, f"{fields[0]} is not a whole number of millivolts")
            if voltages and millivolts <= voltages[-1]:
                self.fail(line, f"[{section.keyword}] voltages are not strictly increasing")
            voltages.append(millivolts)
            currents.append([self.number(line, value, allow_na=True) for value in fields[1:]])

        # Check the NA pattern of each column
        currents = np.array(currents, dtype=np.float64)
        columns = {}
        for index, corner in enumerate(CORNERS):
            column = currents[:, index].copy()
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
        return IbisTable(section.keyword, np.array(voltages, dtype=np.int64), columns)

    def model(self, section, fields):
        fields["model_name"] = section.argument
        for line, text in section.body:
            match = re.fullmatch(r"([^\s=]+)\s*=?\s*(.*)", text)
            if not match:
                self.fail(line, f"cannot read the [Model] line {text!r}")
            name = CANONICAL_SUBPARAMETER.get(match.group(1).lower())
            if name is None:
                self.fail(line, f"unknown [Model] subparameter {match.group(1)}")
            values = match.group(2).split()
            if name in ("Model_type", "Polarity", "Enable"):
                if len(values) != 1:
                    self.fail(line, f"{name} takes one value")
                fields[name.lower()] = values[0]
            elif name.startswith("C_comp"):
                corners = self.corners(line, values, name)
                if name == "C_comp":
                    fields["c_comp"] = corners
            else:
                if len(values) != 1:
                    self.fail(line, f"{name} takes one value")
                value = self.number(line, values[0])
                if name in ("Vinl", "Vinh"):
                    fields[f"model_{name.lower()}"] = value

        model_type = CANONICAL_MODEL_TYPE.get(fields.get("model_type", "").lower())
        if model_type is None:
            self.fail(section.line, f"[Model] {section.argument} has no known Model_type")
        fields["model_type"] = model_type

    def read(self) -> IbisModel:
        try:
            text = self.path.read_bytes().decode("latin-1")
        except OSError as error:
            raise IbisParseError(f"{self.path}:0: {error.strerror}") from error
        sections = self.split(text)

        fields = {name: [] for name in ("source", "notes", "disclaimer", "copyright")}
        seen = {}
        tables = {}
        pins = []
        for section in sections:
            keyword = section.keyword
            if keyword in seen:
                message = f"[{keyword}] is given twice, first on line {seen[keyword]}"
                self.fail(section.line, message)
            seen[keyword] = section.line
            if keyword in MODEL_KEYWORDS and "Model" not in seen:
                self.fail(section.line, f"[{keyword}] comes before [Model]")

            if keyword == "IBIS Ver":
                if not re.fullmatch(r"\d+\.\d+", section.argument):
                    self.fail(section.line, f"cannot read IBIS version {section.argument!r}")
            elif keyword == "File Name":
                if section.argument != self.path.name:
                    message = f"[File Name] {section.argument} differs from {self.path.name}"
                    self.fail(section.line, message)
                fields["file_name"] = section.argument
            elif keyword in ("File Rev", "Date", "Component", "Manufacturer"):
                fields[keyword.lower().replace(" ", "_")] = section.argument
            elif keyword in TEXT_KEYWORDS:
                text_lines = [section.argument] if section.argument else []
                fields[keyword.lower()] = text_lines + [line for _, line in section.body]
            elif keyword == "Package":
                for line, row in section.body:
                    parts = row.split()
                    if parts[0] not in ("R_pkg", "L_pkg", "C_pkg"):
                        self.fail(line, f"unknown [Package] row {parts[0]}")
                    self.corners(line, parts[1:], parts[0])
            elif keyword == "Pin":
                for line, row in section.body:
                    parts = row.split()
                    if len(parts) not in (3, 6):
                        self.fail(line, f"a [Pin] row needs 3 or 6 columns, found {len(parts)}")
                    for value in parts[3:]:
                        self.number(line, value, allow_na=True)
                    pins.append((line, parts[2]))
                if section.body:
                    fields["pin_name"], fields["signal_name"] = section.body[0][1].split()[:2]
            elif keyword == "Model":
                self.model(section, fields)
            elif keyword == "Model Spec":
                for line, row in section.body:
                    parts = row.split()
                    corners = self.corners(line, parts[1:], parts[0])
                    if parts[0] in ("Vinl", "Vinh"):
                        fields[parts[0].lower()] = corners
            elif keyword in ("Temperature Range", "Voltage Range"):
                values = section.argument.split()
                for _, row in section.body:
                    values += row.split()
                name = keyword.lower().replace(" ", "_")
                fields[name] = self.corners(section.line, values, f"[{keyword}]")
            elif keyword in TABLE_KEYWORDS:
                tables[keyword] = self.table(section)

        # Check that the required keywords are present
        for keyword in REQUIRED_KEYWORDS:
            if keyword not in seen:
                self.fail(self.last_line, f"missing [{keyword}]")
        for keyword in REQUIRED_TABLES.get(fields["model_type"], ()):
            if keyword not in tables:
                self.fail(seen["Model"], f"missing [{keyword}] for an {fields['model_type']} model")
        for line, model_name in pins:
            if model_name not in (fields["model_name"], "POWER", "GND", "NC"):
                self.fail(line, f"[Pin] names the model {model_name}, which the file does not hold")
        if "c_comp" not in fields:
            self.fail(seen["Model"], "[Model] has no C_comp")

        # Check that the ranges follow the columns (min is the slow corner, hot and low)
        voltage = fields["voltage_range"]
        if not ordered(voltage["min"], voltage["typ"], voltage["max"]):
            self.fail(seen["Voltage Range"], "[Voltage Range] must hold min <= typ <= max")
        temperature = fields.get("temperature_range")
        if temperature and not ordered(temperature["max"], temperature["typ"], temperature["min"]):
            self.fail(seen["Temperature Range"], "[Temperature Range] must hold min >= typ >= max")

        # Take Vinl and Vinh from [Model] where [Model Spec] is absent
        for name in ("vinl", "vinh"):
            if name not in fields:
                typical = fields.get(f"model_{name}", math.nan)
                fields[name] = {"typ": typical, "min": math.nan, "max": math.nan}

        return IbisModel(
            file_name=fields["file_name"],
            file_rev=fields.get("file_rev", ""),
            date=fields.get("date", ""),
            source=fields["source"],
            notes=fields["notes"],
            disclaimer=fields["disclaimer"],
            copyright=fields["copyright"],
            component=fields["component"],
            manufacturer=fields.get("manufacturer", ""),
            pin_name=fields.get("pin_name", ""),
            signal_name=fields.get("signal_name", ""),
            model_name=fields["model_name"],
            model_type=fields["model_type"],
            polarity=fields.get("polarity", ""),
            enable=fields.get("enable", ""),
            c_comp=fields["c_comp"],
            voltage_range=fields["voltage_range"],
            temperature_range=fields.get("temperature_range", dict.fromkeys(CORNERS, math.nan)),
            vinl=fields["vinl"],
            vinh=fields["vinh"],
            tables=[tables[keyword] for keyword in TABLE_KEYWORDS if keyword in tables],
        )


def ordered(low, middle, high):
    values = [value for value in (low, middle, high) if not math.isnan(value)]
    return values == sorted(values)


def read_ibs(path) -> IbisModel:
    return Reader(path).read()
