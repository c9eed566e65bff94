"""Layering (issue 12, item 4): the library flow (alder/) does not depend on the explorations.

design/ (sizing studies) and bench/ (measurements, comparisons) may import alder; nothing
under alder/ may import design or bench, at module level or inside a function, by an
import statement or by importlib.import_module / __import__ with a literal name.
Read with the ast module, nothing is imported. The checker is shown to catch a damaged copy.
"""
from __future__ import annotations

import ast
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FORBIDDEN = ("design", "bench")      # top-level packages alder/ must not import


def _package(rel: Path) -> list[str]:
    """The package a module file belongs to: alder/char/seq.py -> [alder, char];
    alder/char/__init__.py -> [alder, char]."""
    return list(rel.parent.parts)


def _imported(tree: ast.AST, pkg: list[str]):
    """(line, absolute module name) for every import in the file, wherever it is."""
    for n in ast.walk(tree):
        if isinstance(n, ast.Import):
            for a in n.names:
                yield n.lineno, a.name
        elif isinstance(n, ast.ImportFrom):
            if n.level == 0:
                yield n.lineno, n.module or ""
                continue
            if n.level - 1 >= len(pkg):     # relative import above the top package
                yield n.lineno, (f"<above {'.'.join(pkg)}> {'.' * n.level}{n.module or ''} import "
                                 + ", ".join(a.name for a in n.names))
                continue
            base = pkg[:len(pkg) - (n.level - 1)]
            mods = [n.module] if n.module else [a.name for a in n.names]
            for m in mods:
                yield n.lineno, ".".join(base + [m])
        elif isinstance(n, ast.Call) and n.args and isinstance(n.args[0], ast.Constant) \
                and isinstance(n.args[0].value, str):
            f = n.func
            name = f.attr if isinstance(f, ast.Attribute) else f.id if isinstance(f, ast.Name) else ""
            if name in ("import_module", "__import__"):
                yield n.lineno, n.args[0].value


def scanned_files(root: Path, package: str = "alder") -> list[Path]:
    return sorted(p for p in (root / package).rglob("*.py") if "__pycache__" not in p.parts)


def forbidden_imports(root: Path, package: str = "alder", forbidden=FORBIDDEN) -> list[str]:
    """`path:line: module` for every import of a forbidden top-level package by a file under
    root/package."""
    bad = []
    for p in scanned_files(root, package):
        rel = p.relative_to(root)
        tree = ast.parse(p.read_text(), filename=str(rel))
        for line, mod in sorted(_imported(tree, _package(rel))):
            top = mod.split(".")[0]
            if top in forbidden or mod.startswith("<above"):
                bad.append(f"{rel}:{line}: {mod}")
    return bad


def test_alder_imports_no_design_or_bench():
    files = scanned_files(ROOT)
    assert len(files) > 20, f"only {len(files)} files under alder/: the walk is broken"
    bad = forbidden_imports(ROOT)
    assert not bad, "alder/ (the flow) imports an exploration:\n" + "\n".join(bad)


def test_checker_flags_imports_in_a_tmp_tree(tmp_path):
    """Every form of the forbidden import is flagged; alder's own sub-packages that happen to
    be called bench or design (alder.x.bench) are not."""
    files = {
        "alder/__init__.py": "",
        "alder/ok.py": "import os\nfrom alder import tools\nfrom . import cells\n",
        "alder/sub/__init__.py": "",
        "alder/sub/bench.py": "X = 1\n",
        "alder/sub/design.py": "X = 1\n",
        "alder/sub/own.py": "from . import bench\nfrom .design import X\nimport alder.sub.bench\n",
        "alder/sub/bad.py": (
            "import design.lsdesign.bench\n"                    # 1
            "from design.lsdesign import topo\n"                # 2
            "def f():\n"                                        # 3
            "    from bench import ls_kit_compare\n"            # 4
            "    import importlib\n"                            # 5
            "    return importlib.import_module('design.lsdesign.accept')\n"   # 6
            "import bench.seq_compare as sc\n"                  # 7
            "from ... import design\n"                          # 8
        ),
    }
    for rel, text in files.items():
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text(text)
    bad = forbidden_imports(tmp_path)
    assert bad == ["alder/sub/bad.py:1: design.lsdesign.bench",
                   "alder/sub/bad.py:2: design.lsdesign",
                   "alder/sub/bad.py:4: bench",
                   "alder/sub/bad.py:6: design.lsdesign.accept",
                   "alder/sub/bad.py:7: bench.seq_compare",
                   "alder/sub/bad.py:8: <above alder.sub> ... import design"], bad


