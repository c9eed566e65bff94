"""No library cell equal to a kit cell (issue 36; the CI check issue 1 names): alder/kitxor.py.

- The library as built passes, every laid-out cell checked against every hd and hs kit cell, and
  reports/kit_xor.md is what the check writes now.
- The case ../shared/cases/c-05-xor-kit-copy, built here in a temporary folder as its README says:
  sky130_fd_sc_hs__nand2_1 (ORFS sky130hs GDS) copied unchanged as alder_sc__nand2_1 and
  sky130_fd_sc_hd__inv_1 (PDK hd GDS) as alder_sc__inv_hd, beside the library's cells: the check
  exits 1 naming exactly those two, each equal to its source at d = 0.
- Each gate on both sides of its limit, on damaged copies: d and d_dev just under and just over
  LIMIT; the rail-only cells' layers outside the rails the same; a fill whose rails are not the
  template's; each orientation, a moved copy, a copy in a wider frame, a copy with its met1 redrawn.
  The damages are areas removed from (or added to) one layer, so that the expected ratio is known
  from the areas alone: removing r from a layer of total merged area A gives r / A.
- Bad input: one line naming the file and the problem, exit 2.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from alder import cells as C
from alder import kitxor as K
from casecopy import case

ROOT = Path(__file__).resolve().parents[1]
HS, HD = "sky130_fd_sc_hs", "sky130_fd_sc_hd"
EDGE = 0.03                          # the damaged copies lie 3 % of LIMIT inside and outside it


def _run(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "alder.kitxor", *args], cwd=ROOT,
                          capture_output=True, text=True)


def _kit_layout(kit: str) -> db.Layout:
    ly = db.Layout()
    ly.read(str(K.KITS[kit]))
    return ly


def _plant(dest: Path, plants: list[tuple[str, str, str]], edit=None, library: Path | None = None) -> Path:
    """A GDS at dest: the library's cells (when library is given) and, for each (kit, kit cell,
    new name), the kit cell copied unchanged under the new name; edit(cell, layout) then damages it."""
    ly = db.Layout()
    ly.dbu = 0.001
    if library is not None:
        ly.read(str(library))
    for kit, src, name in plants:
        sl = _kit_layout(kit)
        assert abs(sl.dbu - ly.dbu) < 1e-12
        cell = ly.create_cell(name)
        cell.copy_tree(sl.cell(src))
        cell.flatten(True)
        if edit is not None:
            edit(cell, ly)
    ly.write(str(dest))
    return dest


def _layer(ly: db.Layout, name: str) -> int:
    return ly.layer(*K.CORE[name]) if name in K.CORE else ly.layer(*K.T.GDS[name])


def _region(cell: db.Cell, ly: db.Layout, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(_layer(ly, name))).merged()


def _replace(cell: db.Cell, ly: db.Layout, name: str, region: db.Region) -> None:
    li = _layer(ly, name)
    cell.shapes(li).clear()
    cell.shapes(li).insert(region)


def _one(results, name):
    (r,) = [x for x in results if x.cell == name]
    return r


# ---- the library ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library_run(built, tmp_path_factory):
    out = tmp_path_factory.mktemp("kitxor") / "kit_xor.md"
    p = _run("--report", str(out))
    return p, out


def test_library_has_no_cell_equal_to_a_kit_cell(library_run):
    p, _ = library_run
    assert p.returncode == 0, p.stdout + p.stderr
    names = sorted(c.full for c in C.layout_cells())
    assert len(names) >= 21
    last = p.stdout.strip().splitlines()[-1]
    assert last.startswith(f"kitxor: {len(names)} cells checked against "), last
    assert last.endswith("; 0 equal to a kit cell"), last
    for n in names:
        assert f"kitxor {n} " in p.stdout, n


def test_every_kit_cell_is_read(library_run):
    """Both kits are read in full (a wrong path or an empty GDS could not pass as 0 found)."""
    p, _ = library_run
    last = p.stdout.strip().splitlines()[-1]
    for kit in (HD, HS):
        n = int(last.split(f"{kit} ")[1].split(")")[0].split(",")[0])
        assert n == len([c for c in _kit_layout(kit).each_cell() if c.name.startswith("sky130_")]) > 300


def test_committed_report_is_what_the_check_writes(library_run):
    _, out = library_run
    assert out.read_text() == (ROOT / "reports" / "kit_xor.md").read_text()


def test_library_margins(built):
    """The figures the README and the docstring state: the nearest device cell, the rail-only
    cells' 0.0204 (rails 0.48 against hs's 0.49), tap_1 outside its rails."""
    res, counts = K.check([built / "alder_sc.gds"])
    dev = [r for r in res if r.kind == "device"]
    assert min(r.nearest.d for r in dev) == pytest.approx(0.2012, abs=5e-5)
    assert min(r.nearest_dev.d for r in dev) > 2 * K.LIMIT
    for n in ("fill_1", "fill_2", "fill_4"):
        r = _one(res, C.PREFIX + n)
        assert (r.kind, r.template_rails) == ("template", True)
        assert r.nearest.d == pytest.approx(0.0204, abs=5e-5) and r.nearest.kit_cell.startswith(HS)
    tap = _one(res, C.PREFIX + "tap_1")
    assert tap.kind == "rail-only" and tap.nearest.d == pytest.approx(0.0204, abs=5e-5)
    assert tap.nearest_core.d > 5 * K.LIMIT


def test_limit_lies_between_the_kits_own_pairs_and_the_library():
    """LIMIT is above the distance between distinct kit cells drawn over the same devices (they
    differ in li1 and contacts, which the three layers do not see) and at most half the library's
    nearest device cell (inv_4, 0.2012 from hs inv_4, test_library_margins)."""
    kit = {g.name: g for g in K.read_kits()}
    pairs = {("inv_4", "nand2_2"): 0.0353, ("inv_2", "nor2_1"): 0.0564,
             ("nand2_1", "inv_2"): 0.0632, ("a21oi_1", "nor3_1"): 0.0700}
    for (a, b), d in pairs.items():
        r = K.check_cell(kit[f"{HS}__{a}"], [kit[f"{HS}__{b}"]])
        assert r.nearest.d == pytest.approx(d, abs=5e-5), (a, b, r.nearest)
        assert r.nearest.d < K.LIMIT
    assert K.LIMIT <= 0.2012 / 2


# ---- the case c-05 --------------------------------------------------------------------------

def test_c05_kit_copies_fail_and_the_library_passes(built, tmp_path):
    assert (case("c-05-xor-kit-copy") / "README.md").is_file()
    gds = _plant(tmp_path / "c05.gds", [(HS, f"{HS}__nand2_1", "alder_sc__nand2_1"),
                                        (HD, f"{HD}__inv_1", "alder_sc__inv_hd")],
                 library=built / "alder_sc.gds")
    p = _run(str(gds))
    assert p.returncode == 1, p.stdout + p.stderr
    equal = [l for l in p.stdout.splitlines() if " is equal to " in l]
    assert len(equal) == 2, p.stdout
    assert f"alder_sc__inv_hd is equal to {HD}__inv_1 (R0, aligned by three layers: d 0.0000" in p.stdout
    assert f"alder_sc__nand2_1 is equal to {HS}__nand2_1 (R0, aligned by three layers: d 0.0000" in p.stdout
    assert p.stdout.strip().endswith("; 2 equal to a kit cell")
    assert _run().returncode == 0


# ---- device cells: orientation, place, frame, met1 ------------------------------------------

@pytest.mark.parametrize("orient", ["MX", "MY", "R180"])
def test_turned_and_moved_copy_fails(tmp_path, orient):
    trans = {"MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}[orient]
    gds = _plant(tmp_path / "t.gds", [(HS, f"{HS}__dfxtp_1", "alder_sc__t")],
                 edit=lambda c, ly: c.transform(db.Trans(trans, 1234, -567)))
    (r,), _ = K.check([gds])
    assert r.equal_to is not None and r.equal_to.kit_cell == f"{HS}__dfxtp_1" and r.equal_to.d == 0
    assert r.equal_to.orientation == orient


def test_instanced_copy_at_another_database_unit_fails(tmp_path):
    """hs mux2_1 not copied but instanced (MY, moved) inside alder_sc__hier, the file written at a
    0.5 nm database unit: the check flattens and rescales, d = 0."""
    ly = _kit_layout(HS)
    top = ly.create_cell("alder_sc__hier")
    src = ly.cell(f"{HS}__mux2_1")
    top.insert(db.CellInstArray(src.cell_index(), db.Trans(db.Trans.M90, 5000, 700)))
    for c in list(ly.each_cell()):
        if c.cell_index() not in (top.cell_index(), src.cell_index()):
            ly.delete_cell(c.cell_index())
    ly.transform(db.ICplxTrans(2.0))
    ly.dbu = 0.0005
    ly.write(str(tmp_path / "h.gds"))
    (r,), _ = K.check([tmp_path / "h.gds"])
    assert r.equal_to is not None and r.equal_to.kit_cell == f"{HS}__mux2_1" and r.equal_to.d == 0
    assert r.equal_to.orientation == "MY" and r.width_um == 4.32


def test_copy_stripped_to_its_devices_fails(tmp_path):
    """hs nand2_1 with only diff and poly kept (no boundary, no met1): still equal, by d_dev."""
    def strip(c, ly):
        for li in ly.layer_indexes():
            if ly.get_info(li).layer not in (65, 66) or ly.get_info(li).datatype != 20:
                c.shapes(li).clear()
    gds = _plant(tmp_path / "s.gds", [(HS, f"{HS}__nand2_1", "alder_sc__s")], edit=strip)
    (r,), _ = K.check([gds])
    assert r.equal_to is not None and r.equal_to.kit_cell == f"{HS}__nand2_1" and r.nearest_dev.d == 0


def test_copy_in_a_wider_frame_fails(tmp_path):
    """hd inv_1 moved one site into a frame of our grid (5 sites, 2.40 wide, 3.33 high, our
    template's rails): no kit cell of its width, found by its devices' bounding box."""
    def widen(c, ly):
        c.transform(db.Trans(480, 0))
        _replace(c, ly, "met1", K.template_rails(db.Box(0, 0, 2400, 3330)))
        c.shapes(ly.layer(236, 0)).clear()
        c.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, 2400, 3330))
    gds = _plant(tmp_path / "w.gds", [(HD, f"{HD}__inv_1", "alder_sc__w")], edit=widen)
    (r,), _ = K.check([gds])
    assert r.width_um == 2.40
    assert r.equal_to is not None and r.equal_to.kit_cell == f"{HD}__inv_1"
    assert r.nearest_dev.d == 0 and r.equal_to.aligned_by == "devices"


def _dev_area(cell, ly):
    return sum(_region(cell, ly, n).area() for n in K.DEVICE)


def _cut(cell, ly, layer: str, target: float) -> float:
    """Remove from `layer` the part inside a vertical strip in the middle of the cell, the strip's
    width found by bisection so that the removed area is `target` (nm^2); the area removed."""
    reg = _region(cell, ly, layer)
    b = reg.bbox()
    mid = b.center().x
    lo, hi = 0, b.width() // 4
    for _ in range(40):
        t = (lo + hi) // 2
        if (reg & db.Region(db.Box(mid - t, b.bottom + 1, mid + t, b.top - 1))).area() < target:
            lo = t
        else:
            hi = t
    strip = db.Region(db.Box(mid - hi, b.bottom + 1, mid + hi, b.top - 1))
    removed = (reg & strip).area()
    _replace(cell, ly, layer, reg - strip)
    return removed


@pytest.mark.parametrize("side", [-1, 1])
def test_d_at_the_limit(tmp_path, side):
    """d: diff removed from hs dfxtp_1 (nearest other kit cell 0.38 away) so that d is LIMIT
    times (1 -/+ 3 %); just under is equal, just over is not."""
    got = {}

    def damage(c, ly):
        total = sum(_region(c, ly, n).area() for n in K.LAYERS)
        want = K.LIMIT * (1 + side * EDGE) * total
        got["removed"] = _cut(c, ly, "diff", want)
        got["total"] = total
    gds = _plant(tmp_path / "d.gds", [(HS, f"{HS}__dfxtp_1", "alder_sc__d")], edit=damage)
    (r,), _ = K.check([gds])
    expect = got["removed"] / got["total"]
    assert abs(expect / K.LIMIT - 1 - side * EDGE) < EDGE / 3
    assert r.nearest.d == pytest.approx(expect, abs=2e-4) and r.nearest.kit_cell == f"{HS}__dfxtp_1"
    assert r.nearest_dev.d > K.LIMIT
    assert (r.equal_to is not None) == (side < 0), r


@pytest.mark.parametrize("side", [-1, 1])
def test_d_dev_at_the_limit(tmp_path, side):
    """d_dev: hs dfxtp_1 with a met1 plate added between its rails (d far over LIMIT: a copy whose
    met1 was redrawn) and poly removed so that d_dev is LIMIT times (1 -/+ 3 %)."""
    got = {}

    def damage(c, ly):
        dev = _dev_area(c, ly)
        got["removed"] = _cut(c, ly, "poly", K.LIMIT * (1 + side * EDGE) * dev)
        got["dev"] = dev
        m1 = _region(c, ly, "met1")
        b = m1.bbox()
        _replace(c, ly, "met1", m1 + db.Region(db.Box(b.left + 200, 600, b.right - 200, 2700)))
    gds = _plant(tmp_path / "v.gds", [(HS, f"{HS}__dfxtp_1", "alder_sc__v")], edit=damage)
    (r,), _ = K.check([gds])
    expect = got["removed"] / got["dev"]
    assert abs(expect / K.LIMIT - 1 - side * EDGE) < EDGE / 3
    assert r.nearest.d > 2 * K.LIMIT
    assert r.nearest_dev.d == pytest.approx(expect, abs=2e-4) and r.nearest_dev.kit_cell == f"{HS}__dfxtp_1"
    assert (r.equal_to is not None) == (side < 0), r


# ---- rail-only and template cells -----------------------------------------------------------

def test_rail_only_copies_fail(tmp_path):
    """hs tap_1 (tap, licon, li1 outside the rails) and hs fill_1 (rails alone, 0.49 wide: not the
    template's) copied unchanged: both equal to their source."""
    gds = _plant(tmp_path / "r.gds", [(HS, f"{HS}__tap_1", "alder_sc__tapcopy"),
                                      (HS, f"{HS}__fill_1", "alder_sc__fillcopy"),
                                      (HD, f"{HD}__fill_2", "alder_sc__fillcopy_hd")])
    res, _ = K.check([gds])
    tap, fill, fill_hd = (_one(res, "alder_sc__" + n) for n in ("tapcopy", "fillcopy", "fillcopy_hd"))
    assert tap.kind == "rail-only" and tap.equal_to.kit_cell == f"{HS}__tap_1" and tap.equal_to.d == 0
    assert fill.kind == "template" and fill.template_rails is False and fill.equal_to.d == 0
    assert fill_hd.kind == "template" and fill_hd.equal_to.d == 0
    assert fill_hd.equal_to.kit_cell.startswith(f"{HD}__")


@pytest.mark.parametrize("side", [-1, 1])
def test_outside_the_rails_at_the_limit(tmp_path, side):
    """A rail-only cell's layers outside its rails: li1 removed from a copy of hs tap_1 so that
    d_core is LIMIT times (1 -/+ 3 %)."""
    got = {}

    def damage(c, ly):
        m1 = _region(c, ly, "met1")
        bands = K.rail_bands(m1, db.Box(0, 0, 480, 3330))
        core = sum((_region(c, ly, n) - bands).area() for n in K.CORE)
        li1 = _region(c, ly, "li1")
        keep = li1 & bands
        inner = li1 - bands
        # a horizontal slab through the middle of the cell, its height by bisection
        lo, hi = 0, 1400
        want = K.LIMIT * (1 + side * EDGE) * core
        for _ in range(40):
            t = (lo + hi) // 2
            if (inner & db.Region(db.Box(-1000, 1665 - t, 2000, 1665 + t))).area() < want:
                lo = t
            else:
                hi = t
        slab = db.Region(db.Box(-1000, 1665 - hi, 2000, 1665 + hi))
        got["removed"] = (inner & slab).area()
        got["core"] = core
        _replace(c, ly, "li1", keep + (inner - slab))
    gds = _plant(tmp_path / "c.gds", [(HS, f"{HS}__tap_1", "alder_sc__c")], edit=damage)
    (r,), _ = K.check([gds])
    expect = got["removed"] / got["core"]
    assert abs(expect / K.LIMIT - 1 - side * EDGE) < EDGE / 3
    assert r.kind == "rail-only"
    assert r.nearest_core.d == pytest.approx(expect, abs=2e-4) and r.nearest_core.kit_cell == f"{HS}__tap_1"
    assert (r.equal_to is not None) == (side < 0), r


@pytest.mark.parametrize("grow", [0, 5])
def test_fill_rails_must_be_the_templates(built, tmp_path, grow):
    """Our fill_1 passes with the template's rails; with its top rail one grid step (5 nm)
    taller it is no longer the template and is judged by d: 0.02 from hs fill_1, equal."""
    ly = db.Layout()
    ly.read(str(built / "alder_sc.gds"))
    out = db.Layout()
    out.dbu = ly.dbu
    cell = out.create_cell("alder_sc__fill_1")
    cell.copy_tree(ly.cell("alder_sc__fill_1"))
    m1 = _region(cell, out, "met1")
    _replace(cell, out, "met1", m1 + db.Region(db.Box(0, 3570, 480, 3570 + grow)) if grow else m1)
    out.write(str(tmp_path / "f.gds"))
    (r,), _ = K.check([tmp_path / "f.gds"])
    assert r.kind == "template" and r.template_rails == (grow == 0)
    assert (r.equal_to is not None) == bool(grow)
    if grow:
        assert r.equal_to.kit_cell.startswith(f"{HS}__") and 0 < r.equal_to.d < K.LIMIT


# ---- bad input ------------------------------------------------------------------------------

def test_bad_input_is_one_line_naming_the_file(tmp_path):
    p = _run(str(tmp_path / "nokit.gds"))
    assert p.returncode == 2 and p.stderr.strip() == f"alder.kitxor: {tmp_path / 'nokit.gds'}: no such GDS file"
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a gds")
    p = _run(str(junk))
    assert p.returncode == 2 and p.stderr.strip().startswith(f"alder.kitxor: {junk}: not a readable GDS file")
    assert len(p.stderr.strip().splitlines()) == 1
    other = _plant(tmp_path / "other.gds", [(HS, f"{HS}__inv_1", "nokit__inv_1")])
    p = _run(str(other))
    assert p.returncode == 2 and p.stderr.strip() == (
        f"alder.kitxor: {other}: no cell named alder_sc__* in it (0 cells to check)")
    empty = db.Layout()
    empty.create_cell("alder_sc__empty")
    empty.write(str(tmp_path / "empty.gds"))
    p = _run(str(tmp_path / "empty.gds"))
    assert p.returncode == 2 and p.stderr.strip() == (
        f"alder.kitxor: {tmp_path / 'empty.gds'}: cell alder_sc__empty has nothing on diff, poly or "
        "met1 and no boundary (235/4, 236/0)")


def test_missing_kit_gds_is_an_error(tmp_path):
    with pytest.raises(K.KitXorError, match=r"nokit\.gds: no such GDS file"):
        K.read_kits({"nokit": tmp_path / "nokit.gds"})
