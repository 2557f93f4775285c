"""Written Liberty tables against the kit's own"""

import numpy as np
import pytest

from odpad_ivwatch.liberty.model import Cell, Library, PgPin, Pin, Table, Timing
from odpad_ivwatch.liberty.write import write_library
from odpad_ivwatch.verify import kit_tables
from odpad_ivwatch.verify.kit_tables import KitTablesError, compare, median

TEMPLATE = "delay_template_2x2"


def library(name, index_1, index_2, tables, capacitive_unit=(1, "pf")):
    """A library of one pad cell with one combinational arc whose four tables are given."""
    timing = Timing("c2p", "combinational", "positive_unate",
                    {key: Table(list(index_1), list(index_2), np.array(values, dtype=float), TEMPLATE)
                     for key, values in tables.items()})
    pins = [Pin("c2p", "input", capacitance=0.02),
            Pin("pad", "output", function="c2p", is_pad=True, timings=[timing])]
    cell = Cell("nokit_out", 14400.0, [PgPin("vdd", "primary_power", "vdd")], pins)
    header = {"time_unit": "1ns", "capacitive_load_unit": capacitive_unit}
    templates = {TEMPLATE: ("input_net_transition", "total_output_net_capacitance", list(index_1), list(index_2))}
    return Library(name, None, header, {"vdd": 1.2}, {}, templates, {}, {}, [cell])


# written grid: transitions 0.1 and 1.1 ns, loads 1 and 5 pF; every entry differs
WRITTEN = {"cell_rise": [[1.0, 2.0], [1.5, 3.0]], "cell_fall": [[0.8, 1.6], [1.2, 2.8]],
           "rise_transition": [[0.4, 1.4], [0.5, 1.6]], "fall_transition": [[0.3, 1.2], [0.45, 1.5]]}

# kit grid: one entry inside (0.6 ns, 3 pF) and one just past the written loads (0.6 ns, 5.01 pF), in
# each row; the second row lies past the written transitions
KIT = {"cell_rise": [[2.0, 9.0], [9.0, 9.0]], "cell_fall": [[1.6, 9.0], [9.0, 9.0]],
       "rise_transition": [[1.0, 9.0], [9.0, 9.0]], "fall_transition": [[0.6, 9.0], [9.0, 9.0]]}


@pytest.fixture
def pair(tmp_path):
    written = tmp_path / "written.lib"
    kit = tmp_path / "kit.lib"
    write_library(library("written", [0.1, 1.1], [1.0, 5.0], WRITTEN), written, "a test library")
    write_library(library("kit", [0.6, 1.2], [3.0, 5.01], KIT), kit, "a made-up kit library")
    return written, kit


def test_comparison_against_hand_values(pair):
    print("the written 2x2 tables at the kit's (0.6 ns, 3 pF), by hand")
    record = compare(*pair)
    arc = record["arcs"][0]
    # at the middle of both axes each written value is the mean of its four corners
    hand = {name: float(np.mean(values)) for name, values in WRITTEN.items()}
    for name, kit_values in KIT.items():
        entries = arc["tables"][name]["entries"]
        assert len(entries) == 1
        assert entries[0]["written_ns"] == pytest.approx(hand[name])
        assert entries[0]["error"] == pytest.approx(abs(hand[name] - kit_values[0][0]) / kit_values[0][0])
        print(f"  {name}: written {hand[name]:.4f} ns, kit {kit_values[0][0]} ns, error {entries[0]['error']:.4f}")
        assert {(point["transition"], point["load"]) for point in arc["tables"][name]["outside"]} == \
            {(0.6, 5.01), (1.2, 3.0), (1.2, 5.01)}
    errors = sorted(abs(hand[name] - KIT[name][0][0]) / KIT[name][0][0] for name in KIT)
    assert record["median"] == pytest.approx((errors[1] + errors[2]) / 2)
    assert record["entries"] == 4 and record["outside"] == 12
    lines = kit_tables.summary_lines(record, "typ")
    assert any("entry at 0.6 ns and 5.01 pF lies outside the written grid" in line for line in lines)
    assert lines[-1].startswith(f"typ: median {100 * record['median']:.1f} % over 4 kit entries")


def test_kit_in_femtofarads_is_scaled(tmp_path):
    print("a kit library in fF gives the same comparison")
    written, kit = tmp_path / "written.lib", tmp_path / "kit.lib"
    write_library(library("written", [0.1, 1.1], [1.0, 5.0], WRITTEN), written, "a test library")
    write_library(library("kit", [0.6, 1.2], [3000.0, 5010.0], KIT, (1, "ff")), kit, "a made-up kit library")
    assert compare(written, kit)["entries"] == 4


@pytest.mark.parametrize("values, expected", [([0.3, 0.1, 0.2], 0.2), ([0.1, 0.3, 0.2, 0.4], 0.25),
                                              ([0.4, 0.2, 0.3, 0.1], 0.25)])
def test_median_in_any_order(values, expected):
    assert median(values) == pytest.approx(expected)


def test_missing_and_garbled_kit_libraries(pair, tmp_path):
    written, kit = pair
    with pytest.raises(KitTablesError, match="the kit library .* does not exist"):
        compare(written, tmp_path / "nokit.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(kit.read_text().replace('"2, 9", \\', '"2", \\', 1))
    with pytest.raises(KitTablesError) as caught:
        compare(written, garbled)
    print("  raised:", caught.value)
    assert "kit library cannot be read" in str(caught.value) and "garbled.lib:" in str(caught.value)


def test_no_entry_inside_fails(tmp_path):
    written, kit = tmp_path / "written.lib", tmp_path / "kit.lib"
    write_library(library("written", [0.1, 1.1], [1.0, 5.0], WRITTEN), written, "a test library")
    write_library(library("kit", [2.0, 3.0], [6.0, 7.0], KIT), kit, "a made-up kit library")
    with pytest.raises(KitTablesError, match="no kit entry"):
        compare(written, kit)
