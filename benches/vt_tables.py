#!/usr/bin/env python3
"""signoff V-t tables bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from odpad_ivwatch.verify import playback, vt_check  # noqa: E402
from odpad_ivwatch.ibis.parse import IbisParseError  # noqa: E402
from odpad_ivwatch.spice.session import SimulationError  # noqa: E402


def main():
    pad = sys.argv[1] if len(sys.argv) > 1 else "sky130_fd_io__top_gpiov2"
    try:
        environment, expect = playback.signoff_environment("vt_tables")
        os.chdir(ROOT)

        # judge the corner's column of the written waveforms
        record = vt_check.bench(environment["CORNER"], environment["HEADER"], environment["NETLIST"],
                                f"pads/{pad}.toml", "build", environment["DIR"], expect,
                                osdi=environment["OSDI"])
    except (playback.PlaybackError, vt_check.VtCheckError, IbisParseError, SimulationError) as error:
        sys.exit(f"vt_tables bench: {error}")
    for line in vt_check.summary_lines(record, environment["CORNER"]):
        print(line)
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
