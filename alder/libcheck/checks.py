"""The independent check of a Liberty file: what is simulated for each cell, and how each Liberty
entry is compared with it.

Two phases.  plan_cell() writes a cell's runs into one deck (bench.Deck) and returns the probes
that read them; after the deck has run, each probe turns the results into Findings: one Liberty
entry at one point, the file's value, the simulated value, the tolerance and the verdict.

Definitions (this module's own, from the Liberty reference, not from the characterizer):
- thresholds: the file's own (50 % delays, 20-80 % slews) of each pin's own swing, the swing being
  the voltage_map value of the pin's related_power_pin; the input is a linear ramp of slew/0.6;
- delays and transitions: a table point (input slew, load) simulated as it is;
- internal energy of an edge: the energy all powered supplies deliver from the edge until the cell
  has settled, less the settled static current times the window, less C*V^2 on a rising output;
- pin capacitance: the charge into the pin from the start of its edge until the cell has settled,
  over the pin's swing (a flip-flop's data pin: the largest over CLK low / high and the side
  conditions under which the pin changes the next state; a clock: the larger data value);
- a flip-flop input's internal power (a when-less entry): with CLK low, within the range the side
  conditions give;
- leakage: the power the supplies deliver with the inputs at the `when` state (a flip-flop: after a
  clock pulse has written both latches, 1 ms later); cell_leakage_power = the mean of the states;
- setup, hold, min_pulse_width: bracket runs at the file's value +- a margin: the flip-flop must
  capture at the value + margin and fail at the value - margin (setup and hold: every side
  condition the entry covers must capture at +, at least one must fail at -).  Capture: Q crosses 50 % towards the
  new value no later than 10 % after the reference clk->Q (same run with generous timing) and ends
  beyond 80 % of it; a pin edge that must leave the state unchanged passes while Q stays within 20 %
  of its swing.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .bench import RAMP_PER_SLEW, Deck
from .libread import Cell, Library, LibReadError, Pin, Table
from .logic import Expr, assignments

# ---- tolerances: |Liberty - simulated| <= REL * |simulated| + ABS ---------------------------
TOL = {
    "delay": (0.03, 2e-3),          # ns
    "transition": (0.05, 2e-3),     # ns
    "energy": (0.10, 0.3e-3),       # pJ
    "capacitance": (0.10, 0.05e-3),  # pF
    "leakage": (0.05, 1e-3),        # nW
}
BRACKET_REL, BRACKET_ABS = 0.03, 5e-3   # ns: setup/hold/pulse width runs at value +- max(ABS, REL*|value|)
COMB_POINTS = ((2, 3), (6, 6))          # (slew index, load index) of every combinational arc: a middle
CLKQ_POINTS = ((2, 3), (6, 6))          # point, and the slowest input at max_capacitance (the worst slew)
PWRIN_INDEX = 2                         # slew index of input-pin internal power checks
CAP_SLEW_INDEX = 2                      # slew of the pin-capacitance runs
CONSTRAINT_POINT = (0, 0)               # (clock slew, data slew) index of setup / hold checks
MPW_INDEX = 0                           # clock slew index of min_pulse_width checks
CONSTRAINT_LOAD = 5e-15                 # F on Q in constraint runs
TMAX_BRACKET = 5e-12                    # s, max step of setup/hold/pulse-width runs
EDGE = 20e-12                           # s, ramp of state-setting input moves
LEAK_TSTOP, LEAK_TMAX = 1e-3, 50e-6     # s, flip-flop leakage transient
SETTLE_MIN = 2e-9                       # s, shortest settling window after an edge


CAP_KINDS = {"capacitance", "rise_capacitance", "fall_capacitance"}
PIN_KINDS = CAP_KINDS | {"rise_power", "fall_power"}
CLKQ_KINDS = PIN_KINDS | {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "max_capacitance"}


@dataclass
class Finding:
    cell: str
    entry: str              # e.g. "X/A cell_rise", "D setup_rising rise_constraint", "leakage !A"
    where: str              # the point, e.g. "slew 0.0531 ns, load 0.0119 pF"
    lib: float | str | None
    sim: float | str | None
    ok: bool
    note: str = ""
    tol: float | None = None        # the tolerance of a numeric comparison

    def line(self) -> str:
        def f(v):
            return f"{v:.6g}" if isinstance(v, float) else str(v)
        verdict = "ok" if self.ok else "FAIL"
        n = f" ({self.note})" if self.note else ""
        return f"{verdict:4} {self.cell} {self.entry} [{self.where}]: Liberty {f(self.lib)}, simulated {f(self.sim)}{n}"


def tolerance(kind: str, sim: float, extra: float = 0.0) -> float:
    rel, ab = TOL[kind]
    return rel * abs(sim) + ab + extra


def within(kind: str, lib: float, sim: float, extra: float = 0.0) -> tuple[bool, str]:
    tol = tolerance(kind, sim, extra)
    return abs(lib - sim) <= tol, f"tolerance {tol:.3g}"


def compare(out: list[Finding], cell: str, entry: str, where: str, kind: str, lib, sim, extra: float = 0.0) -> None:
    if lib is None:
        out.append(Finding(cell, entry, where, None, sim, False, "no entry in the Liberty file"))
    elif sim is None:
        out.append(Finding(cell, entry, where, lib, None, False, "simulation gave no value"))
    else:
        ok, note = within(kind, lib, sim, extra)
        out.append(Finding(cell, entry, where, lib, sim, ok, note, tolerance(kind, sim, extra)))


Probe = Callable[[dict], list[Finding]]


# ---- helpers --------------------------------------------------------------------------------
def cond_of(when: str | None, names: list[str]) -> list[dict]:
    """Assignments of names satisfying `when` (all when None)."""
    e = Expr(when) if when else None
    return [a for a in assignments(names) if e is None or e({**{v: 0 for v in e.vars()}, **a})]


def state_of(when: str) -> dict[str, int]:
    """A `when` of the form A&!B&... as {A: 1, B: 0}."""
    out = {}
    for term in when.replace(" ", "").split("&"):
        if not term:
            continue
        neg = term.startswith("!")
        out[term.lstrip("!")] = 0 if neg else 1
    return out


def ramp(slew_ns: float) -> float:
    return slew_ns * 1e-9 * RAMP_PER_SLEW


def _table_max_at(tables: dict[str, Table], i: int, j: int) -> float:
    vals = [t.at(i, j) for t in tables.values() if t.index_2]
    return max(vals) if vals else 0.0


def _edge_meas(tag: str, pin: str, out: str, vin: float, vo: float, t0: float, r: float, t1: float,
               powered: list[str]) -> list[tuple[str, str]]:
    """Measurements of one input edge starting at t0 (ramp r) in the window [t0, t1]: the output's
    50 % crossing, its 20 % and 80 % crossings, the settled output, supply and input charges."""
    m = [(f"{tag}o50", f"when v({out})={vo / 2:.9g} cross=1 td={t0:.9g}"),
         (f"{tag}o20", f"when v({out})={0.2 * vo:.9g} cross=1 td={t0:.9g}"),
         (f"{tag}o80", f"when v({out})={0.8 * vo:.9g} cross=1 td={t0:.9g}"),
         (f"{tag}vf", f"find v({out}) at={t1 * 0.99999:.9g}"),
         (f"{tag}qin", f"integ i(VIN_{pin}) from={t0:.9g} to={t1:.9g}")]
    for s in powered:
        m += [(f"{tag}q{s}", f"integ i(VS_{s}) from={t0:.9g} to={t1:.9g}"),
              (f"{tag}i{s}", f"find i(VS_{s}) at={t1 * 0.99999:.9g}")]
    return m


def _supply_meas(t0: float, t1: float, t2: float | None, d: Deck) -> list[tuple[str, str]]:
    """Every powered supply's charge over [t0, t1] (r...) and, when t2 is given, [t1, t2] (f...),
    with its current at each window's end (the settled static current)."""
    m = []
    for s in d.powered():
        m += [(f"rq{s}", f"integ i(VS_{s}) from={t0:.9g} to={t1:.9g}"), (f"ri{s}", f"find i(VS_{s}) at={t1 * 0.99999:.9g}")]
        if t2 is not None:
            m += [(f"fq{s}", f"integ i(VS_{s}) from={t1:.9g} to={t2:.9g}"), (f"fi{s}", f"find i(VS_{s}) at={t2 * 0.99999:.9g}")]
    return m


