"""IBIS model data."""

from dataclasses import dataclass

import numpy as np


@dataclass
class IbisTable:
    keyword: str
    voltage_mv: np.ndarray
    # nan marks an NA row, None an NA column
    columns: dict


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


CORNERS = ("typ", "min", "max")
TABLE_KEYWORDS = ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp")
MAX_TABLE_ROWS = 100
MAX_LINE_LENGTH = 80
