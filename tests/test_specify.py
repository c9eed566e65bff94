"""The Verilog models' specify blocks against the Liberty timing arcs (issue 46; alder/specify_check.py).

The committed verilog/alder_sc.v, in both variants (functional and USE_POWER_PINS), agrees with
every committed lib/*.lib timing group one for one; the check reads nothing of the writer; damaged
copies of either side fail naming the cell, the variant and the relation (an arc missing on either
side, a check on the wrong pin or edge, a path of the wrong sense, a condition that switches a
check off where the pin matters, a variant damaged alone); bad input is one line, exit 2; and
../shared/cases/c-08-verilog-timing-checks runs as CI runs it: the damaged copy fails naming
sdfxtp_1, sdfxtp_2, sedfxtp_1 and lssdfxtp_1, the undamaged passes."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import casecopy
from alder import specify_check as S

ROOT = Path(__file__).resolve().parents[1]
TT = "lib/alder_sc__tt_027C_1v80_lv1v20.lib"
SCAN = {"alder_sc__sdfxtp_1", "alder_sc__sdfxtp_2", "alder_sc__sedfxtp_1", "alder_sc__lssdfxtp_1"}


@pytest.fixture
def mini(tmp_path) -> Path:
    """The two sides the check reads, copied: lib/*.lib and verilog/alder_sc.v."""
    for d in ("lib", "verilog"):
        shutil.copytree(ROOT / d, tmp_path / d)
    return tmp_path


def edit_module(root: Path, module: str, old: str, new: str) -> None:
    """Replace old (once) inside one module of the copy's verilog/alder_sc.v."""
    p = root / "verilog" / "alder_sc.v"
    text = p.read_text()
    m = re.search(rf"module {module} \(.*?endmodule", text, re.S)
    assert m and m.group().count(old) == 1, (module, old)
    p.write_text(text[:m.start()] + m.group().replace(old, new) + text[m.end():])


def group_span(text: str, cell: str, pin: str, timing_type: str) -> tuple[int, int]:
    """(start, end) of the timing group of that type on pin of cell, in Liberty text."""
    c = text.index(f'cell ("{cell}")')
    p = text.index(f'pin ("{pin}")', c)
    t = text.index(f'timing_type : "{timing_type}"', p)
    start = text.rindex("timing ()", p, t)
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return start, i


def edit_lib(root: Path, rel: str, cell: str, pin: str, timing_type: str, fn) -> None:
    p = root / rel
    text = p.read_text()
    a, b = group_span(text, cell, pin, timing_type)
    p.write_text(text[:a] + fn(text[a:b]) + text[b:])


def bad(root: Path) -> list[str]:
    """The Liberty route's findings."""
    return S.check(root, sdf=False).bad


def sdf_bad(root: Path) -> list[str]:
    """The SDF route's findings (OpenSTA write_sdf of each lib file against the model)."""
    return [l for l in S.check(root).bad if "OpenSTA write_sdf" in l]


def only(lines: list[str], *want: str) -> None:
    """Every line holds one of want's texts and each of want is in some line."""
    for w in want:
        assert any(w in l for l in lines), (w, lines)
    for l in lines:
        assert any(w in l for w in want), (l, want)


# ---- the committed files ------------------------------------------------------------------------
def test_committed_models_agree_with_every_liberty_file():
    c = S.check(ROOT)
    assert c.bad == []
    # 17 cells x 4 files: 59 timing groups a file; 66 specify entries in each variant; OpenSTA writes
    # 100 SDF entries a file (SETUPHOLD split into SETUP and HOLD, one a data edge)
    assert c.groups == 236 and c.entries == {"functional": 66, "USE_POWER_PINS": 66} and c.sdf_entries == 400


def test_check_reads_nothing_of_the_writer():
    code = ("import sys; from alder import specify_check as s; c = s.check(); "
            "print(sorted(m for m in sys.modules if m.startswith(('alder', 'liberty'))))")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for m in ("alder.views", "alder.cells", "alder.char", "liberty"):
        assert f"'{m}'" not in out and f"'{m}." not in out, out


# ---- the model damaged --------------------------------------------------------------------------
MISSING = [
    ("alder_sc__inv_1", "    (A => Y) = (0.0, 0.0);\n", "",
     "alder_sc__inv_1 [functional]: Liberty pin Y combinational related_pin A (every lib file (4)) has no "
     "specify entry: wants path (A => Y)"),
    ("alder_sc__dfxtp_1", "    (posedge CLK => (Q +: next)) = (0.0, 0.0);\n", "",
     "Liberty pin Q rising_edge related_pin CLK (every lib file (4)) has no specify entry: wants path (posedge CLK => Q)"),
    ("alder_sc__dfxtp_1", "    $width(negedge CLK, 0.0, 0, notifier);\n", "",
     "Liberty pin CLK min_pulse_width fall_constraint (every lib file (4)) has no specify entry: wants $width(negedge CLK)"),
    ("alder_sc__edfxtp_1", "    $setuphold(posedge CLK, negedge DE, 0.0, 0.0, notifier);\n", "",
     "Liberty pin DE setup_rising related_pin CLK fall_constraint (every lib file (4)) has no specify entry"),
]


@pytest.mark.parametrize("module,old,new,want", MISSING, ids=["comb", "clk-to-q", "width", "setuphold"])
def test_an_arc_the_model_lacks_fails(mini, module, old, new, want):
    edit_module(mini, module, old, new)
    lines = bad(mini)
    assert any(want in l for l in lines), lines
    assert all(l.startswith(module + " [") for l in lines) and len(lines) in (2, 4), lines


def test_an_entry_the_liberty_lacks_fails(mini):
    edit_module(mini, "alder_sc__dfxtp_1", "  endspecify", "    (CLK => Q) = (0.0, 0.0);\n"
                "    $period(posedge CLK, 0.0, notifier);\n  endspecify")
    lines = bad(mini)
    only(lines, "'(CLK => Q) = (0.0, 0.0)': its path (CLK => Q) has no Liberty pin Q combinational related_pin CLK "
                "(every lib file (4))",
         "'$period(posedge CLK, 0.0, notifier)': its $period(posedge CLK) has no Liberty pin CLK minimum_period")
    assert len(lines) == 4 and {l.split(" [")[1].split("]")[0] for l in lines} == {"functional", "USE_POWER_PINS"}


def test_a_check_on_the_wrong_pin_fails(mini):
    edit_module(mini, "alder_sc__sdfxtp_1", "$setuphold(posedge CLK, negedge SCE,", "$setuphold(posedge CLK, negedge SCD,")
    edit_module(mini, "alder_sc__lsnand2_1", "(A => X)", "(B => X)")
    lines = bad(mini)
    only(lines, "alder_sc__sdfxtp_1 [functional]: Liberty pin SCE setup_rising related_pin CLK fall_constraint",
         "alder_sc__sdfxtp_1 [functional]: Liberty pin SCE hold_rising related_pin CLK fall_constraint",
         "alder_sc__sdfxtp_1 [USE_POWER_PINS]: Liberty pin SCE", "alder_sc__lsnand2_1 [functional]: Liberty pin X "
         "combinational related_pin A", "alder_sc__lsnand2_1 [USE_POWER_PINS]: Liberty pin X combinational related_pin A")
    assert len(lines) == 6, lines


def test_a_port_the_module_lacks_fails(mini):
    edit_module(mini, "alder_sc__sdfxtp_1", "$setuphold(posedge CLK, negedge SCE,", "$setuphold(posedge CLK, negedge SCX,")
    lines = bad(mini)
    assert any("SCX is not a port of the module" in l for l in lines), lines
    assert any("has no Liberty pin SCX" in l for l in lines) and any("Liberty pin SCE setup_rising" in l for l in lines)


@pytest.mark.parametrize("module,old,new,want", [
    ("alder_sc__sdfxtp_1", "$setuphold(posedge CLK, posedge SCE,", "$setuphold(negedge CLK, posedge SCE,",
     ["Liberty pin SCE setup_rising related_pin CLK rise_constraint (every lib file (4)) has no specify entry",
      "Liberty pin SCE hold_rising related_pin CLK rise_constraint (every lib file (4)) has no specify entry",
      "its $setuphold or $setup (negedge CLK, posedge SCE) has no Liberty pin SCE setup_falling related_pin CLK "
      "rise_constraint", "its $setuphold or $hold (negedge CLK, posedge SCE) has no Liberty pin SCE hold_falling"]),
    ("alder_sc__dfxtp_1", "(posedge CLK => (Q +: next))", "(negedge CLK => (Q +: next))",
     ["Liberty pin Q rising_edge related_pin CLK (every lib file (4)) has no specify entry",
      "its path (negedge CLK => Q) has no Liberty pin Q falling_edge related_pin CLK"]),
    ("alder_sc__dfxtp_1", "$width(posedge CLK,", "$width(negedge CLK,",
     ["Liberty pin CLK min_pulse_width rise_constraint (every lib file (4)) has no specify entry: wants $width(posedge CLK)"]),
    ("alder_sc__buf_2", "(A => X)", "(posedge A => X)",
     ["Liberty pin X combinational related_pin A (every lib file (4)) has no specify entry",
      "its path (posedge A => X) has no Liberty pin X rising_edge related_pin A"]),
], ids=["setuphold-clock-edge", "clk-to-q-edge", "width-edge", "comb-given-an-edge"])
def test_a_check_on_the_wrong_edge_fails(mini, module, old, new, want):
    edit_module(mini, module, old, new)
    lines = bad(mini)
    only(lines, *want)
    assert {l.split(" [")[0] for l in lines} == {module}


def test_an_unedged_data_event_covers_both_edges(mini):
    edit_module(mini, "alder_sc__dfxtp_1", "    $setuphold(posedge CLK, negedge D, 0.0, 0.0, notifier);\n", "")
    assert len(bad(mini)) == 4          # setup and hold of negedge D, in two variants
    edit_module(mini, "alder_sc__dfxtp_1", "$setuphold(posedge CLK, posedge D,", "$setuphold(posedge CLK, D,")
    assert bad(mini) == []


@pytest.mark.parametrize("wrap,named", [("ifndef", "USE_POWER_PINS"), ("ifdef", "functional")])
def test_one_variant_damaged_alone_is_named(mini, wrap, named):
    line = "    $setuphold(posedge CLK, posedge SCE, 0.0, 0.0, notifier);\n"
    edit_module(mini, "alder_sc__sedfxtp_1", line, f"`{wrap} USE_POWER_PINS\n{line}`endif\n")
    lines = bad(mini)
    assert len(lines) == 2 and all(l.startswith(f"alder_sc__sedfxtp_1 [{named}]: Liberty pin SCE") for l in lines), lines


@pytest.mark.parametrize("polarity,fails", [("+", True), ("-", False)])
def test_path_polarity_against_timing_sense(mini, polarity, fails):
    edit_module(mini, "alder_sc__inv_1", "(A => Y)", f"(A {polarity}=> Y)")
    lines = bad(mini)
    if fails:
        only(lines, f"alder_sc__inv_1 [functional]: verilog/alder_sc.v:", "alder_sc__inv_1 [USE_POWER_PINS]")
        assert len(lines) == 2 and all("polarity + against timing_sense negative_unate (every lib file (4))" in l
                                       for l in lines), lines
    else:
        assert lines == []


@pytest.mark.parametrize("module,old,new,want", [
    ("alder_sc__sdfxtp_1", "wire cond_func = !SCE;", "wire cond_func = SCE;",
     "condition 'cond_func' off at SCD=0 SCE=0, where D sets the result"),
    ("alder_sc__sdfxtp_1", "wire cond_scan = SCE;", "wire cond_scan = !SCE;",
     "condition 'cond_scan' off at D=0 SCE=1, where SCD sets the result"),
    ("alder_sc__sedfxtp_1", "wire cond_func = !SCE && DE;", "wire cond_func = !SCE && !DE;",
     "condition 'cond_func' off at DE=1 SCD=0 SCE=0 (IQ=0), where D sets the result"),
    ("alder_sc__edfxtp_1", "wire cond_func = DE;", "wire cond_func = DE && IQ;",
     "condition 'cond_func' it reads IQ, not an input of the module"),
    ("alder_sc__dfxtp_1", "$width(posedge CLK,", "$width(posedge CLK &&& D,",
     "condition 'D' a condition with no Liberty meaning here"),
], ids=["scan-select-inverted", "scan-cond-inverted", "enable-inverted", "reads-state", "width-conditioned"])
def test_a_condition_that_switches_a_check_off_fails(mini, module, old, new, want):
    edit_module(mini, module, old, new)
    lines = bad(mini)
    assert lines and all(l.startswith(module + " [") for l in lines), lines
    assert any(want in l for l in lines), lines


def test_a_wider_condition_passes(mini):
    # sedfxtp_1's D check on at !SCE (DE dropped): on wherever D matters, so it agrees
    edit_module(mini, "alder_sc__sedfxtp_1", "wire cond_func = !SCE && DE;", "wire cond_func = !SCE;")
    assert bad(mini) == []


def test_an_unreadable_entry_is_named(mini):
    edit_module(mini, "alder_sc__dfxtp_1", "$width(negedge CLK, 0.0, 0, notifier);", "$width(CLK, 0.0, 0, notifier);")
    edit_module(mini, "alder_sc__inv_1", "  endspecify", "    $skew(posedge A, negedge A, 0.0);\n  endspecify")
    lines = bad(mini)
    assert any("'$width(CLK, 0.0, 0, notifier)': $width of CLK without an edge" in l for l in lines), lines
    assert any("'$skew(posedge A, negedge A, 0.0)': $skew: a timing check no Liberty timing group maps to" in l
               for l in lines), lines


# ---- the Liberty damaged ------------------------------------------------------------------------
def test_a_group_one_file_lacks_names_that_file(mini):
    edit_lib(mini, TT, "alder_sc__sdfxtp_1", "SCE", "hold_rising", lambda g: "")
    lines = bad(mini)
    only(lines, f"its $setuphold or $hold (posedge CLK, posedge SCE) has no Liberty pin SCE hold_rising related_pin "
                f"CLK rise_constraint ({TT})",
         f"its $setuphold or $hold (posedge CLK, negedge SCE) has no Liberty pin SCE hold_rising related_pin "
         f"CLK fall_constraint ({TT})")
    assert len(lines) == 4 and all(l.startswith("alder_sc__sdfxtp_1 [") for l in lines)


@pytest.mark.parametrize("pin,ttype,fn,want", [
    ("SCE", "setup_rising", lambda g: g.replace('"setup_rising"', '"setup_falling"'),
     ["Liberty pin SCE setup_falling related_pin CLK rise_constraint (lib/alder_sc__tt_027C_1v80_lv1v20.lib) has no "
      "specify entry: wants $setuphold or $setup (negedge CLK, posedge SCE)",
      "Liberty pin SCE setup_falling related_pin CLK fall_constraint (lib/alder_sc__tt_027C_1v80_lv1v20.lib)",
      "has no Liberty pin SCE setup_rising related_pin CLK"]),
    ("SCE", "setup_rising", lambda g: g.replace('related_pin : "CLK"', 'related_pin : "SCD"'),
     ["Liberty pin SCE setup_rising related_pin SCD", "has no Liberty pin SCE setup_rising related_pin CLK"]),
    ("CLK", "min_pulse_width", lambda g: g[:g.index("fall_constraint")] + "}",
     ["'$width(negedge CLK, 0.0, 0, notifier)': its $width(negedge CLK) has no Liberty pin CLK min_pulse_width "
      "fall_constraint (lib/alder_sc__tt_027C_1v80_lv1v20.lib)"]),
    ("SCE", "setup_rising", lambda g: g.replace('"setup_rising"', '"non_seq_setup_rising"'),
     ["lib/alder_sc__tt_027C_1v80_lv1v20.lib: alder_sc__sdfxtp_1 pin SCE: timing_type non_seq_setup_rising has no "
      "specify form", "has no Liberty pin SCE setup_rising"]),
    ("SCE", "setup_rising", lambda g: re.sub(r'\s*related_pin : "CLK";', "", g),
     ["lib/alder_sc__tt_027C_1v80_lv1v20.lib: alder_sc__sdfxtp_1 pin SCE setup_rising: no related_pin",
      "has no Liberty pin SCE setup_rising related_pin CLK"]),
], ids=["falling-clock", "related-pin", "width-edge-dropped", "unknown-type", "no-related-pin"])
def test_a_liberty_group_changed_fails(mini, pin, ttype, fn, want):
    edit_lib(mini, TT, "alder_sc__sdfxtp_1", pin, ttype, fn)
    lines = bad(mini)
    only(lines, *want)


def test_a_min_pulse_width_without_related_pin_passes(mini):
    # Liberty lets min_pulse_width name no related_pin: the pin's own $width is its entry
    edit_lib(mini, TT, "alder_sc__sdfxtp_1", "CLK", "min_pulse_width", lambda g: re.sub(r'\s*related_pin : "CLK";', "", g))
    text = (mini / TT).read_text()
    a, b = group_span(text, "alder_sc__sdfxtp_1", "CLK", "min_pulse_width")
    assert "related_pin" not in text[a:b]
    assert bad(mini) == []


def test_a_cell_without_its_module_fails(mini):
    p = mini / "verilog" / "alder_sc.v"
    p.write_text(p.read_text().replace("module alder_sc__inv_2 (", "module alder_sc__inv_9 ("))
    lines = bad(mini)
    only(lines, "alder_sc__inv_2 [functional]: verilog/alder_sc.v has no module for it (lib/",
         "alder_sc__inv_2 [USE_POWER_PINS]: verilog/alder_sc.v has no module for it",
         "alder_sc__inv_9 [functional]: verilog/alder_sc.v:", "alder_sc__inv_9 [USE_POWER_PINS]")
    assert sum("no lib file holds the cell" in l for l in lines) == 2, lines


# ---- the SDF route: OpenSTA's SDF of each lib file against the model -------------------------------
def test_sdf_route_names_an_entry_with_no_target_and_a_relation_it_never_reaches(mini):
    edit_module(mini, "alder_sc__dfxtp_1", "    $width(negedge CLK, 0.0, 0, notifier);\n",
                "    $period(posedge CLK, 0.0, notifier);\n")
    lines = sdf_bad(mini)
    only(lines, "alder_sc__dfxtp_1 [functional]: OpenSTA write_sdf of every lib file (4): the SDF's (WIDTH (negedge CLK)) "
                "annotates no specify entry",
         "alder_sc__dfxtp_1 [USE_POWER_PINS]: OpenSTA write_sdf of every lib file (4): the SDF's (WIDTH (negedge CLK))",
         "'$period(posedge CLK, 0.0, notifier)': its $period(posedge CLK) gets nothing from the SDF")
    assert len(lines) == 4, lines


def test_sdf_route_a_check_on_the_wrong_pin(mini):
    edit_module(mini, "alder_sc__sedfxtp_1", "$setuphold(posedge CLK, posedge SCE,", "$setuphold(posedge CLK, posedge SCD,")
    lines = sdf_bad(mini)
    only(lines, "the SDF's (SETUP (posedge SCE) (posedge CLK)) annotates no specify entry",
         "the SDF's (HOLD (posedge SCE) (posedge CLK)) annotates no specify entry")
    assert len(lines) == 4 and {l.split(" [")[0] for l in lines} == {"alder_sc__sedfxtp_1"}, lines


def test_sdf_route_names_the_file_whose_liberty_lacks_a_group(mini):
    edit_lib(mini, TT, "alder_sc__sdfxtp_1", "SCE", "hold_rising", lambda g: "")
    lines = sdf_bad(mini)
    only(lines, f"alder_sc__sdfxtp_1 [functional]: OpenSTA write_sdf of {TT}: verilog/alder_sc.v:",
         f"alder_sc__sdfxtp_1 [USE_POWER_PINS]: OpenSTA write_sdf of {TT}: verilog/alder_sc.v:")
    assert len(lines) == 4 and all("(posedge CLK, " in l and "SCE) gets nothing from the SDF" in l for l in lines), lines


def test_sdf_route_cannot_see_a_clock_path_edge(mini):
    # SDF's IOPATH CLK Q carries no edge and lands on a path from either clock edge: the Liberty
    # route is what names a clock-to-Q path on the falling edge
    edit_module(mini, "alder_sc__dfxtp_1", "(posedge CLK => (Q +: next))", "(negedge CLK => (Q +: next))")
    assert sdf_bad(mini) == []
    assert any("its path (negedge CLK => Q) has no Liberty pin Q falling_edge" in l for l in bad(mini))


def test_sdf_route_without_sta_is_one_line(mini, tmp_path):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in ("iverilog", "ivlpp"):
        if shutil.which(t):
            (bin_ / t).symlink_to(shutil.which(t))
    p = subprocess.run([sys.executable, "-m", "alder.specify_check", "--root", str(mini)], cwd=ROOT,
                       capture_output=True, text=True, env={"PATH": str(bin_), "PYTHONHASHSEED": "0"})
    assert p.returncode == 2 and p.stdout == "", (p.stdout, p.stderr)
    assert p.stderr == "alder.specify_check: sta: not found on PATH (needed by the SDF route of alder.specify_check)\n"


# ---- bad input ----------------------------------------------------------------------------------
def _cli(root: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "alder.specify_check", "--root", str(root)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("damage,want", [
    (lambda r: (r / "verilog" / "alder_sc.v").unlink(), "alder.specify_check: verilog/alder_sc.v: missing"),
    (lambda r: (r / "verilog" / "alder_sc.v").write_text("`ifdef X\nmodule m; endmodule\n"),
     "alder.specify_check: verilog/alder_sc.v: cannot preprocess:"),
    (lambda r: (r / TT).write_text("library (x) { cell (y) { pin (A) { "),
     f"alder.specify_check: {{root}}/{TT}: Liberty syntax"),
    (lambda r: [f.unlink() for f in (r / "lib").glob("*.lib")], "alder.specify_check: {root}/lib: no Liberty file"),
], ids=["no-verilog", "unterminated-ifdef", "liberty-syntax", "no-liberty"])
def test_bad_input_is_one_line(mini, damage, want):
    damage(mini)
    p = _cli(mini)
    assert p.returncode == 2 and p.stdout == "", (p.stdout, p.stderr)
    assert len(p.stderr.splitlines()) == 1 and p.stderr.startswith(want.format(root=mini)), p.stderr


def test_exit_one_with_a_line_per_disagreement(mini):
    edit_module(mini, "alder_sc__inv_1", "    (A => Y) = (0.0, 0.0);\n", "")
    p = _cli(mini)
    assert p.returncode == 1, p.stderr
    # the Liberty route and the SDF route, each in both variants
    assert p.stdout.count(" DISAGREE ") == 4 and p.stdout.rstrip().endswith(": 4 disagree"), p.stdout
    assert p.stdout.count("OpenSTA write_sdf of every lib file (4): the SDF's (IOPATH A Y) annotates no specify") == 2


# ---- ../shared/cases/c-08-verilog-timing-checks, as CI runs it ----------------------------------
def test_c08_damaged_copy_fails_undamaged_passes(tmp_path):
    patch = casecopy.case("c-08-verilog-timing-checks") / "damage.patch"
    regen = ("import sys; from alder import cells, views; "
             "sys.exit(views.library_verilog(cells.layout_cells()) != views.V_OUT.read_text())")
    out = {}
    for name, patches in (("bad", [patch]), ("good", [])):
        copy = casecopy.project_copy(tmp_path / name, patches)
        log = tmp_path / f"{name}.log"
        rc = casecopy.run([sys.executable, "-m", "alder.specify_check"], copy, log)
        rv = casecopy.run([sys.executable, "-c", regen], copy, tmp_path / f"{name}.regen.log")
        out[name] = (rc, log.read_text(), rv)
    rc, text, rv = out["bad"]
    assert rc == 1, text
    lines = [l.split(" DISAGREE ", 1)[1] for l in text.splitlines() if " DISAGREE " in l]
    # setup and hold, each data edge of SCE, in both variants, in every lib file: 8 lines a cell by
    # the Liberty route, and 8 by the SDF route (OpenSTA's SETUP and HOLD of SCE with no target)
    assert len(lines) == 64 and ": 64 disagree" in text, text
    assert {l.split(" [")[0] for l in lines} == SCAN
    lib_route = [l for l in lines if re.search(r"\[(functional|USE_POWER_PINS)\]: Liberty pin SCE (setup|hold)_rising "
                                               r"related_pin CLK (rise|fall)_constraint \(every lib file \(4\)\) has "
                                               r"no specify entry", l)]
    sdf_route = [l for l in lines if re.search(r"\[(functional|USE_POWER_PINS)\]: OpenSTA write_sdf of every lib file "
                                               r"\(4\): the SDF's \((SETUP|HOLD) \((pos|neg)edge SCE\) \(posedge CLK\)\) "
                                               r"annotates no specify entry", l)]
    assert len(lib_route) == 32 and len(sdf_route) == 32, lines
    assert ("alder_sc__sdfxtp_1 [functional]: Liberty pin SCE setup_rising related_pin CLK rise_constraint (every lib "
            "file (4)) has no specify entry: wants $setuphold or $setup (posedge CLK, posedge SCE)") in lines
    # the damaged writer gives what the damaged copy commits: the regeneration alone cannot see it
    assert rv == 0
    rc, text, rv = out["good"]
    assert rc == 0 and ": 0 disagree" in text and "400 entries of their OpenSTA SDF" in text and rv == 0, text
