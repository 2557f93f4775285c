"""Netlist preparation"""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kits import expand

ROW_FIELDS = ("kit", "before", "after", "reason")
# a substitution names one instance of a subcircuit, or a terminal of every instance of a kit device
ROW_PLACES = (("subckt", "instance"), ("device", "terminal"))
COPY_FIELDS = ("kit", "device", "library", "name", "parameters", "reason", "note")


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    lines: list
    children: set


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


def is_device(name, kit):
    """True for a subcircuit name that the kit's device models define."""
    netlist = kit["netlist"]
    lowered = name.lower()
    return (lowered in {device.lower() for device in netlist.get("devices", [])}
            or any(lowered.startswith(prefix.lower()) for prefix in netlist.get("device_prefixes", [])))


def closure(subckts, top, kit):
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
            elif not is_device(child, kit):
                raise NetlistError(
                    f"subcircuit {child} used in {subckts[name].name} is defined neither in "
                    f"the netlist nor as a device of kit {kit['name']}")
    return order


def device_hits(subckts, order, row):
    """(subcircuit, instance) of every instance of the row's device in the used subcircuits whose
    terminal holds the row's text before, in the order of the subcircuits."""
    hits = []
    for name in order:
        for card in subckts[name].lines:
            words = card.split()
            if not words or words[0][0].lower() != "x" or instance_master(words).lower() != row["device"].lower():
                continue
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if len(nodes) < row["terminal"]:
                raise NetlistError(f"substitution: {words[0]} of {subckts[name].name} has {len(nodes)} terminals, "
                                   f"so it has no terminal {row['terminal']}")
            if nodes[row["terminal"] - 1] == row["before"]:
                hits.append((subckts[name].name, words[0]))
    return hits


def apply_substitution(subckts, order, row):
    """Apply one row to the used subcircuits; return the (subcircuit, instance) of every card it edits."""
    if "device" in row:
        hits = device_hits(subckts, order, row)
        for subckt, instance in hits:
            lines = subckts[subckt.lower()].lines
            index = next(place for place, card in enumerate(lines) if card.split() and card.split()[0] == instance)
            words = lines[index].split()
            positions = [place for place, word in enumerate(words) if place and "=" not in word]
            words[positions[row["terminal"] - 1]] = row["after"]
            lines[index] = " ".join(words)
        return hits
    key = row["subckt"].lower()
    if key not in order:
        return []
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
    return [(subckts[key].name, row["instance"])]


def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for kind, fields in (("substitution", ROW_FIELDS), ("copy", COPY_FIELDS)):
        for row in config.get(kind, []):
            for field in fields:
                if not str(row.get(field, "")).strip():
                    raise NetlistError(f"{path}: a {kind} row has no {field}")
    for row in config.get("substitution", []):
        places = [place for place in ROW_PLACES if any(key in row for key in place)]
        if len(places) != 1 or any(not str(row.get(key, "")).strip() for key in places[0]):
            raise NetlistError(f"{path}: a substitution row needs subckt and instance, or device and terminal")
        if "terminal" in row and (not isinstance(row["terminal"], int) or isinstance(row["terminal"], bool)
                                  or row["terminal"] < 1):
            raise NetlistError(f"{path}: the substitution of {row['device']} gives terminal {row['terminal']!r}, "
                               f"which is not a terminal number from 1")
    for row in config.get("copy", []):
        if not isinstance(row["parameters"], dict):
            raise NetlistError(f"{path}: the copy of {row['device']} gives parameters that are not a table")
    return config


def kit_rows(config, kind, kit):
    return [row for row in config.get(kind, []) if row["kit"] == kit["name"]]


def global_nodes(path):
    nodes = set()
    for card in join_continuations(Path(path).read_text()):
        words = card.split()
        if words and words[0].lower() == ".global":
            nodes.update(word.lower() for word in words[1:])
    return nodes


def refuse_floating(subckts, order, globals_):
    """Refuse a node name ending in '!' that is not declared global, naming it and its subcircuit."""
    for name in order:
        for card in subckts[name].lines:
            words = card.split()
            if not words or words[0][0] in ".*+":
                continue
            for word in words[1:]:
                if "=" in word:
                    break
                if word.endswith("!") and word.lower() not in globals_:
                    raise NetlistError(
                        f"node {word} of {words[0]} in subcircuit {subckts[name].name} is not declared "
                        f"global, so it floats; give it a netlist row")


def read_library_cards(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"model library {path} does not exist")
    return join_continuations(path.read_text(errors="replace"))


