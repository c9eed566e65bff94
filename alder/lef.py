"""LEF writer: macros read from the final (post-processed) cell GDS.

Pins: every li1 polygon (after merging) that holds the pin's label; the VPWR
and VGND rails on met1; VPB on nwell and VNB on pwell as the kit does; VDDL on
met2 for level-converting cells. OBS: all other li1 and met1, and every mcon cut. Antenna gate area
from the CDL, antenna diffusion area from the extracted netlist (ad/as).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import gdstk

from . import cells as C
from .gds import GDS_DIR, T
from .tools import write_atomic

LEF_OUT = C.ROOT / "lef" / f"{T.LIB_NAME}.lef"

CLASS = {"welltap": "CORE WELLTAP", "spacer": "CORE SPACER", "tie": "CORE TIEHIGH"}
POWER = {"VPWR": ("POWER", "met1"), "VGND": ("GROUND", "met1"),
         "VPB": ("POWER", "nwell"), "VNB": ("GROUND", "pwell"), "VDDL": ("POWER", "met2")}


def _f(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") if "." in f"{v:.3f}" else f"{v}"


def _shape(poly: gdstk.Polygon, layer: str, ind: str) -> list[str]:
    pts = [(round(x, 3), round(y, 3)) for x, y in poly.points]
    xs = sorted({p[0] for p in pts}); ys = sorted({p[1] for p in pts})
    out = [f"{ind}LAYER {layer} ;"]
    if len(pts) == 4 and len(xs) == 2 and len(ys) == 2:
        out.append(f"{ind}  RECT {_f(xs[0])} {_f(ys[0])} {_f(xs[1])} {_f(ys[1])} ;")
    else:
        out.append(f"{ind}  POLYGON " + " ".join(f"{_f(x)} {_f(y)}" for x, y in pts) + " ;")
    return out


def _merged(cell: gdstk.Cell, key: str) -> list[gdstk.Polygon]:
    l, d = T.GDS[key]
    polys = [p for p in cell.get_polygons(layer=l, datatype=d)]
    return gdstk.boolean(polys, [], "or", layer=l, datatype=d) if polys else []


def _labels(cell: gdstk.Cell, key: str) -> dict[str, list[tuple[float, float]]]:
    l, d = T.GDS[key]
    out: dict[str, list] = {}
    for lab in cell.get_labels(layer=l, texttype=d):
        out.setdefault(lab.text, []).append(tuple(lab.origin))
    return out


def _connectivity(top: gdstk.Cell, li: list, m1: list) -> dict:
    """Net id of every merged li1 and met1 polygon, joined through mcons."""
    parent: dict = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for i in range(len(li)):
        find(("li1", i))
    for i in range(len(m1)):
        find(("met1", i))
    l, d = T.GDS["mcon"]
    for cut in top.get_polygons(layer=l, datatype=d):
        (x0, y0), (x1, y1) = cut.bounding_box()
        c = ((x0 + x1) / 2, (y0 + y1) / 2)
        a = [("li1", i) for i, p in enumerate(li) if p.contain(c)]
        b = [("met1", i) for i, p in enumerate(m1) if p.contain(c)]
        for x in a + b:
            parent[find(x)] = find((a + b)[0])
    return {k: find(k) for k in list(parent)}


def gate_area(cell: C.Cell, pin: str) -> float:
    """Sum of w*l of devices whose gate is PIN, from the CDL (um^2)."""
    total = 0.0
    for line in cell.cdl.read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and f[2] == pin:
            kv = dict(t.split("=") for t in f if "=" in t)
            total += float(kv["w"]) * float(kv["l"])
    return total


def diff_area(cell: C.Cell, pin: str) -> float:
    """Sum of drain/source areas on PIN from the Magic extraction (um^2)."""
    sp = C.BUILD / "lvs" / cell.name / f"{cell.full}.spice"
    if not sp.is_file():
        return 0.0
    total = 0.0
    for line in sp.read_text().splitlines():
        f = line.split()
        if f and f[0][0] == "X" and len(f) > 5:
            kv = dict(t.split("=") for t in f if "=" in t)
            if f[1] == pin:
                total += float(kv.get("ad", 0))
            if f[3] == pin:
                total += float(kv.get("as", 0))
    return total


def macro(cell: C.Cell, gds: Path | None = None) -> list[str]:
    """The MACRO of one cell, read from its GDS (build/gds unless `gds` names another copy)."""
    gds = gds or GDS_DIR / f"{cell.full}.gds"
    if not gds.is_file():
        raise C.CellError(f"{gds}: missing; run 'make gds' first")
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell.full)
    W = round(cell.sites * T.SITE_WIDTH, 3)
    H = T.ROW_HEIGHT
    L = [f"MACRO {cell.full}",
         f"  CLASS {CLASS.get(cell.kind, 'CORE')} ;",
         f"  FOREIGN {cell.full} ;", "  ORIGIN 0 0 ;",
         f"  SIZE {_f(W)} BY {_f(H)} ;", "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    li = _merged(top, "li1")
    labels = _labels(top, "li1.label") | _labels(top, "li1.pin")
    m1 = _merged(top, "met1")
    net_of = _connectivity(top, li, m1)
    used: set[int] = set()
    m1_used: set[int] = set()
    for pin in cell.pins:
        pts = labels.get(pin.name)
        if not pts:
            raise C.CellError(f"{gds}: no li1 label for pin {pin.name}")
        seed = [i for i, p in enumerate(li) if any(p.contain(pt) for pt in pts)]
        if not seed:
            raise C.CellError(f"{gds}: label {pin.name} is not on li1")
        net = net_of[("li1", seed[0])]
        shapes = [i for i in range(len(li)) if net_of[("li1", i)] == net]
        m1_shapes = [i for i in range(len(m1)) if net_of[("met1", i)] == net]
        used.update(shapes)
        m1_used.update(m1_shapes)
        L += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction.upper()} ;", "    USE SIGNAL ;"]
        if pin.direction == "input":
            L.append(f"    ANTENNAGATEAREA {gate_area(cell, pin.name):.4f} ;")
        else:
            da = diff_area(cell, pin.name)
            if da:
                L.append(f"    ANTENNADIFFAREA {da:.4f} ;")
        L.append("    PORT")
        for i in shapes:
            L += _shape(li[i], "li1", "      ")
        for i in m1_shapes:
            L += _shape(m1[i], "met1", "      ")
        L += ["    END", f"  END {pin.name}"]
    hm = T.RAIL_MET1_WIDTH / 2
    rails = {"VPWR": (0, H - hm, W, H + hm), "VGND": (0, -hm, W, hm),
             "VPB": (-T.NWELL_EXT, T.NWELL_Y0, W + T.NWELL_EXT, H + T.NWELL_EXT),
             "VNB": (0, 0, W, T.NWELL_Y0)}
    m2 = _merged(top, "met2")
    m2_labels = _labels(top, "met2.label") | _labels(top, "met2.pin")
    m2_used: set[int] = set()
    for name in sorted(cell.supplies):
        use, layer = POWER[name]
        if name == "VDDL":
            pts = m2_labels.get("VDDL", [])
            shapes = [i for i, p in enumerate(m2) if any(p.contain(pt) for pt in pts)]
            if not shapes:
                raise C.CellError(f"{gds}: no met2 shape labelled VDDL")
            m2_used.update(shapes)
            L += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
            for i in shapes:
                L += _shape(m2[i], "met2", "      ")
            L += ["    END", f"  END {name}"]
            continue
        x0, y0, x1, y1 = rails[name]
        L += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT",
              f"      LAYER {layer} ;", f"        RECT {_f(x0)} {_f(y0)} {_f(x1)} {_f(y1)} ;",
              "    END", f"  END {name}"]
    obs = []
    for i, p in enumerate(li):      # li1 rails stay in OBS, as the kit's LEF has them
        if i not in used:
            obs += _shape(p, "li1", "    ")
    for i, p in enumerate(m1):
        if i in m1_used:
            continue
        (bx0, by0), (bx1, by1) = p.bounding_box()
        if abs(by1 - by0 - T.RAIL_MET1_WIDTH) < 1e-6 and abs(bx1 - bx0 - W) < 1e-6:
            continue
        obs += _shape(p, "met1", "    ")
    for i, p in enumerate(m2):
        if i not in m2_used:
            obs += _shape(p, "met2", "    ")
    # every mcon cut, pins included (as the kit's LEF does): without them the detailed router
    # may drop its own mcon within mcon.2 (0.19 um) of a cell's cut (seen on lsnand2_1 in the
    # block: Magic mcon.2, KLayout ct.2)
    l, d = T.GDS["mcon"]
    cuts = sorted(tuple(map(tuple, q.bounding_box())) for q in top.get_polygons(layer=l, datatype=d))
    if cuts:
        obs.append("    LAYER mcon ;")
        obs += [f"      RECT {_f(x0)} {_f(y0)} {_f(x1)} {_f(y1)} ;" for (x0, y0), (x1, y1) in cuts]
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L.append(f"END {cell.full}")
    return L


def library_lef(cell_list: list[C.Cell]) -> str:
    L = ["# alder_sc standard cells: generated by alder/lef.py from build/gds; do not edit.",
         "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"SITE {T.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
         f"  SIZE {_f(T.SITE_WIDTH)} BY {_f(T.ROW_HEIGHT)} ;", f"END {T.SITE_NAME}", ""]
    for c in cell_list:
        L += macro(c) + [""]
    L.append("END LIBRARY")
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Write lef/alder_sc.lef from the cell GDS.")
    ap.add_argument("--out", type=Path, default=LEF_OUT)
    a = ap.parse_args(argv)
    try:
        text = library_lef(C.layout_cells())
    except C.CellError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    write_atomic(a.out, text)
    print(f"lef  {a.out.relative_to(C.ROOT) if a.out.is_relative_to(C.ROOT) else a.out}: "
          f"{len(C.layout_cells())} macros")
    return 0


if __name__ == "__main__":
    sys.exit(main())
