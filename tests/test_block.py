"""The block of issue 6 (alder.block): netlist derived from the library, the OpenROAD flow
through global route with VDDL connectivity (psm check_power_grid), and the block as
`make block` builds it: routed to the end and signed off (merged GDS, Magic and KLayout DRC,
netgen LVS, STA per CI corner on its RC corner's parasitics, gate-level simulation), which must
pass; each sign-off verdict is shown failing just past its limit (issue 30)."""
from __future__ import annotations

import json
import re

import pytest

from alder.block import flow as F
from alder.block import netlist as NL
from alder.block import signoff as S
from alder.block import spec as SP
from alder.cells import layout_cells


def _vddl_instances() -> list[str]:
    cells = {c.full: c for c in layout_cells()}
    return [name for name, m, _ in NL.netlist().insts if "VDDL" in cells[m].supplies]


def test_netlist_uses_every_signal_cell_and_every_converter():
    n = NL.netlist()
    used = {m.removeprefix("alder_sc__") for _, m, _ in n.insts}
    signal = {c.name for c in layout_cells() if not c.physical_only}
    assert signal <= used
    conv = {b.converter for b in NL.plan() if b.converter}
    assert conv == {c.name for c in NL.converters()} and len(conv) >= 4
    assert sum(b.converter is None for b in NL.plan()) == len(NL.LC_BITS)


def test_committed_netlist_is_the_generated_one():
    """flow/block/block.v is the committed reference: the generator's text, byte for byte
    (the flow writes its own copy into the run folder and never rewrites this file)."""
    assert NL.VERILOG.read_text() == NL.verilog(NL.netlist()), \
        f"{NL.VERILOG} differs from the generator: run python -m alder.block.netlist and commit it"


def test_expected_capture_follows_cell_functions():
    bits = NL.plan()
    r = [(0xA5C3 >> i) & 1 for i in range(NL.NBITS)]
    on = NL.expected_capture(bits, r, 1)
    off = NL.expected_capture(bits, r, 0)
    for b, v1, v0 in zip(bits, on, off):
        if b.converter == "lsnand2_1":
            assert (v1, v0) == (1 - r[b.index], 1)
        elif b.converter == "lsnor2_1":
            assert (v1, v0) == (1 - r[b.index], 0)
        else:
            assert v1 == v0 == r[b.index]
    assert NL.eval_function("!(A&B)", {"A": 1, "B": 1}) == 0


def test_vddl_register_rows_fill_their_pair():
    place, taps = F.vddl_register_placement()
    for k, orient in zip(F.LV_ROWS, ("R0", "MX")):
        row = [p for p in place if p[3] == F.row_y(k)]
        assert {p[4] for p in row} == {orient}
        xs = sorted(p[2] for p in row)
        assert xs[0] == F.core_box()[0]
    assert F.LV_ROWS[0] % 2 == 0 and F.LV_ROWS[1] == F.LV_ROWS[0] + 1
    assert len(taps) >= 3


@pytest.fixture(scope="module")
def groute_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("block_gr")


@pytest.fixture(scope="module")
def groute(groute_dir):
    return F.run(groute_dir, stop="groute", threads=2)


def test_block_flow_reads_its_own_netlist_copy(groute, groute_dir):
    """the flow's input netlist is written into its run folder, equal to the committed one"""
    used = groute_dir / F.NETLIST_NAME
    assert used.read_text() == NL.VERILOG.read_text()
    assert f"set ::S(verilog) {{{used}}}" in (groute_dir / "config.tcl").read_text()


