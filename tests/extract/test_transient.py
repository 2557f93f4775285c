"""Fixture branch, ramp transients and the charge ramp in ngspice"""

import tempfile

import numpy as np
import pytest
from conftest import ROOT, in_fresh_process

from odpad_ivwatch.spice import deck
from odpad_ivwatch.extract import ramp, sweep, transient
from odpad_ivwatch.kit.corners import Corner

DRIVER = ROOT / "tests/cases/driver_pad.spice"
CAPACITOR = ROOT / "tests/cases/capacitor_pad.spice"
SUPPLIES = {"reference": "VDDIO", "core": "VCCD", "pins": {"VDDIO": "VDDIO", "VCCD": "VCCD", "VSSIO": "VSSIO"}}
CORNER = Corner("typ", "tt", "tt", None, 25.0, {"VDDIO": 3300, "VCCD": 1800, "VSSIO": 0},
                3300, 1800, 0.8, 2.5, "OE_N")
LEVELS = {"low": (0.0, 0.0), "high": (0.0, 1.8), "z": (1.8, 0.0)}
SOURCE_OHM = 25.0
PAD_FARAD = 1e-12


def pad_of(cell):
    return {"cell": cell, "pad": "PAD", "supplies": SUPPLIES, "levels": {}, "open": [],
            "enable": {"pin": "OE_N", "on": "0", "off": "VCCD"}, "data": {"pin": "OUT", "low": "0", "high": "VCCD"}}


def session_for(netlist, cell, drive_text=None):
    from odpad_ivwatch.spice.session import Session

    session = Session(tempfile.mkdtemp(prefix="ivwatch_transient_"), cell)
    text = deck.render(pad_of(cell), CORNER, str(netlist), "* no device models", deck.sweep_drive())
    if drive_text is not None:
        text = text.replace(f"Rfixture pad_fixture pad_drive {deck.FIXTURE_SHORT_OHM:g}", drive_text)
    session.load(text)
    return session


def driver_sweep(short):
    session = session_for(DRIVER, "test_driver_pad", short)
    sweep.set_levels(session, LEVELS["low"])
    return sweep.pad_current(session, -1000, 4000, 250, "driver sweep").current


def test_fixture_branch_leaves_the_sweep_unchanged():
    print("the driver pad swept through the 1 uohm branch and through an ideal short: the same currents")
    with_branch = in_fresh_process(driver_sweep, None)
    shorted = in_fresh_process(driver_sweep, "Vshort pad_fixture pad_drive dc 0")
    print(f"  largest current {np.max(np.abs(shorted)) * 1e3:.1f} mA, largest relative change "
          f"{np.max(np.abs(with_branch - shorted) / np.maximum(np.abs(shorted), 1e-9)):.2e}")
    assert np.max(np.abs(shorted)) > 0.1
    assert np.all(np.abs(with_branch - shorted) <= 1e-5 * np.maximum(np.abs(shorted), 1e-6))


def driver_edges():
    session = session_for(DRIVER, "test_driver_pad")
    fixtures = {"rising": {"r_load": 50.0, "v_fixture": 0.0, "window_ns": 2.0, "step_ps": 1.0},
                "falling": {"r_load": 50.0, "v_fixture": 3.3, "window_ns": 2.0, "step_ps": 1.0}}
    results = {}
    for edge, fixture in fixtures.items():
        levels_from, levels_to = transient.edge_levels(LEVELS, edge)
        results[edge] = transient.fixture_edge(session, levels_from, levels_to, fixture, "pad", f"driver {edge}")
    return results


def analytic_edge(v_source_end, r_load, v_fixture, start, stop):
    """Pad voltage of the 25 ohm driver with 1 pF, its source ramping in 100 ps, by exact integration."""
    thevenin = r_load / (SOURCE_OHM + r_load)
    tau = PAD_FARAD * SOURCE_OHM * r_load / (SOURCE_OHM + r_load)
    time = np.linspace(0, 3e-9, 300001)
    ramp_start = transient.EDGE_DELAY_S
    ramp_time = transient.EDGE_TRANSITION_S
    source = np.interp(time, [ramp_start, ramp_start + ramp_time], [start, stop])
    target = thevenin * source + (1 - thevenin) * v_fixture
    voltage = np.empty(len(time))
    voltage[0] = target[0]
    step = time[1] - time[0]
    decay = np.exp(-step / tau)
    for index in range(1, len(time)):
        # exact for a target that moves linearly over the step
        slope = (target[index] - target[index - 1]) / step
        voltage[index] = (target[index] - slope * tau) + (voltage[index - 1] - target[index - 1] + slope * tau) * decay
    return time, voltage


