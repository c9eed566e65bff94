"""The block's SDC, derates, limits and corner/RC pairs held to flow/block/spec.toml (issue 30).

The SDC is compared as OpenSTA reads it (read_sdc, then write_sdc) on the block's netlist, both
ways: every damaged copy below (a value scaled, an edge swapped, a constraint removed or added)
must differ from the spec. The routed block's own STA records are compared in
tests/test_block.py (test_block_sta_is_timed_per_spec_rc_corner)."""
from __future__ import annotations

import re

import pytest

from alder.block import netlist as NL
from alder.block import signoff as S
from alder.block import spec as SP
from alder.smoke import CELL_LEF
from alder.tools import TECH_LEF, run

import corners as CORNERS

TT_LIB = S.LIB_DIR / f"{S.TT_CORNER}.lib"


def sdc_as_read(sdc_text: str, work) -> dict:
    """OpenSTA reads the SDC on the block's netlist and writes it back; returns spec.read() of that."""
    work.mkdir(parents=True, exist_ok=True)
    sdc = work / "in.sdc"
    sdc.write_text(sdc_text)
    out = work / "out.sdc"
    script = work / "read.tcl"
    script.write_text(f"""
read_lef {TECH_LEF}
read_lef {CELL_LEF}
read_liberty {TT_LIB}
read_verilog {NL.VERILOG}
link_design {NL.TOP}
read_sdc {sdc}
write_sdc -digits 4 {out}
""")
    log = run(["openroad", "-exit", "-no_init", str(script)], work, work / "read.log")
    assert not re.search(r"(?m)^\[(WARNING|ERROR) STA", log), log
    return SP.read(out.read_text())


def _want() -> dict:
    n = NL.netlist()
    return SP.expected(SP.load(), n.inputs, n.outputs)


def test_committed_sdc_as_read_equals_the_spec(tmp_path):
    got = sdc_as_read(S.SDC.read_text(), tmp_path)
    assert SP.diff(_want(), got) == []
    # the comparison covers every kind the spec states
    kinds = {k.split()[0] for k in got}
    assert kinds >= {"clock", "propagated", "uncertainty", "input_delay", "output_delay", "input_transition",
                     "load", "multicycle", "false_path", "derate", "max_transition"}


SDC_DAMAGES = [
    ("create_clock -name clk -period 20", "create_clock -name clk -period 10"),          # period halved
    ("-clock lclk -clock_fall [get_ports {din[*]}]", "-clock lclk [get_ports {din[*]}]"),  # edge swapped
    ("set_input_delay 2 -clock clk", "set_input_delay 4 -clock clk"),                    # delay doubled
    ("set_output_delay 2 -clock clk", "set_output_delay 2 -clock lclk"),                 # other clock
    ("set_load 0.005", "set_load 0.01"),                                                 # load doubled
    ("set_input_transition 0.2", "set_input_transition 0.4"),
    ("set_clock_uncertainty -hold 0.05 [all_clocks]\n", ""),                             # removed
    ("set_clock_uncertainty -setup 0.2", "set_clock_uncertainty -setup 0.1"),
    ("set_multicycle_path -setup 2", "set_multicycle_path -setup 3"),
    ("set_false_path -hold -from [get_clocks lclk] -to [get_clocks clk]\n", ""),         # removed
    ("set_timing_derate -late 1.05\n", ""),                                              # derate removed
    ("set_timing_derate -early 0.95", "set_timing_derate -early 1.05"),                  # early for late
    ("set_max_transition 1.5", "set_max_transition 3.0"),                                # limit doubled
    ("set_propagated_clock [all_clocks]\n", ""),                                         # ideal clocks
    ("set_max_transition 1.5 [current_design]\n",
     "set_max_transition 1.5 [current_design]\nset_max_fanout 20 [current_design]\n"),  # extra limit
    ("set_load 0.005 [all_outputs]\n", "set_load 0.005 [all_outputs]\nset_false_path -to [get_ports lq]\n"),  # extra
]


@pytest.mark.parametrize("old,new", SDC_DAMAGES, ids=range(len(SDC_DAMAGES)))
def test_damaged_sdc_differs_from_the_spec(tmp_path, old, new):
    text = S.SDC.read_text()
    assert old in text
    got = sdc_as_read(text.replace(old, new), tmp_path)
    assert SP.diff(_want(), got) != []


def test_spec_pairs_every_ci_corner_with_an_rc_corner():
    spec = SP.load()
    assert set(spec["corners"]) == {c.name for c in CORNERS.CI}
    timed = {c.name: S.rc_corner(c) for c in CORNERS.CI}
    assert SP.rc_differences(timed) == []
    for rc in set(spec["corners"].values()):
        assert S.RC_RULES[rc].is_file()


def test_rc_pairing_damage_is_caught():
    timed = {c.name: S.rc_corner(c) for c in CORNERS.CI}
    swapped = {k: {"nom": "max", "max": "nom"}[v] for k, v in timed.items()}
    assert len(SP.rc_differences(swapped)) == len(timed)
    one = dict(timed)
    one.pop(next(iter(one)))
    assert len(SP.rc_differences(one)) == 1                      # a corner not timed
    assert len(SP.rc_differences({**timed, "alder_sc__nokit": "nom"})) == 1   # a corner the spec lacks


def test_signoff_limits_follow_the_spec(monkeypatch):
    """The sign-off judges slack and limit counts by the spec's [signoff] values."""
    lim = SP.signoff_limits()
    assert lim == {"setup_slack_min_ns": 0.0, "hold_slack_min_ns": 0.0, "max_transition_violations": 0,
                   "max_capacitance_violations": 0, "unlinked_instances": 0}
    r = {"corners": {k: {"setup_ws": 0.05, "hold_ws": 0.05, "max_slew_violations": 0,
                         "max_capacitance_violations": 0, "unlinked": 0,
                         "sta_warnings": [], "spec_differences": []} for k in SP.load()["corners"]},
         "rc_differences": []}
    assert S.faults("sta", r) == []
    monkeypatch.setattr(SP, "signoff_limits", lambda spec=None: {**lim, "setup_slack_min_ns": 0.1})
    assert len(S.faults("sta", r)) == len(r["corners"])


def test_spec_errors_name_the_file(tmp_path):
    bad = tmp_path / "spec.toml"
    bad.write_text("[clocks\n")
    with pytest.raises(SP.SpecError, match=str(bad)):
        SP.load(bad)
    with pytest.raises(SP.SpecError, match="names no port"):
        SP._match("nokit[*]", ["din[0]"])
