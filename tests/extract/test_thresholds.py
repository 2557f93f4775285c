"""Input threshold picks"""

import numpy as np
import pytest

from odpad_ivwatch.extract.thresholds import ThresholdError, located, pick

SUPPLY_V = 1.2
RISING_V = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
FALLING_V = [1.0, 0.9, 0.8, 0.7, 0.6, 0.5]


def rising_out(point):
    return [0.0, 0.1, 0.6, point * SUPPLY_V, 1.15, 1.2]


def falling_out(point):
    return [1.2, 1.1, 0.6, point * SUPPLY_V, 0.05, 0.0]


def expect_error(call, *words):
    with pytest.raises(ThresholdError) as caught:
        call()
    message = str(caught.value)
    print("  raised:", message)
    for word in words:
        assert word in message
    return message


# Limits of the band

@pytest.mark.parametrize("share, expected", [(0.9, 0.8), (0.9001, 0.8), (0.8999, 0.9)])
def test_rising_limit(share, expected):
    found = pick(RISING_V, rising_out(share), SUPPLY_V, "rising", "rising")
    print(f"  output at {share} of the supply: Vinh {found} V")
    assert found == expected


@pytest.mark.parametrize("share, expected", [(0.1, 0.7), (0.0999, 0.7), (0.1001, 0.6)])
def test_falling_limit(share, expected):
    found = pick(FALLING_V, falling_out(share), SUPPLY_V, "falling", "falling")
    print(f"  output at {share} of the supply: Vinl {found} V")
    assert found == expected


@pytest.mark.parametrize("out, expected", [([0.0, 1.15, 0.5, 1.15, 1.2, 1.2], 0.8),
                                           ([0.0, 0.5, 1.15, 0.5, 1.15, 1.2], 0.9)])
def test_rising_pick_after_last_excursion(out, expected):
    found = pick(RISING_V, out, SUPPLY_V, "rising", "rising with a glitch")
    print(f"  output {out}: Vinh {found} V")
    assert found == expected


# Sweeps that give no threshold

def test_output_stays_low():
    print("a rising sweep whose output never leaves the low rail")
    expect_error(lambda: pick(RISING_V, [0.0] * 6, SUPPLY_V, "rising", "stuck low"),
                 "stuck low", "never stays within 10 %")


def test_output_stays_high():
    print("a falling sweep whose output never leaves the high rail")
    expect_error(lambda: pick(FALLING_V, [1.2] * 6, SUPPLY_V, "falling", "stuck high"),
                 "stuck high", "never stays within 10 %")


def test_output_in_band_from_first_point():
    print("a rising sweep whose output is at the high rail from the first point")
    expect_error(lambda: pick(RISING_V, [1.2] * 6, SUPPLY_V, "rising", "already high"),
                 "already high", "from the first point")


def test_output_not_finite():
    out = rising_out(0.95)
    out[2] = float("nan")
    expect_error(lambda: pick(RISING_V, out, SUPPLY_V, "rising", "nan"), "not finite")


def test_lengths_differ():
    expect_error(lambda: pick(RISING_V, rising_out(0.95)[:-1], SUPPLY_V, "rising", "short"), "6 pad voltages", "5 output")


@pytest.mark.parametrize("pad_v, direction", [(FALLING_V, "rising"), (RISING_V, "falling"),
                                               ([0.5, 0.6, 0.6, 0.8, 0.9, 1.0], "rising")])
def test_sweep_direction_mismatch(pad_v, direction):
    print(f"a {direction} pick on pad voltages {pad_v}")
    expect_error(lambda: pick(pad_v, rising_out(0.95), SUPPLY_V, direction, "mismatch"),
                 f"{direction} sweep does not move that way")


# Both thresholds of a corner

def logistic(pad_v, center_v):
    # An output that follows the pad and switches over about 50 mV
    return SUPPLY_V / (1 + np.exp(-(np.asarray(pad_v) - center_v) / 0.01))


