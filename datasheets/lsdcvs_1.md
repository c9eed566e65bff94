# alder_sc__lsdcvs_1

Level converter VDDL->VDDH, DCVS (Kulkarni & Sylvester Fig. 2a), X = A, drive 1.

- Size: 5.76 x 3.33 um (12 sites of 0.48 um), area 19.1808 um^2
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
| XMPIA | AB A VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.7 | 0.6 |
| XMN3_0 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN3_1 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN5_0 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.8 | 0.35 |
| XMN5_1 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.8 | 0.35 |
| XMN5_2 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.8 | 0.35 |
| XMP4 | P Q VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.6 |
| XMP6 | Q P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.6 |
| XMNO | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.85 | 0.15 |
| XMPO | X P VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 5.23 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 161.0 | 790.4 | 42.3 | 64.9 |
| A -> X | combinational | 0.122 | 4.07 | 191.7 | 828.5 | 70.2 | 85.8 |
| A -> X | combinational | 0.122 | 33.10 | 385.6 | 977.3 | 334.0 | 192.5 |

Leakage (nW): cell 0.3237; !A: 0.575, A: 0.07247.

### ss_125C_1v62_lv1v08

Input capacitance: A 5.14 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 233.8 | 1189.4 | 60.7 | 91.5 |
| A -> X | combinational | 0.122 | 4.07 | 277.2 | 1243.5 | 97.3 | 124.2 |
| A -> X | combinational | 0.122 | 33.10 | 521.0 | 1462.5 | 413.5 | 286.0 |

Leakage (nW): cell 5.178; !A: 8.83, A: 1.525.

