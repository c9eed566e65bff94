"""Combinational cells (and the leakage of every cell without a clock): arcs from the
function, the points of their NLDM tables, the control lines that simulate them, the check of
a point's results and the assembly of tables.

Layer 3 of alder.char: imports spec and common only.
"""
from __future__ import annotations

import statistics
from dataclasses import dataclass

from tech.corners import Corner

from .common import (DELAY_TH, ENERGY_SUPPLIES, SLEW_HI, SLEW_LO, SLEW_SPAN, Point, SimError, Settings, dc_source, echo,
                     fmt, load_axis, pin_swing, settle_time, supply_voltages)
from .spec import BoolFunc, CellSpec


# a window has settled when the supply current at its end, off its DC value, times the window is
# within SETTLE_REL of the edge's internal energy plus SETTLE_ABS (check(); else a 4x window)
SETTLE_REL, SETTLE_ABS = 0.02, 0.05e-15


@dataclass
class CombArc:
    pin: str
    out: str
    sense: str                  # positive_unate | negative_unate
    side: dict                  # values of the other inputs
    when: str | None            # when condition (only for binate pins)

    @property
    def name(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.pin}->{self.out} ({self.sense}{w})"


def _cond(side: dict) -> str:
    return "&".join(f"{k}" if v else f"!{k}" for k, v in side.items())


def comb_arcs(cell: CellSpec) -> list[CombArc]:
    arcs = []
    ins = [p.name for p in cell.inputs]
    for o in cell.outputs:
        if not o.function or o.function.strip() in ("0", "1"):
            continue
        f = BoolFunc(o.function)
        for pin in f.vars():
            if pin not in ins:
                continue              # e.g. internal state IQ (sequential)
            others = [n for n in f.vars() if n != pin and n in ins]
            found: dict[str, list[dict]] = {}
            for bits in range(2 ** len(others)):
                side = {n: (bits >> k) & 1 for k, n in enumerate(others)}
                f0, f1 = f({**side, pin: 0}), f({**side, pin: 1})
                if f0 != f1:
                    found.setdefault("positive_unate" if f1 else "negative_unate", []).append(side)
            binate = len(found) > 1
            for sense, sides in found.items():
                side = sides[0]
                arcs.append(CombArc(pin, o.name, sense, side, _cond(side) if binate and side else None))
    return arcs


# --------------------------------------------------------------------------
# Plan
# --------------------------------------------------------------------------
def leak_points(cell: CellSpec) -> list[Point]:
    """One leakage point per input state (every cell; flip-flops simulate theirs in seq.py)."""
    return [Point("leak", f"L{k}", arc="leakage", side=state) for k, state in enumerate(cell.states())]


def plan(cell: CellSpec, corner: Corner, st: Settings) -> tuple[list[Point], dict]:
    """The combinational points of a cell (none for a flip-flop) and the plan data to assemble them."""
    pts: list[Point] = []
    arcs = comb_arcs(cell) if cell.kind != "seq" else []
    info = {"arcs": arcs, "slews": st.axis(st.slews), "loads": {}}
    for a_i, a in enumerate(arcs):
        loads = load_axis(cell, a.out, st)
        info["loads"][a.out] = loads
        for i, s in enumerate(info["slews"]):
            for j, c in enumerate(loads):
                pts.append(Point("comb", f"A{a_i}_{i}_{j}", arc=a.name, pin=a.pin, out=a.out,
                                 side=dict(a.side),
                                 out_first="rise" if a.sense == "positive_unate" else "fall",
                                 slew=s, load=c))
    return pts, info


# --------------------------------------------------------------------------
# Control lines
# --------------------------------------------------------------------------
def leak_control(cell: CellSpec, corner: Corner, pt: Point) -> list[str]:
    """Supply currents at the DC operating point of one input state."""
    sv = supply_voltages(cell, corner)
    C = [f"echo \"@P {pt.pid}\""]
    for pin, val in pt.side.items():
        C.append(dc_source(cell, corner, pin, val))
    C.append("op")
    names = []
    for s in sv:
        C.append(f"let i_{s} = vs_{s.lower()}#branch")
        names.append(f"i_{s}")
    return C + echo(pt.pid, names)


