"""The converter bench (bench/converters.py, issue 12) against an independent simulation.

The decks below are this test's own text (not the bench's deck writer), in the chain of
issue 12 (ideal 50 ps source -> kit inv_2 on VDDL -> A -> DUT -> 4 x kit inv_2 at VDDH + 5 fF)
at tt 27C, VDDH 1.8 V, VDDL 1.2 V, measured differently from the bench: .meas trig/targ in a
5 ns hold (the bench: `when` crossings in a 20 ns hold), a .dc sweep of the source for the
static currents (the bench: two operating points), its own port binding and kit-netlist reading.

- lsdcvs_1 extracted (build/pex, made by `make lib-ci` -> pex): every figure the bench reports
  (tpLH, tpHL, worst edge, FO4 units, static VDDH current in both input states, VOH/VOL, input
  capacitance, VDDH energy) is compared alone, within 10 % (delays), 25 % (leakage), 15 % (C_in,
  energy): a factor of 2 fails.
- A swapped edge or input state only shows when the two differ, and lsdcvs_1 is being
  re-designed towards balanced edges.  So the same comparison also runs on a DUT skewed by
  construction (written here into the test's temporary folder as a "pex" netlist of lsdcvs_1,
  ports in another order than the cell's): an X pull-up 10x weaker than its pull-down and a
  VDDH stage leaking in one input state only.  Its edges and its states differ by far more
  than twice the tolerances, so a swap fails there whatever lsdcvs_1 becomes.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import converters as cb  # noqa: E402
from alder import spice  # noqa: E402
from tech.corners import Corner  # noqa: E402

VDDH, VDDL = 1.8, 1.2
PEX = ROOT / "build" / "pex" / "alder_sc__lsdcvs_1.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TOL_DELAY, TOL_LEAK, TOL_CIN, TOL_E = 0.10, 0.25, 0.15, 0.15


def _subckt_ports(path: Path, name: str) -> list[str]:
    for ln in path.read_text().splitlines():
        f = ln.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == name:
            return f[2:]
    raise AssertionError(f"{path}: no .subckt {name}")


def _kit_inv2() -> str:
    m = re.search(r"^\.subckt sky130_fd_sc_hd__inv_2 .*?^\.ends", KIT.read_text(), re.M | re.S)
    assert m, f"{KIT}: no sky130_fd_sc_hd__inv_2"
    return m.group(0)


# A level converter skewed by construction: VDDL inverter, then a VDDH inverter with a long
# narrow pfet (X rises slowly, falls fast) whose gate sees only VDDL when A is low (so it leaks
# far more with A low than with A high).
SKEWED = """* skewed test converter (tests/test_converter_bench.py), not a library cell
.subckt alder_sc__lsdcvs_1 X VDDL A VNB VGND VPB VPWR
XN1 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 ab A VDDL VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XN2 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XP2 X ab VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0
.ends
"""


def independent(rundir: Path, netlist: Path = PEX) -> dict:
    hold, t1 = 5e-9, 1e-9
    t2, t3 = t1 + hold, t1 + 2 * hold
    ports = _subckt_ports(netlist, "alder_sc__lsdcvs_1")
    bind = {"A": "a", "X": "x", "VPWR": "vdut", "VPB": "vdut", "VGND": "0", "VNB": "0", "VDDL": "vlow"}
    assert set(ports) == set(bind), f"{netlist}: ports {ports}"
    loads = "\n".join(f"XLD{j} x 0 0 vld vld o{j} sky130_fd_sc_hd__inv_2" for j in range(4))
    common = f"""{Corner("tt", 27, VDDH, VDDL).model_line()}
