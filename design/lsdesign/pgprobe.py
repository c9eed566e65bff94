"""Why the pass-gate family (PG, STR1, STR5, STR6) does or does not hold full swing: node voltages.

    python -m design.lsdesign.pgprobe lspg_1 [lsstr5_1 ...] [--x '{"wn1": 0.6, ...}']

Per corner of tech/corners.py FULL (both VDDL points), DC operating points of the cell with
its keeper opened (keeper pfet gate tied to VPWR = off), input A = VDDL:
  V(C)  = the level the pass gate N1 lifts the output inverter's gate to (no feedback help),
  V(G)  = the boosted pass-gate gate (STR5/STR6),
  V_M   = switching threshold of the output inverter N2/P3 alone (V(C) where X = VDDH/2),
  X     = the output with that V(C).
The converter can only start its transition when V(C) > V_M (the keeper switches on only after X
falls); margin = V(C) - V_M.  Also the closed-loop DC currents for A = 0 / A = VDDL.
Results: build/lsdesign/pgprobe/<name>.json and a table on stdout.
"""
from __future__ import annotations

import argparse
import json
import sys

from . import bench, topo
from .bench import BUILD
from tech.corners import Corner, FULL


T_STEP = 1e-9                          # open-loop transient: A steps 0 -> VDDL (ideal, 20 ps) here
T_SAMPLES = (1e-9, 5e-9, 40e-9)        # V(C) sampled this long after the step


def _open_keeper(text: str) -> str:
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].startswith(("XMP4", "XMP4A", "XMP4B")) and f[2] == "X":
            f[2] = "VPWR"
            ln = " ".join(f)
        out.append(ln)
    return "\n".join(out) + "\n"


def _receiver(text: str, name: str) -> str:
    """Only the output inverter (N2*, P3*) of the cell, input C."""
    keep = [ln for ln in text.splitlines() if ln.split() and ln.split()[0].startswith(("XMN2", "XMP3"))]
    return f".SUBCKT {name} C VGND VNB VPB VPWR X\n" + "\n".join(keep) + "\n.ENDS\n"


