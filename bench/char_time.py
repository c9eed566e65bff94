"""Characterization cost: the whole characterizable library at one corner, cache off.

    .venv/bin/python bench/char_time.py [--corner NAME] [-j N] [--cells c1 c2 ...]

Characterizes every characterizable cell (cells/*/cell.toml with a layout, not tap/fill) from
its extracted netlist (build/pex; run `make pex` first) at one corner, cache off, on -j N
workers (default: the cores this process may use), into build/bench_char/ (never lib/), and
prints, per cell:
  - seconds: the sum of its ngspice decks' run times (process wall time inside the -j N pool,
    so it includes contention from the other workers);
  - sims: transient or operating-point analyses run (a search point counts its runs);
  - plain tran: ngspice's analysis time of one plain transient of the same netlist (every
    input toggled once with 50 ps edges over 10 ns, the characterizer's options), the unit in
    which the cell's cost reads as "so many plain transients";
then the library's wall time at -j N against the target (issue 13: under 600 s on 8 cores).
A benchmark, not a test: nothing here passes or fails CI.
"""
from __future__ import annotations

import argparse
import re
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import cells  # noqa: E402
from alder.char import runner  # noqa: E402
from alder.char.common import Settings, circuit, fmt, pin_swing  # noqa: E402
from alder.char.engine import characterize, timing_records  # noqa: E402
from alder.char.liberty import write  # noqa: E402
from alder.char.spec import load_cell  # noqa: E402
from alder.tools import cores  # noqa: E402
from tech.corners import parse  # noqa: E402

TARGET_S = 600.0                 # issue 13: the library at one corner in under 10 min on 8 cores
OUT = ROOT / "build" / "bench_char"
PEX = ROOT / "build" / "pex"
PLAIN_RUNS = 3


def char_cells() -> list[str]:
    return [c.name for c in cells.layout_cells() if not c.physical_only]


def plain_transient(cell, corner, folder: Path) -> float:
    """ngspice analysis seconds of one plain 10 ns transient of the cell (mean of PLAIN_RUNS)."""
    L = circuit(cell, corner)
    C = [".control", "set noaskquit"]
    for k, p in enumerate(cell.inputs):
        v, t0 = pin_swing(cell, corner, p.name), 1e-9 + 0.5e-9 * k
        wave = f"0 0 {fmt(t0)} 0 {fmt(t0 + 50e-12)} {fmt(v)} {fmt(t0 + 5e-9)} {fmt(v)} {fmt(t0 + 5.05e-9)} 0 1 0"
        C.append(f"alter @VIN_{p.name}[pwl] = [ {wave} ]" if cell.seq else
                 f"alter @VIN_{p.name}[pulse] = [ 0 {fmt(v)} {fmt(t0)} 50p 50p 5n 20n ]")
    C.append("rusage time")
    for _ in range(PLAIN_RUNS):
        C += ["tran 20p 10n 0 20p", "rusage time", "destroy all"]
    C += ["quit", ".endc", ".end", ""]
    runner.simulate("\n".join(L + C), folder)
    t = [float(x) for x in re.findall(r"Total analysis time \(seconds\) = (\S+)",
                                       (folder / "ngspice.log").read_text())]
    if len(t) != PLAIN_RUNS + 1:
        raise SystemExit(f"{folder}/ngspice.log: the plain transient did not run")
    return statistics.mean(b - a for a, b in zip(t, t[1:]))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="alder_sc__tt_027C_1v80_lv1v20")
    ap.add_argument("-j", "--jobs", type=int, default=cores())
    ap.add_argument("--cells", nargs="*", default=None)
    a = ap.parse_args()
    corner = parse(a.corner)
    names = a.cells or char_cells()
    specs = [load_cell(n, PEX) for n in names]
    build = OUT / "char"
    log = build / "timing.jsonl"
    if log.exists():
        log.unlink()
    st = Settings(jobs=a.jobs, cache=False, build=build)
    t0 = time.time()
    res = characterize(specs, [corner], st, log=lambda *_: None)
    wall = time.time() - t0
    write(OUT / f"{corner.name}.lib", corner, res[corner.name])
    per: dict[str, list[float]] = {}
    for r in timing_records(log):
        d = per.setdefault(r["cell"], [0.0, 0, 0])
        d[0] += r["seconds"]
        d[1] += r.get("sims", 0)
        d[2] += 1
    print(f"characterization of {len(specs)} cells at {corner.name}, extracted netlists, cache off, "
          f"-j {a.jobs} ({cores()} cores available)")
    print(f"{'cell':26s} {'seconds':>9s} {'decks':>6s} {'sims':>6s} {'plain tran (s)':>15s} "
          f"{'seconds / plain':>16s}")
    for s in specs:
        sec, sims, decks = per.get(s.name, [0.0, 0, 0])
        plain = plain_transient(s, corner, OUT / "plain" / s.name)
        print(f"{s.name:26s} {sec:9.1f} {decks:6d} {sims:6d} {plain:15.4f} {sec / plain:16.0f}")
    total = sum(v[0] for v in per.values())
    print(f"{'sum':26s} {total:9.1f} {sum(v[2] for v in per.values()):6d} {sum(v[1] for v in per.values()):6d}")
    verdict = "met" if wall < TARGET_S else "NOT met"
    print(f"\nlibrary ({len(specs)} cells) at {corner.name}: wall {wall:.0f} s at -j {a.jobs} "
          f"(target < {TARGET_S:.0f} s on 8 cores: {verdict})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
