"""Sequential cells (rising-edge flip-flops): clk->Q NLDM, setup/hold by search,
min_pulse_width, internal power, leakage per settled state.

Layer 3 of alder.char: imports spec and common only.  The Liberty groups of a flip-flop are
written by liberty.py from the dict `assemble` fills.

All stimuli are PWL sources re-programmed with `alter` from the .control block; the searches
run inside ngspice (while/if), so one ngspice process serves a whole group of points.

Criterion (setup, hold, min pulse width): the cell passes when Q has crossed 50% towards the
new value at t_clk50 + 1.1 * ref_clk->Q (10% push-out) and still holds it one reference delay
(at least 0.3 ns) later.  The reference clk->Q is measured with a generous setup/hold/pulse in
the same run.  Where the constrained edge must leave the state unchanged (DE going inactive on
an enable flop), the pass criterion is that Q moves by no more than 20% of its swing after the
clock edge.

Search (secant_loop): the bracket [lo, hi] has hi passing and lo failing; each run goes to a
prediction, a chord root on y (the time Q crosses 50 % minus the check time: smooth near the
boundary, where the voltage at the check time saturates), a step towards the boundary or the
bracket's middle, until the bracket is under SEARCH_TOL (1 ps) or NBISECT runs are spent; the
reported value is the passing bound (sign kept, hold may be < 0).  "Stay" arcs keep the
bisection / regula falsi on Q's voltage (bisect_loop).

Shared brackets (Settings.seq["share"], default on): the 9 points of one search family (one
constraint, pin and data edge: 3 clock slews x 3 data slews) run in order, one deck per data
slew (3 clock slews each, one after the other on one worker), and a point with solved
neighbours starts at their prediction (prediction()).

Saved states (Settings.seq["saved"], default on): the runs of a search start from the settled
state its first clock cycle would reach (`.ic` of every node, from one state-setting run per
pre-state: prime_control), with the events of each run placed relative to the time under test,
so a run simulates only its own edges: 0.08 s instead of 0.2-0.3 s on dfxtp_1.  A retry (a point
whose check fails) replays the whole stimulus from t = 0 with a 4x longer window.

Pins whose effect needs a known internal state (DE: DE=1 loads D, DE=0 keeps IQ) get an IQ
preset: the first clock edge of every run loads it from a preset input state, and the inputs
move to their test values early in the first high phase (from a saved state: already loaded).

Internal power (pJ, supply energy above the settled static current of the new state): CLK
rise/fall with the data idle (mean of D=0 and D=1); each data pin rise/fall with the clock low
(master transparent), at the arc's side values; Q (related CLK) = the clock-edge energy when Q
toggles minus the idle clock energy and minus C*V^2 on the rising output.

Data-pin capacitance (every non-clock input, the pinpwr points): the charge into the pin from
the start of its edge until the cell has settled (the half period after the edge, >= 2 ns,
less the settled static current over that window), divided by the pin's own swing (VDDL for a
VDDL pin), with the clock held low (master transparent) and held high (after the edge that
loads the state), at the arc's side values; the median over every row (slew) for each clock
state, and the larger state is written: rise_capacitance and fall_capacitance each the maximum
over the two clock states, capacitance the maximum of the states' (rise + fall) / 2.  The
settled charge does not depend on the ramp (every row against the rows <= 0.3 ns: within 0.2 %
with a 4 ps step, all flops at the CI corners); at these decks' 16 ps step the fastest rows
read up to 4.3 % low (dfxtp_1 D falling, tt), the median of all rows at most 1 % (a 4 ps step
would cost 3x the deck time).
Over the input ramp alone the charge is short: the master latch's nodes charge through the
input transmission gate after the ramp has ended (dfxtp_1 extracted, tt, D, CLK low: 3.8 / 4.0
fF rise / fall over a 0.083 ns ramp, 5.72 / 5.69 fF settled; CLK high 1.53 fF; sedfxtp_1 D
12.98 fF CLK low, 8.73 fF CLK high; bench/flop_pin_cap.py).  The clock pin's charge is taken
until settled too (the idle-clock clkpwr points, the larger of the two data values), as the
inputs of combinational cells (comb.py) since issue 35.
"""
from __future__ import annotations

import re
import statistics
from dataclasses import dataclass
from typing import NamedTuple

from tech.corners import Corner

from .common import (ENERGY_SUPPLIES, SLEW_SPAN, Point, SimError, Settings, dc_source, echo, fmt, load_axis, pin_swing,
                     settle_time, supply_voltages)
from .spec import BoolFunc, CellSpec, q_outputs

CSLEWS = [0.01, 0.5, 1.5]          # constraint table axes (ns), as in the kit
CONSTRAINT_LOAD = 0.005            # pF on Q during constraint searches
NBISECT = 14                        # at most this many search runs per point (a stay arc bisects 4 ns
                                    # to 1 ps in 12 after finding its bracket)
SECANT_SPAN = 60e-12                # s, below this bracket width the search interpolates (Illinois)
SEARCH_TOL = 1e-12                  # s, the search stops when the pass/fail bracket is this narrow
SEARCH_TAIL_REF, SEARCH_TAIL_MIN = 1.0, 0.3e-9   # search runs end this long after the check time
NO_CROSSING = 1.0                   # s, "y" of a run whose Q never crossed (no push-out known)
PREDICT_STEP = 20e-12               # s, first step from a predicted value towards the boundary
PREDICT_RAMP = 0.05                 # ... plus this fraction of the ramp change it extrapolates over
PASS_SLOPE_MIN = 0.1                # two passing runs extrapolate when y moved by this fraction
CHORD_SPAN = 100e-12                # ... and lie closer than this (y is flat far from the boundary)
FIRST_GUESS, FIRST_STEP = 100e-12, 50e-12   # s, the first point of a group: setup/hold start at 0,
                                    # pulse widths at the ramp + FIRST_GUESS; first step FIRST_STEP
P_MIN = 4e-9                       # s, minimum clock period of the test window
MPW_SPAN = 2e-9                     # s, pulse-width search window beyond the clock ramp
TMAX_MIN, TMAX_MAX = 16e-12, 20e-12  # s, bounds of the transient max step (searches; 8 ps moves setup < 3 ps, 2x slower)
TMAX_MIN_CLKQ = 2e-12              # s, clk->Q tables (2 transients a point; slews need it)
PRESET_FRAC = 0.25                  # preset inputs move at this fraction of the first high phase
STAY_FRAC = 0.2                     # a "hold the state" check fails when Q moves > 20% of swing
SEARCHES = ("setup", "hold", "mpw_high", "mpw_low")

LEAK_CLK_EDGE = 0.5e-9      # s: first clock rise of the state-setting sequence
LEAK_TSTOP = 1e-3           # s: settle time before the leakage current is read (1 us was not
                            # enough at -40 C: dfxtp_1 ss -40 C, CLK=1 D=0: 20.6 pW at 1 us,
                            # 5.3 at 10 us, 4.14 at 100 us, 4.12 at 1 ms; same run time)
LEAK_TMAX = LEAK_TSTOP / 20  # s: max step of that (otherwise idle) transient


# --------------------------------------------------------------------------
# Arcs
# --------------------------------------------------------------------------
class DataArc(NamedTuple):
    """One constrained input: `side` holds the other inputs, `pol` = 1 when the
    next state follows the pin, `preset` the internal state (IQ) the arc needs
    (None when the pin's effect does not depend on IQ)."""
    pin: str
    side: dict
    pol: int
    preset: int | None = None


