"""I-V table plots"""

import zipfile
from pathlib import Path

import numpy as np

from ..extract.subtract import KEYWORDS, VCC_RELATIVE, SubtractError, checked_modes, tables_of
from ..extract.sweep import MODES
from ..extract.tables import MODE_TABLES, coordinate, interpolate
from ..verify.playback import PlaybackError, model_columns

CARRIER = {"pulldown": "low", "pullup": "high", "gnd_clamp": "z", "power_clamp": "z"}
SCALES = ("linear", "log")
FLOOR_A = 1e-12
FIGURE_SIZE = (7.0, 5.0)
DPI = 100


class PlotError(Exception):
    pass


def pad_tables(modes):
    """The checked modes and the tables they carry."""
    try:
        modes = checked_modes(modes, "plots")
    except SubtractError as error:
        raise PlotError(str(error)) from None
    return modes, tables_of(modes)


def open_arrays(path, what, remedy):
    """The named arrays of an npz file that a bench kept, or a PlotError that says why not."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist; {remedy}")
    try:
        arrays = np.load(path)
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise PlotError(f"{path} cannot be read as {what}: {error}") from None
    if not isinstance(arrays, np.lib.npyio.NpzFile):
        raise PlotError(f"{path} holds one array, not {what} of named arrays")
    return arrays


def read_unseen(path, modes=MODES, prefix=""):
    """Pad voltages (mV) and transistor currents (A) of every mode of the pad from a playback run.

    A run of several models keeps each model's arrays under its figure prefix, as in vddio_z_mv.
    """
    modes, _ = pad_tables(modes)
    arrays = open_arrays(path, "a playback record", "run the playback first")
    with arrays:
        names = set(arrays.files)
        foreign = [mode for mode in MODES if mode not in modes and f"{prefix}{mode}_mv" in names]
        if foreign:
            raise PlotError(f"{path} holds {' and '.join(foreign)} points, which an input pad does not have")
        unseen = {}
        for mode in modes:
            missing = [name for name in (f"{prefix}{mode}_mv", f"{prefix}{mode}_a") if name not in names]
            if missing:
                raise PlotError(f"{path} has no {' or '.join(missing)} array")
            try:
                pad_mv = np.asarray(arrays[f"{prefix}{mode}_mv"], dtype=float)
                current = np.asarray(arrays[f"{prefix}{mode}_a"], dtype=float)
            except (OSError, ValueError, TypeError, zipfile.BadZipFile) as error:
                raise PlotError(f"{path}: the {mode} arrays cannot be read: {error}") from None
            if pad_mv.ndim != 1 or current.ndim != 1:
                raise PlotError(f"{path}: {mode}_mv and {mode}_a must be flat arrays")
            if pad_mv.size != current.size:
                raise PlotError(f"{path}: {mode}_mv holds {pad_mv.size} values but {mode}_a holds {current.size}")
            unseen[mode] = (pad_mv, current)
    return unseen


def written_tables(model, column, modes=MODES):
    """Rows (mV) and one column's currents of every table of a written model; an input pad has the clamps alone."""
    _, names = pad_tables(modes)
    found = {table.keyword: table for table in model.tables}
    foreign = [keyword for keyword in found if keyword not in {KEYWORDS[name] for name in names}]
    if foreign:
        raise PlotError(f"the model: [{'], ['.join(foreign)}] is not a table of the modes {', '.join(modes)}")
    try:
        return model_columns(model, column, "the model", names)
    except PlaybackError as error:
        raise PlotError(str(error)) from None


def unseen_in_table_terms(model_tables, column, vc_mv, unseen, modes=MODES):
    """Each table's share of the transistor current at the unseen points, on the table's own axis.

    The written rows of the other tables of the carrying mode are taken away, so a point shows
    what the table would have to hold for the summed model to meet the transistor there.
    """
    _, names = pad_tables(modes)
    missing = [KEYWORDS[table] for table in names if table not in model_tables]
    if missing:
        raise PlotError(f"the {column} column has no written [{'], ['.join(missing)}] table")

    result = {}
    for table in names:
        mode = CARRIER[table]
        if mode not in unseen:
            raise PlotError(f"the {column} playback has no {mode} points")
        pad_mv, current = (np.asarray(array, dtype=float) for array in unseen[mode])
        if pad_mv.shape != current.shape:
            raise PlotError(f"the {column} playback holds {pad_mv.size} {mode} voltages "
                            f"but {current.size} currents")
        if not (np.all(np.isfinite(pad_mv)) and np.all(np.isfinite(current))):
            raise PlotError(f"the {column} playback has a value in its {mode} points that is not a number")

        # take away the other tables of the mode
        share = current.copy()
        for other in MODE_TABLES[mode]:
            if other == table:
                continue
            rows_mv, values = model_tables[other]
            share -= interpolate(rows_mv, values, coordinate(other, vc_mv, pad_mv), "slope")

        # keep the clamp's side of 0 V and the written axis
        x_mv = coordinate(table, vc_mv, pad_mv)
        rows_mv = model_tables[table][0]
        keep = (x_mv >= rows_mv[0]) & (x_mv <= rows_mv[-1])
        if table == "gnd_clamp":
            keep &= pad_mv <= 0
        elif table == "power_clamp":
            keep &= pad_mv >= 0
        order = np.argsort(x_mv[keep], kind="stable")
        result[table] = (x_mv[keep][order], share[keep][order])
    return result


def shown(current, scale):
    """Signed currents on the linear scale, magnitudes floored at 1 pA on the log scale."""
    current = np.asarray(current, dtype=float)
    if scale == "log":
        return np.maximum(np.abs(current), FLOOR_A)
    return current


