# Unmet figures

Every target of the project that is not met today, one row each, with the value that was
measured, the netlist or bench it was measured on, and where the measurement is recorded.
`python -m alder.unmet` prints this list (CI prints it at the end of `.ci/run`); it fails on a
row without a measured value, a duplicate id or a missing column.

Sources: `issue N` is the text of `issues show N` (several carry figures measured outside the
project, said so in the row); `stop 9` / `stop 8` are the closing notes of the previous sessions
(`issues stops`); report files are under reports/, Liberty under lib/. No figure here is new: each
one is copied from the source named in its row (ratios in brackets are the two quoted figures
divided). Bench conditions: tt 27C VPWR 1.8 V, ss 125C 1.62 V, ss -40C 1.62 V; `/1.2` etc. is VDDL.
A row leaves this file when its target is met, in the same commit as the measurement.

## Level converters: types not shipped (issues 4, 15, 16)

Acceptance for every converter (issue 4): full VDDH swing at all 16 corners x both VDDL points,
static current no larger than a same-size standard-Vt inverter's leakage in both input states,
input capacitance within inv_2's.

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| conv-missing-lspg_1 | pass-gate converter (PG) shipped, meeting the converter acceptance | not shipped: best point lspg_1/skew full swing at 8/16 corners (fails at every VDDL 0.9 / 0.81 / 0.99 point and at ss -40C/1.08: no switch, or a wrong DC state); node C 0.17-0.43 V after 1 ns vs receiver V_M 0.43-0.54 V; 2038 nA static at ss -40C/0.81 vs 0.001 nA limit; C_in 4.9x inv_2 | schematic sizing points, pgretry bench (40 ns window), 16 corners | reports/level_converters.md s.7; stop 9 (issue 4); issue 16 (outside study: VDDL floor 0.95-1.0 V at 27C, 1.05 V at -40C) |
| conv-missing-lsstr1_1 | STR1 (split keeper) shipped, meeting the converter acceptance | not shipped: best point lsstr1_1/skew full swing at 8/16 corners (no switch at the same 8 corners as PG); C_in 4.8x inv_2 | schematic sizing points, pgretry bench (40 ns window), 16 corners | reports/level_converters.md s.7; stop 9 (issue 4); issue 16 |
| conv-missing-lsstr5_1 | STR5 (boosted pull-down gate) shipped, meeting the converter acceptance | not shipped: best point lsstr5_1/boosts full swing 15/16 (ss -40C/0.81 only in a 150 ns window: 63.2 / 29.8 ns); static current above the inverter reference at 7 corners, worst fs 27C/0.9: 7.98 nA vs 0.023 nA; C_in 5.9x inv_2 | schematic sizing points, pgretry bench, 16 corners | reports/level_converters.md s.7; stop 9 (issue 4); issue 15 |
| conv-missing-lsstr6_1 | STR6 x1 shipped, meeting the converter acceptance | not shipped: best point lsstr6_1/boosts full swing 15/16 (ss -40C/0.81 no switch in 40 ns); static current above the reference at 7 corners, worst fs 27C/0.9: 7.98 nA vs 0.015 nA; C_in 6.0x inv_2 | schematic sizing points, pgretry bench, 16 corners | reports/level_converters.md s.7; stop 9 (issue 4); issue 15 |
| conv-missing-lsstr6_2 | STR6 x2 shipped, meeting the converter acceptance, faster than lsstr6_1 into 4x the load | not shipped, no x2 point sized: the STR6 family (lsstr6_1 points) fails the static-current limit at 7 corners (7.98 nA vs 0.015 nA at fs 27C/0.9) | lsstr6_1 schematic points stand for the family | stop 9 (issue 4); reports/level_converters.md s.7; issue 15 |

## Level converters: speed and figures after extraction (issues 12, 20)

