* alder_sc__conb_1: schematic netlist and sizing (source of truth for LVS and simulation).
* Devices: sky130_fd_pr standard-Vt; w and l in um. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT alder_sc__conb_1 VGND VNB VPB VPWR HI LO
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
