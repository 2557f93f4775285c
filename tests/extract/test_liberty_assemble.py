"""Liberty library of the characterised pads"""

import pytest

from odpad_ivwatch.extract import characterise, liberty_assemble
from odpad_ivwatch.extract.characterise import CharacteriseError
from odpad_ivwatch.kit import kits

SETTINGS = characterise.library_settings(kits.load_kit("ihp-sg13g2"))


def cell(name):
    return next(entry for entry in SETTINGS["cells"] if entry["name"] == name)


def made_up_results(entry):
    """Figures whose every value differs: rise delay, rise slew, fall delay and fall slew in seconds."""
    arcs = {}
    for number, arc in enumerate(characterise.cell_arcs(entry, SETTINGS)):
        arcs[arc["name"]] = {(transition, load): [(1 + number + row + 0.1 * column) * 1e-9,
                                                  (2 + row + 0.1 * column) * 1e-9,
                                                  (3 + row + 0.1 * column) * 1e-9,
                                                  (4 + row + 0.1 * column) * 1e-9]
                             for row, transition in enumerate(arc["transitions"])
                             for column, load in enumerate(arc["loads"])}
    capacitances = {pin: [1.0e-13, 1.2e-13] for pin in characterise.capacitance_pins(entry, SETTINGS)}
    return {"arcs": arcs, "capacitances": capacitances}


def test_lef_areas(tmp_path):
    path = tmp_path / "nokit.lef"
    path.write_text("MACRO nokit_pad\n  CLASS PAD ;\n  SIZE 80.000 BY 180.000 ;\nEND nokit_pad\n"
                    "MACRO nokit_fill\n  SIZE 1.00 BY 180.00 ;\nEND nokit_fill\n")
    assert liberty_assemble.lef_areas(path) == {"nokit_pad": 14400.0, "nokit_fill": 180.0}
    with pytest.raises(CharacteriseError, match="does not exist"):
        liberty_assemble.lef_areas(tmp_path / "missing.lef")


def test_inout_pins_and_tables_by_hand():
    print("an InOut cell: pins, three-state, capacitance in pF, and each table from its own figure")
    entry = cell("sg13g2_IOPadInOut16mA")
    pins = {pin.name: pin for pin in liberty_assemble.pad_pins(entry, SETTINGS, made_up_results(entry), {})}
    assert [pins[name].direction for name in ("c2p", "c2p_en", "pad", "p2c")] == ["input", "input", "inout", "output"]
    assert (pins["pad"].function, pins["pad"].three_state, pins["p2c"].function) == ("c2p", "!c2p_en", "pad")
    assert pins["c2p"].capacitance == pytest.approx(0.11) and pins["pad"].capacitance == pytest.approx(0.11)
    assert pins["p2c"].capacitance is None
    timing = pins["pad"].timings[0]
    assert (timing.related_pin, timing.timing_type, timing.timing_sense) == ("c2p", "combinational", "positive_unate")
    # row 2, column 3 of the first arc: rise delay 1 + 0 + 2 + 0.3, rise slew 2 + 2 + 0.3, fall 3 + 2.3, 4 + 2.3
    assert timing.tables["cell_rise"].values[2][3] == pytest.approx(3.3)
    assert timing.tables["rise_transition"].values[2][3] == pytest.approx(4.3)
    assert timing.tables["cell_fall"].values[2][3] == pytest.approx(5.3)
    assert timing.tables["fall_transition"].values[2][3] == pytest.approx(6.3)
    assert pins["pad"].timings[1].timing_type == "three_state_enable"
    assert pins["p2c"].timings[0].related_pin == "pad"


def test_input_and_output_cells():
    pins = {pin.name: pin for pin in liberty_assemble.pad_pins(cell("sg13g2_IOPadIn"), SETTINGS,
                                                               made_up_results(cell("sg13g2_IOPadIn")), {})}
    assert (pins["pad"].direction, pins["pad"].is_pad, pins["pad"].input_voltage) == ("input", True, "pad")
    out = cell("sg13g2_IOPadOut30mA")
    pins = {pin.name: pin for pin in liberty_assemble.pad_pins(out, SETTINGS, made_up_results(out), {})}
    assert sorted(pins) == ["c2p", "pad"]
    assert (pins["pad"].direction, pins["pad"].three_state, pins["pad"].capacitance) == ("output", None, None)


def test_missing_capacitance_fails():
    entry = cell("sg13g2_IOPadTriOut4mA")
    results = made_up_results(entry)
    del results["capacitances"]["pad"]
    with pytest.raises(CharacteriseError, match="no capacitance of pad"):
        liberty_assemble.pad_pins(entry, SETTINGS, results, {})