def _energy(r: dict, tag: str, d: Deck, t0: float, t1: float) -> float | None:
    """pJ delivered by the powered supplies in [t0, t1] above their settled current at t1."""
    e = 0.0
    for s in d.powered():
        q, i = r.get(f"{tag}q{s}"), r.get(f"{tag}i{s}")
        if q is None or i is None:
            return None
        e += -d.lib.voltages[s] * (q - i * (t1 - t0))
    return e * 1e12


def _unsettled(x: dict, tag: str, dc: dict, d: Deck, win: float) -> float | None:
    """pJ: how far the powered supplies' currents at the end of an edge's window are from the DC
    operating point of the state the edge leaves, times the window (None: a value missing)."""
    off = 0.0
    for s in d.powered():
        i, i_dc = x.get(f"{tag}i{s}"), dc.get(f"i_{s}")
        if i is None or i_dc is None:
            return None
        off += abs(d.lib.voltages[s] * (i - i_dc)) * win
    return off * 1e12


# ---- combinational cells -----------------------------------------------------------------------
def _sensitizing(cell: Cell, out: Pin, pin: str, when: str | None) -> list[tuple[dict, str]]:
    """(side assignment, sense) for every assignment of the function's other inputs under which
    `pin` switches `out`."""
    f = Expr(out.function)
    others = [v for v in f.vars() if v != pin and v in cell.pins]
    found = []
    for side in cond_of(when, others):
        f0, f1 = f({**side, pin: 0}), f({**side, pin: 1})
        if f0 != f1:
            found.append((side, "positive_unate" if f1 else "negative_unate"))
    return found


def plan_comb(d: Deck, only: set[str] | None) -> list[Probe]:
    cell, lib = d.cell, d.lib
    probes: list[Probe] = []
    want = (lambda k: only is None or k in only)
    for out in cell.outputs():
        if not out.function or out.function in ("0", "1"):
            continue
        vo = d.swing(out.name)
        powers = {(w.related_pin, w.when): w for w in out.power}
        for k_t, t in enumerate(out.timing):
            if t.timing_type != "combinational":
                continue
            pin = t.related_pin
            vin = d.swing(pin)
            sides = _sensitizing(cell, out, pin, t.when)
            for (i, j) in COMB_POINTS:
                tab = t.tables.get("cell_rise") or next(iter(t.tables.values()))
                slew, load = tab.index_1[i], tab.index_2[j]
                r = ramp(slew)
                win = r + max(SETTLE_MIN, 6 * _table_max_at(t.tables, i, j) * 1e-9)
                t1 = 50e-12
                t2 = t1 + win
                t3 = t2 + win
                tags = []
                for k_s, (side, _) in enumerate(sides):
                    tag = f"c{out.name}_{k_t}_{k_s}_{i}_{j}"
                    waves = {p: [(0.0, v * d.swing(p))] for p, v in side.items()}
                    waves[pin] = [(0.0, 0.0), (t1, 0.0), (t1 + r, vin), (t2, vin), (t2 + r, 0.0)]
                    meas = (_edge_meas("a", pin, out.name, vin, vo, t1, r, t2, d.powered())
                            + _edge_meas("b", pin, out.name, vin, vo, t2, r, t3, d.powered()))
                    d.tran(tag, waves, {out.name: load * 1e-12}, t3, min(max(r / 20, 1e-12), 10e-12), meas)
                    # the DC state each edge leaves: its end-of-window current must have reached it
                    levels = {p: v * d.swing(p) for p, v in side.items()}
                    d.op(f"{tag}_dca", {**levels, pin: vin})
                    d.op(f"{tag}_dcb", {**levels, pin: 0.0})
                    tags.append((tag, side))
                where = f"slew {slew:g} ns, load {load:g} pF"
                pw = powers.get((pin, t.when))

                def probe(res, t=t, tags=tags, where=where, pw=pw, i=i, j=j, t1=t1, t2=t2, t3=t3, r=r,
                          load=load, pin=pin, out=out, vin=vin, vo=vo):
                    F: list[Finding] = []
                    ent = f"{out.name}/{pin}" + (f" when {t.when}" if t.when else "")
                    sims = []
                    for tag, side in tags:
                        x = res[tag]
                        s = {}
                        for e, (a, b, tin) in (("a", (t1, t2, t1 + r / 2)), ("b", (t2, t3, t2 + r / 2))):
                            vf = x.get(f"{e}vf")
                            if vf is None or x.get(f"{e}o50") is None:
                                continue
                            up = vf > vo / 2
                            edge = "rise" if up else "fall"
                            s[f"cell_{edge}"] = (x[f"{e}o50"] - tin) * 1e9
                            o20, o80 = x.get(f"{e}o20"), x.get(f"{e}o80")
                            s[f"{edge}_transition"] = abs(o80 - o20) * 1e9 if o20 and o80 else None
                            en = _energy(x, e, d, a, b)
                            if en is not None:
                                s[f"{edge}_power"] = en - (load * 1e-12 * vo * vo * 1e12 if up else 0.0)
                                off = _unsettled(x, e, res.get(f"{tag}_dc{e}") or {}, d, b - a)
                                if off is None or off > tolerance("energy", s[f"{edge}_power"]) / 4:
                                    s[f"{edge}_power_unsettled"] = off
                            if e == "a":
                                s["sense"] = "positive_unate" if up else "negative_unate"
                                s["settled"] = abs(vf - (vo if up else 0)) <= 0.02 * vo
                        sims.append((side, s))
                    if want("timing_sense") and (i, j) == COMB_POINTS[0]:
                        for side, s in sims:
                            got = s.get("sense")
                            F.append(Finding(cell.name, f"{ent} timing_sense", _side(side), t.timing_sense, got,
                                             got == t.timing_sense))
                    for k, kind in (("cell_rise", "delay"), ("cell_fall", "delay"),
                                    ("rise_transition", "transition"), ("fall_transition", "transition")):
                        if not want(k):
                            continue
                        vals = [s.get(k) for _, s in sims]
                        sim = max(vals) if vals and None not in vals else None
                        lib_v = t.tables[k].at(i, j) if k in t.tables else None
                        compare(F, cell.name, f"{ent} {k}", where, kind, lib_v, sim)
                    if pw is not None:
                        for k in ("rise_power", "fall_power"):
                            if not want(k):
                                continue
                            vals = [s.get(k) for _, s in sims]
                            sim = max(vals) if vals and None not in vals else None
                            lib_v = pw.tables[k].at(i, j) if k in pw.tables else None
                            loose = [s[f"{k}_unsettled"] for _, s in sims if f"{k}_unsettled" in s]
                            if loose:
                                F.append(Finding(cell.name, f"{ent} internal_power {k}", where, lib_v, sim, False,
                                                 "the window ended before the supply currents reached their DC "
                                                 f"values ({loose[0] if loose[0] is None else round(loose[0] * 1e3, 4)} fJ)"))
                                continue
                            compare(F, cell.name, f"{ent} internal_power {k}", where, "energy", lib_v, sim)
                    if want("max_capacitance") and (i, j) == COMB_POINTS[-1]:
                        F += _max_cap(cell, out, t, sims, lib)
                    return F
                probes.append(probe)
    return probes