def arc_control(cell: CellSpec, corner: Corner, pt: Point) -> list[str]:
    """One table point: the input rises (edge 1) and falls (edge 2) at the point's slew with the
    point's load; delays, slews, input charge, settled output and supply charge of each edge."""
    sv = supply_voltages(cell, corner)
    vin = pin_swing(cell, corner, pt.pin)
    vo = pin_swing(cell, corner, pt.out)
    tr = pt.slew * 1e-9 / SLEW_SPAN
    th = settle_time(cell, corner, pt) + tr
    td = 20e-12
    t2 = td + tr + th
    tstop = t2 + tr + th
    tmax = min(max(tr / 10, 0.5e-12), 20e-12)
    C = [f"echo \"@P {pt.pid}\""]
    for pin, val in pt.side.items():
        C.append(dc_source(cell, corner, pin, val))
    # the static supply currents of the state each edge leaves (edge 1: the pin high, edge 2: low),
    # at the DC operating point: check() holds the current at the end of each window to them
    for e, v in ((1, vin), (2, 0.0)):
        C += [f"alter @VIN_{pt.pin}[pulse] = [ {fmt(v)} {fmt(v)} 0 1p 1p 1 2 ]", "op"]
        for s in sv:
            if s in ENERGY_SUPPLIES:
                C.append(f"let j{s}{e} = vs_{s.lower()}#branch")
        C += echo(pt.pid, [f"j{s}{e}" for s in sv if s in ENERGY_SUPPLIES])
    C.append(f"alter @VIN_{pt.pin}[pulse] = [ 0 {fmt(vin)} {fmt(td)} {fmt(tr)} {fmt(tr)} {fmt(th)} 1 ]")
    for o in cell.outputs:
        C.append(f"alter CL_{o.name} = {fmt(pt.load * 1e-12 if o.name == pt.out else 1e-18)}")
    C.append(f"tran {fmt(tmax)} {fmt(tstop)} 0 {fmt(tmax)}")
    o1 = pt.out_first
    o2 = "fall" if o1 == "rise" else "rise"
    q, a = f"v({pt.out})", f"v({pt.pin})"
    lo, hi, mid = SLEW_LO * vo, SLEW_HI * vo, DELAY_TH * vo
    for e, idir, odir, t0, t1 in ((1, "rise", o1, td, t2), (2, "fall", o2, t2, tstop)):
        a0, a1 = (lo, hi) if odir == "rise" else (hi, lo)
        C += [
            f"meas tran dl{e} trig {a} val={fmt(DELAY_TH * vin)} {idir}=1 targ {q} val={fmt(mid)} {odir}=1",
            f"meas tran sl{e} trig {q} val={fmt(a0)} {odir}=1 targ {q} val={fmt(a1)} {odir}=1",
            # the pin's charge until the cell has settled (t1), not over the ramp alone: the
            # Miller charge of the switching gates arrives after a fast ramp has ended
            f"meas tran qi{e} integ i(VIN_{pt.pin}) from={fmt(t0)} to={fmt(t1)}",
            f"meas tran vf{e} find {q} at={fmt(t1 * 0.9999)}",
        ]
        for s in sv:
            if s in ENERGY_SUPPLIES:
                # the static current the edge leaves (settled at t1), not the one before it: the
                # window is mostly after the edge, and a cell's leakage can differ 400x between
                # the two states (inv_4 ss 125C: 0.078 and 34.9 nW; over a 32 ns window the
                # state before the edge made fall_power 1.1 fJ too large)
                C += [f"meas tran q{s}{e} integ i(VS_{s}) from={fmt(t0)} to={fmt(t1)}",
                      f"meas tran i{s}{e} find i(VS_{s}) at={fmt(t1 * 0.9999)}"]
    names = [f"{k}{e}" for e in (1, 2) for k in ("dl", "sl", "qi", "vf")]
    names += [f"{k}{s}{e}" for e in (1, 2) for s in sv if s in ENERGY_SUPPLIES for k in ("q", "i")]
    C += echo(pt.pid, names)
    C.append(f'echo "@R {pt.pid} window {fmt(tr)} {fmt(th)} {fmt(t2)} {fmt(tstop)}"')
    C.append("destroy all")
    return C


def control(cell: CellSpec, corner: Corner, pt: Point) -> list[str]:
    if pt.kind == "leak":
        return leak_control(cell, corner, pt)
    if pt.kind == "comb":
        return arc_control(cell, corner, pt)
    raise SimError(f"comb: unknown point kind {pt.kind}")


