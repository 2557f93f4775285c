#!/usr/bin/env python3
"""signoff V-t tables bench"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from odpad_ivwatch import corners, vt_check  # noqa: E402
from odpad_ivwatch.ibis.parse import IbisParseError  # noqa: E402

COLUMNS = ("typ", "min", "max")


def main():
    pad = sys.argv[1] if len(sys.argv) > 1 else "sky130_fd_io__top_gpiov2"
    try:
        cell = corners.load_pad(ROOT / "pads" / f"{pad}.toml")["cell"]
        ibs_path = ROOT / "build" / "ibis" / f"{cell.lower()}.ibs"

        # judge every column of the written waveforms from the file alone
        records = {column: vt_check.run(ibs_path, column) for column in COLUMNS}
    except (corners.CornerError, vt_check.VtCheckError, IbisParseError) as error:
        sys.exit(f"vt_tables bench: {error}")
    for column, record in records.items():
        for entry in record["entries"]:
            print(f"vt_tables {column} {entry['waveform']}: starts {entry['first_v']:.4f} V, ends "
                  f"{entry['end_v']:.4f} V, tables {entry['tables_v']:.4f} V, end figure {entry['end_excess']:.3f}")
    print(f"end_excess = {max(record['figures']['end_excess'] for record in records.values()):.6g}")


if __name__ == "__main__":
    main()
