"""The characterization engine's speed-ups keep its numbers (issue 13).

- the PDK's model section as a flat include gives what `.lib <section>` gives, to the digit;
- a flip-flop characterized at -j 1 and at -j 3 gives the same Liberty text, saved states and
  chained decks included;
- a search started from a saved state finds the boundary the full stimulus finds (within the
  1 ps search resolution), and a wrong saved state does not;
- a committed setup time holds in a deck written here from scratch: 3 ps more setup captures
  within the 10 % push-out, 3 ps less does not.
- the committed D capacitance of dfxtp_1 is the worse clock state's settled charge, measured in a
  deck written here: CLK low (master transparent) and CLK high, within 2 %.
About 1 min on 2 cores.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import spice  # noqa: E402
from alder.char.common import Settings  # noqa: E402
from alder.tools import require  # noqa: E402
from tech import corners  # noqa: E402

TT = corners.parse("alder_sc__tt_027C_1v80_lv1v20")
PEX = ROOT / "build" / "pex"


def _op_and_tran(model_line: str, tmp: Path) -> list[str]:
    deck = f"""* model section check
{model_line}
.include {ROOT / 'cells/inv_1/alder_sc__inv_1.cdl'}
.temp 27
VP VPWR 0 1.8
VG VGND 0 0
VA A 0 pulse(0 1.8 0.1n 50p 50p 1n 2n)
X1 A VGND VGND VPWR VPWR Y alder_sc__inv_1
C1 Y 0 5f
.control
set numdgt=10
op
print i(VP) v(Y)
tran 1p 1.5n
meas tran tf trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
quit
.endc
.end
"""
    require("ngspice")
    rc = spice.run(deck, tmp).returncode
    out = (tmp / "ngspice.log").read_text()
    assert rc == 0, out[-2000:]
    return [ln for ln in out.splitlines() if re.match(r"^(i\(vp\)|v\(y\)|tf)\s*=", ln)]


def test_model_section_equals_the_lib_statement(tmp_path):
    lib = _op_and_tran(TT.model_line(), tmp_path / "lib")
    flat = _op_and_tran(f".include {spice.model_section('tt', tmp_path / 'models')}", tmp_path / "flat")
    assert len(lib) == 3 and lib == flat
    other = _op_and_tran(f".include {spice.model_section('ss', tmp_path / 'models')}", tmp_path / "ss")
    assert other != lib                           # the comparison sees a different section
    with pytest.raises(ValueError, match="nokit"):
        spice.model_section_text("nokit")


def _small_flop_lib(jobs: int, out: Path) -> str:
    from alder.char.common import Settings
    from alder.char.engine import characterize
    from alder.char.liberty import write
    from alder.char.spec import load_cell
    cell = load_cell("dfxtp_1")                   # schematic: small and fast
    st = Settings(grid=2, jobs=jobs, cache=False, build=out / "char", seq={"cslews": [0.01, 0.5]})
    res = characterize([cell], [TT], st, log=lambda *_: None)
    return write(out / "x.lib", TT, res[TT.name]).read_text()


def test_results_do_not_depend_on_the_number_of_workers(tmp_path):
    from alder.char.engine import timing_records
    one = _small_flop_lib(1, tmp_path / "j1")
    three = _small_flop_lib(3, tmp_path / "j3")
    assert one == three
    tags = {r["tag"] for r in timing_records(tmp_path / "j3" / "char" / "timing.jsonl")}
    assert any(t.startswith("prime") for t in tags), tags          # saved states were used
    assert "setup_rising" in one and "hold_rising" in one


def _search(saved: bool, tmp: Path, state_from: str | None = None) -> float:
    """dfxtp_1 (extracted) setup, D rising, 0.5 ns clock and data slews, from a saved state
    (optionally the one of another search: state_from) or from the full stimulus."""
    from alder.char import engine, seq
    from alder.char.common import Settings
    from alder.char.spec import load_cell
    cell = load_cell("dfxtp_1", PEX)
    st = Settings(cache=False, build=tmp, seq={"saved": saved})
    pts, info = engine.plan(cell, TT, st)
    states = engine.saved_states([(cell, TT, pts, info)], st, 2, log=lambda *_: None)
    pt = next(p for p in pts if p.pid == "setup_D_1_1_1")
    state = None
    if saved:
        src = next(p for p in pts if p.pid == (state_from or pt.pid))
        state = states[(cell.name, TT.name)][seq.state_key(src, seq.prestate(cell, src))]
    job = engine.Job(cell, TT, [pt], "t", False, state)
    return job, engine.run_job(job, st)[pt.pid]


def test_search_from_a_saved_state_finds_the_full_stimulus_boundary(tmp_path):
    require("ngspice")
    full_job, full = _search(False, tmp_path / "full")
    saved_job, saved = _search(True, tmp_path / "saved")
    assert saved_job.state is not None and full_job.state is None
    assert ".ic v(" in saved_job.deck(Settings()) and ".ic v(" not in full_job.deck(Settings())
    # both brackets are under the 1 ps resolution and overlap within it
    assert abs(saved["res"] - full["res"]) < 1.5e-12, (saved["res"], full["res"])
    # the state of the falling-data search (Q stored 1) is the wrong start for a rising one:
    # Q is high before the clock, no reference clk->Q is measured and the engine's check rejects
    # the deck (run_job then replays the full stimulus: the damage cannot reach the Liberty)
    from alder.char import runner, seq
    job, _ = _search(True, tmp_path / "wrong", state_from="setup_D_0_1_1")
    raw, _ = runner.simulate(job.deck(Settings()), tmp_path / "wrong_raw")
    pt = job.points[0]
    assert seq.check(job.cell, TT, pt, raw.get(pt.pid, {})) is not None, raw


def _committed_setup() -> float:
    from liberty.parser import parse_liberty
    lib = parse_liberty((ROOT / "lib" / f"{TT.name}.lib").read_text())
    c = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == "alder_sc__dfxtp_1")
    d = next(p for p in c.get_groups("pin") if str(p.args[0]).strip('"') == "D")
    t = next(t for t in d.get_groups("timing") if str(t["timing_type"]).strip('"') == "setup_rising")
    return float(t.get_groups("rise_constraint")[0].get_array("values")[0][0])     # 0.01 / 0.01 ns


def _clk_to_q(setup_ns: float, tmp: Path) -> float | None:
    """clk->Q (ns) of Q rising when D rises setup_ns before the clock (50 %-50 %), both edges
    0.01 ns (20-80) = 16.7 ps full ramps; a deck written here, not by alder.char."""
    r = 0.01 / 0.6
    tc = 4.0                                     # second rising clock edge (50 % at tc + r/2)
    td = tc + r / 2 - setup_ns - r / 2           # data ramp start
    deck = f"""* independent setup check
