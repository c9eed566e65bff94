# alder_sc__edfxtp_1 - Magic Tcl layout source: D flip-flop with data enable (28 devices).
# Netlist: cells/edfxtp_1/alder_sc__edfxtp_1.cdl. Left to right:
#   clock chain (as dfxtp) | output inverter + latch core of dfxtp, mirrored (SB column at
#   x 2.65 ... master input E on the right) | den inverter | enable mux | SB column.
# Clock lanes in li1 (cp y 1.025, cn y 2.28) run from the clock chain to the master pair.
# Mux: [e(den) -gS- r0] | [s(D) -g_b- E' -g_a- SB'];  g_b n (DE) + poly jog + g_a p (DE) are
# one poly, g_b p (den) and g_a n (den) are joined in li1; E' joins the core's E column by
# met1 at y 2.79. The hold path SB (core column at x 2.65) -> SB' crosses the whole latch
# core, where every met1/li1 track is taken, so it runs on met2 at y 1.38 (via1 on both straps).
source [file join [file dirname [info script]] ../../tech/magic/alder_seq.tcl]
source [file join [file dirname [info script]] ../../tech/magic/alder_lsff.tcl]

set SITES 20
set W [alder::begin alder_sc__edfxtp_1 $SITES]
alder::rails
set H $::T(ROW_HEIGHT)
set m 0.085
set yP 1.025; set yN 2.28

# ---- clock chain ----
set lsff::K ""
lsff::clock

# ---- mirrored core + output: dfxtp x -> K - x ----
set K 8.63
set lsff::K $K
lsff::core
set lsff::K ""
set g1 [expr {$K-2.39}]; set g2 [expr {$K-2.87}]; set c0 [expr {$K-2.05}]; set q1 [expr {$K-6.93}]
# clock lanes
alder::rect li1 [expr {1.18-$m}] [expr {$yP-$m}] [expr {$g1+$m}] [expr {$yP+$m}]
alder::rect li1 [expr {0.32-$m}] [expr {$yN-$m}] [expr {$g2+$m}] [expr {$yN+$m}]
# Q pin: mcon on the Q strap, li1 pad to the crossing (2.16, 1.665)
lsff::cut $q1 1.665
alder::rect li1 [expr {$q1-$m}] 1.58 2.245 1.75
alder::pin Q li1 [expr {$q1-$m}] 1.58 2.245 1.75 signal output

# ---- front end (cell coordinates) ----
# ---- enable mux + den inverter (names as in the scan mux of lssdfxtp: SCE=DE, sen=den, SCD=D, MI=E, DH=SB) ----
set e 0.125
set ee [expr {$c0+0.52}]; set gS [expr {$ee+0.26}]; set r0 [expr {$gS+0.215}]
set s [expr {$r0+0.52}]; set gb [expr {$s+0.34}]; set mi [expr {$gb+0.37}]
set ga [expr {$mi+0.215}]; set d [expr {$ga+0.215}]
alder::rect ndiff [expr {$ee-$e}] 0.33 [expr {$r0+$e}] 0.75
alder::rect pdiff [expr {$ee-$e}] 2.58 [expr {$r0+$e}] 3.00
lsff::gate $gS 0.20 3.13
foreach x [list $ee $s $mi $d] { lsff::con ndc $x 0.39 0.69 }
# r0: one licon only, so its li1 stops at 0.64 and clears the DE access pad at y 0.925
lsff::con ndc $r0 0.39 0.56
foreach x [list $ee $r0 $s $mi $d] { lsff::con pdc $x 2.64 2.94 }
alder::rect li1 [expr {$r0-$m}] 0 [expr {$r0+$m}] 0.5
alder::rect li1 [expr {$r0-$m}] 2.8 [expr {$r0+$m}] $H
lsff::liv $ee 0.31 3.02
lsff::liv $s 0.31 3.02
lsff::m1v $mi 0.54 2.79
lsff::m1v $d 0.54 2.79
# MI: c0 strap -> met1 y 2.79 -> MI' strap
alder::rect metal1 $c0 2.675 $mi 2.905
# DE: gS pad + li1 to the track x 7.68 (access crossings (7.68, 0.925) and (7.68, 1.295),
# clear of all met1); gS reaches the g_b n part by a poly bar at y 1.20..1.35 under the s
# column (no met1 on this net, so the LEF OBS leaves the access points free)
set xS [expr {$gS+0.08}]
set xA [alder::track_right $xS]
lsff::pcon_v $xS 1.30
alder::rect li1 [expr {$xS-$m}] 1.21 [expr {$xA+$m}] 1.38
alder::rect li1 [expr {$xA-$m}] 0.84 [expr {$xA+$m}] 1.38
alder::pin DE li1 [expr {$xA-$m}] 0.84 [expr {$xA+$m}] 1.38 signal input
alder::rect poly [expr {$gS-0.075}] 1.20 [expr {$gb+0.075}] 1.35
lsff::gate $gb 0.20 1.55
alder::rect poly [expr {$gb-0.075}] 1.40 [expr {$ga+0.075}] 1.55
lsff::gate $ga 1.40 3.13
# sen: e column -> met1 y 2.0 -> g_b p pad -> li1 over MI' -> g_a n pad
lsff::gate $gb 1.90 3.13
lsff::pcon_v $gb 2.0
lsff::m1h 2.0 $ee [expr {$gb-0.2}] [list $ee]
lsff::cut $gb 2.0
alder::rect metal1 [expr {$gb-0.3}] 1.885 [expr {$gb+0.115}] 2.115
alder::rect metal1 [expr {$gb-0.115}] 1.855 [expr {$gb+0.115}] 2.145
lsff::gate $ga 0.20 1.19
lsff::pcon_h $ga 1.025
lsff::lih 2.0 $gb $mi
lsff::liv $mi 0.94 2.0
lsff::lih 1.025 $mi $ga
# D pin: pad from the s column to the track left of s
set xq [expr {[alder::track_right $s] - 0.48}]
# The crossing (xq, 1.665) alone has no access (its pad comes within 0.105 of the sen met1
# at y 1.885), so the pad runs down to y 0.84 over the s column, adding the crossings
# (xq, 0.925) and (xq, 1.295), clear of all met1 (DE/SCE li1 at x <= 7.525 is 0.31 away)
alder::rect li1 [expr {$xq-$m}] 0.84 [expr {$s+$m}] 1.75
alder::pin D li1 [expr {$xq-$m}] 0.84 [expr {$s+$m}] 1.75 signal input
alder::rect ndiff [expr {$s-$e}] 0.33 [expr {$d+$e}] 0.75
alder::rect pdiff [expr {$s-$e}] 2.58 [expr {$d+$e}] 3.00
# SB hold path on met2: via1 on the core SB strap and on the SB' strap at y 1.38
set c8 [expr {$K-5.98}]
foreach x [list $c8 $d] {
    alder::rect metal1 [expr {$x-0.16}] 1.22 [expr {$x+0.16}] 1.54
    alder::rect m2c [expr {$x-0.13}] 1.25 [expr {$x+0.13}] 1.51
}
alder::rect metal2 [expr {$c8-0.16}] 1.235 [expr {$d+0.16}] 1.525
alder::finish