# --------------------------------------------------------------------------
# Check and assembly
# --------------------------------------------------------------------------
def check(cell: CellSpec, corner: Corner, p: Point, r: dict) -> str | None:
    """None if the point's results are complete and settled, else the reason."""
    if p.kind == "leak":
        miss = [k for k, v in r.items() if v is None]
        return f"missing {miss}" if miss or not r else None
    need = ["dl1", "sl1", "dl2", "sl2", "qi1", "qi2", "vf1", "vf2"]
    miss = [k for k in need if r.get(k) is None]
    if miss:
        return f"measurement(s) {', '.join(miss)} failed (output did not switch?)"
    vo = pin_swing(cell, corner, p.out)
    hi1 = p.out_first == "rise"
    for e, want_hi in ((1, hi1), (2, not hi1)):
        v = r[f"vf{e}"]
        if abs(v - (vo if want_hi else 0.0)) > 0.02 * vo:
            return f"output not settled at end of edge {e} window (v={v:.3f} V)"
    if r["sl1"] <= 0 or r["sl2"] <= 0:
        return "non-positive transition"
    # the supplies must have settled too, not the output alone: a window that ends while internal
    # nodes still switch leaves their current in the static current the energy subtracts
    # (lsnor2_1 B rise at tt / VDDL 1.2 V, slew 0.01 ns: output within 2 % at 1.84 ns, VPWR still
    # 4.7 uA, 26 nA at 4 ns).  The current of a node that a transistor in subthreshold pulls
    # decays as 1/t (lsnor2_1: excess current x time x VPWR stays at 0.3-0.4 fJ from 16 ns to
    # 2 us), so the bound is relative: SETTLE_REL of the edge's internal energy plus SETTLE_ABS.
    sv = supply_voltages(cell, corner)
    tr, th, t2, tstop = r["window"]
    for e, win in ((1, t2 - 20e-12), (2, tstop - t2)):
        off = energy = 0.0
        for s in sv:
            if s in ENERGY_SUPPLIES:
                q, i, j = r.get(f"q{s}{e}"), r.get(f"i{s}{e}"), r.get(f"j{s}{e}")
                if q is None or i is None or j is None:
                    return f"supply {s}: no charge or current of edge {e} or no DC current"
                off += abs(sv[s] * (i - j)) * win
                energy += -sv[s] * (q - i * win)
        if (e == 1) == hi1:                       # the output rises on this edge: less the load's C V^2
            energy -= p.load * 1e-12 * vo * vo
        if off > SETTLE_REL * abs(energy) + SETTLE_ABS:
            return (f"supply current not settled at end of edge {e} window ({off * 1e15:.3g} fJ over "
                    f"the window from the DC static current, internal energy {energy * 1e15:.3g} fJ)")
    return None


def assemble_leakage(cell: CellSpec, corner: Corner, pts: list[Point], res: dict, out: dict) -> None:
    """leakage per state (nW: power delivered by all supplies) and the cell's mean."""
    sv = supply_voltages(cell, corner)
    for p in pts:
        if p.kind == "leak":
            r = res[p.pid]
            pw = -sum(sv[s] * r[f"i_{s}"] for s in sv) * 1e9
            out["leakage"].append((dict(p.side), max(pw, 0.0)))
    out["cell_leakage"] = (sum(v for _, v in out["leakage"]) / len(out["leakage"])
                           if out["leakage"] else 0.0)


def assemble(cell: CellSpec, corner: Corner, info: dict, res: dict, out: dict) -> None:
    """Delay, transition and internal-power tables of every arc, and the input capacitances."""
    sv = supply_voltages(cell, corner)
    caps: dict[str, dict[str, list[float]]] = {}
    for a_i, a in enumerate(info["arcs"]):
        slews, loads = info["slews"], info["loads"][a.out]
        vo = pin_swing(cell, corner, a.out)
        vin = pin_swing(cell, corner, a.pin)
        T = {k: [[0.0] * len(loads) for _ in slews] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        P = {k: [[0.0] * len(loads) for _ in slews] for k in ("rise_power", "fall_power")}
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = res[f"A{a_i}_{i}_{j}"]
                tr, th, t2, tstop = r["window"]
                win = {1: t2 - 20e-12, 2: tstop - t2}
                e_of = {}
                for e in (1, 2):
                    en = 0.0
                    for sname in ENERGY_SUPPLIES:
                        if sname in sv and r.get(f"q{sname}{e}") is not None:
                            en += -sv[sname] * (r[f"q{sname}{e}"] - r[f"i{sname}{e}"] * win[e])
                    e_of[e] = en
                # edge 1 = input rise, edge 2 = input fall
                rise_e = 1 if a.sense == "positive_unate" else 2
                fall_e = 3 - rise_e
                T["cell_rise"][i][j] = r[f"dl{rise_e}"] * 1e9
                T["cell_fall"][i][j] = r[f"dl{fall_e}"] * 1e9
                T["rise_transition"][i][j] = r[f"sl{rise_e}"] * 1e9
                T["fall_transition"][i][j] = r[f"sl{fall_e}"] * 1e9
                # internal energy (pJ): supply energy above the settled static current of the
                # state the edge leaves (as seq.py), minus the energy delivered to the load
                # (C V^2 on the rising output edge); the tool adds 1/2 C V^2 per toggle.
                P["rise_power"][i][j] = (e_of[rise_e] - c * 1e-12 * vo * vo) * 1e12
                P["fall_power"][i][j] = e_of[fall_e] * 1e12
                if j == 0 and s <= 0.3:
                    cc = caps.setdefault(a.pin, {"rise": [], "fall": []})
                    cc["rise"].append(-r["qi1"] / vin * 1e12)
                    cc["fall"].append(r["qi2"] / vin * 1e12)
        out["timing"].append({"arc": a, "tables": T, "power": P})
    for pin, cc in caps.items():
        out["cap"][pin] = {k: statistics.median(v) for k, v in cc.items()}
    out["loads"].update(info["loads"])
