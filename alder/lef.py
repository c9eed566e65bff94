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
    """The layer's shapes merged into connected pieces. Magic writes a shape as rectangles that
    only abut, and a plain union left a 0.17 x 0.065 li1 tab abutting a pin's lane (lsdcvs_1 A) as
    a separate piece (dropped from the pin): merge grown by 1 nm, then shrink back."""
    l, d = T.GDS[key]
    polys = [p for p in cell.get_polygons(layer=l, datatype=d)]
    if not polys:
        return []
    grown = gdstk.offset(polys, 0.001, join="miter", use_union=True)
    return gdstk.offset(grown, -0.001, join="miter", layer=l, datatype=d)


def _labels(cell: gdstk.Cell, key: str) -> dict[str, list[tuple[float, float]]]:
    l, d = T.GDS[key]
    out: dict[str, list] = {}
    for lab in cell.get_labels(layer=l, texttype=d):
        out.setdefault(lab.text, []).append(tuple(lab.origin))
    return out


def union_nets(nodes, links) -> dict:
    """Net of every node: nodes named together in one link (e.g. the shapes a cut touches)
    share a net. Returns {node: its net's representative node}."""
    parent = {n: n for n in nodes}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for link in links:
        for e in link[1:]:
            parent[find(e)] = find(link[0])
    return {n: find(n) for n in parent}


def _cut_links(top: gdstk.Cell, cut: str, shapes: dict[str, list]) -> list[list]:
    """For every polygon of cut layer `cut`: the (layer, index) shapes of `shapes` under its centre."""
    l, d = T.GDS[cut]
    links = []
    for q in top.get_polygons(layer=l, datatype=d):
        (x0, y0), (x1, y1) = q.bounding_box()
        c = ((x0 + x1) / 2, (y0 + y1) / 2)
        links.append([(k, j) for k, polys in shapes.items() for j, p in enumerate(polys) if p.contain(c)])
    return links


def _connectivity(top: gdstk.Cell, li: list, m1: list) -> dict:
    """Net id of every merged li1 and met1 polygon, joined through mcons."""
    nodes = [("li1", i) for i in range(len(li))] + [("met1", i) for i in range(len(m1))]
    return union_nets(nodes, _cut_links(top, "mcon", {"li1": li, "met1": m1}))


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


# ---- the LEF check: every pin's PORT shapes on its own layout shapes ---------------------
# Independent of the writer above: it reads the LEF text back, rebuilds the nets of the GDS
# (li1, met1, met2 joined by mcon and via cuts; nets named by their labels) and asks, for every
# PORT shape on li1/met1/met2/nwell, whether it lies on the same layer's shapes of its own net.
# pwell (VNB) has no drawn layer and is not checked.

CHECKED_LAYERS = ("li1", "met1", "met2", "nwell")
_CUT_LAYERS = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}
_AREA_TOL = 1e-6                 # um^2: less than one 1 nm x 1 nm database square