def data_arcs(cell: CellSpec) -> list[DataArc]:
    """A DataArc for every next_state input.  A side assignment where IQ does not
    matter is preferred; a pin whose effect always needs a known IQ (DE of an
    enable flop: DE=1 loads D, DE=0 keeps IQ) gets the IQ value under which the
    pin changes the next state, and the stimulus presets IQ by a first clock edge."""
    s = cell.seq
    f = BoolFunc(s.next_state)
    ins = [p.name for p in cell.inputs if p.name != s.clock]
    arcs = []
    for pin in f.vars():
        if pin not in ins:
            continue
        others = [n for n in ins if n != pin]
        sides = [{n: (bits >> k) & 1 for k, n in enumerate(others)} for bits in range(2 ** len(others))]
        found = None
        for side in sides:
            vals = {(f({**side, s.iq: q, pin: 0}), f({**side, s.iq: q, pin: 1})) for q in (0, 1)}
            if len(vals) == 1:
                f0, f1 = vals.pop()
                if f0 != f1:
                    found = DataArc(pin, side, f1)
                    break
        if found is None:
            for q in (0, 1):
                for side in sides:
                    f0, f1 = f({**side, s.iq: q, pin: 0}), f({**side, s.iq: q, pin: 1})
                    if f0 != f1:
                        found = DataArc(pin, side, f1, q)
                        break
                if found:
                    break
        if found:
            arcs.append(found)
    return arcs


def preset_inputs(cell: CellSpec, arc: DataArc) -> dict[str, int]:
    """Input values (all but the clock) that load IQ = arc.preset on a clock edge
    whatever IQ was: the assignment closest to the arc's side values."""
    s = cell.seq
    f = BoolFunc(s.next_state)
    ins = [p.name for p in cell.inputs if p.name != s.clock]
    want = {**arc.side, arc.pin: 1 - arc.pol}
    best = None
    for bits in range(2 ** len(ins)):
        v = {n: (bits >> k) & 1 for k, n in enumerate(ins)}
        if all(f({**v, s.iq: q}) == arc.preset for q in (0, 1)):
            d = sum(v[n] != want.get(n, v[n]) for n in ins)
            if best is None or d < best[0]:
                best = (d, v)
    if best is None:
        raise SimError(f"{cell.name}: no input state loads {s.iq}={arc.preset} (arc {arc.pin})")
    return best[1]


def next_q(cell: CellSpec, arc: DataArc, pin_value: int) -> int:
    """The state loaded on the clock edge with the pin at pin_value (IQ = preset)."""
    s = cell.seq
    return BoolFunc(s.next_state)({**arc.side, arc.pin: pin_value, s.iq: arc.preset or 0})


# --------------------------------------------------------------------------
# Plan
# --------------------------------------------------------------------------
def plan(cell: CellSpec, corner: Corner, st: Settings) -> tuple[list[Point], dict]:
    """Every point of a flip-flop: leakage per state, clk->Q and clock power per clock slew,
    data-pin power, setup and hold per pin and data edge, min pulse width.  Points that share
    a deck carry the same extra["group"] (in deck order)."""
    s = cell.seq
    qname, qpol = q_outputs(cell)[0]
    cslews = st.seq.get("cslews", CSLEWS)
    share = st.seq.get("share", True)
    arcs = data_arcs(cell)
    main = next((a for a in arcs if a.preset is None), None)
    if main is None:
        raise SimError(f"{cell.name}: no data pin whose effect is independent of {s.iq}")
    dpin, dside, dpol = main.pin, main.side, main.pol
    slews = st.axis(st.slews)
    loads = load_axis(cell, qname, st)
    pts = [Point("leak", f"L{k}", arc="leakage", side=state, extra={"group": "leak"})
           for k, state in enumerate(cell.states())]
    for i, sl in enumerate(slews):
        for j, c in enumerate(loads):
            pts.append(Point("seq", f"Q_{i}_{j}", arc=f"{s.clock}->{qname}", pin=dpin, out=qname,
                             side=dside, slew=sl, load=c,
                             extra={"what": "clkq", "dslew": 0.05, "pol": dpol * qpol or (1 - dpol) * (1 - qpol),
                                    "group": f"clkq{i}"}))
        # clock energy with the data idle (Q does not switch), both data values
        pts.append(Point("seq", f"CP_{i}", arc=f"{s.clock} internal power", pin=dpin, out=qname,
                         side=dside, slew=sl, load=CONSTRAINT_LOAD,
                         extra={"what": "clkpwr", "dslew": 0.05, "group": f"clkq{i}"}))
    for arc in arcs:
        pin, side = arc.pin, arc.side
        pre = preset_inputs(cell, arc) if arc.preset is not None else None
        for i, sl in enumerate(slews):              # pin energy with the clock idle (low)
            pts.append(Point("seq", f"DP_{pin}_{i}", arc=f"{pin} internal power", pin=pin, out=qname,
                             side=side, slew=CSLEWS[0], load=CONSTRAINT_LOAD,
                             extra={"what": "pinpwr", "dslew": sl, "preset": pre, "group": f"pinpwr_{pin}"}))
        for what in ("setup", "hold"):
            for dv in (1, 0):                       # data edge: 1 rising, 0 falling
                nq = next_q(cell, arc, dv)
                qv = nq if qpol else 1 - nq
                stay = arc.preset is not None and nq == arc.preset
                group = f"{what}_{pin}_{dv}" if share else None
                for i, cs in enumerate(cslews):
                    for k, ds in enumerate(cslews):
                        pts.append(Point("seq", f"{what}_{pin}_{dv}_{i}_{k}", arc=f"{what} {pin} vs {s.clock}",
                                         pin=pin, out=qname, side=side, slew=cs, load=CONSTRAINT_LOAD,
                                         extra={"what": what, "dslew": ds, "dv": dv, "qv": qv,
                                                "stay": stay, "preset": pre, "ij": (i, k),
                                                "group": group or f"{what}_{pin}_{dv}_{i}"}))
    for what in ("mpw_high", "mpw_low"):
        for i, cs in enumerate(cslews):
            pts.append(Point("seq", f"{what}_{i}", arc=f"{what} {s.clock}", pin=dpin, out=qname,
                             side=dside, slew=cs, load=CONSTRAINT_LOAD,
                             extra={"what": what, "dslew": 0.05, "dv": 1, "ij": (i, 0),
                                    "qv": 1 if dpol == qpol else 0, "group": what}))
    return pts, {"q": qname, "arcs": arcs, "slews": slews, "loads": loads, "cslews": cslews,
                 "dpin": dpin}


def cost(p: Point) -> float:
    """Transient runs a point costs (scheduling weight)."""
    if p.kind == "leak":
        return 1
    w = p.extra.get("what")
    return {"clkq": 2, "clkpwr": 2, "pinpwr": 2}.get(w, 8)


# --------------------------------------------------------------------------
# Control lines
# --------------------------------------------------------------------------
def leak_control(cell: CellSpec, corner: Corner, pt: Point) -> list[str]:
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
    sv = supply_voltages(cell, corner)
    clk = cell.seq.clock
    lines = [f"echo \"@P {pt.pid}\""]
    lines += [dc_source(cell, corner, pin, val) for pin, val in pt.side.items() if pin != clk]
    vck = pin_swing(cell, corner, clk)
    e, r = LEAK_CLK_EDGE, 20e-12
    wave = [(0, 0), (e, 0), (e + r, vck), (3 * e, vck), (3 * e + r, 0)]
    if pt.side.get(clk):
        wave += [(5 * e, 0), (5 * e + r, vck)]
    wave.append((1, wave[-1][1]))
    lines.append(f"alter @VIN_{clk}[pwl] = [ " + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in wave) + " ]")
    for o in cell.outputs:
        lines.append(f"alter CL_{o.name} = 1e-15")
    lines.append(f"tran 10p {fmt(LEAK_TSTOP)} 0 {fmt(LEAK_TMAX)}")
    names = []
    for s in sv:
        lines.append(f"let i_{s} = vs_{s.lower()}#branch[length(vs_{s.lower()}#branch)-1]")
        names.append(f"i_{s}")
    lines += echo(pt.pid, names)
    lines.append(f'echo "@R {pt.pid} leak_method 2"')
    lines.append("destroy all")
    return lines


