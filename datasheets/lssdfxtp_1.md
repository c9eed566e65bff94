# alder_sc__lssdfxtp_1

Level-converting scan D flip-flop: D at VDDL swing, SCD/SCE/CLK/Q at VPWR, drive 1.

- Size: 13.44 x 3.33 um (28 sites of 0.48 um), area 44.7552 um^2
- Layout generator: magic (source: cells/lssdfxtp_1/)
- Supplies: VPWR, VGND, VPB, VNB, VDDL

| pin | direction | function |
|---|---|---|
| CLK | input | - |
| D | input | - |
| SCD | input | - |
| SCE | input | - |
| Q | output | IQ |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMN0 | cn CLK VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP0 | cn CLK VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMN1 | cp cn VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP1 | cp cn VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMN2 | DB D VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2 | DB D VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 1.15 | 0.35 |
| XMN3 | X D VGND VNB | sky130_fd_pr__nfet_01v8 | 0.87 | 0.15 |
| XMN4 | Y DB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.87 | 0.15 |
| XMP3 | xu D VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMP4 | X Y xu VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMP5 | yu DB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP6 | Y X yu VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN5 | DH X VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP7 | DH X VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMN6 | sen SCE VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP8 | sen SCE VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN7 | DH sen MI VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP9 | DH SCE MI VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN8 | SCD SCE MI VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP10 | SCD sen MI VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN9 | MI cn M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP11 | MI cp M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN10 | MB M VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP12 | MB M VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.8 | 0.15 |
| XMP13 | cip_M MB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP14 | M cn cip_M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN11 | M cp cin_M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN12 | cin_M MB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN13 | MB cp S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP15 | MB cn S VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMN14 | SB S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP16 | SB S VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP17 | cip_S SB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP18 | S cp cip_S VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN15 | S cn cin_S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN16 | cin_S SB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN17 | Q S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP19 | Q S VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: CLK 1.96 fF, D 7.29 fF, SCD 9.20 fF, SCE 3.73 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 256.7 | 236.9 | 49.1 | 41.6 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 333.8 | 301.4 | 134.7 | 90.1 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1555.2 | 955.3 | 1976.5 | 901.9 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 279 / 419 | 429 / 511 | -120 / -311 | -365 / -476 |
| SCD | 113 / 164 | 83 / 196 | -3 / 52 | -38 / -147 |
| SCE | 89 / 141 | 234 / 306 | -43 / -105 | -76 / -189 |

min pulse width CLK: high 119 / 834 ps, low 249 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 1.043; !CLK&!D&!SCD&!SCE: 1.078, !CLK&!D&!SCD&SCE: 1.105, !CLK&!D&SCD&!SCE: 1.076, !CLK&!D&SCD&SCE: 0.9147, !CLK&D&!SCD&!SCE: 0.9961, !CLK&D&!SCD&SCE: 1.21, !CLK&D&SCD&!SCE: 0.9698, !CLK&D&SCD&SCE: 0.996, CLK&!D&!SCD&!SCE: 1.096, CLK&!D&!SCD&SCE: 1.122, CLK&!D&SCD&!SCE: 1.094, CLK&!D&SCD&SCE: 0.8969, CLK&D&!SCD&!SCE: 0.9783, CLK&D&!SCD&SCE: 1.227, CLK&D&SCD&!SCE: 0.9521, CLK&D&SCD&SCE: 0.9782.

### ss_125C_1v62_lv1v08

Input capacitance: CLK 1.94 fF, D 7.21 fF, SCD 9.52 fF, SCE 3.69 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 362.1 | 335.0 | 65.8 | 56.5 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 462.9 | 424.6 | 169.8 | 128.4 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1901.1 | 1392.2 | 2326.2 | 1362.5 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 465 / 563 | 678 / 712 | -198 / -368 | -561 / -633 |
| SCD | 205 / 197 | 137 / 211 | -11 / 29 | -57 / -117 |
| SCE | 148 / 202 | 371 / 370 | -67 / -132 | -108 / -172 |

min pulse width CLK: high 185 / 834 ps, low 380 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 19.35; !CLK&!D&!SCD&!SCE: 19.31, !CLK&!D&!SCD&SCE: 20, !CLK&!D&SCD&!SCE: 19.3, !CLK&!D&SCD&SCE: 17.36, !CLK&D&!SCD&!SCE: 19.07, !CLK&D&!SCD&SCE: 22.35, !CLK&D&SCD&!SCE: 18.36, !CLK&D&SCD&SCE: 19.01, CLK&!D&!SCD&!SCE: 19.69, CLK&!D&!SCD&SCE: 20.38, CLK&!D&SCD&!SCE: 19.67, CLK&!D&SCD&SCE: 17, CLK&D&!SCD&!SCE: 18.69, CLK&D&!SCD&SCE: 22.73, CLK&D&SCD&!SCE: 17.98, CLK&D&SCD&SCE: 18.65.

