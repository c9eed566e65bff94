# alder_sc__lsdcvs_1

Level converter VDDL->VDDH, DCVS (Kulkarni & Sylvester Fig. 2a), X = A, drive 1.

- Size: 6.24 x 3.33 um (13 sites of 0.48 um), area 20.7792 um^2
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

Input capacitance: A 5.88 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 161.0 | 995.8 | 42.2 | 64.0 |
| A -> X | combinational | 0.122 | 4.07 | 191.6 | 1033.8 | 70.1 | 85.9 |
| A -> X | combinational | 0.122 | 33.10 | 385.2 | 1183.1 | 333.9 | 192.9 |

Leakage (nW): cell 0.2902; !A: 0.575, A: 0.005365.

### ss_125C_1v62_lv1v08

Input capacitance: A 5.80 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 233.6 | 1511.7 | 60.7 | 92.3 |
| A -> X | combinational | 0.122 | 4.07 | 277.0 | 1566.2 | 97.2 | 124.4 |
| A -> X | combinational | 0.122 | 33.10 | 520.4 | 1785.2 | 413.2 | 286.2 |

Leakage (nW): cell 4.553; !A: 8.83, A: 0.2763.

