"""Weak pull-up of xres4v2 by hand"""

import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import ROOT

from odpad_ivwatch.spice import cache
from odpad_ivwatch.extract import structures, summary
from odpad_ivwatch.extract.sweep import Curve

KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A"
NETLIST = KIT / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice"
LIBRARY = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
PAD_FILE = ROOT / "pads" / "sky130_fd_io__top_xres4v2.toml"
MODEL = "xres4v2_vddio_pullup"
ACCEPTED = ROOT / "tests" / "cases" / "sky130_fd_io__top_xres4v2" / "tt.json"
DECKS = ROOT / "src" / "odpad_ivwatch" / "spice" / "decks"
SECTION = "tt"
RESISTOR = "sky130_fd_pr__res_generic_po"
R_TOT = "sw_rp1*l/(w-1e6*(sw_polycd*4-poly_dw))+r"
NGSPICE_TNOM_C = 27.0
LIMIT = 0.10


def text_of(path):
    if not path.is_file():
        pytest.fail(f"{path} does not exist, so the hand value cannot be computed")
    return path.read_text(errors="replace")


def cards(text):
    """SPICE lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """Every subcircuit as (ports, instance cards)."""
    found = {}
    name = None
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(card)
    return found


def subcircuit(circuits, name):
    if name not in circuits:
        pytest.fail(f"the kit netlist has no subcircuit {name}")
    return circuits[name]


def instances(body):
    """Instance cards as (name, nodes, subcircuit or model, parameters)."""
    parsed = []
    for card in body:
        words = card.split()
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        parsed.append((words[0], nodes[:-1], nodes[-1], parameters))
    return parsed


def link_is_closed(circuits, name):
    """Whether a metal link subcircuit joins its two ports through its own resistors."""
    ports, body = subcircuit(circuits, name)
    joined = Nodes()
    for _, nodes, _, _ in instances(body):
        joined.join(*nodes)
    return joined.find(ports[0]) == joined.find(ports[1])


class Nodes:
    """Nodes merged by shorts."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def series_chain(circuits, name, start, stop):
    """The poly resistors of a subcircuit from start to stop, in order, with closed links as shorts."""
    _, body = subcircuit(circuits, name)
    joined = Nodes()
    resistors = []
    for instance, nodes, model, parameters in instances(body):
        if model.startswith("sky130_fd_io__tk_em1"):
            closed = link_is_closed(circuits, model)
            print(f"  {name} {instance}: {model} {'shorts' if closed else 'leaves open'} {nodes[0]} to {nodes[1]}")
            if closed:
                joined.join(*nodes)
        elif model == RESISTOR:
            if parameters.get("m", "1") != "1":
                pytest.fail(f"{name} {instance} has m = {parameters['m']}, which the hand value does not handle")
            resistors.append((instance, nodes, float(parameters["w"]), float(parameters["l"])))
        else:
            pytest.fail(f"{name} holds {instance} of {model}, which the hand value does not handle")

    # drop the shorted resistors, then walk from start to stop
    live = [(instance, [joined.find(node) for node in nodes], width, length)
            for instance, nodes, width, length in resistors if joined.find(nodes[0]) != joined.find(nodes[1])]
    for instance, nodes, width, length in resistors:
        if joined.find(nodes[0]) == joined.find(nodes[1]):
            print(f"  {name} {instance}: W = {width:g} L = {length:g}, shorted")
    chain = []
    here, end = joined.find(start), joined.find(stop)
    while here != end:
        leaving = [entry for entry in live if here in entry[1] and entry not in chain]
        if len(leaving) != 1:
            pytest.fail(f"{name}: {len(leaving)} resistors leave node {here}, so the path is not a plain series chain")
        chain.append(leaving[0])
        nodes = leaving[0][1]
        here = nodes[1] if nodes[0] == here else nodes[0]
    if len(chain) != len(live):
        pytest.fail(f"{name}: {len(live) - len(chain)} live resistors lie off the path from {start} to {stop}")
    return [(instance, width, length) for instance, _, width, length in chain]


def lib_section(text, section):
    """The cards of one .lib section."""
    inside = False
    found = []
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".lib" and len(words) == 2 and words[1].lower() == section:
            inside = True
        elif words[0].lower() == ".endl" and inside:
            return found
        elif inside:
            found.append(card)
    pytest.fail(f"{LIBRARY} has no section {section}")