.include {netlist}
{_kit_inv2()}
.temp 27
.options gmin=1e-15 reltol=1e-4 method=gear
VDUT vdut 0 {VDDH}
VLOW vlow 0 {VDDL}
VFEED vfeed 0 {VDDL}
VLD vld 0 {VDDH}
* feeder input: high first (A low); falls at t1 (A rises), rises at t2 (A falls)
VSRC src 0 pulse({VDDL} 0 {t1} 50p 50p {hold - 50e-12} 1)
XFEED src 0 0 vfeed vfeed fout sky130_fd_sc_hd__inv_2
VPRB fout a 0
XDUT {' '.join(bind[p] for p in ports)} alder_sc__lsdcvs_1
{loads}
CX x 0 5f
"""
    dc = f"""* independent converter check, DC: {netlist.name}, tt 27C 1.8/1.2
{common}
.dc VSRC 0 {VDDL} {VDDL}
.meas dc i_a_high find i(VDUT) at=0
.meas dc i_a_low find i(VDUT) at={VDDL}
.meas dc x_a_high find v(x) at=0
.meas dc x_a_low find v(x) at={VDDL}
.end
"""
    tran = f"""* independent converter check, transient: {netlist.name}, tt 27C 1.8/1.2
{common}
.tran 1p {t3} 0 5p
.meas tran tplh trig v(a) val={VDDL / 2} rise=1 targ v(x) val={VDDH / 2} rise=1
.meas tran tphl trig v(a) val={VDDL / 2} fall=1 targ v(x) val={VDDH / 2} fall=1
.meas tran q_rise integ i(VPRB) from={t1} to={t2}
.meas tran q_fall integ i(VPRB) from={t2} to={t3}
.meas tran q_h integ i(VDUT) from={t1} to={t3}
.end
"""
    got = {}
    for name, deck in (("dc", dc), ("tran", tran)):
        r = spice.run(deck, rundir / name)
        log = (rundir / name / "ngspice.log").read_text(errors="replace")
        assert r.returncode == 0, log[-3000:]
        got |= {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    need = ["i_a_high", "i_a_low", "x_a_high", "x_a_low", "tplh", "tphl", "q_rise", "q_fall", "q_h"]
    missing = [n for n in need if n not in got]
    assert not missing, f"{rundir}: no ngspice result for {missing}"
    return {"tpLH": got["tplh"], "tpHL": got["tphl"],
            "i_vddh_A_low": -got["i_a_low"], "i_vddh_A_high": -got["i_a_high"],
            "VOH": got["x_a_high"], "VOL": got["x_a_low"],
            "cin_edges": [abs(got["q_rise"]) / VDDL, abs(got["q_fall"]) / VDDL],
            "e_vddh": -got["q_h"] * VDDH}


COND = cb.Condition("tt", 27, VDDH, VDDL)


def _bench(workdir: Path, pex_dir: Path | None = None) -> dict:
    kw = {"pex_dir": pex_dir} if pex_dir else {}
    return cb.measure(["lsdcvs_1"], [COND], ["pex"], jobs=2, workdir=workdir, fo4_load=False,
                      sweep=False, log=lambda *_: None, **kw)


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """(independent, bench figures, bench FO4) for lsdcvs_1 extracted."""
    d = tmp_path_factory.mktemp("convbench")
    ours = independent(d / "independent")
    res = _bench(d / "bench")
    assert res["rows"][0]["netlist"] == "build/pex/alder_sc__lsdcvs_1.spice"
    return ours, res["main"]["lsdcvs_1/pex"][COND.key], res["fo4"][COND.key]


@pytest.fixture(scope="module")
def skewed(tmp_path_factory):
    """The same for the skewed converter (a swap detector that does not depend on the cell)."""
    d = tmp_path_factory.mktemp("convbench_skewed")
    net = d / "pex" / "alder_sc__lsdcvs_1.spice"
    net.parent.mkdir()
    net.write_text(SKEWED)
    ours = independent(d / "independent", net)
    res = _bench(d / "bench", net.parent)
    assert res["rows"][0]["netlist"] == str(net)
    return ours, res["main"]["lsdcvs_1/pex"][COND.key], res["fo4"][COND.key]


def _near(a, b, tol, what):
    assert a is not None and b is not None, f"{what}: bench {a}, independent {b}"
    assert abs(a - b) <= tol * abs(b), f"{what}: bench {a:.4g}, independent {b:.4g} (tolerance {tol:.0%})"


def _check_delays(ours, bench):
    assert bench["complete"] and bench["tpLH_status"] == bench["tpHL_status"] == "ok"
    _near(bench["tpLH"], ours["tpLH"], TOL_DELAY, "tpLH (X rising)")
    _near(bench["tpHL"], ours["tpHL"], TOL_DELAY, "tpHL (X falling)")
    _near(bench["worst"], max(ours["tpLH"], ours["tpHL"]), TOL_DELAY, "worst edge")


def _check_static(ours, bench):
    _near(bench["i_vddh_A_low"], ours["i_vddh_A_low"], TOL_LEAK, "I(VDDH), A low")
    _near(bench["i_vddh_A_high"], ours["i_vddh_A_high"], TOL_LEAK, "I(VDDH), A high")
    assert abs(bench["VOH"] - ours["VOH"]) < 0.01 and abs(bench["VOL"] - ours["VOL"]) < 0.01
    assert bench["VOH"] > 0.99 * VDDH and bench["VOL"] < 0.01 * VDDH


def _check_cin(ours, bench):
    _near(bench["cin"], max(ours["cin_edges"]), TOL_CIN, "C_in (larger edge)")
    assert bench["cin"] == max(bench["cin_edges"]), "C_in must be the larger of the two edges"
    for e, (b, o) in enumerate(zip(bench["cin_edges"], ours["cin_edges"]), 1):
        _near(b, o, TOL_CIN, f"C_in edge {e}")


def test_delays_each_edge(both):
    _check_delays(*both[:2])


def test_fo4_units(both):
    _, bench, fo4 = both
    # kit inv_2 into 4 kit inv_2 at tt 27C 1.8 V: near 58.7 ps (issue 12)
    _near(fo4["mean"], 58.7e-12, 0.05, "FO4 mean")
    assert fo4["rise"] > fo4["fall"] > 0
    _near(bench["worst_fo4"], bench["worst"] / fo4["mean"], 1e-9, "worst / FO4")


def test_static_vddh_current_both_states_and_levels(both):
    _check_static(*both[:2])


def test_input_capacitance_larger_edge(both):
    ours, bench, _ = both
    _check_cin(ours, bench)
    assert 2e-15 < bench["cin"] < 20e-15        # plausible size: catches a unit slip


def test_energy_vddh(both):
    ours, bench, _ = both
    _near(bench["energy"]["dut_vddh"], ours["e_vddh"], TOL_E, "energy per cycle, DUT VDDH")


def test_skewed_converter_catches_swapped_edges_and_states(skewed):
    ours, bench, _ = skewed
    # by construction: X rises (weak pfet) far slower than it falls; VDDH leaks far more with A low
    assert ours["tpLH"] > (1 + 3 * TOL_DELAY) * ours["tpHL"], (ours["tpLH"], ours["tpHL"])
    assert ours["i_vddh_A_low"] > 2 * (1 + TOL_LEAK) * ours["i_vddh_A_high"], \
        (ours["i_vddh_A_low"], ours["i_vddh_A_high"])
    _check_delays(ours, bench)
    _check_static(ours, bench)
    _check_cin(ours, bench)
    _near(bench["energy"]["dut_vddh"], ours["e_vddh"], TOL_E, "energy per cycle, DUT VDDH")


def test_unknown_cell_is_one_line_naming_the_file(tmp_path):
    with pytest.raises(cb.BenchError) as e:
        cb.measure(["no_such_cell"], [cb.CONDITIONS[0]], ["pex"], workdir=tmp_path, sweep=False)
    msg = str(e.value)
    assert "\n" not in msg and "cells/no_such_cell/cell.toml" in msg, msg


def test_missing_netlist_is_one_line_naming_the_file(tmp_path):
    with pytest.raises(cb.BenchError) as e:
        cb.measure(["lsdcvs_1"], [cb.CONDITIONS[0]], ["pex"], workdir=tmp_path, pex_dir=tmp_path / "nopex",
                   sweep=False)
    msg = str(e.value)
    assert "\n" not in msg and "nopex/alder_sc__lsdcvs_1.spice" in msg and "no such netlist" in msg, msg


def test_netlist_without_its_subckt_or_pin_is_one_line(tmp_path):
    bad = tmp_path / "alder_sc__lsdcvs_1.spice"
    bad.write_text("* empty\n")
    with pytest.raises(cb.BenchError) as e:
        cb.measure(["lsdcvs_1"], [cb.CONDITIONS[0]], ["pex"], workdir=tmp_path, pex_dir=tmp_path, sweep=False)
    assert "\n" not in str(e.value) and str(bad) in str(e.value) and ".subckt alder_sc__lsdcvs_1" in str(e.value)
    bad.write_text(".subckt alder_sc__lsdcvs_1 VGND VPWR VPB VNB X VDDL\n.ends\n")
    with pytest.raises(cb.BenchError) as e:
        cb.measure(["lsdcvs_1"], [cb.CONDITIONS[0]], ["pex"], workdir=tmp_path, pex_dir=tmp_path, sweep=False)
    assert "\n" not in str(e.value) and str(bad) in str(e.value) and "no port A" in str(e.value)


def test_cli_error_is_one_line(capsys):
    assert cb.main(["--cells", "no_such_cell", "--kinds", "pex", "--no-report", "--no-sweep"]) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "cells/no_such_cell/cell.toml" in err, err
