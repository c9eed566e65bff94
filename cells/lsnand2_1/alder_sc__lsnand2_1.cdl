* alder_sc__lsnand2_1: schematic netlist and sizing (source of truth for LVS and simulation).
* Level-converting NAND2 (Fig. 8c/9), inputs at VDDL, X = !(A&B) at VDDH.
* Topology: DCVS level-converting NAND2. Sized by design/lsdesign/explore.py (ngspice grid, SKY130 Fig. 1 bench),
* corner-picked for full swing at all 16 corners of tech/corners.py FULL.
* w and l in um. Bodies: nfet on VNB, every pfet on VPB (= VDDH), also VDDL-sourced ones.
* Total nfet W 7.77 um, pfet W 2.68 um, gate area 3.623 um^2.
.SUBCKT alder_sc__lsnand2_1 A B VGND VNB VPB VPWR VDDL X
* NIA: VDDL input inverter nfet (A); standard Vt
XMNIA AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PIA: VDDL input inverter pfet (A), source VDDL, body VPB; LOW Vt (delay-critical)
XMPIA AB A VDDL VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
* NIB: VDDL input inverter nfet (B); standard Vt
XMNIB BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PIB: VDDL input inverter pfet (B), source VDDL, body VPB; LOW Vt (delay-critical)
XMPIB BB B VDDL VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
* N3A: P pull-down stack, gate A; LOW Vt (delay-critical); 2 fingers of 0.62
XMN3A_0 P A S1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.35
XMN3A_1 P A S1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.35
* N3B: P pull-down stack, gate B; LOW Vt (delay-critical); 2 fingers of 0.62
XMN3B_0 S1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.35
XMN3B_1 S1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.35
* N5A: Q pull-down, gate AB; LOW Vt (delay-critical); 3 fingers of 0.6
XMN5A_0 Q AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35
XMN5A_1 Q AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35
XMN5A_2 Q AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35
* N5B: Q pull-down, gate BB; LOW Vt (delay-critical); 3 fingers of 0.6
XMN5B_0 Q BB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35
XMN5B_1 Q BB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35
XMN5B_2 Q BB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35
* P4: cross-coupled pull-up of P (keeper-like: hvt, long channel allowed); HIGH Vt
XMP4 P Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
* P6: cross-coupled pull-up of Q (keeper-like: hvt, long channel allowed); HIGH Vt
XMP6 Q P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
* NO: VDDH output inverter nfet; standard Vt
XMNO X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.85 l=0.15
* PO: VDDH output inverter pfet; standard Vt
XMPO X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
