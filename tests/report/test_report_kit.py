"""Report of a pad by its kit"""

from odpad_ivwatch.kit import kits
from odpad_ivwatch.report import report

CORNERS = {"typ": ("typ", 3.3, 25.0), "slow": ("min", 3.0, 125.0), "fast": ("max", 3.6, -40.0)}
WAVEFORMS = ("rising_gnd", "rising_vcc", "falling_gnd", "falling_vcc")
IHP_PAD = {"cell": "inout", "kit": "ihp-sg13g2", "data": {"pin": "c2p"}, "transients": {"r_fixture": 200},
           "thresholds": {"output": "p2c", "supply": "vdd"}}
SKY130_PAD = {"cell": "inout", "kit": "sky130", "data": {"pin": "OUT"}, "transients": {"r_fixture": 50}}


def corner(column, vcc, temp):
    edge = {"v_start": 0.0, "v_end": 1.0, "v_tables": 1.0, "end_excess": 0.01, "unsettled": 0.0, "t_low": 1e-9,
            "t_high": 2e-9, "dv": 0.6, "dt": 1e-9}
    return {"column": column, "vcc": vcc, "temp": temp, "c_comp_f": 1.2e-13, "c_comp_charge_f": 1.2e-13,
            "data_leak": 1e-12, "points": {"low": 199, "high": 199, "z": 211, "z_high": 211},
            "refined_intervals": 0, "ramp": {"rising": edge, "falling": edge}, "switch_v": {"low": 0.3, "high": 2.9},
            "seconds": {"load": 1.0, "sweeps": 1.0, "multipliers": 0.0, "c_comp": 2.0},
            "transient_seconds": {"edges": 7.0}, "max_rss_kb": 135168, "cores": 8,
            "cached": {"sweeps": True, "transients": True}}


def summary():
    fits = {name: {"vc": vcc, "conductance_s": 1e-10, "intercept_a": 0.0, "zero_v": 1.0, "points": 50,
                   "residual_a": 1e-12, "termination": False} for name, (_, vcc, _) in CORNERS.items()}
    waveform = {"v_start": 0.0, "v_end": 1.0, "v_tables": 1.0, "end_excess": 0.001, "window_ns": 19.0,
                "points": 1900, "settle_share": 0.0}
    return {
        "cell": "inout", "kind": "output", "ngspice": "ngspice-45", "settings": {"reltol": "1e-4", "gmin": "1e-12"},
        "step_ps": 10, "models": "kit",
        "corners": {name: corner(column, vcc, temp) for name, (column, vcc, temp) in CORNERS.items()},
        "rows": {"pulldown": 23, "pullup": 19, "gnd_clamp": 11, "power_clamp": 33},
        "piecewise": {"points": [], "spans": []},
        "structures": {"fit_span": [0.1, 0.9], "threshold_s": 1e-5, "fits": fits, "termination": False, "gaps": []},
        "sensitivity": {},
        "waveforms": {"corners": {name: {wave: waveform for wave in WAVEFORMS} for name in CORNERS},
                      "tables": {wave: {"rows": 99, "worst_share": 0.00097, "left_out": {}} for wave in WAVEFORMS},
                      "left_out": [], "row_share": 0.001, "settle_share": 0.002},
        "thresholds": {name: {"vinl": 0.588, "vinh": 0.5895, "rising_half_v": 0.5887, "falling_half_v": 0.5887,
                              "hysteresis_v": -5e-10, "liberty_vil": 0.0, "liberty_vih": 3.3} for name in CORNERS},
        "substitutions": [{"subckt": "dantenna_tt0", "instance": "dantenna", "before": "diodes.lib", "after": "tt=0",
                           "note": "The antenna diode is\nsimulated with tt = 0."}],
        "seconds": {"total": 1.0, "prepare": 0.4, "simulate": 0.0, "tables": 0.3, "write": 0.1},
    }


def playback():
    figures = {f"{mode}_excess": 0.4 for mode in ("low", "high", "z", "sum")}
    return {name: {"figures": figures, "misses": 0, "points": {"low": 198, "high": 198, "z": 210},
                   "seconds": {"load": 2.0, "sweeps": 1.0}} for name in CORNERS}


def ramp_checks():
    edges = {"rising": {"measured_v_per_s": 2.7e9}, "falling": {"measured_v_per_s": 3.3e9}}
    return {name: {"figures": {"rate_excess": 0.003, "end_excess": 0.006, "c_comp_excess": 0.007}, "edges": edges,
                   "seconds": {"bench": 5.0}} for name in CORNERS}


def records(trip=None, diode=None):
    copies = [{"kit": "ihp-sg13g2", "device": "dantenna", "library": "diodes.lib", "name": "dantenna_tt0",
               "parameters": {"tt": "0"}}]
    if trip is None:
        trip = {"corner": "typ", "rate_v_per_ms": 1.0, "limit_mv": 10.0, "kind": "thresholds",
                "rows": [{"model": "inout", "edge": edge, "dc_v": 0.588, "ramp_v": 0.5881, "difference_mv": 0.1,
                          "agrees": True} for edge in ("falling", "rising")]}
    if diode is None:
        diode = {"corner": "typ", "scale": 0.01, "rows": ["dantenna_tt0"], "problem": None, "ngspice": "ngspice-45",
                 "waveforms": {wave: {"share": 4e-6, "at_ns": 0.9} for wave in WAVEFORMS}, "worst": 4e-6}
    return {"corner": "typ", "copies": copies, "osdi": {}, "trip": trip, "diode": diode}


