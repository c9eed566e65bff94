"""Datasheets (issue 45): every committed datasheet is what its writer gives from the committed files
and this session's own DRC and LVS (alder.views.stale_datasheets), and every figure in it agrees
with the file it quotes, by a check that reads those files itself (alder.datasheet_check: its own
Liberty reader, a table point found by the slew and load the row prints).  Each is shown failing on
damaged copies: a swapped edge, a figure from another load, slew or corner, a stale datasheet, a
figure just past its printed rounding (and passing just inside it), a missing arc, pin or state.
../shared/cases/c-07-datasheets runs as CI runs it: the damaged copy fails, the undamaged passes."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import casecopy
from alder import cells, datasheet_check as DC, views

ROOT = Path(__file__).resolve().parents[1]
TT = "alder_sc__tt_027C_1v80_lv1v20.lib"
SS = "alder_sc__ss_125C_1v62_lv1v08.lib"


# ---- helpers -----------------------------------------------------------------------------------
def root_copy(dest: Path) -> Path:
    """The files the check reads, copied: datasheets/, lib/, lef/, the cells' CDL, the unmet list."""
    for d in ("datasheets", "lib", "lef"):
        shutil.copytree(ROOT / d, dest / d)
    for f in (ROOT / "cells").glob("*/alder_sc__*.cdl"):
        (dest / "cells" / f.parent.name).mkdir(parents=True, exist_ok=True)
        shutil.copy2(f, dest / "cells" / f.parent.name / f.name)
    (dest / "reports").mkdir()
    shutil.copy2(ROOT / "reports" / "unmet.md", dest / "reports" / "unmet.md")
    return dest


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert text.count(old) >= 1, f"{path}: '{old}' not found"
    path.write_text(text.replace(old, new, 1))


def line_of(path: Path, start: str, nth: int = 0) -> str:
    return [l for l in path.read_text().splitlines() if l.startswith(start)][nth]


def bad_of(root: Path) -> list[str]:
    return DC.check(root).bad


def value_span(text: str, cell: str, pin: str, kind: str) -> tuple[int, int]:
    """Where the values(...) of a cell's pin's first timing group's `kind` table lie in a Liberty text."""
    c = text.index(f'cell ("{cell}")')
    p = text.index(f'pin ("{pin}")', c)
    t = text.index("timing () {", p)
    k = text.index(f"{kind} (", t)
    v = text.index("values (", k)
    return v, text.index(");", v) + 2


def set_entry(path: Path, cell: str, pin: str, kind: str, i: int, j: int, value: float) -> float:
    """Write one entry (0-based row i, column j) of a table; the old value."""
    text = path.read_text()
    a, b = value_span(text, cell, pin, kind)
    rows = [r.split(", ") for r in re.findall(r'"([^"]*)"', text[a:b])]
    old = float(rows[i][j])
    rows[i][j] = repr(value)
    new = "values (" + ", ".join(f'"{", ".join(r)}"' for r in rows) + ");"
    path.write_text(text[:a] + new + text[b:])
    return old


def scale_table(path: Path, cell: str, pin: str, kind: str, f: float) -> None:
    text = path.read_text()
    a, b = value_span(text, cell, pin, kind)
    rows = [[float(x) for x in r.split(", ")] for r in re.findall(r'"([^"]*)"', text[a:b])]
    new = "values (" + ", ".join('"' + ", ".join(f"{x * f:.6g}" for x in r) + '"' for r in rows) + ");"
    path.write_text(text[:a] + new + text[b:])


# ---- the committed datasheets ------------------------------------------------------------------
def test_committed_datasheets_are_current(drc_results, lvs_results):
    """Each datasheet equals what alder/views.py writes now from the committed Liberty, cell
    sources and unmet list, and this session's DRC and LVS."""
    bad = views.stale_datasheets(cells.layout_cells(), drc_results, lvs_results)
    assert not bad, "\n".join(bad) + "\nrun make drc lvs views"


def test_datasheets_agree_with_what_they_quote():
    c = DC.check(ROOT)
    assert not c.bad, "\n".join(c.bad)
    # every laid-out cell has its datasheet, every characterized one its timing rows
    assert {f.stem for f in (ROOT / "datasheets").glob("*.md")} == {x.name for x in cells.layout_cells()}
    assert c.rows >= 3 * 17 * 2 and c.figures > 4 * c.rows


