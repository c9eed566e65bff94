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

What they cost, measured:
- `make test` through `.ci/run` on a clean clone, `taskset -c 0,1` (2 cores), HOME an empty folder,
  at 5545e68 (issue 33: the extracted-vs-Verilog check added), nothing else running: **65 min 14 s**
  wall (3914 s), exit 0, 430 tests passed in 817 s (tests/test_funcsim.py's two fixtures 54 s of
  it), the unmet list printed; HOME stayed empty, git status clean. Characterization at the four CI
  corners 2843 s (5672 process-seconds; both cores busy all but 4 s of it), `make block-lib` 216 s.
  **Over the 60-minute target** (row ci-time-2core of reports/unmet.md): the same characterization
  took 2586 s the day before (below), so most of the 7 min 18 s over that run is this machine's
  run-to-run variation, 54 s the new check. The project's own CI took 1294 s for e453fac (stop 39).
  Again at d125473 (README and unmet list only after 5545e68), the same way: **62 min 37 s** (3757
  s), exit 0, 430 passed in 814 s (tests/test_funcsim.py's fixtures 22 s and 22 s),
  characterization 2646 s, block-lib 252 s; HOME stayed empty, git status clean. Still over.
  At 705b1ed (the threshold tables of six cells, funcsim on alder.lvs.extract), the same way:
  **62 min 51 s** (3771 s), exit 0, 436 passed in 782 s, characterization 2731 s, block-lib
  201 s; HOME stayed empty, git status clean. Still over.
  At ae7890c (issue 34: LVS by port order and by position, tests/test_lvs_ports.py), the same
  way: **62 min 26 s** (3746 s), exit 0, 465 passed in 723 s (the c-03 copies 47 s of it),
  characterization 2786 s, block-lib 198 s, the unmet list printed; HOME stayed empty, git status
  clean. Still over.
  At af34da4 (issue 35: the independent Liberty check, lib/ regenerated with settled input charges
  and VPB energy), the same way: **61 min 45 s** (3705 s), exit 0, 494 passed in 1076 s (the
  check of the two files 333 s of it; the damaged copies' shared simulation 12.9 s; each of its
  other tests under 4.8 s, below the 40 slowest durations pytest lists),
  characterization 2394 s, block-lib 197 s, the unmet list printed (60 rows); HOME stayed empty,
  git status clean. Still over. Again at 4ce6796 (README and unmet list only after af34da4), the
  same way: **55 min 44 s** (3344 s), exit 0, 494 passed in 951 s (the Liberty check 296 s),
  characterization 2178 s, block-lib 182 s; HOME stayed empty, git status clean. Within 60 min
  this time, over it the run before on the same code: the characterization alone moved by 216 s
  between the two, so row ci-time-2core stays.
  At 75dcc7f (issue 35, second stop: combinational energy less the static current of the state an
  edge leaves, the settled-window gate, lib/ regenerated), the same way, nothing else running:
  **53 min 45 s** (3225 s), exit 0, 497 passed in 1042 s (the Liberty check 311 s),
  characterization 1991 s, block-lib 157 s, the unmet list printed (60 rows); HOME stayed empty,
  git status clean. Within 60 min; row ci-time-2core stays for the runs above that were over.
  At bed006e (issue 36: the XOR against the kit's cells, tests/test_kitxor.py), the same way,
  nothing else running: **46 min 47 s** (2807 s), exit 0, 520 passed in 854 s (the c-05 case 6.9 s,
  each other XOR test under 5.3 s), characterization 1762 s, block-lib 164 s, the unmet list printed
  (59 rows); HOME stayed empty, git status clean.
  At f8622b5 (issue 45: the datasheet checks, tests/test_datasheets.py), the same way, nothing
  else running: **46 min 28 s** (2788 s), exit 0, 540 passed in 818 s (test_datasheets.py's first
  test carries the session's DRC fixture, 85.5 s, which test_signoff.py paid before; each of its
  other tests under 3.3 s), characterization 1786 s, block-lib 144 s, the unmet list printed (59
  rows); HOME stayed empty, git status clean.
  At d56cc2e (issue 46: the specify check, tests/test_specify.py), the same way (one 53 s `make
  specify-check` ran on cores 4-7 in its first minute, nothing else): **41 min 55 s** (2515 s),
  exit 0, 584 passed in 746 s (each of test_specify.py's 44 tests, the c-08 copies included, under
  the 3.2 s of the 40 slowest pytest lists), characterization 1602 s, block-lib 142 s, the unmet
  list printed (59 rows); HOME stayed empty, git status clean. Again at 8a80d62 (the flip-flop
  studies moved to design/seqdesign), the same way, nothing else running: **42 min 54 s** (2574 s),
  exit 0, 584 passed in 800 s, characterization 1603 s, block-lib 145 s, 59 rows printed; HOME
  stayed empty, git status clean.
- At 661cc7b (issue 32: only the four CI-corner Liberty files committed, ngspice's KLU solver in
  the characterizer, the benches of the tests on flat model sections), the same way, nothing else
  running on the machine: **57 min 56 s** wall (3476 s), exit 0, 415 tests passed in 655 s, the unmet list
  printed; HOME stayed empty, git status clean. Of that: the characterization at the four CI
  corners with the cache off 2586 s, `make block-lib` 192 s. It builds the venv from PyPI, the
  layouts and their extraction, the two characterizations, and runs the tests. Within the
  60-minute target by 2 min 4 s, which is less than the 10 % this machine varies between runs of
  the same command (below): a slower day can put it over.
- At b25bd5e (KLU, the benches still on `.lib`), the same way but for a one-process experiment on
  another core for 3 of its minutes: 62 min 3 s (3723 s), exit 0, 415 passed in 848 s,
  characterization 2609 s (5203 process-seconds), block-lib 221 s. At e6dfe82 (the Sparse 1.3
  solver; a six-core characterization ran beside it for the last 15 min of its tests): 85 min 38 s,
  exit 0, 414 passed in 980 s, characterization 3829 s (7640 process-seconds), block-lib 285 s.
  The slowest setups of the tests at 661cc7b: the DRC of every cell in tap context 104 s, the c-06
  copies 84 s, the converter targets' bench 78 s (133 s with `.lib` at b25bd5e), the block's flow
  56 s.
- Earlier, `make test` through `.ci/run` on a clean clone, `taskset -c 0,1` (2 cores), HOME an empty
  folder (it stayed empty; git status clean afterwards), at 056c584 (issue 30; the commits after it
  change tests/test_block_cases.py to run its two copies side by side, spec.py and this README):
  **81 min 10 s** wall, exit 0, 445 tests passed, the unmet list printed. Of that: the
  characterization of the whole library at the four CI corners with the cache off (build/lib-ci)
  3686 s, the block's VDDL-register Liberty (`make block-lib`) 273 s, the tests 855 s (the three
  block test files alone, at 0ec76b9 on the same 2 cores: 139 s, of it the c-06 copies 92 s and the
  signed-off block 41 s). It builds the venv from PyPI, the layouts and their extraction, the two characterizations, and runs the
  tests (every Liberty entry compared with lib/, the block signed off). **Over the 60-minute
  target** (then row ci-time-2core of reports/unmet.md): the characterization alone took 61 min on
  this machine then. Its decks ran 1.40x slower that day than when the earlier figures below were
  recorded (`bench/char_time.py -j 8`, tt corner, same decks: 241 s wall, 1902 process-seconds
  then, against 172 s and 1363 recorded at issue 13).
- At bc30999 (issue 31), 2 cores, clean clone, empty HOME, while a clean-clone `make` ran on the
  other six cores for its first 36 min: **90 min 5 s** wall, exit 2: 448 passed, 11 errors, all in
  tests/test_converter_targets.py (the kit lsbuf's extracted netlist carries Magic's inline
  `$ **FLOATING` comment, which the new canonical ordering refused; fixed in 4764466);
  characterization 4489 s, block-lib 266 s, tests 610 s. Its four regenerated CI Liberty files
  equal lib/ byte for byte (test_fresh_ci_build_equals_the_committed_file passed).
- At 4764466 (the final code of issue 31), clean clone, empty HOME, 6 cores (`taskset -c 2-7`):
  **34 min 52 s** wall, exit 0, 460 tests passed in 585 s (characterization 1344 s, block-lib
  126 s), the unmet list printed; HOME stayed empty, git status clean. No 2-core run of this
  commit was made; it differs from bc30999 by the comment handling of the canonical netlist and
  its test.
- Again at 9d7369f (the final code of issue 30), 2 cores, clean clone, empty HOME: **71 min 51 s**
  wall, exit 0, 445 passed (characterization 3166 s, block-lib 259 s, tests 842 s); HOME stayed
  empty, git status clean. The same command on the same machine varies by 10 % between runs.
- The same on all 8 cores of this machine (no taskset), at 17e2f68: 27 min 32 s wall, exit 0
  (characterization 929 s, block-lib 77 s, 445 tests in 601 s); HOME stayed empty, git status clean.
- Earlier (issue 13, before the block's sign-off was in `make test`): at 348e436
  45 min 23 s (characterization 2320 s, 392 tests in 377 s); at 23bb7c3 43 min 40 s
  (characterization 2249 s, 392 tests in 346 s).
- `make` on a clean clone (layout, DRC, LVS, LEF, extraction, the whole library at the four CI
  corners from scratch, views, reports), at bc30999 on 6 cores (`taskset -c 2-7`, beside the
  2-core CI run): **35 min 32 s** wall, exit 0 (characterization 1997 s); `git status` clean
  afterwards: it wrote every committed file again byte for byte, the four CI corner files included
  (issue 31, "Reproducibility" below). Earlier, at 348e436 on 8 cores: 11 min 1 s (characterization
  601 s), when it rewrote the four CI corner files (65 lines, within 0.08 %: the extraction was not
  repeatable then) and reports/generators.md (its generator run times, no longer in that report).
  Before issue 13 a clean clone's `make` had not finished after 90 min on 8 cores (7506 s for
  `make lib` alone).

Needs on PATH: Magic, netgen, KLayout, ngspice, OpenROAD, OpenSTA (`sta`), Yosys, Icarus
(`iverilog`, `vvp`), python3.11, GNU make and `setarch` (util-linux); and `PDK_ROOT` (default
/opt/pdk) with sky130A.
Versions and what CI installs by itself: "What CI needs" below.

## What `make test` proves
- Every cell the flow builds (read from cells/*/cell.toml, never a hand list): Magic drc(full)
  and KLayout sky130A_mr 0 between tap cells (KLayout also on the lone cell), LVS (alder/lvs.py,
  `make lvs`), and for tap and fill cells a stated check of nets and layers (alder/lvs.py
  PHYSICAL_LAYERS); one abutment array with every cell in R0, MX and MY rows is 0 in both tools
  (tests/test_signoff.py). LVS passes a cell only when all three of these hold:
  - by name: netgen (the kit's sky130A_setup.tcl) on the Magic extraction against the cell's CDL
    gives the final result "Circuits match uniquely." with no property, port or pin error;
  - port order: the .SUBCKT line of the cell's CDL and of cdl/alder_sc.cdl lists the ports in the
    library's order (alder/cells.py Cell.cdl_ports): signal inputs by name, VGND VNB VPB VPWR,
    VDDL, outputs by name. It is the kit's order: it gives the hd CDL's own .SUBCKT line for all
    400 hd cells whose only supplies are those four (measured once on the PDK's hd CDL and tt
    Liberty; tests/test_lvs_ports.py holds six of them). The kit has no one place for an extra
    supply (KAPWR and LOWLVPWR come among the four by name, VPWRIN before VPWR); VDDL comes after
    VPWR, as the library has shipped it;
  - by position: netgen, the same way, on two wrappers: one calls the cell CDL's subcircuit by
    position in that order, as a block netlist, a SPICE bench or a kit flow does; the other
    connects each extracted port to the net of its pin label's name (cdl/alder_sc.cdl is the cell
    CDLs joined, held to them by tests/test_views.py).
  netgen matches a cell's top-level pins by name, so by name alone passes two ports exchanged in a
  .SUBCKT line (issue 34): the port-order check names the file and the two positions, and netgen
  by position ends in "Top level cell failed pin matching." (tests/test_lvs_ports.py). Tap and fill
  cells have the port-order check and no netgen run (no device).
- Every gate fails on a damaged copy built in a temporary folder: poly.2 and met1.2 spacings at
  the rule pass and 0.005 / 0.01 um under fail in both tools; the abutment array with a rail edge
  moved 0.05 um inward fails in both (tests/test_gates_drc.py); the only contact of a node
  removed, two inputs of an asymmetric cell swapped and an inner node cut fail LVS
  (tests/test_gates_lvs.py, damages chosen by a connectivity model in tests/damage.py); a LEF pin
  moved off its shape, onto another net or removed fails the LEF check that `make lef` also runs
  (tests/test_gates_lef.py). The customer's planted faults are the last three tests of
  tests/test_gates_lvs.py: SCE exchanged with D in sdfxtp_1 (layout, LEF regenerated), the only
  VDDL via of lsdcvs_1's input inverter removed, the cross-coupled node of lsdcvs_1 cut (STR1's
  split-keeper node once lsstr1_1 exists).
- The port order of LVS fails just past it (tests/test_lvs_ports.py): every two neighbouring ports
  of every cell exchanged in a CDL fail the port-order check (122 swaps), a port dropped or added
  fails, the same order over a continuation line passes; netgen by position fails on a swap in
  every device cell (its first two inputs, else input and output, conb_1 HI and LO) and on
  supplies exchanged (VPB-VPWR, VGND-VNB, VPWR-VDDL, VGND-VPWR). ../shared/cases/c-03-cdl-port-order
  runs as CI runs it: in copies of the project, `python -m alder.gds` then `python -m alder.lvs`
  exit 1 with exactly sdfxtp_1 (D and SCD exchanged) or exactly lsnand2_1 (A and B) failing, by
  port order and by position, while netgen by name still says "match uniquely"; a copy with both
  patches and inv_1's A and Y exchanged fails exactly those three cells; an undamaged copy passes.
- No cell equal to a kit cell (issue 36; the check issue 1 names; alder/kitxor.py, `make kitxor`,
  tests/test_kitxor.py, reports/kit_xor.md). A KLayout XOR of diff 65/20, poly 66/20 and met1
  68/20: every cell of the library GDS, flattened, against every cell of sky130_fd_sc_hd (the
  PDK's GDS, 446 cells) and sky130_fd_sc_hs (the ORFS sky130hs platform's GDS, 390 cells), read in
  place, that has the cell's width (placement boundary) or whose devices' bounding box has the size
  of the cell's; the kit cell in R0, MX, MY and R180, moved onto ours by the lower-left corner of
  the bounding box of the three layers, and again of the devices (diff and poly).
  d = area(xor) / area(or) over the three layers, d_dev over diff and poly. A cell with diff or
  poly is equal to a kit cell when d or d_dev is 0.10 or less: above the kit's own distinct cells
  drawn over the same devices (hs inv_4 / nand2_2 0.035, a21oi_1 / nor3_1 0.070) and half the
  library's nearest cell. Measured on the library: every device cell 0.2012 or more from the
  nearest kit cell (inv_4 from hs inv_4; d_dev 0.2440 or more). Rail-only cells (no diff, no
  poly): on these three layers every rail-only cell of a row is alike (hs fill_1, tap_1 and
  tapvpwrvgnd_1 are 0 from each other; our fill_1/2/4 and tap_1 0.0204 from hs fill_1/2/4, rails
  0.48 against hs's 0.49), so d is reported and not judged. What is judged instead: the cell's
  diff, tap, poly, licon, li1, mcon and met1 outside its two rail bands, with the same measure and
  limit (tap_1: 0.6586 from the nearest, hs tapvpwrvgnd_1); a cell with nothing outside its rails
  (fill_1/2/4) passes only on the library's template (whole sites, one 3.33 um row, met1 exactly
  template.py's 0.48 um rails), else it is judged by d like a device cell. hd's 0.46 um site meets
  ours only at 11.04 um, so of our cells only lsdfxtp_1 is compared with hd cells (9); a copied hd
  cell keeps its width. The case ../shared/cases/c-05-xor-kit-copy, built in the test as its README
  says (hs nand2_1 copied as alder_sc__nand2_1 and hd inv_1 as alder_sc__inv_hd, beside the
  library's cells): the check exits 1 naming exactly those two, each equal to its source at
  d = 0.0000; the library alone exits 0. Damaged copies on each side: d and d_dev at 0.97 and 1.03
  times the limit (diff, then poly removed from hs dfxtp_1; the second with a met1 plate so that
  d is far over), the same outside the rails (li1 removed from hs tap_1); a kit copy turned MX,
  MY, R180 and moved; instanced rather than copied, at a 0.5 nm database unit; hd inv_1 moved into
  a wider frame of ours with our rails; hs tap_1, hs fill_1 and hd fill_2 copied; our fill_1 with
  its top rail 5 nm taller (equal to hs fill_1 at 0.02). A missing or unreadable GDS, a GDS with no
  alder_sc__ cell, a missing kit GDS: one line naming the file, exit 2. The library run must check
  every laid-out cell and read every kit cell. What the XOR does not catch (measured on kit cells
  grown on every edge): a copy grown or shrunk by 20 nm or more (hs nand2_1 +20 nm: d 0.114,
  dfxtp_1 0.118; at 15 nm both are caught, 0.088 and 0.091); a kit cell placed beside other devices
  in a wider cell (no window search); a layout traced with its shapes moved. It finds copies and
  renamed cells, and cannot prove a cell was not traced.
- Datasheets (issue 45; tests/test_datasheets.py, `make datasheet-check`). Every datasheets/<cell>.md
  must equal what alder/views.py writes now from the committed Liberty, cell sources and unmet list
  and this test session's own DRC and LVS runs (alder.views.stale_datasheets; `python -m
  alder.views --check` does the same against build/drc and build/lvs), and every figure in it must
  agree with the file it quotes, by alder/datasheet_check.py, which reads those files with a
  Liberty reader of its own (not the liberty-parser package the writer uses, and nothing of the
  writer): a timing row is looked up at the one table point whose input slew and load print as the
  row's (the axes by the template's variable names), and its rise, fall, rise tr. and fall tr.
  must be that point's cell_rise, cell_fall, rise_transition and fall_transition; input
  capacitances the pin's capacitance; setup and hold at the CLK and pin slews the heading prints;
  min pulse width high/low the rise/fall_constraint; leakage per state and cell; size (LEF SIZE,
  SITE, Liberty area), pins, supplies, devices (the cell's CDL), a converter's voltage ranges and
  quoted unmet rows. A figure agrees when it is the file's value rounded to its printed digits;
  every timing group, input pin and leakage state of the cell must appear. Measured on the
  committed files: 21 datasheets, 108 timing rows, 1957 figures, 0 disagree. The first run found
  lsnor2_1's pin table split by the '|' of its function !(A|B); the writer now escapes it.
  Damaged copies: rise and fall exchanged in one row (2 figures named), the transitions exchanged;
  a row's figures from another load, the same figures labelled another slew, a slew that is no
  table point, the tt row given the ss figures, a section renamed to another committed corner or
  to a file that is not committed; a Liberty table 10 % slower under unchanged datasheets (stale);
  a Liberty value 0.048 ps inside the printed 52.5 ps's rounding passes and 0.052 ps past it fails,
  above and below; a capacitance from another pin, setup edges exchanged, hold in setup's place,
  the constraint heading at another slew, min pulse width high and low exchanged, two leakage
  states exchanged, cell leakage halved; an arc's rows, a pin's capacitance or a leakage state
  removed, a datasheet deleted; width, a device's model, a pin's direction, a converter's range and
  a quoted unmet figure changed; the file's time or capacitance unit or the template's axis names
  changed under the same numbers; an unreadable Liberty or no datasheets/ is one line, exit 2. The
  regeneration fails naming a changed figure, a missing or extra datasheet, and a sign-off line
  when the session's LVS or DRC gives another result. ../shared/cases/c-07-datasheets runs as CI
  runs it: in a copy of the project with the patch applied, `python -m alder.datasheet_check`
  exits 1 with exactly 432 figures named (all four figures of all 108 timing rows, in the 16
  datasheets with arcs; inv_1 tt A -> Y at 0.122 ns, 0.50 fF: rise 36.0 ps against cell_rise
  52.45 ps), while `python -m alder.views --check` passes it, since the damaged writer gives what the
  damaged copy commits; an undamaged copy passes both. Not held: the sign-off lines by the
  independent check (they need a DRC and LVS run, which the regeneration test has), and the
  converter section's prose and thresholds beyond the regeneration.
- The Verilog models' timing entries (issue 46; alder/specify_check.py, `make specify-check`,
  tests/test_specify.py). A gate-level simulation gets its delays and limits by annotating an SDF
  written from the Liberty onto the models' specify entries, so every specify block of
  verilog/alder_sc.v, in both variants (functional, and USE_POWER_PINS defined; each preprocessed by
  Icarus `iverilog -E`), must match the timing groups of every committed lib/*.lib one for one:
  combinational arcs as paths (R => P), rising_edge as (posedge R => P), setup_rising and
  hold_rising as $setuphold (or $setup/$hold) on that pin against posedge CLK, one data edge per
  rise_constraint and fall_constraint, min_pulse_width as $width(posedge) for its rise_constraint
  and $width(negedge) for its fall_constraint; no entry may lack its group, in any file that holds
  the cell. Also held: a path's polarity against timing_sense; every `&&&` condition, read through
  the module's wires down to its inputs, must be on wherever the Liberty's ff next_state depends on
  the checked pin (a condition on a $width or a clock path is a finding); every named pin is a port;
  every cell has a module. A second route, through the tool a user annotates with: OpenSTA
  `write_sdf` from each lib file for one instance of every cell, and every SDF entry must land on a
  specify entry (IEEE 1364 matching: a port without an edge matches either edge) and every specify
  relation must be reached by one. Liberty files are read by alder/libread.py (the checks' own
  reader, shared with the datasheet check) and functions by alder/libcheck/logic.py; nothing of the
  writer is imported (a test finds alder.views absent). Measured on the committed files: 66 specify
  entries in each variant against 236 timing groups (17 cells, 4 files) and 400 SDF entries, 0
  disagree. Damaged copies, each failing with the cell, variant and relation named: the model
  without a combinational path, its clock-to-Q path, the low $width, one edge of a $setuphold; with
  an extra (CLK => Q) path and a $period; a check moved to the wrong pin (SCE to SCD, A to B, a pin
  the module lacks); a check or path on the wrong edge (negedge CLK in a $setuphold, a falling
  clock-to-Q, $width of the wrong edge, an edge on a combinational path); a check left out of one
  variant only (named alone); polarity +=> against negative_unate (-=> passes); a scan or enable
  condition inverted, a condition reading the state, a conditioned $width; on the Liberty side a
  hold_rising group removed from one file (that file named), setup_rising made setup_falling, the
  related_pin changed, the min_pulse_width fall_constraint removed, an unknown timing_type; a cell
  without its module. An unedged data event counts as both edges and a wider condition passes. The
  SDF route fails on its own on a missing $width, an extra $period, a check on the wrong pin and a
  group one file lacks; it cannot see a clock-to-Q path's edge (SDF's IOPATH CLK Q has none), which
  the Liberty route names. Bad input (no model, an unterminated `ifdef, a Liberty syntax error, no
  Liberty file, no `sta` on PATH) is one line, exit 2. ../shared/cases/c-08-verilog-timing-checks
  runs as CI runs it: in a copy of the project with the patch applied, `python -m
  alder.specify_check` exits 1 with 64 findings, all on SCE of sdfxtp_1, sdfxtp_2, sedfxtp_1 and
  lssdfxtp_1 and no other cell (setup and hold at each SCE edge, both variants, every lib file: 32
  by the Liberty route, 32 SDF SETUP/HOLD entries with no target), while the regeneration of
  verilog/alder_sc.v passes it (the damaged writer gives what the copy commits); an undamaged copy
  passes. Not held: that a timing check fires in simulation. Neither simulator on this machine applies one: a
  flop with $setuphold limits of 1 ns and its data 0.5 ns before the clock never toggles its
  notifier in Icarus 13 ("Timing checks are not supported") nor in Verilator 5.046 (--binary
  --timing). The limits themselves reach a simulation only through the SDF.
- The extracted cells against their Verilog models (issue 33; alder/funcsim.py, `make funcsim`,
  tests/test_funcsim.py). Every cell with logic (the 17 characterized cells, conb_1 included) is
  simulated in ngspice from its Magic R+C extraction (build/pex) at tt 27C / 1.80 V and ss 125C /
  1.62 V, at both VDDL values of each (1.20 and 0.90 V; 1.08 and 0.81 V) for the five cells with a
  VDDL pin (a cell without one runs once per corner: 46 runs), and Icarus runs the same stimulus
  on verilog/alder_sc.v, functional and USE_POWER_PINS. Stimulus, written by the check itself
  (not by the characterizer): inputs at their own supply (VDDL-domain pins at VDDL), 0.1 ns ramps,
  5 fF on every output; every input vector of a combinational cell or converter, each held 6 ns;
  for a flip-flop every combination of its data and select inputs twice (at least 24 clocked
  vectors, 8 ns cycles, random order seeded by the cell's name, the first one loading a known
  state), Q read before each rising edge and before each falling one, with the inputs changed
  while CLK is high; conb_1 after a 1 ns power-up ramp. At each sample the extracted output must
  give the model's bit, and full swing: a 1 within 5 % of VPWR below VPWR, a 0 within 5 % of VPWR
  above 0 V. Measured (tests/test_funcsim.py at this commit, 976 samples): every bit agrees; the
  worst 1 is 0.21 mV below VPWR (buf_4, ss 125C), the worst 0 0.14 mV above 0 V (sdfxtp_2, tt).
  Tap and fill: a stated DC test on their Magic extraction (the LVS recipe, no R: Magic's extresist
  stops on a cell with no device): the nets must be the cell's (tap: VPWR with VPB, VGND with VNB;
  fill: four apart) and no supply source may carry more than 1 pA at the operating point (all
  four: 0 A). Each verdict fails on a damaged copy: lsnand2_1's model made an AND; dfxtp_1's model
  capturing x; D and SCD exchanged on every element of sdfxtp_1's extraction (simulated: it
  captures 0 from D=1 SCD=0 SCE=0); buf_2's output pfets removed; a 1 at 0.95 VPWR - 1 mV and a 0
  at 0.05 VPWR + 1 mV fail where +-1 mV inside pass; tap_1 without its contacts and fill_1 with a
  met1 bridge between its rails; 1.01 pA fails, 0.99 pA passes. The case of
  ../shared/cases/c-02-verilog-vs-extracted (the Verilog writer inverts the scan select) runs as
  CI runs it: in a copy of the project with the patch applied, the project's commands build the
  GDS, extract, and run the check on the copy's own Verilog; it exits 1 naming sdfxtp_1,
  sdfxtp_2, sedfxtp_1 and lssdfxtp_1 (and no other cell) at every corner, sdfxtp_1 with the
  issue's vector (D=1 SCD=0 SCE=0: extracted 1, model 0) at tt and ss; an undamaged copy passes.
  The copies read the simulation results the full run kept, where a deck (stimulus, netlist text,
  model section) is the same text; any other deck is simulated.
- Level converters (issue 12): the converter bench against the test's own ngspice deck (delays,
  FO4 units, static currents, VOH/VOL, C_in, energy; a converter skewed by construction catches a
  swapped edge or state; tests/test_converter_bench.py); the issue-12 targets re-measured on the
  extracted lsdcvs_1/2 beside the kit lsbuf extracted, and reports/unmet.md held to them both ways
  (a met target has no row, a missed one has its row with delays within 10 %), each check flipping
  just past its limit (tests/test_converter_targets.py); full swing and static current at tt and
  ss 125C on the schematic (tests/test_lsdesign.py); in the cells that carry a [thresholds] table
  (lsdcvs_1, lsdcvs_2, and since issue 33's stop buf_2, inv_1, inv_2, inv_4, lsnand2_1, lsnor2_1),
  every non-hvt pfet listed in it with a measured reason (tests/test_thresholds.py). The reasons
  come from `bench/pfet_vt.py` (reports/pfet_vt.md): each non-hvt pfet made hvt alone in the
  schematic, the cell's delays (flip-flops: CLK->Q only) re-measured at tt 27C; delay-critical when
  a figure gets worse by >= 2 % of max(|figure|, 100 ps). The other 114 non-hvt pfets, in the 7
  flops, buf_4 and conb_1, are not listed: 30 of the flops' 108 are critical on CLK->Q, the rest
  are not or are unmeasured (setup), and are neither hvt nor justified (row vt-unlisted-pfets of
  reports/unmet.md); alder/ imports neither design/ nor bench/
  (tests/test_layering.py); `alder.char --merge` keeps every other cell's lines
  (tests/test_liberty_merge.py).
- Liberty (issue 13): the whole library, flip-flops included, re-characterized at the four CI
  corners from the extracted netlists with the cache off (make lib-ci) and compared entry by entry
  with the committed lib/ (every number within 1 % or its quantity's floor, same groups and
  strings; a dfxtp_1 clk->Q entry scaled by 1.009 passes, by 1.011 fails, a setup halved, a
  capacitance doubled, a leakage halved and a timing group removed fail:
  tests/test_library_liberty.py); max_capacitance grows with drive and reaches the kit's for the
  same function and drive, every VDDL cell is dont_use (each check shown failing on the old values
  or a damaged copy); alder.char imports only lower layers (tests/test_layering.py); the flat
  model section gives what `.lib` gives, results are the same at -j 1 and -j 3, a search from a
  saved state finds the full stimulus's boundary and a wrong state is rejected, and a committed
  setup time holds in a deck written in the test (+3 ps captures, -3 ps does not)
  (tests/test_char_engine.py).
- Liberty against an independent simulation (issue 35, tests/test_libcheck.py, `make libcheck`):
  alder/libcheck re-simulates every cell of the committed tt 27C / VDDL 1.2 V and ss 125C / VDDL
  0.81 V files on its extracted netlist (build/pex, Magic R+C) with decks it writes itself from
  what the file claims (voltage_map, temperature, process, functions, table axes); it imports
  nothing from alder.char. Compared, each with its own tolerance (|file - simulated| <= rel *
  simulated + abs): cell_rise/cell_fall (3 % + 2 ps) and rise/fall_transition (5 % + 2 ps) of every
  combinational arc and every clk->Q arc at two table points (the middle (3, 4) and the slowest
  input at max_capacitance (7, 7), 1-based), timing_sense, internal power of outputs, of the clock
  and of every data pin (10 % + 0.3 fJ; the first run found the inverters' fall energies at the
  slowest input and max load apart, inv_4 ss 125C -0.0013 pJ in the file against -0.0024 pJ
  simulated: the characterizer took the static current of the state before the edge over a
  32 ns window that is mostly after it, while inv_4's leakage is 0.078 nW before and 34.9 nW
  after; since this stop alder/char/comb.py takes the settled current the edge leaves, as
  alder/char/seq.py and the check do, and the tables were written again: -0.00242 pJ against
  -0.00243 simulated), rise/fall/capacitance of every input (10 % + 0.05 fF;
  a flip-flop's data pin at the worse of CLK low and high), leakage per `when` state and
  cell_leakage_power as their mean (5 % + 1 pW), max_capacitance (the tables' largest load, and the
  worst transition there within default_max_transition), max_transition, and setup, hold and
  min_pulse_width by bracket runs at the file's value +- max(5 ps, 3 %) (every condition the
  entry covers must capture at + and one must not at -). Thresholds are the file's: 50 % of each
  pin's own swing, 20-80 % slews, a linear ramp of slew/0.6. What fails is exactly the listed
  misses lib-max-cap-slew and lib-flop-pin-condition of reports/unmet.md, and each still
  fails. ../shared/cases/c-04-arc-per-cell (lsdcvs_1's A->X cell_rise and cell_fall exchanged in
  the tt file) runs in a project copy: the arc check exits 1 on exactly lsdcvs_1 (file 0.398624 ns,
  simulated 0.1995 ns at the case's point) and passes the undamaged copy. The case's patch was
  written against the tt file of bc30999 (its index line, blob 5d538bf); since the settled-window
  check below, lsdcvs_1's cell_fall there differs by up to 0.9 ps and git apply refuses the patch on
  lib/, so the test applies it to the file it was written against, taken from the history
  (tests/casecopy.py base=True, the rest of the copy as committed), and makes the same exchange on
  the committed file too: both fail on exactly lsdcvs_1. Each comparison is shown
  failing on a damaged copy: a factor of 2 (a delay, a transition, internal power of an output and
  of the clock, a capacitance, a leakage state, cell_leakage_power, a clk->Q delay), half a
  delay, swapped edges (cell_rise/cell_fall, the transitions, rise/fall power, two leakage states),
  a swapped timing_sense, a minimum where a maximum belongs (max_capacitance = the smallest load,
  dfxtp_1 D's capacitance at CLK high, cell_leakage_power = the largest state for the mean); and,
  simulated again because the bracket runs sit at the file's value, lsdfxtp_1 D setup doubled,
  halved, its edges swapped, the hold table in its place, min_pulse_width doubled and halved. The
  pre-mend inv_4 ss fall_power (-0.00127843 pJ) written back fails. The check's own windows (the
  ramp plus 6x the file's largest delay or transition at the point, at least 2 ns) must settle: an energy is
  compared only when each powered supply's current at the end of the window, off the DC operating
  point of the state the edge leaves, times the window is within a quarter of the energy
  tolerance, else it fails as unsettled; lsnor2_1 with its delay tables cut to a tenth in the file
  (shorter windows) fails so on five of its eight energies.
  Not caught, by construction: a swap of two entries that agree within the tolerance (inv rise and
  fall capacitance), a factor of 2 on a constraint under 5 ps. Not re-simulated: the other two
  committed files (tt VDDL 0.9 V, ss VDDL 1.08 V; held only by the regenerated-versus-committed
  comparison), table points other than the two above, setup/hold at other slews than (0.01 ns,
  0.01 ns), min_pulse_width at other clock slews (row lib-min-pulse-width). Cost: the two files'
  check 333 s in the 2-core CI run (af34da4, below); `make libcheck` 2 min 13 s at -j 8 here.
- Which Liberty files are committed (issue 32): lib/ holds the four CI-corner files (tt 27C 1.80 V
  and ss 125C 1.62 V, each at VDDL 2/3 and 1/2 of VDDH) and nothing else, because those are the
  files `make test` regenerates: every file in lib/ must equal its regeneration in build/lib-ci
  entry by entry and byte for byte, and a file in lib/ that make test does not regenerate fails by
  name (alder.char.compare.compare_dirs; tests/test_library_liberty.py). The twelve other corners
  of tech/corners.py (tt -40C, ss -40C, ff -40C, ff 125C, sf 27C, fs 27C, both VDDL points) are
  built by `make corners` into build/lib-corners and are not committed: their characterization
  took 31129 of the 42110 process-seconds of issue 31's full run at -j 7 (2.8x the four CI files),
  more than `make test` can add on 2 cores (it took 58 and 65 min with the four, row ci-time-2core; the
  twelve missing files are row lib-corners-committed of reports/unmet.md). Until issue 32 they
  were committed and held by nothing: a halved dfxtp_1 clk->Q in the ff -40C file passed CI. The
  case of ../shared/cases/c-01-liberty-every-corner (that halving, as a patch) is run as CI runs
  it: git apply refuses it on a copy of lib/ because that file is not committed, and the file,
  committed under that name, fails make test by name; the same halving and a doubling of the same
  entry (dfxtp_1 CLK->Q cell_rise, CLK slew row 4, load column 4), applied as patches to each
  committed file, fail naming the file, the cell and the entry, and an internal energy off by
  1e-5 fails as not equal byte for byte; an undamaged copy passes.
- The block (issue 30): placed, routed and signed off as `make block` does it: router result,
  merged-GDS Magic and KLayout DRC, netgen LVS, STA at the four CI corners each on its own RC
  corner's parasitics with the SDC, derates, limits and corner/RC pairs held to
  flow/block/spec.toml, gate-level simulation; every verdict shown failing just past its limit;
  the damaged copy of ../shared/cases/c-06-block-signoff fails in DRC or LVS and an undamaged copy
  passes the same commands (tests/test_block.py, test_block_spec.py, test_block_cases.py; "The
  block" below).
- Reproducibility (issue 31): the fresh characterization of `make test` equals the committed
  lib/ byte for byte at the four CI corners (a changed 6th digit fails, with the quantity and the
  size of the change named: tests/test_library_liberty.py); three flip-flops extracted three times
  each from folders of different path lengths give identical netlists, equal to build/pex; the
  canonical netlist is unchanged by reordering, renumbering and R/C terminal swaps and changed by
  a capacitor 1e-5 fF larger, a moved terminal, a device's drain and source exchanged, an element
  removed or doubled; a missing, empty or wrong GDS stops the extraction with one line naming it
  (tests/test_reproducible.py). "Reproducibility" below.
- Determinism: every ngspice runs one thread (alder/spice.py writes `set num_threads=1` in its
  `.spiceinit`; a /proc probe in tests/test_determinism.py counts them), workers come from the
  process's CPU affinity (alder.tools.cores), tool runs are bounded by counts (router iterations),
  not seconds, and no test writes a tracked file (tests/test_zz_tracked.py). No test is skipped or
  expected to fail; a missing tool errors every test with one line naming it.

## What CI needs
`bash .ci/run` (as CI runs it: root, fresh clone, no stdin, HOME possibly an empty folder) does
three things and exits with the status of the second:
1. `.ci/install.sh` checks every command the run uses and prints one line per tool (found at PATH,
   or installed). A missing command that Debian 13 packages is installed with `apt-get install -y`
   (after one `apt-get update`, only when something is missing); anything else stops the run with
   one line naming what is missing. `ALDER_CI_DRYRUN=1 bash .ci/install.sh` prints the apt-get
   command instead of running it.
2. `make test`, which builds .venv from requirements.txt (every transitive package pinned,
   installed with `--no-deps`, then `pip check`) and runs the tests.
3. The unmet list (reports/unmet.md) under a first line beginning `Unmet figures`, one row a line,
   whatever the tests gave.

| command | used for | version on the image (tested) | if missing, .ci/run |
| --- | --- | --- | --- |
| `python3.11` | .venv (pytest, gdstk, klayout, liberty-parser, ...) | 3.11.7 (pyenv) | stops: no Debian 13 package |
| `make` | the Makefile | GNU Make 4.4.1 | installs `make` |
| `magic` | layout, DRC, extraction | Magic 8.3.629 | stops: no Debian 13 package |
| `netgen` | LVS | Netgen 1.5.321 | installs `netgen-lvs` 1.5.133, shim `build/ci-bin/netgen` |
| `klayout` | DRC (sky130A_mr), block picture | KLayout 0.30.8 | installs `klayout` 0.30.8 |
| `ngspice` | characterization, design benches | ngspice 45 | installs `ngspice` 44.2 |
| `openroad` | views check, scan replace, smoke and block P&R, OpenRCX, block STA | OpenROAD 26Q2 | stops: not packaged |
| `sta` | OpenSTA read checks of the Liberty files | OpenSTA 3.1.0 | stops (Debian's `opensta` is a 2019 snapshot) |
| `yosys` | Liberty read check | Yosys 0.69 | installs `yosys` 0.52 |
| `iverilog`, `vvp` | Verilog view and block gate-level simulation | Icarus Verilog 13.0 | installs `iverilog` 12.0 |
| `nproc` | Makefile `JOBS` | coreutils | installs `coreutils` |
| `setarch` | Magic R+C extraction with a fixed address layout (alder.pex) | util-linux 2.41.5 | installs `util-linux` |
| `git` | tests: nothing tracked is written (`git ls-files`) | git 2.47.3 | installs `git` |
| `$PDK_ROOT/sky130A` | rule decks, models, setup files, sky130_fd_sc_hd | sky130A in /opt/pdk | stops |
| `$FLOW_HOME` | platforms/sky130hs/gds/sky130_fd_sc_hs.gds, read by the XOR check | ORFS in /opt/orfs/flow (the default) | stops |

The tests are run and measured with the image's versions; the older Debian fallbacks are a way to
get a run going, not a tested configuration (ngspice 44 may move characterized numbers).
Nothing the run needs is in HOME and nothing is written there: .ci/run points pip's cache, the XDG
folders (Yosys history), `KLAYOUT_HOME` and `RUSTUP_HOME` (pip runs `rustc --version`) at
build/ci-home, and uses that folder as HOME only when HOME is unset or not writable. The tests run
`git ls-files` on the checkout; .ci/run trusts that one folder through
`GIT_CONFIG_COUNT`/`GIT_CONFIG_KEY_0=safe.directory` in its environment, so a clone owned by another
user passes git's ownership check and no git config file is written.

## Other targets
`make gds | drc | kitxor | lvs | pex | funcsim | lib | lib-ci | lib-seq | corners | lef | views | datasheet-check | specify-check | reports | abut-all |
smoke | lclayout | bench | block | block-lib | block-ci | clean` — `lib`: Liberty for the CI corner set (tt 27C 1.80 V and ss 125C
1.62 V, each at VDDL 2/3 and 1/2 of VDDH), every characterizable cell including the seven
flip-flops; `lib-ci`: the same into build/lib-ci with the cache off (what `make test` compares);
`corners`: all sixteen corners into build/lib-corners, not committed, then a byte comparison of
its four CI-corner files with lib/ (see "Characterization cost"); `lib-seq`: an alias of `lib`;
`bench`: flow and kit comparisons plus the characterization cost (`bench/char_time.py`, the whole
library at one corner, cache off, -j nproc); `abut-all`: every ordered pair of cells abutted
between taps; `lclayout`: re-run the lclayout attempts in their own venv; `bench-converters`: the
converter bench of issue 12 (below); `funcsim`: the extracted cells against their Verilog models
(issue 33, above), cache off. `kitxor`: the XOR against the kit's cells (issue 36, above),
writes reports/kit_xor.md. `views` (after drc and lvs, whose results the datasheets' sign-off
lines quote) writes CDL, Verilog and datasheets; `datasheet-check` holds the datasheets to what they
quote (issue 45, above); `specify-check` holds the Verilog models' specify blocks to the Liberty
timing groups and to OpenSTA's SDF of each lib file (issue 46, above). `.venv/bin/python bench/char_equiv.py` re-measures the
agreement with the engine before issue 13 (reports/char_equivalence.md).
`python -m alder.char --cells <c> --corners <set> --netlist-dir build/pex --out lib --merge`
re-characterizes some cells and puts them into the existing corner files (every other cell's lines
stay as they were; refused, with the file named, if the file is of another corner).

## Level converters and their bench (issue 12)
`make bench-converters` (after `make pex`; about 100 s at -j 3) runs the converter bench
(bench/converters.py) and writes reports/converters.md: ideal source -> kit inv_2 on VDDL -> cell ->
4 x kit inv_2 at VDDH + 5 fF at tt 27C, ss 125C, ff -40C and ss -40C (both VDDL points; ss -40C also
with an ideal input), our lsdcvs_1 / lsdcvs_2 extracted (R+C) and schematic beside the kit's
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 as schematic (its floating node a_424_82# tied to VGND)
and extracted from its GDS with our Magic recipe (both read in place). It reports single-edge
delays and FO4 units, energy per cycle per supply, static currents, VOH/VOL, input capacitance, the
lowest working VDDL, a fanout-of-4 load and 4x the load, and the issue-12 targets met or not (the
ones not met are rows of reports/unmet.md; tests/test_converter_targets.py re-measures and checks
both ways). The lsdcvs cells are the v2 DCVS (series hvt pfet in each cross-coupled pull-up; design
and findings in design/dcvs_v2/FINDINGS.md): extracted, tt/1.2 lsdcvs_1 0.30 / 0.42 ns against the
kit's 0.38 / 0.55, C_in 6.4 vs 6.5 fF, about half the kit's energy per cycle and VDDH leakage.

## The block (issue 6; sign-off issue 30)
`make block` builds the proof block (alder/block, flow/block): a 16-bit VDDL register on its own
VDDL row pair feeding a 16-bit scan chain through every level-converter cell, placed and routed
with our own OpenROAD Tcl, VDDL strapped on met3 with M2M3 vias dropped on each converter's met2
VDDL pin, then signed off (`python -m alder.block.signoff`): the router's own result (0
violations, 0 unrouted nets, every cell, power grid connected), the merged GDS's n-wells, Magic
drc(full) and KLayout sky130A_mr on the merged GDS, netgen LVS with power pins (a match is the top
cell's final "Circuits match uniquely." with no subcircuit mismatch, port or property error), STA
at each CI corner on OpenRCX parasitics of the RC corner the spec pairs it with (the kit's
rules.openrcx.sky130A.{nom,max}.calibre: tt with nom, ss 125C with max), with setup and hold slack
at least 0, no max_transition or max_capacitance violation and the SDC as OpenSTA read it equal to
flow/block/spec.toml, then Icarus gate-level simulation with SDF. Every step writes its faults
into build/block/signoff/<step>.json; the command prints one line per fault and exits 1 if there is
any, so `make block` stops there (alder.block.flow and alder.block.report exit 1 on a fault too).
Results: reports/block.md.

flow/block/spec.toml states the block's timing spec: clocks (20 ns, propagated, uncertainty 0.2 ns
setup / 0.05 ns hold), input and output delays, input transitions, output loads, the two lclk ->
clk exceptions, a flat derate (0.95 early / 1.05 late), max_transition 1.5 ns (the top of the
Liberty slew axis; max_capacitance from the Liberty), the sign-off's slack and violation limits,
and the corner/RC pairs. With these limits inv_1 could no longer drive the VDDL control ctl_n
(2.22 ns transition at tt / 0.9 V, 2.40 ns at ss 125C / 0.81 V into 29 fF): the VDDL register
drives it with inv_4. Since issue 35 (input capacitances now the settled charge) the register bit
r[5], which feeds its converter and lq_ff (lsdfxtp_1), reached 1.68 ns at ss 125C / 0.81 V with
dfxtp_1 driving both (3 max-slew violations): a VDDL buf_2 (lv_lqbuf) drives lq_ff, and the block
signs off again (reports/block.md).

`make test` (issue 30) signs the block off as `make block` does, in its own run folders
(tests/test_block.py: flow to the end, then every sign-off step but the picture; all must pass,
and the unmet row of the crossing's same-edge hold must carry the figure this run measured), holds
the SDC (read back through OpenSTA's write_sdc), the derates, the limits and the corner/RC pairs
to the spec with sixteen damaged SDCs and a swapped pairing each failing
(tests/test_block_spec.py), shows every sign-off verdict failing just past its limit (a DRC error
in either tool, each kind of LVS fault, slack -0.1 ps, one limit violation, a missing corner, a
simulation error), and runs ../shared/cases/c-06-block-signoff (tests/test_block_cases.py): a copy
of the project with the case's patch (the LEF writer leaves every cell's met1 out of OBS) builds
its GDS, routes the block (0 router violations) and must fail the sign-off in DRC or LVS with exit
status 1, while the same commands on an undamaged copy pass. The block's STA needs the VDDL
register's cells characterized at VPWR = VDDL (`make block-lib`, a prerequisite of `make test`).
`make block-ci` runs these three test files alone.

## Flip-flop leakage (fixed defect, kept for the record)
Flip-flop `leakage_power` per state used to come from a DC operating point; with CLK high the
master's keeper loop has no driver and ngspice could settle at its metastable point (extracted
sdfxtp_1, CLK=1 D=1 SCD=0 SCE=1, tt: 34 uA from VPWR). The engine now reaches each state with a
clock pulse (and a second rising edge for CLK=1 states) and reads the supply currents at the end
of a transient settled for 1 ms (alder/char/sim.py `_seq_leak`); tt 1.2 V flops: 0.62-1.46 nW per state.
A test bounds the per-state spread of every committed file.

## Characterization (alder/char)
Liberty comes from our own ngspice runs on the extracted (R+C) netlists, one file per corner
(`tech/corners.py`): the four CI corners committed in lib/ (`make`), all sixteen built by `make
corners` into build/lib-corners (issue 32: only what `make test` regenerates is committed). Delay 50%-50%, slews 20%-80%. Flip-flops: clk->Q 7 x 7, setup/hold 3 x 3
(CLK slew x pin slew) on D, SCD, SCE and DE for both data edges with the sign as measured
(criterion: 10% clk->Q push-out; DE going inactive must leave Q within 20% of its swing),
min_pulse_width (50%-50% for both the high and the low pulse), internal power on CLK, every data
pin and Q, leakage per input state, test_cell on the scan flops. Internal energy is drawn from
VPWR, VPB and VDDL: the n-well's charge counts (issue 35; VPWR alone read sdfxtp_1 D fall_power
0.0148 pJ at tt where the cell draws 0.0173, inv_1 A->Y fall -0.0016 where it is -0.0009), less
the static current of the state the edge leaves times the window (since issue 35's second stop:
combinational cells took the state before the edge, 1.1 fJ off on inv_4 ss fall at max load).
A combinational point's window must have settled, its output within 2 % of the swing and each
supply's current at the window's end within 2 % of the edge's internal energy plus 0.05 fJ (that
current off its DC operating point, times the window), or the point runs again with a 4x window
(alder/char/comb.py check). Before, the output alone was checked: lsnor2_1 B rise at tt / VDDL
1.2 V, slew 0.01 ns, had its output settled at 1.84 ns while VPWR still drew 4.7 uA, so its
rise_power was 10.3 fJ (16 %) low and the next edge started from the unsettled state (cell_rise
12.4 ps, 2.2 %, short); lsnand2_1 the same (7.6 fJ, 5.1 ps). A node that a transistor in
subthreshold pulls leaves a current decaying as 1/t (lsnor2_1: about 0.26 fJ more per doubling of
the window, from 8 ns to 2 us), which no window ends: the energy is the window's. Input
capacitance is the charge into the pin from the start of its edge until the cell has settled,
over the pin's own swing: on every non-clock input of a flip-flop with CLK held low and held high,
the larger written (rise, fall and their mean each the worst state; alder/char/seq.py); on a clock
the larger of the two data values with the data idle. Over the ramp alone it was short: extracted
dfxtp_1 D at tt, CLK low, 3.8 fF over a 0.083 ns ramp against 5.72 fF settled, 1.53 fF with CLK
high (bench/flop_pin_cap.py); lsdcvs_1 A fall 4.97 against 6.44 fF. The load axis of every output
runs to its max_capacitance, 0.19 pF per um of the output's weaker-side drive width (read
through the extraction's resistors: Magic names device terminals `Y.t1`): inv_1 0.185, inv_4
0.741, dfxtp_1 0.185 pF against the kit's tt 0.181 / 0.563 / 0.162. Every cell with a VDDL pin
(converters, level-converting flops) is `dont_use`. Level converters: `input_voltage_range` /
`output_voltage_range` are the VDDL / VPWR span of the full corner set (0.81-1.32 V /
1.62-1.98 V), where every converter was simulated to full swing. Cells without a VDDL pin are
simulated once per (process, temperature, VPWR): the two VDDL points of a corner share the run.

The engine is in layers, each importing only those before it (tests/test_layering.py):
`spec` (cells) -> `common` (points, axes, the circuit half of a deck) -> `comb` | `seq` (plan,
control lines, check, assembly of one job kind) -> `engine` (cells x corners -> decks -> runs ->
tables); `runner` (ngspice processes, cache, worker pool; knows no cells), `liberty` (the writer)
and `compare` (entry-by-entry comparison of two Liberty files) stand beside them.

### Characterization cost (measured)
What makes it fast (issue 13), each measured on this 8-core machine:
- **Model load.** ngspice 45 reads every section of `combined/sky130.lib.spice` on a `.lib`
  call; the section's own lines as a flat include (alder/spice.py `model_section`, written to
  build/spice/) load an extracted flip-flop in 0.37 s instead of 4.6 s, with the same operating
  point to ten digits (tests/test_char_engine.py compares the two).
- **Saved states.** A setup, hold or pulse-width search used to replay a whole clock cycle before
  every run. Now one state-setting run per (pre-state, data slew) replays the point's own preamble,
  edge rates included, and prints every node's settled voltage; the search decks start from it
  (`.ic`) and place each run's edges relative to the time under test. A dfxtp_1 search run costs
  0.08 s instead of 0.2-0.3 s. (The history matters beyond the latches: edfxtp_1's enable mux has
  a node that DE = 0 isolates, 2.0 V after a 0.83 ns DE edge and 0.87 V after a 20 ps one; with a
  fast-edged state its DE hold moved by 9 ps, with the point's own edges by < 1 ps.)
- **Fewer runs.** The search solves for the time Q crosses 50 % (smooth near the boundary, where
  Q's voltage at the check time saturates within a few ps) by chords, starting from the
  prediction its solved neighbours give (the row above's change added to the left neighbour):
  7-9 runs a point instead of 10-12.
- **Decks per search family and data slew**, chained on one worker (each deck predicts from the
  ones before it), so a flop's searches spread over every core; costliest first.
- **Solver (issue 32).** The decks ask for ngspice's KLU solver (`.options klu`) instead of its
  default Sparse 1.3. One lssdfxtp_1 search deck at ss 125C / VDDL 0.81 V: 8.9 s instead of 15.1 s
  (9.8 vs 14.8 s with the CPUs swapped), every printed result the same; two KLU runs print the
  same. The whole library at the four CI corners, cache off, -j 6 on six cores: 1160 s wall,
  6865 process-seconds; in the 2-core CI of b25bd5e, -j 2: 2609 s wall, 5203 process-seconds, against
  3829 s and 7640 with Sparse in the 2-core CI of e6dfe82 (1.47x). That CI's four files, written at -j 2, equal
  lib/ (written at -j 6) byte for byte. Against the Sparse-built lib/ it changes no delay, transition or
  constraint by more than 0.0002 %, internal energies by up to 0.47 % (lsdfxtp_1's Q fall_power
  0.018395 -> 0.0183093 pJ at tt / VDDL 0.9 V: the adaptive time step's noise on a small
  difference of integrals, as in "Reproducibility"), leakages above 1e-3 nW by up to 0.25 %, and
  conb_1's 3e-8 to 8e-8 nW (an operating point's noise); lib/ and the datasheets were written
  again with it. KLU needs gmin stepping for some operating points where Sparse did not, and its
  "Note: Starting dynamic gmin stepping" on stderr cut a result line of edfxtp_1's saved state
  in two: ngspice's stdout and stderr went to one file, stdout block-buffered, stderr not.
  alder.spice.run now writes stderr after the results, under `* ngspice stderr:`
  (tests/test_char_engine.py: 2000 results echoed before a gmin-stepped operating point all
  parse; one file for both streams lost one of them).
- Results do not depend on -j (tests/test_char_engine.py: -j 1 and -j 3 give the same text).

`make bench` prints the cost per cell (bench/char_time.py: seconds, decks, analyses, and the cost
of one plain 10 ns transient of the same netlist), cache off, extracted netlists. The whole
library (17 cells) at tt 27C / 1.8 V / VDDL 1.2 V: **172 s wall at -j 8 on this 8-core machine**
(1363 process-seconds, 7451 analyses; the target is under 600 s). Before issue 13 the same run
took 823 s here (one ngspice process per flip-flop, sedfxtp_1's the longest). All sixteen corners
(`make corners`): 36 min 54 s at -j 8 at issue 13 (was about 4 h); at issue 31, every deck new
(the canonical netlists), -j 7 beside a one-worker bench: 100 min 21 s (6009 s in alder.char). The simulator's
tolerance is not what sets the cost: sdfxtp_1 and inv_2 at tt 27C / VDDL 1.2 V, cache off, -j 2
each on its own two cores, took 59 s for the first ten decks with `reltol=1e-3` and 62 s with the
engine's `reltol=1e-4` (issue 32; the engine keeps 1e-4).

Agreement with the engine before issue 13 (`bench/char_equiv.py`, reports/char_equivalence.md):
the whole library at tt on the old drive widths and axes, against lib/ as committed at 84404fe.
Of 8923 numbers, every delay, transition, capacitance, internal energy and leakage is within 1 %
(or its floor); 23 differ: 7 low min_pulse_width entries at the 0.01 ns clock slew by one clock
ramp (16.7 ps: the low pulse is now measured 50%-50% like the high one, a fix), 6 new `dont_use`
attributes, and 10 setup/hold entries by 1.9-10.7 ps, all on slow data edges or the enable-mux
pins, where the old search stopped at 12 runs with its bracket open and the boundary itself moves
with the simulation window by several ps (measured in the report).

Reproducibility (issue 31): a fresh clone's `make` writes every committed file again byte for
byte, Liberty included, and `make test` checks it for the four CI corners (the fresh
characterization equals lib/ to the last written digit: tests/test_library_liberty.py
`test_fresh_ci_build_equals_the_committed_file`, beside the 1 % comparison). Measured: a clean clone's `make` at bc30999 left `git status` clean
(above), its 17 extracted netlists equal to those of the working checkout and of a CI clone (other
path, TMPDIR and HOME) byte for byte.
Before issue 31 it did not, and the cause was the extraction (bench/repro.py,
reports/reproducibility.md): Magic walks hash tables keyed by node addresses, so with address
randomization each run wrote its capacitors in another order (4 runs of the 17 cells: every cell
in another order each time), and a sum it forms in that order now and then rounds to the other side
of the last digit it writes (in those runs 2 of 2474 capacitors: dfxtp_1's VNB-a_39_66.n4 0.31455f
or 0.31456f, sedfxtp_1's VNB-a_229_66.n1 1.07438f or 1.07439f).
Same values, other order, is enough to change results: ngspice's sums then run in another order
and its adaptive time step takes other steps, which moves an internal-energy entry (a small
difference of two large integrals): inv_4, lsnand2_1 and lssdfxtp_1 at tt 27 C / VDDL 0.9 V from
their netlist with the capacitor lines reversed changed 8 of 1885 numbers, all internal energies, by
up to 0.43 % (lssdfxtp_1's Q rise_power 0.0217369 vs 0.0218304 pJ, the entry issue 31 reports),
and 17 leakages (up to 0.68 % of inv_4's 0.00095 nW), no delay or transition; a capacitor 1e-5 fF
larger changed no number of the three cells. Between lib/ before and after issue 31 (other order,
two capacitor values; `python -m alder.char.compare` against the files at c3a52b2), at the four
CI corners: delays and transitions by at most 0.0005 %,
setup/hold by at most 0.04 % (0.02 ps), internal energies by at most 0.47 %, leakages by at most
0.19 % above the 1e-4 nW floor (below it, conb_1's 7.8e-8 nW, an operating point's noise, by 7.5 %). alder.pex now runs Magic
pinned (`setarch -R`, an environment of fixed strings, a folder of fixed length under /tmp with
every file named relative to it: 4 runs of the 17 cells byte-identical) and writes the netlist in canonical order
(alder.pex.canonical_netlist: elements sorted, renumbered, R and C terminals ordered), so what the
characterizer reads no longer depends on the order Magic chose; tests/test_reproducible.py
extracts three flip-flops three times each from folders of different path lengths and requires
identical bytes, and shows the canonical form unchanged by reordering and changed by any edit.
Its limit: the pinning repeats Magic's heap layout for this Magic build, libc and kernel. On
another host a capacitor may round otherwise, and then internal-energy entries can move by up to
the figure above; the 1 % comparison still passes there, the byte comparison fails and says by
how much. The LVS extraction (alder/lvs.py) is not pinned: its verdict does not depend on order.
Results are the same for any -j (a deck's points never depend on the worker count;
bench/repro.py's -j 1 run of its three cells equals lib/, written at -j 7, to the last digit).

`dont_use` and scan insertion: synthesis and the resizer never pick a VDDL cell. OpenROAD's
`scan_replace` also honours the Liberty attribute and leaves a dont_use flop alone (at either end
of the mapping; `unset_dont_use` does not change that, measured: DFT-0002), so a DFT step that
scan-replaces level-converting flops reads a copy of the Liberty without `dont_use` on lsdfxtp_1
and lssdfxtp_1 (tests/test_scan_replace.py `dft_view` does exactly that).

`make test` re-characterizes the whole library, flip-flops included, at the four CI corners with
the cache off (make lib-ci) and compares every entry of every cell with the committed lib/
within 1 % or its quantity's floor (1 ps for constraints: the search's resolution; 0.1 ps for
delays and transitions; 0.01 fF; 1e-5 pJ; 1e-4 nW; alder/char/compare.py,
tests/test_library_liberty.py, which also shows a damaged copy failing just past the limit).

## Layout of the tree
- `tech/template.py` — every rule value of the template; `tech/magic/alder.tcl` — Magic procedures;
  `tech/lclayout/` — our lclayout SKY130 technology; `tech/corners.py` — characterization corners.
- `cells/<name>/` — one folder per cell: `cell.toml` (pins, function, generator), the CDL netlist
  (sizing), the Magic Tcl source and the lclayout input.
- `alder/` — the flow (gds, drc, kitxor, lvs, lef, views, reports, smoke, char).
- `design/` — design explorations and sizing studies with their findings (design/README.md names
  each study's reports): `design/lsdesign/` sized the level converters v1 (moved from
  `alder/lsdesign/` in issue 12), `design/dcvs_v2/` the issue-12 DCVS cells.
- `bench/` — comparisons and benchmarks (the converter bench, kit comparisons, characterization
  time); speed targets live here, never in timed tests. `alder/` never imports `design/` or `bench/` (tests/test_layering.py).
- Committed views: `lef/alder_sc.lef`, `cdl/alder_sc.cdl`, `verilog/alder_sc.v`, `lib/` (Liberty at
  the four CI corners), `datasheets/`, `reports/`. Built, not committed: everything under `build/` (GDS, extraction, simulation).
