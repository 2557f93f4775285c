"""Terminations and pulls on the three-state curve"""

import tempfile

import numpy as np
import pytest
from conftest import ROOT, in_fresh_process

from odpad_ivwatch.spice import deck
from odpad_ivwatch.report import report
from odpad_ivwatch.extract import structures, sweep
from odpad_ivwatch.kit.corners import Corner
from odpad_ivwatch.extract.structures import StructureError
from odpad_ivwatch.extract.sweep import Curve

VTYP_MV = 3300
VCC_MV = {"typ": 3300, "min": 3000, "max": 5500}
NAMES = {"typ": "tt", "min": "ss", "max": "ff"}
GRID_MV = np.arange(-3600, 9101, 50, dtype=np.int64)


def resistor(conductance_s, rail_v):
    """Three-state current of a conductance to a rail, in amperes into the pad."""
    return Curve(GRID_MV, conductance_s * (GRID_MV / 1000 - rail_v))


def three_state(per_column):
    return {column: (NAMES[column], VCC_MV[column], curve) for column, curve in per_column.items()}


def quiet():
    return Curve(GRID_MV, np.full(len(GRID_MV), -3e-9))


def test_fit_of_a_resistor_to_each_rail():
    print("1 kohm to GND and to Vcc: conductance, zero crossing and rail")
    to_gnd = structures.fit("tt", "typ", 3300, resistor(1e-3, 0.0))
    to_vcc = structures.fit("tt", "typ", 3300, resistor(1e-3, 3.3))
    split = structures.fit("tt", "typ", 3300, resistor(1e-3, 1.4))
    assert to_gnd.conductance_s == pytest.approx(1e-3, rel=1e-9)
    assert to_gnd.zero_v == pytest.approx(0.0, abs=1e-9)
    assert to_vcc.zero_v == pytest.approx(3.3, rel=1e-9)
    assert [structures.classify(one) for one in (to_gnd, to_vcc, split)] == ["GND", "Vcc", "split"]


def test_fit_uses_only_the_span_from_a_tenth_to_nine_tenths_of_vc():
    print("a clamp knee outside 0.1 Vc to 0.9 Vc leaves the fit untouched")
    current = 1e-3 * GRID_MV / 1000
    current = np.where(GRID_MV < 300, current - 1.0, current)
    current = np.where(GRID_MV > 3000, current + 1.0, current)
    one = structures.fit("tt", "typ", 3300, Curve(GRID_MV, current))
    assert one.conductance_s == pytest.approx(1e-3, rel=1e-9)
    assert one.points == len(GRID_MV[(GRID_MV >= 330) & (GRID_MV <= 2970)])


@pytest.mark.parametrize("conductance_s, expected", [(10.1e-6, True), (9.9e-6, False)])
def test_threshold_on_each_side(conductance_s, expected):
    print(f"{conductance_s * 1e6:g} uS against the 10 uS threshold")
    verdict = structures.survey(three_state({"typ": resistor(conductance_s, 0.0), "min": quiet(),
                                             "max": quiet()}), VTYP_MV)
    assert verdict["termination"] is expected
    assert verdict["fits"]["tt"]["termination"] is expected


@pytest.mark.parametrize("order", ["gnd first", "vcc first"])
def test_the_strongest_corner_names_the_kind_in_both_orders(order):
    print(f"a 1 mS termination to GND and a 2 mS one to Vcc, {order}")
    weak_gnd = resistor(1e-3, 0.0)
    strong_vcc = {"typ": resistor(2e-3, 3.3), "max": resistor(2e-3, 5.5)}
    if order == "gnd first":
        curves = {"typ": weak_gnd, "min": quiet(), "max": strong_vcc["max"]}
        strongest = "ff"
    else:
        curves = {"typ": strong_vcc["typ"], "min": quiet(), "max": resistor(1e-3, 0.0)}
        strongest = "tt"
    verdict = structures.survey(three_state(curves), VTYP_MV)
    assert verdict["termination"]
    assert verdict["strongest"] == strongest
    assert verdict["kind"] == "Vcc"
    assert verdict["kinds"] == ["GND", "Vcc"]
    assert verdict["lands_in"] == ["POWER Clamp"]


def test_a_missing_corner_fails():
    print("a three-state curve without its min corner is refused")
    with pytest.raises(StructureError, match="min column is missing"):
        structures.survey(three_state({"typ": quiet(), "max": quiet()}), VTYP_MV)


def test_garbled_curves_fail():
    print("a curve with too few points on the span or a NaN on it is refused")
    with pytest.raises(StructureError, match="fewer than"):
        structures.fit("tt", "typ", 3300, Curve(np.array([0, 3300]), np.array([0.0, 1.0])))
    broken = resistor(1e-3, 0.0)
    broken.current[np.flatnonzero(GRID_MV == 1650)] = np.nan
    with pytest.raises(StructureError, match="not finite"):
        structures.fit("tt", "typ", 3300, broken)


def test_gap_current_at_the_max_corner():
    print("the current on 0 to Vc - Vtyp is reported at the corner whose Vc is above Vtyp")
    curve = resistor(1e-3, 0.0)
    verdict = structures.survey(three_state({"typ": quiet(), "min": quiet(), "max": curve}), VTYP_MV)
    assert [gap["corner"] for gap in verdict["gaps"]] == ["ff"]
    gap = verdict["gaps"][0]
    assert gap["span_v"] == [0.0, 2.2]
    assert gap["pad_v"] == pytest.approx(2.2)
    assert gap["current_a"] == pytest.approx(2.2e-3)
    assert gap["bound_share"] == pytest.approx(2.2e-3 / 110e-6)


