"""Pad files of several input models"""

import numpy as np
import pytest
from conftest import ROOT, small_corner

from odpad_ivwatch.kit import corners
from odpad_ivwatch.spice import deck
from odpad_ivwatch.extract import extraction, input_models, structures
from odpad_ivwatch.kit.corners import CornerError
from odpad_ivwatch.extract.job import ExtractError, model_arrays, output_node, trip_output
from odpad_ivwatch.extract.sweep import Curve

PORTS = ["PAD", "EN_SIG", "TIE_WEAK", "PAD_ESD", "OUT_N", "VDDIO", "VCCD", "VSSIO"]
GRID_MV = np.arange(-3600, 9101, 50, dtype=np.int64)
NAMES = {"typ": "tt", "min": "ss", "max": "ff"}
VCC_MV = {"typ": 3300, "min": 3000, "max": 5500}


def pad_file(**changes):
    """A made-up input pad of two models, the second with its pull-up joined."""
    pad = {
        "kit": "sky130", "cell": "padin", "pad": "PAD", "selector": "padin", "open": ["OUT_N", "TIE_WEAK", "PAD_ESD"],
        "supplies": {"reference": "VDDIO", "core": "VCCD", "pins": {"VDDIO": "VDDIO", "VCCD": "VCCD", "VSSIO": "VSSIO"}},
        "levels": {},
        "trip": {"output": "OUT_N", "supply": "VDDIO"},
        "model": [
            {"name": "padin_a", "figure": "a", "description": "thresholds on VDDIO",
             "liberty_input_voltage": "IO", "levels": {"EN_SIG": "VDDIO"}, "structure": "none"},
            {"name": "padin_b", "figure": "b", "description": "pull-up joined", "liberty_input_voltage": "IO",
             "levels": {"EN_SIG": "VDDIO"}, "join": [["TIE_WEAK", "PAD_ESD"]], "structure": "pull-up to VDDIO"},
        ],
    }
    pad.update(changes)
    return pad


def refused(tmp_path, pad, message):
    path = tmp_path / "padin.toml"
    path.write_text(toml_text(pad))
    with pytest.raises(CornerError, match=message):
        corners.load_pad(path)


def toml_text(value, prefix=""):
    """Enough TOML for these pad files: tables, arrays of tables, strings and lists."""
    lines = []
    tables = []
    for key, item in value.items():
        if isinstance(item, dict):
            tables.append((key, item))
        elif isinstance(item, list) and item and all(isinstance(entry, dict) for entry in item):
            tables.append((key, item))
        else:
            lines.append(f"{key} = {inline(item)}")
    for key, item in tables:
        name = f"{prefix}{key}"
        if isinstance(item, list):
            for entry in item:
                lines += ["", f"[[{name}]]", toml_text(entry, f"{name}.")]
        else:
            lines += ["", f"[{name}]", toml_text(item, f"{name}.")]
    return "\n".join(lines)


def inline(item):
    if isinstance(item, str):
        return '"' + item + '"'
    if isinstance(item, dict):
        return "{ " + ", ".join(f'"{key}" = {inline(value)}' for key, value in item.items()) + " }"
    if isinstance(item, list):
        return "[" + ", ".join(inline(entry) for entry in item) + "]"
    return str(item)


def test_pad_file_of_two_models_reads(tmp_path):
    print("a pad file of two models gives one view each, with its levels and joins")
    path = tmp_path / "padin.toml"
    path.write_text(toml_text(pad_file()))
    pad = corners.load_pad(path)
    views = corners.model_views(pad)
    assert [view["model"] for view in views] == ["padin_a", "padin_b"]
    assert views[1]["join"] == [["TIE_WEAK", "PAD_ESD"]]
    assert views[0]["levels"] == {"EN_SIG": "VDDIO"}
    assert corners.has_models(pad)


def test_the_project_pad_file_reads():
    print("pads/sky130_fd_io__top_xres4v2.toml holds three models, the pull-up one joined")
    pad = corners.load_pad(ROOT / "pads" / "sky130_fd_io__top_xres4v2.toml")
    views = corners.model_views(pad)
    assert [view["figure"] for view in views] == ["vddio", "vcchib", "pullup"]
    assert [view["structure"] for view in views] == ["none", "none", "pull-up to VDDIO"]


