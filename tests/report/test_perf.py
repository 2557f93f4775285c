"""Hand flow decks, outputs and time ratios"""

import re

import numpy as np
import pytest
from conftest import small_corner, small_pad

from odpad_ivwatch.spice import deck
from odpad_ivwatch.report import perf
from odpad_ivwatch.extract import sweep

TEST_PAD = small_pad("test_r1k")
TEST_CORNER = small_corner()
RESISTOR = """* 1 kohm from PAD to VSSIO
.subckt test_r1k PAD OUT OE_N VDDIO VCCD VSSIO
Rterm PAD VSSIO 1k
.ends test_r1k
"""


def two_runs(start, stop, runs):
    coarse = np.arange(start, stop + 1, sweep.COARSE_MV)
    fine = [np.arange(low, high + 1, sweep.FINE_MV) for low, high in runs]
    return np.unique(np.concatenate([coarse] + fine))


def swept_points(text):
    """Millivolts of every dc command of a control block, by output file."""
    points = {}
    lines = text.splitlines()
    for line, following in zip(lines, lines[1:]):
        found = re.fullmatch(r"dc vdrive (\S+) (\S+) (\S+)", line)
        if found:
            start, stop, step = (round(float(value) * 1000) for value in found.groups())
            points[following.split()[1]] = np.arange(start, stop + 1, step)
    return points


def test_split_into_dc_runs():
    print("a coarse span with two fine runs, the second on its last interval")
    voltage = two_runs(-1000, 1000, [(-500, -400), (950, 1000)])
    assert perf.dc_runs(voltage) == [(-1000, 1000, 50), (-500, -400, 10), (950, 1000, 10)]

    print("refusals: a step on neither grid, a fine run off the coarse grid, one point")
    with pytest.raises(perf.PerfError, match="on neither grid"):
        perf.dc_runs([0, 50, 70, 100])
    with pytest.raises(perf.PerfError, match="not a coarse span"):
        perf.dc_runs([0, 10, 60, 70, 80, 90, 100])
    with pytest.raises(perf.PerfError, match="too few"):
        perf.dc_runs([0])


def test_control_block_has_exactly_the_points(tmp_path):
    print("control block of a curve with two fine runs sweeps exactly its points")
    netlist = tmp_path / "r1k.spice"
    netlist.write_text(RESISTOR)
    voltage = two_runs(-3300, 6600, [(-800, -600), (3250, 3400)])
    plans = {"low": perf.dc_runs(voltage)}
    text = perf.hand_deck(TEST_PAD, TEST_CORNER, netlist, "* no models", sweep.plan_levels(TEST_PAD, TEST_CORNER),
                          plans)
    points = swept_points(text)
    assert sorted(points) == ["low_0.dat", "low_1.dat", "low_2.dat"]
    assert np.array_equal(np.unique(np.concatenate(list(points.values()))), voltage)
    assert len(points["low_0.dat"]) == 199 and len(points["low_1.dat"]) == 21 and len(points["low_2.dat"]) == 16

    # the control block goes inside the deck, ahead of its one .end
    assert text.count(".control") == 1 and text.rstrip().endswith(".endc\n.end")
    assert "alter venable dc = 0.0000" in text


def write_output(path, rows):
    path.write_text(" v-sweep  vpad#branch\n" + "".join(f"{row}\n" for row in rows))


def test_reader_refusals(tmp_path):
    print("hand flow outputs: a garbled line, a missing file and a short file each fail")
    run = (0, 100, 50)
    write_output(tmp_path / "good.dat", ["0.0 -1e-3", "0.05 -2e-3", "0.1 -3e-3"])
    curve = perf.read_output(tmp_path / "good.dat", run, "good")
    assert np.array_equal(curve.voltage_mv, [0, 50, 100]) and np.allclose(curve.current, [1e-3, 2e-3, 3e-3])

    write_output(tmp_path / "garbled.dat", ["0.0 -1e-3", "0.05 -2e-3x", "0.1 -3e-3"])
    with pytest.raises(perf.PerfError, match="line 3 is not two numbers"):
        perf.read_output(tmp_path / "garbled.dat", run, "garbled")
    with pytest.raises(perf.PerfError, match="missing"):
        perf.read_output(tmp_path / "absent.dat", run, "absent")
    write_output(tmp_path / "short.dat", ["0.0 -1e-3", "0.05 -2e-3"])
    with pytest.raises(perf.PerfError, match="holds 2 points, 3 were planned"):
        perf.read_output(tmp_path / "short.dat", run, "short")
    with pytest.raises(perf.PerfError, match="missing"):
        perf.read_sweeps(tmp_path, {"low": [run]}, "no outputs")


