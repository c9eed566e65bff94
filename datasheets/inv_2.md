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

Input capacitance: A 5.10 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.122 | 0.50 | 42.6 | 28.2 | 41.0 | 29.0 |
| A -> Y | combinational | 0.122 | 4.07 | 65.1 | 46.1 | 54.5 | 36.9 |
| A -> Y | combinational | 0.122 | 33.10 | 161.3 | 113.2 | 164.5 | 90.9 |

Leakage (nW): cell 0.5728; !A: 0.0004773, A: 1.145.

### ss_125C_1v62_lv1v08

Input capacitance: A 4.95 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.122 | 0.50 | 47.0 | 45.5 | 45.2 | 33.9 |
| A -> Y | combinational | 0.122 | 4.07 | 71.9 | 66.1 | 61.2 | 42.9 |
| A -> Y | combinational | 0.122 | 33.10 | 183.6 | 151.3 | 196.5 | 129.6 |

Leakage (nW): cell 8.757; !A: 0.03914, A: 17.47.

