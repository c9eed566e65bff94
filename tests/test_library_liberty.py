"""The committed Liberty files (lib/alder_sc__<corner>.lib: `make lib` for the four CI
corners, `make corners` for all sixteen).

CI cost: every committed file is parsed once by liberty-parser and read by OpenSTA and
Yosys (about 5 s per file on one core); no simulation.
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
ALL_FILES = sorted((ROOT / "lib").glob("*.lib"))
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
    for path in ALL_FILES:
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


def test_committed_files_are_the_corner_sets():
    names = {p.stem for p in ALL_FILES}
    # make corners writes all sixteen; the four CI corners are among them (make lib)
    assert {c.name for c in corners.CI} <= names
    assert names == {c.name for c in corners.FULL}, names ^ {c.name for c in corners.FULL}


@pytest.mark.parametrize("libfile", ALL_FILES, ids=lambda p: p.stem)
def test_every_characterizable_cell_is_in_every_corner(libfile):
    have = set(_cells(libfile))
    want = {c.full for c in cells.layout_cells() if not c.physical_only}
    assert want <= have, want - have
    assert not any("sky130_fd_sc" in n for n in have)


def test_area_matches_layout(libfile):
    for name, c in _cells(libfile).items():
        cell = cells.load_cell(name.removeprefix(cells.PREFIX))
        assert abs(float(c["area"]) - cell.sites * T.SITE_WIDTH * T.ROW_HEIGHT) < 1e-3, name


@pytest.mark.parametrize("path", ALL_FILES, ids=lambda p: p.stem)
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
    """Issue 3's list for sequential cells, on every flop in every CI corner.  (Over all sixteen
    files two checks here fail: clk->Q fall_transition dips by up to 0.9 ps between the two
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


def test_fresh_ci_build_reproduces_the_committed_liberty():
    """make test rebuilds the combinational cells into build/lib-ci (make lib-ci);
    their tables must agree with the committed lib/ (the library is current)."""
    fresh_dir = ROOT / "build" / "lib-ci"
    for k in corners.CI:
        fresh = fresh_dir / f"{k.name}.lib"
        assert fresh.is_file(), f"{fresh} missing: run make lib-ci"
        a, b = _cells(fresh), _cells(ROOT / "lib" / f"{k.name}.lib")
        for name, cf in a.items():
            assert name in b, f"{name} missing from committed lib/{k.name}.lib"
            out = "Y" if "inv" in name else "X" if "buf" in name or "ls" in name else None
            if out is None:
                continue
            for tab in ("cell_rise", "cell_fall"):
                x, y = _mid(cf, out, tab), _mid(b[name], out, tab)
                assert abs(x - y) <= 0.01 * y + 1e-4, (k.name, name, tab, x, y)


LEAK_SPREAD_MAX = 10.0     # settled states of one flop differ ~1.3-2.3x (tt: 0.63-1.46 nW)
TT_FLOP_LEAK_MAX_NW = 10.0  # tt 27 C, 1.8 V: measured 0.63-1.46 nW per state; a keeper loop left
                           # at its metastable point by a DC op drew 34 uA (61 uW)


@pytest.mark.parametrize("path", ALL_FILES, ids=lambda p: p.stem)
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
