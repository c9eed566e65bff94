"""Sequential cells (rising-edge flip-flops): clk->Q NLDM, setup/hold by
bisection, min_pulse_width, ff group.

All stimuli are PWL sources re-programmed with `alter` from the .control
block; the bisections run inside ngspice (while/if), so one ngspice process
(one model load) serves a whole group of points.

Criterion (setup, hold, min pulse width): the cell passes when Q has crossed
50% towards the new value at t_clk50 + 1.1 * ref_clk->Q (10% push-out) and
still holds it just before the next clock edge.  The reference clk->Q is
measured with a generous setup/hold/pulse in the same run.  Bisection: 12
steps (~0.7 ps); the reported value is the passing bound (sign kept, hold may be < 0).
"""
from __future__ import annotations

from .sim import Point, pin_swing, _f, SLEW_SPAN, SimError
from .spec import BoolFunc, CellSpec

CSLEWS = [0.01, 0.5, 1.5]          # constraint table axes (ns), as in the kit
CONSTRAINT_LOAD = 0.005            # pF on Q during constraint searches
NBISECT = 12                        # ~0.7 ps resolution on the ~3 ns bracket
P_MIN = 4e-9                       # s, minimum clock period of the test window
TMAX_MIN, TMAX_MAX = 8e-12, 20e-12  # s, bounds of the transient max step (searches)
TMAX_MIN_CLKQ = 2e-12               # s, clk->Q tables (2 transients a point; slews need it)


def _q_outputs(cell: CellSpec):
    s = cell.seq
    out = []
    for o in cell.outputs:
        f = (o.function or "").replace(" ", "")
        if f in (s.iq, f"({s.iq})"):
            out.append((o.name, 1))
        elif f in (f"!{s.iq}", s.iqn, f"({s.iqn})", f"!({s.iq})"):
            out.append((o.name, 0))
    if not out:
        raise SimError(f"{cell.name}: no output follows {s.iq}")
    return out


def data_arcs(cell: CellSpec):
    """(pin, side, polarity) for every next_state input (polarity 1: Q follows pin)."""
    s = cell.seq
    f = BoolFunc(s.next_state)
    ins = [p.name for p in cell.inputs if p.name != s.clock]
    arcs = []
    for pin in f.vars():
        if pin not in ins:
            continue
        others = [n for n in ins if n != pin]
        for bits in range(2 ** len(others)):
            side = {n: (bits >> k) & 1 for k, n in enumerate(others)}
            # the internal state (e.g. IQ in an enable flop) must not matter
            vals = {(f({**side, s.iq: q, pin: 0}), f({**side, s.iq: q, pin: 1})) for q in (0, 1)}
            if len(vals) == 1:
                f0, f1 = vals.pop()
                if f0 != f1:
                    arcs.append((pin, side, f1))
                    break
    return arcs


def seq_plan(cell: CellSpec, corner, st):
    from .engine import load_axis
    s = cell.seq
    qname, qpol = _q_outputs(cell)[0]
    cslews = st.seq.get("cslews", CSLEWS)
    arcs = data_arcs(cell)
    dpin, dside, dpol = arcs[0]
    slews = st.axis(st.slews)
    loads = load_axis(cell, qname, st)
    pts = []
    for i, sl in enumerate(slews):
        for j, c in enumerate(loads):
            pts.append(Point("seq", f"Q_{i}_{j}", arc=f"{s.clock}->{qname}", pin=dpin, out=qname,
                             side=dside, slew=sl, load=c,
                             extra={"what": "clkq", "dslew": 0.05, "pol": dpol * qpol or (1 - dpol) * (1 - qpol),
                                    "group": f"clkq{i}"}))
    for a_i, (pin, side, pol) in enumerate(arcs):
        for what in ("setup", "hold"):
            for dv in (1, 0):                       # data edge: 1 rising, 0 falling
                for i, cs in enumerate(cslews):
                    for k, ds in enumerate(cslews):
                        pts.append(Point("seq", f"{what}_{pin}_{dv}_{i}_{k}", arc=f"{what} {pin} vs {s.clock}",
                                         pin=pin, out=qname, side=side, slew=cs, load=CONSTRAINT_LOAD,
                                         extra={"what": what, "dslew": ds, "dv": dv,
                                                "qv": dv if pol == qpol else 1 - dv,
                                                "group": f"{what}_{pin}_{dv}_{i}"}))
    for what in ("mpw_high", "mpw_low"):
        for i, cs in enumerate(cslews):
            pts.append(Point("seq", f"{what}_{i}", arc=f"{what} {s.clock}", pin=dpin, out=qname,
                             side=dside, slew=cs, load=CONSTRAINT_LOAD,
                             extra={"what": what, "dslew": 0.05, "dv": 1,
                                    "qv": 1 if dpol == qpol else 0, "group": f"mpw{i}"}))
    return pts, {"q": qname, "arcs": arcs, "slews": slews, "loads": loads, "cslews": cslews}


# --------------------------------------------------------------------------
def _pwl(src: str, pts: list[tuple[str, float]], tag: str) -> list[str]:
    """alter a PWL source; times are control expressions (may use x)."""
    C, vec = [], []
    for k, (t, v) in enumerate(pts):
        C.append(f"let {tag}{k} = {t}")
        vec += [f"$&{tag}{k}", _f(v)]
    C.append(f"alter @{src}[pwl] = [ {' '.join(vec)} ]")
    return C


def seq_control(cell: CellSpec, corner, pt: Point, sv: dict) -> list[str]:
    from .sim import _settle_time
    s = cell.seq
    clk = s.clock
    vck = pin_swing(cell, corner, clk)
    vd = pin_swing(cell, corner, pt.pin)
    vq = pin_swing(cell, corner, pt.out)
    trc = pt.slew * 1e-9 / SLEW_SPAN
    trd = pt.extra["dslew"] * 1e-9 / SLEW_SPAN
    settle = 0.5 * _settle_time(cell, corner, pt) + 0.5e-9
    P = max(P_MIN, 2 * (settle + trc + trd) + 1e-9)
    t0 = 0.1e-9
    tc = t0 + P
    tc50 = tc + trc / 2
    tend = tc + 0.95 * P
    what = pt.extra["what"]
    tmax = min(max(min(trc, trd) / 4, TMAX_MIN_CLKQ if what == "clkq" else TMAX_MIN), TMAX_MAX)
    C = ["setplot const"]
    for pin, val in pt.side.items():
        v = pin_swing(cell, corner, pin) * val
        C.append(f"alter @VIN_{pin}[pwl] = [ 0 {_f(v)} 1 {_f(v)} ]")
    for o in cell.outputs:
        C.append(f"alter CL_{o.name} = {_f(pt.load * 1e-12 if o.name == pt.out else 1e-18)}")
    tran = f"tran {_f(tmax)} {_f(tend)} 0 {_f(tmax)}"

    def clock_std():
        return [("0", 0), (_f(t0), 0), (_f(t0 + trc), vck), (_f(t0 + P / 2), vck),
                (_f(t0 + P / 2 + trc), 0), (_f(tc), 0), (_f(tc + trc), vck), ("1", vck)]

    def data(levels: list[tuple[str, float]]):
        return _pwl(f"VIN_{pt.pin}", levels, "d")

    def qdir(qv):
        return "rise" if qv else "fall"

    if what == "clkq":
        C.append(f"alter @VIN_{clk}[pwl] = [ " + " ".join(f"{t} {_f(v)}" for t, v in clock_std()) + " ]")
        names = []
        for qv in (1, 0):
            dv = qv if pt.extra["pol"] else 1 - qv
            a, b = (0.0, vd) if dv else (vd, 0.0)
            td = t0 + P / 2 + trc + 0.1e-9
            C += data([("0", a), (_f(td), a), (_f(td + trd), b), ("1", b)])
            C.append(tran)
            lo, hi = (0.2 * vq, 0.8 * vq) if qv else (0.8 * vq, 0.2 * vq)
            C += [f"meas tran dl{qv} trig v({clk}) val={_f(vck / 2)} rise=1 td={_f(tc - 1e-12)} "
                  f"targ v({pt.out}) val={_f(vq / 2)} {qdir(qv)}=1 td={_f(tc)}",
                  f"meas tran sl{qv} trig v({pt.out}) val={_f(lo)} {qdir(qv)}=1 td={_f(tc)} "
                  f"targ v({pt.out}) val={_f(hi)} {qdir(qv)}=1 td={_f(tc)}",
                  f"meas tran qc{qv} integ i(VIN_{clk}) from={_f(tc)} to={_f(tc + trc)}",
                  f"meas tran qf{qv} integ i(VIN_{clk}) from={_f(t0 + P / 2)} to={_f(t0 + P / 2 + trc)}",
                  f"meas tran qd{qv} integ i(VIN_{pt.pin}) from={_f(td)} to={_f(td + trd)}"]
            for n in ("dl", "sl", "qc", "qf", "qd"):
                C.append(f'echo "@R {pt.pid} {n}{qv} $&{n}{qv}"')
                names.append(f"{n}{qv}")
            C.append("destroy all")
        return C

    qv = pt.extra["qv"]
    dv = pt.extra["dv"]
    a, b = (0.0, vd) if dv else (vd, 0.0)         # data goes a -> b
    th = vq / 2
    cmp = "gt" if qv else "lt"
    if what == "setup":
        # data edge 50% at tc50 - x
        lo = -P / 4
        hi = P / 2 - trc / 2 - trd / 2 - 0.15e-9
        ck = clock_std()
        dl = [("0", a), (f"{_f(tc50 - trd / 2)} - x", a), (f"{_f(tc50 + trd / 2)} - x", b), ("1", b)]
    elif what == "hold":
        ta = t0 + P / 2 + trc + 0.1e-9
        hi = P / 2 - trc - trd
        lo = max(-P / 4, ta + 1.5 * trd + 0.05e-9 - tc50)
        ck = clock_std()
        dl = [("0", a), (_f(ta), a), (_f(ta + trd), b),
              (f"{_f(tc50 - trd / 2)} + x", b), (f"{_f(tc50 + trd / 2)} + x", a), ("1", a)]
    elif what == "mpw_high":
        # the pulse must reach full swing: x >= full ramp time (50%-50% width)
        lo, hi = trc, P / 2 - trc
        ck = [("0", 0), (_f(t0), 0), (_f(t0 + trc), vck), (_f(t0 + P / 2), vck),
              (_f(t0 + P / 2 + trc), 0), (_f(tc), 0), (_f(tc + trc), vck),
              (f"{_f(tc)} + x", vck), (f"{_f(tc + trc)} + x", 0), ("1", 0)]
        ta = t0 + P / 2 + trc + 0.1e-9
        dl = [("0", a), (_f(ta), a), (_f(ta + trd), b), ("1", b)]
    elif what == "mpw_low":
        lo, hi = trc, P / 2 - trc
        ck = [("0", 0), (_f(t0), 0), (_f(t0 + trc), vck),
              (f"{_f(tc - trc)} - x", vck), (f"{_f(tc)} - x", 0), (_f(tc), 0), (_f(tc + trc), vck), ("1", vck)]
        ta = t0 + trc + 0.4 * P
        dl = [("0", a), (_f(ta), a), (_f(ta + trd), b), ("1", b)]
    else:
        raise SimError(what)
    C += ["let x = 0", "let lo = 0", "let hi = 0", "let mid = 0", "let tchk = 0", "let ok = 0",
          "let refd = 0", "let k = 0"]
    C += [f"let lo = {_f(lo)}", f"let hi = {_f(hi)}", "let x = hi"]
    C += _pwl(f"VIN_{clk}", ck, "c") + _pwl(f"VIN_{pt.pin}", dl, "d")
    C.append(tran)
    C.append(f"meas tran ref trig v({clk}) val={_f(vck / 2)} rise=1 td={_f(tc - 1e-12)} "
             f"targ v({pt.out}) val={_f(th)} {qdir(qv)}=1 td={_f(tc)}")
    C.append(f'echo "@R {pt.pid} ref $&ref"')
    C.append(f"let refd = ref")
    C.append("destroy all")
    C.append(f"let tchk = {_f(tc50)} + 1.1 * refd")
    C.append(f"while k < {NBISECT}")
    C.append("let mid = (lo + hi) / 2")
    C.append("let x = mid")
    C += _pwl(f"VIN_{clk}", ck, "c") + _pwl(f"VIN_{pt.pin}", dl, "d")
    C.append(tran)
    C.append(f"meas tran vchk find v({pt.out}) at=$&tchk")
    C.append(f"meas tran vend find v({pt.out}) at={_f(tend * 0.999)}")
    C.append(f"let ok = (vchk {cmp} {_f(th)}) * (vend {cmp} {_f(th)})")
    C.append("if ok > 0.5")
    C.append("let hi = mid")
    C.append("else")
    C.append("let lo = mid")
    C.append("end")
    C.append("destroy all")
    C.append("let k = k + 1")
    C.append("end")
    C.append(f'echo "@R {pt.pid} res $&hi"')
    C.append(f'echo "@R {pt.pid} lo $&lo"')
    C.append(f'echo "@R {pt.pid} lo0 {_f(lo)}"')
    return C


