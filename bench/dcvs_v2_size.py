"""DCVS v2 sizing study (issue 12): DCVS level converter with a series hvt pfet in each
cross-coupled pull-up, gated by A / AB (contention limited), schematic level.

    .venv/bin/python bench/dcvs_v2_size.py [--grid NAME] [-j N]

(A bench: it instances the kit's sky130_fd_sc_hd__inv_2, read in place from the PDK's SPICE, as
the chain's feeder and load; moved here from design/dcvs_v2/ so that no file outside tests/ and
bench/ names a kit cell. Its findings stay in design/dcvs_v2/FINDINGS.md.)

Bench (the issue-12 chain, schematic): ideal 50 ps source -> kit sky130_fd_sc_hd__inv_2 on VDDL
-> DUT A; DUT X -> 4 x kit inv_2 at VDDH + 5 fF. Kit cells read in place from the PDK (reference
loads only). Delays 50 %-50 % from A (VDDL/2) to X (VDDH/2). A fixed parasitic estimate
(PAR, fF) is added on the internal nodes so the schematic ranks candidates closer to what
extraction gives. Results: build/dcvs_v2/<grid>.json; findings: design/dcvs_v2/FINDINGS.md.
"""
from __future__ import annotations

import argparse
import itertools
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import spice  # noqa: E402
from alder.tools import cores  # noqa: E402
from tech.corners import Corner  # noqa: E402

BUILD = ROOT / "build" / "dcvs_v2"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NF, PF = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
LOAD_MULT = int(os.environ.get("DCVS_LOAD_MULT", "1"))   # 4: four times the bench load
PAR = {"P": 1.2e-15, "Q": 1.0e-15, "AB": 0.6e-15, "X": 0.8e-15, "A": 0.6e-15}

# conditions: (name, proc, temp, vddh, vddl, ideal_input, hold)
CONDS = [
    ("tt/1.2", "tt", 27, 1.80, 1.20, False, 5e-9),
    ("tt/0.9", "tt", 27, 1.80, 0.90, False, 5e-9),
    ("ss125/1.08", "ss", 125, 1.62, 1.08, False, 6e-9),
    ("ss125/0.81", "ss", 125, 1.62, 0.81, False, 8e-9),
    ("ssm40/0.81i", "ss", -40, 1.62, 0.81, True, 20e-9),
    ("ff-40/1.32", "ff", -40, 1.98, 1.32, False, 5e-9),
]

BASE = dict(nia_w=0.42, nia_vt="", pia_w=1.0, pia_l=0.35,
            n3_w=0.9, n3_l=0.35, n5_w=1.2, n5_l=0.35,
            p4_w=0.42, p4_l=0.15, p4s_w=0.42, p4s_l=0.15,
            p6_w=0.42, p6_l=0.15, p6s_w=0.42, p6s_l=0.15,
            no_w=0.65, po_w=1.0, po_vt="_hvt",
            # stages = 3: P -> I1 -> I2 -> I3 (no_w/po_w) -> X; I1, I2 sized by i1n/i1p, i2n/i2p
            stages=1, i1n_w=0.42, i1p_w=0.42, i2n_w=0.42, i2p_w=0.64)


def kit_subckt(name: str) -> str:
    m = re.search(rf"^\.subckt {name} .*?^\.ends", KIT_SPICE.read_text(), re.M | re.S)
    if not m:
        raise SystemExit(f"{KIT_SPICE}: no subckt {name}")
    return m.group(0)


