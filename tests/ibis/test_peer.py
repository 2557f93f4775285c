"""Peer reader tests."""

import dataclasses
import importlib.util
import logging
import math
import warnings
from pathlib import Path

import pytest

from odpad_ivwatch.ibis import peer
from odpad_ivwatch.ibis.peer import compare, ratio_bounds, read_with_pyibisami, within_printed
from odpad_ivwatch.ibis.write import format_ibs

CASE_FOLDER = Path(__file__).resolve().parents[1] / "cases" / "ibis"
GOOD = CASE_FOLDER / "good.ibs"


def load_generator():
    spec = importlib.util.spec_from_file_location("ibis_case_generator", CASE_FOLDER / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = load_generator()


def edited(tmp_path, old, new):
    text = generator.good_text()
    assert text.count(old) == 1, old
    path = tmp_path / "good.ibs"
    path.write_text(text.replace(old, new))
    return path


def test_peer_reads_good_file():
    print("checking that pyibis-ami reads good.ibs without complaint and with the written values")
    view = read_with_pyibisami(GOOD)
    assert view.complaints == []
    assert view.model_name == "nokit_io"
    assert sorted(view.tables) == sorted(["Pulldown", "Pullup", "GND Clamp", "POWER Clamp"])
    volts, currents = view.tables["Pulldown"][0]
    assert volts == pytest.approx(-3.3)
    assert currents == pytest.approx([-81.23e-3, -57.67e-3, -111.3e-3])
    assert view.c_comp == pytest.approx([1.234e-12, 1.1e-12, 1.42e-12])
    assert view.ramp["rising"][0] == pytest.approx(1.512 / 623.4e-12)
    assert compare(generator.good_model(), GOOD) == []


def test_changed_value_is_reported(tmp_path):
    print("checking that a value moved past the printed precision is reported with its place")
    path = edited(tmp_path, "-24.54m", "-24.60m")
    differences = compare(generator.good_model(), path)
    for line in differences:
        print(f"  {line}")
    assert len(differences) == 2
    assert differences[0].startswith("strict reader: [Pulldown] row 2 (-1000 mV) min: read")
    assert differences[1].startswith("pyibis-ami: [Pulldown] row 2 (-1000 mV) min: read")


def test_printed_precision_edge(tmp_path):
    print("checking a value just inside and just past half a unit of the 4th digit")
    written = generator.good_model()
    assert written.tables[0].columns["min"][1] == pytest.approx(-24.5376e-3)
    assert compare(written, edited(tmp_path, "-24.54m", "-24.5425m")) == []
    differences = compare(written, edited(tmp_path, "-24.54m", "-24.5427m"))
    assert [line.split(":")[0] for line in differences] == ["strict reader", "pyibis-ami"]

    assert within_printed(1.2350, 1.2345) and not within_printed(1.23501, 1.2345)
    assert within_printed(-1.2340, -1.2345) and not within_printed(-1.23399, -1.2345)
    assert within_printed(0.0, 0.0) and not within_printed(1e-30, 0.0)


def test_changed_voltage_is_reported(tmp_path):
    print("checking that a row voltage one millivolt off is reported")
    path = edited(tmp_path, "-1.000              -34.56m", "-1.001              -34.56m")
    differences = compare(generator.good_model(), path)
    assert any("strict reader: [Pulldown] row 2" in line and "voltage" in line for line in differences)
    assert any("pyibis-ami: [Pulldown] row 2" in line and "voltage" in line for line in differences)


def test_ramp_bounds():
    print("checking the ramp ratio bounds in both directions")
    low, high = ratio_bounds(1.512, 623.4e-12)
    assert low < 1.512 / 623.4e-12 < high
    assert low == pytest.approx(1.5115 / 623.45e-12, rel=1e-8)
    assert high == pytest.approx(1.5125 / 623.35e-12, rel=1e-8)


def test_changed_ramp_is_reported(tmp_path):
    print("checking that a ramp moved past the printed precision is reported by both readers")
    path = edited(tmp_path, "1.512/623.4p", "1.512/625.0p")
    differences = compare(generator.good_model(), path)
    for line in differences:
        print(f"  {line}")
    assert len(differences) == 2
    assert differences[0].startswith("strict reader: [Ramp] dV/dt_r typ dt: read")
    assert differences[1].startswith("pyibis-ami: [Ramp] dV/dt_r typ: read")


def test_written_na_passes(tmp_path):
    print("checking that NA min and max in C_comp and [Ramp] compare clean")
    model = generator.good_model()
    model.c_comp["max"] = math.nan
    model.ramp.rising["min"] = None
    path = tmp_path / "good.ibs"
    path.write_text(format_ibs(model))
    assert compare(model, path) == []


@pytest.mark.parametrize("old, new, expected", [
    ("-234.5m     -194.6m", "NA          -194.6m", "pyibis-ami: warned: [Model] nokit_io: Ignoring unusable I-V table"),
    ("-81.23m     -57.67m", "NA          -57.67m", "pyibis-ami: failed: expected:"),
    ("1.498/587.1p   1.324", "NA             1.324", "pyibis-ami: failed: raised TypeError"),
])
def test_peer_complaints_are_reported(tmp_path, old, new, expected):
    print(f"checking that the peer's complaint about {new.split()[0]} is reported, not raised")
    differences = compare(generator.good_model(), edited(tmp_path, old, new))
    for line in differences:
        print(f"  {line}")
    assert differences[0].startswith("strict reader: ")
    assert any(line.startswith(expected) for line in differences)


def test_peer_log_is_collected(tmp_path):
    print("checking that the peer's WARNING log records are collected")
    view = read_with_pyibisami(edited(tmp_path, "-234.5m     -194.6m", "NA          -194.6m"))
    assert any(line.startswith("warned: ") for line in view.complaints)
    assert any(line.startswith("logged WARNING by pyibisami.ibis.parser: ") for line in view.complaints)


def test_python_warnings_and_crashes_are_collected(monkeypatch):
    print("checking that a Python warning, a log record and a crash of the peer become complaints")

    def noisy(text):
        warnings.warn("peer warning", UserWarning)
        logging.getLogger("pyibisami.ibis.model").error("peer error")
        raise RuntimeError("peer crash")

    monkeypatch.setattr(peer, "parse_ibis_file", noisy)
    complaints = read_with_pyibisami(GOOD).complaints
    assert complaints == [
        "failed: raised RuntimeError: peer crash",
        "logged ERROR by pyibisami.ibis.model: peer error",
        "raised UserWarning: peer warning",
    ]


def test_missing_file(tmp_path):
    print("checking that a missing file fails with a clear error")
    absent = tmp_path / "absent.ibs"
    with pytest.raises(FileNotFoundError, match="absent.ibs: the IBIS file does not exist"):
        read_with_pyibisami(absent)
    with pytest.raises(FileNotFoundError, match="absent.ibs: the IBIS file does not exist"):
        compare(generator.good_model(), absent)


# Waveforms and the Input model
def test_peer_skips_waveforms():
    print("checking that pyibis-ami still skips the waveforms, which only the strict reader checks")
    view = read_with_pyibisami(GOOD)
    assert view.waveforms == {"rising_waveform": "(Skipped.)", "falling_waveform": "(Skipped.)"}
    view.waveforms["falling_waveform"] = [[0.0, 1.0]]
    differences = peer.peer_differences(generator.good_model(), view)
    assert differences == ["[Falling Waveform] is read now, and compare does not check it"]


def test_changed_waveform_is_reported_by_strict_reader(tmp_path):
    print("checking that a waveform voltage past 5 digits is reported, and only by the strict reader")
    written = generator.good_model()
    assert compare(written, edited(tmp_path, "345.60m     221.10m", "345.605m    221.10m")) == []
    differences = compare(written, edited(tmp_path, "345.60m     221.10m", "345.606m    221.10m"))
    for line in differences:
        print(f"  {line}")
    assert len(differences) == 1
    assert differences[0].startswith("strict reader: [Rising Waveform] 1 row 2 (150000 fs) typ: read")


def test_changed_waveform_time_and_fixture_are_reported(tmp_path):
    print("checking that a time one femtosecond off and a moved V_fixture are reported")
    written = generator.good_model()
    differences = compare(written, edited(tmp_path, "398.7p", "398.701p"))
    assert differences == ["strict reader: [Falling Waveform] 1 row 3: time read 398701 fs, written 398700 fs"]
    text = generator.good_text()
    second = text.index("V_fixture_min = 3.000", text.index("[Falling Waveform]"))
    path = tmp_path / "good.ibs"
    path.write_text(text[:second] + "V_fixture_min = 3.002" + text[second + len("V_fixture_min = 3.000"):])
    differences = compare(written, path)
    assert len(differences) == 1
    assert differences[0].startswith("strict reader: [Falling Waveform] 2 V_fixture min: read")


def test_peer_reads_input_model():
    print("checking that pyibis-ami reads the Input model, clamps alone and no [Ramp], without complaint")
    path = CASE_FOLDER / "good_input.ibs"
    view = read_with_pyibisami(path)
    assert view.complaints == []
    assert sorted(view.tables) == ["GND Clamp", "POWER Clamp"]
    assert view.ramp is None and view.waveforms == {}
    assert compare(generator.good_input_model(), path) == []


# Model Selector
GOOD_SELECTOR = CASE_FOLDER / "good_selector.ibs"


def edited_selector(tmp_path, old, new, model_name=None):
    """The selector file with one edit, inside the block of model_name where given."""
    text = generator.good_selector_text()
    start = 0 if model_name is None else text.index(f"[Model]             {model_name}\n")
    assert text.count(old, start) >= 1, old
    path = tmp_path / "good_selector.ibs"
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    return path


def test_peer_reads_selector_file():
    print("checking that pyibis-ami reads the selector file without complaint, with each model and the selector")
    view = read_with_pyibisami(GOOD_SELECTOR, "padin_b")
    assert view.complaints == []
    assert view.models == ["padin_a", "padin_b", "padin_b_pullup"]
    assert view.selectors == {"padin": generator.good_selector_model().selector.entries}
    assert view.pins == {"PAD(PAD)": "padin"}
    assert view.model_name == "padin_b" and sorted(view.tables) == ["GND Clamp", "POWER Clamp"]
    assert view.c_comp == pytest.approx([1.187e-12, 1.05e-12, 1.36e-12])
    unnamed = read_with_pyibisami(GOOD_SELECTOR)
    assert unnamed.complaints == ["holds the models ['padin_a', 'padin_b', 'padin_b_pullup'], not None"]
    assert compare(generator.good_selector_model(), GOOD_SELECTOR) == []


def test_changed_sibling_is_reported_by_name(tmp_path):
    print("checking that a value moved in the second model is reported under that model by both readers")
    path = edited_selector(tmp_path, "-27.86m", "-27.96m", "padin_b")
    differences = compare(generator.good_selector_model(), path)
    for line in differences:
        print(f"  {line}")
    assert len(differences) == 2
    assert differences[0].startswith("strict reader: [Model] padin_b: [GND Clamp] row 2 (-1500 mV) typ: read")
    assert differences[1].startswith("pyibis-ami: [Model] padin_b: [GND Clamp] row 2 (-1500 mV) typ: read")
    path = edited_selector(tmp_path, "1.301p", "1.311p", "padin_b_pullup")
    assert [line.split(": ")[1] for line in compare(generator.good_selector_model(), path)] == [
        "[Model] padin_b_pullup", "[Model] padin_b_pullup"]


def test_changed_selector_is_reported(tmp_path):
    print("checking that a changed description or a missing model is reported by both readers")
    written = generator.good_selector_model()
    differences = compare(written, edited_selector(tmp_path, "Input at 1.8 V", "Input at 1.2 V"))
    assert [line.split(": ")[0] for line in differences] == ["strict reader", "pyibis-ami"]
    assert all("[Model Selector] read" in line for line in differences)

    # The peer takes a selector that names an absent model, which compare reports for it
    path = CASE_FOLDER / "selector_unknown_model.ibs"
    written.file_name = path.name
    differences = compare(written, path)
    for line in differences:
        print(f"  {line}")
    assert differences[0].startswith("strict reader: ")
    assert "pyibis-ami: [Model Selector] padin names padin_x, which the peer did not find" in differences


def test_model_missing_from_file_is_reported(tmp_path):
    print("checking that a written model the file lacks is reported by both readers")
    written = generator.good_selector_model()
    extra = dataclasses.replace(written.siblings[0], model_name="padin_c")
    written.siblings.append(extra)
    written.selector.entries.append(("padin_c", "Input that was never written"))
    differences = compare(written, GOOD_SELECTOR)
    for line in differences:
        print(f"  {line}")
    assert "strict reader: the file holds no [Model] padin_c, only ['padin_a', 'padin_b', 'padin_b_pullup']" \
        in differences
    assert "pyibis-ami: [Model] padin_c: holds the models ['padin_a', 'padin_b', 'padin_b_pullup'], not 'padin_c'" \
        in differences


# Terminator
GOOD_TERMINATOR = CASE_FOLDER / "good_terminator.ibs"


def test_peer_reads_terminator():
    print("checking that pyibis-ami reads good_terminator.ibs without complaint, with no Vinl or Vinh")
    view = read_with_pyibisami(GOOD_TERMINATOR)
    print(f"  complaints: {view.complaints or 'none'}, Model_type {view.model_type}")
    assert view.complaints == []
    assert (view.model_name, view.model_type, view.vinl, view.vinh) == ("nokit_term", "Terminator", None, None)
    assert sorted(view.tables) == ["GND Clamp", "POWER Clamp"]
    assert compare(generator.good_terminator_model(), GOOD_TERMINATOR) == []


def test_model_type_and_thresholds_are_compared(tmp_path):
    print("a file that says Input with thresholds where a Terminator was written differs for both readers")
    text = GOOD_TERMINATOR.read_text().replace(
        "Model_type          Terminator\n", "Model_type          Input\nVinl =              800.0m\nVinh =              2.000\n")
    path = tmp_path / "good_terminator.ibs"
    path.write_text(text)
    differences = compare(generator.good_terminator_model(), path)
    for line in differences:
        print(f"  {line}")
    assert "strict reader: Model_type Input, written Terminator" in differences
    assert "pyibis-ami: Model_type 'Input', written Terminator" in differences
    assert "strict reader: Vinl typ: read 0.8, written NA" in differences
    assert "pyibis-ami: Vinl: read 0.8, written NA" in differences


def test_moved_threshold_is_compared(tmp_path):
    print("a Vinh moved past its printed precision in [Model] is reported by both readers")
    written = generator.good_input_model()
    text = format_ibs(written).replace("Vinh =              2.000", "Vinh =              2.010")
    path = tmp_path / "good_input.ibs"
    path.write_text(text)
    differences = compare(written, path)
    for line in differences:
        print(f"  {line}")
    assert any(line.startswith("pyibis-ami: Vinh: read") for line in differences)
    assert not any(line.startswith("strict reader: Vinh typ") for line in differences)