def _side(side: dict) -> str:
    return "&".join(k if v else "!" + k for k, v in side.items()) or "no side input"


def _max_cap(cell: Cell, out: Pin, t, sims, lib: Library) -> list[Finding]:
    """max_capacitance: the largest load of the pin's tables, and the output transition there
    (simulated at the point) within the library's default_max_transition."""
    F = []
    last = max(tb.index_2[-1] for tb in t.tables.values() if tb.index_2)
    F.append(Finding(cell.name, f"{out.name} max_capacitance", "the tables' largest load", out.max_capacitance,
                     last, out.max_capacitance is not None and abs(out.max_capacitance - last) <= 1e-9 * max(1, last)))
    worst = max((s.get(k) or 0.0) for _, s in sims for k in ("rise_transition", "fall_transition"))
    F.append(Finding(cell.name, f"{out.name} transition at max_capacitance", "largest input slew",
                     lib.default_max_transition, worst, 0 < worst <= lib.default_max_transition,
                     "the worst output transition at max_capacitance must not exceed default_max_transition"))
    return F


def plan_pin_caps(d: Deck, pins: list[str], sides: dict[str, dict], only: set[str] | None) -> list[Probe]:
    """Charge into each input pin over a rise and a fall (settled), side inputs at `sides[pin]`."""
    if only is not None and not only & {"capacitance", "rise_capacitance", "fall_capacitance"}:
        return []
    probes = []
    for pin in pins:
        p = d.cell.pins[pin]
        v = d.swing(pin)
        arcs = [t for o in d.cell.outputs() for t in o.timing if t.related_pin == pin and t.tables]
        slew = arcs[0].tables["cell_rise"].index_1[CAP_SLEW_INDEX] if arcs and "cell_rise" in arcs[0].tables else 0.0531329
        r = ramp(slew)
        # until the cell has settled: 6 times the file's slowest figure of the pin's arcs at that slew
        settle = max([SETTLE_MIN] + [6e-9 * _table_max_at(t.tables, CAP_SLEW_INDEX, 0) for t in arcs])
        t1, win = 50e-12, r + settle
        t2, t3 = t1 + win, t1 + 2 * win
        tag = f"cap_{pin}"
        waves = {q: [(0.0, val * d.swing(q))] for q, val in sides.get(pin, {}).items()}
        waves[pin] = [(0.0, 0.0), (t1, 0.0), (t1 + r, v), (t2, v), (t2 + r, 0.0)]
        d.tran(tag, waves, {o: 1e-15 for o in d.outputs}, t3, min(max(r / 20, 1e-12), 5e-12),
               [("qr", f"integ i(VIN_{pin}) from={t1:.9g} to={t2:.9g}"),
                ("qf", f"integ i(VIN_{pin}) from={t2:.9g} to={t3:.9g}")])

        def probe(res, tag=tag, p=p, v=v, pin=pin):
            x = res[tag]
            cr = -x["qr"] / v * 1e12 if x.get("qr") is not None else None
            cf = x["qf"] / v * 1e12 if x.get("qf") is not None else None
            return _cap_findings(d.cell.name, p, cr, cf, f"{_side(sides.get(pin, {}))}, ramp {slew:g} ns", only)
        probes.append(probe)
    return probes


def _cap_findings(cell: str, p: Pin, cr, cf, where: str, only) -> list[Finding]:
    F: list[Finding] = []
    mean = (cr + cf) / 2 if cr is not None and cf is not None else None
    for k, sim in (("rise_capacitance", cr), ("fall_capacitance", cf), ("capacitance", mean)):
        if only is None or k in only:
            compare(F, cell, f"{p.name} {k}", where, "capacitance", getattr(p, k), sim)
    return F


