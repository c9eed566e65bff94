"""The committed Liberty files (lib/alder_sc__<corner>.lib): exactly the four CI corners, which
`make lib` writes and `make test` regenerates (make lib-ci) and holds entry by entry and byte for
byte.  The twelve other corners of tech/corners.py FULL are built by `make corners` into
build/lib-corners and are not committed: no check of `make test` could hold them (issue 32).

CI cost: every committed file is parsed once by liberty-parser and read by OpenSTA and
Yosys (about 5 s per file on one core); the regenerated files come from make lib-ci.
"""
from __future__ import annotations

import functools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from alder import cells
from alder.tools import require
from alder.gds import T

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tech import corners  # noqa: E402

CI_FILES = [ROOT / "lib" / f"{c.name}.lib" for c in corners.CI]
COMMITTED = sorted((ROOT / "lib").glob("*.lib"))
FLOPS = [c for c in cells.layout_cells() if c.kind == "seq"]
CONSTRAINT_MAX_NS = 2.0          # |setup| and |hold| beyond the data ramp (below) above this would mean a failed search
# A setup time is measured from the data pin's 50 % crossing, but the data must be near its rail
# before the clock: with a slow edge the constraint grows by up to the half ramp after the 50 %
# point (measured: lsdfxtp_1/lssdfxtp_1 D at ss 125 C, VDDL 0.81 V, 1.5 ns D slew: 1.62-2.26 ns).
DE_VS_D_SETUP_NS = 0.1           # DE enters the same mux as D: with fast edges its enabling setup is near D's


@pytest.fixture(scope="module", params=CI_FILES, ids=lambda p: p.stem)
def libfile(request):
    assert request.param.is_file(), f"{request.param} missing: run make lib"
    return request.param


def test_combinational_cells_in_every_committed_file():
    want = {c.full for c in cells.layout_cells() if not c.physical_only and c.kind != "seq"}
    for path in COMMITTED:
        have = set(_cells(path))
        assert want <= have, (path.name, want - have)


@functools.lru_cache(maxsize=None)
def _cells(path: Path) -> dict:
    return {str(c.args[0]).strip('"'): c for c in parse_liberty(path.read_text()).get_groups("cell")}


def _s(v) -> str:
    return str(v).strip('"')


def _pin(cell, name):
    return next(p for p in cell.get_groups("pin") if _s(p.args[0]) == name)


def _timings(pin, ttype):
    return [t for t in pin.get_groups("timing") if _s(t.get("timing_type", "combinational")) == ttype]


def test_committed_files_are_the_ci_corners():
    """lib/ holds the files make test regenerates and nothing else (issue 32: the other twelve
    corners are built by make corners, not committed)."""
    names = {p.stem for p in COMMITTED}
    assert names == {c.name for c in corners.CI}, names ^ {c.name for c in corners.CI}


@pytest.mark.parametrize("libfile", COMMITTED, ids=lambda p: p.stem)
def test_every_characterizable_cell_is_in_every_corner(libfile):
    have = set(_cells(libfile))
    want = {c.full for c in cells.layout_cells() if not c.physical_only}
    assert want <= have, want - have
    assert not any("sky130_fd_sc" in n for n in have)


def test_area_matches_layout(libfile):
    for name, c in _cells(libfile).items():
        cell = cells.load_cell(name.removeprefix(cells.PREFIX))
        assert abs(float(c["area"]) - cell.sites * T.SITE_WIDTH * T.ROW_HEIGHT) < 1e-3, name


@pytest.mark.parametrize("path", COMMITTED, ids=lambda p: p.stem)
def test_tools_read_every_committed_file_without_warnings(path, tmp_path):
    cs = _cells(path)                                       # liberty-parser
    assert cs, path
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {path}\nexit\n")
    require("sta")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"(?i)warning|error", out), out
    require("yosys")
    r = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                       env={**__import__("os").environ, "TMPDIR": "/tmp"})
    out = (r.stdout + r.stderr).replace("0 warnings", "")
    assert r.returncode == 0 and not re.search(r"(?i)warning|error", out), out