def probe_deck(t: topo.Topo, x: dict, corner: Corner, vls: list[float]) -> str:
    closed = topo.subckt(t, x, "dutc", comments=False)
    opened = _open_keeper(topo.subckt(t, x, "duto", comments=False))
    rx = _receiver(closed, "rx")
    vh = corner.vddh
    L = ["* pg probe", corner.model_line(), f".temp {corner.temp:g}", ".options gmin=1e-15 abstol=1e-15",
         closed, opened, rx, f"VH vh 0 {vh}"]
    for i, vl in enumerate(vls):
        L += [f"VL{i} vl{i} 0 {vl}", f"VLA{i} vla{i} 0 {vl}",
              f"XO{i} vla{i} 0 0 vh vh vl{i} xo{i} duto",
              f"VT{i} at{i} 0 pulse(0 {vl} {T_STEP} 20p 20p 1 2)",
              f"XT{i} at{i} 0 0 vh vh vl{i} xt{i} duto"]
        for s, va in (("0", 0.0), ("1", vl)):
            L += [f"VHC{i}_{s} vhc{i}_{s} 0 {vh}", f"VLC{i}_{s} vlc{i}_{s} 0 {vl}",
                  f"VAC{i}_{s} ac{i}_{s} 0 {va}",
                  f"XC{i}_{s} ac{i}_{s} 0 0 vhc{i}_{s} vhc{i}_{s} vlc{i}_{s} xc{i}_{s} dutc"]
    L += ["VRC rc 0 0", "XR rc 0 0 vh vh rxo rx", ".control", "set noaskquit", "op"]
    for i in range(len(vls)):
        L.append(f'echo "@O {i} $&v(xo{i}.c) $&v(xo{i}) $&v(xo{i}.g)"' if "G" in closed.split() else
                 f'echo "@O {i} $&v(xo{i}.c) $&v(xo{i}) 0"')
        for s in "01":
            L.append(f'echo "@C {i} {s} $&v(xc{i}_{s}) $&i(VHC{i}_{s}) $&i(VLC{i}_{s}) $&i(VAC{i}_{s})"')
    L += [f"dc VRC 0 {vh} 0.002", f"meas dc vm when v(rxo)={vh / 2}", 'echo "@M $&vm"',
          f"tran 10p {T_STEP + max(T_SAMPLES)} 0 100p"]
    for i in range(len(vls)):
        for j, ts in enumerate(T_SAMPLES):
            L.append(f"meas tran c{i}_{j} find v(xt{i}.c) at={T_STEP + ts}")
        L.append(f"meas tran tx{i} when v(xt{i})={vh / 2} fall=1")
        L.append(f'echo "@T {i} ' + " ".join(f"$&c{i}_{j}" for j in range(len(T_SAMPLES))) + f' $&tx{i}"')
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def probe(name: str, x: dict | None = None) -> list[dict]:
    t = topo.all_topos()[name]
    x = dict(t.x0, **(x or {}))
    g = {}
    for c in FULL:
        g.setdefault((c.proc, c.temp, c.vddh), []).append(c.vddl)
    rows = []
    for (p, tc, vh), vls in g.items():
        corner = Corner(p, tc, vh, max(vls))
        raw = bench.run_deck_raw(probe_deck(t, x, corner, vls),
                                 BUILD / "pgprobe" / name.replace("@", "_") / f"{p}_{tc:g}")
        vm = next(float(ln.split()[1]) for ln in raw if ln.startswith("@M "))
        for i, vl in enumerate(vls):
            o = next(ln.split() for ln in raw if ln.startswith(f"@O {i} "))
            r = {"corner": Corner(p, tc, vh, vl).name, "vddh": vh, "vddl": vl, "vc": float(o[2]),
                 "x_open": float(o[3]), "vg": float(o[4]), "vm": vm}
            tl = next(ln.split() for ln in raw if ln.startswith(f"@T {i} "))
            r["vc_t"] = [float(v) for v in tl[2:2 + len(T_SAMPLES)]]
            try:
                r["t_x"] = float(tl[2 + len(T_SAMPLES)]) - T_STEP
            except (ValueError, IndexError):
                r["t_x"] = None
            for s in "01":
                f = next(ln.split() for ln in raw if ln.startswith(f"@C {i} {s} "))
                r[f"x_{s}"], r[f"ih_{s}"], r[f"il_{s}"], r[f"ia_{s}"] = (float(f[3]), -float(f[4]),
                                                                          -float(f[5]), -float(f[6]))
            rows.append(r)
    (BUILD / "pgprobe").mkdir(parents=True, exist_ok=True)
    (BUILD / "pgprobe" / f"{name.replace('@', '_')}.json").write_text(json.dumps({"x": x, "rows": rows}, indent=1))
    return rows


def _ns(t: float | None) -> str:
    return "—" if t is None else f"{t * 1e9:.2f}"


def table(name: str, rows: list[dict]) -> list[str]:
    R = ["| corner | V(G) | V(C) DC open loop | V(C) at +1/+5/+40 ns | V_M receiver | margin DC / +5 ns | "
         "X falls (open loop) ns | DC X (A=0 / A=VDDL) | I VDDH nA (A=0/VDDL) | I VDDL nA | I into A nA |",
         "|---" * 11 + "|"]
    for r in rows:
        vct = " / ".join(f"{v:.3f}" for v in r["vc_t"])
        R.append(f"| {r['corner'].replace('alder_sc__', '')} | {r['vg']:.3f} | {r['vc']:.3f} | {vct} | "
                 f"{r['vm']:.3f} | {r['vc'] - r['vm']:+.3f} / {r['vc_t'][1] - r['vm']:+.3f} | {_ns(r['t_x'])} | "
                 f"{r['x_0']:.2f} / {r['x_1']:.2f} | {r['ih_0'] * 1e9:.2f} / {r['ih_1'] * 1e9:.2f} | "
                 f"{r['il_0'] * 1e9:.2f} / {r['il_1'] * 1e9:.2f} | {r['ia_0'] * 1e9:.2f} / {r['ia_1'] * 1e9:.2f} |")
    return R


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("names", nargs="+")
    ap.add_argument("--x", default="{}", help="JSON design point overriding the topology's x0")
    a = ap.parse_args(argv)
    for n in a.names:
        rows = probe(n, json.loads(a.x))
        print(f"### {n}")
        print("\n".join(table(n, rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
