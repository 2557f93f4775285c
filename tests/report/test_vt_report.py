"""V-t playback report section, its plot and the vt command"""

import json
from pathlib import Path

import numpy as np
import pytest

from odpad_ivwatch import cli
from odpad_ivwatch.report import plots, vt_report
from odpad_ivwatch.spice import session as session_module

ROOT = Path(__file__).resolve().parents[2]
CELL = "vt_pad"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
OUTSIDE_LOAD = "50 ohm to Vc/2"
CHOICES = ["it adds a made-up package", "it reads the clamps twice"]


def fixture_entry(edge, fixture, figure, worst_at_ns=None, problem=None):
    entry = {"waveform": f"{edge}_{fixture}", "edge": edge, "r_fixture": 50.0,
             "v_fixture": 0.0 if fixture == "gnd" else 3.3, "swing_v": 1.5}
    entry["fixture_excess"] = figure
    if problem is None:
        entry["worst_at_ns"] = worst_at_ns
    else:
        entry["problem"] = problem
    return entry


def tables_record(figures, sines, seconds=3.0):
    """A vt_tables.json as vt_check.bench writes it, with the fixture figures in order."""
    names = [(edge, fixture) for edge in ("rising", "falling") for fixture in ("gnd", "vcc")]
    fixtures = [fixture_entry(edge, fixture, figure, worst_at_ns=1.25)
                for (edge, fixture), figure in zip(names, figures)]
    return {"column": "typ", "entries": [],
            "figures": {"end_excess": 0.01, "dc_end_excess": 0.02, "fixture_excess": max(figures)},
            "transistor_cached": True, "fixtures": fixtures, "worst_sine": sines, "seconds": {"fixtures": seconds}}


def playback_entry(load, edge, times_ps, figures, voltage_percent, problem=None):
    crossings = [{"share": share, "level_v": share * 3.3, "transistor_ps": transistor, "model_ps": model,
                  "timing_excess": figure}
                 for share, (transistor, model), figure in zip((0.2, 0.5, 0.8), times_ps, figures)]
    return {"crossings": crossings, "timing_excess": max(figures), "voltage_percent": voltage_percent,
            "load": load, "edge": edge, "problem": problem}


def playback_record(corner, cached, left_out=()):
    """A vt_playback.json as vt_playback.bench writes it, with two loads and pybis2spice into the first."""
    loads = [{"name": OUTSIDE_LOAD, "r_ohm": 50.0, "vc_share": 0.5}, {"name": "5 pF", "c_pf": 5.0}]
    entries = [
        playback_entry(OUTSIDE_LOAD, "rising", [(100.0, 102.5), (200.0, 203.0), (300.0, 305.5)],
                       [0.25, 0.15, 0.183], 1.23),
        playback_entry(OUTSIDE_LOAD, "falling", [(110.0, 111.0), (210.0, 209.0), (310.0, 312.0)],
                       [0.1, 0.048, 0.065], 0.87),
        playback_entry("5 pF", "rising", [(90.0, 91.0), (180.0, 181.0), (270.0, 271.0)], [0.111, 0.056, 0.037], 0.5),
        playback_entry("5 pF", "falling", [(95.0, None), (190.0, None), (285.0, None)], [210.5, 210.5, 210.5],
                       float("inf"), problem="the transient stopped at 2 ns"),
    ]
    outside = [playback_entry(OUTSIDE_LOAD, edge, [(100.0, 140.0), (200.0, 260.0), (300.0, 390.0)],
                              [4.0, 3.0, 3.0], 9.87) for edge in ("rising", "falling") if edge not in left_out]
    return {"corner": corner, "column": "typ", "window_ns": 8.0, "step_ps": 20.0,
            "figures": {"timing_excess": 210.5}, "loads": loads, "transistor": {"cached": cached, "key": "abc"},
            "seconds": {"transistor": 812.0, "model": 4.0, "pybis2spice": 2.0},
            "pybis2spice": {"load": OUTSIDE_LOAD, "left_out": list(left_out), "choices": CHOICES,
                            "timing_excess": max((entry["timing_excess"] for entry in outside), default=None),
                            "entries": outside},
            "entries": entries}


def write_records(build):
    """tt with both records, ss with vt_tables.json alone, ff with none."""
    tt = build / "vt" / CELL / "tt"
    ss = build / "vt" / CELL / "ss"
    for folder in (tt, ss):
        folder.mkdir(parents=True)
    (tt / "vt_tables.json").write_text(json.dumps(tables_record([0.131, 0.276, 0.2, 0.1],
                                                                {"rising": 0.412, "falling": 0.377})))
    (tt / "vt_playback.json").write_text(json.dumps(playback_record("tt", cached=False)))
    (ss / "vt_tables.json").write_text(json.dumps(tables_record([0.5, 0.6, 0.7, 0.8],
                                                                {"rising": 0.39, "falling": 0.4}, seconds=5.0)))


