"""Wall time of the flip-flop comparison benches (design.seqdesign): one full bench job
(clk->Q, setup/hold on D, energy, leakage) per netlist kind for dfxtp_1 at tt.

    .venv/bin/python bench/seq_bench.py [--corner tt]

Prints seconds per job for our extracted netlist, our schematic and the kit's netlist,
so the cost of `python bench/seq_compare.py` (44 jobs) can be judged."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design.seqdesign import bench as b  # noqa: E402
import seq_compare as sq  # noqa: E402  (bench/seq_compare.py, beside this script)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(b.CORNERS))
    a = ap.parse_args()
    specs = {"pex": lambda: b.our_spec("dfxtp_1", sq.our_netlist("dfxtp_1", "pex")),
             "sch": lambda: b.our_spec("dfxtp_1", sq.our_netlist("dfxtp_1", "sch")),
             "kit": lambda: b.kit_spec("dfxtp_1")}
    for kind, mk in specs.items():
        t0 = time.time()
        r = sq.measure(mk(), a.corner, f"bench/{kind}_dfxtp_1_{a.corner}")
        print(f"{kind:4s} dfxtp_1 @ {a.corner}: {time.time() - t0:6.1f} s  (d2q {r['d2q']:.3f} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
