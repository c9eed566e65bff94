"""DRC gates just past their limits (issue 11, item 2), on damaged copies built in tmp_path.

1. Spacing: a rectangle added to a copy of inv_1 beside an existing shape of the same layer,
   exactly at the rule, one manufacturing-grid step (0.005 um) under it and 0.01 um under it,
   for one front-end rule (poly.2, 0.21 um) and one metal rule (met1.2, 0.14 um). At the rule
   both tools report 0; under it both report errors, and only the rule under test: Magic
   drc(full) in tap context and KLayout sky130A_mr on the lone cell, as sign-off runs them.
2. Abutment: the abutment array (every cell, a mirrored row, an MX row, taps) built with a copy
   of inv_1 whose VPWR rail (met1, or li1) starts 0.05 um inside the cell's left edge: both tools
   report the gap to the neighbour's rail (met1.2 / li.3); the same array built with an unedited
   copy read and written the same way reports 0 in both.
The rule values come from tech/template.py (the cell-edge keep-outs are half the spacing rules)
and are checked against the numbers in the two decks, which are only read.
"""
from __future__ import annotations

import re

import gdstk
import pytest

from alder import arrays, cells, drc
from alder.gds import GDS_DIR, T
from alder.tools import KLAYOUT_DRC, SKY130A

MAGIC_TECH = SKY130A / "libs.tech/magic/sky130A.tech"

POLY_SPACE = T.POLY_SPACING     # poly.2: min. poly spacing
MET1_SPACE = T.MET1_SPACING     # met1.2 (KLayout m1.2): min. met1 spacing
LI1_SPACE = T.LI1_SPACING       # li.3: min. li1 spacing

# rule -> (template value, KLayout category, Magic's text)
RULES = {"poly.2": (POLY_SPACE, "poly.2", "(poly.2)"),
         "met1.2": (MET1_SPACE, "m1.2", "(met1.2)"),
         "li.3": (LI1_SPACE, "li.3", "(li.3)")}

CELL = "inv_1"
FULL = cells.PREFIX + CELL


def test_rule_values_match_both_decks():
    kl = KLAYOUT_DRC.read_text()
    mg = re.sub(r"\\[ \t]*\n\s*", " ", MAGIC_TECH.read_text())   # join continued lines
    for rule, (value, kcat, mtext) in RULES.items():
        k = re.search(rf"\.space\(([\d.]+)[^)]*\)\.output\(\"{re.escape(kcat)}\"", kl)
        assert k and float(k.group(1)) == value, (rule, k and k.group(0))
        m = re.search(rf"^\s*spacing\s.*?\s(\d+)\s+touching_ok\s+\"[^\"]*{re.escape(mtext)}\"", mg, re.M)
        assert m and int(m.group(1)) == round(value * 1000), (rule, m and m.group(0))


def _copy(tmp_path, name, edit):
    """cells' GDS copied into tmp_path after edit(top) (edit None: read and written unchanged)."""
    full = cells.PREFIX + name
    lib = gdstk.read_gds(str(GDS_DIR / f"{full}.gds"))
    top = next(c for c in lib.cells if c.name == full)
    if edit:
        edit(top)
    dest = tmp_path / f"{full}.gds"
    lib.write_gds(str(dest))
    return dest


def _bbox(top, key):
    l, d = T.GDS[key]
    return [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (l, d)]


# ---- 1. spacing at, and just under, the rule ---------------------------------------------

def _poly_beside_gate(space):
    """A poly bar right of inv_1's gate poly, in the mid channel (between the diffusion bands,
    NDIFF_Y1..PDIFF_Y0, so no transistor forms), `space` from the gate's right edge."""
    def edit(top):
        x_gate = max(x1 for (_, _), (x1, _) in _bbox(top, "poly"))
        x0 = T.snap(x_gate + space)
        l, d = T.GDS["poly"]
        top.add(gdstk.rectangle((x0, T.NDIFF_Y1), (T.snap(x0 + 0.2), T.PDIFF_Y0), layer=l, datatype=d))
        return x_gate, x0
    return edit


def _met1_above_vgnd_rail(space):
    """A met1 plate (0.96 x 0.30, above the met1 minimum area) `space` above the VGND rail."""
    def edit(top):
        y_rail = max(y1 for (x0, _), (_, y1) in _bbox(top, "met1") if y1 < T.ROW_HEIGHT / 2)
        assert y_rail == T.RAIL_MET1_WIDTH / 2
        y0 = T.snap(y_rail + space)
        l, d = T.GDS["met1"]
        top.add(gdstk.rectangle((T.M1_TRACK_X0, y0), (T.snap(T.M1_TRACK_X0 + 2 * T.SITE_WIDTH),
                                T.snap(y0 + 0.30)), layer=l, datatype=d))
        return y_rail, y0
    return edit