def test_checker_flags_a_damaged_copy_of_alder(tmp_path):
    """A copy of the real alder/ is clean; one function-local import of design added to one
    of its modules is flagged, with its file and line."""
    shutil.copytree(ROOT / "alder", tmp_path / "alder",
                    ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    assert forbidden_imports(tmp_path) == []
    victim = tmp_path / "alder" / "char" / "engine.py"
    lines = victim.read_text().splitlines()
    victim.write_text("\n".join(lines) + "\n\ndef _damaged():\n    from design.lsdesign import bench\n"
                      "    return bench\n")
    assert forbidden_imports(tmp_path) == [f"alder/char/engine.py:{len(lines) + 3}: design.lsdesign"]


# ---- alder/char: layers, no import circle (issue 13, item 5) --------------------------------
# Each module of alder.char may import (at module level or inside a function) only modules of
# a lower layer: spec and runner know no other char module; common builds on spec; comb, seq,
# liberty and compare sit on common/spec; engine drives them; cli is the command line.
CHAR_LAYERS = {"__init__": 0, "spec": 0, "runner": 0, "common": 1, "comb": 2, "seq": 2, "liberty": 2,
               "compare": 2, "engine": 3, "cli": 4, "__main__": 5}


def char_imports(root: Path) -> dict[str, set[str]]:
    """{module: the alder.char modules it imports anywhere} for root/alder/char/*.py."""
    out = {}
    for p in sorted((root / "alder" / "char").glob("*.py")):
        rel = p.relative_to(root)
        tree = ast.parse(p.read_text())
        mods = {m.split(".")[2] for _, m in _imported(tree, _package(rel))
                if m.startswith("alder.char.") and len(m.split(".")) > 2}
        # `from alder.char import seq` names the module in its imported names
        mods |= {a.name for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) and n.level == 0
                 and n.module == "alder.char" for a in n.names}
        out[p.stem] = mods - {p.stem}
    return out


def char_layer_violations(root: Path) -> list[str]:
    """`a -> b` for every import of a module at the same or a higher layer (a circle needs one),
    and `a: no layer` for a module missing from CHAR_LAYERS."""
    bad = []
    for mod, deps in char_imports(root).items():
        if mod not in CHAR_LAYERS:
            bad.append(f"{mod}: no layer")
            continue
        bad += [f"{mod} -> {d}" for d in sorted(deps) if CHAR_LAYERS.get(d, 99) >= CHAR_LAYERS[mod]]
    return bad


def test_char_modules_import_only_lower_layers():
    graph = char_imports(ROOT)
    assert {"engine", "seq", "comb", "liberty", "runner"} <= set(graph), graph
    assert graph["engine"] >= {"comb", "seq", "runner"}, graph["engine"]     # the walk sees imports
    assert char_layer_violations(ROOT) == []
    assert not graph["liberty"] & {"seq", "comb", "engine", "runner"}
    assert not graph["runner"], graph["runner"]


def test_char_layer_check_flags_a_damaged_copy(tmp_path):
    """A copy of alder/ is clean; seq.py importing the engine inside a function (the old
    circle engine <-> seq) is flagged, and so is liberty.py importing seq."""
    shutil.copytree(ROOT / "alder", tmp_path / "alder",
                    ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    assert char_layer_violations(tmp_path) == []
    seq = tmp_path / "alder" / "char" / "seq.py"
    seq.write_text(seq.read_text() + "\n\ndef _damaged():\n    from .engine import run_job\n    return run_job\n")
    assert char_layer_violations(tmp_path) == ["seq -> engine"]
    lib = tmp_path / "alder" / "char" / "liberty.py"
    lib.write_text(lib.read_text() + "\nfrom alder.char import seq as _s\n")
    assert sorted(char_layer_violations(tmp_path)) == ["liberty -> seq", "seq -> engine"]
