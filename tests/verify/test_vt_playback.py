"""V-t playback coefficients, crossings and loads"""

import math
from types import SimpleNamespace

import numpy as np
import pytest
from conftest import in_fresh_process

from odpad_ivwatch.verify import vt_playback
from odpad_ivwatch.spice.crossing import crossing
from odpad_ivwatch.ibis.model import IbisWaveform
from odpad_ivwatch.kit.vt_settings import VtPlaybackError
from odpad_ivwatch.extract.waveforms import Waveform, WaveformError, read_simulated, simulated_arrays
from odpad_ivwatch.kit import vt_settings
from odpad_ivwatch.verify import model_run

VCC = 3.0


def waveform(edge, r_fixture, v_fixture, volts, times_ns):
    time_fs = np.round(np.array(times_ns) * 1e6).astype(np.int64)
    return IbisWaveform(edge, r_fixture, {"typ": v_fixture, "min": v_fixture, "max": v_fixture}, time_fs,
                        {"typ": np.array(volts, dtype=float), "min": np.array(volts, dtype=float),
                         "max": np.array(volts, dtype=float)})


def zero_clamps():
    return {"gnd_clamp": (np.array([-1000, 0], dtype=np.int64), np.zeros(2)),
            "power_clamp": (np.array([-1000, 0], dtype=np.int64), np.zeros(2))}


def linear_tables():
    """Pulldown of 50 ohm and pullup of 100 ohm."""
    return dict(zero_clamps(),
                pulldown=(np.array([0, 4000], dtype=np.int64), np.array([0.0, 0.08])),
                pullup=(np.array([0, 4000], dtype=np.int64), np.array([0.0, -0.04])))


def test_solve_against_a_hand_calculation():
    print("Ku and Kd at 1 ns from two fixtures with C_comp 1 pF, solved by hand")
    # At 1 ns: waveform 1 (50 ohm to 0 V) is at 0.6 V rising 0.5 V/ns, waveform 2 (25 ohm to 3 V) at
    # 2.0 V rising 0.7 V/ns. With I_pullup(x) = -0.01 x and I_pulldown(V) = 0.02 V:
    #   -0.024 Ku + 0.012 Kd = -0.012 - 0.0005 = -0.0125
    #   -0.010 Ku + 0.040 Kd =  0.040 - 0.0007 =  0.0393
    # determinant -0.00084, Ku = 0.0009716 / 0.00084 = 1.1566667, Kd = 0.0010682 / 0.00084 = 1.2716667
    pair = [waveform("rising", 50.0, 0.0, [0.0, 0.6, 1.0], [0, 1, 2]),
            waveform("rising", 25.0, VCC, [1.5, 2.0, 2.9], [0, 1, 2])]
    found = vt_playback.solve(pair, linear_tables(), 1e-12, VCC, "typ", "rising")
    print(f"  Ku {found.ku[1]:.7f}, Kd {found.kd[1]:.7f}")
    assert found.time_s == pytest.approx([0.0, 1e-9, 2e-9])
    assert found.ku[1] == pytest.approx(0.0009716 / 0.00084, rel=1e-9)
    assert found.kd[1] == pytest.approx(0.0010682 / 0.00084, rel=1e-9)


def dependent_pair(sine):
    """Rows (-0.01, 0) and 0.01 (-cos a, sin a) at 1 ns, with sin a = sine; at 0 ns the rows are at right angles."""
    cosine = math.sqrt(1 - sine ** 2)
    rows_mv = np.array([1000, 2000, 3000], dtype=np.int64)
    tables = dict(zero_clamps(),
                  pulldown=(np.array([0, 1000, 2000], dtype=np.int64), np.array([0.01, 0.0, 0.01 * sine])),
                  pullup=(rows_mv, np.array([-0.01 * cosine, -0.01, 0.0])))
    pair = [waveform("falling", 50.0, 0.0, [1.0, 1.0], [0, 1]),
            waveform("falling", 50.0, VCC, [0.0, 2.0], [0, 1])]
    return vt_playback.solve(pair, tables, 1e-12, VCC, "typ", "falling")


def test_nearly_dependent_fixtures_are_refused_at_their_time():
    limit = vt_playback.DEPENDENT_SINE
    print(f"a sine of 0.99 of the {limit} limit at 1 ns is refused, 1.01 of it passes")
    with pytest.raises(VtPlaybackError, match=r"typ falling: .* nearly dependent at 1\.0000 ns"):
        dependent_pair(0.99 * limit)
    found = dependent_pair(1.01 * limit)
    assert found.worst_sine == pytest.approx(1.01 * limit, rel=1e-9)


