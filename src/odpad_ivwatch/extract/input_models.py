"""Models of an input pad under a [Model Selector]"""

import numpy as np

from ..kit.corners import model_views
from ..ibis.model import ModelSelector
from . import assemble, ramp, record, sensitivity, structures, subtract, sweep, tables, trip
from . import summary as regression
from .job import ExtractError, curves_of, model_results


def structure_name(verdict, reference):
    """The structure that the fit found, in the words a pad file states."""
    if not verdict["termination"]:
        return "none"
    return {"GND": "pull-down to GND", "Vcc": f"pull-up to {reference}",
            "split": "termination to a split reference"}[verdict["kind"]]


def check_structure(view, verdict):
    """Refuse a model whose fitted structure is not the one its pad file states."""
    found = structure_name(verdict, view["supplies"]["reference"])
    expected = view["structure"]
    if found == expected:
        return found
    article = {"none": "none"}
    wanted = article.get(expected, f"a {expected}")
    seen = article.get(found, f"a {found}")
    raise ExtractError(f"{view['model']}: expected {wanted}, found {seen} "
                       f"({structures.describe(verdict)})")


def corner_trips(arrays, view, columns, half_v):
    """Trip points of one model at every corner, with that corner's Vinl and Vinh."""
    found = {}
    for column, corner in columns.items():
        sweeps = [(arrays[column][f"trip_{edge}_v"], arrays[column][f"trip_{edge}_out"])
                  for edge in trip.DIRECTIONS]
        try:
            points = trip.trip_points(sweeps, half_v[column], f"{corner.name} {view['model']}")
        except trip.TripError as error:
            raise ExtractError(str(error)) from None
        found[corner.name] = {"column": column, "rising_v": points["rising"], "falling_v": points["falling"],
                              "vinl": corner.vinl, "vinh": corner.vinh, "half_v": half_v[column],
                              "outside": [edge for edge, _ in trip.outside(points, corner.vinl, corner.vinh)]}
    return found


def selector_models(columns, pad, jobs, results, netlist_path, substitutions, vtyp_mv, vlow_mv, folder, timings, log):
    """Tables, structures, trip points and the model object of every model, the first holding the others.

    Return the model object, the extraction's record, the summaries by model and the lines that
    close the log.
    """
    views = model_views(pad)
    cell = pad["cell"]
    half_v = {job["corner"].column: job["trip"]["half_v"] for job in jobs}
    written = []
    records = {}
    entries = {}
    for view in views:
        name = view["model"]
        own = model_results(results, view)
        own_columns = columns[name]
        corner_tables = {}
        for column, corner in own_columns.items():
            corner_tables[column] = subtract.subtract(corner.name, corner.vcc_mv, curves_of(own[column]["sweep"][0]),
                                                      vlow_mv, sweep.INPUT_MODES)
        table_set = tables.assemble(corner_tables, vtyp_mv, vlow_mv, {})
        verdict = structures.survey({column: (corner.name, corner.vcc_mv, corner_tables[column].curves["z"])
                                     for column, corner in own_columns.items()}, vtyp_mv)
        found = check_structure(view, verdict)
        log(f"{name}: {found}, as the pad file states")
        trips = corner_trips({column: own[column]["sweep"][0] for column in own}, view, own_columns, half_v)
        moved = {corner.name: sensitivity.moves(own[column]["sweep"][0], own[column]["sweep"][1]["multipliers"],
                                                vlow_mv)
                 for column, corner in own_columns.items()}
        charge = {column: ramp.charge_c_comp(own[column]["sweep"][0]) for column in own_columns}
        written.append(assemble.ibis_model(view, own_columns, table_set, own, netlist_path, {}, substitutions, moved))

        # keep what playback needs beside the model
        model_folder = folder / name
        model_folder.mkdir(parents=True, exist_ok=True)
        for column, corner in own_columns.items():
            np.savez(model_folder / f"{corner.name}.npz", **own[column]["sweep"][0])
        entry = record.extraction_summary(view, own_columns, corner_tables, table_set, own, {}, {}, charge)
        entry.update(model=name, figure=view["figure"], description=view["description"],
                     structures=verdict, structure=found, trips=trips, sensitivity=moved,
                     liberty_input_voltage=view["liberty_input_voltage"])
        records[name] = entry
        entries[name] = {
            job["corner"].name: regression.record(
                cell, job["corner"], corner_tables[job["corner"].column], vtyp_mv, vlow_mv, job["inputs"],
                job["settings"], results[job["corner"].column]["sweep"][1]["ngspice"],
                regression.written_rows(table_set, job["corner"].column))
            for job in jobs}

    # one file: the first model with the others as siblings under the selector
    first = written[0]
    first.siblings = written[1:]
    first.selector = ModelSelector(pad["selector"], [(view["model"], view["description"]) for view in views])
    first.file_name = f"{cell.lower()}.ibs"
    first.notes = assemble.selector_notes(views, written, records, next(iter(columns.values()))) + first.notes
    summary = {"cell": cell, "kind": "input models", "selector": pad["selector"], "models": records,
               "corners": next(iter(records.values()))["corners"], "substitutions": substitutions,
               "ngspice": next(iter(records.values()))["ngspice"], "seconds": timings,
               "run_seconds": {job["corner"].name: results[job["corner"].column]["sweep"][1]["seconds"]
                               for job in jobs},
               "cached": {job["corner"].name: results[job["corner"].column]["sweep"][1]["cached"] for job in jobs}}
    last_lines = [f"trip point outside Vinl to Vinh: {name} {corner_name} {edge} "
                  f"{entry[f'{edge}_v']:.3f} V against {entry['vinl']:.3f} to {entry['vinh']:.3f} V"
                  for name, record_of in records.items() for corner_name, entry in record_of["trips"].items()
                  for edge in entry["outside"]]
    return first, summary, entries, last_lines
