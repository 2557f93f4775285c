"""Trip points of an input buffer"""

import numpy as np
import pytest

from odpad_ivwatch.extract import trip
from odpad_ivwatch.extract.trip import TripError

HALF_V = 1.65


def sweep(start_v, stop_v, jump_v, rising_output=True):
    """A 5 mV sweep whose output snaps between the rails at jump_v."""
    step = 0.005 if stop_v > start_v else -0.005
    pad = np.round(np.arange(start_v, stop_v + step / 2, step), 6)
    past = pad >= jump_v if step > 0 else pad <= jump_v
    high = past if rising_output else ~past
    return pad, np.where(high, 3.3, 0.0)


def test_one_crossing_between_the_points_around_it():
    print("output snaps from 0 to 3.3 V between 1.845 and 1.850 V")
    pad, out = sweep(0.0, 3.3, 1.85)
    assert trip.crossing(pad, out, HALF_V, "up") == pytest.approx(1.8475, abs=1e-9)


def test_crossing_of_an_output_that_falls():
    print("an inverting output crosses half its supply going down")
    pad, out = sweep(0.0, 3.3, 1.0, rising_output=False)
    assert trip.crossing(pad, out, HALF_V, "up") == pytest.approx(0.9975, abs=1e-9)


def test_interpolation_inside_the_step():
    print("a slow output crosses at three quarters of its step")
    pad = np.array([1.0, 1.005, 1.01])
    out = np.array([0.0, 1.2, 1.8])
    assert trip.crossing(pad, out, 1.65, "slow") == pytest.approx(1.005 + 0.005 * 0.75, abs=1e-12)


def test_an_output_that_never_crosses_is_refused():
    print("a sweep whose output stays low has no trip point and no default")
    pad = np.arange(0.0, 3.3, 0.005)
    with pytest.raises(TripError, match="never crosses 1.650 V"):
        trip.crossing(pad, np.zeros(len(pad)), HALF_V, "flat")


def test_an_output_that_crosses_twice_is_refused():
    print("an output that rises and falls again gives no single trip point")
    pad = np.arange(0.0, 1.0, 0.005)
    out = np.where((pad > 0.3) & (pad < 0.6), 3.3, 0.0)
    with pytest.raises(TripError, match="2 times"):
        trip.crossing(pad, out, HALF_V, "pulse")


def test_garbled_sweeps_are_refused():
    print("unequal lengths and a NaN are refused")
    with pytest.raises(TripError, match="3 pad voltages and 2 output"):
        trip.crossing([0.0, 1.0, 2.0], [0.0, 3.3], HALF_V, "short")
    with pytest.raises(TripError, match="not finite"):
        trip.crossing([0.0, 1.0, 2.0], [0.0, np.nan, 3.3], HALF_V, "nan")


@pytest.mark.parametrize("order", ["rising first", "falling first"])
def test_both_directions_in_either_order(order):
    print(f"the sweeps given with the {order} name their own direction")
    up = sweep(0.0, 3.3, 1.85)
    down = sweep(3.3, 0.0, 1.39)
    sweeps = [up, down] if order == "rising first" else [down, up]
    found = trip.trip_points(sweeps, HALF_V, "xres")
    assert found["rising"] == pytest.approx(1.8475, abs=1e-9)
    assert found["falling"] == pytest.approx(1.3925, abs=1e-9)


def test_two_sweeps_of_one_direction_are_refused():
    print("two rising sweeps leave the falling trip point unknown")
    up = sweep(0.0, 3.3, 1.85)
    with pytest.raises(TripError, match="both sweeps are rising"):
        trip.trip_points([up, up], HALF_V, "xres")


def test_a_sweep_that_turns_is_refused():
    print("a sweep that goes up and down is neither direction")
    with pytest.raises(TripError, match="one way only"):
        trip.direction([0.0, 1.0, 0.5], "turning")


@pytest.mark.parametrize("volts, expected", [(0.8249, ["falling"]), (0.8251, []), (2.4751, ["rising"]),
                                             (2.4749, [])])
def test_outside_the_window_just_past_each_limit(volts, expected):
    print(f"a trip point at {volts} V against 0.825 to 2.475 V")
    trips = {"rising": volts if volts > 2 else 1.8, "falling": volts if volts < 2 else 1.4}
    assert [edge for edge, _ in trip.outside(trips, 0.825, 2.475)] == expected