@dataclass
class Window:
    """The time line of one flip-flop point (s): first clock edge t0 loads the initial state,
    the tested edge is at tc (50 % at tc50), the run ends at tend."""
    trc: float
    trd: float
    P: float
    t0: float
    tf: float            # the first clock pulse falls here
    tc: float
    tc50: float
    tend: float
    tp: float            # preset inputs move to their test values here
    tmax: float          # transient max step
    vck: float
    vd: float
    vq: float


def window(cell: CellSpec, corner: Corner, pt: Point) -> Window:
    what = pt.extra["what"]
    trc = pt.slew * 1e-9 / SLEW_SPAN
    trd = pt.extra["dslew"] * 1e-9 / SLEW_SPAN
    settle = 0.5 * settle_time(cell, corner, pt) + 0.5e-9
    P = max(P_MIN, 2 * (settle + trc + trd) + 1e-9)
    if what.startswith("mpw"):
        P = max(P, 4 * trc + MPW_SPAN)       # the pulse-width window [trc, P/2 - trc] stays open
    t0 = 0.1e-9
    tf = t0 + P / 2                          # the first clock pulse (loads the initial state) falls
    tc = tf + P / 2
    tend = tc + (P if what in ("clkpwr", "pinpwr") else 0.95 * P)
    # IQ preset (arcs that need a known state): the first clock edge loads it,
    # the inputs move to their test values at tp, well inside the first high phase
    tp = t0 + trc + PRESET_FRAC * (tf - t0 - trc)
    tmax = min(max(min(trc, trd) / 4, TMAX_MIN_CLKQ if what == "clkq" else TMAX_MIN), TMAX_MAX)
    return Window(trc, trd, P, t0, tf, tc, tc + trc / 2, tend, tp, tmax,
                  pin_swing(cell, corner, cell.seq.clock), pin_swing(cell, corner, pt.pin),
                  pin_swing(cell, corner, pt.out))


def _pwl(src: str, pts: list[tuple[str, float]], tag: str) -> list[str]:
    """alter a PWL source; times are control expressions (may use x)."""
    C, vec = [], []
    for k, (t, v) in enumerate(pts):
        C.append(f"let {tag}{k} = {t}")
        vec += [f"$&{tag}{k}", fmt(v)]
    C.append(f"alter @{src}[pwl] = [ {' '.join(vec)} ]")
    return C


def _clock_line(clk: str, wave: list[tuple[str, float]]) -> str:
    return f"alter @VIN_{clk}[pwl] = [ " + " ".join(f"{t} {fmt(v)}" for t, v in wave) + " ]"


def _energy(tag: str, t_from: float, t_to: float, sv: dict) -> list[str]:
    """Energy (J) drawn from VPWR, VPB and VDDL (ENERGY_SUPPLIES) in [t_from, t_to] above the settled static
    current at t_to (leakage of the new state), into vector e<tag>."""
    C = [f"let e{tag} = 0"]
    for s, v in sv.items():
        if s not in ENERGY_SUPPLIES:
            continue
        C += [f"meas tran q{tag}{s} integ i(VS_{s}) from={fmt(t_from)} to={fmt(t_to)}",
              f"meas tran i{tag}{s} find i(VS_{s}) at={fmt(t_to * 0.9999)}",
              f"let e{tag} = e{tag} - {fmt(v)} * (q{tag}{s} - i{tag}{s} * {fmt(t_to - t_from)})"]
    return C


class _Stim:
    """Stimulus helpers of one point: the side inputs, the standard clock, the data PWL."""

    def __init__(self, cell: CellSpec, corner: Corner, pt: Point, w: Window, saved: bool = False):
        self.cell, self.corner, self.pt, self.w = cell, corner, pt, w
        # from a saved state the preset is already loaded: the inputs start at their test values
        self.pre = None if saved else pt.extra.get("preset")

    def side(self) -> list[str]:
        C, w, pre = [], self.w, self.pre
        for pin, val in self.pt.side.items():
            v = pin_swing(self.cell, self.corner, pin) * val
            if pre is not None and pre[pin] != val:
                pv = pin_swing(self.cell, self.corner, pin) * pre[pin]
                C.append(f"alter @VIN_{pin}[pwl] = [ 0 {fmt(pv)} {fmt(w.tp)} {fmt(pv)} {fmt(w.tp + w.trd)} "
                         f"{fmt(v)} 1 {fmt(v)} ]")
            else:
                C.append(f"alter @VIN_{pin}[pwl] = [ 0 {fmt(v)} 1 {fmt(v)} ]")
        for o in self.cell.outputs:
            C.append(f"alter CL_{o.name} = {fmt(self.pt.load * 1e-12 if o.name == self.pt.out else 1e-18)}")
        return C

    def clock_std(self) -> list[tuple[str, float]]:
        w = self.w
        return [("0", 0), (fmt(w.t0), 0), (fmt(w.t0 + w.trc), w.vck), (fmt(w.tf), w.vck),
                (fmt(w.tf + w.trc), 0), (fmt(w.tc), 0), (fmt(w.tc + w.trc), w.vck), ("1", w.vck)]

    def data(self, levels: list[tuple[str, float]]) -> list[str]:
        if self.pre is not None:              # first level replaced by the preset value until tp
            (_, v_first), rest = levels[0], levels[1:]
            pv = self.w.vd * self.pre[self.pt.pin]
            levels = [("0", pv), (fmt(self.w.tp), pv), (fmt(self.w.tp + self.w.trd), v_first)] + rest
        return _pwl(f"VIN_{self.pt.pin}", levels, "d")

    def tran(self) -> str:
        return f"tran {fmt(self.w.tmax)} {fmt(self.w.tend)} 0 {fmt(self.w.tmax)}"


def clkpwr_control(cell: CellSpec, corner: Corner, pt: Point, x: _Stim) -> list[str]:
    """Clock energy per edge with the data idle (Q does not switch), at both data values."""
    w, sv = x.w, supply_voltages(cell, corner)
    ck = x.clock_std()[:-1] + [(fmt(w.tc + w.P / 2), w.vck), (fmt(w.tc + w.P / 2 + w.trc), 0), ("1", 0)]
    C = [_clock_line(cell.seq.clock, ck)]
    for dv in (1, 0):
        C += x.data([("0", dv * w.vd), ("1", dv * w.vd)])
        C.append(x.tran())
        C += _energy(f"r{dv}", w.tc, w.tc + w.P / 2, sv) + _energy(f"f{dv}", w.tc + w.P / 2, w.tend, sv)
        # the clock pin's charge over each edge until the cell has settled (its capacitance)
        C += [f"meas tran qcr{dv} integ i(VIN_{cell.seq.clock}) from={fmt(w.tc)} to={fmt(w.tc + w.P / 2)}",
              f"meas tran qcf{dv} integ i(VIN_{cell.seq.clock}) from={fmt(w.tc + w.P / 2)} to={fmt(w.tend)}"]
        C += echo(pt.pid, [f"er{dv}", f"ef{dv}", f"qcr{dv}", f"qcf{dv}"])
        C.append("destroy all")
    return C


def _pin_charge(tag: str, pin: str, t_from: float, t_to: float) -> list[str]:
    """Charge (C) into input `pin` in [t_from, t_to] less the settled static current at t_to
    over the window, into vector q<tag>."""
    return [f"meas tran q{tag}a integ i(VIN_{pin}) from={fmt(t_from)} to={fmt(t_to)}",
            f"meas tran q{tag}b find i(VIN_{pin}) at={fmt(t_to * 0.9999)}",
            f"let q{tag} = q{tag}a - q{tag}b * {fmt(t_to - t_from)}"]


