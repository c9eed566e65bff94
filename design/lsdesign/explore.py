"""Short grid sizing of the level converters (replaces the 40-minute coordinate descent).

    python -m design.lsdesign.explore lsdcvs_1 [...]      # screen + 16-corner check
    python -m design.lsdesign.explore --list

Per topology a coarse grid (GRIDS below, 8..48 points) is screened in ONE ngspice
process per screening corner (max 4 processes in parallel):

  tt 27 C VDDL 1.2 and 0.9 (delay, input cap vs inv_2 in the same run),
  tt -40 C / 0.9, sf 27 C / 0.9 (slow N, fast P: contention), ss -40 C / 0.81
  -- the corners at which the earlier DCVS sizing lost full swing.

A point passes the screen when it holds full swing (bench.metrics, incl. the check
that each settled output is the DC state of that input level) at every screening
corner and its input cap is <= inv_2's at tt for both VDDL.  The passing points are
ranked by the mean worst-edge tt delay over VDDL 1.2/0.9; the best N_FULL are then
simulated at all 16 corners of tech/corners.py FULL (both VDDL), and the first that
holds full swing everywhere is picked.  Output: build/lsdesign/opt/<name>.json in
the format finalize.py reads ({"pick": {"picked", "picked_all_ok", "candidates"}}),
plus the screen table for the reports.

Observation window ("hold", time each input level is held): 6 ns, except 40 ns at
ss -40 C: there the VDDL feeding inverter itself (std-Vt alder_sc__inv_2 at 0.81 V)
needs 27.7 ns to pull its output up (measured, inv_2 -> inv_2 bench, tt-style
feeder), so no converter behind it can settle in a few ns.
"""
from __future__ import annotations

import argparse
import itertools
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import bench, topo
from .bench import BUILD
from .opt import benches_for, inv_ref_bench
from tech.corners import Corner, FULL

OUT = BUILD / "opt"
N_FULL = 3


def hold_for(c: Corner) -> float:
    return 40e-9 if (c.proc == "ss" and c.temp < 0) else 6e-9


SCREEN = [(Corner("tt", 27, 1.80, 1.20), [1.20, 0.90]),
          (Corner("tt", -40, 1.80, 0.90), [0.90]),
          (Corner("sf", 27, 1.80, 0.90), [0.90]),
          (Corner("ss", -40, 1.62, 0.81), [0.81])]


def _grid(base: dict, axes: dict) -> list[dict]:
    keys = list(axes)
    out = []
    for vals in itertools.product(*(axes[k] for k in keys)):
        x = dict(base)
        for k, v in zip(keys, vals):
            if isinstance(k, tuple):          # tied parameters
                for j, kk in enumerate(k):
                    x[kk] = v[j] if isinstance(v, tuple) else v
            else:
                x[k] = v
        out.append(x)
    return out


_DCVS = {"wni": 0.42, "wpi": 0.6, "wn3": 1.0, "wn5": 3.0, "wp4": 0.42, "wp6": 0.42, "lp4": 0.4,
         "lp6": 0.4, "f_pi": "pl", "f_ni": "n", "wno": 0.85, "wpo": 1.0, "f_n3": "nl", "f_n5": "nl"}
_PG = {"wn1": 1.0, "wn2": 2.0, "wp3": 0.42, "f_n1": "nl", "f_n2": "nl", "f_p3": "ph", "lp3": 0.6,
       "wp4": 0.42, "lp4": 1.0}
_SPLIT = {"wp5": 0.42, "lp5": 1.0, "wp4": 0.42, "lp4": 0.15}
_BOOST = {"wn5b": 0.42, "wn6b": 0.42, "f_n5b": "nl", "ln5b": 0.35}

