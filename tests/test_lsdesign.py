"""Level converters (cells/ls*): measured full swing and static current at schematic level.

Runs the Fig. 1 bench (alder/lsdesign/bench.py) from the committed CDL netlists at
tt 27 C (VDDL 1.2 / 0.9 V) and ss 125 C (VDDH 1.62 V, VDDL 1.08 / 0.81 V): two
ngspice processes, about 1-3 minutes.  The full 16-corner sweep, the paper tables
and the kit comparison run outside the tests: `python -m alder.lsdesign.accept`.
"""
from __future__ import annotations

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alder.lsdesign import accept, bench  # noqa: E402
from alder.lsdesign.finalize import CELLS  # noqa: E402
from tech.corners import Corner  # noqa: E402

if not all((ROOT / "cells" / c / f"alder_sc__{c}.cdl").exists() for c in CELLS):
    pytest.skip("level-converter cells not committed yet (sizing unfinished, see the lsdesign hand-back)",
                allow_module_level=True)

CORNERS = [(Corner("tt", 27, 1.80, 1.20), [1.20, 0.90]), (Corner("ss", 125, 1.62, 1.08), [1.08, 0.81])]


def _run(arg):
    corner, vls = arg
    bs = []
    for vl in vls:
        for c in CELLS:
            bs += accept.cell_benches(c, vl)
    res = bench.simulate(corner, vls, bs, 4e-9, bench.BUILD / "pytest" / f"{corner.proc}")
    leak = accept.ref_inv_leak(corner, {c: accept.cell_sizes(c) for c in CELLS})
    return corner.name, vls, res, leak


@pytest.fixture(scope="module")
def measured():
    with ProcessPoolExecutor(2) as ex:
        return list(ex.map(_run, CORNERS))


def _by_cell(measured):
    for cname, vls, res, leak in measured:
        for key, m in res.items():
            cell, vl, _ = key.split("|")
            yield cname, cell, float(vl), m, leak[cell]


def test_all_cells_present():
    for c in CELLS:
        assert (ROOT / "cells" / c / f"alder_sc__{c}.cdl").exists()
        assert (ROOT / "cells" / c / "cell.toml").exists()


def test_cdl_bodies():
    """Every pfet body on VPB, every nfet body on VNB; ports in the agreed order."""
    for c in CELLS:
        txt = (ROOT / "cells" / c / f"alder_sc__{c}.cdl").read_text()
        for ln in txt.splitlines():
            f = ln.split()
            if ln.startswith(".SUBCKT"):
                assert f[-6:] == ["VGND", "VNB", "VPB", "VPWR", "VDDL", "X"], ln
            if ln.startswith(("XM", "XC")):
                assert f[4] == ("VPB" if "pfet" in f[5] else "VNB"), ln


def test_full_swing(measured):
    bad = [(cn, cell, vl, m["swing_margin"]) for cn, cell, vl, m, _ in _by_cell(measured)
           if not m["full_swing"]]
    assert not bad, f"not full swing (corner, cell, VDDL, worst distance from rail V): {bad}"


def test_switches_within_half_period(measured):
    slow = [(cn, cell, vl, m["delay"]) for cn, cell, vl, m, _ in _by_cell(measured)
            if not m["switched"] or m["delay"] > 2e-9]
    assert not slow, slow


def test_static_current_below_inverter_leakage(measured):
    """DUT VDDH + |VDDL| current in every DC state <= same-size inverter's worse-state leakage."""
    bad = []
    for cn, cell, vl, m, leak in _by_cell(measured):
        ref = max(leak.values())
        for st in ("lo", "hi"):
            i = abs(m[f"iddh_{st}"]) + abs(m[f"iddl_{st}"])
            if i > ref:
                bad.append((cn, cell, vl, st, f"{i:.3g} A > {ref:.3g} A"))
    assert not bad, bad
