"""LibreCell lclayout driver for alder_sc cells.

    python -m alder.lclayout_gen <cell> [--out build/lclayout]

1. Converts cells/<cell>/alder_sc__<cell>.cdl (sky130_fd_pr subcircuit calls) into
   the SPICE lclayout reads: M devices with model `nmos`/`pmos` (lclayout picks the
   channel type from the model's first letter), bodies tied to VGND/VPWR and the
   VNB/VPB ports dropped (lclayout would treat them as signal pins). The committed
   copy lives in cells/<cell>/lclayout/; --write-inputs refreshes it.
2. Runs lclayout from .venv-lclayout with PYTHONHASHSEED fixed (its placement and
   routing depend on set ordering), bounded by counts, never by seconds: at most
   ROUTE_MAX_ITER router iterations and PLACE_MAX_CANDIDATES placements tried.
3. Post-processes the GDS (inside the venv, it needs klayout): adds the template's
   li1 rails and one mcon per site on both rails, and checks the boundary.
4. Writes build/lclayout/<cell>/attempt.json = {cell, success, seconds, reason}.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PY = ROOT / ".venv-lclayout" / "bin" / "python"
TECH = ROOT / "tech" / "lclayout" / "sky130_alder_tech.py"
HASH_SEED = "0"
ROUTE_MAX_ITER = 200          # lclayout --route-max-iter (its default: 1000)
PLACE_MAX_CANDIDATES = 1     # lclayout --place-max-candidates (its default, pinned)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str          # nmos | pmos
    w: float            # um
    l: float            # um


def cdl_path(cell: str) -> Path:
    return ROOT / "cells" / cell / f"alder_sc__{cell}.cdl"


def parse_cdl(text: str) -> tuple[str, list[str], list[Device]]:
    """Return (subckt name, ports, devices) of the single subcircuit in a CDL file."""
    name, ports, devices = "", [], []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].upper() == ".SUBCKT":
            name, ports = tok[1], tok[2:]
        elif tok[0][0] in "XxMm":
            params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            nodes = [t for t in tok[1:] if "=" not in t]
            d, g, s, _b, model = nodes[:5]
            kind = "nmos" if "nfet" in model else "pmos" if "pfet" in model else None
            if kind is None:
                raise ValueError(f"unsupported device model {model!r}")
            devices.append(Device(tok[0][1:] if tok[0][0] in "Xx" else tok[0], d, g, s, kind,
                                  float(params["w"]), float(params["l"])))
    if not name:
        raise ValueError("no .SUBCKT found")
    return name, ports, devices


def lclayout_spice(cell: str) -> str:
    """The netlist lclayout gets for `cell` (see module docstring)."""
    name, ports, devices = parse_cdl(cdl_path(cell).read_text())
    body = {"nmos": "VGND", "pmos": "VPWR"}
    out_ports = [p for p in ports if p not in ("VNB", "VPB")]
    lines = [f"* {name}: lclayout input generated from alder_sc__{cell}.cdl by alder/lclayout_gen.py",
             "* sky130_fd_pr__nfet_01v8 -> nmos, sky130_fd_pr__pfet_01v8 -> pmos; bodies on VGND/VPWR.",
             f".SUBCKT {name} {' '.join(out_ports)}"]
    for d in devices:
        lines.append(f"M{d.name} {d.drain} {d.gate} {d.source} {body[d.model]} {d.model} "
                     f"W={d.w:g}u L={d.l:g}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def input_dir(cell: str) -> Path:
    return ROOT / "cells" / cell / "lclayout"


def write_inputs(cell: str) -> Path:
    """Refresh the committed lclayout netlist of `cell`."""
    d = input_dir(cell)
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"alder_sc__{cell}.sp"
    p.write_text(lclayout_spice(cell))
    return p


def run_lclayout(cell: str, work: Path) -> tuple[bool, str]:
    """Run lclayout for `cell` in `work`; return (ok, reason)."""
    netlist = work / f"alder_sc__{cell}.sp"
    netlist.write_text(lclayout_spice(cell))
    committed = input_dir(cell) / netlist.name
    if committed.exists() and committed.read_text() != netlist.read_text():
        return False, f"{committed} is stale: run with --write-inputs"
    placement = work / "placement.json"
    hint = input_dir(cell) / "placement.json"
    if hint.exists():
        shutil.copy(hint, placement)
    elif placement.exists():
        placement.unlink()
    env = dict(os.environ, PYTHONHASHSEED=HASH_SEED)
    cmd = [str(VENV_PY.parent / "lclayout"), "--cell", f"alder_sc__{cell}",
           "--netlist", str(netlist), "--tech", str(TECH), "--output-dir", str(work),
           "--placement-file", str(placement), "--route-max-iter", str(ROUTE_MAX_ITER),
           "--place-max-candidates", str(PLACE_MAX_CANDIDATES),
           "--log", str(work / "lclayout.log")]
    r = subprocess.run(cmd + ["-v"], env=env, cwd=work, capture_output=True, text=True)
    (work / "lclayout.stderr").write_text(r.stdout + r.stderr)
    log = (work / "lclayout.log").read_text() if (work / "lclayout.log").exists() else ""
    warnings = sorted(set(re.findall(r"ERROR: (.*)", log)))
    if r.returncode != 0 or not (work / f"alder_sc__{cell}.gds").exists():
        return False, "; ".join(warnings) or f"lclayout exit {r.returncode}"
    return True, "; ".join(warnings) or "ok"


def postprocess_gds(gds: Path) -> str:
    """Add li1 rails + rail mcons (template) and check the outline. Runs inside the venv."""
    import importlib.util
    import klayout.db as db
    spec = importlib.util.spec_from_file_location("alder_template", ROOT / "tech" / "template.py")
    t = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(t)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    dbu = ly.dbu
    um = lambda v: int(round(v / dbu))  # noqa: E731
    bnd = db.Region(top.begin_shapes_rec(ly.layer(*t.GDS["prBoundary"]))).bbox()
    w, h = bnd.width() * dbu, bnd.height() * dbu
    problems = []
    if bnd.left != 0 or bnd.bottom != 0 or abs(h - t.ROW_HEIGHT) > 1e-6:
        problems.append(f"boundary {bnd} not 0,0..W,{t.ROW_HEIGHT}")
    if abs(round(w / t.SITE_WIDTH) * t.SITE_WIDTH - w) > 1e-6:
        problems.append(f"width {w} not a multiple of {t.SITE_WIDTH}")
    li1 = top.shapes(ly.layer(*t.GDS["li1"]))
    mcon = top.shapes(ly.layer(*t.GDS["mcon"]))
    existing = db.Region(mcon)
    half_li, half_c = um(t.RAIL_LI1_WIDTH / 2), um(t.MCON / 2)
    for y in (0, um(t.ROW_HEIGHT)):
        li1.insert(db.Box(0, y - half_li, bnd.right, y + half_li))
        for i in range(round(w / t.RAIL_MCON_PITCH)):
            x = um(t.M1_TRACK_X0 + i * t.RAIL_MCON_PITCH)
            box = db.Box(x - half_c, y - half_c, x + half_c, y + half_c)
            if existing.interacting(db.Region(box.enlarged(um(0.1), um(0.1)))).is_empty():
                mcon.insert(box)
    li1_merged = db.Region(li1)
    li1_merged.merge()
    texts = [s.text for s in li1.each() if s.is_text()]
    li1.clear()
    li1.insert(li1_merged)
    for tx in texts:
        li1.insert(tx)
    ly.write(str(gds))
    return "; ".join(problems)


def generate(cell: str, out: Path) -> dict:
    work = (out / cell).resolve()
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    try:
        ok, reason = run_lclayout(cell, work)
        if ok:
            r = subprocess.run([str(VENV_PY), "-m", "alder.lclayout_gen", cell, "--postprocess",
                                str(work / f"alder_sc__{cell}.gds")],
                               cwd=ROOT, capture_output=True, text=True)
            if r.returncode != 0:
                ok, reason = False, "post-process failed: " + r.stderr.strip()[-400:]
            elif r.stdout.strip():
                ok, reason = False, r.stdout.strip()
    except Exception as e:  # record, never crash the batch
        ok, reason = False, f"{type(e).__name__}: {e}"
    result = {"cell": cell, "success": ok, "seconds": round(time.monotonic() - t0, 1), "reason": reason}
    (work / "attempt.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--out", default=str(ROOT / "build" / "lclayout"))
    ap.add_argument("--write-inputs", action="store_true", help="refresh cells/<cell>/lclayout/ and exit")
    ap.add_argument("--postprocess", metavar="GDS", help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    if a.postprocess:
        msg = postprocess_gds(Path(a.postprocess))
        if msg:
            print(msg)
        return 0
    if a.write_inputs:
        print(write_inputs(a.cell))
        return 0
    res = generate(a.cell, Path(a.out))
    print(json.dumps(res))
    return 0 if res["success"] else 1


if __name__ == "__main__":
    sys.exit(main())
