"""OpenROAD scan_replace maps our flops to their scan versions, and the chain stitches.

A small structural netlist (three dfxtp_1, two lsdfxtp_1 on one clock) is read with the
kit technology LEF + lef/alder_sc.lef (as alder/smoke.py does) and our Liberty; OpenROAD
`scan_replace` must turn dfxtp_1 -> sdfxtp_1 and lsdfxtp_1 -> lssdfxtp_1 (the LC flop
must not become a plain sdfxtp_1: its D is at VDDL swing), and `execute_dft_plan`
must connect every SCE to one scan-enable port and thread SCD through all five flops
from a scan-in port to a scan-out port.

Every VDDL cell is dont_use in our Liberty, and OpenROAD's scan_replace then leaves the LC
flops alone (checked here too); the DFT step reads the Liberty with that attribute lifted on
the two LC flops (dft_view), as a flow that keeps its LC flops scannable must.

Liberty: the committed lib/alder_sc__tt_027C_1v80_lv1v20.lib when it has the four flops
(CI cost: one OpenROAD run, a few seconds); otherwise a small one (grid 3, one corner,
from the schematic CDL: the mapping needs functions and pins, not parasitic-accurate
tables) is characterized into build/scan_replace/ with alder.char (cached after the
first run, which takes minutes).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder.tools import TECH_LEF, require  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_LEF = ROOT / "lef" / "alder_sc.lef"
CORNER = "alder_sc__tt_027C_1v80_lv1v20"
COMMITTED_LIB = ROOT / "lib" / f"{CORNER}.lib"
OUT = ROOT / "build" / "scan_replace"
FLOPS = ["dfxtp_1", "sdfxtp_1", "lsdfxtp_1", "lssdfxtp_1"]
SCAN_OF = {"alder_sc__dfxtp_1": "alder_sc__sdfxtp_1", "alder_sc__lsdfxtp_1": "alder_sc__lssdfxtp_1"}
INSTANCES = {"ff0": "dfxtp_1", "ff1": "dfxtp_1", "ff2": "dfxtp_1", "lc0": "lsdfxtp_1", "lc1": "lsdfxtp_1"}


def _lib_has(path: Path, cells: list[str]) -> bool:
    if not path.is_file():
        return False
    text = path.read_text()
    return all(re.search(rf'cell\s*\(\s*"?alder_sc__{c}"?\s*\)', text) for c in cells)


def _build_small_lib() -> Path:
    """Grid-3 Liberty of the four flops at one corner, into build/scan_replace (own run dirs)."""
    from alder.char import engine
    from alder.char.common import Settings
    from alder.char.liberty import write
    from alder.char.spec import load_cell
    from tech.corners import select
    # own run/cache dirs, not build/char (the same cache location as a manual run of this
    # function, so the first build is reused)
    cells = [load_cell(c) for c in FLOPS]
    corners = select(CORNER)
    res = engine.characterize(cells, corners, Settings(grid=3, jobs=2, build=OUT / "char"))
    return write(OUT / "lib" / f"{CORNER}.lib", corners[0], res[CORNER])


@pytest.fixture(scope="module")
def liberty() -> Path:
    if _lib_has(COMMITTED_LIB, FLOPS):
        return COMMITTED_LIB
    small = OUT / "lib" / f"{CORNER}.lib"
    if not _lib_has(small, FLOPS):
        small = _build_small_lib()
    assert _lib_has(small, FLOPS), f"{small}: flops missing after characterization"
    return small


def netlist() -> str:
    L = ["module scan_top (clk, d0, d1, d2, dl0, dl1, q0, q1, q2, ql0, ql1);",
         "  input clk, d0, d1, d2, dl0, dl1;", "  output q0, q1, q2, ql0, ql1;"]
    for inst, cell in INSTANCES.items():
        n = inst[-1]
        d, q = (f"dl{n}", f"ql{n}") if cell.startswith("ls") else (f"d{n}", f"q{n}")
        L.append(f"  alder_sc__{cell} {inst} (.CLK(clk), .D({d}), .Q({q}));")
    return "\n".join(L + ["endmodule", ""])


def parse_verilog(text: str) -> tuple[dict, set, set]:
    """instances {name: (cell, {pin: net})}, input ports, output ports of a flat netlist."""
    text = re.sub(r"//.*", "", text)
    ins, outs = set(), set()
    for kind, names in re.findall(r"\b(input|output)\s+([^;]+);", text):
        (ins if kind == "input" else outs).update(n.strip() for n in names.split(","))
    inst = {}
    for cell, name, body in re.findall(r"\b(alder_sc__\w+)\s+(\\?\S+)\s*\((.*?)\);", text, re.S):
        inst[name] = (cell, dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", body)))
    return inst, ins, outs


def dft_view(text: str) -> str:
    """The Liberty as a DFT step that scan-replaces level-converting flops reads it: without
    `dont_use` on the VDDL flops.  Every VDDL cell is dont_use so that synthesis and resizing
    never pick one for ordinary logic; OpenROAD's scan_replace honours the Liberty attribute
    (not `unset_dont_use`, measured: DFT-0002 "No scan equivalent lib cell found" either way),
    so a flow that keeps its LC flops scannable lifts it for this step only."""
    out, cell = [], None
    for ln in text.splitlines():
        m = re.match(r'\s*cell \("([^"]+)"\)', ln)
        if m:
            cell = m.group(1)
        if ln.strip() == "dont_use : true;" and cell in ("alder_sc__lsdfxtp_1", "alder_sc__lssdfxtp_1"):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def run_dft(liberty: Path, tag: str) -> dict:
    """scan_replace + execute_dft_plan on the test netlist with this Liberty (own files per tag)."""
    OUT.mkdir(parents=True, exist_ok=True)
    v_in, v_rep, v_dft = OUT / "scan_top.v", OUT / f"scan_replaced_{tag}.v", OUT / f"scan_stitched_{tag}.v"
    v_in.write_text(netlist())
    tcl = OUT / f"scan_replace_{tag}.tcl"
    tcl.write_text("\n".join([
        f"read_lef {TECH_LEF}", f"read_lef {CELL_LEF}", f"read_liberty {liberty}",
        f"read_verilog {v_in}", "link_design scan_top",
        "create_clock -name clk -period 10 [get_ports clk]",
        "set_dft_config -max_length 10 -clock_mixing clock_mix",
        "scan_replace", f"write_verilog {v_rep}",
        "execute_dft_plan", f"write_verilog {v_dft}", ""]))
    require("openroad")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, cwd=OUT)
    (OUT / f"openroad_{tag}.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0 and v_dft.is_file(), f"openroad failed, see {OUT / f'openroad_{tag}.log'}"
    return {"replaced": parse_verilog(v_rep.read_text()), "stitched": parse_verilog(v_dft.read_text()),
            "log": p.stdout + p.stderr}


@pytest.fixture(scope="module")
def replaced(liberty: Path) -> dict:
    view = OUT / "dft_view.lib"
    OUT.mkdir(parents=True, exist_ok=True)
    view.write_text(dft_view(liberty.read_text()))
    return run_dft(view, "dft")


def test_dont_use_keeps_lc_flops_from_openroad_scan_replace(liberty):
    """With the Liberty as committed (every VDDL cell dont_use) OpenROAD leaves the LC flops
    alone and still scan-replaces the ordinary ones: the attribute is seen by OpenROAD."""
    r = run_dft(liberty, "lib")
    inst, _, _ = r["replaced"]
    assert {n: inst[n][0] for n in INSTANCES} == {n: ("alder_sc__sdfxtp_1" if c == "dfxtp_1" else
                                                      "alder_sc__lsdfxtp_1") for n, c in INSTANCES.items()}
    assert r["log"].count("DFT-0002") == 2, r["log"][-2000:]


def test_scan_replace_maps_masters(replaced):
    inst, _, _ = replaced["replaced"]
    got = {n: inst[n][0] for n in INSTANCES}
    want = {n: SCAN_OF[f"alder_sc__{c}"] for n, c in INSTANCES.items()}
    assert got == want, replaced["log"][-2000:]


def test_scan_chain_connects(replaced):
    inst, ins, outs = replaced["stitched"]
    flops = {n: inst[n] for n in INSTANCES}
    assert all(c == SCAN_OF[f"alder_sc__{INSTANCES[n]}"] for n, (c, _) in flops.items())
    # functional pins kept
    for n, (_, pins) in flops.items():
        assert pins.get("CLK") == "clk", (n, pins)
    # one scan-enable port drives every SCE
    sce = {pins.get("SCE") for _, pins in flops.values()}
    assert len(sce) == 1 and sce <= ins, (sce, ins)
    # SCD chain: scan-in port -> flop -> ... -> scan-out port, each flop once
    q_of = {pins["Q"]: n for n, (_, pins) in flops.items()}
    heads = [n for n, (_, pins) in flops.items() if pins.get("SCD") in ins]
    assert len(heads) == 1, {n: p.get("SCD") for n, (_, p) in flops.items()}
    order, cur = [], heads[0]
    next_of = {q_of[pins["SCD"]]: n for n, (_, pins) in flops.items() if pins.get("SCD") in q_of}
    while cur is not None and cur not in order:
        order.append(cur)
        cur = next_of.get(cur)
    assert sorted(order) == sorted(INSTANCES), order
    assert flops[order[-1]][1]["Q"] in outs, (order, outs)
