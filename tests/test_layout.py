"""Stage layout of the package"""

import ast
import builtins
import shutil
import symtable
from pathlib import Path

import pytest

from conftest import ROOT

PACKAGE = ROOT / "src" / "odpad_ivwatch"

# the stages in the order of the layout table; a module imports from its own stage or an earlier one
STAGES = ("kit", "spice", "ibis", "liberty", "extract", "verify", "regress", "report")
TOP = ("cli", "__main__", "__init__")

# the file formats import no simulation module
BARRED = {"ibis": {"spice"}, "liberty": {"spice"}}


class LayoutError(Exception):
    pass


def module_name(path, package):
    parts = path.relative_to(package).with_suffix("").parts
    return ".".join(part for part in parts if part != "__init__") or "__init__"


def stage_of(name):
    first = name.split(".")[0]
    if first in STAGES:
        return first
    if name in TOP:
        return None
    raise LayoutError(f"module {name} stands in no stage folder")


def imported(path, package, modules):
    """Every module of the package that a file imports, at the top or inside a function."""
    name = module_name(path, package)
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as error:
        raise LayoutError(f"{path.relative_to(package)} does not parse: {error}") from None
    is_package = path.name == "__init__.py"
    parent = name.split(".") if is_package and name != "__init__" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.startswith("odpad_ivwatch."):
                    found.add(alias.name.removeprefix("odpad_ivwatch."))
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level - 1 > len(parent):
                    raise LayoutError(f"{name} imports from above the package")
                base = parent[:len(parent) - node.level + 1]
            elif node.module and node.module.split(".")[0] == "odpad_ivwatch":
                base = node.module.split(".")[1:]
                node = ast.ImportFrom(module=None, names=node.names, level=0)
            else:
                continue
            target = base + (node.module.split(".") if node.module else [])
            for alias in node.names:
                whole = ".".join(target + [alias.name])
                found.add(whole if whole in modules else ".".join(target))
    return name, {module for module in found if module}


def walk(package):
    """Imports that run against the layout: from a later stage, barred, or in a circle."""
    package = Path(package)
    if not package.is_dir():
        raise LayoutError(f"no package at {package}")
    files = sorted(package.rglob("*.py"))
    modules = {module_name(path, package) for path in files}
    graph = {}
    for path in files:
        name, targets = imported(path, package, modules)
        unknown = sorted(target for target in targets if target not in modules)
        if unknown:
            raise LayoutError(f"{name} imports {', '.join(unknown)}, which the package does not hold")
        graph[name] = targets

    faults = []
    for name, targets in sorted(graph.items()):
        stage = stage_of(name)
        for target in sorted(targets):
            other = stage_of(target)
            if stage is None or other is None:
                if other is None and stage is not None:
                    faults.append(f"{name} imports {target}, the command line")
                continue
            if STAGES.index(other) > STAGES.index(stage):
                faults.append(f"{name} imports {target} from the later stage {other}/")
            elif other in BARRED.get(stage, ()):
                faults.append(f"{name} imports {target}, and {stage}/ imports nothing of {other}/")

    # circles, by a depth-first search from every module
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                circle = trail[trail.index(target):] + [target]
                faults.append(f"import circle: {' -> '.join(circle)}")
            elif target not in state:
                visit(target, trail + [target])
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name, [name])
    return faults


def undefined_names(package):
    """Names that a module reads but neither defines, imports nor finds among the builtins.

    A name that a move carried to another module and that its old readers still use shows here,
    in a function that no test runs as well as in one that every test runs.
    """
    known = set(dir(builtins)) | {"__file__", "__name__"}
    found = []
    for path in sorted(Path(package).rglob("*.py")):
        module = symtable.symtable(path.read_text(), str(path), "exec")
        defined = {symbol.get_name() for symbol in module.get_symbols()
                   if symbol.is_assigned() or symbol.is_imported() or symbol.is_namespace()}

        def visit(table):
            for child in table.get_children():
                for symbol in child.get_symbols():
                    name = symbol.get_name()
                    if symbol.is_global() and not symbol.is_declared_global() and name not in defined | known:
                        found.append(f"{path.relative_to(package)}: {child.get_name()} reads {name}")
                visit(child)

        visit(module)
        found += [f"{path.relative_to(package)}: reads {symbol.get_name()}" for symbol in module.get_symbols()
                  if symbol.is_referenced() and symbol.get_name() not in defined | known]
    return found