def test_first_crossing_of_a_ringing_edge():
    print("a rising edge crossing 1 V three times, and a falling one crossing 1 V three times: first at 1.75 ns")
    times = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    rising = [0.0, 0.4, 1.2, 0.8, 1.3, 1.0]
    falling = [2.0, 1.6, 0.8, 1.2, 0.7, 1.0]
    assert crossing(times, rising, 1.0, True) == pytest.approx(1.75e-9, rel=1e-12)
    assert crossing(times, falling, 1.0, False) == pytest.approx(1.75e-9, rel=1e-12)


def test_first_crossing_starts_at_the_first_sample_on_the_starting_side():
    print("an edge that starts past 1 V, dips back and then crosses at 2.5 ns")
    times = np.array([0, 1, 2, 3, 4]) * 1e-9
    assert crossing(times, [1.2, 0.9, 0.5, 1.5, 1.0], 1.0, True) == pytest.approx(2.5e-9)
    assert crossing(times, [0.8, 1.1, 1.5, 0.5, 1.0], 1.0, False) == pytest.approx(2.5e-9)


def test_first_crossing_none_without_a_crossing():
    print("an edge past the level from the start, or one that never reaches it, has no crossing")
    times = np.array([0, 1, 2]) * 1e-9
    assert crossing(times, [1.2, 1.5, 1.3], 1.0, True) is None
    assert crossing(times, [0.0, 0.5, 0.9], 1.0, True) is None
    assert crossing(times, [0.8, 0.5, 0.7], 1.0, False) is None
    assert crossing(times, [2.0, 1.5, 1.1], 1.0, False) is None


def test_timing_excess_by_hand():
    print("60 ps late at 1000 ps is 0.6; 6 ps late at 20 ps is 1.5 of the 4 ps floor; never is window / bound")
    assert model_run.timing_excess(1000e-12, 1060e-12, 5e-9) == pytest.approx(0.6, rel=1e-9)
    assert model_run.timing_excess(1000e-12, 940e-12, 5e-9) == pytest.approx(0.6, rel=1e-9)
    assert model_run.timing_excess(20e-12, 26e-12, 5e-9) == pytest.approx(1.5, rel=1e-9)
    assert model_run.timing_excess(1000e-12, None, 5e-9) == pytest.approx(50.0, rel=1e-9)
    for transistor in (-1e-12, None, math.nan):
        with pytest.raises(VtPlaybackError, match="is not a delay after time zero"):
            model_run.timing_excess(transistor, 1e-9, 5e-9)


# Transistor ramp from 0 to 1 V over 1 ns: crossings at 200, 500 and 800 ps, bounds 20, 50 and 80 ps
RAMP = {"time_s": np.array([0.0, 1e-9, 2e-9]), "voltage": np.array([0.0, 1.0, 1.0]), "v_start": 0.0, "v_end": 1.0}


def test_compare_model_that_never_crosses_or_did_not_run():
    print("a model stuck at 0.1 V counts 2 ns / 20 ps = 100 and differs by 90 %; a model that did not run counts 100")
    stuck = (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 0.1, 0.1]))
    found = model_run.compare(RAMP, stuck, 2e-9)
    assert [crossing["timing_excess"] for crossing in found["crossings"]] == pytest.approx([100.0, 40.0, 25.0])
    assert found["timing_excess"] == pytest.approx(100.0)
    assert found["voltage_percent"] == pytest.approx(90.0)
    missing = model_run.compare(RAMP, None, 2e-9)
    assert missing["timing_excess"] == pytest.approx(100.0)
    assert missing["voltage_percent"] == math.inf
    assert all(crossing["model_ps"] is None for crossing in missing["crossings"])


def test_compare_picks_the_worst_level_in_both_orders():
    print("errors of 10, 15 and 80 ps give 0.5, 0.3 and 1.0; errors of 30, 20 and 8 ps give 1.5, 0.4 and 0.1")
    for crossings_ps, figures in (((210, 515, 880), [0.5, 0.3, 1.0]), ((230, 520, 808), [1.5, 0.4, 0.1])):
        times = np.array([0.0, *crossings_ps, 2000]) * 1e-12
        played = (times, np.array([0.0, 0.2, 0.5, 0.8, 1.0]))
        found = model_run.compare(RAMP, played, 2e-9)
        print(f"  model {crossings_ps} ps: {[round(crossing['timing_excess'], 3) for crossing in found['crossings']]}")
        assert [crossing["timing_excess"] for crossing in found["crossings"]] == pytest.approx(figures, rel=1e-9)
        assert found["timing_excess"] == pytest.approx(max(figures), rel=1e-9)


