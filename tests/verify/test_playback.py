"""Playback figures and the behavioural deck"""

import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from conftest import in_fresh_process

from odpad_ivwatch.kit import corners
from odpad_ivwatch.verify import playback
from odpad_ivwatch.extract import tables
from odpad_ivwatch.kit.corners import Corner

PAD = "pads/sky130_fd_io__top_gpiov2.toml"


def test_excess_hand_calculation():
    print("excess: 0.06 mA off at 1 mA is 1.2 bounds of 50 uA; 0.5 mA off at 10 mA is 1.0")
    model = np.array([1.06e-3, 10.5e-3, -9.5e-3, 0.0])
    reference = np.array([1e-3, 10e-3, -10e-3, 25e-6])
    assert playback.excess(model, reference) == pytest.approx([1.2, 1.0, 1.0, 0.5])


def test_unseen_points_keep_their_distance():
    print("one unseen point in every interval, 2 mV from grid points and every voltage to avoid")
    grid = np.array([0, 10, 20, 70, 120])
    avoid = {15, 45, 47}
    first = playback.unseen_points(grid, avoid, np.random.default_rng(playback.SEED))
    again = playback.unseen_points(grid, avoid, np.random.default_rng(playback.SEED))
    assert np.array_equal(first, again)
    assert len(first) == len(grid) - 1
    for point, left, right in zip(first, grid[:-1], grid[1:]):
        assert left + 2 <= point <= right - 2
        assert all(abs(point - row) >= 2 for row in avoid)


def test_unseen_points_avoid_other_corners():
    print("a grid point of another corner inside this corner's interval: 2.0 mV off is taken, 1.9 mV is not")
    grids = {"tt": {"low": np.array([0, 6, 50])}, "ss": {"low": np.array([4, 60]), "z": np.array([30])}}
    unseen = playback.unseen_voltages(grids, "tt", ["low"])
    print(f"  tt low: {unseen['low']} mV")
    assert unseen["low"][0] == 2.0
    assert abs(unseen["low"][1] - 30) >= 2
    for seed in range(20):
        point = playback.unseen_points(np.array([0, 6]), {4}, np.random.default_rng(seed))[0]
        assert point == 2.0
    with pytest.raises(playback.PlaybackError, match="no unseen point fits in 0..6 mV"):
        playback.unseen_points(np.array([0, 6]), {3.9}, np.random.default_rng(playback.SEED))


def test_same_grids_give_the_same_points(tmp_path):
    print("the unseen points follow the grids of every corner alone, not the currents, rows or corner order")
    rng = np.random.default_rng(7)
    grids = {"tt": np.array([-100, -50, 0, 10, 20, 50]), "ss": np.array([-100, -30, 0, 50]),
             "ff": np.array([-100, -50, -20, 0, 50])}
    points = []
    for order in (("tt", "ss", "ff"), ("ff", "tt", "ss")):
        folder = tmp_path / "-".join(order) / "extract" / "test_cell"
        folder.mkdir(parents=True)
        for name in order:
            np.savez(folder / f"{name}.npz", z_mv=grids[name], z_a=rng.normal(size=len(grids[name])))
        swept, _ = playback.sweep_grids(folder.parent.parent, "test_cell", order)
        points.append(playback.unseen_voltages(swept, "tt", ["z"])["z"])
        print(f"  corners {order}: {points[-1]} mV")
    assert np.array_equal(points[0], points[1])
    assert len(points[0]) == len(grids["tt"]) - 1
    avoid = np.concatenate(list(grids.values()))
    assert all(np.min(np.abs(avoid - point)) >= 2 for point in points[0])

    # a new grid point of another corner is avoided as well
    grids["ss"] = np.array([-100, -85, 0, 50])
    moved = playback.unseen_voltages({name: {"z": grid} for name, grid in grids.items()}, "tt", ["z"])["z"]
    print(f"  with ss at -85 mV: {moved} mV")
    assert abs(moved[0] + 85) >= 2


def test_missing_sweep_file_fails(tmp_path):
    print("a corner whose kept sweeps are missing stops the playback with the file's name")
    with pytest.raises(playback.PlaybackError, match="ff.npz does not exist"):
        folder = tmp_path / "extract" / "test_cell"
        folder.mkdir(parents=True)
        np.savez(folder / "tt.npz", z_mv=np.array([0, 50]), z_a=np.zeros(2))
        playback.sweep_grids(tmp_path, "test_cell", ["tt", "ff"])


