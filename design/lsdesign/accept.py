"""Acceptance measurements of the level converters (schematic level) -> reports.

    python -m design.lsdesign.accept            # all 16 corners + tt tables (~10 min)
    python -m design.lsdesign.accept --quick    # tt and ss corners only

1. full swing (DC in every input state and after each transition, 1 % of VDDH)
   for every cell at every corner of tech/corners.py FULL (both VDDL points);
2. static current per input state per corner (DUT VDDH + VDDL pins), compared
   with the leakage of a same-size inverter (standard Vt, nfet W = the cell's total
   nfet W, pfet W = total pfet W, at VDDH; its worse state); reverse current into
   VDDL (STR5/STR6 clamp) and the change of the feeding inverter's VDDL current;
3. paper Tables I, II, III, V at tt 27 C, VDDL 1.2 and 0.9 V;
4. the kit reference converter: bench/ls_kit_compare.py (outside the library).
Raw results: build/lsdesign/accept.json.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import bench, topo
from .bench import BUILD, ROOT, Bench
from .finalize import shipped
from .explore import hold_for
from tech.corners import Corner, FULL

I_FLOOR = 1e-12     # A: below this a DC current is simulation noise (bench abstol 1e-14, gmin 1e-15)
HOLD = 6e-9          # default window; ss -40 C uses 40 ns (explore.hold_for)
ACT = 0.1


def cell_text(cell: str) -> tuple[str, list[str]]:
    full = f"alder_sc__{cell}"
    txt = (ROOT / "cells" / cell / f"{full}.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {full} (.*)$", txt, re.M)
    ports = m.group(1).split()
    return txt, [p for p in ports if p not in ("VGND", "VNB", "VPB", "VPWR", "VDDL", "X")]


def cell_benches(cell: str, vl: float) -> list[Bench]:
    txt, ins = cell_text(cell)
    full = f"alder_sc__{cell}"
    nl = bench.N_LOAD * topo.LOAD_MULT.get(cell, 1)
    out = []
    if len(ins) == 1:
        drives = [{ins[0]: "sw"}]
    else:
        drives = [{ins[0]: "sw", ins[1]: 0}, {ins[0]: "sw", ins[1]: 1},
                  {ins[0]: 0, ins[1]: "sw"}, {ins[0]: 1, ins[1]: "sw"}]
    toml = (ROOT / "cells" / cell / "cell.toml").read_text()
    nc = 1 if "&" in toml.split('function = "')[-1].split('"')[0] else 0     # NAND: 1, NOR: 0
    for i, d in enumerate(drives):
        sw = len(ins) == 1 or all(v == "sw" or v == nc for v in d.values())
        out.append(Bench(f"{cell}|{vl}|{i}", full, txt, ins, vl, d, n_load=nl, expect_switch=sw))
    return out


def ref_inv_leak(corner: Corner, sizes: dict) -> dict:
    """Leakage (A, drawn from VDDH) of same-size standard-Vt inverters, both input states."""
    L = ["* same-size inverter leakage", bench.model_include(corner), f".temp {corner.temp:g}",
         ".options gmin=1e-15 abstol=1e-15"]
    names = list(sizes)
    for i, n in enumerate(names):
        wn, wp = sizes[n]
        for s, vin in (("0", 0.0), ("1", corner.vddh)):
            L += [f"VDD{i}_{s} vdd{i}_{s} 0 {corner.vddh}", f"VI{i}_{s} in{i}_{s} 0 {vin}",
                  ]
            # built like a cell: fingers of <= 0.87 (n) / 1.15 (p) um (a single 5 um device
            # sits in another model W bin and leaks less per um)
            nn, wfn = topo.fingers(wn, "n")
            npf, wfp = topo.fingers(wp, "p")
            L += [f"XN{i}_{s}_{j} o{i}_{s} in{i}_{s} 0 0 sky130_fd_pr__nfet_01v8 w={wfn:.2f} l=0.15"
                  for j in range(nn)]
            L += [f"XP{i}_{s}_{j} o{i}_{s} in{i}_{s} vdd{i}_{s} vdd{i}_{s} sky130_fd_pr__pfet_01v8 w={wfp:.2f} "
                  f"l=0.15" for j in range(npf)]
    L += [".control", "op"]
    for i in range(len(names)):
        for s in "01":
            L.append(f'echo "@L {i} {s} $&i(VDD{i}_{s})"')
    L += ["quit", ".endc", ".end"]
    rd = BUILD / "accept" / f"invleak_{corner.proc}_{corner.temp:g}_{corner.vddh}"
    raw = bench.run_deck_raw("\n".join(L) + "\n", rd)
    out = {}
    for ln in raw:
        if ln.startswith("@L "):
            f = ln.split()
            out.setdefault(names[int(f[1])], {})[f[2]] = -float(f[3])
    return out


def cell_sizes(cell: str) -> tuple[float, float]:
    txt, _ = cell_text(cell)
    wn = wp = 0.0
    for ln in txt.splitlines():
        f = ln.split()
        if ln.startswith("XM") and len(f) >= 7:
            w = float(f[6].split("=")[1])
            if "nfet" in f[5]:
                wn += w
            else:
                wp += w
    return wn, wp


def run_group(args) -> dict:
    corner, vls, cells = args
    bs = []
    for vl in vls:
        for c in cells:
            bs += cell_benches(c, vl)
    hold = hold_for(corner)
    res = bench.simulate(corner, vls, bs, hold, BUILD / "accept" / f"{corner.proc}_{corner.temp:g}")
    leak = ref_inv_leak(corner, {c: cell_sizes(c) for c in cells} | {"inv_2": (1.3, 2.0)})
    return {"group": [corner.proc, corner.temp, corner.vddh, vls], "hold": hold, "res": res, "leak": leak}


def groups(corners):
    g = {}
    for c in corners:
        g.setdefault((c.proc, c.temp, c.vddh), []).append(c.vddl)
    return [(Corner(p, t, vh, max(v)), sorted(v, reverse=True)) for (p, t, vh), v in g.items()]


# ---------------------------------------------------------------- E-D curves
SCALES = (0.55, 0.7, 0.85, 1.0, 1.2, 1.45, 1.75)
CURVE_CELLS = {"DCVS": "lsdcvs_1"}


def scaled(t: topo.Topo, x: dict, s: float) -> dict:
    y = dict(x)
    for p in t.params:
        if p.startswith("w"):
            y[p] = max(topo.WMIN, x[p] * s)
    return y


def ed_curves() -> dict:
    from .finalize import load
    from .opt import inv_ref_bench
    tt = Corner("tt", 27, 1.8, 1.2)
    bs = []
    for lab, cell in CURVE_CELLS.items():
        t = topo.all_topos()[cell]
        if cell not in shipped():
            continue
        x = load(cell)["pick"]["picked"]
        for s in SCALES:
            for vl in (1.2, 0.9):
                bs.append(bench.dut_bench(t, scaled(t, x, s), f"{lab}|{s}|{vl}", vl, "A"))
    bs += [inv_ref_bench(f"ref|{vl}", vl) for vl in (1.2, 0.9)]
    res = bench.simulate(tt, [1.2, 0.9], bs, 2e-9, BUILD / "accept" / "edcurves")
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args(argv)
    corners = [c for c in FULL if c.proc in ("tt", "ss")] if a.quick else FULL
    gs = [(c, v, shipped()) for c, v in groups(corners)]
    out = {"groups": []}
    with ProcessPoolExecutor(min(4, a.j)) as ex:
        fut_ed = ex.submit(ed_curves)
        for r in ex.map(run_group, gs):
            out["groups"].append(r)
            print("group done", r["group"], flush=True)
        out["ed"] = fut_ed.result()
    (BUILD / "accept.json").write_text(json.dumps(out, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