def postprocess(cell, corner, points, res, rundir):
    return res


def check_seq(cell, corner, p: Point, r: dict):
    what = p.extra["what"]
    if what == "clkq":
        miss = [k for k in ("dl1", "sl1", "dl0", "sl0") if r.get(k) is None]
        return f"clk->Q measurement(s) {miss} failed" if miss else None
    if r.get("ref") is None:
        return f"{what}: reference clk->Q not measured (flop did not capture)"
    if r.get("res") is None:
        return f"{what}: bisection produced no result"
    if abs(r["res"] - r["lo0"]) < 2e-12 and not what.startswith("mpw"):
        return f"{what}: lower search bound passes (range too small)"
    return None


# --------------------------------------------------------------------------
def assemble_seq(cell, corner, pts, info, res, out):
    s = cell.seq
    q = info["q"]
    slews, loads, cs = info["slews"], info["loads"], info["cslews"]
    out["loads"][q] = loads
    T = {k: [[0.0] * len(loads) for _ in slews] for k in
         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    capc, capd = {"rise": [], "fall": []}, {"rise": [], "fall": []}
    vck = pin_swing(cell, corner, s.clock)
    dpin = info["arcs"][0][0]
    vd = pin_swing(cell, corner, dpin)
    for i in range(len(slews)):
        for j in range(len(loads)):
            r = res[f"Q_{i}_{j}"]
            T["cell_rise"][i][j] = r["dl1"] * 1e9
            T["cell_fall"][i][j] = r["dl0"] * 1e9
            T["rise_transition"][i][j] = r["sl1"] * 1e9
            T["fall_transition"][i][j] = r["sl0"] * 1e9
            if j == 0 and slews[i] <= 0.3:
                capc["rise"] += [-r["qc1"] / vck * 1e12, -r["qc0"] / vck * 1e12]
                capc["fall"] += [r["qf1"] / vck * 1e12, r["qf0"] / vck * 1e12]
                pol = next(p for p in pts if p.pid == f"Q_{i}_{j}").extra["pol"]
                # data rises for qv == pol
                qr, qf = (r["qd1"], r["qd0"]) if pol else (r["qd0"], r["qd1"])
                capd["rise"].append(-qr / vd * 1e12)
                capd["fall"].append(qf / vd * 1e12)
    import statistics as stt
    out["seq_cap"] = {s.clock: {"rise": stt.median(capc["rise"]), "fall": stt.median(capc["fall"])},
                      dpin: {k: stt.median(v) for k, v in capd.items()}}
    out["ff"] = {"clkq": T, "q": q, "cslews": cs}
    cons = {}
    for pin, side, pol in info["arcs"]:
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
                         {"shape": (ns, nl), "template": f"del_{ns}x{nl}"}]