def test_unseen_point_that_cannot_fit_fails():
    with pytest.raises(playback.PlaybackError, match="no unseen point fits"):
        playback.unseen_points(np.array([0, 10]), {3, 5, 7}, np.random.default_rng(1))
    with pytest.raises(playback.PlaybackError, match="too short"):
        playback.unseen_points(np.array([0, 3]), set(), np.random.default_rng(1))


def test_enable_from_liberty():
    print("the three_state expression gives the enable pin and which level turns the output off")
    pad = corners.load_pad(PAD)
    corner = corners.read_corners(PAD)["typ"]
    assert playback.liberty_enable(corner, pad) == {"pin": "OE_N", "on": "0", "off": "VCCD"}
    inverted = replace(corner, three_state="!OE")
    assert playback.liberty_enable(inverted, pad) == {"pin": "OE", "on": "VCCD", "off": "0"}
    with pytest.raises(playback.PlaybackError):
        playback.liberty_enable(replace(corner, three_state="OE_N & HLD"), pad)


def behavioural_currents(rows_mv, values, pad_v, vcc_mv):
    """Play a table set back in ngspice and return the pad currents by mode and convention."""
    from odpad_ivwatch.spice.session import Session

    corner = Corner("typ", "tt", "tt", None, 25.0, {}, vcc_mv, 1800, 0.8, 2.5, "OE_N")
    table_set = {name: (np.array(rows_mv[name]), np.array(values[name])) for name in rows_mv}
    text = playback.model_deck(table_set, "typ", corner, "test", np.array(pad_v))
    import tempfile
    session = Session(tempfile.mkdtemp(prefix="ivwatch_model_"), "model")
    session.load(text)
    names = [f"vpad_{mode}_{convention}#branch" for mode in playback.MODES for convention in tables.CONVENTIONS]
    vectors = session.index_sweep(0, len(pad_v) - 1, "model", names)
    return {name: -vectors[name] for name in names}


def test_ngspice_playback_equals_the_interpolation():
    print("B-source pwl tables in ngspice against the project's own interpolation, off the grid and beyond")
    rows = {"pulldown": [-1000, 0, 400, 1500], "pullup": [-1000, 0, 700, 1500],
            "gnd_clamp": [-1000, -300, -10, 0], "power_clamp": [-1000, -200, 990, 1000]}
    values = {"pulldown": [-0.03, 0.0, 0.011, 0.019], "pullup": [0.02, 0.0, -0.013, -0.017],
              "gnd_clamp": [-0.5, -0.001, 0.0, 0.0], "power_clamp": [0.4, 0.0005, 1e-6, 1e-6]}
    pad_v = [-1.3, -0.55, 0.123, 0.95, 1.42, 1.9]
    vcc_mv = 1000
    currents = in_fresh_process(behavioural_currents, rows, values, pad_v, vcc_mv)
    pad_mv = np.array(pad_v) * 1000
    for mode in playback.MODES:
        for convention in tables.CONVENTIONS:
            expected = np.zeros(len(pad_mv))
            for name in tables.MODE_TABLES[mode]:
                x = tables.coordinate(name, vcc_mv, pad_mv)
                expected += tables.interpolate(rows[name], values[name], x, convention)
            got = currents[f"vpad_{mode}_{convention}#branch"]
            print(f"  {mode} {convention}: {np.round(got * 1e3, 4)} mA")
            assert got == pytest.approx(expected, rel=1e-6, abs=1e-12)


def test_bound_changes_at_one_milliampere():
    print("the bound is 50 uA up to 1 mA and 5 % above")
    from odpad_ivwatch.extract.sweep import bound

    assert bound(np.array([0.9e-3, 1e-3, 1.1e-3, -1.1e-3])) == pytest.approx([50e-6, 50e-6, 55e-6, 55e-6])


def test_worse_convention_in_both_orders():
    print("the figure takes the worse convention at each point, whichever it is")
    reference = np.array([1e-3, 2e-3])
    slope = np.array([1.1e-3, 2e-3])
    hold = np.array([1e-3, 2.3e-3])
    slope, hold = playback.excess(slope, reference), playback.excess(hold, reference)
    for by_convention in ({"slope": slope, "hold": hold}, {"hold": hold, "slope": slope}):
        assert playback.worst_excess(by_convention) == pytest.approx([2.0, 3.0])


