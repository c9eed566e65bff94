"""Kit-copy screen (issue 36; the CI check issue 1 names): a KLayout XOR of diffusion, poly and
first metal finds no library cell equal to a kit cell.

    python -m alder.kitxor [GDS ...] [--report FILE] [--quiet]

GDS: layouts whose cells named alder_sc__* are checked (default: the library, build/gds/
alder_sc.gds, which must then hold every laid-out cell of cells/*/cell.toml).  The kit's cells are
read in place, never copied: sky130_fd_sc_hd from the PDK's GDS ($PDK_ROOT) and sky130_fd_sc_hs from
the ORFS sky130hs platform's GDS ($FLOW_HOME).  Exit 0 when no cell is equal to a kit cell, 1 when
one is (one line per such cell, naming the GDS, the cell and the kit cell), 2 on bad input (one line
naming the file and the problem).

The measure (issue 1's, issue 36's): d = area(A xor B) / area(A or B), summed over diff 65/20,
poly 66/20 and met1 68/20, each layer merged on its own.  A is our cell, flattened; B a kit cell,
flattened, turned to R0, MX, MY and R180 and moved so that its bounding box's lower-left corner lies
on ours.  Two bounding boxes are tried, each cell's own: that of the three layers, and that of its
devices (diff and poly), so that a copy whose rails were redrawn or whose frame was widened still
lines up.  B ranges over every kit cell of the same width (the placement boundary, 235/4 or 236/0,
else the met1 rails' extent), and over every kit cell whose devices' bounding box has the same size
as ours.  The smallest d over all of these is the cell's distance to the kit; d_dev is the same
over diff and poly alone (a copy whose met1 was rerouted keeps d_dev = 0).

Verdicts, by what the cell holds on the three layers:
- device cells (any diff or poly): equal to a kit cell when d <= LIMIT or d_dev <= LIMIT.  LIMIT
  (0.10) lies above the kit's own distinct cells drawn over the same devices (hs inv_4 / nand2_2
  0.035, inv_2 / nor2_1 0.056, nand2_1 / inv_2 0.063, a21oi_1 / nor3_1 0.070: they differ in li1
  and contacts, which the three layers do not see) and at half the library's nearest landed cell
  (inv_4, 0.2012 from hs inv_4).  A cell that close to a kit cell has that cell's diffusion and
  poly: traced, if not copied.
- rail-only cells (no diff, no poly): the three layers hold the row's two met1 rails, and every
  rail-only cell of a row is alike there (hs fill_1, tap_1 and tapvpwrvgnd_1 are 0 from each
  other; our fill_1/2/4 and tap_1 are 0.0204 from hs fill_1/2/4: rails 0.48 against hs's 0.49).
  So d cannot name a copy and is reported, not judged.  What is judged instead:
  - the cell's other drawn layers: every shape of diff, tap 65/44, poly, licon 66/44, li1 67/20,
    mcon 67/44 and met1 outside the two rail bands (the y-extent of each cell's own met1 rails) is
    compared the same way, with the same LIMIT (tap_1: its tap diffusion, contacts and li1);
  - a cell with nothing outside its rail bands (fill_1/2/4) holds the row template alone: it
    passes only if it is on the library's template (tech/template.py): a frame of whole sites
    (SITE_WIDTH) one ROW_HEIGHT high, and met1 exactly the rails, RAIL_MET1_WIDTH centred on its
    bottom and top edges across its width.  Any other rails (a kit fill's: hs 0.49 wide, hd on a
    2.72 um row) are judged by d like a device cell's.
"""
from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cells as C
from .tools import SKY130A, write_atomic

sys.path.insert(0, str(C.ROOT / "tech"))
import template as T  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KITS: dict[str, Path] = {
    "sky130_fd_sc_hd": SKY130A / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    "sky130_fd_sc_hs": FLOW_HOME / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds",
}
LIBRARY_GDS = C.BUILD / "gds" / f"{T.LIB_NAME}.gds"

LIMIT = 0.10                       # d or d_dev at or below: equal to a kit cell
LAYERS = {"diff": T.GDS["diff"], "poly": T.GDS["poly"], "met1": T.GDS["met1"]}
DEVICE = ("diff", "poly")
CORE = {"diff": T.GDS["diff"], "tap": T.GDS["tap"], "poly": T.GDS["poly"], "licon": T.GDS["licon1"],
        "li1": T.GDS["li1"], "mcon": T.GDS["mcon"], "met1": T.GDS["met1"]}
BOUNDARY = (T.GDS["prBoundary"], (236, 0))    # ours; the kit's (hd fill and tap cells have neither)
ORIENTATIONS = (("R0", db.Trans.R0), ("MX", db.Trans.M0), ("MY", db.Trans.M90), ("R180", db.Trans.R180))
NM = 0.001                         # every region is brought to a 1 nm database unit


