"""Reproducibility of the Liberty: where a repeated build could differ, measured.

    .venv/bin/python bench/repro.py [-j N] [--runs K] [--corner NAME] [--cells c1 c2 ...]

Writes reports/reproducibility.md (issue 31).  Three measurements, each from build/gds (run
`make pex` first):

1. Magic's R+C extraction (alder.pex's recipe, rc_script) of every characterizable cell, K
   times in each of two ways: "unpinned" (plain `magic` with the caller's environment and
   address randomization, in folders of K different path lengths: how the flow ran before
   issue 31) and "pinned" (alder.pex.rc_recipe: `setarch -R`, a fixed environment, a folder of
   fixed length).  Per way: cells whose raw netlist differs between runs, cells whose capacitor
   order differs, and capacitor values that differ once the netlists are put in canonical order
   (alder.pex.canonical_netlist).
2. What the characterizer makes of such differences: the chosen cells characterized at one
   corner (alder.char, 7 x 7 tables, cache off, in build/bench_repro/) from the canonical
   netlist, from the same netlist with its capacitor lines in reverse order, and from it with
   one capacitor one unit larger in the last digit Magic writes (+1e-5 fF, the size of the
   extraction's value noise); each compared number by number with the first (alder.char.compare).
3. The canonical run against the committed lib/ file of that corner (numbers not equal as
   written).
A benchmark, not a test: nothing here passes or fails CI (tests/test_reproducible.py does).
"""
from __future__ import annotations

import argparse
import itertools
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import cells, pex  # noqa: E402
from alder.char.common import Settings  # noqa: E402
from alder.char.compare import compare_files  # noqa: E402
from alder.char.engine import characterize  # noqa: E402
from alder.char.liberty import write  # noqa: E402
from alder.char.spec import load_cell  # noqa: E402
from alder.gds import GDS_DIR  # noqa: E402
from alder.tools import cores, magic, write_atomic  # noqa: E402
from tech.corners import select  # noqa: E402

OUT = ROOT / "build" / "bench_repro"
REPORT = ROOT / "reports" / "reproducibility.md"
DEFAULT_CELLS = ["inv_4", "lsnand2_1", "lssdfxtp_1"]
DEFAULT_CORNER = "alder_sc__tt_027C_1v80_lv0v90"
_CAP = re.compile(r"^C\S+ (\S+) (\S+) (\S+)$")


def unpinned(cell: cells.Cell, k: int, base: Path) -> str:
    """The recipe as the flow ran it before issue 31: plain magic, the caller's environment,
    address randomization on, a folder whose path length depends on k."""
    run = base / f"u{k}{'x' * (3 * k)}" / cell.name
    run.mkdir(parents=True)
    (run / "cell.gds").symlink_to((GDS_DIR / f"{cell.full}.gds").resolve())
    (run / "pex.tcl").write_text(f"set cell {cell.full}\n" + pex.rc_script("raw.spice"))
    magic(run / "pex.tcl", run, run / "pex.log")
    return (run / "raw.spice").read_text()


def pinned(cell: cells.Cell, k: int, base: Path) -> str:
    work = base / f"p{k}" / cell.name
    pex.rc_recipe(GDS_DIR / f"{cell.full}.gds", cell.full, work, base / f"p{k}" / f"{cell.full}.spice")
    return (work / f"{cell.full}.spice").read_text()


def caps(text: str) -> list[tuple[str, str, str]]:
    return [m.groups() for m in map(_CAP.match, text.splitlines()) if m]


def extraction(runs: int, jobs: int, base: Path) -> tuple[list[str], dict]:
    cl = [c for c in cells.layout_cells() if not c.physical_only]
    L, summary = [], {}
    for way, fn in (("unpinned", unpinned), ("pinned", pinned)):
        with ThreadPoolExecutor(jobs) as ex:
            texts = list(ex.map(lambda a: fn(a[1], a[0], base / way), itertools.product(range(runs), cl)))
        by: dict[str, list[str]] = {}
        for (k, c), t in zip(itertools.product(range(runs), cl), texts):
            by.setdefault(c.name, []).append(t)
        raw_diff = [n for n, ts in by.items() if len(set(ts)) > 1]
        order_diff = [n for n, ts in by.items() if len({tuple((a, b) for a, b, _ in caps(t)) for t in ts}) > 1]
        values = []
        for n, ts in by.items():
            canon = [caps(pex.canonical_netlist(t, n)) for t in ts]
            for row in zip(*canon):
                if len(set(row)) > 1:
                    values.append(f"{n}: {row[0][0]}-{row[0][1]} " + " / ".join(sorted({r[2] for r in row})))
        ncap = sum(len(caps(ts[0])) for ts in by.values())
        summary[way] = (raw_diff, order_diff, values)
        L += [f"- **{way}**, {runs} runs of {len(cl)} cells ({ncap} capacitors a run): raw netlist "
              f"not byte-identical in {len(raw_diff)} cells; capacitor order differs in {len(order_diff)} "
              f"cells; after canonical ordering {len(values)} capacitor values differ"
              + (": " + "; ".join(values) if values else ".")]
    return L, summary