CORNER_NAMES = ("tt", "ss", "ff")
OUTPUT_CONTROLS = '[enable]\npin = "OE_N"\non = "0"\noff = "VCCD"\n\n[data]\npin = "OUT"\nlow = "0"\nhigh = "VCCD"\n'
INPUT_NETLIST = """* test input pad: clamp diodes and a leak
.subckt test_input_pad PAD VDDIO VCCD VSSIO
Dgnd VSSIO PAD clamp
Dpower PAD VDDIO clamp
Rleak PAD VSSIO 1meg
Rio VDDIO VSSIO 1meg
Rcore VCCD VSSIO 1meg
.model clamp d (is=1e-15 n=1.0 rs=2)
.ends test_input_pad
"""
SMALL_GRIDS = {"low": [0, 50, 100, 150], "high": [3150, 3200, 3250, 3300], "z": [-200, -100, 0, 100]}


def ibis_cases():
    import importlib.util

    from conftest import ROOT

    spec = importlib.util.spec_from_file_location("ibis_cases", ROOT / "tests/cases/ibis/generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def small_project(folder, cell, netlist_text, output=True, scale=1.0):
    """Pad file, header, netlist, kept sweeps and a written model of a small test pad under one folder."""
    from odpad_ivwatch.ibis.write import write_ibs

    folder.mkdir(parents=True, exist_ok=True)
    pad_path = folder / f"{cell}.toml"
    pad_path.write_text(
        f'kit = "sky130"\ncell = "{cell}"\npad = "PAD"\nliberty_cell = "sky130_fd_io__top_gpiov2"\n'
        f'liberty_input_voltage = "GENERAL_IO_VDDIO_VOLTAGE"\nopen = []\n\n'
        f'[supplies]\nreference = "VDDIO"\ncore = "VCCD"\n'
        f'pins = {{ VCCD = "VCCD", VDDIO = "VDDIO", VSSIO = "VSSIO" }}\n\n[levels]\n\n'
        + (OUTPUT_CONTROLS if output else ""))
    (folder / "devices.spice").write_text("* no kit devices in the test pads\n.param test_scale=1\n")
    header = folder / "header.spice"
    header.write_text('* tt\n.include "devices.spice"\n.temp 25\n')
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(netlist_text)

    # kept sweeps of every corner, with grid points of ss and ff inside the intervals of tt
    modes = playback.MODES if output else ("z",)
    for offset, name in zip((0, 20, 30), CORNER_NAMES):
        grids = {mode: np.array(SMALL_GRIDS[mode]) + offset for mode in modes}
        arrays = {f"{mode}_{kind}": values for mode, grid in grids.items()
                  for kind, values in (("mv", grid), ("a", grid * 1e-6))}
        (folder / "build/extract" / cell).mkdir(parents=True, exist_ok=True)
        np.savez(folder / "build/extract" / cell / f"{name}.npz", **arrays)

    # a model with all four tables, or the clamps alone for an input pad
    cases = ibis_cases()
    model = cases.good_model(f"{cell}.ibs") if output else cases.good_input_model(f"{cell}.ibs")
    for table in model.tables:
        table.columns = {column: values * scale for column, values in table.columns.items()}
    write_ibs(model, folder / "build/ibis" / f"{cell}.ibs")
    return pad_path, header, netlist_path, folder / "build"


def played_back(pad_path, header, netlist_path, build, run_dir):
    record, _ = playback.run("tt", header, netlist_path, pad_path, build, run_dir)
    with np.load(Path(run_dir) / "transistor.npz") as arrays:
        return record, {name: arrays[name] for name in arrays.files}


def test_transistor_side_is_read_back_from_the_cache(tmp_path):
    from conftest import ROOT

    from odpad_ivwatch.spice import cache

    print("a second playback in another run folder reads the transistor currents from the cache and plays the model")
    pad_path, header, netlist_path, build = small_project(
        tmp_path / "first", "test_driver_pad", (ROOT / "tests/cases/driver_pad.spice").read_text())
    first, swept = in_fresh_process(played_back, pad_path, header, netlist_path, build, tmp_path / "run_a")
    key = first["transistor"]["key"]
    print(f"  first run: cached {first['transistor']['cached']}, key {key}, figures {first['figures']}")
    assert first["transistor"]["cached"] is False
    assert set(first["figures"]) == {"low_excess", "high_excess", "z_excess", "sum_excess"}

    # double the stored currents, so that a reuse shows in the record
    folder = build / playback.TRANSISTOR_CACHE
    arrays, meta = cache.load(folder, key)
    doubled = {name: values * 2 if name.endswith("_a") else values for name, values in arrays.items()}
    cache.store(folder, key, doubled, meta)

    # the same sweeps, header and netlist under another folder, with other rows in the tables
    other = tmp_path / "second"
    shutil.copytree(tmp_path / "first", other)
    rows_changed = small_project(other, "test_driver_pad", netlist_path.read_text(), scale=1.5)
    second, reused = in_fresh_process(played_back, *rows_changed, tmp_path / "run_b")
    print(f"  second run: cached {second['transistor']['cached']}, key {second['transistor']['key']}, "
          f"figures {second['figures']}")
    assert second["transistor"] == {"cached": True, "key": key}
    for mode in playback.MODES:
        assert np.array_equal(reused[f"{mode}_mv"], swept[f"{mode}_mv"])
        assert reused[f"{mode}_a"] == pytest.approx(2 * swept[f"{mode}_a"])
    assert second["figures"] != first["figures"]


def input_played_back(pad_path, header, netlist_path, build, run_dir):
    asked = []
    original = playback.model_columns

    def spy(model, column, where, names=playback.TABLES):
        asked.append(tuple(names))
        return original(model, column, where, names)

    def refuse(corner, pad):
        raise AssertionError("liberty_enable was called for an input pad")

    playback.model_columns = spy
    playback.liberty_enable = refuse
    record, _ = playback.run("tt", header, netlist_path, pad_path, build, run_dir)
    return record, asked


def test_input_pad_plays_the_clamps_alone(tmp_path):
    print("an input pad plays back the clamp tables in three-state only and prints z_excess and sum_excess")
    project = small_project(tmp_path, "test_input_pad", INPUT_NETLIST, output=False)
    record, asked = in_fresh_process(input_played_back, *project, tmp_path / "run")
    print(f"  tables asked for: {asked}, figures {record['figures']}, points {record['points']}")
    assert asked == [playback.CLAMP_TABLES]
    assert set(record["figures"]) == {"z_excess", "sum_excess"}
    assert set(record["points"]) == {"z"}


def test_input_model_columns_are_the_clamps():
    print("model_columns of an input model asks for the clamp tables and would refuse the full set")
    model = ibis_cases().good_input_model("test_input_pad.ibs")
    pad = {"cell": "test_input_pad"}
    found = playback.model_columns(model, "typ", "the input model", playback.played_tables(pad))
    assert set(found) == {"gnd_clamp", "power_clamp"}
    with pytest.raises(playback.PlaybackError, match=r"\[Pulldown\] is missing"):
        playback.model_columns(model, "typ", "the input model")


def test_model_plays_each_mode_by_the_written_enable():
    print("the model side reads each mode's enable pin through the written Enable keyword")
    from types import SimpleNamespace

    from odpad_ivwatch.verify.playback import PlaybackError, model_modes

    active_high = {"pin": "c2p_en", "on": "vdd", "off": "0"}
    active_low = {"pin": "OE_N", "on": "0", "off": "VCCD"}
    modes = ("low", "high", "z")
    right = {"low": "low", "high": "high", "z": "z"}
    assert model_modes(SimpleNamespace(enable="Active-High", model_name="m"), active_high, modes) == right
    assert model_modes(SimpleNamespace(enable="Active-Low", model_name="m"), active_low, modes) == right

    # a wrong keyword drives in three-state and floats the driving modes
    wrong = {"low": "z", "high": "z", "z": "low"}
    assert model_modes(SimpleNamespace(enable="Active-Low", model_name="m"), active_high, modes) == wrong
    assert model_modes(SimpleNamespace(enable="Active-High", model_name="m"), active_low, modes) == wrong
    assert model_modes(SimpleNamespace(enable="", model_name="m"), None, ("z",)) == {"z": "z"}
    with pytest.raises(PlaybackError, match="no Enable"):
        model_modes(SimpleNamespace(enable="", model_name="m"), active_high, modes)
