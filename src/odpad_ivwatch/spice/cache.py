"""Raw-sweep cache"""

import ctypes.util
import hashlib
import json
import re
from pathlib import Path

import numpy as np


class CacheError(Exception):
    pass


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def text_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()


def lib_section_files(lib_path, section):
    """Every file that '.lib LIB SECTION' reads, includes expanded, with the library itself first."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise CacheError(f"model library {lib_path} does not exist")
    files = [lib_path]
    inside = False
    for line in lib_path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl" and inside:
            break
        elif inside and keyword == ".include":
            files.extend(include_closure(lib_path.parent / words[1].strip("\"'")))
    if not inside:
        raise CacheError(f"model library {lib_path} has no section {section}")
    return files


def include_closure(path):
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"model file {path} does not exist")
    files = [path]
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            files.extend(include_closure(path.parent / match.group(1).strip("\"'")))
    return files


HEADER_LINE = re.compile(r"""\s*(\.\w+)\s+("[^"]*"|'[^']*'|\S+)(?:\s+(\S+))?""")


def header_files(header_path):
    """Every file that a SPICE header reads, with the header itself first.

    A '.lib FILE SECTION' line adds that section's closure and an '.include FILE' line the file with
    its own includes. Relative paths are taken from the header's folder.
    """
    header_path = Path(header_path)
    if not header_path.is_file():
        raise CacheError(f"header {header_path} does not exist")
    files = [header_path]
    for line in header_path.read_text(errors="replace").splitlines():
        match = HEADER_LINE.match(line)
        if not match:
            continue
        keyword, target, section = match.group(1).lower(), match.group(2).strip("\"'"), match.group(3)
        if keyword in (".include", ".inc"):
            files.extend(include_closure(header_path.parent / target))
        elif keyword == ".lib":
            # a section definition has no place in a header, so it cannot be keyed
            if section is None:
                raise CacheError(f"header {header_path}: '{line.strip()}' calls no library section")
            files.extend(lib_section_files(header_path.parent / target, section))
    return files


def ngspice_library():
    name = ctypes.util.find_library("ngspice")
    if not name:
        raise CacheError("libngspice is not installed")
    for folder in ("/usr/local/lib", "/usr/lib/x86_64-linux-gnu", "/usr/lib"):
        candidate = Path(folder) / name
        if candidate.is_file():
            return candidate.resolve()
    raise CacheError(f"libngspice {name} was found by the loader but not in a library folder")


def key(parts):
    text = json.dumps(parts, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:24], text


def load(folder, digest):
    data = Path(folder) / f"{digest}.npz"
    meta = Path(folder) / f"{digest}.json"
    if not (data.is_file() and meta.is_file()):
        return None
    with np.load(data) as arrays:
        return {name: arrays[name] for name in arrays.files}, json.loads(meta.read_text())


def store(folder, digest, arrays, meta):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tmp = folder / f"{digest}.tmp.npz"
    np.savez(tmp, **arrays)
    (folder / f"{digest}.json").write_text(json.dumps(meta, indent=1, sort_keys=True))
    tmp.replace(folder / f"{digest}.npz")