def pinpwr_control(cell: CellSpec, corner: Corner, pt: Point, x: _Stim) -> list[str]:
    """Energy of a data pin's rise and fall with the clock low (the master latch transparent),
    and the pin's charge on each edge until settled with the clock low (ql1 rise, ql2 fall) and
    with the clock high (qh1, qh2): the data-pin capacitance (module docstring)."""
    w, sv = x.w, supply_voltages(cell, corner)
    t1, t2 = w.tc, w.tc + w.P / 2
    # low: one clock pulse (loads the preset, if any), then the clock stays low;
    # high: the first clock edge loads it and the clock stays high
    low = [("0", 0), (fmt(w.t0), 0), (fmt(w.t0 + w.trc), w.vck), (fmt(w.tf), w.vck),
           (fmt(w.tf + w.trc), 0), ("1", 0)]
    high = [("0", 0), (fmt(w.t0), 0), (fmt(w.t0 + w.trc), w.vck), ("1", w.vck)]
    C = []
    for k, ck in (("l", low), ("h", high)):
        C.append(_clock_line(cell.seq.clock, ck))
        C += x.data([("0", 0.0), (fmt(t1), 0.0), (fmt(t1 + w.trd), w.vd), (fmt(t2), w.vd),
                     (fmt(t2 + w.trd), 0.0), ("1", 0.0)])
        C.append(x.tran())
        if k == "l":
            C += _energy("r", t1, t2, sv) + _energy("f", t2, w.tend, sv)
            C += echo(pt.pid, ["er", "ef"])
        C += _pin_charge(f"{k}1", pt.pin, t1, t2) + _pin_charge(f"{k}2", pt.pin, t2, w.tend)
        C += echo(pt.pid, [f"q{k}1", f"q{k}2"])
        C.append("destroy all")
    return C


def clkq_control(cell: CellSpec, corner: Corner, pt: Point, x: _Stim) -> list[str]:
    """clk->Q delay and transition for Q rising (qv=1) and falling, with the clock-pin charge
    and the clock-edge energy."""
    w, sv, clk = x.w, supply_voltages(cell, corner), cell.seq.clock
    C = [_clock_line(clk, x.clock_std())]
    for qv in (1, 0):
        dv = qv if pt.extra["pol"] else 1 - qv
        a, b = (0.0, w.vd) if dv else (w.vd, 0.0)
        td = w.tf + w.trc + 0.1e-9
        C += x.data([("0", a), (fmt(td), a), (fmt(td + w.trd), b), ("1", b)])
        C.append(x.tran())
        lo, hi = (0.2 * w.vq, 0.8 * w.vq) if qv else (0.8 * w.vq, 0.2 * w.vq)
        qd = "rise" if qv else "fall"
        C += [f"meas tran dl{qv} trig v({clk}) val={fmt(w.vck / 2)} rise=1 td={fmt(w.tc - 1e-12)} "
              f"targ v({pt.out}) val={fmt(w.vq / 2)} {qd}=1 td={fmt(w.tc)}",
              f"meas tran sl{qv} trig v({pt.out}) val={fmt(lo)} {qd}=1 td={fmt(w.tc)} "
              f"targ v({pt.out}) val={fmt(hi)} {qd}=1 td={fmt(w.tc)}",
              ]
        C += _energy(f"q{qv}", w.tc, w.tend, sv)
        C += echo(pt.pid, [f"{n}{qv}" for n in ("dl", "sl", "eq")])
        C.append("destroy all")
    return C


# --------------------------------------------------------------------------
# Saved states: a search starts from the settled state its first clock cycle would reach
# --------------------------------------------------------------------------
START = 0.1e-9              # s, first event of a run that starts from a saved state
PRIME_EDGE = 20e-12         # s, edges of the state-setting (prime) run
PRIME_HIGH = 1.0e-9         # s, its clock pulse
PRIME_SETTLE = 4e-9        # s, settling after its last input change
PRIME_CLOCK_SLEW = 0.01    # ns, clock slew of the state-setting run (preset arcs: the point's own)
_NODE_OK = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def prestate(cell: CellSpec, pt: Point) -> tuple | None:
    """The settled state a search point starts from, as the input history that reaches it:
    (clock high?, the inputs at the state-setting clock edge, the inputs from early in its high
    phase, the inputs after its falling edge); None for points without one.  It follows the full
    stimulus: a preset arc loads IQ from its preset inputs, then the side inputs take their test
    values and the pin its first value a inside the high phase (for setup that is the state);
    for hold and mpw_high the pin then moves to b with the clock low (the master follows b, Q
    holds a); mpw_low does the same with the clock staying high (the master holds a)."""
    what = pt.extra.get("what")
    if pt.kind != "seq" or what not in SEARCHES:
        return None
    dv, pre = pt.extra["dv"], pt.extra.get("preset")
    a, b = (0, 1) if dv else (1, 0)
    mid = {**pt.side, pt.pin: a}
    load = dict(pre) if pre is not None else dict(mid)
    after = mid if what == "setup" else {**pt.side, pt.pin: b}
    return (what == "mpw_low",) + tuple(tuple(sorted(d.items())) for d in (load, mid, after))


def state_nodes(cell: CellSpec) -> list[str] | None:
    """Every node of the cell's netlist that a saved state sets (ngspice names: the ports the
    bench does not drive, XDUT's internal nodes), or None when the netlist is not flat or has
    a node name a `.ic` line cannot carry (the cell is then simulated from t = 0)."""
    driven = set(cell.supplies) | {p.name for p in cell.inputs}
    nodes: set[str] = set()
    for ln in cell.netlist_text.splitlines()[1:]:
        f = ln.split()
        if not f or f[0][0] in "*.+":
            continue
        if f[0][0] in "rRcC" and len(f) >= 4:
            nodes.update(f[1:3])
        elif f[0][0] in "xXmM" and len(f) >= 6 and "fet" in f[5]:
            nodes.update(f[1:5])
        elif f[0][0] in "xX":
            return None                       # a hierarchical instance: its nodes are not listed
    out = []
    for n in sorted(nodes):
        if not _NODE_OK.match(n):
            return None
        if n in cell.ports:
            if n not in driven:
                out.append(n.lower())
        else:
            out.append(f"xdut.{n.lower()}")
    return out


def prime_points(cell: CellSpec, pts: list[Point]) -> list[Point]:
    """One state-setting point per distinct (pre-state, clock slew, data slew) of the searches:
    the state-setting run replays the point's own preamble, edge rates included."""
    seen: dict[tuple, Point] = {}
    for p in pts:
        ps = prestate(cell, p)
        if ps is None:
            continue
        key = state_key(p, ps)
        if key not in seen:
            seen[key] = Point("prime", f"PS{len(seen)}", arc="saved state", pin=p.pin, out=p.out,
                              side=p.side, slew=p.slew, load=CONSTRAINT_LOAD,
                              extra={**p.extra, "ps": ps, "key": key})
    return list(seen.values())


def state_key(p: Point, ps: tuple) -> tuple:
    """What a saved state depends on: the input history and its edge rates (the data slew; the
    clock slew too for a preset arc, whose enable-mux node keeps charge from the clock edges:
    edfxtp_1 DE hold at 0.01 ns DE slew moved 10 ps with a 20 ps prime clock edge instead of
    its own 0.5 ns one, while D arcs did not move)."""
    cs = p.slew if p.extra.get("preset") is not None else PRIME_CLOCK_SLEW
    return ps + (cs, p.extra["dslew"])