GOOD_LOADS = [{"name": "r50", "r_ohm": 50}, {"name": "line", "z0_ohm": 50, "delay_ns": 0.5, "c_pf": 5},
              {"name": "terminated", "r_ohm": 50, "vc_share": 1.0}]


def loads_of(*changes):
    """The good loads with one load's keys changed; a value of None removes its key."""
    loads = [dict(load) for load in GOOD_LOADS]
    for index, key, value in changes:
        if value is None:
            del loads[index][key]
        else:
            loads[index][key] = value
    return {"vt_playback": {"loads": loads}}


def test_read_loads_keeps_good_loads():
    print("three good loads come back as floats with their names; vc_share 1.0 is at its limit")
    found = vt_settings.read_loads(loads_of())
    assert [load["name"] for load in found] == ["r50", "line", "terminated"]
    assert found[1] == {"name": "line", "z0_ohm": 50.0, "delay_ns": 0.5, "c_pf": 5.0}
    assert found[2]["vc_share"] == 1.0


@pytest.mark.parametrize("changes, message", [
    ([(0, "r_ohm", "fifty")], r"load 1 \(r50\): r_ohm is not a number: 'fifty'"),
    ([(1, "c_pf", -5)], r"load 2 \(line\): c_pf must be positive, not -5"),
    ([(0, "r_ohm", 0)], r"load 1 \(r50\): r_ohm must be positive, not 0"),
    ([(0, "r_ohm", math.nan)], r"load 1 \(r50\): r_ohm is not a number: nan"),
    ([(2, "r_ohm", True)], r"load 3 \(terminated\): r_ohm is not a number: True"),
    ([(0, "l_nh", 1.0)], r"load 1 \(r50\): unknown key l_nh"),
    ([(1, "delay_ns", None)], r"load 2 \(line\): a line needs both z0_ohm and delay_ns"),
    ([(2, "vc_share", 1.0001)], r"load 3 \(terminated\): vc_share is a share of Vcc from 0 to 1, not 1.0001"),
    ([(2, "r_ohm", None)], r"load 3 \(terminated\): vc_share needs r_ohm"),
    ([(1, "c_pf", None)], r"load 2 \(line\): a load needs r_ohm or c_pf at its end"),
    ([(1, "name", None)], r"load 2: a load needs a name"),
    ([(1, "name", "r50")], r"more than one load is named r50"),
])
def test_read_loads_refuses_a_garbled_load(changes, message):
    print(f"refused: {message}")
    with pytest.raises(VtPlaybackError, match=message):
        vt_settings.read_loads(loads_of(*changes))


def test_read_loads_refuses_a_missing_table_or_no_loads():
    print("no [vt_playback] table, or an empty list of loads, is refused")
    with pytest.raises(VtPlaybackError, match="has no \\[vt_playback\\] table"):
        vt_settings.read_loads({})
    with pytest.raises(VtPlaybackError, match="gives no loads"):
        vt_settings.read_loads({"vt_playback": {"loads": []}})


def test_read_window_and_its_refusals():
    print("a 5 ns window at tt with a 1 ps step; a missing corner, a zero or a text value is refused")
    tt = SimpleNamespace(name="tt")
    pad = {"vt_playback": {"window_ns": {"tt": 5, "ss": 0}, "step_ps": 1}}
    assert vt_settings.read_window(pad, tt) == pytest.approx((5e-9, 1e-12))
    with pytest.raises(VtPlaybackError, match="gives no window for corner ff"):
        vt_settings.read_window(pad, SimpleNamespace(name="ff"))
    with pytest.raises(VtPlaybackError, match="window_ns must be a positive number, not 0"):
        vt_settings.read_window(pad, SimpleNamespace(name="ss"))
    pad["vt_playback"]["step_ps"] = "1ps"
    with pytest.raises(VtPlaybackError, match="step_ps must be a positive number, not '1ps'"):
        vt_settings.read_window(pad, tt)


def test_outside_load_by_name():
    print("pybis2spice_load line is load index 1; r75 names no load")
    loads = vt_settings.read_loads(loads_of())
    assert vt_settings.outside_load({"vt_playback": {"pybis2spice_load": "line"}}, loads) == 1
    with pytest.raises(VtPlaybackError, match="pybis2spice_load 'r75' names none of its loads"):
        vt_settings.outside_load({"vt_playback": {"pybis2spice_load": "r75"}}, loads)