def render(kit_name, pad, kit_records=None):
    return report.markdown(summary(), playback(), ramp_checks(), "ivwatch report inout", 8, "inout",
                           kit=kits.load_kit(kit_name), pad=pad, records=kit_records)


def test_ihp_report_names_the_kit_models():
    print("made-up records of an ihp-sg13g2 pad: the report names the kit's own model libraries")
    kit = kits.load_kit("ihp-sg13g2")
    text = render("ihp-sg13g2", IHP_PAD, records())
    assert kit["models"]["description"] in text
    assert "combined models" not in text and "combined device models" not in text
    assert "into 200 ohm to 0 V" in text and "into 50 ohm to 0 V" not in text
    for heading in ("## Netlist rows", "## OSDI files", "## Input thresholds", "## Diode transit time"):
        assert heading in text, heading
    assert "`ivwatch trip inout --corner typ`" in text and "`ivwatch diode inout --corner typ`" in text
    assert "| typ | 0.5880 | 0.5895 | 0.00 | 3.30 |" in text
    assert "-0.000" not in text


def test_missing_trip_record_is_not_run():
    print("no trip.json: the threshold check is named as not run, and the run list leaves the command out")
    missing = "build/trip/inout/typ/trip.json does not exist"
    text = render("ihp-sg13g2", IHP_PAD, records(trip=missing))
    section = text.split("## Input thresholds")[1].split("\n## ")[0]
    assert f"was not run, because {missing}" in section
    assert "agree" not in section
    assert "`ivwatch trip inout --corner typ`" in section
    assert "trip" not in text.split("## Figures by corner")[0]


def test_diode_problem_is_named():
    print("a diode run that failed: the report gives what ngspice printed and no comparison")
    failed = {"corner": "typ", "scale": 0.01, "rows": ["dantenna_tt0"], "problem": "timestep too small",
              "ngspice": "ngspice-45", "waveforms": {}, "worst": None}
    section = render("ihp-sg13g2", IHP_PAD, records(diode=failed)).split("## Diode transit time")[1]
    assert "did not run" in section and "timestep too small" in section
    assert "largest move" not in section


def test_sky130_report_has_no_kit_sections():
    print("made-up records of a sky130 pad: its model words come from its kit file and no kit section is added")
    kit = kits.load_kit("sky130")
    text = render("sky130", SKY130_PAD)
    assert kit["models"]["description"] in text
    assert "into 50 ohm to 0 V" in text and "steps OUT in 100 ps" in text
    for heading in ("## Netlist rows", "## OSDI files", "## Input thresholds", "## Diode transit time"):
        assert heading not in text, heading


# Input and Terminator pads

def input_summary(model_type):
    found = summary()
    found.update(kind="input", model_type=model_type)
    for entry in found["corners"].values():
        entry["points"] = {"z": 211}
        entry["transient_seconds"] = {}
        entry["switch_v"] = None
    found["rows"] = {"gnd_clamp": 5, "power_clamp": 6}
    liberty = {"capacitance": 220.657e-15, "rise_capacitance": 222.681e-15, "fall_capacitance": 218.632e-15}
    found["pad_capacitance"] = {
        name: {"c_comp_f": 105.8e-15 if name == "typ" else 101.6e-15, "c_comp_charge_f": 105.9e-15,
               "liberty_file": f"nokit_{name}.lib", "liberty_f": liberty if model_type == "Input" else
               dict.fromkeys(liberty), "currents_a": {"-3.3": -1.0e-3, "-1": -77.2e-6, "4.3": 90.2e-6, "6.6": None}}
        for name in CORNERS}
    if model_type == "Terminator":
        del found["thresholds"]
    return found


def render_input(model_type, pad):
    return report.markdown(input_summary(model_type), playback(), None, "ivwatch report inpad", 8, "inpad",
                           kit=kits.load_kit("ihp-sg13g2"), pad=pad, records=records(diode="not run"))


def test_input_pad_report_sets_c_comp_beside_liberty():
    print("an Input pad of the ihp-sg13g2 kit: C_comp, Liberty's capacitance and the clamp currents, by hand")
    pad = {"cell": "inpad", "kit": "ihp-sg13g2", "thresholds": {"output": "p2c", "supply": "vdd"}}
    text = render_input("Input", pad)
    section = text.split("## C_comp against the kit's Liberty")[1].split("\n## ")[0]
    print(section)
    assert "| typ | 105.8 | 105.9 | 220.7 | 222.7, 218.6 | -1 mA | -77.2 uA | 90.2 uA | not swept | nokit_typ.lib |" \
        in section
    # 220.657 / 105.8 = 2.0856 and 220.657 / 101.6 = 2.1718, the least and the greatest ratio
    assert "2.09 to 2.17 times the AC C_comp" in section
    assert "written as an Input model" in text
    assert "with the output off" not in text
    assert "does not apply and was not run" in text.split("## Diode transit time")[1]
    assert "| none |" in text.split("## Figures by corner")[1].split("\n## ")[0]


def test_terminator_report_names_its_type():
    print("a Terminator pad: the report names the type, and a Liberty pin without capacitance is said so")
    text = render_input("Terminator", {"cell": "inpad", "kit": "ihp-sg13g2"})
    assert "written as a Terminator model with its clamp tables alone and without Vinl and Vinh" in text
    assert "## Input thresholds" not in text
    assert "gives the pad pin no capacitance at any corner" in text
    assert "| typ | 105.8 | 105.9 | none | none, none |" in text