def prime_control(cell: CellSpec, corner: Corner, pt: Point, nodes: list[str]) -> list[str]:
    """Reach a pre-state (prestate) by the preamble of the full stimulus, its edge rates and
    times included (window()): the load inputs at the first clock edge, the test inputs at tp
    (with the data ramp), then for a clock-low state the clock's falling edge and the pin's
    move to b at ta, and PRIME_SETTLE of settling; then print every node's final voltage.
    The history matters beyond the latches: a node that DE = 0 isolates in the enable mux
    keeps the charge its last edges left (edfxtp_1, DE hold: 2.0 V after a 0.83 ns DE edge,
    0.87 V after a 20 ps one, and the hold moved by 9 ps)."""
    clk_high, load, mid, after = pt.extra["ps"]
    load, mid, after = dict(load), dict(mid), dict(after)
    w = window(cell, corner, Point(**{**pt.__dict__, "slew": pt.extra["key"][-2]}))
    ck = [(0, 0), (w.t0, 0), (w.t0 + w.trc, w.vck)]
    if not clk_high:
        ck += [(w.tf, w.vck), (w.tf + w.trc, 0)]
    ta = w.t0 + w.trc + 0.4 * w.P if clk_high else w.tf + w.trc + 0.1e-9
    tstop = ta + w.trd + PRIME_SETTLE
    C = [f"echo \"@P {pt.pid}\"", _clock_line(cell.seq.clock, [(fmt(t), v) for t, v in ck] + [("1", ck[-1][1])])]
    for pin in [q.name for q in cell.inputs if q.name != cell.seq.clock]:
        v0, v1, v2 = (pin_swing(cell, corner, pin) * d.get(pin, 0) for d in (load, mid, after))
        C.append(f"alter @VIN_{pin}[pwl] = [ 0 {fmt(v0)} {fmt(w.tp)} {fmt(v0)} {fmt(w.tp + w.trd)} {fmt(v1)} "
                 f"{fmt(ta)} {fmt(v1)} {fmt(ta + w.trd)} {fmt(v2)} 1 {fmt(v2)} ]")
    for o in cell.outputs:
        C.append(f"alter CL_{o.name} = {fmt(CONSTRAINT_LOAD * 1e-12)}")
    C.append(f"tran {fmt(w.tmax)} {fmt(tstop)} {fmt(tstop - 4 * w.tmax)} {fmt(w.tmax)}")
    for k, n in enumerate(nodes):
        C += [f"let n{k} = v({n})[length(v({n})) - 1]", f'echo "@R {pt.pid} {n} $&n{k}"']
    C.append("destroy all")
    return C


def ic_lines(state: dict[str, float]) -> list[str]:
    """`.ic` lines setting a saved state (node -> volts)."""
    return [f".ic v({n})={v:.9g}" for n, v in sorted(state.items())]


# --------------------------------------------------------------------------
# Searches
# --------------------------------------------------------------------------
class _Search:
    """The runs of one setup, hold or pulse-width search.

    Two time lines: "full" replays the whole stimulus from t = 0 (the first clock edge loads
    the initial state) with fixed event times; "saved" starts every run from the point's
    pre-state (`.ic` from prime_control) and places the events of each run relative to x, the
    constrained time under test, so a run lasts only its own events (a few tenths of a ns
    before the tested clock edge instead of a whole clock cycle).  Both use the same window
    [lo, hi], clock/data slews and pass criterion."""

    def __init__(self, cell: CellSpec, pt: Point, stim: _Stim, saved: bool):
        self.cell, self.pt, self.x, self.saved = cell, pt, stim, saved
        w = stim.w
        self.w = w
        self.what = pt.extra["what"]
        self.qv = pt.extra["qv"]
        self.stay = bool(pt.extra.get("stay"))
        dv = pt.extra["dv"]
        self.a, self.b = (0.0, w.vd) if dv else (w.vd, 0.0)     # data goes a -> b
        self.lo, self.hi = self.window()
        self.th = w.vq / 2

    def window(self) -> tuple[float, float]:
        w = self.w
        if self.what == "setup":
            return -w.P / 4, w.P / 2 - w.trc / 2 - w.trd / 2 - 0.15e-9
        if self.what == "hold":
            if self.saved:                     # data is at b from the start: no a -> b edge to clear
                return -w.P / 4, w.P / 2 - w.trc - w.trd
            ta = w.tf + w.trc + 0.1e-9
            return max(-w.P / 4, ta + 1.5 * w.trd + 0.05e-9 - w.tc50), w.P / 2 - w.trc - w.trd
        return w.trc, w.P / 2 - w.trc           # pulse widths: at least the full ramp

    # -- stimulus ----------------------------------------------------------
    def waves(self) -> list[str]:
        """Control lines setting the clock and data PWLs for the current x (and, on the saved
        time line, this run's clock time tcl: the 50 % point of the tested clock edge)."""
        w, x = self.w, self.x
        a, b, vck = self.a, self.b, w.vck
        clk = self.cell.seq.clock
        if not self.saved:
            if self.what == "setup":
                ck = x.clock_std()
                dl = [("0", a), (f"{fmt(w.tc50 - w.trd / 2)} - x", a), (f"{fmt(w.tc50 + w.trd / 2)} - x", b),
                      ("1", b)]
            elif self.what == "hold":
                ta = w.tf + w.trc + 0.1e-9
                ck = x.clock_std()
                dl = [("0", a), (fmt(ta), a), (fmt(ta + w.trd), b),
                      (f"{fmt(w.tc50 - w.trd / 2)} + x", b), (f"{fmt(w.tc50 + w.trd / 2)} + x", a), ("1", a)]
            elif self.what == "mpw_high":
                ck = [("0", 0), (fmt(w.t0), 0), (fmt(w.t0 + w.trc), vck), (fmt(w.tf), vck),
                      (fmt(w.tf + w.trc), 0), (fmt(w.tc), 0), (fmt(w.tc + w.trc), vck),
                      (f"{fmt(w.tc)} + x", vck), (f"{fmt(w.tc + w.trc)} + x", 0), ("1", 0)]
                ta = w.tf + w.trc + 0.1e-9
                dl = [("0", a), (fmt(ta), a), (fmt(ta + w.trd), b), ("1", b)]
            else:
                # the low pulse measured 50 %-50 % like the high one (before issue 13 it was
                # x + the clock ramp, so the reported low pulse width was short by one ramp)
                ck = [("0", 0), (fmt(w.t0), 0), (fmt(w.t0 + w.trc), vck),
                      (f"{fmt(w.tc)} - x", vck), (f"{fmt(w.tc + w.trc)} - x", 0), (fmt(w.tc), 0),
                      (fmt(w.tc + w.trc), vck), ("1", vck)]
                ta = w.t0 + w.trc + 0.4 * w.P          # mpw_low: tf = t0 + P/2
                dl = [("0", a), (fmt(ta), a), (fmt(ta + w.trd), b), ("1", b)]
            return [f"let tcl = {fmt(w.tc50)}"] + _pwl(f"VIN_{clk}", ck, "c") + x.data(dl)
        hc, hd = fmt(w.trc / 2), fmt(w.trd / 2)
        if self.what == "setup":               # data a -> b, then the clock x later
            C = ["let off = 0", "if x < 0", "let off = -x", "end",
                 f"let tdl = {fmt(START + w.trd / 2 + w.trc)} + off", "let tcl = tdl + x"]
            ck = [("0", 0), (f"tcl - {hc}", 0), (f"tcl + {hc}", vck), ("1", vck)]
            dl = [("0", a), (f"tdl - {hd}", a), (f"tdl + {hd}", b), ("1", b)]
        elif self.what == "hold":              # the clock, then data b -> a x later
            C = ["let off = 0", f"if x < {hd}", f"let off = {hd} - x", "end",
                 f"let tcl = {fmt(START + w.trc / 2)} + off", "let tdl = tcl + x"]
            ck = [("0", 0), (f"tcl - {hc}", 0), (f"tcl + {hc}", vck), ("1", vck)]
            dl = [("0", b), (f"tdl - {hd}", b), (f"tdl + {hd}", a), ("1", a)]
        elif self.what == "mpw_high":          # a high pulse of width x (50 %-50 %)
            C = [f"let tcl = {fmt(START + w.trc / 2)}"]
            ck = [("0", 0), (f"tcl - {hc}", 0), (f"tcl + {hc}", vck), (f"tcl + x - {hc}", vck),
                  (f"tcl + x + {hc}", 0), ("1", 0)]
            dl = [("0", b), ("1", b)]
        else:                                  # a low pulse of width x, then the tested rise
            C = [f"let tcl = {fmt(START + w.trc / 2)} + x"]
            ck = [("0", vck), (f"tcl - x - {hc}", vck), (f"tcl - x + {hc}", 0), (f"tcl - {hc}", 0),
                  (f"tcl + {hc}", vck), ("1", vck)]
            dl = [("0", b), ("1", b)]
        return C + _pwl(f"VIN_{clk}", ck, "c") + _pwl(f"VIN_{self.pt.pin}", dl, "d")

    def times(self) -> list[str]:
        """tchk, tstop, tvend of a search run (after the reference run has set refd)."""
        if self.stay:
            return [f"let tchk = tcl", f"let tstop = tcl + {fmt(self.w.tend - self.w.tc50)}",
                    "let tvend = tstop * 0.999"]
        return ["let tchk = tcl + 1.1 * refd",
                f"let tstop = tchk + {SEARCH_TAIL_REF} * refd + {fmt(SEARCH_TAIL_MIN)}",
                "let tvend = tstop * 0.999"]

    # -- runs --------------------------------------------------------------
    def reference(self) -> list[str]:
        """The run at x = hi (generous timing): the reference clk->Q (ref, refd) and, for a
        "stay" arc, whether Q holds (refok); the full time line fixes tchk/tstop here."""
        w, pt, qv = self.w, self.pt, self.qv
        clk = self.cell.seq.clock
        sgn, cmp, ext = (1, "gt", "min") if qv else (-1, "lt", "max")
        th_stay = w.vq * (1 - STAY_FRAC) if qv else w.vq * STAY_FRAC
        C = ["let x = hi"] + self.waves()
        C.append(f"let tstop = tcl + {fmt(w.tend - w.tc50)}")
        C.append(f"tran {fmt(w.tmax)} $&tstop 0 {fmt(w.tmax)}")
        if self.stay:
            C.append(f"meas tran vext {ext} v({pt.out}) from=$&tcl to=$&tvref")
            C.insert(-1, "let tvref = tstop * 0.999")
            C.append(f'echo "@R {pt.pid} ref 0"')
            C.append(f"let refok = vext {cmp} {fmt(th_stay)}")
            C.append(f'echo "@R {pt.pid} refok $&refok"')
            C.append(f"let ghi = {sgn} * (vext - {fmt(th_stay)})")
            C.append("let refd = 0")
        else:
            C.append(f"meas tran ref trig v({clk}) val={fmt(w.vck / 2)} rise=1 td=$&tref "
                     f"targ v({pt.out}) val={fmt(self.th)} {'rise' if qv else 'fall'}=1 td=$&tref")
            C.insert(-1, f"let tref = tcl - {fmt(w.trc / 2 + 1e-12)}")
            C.append(f'echo "@R {pt.pid} ref $&ref"')
            C.append("let refd = ref")
            C.append("let tchk = tcl + 1.1 * refd")
            C.append(f"meas tran vhi find v({pt.out}) at=$&tchk")
            C.append(f"let ghi = {sgn} * (vhi - {fmt(self.th)})")
        C += self.times()
        C.append("destroy all")
        C += ["if ghi < 1e-6", "let ghi = 1e-6", "end"]
        if not self.stay:
            C.append("let yhi = tcl + refd - tchk")
        return C

    def run(self) -> list[str]:
        """One search run at the current x: g (signed distance of Q from the threshold at the
        check), ok (1 = pass) and y (Q's crossing time minus the check time; NO_CROSSING when
        Q does not cross)."""
        w, pt, qv = self.w, self.pt, self.qv
        sgn, cmp, ext = (1, "gt", "min") if qv else (-1, "lt", "max")
        th_stay = w.vq * (1 - STAY_FRAC) if qv else w.vq * STAY_FRAC
        C = self.waves()
        if self.saved:
            C += self.times()
        C.append(f"let tx = {fmt(NO_CROSSING)}")
        C.append(f"tran {fmt(w.tmax)} $&tstop 0 {fmt(w.tmax)}")
        C.append(f"meas tran vend find v({pt.out}) at=$&tvend")
        C.append(f"let tfrom = tcl - {fmt(w.trc / 2)}")
        if self.stay:
            C.append(f"meas tran vext {ext} v({pt.out}) from=$&tfrom to=$&tstop")
            C.append(f"let g = {sgn} * (vext - {fmt(th_stay)})")
            C.append(f"let ok = (vext {cmp} {fmt(th_stay)}) * (vend {cmp} {fmt(self.th)})")
        else:
            C.append(f"meas tran vchk find v({pt.out}) at=$&tchk")
            C.append(f"meas tran tx when v({pt.out})={fmt(self.th)} {'rise' if qv else 'fall'}=1 td=$&tfrom")
            C.append(f"let g = {sgn} * (vchk - {fmt(self.th)})")
            C.append(f"let ok = (vchk {cmp} {fmt(self.th)}) * (vend {cmp} {fmt(self.th)})")
        C.append("let y = tx - tchk")
        return C


