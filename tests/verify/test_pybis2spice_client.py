"""pybis2spice as an outside client"""

import sys

import pytest
from conftest import ROOT

from odpad_ivwatch.verify import pybis2spice_client, vt_playback
from odpad_ivwatch.ibis.write import write_ibs
from odpad_ivwatch.verify.pybis2spice_client import ConverterError
from odpad_ivwatch.spice import loads

sys.path.insert(0, str(ROOT / "tests/cases/ibis"))
from generate import good_model  # noqa: E402

LOAD = {"name": "line", "z0_ohm": 50.0, "delay_ns": 0.5, "r_ohm": 50.0, "vc_share": 0.5, "c_pf": 2.0}


def written(tmp_path, name="good.ibs"):
    path = tmp_path / name
    write_ibs(good_model(name), path)
    return path


def test_held_edges_lists_an_edge_with_a_column_left_out():
    print("a falling waveform without its min column leaves the falling edge out at min, not at typ")
    content = {"waveforms": good_model().waveforms}
    content["waveforms"][3].columns["min"] = None
    assert pybis2spice_client.held_edges(content, "min") == (["rising"], ["falling"])
    assert pybis2spice_client.held_edges(content, "typ") == (["rising", "falling"], [])
    content["waveforms"].pop(0)
    assert pybis2spice_client.held_edges(content, "typ") == (["falling"], ["rising"])


def test_run_deck_sets_delay_trigger_and_load():
    print("the deck declares delay, holds the trigger at 1 V rising and 0 V falling, and carries the load")
    assert loads.load_elements(LOAD, 0, "pad", 3.3) == [
        "Oload0 pad 0 load0_end 0 load0_line", ".model load0_line ltra r=0 g=0 l=2.5e-08 c=1e-11 len=1",
        "Rload0 load0_end load0_source 50",
        "Vload0 load0_source 0 dc 1.650000", "Cload0 load0_end 0 2p"]
    for edge, level in (("rising", "1"), ("falling", "0")):
        lines = pybis2spice_client.run_deck("/run/pybis2spice_typ.spice", "m_TRIG", edge, LOAD, 3.3).splitlines()
        assert ".param delay=0" in lines
        assert f"Vtrigger trigger 0 dc {level}" in lines
        assert "Xpin pad trigger m_TRIG" in lines
        assert all(line in lines for line in loads.load_elements(LOAD, 0, "pad", 3.3))
        assert lines[-1] == ".end"


def test_convert_writes_the_trigger_subcircuit(tmp_path):
    print("the good model converts at typ and at min, where the min column's C_comp of 1.1 pF is read")
    path = written(tmp_path)
    subckt_path, name = pybis2spice_client.convert(path, "nokit_pad", "nokit_io", "typ", tmp_path)
    assert name == "nokit_io_Output_Typical_TRIG"
    assert ".SUBCKT nokit_io_Output_Typical_TRIG " in subckt_path.read_text()
    subckt_path, name = pybis2spice_client.convert(path, "nokit_pad", "nokit_io", "min", tmp_path)
    assert name == "nokit_io_Output_WeakSlow_TRIG"
    assert ".param C_comp = 1.1e-12" in subckt_path.read_text()


def test_convert_refuses_a_garbled_or_missing_file(tmp_path):
    print("a file without its [Pulldown] keyword, or no file at all, fails with the file's name")
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text(written(tmp_path).read_text().replace("[Pulldown]\n", ""))
    with pytest.raises(ConverterError, match="pybis2spice failed on .*garbled.ibs at the typ column: ParseError"):
        pybis2spice_client.convert(garbled, "nokit_pad", "nokit_io", "typ", tmp_path)
    with pytest.raises(ConverterError, match="pybis2spice failed on .*none.ibs at the typ column: FileNotFoundError"):
        pybis2spice_client.convert(tmp_path / "none.ibs", "nokit_pad", "nokit_io", "typ", tmp_path)
