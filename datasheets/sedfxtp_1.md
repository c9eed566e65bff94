# alder_sc__sedfxtp_1

Scan positive-edge D flip-flop with data enable, drive 1.

- Size: 12.00 x 3.33 um (25 sites of 0.48 um), area 39.9600 um^2
- Layout generator: magic (source: cells/sedfxtp_1/)
- Supplies: VPWR, VGND, VPB, VNB

| pin | direction | function |
|---|---|---|
| CLK | input | - |
| D | input | - |
| DE | input | - |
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
| XMN2 | den DE VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2 | den DE VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN3 | D DE E VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3 | D den E VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN4 | SB den E VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP4 | SB DE E VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN5 | sen SCE VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP5 | sen SCE VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN6 | E sen MI VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP6 | E SCE MI VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN7 | SCD SCE MI VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP7 | SCD sen MI VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN8 | MI cn M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP8 | MI cp M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN9 | MB M VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP9 | MB M VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.8 | 0.15 |
| XMP10 | cip_M MB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP11 | M cn cip_M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN10 | M cp cin_M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN11 | cin_M MB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN12 | MB cp S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP12 | MB cn S VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMN13 | SB S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP13 | SB S VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP14 | cip_S SB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP15 | S cp cip_S VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN14 | S cn cin_S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN15 | cin_S SB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN16 | Q S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP16 | Q S VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: CLK 2.13 fF, D 12.94 fF, DE 2.90 fF, SCD 9.88 fF, SCE 3.93 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 246.8 | 228.1 | 42.9 | 38.4 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 317.9 | 292.7 | 115.3 | 87.7 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1376.7 | 931.7 | 1686.1 | 869.2 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 283 / 311 | 180 / 284 | -64 / -70 | -107 / -237 |
| DE | 301 / 306 | 223 / 340 | -284 / -284 | -212 / -334 |
| SCD | 126 / 177 | 95 / 203 | -11 / 27 | -43 / -151 |
| SCE | 101 / 150 | 301 / 365 | -48 / -109 | -92 / -233 |

min pulse width CLK: high 116 / 834 ps, low 274 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 0.7799; !CLK&!D&!DE&!SCD&!SCE: 0.8343, !CLK&!D&!DE&!SCD&SCE: 0.8604, !CLK&!D&!DE&SCD&!SCE: 0.6643, !CLK&!D&!DE&SCD&SCE: 0.6905, !CLK&!D&DE&!SCD&!SCE: 0.8605, !CLK&!D&DE&!SCD&SCE: 0.8865, !CLK&!D&DE&SCD&!SCE: 0.8585, !CLK&!D&DE&SCD&SCE: 0.7187, !CLK&D&!DE&!SCD&!SCE: 0.8323, !CLK&D&!DE&!SCD&SCE: 0.8585, !CLK&D&!DE&SCD&!SCE: 0.8303, !CLK&D&!DE&SCD&SCE: 0.6642, !CLK&D&DE&!SCD&!SCE: 0.6665, !CLK&D&DE&!SCD&SCE: 0.8823, !CLK&D&DE&SCD&!SCE: 0.6643, !CLK&D&DE&SCD&SCE: 0.6905, CLK&!D&!DE&!SCD&!SCE: 0.8517, CLK&!D&!DE&!SCD&SCE: 0.8779, CLK&!D&!DE&SCD&!SCE: 0.6467, CLK&!D&!DE&SCD&SCE: 0.6728, CLK&!D&DE&!SCD&!SCE: 0.8778, CLK&!D&DE&!SCD&SCE: 0.9039, CLK&!D&DE&SCD&!SCE: 0.8757, CLK&!D&DE&SCD&SCE: 0.7009, CLK&D&!DE&!SCD&!SCE: 0.8495, CLK&D&!DE&!SCD&SCE: 0.8757, CLK&D&!DE&SCD&!SCE: 0.8475, CLK&D&!DE&SCD&SCE: 0.6466, CLK&D&DE&!SCD&!SCE: 0.6486, CLK&D&DE&!SCD&SCE: 0.8997, CLK&D&DE&SCD&!SCE: 0.6465, CLK&D&DE&SCD&SCE: 0.6727.

### ss_125C_1v62_lv1v08

Input capacitance: CLK 2.11 fF, D 13.33 fF, DE 2.86 fF, SCD 10.20 fF, SCE 3.88 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 350.6 | 323.5 | 59.2 | 51.5 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 445.4 | 414.1 | 149.5 | 124.5 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1718.8 | 1366.3 | 2027.0 | 1325.7 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 483 / 428 | 299 / 342 | -127 / -160 | -167 / -245 |
| DE | 510 / 497 | 364 / 439 | -477 / -453 | -324 / -414 |
| SCD | 222 / 213 | 151 / 219 | -23 / 6 | -62 / -118 |
| SCE | 162 / 212 | 483 / 472 | -73 / -136 | -141 / -235 |

min pulse width CLK: high 184 / 834 ps, low 420 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 13.91; !CLK&!D&!DE&!SCD&!SCE: 14.23, !CLK&!D&!DE&!SCD&SCE: 14.93, !CLK&!D&!DE&SCD&!SCE: 12.31, !CLK&!D&!DE&SCD&SCE: 12.97, !CLK&!D&DE&!SCD&!SCE: 14.93, !CLK&!D&DE&!SCD&SCE: 15.62, !CLK&!D&DE&SCD&!SCE: 14.9, !CLK&!D&DE&SCD&SCE: 13.67, !CLK&D&!DE&!SCD&!SCE: 14.22, !CLK&D&!DE&!SCD&SCE: 14.91, !CLK&D&!DE&SCD&!SCE: 14.2, !CLK&D&!DE&SCD&SCE: 12.26, !CLK&D&DE&!SCD&!SCE: 12.27, !CLK&D&DE&!SCD&SCE: 15.59, !CLK&D&DE&SCD&!SCE: 12.24, !CLK&D&DE&SCD&SCE: 12.94, CLK&!D&!DE&!SCD&!SCE: 14.61, CLK&!D&!DE&!SCD&SCE: 15.3, CLK&!D&!DE&SCD&!SCE: 11.93, CLK&!D&!DE&SCD&SCE: 12.61, CLK&!D&DE&!SCD&!SCE: 15.3, CLK&!D&DE&!SCD&SCE: 16, CLK&!D&DE&SCD&!SCE: 15.28, CLK&!D&DE&SCD&SCE: 13.3, CLK&D&!DE&!SCD&!SCE: 14.59, CLK&D&!DE&!SCD&SCE: 15.29, CLK&D&!DE&SCD&!SCE: 14.57, CLK&D&!DE&SCD&SCE: 11.9, CLK&D&DE&!SCD&!SCE: 11.9, CLK&D&DE&!SCD&SCE: 15.96, CLK&D&DE&SCD&!SCE: 11.88, CLK&D&DE&SCD&SCE: 12.57.