def test_ramp_plan_starts_from_the_rail_of_its_branch():
    print("rising starts from 0 V, falling from Vc, each window centred on its trip point")
    rising = trip.ramp_plan(1.85, "rising", 3.3)
    falling = trip.ramp_plan(1.39, "falling", 3.3)
    assert rising[0] == (0.0, 0.0) and falling[0] == (0.0, 3.3)
    assert rising[1][1] == pytest.approx(1.835) and rising[3][1] == pytest.approx(1.865)
    assert falling[1][1] == pytest.approx(1.405) and falling[3][1] == pytest.approx(1.375)
    rate = abs(rising[3][1] - rising[2][1]) / (rising[3][0] - rising[2][0])
    assert rate == pytest.approx(trip.RAMP_V_PER_MS * 1e3)
    assert rate < 30e3


def test_ramp_crossing_against_a_hand_value():
    print("a ramp of 1 V/ms whose output snaps 200 ns after the pad passes 1.8 V")
    time = np.linspace(0, 200e-6, 10001)
    pad = 1.7 + 1e3 * time
    out = np.where(time > 100e-6 + 200e-9, 3.3, 0.0)
    crossed = trip.ramp_crossing(time, pad, out, HALF_V, 0.0, "ramp")
    assert crossed == pytest.approx(1.8 + 1e3 * 200e-9, abs=2e-5)


def test_a_ramp_that_does_not_cross_is_refused():
    print("an output that stays low on the ramp fails, it does not default")
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(TripError, match="0 times"):
        trip.ramp_crossing(time, np.linspace(1.0, 1.1, 101), np.zeros(101), HALF_V, 0.0, "ramp")


def test_ramp_crossing_before_the_hold_is_not_counted():
    print("a crossing during the quick move to the window is left out")
    time = np.linspace(0, 10e-6, 101)
    out = np.where(time < 1e-6, 3.3, 0.0)
    with pytest.raises(TripError, match="0 times"):
        trip.ramp_crossing(time, np.linspace(1.0, 1.1, 101), out, HALF_V, 2e-6, "ramp")


def test_compare_catches_exchanged_trip_points():
    print("DC and ramp agree within 10 mV; exchanged DC points are 455 mV off")
    ramp = {("m", "rising"): 1.8491, ("m", "falling"): 1.3894}
    good = trip.compare({("m", "rising"): 1.8475, ("m", "falling"): 1.3925}, ramp)
    assert all(row["agrees"] for row in good)
    swapped = trip.compare({("m", "rising"): 1.3925, ("m", "falling"): 1.8475}, ramp)
    assert not any(row["agrees"] for row in swapped)


@pytest.mark.parametrize("difference_mv, agrees", [(9.99, True), (10.01, False), (-10.01, False)])
def test_compare_just_past_the_limit(difference_mv, agrees):
    print(f"{difference_mv:+.2f} mV against the 10 mV limit")
    rows = trip.compare({("m", "rising"): 1.0}, {("m", "rising"): 1.0 + difference_mv / 1000})
    assert rows[0]["agrees"] is agrees


def test_compare_without_a_ramp_crossing_fails():
    print("a DC point without its ramp crossing is refused")
    with pytest.raises(TripError, match="no m rising crossing"):
        trip.compare({("m", "rising"): 1.0}, {})


def test_crossing_in_the_last_interval():
    print("an output that crosses between the last two points of the sweep")
    pad = np.array([0.0, 0.005, 0.010, 0.015])
    out = np.array([0.0, 0.1, 0.2, 3.2])
    assert trip.crossing(pad, out, 1.65, "last") == pytest.approx(0.010 + 0.005 * 1.45 / 3.0, abs=1e-12)
    falling = trip.crossing(pad[::-1], out[::-1], 1.65, "last down")
    assert falling == pytest.approx(0.010 + 0.005 * 1.45 / 3.0, abs=1e-12)


def test_ramp_crossing_in_the_last_interval_of_a_ramp():
    print("the output crosses between the last two samples; the pad voltage is read at that time")
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    pad = np.array([1.0, 1.001, 1.002, 1.004])
    out = np.array([0.0, 0.0, 0.0, 3.3])
    crossed = trip.ramp_crossing(time, pad, out, 1.65, 0.0, "last")
    assert crossed == pytest.approx(1.003, abs=1e-12)
