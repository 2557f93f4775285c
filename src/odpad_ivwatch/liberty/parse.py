"""Liberty file reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .model import TABLE_NAMES, Cell, Library, PgPin, Pin, Table, Timing, table_shape


class LibertyParseError(ValueError):
    pass


# Each match takes one token with the blanks before it. The most frequent kinds come first for speed.
TOKEN = re.compile(
    r"""[ \t\r\n\f]*(?:
        (?P<word>(?:[^\s(){}:;,"\\/\[]++|/(?!\*)|\[[^\]\s"]*\])++)
      | (?P<punctuation>[(){}:;,])
      | (?P<string>"(?:[^"\\\n]++|\\[ \t]*\r?\n|\\[^\n])*+")
      | (?P<continuation>\\[ \t]*\r?\n)
      | (?P<comment>/\*.*?\*/)
      | (?P<bad>.)
      | (?P<end>$))""",
    re.S | re.X,
)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Attribute:
    value: str
    quoted: bool
    line: int


@dataclass
class Complex:
    name: str
    args: list[str]
    line: int


@dataclass
class Group:
    name: str
    args: list[str]
    line: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def complex_named(self, name):
        return [entry for entry in self.complex if entry.name == name]

    def groups_named(self, name):
        return [group for group in self.groups if group.name == name]


def tokenise(text, path):
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        start = match.start(kind)
        line += text.count("\n", match.start(), start)
        piece = match.group(kind)
        if kind == "word" or kind == "punctuation":
            tokens.append(Token(kind, piece, line))
        elif kind == "string":
            tokens.append(Token(kind, CONTINUATION.sub("", piece[1:-1]), line))
        elif kind == "bad":
            if piece == '"':
                raise LibertyParseError(f"{path}:{line}: unterminated string")
            if text.startswith("/*", start):
                raise LibertyParseError(f"{path}:{line}: unterminated comment")
            raise LibertyParseError(f"{path}:{line}: stray character {piece!r}")
        if kind != "word" and kind != "punctuation":
            line += piece.count("\n")
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def fail(self, token, message):
        line = token.line if token is not None else (self.tokens[-1].line if self.tokens else 1)
        raise LibertyParseError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def is_punctuation(self, token, character):
        return token is not None and token.kind == "punctuation" and token.text == character

    def arguments(self, name):
        args = []
        token = self.take()
        if self.is_punctuation(token, ")"):
            return args
        while True:
            if token is None or token.kind == "punctuation":
                self.fail(token, f"expected a value in the arguments of {name.text}, found {describe(token)}")
            args.append(token.text)
            token = self.take()
            if self.is_punctuation(token, ")"):
                return args
            if not self.is_punctuation(token, ","):
                self.fail(token, f"expected , or ) in the arguments of {name.text}, found {describe(token)}")
            token = self.take()

    def body(self, group):
        while True:
            token = self.peek()
            if token is None:
                self.fail(None, f"group {group.name} opened at line {group.line} is not closed")
            if self.is_punctuation(token, "}"):
                self.take()
                return
            self.statement(group)

    def statement(self, group):
        name = self.take()
        if name.kind != "word":
            self.fail(name, f"expected an attribute or group name, found {describe(name)}")
        token = self.take()

        # Read a simple attribute
        if self.is_punctuation(token, ":"):
            value = self.take()
            if value is None or value.kind == "punctuation":
                self.fail(value or name, f"attribute {name.text} has no value")
            end = self.take()
            if not self.is_punctuation(end, ";"):
                self.fail(value, f"missing semicolon after attribute {name.text}")
            group.attributes[name.text] = Attribute(value.text, value.kind == "string", name.line)
            return
        if not self.is_punctuation(token, "("):
            self.fail(token or name, f"expected : or ( after {name.text}, found {describe(token)}")

        # Read a complex attribute or a group
        args = self.arguments(name)
        token = self.take()
        if self.is_punctuation(token, ";"):
            group.complex.append(Complex(name.text, args, name.line))
        elif self.is_punctuation(token, "{"):
            child = Group(name.text, args, name.line)
            self.body(child)
            group.groups.append(child)
        else:
            self.fail(name, f"missing semicolon after {name.text} (...)")

    def library(self):
        first = self.peek()
        if first is None:
            self.fail(None, "the file holds no library group")
        root = Group("", [], first.line)
        self.statement(root)
        if not root.groups or root.groups[0].name != "library":
            self.fail(first, f"the file must begin with a library group, not {describe(first)}")
        rest = self.peek()
        if rest is not None:
            self.fail(rest, f"{describe(rest)} after the end of the library group")
        return root.groups[0]


def describe(token):
    if token is None:
        return "the end of the file"
    if token.kind == "string":
        return f'"{token.text[:40]}"'
    return repr(token.text)


def parse_text(text, path="<text>") -> Group:
    """The library group of a Liberty text as a tree of groups and attributes."""
    return Parser(tokenise(text, path), path).library()


def parse_file(path) -> Group:
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyParseError(f"{path}: cannot read the file ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyParseError(f"{path}:{line}: the byte {data[error.start]:#x} is not UTF-8 text") from None
    return parse_text(text, path)


class Reader:
    def __init__(self, path):
        self.path = Path(path)

    def fail(self, line, message):
        raise LibertyParseError(f"{self.path}:{line}: {message}")

    def number(self, text, line, name):
        text = text.strip()
        if not NUMBER.fullmatch(text):
            self.fail(line, f"{name} is {text!r}, not a number")
        return float(text)

    def value(self, attribute: Attribute):
        if not attribute.quoted and NUMBER.fullmatch(attribute.value):
            return float(attribute.value)
        return attribute.value

    def flag(self, group, name):
        attribute = group.attributes.get(name)
        if attribute is None:
            return False
        if attribute.value not in ("true", "false"):
            self.fail(attribute.line, f"{name} is {attribute.value!r}, not true or false")
        return attribute.value == "true"

    def text(self, group, name):
        attribute = group.attributes.get(name)
        return None if attribute is None else attribute.value

    def real(self, group, name, place):
        attribute = group.attributes.get(name)
        if attribute is None:
            return None
        return self.number(attribute.value, attribute.line, f"{place} {name}")

    def index(self, group, name, place):
        entries = group.complex_named(name)
        if not entries:
            return None
        entry = entries[-1]
        parts = ",".join(entry.args).split(",")
        return [self.number(part, entry.line, f"{place} {name}") for part in parts]

    def templates(self, library):
        templates = {}
        for group in library.groups_named("lu_table_template"):
            if len(group.args) != 1:
                self.fail(group.line, f"lu_table_template needs one name, found {len(group.args)}")
            place = f"template {group.args[0]}"
            templates[group.args[0]] = (
                self.text(group, "variable_1"),
                self.text(group, "variable_2"),
                self.index(group, "index_1", place) or [],
                self.index(group, "index_2", place) or [],
            )
        return templates

    def table(self, group, templates, place):
        place = f"{place} {group.name}"
        if len(group.args) != 1:
            self.fail(group.line, f"{place} needs one template name, found {len(group.args)}")
        template = group.args[0]

        # Take an index the table leaves out from its template
        _, _, template_1, template_2 = templates.get(template, (None, None, [], []))
        index_1 = self.index(group, "index_1", place)
        index_2 = self.index(group, "index_2", place)
        index_1 = template_1 if index_1 is None else index_1
        index_2 = template_2 if index_2 is None else index_2
        if index_2 and not index_1:
            self.fail(group.line, f"{place} has index_2 but no index_1")
        for name, index in (("index_1", index_1), ("index_2", index_2)):
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                self.fail(group.line, f"{place} {name} does not strictly increase")

        # Read the rows, one a string
        entries = group.complex_named("values")
        if len(entries) != 1:
            self.fail(group.line, f"{place} needs one values attribute, found {len(entries)}")
        entry = entries[0]
        rows = [[self.number(part, entry.line, f"{place} values") for part in row.split(",")] for row in entry.args]
        if index_2:
            expected = [len(index_2)] * len(index_1)
        else:
            expected = [max(len(index_1), 1)]
        if [len(row) for row in rows] != expected:
            self.fail(
                entry.line,
                f"{place} values have rows of {[len(row) for row in rows]} numbers, but index_1 and index_2 "
                f"of {len(index_1)} and {len(index_2)} points need {expected}",
            )
        values = np.array(rows, dtype=float)
        if not index_2:
            values = values.reshape(table_shape(index_1, index_2))
        return Table(list(index_1), list(index_2), values, template)

    def timing(self, group, templates, place):
        related = self.text(group, "related_pin")
        if related is None:
            self.fail(group.line, f"{place} has a timing group without related_pin")
        place = f"{place} related pin {related}"
        tables = {}
        for child in group.groups:
            if child.name in TABLE_NAMES:
                if child.name in tables:
                    self.fail(child.line, f"{place} has a second {child.name}")
                tables[child.name] = self.table(child, templates, place)
        return Timing(related, self.text(group, "timing_type"), self.text(group, "timing_sense"), tables)

    def pin(self, group, name, templates, place):
        place = f"{place} pin {name}"
        direction = self.text(group, "direction")
        if direction is None:
            self.fail(group.line, f"{place} has no direction")
        return Pin(
            name=name,
            direction=direction,
            function=self.text(group, "function"),
            three_state=self.text(group, "three_state"),
            capacitance=self.real(group, "capacitance", place),
            is_pad=self.flag(group, "is_pad"),
            related_power_pin=self.text(group, "related_power_pin"),
            related_ground_pin=self.text(group, "related_ground_pin"),
            input_voltage=self.text(group, "input_voltage"),
            output_voltage=self.text(group, "output_voltage"),
            max_transition=self.real(group, "max_transition", place),
            max_capacitance=self.real(group, "max_capacitance", place),
            timings=[self.timing(timing, templates, place) for timing in group.groups_named("timing")],
        )

    def cell(self, group, templates):
        if len(group.args) != 1:
            self.fail(group.line, f"a cell needs one name, found {len(group.args)}")
        place = f"cell {group.args[0]}"
        area = self.real(group, "area", place)
        pg_pins = [
            PgPin(name, self.text(pg_pin, "pg_type"), self.text(pg_pin, "voltage_name"))
            for pg_pin in group.groups_named("pg_pin")
            for name in pg_pin.args
        ]
        pins = [
            self.pin(pin, name, templates, place)
            for pin in group.groups_named("pin")
            for name in pin.args
        ]
        return Cell(
            name=group.args[0],
            area=area,
            pg_pins=pg_pins,
            pins=pins,
            pad_cell=self.flag(group, "pad_cell"),
            dont_touch=self.flag(group, "dont_touch"),
            dont_use=self.flag(group, "dont_use"),
        )

    def attribute_groups(self, library, name):
        return {
            group.args[0] if group.args else "": {
                key: self.value(attribute) for key, attribute in group.attributes.items()
            }
            for group in library.groups_named(name)
        }

    def read(self) -> Library:
        library = parse_file(self.path)
        if len(library.args) != 1:
            self.fail(library.line, f"the library needs one name, found {len(library.args)}")

        # Read the header, with the capacitance unit as (1.0, "pf")
        header = {key: self.value(attribute) for key, attribute in library.attributes.items() if key != "comment"}
        for entry in library.complex_named("capacitive_load_unit"):
            if len(entry.args) != 2:
                self.fail(entry.line, "capacitive_load_unit needs a number and a unit")
            header["capacitive_load_unit"] = (self.number(entry.args[0], entry.line, entry.name), entry.args[1])
        voltage_map = {}
        for entry in library.complex_named("voltage_map"):
            if len(entry.args) != 2:
                self.fail(entry.line, "voltage_map needs a name and a voltage")
            voltage_map[entry.args[0]] = self.number(entry.args[1], entry.line, f"voltage_map {entry.args[0]}")

        templates = self.templates(library)
        return Library(
            name=library.args[0],
            comment=self.text(library, "comment"),
            header=header,
            voltage_map=voltage_map,
            operating_conditions=self.attribute_groups(library, "operating_conditions"),
            templates=templates,
            input_voltages=self.attribute_groups(library, "input_voltage"),
            output_voltages=self.attribute_groups(library, "output_voltage"),
            cells=[self.cell(group, templates) for group in library.groups_named("cell")],
        )


def read_library(path) -> Library:
    return Reader(path).read()


def capacitance_scale(library: Library) -> float:
    """Farads per capacitance unit of the library."""
    unit = library.header.get("capacitive_load_unit")
    if unit is None:
        raise ValueError(f"library {library.name} gives no capacitive_load_unit")
    number, name = unit
    if name.lower() not in CAPACITANCE_UNITS:
        raise ValueError(f"library {library.name} has the capacitance unit {name}, not ff or pf")
    return float(number) * CAPACITANCE_UNITS[name.lower()]


def time_scale(library: Library) -> float:
    """Seconds per time unit of the library."""
    unit = library.header.get("time_unit")
    if unit is None:
        raise ValueError(f"library {library.name} gives no time_unit")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]+)\s*", str(unit))
    if match is None or match.group(2) not in TIME_UNITS:
        raise ValueError(f"library {library.name} has the time unit {unit!r}, not a number of ps, ns or us")
    return float(match.group(1)) * TIME_UNITS[match.group(2)]
