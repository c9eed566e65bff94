"""design.seqdesign: the flip-flop netlists simulated at tt (real ngspice runs, < 3 min on 2 cores).

Functional capture (both D values), scan mux, data enable hold, the level-converting
flops with a VDDL-swing D at VDDL 0.9 V, and measured clk->Q / D-to-Q of dfxtp_1
against the kit's sky130_fd_sc_hd__dfxtp_1 in the same bench.
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder.char.spec import read_subckt  # noqa: E402
from design.seqdesign import bench as b, netlists as nl  # noqa: E402
from alder.tools import require  # noqa: E402

CELLS = list(nl.SIZES)


def _func(cell, corner, seq, tag):
    spec = b.our_spec(cell)
    r = b.run_job(spec, b.CORNERS[corner], [], b.func_controls(spec, b.CORNERS[corner], seq),
                  f"test/{tag}")["F"]
    return [r[f"q{k}"] for k in range(len(seq))], r


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_generator_and_rules(cell):
    """committed CDL = generator output; ports; every pfet body on VPB, nfet on VNB;
    widths inside the device bands; VDDL only as a supply (pfet source) port."""
    p = ROOT / "cells" / cell / f"alder_sc__{cell}.cdl"
    assert p.read_text() == nl.cdl(cell)
    ports, devs, _ = read_subckt(p, f"alder_sc__{cell}")
    assert ports == nl.ports(cell)
    for d in devs:
        assert d.b == ("VPB" if d.kind == "p" else "VNB"), d
        assert d.w <= (1.15 if d.kind == "p" else 0.87) + 1e-9 and d.w >= 0.42 - 1e-9, d
        assert "VDDL" not in (d.g, d.d), d
        if "VDDL" == d.s:
            assert d.kind == "p"


@pytest.fixture(scope="module")
def func():
    require("ngspice")
    T = 1.8
    jobs = {
        "dfxtp_1": ("tt", [{"D": 1}, {"D": 0}, {"D": 1}, {"D": 0}]),
        "sdfxtp_1": ("tt", [{"D": 0, "SCE": 1, "SCD": 1}, {"D": 1, "SCE": 1, "SCD": 0},
                            {"D": 1, "SCE": 0, "SCD": 0}, {"D": 0, "SCE": 0, "SCD": 1}]),
        "edfxtp_1": ("tt", [{"D": 1, "DE": 1}, {"D": 0, "DE": 0}, {"D": 0, "DE": 1}, {"D": 1, "DE": 0}]),
        "sedfxtp_1": ("tt", [{"D": 1, "DE": 1}, {"D": 0, "DE": 0}, {"D": 0, "DE": 0, "SCE": 1, "SCD": 0},
                             {"D": 1, "DE": 0, "SCE": 0, "SCD": 1}]),
        "lsdfxtp_1": ("tt09", [{"D": 1}, {"D": 0}, {"D": 1}, {"D": 0}]),
        "lssdfxtp_1": ("tt09", [{"D": 1}, {"D": 0, "SCE": 1, "SCD": 1}, {"D": 1, "SCE": 1, "SCD": 0},
                                {"D": 1}]),
    }
    with ThreadPoolExecutor(3) as ex:
        futs = {c: ex.submit(_func, c, cn, seq, f"func_{c}") for c, (cn, seq) in jobs.items()}
        return {c: f.result() for c, f in futs.items()}


def _bits(q, vdd=1.8):
    assert all(v is not None for v in q), q
    for v in q:
        assert v > 0.95 * vdd or v < 0.05 * vdd, q     # full swing, settled
    return [int(v > vdd / 2) for v in q]


def test_dfxtp_captures_both_values(func):
    assert _bits(func["dfxtp_1"][0]) == [1, 0, 1, 0]


def test_scan_mux_selects_scd_when_sce(func):
    assert _bits(func["sdfxtp_1"][0]) == [1, 0, 1, 0]


def test_enable_holds_when_de_low(func):
    assert _bits(func["edfxtp_1"][0]) == [1, 1, 0, 0]
    assert _bits(func["sedfxtp_1"][0]) == [1, 1, 0, 0]


def test_lc_flop_vddl_0v9_full_swing(func):
    q, r = func["lsdfxtp_1"]
    assert _bits(q) == [1, 0, 1, 0]
    assert r["qmax"] > 0.98 * 1.8 and r["qmin"] < 0.02 * 1.8
    assert _bits(func["lssdfxtp_1"][0]) == [1, 1, 0, 1]


@pytest.fixture(scope="module")
def timing():
    require("ngspice")
    with ThreadPoolExecutor(2) as ex:
        a = ex.submit(b.measure, b.our_spec("dfxtp_1"), b.CORNERS["tt"], energy=False, leak=False,
                      tag="test/t_ours_dfxtp_1")
        k = ex.submit(b.measure, b.kit_spec("dfxtp_1"), b.CORNERS["tt"], energy=False, leak=False,
                      tag="test/t_kit_dfxtp_1")
        return a.result(), k.result()


def test_dfxtp_clkq_and_d2q_not_worse_than_kit(timing):
    ours, kit = timing
    for k in ("clkq_r", "clkq_f", "d2q"):
        assert ours[k] is not None and kit[k] is not None
        assert 0.05 < ours[k] <= kit[k] * 1.0, (k, ours[k], kit[k])
    assert ours["n_dev"] <= kit["n_dev"] and ours["w_tot"] <= kit["w_tot"]


# ---- reports/sequentials.md (bench/seq_compare.py): figures re-measured or recomputed
REPORT = ROOT / "reports" / "sequentials.md"


def _seq_compare():
    """bench/seq_compare.py (the kit comparison lives under bench/, not in the library)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("seq_compare", ROOT / "bench" / "seq_compare.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _report_rows(section: str, nkey: int = 1) -> dict:
    """{first column (first nkey columns joined by ':'): other cells} of the tables under '## <section>'."""
    text = REPORT.read_text()
    i = text.index(f"## {section}")
    rows = {}
    for ln in text[i:].splitlines()[1:]:
        if ln.startswith("## "):
            break
        if ln.startswith("| ") and not ln.startswith("|---"):
            c = [x.strip() for x in ln.strip("|").split("|")]
            rows[":".join(c[:nkey])] = c[nkey:]
    return rows


def test_report_areas_and_area_goal_follow_the_lefs():
    """area column = LEF SIZE (ours and kit), and the 1.1x verdict follows from it."""
    sq = _seq_compare()
    A = sq.areas()
    tt = _report_rows(sq.CORNER_LABEL["tt"])
    goals = _report_rows("Goals (issue 5)", 2)
    for c in sq.STD:
        assert float(tt[f"alder_sc__{c} (pex)"][6]) == pytest.approx(A[f"alder_sc__{c}"], abs=0.01)
        assert float(tt[f"sky130_fd_sc_hd__{c} (kit sch)"][6]) == pytest.approx(A[f"sky130_fd_sc_hd__{c}"], abs=0.01)
        ratio = A[f"alder_sc__{c}"] / A[f"sky130_fd_sc_hd__{c}"]
        row = goals[f"{c}:tt"]
        assert row[4] == f"{ratio:.2f}x"
        assert row[7] == ("met" if ratio <= sq.AREA_GOAL else "missed")


def test_report_kit_liberty_reference_reproduces():
    """the kit-Liberty column is the kit's own tables read in place (no simulation)."""
    sq = _seq_compare()
    goals = _report_rows("Goals (issue 5)", 2)
    k = sq.kit_liberty("dfxtp_1", "tt")
    assert 0.1 < k["clkq_r"] < 1.0 and 0.1 < k["clkq_f"] < 1.0
    row = goals["dfxtp_1:tt"]
    assert row[8].split(" / ")[1] == f"{max(k['clkq_r'], k['clkq_f']):.3f}"
    assert row[9].split(" / ")[1] == f"{k['d2q']:.3f}"


def test_report_pex_dfxtp_clkq_reproduces(built):
    """re-simulate our extracted dfxtp_1 at tt (timing only, ~30 s): clk->Q and D-to-Q as reported.
    The extracted netlist is made here from the freshly built GDS (fixture `built`)."""
    from alder import cells, pex
    require("magic", "ngspice")
    pex.extract_rc(cells.load_cell("dfxtp_1"))
    sq = _seq_compare()
    spec = b.our_spec("dfxtp_1", sq.our_netlist("dfxtp_1", "pex"))
    r = b.measure(spec, b.CORNERS["tt"], energy=False, leak=False, tag="test/pex_dfxtp_1")
    rep = _report_rows(sq.CORNER_LABEL["tt"])["alder_sc__dfxtp_1 (pex)"]
    cr, cf = (float(x) for x in rep[0].split(" / "))
    assert r["clkq_r"] == pytest.approx(cr, abs=0.002) and r["clkq_f"] == pytest.approx(cf, abs=0.002)
    assert r["d2q"] == pytest.approx(float(rep[3].strip("*")), abs=0.004)   # bisection step ~0.7 ps x2
