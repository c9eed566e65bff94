"""Setup/hold boundary of every side condition a Liberty constraint entry covers (issue 35, row
lib-flop-constraint-condition of reports/unmet.md).

    python bench/constraint_conditions.py LIBFILE CELL PIN setup|hold rise|fall [--span NS]

For each condition of alder.libcheck.checks.Flop.constraint_settings, bisects the time at which
the flip-flop captures (alder/libcheck's capture criterion: Q crosses 50 % no later than 10 %
after the reference clk->Q and ends beyond 80 %; a "stay" condition: Q within 20 % of its swing)
at the (0.01 ns, 0.01 ns) point, by running alder.libcheck's bracket runs with the entry's value
moved, to 1 ps.  Prints one line per condition: the boundary, and the file's value.
Reads build/pex (Magic R+C); a bench: CI does not run it.
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder.libcheck import checks, libread, run  # noqa: E402


def captures(path: Path, cell: str, pin: str, what: str, edge: str, x: float, runs: Path) -> dict[str, bool]:
    """{condition: captured} with the bracket's passing run at x ns (the file's value moved)."""
    lib = libread.read(path)
    c = lib.cells[cell]
    t = next(t for t in c.pins[pin].timing if t.timing_type == f"{what}_rising")
    tab = t.tables[f"{edge}_constraint"]
    ci, di = checks.CONSTRAINT_POINT
    # the passing run sits at value + bracket(value): solve value for x
    v = x - checks.BRACKET_ABS if abs(x) * checks.BRACKET_REL <= checks.BRACKET_ABS else x / (1 + checks.BRACKET_REL * (1 if x > 0 else -1))
    tab.values[ci][di] = v
    probes, res = run.simulate(lib, c, runs=runs, only={f"{what}_rising"})
    f = next(f for f in run.evaluate(probes, res) if f.entry == f"{pin} {what}_rising {edge}_constraint")
    return {m.group(1): m.group(2) == "yes" for m in re.finditer(r"(?:: |; )([^:;]+?): (yes|no)/(?:yes|no)", f.sim)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("lib", type=Path)
    ap.add_argument("cell")
    ap.add_argument("pin")
    ap.add_argument("what", choices=("setup", "hold"))
    ap.add_argument("edge", choices=("rise", "fall"))
    ap.add_argument("--span", type=float, default=0.3, help="ns searched each side of the file's value")
    a = ap.parse_args(argv)
    cell = a.cell if a.cell.startswith("alder_sc__") else "alder_sc__" + a.cell
    lib = libread.read(a.lib)
    t = next(t for t in lib.cells[cell].pins[a.pin].timing if t.timing_type == f"{a.what}_rising")
    v0 = t.tables[f"{a.edge}_constraint"].at(*checks.CONSTRAINT_POINT)
    with tempfile.TemporaryDirectory() as tmp:
        k = [0]

        def at(x):
            k[0] += 1
            return captures(a.lib, cell, a.pin, a.what, a.edge, x, Path(tmp) / str(k[0]))
        lo, hi = v0 - a.span, v0 + a.span
        c_lo, c_hi = at(lo), at(hi)
        out = {}
        for cond in c_hi:
            if not c_hi[cond] or c_lo.get(cond):
                out[cond] = f"no boundary in [{lo:.4g}, {hi:.4g}] ns (captures at ends: {c_lo.get(cond)}, {c_hi[cond]})"
                continue
            a_, b_ = lo, hi
            while b_ - a_ > 0.001:
                m = (a_ + b_) / 2
                if at(m)[cond]:
                    b_ = m
                else:
                    a_ = m
            out[cond] = f"{b_:.4f} ns"
    for cond, s in out.items():
        print(f"{a.lib.name}: {cell} {a.pin} {a.what} {a.edge}: {cond}: captures from {s} (file {v0:.4f} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
