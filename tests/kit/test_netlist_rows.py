"""Netlist rows of the kits"""

import re
import tempfile
from pathlib import Path

import numpy as np
import pytest
from conftest import ROOT, in_fresh_process

from odpad_ivwatch.kit import kits
from odpad_ivwatch.kit import netlist

CONFIG = ROOT / "netlist.toml"
IHP_CELL = "sg13g2_IOPadInOut16mA"
IHP_PAD = ROOT / "pads" / f"{IHP_CELL}.toml"
PROTECTION = "sg13g2_SecondaryProtection"
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s)]+)")


def ihp_kit():
    return kits.load_kit("ihp-sg13g2")


def prepared_ihp(folder):
    path, _ = netlist.prepare(IHP_CELL, CONFIG, folder, ihp_kit())
    return path


def element_cards(path):
    return [card for card in netlist.join_continuations(Path(path).read_text())
            if card.split() and card.split()[0][0] not in ".*+"]


def antenna_masters(subckts, names):
    return [netlist.instance_master(card.split()) for name in names for card in subckts[name].lines
            if card.split() and card.split()[0][0].lower() == "x"
            and netlist.instance_master(card.split()).lower() in ("dantenna", "dantenna_tt0")]


def model_parameters(cards):
    """Parameters of each .model card, keyed by model name."""
    models = {}
    for card in cards:
        words = card.split()
        if len(words) > 2 and words[0].lower() == ".model":
            body = card.split(None, 3)[3]
            models[words[1].lower()] = {key.lower(): value for key, value in PARAMETER.findall(body)}
    return models


# Prepared ihp netlist

def test_no_node_left_floating(tmp_path):
    path = prepared_ihp(tmp_path)
    left = [word for card in element_cards(path) for word in card.split() if word.endswith("!")]
    print(f"  {path.name}: nodes ending in '!': {left or 'none'}")
    assert not left


def test_protection_resistor_tied_to_ground(tmp_path):
    subckts = netlist.read_subckts(prepared_ihp(tmp_path))
    cards = [card.split() for card in subckts[PROTECTION.lower()].lines if card.split()[0] == "XR"]
    print("  XR:", " ".join(cards[0]))
    assert len(cards) == 1
    assert cards[0][3] == "0"


def test_antenna_diodes_point_at_copy(tmp_path):
    kit = ihp_kit()
    path = prepared_ihp(tmp_path)
    subckts = netlist.read_subckts(path)
    source = netlist.read_subckts(kits.expand(kit["netlist"]["source"]))
    order = netlist.closure(source, IHP_CELL, kit)
    before = antenna_masters(source, order)
    after = antenna_masters(subckts, order)
    print(f"  {len(before)} dantenna instances in the source, {after.count('dantenna_tt0')} on the copy")
    assert before and set(before) == {"dantenna"}
    assert after == ["dantenna_tt0"] * len(before)


def test_copy_sets_only_transit_time(tmp_path):
    subckts = netlist.read_subckts(prepared_ihp(tmp_path))
    copied = model_parameters(subckts["dantenna_tt0"].lines)
    library = kits.expand(f"{ihp_kit()['models']['folder']}/diodes.lib")
    kit_models = model_parameters(netlist.join_continuations(library.read_text(errors="replace")))
    print("  copied models:", ", ".join(sorted(copied)))
    assert sorted(copied) == ["darea_tt0", "dcorner_tt0", "dperim_tt0"]
    for name, parameters in copied.items():
        original = kit_models[name.removesuffix("_tt0")]
        assert parameters == dict(original, tt="0"), name
    assert "tt" not in kit_models["dcorner"]
    assert kit_models["darea"]["tt"] != "0"


def test_undeclared_global_node_refused(tmp_path):
    print("netlist.toml without the sub! row")
    text = CONFIG.read_text()
    config = re.sub(r'(?ms)^\[\[substitution\]\]\nkit = "ihp-sg13g2"\n.*?(?=^\[\[)', "", text)
    assert "sub!" not in config and config != text
    (tmp_path / "netlist.toml").write_text(config)
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.prepare(IHP_CELL, tmp_path / "netlist.toml", tmp_path / "out", ihp_kit())
    print("  raised:", caught.value)
    assert "sub!" in str(caught.value)
    assert PROTECTION in str(caught.value)
    assert not (tmp_path / "out" / f"{IHP_CELL}.spice").exists()


# Every sg13g2 pad of the project

IHP_PADS = sorted(path.stem for path in (ROOT / "pads").glob("sg13g2_*.toml"))
OLD_ROW = """[[substitution]]
kit = "ihp-sg13g2"
subckt = "sg13g2_SecondaryProtection"
instance = "XR"
before = "sub!"
after = "0"
reason = "the secondary protection's resistor alone, as the row was before the analog pad"
"""


def test_every_ihp_pad_file_is_listed():
    print("  sg13g2 pad files:", ", ".join(IHP_PADS))
    assert {"sg13g2_IOPadIn", "sg13g2_IOPadAnalog", "sg13g2_IOPadInOut16mA"} <= set(IHP_PADS)