def device_copy(row, kit, scale=None):
    """A kit device's subcircuit copied under the row's name, with its model cards renamed and set.

    The model cards go inside the copy, so that the copy travels with every subcircuit that uses it.
    With scale, each of the row's parameters is the kit's own value times the factor instead.
    """
    library = expand(f"{kit['models']['folder']}/{row['library']}")
    cards = read_library_cards(library)
    device = row["device"].lower()
    suffix = row["name"][len(row["device"]) + 1:] if row["name"].lower().startswith(device + "_") else row["name"]
    body = None
    for card in cards:
        words = card.split()
        if not words:
            continue
        if body is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == device:
            body = [card]
        elif body is not None:
            body.append(card)
            if words[0].lower() == ".ends":
                break
    if body is None or body[-1].split()[0].lower() != ".ends":
        raise NetlistError(f"{library} defines no complete subcircuit {row['device']}")

    # rename the diode models of the copy
    models = {}
    lines = []
    for card in body:
        words = card.split()
        if words[0][0].lower() == "d" and len(words) >= 4:
            models[words[3].lower()] = f"{words[3]}_{suffix}"
            words[3] = models[words[3].lower()]
            card = " ".join(words)
        elif words[0].lower() in (".subckt", ".ends"):
            words[1] = row["name"]
            card = " ".join(words)
        lines.append(card)
    if not models:
        raise NetlistError(f"subcircuit {row['device']} of {library} uses no model card to copy")
    copied = []
    for card in cards:
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".model" and words[1].lower() in models:
            text = card.replace(words[1], models.pop(words[1].lower()), 1)
            for key, value in row["parameters"].items():
                pattern = re.compile(rf"\b{re.escape(key)}\s*=\s*([^\s)]+)", re.IGNORECASE)
                found = pattern.search(text)
                if scale is not None:
                    if found:
                        text = pattern.sub(f"{key}={float(found.group(1)) * scale:.6g}", text)
                    continue
                if found:
                    text = pattern.sub(f"{key}={value}", text)
                elif text.rstrip().endswith(")"):
                    text = text.rstrip()[:-1] + f" {key}={value})"
                else:
                    text = f"{text} {key}={value}"
            copied.append(text)
    if models:
        raise NetlistError(f"{library} has no .model card {', '.join(sorted(models))} for {row['device']}")
    return Subckt(row["name"], lines[:-1] + copied + lines[-1:], set())


def apply_copy(subckts, order, row):
    """Point every instance of the row's device in the used subcircuits at the copy; return the count."""
    count = 0
    for name in order:
        lines = subckts[name].lines
        for index, card in enumerate(lines):
            words = card.split()
            if not words or words[0][0].lower() != "x":
                continue
            if instance_master(words).lower() == row["device"].lower():
                position = max(place for place, word in enumerate(words) if "=" not in word)
                words[position] = row["name"]
                lines[index] = " ".join(words)
                count += 1
    return count


def prepare(cell, config_path, out_dir, kit, source=None, copy_scale=None):
    """Write OUT_DIR/CELL.spice with the subcircuits CELL uses and the kit's listed rows.

    copy_scale sets the parameters of every copy row to the kit's values times the factor, for a
    comparison with the row's own values.
    """
    config = load_config(config_path)
    source_path = Path(source) if source else expand(kit["netlist"]["source"])
    subckts = read_subckts(source_path)
    order = closure(subckts, cell, kit)
    edits = []
    for row in kit_rows(config, "substitution", kit):
        edits.extend((row, subckt, instance) for subckt, instance in apply_substitution(subckts, order, row))
    copies = []
    for row in kit_rows(config, "copy", kit):
        if apply_copy(subckts, order, row):
            copies.append((row, device_copy(row, kit, copy_scale)))
    refuse_floating(subckts, order, global_nodes(source_path))

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.spice"

    # The first line names the project's netlist preparation, not this module's path. The file's
    # hash keys every cache and summary, so the text stays when the module moves.
    body = [f"* {cell}, prepared by odpad_ivwatch.netlist from {source_path.name}",
            f"* {len(order)} subcircuits; substitutions listed in netlist.toml"]
    for row, subckt, instance in edits:
        body.append(f"* {subckt} {instance}: '{row['before']}' -> '{row['after']}'")
    for row, _ in copies:
        settings = ", ".join(f"{key}={value}" if copy_scale is None else f"{key} of the kit times {copy_scale:g}"
                             for key, value in row["parameters"].items())
        body.append(f"* {row['device']} of {row['library']} copied as {row['name']} with {settings}")
    for name in reversed(order):
        body.append("")
        body.extend(wrap_card(card) for card in subckts[name].lines if card.strip())
    for _, subckt in copies:
        body.append("")
        body.extend(wrap_card(card) for card in subckt.lines)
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


def applied(netlist_path, kit, config_path="netlist.toml", source=None):
    """The rows of the configuration that apply to a prepared netlist, one entry an edited instance.

    A device row is looked up in the source netlist, where its instances still hold the text before.
    """
    present = read_subckts(netlist_path)
    config = load_config(config_path)
    rows = []
    original = None
    for row in kit_rows(config, "substitution", kit):
        if "device" in row:
            if original is None:
                original = read_subckts(Path(source) if source else expand(kit["netlist"]["source"]))
            order = [name for name in reversed(list(present)) if name in original]
            fields = {key: row[key] for key in ("before", "after", "note") if key in row}
            rows.extend(dict(subckt=subckt, instance=instance, **fields)
                        for subckt, instance in device_hits(original, order, row))
        elif row["subckt"].lower() in present:
            rows.append({key: row[key] for key in ("subckt", "instance", "before", "after", "note") if key in row})
    for row in kit_rows(config, "copy", kit):
        if row["name"].lower() in present:
            rows.append({"subckt": row["name"], "instance": row["device"], "before": row["library"],
                         "after": ", ".join(f"{key}={value}" for key, value in row["parameters"].items()),
                         "note": row["note"]})
    return rows
