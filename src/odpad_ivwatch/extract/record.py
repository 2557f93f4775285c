"""The extraction's record"""

from ..kit import corners as kit_corners
from ..spice.deck import SETTINGS

COLUMNS = ("typ", "min", "max")


def extraction_summary(pad, columns, corner_tables, table_set, results, timings, ramps, charge):
    corners = {}
    for column in COLUMNS:
        corner = columns[column]
        meta = results[column]["sweep"][1]
        transient_meta = results[column]["transient"][1] if "transient" in results[column] else None
        corners[corner.name] = {
            "column": column,
            "vcc": corner.vcc_mv / 1000,
            "vcore": corner.vcore_mv / 1000,
            "temp": corner.temp,
            "c_comp_f": meta["c_comp"],
            "c_comp_charge_f": charge[column],
            "data_leak": corner_tables[column].data_leak,
            "points": meta["points"],
            "refined_intervals": len(meta["refined_mv"]),
            "grid_excess": {mode: value for (key, mode), value in table_set.excess.items() if key == column},
            "ramp": ramps.get(column, {}),
            "switch_v": (transient_meta or meta).get("switch_v"),
            "seconds": meta["seconds"],
            "transient_seconds": transient_meta["seconds"] if transient_meta else {},
            "max_rss_kb": max(meta["max_rss_kb"], transient_meta["max_rss_kb"] if transient_meta else 0),
            "cores": meta.get("cores"),
            "cached": {"sweeps": meta["cached"], "transients": transient_meta["cached"] if transient_meta else None},
        }
    transients = pad.get("transients", {})
    return {
        "cell": pad["cell"],
        "ngspice": results["typ"]["sweep"][1]["ngspice"],
        "settings": SETTINGS,
        "kind": "input" if "enable" not in pad else "output",
        "model_type": "I/O" if "enable" in pad else pad.get("model_type", "Input"),
        "step_ps": transients.get("step_ps"),
        "corners": corners,
        "rows": {name: len(table.rows_mv) for name, table in table_set.tables.items()},
        "flat_end_change_a": {name: table.flat_change for name, table in table_set.tables.items()
                              if table.pins},
        "stuck": table_set.stuck,
        "full": table_set.full,
    }


def piecewise_record(differences, spans):
    """Every grid point where the two subtraction paths differ by more than the bound, and their runs."""
    return {
        "points": [vars(difference) for difference in differences],
        "spans": [dict({key: value for key, value in span.items() if key != "worst"},
                       worst=vars(span["worst"])) for span in spans],
    }


def clamp_voltages_mv(vtyp_mv):
    """Pad voltages at which an input pad's record keeps its three-state current: -Vtyp, -1 V, Vtyp + 1 V
    and 2 Vtyp, the same at every corner."""
    return [-vtyp_mv, -1000, vtyp_mv + 1000, 2 * vtyp_mv]


def pad_capacitance(pad, columns, curves, charge, c_comp, vtyp_mv):
    """C_comp of each corner beside the kit's Liberty capacitance of the pad pin, and the three-state
    current at the clamp voltages, None where the sweep did not reach one."""
    record = {}
    for column in COLUMNS:
        corner = columns[column]
        curve = curves[column]
        currents = {}
        for millivolts in clamp_voltages_mv(vtyp_mv):
            inside = curve.voltage_mv[0] <= millivolts <= curve.voltage_mv[-1]
            currents[f"{millivolts / 1000:g}"] = float(curve.at(millivolts)) if inside else None
        liberty = kit_corners.pin_capacitance(corner.liberty, pad.get("liberty_cell", pad["cell"]), pad["pad"])
        record[corner.name] = {"c_comp_f": float(c_comp[column]), "c_comp_charge_f": float(charge[column]),
                               "liberty_file": corner.liberty.name, "liberty_f": liberty, "currents_a": currents}
    return record
