"""Sensitivity of [GND Clamp] to a substituted device"""

import re

import numpy as np

from ..kit import netlist
from . import sweep
from .sweep import Curve, bound

SHOW_VALUE = re.compile(r"^\s*m\s+(\S+)\s*$", re.MULTILINE)
MATCH_SHARE = 1e-5


class SensitivityError(Exception):
    pass


def plan(netlist_path, cell, config_path, instance="xdut"):
    """Flattened device names and factors of every substitution row that asks for its sensitivity."""
    config = netlist.load_config(config_path)
    subckts = netlist.read_subckts(netlist_path)
    rows = []
    for row in config.get("substitution", []):
        wanted = row.get("sensitivity")
        if not wanted:
            continue
        for key in ("device", "factors"):
            if key not in wanted:
                raise SensitivityError(f"{config_path}: the sensitivity of {row['subckt']} has no {key}")
        factors = [float(factor) for factor in wanted["factors"]]
        if not factors or any(factor <= 0 or factor == 1 for factor in factors):
            raise SensitivityError(f"{config_path}: the sensitivity factors of {row['subckt']} must be "
                                   f"positive and differ from 1")
        paths = instance_paths(subckts, cell.lower(), row["subckt"].lower())
        if not paths:
            continue
        devices = [".".join(["m", instance, *path, row["instance"].lower(), wanted["device"].lower()])
                   for path in paths]
        rows.append({"subckt": row["subckt"], "devices": devices, "factors": factors})
    return rows


def instance_paths(subckts, top, target):
    """X-instance paths from top down to every instance of the target subcircuit."""
    found = []
    for card in subckts[top].lines:
        words = card.split()
        if not words or words[0][0].lower() != "x":
            continue
        master = netlist.instance_master(words).lower()
        if master == target:
            found.append([words[0].lower()])
        elif master in subckts:
            found.extend([words[0].lower(), *path] for path in instance_paths(subckts, master, target))
    return found


def read_multiplier(session, device):
    text = session.command(f"show {device} : m")
    values = SHOW_VALUE.findall(text)
    if len(values) != 1:
        raise SensitivityError(f"{session.label}: ngspice shows no single multiplier for {device}")
    try:
        return float(values[0])
    except ValueError:
        raise SensitivityError(f"{session.label}: the multiplier of {device} reads '{values[0]}'") from None


def set_multiplier(session, device, value):
    session.command(f"alter @{device}[m] = {value:.9g}")
    shown = read_multiplier(session, device)
    if abs(shown - value) > MATCH_SHARE * abs(value):
        raise SensitivityError(f"{session.label}: {device} shows m = {shown:g} after it was set to {value:g}")


def gnd_range_curve(session, levels, spans, refined_mv, label, probe=None):
    """The three-state sweep from vlow to 0 V on the corner's coarse and refined points."""
    sweep.set_levels(session, levels)
    span = (spans["z"][0], 0)
    curve = sweep.pad_current(session, span[0], span[1], sweep.COARSE_MV, f"{label} coarse sweep", probe)
    return sweep.refine(session, curve, span, sweep.fine_runs(refined_mv), label, probe)


def run(session, rows, levels, spans, refined_mv, label, probe=None):
    """Three-state sweeps of the GND clamp range with each listed multiplier scaled; m is restored."""
    curves = []
    for row in rows:
        nominal = {device: read_multiplier(session, device) for device in row["devices"]}
        for factor in row["factors"]:
            for device, value in nominal.items():
                set_multiplier(session, device, factor * value)
            what = f"{label} three-state with {row['subckt']} m x{factor:g}"
            curves.append((row["subckt"], factor, gnd_range_curve(session, levels, spans, refined_mv, what, probe)))
        for device, value in nominal.items():
            set_multiplier(session, device, value)
    return curves


def gnd_clamp_move(nominal, variant, vlow_mv):
    """How the GND clamp table (current less its 0 V value) moves from the nominal to the variant.

    Returns the worst pad voltage by share of the playback bound, with the move and the table value.
    """
    inside = (nominal.voltage_mv >= vlow_mv) & (nominal.voltage_mv <= 0)
    voltage_mv = nominal.voltage_mv[inside]
    if len(voltage_mv) < 2 or voltage_mv[-1] != 0:
        raise SensitivityError("the nominal three-state curve does not reach 0 V on the GND clamp range")
    if not np.array_equal(variant.voltage_mv, voltage_mv):
        raise SensitivityError("the varied three-state sweep is not on the grid of the nominal one")
    if not np.all(np.isfinite(variant.current)):
        raise SensitivityError("the varied three-state sweep is not finite")
    table = nominal.current[inside] - nominal.current[inside][-1]
    moved = (variant.current - variant.current[-1]) - table
    share = np.abs(moved) / bound(table)
    index = int(np.argmax(share))
    return {"pad_v": float(voltage_mv[index] / 1000), "move_a": float(moved[index]),
            "table_a": float(table[index]), "bound_share": float(share[index]),
            "largest_move_a": float(moved[int(np.argmax(np.abs(moved)))]),
            "largest_at_v": float(voltage_mv[int(np.argmax(np.abs(moved)))] / 1000)}


def arrays(curves):
    """Cache arrays of the varied sweeps, and the metadata that names them."""
    stored = {}
    names = []
    for index, (subckt, factor, curve) in enumerate(curves):
        stored[f"esd{index}_mv"] = curve.voltage_mv
        stored[f"esd{index}_a"] = curve.current
        names.append({"subckt": subckt, "factor": factor, "key": f"esd{index}"})
    return stored, names


def moves(sweep_arrays, names, vlow_mv):
    """GND clamp moves of one corner from its cached sweeps."""
    nominal = Curve(np.asarray(sweep_arrays["z_mv"], dtype=np.int64), np.asarray(sweep_arrays["z_a"], dtype=float))
    result = []
    for entry in names:
        key = entry["key"]
        if f"{key}_mv" not in sweep_arrays or f"{key}_a" not in sweep_arrays:
            raise SensitivityError(f"the cached sweeps have no {key} sweep of {entry['subckt']} x{entry['factor']:g}")
        variant = Curve(np.asarray(sweep_arrays[f"{key}_mv"], dtype=np.int64),
                        np.asarray(sweep_arrays[f"{key}_a"], dtype=float))
        result.append(dict(gnd_clamp_move(nominal, variant, vlow_mv), subckt=entry["subckt"],
                           factor=entry["factor"]))
    return result
