"""Pad library mapping in Yosys"""

import re
import shutil
import subprocess
import time
from pathlib import Path

from ..kit.kits import kit_root

DESIGN = Path(__file__).resolve().parent / "designs" / "pad_counter.v"
TOP = "pad_counter"
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

# pad instances of the design
PADS = {"sg13g2_IOPadIn": 3, "sg13g2_IOPadOut16mA": 4}
LOG_TAIL = 12

# `stat -liberty` of Yosys 0.69 on the flat design, with the lines that are read marked (*):
#
#   *  === pad_counter ===
#              +----------Local Count, excluding submodules.
#              |        +-Local Area, excluding submodules.
#              |        |
#             15        - wires
#   *         18 1.01E+05 cells
#   *          3    43200   sg13g2_IOPadIn
#   *          4    57600   sg13g2_IOPadOut16mA
#   *          1   12.701   sg13g2_a21o_1
#   *     Chip area for module '\pad_counter': 101081.232000
#           of which used for sequential elements: 195.955200 (0.19%)
#
# A cell type line gives the count and the area of all its instances, in an 8-character column that
# falls back to three digits (1.01E+05) when the figure is wider. The chip area line keeps every
# digit, so the total is taken from it. A type that the libraries give no area shows "-" in place of
# its area, and a line "Area for cell type \NAME is unknown!" (*) comes before the chip area.
HEADING = re.compile(r"\d+\. Printing statistics\.")
MODULE = re.compile(r"=== (.+) ===")
ITEM = re.compile(r" *(\d+|-) +(\S+)( +)(\S.*)")
NUMBER = re.compile(r"\d+(\.\d*)?([eE][+-]?\d+)?")
UNKNOWN_AREA = re.compile(r"Area for cell type \\?(\S+) is unknown!")
CHIP_AREA = re.compile(r"Chip area for module '\\?([^']+)': (\S+)")
SEQUENTIAL = re.compile(r"of which used for sequential elements: \S+ \(\S+%\)")
MISSING_MODULE = re.compile(r"Module `\\?([^']+)' referenced in module .* is not part of the design")

# item columns: top-level items follow the area after one space, cell types after three
TOP_GAP = 1
NESTED_GAP = 3


class MapError(Exception):
    pass


def script_text(library, stdcell, design, stat_path):
    for path in (library, stdcell, design, stat_path):
        if '"' in str(path):
            raise MapError(f"the path {path} holds a double quote, which a Yosys script cannot carry")
    return "\n".join([
        f'read_liberty -lib "{library}"',
        f'read_liberty -lib "{stdcell}"',
        f'read_verilog "{design}"',
        f"synth -top {TOP}",
        f'dfflibmap -liberty "{stdcell}"',
        f'abc -liberty "{stdcell}"',
        "opt_clean",
        f'tee -o "{stat_path}" stat -liberty "{library}" -liberty "{stdcell}"',
        "",
    ])


def area_value(text, fail):
    if text == "-":
        return None
    if not NUMBER.fullmatch(text):
        fail(f"unreadable area {text!r}")
    return float(text)


def parse_stat(text, where="stat"):
    """Cell counts and areas of the one module that `stat -liberty` reports."""
    modules = []
    cells = {}
    total = None
    unknown = set()
    chip_area = None
    in_list = False

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        stripped = line.strip()

        def fail(reason):
            raise MapError(f"{where} line {number}: {reason}: {stripped!r}")

        if not stripped:
            in_list = False
            continue
        item = ITEM.fullmatch(line)

        # Read a cell type
        if in_list:
            if item and len(item[3]) == NESTED_GAP:
                name = item[4]
                if item[1] == "-" or " " in name:
                    fail("unparsed line in the cell list")
                if name in cells:
                    fail(f"cell type {name} listed twice")
                cells[name] = {"count": int(item[1]), "area": area_value(item[2], fail)}
                continue
            if not (item and len(item[3]) == TOP_GAP):
                fail("unparsed line in the cell list")
            in_list = False

        # Read a top-level item
        if item:
            if len(item[3]) != TOP_GAP:
                fail("a cell type outside the cell list")
            label = item[4]
            if label == "cells":
                if total is not None:
                    fail("a second cell list")
                if item[1] == "-":
                    fail("a cell list without a count")
                total = int(item[1])
                area_value(item[2], fail)
                in_list = True
            elif label == "submodules":
                fail("the design keeps submodules, so its cells are not in one list")
            continue

        # Read the section lines
        if HEADING.fullmatch(stripped) or stripped.startswith(("+", "|")) or SEQUENTIAL.fullmatch(stripped):
            continue
        module = MODULE.fullmatch(stripped)
        if module:
            if modules:
                fail(f"a second section after {modules[0]}, so the design is not flat")
            modules.append(module[1].lstrip("\\"))
            continue
        unknown_area = UNKNOWN_AREA.fullmatch(stripped)
        if unknown_area:
            unknown.add(unknown_area[1])
            continue
        chip = CHIP_AREA.fullmatch(stripped)
        if chip:
            if chip_area is not None or not modules or chip[1] != modules[0]:
                fail("a chip area line out of place")
            if not NUMBER.fullmatch(chip[2]):
                fail(f"unreadable chip area {chip[2]!r}")
            chip_area = float(chip[2])
            continue
        fail("unparsed line")

    # Check the totals
    if not modules:
        raise MapError(f"{where}: no module section")
    if total is None:
        raise MapError(f"{where}: no cell list in module {modules[0]}")
    if chip_area is None:
        raise MapError(f"{where}: no chip area line for module {modules[0]}")
    listed = sum(entry["count"] for entry in cells.values())
    if listed != total:
        raise MapError(f"{where}: the cell types add up to {listed} cells, but the total is {total}")
    without_area = {name for name, entry in cells.items() if entry["area"] is None}
    if without_area != unknown:
        raise MapError(f"{where}: the types without area ({', '.join(sorted(without_area)) or 'none'}) differ "
                       f"from those reported unknown ({', '.join(sorted(unknown)) or 'none'})")
    return {"module": modules[0], "cells": cells, "total": total, "chip_area": chip_area}


