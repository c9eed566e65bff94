"""Input-noise test of the level converters (Kulkarni & Sylvester 2004, sec. III-C, Fig. 6a,
Table IV), rebuilt in SKY130.

    python -m design.lsdesign.noise            # measure -> build/lsdesign/noise.json
    python -m design.lsdesign.noise --report   # and splice section 5 into reports/level_converters.md

1. FO4 delay at each VDDL (tt 27 C): alder_sc__inv_2 powered by VDDL driving four inv_2
   (each loaded by four more), input shaped by one inv_2; FO4 = mean of rise and fall delay.
2. Triangular glitch straight on the DUT input (ideal source, as Fig. 6a), base width
   2 x FO4(VDDL), peak raised until the output crosses half its high level:
     positive: from 0 V up to V_pk (input low),  negative: from VDDL down to V_pk (input high).
   Failing peak found by bisection (BISECT_STEPS, resolution (upper - lower) / 2^steps);
   side input of NAND/NOR at its non-controlling value (ideal source).
3. Matched inverter: alder_sc__inv_2 powered by VDDL (its input cap is the converters' input
   cap limit), same output load; its high level is VDDL (as the paper's inverter).
4. Supply variants: nominal, both supplies +10 % / -10 %, and each supply alone +-10 %; the
   glitch width stays 2 x nominal FO4.
Load: the Fig. 1 bench load (bench.py: 35 um met1 pi + 4 x inv_2 at VDDH, 8 for drive-2 cells).
Reported figures, not pass marks.  Raw: build/lsdesign/noise.json.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

from . import bench, topo
from .accept import cell_text
from .bench import BUILD, INV2, ROOT, WIRE_C, WIRE_R
from .finalize import shipped
from tech.corners import Corner

TT = Corner("tt", 27, 1.80, 1.20)
VDDLS = (1.2, 0.9)
VARIANTS = {"nom": (1.0, 1.0), "both+10%": (1.1, 1.1), "both-10%": (0.9, 0.9),
            "VDDL+10%": (1.1, 1.0), "VDDL-10%": (0.9, 1.0), "VDDH+10%": (1.0, 1.1),
            "VDDH-10%": (1.0, 0.9)}             # name -> (VDDL factor, VDDH factor)
BISECT_STEPS = 9
T0 = 0.5e-9                                     # glitch start
SETTLE = 5e-9                                   # output watched until glitch end + SETTLE
FO4_FANOUT = 4
INV = "inv_2"
MARK_BEGIN = "<!-- noise:begin -->"
MARK_END = "<!-- noise:end -->"
OUT = BUILD / "noise.json"


def _f(v: float) -> str:
    return f"{v:.6g}"


# ------------------------------------------------------------------ FO4
def fo4_deck(vls) -> str:
    L = ["* FO4 of alder_sc__inv_2 at VDDL", bench.model_include(TT), f".include {INV2}", f".temp {TT.temp:g}",
         ".options method=gear reltol=1e-4"]
    for i, vl in enumerate(vls):
        L += [f"VS{i} s{i} 0 {_f(vl)}",
              f"VI{i} i{i} 0 pulse(0 {_f(vl)} 1n 20p 20p 2n 4n)",
              f"XA{i} i{i} 0 0 s{i} s{i} a{i} alder_sc__inv_2",
              f"XD{i} a{i} 0 0 s{i} s{i} y{i} alder_sc__inv_2"]
        for j in range(FO4_FANOUT):
            L.append(f"XL{i}_{j} y{i} 0 0 s{i} s{i} z{i}_{j} alder_sc__inv_2")
            L += [f"XM{i}_{j}_{k} z{i}_{j} 0 0 s{i} s{i} w{i}_{j}_{k} alder_sc__inv_2" for k in range(FO4_FANOUT)]
    L += [".control", "set noaskquit", "tran 1p 5n"]
    for i, vl in enumerate(vls):
        h = _f(vl / 2)
        L += [f"meas tran r{i} trig v(a{i}) val={h} fall=1 targ v(y{i}) val={h} rise=1",
              f"meas tran f{i} trig v(a{i}) val={h} rise=1 targ v(y{i}) val={h} fall=1",
              f'echo "@F {i} $&r{i} $&f{i}"']
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def fo4(vls=VDDLS) -> dict[float, float]:
    raw = bench.run_deck_raw(fo4_deck(vls), BUILD / "noise" / "fo4")
    out = {}
    for ln in raw:
        if ln.startswith("@F "):
            _, i, r, f = ln.split()
            out[vls[int(i)]] = (float(r) + float(f)) / 2
    if len(out) != len(vls):
        raise RuntimeError(f"FO4 measurement failed, see {BUILD / 'noise' / 'fo4' / 'ngspice.log'}")
    return out


# ------------------------------------------------------------------ glitch benches
def duts() -> list[dict]:
    """Shipped converters + the matched inverter: {name, sub, text, port order, inputs, side}."""
    out = []
    for c in shipped():
        txt, ins = cell_text(c)
        toml = (ROOT / "cells" / c / "cell.toml").read_text()
        func = toml.split('function = "')[-1].split('"')[0]
        side = {}
        if len(ins) > 1:
            side = {ins[1]: 1 if "&" in func else 0}       # non-controlling value
        inverting = func.startswith("!")
        out.append({"name": c, "sub": f"alder_sc__{c}", "text": txt, "inputs": ins, "side": side,
                    "ports": ins + ["VGND", "VNB", "VPB", "VPWR", "VDDL", "X"], "inverting": inverting,
                    "n_load": bench.N_LOAD * topo.LOAD_MULT.get(c, 1), "lowside": False})
    out.append({"name": f"{INV} (VDDL)", "sub": "alder_sc__inv_2", "text": "", "inputs": ["A"], "side": {},
                "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "inverting": True,
                "n_load": bench.N_LOAD, "lowside": True})
    return out


def cases(fo: dict) -> list[dict]:
    """One case per (dut, VDDL, variant, polarity)."""
    out = []
    for d in duts():
        for vl0 in VDDLS:
            for var, (kl, kh) in VARIANTS.items():
                vl, vh = vl0 * kl, TT.vddh * kh
                for pol in ("pos", "neg"):
                    base = 0.0 if pol == "pos" else vl
                    hi_level = vl if d["lowside"] else vh
                    # output before the glitch: inverting -> high for a low input
                    x0 = hi_level if (d["inverting"] == (pol == "pos")) else 0.0
                    lo_b, hi_b = (0.0, vh) if pol == "pos" else (0.0, vl)   # search range of |V_pk - base|
                    out.append({"dut": d["name"], "vddl0": vl0, "var": var, "vl": vl, "vh": vh, "pol": pol,
                                "base": base, "x0": x0, "thr": hi_level / 2, "width": 2 * fo[vl0],
                                "lo": lo_b, "hi": hi_b})
    return out


def glitch_deck(cs: list[dict], amps: list[float]) -> str:
    dd = {d["name"]: d for d in duts()}
    L = ["* alder lsdesign input-noise bench", bench.model_include(TT), f".include {INV2}", f".temp {TT.temp:g}",
         ".options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15"]
    for d in dd.values():
        if d["text"]:
            L.append(d["text"])
    tstop = T0 + max(c["width"] for c in cs) + SETTLE
    for k, (c, a) in enumerate(zip(cs, amps)):
        d = dd[c["dut"]]
        pk = c["base"] + a if c["pol"] == "pos" else c["base"] - a
        w = c["width"]
        sup = c["vl"] if d["lowside"] else c["vh"]
        L += [f"VH{k} vh{k} 0 {_f(c['vh'])}", f"VL{k} vl{k} 0 {_f(c['vl'])}", f"VS{k} vs{k} 0 {_f(sup)}",
              f"VG{k} g{k} 0 pwl(0 {_f(c['base'])} {_f(T0)} {_f(c['base'])} {_f(T0 + w / 2)} {_f(pk)} "
              f"{_f(T0 + w)} {_f(c['base'])})"]
        m = {"VGND": "0", "VNB": "0", "VPB": f"vs{k}", "VPWR": f"vs{k}", "VDDL": f"vl{k}", "X": f"x{k}"}
        if not d["lowside"]:
            m["VPB"] = m["VPWR"] = f"vh{k}"
        m[d["inputs"][0]] = f"g{k}"
        for p, v in d["side"].items():
            L.append(f"VB{k} b{k} 0 {_f(c['vl'] * v)}")
            m[p] = f"b{k}"
        L.append(f"XD{k} {' '.join(m[p] for p in d['ports'])} {d['sub']}")
        L += [f"CW1_{k} x{k} 0 {_f(WIRE_C / 2)}", f"RW{k} x{k} xw{k} {_f(WIRE_R)}",
              f"CW2_{k} xw{k} 0 {_f(WIRE_C / 2)}"]
        L += [f"XL{k}_{j} xw{k} 0 0 vh{k} vh{k} yl{k}_{j} alder_sc__inv_2" for j in range(d["n_load"])]
    L += [".control", "set noaskquit", f"tran 2p {_f(tstop)} 0 10p"]
    for k, c in enumerate(cs):
        L += [f"meas tran mx{k} max v(x{k}) from={_f(T0)} to={_f(tstop)}",
              f"meas tran mn{k} min v(x{k}) from={_f(T0)} to={_f(tstop)}",
              f"meas tran st{k} find v(x{k}) at={_f(T0 / 2)}",
              f'echo "@G {k} $&mx{k} $&mn{k} $&st{k}"']
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def run_glitch(args) -> list[tuple]:
    cs, amps, tag = args
    raw = bench.run_deck_raw(glitch_deck(cs, amps), BUILD / "noise" / tag)
    res = {}
    for ln in raw:
        if ln.startswith("@G "):
            f = ln.split()
            try:
                res[int(f[1])] = tuple(float(v) for v in f[2:5])
            except ValueError:
                pass
    if len(res) != len(cs):
        raise RuntimeError(f"glitch bench {tag}: {len(res)}/{len(cs)} results, see "
                           f"{BUILD / 'noise' / tag / 'ngspice.log'}")
    return [res[k] for k in range(len(cs))]


def failed(c: dict, r: tuple) -> bool:
    mx, mn, _ = r
    return mx > c["thr"] if c["x0"] < c["thr"] else mn < c["thr"]


def measure(jobs: int = 3) -> dict:
    fo = fo4()
    cs = cases(fo)
    lo = [c["lo"] for c in cs]
    hi = [c["hi"] for c in cs]
    chunks = [list(range(i, len(cs), jobs)) for i in range(jobs)]

    def sweep(amps, step):
        res = [None] * len(cs)
        with ProcessPoolExecutor(jobs) as ex:
            args = [([cs[i] for i in ch], [amps[i] for i in ch], f"s{step}_{j}") for j, ch in enumerate(chunks)]
            for ch, out in zip(chunks, ex.map(run_glitch, args)):
                for i, r in zip(ch, out):
                    res[i] = r
        return res

    # initial state check and the upper end of the range
    r0 = sweep(lo, "lo")
    rh = sweep(hi, "hi")
    for i, c in enumerate(cs):
        c["x_start"] = r0[i][2]
        c["fail_at_zero"] = failed(c, r0[i])
        c["fails_in_range"] = failed(c, rh[i])
    for s in range(BISECT_STEPS):
        mid = [(a + b) / 2 for a, b in zip(lo, hi)]
        rm = sweep(mid, s)
        for i, c in enumerate(cs):
            if not c["fails_in_range"] or c["fail_at_zero"]:
                continue
            if failed(c, rm[i]):
                hi[i] = mid[i]
            else:
                lo[i] = mid[i]
    for i, c in enumerate(cs):
        c["amp_fail"] = hi[i] if c["fails_in_range"] and not c["fail_at_zero"] else None
        c["v_fail"] = (None if c["amp_fail"] is None else
                       c["base"] + c["amp_fail"] if c["pol"] == "pos" else c["base"] - c["amp_fail"])
        c["resolution"] = (c["hi"] - c["lo"]) / 2 ** BISECT_STEPS
    out = {"fo4": {str(k): v for k, v in fo.items()}, "cases": cs}
    tmp = OUT.with_suffix(".tmp")
    tmp.write_text(json.dumps(out, indent=1))
    os.replace(tmp, OUT)
    return out


# ------------------------------------------------------------------ report
def _cell(c: dict) -> str:
    if c["fail_at_zero"]:
        return "fails at 0"
    if c["v_fail"] is None:
        return "no fail (to " + ("VDDH" if c["pol"] == "pos" else "0 V") + ")"
    return f"{c['v_fail']:.2f} ({c['amp_fail']:.2f})"


def section(data: dict) -> list[str]:
    fo = data["fo4"]
    cs = data["cases"]
    names = list(dict.fromkeys(c["dut"] for c in cs))
    R = [MARK_BEGIN, "## 5. Input-noise test (paper sec. III-C, Fig. 6a, Table IV)", "",
         "Generated by `python -m design.lsdesign.noise --report` (raw: build/lsdesign/noise.json). tt 27 C, "
         "VDDH 1.8 V nominal. FO4 = alder_sc__inv_2 powered by VDDL driving four inv_2 (each loaded by four), "
         "mean of rise and fall: " + ", ".join(f"VDDL {k} V: {float(v) * 1e12:.1f} ps" for k, v in fo.items()) + ". "
         "A triangular glitch with base width 2 x FO4 (at the nominal VDDL) is applied by an ideal source straight "
         "on the input (NAND/NOR: on A, B held at its non-controlling value), the output carries the Fig. 1 load "
         "(35 um met1 + 4 inv_2 at VDDH, 8 for lsdcvs_2); the peak is raised (bisection, "
         f"{BISECT_STEPS} steps: resolution <= {max(c['resolution'] for c in cs) * 1e3:.1f} mV) until the output "
         "crosses half its high level (VDDH for the converters, VDDL for the matched inverter = "
         "alder_sc__inv_2 powered by VDDL, whose input cap is the converters' input-cap limit) at any time up to "
         f"{SETTLE * 1e9:g} ns after the glitch. Positive glitch: from 0 V (input low) up; negative: from VDDL "
         "(input high) down. Entry = input voltage at the glitch peak where the output fails (as Table IV), "
         "glitch amplitude in brackets, V. Positive: higher = more robust; negative: lower = more robust. "
         "Search range: positive up to VDDH, negative down to 0 V. Supply variants keep the nominal glitch width.", ""]
    for vl0 in VDDLS:
        R += [f"### VDDL {vl0} V (glitch base width {2 * float(fo[str(vl0)]) * 1e12:.0f} ps)", "",
              "| supplies | glitch | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
        for var in VARIANTS:
            for pol in ("pos", "neg"):
                row = [next(c for c in cs if c["dut"] == n and c["vddl0"] == vl0 and c["var"] == var
                            and c["pol"] == pol) for n in names]
                vl, vh = row[0]["vl"], row[0]["vh"]
                R.append(f"| {var} (VDDL {vl:.2f}, VDDH {vh:.2f}) | {'positive' if pol == 'pos' else 'negative'} | "
                         + " | ".join(_cell(c) for c in row) + " |")
        R.append("")
    R += [MARK_END]
    return R


def splice(path, lines: list[str]) -> None:
    splice_marked(path, lines, MARK_BEGIN, MARK_END, before="\n## 6. ")


def splice_marked(path, lines: list[str], begin: str, end: str, before: str | None = None) -> None:
    """Replace the section between `begin` and `end` in `path` (else insert it before the heading
    `before`, else append), write via temp file + rename."""
    txt = path.read_text()
    block = "\n".join(lines)
    if begin in txt:
        txt = re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: block, txt, flags=re.S)
    elif before and before in txt:   # e.g. before the sizing-grid section, as report.py orders it
        i = txt.index(before)
        txt = txt[:i] + "\n" + block + "\n" + txt[i:]
    else:
        txt = txt.rstrip("\n") + "\n\n" + block + "\n"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(txt)
    os.replace(tmp, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", action="store_true", help="splice the section into reports/level_converters.md")
    ap.add_argument("--reuse", action="store_true", help="use build/lsdesign/noise.json, do not simulate")
    ap.add_argument("-j", type=int, default=3)
    a = ap.parse_args(argv)
    if a.reuse:
        if not OUT.exists():
            print(f"error: {OUT} missing (run without --reuse)", file=sys.stderr)
            return 2
        data = json.loads(OUT.read_text())
    else:
        data = measure(a.j)
    if a.report:
        splice(ROOT / "reports" / "level_converters.md", section(data))
    print("\n".join(section(data)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
