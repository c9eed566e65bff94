# alder_sc__buf_4

Buffer, drive 4.

- Size: 3.36 x 3.33 um (7 sites of 0.48 um), area 11.1888 um^2
- Layout generator: magic (source: cells/buf_4/)
- Supplies: VPWR, VGND, VPB, VNB

| pin | direction | function |
|---|---|---|
| A | input | - |
| X | output | A |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMN00 | XB A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP00 | XB A VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |
| XMN10 | X XB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP10 | X XB VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |
| XMN11 | X XB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP11 | X XB VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |
| XMN12 | X XB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP12 | X XB VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |
| XMN13 | X XB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP13 | X XB VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 2.66 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 110.0 | 139.7 | 26.2 | 25.5 |
| A -> X | combinational | 0.122 | 19.25 | 148.2 | 173.9 | 63.7 | 48.6 |
| A -> X | combinational | 0.122 | 741.00 | 1274.3 | 832.9 | 1758.9 | 907.5 |

Leakage (nW): cell 1.432; !A: 2.291, A: 0.5735.

### ss_125C_1v62_lv1v08

Input capacitance: A 2.65 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 143.9 | 169.6 | 34.9 | 34.2 |
| A -> X | combinational | 0.122 | 19.25 | 192.1 | 216.3 | 81.2 | 68.6 |
| A -> X | combinational | 0.122 | 741.00 | 1533.2 | 1194.2 | 2100.7 | 1367.0 |

Leakage (nW): cell 21.9; !A: 34.98, A: 8.83.

