"""make bench: per-cell wall time of generation and each sign-off step.

Prints one line per cell (generate, Magic DRC in context, KLayout DRC, LVS) and
totals. Times are single runs of the real steps; use `farm-bench` for repeated
medians of a whole command."""
from __future__ import annotations

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alder import arrays, cells, drc, gds, lvs  # noqa: E402


def timed(fn, *a):
    t0 = time.perf_counter()
    r = fn(*a)
    return r, time.perf_counter() - t0


def main() -> int:
    gds.write_template_tcl()
    rows = []
    for c in cells.layout_cells():
        _, tg = timed(gds.build_cell, c)
        work = drc.DRC_DIR / "bench" / c.name
        ctx = arrays.context(c.name, work)
        (m, _), tm = timed(drc.magic_drc, ctx, f"ctx_{c.name}", work)
        (k, _), tk = timed(drc.klayout_drc, gds.GDS_DIR / f"{c.full}.gds", c.full, work)
        r, tl = timed(lvs.check_cell, c.name)
        rows.append((c.name, c.generator, tg, tm, tk, tl, m, k, r["match"]))
    print(f"{'cell':10s} {'gen':8s} {'gen s':>7s} {'magic s':>8s} {'klayout s':>9s} {'lvs s':>7s}  result")
    for n, g, tg, tm, tk, tl, m, k, ok in rows:
        print(f"{n:10s} {g:8s} {tg:7.2f} {tm:8.2f} {tk:9.2f} {tl:7.2f}  magic {m} klayout {k} "
              f"lvs {'match' if ok else 'MISMATCH'}")
    tot = [sum(r[i] for r in rows) for i in (2, 3, 4, 5)]
    print(f"{'total':10s} {'':8s} {tot[0]:7.2f} {tot[1]:8.2f} {tot[2]:9.2f} {tot[3]:7.2f}  "
          f"all {sum(tot):.1f} s, {len(rows)} cells")
    char = Path(__file__).with_name("char_bench.py")
    if char.is_file():
        print("\ncharacterization: see `python bench/char_bench.py`")
    return 0


if __name__ == "__main__":
    sys.exit(main())
