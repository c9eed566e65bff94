"""LVS: Magic extraction of the post-processed GDS (ext2spice lvs) against the
cell's CDL with netgen and the kit's sky130A_setup.tcl. Pass = "Circuits match
uniquely" and no property errors."""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells as C
from .gds import GDS_DIR
from .tools import NETGEN_SETUP, magic, run, write_atomic

LVS_DIR = C.BUILD / "lvs"


def extract(gds: Path, top: str, work: Path) -> Path:
    """Magic extraction for LVS; returns the SPICE netlist."""
    work.mkdir(parents=True, exist_ok=True)
    script = work / "extract.tcl"
    script.write_text(f"""
gds read {gds}
load {top}
select top cell
extract path {work}
extract all
ext2spice lvs
ext2spice -o {work / (top + '.spice')}
quit -noprompt
""")
    magic(script, work, work / "extract.log")
    out = work / f"{top}.spice"
    if not out.is_file():
        raise RuntimeError(f"Magic extraction of {gds} wrote no netlist (see {work}/extract.log)")
    return out


def compare(layout: Path, schematic: Path, top: str, work: Path) -> dict:
    """netgen LVS; returns {match, property_errors, report}."""
    report = work / "lvs.report"
    out = run(["netgen", "-batch", "lvs", f"{layout} {top}", f"{schematic} {top}",
               str(NETGEN_SETUP), str(report)], work, work / "netgen.log")
    text = report.read_text() if report.is_file() else ""
    final = [l for l in text.splitlines() if l.startswith("Final result:")]
    unique = final[-1:] == ["Final result: Circuits match uniquely."]
    prop_err = "Property errors were found" in text or "There were property errors" in text
    mismatch = "Netlists do not match" in text or "Circuits do not match" in text
    return {"match": unique and not prop_err and not mismatch, "unique": unique,
            "property_errors": prop_err, "final": final[-1] if final else "(no final result)",
            "report": str(report)}


def physical_nets(cell: C.Cell) -> list[set[str]]:
    """Expected nets of a device-free cell: a tap ties VPWR to the n-well (VPB)
    and VGND to the substrate (VNB); a filler keeps all four apart."""
    if cell.kind == "welltap":
        return [{"VPWR", "VPB"}, {"VGND", "VNB"}]
    return [{"VPWR"}, {"VGND"}, {"VPB"}, {"VNB"}]


def compare_physical(cell: C.Cell, layout: Path) -> dict:
    """netgen cannot compare a cell without devices; check the extracted netlist
    directly: no devices, and exactly the expected nets (one port per net)."""
    text = layout.read_text()
    devices = [l for l in text.splitlines() if l and l[0] in "XMRCD"]
    head = next(l for l in text.splitlines() if l.lower().startswith(".subckt"))
    ports = set(head.split()[2:])
    want = physical_nets(cell)
    ok = not devices and len(ports) == len(want) and all(len(ports & n) == 1 for n in want)
    return {"match": ok, "unique": ok, "property_errors": False,
            "report": f"{layout}: {len(devices)} devices, ports {sorted(ports)}, expected nets "
                      f"{[sorted(n) for n in want]}"}


# Drawn layers a device-free cell may hold (pins, labels and the boundary come on top).
# fill: rails only (li1 + met1 with mcons) and the template's n-well and implants.
# tap: the same plus one n+ tap in the n-well and one p+ tap outside it, each contacted.
PHYSICAL_LAYERS = {
    "spacer": {"nwell", "li1", "mcon", "met1", "nsdm", "psdm"},
    "welltap": {"nwell", "tap", "licon1", "li1", "mcon", "met1", "nsdm", "psdm"},
}
_MARKS = {"prBoundary", "nwell.pin", "nwell.label", "pwell.label", "li1.pin", "li1.label",
          "met1.pin", "met1.label", "met2.pin", "met2.label", "areaid.sc",
          "122/16"}  # 122/16: pwell.pin (the VNB pin shape)


def check_physical_layers(cell: C.Cell, gds: Path) -> list[str]:
    """The stated layer check of a tap or fill cell; returns the problems found."""
    import gdstk
    from .gds import T
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell.full)
    by_key = {v: k for k, v in T.GDS.items()}
    drawn: dict[str, list] = {}
    for p in top.polygons:
        key = by_key.get((p.layer, p.datatype), f"{p.layer}/{p.datatype}")
        if key not in _MARKS:
            drawn.setdefault(key, []).append(p)
    want = PHYSICAL_LAYERS[cell.kind]
    probs = [f"{cell.full}: layer {k} not allowed in a {cell.kind} cell" for k in sorted(set(drawn) - want)]
    probs += [f"{cell.full}: layer {k} missing" for k in sorted(want - set(drawn))]
    if cell.kind == "welltap":
        nwell = drawn.get("nwell", [])
        taps = drawn.get("tap", [])
        cuts = drawn.get("licon1", [])
        inside = [t for t in taps if nwell and all(gdstk.inside(t.points, nwell))]
        outside = [t for t in taps if not gdstk.boolean(t, nwell, "and")]
        if len(inside) != 1 or len(outside) != 1 or len(taps) != 2:
            probs.append(f"{cell.full}: want one tap inside the n-well and one outside, "
                         f"found {len(inside)} inside, {len(outside)} outside of {len(taps)}")
        for t in taps:
            if not any(gdstk.boolean(t, c, "and") for c in cuts):
                (x0, y0), _ = t.bounding_box()
                probs.append(f"{cell.full}: tap at ({x0:.3f}, {y0:.3f}) has no licon1")
    return probs


def check_cell(name: str) -> dict:
    t0 = time.time()
    cell = C.load_cell(name)
    work = LVS_DIR / name
    lay = extract(GDS_DIR / f"{cell.full}.gds", cell.full, work)
    if cell.physical_only:
        r = compare_physical(cell, lay)
        layers = check_physical_layers(cell, GDS_DIR / f"{cell.full}.gds")
        r.update(match=r["match"] and not layers, layer_problems=layers)
    else:
        r = compare(lay, cell.cdl, cell.full, work)
    r.update(cell=name, seconds=round(time.time() - t0, 2))
    return r


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Cell LVS (Magic extraction vs CDL, netgen).")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", type=int, default=0)
    a = ap.parse_args(argv)
    names = a.cells or C.cell_names()
    from .tools import cores
    with ThreadPoolExecutor(a.j or cores()) as ex:
        res = list(ex.map(check_cell, names))
    fail = 0
    for r in res:
        fail += not r["match"]
        print(f"lvs  {r['cell']:10s} {'match' if r['match'] else 'MISMATCH'}"
              f"{' (property errors)' if r['property_errors'] else ''}  {r['seconds']:5.1f} s")
    f = LVS_DIR / "results.json"
    old = json.loads(f.read_text()) if f.is_file() else {}
    old.update({r["cell"]: r for r in res})
    write_atomic(f, json.dumps(old, indent=1))
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
