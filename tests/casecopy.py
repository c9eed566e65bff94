"""Copies of the project for the issues' cases (../shared/cases, read only): every file of the
work tree git does not ignore, copied into a folder of the test's own, then a case's patches
applied with git apply.  Used by tests/test_block_cases.py, tests/test_library_liberty.py,
tests/test_funcsim.py and tests/test_lvs_ports.py."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT.parent / "shared" / "cases"


def case(name: str) -> Path:
    d = CASES / name
    if not d.is_dir():
        raise FileNotFoundError(f"{d}: missing (the issue's case folder, read only, beside the project)")
    return d


def copy_tree(dest: Path, under: str = "") -> Path:
    """Every file of the work tree (or of its folder `under`) git does not ignore (tracked, or new
    and not yet added), copied as it is; dest becomes a git repository of its own, so that git
    apply resolves a patch's paths in the copy."""
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard",
                            *([under] if under else [])], cwd=ROOT, capture_output=True, check=True).stdout
    for rel in (x.decode() for x in files.split(b"\0") if x):
        src = ROOT / rel
        if src.is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / rel)
    subprocess.run(["git", "init", "-q"], cwd=dest, check=True)
    return dest


def apply(dest: Path, patch: Path) -> str | None:
    """git apply the patch in dest: None when it applied, else git's first error line."""
    r = subprocess.run(["git", "apply", str(patch)], cwd=dest, capture_output=True, text=True)
    return None if r.returncode == 0 else (r.stderr.strip().splitlines() or ["git apply failed"])[0]


def base_files(patch: Path) -> dict[str, str]:
    """{path: blob} of the files a patch was written against (its `index <blob>..` lines)."""
    out, path = {}, None
    for line in patch.read_text().splitlines():
        if line.startswith("diff --git a/"):
            path = line.split(" b/", 1)[0][len("diff --git a/"):]
        elif line.startswith("index ") and path:
            out[path] = line.split()[1].split("..")[0]
    return out


def at_base(dest: Path, patch: Path) -> list[str]:
    """Write into the copy, from the project's git history, the version of each file the patch was
    written against; the paths written.  A blob the history does not hold is an error."""
    written = []
    for rel, blob in base_files(patch).items():
        r = subprocess.run(["git", "cat-file", "blob", blob], cwd=ROOT, capture_output=True)
        if r.returncode != 0:
            raise RuntimeError(f"{patch}: {rel} at {blob}, the version it was written against, is not in "
                               f"this repository's history")
        (dest / rel).write_bytes(r.stdout)
        written.append(rel)
    return written


def project_copy(dest: Path, patches: list[Path], base: bool = False) -> Path:
    """The whole work tree copied, then the patches; a patch that does not apply is an error.
    base=True: a patch that does not apply to the work tree is applied to the files it was
    written against (at_base), each named in dest/BASE_FILES."""
    copy_tree(dest)
    for p in patches:
        err = apply(dest, p)
        if err is not None and base:
            written = at_base(dest, p)
            with (dest / "BASE_FILES").open("a") as f:
                f.writelines(f"{rel} {base_files(p)[rel]} {p}\n" for rel in written)
            err = apply(dest, p)
        if err is not None:
            raise RuntimeError(f"{p}: does not apply to this checkout: {err}")
    return dest


def run(cmd: list[str], cwd: Path, log: Path) -> int:
    """A project command in a copy (cwd), its output to log; the copy's own alder is imported
    (no PYTHONPATH from the caller), with a fixed hash seed."""
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    env["PYTHONHASHSEED"] = "0"
    with log.open("w") as f:
        return subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode
