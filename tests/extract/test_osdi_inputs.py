"""OSDI files as inputs of the caches and summaries"""

import json
import os
import subprocess
import sys
from pathlib import Path

from conftest import ROOT

from odpad_ivwatch.kit import corners, netlist
from odpad_ivwatch.extract import sensitivity
from odpad_ivwatch.extract.job import corner_job
from odpad_ivwatch.kit import kits
from odpad_ivwatch.extract import summary as regression

PAD = ROOT / "pads" / "sg13g2_IOPadInOut16mA.toml"
CELL = "sg13g2_IOPadInOut16mA"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
ALTERED = "psp103.osdi"


def mirrored_kit(folder):
    """A PDK root whose ihp-sg13g2 kit links to the real one, with one OSDI file an altered copy."""
    kit = folder / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    (kit / "libs.ref").symlink_to(KIT_ROOT / "ihp-sg13g2" / "libs.ref")
    (kit / "libs.tech" / "ngspice" / "models").symlink_to(KIT_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models")
    for path in (KIT_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").iterdir():
        target = kit / "libs.tech" / "ngspice" / "osdi" / path.name
        if path.name == ALTERED:
            target.write_bytes(path.read_bytes() + b"\0altered")
        else:
            target.symlink_to(path)
    return folder


def typ_job(build):
    pad = corners.load_pad(PAD)
    columns = corners.read_corners(PAD)
    netlist_path, _ = netlist.prepare(CELL, ROOT / "netlist.toml", build / "netlist", kits.of_pad(pad))
    vcc_all = [corner.vcc_mv for corner in columns.values()]
    return corner_job(PAD, pad, columns["typ"], columns["typ"].vcc_mv, vcc_all, netlist_path, build,
                              sensitivity.plan(netlist_path, CELL, ROOT / "netlist.toml"))


def test_an_altered_osdi_file_misses_the_cache_and_regress_names_it(tmp_path, monkeypatch):
    print("an altered copy of one OSDI file changes every cache key of the corner and is named by regress")
    real = typ_job(tmp_path / "real")
    monkeypatch.setenv("PDK_ROOT", str(mirrored_kit(tmp_path / "pdk")))
    altered = typ_job(tmp_path / "altered")

    # every cache key misses, and only the altered file's hash differs among the inputs
    assert set(real["keys"]) == {"sweep", "transient"}
    for part, key in real["keys"].items():
        assert altered["keys"][part] != key
    name = f"$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/{ALTERED}"
    differ = [key for key in real["inputs"]["osdi"] if real["inputs"]["osdi"][key] != altered["inputs"]["osdi"][key]]
    assert differ == [name]
    assert {key: value for key, value in real["inputs"].items() if key != "osdi"} == \
        {key: value for key, value in altered["inputs"].items() if key != "osdi"}

    # a fresh summary with the altered inputs, compared by the regress command with the accepted one
    accepted = ROOT / "tests" / "cases" / CELL
    fresh = tmp_path / "build" / "summary" / CELL
    fresh.mkdir(parents=True)
    for path in accepted.glob("*.json"):
        entry = json.loads(path.read_text())
        if entry["corner"] == "typ":
            entry["inputs"] = regression.short_hashes(dict(altered["inputs"],
                                                           models=regression.grouped(altered["inputs"]["models"])))
        (fresh / path.name).write_text(regression.dumps(entry))
    monkeypatch.setenv("PDK_ROOT", str(KIT_ROOT))
    result = subprocess.run([sys.executable, "-m", "odpad_ivwatch", "--build", str(tmp_path / "build"), "regress",
                             CELL], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert f"changed input: typ inputs osdi {name}" in result.stdout
    assert "nothing moved" in result.stdout
