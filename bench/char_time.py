"""Characterization cost: ngspice time per cell per corner, and the wall time of
the whole library at one corner.

    .venv/bin/python bench/char_time.py [--run] [--corner NAME] [-j N]

Without --run: prints the per-cell x per-corner ngspice seconds recorded by the
engine for every job it simulated (build/char/timing.jsonl; cache hits cost
nothing and are not recorded; the latest record of a job wins).
With --run: first characterizes every characterizable cell at one corner with
the cache off (into build/bench_char/, never lib/) and prints that run's wall
time against the issue's target (the library at one corner in < 10 min on 8 cores).
Per-cell figures are the sum of the cell's ngspice job durations (process wall
time inside a shared -j N pool, so they include contention from other users of
the machine); the library total is the measured wall time of the run.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import cells  # noqa: E402
from alder.char.engine import TIMING_LOG  # noqa: E402
from alder.tools import cores  # noqa: E402

TARGET_S = 600.0                 # issue 3: the library at one corner in under 10 min on 8 cores
OUT = ROOT / "build" / "bench_char"


def char_cells() -> list[str]:
    return [c.name for c in cells.layout_cells() if not c.physical_only]


def run_library(corner: str, jobs: int) -> float:
    t0 = time.time()
    r = subprocess.run([sys.executable, "-m", "alder.char", "--cells", *char_cells(), "--corners", corner,
                        "--netlist-dir", str(ROOT / "build" / "pex"), "--out", str(OUT), "-j", str(jobs),
                        "--no-cache"], cwd=ROOT)
    if r.returncode != 0:
        raise SystemExit(f"char run failed (rc={r.returncode})")
    return time.time() - t0


def table(since: float = 0.0) -> dict[tuple[str, str], dict]:
    """{(cell, corner): {"seconds": s, "jobs": n}} from the timing log (latest record per job)."""
    if not TIMING_LOG.is_file():
        return {}
    last: dict[tuple, dict] = {}
    for ln in TIMING_LOG.read_text().splitlines():
        try:
            r = json.loads(ln)
        except json.JSONDecodeError:
            continue
        if r["at"] >= since:
            last[(r["cell"], r["corner"], r["tag"])] = r
    out: dict[tuple[str, str], dict] = {}
    for (cell, corner, _), r in last.items():
        d = out.setdefault((cell, corner), {"seconds": 0.0, "jobs": 0})
        d["seconds"] += r["seconds"]
        d["jobs"] += 1
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", action="store_true", help="characterize the library at one corner, cache off")
    ap.add_argument("--corner", default="alder_sc__tt_027C_1v80_lv1v20")
    ap.add_argument("-j", "--jobs", type=int, default=cores())
    ap.add_argument("--since", type=float, default=0.0, help="only records after this UNIX time")
    a = ap.parse_args()
    since = a.since
    wall = None
    if a.run:
        since = time.time()
        wall = run_library(a.corner, a.jobs)
    t = table(since)
    if not t:
        print("no timing records (build/char/timing.jsonl): run make lib or bench/char_time.py --run")
        return 0
    corners = sorted({k for _, k in t})
    names = sorted({c for c, _ in t})
    short = [k.removeprefix("alder_sc__") for k in corners]
    print("ngspice seconds per cell per corner (sum of the cell's jobs)")
    print(f"{'cell':24s} " + " ".join(f"{s:>22s}" for s in short))
    for n in names:
        print(f"{n:24s} " + " ".join(f"{t[(n, k)]['seconds']:22.0f}" if (n, k) in t else f"{'-':>22s}"
                                     for k in corners))
    print(f"{'sum':24s} " + " ".join(f"{sum(v['seconds'] for (c, kk), v in t.items() if kk == k):22.0f}"
                                     for k in corners))
    if wall is not None:
        print(f"\nlibrary ({len(char_cells())} cells) at {a.corner}, -j {a.jobs}, cache off: "
              f"wall {wall:.0f} s (target < {TARGET_S:.0f} s on 8 cores: "
              f"{'met' if wall < TARGET_S else 'NOT met'}; machine load average at end "
              f"{os.getloadavg()[0]:.1f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