Converter bench of issue 12, now in the project (`make bench-converters`, bench/converters.py,
reports/converters.md): ideal 50 ps source -> kit inv_2 on VDDL -> cell -> 4 x kit inv_2 at VDDH +
5 fF, single-edge 50 %-50 % delays tpLH / tpHL from pin A, 20 ns holds. A 2 ns period needs both
edges < 1 ns; issue 12 sets <= 0.45 ns worst edge at tt/1.2 (kit lsbuf extracted 0.545 ns). The
lsdcvs rows are the v2 cells (issue 12), extracted R+C (build/pex, Magic); the kit lsbuf extracted
with the same recipe: tt/0.9 4.00 / 6.47 ns, ss 125C/0.81 169 / 170 ns, ss -40C/0.81 never switches.
The lsnand2_1 / lsnor2_1 rows are issue 20's figures, measured outside the project.

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| conv-speed-lsdcvs_1-tt0v9 | both edges < 1 ns at tt/0.9 | 1.22 / 0.686 ns (schematic 0.951 / 0.454); the kit inv_2 feeder's own ramp at 0.9 V sets the rising edge (design/dcvs_v2/FINDINGS.md finding 1) | lsdcvs_1 extracted R+C, converter bench | reports/converters.md |
| conv-speed-lsdcvs_1-ss125-0v81 | both edges < 1 ns at ss 125C/0.81 | 1.37 / 1.12 ns (schematic 1.04 / 0.738) | lsdcvs_1 extracted R+C, converter bench | reports/converters.md |
| conv-speed-lsdcvs_1-ssm40-0v81 | slow edge <= 2 ns at ss -40C/0.81 with an ideal 50 ps input | 0.974 / 2.28 ns (schematic 0.659 / 1.39); PIA lvt L 0.38 keeps the static current under the inverter reference at sf 27C/1.2 (L 0.35: 1.92 ns but 11.9 nA vs 8.46 nA) | lsdcvs_1 extracted R+C, converter bench | reports/converters.md; design/dcvs_v2/FINDINGS.md |
| conv-speed-lsdcvs_2-tt1v2 | worst edge <= 0.45 ns at tt/1.2 | 0.295 / 0.473 ns (schematic 0.226 / 0.336): its doubled output stage loads P | lsdcvs_2 extracted R+C, converter bench | reports/converters.md |
| conv-speed-lsdcvs_2-tt0v9 | both edges < 1 ns at tt/0.9 | 1.29 / 0.738 ns | lsdcvs_2 extracted R+C, converter bench | reports/converters.md |
| conv-speed-lsdcvs_2-ss125-0v81 | both edges < 1 ns at ss 125C/0.81 | 1.51 / 1.19 ns | lsdcvs_2 extracted R+C, converter bench | reports/converters.md |
| conv-speed-lsdcvs_2-ssm40-0v81 | slow edge <= 2 ns at ss -40C/0.81 with an ideal 50 ps input | 1.22 / 2.40 ns | lsdcvs_2 extracted R+C, converter bench | reports/converters.md |
| conv-speed-lsnand2_1-tt1v2 | both edges < 1 ns at every tt and ss point (2 ns period) | worst edge 1.22 ns | lsnand2_1 extracted R+C, issue-12 chain bench | issue 20 |
| conv-speed-lsnand2_1-tt0v9 | both edges < 1 ns at tt/0.9 | worst edge 2.2-2.4 ns (range given for lsnand2_1 and lsnor2_1 together) | lsnand2_1 extracted R+C, issue-12 chain bench | issue 20 |
| conv-speed-lsnand2_1-ss125-0v81 | both edges < 1 ns at ss 125C/0.81 | worst edge 3.4-3.8 ns (range given for lsnand2_1 and lsnor2_1 together) | lsnand2_1 extracted R+C, issue-12 chain bench | issue 20 |
| conv-speed-lsnor2_1-tt0v9 | both edges < 1 ns at tt/0.9 | worst edge 2.2-2.4 ns (range given for lsnand2_1 and lsnor2_1 together) | lsnor2_1 extracted R+C, issue-12 chain bench | issue 20 |
| conv-speed-lsnor2_1-ss125-0v81 | both edges < 1 ns at ss 125C/0.81 | worst edge 3.4-3.8 ns (range given for lsnand2_1 and lsnor2_1 together) | lsnor2_1 extracted R+C, issue-12 chain bench | issue 20 |