def plan_leakage_comb(d: Deck, only: set[str] | None) -> list[Probe]:
    if only is not None and not only & {"leakage_power", "cell_leakage_power"}:
        return []
    cell = d.cell
    states = cell.leakage or [("", cell.cell_leakage or 0.0)]
    tags = []
    for k, (when, _) in enumerate(states):
        st = state_of(when) if when else {}
        tag = f"leak{k}"
        d.op(tag, {p: v * d.swing(p) for p, v in st.items()})
        tags.append((tag, when))

    def probe(res):
        return _leak_findings(d, [(when, _leak_power(d, res[tag])) for tag, when in tags], only)
    return [probe]


def _leak_power(d: Deck, x: dict) -> float | None:
    tot = 0.0
    for s in d.supplies:
        i = x.get(f"i_{s}")
        if i is None:
            return None
        tot += -d.lib.voltages[s] * i
    return max(tot, 0.0) * 1e9


def _leak_findings(d: Deck, measured: list[tuple[str, float | None]], only, full: bool = True) -> list[Finding]:
    """Per-state leakage against the file; cell_leakage_power against the mean of the file's own
    states (all measured: also against the mean of the simulated ones)."""
    cell = d.cell
    F: list[Finding] = []
    lib_of = dict(cell.leakage)
    for item in measured:
        when, sim = item[0], item[1]
        if only is None or "leakage_power" in only:
            if when:
                compare(F, cell.name, f"leakage_power when {when}", item[2] if len(item) > 2 else "state",
                        "leakage", lib_of.get(when), sim)
    if only is None or "cell_leakage_power" in only:
        vals = [m[1] for m in measured]
        if full and vals and None not in vals:
            compare(F, cell.name, "cell_leakage_power", "mean of the states (simulated)", "leakage",
                    cell.cell_leakage, sum(vals) / len(vals))
        if cell.leakage:
            m = sum(v for _, v in cell.leakage) / len(cell.leakage)
            ok = cell.cell_leakage is not None and abs(cell.cell_leakage - m) <= 1e-5 * max(1.0, abs(m))
            F.append(Finding(cell.name, "cell_leakage_power", "mean of the file's states", cell.cell_leakage, m, ok))
    return F


# ---- flip-flops ------------------------------------------------------------------------------
class Flop:
    """The flip-flop a Liberty cell describes: its clock, next_state, Q and data pins."""

    def __init__(self, d: Deck):
        cell = d.cell
        ff = cell.ff
        self.d = d
        self.clk = ff["clocked_on"]
        if self.clk not in cell.pins:
            raise LibReadError(f"{d.lib.path}: {cell.name}: clocked_on {self.clk!r} is not a pin "
                               "(only rising-edge flip-flops clocked by one pin are checked)")
        self.iq = ff["iq"]
        self.ns = Expr(ff["next_state"])
        self.data = [p.name for p in cell.inputs() if p.name != self.clk]
        qs = [p for p in cell.outputs() if p.function in (self.iq, ff["iqn"], "!" + self.iq)]
        if not qs:
            raise LibReadError(f"{d.lib.path}: {cell.name}: no output whose function is {self.iq}")
        self.q = qs[0].name
        self.qpol = 1 if qs[0].function == self.iq else 0

    def nq(self, a: dict, iq: int) -> int:
        return self.ns({**{v: 0 for v in self.ns.vars()}, **a, self.iq: iq})

    def indep(self, a: dict) -> int | None:
        """The next state under assignment a when it does not depend on IQ, else None."""
        n0, n1 = self.nq(a, 0), self.nq(a, 1)
        return n0 if n0 == n1 else None

    def assignments(self, fixed: dict | None = None):
        fixed = fixed or {}
        free = [p for p in self.data if p not in fixed]
        for a in assignments(free):
            yield {**{p: fixed[p] for p in self.data if p in fixed}, **a}

    def prime_for(self, iq: int, near: dict) -> dict:
        """Data-pin values that load IQ = iq on a clock edge whatever IQ was, closest to `near`."""
        best = None
        for a in self.assignments():
            if self.indep(a) == iq:
                dist = sum(a[p] != near.get(p, 0) for p in self.data)
                if best is None or dist < best[0]:
                    best = (dist, a)
        if best is None:
            raise LibReadError(f"{self.d.lib.path}: {self.d.cell.name}: no input state loads {self.iq}={iq}")
        return best[1]

    def main_arc(self) -> tuple[str, dict]:
        """(pin, side) with next_state equal to the pin whatever IQ is (the clk->Q data pin)."""
        for p in self.data:
            for a in self.assignments({p: 0}):
                side = {k: v for k, v in a.items() if k != p}
                if self.indep({**side, p: 0}) == 0 and self.indep({**side, p: 1}) == 1:
                    return p, side
        raise LibReadError(f"{self.d.lib.path}: {self.d.cell.name}: no data pin that next_state follows")

    def constraint_settings(self, pin: str, what: str, edge: int) -> list[tuple[dict, int, int, int]]:
        """The conditions a setup/hold entry of `pin` with its `edge` (1 rise, 0 fall) covers: (side,
        iq0, pin value the clock must capture, next state captured), one per distinct (next state,
        IQ) in counting order of the side.  Conditions where Q toggles are preferred; where none
        exists (an enable going inactive must keep IQ) the entry covers the "stay" conditions."""
        captured_pin = edge if what == "setup" else 1 - edge
        groups: dict[tuple[int, int], tuple[dict, int, int, int]] = {}
        cands = []
        for a in self.assignments({pin: 0}):
            side = {k: v for k, v in a.items() if k != pin}
            # sides where the next state does not depend on IQ first (the plain data path)
            dep = self.indep({**side, pin: 0}) is None or self.indep({**side, pin: 1}) is None
            cands.append((dep, side))
        for _, side in sorted(cands, key=lambda c: c[0]):
            for iq0 in (0, 1):
                n_cap = self.nq({**side, pin: captured_pin}, iq0)
                if n_cap != self.nq({**side, pin: 1 - captured_pin}, iq0):
                    groups.setdefault((n_cap, iq0), (side, iq0, captured_pin, n_cap))
        toggles = [g for (n, iq), g in groups.items() if n != iq]
        return toggles or list(groups.values())

    def qlevel(self, iqv: int) -> int:
        return iqv if self.qpol else 1 - iqv


def _flop_timeline(fl: Flop, hp: float = 0.8e-9):
    """Clock wave of the state-setting pulse and the time inputs move to their test values."""
    vck = fl.d.swing(fl.clk)
    t0 = 0.1e-9
    prime = [(0.0, 0.0), (t0, 0.0), (t0 + EDGE, vck), (t0 + hp, vck), (t0 + hp + EDGE, 0.0)]
    tm = t0 + hp + EDGE + 0.2e-9
    return prime, tm, vck


