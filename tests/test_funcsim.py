"""The extracted cells against their Verilog models (issue 33, alder/funcsim.py): every cell with
logic simulated from its Magic R+C extraction in ngspice at tt 27 C and ss 125 C (each VDDL value
for a cell with a VDDL pin) against Icarus on verilog/alder_sc.v, full swing checked on every
output; tap and fill cells a stated DC test. Then each verdict of the check shown failing on a
damaged copy just past it, and the case of ../shared/cases/c-02-verilog-vs-extracted run as CI
runs it: the project's commands in a copy of the project, damaged and undamaged."""
from __future__ import annotations

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from alder import cells, funcsim as F
from alder.tools import cores, write_atomic
from casecopy import case, project_copy, run as _run

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "funcsim"
CACHE = OUT / "cache"


@pytest.fixture(scope="module")
def fresh(built):
    """The whole check on the committed Verilog and build/pex, every deck simulated (no kept
    result read); the results are kept in CACHE for the damaged copies below."""
    res = F.check(None, F.VERILOG, F.PEX_DIR, OUT, cores(), CACHE, read_cache=False)
    write_atomic(OUT / "results.json", json.dumps(res, indent=1))
    return res


def test_every_cell_agrees_with_its_verilog_model_at_full_swing(fresh):
    problems = [p for r in fresh["logic"] + fresh["physical"] for p in r["problems"]]
    assert problems == [] and fresh["failed"] == [], "\n".join(problems[:20])


def test_every_cell_with_logic_ran_at_every_corner(fresh):
    logic = [c for c in cells.layout_cells() if not c.physical_only]
    assert len(logic) == 17                       # the characterized cells
    want = {(c.name, k.name) for c in logic for k in F.corners_for(F.cell_info(c))}
    got = {(r["cell"], r["corner"]) for r in fresh["logic"]}
    assert got == want
    for c in logic:
        ks = {r["corner"] for r in fresh["logic"] if r["cell"] == c.name}
        procs = {(k.split("__")[1][:2]) for k in ks}
        assert procs == {"tt", "ss"}, (c.name, ks)
        if "VDDL" in c.supplies:                  # both VDDL values of each corner
            assert {re.search(r"_lv(\dv\d\d)$", k).group(1) for k in ks} == {"1v20", "0v90", "1v08", "0v81"}
    # every sample compared but the flop's first (before any clock edge); both Verilog variants
    for r in fresh["logic"]:
        ci = F.cell_info(cells.load_cell(r["cell"]))
        assert r["compared"] == r["samples"] - (1 if ci.clock else 0)
        if ci.clock:
            assert r["compared"] >= 2 * F.FLOP_VECTORS - 1
        elif ci.inputs:
            assert r["samples"] == 2 ** len(ci.inputs) + 1


def test_tap_and_fill_dc(fresh):
    phys = {r["cell"]: r for r in fresh["physical"]}
    assert set(phys) == {c.name for c in cells.layout_cells() if c.physical_only}
    assert phys["tap_1"]["nets"] == [["VGND", "VNB"], ["VPB", "VPWR"]]
    for n in ("fill_1", "fill_2", "fill_4"):
        assert phys[n]["nets"] == [["VGND"], ["VNB"], ["VPB"], ["VPWR"]]
    assert all(r["problems"] == [] for r in phys.values())


def _pwl_high(deck: str, pin: str) -> float:
    m = re.search(rf"^Vin_{pin} in_{pin} 0 PWL\((.*)\)$", deck, re.M)
    vals = [float(x) for x in m.group(1).split()[1::2]]
    return max(vals)


def test_vddl_inputs_swing_to_vddl_and_the_rest_to_vpwr(fresh):
    by = {(r["cell"], r["corner"]): Path(r["deck"]).read_text() for r in fresh["logic"]}
    d = by[("lssdfxtp_1", "alder_sc__ss_125C_1v62_lv0v81")]
    assert _pwl_high(d, "D") == pytest.approx(0.81) and _pwl_high(d, "SCD") == pytest.approx(1.62)
    assert _pwl_high(d, "CLK") == pytest.approx(1.62)
    d = by[("lsnand2_1", "alder_sc__tt_027C_1v80_lv0v90")]
    assert _pwl_high(d, "A") == pytest.approx(0.9) and _pwl_high(d, "B") == pytest.approx(0.9)
    assert "VVDDL vddl 0 0.9" in d
    d = by[("inv_1", "alder_sc__ss_125C_1v62_lv1v08")]
    assert _pwl_high(d, "A") == pytest.approx(1.62) and "VVDDL" not in d


# ------------------------------------------------------- damages, each kind --
def _model_with(tmp_path: Path, cell: str, old: str, new: str) -> Path:
    """A copy of the committed Verilog with one line of one cell's module changed."""
    text = F.VERILOG.read_text()
    start = text.index(f"module {cells.PREFIX}{cell} (")
    end = text.index("endmodule", start)
    body = text[start:end]
    assert old in body, (cell, old)
    out = tmp_path / "alder_sc.v"
    out.write_text(text[:start] + body.replace(old, new) + text[end:])
    return out


