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
