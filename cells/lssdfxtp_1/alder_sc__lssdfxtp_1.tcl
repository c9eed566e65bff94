# alder_sc__lssdfxtp_1 - Magic Tcl layout source: level-converting scan D flip-flop (38 devices).
# Netlist: cells/lssdfxtp_1/alder_sc__lssdfxtp_1.cdl. Left to right:
#   clock chain (as dfxtp) | output inverter + latch core of dfxtp, mirrored (SB ... master
#   input MI on the right) | sen inverter | scan mux [SCD -g_b- MI' -g_a- DH] | DH inverter
#   (shares the DH column) | DCVS half X | DCVS half Y | DB inverter (VDDL lvt pfet) |
#   VDDL met2 strip at x = W - 0.24.
# Clock lanes in li1 (cp y 1.025, cn y 2.28) run from the clock chain to the master pair.
# Scan mux: g_b n (SCE) + poly jog + g_a p (SCE) are one poly; g_b p (sen) and g_a n (sen)
# are joined in li1 over the MI' strap; SCE reaches g_b by a poly bar at y 1.27, sen on met1 at y 2.0; MI' joins
# the core's MI column by met1 at y 2.79.
# Front end (no lanes): li1 row A (y 1.48) carries X (gX ... GX2) and DB (GDB ... DB column),
# li1 row B (y 1.82) carries Y (GY ... C4); met1 y 0.555 carries D from GD to the DB inverter;
# met1 y 2.75 carries VDDL from the DB inverter source to a via1 on the strip.
source [file join [file dirname [info script]] ../../tech/magic/alder_seq.tcl]
source [file join [file dirname [info script]] ../../tech/magic/alder_lsff.tcl]

set SITES 28
set W [alder::begin alder_sc__lssdfxtp_1 $SITES]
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
# ---- scan mux + sen inverter ----
# [e(sen) -gS- r0] | [s(SCD) -g_b- MI' -g_a- d(DH) -gX- r1 ...]
# g_b n (SCE) + jog + g_a p (SCE) one poly; g_b p (sen) and g_a n (sen) joined in li1.
set e 0.125
set ee [expr {$c0+0.52}]; set gS [expr {$ee+0.26}]; set r0 [expr {$gS+0.215}]
set s [expr {$r0+0.52}]; set gb [expr {$s+0.34}]; set mi [expr {$gb+0.37}]
set ga [expr {$mi+0.215}]; set d [expr {$ga+0.215}]
alder::rect ndiff [expr {$ee-$e}] 0.33 [expr {$r0+$e}] 0.75
alder::rect pdiff [expr {$ee-$e}] 2.58 [expr {$r0+$e}] 3.00
lsff::gate $gS 0.20 3.13
foreach x [list $ee $s $mi $d] { lsff::con ndc $x 0.39 0.69 }
# r0: one licon only, so its li1 stops at 0.64 and clears the SCE access pad at y 0.925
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
# SCE: gS pad + li1 to the track x 7.68 (access crossings (7.68, 0.925) and (7.68, 1.295),
# clear of all met1); gS reaches the g_b n part by a poly bar at y 1.20..1.35 under the s
# column (no met1 on this net, so the LEF OBS leaves the access points free)
set xS [expr {$gS+0.08}]
set xA [alder::track_right $xS]
lsff::pcon_v $xS 1.30
alder::rect li1 [expr {$xS-$m}] 1.21 [expr {$xA+$m}] 1.38
alder::rect li1 [expr {$xA-$m}] 0.84 [expr {$xA+$m}] 1.38
alder::pin SCE li1 [expr {$xA-$m}] 0.84 [expr {$xA+$m}] 1.38 signal input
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
# SCD pin: pad from the s column to the track left of s
set xq [expr {[alder::track_right $s] - 0.48}]
# The crossing (xq, 1.665) alone has no access (its pad comes within 0.105 of the sen met1
# at y 1.885), so the pad runs down to y 0.84 over the s column, adding the crossings
# (xq, 0.925) and (xq, 1.295), clear of all met1 (DE/SCE li1 at x <= 7.525 is 0.31 away)
alder::rect li1 [expr {$xq-$m}] 0.84 [expr {$s+$m}] 1.75
alder::pin SCD li1 [expr {$xq-$m}] 0.84 [expr {$s+$m}] 1.75 signal input

