# alder_sc__inv_1

Inverter, drive 1.

- Size: 1.44 x 3.33 um (3 sites of 0.48 um), area 4.7952 um^2
- Layout generator: magic (source: cells/inv_1/)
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

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 2.77 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.122 | 0.50 | 52.5 | 36.0 | 47.9 | 33.1 |
| A -> Y | combinational | 0.122 | 9.63 | 121.2 | 88.8 | 108.9 | 65.7 |
| A -> Y | combinational | 0.122 | 185.30 | 1171.2 | 699.2 | 1672.8 | 866.3 |

Leakage (nW): cell 0.2864; !A: 0.0002398, A: 0.5726.

### ss_125C_1v62_lv1v08

Input capacitance: A 2.75 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.122 | 0.50 | 58.2 | 55.2 | 53.4 | 37.8 |
| A -> Y | combinational | 0.122 | 9.63 | 136.3 | 117.0 | 127.8 | 87.0 |
| A -> Y | combinational | 0.122 | 185.30 | 1393.7 | 1034.0 | 2012.1 | 1322.1 |

Leakage (nW): cell 4.39; !A: 0.02891, A: 8.752.

