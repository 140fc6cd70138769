"""The characteriser's levels (architecture, section 10): no module of
jetclock/char imports one above it, none imports inside a function, and the
package's imports have no cycle."""

import ast
import shutil
import subprocess
from pathlib import Path

import pytest

from jetclock.tools import ROOT

CHAR = ROOT / "jetclock" / "char"
CASES = ROOT / "tests" / "cases"

LEVELS = {
    # data of cells and corners, and plain helpers
    "cells": 0, "corners": 0, "parse": 0, "bisect": 0,
    # the ngspice text that every kind shares
    "spice": 1,
    # running a session, reading its figures, the views
    "run": 2, "tables": 2, "liberty": 2, "lookup": 2, "verilog": 2,
    # one module per kind of cell, and the rating and pulse procedures
    "comb": 3, "latch": 3, "rating": 3, "pulse": 3,
    # the session writer
    "session": 4,
    # the commands
    "__init__": 5, "offgrid": 5, "converge": 5,
}


def imports(path: Path) -> tuple[list[str], list[int]]:
    """(package modules imported at the top, lines of imports below the top)."""
    tree = ast.parse(path.read_text(), str(path))
    top = set(id(n) for n in tree.body)
    names, inner = [], []
    for node in ast.walk(tree):
        if not isinstance(node, (ast.Import, ast.ImportFrom)):
            continue
        if id(node) not in top:
            inner.append(node.lineno)
            continue
        if isinstance(node, ast.Import):
            names += [a.name.split(".")[2] for a in node.names
                      if a.name.startswith("jetclock.char.")]
        elif node.level == 1 and node.module:
            names.append(node.module.split(".")[0])
        elif node.level == 1:
            names += [a.name for a in node.names]
        elif node.level == 0 and (node.module or "").startswith("jetclock.char"):
            rest = node.module.split(".")[2:]
            names += rest[:1] or [a.name for a in node.names]
    return names, inner


def problems(folder: Path) -> list[str]:
    found = []
    graph = {}
    for path in sorted(folder.glob("*.py")):
        mod = path.stem
        if mod not in LEVELS:
            found.append(f"{path.name}: no level")
            continue
        names, inner = imports(path)
        found += [f"{path.name}:{n}: an import inside a function or block" for n in inner]
        graph[mod] = names
        for name in names:
            if name not in LEVELS:
                found.append(f"{path.name}: imports {name}, which has no level")
            elif LEVELS[name] > LEVELS[mod]:
                found.append(f"{path.name}: imports {name}, a level above it")
    state = {}

    def visit(m, trail):
        if state.get(m) == "done":
            return
        if state.get(m) == "open":
            found.append("an import cycle: " + " -> ".join(trail[trail.index(m):] + [m]))
            return
        state[m] = "open"
        for n in graph.get(m, []):
            visit(n, trail + [m])
        state[m] = "done"
    for m in graph:
        visit(m, [])
    return found


def test_the_characteriser_keeps_its_levels():
    assert problems(CHAR) == []


def test_every_level_names_a_module():
    assert sorted(LEVELS) == sorted(p.stem for p in CHAR.glob("*.py"))


def planted(tmp_path: Path, patch: str) -> Path:
    copy = tmp_path / "jetclock" / "char"
    shutil.copytree(CHAR, copy, ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["git", "apply", "--unsafe-paths", f"--directory={tmp_path}",
                        str(CASES / patch)], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return copy


@pytest.mark.parametrize("patch, says", [
    ("char_upward_import.patch", "spice.py: imports session, a level above it"),
    ("char_inner_import.patch", "tables.py:"),
    ("char_cycle.patch", "an import cycle"),
])
def test_a_planted_import_fails(tmp_path, patch, says):
    found = problems(planted(tmp_path, patch))
    assert any(says in f for f in found), found


def test_a_module_without_a_level_fails(tmp_path):
    copy = tmp_path / "char"
    shutil.copytree(CHAR, copy, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "gate.py").write_text("from .spice import header\n")
    assert problems(copy) == ["gate.py: no level"]


def test_a_garbled_module_fails(tmp_path):
    copy = tmp_path / "char"
    shutil.copytree(CHAR, copy, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "spice.py").write_text("def header(:\n")
    with pytest.raises(SyntaxError):
        problems(copy)
