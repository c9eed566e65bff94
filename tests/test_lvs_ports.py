"""The LVS gate's port order (issue 34). netgen matches a cell's top-level pins by name, so two
ports exchanged in a .SUBCKT line (the devices unchanged) gave "Circuits match uniquely"; the gate
(alder/lvs.py) now also checks the port order of both CDL files against the library's order
(Cell.cdl_ports) and runs netgen by position (the library CDL called in that order against the
extraction). Each verdict is shown failing on damaged copies just past it, and the case of
../shared/cases/c-03-cdl-port-order runs as CI runs it: the project's commands in copies of the
project, each patch alone, both with a third swap beside them, and undamaged."""
from __future__ import annotations

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alder import cells, lvs
from alder.cells import Cell, Pin
from alder.tools import SKY130A, cores
from alder.views import CDL_OUT
from casecopy import case, project_copy, run as _run

ALL = cells.cell_names()
DEVICES = [n for n in ALL if not cells.load_cell(n).physical_only]
KIT_CDL = SKY130A / "libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"


def swap_ports(text: str, full: str, a: str, b: str) -> str:
    """`text` with ports a and b exchanged in the .SUBCKT line of `full`, nothing else changed."""
    pat = re.compile(rf"(?m)^(\.SUBCKT\s+{full}\s)(.*)$", re.I)
    m = pat.search(text)
    assert m, full
    ports = m.group(2).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(2)] + " ".join(ports) + text[m.end(2):]


def _subckt_line(text: str, full: str) -> list[str]:
    m = re.search(rf"(?m)^\.SUBCKT\s+{full}\s+(.*)$", text, re.I)
    return m.group(1).split()


# ---- the library's order -------------------------------------------------------------------

def test_library_order_is_the_kit_convention():
    """Cell.cdl_ports on kit-like pin sets gives the kit's own .SUBCKT lines (hd CDL, read in
    place): inputs by name, VGND VNB VPB VPWR, outputs by name, whatever order cell.toml lists."""
    kit = KIT_CDL.read_text()
    cases = {"sdfxtp_1": (["SCE", "SCD", "D", "CLK"], ["Q"]), "edfxtp_1": (["DE", "CLK", "D"], ["Q"]),
             "conb_1": ([], ["LO", "HI"]), "ha_1": (["B", "A"], ["SUM", "COUT"]),
             "mux2_1": (["S", "A1", "A0"], ["X"]), "a21oi_1": (["B1", "A2", "A1"], ["Y"])}
    for name, (ins, outs) in cases.items():
        c = Cell(name, "", "comb", "magic", 1,
                 tuple([Pin(p, "input") for p in ins] + [Pin(p, "output") for p in outs]))
        assert c.cdl_ports == _subckt_line(kit, f"sky130_fd_sc_hd__{name}"), name
    # VDDL, the one supply the kit's four do not name, comes after them
    lsn = cells.load_cell("lsnand2_1")
    assert lsn.cdl_ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "VDDL", "X"]


@pytest.mark.parametrize("name", ALL)
def test_both_cdl_files_follow_the_library_order(name):
    cell = cells.load_cell(name)
    assert sorted(cell.cdl_ports) == sorted([p.name for p in cell.pins] + list(cell.supplies))
    assert lvs.port_order_problems(cell, [cell.cdl, CDL_OUT]) == []


# ---- the port-order verdict, just past it --------------------------------------------------