def test_check_reads_nothing_of_the_writer():
    """The check imports neither the writer nor the Liberty package the writer reads tables with."""
    code = ("import sys; from alder import datasheet_check as d; c = d.check(); "
            "print(sorted(m for m in sys.modules if m.startswith(('alder.views', 'liberty', 'alder.char', "
            "'alder.libcheck'))), len(c.bad))")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert out.stdout.strip() == "[] 0", out.stdout + out.stderr


# ---- the regeneration check fails on a stale datasheet -----------------------------------------
def test_stale_datasheet_is_named(tmp_path, drc_results, lvs_results):
    ds = tmp_path / "datasheets"
    shutil.copytree(ROOT / "datasheets", ds)
    cl = cells.layout_cells()
    assert views.stale_datasheets(cl, drc_results, lvs_results, ds) == []
    edit(ds / "inv_1.md", "| 52.5 | 36.0 |", "| 52.6 | 36.0 |")
    (ds / "buf_2.md").unlink()
    (ds / "nand9_1.md").write_text("# alder_sc__nand9_1\n")
    bad = views.stale_datasheets(cl, drc_results, lvs_results, ds)
    assert len(bad) == 3, bad
    assert bad[0].startswith("datasheets/buf_2.md: missing")
    assert bad[1].startswith("datasheets/inv_1.md:37: stale") and "52.6" in bad[1]
    assert bad[2].startswith("datasheets/nand9_1.md: not a laid-out cell")
    # the sign-off lines are held to the run: an LVS mismatch of inv_2 makes its datasheet stale
    lvs = {**lvs_results, "inv_2": {**lvs_results["inv_2"], "match": False}}
    drc = {**drc_results, "tap_1": {**drc_results["tap_1"], "magic": 1}}
    bad = views.stale_datasheets(cl, drc, lvs)
    assert [b.split(":")[0] for b in bad] == ["datasheets/inv_2.md", "datasheets/tap_1.md"], bad
    assert "MISMATCH" in bad[0] and "1 errors" in bad[1]


def test_views_without_signoff_results_writes_nothing(tmp_path):
    """`python -m alder.views` (and --check) without DRC and LVS results in build/: one line, exit
    2, and no view is written (the datasheets would say "not run")."""
    copy = casecopy.copy_tree(tmp_path / "copy")
    before = {p: p.read_bytes() for d in ("datasheets", "cdl", "verilog") for p in (copy / d).iterdir()}
    for args in (["--check"], []):
        r = subprocess.run([sys.executable, "-m", "alder.views", *args], cwd=copy, capture_output=True, text=True)
        assert r.returncode == 2 and r.stderr.count("\n") == 1 and "run make drc lvs" in r.stderr, r.stderr
    assert before == {p: p.read_bytes() for d in ("datasheets", "cdl", "verilog") for p in (copy / d).iterdir()}


# ---- the independent check, each kind of damage -----------------------------------------------
@pytest.fixture
def rc(tmp_path):
    return root_copy(tmp_path / "root")


def test_swapped_edges_fail(rc):
    f = rc / "datasheets" / "inv_1.md"
    edit(f, "| 0.50 | 52.5 | 36.0 | 47.9 | 33.1 |", "| 0.50 | 36.0 | 52.5 | 47.9 | 33.1 |")
    bad = bad_of(rc)
    assert len(bad) == 2 and all(b.startswith("datasheets/inv_1.md:37: tt_027C_1v80_lv1v20: A -> Y") for b in bad)
    assert "rise (ps) 36.0, lib/" + TT + " cell_rise 52.45" in bad[0] and "fall (ps) 52.5" in bad[1]
    edit(f, "| 0.50 | 36.0 | 52.5 | 47.9 | 33.1 |", "| 0.50 | 52.5 | 36.0 | 33.1 | 47.9 |")
    bad = bad_of(rc)
    assert len(bad) == 2 and "rise tr. (ps) 33.1" in bad[0] and "fall tr. (ps) 47.9" in bad[1], bad


def test_figures_from_another_load_slew_or_corner_fail(rc):
    f = rc / "datasheets" / "buf_2.md"
    r0, r1 = line_of(f, "| A -> X |", 0), line_of(f, "| A -> X |", 1)
    edit(f, r0, r0.split(" | 0.50 | ")[0] + " | 0.50 | " + r1.split(" | 13.61 | ")[1])   # another load
    bad = bad_of(rc)
    assert len(bad) == 4 and all("datasheets/buf_2.md:" in b and "| 0.50:" in b for b in bad), bad
    rc2 = root_copy(rc.parent / "r2")
    f = rc2 / "datasheets" / "buf_2.md"
    edit(f, r0, r0.replace("| 0.122 | 0.50 |", "| 0.282 | 0.50 |"))     # the same figures, labelled another slew
    bad = bad_of(rc2)
    assert len(bad) == 4 and all("| 0.282 | 0.50:" in b for b in bad), bad
    edit(f, "| 0.282 | 0.50 |", "| 0.123 | 0.50 |")                      # a slew that is no table point
    bad = bad_of(rc2)
    assert len(bad) == 4 and all("no one input_net_transition index" in b for b in bad), bad
    rc3 = root_copy(rc.parent / "r3")
    f = rc3 / "datasheets" / "dfxtp_1.md"
    tt, ss = line_of(f, "| CLK -> Q |", 0), line_of(f, "| CLK -> Q |", 3)     # the ss corner's row
    edit(f, tt, ss)
    bad = bad_of(rc3)
    assert len(bad) == 4 and all(b.startswith("datasheets/dfxtp_1.md:") and "tt_027C_1v80_lv1v20" in b
                                 for b in bad), bad


def test_a_section_of_another_corner_fails(rc):
    f = rc / "datasheets" / "inv_2.md"
    edit(f, "### tt_027C_1v80_lv1v20", "### ss_125C_1v62_lv0v81")          # a committed file, other figures
    bad = bad_of(rc)
    assert bad and all("ss_125C_1v62_lv0v81" in b for b in bad), bad
    edit(f, "### ss_125C_1v62_lv0v81", "### ff_n40C_1v95_lv1v20")          # not a committed file
    bad = bad_of(rc)
    assert len(bad) == 1 and "is not a committed Liberty file" in bad[0], bad


def test_stale_against_a_changed_liberty_fails(rc):
    """A Liberty regenerated with one table 10 % slower: the committed datasheets disagree."""
    scale_table(rc / "lib" / TT, "alder_sc__inv_1", "Y", "cell_rise", 1.1)
    bad = bad_of(rc)
    assert len(bad) == 3 and all("datasheets/inv_1.md" in b and "cell_rise" in b for b in bad), bad


@pytest.mark.parametrize("delta, fails", [(+0.052, True), (+0.048, False), (-0.052, True), (-0.048, False)])
def test_rounding_limit_each_side(rc, delta, fails):
    """The printed 52.5 ps (inv_1 A->Y cell_rise, tt, slew 0.122, load 0.50) against a Liberty value
    just inside and just past half a unit of its last digit, above and below."""
    old = set_entry(rc / "lib" / TT, "alder_sc__inv_1", "Y", "cell_rise", 3, 0, (52.5 + delta) / 1000)
    assert abs(old * 1000 - 52.45) < 0.01
    bad = bad_of(rc)
    assert (bad != []) == fails, bad
    if fails:
        assert len(bad) == 1 and "datasheets/inv_1.md:37:" in bad[0] and "rise (ps) 52.5" in bad[0]