def test_a_combinational_model_inverted_fails_naming_the_cell(fresh, tmp_path):
    v = _model_with(tmp_path, "lsnand2_1", "assign X = pwrgood ? (~(A&B))", "assign X = pwrgood ? ((A&B))")
    res = F.check(["lsnand2_1", "inv_1"], v, F.PEX_DIR, tmp_path / "o", cores(), CACHE)
    assert res["failed"] == ["lsnand2_1"]
    # every vector differs (NAND against AND), at every corner of the cell
    bad = [p for r in res["logic"] if r["cell"] == "lsnand2_1" for p in r["problems"]]
    assert {p.split()[1] for p in bad} == {k.opcond for k in F.corners_for(F.cell_info(cells.load_cell("lsnand2_1")))}


def test_a_flop_model_that_never_captures_fails(fresh, tmp_path):
    v = _model_with(tmp_path, "dfxtp_1", "always @(posedge CLK) IQ <= next;", "always @(posedge CLK) IQ <= 1'bx;")
    res = F.check(["dfxtp_1"], v, F.PEX_DIR, tmp_path / "o", cores(), CACHE)
    assert res["failed"] == ["dfxtp_1"]
    assert any("Verilog (functional) x" in p for r in res["logic"] for p in r["problems"])


def _swap_token(t: str, a: str, b: str) -> str:
    for x, y in ((a, b), (b, a)):
        if t == x or t.startswith(x + "."):
            return y + t[len(x):]
    return t


def test_two_inputs_swapped_in_the_extracted_netlist_fail(fresh, tmp_path):
    """A wiring damage, simulated for real: in sdfxtp_1's extraction the nets of D and SCD
    exchanged on every element (the .subckt line as it was: the pins now reach each other's
    devices, as with two pin labels swapped in the layout)."""
    src = F.PEX_DIR / f"{cells.PREFIX}sdfxtp_1.spice"
    out = []
    for line in src.read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "XRC":
            line = " ".join([f[0]] + [_swap_token(t, "D", "SCD") for t in f[1:]])
        out.append(line)
    assert out != src.read_text().splitlines()
    nd = tmp_path / "pex"
    nd.mkdir()
    (nd / src.name).write_text("\n".join(out) + "\n")
    res = F.check(["sdfxtp_1"], F.VERILOG, nd, tmp_path / "o", cores(), tmp_path / "cache")
    assert res["failed"] == ["sdfxtp_1"]
    bad = [p for r in res["logic"] for p in r["problems"]]
    assert any("D=1 SCD=0 SCE=0" in p and "extracted 0" in p for p in bad), bad[:4]


def test_an_output_pull_up_removed_fails(fresh, tmp_path):
    """A device damage: buf_2's output pfets removed from its extraction (a contact or device
    lost): X cannot rise to a full-swing 1."""
    src = F.PEX_DIR / f"{cells.PREFIX}buf_2.spice"
    lines = src.read_text().splitlines()
    kept = [l for l in lines if not (l.startswith("X") and "pfet" in l
                                     and any(t.startswith("X.") for t in l.split()[1:4:2]))]
    assert len(lines) - len(kept) == 2      # the two output pfets
    assert len(kept) < len(lines)
    nd = tmp_path / "pex"
    nd.mkdir()
    (nd / src.name).write_text("\n".join(kept) + "\n")
    res = F.check(["buf_2"], F.VERILOG, nd, tmp_path / "o", cores(), tmp_path / "cache")
    assert res["failed"] == ["buf_2"]


def _one(bit: int, v: float, vdd: float = 1.8) -> list[str]:
    ci = F.cell_info(cells.load_cell("inv_1"))
    k = next(c for c in F.corners_for(ci) if c.vddh == vdd)
    # inv_1: three samples (A=0, A=1, A=0): Y = 1, 0, 1; the first sample is the one under test
    volts = {"Y": [v, 0.0, vdd]}
    bits = [[str(bit)], ["0"], ["1"]]
    return F.judge(ci, k, volts, {"functional": bits})["problems"]


def test_swing_limit_just_past_each_side():
    vdd = 1.8
    hi = vdd * (1 - F.SWING_TOL)
    lo = vdd * F.SWING_TOL
    assert _one(1, hi + 0.001) == []
    assert any("not full swing" in p for p in _one(1, hi - 0.001))
    assert _one(0, lo - 0.001) == []
    assert any("not full swing" in p for p in _one(0, lo + 0.001))
    # the bit is read at VPWR/2: a 1 read where the model has 0 is a mismatch, not a swing fault
    assert any("extracted 1" in p and "Verilog (functional) 0" in p for p in _one(0, vdd))


def _gds_copy(name: str, tmp_path: Path, change) -> Path:
    c = cells.load_cell(name)
    lib = gdstk.read_gds(str(F.GDS_DIR / f"{c.full}.gds"))
    top = next(x for x in lib.cells if x.name == c.full)
    change(top)
    out = tmp_path / f"{c.full}.gds"
    lib.write_gds(str(out))
    return out