def result_vector(pid: str) -> str:
    """Name of the const-plot vector that keeps a solved point's passing bound."""
    return "res_" + "".join(ch if ch.isalnum() else "_" for ch in pid)


def prediction(pt: Point, solved: dict[tuple[int, int], str], ramps: list[float]) -> tuple[str, float] | None:
    """(control expression predicting pt's result, first step size) from points of its search
    family solved before it ({(clock slew i, data slew k): expression}: a const-plot vector of
    the same deck, or the number an earlier deck found), or None (start near zero).  ramps: the
    full ramps (s) of the constraint slew axis.

    With the row above solved: its change between the data slews, added to this row's left
    neighbour (the two axes add, to first order); else the left neighbour moved along the
    data-ramp slope of the two before it; else the left neighbour or the one above.  The
    first step grows with the distance in ramp from the points the prediction stands on."""
    if pt.extra["what"].startswith("mpw"):
        return None                            # pulse widths follow the clock ramp, not a neighbour
    i, k = pt.extra["ij"]
    v = {ij: f"({e})" for ij, e in solved.items()}
    if (i, k - 1) in v and (i - 1, k) in v and (i - 1, k - 1) in v:
        return f"{v[(i, k - 1)]} + {v[(i - 1, k)]} - {v[(i - 1, k - 1)]}", PREDICT_STEP
    if (i, k - 1) in v and (i, k - 2) in v and ramps[k - 1] != ramps[k - 2]:
        f = (ramps[k] - ramps[k - 1]) / (ramps[k - 1] - ramps[k - 2])
        return (f"{v[(i, k - 1)]} + ({v[(i, k - 1)]} - {v[(i, k - 2)]}) * {fmt(f)}",
                PREDICT_STEP + PREDICT_RAMP * abs(ramps[k] - ramps[k - 1]))
    if (i, k - 1) in v:
        return v[(i, k - 1)], PREDICT_STEP + PREDICT_RAMP * abs(ramps[k] - ramps[k - 1])
    if (i - 1, k) in v:
        return v[(i - 1, k)], PREDICT_STEP + PREDICT_RAMP * abs(ramps[i] - ramps[i - 1])
    return None


def _take_pass(var: str = "x") -> list[str]:
    return [f"let hi = {var}", "let ghi = g", "if ghi < 1e-6", "let ghi = 1e-6", "end"]


def _take_fail(var: str = "x") -> list[str]:
    return [f"let lo = {var}", "let glo = g", "if glo > -1e-6", "let glo = -1e-6", "end"]


