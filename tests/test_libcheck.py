"""Issue 35: every characterized cell of the committed Liberty files re-simulated at a typical and
a slow corner by alder.libcheck, whose decks are its own (nothing of alder.char), and every Liberty
entry type compared with that simulation.

- The committed tt 27 C / VDDL 1.2 V and ss 125 C / VDDL 0.81 V files: every cell, every entry
  type; what fails is exactly the listed misses of reports/unmet.md (LISTED), and each listed miss
  still fails.
- The case ../shared/cases/c-04-arc-per-cell in project copies: the damaged copy (lsdcvs_1's A->X
  cell_rise and cell_fall exchanged) fails the arc check on lsdcvs_1, the undamaged copy passes.
- Each comparison fails on a damaged copy of the file just past its tolerance kind: a factor of 2,
  a swapped edge, a swapped sense, a minimum or mean written where a maximum belongs (damage applied
  to the parsed file, compared again with the same simulation; the setup/hold/pulse-width brackets
  simulate again, because their runs sit at the file's value).
"""
from __future__ import annotations

import copy
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import unmet  # noqa: E402
from alder.libcheck import checks, libread, run  # noqa: E402
from tests import casecopy  # noqa: E402

TT = ROOT / "lib" / "alder_sc__tt_027C_1v80_lv1v20.lib"
SS = ROOT / "lib" / "alder_sc__ss_125C_1v62_lv0v81.lib"
ARC_KINDS = "cell_rise,cell_fall,rise_transition,fall_transition,timing_sense"

# failing entries that reports/unmet.md lists: (row id, pattern on "<cell> <entry>")
LISTED = [
    ("lib-max-cap-slew", re.compile(r"^alder_sc__\w+ \w+ transition at max_capacitance$")),
    ("lib-flop-pin-condition", re.compile(r"^alder_sc__\w+ (SCE|DE) ((setup|hold)_rising (rise|fall)_constraint|(rise_|fall_)?capacitance)$")),
]
ENTRY_TYPES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "timing_sense", "rise_power",
               "fall_power", "rise_capacitance", "fall_capacitance", "capacitance", "leakage_power",
               "cell_leakage_power", "max_capacitance", "max_transition", "setup_rising", "hold_rising",
               "min_pulse_width"]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    libs = [libread.read(TT), libread.read(SS)]
    return run.check(libs, runs=tmp_path_factory.mktemp("libcheck"))


def _listed(f) -> str | None:
    key = f"{f.cell} {f.entry}"
    return next((rid for rid, pat in LISTED if pat.match(key)), None)


def test_every_cell_at_both_corners_and_every_entry_type(results):
    for path in (TT, SS):
        lib = libread.read(path)
        got = {c.name: fs for l, c, fs, _ in results if l.path == path}
        arcs = [c for c in lib.cells.values() if any(t.tables for p in c.pins.values() for t in p.timing)]
        assert len(arcs) == 16 and set(got) == set(lib.cells)
        for c in arcs:
            timed = [f for f in got[c.name] if re.search(r" (cell_rise|cell_fall)$", f.entry)]
            assert len(timed) >= 4, (path.name, c.name)          # one arc, two points, both edges
        words = " ".join(f.entry for fs in got.values() for f in fs)
        for kind in ENTRY_TYPES:
            assert re.search(rf"\b{kind}\b", words), (path.name, kind)


def test_what_fails_is_exactly_the_listed_misses(results):
    rows = {r["id"]: r for r in unmet.parse(ROOT / "reports" / "unmet.md")}
    seen = set()
    unlisted = []
    for lib, cell, found, _ in results:
        for f in found:
            if not f.ok:
                rid = _listed(f)
                if rid is None or rid not in rows:
                    unlisted.append(f"{lib.path.name}: {f.line()}")
                else:
                    seen.add(rid)
    assert not unlisted, "\n".join(unlisted)
    for rid, _ in LISTED:
        assert rid in seen, f"{rid}: no longer fails; take it off reports/unmet.md"


# ---- c-04 -----------------------------------------------------------------------------------
def _arc_check(copy_root: Path, log: Path) -> tuple[int, str]:
    rc = casecopy.run([sys.executable, "-m", "alder.libcheck", str(copy_root / "lib" / TT.name), "--cells",
                       "lsdcvs_1", "--only", ARC_KINDS, "--netlist-dir", str(ROOT / "build" / "pex"), "-j", "1"],
                      copy_root, log)
    return rc, log.read_text()


