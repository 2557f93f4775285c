"""Liberty characterisation: grids, edge measurement and windows"""

import numpy as np
import pytest

from odpad_ivwatch.extract import characterise
from odpad_ivwatch.extract.characterise import CharacteriseError, grid, measure_edge
from odpad_ivwatch.kit import kits


def test_grids_span_each_range():
    print("five points from the first to the last of each span, log for transitions and linear for loads")
    assert grid([0.02, 2.5], 5, "log") == [0.02, 0.06687, 0.2236, 0.7477, 2.5]
    assert grid([1, 15], 5, "linear") == [1.0, 4.5, 8.0, 11.5, 15.0]
    for span in ([2.5, 0.02], [0, 1], [1, 1]):
        with pytest.raises(CharacteriseError, match="cannot hold"):
            grid(span, 5, "log")


def test_every_kit_cell_has_its_arcs():
    settings = characterise.library_settings(kits.load_kit("ihp-sg13g2"))
    counts = {cell["name"]: [arc["type"] for arc in characterise.cell_arcs(cell, settings)] for cell in settings["cells"]}
    print(f"  {counts}")
    assert counts["sg13g2_IOPadIn"] == ["combinational"]
    assert counts["sg13g2_IOPadOut30mA"] == ["combinational"]
    assert counts["sg13g2_IOPadTriOut16mA"] == ["combinational", "three_state_enable"]
    assert counts["sg13g2_IOPadInOut4mA"] == ["combinational", "three_state_enable", "combinational"]
    out30 = next(cell for cell in settings["cells"] if cell["name"] == "sg13g2_IOPadOut30mA")
    assert characterise.cell_arcs(out30, settings)[0]["loads"] == [2.0, 9.0, 16.0, 23.0, 30.0]


def ramp(time_s, start, end, low, high):
    return np.interp(time_s, [start, end], [low, high])


TIME = np.linspace(0, 5e-9, 5001)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_edge_against_hand_values(direction):
    print(f"a {direction} edge: input 1.0 to 1.1 ns, output 1.5 to 2.5 ns on straight ramps")
    rising = direction == "rise"
    inputs = ramp(TIME, 1.0e-9, 1.1e-9, *((0, 1.2) if rising else (1.2, 0)))
    outputs = ramp(TIME, 1.5e-9, 2.5e-9, *((0, 3.3) if rising else (3.3, 0)))
    found = measure_edge(TIME, inputs, outputs, 0.5e-9, 5e-9, direction, rising, 1.2, 3.3, "hand")
    print(f"  {found}")
    # the input crosses 0.6 V at 1.05 ns and the output 1.65 V at 2.0 ns; 10 % to 90 % is 0.8 of 1 ns
    assert found["delay_s"] == pytest.approx(0.95e-9, rel=1e-6)
    assert found["slew_s"] == pytest.approx(0.8e-9, rel=1e-6)
    assert found["settled"]


def test_negative_delay_is_kept():
    print("an output that crosses its 50 % point before the input does gives a negative delay")
    inputs = ramp(TIME, 1.0e-9, 3.0e-9, 0, 3.3)
    outputs = ramp(TIME, 1.3e-9, 1.4e-9, 0, 1.2)
    found = measure_edge(TIME, inputs, outputs, 0.5e-9, 5e-9, "rise", True, 3.3, 1.2, "negative")
    assert found["delay_s"] == pytest.approx(1.35e-9 - 2.0e-9, rel=1e-6)


def test_edge_short_of_its_rail_has_not_settled():
    print("an output that ends 3 % of the swing short of its rail has not settled")
    inputs = ramp(TIME, 1.0e-9, 1.1e-9, 0, 1.2)
    outputs = ramp(TIME, 1.5e-9, 2.5e-9, 0, 0.97 * 3.3)
    assert not measure_edge(TIME, inputs, outputs, 0.5e-9, 5e-9, "rise", True, 1.2, 3.3, "short")["settled"]
    outputs = ramp(TIME, 1.5e-9, 2.5e-9, 0, 0.99 * 3.3)
    assert measure_edge(TIME, inputs, outputs, 0.5e-9, 5e-9, "rise", True, 1.2, 3.3, "short")["settled"]


class StuckSession:
    """A session whose output never leaves 0 V, whatever the input does."""

    def __init__(self):
        self.windows = []

    def command(self, text):
        return ""

    def run_analysis(self, text, what, vectors):
        stop = float(text.split()[2])
        self.windows.append(stop)
        time_s = np.linspace(0, stop, 2001)
        return {"time": time_s, vectors[1]: ramp(time_s, 0.5e-9, 0.6e-9, 0, 1.2), vectors[2]: np.zeros(len(time_s))}


def test_edge_that_never_crosses_stops_the_run():
    print("an output that never crosses stops the run with the cell, arc, edge and point named")
    settings = characterise.library_settings(kits.load_kit("ihp-sg13g2"))
    cell = next(cell for cell in settings["cells"] if cell["name"] == "sg13g2_IOPadOut16mA")
    arc = characterise.cell_arcs(cell, settings)[0]
    corner = characterise.kit_corners(kits.load_kit("ihp-sg13g2"), settings)["typ"]
    session = StuckSession()
    with pytest.raises(CharacteriseError) as caught:
        characterise.run_point(session, cell, settings, corner, arc, 0.02, 1.0,
                               "sg13g2_IOPadOut16mA typ c2p_to_pad at 0.02 ns and 1 pF")
    print("  raised:", caught.value)
    assert "sg13g2_IOPadOut16mA typ c2p_to_pad at 0.02 ns and 1 pF" in str(caught.value)
    assert "on the rise edge (it ends at 0.000 V)" in str(caught.value)
    assert len(session.windows) == characterise.WINDOW_TRIES
    assert session.windows[-1] > 8 * session.windows[0]


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_disabled_pad_just_past_the_limit(order):
    print(f"a disabled pad that draws 1 uA at one state fails and 0.99 uA passes, the larger named ({order})")
    states = [("c2p 0 V, pad 0 V", -2e-9), ("c2p 1.2 V, pad 3.3 V", 0.99e-6)]
    if order == "low first":
        states.reverse()
    assert characterise.check_floating(dict(states), "nokit") == "c2p 1.2 V, pad 3.3 V"
    states = [(name, -1.0e-6 if value > 1e-7 else value) for name, value in states]
    with pytest.raises(CharacteriseError, match=r"draws -1 uA with c2p 1.2 V, pad 3.3 V"):
        characterise.check_floating(dict(states), "nokit")


def test_job_folders_are_absolute(tmp_path, monkeypatch):
    print("a job of a relative build folder keeps absolute folders, because the session changes directory")
    from odpad_ivwatch.kit import netlist

    kit = kits.load_kit("ihp-sg13g2")
    settings = characterise.library_settings(kit)
    cell = next(entry for entry in settings["cells"] if entry["name"] == "sg13g2_IOPadIn")
    monkeypatch.chdir(tmp_path)
    path, _ = netlist.prepare(cell["name"], characterise.Path(__file__).resolve().parents[2] / "netlist.toml",
                              "build/netlist", kit)
    job = characterise.cell_job(cell, settings, characterise.kit_corners(kit, settings)["typ"], kit, path, "build")
    assert characterise.Path(job["raw"]) == tmp_path / "build" / "raw" / "liberty"
    assert characterise.Path(job["run_dir"]).is_absolute()
