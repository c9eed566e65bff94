"""Parasitic extraction for characterization: Magic extraction with R and C
(extresist) of the final cell GDS -> build/pex/alder_sc__<cell>.spice.

The netlist keeps the cell's port names; port order is Magic's, so consumers
must bind ports by name (the characterizer does)."""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells as C
from .gds import GDS_DIR
from .tools import magic

PEX_DIR = C.BUILD / "pex"


def extract_rc(cell: C.Cell) -> Path:
    work = PEX_DIR / cell.name
    work.mkdir(parents=True, exist_ok=True)
    out = PEX_DIR / f"{cell.full}.spice"
    tmp = work / f"{cell.full}.spice"
    script = work / "pex.tcl"
    script.write_text(f"""
gds read {GDS_DIR / (cell.full + '.gds')}
load {cell.full}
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
        raise RuntimeError(f"{cell.full}: parasitic extraction wrote no netlist (see {work}/pex.log)")
    tmp.replace(out)
    return out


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
