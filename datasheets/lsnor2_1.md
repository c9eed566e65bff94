# alder_sc__lsnor2_1

Level-converting NOR2, inputs at VDDL, X = !(A|B) at VDDH.

- Size: 11.52 x 3.33 um (24 sites of 0.48 um), area 38.3616 um^2
- Layout generator: magic (source: cells/lsnor2_1/)
- Supplies: VPWR, VGND, VPB, VNB, VDDL

| pin | direction | function |
|---|---|---|
| A | input | - |
| B | input | - |
| X | output | !(A|B) |

## Devices

| device | d g s b | model | w (um) | l (um) |
|---|---|---|---|---|
| XMNIA | AB A VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIA | AB A VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.7 | 0.5 |
| XMNIB | BB B VGND VNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| XMPIB | BB B VDDL VPB | sky130_fd_pr__pfet_01v8_lvt | 0.7 | 0.5 |
| XMN3A_0 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN3A_1 | P A VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN3B_0 | P B VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN3B_1 | P B VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.45 | 0.35 |
| XMN5A_0 | Q AB S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5A_1 | Q AB S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5A_2 | Q AB S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5A_3 | Q AB S1 VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5B_0 | S1 BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5B_1 | S1 BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5B_2 | S1 BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMN5B_3 | S1 BB VGND VNB | sky130_fd_pr__nfet_01v8_lvt | 0.75 | 0.35 |
| XMP4 | P Q VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.6 |
| XMP6 | Q P VPWR VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.6 |
| XMNO | X Q VGND VNB | sky130_fd_pr__nfet_01v8 | 0.85 | 0.15 |
| XMPO | X Q VPWR VPB | sky130_fd_pr__pfet_01v8 | 1 | 0.15 |

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

Not characterized yet (no lib/alder_sc__<corner>.lib holds this cell).
