"""alder.char: characterization engine and Liberty output (reduced 3x3 grid, ~1 min on 2 cores)."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tech import corners  # noqa: E402
from alder.tools import require  # noqa: E402

CELLS = ["inv_1", "buf_2", "conb_1", "tap_1", "fill_1"]
CORNER = "alder_sc__tt_027C_1v80_lv1v20"
COX_FF_PER_UM2 = 8.0          # ~sky130 thin-oxide gate capacitance (fF/um^2)

JOBS = 2                      # ngspice processes: our own count, the same on every machine


@pytest.fixture(scope="module")
def libfile(tmp_path_factory):
    require("ngspice")
    out = tmp_path_factory.mktemp("lib")
    r = subprocess.run([sys.executable, "-m", "alder.char", "--cells", *CELLS, "--corners", CORNER,
                        "--grid", "3", "--out", str(out), "-j", str(JOBS)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    p = out / f"{CORNER}.lib"
    assert p.exists()
    return p


@pytest.fixture(scope="module")
def lib(libfile):
    from liberty.parser import parse_liberty
    return parse_liberty(libfile.read_text())


def _cell(lib, name):
    for c in lib.get_groups("cell"):
        if c.args[0] == "alder_sc__" + name:
            return c
    raise KeyError(name)


def _pin(cell, name):
    for p in cell.get_groups("pin"):
        if p.args[0] == name:
            return p
    raise KeyError(name)


def _table(pin, related, kind):
    for t in pin.get_groups("timing"):
        if str(t["related_pin"]).strip('"') == related:
            for g in t.groups:
                if g.group_name == kind:
                    return g.get_array("values")
    raise KeyError(kind)


# ---- corners ----------------------------------------------------------------
def test_corner_sets():
    assert len(corners.CI) == 4 and len(corners.FULL) == 16
    names = {c.name for c in corners.FULL}
    assert "alder_sc__tt_027C_1v80_lv1v20" in names
    assert "alder_sc__ss_n40C_1v62_lv0v81" in names
    assert "alder_sc__ff_125C_1v98_lv1v32" in names
    for c in corners.FULL:
        assert corners.parse(c.name) == c
    assert corners.MODEL_SECTION["sf"] == "fs" and corners.MODEL_SECTION["fs"] == "sf"
    assert os.path.exists(corners.spinit())


# ---- Liberty readers ----------------------------------------------------------
def test_liberty_parser(lib):
    names = {str(c.args[0]).strip('"') for c in lib.get_groups("cell")}
    assert names == {"alder_sc__" + c for c in CELLS}
    assert not any("sky130_fd_sc" in n for n in names)
    for c in lib.get_groups("cell"):
        pg = {p.args[0] for p in c.get_groups("pg_pin")}
        assert pg == {"VPWR", "VGND", "VPB", "VNB"}
        for p in c.get_groups("pin"):
            assert str(p["related_power_pin"]).strip('"') == "VPWR"
            assert str(p["related_ground_pin"]).strip('"') == "VGND"


def test_opensta_reads(libfile, tmp_path):
    require("sta")
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {libfile}\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"(?i)warning|error", out), out


def test_yosys_reads(libfile):
    require("yosys")
    r = subprocess.run(["yosys", "-p", f"read_liberty -lib {libfile}"], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"(?i)warning|error", out.replace("0 warnings", "")), out


# ---- real figures -------------------------------------------------------------
def test_inv1_delay_monotonic_and_sane(lib):
    y = _pin(_cell(lib, "inv_1"), "Y")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = _table(y, "A", kind)
        assert t.shape == (3, 3)
        for row in t:
            assert all(b > a for a, b in zip(row, row[1:])), (kind, row)   # increasing in load
        assert (t > -0.2).all() and (t < 5.0).all(), kind
    # fast slew, small load: a few ps to tens of ps
    assert 0.002 < _table(y, "A", "cell_fall")[0][0] < 0.05
    assert 0.002 < _table(y, "A", "cell_rise")[0][0] < 0.05


def test_pin_cap_from_device_sizes(lib):
    from alder.char.spec import load_cell
    for name in ("inv_1", "buf_2"):
        spec = load_cell(name)
        cg = spec.gate_area("A") * COX_FF_PER_UM2 * 1e-3      # pF
        a = _pin(_cell(lib, name), "A")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            c = float(a[k])
            assert 0.6 * cg < c < 2.5 * cg, (name, k, c, cg)
    # buf_2 input stage is smaller than inv_1
    assert float(_pin(_cell(lib, "buf_2"), "A")["capacitance"]) < float(_pin(_cell(lib, "inv_1"), "A")["capacitance"])


def test_leakage_and_tie(lib):
    inv = _cell(lib, "inv_1")
    lk = inv.get_groups("leakage_power")
    assert {str(g["when"]).strip('"') for g in lk} == {"A", "!A"}
    assert 0 < float(inv["cell_leakage_power"]) < 50           # nW
    conb = _cell(lib, "conb_1")
    assert str(_pin(conb, "HI")["function"]).strip('"') == "1"
    assert str(_pin(conb, "LO")["function"]).strip('"') == "0"
    assert not _pin(conb, "HI").get_groups("timing")
    tap = _cell(lib, "tap_1")
    assert not tap.get_groups("pin") and float(tap["area"]) > 0


def test_arcs_from_function():
    from alder.char.comb import comb_arcs
    from alder.char.spec import BoolFunc, CellSpec, PinSpec
    f = BoolFunc("!(A&B) | C'")
    assert f({"A": 1, "B": 1, "C": 1}) == 0 and f({"A": 1, "B": 1, "C": 0}) == 1
    cell = CellSpec("x", "x", Path("/dev/null"), "comb", 1.0,
                    pins=[PinSpec("A", "input"), PinSpec("B", "input"), PinSpec("X", "output", "A^B")])
    arcs = comb_arcs(cell)
    assert {(a.pin, a.sense) for a in arcs} == {("A", "positive_unate"), ("A", "negative_unate"),
                                                 ("B", "positive_unate"), ("B", "negative_unate")}
    assert all(a.when for a in arcs)


def test_dual_supply_structures(tmp_path):
    """A synthetic VDDL-input buffer exercises the two-supply data path and writer."""
    from alder.char.common import Settings
    from alder.char.engine import characterize
    from alder.char.liberty import write
    from alder.char.spec import CellSpec, PinSpec, read_subckt
    from liberty.parser import parse_liberty
    net = tmp_path / "alder_sc__lstest_1.spice"
    net.write_text(""".SUBCKT alder_sc__lstest_1 A VDDL VGND VNB VPB VPWR X
XMN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AB A VDDL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X AB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS
""")
    ports, devs, text = read_subckt(net, "alder_sc__lstest_1")
    cell = CellSpec("alder_sc__lstest_1", "alder_sc__lstest_1", net, "levelshifter", 4.0,
                    pins=[PinSpec("A", "input", related_power="VDDL", level_shifter_data=True),
                          PinSpec("X", "output", "A")],
                    ports=ports, devices=devs, level_shifter_type="LH", netlist_text=text)
    k = corners.parse(CORNER)
    require("ngspice", "sta")
    res = characterize([cell], [k], Settings(grid=2, jobs=JOBS), log=lambda *a: None)
    p = write(tmp_path / "ls.lib", k, res[k.name])
    txt = p.read_text()
    for s in ('voltage_map ("VDDL", 1.2)', "is_level_shifter : true", 'level_shifter_type : "LH"',
              'input_signal_level : "VDDL"', "level_shifter_data_pin : true", "input_voltage_range",
              "output_voltage_range", 'pg_pin ("VDDL")', "power_down_function"):
        assert s in txt, s
    c = parse_liberty(txt).get_groups("cell")[0]
    a = [q for q in c.get_groups("pin") if q.args[0] == "A"][0]
    assert str(a["related_power_pin"]).strip('"') == "VDDL"
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {p}\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    assert r.returncode == 0 and not re.search(r"(?i)warning|error", r.stdout + r.stderr), r.stdout + r.stderr


def test_scan_test_cell_and_seq_arcs():
    """Scan flops get a test_cell (functional next_state, scan signal_types);
    every next_state input is constrained (DE with an IQ preset)."""
    from alder.char.liberty import W, write_test_cell
    from alder.char.seq import data_arcs
    from alder.char.spec import functional_next_state, load_cell
    want = {"sdfxtp_1": ("D", {"D", "SCD", "SCE"}),
            "sedfxtp_1": ("(D&DE)|(IQ&!DE)", {"D", "DE", "SCD", "SCE"}),
            "dfxtp_1": (None, {"D"})}
    for name, (fn, pins) in want.items():
        cell = load_cell(name)
        assert {a[0] for a in data_arcs(cell)} == pins, name
        if fn is None:
            continue
        assert functional_next_state(cell.seq) == fn
        w = W()
        write_test_cell(w, {"cell": cell})
        t = w.text()
        for s in ("test_cell ()", f'next_state : "{fn}";', 'signal_type : "test_scan_in";',
                  'signal_type : "test_scan_enable";', 'signal_type : "test_scan_out";'):
            assert s in t, (name, s)


def test_enable_pin_constrained():
    """DE only matters with a known IQ (DE=1 loads D, DE=0 keeps IQ): its arc carries
    the IQ it needs, and the preset input state loads that IQ whatever IQ was."""
    from alder.char.seq import data_arcs, next_q, preset_inputs
    from alder.char.spec import BoolFunc, load_cell
    for name in ("edfxtp_1", "sedfxtp_1"):
        cell = load_cell(name)
        arcs = {a.pin: a for a in data_arcs(cell)}
        de = arcs["DE"]
        assert de.preset is not None and arcs["D"].preset is None
        assert next_q(cell, de, 0) == de.preset != next_q(cell, de, 1)
        f = BoolFunc(cell.seq.next_state)
        pre = preset_inputs(cell, de)
        assert all(f({**pre, "IQ": q}) == de.preset for q in (0, 1))
    # the measured DE setup/hold (both data edges, sign kept) are checked on the
    # committed Liberty: tests/test_library_liberty.py::test_hold_sign_is_kept_and_de_constraints_measured
