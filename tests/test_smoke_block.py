"""Smoke block: the alder_sc cells placed and routed by OpenROAD (alder/smoke.py, flow/smoke/).

Runs the full flow once per variant (a few seconds each) into build/smoke and
build/smoke_allcells and checks the parsed numbers, not just the exit code."""
from __future__ import annotations

import json
import math
from collections import defaultdict

import pytest

from alder import smoke
from alder.smoke import T


@pytest.fixture(scope="module")
def result() -> dict:
    r = smoke.run()
    assert r == json.loads((smoke.OUT_DIR / "result.json").read_text())
    return r


@pytest.fixture(scope="module")
def insts(result) -> list[dict]:
    return smoke.read_instances(smoke.OUT_DIR / "instances.tsv")


def test_netlist_in_sync_with_generator():
    assert smoke.VERILOG.read_text() == smoke.verilog(smoke.netlist())


def test_make_tracks_from_template():
    lines = smoke.make_tracks_tcl().splitlines()
    assert len(lines) == len(T.TRACKS) == 6
    assert "make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37" in lines


def test_flow_clean(result):
    assert result["returncode"] == 0
    assert result["instances"] >= 50
    assert result["violations"] == 0
    assert result["pin_access_errors"] == 0
    assert result["pins_without_access"] == 0
    assert result["unrouted_nets"] == 0
    assert result["dr_violations_per_iter"] and result["dr_violations_per_iter"][-1] == 0
    assert result["gr_overflow"] == 0
    assert 0 < result["wirelength_um"] < 5000


def test_only_our_cells(insts, result):
    assert len(insts) == result["instances_total"]
    assert all(i["master"].startswith(T.CELL_PREFIX) for i in insts)
    logic = {i["master"] for i in insts} - {T.TAPCELL} - {T.CELL_PREFIX + f for f in smoke.FILLERS}
    assert logic == {T.CELL_PREFIX + c for c in ("inv_1", "inv_2", "inv_4", "buf_2", "buf_4", "conb_1")}
    assert result["fillers"] > 0


def test_routed_def_uses_template_tracks():
    text = (smoke.OUT_DIR / "smoke.def").read_text()
    dbu = 1000
    xo, xp, yo, yp = T.TRACKS["met1"]
    assert f"TRACKS Y {round(yo * dbu)} DO" in text and f"STEP {round(yp * dbu)} LAYER met1" in text
    assert T.SITE_NAME in text


def test_taps_at_recorded_spacing(insts, result):
    """Taps every 2*TAP_DISTANCE in a row (checkerboard); every site of every row has a
    tap within TAP_DISTANCE (+ one site) horizontally in its own or a neighbouring row."""
    d = result["tap_distance_um"]
    assert d == T.TAP_DISTANCE and result["taps"] > 0
    rows = sorted({i["y"] for i in insts})
    taps: dict[float, list[float]] = defaultdict(list)
    for i in insts:
        if i["master"] == T.TAPCELL:
            taps[i["y"]].append(i["x"] + T.SITE_WIDTH / 2)
    for xs in taps.values():
        xs.sort()
        for a, b in zip(xs, xs[1:]):
            assert b - a <= 2 * d + 1e-6, (a, b)
    x0 = min(i["x"] for i in insts)
    x1 = max(i["x"] for i in insts)
    for k, y in enumerate(rows):
        near = [x for r in rows[max(0, k - 1):k + 2] for x in taps.get(r, [])]
        assert near, f"no tap near row y={y}"
        x = x0
        while x <= x1:
            assert min(abs(x - t) for t in near) <= d + T.SITE_WIDTH, (y, x)
            x += T.SITE_WIDTH
        assert math.hypot(d + T.SITE_WIDTH, T.ROW_HEIGHT) <= T.LU_MAX_DISTANCE


