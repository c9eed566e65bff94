# alder_sc__conb_1 - Magic Tcl layout source: tie cell, HI and LO outputs.
# Cross-coupled pair: pfet (VPWR -> HI, gate LO), nfet (VGND -> LO, gate HI).
# Both gates sit on x = 0.66 with the poly split in the mid channel: the nfet
# gate rises to a poly contact on column 0 (HI drops to it), the pfet gate
# falls to a poly contact on column 1 (LO rises to it), so HI and LO never cross.
alder::begin alder_sc__conb_1 3
alder::rails
set c0 0.42; set c1 0.90; set g 0.66; set m 0.085
set ny0 $::T(NDIFF_Y0); set ny1 [expr {$ny0+0.42}]
set py1 $::T(PDIFF_Y1); set py0 [expr {$py1-0.42}]
set yn 1.15; set yp 1.90
alder::rect ndiff [expr {$c0-0.145}] $ny0 [expr {$c1+0.145}] $ny1
alder::rect pdiff [expr {$c0-0.145}] $py0 [expr {$c1+0.145}] $py1
# nfet gate up to its contact pad on column 0
alder::gate $g [expr {$ny0-0.13}] [expr {$yn+0.135}]
alder::rect poly [expr {$c0-0.165}] [expr {$yn-0.135}] [expr {$g+0.075}] [expr {$yn+0.135}]
alder::pcon $c0 $yn
# pfet gate down to its contact pad on column 1
alder::gate $g [expr {$yp-0.135}] [expr {$py1+0.13}]
alder::rect poly [expr {$g-0.075}] [expr {$yp-0.135}] [expr {$c1+0.165}] [expr {$yp+0.135}]
alder::pcon $c1 $yp
# nfet: source c0 -> VGND, drain c1 = LO
alder::contact ndc $c0 [expr {$ny0+0.04}] [expr {$ny1-0.04}]
alder::rect li1 [expr {$c0-$m}] 0 [expr {$c0+$m}] [expr {$ny1+0.04}]
alder::contact ndc $c1 [expr {$ny0+0.04}] [expr {$ny1-0.04}]
# pfet: drain c0 = HI, source c1 -> VPWR
alder::contact pdc $c0 [expr {$py0+0.04}] [expr {$py1-0.04}]
alder::contact pdc $c1 [expr {$py0+0.04}] [expr {$py1-0.04}]
alder::rect li1 [expr {$c1-$m}] [expr {$py0-0.04}] [expr {$c1+$m}] $::T(ROW_HEIGHT)
# HI: column 0 from the pfet drain down to the nfet-gate contact, pad to track x 0.24
set hy0 [expr {$yn-0.165}]
alder::rect li1 [expr {$c0-$m}] $hy0 [expr {$c0+$m}] [expr {$py1-0.04+0.08}]
alder::rect li1 0.155 1.58 [expr {$c0+$m}] 1.75
alder::pin HI li1 0.155 1.58 [expr {$c0+$m}] 1.75 signal output
# LO: column 1 from the nfet drain up to the pfet-gate contact, pad to track x 1.20
alder::rect li1 [expr {$c1-$m}] [expr {$ny0+0.04-0.08}] [expr {$c1+$m}] [expr {$yp+0.165}]
alder::rect li1 [expr {$c1-$m}] 1.21 1.285 1.38
alder::pin LO li1 [expr {$c1-$m}] 1.21 1.285 1.38 signal output
alder::finish