def netlist(name: str, p: dict) -> str:
    """The v2 DCVS as a subckt with ports A VGND VNB VPB VPWR VDDL X."""
    g = lambda k: f"{p[k]:.3f}"  # noqa: E731
    return "\n".join([
        f".subckt {name} A VGND VNB VPB VPWR VDDL X",
        f"XNIA AB A VGND VNB {NF}{p['nia_vt']} w={g('nia_w')} l=0.15",
        f"XPIA AB A VDDL VPB {PF}_lvt w={g('pia_w')} l={g('pia_l')}",
        f"XN3 P A VGND VNB {NF}_lvt w={g('n3_w')} l={g('n3_l')}",
        f"XN5 Q AB VGND VNB {NF}_lvt w={g('n5_w')} l={g('n5_l')}",
        f"XP4 n4 Q VPWR VPB {PF}_hvt w={g('p4_w')} l={g('p4_l')}",
        f"XP4S P A n4 VPB {PF}_hvt w={g('p4s_w')} l={g('p4s_l')}",
        f"XP6 n6 P VPWR VPB {PF}_hvt w={g('p6_w')} l={g('p6_l')}",
        f"XP6S Q AB n6 VPB {PF}_hvt w={g('p6s_w')} l={g('p6s_l')}",
        *([] if p["stages"] == 1 else [
            f"XI1N Y1 P VGND VNB {NF} w={g('i1n_w')} l=0.15",
            f"XI1P Y1 P VPWR VPB {PF}_hvt w={g('i1p_w')} l=0.15",
            f"XI2N Y2 Y1 VGND VNB {NF} w={g('i2n_w')} l=0.15",
            f"XI2P Y2 Y1 VPWR VPB {PF}_hvt w={g('i2p_w')} l=0.15"]),
        f"XNO X {'P' if p['stages'] == 1 else 'Y2'} VGND VNB {NF} w={g('no_w')} l=0.15",
        f"XPO X {'P' if p['stages'] == 1 else 'Y2'} VPWR VPB {PF}{p['po_vt']} w={g('po_w')} l=0.15",
        *(f"CPAR{n} {n} VGND {c:.3g}" for n, c in PAR.items()),
        ".ends"])


