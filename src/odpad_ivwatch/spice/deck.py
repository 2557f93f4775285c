"""Deck rendering"""

import re
from dataclasses import dataclass
from importlib import resources
from string import Template

from ..kit.netlist import subckt_ports

# trtol = 1 (ngspice's default is 7) bounds the truncation error of the transients tightly enough
# that halving the step limit moves no waveform by 0.1 % of its swing; DC analyses do not use it.
SETTINGS = {"reltol": "1e-4", "gmin": "1e-12", "trtol": "1"}

# The fixture branch stays in every deck. At 1 uohm a 0.3 A sweep point drops 0.3 uV across it.
FIXTURE_SHORT_OHM = 1e-6


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    """Names of one pad instance's sources and nodes in a deck; a deck of one pad uses no tag."""

    tag: str = ""
    pad_node: str = "pad"

    def named(self, base):
        return f"{base}_{self.tag}" if self.tag else base

    @property
    def drive(self):
        return self.named("vdrive")

    @property
    def branch(self):
        return f"{self.named('vpad')}#branch"

    @property
    def fixture(self):
        return self.named("rfixture")

    @property
    def instance(self):
        return self.named("xdut")

    @property
    def drive_node(self):
        return self.named("pad_drive")


def model_probe(view):
    """The probe of one model's instance in a deck of several models."""
    return Probe(view["figure"], f"pad_{view['figure']}")


def template(name):
    return Template(resources.files("odpad_ivwatch.spice.decks").joinpath(name).read_text())


def node(pin):
    """Node name for a pin; brackets would read as vector indices in ngspice."""
    return re.sub(r"[^A-Za-z0-9_]", "_", pin)


def level_mv(level, corner):
    """Millivolts of a level given as 0 or as a supply name."""
    if str(level) == "0":
        return 0
    if level not in corner.supplies_mv:
        raise DeckError(f"level {level} names no supply of corner {corner.name}")
    return corner.supplies_mv[level]


def source_lines(prefix, mapping):
    return "\n".join(f"V{prefix}{index} {node(pin)} 0 dc {volts}"
                     for index, (pin, volts) in enumerate(mapping.items()))


def index_table(voltage_v):
    pairs = [f"{index}, {volts:.6f}" for index, volts in enumerate(voltage_v)]
    return "\n".join("+ " + pair + ("," if number < len(pairs) - 1 else "")
                     for number, pair in enumerate(pairs))


def render(pad, corner, netlist_path, models, drive, enable_pin=None, data_pin=None, settings=None):
    """Return the pad fixture deck for one corner."""
    settings = settings or SETTINGS
    cell = pad["cell"]
    ports = subckt_ports(netlist_path, cell)
    controls = "* none: an input pad"
    control_pins = set()
    if "enable" in pad:
        enable_pin = enable_pin or pad["enable"]["pin"]
        data_pin = data_pin or pad["data"]["pin"]
        controls = (f"Venable {node(enable_pin)} 0 dc 0\n"
                    f"Vdata {node(data_pin)} 0 dc 0 pulse(0 0 0 1n 1n 1 2)")
        control_pins = {enable_pin, data_pin}

    supplies = {pin: corner.supplies_mv[name] / 1000 for pin, name in pad["supplies"]["pins"].items()}
    levels = {pin: level_mv(level, corner) / 1000 for pin, level in pad["levels"].items()}
    driven = set(supplies) | set(levels) | control_pins | {pad["pad"]}
    open_pins = set(pad.get("open", []))
    for port in ports:
        if port not in driven and port not in open_pins:
            raise DeckError(f"pin {port} of {cell} is neither driven nor listed as open in the pad file")
    for pin in driven | open_pins:
        if pin not in ports:
            raise DeckError(f"the pad file names pin {pin}, which {cell} does not have")

    return template("pad.spice").substitute(
        cell=cell, corner=corner.name, models=models, netlist=netlist_path,
        temp=f"{corner.temp:g}", reltol=settings["reltol"], gmin=settings["gmin"], trtol=settings["trtol"],
        supplies=source_lines("supply", supplies), levels=source_lines("level", levels),
        controls=controls, pad_node=node(pad["pad"]),
        r_short=f"{FIXTURE_SHORT_OHM:g}", drive=drive, ports=" ".join(node(port) for port in ports))


def sweep_drive():
    return template("drive_sweep.spice").substitute()


def index_drive(voltage_v):
    return template("drive_index.spice").substitute(table=index_table(voltage_v))


def model_ports(view, ports, supplies):
    """Node of every port of one model's instance, refusing a pin that the cell does not have."""
    tag = view["figure"]
    cell = view["cell"]
    joined = {}
    for group in view.get("join", []):
        for pin in group:
            joined[pin] = f"{node(group[0]).lower()}_{tag}"
    named = set(supplies) | set(view["levels"]) | set(joined) | set(view.get("open", [])) | {view["pad"]}
    unknown = sorted(pin for pin in named if pin not in ports)
    if unknown:
        raise DeckError(f"{view['model']}: the pad file names pin {', '.join(unknown)}, which {cell} does not have")
    nodes = []
    for port in ports:
        if port == view["pad"]:
            nodes.append(f"pad_{tag}")
        elif port in supplies:
            nodes.append(node(port))
        elif port in joined:
            nodes.append(joined[port])
        elif port in view["levels"] or port in view.get("open", []):
            nodes.append(f"{node(port).lower()}_{tag}")
        else:
            raise DeckError(f"{view['model']}: pin {port} of {cell} is neither driven nor listed as open in the pad file")
    return nodes


def render_models(views, corner, netlist_path, models, drives=None, settings=None):
    """Deck of an input pad's models, one instance each with its own pad source and static levels.

    drives maps a model's figure prefix to its pad drive; by default every pad gets a DC source.
    """
    settings = settings or SETTINGS
    first = views[0]
    cell = first["cell"]
    ports = subckt_ports(netlist_path, cell)
    supplies = {pin: corner.supplies_mv[name] / 1000 for pin, name in first["supplies"]["pins"].items()}
    blocks = []
    for view in views:
        tag = view["figure"]
        nodes = model_ports(view, ports, supplies)
        levels = "\n".join(f"Vlevel_{tag}_{index} {node(pin).lower()}_{tag} 0 dc {level_mv(level, corner) / 1000}"
                           for index, (pin, level) in enumerate(view["levels"].items()))
        drive = (drives or {}).get(tag) or template("model_drive.spice").substitute(tag=tag)
        blocks.append(template("model_instance.spice").substitute(
            model=view["model"], description=view["description"], tag=tag, levels=levels, drive=drive,
            r_short=f"{FIXTURE_SHORT_OHM:g}", ports=" ".join(nodes), cell=cell))
    return template("models.spice").substitute(
        cell=cell, corner=corner.name, names=", ".join(view["model"] for view in views), models=models,
        netlist=netlist_path, temp=f"{corner.temp:g}", reltol=settings["reltol"], gmin=settings["gmin"],
        trtol=settings["trtol"], supplies=source_lines("supply", supplies), instances="\n\n".join(blocks))


def model_index_drive(tag, voltage_v):
    """One model's pad drive stepped by the shared index source; the deck of several models declares it."""
    return template("model_index_drive.spice").substitute(tag=tag, table=index_table(voltage_v))