def write_template(w, name, ns, nl):
    if name.startswith("vio_"):
        w.open(f'lu_table_template ("{name}")')
        w("variable_1 : related_pin_transition;")
        w("variable_2 : constrained_pin_transition;")
        w(f'index_1 ("{", ".join(str(k) for k in range(1, ns + 1))}");')
        w(f'index_2 ("{", ".join(str(k) for k in range(1, nl + 1))}");')
        w.close()
    elif name.startswith("mpw_"):
        w.open(f'lu_table_template ("{name}")')
        w("variable_1 : related_pin_transition;")
        w(f'index_1 ("{", ".join(str(k) for k in range(1, ns + 1))}");')
        w.close()


def write_ff(w, r):
    s = r["cell"].seq
    w.open(f'ff ("{s.iq}", "{s.iqn}")')
    w(f'clocked_on : "{s.clock}";')
    w(f'next_state : "{s.next_state}";')
    w.close()


def write_pin_constraints(w, r, pin):
    from .liberty import _table
    if "ff" not in r:
        return
    s = r["cell"].seq
    cs = r["ff"].get("cslews") or CSLEWS
    cs = [x for x in cs]
    n = len(cs)
    if pin == s.clock:
        m = r["ff"]["mpw"]
        w.open("timing ()")
        w(f'related_pin : "{s.clock}";')
        w('timing_type : "min_pulse_width";')
        _table(w, "rise_constraint", f"mpw_{n}", cs, None, m["mpw_high"])
        _table(w, "fall_constraint", f"mpw_{n}", cs, None, m["mpw_low"])
        w.close()
        return
    cons = r["ff"]["cons"].get(pin)
    if not cons:
        return
    for what in ("setup", "hold"):
        w.open("timing ()")
        w(f'related_pin : "{s.clock}";')
        w(f'timing_type : "{what}_rising";')
        for k, d in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            _table(w, k, f"vio_{n}x{n}", cs, cs, cons[what][d])
        w.close()


