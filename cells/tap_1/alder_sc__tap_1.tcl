# alder_sc__tap_1 - Magic Tcl layout source: well tap (VPWR -> n-well, VGND -> p-substrate).
# One site. The p+ tap sits on the VGND rail side, the n+ tap inside the n-well
# on the VPWR side; each contact strip is tied to its rail with li1.
alder::begin alder_sc__tap_1 1
alder::rails
set x $::T(M1_TRACK_X0)
set t $::T(TAP_HALF_WIDTH)
alder::rect psubdiff [expr {$x-$t}] $::T(PTAP_Y0) [expr {$x+$t}] $::T(PTAP_Y1)
alder::contact psc $x [expr {$::T(PTAP_Y0)+0.12}] [expr {$::T(PTAP_Y1)-0.12}]
alder::rect li1 [expr {$x-0.085}] 0 [expr {$x+0.085}] [expr {$::T(PTAP_Y1)-0.04}]
alder::rect nsubdiff [expr {$x-$t}] $::T(NTAP_Y0) [expr {$x+$t}] $::T(NTAP_Y1)
alder::contact nsc $x [expr {$::T(NTAP_Y0)+0.12}] [expr {$::T(NTAP_Y1)-0.12}]
alder::rect li1 [expr {$x-0.085}] [expr {$::T(NTAP_Y0)+0.04}] [expr {$x+0.085}] $::T(ROW_HEIGHT)
alder::finish
