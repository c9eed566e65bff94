* alder_sc__buf_2: lclayout input generated from alder_sc__buf_2.cdl by alder/lclayout_gen.py
* sky130_fd_pr__nfet_01v8 -> nmos, sky130_fd_pr__pfet_01v8 -> pmos; bodies on VGND/VPWR.
.SUBCKT alder_sc__buf_2 A VGND VPWR X
MMN00 XB A VGND VGND nmos W=0.42u L=0.15u
MMP00 XB A VPWR VPWR pmos W=0.65u L=0.15u
MMN10 X XB VGND VGND nmos W=0.65u L=0.15u
MMP10 X XB VPWR VPWR pmos W=1u L=0.15u
MMN11 X XB VGND VGND nmos W=0.65u L=0.15u
MMP11 X XB VPWR VPWR pmos W=1u L=0.15u
.ENDS