@pytest.mark.parametrize("cell", IHP_PADS)
def test_no_undeclared_global_node_after_preparation(tmp_path, cell):
    path, _ = netlist.prepare(cell, CONFIG, tmp_path, ihp_kit())
    declared = netlist.global_nodes(path)
    left = [(card.split()[0], word) for card in element_cards(path) for word in card.split()[1:]
            if word.endswith("!") and word.lower() not in declared]
    print(f"  {cell}: undeclared nodes ending in '!': {left or 'none'}")
    assert not left


def test_analog_pad_rows_tie_every_poly_resistor(tmp_path):
    kit = ihp_kit()
    path, _ = netlist.prepare("sg13g2_IOPadAnalog", CONFIG, tmp_path, kit)
    header = [line for line in path.read_text().splitlines()[:8] if "'sub!' -> '0'" in line]
    print("  header:", header)
    assert header == ["* sg13g2_Clamp_N20N0D XRoff: 'sub!' -> '0'", "* sg13g2_Clamp_P20N0D XRoff: 'sub!' -> '0'",
                      "* sg13g2_SecondaryProtection XR: 'sub!' -> '0'"]
    subckts = netlist.read_subckts(path)
    for name, instance in (("sg13g2_clamp_n20n0d", "XRoff"), ("sg13g2_clamp_p20n0d", "XRoff"),
                           ("sg13g2_secondaryprotection", "XR")):
        card = next(card.split() for card in subckts[name].lines if card.split()[0] == instance)
        assert card[3] == "0" and card[4] == "rppd", card
    applied = [(row["subckt"], row["instance"]) for row in netlist.applied(path, kit, CONFIG) if row["before"] == "sub!"]
    print("  applied:", applied)
    assert sorted(applied) == [("sg13g2_Clamp_N20N0D", "XRoff"), ("sg13g2_Clamp_P20N0D", "XRoff"),
                               ("sg13g2_SecondaryProtection", "XR")]


def test_secondary_protection_row_alone_leaves_the_clamps_floating(tmp_path):
    print("netlist.toml with the secondary protection's row in place of the rppd row")
    text = CONFIG.read_text()
    config = re.sub(r'(?ms)^\[\[substitution\]\]\nkit = "ihp-sg13g2"\n.*?(?=^\[\[)', OLD_ROW + "\n", text)
    assert config != text and 'device = "rppd"' not in config
    (tmp_path / "netlist.toml").write_text(config)
    path, _ = netlist.prepare(IHP_CELL, tmp_path / "netlist.toml", tmp_path / "inout", ihp_kit())
    print(f"  {IHP_CELL} prepares: {path.name}")
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.prepare("sg13g2_IOPadAnalog", tmp_path / "netlist.toml", tmp_path / "analog", ihp_kit())
    print("  sg13g2_IOPadAnalog raised:", caught.value)
    assert re.search(r"node sub! of XRoff in subcircuit sg13g2_Clamp_[NP]20N0D is not declared global",
                     str(caught.value))


def analog_with_floating_clamps(folder):
    """The analog pad's three-state sweep at typ with the clamps' sub! put back, as the session reports it."""
    from conftest import kit_pad_session

    from odpad_ivwatch.extract import sweep
    from odpad_ivwatch.spice.session import SimulationError

    path, _ = netlist.prepare("sg13g2_IOPadAnalog", CONFIG, folder, ihp_kit())
    text = re.sub(r"(?m)^(XRoff \S+ \S+) 0 rppd", r"\1 sub! rppd", path.read_text())
    path.write_text(text)
    session, _, _ = kit_pad_session(ROOT / "pads" / "sg13g2_IOPadAnalog.toml", folder, netlist_path=path)
    try:
        sweep.pad_current(session, -1000, 4300, 50, "three-state sweep")
    except SimulationError as error:
        return text.count("sub! rppd"), str(error)
    return text.count("sub! rppd"), None


analog_with_floating_clamps.__test__ = False


def test_floating_clamp_node_stops_the_sweep(tmp_path):
    print("sg13g2_IOPadAnalog at typ with the clamps' XRoff on sub! again")
    count, message = in_fresh_process(analog_with_floating_clamps, tmp_path)
    print(f"  {count} resistors on sub!, raised: {message}")
    assert count == 2
    assert message is not None
    assert re.search(r"singular matrix at node xdut\.x[np]clamp\.sub!", message)
    assert "transient operating point" in message


# Substitution rows by device terminal

def device_row(**changes):
    row = {"kit": "ihp-sg13g2", "device": "rppd", "terminal": 3, "before": "sub!", "after": "0",
           "reason": "a test row", "note": "a test note"}
    row.update(changes)
    return {key: value for key, value in row.items() if value is not None}


def write_config(folder, rows):
    """A netlist.toml of substitution rows, each value written as TOML writes a string or an integer."""
    blocks = []
    for row in rows:
        lines = ["[[substitution]]"]
        for key, value in row.items():
            lines.append(f"{key} = {value}" if isinstance(value, int) else f'{key} = "{value}"')
        blocks.append("\n".join(lines))
    path = folder / "netlist.toml"
    path.write_text("\n\n".join(blocks) + "\n")
    return path