def _levels(d: Deck, a: dict) -> dict:
    return {p: v * d.swing(p) for p, v in a.items()}


def _move(d: Deck, before: dict, after: dict, t: float, r: float) -> dict[str, list]:
    """PWL waves: every pin at `before` until t, then ramps (r) to `after`."""
    w = {}
    for p in set(before) | set(after):
        a, b = before.get(p, 0) * d.swing(p), after.get(p, 0) * d.swing(p)
        w[p] = [(0.0, a), (t, a), (t + r, b)]
    return w


def _setup_at(cell: Cell, pin: str) -> float:
    """The file's larger setup of `pin` (both edges) at CONSTRAINT_POINT, s (0 when none)."""
    vals = [tb.at(*CONSTRAINT_POINT) for t in cell.pins[pin].timing if t.timing_type.startswith("setup")
            for tb in t.tables.values()]
    return max(max(vals), 0.0) * 1e-9 if vals else 0.0


def _after_clock(qtab) -> float:
    """How long a capture run goes on after the clock edge: 4 clk->Q of the file at its first
    point, at least 1 ns (the check reads Q's crossing and its settled value)."""
    return max(1e-9, 4 * max(qtab.tables["cell_rise"].at(0, 0), qtab.tables["cell_fall"].at(0, 0)) * 1e-9)


