"""Sensitivity of [GND Clamp] to a substituted device"""

import tempfile
from pathlib import Path

import numpy as np
import pytest
from conftest import in_fresh_process

from odpad_ivwatch.extract import sensitivity
from odpad_ivwatch.extract.sensitivity import SensitivityError
from odpad_ivwatch.extract.sweep import Curve

NETLIST = """* nested instances of a device subcircuit
.subckt esd_cell IN GND
XI1 IN GND GND GND kit_esd m=1 w=5.4 l=0.6
.ends esd_cell
.subckt middle A GND
Xleft A GND esd_cell
Xright A GND esd_cell
.ends middle
.subckt top PAD GND
Xpath PAD GND middle
Xdirect PAD GND esd_cell
.ends top
"""

CONFIG = """[[substitution]]
kit = "sky130"
subckt = "esd_cell"
instance = "XI1"
before = "m=1 w=5.4 l=0.6"
after = "m={{5.4/17.5}} w=17.5 l=0.6"
reason = "no model bin"
{sensitivity}
"""


def written(tmp_path, sensitivity_text):
    netlist = tmp_path / "top.spice"
    netlist.write_text(NETLIST)
    config = tmp_path / "netlist.toml"
    config.write_text(CONFIG.format(sensitivity=sensitivity_text))
    return netlist, config


def test_plan_names_every_flattened_device(tmp_path):
    print("three instances of the substituted subcircuit, at two depths, each named as ngspice flattens it")
    netlist, config = written(tmp_path, '[substitution.sensitivity]\ndevice = "Mkit_esd"\nfactors = [0.5, 2.0]')
    rows = sensitivity.plan(netlist, "top", config)
    assert len(rows) == 1
    assert rows[0]["factors"] == [0.5, 2.0]
    assert rows[0]["devices"] == ["m.xdut.xpath.xleft.xi1.mkit_esd", "m.xdut.xpath.xright.xi1.mkit_esd",
                                  "m.xdut.xdirect.xi1.mkit_esd"]


def test_plan_without_a_sensitivity_is_empty(tmp_path):
    netlist, config = written(tmp_path, "")
    assert sensitivity.plan(netlist, "top", config) == []


@pytest.mark.parametrize("text, message", [
    ('[substitution.sensitivity]\nfactors = [0.5]', "has no device"),
    ('[substitution.sensitivity]\ndevice = "Mkit_esd"', "has no factors"),
    ('[substitution.sensitivity]\ndevice = "Mkit_esd"\nfactors = [1.0]', "differ from 1"),
    ('[substitution.sensitivity]\ndevice = "Mkit_esd"\nfactors = [-0.5]', "must be positive"),
])
def test_garbled_plans_fail(tmp_path, text, message):
    print(f"a sensitivity row that {message} is refused")
    netlist, config = written(tmp_path, text)
    with pytest.raises(SensitivityError, match=message):
        sensitivity.plan(netlist, "top", config)


GRID = np.array([-600, -550, -500, -450, -400, 0], dtype=np.int64)
NOMINAL = np.array([-20e-3, -10e-3, -2e-3, -300e-6, -40e-6, -1e-9])


@pytest.mark.parametrize("first, second", [(80e-6, 60e-6), (60e-6, 80e-6)])
def test_worst_point_by_share_of_the_bound_in_both_orders(first, second):
    print(f"moves of {first * 1e6:g} and {second * 1e6:g} uA where the bound is the 50 uA floor")
    moves = np.zeros(len(GRID))
    moves[3], moves[4] = first, second
    result = sensitivity.gnd_clamp_move(Curve(GRID, NOMINAL), Curve(GRID, NOMINAL + moves), -600)
    worst = -0.45 if first > second else -0.4
    assert result["pad_v"] == pytest.approx(worst)
    assert result["move_a"] == pytest.approx(max(first, second))
    assert result["bound_share"] == pytest.approx(max(first, second) / 50e-6)
    assert result["largest_at_v"] == pytest.approx(worst)


