"""Waveform end values against the written I-V tables"""

import dataclasses
import sys

import numpy as np
import pytest
from conftest import ROOT

from odpad_ivwatch.verify import vt_check
from odpad_ivwatch.ibis.model import IbisTable, IbisWaveform
from odpad_ivwatch.ibis.parse import IbisParseError
from odpad_ivwatch.ibis.write import write_ibs

sys.path.insert(0, str(ROOT / "tests/cases/ibis"))
from generate import good_model  # noqa: E402

# 50 ohm pulldown and pullup in two rows, clamps flat at zero: every load-line end is V/50 = (V_f - V)/50
MILLIVOLTS = np.array([-4000, 8000], dtype=np.int64)
PULLDOWN = MILLIVOLTS / 1000 / 50
COLUMNS = {"typ": 3.3, "min": 3.0, "max": 3.6}


def two_row_tables():
    flat = np.zeros(2)
    return [IbisTable("Pulldown", MILLIVOLTS, {column: PULLDOWN.copy() for column in COLUMNS}),
            IbisTable("Pullup", MILLIVOLTS, {column: -PULLDOWN.copy() for column in COLUMNS}),
            IbisTable("GND Clamp", np.array([-4000, 0]), {column: flat.copy() for column in COLUMNS}),
            IbisTable("POWER Clamp", np.array([-4000, 8000]), {column: flat.copy() for column in COLUMNS})]


def hand_end(edge, v_fixture, vcc):
    """Pullup of 50 ohm to Vcc (rising) or pulldown of 50 ohm to ground (falling) against 50 ohm to V_fixture."""
    return (vcc + v_fixture) / 2 if edge == "rising" else v_fixture / 2


def waveforms(ends):
    """Four waveforms of 3 rows whose last rows sit at the given ends, each column with its own values."""
    made = []
    for (edge, fixture), end in zip((("rising", "gnd"), ("rising", "vcc"), ("falling", "gnd"), ("falling", "vcc")),
                                    ends):
        v_fixture = {column: (0.0 if fixture == "gnd" else vcc) for column, vcc in COLUMNS.items()}
        columns = {}
        for column, vcc in COLUMNS.items():
            start = hand_end("falling" if edge == "rising" else "rising", v_fixture[column], vcc)
            stop = end(column, hand_end(edge, v_fixture[column], vcc), start)
            columns[column] = np.array([start, (start + stop) / 2, stop])
        made.append(IbisWaveform(edge, 50.0, v_fixture, np.array([0, 1_000_000, 9_000_000], dtype=np.int64),
                                 columns))
    return made


def written(tmp_path, waves, name="vt.ibs"):
    model = dataclasses.replace(good_model(name), tables=two_row_tables(), waveforms=waves,
                                voltage_range=dict(COLUMNS))
    path = tmp_path / name
    write_ibs(model, path)
    return path


def exact(column, solved, start):
    return solved


def test_end_figures_against_a_hand_calculation(tmp_path):
    print("every end on its hand-solved load line gives 0; the solutions are 1.65, 3.3, 0 and 1.65 V at typ")
    path = written(tmp_path, waveforms([exact] * 4))
    record = vt_check.run(path, "typ", tmp_path / "run")
    tables = [entry["tables_v"] for entry in record["entries"]]
    assert tables == pytest.approx([1.65, 3.3, 0.0, 1.65], abs=1e-6)
    assert record["figures"]["end_excess"] == pytest.approx(0.0, abs=1e-3)
    assert (tmp_path / "run/vt_tables.json").is_file()


def off_by(share):
    """An end past the solution by share of 2 % of the range that the end itself gives."""
    def end(column, solved, start):
        return solved + share * 0.02 * (solved - start) / (1 - share * 0.02)
    return end


def test_worst_waveform_just_past_the_bound_in_both_orders(tmp_path):
    print("a waveform 0.98 of 2 % of its range from the tables passes; 1.02 fails, first or last")
    for index, ends in enumerate(([off_by(1.02), exact, exact, off_by(0.98)], [off_by(0.98), exact, exact, off_by(1.02)])):
        path = written(tmp_path, waveforms(ends), f"order{index}.ibs")
        record = vt_check.run(path, "min")
        figures = [entry["end_excess"] for entry in record["entries"]]
        print(f"  figures {[round(figure, 3) for figure in figures]}")
        assert record["figures"]["end_excess"] == pytest.approx(1.02, rel=2e-3)
        assert record["figures"]["end_excess"] > 1.0


def test_missing_column_or_waveform_fails(tmp_path):
    print("a column left out (NA) fails by name, and so does a file with one rising waveform")
    waves = waveforms([exact] * 4)
    waves[3].columns["max"] = None
    path = written(tmp_path, waves, "na.ibs")
    assert vt_check.run(path, "typ")["figures"]["end_excess"] < 0.01
    with pytest.raises(vt_check.VtCheckError, match="no max column; the waveform was left out"):
        vt_check.run(path, "max")
    path = written(tmp_path, waveforms([exact] * 4)[1:], "three.ibs")
    with pytest.raises(vt_check.VtCheckError, match="1 \\[Rising Waveform\\] blocks, not 2"):
        vt_check.run(path, "typ")
    with pytest.raises(vt_check.VtCheckError, match="does not exist"):
        vt_check.run(tmp_path / "none.ibs", "typ")


