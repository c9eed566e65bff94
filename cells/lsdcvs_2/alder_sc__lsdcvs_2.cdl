* alder_sc__lsdcvs_2: schematic netlist and sizing (source of truth for LVS and simulation).
* Level converter VDDL->VDDH, DCVS (Fig. 2a), X = A, drive 2.
* Topology: DCVS. Sized by alder/lsdesign/explore.py (ngspice grid, SKY130 Fig. 1 bench),
* corner-picked for full swing at all 16 corners of tech/corners.py FULL.
* w and l in um. Bodies: nfet on VNB, every pfet on VPB (= VDDH), also VDDL-sourced ones.
* Total nfet W 5.02 um, pfet W 3.54 um, gate area 2.637 um^2.
.SUBCKT alder_sc__lsdcvs_2 A VGND VNB VPB VPWR VDDL X
* NIA: VDDL input inverter nfet (A); standard Vt
XMNIA AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PIA: VDDL input inverter pfet (A), source VDDL, body VPB; LOW Vt (delay-critical)
XMPIA AB A VDDL VPB sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.6
* N3: pull-down of P, gate A (VDDL); LOW Vt (delay-critical); 2 fingers of 0.45
XMN3_0 P A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.35
XMN3_1 P A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.35
* N5: pull-down of Q, gate AB (VDDL); LOW Vt (delay-critical); 3 fingers of 0.8
XMN5_0 Q AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35
XMN5_1 Q AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35
XMN5_2 Q AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35
* P4: cross-coupled pull-up of P (keeper-like: hvt, long channel allowed); HIGH Vt
XMP4 P Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6
* P6: cross-coupled pull-up of Q (keeper-like: hvt, long channel allowed); HIGH Vt
XMP6 Q P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6
* NO: VDDH output inverter nfet; standard Vt; 2 fingers of 0.65
XMNO_0 X P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNO_1 X P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* PO: VDDH output inverter pfet; standard Vt; 2 fingers of 1
XMPO_0 X P VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPO_1 X P VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