def test_fixture_excess_by_hand():
    print("a worst difference of 0.03 V on a 1.5 V swing is 0.03 / 0.015 = 2.0, wherever it lies")
    simulated = [0.0, 0.5, 1.0, 1.5]
    for model in ([0.0, 0.51, 1.03, 1.5], [0.0, 0.53, 1.01, 1.5]):
        assert vt_playback.fixture_excess(model, simulated, 0.0, 1.5) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(VtPlaybackError, match="without a swing"):
        vt_playback.fixture_excess([1.0, 1.0], [1.0, 1.0], 1.0, 1.0)


# Rows of unequal spacing and slope
TABLE_ROWS = np.array([-1000, 0, 1500, 3300], dtype=np.int64)
TABLES = {"pullup": (TABLE_ROWS, np.array([0.02, 0.0, -0.03, -0.045])),
          "pulldown": (TABLE_ROWS, np.array([-0.04, 0.0, 0.025, 0.035]))}


def test_table_current_off_the_grid_and_beyond():
    print("at 0.9 V the pullup reads 2.4 V of its own axis (-37.5 mA) and the pulldown 0.9 V (15 mA)")
    assert vt_playback.table_current(TABLES, "pullup", 3.3, [0.9]) == pytest.approx([-0.0375], rel=1e-12)
    assert vt_playback.table_current(TABLES, "pulldown", 3.3, [0.9]) == pytest.approx([0.015], rel=1e-12)
    print("at 2.4 V the pulldown reads the last interval (30 mA); beyond the rows both follow their end segments")
    assert vt_playback.table_current(TABLES, "pulldown", 3.3, [2.4]) == pytest.approx([0.03], rel=1e-12)
    assert vt_playback.table_current(TABLES, "pulldown", 3.3, [4.2, -1.5]) == pytest.approx([0.04, -0.06],
                                                                                             rel=1e-12)
    assert vt_playback.table_current(TABLES, "pullup", 3.3, [-0.6]) == pytest.approx([-0.05], rel=1e-12)


def simulated_file(tmp_path, time_s, voltage, name="rising_gnd"):
    found = Waveform(name, "rising", "gnd", 50.0, 0.0, np.array(time_s), np.array(voltage), 0.0, 1.65, 0.0)
    path = tmp_path / f"{name}.npz"
    np.savez(path, **simulated_arrays({name: found}))
    return path


def test_read_simulated_round_trip(tmp_path):
    print("a waveform written by simulated_arrays reads back with its DC ends")
    path = simulated_file(tmp_path, [0.0, 1e-9, 2e-9], [0.0, 1.2, 1.65])
    time_s, voltage, v_start, v_end = read_simulated(path, ["rising_gnd"])["rising_gnd"]
    assert np.array_equal(time_s, [0.0, 1e-9, 2e-9]) and np.array_equal(voltage, [0.0, 1.2, 1.65])
    assert (v_start, v_end) == (0.0, 1.65)


def test_read_simulated_refuses_missing_or_garbled_input(tmp_path):
    print("a missing file or key, unequal lengths, a time that does not increase and a NaN are refused")
    with pytest.raises(WaveformError, match="does not exist"):
        read_simulated(tmp_path / "none.npz", ["rising_gnd"])
    path = simulated_file(tmp_path, [0.0, 1e-9, 2e-9], [0.0, 1.2, 1.65])
    with pytest.raises(WaveformError, match="holds no falling_gnd_s, falling_gnd_v, falling_gnd_ends_v"):
        read_simulated(path, ["rising_gnd", "falling_gnd"])
    for time_s, voltage in (([0.0, 1e-9, 2e-9], [0.0, 1.2]), ([0.0, 1e-9, 1e-9], [0.0, 1.2, 1.65])):
        path = simulated_file(tmp_path, time_s, voltage)
        with pytest.raises(WaveformError, match="is not a time series with two DC ends"):
            read_simulated(path, ["rising_gnd"])
    path = simulated_file(tmp_path, [0.0, 1e-9, 2e-9], [0.0, math.nan, 1.65])
    with pytest.raises(WaveformError, match="holds a value that is not finite"):
        read_simulated(path, ["rising_gnd"])


def test_read_simulated_refuses_a_nan_time(tmp_path):
    print("a NaN in the time array is refused")
    path = simulated_file(tmp_path, [0.0, math.nan, 2e-9], [0.0, 1.2, 1.65])
    with pytest.raises(WaveformError, match="not finite"):
        read_simulated(path, ["rising_gnd"])


