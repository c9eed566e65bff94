# alder_sc__lsnand2_1

Level-converting NAND2 (Fig. 8c/9), inputs at VDDL, X = !(A&B) at VDDH.

- Size: 10.08 x 3.33 um (21 sites of 0.48 um), area 33.5664 um^2
- Layout generator: magic (source: cells/lsnand2_1/)
- Supplies: VPWR, VGND, VPB, VNB, VDDL

| pin | direction | function |
|---|---|---|
| A | input | - |
| B | input | - |
| X | output | !(A&B) |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMNIA | AB A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIA | AB A VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.5 |
| XMNIB | BB B VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIB | BB B VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.5 |
| XMN3A_0 | P A S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.62 | 0.35 |
| XMN3A_1 | P A S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.62 | 0.35 |
| XMN3B_0 | S1 B VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.62 | 0.35 |
| XMN3B_1 | S1 B VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.62 | 0.35 |
| XMN5A_0 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.6 | 0.35 |
| XMN5A_1 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.6 | 0.35 |
| XMN5A_2 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.6 | 0.35 |
| XMN5B_0 | Q BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.6 | 0.35 |
| XMN5B_1 | Q BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.6 | 0.35 |
| XMN5B_2 | Q BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.6 | 0.35 |
| XMP4 | P Q VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.8 |
| XMP6 | Q P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.8 |
| XMNO | X Q VGND VNB | sky130_fd_pr__nfet_01v8 | 0.85 | 0.15 |
| XMPO | X Q VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Level converter

- Works from VDDL 0.81-1.32 V into VPWR 1.62-1.98 V (Liberty input_voltage_range / output_voltage_range): full VPWR swing and static current under a same-size inverter's leakage at every characterization corner.
- Beside the kit's lpflow_lsbuf_lh_isowell_4 level shifter (both extracted) in one bench: reports/converters.md (`make bench-converters`).
- Devices not at the default threshold (pfets hvt), with the measured reason: PIA lvt: delay-critical: as hvt A->X rise (input fall): no output switch (as drawn 449.9 ps), schematic, tt 27C / 1.8 V / VDDL 1.2 V, 10 fF (bench/pfet_vt.py); PIB lvt: delay-critical: as hvt B->X rise (input fall): no output switch (as drawn 442.6 ps), schematic, tt 27C / 1.8 V / VDDL 1.2 V, 10 fF (bench/pfet_vt.py); PO svt: delay-critical: as hvt A->X rise (input fall) 449.9 -> 480.8 ps (+6.9 %), schematic, tt 27C / 1.8 V / VDDL 1.2 V, 10 fF (bench/pfet_vt.py).
- Targets not met (reports/unmet.md):
  - conv-speed-lsnand2_1-tt1v2: both edges < 1 ns at every tt and ss point (2 ns period): worst edge 1.22 ns (lsnand2_1 extracted R+C, issue-12 chain bench)
  - conv-speed-lsnand2_1-tt0v9: both edges < 1 ns at tt/0.9: worst edge 2.2-2.4 ns (range given for lsnand2_1 and lsnor2_1 together) (lsnand2_1 extracted R+C, issue-12 chain bench)
  - conv-speed-lsnand2_1-ss125-0v81: both edges < 1 ns at ss 125C/0.81: worst edge 3.4-3.8 ns (range given for lsnand2_1 and lsnor2_1 together) (lsnand2_1 extracted R+C, issue-12 chain bench)

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 6.81 fF, B 6.82 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 632.0 | 1037.3 | 56.2 | 107.8 |
| A -> X | combinational | 0.122 | 9.75 | 714.0 | 1147.9 | 130.8 | 169.9 |
| A -> X | combinational | 0.122 | 190.00 | 1848.0 | 1859.2 | 1775.9 | 809.5 |
| B -> X | combinational | 0.122 | 0.50 | 626.3 | 1073.2 | 53.5 | 107.8 |
| B -> X | combinational | 0.122 | 9.75 | 706.9 | 1183.7 | 128.6 | 169.9 |
| B -> X | combinational | 0.122 | 190.00 | 1840.1 | 1895.2 | 1777.9 | 809.5 |

Leakage (nW): cell 0.1477; !A&!B: 0.002158, !A&B: 0.004175, A&!B: 0.003867, A&B: 0.5804.

### ss_125C_1v62_lv1v08

Input capacitance: A 6.70 fF, B 6.72 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 1032.9 | 1627.5 | 81.1 | 156.9 |
| A -> X | combinational | 0.122 | 9.75 | 1148.3 | 1787.5 | 176.8 | 251.0 |
| A -> X | combinational | 0.122 | 190.00 | 2519.7 | 2837.4 | 2130.6 | 1199.3 |
| B -> X | combinational | 0.122 | 0.50 | 1023.3 | 1686.3 | 79.8 | 156.8 |
| B -> X | combinational | 0.122 | 9.75 | 1135.7 | 1846.3 | 171.8 | 250.9 |
| B -> X | combinational | 0.122 | 190.00 | 2505.0 | 2896.4 | 2135.1 | 1199.3 |

Leakage (nW): cell 2.372; !A&!B: 0.1108, !A&B: 0.1608, A&!B: 0.1707, A&B: 9.046.