def _swap_tables(lib_file: Path, cell: str, a: str, b: str) -> None:
    """Exchange the values of the first `a` and `b` tables of a cell in a Liberty file's text."""
    text = lib_file.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]
    spans = []
    for kind in (a, b):
        k = body.index(f"  {kind} (")
        v0 = body.index("values (", k)
        spans.append((v0, body.index(");", v0) + 2))
    (a0, a1), (b0, b1) = sorted(spans)
    body = body[:a0] + body[b0:b1] + body[a1:b0] + body[a0:a1] + body[b1:]
    lib_file.write_text(text[:start] + body + text[end:])


def _c04_fails(out: str) -> list[str]:
    fails = [l for l in out.splitlines() if " FAIL " in l]
    assert fails and all("alder_sc__lsdcvs_1 X/A " in l for l in fails), out
    assert any("cell_rise" in l for l in fails) and any("cell_fall" in l for l in fails), out
    return fails


def test_c04_swapped_edge_fails_and_undamaged_passes(tmp_path):
    """The case's patch was written against the tt file of bc30999 (its index line, blob 5d538bf);
    since issue 35's second stop lsdcvs_1's cell_fall moved (up to 0.9 ps, points run again
    with a settled window) and the patch no longer applies to lib/: it is applied to the file it
    was written against (casecopy base=True), the rest of the copy as committed.  The same
    exchange made on the committed file fails the same way, and the undamaged copy passes."""
    case = casecopy.case("c-04-arc-per-cell")
    bad = casecopy.project_copy(tmp_path / "bad", [case / "damage.patch"], base=True)
    rc, out = _arc_check(bad, tmp_path / "bad.log")
    assert rc == 1, out
    _c04_fails(out)
    assert any("Liberty 0.398624, simulated 0.19" in l for l in out.splitlines()), out   # the case's point
    now = casecopy.project_copy(tmp_path / "now", [])
    _swap_tables(now / "lib" / TT.name, "alder_sc__lsdcvs_1", "cell_rise", "cell_fall")
    rc, out = _arc_check(now, tmp_path / "now.log")
    assert rc == 1, out
    _c04_fails(out)
    good = casecopy.project_copy(tmp_path / "good", [])
    rc, out = _arc_check(good, tmp_path / "good.log")
    assert rc == 0 and " FAIL " not in out, out


# ---- damaged copies: each comparison kind fails just past its limit ----------------------------
@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    """lsdcvs_1 and inv_1 (combinational), dfxtp_1 (flip-flop) at tt, simulated once."""
    lib = libread.read(TT)
    runs = tmp_path_factory.mktemp("libcheck-damage")
    out = {}
    for name in ("alder_sc__lsdcvs_1", "alder_sc__inv_1", "alder_sc__dfxtp_1"):
        probes, res = run.simulate(lib, lib.cells[name], runs=runs)
        out[name] = (lib, probes, res)
    return out


def _fails(sims, cell) -> set[str]:
    lib, probes, res = sims[cell]
    return {f.entry for f in run.evaluate(probes, res) if not f.ok}


def _table(lib, cell, pin, related, kind):
    p = lib.cells[cell].pins[pin]
    t = next(t for t in p.timing if t.related_pin == related and kind in t.tables)
    return t, t.tables[kind]


def _scale(tab, i, j, k, undo=None):
    if undo is not None:
        old = copy.deepcopy(tab.values)
        undo.append(lambda: tab.values.__setitem__(slice(None), old))
    if len(tab.values) > 1:
        tab.values[i][j] *= k
    else:
        tab.values[0][i] *= k


def _set(undo, obj, attr, value):
    old = getattr(obj, attr)
    undo.append(lambda: setattr(obj, attr, old))
    setattr(obj, attr, value)


def _swap(undo, d, a, b):
    d[a], d[b] = d[b], d[a]
    undo.append(lambda: d.update({a: d[b], b: d[a]}))