def section_values(section_cards):
    """The .param values that a section sets itself, such as corner_factor."""
    values = {}
    for card in section_cards:
        match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)$", card, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def definitions(files, name):
    """Every .param card of the section's files that defines name, as (file, value, the rest)."""
    pattern = re.compile(rf"(?:^|[\s+]){name}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+u?)(.*)", re.IGNORECASE)
    found = []
    for path in files:
        for card in cards(text_of(path)):
            match = pattern.search(card) if card.lower().startswith(".param") else None
            if match:
                found.append((path, match.group(1), match.group(2)))
    return found


def param(files, name, switches):
    """One kit parameter at the section's corner_factor, with its Monte Carlo term switched off.

    The kit writes a value as {base + corner_factor*delta}, and a Monte Carlo term after it must be
    multiplied by a switch that the section sets to 0.
    """
    found = definitions(files, name)
    if len(found) != 1:
        pytest.fail(f"section {SECTION} of {LIBRARY} defines {name} {len(found)} times, not once")
    path, value, rest = found[0]
    if value.startswith("{"):
        parts = re.fullmatch(r"\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", value)
        if not parts:
            pytest.fail(f"{path}: {name} = {value} is not of the form base + corner_factor*delta")
        result = float(parts.group(1)) + switches["corner_factor"] * float(parts.group(2))
    else:
        result = float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)

    # the rest up to the next assignment is a Monte Carlo term or nothing
    term = rest.split("=")[0].lower()
    if term.strip().startswith("+") and not any(switch in term and switches[switch] == 0
                                                 for switch in ("mc_pr_switch", "mc_mm_switch")):
        pytest.fail(f"{path}: the term after {name} = {value} is not switched off in section {SECTION}")
    print(f"  {name} = {result:g} from {path.name}")
    return result


@pytest.fixture(scope="module")
def kit():
    """The parameters of the resistor formula in the tt section, read from the kit."""
    print(f"reading section {SECTION} of {LIBRARY}")
    section = lib_section(text_of(LIBRARY), SECTION)
    switches = section_values(section)
    for switch in ("corner_factor", "mc_pr_switch", "mc_mm_switch"):
        if switch not in switches:
            pytest.fail(f"section {SECTION} of {LIBRARY} does not set {switch}")
    try:
        files = cache.lib_section_files(LIBRARY, SECTION)
    except cache.CacheError as error:
        pytest.fail(str(error))
    models = [path for path in files if path.name == "models_resistors.spice"]
    if len(models) != 1:
        pytest.fail(f"section {SECTION} of {LIBRARY} reads {len(models)} models_resistors.spice, not one")

    # the formula and its temperature terms, as the kit writes them
    found = re.search(rf"\.subckt\s+{RESISTOR}\s.*?\.ends", text_of(models[0]), re.IGNORECASE | re.DOTALL)
    if not found:
        pytest.fail(f"{models[0]} has no subcircuit {RESISTOR}")
    formula = found.group(0).replace(" ", "")
    if f"r_tot={{{R_TOT}}}" not in formula:
        pytest.fail(f"{RESISTOR} no longer computes r_tot = {R_TOT}, so the hand value must be redone")
    if "tc1={tc1rsgpu}tc2={tc2rsgpu}" not in formula or "tnom" in formula.lower():
        pytest.fail(f"{RESISTOR} no longer takes tc1rsgpu and tc2rsgpu without a tnom of its own")
    return {name: param(files, name, switches) for name in ("sw_rp1", "sw_polycd", "poly_dw", "tc1rsgpu", "tc2rsgpu")}


