"""Characterization acceptance: a Liberty figure checked against a direct ngspice
bench, and a broken netlist that must give a clear error and no Liberty."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from alder import spice

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "alder_sc__tt_027C_1v80_lv1v20.lib"
PEX = ROOT / "build" / "pex" / "alder_sc__inv_2.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


def _table(cellname, pin, table):
    lib = parse_liberty(LIB.read_text())
    c = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cellname)
    p = next(p for p in c.get_groups("pin") if str(p.args[0]).strip('"') == pin)
    t = p.get_groups("timing")[0].get_groups(table)[0]
    return list(t.get_array("index_1")[0]), list(t.get_array("index_2")[0]), t.get_array("values")


def test_inv2_delay_matches_a_direct_ngspice_bench(tmp_path, built):
    from alder import cells, pex
    pex.extract_rc(cells.load_cell("inv_2"))
    slews, loads, rise = _table("alder_sc__inv_2", "Y", "cell_rise")
    _, _, fall = _table("alder_sc__inv_2", "Y", "cell_fall")
    i, j = 3, 3
    s, c = slews[i], loads[j]
    ramp = s / 0.6                       # Liberty slew is 20-80 %: full ramp = slew / 0.6
    deck = f"""* direct bench: inv_2 (extracted), tt 27 C, 1.8 V
.lib {MODELS / 'sky130.lib.spice'} tt
.include {PEX}
.temp 27
VP VPWR 0 1.8
VG VGND 0 0
VIN A 0 pulse(0 1.8 0.2n {ramp}n {ramp}n 3n 6n)
XU VGND VPWR VPWR VGND A Y alder_sc__inv_2
CL Y 0 {c}p
.tran 1p 7n
.measure tran tf trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
.measure tran tr trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
.end
"""
    head = next(l for l in PEX.read_text().splitlines() if l.lower().startswith(".subckt"))
    assert head.split()[2:] == ["VGND", "VPWR", "VPB", "VNB", "A", "Y"], head
    # one ngspice thread: the shared init file (alder/spice.py)
    rc = spice.run(deck, tmp_path, deck_name="d.sp").returncode
    out = (tmp_path / "ngspice.log").read_text()
    assert rc == 0, out[-2000:]
    tf = float(re.search(r"^tf\s*=\s*(\S+)", out, re.M).group(1)) * 1e9
    tr = float(re.search(r"^tr\s*=\s*(\S+)", out, re.M).group(1)) * 1e9
    assert abs(float(fall[i][j]) - tf) / tf < 0.05, (fall[i][j], tf)
    assert abs(float(rise[i][j]) - tr) / tr < 0.05, (rise[i][j], tr)
    # and the figure is a real inverter delay at this point, not a placeholder
    assert 0.02 < tf < 0.5 and 0.02 < tr < 0.5


def test_broken_netlist_gives_clear_error_and_no_liberty(tmp_path):
    bad = tmp_path / "net"
    bad.mkdir()
    text = (ROOT / "cells/inv_1/alder_sc__inv_1.cdl").read_text()
    (bad / "alder_sc__inv_1.spice").write_text(text.replace("sky130_fd_pr__nfet_01v8", "no_such_model"))
    out = tmp_path / "lib"
    r = subprocess.run([sys.executable, "-m", "alder.char", "--cells", "inv_1", "--corners",
                        "alder_sc__tt_027C_1v80_lv1v20", "--netlist-dir", str(bad), "--out", str(out),
                        "--grid", "2", "--no-cache", "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert "alder_sc__inv_1" in r.stderr and "alder_sc__tt_027C_1v80_lv1v20" in r.stderr, r.stderr
    assert not out.exists() or not list(out.glob("*.lib*"))