GRIDS = {
    "lsdcvs_1": lambda: _grid(_DCVS, {"wpi": (0.5, 0.7), "wn3": (0.9, 1.05, 1.2), "wn5": (2.4, 3.4),
                                      ("lp4", "lp6"): (0.35, 0.6, 0.8)}),
    "lsdcvs_2": lambda: _grid({**_DCVS, "wno": 1.7, "wpo": 2.0},
                              {"wpi": (0.7,), "wn3": (0.9, 1.05), "wn5": (2.4, 3.4),
                               ("lp4", "lp6"): (0.35, 0.6), "wno": (1.3, 1.7)}),
    "lspg_1": lambda: _grid(_PG, {"wn1": (0.6, 1.2), "wn2": (1.0, 2.0, 3.5), "lp3": (0.6, 1.5)}),
    "lsstr1_1": lambda: _grid({**_PG, **_SPLIT}, {"wn1": (0.6, 1.2), "wn2": (1.0, 2.0, 3.5),
                                                  "lp3": (0.6, 1.5)}),
    "lsstr5_1": lambda: _grid({**_PG, **_BOOST}, {"wn1": (0.6, 1.2), "wn2": (1.0, 2.0), "lp3": (0.6, 1.5),
                                                  ("f_n5b", "ln5b"): (("nl", 0.35), ("nl", 2.0), ("n", 0.15))}),
    "lsstr6_1": lambda: _grid({**_PG, **_SPLIT, **_BOOST}, {"wn1": (0.6, 1.2), "wn2": (1.0, 2.0),
                                                            "lp3": (0.6, 1.5),
                                                            ("f_n5b", "ln5b"): (("nl", 0.35), ("nl", 2.0), ("n", 0.15))}),
    # first grid (wpi 0.7, wn3 1.2/1.7, wn5 1.8/2.6, L 0.35/0.6): 0/8 passed (C_in 1.03-1.33 x inv_2,
    # sf 27 C / 0.9 lost with wn3 1.2) -> smaller input-inverter pfet, longer keepers
    "lsnand2_1@dcvs": lambda: _grid(_DCVS, {"wpi": (0.42, 0.5), "wn3": (1.1, 1.25), "wn5": (1.8,),
                                            ("lp4", "lp6"): (0.6, 0.8, 1.0)}),
    "lsnor2_1@dcvs": lambda: _grid(_DCVS, {"wpi": (0.7,), "wn3": (0.9, 1.2), "wn5": (3.0, 4.5),
                                           ("lp4", "lp6"): (0.35, 0.6)}),
}


def _sim(args):
    name, pts, corner, vls, tag = args
    t = topo.all_topos()[name]
    nl = bench.N_LOAD * topo.LOAD_MULT.get(name.split("@")[0], 1)
    bs = []
    for i, x in enumerate(pts):
        bs += benches_for(t, x, f"p{i}", vls)
    bs += [inv_ref_bench(f"ref|{vl}", vl, nl) for vl in vls]
    rd = OUT / name.replace("@", "_") / f"{tag}_{corner.proc}_{corner.temp:g}_{corner.vddl}"
    res = bench.simulate(corner, vls, bs, hold_for(corner), rd)
    return corner, vls, res


def _slim(m: dict) -> dict:
    keys = ("full_swing", "swing_margin", "switched", "delay", "d1", "d2", "cin", "x_lo", "x_hi", "vf1",
            "vf2", "iddh_lo", "iddh_hi", "iddl_lo", "iddl_hi", "ifeed_lo", "ifeed_hi", "e_tr")
    return {k: m.get(k) for k in keys}


def evaluate(name: str, pts: list[dict], corners, tag: str, jobs: int = 4) -> list[dict]:
    """[{x, corners: {corner name: {pin: slim metrics}}, cref: {corner name: inv_2 cin}}]"""
    t = topo.all_topos()[name]
    per = [{"x": x, "corners": {}, "cref": {}} for x in pts]
    with ProcessPoolExecutor(min(4, jobs)) as ex:
        for corner, vls, res in ex.map(_sim, [(name, pts, c, v, tag) for c, v in corners]):
            for vl in vls:
                cn = Corner(corner.proc, corner.temp, corner.vddh, vl).name
                for i in range(len(pts)):
                    per[i]["corners"][cn] = {p: _slim(res[f"p{i}|{vl}|{p}"]) for p in t.inputs}
                    per[i]["cref"][cn] = res[f"ref|{vl}"]["cin"]
    return per


def summarize(p: dict) -> dict:
    ok = all(m["full_swing"] for c in p["corners"].values() for m in c.values())
    tt = [cn for cn in p["corners"] if "_tt_027C_" in cn]
    cin_ok = all((m["cin"] or 9) <= p["cref"][cn] for cn in tt for m in p["corners"][cn].values())
    dl = [m["delay"] for cn in tt for m in p["corners"][cn].values()]
    mean = sum(dl) / len(dl) if dl and all(d is not None for d in dl) else None
    cin_ratio = max((m["cin"] or 9) / p["cref"][cn] for cn in tt for m in p["corners"][cn].values())
    return {"all_ok": ok, "cin_ok": cin_ok, "tt_mean_delay": mean, "cin_ratio": cin_ratio,
            "fails": [cn for cn, c in p["corners"].items() if not all(m["full_swing"] for m in c.values())]}


