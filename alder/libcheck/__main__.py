"""python -m alder.libcheck: see alder/libcheck/__init__.py.  Exit 0 when every entry agrees,
1 when one does not, 2 on bad input (one line naming the file and the problem)."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .libread import LibReadError, read
from .run import NETLISTS, check


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m alder.libcheck",
                                 description="Re-simulate every cell of Liberty files with decks of its own and "
                                             "compare every entry type.")
    ap.add_argument("libs", nargs="+", type=Path)
    ap.add_argument("--cells", default="", help="comma-separated cell names (alder_sc__ prefix optional)")
    ap.add_argument("--only", default="", help="comma-separated entry kinds (cell_rise, setup_rising, ...)")
    ap.add_argument("--netlist-dir", type=Path, default=NETLISTS)
    ap.add_argument("-j", "--jobs", type=int, default=0, help="ngspice processes (0: the cores this process may use)")
    ap.add_argument("--report", type=Path, help="write every finding to this Markdown file")
    ap.add_argument("--quiet", action="store_true", help="print only failures and the summaries")
    a = ap.parse_args(argv)
    cells = {c if c.startswith("alder_sc__") else "alder_sc__" + c for c in a.cells.split(",") if c} or None
    only = {k for k in a.only.split(",") if k} or None
    try:
        libs = [read(p) for p in a.libs]
        results = check(libs, cells, only, a.netlist_dir, jobs=a.jobs)
    except (LibReadError, ValueError, RuntimeError) as exc:
        print(f"alder.libcheck: {exc}", file=sys.stderr)
        return 2
    nfail = ntot = 0
    rows = []
    for lib, cell, found, secs in results:
        print(f"alder.libcheck: {lib.path.name}: {cell.name}: {len(found)} entries, "
              f"{sum(not f.ok for f in found)} failed, {secs:.1f} s")
        for f in found:
            ntot += 1
            nfail += not f.ok
            if not f.ok or not a.quiet:
                print(f"alder.libcheck: {lib.path.name}: {f.line()}")
            rows.append((lib.path.name, f))
    if a.report:
        write_report(a.report, rows, a.netlist_dir)
    print(f"alder.libcheck: {ntot} entries compared in {len(results)} cell(s) of {len(libs)} file(s): {nfail} failed")
    return 1 if nfail else 0


def kind(f) -> str:
    """The entry type of a finding (the report's rows)."""
    e = f.entry
    tok = e.split()
    if e.startswith("leakage_power when"):
        return "leakage_power"
    if "internal_power" in e:
        return f"internal_power {tok[-1]} ({'output' if '/' in tok[0] else 'input'})"
    if "rising_edge" in e:
        return f"clk->Q {tok[-1]}"
    if len(tok) > 2 and tok[1] in ("setup_rising", "hold_rising", "min_pulse_width"):
        return f"{tok[1]} {tok[-1]}"
    if e.endswith("transition at max_capacitance"):
        return "transition at max_capacitance"
    return tok[-1]


def write_report(path: Path, rows, netlist_dir: Path) -> None:
    """A short report: per file and entry type the count, the failures, the largest relative
    difference and the largest share of the tolerance used (over 1 fails); then every failure."""
    out = ["# Independent Liberty check (python -m alder.libcheck; make libcheck)", "",
           f"Netlists: {netlist_dir.name}/ (Magic R+C extraction). Decks: alder/libcheck/bench.py, not the "
           "characterizer's; definitions and tolerances: alder/libcheck/checks.py. Generated; do not edit.", ""]
    files = list(dict.fromkeys(fn for fn, _ in rows))
    for fn in files:
        out += [f"## {fn}", "", "| entry type | compared | failed | largest abs(file - simulated) / simulated | largest share of the tolerance |",
                "|---|---|---|---|---|"]
        agg: dict[str, list] = {}
        for f_name, f in rows:
            if f_name != fn:
                continue
            a = agg.setdefault(kind(f), [0, 0, None, None])
            a[0] += 1
            a[1] += not f.ok
            if isinstance(f.lib, float) and isinstance(f.sim, float) and f.sim:
                r = abs(f.lib - f.sim) / abs(f.sim)
                a[2] = r if a[2] is None else max(a[2], r)
            if f.tol and isinstance(f.lib, float) and isinstance(f.sim, float):
                t = abs(f.lib - f.sim) / f.tol
                a[3] = t if a[3] is None else max(a[3], t)
        for k in sorted(agg):
            n, bad, r, t = agg[k]
            out.append(f"| {k} | {n} | {bad} | {'-' if r is None else f'{100 * r:.2f} %'} | "
                       f"{'-' if t is None else f'{t:.2f}'} |")
        out.append("")
    fails = [(fn, f) for fn, f in rows if not f.ok]
    out += [f"## Failures ({len(fails)})", ""]
    for fn, f in fails:
        out.append(f"- {fn}: {f.line()}")
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join(out) + "\n")
    os.replace(tmp, path)


if __name__ == "__main__":
    sys.exit(main())