class KitXorError(Exception):
    """Bad input; the message names the file and the problem."""


@dataclass
class Geometry:
    """One cell, flattened, in nm: the three layers, the core layers outside its rail bands, its frame."""
    name: str
    source: str                    # kit name, or the GDS path for our cells
    frame: db.Box                  # placement boundary (or the rails' extent)
    layers: dict[str, db.Region]
    core: dict[str, db.Region]

    @property
    def width(self) -> int:
        return self.frame.width()

    @property
    def has_devices(self) -> bool:
        return any(not self.layers[n].is_empty() for n in DEVICE)

    @property
    def device_size(self) -> tuple[int, int] | None:
        b = _bbox(self.layers, DEVICE)
        return None if b.empty() else (b.width(), b.height())

    @property
    def has_core(self) -> bool:
        return any(not r.is_empty() for r in self.core.values())


@dataclass
class Match:
    d: float
    kit_cell: str
    orientation: str
    aligned_by: str


@dataclass
class Result:
    cell: str
    gds: str
    kind: str                      # device | rail-only | template
    width_um: float
    candidates: dict[str, int] = field(default_factory=dict)
    nearest: Match | None = None           # by d (three layers)
    nearest_dev: Match | None = None       # by d_dev (diff and poly)
    nearest_core: Match | None = None      # rail-only cells: the layers outside the rail bands
    template_rails: bool | None = None     # rail-only cells with no core: met1 == template rails
    equal_to: Match | None = None          # the verdict: set when the cell is equal to a kit cell
    why: str = ""


# ---- reading --------------------------------------------------------------------------------

def read_layout(path: Path) -> db.Layout:
    if not path.is_file():
        raise KitXorError(f"{path}: no such GDS file")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise KitXorError(f"{path}: not a readable GDS file ({str(exc).splitlines()[0]})") from None
    return ly


