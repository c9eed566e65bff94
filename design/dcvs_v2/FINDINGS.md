# DCVS v2 level converters (issue 12): sizing and layout findings

What was built: `alder_sc__lsdcvs_1` (11 sites) and `alder_sc__lsdcvs_2` (13 sites), the
DCVS converter of Kulkarni & Sylvester (2004) Fig. 2a with a series hvt pfet in each cross-coupled
pull-up, gated by the input (VPWR - P4(Q) - P4S(A) - P, VPWR - P6(P) - P6S(AB) - Q). While the
input rises, the series device sees its gate at VDDL, so the pull-up that fights the lvt pull-down
is throttled (at VDDL 1.2 V its |Vgs| is only 0.6 V); the cross-coupled pair can then be ~2x wider
than v1's (0.8 / 0.15 instead of 0.42 / 0.6) and the slow edge (P rising) is no longer starved.
All pfets are hvt except PIA (VDDL-sourced, see below). Netlists: `cells/lsdcvs_*/*.cdl`; layout:
`tech/magic/alder_dcvs.tcl`.

## Studies (schematic unless said; `bench/dcvs_v2_size.py`)

Bench: the issue-12 chain (ideal 50 ps source -> kit sky130_fd_sc_hd__inv_2 on VDDL -> DUT ->
4 x kit inv_2 at VDDH + 5 fF, kit cells read in place), delays from the DUT's pin A (VDDL/2) to
X (VDDH/2); `--files` runs a CDL or an extracted netlist, `DCVS_LOAD_MULT=4` the 4x load.

1. **The input ramp sets the rising edge at low VDDL.** At tt/0.9 the kit inv_2 feeder itself
   needs 0.52 / 0.86 / 1.19 ns (20-80 %) to charge 2 / 4 / 6 fF (measured alone), so tpLH
   (A rising -> N3 pulls P down) stays at 0.94-1.05 ns whatever N3, the pull-up or the output stage
   do: over the grids g1-g6 (N3 W 0.42-1.3, L 0.25-0.6; P4 chain W 0.42-1.0, L 0.15-0.3; a 3-stage
   output; PIA W 0.5-1.2) tt/0.9 tpLH moved only between 0.90 and 1.10 ns. N3 switches P when A
   reaches ~0.7 V (~78 % of VDDL). Each fF on A costs +119 ps at tt/0.9 and +99 ps at ss 125C/0.81
   (lumped-capacitance sensitivity run).
2. **Sensitivity to wiring (ps per fF added, schematic):** A 119 (tt/0.9 rise), AB 298 (ss -40C/0.81
   fall: PIA is a reverse-biased lvt pfet there), Q 123 and P 56-127 (ss -40C fall). This set the
   floorplan: the input inverter sits between the two DCVS halves so that A and AB are short; P and
   Q, driven by VDDH devices, take the long routes. The first floorplan (input inverter at the right
   edge, A on a 4.4 um met1 line across the cell) extracted to C_in 6.86 fF; the second to 6.02 fF
   (PIA 1.0), 6.17 fF (PIA 1.1/0.35) and 6.37 fF (PIA 1.15/0.38, shipped).
3. **Thresholds (cell.toml `[thresholds]`).** PIA W 1.1 as hvt L 0.15: no switch in 20 ns at tt/0.9
   and at ss -40C/0.81 (ideal input), tpHL 5.18 ns at ss 125C/0.81; as svt L 0.15: tpHL 1.14 ns at
   tt/0.9, no switch at ss -40C/0.81; as lvt L 0.35 (shipped): 0.43 / 1.15 ns. N3 and N5 as svt
   L 0.15 instead of lvt L 0.25: tpLH 1.14 vs 0.94 ns at tt/0.9, 1.41 vs 1.03 ns at ss 125C/0.81,
   2.01 vs 0.64 ns at ss -40C/0.81. The output pfet and the four pull-up pfets are hvt (the v1
   output pfet was svt and carried all of its 0.33 nA tt / 5.5 nA ss 125C VDDH leakage).
