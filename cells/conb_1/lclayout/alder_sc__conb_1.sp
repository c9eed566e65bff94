* alder_sc__conb_1: lclayout input generated from alder_sc__conb_1.cdl by alder/lclayout_gen.py
* sky130_fd_pr__nfet_01v8 -> nmos, sky130_fd_pr__pfet_01v8 -> pmos; bodies on VGND/VPWR.
.SUBCKT alder_sc__conb_1 VGND VPWR HI LO
MMN0 LO HI VGND VGND nmos W=0.42u L=0.15u
MMP0 HI LO VPWR VPWR pmos W=0.42u L=0.15u
.ENDS
