"""Liberty library of the characterised pads"""

import re
from pathlib import Path

import numpy as np

from ..kit import kits
from ..liberty.model import Cell, Library, PgPin, Pin, Table, Timing
from ..liberty.parse import read_library
from .characterise import CharacteriseError, capacitance_pins, cell_arcs

# Liberty's own names for the four tables, and where each sits among the measured figures
FIGURES = {"cell_rise": 0, "rise_transition": 1, "cell_fall": 2, "fall_transition": 3}
HEADER_COPIED = ("nom_process", "nom_temperature", "nom_voltage")


def lef_areas(path):
    """Area in square micrometres of every macro of a LEF file, from its SIZE."""
    path = kits.expand(path)
    if not Path(path).is_file():
        raise CharacteriseError(f"the LEF file {path} does not exist")
    areas = {}
    macro = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[macro] = float(words[1]) * float(words[3].rstrip(";"))
        elif macro and words[:2] == ["END", macro]:
            macro = None
    return areas


def template_name(index_1, index_2, names):
    """One template name for each pair of grids."""
    key = (tuple(index_1), tuple(index_2))
    if key not in names:
        names[key] = f"delay_template_{len(index_1)}x{len(index_2)}_{len(names) + 1}"
    return names[key]


def pad_pins(cell, settings, results, templates):
    """The signal pins of one cell with their capacitances and timing groups."""
    pins = settings["pins"]
    groups = settings["voltage_groups"]
    supplies = settings["supplies"]
    kind = cell["kind"]
    capacitances = {pin: float(np.mean(values)) * 1e12 for pin, values in results["capacitances"].items()}
    timings = {}
    for arc in cell_arcs(cell, settings):
        figures = results["arcs"][arc["name"]]
        tables = {}
        for name, position in FIGURES.items():
            values = np.array([[figures[(transition, load)][position] * 1e9 for load in arc["loads"]]
                               for transition in arc["transitions"]])
            tables[name] = Table(list(arc["transitions"]), list(arc["loads"]), values,
                                 template_name(arc["transitions"], arc["loads"], templates))
        timings.setdefault(arc["pin"], []).append(
            Timing(arc["related"], arc["type"], "positive_unate", {name: tables[name] for name in
                                                                  ("cell_rise", "rise_transition", "cell_fall",
                                                                   "fall_transition")}))

    def core_pin(name, direction):
        return Pin(name, direction, related_power_pin=supplies["core"], related_ground_pin=supplies["core_ground"],
                   input_voltage=groups["core"] if direction == "input" else None,
                   output_voltage=groups["core"] if direction == "output" else None,
                   capacitance=capacitances.get(name) if direction == "input" else None)

    written = []
    if kind in ("out", "triout", "inout"):
        written.append(core_pin(pins["data"], "input"))
    if kind in ("triout", "inout"):
        written.append(core_pin(pins["enable"], "input"))
    direction = {"in": "input", "out": "output", "triout": "output", "inout": "inout"}[kind]
    pad = Pin(pins["pad"], direction, is_pad=True, related_power_pin=supplies["pad"],
              related_ground_pin=supplies["pad_ground"],
              input_voltage=groups["pad"] if direction in ("input", "inout") else None,
              output_voltage=groups["pad"] if direction in ("output", "inout") else None,
              capacitance=capacitances.get(pins["pad"]), timings=timings.get(pins["pad"], []))
    if kind != "in":
        pad.function = pins["data"]
    if kind in ("triout", "inout"):
        pad.three_state = f"!{pins['enable']}"
    written.append(pad)
    if kind in ("in", "inout"):
        output = core_pin(pins["output"], "output")
        output.function = pins["pad"]
        output.timings = timings.get(pins["output"], [])
        written.append(output)
    missing = [pin for pin in capacitance_pins(cell, settings) if pin not in capacitances]
    if missing:
        raise CharacteriseError(f"{cell['name']}: no capacitance of {', '.join(missing)}")
    return written


def kit_header(path):
    """The corner's supplies, temperature, operating conditions and voltage groups from the kit's library."""
    kit_library = read_library(path)
    header = {name: kit_library.header[name] for name in HEADER_COPIED if name in kit_library.header}
    return kit_library, header


def library(kit, settings, corner, cells, results, name):
    """The Liberty library of one corner."""
    kit_library, copied = kit_header(corner.liberty)
    areas = lef_areas(settings["lef"])
    header = {
        "delay_model": "table_lookup",
        "time_unit": "1ns",
        "voltage_unit": "1V",
        "current_unit": kit_library.header.get("current_unit", "1uA"),
        "leakage_power_unit": kit_library.header.get("leakage_power_unit", "1pW"),
        "pulling_resistance_unit": "1kohm",
        "capacitive_load_unit": (1, "pf"),
        "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
        "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
        "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
        "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90,
        "slew_derate_from_library": 1,
        **copied,
    }
    supplies = settings["supplies"]
    templates = {}
    written = []
    for cell in cells:
        if cell["name"] not in areas:
            raise CharacteriseError(f"the LEF file {settings['lef']} has no macro {cell['name']}")
        pg_pins = [PgPin(supplies["pad"], "primary_power", supplies["pad"]),
                   PgPin(supplies["pad_ground"], "primary_ground", supplies["pad_ground"]),
                   PgPin(supplies["core"], "primary_power", supplies["core"]),
                   PgPin(supplies["core_ground"], "primary_ground", supplies["core_ground"])]
        written.append(Cell(cell["name"], areas[cell["name"]], pg_pins,
                            pad_pins(cell, settings, results[cell["name"]], templates)))
    voltage_map = {supply: corner.supplies_mv[supply] / 1000 for supply in
                   (supplies["core"], supplies["pad"], supplies["pad_ground"], supplies["core_ground"])}
    template_groups = {template: ("input_net_transition", "total_output_net_capacitance", list(grid[0]), list(grid[1]))
                       for grid, template in templates.items()}
    operating = {name: dict(values) for name, values in kit_library.operating_conditions.items()}
    if len(operating) != 1:
        raise CharacteriseError(f"{corner.liberty} has {len(operating)} operating_conditions groups, not one")
    return Library(name, f"characterised by odpad_ivwatch at {corner.name}", header, voltage_map,
                   {re.sub(r"\W", "_", name): values for name, values in operating.items()}, template_groups,
                   dict(kit_library.input_voltages), dict(kit_library.output_voltages), written)
