# alder_sc__buf_2

Buffer, drive 2.

- Size: 2.40 x 3.33 um (5 sites of 0.48 um), area 7.9920 um^2
- Layout generator: magic (source: cells/buf_2/)
- Supplies: VPWR, VGND, VPB, VNB

| pin | direction | function |
|---|---|---|
| A | input | - |
| X | output | A |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMN00 | XB A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP00 | XB A VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.65 | 0.15 |
| XMN10 | X XB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP10 | X XB VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |
| XMN11 | X XB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP11 | X XB VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 1.99 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 103.7 | 127.6 | 26.5 | 22.3 |
| A -> X | combinational | 0.122 | 13.61 | 150.9 | 166.8 | 78.0 | 53.7 |
| A -> X | combinational | 0.122 | 370.50 | 1229.5 | 796.9 | 1704.5 | 879.9 |

Leakage (nW): cell 0.6893; !A: 1.145, A: 0.2334.

### ss_125C_1v62_lv1v08

Input capacitance: A 1.97 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 143.1 | 156.9 | 35.3 | 31.4 |
| A -> X | combinational | 0.122 | 13.61 | 202.8 | 211.7 | 98.0 | 76.5 |
| A -> X | combinational | 0.122 | 370.50 | 1491.7 | 1154.4 | 2044.3 | 1336.1 |

Leakage (nW): cell 11.03; !A: 17.49, A: 4.581.

