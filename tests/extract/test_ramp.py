"""Ramp, load line, charge capacitance and fixture settings"""

import numpy as np
import pytest

from odpad_ivwatch.kit import corners
from odpad_ivwatch.extract import ramp, tables, transient
from odpad_ivwatch.verify import ramp_check
from odpad_ivwatch.extract.subtract import CornerTables
from odpad_ivwatch.extract.sweep import Curve

PAD = "pads/sky130_fd_io__top_gpiov2.toml"


def exponential_edge(v_end, tau, start=1e-9, stop=40e-9, points=40001):
    time = np.linspace(0, stop, points)
    voltage = np.where(time < start, 0.0, v_end * (1 - np.exp(-(time - start) / tau)))
    return time, voltage


def test_ramp_rate_hand_calculation():
    print("an RC edge of tau = 2 ns to 1.5 V: 20 % at tau ln(1.25), 80 % at tau ln 5, so dt = tau ln 4")
    tau = 2e-9
    time, voltage = exponential_edge(1.5, tau)
    dv, dt, times = ramp.ramp_rate(time, voltage, 0.0, 1.5, 3.3, "test")
    print(f"  dV {dv:.4f} V, dt {dt * 1e9:.4f} ns")
    assert dv == pytest.approx(0.9, rel=1e-12)
    assert dt == pytest.approx(tau * np.log(4), rel=1e-4)
    assert times[0] == pytest.approx(1e-9 + tau * np.log(1.25), rel=1e-4)

    # a 10 % to 90 % measure of the same edge gives a rate 16 % lower
    ten_ninety = 1.2 / (tau * np.log(9))
    assert ten_ninety / (dv / dt) == pytest.approx(0.8 * np.log(4) / (0.6 * np.log(9)))
    assert abs(ten_ninety / (dv / dt) - 1) > 0.15


def test_falling_ramp_and_start_side():
    print("a falling edge, and a search that starts only once the waveform is on the starting side")
    time, voltage = exponential_edge(-2.0, 1e-9)
    voltage = voltage + 3.0
    dv, dt, _ = ramp.ramp_rate(time, voltage, 3.0, 1.0, 3.3, "test")
    assert dv == pytest.approx(1.2)
    assert dt == pytest.approx(1e-9 * np.log(4), rel=1e-4)

    # a glitch above the 20 % level before the edge does not count as the crossing
    glitch = np.array([0.0, 0.5, 0.0, 0.0, 1.0])
    assert ramp.crossing(np.arange(5.0), glitch, 0.3, rising=True) == pytest.approx(0.6)
    starts_high = np.array([0.9, 0.5, 0.1, 0.6])
    assert ramp.crossing(np.arange(4.0), starts_high, 0.3, rising=True) == pytest.approx(2 + 0.2 / 0.5)


def test_ramp_refusals():
    print("an edge that never reaches 80 %, and swings just under and over a tenth of Vcc")
    time, voltage = exponential_edge(1.5, 20e-9, stop=10e-9)
    with pytest.raises(ramp.RampError, match="never crosses 80 %"):
        ramp.ramp_rate(time, voltage, 0.0, 1.5, 3.3, "slow")
    time, voltage = exponential_edge(0.3299, 1e-9)
    with pytest.raises(ramp.RampError, match="did not switch"):
        ramp.ramp_rate(time, voltage, 0.0, 0.3299, 3.3, "small")
    time, voltage = exponential_edge(0.3301, 1e-9)
    ramp.ramp_rate(time, voltage, 0.0, 0.3301, 3.3, "just enough")
    with pytest.raises(ramp.RampError, match="did not switch"):
        ramp.ramp_rate(time, voltage, 0.0, float("nan"), 3.3, "garbled")