@pytest.mark.parametrize("libfile", CI_FILES, ids=lambda p: p.stem)
@pytest.mark.parametrize("flop", FLOPS, ids=lambda c: c.name)
def test_flop_groups(flop, libfile):
    """Issue 3's list for sequential cells, on every flop in every CI corner.  (Over the sixteen
    files of make corners, as committed until c17da4e, two checks here fail: clk->Q fall_transition dips by up to 0.9 ps between the two
    smallest loads on the 1.5 ns CLK-slew row at ff and -40 C corners, and the LC flops' D setup
    at ss -40 C / 0.81 V is 2.2-3.7 ns, above CONSTRAINT_MAX_NS + half ramp; open findings.)"""
    from alder.char.seq import data_arcs
    from alder.char.spec import load_cell
    lc = _cells(libfile)[flop.full]
    spec = load_cell(flop.name)
    s = spec.seq
    ff = lc.get_groups("ff")
    assert len(ff) == 1 and _s(ff[0]["clocked_on"]) == s.clock and _s(ff[0]["next_state"]) == s.next_state
    clk = _pin(lc, s.clock)
    assert str(clk["clock"]) == "true"
    assert clk.get_groups("internal_power"), "no internal_power on the clock pin"
    (mpw,) = _timings(clk, "min_pulse_width")
    for k in ("rise_constraint", "fall_constraint"):
        g = mpw.get_groups(k)[0]
        v = g.get_array("values").ravel()
        ramp = g.get_array("index_1").ravel() / 0.6       # full 0-100% clock ramp (slew is 20-80%)
        # the pulse must reach the rail, so the width is at least the ramp; the
        # measured part on top of it is a few hundred ps at most
        assert (v >= 0.99 * ramp).all() and (v < ramp + CONSTRAINT_MAX_NS).all(), (k, v)
    for arc in data_arcs(spec):                      # D, SCD, SCE, DE as the cell has them
        p = _pin(lc, arc.pin)
        assert float(p["capacitance"]) > 0, arc.pin
        assert p.get_groups("internal_power"), f"no internal_power on {arc.pin}"
        for ttype in ("setup_rising", "hold_rising"):
            (t,) = _timings(p, ttype)
            assert _s(t["related_pin"]) == s.clock
            for k in ("rise_constraint", "fall_constraint"):
                tab = t.get_groups(k)[0]
                v = tab.get_array("values")
                half_ramp = tab.get_array("index_2").ravel() / 0.6 / 2   # constrained pin, 20-80 % slew
                assert v.shape == (3, 3) and (abs(v) < CONSTRAINT_MAX_NS + half_ramp[None, :]).all(), \
                    (arc.pin, ttype, k, v)
    q = _pin(lc, "Q")
    (ck,) = _timings(q, "rising_edge")
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        v = ck.get_groups(k)[0].get_array("values")
        assert v.shape == (7, 7) and (v > 0).all(), k
        assert (np.diff(v, axis=1) > 0).all(), f"{k} not increasing with load"
    (qp,) = q.get_groups("internal_power")
    assert _s(qp["related_pin"]) == s.clock
    leak = lc.get_groups("leakage_power")
    assert len(leak) == 2 ** len(spec.inputs) and all(float(g["value"]) > 0 for g in leak)
    pg = {_s(g.args[0]) for g in lc.get_groups("pg_pin")}
    assert pg == set(spec.supplies)
    if spec.dual_supply:                            # level-converting flops: D at VDDL
        assert "VDDL" in pg and _s(_pin(lc, "D")["related_power_pin"]) == "VDDL"
    tc = lc.get_groups("test_cell")
    if s.scan_in:
        (tc,) = tc
        types = {_s(p.args[0]): _s(p.get("signal_type", "")) for p in tc.get_groups("pin")}
        assert types[s.scan_in] == "test_scan_in" and types[s.scan_enable] == "test_scan_enable"
        assert types["Q"] == "test_scan_out"
    else:
        assert not tc