def wrap(path: Path, name: str) -> str:
    """A netlist file's subckt (ports bound by name) under `name` with the bench's port order."""
    text = path.read_text()
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise SystemExit(f"{path}: no .subckt line")
    ports = m.group(2).split()
    order = "A VGND VNB VPB VPWR VDDL X".split()
    if sorted(ports) != sorted(order):
        raise SystemExit(f"{path}: ports {ports}, want {order}")
    inner = f"{name}_src"
    text = re.sub(rf"^(\.subckt\s+){re.escape(m.group(1))}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    return (text + f"\n.subckt {name} {' '.join(order)}\nXW {' '.join(ports)} {inner}\n.ends\n")


def deck(cond, variants: list[dict]) -> str:
    name, proc, temp, vh, vl, ideal, hold = cond
    c = Corner(proc, temp, vh, vl)
    L = [f"* dcvs_v2 sizing {name}", c.model_line(), kit_subckt("sky130_fd_sc_hd__inv_2"),
         f".temp {temp}", ".options method=gear reltol=1e-4 gmin=1e-15"]
    t1, t2, t3 = hold, 2 * hold, 3 * hold
    # A high first, falls at t1, rises at t2 (the feeder inverts; the ideal input is the inverse)
    lv = (vl, 0) if ideal else (0, vl)
    L.append(f"VIN in 0 pulse({lv[0]} {lv[1]} {t1} 50p 50p {hold} 1)")
    for k, v in enumerate(variants):
        L.append(wrap(Path(v["file"]), f"dut{k}") if "file" in v else netlist(f"dut{k}", v))
        L += [f"VH{k} vh{k} 0 {vh}", f"VL{k} vl{k} 0 {vl}", f"VF{k} vf{k} 0 {vl}", f"VLD{k} vld{k} 0 {vh}"]
        if ideal:
            L.append(f"EIN{k} ain{k} 0 in 0 1")
            L.append(f"XIB{k} in 0 0 vf{k} vf{k} ab{k} sky130_fd_sc_hd__inv_2")  # keep feeder load count
        else:
            L.append(f"XFB{k} in 0 0 vf{k} vf{k} ain{k} sky130_fd_sc_hd__inv_2")
        L.append(f"VP{k} ain{k} a{k} 0")
        L.append(f"XD{k} a{k} 0 0 vh{k} vh{k} vl{k} x{k} dut{k}")
        L.append(f"CL{k} x{k} 0 {5 * LOAD_MULT}f")
        for j in range(4 * LOAD_MULT):
            L.append(f"XL{k}_{j} x{k} 0 0 vld{k} vld{k} y{k}_{j} sky130_fd_sc_hd__inv_2")
    L += [".control", "set noaskquit"]
    # static currents from DC operating points with A high / A low
    for st, lvl in (("A1", lv[0]), ("A0", lv[1])):
        L.append(f"alter @VIN[pulse] = [ {lvl} {lvl} 0 1p 1p 1 2 ]")
        L.append("op")
        for k in range(len(variants)):
            L.append(f'echo "@V {k} opx{st} $&v(x{k})"')
            L.append(f'echo "@V {k} opih{st} $&i(VH{k})"')
            L.append(f'echo "@V {k} opil{st} $&i(VL{k})"')
    L.append(f"alter @VIN[pulse] = [ {lv[0]} {lv[1]} {t1} 50p 50p {hold} 1 ]")
    # static: A low / A high (ideal source level before / after the first edge, through the feeder)
    L.append(f"tran 20p {t3} 0 20p")
    for k in range(len(variants)):
        # feeder inverts: IN rises at t1 -> A falls. Edge 1 = A fall (X fall, tpHL); edge 2 = A rise (tpLH)
        e1, e2 = ("fall", "rise")
        L += [
            f"meas tran dA1_{k} trig v(a{k}) val={vl/2} {e1}=1 targ v(x{k}) val={vh/2} cross=1",
            f"meas tran dA2_{k} trig v(a{k}) val={vl/2} {e2}=1 targ v(x{k}) val={vh/2} cross=2",
            f"meas tran x1_{k} find v(x{k}) at={t2 - 10e-12}",
            f"meas tran x2_{k} find v(x{k}) at={t3 - 10e-12}",
            f"meas tran x0_{k} find v(x{k}) at={t1 - 10e-12}",
            f"meas tran ih0_{k} find i(VH{k}) at={t1 - 10e-12}",
            f"meas tran ih1_{k} find i(VH{k}) at={t2 - 10e-12}",
            f"meas tran il0_{k} find i(VL{k}) at={t1 - 10e-12}",
            f"meas tran il1_{k} find i(VL{k}) at={t2 - 10e-12}",
            f"meas tran q1_{k} integ i(VP{k}) from={t1} to={t1 + 1.5e-9}",
            f"meas tran q2_{k} integ i(VP{k}) from={t2} to={t2 + 1.5e-9}",
            f"meas tran eh_{k} integ i(VH{k}) from={t1} to={t3}",
            f"meas tran el_{k} integ i(VL{k}) from={t1} to={t3}",
        ]
        for n in ("dA1", "dA2", "x0", "x1", "x2", "ih0", "ih1", "il0", "il1", "q1", "q2", "eh", "el"):
            L.append(f'echo "@V {k} {n} $&{n}_{k}"')
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def run_cond(args):
    cond, variants, tag = args
    rd = BUILD / tag / cond[0].replace("/", "_")
    rd.mkdir(parents=True, exist_ok=True)
    spice.run(deck(cond, variants), rd)
    res: dict[int, dict] = {}
    for ln in (rd / "ngspice.log").read_text(errors="replace").splitlines():
        if ln.startswith("@V "):
            f = ln.split()
            try:
                v = float(f[3])
            except (IndexError, ValueError):
                v = None
            res.setdefault(int(f[1]), {})[f[2]] = v
    name, proc, temp, vh, vl, ideal, hold = cond
    out = []
    for k in range(len(variants)):
        r = res.get(k, {})
        # edge 1: A falls -> X falls (tpHL); edge 2: A rises -> X rises (tpLH)
        ok = (r.get("x0") is not None and r["x0"] > 0.9 * vh and r.get("x1") is not None
              and r["x1"] < 0.1 * vh and r.get("x2") is not None and r["x2"] > 0.9 * vh)
        hl, lh = r.get("dA1"), r.get("dA2")
        cin = max(abs(r.get("q1") or 0), abs(r.get("q2") or 0)) / vl
        out.append(dict(tpHL=hl if ok else None, tpLH=lh if ok else None, ok=ok, cin=cin,
                        ihA1=r.get("opihA1"), ihA0=r.get("opihA0"), ilA1=r.get("opilA1"), ilA0=r.get("opilA0"),
                        xA1=r.get("opxA1"), xA0=r.get("opxA0"),
                        eh=r.get("eh"), el=r.get("el")))
    return cond[0], out


def evaluate(variants: list[dict], tag: str, j: int) -> list[dict]:
    with ProcessPoolExecutor(j) as ex:
        rs = dict(ex.map(run_cond, [(c, variants, tag) for c in CONDS]))
    return [{c[0]: rs[c[0]][k] for c in CONDS} for k in range(len(variants))]


def worst(m: dict) -> float:
    vals = [m.get("tpHL"), m.get("tpLH")]
    return max(vals) if all(v is not None for v in vals) else 1e9


GRIDS = {
    "g1": dict(p4_w=[0.42, 0.64], p4s_w=[0.42, 0.64], n3_w=[0.7, 1.0], n5_w=[1.0, 1.6],
               pia_w=[0.8, 1.2], po_w=[1.0, 1.4]),
}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--grid", default="g1")
    ap.add_argument("--set", action="append", default=[], help="k=v override of BASE")
    ap.add_argument("--vary", action="append", default=[], help="k=v1,v2,... (grid over these)")
    ap.add_argument("--top", type=int, default=15)
    ap.add_argument("--files", nargs="*", default=[], help="evaluate these netlists (CDL or extracted) instead")
    ap.add_argument("-j", type=int, default=min(6, cores()))
    a = ap.parse_args(argv)
    base = dict(BASE)
    for s in a.set:
        k, v = s.split("=")
        base[k] = v if k.endswith("_vt") else float(v)
    if a.vary:
        GRIDS[a.grid] = {k: [float(x) for x in v.split(",")] for k, v in (s.split("=") for s in a.vary)}
    if a.files:
        variants = [dict(BASE, file=str(Path(f).resolve())) for f in a.files]
    elif a.grid == "base":
        variants = [base]
    else:
        g = GRIDS[a.grid]
        keys = list(g)
        variants = []
        for combo in itertools.product(*(g[k] for k in keys)):
            v = dict(base)
            for k, x in zip(keys, combo):
                v[k] = x
            # tie the two sides symmetric where not varied separately
            if "p6_w" not in g:
                v["p6_w"] = v["p4_w"]
            if "p6s_w" not in g:
                v["p6s_w"] = v["p4s_w"]
            variants.append(v)
    res = evaluate(variants, a.grid, a.j)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{a.grid}.json").write_text(json.dumps([{"p": v, "m": m} for v, m in zip(variants, res)], indent=1))
    rows = sorted(zip(variants, res), key=lambda vm: max(worst(vm[1][c[0]]) / (1.0 if c[0] != "ssm40/0.81i" else 2.0)
                                                      for c in CONDS))
    for v, m in rows[:a.top]:
        diff = v.get("file") or {k: v[k] for k in v if v[k] != BASE[k]}
        s = " ".join(f"{c}:{(m[c]['tpLH'] or 0)*1e9:.2f}/{(m[c]['tpHL'] or 0)*1e9:.2f}" for c in m)
        print(f"{diff} cin={m['tt/1.2']['cin']*1e15:.2f}fF ihA1={-(m['tt/1.2']['ihA1'] or 0)*1e9:.3f} "
              f"ihA0={-(m['tt/1.2']['ihA0'] or 0)*1e9:.3f} ss125 ih={-(m['ss125/1.08']['ihA1'] or 0)*1e9:.3f}/{-(m['ss125/1.08']['ihA0'] or 0)*1e9:.3f}nA\n   {s}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