def test_the_bound_share_and_the_largest_move_can_name_different_points():
    print("a large move on a large current and a small one on a small current")
    moves = np.zeros(len(GRID))
    moves[0], moves[4] = 400e-6, 60e-6
    result = sensitivity.gnd_clamp_move(Curve(GRID, NOMINAL), Curve(GRID, NOMINAL + moves), -600)
    assert result["pad_v"] == pytest.approx(-0.4)
    assert result["bound_share"] == pytest.approx(60e-6 / 50e-6)
    assert result["largest_at_v"] == pytest.approx(-0.6)
    assert result["largest_move_a"] == pytest.approx(400e-6)


def test_the_move_is_taken_after_each_curve_loses_its_0_v_value():
    print("a shift of the whole curve does not move the GND clamp table")
    result = sensitivity.gnd_clamp_move(Curve(GRID, NOMINAL), Curve(GRID, NOMINAL + 1e-3), -600)
    assert result["bound_share"] == pytest.approx(0.0, abs=1e-9)


def test_garbled_sweeps_fail():
    print("a varied sweep off the grid, one with a NaN and a nominal curve without 0 V are refused")
    with pytest.raises(SensitivityError, match="not on the grid"):
        sensitivity.gnd_clamp_move(Curve(GRID, NOMINAL), Curve(GRID[1:], NOMINAL[1:]), -600)
    broken = NOMINAL.copy()
    broken[2] = np.nan
    with pytest.raises(SensitivityError, match="not finite"):
        sensitivity.gnd_clamp_move(Curve(GRID, NOMINAL), Curve(GRID, broken), -600)
    with pytest.raises(SensitivityError, match="does not reach 0 V"):
        sensitivity.gnd_clamp_move(Curve(GRID[:-1], NOMINAL[:-1]), Curve(GRID[:-1], NOMINAL[:-1]), -600)
    with pytest.raises(SensitivityError, match="no esd0 sweep"):
        sensitivity.moves({"z_mv": GRID, "z_a": NOMINAL}, [{"subckt": "esd_cell", "factor": 0.5, "key": "esd0"}],
                          -600)


DEVICE_DECK = """* multiplier of a BSIM4 device inside an instance that carries m
.model nesd nmos level=54 version=4.5
.subckt esd_cell D G S
Mesd D G S S nesd w=17.5u l=0.6u
.ends esd_cell
Vd d 0 dc 1.0
Vg g 0 dc 0.8
XI1 d g 0 esd_cell m={multiplier}
.end
"""


def drain_currents(multiplier, altered_to=None):
    from odpad_ivwatch.spice.session import Session

    session = Session(tempfile.mkdtemp(prefix="ivwatch_sensitivity_"), "multiplier")
    session.load(DEVICE_DECK.format(multiplier=multiplier))
    device = "m.xi1.mesd"
    shown = sensitivity.read_multiplier(session, device)
    if altered_to is not None:
        sensitivity.set_multiplier(session, device, altered_to)
    vectors = session.dc("vd", 0, 1500, 100, "drain sweep", ["vd#branch"])
    return shown, -vectors["vd#branch"]


drain_currents.__test__ = False


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_altered_multiplier_against_a_second_netlist(factor):
    print(f"m altered in the session to x{factor:g} against a netlist written with that m")
    nominal = 5.4 / 17.5
    shown, altered = in_fresh_process(drain_currents, f"{nominal:.9g}", factor * nominal)
    assert shown == pytest.approx(nominal, rel=1e-5)
    _, written_m = in_fresh_process(drain_currents, f"{factor * nominal:.9g}")
    _, unscaled = in_fresh_process(drain_currents, f"{nominal:.9g}")
    print(f"  at 1.5 V: nominal {unscaled[-1]:.4e} A, altered {altered[-1]:.4e} A, written {written_m[-1]:.4e} A")
    assert np.max(np.abs(altered - written_m)) <= 1e-6 * np.max(np.abs(written_m))
    assert altered[-1] == pytest.approx(factor * unscaled[-1], rel=1e-3)
