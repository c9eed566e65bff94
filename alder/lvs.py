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
    unique = "Circuits match uniquely." in text
    prop_err = "Property errors were found" in text or "There were property errors" in text
    mismatch = "Netlists do not match" in text or "Circuits do not match" in text
    return {"match": unique and not prop_err and not mismatch, "unique": unique,
            "property_errors": prop_err, "report": str(report)}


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


def check_cell(name: str) -> dict:
    t0 = time.time()
    cell = C.load_cell(name)
    work = LVS_DIR / name
    lay = extract(GDS_DIR / f"{cell.full}.gds", cell.full, work)
    r = compare_physical(cell, lay) if cell.physical_only else compare(lay, cell.cdl, cell.full, work)
    r.update(cell=name, seconds=round(time.time() - t0, 2))
    return r


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Cell LVS (Magic extraction vs CDL, netgen).")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", type=int, default=0)
    a = ap.parse_args(argv)
    import os
    names = a.cells or C.cell_names()
    with ThreadPoolExecutor(a.j or os.cpu_count() or 2) as ex:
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