def search_control(cell: CellSpec, corner: Corner, pt: Point, x: _Stim,
                   predict: tuple[str, float] | None = None, method: str = "secant",
                   saved: bool = False) -> list[str]:
    """A setup, hold or pulse-width search (module docstring): the reference run, then the
    search loop (secant_loop; bisect_loop for method "bisect"), then the
    result lines.  predict: (control expression of the expected result, first step) or None;
    saved: the runs start from the point's saved pre-state (the deck carries its .ic)."""
    s = _Search(cell, pt, x, saved)
    C = ["let x = 0", "let lo = 0", "let hi = 0", "let mid = 0", "let tchk = 0", "let ok = 0",
         "let refd = 0", "let k = 0", "let tcl = 0", "let tdl = 0", "let off = 0", "let tref = 0",
         "let tvref = 0", "let tfrom = 0"]
    C += [f"let lo = {fmt(s.lo)}", f"let hi = {fmt(s.hi)}", "let x = hi", "let side = 0", "let g = 0",
          "let ghi = 0", f"let glo = {fmt(-x.w.vq / 2)}", "let tstop = 0", "let span = 0", "let tvend = 0",
          "let y = 0", f"let tx = {fmt(NO_CROSSING)}", "let yhi = 0", f"let ylo = {fmt(NO_CROSSING)}",
          "let hi2 = 0", f"let yhi2 = {fmt(NO_CROSSING)}", "let c = 0", "let step = 0", "let how = 0",
          "let wh = 0", "let wl = 0", "let npass = 0", "let nfail = 0"]
    C += s.reference()
    if method != "secant":
        C += bisect_loop(s)
    else:
        C += secant_loop(s, predict)
    C.append(f'echo "@R {pt.pid} res $&hi"')
    C.append(f'echo "@R {pt.pid} lo $&lo"')
    C.append(f'echo "@R {pt.pid} lo0 {fmt(s.lo)}"')
    C.append(f'echo "@R {pt.pid} nsteps $&k"')
    C += ["setplot const", f"let {result_vector(pt.pid)} = hi"]
    return C


def bisect_loop(s: _Search, interpolate: bool = True) -> list[str]:
    """Bisection while the bracket is wider than SECANT_SPAN, then regula falsi (Illinois) on
    g = signed distance of Q from the threshold at the check time, each step kept inside the
    middle 80% of the bracket; stops at SEARCH_TOL or NBISECT runs.  interpolate=False: pure
    bisection (a "stay" arc: Q either holds within a few mV or flips to the other rail, so g
    carries no distance and regula falsi only crawls; bisection closes 60 ps in 6 runs)."""
    span = fmt(SECANT_SPAN if interpolate else 0.0)
    C = [f"while k < {NBISECT}", "let span = hi - lo", f"if span < {fmt(SEARCH_TOL)}", "break", "end",
         f"if span < {span}", "let mid = (lo * ghi - hi * glo) / (ghi - glo)", "else",
         "let mid = (lo + hi) / 2", "end",
         "if mid < lo + 0.1 * span", "let mid = lo + 0.1 * span", "end",
         "if mid > hi - 0.1 * span", "let mid = hi - 0.1 * span", "end",
         "let x = mid"]
    C += s.run()
    C += ["if ok > 0.5"] + _take_pass("mid") + ["if side > 0.5", "let glo = glo / 2", "end", "let side = 1",
                                                "else"] + _take_fail("mid") + \
         ["if side < -0.5", "let ghi = ghi / 2", "end", "let side = -1", "end",
          "destroy all", "let k = k + 1", "end"]
    return C


def secant_loop(s: _Search, predict: tuple[str, float] | None) -> list[str]:
    """Root of y(x) = (time Q crosses 50 % after the clock edge) - (check time): y < 0 passes.
    Near the boundary y is smooth (the clk->Q push-out curve) where the voltage at the check
    time saturates within a few ps; far on the passing side y is flat (-0.1 ref) and on the
    failing side Q may not cross at all (no y).  Each run goes to the first that applies of:
    - the prediction (first run; the first point of a group starts at 0, or a pulse width at
      the ramp + FIRST_GUESS);
    - the root of the chord between the bracket's ends when both have a y and the bracket is
      under CHORD_SPAN (regula falsi, Illinois: an end kept twice has its y halved);
    - the root of the chord through the two last passing runs, when they lie within CHORD_SPAN
      and y changed between them by PASS_SLOPE_MIN of its value (it lands on the failing side:
      the push-out curve is convex);
    - a step from the last run towards the boundary (doubling), until a pass and a fail are
      both seen;
    (a "stay" arc has no y: Q either holds within a few mV or flips to the other rail, so its
    runs go to the prediction, the steps and the middle of the bracket)
    - the middle of the bracket;
    kept 0.45 SEARCH_TOL inside the bracket (a converged estimate closes it to under SEARCH_TOL
    with one run on each side), until the bracket is under SEARCH_TOL or NBISECT runs."""
    big = fmt(NO_CROSSING / 2)
    eps = fmt(0.45 * SEARCH_TOL)
    if predict is None:                       # the first point of a group: start near zero
        first = s.w.trc + FIRST_GUESS if s.what.startswith("mpw") else 0.0
        predict = (fmt(first), FIRST_STEP)
    c, step = predict
    C = ["let wh = yhi", f"let wl = {fmt(NO_CROSSING)}", "let npass = 0", "let nfail = 0",
         f"let c = {c}", f"let step = {fmt(step)}"]
    C += [f"while k < {NBISECT}", "let span = hi - lo", f"if span < {fmt(SEARCH_TOL)}", "break", "end",
          "let mid = (lo + hi) / 2", "let how = 0",
          "if k < 0.5", "let mid = c", "let how = 1", "end",
          "if how < 0.5",
          f"if ylo < {big}", f"if span < {fmt(CHORD_SPAN)}", "let mid = hi - wh * (hi - lo) / (wh - wl)",
          "let how = 2", "end", "end", "end",
          "if how < 0.5",
          f"if yhi2 < {big}", f"if hi2 - hi < {fmt(CHORD_SPAN)}", f"if yhi - yhi2 > {PASS_SLOPE_MIN} * abs(yhi2)",
          "let mid = hi - yhi * (hi - hi2) / (yhi - yhi2)", "let how = 3",
          "if mid < hi - 2 * (hi2 - hi)", "let mid = hi - 2 * (hi2 - hi)", "end",
          "end", "end", "end", "end",
          "if how < 0.5", "if step > 0", "if npass * nfail < 0.5",
          "if side > 0.5", "let mid = hi - step", "else", "let mid = lo + step", "end",
          "let step = 2 * step", "let how = 4", "end", "end", "end",
          "if mid < lo", "let mid = (lo + hi) / 2", "end",
          "if mid > hi", "let mid = (lo + hi) / 2", "end",
          f"if mid < lo + {eps}", f"let mid = lo + {eps}", "end",
          f"if mid > hi - {eps}", f"let mid = hi - {eps}", "end",
          "let x = mid"]
    C += s.run()
    # yhi, yhi2, ylo: y measured at hi, at the passing run before it, at lo; wh, wl: the
    # values regula falsi uses (halved when their end is kept twice in a row: Illinois)
    C += ["if ok > 0.5",
          "let hi2 = hi", "let yhi2 = yhi",
          "let hi = mid", "let yhi = y", "let npass = npass + 1",
          "if y > 0", f"let yhi = -{eps}", "end",
          "let wh = yhi",
          "if side > 0.5", "let wl = wl / 2", "end",
          "let side = 1",
          "else",
          "let lo = mid", "let ylo = y", "let nfail = nfail + 1",
          "if y < 0", f"let ylo = {fmt(NO_CROSSING)}", "end",
          "let wl = ylo",
          "if side < -0.5", "let wh = wh / 2", "end",
          "let side = -1",
          "end",
          "destroy all", "let k = k + 1", "end"]
    return C