## Level-converting flip-flops (issues 5, 20)

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| lcflop-dq-lsdfxtp_1 | D-to-Q <= 0.6x the kit lsbuf_lh_isowell_4 + dfxtp_1, both extracted, same bench | 0.639 vs 0.961 ns (0.665x) | lsdfxtp_1 extracted vs kit lsbuf + dfxtp_1 extracted (our Magic recipe), issue-20 bench | issue 20 |
| lcflop-pex-lsdfxtp_1 | extracted lsdfxtp_1 near its schematic (listed as a goal not met) | D-to-Q 0.647 ns extracted vs 0.415 ns schematic at tt/1.2; 0.934 vs 0.593 ns at tt/0.9 | lsdfxtp_1 extracted vs CDL, seq_compare / seqdesign benches | stop 9 (issue 5); reports/sequentials.md |
| lcflop-setup-ssm40-0v81 | D setup within the tests' sanity bound (2 ns + half the data ramp) at every corner | lsdfxtp_1 and lssdfxtp_1 D setup 2.2-3.7 ns at ss -40C/0.81, growing with D slew | lib/alder_sc__ss_n40C_1v62_lv0v81.lib (extracted) as committed until c17da4e; built by `make corners` into build/lib-corners since issue 32 | stop 9 (full-corner findings) |

## Flip-flops against the kit (issues 5, 21)

