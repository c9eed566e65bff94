# alder_sc__lsdfxtp_1

Level-converting positive-edge D flip-flop: D at VDDL swing, Q at VPWR, drive 1.

- Size: 11.04 x 3.33 um (23 sites of 0.48 um), area 36.7632 um^2
- Layout generator: magic (source: cells/lsdfxtp_1/)
- Supplies: VPWR, VGND, VPB, VNB, VDDL

| pin | direction | function |
|---|---|---|
| CLK | input | - |
| D | input | - |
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
| XMN6 | DH cn M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP8 | DH cp M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN7 | MB M VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP9 | MB M VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.8 | 0.15 |
| XMP10 | cip_M MB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP11 | M cn cip_M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN8 | M cp cin_M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN9 | cin_M MB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN10 | MB cp S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP12 | MB cn S VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMN11 | SB S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP13 | SB S VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP14 | cip_S SB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP15 | S cp cip_S VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN12 | S cn cin_S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN13 | cin_S SB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN14 | Q S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP16 | Q S VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: CLK 1.96 fF, D 7.28 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 256.9 | 237.3 | 49.1 | 41.8 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 334.0 | 301.7 | 134.9 | 90.1 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1555.5 | 955.7 | 1976.5 | 901.9 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 142 / 282 | 344 / 427 | -64 / -215 | -297 / -395 |

min pulse width CLK: high 120 / 834 ps, low 188 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 1.022; !CLK&!D: 1.074, !CLK&D: 0.9697, CLK&!D: 1.092, CLK&D: 0.952.

### ss_125C_1v62_lv1v08

Input capacitance: CLK 1.94 fF, D 7.20 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 362.4 | 335.4 | 65.9 | 56.5 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 463.2 | 425.1 | 169.8 | 128.4 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1901.5 | 1392.8 | 2326.2 | 1362.5 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 238 / 341 | 529 / 568 | -100 / -228 | -450 / -505 |

min pulse width CLK: high 185 / 834 ps, low 281 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 18.79; !CLK&!D: 19.26, !CLK&D: 18.32, CLK&!D: 19.64, CLK&D: 17.95.

