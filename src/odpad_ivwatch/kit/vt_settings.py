"""The pad file's [vt_playback] table"""

import math

EDGES = ("rising", "falling")
LOAD_KEYS = {"name", "r_ohm", "vc_share", "c_pf", "z0_ohm", "delay_ns"}


class VtPlaybackError(Exception):
    pass


def read_loads(pad):
    """The [vt_playback] loads of a pad file, each checked for known keys and positive numbers."""
    settings = pad.get("vt_playback")
    if not isinstance(settings, dict):
        raise VtPlaybackError("the pad file has no [vt_playback] table")
    loads = settings.get("loads")
    if not isinstance(loads, list) or not loads:
        raise VtPlaybackError("the pad file's [vt_playback] table gives no loads")
    checked = []
    for index, load in enumerate(loads, start=1):
        if not isinstance(load, dict):
            raise VtPlaybackError(f"[vt_playback] load {index} is not a table")
        name = load.get("name")
        label = f"[vt_playback] load {index} ({name})" if name else f"[vt_playback] load {index}"
        unknown = sorted(set(load) - LOAD_KEYS)
        if unknown:
            raise VtPlaybackError(f"{label}: unknown key {', '.join(unknown)}")
        if not isinstance(name, str) or not name.strip():
            raise VtPlaybackError(f"{label}: a load needs a name")
        values = {}
        for key in sorted(set(load) - {"name"}):
            value = load[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VtPlaybackError(f"{label}: {key} is not a number: {value!r}")
            if value < 0 or (value == 0 and key != "vc_share"):
                raise VtPlaybackError(f"{label}: {key} must be positive, not {value}")
            values[key] = float(value)
        if ("z0_ohm" in values) != ("delay_ns" in values):
            raise VtPlaybackError(f"{label}: a line needs both z0_ohm and delay_ns")
        if "vc_share" in values and "r_ohm" not in values:
            raise VtPlaybackError(f"{label}: vc_share needs r_ohm")
        if values.get("vc_share", 0.0) > 1:
            raise VtPlaybackError(f"{label}: vc_share is a share of Vcc from 0 to 1, not {values['vc_share']}")
        if not {"r_ohm", "c_pf"} & set(values):
            raise VtPlaybackError(f"{label}: a load needs r_ohm or c_pf at its end")
        checked.append(dict(values, name=name.strip()))
    names = [load["name"] for load in checked]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise VtPlaybackError(f"[vt_playback] more than one load is named {', '.join(repeated)}")
    return checked


def outside_load(pad, loads):
    """Index of the load that pybis2spice's subcircuit runs into, named by [vt_playback] pybis2spice_load."""
    name = (pad.get("vt_playback") or {}).get("pybis2spice_load")
    matches = [index for index, load in enumerate(loads) if load["name"] == name]
    if len(matches) != 1:
        raise VtPlaybackError(f"the pad file's [vt_playback] pybis2spice_load {name!r} names none of its loads")
    return matches[0]


def declared_left_out(pad, corner_names):
    """Edges that the pad file leaves out of the written waveforms at a corner, with their timing figures.

    Only a miss may be left out, so each entry carries its measured timing figure above the bound.
    """
    entries = (pad.get("vt_playback") or {}).get("left_out", [])
    if not isinstance(entries, list):
        raise VtPlaybackError("the pad file's [vt_playback] left_out is not a list")
    found = {}
    for index, entry in enumerate(entries, start=1):
        label = f"[vt_playback] left_out entry {index}"
        if not isinstance(entry, dict) or set(entry) != {"corner", "edge", "timing_excess"}:
            raise VtPlaybackError(f"{label} needs exactly corner, edge and timing_excess")
        corner, edge, figure = entry["corner"], entry["edge"], entry["timing_excess"]
        if corner not in corner_names:
            raise VtPlaybackError(f"{label}: {corner!r} is not a corner of the pad")
        if edge not in EDGES:
            raise VtPlaybackError(f"{label}: {edge!r} is not an edge")
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not figure > 1.0:
            raise VtPlaybackError(f"{label}: only a miss is left out, and a timing_excess of {figure!r} is none")
        if (corner, edge) in found:
            raise VtPlaybackError(f"{label}: {corner} {edge} is left out twice")
        found[(corner, edge)] = float(figure)
    return found


def excluded_columns(pad, columns):
    """The reason each left-out edge gives for its column, keyed by (column, edge), for the V-t tables."""
    names = {corner.name: column for column, corner in columns.items()}
    return {(names[corner], edge): f"its V-t playback missed vt_timing with {figure:g}; it stands in signoff/pending"
            for (corner, edge), figure in declared_left_out(pad, list(names)).items()}


def left_out_edges(pad, corner_name, corner_names):
    return {edge for (corner, edge) in declared_left_out(pad, corner_names) if corner == corner_name}


def read_window(pad, corner):
    """Window and step limit of the playback transients at a corner, in seconds."""
    settings = pad.get("vt_playback") or {}
    windows = settings.get("window_ns")
    if not isinstance(windows, dict) or corner.name not in windows:
        raise VtPlaybackError(f"the pad file's [vt_playback] window_ns gives no window for corner {corner.name}")
    found = {}
    for key, value in (("window_ns", windows[corner.name]), ("step_ps", settings.get("step_ps"))):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise VtPlaybackError(f"the pad file's [vt_playback] {key} must be a positive number, not {value!r}")
        found[key] = float(value)
    return found["window_ns"] * 1e-9, found["step_ps"] * 1e-12
