"""Level converters (cells/ls*): measured figures of the committed cells, schematic level.

Runs the Fig. 1 bench (design/lsdesign/bench.py) from the committed CDL netlists at
tt 27 C (VDDL 1.2 / 0.9 V) and ss 125 C (VDDH 1.62 V, VDDL 1.08 / 0.81 V), with the
reference alder_sc__inv_2 in the same run: two ngspice processes, about 1 minute;
plus the input-noise check (FO4 + one glitch deck, ~30 s, one process).
The 16-corner sweep and the kit comparison run outside the tests:
`python -m design.lsdesign.accept` (results in reports/level_converters.md).
Only cells that held full swing at all 16 corners are committed (finalize.py); the
designs that did not (PG, STR1, STR5, STR6 ...) are reported, not tested here.
"""
from __future__ import annotations

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design.lsdesign import accept, bench, topo  # noqa: E402
from design.lsdesign.finalize import shipped  # noqa: E402
from design.lsdesign.opt import inv_ref_bench  # noqa: E402
from alder.tools import require  # noqa: E402
from tech.corners import Corner  # noqa: E402

CELLS = shipped()

CORNERS = [(Corner("tt", 27, 1.80, 1.20), [1.20, 0.90]), (Corner("ss", 125, 1.62, 1.08), [1.08, 0.81])]

# worst-edge delay (ps) measured by `python -m design.lsdesign.accept` at tt 27 C, per VDDL
# (reports/level_converters.md; the lsdcvs v2 figures: `python -m design.dcvs_v2.accept`, the
# schematic rows of design/dcvs_v2/FINDINGS.md); the test allows +-15 %.
# key: (cell, VDDL, bench index of accept.cell_benches: 1-input cells 0; NAND 1 = A switching
# with B = 1, NOR 0 = A switching with B = 0)
TT_DELAY_PS = {
    ("lsdcvs_1", 1.2, 0): 329, ("lsdcvs_1", 0.9, 0): 617,
    ("lsdcvs_2", 1.2, 0): 402, ("lsdcvs_2", 0.9, 0): 719,
    ("lsnand2_1", 1.2, 1): 916, ("lsnand2_1", 0.9, 1): 1506,
    ("lsnor2_1", 1.2, 0): 752, ("lsnor2_1", 0.9, 0): 1479,
}


def test_level_converters_are_committed():
    """the tests below are parametrized over the committed converters: none committed is a failure"""
    assert CELLS, "design/lsdesign/finalize.py shipped(): no level-converter cell committed (cells/ls*)"


def _run(arg):
    corner, vls = arg
    bs = []
    for vl in vls:
        for c in CELLS:
            bs += accept.cell_benches(c, vl)
        for n in (1, 2):
            bs.append(inv_ref_bench(f"inv2x{n}|{vl}", vl, bench.N_LOAD * n))
    res = bench.simulate(corner, vls, bs, 6e-9, bench.BUILD / "pytest" / f"{corner.proc}")
    leak = accept.ref_inv_leak(corner, {c: accept.cell_sizes(c) for c in CELLS})
    return corner.name, vls, res, leak


@pytest.fixture(scope="module")
def measured():
    require("ngspice")
    with ProcessPoolExecutor(2) as ex:
        return list(ex.map(_run, CORNERS))


def _by_cell(measured):
    for cname, vls, res, leak in measured:
        for key, m in res.items():
            if key.startswith("inv2x"):
                continue
            cell, vl, idx = key.split("|")
            yield cname, cell, float(vl), m, leak[cell], res, int(idx)


def test_cdl_bodies_and_flavours():
    """Every pfet body on VPB, every nfet body on VNB; ports in the agreed order; each device
    has a comment line naming its Vt flavour; hvt L outside the leaky ss model bin."""
    for c in CELLS:
        txt = (ROOT / "cells" / c / f"alder_sc__{c}.cdl").read_text()
        lines = txt.splitlines()
        for i, ln in enumerate(lines):
            f = ln.split()
            if ln.startswith(".SUBCKT"):
                assert f[-6:] == ["VGND", "VNB", "VPB", "VPWR", "VDDL", "X"], ln
            if ln.startswith(("XM", "XC")):
                assert f[4] == ("VPB" if "pfet" in f[5] else "VNB"), ln
                assert f[6].startswith("w=") and f[7].startswith("l="), ln
                wmax = topo.PMAX if "pfet" in f[5] else topo.NMAX
                assert float(f[6][2:]) <= wmax + 1e-9 or ln.startswith("XC"), ln
                if "hvt" in f[5]:
                    assert not (topo.HVT_L_BAD[0] <= float(f[7][2:]) <= topo.HVT_L_BAD[1]), ln
                com = next(lines[j] for j in range(i, -1, -1) if lines[j].startswith("* "))
                assert ("LOW Vt" in com) == ("lvt" in f[5]) and ("HIGH Vt" in com) == ("hvt" in f[5]), ln
        toml = (ROOT / "cells" / c / "cell.toml").read_text()
        assert 'kind = "levelshifter"' in toml and 'generator = "magic"' in toml
        assert 'supplies = ["VPWR", "VGND", "VPB", "VNB", "VDDL"]' in toml


