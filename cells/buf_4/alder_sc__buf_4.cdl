* alder_sc__buf_4: schematic netlist and sizing (source of truth for LVS and simulation).
* Devices: sky130_fd_pr standard-Vt; w and l in um. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT alder_sc__buf_4 A VGND VNB VPB VPWR X
XMN00 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP00 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN10 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN11 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN12 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN13 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS
