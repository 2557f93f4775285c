"""Report of an input pad's models"""

import copy

import pytest

from odpad_ivwatch.report import models_report

CORNERS = {"tt": (3.3, 25.0), "ss": (3.0, 100.0), "ff": (5.5, -40.0)}
MODELS = {"padin_a": ("a", "GROUP_A", "none"), "padin_pullup": ("pullup", "GROUP_A", "pull-up to VDDIO")}


def fits(conductance_s):
    return {name: {"column": "typ", "vc": vcc, "conductance_s": conductance_s, "intercept_a": -conductance_s * vcc,
                   "zero_v": vcc, "points": 53, "residual_a": 1e-12, "termination": conductance_s > 1e-5}
            for name, (vcc, _) in CORNERS.items()}


def model_record(name):
    tag, group, structure = MODELS[name]
    pullup = structure != "none"
    survey = {"threshold_s": 1e-5, "fit_span": [0.1, 0.9], "fits": fits(2e-4 if pullup else 1e-10),
              "termination": pullup, "strongest": "ff", "gaps": []}
    if pullup:
        survey.update(kind="Vcc", kinds=["Vcc"], lands_in=["POWER Clamp"])
    return {
        "model": name, "figure": tag, "description": f"made-up model {tag}", "liberty_input_voltage": group,
        "settings": {"reltol": "1e-4", "gmin": "1e-12", "trtol": "1"},
        "corners": {corner: {"vcc": vcc, "temp": temp, "c_comp_f": 2.5e-13, "c_comp_charge_f": 2.4e-13,
                             "max_rss_kb": 2048} for corner, (vcc, temp) in CORNERS.items()},
        "structures": survey, "structure": structure,
        "trips": {corner: {"rising_v": 0.55 * vcc, "falling_v": 0.45 * vcc, "vinl": 0.3 * vcc, "vinh": 0.7 * vcc,
                           "half_v": vcc / 2, "outside": []} for corner, (vcc, _) in CORNERS.items()},
        "sensitivity": {corner: [{"pad_v": -0.6, "move_a": 1e-6 * factor, "table_a": -1e-3, "bound_share": 0.1 * factor,
                                  "largest_move_a": 3e-4, "largest_at_v": -3.6, "subckt": "esd_cell", "factor": factor}
                                 for factor in (0.5, 2.0)] for corner in CORNERS},
    }


def summary():
    records = {name: model_record(name) for name in MODELS}
    return {
        "cell": "padin", "kind": "input models", "selector": "padin", "models": records,
        "corners": records["padin_a"]["corners"], "ngspice": "ngspice-45",
        "substitutions": [{"subckt": "esd_cell", "instance": "XI1", "note": "The ESD device is\nscaled."}],
        "seconds": {"prepare": 0.4, "simulate": 0.1, "write": 0.01, "total": 0.6},
        "run_seconds": {corner: {"load": 10.0, "c_comp": 5.0, "a_sweeps": 4.0, "a_trips": 6.0, "pullup_sweeps": 5.0,
                                 "pullup_trips": 7.0} for corner in CORNERS},
        "cached": {corner: True for corner in CORNERS},
    }


def playback(excess=0.4):
    return {corner: {"corner": corner, "figures": {f"{tag}_{kind}_excess": excess for tag, _, _ in MODELS.values()
                                                   for kind in ("z", "sum")},
                     "points": {name: 250 for name in MODELS}, "misses": 0, "transistor": {"cached": True},
                     "seconds": {"load": 9.0, "sweeps": 1.5, "model": 0.02}}
            for corner in CORNERS}


def trip_record():
    rows = [{"model": "padin_a", "edge": edge, "dc_v": 1.8, "ramp_v": 1.801, "difference_mv": 1.0, "agrees": True}
            for edge in ("falling", "rising")]
    return {"corner": "tt", "rate_v_per_ms": 1.0, "limit_mv": 10.0, "rows": rows, "cached": False, "seconds": 90.0}


def regression():
    return {name: ([], [], ["ff", "ss", "tt"], 600) for name in MODELS}


def render(record=None, played=None, trip=None):
    return models_report.markdown(record or summary(), played or playback(), trip or trip_record(), regression(),
                                  "ivwatch report padin.toml", 4, "padin.toml")


def test_every_section_is_written():
    print("made-up records of two models: every section of the report is present")
    text = render()
    for heading in ("## Figures by corner and model", "## On-die structures", "## Trip points", "## C_comp",
                    "## ESD substitution", "## Regression", "## Runs and time"):
        assert heading in text
    assert "Every trip point of every model lies inside its Vinl to Vinh at every corner." in text
    assert "padin_pullup shares the thresholds of a ramped model and was not ramped." in text


def test_trip_point_outside_vinl_to_vinh_is_stated():
    print("a rising trip point above Vinh at ss is named in a sentence and in its row")
    record = summary()
    trips = record["models"]["padin_a"]["trips"]["ss"]
    trips["rising_v"] = 2.4
    trips["outside"] = ["rising"]
    text = render(record)
    assert "the rising trip point of padin_a at ss, 2.400 V, lies above Vinh (2.100 V)" in text
    assert "| ss | padin_a | 2.4000 |" in text and "no, rising outside |" in text
    assert "Every trip point of every model lies inside" not in text


