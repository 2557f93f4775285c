"""Raw-sweep cache key"""

import shutil

import numpy as np
from conftest import ROOT

from odpad_ivwatch import cache, corners, extract, netlist, sweep
from odpad_ivwatch import summary as regression

PAD = ROOT / "pads/sky130_fd_io__top_gpiov2.toml"


def corner_job(pad_path, netlist_path, column="min"):
    pad = corners.load_pad(pad_path)
    columns = corners.read_corners(pad_path)
    vcc = [corner.vcc_mv for corner in columns.values()]
    return extract.corner_job(pad_path, pad, columns[column], columns["typ"].vcc_mv, vcc, netlist_path, "build")


def job_keys(pad_path, netlist_path):
    job = corner_job(pad_path, netlist_path)
    return job["keys"]["sweep"], job["keys"]["transient"]


def inputs_of(job):
    inputs = dict(job["inputs"], models=regression.grouped(job["inputs"]["models"]))
    return {"change": {}, "conditions": {}, "settings": job["settings"], "ngspice": "", "inputs": inputs,
            "corner": job["corner"].name}


def test_key_follows_model_contents_not_paths(tmp_path, monkeypatch):
    print("an edited ss parameter file in a copy of the kit misses the cache and is named; an unedited copy hits it")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path / "a")
    moved = tmp_path / "b" / prepared.name
    moved.parent.mkdir()
    shutil.copy(prepared, moved)
    assert job_keys(PAD, prepared) == job_keys(PAD, moved)
    original = corner_job(PAD, prepared)

    # copy the kit's model folder, then edit one parameter of the ss section
    library = extract.models_path()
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
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path)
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
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path)
    base = job_keys(PAD, prepared)
    edited = tmp_path / PAD.name
    edited.write_text(PAD.read_text().replace("ss = 40", "ss = 60"))
    assert edited.read_text() != PAD.read_text()
    keys = job_keys(edited, prepared)
    assert keys[0] == base[0] and keys[1] != base[1]


def test_three_state_levels_key_the_sweeps_alone(tmp_path, monkeypatch):
    print("a change to the three-state sweep's levels re-runs the sweeps and leaves the transients cached")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path)
    base = job_keys(PAD, prepared)
    monkeypatch.setitem(sweep.MODE_LEVELS, "z", ("on", "low"))
    keys = job_keys(PAD, prepared)
    assert keys[0] != base[0] and keys[1] == base[1]


def test_missing_section_fails():
    import pytest

    with pytest.raises(cache.CacheError, match="no section zz"):
        cache.lib_section_files(extract.models_path(), "zz")


def test_settings_key_both_parts(tmp_path):
    print("a requested reltol enters the deck and both keys")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path)
    pad = corners.load_pad(PAD)
    columns = corners.read_corners(PAD)
    vcc = [corner.vcc_mv for corner in columns.values()]
    base = extract.corner_job(PAD, pad, columns["typ"], 3300, vcc, prepared, "build")
    changed = extract.corner_job(PAD, pad, columns["typ"], 3300, vcc, prepared, "build",
                                 settings={"reltol": "1e-3", "gmin": "1e-12"})
    assert "reltol=1e-3" in changed["deck"] and "reltol=1e-4" in base["deck"]
    assert changed["keys"]["sweep"] != base["keys"]["sweep"]
    assert changed["keys"]["transient"] != base["keys"]["transient"]
