#!/usr/bin/env python3
"""signoff playback bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from odpad_ivwatch.verify import playback  # noqa: E402


def main():
    pad = sys.argv[1] if len(sys.argv) > 1 else "sky130_fd_io__top_gpiov2"
    try:
        environment, expect = playback.signoff_environment("playback")
    except playback.PlaybackError as error:
        sys.exit(str(error))

    # play the corner back from the project's own build
    os.chdir(ROOT)
    record, misses = playback.run(environment["CORNER"], environment["HEADER"], environment["NETLIST"],
                                  f"pads/{pad}.toml", "build", environment["DIR"], expect=expect,
                                  osdi=environment["OSDI"])
    print(f"playback {record['corner']}: {record['points']} unseen points, {len(misses)} misses "
          f"(list in {environment['DIR']}/misses.csv)")
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