def plan_seq(d: Deck, only: set[str] | None) -> list[Probe]:
    cell, lib = d.cell, d.lib
    want = (lambda k: only is None or k in only)
    fl = Flop(d)
    q = cell.pins[fl.q]
    vq = d.swing(fl.q)
    dp, dside = fl.main_arc()
    probes: list[Probe] = []
    clkq = next((t for t in q.timing if t.related_pin == fl.clk and t.timing_type == "rising_edge"), None)
    if clkq is None:
        raise LibReadError(f"{lib.path}: {cell.name}: {fl.q} has no rising_edge arc from {fl.clk}")
    qpow = next((w for w in q.power if w.related_pin == fl.clk), None)
    clk_pin = cell.pins[fl.clk]
    prime, tm, vck = _flop_timeline(fl)
    # a generous setup: twice the file's largest setup of the pin at the constraint point (window only)
    tgen = max(0.8e-9, 2 * _setup_at(cell, dp) + 0.4e-9)

    # clk->Q (Q rise, Q fall) at each point; at the first point also the idle clock (data = Q)
    for (i, j) in (CLKQ_POINTS if only is None or only & CLKQ_KINDS else ()):
        tab = clkq.tables["cell_rise"]
        slew, load = tab.index_1[i], tab.index_2[j]
        rc = ramp(slew)
        win = rc + max(SETTLE_MIN, 4 * _table_max_at(clkq.tables, i, j) * 1e-9)
        # Q must have settled from the state-setting edge (at 0.1 ns) before the tested edge
        tcs = max(tm + EDGE + tgen, 0.1e-9 + win)
        tc50 = tcs + rc / 2
        tst = tcs + win
        tend = tst + win
        clock = prime + [(tcs, 0.0), (tcs + rc, vck), (tst, vck), (tst + rc, 0.0)]
        runs = []
        kinds = [("toggle", 1), ("toggle", 0)] + ([("idle", 1), ("idle", 0)] if (i, j) == CLKQ_POINTS[0] else [])
        for kind, iqn in kinds:
            iq0 = 1 - iqn if kind == "toggle" else iqn
            start = fl.prime_for(iq0, {**dside, dp: iq0})
            test = {**dside, dp: iqn}
            waves = _move(d, start, test, tm, EDGE)
            waves[fl.clk] = clock
            tag = f"q_{kind}{iqn}_{i}_{j}"
            meas = [("o50", f"when v({fl.q})={vq / 2:.9g} cross=1 td={tcs:.9g}"),
                    ("o20", f"when v({fl.q})={0.2 * vq:.9g} cross=1 td={tcs:.9g}"),
                    ("o80", f"when v({fl.q})={0.8 * vq:.9g} cross=1 td={tcs:.9g}"),
                    ("vf", f"find v({fl.q}) at={tst * 0.99999:.9g}"),
                    ("qcr", f"integ i(VIN_{fl.clk}) from={tcs:.9g} to={tst:.9g}"),
                    ] + ([("qcf", f"integ i(VIN_{fl.clk}) from={tst:.9g} to={tend:.9g}")] if kind == "idle" else [])
            # a toggle run ends with the clock high; an idle run also takes the clock's fall
            meas += _supply_meas(tcs, tst, tend if kind == "idle" else None, d)
            d.tran(tag, waves, {fl.q: load * 1e-12}, tend if kind == "idle" else tst,
                   min(max(rc / 20, 1e-12), 10e-12), meas)
            runs.append((tag, kind, iqn))
        where = f"clock slew {slew:g} ns, load {load:g} pF"

        def probe(res, runs=runs, where=where, i=i, j=j, tcs=tcs, tc50=tc50, tst=tst, tend=tend, load=load, slew=slew):
            F: list[Finding] = []
            sim: dict[str, float | None] = {}
            e_idle_r, e_idle_f, qc_r, qc_f = [], [], [], []
            for tag, kind, iqn in runs:
                x = res[tag]
                qv = fl.qlevel(iqn)
                edge = "rise" if qv else "fall"
                if kind == "toggle":
                    ok_end = x.get("vf") is not None and abs(x["vf"] - qv * vq) <= 0.02 * vq
                    sim[f"cell_{edge}"] = (x["o50"] - tc50) * 1e9 if x.get("o50") and ok_end else None
                    o20, o80 = x.get("o20"), x.get("o80")
                    sim[f"{edge}_transition"] = abs(o80 - o20) * 1e9 if o20 and o80 and ok_end else None
                    sim[f"e_{edge}"] = _energy({k[1:]: v for k, v in x.items() if k[0] == "r"}, "", d, tcs, tst)
                else:
                    e_idle_r.append(_energy({k[1:]: v for k, v in x.items() if k[0] == "r"}, "", d, tcs, tst))
                    e_idle_f.append(_energy({k[1:]: v for k, v in x.items() if k[0] == "f"}, "", d, tst, tend))
                    qc_r.append(-x["qcr"] / vck * 1e12 if x.get("qcr") is not None else None)
                    qc_f.append(x["qcf"] / vck * 1e12 if x.get("qcf") is not None else None)
            ent = f"{fl.q}/{fl.clk} rising_edge"
            for k, kind in (("cell_rise", "delay"), ("cell_fall", "delay"),
                            ("rise_transition", "transition"), ("fall_transition", "transition")):
                if want(k):
                    compare(F, cell.name, f"{ent} {k}", where, kind, clkq.tables[k].at(i, j) if k in clkq.tables else None,
                            sim.get(k))
            if want("max_capacitance") and (i, j) == CLKQ_POINTS[-1]:
                F += _max_cap(cell, q, clkq, [({}, sim)], lib)
            if e_idle_r and None not in e_idle_r + e_idle_f:
                er, ef = sum(e_idle_r) / len(e_idle_r), sum(e_idle_f) / len(e_idle_f)
                cp = next((w for w in clk_pin.power), None)
                for k, v in (("rise_power", er), ("fall_power", ef)):
                    if want(k) and cp is not None:
                        compare(F, cell.name, f"{fl.clk} internal_power {k}", f"slew {slew:g} ns, data idle (mean of "
                                f"{dp}=0/1)", "energy", cp.tables[k].at(i) if k in cp.tables else None, v)
                if qpow is not None:
                    for k, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                        e = sim.get(f"e_{edge}")
                        if want(k) and e is not None:
                            v = e - er - (load * 1e-12 * vq * vq * 1e12 if edge == "rise" else 0.0)
                            compare(F, cell.name, f"{fl.q}/{fl.clk} internal_power {k}", where, "energy",
                                    qpow.tables[k].at(i, j) if k in qpow.tables else None, v)
            if qc_r and None not in qc_r + qc_f and (only is None or only & {"capacitance", "rise_capacitance",
                                                                               "fall_capacitance"}):
                F += _cap_findings(cell.name, clk_pin, max(qc_r), max(qc_f),
                                   f"clock ramp {slew:g} ns, data idle (larger of {dp}=0/1)", only)
            return F
        probes.append(probe)

    # data pins: charge and energy of a rise and a fall with the clock held low (every condition
    # under which the pin changes the master's value) and held high (the first condition)
    for pin in (fl.data if only is None or only & PIN_KINDS else ()):
        settings = fl.constraint_settings(pin, "setup", 1) or [(dside, 0, 1, 1)]
        p = cell.pins[pin]
        v = d.swing(pin)
        slew = p.power[0].tables["rise_power"].index_1[PWRIN_INDEX] if p.power else 0.0531329
        r = ramp(slew)
        runs = []
        for n_s, (side, iq0, _, _) in enumerate(settings):
            for ck in (0, 1):
                t1 = tm + 0.5e-9
                win = r + max(SETTLE_MIN, 3 * _setup_at(cell, pin))
                t2, t3 = t1 + win, t1 + 2 * win
                start = fl.prime_for(iq0, {**side, pin: 0})
                waves = _move(d, start, {**side, pin: 0}, tm, EDGE)
                waves[pin] = [(0.0, start[pin] * v), (tm, start[pin] * v), (tm + EDGE, 0.0), (t1, 0.0), (t1 + r, v),
                              (t2, v), (t2 + r, 0.0)]
                waves[fl.clk] = prime if ck == 0 else prime[:4]
                tag = f"pin_{pin}_{n_s}_ck{ck}"
                meas = [("qr", f"integ i(VIN_{pin}) from={t1:.9g} to={t2:.9g}"),
                        ("qf", f"integ i(VIN_{pin}) from={t2:.9g} to={t3:.9g}")] + _supply_meas(t1, t2, t3, d)
                d.tran(tag, waves, {fl.q: CONSTRAINT_LOAD}, t3, min(max(r / 20, 1e-12), 5e-12), meas)
                runs.append((tag, n_s, ck, t1, t2, t3))

        def probe(res, runs=runs, p=p, v=v, settings=settings, slew=slew, pin=pin):
            F: list[Finding] = []
            caps = {}
            energy: dict[str, list[float | None]] = {"rise_power": [], "fall_power": []}
            for tag, n_s, ck, t1, t2, t3 in runs:
                x = res[tag]
                cr = -x["qr"] / v * 1e12 if x.get("qr") is not None else None
                cf = x["qf"] / v * 1e12 if x.get("qf") is not None else None
                caps[(n_s, ck)] = (cr, cf)
                if ck == 0:
                    for k, pre, a, b in (("rise_power", "r", t1, t2), ("fall_power", "f", t2, t3)):
                        energy[k].append(_energy({kk[1:]: vv for kk, vv in x.items() if kk[0] == pre}, "", d, a, b))
            conds = "; ".join(f"{_side(sd)} {fl.iq}={iq}" for sd, iq, _, _ in settings)
            if p.power:
                pw = p.power[0]
                for k, es in energy.items():
                    if not want(k):
                        continue
                    lib_v = pw.tables[k].at(PWRIN_INDEX) if k in pw.tables else None
                    where = f"slew {slew:g} ns, {fl.clk} low, {conds}"
                    if None in es or lib_v is None or len(es) == 1:
                        compare(F, cell.name, f"{pin} internal_power {k}", where, "energy", lib_v,
                                es[0] if None not in es else None)
                    else:               # a when-less entry covers the conditions: within their range
                        lo, hi = min(es), max(es)
                        near = min(max(lib_v, lo), hi)
                        ok, note = within("energy", lib_v, near)
                        F.append(Finding(cell.name, f"{pin} internal_power {k}", where, lib_v, near, ok,
                                         f"conditions give {', '.join(f'{e:.4g}' for e in es)}; nearest shown; {note}",
                                         tolerance("energy", near)))
            vals = [c for cc in caps.values() for c in cc]
            if caps and None not in vals:
                cr, cf = max(c[0] for c in caps.values()), max(c[1] for c in caps.values())
                states = "; ".join(f"{_side(settings[n][0])} {fl.iq}={settings[n][1]} {fl.clk} {'high' if ck else 'low'} "
                                   f"{c[0] * 1e3:.3g}/{c[1] * 1e3:.3g} fF" for (n, ck), c in caps.items())
                F += _cap_findings(cell.name, p, cr, cf, f"the largest of {states}", only)
            else:
                F += _cap_findings(cell.name, p, None, None, "clock low and high", only)
            return F
        probes.append(probe)

    probes += plan_constraints(d, fl, tgen, only)
    probes += plan_mpw(d, fl, dp, dside, tgen, only)
    probes += plan_leakage_seq(d, fl, only)
    return probes


def _capture_meas(fl: Flop, tcs: float, tstop: float) -> list[tuple[str, str]]:
    vq = fl.d.swing(fl.q)
    return [("o50", f"when v({fl.q})={vq / 2:.9g} cross=1 td={tcs:.9g}"),
            ("vf", f"find v({fl.q}) at={tstop * 0.99999:.9g}"),
            ("qmax", f"max v({fl.q}) from={tcs:.9g} to={tstop:.9g}"),
            ("qmin", f"min v({fl.q}) from={tcs:.9g} to={tstop:.9g}")]


