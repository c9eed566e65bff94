## Why every support cell is built by the Magic Tcl path

lclayout (LibreCell 0.0.18) was tried first on every support cell with transistors
(`make lclayout`, technology file `tech/lclayout/sky130_alder_tech.py`, inputs in
`cells/<cell>/lclayout/`). It placed and routed inv_1/2/4 and buf_2/4 (its own LVS
passed) but none of them closed DRC, and conb_1 did not route; the measured results,
rule by rule, are in `reports/lclayout_attempts.md`. The blocking causes are in the tool
(symmetric-only enclosures, a minimum-area solver that returns UNSAT, diffusion drawn to
0.095 um from the cell edge so abutment fails), not in a missing rule value, so the cells
ship from their Magic Tcl sources (`cells/<cell>/alder_sc__<cell>.tcl`, procedures in
`tech/magic/alder.tcl`). tap_1 and fill_* contain no transistors and are Magic Tcl by design.
The lclayout inputs stay committed so a better router can retry them.

The flip-flops and level converters were laid out directly in Magic Tcl without an lclayout
attempt: the lclayout probe (issue 2) found it unable to route latches and flip-flops under SKY130
rules, and it already failed DRC on the simplest cells here. Their lclayout inputs (netlist with
nmos/pmos models) are not written yet; `python -m alder.lclayout_gen <cell> --write-inputs` makes them.
Shared procedures: tech/magic/alder.tcl (template, rails, contacts, inverter stages),
tech/magic/alder_seq.tcl (flip-flop helpers), tech/magic/alder_lsff.tcl (the edfxtp/LC flop core), tech/magic/alder_dcvs.tcl (the DCVS body); cell-local helpers (sdff_body.tcl, lsg.tcl) sit next to the cells that use them.
