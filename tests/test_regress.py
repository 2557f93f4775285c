"""Regression summaries, accept and regress"""

import json
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT

from odpad_ivwatch import regress, subtract
from odpad_ivwatch import summary as regression
from odpad_ivwatch.corners import Corner
from odpad_ivwatch.regress import RegressError
from odpad_ivwatch.summary import SummaryError
from odpad_ivwatch.sweep import Curve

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
