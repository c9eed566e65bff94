# alder_sc__dfxtp_1

Positive-edge D flip-flop, drive 1.

- Size: 7.20 x 3.33 um (15 sites of 0.48 um), area 23.9760 um^2
- Layout generator: magic (source: cells/dfxtp_1/)
- Supplies: VPWR, VGND, VPB, VNB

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
| XMN2 | D cn M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP2 | D cp M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN3 | MB M VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP3 | MB M VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.8 | 0.15 |
| XMP4 | cip_M MB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP5 | M cn cip_M VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN4 | M cp cin_M VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN5 | cin_M MB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN6 | MB cp S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP6 | MB cn S VPB | sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 |
| XMN7 | SB S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMP7 | SB S VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP8 | cip_S SB VPWR VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMP9 | S cp cip_S VPB | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| XMN8 | S cn cin_S VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN9 | cin_S SB VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMN10 | Q S VGND VNB | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| XMP10 | Q S VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

From the committed Liberty (lib/alder_sc__<corner>.lib), extracted netlists.

### tt_027C_1v80_lv1v20

Input capacitance: CLK 1.96 fF, D 5.71 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 241.1 | 226.4 | 43.7 | 39.9 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 312.3 | 292.4 | 116.1 | 88.1 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1369.7 | 928.0 | 1684.2 | 867.6 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 2 / 50 | 25 / 133 | 42 / 112 | 4 / -74 |

min pulse width CLK: high 113 / 834 ps, low 147 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 0.7319; !CLK&!D: 0.826, !CLK&D: 0.638, CLK&!D: 0.8433, CLK&D: 0.6204.

### ss_125C_1v62_lv1v08

Input capacitance: CLK 1.94 fF, D 5.82 fF.

| arc | type | input slew (ns) | load (fF) | rise (ps) | fall (ps) | rise tr. (ps) | fall tr. (ps) |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.122 | 0.50 | 342.1 | 321.1 | 57.2 | 52.4 |
| CLK -> Q | rising_edge | 0.122 | 9.63 | 437.3 | 413.1 | 149.5 | 125.3 |
| CLK -> Q | rising_edge | 0.122 | 185.30 | 1708.7 | 1360.4 | 2025.0 | 1323.7 |

Constraints vs CLK rising (ps; rise/fall = the constrained pin's edge; at CLK and pin slew 0.01 ns / 0.5 ns):

| pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| D | 16 / 43 | 36 / 119 | 67 / 162 | 11 / 24 |

min pulse width CLK: high 175 / 834 ps, low 220 / 834 ps (CLK slew 0.01 / 0.5 ns).

Leakage (nW): cell 12.83; !CLK&!D: 14.13, !CLK&D: 11.52, CLK&!D: 14.51, CLK&D: 11.15.

