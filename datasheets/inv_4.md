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

Middle point of each NLDM table (ps); leakage in nW. Full tables in lib/alder_sc__<corner>.lib.

| corner | arc | type | rise | fall | rise constr. | fall constr. | leakage |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80_lv1v20 | A | capacitance | 9.896 fF | | | | |
| tt_027C_1v80_lv1v20 | A -> Y | combinational | 55.6 | 39.4 | - | - | 1.146 |
| ss_125C_1v62_lv1v08 | A | capacitance | 9.589 fF | | | | |
| ss_125C_1v62_lv1v08 | A -> Y | combinational | 60.6 | 57.6 | - | - | 17.51 |
