* alder_sc__inv_1: schematic netlist and sizing (source of truth for LVS and simulation).
* Devices: sky130_fd_pr standard-Vt; w and l in um. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT alder_sc__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS
