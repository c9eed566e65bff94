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

Input capacitance: A 5.24 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 171.7 | 914.2 | 37.1 | 78.7 |
| A -> X | combinational | 0.122 | 4.07 | 193.4 | 946.1 | 52.8 | 96.6 |
| A -> X | combinational | 0.122 | 33.10 | 302.9 | 1080.1 | 184.4 | 184.0 |

Leakage (nW): cell 0.6101; !A: 1.148, A: 0.07259.

### ss_125C_1v62_lv1v08

Input capacitance: A 5.16 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 255.4 | 1377.3 | 58.0 | 110.2 |
| A -> X | combinational | 0.122 | 4.07 | 287.8 | 1422.7 | 80.8 | 138.1 |
| A -> X | combinational | 0.122 | 33.10 | 435.6 | 1616.6 | 237.3 | 269.6 |

Leakage (nW): cell 9.543; !A: 17.55, A: 1.533.