def test_section_from_hand_made_records(tmp_path):
    print("tt has both records, ss its vt_tables.json alone, ff neither")
    build = tmp_path / "build"
    write_records(build)
    found = vt_report.records(build, CELL, ["tt", "ss", "ff"])
    text = "\n".join(vt_report.section(CELL, "vt_pad", found, {"image": "vt_pad_vt_playback_tt.png"}))
    print(text)

    # fixture figures and the worst sine of each edge
    assert "| tt | rising into 50 ohm to 3.3 V | 1.5000 | 0.276 | 1.250 | 0.412 |" in text
    assert "| tt | falling into 50 ohm to 0 V | 1.5000 | 0.200 | 1.250 | 0.377 |" in text
    assert "| ss | falling into 50 ohm to 3.3 V | 1.5000 | 0.800 | 1.250 | 0.400 |" in text

    # crossings, figures and the voltage difference, pybis2spice beside the model
    assert ("| tt | 50 ohm to Vc/2 | rising | written | 100.0 / 102.5 (0.250) | 200.0 / 203.0 (0.150) | "
            "300.0 / 305.5 (0.183) | 0.250 | 1.23 |") in text
    assert ("| tt | 50 ohm to Vc/2 | rising | pybis2spice | 100.0 / 140.0 (4.000) | 200.0 / 260.0 (3.000) | "
            "300.0 / 390.0 (3.000) | 4.000 | 9.87 |") in text
    assert ("| tt | 5 pF | falling | written | 95.0 / never (210.500) | 190.0 / never (210.500) | "
            "285.0 / never (210.500) | 210.500 | did not run: the transient stopped at 2 ns |") in text
    assert "| tt | 5 pF | rising | pybis2spice |" not in text
    for choice in CHOICES:
        assert f"- {choice[0].upper()}{choice[1:]}." in text
    assert "Every edge of every corner that ran was converted." in text

    # the run and the plot
    assert "| tt | `ivwatch vt vt_pad --corner tt` | simulated | 812 | 4 | 2 | 3 | 8 | 20 |" in text
    assert "![V-t playback of vt_pad at tt](vt_pad_vt_playback_tt.png)" in text

    # missing records are named, never left out
    missing = build / "vt" / CELL
    assert f"| ss | not run: {missing / 'ss' / 'vt_playback.json'} does not exist |" in text
    assert f"| ff | not run: {missing / 'ff' / 'vt_tables.json'} does not exist |" in text
    assert f"| ff | not run: {missing / 'ff' / 'vt_playback.json'} does not exist |" in text
    assert "| ss | `ivwatch vt vt_pad --corner ss` | not run | | | | 5 | | |" in text
    assert "| ff | `ivwatch vt vt_pad --corner ff` | not run | | | | not run | | |" in text
    assert vt_report.ran(found) == ["tt"]


def test_section_names_left_out_edges_and_a_missing_plot(tmp_path):
    print("pybis2spice without its falling edge at tt, and no plot")
    folder = tmp_path / "vt" / CELL / "tt"
    folder.mkdir(parents=True)
    (folder / "vt_tables.json").write_text(json.dumps(tables_record([0.1] * 4, {"rising": 0.5, "falling": 0.5})))
    (folder / "vt_playback.json").write_text(json.dumps(playback_record("tt", cached=True, left_out=["falling"])))
    found = vt_report.records(tmp_path, CELL, ["tt"])
    text = "\n".join(vt_report.section(CELL, "vt_pad", found, {"reason": "waveforms.npz does not exist"}))
    assert "Left out of the file, so not converted: the falling edge at tt." in text
    assert "| tt | 50 ohm to Vc/2 | falling | pybis2spice |" not in text
    assert "| tt | `ivwatch vt vt_pad --corner tt` | read from the cache |" in text
    assert "No plot of tt was drawn, because waveforms.npz does not exist." in text


def test_records_refuse_a_garbled_file(tmp_path):
    print("a record that is not JSON stops the report")
    folder = tmp_path / "vt" / CELL / "tt"
    folder.mkdir(parents=True)
    (folder / "vt_tables.json").write_text("{ not json")
    with pytest.raises(ValueError, match="vt_tables.json is not a JSON record"):
        vt_report.records(tmp_path, CELL, ["tt"])


def edge_arrays(sides, window_s=8e-9):
    time_s = np.linspace(0, window_s, 401)
    arrays = {}
    for edge, sign in (("rising", 1), ("falling", -1)):
        for side, delay in sides.items():
            step = 0.5 + 0.5 * sign * np.tanh((time_s - delay) / 2e-10)
            arrays[f"{edge}_{side}_s"] = time_s
            arrays[f"{edge}_{side}_v"] = 3.3 * step
    return arrays


