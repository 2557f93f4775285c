"""Regression summaries, accept and regress"""

import json
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT

from odpad_ivwatch.regress import regress
from odpad_ivwatch.extract import subtract
from odpad_ivwatch.extract import summary as regression
from odpad_ivwatch.kit.corners import Corner
from odpad_ivwatch.regress.regress import RegressError
from odpad_ivwatch.extract.summary import SummaryError
from odpad_ivwatch.extract.sweep import Curve

VTYP_MV = 3300
VLOW_MV = -3600
TEST_PAD = ROOT / "tests/cases/pads/test_pad_r1k_gnd.toml"


def corner(name="ff", vc_mv=3300, temp=25.0):
    return Corner(column="max", name=name, process=name, liberty=ROOT / "none.lib", temp=temp,
                  supplies_mv={"VDDIO": vc_mv, "VCCD": 1800}, vcc_mv=vc_mv, vcore_mv=1800, vinl=0.5, vinh=1.2,
                  three_state="OE_N")


def corner_tables(vc_mv=3300, fine=True):
    """Linear sweeps whose 50 mV points are known, with a 10 mV run that the summary must skip."""
    def axis(start, stop):
        points = np.arange(start, stop + 1, 50, dtype=np.int64)
        if fine:
            points = np.union1d(points, np.arange(0, 101, 10))
        return points

    low = axis(-VTYP_MV, 2 * VTYP_MV)
    high = axis(vc_mv - 2 * VTYP_MV, vc_mv + VTYP_MV)
    z = axis(VLOW_MV, vc_mv - VLOW_MV)
    curves = {"low": Curve(low, low / 20e3 + low / 1e6), "high": Curve(high, (high - vc_mv) / 25e3 + high / 1e6),
              "z": Curve(z, z / 1e6)}
    return subtract.subtract("ff", vc_mv, curves, VLOW_MV)


def entry(vc_mv=3300, temp=25.0, name="ff"):
    inputs = {"models": {"$PDK_ROOT/models.spice": "a" * 64}, "netlist": "b" * 64, "pad_file": "c" * 64,
              "liberty": {"file": "none.lib", "sha256": "d" * 64}, "deck": "e" * 64, "ngspice_library": "f" * 64}
    return regression.record("pad", corner(name, vc_mv, temp), corner_tables(vc_mv), VTYP_MV, VLOW_MV, inputs,
                             {"reltol": "1e-4", "gmin": "1e-12"}, "ngspice-45", written=None)


def write(folder, *entries):
    folder.mkdir(parents=True, exist_ok=True)
    for item in entries:
        (folder / f"{item['corner']}.json").write_text(regression.dumps(item))
    return folder


