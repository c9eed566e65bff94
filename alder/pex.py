"""Parasitic extraction for characterization: Magic extraction with R and C
(extresist) of the final cell GDS -> build/pex/alder_sc__<cell>.spice.

The netlist keeps the cell's port names; port order is Magic's, so consumers
must bind ports by name (the characterizer does)."""
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells as C
from .gds import GDS_DIR
from .tools import magic

PEX_DIR = C.BUILD / "pex"


def rc_recipe(gds: Path, cell: str, work: Path, out: Path) -> Path:
    """The project's Magic R+C extraction recipe: read `gds`, extract `cell` with
    resistance (extresist tolerance 10, ext2spice lvs, cthresh 0.01, extresist on) in the
    folder `work`, and move the netlist to `out` (written first as work/<cell>.spice, so
    `out` appears only complete).  Used for the library cells (extract_rc) and for kit
    cells read in place from the PDK's GDS (bench/converters.py)."""
    # absolute (Magic runs in `work`); abspath leaves an absolute path as it is
    gds, work, out = (Path(os.path.abspath(x)) for x in (gds, work, out))
    work.mkdir(parents=True, exist_ok=True)
    tmp = work / f"{cell}.spice"
    script = work / "pex.tcl"
    script.write_text(f"""
gds read {gds}
load {cell}
select top cell
extract path {work}
extract do resistance
extract all
ext2sim labels on
ext2sim -p {work}
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist on
ext2spice -p {work} -o {tmp}
quit -noprompt
""")
    magic(script, work, work / "pex.log")
    if not tmp.is_file() or ".subckt" not in tmp.read_text():
        raise RuntimeError(f"{cell}: parasitic extraction wrote no netlist (see {work}/pex.log)")
    tmp.replace(out)
    return out


def extract_rc(cell: C.Cell) -> Path:
    return rc_recipe(GDS_DIR / (cell.full + ".gds"), cell.full, PEX_DIR / cell.name,
                     PEX_DIR / f"{cell.full}.spice")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="RC extraction of cell layouts (build/pex/).")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args(argv)
    cl = [C.load_cell(n) for n in a.cells] if a.cells else [c for c in C.layout_cells() if not c.physical_only]
    with ThreadPoolExecutor(a.j) as ex:
        for p in ex.map(extract_rc, cl):
            print(f"pex  {p.relative_to(C.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
