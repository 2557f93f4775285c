#!/usr/bin/env python3
"""signoff V-t playback bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from odpad_ivwatch.verify import playback, vt_playback  # noqa: E402
from odpad_ivwatch.ibis.parse import IbisParseError  # noqa: E402
from odpad_ivwatch.spice.session import SimulationError  # noqa: E402


def main():
    pad = sys.argv[1] if len(sys.argv) > 1 else "sky130_fd_io__top_gpiov2"
    try:
        environment, expect = playback.signoff_environment("vt_playback")
        os.chdir(ROOT)

        # play the corner's column into the loads that no fixture uses
        record, _, _, _ = vt_playback.bench(environment["CORNER"], environment["HEADER"], environment["NETLIST"],
                                         f"pads/{pad}.toml", "build", environment["DIR"], expect,
                                         osdi=environment["OSDI"])
    except (playback.PlaybackError, vt_playback.VtPlaybackError, IbisParseError, SimulationError) as error:
        sys.exit(f"vt_playback bench: {error}")
    for line in vt_playback.summary_lines(record):
        print(line)
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