@pytest.mark.parametrize("edit, message", [
    (lambda pad: pad["model"][0].pop("structure"), "missing structure"),
    (lambda pad: pad["model"][0].update(structure="pull-up to VCCD"), "is not one of"),
    (lambda pad: pad["model"][1].update(name="padin_a"), "repeats the name"),
    (lambda pad: pad["model"][1].update(join=[["TIE_WEAK"]]), "two or more pins"),
    (lambda pad: pad["model"][1].update(join=[["TIE_WEAK", "EN_SIG"]]), "EN_SIG are driven"),
    (lambda pad: pad["model"][1].update(join=[["TIE_WEAK", "PAD_ESD"], ["PAD_ESD", "OUT_N"]]), "joined twice"),
    (lambda pad: pad["model"][0].update(colour="red"), "unknown keys colour"),
    (lambda pad: pad.pop("selector"), "selector name"),
    (lambda pad: pad.update(model=[]), "empty"),
])
def test_pad_file_refusals(tmp_path, edit, message):
    print(f"refused: {message}")
    pad = pad_file()
    edit(pad)
    refused(tmp_path, pad, message)


def view(pad, index):
    return corners.model_views(pad)[index]


def test_join_to_an_unknown_pin_is_refused_before_simulation():
    print("a join naming a pin the cell lacks is refused by the deck, naming the pin")
    pad = pad_file()
    pad["model"][1]["join"] = [["TIE_WEAK", "PAD_ESD_H"]]
    with pytest.raises(deck.DeckError, match="names pin PAD_ESD_H, which padin does not have"):
        deck.model_ports(view(pad, 1), PORTS, pad["supplies"]["pins"])


def test_joined_pins_share_one_node_of_their_own_model():
    print("the joined pins meet on one node that no other instance uses")
    pad = pad_file()
    supplies = pad["supplies"]["pins"]
    joined = deck.model_ports(view(pad, 1), PORTS, supplies)
    plain = deck.model_ports(view(pad, 0), PORTS, supplies)
    assert joined[PORTS.index("TIE_WEAK")] == joined[PORTS.index("PAD_ESD")] == "tie_weak_b"
    assert plain[PORTS.index("TIE_WEAK")] != plain[PORTS.index("PAD_ESD")]
    assert joined[PORTS.index("PAD")] == "pad_b" and plain[PORTS.index("PAD")] == "pad_a"
    assert joined[PORTS.index("VDDIO")] == plain[PORTS.index("VDDIO")] == "VDDIO"


def test_a_port_neither_driven_nor_open_is_refused():
    print("a pin that the pad file does not name is refused")
    pad = pad_file(open=["OUT_N", "TIE_WEAK"])
    with pytest.raises(deck.DeckError, match="pin PAD_ESD of padin is neither driven nor listed as open"):
        deck.model_ports(view(pad, 0), PORTS, pad["supplies"]["pins"])


def test_deck_holds_one_instance_and_pad_source_a_model(tmp_path):
    print("the deck of two models has two pad sources and two instances, one index source")
    netlist = tmp_path / "padin.spice"
    netlist.write_text(".subckt padin " + " ".join(PORTS) + "\nR1 PAD VSSIO 1k\n.ends padin\n")
    pad = pad_file()
    text = deck.render_models(corners.model_views(pad), small_corner(), str(netlist), "* models")
    for tag in ("a", "b"):
        assert f"Vpad_{tag} pad_{tag} pad_fixture_{tag} dc 0" in text
        assert f"Xdut_{tag} " in text
    assert text.count("Vindex ") == 1
    assert "Vlevel_b_0 en_sig_b 0 dc 3.3" in text


def resistor(conductance_s, rail_v):
    return Curve(GRID_MV, conductance_s * (GRID_MV / 1000 - rail_v))


def verdict_of(conductance_s, rail_v):
    curves = {column: (NAMES[column], VCC_MV[column],
                       resistor(conductance_s, rail_v * VCC_MV[column] / 3300)) for column in NAMES}
    return structures.survey(curves, 3300)


@pytest.mark.parametrize("conductance_s, found", [(10.1e-6, "pull-up to VDDIO"), (9.9e-6, "none")])
def test_structure_check_just_past_the_threshold(conductance_s, found):
    print(f"a pull-up of {conductance_s * 1e6:g} uS against a pad file that states a pull-up")
    pad = pad_file()
    verdict = verdict_of(conductance_s, 3.3)
    assert input_models.structure_name(verdict, "VDDIO") == found
    if found == "none":
        with pytest.raises(ExtractError, match="padin_b: expected a pull-up to VDDIO, found none"):
            input_models.check_structure(view(pad, 1), verdict)
    else:
        assert input_models.check_structure(view(pad, 1), verdict) == found