def draw(path, table, column, corner, vc_mv, scale, written, grid, points):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D

    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    # draw the three sets
    rows_mv, values = written
    axes.plot(rows_mv / 1000, shown(values, scale), "-o", markersize=3, linewidth=1,
              label=f"written rows ({len(rows_mv)})")
    axes.plot(grid.voltage_mv / 1000, shown(grid.current, scale), ".", markersize=2, color="tab:gray",
              label=f"grid points ({len(grid.voltage_mv)})")
    handles, labels = axes.get_legend_handles_labels()
    if points is None:
        handles.append(Line2D([], [], linestyle="none", marker="x", color="tab:red"))
        labels.append("no playback run")
    else:
        x_mv, share = points
        (line,) = axes.plot(x_mv / 1000, shown(share, scale), "x", markersize=5, color="tab:red")
        handles.append(line)
        labels.append(f"unseen points ({len(x_mv)})")

    # label the axes
    if scale == "log":
        axes.set_yscale("log")
        axes.set_ylabel("|I| [A]")
    else:
        axes.set_ylabel("I [A]")
    axes.set_xlabel("Vcc - V (pad) [V]" if table in VCC_RELATIVE else "V (pad) [V]")
    axes.set_title(f"[{KEYWORDS[table]}] {corner} ({column}), Vcc {vc_mv / 1000:.2f} V")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(handles, labels, loc="best", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, format="png")


def write_plots(model, columns, grid_tables, unseen, out_dir, modes=MODES):
    """One PNG for every table of the pad's modes, corner and scale; return the paths written."""
    out_dir = Path(out_dir)
    modes, names = pad_tables(modes)

    # gather every set before anything is drawn
    plans = []
    for column, (corner, vc_mv) in columns.items():
        written = written_tables(model, column, modes)
        if column not in grid_tables:
            raise PlotError(f"no grid tables were given for the {column} column ({corner})")
        points = None
        if column in unseen:
            points = unseen_in_table_terms(written, column, vc_mv, unseen[column], modes)
        for table in names:
            if table not in grid_tables[column]:
                raise PlotError(f"the {column} grid ({corner}) has no {table} table")
            plans.append((table, column, corner, vc_mv, written[table], grid_tables[column][table],
                          None if points is None else points[table]))

    # draw both scales of every table
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for table, column, corner, vc_mv, written, grid, points in plans:
        for scale in SCALES:
            path = out_dir / f"{table}_{corner}_{scale}.png"
            draw(path, table, column, corner, vc_mv, scale, written, grid, points)
            paths.append(path)
    return paths


# ---- V-t playback

PLAYBACK_SIZE = (9.0, 4.0)
PLAYBACK_EDGES = ("rising", "falling")
PLAYBACK_SIDES = {"transistor": ("transistor", "black"), "model": ("written model", "tab:blue"),
                  "pybis2spice": ("pybis2spice", "tab:orange")}


def read_playback_arrays(path):
    """Time (s) and pad voltage of each edge and side kept by the V-t playback bench; a side may be absent."""
    arrays = open_arrays(path, "V-t playback waveforms", "run ivwatch vt first")
    found = {}
    with arrays:
        for edge in PLAYBACK_EDGES:
            for side in PLAYBACK_SIDES:
                names = [f"{edge}_{side}_s", f"{edge}_{side}_v"]
                missing = [name for name in names if name not in arrays.files]
                if len(missing) == len(names) and side != "transistor":
                    continue
                if missing:
                    raise PlotError(f"{path} has no {' or '.join(missing)} array")
                time_s, voltage = (np.asarray(arrays[name], dtype=float) for name in names)
                if time_s.ndim != 1 or time_s.shape != voltage.shape or time_s.size < 2:
                    raise PlotError(f"{path}: {names[0]} and {names[1]} are not one waveform")
                found[(edge, side)] = (time_s, voltage)
    return found


def write_vt_playback(arrays_path, out_path, cell, corner, load, window_ns, generator=None):
    """Two panels, rising and falling, of the transistor, the written model and pybis2spice into one load.

    generator, when given, is kept in the PNG's Description as the command that drew it.
    """
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D

    waveforms = read_playback_arrays(arrays_path)
    figure = Figure(figsize=PLAYBACK_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, len(PLAYBACK_EDGES), sharey=True)

    # draw each edge, naming a side that has no waveform in the legend
    for axes, edge in zip(panels, PLAYBACK_EDGES):
        handles, labels = [], []
        for side, (label, color) in PLAYBACK_SIDES.items():
            if (edge, side) in waveforms:
                time_s, voltage = waveforms[(edge, side)]
                (line,) = axes.plot(time_s * 1e9, voltage, color=color, linewidth=1.2 if side == "transistor" else 1)
                handles.append(line)
                labels.append(label)
            else:
                handles.append(Line2D([], [], color=color, linestyle=":"))
                labels.append(f"{label}: no waveform")
        axes.set_xlim(0, window_ns)
        axes.set_xlabel("time from time zero [ns]")
        axes.set_title(edge)
        axes.grid(True, linewidth=0.3)
        axes.legend(handles, labels, loc="best", fontsize="small")
    panels[0].set_ylabel("V (pad) [V]")

    # name the pad, corner and load
    figure.suptitle(f"{cell} V-t playback at {corner}, into {load}")
    figure.tight_layout()
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Title": f"{cell} V-t playback at {corner}"}
    if generator:
        metadata["Description"] = f"Generated by {generator} from {arrays_path}"
    figure.savefig(out_path, format="png", metadata=metadata)
    return out_path
