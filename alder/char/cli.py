"""python -m alder.char --cells inv_1 ... --corners ci|full|<name>[,<name>] [--netlist-dir DIR] [-j N] [--out lib/]"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from alder.tools import ToolError, cores

from .common import Settings
from .engine import characterize
from .liberty import MergeError, write
from .common import SimError
from .spec import CELLS_DIR, SpecError, load_cell
from tech.corners import select


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m alder.char", description=__doc__)
    ap.add_argument("--cells", nargs="+", default=["all"],
                    help="cell names without prefix (inv_1 ...) or 'all' (every cells/*/cell.toml)")
    ap.add_argument("--corners", default="ci", help="ci | full | comma-separated corner names")
    ap.add_argument("--netlist-dir", type=Path, default=None,
                    help="directory with extracted alder_sc__<cell>.spice (default: schematic CDL)")
    ap.add_argument("-j", "--jobs", type=int, default=0,
                    help="parallel ngspice processes (default: the cores this process may use)")
    ap.add_argument("--out", type=Path, default=Path("lib"), help="output directory for .lib files")
    ap.add_argument("--grid", type=int, default=7, help="points per table axis (7; e.g. 3 for quick tests)")
    ap.add_argument("--no-cache", action="store_true")
    ap.add_argument("--merge", action="store_true",
                    help="put the cells into the existing files in --out (other cells kept as they are)")
    a = ap.parse_args(argv)
    names = a.cells
    if names == ["all"]:
        names = sorted(p.parent.name for p in CELLS_DIR.glob("*/cell.toml"))
    try:
        cells = [load_cell(n, a.netlist_dir) for n in names]
        corners = select(a.corners)
    except (SpecError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    st = Settings(grid=a.grid, jobs=a.jobs or cores(), cache=not a.no_cache)
    t0 = time.time()

    def write_corner(k, results) -> None:
        p = write(a.out / f"{k.name}.lib", k, results, merge_into=a.merge)
        print(f"wrote {p} ({time.time() - t0:.0f}s)", flush=True)

    try:
        characterize(cells, corners, st, on_corner=write_corner)
    except (SimError, ToolError, MergeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"done in {time.time() - t0:.0f}s")
    return 0
