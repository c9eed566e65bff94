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

Middle point of each NLDM table (ps); leakage in nW. Full tables in lib/alder_sc__<corner>.lib.

| corner | arc | type | rise | fall | rise constr. | fall constr. | leakage |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80_lv1v20 | A | capacitance | 1.805 fF | | | | |
| tt_027C_1v80_lv1v20 | A -> X | combinational | 119.0 | 141.1 | - | - | 0.6894 |
| ss_125C_1v62_lv1v08 | A | capacitance | 1.781 fF | | | | |
| ss_125C_1v62_lv1v08 | A -> X | combinational | 162.8 | 175.4 | - | - | 11.03 |