def _region(ly: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    li = ly.find_layer(*layer)
    r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
    if abs(ly.dbu - NM) > 1e-12:
        r = r.transformed(db.ICplxTrans(ly.dbu / NM))
    r.merge()
    return r


def _frame(ly: db.Layout, cell: db.Cell, layers: dict[str, db.Region]) -> db.Box | None:
    """The placement boundary in nm; without one, the met1 rails' extent (x) and centre lines (y);
    without met1, the bounding box of the other layers; None for a cell with none of them."""
    for layer in BOUNDARY:
        r = _region(ly, cell, layer)
        if not r.is_empty():
            return r.bbox()
    met1 = layers["met1"]
    if met1.is_empty():
        b = db.Box()
        for r in layers.values():
            b += r.bbox()
        return None if b.empty() else b
    b = met1.bbox()
    full = [p.bbox() for p in met1.each() if p.bbox().left == b.left and p.bbox().right == b.right]
    if len(full) < 2:
        return db.Box(b.left, b.bottom, b.right, b.top)
    lo = min(full, key=lambda x: x.bottom)
    hi = max(full, key=lambda x: x.top)
    return db.Box(b.left, lo.center().y, b.right, hi.center().y)


def rail_bands(met1: db.Region, frame: db.Box) -> db.Region:
    """The y-extent of the met1 shapes on the frame's bottom and top edges, across everything."""
    bands = db.Region()
    far = 10 ** 9
    for y in (frame.bottom, frame.top):
        rails = met1.interacting(db.Region(db.Box(frame.left, y - 1, frame.right, y + 1)))
        if not rails.is_empty():
            b = rails.bbox()
            bands.insert(db.Box(-far, b.bottom, far, b.top))
    return bands


def geometry(ly: db.Layout, cell: db.Cell, source: str, where: Path) -> Geometry:
    layers = {n: _region(ly, cell, l) for n, l in LAYERS.items()}
    frame = _frame(ly, cell, layers)
    if frame is None:
        raise KitXorError(f"{where}: cell {cell.name} has nothing on diff, poly or met1 and no boundary "
                          "(235/4, 236/0)")
    bands = rail_bands(layers["met1"], frame)
    core = {n: _region(ly, cell, l) - bands for n, l in CORE.items()}
    return Geometry(cell.name, source, frame, layers, core)


def read_kits(kits: dict[str, Path] = KITS) -> list[Geometry]:
    out = []
    for kit, path in kits.items():
        ly = read_layout(path)
        cells = [c for c in ly.each_cell() if c.name.startswith("sky130_")]
        if not cells:
            raise KitXorError(f"{path}: no cell of {kit} in it")
        out += [geometry(ly, c, kit, path) for c in cells]
    return out


def read_ours(path: Path) -> list[Geometry]:
    ly = read_layout(path)
    cells = sorted((c for c in ly.each_cell() if c.name.startswith(T.CELL_PREFIX)), key=lambda c: c.name)
    if not cells:
        raise KitXorError(f"{path}: no cell named {T.CELL_PREFIX}* in it (0 cells to check)")
    return [geometry(ly, c, str(path), path) for c in cells]


# ---- measuring ------------------------------------------------------------------------------

def _bbox(regions: dict[str, db.Region], names) -> db.Box:
    b = db.Box()
    for n in names:
        b += regions[n].bbox()
    return b


def xor_ratio(a: dict[str, db.Region], b: dict[str, db.Region], names) -> float:
    """area(a xor b) / area(a or b) summed over the layers names (1.0 when one side is empty)."""
    x = o = 0
    for n in names:
        x += (a[n] ^ b[n]).area()
        o += (a[n] + b[n]).merged().area()
    return x / o if o else 0.0


def placements(a: dict[str, db.Region], b: dict[str, db.Region], align_sets):
    """b turned to each orientation and moved onto a by the lower-left corner of each alignment set's
    bounding box: (orientation, alignment name, moved regions)."""
    for oname, o in ORIENTATIONS:
        turned = {n: r.transformed(db.Trans(o, 0, 0)) for n, r in b.items()}
        for aname, names in align_sets:
            ba, bb = _bbox(a, names), _bbox(turned, names)
            if ba.empty() or bb.empty():
                continue
            dx, dy = ba.left - bb.left, ba.bottom - bb.bottom
            yield oname, aname, {n: r.moved(dx, dy) for n, r in turned.items()}


def _better(m: Match | None, d: float, kit: str, o: str, a: str) -> Match:
    return Match(d, kit, o, a) if m is None or d < m.d - 1e-12 else m


def template_rails(frame: db.Box) -> db.Region:
    """The library's met1 rails for a cell whose frame starts at frame's lower-left corner and spans
    its width: RAIL_MET1_WIDTH centred on the bottom edge and on the edge one ROW_HEIGHT above."""
    h = round(T.RAIL_MET1_WIDTH / 2 / NM)
    top = frame.bottom + round(T.ROW_HEIGHT / NM)
    r = db.Region()
    for y in (frame.bottom, top):
        r.insert(db.Box(frame.left, y - h, frame.right, y + h))
    return r


def on_template(g: Geometry) -> bool:
    """g's frame is a whole number of sites one row high and its met1 is the template's rails."""
    site, row = round(T.SITE_WIDTH / NM), round(T.ROW_HEIGHT / NM)
    return (g.frame.width() % site == 0 and g.frame.height() == row
            and (g.layers["met1"] ^ template_rails(g.frame)).is_empty())


def check_cell(g: Geometry, kit: list[Geometry]) -> Result:
    kind = "device" if g.has_devices else ("rail-only" if g.has_core else "template")
    res = Result(g.name, g.source, kind, round(g.width * NM, 3))
    size = g.device_size
    cands = [k for k in kit if k.width == g.width or (size is not None and k.device_size == size)]
    for k in cands:
        res.candidates[k.source] = res.candidates.get(k.source, 0) + 1
    sets = [("three layers", tuple(LAYERS))] + ([("devices", DEVICE)] if g.has_devices else [])
    for k in cands:
        for o, a, moved in placements(g.layers, k.layers, sets):
            res.nearest = _better(res.nearest, xor_ratio(g.layers, moved, LAYERS), k.name, o, a)
            if g.has_devices:
                res.nearest_dev = _better(res.nearest_dev, xor_ratio(g.layers, moved, DEVICE), k.name, o, a)
    if kind == "device":
        for m, what in ((res.nearest, "d"), (res.nearest_dev, "d_dev")):
            if m is not None and m.d <= LIMIT and res.equal_to is None:
                res.equal_to, res.why = m, f"{what} {m.d:.4f} <= {LIMIT}"
        return res
    if kind == "rail-only":
        for k in cands:
            if not k.has_core:
                res.nearest_core = _better(res.nearest_core, 1.0, k.name, "-", "-")
                continue
            for o, a, moved in placements(g.core, k.core, [("core", tuple(CORE))]):
                res.nearest_core = _better(res.nearest_core, xor_ratio(g.core, moved, CORE), k.name, o, a)
        m = res.nearest_core
        if m is not None and m.d <= LIMIT:
            res.equal_to, res.why = m, f"outside the rails d_core {m.d:.4f} <= {LIMIT}"
        return res
    res.template_rails = on_template(g)
    if not res.template_rails and res.nearest is not None and res.nearest.d <= LIMIT:
        res.equal_to, res.why = res.nearest, (f"rails only, not the template's, d {res.nearest.d:.4f} "
                                              f"<= {LIMIT}")
    return res


def check(gds_files: list[Path], kits: dict[str, Path] = KITS) -> tuple[list[Result], dict[str, int]]:
    """Every alder_sc__ cell of gds_files against every cell of the kits; and the kit cells read, per kit."""
    kit = read_kits(kits)
    out = []
    for path in gds_files:
        out += [check_cell(g, kit) for g in read_ours(path)]
    counts = {k: sum(1 for g in kit if g.source == k) for k in kits}
    return out, counts


# ---- report ---------------------------------------------------------------------------------

def _m(m: Match | None) -> str:
    return "-" if m is None else f"{m.d:.4f} {m.kit_cell} {m.orientation}"


def _shown(path: Path) -> str:
    """A kit path as the report shows it: under $PDK_ROOT or $FLOW_HOME, not this machine's folders."""
    for var, root in (("$PDK_ROOT", SKY130A.parent), ("$FLOW_HOME", FLOW_HOME)):
        if path.is_relative_to(root):
            return f"{var}/{path.relative_to(root)}"
    return str(path)


def report(results: list[Result], kits: dict[str, Path], kit_counts: dict[str, int]) -> str:
    lines = [
        "# Library cells against the kit's cells (KLayout XOR)",
        "",
        "Written by `python -m alder.kitxor` (`make kitxor`); tests/test_kitxor.py regenerates it and",
        "compares. The measure, the alignment, the candidates and the verdicts: alder/kitxor.py's",
        f"docstring. d = area(xor) / area(or) over diff 65/20, poly 66/20 and met1 68/20; d_dev over",
        f"diff and poly; equal to a kit cell at or below {LIMIT}. Kinds: device (diff or poly),",
        "rail-only (no diff, no poly: judged on its layers outside the rails, column 'outside the",
        "rails'), template (nothing outside the rails: passes only on the library's own rails).",
        "hd's site is 0.46 um and ours 0.48, so their widths meet only at multiples of 11.04 um:",
        "here hd cells are compared with lsdfxtp_1 alone (none has devices whose bounding box is the",
        "size of one of ours). A copied hd cell keeps its width, or its devices' box when moved into",
        "a frame of ours, and is compared (tests/test_kitxor.py). Kit cells read in place:",
        "",
    ]
    for kit, path in kits.items():
        lines.append(f"- {kit}: {kit_counts.get(kit, 0)} cells from {_shown(path)}")
    lines += ["", "| cell | kind | width (um) | kit cells compared | nearest by d | nearest by d_dev "
              "| outside the rails | verdict |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        cand = ", ".join(f"{k.removeprefix('sky130_fd_sc_')} {n}" for k, n in sorted(r.candidates.items())) or "0"
        if r.kind == "template":
            extra = "nothing (template rails: " + ("yes" if r.template_rails else "no") + ")"
        elif r.kind == "rail-only":
            extra = _m(r.nearest_core)
        else:
            extra = "-"
        verdict = f"EQUAL to {r.equal_to.kit_cell} ({r.why})" if r.equal_to else "no kit cell"
        lines.append(f"| {r.cell} | {r.kind} | {r.width_um:.2f} | {cand} | {_m(r.nearest)} | "
                     f"{_m(r.nearest_dev)} | {extra} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="XOR of every library cell against the kit's cells.")
    ap.add_argument("gds", nargs="*", type=Path, help=f"default {LIBRARY_GDS}")
    ap.add_argument("--report", type=Path, help="write the Markdown report here")
    ap.add_argument("--quiet", action="store_true", help="print only the cells equal to a kit cell")
    a = ap.parse_args(argv)
    files = a.gds or [LIBRARY_GDS]
    try:
        results, counts = check(files)
        if not a.gds:
            missing = sorted({c.full for c in C.layout_cells()} - {r.cell for r in results})
            if missing:
                raise KitXorError(f"{LIBRARY_GDS}: laid-out cells missing from it: {' '.join(missing)}")
    except (KitXorError, C.CellError) as exc:
        print(f"alder.kitxor: {exc}", file=sys.stderr)
        return 2
    bad = [r for r in results if r.equal_to]
    for r in results:
        if r.equal_to:
            print(f"kitxor {r.gds}: {r.cell} is equal to {r.equal_to.kit_cell} "
                  f"({r.equal_to.orientation}, aligned by {r.equal_to.aligned_by}: {r.why})")
        elif not a.quiet:
            print(f"kitxor {r.cell:24s} {r.kind:9s} nearest {_m(r.nearest)}  d_dev {_m(r.nearest_dev)}"
                  + (f"  core {_m(r.nearest_core)}" if r.kind == "rail-only" else "")
                  + (f"  template rails {r.template_rails}" if r.kind == "template" else ""))
    print(f"kitxor: {len(results)} cells checked against {sum(counts.values())} kit cells "
          f"({', '.join(f'{k} {n}' for k, n in counts.items())}); {len(bad)} equal to a kit cell")
    if a.report:
        write_atomic(a.report, report(results, KITS, counts))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
