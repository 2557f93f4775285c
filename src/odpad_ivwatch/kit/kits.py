"""Kit files"""

import functools
import os
import tomllib
from pathlib import Path

KITS_DIR = Path(__file__).resolve().parents[3] / "kits"
COLUMNS = ("typ", "min", "max")

# Sections and keys of a kit file; the [osdi] section is for kits with compiled Verilog-A models
KEYS = {
    "": ("name", "manufacturer", "description", "signoff_reference", "column_note", "notes", "netlist", "models",
         "osdi", "liberty", "corners", "library"),
    "netlist": ("source", "devices", "device_prefixes"),
    "models": ("folder", "sections", "description"),
    "osdi": ("folder", "files", "reason"),
    "liberty": ("folder",),
}
REQUIRED = {
    "": ("name", "manufacturer", "description", "signoff_reference", "netlist", "models", "liberty", "corners"),
    "netlist": ("source",),
    "models": ("folder", "sections", "description"),
    "osdi": ("folder", "files"),
    "liberty": ("folder",),
}
CORNER_KEYS = ("name", "process", "liberty")
CORNER_OPTIONAL = ("res",)

# Kit facts that a pad file takes over from its kit file, so that it cannot give them itself
KIT_FACTS = ("liberty_dir", "corners")

# Pad-file keys that name the kit and how its Liberty files are found; they key no simulation
PAD_KIT_KEYS = ("kit", "liberty_cell")


class KitError(Exception):
    pass


def kit_root():
    return os.environ.get("PDK_ROOT") or "/opt/pdk"


def expand(text):
    """A kit path with $PDK_ROOT expanded."""
    root = kit_root()
    return Path(str(text).replace("${PDK_ROOT}", root).replace("$PDK_ROOT", root))


def kit_path(name, folder=None):
    return Path(folder or KITS_DIR) / f"{name}.toml"


def load_kit(name, folder=None):
    """The kit file of a kit name, checked for every section and key it must and may hold."""
    if not isinstance(name, str) or not name.strip():
        raise KitError(f"kit name {name!r} is not a name")
    path = kit_path(name, folder)
    if not path.is_file():
        known = ", ".join(sorted(other.stem for other in Path(folder or KITS_DIR).glob("*.toml")))
        raise KitError(f"kit {name} has no kit file {path} (kit files: {known or 'none'})")
    try:
        with path.open("rb") as stream:
            kit = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"kit file {path} is not valid TOML: {error}") from None

    # check sections and keys
    missing = [section for section in KEYS if section and section in REQUIRED[""] and section not in kit]
    if missing:
        raise KitError(f"kit file {path} has no [{missing[0]}] section")
    for section, allowed in KEYS.items():
        table = kit if not section else kit.get(section)
        if table is None:
            continue
        where = f"[{section}]" if section else "the top level"
        if not isinstance(table, dict):
            raise KitError(f"kit file {path}: {where} must be a table")
        unknown = sorted(set(table) - set(allowed))
        if unknown:
            raise KitError(f"kit file {path} has the unknown key {', '.join(unknown)} in {where}")
        missing = [key for key in REQUIRED[section] if key not in table]
        if missing:
            raise KitError(f"kit file {path} has no {', '.join(missing)} in {where}")
    if kit["name"] != name:
        raise KitError(f"kit file {path} names the kit {kit['name']}, not {name}")
    _check_sections(kit, path)
    _check_corners(kit, path)
    netlist = kit["netlist"]
    if not netlist.get("devices") and not netlist.get("device_prefixes"):
        raise KitError(f"kit file {path}: [netlist] names neither devices nor device_prefixes")
    osdi = kit.get("osdi", {}).get("files", [])
    if not isinstance(osdi, list) or not all(isinstance(entry, str) and entry for entry in osdi):
        raise KitError(f"kit file {path}: [osdi] files must be a list of file names")
    kit["path"] = str(path)
    return kit


def _check_sections(kit, path):
    sections = kit["models"]["sections"]
    if (not isinstance(sections, list) or not sections
            or not all(isinstance(entry, list) and len(entry) == 2 and all(isinstance(word, str) for word in entry)
                       for entry in sections)):
        raise KitError(f"kit file {path}: [models] sections must be a list of [library file, section] pairs")


def _check_corners(kit, path):
    corners = kit["corners"]
    if not isinstance(corners, dict):
        raise KitError(f"kit file {path}: [corners] must be a table")
    unknown = sorted(set(corners) - set(COLUMNS))
    if unknown:
        raise KitError(f"kit file {path}: [corners] has the unknown column {', '.join(unknown)}")
    for column in COLUMNS:
        entry = corners.get(column)
        if not isinstance(entry, dict):
            raise KitError(f"kit file {path} has no [corners].{column}")
        missing = [key for key in CORNER_KEYS if key not in entry]
        if missing:
            raise KitError(f"kit file {path} has no {', '.join(missing)} in [corners].{column}")
        extra = sorted(set(entry) - set(CORNER_KEYS) - set(CORNER_OPTIONAL))
        if extra:
            raise KitError(f"kit file {path} has the unknown key {', '.join(extra)} in [corners].{column}")


def liberty_name(kit, column, cell):
    """The Liberty file of a column for a cell; {cell} in the kit's name is that cell's."""
    return kit["corners"][column]["liberty"].replace("{cell}", cell)


def pad_facts(kit, liberty_cell):
    """The Liberty folder and the corners that a pad of the kit takes, as its pad file once held them."""
    corners = {}
    for column in COLUMNS:
        entry = kit["corners"][column]
        corners[column] = dict(entry, liberty=liberty_name(kit, column, liberty_cell))
    return {"liberty_dir": kit["liberty"]["folder"], "corners": corners}


def check_liberty(kit, liberty_cell):
    """Refuse a kit whose Liberty file of a corner is absent, naming the corner and the file."""
    folder = expand(kit["liberty"]["folder"])
    for column in COLUMNS:
        path = folder / liberty_name(kit, column, liberty_cell)
        if not path.is_file():
            raise KitError(f"kit {kit['name']}: the Liberty file of the {column} corner "
                           f"({kit['corners'][column]['name']}) {path} does not exist")


def library_lines(kit, corner):
    """(unexpanded library, section) of every model library section that a corner's deck reads."""
    folder = kit["models"]["folder"]
    names = {"process": corner.process, "res": corner.res or corner.process}
    lines = []
    for library, section in kit["models"]["sections"]:
        try:
            lines.append((f"{folder}/{library}", section.format(**names)))
        except KeyError as error:
            raise KitError(f"kit {kit['name']}: section {section} names {error}, which a corner does not "
                           f"give") from None
    return lines


def osdi_files(kit):
    """(unexpanded, expanded) path of every OSDI file that a session of the kit loads, in order."""
    osdi = kit.get("osdi")
    if not osdi:
        return []
    return [(f"{osdi['folder']}/{name}", expand(f"{osdi['folder']}/{name}")) for name in osdi["files"]]


@functools.lru_cache(maxsize=None)
def _cached(name):
    return load_kit(name)


def of_pad(pad):
    """The kit file that a loaded pad names."""
    return _cached(pad["kit"])
