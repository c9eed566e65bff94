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

Middle point of each NLDM table (ps); leakage in nW. Full tables in lib/alder_sc__<corner>.lib.

| corner | arc | type | rise | fall | rise constr. | fall constr. | leakage |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80_lv1v20 | A | capacitance | 5.105 fF | | | | |
| tt_027C_1v80_lv1v20 | A -> Y | combinational | 65.1 | 46.1 | - | - | 0.5728 |
| ss_125C_1v62_lv1v08 | A | capacitance | 4.948 fF | | | | |
| ss_125C_1v62_lv1v08 | A -> Y | combinational | 71.9 | 66.1 | - | - | 8.757 |
