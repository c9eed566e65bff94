"""Ours vs the kit's flip-flops after layout: writes reports/sequentials.md.

    .venv/bin/python bench/seq_compare.py [-j 2] [--rerun] [--render]

Same benches as reports/seq_design.md (`design.seqdesign.bench`, which reuses
alder.char's deck and sequential bisection).  Netlists:
  ours "pex":  build/pex/alder_sc__<cell>.spice (Magic extraction, R+C; `make pex`)
  ours "sch":  cells/<cell>/alder_sc__<cell>.cdl (schematic, like for like with the kit)
  kit:         $PDK_ROOT/.../sky130_fd_sc_hd.spice (schematic, read in place; no parasitics)
LC references: our asynchronous converters lsdcvs_1 / lsdcvs_2 driving our dfxtp_1
(sdfxtp_1 for the scan flop), composed in a bench-only wrapper under build/seqcmp/.
Areas from the LEF SIZE of each macro (ours lef/alder_sc.lef, kit's LEF read in place).
Results cache: build/seqcmp/results.json, keyed by job and netlist content hash.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alder.char.spec import CellSpec, ROOT, read_subckt  # noqa: E402
from design.seqdesign import bench as b  # noqa: E402

OUT = ROOT / "build" / "seqcmp"
RES = OUT / "results.json"
REPORT = ROOT / "reports" / "sequentials.md"
PEX = ROOT / "build" / "pex"
OUR_LEF = ROOT / "lef" / "alder_sc.lef"
KIT_LEF = b.KIT_SPICE.parents[1] / "lef" / "sky130_fd_sc_hd.lef"

STD = ["dfxtp_1", "sdfxtp_1", "sdfxtp_2", "edfxtp_1", "sedfxtp_1"]
LC_CELLS = ["lsdfxtp_1", "lssdfxtp_1"]
CONVERTERS = ["lsdcvs_1", "lsdcvs_2"]
STD_CORNERS = ["tt", "ss"]
LC_CORNERS = ["tt", "tt09", "ss", "ss081"]
SLEW, LOAD = b.SLEW, b.LOAD      # ns, pF: the bench point
AREA_GOAL = 1.1                  # issue 5: area within 1.1x of the kit cell
SOURCES = ("pex", "sch")

CORNER_LABEL = {"tt": "tt 27C VPWR 1.80 V", "ss": "ss 125C VPWR 1.62 V"}
LC_LABEL = {"tt": "tt 27C 1.80 / VDDL 1.20", "tt09": "tt 27C 1.80 / VDDL 0.90",
            "ss": "ss 125C 1.62 / VDDL 1.08", "ss081": "ss 125C 1.62 / VDDL 0.81"}


# ---------------------------------------------------------------- netlists --
def our_netlist(cell: str, src: str) -> Path:
    if src == "pex":
        p = PEX / f"alder_sc__{cell}.spice"
    elif src == "sch":
        p = ROOT / "cells" / cell / f"alder_sc__{cell}.cdl"
    else:
        raise ValueError(f"netlist source {src!r}: expected one of {SOURCES}")
    if not p.is_file():
        raise FileNotFoundError(f"{p}: netlist missing for {cell} ({src}); run `make pex` for extracted netlists")
    return p


def composite(conv: str, flop: str, src: str) -> CellSpec:
    """Bench-only wrapper: our converter `conv` (A at VDDL swing -> X) driving our `flop`'s D."""
    cp, fp = our_netlist(conv, src), our_netlist(flop, src)
    cports, cdevs, _ = read_subckt(cp, f"alder_sc__{conv}")
    fports, fdevs, _ = read_subckt(fp, f"alder_sc__{flop}")
    name = f"lcref_{conv}_{flop}_{src}"
    ins = [q for q in fports if q in ("CLK", "D", "SCD", "SCE", "DE")]
    ports = ins + ["VGND", "VNB", "VPB", "VPWR", "VDDL", "Q"]
    cconn = " ".join({"A": "D", "X": "DH"}.get(q, q) for q in cports)
    fconn = " ".join("DH" if q == "D" else q for q in fports)
    OUT.mkdir(parents=True, exist_ok=True)
    p = OUT / f"{name}.sp"
    text = (f"* bench reference: alder_sc__{conv} ({cp}) driving alder_sc__{flop} ({fp})\n"
            f".include {cp}\n.include {fp}\n.SUBCKT {name} {' '.join(ports)}\n"
            f"XLS {cconn} alder_sc__{conv}\nXFF {fconn} alder_sc__{flop}\n.ENDS\n")
    tmp = p.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(p)
    s = b.make_spec(name, p, name)
    s.devices = cdevs + fdevs
    return s