def parse_macros(lef_text: str) -> dict[str, dict]:
    """{macro: {"size": (w, h) | None, "pins": {pin: {"use", "direction", "shapes": [(layer, pts)]}}}}
    from LEF text (OBS and everything outside MACROs ignored)."""
    toks = re.sub(r"#[^\n]*", "", lef_text).replace(";", " ; ").split()
    n = len(toks)
    macros: dict[str, dict] = {}
    macro = pin = None
    obs = False
    layer = None
    i = 0

    def statement(j: int) -> tuple[list[str], int]:
        k = j
        while k < n and toks[k] != ";":
            k += 1
        return toks[j:k], k + 1

    while i < n:
        t = toks[i]
        if macro is None:
            if t == "MACRO" and i + 1 < n:
                macro = toks[i + 1]
                macros[macro] = {"size": None, "pins": {}}
                i += 2
            else:
                i += 1
            continue
        nxt = toks[i + 1] if i + 1 < n else ""
        if t == "END":
            if pin is not None and nxt == pin:
                pin, layer, i = None, None, i + 2
            elif pin is None and not obs and nxt == macro:
                macro, i = None, i + 2
            else:                                   # END of PORT or OBS
                obs = obs and pin is not None
                layer, i = None, i + 1
            continue
        if pin is None and not obs:
            if t == "PIN":
                pin = nxt
                macros[macro]["pins"][pin] = {"use": "SIGNAL", "direction": "", "shapes": []}
                i += 2
            elif t == "OBS":
                obs, i = True, i + 1
            else:
                words, i = statement(i)
                if words[:1] == ["SIZE"] and len(words) == 4:
                    macros[macro]["size"] = (float(words[1]), float(words[3]))
            continue
        if t == "PORT":
            i += 1
            continue
        words, i = statement(i)
        if obs or not words:
            continue
        p = macros[macro]["pins"][pin]
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("USE", "DIRECTION"):
            p[words[0].lower()] = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            v = [float(w) for w in (words[3:] if words[1] == "MASK" else words[1:])]
            if words[0] == "RECT":
                x0, x1 = sorted(v[0::2][:2]); y0, y1 = sorted(v[1::2][:2])
                pts = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
            else:
                pts = list(zip(v[0::2], v[1::2]))
            p["shapes"].append((layer, pts))
    return macros


def _on(poly: gdstk.Polygon, pt: tuple[float, float]) -> bool:
    """pt inside poly or on its boundary (a label drawn on an edge still marks the shape)."""
    x, y = pt
    e = 0.001
    return any(poly.contain(q) for q in ((x, y), (x + e, y), (x - e, y), (x, y + e), (x, y - e)))


def layout_nets(gds: Path, top_name: str) -> dict[str, dict[str, list[gdstk.Polygon]]]:
    """{label text: {layer: [merged polygons of the labelled net]}} for li1, met1, met2 (joined
    through mcon and via cuts) and nwell (each n-well polygon its own net)."""
    lib = gdstk.read_gds(str(gds))
    top = next((c for c in lib.cells if c.name == top_name), None)
    if top is None:
        raise C.CellError(f"{gds}: no cell {top_name}")
    shapes = {k: _merged(top, k) for k in CHECKED_LAYERS}
    links = [lk for cut, (lo, hi) in _CUT_LAYERS.items()
             for lk in _cut_links(top, cut, {lo: shapes[lo], hi: shapes[hi]})]
    net = union_nets([(k, j) for k, polys in shapes.items() for j in range(len(polys))], links)
    label_layers = {"li1": ("li1.label", "li1.pin"), "met1": ("met1.label", "met1.pin"),
                    "met2": ("met2.label", "met2.pin"), "nwell": ("nwell.label", "nwell.pin")}
    nets: dict[str, set] = {}
    for k, keys in label_layers.items():
        for key in keys:
            l, d = T.GDS[key]
            for lab in top.get_labels(layer=l, texttype=d):
                for j, p in enumerate(shapes[k]):
                    if _on(p, tuple(lab.origin)):
                        nets.setdefault(lab.text, set()).add(net[(k, j)])
    out: dict[str, dict[str, list[gdstk.Polygon]]] = {}
    for text, roots in nets.items():
        out[text] = {k: [p for j, p in enumerate(polys) if net[(k, j)] in roots]
                     for k, polys in shapes.items()}
    return out


def _fmt(layer: str, pts: list) -> str:
    return f"{layer} " + " ".join(f"{_f(x)} {_f(y)}" for x, y in pts)