def test_driver_ramp_against_hand_calculation():
    print("the 25 ohm driver into 50 ohm: DC ends and the 20 % to 80 % rate against an exact RC solution")
    results = in_fresh_process(driver_edges)
    cases = {"rising": (0.0, 3.3, 0.0, 0.0, 2.2), "falling": (3.3, 0.0, 3.3, 3.3, 1.1)}
    for edge, (start, stop, v_fixture, v_start, v_end) in cases.items():
        result = results[edge]
        assert result["v_start"] == pytest.approx(v_start, abs=1e-6)
        assert result["v_end"] == pytest.approx(v_end, abs=1e-6)
        dv, dt, _ = ramp.ramp_rate(result["time"], result["voltage"], result["v_start"], result["v_end"], 3.3, edge)
        time, voltage = analytic_edge(3.3, 50.0, v_fixture, start, stop)
        hand_dv, hand_dt, _ = ramp.ramp_rate(time, voltage, v_start, v_end, 3.3, f"hand {edge}")
        print(f"  {edge}: simulated {dv:.4f} V in {dt * 1e12:.2f} ps, hand {hand_dv:.4f} V in {hand_dt * 1e12:.2f} ps")
        assert dv == pytest.approx(hand_dv, rel=1e-6)
        assert dt == pytest.approx(hand_dt, rel=0.01)


def capacitor_charge():
    session = session_for(CAPACITOR, "test_capacitor_pad")
    charge = transient.charge_ramp(session, LEVELS["z"], 3300, "pad", "capacitor charge ramp")
    return charge


def test_charge_ramp_of_a_known_capacitor():
    print("C_comp by charge of the 2 pF test pad, less its 1 Gohm leakage")
    charge = in_fresh_process(capacitor_charge)
    assert charge["span_v"] == pytest.approx((1.485, 1.815))
    capacitance = ramp.charge_capacitance(charge["time"], charge["current"], charge["voltage"],
                                          lambda volts: np.asarray(volts) / 1e9)
    print(f"  {capacitance * 1e12:.4f} pF")
    assert capacitance == pytest.approx(2e-12, rel=1e-3)


def undriven_edge():
    session = session_for(DRIVER, "test_driver_pad")
    fixture = {"r_load": 50.0, "v_fixture": 0.0, "window_ns": 2.0, "step_ps": 1.0}
    result = transient.fixture_edge(session, LEVELS["z"], (1.8, 1.8), fixture, "pad", "three-stated")
    try:
        ramp.ramp_rate(result["time"], result["voltage"], result["v_start"], result["v_end"], 3.3, "three-stated")
    except ramp.RampError as error:
        return str(error)
    return None


def test_a_pad_that_does_not_switch_is_refused():
    print("with the enable off, the edge has no swing and the ramp is refused by name")
    message = in_fresh_process(undriven_edge)
    print(f"  {message}")
    assert message is not None and "did not switch" in message


def sweep_after_transient(bypass):
    from odpad_ivwatch.spice.session import SimulationError

    session = session_for(ROOT / "tests/cases/pads/test_pad_r1k_gnd.spice", "test_pad_r1k_gnd")
    fixture = {"r_load": 50.0, "v_fixture": 0.0, "window_ns": 2.0, "step_ps": 5.0}
    transient.fixture_edge(session, LEVELS["low"], LEVELS["high"], fixture, "pad", "rising edge")
    sweep.set_levels(session, LEVELS["z"])
    if not bypass:
        try:
            sweep.pad_current(session, 1000, 2000, 100, "sweep after the edge")
        except SimulationError as error:
            return str(error)
        return "no refusal"
    session.after_transient = False
    curve = sweep.pad_current(session, 1000, 2000, 100, "sweep after the edge")
    return curve.voltage_mv, curve.current


def test_a_dc_sweep_after_a_transient_is_refused():
    print("a DC sweep that follows a transient in the same session is refused")
    assert "after a transient in the same session is refused" in in_fresh_process(sweep_after_transient, False)


def test_why_the_dc_sweep_after_a_transient_is_refused():
    print("with the refusal bypassed, the 1 kohm test pad's sweep is no longer 1 mS after a 5 ps step transient")
    voltage_mv, current = in_fresh_process(sweep_after_transient, True)
    error = current - voltage_mv / 1e6
    print(f"  largest error {np.max(np.abs(error)) * 1e3:.1f} mA against a largest current of 2 mA")
    assert np.max(np.abs(error)) > 10e-3


def switch_levels(levels):
    session = session_for(DRIVER, "test_driver_pad")
    try:
        return transient.switch_check(session, levels, 3.3, "pad", "driver switch check")
    except transient.TransientError as error:
        return str(error)


def test_switch_check_in_ngspice():
    print("the 25 ohm driver into 1 kohm to 1.65 V: 1.65 +- 1.65 * 1000/1025, so it switches")
    found = in_fresh_process(switch_levels, LEVELS)
    print(f"  OUT low {found['low']:.4f} V, OUT high {found['high']:.4f} V")
    assert found["low"] == pytest.approx(1.65 - 1.65 * 1000 / 1025, abs=1e-3)
    assert found["high"] == pytest.approx(1.65 + 1.65 * 1000 / 1025, abs=1e-3)

    print("with the enable off in both driving modes the pad sits at 1.65 V and is refused")
    message = in_fresh_process(switch_levels, {"low": LEVELS["z"], "high": (1.8, 1.8)})
    print(f"  {message}")
    assert "the pad did not switch" in message and "enable 1.8 V" in message