def played_rising_edge(run_dir):
    from odpad_ivwatch.spice.session import Session

    tables = dict(zero_clamps(),
                  pulldown=(np.array([-1000, 4000], dtype=np.int64), np.array([-0.02, 0.08])),
                  pullup=(np.array([-1000, 4000], dtype=np.int64), np.array([0.02, -0.08])))
    found = vt_playback.Coefficients("rising", "typ", np.array([0.0, 1e-9]), np.array([0.0, 1.0]),
                                     np.array([1.0, 0.0]), 1.0)
    subckt = vt_playback.buffer_subckt("buffer", found, tables, 1e-13, 3.3, "test_model")
    instance = "Xpad pad buffer\nRfixture pad fixture 50\nVfixture fixture 0 dc 0.000000"
    text = vt_playback.model_deck("test_model typ rising_gnd", [subckt], [instance])
    played, problem = model_run.run_model(Session(run_dir, "test"), text, "pad", 3e-9, "vt_fixture test")
    if played is None:
        return None, problem
    return (float(played[1][0]), float(played[1][-1])), None


def test_behavioural_model_rising_into_50_ohm(tmp_path):
    print("Ku 0 to 1 and Kd 1 to 0 over 1 ns, 50 ohm pullup into 50 ohm to ground: 0 V, then Vcc / 2 = 1.65 V")
    ends, problem = in_fresh_process(played_rising_edge, str(tmp_path))
    assert problem is None
    print(f"  pad at {ends[0]:.5f} V, then {ends[1]:.5f} V")
    assert ends[0] == pytest.approx(0.0, abs=1e-3)
    assert ends[1] == pytest.approx(1.65, abs=1e-3)


def left_out_pad(*entries):
    return {"vt_playback": {"left_out": list(entries)}}


def test_declared_left_out_holds_only_misses():
    print("a left-out edge needs its corner, edge and a timing figure above the bound")
    entry = {"corner": "ff", "edge": "falling", "timing_excess": 1.001}
    assert vt_settings.declared_left_out(left_out_pad(entry), ["tt", "ff"]) == {("ff", "falling"): 1.001}
    assert vt_settings.declared_left_out({}, ["tt"]) == {}
    for change, message in (({"timing_excess": 1.0}, "a timing_excess of 1.0 is none"),
                            ({"timing_excess": "2"}, "a timing_excess of '2' is none"),
                            ({"corner": "nokit"}, "'nokit' is not a corner"),
                            ({"edge": "both"}, "'both' is not an edge"),
                            ({"reason": "slow"}, "needs exactly corner, edge and timing_excess")):
        with pytest.raises(VtPlaybackError, match=message):
            vt_settings.declared_left_out(left_out_pad(dict(entry, **change)), ["tt", "ff"])
    with pytest.raises(VtPlaybackError, match="ff falling is left out twice"):
        vt_settings.declared_left_out(left_out_pad(entry, entry), ["tt", "ff"])


def test_held_edges_follow_the_declaration():
    print("a declared edge must be NA in the column, and one edge at least must stay")
    rising = waveform("rising", 50.0, 0.0, [0.0, 1.0], [0.0, 1.0])
    falling = waveform("falling", 50.0, 0.0, [1.0, 0.0], [0.0, 1.0])
    falling.columns["max"] = None
    content = {"waveforms": [rising, falling]}
    assert vt_playback.held_edges(content, "max", {"falling"}, "x.ibs") == ["rising"]
    assert vt_playback.held_edges(content, "max", set(), "x.ibs") == ["rising", "falling"]
    with pytest.raises(VtPlaybackError, match="leaves the falling edge out at the typ column, but the file holds it"):
        vt_playback.held_edges(content, "typ", {"falling"}, "x.ibs")
    rising.columns["max"] = None
    with pytest.raises(VtPlaybackError, match="every edge is left out"):
        vt_playback.held_edges(content, "max", {"falling", "rising"}, "x.ibs")


def test_left_out_edges_stand_in_the_pending_list():
    print("every edge a pad file leaves out has its vt-left-out row with its figure, and no row more")
    from conftest import ROOT

    from odpad_ivwatch.kit.corners import load_pad, read_corners

    declared = {}
    for path in sorted((ROOT / "pads").glob("*.toml")):
        pad = load_pad(path)
        names = [corner.name for corner in read_corners(path).values()]
        for (corner, edge), figure in vt_settings.declared_left_out(pad, names).items():
            declared[(pad["cell"], corner, edge)] = figure
    rows = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.startswith("vt-left-out:"):
            key, reason = line.split(None, 1)
            rows[tuple(key.split(":")[1:])] = reason
    assert set(rows) == set(declared)
    for key, figure in declared.items():
        assert f"{figure:g}" in rows[key]
