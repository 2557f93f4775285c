"""Report of the pad libraries"""

import json

from odpad_ivwatch.report import liberty_report


def record():
    arcs = [{"name": "c2p_to_pad", "type": "combinational", "related": "c2p", "pin": "pad",
             "transitions": [0.02, 2.5], "loads": [1.0, 10.0]}]
    cells = {"nokit_out": {"arcs": arcs, "capacitance_f": {"c2p": [2.0e-14, 3.0e-14]}, "disabled_a": None}}
    return {"kit": "nokit", "seconds": 12.0, "corners": {name: {"library": f"{name}.lib", "liberty": "kit.lib",
                                                                "cells": cells} for name in ("typ", "slow")}}


def comparison(median):
    worst = {"transition": 0.6, "load": 3.0, "kit_ns": 2.0, "written_ns": 2.4, "error": 0.2, "table": "cell_rise"}
    return {"median": median, "entries": 4, "outside": 1, "limit": 0.25,
            "arcs": [{"cell": "nokit_out", "pin": "pad", "related": "c2p", "type": "combinational",
                      "median": median, "worst": worst, "tables": {}}]}


def facts():
    delays = [{"table": "cell_rise", "transition_ns": 1.2, "load_pf": 0.24, "written": 0.014, "kit": 0.234}]
    return {"cell": "nokit_in", "arc": "pad to p2c", "delays": delays,
            "capacitance_pf": {"written": 0.1101, "kit": 0.2207}}


def test_report_names_every_figure_with_its_point(tmp_path):
    print("made-up records: the report gives the grids, the capacitance, the comparison and the kit's facts")
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"verdict": "SIGNOFF PASS", "checks": {
        "liberty": {"status": "pass", "seconds": 1.0, "items": [{"name": "a", "status": "pass", "text": ""}]},
        "arcs": {"status": "fail", "seconds": 9.0, "items": [{"name": "x/typ/slew", "status": "fail", "text": "6.6 %"}]}}}))
    text = liberty_report.markdown(record(), {"typ": comparison(0.064), "slow": comparison(0.1)},
                                   {"typ": facts()}, signoff, "ivwatch liberty-report nokit")
    print(text)
    assert "| nokit_out | c2p to pad (combinational) | 0.02, 2.5 | 1, 10 |" in text
    # the capacitance is the mean of the rising and falling ramps, 25 fF at both corners
    assert "| nokit_out | c2p | 25.0 | 25.0 |" in text
    assert "Median 6.4 % over 4 kit entries, 1 entries outside the written grids." in text
    assert "cell_rise at 0.6 ns and 3 pF: written 2.4000 ns, kit 2.0000 ns" in text
    assert "| typ | nokit_in | pad to p2c | cell_rise | 1.2 ns, 0.24 pF | 0.0140 | 0.2340 |" in text
    assert "| typ | nokit_in | pad | 110.1 | 220.7 |" in text
    assert "ended with SIGNOFF PASS" in text and "| arcs | fail | 0 of 1 | 9 |" in text
    assert "ended with SIGNOFF OPEN" in "\n".join(liberty_report.signoff_lines(open_report(tmp_path)))
    assert "- arcs: x/typ/slew: 6.6 %" in text


def test_missing_signoff_report_is_said(tmp_path):
    lines = liberty_report.signoff_lines(tmp_path / "missing.json")
    assert lines == [f"No signoff run of the libraries was found ({tmp_path / 'missing.json'} does not exist)."]


def open_report(folder):
    path = folder / "open.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    return path
