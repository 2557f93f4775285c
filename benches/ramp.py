#!/usr/bin/env python3
"""signoff ramp bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from odpad_ivwatch.verify import playback, ramp_check  # noqa: E402


def main():
    pad = sys.argv[1] if len(sys.argv) > 1 else "sky130_fd_io__top_gpiov2"
    try:
        environment, expect = playback.signoff_environment("ramp")
    except playback.PlaybackError as error:
        sys.exit(str(error))

    # re-simulate the corner's edges and charge ramp against the project's own model
    os.chdir(ROOT)
    record = ramp_check.run(environment["CORNER"], environment["HEADER"], environment["NETLIST"],
                            f"pads/{pad}.toml", "build", environment["DIR"], expect=expect,
                            osdi=environment["OSDI"])
    for edge, entry in record["edges"].items():
        written = entry.get("written_v_per_s")
        written = f"{written * 1e-9:.4f} V/ns" if written is not None else "NA"
        print(f"ramp {record['corner']} {edge}: measured {entry['measured_v_per_s'] * 1e-9:.4f} V/ns, "
              f"written {written}; DC end {entry['v_end']:.4f} V, tables {entry['v_tables']:.4f} V")
    capacitance = record["c_comp"]
    print(f"ramp {record['corner']}: C_comp written {capacitance['written_f'] * 1e12:.4f} pF, "
          f"by charge {capacitance['charge_f'] * 1e12:.4f} pF")
    for edge in record["missing_ramp"]:
        print(f"ramp {record['corner']} {edge}: the written [Ramp] is NA in the {record['column']} column, "
              f"which counts as a rate of zero")
    for name, value in record["figures"].items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
