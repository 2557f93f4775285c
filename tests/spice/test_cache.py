"""Raw-sweep cache key"""

import shutil

import numpy as np
from conftest import ROOT

from odpad_ivwatch.kit import kits
from odpad_ivwatch.spice import cache, deck
from odpad_ivwatch.kit import corners, netlist
from odpad_ivwatch.extract import sweep
from odpad_ivwatch.extract import job
from odpad_ivwatch.extract import summary as regression

SKY130 = kits.load_kit("sky130")

PAD = ROOT / "pads/sky130_fd_io__top_gpiov2.toml"


def combined_models():
    """The kit's combined model library, where the corner sections are found."""
    library, _ = SKY130["models"]["sections"][0]
    return kits.expand(f"{SKY130['models']['folder']}/{library}")


def corner_job(pad_path, netlist_path, column="min"):
    pad = corners.load_pad(pad_path)
    columns = corners.read_corners(pad_path)
    vcc = [corner.vcc_mv for corner in columns.values()]
    return job.corner_job(pad_path, pad, columns[column], columns["typ"].vcc_mv, vcc, netlist_path, "build")


def job_keys(pad_path, netlist_path):
    job = corner_job(pad_path, netlist_path)
    return job["keys"]["sweep"], job["keys"]["transient"]


def inputs_of(job):
    inputs = dict(job["inputs"], models=regression.grouped(job["inputs"]["models"]))
    return {"change": {}, "conditions": {}, "settings": job["settings"], "ngspice": "", "inputs": inputs,
            "corner": job["corner"].name}


def test_key_follows_model_contents_not_paths(tmp_path, monkeypatch):
    print("an edited ss parameter file in a copy of the kit misses the cache and is named; an unedited copy hits it")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path / "a", SKY130)
    moved = tmp_path / "b" / prepared.name
    moved.parent.mkdir()
    shutil.copy(prepared, moved)
    assert job_keys(PAD, prepared) == job_keys(PAD, moved)
    original = corner_job(PAD, prepared)

    # copy the kit's model folder, then edit one parameter of the ss section
    library = combined_models()
    root = tmp_path / "pdk"
    kit = root / "sky130A/libs.tech/combined"
    shutil.copytree(library.parent, kit)
    (root / "sky130A/libs.ref").symlink_to(library.parent.parent.parent / "libs.ref")
    monkeypatch.setenv("PDK_ROOT", str(root))
    copied = corner_job(PAD, prepared)
    assert (copied["keys"]["sweep"], copied["keys"]["transient"]) == job_keys(PAD, moved)
    assert regression.changes(inputs_of(original), inputs_of(copied)) == []
    parameters = kit / "continuous/parameters_fet_ss.spice"
    text = parameters.read_text()
    edited_text = text.replace("sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 = {0.0+corner_factor*0.02}",
                               "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 = {0.0+corner_factor*0.03}")
    assert edited_text != text
    parameters.write_text(edited_text)
    edited = corner_job(PAD, prepared)
    print(f"  sweep keys: copy {copied['keys']['sweep']}, edited {edited['keys']['sweep']}")
    assert edited["keys"]["sweep"] != copied["keys"]["sweep"]
    assert edited["keys"]["transient"] != copied["keys"]["transient"]

    # the edited file misses a cache that holds the copy's sweeps
    raw = tmp_path / "raw"
    cache.store(raw, copied["keys"]["sweep"], {"low_mv": np.arange(3)}, {"corner": "ss"})
    assert cache.load(raw, copied["keys"]["sweep"]) is not None
    assert cache.load(raw, edited["keys"]["sweep"]) is None
    changed = regression.changes(inputs_of(copied), inputs_of(edited))
    assert [change.what for change in changed] == [
        "inputs models $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"]


def test_key_follows_the_pad_file_and_the_plan(tmp_path, monkeypatch):
    print("a static input keys both parts; the refinement share keys the sweeps alone")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path, SKY130)
    base = job_keys(PAD, prepared)
    edited = tmp_path / PAD.name
    edited.write_text(PAD.read_text().replace('SLOW = "0"', 'SLOW = "VCCD"'))
    keys = job_keys(edited, prepared)
    assert keys[0] != base[0] and keys[1] != base[1]
    monkeypatch.setattr(sweep, "REFINE_SHARE", 0.2)
    keys = job_keys(PAD, prepared)
    assert keys[0] != base[0] and keys[1] == base[1]


def test_ramp_window_keys_the_transients_alone(tmp_path):
    print("a new ss window re-runs the transients and leaves the sweeps cached")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path, SKY130)
    base = job_keys(PAD, prepared)
    edited = tmp_path / PAD.name
    edited.write_text(PAD.read_text().replace("ss = 300", "ss = 320"))
    assert edited.read_text() != PAD.read_text()
    keys = job_keys(edited, prepared)
    assert keys[0] == base[0] and keys[1] != base[1]

    print("the ss window leaves the tt transients cached")
    assert corner_job(edited, prepared, "typ")["keys"] == corner_job(PAD, prepared, "typ")["keys"]

    print("the ramp bench's own window keys neither part")
    edited.write_text(PAD.read_text().replace("tt = 40, ss = 40", "tt = 40, ss = 50"))
    assert edited.read_text() != PAD.read_text()
    assert job_keys(edited, prepared) == base


