## Findings (written from the tables above)

**Like for like (schematic vs schematic)** ours beats the kit on clk->Q and D-to-Q for all
five cells at tt and ss (dfxtp_1 tt: clk->Q 0.208 / 0.204 vs 0.272 / 0.222 ns, D-to-Q 0.232
vs 0.320 ns). This is the circuit-level result of reports/seq_design.md, re-measured here.

**After layout (ours extracted vs the kit schematic) the clk->Q goal is missed** for
dfxtp_1, sdfxtp_1, sdfxtp_2 at tt and ss and for edfxtp_1 at tt (dfxtp_1 tt 0.307 vs 0.272 ns).
It is met only for edfxtp_1 at ss and sedfxtp_1 at tt and ss, where the kit's fall edge is slow.
Extraction adds 0.1-0.12 ns (+45-60 %) to our clk->Q and roughly doubles our idle clock
energy (dfxtp_1 tt: 9.3 -> 17.0 fJ per edge). The kit side carries no parasitics at all, so
this column overstates the gap. Against the kit's own Liberty, which was characterized with its
layout, our extracted clk->Q is lower for every cell (dfxtp_1 tt 0.307 vs 0.368 ns). That is a
different bench, though, and at ss a different corner. We have no like-for-like post-layout kit
figure.
**D-to-Q, extracted vs kit schematic:** met for edfxtp_1 and sedfxtp_1 at both corners and for
dfxtp_1 at ss (0.441 vs 0.480). Missed for sdfxtp_1 and sdfxtp_2 at both corners (tt 0.405 vs
0.358; ss 0.612 vs 0.530). dfxtp_1 at tt is a tie: 0.3200 vs 0.3199 ns, formally missed by 0.1 ps.

**Area: missed for dfxtp_1 (1.20x), sdfxtp_1 and sdfxtp_2 (1.22x), and sedfxtp_1 (1.10x,
39.96 / 36.28 = 1.101).** Met for edfxtp_1 (1.06x). Our row is 3.33 um against the kit's
2.72 um (1.22x), so only a cell that is narrower than the kit's can reach 1.1x. dfxtp_1 is
15 sites (7.20 um) against the kit's 7.36 um; reaching 1.1x needs 13 sites.

**Energy and leakage.** Our idle clock energy per edge (extracted) is about 2x the kit's
schematic figure (17.0 vs 8.5 fJ at tt). With D toggling it is 34-40 vs 21-24 fJ. Even
schematic to schematic, our idle energy is ~9 % above the kit's. Leakage is higher than the
kit's (svt pfets vs the kit's hvt): 1.4-2.1 nW vs 0.7-0.9 nW at tt. At ss 125C ours is 13.7-18.3
nW, but the kit *netlist* simulates to only 0.64-1.12 nW, while the kit's own Liberty gives
14.7-21.6 nW at ss 100C. That kit simulation still looks wrong and was not investigated, so
treat the ss leakage comparison as open.

**Hold.** Ours is positive on the D-falling check (dfxtp_1 extracted +0.063 ns tt, +0.086 ns
ss). The kit's is negative everywhere. The mux cells are about 0.

**LC flops: synchronous conversion is cheaper.** Extracted netlists, our lsdfxtp_1 against
lsdcvs_1 driving our dfxtp_1:
- D-to-Q is 0.37-0.48x of the reference: 0.647 vs 1.344 ns (tt, VDDL 1.2), 0.934 vs 2.490 ns
  (tt, 0.9), 0.940 vs 2.019 ns (ss, 1.08), 1.528 vs 3.758 ns (ss, 0.81).
- Energy per clock edge with D toggling is lower: 45.5 vs 54.4 fJ (tt, 1.2), 45.4 vs 46.7
  (tt, 0.9), 37.8 vs 45.7 (ss, 1.08), 39.4 vs 49.9 (ss, 0.81).
- Idle energy is ~6 % higher (18.0 vs 17.0 fJ tt).
- Leakage is lower at tt (1.45 vs 1.94 nW at 1.2; 1.40 vs 1.45 at 0.9) and higher at ss
  (19.1 vs 17.7 nW).
- Area is 36.76 vs 44.76 um^2 (0.82x).

The asynchronous path is dominated by the converter's slow X fall: the D-falling setup of the
pair is 1.058 ns at VDDL 1.2 and 2.203 ns at 0.9. The committed Liberty gives a cell_fall of
0.97 / 2.10 ns for lsdcvs_1. lsdcvs_2 (x2) is slower into one flop (1.467 / 2.601 ns at tt), so
lsdcvs_1 is "our fastest asynchronous converter" here. The flop inside lsdfxtp_1 has a clk->Q
of 0.329 / 0.296 ns extracted, against 0.307 / 0.287 for dfxtp_1.
Caveat: lsdfxtp_1 extracted is much slower than its schematic. seq_design.md gives a D-to-Q of
0.415 / 0.593 ns at tt 1.2 / 0.9 V, against 0.647 / 0.934 ns here. The layout parasitics of the
converter front end are worth a look.

**Scan mapping** (tests/test_scan_replace.py): OpenROAD `scan_replace` maps dfxtp_1 ->
sdfxtp_1 and lsdfxtp_1 -> lssdfxtp_1, not lsdfxtp_1 -> sdfxtp_1. `execute_dft_plan` then
stitches all five flops from `scan_in_0` onto one `scan_enable_0`.
