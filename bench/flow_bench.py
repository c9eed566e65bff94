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
    if "--no-char" not in sys.argv:
        char_times()
    return 0


def char_times() -> None:
    """Characterization wall time per cell per CI corner (no cache, every core this process may use)."""
    from alder import pex
    from alder.tools import cores
    from alder.char.engine import Settings, characterize
    from alder.char.spec import load_cell
    from tech.corners import CI
    cl = [c for c in cells.layout_cells() if not c.physical_only and c.kind != "seq"]
    for c in cl:
        pex.extract_rc(c)
    jobs = cores()
    print(f"\ncharacterization wall time (s), extracted netlists, no cache, -j {jobs}")
    print(f"{'cell':12s} " + " ".join(f"{k.name.removeprefix('alder_sc__'):>22s}" for k in CI))
    total = 0.0
    for c in cl:
        row = []
        for k in CI:
            spec = load_cell(c.name, pex.PEX_DIR)
            _, t = timed(characterize, [spec], [k], Settings(jobs=jobs, cache=False), lambda *_: None)
            row.append(t)
            total += t
        print(f"{c.name:12s} " + " ".join(f"{t:22.1f}" for t in row))
    print(f"total for the CI set ({len(cl)} cells x {len(CI)} corners): {total:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
