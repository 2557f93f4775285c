"""Written Liberty tables against the kit's own"""

import math
from pathlib import Path

from ..liberty.parse import LibertyParseError, capacitance_scale, read_library, time_scale
from ..liberty.table import OutsideGrid, interpolate

TIMING_TYPES = ("combinational", "three_state_enable")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The netlist has no parasitics, so a corner's median relative error may reach this share
MEDIAN_LIMIT = 0.25


class KitTablesError(Exception):
    pass


def median(values):
    """Median of the values; an even count takes the mean of the middle two."""
    ordered = sorted(values)
    if not ordered:
        raise KitTablesError("no entry to take a median of")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def timings_of(library, cell_name):
    """(pin, related pin, timing type) -> timing of a cell, for the compared timing types."""
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        return None
    found = {}
    for pin in cells[cell_name].pins:
        for timing in pin.timings:
            if timing.timing_type in TIMING_TYPES:
                found[(pin.name, timing.related_pin, timing.timing_type)] = timing
    return found


def scales(library, path):
    try:
        return time_scale(library), capacitance_scale(library)
    except (LibertyParseError, ValueError) as error:
        raise KitTablesError(f"{path}: {error}") from None


def compare_tables(written, kit, written_scales, kit_scales):
    """Every kit entry inside the written grid with the written table interpolated there.

    Returns (entries, outside): each entry holds the kit's indices in ns and pF, both values in ns and
    the relative error; each outside entry holds the indices that lie past the written grid.
    """
    entries, outside = [], []
    time_ratio = kit_scales[0] / written_scales[0]
    load_ratio = kit_scales[1] / written_scales[1]
    for row, transition in enumerate(kit.index_1):
        for column, load in enumerate(kit.index_2):
            kit_value = float(kit.values[row][column])
            x1, x2 = transition * time_ratio, load * load_ratio
            try:
                value = interpolate(written, x1, x2)
            except OutsideGrid:
                outside.append({"transition": x1, "load": x2})
                continue
            kit_ns = kit_value * kit_scales[0] * 1e9
            written_ns = value * written_scales[0] * 1e9
            error = abs(written_ns - kit_ns) / abs(kit_ns) if kit_ns else math.inf
            entries.append({"transition": x1, "load": x2, "kit_ns": kit_ns, "written_ns": written_ns,
                            "error": error})
    return entries, outside


def compare(written_path, kit_path):
    """Per cell and arc the kit entries compared, with their median and worst, and the corner's median."""
    libraries = {}
    for label, path in (("written", written_path), ("kit", kit_path)):
        if not Path(path).is_file():
            raise KitTablesError(f"the {label} library {path} does not exist")
        try:
            libraries[label] = read_library(path)
        except LibertyParseError as error:
            raise KitTablesError(f"the {label} library cannot be read: {error}") from None
    written_scales = scales(libraries["written"], written_path)
    kit_scales = scales(libraries["kit"], kit_path)

    arcs = []
    for cell in libraries["written"].cells:
        kit_timings = timings_of(libraries["kit"], cell.name)
        if kit_timings is None:
            arcs.append({"cell": cell.name, "missing": "the kit's library has no such cell"})
            continue
        for (pin, related, timing_type), timing in timings_of(libraries["written"], cell.name).items():
            kit_timing = kit_timings.get((pin, related, timing_type))
            arc = {"cell": cell.name, "pin": pin, "related": related, "type": timing_type, "tables": {}}
            if kit_timing is None:
                arc["missing"] = "the kit's library has no such arc"
                arcs.append(arc)
                continue
            for name in TABLES:
                if name not in timing.tables or name not in kit_timing.tables:
                    raise KitTablesError(f"{cell.name} {related} to {pin} ({timing_type}): the "
                                         f"{'written' if name not in timing.tables else 'kit'} library has no {name}")
                entries, outside = compare_tables(timing.tables[name], kit_timing.tables[name], written_scales,
                                                  kit_scales)
                arc["tables"][name] = {"entries": entries, "outside": outside}
            errors = [entry["error"] for table in arc["tables"].values() for entry in table["entries"]]
            if errors:
                arc["median"] = median(errors)
                worst = max(((name, entry) for name, table in arc["tables"].items() for entry in table["entries"]),
                            key=lambda pair: pair[1]["error"])
                arc["worst"] = dict(worst[1], table=worst[0])
            arcs.append(arc)
    errors = [entry["error"] for arc in arcs for table in arc.get("tables", {}).values() for entry in table["entries"]]
    if not errors:
        raise KitTablesError(f"no kit entry of {kit_path} lies inside the grids of {written_path}")
    return {"written": str(written_path), "kit": str(kit_path), "arcs": arcs, "median": median(errors),
            "entries": len(errors), "outside": sum(len(table["outside"]) for arc in arcs
                                                  for table in arc.get("tables", {}).values()),
            "limit": MEDIAN_LIMIT}


def summary_lines(record, corner):
    """Printable lines: per cell and arc the median and worst error, entries left outside, and the verdict."""
    lines = []
    for arc in record["arcs"]:
        if "missing" in arc:
            lines.append(f"{corner} {arc['cell']} {arc.get('related', '')} {arc.get('pin', '')}: {arc['missing']}")
            continue
        name = f"{corner} {arc['cell']} {arc['related']} to {arc['pin']} ({arc['type']})"
        if "median" not in arc:
            lines.append(f"{name}: no kit entry inside the written grid")
        else:
            worst = arc["worst"]
            lines.append(f"{name}: median {100 * arc['median']:.1f} %, worst {100 * worst['error']:.1f} % "
                         f"({worst['table']} at {worst['transition']:g} ns and {worst['load']:g} pF: written "
                         f"{worst['written_ns']:.4f} ns, kit {worst['kit_ns']:.4f} ns)")
        for table, entry in arc["tables"].items():
            for point in entry["outside"]:
                lines.append(f"{name}: kit {table} entry at {point['transition']:g} ns and {point['load']:g} pF lies "
                             f"outside the written grid and is not compared")
    lines.append(f"{corner}: median {100 * record['median']:.1f} % over {record['entries']} kit entries "
                 f"(limit {100 * record['limit']:g} %), {record['outside']} outside the written grids")
    return lines