def test_tap_without_contacts_fails_its_dc_test(fresh, tmp_path):
    def drop_licon(top):
        for p in [p for p in top.polygons if (p.layer, p.datatype) == (66, 44)]:
            top.remove(p)
    r = F.physical_dc(cells.load_cell("tap_1"), _gds_copy("tap_1", tmp_path, drop_licon), tmp_path)
    assert r["problems"] and "a welltap cell must have" in r["problems"][0]


def test_fill_with_its_rails_bridged_fails_its_dc_test(fresh, tmp_path):
    def bridge(top):
        top.add(gdstk.rectangle((0.1, 0.0), (0.3, 3.33), layer=68, datatype=20))
    r = F.physical_dc(cells.load_cell("fill_1"), _gds_copy("fill_1", tmp_path, bridge), tmp_path)
    assert r["problems"] and "a spacer cell must have" in r["problems"][0]


def test_dc_current_limit_just_past():
    assert F.dc_problems("x", {"VPWR": 0.99 * F.DC_LEAK_A, "VGND": -0.99 * F.DC_LEAK_A}) == []
    assert len(F.dc_problems("x", {"VPWR": 1.01 * F.DC_LEAK_A, "VGND": -1.01 * F.DC_LEAK_A})) == 2


def test_bad_input_names_the_file(fresh, tmp_path):
    with pytest.raises(F.FuncsimError, match=r"nowhere\.v: no such Verilog model file"):
        F.check(["inv_1"], tmp_path / "nowhere.v", F.PEX_DIR, tmp_path / "o", 1, CACHE)
    nd = tmp_path / "pex"
    nd.mkdir()
    (nd / f"{cells.PREFIX}inv_1.spice").write_text("* empty\n")
    with pytest.raises(F.FuncsimError, match=r"alder_sc__inv_1\.spice: no \.subckt alder_sc__inv_1"):
        F.check(["inv_1"], F.VERILOG, nd, tmp_path / "o", 1, CACHE)
    with pytest.raises(F.FuncsimError, match=r"cell\.toml: next_state"):
        F.next_state("D & $X", {"D": 1}, "cells/x/cell.toml")
    assert F.next_state("(D&DE)|(IQ&!DE)", {"D": 1, "DE": 0, "IQ": 0}) == 0
    assert F.next_state("(D&!SCE)|(SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 0}) == 1


# ------------------------------------------------- the case, as CI --
def _funcsim_in(copy: Path) -> tuple[int, str]:
    """The project's commands in the copy: its cells' GDS and extraction, then the check on its
    own Verilog; the simulation results kept by `fresh` are read where a deck (netlist, models,
    stimulus) is the same text, any other deck is simulated."""
    py = sys.executable
    logs = copy / "build" / "case-logs"
    logs.mkdir(parents=True, exist_ok=True)
    assert _run([py, "-m", "alder.gds"], copy, logs / "gds.log") == 0
    assert _run([py, "-m", "alder.pex", "-j", "1"], copy, logs / "pex.log") == 0
    rc = _run([py, "-m", "alder.funcsim", "-j", "1", "--cache-dir", str(CACHE)], copy, logs / "funcsim.log")
    res = copy / "build" / "funcsim" / "results.json"
    return rc, (logs / "funcsim.log").read_text(), json.loads(res.read_text()) if res.is_file() else {}


@pytest.fixture(scope="module")
def c02(fresh, tmp_path_factory):
    patch = case("c-02-verilog-vs-extracted") / "damage.patch"
    copies = [project_copy(tmp_path_factory.mktemp("c02_damaged"), [patch]),
              project_copy(tmp_path_factory.mktemp("c02_undamaged"), [])]
    with ThreadPoolExecutor(max(1, min(2, cores()))) as ex:
        return list(ex.map(_funcsim_in, copies))


def test_c02_damaged_copy_fails_naming_the_four_scan_flops(c02):
    (rc, log, res), _ = c02
    assert rc == 1, log[-3000:]
    four = ("sdfxtp_1", "sdfxtp_2", "sedfxtp_1", "lssdfxtp_1")
    failed = set(re.findall(r"^alder\.funcsim: FAIL (\S+)$", log, re.M))
    assert failed == {f"{cells.PREFIX}{n}" for n in four}
    assert res["failed"] == sorted(four)
    # every corner of the four fails; the vector at the typical and the slow corner
    for r in res["logic"]:
        assert bool(r["problems"]) == (r["cell"] in four), (r["cell"], r["corner"])
    bad = [p for r in res["logic"] if r["cell"] == "sdfxtp_1" for p in r["problems"]]
    for k in ("tt_027C_1v80", "ss_125C_1v62"):
        assert any(re.fullmatch(rf"alder_sc__sdfxtp_1 {k}_lv\S+ t=\S+ \(CLK high, captured at the rising edge "
                                rf"from D=1 SCD=0 SCE=0\) Q: extracted 1 \(\S+ V\), Verilog \(functional\) 0", p)
                   for p in bad), k


def test_c02_undamaged_copy_passes(c02):
    _, (rc, log, res) = c02
    assert rc == 0, log[-3000:]
    assert "alder.funcsim: every cell agrees" in log and res["failed"] == []
    assert len(res["logic"]) == 46 and len(res["physical"]) == 4
