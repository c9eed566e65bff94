# alder_sc__lsdcvs_2

Level converter VDDL->VDDH, DCVS v2 (Kulkarni & Sylvester Fig. 2a, contention-limited pull-ups), X = A, drive 2.

- Size: 6.24 x 3.33 um (13 sites of 0.48 um), area 20.7792 um^2
- Layout generator: magic (source: cells/lsdcvs_2/)
- Supplies: VPWR, VGND, VPB, VNB, VDDL

| pin | direction | function |
|---|---|---|
| A | input | - |
| X | output | A |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMNIA | AB A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIA | AB A VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 1.15 | 0.38 |
| XMN3 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.7 | 0.25 |
| XMN5 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.7 | 0.25 |
| XMP4 | N4 Q VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMP4S | P A N4 VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMP6 | N6 P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 |
| XMP6S | Q AB N6 VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 |
| XMNO_0 | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.5 | 0.15 |
| XMNO_1 | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.5 | 0.15 |
| XMNO_2 | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.5 | 0.15 |
| XMNO_3 | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.5 | 0.15 |
| XMPO_0 | X P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMPO_1 | X P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMPO_2 | X P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMPO_3 | X P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Level converter

- Works from VDDL 0.81-1.32 V into VPWR 1.62-1.98 V (Liberty input_voltage_range / output_voltage_range): full VPWR swing and static current under a same-size inverter's leakage at every characterization corner.
- Beside the kit's lpflow_lsbuf_lh_isowell_4 level shifter (both extracted) in one bench: reports/converters.md (`make bench-converters`).
- Devices not at the default threshold (pfets hvt), with the measured reason: PIA lvt: VDDL-sourced pfet with its body on VDDH (0.6-0.9 V reverse bias); W 1.1 schematic, issue-12 bench: as hvt L 0.15 no output switch in 20 ns at tt/0.9 and at ss -40C/0.81 (ideal input), 5.18 ns at ss 125C/0.81; as svt L 0.15 1.14 ns at tt/0.9 and no switch at ss -40C/0.81; as lvt 0.43 / 1.15 ns. L 0.38 (not 0.35) keeps its off-leakage at sf 27C/1.2 at 5.4 nA, under the 8.5 nA inverter reference (design/dcvs_v2/FINDINGS.md); N3 lvt: gate at VDDL: as svt L 0.15 tpLH 1.14 vs 0.94 ns at tt/0.9, 1.41 vs 1.03 ns at ss 125C/0.81, 2.01 vs 0.64 ns at ss -40C/0.81 (schematic, with N5); N5 lvt: gate at VDDL (AB): measured with N3 (see N3).
- Targets not met (reports/unmet.md):
  - conv-speed-lsdcvs_2-tt1v2: worst edge <= 0.45 ns at tt/1.2: 0.295 / 0.473 ns (schematic 0.226 / 0.336): its doubled output stage loads P (lsdcvs_2 extracted R+C, converter bench)
  - conv-speed-lsdcvs_2-tt0v9: both edges < 1 ns at tt/0.9: 1.29 / 0.738 ns (lsdcvs_2 extracted R+C, converter bench)
  - conv-speed-lsdcvs_2-ss125-0v81: both edges < 1 ns at ss 125C/0.81: 1.51 / 1.19 ns (lsdcvs_2 extracted R+C, converter bench)
  - conv-speed-lsdcvs_2-ssm40-0v81: slow edge <= 2 ns at ss -40C/0.81 with an ideal 50 ps input: 1.22 / 2.40 ns (lsdcvs_2 extracted R+C, converter bench)

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 6.44 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 201.4 | 440.1 | 43.1 | 49.7 |
| A -> X | combinational | 0.122 | 16.88 | 261.1 | 499.9 | 93.9 | 86.7 |
| A -> X | combinational | 0.122 | 570.00 | 1684.1 | 1238.4 | 2152.1 | 976.7 |

Leakage (nW): cell 0.02997; !A: 0.01136, A: 0.04857.

### ss_125C_1v62_lv1v08

Input capacitance: A 6.43 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 293.7 | 631.6 | 60.7 | 67.6 |
| A -> X | combinational | 0.122 | 16.88 | 379.1 | 717.3 | 130.3 | 122.6 |
| A -> X | combinational | 0.122 | 570.00 | 2220.1 | 1832.2 | 2750.8 | 1489.7 |

Leakage (nW): cell 0.8166; !A: 0.1113, A: 1.522.