@pytest.mark.parametrize("conductance_s", [10.1e-6, 9.9e-6])
def test_structure_check_of_a_model_that_states_none(conductance_s):
    print(f"{conductance_s * 1e6:g} uS against a pad file that states no structure")
    pad = pad_file()
    verdict = verdict_of(conductance_s, 3.3)
    if conductance_s > structures.THRESHOLD_S:
        with pytest.raises(ExtractError, match="padin_a: expected none, found a pull-up to VDDIO"):
            input_models.check_structure(view(pad, 0), verdict)
    else:
        assert input_models.check_structure(view(pad, 0), verdict) == "none"


def test_structure_check_names_a_pull_down_it_did_not_expect():
    print("a pull-down where a pull-up is stated is named as what was found")
    pad = pad_file()
    with pytest.raises(ExtractError, match="expected a pull-up to VDDIO, found a pull-down to GND"):
        input_models.check_structure(view(pad, 1), verdict_of(1e-3, 0.0))


def test_trip_output_must_be_an_open_pin():
    print("the trip output must be a pin that the pad file leaves open")
    pad = pad_file()
    assert output_node(view(pad, 0), "OUT_N") == "out_n_a"
    with pytest.raises(ExtractError, match="EN_SIG must be listed as open"):
        output_node(view(pad, 0), "EN_SIG")


def test_trip_supply_must_be_a_supply_pin():
    print("[trip] supply names a supply pin of the pad file")
    pad = pad_file(trip={"output": "OUT_N", "supply": "VDDIO_Q"})
    with pytest.raises(ExtractError, match="VDDIO_Q is not a supply pin"):
        trip_output(pad, small_corner())
    assert trip_output(pad_file(), small_corner()) == ("OUT_N", 1.65)


def test_model_arrays_keep_one_model_under_plain_names():
    print("a model's arrays lose their prefix, and no other model's arrays come along")
    arrays = {"a_z_mv": np.array([1]), "a_z_a": np.array([2.0]), "b_z_mv": np.array([3])}
    own = model_arrays(arrays, {"figure": "a"})
    assert set(own) == {"z_mv", "z_a"}
    assert own["z_mv"][0] == 1


def test_extraction_refuses_a_join_to_an_unknown_pin_before_simulating(tmp_path):
    print("the kit pad's pull-up joined to a pin it lacks stops before any ngspice run")
    text = (ROOT / "pads" / "sky130_fd_io__top_xres4v2.toml").read_text()
    assert 'join = [["TIE_WEAK_HI_H", "PAD_A_ESD_H"]]' in text
    path = tmp_path / "sky130_fd_io__top_xres4v2.toml"
    path.write_text(text.replace('join = [["TIE_WEAK_HI_H", "PAD_A_ESD_H"]]', 'join = [["TIE_WEAK_HI_H", "PAD_ESD"]]'))
    with pytest.raises(ExtractError, match="names pin PAD_ESD, which sky130_fd_io__top_xres4v2 does not have"):
        extraction.run(path, tmp_path / "build", ROOT / "netlist.toml", log=print)
    assert not (tmp_path / "build" / "run").exists()


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_shared_index_holds_the_shorter_list_at_its_last_point(order):
    from odpad_ivwatch.verify import playback

    print(f"two models of 2 and 4 unseen points, {order}")
    short, long = np.array([1.0, 2.0]), np.array([5.0, 6.0, 7.0, 8.0])
    points = {"a": short, "b": long} if order == "short first" else {"b": long, "a": short}
    padded = playback.shared_index(points)
    assert list(padded["a"]) == [1.0, 2.0, 2.0, 2.0]
    assert list(padded["b"]) == [5.0, 6.0, 7.0, 8.0]
    with pytest.raises(playback.PlaybackError, match="at least one unseen point"):
        playback.shared_index({"a": short, "b": np.array([])})


def playback_records(build, figures, rows=()):
    """figures.json and misses.csv of xres4v2's playback at every corner, as run_models writes them."""
    import csv
    import json

    for corner in ("tt", "ss", "ff"):
        folder = build / "playback" / "sky130_fd_io__top_xres4v2" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "figures.json").write_text(json.dumps({"figures": figures, "misses": len(rows), "ngspice": "x"}))
        with open(folder / "misses.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, ["model", "figure", "mode", "corner", "pad_v", "model_a",
                                             "transistor_a", "excess", "convention"])
            writer.writeheader()
            writer.writerows(rows)


