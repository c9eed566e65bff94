# alder_sc — a SKY130 standard-cell library for dual-supply designs

Level converters (VDDL -> VDDH) and scan flip-flops on their own 3.33 um row, beside the kit's
sky130_fd_sc_hd. This checkout has the template (docs/template.md), the Magic Tcl generator
(lclayout attempted first, see reports/generators.md), the sign-off pipeline, the characterizer
(alder/char, Liberty per corner from extracted netlists), the ten support cells, the seven
flip-flops and the DCVS-based level converters that hold full swing at every corner. What is laid
out, signed off and characterized is listed in reports/signoff.md; cells described but not yet laid
out are listed there too.

## Two commands (fresh machine: they create .venv with pinned packages themselves)

    make          # the library: layout, DRC, LVS, LEF, CDL, Verilog, datasheets, reports
    make test     # the tests (also what .ci/run runs)

Needs Magic, netgen, KLayout, OpenROAD, Icarus, ngspice on PATH and `PDK_ROOT` with sky130A.

## Other targets
`make gds | drc | lvs | pex | lib | lib-seq | corners | lef | views | reports | abut-all | smoke |
lclayout | bench | clean` — `lib`: Liberty for the CI corner set (tt 27C 1.80 V and ss 125C 1.62 V,
each at VDDL 2/3 and 1/2 of VDDH), every characterizable cell including the seven flip-flops;
`corners`: the same at all sixteen corners (hours; see below); `lib-seq`: an alias of `lib`;
`bench`: flow and kit comparisons plus the characterization cost (`bench/char_time.py`); `abut-all`: every ordered pair of cells abutted between taps; `lclayout`: re-run the
lclayout attempts in their own venv.

## The block (issue 6)
`make block` builds the proof block (alder/block, flow/block): a 16-bit VDDL register on its own
VDDL row pair feeding a 16-bit scan chain through every level-converter cell, placed and routed
with our own OpenROAD Tcl, VDDL strapped on met3 with M2M3 vias dropped on each converter's met2
VDDL pin, then signed off (Magic and KLayout DRC on the merged GDS, netgen LVS with power pins,
OpenSTA per CI corner on OpenRCX parasitics, Icarus gate-level simulation with SDF). Results:
reports/block.md. `make test` runs it through global route with the VDDL power-grid check.

## Flip-flop leakage (fixed defect, kept for the record)
Flip-flop `leakage_power` per state used to come from a DC operating point; with CLK high the
master's keeper loop has no driver and ngspice could settle at its metastable point (extracted
sdfxtp_1, CLK=1 D=1 SCD=0 SCE=1, tt: 34 uA from VPWR). The engine now reaches each state with a
clock pulse (and a second rising edge for CLK=1 states) and reads the supply currents at the end
of a settled transient (alder/char/sim.py `_seq_leak`); tt 1.2 V flops: 0.63-1.46 nW per state.
A test bounds the per-state spread of every committed file.

## Characterization (alder/char)
Liberty comes from our own ngspice runs on the extracted (R+C) netlists, one file per corner
(`tech/corners.py`). Delay 50%-50%, slews 20%-80%. Flip-flops: clk->Q 7 x 7, setup/hold 3 x 3
(CLK slew x pin slew) on D, SCD, SCE and DE for both data edges with the sign as measured
(criterion: 10% clk->Q push-out; DE going inactive must leave Q within 20% of its swing),
min_pulse_width, internal power on CLK, every data pin and Q, leakage per input state, test_cell
on the scan flops. Level converters: `input_voltage_range` / `output_voltage_range` are the
VDDL / VPWR span of the full corner set (0.81-1.32 V / 1.62-1.98 V), where every converter was
simulated to full swing. Cells without a VDDL pin are simulated once per (process, temperature,
VPWR): the two VDDL points of a corner share the run (cache key), since nothing in them sees VDDL.

### Characterization cost (measured; decides what `make` runs)
Measured on this 8-core machine while three other engineers were running jobs (load average
13-22), `-j 4`, ngspice process seconds per flop and corner (bench/char_time.py reads them from
build/char/timing.jsonl): tt 27C 1.80 V: sdfxtp_2 967, sedfxtp_1 1536, lssdfxtp_1 1552 (VDDL 1.20) /
1744 (VDDL 0.90), lsdfxtp_1 518 (VDDL 0.90); ss 125C 1.62 V: dfxtp_1 497, sdfxtp_1 1266, sdfxtp_2
1439. The ten combinational cells take 40-120 s each. The run that wrote the two tt CI files (17 cells,
both VDDL points, single-supply cells shared) finished them after 1721 s at -j 4, with part of the
tt work cached from an interrupted earlier run. A corner's
flops are therefore ~5000-7000 process-seconds here, 85-90% of the library's cost; the longest
single job (sedfxtp_1 / lssdfxtp_1, one ngspice process each) bounds a one-corner run at ~25 min
on this loaded machine, so the issue's "< 10 min per corner on 8 cores" is not met here (an idle
8-core run was not possible to measure this session; `make bench` measures it with the cache off).

Decision: `make lib` (run by `make`) builds the flops too, so `make` yields the complete library;
results are cached by netlist + corner + deck source, so only a changed cell is re-simulated, and
a fresh clone pays, by the figures above, an estimated 40-60 min at -j 8 for the CI set (not
measured end to end). `make test` stays on the
combinational set (build/lib-ci, ~5 min) and reads the committed flop Liberty instead of
re-simulating it. `make corners` (16 corners, flops included) is ~6-8 h at -j 4 here: run it in
the background; each corner's file is written as soon as that corner completes.
Status: the committed tt CI files hold all 17 cells; the two ss CI files still hold the ten
combinational cells only (their flop runs were in progress; tests mark them with a strict xfail
that fails once they are complete); the twelve other corners are not characterized yet.

## Layout of the tree
- `tech/template.py` — every rule value of the template; `tech/magic/alder.tcl` — Magic procedures;
  `tech/lclayout/` — our lclayout SKY130 technology; `tech/corners.py` — characterization corners.
- `cells/<name>/` — one folder per cell: `cell.toml` (pins, function, generator), the CDL netlist
  (sizing), the Magic Tcl source and the lclayout input.
- `alder/` — the flow (gds, drc, lvs, lef, views, reports, smoke, char).
- Committed views: `lef/alder_sc.lef`, `cdl/alder_sc.cdl`, `verilog/alder_sc.v`, `datasheets/`,
  `reports/`. Built, not committed: everything under `build/` (GDS, extraction, simulation).
