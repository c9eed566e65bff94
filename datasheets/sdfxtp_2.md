# alder_sc__sdfxtp_2

Scan positive-edge D flip-flop (SCE=1 selects SCD), drive 2.

- Size: 10.08 x 3.33 um (21 sites of 0.48 um), area 33.5664 um^2
- Layout generator: magic (source: cells/sdfxtp_2/)
- Supplies: VPWR, VGND, VPB, VNB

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
| XMN2 | sen SCE VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2 | sen SCE VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN3 | D sen MI VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3 | D SCE MI VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN4 | SCD SCE MI VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP4 | SCD sen MI VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN5 | MI cn M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP5 | MI cp M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN6 | MB M VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP6 | MB M VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.8 | 0.15 |
| XMP7 | cip_M MB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP8 | M cn cip_M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN7 | M cp cin_M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN8 | cin_M MB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN9 | MB cp S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP9 | MB cn S VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMN10 | SB S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP10 | SB S VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP11 | cip_S SB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP12 | S cp cip_S VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN11 | S cn cin_S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN12 | cin_S SB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN13 | Q S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMN14 | Q S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP13 | Q S VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |
| XMP14 | Q S VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: CLK 2.12 fF, D 9.13 fF, SCD 9.54 fF, SCE 3.97 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 256.4 | 260.0 | 39.8 | 43.3 |
| CLK -> Q | rising_edge | 0.122 | 13.61 | 319.0 | 322.1 | 96.6 | 84.2 |
| CLK -> Q | rising_edge | 0.122 | 370.50 | 1416.0 | 995.2 | 1733.1 | 881.9 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 115 / 173 | 83 / 195 | -6 / 17 | -42 / -148 |
| SCD | 124 / 176 | 81 / 195 | -12 / 12 | -39 / -147 |
| SCE | 87 / 137 | 168 / 246 | -44 / -102 | -53 / -154 |

min pulse width CLK: high 122 / 834 ps, low 219 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 1.034; !CLK&!D&!SCD&!SCE: 1.403, !CLK&!D&!SCD&SCE: 1.429, !CLK&!D&SCD&!SCE: 1.401, !CLK&!D&SCD&SCE: 0.6665, !CLK&D&!SCD&!SCE: 0.6405, !CLK&D&!SCD&SCE: 1.427, !CLK&D&SCD&!SCE: 0.6384, !CLK&D&SCD&SCE: 0.6645, CLK&!D&!SCD&!SCE: 1.42, CLK&!D&!SCD&SCE: 1.446, CLK&!D&SCD&!SCE: 1.418, CLK&!D&SCD&SCE: 0.6489, CLK&D&!SCD&!SCE: 0.6229, CLK&D&!SCD&SCE: 1.444, CLK&D&SCD&!SCE: 0.6207, CLK&D&SCD&SCE: 0.6467.

### ss_125C_1v62_lv1v08

Input capacitance: CLK 2.09 fF, D 9.40 fF, SCD 9.86 fF, SCE 3.92 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 363.8 | 367.1 | 55.1 | 54.2 |
| CLK -> Q | rising_edge | 0.122 | 13.61 | 451.7 | 452.5 | 130.4 | 116.4 |
| CLK -> Q | rising_edge | 0.122 | 370.50 | 1773.2 | 1447.9 | 2074.7 | 1338.4 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 208 / 207 | 141 / 212 | -12 / 16 | -61 / -107 |
| SCD | 218 / 210 | 137 / 211 | -20 / 11 | -56 / -103 |
| SCE | 148 / 199 | 261 / 275 | -66 / -124 | -61 / -116 |

min pulse width CLK: high 193 / 834 ps, low 330 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 17.57; !CLK&!D&!SCD&!SCE: 22.91, !CLK&!D&!SCD&SCE: 23.6, !CLK&!D&SCD&!SCE: 22.89, !CLK&!D&SCD&SCE: 12.25, !CLK&D&!SCD&!SCE: 11.56, !CLK&D&!SCD&SCE: 23.59, !CLK&D&SCD&!SCE: 11.54, !CLK&D&SCD&SCE: 12.23, CLK&!D&!SCD&!SCE: 23.29, CLK&!D&!SCD&SCE: 23.98, CLK&!D&SCD&!SCE: 23.26, CLK&!D&SCD&SCE: 11.88, CLK&D&!SCD&!SCE: 11.19, CLK&D&!SCD&SCE: 23.97, CLK&D&SCD&!SCE: 11.17, CLK&D&SCD&SCE: 11.87.

