# Package layout
import ast
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "cinch_tone"
STAGES = ("model", "kits", "cells", "sizing", "characterise")

# Allow imports downwards only
ALLOWED = {
    "top": {"top"},
    "model": {"top", "model"},
    "kits": {"top", "kits"},
    "cells": {"top", "model", "kits", "cells"},
    "sizing": {"top", "model", "kits", "cells", "sizing"},
    "characterise": {"top", "model", "kits", "cells", "sizing", "characterise"},
    "command": {"top", "model", "kits", "cells", "sizing", "characterise"},
}
COMMAND_LINE = "cinch_tone.cli"
SIZE_COMMAND = "cinch_tone.sizing.size"


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def stage(name):
    if name == COMMAND_LINE:
        return "command"
    parts = name.split(".")
    return parts[1] if len(parts) > 2 and parts[1] in STAGES else "top"


def imported(path, modules):
    # Collect every cinch_tone import, also inside functions
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name.startswith("cinch_tone"))
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("cinch_tone"):
            for alias in node.names:
                candidate = f"{node.module}.{alias.name}"
                found.add(candidate if candidate in modules else node.module)
    return found - {"cinch_tone"} - {f"cinch_tone.{name}" for name in STAGES}


def graph():
    paths = {module_name(path): path for path in PACKAGE.rglob("*.py")}
    return {name: imported(path, paths) for name, path in paths.items()}


def cycle(edges):
    # Search depth first for a back edge
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(edges.get(name, ())):
            if state.get(target) == "open":
                return trail + [name, target]
            if target not in state:
                found = visit(target, trail + [name])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [])
            if found:
                return found
    return None


def test_every_import_runs_downwards():
    edges = graph()
    print(f"package: {len(edges)} modules")
    wrong = [f"{name} ({stage(name)}) imports {target} ({stage(target)})"
             for name, targets in sorted(edges.items()) for target in sorted(targets)
             if stage(target) not in ALLOWED[stage(name)]]
    assert not wrong, "\n".join(wrong)


def test_nothing_imports_the_size_command():
    users = [name for name, targets in graph().items() if SIZE_COMMAND in targets]
    assert not users, f"{', '.join(users)} import {SIZE_COMMAND}"


def test_no_import_circle():
    found = cycle(graph())
    assert found is None, " -> ".join(found)


def test_every_import_names_a_module_of_the_package():
    edges = graph()
    missing = sorted({target for targets in edges.values() for target in targets} - set(edges))
    assert not missing, f"imported but not in the package: {', '.join(missing)}"


def test_package_files_hold_no_code():
    for path in sorted(PACKAGE.rglob("__init__.py")):
        body = ast.parse(path.read_text()).body
        assert not body, f"{path.relative_to(ROOT)} holds code"


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"c"}, "c": set()}, None),
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"b": {"a"}, "a": {"b"}}, ["a", "b", "a"]),
    ({"a": {"b", "c"}, "b": set(), "c": {"c"}}, ["a", "c", "c"]),
])
def test_cycle_search(edges, expected):
    assert cycle(edges) == expected


@pytest.mark.parametrize("name, expected", [
    ("cinch_tone.cli", "command"),
    ("cinch_tone.design", "top"),
    ("cinch_tone.kits.ngspice", "kits"),
    ("cinch_tone.sizing.size", "sizing"),
    ("cinch_tone.kits", "top"),
])
def test_stage_names(name, expected):
    assert stage(name) == expected
