"""Waveform end values against the I-V tables"""

import json
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ..ibis.parse import read_tables
from ..extract.ramp import load_line_end

# The check keeps its own bound and its own edge rule, so that a fault in the extraction's end
# figures cannot move both sides of the comparison alike.
END_SHARE = 0.02
EDGE_MODE = {"rising": "high", "falling": "low"}
WAVEFORMS_PER_EDGE = 2
TRANSISTOR_CACHE = Path("transistor") / "vt_tables"


class VtCheckError(Exception):
    pass


def fixture_name(waveform, column):
    return (f"[{waveform.edge.capitalize()} Waveform] into {waveform.r_fixture:g} ohm to "
            f"{waveform.v_fixture[column]:g} V")


def column_tables(tables, column, where):
    """Rows (mV) and one column's currents of every I-V table, as load_line_end takes them."""
    from .playback import PlaybackError, model_columns

    try:
        return model_columns(SimpleNamespace(tables=tables), column, where)
    except PlaybackError as error:
        raise VtCheckError(str(error)) from None


def end_entries(content, column, where, left_out=()):
    """Each written waveform's end value against the tables' load-line solution for the column.

    Only an edge that the pad file leaves out may be NA in the column.
    """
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
        if waveform.edge in left_out:
            if values is not None:
                raise VtCheckError(f"{where}: the pad file leaves the {waveform.edge} edge out at the {column} "
                                   f"column, but {label} holds it")
            continue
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
    if not entries:
        raise VtCheckError(f"{where}: every waveform is left out at the {column} column, so nothing can be judged")
    return entries


def dc_ends(entries, pad, corner, header, netlist_path, build, run_dir, session=None, osdi=()):
    """The transistor's operating point at the end of each waveform, from signoff's header and netlist.

    Each waveform's final OUT level drives the pad into its R_fixture to its V_fixture, with the
    enable taken from Liberty. The points are cached in the build folder under a key of contents.
    """
    from ..spice import cache, deck
    from . import playback
    from ..extract import sweep, transient

    enable = playback.liberty_enable(corner, pad)
    levels = {edge: sweep.mode_levels(pad, corner, mode, enable) for edge, mode in EDGE_MODE.items()}
    fixtures = [[entry["edge"], entry["r_fixture"], entry["v_fixture"]] for entry in entries]
    text = deck.render(pad, corner, str(netlist_path), f'.include "{header}"', deck.sweep_drive(),
                       enable_pin=enable["pin"])
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    (Path(run_dir) / "transistor.spice").write_text(text)
    key = playback.content_key("vt_tables DC ends", header, netlist_path, text, osdi, fixtures=fixtures,
                               levels=levels)
    folder = Path(build) / TRANSISTOR_CACHE
    hit = cache.load(folder, key)
    if hit is not None:
        ends = [float(value) for value in hit[0]["end_v"]]
        if len(ends) != len(entries):
            raise VtCheckError(f"{folder}/{key}.npz holds {len(ends)} operating points, not {len(entries)}")
        return ends, True
    own_session = session is None
    if own_session:
        from ..spice.session import Session

        session = Session(run_dir, f"vt_tables {corner.name}")
    session.load_osdi(osdi)
    session.load(text)
    ends = []
    node = deck.node(pad["pad"]).lower()
    for entry in entries:
        transient.set_fixture(session, entry["r_fixture"], entry["v_fixture"])
        transient.set_inputs(session, levels[entry["edge"]])
        ends.append(transient.pad_voltage(session, node, f"vt_tables {corner.name} {entry['waveform']}"))
    if own_session:
        session.close()
    cache.store(folder, key, {"end_v": np.array(ends)}, {"corner": corner.name, "ngspice": session.version})
    return ends, False


def end_record(content, column, where, left_out=()):
    """Every written waveform's end entry of a column and the worst end figure."""
    entries = end_entries(content, column, where, left_out)
    return {"column": column, "entries": entries, "left_out": sorted(left_out),
            "figures": {"end_excess": max(entry["end_excess"] for entry in entries)}}


