"""Sign-off of the support cells, and proof that the checks can fail."""
from __future__ import annotations

import gdstk
import pytest

from alder import arrays, cells, drc, lvs
from alder.gds import GDS_DIR, T

# Every cell the flow builds (a layout source, not on hold), read at collection: a new cell
# is checked by the existing tests without touching this file.
ALL = cells.cell_names()
DEVICES = [n for n in ALL if not cells.load_cell(n).physical_only]
PHYSICAL = [n for n in ALL if cells.load_cell(n).physical_only]
SUPPORT = ["inv_1", "inv_2", "inv_4", "buf_2", "buf_4", "conb_1", "tap_1", "fill_1", "fill_2", "fill_4"]


def test_every_built_cell_is_checked():
    assert set(SUPPORT) <= set(ALL)
    assert set(ALL) == {c.name for c in cells.all_cells()} - {c.name for c in cells.pending_cells()}
    assert len(DEVICES) + len(PHYSICAL) == len(ALL) and PHYSICAL and DEVICES
    # the flops and converters are in the checked set
    kinds = {cells.load_cell(n).kind for n in DEVICES}
    assert {"seq", "levelshifter", "comb", "tie"} <= kinds, kinds


@pytest.mark.parametrize("name", ALL)
def test_magic_drc_in_tap_context_is_zero(drc_results, name):
    r = drc_results[name]
    assert r["magic"] == 0, r["magic_rules"]


@pytest.mark.parametrize("name", ALL)
def test_klayout_drc_in_tap_context_is_zero(drc_results, name):
    r = drc_results[name]
    assert r["klayout_ctx"] == 0, r["klayout_ctx_rules"]


@pytest.mark.parametrize("name", ALL)
def test_klayout_drc_lone_cell_is_zero(drc_results, name):
    r = drc_results[name]
    assert r["klayout"] == 0, r["klayout_rules"]


@pytest.mark.parametrize("name", DEVICES)
def test_lvs_matches(lvs_results, name):
    """By name (the extraction against the cell CDL), port order (both CDL files) and by
    position (the library CDL called in the library's order): all three (alder/lvs.py)."""
    r = lvs_results[name]
    assert r["by_name"] and r["final"] == "Final result: Circuits match uniquely.", r["report"]
    assert r["port_order"] == []
    pos = r["by_position"]
    assert pos["match"] and pos["final"] == "Final result: Circuits match uniquely.", pos["report"]
    assert r["match"]


@pytest.mark.parametrize("name", PHYSICAL)
def test_tap_and_fill_nets_and_layers(lvs_results, name):
    """Stated check of a device-free cell: no devices, the expected nets (tap: VPWR on the
    n-well, VGND on the substrate; fill: four separate nets), only the stated layers."""
    r = lvs_results[name]
    assert r["match"] and not r["layer_problems"], (r["report"], r["layer_problems"])
    assert r["port_order"] == [] and "by_position" not in r     # netgen cannot compare a cell without devices


@pytest.fixture(scope="module")
def abutment_array(built, tmp_path_factory):
    names = [n for n in ALL if n != "tap_1"]
    work = tmp_path_factory.mktemp("abut")
    return arrays.abutment(names, work), work


def test_abutment_array_holds_every_cell(abutment_array):
    g, _ = abutment_array
    lib = gdstk.read_gds(str(g))
    top = next(c for c in lib.cells if c.name == "abut_all")
    placed = {r.cell.name if hasattr(r.cell, "name") else r.cell for r in top.references}
    assert placed == {cells.PREFIX + n for n in ALL}
    assert len(top.references) >= 3 * len(ALL)          # three rows: R0, MX, MY


def test_abutment_array_clean(abutment_array):
    g, work = abutment_array
    m, mr = drc.magic_drc(g, "abut_all", work)
    k, kr = drc.klayout_drc(g, "abut_all", work)
    assert (m, k) == (0, 0), (mr, kr)


# ---- the pipeline must be able to fail -------------------------------------

def _broken(tmp_path, name, edit):
    """Copy a cell's GDS into tmp_path after applying edit(top_cell)."""
    full = cells.PREFIX + name
    lib = gdstk.read_gds(str(GDS_DIR / f"{full}.gds"))
    top = next(c for c in lib.cells if c.name == full)
    edit(top)
    dest = tmp_path / f"{full}.gds"
    lib.write_gds(str(dest))
    return dest


def _rect(top, key, x0, y0, x1, y1):
    l, d = T.GDS[key]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))