4. **Sizes picked** (g9-g11 with the extracted parasitics lumped on A / AB / P / Q / X): N3 lvt
   0.70/0.25, N5 lvt 0.70/0.25 (one finger; 1.0 in two fingers was slower on the slow edge),
   P4 = P4S = 0.8, P6 = P6S = 0.42 (the Q pull-up only has to finish Q, a narrow one loads AB and P
   less), PIA lvt 1.1/0.35 (1.0 -> 1.1: ss -40C slow edge 2.05 -> 1.92 ns extracted, C_in +0.15 fF),
   NIA svt 0.42/0.15, output NO 2 x 0.5 / PO 2 x 0.8 (lsdcvs_1), 4 x 0.5 / 4 x 0.8 (lsdcvs_2).
   PIA then went to 1.15 / 0.38 (finding 6).
5. **Layout rules that shaped the template of this body:** the pfet band ends at 2.96 and the lvt
   nfet band starts at 0.37: with devices at 3.00 / 0.33 the hvtp / lvtn layers (0.18 beyond the
   device) of two flipped rows came 0.30 apart across the shared rail (KLayout hvtp.2 / lvtn.2 in
   the abutment array). Poly contacts sit on two lanes of the mid channel (y 1.36 and 1.84): with
   the 0.8 um pull-up band (bottom 2.16) the upper lane is the highest that keeps licon.9 + psdm.5a
   (0.235 um), and the lower lane the lowest that keeps licon.14 (0.19 um) to the 0.70 um N3.

6. **PIA's length is set by the static-current acceptance, not by speed.** With A high, PIA is off
   with 1.2 V across it; as an lvt pfet at the fast-pfet corner (sf 27C) its leakage into AB is
   11.9 nA at W 1.1 / L 0.35 against the same-size inverter reference of 8.46 nA, and falls steeply
   with L: 8.96 / 6.86 / 5.33 / 4.21 / 3.36 / 1.30 / 0.63 nA at L 0.36 / 0.37 / 0.38 / 0.39 / 0.40 /
   0.45 / 0.50 (W 1.1, sf 27C, VDDL 1.2). L 0.38 (W 1.15) keeps 36 % margin; it costs the slow edge
   at ss -40C/0.81: 2.28 ns extracted instead of 1.92 at L 0.35.
7. **VDDL leakage.** The same PIA makes the VDDL current with A high 0.039 nA at tt/1.2 and 1.3 nA
   at ss 125C/1.08 (the kit's hvt input pfet on its own well: 2e-5 / 0.015 nA). The VDDH leakage,
   the target of issue 12, is below the kit's in both states (tt 0.0043 / 0.0007 nA, ss 125C
   0.057 / 0.060 nA vs 0.0083 / 0.0042 and 0.103 / 0.127).

## Figures

From the library's converter bench (`make bench-converters`, reports/converters.md, which also has
the energies, static currents, VOH/VOL, the lowest working VDDL and the paper's fanout-of-4 load):
tpLH / tpHL in ns from pin A, C_in at tt/1.2.

| netlist | C_in fF | tt/1.2 | tt/0.9 | ss125/1.08 | ss125/0.81 | ss-40/0.81 ideal | ff-40/1.32 |
|---|---|---|---|---|---|---|---|
| kit lsbuf_lh_isowell_4 extracted (our recipe) | 6.5 | 0.379 / 0.545 | 4.00 / 6.47 | 0.562 / 0.807 | 169 / 170 | never | 0.270 / 0.351 |
| lsdcvs_1 schematic | 5.1 | 0.235 / 0.287 | 0.951 / 0.454 | 0.333 / 0.436 | 1.04 / 0.738 | 0.659 / 1.39 | 0.180 / 0.198 |
| lsdcvs_1 extracted | 6.4 | 0.303 / 0.421 | 1.22 / 0.686 | 0.432 / 0.638 | 1.37 / 1.12 | 0.974 / 2.28 | 0.227 / 0.288 |
| lsdcvs_2 extracted | 6.4 | 0.295 / 0.473 | 1.29 / 0.738 | 0.442 / 0.708 | 1.51 / 1.19 | 1.22 / 2.40 | 0.206 / 0.326 |

Into 4x the bench load (16 x kit inv_2 + 20 fF), extracted: lsdcvs_2 0.488 / 0.575 ns against
lsdcvs_1's 0.690 / 0.569 at tt/1.2, and faster on the worst edge at tt/0.9 and ss 125C as well.

