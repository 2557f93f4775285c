"""ngspice session, decks and refusals"""

import shutil
import tempfile
from pathlib import Path

import numpy as np
import pytest
from conftest import ROOT, in_fresh_process, small_corner, small_pad

from odpad_ivwatch.kit import kits
from odpad_ivwatch.spice import deck
from odpad_ivwatch.extract import extraction, sweep
from odpad_ivwatch.kit import netlist

SKY130 = kits.load_kit("sky130")

CAPACITOR = ROOT / "tests/cases/capacitor_pad.spice"
TEST_PAD = small_pad("test_capacitor_pad")
TEST_CORNER = small_corner()


def capacitor_session_figures():
    from odpad_ivwatch.spice.session import Session

    session = Session(tempfile.mkdtemp(prefix="ivwatch_cap_"), "capacitor")
    text = deck.render(TEST_PAD, TEST_CORNER, str(CAPACITOR), "* no device models", deck.sweep_drive())
    session.load(text)
    capacitance = sweep.c_comp(session, sweep.mode_levels(TEST_PAD, TEST_CORNER, "z"), 3300, "capacitor")
    curve = sweep.pad_current(session, -1000, 1000, 50, "capacitor sweep")
    return capacitance, curve.voltage_mv, curve.current


def test_c_comp_of_a_known_capacitor():
    print("C_comp of a 2 pF test pad from the AC analysis at 1 MHz")
    capacitance, voltage_mv, current = in_fresh_process(capacitor_session_figures)
    print(f"  C_comp {capacitance * 1e12:.4f} pF")
    assert capacitance == pytest.approx(2e-12, rel=0.01)

    # the DC sweep sees the 1 Gohm path with the IBIS sign: into the pad above 0 V
    assert current[voltage_mv == 1000][0] == pytest.approx(1e-9, rel=1e-3)


def failing_command():
    from odpad_ivwatch.spice.session import Session, SimulationError

    session = Session(tempfile.mkdtemp(prefix="ivwatch_fail_"), "refusals")
    messages = []
    session.load(deck.render(TEST_PAD, TEST_CORNER, str(CAPACITOR), "* no device models", deck.sweep_drive()))
    for action in (lambda: session.command("dc vnothing 0 1 0.1"),
                   lambda: session.command("not_a_command"),
                   lambda: session.run_dc("dc vdrive 0 1 0.5", 5, "short sweep", ["vpad#branch"]),
                   lambda: session.dc("vdrive", 0, 1000, 500, "missing vector", ["v(nowhere)"])):
        try:
            action()
            messages.append(None)
        except SimulationError as error:
            messages.append(str(error))
    try:
        session.load("bad deck\nX1 a 0 test_not_defined\n.end\n")
        messages.append(None)
    except SimulationError as error:
        messages.append(str(error))
    return messages


def test_ngspice_refusals():
    print("a failing command, a short sweep, a missing vector and a bad deck each stop the run")
    messages = in_fresh_process(failing_command)
    for message in messages:
        print(f"  {message}")
    assert all(messages)
    assert "ngspice printed" in messages[0]
    assert "3 points, 5 planned" in messages[2]
    assert "no vector" in messages[3]
    assert "did not load" in messages[4] or "ngspice printed" in messages[4]


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="test_not_defined"):
        netlist.closure(netlist.read_subckts(ROOT / "tests/cases/missing_subckt.spice"),
                        "test_broken_pad", SKY130)


def test_prepared_gpiov2_netlist(tmp_path):
    print("the prepared gpiov2 netlist holds 95 subcircuits and the listed substitution")
    path, count = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path, SKY130)
    assert count == 95
    text = path.read_text()
    assert "esd_nfet_g5v0d10v5 m={5.4/17.5} w=17.5 l=0.6" in text
    cards = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("esd_nfet_g5v0d10v5 m=1 w=5.4" in line for line in cards)


def test_substitution_that_matches_nothing_fails(tmp_path):
    config = (ROOT / "netlist.toml").read_text().replace('before = "m=1 w=5.4 l=0.6"', 'before = "m=1 w=9.9"')
    (tmp_path / "netlist.toml").write_text(config)
    with pytest.raises(netlist.NetlistError, match="not found once"):
        netlist.prepare("sky130_fd_io__top_gpiov2", tmp_path / "netlist.toml", tmp_path / "out", SKY130)


def stale_model(build):
    path = Path(build) / "ibis" / extraction.ibs_name("sky130_fd_io__top_gpiov2")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("[IBIS Ver] 5.0\n")
    return path


@pytest.fixture
def fresh_kits():
    """Kits that of_pad keeps by name are cleared before and after, so that no edited copy outlives its test."""
    kits._cached.cache_clear()
    yield
    kits._cached.cache_clear()


def edited_kit(folder, monkeypatch, before, after):
    """A copy of the sky130 kit file with one edit, in use for the rest of the test."""
    text = (ROOT / "kits" / "sky130.toml").read_text()
    assert before in text
    kit_folder = folder / "kits"
    kit_folder.mkdir()
    (kit_folder / "sky130.toml").write_text(text.replace(before, after))
    monkeypatch.setattr(kits, "KITS_DIR", kit_folder)
    kits._cached.cache_clear()


def test_bad_inputs_leave_no_model(tmp_path, monkeypatch, fresh_kits):
    print("a missing Liberty file, the kit nokit and a missing subcircuit each stop before a model is written")
    pad_text = (ROOT / "pads/sky130_fd_io__top_gpiov2.toml").read_text()

    # rename a used subcircuit in a copy of the kit netlist
    broken = tmp_path / "broken.spice"
    source = kits.expand(SKY130["netlist"]["source"]).read_text()
    broken.write_text(source.replace(".SUBCKT sky130_fd_io__res250only_small", ".SUBCKT renamed_away"))
    assert broken.read_text() != source

    cases = {
        "liberty": ("{cell}_ss_ss_100C_1v60_3v00.lib", "missing.lib"),
        "nokit": ("$PDK_ROOT/sky130A/", "$PDK_ROOT/nokit/"),
        "subckt": (SKY130["netlist"]["source"], str(broken)),
    }
    for name, (before, after) in cases.items():
        folder = tmp_path / name
        folder.mkdir()
        pad_path = folder / "sky130_fd_io__top_gpiov2.toml"
        pad_path.write_text(pad_text)
        edited_kit(folder, monkeypatch, before, after)
        stale = stale_model(folder / "build")
        with pytest.raises(Exception) as caught:
            extraction.run(pad_path, build=folder / "build", netlist_config=ROOT / "netlist.toml", log=lambda text: None)
        print(f"  {name}: {caught.value}")
        assert not stale.exists()