@pytest.mark.parametrize("changes, pattern", [
    ({"terminal": 0}, "not a terminal number from 1"),
    ({"terminal": "3"}, "not a terminal number from 1"),
    ({"terminal": None}, "needs subckt and instance, or device and terminal"),
    ({"subckt": "sg13g2_SecondaryProtection", "instance": "XR"}, "needs subckt and instance, or device and terminal"),
    ({"reason": " "}, "has no reason"),
])
def test_device_row_refusals(tmp_path, changes, pattern):
    path = write_config(tmp_path, [device_row(**changes)])
    with pytest.raises(netlist.NetlistError, match=pattern) as caught:
        netlist.load_config(path)
    print("  refused:", caught.value)


def test_device_row_terminal_past_the_last(tmp_path):
    path = write_config(tmp_path, [device_row(terminal=4)])
    with pytest.raises(netlist.NetlistError, match="has 3 terminals, so it has no terminal 4") as caught:
        netlist.prepare("sg13g2_IOPadIn", path, tmp_path / "out", ihp_kit())
    print("  refused:", caught.value)


def test_device_row_leaves_other_terminals(tmp_path):
    print("a row on the second terminal edits only the instances whose second terminal holds the text")
    path = write_config(tmp_path, [device_row(), device_row(terminal=2, before="core", after="core_tied")])
    prepared, _ = netlist.prepare("sg13g2_IOPadIn", path, tmp_path / "out", ihp_kit())
    card = next(card.split() for card in netlist.read_subckts(prepared)["sg13g2_secondaryprotection"].lines
                if card.split()[0] == "XR")
    print("  XR:", " ".join(card))
    assert card[1:5] == ["pad", "core_tied", "0", "rppd"]


# Prepared sky130 netlist

def test_gpiov2_header_unchanged(tmp_path):
    path, count = netlist.prepare("sky130_fd_io__top_gpiov2", CONFIG, tmp_path, kits.load_kit("sky130"))
    lines = path.read_text().splitlines()[:3]
    for line in lines:
        print(" ", line)
    assert count == 95
    assert lines == [
        "* sky130_fd_io__top_gpiov2, prepared by odpad_ivwatch.netlist from sky130_fd_io.spice",
        "* 95 subcircuits; substitutions listed in netlist.toml",
        "* sky130_fd_io__signal_5_sym_hv_local_5term XI1: 'm=1 w=5.4 l=0.6' -> 'm={5.4/17.5} w=17.5 l=0.6'",
    ]


# DC identity of the antenna diode copy

def three_state_sweep(kit_diode):
    from odpad_ivwatch.spice import deck
    from odpad_ivwatch.extract import sweep
    from odpad_ivwatch.kit.corners import load_pad, read_corners
    from odpad_ivwatch.spice.session import Session

    kit = ihp_kit()
    pad = load_pad(IHP_PAD)
    corner = read_corners(IHP_PAD)["typ"]
    folder = Path(tempfile.mkdtemp(prefix="ivwatch_antenna_"))
    path = prepared_ihp(folder)

    # Point the instances back at the kit's own diode
    if kit_diode:
        lines = [line if line[:1] in ".*" else re.sub(r"\bdantenna_tt0\b", "dantenna", line)
                 for line in path.read_text().splitlines()]
        path = folder / f"{IHP_CELL}_kit_diode.spice"
        path.write_text("\n".join(lines) + "\n")
    masters = [netlist.instance_master(card.split()) for card in element_cards(path) if card[0].lower() == "x"]

    models = "\n".join(f'.lib "{kits.expand(library)}" {section}' for library, section in kits.library_lines(kit, corner))
    session = Session(folder / "run", "antenna copy")
    session.load_osdi([expanded for _, expanded in kits.osdi_files(kit)])
    session.load(deck.render(pad, corner, str(path), models, deck.sweep_drive()))
    sweep.set_levels(session, sweep.mode_levels(pad, corner, "z"))
    curve = sweep.pad_current(session, -1000, 4300, 50, "three-state sweep")
    return masters.count("dantenna"), masters.count("dantenna_tt0"), curve.current


def test_copy_leaves_dc_sweep_unchanged():
    print("three-state sweep of sg13g2_IOPadInOut16mA at typ with the copy and with the kit's dantenna")
    copy_kit, copy_copied, with_copy = in_fresh_process(three_state_sweep, False)
    kit_kit, kit_copied, with_kit = in_fresh_process(three_state_sweep, True)
    print(f"  instances: copy deck {copy_kit} kit / {copy_copied} copied, kit deck {kit_kit} kit / {kit_copied} copied")
    print(f"  current at -1 V {with_copy[0] * 1e3:.3f} mA, at 4.3 V {with_copy[-1] * 1e3:.3f} mA, "
          f"largest difference {np.max(np.abs(with_copy - with_kit)):.3e} A")
    assert (copy_kit, kit_copied) == (0, 0)
    assert copy_copied == kit_kit > 0
    assert len(with_copy) == 107
    assert min(abs(with_copy[0]), abs(with_copy[-1])) > 1e-4
    assert np.max(np.abs(with_copy - with_kit)) <= 1e-15