def corner_sweeps(rising_center, falling_center):
    arrays = {}
    for direction, center in (("rising", rising_center), ("falling", falling_center)):
        coarse = np.round(np.arange(0, 3301, 5) / 1000, 6)
        fine = np.round(np.arange(round(center * 1e4) - 300, round(center * 1e4) + 301, 5) / 1e4, 6)
        if direction == "falling":
            coarse, fine = coarse[::-1], fine[::-1]
        arrays[f"threshold_{direction}_coarse_v"] = coarse
        arrays[f"threshold_{direction}_coarse_out"] = logistic(coarse, center)
        arrays[f"threshold_{direction}_fine_v"] = fine
        arrays[f"threshold_{direction}_fine_out"] = logistic(fine, center)
    return arrays


def test_located_thresholds():
    found = located(corner_sweeps(1.65, 1.45), SUPPLY_V, "made-up corner")
    print(f"  Vinl {found['vinl']:.4f} V, Vinh {found['vinh']:.4f} V, hysteresis {found['hysteresis_v']:.4f} V")
    vinh = 1.65 + 0.01 * np.log(9)
    vinl = 1.45 - 0.01 * np.log(9)
    assert vinh <= found["vinh"] < vinh + 0.0005
    assert vinl - 0.0005 < found["vinl"] <= vinl
    assert found["vinl"] < found["vinh"]
    assert found["hysteresis_v"] == pytest.approx(0.2, abs=1e-6)


def test_located_thresholds_crossed():
    print("a falling sweep that switches above the rising one")
    expect_error(lambda: located(corner_sweeps(1.45, 1.65), SUPPLY_V, "crossed corner"), "Vinl", "not below Vinh")


def test_located_fine_sweep_reversed():
    arrays = corner_sweeps(1.65, 1.45)
    arrays["threshold_rising_fine_v"] = arrays["threshold_rising_fine_v"][::-1]
    expect_error(lambda: located(arrays, SUPPLY_V, "reversed"), "rising sweep does not move that way")


def test_located_fine_sweep_starts_in_band():
    arrays = corner_sweeps(1.65, 1.45)
    arrays["threshold_rising_fine_out"] = np.full(len(arrays["threshold_rising_fine_out"]), SUPPLY_V)
    expect_error(lambda: located(arrays, SUPPLY_V, "wide"), "already within 10 %", "wider than 50 mV")


def test_located_missing_sweep():
    arrays = corner_sweeps(1.65, 1.45)
    del arrays["threshold_falling_fine_out"]
    expect_error(lambda: located(arrays, SUPPLY_V, "partial"), "threshold_falling_fine_out")


# The input pad sg13g2_IOPadIn

def test_input_pad_plan_and_a_p2c_stuck_at_its_rail():
    print("sg13g2_IOPadIn: the threshold plan of an input pad, then a p2c that never leaves its low rail")
    from conftest import ROOT

    from odpad_ivwatch.extract import job
    from odpad_ivwatch.kit.corners import load_pad, read_corners

    path = ROOT / "pads" / "sg13g2_IOPadIn.toml"
    corner = read_corners(path)["typ"]
    plan = job.threshold_plan(load_pad(path), corner)
    print(f"  plan: {plan}")
    assert plan == {"node": "p2c", "supply_v": pytest.approx(1.2)}
    arrays = corner_sweeps(0.5887, 0.5887)
    arrays["threshold_rising_coarse_out"] = np.zeros(len(arrays["threshold_rising_coarse_out"]))
    arrays["threshold_rising_fine_out"] = np.zeros(len(arrays["threshold_rising_fine_out"]))
    with pytest.raises(job.ExtractError) as caught:
        job.measured_thresholds(arrays, {"thresholds": plan, "corner": corner})
    print("  raised:", caught.value)
    assert str(caught.value) == "typ rising in 0.5 mV steps: the output never stays within 10 % of its rail"
