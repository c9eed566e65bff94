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

Not characterized yet (no lib/alder_sc__<corner>.lib holds this cell).
