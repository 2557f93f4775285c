"""Liberty library data."""

from dataclasses import dataclass, field

import numpy as np

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Table:
    # index_1 is the input transition and index_2 the output load. An absent index counts as one
    # point, so a table on index_1 alone has one column and a scalar table is 1x1.
    index_1: list[float]
    index_2: list[float]
    values: np.ndarray
    template: str


@dataclass
class Timing:
    related_pin: str
    timing_type: str | None
    timing_sense: str | None
    # Liberty's own table names, as in TABLE_NAMES
    tables: dict = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    is_pad: bool = False
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    input_voltage: str | None = None
    output_voltage: str | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timings: list[Timing] = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list[PgPin]
    pins: list[Pin]
    pad_cell: bool = True
    dont_touch: bool = True
    dont_use: bool = True


@dataclass
class Library:
    name: str
    comment: str | None
    # simple attributes by name, and capacitive_load_unit as (1.0, "pf")
    header: dict
    # supply name -> volts
    voltage_map: dict
    # group name -> {attribute: value}, as are input_voltages and output_voltages
    operating_conditions: dict
    # name -> (variable_1, variable_2, index_1, index_2), with None and [] for an absent axis
    templates: dict
    input_voltages: dict
    output_voltages: dict
    cells: list[Cell]


def cell_named(library: Library, name) -> Cell:
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise KeyError(f"library {library.name} holds no cell {name}")


def pin_named(cell: Cell, name) -> Pin:
    for pin in cell.pins:
        if pin.name == name:
            return pin
    raise KeyError(f"cell {cell.name} has no pin {name}")


def table_shape(index_1, index_2):
    return (max(len(index_1), 1), max(len(index_2), 1))