def write_out_timing(w, r, pin):
    from .liberty import _table
    if "ff" not in r:
        return
    s = r["cell"].seq
    if pin != r["ff"].get("q", pin):
        return
    T = r["ff"]["clkq"]
    loads = r["loads"][pin]
    ns, nl = len(r["slews"]), len(loads)
    w(f"max_capacitance : {loads[-1]:g};")
    w.open("timing ()")
    w(f'related_pin : "{s.clock}";')
    w('timing_type : "rising_edge";')
    w('timing_sense : "non_unate";')
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        _table(w, k, f"del_{ns}x{nl}", r["slews"], loads, T[k])
    w.close()


def bench_section(kit, cell, corner, jobs, kit_tables, kit_pin_caps, kit_group, cmp_table, stats):
    """Validation of the sequential engine on the kit dfxtp_1 (for bench/char_bench.py)."""
    import time
    from .engine import Settings, characterize
    cg = kit_group(kit, cell.name)
    kt = kit_tables(cg, "Q", "CLK", "rising_edge")
    slews, loads = kt["cell_rise"][0], kt["cell_rise"][1]
    st = Settings(slews=slews, loads={"Q": loads}, jobs=jobs)
    t0 = time.time()
    r = characterize([cell], [corner], st)[corner.name][0]
    dt = time.time() - t0
    T = r["ff"]["clkq"]
    L = [f"## {cell.name} (clk->Q 7x7, setup/hold 3x3, min_pulse_width; {dt:.0f} s)", "",
         "| table | mean err % | median abs err % | max abs err % | points within 10 % |",
         "|---|---|---|---|---|"]
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        m = stats(cmp_table(T[k], kt[k][2]))
        L.append(f"| clk->Q {k} | {m[0]} | {m[1]} | {m[2]} | {m[3]} % |")
    L += ["", "Constraints (ns), rows = CLK slew 0.01/0.5/1.5, cols = D slew 0.01/0.5/1.5:", "",
          "| check | kit | ours |", "|---|---|---|"]
    for what in ("setup", "hold"):
        kc = kit_tables(cg, "D", "CLK", f"{what}_rising")
        for d in ("rise", "fall"):
            kv = kc[f"{d}_constraint"][2]
            ov = r["ff"]["cons"]["D"][what][d]
            fmt = lambda t: " / ".join(" ".join(f"{v:+.3f}" for v in row) for row in t)
            L.append(f"| {what} {d} | {fmt(kv)} | {fmt(ov)} |")
    km = kit_tables(cg, "CLK", "CLK", "min_pulse_width")
    for d, n in (("rise_constraint", "mpw_high"), ("fall_constraint", "mpw_low")):
        L.append(f"| min_pulse_width {n} | {' '.join(f'{v:.3f}' for v in (km[d][2][0] if isinstance(km[d][2][0], list) else km[d][2]))} | "
                 f"{' '.join(f'{v:.3f}' for v in r['ff']['mpw'][n])} |")
    L += ["", "Pin capacitance (pF):", "", "| pin | kit rise/fall | ours rise/fall |", "|---|---|---|"]
    for pin in ("CLK", "D"):
        kc = kit_pin_caps(cg, pin)
        oc = r["seq_cap"][pin]
        L.append(f"| {pin} | {kc['rise_capacitance']:.5f} / {kc['fall_capacitance']:.5f} | "
                 f"{oc['rise']:.5f} / {oc['fall']:.5f} |")
    L.append("")
    return L