def pad_warnings(log_text, library):
    names = (Path(library).name, *PADS)
    return [line for line in log_text.splitlines()
            if line.startswith("Warning:") and any(name in line for name in names)]


def log_tail(log_path, stderr):
    text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    lines = (text or stderr or "").strip().splitlines()
    return "\n".join(lines[-LOG_TAIL:]) or "(no output)"


def pad_entries(stat, library):
    pads = {}
    for name, expected in PADS.items():
        entry = stat["cells"].get(name)
        count = entry["count"] if entry else 0
        if count != expected:
            raise MapError(f"the mapped {TOP} holds {count} {name}, not {expected}, with {library}")
        if entry["area"] is None:
            raise MapError(f"{library} gives {name} no area, so Yosys cannot count its area")
        pads[name] = {"count": count, "area": entry["area"] / count}
    return pads


def run(library_path, folder, stdcell_path=None, log=print):
    """Map the pad counter with a pad library and the kit's standard cells, and count its cells and area."""
    library = Path(library_path).resolve()
    stdcell = Path(stdcell_path).resolve() if stdcell_path else Path(kit_root()) / STDCELL
    for label, path in (("pad library", library), ("standard-cell library", stdcell), ("design", DESIGN)):
        if not path.is_file():
            raise MapError(f"the {label} {path} does not exist")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MapError("yosys is not on PATH, so the pad library cannot be mapped")

    # Write the script
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{TOP}.ys"
    log_path = folder / "yosys.log"
    stat_path = folder / "stat.txt"
    stat_path.unlink(missing_ok=True)
    script.write_text(script_text(library, stdcell, DESIGN, stat_path))

    # Run Yosys
    log(f"yosys maps {TOP} with {library.name} and {stdcell.name}")
    start = time.monotonic()
    result = subprocess.run([yosys, "-q", "-l", str(log_path), "-s", str(script)], cwd=folder,
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = log_tail(log_path, result.stderr)
        missing = sorted({name for name in MISSING_MODULE.findall(tail) if name in PADS})
        if missing:
            problem = f"{library} lacks the pad cell {', '.join(missing)}"
        else:
            problem = f"yosys exited with code {result.returncode} on {library}"
        raise MapError(f"{problem}; the last lines of the Yosys log:\n{tail}")
    if not stat_path.is_file():
        raise MapError(f"yosys wrote no statistics to {stat_path}")

    # Read the results
    warnings = pad_warnings(log_path.read_text(errors="replace"), library)
    if warnings:
        raise MapError(f"yosys warned about the pad library {library}:\n" + "\n".join(warnings))
    stat = parse_stat(stat_path.read_text(errors="replace"), str(stat_path))
    if stat["module"] != TOP:
        raise MapError(f"{stat_path}: statistics of module {stat['module']}, not {TOP}")
    pads = pad_entries(stat, library)
    standard_cells = {name: entry for name, entry in stat["cells"].items() if name not in PADS}
    unmapped = sorted(name for name, entry in standard_cells.items() if entry["area"] is None)
    if unmapped:
        raise MapError(f"{stat_path}: cells without area outside the pad library: {', '.join(unmapped)}")

    record = {"library": str(library), "cells": {name: entry["count"] for name, entry in stat["cells"].items()},
              "pads": pads, "standard_cell_area": sum(entry["area"] for entry in standard_cells.values()),
              "chip_area": stat["chip_area"], "seconds": seconds}
    log(f"{TOP}: " + ", ".join(f"{entry['count']} {name} of {entry['area']:g} each" for name, entry in pads.items())
        + f", standard cells {record['standard_cell_area']:.3f}, chip area {record['chip_area']:.3f} "
        f"in {seconds:.2f} s")
    return record