@pytest.mark.parametrize("case", [
    "factor2_cell_rise", "factor2_transition", "factor2_internal_power", "factor2_capacitance",
    "factor2_leakage", "factor2_cell_leakage", "factor2_clkq", "factor2_clock_power", "half_cell_fall",
    "swap_cell_edges", "swap_transition_edges", "swap_power_edges", "swap_leakage_states",
    "swap_sense", "min_for_max_capacitance", "min_for_max_pin_capacitance", "max_for_mean_leakage",
])
def test_each_comparison_fails_on_a_damaged_copy(sims, case):
    """The damage is made in place on the parsed file the probes read, and undone after."""
    cell = {"swap_sense": "alder_sc__inv_1", "factor2_clkq": "alder_sc__dfxtp_1",
            "factor2_clock_power": "alder_sc__dfxtp_1",
            "min_for_max_pin_capacitance": "alder_sc__dfxtp_1"}.get(case, "alder_sc__lsdcvs_1")
    listed = {f"{o} transition at max_capacitance" for o in ("X", "Q", "Y")}
    before = _fails(sims, cell)
    assert before <= listed, before
    lib, probes, res = sims[cell]
    c = lib.cells[cell]
    i, j = checks.COMB_POINTS[0]
    undo: list = []
    try:
        if case == "factor2_cell_rise":
            _scale(_table(lib, cell, "X", "A", "cell_rise")[1], i, j, 2, undo)
            want = "X/A cell_rise"
        elif case == "half_cell_fall":
            _scale(_table(lib, cell, "X", "A", "cell_fall")[1], i, j, 0.5, undo)
            want = "X/A cell_fall"
        elif case == "factor2_transition":
            _scale(_table(lib, cell, "X", "A", "fall_transition")[1], i, j, 2, undo)
            want = "X/A fall_transition"
        elif case == "factor2_internal_power":
            _scale(c.pins["X"].power[0].tables["rise_power"], i, j, 2, undo)
            want = "X/A internal_power rise_power"
        elif case == "factor2_capacitance":
            _set(undo, c.pins["A"], "rise_capacitance", c.pins["A"].rise_capacitance * 2)
            want = "A rise_capacitance"
        elif case == "factor2_leakage":
            old = list(c.leakage)
            undo.append(lambda: c.leakage.__setitem__(slice(None), old))
            c.leakage[1] = (c.leakage[1][0], c.leakage[1][1] * 2)
            want = f"leakage_power when {c.leakage[1][0]}"
        elif case == "factor2_cell_leakage":
            _set(undo, c, "cell_leakage", c.cell_leakage * 2)
            want = "cell_leakage_power"
        elif case == "factor2_clkq":
            _scale(_table(lib, cell, "Q", "CLK", "cell_fall")[1], *checks.CLKQ_POINTS[0], 2, undo)
            want = "Q/CLK rising_edge cell_fall"
        elif case == "factor2_clock_power":
            _scale(c.pins["CLK"].power[0].tables["fall_power"], checks.CLKQ_POINTS[0][0], 0, 2, undo)
            want = "CLK internal_power fall_power"
        elif case == "swap_cell_edges":
            _swap(undo, _table(lib, cell, "X", "A", "cell_rise")[0].tables, "cell_rise", "cell_fall")
            want = "X/A cell_rise"
        elif case == "swap_transition_edges":
            _swap(undo, _table(lib, cell, "X", "A", "rise_transition")[0].tables, "rise_transition", "fall_transition")
            want = "X/A rise_transition"
        elif case == "swap_power_edges":
            _swap(undo, c.pins["X"].power[0].tables, "rise_power", "fall_power")
            want = "X/A internal_power rise_power"
        elif case == "swap_leakage_states":
            old = list(c.leakage)
            undo.append(lambda: c.leakage.__setitem__(slice(None), old))
            (w0, v0), (w1, v1) = c.leakage
            c.leakage[:] = [(w0, v1), (w1, v0)]
            want = f"leakage_power when {w0}"
        elif case == "swap_sense":
            _set(undo, _table(lib, cell, "Y", "A", "cell_rise")[0], "timing_sense", "positive_unate")
            want = "Y/A timing_sense"
        elif case == "min_for_max_capacitance":
            _set(undo, c.pins["X"], "max_capacitance", _table(lib, cell, "X", "A", "cell_rise")[1].index_2[0])
            want = "X max_capacitance"
        elif case == "min_for_max_pin_capacitance":
            # D's capacitance with CLK high (the smaller state) where the worst state belongs
            f = next(f for f in run.evaluate(probes, res) if f.entry == "D rise_capacitance")
            m = re.search(r"CLK high ([\d.]+)/", f.where)
            _set(undo, c.pins["D"], "rise_capacitance", float(m.group(1)) * 1e-3)
            want = "D rise_capacitance"
        elif case == "max_for_mean_leakage":
            _set(undo, c, "cell_leakage", max(v for _, v in c.leakage))
            want = "cell_leakage_power"
        got = _fails(sims, cell)
        assert want in got, got
    finally:
        for u in reversed(undo):
            u()
    assert _fails(sims, cell) == before


@pytest.mark.parametrize("case", ["setup_x2", "setup_half", "setup_edges_swapped", "hold_for_setup",
                                  "mpw_x2", "mpw_half"])
