# alder_sc__sedfxtp_1 - Magic Tcl layout source: scan flip-flop with data enable (34 devices).
# Netlist: cells/sedfxtp_1/alder_sc__sedfxtp_1.cdl. Left to right:
#   DE inverter:  rail -[DE]- den
#   enable mux:   SB' -[gA: n den / p DE]- E -[gB: n DE / p den]- D    (split gates, DE jog)
#   then the sdfxtp body (cells/sdfxtp_1/sdff_body.tcl) five sites to the right, its mux
#   input column being E: scan mux, SCE inverter, clock chain, dfxtp_1 core, output.
# DE is one poly from the inverter gate through the jog (pin pcon at the left edge); den
# joins gA's n part (li1 at y 1.025 from the inverter column) and gB's p part (li1 vertical
# at gB). E leaves the enable mux's strap on met1 at y 1.90 over D to the scan mux's E column.
# The hold path SB (core's last column) -> SB' crosses the whole latch core, where every
# li1/met1 track is taken, so it runs on met2 at y 1.38 (via1 on both straps).
source [file join [file dirname [info script]] ../../tech/magic/alder_seq.tcl]
source [file join [file dirname [info script]] ../sdfxtp_1/sdff_body.tcl]

set SITES 25
set OFFS 2.40
alder::begin alder_sc__sedfxtp_1 $SITES
alder::rails
set H $::T(ROW_HEIGHT)
set m 0.085; set e 0.125
set ny0 0.33; set ny1 0.75; set py0 2.58; set py1 3.00; set gn0 0.20; set gp1 3.13

# ---- DE inverter ----
set r 0.32; set gd 0.535; set o 0.75
alder::rect ndiff [expr {$r-$e}] $ny0 [expr {$o+$e}] $ny1
alder::rect pdiff [expr {$r-$e}] $py0 [expr {$o+$e}] $py1
foreach x [list $r $o] { seq::col ndc $x $ny0 $ny1; seq::col pdc $x $py0 $py1 }
alder::rect li1 [expr {$r-$m}] 0 [expr {$r+$m}] 0.5
alder::rect li1 [expr {$r-$m}] 2.8 [expr {$r+$m}] $H
alder::gate $gd $gn0 $gp1
# den: output column in li1
alder::rect li1 [expr {$o-$m}] 0.31 [expr {$o+$m}] 3.02
# DE pin: pcon at the left edge on the DE poly bar, pad on the crossing (0.24, 1.665)
seq::pcon_v $r 1.565
alder::rect poly [expr {$r-0.135}] 1.40 [expr {$gd+0.075}] 1.73
alder::rect li1 0.155 1.40 [expr {$r+$m}] 1.75
alder::pin DE li1 0.155 1.40 [expr {$r+$m}] 1.75 signal input

# ---- enable mux ----
set e0 1.27; set gA 1.485; set e1 1.70; set gB 1.915; set e2 2.20
alder::rect ndiff [expr {$e0-$e}] $ny0 [expr {$e2+$e}] $ny1
alder::rect pdiff [expr {$e0-$e}] $py0 [expr {$e2+$e}] $py1
foreach x [list $e0 $e1 $e2] { seq::col ndc $x $ny0 $ny1; seq::col pdc $x $py0 $py1 }
seq::m1v $e0 0.54 2.79
seq::m1v $e1 0.54 2.79
# D: contacts joined by a li1 bar offset right (clear of gB's den vertical); the contact
# pads reach the x = 2.16 track at y 0.555 and 2.775
alder::rect li1 [expr {$e2-0.005}] 0.31 [expr {$e2+0.165}] 3.02
alder::rect li1 2.075 0.31 [expr {$e2+$m}] 0.77
alder::rect li1 2.075 2.56 [expr {$e2+$m}] 3.02
alder::pin D li1 [expr {$e2-0.005}] 0.31 [expr {$e2+0.165}] 3.02 signal input
set yn 1.025; set yq 2.035; set yJ0 1.40; set yJ1 1.55
# gA: n part den (pcon), p part DE (jog); gB: n part DE (jog), p part den (pcon)
alder::gate $gA $gn0 [expr {$yn+0.165}]
seq::pcon_h $gA $yn
alder::gate $gA $yJ0 $gp1
alder::gate $gB $gn0 $yJ1
alder::gate $gB [expr {$yq-0.165}] $gp1
seq::pcon_v $gB $yq
# DE poly: pin pcon -> inverter gate -> jog -> gB n part
alder::rect poly [expr {$r-0.135}] $yJ0 [expr {$gB+0.075}] $yJ1
# den li1: inverter column -> gA pcon -> gB vertical -> gB pcon
alder::rect li1 [expr {$o-$m}] [expr {$yn-$m}] [expr {$gB+$m}] [expr {$yn+$m}]
alder::rect li1 [expr {$gB-$m}] [expr {$yn-$m}] [expr {$gB+$m}] [expr {$yq+$m}]

# ---- scan flip-flop body, E as the mux input ----
set cols [sdff::draw $OFFS "" 1]
set q1 [lindex $cols 1]
set t [expr {0.24 + round(($q1-0.24)/0.48)*0.48}]
set x0 [expr {min($q1, $t)-0.085}]; set x1 [expr {max($q1, $t)+0.085}]
alder::rect li1 $x0 0.31 $x1 3.02
alder::pin Q li1 $x0 0.31 $x1 3.02 signal output

# ---- E: met1 from the enable-mux strap to the scan mux's E column (bar at x OFFS+0.24) ----
set xE [expr {$OFFS+0.24}]
alder::rect metal1 [expr {$e1-0.115}] 1.785 [expr {$xE+0.145}] 2.015
seq::cut $xE 1.90

# ---- SB hold path on met2: via1 on the core SB strap and on the SB' strap at y 1.38 ----
set c8 [expr {[lindex $cols 0] - 0.52}]
foreach x [list $c8 $e0] {
    alder::rect metal1 [expr {$x-0.16}] 1.22 [expr {$x+0.16}] 1.54
    alder::rect m2c [expr {$x-0.13}] 1.25 [expr {$x+0.13}] 1.51
}
alder::rect metal2 [expr {$e0-0.16}] 1.235 [expr {$c8+0.16}] 1.525
alder::finish