# The pull-up path from VDDIO to PAD in the kit netlist of sky130_fd_io__top_xres4v2:
#
#   sky130_fd_io__com_res_weak, RA (VDDIO) to RB, three sky130_fd_pr__res_generic_po of W = 0.8 um in
#   series, since sky130_fd_io__tk_em1s metal links short the other L = 6 um and the four L = 1.5 um
#   resistors and the sky130_fd_io__tk_em1o link across RI134 is open:
#     L = 50 um     3239.2 ohm
#     L = 12 um      777.4 ohm
#     L = 6 um       388.7 ohm (RI134)
#   sky130_fd_io__res250only_small inside sky130_fd_io__xres_wpu, W = 2 um, L = 10.07 um   249.7 ohm
#   sky130_fd_io__res250only_small from PAD_A_ESD_H to PAD, the same                      249.7 ohm
#   sum at the nominal temperature                                                        4904.7 ohm
#   at 25 C, the tt corner's temperature, factor 0.998220                                 4896.0 ohm
#
# Each resistor follows sky130_fd_pr__res_generic_po of the kit's continuous models,
# r_tot = sw_rp1*l/(w - 1e6*(sw_polycd*4 - poly_dw)) + r, with sw_rp1 = 48.2 ohm from the nominal
# resistor parameters, sw_polycd = 0 from the tt FET parameters and poly_dw = -0.056 um from the
# resistor models. The electrical width is therefore the drawn width less 0.056 um.
#
# The resistor carries tc1 = tc1rsgpu and tc2 = tc2rsgpu and no tnom of its own. ngspice then
# takes the circuit's nominal temperature, 27 C unless .options tnom sets it, and no deck of this
# project sets it. So 25 C is not the nominal temperature of these resistors: they sit 2 K below
# it and come out 0.18 % low. The metal links are sky130_fd_pr__res_generic_m1 of L = 0.01 um,
# some milliohms, and are taken as shorts.

def ohms(kit, width, length):
    """r_tot of one sky130_fd_pr__res_generic_po at the nominal temperature, W and L in um."""
    return kit["sw_rp1"] * length / (width - 1e6 * (kit["sw_polycd"] * 4 - kit["poly_dw"]))


def temperature_factor(kit, temp_c):
    difference = temp_c - NGSPICE_TNOM_C
    return 1 + kit["tc1rsgpu"] * difference + kit["tc2rsgpu"] * difference ** 2


@pytest.fixture(scope="module")
def path_parts():
    """The resistors of the pull-up path as (where, instance, W, L), checked against the kit netlist."""
    print(f"reading the pull-up path in {NETLIST}")
    circuits = subcircuits(text_of(NETLIST))
    top = instances(subcircuit(circuits, "sky130_fd_io__top_xres4v2")[1])
    pullup = [entry for entry in top if entry[2] == "sky130_fd_io__xres_wpu"]
    if len(pullup) != 1 or pullup[0][1][:2] != ["TIE_WEAK_HI_H", "VDDIO"]:
        pytest.fail("sky130_fd_io__top_xres4v2 has no single sky130_fd_io__xres_wpu from TIE_WEAK_HI_H to VDDIO")
    esd = [entry for entry in top if entry[2] == "sky130_fd_io__res250only_small"]
    if len(esd) != 1 or sorted(esd[0][1]) != ["PAD", "PAD_A_ESD_H"]:
        pytest.fail("sky130_fd_io__top_xres4v2 has no single sky130_fd_io__res250only_small from PAD to PAD_A_ESD_H")

    # inside the pull-up: the 250 ohm resistor to its PAD port and the weak resistor from VDDIO
    ports, body = subcircuit(circuits, "sky130_fd_io__xres_wpu")
    inner = instances(body)
    small = [entry for entry in inner if entry[2] == "sky130_fd_io__res250only_small"]
    weak = [entry for entry in inner if entry[2] == "sky130_fd_io__com_res_weak"]
    if len(small) != 1 or len(weak) != 1 or len(inner) != 2:
        pytest.fail("sky130_fd_io__xres_wpu is no longer one res250only_small and one com_res_weak")
    if small[0][1][0] != ports[0] or weak[0][1][0] != ports[1] or small[0][1][1] != weak[0][1][1]:
        pytest.fail("sky130_fd_io__xres_wpu no longer runs VDDIO, com_res_weak RA to RB, res250only_small, PAD")

    # join the two halves where the pad file joins them
    views = [view for view in tomllib.loads(text_of(PAD_FILE)).get("model", []) if view.get("name") == MODEL]
    if len(views) != 1 or views[0].get("join") != [["TIE_WEAK_HI_H", "PAD_A_ESD_H"]]:
        pytest.fail(f"{PAD_FILE} no longer joins TIE_WEAK_HI_H to PAD_A_ESD_H in {MODEL}")

    parts = [("com_res_weak", instance, width, length)
             for instance, width, length in series_chain(circuits, "sky130_fd_io__com_res_weak", "RA", "RB")]
    small_chain = series_chain(circuits, "sky130_fd_io__res250only_small", "PAD", "ROUT")
    parts += [(f"res250only_small {where}", instance, width, length)
              for where in ("in xres_wpu", "PAD to PAD_A_ESD_H") for instance, width, length in small_chain]
    return parts