def test_block_global_route_and_vddl_grid(groute):
    r = groute
    assert r["returncode"] == 0, r["errors"]
    assert r["cells_missing"] == []
    assert r["gr_overflow"] == 0
    orients = [o for _, _, _, o in r["rows"]]
    assert orients == ["R0", "MX"] * (len(orients) // 2)
    want = len(_vddl_instances())
    assert r["vddl_pins"] == r["vddl_pin_vias"] == want
    assert r["power_grid"]["VDDL"]["groute"] is True
    assert r["vddl_pin_conflicts"] == 0          # no VPWR/VGND via stack on or beside a VDDL pin
    assert r["power_grid"]["VPWR"]["groute"] is True and r["power_grid"]["VGND"]["groute"] is True
    # VDDL iterms: every VDDL pin plus VPWR/VPB of every instance in the VDDL rows
    assert r["vddl"]["groute"]["iterms"] > want


def test_power_grid_check_catches_a_floating_vddl_pin(tmp_path):
    victim = _vddl_instances()[0]
    r = F.run(tmp_path, stop="groute", threads=2, drop_via=victim)
    assert r["returncode"] == 0
    assert r["vddl_pin_vias"] == len(_vddl_instances()) - 1
    assert r["power_grid"]["VDDL"]["groute"] is False
    log = (tmp_path / "openroad.log").read_text()
    assert re.search(rf"Unconnected instance {victim}/VDDL", log)


# ---- the whole block, as `make block` builds it (issue 30) ----------------------------------
SIGNOFF_STEPS = ["route", "gds", "wells", "drc", "lvs", "sta", "sim"]


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    """Flow to the end in its own folder, then every sign-off step but the picture."""
    pnr = tmp_path_factory.mktemp("block_pnr")
    sign = tmp_path_factory.mktemp("block_signoff")
    flow = F.run(pnr, stop="end", threads=2)
    rc = S.main([*SIGNOFF_STEPS, "--pnr", str(pnr), "--out", str(sign)])
    res = {k: json.loads((sign / f"{k}.json").read_text()) for k in SIGNOFF_STEPS if (sign / f"{k}.json").is_file()}
    return {"flow": flow, "rc": rc, "res": res, "pnr": pnr, "sign": sign}


def test_block_routes_to_the_end_with_every_cell(signed):
    r = signed["flow"]
    assert F.faults(r) == []
    assert r["violations"] == 0 and r["unrouted_nets"] == 0
    assert r["cells_missing"] == []
    assert all(st.get("routed") is True for st in r["power_grid"].values()) and len(r["power_grid"]) == 3


def test_block_signs_off(signed):
    """Every step ran and found nothing: the command's exit status and each step's faults."""
    res = signed["res"]
    assert sorted(res) == sorted(SIGNOFF_STEPS), f"steps without a result: {set(SIGNOFF_STEPS) - set(res)}"
    bad = {k: v["faults"] for k, v in res.items() if v["faults"]}
    assert bad == {}
    assert signed["rc"] == 0
    assert res["drc"]["magic"] == 0 and res["drc"]["klayout"] == 0
    assert res["lvs"]["match"] and res["lvs"]["final"] == "Circuits match uniquely."
    assert res["sim"]["sdf"]["checks"] >= 50 and res["sim"]["sdf"]["errors"] == 0


def test_block_sta_is_timed_per_spec_rc_corner(signed):
    """Each CI corner was timed on the parasitics of the RC corner the spec pairs it with, from the
    kit rule file of that RC corner (read back from the OpenRCX script that made the SPEF)."""
    sta = signed["res"]["sta"]
    spec = SP.load()
    assert set(sta["corners"]) == set(spec["corners"])
    for name, c in sta["corners"].items():
        rc = spec["corners"][name]
        assert c["rc"] == rc and c["rc_rules"] == str(S.RC_RULES[rc])
        script = (signed["sign"] / "sta" / f"rcx_{rc}.tcl").read_text()
        assert f"-ext_model_file {S.RC_RULES[rc]}" in script
        assert c["spef"].endswith(f"_{rc}.spef")
        assert c["spec_differences"] == []
    assert sta["rc_differences"] == []
    # the two RC corners give different parasitics: the pairing matters
    nom = (signed["sign"] / "sta" / f"{NL.TOP}_nom.spef").read_text()
    mx = (signed["sign"] / "sta" / f"{NL.TOP}_max.spef").read_text()
    assert nom.split("*D_NET", 1)[1] != mx.split("*D_NET", 1)[1]


# ---- each verdict just past its limit, on each side -----------------------------------------
def _sta_ok() -> dict:
    corner = {"setup_ws": 0.0, "hold_ws": 0.0, "setup_tns": 0.0, "hold_tns": 0.0, "max_slew_violations": 0,
              "max_capacitance_violations": 0, "unlinked": 0, "sta_warnings": [],
              "spec_differences": [], "rc": "nom"}
    return {"corners": {k: dict(corner) for k in SP.load()["corners"]}, "rc_differences": []}


def test_verdicts_pass_at_their_limits():
    assert S.faults("drc", {"magic": 0, "klayout": 0}) == []
    assert S.faults("lvs", S.lvs_verdict("Netlists match uniquely.\nFinal result: Circuits match uniquely.\n")) == []
    assert S.faults("sta", _sta_ok()) == []          # slack exactly at the spec's minimum passes
    assert S.faults("wells", {"ok": True}) == []
    assert S.faults("sim", {m: {"checks": 52, "errors": 0, "sdf_other_errors": []} for m in ("sdf", "zero_delay")}) == []
    assert S.faults("route", {"stop": "end", "returncode": 0, "violations": 0, "unrouted_nets": 0,
                              "cells_missing": [], "power_grid": {"VDDL": {"routed": True}}, "vddl_pins": 19,
                              "vddl_pin_vias": 19, "vddl_pin_conflicts": 0, "errors": []}) == []


@pytest.mark.parametrize("step,damage", [
    ("drc", {"magic": 1, "klayout": 0, "magic_rules": {"met1.2": 1}}),
    ("drc", {"magic": 0, "klayout": 1, "klayout_rules": {"m1.2": 1}}),
    ("lvs", "Final result: Top level cell failed pin matching.\n"),
    ("lvs", "Netlists match uniquely with port errors.\nFinal result: Circuits match uniquely.\n"),
    ("lvs", "Netlists do not match.\nFinal result: Circuits match uniquely.\n"),
    ("lvs", "Property errors were found.\nFinal result: Circuits match uniquely.\n"),
    ("lvs", ""),
    ("sta", ("setup_ws", -0.0001)), ("sta", ("hold_ws", -0.0001)), ("sta", ("max_slew_violations", 1)),
    ("sta", ("max_capacitance_violations", 1)), ("sta", ("unlinked", 1)),
    ("sta", ("spec_differences", ["derate late: missing (spec 1.05)"])), ("sta", ("missing", "lib: missing")),
    ("sta", ("rc_differences", ["x: timed with RC nom, spec max"])),
    ("sim", ("errors", 1)), ("sim", ("checks", 0)), ("sim", ("sdf_other_errors", ["SDF ERROR: x"])),
    ("wells", {"ok": False}),
    ("route", ("violations", 1)), ("route", ("unrouted_nets", 1)), ("route", ("cells_missing", ["inv_1"])),
    ("route", ("power_grid", {"VDDL": {"routed": False}})), ("route", ("vddl_pin_vias", 18)),
])
def test_verdicts_fail_just_past_their_limits(step, damage):
    if step == "lvs":
        r = S.lvs_verdict(damage)
    elif step == "sta":
        r = _sta_ok()
        k, v = damage
        if k == "rc_differences":
            r[k] = v
        else:
            r["corners"][next(iter(r["corners"]))][k] = v
    elif step == "sim":
        r = {m: {"checks": 52, "errors": 0, "sdf_other_errors": []} for m in ("sdf", "zero_delay")}
        r["sdf"][damage[0]] = damage[1]
    elif step == "route":
        r = {"stop": "end", "returncode": 0, "violations": 0, "unrouted_nets": 0, "cells_missing": [],
             "power_grid": {"VDDL": {"routed": True}}, "vddl_pins": 19, "vddl_pin_vias": 19,
             "vddl_pin_conflicts": 0, "errors": []}
        r[damage[0]] = damage[1]
    else:
        r = damage
    assert len(S.faults(step, r)) >= 1


def test_sdf_header_errors_are_told_from_others(tmp_path):
    sdf = tmp_path / "x.sdf"
    sdf.write_text("(DELAYFILE\n (VOLTAGE 1.800::1.800)\n (TEMPERATURE 27.000::27.000)\n (CELL x)\n")
    err = lambda k: f"SDF ERROR: {sdf}:{k}: Chosen value not defined."  # noqa: E731
    assert S.sdf_errors("\n".join([err(2), err(3)]), sdf) == (2, [])
    assert S.sdf_errors(err(4), sdf) == (0, [err(4)])


def test_unmet_row_of_the_crossing_hold_is_the_measured_one(signed):
    """reports/unmet.md's block-hold-lclk-clk row carries the same-edge hold this run measured (and
    would have to leave the list if the hold were met)."""
    from alder import unmet
    se = signed["res"]["sta"]["same_edge_hold"]
    rows = {r["id"]: r for r in unmet.parse(S.ROOT / "reports/unmet.md")}
    if se["hold_ws"] >= 0:
        assert "block-hold-lclk-clk" not in rows
        return
    m = re.search(r"hold WNS (-?[\d.]+) ns, TNS (-?[\d.]+) ns", rows["block-hold-lclk-clk"]["measured"])
    assert m, rows["block-hold-lclk-clk"]["measured"]
    assert abs(float(m.group(1)) - se["hold_ws"]) <= 0.0015 and abs(float(m.group(2)) - se["hold_tns"]) <= 0.0015