def test_each_bracket_fails_on_a_damaged_copy(tmp_path, case):
    """The bracket runs sit at the file's value: damaged, the flip-flop is simulated again."""
    lib = libread.read(TT)
    cell = lib.cells["alder_sc__lsdfxtp_1"]
    ci, di = checks.CONSTRAINT_POINT
    setup = next(t for t in cell.pins["D"].timing if t.timing_type == "setup_rising")
    hold = next(t for t in cell.pins["D"].timing if t.timing_type == "hold_rising")
    mpw = next(t for t in cell.pins["CLK"].timing if t.timing_type == "min_pulse_width")
    only = {"min_pulse_width"} if case.startswith("mpw") else {"setup_rising"}
    if case == "setup_x2":
        _scale(setup.tables["fall_constraint"], ci, di, 2)
        want = "D setup_rising fall_constraint"
    elif case == "setup_half":
        _scale(setup.tables["fall_constraint"], ci, di, 0.5)
        want = "D setup_rising fall_constraint"
    elif case == "setup_edges_swapped":
        setup.tables["rise_constraint"], setup.tables["fall_constraint"] = (setup.tables["fall_constraint"],
                                                                            setup.tables["rise_constraint"])
        want = "D setup_rising rise_constraint"
    elif case == "hold_for_setup":
        setup.tables["fall_constraint"] = hold.tables["fall_constraint"]
        want = "D setup_rising fall_constraint"
    elif case == "mpw_x2":
        _scale(mpw.tables["fall_constraint"], checks.MPW_INDEX, 0, 2)
        want = "CLK min_pulse_width fall_constraint"
    else:
        _scale(mpw.tables["fall_constraint"], checks.MPW_INDEX, 0, 0.5)
        want = "CLK min_pulse_width fall_constraint"
    probes, res = run.simulate(lib, cell, runs=tmp_path, only=only)
    found = run.evaluate(probes, res)
    bad = {f.entry for f in found if not f.ok}
    assert want in bad, "\n".join(f.line() for f in found)


def test_energy_with_the_leakage_before_the_edge_fails(tmp_path):
    """The fault the check found in the characterizer (issue 35): internal energy less the static
    current of the state *before* the edge over a window that is mostly after it.  inv_4 at ss
    125C, slowest input and max load: the file held -0.00127843 pJ (lib/ at 639a1e4; leakage
    0.078 nW before the edge, 34.9 nW after, 32 ns window); the mended characterizer and the
    check give about -0.0024 pJ.  Written back into the file, that value must fail."""
    lib = libread.read(SS)
    name = "alder_sc__inv_4"
    cell = lib.cells[name]
    i, j = checks.COMB_POINTS[-1]
    tab = cell.pins["Y"].power[0].tables["fall_power"]
    probes, res = run.simulate(lib, cell, runs=tmp_path, only={"fall_power"})
    entry = "Y/A internal_power fall_power"
    assert {f.entry for f in run.evaluate(probes, res) if not f.ok} == set()
    assert tab.at(i, j) < -0.002, tab.at(i, j)
    tab.values[i][j] = -0.00127843
    bad = [f for f in run.evaluate(probes, res) if not f.ok]
    assert [f.entry for f in bad] == [entry] and "load 0.741 pF" in bad[0].where, [f.line() for f in bad]


def test_energy_from_an_unsettled_window_fails(tmp_path):
    """The check's window follows the file's delays (6x the table's largest at the point): a file
    claiming delays 10x too short ends lsnor2_1's windows while its supplies still draw current;
    the energy is then not compared but fails as unsettled (against the DC operating point of the
    state the edge leaves).  The undamaged file's windows settle (test above: nothing fails)."""
    lib = libread.read(TT)
    cell = lib.cells["alder_sc__lsnor2_1"]
    for t in cell.pins["X"].timing:
        for tab in t.tables.values():
            tab.values[:] = [[v * 0.1 for v in row] for row in tab.values]
    probes, res = run.simulate(lib, cell, runs=tmp_path, only={"rise_power", "fall_power"})
    bad = [f for f in run.evaluate(probes, res) if not f.ok]
    assert bad and all("supply currents reached their DC values" in f.note for f in bad), [f.line() for f in bad]
    assert {f.entry for f in bad} >= {"X/A internal_power rise_power", "X/B internal_power fall_power"}


def test_bad_input_gives_one_line_naming_the_file(tmp_path):
    import subprocess
    p = tmp_path / "broken.lib"
    p.write_text('library ("x") {\n  voltage_map ("VPWR", 1.8);\n')
    r = subprocess.run([sys.executable, "-m", "alder.libcheck", str(p)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and str(p) in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    r = subprocess.run([sys.executable, "-m", "alder.libcheck", str(TT), "--cells", "nokit_cell"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 2 and TT.name in r.stderr and "nokit_cell" in r.stderr, r.stderr
