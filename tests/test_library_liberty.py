"""The committed Liberty files (lib/alder_sc__<corner>.lib, from `make lib`)."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from alder import cells
from alder.gds import T

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tech import corners  # noqa: E402

CI_FILES = [ROOT / "lib" / f"{c.name}.lib" for c in corners.CI]


@pytest.fixture(scope="module", params=CI_FILES, ids=lambda p: p.stem)
def libfile(request):
    assert request.param.is_file(), f"{request.param} missing: run make lib"
    return request.param


def _cells(path):
    return {str(c.args[0]).strip('"'): c for c in parse_liberty(path.read_text()).get_groups("cell")}


def test_every_characterizable_cell_is_in_every_ci_corner(libfile):
    have = set(_cells(libfile))
    # flip-flops are added by make lib-seq (slow); see Makefile
    want = {c.full for c in cells.layout_cells() if not c.physical_only and c.kind != "seq"}
    assert want <= have, want - have
    assert not any("sky130_fd_sc" in n for n in have)


def test_area_matches_layout(libfile):
    for name, c in _cells(libfile).items():
        cell = cells.load_cell(name.removeprefix(cells.PREFIX))
        assert abs(float(c["area"]) - cell.sites * T.SITE_WIDTH * T.ROW_HEIGHT) < 1e-3, name


def test_opensta_reads_without_warnings(libfile, tmp_path):
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {libfile}\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"(?i)warning|error", out), out


def test_yosys_reads_without_warnings(libfile):
    r = subprocess.run(["yosys", "-p", f"read_liberty -lib {libfile}"], capture_output=True, text=True)
    out = (r.stdout + r.stderr).replace("0 warnings", "")
    assert r.returncode == 0 and not re.search(r"(?i)warning|error", out), out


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
    import numpy as np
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
