# alder_sc__lsdcvs_2

Level converter VDDL->VDDH, DCVS (Fig. 2a), X = A, drive 2.

- Size: 6.24 x 3.33 um (13 sites of 0.48 um), area 20.7792 um^2
- Layout generator: magic (source: cells/lsdcvs_2/)
- Supplies: VPWR, VGND, VPB, VNB, VDDL

| pin | direction | function |
|---|---|---|
| A | input | - |
| X | output | A |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMNIA | AB A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIA | AB A VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.7 | 0.35 |
| XMN3_0 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN3_1 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN5_0 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.8 | 0.35 |
| XMN5_1 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.8 | 0.35 |
| XMN5_2 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.8 | 0.35 |
| XMP4 | P Q VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.6 |
| XMP6 | Q P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.6 |
| XMNO_0 | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMNO_1 | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMPO_0 | X P VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |
| XMPO_1 | X P VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

Middle point of each NLDM table (ps); leakage in nW. Full tables in lib/alder_sc__<corner>.lib.

| corner | arc | type | rise | fall | rise constr. | fall constr. | leakage |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80_lv1v20 | A | capacitance | 5.245 fF | | | | |
| tt_027C_1v80_lv1v20 | A -> X | combinational | 193.4 | 946.1 | - | - | 0.6101 |
| ss_125C_1v62_lv1v08 | A | capacitance | 5.164 fF | | | | |
| ss_125C_1v62_lv1v08 | A -> X | combinational | 287.8 | 1422.7 | - | - | 9.543 |
