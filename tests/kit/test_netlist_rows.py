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
