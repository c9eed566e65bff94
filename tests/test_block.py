"""The block of issue 6 (alder.block): netlist derived from the library, and the OpenROAD
flow through global route with VDDL connectivity (psm check_power_grid). CI cost: two
global-route runs of the block at 2 threads (see reports/block.md for the measured time)."""
from __future__ import annotations

import re

import pytest

from alder.block import flow as F
from alder.block import netlist as NL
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
