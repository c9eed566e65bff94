# alder_sc__inv_4

Inverter, drive 4.

- Size: 2.40 x 3.33 um (5 sites of 0.48 um), area 7.9920 um^2
- Layout generator: magic (source: cells/inv_4/)
- Supplies: VPWR, VGND, VPB, VNB

| pin | direction | function |
|---|---|---|
| A | input | - |
| Y | output | !A |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMN0 | Y A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP0 | Y A VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |
| XMN1 | Y A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP1 | Y A VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |
| XMN2 | Y A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP2 | Y A VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |
| XMN3 | Y A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP3 | Y A VPWR VPB | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 10.40 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.122 | 0.50 | 42.3 | 29.1 | 38.0 | 28.8 |
| A -> Y | combinational | 0.122 | 19.25 | 91.6 | 66.5 | 72.7 | 48.8 |
| A -> Y | combinational | 0.122 | 741.00 | 1216.4 | 717.7 | 1756.8 | 902.1 |

Leakage (nW): cell 1.146; !A: 0.0009329, A: 2.29.

### ss_125C_1v62_lv1v08

Input capacitance: A 10.33 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.122 | 0.50 | 45.8 | 45.2 | 43.5 | 32.3 |
| A -> Y | combinational | 0.122 | 19.25 | 100.7 | 89.6 | 81.9 | 58.0 |
| A -> Y | combinational | 0.122 | 741.00 | 1438.2 | 1053.3 | 2097.2 | 1360.3 |

Leakage (nW): cell 17.51; !A: 0.07827, A: 34.95.