What falls short and why (rows of reports/unmet.md, checked against a fresh bench run by
tests/test_converter_targets.py): the rising edge at tt/0.9 and ss 125C/0.81 (finding 1: the
feeder's ramp), the slow edge at ss -40C/0.81 (finding 6), and lsdcvs_2's falling edge at tt/1.2
(0.473 ns: its doubled output stage loads P; a wider P4 would need the Q contact moved off the lane
under the pull-up band. A smaller output pfet trades it against the drive target: PO 4 x 0.6
extracted gives 0.31 / 0.45 ns at tt/1.2 but, into 4x the load at ss 125C/0.81, a worst edge of
1.90 ns against lsdcvs_1's 1.85 (PO 4 x 0.7: 0.47 ns at tt/1.2); PO 4 x 0.8 is kept, meeting the
drive target at every condition).

<!-- accept:begin -->
## Acceptance at 16 corners x both VDDL points (generated)

Generated by `python -m design.dcvs_v2.accept` (design/lsdesign Fig. 1 bench: alder_sc__inv_2 feeder on VDDL, 35 um met1 + 4 (lsdcvs_2: 8) x alder_sc__inv_2 at VDDH; windows 6 ns, 40 ns at ss -40C). Static current = DUT VDDH + |VDDL| pin current from the DC operating point in each input state (ideal source IN low = A high, IN high = A low; gmin 1e-15); reference = same-size standard-Vt inverter's worse state; below 1 pA counts as 1 pA. Delay = worst edge from the ideal source through the feeder (ps).

**64 of 64 points pass** (cells x netlists x 16 corners x the corner's VDDL point).

| corner | VDDL | cell | netlist | full swing | margin (mV) | static IN lo (A high) / IN hi (A low) (nA) | ref inverter (nA) | delay (ps) | accept |
|---|---|---|---|---|---|---|---|---|---|
| tt 27C 1.8 | 1.2 | lsdcvs_1 | schematic | yes | 0.0 | 0.0400 / 0.0034 | 1.6121 | 329 | yes |
| tt 27C 1.8 | 1.2 | lsdcvs_1 | extracted | yes | 0.0 | 0.0400 / 0.0034 | 1.6121 | 471 | yes |
| tt 27C 1.8 | 1.2 | lsdcvs_2 | schematic | yes | 0.0 | 0.0402 / 0.0064 | 1.9892 | 402 | yes |
| tt 27C 1.8 | 1.2 | lsdcvs_2 | extracted | yes | 0.0 | 0.0401 / 0.0063 | 1.9892 | 554 | yes |
| tt 27C 1.8 | 0.9 | lsdcvs_1 | schematic | yes | 0.0 | 0.0066 / 0.0034 | 1.6121 | 617 | yes |
| tt 27C 1.8 | 0.9 | lsdcvs_1 | extracted | yes | 0.0 | 0.0065 / 0.0034 | 1.6121 | 799 | yes |
| tt 27C 1.8 | 0.9 | lsdcvs_2 | schematic | yes | 0.0 | 0.0067 / 0.0064 | 1.9892 | 719 | yes |
| tt 27C 1.8 | 0.9 | lsdcvs_2 | extracted | yes | 0.0 | 0.0067 / 0.0063 | 1.9892 | 916 | yes |
| ss 125C 1.62 | 1.08 | lsdcvs_1 | schematic | yes | 0.0 | 1.3326 / 0.0268 | 27.1282 | 503 | yes |
| ss 125C 1.62 | 1.08 | lsdcvs_1 | extracted | yes | 0.0 | 1.3640 / 0.0586 | 27.1282 | 715 | yes |
| ss 125C 1.62 | 1.08 | lsdcvs_2 | schematic | yes | 0.0 | 1.3374 / 0.0331 | 33.0042 | 606 | yes |
| ss 125C 1.62 | 1.08 | lsdcvs_2 | extracted | yes | 0.0 | 1.3742 / 0.0695 | 33.0042 | 830 | yes |
| ss 125C 1.62 | 0.81 | lsdcvs_1 | schematic | yes | 0.0 | 0.3428 / 0.0267 | 27.1282 | 927 | yes |
| ss 125C 1.62 | 0.81 | lsdcvs_1 | extracted | yes | 0.0 | 0.3742 / 0.0586 | 27.1282 | 1347 | yes |
| ss 125C 1.62 | 0.81 | lsdcvs_2 | schematic | yes | 0.0 | 0.3476 / 0.0330 | 33.0042 | 1032 | yes |
| ss 125C 1.62 | 0.81 | lsdcvs_2 | extracted | yes | 0.0 | 0.3845 / 0.0694 | 33.0042 | 1464 | yes |
| tt -40C 1.8 | 1.2 | lsdcvs_1 | schematic | yes | 0.0 | 0.0001 / 0.0030 | 0.0116 | 324 | yes |
| tt -40C 1.8 | 1.2 | lsdcvs_1 | extracted | yes | 0.0 | 0.0001 / 0.0030 | 0.0116 | 471 | yes |
| tt -40C 1.8 | 1.2 | lsdcvs_2 | schematic | yes | 0.0 | 0.0002 / 0.0060 | 0.0139 | 403 | yes |
| tt -40C 1.8 | 1.2 | lsdcvs_2 | extracted | yes | 0.0 | 0.0001 / 0.0059 | 0.0139 | 561 | yes |
| tt -40C 1.8 | 0.9 | lsdcvs_1 | schematic | yes | 0.0 | 0.0001 / 0.0030 | 0.0116 | 1624 | yes |
| tt -40C 1.8 | 0.9 | lsdcvs_1 | extracted | yes | 0.0 | 0.0000 / 0.0029 | 0.0116 | 2070 | yes |
| tt -40C 1.8 | 0.9 | lsdcvs_2 | schematic | yes | 0.0 | 0.0001 / 0.0060 | 0.0139 | 1757 | yes |
| tt -40C 1.8 | 0.9 | lsdcvs_2 | extracted | yes | 0.0 | 0.0000 / 0.0059 | 0.0139 | 2216 | yes |
| ss -40C 1.62 | 1.08 | lsdcvs_1 | schematic | yes | 0.0 | 0.0001 / 0.0008 | 0.0013 | 633 | yes |
| ss -40C 1.62 | 1.08 | lsdcvs_1 | extracted | yes | 0.0 | 0.0000 / 0.0007 | 0.0013 | 827 | yes |
| ss -40C 1.62 | 1.08 | lsdcvs_2 | schematic | yes | 0.0 | 0.0001 / 0.0015 | 0.0016 | 694 | yes |
| ss -40C 1.62 | 1.08 | lsdcvs_2 | extracted | yes | 0.0 | 0.0000 / 0.0015 | 0.0016 | 987 | yes |
| ss -40C 1.62 | 0.81 | lsdcvs_1 | schematic | yes | 0.0 | 0.0001 / 0.0008 | 0.0013 | 18396 | yes |
| ss -40C 1.62 | 0.81 | lsdcvs_1 | extracted | yes | 0.0 | 0.0000 / 0.0007 | 0.0013 | 23608 | yes |
| ss -40C 1.62 | 0.81 | lsdcvs_2 | schematic | yes | 0.0 | 0.0001 / 0.0015 | 0.0016 | 19274 | yes |
| ss -40C 1.62 | 0.81 | lsdcvs_2 | extracted | yes | 0.0 | 0.0000 / 0.0014 | 0.0016 | 24509 | yes |
| ff -40C 1.98 | 1.32 | lsdcvs_1 | schematic | yes | 0.0 | 0.0025 / 0.0105 | 0.3320 | 226 | yes |
| ff -40C 1.98 | 1.32 | lsdcvs_1 | extracted | yes | 0.0 | 0.0024 / 0.0104 | 0.3320 | 322 | yes |
| ff -40C 1.98 | 1.32 | lsdcvs_2 | schematic | yes | 0.0 | 0.0025 / 0.0208 | 0.4251 | 279 | yes |
| ff -40C 1.98 | 1.32 | lsdcvs_2 | extracted | yes | 0.0 | 0.0025 / 0.0207 | 0.4251 | 382 | yes |
| ff -40C 1.98 | 0.99 | lsdcvs_1 | schematic | yes | 0.0 | 0.0003 / 0.0104 | 0.3320 | 465 | yes |
| ff -40C 1.98 | 0.99 | lsdcvs_1 | extracted | yes | 0.0 | 0.0002 / 0.0103 | 0.3320 | 589 | yes |
| ff -40C 1.98 | 0.99 | lsdcvs_2 | schematic | yes | 0.0 | 0.0003 / 0.0207 | 0.4251 | 519 | yes |
| ff -40C 1.98 | 0.99 | lsdcvs_2 | extracted | yes | 0.0 | 0.0003 / 0.0207 | 0.4251 | 654 | yes |
| ff 125C 1.98 | 1.32 | lsdcvs_1 | schematic | yes | 0.0 | 82.5842 / 1.8738 | 1066.5600 | 254 | yes |
| ff 125C 1.98 | 1.32 | lsdcvs_1 | extracted | yes | 0.0 | 82.5778 / 1.9056 | 1066.5600 | 350 | yes |
| ff 125C 1.98 | 1.32 | lsdcvs_2 | schematic | yes | 0.0 | 82.6973 / 3.4944 | 1374.6600 | 303 | yes |
| ff 125C 1.98 | 1.32 | lsdcvs_2 | extracted | yes | 0.0 | 82.6963 / 3.5307 | 1374.6600 | 406 | yes |
| ff 125C 1.98 | 0.99 | lsdcvs_1 | schematic | yes | 0.0 | 23.1265 / 1.8777 | 1066.5600 | 345 | yes |
| ff 125C 1.98 | 0.99 | lsdcvs_1 | extracted | yes | 0.0 | 23.1546 / 1.9095 | 1066.5600 | 482 | yes |
| ff 125C 1.98 | 0.99 | lsdcvs_2 | schematic | yes | 0.0 | 23.2397 / 3.4983 | 1374.6600 | 396 | yes |
| ff 125C 1.98 | 0.99 | lsdcvs_2 | extracted | yes | 0.0 | 23.2732 / 3.5346 | 1374.6600 | 539 | yes |
| sf 27C 1.8 | 1.2 | lsdcvs_1 | schematic | yes | 0.0 | 5.4434 / 0.0038 | 8.4572 | 339 | yes |
| sf 27C 1.8 | 1.2 | lsdcvs_1 | extracted | yes | 0.0 | 5.4431 / 0.0038 | 8.4572 | 478 | yes |
| sf 27C 1.8 | 1.2 | lsdcvs_2 | schematic | yes | 0.0 | 5.4434 / 0.0073 | 10.1725 | 404 | yes |
| sf 27C 1.8 | 1.2 | lsdcvs_2 | extracted | yes | 0.0 | 5.4431 / 0.0072 | 10.1725 | 553 | yes |
| sf 27C 1.8 | 0.9 | lsdcvs_1 | schematic | yes | 0.0 | 1.0826 / 0.0038 | 8.4572 | 703 | yes |
| sf 27C 1.8 | 0.9 | lsdcvs_1 | extracted | yes | 0.0 | 1.0826 / 0.0038 | 8.4572 | 990 | yes |
| sf 27C 1.8 | 0.9 | lsdcvs_2 | schematic | yes | 0.0 | 1.0827 / 0.0073 | 10.1725 | 770 | yes |
| sf 27C 1.8 | 0.9 | lsdcvs_2 | extracted | yes | 0.0 | 1.0826 / 0.0072 | 10.1725 | 1067 | yes |
| fs 27C 1.8 | 1.2 | lsdcvs_1 | schematic | yes | 0.0 | 0.0042 / 0.0055 | 0.1954 | 342 | yes |
| fs 27C 1.8 | 1.2 | lsdcvs_1 | extracted | yes | 0.0 | 0.0042 / 0.0055 | 0.1954 | 494 | yes |
| fs 27C 1.8 | 1.2 | lsdcvs_2 | schematic | yes | 0.0 | 0.0061 / 0.0084 | 0.2511 | 424 | yes |
| fs 27C 1.8 | 1.2 | lsdcvs_2 | extracted | yes | 0.0 | 0.0060 / 0.0084 | 0.2511 | 585 | yes |
| fs 27C 1.8 | 0.9 | lsdcvs_1 | schematic | yes | 0.0 | 0.0040 / 0.0054 | 0.1954 | 956 | yes |
| fs 27C 1.8 | 0.9 | lsdcvs_1 | extracted | yes | 0.0 | 0.0039 / 0.0053 | 0.1954 | 1209 | yes |
| fs 27C 1.8 | 0.9 | lsdcvs_2 | schematic | yes | 0.0 | 0.0058 / 0.0083 | 0.2511 | 1041 | yes |
| fs 27C 1.8 | 0.9 | lsdcvs_2 | extracted | yes | 0.0 | 0.0057 / 0.0082 | 0.2511 | 1308 | yes |

<!-- accept:end -->