def test_outside_list_that_disagrees_with_the_trip_points_raises():
    print("a trip point outside Vinl to Vinh that the record does not list is refused")
    record = summary()
    record["models"]["padin_a"]["trips"]["tt"]["falling_v"] = 0.5
    with pytest.raises(ValueError, match=r"models\.padin_a\.trips\.tt\.outside"):
        render(record)


def test_playback_figure_above_the_bound_is_a_miss():
    print("a pullup_z_excess of 1.2 at ff is shown as a miss")
    played = playback()
    played["ff"]["figures"]["pullup_z_excess"] = 1.2
    text = render(played=played)
    assert "| ff | 5.50 | -40 | padin_pullup | 1.200 | 0.400 | 250 | miss |" in text
    assert "| ff | 5.50 | -40 | padin_a | 0.400 | 0.400 | 250 | pass |" in text
    assert "Playback missed the bound: padin_pullup at ff (z_excess 1.200)." in text


def test_missing_playback_corner_says_why():
    print("a playback corner given as words is reported as not run")
    played = playback()
    played["ss"] = "not run: build/playback/padin/ss/figures.json does not exist"
    text = render(played=played)
    assert "| ss | 3.00 | 100 | every model | not run | | | |" in text
    assert "Playback was not run at ss: not run: build/playback/padin/ss/figures.json does not exist." in text
    assert "`ivwatch playback padin.toml --corner C` for tt and ff" in text


@pytest.mark.parametrize("where, keys", [
    ("summary", ("models", "padin_pullup", "trips", "ff", "vinh")),
    ("summary", ("models", "padin_a", "corners", "tt", "c_comp_charge_f")),
    ("summary", ("run_seconds", "ss", "pullup_sweeps")),
    ("playback", ("tt", "figures", "a_sum_excess")),
    ("trip", ("rate_v_per_ms",)),
])
def test_missing_key_raises(where, keys):
    print(f"{where} without {'.'.join(keys)} raises and names the key")
    records = {"summary": summary(), "playback": playback(), "trip": trip_record()}
    target = records[where]
    for key in keys[:-1]:
        target = target[key]
    del target[keys[-1]]
    with pytest.raises(ValueError, match=keys[-1]):
        render(records["summary"], records["playback"], records["trip"])


def test_missing_records_raise():
    print("a playback corner, a regression model or the trip record that is absent raises")
    played = playback()
    del played["tt"]
    with pytest.raises(ValueError, match="build/playback/padin/tt/figures.json"):
        render(played=played)
    with pytest.raises(ValueError, match="padin_pullup"):
        models_report.markdown(summary(), playback(), trip_record(), {"padin_a": regression()["padin_a"]},
                               "ivwatch report padin.toml", 4, "padin.toml")
    with pytest.raises(ValueError, match="trip check record"):
        models_report.markdown(summary(), playback(), None, regression(), "ivwatch report padin.toml", 4,
                               "padin.toml")


def test_nan_figure_is_refused():
    print("a figure that is not a number is refused rather than shown as a pass")
    played = playback()
    played["tt"]["figures"]["a_z_excess"] = float("nan")
    with pytest.raises(ValueError, match="a_z_excess"):
        render(played=played)


def test_pullup_landing_table_is_named():
    print("the pull-up's row and sentence name [POWER Clamp]")
    text = render()
    assert "| padin_pullup | tt | 3.30 | 200 uS | 5000 | 3.3000 | pull-up to VDDIO | [POWER Clamp] |" in text
    assert "| padin_a | tt | 3.30 | 100 pS |  | 3.3000 | none | nothing |" in text
    assert "The pull-up to VDDIO of padin_pullup (5000 ohm at tt, 5000 ohm at ss, 5000 ohm at ff) lands in " \
           "[POWER Clamp]." in text


def test_trip_check_given_as_words():
    print("a trip check that did not run is stated with its reason")
    reason = "build/trip/padin/tt/trip_check.json does not exist"
    text = render(trip=(None, reason))
    assert f"The DC trip points were not checked against a transient ramp: {reason}." in text
    assert "ivwatch trip" not in text


def test_ramp_that_disagrees_is_stated():
    print("a ramp crossing 12 mV from its DC trip point is named")
    record = trip_record()
    record["rows"][1].update(ramp_v=1.812, difference_mv=12.0, agrees=False)
    text = render(trip=record)
    assert "| padin_a | rising | 1.8000 | 1.8120 | +12.00 | no |" in text
    assert "These crossings differ from the DC trip point by more than 10 mV: padin_a rising (+12.0 mV)." in text
    broken = copy.deepcopy(record)
    broken["rows"][1]["agrees"] = True
    with pytest.raises(ValueError, match="agrees"):
        render(trip=broken)


@pytest.mark.parametrize("order", ["pull-up model larger", "plain model larger"])
def test_largest_esd_move_is_named_in_either_order(order):
    print(f"the largest share of the bound is named with its model, corner and factor ({order})")
    record = summary()
    larger, smaller = (("padin_pullup", "padin_a") if order == "pull-up model larger"
                       else ("padin_a", "padin_pullup"))
    record["models"][larger]["sensitivity"]["ss"][1]["bound_share"] = 0.86
    record["models"][smaller]["sensitivity"]["ff"][0]["bound_share"] = 0.55
    text = render(record)
    assert f"The largest move is 0.86 of the playback bound ({larger} at ss with the multiplier" in text