def test_hold_sign_is_kept_and_de_constraints_measured():
    """Hold is written as measured (negative where the flop holds past the clock edge),
    and DE of the enable flops is constrained on both data edges with figures that
    follow from the circuit: DE switches the same mux as D, so with fast data edges
    enabling (DE rising) needs about D's setup; disabling (DE falling) must come
    before the clock, or the flop loads D (positive setup)."""
    lib = _cells(ROOT / "lib" / "alder_sc__tt_027C_1v80_lv1v20.lib")
    holds = []
    for f in FLOPS:
        for p in lib[f.full].get_groups("pin"):
            for t in _timings(p, "hold_rising"):
                for k in ("rise_constraint", "fall_constraint"):
                    holds += list(t.get_groups(k)[0].get_array("values").ravel())
    assert min(holds) < 0 < max(holds), (min(holds), max(holds))
    for name in ("alder_sc__edfxtp_1", "alder_sc__sedfxtp_1"):
        de, d = _pin(lib[name], "DE"), _pin(lib[name], "D")
        su_de = _timings(de, "setup_rising")[0]
        su_d = _timings(d, "setup_rising")[0]
        # column 0: data slew 0.01 ns (rows: CLK slew)
        a = su_de.get_groups("rise_constraint")[0].get_array("values")[:, 0]
        b = su_d.get_groups("rise_constraint")[0].get_array("values")[:, 0]
        assert (abs(a - b) < DE_VS_D_SETUP_NS).all(), (name, a, b)
        off = su_de.get_groups("fall_constraint")[0].get_array("values")[:, 0]
        assert (off > 0).all(), (name, off)
        assert _timings(de, "hold_rising")[0].get_groups("fall_constraint")


