"""ngspice-driven sizing of the level converters (coordinate descent, minimum delay).

    python -m design.lsdesign.opt [topo ...] [-j 4]

Objective (tt, 27 C, VDDH 1.8 V; both VDDL points 1.2 and 0.9 V in the same
ngspice run): mean over VDDL and switching inputs of the worst-edge delay from
the feeding inverter's input to X, subject to
  * input cap (per pin, both VDDL) <= the input cap of alder_sc__inv_2 measured
    the same way in the same bench (quadratic penalty above it),
  * full swing at tt (penalty), the output must switch (graded penalty from how
    far X moved, so infeasible starts are pulled towards switching).
Candidates of one descent step (every width x/÷ step, every lvt choice) are
simulated together in one ngspice process (one model load).  Every evaluated
point is kept; afterwards the fastest points are re-simulated at every corner of
tech/corners.py FULL (16 corners, both VDDL) and the fastest one that holds full
swing everywhere is picked.  Results: build/lsdesign/opt/<topo>.json.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import bench, topo
from .bench import BUILD
from tech.corners import Corner, FULL

VDDLS = (1.2, 0.9)
TT = Corner("tt", 27, 1.80, 1.20)
HOLD_TT = 1.5e-9
HOLD_CORNER = 4e-9
OUT = BUILD / "opt"


def corner_groups(corners=FULL):
    g = {}
    for c in corners:
        g.setdefault((c.proc, c.temp, c.vddh), []).append(c.vddl)
    return [(Corner(p, t, vh, max(v)), sorted(v, reverse=True)) for (p, t, vh), v in g.items()]


def inv_ref_bench(key: str, vl: float, n_load=bench.N_LOAD) -> bench.Bench:
    return bench.Bench(key, "alder_sc__inv_2", "", ["A"], vl, {"A": "sw"}, n_load=n_load,
                       port_order=["A", "VGND", "VNB", "VPB", "VPWR", "X"])


def benches_for(t: topo.Topo, x: dict, tag: str, vddls) -> list[bench.Bench]:
    out = []
    for vl in vddls:
        for p in t.inputs:
            out.append(bench.dut_bench(t, x, f"{tag}|{vl}|{p}", vl, p))
    return out


def score(t: topo.Topo, res: dict, tag: str, cref: dict, vddls=VDDLS) -> tuple[float, dict]:
    tot, info = 0.0, {"delay": {}, "cin": {}, "full_swing": True}
    n = 0
    for vl in vddls:
        for p in t.inputs:
            m = res[f"{tag}|{vl}|{p}"]
            n += 1
            if m["switched"] and m["delay"] < 0.9 * HOLD_TT:
                d = m["delay"]
            else:
                moved = 0.0
                if m.get("vf1") is not None and m.get("vf2") is not None:
                    moved = abs(m["vf1"] - m["vf2"]) / TT.vddh
                d = 5e-9 + 5e-9 * (1 - moved)
            info["delay"][f"{vl}|{p}"] = m["delay"]
            c = m["cin"] or 0.0
            info["cin"][f"{vl}|{p}"] = c
            pen = 1.0
            if c > cref[vl]:
                pen += 20 * (c / cref[vl] - 1) ** 2 + 2 * (c / cref[vl] - 1)
            if not m["full_swing"]:
                info["full_swing"] = False
                d += 1e-9
            tot += d * pen
    return tot / n, info


def _key(x: dict) -> str:
    return json.dumps({k: (round(v, 3) if isinstance(v, float) else v) for k, v in sorted(x.items())})


def optimize(name: str, max_iter: int = 12, log=print) -> dict:
    t = topo.all_topos()[name]
    nl = bench.N_LOAD * topo.LOAD_MULT.get(name.split("@")[0], 1)
    rdir = OUT / name.replace("@", "_")
    x = dict(t.x0)
    hist: dict[str, dict] = {}
    step = 1.7
    cref = None
    it = 0
    best_s = None
    combo = None
    t0 = time.time()
    while it < max_iter and step > 1.06:
        cands = [dict(x)] if best_s is None else []
        for p in t.params:
            if p.startswith("f_"):
                for alt in topo.CHOICES[x[p]]:
                    cands.append({**x, p: alt})
                continue
            lo, hi = t.bounds.get(p, topo.default_bounds(p))
            for f in (step, 1 / step):
                v = min(hi, max(lo, x[p] * f))
                if abs(v - x[p]) > 1e-6:
                    cands.append({**x, p: v})
        if combo is not None:
            cands.append(combo)
        cands = [c for c in cands if _key(c) not in hist]
        bs = []
        for i, c in enumerate(cands):
            bs += benches_for(t, c, f"c{i}", VDDLS)
        if cref is None:
            bs += [inv_ref_bench(f"ref|{vl}", vl, nl) for vl in VDDLS]
        res = bench.simulate(TT, list(VDDLS), bs, HOLD_TT, rdir / f"it{it}")
        if cref is None:
            cref = {vl: res[f"ref|{vl}"]["cin"] for vl in VDDLS}
        improving = []
        for i, c in enumerate(cands):
            s, info = score(t, res, f"c{i}", cref)
            hist[_key(c)] = {"x": c, "score": s, **info}
            if best_s is None or s < best_s:
                improving.append((s, c))
        if improving:
            improving.sort(key=lambda z: z[0])
            s_new, x_new = improving[0]
            # combined move: apply every improving single-coordinate change at once
            combo = dict(x)
            for _, c in improving:
                for p in t.params:
                    if c[p] != x[p]:
                        combo[p] = c[p]
            x, best_s = x_new, s_new
        else:
            combo = None
            step = math.sqrt(step)
        it += 1
        log(f"[{name}] it {it} step {step:.3f} best {best_s * 1e12:.1f} ps ({len(cands)} cands, "
            f"{time.time() - t0:.0f}s)")
    return {"name": name, "best": x, "best_score": best_s, "cref": cref, "history": list(hist.values())}


def corner_pick(name: str, opt: dict, n_pick: int = 6, log=print) -> dict:
    """Re-simulate the fastest tt points at all FULL corners; pick the fastest full-swing one."""
    t = topo.all_topos()[name]
    nl = bench.N_LOAD * topo.LOAD_MULT.get(name.split("@")[0], 1)
    hs = sorted([h for h in opt["history"] if h["full_swing"]], key=lambda h: h["score"])[:n_pick]
    if not hs:
        hs = sorted(opt["history"], key=lambda h: h["score"])[:n_pick]
    rdir = OUT / name.replace("@", "_")
    per = [{"x": h["x"], "tt_score": h["score"], "corners": {}} for h in hs]
    for corner, vls in corner_groups():
        bs = []
        for i, h in enumerate(hs):
            bs += benches_for(t, h["x"], f"p{i}", vls)
        bs += [inv_ref_bench(f"ref|{vl}", vl, nl) for vl in vls]
        res = bench.simulate(corner, vls, bs, HOLD_CORNER, rdir / f"corner_{corner.proc}_{corner.temp:g}")
        for i in range(len(hs)):
            for vl in vls:
                cn = Corner(corner.proc, corner.temp, corner.vddh, vl).name
                ms = [res[f"p{i}|{vl}|{p}"] for p in t.inputs]
                per[i]["corners"][cn] = {
                    "full_swing": all(m["full_swing"] for m in ms),
                    "margin": max((m["swing_margin"] or 0) for m in ms),
                    "delay": [m["delay"] for m in ms],
                }
    for p in per:
        p["all_ok"] = all(c["full_swing"] for c in p["corners"].values())
    ok = [p for p in per if p["all_ok"]]
    pick = ok[0] if ok else per[0]
    log(f"[{name}] corner pick: {len(ok)}/{len(per)} candidates hold full swing at all 16 corners")
    return {"picked": pick["x"], "picked_all_ok": pick["all_ok"], "candidates": per}


def run_one(name: str) -> str:
    OUT.mkdir(parents=True, exist_ok=True)
    logf = open(OUT / f"{name.replace('@', '_')}.log", "w")

    def log(s):
        print(s, flush=True)
        logf.write(s + "\n")
        logf.flush()
    o = optimize(name, log=log)
    o["pick"] = corner_pick(name, o, log=log)
    (OUT / f"{name.replace('@', '_')}.json").write_text(json.dumps(o, indent=1))
    return name


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("topos", nargs="*")
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args(argv)
    names = a.topos or [n for n in topo.all_topos() if n != "lsnor2_1@str1"]
    with ProcessPoolExecutor(min(4, a.j)) as ex:
        for n in ex.map(run_one, names):
            print("done", n, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
