# alder_sc__lsdcvs_1

Level converter VDDL->VDDH, DCVS v2 (Kulkarni & Sylvester Fig. 2a, contention-limited pull-ups), X = A, drive 1.

- Size: 5.28 x 3.33 um (11 sites of 0.48 um), area 17.5824 um^2
- Layout generator: magic (source: cells/lsdcvs_1/)
- Supplies: VPWR, VGND, VPB, VNB, VDDL

| pin | direction | function |
|---|---|---|
| A | input | - |
| X | output | A |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMNIA | AB A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIA | AB A VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 1.15 | 0.38 |
| XMN3 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.7 | 0.25 |
| XMN5 | Q AB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.7 | 0.25 |
| XMP4 | N4 Q VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMP4S | P A N4 VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMP6 | N6 P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 |
| XMP6S | Q AB N6 VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 |
| XMNO_0 | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.5 | 0.15 |
| XMNO_1 | X P VGND VNB | sky130_fd_pr__nfet_01v8 | 0.5 | 0.15 |
| XMPO_0 | X P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |
| XMPO_1 | X P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.8 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: A 5.41 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 164.3 | 368.0 | 36.0 | 38.1 |
| A -> X | combinational | 0.122 | 4.07 | 189.4 | 392.9 | 55.7 | 52.0 |
| A -> X | combinational | 0.122 | 33.10 | 338.7 | 497.6 | 256.9 | 142.3 |

Leakage (nW): cell 0.02719; !A: 0.006069, A: 0.04832.

### ss_125C_1v62_lv1v08

Input capacitance: A 5.35 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.122 | 0.50 | 232.5 | 530.3 | 49.8 | 52.2 |
| A -> X | combinational | 0.122 | 4.07 | 268.1 | 566.4 | 78.4 | 73.8 |
| A -> X | combinational | 0.122 | 33.10 | 466.1 | 720.5 | 332.9 | 211.2 |

Leakage (nW): cell 0.7996; !A: 0.09371, A: 1.505.