def _digest(paths: list[Path]) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(p.read_bytes())
    return h.hexdigest()[:16]


# -------------------------------------------------------------------- jobs --
Job = tuple[str, Callable[[], CellSpec], str, list[Path]]


def jobs() -> list[Job]:
    """All benches, in run order: the long LC composites early (they set the wall time), then
    the standard cells at ss, the LC flops at ss, the scan LC flop last."""
    def ours(c: str, src: str, cn: str) -> Job:
        return (f"{src}:{c}:{cn}", lambda: b.our_spec(c, our_netlist(c, src)), cn, [our_netlist(c, src)])

    def kit(c: str, cn: str) -> Job:
        return (f"kit:{c}:{cn}", lambda: b.kit_spec(c), cn, [b.KIT_SPICE])

    def comp(conv: str, cn: str) -> Job:      # extracted only: the slowest benches
        return (f"pex:{conv}+dfxtp_1:{cn}", lambda: composite(conv, "dfxtp_1", "pex"), cn,
                [our_netlist(conv, "pex"), our_netlist("dfxtp_1", "pex")])

    J: list[Job] = [comp(CONVERTERS[0], "tt09"), comp(CONVERTERS[0], "tt"),
                    ours("lsdfxtp_1", "pex", "tt09"), ours("lsdfxtp_1", "pex", "tt")]
    for cn in STD_CORNERS:
        for c in STD:
            J += [ours(c, "pex", cn), kit(c, cn), ours(c, "sch", cn)]
    J += [comp(CONVERTERS[1], "tt09"), comp(CONVERTERS[1], "tt")]   # lsdcvs_2 (x2 drive): tt only
    for cn in ("ss081", "ss"):
        J += [comp(CONVERTERS[0], cn), ours("lsdfxtp_1", "pex", cn)]
    J += [ours("lssdfxtp_1", "pex", cn) for cn in LC_CORNERS]
    return J


def _pins(spec: CellSpec) -> tuple[str, ...]:
    return ("D", "SCD") if any(p.name == "SCD" for p in spec.inputs) else ("D",)


BOUND_TOL = 2e-12      # s: a bisection result this close to its search bound is a bound, not a figure


def measure(spec: CellSpec, cn: str, tag: str) -> dict:
    """bench.measure, plus which setup/hold results sit on the search bound ("clipped")."""
    corner = b.CORNERS[cn]
    pins = _pins(spec)
    raw = b.run_job(spec, corner, b.timing_points(spec, pins),
                    b.energy_controls(spec, corner) + b.leak_controls(spec, corner), tag)
    r = b.summarize(spec, raw, pins)
    r["clipped"] = [k for k, v in raw.items() if k.startswith(("setup_", "hold_"))
                    and v.get("res") is not None and v.get("lo0") is not None
                    and abs(v["res"] - v["lo0"]) < BOUND_TOL]
    return r


def run(nproc: int, rerun: bool = False) -> dict:
    res = json.loads(RES.read_text()) if RES.is_file() and not rerun else {}
    todo = []
    for key, mk, cn, paths in jobs():
        dg = _digest(paths)
        if res.get(key, {}).get("digest") != dg:
            todo.append((key, mk(), cn, dg))
    t0 = time.time()

    def one(item):
        key, spec, cn, dg = item
        r = measure(spec, cn, "seqcmp/" + key.replace(":", "_").replace("+", "_"))
        r["digest"] = dg
        return key, r

    with ThreadPoolExecutor(max_workers=nproc) as ex:       # save each result as it lands
        for k, fut in enumerate(as_completed([ex.submit(one, item) for item in todo])):
            key, r = fut.result()
            res[key] = r
            print(f"[{k + 1}/{len(todo)}] {key} d2q={r.get('d2q')} {time.time() - t0:.0f}s", file=sys.stderr)
            _save(res)
    _save(res)
    return res