.lib {corners.model_lib()} tt
.include {PEX / 'alder_sc__dfxtp_1.spice'}
.temp 27
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15
VP VPWR 0 1.8
VB VPB 0 1.8
VG VGND 0 0
VN VNB 0 0
VC CLK 0 pwl(0 0 0.1n 0 {0.1 + r}n 1.8 2.1n 1.8 {2.1 + r}n 0 {tc}n 0 {tc + r}n 1.8 10n 1.8)
VD D 0 pwl(0 0 {td}n 0 {td + r}n 1.8 10n 1.8)
CL Q 0 5f
X1 VGND VPWR VPB VNB CLK D Q alder_sc__dfxtp_1
.control
tran 2p 6n 0 2p
meas tran cq trig v(CLK) val=0.9 rise=2 targ v(Q) val=0.9 rise=1 td={tc}n
quit
.endc
.end
"""
    spice.run(deck, tmp)
    m = re.search(r"^cq\s*=\s*(\S+)", (tmp / "ngspice.log").read_text(), re.M)
    return float(m.group(1)) * 1e9 if m else None


def test_committed_setup_holds_in_an_independent_deck(tmp_path):
    require("ngspice")
    s = _committed_setup()
    ref = _clk_to_q(1.0, tmp_path / "ref")        # a generous setup
    more = _clk_to_q(s + 0.003, tmp_path / "more")
    less = _clk_to_q(s - 0.003, tmp_path / "less")
    assert ref is not None and 0.1 < ref < 1.0, ref
    assert more is not None and more <= 1.1 * ref, (s, more, ref)
    assert less is None or less > 1.1 * ref, (s, less, ref)


def _d_charge(clk_high: bool, tmp: Path) -> tuple[float, float]:
    """Capacitance (fF) of dfxtp_1's D on a rise and on a fall (0.05 ns, 20-80): the charge from
    the edge over 3 ns / 1.8 V, after one clock pulse with CLK then held low, or held high after
    its second rise; a deck written here, not by alder.char."""
    r = 0.05 / 0.6
    ck = "0 0 0.5n 0 0.52n 1.8 1.5n 1.8 1.52n 0" + (" 3n 0 3.02n 1.8 20n 1.8" if clk_high else " 20n 0")
    deck = f"""* independent D capacitance check
