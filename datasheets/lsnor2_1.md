# alder_sc__lsnor2_1

Level-converting NOR2, inputs at VDDL, X = !(A|B) at VDDH.

- Size: 12.00 x 3.33 um (25 sites of 0.48 um), area 39.9600 um^2
- Layout generator: magic (source: cells/lsnor2_1/)
- Supplies: VPWR, VGND, VPB, VNB, VDDL

| pin | direction | function |
|---|---|---|
| A | input | - |
| B | input | - |
| X | output | !(A\|B) |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMNIA | AB A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIA | AB A VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.7 | 0.5 |
| XMNIB | BB B VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIB | BB B VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.7 | 0.5 |
| XMN3A_0 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN3A_1 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN3B_0 | P B VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN3B_1 | P B VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN5A_0 | Q AB S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5A_1 | Q AB S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5A_2 | Q AB S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5A_3 | Q AB S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5B_0 | S1 BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5B_1 | S1 BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5B_2 | S1 BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5B_3 | S1 BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMP4 | P Q VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.6 |
| XMP6 | Q P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.6 |
| XMNO | X Q VGND VNB | sky130_fd_pr__nfet_01v8 | 0.85 | 0.15 |
| XMPO | X Q VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Level converter

- Works from VDDL 0.81-1.32 V into VPWR 1.62-1.98 V (Liberty input_voltage_range / output_voltage_range): full VPWR swing and static current under a same-size inverter's leakage at every characterization corner.
- Beside the kit's lpflow_lsbuf_lh_isowell_4 level shifter (both extracted) in one bench: reports/converters.md (`make bench-converters`).
- Devices not at the default threshold (pfets hvt), with the measured reason: PIA lvt: delay-critical: as hvt A->X rise (input fall): no output switch (as drawn 429.9 ps), schematic, tt 27C / 1.8 V / VDDL 1.2 V, 10 fF (bench/pfet_vt.py); PIB lvt: delay-critical: as hvt B->X rise (input fall): no output switch (as drawn 491.2 ps), schematic, tt 27C / 1.8 V / VDDL 1.2 V, 10 fF (bench/pfet_vt.py); PO svt: delay-critical: as hvt B->X rise (input fall) 491.2 -> 524.4 ps (+6.8 %), schematic, tt 27C / 1.8 V / VDDL 1.2 V, 10 fF (bench/pfet_vt.py).
- Targets not met (reports/unmet.md):
  - conv-speed-lsnor2_1-tt0v9: both edges < 1 ns at tt/0.9: worst edge 2.2-2.4 ns (range given for lsnand2_1 and lsnor2_1 together) (lsnor2_1 extracted R+C, issue-12 chain bench)
  - conv-speed-lsnor2_1-ss125-0v81: both edges < 1 ns at ss 125C/0.81: worst edge 3.4-3.8 ns (range given for lsnand2_1 and lsnor2_1 together) (lsnor2_1 extracted R+C, issue-12 chain bench)

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 6.36 fF, B 6.53 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 562.9 | 818.8 | 52.5 | 82.1 |
| A -> X | combinational | 0.122 | 9.75 | 643.7 | 908.3 | 131.3 | 133.5 |
| A -> X | combinational | 0.122 | 190.00 | 1779.2 | 1515.8 | 1776.8 | 720.0 |
| B -> X | combinational | 0.122 | 0.50 | 604.4 | 1347.9 | 53.5 | 95.0 |
| B -> X | combinational | 0.122 | 9.75 | 688.6 | 1442.4 | 134.1 | 146.0 |
| B -> X | combinational | 0.122 | 190.00 | 1828.5 | 2066.2 | 1777.1 | 730.6 |

Leakage (nW): cell 0.4359; !A&!B: 0.004006, !A&B: 0.5793, A&!B: 0.58, A&B: 0.5801.

### ss_125C_1v62_lv1v08

Input capacitance: A 6.28 fF, B 6.45 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 846.6 | 1286.0 | 76.9 | 118.0 |
| A -> X | combinational | 0.122 | 9.75 | 957.4 | 1415.6 | 173.9 | 195.9 |
| A -> X | combinational | 0.122 | 190.00 | 2330.4 | 2316.8 | 2131.1 | 1080.0 |
| B -> X | combinational | 0.122 | 0.50 | 927.5 | 2049.7 | 77.7 | 133.2 |
| B -> X | combinational | 0.122 | 9.75 | 1043.6 | 2186.4 | 178.8 | 213.2 |
| B -> X | combinational | 0.122 | 190.00 | 2437.6 | 3115.2 | 2131.5 | 1099.7 |

Leakage (nW): cell 6.89; !A&!B: 0.1796, !A&B: 9.144, A&!B: 9.103, A&B: 9.134.