def test_plot_from_hand_made_arrays(tmp_path):
    print("the tt plot from a small npz, with pybis2spice missing its falling edge")
    arrays = edge_arrays({"transistor": 1e-9, "model": 1.05e-9, "pybis2spice": 1.3e-9})
    del arrays["falling_pybis2spice_s"], arrays["falling_pybis2spice_v"]
    np.savez(tmp_path / "waveforms.npz", **arrays)
    out = plots.write_vt_playback(tmp_path / "waveforms.npz", tmp_path / "vt_pad_vt_playback_tt.png", CELL, "tt",
                                  OUTSIDE_LOAD, 8.0, "ivwatch report vt_pad")
    size = out.stat().st_size
    print(f"  {out.name}: {size} bytes")
    assert out.read_bytes().startswith(PNG_SIGNATURE)
    assert size < 200_000
    assert b"ivwatch report vt_pad" in out.read_bytes()


def test_plot_refuses_missing_transistor_or_half_a_waveform(tmp_path):
    print("no transistor waveform, or a time array without its voltages, is refused")
    arrays = edge_arrays({"transistor": 1e-9, "model": 1.05e-9})
    del arrays["rising_transistor_s"], arrays["rising_transistor_v"]
    np.savez(tmp_path / "no_transistor.npz", **arrays)
    with pytest.raises(plots.PlotError, match="rising_transistor_s or rising_transistor_v"):
        plots.write_vt_playback(tmp_path / "no_transistor.npz", tmp_path / "a.png", CELL, "tt", OUTSIDE_LOAD, 8.0)

    arrays = edge_arrays({"transistor": 1e-9, "model": 1.05e-9})
    del arrays["falling_model_v"]
    np.savez(tmp_path / "half.npz", **arrays)
    with pytest.raises(plots.PlotError, match="no falling_model_v array"):
        plots.write_vt_playback(tmp_path / "half.npz", tmp_path / "b.png", CELL, "tt", OUTSIDE_LOAD, 8.0)
    with pytest.raises(plots.PlotError, match="does not exist"):
        plots.write_vt_playback(tmp_path / "none.npz", tmp_path / "c.png", CELL, "tt", OUTSIDE_LOAD, 8.0)
    assert not any(tmp_path.glob("*.png"))


def test_parser_takes_the_vt_command():
    print("ivwatch vt PAD --corner tt, with and without --build")
    arguments = cli.command_parser().parse_args(["vt", "sky130_fd_io__top_gpiov2", "--corner", "tt"])
    assert arguments.run is cli.vt
    assert (arguments.pad, arguments.corner, arguments.build) == ("sky130_fd_io__top_gpiov2", "tt", "build")
    arguments = cli.command_parser().parse_args(["--build", "elsewhere", "vt", "pad.toml", "--corner", "ss"])
    assert (arguments.pad, arguments.corner, arguments.build) == ("pad.toml", "ss", "elsewhere")
    with pytest.raises(SystemExit):
        cli.command_parser().parse_args(["vt", "sky130_fd_io__top_gpiov2"])


def test_report_plot_is_drawn_from_the_npz_or_removed(tmp_path):
    print("the tt plot is drawn beside the report when its npz exists, and an older one is removed when not")
    build = tmp_path / "build"
    write_records(build)
    found = vt_report.records(build, CELL, ["tt", "ss", "ff"])
    out_dir = tmp_path / "reports"
    out_dir.mkdir()
    stale = out_dir / vt_report.plot_name(CELL)
    stale.write_bytes(PNG_SIGNATURE)

    plot = cli.draw_vt_plot(build, CELL, found, out_dir, "ivwatch report vt_pad", "tt")
    assert plot == {"reason": f"{vt_report.arrays_path(build, CELL)} does not exist", "corner": "tt"}
    assert not stale.exists()

    np.savez(vt_report.arrays_path(build, CELL), **edge_arrays({"transistor": 1e-9, "model": 1.05e-9,
                                                                "pybis2spice": 1.3e-9}))
    plot = cli.draw_vt_plot(build, CELL, found, out_dir, "ivwatch report vt_pad", "tt")
    assert plot == {"image": "vt_pad_vt_playback_tt.png", "corner": "tt"}
    assert stale.read_bytes().startswith(PNG_SIGNATURE)
    assert stale.stat().st_size > 1000


class StandInSession:
    """Takes the place of the ngspice session that ivwatch vt opens for both benches."""

    def __init__(self, run_dir, label):
        self.label = label

    def close(self):
        pass


