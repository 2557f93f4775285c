"""Raw-sweep cache key"""

import shutil

from conftest import ROOT

from odpad_ivwatch import cache, corners, extract, netlist, sweep

PAD = ROOT / "pads/sky130_fd_io__top_gpiov2.toml"


def job_key(pad_path, netlist_path):
    pad = corners.load_pad(pad_path)
    columns = corners.read_corners(pad_path)
    vcc = [corner.vcc_mv for corner in columns.values()]
    return extract.corner_job(pad_path, pad, columns["min"], columns["typ"].vcc_mv, vcc, netlist_path, "build")["key"]


def test_key_follows_model_contents_not_paths(tmp_path, monkeypatch):
    print("an edited ss parameter file misses the cache; a copy of the tree elsewhere hits it")
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path / "a")
    moved = tmp_path / "b" / prepared.name
    moved.parent.mkdir()
    shutil.copy(prepared, moved)
    assert job_key(PAD, prepared) == job_key(PAD, moved)

    # copy the files that the ss section reads, then edit one of them
    library = extract.models_path()
    kit = tmp_path / "kit"
    for path in cache.lib_section_files(library, "ss"):
        target = kit / path.relative_to(library.parent)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    monkeypatch.setattr(extract, "KIT_MODELS", str(kit / library.name))
    before = job_key(PAD, prepared)
    parameters = kit / "continuous/parameters_fet_ss.spice"
    parameters.write_text(parameters.read_text() + "\n* edited\n")
    after = job_key(PAD, prepared)
    print(f"  key before {before}, after {after}")
    assert before != after


def test_key_follows_the_pad_file_and_the_plan(tmp_path, monkeypatch):
    prepared, _ = netlist.prepare("sky130_fd_io__top_gpiov2", ROOT / "netlist.toml", tmp_path)
    base = job_key(PAD, prepared)
    edited = tmp_path / PAD.name
    edited.write_text(PAD.read_text().replace('SLOW = "0"', 'SLOW = "VCCD"'))
    assert job_key(edited, prepared) != base
    monkeypatch.setattr(sweep, "REFINE_SHARE", 0.2)
    assert job_key(PAD, prepared) != base


def test_missing_section_fails():
    import pytest

    with pytest.raises(cache.CacheError, match="no section zz"):
        cache.lib_section_files(extract.models_path(), "zz")