def test_garbled_waveform_block_fails(tmp_path):
    print("a waveform row cut short fails in the strict parser, with its line")
    path = written(tmp_path, waveforms([exact] * 4), "cut.ibs")
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("1n "))
    lines[index] = " ".join(lines[index].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(IbisParseError, match=f"cut.ibs:{index + 1}:"):
        vt_check.run(path, "typ")


def test_dc_end_figures_by_hand_in_both_orders():
    print("ends 1.5 and 0.7 V against transistor ends 1.5 and 0.73 V on ranges of 1.5 and 2.6 V")
    rising = {"waveform": "rising", "first_v": 0.0, "end_v": 1.5}
    falling = {"waveform": "falling", "first_v": 3.3, "end_v": 0.7}
    for entries, ends in (([rising, falling], [1.5, 0.73]), ([falling, rising], [0.73, 1.5])):
        worst = vt_check.dc_end_figures([dict(entry) for entry in entries], ends)
        assert worst == pytest.approx(0.03 / (0.02 * 2.57))
    with pytest.raises(vt_check.VtCheckError, match="not finite"):
        vt_check.dc_end_figures([dict(rising)], [float("nan")])
    with pytest.raises(vt_check.VtCheckError, match="1 operating points for 2"):
        vt_check.dc_end_figures([dict(rising), dict(falling)], [1.5])


def driver_dc_ends(folder):
    from pathlib import Path

    from conftest import small_corner, small_pad

    folder = Path(folder)
    header = folder / "header.spice"
    header.write_text("* no device models\n")
    entries = [{"waveform": "rising into 50 ohm to 0 V", "edge": "rising", "r_fixture": 50.0, "v_fixture": 0.0},
               {"waveform": "falling into 50 ohm to 3.3 V", "edge": "falling", "r_fixture": 50.0, "v_fixture": 3.3}]
    first = vt_check.dc_ends(entries, small_pad("test_driver_pad"), small_corner(), header,
                             ROOT / "tests/cases/driver_pad.spice", folder / "build", folder / "run")
    second = vt_check.dc_ends(entries, small_pad("test_driver_pad"), small_corner(), header,
                              ROOT / "tests/cases/driver_pad.spice", folder / "build", folder / "run2")
    return first, second


def test_dc_ends_of_a_25_ohm_driver(tmp_path):
    from conftest import in_fresh_process

    print("the 25 ohm driver into 50 ohm: rising to ground ends at 3.3 * 50/75 = 2.2 V, falling to 3.3 V at 1.1 V")
    (ends, cached), (again, hit) = in_fresh_process(driver_dc_ends, str(tmp_path))
    assert ends == pytest.approx([2.2, 1.1], abs=1e-4)
    print("the second bench run reads the same points from the cache")
    assert not cached and hit and again == ends


def test_left_out_edge_is_skipped_only_where_declared(tmp_path):
    print("a falling edge NA at max is judged on its rising edge when declared, and refused otherwise")
    waves = waveforms([exact] * 4)
    for wave in waves[2:]:
        wave.columns["max"] = None
    path = written(tmp_path, waves, "left.ibs")
    record = vt_check.run(path, "max", left_out={"falling"})
    assert [entry["edge"] for entry in record["entries"]] == ["rising", "rising"]
    with pytest.raises(vt_check.VtCheckError, match="no max column; the waveform was left out"):
        vt_check.run(path, "max")
    with pytest.raises(vt_check.VtCheckError, match="leaves the falling edge out at the typ column, but"):
        vt_check.run(path, "typ", left_out={"falling"})
    for wave in waves[:2]:
        wave.columns["max"] = None
    path = written(tmp_path, waves, "none.ibs")
    with pytest.raises(vt_check.VtCheckError, match="every waveform is left out"):
        vt_check.run(path, "max", left_out={"falling", "rising"})


def test_fixture_figure_fails_without_a_crash_when_the_pair_is_one_fixture(tmp_path):
    print("two waveforms of an edge into one fixture give the whole swing as the fixture figure, with the reason")
    from odpad_ivwatch.verify import vt_playback
    from odpad_ivwatch.ibis.parse import read_tables

    waves = waveforms([exact] * 4)
    for wave in waves:
        wave.v_fixture = {column: 0.0 for column in COLUMNS}
    path = written(tmp_path, waves, "one_fixture.ibs")
    simulated = {name: (np.array([0.0, 1e-9]), np.array([0.0, 1.0]), 0.0, 1.0)
                 for name in ("rising_gnd", "falling_gnd")}
    entries, sines = vt_playback.fixture_figures(read_tables(path), "typ", simulated, None, tmp_path, "x.ibs")
    assert sines == {}
    assert [entry["fixture_excess"] for entry in entries] == [vt_playback.NO_MODEL_FIXTURE] * 4
    assert vt_playback.NO_MODEL_FIXTURE == 100.0
    assert all("so they give one equation" in entry["problem"] for entry in entries)


def test_an_unsolved_edge_leaves_the_other_edge_solved(tmp_path):
    print("the rising pair into one fixture is refused with its reason, and the falling edge is still solved")
    from odpad_ivwatch.verify import vt_playback
    from odpad_ivwatch.ibis.parse import read_tables

    waves = waveforms([exact] * 4)
    waves[1].v_fixture = {column: 0.0 for column in COLUMNS}
    path = written(tmp_path, waves, "rising_one_fixture.ibs")
    solved, _, _, _ = vt_playback.solve_held(read_tables(path), "typ", ["rising", "falling"], "x.ibs")
    assert "so they give one equation" in solved["rising"]
    assert isinstance(solved["falling"], vt_playback.Coefficients)
