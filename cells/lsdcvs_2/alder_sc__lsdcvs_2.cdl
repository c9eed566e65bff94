* alder_sc__lsdcvs_2: schematic netlist and sizing (source of truth for LVS and simulation).
* Level converter VDDL->VDDH, DCVS v2 (Kulkarni & Sylvester Fig. 2a with a series hvt pfet in each
* cross-coupled pull-up, gated by A / AB), X = A, drive 2.
* Sized by design/dcvs_v2/size.py (issue-12 bench: kit inv_2 feeder on VDDL, 4 x kit inv_2 + 5 fF),
* findings in design/dcvs_v2/FINDINGS.md. w and l in um. Bodies: nfet on VNB, every pfet on VPB (= VDDH),
* also the VDDL-sourced PIA. Thresholds: cells/lsdcvs_2/cell.toml [thresholds].
.SUBCKT alder_sc__lsdcvs_2 A VGND VNB VPB VPWR VDDL X
* NIA: VDDL input inverter nfet (A -> AB); standard Vt
XMNIA AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PIA: VDDL input inverter pfet, source VDDL, body VPB; LOW Vt (see cell.toml)
XMPIA AB A VDDL VPB sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.38
* N3: pull-down of P, gate A; LOW Vt
XMN3 P A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.25
* N5: pull-down of Q, gate AB; LOW Vt
XMN5 Q AB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.25
* P4 (gate Q) in series with P4S (gate A): pull-up of P; HIGH Vt
XMP4 N4 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMP4S P A N4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
* P6 (gate P) in series with P6S (gate AB): pull-up of Q; HIGH Vt
XMP6 N6 P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6S Q AB N6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NO: VDDH output inverter nfet; standard Vt; 4 fingers of 0.5
XMNO_0 X P VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMNO_1 X P VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMNO_2 X P VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMNO_3 X P VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* PO: VDDH output inverter pfet; HIGH Vt; 4 fingers of 0.8
XMPO_0 X P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMPO_1 X P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMPO_2 X P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMPO_3 X P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ENDS
