"""The extraction's record of an input pad"""

import numpy as np
import pytest

from odpad_ivwatch.extract import record
from odpad_ivwatch.extract.sweep import Curve
from odpad_ivwatch.kit.corners import Corner, CornerError

LIBERTY = """library (nokit_io) {
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  cell (nokit_in) {
    pin (pad) {
      direction : input;
      capacitance : 0.2;
    }
  }
}
"""


def corners(tmp_path, text=LIBERTY):
    path = tmp_path / "nokit.lib"
    path.write_text(text)
    return {column: Corner(column, name, name, path, 25.0, {"iovdd": vcc}, vcc, 1200, 0.5, 0.6, "")
            for column, name, vcc in (("typ", "typ", 3300), ("min", "slow", 3000), ("max", "fast", 3600))}


def test_clamp_currents_on_the_grid_and_past_it(tmp_path):
    print("a made-up curve of 1 mS through 0 V: the current at each clamp voltage by hand, None past the sweep")
    grid = np.arange(-3600, 6601, 50, dtype=np.int64)
    curves = {column: Curve(grid, 1e-3 * grid / 1000) for column in ("typ", "min", "max")}
    pad = {"cell": "nokit_in", "pad": "pad"}
    found = record.pad_capacitance(pad, corners(tmp_path), curves, {"typ": 2e-13, "min": 2.1e-13, "max": 1.9e-13},
                                   {"typ": 1e-13, "min": 1.1e-13, "max": 0.9e-13}, 3300)
    print(f"  typ: {found['typ']}")
    assert record.clamp_voltages_mv(3300) == [-3300, -1000, 4300, 6600]
    assert found["typ"]["currents_a"] == {"-3.3": pytest.approx(-3.3e-3), "-1": pytest.approx(-1e-3),
                                          "4.3": pytest.approx(4.3e-3), "6.6": pytest.approx(6.6e-3)}
    assert found["slow"]["c_comp_f"] == 1.1e-13 and found["slow"]["c_comp_charge_f"] == 2.1e-13
    assert found["fast"]["liberty_f"]["capacitance"] == pytest.approx(0.2e-12)
    short = {column: Curve(grid[grid <= 6550], 1e-3 * grid[grid <= 6550] / 1000) for column in curves}
    found = record.pad_capacitance(pad, corners(tmp_path), short, {c: 1e-13 for c in curves}, {c: 1e-13 for c in curves},
                                   3300)
    assert found["typ"]["currents_a"]["6.6"] is None
    assert found["typ"]["currents_a"]["4.3"] == pytest.approx(4.3e-3)


def test_garbled_liberty_fails(tmp_path):
    print("a Liberty capacitance that is no number stops the record")
    grid = np.arange(-3600, 6601, 50, dtype=np.int64)
    curves = {column: Curve(grid, np.zeros(len(grid))) for column in ("typ", "min", "max")}
    with pytest.raises(CornerError, match="is not a number"):
        record.pad_capacitance({"cell": "nokit_in", "pad": "pad"}, corners(tmp_path, LIBERTY.replace("0.2;", "0.2p;")),
                               curves, dict.fromkeys(curves, 1e-13), dict.fromkeys(curves, 1e-13), 3300)
