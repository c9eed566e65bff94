* alder_sc__fill_2: schematic netlist and sizing (source of truth for LVS and simulation).
* Devices: sky130_fd_pr standard-Vt; w and l in um. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT alder_sc__fill_2 VGND VNB VPB VPWR
.ENDS
