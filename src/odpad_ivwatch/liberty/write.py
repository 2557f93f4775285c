"""Liberty file writer."""

import math
import os
import re
import tempfile
from pathlib import Path

import numpy as np

from .model import TABLE_NAMES, Cell, Library, Pin, Table, table_shape

INDENT = "  "
REQUIRED_UNITS = ("time_unit", "capacitive_load_unit")
WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def format_number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write the value {value}")
    return f"{value:.6g}"


def format_list(values):
    return ", ".join(format_number(value) for value in values)


def format_value(value):
    """A simple attribute's value: a number or word bare, any other text quoted."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return format_number(value)
    text = str(value)
    if WORD.fullmatch(text):
        return text
    return quoted(text)


def quoted(text):
    if '"' in text or "\\" in text:
        raise ValueError(f"cannot quote the text {text!r}")
    return f'"{text}"'


def check_table(library: Library, table: Table, place):
    index_1 = np.asarray(table.index_1, dtype=float)
    index_2 = np.asarray(table.index_2, dtype=float)
    values = np.asarray(table.values, dtype=float)

    # Check the indices as they will be written, so that rounding cannot merge two points
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if index.ndim != 1:
            raise ValueError(f"{place}: {name} is not a list of numbers")
        if not np.all(np.isfinite(index)):
            raise ValueError(f"{place}: {name} holds a value that is not finite")
        written = [float(format_number(value)) for value in index]
        if any(later <= earlier for earlier, later in zip(written, written[1:])):
            raise ValueError(f"{place}: {name} does not strictly increase ({format_list(index)})")
    if len(index_1) == 0 and len(index_2) > 0:
        raise ValueError(f"{place}: has index_2 but no index_1")

    # Check the values against the indices
    shape = table_shape(index_1, index_2)
    if values.shape != shape:
        raise ValueError(
            f"{place}: values have the shape {values.shape}, but index_1 and index_2 "
            f"of {len(index_1)} and {len(index_2)} points need {shape}"
        )
    if not np.all(np.isfinite(values)):
        row, column = np.argwhere(~np.isfinite(values))[0]
        raise ValueError(f"{place}: the value at ({row}, {column}) is {values[row, column]}, not finite")

    # Check the template
    if table.template not in library.templates:
        raise ValueError(f"{place}: the library defines no template {table.template}")
    _, variable_2, template_1, template_2 = library.templates[table.template]
    if len(index_2) and variable_2 is None:
        raise ValueError(f"{place}: template {table.template} has no variable_2 for index_2")
    for name, index, fixed in (("index_1", index_1, template_1), ("index_2", index_2, template_2)):
        if len(fixed) and len(fixed) != len(index):
            raise ValueError(
                f"{place}: template {table.template} has {len(fixed)} points in {name}, the table {len(index)}"
            )


def table_lines(name, table: Table, depth):
    pad = INDENT * depth
    inner = pad + INDENT
    lines = [f"{pad}{name} ({table.template}) {{"]
    if len(table.index_1):
        lines.append(f'{inner}index_1 ("{format_list(table.index_1)}");')
    if len(table.index_2):
        lines.append(f'{inner}index_2 ("{format_list(table.index_2)}");')

    # Write one row a line, or the single row of a table on index_1 alone
    values = np.asarray(table.values, dtype=float)
    rows = [values[:, 0]] if len(table.index_2) == 0 else list(values)
    lines.append(f"{inner}values ( \\")
    for number, row in enumerate(rows):
        tail = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{inner}{INDENT}"{format_list(row)}"{tail}')
    lines.append(f"{inner});")
    lines.append(f"{pad}}}")
    return lines


def pin_lines(library: Library, cell: Cell, pin: Pin, depth):
    pad = INDENT * depth
    inner = pad + INDENT
    lines = [f"{pad}pin ({pin.name}) {{", f"{inner}direction : {quoted(pin.direction)};"]
    if pin.is_pad:
        lines.append(f"{inner}is_pad : true;")

    # Write the attributes that are set
    for name in ("function", "three_state", "output_voltage", "input_voltage"):
        value = getattr(pin, name)
        if value is not None:
            lines.append(f"{inner}{name} : {quoted(value)};")
    for name in ("related_ground_pin", "related_power_pin"):
        value = getattr(pin, name)
        if value is not None:
            lines.append(f"{inner}{name} : {value};")
    for name in ("max_transition", "max_capacitance", "capacitance"):
        value = getattr(pin, name)
        if value is not None:
            lines.append(f"{inner}{name} : {format_number(value)};")

    # Write the timing groups
    for timing in pin.timings:
        lines.append(f"{inner}timing () {{")
        lines.append(f"{inner}{INDENT}related_pin : {quoted(timing.related_pin)};")
        if timing.timing_sense is not None:
            lines.append(f"{inner}{INDENT}timing_sense : {timing.timing_sense};")
        if timing.timing_type is not None:
            lines.append(f"{inner}{INDENT}timing_type : {timing.timing_type};")
        for name, table in timing.tables.items():
            place = f"cell {cell.name} pin {pin.name} related pin {timing.related_pin} {name}"
            if name not in TABLE_NAMES:
                raise ValueError(f"{place}: not one of the tables {', '.join(TABLE_NAMES)}")
            check_table(library, table, place)
            lines += table_lines(name, table, depth + 2)
        lines.append(f"{inner}}}")
    lines.append(f"{pad}}}")
    return lines


def cell_lines(library: Library, cell: Cell):
    lines = [f"{INDENT}cell ({cell.name}) {{"]
    if cell.area is not None:
        lines.append(f"{INDENT * 2}area : {format_number(cell.area)};")
    for name in ("pad_cell", "dont_touch", "dont_use"):
        if getattr(cell, name):
            lines.append(f"{INDENT * 2}{name} : true;")
    for pg_pin in cell.pg_pins:
        lines.append(f"{INDENT * 2}pg_pin ({pg_pin.name}) {{")
        if pg_pin.pg_type is not None:
            lines.append(f"{INDENT * 3}pg_type : {pg_pin.pg_type};")
        if pg_pin.voltage_name is not None:
            lines.append(f"{INDENT * 3}voltage_name : {quoted(pg_pin.voltage_name)};")
        lines.append(f"{INDENT * 2}}}")
    for pin in cell.pins:
        lines += pin_lines(library, cell, pin, 2)
    lines.append(f"{INDENT}}}")
    return lines


def attribute_group(kind, name, attributes):
    lines = [f"{INDENT}{kind} ({name}) {{"]
    lines += [f"{INDENT * 2}{key} : {format_value(value)};" for key, value in attributes.items()]
    lines.append(f"{INDENT}}}")
    return lines


def format_library(library: Library, generator) -> str:
    if not generator.strip():
        raise ValueError("the generator text is empty, and the file must name what wrote it")
    if "*/" in generator:
        raise ValueError("the generator text may not hold */, which would end its comment")
    missing = [name for name in REQUIRED_UNITS if name not in library.header]
    if missing:
        raise ValueError(f"library {library.name} gives no {' and no '.join(missing)}")
    lines = ["/*", *(f" {line}".rstrip() for line in generator.splitlines()), "*/", ""]
    lines.append(f"library ({library.name}) {{")

    # Write the header
    if library.comment is not None:
        lines.append(f"{INDENT}comment : {quoted(library.comment)};")
    for name, value in library.header.items():
        if isinstance(value, tuple):
            lines.append(f"{INDENT}{name} ({','.join(format_value(part) for part in value)});")
        else:
            lines.append(f"{INDENT}{name} : {format_value(value)};")
    for name, volts in library.voltage_map.items():
        lines.append(f"{INDENT}voltage_map ({name}, {format_number(volts)});")

    # Write the groups of the header
    for name, attributes in library.operating_conditions.items():
        lines += attribute_group("operating_conditions", name, attributes)
    for name, attributes in library.input_voltages.items():
        lines += attribute_group("input_voltage", name, attributes)
    for name, attributes in library.output_voltages.items():
        lines += attribute_group("output_voltage", name, attributes)
    for name, (variable_1, variable_2, index_1, index_2) in library.templates.items():
        lines += [f"{INDENT}lu_table_template ({name}) {{", f"{INDENT * 2}variable_1 : {variable_1};"]
        if variable_2 is not None:
            lines.append(f"{INDENT * 2}variable_2 : {variable_2};")
        if len(index_1):
            lines.append(f'{INDENT * 2}index_1 ("{format_list(index_1)}");')
        if len(index_2):
            lines.append(f'{INDENT * 2}index_2 ("{format_list(index_2)}");')
        lines.append(f"{INDENT}}}")

    # Write the cells
    for cell in library.cells:
        lines += cell_lines(library, cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(library: Library, path, generator) -> None:
    path = Path(path)

    # Delete the old file first, so that a failed run leaves no stale copy behind
    path.unlink(missing_ok=True)
    text = format_library(library, generator)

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
