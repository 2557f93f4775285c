"""Netlist preparation"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    lines: list
    children: set


def expand_path(text):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(text.replace("$PDK_ROOT", pdk_root))


def join_continuations(text):
    """Return the cards of a SPICE file with '+' lines joined, comments kept as cards."""
    cards = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and cards:
            cards[-1] = cards[-1] + " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    subckts = {}
    current = None
    for number, card in enumerate(join_continuations(path.read_text()), 1):
        words = card.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current.name}")
            current = Subckt(words[1], [card], set())
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: card {number}: .ends outside a subcircuit")
            current.lines.append(card)
            if current.name.lower() in subckts:
                raise NetlistError(f"{path}: subcircuit {current.name} is defined twice")
            subckts[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(card)
            if keyword[0] == "x":
                current.children.add(instance_master(words).lower())
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subckts


def instance_master(words):
    """Return the subcircuit name of an X card: the last word before the first parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1]


def closure(subckts, top, device_prefix):
    """Return the subcircuits that top uses, in definition order of first need."""
    key = top.lower()
    if key not in subckts:
        raise NetlistError(f"cell {top} is not defined in the netlist")
    order = []
    seen = set()
    stack = [key]
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        seen.add(name)
        order.append(name)
        for child in sorted(subckts[name].children, reverse=True):
            if child in subckts:
                stack.append(child)
            elif not child.startswith(device_prefix.lower()):
                raise NetlistError(
                    f"subcircuit {child} used in {subckts[name].name} is defined neither in "
                    f"the netlist nor as a kit device ({device_prefix}*)")
    return order


def apply_substitution(subckts, row):
    key = row["subckt"].lower()
    if key not in subckts:
        raise NetlistError(f"substitution names subcircuit {row['subckt']}, which is not in the netlist")
    lines = subckts[key].lines
    hits = [index for index, card in enumerate(lines)
            if card.split() and card.split()[0].lower() == row["instance"].lower()]
    if len(hits) != 1:
        raise NetlistError(f"substitution: {len(hits)} instances {row['instance']} in {row['subckt']}")
    card = lines[hits[0]]
    if card.count(row["before"]) != 1:
        raise NetlistError(
            f"substitution: '{row['before']}' not found once in {row['instance']} of {row['subckt']}")
    lines[hits[0]] = card.replace(row["before"], row["after"])


def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for row in config.get("substitution", []):
        for field in ("subckt", "instance", "before", "after", "reason"):
            if not str(row.get(field, "")).strip():
                raise NetlistError(f"{path}: a substitution has no {field}")
    return config


def prepare(cell, config_path, out_dir, source=None):
    """Write OUT_DIR/CELL.spice with the subcircuits CELL uses and the listed substitutions."""
    config = load_config(config_path)
    source_path = Path(source) if source else expand_path(config["source"])
    subckts = read_subckts(source_path)
    order = closure(subckts, cell, config.get("device_prefix", "sky130_fd_pr__"))
    for row in config.get("substitution", []):
        if row["subckt"].lower() in order:
            apply_substitution(subckts, row)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.spice"
    body = [f"* {cell}, prepared by odpad_ivwatch.netlist from {source_path.name}",
            f"* {len(order)} subcircuits; substitutions listed in netlist.toml"]
    for row in config.get("substitution", []):
        if row["subckt"].lower() in order:
            body.append(f"* {row['subckt']} {row['instance']}: '{row['before']}' -> '{row['after']}'")
    for name in reversed(order):
        body.append("")
        body.extend(wrap_card(card) for card in subckts[name].lines if card.strip())
    tmp = out.with_suffix(".spice.tmp")
    tmp.write_text("\n".join(body) + "\n")
    tmp.replace(out)
    return out, len(order)


def wrap_card(card, width=100):
    if len(card) <= width or card.startswith("*"):
        return card
    words = card.split()
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


def subckt_ports(path, cell):
    for card in join_continuations(Path(path).read_text()):
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"cell {cell} is not defined in {path}")


def applied(netlist_path, config_path="netlist.toml"):
    """The substitution rows of the configuration that apply to a prepared netlist."""
    present = read_subckts(netlist_path)
    rows = []
    for row in load_config(config_path).get("substitution", []):
        if row["subckt"].lower() in present:
            rows.append({key: row[key] for key in ("subckt", "instance", "before", "after", "note") if key in row})
    return rows