def run(ibs_path, column, run_dir=None, left_out=()):
    """The end figure of one column: the worst over its waveforms, with every waveform's entry."""
    ibs_path = Path(ibs_path)
    if not ibs_path.is_file():
        raise VtCheckError(f"{ibs_path} does not exist; run the extraction first")
    record = end_record(read_tables(ibs_path), column, str(ibs_path), left_out)
    if run_dir is not None:
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        (Path(run_dir) / "vt_tables.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def dc_end_figures(entries, ends):
    """Each waveform's end against the transistor's own DC end, in units of 2 % of its DC range."""
    if len(ends) != len(entries):
        raise VtCheckError(f"{len(ends)} operating points for {len(entries)} waveforms")
    worst = 0.0
    for entry, end in zip(entries, ends):
        if not np.isfinite(end):
            raise VtCheckError(f"{entry['waveform']}: the transistor's DC end is not finite")
        dc_range = abs(end - entry["first_v"])
        entry["transistor_v"] = end
        entry["dc_end_excess"] = abs(entry["end_v"] - end) / (END_SHARE * dc_range) if dc_range > 0 else float("inf")
        worst = max(worst, entry["dc_end_excess"])
    return worst


def bench(corner_name, header, netlist_path, pad_path, build, run_dir, expect=None, session=None, osdi=()):
    """The corner's column: end figures against the file's I-V tables and the transistor, and the
    switching-coefficient model in each fixture against the extraction's own transient."""
    from ..kit import vt_settings
    from ..kit.corners import read_corners
    from ..spice.session import Session
    from ..extract import waveforms
    from . import vt_playback
    from .playback import bench_corner

    header, netlist_path, pad_path, build, run_dir = (
        Path(path).resolve() for path in (header, netlist_path, pad_path, build, run_dir))
    pad, corner = bench_corner(corner_name, pad_path, expect)
    ibs_path = build / "ibis" / f"{pad['cell'].lower()}.ibs"
    try:
        left_out = vt_settings.left_out_edges(pad, corner.name,
                                              [other.name for other in read_corners(pad_path).values()])
    except vt_settings.VtPlaybackError as error:
        raise VtCheckError(str(error)) from None
    if not ibs_path.is_file():
        raise VtCheckError(f"{ibs_path} does not exist; run the extraction first")
    content = read_tables(ibs_path)
    record = end_record(content, corner.column, str(ibs_path), left_out)
    own_session = session is None
    if own_session:
        session = Session(run_dir, f"vt_tables {corner.name}")
    ends, cached = dc_ends(record["entries"], pad, corner, header, netlist_path, build, run_dir, session, osdi)
    record["figures"]["dc_end_excess"] = dc_end_figures(record["entries"], ends)
    record["transistor_cached"] = cached

    # play the written column back into each fixture
    started = time.monotonic()
    names = [f"{edge}_{fixture}" for edge in EDGE_MODE if edge not in left_out for fixture in ("gnd", "vcc")]
    try:
        simulated = waveforms.read_simulated(build / "extract" / pad["cell"] / f"{corner.name}{waveforms.SIMULATED_SUFFIX}",
                                             names)
        fixtures, sines = vt_playback.fixture_figures(content, corner.column, simulated, session, run_dir,
                                                      str(ibs_path), left_out)
    except (waveforms.WaveformError, vt_settings.VtPlaybackError) as error:
        raise VtCheckError(str(error)) from None
    if own_session:
        session.close()
    record["fixtures"] = fixtures
    record["worst_sine"] = sines
    record["figures"]["fixture_excess"] = max(entry["fixture_excess"] for entry in fixtures)
    record["seconds"] = {"fixtures": time.monotonic() - started}
    (run_dir / "vt_tables.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def summary_lines(record, corner_name):
    """Lines of text for every waveform's ends, every fixture of the model and every edge left out."""
    state = "read from the cache" if record["transistor_cached"] else "simulated"
    lines = [f"vt_tables {corner_name}: the transistor's DC ends were {state}"]
    for entry in record["entries"]:
        lines.append(f"vt_tables {corner_name} {entry['waveform']}: starts {entry['first_v']:.4f} V, ends "
                     f"{entry['end_v']:.4f} V, tables {entry['tables_v']:.4f} V, transistor {entry['transistor_v']:.4f} V")
    for entry in record["fixtures"]:
        where = f"worst at {entry['worst_at_ns']:.3f} ns" if "worst_at_ns" in entry else entry["problem"]
        lines.append(f"vt_tables {corner_name} model into the {entry['waveform']} fixture: "
                     f"{entry['fixture_excess']:.3f} of 1 % of the {entry['swing_v']:.4f} V swing, {where}")
    for edge in record.get("left_out", []):
        lines.append(f"vt_tables {corner_name}: the {edge} edge is left out of the file at this corner and stands "
                     f"in signoff/pending, so it is not judged")
    return lines
