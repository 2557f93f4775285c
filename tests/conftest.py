"""Shared test helpers"""

import multiprocessing
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))


def in_fresh_process(function, *arguments):
    """Run a function that loads libngspice in a spawned process, one instance a process."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(1) as pool:
        return pool.apply(function, arguments)


def small_pad(cell):
    """Pad file of a made-up pad with three supplies, for the small test netlists."""
    return {"cell": cell, "pad": "PAD",
            "supplies": {"reference": "VDDIO", "core": "VCCD", "pins": {"VDDIO": "VDDIO", "VCCD": "VCCD", "VSSIO": "VSSIO"}},
            "levels": {}, "open": [],
            "enable": {"pin": "OE_N", "on": "0", "off": "VCCD"}, "data": {"pin": "OUT", "low": "0", "high": "VCCD"}}


def small_corner():
    from odpad_ivwatch.kit.corners import Corner

    return Corner("typ", "tt", "tt", None, 25.0, {"VDDIO": 3300, "VCCD": 1800, "VSSIO": 0}, 3300, 1800, 0.8, 2.5, "OE_N")


def kit_pad_session(pad_path, folder, corner_column="typ", netlist_path=None):
    """A session of a kit pad at one corner on its prepared netlist (or the one given), with the kit's
    OSDI files and the sweep deck loaded; returns the session, the pad and the corner."""
    from odpad_ivwatch.kit import kits, netlist
    from odpad_ivwatch.kit.corners import load_pad, read_corners
    from odpad_ivwatch.spice import deck
    from odpad_ivwatch.spice.session import Session

    pad = load_pad(pad_path)
    corner = read_corners(pad_path)[corner_column]
    kit = kits.load_kit(pad["kit"])
    if netlist_path is None:
        netlist_path, _ = netlist.prepare(pad["cell"], ROOT / "netlist.toml", folder, kit)
    models = "\n".join(f'.lib "{kits.expand(library)}" {section}' for library, section in kits.library_lines(kit, corner))
    session = Session(Path(folder) / "run", pad["cell"])
    session.load_osdi([expanded for _, expanded in kits.osdi_files(kit)])
    session.load(deck.render(pad, corner, str(netlist_path), models, deck.sweep_drive()))
    return session, pad, corner
