"""Session refusals of floating nodes and OSDI files"""

import random
import re
import tempfile

from conftest import in_fresh_process

from odpad_ivwatch.spice.session import refusal

PROTECTION_NODE = "x1.xleveldown.xsecondprot.sub!"

# Node b sits between two capacitors, so it has no DC path
FLOATING_DECK = """floating node between two capacitors
V1 in 0 dc 1
R1 in a 1k
C1 a b 1p
C2 b 0 1p
.end
"""


# Log lines

def test_transient_op_after_singular_matrix():
    lines = [f"Warning: singular matrix:  check node {PROTECTION_NODE}",
             "Note: Starting dynamic gmin stepping",
             "Warning: Dynamic gmin stepping failed",
             "Note: Starting true gmin stepping",
             "Warning: True gmin stepping failed",
             "Note: Starting source stepping",
             "Warning: source stepping failed",
             "Note: Transient op started",
             "Note: Transient op finished successfully"]
    message = refusal(lines)
    print("  refusal:", message)
    assert message is not None
    assert PROTECTION_NODE in message
    assert "transient operating point" in message


def test_transient_op_without_singular_matrix():
    lines = ["Warning: Dynamic gmin stepping failed",
             "Warning: source stepping failed",
             "Note: Transient op started",
             "Note: Transient op finished successfully"]
    message = refusal(lines)
    print("  refusal:", message)
    assert message is not None
    assert "transient operating point" in message
    assert "Transient op started" in message


def test_clean_operating_point():
    assert refusal(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                    "No. of Data Rows : 1"]) is None


# Real ngspice runs

def floating_operating_point():
    from odpad_ivwatch.spice.session import Session, SimulationError

    session = Session(tempfile.mkdtemp(prefix="ivwatch_floating_"), "floating node")
    session.load(FLOATING_DECK)
    try:
        session.command("op")
        message = None
    except SimulationError as error:
        message = str(error)
    return message, session.lines


def test_floating_node_refused():
    print("an operating point with node b floating between two capacitors")
    message, lines = in_fresh_process(floating_operating_point)
    print("  raised:", message)
    printed = [line for line in lines if "singular" in line.lower() or "transient op" in line.lower()]
    for line in printed:
        print("  ngspice:", line)
    assert any("singular matrix" in line and "check node b" in line for line in lines)
    assert any("Transient op started" in line for line in lines)
    assert message is not None
    assert "transient operating point" in message
    assert re.search(r"singular matrix at node b\b", message)


def osdi_refusal(path):
    from odpad_ivwatch.spice.session import Session, SimulationError

    session = Session(tempfile.mkdtemp(prefix="ivwatch_osdi_"), "osdi")
    try:
        session.load_osdi([path])
        message = None
    except SimulationError as error:
        message = str(error)
    return message, session.osdi


def test_missing_osdi_file(tmp_path):
    missing = tmp_path / "absent.osdi"
    print(f"loading {missing.name}, which does not exist")
    message, loaded = in_fresh_process(osdi_refusal, str(missing))
    print("  raised:", message)
    assert message is not None
    assert str(missing) in message and "does not exist" in message
    assert loaded == []


def test_garbled_osdi_file(tmp_path):
    garbled = tmp_path / "bad.osdi"
    garbled.write_bytes(random.Random(1).randbytes(64))
    print(f"loading {garbled.name}, 64 random bytes")
    message, loaded = in_fresh_process(osdi_refusal, str(garbled))
    print("  raised:", message)
    assert message is not None
    assert str(garbled) in message and "did not load" in message
    assert loaded == []
