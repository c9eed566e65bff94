"""ngspice benches for flip-flops (ours and the sky130_fd_sc_hd references).

Reuses alder.char: `common.deck` (model section, supplies, PWL input
sources, load caps), `runner.parse` (@R lines) and the sequential controls of
`alder.char.seq` (clk->Q, setup/hold search on a 10 % clk->Q push-out, both
data edges).  Everything a job needs runs in one
ngspice process (one model load).  Raw output: build/seqdesign/run/...

Figures (ns, fJ, nW):
  clkq_r/f    CLK 50% -> Q 50%, CLK and D slew 0.1 ns (20-80), Q load 0.01 pF
  setup/hold  per data edge (r/f), CLK/D slew 0.1 ns, Q load 0.01 pF
  d2q_r/f     setup + clk->Q of the same Q edge; d2q = max of both
  e_idle      energy per clock cycle (one rising + one falling CLK edge),
              D constant;  e_tog: D toggles every cycle (Q toggles), Q load
              1 fF; all sources (supplies and input drivers) counted
  leak        mean supply power over CLK in {0,1} x stored Q in {0,1}
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from alder import spice
from alder.char import common as sim
from alder.char import runner, seq
from alder.char.common import Point, SLEW_SPAN
from alder.char.common import fmt as _f
from alder.char.spec import BoolFunc, CellSpec, PinSpec, SeqSpec, ROOT, read_subckt
from tech.corners import Corner

BUILD = ROOT / "build" / "seqdesign"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SLEW = 0.1          # ns 20-80, CLK and data
LOAD = 0.01         # pF on Q for clk->Q and constraints
MAXPROC = 3

NEXT_STATE = {
    "dfxtp": "D", "lsdfxtp": "D",
    "sdfxtp": "(D&!SCE)|(SCD&SCE)", "lssdfxtp": "(D&!SCE)|(SCD&SCE)",
    "edfxtp": "(D&DE)|(IQ&!DE)",
    "sedfxtp": "(((D&DE)|(IQ&!DE))&!SCE)|(SCD&SCE)",
}
# side values that make D the active data input
D_SIDE = {"SCE": 0, "DE": 1}

CORNERS = {
    "tt": Corner("tt", 27, 1.80, 1.20), "ss": Corner("ss", 125, 1.62, 1.08),
    "tt09": Corner("tt", 27, 1.80, 0.90), "ss081": Corner("ss", 125, 1.62, 0.81),
}


def base(cell: str) -> str:
    return cell.split("__")[-1].rsplit("_", 1)[0]


def make_spec(name: str, netlist: Path, subckt: str) -> CellSpec:
    """CellSpec for a flop netlist (ours or kit); pin roles from the port names."""
    ports, devs, text = read_subckt(netlist, subckt)
    lc = "VDDL" in ports
    pins = []
    for p in ports:
        if p in ("VGND", "VNB", "VPB", "VPWR", "VDDL"):
            continue
        d = "output" if p == "Q" else "input"
        pins.append(PinSpec(p, d, function="IQ" if p == "Q" else None,
                            related_power="VDDL" if (lc and p == "D") else "VPWR",
                            clock=p == "CLK", level_shifter_data=lc and p == "D"))
    b = base(name) if not name.startswith("lcref") else ("lssdfxtp" if "SCD" in ports else "lsdfxtp")
    seq = SeqSpec(clock="CLK", next_state=NEXT_STATE[b],
                  scan_in="SCD" if "SCD" in ports else None,
                  scan_enable="SCE" if "SCE" in ports else None)
    return CellSpec(name=name, subckt=subckt, netlist=Path(netlist), kind="seq", area=0.0,
                    pins=pins, ports=ports, devices=devs, seq=seq, netlist_text=text)


def kit_spec(cell: str) -> CellSpec:
    return make_spec(f"sky130_fd_sc_hd__{cell}", KIT_SPICE, f"sky130_fd_sc_hd__{cell}")


def our_spec(cell: str, netlist: Path | None = None) -> CellSpec:
    p = netlist or ROOT / "cells" / cell / f"alder_sc__{cell}.cdl"
    return make_spec(f"alder_sc__{cell}", p, f"alder_sc__{cell}")


def dcvs_ref_spec(ref: str = "dfxtp_1", conv: str = "plain") -> CellSpec:
    """Kit flop preceded by a DCVS converter (bench only), D at VDDL swing.
    conv "plain": svt DCVS (VDDL inverter 0.42/0.42, pull-downs 0.65, cross-coupled
    pfets 0.42) feeding the kit D from Y;  conv "ours": the very front end of our
    lsdfxtp_1 (interrupted DCVS + lvt VDDL pfet + VDDH buffer).  If another engineer
    has committed cells/lsdcvs_1, it is used for "plain" instead."""
    from . import netlists as nl
    BUILD.mkdir(parents=True, exist_ok=True)
    name = f"lcref_{conv}_{ref}"
    p = BUILD / f"{name}.sp"
    lsd = ROOT / "cells" / "lsdcvs_1" / "alder_sc__lsdcvs_1.cdl"
    hdr = f"* kit {ref} preceded by a DCVS converter (bench reference only)\n.include {KIT_SPICE}\n"
    if conv == "plain" and lsd.exists():
        lp, _, _ = read_subckt(lsd, "alder_sc__lsdcvs_1")
        conn = " ".join({"A": "D", "X": "DH", "Y": "DH"}.get(q, q) for q in lp)
        body, dnode = f".include {lsd}\nXLS {conn} alder_sc__lsdcvs_1\n", "DH"
        hdr += f"* converter: cells/lsdcvs_1 ({lsd})\n"
    else:
        n = nl.Net()
        dnode = nl.lc_front(n, nl.PLAIN_DCVS if conv == "plain" else nl.LC)
        body = "".join(f"{d[0]} {d[2]} {d[3]} {d[4]} {d[5]} {d[6]} w={d[7]:g} l={d[8]:g}\n" for d in n.devs)
    kp = read_subckt(KIT_SPICE, f"sky130_fd_sc_hd__{ref}")[0]
    ins = [q for q in kp if q not in ("VGND", "VNB", "VPB", "VPWR", "Q")]
    conn = " ".join(dnode if q == "D" else q for q in kp)
    p.write_text(hdr + f".SUBCKT {name} {' '.join(ins)} VGND VNB VPB VPWR VDDL Q\n" + body +
                 f"XF {conn} sky130_fd_sc_hd__{ref}\n.ENDS\n")
    s = make_spec(name, p, name)
    kit = read_subckt(KIT_SPICE, f"sky130_fd_sc_hd__{ref}")[1]
    s.devices = s.devices + kit
    return s


# --------------------------------------------------------------------------
def _arc_side(spec: CellSpec, pin: str) -> dict:
    ins = [p.name for p in spec.inputs if p.name not in ("CLK", pin)]
    if pin == "D":
        return {n: D_SIDE.get(n, 0) for n in ins}
    if pin == "SCD":
        return {n: (1 if n in ("SCE", "DE") else 0) for n in ins}
    raise ValueError(pin)


def timing_points(spec: CellSpec, pins=("D",)) -> list[Point]:
    pts = []
    side = _arc_side(spec, "D")
    pts.append(Point("seq", "clkq", pin="D", out="Q", side=side, slew=SLEW, load=LOAD,
                     extra={"what": "clkq", "dslew": SLEW, "pol": 1}))
    for pin in pins:
        sd = _arc_side(spec, pin)
        for what in ("setup", "hold"):
            for dv in (1, 0):
                pts.append(Point("seq", f"{what}_{pin}_{dv}", pin=pin, out="Q", side=sd, slew=SLEW,
                                 load=LOAD, extra={"what": what, "dslew": SLEW, "dv": dv, "qv": dv}))
    return pts


def _src_names(spec, corner):
    return ([f"VS_{s}" for s in sim.supply_voltages(spec, corner)] +
            [f"VIN_{p.name}" for p in spec.inputs])


def _power_expr(spec, corner):
    terms = []
    for s, v in sim.supply_voltages(spec, corner).items():
        if v:
            terms.append(f"{_f(v)}*i(VS_{s})")
    for p in spec.inputs:
        terms.append(f"v({p.name})*i(VIN_{p.name})")
    return "-(" + " + ".join(terms) + ")"


def _dc(spec, corner, pin, val):
    v = sim.pin_swing(spec, corner, pin) * val
    return f"alter @VIN_{pin}[pwl] = [ 0 {_f(v)} 1 {_f(v)} ]"


def _pwl(pin, pts):
    return f"alter @VIN_{pin}[pwl] = [ " + " ".join(f"{_f(t)} {_f(v)}" for t, v in pts) + " ]"


def clock_pwl(vck, period, n, tr):
    pts = [(0, 0)]
    for k in range(n):
        t = (k + 0.5) * period
        pts += [(t, 0), (t + tr, vck), (t + period / 2, vck), (t + period / 2 + tr, 0)]
    return pts


def period_for(corner: Corner) -> float:
    return 4e-9 if corner.proc == "tt" else 8e-9


def energy_controls(spec: CellSpec, corner: Corner, tag="E") -> list[str]:
    """e_idle, e_tog (J per clock cycle)."""
    C = []
    T = period_for(corner)
    tr = SLEW * 1e-9 / SLEW_SPAN
    vck = sim.pin_swing(spec, corner, "CLK")
    vd = sim.pin_swing(spec, corner, "D")
    n = 6
    side = _arc_side(spec, "D")
    for pin, val in side.items():
        C.append(_dc(spec, corner, pin, val))
    for o in spec.outputs:
        C.append(f"alter CL_{o.name} = 1e-15")
    C.append(_pwl("CLK", clock_pwl(vck, T, n, tr)))
    pw = _power_expr(spec, corner)
    t0, t1 = 2 * T, 6 * T          # cycles 2..5: edges at 2.5T .. 5.5T
    for mode in ("idle", "tog"):
        if mode == "idle":
            C.append(_pwl("D", [(0, 0), (1, 0)]))
        else:
            d = [(0, 0)]
            lv = 0.0
            for k in range(1, n):        # D changes at k*T (CLK high mid-phase... before edge k+0.5)
                nv = vd - lv
                d += [(k * T, lv), (k * T + tr, nv)]
                lv = nv
            C.append(_pwl("D", d))
        C.append(f"tran {_f(tr / 10)} {_f(n * T)} 0 {_f(tr / 10)}")
        C.append(f"let pw = {pw}")
        C.append(f"meas tran e_{mode} integ pw from={_f(t0)} to={_f(t1)}")
        C.append(f'echo "@R {tag} e_{mode} $&e_{mode}"')
        if mode == "tog":
            for k in range(2, 6):
                C.append(f"meas tran qv{k} find v(Q) at={_f((k + 0.45) * T)}")
                C.append(f'echo "@R {tag} qv{k} $&qv{k}"')
        C.append("destroy all")
    return C


def leak_controls(spec: CellSpec, corner: Corner, tag="L") -> list[str]:
    C = []
    vck = sim.pin_swing(spec, corner, "CLK")
    vd = sim.pin_swing(spec, corner, "D")
    tr = 0.1e-9
    side = _arc_side(spec, "D")
    for pin, val in side.items():
        C.append(_dc(spec, corner, pin, val))
    sup = [s for s, v in sim.supply_voltages(spec, corner).items() if v]
    for q in (0, 1):
        for ck in (0, 1):
            # capture q at 2 ns, end at clock level ck, settle 30 ns
            C.append(_pwl("D", [(0, q * vd), (1, q * vd)]))
            cl = [(0, 0), (2e-9, 0), (2e-9 + tr, vck), (4e-9, vck)]
            cl += [(4e-9 + tr, vck * ck), (1, vck * ck)]
            C.append(_pwl("CLK", cl))
            C.append(f"tran 20p 30n 0 0.5n")
            terms = " + ".join(f"{_f(sim.supply_voltages(spec, corner)[s])}*i(VS_{s})" for s in sup)
            C.append(f"let pl = -({terms})")
            C.append(f"meas tran l{q}{ck} avg pl from=28n to=30n")
            C.append(f"meas tran lq{q}{ck} find v(Q) at=29n")
            C.append(f'echo "@R {tag} l{q}{ck} $&l{q}{ck}"')
            C.append(f'echo "@R {tag} lq{q}{ck} $&lq{q}{ck}"')
            C.append("destroy all")
    return C


def func_controls(spec: CellSpec, corner: Corner, seq: list[dict], tag="F", period=4e-9) -> list[str]:
    """Apply per-cycle input values (dict pin -> 0/1, changed mid-low-phase... at k*T),
    clock rising at (k+0.5)T; report v(Q) just before the next rising edge."""
    C = []
    n = len(seq)
    tr = SLEW * 1e-9 / SLEW_SPAN
    vck = sim.pin_swing(spec, corner, "CLK")
    C.append(_pwl("CLK", clock_pwl(vck, period, n, tr)))
    for p in spec.inputs:
        if p.name == "CLK":
            continue
        sw = sim.pin_swing(spec, corner, p.name)
        pts = []
        for k, st in enumerate(seq):
            v = sw * st.get(p.name, 0)
            t = k * period
            pts += [(t + (tr if k else 0), v), (t + period - 1e-12, v)] if k else [(0, v), (period - 1e-12, v)]
        C.append(_pwl(p.name, pts))
    C.append(f"tran {_f(tr / 5)} {_f(n * period)} 0 {_f(tr / 5)}")
    for k in range(n):
        C.append(f"meas tran q{k} find v(Q) at={_f((k + 1.45) * period if k < n - 1 else (n - 0.02) * period)}")
        C.append(f'echo "@R {tag} q{k} $&q{k}"')
    C.append(f"meas tran qmax max v(Q) from={_f(period)} to={_f(n * period)}")
    C.append(f"meas tran qmin min v(Q) from={_f(period)} to={_f(n * period)}")
    C.append(f'echo "@R {tag} qmax $&qmax"')
    C.append(f'echo "@R {tag} qmin $&qmin"')
    C.append("destroy all")
    return C


def run_job(spec: CellSpec, corner: Corner, points: list[Point], extra: list[str], tag: str) -> dict:
    """One ngspice process: seq points (alder.char controls) + extra control lines."""
    rundir = BUILD / "run" / tag
    rundir.mkdir(parents=True, exist_ok=True)
    controls = [ln for p in points for ln in seq.control(spec, corner, p)]
    text = sim.deck(spec, corner, controls + extra)
    spice.run(text, rundir)                 # one-thread init file (alder/spice.py)
    return runner.parse((rundir / "ngspice.log").read_text(errors="replace"))


def measure(spec: CellSpec, corner: Corner, pins=("D",), energy=True, leak=True, tag=None) -> dict:
    tag = tag or f"{spec.name}@{corner.name}"
    pts = timing_points(spec, pins)
    extra = (energy_controls(spec, corner) if energy else []) + (leak_controls(spec, corner) if leak else [])
    r = run_job(spec, corner, pts, extra, tag)
    return summarize(spec, r, pins)


def summarize(spec, r, pins=("D",)) -> dict:
    ns = lambda x: None if x is None else x * 1e9
    out = {"cell": spec.name, "n_dev": len(spec.devices), "w_tot": round(sum(d.w for d in spec.devices), 2)}
    q = r.get("clkq", {})
    out["clkq_r"], out["clkq_f"] = ns(q.get("dl1")), ns(q.get("dl0"))
    for pin in pins:
        for what in ("setup", "hold"):
            for dv, e in ((1, "r"), (0, "f")):
                rr = r.get(f"{what}_{pin}_{dv}", {})
                ok = rr.get("ref") is not None and rr.get("res") is not None
                out[f"{what}_{pin}_{e}"] = ns(rr.get("res")) if ok else None
    try:
        out["d2q_r"] = out["setup_D_r"] + out["clkq_r"]
        out["d2q_f"] = out["setup_D_f"] + out["clkq_f"]
        out["d2q"] = max(out["d2q_r"], out["d2q_f"])
    except TypeError:
        out["d2q_r"] = out["d2q_f"] = out["d2q"] = None
    e = r.get("E", {})
    if e:
        out["e_idle"] = e.get("e_idle") and e["e_idle"] / 4 * 1e15     # fJ per cycle (4 cycles)
        out["e_tog"] = e.get("e_tog") and e["e_tog"] / 4 * 1e15
        out["tog_q"] = [e.get(f"qv{k}") for k in range(2, 6)]
    lk = r.get("L", {})
    if lk:
        vals = [lk.get(f"l{q}{c}") for q in (0, 1) for c in (0, 1)]
        out["leak"] = sum(vals) / 4 * 1e9 if None not in vals else None    # nW
        out["leak_q"] = [lk.get(f"lq{q}{c}") for q in (0, 1) for c in (0, 1)]
    return out


def run_many(jobs: list[tuple], nproc: int = MAXPROC) -> list[dict]:
    """jobs: (spec, corner, kwargs) -> summaries, at most nproc ngspice at a time."""
    with ThreadPoolExecutor(max_workers=nproc) as ex:
        futs = [ex.submit(measure, s, c, **kw) for s, c, kw in jobs]
        return [f.result() for f in futs]