def check_pins(lef_text: str, gds_dir: Path = GDS_DIR, expect: list[str] | None = None) -> list[str]:
    """Problems of the LEF's pins against the cell GDS in gds_dir (empty list: the LEF passes).

    For every MACRO: its cell is described (cell.toml) and laid out (gds_dir/<macro>.gds); every
    pin of cell.toml (signal pins and supplies) and every label of the GDS has a LEF PIN, and every
    LEF PIN is a pin of cell.toml; signal pins are USE SIGNAL with cell.toml's direction; every
    PORT shape on li1, met1, met2 or nwell lies on the GDS shapes of that layer carrying the pin's
    label (its net, through mcon and via cuts). expect: macro names that must be present."""
    problems: list[str] = []
    macros = parse_macros(lef_text)
    for name in expect or []:
        if name not in macros:
            problems.append(f"MACRO {name}: missing from the LEF")
    for mname, m in macros.items():
        pins = m["pins"]
        if not mname.startswith(C.PREFIX):
            problems.append(f"MACRO {mname}: not an {T.LIB_NAME} cell name")
            continue
        try:
            cell = C.load_cell(mname[len(C.PREFIX):])
        except C.CellError as e:
            problems.append(f"MACRO {mname}: {e}")
            continue
        gds = gds_dir / f"{mname}.gds"
        if not gds.is_file():
            problems.append(f"MACRO {mname}: no layout {gds}")
            continue
        W = round(cell.sites * T.SITE_WIDTH, 3)
        if m["size"] is None or any(abs(a - b) > 1e-6 for a, b in zip(m["size"], (W, T.ROW_HEIGHT))):
            problems.append(f"MACRO {mname}: SIZE {m['size']} is not {W} x {T.ROW_HEIGHT}")
        nets = layout_nets(gds, mname)
        signal = {p.name: p.direction for p in cell.pins}
        wanted = list(signal) + list(cell.supplies)
        lib = gdstk.read_gds(str(gds))
        top = next(c for c in lib.cells if c.name == mname)
        labels = sorted({lab.text for lab in top.labels})
        for p in wanted:
            if p not in pins:
                problems.append(f"MACRO {mname} PIN {p}: pin of cell.toml missing from the LEF")
        for p in labels:
            if p not in pins and p not in wanted:
                problems.append(f"MACRO {mname} PIN {p}: GDS label without a LEF pin")
        for pname, pin in pins.items():
            where = f"MACRO {mname} PIN {pname}"
            if pname not in wanted:
                problems.append(f"{where}: not a pin of {cell.folder / 'cell.toml'}")
            if pname in signal:
                if pin["use"] != "SIGNAL":
                    problems.append(f"{where}: USE {pin['use']}, not SIGNAL")
                if pin["direction"] != signal[pname].upper():
                    problems.append(f"{where}: DIRECTION {pin['direction']}, cell.toml says {signal[pname]}")
            if not pin["shapes"]:
                problems.append(f"{where}: no PORT shape")
            for layer, pts in pin["shapes"]:
                if layer not in CHECKED_LAYERS:
                    continue
                own = nets.get(pname, {}).get(layer, [])
                if not own:
                    problems.append(f"{where}: {layer} port but no {layer} shape carries the label "
                                    f"{pname} in {gds.name}")
                    continue
                off = gdstk.boolean(gdstk.Polygon(pts), own, "not")
                area = sum(q.area() for q in off)
                if area > _AREA_TOL:
                    others = sorted(o for o, by in nets.items() if o != pname and by.get(layer)
                                    and gdstk.boolean(off, by[layer], "and"))
                    on = f"; it overlaps net {', '.join(others)}" if others else ""
                    problems.append(f"{where}: {_fmt(layer, pts)} is not on its layout shape "
                                    f"({area:.4f} um^2 outside the {pname} net's {layer}{on})")
    return problems


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Write lef/alder_sc.lef from the cell GDS.")
    ap.add_argument("--out", type=Path, default=LEF_OUT)
    a = ap.parse_args(argv)
    try:
        text = library_lef(C.layout_cells())
    except C.CellError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    problems = check_pins(text, expect=[c.full for c in C.layout_cells()])
    if problems:     # the LEF check: every pin on its layout shape; nothing is written
        for p in problems:
            print(f"error: {a.out}: {p}", file=sys.stderr)
        return 1
    write_atomic(a.out, text)
    print(f"lef  {a.out.relative_to(C.ROOT) if a.out.is_relative_to(C.ROOT) else a.out}: "
          f"{len(C.layout_cells())} macros")
    return 0


if __name__ == "__main__":
    sys.exit(main())