Leakage target (issue 21): within 2x the kit's same cell in the same bench, at tt and ss 125C.
clk->Q / D-to-Q goal (issue 5) as judged in reports/sequentials.md: ours extracted at or below the
kit's schematic in the same bench (Q load 10 fF there). Area: <= 1.1x the
kit cell. Hold (issue 21): <= 0 on both D edges at every CI corner.

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| flop-leak-dfxtp_1-tt | leakage within 2x the kit dfxtp_1 at tt | 0.73 nW vs 0.02 nW (36x); an all-hvt-pfet variant (not shipped) measured 0.02 nW; the seq_compare bench against the kit schematic reads 1.37 vs 0.72 nW | dfxtp_1 extracted vs kit dfxtp_1 extracted with our Magic recipe, issue-21 bench | issue 21; reports/sequentials.md |
| flop-leak-dfxtp_1-ss125 | leakage within 2x the kit dfxtp_1 at ss 125C | 12.7 nW vs 0.15 nW (85x); seq_compare bench vs kit schematic 13.65 vs 0.64 nW | dfxtp_1 extracted vs kit extracted, issue-21 bench | issue 21; reports/sequentials.md |
| flop-leak-liberty | flop leakage_power within 2x the kit's Liberty | committed Liberty 69-109x the kit's Liberty | lib/*.lib flops vs sky130_fd_sc_hd Liberty | issue 21 |
| flop-leak-sdfxtp_1 | leakage within 2x the kit sdfxtp_1, tt and ss 125C | 1.86 vs 0.72 nW tt (2.6x); 13.96 vs 0.65 nW ss 125C (21x; the kit ss simulation is flagged as suspect there) | sdfxtp_1 extracted vs kit schematic, seq_compare bench | reports/sequentials.md |
| flop-leak-sdfxtp_2 | leakage within 2x the kit sdfxtp_2, tt and ss 125C | 2.11 vs 0.71 nW tt (3.0x); 18.31 vs 0.65 nW ss 125C (28x) | sdfxtp_2 extracted vs kit schematic, seq_compare bench | reports/sequentials.md |
| flop-leak-edfxtp_1 | leakage within 2x the kit edfxtp_1, tt and ss 125C | 1.84 vs 0.65 nW tt (2.8x); 14.64 vs 1.12 nW ss 125C (13x) | edfxtp_1 extracted vs kit schematic, seq_compare bench | reports/sequentials.md |
| flop-leak-sedfxtp_1 | leakage within 2x the kit sedfxtp_1 at ss 125C | 14.67 vs 0.86 nW ss 125C (17x); tt 1.80 vs 0.91 nW is within 2x | sedfxtp_1 extracted vs kit schematic, seq_compare bench | reports/sequentials.md |
| flop-clkq-dfxtp_1 | clk->Q at or below the kit dfxtp_1 | 0.307 vs 0.272 ns tt, 0.431 vs 0.402 ns ss 125C (vs the kit extracted in the issue-21 bench: 0.272 vs 0.351 ns, ahead) | dfxtp_1 extracted vs kit schematic, seq_compare bench | reports/sequentials.md; stop 9 (issue 5); issue 21 |
| flop-clkq-sdfxtp_1 | clk->Q at or below the kit sdfxtp_1 | 0.310 vs 0.272 ns tt, 0.435 vs 0.401 ns ss 125C | sdfxtp_1 extracted vs kit schematic, seq_compare bench | reports/sequentials.md; stop 9 |
| flop-clkq-sdfxtp_2 | clk->Q at or below the kit sdfxtp_2 | 0.301 vs 0.248 ns tt, 0.424 vs 0.375 ns ss 125C | sdfxtp_2 extracted vs kit schematic, seq_compare bench | reports/sequentials.md; stop 9 |
| flop-clkq-edfxtp_1 | clk->Q at or below the kit edfxtp_1 | 0.330 vs 0.325 ns tt (met at ss 125C) | edfxtp_1 extracted vs kit schematic, seq_compare bench | reports/sequentials.md; stop 9 |
| flop-dq-dfxtp_1 | D-to-Q at or below the kit dfxtp_1 | 0.3200 vs 0.3199 ns tt (missed by 0.1 ps; met at ss 125C) | dfxtp_1 extracted vs kit schematic, seq_compare bench | reports/sequentials.md |
| flop-dq-sdfxtp_1 | D-to-Q at or below the kit sdfxtp_1 | 0.405 vs 0.358 ns tt, 0.612 vs 0.530 ns ss 125C | sdfxtp_1 extracted vs kit schematic, seq_compare bench | reports/sequentials.md |
| flop-dq-sdfxtp_2 | D-to-Q at or below the kit sdfxtp_2 | 0.396 vs 0.361 ns tt, 0.604 vs 0.532 ns ss 125C | sdfxtp_2 extracted vs kit schematic, seq_compare bench | reports/sequentials.md |
| flop-area-dfxtp_1 | area <= 1.1x the kit dfxtp_1 (13 sites or fewer) | 1.20x: 15 sites, 23.98 vs 20.02 um^2 | LEF SIZE, lef/alder_sc.lef vs kit LEF | reports/sequentials.md; issue 21; stop 9 |
| flop-area-sdfxtp_1 | area <= 1.1x the kit sdfxtp_1 | 1.22x: 31.97 vs 26.28 um^2 | LEF SIZE, lef/alder_sc.lef vs kit LEF | reports/sequentials.md |
| flop-area-sdfxtp_2 | area <= 1.1x the kit sdfxtp_2 | 1.22x: 33.57 vs 27.53 um^2 | LEF SIZE, lef/alder_sc.lef vs kit LEF | reports/sequentials.md |
| flop-area-sedfxtp_1 | area <= 1.1x the kit sedfxtp_1 | 1.101x: 39.96 vs 36.28 um^2 | LEF SIZE, lef/alder_sc.lef vs kit LEF | reports/sequentials.md |
| flop-hold-dfxtp_1 | hold <= 0 on both D edges | +0.063 ns tt (D falling as labelled), +0.006 / +0.086 ns ss 125C (both edges); issue 21 measures +0.074 / +0.088 ns on D rising and says the report labels by captured value | dfxtp_1 extracted, seq_compare bench; issue-21 bench | reports/sequentials.md; issue 21 |
| flop-hold-sdfxtp_1 | hold <= 0 on both D edges | +0.012 ns tt, +0.006 ns ss 125C | sdfxtp_1 extracted, seq_compare bench | reports/sequentials.md |
| flop-hold-sdfxtp_2 | hold <= 0 on both D edges | +0.008 ns tt, +0.005 ns ss 125C | sdfxtp_2 extracted, seq_compare bench | reports/sequentials.md |
| flop-hold-edfxtp_1 | hold <= 0 on both D edges | +0.014 ns tt, +0.007 ns ss 125C | edfxtp_1 extracted, seq_compare bench | reports/sequentials.md |
| flop-dcap-dfxtp_1 | D pin capacitance within 20 % between CLK states | 5.72 fF CLK low vs 1.53 fF CLK high (settled charge; the Liberty holds the CLK-low value since issue 35); the issue-21 bench gave 5.5 vs 1.5 fF and +8.7 fJ/cycle for the D driver | build/pex/alder_sc__dfxtp_1.spice (Magic R+C), bench/flop_pin_cap.py, tt 27C 1.8 V | issue 21; issue 18; issue 35 |
| flop-dcap-sedfxtp_1 | D pin capacitance within 20 % between CLK states | 12.98 fF CLK low vs 8.73 fF CLK high (settled charge); the issue-21 bench gave 12.7 vs 8.4 fF | build/pex/alder_sc__sedfxtp_1.spice (Magic R+C), bench/flop_pin_cap.py, tt 27C 1.8 V | issue 21; issue 18; issue 35 |

## Threshold policy (brief; issues 21, 24)

Every pfet hvt unless a measured delay needs otherwise, and then listed in its cell.toml
[thresholds] with the measured reason (tests/test_thresholds.py checks the cells that carry the
table).

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| vt-unlisted-pfets | every non-hvt pfet listed in its cell.toml with a measured reason (hvt unless delay-critical) | 114 of the 132 non-hvt pfets (of 150) unlisted, in 9 cells: the 7 flops (108), buf_4 (5), conb_1 (1). Measured device by device as hvt (bench/pfet_vt.py, reports/pfet_vt.md; critical = a figure worse by >= 2 % of max(abs figure, 100 ps)): flops on CLK->Q only, 30 of 108 critical, the other 78 change CLK->Q by <= 0.2 ps, their setup times not measured (the bench's setup search was not reliable: the capture boundary moved by more than its 9 ps bracket between passes at a 20 ps step); buf_4 P00 critical (A->X fall 110.7 -> 135.9 ps), P10-P13 not (each alone +1.4 ps, 1.6 %; together not measured); conb_1 P0 has no timing figure. Those found not critical would have to become hvt (a layout, LVS and characterization change), or be shown critical on setup. 18 listed: lsdcvs_1/2 PIA, and buf_2, inv_1, inv_2, inv_4, lsnand2_1, lsnor2_1 (every non-hvt pfet of theirs critical); 18 pfets are hvt | cells/*/*.cdl (schematic), tt 27C / 1.8 V / VDDL 1.2 V, 10 fF | brief (thresholds); reports/pfet_vt.md; issue 21 (flops, all-hvt variant measured); issue 24 (template v2) |