def test_three_state_levels_key_the_sweeps_alone(tmp_path, monkeypatch):
    print("a change to the three-state sweep's levels re-runs the sweeps and leaves the transients cached")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path, SKY130)
    base = job_keys(PAD, prepared)
    monkeypatch.setitem(sweep.MODE_LEVELS, "z", ("on", "low"))
    keys = job_keys(PAD, prepared)
    assert keys[0] != base[0] and keys[1] == base[1]


def test_missing_section_fails():
    import pytest

    with pytest.raises(cache.CacheError, match="no section zz"):
        cache.lib_section_files(combined_models(), "zz")


def test_settings_key_both_parts(tmp_path):
    print("a requested reltol enters the deck and both keys")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path, SKY130)
    pad = corners.load_pad(PAD)
    columns = corners.read_corners(PAD)
    vcc = [corner.vcc_mv for corner in columns.values()]
    base = job.corner_job(PAD, pad, columns["typ"], 3300, vcc, prepared, "build")
    changed = job.corner_job(PAD, pad, columns["typ"], 3300, vcc, prepared, "build",
                                 settings=dict(deck.SETTINGS, reltol="1e-3"))
    assert "reltol=1e-3" in changed["deck"] and "reltol=1e-4" in base["deck"]
    assert changed["keys"]["sweep"] != base["keys"]["sweep"]
    assert changed["keys"]["transient"] != base["keys"]["transient"]


def playback_folder(folder, device_text="* devices\n.param devices_scale=1\n"):
    """A header with a nested include, a library section and the driver test netlist, in one folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.spice").write_text(device_text)
    (folder / "models.spice").write_text('* models\n.include "devices.spice"\n')
    (folder / "corners.lib").write_text(".lib tt\n.include models.spice\n.endl tt\n.lib ss\n.endl ss\n")
    (folder / "header.spice").write_text('* tt\n.lib "corners.lib" tt\n.temp 25\n.param vdd=1.8\n')
    shutil.copy(ROOT / "tests/cases/driver_pad.spice", folder / "cells.spice")
    return folder / "header.spice", folder / "cells.spice"


def playback_key(header, netlist_path):
    from conftest import small_corner, small_pad

    from odpad_ivwatch.verify import playback

    pad = small_pad("test_driver_pad")
    corner = small_corner()
    unseen = {mode: np.array([12.3, 67.8]) for mode in playback.MODES}
    enable = pad["enable"]
    levels = {mode: sweep.mode_levels(pad, corner, mode) for mode in playback.MODES}
    text = playback.transistor_deck(pad, corner, header, netlist_path, unseen, playback.MODES, enable)
    return playback.transistor_key(header, netlist_path, text, unseen, levels)


def test_header_closure_follows_libraries_and_includes(tmp_path):
    print("a header's .lib section and its nested .include are read, each path from its own folder")
    header, _ = playback_folder(tmp_path)
    files = [path.name for path in cache.header_files(header)]
    print(f"  {files}")
    assert files == ["header.spice", "corners.lib", "models.spice", "devices.spice"]


def test_playback_key_follows_contents_not_the_run_folder(tmp_path):
    print("the playback key stays in another run folder and moves with an included model file or the netlist")
    base = playback_key(*playback_folder(tmp_path / "run_a"))
    moved = playback_key(*playback_folder(tmp_path / "elsewhere" / "run_b"))
    print(f"  key {base} in both folders")
    assert moved == base

    edited = playback_key(*playback_folder(tmp_path / "run_c", "* devices\n.param devices_scale=2\n"))
    print(f"  edited devices.spice: {edited}")
    assert edited != base

    header, netlist_path = playback_folder(tmp_path / "run_d")
    netlist_path.write_text(netlist_path.read_text().replace("1meg", "2meg"))
    changed = playback_key(header, netlist_path)
    print(f"  edited netlist: {changed}")
    assert changed != base


def test_missing_header_include_fails(tmp_path):
    import pytest

    from odpad_ivwatch.verify import playback

    print("a header whose include does not exist fails with the file's name")
    header, netlist_path = playback_folder(tmp_path)
    (tmp_path / "devices.spice").unlink()
    with pytest.raises(cache.CacheError, match="devices.spice does not exist"):
        cache.header_files(header)
    with pytest.raises(playback.PlaybackError, match="devices.spice does not exist"):
        playback_key(header, netlist_path)
    header.write_text(".lib corners.lib\n")
    with pytest.raises(cache.CacheError, match="calls no library section"):
        cache.header_files(header)
