# alder_sc__sdfxtp_1

Scan positive-edge D flip-flop (SCE=1 selects SCD), drive 1.

- Size: 9.60 x 3.33 um (20 sites of 0.48 um), area 31.9680 um^2
- Layout generator: magic (source: cells/sdfxtp_1/)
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
| XMP13 | Q S VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: CLK 2.12 fF, D 9.12 fF, SCD 9.54 fF, SCE 3.97 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 244.3 | 227.1 | 43.5 | 39.3 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 315.6 | 293.0 | 116.0 | 88.1 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1373.6 | 929.3 | 1685.7 | 868.4 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 113 / 170 | 92 / 200 | -3 / 43 | -43 / -151 |
| SCD | 122 / 173 | 90 / 200 | -8 / 37 | -40 / -150 |
| SCE | 95 / 142 | 166 / 244 | -46 / -104 | -49 / -150 |

min pulse width CLK: high 115 / 834 ps, low 218 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 0.7471; !CLK&!D&!SCD&!SCE: 0.8302, !CLK&!D&!SCD&SCE: 0.8562, !CLK&!D&SCD&!SCE: 0.8281, !CLK&!D&SCD&SCE: 0.6663, !CLK&D&!SCD&!SCE: 0.6402, !CLK&D&!SCD&SCE: 0.8542, !CLK&D&SCD&!SCE: 0.6381, !CLK&D&SCD&SCE: 0.6642, CLK&!D&!SCD&!SCE: 0.8476, CLK&!D&!SCD&SCE: 0.8736, CLK&!D&SCD&!SCE: 0.8455, CLK&!D&SCD&SCE: 0.6486, CLK&D&!SCD&!SCE: 0.6226, CLK&D&!SCD&SCE: 0.8715, CLK&D&SCD&!SCE: 0.6205, CLK&D&SCD&SCE: 0.6466.

### ss_125C_1v62_lv1v08

Input capacitance: CLK 2.10 fF, D 9.40 fF, SCD 9.86 fF, SCE 3.92 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 346.9 | 322.1 | 58.2 | 52.2 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 442.1 | 414.2 | 149.7 | 125.6 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1714.1 | 1362.6 | 2026.6 | 1324.7 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 205 / 203 | 147 / 215 | -11 / 21 | -65 / -122 |
| SCD | 215 / 206 | 142 / 214 | -18 / 15 | -60 / -120 |
| SCE | 153 / 202 | 258 / 271 | -70 / -130 | -60 / -116 |

min pulse width CLK: high 177 / 834 ps, low 327 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 13.21; !CLK&!D&!SCD&!SCE: 14.19, !CLK&!D&!SCD&SCE: 14.88, !CLK&!D&SCD&!SCE: 14.17, !CLK&!D&SCD&SCE: 12.24, !CLK&D&!SCD&!SCE: 11.55, !CLK&D&!SCD&SCE: 14.87, !CLK&D&SCD&!SCE: 11.53, !CLK&D&SCD&SCE: 12.22, CLK&!D&!SCD&!SCE: 14.56, CLK&!D&!SCD&SCE: 15.26, CLK&!D&SCD&!SCE: 14.54, CLK&!D&SCD&SCE: 11.87, CLK&D&!SCD&!SCE: 11.18, CLK&D&!SCD&SCE: 15.24, CLK&D&SCD&!SCE: 11.16, CLK&D&SCD&SCE: 11.86.