def test_port_order_check_fails_on_every_adjacent_swap_of_every_cell(tmp_path):
    """Every cell, every two neighbouring ports exchanged: one problem naming the file and the
    two positions. The same order split over a continuation line passes (a layout of the text,
    not a change of order); a port dropped or added fails; a file without the cell fails."""
    n = 0
    for name in ALL:
        cell = cells.load_cell(name)
        text = cell.cdl.read_text()
        ports = cell.cdl_ports
        for i in range(len(ports) - 1):
            f = tmp_path / f"{name}_{i}.cdl"
            f.write_text(swap_ports(text, cell.full, ports[i], ports[i + 1]))
            probs = lvs.port_order_problems(cell, [f])
            assert len(probs) == 1 and probs[0].startswith(f"{f}: ") \
                and probs[0].endswith(f"(position {i + 1}, {i + 2})"), probs
            n += 1
        line = f".SUBCKT {cell.full} {' '.join(ports)}"
        split = tmp_path / f"{name}_split.cdl"
        split.write_text(text.replace(line, f".SUBCKT {cell.full} {' '.join(ports[:2])}\n+ {' '.join(ports[2:])}"))
        assert lvs.port_order_problems(cell, [split]) == []
        for bad in (" ".join(ports[:-1]), " ".join(ports + ["EXTRA"])):
            f = tmp_path / f"{name}_n.cdl"
            f.write_text(text.replace(line, f".SUBCKT {cell.full} {bad}"))
            assert len(lvs.port_order_problems(cell, [f])) == 1
        none = tmp_path / "none.cdl"
        none.write_text("* nothing\n")
        assert lvs.port_order_problems(cell, [none]) == [f"{none}: no .SUBCKT {cell.full}"]
    assert n >= 100


# ---- the by-position verdict, just past it -------------------------------------------------

def _swaps() -> list[tuple[str, str, str]]:
    """One signal swap in every device cell (its first two inputs, else its input and output,
    conb_1 its two outputs) and the supply swaps a body or a rail connection would hide in."""
    out = []
    for name in DEVICES:
        c = cells.load_cell(name)
        ins, outs = sorted(p.name for p in c.inputs), sorted(p.name for p in c.outputs)
        sig = ins[:2] if len(ins) >= 2 else (ins + outs)[:2]
        out.append((name, *sig))
    out += [("inv_1", "VPB", "VPWR"), ("dfxtp_1", "VGND", "VNB"), ("lsdcvs_1", "VPWR", "VDDL"),
            ("buf_2", "VGND", "VPWR"), ("sdfxtp_1", "D", "SCD")]
    return out


def test_by_position_fails_on_a_swap_in_every_device_cell(lvs_results, tmp_path):
    """netgen by position against the extraction of build/lvs (the one test_lvs_matches passes):
    the cell CDL with two of its ports exchanged fails, for every device cell and for supplies
    too; the undamaged cell CDL passes (test_signoff.test_lvs_matches)."""

    def one(k_swap):
        k, (name, a, b) = k_swap
        cell = cells.load_cell(name)
        work = tmp_path / f"{k}_{name}_{a}_{b}"
        work.mkdir()
        bad = work / cell.cdl.name
        bad.write_text(swap_ports(cell.cdl.read_text(), cell.full, a, b))
        lay = lvs.LVS_DIR / name / f"{cell.full}.spice"
        return name, a, b, lvs.compare_by_position(lay, bad, cell, work)

    with ThreadPoolExecutor(cores()) as ex:
        res = list(ex.map(one, enumerate(_swaps())))
    assert {r[0] for r in res} == set(DEVICES)
    for name, a, b, r in res:
        assert not r["match"], (name, a, b, r["report"])
        assert r["final"] in ("Final result: Top level cell failed pin matching.",
                              "Final result: Netlists do not match."), (name, a, b, r["final"])


def test_lvs_verdict_reads_every_fault_of_a_report():
    ok = "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n"
    assert lvs.lvs_verdict(ok)["match"]
    for text in ("Final result: Top level cell failed pin matching.\n",
                 ok + "Cell pin lists for x and x altered to match.\nTop level cell failed pin matching.\n",
                 ok.replace("Final result: Circuits match uniquely.", "Final result: Netlists do not match."),
                 ok + "There were property errors.\n", ok + "Property errors were found.\n",
                 "Netlists match uniquely with port errors.\nFinal result: Circuits match uniquely.\n", ""):
        assert not lvs.lvs_verdict(text)["match"], text