def stage_faults(package):
    """The faults of a walk other than the circles that an upward import also closes."""
    return [fault for fault in walk(package) if not fault.startswith("import circle:")]


def planted(tmp_path, relative, line):
    """A copy of the package with one line added at the end of one module."""
    copy = tmp_path / "odpad_ivwatch"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    target = copy / relative
    target.write_text(target.read_text() + line + "\n")
    return copy


def test_package_follows_the_layout():
    print("walking the imports of every module of the package")
    assert walk(PACKAGE) == []


def test_every_name_is_defined():
    print("looking for names that a module reads and nothing defines")
    assert undefined_names(PACKAGE) == []


def test_name_left_behind_fails(tmp_path):
    print("planting a function that reads a name its module does not import")
    copy = planted(tmp_path, "verify/vt_check.py", "def later(pad):\n    return vt_settings.read_loads(pad)")
    assert undefined_names(copy) == ["verify/vt_check.py: later reads vt_settings"]


def test_kit_importing_extract_fails(tmp_path):
    print("planting an import of extract/ into kit/, one stage past the rule")
    copy = planted(tmp_path, "kit/kits.py", "from ..extract import sweep  # noqa")
    assert stage_faults(copy) == ["kit.kits imports extract.sweep from the later stage extract/"]


def test_import_inside_a_function_counts(tmp_path):
    print("planting a function-level import of verify/ into extract/")
    copy = planted(tmp_path, "extract/ramp.py", "def later():\n    from ..verify import playback  # noqa")
    assert stage_faults(copy) == ["extract.ramp imports verify.playback from the later stage verify/"]


def test_earlier_stage_and_absolute_imports(tmp_path):
    print("an import of an earlier stage passes, an absolute one of a later stage fails")
    copy = planted(tmp_path, "report/plots.py", "from ..kit import corners  # noqa")
    assert walk(copy) == []
    copy = planted(tmp_path / "second", "spice/cache.py", "import odpad_ivwatch.verify.playback  # noqa")
    assert stage_faults(copy) == ["spice.cache imports verify.playback from the later stage verify/"]


def test_file_format_imports_no_simulation(tmp_path):
    print("planting an import of spice/ into ibis/")
    copy = planted(tmp_path, "ibis/write.py", "from ..spice import deck  # noqa")
    assert stage_faults(copy) == ["ibis.write imports spice.deck, and ibis/ imports nothing of spice/"]


def test_circle_in_one_stage_fails(tmp_path):
    print("planting a circle between two modules of extract/")
    copy = planted(tmp_path, "extract/sweep.py", "from . import subtract  # noqa")
    faults = walk(copy)
    assert any(fault.startswith("import circle:") and "extract.sweep" in fault and "extract.subtract" in fault
               for fault in faults), faults


def test_garbled_or_missing_package_fails(tmp_path):
    print("a module that does not parse, an unknown module and a missing package")
    copy = planted(tmp_path, "kit/corners.py", "def broken(:")
    with pytest.raises(LayoutError, match="kit/corners.py does not parse"):
        walk(copy)
    copy = planted(tmp_path / "second", "verify/timestep.py", "from ..extract import nothing_here  # noqa")
    assert walk(copy) == []
    copy = planted(tmp_path / "third", "verify/timestep.py", "from ..nowhere import thing  # noqa")
    with pytest.raises(LayoutError, match="nowhere"):
        walk(copy)
    copy = planted(tmp_path / "fourth", "report/perf.py", "from ..extract.missing import thing  # noqa")
    with pytest.raises(LayoutError, match="extract.missing"):
        walk(copy)
    with pytest.raises(LayoutError, match="no package"):
        walk(tmp_path / "absent")