def _captured(x: dict, fl: Flop, q_old: int, q_new: int, tc50: float, ref: float | None) -> bool:
    """Did the run capture?  Toggle: Q crossed 50 % by tc50 + 1.1 ref and ends beyond 80 %.
    Stay: Q never moved more than 20 % of its swing from its old level."""
    vq = fl.d.swing(fl.q)
    if q_old == q_new:
        lo, hi = x.get("qmin"), x.get("qmax")
        if lo is None or hi is None:
            return False
        return (hi <= 0.2 * vq) if q_old == 0 else (lo >= 0.8 * vq)
    vf, o50 = x.get("vf"), x.get("o50")
    if vf is None or o50 is None:
        return False
    end_ok = vf >= 0.8 * vq if q_new else vf <= 0.2 * vq
    return end_ok and (ref is None or o50 - tc50 <= 1.1 * ref)


def _bracket(x: float) -> float:
    return max(BRACKET_ABS, BRACKET_REL * abs(x))


def plan_constraints(d: Deck, fl: Flop, tgen: float, only) -> list[Probe]:
    """Setup and hold at CONSTRAINT_POINT: for every condition the entry covers (a when-less
    entry holds the worst of them), a reference run, a run at value + margin and one at value -
    margin.  The entry agrees when every condition captures at value + margin and at least one
    fails at value - margin."""
    cell = d.cell
    probes: list[Probe] = []
    prime, tm, vck = _flop_timeline(fl)
    ci, di = CONSTRAINT_POINT
    qtab = next(tt for tt in cell.pins[fl.q].timing if tt.timing_type == "rising_edge")
    for pin in fl.data:
        p = cell.pins[pin]
        v = d.swing(pin)
        for t in p.timing:
            if t.timing_type not in ("setup_rising", "hold_rising"):
                continue
            what = t.timing_type.split("_")[0]
            for k, edge in (("rise_constraint", 1), ("fall_constraint", 0)):
                if only is not None and k not in only and t.timing_type not in only:
                    continue
                tab = t.tables.get(k)
                settings = fl.constraint_settings(pin, what, edge)
                if tab is None or not settings:
                    continue
                value = tab.at(ci, di)
                dl = _bracket(value)
                cs, ds = tab.index_1[ci], tab.index_2[di]
                rc, rd = ramp(cs), ramp(ds)
                win = rc + _after_clock(qtab)
                span = max(tgen, abs(value) * 1e-9 + 0.5e-9)
                tcs = tm + EDGE + rd + span + 0.2e-9
                tc50 = tcs + rc / 2
                tstop = tc50 + win
                clock = prime + [(tcs, 0.0), (tcs + rc, vck)]
                runs = []
                for n_s, (side, iq0, cap_val, n_cap) in enumerate(settings):
                    init = {**side, pin: 1 - cap_val if what == "setup" else cap_val}
                    start = fl.prime_for(iq0, init)
                    for label, x in (("ref", span), ("pass", (value + dl) * 1e-9), ("fail", (value - dl) * 1e-9)):
                        waves = _move(d, start, init, tm, EDGE)
                        a, b = init[pin] * v, (1 - init[pin]) * v
                        # setup: the pin reaches the captured value x before the clock's 50 %;
                        # hold: the pin leaves the captured value x after it (50 % points)
                        te = (tc50 - x if what == "setup" else tc50 + x) - rd / 2
                        if te <= tm + EDGE:
                            raise LibReadError(f"{d.lib.path}: {cell.name} {pin} {what} {k}: edge before the state is set")
                        waves[pin] = [(0.0, start[pin] * v), (tm, start[pin] * v), (tm + EDGE, a), (te, a), (te + rd, b)]
                        waves[fl.clk] = clock
                        tag = f"{what}_{pin}_{edge}_{n_s}_{label}"
                        d.tran(tag, waves, {fl.q: CONSTRAINT_LOAD}, tstop, TMAX_BRACKET, _capture_meas(fl, tcs, tstop))
                        runs.append((tag, n_s, label))
                where = f"clock slew {cs:g} ns, {pin} slew {ds:g} ns"

                def probe(res, runs=runs, value=value, dl=dl, where=where, settings=settings, tc50=tc50,
                          entry=f"{pin} {t.timing_type} {k}"):
                    per = []
                    all_pass, any_fail, refs_ok = True, False, True
                    for n_s, (side, iq0, cap_val, n_cap) in enumerate(settings):
                        q_old, q_new = fl.qlevel(iq0), fl.qlevel(n_cap)
                        tags = {lab: tg for tg, n, lab in runs if n == n_s}
                        xr = res[tags["ref"]]
                        ref = (xr["o50"] - tc50) if q_old != q_new and xr.get("o50") else None
                        got = {lab: _captured(res[tg], fl, q_old, q_new, tc50, ref) for lab, tg in tags.items()}
                        refs_ok &= got["ref"] and (q_old == q_new or ref is not None)
                        all_pass &= got["pass"]
                        any_fail |= not got["fail"]
                        per.append(f"{_side(side)} {fl.iq}={iq0}{' (stay)' if q_old == q_new else ''}: "
                                   f"{'yes' if got['pass'] else 'no'}/{'yes' if got['fail'] else 'no'}"
                                   + ("" if got["ref"] else " reference did not capture"))
                    sim = f"captures at {value + dl:.4g}/{value - dl:.4g} ns: " + "; ".join(per)
                    return [Finding(cell.name, entry, where, value, sim, refs_ok and all_pass and any_fail,
                                    "every condition must capture at value + margin, one must not at value - margin")]
                probes.append(probe)
    return probes