def run(name: str, log=print) -> dict:
    t0 = time.time()
    pts = GRIDS[name]()
    log(f"[{name}] screening {len(pts)} points at {len(SCREEN)} corner groups")
    scr = evaluate(name, pts, SCREEN, "screen")
    for p in scr:
        p["summary"] = summarize(p)
    good = sorted([p for p in scr if p["summary"]["all_ok"] and p["summary"]["cin_ok"]],
                  key=lambda p: p["summary"]["tt_mean_delay"])
    log(f"[{name}] screen: {len(good)}/{len(scr)} pass ({time.time() - t0:.0f}s)")
    if good:
        cand = [p["x"] for p in good[:N_FULL]]
    else:   # nothing passes: take the points failing the fewest screen corners, for the report
        cand = [p["x"] for p in sorted(scr, key=lambda p: (len(p["summary"]["fails"]),
                                                             p["summary"]["tt_mean_delay"] or 1))[:N_FULL]]
    full = evaluate(name, cand, [(c, v) for c, v in _groups(FULL)], "full")
    for p in full:
        p["summary"] = summarize(p)
        p["all_ok"] = p["summary"]["all_ok"] and p["summary"]["cin_ok"]
    ok = [p for p in full if p["all_ok"]]
    pick = ok[0] if ok else full[0]
    log(f"[{name}] 16 corners: {len(ok)}/{len(full)} hold full swing everywhere "
        f"({time.time() - t0:.0f}s); picked fails: {pick['summary']['fails']}")
    out = {"name": name, "screen": scr, "pick": {"picked": pick["x"], "picked_all_ok": pick["all_ok"],
                                                "candidates": full}}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name.replace('@', '_')}.json").write_text(json.dumps(out, indent=1, default=str))
    return out


def _groups(corners):
    g = {}
    for c in corners:
        g.setdefault((c.proc, c.temp, c.vddh), []).append(c.vddl)
    return [(Corner(p, t, vh, max(v)), sorted(v, reverse=True)) for (p, t, vh), v in g.items()]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("topos", nargs="*")
    ap.add_argument("--list", action="store_true")
    ap.add_argument("--lpi", type=float, help="refine_lpi on the given topologies")
    a = ap.parse_args(argv)
    if a.list:
        for n, g in GRIDS.items():
            print(n, len(g()))
        return 0
    for n in a.topos or list(GRIDS):
        if a.lpi:
            refine_lpi(n, a.lpi)
        else:
            run(n)
    return 0



def refine_lpi(name: str, lpi: float = 0.6, log=print) -> dict:
    """Second step for the DCVS family: the lvt VDDL input pfet at L 0.35 leaks 12-40 nA from
    VDDL at sf 27 C / 1.2 V (fast P) when A = VDDL (measured by accept.py: above the same-size
    inverter's 4.4-5.1 nA).  Re-check the picked point with that pfet at L = lpi at all 16 corners;
    if it holds full swing and the input-cap limit, it becomes the pick (the L 0.35 point is kept
    in the json as "pick_l035")."""
    p = OUT / f"{name.replace('@', '_')}.json"
    o = json.loads(p.read_text())
    x = dict(o["pick"]["picked"], lpi=lpi)
    full = evaluate(name, [x], [(c, v) for c, v in _groups(FULL)], "lpi")
    q = full[0]
    q["summary"] = summarize(q)
    q["all_ok"] = q["summary"]["all_ok"] and q["summary"]["cin_ok"]
    log(f"[{name}] lpi {lpi}: all corners {q['summary']['all_ok']}, C_in/limit {q['summary']['cin_ratio']:.2f}, "
        f"tt mean delay {q['summary']['tt_mean_delay']}")
    if q["all_ok"]:
        o["pick_l035"] = o["pick"]
        o["pick"] = {"picked": x, "picked_all_ok": True, "candidates": [q]}
        p.write_text(json.dumps(o, indent=1, default=str))
    return q

if __name__ == "__main__":
    sys.exit(main())