set yA 1.48; set yB 1.82
set gX [expr {$d+0.26}]; set r1 [expr {$gX+0.26}]; set GD [expr {$r1+0.24}]
set C1 [expr {$GD+0.215}]; set GY [expr {$C1+0.215}]; set C2 [expr {$GY+0.215}]
set C3 [expr {$C2+0.52}]; set GX2 [expr {$C3+0.215}]; set C4 [expr {$GX2+0.215}]
set GDB [expr {$C4+0.215}]; set C5 [expr {$GDB+0.215}]
set C7 [expr {$C5+0.52}]; set gDB [expr {$C7+0.315}]; set C6 [expr {$gDB+0.315}]
set e 0.125
# diffusion: DH inverter + DCVS half X share the core chain
alder::rect ndiff [expr {$s-$e}] 0.33 [expr {$C1+$e}] 0.75
alder::rect ndiff [expr {$GD-0.325}] 0.33 [expr {$C1+$e}] 1.20
alder::rect pdiff [expr {$s-$e}] 2.58 [expr {$C2+$e}] 3.00
alder::rect pdiff [expr {$gX-0.325}] 2.36 [expr {$C2+$e}] 3.00
# DCVS half Y
alder::rect pdiff [expr {$C3-$e}] 2.58 [expr {$C5+$e}] 3.00
alder::rect ndiff [expr {$C4-$e}] 0.33 [expr {$C5+$e}] 1.20
# DB inverter
alder::rect ndiff [expr {$C7-$e}] 0.33 [expr {$C6+$e}] 0.75
alder::rect pdiff [expr {$C7-$e}] 1.81 [expr {$C6+$e}] 2.96

# gates
lsff::gate $gX 0.20 3.13
lsff::gate $GD 0.20 3.13
lsff::gate $GDB 0.20 3.13
lsff::gate $GY [expr {$yB-0.1}] 3.13
lsff::gate $GX2 [expr {$yA-0.1}] 3.13
lsff::gate $gDB 0.20 1.60
lsff::gate $gDB 1.60 3.13 0.35
alder::rect pfetlvt [expr {$gDB-0.175}] 1.81 [expr {$gDB+0.175}] 2.96

# contacts
lsff::con ndc $r1 0.39 0.69
lsff::con pdc $r1 2.42 2.94
alder::rect li1 [expr {$r1-$m}] 0 [expr {$r1+$m}] 0.5
alder::rect li1 [expr {$r1-$m}] 2.8 [expr {$r1+$m}] $H
lsff::con ndc $C1 0.39 1.14
lsff::con pdc $C1 2.42 2.94
lsff::con pdc $C2 2.42 2.94
lsff::con pdc $C3 2.64 2.94
lsff::con ndc $C4 0.39 1.14
lsff::con pdc $C4 2.64 2.94
lsff::con ndc $C5 0.39 1.14
lsff::con pdc $C5 2.64 2.94
alder::rect li1 [expr {$C5-$m}] 0 [expr {$C5+$m}] 0.5
alder::rect li1 [expr {$C5-$m}] 2.8 [expr {$C5+$m}] $H
lsff::con ndc $C7 0.39 0.69
alder::rect li1 [expr {$C7-$m}] 0 [expr {$C7+$m}] 0.5
lsff::con pdc $C7 1.87 2.90
lsff::con ndc $C6 0.39 0.69
lsff::con pdc $C6 1.87 2.90
lsff::liv $C6 0.31 2.98

# X: row A from gX to GX2; C1 (n) up, C2 (p) by met1
lsff::pcon_h $gX $yA
set xg2 [expr {$GX2-0.035}]
lsff::pcon_h $xg2 $yA
lsff::lih $yA $gX $xg2
lsff::liv $C1 1.0 $yA
lsff::m1v $C2 $yA 2.62
# Y: row B from GY to C4; C3 (p) down, C4 (n) by met1
lsff::pcon_h [expr {$GY+0.05}] $yB
lsff::lih $yB $GY $C4
lsff::liv $C3 $yB 2.7
lsff::m1v $C4 1.05 $yB
# DB: row A from GDB to the DB column
set xdb [expr {$GDB+0.035}]
lsff::pcon_h $xdb $yA
lsff::lih $yA $xdb $C5
lsff::lih 1.53 $C5 $C6
# D: GD pad (row B, shifted left), met1 down to y 0.555, along to the DB inverter gate
set xd [expr {$GD-0.02}]
lsff::pcon_h $xd $yB
set xg [expr {$gDB-0.05}]
lsff::pcon_v $xg 1.11
# D met1: down from the GD pad, along y 0.555, up to the DB inverter gate pad
lsff::cut $xd $yB
lsff::cut $xg 1.11
alder::rect metal1 [expr {$xd-0.115}] 0.44 [expr {$xd+0.115}] [expr {$yB+0.145}]
alder::rect metal1 [expr {$xg-0.115}] 0.44 [expr {$xg+0.115}] 1.255
alder::rect metal1 $xd 0.44 $xg 0.67
set xt [alder::track_right [expr {$C1+0.34}]]
lsff::cut $xt 0.555
alder::rect li1 [expr {$xt-$m}] 0.47 [expr {$xt+$m}] 1.01
alder::pin D li1 [expr {$xt-$m}] 0.47 [expr {$xt+$m}] 1.01 signal input

# VDDL: DB inverter source -> met1 y 2.75 -> via1 on the met2 strip
set xs [expr {$W-0.24}]
lsff::cut $C7 2.75
alder::rect metal1 [expr {$C7-0.145}] 2.635 [expr {$xs+0.16}] 2.865
alder::rect metal1 [expr {$xs-0.16}] 2.59 [expr {$xs+0.16}] 2.91
alder::rect m2c [expr {$xs-0.13}] 2.62 [expr {$xs+0.13}] 2.88
alder::rect metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H
alder::pin VDDL metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H power inout
alder::finish