def test_report_names_the_termination():
    print("the report says which termination was found, with its rail and table")
    verdict = structures.survey(three_state({"typ": resistor(1e-3, 0.0), "min": resistor(1e-3, 0.0),
                                             "max": resistor(1e-3, 0.0)}), VTYP_MV)
    text = "\n".join(report.structures_section({"structures": verdict}))
    assert "A termination to GND was found: 1000 ohm" in text
    assert "[POWER Clamp]" in text
    assert text.count("| yes |") == 3
    none = structures.survey(three_state({"typ": quiet(), "min": quiet(), "max": quiet()}), VTYP_MV)
    text = "\n".join(report.structures_section({"structures": none}))
    assert "No termination or pull was found" in text


def test_pad_three_state(kind):
    from odpad_ivwatch.spice.session import Session

    cell = f"test_pad_r1k_{kind}"
    pad = {"cell": cell, "pad": "PAD", "levels": {}, "open": [],
           "supplies": {"reference": "VDDIO", "core": "VCCD",
                        "pins": {"VDDIO": "VDDIO", "VCCD": "VCCD", "VSSIO": "VSSIO"}},
           "enable": {"pin": "OE_N", "on": "0", "off": "VCCD"}, "data": {"pin": "OUT", "low": "0", "high": "VCCD"}}
    corner = Corner("typ", "tt", "tt", None, 25.0, {"VDDIO": 3300, "VCCD": 1800, "VSSIO": 0}, 3300, 1800,
                    0.8, 2.5, "OE_N")
    session = Session(tempfile.mkdtemp(prefix="ivwatch_structures_"), cell)
    netlist = ROOT / "tests/cases/pads" / f"{cell}.spice"
    session.load(deck.render(pad, corner, str(netlist), "* own models", deck.sweep_drive()))
    sweep.set_levels(session, (1.8, 0.0))
    curve = sweep.pad_current(session, -500, 3800, 50, f"{cell} three-state")
    return curve.voltage_mv, curve.current


test_pad_three_state.__test__ = False


@pytest.mark.parametrize("kind, rail", [("gnd", "GND"), ("vcc", "Vcc")])
def test_termination_pad_against_its_hand_value(kind, rail):
    print(f"the 1 kohm test pad to {rail}: fitted conductance within 2 % of 1 mS")
    voltage_mv, current = in_fresh_process(test_pad_three_state, kind)
    one = structures.fit("tt", "typ", 3300, Curve(voltage_mv, current))
    print(f"  {one.conductance_s * 1e3:.5f} mS, zero crossing {one.zero_v:.4f} V")
    assert one.conductance_s == pytest.approx(1e-3, rel=0.02)
    assert structures.classify(one) == rail


def test_input_pad_survey_from_its_clamp_tables():
    print("an input pad's corners hold no driver table, and the survey judges them from the three-state curve")
    from odpad_ivwatch.extract import subtract

    per_column = {}
    for column, vc_mv in VCC_MV.items():
        tables = subtract.subtract(NAMES[column], vc_mv, {"z": resistor(1e-3, 0.0)}, -3600, modes=("z",))
        assert set(tables.tables) == {"gnd_clamp", "power_clamp"}
        per_column[column] = (NAMES[column], vc_mv, tables.curves["z"])
    verdict = structures.survey(per_column, VTYP_MV)
    print(f"  {structures.describe(verdict)}")
    assert verdict["termination"] and verdict["kind"] == "GND"
    assert verdict["lands_in"] == ["POWER Clamp"]


def analog_pad_three_state(folder):
    """The three-state curve of sg13g2_IOPadAnalog at typ, on the prepared netlist of the kit."""
    from conftest import kit_pad_session

    session, _, _ = kit_pad_session(ROOT / "pads" / "sg13g2_IOPadAnalog.toml", folder)
    curve = sweep.pad_current(session, -1000, 4300, 50, "analog pad three-state")
    return curve.voltage_mv, curve.current


analog_pad_three_state.__test__ = False


@pytest.fixture(scope="module")
def analog_curve(tmp_path_factory):
    return in_fresh_process(analog_pad_three_state, tmp_path_factory.mktemp("analog"))


@pytest.mark.parametrize("added_s, expected", [(0.0, False), (9.9e-6, False), (10.1e-6, True)])
def test_analog_pad_clamps_against_the_threshold(analog_curve, added_s, expected):
    print(f"sg13g2_IOPadAnalog at typ with {added_s * 1e6:g} uS to GND added, against the 10 uS threshold")
    voltage_mv, current = analog_curve
    pad = Curve(voltage_mv, current)
    alone = structures.fit("typ", "typ", 3300, pad)
    print(f"  the clamps alone: {structures.siemens(alone.conductance_s)}, largest |I| on the span "
          f"{np.max(np.abs(current[(voltage_mv >= 330) & (voltage_mv <= 2970)])) * 1e9:.3g} nA")
    assert abs(alone.conductance_s) < 1e-8
    added = Curve(voltage_mv, current + added_s * voltage_mv / 1000)
    names = {"typ": "typ", "min": "slow", "max": "fast"}
    verdict = structures.survey({column: (names[column], 3300, added) for column in names}, VTYP_MV)
    print(f"  {structures.describe(verdict)}")
    assert verdict["termination"] is expected
    if expected:
        assert verdict["kind"] == "GND"