SPACING = {"poly.2": _poly_beside_gate, "met1.2": _met1_above_vgnd_rail}


@pytest.mark.parametrize("under", [0.0, 0.005, 0.01], ids=["at-rule", "under-0.005", "under-0.01"])
@pytest.mark.parametrize("rule", list(SPACING))
def test_spacing_at_the_rule_passes_and_under_it_fails_in_both_tools(built, tmp_path, rule, under):
    value, kcat, mtext = RULES[rule]
    space = round(value - under, 3)
    placed = {}
    g = _copy(tmp_path, CELL, lambda top: placed.update(edge=SPACING[rule](space)(top)))
    # the copy on disk (1 nm database unit) holds exactly the intended spacing, on the 5 nm grid
    a, b = placed["edge"]
    assert round((b - a) * 1000) == round(space * 1000)
    assert round(space * 1000) % round(T.GRID * 1000) == 0
    k, kr = drc.klayout_drc(g, FULL, tmp_path / "klayout")
    ctx = arrays.context(CELL, tmp_path / "magic", gds_dir=tmp_path)
    m, mr = drc.magic_drc(ctx, f"ctx_{CELL}", tmp_path / "magic")
    if under == 0:
        assert (m, k) == (0, 0), (mr, kr)
    else:
        assert k > 0 and set(kr) == {kcat}, kr
        assert m > 0 and mr and all(mtext in why for why in mr), mr


# ---- 2. abutment array with one cell's edge shape moved inward ---------------------------

NAMES = [n for n in cells.cell_names() if n != "tap_1"]   # as test_abutment_array_clean
INWARD = 0.05


def _vpwr_rail_from(key, x_new):
    """Move the left edge of the cell's VPWR rail on `key` (drawing and pin shapes) to x_new."""
    def edit(top):
        moved = 0
        for k in (key, key + ".pin"):
            if k not in T.GDS:
                continue
            l, d = T.GDS[k]
            for p in list(top.polygons):
                (x0, y0), (x1, y1) = p.bounding_box()
                if (p.layer, p.datatype) == (l, d) and abs(x0) < 1e-9 and y0 < T.ROW_HEIGHT < y1:
                    assert len(p.points) == 4, "rail is not a rectangle"
                    top.remove(p)
                    top.add(gdstk.rectangle((x_new, y0), (x1, y1), layer=l, datatype=d))
                    moved += 1
        assert moved, f"no {key} VPWR rail at the left edge"
    return edit


def _array(tmp_path, edit):
    _copy(tmp_path, CELL, edit)
    g = arrays.abutment(NAMES, tmp_path / "array", gds_dir=tmp_path)
    # the array holds the copy from tmp_path, not build/gds
    placed = next(c for c in gdstk.read_gds(str(g)).cells if c.name == FULL)
    return g, placed


def test_abutment_array_with_an_unedited_copy_is_clean(built, tmp_path):
    g, placed = _array(tmp_path, None)
    assert CELL in arrays.with_taps(NAMES)
    m, mr = drc.magic_drc(g, "abut_all", tmp_path / "array")
    k, kr = drc.klayout_drc(g, "abut_all", tmp_path / "array")
    assert (m, k) == (0, 0), (mr, kr)


@pytest.mark.parametrize("layer,rule", [("met1", "met1.2"), ("li1", "li.3")])
def test_abutment_array_with_an_edge_shape_moved_inward_fails_in_both_tools(built, tmp_path, layer, rule):
    value, kcat, mtext = RULES[rule]
    assert INWARD < value
    g, placed = _array(tmp_path, _vpwr_rail_from(layer, INWARD))
    assert any(abs(x0 - INWARD) < 1e-9 and y0 < T.ROW_HEIGHT < y1
               for (x0, y0), (x1, y1) in _bbox(placed, layer)), "the damaged copy is not in the array"
    # the moved edge faces the left neighbour in the row and its MX twin (shared VPWR rail) and
    # the right neighbour in the MY row on top
    body = arrays.with_taps(NAMES)
    i = body.index(CELL)
    assert 0 < i < len(body) - 1
    m, mr = drc.magic_drc(g, "abut_all", tmp_path / "array")
    k, kr = drc.klayout_drc(g, "abut_all", tmp_path / "array")
    assert k > 0 and set(kr) == {kcat}, kr
    assert m > 0 and mr and all(mtext in why for why in mr), mr