FIGURES = {f"{tag}_{name}": 0.5 for tag in ("vddio", "vcchib", "pullup") for name in ("z_excess", "sum_excess")}


def test_misses_of_every_model_by_its_own_figures(tmp_path):
    from odpad_ivwatch.report import misses

    print("each model's figures lose their prefix and its misses stay its own")
    playback_records(tmp_path, FIGURES)
    found = misses.model_misses(ROOT / "pads" / "sky130_fd_io__top_xres4v2.toml", tmp_path)
    assert sorted(found) == [f"sky130_fd_io__top_xres4v2/{name}" for name in
                             ("xres4v2_vcchib", "xres4v2_vddio", "xres4v2_vddio_pullup")]
    entry = found["sky130_fd_io__top_xres4v2/xres4v2_vddio_pullup"]["tt"]
    assert entry["figures"] == {"z_excess": 0.5, "sum_excess": 0.5} and entry["misses"] == []


def test_misses_refuse_a_missing_figure_and_a_stray_model(tmp_path):
    from odpad_ivwatch.report import misses

    print("a record without pullup_sum_excess, and a miss of a model the pad file lacks, are refused")
    lacking = {name: value for name, value in FIGURES.items() if name != "pullup_sum_excess"}
    playback_records(tmp_path, lacking)
    with pytest.raises(misses.MissError, match="lacks pullup_sum_excess"):
        misses.model_misses(ROOT / "pads" / "sky130_fd_io__top_xres4v2.toml", tmp_path)
    stray = {"model": "padin_x", "figure": "grid", "mode": "z", "corner": "tt", "pad_v": 1.0, "model_a": 1e-3,
             "transistor_a": 2e-3, "excess": 2.0, "convention": "hold"}
    playback_records(tmp_path, FIGURES, [stray])
    with pytest.raises(misses.MissError, match="names padin_x, which the pad file lacks"):
        misses.model_misses(ROOT / "pads" / "sky130_fd_io__top_xres4v2.toml", tmp_path)


def test_plots_read_one_models_unseen_points_by_its_prefix(tmp_path):
    from odpad_ivwatch.report import plots

    print("the unseen points of model b, not those of model a")
    path = tmp_path / "transistor.npz"
    np.savez(path, a_z_mv=np.array([1.0, 2.0]), a_z_a=np.array([1e-3, 2e-3]), b_z_mv=np.array([3.0]),
             b_z_a=np.array([3e-3]))
    unseen = plots.read_unseen(path, ("z",), "b_")
    assert list(unseen["z"][0]) == [3.0] and list(unseen["z"][1]) == [3e-3]
    with pytest.raises(plots.PlotError, match="no c_z_mv or c_z_a array"):
        plots.read_unseen(path, ("z",), "c_")


CASES = ROOT / "tests" / "cases" / "sky130_fd_io__top_xres4v2"


def test_summaries_of_several_models_share_one_file_a_corner(tmp_path):
    from odpad_ivwatch.extract import summary

    print("the accepted tt file splits into three models and merges back to the same text")
    models = summary.read_models(CASES / "tt.json")
    assert sorted(models) == ["xres4v2_vcchib", "xres4v2_vddio", "xres4v2_vddio_pullup"]
    assert all(entry["corner"] == "tt" for entry in models.values())
    assert summary.dumps(summary.merged(models)) == (CASES / "tt.json").read_text()
    summary.publish_models({name: {"tt": entry} for name, entry in models.items()}, tmp_path / "out")
    assert (tmp_path / "out" / "tt.json").read_text() == (CASES / "tt.json").read_text()


def test_models_that_differ_in_their_inputs_are_not_merged():
    from odpad_ivwatch.extract import summary

    print("two models of one corner must share conditions, settings and inputs")
    models = summary.read_models(CASES / "tt.json")
    models["xres4v2_vcchib"] = dict(models["xres4v2_vcchib"], inputs=dict(models["xres4v2_vcchib"]["inputs"],
                                                                           deck="0000000000000000"))
    with pytest.raises(summary.SummaryError, match="differ in inputs"):
        summary.merged(models)