def test_vt_command_runs_both_benches_into_one_folder(tmp_path, monkeypatch, capsys):
    print("ivwatch vt with both benches replaced: order, paths, printed lines and the first bench's deck kept")
    from odpad_ivwatch.verify import vt_check, vt_playback

    monkeypatch.chdir(ROOT)
    calls = []
    loads = []

    def tables_bench(corner, header, netlist_path, pad_path, build, run_dir, session, osdi=()):
        assert session.label == "vt tt"
        calls.append(("vt_tables", corner, header, netlist_path, pad_path, build, run_dir))
        loads.append(list(osdi))
        # a session moves into the run folder, as ngspice's does
        monkeypatch.chdir(run_dir)
        (run_dir / "transistor.spice").write_text("* DC ends\n")
        record = tables_record([0.131, 0.276, 0.2, 0.1], {"rising": 0.412, "falling": 0.377})
        record["entries"] = [{"waveform": "[Rising Waveform] into 50 ohm to 0 V", "first_v": 0.0, "end_v": 1.5,
                              "tables_v": 1.5001, "transistor_v": 1.4999}]
        return record

    def playback_bench(corner, header, netlist_path, pad_path, build, run_dir, session, osdi=()):
        assert session.label == "vt tt"
        calls.append(("vt_playback", corner, header, netlist_path, pad_path, build, run_dir))
        loads.append(list(osdi))
        return playback_record(corner, cached=True), None, None, None

    monkeypatch.setattr(vt_check, "bench", tables_bench)
    monkeypatch.setattr(vt_playback, "bench", playback_bench)
    monkeypatch.setattr(session_module, "Session", StandInSession)
    build = tmp_path / "build"
    run_dir = build / "vt" / "sky130_fd_io__top_gpiov2" / "tt"
    run_dir.mkdir(parents=True)
    (run_dir / "vt_playback.json").write_text("{}")
    cli.main(["--build", str(build), "vt", "sky130_fd_io__top_gpiov2", "--corner", "tt"])
    printed = capsys.readouterr().out
    print(printed)

    assert [call[0] for call in calls] == ["vt_tables", "vt_playback"]
    assert calls[0][1:] == calls[1][1:]
    assert loads == [[], []]
    assert all(path.is_absolute() for path in calls[1][2:])
    assert calls[1][6] == run_dir.resolve()
    assert calls[1][4] == ROOT / "pads" / "sky130_fd_io__top_gpiov2.toml"
    assert not (run_dir / "vt_playback.json").exists()
    assert (run_dir / "vt_tables_transistor.spice").read_text() == "* DC ends\n"
    assert "vt_tables tt model into the rising_vcc fixture: 0.276 of 1 % of the 1.5000 V swing" in printed
    assert "fixture_excess = 0.276" in printed
    assert "vt_playback tt: the transistor side was read from the cache (812 s)" in printed
    assert "timing_excess = 210.5" in printed


def test_vt_command_exits_with_the_bench_error(tmp_path, monkeypatch):
    print("a bench that fails stops ivwatch vt with its message and a non-zero status")
    from odpad_ivwatch.verify import vt_check

    monkeypatch.chdir(ROOT)

    def failing(*arguments, **options):
        raise vt_check.VtCheckError("made-up failure of the fixtures")

    monkeypatch.setattr(vt_check, "bench", failing)
    monkeypatch.setattr(session_module, "Session", StandInSession)
    with pytest.raises(SystemExit) as stop:
        cli.main(["--build", str(tmp_path), "vt", "sky130_fd_io__top_gpiov2", "--corner", "tt"])
    assert stop.value.code == "ivwatch: made-up failure of the fixtures"


def test_section_names_an_edge_left_out_of_the_file_and_one_not_converted(tmp_path):
    print("the ff falling edge left out of the file, and the rising edge that pybis2spice was not given")
    folder = tmp_path / "vt" / CELL / "ff"
    folder.mkdir(parents=True)
    tables = tables_record([0.1, 0.2], {"rising": 0.38})
    tables["fixtures"] = tables["fixtures"][:2]
    tables["left_out"] = ["falling"]
    playback = playback_record("ff", cached=False)
    playback["entries"] = [entry for entry in playback["entries"] if entry["edge"] == "rising"]
    playback["left_out"] = ["falling"]
    playback["pybis2spice"].update(entries=[], left_out=["falling"], not_given=["rising"], timing_excess=None)
    (folder / "vt_tables.json").write_text(json.dumps(tables))
    (folder / "vt_playback.json").write_text(json.dumps(playback))
    found = vt_report.records(tmp_path, CELL, ["ff"])
    text = "\n".join(vt_report.section(CELL, "vt_pad", found, {"reason": "waveforms.npz does not exist"}))
    assert "| ff | falling: left out of the file, listed in signoff/pending | | | | |" in text
    assert "| ff | every load | falling | left out of the file, listed in signoff/pending |" in text
    assert "Left out of the file, so not converted: the falling edge at ff." in text
    assert "Held by the file but not converted" in text and "the rising edge at ff" in text
    assert "| ff | 50 ohm to Vc/2 | rising | written |" in text
