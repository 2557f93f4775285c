"""pybis2spice as an outside client"""

import contextlib
import io
from pathlib import Path

from ..kit.vt_settings import EDGES
from ..spice.loads import load_elements
from .model_run import compare, run_model

CORNER_NAMES = {"typ": "Typical", "min": "WeakSlow", "max": "FastStrong"}
TRIGGER_V = {"rising": 1.0, "falling": 0.0}

# What the converter does on its own, named beside its figure
CHOICES = (
    "it adds a package of 1 nH, 0.1 pF and 10 mohm where the file gives zero, and its pin is read "
    "behind that package",
    "it subtracts the clamp tables from [Pullup] and [Pulldown] a second time before it solves its "
    "coefficients, although the file's tables hold no clamp current",
    "its TRIG subcircuit reads a parameter delay that it does not declare, so the deck sets delay = 0",
)


class ConverterError(Exception):
    pass


def held_edges(content, column):
    """Edges whose two waveforms both hold the column, and the edges left out."""
    held, left_out = [], []
    for edge in EDGES:
        waveforms = [waveform for waveform in content["waveforms"] if waveform.edge == edge]
        if len(waveforms) == 2 and all(waveform.columns.get(column) is not None for waveform in waveforms):
            held.append(edge)
        else:
            left_out.append(edge)
    return held, left_out


def convert(ibs_path, component, model_name, column, out_dir):
    """Write pybis2spice's ngspice subcircuit of one column with an outside trigger; return its path and name."""
    import ecdtools.ibis
    from pybis2spice.circuit_builder import generate_spice_model_file
    from pybis2spice.data_model import DataModel

    # the reader prints its errors and carries on, so its output is kept to name what went wrong
    printed = io.StringIO()
    path = Path(out_dir) / f"pybis2spice_{column}.spice"
    try:
        with contextlib.redirect_stdout(printed):
            ibis = ecdtools.ibis.load_file(str(ibs_path), transform=True)
            data = DataModel(ibis, model_name, component)
            missing = [name for name in ("iv_pullup", "iv_pulldown", "vt_rising", "vt_falling", "c_comp")
                       if getattr(data, name, None) is None]
            if missing:
                raise ConverterError(f"pybis2spice read no {', '.join(missing)} from {ibs_path}: "
                                     f"{printed.getvalue().strip() or 'it printed nothing'}")
            generate_spice_model_file("Output", "ngSPICE", data, CORNER_NAMES[column], 0, path, "TRIG")
    except ConverterError:
        raise
    except Exception as error:
        raise ConverterError(f"pybis2spice failed on {ibs_path} at the {column} column: "
                             f"{type(error).__name__}: {error}") from None
    name = f"{model_name}_Output_{CORNER_NAMES[column]}_TRIG"
    if f".SUBCKT {name} " not in path.read_text():
        raise ConverterError(f"{path} holds no subcircuit {name}")
    return path, name


def run_deck(subckt_path, subckt, edge, load, vcc):
    lines = [f"* pybis2spice subcircuit {subckt}, {edge} edge, into {load['name']}",
             ".options reltol=1e-4 gmin=1e-12 trtol=1 num_threads=1",
             ".param delay=0",
             f'.include "{subckt_path}"',
             f"Xpin pad trigger {subckt}",
             f"Vtrigger trigger 0 dc {TRIGGER_V[edge]:g}"]
    lines += load_elements(load, 0, "pad", vcc)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(session, content, ibs_path, component, column, load, vcc, transistor, window_s, run_dir):
    """pybis2spice's subcircuit into one load at every held edge, against the transistor's crossings.

    transistor maps each edge to the transistor's waveform into the same load.
    """
    held, left_out = held_edges(content, column)
    entries = []

    # Its subcircuit solves both edges whatever the stimulus, and an NA column becomes NaN sources,
    # so a column with an edge left out is not given to it at all.
    if left_out:
        return {"entries": entries, "left_out": left_out, "not_given": held, "choices": list(CHOICES)}
    if held:
        path, name = convert(ibs_path, component, content["model_name"], column, run_dir)
        for edge in held:
            text = run_deck(path, name, edge, load, vcc)
            Path(run_dir, f"pybis2spice_{edge}.spice").write_text(text)
            played, problem = run_model(session, text, "pad", window_s,
                                                    f"pybis2spice {column} {edge} into {load['name']}")
            if played is None:
                raise ConverterError(f"pybis2spice's subcircuit did not run: {problem}")
            entry = compare(transistor[edge], played, window_s)
            entry.update(edge=edge, load=load["name"], time_s=played[0], voltage=played[1])
            entries.append(entry)
    return {"entries": entries, "left_out": left_out, "not_given": [], "choices": list(CHOICES)}