def set_value(item, table, table_mv, value):
    grid = item["tables"][table]
    grid["current_a"][(table_mv - grid["start_mv"]) // grid["step_mv"]] = value


def test_grid_tables_by_hand():
    print("the summary holds every table at its 50 mV points only, with hand values")
    item = entry()
    pulldown = item["tables"]["pulldown"]
    assert pulldown["start_mv"] == -3300 and len(pulldown["current_a"]) == 199
    assert pulldown["current_a"][(1650 + 3300) // 50] == pytest.approx(1.65 / 20, rel=1e-6)
    pullup = item["tables"]["pullup"]
    assert pullup["start_mv"] == -3300 and len(pullup["current_a"]) == 199

    # the pullup at table 1.0 V is the pad at 2.3 V
    assert pullup["current_a"][(1000 + 3300) // 50] == pytest.approx(-1.0 / 25, rel=1e-6)
    assert regression.pad_mv(item, "pullup", 1000) == 2300
    gnd = item["tables"]["gnd_clamp"]
    assert gnd["start_mv"] == VLOW_MV and len(gnd["current_a"]) == 73
    assert gnd["current_a"][0] == pytest.approx(-3.6e-3, rel=1e-6)
    power = item["tables"]["power_clamp"]
    assert power["start_mv"] == VLOW_MV and len(power["current_a"]) == (3300 - VLOW_MV) // 50 + 1
    assert len(regression.dumps(item)) < 40_000


def test_grid_point_missing_is_refused():
    print("a table without one of its 50 mV points is refused")
    tables = corner_tables(fine=False)
    curve = tables.tables["pulldown"]
    keep = curve.voltage_mv != 1650
    tables.tables["pulldown"] = Curve(curve.voltage_mv[keep], curve.current[keep])
    with pytest.raises(subtract.SubtractError, match="pulldown table has no point"):
        regression.grid_tables(tables, VTYP_MV, VLOW_MV)


@pytest.mark.parametrize("accepted, change, moved", [
    (10e-3, +0.51e-3, True), (10e-3, +0.49e-3, False),
    (10e-3, -0.51e-3, True), (10e-3, -0.49e-3, False),
    (10e-6, +51e-6, True), (10e-6, +49e-6, False),
    (10e-6, -51e-6, True), (10e-6, -49e-6, False),
])
def test_move_on_each_side_of_the_tolerance(accepted, change, moved):
    print(f"accepted {accepted:g} A moved by {change:+g} A: moved {moved}")
    before, after = entry(), entry()
    set_value(before, "pulldown", 1000, accepted)
    set_value(after, "pulldown", 1000, accepted + change)
    found = regression.moves(before, after)
    assert bool(found) is moved
    if moved:
        # 5 % of 10 mA is 0.5 mA; at 10 uA the 50 uA floor holds
        assert found[0].excess == pytest.approx(abs(change) / max(0.05 * accepted, 50e-6), rel=1e-6)
        assert (found[0].table, found[0].pad_mv) == ("pulldown", 1000)


def test_tolerance_in_bounds():
    print("--tolerance scales the bound, and a tolerance of zero is refused")
    before, after = entry(), entry()
    set_value(before, "pulldown", 1000, 10e-3)
    set_value(after, "pulldown", 1000, 10.3e-3)
    assert regression.moves(before, after) == []
    assert len(regression.moves(before, after, tolerance=0.5)) == 1
    with pytest.raises(SummaryError, match="not above zero"):
        regression.moves(before, after, tolerance=0)


def test_worst_of_a_run_in_both_orders():
    print("a run of moved points names its largest move whichever comes first")
    for first, second in ((2.0, 3.0), (3.0, 2.0)):
        before, after = entry(), entry()
        for table_mv, excess in ((1000, first), (1050, second)):
            set_value(before, "pulldown", table_mv, 10e-3)
            set_value(after, "pulldown", table_mv, 10e-3 * (1 + 0.05 * excess))
        runs = regression.spans(regression.moves(before, after))
        assert len(runs) == 1 and runs[0]["count"] == 2
        assert runs[0]["worst"].excess == pytest.approx(3.0)
        assert runs[0]["worst"].table_mv == (1050 if second > first else 1000)


def test_different_grid_is_refused():
    print("a fresh summary on another grid is refused, not interpolated")
    with pytest.raises(SummaryError, match="never interpolated"):
        regression.moves(entry(3300), entry(3000))
    shifted = entry()
    shifted["tables"]["gnd_clamp"]["start_mv"] += 50
    with pytest.raises(SummaryError, match="different grids"):
        regression.moves(entry(), shifted)


def test_changed_inputs_are_named():
    print("a temperature and a model file that differ are both named")
    before, after = entry(), entry(temp=100.0)
    after["inputs"]["models"]["$PDK_ROOT"]["models.spice"] = "0" * 16
    names = {change.what: (change.accepted, change.fresh) for change in regression.changes(before, after)}
    assert names["conditions temp_c"] == (25.0, 100.0)
    assert names["inputs models $PDK_ROOT/models.spice"] == ("a" * 16, "0" * 16)
    assert len(names) == 2


@pytest.mark.parametrize("damage", ["truncated", "garbled", "missing table", "text value", "empty"])
def test_corrupt_summary_fails_and_leaves_the_accepted_one(tmp_path, damage):
    print(f"a {damage} fresh summary fails accept and regress; the accepted file keeps its bytes")
    accepted = write(tmp_path / "cases" / "pad", entry())
    fresh = write(tmp_path / "build" / "pad", entry())
    path = fresh / "ff.json"
    text = path.read_text()
    if damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "garbled":
        path.write_text(text.replace('"current_a"', '"current_a" ::', 1))
    elif damage == "missing table":
        item = json.loads(text)
        del item["tables"]["pullup"]
        path.write_text(json.dumps(item))
    elif damage == "text value":
        item = json.loads(text)
        item["tables"]["pulldown"]["current_a"][3] = "1e-3"
        path.write_text(json.dumps(item))
    else:
        path.write_text("")
    before = (accepted / "ff.json").read_bytes()
    with pytest.raises(SummaryError, match="ff.json"):
        regress.accept(fresh, accepted, ["ff"])
    with pytest.raises(SummaryError, match="ff.json"):
        regress.compare(accepted, fresh)
    assert (accepted / "ff.json").read_bytes() == before
    assert sorted(p.name for p in accepted.parent.iterdir()) == ["pad"]


def test_accept_prints_what_it_replaced(tmp_path):
    print("accept names each replaced value by table and pad voltage, and refuses a re-run under a change")
    accepted = write(tmp_path / "cases" / "pad", entry())
    fresh_entry = entry()
    set_value(fresh_entry, "pullup", 1000, -0.5)
    fresh = write(tmp_path / "build" / "pad", fresh_entry)
    lines = regress.accept(fresh, accepted, ["ff"])
    assert any(line.startswith("replaced: ff pullup at pad 2.300 V: -4.000000e-02 A by -5.000000e-01 A")
               for line in lines)
    assert json.loads((accepted / "ff.json").read_text())["tables"]["pullup"] == fresh_entry["tables"]["pullup"]
    with pytest.raises(RegressError, match="no summary of tt"):
        regress.accept(fresh, accepted, ["ff", "tt"])
    fresh_entry["change"] = {"temp": 100.0}
    write(fresh, fresh_entry)
    with pytest.raises(RegressError, match="requested change"):
        regress.accept(fresh, accepted, ["ff"])


def test_missing_corner_fails(tmp_path):
    print("a corner accepted but not extracted fails the comparison")
    accepted = write(tmp_path / "cases", entry(name="ff"), entry(name="ss"))
    fresh = write(tmp_path / "build", entry(name="ff"))
    with pytest.raises(RegressError, match="no summary of ss"):
        regress.compare(accepted, fresh)
    with pytest.raises(SummaryError, match="does not exist"):
        regress.compare(tmp_path / "none", fresh)


def test_requested_change_is_checked():
    print("a garbled or negative reltol or gmin is refused")
    assert regress.requested(temp=100) == {"temp": 100.0}
    assert regress.label({"temp": 100.0}, ["tt"]) == "tt_temp100"
    assert regress.label({"gmin": "1e-10"}, []) == "all_gmin1em10"
    with pytest.raises(RegressError, match="not a number"):
        regress.requested(reltol="1e-3x")
    with pytest.raises(RegressError, match="not above zero"):
        regress.requested(gmin="-1e-12")


def run_cli(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "odpad_ivwatch", *arguments], cwd=cwd, capture_output=True,
                          text=True, env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})


def test_command_line_moved_and_nothing_moved(tmp_path):
    print("ivwatch regress says nothing moved on equal summaries, and names a moved ff pulldown value")
    (tmp_path / "pads").mkdir()
    (tmp_path / "pads/pad.toml").write_text(TEST_PAD.read_text())
    write(tmp_path / "tests/cases/test_pad_r1k_gnd", entry())
    fresh = entry()
    write(tmp_path / "build/summary/test_pad_r1k_gnd", fresh)
    result = run_cli("regress", "pad", cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and "regress: nothing moved in" in result.stdout

    set_value(fresh, "pulldown", 1650, fresh["tables"]["pulldown"]["current_a"][99] * 1.1)
    write(tmp_path / "build/summary/test_pad_r1k_gnd", fresh)
    result = run_cli("regress", "pad", "--report", "moved.md", cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "moved: ff pulldown at pad 1.650 V" in result.stdout
    assert "| ff | [Pulldown] | 1.65 to 1.65 | 1 |" in (tmp_path / "moved.md").read_text()


def test_rerun_at_100_c_moves_the_gnd_clamp(tmp_path):
    print("the 1 kohm test pad re-run at 100 C: its clamp diodes move and the temperature is named")
    entries, _ = regress.rerun(TEST_PAD, {"temp": 100.0}, ["tt"], tmp_path / "rerun", workers=1)
    assert list(entries) == ["tt"] and entries["tt"]["conditions"]["temp_c"] == 100.0
    moves, changes, names, _ = regress.compare(ROOT / "tests/cases/test_pad_r1k_gnd",
                                               tmp_path / "rerun/summary/test_pad_r1k_gnd", 1.0, ["tt"])
    print(f"  {len(moves)} moves, tables {sorted({move.table for move in moves})}")
    assert names == ["tt"] and any(move.table == "gnd_clamp" for move in moves)
    named = {change.what for change in changes}
    assert {"conditions temp_c", "change temp"} <= named
    with pytest.raises(RegressError, match="own device models"):
        regress.rerun(TEST_PAD, {"process": "ss"}, ["tt"], tmp_path / "process", workers=1)
    with pytest.raises(RegressError, match="not one of"):
        regress.rerun(TEST_PAD, {"temp": 0.0}, ["nokit"], tmp_path / "name", workers=1)


def test_unknown_process_section_is_refused(tmp_path):
    print("--process with a section that the kit's library lacks stops before any simulation")
    with pytest.raises(RegressError, match="no section nokit"):
        regress.rerun(ROOT / "pads/sky130_fd_io__top_gpiov2.toml", {"process": "nokit"}, ["tt"], tmp_path, workers=1)


# waveforms and input pads

EDGE_LEVELS = {"rising_gnd": (0.0, 1.6), "rising_vcc": (1.7, 3.3), "falling_gnd": (1.6, 0.0),
               "falling_vcc": (3.3, 1.7)}


def edge_waveforms(window_ns=40.0, points=400):
    """Four settling edges sampled unevenly from time zero to the window's end."""
    time = np.concatenate([[0.0], np.sort(np.random.default_rng(3).uniform(0, window_ns, points - 2)), [window_ns]])
    time_s = time * 1e-9
    waves = {}
    for edge, (start, end) in EDGE_LEVELS.items():
        voltage = end + (start - end) * np.exp(-time / 2.0)
        waves[edge] = {"time_s": time_s, "voltage_v": voltage, "v_start": start, "v_end": end,
                       "settled": True, "settle_share": 1e-4}
    return waves


def wave_entry(window_ns=40.0, name="ff", waves=None):
    item = entry(name=name)
    inputs = {"models": {}, "netlist": "b" * 64, "pad_file": "c" * 64,
              "liberty": {"file": "none.lib", "sha256": "d" * 64}, "deck": "e" * 64, "ngspice_library": "f" * 64}
    return regression.record("pad", corner(name), corner_tables(), VTYP_MV, VLOW_MV, inputs, item["settings"],
                             "ngspice-45", waveforms=waves or edge_waveforms(window_ns))


def input_entry(name="ff", vc_mv=3300):
    """A summary of an input pad: the three-state curve of corner_tables alone."""
    z = corner_tables(vc_mv).curves["z"]
    tables = subtract.subtract(name, vc_mv, {"z": z}, VLOW_MV, modes=("z",))
    inputs = {"models": {}, "netlist": "b" * 64, "pad_file": "c" * 64,
              "liberty": {"file": "none.lib", "sha256": "d" * 64}, "deck": "e" * 64, "ngspice_library": "f" * 64}
    return regression.record("pad", corner(name, vc_mv), tables, VTYP_MV, VLOW_MV, inputs,
                             {"reltol": "1e-4", "gmin": "1e-12"}, "ngspice-45")


def test_input_pad_summary_round_trip(tmp_path):
    print("an input pad's summary holds the clamp tables alone and reads back unchanged")
    item = input_entry()
    assert list(item["tables"]) == ["gnd_clamp", "power_clamp"] and "waveforms" not in item
    folder = write(tmp_path / "cases" / "pad", item)
    back = regression.read(folder / "ff.json")
    assert back["tables"] == item["tables"]
    print(f"  {len(regression.dumps(item))} bytes")
    moves, changes, names, points = regress.compare(folder, write(tmp_path / "build" / "pad", input_entry()))
    assert (moves, changes, names) == ([], [], ["ff"])
    assert points == sum(len(table["current_a"]) for table in item["tables"].values())

    # a moved clamp value is found as in an output pad
    fresh = input_entry()
    set_value(fresh, "gnd_clamp", -1000, -2e-3)
    found = regression.moves(item, fresh)
    assert [(move.table, move.pad_mv) for move in found] == [("gnd_clamp", -1000)]
    runs = regression.spans(found)
    assert runs[0]["count"] == 1 and regression.replaced(item, fresh) == [
        ("gnd_clamp", -1000, "-1.000000e-03 A by -2.000000e-03 A")]


def test_input_and_output_summaries_are_not_compared(tmp_path):
    print("a table that one summary holds and the other lacks is refused in both orders, and listed by accept")
    for accepted, fresh in ((entry(), input_entry()), (input_entry(), entry())):
        with pytest.raises(SummaryError, match="one side lacks"):
            regression.moves(accepted, fresh)
        with pytest.raises(RegressError, match="one side lacks"):
            regress.compare(write(tmp_path / "a", accepted), write(tmp_path / "b", fresh))
    lines = regress.accept(write(tmp_path / "b", input_entry()), write(tmp_path / "a", entry()), ["ff"])
    print("  " + "\n  ".join(lines[:3]))
    assert "replaced: ff pulldown: removed, the fresh summary has no such table" in lines
    assert "replaced: ff pullup: removed, the fresh summary has no such table" in lines


def test_input_pad_has_no_waveforms():
    print("waveforms handed to an input pad's summary are refused")
    z = corner_tables().curves["z"]
    tables = subtract.subtract("ff", 3300, {"z": z}, VLOW_MV, modes=("z",))
    with pytest.raises(SummaryError, match="input pad has no output edges"):
        regression.record("pad", corner(), tables, VTYP_MV, VLOW_MV, {"models": {}}, {}, "ngspice-45",
                          waveforms=edge_waveforms())


@pytest.mark.parametrize("window_ns, runs, points", [
    (40.0, [[0, 5, 0.1], [5, 20, 0.5], [20, 40, 2]], 91),
    (39.05, [[0, 5, 0.1], [5, 20, 0.5], [20, 40, 2]], 91),
    (200.0, [[0, 5, 0.1], [5, 20, 0.5], [20, 200, 2]], 171),
    (4.25, [[0, 4.3, 0.1]], 44),
])
def test_time_grid_rule(window_ns, runs, points):
    print(f"a waveform ending at {window_ns} ns: {points} grid times in {runs}")
    grid = regression.time_grid_ps(round(window_ns * 1000))
    assert len(grid) == points and grid[0] == 0 and grid[-1] >= window_ns * 1000 > grid[-2]
    assert regression.grid_runs(grid) == runs
    stored = wave_entry(window_ns)["waveforms"]["rising_gnd"]
    assert stored["grid_ns"] == runs and len(stored["voltage_v"]) == points


def test_waveform_on_its_grid_by_hand():
    print("a ramp from 0 V to 1 V in 10 ns, stored on the grid, with its last value held past the window")
    waves = edge_waveforms(39.05)
    time = np.array([0.0, 10e-9, 39.05e-9])
    waves["rising_gnd"] = dict(waves["rising_gnd"], time_s=time, voltage_v=np.array([0.0, 1.0, 1.0 / 3]),
                               v_end=1.0)
    stored = wave_entry(waves=waves)["waveforms"]["rising_gnd"]
    times = regression.time_ps(stored)
    values = dict(zip(times.tolist(), stored["voltage_v"]))
    assert values[300] == pytest.approx(0.03) and values[7500] == pytest.approx(0.75)
    assert values[24000] == pytest.approx(1.0 - (14 / 29.05) * (2 / 3), rel=1e-5)
    assert values[40000] == pytest.approx(1.0 / 3, rel=1e-5)
    assert stored["end_ns"] == 39.05 and stored["v_end"] == 1.0 and stored["settled"] is True

    # voltages keep six significant digits
    waves["rising_vcc"] = dict(waves["rising_vcc"], voltage_v=np.full(len(waves["rising_vcc"]["time_s"]), 2.718281828),
                               v_start=1.234567891)
    stored = wave_entry(waves=waves)["waveforms"]["rising_vcc"]
    assert set(stored["voltage_v"]) == {2.71828} and stored["v_start"] == 1.23457


def waveform_pair(edge, accepted_v, fresh_v, index=30):
    before, after = wave_entry(), wave_entry()
    before["waveforms"][edge]["voltage_v"][index] = accepted_v
    after["waveforms"][edge]["voltage_v"][index] = fresh_v
    return before, after


@pytest.mark.parametrize("edge", ["rising_gnd", "falling_vcc"])
@pytest.mark.parametrize("share, moved", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("direction", [+1, -1])
def test_waveform_move_on_each_side_of_the_tolerance(edge, share, moved, direction):
    start, end = EDGE_LEVELS[edge]
    swing = abs(end - start)
    accepted = 1.0
    fresh = accepted + direction * share * 0.01 * swing
    print(f"{edge}: accepted {accepted} V, now {fresh:.6f} V, {share} of 1 % of the {swing} V swing: moved {moved}")
    before, after = waveform_pair(edge, accepted, fresh)
    found = regression.waveform_moves(before, after)
    assert bool(found) is moved
    assert regression.moves(before, after) == []
    if moved:
        move = found[0]
        assert (move.edge, move.index, move.time_ps) == (edge, 30, 3000)
        assert move.excess == pytest.approx(share, rel=1e-6)
        assert (move.accepted_v, move.fresh_v) == (accepted, fresh)


def test_waveform_tolerance_and_a_flat_waveform():
    print("--tolerance scales the waveform bound; a flat accepted waveform moves on any change")
    before, after = waveform_pair("rising_gnd", 1.0, 1.0 + 0.03 * 1.6)
    assert len(regression.waveform_moves(before, after)) == 1
    assert regression.waveform_moves(before, after, tolerance=3.1) == []
    with pytest.raises(SummaryError, match="not above zero"):
        regression.waveform_moves(before, after, tolerance=0)
    for item in (before, after):
        item["waveforms"]["rising_gnd"]["v_end"] = item["waveforms"]["rising_gnd"]["v_start"]
    found = regression.waveform_moves(before, after)
    assert len(found) == 1 and found[0].excess == float("inf")


def test_worst_of_a_waveform_run_in_both_orders():
    print("a run of moved times names its largest move whichever comes first")
    for first, second in ((2.0, 3.0), (3.0, 2.0)):
        before, after = wave_entry(), wave_entry()
        for index, share in ((40, first), (41, second)):
            before["waveforms"]["falling_gnd"]["voltage_v"][index] = 1.0
            after["waveforms"]["falling_gnd"]["voltage_v"][index] = 1.0 - share * 0.016
        runs = regression.waveform_spans(regression.waveform_moves(before, after))
        assert len(runs) == 1 and runs[0]["count"] == 2
        assert runs[0]["worst"].excess == pytest.approx(3.0)
        assert runs[0]["worst"].index == (41 if second > first else 40)
        assert (runs[0]["start_ps"], runs[0]["stop_ps"]) == (4000, 4100)


def test_waveform_moves_are_printed_and_counted(tmp_path):
    print("regress prints each moved waveform value and its run, and counts them in the closing line")
    before, after = waveform_pair("falling_vcc", 2.0, 2.1, index=60)
    moves, changes, names, points = regress.compare(write(tmp_path / "a", before), write(tmp_path / "b", after))
    assert points == sum(len(table["current_a"]) for table in after["tables"].values()) + 4 * 91
    text = regress.lines(moves, changes, names, points, 1.0)
    print("  " + "\n  ".join(text))
    assert ("moved: ff falling waveform into 50 ohm to Vcc at 10.0 ns: accepted 2 V, now 2.1 V, "
            "6.25 of the tolerance") in text
    assert "ff falling waveform into 50 ohm to Vcc: 1 value moved from 10.0 to 10.0 ns, largest at 10.0 ns " \
           "(6.25 of the tolerance)" in text
    assert text[-1].startswith(f"regress: 1 of {points} values moved past 1 playback bound")
    facts = {"title": "test", "date": "today", "ngspice": "ngspice-45", "cores": 1, "seconds": 1.0, "what": ""}
    report = regress.markdown("pad", moves, changes, names, points, 1.0, "ivwatch regress pad", facts)
    assert "## Moved waveforms" in report
    assert "| ff | falling waveform into 50 ohm to Vcc | 10.0 to 10.0 | 1 | 10.0 | 2 | 2.1 | 1.6 | 6.25 |" in report
    assert "No table value moved at ff." in report


@pytest.mark.parametrize("damage, message", [
    ("not finite", "rising_vcc waveform holds a voltage that is not a finite number"),
    ("text value", "rising_vcc waveform holds a voltage that is not a finite number"),
    ("missing key", "rising_vcc waveform lacks v_end"),
    ("missing edge", "waveforms must be exactly"),
    ("grid step", "rising_vcc waveform's time grid .* does not follow the rule"),
    ("grid end", "rising_vcc waveform's time grid .* does not follow the rule"),
    ("cut short", "rising_vcc waveform holds 90 voltages for 91 grid times"),
    ("settled text", "rising_vcc waveform's settled is not true or false"),
    ("no driver tables", "holds waveforms but not the driving tables"),
])
def test_garbled_waveform_is_refused(tmp_path, damage, message):
    print(f"a summary whose waveform is damaged ({damage}) is refused by read, accept and regress")
    item = json.loads(regression.dumps(wave_entry()))
    waveform = item["waveforms"]["rising_vcc"]
    if damage == "not finite":
        waveform["voltage_v"][5] = float("nan")
    elif damage == "text value":
        waveform["voltage_v"][5] = "1.2"
    elif damage == "missing key":
        del waveform["v_end"]
    elif damage == "missing edge":
        del item["waveforms"]["falling_gnd"]
    elif damage == "grid step":
        waveform["grid_ns"][0][2] = 0.2
    elif damage == "grid end":
        waveform["end_ns"] = 60
    elif damage == "cut short":
        waveform["voltage_v"].pop()
    elif damage == "settled text":
        waveform["settled"] = "yes"
    else:
        del item["tables"]["pulldown"], item["tables"]["pullup"]
    accepted = write(tmp_path / "cases", wave_entry())
    fresh = tmp_path / "build"
    fresh.mkdir()
    (fresh / "ff.json").write_text(json.dumps(item))
    with pytest.raises(SummaryError, match=message):
        regression.read(fresh / "ff.json")
    with pytest.raises(SummaryError, match="ff.json"):
        regress.compare(accepted, fresh)
    with pytest.raises(SummaryError, match="ff.json"):
        regress.accept(fresh, accepted, ["ff"])


@pytest.mark.parametrize("key, value, message", [
    ("voltage_v", None, "lacks voltage_v"),
    ("time_s", np.array([1e-12, 2e-9, 3e-9]), "must start at time zero"),
    ("time_s", np.array([0.0, 2e-9, 2e-9]), "must start at time zero and increase"),
    ("voltage_v", np.array([0.0, np.inf, 1.0]), "not a finite number"),
    ("v_end", float("nan"), "v_end is not a finite number"),
    ("settled", 1, "settled is not true or false"),
])
def test_record_refuses_a_garbled_waveform(key, value, message):
    print(f"a waveform handed over with a bad {key} is refused when the summary is made")
    waves = edge_waveforms()
    waves["falling_gnd"] = {"time_s": np.array([0.0, 1e-9, 3e-9]), "voltage_v": np.array([1.6, 0.5, 0.0]),
                            "v_start": 1.6, "v_end": 0.0, "settled": True, "settle_share": 0.0}
    if value is None:
        del waves["falling_gnd"][key]
    else:
        waves["falling_gnd"][key] = value
    with pytest.raises(SummaryError, match=message):
        wave_entry(waves=waves)
    with pytest.raises(SummaryError, match="must be exactly"):
        wave_entry(waves={edge: wave for edge, wave in edge_waveforms().items() if edge != "rising_vcc"})


def test_missing_waveforms_on_one_side_are_refused(tmp_path):
    print("waveforms in one summary and not the other are refused in both orders, and named by accept")
    for accepted, fresh, lacking in ((wave_entry(), entry(), "fresh"), (entry(), wave_entry(), "accepted")):
        with pytest.raises(RegressError, match=f"the {lacking} summary holds no waveforms"):
            regress.compare(write(tmp_path / "a", accepted), write(tmp_path / "b", fresh))
    lines = regress.accept(write(tmp_path / "b", wave_entry()), write(tmp_path / "a", entry()), ["ff"])
    assert "replaced: ff rising waveform into 50 ohm to 0 V: added, the accepted summary had no waveforms" in lines


def test_different_time_grid_is_refused(tmp_path):
    print("a fresh waveform on another time grid (window 200 ns against 40 ns) is refused, not interpolated")
    with pytest.raises(SummaryError, match="never interpolated"):
        regression.waveform_moves(wave_entry(40.0), wave_entry(200.0))
    with pytest.raises(RegressError, match="runs to 200 ns in 171 points and the accepted one to 40 ns in 91"):
        regress.compare(write(tmp_path / "a", wave_entry(40.0)), write(tmp_path / "b", wave_entry(200.0)))
    assert regression.waveform_moves(wave_entry(40.0), wave_entry(39.05)) == []


def test_accept_prints_every_replaced_waveform_value(tmp_path):
    print("accept names each replaced waveform value by waveform and time, and the changed end voltage")
    before, after = waveform_pair("rising_gnd", 0.5, 0.75, index=55)
    after["waveforms"]["rising_gnd"]["v_end"] = 1.59
    lines = regress.accept(write(tmp_path / "b", after), write(tmp_path / "a", before), ["ff"])
    print("  " + "\n  ".join(lines))
    assert "replaced: ff rising waveform into 50 ohm to 0 V at 7.5 ns: 0.5 V by 0.75 V" in lines
    assert "replaced: ff rising waveform into 50 ohm to 0 V: v_end 1.6 by 1.59" in lines
    assert sum(line.startswith("replaced:") for line in lines) == 2


def test_gpiov2_summaries_stay_small_with_waveforms():
    print("the accepted gpiov2 summaries with four waveforms at the pad file's windows stay under 100 kB")
    import tomllib

    pad = tomllib.loads((ROOT / "pads/sky130_fd_io__top_gpiov2.toml").read_text())
    windows = pad.get("transients", {}).get("window_ns")
    assert windows, "the gpiov2 pad file gives no [transients] window_ns, so the size cannot be judged"
    total = 0
    for path in sorted((ROOT / "tests/cases/sky130_fd_io__top_gpiov2").glob("*.json")):
        item = regression.read(path)
        waves = edge_waveforms(windows[path.stem] - 1.0, points=3000)
        for wave in waves.values():
            # keep every digit busy, as a simulated waveform does
            wave["voltage_v"] = wave["voltage_v"] + np.random.default_rng(5).uniform(-1e-3, 1e-3, 3000)
        item["waveforms"] = {edge: regression.waveform_entry(edge, wave, path.stem) for edge, wave in waves.items()}
        size = len(regression.dumps(item))
        print(f"  {path.stem}: window {windows[path.stem]} ns, {size} bytes")
        total += size
    print(f"  all corners: {total} bytes")
    assert total < 100_000


def test_command_line_exit_codes_with_waveforms(tmp_path):
    print("ivwatch regress exits 1 on a moved waveform value and 2 when the fresh summary lacks the waveforms")
    (tmp_path / "pads").mkdir()
    (tmp_path / "pads/pad.toml").write_text(TEST_PAD.read_text())
    before, after = waveform_pair("rising_vcc", 2.0, 2.1, index=10)
    write(tmp_path / "tests/cases/test_pad_r1k_gnd", before)
    write(tmp_path / "build/summary/test_pad_r1k_gnd", after)
    result = run_cli("regress", "pad", "--report", "moved.md", cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "moved: ff rising waveform into 50 ohm to Vcc at 1.0 ns: accepted 2 V, now 2.1 V" in result.stdout
    assert "## Moved waveforms" in (tmp_path / "moved.md").read_text()

    write(tmp_path / "build/summary/test_pad_r1k_gnd", entry())
    result = run_cli("regress", "pad", cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 2 and "the fresh summary holds no waveforms" in result.stderr
