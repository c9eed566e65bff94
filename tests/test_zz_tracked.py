"""Tests write nothing tracked (issue 11, item 5).

pytest imports every test module while it collects, before the first test runs, so the
snapshot below is taken before any test: the content hash and modification time of every
file `git ls-files` lists, and the set of untracked files git does not ignore. This module's name sorts last
in tests/, so its test runs after all the others of a full run and compares. Hashes, not
`git diff`: a developer's uncommitted edits are part of the snapshot, not a failure.
"""
from __future__ import annotations

import hashlib
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _git(*args: str) -> list[str]:
    from alder.tools import require
    require("git")
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True)
    if r.returncode != 0:
        raise RuntimeError(f"{ROOT}: git {' '.join(args)} failed: "
                           + r.stderr.decode(errors="replace").strip().replace("\n", " "))
    return [x.decode() for x in r.stdout.split(b"\0") if x]


def _digest(p: Path) -> str:
    """Content hash and modification time: a rewrite with the same text is a write too."""
    if p.is_symlink():
        return "link:" + os.readlink(p)
    if p.is_dir():                  # a submodule
        return "dir"
    if not p.exists():
        return "missing"
    return f"{hashlib.sha256(p.read_bytes()).hexdigest()} mtime_ns={p.stat().st_mtime_ns}"


def tracked_hashes() -> dict[str, str]:
    return {f: _digest(ROOT / f) for f in _git("ls-files", "-z")}


def untracked() -> set[str]:
    return set(_git("ls-files", "-z", "--others", "--exclude-standard"))


BEFORE = tracked_hashes()                 # at collection: before any test has run
UNTRACKED_BEFORE = untracked()


def test_no_tracked_file_changed_and_none_added_by_the_tests():
    assert BEFORE, f"{ROOT}: git ls-files lists no file"
    after = tracked_hashes()
    changed = sorted(f for f in BEFORE if after.get(f) != BEFORE[f])
    assert not changed, "tests wrote tracked files: " + ", ".join(changed)
    new = sorted(untracked() - UNTRACKED_BEFORE)
    assert not new, "tests wrote files outside the ignored folders (add them to build/ or .gitignore): " \
        + ", ".join(new)
