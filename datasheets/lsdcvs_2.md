# alder_sc__lsdcvs_2

Level converter VDDL->VDDH, DCVS (Fig. 2a), X = A, drive 2.

- Size: 6.72 x 3.33 um (14 sites of 0.48 um), area 22.3776 um^2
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
| XMPIA | AB A VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.7 | 0.6 |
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

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 5.89 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 171.6 | 1119.7 | 37.0 | 79.5 |
| A -> X | combinational | 0.122 | 4.07 | 193.3 | 1151.6 | 52.7 | 97.4 |
| A -> X | combinational | 0.122 | 33.10 | 302.5 | 1285.8 | 184.1 | 183.7 |

Leakage (nW): cell 0.5765; !A: 1.148, A: 0.005483.

### ss_125C_1v62_lv1v08

Input capacitance: A 5.83 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 255.3 | 1699.2 | 58.0 | 110.5 |
| A -> X | combinational | 0.122 | 4.07 | 287.5 | 1744.8 | 80.7 | 137.6 |
| A -> X | combinational | 0.122 | 33.10 | 434.9 | 1938.6 | 236.6 | 269.8 |

Leakage (nW): cell 8.918; !A: 17.55, A: 0.2844.