# ---- ../shared/cases/c-03-cdl-port-order, as CI runs it -------------------------------------

def _lvs_in(copy: Path) -> tuple[int, str, dict]:
    """The project's commands in the copy: its cells' GDS, then LVS of every cell."""
    logs = copy / "build" / "case-logs"
    logs.mkdir(parents=True, exist_ok=True)
    assert _run([sys.executable, "-m", "alder.gds"], copy, logs / "gds.log") == 0
    rc = _run([sys.executable, "-m", "alder.lvs", "-j", "1"], copy, logs / "lvs.log")
    res = copy / "build" / "lvs" / "results.json"
    return rc, (logs / "lvs.log").read_text(), json.loads(res.read_text()) if res.is_file() else {}


def _swap_in_copy(copy: Path, name: str, a: str, b: str) -> None:
    """Two ports exchanged in the cell CDL's .SUBCKT line, and the library CDL as the views
    writer gives it from that (the same line exchanged)."""
    full = cells.PREFIX + name
    for f in (copy / "cells" / name / f"{full}.cdl", copy / "cdl" / CDL_OUT.name):
        f.write_text(swap_ports(f.read_text(), full, a, b))


@pytest.fixture(scope="module")
def c03(tmp_path_factory):
    d = case("c-03-cdl-port-order")
    sdf, lsn = d / "damage-sdfxtp_1.patch", d / "damage-lsnand2_1.patch"
    copies = {"sdfxtp_1": project_copy(tmp_path_factory.mktemp("c03_sdfxtp_1"), [sdf]),
              "lsnand2_1": project_copy(tmp_path_factory.mktemp("c03_lsnand2_1"), [lsn]),
              "three": project_copy(tmp_path_factory.mktemp("c03_three"), [lsn, sdf]),
              "undamaged": project_copy(tmp_path_factory.mktemp("c03_undamaged"), [])}
    _swap_in_copy(copies["three"], "inv_1", "A", "Y")
    with ThreadPoolExecutor(max(1, min(2, cores()))) as ex:
        return dict(zip(copies, ex.map(_lvs_in, copies.values())))


def _failed(log: str) -> set[str]:
    return set(re.findall(r"^lvs  (\S+)\s+MISMATCH", log, re.M))


@pytest.mark.parametrize("name, a, b", [("sdfxtp_1", "D", "SCD"), ("lsnand2_1", "A", "B")])
def test_c03_each_damaged_copy_fails_lvs_of_its_cell(c03, name, a, b):
    rc, log, res = c03[name]
    assert rc == 1 and _failed(log) == {name}, log
    r = res[name]
    assert not r["match"]
    assert r["by_name"]                # netgen by name alone still says "match uniquely"
    assert r["by_position"]["final"] in ("Final result: Top level cell failed pin matching.",
                                         "Final result: Netlists do not match.")
    assert [p.split(": ")[0].rsplit("/", 2)[-2:] for p in r["port_order"]] == \
        [[name, f"{cells.PREFIX}{name}.cdl"], ["cdl", CDL_OUT.name]]
    want = cells.load_cell(name).cdl_ports
    i, j = want.index(a), want.index(b)
    assert all(p.endswith(f"(position {i + 1}, {j + 1})") for p in r["port_order"])


def test_c03_three_swaps_fail_exactly_their_cells(c03):
    """Both patches and inv_1's A and Y exchanged beside them (the issue's second copy)."""
    rc, log, res = c03["three"]
    assert rc == 1 and _failed(log) == {"sdfxtp_1", "lsnand2_1", "inv_1"}, log
    assert all(res[n]["match"] for n in ALL if n not in ("sdfxtp_1", "lsnand2_1", "inv_1"))


def test_c03_undamaged_copy_passes(c03):
    rc, log, res = c03["undamaged"]
    assert rc == 0 and _failed(log) == set(), log
    assert sorted(res) == sorted(ALL) and all(r["match"] for r in res.values())
