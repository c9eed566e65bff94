* alder_sc__inv_1: lclayout input generated from alder_sc__inv_1.cdl by alder/lclayout_gen.py
* sky130_fd_pr__nfet_01v8 -> nmos, sky130_fd_pr__pfet_01v8 -> pmos; bodies on VGND/VPWR.
.SUBCKT alder_sc__inv_1 A VGND VPWR Y
MMN0 Y A VGND VGND nmos W=0.65u L=0.15u
MMP0 Y A VPWR VPWR pmos W=1u L=0.15u
.ENDS
