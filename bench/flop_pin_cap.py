"""Input-pin capacitance of the flip-flops measured as charge, with a deck of its own (not
alder.char's): every non-clock input of a flop, CLK held low and CLK held high.

    .venv/bin/python bench/flop_pin_cap.py [--cells dfxtp_1 sedfxtp_1] [--all] [-j 4]

Netlist: build/pex/alder_sc__<cell>.spice (Magic R+C, `make pex`); tt 27C, VPWR 1.8 V,
VDDL 1.2 V (a pin's swing is its own supply: D of lsdfxtp_1 / lssdfxtp_1 swings VDDL).

Stimulus of one run (edges 20 ps except the pin's): the inputs start at their test values (the
pin low) or, for a pin whose arc needs a known IQ (DE), at a preset assignment that loads it on
the first clock pulse (0.5-1.5 ns) and move to the test values at 2.0 ns; for "CLK high" the clock rises again at 3.0 ns and stays high, for "CLK low" it stays
low.  The pin rises at T1 = 5 ns and falls at T2 = 10 ns with a ramp of slew / 0.6 (slews 0.01
and 0.05 ns), transient step at most ramp / 10 and 5 ps, Q loaded with 5 fF.
Charge into the pin: the integral of the pin source's current (a) over the ramp only and (b)
from the edge over windows of 0.5, 1, 2 and 4 ns (minus the static current at the window's
end times its length: the settled definition).  C = -Q/V on the rise, +Q/V on the fall.

Side inputs: those of alder.char's arc for the pin (alder.char.seq.data_arcs: the same side
values and IQ preset the characterizer uses, only the logic, not its decks); --sides sweeps
every side assignment as well (CLK low and high, 0.05 ns; no IQ preset off the arc's side:
IQ is what the first pulse leaves); --other CELL ... the
clock pin of a flop (data 0 / 1) and the inputs of combinational cells, for comparison.
Results: build/flop_pin_cap/results.json and the printed table (fF).
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alder import spice  # noqa: E402
from alder.char.spec import ROOT, load_cell  # noqa: E402
from alder.char.seq import data_arcs, preset_inputs  # noqa: E402

PEX = ROOT / "build" / "pex"
OUT = ROOT / "build" / "flop_pin_cap"
VPWR, VDDL, TEMP, SECTION = 1.8, 1.2, 27, "tt"
EDGE = 20e-12
T1, T2, TSTOP = 5e-9, 10e-9, 15e-9
WINDOWS = (0.5e-9, 1e-9, 2e-9, 4e-9)
SLEWS = (0.01, 0.05)                   # ns, 20-80; ramp = slew / 0.6
FLOPS = ["dfxtp_1", "sdfxtp_1", "sdfxtp_2", "edfxtp_1", "sedfxtp_1", "lsdfxtp_1", "lssdfxtp_1"]


def f6(x: float) -> str:
    return f"{x:.6g}"


def deck(cell, pin: str, side: dict, preset: dict | None, clk_high: bool, slew: float) -> str:
    netlist, ports = cell.netlist, cell.ports
    sup = {"VPWR": VPWR, "VPB": VPWR, "VGND": 0.0, "VNB": 0.0, "VDDL": VDDL}
    swing = {p.name: sup[p.related_power] for p in cell.inputs}
    clk = cell.seq.clock if cell.seq else None
    tr = slew * 1e-9 / 0.6
    L = [f"* bench/flop_pin_cap.py: {cell.name} {pin} clk={'high' if clk_high else 'low'} slew {slew}",
         f".include {spice.model_section(SECTION, OUT)}",
         f".include {netlist}", f".temp {TEMP}",
         ".options klu method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15"]
    L += [f"VS_{s} {s} 0 {sup[s]}" for s in ports if s in sup]
    if clk and clk != pin:
        ck = [(0, 0), (0.5e-9, 0), (0.5e-9 + EDGE, 1), (1.5e-9, 1), (1.5e-9 + EDGE, 0)]
        if clk_high:
            ck += [(3e-9, 0), (3e-9 + EDGE, 1)]
        ck.append((1, ck[-1][1]))
        L.append(f"VIN_{clk} {clk} 0 pwl(" + " ".join(f"{f6(t)} {f6(v * swing[clk])}" for t, v in ck) + ")")
    for p in cell.inputs:
        if p.name == clk and clk != pin:
            continue
        v_test = 0 if p.name == pin else side[p.name]
        v0 = preset[p.name] if preset else v_test
        w = [(0, v0), (2e-9, v0), (2e-9 + EDGE, v_test)]
        if p.name == pin:
            w += [(T1, 0), (T1 + tr, 1), (T2, 1), (T2 + tr, 0)]
        w.append((1, w[-1][1]))
        L.append(f"VIN_{p.name} {p.name} 0 pwl(" + " ".join(f"{f6(t)} {f6(v * swing[p.name])}" for t, v in w) + ")")
    for o in cell.outputs:
        L.append(f"CL_{o.name} {o.name} 0 5f")
    L.append(f"XDUT {' '.join(ports)} {cell.subckt}")
    tmax = min(tr / 10, 5e-12)
    C = [".control", "set noaskquit", f"tran {f6(tmax)} {f6(TSTOP)} 0 {f6(tmax)}"]
    names = []
    for e, t0 in (("r", T1), ("f", T2)):
        C.append(f"meas tran q{e}ramp integ i(VIN_{pin}) from={f6(t0)} to={f6(t0 + tr)}")
        names.append(f"q{e}ramp")
        for k, win in enumerate(WINDOWS):
            C += [f"meas tran q{e}w{k} integ i(VIN_{pin}) from={f6(t0)} to={f6(t0 + win)}",
                  f"meas tran i{e}w{k} find i(VIN_{pin}) at={f6(t0 + win)}"]
            names += [f"q{e}w{k}", f"i{e}w{k}"]
    C += [f'echo "@R {n} $&{n}"' for n in names]
    C += ["quit", ".endc"]
    return "\n".join(L + C + [".end", ""])


def run(job: dict) -> dict:
    cell = load_cell(job["cell"], PEX)
    tag = "_".join([job["cell"], job["pin"], "hi" if job["clk_high"] else "lo", f"{job['slew']:g}",
                    "".join(f"{k}{v}" for k, v in sorted(job["side"].items()))])
    rundir = OUT / "run" / tag
    spice.run(deck(cell, job["pin"], job["side"], job["preset"], job["clk_high"], job["slew"]), rundir)
    r = {}
    for ln in (rundir / "ngspice.log").read_text().splitlines():
        m = re.match(r"@R (\S+) (\S+)", ln)
        if m:
            r[m.group(1)] = float(m.group(2))
    v = VDDL if cell.pin(job["pin"]).related_power == "VDDL" else VPWR
    res = {}
    for e, sgn in (("r", -1), ("f", 1)):
        if f"q{e}ramp" not in r:
            raise RuntimeError(f"{tag}: measurement failed, see {rundir}/ngspice.log")
        res[f"{e}_ramp"] = sgn * r[f"q{e}ramp"] / v * 1e15
        for k, win in enumerate(WINDOWS):
            q = r[f"q{e}w{k}"] - r[f"i{e}w{k}"] * win
            res[f"{e}_{win * 1e9:g}ns"] = sgn * q / v * 1e15
    return {**job, "swing": v, "fF": res}


def other_jobs(name: str, slews) -> list[dict]:
    """The same two definitions on pins alder.char measures over the ramp too (reported, not
    mended): a flop's clock pin with the data at 0 and at 1 (the first rise loads it), and every
    input of a combinational cell at the side values of its first arc (alder.char.comb)."""
    cell = load_cell(name, PEX)
    if cell.seq:
        clk = cell.seq.clock
        arc = next(a for a in data_arcs(cell) if a.preset is None)
        return [{"cell": name, "pin": clk, "side": {**arc.side, arc.pin: d}, "arc_side": False,
                 "preset": None, "clk_high": False, "clk_state": False, "slew": sl} for d in (0, 1) for sl in slews]
    from alder.char.comb import comb_arcs
    arcs = {a.pin: a for a in reversed(comb_arcs(cell))}
    return [{"cell": name, "pin": pin, "side": {p.name: a.side.get(p.name, 0) for p in cell.inputs if p.name != pin},
             "arc_side": False, "preset": None, "clk_high": False, "clk_state": False, "slew": sl}
            for pin, a in arcs.items() for sl in slews]


def jobs_for(name: str, slews, sweep_sides: bool) -> list[dict]:
    cell = load_cell(name, PEX)
    J = []
    for arc in data_arcs(cell):
        pre = preset_inputs(cell, arc) if arc.preset is not None else None
        sides = [arc.side]
        if sweep_sides:
            others = sorted(arc.side)
            sides = [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]
        for side in sides:
            for clk_high in (False, True):
                for sl in (slews if side == arc.side else slews[-1:]):
                    J.append({"cell": name, "pin": arc.pin, "side": side, "arc_side": side == arc.side,
                              "preset": pre if side == arc.side else None, "clk_high": clk_high, "slew": sl})
    return J


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=["dfxtp_1", "sedfxtp_1"])
    ap.add_argument("--all", action="store_true", help="every flip-flop")
    ap.add_argument("--sides", action="store_true", help="sweep the side inputs too")
    ap.add_argument("--other", nargs="*", metavar="CELL",
                    help="also the clock pin of these flops / the inputs of these combinational cells")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    a = ap.parse_args()
    cells = FLOPS if a.all else a.cells
    J = [j for c in cells for j in jobs_for(c, SLEWS, a.sides)]
    J += [j for c in a.other or [] for j in other_jobs(c, SLEWS)]
    with ThreadPoolExecutor(a.jobs) as ex:
        R = list(ex.map(run, J))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(R, indent=1))
    cols = ["ramp"] + [f"{w * 1e9:g}ns" for w in WINDOWS]
    print(f"{'cell':11} {'pin':4} {'side':16} {'CLK':4} {'slew':5} edge " + " ".join(f"{c:>7}" for c in cols))
    for r in R:
        sd = ",".join(f"{k}={v}" for k, v in sorted(r["side"].items())) or "-"
        for e in ("r", "f"):
            print(f"{r['cell']:11} {r['pin']:4} {sd:16} {('high' if r['clk_high'] else 'low') if r.get('clk_state', True) else '-':4} {r['slew']:<5g} "
                  f"{'rise' if e == 'r' else 'fall':4} " + " ".join(f"{r['fF'][f'{e}_{c}']:7.3f}" for c in cols))
    print("\nworst case over the clock states, settled (4 ns), arc sides, fF: rise / fall / (rise+fall)/2 max")
    for c in cells:
        for pin in dict.fromkeys(r["pin"] for r in R if r["cell"] == c and r["arc_side"]):
            for sl in SLEWS:
                rows = [r for r in R if r["cell"] == c and r["pin"] == pin and r["arc_side"] and r["slew"] == sl]
                ri = max(r["fF"]["r_4ns"] for r in rows)
                fa = max(r["fF"]["f_4ns"] for r in rows)
                av = max((r["fF"]["r_4ns"] + r["fF"]["f_4ns"]) / 2 for r in rows)
                print(f"{c:11} {pin:4} slew {sl:<5g} {ri:7.3f} {fa:7.3f} {av:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