def test_short_is_caught_by_lvs(built, tmp_path):
    # li1 bridge from the A pad to the Y output bar of inv_1
    x0 = T.FIRST_COLUMN_X                    # A pad ends at x0 + 0.085
    x1 = T.FIRST_COLUMN_X + T.GATE_PITCH     # Y bar starts at x1 - 0.085
    g = _broken(tmp_path, "inv_1", lambda t: _rect(t, "li1", x0, 1.50, x1, 1.70))
    cell = cells.load_cell("inv_1")
    lay = lvs.extract(g, cell.full, tmp_path / "x")
    r = lvs.compare(lay, cell.cdl, cell.full, tmp_path / "x")
    assert not r["match"]


def test_notched_li1_is_caught_by_both_drc_tools(built, tmp_path):
    def notch(top):
        l, d = T.GDS["li1"]
        polys = top.get_polygons(layer=l, datatype=d)
        top.filter([(l, d)], True)
        xd = T.FIRST_COLUMN_X + T.GATE_PITCH - 0.085   # left edge of the Y (drain) li1 column
        cut = gdstk.rectangle((xd, 1.25), (xd + 0.1, 1.30))  # 0.1 deep into the 0.17 column (plain li1)
        for p in gdstk.boolean(polys, cut, "not", layer=l, datatype=d):
            top.add(p)
    g = _broken(tmp_path, "inv_1", notch)
    k, kr = drc.klayout_drc(g, cells.PREFIX + "inv_1", tmp_path)
    assert k > 0 and any(r.startswith("li.") for r in kr), kr
    ctx = arrays.context("inv_1", tmp_path, gds_dir=tmp_path)
    m, mr = drc.magic_drc(ctx, "ctx_inv_1", tmp_path)
    assert m > 0, mr


def test_missing_implant_is_caught(built, tmp_path):
    def drop(top):
        top.filter([T.GDS["nsdm"]], True)
    g = _broken(tmp_path, "inv_1", drop)
    # Without nsdm, Magic reads the n diffusion as p diffusion: its DRC reports
    # p-diff outside the n-well and LVS loses the nfet. (KLayout's sky130A_mr
    # has no rule that requires an implant over diff, so it stays silent.)
    ctx = arrays.context("inv_1", tmp_path, gds_dir=tmp_path)
    m, mr = drc.magic_drc(ctx, "ctx_inv_1", tmp_path)
    assert m > 0 and any("diff/tap.8" in r for r in mr), mr
    cell = cells.load_cell("inv_1")
    lay = lvs.extract(g, cell.full, tmp_path / "x")
    assert not lvs.compare(lay, cell.cdl, cell.full, tmp_path / "x")["match"]


def test_magic_counts_tap_faults_of_a_lone_cell(built, tmp_path):
    # The counting itself must work: a lone inverter (no tap) has well/tap faults.
    m, mr = drc.magic_drc(GDS_DIR / "alder_sc__inv_1.gds", "alder_sc__inv_1", tmp_path)
    assert m > 0 and any("nwell.4" in r for r in mr), mr


def test_fill_with_a_device_layer_fails_the_layer_check(built, tmp_path):
    # a poly stripe in a filler: its nets are unchanged (no device), only the layer check sees it
    g = _broken(tmp_path, "fill_2", lambda t: _rect(t, "poly", 0.30, 1.0, 0.45, 2.0))
    cell = cells.load_cell("fill_2")
    probs = lvs.check_physical_layers(cell, g)
    assert probs == [f"{cell.full}: layer poly not allowed in a spacer cell"], probs
    lay = lvs.extract(g, cell.full, tmp_path / "x")
    assert lvs.compare_physical(cell, lay)["match"]      # the net check alone would pass


def _drop_upper(key):
    """An edit that removes the shapes of one layer starting above y = 1.6 (the n-well half)."""
    def drop(top):
        l, d = T.GDS[key]
        keep = [p for p in top.get_polygons(layer=l, datatype=d) if p.bounding_box()[0][1] < 1.6]
        top.filter([(l, d)], True)
        for p in keep:
            top.add(p)
    return drop


def test_tap_without_its_n_tap_fails_the_layer_check(built, tmp_path):
    g = _broken(tmp_path, "tap_1", _drop_upper("tap"))
    probs = lvs.check_physical_layers(cells.load_cell("tap_1"), g)
    assert any("one tap inside the n-well" in p for p in probs), probs


def test_missing_tap_contact_is_caught_by_lvs(built, tmp_path):
    # a tap without its n+ contact no longer ties VPWR to the n-well
    g = _broken(tmp_path, "tap_1", _drop_upper("licon1"))
    cell = cells.load_cell("tap_1")
    lay = lvs.extract(g, cell.full, tmp_path / "x")
    assert not lvs.compare_physical(cell, lay)["match"]
