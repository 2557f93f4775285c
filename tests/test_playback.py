"""Playback figures and the behavioural deck"""

from dataclasses import replace

import numpy as np
import pytest
from conftest import in_fresh_process

from odpad_ivwatch import corners, playback, tables
from odpad_ivwatch.corners import Corner

PAD = "pads/sky130_fd_io__top_gpiov2.toml"


def test_excess_hand_calculation():
    print("excess: 0.06 mA off at 1 mA is 1.2 bounds of 50 uA; 0.5 mA off at 10 mA is 1.0")
    model = np.array([1.06e-3, 10.5e-3, -9.5e-3, 0.0])
    reference = np.array([1e-3, 10e-3, -10e-3, 25e-6])
    assert playback.excess(model, reference) == pytest.approx([1.2, 1.0, 1.0, 0.5])


def test_unseen_points_keep_their_distance():
    print("one unseen point in every interval, 2 mV from grid points and rows")
    grid = np.array([0, 10, 20, 70, 120])
    avoid = {15, 45, 47}
    first = playback.unseen_points(grid, avoid, np.random.default_rng(playback.SEED))
    again = playback.unseen_points(grid, avoid, np.random.default_rng(playback.SEED))
    assert np.array_equal(first, again)
    assert len(first) == len(grid) - 1
    for point, left, right in zip(first, grid[:-1], grid[1:]):
        assert left + 2 <= point <= right - 2
        assert all(abs(point - row) >= 2 for row in avoid)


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
    from odpad_ivwatch.session import Session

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
    from odpad_ivwatch.sweep import bound

    assert bound(np.array([0.9e-3, 1e-3, 1.1e-3, -1.1e-3])) == pytest.approx([50e-6, 50e-6, 55e-6, 55e-6])


def test_worse_convention_in_both_orders():
    print("the figure takes the worse convention at each point, whichever it is")
    reference = np.array([1e-3, 2e-3])
    slope = np.array([1.1e-3, 2e-3])
    hold = np.array([1e-3, 2.3e-3])
    slope, hold = playback.excess(slope, reference), playback.excess(hold, reference)
    for by_convention in ({"slope": slope, "hold": hold}, {"hold": hold, "slope": slope}):
        assert playback.worst_excess(by_convention) == pytest.approx([2.0, 3.0])
