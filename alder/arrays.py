"""Placement contexts built from the post-processed cell GDS with gdstk references.

context:  tap_1 | cell | tap_1, the context a cell is used in (sign-off DRC).
abutment: every cell in one row, the same row mirrored (MY), and a row flipped
          (MX) above sharing the VPWR rail, with taps at both row ends.
pair:     tap_1 | a | b | tap_1 for one ordered pair (make abut-all).
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from . import cells as C
from .gds import GDS_DIR, T


def _load(lib: gdstk.Library, names: list[str], cache: dict, gds_dir: Path = GDS_DIR) -> None:
    for n in names:
        if n in cache:
            continue
        own = gds_dir / f"{C.PREFIX}{n}.gds"
        src = gdstk.read_gds(str(own if own.is_file() else GDS_DIR / f"{C.PREFIX}{n}.gds"))
        for c in src.cells:
            if c.name not in {x.name for x in lib.cells}:
                lib.add(c)
        cache[n] = next(c for c in lib.cells if c.name == C.PREFIX + n)


def _width(name: str) -> float:
    return round(C.load_cell(name).sites * T.SITE_WIDTH, 3)


def row(lib: gdstk.Library, top: gdstk.Cell, names: list[str], y: float, flip_x: bool,
        mirror_y: bool, cache: dict, gds_dir: Path = GDS_DIR) -> float:
    """Place names left to right at row origin y; MX flips about the row's own axis."""
    _load(lib, names, cache, gds_dir)
    x = 0.0
    H = T.ROW_HEIGHT
    for n in names:
        w = _width(n)
        # gdstk: x_reflection mirrors about the x axis (MX); MY = MX + rotation 180.
        if flip_x and mirror_y:          # R180
            ref = gdstk.Reference(cache[n], (x + w, y + H), rotation=3.141592653589793)
        elif flip_x:                     # MX
            ref = gdstk.Reference(cache[n], (x, y + H), x_reflection=True)
        elif mirror_y:                   # MY
            ref = gdstk.Reference(cache[n], (x + w, y), rotation=3.141592653589793, x_reflection=True)
        else:
            ref = gdstk.Reference(cache[n], (x, y))
        top.add(ref)
        x = round(x + w, 3)
    return x


def write(top_name: str, rows: list[tuple[list[str], float, bool, bool]], dest: Path,
          gds_dir: Path = GDS_DIR) -> Path:
    """Write a placement; cells are taken from gds_dir first, then build/gds."""
    lib = gdstk.Library(name=T.LIB_NAME, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(top_name)
    cache: dict = {}
    for names, y, fx, my in rows:
        row(lib, top, names, y, fx, my, cache, gds_dir)
    lib.add(top)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp")
    lib.write_gds(str(tmp))
    tmp.replace(dest)
    return dest


def context(name: str, dest_dir: Path, gds_dir: Path = GDS_DIR) -> Path:
    return write(f"ctx_{name}", [(["tap_1", name, "tap_1"], 0.0, False, False)],
                 dest_dir / f"ctx_{name}.gds", gds_dir)


def with_taps(names: list[str]) -> list[str]:
    """tap_1 at both ends and wherever the run since the last tap would pass
    2 x TAP_DISTANCE (the placer's rule), so LU.2/LU.3 hold along the row."""
    row, run = ["tap_1"], 0.0
    for n in names:
        w = _width(n)
        if run + w > 2 * T.TAP_DISTANCE:
            row.append("tap_1")
            run = 0.0
        row.append(n)
        run += w
    return row + ["tap_1"]


def abutment(names: list[str], dest_dir: Path, gds_dir: Path = GDS_DIR) -> Path:
    """Every cell in a row, the row MX-flipped above it, and a reversed MY row on top;
    cells are taken from gds_dir first, then build/gds (as in write)."""
    H = T.ROW_HEIGHT
    body = with_taps(names)
    return write("abut_all", [(body, 0.0, False, False),
                              (body, H, True, False),
                              (list(reversed(body)), 2 * H, False, True)],
                 dest_dir / "abut_all.gds", gds_dir)


def pair(a: str, b: str, dest_dir: Path) -> Path:
    return write(f"pair_{a}__{b}", [(["tap_1", a, b, "tap_1"], 0.0, False, False)],
                 dest_dir / f"pair_{a}__{b}.gds")
