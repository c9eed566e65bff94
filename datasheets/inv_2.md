# alder_sc__inv_2

Inverter, drive 2.

- Size: 1.44 x 3.33 um (3 sites of 0.48 um), area 4.7952 um^2
- Layout generator: magic (source: cells/inv_2/)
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

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 5.31 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.122 | 0.50 | 42.6 | 28.6 | 41.0 | 29.4 |
| A -> Y | combinational | 0.122 | 13.61 | 102.5 | 74.8 | 85.1 | 56.1 |
| A -> Y | combinational | 0.122 | 370.50 | 1179.9 | 700.8 | 1703.3 | 876.1 |

Leakage (nW): cell 0.5728; !A: 0.0004779, A: 1.145.

### ss_125C_1v62_lv1v08

Input capacitance: A 5.28 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.122 | 0.50 | 47.0 | 45.5 | 45.2 | 33.9 |
| A -> Y | combinational | 0.122 | 13.61 | 113.0 | 99.7 | 97.5 | 67.9 |
| A -> Y | combinational | 0.122 | 370.50 | 1400.6 | 1034.4 | 2042.0 | 1331.4 |

Leakage (nW): cell 8.757; !A: 0.03914, A: 17.47.