def plan_mpw(d: Deck, fl: Flop, dp: str, dside: dict, tgen: float, only) -> list[Probe]:
    cell = d.cell
    ck = cell.pins[fl.clk]
    t = next((t for t in ck.timing if t.timing_type == "min_pulse_width"), None)
    if t is None:
        return []
    probes: list[Probe] = []
    prime, tm, vck = _flop_timeline(fl)
    vq = d.swing(fl.q)
    for k in ("rise_constraint", "fall_constraint"):
        if only is not None and k not in only and "min_pulse_width" not in only:
            continue
        tab = t.tables.get(k)
        if tab is None:
            continue
        value = tab.at(MPW_INDEX)
        cs = tab.index_1[MPW_INDEX]
        rc = ramp(cs)
        runs = []
        for label, w in (("ref", 2e-9), ("pass", (value + _bracket(value)) * 1e-9), ("fail", (value - _bracket(value)) * 1e-9)):
            if w <= rc:
                continue
            iq0, iqn = 0, 1
            start = fl.prime_for(iq0, {**dside, dp: 0})
            test = {**dside, dp: iqn}
            waves = _move(d, start, test, tm, EDGE)
            if k == "rise_constraint":      # a high pulse of width w: the capturing edge, then the fall
                tcs = tm + EDGE + tgen
                clock = prime + [(tcs, 0.0), (tcs + rc, vck), (tcs + w, vck), (tcs + w + rc, 0.0)]
            else:                           # a low pulse of width w before the capturing edge
                hi = prime[:4]              # the clock stays high after the state-setting edge
                tfs = tm + EDGE + tgen
                tcs = tfs + w
                clock = hi + [(tfs, vck), (tfs + rc, 0.0), (tcs, 0.0), (tcs + rc, vck)]
            tc50 = tcs + rc / 2
            tstop = tc50 + _after_clock(next(tt for tt in cell.pins[fl.q].timing if tt.timing_type == "rising_edge"))
            waves[fl.clk] = clock
            tag = f"mpw_{k[:4]}_{label}"
            d.tran(tag, waves, {fl.q: CONSTRAINT_LOAD}, tstop, TMAX_BRACKET, _capture_meas(fl, tcs, tstop))
            runs.append((tag, label, tc50))

        def probe(res, runs=runs, value=value, k=k, cs=cs):
            labels = {lab: (tag, tc50) for tag, lab, tc50 in runs}
            q_old, q_new = fl.qlevel(0), fl.qlevel(1)
            tag, tc50 = labels["ref"]
            xr = res[tag]
            ref = (xr["o50"] - tc50) if xr.get("o50") else None
            got = {lab: _captured(res[tg], fl, q_old, q_new, t50, ref) for lab, (tg, t50) in labels.items()}
            dl = _bracket(value)
            ok = got["ref"] and got.get("pass", False) and not got.get("fail", False) and ref is not None
            sim = (f"captures at {value + dl:.4g}: {'yes' if got.get('pass') else 'no'}, at {value - dl:.4g}: "
                   + ("yes" if got.get("fail") else "no" if "fail" in got else "not run (under the clock ramp)"))
            return [Finding(cell.name, f"{fl.clk} min_pulse_width {k}", f"clock slew {cs:g} ns, {'high' if k[0] == 'r' else 'low'} pulse",
                            value, sim, ok, "must capture at value + margin and not at value - margin")]
        probes.append(probe)
    return probes


def plan_leakage_seq(d: Deck, fl: Flop, only) -> list[Probe]:
    if only is not None and not only & {"leakage_power", "cell_leakage_power"}:
        return []
    cell = d.cell
    vck = d.swing(fl.clk)
    tags = []
    for k, (when, _) in enumerate(cell.leakage):
        st = state_of(when)
        data = {p: st.get(p, 0) for p in fl.data}
        n = fl.indep(data)
        iqs = [None] if n is not None else [0, 1]
        for iq in iqs:
            e = 0.5e-9
            waves = {}
            if iq is None:
                waves = {p: [(0.0, v * d.swing(p))] for p, v in data.items()}
                ck = [(0.0, 0.0), (e, 0.0), (e + EDGE, vck), (3 * e, vck), (3 * e + EDGE, 0.0)]
                tl = 5 * e
            else:                       # load IQ = iq first, then the state's data values
                pre = fl.prime_for(iq, data)
                waves = _move(d, pre, data, 4 * e, EDGE)
                ck = [(0.0, 0.0), (e, 0.0), (e + EDGE, vck), (3 * e, vck), (3 * e + EDGE, 0.0)]
                tl = 6 * e
            if st.get(fl.clk):         # (with IQ-dependent next_state the rising edge keeps IQ)
                ck += [(tl, 0.0), (tl + EDGE, vck)]
            waves[fl.clk] = ck
            tag = f"leak{k}_{'x' if iq is None else iq}"
            d.settle_currents(tag, waves, LEAK_TSTOP, LEAK_TMAX)
            tags.append((tag, when, k))

    def probe(res):
        F: list[Finding] = []
        by_state: dict[int, list[float | None]] = {}
        for tag, when, k in tags:
            by_state.setdefault(k, []).append(_leak_power(d, res[tag]))
        measured = []
        for k, (when, lib_v) in enumerate(cell.leakage):
            vals = by_state[k]
            if None in vals:
                measured.append((when, None))
            elif len(vals) == 1:
                measured.append((when, vals[0]))
            else:                       # IQ not set by the state: the file may hold either
                lo, hi = min(vals), max(vals)
                measured.append((when, min(max(lib_v, lo), hi),
                                 f"{fl.iq} not set by the state: {lo:.4g} ({fl.iq}=0/1) to {hi:.4g}; nearest shown"))
        return _leak_findings(d, measured, only)
    return [probe]


# ---- a cell -------------------------------------------------------------------------------------
def plan_cell(lib: Library, cell: Cell, netlist: Path, models: Path, only: set[str] | None = None) -> tuple[Deck, list[Probe]]:
    d = Deck(lib, cell, netlist, models)
    if cell.ff:
        probes = plan_seq(d, only)
    else:
        probes = plan_comb(d, only)
        sides = {}
        for out in cell.outputs():
            for t in out.timing:
                s = _sensitizing(cell, out, t.related_pin, t.when) if out.function else []
                if s and t.related_pin not in sides:
                    sides[t.related_pin] = s[0][0]
        probes += plan_pin_caps(d, [p.name for p in cell.inputs()], sides, only)
        probes += plan_leakage_comb(d, only)
    probes.append(lambda res: _max_transition(cell, only))
    return d, probes


def _max_transition(cell: Cell, only) -> list[Finding]:
    """An input pin's max_transition is the largest slew its arcs were characterized at."""
    if only is not None and "max_transition" not in only:
        return []
    F = []
    for p in cell.inputs():
        slews = [tb.index_1[-1] for o in cell.pins.values() for t in o.timing if t.related_pin == p.name
                 and t.timing_type in ("combinational", "rising_edge") for tb in t.tables.values() if tb.index_1]
        if slews and p.max_transition is not None:
            F.append(Finding(cell.name, f"{p.name} max_transition", "largest input slew of its arcs", p.max_transition,
                             max(slews), abs(p.max_transition - max(slews)) <= 1e-9))
    return F
