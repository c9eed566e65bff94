"""Issue-12 targets of the DCVS converters against reports/unmet.md, both ways.

The converter bench (bench/converters.py) is run here, cache-free in the test's own folder, on the
extracted lsdcvs_1 / lsdcvs_2 (build/pex, made by `make lib-ci` -> pex) beside the kit lsbuf
extracted with our Magic recipe, at the conditions the targets need (tt 27C 1.2 / 0.9 V, ss 125C
1.08 / 0.81 V, ss -40C 0.81 V with an ideal input, and 4x the load at tt and ss 125C). Then:
- a target the cells meet has no row on the unmet list (a row leaves the list when its target is
  met), and a target they miss has its row, whose measured delays agree with this run within 10 %;
- each target's check flips exactly at its limit (a copy of the results with the figure just
  inside and just past it).
The bench's figures themselves are checked against an independent deck in test_converter_bench.py.
"""
from __future__ import annotations

import copy
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import converters as cb  # noqa: E402
from alder import unmet  # noqa: E402
from alder.tools import cores, require  # noqa: E402

KIT = f"{cb.KIT_LS}/kit_pex"


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    require("ngspice")
    work = tmp_path_factory.mktemp("convtargets")
    return cb.measure(cells=cb.TARGET_CELLS, conditions=cb.TARGET_CONDITIONS, kinds=("kit_pex", "pex"),
                      jobs=cores(), workdir=work, long_hold=cb.HOLD, fo4_load=False, sweep=False,
                      drive=True, log=lambda *_: None)


@pytest.fixture(scope="module")
def rows():
    return {r["id"]: r for r in unmet.parse(ROOT / "reports" / "unmet.md")}


def _numbers(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"\d+\.\d+|\d+", text)]


def test_every_target_is_judged(res):
    ids = {t["id"] for t in cb.targets(res)}
    for cell in cb.TARGET_CELLS:
        for tid, *_ in cb.SPEED_TARGETS:
            assert f"conv-speed-{cell}-{tid}" in ids
        assert f"conv-cin-{cell}" in ids
    assert "conv-drive-lsdcvs_2" in ids


def test_unmet_list_matches_the_bench(res, rows):
    for t in cb.targets(res):
        if t["met"]:
            assert t["id"] not in rows, f"{t['id']}: met ({t['measured']}) but still on reports/unmet.md"
            continue
        assert t["id"] in rows, f"{t['id']}: not met ({t['measured']}; {t['target']}) and not on reports/unmet.md"
        if t["id"].startswith("conv-speed-"):
            got = _numbers(rows[t["id"]]["measured"])[:2]
            for listed, now in zip(got, t["values"]):
                assert now is not None, t
                assert abs(listed - now * 1e9) <= 0.10 * now * 1e9, \
                    f"{t['id']}: unmet list says {got} ns, the bench measures {t['measured']}"


def test_no_stale_dcvs_rows(res, rows):
    """Every DCVS row id on the list is a target this bench judges (no row outlives its target)."""
    judged = {t["id"] for t in cb.targets(res)}
    stale = [i for i in rows if re.match(r"conv-(speed|cin|leak|energy|drive)-lsdcvs_", i) and i not in judged]
    assert not stale, stale


def _find(ts, tid):
    return next(t for t in ts if t["id"] == tid)


def _set(res, row, cond, **kv):
    r = copy.deepcopy(res)
    r["main"][row][cond].update(kv)
    return r


@pytest.mark.parametrize("tid,cond,lim,strict", [
    ("conv-speed-lsdcvs_1-tt1v2", "tt_27C_1.80_1.20", cb.T_WORST_TT12, False),
    ("conv-speed-lsdcvs_1-ss125-1v08", "ss_125C_1.62_1.08", cb.T_PERIOD_EDGE, True),
    ("conv-speed-lsdcvs_1-ssm40-0v81", "ss_-40C_1.62_0.81_ideal", cb.T_SLOW_SSM40, False),
])
@pytest.mark.parametrize("edge", ["tpLH", "tpHL"])
def test_speed_check_flips_at_its_limit(res, tid, cond, lim, strict, edge):
    row = "lsdcvs_1/pex"
    base = {"tpLH": 0.5 * lim, "tpHL": 0.5 * lim, "tpLH_status": "ok", "tpHL_status": "ok"}
    inside = _set(res, row, cond, **base | {edge: lim * (0.999 if strict else 1.0)})
    past = _set(res, row, cond, **base | {edge: lim * 1.001})
    assert _find(cb.targets(inside), tid)["met"]
    assert not _find(cb.targets(past), tid)["met"]
    stuck = _set(res, row, cond, **base | {f"{edge}_status": "no switch"})
    assert not _find(cb.targets(stuck), tid)["met"]


def test_cin_leak_energy_checks_flip_at_their_limits(res):
    row, tt = "lsdcvs_1/pex", "tt_27C_1.80_1.20"
    k = res["main"][KIT][tt]
    assert not _find(cb.targets(_set(res, row, tt, cin=k["cin"] * 1.001)), "conv-cin-lsdcvs_1")["met"]
    assert _find(cb.targets(_set(res, row, tt, cin=k["cin"])), "conv-cin-lsdcvs_1")["met"]
    for st in ("A_low", "A_high"):
        lim = cb.T_LEAK_X * k[f"i_vddh_{st}"]
        tid = f"conv-leak-lsdcvs_1-{tt}"
        assert _find(cb.targets(_set(res, row, tt, **{f"i_vddh_{st}": lim})), tid)["met"]
        assert not _find(cb.targets(_set(res, row, tt, **{f"i_vddh_{st}": lim * 1.001})), tid)["met"]
    ek = k["energy"]["dut_vddh"] + k["energy"]["dut_vddl"]
    en = dict(res["main"][row][tt]["energy"])
    tid = f"conv-energy-lsdcvs_1-{tt}"
    assert _find(cb.targets(_set(res, row, tt, energy=en | {"dut_vddh": ek - en["dut_vddl"]})), tid)["met"]
    assert not _find(cb.targets(_set(res, row, tt, energy=en | {"dut_vddh": 1.001 * ek - en["dut_vddl"]})),
                     tid)["met"]


def test_drive_check_flips(res):
    d1, d2 = "lsdcvs_1/pex", "lsdcvs_2/pex"
    r = copy.deepcopy(res)
    for c in r["drive"][d2]:
        r["drive"][d2][c]["worst"] = 0.999 * r["drive"][d1][c]["worst"]
    assert _find(cb.targets(r), "conv-drive-lsdcvs_2")["met"]
    k = cb.DRIVE_CONDITIONS[0].key
    r["drive"][d2][k]["worst"] = r["drive"][d1][k]["worst"]
    assert not _find(cb.targets(r), "conv-drive-lsdcvs_2")["met"]