@pytest.fixture(scope="module")
def fitted():
    """Vc, temperature and the least-squares conductance of the accepted tt pull-up summary."""
    entry = summary.read_models(ACCEPTED)[MODEL]
    table = entry["tables"]["power_clamp"]
    vc_mv = round(1000 * entry["conditions"]["vcc_v"])
    table_mv = table["start_mv"] + table["step_mv"] * np.arange(len(table["current_a"]))

    # POWER Clamp is Vcc-relative, so the pad sits at Vc less the table voltage
    pad_mv = vc_mv - table_mv
    inside = (pad_mv >= 0) & (pad_mv <= vc_mv)
    order = np.argsort(pad_mv[inside])
    curve = Curve(pad_mv[inside][order].astype(np.int64), np.asarray(table["current_a"])[inside][order])
    one = structures.fit("tt", "typ", vc_mv, curve)
    print(f"accepted tt summary: {one.conductance_s * 1e6:.4f} uS over {one.points} points on "
          f"{0.1 * vc_mv / 1000:.2f} to {0.9 * vc_mv / 1000:.2f} V, zero crossing {one.zero_v:.4f} V")
    return {"vc_v": vc_mv / 1000, "temp_c": float(entry["conditions"]["temp_c"]), "fit": one}


def hand_value(kit, parts, temp_c, leave_out=0):
    """Series resistance of the path at temp_c, with the last leave_out parts left out."""
    kept = parts[:len(parts) - leave_out]
    return sum(ohms(kit, width, length) for _, _, width, length in kept) * temperature_factor(kit, temp_c)


def agrees(hand_ohm, fitted_s):
    return abs(hand_ohm * fitted_s - 1) <= LIMIT


def test_path_is_the_one_stated(path_parts):
    print("the path holds W = 0.8 um of L = 50, 12 and 6 um and two W = 2 um, L = 10.07 um")
    assert [(width, length) for _, _, width, length in path_parts] == [
        (0.8, 50.0), (0.8, 12.0), (0.8, 6.0), (2.0, 10.07), (2.0, 10.07)]
    assert path_parts[2][1] == "XRI134"


def test_hand_value_agrees_with_the_fit(kit, path_parts, fitted):
    temp_c = fitted["temp_c"]
    for where, instance, width, length in path_parts:
        print(f"  {where} {instance}: W = {width:g} um, L = {length:g} um, {ohms(kit, width, length):.1f} ohm")
    nominal = hand_value(kit, path_parts, NGSPICE_TNOM_C)
    hand = hand_value(kit, path_parts, temp_c)
    fit_ohm = 1 / fitted["fit"].conductance_s
    print(f"hand value {nominal:.1f} ohm at {NGSPICE_TNOM_C:g} C, {hand:.1f} ohm at {temp_c:g} C "
          f"(factor {temperature_factor(kit, temp_c):.6f})")
    print(f"fitted {fit_ohm:.2f} ohm, hand against fit {100 * (hand / fit_ohm - 1):+.4f} %")
    assert fitted["fit"].zero_v == pytest.approx(fitted["vc_v"], abs=0.01), "the pull-up does not end at VDDIO"
    assert agrees(hand, fitted["fit"].conductance_s)


def test_check_catches_a_factor_of_two(kit, path_parts, fitted):
    temp_c = fitted["temp_c"]
    conductance = fitted["fit"].conductance_s
    fit_ohm = 1 / conductance
    hand = hand_value(kit, path_parts, temp_c)
    short = hand_value(kit, path_parts, temp_c, leave_out=1)
    print(f"one res250only_small left out: {short:.1f} ohm, {100 * (short / fit_ohm - 1):+.2f} % from the fit")
    print(f"doubled: {2 * hand:.1f} ohm, {100 * (2 * hand / fit_ohm - 1):+.1f} %; halved: {hand / 2:.1f} ohm, "
          f"{100 * (hand / 2 / fit_ohm - 1):+.1f} %")

    # one 250 ohm resistor is 5 % of the path, inside the 10 % limit, so the check passes without it
    assert agrees(short, conductance)
    assert not agrees(2 * hand, conductance)
    assert not agrees(hand / 2, conductance)


def test_no_deck_sets_the_nominal_temperature():
    print(f"no deck of the project sets tnom, so ngspice's {NGSPICE_TNOM_C:g} C holds")
    decks = sorted(DECKS.glob("*.spice"))
    assert decks, f"{DECKS} holds no decks"
    for path in decks:
        assert "tnom" not in path.read_text().lower(), f"{path.name} sets tnom"