def test_capacitance_constraints_mpw_leakage_fail(rc):
    f = rc / "datasheets" / "sdfxtp_1.md"
    edit(f, "CLK 2.12 fF, D 9.12 fF", "CLK 2.12 fF, D 2.12 fF")                    # another pin's value
    edit(f, "| SCE | 95 / 142 | 166 / 244 |", "| SCE | 166 / 244 | 95 / 142 |")     # setup edges swapped
    edit(f, "| D | 113 / 170 | 92 / 200 | -3 / 43 | -43 / -151 |",
         "| D | -3 / 43 | -43 / -151 | 113 / 170 | 92 / 200 |")                      # hold where setup belongs
    edit(f, "high 115 / 834 ps, low 218 / 834 ps", "high 218 / 834 ps, low 115 / 834 ps")
    edit(f, "!CLK&!D&!SCD&!SCE: 0.8302, !CLK&!D&!SCD&SCE: 0.8562",
         "!CLK&!D&!SCD&!SCE: 0.8562, !CLK&!D&!SCD&SCE: 0.8302")                        # two states swapped
    edit(f, "Leakage (nW): cell 0.7471;", "Leakage (nW): cell 0.3736;")               # halved
    bad = bad_of(rc)
    text = "\n".join(bad)
    assert all(b.startswith("datasheets/sdfxtp_1.md:") for b in bad), text
    assert sum("D: capacitance (fF) 2.12" in b for b in bad) == 1
    assert sum("constraint SCE" in b for b in bad) == 4          # setup rise and fall at both slews
    assert sum("constraint D" in b for b in bad) == 8
    assert sum("min pulse width" in b for b in bad) == 2         # 0.01 ns; at 0.5 ns high = low = 834
    assert sum("leakage" in b for b in bad) == 3
    assert len(bad) == 18, text


def test_constraint_heading_at_another_slew_fails(rc):
    f = rc / "datasheets" / "dfxtp_1.md"
    edit(f, "at CLK and pin slew 0.01 ns / 0.5 ns", "at CLK and pin slew 0.01 ns / 1.5 ns")
    bad = bad_of(rc)
    assert bad and all("at 1.5 ns" in b and "datasheets/dfxtp_1.md" in b for b in bad), bad


def test_missing_arc_pin_state_fail(rc):
    f = rc / "datasheets" / "lsnand2_1.md"
    text = f.read_text()
    f.write_text("\n".join(l for l in text.splitlines() if not l.startswith("| B -> X |")) + "\n")
    g = rc / "datasheets" / "edfxtp_1.md"
    edit(g, ", DE ", ", ")   # DE's capacitance dropped from the first section
    h = rc / "datasheets" / "buf_4.md"
    edit(h, "; !A: 2.291, A: 0.5735.", "; !A: 2.291.")
    bad = bad_of(rc)
    text = "\n".join(bad)
    assert sum("datasheets/lsnand2_1.md" in b and "B -> X combinational is not in the datasheet" in b
               for b in bad) == 2, text          # both corners
    assert sum("datasheets/edfxtp_1.md" in b for b in bad) >= 1 and "DE" in text, text
    assert sum("datasheets/buf_4.md" in b and "state A is not shown" in b for b in bad) == 1, text
    (rc / "datasheets" / "inv_4.md").unlink()
    bad = bad_of(rc)
    assert sum("no datasheet for alder_sc__inv_4" in b for b in bad) == 4, bad   # each of the four files


def test_size_devices_pins_converter_fail(rc):
    edit(rc / "datasheets" / "inv_1.md", "- Size: 1.44 x 3.33 um (3 sites", "- Size: 1.92 x 3.33 um (3 sites")
    edit(rc / "datasheets" / "inv_1.md", "| XMP0 | Y A VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 |",
         "| XMP0 | Y A VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 1.0 |")
    edit(rc / "datasheets" / "buf_2.md", "| A | input | - |", "| A | output | - |")
    edit(rc / "datasheets" / "lsdcvs_2.md", "VDDL 0.81-1.32 V", "VDDL 0.72-1.32 V")
    f = rc / "datasheets" / "lsdcvs_2.md"
    edit(f, "0.295 / 0.473 ns", "0.295 / 0.373 ns")
    bad = bad_of(rc)
    text = "\n".join(bad)
    assert "datasheets/inv_1.md:5: size: width 1.92, LEF SIZE width 1.44" in text
    assert sum("device XMP0" in b and "pfet_01v8_hvt" in b for b in bad) == 1
    assert sum("datasheets/buf_2.md" in b and "pin A 'output -'" in b for b in bad) == 4   # four files
    assert sum("input_voltage_range" in b and "0.72" in b for b in bad) == 4
    assert sum("quoted unmet row conv-speed-lsdcvs_2-tt1v2" in b for b in bad) == 1, text


