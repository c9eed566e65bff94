* alder_sc__inv_4: lclayout input generated from alder_sc__inv_4.cdl by alder/lclayout_gen.py
* sky130_fd_pr__nfet_01v8 -> nmos, sky130_fd_pr__pfet_01v8 -> pmos; bodies on VGND/VPWR.
.SUBCKT alder_sc__inv_4 A VGND VPWR Y
MMN0 Y A VGND VGND nmos W=0.65u L=0.15u
MMP0 Y A VPWR VPWR pmos W=1u L=0.15u
MMN1 Y A VGND VGND nmos W=0.65u L=0.15u
MMP1 Y A VPWR VPWR pmos W=1u L=0.15u
MMN2 Y A VGND VGND nmos W=0.65u L=0.15u
MMP2 Y A VPWR VPWR pmos W=1u L=0.15u
MMN3 Y A VGND VGND nmos W=0.65u L=0.15u
MMP3 Y A VPWR VPWR pmos W=1u L=0.15u
.ENDS