def control(cell: CellSpec, corner: Corner, pt: Point, solved: dict | None = None,
            ramps: list[float] | None = None, method: str = "secant", saved: bool = False) -> list[str]:
    """Control lines of one flip-flop point.  solved: {(i, k): expression} of the points of this
    point's search family solved before it (shared brackets: prediction()); ramps: the data
    ramps (s) of the constraint axis; saved: the deck starts from the point's saved pre-state."""
    C = [f"echo \"@P {pt.pid}\""]
    if pt.kind == "leak":
        return C[:1] + leak_control(cell, corner, pt)[1:]
    if pt.kind != "seq":
        raise SimError(f"seq: unknown point kind {pt.kind}")
    what = pt.extra["what"]
    saved = saved and what in SEARCHES
    x = _Stim(cell, corner, pt, window(cell, corner, pt), saved)
    C += ["setplot const"] + x.side()
    if what == "clkpwr":
        return C + clkpwr_control(cell, corner, pt, x)
    if what == "pinpwr":
        return C + pinpwr_control(cell, corner, pt, x)
    if what == "clkq":
        return C + clkq_control(cell, corner, pt, x)
    if what in SEARCHES:
        pred = prediction(pt, solved or {}, ramps or []) if solved else None
        return C + search_control(cell, corner, pt, x, pred, method, saved)
    raise SimError(f"seq: unknown point {what}")


def check(cell: CellSpec, corner: Corner, p: Point, r: dict) -> str | None:
    """None if the point's results are complete, else the reason."""
    if p.kind == "leak":
        miss = [k for k, v in r.items() if v is None]
        if r.get("leak_method") != 2:
            return "flip-flop leakage from a DC operating point (superseded by the clocked transient)"
        return f"missing {miss}" if miss or not r else None
    what = p.extra["what"]
    if what == "clkq":
        miss = [k for k in ("dl1", "sl1", "dl0", "sl0", "eq1", "eq0") if r.get(k) is None]
        return f"clk->Q measurement(s) {miss} failed" if miss else None
    if what == "clkpwr":
        miss = [k for k in ("er1", "ef1", "er0", "ef0", "qcr0", "qcr1", "qcf0", "qcf1") if r.get(k) is None]
        return f"clock energy measurement(s) {miss} failed" if miss else None
    if what == "pinpwr":
        miss = [k for k in ("er", "ef", "ql1", "ql2", "qh1", "qh2") if r.get(k) is None]
        return f"pin energy measurement(s) {miss} failed" if miss else None
    if r.get("ref") is None:
        return f"{what}: reference clk->Q not measured (flop did not capture)"
    if p.extra.get("stay") and not r.get("refok"):
        return f"{what}: Q moved with the generous timing (state not held)"
    if r.get("res") is None:
        return f"{what}: search produced no result"
    if abs(r["res"] - r["lo0"]) < 2e-12 and not what.startswith("mpw"):
        return f"{what}: lower search bound passes (range too small)"
    if r.get("lo0") is not None and r["res"] < r["lo0"] - 1e-13:
        # the cycle was too short for this slew: the search bracket came out
        # inverted (hi < lo), so no run passed at the reported value
        return f"{what}: search bracket inverted (cycle too short for the slew)"
    return None


def assemble(cell: CellSpec, corner: Corner, info: dict, res: dict, out: dict, pts: list[Point]) -> None:
    """Fill out["ff"] (clk->Q tables, power, constraints, pulse widths) and out["seq_cap"]."""
    s = cell.seq
    q = info["q"]
    slews, loads, cs = info["slews"], info["loads"], info["cslews"]
    out["loads"][q] = loads
    T = {k: [[0.0] * len(loads) for _ in slews] for k in
         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    capc = {"rise": [], "fall": []}
    vck = pin_swing(cell, corner, s.clock)
    vq = pin_swing(cell, corner, q)
    # clock energy with data idle (pJ), mean over the two data values
    clk_pwr = {"rise": [], "fall": []}
    for i in range(len(slews)):
        r = res[f"CP_{i}"]
        clk_pwr["rise"].append((r["er0"] + r["er1"]) / 2 * 1e12)
        clk_pwr["fall"].append((r["ef0"] + r["ef1"]) / 2 * 1e12)
        if slews[i] <= 0.3:
            # clock capacitance: settled charge of an idle clock edge, the larger of the two data values
            capc["rise"].append(max(-r["qcr0"], -r["qcr1"]) / vck * 1e12)
            capc["fall"].append(max(r["qcf0"], r["qcf1"]) / vck * 1e12)
    QP = {k: [[0.0] * len(loads) for _ in slews] for k in ("rise_power", "fall_power")}
    for i in range(len(slews)):
        for j in range(len(loads)):
            r = res[f"Q_{i}_{j}"]
            T["cell_rise"][i][j] = r["dl1"] * 1e9
            T["cell_fall"][i][j] = r["dl0"] * 1e9
            T["rise_transition"][i][j] = r["sl1"] * 1e9
            T["fall_transition"][i][j] = r["sl0"] * 1e9
            # Q switching energy on a clock edge beyond the idle clock energy (which the
            # CLK pin carries), minus C*V^2 delivered to the load on the rising output
            QP["rise_power"][i][j] = (r["eq1"] - loads[j] * 1e-12 * vq * vq) * 1e12 - clk_pwr["rise"][i]
            QP["fall_power"][i][j] = r["eq0"] * 1e12 - clk_pwr["rise"][i]
    out["seq_cap"] = {s.clock: {"rise": statistics.median(capc["rise"]), "fall": statistics.median(capc["fall"])}}
    pin_pwr = {}
    for arc in info["arcs"]:
        rows = [res[f"DP_{arc.pin}_{i}"] for i in range(len(slews))]
        pin_pwr[arc.pin] = {"rise": [r["er"] * 1e12 for r in rows], "fall": [r["ef"] * 1e12 for r in rows]}
        # data-pin capacitance (module docstring): settled charge / own swing per clock state
        # (l: CLK low, h: CLK high), median over the rows; the worst state is written
        v = pin_swing(cell, corner, arc.pin)
        st = [{"rise": statistics.median(-r[f"q{k}1"] / v * 1e12 for r in rows),
               "fall": statistics.median(r[f"q{k}2"] / v * 1e12 for r in rows)} for k in "lh"]
        out["seq_cap"][arc.pin] = {"rise": max(c["rise"] for c in st), "fall": max(c["fall"] for c in st),
                                   "cap": max((c["rise"] + c["fall"]) / 2 for c in st)}
    missing = [p.name for p in cell.inputs if p.name not in out["seq_cap"]]
    if missing:
        raise SimError(f"{cell.name}: no capacitance measured for input(s) {missing}")
    out["ff"] = {"clkq": T, "q": q, "cslews": cs, "clk_power": clk_pwr, "pin_power": pin_pwr,
                 "q_power": QP}
    cons = {}
    for arc in info["arcs"]:
        pin = arc.pin
        for what in ("setup", "hold"):
            for dv in (1, 0):
                tab = [[res[f"{what}_{pin}_{dv}_{i}_{k}"]["res"] * 1e9 for k in range(len(cs))]
                       for i in range(len(cs))]
                # the constrained edge: setup -> the data edge before the clock (dv);
                # hold -> the data edge after the clock, i.e. back to !dv
                edge = dv if what == "setup" else 1 - dv
                cons.setdefault(pin, {}).setdefault(what, {})["rise" if edge else "fall"] = tab
    out["ff"]["cons"] = cons
    out["ff"]["mpw"] = {w: [res[f"{w}_{i}"]["res"] * 1e9 for i in range(len(cs))]
                        for w in ("mpw_high", "mpw_low")}
    ns, nl = len(slews), len(loads)
    out["seq_tables"] = [{"shape": (len(cs), len(cs)), "template": f"vio_{len(cs)}x{len(cs)}"},
                         {"shape": (len(cs), 0), "template": f"mpw_{len(cs)}"},
                         {"shape": (ns, nl), "template": f"del_{ns}x{nl}"},
                         {"shape": (ns, 0), "template": f"pwrin_{ns}"}]
