"""Parasitic extraction for characterization: Magic extraction with R and C
(extresist) of the final cell GDS -> build/pex/alder_sc__<cell>.spice.

The netlist keeps the cell's port names; port order is Magic's, so consumers
must bind ports by name (the characterizer does).

Repeatable, byte for byte (issue 31; bench/repro.py, reports/reproducibility.md).  Magic 8.3
walks hash tables keyed by node addresses: ext2spice writes the capacitors in that order
(EFVisitCaps over efCapHashTable, whose key is the pair of node pointers: extflat/EFvisit.c), and
the sums formed in that order (extresist's split of a node's capacitance over its subnodes) can
round to either side of the last digit written (measured: dfxtp_1's VNB-a_39_66.n4 as 0.31455f or
0.31456f).  With address randomization and the caller's environment every run differed in
order; ngspice's results depend on element order and values in their last digits, and its
adaptive time step turns that into up to 0.4 % of an internal-energy entry, so `make lib` was not
repeatable.  So Magic runs pinned (tools.magic_pinned: `setarch -R`, a fixed environment, a
folder of fixed length, every file named relative to it) and the netlist is written in canonical
order (canonical_netlist), which no longer depends on the order Magic chose."""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells as C
from .gds import GDS_DIR
from .tools import magic_pinned, write_atomic

PEX_DIR = C.BUILD / "pex"


class NetlistError(ValueError):
    """An extracted netlist that canonical_netlist cannot read (the message names the file)."""


def _elements(body: list[tuple[int, str]], source: str) -> tuple[list[list[str]], list[str]]:
    """The element lines of a subcircuit body as token lists (continuation lines joined, an
    inline `$` comment kept as the last token, e.g. Magic's `$ **FLOATING`), and its comment
    lines."""
    out: list[list[str]] = []
    notes: list[str] = []
    for n, line in body:
        code, sep, note = line.partition("$")
        t = code.split()
        if not t:
            if sep or line.strip().startswith("*"):
                notes.append(line.strip())
            continue
        if t[0].startswith("*"):
            notes.append(line.strip())
            continue
        if t[0] == "+":
            if not out:
                raise NetlistError(f"{source}:{n}: continuation line with no element before it")
            prev = out[-1]
            tail = [prev.pop()] if prev[-1].startswith("$") else []
            prev += t[1:] + tail + ([f"$ {note.strip()}"] if sep else [])
        elif t[0][0].upper() in "XRC" and len(t[0]) > 1:
            out.append(t + ([f"$ {note.strip()}"] if sep else []))
        else:
            raise NetlistError(f"{source}:{n}: unexpected line in an extracted subcircuit: {line.strip()[:60]}")
    return out, notes


def canonical_netlist(text: str, source: str = "<netlist>") -> str:
    """The netlist with its elements in one order that depends only on the set of elements:
    devices (X), then resistors (R), then capacitors (C), each group sorted by its terminals and
    values (a resistor's or capacitor's two terminals in sorted order: both are symmetric) and
    renumbered from 0.  Comment lines before the subcircuit and its .subckt/.ends lines are kept;
    comment lines inside it come first, sorted; an element's inline `$` comment stays on its line.
    Any permutation of a netlist's element lines, any renumbering and any terminal swap of an R
    or C gives the same text; a changed node, value or device does not."""
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    ends = [i for i, l in enumerate(lines) if l.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError(f"{source}: expected one .subckt ... .ends, found {len(starts)} .subckt and "
                           f"{len(ends)} .ends lines")
    head, tail = lines[:starts[0] + 1], lines[ends[0]:]
    if any(l.strip() and not l.startswith("*") for l in lines[:starts[0]] + lines[ends[0] + 1:]):
        raise NetlistError(f"{source}: lines other than comments outside the subcircuit")
    body = list(enumerate(lines[starts[0] + 1:ends[0]], starts[0] + 2))
    groups: dict[str, list[tuple[str, ...]]] = {"X": [], "R": [], "C": []}
    elements, notes = _elements(body, source)
    for t in elements:
        kind = t[0][0].upper()
        note = (t.pop(),) if t[-1].startswith("$") else ()
        if kind in "RC":
            if len(t) != 4:
                raise NetlistError(f"{source}: {t[0]}: a {kind} element needs two terminals and a value, "
                                   f"has {len(t) - 1} fields")
            a, b = sorted(t[1:3])
            groups[kind].append((a, b, t[3]) + note)
        else:
            groups[kind].append(tuple(t[1:]) + note)
    out = list(head) + sorted(notes)
    for kind in "XRC":
        out += [f"{kind}{k} " + " ".join(e) for k, e in enumerate(sorted(groups[kind]))]
    return "\n".join(out + tail) + "\n"


# Magic runs in a folder of this exact length, /tmp/alder-pex-XXXXXXXX (tempfile's 8 random
# characters), whatever the checkout's path or TMPDIR: the length of its working directory
# shifts Magic's heap and with it the order of its sums (measured: the same GDS extracted in
# folders of different lengths gave one capacitor of dfxtp_1 as 0.31455f or 0.31456f).
PINNED_DIR = "/tmp"
PINNED_PREFIX = "alder-pex-"


def rc_script(out_name: str) -> str:
    """The project's Magic R+C extraction recipe, every file named relative to Magic's folder:
    cell.gds in, <out_name> out."""
    return f"""
gds read cell.gds
load $cell
select top cell
extract path .
extract do resistance
extract all
ext2sim labels on
ext2sim -p .
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist on
ext2spice -p . -o {out_name}
quit -noprompt
"""


def rc_recipe(gds: Path, cell: str, work: Path, out: Path) -> Path:
    """The project's Magic R+C extraction (rc_script: extresist tolerance 10, ext2spice lvs,
    cthresh 0.01, extresist on) of `cell` from `gds`, run pinned (tools.magic_pinned) in a
    fixed-length folder under /tmp that links the GDS as cell.gds; Magic's files and log are then
    kept in `work`, and the netlist is written in canonical order (canonical_netlist) to `out`
    (through a temporary file and a rename, so `out` appears only complete).  Used for the
    library cells (extract_rc) and for kit cells read in place from the PDK's GDS
    (bench/converters.py)."""
    gds, work, out = (Path(os.path.abspath(x)) for x in (gds, work, out))
    if not gds.is_file():
        raise RuntimeError(f"{gds}: no such GDS file (extraction of {cell})")
    work.mkdir(parents=True, exist_ok=True)
    raw = f"{cell}.spice"
    with tempfile.TemporaryDirectory(prefix=PINNED_PREFIX, dir=PINNED_DIR) as d:
        run = Path(d)
        (run / "cell.gds").symlink_to(gds)
        (run / "pex.tcl").write_text("set cell " + cell + "\n" + rc_script(raw))
        try:
            magic_pinned("pex.tcl", run, work / "pex.log")
        finally:
            for f in run.iterdir():
                if f.name != "cell.gds":
                    shutil.copy(f, work / f.name)
    tmp = work / raw
    if "Creating new cell" in (work / "pex.log").read_text():
        raise RuntimeError(f"{gds}: no cell {cell} in this GDS (Magic created an empty one; see {work}/pex.log)")
    if not tmp.is_file() or ".subckt" not in tmp.read_text():
        raise RuntimeError(f"{cell}: parasitic extraction wrote no netlist (see {work}/pex.log)")
    write_atomic(out, canonical_netlist(tmp.read_text(), str(tmp)))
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