def test_full_swing(measured):
    bad = [(cn, cell, vl, m["swing_margin"]) for cn, cell, vl, m, _, _, _ in _by_cell(measured)
           if not m["full_swing"]]
    assert not bad, f"not full swing (corner, cell, VDDL, worst distance from rail V): {bad}"


# The DCVS cells' input-capacitance limit is issue 12's (the kit lsbuf's, extracted, same bench):
# tests/test_converter_targets.py. The other converters keep the limit of their sizing (inv_2).
ISSUE12_CIN = ("lsdcvs_1", "lsdcvs_2")


def test_input_cap_within_inv2(measured):
    """C_in per pin <= alder_sc__inv_2's C_in measured in the same bench (limit of the sizing),
    for the converters other than the issue-12 DCVS cells."""
    bad = []
    for cn, cell, vl, m, _, res, _ in _by_cell(measured):
        if "_tt_" not in cn or cell in ISSUE12_CIN:
            continue
        ref = res[f"inv2x1|{vl}"]["cin"]
        if m["cin"] > ref:
            bad.append((cell, vl, m["cin"], ref))
    assert not bad, bad


def test_tt_delay_matches_report(measured):
    n = 0
    for cn, cell, vl, m, _, _, idx in _by_cell(measured):
        if "_tt_" not in cn or (cell, vl, idx) not in TT_DELAY_PS:
            continue
        n += 1
        exp = TT_DELAY_PS[(cell, vl, idx)]
        assert m["switched"], (cell, vl)
        assert abs(m["delay"] * 1e12 - exp) <= 0.15 * exp, (cell, vl, m["delay"], exp)
    assert n == len([k for k in TT_DELAY_PS if k[0] in CELLS])


def test_static_current_below_inverter_leakage(measured):
    """DUT VDDH + |VDDL| current in every DC state <= same-size inverter's worse-state leakage
    (std-Vt, built from fingers like a cell; currents below accept.I_FLOOR count as zero)."""
    bad = []
    for cn, cell, vl, m, leak, _, _ in _by_cell(measured):
        ref = max(max(leak.values()), accept.I_FLOOR)
        for st in ("lo", "hi"):
            i = abs(m[f"iddh_{st}"]) + abs(m[f"iddl_{st}"])
            if i > ref:
                bad.append((cn, cell, vl, st, f"{i:.3g} A > {ref:.3g} A"))
    assert not bad, bad


# ------------------------------------------------------------------ input-noise test (measurement 5)
# Reported by `python -m design.lsdesign.noise` (reports/level_converters.md section 5), tt 27 C:
# FO4 (ps) of inv_2 at VDDL, and the failing positive-glitch peak (V) at VDDL 0.9 V nominal.
NOISE_FO4_PS = {1.2: 110.6, 0.9: 378.6}
NOISE_POS_FAIL_V = {"lsdcvs_1": 0.981, "inv_2 (VDDL)": 1.107}
NOISE_STEP_V = 0.02     # the test checks no-fail at peak - step and fail at peak + step


def test_noise_fo4_and_glitch_failure():
    """FO4 within 5 % of the report; a positive glitch 20 mV below the reported failing peak leaves
    the output on its side of half its high level, 20 mV above it crosses (one ngspice run each)."""
    from design.lsdesign import noise
    fo = noise.fo4()
    for vl, ps in NOISE_FO4_PS.items():
        assert abs(fo[vl] * 1e12 - ps) <= 0.05 * ps, (vl, fo[vl], ps)
    cs = [c for c in noise.cases({vl: NOISE_FO4_PS[vl] * 1e-12 for vl in noise.VDDLS})
          if c["var"] == "nom" and c["pol"] == "pos" and c["vddl0"] == 0.9 and c["dut"] in NOISE_POS_FAIL_V]
    assert len(cs) == len(NOISE_POS_FAIL_V)
    amps = [NOISE_POS_FAIL_V[c["dut"]] + s * NOISE_STEP_V for s in (-1, 1) for c in cs]
    res = noise.run_glitch((cs + cs, amps, "pytest"))
    below, above = res[:len(cs)], res[len(cs):]
    for c, r in zip(cs, below):
        assert not noise.failed(c, r), (c["dut"], "fails below the reported peak", r)
    for c, r in zip(cs, above):
        assert noise.failed(c, r), (c["dut"], "does not fail above the reported peak", r)