def test_bad_input_is_one_line(tmp_path):
    rc = root_copy(tmp_path / "root")
    (rc / "lib" / SS).write_text('library ("x") {\n  cell ("a") {\n')
    r = subprocess.run([sys.executable, "-m", "alder.datasheet_check", "--root", str(rc)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and SS in r.stderr, r.stderr
    shutil.rmtree(rc / "datasheets")
    r = subprocess.run([sys.executable, "-m", "alder.datasheet_check", "--root", str(rc)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 2 and "datasheets: missing" in r.stderr, r.stderr


def test_reader_applies_units_and_axis_names(tmp_path):
    """The reader takes the file's units and the template's axis names, not fixed ones: the same
    numbers under time_unit 1ps, under capacitive_load_unit (1, ff), or with the del_7x7 template's
    two variables exchanged, no longer agree with the datasheets."""
    rc = root_copy(tmp_path / "root")
    p = rc / "lib" / TT
    lib = DC.load_lib(p)
    assert (lib.ps, lib.ff, lib.nw) == pytest.approx((1000.0, 1000.0, 1.0))
    cell = lib.cells["alder_sc__inv_1"]
    t = [x for x in cell.sub("pin") if x.name == "Y"][0].sub("timing")[0]
    tab = DC.table(lib, t.sub("cell_rise")[0])
    assert tab.order == ["input_net_transition", "total_output_net_capacitance"]
    assert tab.at({"input_net_transition": 3, "total_output_net_capacitance": 0}) == pytest.approx(0.0524508)
    text = p.read_text()
    for old, new, what in (('time_unit : "1ns";', 'time_unit : "1ps";', "rise (ps)"),
                           ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");', "capacitance"),
                           ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                            "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
                            "no one total_output_net_capacitance/input_net_transition index")):
        assert old in text
        p.write_text(text.replace(old, new))
        bad = bad_of(rc)
        assert bad and all(TT in b or "tt_027C_1v80_lv1v20" in b for b in bad), (what, bad[:3])
        assert any(what in b for b in bad), (what, bad[:3])
    p.write_text(text)
    assert bad_of(rc) == []


# ---- ../shared/cases/c-07-datasheets, as CI runs it --------------------------------------------
def _signoff_into(copy: Path, drc_results, lvs_results) -> None:
    """This session's own DRC and LVS results, where `make drc lvs` would leave them in the copy."""
    for d, data in (("drc", {"cells": drc_results}), ("lvs", lvs_results)):
        (copy / "build" / d).mkdir(parents=True, exist_ok=True)
        (copy / "build" / d / "results.json").write_text(json.dumps(data, default=sorted))


def test_c07_damaged_copy_fails_undamaged_passes(tmp_path, drc_results, lvs_results):
    patch = casecopy.case("c-07-datasheets") / "damage.patch"
    bad = casecopy.project_copy(tmp_path / "bad", [patch])
    good = casecopy.project_copy(tmp_path / "good", [])
    out = {}
    for name, copy in (("bad", bad), ("good", good)):
        _signoff_into(copy, drc_results, lvs_results)
        log = tmp_path / f"{name}.check.log"
        rc = casecopy.run([sys.executable, "-m", "alder.datasheet_check"], copy, log)
        rv = casecopy.run([sys.executable, "-m", "alder.views", "--check"], copy, tmp_path / f"{name}.views.log")
        out[name] = (rc, log.read_text(), rv, (tmp_path / f"{name}.views.log").read_text())
    rc, text, rv, vtext = out["bad"]
    assert rc == 1, text
    lines = [l for l in text.splitlines() if " DISAGREE " in l]
    # every figure of every timing row: 108 rows x 4 (each exchanged pair differs)
    assert len(lines) == 432 and "108 timing rows" in text and "432 disagree" in text, text[-2000:]
    named = {re.search(r"datasheets/(\S+)\.md", l).group(1) for l in lines}
    characterized = {f.stem for f in (ROOT / "datasheets").glob("*.md") if "| arc | type |" in f.read_text()}
    assert named == characterized and len(named) == 16, named      # conb_1 has no arc
    assert ("DISAGREE datasheets/inv_1.md:37: tt_027C_1v80_lv1v20: A -> Y | combinational | 0.122 | 0.50: "
            f"rise (ps) 36.0, lib/{TT} cell_rise 52.4508") in text
    # the damaged writer gives what the damaged copy commits: the regeneration alone cannot see it
    assert rv == 0, vtext
    rc, text, rv, vtext = out["good"]
    assert rc == 0 and "0 disagree" in text, text
    assert rv == 0, vtext