def test_garbled_shared_files_are_refused(tmp_path):
    import json

    from odpad_ivwatch.extract import summary

    print("a model without its tables, and a file without models, are refused")
    entry = json.loads((CASES / "tt.json").read_text())
    del entry["models"]["xres4v2_vddio"]["tables"]
    (tmp_path / "tt.json").write_text(json.dumps(entry))
    with pytest.raises(summary.SummaryError, match="model xres4v2_vddio lacks its tables or written"):
        summary.read_models(tmp_path / "tt.json")
    del entry["models"]
    (tmp_path / "tt.json").write_text(json.dumps(entry))
    with pytest.raises(summary.SummaryError, match="holds no models object"):
        summary.read_models(tmp_path / "tt.json")


def test_compare_models_refuses_a_model_that_one_side_lacks(tmp_path):
    import json

    from odpad_ivwatch.regress import regress

    print("a fresh extraction without the pull-up model is refused, not passed")
    fresh = tmp_path / "fresh"
    fresh.mkdir()
    for corner in ("tt", "ss", "ff"):
        entry = json.loads((CASES / f"{corner}.json").read_text())
        del entry["models"]["xres4v2_vddio_pullup"]
        (fresh / f"{corner}.json").write_text(json.dumps(entry))
    with pytest.raises(regress.RegressError, match="has no summary of xres4v2_vddio_pullup"):
        regress.compare_models(CASES, fresh)
    found = regress.compare_models(CASES, CASES)
    assert all(not moves for moves, _, _, _ in found.values())


def test_trip_check_ramps_the_first_model_of_each_threshold_mode():
    from odpad_ivwatch.verify import trip_check

    print("xres4v2: the VDDIO and VCCHIB modes are ramped, the pull-up model shares the VDDIO thresholds")
    pad = corners.load_pad(ROOT / "pads" / "sky130_fd_io__top_xres4v2.toml")
    assert [view["model"] for view in trip_check.checked_views(pad)] == ["xres4v2_vddio", "xres4v2_vcchib"]
    pad["model"] = [pad["model"][2], pad["model"][1], pad["model"][0]]
    assert [view["model"] for view in trip_check.checked_views(pad)] == ["xres4v2_vddio_pullup", "xres4v2_vcchib"]


def test_trip_check_refuses_an_extraction_without_trip_points(tmp_path):
    import json

    from odpad_ivwatch.verify import trip_check

    print("a report without the tt trip points of a ramped model is refused, never defaulted")
    pad = corners.load_pad(ROOT / "pads" / "sky130_fd_io__top_xres4v2.toml")
    views = trip_check.checked_views(pad)
    with pytest.raises(trip_check.TripCheckError, match="does not exist; run the extraction first"):
        trip_check.extracted_trips(tmp_path, "sky130_fd_io__top_xres4v2", "tt", views)
    (tmp_path / "ibis").mkdir()
    record = {"models": {"xres4v2_vddio": {"trips": {"tt": {"rising_v": 1.85, "falling_v": 1.39}}}}}
    (tmp_path / "ibis" / "sky130_fd_io__top_xres4v2.report.json").write_text(json.dumps(record))
    with pytest.raises(trip_check.TripCheckError, match="holds no tt trip points of xres4v2_vcchib"):
        trip_check.extracted_trips(tmp_path, "sky130_fd_io__top_xres4v2", "tt", views)


def test_regression_report_of_several_models_has_a_section_a_model():
    from odpad_ivwatch.regress import regress

    print("the report of two models holds each model's moved tables and inputs under its own heading")
    facts = {"title": "no requested change", "date": "2026-12-20", "ngspice": "ngspice-45", "cores": 2,
             "seconds": 1.0, "what": "The summaries were read."}
    found = regress.compare_models(CASES, CASES)
    text = regress.markdown_models("sky130_fd_io__top_xres4v2", found, 1.0, "ivwatch regress x", facts, ("z",))
    headings = [line for line in text.splitlines() if line.startswith("#")]
    assert headings[0] == "# Regression of sky130_fd_io__top_xres4v2: no requested change"
    assert headings[1:5] == ["## xres4v2_vcchib", "### Moved tables", "### Moved waveforms", "### Changed inputs"]
    assert len([line for line in headings if line.startswith("## ")]) == 3
    single = regress.markdown("padin", [], [], ["tt"], 10, 1.0, "ivwatch regress x", facts, ("z",))
    assert "## Moved tables" in single and "### " not in single