def test_ratios_by_hand():
    print("totals and ratios of three unequal corners on 3 and on 2 workers")
    per_corner = {"tt": {"extraction": 100.0, "hand": 60.0, "limit": 40.0},
                  "ss": {"extraction": 130.0, "hand": 90.0, "limit": 70.0},
                  "ff": {"extraction": 80.0, "hand": 50.0, "limit": 30.0}}
    total, ratio = perf.totals(per_corner, 150.0, 95.0, 3)
    assert total["sum"] == {"extraction": 310.0, "hand": 200.0, "limit": 140.0}
    assert total["wall"] == {"extraction": 150.0, "hand": 95.0, "limit": 70.0}
    assert ratio["wall"]["hand_to_extraction"] == pytest.approx(95 / 150)
    assert ratio["wall"]["extraction_to_limit"] == pytest.approx(150 / 70)
    assert ratio["wall"]["hand_to_limit"] == pytest.approx(95 / 70)
    assert ratio["sum"]["hand_to_extraction"] == pytest.approx(200 / 310)
    assert ratio["sum"]["extraction_to_limit"] == pytest.approx(310 / 140)
    assert ratio["sum"]["hand_to_limit"] == pytest.approx(200 / 140)

    # on 2 workers ss runs alone and ff follows tt
    total, _ = perf.totals(per_corner, 150.0, 95.0, 2)
    assert total["wall"]["limit"] == 70.0
    assert perf.parallel_span([40.0, 70.0, 50.0], 2) == 90.0


def test_hand_run_of_a_resistor(tmp_path):
    print("ngspice -b of 1 kohm in the fixture: the current is V / (1 kohm + the fixture short)")
    netlist = tmp_path / "r1k.spice"
    netlist.write_text(RESISTOR)
    voltage = two_runs(-1000, 2000, [(-300, -200), (1950, 2000)])
    plans = {"low": perf.dc_runs(voltage), "z": [(-500, 500, 50)]}
    text = perf.hand_deck(TEST_PAD, TEST_CORNER, netlist, "* no models", sweep.plan_levels(TEST_PAD, TEST_CORNER),
                          plans)
    job = {"label": "r1k", "plans": plans, "deck": text, "run_dir": str(tmp_path / "run")}
    result = perf.run_hand(perf.ngspice_program(), job)
    print(f"  {result['points']} points in {result['wall']:.2f} s")

    resistance = 1000 + deck.FIXTURE_SHORT_OHM
    for mode, curve in result["curves"].items():
        expected = curve.voltage_mv / 1000 / resistance
        assert np.array_equal(curve.voltage_mv, perf.plan_points(plans[mode]))
        nonzero = curve.voltage_mv != 0
        assert np.max(np.abs(curve.current[nonzero] / expected[nonzero] - 1)) < 1e-9
        assert np.all(np.abs(curve.current[~nonzero]) < 1e-15)


def test_current_comparison_picks_the_worst_in_both_orders():
    print("the worst point is found whichever corner holds it, and a point just past the tolerance fails")
    axis = np.array([0, 50, 100])
    kept = {"tt": {"low": sweep.Curve(axis, np.array([1e-3, 2e-3, 3e-3]))},
            "ss": {"low": sweep.Curve(axis, np.array([1e-3, 2e-3, 3e-3]))}}
    for worse in ("tt", "ss"):
        hand = {name: {"low": sweep.Curve(axis, kept[name]["low"].current.copy())} for name in kept}
        hand["tt"]["low"].current[1] += 0.4e-9
        hand["ss"]["low"].current[2] += 1.2e-9
        if worse == "tt":
            hand["tt"]["low"].current[1] += 0.8e-9
        result = perf.compare(kept, hand)
        assert result["worst"]["corner"] == worse
        assert result["worst"]["pad_mv"] == (50 if worse == "tt" else 100)
        assert result["within_tolerance"]

    # 1e-6 of 2 mA is 2 nA
    hand = {name: {"low": sweep.Curve(axis, kept[name]["low"].current.copy())} for name in kept}
    hand["tt"]["low"].current[1] += 2.01e-9
    result = perf.compare(kept, hand)
    assert not result["within_tolerance"] and result["worst"]["share"] == pytest.approx(1.005, rel=1e-6)
    hand["tt"]["low"] = sweep.Curve(np.array([0, 50, 150]), hand["tt"]["low"].current)
    with pytest.raises(perf.PerfError, match="other pad voltages"):
        perf.compare(kept, hand)