def _mid(cell, pin, table):
    p = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == pin)
    t = p.get_groups("timing")[0]
    a = t.get_groups(table)[0].get_array("values")
    return float(a[len(a) // 2][len(a[0]) // 2])


def test_slow_corner_is_slower_and_drive_strengths_order():
    tt = _cells(ROOT / "lib" / "alder_sc__tt_027C_1v80_lv1v20.lib")
    ss = _cells(ROOT / "lib" / "alder_sc__ss_125C_1v62_lv1v08.lib")
    for n in ("alder_sc__inv_1", "alder_sc__buf_2"):
        out = "Y" if "inv" in n else "X"
        for tab in ("cell_rise", "cell_fall"):
            # ngspice check of inv_1 (9 fF, 120 ps slew): ss 125C 1.62 V is 1.15x (rise)
            # and 1.34x (fall) slower than tt 27C 1.80 V
            assert _mid(ss[n], out, tab) > 1.05 * _mid(tt[n], out, tab), (n, tab)
    # same absolute load point: a bigger inverter is faster
    def at(cell, load_index=0):
        p = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "Y")
        t = p.get_groups("timing")[0].get_groups("cell_fall")[0]
        idx = list(t.get_array("index_2")[0])
        return t.get_array("values")[3], idx
    v1, i1 = at(tt["alder_sc__inv_1"]); v4, i4 = at(tt["alder_sc__inv_4"])
    assert np.interp(0.02, i4, v4) < np.interp(0.02, i1, v1)


FRESH = ROOT / "build" / "lib-ci"      # make lib-ci (part of make test): cache off, every cell


@pytest.mark.parametrize("committed", COMMITTED, ids=lambda p: p.stem)
def test_fresh_build_holds_every_cell_of_the_committed_file(committed):
    """make test re-characterizes the whole library (flip-flops included) at the CI corners from
    the extracted netlists with the cache off (make lib-ci); every committed file has its fresh
    counterpart with every characterizable cell, and every number of every cell agrees within
    1 % (or its quantity's floor: alder/char/compare.py), with the same groups and strings."""
    from alder.char.compare import compare_files
    fresh = FRESH / committed.name
    assert fresh.is_file(), f"{committed}: committed, but {fresh} is missing (make lib-ci regenerates it)"
    have = set(_cells(fresh))
    want = {c.full for c in cells.layout_cells() if not c.physical_only}
    assert want <= have, f"not regenerated: {sorted(want - have)}"
    assert {f.full for f in FLOPS} <= have
    r = compare_files(fresh, committed, sorted(want))
    assert r.compared > 8000, r.compared
    assert r.ok, f"{len(r.problems)} entries differ:\n" + "\n".join(r.problems[:30])


def test_every_committed_file_equals_its_regeneration():
    """Issues 31 and 32: every file in lib/ is written again by the fresh characterization (make
    lib-ci: cache off, from `make pex`'s canonical, pinned extraction) byte for byte, and lib/ holds
    no file make test does not regenerate (alder.char.compare.compare_dirs).  On this project's
    machine this holds (README, Reproducibility); on a host whose Magic, libc or CPU rounds
    otherwise it can fail while the 1 % comparison above passes, and the message says by how much."""
    from alder.char.compare import compare_dirs
    assert COMMITTED
    probs = compare_dirs(FRESH, ROOT / "lib")
    assert not probs, f"{len(probs)} problems:\n" + "\n".join(probs[:30])


# ---- issue 32: ../shared/cases/c-01-liberty-every-corner and its kind on every committed file ----
C01 = "c-01-liberty-every-corner"


def liberty_verdict(copy: Path) -> list[str]:
    """What make test says of a copy's lib/: every committed file against this checkout's fresh
    regeneration (build/lib-ci), one line per problem naming the file (compare_dirs)."""
    from alder.char.compare import compare_dirs
    return compare_dirs(FRESH, copy / "lib")


def _patched_files(patch: Path) -> list[str]:
    return sorted({ln[6:].strip() for ln in patch.read_text().splitlines() if ln.startswith("+++ b/")})


def _table_entry(text: str, cell: str, timing_type: str, table: str, row: int, col: int) -> tuple[int, int]:
    """(start, end) of one number of a 2-D table: cell's timing group of that type, its table
    `table`, values row `row`, column `col` (0-based)."""
    a = text.index(f'cell ("{cell}")')
    t = text.index(f'timing_type : "{timing_type}"', a)
    k = text.index(f"{table} (", t)
    v = text.index("values (", k)
    for _ in range(row + 1):             # `values ( \` stands on a line of its own
        v = text.index("\n", v) + 1
    line_end = text.index("\n", v)
    nums = list(_NUM.finditer(text, v, line_end))
    return nums[col].start(), nums[col].end()


def _write_patch(dest: Path, rel: str, old: str, new: str) -> Path:
    import difflib
    diff = difflib.unified_diff(old.splitlines(keepends=True), new.splitlines(keepends=True),
                                f"a/{rel}", f"b/{rel}")
    p = dest / (rel.replace("/", "_") + ".patch")
    p.write_text(f"diff --git a/{rel} b/{rel}\n" + "".join(diff))
    return p


def liberty_case(patch: Path, dest: Path) -> tuple[str | None, list[str]]:
    """A Liberty damage case as CI runs it: a copy of lib/ (a git repository of its own), the
    patch applied with git apply, then the verdict of make test's comparison on the copy.
    Returns (git apply's error or None, the verdict's lines)."""
    from casecopy import apply, copy_tree
    copy = copy_tree(dest, "lib")
    err = apply(copy, patch)
    return err, ([] if err else liberty_verdict(copy))


def test_case_c01_liberty_every_corner(tmp_path):
    """Issue 32's case: the patch halves dfxtp_1's CLK->Q cell_rise (row 4, column 4) in the
    ff -40 C / VDDL 1.32 V file.  A patched file that is committed must fail make test by name;
    one that is not committed (this library commits only the files make test regenerates; make
    corners builds the others) cannot be damaged in the repository: git apply refuses it naming
    the file, and the file committed under that name fails make test by name.  The undamaged copy
    passes."""
    from casecopy import case, copy_tree
    patch = case(C01) / "damage.patch"
    targets = _patched_files(patch)
    assert targets and all(t.startswith("lib/") and t.endswith(".lib") for t in targets), targets
    assert liberty_verdict(copy_tree(tmp_path / "undamaged", "lib")) == []
    err, verdict = liberty_case(patch, tmp_path / "damaged")
    if err is None:
        for t in targets:
            assert any(ln.startswith(f"{tmp_path / 'damaged' / t}: ") for ln in verdict), (t, verdict)
        return
    missing = [t for t in targets if not (ROOT / t).exists()]
    assert missing and any(t in err for t in missing), err
    for t in missing:                    # committed under that name (any content), it fails by name
        copy = copy_tree(tmp_path / f"committed_{Path(t).stem}", "lib")
        (copy / t).write_bytes(COMMITTED[0].read_bytes())
        assert liberty_verdict(copy) == [f"{copy / t}: committed, but not regenerated "
                                         f"({FRESH / Path(t).name} missing): no check holds its entries"]


@pytest.mark.parametrize("committed", COMMITTED, ids=lambda p: p.stem)
def test_case_c01_damage_in_every_committed_file_is_named(committed, tmp_path):
    """The case's damage where it can reach users: in each committed file, dfxtp_1's CLK->Q
    cell_rise at row 4 (CLK slew) / column 4 (load) halved, written as a patch and applied to a
    copy of lib/ with git apply, fails naming the file, the cell and the entry; doubled, the same;
    one internal energy of another cell off by 1e-5 (inside 1 %) fails as not equal byte for byte."""
    rel = f"lib/{committed.name}"
    text = committed.read_text()
    s, e = _table_entry(text, "alder_sc__dfxtp_1", "rising_edge", "cell_rise", 3, 3)
    val = float(text[s:e])
    for k, factor in enumerate((0.5, 2.0)):
        damaged = tmp_path / f"d{k}"
        err, v = liberty_case(_write_patch(tmp_path, rel, text, text[:s] + f"{val * factor:.6g}" + text[e:]), damaged)
        assert err is None, err
        named = [ln for ln in v if ln.startswith(f"{damaged / rel}: alder_sc__dfxtp_1/")
                 and "rising_edge" in ln and "/cell_rise (del_7x7)/values[24]" in ln]
        assert named and f"{val:.6g} regenerated vs committed {val * factor:.6g}" in named[0], v
        assert all(ln.startswith(f"{damaged / rel}:") for ln in v), v
    small = _scaled(text, "alder_sc__inv_4", "rise_power", 1 + 1e-5)
    err, v = liberty_case(_write_patch(tmp_path, rel, text, small), tmp_path / "small")
    assert err is None, err
    assert len(v) == 1 and "not equal to its regeneration byte for byte" in v[0] and "energy: 1 numbers" in v[0], v


_NUM = re.compile(r"-?\d+\.\d*(?:e-?\d+)?")


def _scaled(text: str, cell: str, after: str, factor: float) -> str:
    """text with one number of `cell` multiplied by factor: the largest number on the first
    line after the first occurrence of `after` inside the cell's group that holds numbers."""
    a = text.index(f'cell ("{cell}")')
    k = text.index(after, a)
    while True:
        e = text.index("\n", k + 1)
        line = text[k:e]
        nums = list(_NUM.finditer(line))
        if nums and not line.lstrip().startswith("index_"):
            break
        k = e + 1
    m = max(nums, key=lambda m: abs(float(m.group())))
    return text[:k + m.start()] + f"{float(m.group()) * factor:.6g}" + text[k + m.end():]


def test_entry_comparison_fails_just_past_its_limit(tmp_path):
    """The comparison the fresh build goes through, on damaged copies of a committed file:
    dfxtp_1's clk->Q cell_rise entry scaled by 1.009 passes, by 1.011 or 0.5 fails; a setup
    entry halved, a pin capacitance doubled, a leakage value halved fail; its clk->Q timing
    group removed fails; an untouched copy passes with every difference 0."""
    from alder.char.compare import compare_files, difference
    ref = ROOT / "lib" / f"{corners.CI[0].name}.lib"
    text = ref.read_text()

    def ok(new: str) -> bool:
        p = tmp_path / "d.lib"
        p.write_text(new)
        return compare_files(p, ref).ok

    same = compare_files(ref, ref)
    assert same.ok and same.identical and same.worst == 0 and same.compared > 8000
    assert difference(ref, ref) is None
    flop = "alder_sc__dfxtp_1"
    # one internal energy off by 1e-5 (a unit or two in its 6th digit): inside 1 %, not the same file
    e = tmp_path / "e.lib"
    e.write_text(_scaled(text, flop, "rise_power", 1 + 1e-5))
    r = compare_files(e, ref)
    assert r.ok and not r.identical and list(r.changed) == ["energy"] and r.changed["energy"][0] == 1
    assert "energy: 1 numbers" in difference(e, ref)
    assert ok(_scaled(text, flop, "cell_rise", 1.009))
    assert not ok(_scaled(text, flop, "cell_rise", 1.011))
    assert not ok(_scaled(text, flop, "cell_rise", 0.5))
    assert not ok(_scaled(text, flop, "setup_rising", 0.5))
    assert not ok(_scaled(text, flop, "  capacitance :", 2.0))
    assert not ok(_scaled(text, flop, "leakage_power", 0.5))
    a = text.index(f'cell ("{flop}")')
    t0 = text.index('timing_type : "rising_edge"', a)
    t0 = text.rindex("timing () {", a, t0)
    t1 = text.index("\n      }\n", t0) + len("\n      }")
    assert not ok(text[:t0] + text[t1:])


LEAK_SPREAD_MAX = 10.0     # settled states of one flop differ ~1.3-2.3x (tt: 0.63-1.46 nW)
TT_FLOP_LEAK_MAX_NW = 10.0  # tt 27 C, 1.8 V: measured 0.63-1.46 nW per state; a keeper loop left
                           # at its metastable point by a DC op drew 34 uA (61 uW)


@pytest.mark.parametrize("path", COMMITTED, ids=lambda p: p.stem)
def test_flop_leakage_is_from_settled_states(path):
    """Flip-flop leakage per state comes from a clocked, settled transient: no state may
    stand out from the others by a metastable keeper's crowbar current."""
    found = 0
    for flop in FLOPS:
        c = _cells(path).get(flop.full)
        if c is None:
            continue
        vals = [float(g["value"]) for g in c.get_groups("leakage_power")]
        assert len(vals) == 2 ** len([p for p in flop.pins if p.direction == "input"]), flop.name
        lo, hi = min(vals), max(vals)
        assert lo > 0 and hi / lo < LEAK_SPREAD_MAX, f"{path.name} {flop.name}: {lo:.3g}..{hi:.3g} nW"
        if "tt_027C" in path.name:
            assert hi < TT_FLOP_LEAK_MAX_NW, f"{path.name} {flop.name}: {hi:.3g} nW"
        found += 1
    assert found == len(FLOPS), f"{path.name}: {found} of {len(FLOPS)} flops"


# ---- issue 13, item 4: max_capacitance from the real drive, dont_use on VDDL cells ----------
KIT_TT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DRIVE_FAMILIES = [("inv_1", "inv_2", "inv_4"), ("buf_2", "buf_4"), ("sdfxtp_1", "sdfxtp_2"),
                  ("lsdcvs_1", "lsdcvs_2")]


def _max_caps(text: str) -> dict[str, float]:
    """{cell: the max_capacitance of its (first) output} of a Liberty text."""
    out, cell = {}, None
    for ln in text.splitlines():
        m = re.match(r'\s*cell \("(?:alder_sc__|sky130_fd_sc_hd__)?([^"]+)"\)', ln)
        if m:
            cell = m.group(1)
        m = re.match(r"\s*max_capacitance : ([0-9.e-]+)", ln)
        if m and cell and cell not in out:
            out[cell] = float(m.group(1))
    return out


def max_cap_problems(ours: dict[str, float], kit: dict[str, float]) -> list[str]:
    """Every family must grow with drive, and every cell with a kit namesake must reach the
    kit's max_capacitance (same function and drive)."""
    bad = []
    for fam in DRIVE_FAMILIES:
        v = [ours[c] for c in fam]
        if not all(a < b for a, b in zip(v, v[1:])):
            bad.append(f"{fam}: max_capacitance {v} does not grow with drive")
    for c, k in kit.items():
        if c in ours and ours[c] < k:
            bad.append(f"{c}: max_capacitance {ours[c]:.4g} pF below the kit's {k:.4g} pF")
    return bad


def test_max_capacitance_follows_the_drive_and_reaches_the_kit():
    """The extracted netlists name device terminals Y.t1 (behind the wiring resistance); the
    drive width is read through the resistors, so max_capacitance (the last load index) grows
    with the drive and reaches the kit's for the same function and drive (kit tt 25 C, ours tt
    27 C).  The old defect (0.0331 pF on every output) fails the same check."""
    kit_all = _max_caps(KIT_TT.read_text())
    ours = _max_caps((ROOT / "lib" / f"{corners.CI[0].name}.lib").read_text())
    kit = {c: kit_all[c] for c in ("inv_1", "inv_2", "inv_4", "buf_2", "buf_4", "dfxtp_1", "sdfxtp_1",
                                   "sdfxtp_2", "edfxtp_1", "sedfxtp_1")}
    assert max_cap_problems(ours, kit) == []
    old = {c: 0.0331 for c in ours}
    assert len(max_cap_problems(old, kit)) == len(DRIVE_FAMILIES) + len(kit)
    just = {**ours, "inv_1": kit["inv_1"] * 0.99}
    assert max_cap_problems(just, kit) == [f"inv_1: max_capacitance {kit['inv_1'] * 0.99:.4g} pF below "
                                           f"the kit's {kit['inv_1']:.4g} pF"]


def test_extracted_drive_width_equals_the_schematic():
    """The root cause of the old defect: CellSpec.drive_width on the extracted netlist
    (build/pex) is the schematic's for every output; with the output's resistors removed from
    a copy it falls to the floor (the check can fail)."""
    from alder.char.spec import load_cell
    pex = ROOT / "build" / "pex"
    for c in cells.layout_cells():
        if c.physical_only or c.kind == "tie":
            continue
        ext, sch = load_cell(c.name, pex), load_cell(c.name)
        for o in sch.outputs:
            assert abs(ext.drive_width(o.name) - sch.drive_width(o.name)) < 1e-6, (c.name, o.name)
    inv = load_cell("inv_1", pex)
    inv.netlist_text = "\n".join(l for l in inv.netlist_text.splitlines()
                                 if not (l.startswith("R") and " Y " in f" {l} "))
    assert inv.drive_width("Y") == 0.2


def dont_use_problems(text: str) -> list[str]:
    """Every cell with a VDDL pg_pin (level converters, level-converting flops) must be
    dont_use; no other characterizable cell may be."""
    bad = []
    for m in re.finditer(r'\n  cell \("([^"]+)"\) \{(.*?)\n  \}', text, re.S):
        name, body = m.groups()
        vddl, du = 'pg_pin ("VDDL")' in body, "dont_use : true;" in body
        if vddl != du:
            bad.append(f"{name}: {'VDDL cell without' if vddl else 'single-supply cell with'} dont_use")
    return bad


@pytest.mark.parametrize("path", COMMITTED, ids=lambda p: p.stem)
def test_dual_supply_cells_are_dont_use(path):
    text = path.read_text()
    assert dont_use_problems(text) == []
    assert text.count("dont_use : true;") == sum(1 for c in cells.layout_cells()
                                                  if not c.physical_only and "VDDL" in c.supplies)


def test_dont_use_check_fails_on_a_damaged_copy():
    text = (ROOT / "lib" / f"{corners.CI[0].name}.lib").read_text()
    a = text.index('cell ("alder_sc__lsnand2_1")')
    b = text.index("dont_use : true;", a)
    assert dont_use_problems(text[:b] + text[b + len("dont_use : true;"):]) == \
        ["alder_sc__lsnand2_1: VDDL cell without dont_use"]
    c = text.index('cell ("alder_sc__inv_1")')
    d = text.index("\n", c) + 1
    assert dont_use_problems(text[:d] + "    dont_use : true;\n" + text[d:]) == \
        ["alder_sc__inv_1: single-supply cell with dont_use"]