def test_load_line_hand_calculation():
    print("a two-row pulldown of 50 ohm into 25 ohm to 3.3 V: V/50 = (3.3 - V)/25, so V = 2.2 V")
    tables_of_column = {
        "pulldown": (np.array([-1000, 4000]), np.array([-0.02, 0.08])),
        "gnd_clamp": (np.array([-1000, 0]), np.array([0.0, 0.0])),
        "power_clamp": (np.array([-1000, 5000]), np.array([0.0, 0.0])),
        "pullup": (np.array([-1000, 4000]), np.array([0.02, -0.08])),
    }
    end = ramp.load_line_end(tables_of_column, 3300, "low", 25.0, 3.3)
    assert end == pytest.approx(2.2, abs=1e-9)

    print("the same table as a pullup into 25 ohm to ground: (3.3 - V)/50 = V/25, so V = 1.1 V")
    end = ramp.load_line_end(tables_of_column, 3300, "high", 25.0, 0.0)
    assert end == pytest.approx(1.1, abs=1e-9)


def test_load_line_refusals():
    print("a missing table, a load of 0 ohm and tables that never meet the load line fail")
    partial = {"pulldown": (np.array([0, 1000]), np.array([0.0, 0.01]))}
    with pytest.raises(ramp.RampError, match="missing"):
        ramp.load_line_end(partial, 3300, "low", 50.0, 3.3)
    flat = {name: (np.array([-1000, 4000]), np.array([0.0, 0.0]))
            for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp")}
    with pytest.raises(ramp.RampError, match="positive"):
        ramp.load_line_end(flat, 3300, "low", 0.0, 3.3)
    sourcing = dict(flat, pulldown=(np.array([-1000, 4000]), np.array([-1.0, -1.0])))
    with pytest.raises(ramp.RampError, match="do not cross"):
        ramp.load_line_end(sourcing, 3300, "low", 50.0, 3.3)


def test_charge_capacitance_hand_calculation():
    print("2 pF ramped by 0.33 V with 1 nA of leakage per volt: C = Q / dV = 2 pF")
    time = np.linspace(0, 21e-9, 2101)
    voltage = np.interp(time, [0, 1e-9, 11e-9, 21e-9], [1.485, 1.485, 1.815, 1.815])
    leakage = 1e-9 * voltage
    current = 2e-12 * np.gradient(voltage, time) + leakage
    capacitance = ramp.charge_capacitance(time, current, voltage, lambda volts: 1e-9 * volts)
    assert capacitance == pytest.approx(2e-12, rel=1e-3)
    unleaked = ramp.charge_capacitance(time, current, voltage, lambda volts: 0 * volts)
    assert unleaked > capacitance
    with pytest.raises(ramp.RampError, match="did not move"):
        ramp.charge_capacitance(time, current, np.full(len(time), 1.5), lambda volts: 0 * volts)
    with pytest.raises(ramp.RampError, match="increasing"):
        ramp.charge_capacitance(time[::-1], current, voltage, lambda volts: 0 * volts)


def test_bench_figures_pick_the_worst_edge_in_both_orders():
    print("the bench takes the worse edge whichever comes first")
    good = {"v_start": 0.0, "v_end": 1.5, "v_tables": 1.503, "measured_v_per_s": 1e9, "written_v_per_s": 1.01e9}
    bad = {"v_start": 3.3, "v_end": 0.7, "v_tables": 0.6, "measured_v_per_s": 2e9, "written_v_per_s": 2.2e9}
    for edges in ({"rising": good, "falling": bad}, {"falling": bad, "rising": good}):
        figures, missing = ramp_check.bench_figures(edges, 0.57e-12, 0.6e-12)
        assert missing == []
        assert figures["rate_excess"] == pytest.approx(0.1 / 0.05)
        assert figures["end_excess"] == pytest.approx(0.1 / (0.02 * 2.6))
        assert figures["c_comp_excess"] == pytest.approx(0.03 / 0.06)

    print("an edge whose written ramp is NA counts as a rate of zero, which fails at 20")
    unwritten = dict(bad)
    del unwritten["written_v_per_s"]
    figures, missing = ramp_check.bench_figures({"rising": good, "falling": unwritten}, 1e-12, 1e-12)
    assert missing == ["falling"]
    assert figures["rate_excess"] == pytest.approx(20.0)
    with pytest.raises(ramp_check.RampCheckError, match="no DC range"):
        ramp_check.bench_figures({"rising": dict(good, v_end=0.0)}, 1e-12, 1e-12)


def test_waveform_fixtures_from_the_pad_file():
    print("four fixtures: each edge into R_fixture to ground and to Vcc, with the corner's window")
    pad = corners.load_pad(PAD)
    columns = corners.read_corners(PAD)
    fixtures = transient.waveform_fixtures(pad, columns["max"])
    assert sorted(fixtures) == ["falling_gnd", "falling_vcc", "rising_gnd", "rising_vcc"]
    assert fixtures["rising_gnd"]["v_fixture"] == 0.0 and fixtures["falling_vcc"]["v_fixture"] == 5.5
    assert fixtures["rising_vcc"]["r_load"] == 50.0 and fixtures["falling_gnd"]["window_ns"] == 100.0
    for change, message in ((lambda p: p.pop("transients"), "no \\[transients\\]"),
                            (lambda p: p["transients"].pop("step_ps"), "no step_ps"),
                            (lambda p: p["transients"]["window_ns"].pop("ff"), "no window for corner ff"),
                            (lambda p: p["transients"].update(r_fixture=0), "positive"),
                            (lambda p: p["transients"].update(step_ps="fast"), "not a number"),
                            (lambda p: p["transients"]["window_ns"].update(ff=5), "too short")):
        broken = corners.load_pad(PAD)
        change(broken)
        with pytest.raises(transient.TransientError, match=message):
            transient.waveform_fixtures(broken, columns["max"])

    print("the ramp bench takes rising into ground and falling into Vcc, with its own window")
    ramp_fixtures = transient.ramp_fixtures(pad, columns["min"])
    assert ramp_fixtures["rising"]["v_fixture"] == 0.0 and ramp_fixtures["falling"]["v_fixture"] == 3.0
    assert ramp_fixtures["falling"]["window_ns"] == 40.0
    broken = corners.load_pad(PAD)
    broken["ramp"]["window_ns"].pop("ss")
    with pytest.raises(transient.TransientError, match="no window for corner ss"):
        transient.ramp_fixtures(broken, columns["min"])


def corner_tables(column, vc_mv, offset):
    grid = np.arange(-1000, 2001, 50)
    curve = Curve(grid, 1e-3 * (grid / 1000) + offset)
    power_axis = np.arange(-1000, 2001, 50)
    table_curves = {
        "pulldown": curve, "pullup": Curve(grid, -curve.current),
        "gnd_clamp": Curve(np.arange(-1000, 1, 50), np.zeros(21)),
        "power_clamp": Curve(power_axis, np.zeros(len(power_axis))),
    }
    curves = {"low": curve, "high": Curve(grid, -curve.current), "z": Curve(grid, np.zeros(len(grid)))}
    return CornerTables(column, vc_mv, table_curves, curves, 0.0)


def test_anchor_rows_bracket_the_fixture_end():
    print("an anchor at 1234 mV adds the grid points 1200 and 1250 to the pulldown and clamps, and "
          "Vc - 1234 = 766 mV brackets the pullup at 750 and 800")
    columns = {"typ": corner_tables("typ", 2000, 0.0), "min": corner_tables("min", 2000, 1e-6),
               "max": corner_tables("max", 2000, 2e-6)}
    assembler = tables.Assembler(columns, 1000, -1000, {"typ": [("low", 1234.0), ("high", 1234.0)]})
    assert {1200, 1250} <= set(assembler.rows["pulldown"])
    assert {750, 800} <= set(assembler.rows["pullup"])
    assert {750, 800} <= set(assembler.rows["power_clamp"])
    assert 1200 not in assembler.rows["gnd_clamp"]
    with pytest.raises(tables.TableError, match="not extracted"):
        tables.Assembler(columns, 1000, -1000, {"nokit": [("low", 1000.0)]})
    with pytest.raises(tables.TableError, match="finite"):
        tables.Assembler(columns, 1000, -1000, {"typ": [("low", float("nan"))]})