def perturbed(text: str, how: str) -> str:
    """The netlist with its capacitor lines reversed (order), or its largest capacitor to VNB one
    unit larger in the last digit Magic writes (digit: +1e-5 fF, the size of the value noise)."""
    lines = text.splitlines()
    ci = [i for i, l in enumerate(lines) if _CAP.match(l)]
    if how == "order":
        rev = [lines[i] for i in reversed(ci)]
        for i, l in zip(ci, rev):
            lines[i] = l
    else:
        vnb = [i for i in ci if "VNB" in lines[i].split()[1:3]]
        i = max(vnb, key=lambda i: float(lines[i].split()[3].rstrip("f")))
        name, a, b, v = lines[i].split()
        x = float(v.rstrip("f"))
        lines[i] = f"{name} {a} {b} " + f"{x + 1e-5:.5f}".rstrip("0").rstrip(".") + "f"
    return "\n".join(lines) + "\n"


def characterization(names: list[str], corner: str, jobs: int) -> list[str]:
    k = select(corner)
    libs = {}
    for variant in ("canonical", "order", "digit"):
        nd = OUT / variant / "pex"
        nd.mkdir(parents=True, exist_ok=True)
        for n in names:
            src = (pex.PEX_DIR / f"alder_sc__{n}.spice").read_text()
            (nd / f"alder_sc__{n}.spice").write_text(src if variant == "canonical" else perturbed(src, variant))
        st = Settings(jobs=jobs, cache=False, build=OUT / variant / "char")
        t0 = time.time()
        res = characterize([load_cell(n, nd) for n in names], k, st, log=lambda *_: None)
        libs[variant] = write(OUT / variant / f"{k[0].name}.lib", k[0], res[k[0].name])
        print(f"{variant}: {time.time() - t0:.0f} s", flush=True)
    full = [f"alder_sc__{n}" for n in names]
    L = [f"Cells {', '.join(names)} at {corner}, 7 x 7 tables, cache off, each compared with the "
         "canonical run (numbers not equal as written, per quantity; largest relative difference):", "",
         "| netlist | numbers compared | quantity: count, largest difference |", "|---|---|---|"]
    for variant, what in (("order", "capacitor lines reversed"), ("digit", "one capacitor +1e-5 fF (its last written digit)")):
        r = compare_files(libs[variant], libs["canonical"], full)
        ch = "; ".join(f"{q}: {c}, {rel:.3%} ({at})" for q, (c, rel, at) in sorted(r.changed.items())) or "none"
        L.append(f"| {what} | {r.compared} | {ch} |")
    committed = ROOT / "lib" / f"{k[0].name}.lib"
    r = compare_files(libs["canonical"], committed, full)
    ch = "; ".join(f"{q}: {c}, {rel:.3%}" for q, (c, rel, at) in sorted(r.changed.items())) or "none"
    L += ["", f"The canonical run against the committed {committed.relative_to(ROOT)} (these cells): "
          f"{r.compared} numbers, not equal as written: {ch}."]
    return L


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-j", type=int, default=cores())
    ap.add_argument("--runs", type=int, default=4)
    ap.add_argument("--corner", default=DEFAULT_CORNER)
    ap.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    a = ap.parse_args(argv)
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    with tempfile.TemporaryDirectory(prefix="alder-repro-") as d:
        ext, _ = extraction(a.runs, a.j, Path(d))
    ch = characterization(a.cells, a.corner, a.j)
    text = "\n".join([
        "# Reproducibility of the extraction and the Liberty", "",
        f"Generated by `bench/repro.py -j {a.j} --runs {a.runs}` (issue 31) from build/gds; netlists: Magic "
        "R+C extraction (alder.pex recipe) of the final GDS. What a repeated build can change, measured; "
        "the checks CI runs are tests/test_reproducible.py (extraction) and "
        "tests/test_library_liberty.py test_fresh_ci_build_equals_the_committed_file (Liberty).", "",
        "## 1. Extraction repeated", "", *ext, "",
        "Magic walks hash tables keyed by node addresses (ext2spice: EFVisitCaps over efCapHashTable, "
        "extflat/EFvisit.c), so unpinned runs write the capacitors in another order each time, and the "
        "sums it forms in that order (extresist's node capacitance split over the subnodes) can land "
        "on the other side of the last written digit (1e-5 fF). alder.pex therefore runs Magic pinned and writes "
        "the netlist in canonical order.", "",
        "## 2. What the characterizer makes of it", "", *ch, "",
    ])
    write_atomic(REPORT, text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
