"""Sizing experiments: python -m design.seqdesign.sweep CELL CORNER 'k=v,k=v' ['k=v' ...]
Each argument is one variant (changes on top of the current SIZES); timing only."""
from __future__ import annotations

import sys

from . import bench as b
from . import netlists as n


def main(argv):
    cell, corner = argv[0], b.CORNERS[argv[1]]
    variant = None
    jobs, labels = [], []
    for k, a in enumerate(argv[2:]):
        sz = dict(n.SIZES[cell])
        var = None
        for kv in filter(None, a.split(",")):
            key, v = kv.split("=")
            if key == "variant":
                var = v
            else:
                sz[key] = float(v)
        p = n.tmp_netlist(cell, sz, var, tag=f"v{k}")
        jobs.append((b.our_spec(cell, p), corner, {"energy": "E" in a or False, "leak": False,
                                                     "tag": f"sweep/{cell}_v{k}@{argv[1]}"}))
        labels.append(a)
    for lab, r in zip(labels, b.run_many(jobs)):
        f = lambda x: "  -  " if x is None else f"{x:6.3f}"
        print(f"{lab:40s} n={r['n_dev']} w={r['w_tot']:6.2f} cq {f(r['clkq_r'])}/{f(r['clkq_f'])} "
              f"su {f(r['setup_D_r'])}/{f(r['setup_D_f'])} ho {f(r['hold_D_r'])}/{f(r['hold_D_f'])} "
              f"d2q {f(r['d2q'])}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