.include {spice.model_section('tt', tmp)}
.include {PEX / 'alder_sc__dfxtp_1.spice'}
.temp 27
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15
VP VPWR 0 1.8
VB VPB 0 1.8
VG VGND 0 0
VN VNB 0 0
VC CLK 0 pwl({ck})
VD D 0 pwl(0 0 5n 0 {5 + r}n 1.8 10n 1.8 {10 + r}n 0 20n 0)
CL Q 0 5f
X1 VGND VPWR VPB VNB CLK D Q alder_sc__dfxtp_1
.control
tran 2p 14n 0 2p
meas tran qr integ i(VD) from=5n to=8n
meas tran qf integ i(VD) from=10n to=13n
quit
.endc
.end
"""
    spice.run(deck, tmp)
    log = (tmp / "ngspice.log").read_text()
    q = {k: float(re.search(rf"^{k}\s*=\s*(\S+)", log, re.M).group(1)) for k in ("qr", "qf")}
    return -q["qr"] / 1.8 * 1e15, q["qf"] / 1.8 * 1e15


def test_committed_flop_d_capacitance_is_the_worse_clock_state(tmp_path):
    """lib/ at tt: dfxtp_1 D rise_capacitance, fall_capacitance and capacitance are the larger
    clock state's settled charge (CLK low: 5.7 fF, CLK high: 1.5 fF), within 2 %; the charge
    over the ramp alone (3.75 fF written before) fails."""
    require("ngspice")
    from liberty.parser import parse_liberty
    lo, hi = _d_charge(False, tmp_path / "low"), _d_charge(True, tmp_path / "high")
    assert lo[0] > 2 * hi[0] and lo[1] > 2 * hi[1], (lo, hi)      # the states differ
    lib = parse_liberty((ROOT / "lib" / f"{TT.name}.lib").read_text())
    c = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == "alder_sc__dfxtp_1")
    d = next(p for p in c.get_groups("pin") if str(p.args[0]).strip('"') == "D")
    want = {"rise_capacitance": max(lo[0], hi[0]), "fall_capacitance": max(lo[1], hi[1]),
            "capacitance": max(sum(lo), sum(hi)) / 2}
    for k, v in want.items():
        assert abs(float(d[k]) * 1e3 - v) < 0.02 * v, (k, float(d[k]) * 1e3, v)


STDERR_PROBE = """* stderr probe: node b has no DC path, so the operating point needs gmin stepping
V1 a 0 1
R1 a 0 1k
C1 a b 1p
.control
let i = 0
while i < 2000
echo "@R p n$&i $&i"
let i = i + 1
end
op
echo "@R p after 1"
quit
.endc
.end
"""


def test_ngspice_stderr_cannot_cut_a_result_line(tmp_path):
    """ngspice writes its notes ("Warning: singular matrix", "Note: Starting dynamic gmin
    stepping") to stderr unbuffered and its results to a block-buffered stdout: with both in one
    file a note landed inside an `@R` line (measured: '@R p n1Warning: singular matrix: ...',
    one of 2000 results lost; the engine with KLU met it in edfxtp_1's saved state).  alder.spice.run
    keeps the streams apart and appends stderr after the results: every line parses, the notes
    are kept under '* ngspice stderr:'.  (The old way, both streams in one file, on this deck:
    1999 of the 2000 results parsed; ngspice is started only through alder.spice, so the test
    checks the contract, which the old way fails.)"""
    from alder.char.runner import parse
    require("ngspice")
    r = spice.run(STDERR_PROBE, tmp_path / "a")
    log = (tmp_path / "a" / "ngspice.log").read_text()
    res = parse(log)["p"]
    assert r.returncode == 0 and len(res) == 2001 and res["after"] == 1.0
    assert all(res[f"n{i}"] == float(i) for i in range(2000))
    head, _, tail = log.partition("\n* ngspice stderr:\n")
    assert "Starting dynamic gmin stepping" in tail and "Starting dynamic gmin" not in head


def test_comb_window_must_settle_its_supply_currents():
    """alder/char/comb.py check(): a point's window has settled when each supply's current at its
    end, off the DC operating point of the state the edge leaves, times the window is within
    SETTLE_REL of the edge's internal energy plus SETTLE_ABS; just past that the point fails
    (and runs again with a 4x window), just inside it passes."""
    from alder.char import comb
    from alder.char.common import Point, supply_voltages
    from alder.char.spec import load_cell
    from tech.corners import select
    cell = load_cell("inv_1")
    corner = next(c for c in select("ci") if c.proc == "tt")
    vdd = supply_voltages(cell, corner)["VPWR"]
    p = Point("comb", "A0_0_0", pin="A", out="Y", out_first="fall", slew=0.1, load=0.001)
    win1 = 2e-9
    t2 = 20e-12 + win1
    r = {"dl1": 1e-11, "sl1": 1e-11, "dl2": 1e-11, "sl2": 1e-11, "qi1": -1e-15, "qi2": 1e-15,
         "vf1": 0.0, "vf2": vdd, "window": [1e-10, 1.9e-9, t2, t2 + win1]}
    for s in supply_voltages(cell, corner):
        for e in (1, 2):
            r.update({f"q{s}{e}": 0.0, f"i{s}{e}": 0.0, f"j{s}{e}": 0.0})
    r["qVPWR1"] = -10e-15 / vdd                # 10 fJ drawn on edge 1 (output falls)
    assert comb.check(cell, corner, p, r) is None
    limit = comb.SETTLE_REL * 10e-15 + comb.SETTLE_ABS     # J, with the end current ~ 0
    for k, want_ok in ((0.97, True), (1.03, False)):
        di = k * limit / (vdd * win1)
        r["iVPWR1"] = -di
        # the internal energy includes -V*(-i*win): keep it at 10 fJ so the limit stays put
        r["qVPWR1"] = -10e-15 / vdd - di * win1
        why = comb.check(cell, corner, p, r)
        assert (why is None) == want_ok, (k, why)
        if not want_ok:
            assert "not settled at end of edge 1" in why, why