def _functional_next_state(s) -> str | None:
    """next_state with the scan mux in functional mode (scan_enable = 0), as an
    expression over the data pins; None if it cannot be derived and verified."""
    import itertools
    import re
    se, si = s.scan_enable, s.scan_in
    e = s.next_state.replace(" ", "")
    m = re.fullmatch(rf"\((.*)&!{re.escape(se)}\)\|\({re.escape(si)}&{re.escape(se)}\)", e)
    if not m:
        return None
    x = m.group(1)
    while x.startswith("(") and x.endswith(")"):
        try:
            BoolFunc(x[1:-1])
        except Exception:
            break
        x = x[1:-1]
    f, g = BoolFunc(s.next_state), BoolFunc(x)
    vs = sorted(set(f.vars()) | set(g.vars()))
    for bits in itertools.product((0, 1), repeat=len(vs)):
        v = dict(zip(vs, bits))
        if f({**v, se: 0}) != g(v):
            return None
    return x


def write_test_cell(w, r):
    """test_cell group of a scan flop (OpenROAD scan_replace / DFT tools):
    the functional flop with the scan pins marked by signal_type."""
    cell = r["cell"]
    s = cell.seq
    if s is None or not (s.scan_in and s.scan_enable):
        return
    fn = _functional_next_state(s)
    if fn is None:
        return
    qs = dict(_q_outputs(cell))
    w.open("test_cell ()")
    w.open(f'ff ("{s.iq}", "{s.iqn}")')
    w(f'clocked_on : "{s.clock}";')
    w(f'next_state : "{fn}";')
    w.close()
    for p in cell.pins:
        w.open(f'pin ("{p.name}")')
        w(f'direction : "{p.direction}";')
        if p.direction == "input":
            st = {s.scan_in: "test_scan_in", s.scan_enable: "test_scan_enable"}.get(p.name)
            if st:
                w(f'signal_type : "{st}";')
        else:
            if p.function is not None:
                w(f'function : "{p.function}";')
            if p.name in qs:
                w(f'signal_type : "{"test_scan_out" if qs[p.name] else "test_scan_out_inverted"}";')
        w.close()
    w.close()