def test_parsers_can_fail(tmp_path):
    rpt = tmp_path / "drc.rpt"
    rpt.write_text("violation type: Short\n\tsrcs: a b\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer met1\n"
                   "violation type: Metal Spacing\n\tsrcs: a\n")
    assert smoke.count_drc_violations(rpt) == 2
    assert smoke.violations(rpt, "[INFO DRT-0199]   Number of violations = 0.") == 2
    assert smoke.violations(tmp_path / "missing.rpt", "[INFO DRT-0199]   Number of violations = 0.") == 1
    assert smoke.pin_access_errors("[WARNING DRT-0073] No access point for u1/A.\n") != []
    assert smoke.unrouted_nets("\nNETS 2 ;\n - n1 ( u1 Y ) ( u2 A ) + USE SIGNAL ;\n"
                               " - n2 ( u1 Y ) ( u3 A ) + USE SIGNAL\n + ROUTED met1 ( 0 0 ) ( 10 * ) ;\n"
                               "END NETS\n") == ["n1"]


# ------------------------------------------------------------ allcells --
@pytest.fixture(scope="module")
def allcells_result() -> dict:
    r = smoke.run(variant="allcells")
    on_disk = json.loads((smoke.ALLCELLS_OUT_DIR / "result.json").read_text())
    assert json.dumps(r, sort_keys=True) == json.dumps(on_disk, sort_keys=True)   # NaN-safe
    return r


def test_allcells_netlist_in_sync_with_generator():
    assert smoke.ALLCELLS_VERILOG.read_text() == smoke.verilog(smoke.allcells_netlist(), smoke.ALLCELLS_TOP)


def test_allcells_netlist_covers_every_signal_cell():
    """Every layout cell but taps/fillers, >= 2 times; every net driven once and loaded."""
    from alder.cells import layout_cells
    n = smoke.allcells_netlist()
    want = {T.CELL_PREFIX + c.name for c in layout_cells() if not c.physical_only}
    counts = defaultdict(int)
    for _, master, _ in n.insts:
        counts[master] += 1
    assert set(counts) == want
    assert min(counts.values()) >= 2
    cells = {T.CELL_PREFIX + c.name: c for c in layout_cells()}
    drivers, loads = defaultdict(int), defaultdict(int)
    for _, master, pins in n.insts:
        c = cells[master]
        assert set(pins) == {p.name for p in c.pins}, master
        for p in c.pins:
            (drivers if p.direction == "output" else loads)[pins[p.name]] += 1
        if c.kind == "seq":
            assert pins["CLK"] == "clk"
    for net in n.inputs:
        drivers[net] += 1
    for net in n.outputs:
        loads[net] += 1
    assert all(v == 1 for v in drivers.values()), {k: v for k, v in drivers.items() if v != 1}
    assert set(loads) <= set(drivers) and set(drivers) <= set(loads)


def test_allcells_flow_clean(allcells_result):
    from alder.cells import layout_cells
    r = allcells_result
    want = {T.CELL_PREFIX + c.name for c in layout_cells() if not c.physical_only}
    assert set(r["masters"]) == want, want - set(r["masters"])
    assert min(r["masters"].values()) >= 2
    assert r["no_access_pins"] == []
    assert r["pin_access_errors"] == 0
    assert r["pins_without_access"] == 0
    assert r["returncode"] == 0
    assert r["violations"] == 0
    assert r["unrouted_nets"] == 0
    assert r["dr_violations_per_iter"] and r["dr_violations_per_iter"][-1] == 0


def test_allcells_vddl_connected_not_routed(allcells_result):
    """VDDL: every level-converter VDDL pin on one special power net, left unwired,
    and never handed to the signal router."""
    from alder.cells import layout_cells
    n_ls = smoke.ALLCELLS_REPS * sum("VDDL" in c.supplies for c in layout_cells())
    st = allcells_result["vddl"]["stages"]["connected"]
    assert st["special"] == 1 and st["sigtype"] == "POWER"
    assert st["iterms"] == n_ls > 0
    assert allcells_result["vddl"]["in_signal_nets"] is False
