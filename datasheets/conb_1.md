# alder_sc__conb_1

Constant tie cell: HI and LO outputs.

- Size: 1.44 x 3.33 um (3 sites of 0.48 um), area 4.7952 um^2
- Layout generator: magic (source: cells/conb_1/)
- Supplies: VPWR, VGND, VPB, VNB

| pin | direction | function |
|---|---|---|
| HI | output | 1 |
| LO | output | 0 |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMN0 | LO HI VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0 | HI LO VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Leakage (nW): cell 2.888e-08.

### ss_125C_1v62_lv1v08

Leakage (nW): cell 5.129e-08.

