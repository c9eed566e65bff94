# alder_sc__edfxtp_1

Positive-edge D flip-flop with data enable (DE=0 holds), drive 1.

- Size: 9.60 x 3.33 um (20 sites of 0.48 um), area 31.9680 um^2
- Layout generator: magic (source: cells/edfxtp_1/)
- Supplies: VPWR, VGND, VPB, VNB

| pin | direction | function |
|---|---|---|
| CLK | input | - |
| D | input | - |
| DE | input | - |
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
| XMN5 | E cn M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP5 | E cp M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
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

Input capacitance: CLK 1.96 fF, D 9.41 fF, DE 3.03 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 257.9 | 238.0 | 49.3 | 42.1 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 335.0 | 302.4 | 134.6 | 90.7 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1557.0 | 958.0 | 1976.5 | 902.0 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 118 / 169 | 88 / 199 | -3 / 51 | -40 / -150 |
| DE | 139 / 147 | 141 / 257 | -123 / -126 | -133 / -253 |

min pulse width CLK: high 120 / 834 ps, low 220 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 0.7532; !CLK&!D&!DE: 0.6643, !CLK&!D&DE: 0.8563, !CLK&D&!DE: 0.8282, !CLK&D&DE: 0.6642, CLK&!D&!DE: 0.6467, CLK&!D&DE: 0.8736, CLK&D&!DE: 0.8455, CLK&D&DE: 0.6465.

### ss_125C_1v62_lv1v08

Input capacitance: CLK 1.94 fF, D 9.71 fF, DE 2.99 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 363.8 | 336.8 | 66.0 | 56.5 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 464.6 | 426.3 | 169.6 | 128.6 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1903.4 | 1396.2 | 2326.2 | 1362.6 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 212 / 203 | 143 / 215 | -11 / 26 | -61 / -121 |
| DE | 245 / 238 | 216 / 293 | -211 / -197 | -193 / -278 |

min pulse width CLK: high 186 / 834 ps, low 331 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 13.96; !CLK&!D&!DE: 14.18, !CLK&!D&DE: 14.88, !CLK&D&!DE: 14.17, !CLK&D&DE: 12.23, CLK&!D&!DE: 14.56, CLK&!D&DE: 15.25, CLK&D&!DE: 14.55, CLK&D&DE: 11.87.