def _save(res: dict) -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    tmp = RES.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(RES)


# -------------------------------------------------------------------- area --
def lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    """MACRO name -> (width, height) um from a LEF file."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: LEF missing")
    out, cur = {}, None
    for ln in path.read_text().splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0] == "MACRO":
            cur = f[1]
        elif cur and len(f) >= 4 and f[0] == "SIZE" and f[2] == "BY":
            out[cur] = (float(f[1]), float(f[3]))
            cur = None
    if not out:
        raise ValueError(f"{path}: no MACRO SIZE found")
    return out


def areas() -> dict[str, float]:
    """alder_sc__<cell> / sky130_fd_sc_hd__<cell> -> um^2."""
    d = {k: w * h for k, (w, h) in lef_sizes(OUR_LEF).items()}
    kit = lef_sizes(KIT_LEF)
    for c in STD:
        w, h = kit[f"sky130_fd_sc_hd__{c}"]
        d[f"sky130_fd_sc_hd__{c}"] = w * h
    return d


# ------------------------------------------------------- kit Liberty (ref) --
KIT_LIB = b.KIT_SPICE.parents[1] / "lib"
KIT_LIB_CORNER = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}


def _block(text: str, start: int) -> str:
    """the {...} group opening at or after `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[i:j + 1]
    raise ValueError("unbalanced braces")


def _table(group: str, name: str) -> tuple[list[float], list[float], list[list[float]]]:
    g = _block(group, re.search(rf"\b{name}\s*\(", group).start())
    idx = [[float(x) for x in m.split(",")] for m in re.findall(r'index_\d\s*\(\s*"([^"]+)"', g)]
    vals = re.search(r"values\s*\((.*?)\)\s*;", g, re.S).group(1)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', vals)]
    return idx[0], idx[1], rows


def _interp(x1: list[float], x2: list[float], v: list[list[float]], a: float, c: float) -> float:
    def seg(xs, x):
        k = max(0, min(len(xs) - 2, sum(1 for q in xs if q <= x) - 1))
        return k, (x - xs[k]) / (xs[k + 1] - xs[k])
    i, u = seg(x1, a)
    j, w = seg(x2, c)
    return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j] + (1 - u) * w * v[i][j + 1]
            + u * w * v[i + 1][j + 1])


def kit_liberty(cell: str, cn: str) -> dict:
    """The kit's own Liberty (made from its extracted layout) at our bench point, bilinear:
    clk->Q at CLK transition 0.1 ns / load 0.01 pF, setup at 0.1 / 0.1 ns (3x3 table:
    coarse), cell_leakage_power (nW). Corner: the nearest the kit ships (tt 25C 1.80,
    ss 100C 1.60), not ours exactly."""
    path = KIT_LIB / KIT_LIB_CORNER[cn]
    text = path.read_text()
    m = re.search(rf'cell\s*\(\s*"sky130_fd_sc_hd__{cell}"\s*\)', text)
    if not m:
        raise ValueError(f"{path}: cell sky130_fd_sc_hd__{cell} not found")
    cb = _block(text, m.start())
    out = {"lib": path.name}
    q = _block(cb, re.search(r'pin\s*\(\s*"Q"\s*\)', cb).start())
    for e, tab in (("r", "cell_rise"), ("f", "cell_fall")):
        out[f"clkq_{e}"] = _interp(*_table(q, tab), SLEW, LOAD)
    d = _block(cb, re.search(r'pin\s*\(\s*"D"\s*\)', cb).start())
    for tm in re.finditer(r"timing\s*\(\s*\)", d):
        g = _block(d, tm.start())
        if re.search(r'timing_type\s*:\s*"?setup_rising', g):
            out["setup_D_r"] = _interp(*_table(g, "rise_constraint"), SLEW, SLEW)
            out["setup_D_f"] = _interp(*_table(g, "fall_constraint"), SLEW, SLEW)
    out["d2q"] = max(out["setup_D_r"] + out["clkq_r"], out["setup_D_f"] + out["clkq_f"])
    lk = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", cb)
    out["leak"] = float(lk.group(1)) if lk else None     # leakage_power_unit nW in the kit
    return out


# ------------------------------------------------------------------ render --
def f(x, d=3) -> str:
    return "fail" if x is None else f"{x:.{d}f}"


def per_edge(r: dict, k: str) -> float | None:
    """energy per clock edge (fJ): the bench measures per cycle (rise + fall edge)."""
    v = r.get(k)
    return None if v is None else v / 2


def cons(r: dict, what: str, pin: str = "D") -> str:
    """setup/hold 'r / f'; a result on the search bound prints as '<=x' (the true value is lower)."""
    out = []
    for e, dv in (("r", 1), ("f", 0)):
        v = f(r.get(f"{what}_{pin}_{e}"))
        out.append(("<=" + v) if f"{what}_{pin}_{dv}" in r.get("clipped", []) else v)
    return " / ".join(out)


def row(label: str, r: dict, area: float | None) -> str:
    scd = cons(r, "setup", "SCD") if "setup_SCD_r" in r else "-"
    cells = [label, f"{f(r['clkq_r'])} / {f(r['clkq_f'])}", cons(r, "setup"),
             cons(r, "hold"), f"**{f(r['d2q'])}**",
             f"{f(per_edge(r, 'e_idle'), 1)} / {f(per_edge(r, 'e_tog'), 1)}", f(r.get("leak"), 2),
             "-" if area is None else f"{area:.2f}", scd]
    return "| " + " | ".join(cells) + " |"


HDR = ["| cell (netlist) | clk->Q r / f | setup r / f | hold r / f | D-to-Q | E/edge idle / D toggling (fJ) "
       "| leak (nW) | area (um^2) | SCD setup r / f |", "|---|---|---|---|---|---|---|---|---|"]


def ratio(a: float | None, k: float | None) -> str:
    return "-" if a is None or k is None else f"{a / k:.2f}"


def verdicts(res: dict, A: dict) -> list[str]:
    """Goal lines: clk->Q and D-to-Q no worse than the kit, area within 1.1x."""
    L = ["## Goals (issue 5): met or missed", "",
         "Ours extracted (pex) and ours schematic (sch) against the kit schematic, each figure as",
         "ours / kit. clk->Q is the worse of rise and fall; D-to-Q the worse edge.", "",
         "The last two columns put ours pex beside the kit's own Liberty (`kit lib`: the vendor's",
         "characterization, which includes its layout parasitics; bilinear at our bench point, at the",
         "nearest corner the kit ships: tt 25C 1.80 V, ss 100C 1.60 V - not our ss 125C 1.62 V).", "",
         "| cell | corner | clk->Q pex / kit | D-to-Q pex / kit | clk->Q sch / kit | D-to-Q sch / kit "
         "| area ours / kit | goal clk->Q (pex, sch) | goal D-to-Q (pex, sch) | goal area <= 1.1x "
         "| clk->Q pex / kit lib | D-to-Q pex / kit lib |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in STD:
        for cn in STD_CORNERS:
            p, s, k = (res.get(f"{w}:{c}:{cn}") for w in ("pex", "sch", "kit"))
            if not (p and s and k):
                continue
            cq = lambda r: None if None in (r["clkq_r"], r["clkq_f"]) else max(r["clkq_r"], r["clkq_f"])
            ok = lambda a, bb: "fail" if a is None or bb is None else ("met" if a <= bb else "missed")
            ar = A[f"alder_sc__{c}"] / A[f"sky130_fd_sc_hd__{c}"]
            kl = kit_liberty(c, cn)
            L.append(f"| {c} | {cn} | {f(cq(p))} / {f(cq(k))} | {f(p['d2q'])} / {f(k['d2q'])} | "
                     f"{f(cq(s))} / {f(cq(k))} | {f(s['d2q'])} / {f(k['d2q'])} | {ar:.2f}x | "
                     f"{ok(cq(p), cq(k))}, {ok(cq(s), cq(k))} | {ok(p['d2q'], k['d2q'])}, {ok(s['d2q'], k['d2q'])} | "
                     f"{'met' if ar <= AREA_GOAL else 'missed'} | {f(cq(p))} / {f(cq(kl))} | "
                     f"{f(p['d2q'])} / {f(kl['d2q'])} |")
    return L + [""]


def lc_summary(res: dict, A: dict) -> list[str]:
    L = ["### Synchronous vs asynchronous conversion (extracted netlists)", "",
         "D-to-Q (ns), energy per clock edge with D idle / toggling (fJ), leakage (nW) and area (um^2).",
         "Asynchronous reference: the faster (by D-to-Q) of the converters measured at that point",
         "driving our dfxtp_1. lssdfxtp_1 (scan version) for information.", "",
         "| corner | lsdfxtp_1 D-to-Q | converter + dfxtp_1 D-to-Q | ratio | lsdfxtp_1 E idle / tog "
         "| reference E idle / tog | lsdfxtp_1 leak | reference leak | lsdfxtp_1 area | reference area "
         "| lssdfxtp_1 D-to-Q |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cn in LC_CORNERS:
        o, os_ = res.get(f"pex:lsdfxtp_1:{cn}"), res.get(f"pex:lssdfxtp_1:{cn}")
        cands = [(res.get(f"pex:{cv}+dfxtp_1:{cn}"), cv) for cv in CONVERTERS]
        cands = [(r, cv) for r, cv in cands if r and r.get("d2q") is not None]
        if not o or not cands:
            continue
        r, cv = min(cands, key=lambda x: x[0]["d2q"])
        e = lambda x: f"{f(per_edge(x, 'e_idle'), 1)} / {f(per_edge(x, 'e_tog'), 1)}"
        L.append(f"| {LC_LABEL[cn]} | {f(o['d2q'])} | {f(r['d2q'])} ({cv}) | "
                 f"{ratio(o['d2q'], r['d2q'])} | {e(o)} | {e(r)} | {f(o.get('leak'), 2)} | "
                 f"{f(r.get('leak'), 2)} | {A['alder_sc__lsdfxtp_1']:.2f} | "
                 f"{A[f'alder_sc__{cv}'] + A['alder_sc__dfxtp_1']:.2f} | {f(os_['d2q']) if os_ else '-'} |")
    return L + [""]


def render(res: dict) -> str:
    A = areas()
    L = ["# Sequential cells beside the kit (after layout)", "",
         "Generated by `.venv/bin/python bench/seq_compare.py -j 2` (results cached in",
         "`build/seqcmp/results.json`). Every figure below is an ngspice run in the same bench",
         "(`design/seqdesign/bench.py`, reusing alder.char's deck and sequential bisection).", "",
         "## Netlists used (fairness)", "",
         "* **ours pex**: `build/pex/alder_sc__<cell>.spice`, Magic extraction of the signed-off layout",
         "  with R and C parasitics. This is what the Liberty ships.",
         "* **ours sch**: `cells/<cell>/alder_sc__<cell>.cdl`, the schematic netlist (no parasitics).",
         "* **kit**: `sky130_fd_sc_hd__<cell>` from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
         "sky130_fd_sc_hd.spice`, read in place. It is a **schematic netlist without parasitics**, so",
         "  *ours pex vs kit* handicaps us (wire R/C only on our side); *ours sch vs kit* is like for like.",
         "* Areas: LEF `SIZE` of each macro: ours `lef/alder_sc.lef` (row 3.33 um), kit",
         "  `sky130_fd_sc_hd.lef` (row 2.72 um), read in place.", "",
         "## Benches", "",
         "* clk->Q: CLK and D slew 0.1 ns (20-80 %), Q load 0.01 pF, CLK 50 % -> Q 50 %, r / f = Q edge.",
         "* setup / hold: bisection on a 10 % clk->Q push-out (alder.char.seq criterion), r / f = D edge,",
         "  Q load 0.01 pF. Negative hold is allowed. `<=x` marks a result on the lower search bound",
         "  (the bisection window was too small; the true value is below x).",
         "* D-to-Q = setup + clk->Q of the same edge; the worse edge is shown.",
         "* Energy per clock edge = measured energy per clock cycle / 2 (a cycle has one rising and one",
         "  falling CLK edge), mean of 4 cycles, all sources counted (supplies and CLK/D drivers), Q",
         "  load 1 fF. idle: D constant; toggling: D (and Q) change every cycle. Period 4 ns (tt), 8 ns (ss).",
         "* Leakage: supply power averaged over CLK in {0,1} x stored Q in {0,1}, other inputs in the",
         "  D-capturing state (SCE=0, DE=1).",
         "* Scan cells: SCD setup with SCE=1.", ""]
    L += verdicts(res, A)
    for cn in STD_CORNERS:
        L += [f"## {CORNER_LABEL[cn]}: ours vs kit", ""] + HDR
        for c in STD:
            for who, lab in (("pex", f"alder_sc__{c} (pex)"), ("sch", f"alder_sc__{c} (sch)"),
                             ("kit", f"sky130_fd_sc_hd__{c} (kit sch)")):
                r = res.get(f"{who}:{c}:{cn}")
                if r:
                    a = A[f"sky130_fd_sc_hd__{c}"] if who == "kit" else A[f"alder_sc__{c}"]
                    L.append(row(lab, r, a))
        L.append("")
    L += ["## Level-converting flops: synchronous vs asynchronous conversion", "",
          "D at VDDL swing, everything else at VPWR. References (bench-only wrappers, no wire between",
          "the cells): our asynchronous converters `lsdcvs_1` / `lsdcvs_2` (A -> X) driving our",
          "`dfxtp_1`, all extracted netlists. lsdcvs_2 (the x2 drive) was benched at tt only.",
          "Area of a reference = sum of the two cells' LEF areas.", ""]
    L += lc_summary(res, A)
    for cn in LC_CORNERS:
        L += [f"### {LC_LABEL[cn]}", ""] + HDR
        for src in SOURCES:
            for key, lab, cells in (
                    ("lsdfxtp_1", "alder_sc__lsdfxtp_1", ["lsdfxtp_1"]),
                    ("lsdcvs_1+dfxtp_1", "lsdcvs_1 -> dfxtp_1", ["lsdcvs_1", "dfxtp_1"]),
                    ("lsdcvs_2+dfxtp_1", "lsdcvs_2 -> dfxtp_1", ["lsdcvs_2", "dfxtp_1"]),
                    ("lssdfxtp_1", "alder_sc__lssdfxtp_1", ["lssdfxtp_1"])):
                r = res.get(f"{src}:{key}:{cn}")
                if r:
                    L.append(row(f"{lab} ({src})", r, sum(A[f"alder_sc__{c}"] for c in cells)))
        L.append("")
    notes = ROOT / "design" / "seqdesign" / "sequentials_findings.md"
    if notes.is_file():
        L.append(notes.read_text().rstrip())
    return "\n".join(L) + "\n"


def write(res: dict) -> Path:
    tmp = REPORT.with_suffix(".md.tmp")
    tmp.write_text(render(res))
    tmp.replace(REPORT)
    return REPORT


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="parallel ngspice processes")
    ap.add_argument("--rerun", action="store_true", help="ignore the results cache")
    ap.add_argument("--render", action="store_true", help="only re-render from the cache")
    a = ap.parse_args(argv)
    if a.render:
        if not RES.is_file():
            print(f"error: {RES} missing; run without --render first", file=sys.stderr)
            return 2
        res = json.loads(RES.read_text())
    else:
        res = run(a.j, a.rerun)
    print(write(res))
    return 0


if __name__ == "__main__":
    sys.exit(main())
