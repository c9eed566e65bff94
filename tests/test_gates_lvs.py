"""LVS gate cases just past the limit, each on a damaged copy in a temporary folder, and the
customer's planted faults. Every damage is judged by the same gate as the cells themselves
(Magic extraction + netgen against the committed CDL); the undamaged cells match in
test_signoff.test_lvs_matches. Each case also checks that the damage did what it says
(a node split: one more net in the extraction; a swap: the same nets)."""
from __future__ import annotations

from pathlib import Path

import pytest

import damage as D
from alder import cells, lef, lvs


def _nets(spice: Path, ports: bool = True) -> set[str]:
    """Nets of an extracted netlist: its ports and the nets on transistor terminals."""
    nets = set()
    for line in spice.read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "XM" and len(f) > 5:
            nets.update(f[1:5])
        elif ports and f and f[0].lower() == ".subckt":
            nets.update(f[2:])
    return nets


def _lvs(name: str, gds: Path, work: Path) -> tuple[dict, set[str]]:
    cell = cells.load_cell(name)
    lay = lvs.extract(gds, cell.full, work)
    r = lvs.compare(lay, cell.cdl, cell.full, work)
    r["terminal_nets"] = _nets(lay, ports=False)
    return r, _nets(lay)


@pytest.fixture(scope="module")
def clean_nets(built, tmp_path_factory):
    """Extracted nets of the undamaged cells used below."""
    base = tmp_path_factory.mktemp("lvs_clean")
    out = {}
    for n in ("inv_1", "dfxtp_1", "sdfxtp_1", "lsdcvs_1", "lsstr1_1"):
        if n not in cells.cell_names():
            continue
        r, nets = _lvs(n, D.cell_gds(n), base / n)
        assert r["match"], r["report"]
        out[n] = nets
    return out


def test_only_contact_of_a_node_removed_fails_lvs(clean_nets, tmp_path):
    full = cells.PREFIX + "inv_1"
    g = D.Geometry(D.cell_gds("inv_1"), full)
    a = g.label_net("A")
    cuts = g.cuts_of(a)
    assert len(cuts) == 1 and cuts[0].layer == "licon1", cuts   # the poly contact is the only one
    bad = D.write_without(D.cell_gds("inv_1"), full, cuts[0], tmp_path / f"{full}.gds")
    r, nets = _lvs("inv_1", bad, tmp_path / "x")
    assert not r["match"]
    assert len(nets) == len(clean_nets["inv_1"]) + 1     # the gates float on a net of their own


def test_two_inputs_of_an_asymmetric_cell_swapped_fail_lvs(clean_nets, tmp_path):
    # sdfxtp_1: D (SCE = 0) and SCD (SCE = 1) are not interchangeable
    full = cells.PREFIX + "sdfxtp_1"
    bad = D.swap_labels(D.cell_gds("sdfxtp_1"), full, "D", "SCD", tmp_path / f"{full}.gds")
    r, nets = _lvs("sdfxtp_1", bad, tmp_path / "x")
    assert not r["match"]
    assert len(nets) == len(clean_nets["sdfxtp_1"])      # same wiring, labels exchanged


def test_inner_node_cut_fails_lvs(clean_nets, tmp_path):
    # dfxtp_1: the slave node that drives the Q output stage, cut at the contact that splits it
    full = cells.PREFIX + "dfxtp_1"
    g = D.Geometry(D.cell_gds("dfxtp_1"), full)
    node = g.driver_input("Q")
    assert node not in {g.label_net(p.name) for p in cells.load_cell("dfxtp_1").pins}
    cut = D.splitting_cut(D.cell_gds("dfxtp_1"), full, node)
    bad = D.write_without(D.cell_gds("dfxtp_1"), full, cut, tmp_path / f"{full}.gds")
    r, nets = _lvs("dfxtp_1", bad, tmp_path / "x")
    assert not r["match"]
    assert len(nets) == len(clean_nets["dfxtp_1"]) + 1


# ---- the customer's planted faults -------------------------------------------------------

def test_planted_sce_swapped_with_d_in_sdfxtp_1(clean_nets, lvs_results, tmp_path):
    """SE (SCE) exchanged with D in the layout, LEF regenerated from that layout: the LEF
    follows the layout (so a LEF-vs-layout check alone cannot see it); LVS must fail and the
    regenerated LEF no longer equals the committed one."""
    cell = cells.load_cell("sdfxtp_1")
    bad = D.swap_labels(D.cell_gds("sdfxtp_1"), cell.full, "D", "SCE", tmp_path / f"{cell.full}.gds")
    new_macro = "\n".join(lef.macro(cell, gds=bad))
    committed = lef.LEF_OUT.read_text()
    assert new_macro not in committed
    assert "\n".join(lef.macro(cell)) in committed          # the undamaged layout gives the shipped LEF
    r, nets = _lvs("sdfxtp_1", bad, tmp_path / "x")
    assert not r["match"]
    assert len(nets) == len(clean_nets["sdfxtp_1"])


def test_planted_vddl_contact_of_converter_input_inverter_removed(clean_nets, tmp_path):
    """lsdcvs_1: VDDL reaches only the input inverter's pfet source; remove the only cut
    between the VDDL met2 pin and that source."""
    cell = cells.load_cell("lsdcvs_1")
    g = D.Geometry(D.cell_gds("lsdcvs_1"), cell.full)
    vddl = g.label_net("VDDL", "met2")
    terms = g.terminals(vddl)
    assert [(g.devices[k].kind, t) for k, t in terms] == [("pfet", "sd")]   # the input inverter's source
    via = g.cuts_of(vddl, "via")
    assert len(via) == 1, via
    bad = D.write_without(D.cell_gds("lsdcvs_1"), cell.full, via[0], tmp_path / f"{cell.full}.gds")
    r, nets = _lvs("lsdcvs_1", bad, tmp_path / "x")
    assert not r["match"]
    assert "VDDL" not in r["terminal_nets"]                          # the source lost its supply
    assert len(nets) == len(clean_nets["lsdcvs_1"]) + 1


def test_planted_cross_coupled_node_cut(clean_nets, tmp_path):
    """The split-keeper inner node of STR1 once it exists (cells/lsstr1_1); until then the
    cross-coupled node of lsdcvs_1: the node that drives the output stage and is the drain of
    one cross-coupled pfet and the gate of the other."""
    name = "lsstr1_1" if "lsstr1_1" in cells.cell_names() else "lsdcvs_1"
    cell = cells.load_cell(name)
    g = D.Geometry(D.cell_gds(name), cell.full)
    node = g.driver_input("X")
    pf = [(k, t) for k, t in g.terminals(node) if g.devices[k].kind == "pfet"]
    assert {t for _, t in pf} == {"g", "sd"}, pf                   # cross-coupled: gate and drain
    cut = D.splitting_cut(D.cell_gds(name), cell.full, node)
    bad = D.write_without(D.cell_gds(name), cell.full, cut, tmp_path / f"{cell.full}.gds")
    r, nets = _lvs(name, bad, tmp_path / "x")
    assert not r["match"]
    assert len(nets) == len(clean_nets[name]) + 1
