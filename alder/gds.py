"""Layout generation: run each cell's generator, post-process to the template, merge.

build/magic/<cell>/    Magic run (raw GDS straight from the Tcl source)
build/gds/<full>.gds   post-processed cell GDS (implants, boundary): what sign-off sees
build/gds/alder_sc.gds the library GDS (all cells)
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import gdstk

from . import cells as C
from .cells import ROOT
from .tools import magic, write_atomic

sys.path.insert(0, str(ROOT / "tech"))
import template as T  # noqa: E402

GDS_DIR = C.BUILD / "gds"
TEMPLATE_TCL = C.BUILD / "tech" / "template.tcl"


def write_template_tcl() -> Path:
    write_atomic(TEMPLATE_TCL, T.tcl_constants())
    return TEMPLATE_TCL


def magic_generate(cell: C.Cell) -> Path:
    """Run the cell's Magic Tcl source; return the raw GDS path."""
    if not cell.magic_tcl.is_file():
        raise C.CellError(f"{cell.magic_tcl}: Magic Tcl source missing for generator 'magic'")
    work = C.BUILD / "magic" / cell.name
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("*"):
        stale.unlink()
    script = work / "gen.tcl"
    script.write_text(
        f"source {TEMPLATE_TCL}\n"
        f"source {ROOT / 'tech/magic/alder.tcl'}\n"
        f"if {{[catch {{source {cell.magic_tcl}}} err]}} {{ puts \"ALDER-ERROR {cell.magic_tcl}: $err\"; quit -noprompt }}\n"
        "quit -noprompt\n")
    out = magic(script, work, work / "gen.log")
    if "ALDER-ERROR" in out:
        line = next(l for l in out.splitlines() if "ALDER-ERROR" in l)
        raise C.CellError(line.replace("ALDER-ERROR ", ""))
    raw = work / f"{cell.full}.gds"
    if not raw.is_file():
        raise C.CellError(f"{cell.magic_tcl}: Magic wrote no GDS (see {work / 'gen.log'})")
    return raw


def lclayout_generate(cell: C.Cell) -> Path:
    from . import lclayout_gen  # optional path, lives in its own venv
    return lclayout_gen.generate(cell.name)


def implant_rects(cell: C.Cell, width: float) -> list[tuple[str, tuple[float, float, float, float]]]:
    """Template implants, edge to edge of the cell."""
    H = T.ROW_HEIGHT
    if cell.kind == "welltap":
        return [("psdm", (0, 0, width, T.TAP_PSDM_Y1)), ("nsdm", (0, T.TAP_PSDM_Y1, width, H))]
    return [("nsdm", (0, 0, width, T.IMPLANT_SPLIT_Y)), ("psdm", (0, T.IMPLANT_SPLIT_Y, width, H))]


def check_fits(cell: C.Cell, top: gdstk.Cell, width: float, raw: Path) -> None:
    """The drawn geometry (except n-well and rails' met1, which overhang by design)
    must lie inside the cell boundary that cell.toml's `sites` declares."""
    skip = {T.GDS["nwell"], T.GDS["met1"], T.GDS["li1"], T.GDS["nsdm"], T.GDS["psdm"],
            T.GDS["prBoundary"], T.GDS["nwell.pin"], T.GDS["nwell.label"]}
    xs = [x for p in top.polygons if (p.layer, p.datatype) not in skip for x, _ in p.points]
    if xs and (min(xs) < -1e-6 or max(xs) > width + 1e-6):
        raise C.CellError(f"{cell.folder / 'cell.toml'}: sites = {cell.sites} ({width} um) but {raw.name} "
                          f"draws from x = {min(xs):.3f} to {max(xs):.3f} um")


def postprocess(cell: C.Cell, raw: Path, dest: Path) -> Path:
    """Replace generated implants with the template's and add the cell boundary."""
    lib = gdstk.read_gds(str(raw))
    tops = [c for c in lib.top_level() if c.name == cell.full]
    if not tops:
        raise C.CellError(f"{raw}: no top cell named {cell.full}")
    top = tops[0]
    width = round(cell.sites * T.SITE_WIDTH, 3)
    check_fits(cell, top, width, raw)
    drop = {T.GDS["nsdm"], T.GDS["psdm"], T.GDS["prBoundary"]}
    top.filter([drop_l for drop_l in drop], True)
    for name, (x0, y0, x1, y1) in implant_rects(cell, width):
        l, d = T.GDS[name]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))
    l, d = T.GDS["prBoundary"]
    top.add(gdstk.rectangle((0, 0), (width, T.ROW_HEIGHT), layer=l, datatype=d))
    out = gdstk.Library(name=T.LIB_NAME, unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp")
    out.write_gds(str(tmp))
    tmp.replace(dest)
    return dest


def build_cell(cell: C.Cell) -> dict:
    t0 = time.time()
    raw = magic_generate(cell) if cell.generator == "magic" else lclayout_generate(cell)
    dest = postprocess(cell, raw, GDS_DIR / f"{cell.full}.gds")
    return {"cell": cell.name, "generator": cell.generator, "seconds": round(time.time() - t0, 2),
            "gds": str(dest.relative_to(ROOT))}


def merge_library(cell_list: list[C.Cell]) -> Path:
    lib = gdstk.Library(name=T.LIB_NAME, unit=1e-6, precision=1e-9)
    seen = set()
    for cell in cell_list:
        src = gdstk.read_gds(str(GDS_DIR / f"{cell.full}.gds"))
        for c in src.cells:
            if c.name not in seen:
                lib.add(c)
                seen.add(c.name)
    dest = GDS_DIR / f"{T.LIB_NAME}.gds"
    tmp = dest.with_name(dest.name + ".tmp")
    lib.write_gds(str(tmp))
    tmp.replace(dest)
    return dest


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Generate cell GDS (build/gds/).")
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    a = ap.parse_args(argv)
    write_template_tcl()
    cl = [C.load_cell(n) for n in a.cells] if a.cells else C.layout_cells()
    import json
    rows = []
    for cell in cl:
        r = build_cell(cell)
        rows.append(r)
        print(f"gds  {cell.full:24s} {r['generator']:8s} {r['seconds']:6.2f} s")
    merge_library([c for c in C.layout_cells() if (GDS_DIR / f"{c.full}.gds").is_file()])
    times = C.BUILD / "gds" / "generation.json"
    old = json.loads(times.read_text()) if times.is_file() else {}
    old.update({r["cell"]: r for r in rows})
    write_atomic(times, json.dumps(old, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except C.CellError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
