# alder_sc__lsdcvs_1

Level converter VDDL->VDDH, DCVS v2 (Kulkarni & Sylvester Fig. 2a, contention-limited pull-ups), X = A, drive 1.

- Size: 5.28 x 3.33 um (11 sites of 0.48 um), area 17.5824 um^2
- Layout generator: magic (source: cells/lsdcvs_1/)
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
| XMPO_0 | X P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMPO_1 | X P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Level converter

- Works from VDDL 0.81-1.32 V into VPWR 1.62-1.98 V (Liberty input_voltage_range / output_voltage_range): full VPWR swing and static current under a same-size inverter's leakage at every characterization corner.
- Beside the kit's lpflow_lsbuf_lh_isowell_4 level shifter (both extracted) in one bench: reports/converters.md (`make bench-converters`).
- Devices not at the default threshold (pfets hvt), with the measured reason: PIA lvt: VDDL-sourced pfet with its body on VDDH (0.6-0.9 V reverse bias); W 1.1 schematic, issue-12 bench: as hvt L 0.15 no output switch in 20 ns at tt/0.9 and at ss -40C/0.81 (ideal input), 5.18 ns at ss 125C/0.81; as svt L 0.15 1.14 ns at tt/0.9 and no switch at ss -40C/0.81; as lvt 0.43 / 1.15 ns. L 0.38 (not 0.35) keeps its off-leakage at sf 27C/1.2 at 5.4 nA, under the 8.5 nA inverter reference (design/dcvs_v2/FINDINGS.md); N3 lvt: gate at VDDL: as svt L 0.15 tpLH 1.14 vs 0.94 ns at tt/0.9, 1.41 vs 1.03 ns at ss 125C/0.81, 2.01 vs 0.64 ns at ss -40C/0.81 (schematic, with N5); N5 lvt: gate at VDDL (AB): measured with N3 (see N3).
- Targets not met (reports/unmet.md):
  - conv-speed-lsdcvs_1-tt0v9: both edges < 1 ns at tt/0.9: 1.22 / 0.686 ns (schematic 0.951 / 0.454); the kit inv_2 feeder's own ramp at 0.9 V sets the rising edge (design/dcvs_v2/FINDINGS.md finding 1) (lsdcvs_1 extracted R+C, converter bench)
  - conv-speed-lsdcvs_1-ss125-0v81: both edges < 1 ns at ss 125C/0.81: 1.37 / 1.12 ns (schematic 1.04 / 0.738) (lsdcvs_1 extracted R+C, converter bench)
  - conv-speed-lsdcvs_1-ssm40-0v81: slow edge <= 2 ns at ss -40C/0.81 with an ideal 50 ps input: 0.974 / 2.28 ns (schematic 0.659 / 1.39); PIA lvt L 0.38 keeps the static current under the inverter reference at sf 27C/1.2 (L 0.35: 1.92 ns but 11.9 nA vs 8.46 nA) (lsdcvs_1 extracted R+C, converter bench)

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 6.44 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 164.3 | 367.6 | 36.0 | 39.7 |
| A -> X | combinational | 0.122 | 11.94 | 232.1 | 428.8 | 107.3 | 78.8 |
| A -> X | combinational | 0.122 | 285.00 | 1593.7 | 1103.5 | 2080.1 | 922.0 |

Leakage (nW): cell 0.0272; !A: 0.006076, A: 0.04831.

### ss_125C_1v62_lv1v08

Input capacitance: A 6.43 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 232.5 | 530.2 | 49.8 | 52.2 |
| A -> X | combinational | 0.122 | 11.94 | 326.8 | 618.4 | 143.5 | 115.1 |
| A -> X | combinational | 0.122 | 285.00 | 2092.6 | 1652.2 | 2673.0 | 1429.5 |

Leakage (nW): cell 0.7996; !A: 0.09371, A: 1.505.