## Liberty (issue 18)

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| lib-side-condition | worst-case side condition for single-sense pins (or one when-arc per condition) | an a21oi-type B1 rise 26 % optimistic (A1=A2=0 chosen; worst is A1=1, A2=0) | alder.char arc selection, independent ngspice decks | issue 18 |
| lib-max-cap-slew | max_capacitance no larger than the load at which the worst output transition reaches the library's max_transition (1.5 ns, as the kit: hd inv_1 1.498 ns at its 0.1813 pF, tt) | every output exceeds it at its max_capacitance with a 1.5 ns input (the table's slowest point), simulated by alder.libcheck: tt 27C / VDDL 1.2 V 1.68 ns (dfxtp_1) to 2.15 ns (lsdcvs_2), inv_1 1.70; ss 125C / VDDL 0.81 V 2.02 ns (dfxtp_1) to 2.76 ns (lsdcvs_2); the load axis ends at 0.19 pF per um of drive width (alder/char/common.py LOAD_PER_UM), set from the kit's ratio, not from the slew | build/pex (Magic R+C), alder/libcheck decks, lib/alder_sc__tt_027C_1v80_lv1v20.lib and lib/alder_sc__ss_125C_1v62_lv0v81.lib | issue 35; reports/lib_check.md |
| lib-flop-pin-condition | every setup, hold and capacitance entry of a flip-flop pin holds the worst of the side conditions it covers (or one when-group per condition) | SCE and DE entries hold one condition, the characterizer's first side; the other condition needs more. Boundaries at the (0.01 ns, 0.01 ns) point by bench/constraint_conditions.py (the file's own condition found again within 2 ps): tt 27C / VDDL 1.2 V: sdfxtp_1 SCE setup rise 0.0955 ns written, 0.1447 with SCD=1 and Q rising; SCE hold rise -0.0457 written, -0.0287 with SCD=1 and Q falling; edfxtp_1 DE setup fall 0.1406 written, 0.1916 with D=0 and Q=1; DE hold rise -0.1227 written, -0.0635; DE hold fall -0.1326 written, -0.0851. ss 125C / VDDL 0.81 V: sdfxtp_1 SCE setup rise 0.1526 written, 0.2464; hold rise -0.0697, -0.0468; edfxtp_1 DE setup fall 0.2164, 0.2949; DE hold fall -0.1927, -0.1259. The same SCE entries of sdfxtp_2, lssdfxtp_1, sedfxtp_1 and DE entries of sedfxtp_1 fail alder.libcheck's bracket (no capture at the file's value + 5 ps). DE capacitance: edfxtp_1 3.03 fF written (D=1, IQ=0) where D=0, IQ=1 gives 3.73 fF at tt (sedfxtp_1 2.91 vs 3.60; ss 2.99 vs 3.68 and 2.86 vs 3.55), both CLK states alike. D and SCD entries hold under every condition | build/pex (Magic R+C), alder/libcheck decks and bracket runs, bench/constraint_conditions.py | issue 35; reports/lib_check.md |
| lib-min-pulse-width | min_pulse_width as the cell's own limit | equals slew/0.6, the input ramp: dfxtp_1 0.834 / 2.500 ns at 0.5 / 1.5 ns CLK slew | lib/alder_sc__tt_027C_1v80_lv1v20.lib | issue 18; reports/char_validation.md notes |
| lib-cell-footprint | cell_footprint per family (as the kit gives) | 0 cell_footprint attributes in the 4 lib/ files (and in the 16 committed until c17da4e) | lib/*.lib | issue 18; lib/*.lib |
| lib-transition-dip | clk->Q output transition non-decreasing with load | fall_transition dips up to 0.9 ps between the two smallest loads on the 1.5 ns CLK-slew row (e.g. 35.4 -> 34.7 ps) at ff 125C, ff -40C and tt -40C | flop clk->Q tables of the full-corner lib/ files as committed until c17da4e (built by `make corners` since issue 32) | stop 9 (full-corner findings) |
| lib-corners-committed | every corner of tech/corners.py FULL shipped as a committed Liberty file that make test holds | 4 of 16 committed (tt 27C and ss 125C at both VDDL points: regenerated by make test and equal byte for byte); the 12 others (tt -40C, ss -40C, ff -40C, ff 125C, sf 27C, fs 27C) are built by `make corners` into build/lib-corners and not committed: their characterization took 31129 of the 42110 process-seconds of issue 31's full run (-j 7), 2.8x the four CI files' 10981, in a make test that takes 57 min 56 s (661cc7b) to 65 min 14 s (5545e68) of its 60 on 2 cores with the four (row ci-time-2core) | extracted netlists, alder.char, build/char/timing.jsonl of the issue-31 `make corners` run | issue 32 |

## Layout, generators, abutment (issues 14, 17)

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| hs-abut-cells | every alder cell abuts sky130_fd_sc_hs in both orders and in an MX-mirrored row: Magic drc(full) 0 and KLayout 0 | 14 of 21 cells clean; the others fail KLayout npc.2 (sedfxtp_1, buf_2, buf_4, inv_1 among them); alder nwell starts at y 1.60 vs hs 1.66 | row hs tapvpwrvgnd_1, inv_1, CELL, nand2_1, dfxtp_1, tapvpwrvgnd_1 and its MX copy, measured outside the project | issue 14 |
| hs-abut-block | alder and hs cells in shared rows of a block: DRC clean | Magic 61 and KLayout 40 errors, every one at an alder/hs junction (nwell.2a, hvi.5, diff/tap.9, npc.2) | OpenROAD block, alder + hs cells, measured outside the project | issue 14 |
| lclayout-support-cells | inv_1, inv_2, inv_4, buf_2, buf_4, conb_1 ship from lclayout, clean in every check | 0 of 6 (0 of 21 cells from lclayout): inv/buf routed (own LVS ok) but not DRC-clean, e.g. inv_1 li.3 8, li.c2 8, li.5 8, licon.8a 4, met1.5 24, met1.6 6, li.6 2 boxes; conb_1 did not route (PathFinder 200 iterations) | LibreCell 0.0.18 with tech/lclayout, first pass | reports/lclayout_attempts.md; reports/generators.md; issue 17 |
| lclayout-other-cells | every other cell with devices tried with a bounded recipe search, generator verdict measured | 0 of 11 flops and converters attempted (laid out directly in Magic Tcl) | reports/generators.md table | reports/generators.md; issue 17 |

## The block (issue 6)

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| block-hold-lclk-clk | same-edge hold met on the lclk -> clk crossing | hold WNS -0.596 ns, TNS -6.198 ns (-0.617 / -6.661 before issue 35 changed the Liberty input capacitances and added lv_lqbuf) at tt 27C / 1.8 V / VDDL 1.2 V, RC nom, with the derate and uncertainty of flow/block/spec.toml (block.sdc declares the crossing 2-cycle with no same-edge hold check instead) | flow/block routed block, OpenSTA on OpenRCX (kit nom rules) parasitics, committed lib/ and build/block/lib_lv | reports/block.md; alder.block.signoff sta.json same_edge_hold; stop 9 (issue 6) |
| block-converter-types | every converter type of the customer's list in the block | 4 of 9 types present (PG, STR1, STR5, STR6 x1, STR6 x2 missing) | flow/block/block.v | reports/block.md; stop 9 (issue 6 blocked) |

## CI contract (issue 19)

| id | target | measured | netlist / bench | source |
|---|---|---|---|---|
| ci-time-2core | `.ci/run` (make test) within 60 min on 2 cores | not reliably: 42 min 54 s (2574 s) at 8a80d62 (flip-flop studies moved to design/; characterization 1603 s, block-lib 145 s, 584 tests 800 s); 41 min 55 s (2515 s) at d56cc2e (issue 46: the specify check; characterization 1602 s, block-lib 142 s, 584 tests 746 s); 46 min 28 s (2788 s) at f8622b5 (issue 45: the datasheet checks; characterization 1786 s, block-lib 144 s, 540 tests 818 s); 46 min 47 s (2807 s) at bed006e (issue 36: the kit XOR; characterization 1762 s, block-lib 164 s, 520 tests 854 s); 53 min 45 s (3225 s) at 75dcc7f (issue 35, second stop: the settled-window gate, lib/ regenerated; characterization 1991 s, block-lib 157 s, 497 tests 1042 s, the Liberty check's fixture 311 s); 55 min 44 s (3344 s) at 4ce6796 (README and this list only after af34da4; characterization 2178 s, block-lib 182 s, 494 tests 951 s, the Liberty check's fixture 296 s) and 61 min 45 s (3705 s) at af34da4 (issue 35; characterization 2394 s, block-lib 197 s, 494 tests 1076 s of which the independent Liberty check's fixture 333 s); 62 min 26 s (3746 s) at ae7890c (issue 34; characterization 2786 s, block-lib 198 s, 465 tests 723 s); 62 min 51 s (3771 s) at 705b1ed (characterization 2731 s, block-lib 201 s, 436 tests 782 s); 62 min 37 s (3757 s) at d125473 (issue 33; characterization 2646 s, block-lib 252 s, 430 tests 814 s) and 65 min 14 s (3914 s) at 5545e68 (the same code), nothing else running; at 5545e68: characterization at the four CI corners 2843 s (5672 process-seconds, both cores busy but 4 s), block-lib 216 s, 430 tests 817 s (the new extracted-vs-Verilog check 54 s of it); the same characterization took 2586 s at 661cc7b the day before (57 min 56 s in all): this machine ran 10 % slower, and the check's 54 s are on top; the project's own CI took 1294 s for e453fac (stop 39 in `issues stops`) | clean clone, taskset -c 0,1, empty HOME | README (Two commands); issue 32, 33 and 34 runs |
