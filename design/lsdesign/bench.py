"""The Fig. 1 bench of Kulkarni & Sylvester (2004) rebuilt in SKY130, many copies per ngspice run.

Bench (one per candidate x VDDL x switching input):

  IN (ideal ramp, 0..VDDL, 20 ps) -> feeding inverter = alder_sc__inv_2 powered by
  VDDL (its own supply source, pfet body on that VDDL like any VDDL-domain gate)
  -> 0 V probe (input current) -> DUT pin.  Other inputs: their own inv_2 feeder
  with a constant input (the non-controlling value).
  DUT X -> met1 wire (pi model) -> 4 x alder_sc__inv_2 inputs on VDDH
  (8 for the drive-2 cells).

Wire: 35 um of met1, width 0.14 um, both neighbours at 0.25 um, from the PDK's
Magic extraction values (libs.tech/magic/sky130A.tech): sheet 0.125 ohm/sq,
area cap 25.78 aF/um^2, fringe 40.57 aF/um per edge, sidewall coupling
44 aF/um per edge at 0.25 um spacing:
  R = 0.125 / 0.14 = 0.893 ohm/um -> 31.2 ohm
  C = 0.14*25.78 + 2*40.57 + 2*44 = 172.8 aF/um -> 6.05 fF
All supplies of a bench are separate voltage sources, so DUT VDDH, DUT VDDL and
feeder VDDL currents are measured separately.  Models: tech/corners.py
(Corner.model_line; init file alder/spice.py), one model load per ngspice process.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tech.corners import Corner  # noqa: E402
from alder import spice  # noqa: E402
from alder.char.common import model_line as model_include  # noqa: E402  (flat `.lib` section)

from .topo import Topo, subckt, LOAD_MULT  # noqa: E402

BUILD = ROOT / "build" / "lsdesign"
INV2 = ROOT / "cells" / "inv_2" / "alder_sc__inv_2.cdl"
WIRE_R_PER_UM = 0.125 / 0.14
WIRE_C_PER_UM = (0.14 * 25.78 + 2 * 40.57 + 2 * 44.0) * 1e-18
WIRE_LEN = 35.0
WIRE_R = WIRE_R_PER_UM * WIRE_LEN
WIRE_C = WIRE_C_PER_UM * WIRE_LEN
N_LOAD = 4
TR = 20e-12


@dataclass
class Bench:
    """One bench copy: DUT netlist text (a .subckt named `sub`) + drive pattern."""
    key: str                       # unique id
    sub: str                       # subckt name
    text: str                      # subckt text (may be shared)
    inputs: list[str]
    vddl: float
    drive: dict                    # pin -> "sw" | 0 | 1
    n_load: int = N_LOAD
    extra_ports: str = ""          # kit cells: port line in their order
    port_order: list[str] | None = None
    expect_switch: bool = True     # False: a side input holds the output (NAND/NOR controlling value)


def dut_bench(t: Topo, x: dict, key: str, vddl: float, sw: str | None,
              side: dict | None = None) -> Bench:
    sub = "dut_" + key.replace("@", "_").replace(".", "_").replace("-", "_")
    drive = {}
    for p in t.inputs:
        if p == sw:
            drive[p] = "sw"
        else:
            drive[p] = (side or t.noncontrolling).get(p, 0)
    return Bench(key, sub, subckt(t, x, sub, comments=False), t.inputs, vddl, drive,
                 n_load=N_LOAD * LOAD_MULT.get(t.name.split("@")[0], 1))


def _f(v: float) -> str:
    return f"{v:.6g}"


def deck(corner_vddh: float, temp: float, model_line: str, benches: list[Bench], hold: float,
         dc_only: bool = False) -> str:
    L = [f"* alder lsdesign bench ({len(benches)} copies)", model_line, f".include {INV2}",
         f".temp {temp:g}", ".options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15"]
    seen = set()
    for b in benches:
        if b.sub not in seen:
            L.append(b.text)
            seen.add(b.sub)
    vls = sorted({b.vddl for b in benches})
    L.append(f"VLOAD vload 0 {_f(corner_vddh)}")
    t1, t2 = hold, 2 * hold
    tstop = 3 * hold
    for i, vl in enumerate(vls):
        L.append(f"VLREF{i} vlref{i} 0 {_f(vl)}")
        L.append(f"VIN{i} in{i} 0 pulse(0 {_f(vl)} {_f(t1)} {_f(TR / 0.6)} {_f(TR / 0.6)} {_f(t2 - t1)} 1)")
    for k, b in enumerate(benches):
        g = vls.index(b.vddl)
        L += [f"VH{k} vh{k} 0 {_f(corner_vddh)}", f"VL{k} vl{k} 0 {_f(b.vddl)}",
              f"VF{k} vf{k} 0 {_f(b.vddl)}"]
        pins = []
        for p in b.inputs:
            d = b.drive[p]
            src = f"in{g}" if d == "sw" else ("0" if d == 1 else f"vlref{g}")  # feeder inverts
            L.append(f"XF{k}{p} {src} 0 0 vf{k} vf{k} f{k}{p} alder_sc__inv_2")
            L.append(f"VP{k}{p} f{k}{p} a{k}{p} 0")
            pins.append(f"a{k}{p}")
        if b.port_order:     # kit cell: explicit port order using our node names
            m = {"VGND": "0", "VNB": "0", "VPB": f"vh{k}", "VPWR": f"vh{k}", "VDDL": f"vl{k}",
                 "X": f"x{k}"}
            m.update({p: f"a{k}{p}" for p in b.inputs})
            L.append(f"XD{k} {' '.join(m[p] for p in b.port_order)} {b.sub}")
        else:
            L.append(f"XD{k} {' '.join(pins)} 0 0 vh{k} vh{k} vl{k} x{k} {b.sub}")
        L += [f"CW1_{k} x{k} 0 {_f(WIRE_C / 2)}", f"RW{k} x{k} xw{k} {_f(WIRE_R)}",
              f"CW2_{k} xw{k} 0 {_f(WIRE_C / 2)}"]
        for j in range(b.n_load):
            L.append(f"XL{k}_{j} xw{k} 0 0 vload vload yl{k}_{j} alder_sc__inv_2")
    L += [".control", "set noaskquit", "set noprintscale"]
    # DC: both values of the switching source
    for state, frac in (("lo", 0.0), ("hi", 1.0)):
        for i, vl in enumerate(vls):
            v = vl * frac
            L.append(f"alter @VIN{i}[pulse] = [ {_f(v)} {_f(v)} 0 1p 1p 1 2 ]")
        L.append("op")
        for k in range(len(benches)):
            L.append(f'echo "@R {k} dc_{state} $&v(x{k}) $&i(VH{k}) $&i(VL{k}) $&i(VF{k})"')
    if not dc_only:
        for i, vl in enumerate(vls):
            L.append(f"alter @VIN{i}[pulse] = [ 0 {_f(vl)} {_f(t1)} {_f(TR / 0.6)} {_f(TR / 0.6)} "
                     f"{_f(t2 - t1)} 1 ]")
        L.append(f"tran 5p {_f(tstop)} 0 20p")
        for k, b in enumerate(benches):
            g = vls.index(b.vddl)
            vl, vh = b.vddl, corner_vddh
            sw = [p for p in b.inputs if b.drive[p] == "sw"]
            C = [f"meas tran d1_{k} trig v(in{g}) val={_f(vl / 2)} rise=1 targ v(x{k}) val={_f(vh / 2)} cross=1",
                 f"meas tran d2_{k} trig v(in{g}) val={_f(vl / 2)} fall=1 targ v(x{k}) val={_f(vh / 2)} cross=2",
                 f"meas tran vf1_{k} find v(x{k}) at={_f(t2 - 5e-12)}",
                 f"meas tran vf2_{k} find v(x{k}) at={_f(tstop - 5e-12)}",
                 f"meas tran vmin1_{k} min v(x{k}) from={_f(t2 - 0.2 * hold)} to={_f(t2 - 5e-12)}",
                 f"meas tran vmax1_{k} max v(x{k}) from={_f(t2 - 0.2 * hold)} to={_f(t2 - 5e-12)}",
                 f"meas tran vmin2_{k} min v(x{k}) from={_f(tstop - 0.2 * hold)} to={_f(tstop - 5e-12)}",
                 f"meas tran vmax2_{k} max v(x{k}) from={_f(tstop - 0.2 * hold)} to={_f(tstop - 5e-12)}"]
            names = ["d1", "d2", "vf1", "vf2", "vmin1", "vmax1", "vmin2", "vmax2"]
            for e, (a, z) in enumerate(((t1, t2), (t2, tstop)), 1):
                for s in ("VH", "VL", "VF"):
                    C.append(f"meas tran q{s}{e}_{k} integ i({s}{k}) from={_f(a)} to={_f(z)}")
                    names.append(f"q{s}{e}")
                for p in sw:
                    C.append(f"meas tran qin{e}_{k} integ i(VP{k}{p}) from={_f(a)} to={_f(a + min(1e-9, 0.5 * hold))}")
                    names.append(f"qin{e}")
            L += C
            L += [f'echo "@V {k} {n} $&{n}_{k}"' for n in names]
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def run_deck_raw(text: str, rundir: Path) -> list[str]:
    """One ngspice process on `text` in rundir (one-thread init file, alder/spice.py); its log lines."""
    rundir.mkdir(parents=True, exist_ok=True)
    spice.run(text, rundir)
    return (rundir / "ngspice.log").read_text(errors="replace").splitlines()


def run_deck(text: str, rundir: Path) -> dict[int, dict]:
    res: dict[int, dict] = {}
    lines = run_deck_raw(text, rundir)
    for ln in lines:
        if ln.startswith("@V "):
            f = ln.split()
            v = None
            if len(f) > 3:
                try:
                    v = float(f[3])
                except ValueError:
                    v = None
            res.setdefault(int(f[1]), {})[f[2]] = v
            continue
        if not ln.startswith("@R "):
            continue
        f = ln.split()
        k = int(f[1])
        d = res.setdefault(k, {})
        vals = []
        for v in f[3:]:
            try:
                vals.append(float(v))
            except ValueError:
                vals.append(None)
        if f[2].startswith("dc_"):
            st = f[2][3:]
            if len(vals) == 4:
                d[f"x_{st}"], d[f"ih_{st}"], d[f"il_{st}"], d[f"if_{st}"] = vals
    return res


def simulate(corner: Corner, vddls: list[float], benches: list[Bench], hold: float, rundir: Path,
             dc_only: bool = False) -> dict[str, dict]:
    """Run the benches at (proc, temp, vddh) of `corner`; returns {bench.key: metrics}."""
    text = deck(corner.vddh, corner.temp, model_include(corner), benches, hold, dc_only)
    raw = run_deck(text, rundir)
    out = {}
    for k, b in enumerate(benches):
        out[b.key] = metrics(raw.get(k, {}), b, corner.vddh, hold)
    return out


def metrics(r: dict, b: Bench, vh: float, hold: float) -> dict:
    """Derived figures: delays, full-swing margins, charges -> energies, static currents."""
    m = dict(r)
    vl = b.vddl
    tol = 0.01 * vh
    # DC full swing: each DC state must be within 1 % of a rail
    sw_ok = True
    margins = []
    for st in ("lo", "hi"):
        v = r.get(f"x_{st}")
        if v is None:
            sw_ok = False
            continue
        margins.append(min(v, vh - v))
    # transient: after each transition the output must settle within 1 % of a rail
    tr_ok = True
    for e in (1, 2):
        lo, hi = r.get(f"vmin{e}"), r.get(f"vmax{e}")
        if lo is None or hi is None:
            tr_ok = False
            continue
        if hi <= tol:
            margins.append(hi)
        elif lo >= vh - tol:
            margins.append(vh - lo)
        else:
            tr_ok = False
            margins.append(min(max(hi, 0), max(vh - lo, 0)))
    # both transient end states must differ (the output really switched) -- or, when a side
    # input holds the output, be the same rail
    if r.get("vf1") is not None and r.get("vf2") is not None:
        if b.expect_switch and abs(r["vf1"] - r["vf2"]) < 0.9 * vh:
            tr_ok = False
        if not b.expect_switch and abs(r["vf1"] - r["vf2"]) > tol:
            tr_ok = False
    else:
        tr_ok = False
    # ... and each must be the DC state of that input level (an output that lags a whole
    # phase, e.g. behind a feeder too slow for the window, flips in step but is wrong)
    for vf, st in (("vf1", "hi"), ("vf2", "lo")):
        if r.get(vf) is None or r.get(f"x_{st}") is None or abs(r[vf] - r[f"x_{st}"]) > 0.1 * vh:
            tr_ok = False
    m["swing_margin"] = min(margins) if margins else None          # V from the nearer rail (worst)
    m["full_swing"] = bool(sw_ok and tr_ok and margins and max(margins) <= tol)
    d1, d2 = r.get("d1"), r.get("d2")
    m["switched"] = d1 is not None and d2 is not None and d1 > 0 and d2 > 0
    if m["switched"]:
        m["delay"] = max(d1, d2)
    else:
        m["delay"] = None
    # input cap from the charge the feeder delivers into the pin on its rising edge
    qs = [abs(r[q]) for q in ("qin1", "qin2") if r.get(q) is not None]
    m["cin"] = max(qs) / vl if qs else None
    # static currents (A) per DC state: current drawn from VDDH and VDDL pins of the DUT
    for st in ("lo", "hi"):
        if r.get(f"ih_{st}") is not None:
            m[f"iddh_{st}"] = -r[f"ih_{st}"]       # + = drawn from the supply
            m[f"iddl_{st}"] = -r[f"il_{st}"]       # - = pushed INTO VDDL (reverse)
            m[f"ifeed_{st}"] = -r[f"if_{st}"]
    # energy per transition (J): supplies of DUT (VDDH, VDDL) and feeder, over each window
    e = []
    for k in (1, 2):
        if all(r.get(f"q{s}{k}") is not None for s in ("VH", "VL", "VF")):
            e.append(-(r[f"qVH{k}"] * vh + r[f"qVL{k}"] * vl + r[f"qVF{k}"] * vl))
    m["e_tr"] = e
    return m
