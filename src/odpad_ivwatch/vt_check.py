"""Waveform end values against the I-V tables"""

import json
from pathlib import Path

import numpy as np

from .ibis.parse import read_tables
from .ramp import load_line_end
from .subtract import KEYWORDS

# The check keeps its own bound and its own edge rule, so that a fault in the extraction's end
# figures cannot move both sides of the comparison alike.
END_SHARE = 0.02
EDGE_MODE = {"rising": "high", "falling": "low"}
WAVEFORMS_PER_EDGE = 2
TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")


class VtCheckError(Exception):
    pass


def fixture_name(waveform, column):
    return (f"[{waveform.edge.capitalize()} Waveform] into {waveform.r_fixture:g} ohm to "
            f"{waveform.v_fixture[column]:g} V")


def column_tables(tables, column, where):
    """Rows (mV) and one column's currents of every I-V table, as load_line_end takes them."""
    found = {table.keyword: table for table in tables}
    result = {}
    for name in TABLES:
        keyword = KEYWORDS[name]
        if keyword not in found:
            raise VtCheckError(f"{where}: [{keyword}] is missing")
        values = found[keyword].columns.get(column)
        if values is None or np.any(np.isnan(values)):
            raise VtCheckError(f"{where}: [{keyword}] has no complete {column} column")
        result[name] = (np.asarray(found[keyword].voltage_mv, dtype=np.int64), np.asarray(values, dtype=float))
    return result


def end_entries(content, column, where):
    """Each waveform's end value against the tables' load-line solution for the column."""
    counts = {edge: 0 for edge in EDGE_MODE}
    for waveform in content["waveforms"]:
        if waveform.edge not in counts:
            raise VtCheckError(f"{where}: a waveform of edge {waveform.edge!r}")
        counts[waveform.edge] += 1
    for edge, count in counts.items():
        if count != WAVEFORMS_PER_EDGE:
            raise VtCheckError(f"{where}: {count} [{edge.capitalize()} Waveform] blocks, not {WAVEFORMS_PER_EDGE}")
    vcc = content["voltage_range"][column]
    if not np.isfinite(vcc):
        raise VtCheckError(f"{where}: [Voltage Range] gives no {column} value")
    tables = column_tables(content["tables"], column, where)
    entries = []
    for waveform in content["waveforms"]:
        values = waveform.columns.get(column)
        label = fixture_name(waveform, column)
        if values is None:
            raise VtCheckError(f"{where}: {label} has no {column} column; the waveform was left out")
        values = np.asarray(values, dtype=float)
        first, last = float(values[0]), float(values[-1])
        dc_range = abs(last - first)
        solved = load_line_end(tables, round(vcc * 1000), EDGE_MODE[waveform.edge], waveform.r_fixture,
                               waveform.v_fixture[column])
        figure = abs(solved - last) / (END_SHARE * dc_range) if dc_range > 0 else float("inf")
        entries.append({"waveform": label, "edge": waveform.edge, "r_fixture": waveform.r_fixture,
                        "v_fixture": waveform.v_fixture[column], "first_v": first, "end_v": last,
                        "tables_v": solved, "end_excess": figure})
    return entries


def run(ibs_path, column, run_dir=None):
    """The end figure of one column: the worst over its waveforms, with every waveform's entry."""
    ibs_path = Path(ibs_path)
    if not ibs_path.is_file():
        raise VtCheckError(f"{ibs_path} does not exist; run the extraction first")
    content = read_tables(ibs_path)
    entries = end_entries(content, column, str(ibs_path))
    record = {"column": column, "entries": entries,
              "figures": {"end_excess": max(entry["end_excess"] for entry in entries)}}
    if run_dir is not None:
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        (Path(run_dir) / "vt_tables.json").write_text(json.dumps(record, indent=1) + "\n")
    return record
