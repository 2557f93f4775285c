"""Switch check of the weakest sg13g2_io pad"""

import os
from pathlib import Path

from conftest import ROOT, in_fresh_process


def switch_levels(build):
    from odpad_ivwatch.kit import corners, netlist
    from odpad_ivwatch.extract import transient
    from odpad_ivwatch.extract.job import corner_job, open_session
    from odpad_ivwatch.kit import kits

    os.chdir(ROOT)
    path = ROOT / "pads" / "sg13g2_IOPadInOut4mA.toml"
    pad = corners.load_pad(path)
    columns = corners.read_corners(path)
    netlist_path, _ = netlist.prepare(pad["cell"], ROOT / "netlist.toml", Path(build) / "netlist", kits.of_pad(pad))
    corner = columns["min"]
    job = corner_job(path, pad, corner, columns["typ"].vcc_mv, [c.vcc_mv for c in columns.values()],
                             netlist_path, build)
    session, _, _ = open_session(job)
    levels = transient.switch_check(session, job["levels"], corner.vcc_mv / 1000, job["pad_node"], "4 mA at slow")
    session.close()
    return corner.name, corner.vcc_mv, levels


def test_the_4ma_pad_switches_at_the_slow_corner(tmp_path):
    print("sg13g2_IOPadInOut4mA at slow: OUT low and high into 1 kohm to Vc/2 lie more than Vc/2 apart")
    name, vcc_mv, levels = in_fresh_process(switch_levels, str(tmp_path))
    print(f"{name}: OUT low {levels['low']:.3f} V, OUT high {levels['high']:.3f} V")
    assert name == "slow"
    assert levels["high"] - levels["low"] > vcc_mv / 2000
