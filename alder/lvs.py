"""LVS: Magic extraction of the post-processed GDS (ext2spice lvs) against the
cell's CDL with netgen and the kit's sky130A_setup.tcl. A cell passes when all three hold:

1. by name: netgen's final result "Circuits match uniquely." with no property, port or pin error
   (the extraction against cells/<cell>/<cell>.cdl);
2. port order: the .SUBCKT line of the cell's CDL and of the library CDL (cdl/alder_sc.cdl) lists
   the ports in the library's order (Cell.cdl_ports);
3. by position: netgen, the same way, on two wrappers: one calls the cell CDL's subcircuit by
   position in the library's order, as a block netlist, a SPICE bench or a kit flow does; the
   other connects each extracted port to the net of its pin label's name. (cdl/alder_sc.cdl is the
   cell CDLs joined, held to them by tests/test_views.py, so 2 and 3 hold for it too.)

netgen matches a cell's top-level pins by name, so two ports exchanged in a .SUBCKT line (the
devices unchanged) pass 1; 2 names them, 3 fails with "Top level cell failed pin matching"."""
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
from .views import CDL_OUT

LVS_DIR = C.BUILD / "lvs"

# Text of a netgen report that fails a comparison whatever its final line says.
LVS_FAULT_TEXT = ("Netlists do not match", "Circuits do not match", "Property errors were found",
                  "There were property errors", "with port errors", "failed pin matching")


def lvs_verdict(text: str) -> dict:
    """netgen's report: a match is the top cell's (last) final result "Circuits match uniquely."
    with no subcircuit mismatch, port, pin or property error anywhere in the report."""
    finals = re.findall(r"(?m)^Final result:\s*(.*)$", text)
    final = finals[-1].strip() if finals else "(no final result)"
    bad = sorted({t for t in LVS_FAULT_TEXT if t in text})
    return {"match": final == "Circuits match uniquely." and not bad, "final": final, "fault_text": bad}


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


def compare(layout: Path, schematic: Path, top: str, work: Path, name: str = "lvs") -> dict:
    """netgen LVS of cell `top` in both netlists; returns {match, final, fault_text,
    property_errors, report}. The report is <work>/<name>.report."""
    report = work / f"{name}.report"
    report.unlink(missing_ok=True)
    run(["netgen", "-batch", "lvs", f"{layout} {top}", f"{schematic} {top}",
         str(NETGEN_SETUP), str(report)], work, work / f"{name}.netgen.log")
    text = report.read_text() if report.is_file() else ""
    v = lvs_verdict(text)
    prop_err = "Property errors were found" in text or "There were property errors" in text
    return {**v, "unique": v["final"] == "Circuits match uniquely.", "property_errors": prop_err,
            "final": "Final result: " + v["final"], "report": str(report)}


def subckt_ports(path: Path, top: str) -> list[str] | None:
    """The ports of `.SUBCKT top` in a SPICE/CDL file (continuation lines joined, parameters
    name=value left out); None when the file has no such subcircuit."""
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == top:
            words = f[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                words += nxt[1:].split()
            return [w for w in words if "=" not in w]
    return None


def port_order_problems(cell: C.Cell, files: list[Path]) -> list[str]:
    """One line for each file whose .SUBCKT line of the cell is missing or does not list the
    ports in the library's order (Cell.cdl_ports)."""
    want = cell.cdl_ports
    probs = []
    for f in files:
        got = subckt_ports(f, cell.full) if f.is_file() else None
        if got is None:
            probs.append(f"{f}: no .SUBCKT {cell.full}")
        elif got != want:
            at = [str(i + 1) for i in range(max(len(got), len(want)))
                  if i >= len(got) or i >= len(want) or got[i] != want[i]]
            probs.append(f"{f}: .SUBCKT {cell.full} ports '{' '.join(got)}' are not in the library's "
                         f"order '{' '.join(want)}' (position {', '.join(at)})")
    return probs


def compare_by_position(layout: Path, schematic: Path, cell: C.Cell, work: Path) -> dict:
    """netgen on two wrappers <cell>__by_position, whose ports are Cell.cdl_ports: the schematic
    one calls the schematic's subcircuit by position in that order; the layout one connects each
    extracted port to the net of its own name (the pin label). netgen matches the subcircuit by
    name, then the wrappers' pins: a port in another place of the schematic's .SUBCKT line puts
    another net on that position, and the top-level pin matching fails."""
    top = f"{cell.full}__by_position"
    want = cell.cdl_ports
    lay_ports = subckt_ports(layout, cell.full)
    if lay_ports is None:
        raise C.CellError(f"{layout}: no .subckt {cell.full}")
    missing = sorted(set(lay_ports) - set(want))
    wrap_lay, wrap_sch = work / "by_position.layout.spice", work / "by_position.schematic.spice"
    head = f".subckt {top} {' '.join(want + missing)}"
    write_atomic(wrap_lay, f"* {cell.full}: the extraction, every port on the net of its name\n"
                           f".include {layout}\n{head}\nX0 {' '.join(lay_ports)} {cell.full}\n.ends\n")
    write_atomic(wrap_sch, f"* {cell.full}: {schematic.name} called by position in the library's order\n"
                           f".include {schematic}\n{head}\nX0 {' '.join(want)} {cell.full}\n.ends\n")
    r = compare(wrap_lay, wrap_sch, top, work, name="by_position")
    if missing:
        r["match"] = False
        r["fault_text"] = r["fault_text"] + [f"extracted ports not in the library's order: {missing}"]
    return r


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
        pos = compare_by_position(lay, cell.cdl, cell, work)
        r.update(by_name=r["match"], by_position={k: pos[k] for k in ("match", "final", "fault_text", "report")},
                 match=r["match"] and pos["match"])
    order = port_order_problems(cell, [cell.cdl, CDL_OUT])
    r.update(port_order=order, match=r["match"] and not order, cell=name,
             seconds=round(time.time() - t0, 2))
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
        why = [w for w, bad in (("property errors", r["property_errors"]), ("port order", r["port_order"]),
                                ("by position: " + r.get("by_position", {}).get("final", ""),
                                 not r.get("by_position", {}).get("match", True))) if bad]
        print(f"lvs  {r['cell']:10s} {'match' if r['match'] else 'MISMATCH'}"
              f"{' (' + '; '.join(why) + ')' if why else ''}  {r['seconds']:5.1f} s")
        for p in r["port_order"]:
            print(f"alder.lvs: {p}")
    f = LVS_DIR / "results.json"
    old = json.loads(f.read_text()) if f.is_file() else {}
    old.update({r["cell"]: r for r in res})
    write_atomic(f, json.dumps(old, indent=1))
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
