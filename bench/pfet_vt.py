"""Which non-hvt pfets are delay-critical: each one swapped to hvt alone, the cell's timing
measured again (threshold policy: pfets are hvt unless a measured delay needs otherwise).

    .venv/bin/python bench/pfet_vt.py [--cells ...] [-j N]    -> build/pfet_vt/results.json,
                                                                 reports/pfet_vt.md

Netlist: the cell's schematic CDL (cells/<c>/alder_sc__<c>.cdl), one pfet (all its fingers)
changed from sky130_fd_pr__pfet_01v8[_lvt] to sky130_fd_pr__pfet_01v8_hvt, w and l unchanged.
Condition: tt 27 C, VPWR 1.8 V, VDDL 1.2 V (tech.corners CI[0]); inputs at their own supply
(related_power_pin), 0.1 ns linear ramps (0-100 %), 10 fF on every output.
Figures (50 % to 50 % of each pin's own swing):
- combinational cells and converters: every input -> output delay, input rising and falling, the
  other inputs at values that let the input through (first such vector in binary order);
- flip-flops: CLK -> Q rising and falling; the setup time of every other input, rising and
  falling: the smallest input-to-CLK offset at which the second of two clock edges captures the
  new value, found by three passes of 16 offsets each (-0.5 .. 1.5 ns, then the bracket of the
  last pass: 0.6 ps steps at the end; largest time step 20 ps, the PWL corners are breakpoints), with the state before the edge loaded by the first edge.
Verdict: a pfet is delay-critical when hvt makes some figure of its cell worse by at least
CRIT_FRAC x max(|figure|, FLOOR_PS) (2 % of the figure, at least 2 ps).
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import cells as C, spice  # noqa: E402
from alder.funcsim import next_state as evaluate  # noqa: E402
from alder.tools import cores, write_atomic  # noqa: E402
from tech import corners as K  # noqa: E402

OUT = ROOT / "build" / "pfet_vt"
REPORT = ROOT / "reports" / "pfet_vt.md"
CORNER = K.CI[0]
EDGE = 0.1e-9
LOAD = 10e-15
CRIT_FRAC, FLOOR_PS = 0.02, 100.0
N_OFF = 16
PASSES = 3
SETUP = False           # --setup: the setup searches too (see the note in main)
INF = float("inf")
HVT = "sky130_fd_pr__pfet_01v8_hvt"

_DEV = re.compile(r"^(XM(\w+?)(?:_\d+)?)(\s+\S+\s+\S+\s+\S+\s+\S+\s+)sky130_fd_pr__pfet_01v8(_lvt)?(\s)", re.M)


def non_hvt_pfets(cdl: str) -> dict[str, str]:
    """{device base name: svt|lvt} of the pfets not hvt (fingers XM<name>_<k> grouped)."""
    return {m.group(2): ("lvt" if m.group(4) else "svt") for m in _DEV.finditer(cdl)}


def swapped(cdl: str, dev: str) -> str:
    """The CDL with every finger of pfet `dev` made hvt."""
    def rep(m):
        return (m.group(1) + m.group(3) + HVT + m.group(5)) if m.group(2) == dev else m.group(0)
    out = _DEV.sub(rep, cdl)
    assert out != cdl, dev
    return out


class Info:
    def __init__(self, name: str):
        self.cell = C.load_cell(name)
        d = tomllib.loads((self.cell.folder / "cell.toml").read_text())
        self.pins = d.get("pins", [])
        self.inputs = [p["name"] for p in self.pins if p["direction"] == "input"]
        self.outputs = [(p["name"], p.get("function", "")) for p in self.pins if p["direction"] == "output"]
        self.dom = {p["name"]: p.get("related_power_pin", "VPWR") for p in self.pins}
        self.supplies = d.get("supplies", ["VPWR", "VGND", "VPB", "VNB"])
        self.ff = d.get("ff", {})
        self.ports = next(l.split()[2:] for l in self.cell.cdl.read_text().splitlines()
                          if l.upper().startswith(".SUBCKT"))

    def v(self, pin: str) -> float:
        return {"VPWR": CORNER.vddh, "VDDL": CORNER.vddl}[self.dom.get(pin, "VPWR")]


def _head(info: Info, cdl_path: Path, models: Path) -> list[str]:
    L = [f"* bench/pfet_vt.py {info.cell.full}", f".include {models}", f".include {cdl_path}",
         f".temp {CORNER.temp:g}", "VVPWR vpwr 0 " + f"{CORNER.vddh:g}"]
    if "VDDL" in info.supplies:
        L.append(f"VVDDL vddl 0 {CORNER.vddl:g}")
    return L


def _inst(info: Info, k: int, conn: dict[str, str]) -> str:
    sup = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "VDDL": "vddl"}
    return f"X{k} " + " ".join(sup.get(p) or conn[p] for p in info.ports) + f" {info.cell.full}"


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _run(deck: str, rundir: Path) -> dict[str, float]:
    spice.run(deck, rundir)
    text = (rundir / "ngspice.log").read_text(errors="replace")
    return {k.lower(): float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


def comb_figures(info: Info, cdl: Path, models: Path, rundir: Path) -> dict[str, float]:
    L = _head(info, cdl, models)
    meas, names = [], []
    k = 0
    for out, fn in info.outputs:
        for pin in info.inputs:
            others = [p for p in info.inputs if p != pin]
            side = next((dict(zip(others, b)) for b in itertools.product((0, 1), repeat=len(others))
                         if evaluate(fn, {**dict(zip(others, b)), pin: 0})
                         != evaluate(fn, {**dict(zip(others, b)), pin: 1})), None)
            if side is None:
                continue
            conn = {p: f"n{k}_{p}" for p in info.inputs}
            conn.update({o: f"o{k}_{o}" for o, _ in info.outputs})
            vin = info.v(pin)
            L.append(f"V{k}_{pin} n{k}_{pin} 0 " + _pwl([(0, 0), (1e-9, 0), (1e-9 + EDGE, vin),
                                                         (6e-9, vin), (6e-9 + EDGE, 0)]))
            for p, b in side.items():
                L.append(f"V{k}_{p} n{k}_{p} 0 {b * info.v(p):g}")
            for o, _ in info.outputs:
                L.append(f"C{k}_{o} o{k}_{o} 0 {LOAD:g}")
            L.append(_inst(info, k, conn))
            pos = evaluate(fn, {**side, pin: 1}) == 1
            for e, (idir, t0) in enumerate((("rise", 0.5e-9), ("fall", 5.5e-9))):
                odir = ("rise" if pos else "fall") if idir == "rise" else ("fall" if pos else "rise")
                nm = f"d{k}_{e}"
                meas.append(f"meas tran {nm} trig v(n{k}_{pin}) val={vin / 2:g} {idir}=1 td={t0:g} "
                            f"targ v(o{k}_{out}) val={CORNER.vddh / 2:g} {odir}=1 td={t0:g}")
                names.append((nm, f"{pin}->{out} {odir} (input {idir})"))
            k += 1
    L += [".tran 2p 11n", ".control", "run"] + meas + [".endc", ".end", ""]
    got = _run("\n".join(L), rundir)
    return {label: got[nm] * 1e12 if nm in got else INF for nm, label in names}


def _loader(info: Info, value: int) -> dict[str, int] | None:
    """A data-input vector whose capture is `value` whatever the state."""
    data = [p for p in info.inputs if p != info.ff["clocked_on"]]
    for b in itertools.product((0, 1), repeat=len(data)):
        v = dict(zip(data, b))
        n0, n1 = (evaluate(info.ff["next_state"], {**v, "IQ": s}) for s in (0, 1))
        if n0 == n1 == value:
            return v
    return None


def clkq_figures(info: Info, cdl: Path, models: Path, rundir: Path) -> dict[str, float]:
    clk = info.ff["clocked_on"]
    v0, v1 = _loader(info, 0), _loader(info, 1)
    L = _head(info, cdl, models)
    L.append(f"VCLK c 0 " + _pwl([(0, 0), (2e-9, 0), (2e-9 + EDGE, CORNER.vddh), (4e-9, CORNER.vddh),
                                   (4e-9 + EDGE, 0), (6e-9, 0), (6e-9 + EDGE, CORNER.vddh), (8e-9, CORNER.vddh),
                                   (8e-9 + EDGE, 0), (10e-9, 0), (10e-9 + EDGE, CORNER.vddh)]))
    conn = {clk: "c", info.outputs[0][0]: "q"}
    for p in v0:
        a, b = v0[p] * info.v(p), v1[p] * info.v(p)
        L.append(f"V{p} i_{p} 0 " + _pwl([(0, a), (4.5e-9, a), (4.5e-9 + EDGE, b), (8.5e-9, b), (8.5e-9 + EDGE, a)]))
        conn[p] = f"i_{p}"
    L += [f"CQ q 0 {LOAD:g}", _inst(info, 0, conn), ".tran 2p 13n", ".control", "run",
          f"meas tran cr trig v(c) val={CORNER.vddh / 2:g} rise=2 targ v(q) val={CORNER.vddh / 2:g} rise=1 td=5n",
          f"meas tran cf trig v(c) val={CORNER.vddh / 2:g} rise=3 targ v(q) val={CORNER.vddh / 2:g} fall=1 td=9n",
          ".endc", ".end", ""]
    got = _run("\n".join(L), rundir)
    # a figure the circuit does not produce (the output never crosses) is infinite: a failure
    return {f"{clk}->Q rise": got.get("cr", INF / 1e12) * 1e12, f"{clk}->Q fall": got.get("cf", INF / 1e12) * 1e12}


def _setup_vector(info: Info, pin: str):
    """(state loader, other inputs) such that the capture differs with `pin`."""
    clk = info.ff["clocked_on"]
    others = [p for p in info.inputs if p not in (clk, pin)]
    for iq in (0, 1):
        if _loader(info, iq) is None:
            continue
        for b in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, b))
            n = [evaluate(info.ff["next_state"], {**v, pin: x, "IQ": iq}) for x in (0, 1)]
            if n[0] != n[1]:
                return _loader(info, iq), v, n
    return None


def _setup_pass(info: Info, cdl: Path, models: Path, rundir: Path, pin: str, rise: bool,
                offsets: list[float]) -> list[bool]:
    clk = info.ff["clocked_on"]
    loader, side, nxt = _setup_vector(info, pin)
    a, b = (0, 1) if rise else (1, 0)
    want = nxt[b]
    L = _head(info, cdl, models)
    L.append(f"VCLK c 0 " + _pwl([(0, 0), (2e-9, 0), (2e-9 + EDGE, CORNER.vddh), (4e-9, CORNER.vddh),
                                   (4e-9 + EDGE, 0), (8e-9, 0), (8e-9 + EDGE, CORNER.vddh)]))
    tclk = 8e-9 + EDGE / 2
    vp = info.v(pin)
    for p in side:
        x0, x1 = loader[p] * info.v(p), side[p] * info.v(p)
        L.append(f"V{p} i_{p} 0 " + _pwl([(0, x0), (4.2e-9, x0), (4.2e-9 + EDGE, x1)]))
    meas = []
    for k, off in enumerate(offsets):
        t = tclk - off - EDGE / 2
        pts = [(0, loader[pin] * vp), (4.2e-9, loader[pin] * vp), (4.2e-9 + EDGE, a * vp), (t, a * vp), (t + EDGE, b * vp)]
        L.append(f"VP{k} p{k} 0 " + _pwl(pts))
        conn = {clk: "c", pin: f"p{k}", info.outputs[0][0]: f"q{k}"}
        conn.update({p: f"i_{p}" for p in side})
        L += [f"CQ{k} q{k} 0 {LOAD:g}", _inst(info, k, conn)]
        meas.append(f"meas tran s{k} find v(q{k}) at=11.5n")
    L += [".options klu", ".tran 20p 11.6n", ".control", "run"] + meas + [".endc", ".end", ""]
    got = _run("\n".join(L), rundir)
    return [(got[f"s{k}"] > CORNER.vddh / 2) == bool(want) for k in range(len(offsets))]


def setup_figures(info: Info, cdl: Path, models: Path, rundir: Path) -> dict[str, float]:
    clk = info.ff["clocked_on"]
    out = {}
    for pin in [p for p in info.inputs if p != clk]:
        if _setup_vector(info, pin) is None:
            continue
        for rise in (True, False):
            lo, hi = -0.5e-9, 1.5e-9
            for pas in range(PASSES):
                offs = [lo + (hi - lo) * i / (N_OFF - 1) for i in range(N_OFF)]
                ok = _setup_pass(info, cdl, models, rundir / f"{pin}_{int(rise)}_{pas}", pin, rise, offs)
                if not ok[-1] or ok[0]:
                    raise RuntimeError(f"{info.cell.full} {pin}: no capture boundary in "
                                       f"{lo * 1e9:.3f}..{hi * 1e9:.3f} ns ({ok})")
                i = max(k for k in range(N_OFF) if not ok[k])
                lo, hi = offs[i], offs[i + 1]
            out[f"setup {pin} {'rise' if rise else 'fall'}"] = hi * 1e12
    return out


def figures(name: str, dev: str | None) -> dict:
    info = Info(name)
    run = OUT / name / (dev or "base")
    run.mkdir(parents=True, exist_ok=True)
    text = info.cell.cdl.read_text()
    cdl = run / "cell.cdl"
    cdl.write_text(swapped(text, dev) if dev else text)
    models = spice.model_section(CORNER.section, OUT / "models")
    if info.cell.kind == "seq":
        f = clkq_figures(info, cdl, models, run / "clkq")
        if SETUP:
            f.update(setup_figures(info, cdl, models, run / "setup"))
    elif info.inputs:
        f = comb_figures(info, cdl, models, run / "comb")
    else:
        f = {}
    return {"cell": name, "dev": dev, "figures": f}


def verdict(base: dict[str, float], hvt: dict[str, float]) -> tuple[bool, str, float]:
    """(critical, worst figure, its change ps)."""
    worst, label = -1e9, ""
    crit = False
    for k, b in base.items():
        if b == INF:
            raise RuntimeError(f"a figure {k} fails as drawn")
        d = hvt[k] - b
        lim = CRIT_FRAC * max(abs(b), FLOOR_PS)
        if d >= lim:
            crit = True
        if d - lim > worst:
            worst, label = d - lim, k
    return crit, label, (hvt[label] - base[label]) if label else 0.0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("-j", type=int, default=0)
    ap.add_argument("--setup", action="store_true",
                    help="flip-flops: also the setup searches (not reliable yet: with a 20 ps largest step "
                         "the capture boundary moved by more than the 9 ps bracket between passes on dfxtp_1; "
                         "at 2 ps one 40-offset deck took 150 s)")
    a = ap.parse_args(argv)
    global SETUP
    SETUP = a.setup
    names = a.cells or [c.name for c in C.layout_cells() if not c.physical_only]
    jobs = []
    for n in names:
        devs = non_hvt_pfets(C.load_cell(n).cdl.read_text())
        if devs:
            jobs += [(n, None)] + [(n, d) for d in devs]
    with ThreadPoolExecutor(a.j or cores()) as ex:
        res = list(ex.map(lambda j: figures(*j), jobs))
    base = {r["cell"]: r["figures"] for r in res if r["dev"] is None}
    rows = []
    for r in res:
        if r["dev"] is None:
            continue
        b, h = base[r["cell"]], r["figures"]
        vt = non_hvt_pfets(C.load_cell(r["cell"]).cdl.read_text())[r["dev"]]
        if not b:
            rows.append({"cell": r["cell"], "dev": r["dev"], "vt": vt, "critical": False, "figure": "",
                         "base_ps": None, "hvt_ps": None, "note": "no timing figure (tie cell)"})
            continue
        crit, label, d = verdict(b, h)
        rows.append({"cell": r["cell"], "dev": r["dev"], "vt": vt, "critical": crit, "figure": label,
                     "base_ps": round(b[label], 1), "hvt_ps": round(h[label], 1) if h[label] != INF else "no switch",
                     "changes": {k: round(h[k] - b[k], 1) for k in b}})
    write_atomic(OUT / "results.json", json.dumps({"base": base, "rows": rows}, indent=1))
    L = ["# Non-hvt pfets: the cost of hvt, device by device", "",
         "Generated by bench/pfet_vt.py (its docstring: netlist, condition, figures, verdict). Schematic",
         "netlists (cells/*/alder_sc__*.cdl), tt 27C, VPWR 1.8 V, VDDL 1.2 V, 10 fF, 0.1 ns ramps. A pfet is",
         f"delay-critical when hvt worsens a figure of its cell by >= {CRIT_FRAC:.0%} of max(|figure|, {FLOOR_PS:g} ps).",
         "The figure shown is the one hvt hurts most against that limit.", "",
         "| cell | pfet | vt | delay-critical | figure | as drawn (ps) | as hvt (ps) |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['cell']} | {r['dev']} | {r['vt']} | {'yes' if r['critical'] else 'no'} | "
                 f"{r['figure'] or r.get('note', '')} | {r['base_ps'] if r['base_ps'] is not None else '-'} | "
                 f"{r['hvt_ps'] if r['hvt_ps'] is not None else '-'} |")
    n = sum(r["critical"] for r in rows)
    L += ["", f"{n} of {len(rows)} non-hvt pfets delay-critical by this rule."]
    write_atomic(REPORT, "\n".join(L) + "\n")
    print("\n".join(L))
    return 0


if __name__ == "__main__":
    sys.exit(main())
