"""ngspice decks and runs.

One ngspice process per job (cell x corner x chunk of points): the models are
loaded once when the deck is parsed, then every point is run from the .control
block by `alter`-ing the stimulus sources and load capacitors, so the model
load is never repeated per point.  Results are echoed as `@R <point> <name>
<value>` lines and parsed here.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from alder import spice
from .spec import CellSpec, ROOT

sys.path.insert(0, str(ROOT))
from tech.corners import Corner  # noqa: E402

SLEW_LO, SLEW_HI = 0.2, 0.8            # slew thresholds (fraction of swing)
SLEW_SPAN = SLEW_HI - SLEW_LO          # full ramp = slew / 0.6
DELAY_TH = 0.5


class SimError(Exception):
    pass


@dataclass
class Point:
    """One simulation point.  kind: comb | leak | seq."""
    kind: str
    pid: str                        # unique id inside the job
    arc: str = ""                   # human readable (for errors)
    pin: str = ""                   # switching input
    out: str = ""                   # observed output
    side: dict = field(default_factory=dict)   # other inputs: 0/1
    out_first: str = "rise"         # output edge caused by the input rising
    slew: float = 0.0               # ns, 20-80
    load: float = 0.0               # pF
    settle: float = 1.0             # multiplier on the estimated settling time
    extra: dict = field(default_factory=dict)


def supply_voltages(cell: CellSpec, corner: Corner) -> dict[str, float]:
    v = {"VPWR": corner.vddh, "VPB": corner.vddh, "VGND": 0.0, "VNB": 0.0, "VDDL": corner.vddl}
    return {k: v[k] for k in cell.supplies}


def pin_swing(cell: CellSpec, corner: Corner, pin: str) -> float:
    return supply_voltages(cell, corner).get(cell.pin(pin).related_power, corner.vddh)


def _f(x: float) -> str:
    return f"{x:.6g}"


def _settle_time(cell: CellSpec, corner: Corner, p: Point) -> float:
    """Generous estimate (s) of the output settling time after an input edge."""
    slow = {"ss": 1.8, "sf": 1.4, "fs": 1.4, "tt": 1.0, "ff": 0.8}[corner.proc]
    slow *= (1.8 / corner.vddh) ** 2 * (1.3 if corner.temp > 80 else 1.0)
    r = 6e3 / cell.drive_width(p.out) * slow
    t = 8 * r * p.load * 1e-12 + 0.5e-9 * slow
    if cell.dual_supply:
        t += 3e-9 * slow * (0.9 / max(corner.vddl, 0.5)) ** 3
    return p.settle * t


def deck(cell: CellSpec, corner: Corner, points: list[Point]) -> str:
    sv = supply_voltages(cell, corner)
    L = [f"* alder char: {cell.name} @ {corner.name}",
         corner.model_line(),
         f".include {cell.netlist}" if cell.netlist.stat().st_size < 2_000_000 else cell.netlist_text,
         f".temp {corner.temp:g}",
         ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15"]
    for s, v in sv.items():
        L.append(f"VS_{s} {s} 0 {_f(v)}")
    for p in cell.inputs:
        L.append(f"VIN_{p.name} {p.name} 0 " + ("pwl(0 0 1 0)" if cell.seq else "pulse(0 0 0 1p 1p 1 2)"))
    for p in cell.outputs:
        L.append(f"CL_{p.name} {p.name} 0 1f")
    L.append(f"XDUT {' '.join(cell.ports)} {cell.subckt}")
    L += [".control", "set noaskquit", "set noprintscale"]
    for pt in points:
        L += _control(cell, corner, pt, sv)
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def _dc(cell, corner, pin, val) -> str:
    v = pin_swing(cell, corner, pin) * val
    if cell.seq:
        return f"alter @VIN_{pin}[pwl] = [ 0 {_f(v)} 1 {_f(v)} ]"
    return f"alter @VIN_{pin}[pulse] = [ {_f(v)} {_f(v)} 0 1p 1p 1 2 ]"


def _echo(pid: str, names: list[str]) -> list[str]:
    return [f'echo "@R {pid} {n} $&{n}"' for n in names]


def _control(cell: CellSpec, corner: Corner, pt: Point, sv: dict) -> list[str]:
    C: list[str] = [f"echo \"@P {pt.pid}\""]
    if pt.kind == "leak" and cell.seq:
        return C + _seq_leak(cell, corner, pt, sv)
    if pt.kind == "leak":
        for pin, val in pt.side.items():
            C.append(_dc(cell, corner, pin, val))
        C.append("op")
        names = []
        for s in sv:
            C.append(f"let i_{s} = vs_{s.lower()}#branch")
            names.append(f"i_{s}")
        return C + _echo(pt.pid, names)
    if pt.kind == "comb":
        vin = pin_swing(cell, corner, pt.pin)
        vo = pin_swing(cell, corner, pt.out)
        tr = pt.slew * 1e-9 / SLEW_SPAN
        th = _settle_time(cell, corner, pt) + tr
        td = 20e-12
        t2 = td + tr + th
        tstop = t2 + tr + th
        tmax = min(max(tr / 10, 0.5e-12), 20e-12)
        for pin, val in pt.side.items():
            C.append(_dc(cell, corner, pin, val))
        C.append(f"alter @VIN_{pt.pin}[pulse] = [ 0 {_f(vin)} {_f(td)} {_f(tr)} {_f(tr)} {_f(th)} 1 ]")
        for o in cell.outputs:
            C.append(f"alter CL_{o.name} = {_f(pt.load * 1e-12 if o.name == pt.out else 1e-18)}")
        C.append(f"tran {_f(tmax)} {_f(tstop)} 0 {_f(tmax)}")
        o1 = pt.out_first
        o2 = "fall" if o1 == "rise" else "rise"
        q, a = f"v({pt.out})", f"v({pt.pin})"
        lo, hi, mid = SLEW_LO * vo, SLEW_HI * vo, DELAY_TH * vo
        for e, idir, odir, t0, t1 in ((1, "rise", o1, td, t2), (2, "fall", o2, t2, tstop)):
            a0, a1 = (lo, hi) if odir == "rise" else (hi, lo)
            C += [
                f"meas tran dl{e} trig {a} val={_f(DELAY_TH * vin)} {idir}=1 targ {q} val={_f(mid)} {odir}=1",
                f"meas tran sl{e} trig {q} val={_f(a0)} {odir}=1 targ {q} val={_f(a1)} {odir}=1",
                f"meas tran qi{e} integ i(VIN_{pt.pin}) from={_f(t0)} to={_f(t0 + tr)}",
                f"meas tran vf{e} find {q} at={_f(t1 * 0.9999)}",
            ]
            for s in sv:
                if s in ("VPWR", "VDDL"):
                    C += [f"meas tran q{s}{e} integ i(VS_{s}) from={_f(t0)} to={_f(t1)}",
                          f"meas tran i{s}{e} find i(VS_{s}) at={_f(t0 * 0.999 if e == 2 else t0 * 0.5)}"]
        names = [f"{k}{e}" for e in (1, 2) for k in ("dl", "sl", "qi", "vf")]
        names += [f"{k}{s}{e}" for e in (1, 2) for s in sv if s in ("VPWR", "VDDL") for k in ("q", "i")]
        C += _echo(pt.pid, names)
        C.append(f'echo "@R {pt.pid} window {_f(tr)} {_f(th)} {_f(t2)} {_f(tstop)}"')
        C.append("destroy all")
        return C
    if pt.kind == "seq":
        from .seq import seq_control
        return C + seq_control(cell, corner, pt, sv)
    raise SimError(f"unknown point kind {pt.kind}")


LEAK_CLK_EDGE = 0.5e-9      # s: first clock rise of the state-setting sequence
LEAK_TSTOP = 1e-3           # s: settle time before the leakage current is read (1 us was not
                            # enough at -40 C: dfxtp_1 ss -40 C, CLK=1 D=0: 20.6 pW at 1 us,
                            # 5.3 at 10 us, 4.14 at 100 us, 4.12 at 1 ms; same run time)
LEAK_TMAX = LEAK_TSTOP / 20  # s: max step of that (otherwise idle) transient


def _seq_leak(cell: CellSpec, corner: Corner, pt: Point, sv: dict) -> list[str]:
    """Leakage of a flip-flop in one input state, read from the settled end of
    a transient rather than a DC operating point.

    A DC `op` with CLK=1 can settle a holding latch's keeper loop at its
    metastable point (both inverters half on): measured on the extracted
    sdfxtp_1, tt, CLK=1: 34 uA from `op` against 0.52 nA after a real clock
    edge.  Here the data inputs are held at the state, CLK pulses once
    (0->1->0, so master and slave are both written by a driven value), rises
    again if the state has CLK=1, and the supply currents are read at
    LEAK_TSTOP, when the subthreshold settling of the internal nodes is over
    (tt: 10 nA at 3 ns, 0.66 nA at 100 ns, 0.52 nA at 1 us on that cell; the
    settling is slower at -40 C, see LEAK_TSTOP).
    """
    clk = cell.seq.clock
    lines = [_dc(cell, corner, pin, val) for pin, val in pt.side.items() if pin != clk]
    vck = pin_swing(cell, corner, clk)
    e, r = LEAK_CLK_EDGE, 20e-12
    wave = [(0, 0), (e, 0), (e + r, vck), (3 * e, vck), (3 * e + r, 0)]
    if pt.side.get(clk):
        wave += [(5 * e, 0), (5 * e + r, vck)]
    wave.append((1, wave[-1][1]))
    lines.append(f"alter @VIN_{clk}[pwl] = [ " + " ".join(f"{_f(t)} {_f(v)}" for t, v in wave) + " ]")
    for o in cell.outputs:
        lines.append(f"alter CL_{o.name} = 1e-15")
    lines.append(f"tran 10p {_f(LEAK_TSTOP)} 0 {_f(LEAK_TMAX)}")
    names = []
    for s in sv:
        lines.append(f"let i_{s} = vs_{s.lower()}#branch[length(vs_{s.lower()}#branch)-1]")
        names.append(f"i_{s}")
    lines += _echo(pt.pid, names)
    lines.append(f'echo "@R {pt.pid} leak_method 2"')
    lines.append("destroy all")
    return lines


def run(cell: CellSpec, corner: Corner, points: list[Point], rundir: Path) -> dict[str, dict]:
    """Run one ngspice process for `points`; returns {pid: {name: value}}."""
    rundir.mkdir(parents=True, exist_ok=True)
    # one-thread init file + environment (alder/spice.py); the deck text is unchanged
    rc = spice.run(deck(cell, corner, points), rundir).returncode
    res: dict[str, dict] = {}
    for ln in (rundir / "ngspice.log").read_text(errors="replace").splitlines():
        if ln.startswith("@R "):
            f = ln.split()
            if len(f) < 3:
                continue
            d = res.setdefault(f[1], {})
            if f[2] == "window":
                d["window"] = [float(x) for x in f[3:]]
                continue
            try:
                d[f[2]] = float(f[3]) if len(f) > 3 else None
            except ValueError:
                d[f[2]] = None
    if rc != 0 and not res:
        raise SimError(f"ngspice failed (rc={rc}) for {cell.name} @ {corner.name}; see {rundir}/ngspice.log")
    return res
