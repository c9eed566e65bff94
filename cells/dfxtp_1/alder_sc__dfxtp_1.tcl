# alder_sc__dfxtp_1 - Magic Tcl layout source: positive-edge D flip-flop (22 devices).
# Netlist: cells/dfxtp_1/alder_sc__dfxtp_1.cdl. Three diffusion chains, left to right:
#   clock:  cn -[CLK]- rail -[cn]- cp
#   core:   D -[g1]- M -[g2]- ci_M -[g3 MB]- rail -[g4 M]- MB -[g5]- S -[g6]- ci_S -[g7 SB]- rail -[g8 S]- SB
#           g1 n cn / p cp, g2 n cp / p cn (master TG + clocked feedback), g5 n cp / p cn,
#           g6 n cn / p cp (slave TG + clocked feedback); g3 g4 g7 g8 shared gates.
#   output: rail -[S]- Q   (its gate is the g8 poly carried right by a poly bar)
# Routing: cp runs as a li1 lane at y 1.025 and cn as a li1 lane at y 2.28 from the clock
# chain across the core. Each split TG pair is cross-coupled in poly (the cn gates of the
# pair are one poly with a jog at y 1.40..1.55), the cp gates get poly contacts.
# Contact columns that the lanes cross (cn, cp, D, M, MB, S, SB) join their n and p
# contacts with a vertical met1 strip; M->g4, MB->g3, S->g8, SB->g7 run as short met1
# horizontals at y 1.88 / 1.38.
source [file join [file dirname [info script]] ../../tech/magic/alder_seq.tcl]

alder::begin alder_sc__dfxtp_1 15
alder::rails
set H $::T(ROW_HEIGHT)
set m 0.085
set ny0 0.33; set ny1 0.75
set py0 2.58; set py1 3.00
set gn0 0.20; set gp1 3.13
set yP 1.025; set yN 2.28; set yU 1.925; set yJ0 1.40; set yJ1 1.55
set yMB 1.38; set yM 1.88

# ---- columns ----
set a0 0.32; set ga 0.535; set a1 0.75; set gb 0.965; set a2 1.18
set c0 2.05; set g1 2.39; set c1 2.63; set g2 2.87; set g3 3.35; set c3 3.565
set g4 3.825; set c4 4.040; set g5 4.375; set c5 4.615; set g6 4.855; set g7 5.335
set c7 5.550; set g8 5.765; set c8 5.980; set q0 6.500; set gq 6.715; set q1 6.930
set e 0.125


# ---- clock chain ----
alder::rect ndiff [expr {$a0-$e}] $ny0 [expr {$a2+$e}] $ny1
alder::rect pdiff [expr {$a0-$e}] 2.36 [expr {$a2+$e}] $py1
alder::gate $ga $gn0 $gp1
alder::gate $gb $gn0 $gp1
seq::col ndc $a0 $ny0 $ny1
seq::col ndc $a1 $ny0 $ny1
seq::col ndc $a2 $ny0 $ny1
seq::col pdc $a0 2.36 $py1
seq::col pdc $a1 $py0 $py1
seq::col pdc $a2 $py0 $py1
alder::rect li1 [expr {$a1-$m}] 0 [expr {$a1+$m}] 0.5
alder::rect li1 [expr {$a1-$m}] 2.8 [expr {$a1+$m}] $H
# cn = a0: p contact down into the cn lane, n contact by met1
alder::rect li1 [expr {$a0-$m}] [expr {$yN-$m}] [expr {$a0+$m}] 2.6
seq::m1v $a0 0.54 $yN
# cp = a2: n contact up into the cp lane, p contact by met1
alder::rect li1 [expr {$a2-$m}] 0.5 [expr {$a2+$m}] $yP
seq::m1v $a2 $yP 2.79
# CLK gate contact + pin pad reaching the track crossing (0.72, 1.295)
seq::pcon_h $ga 1.30
alder::rect li1 0.45 1.21 0.805 1.385
alder::pin CLK li1 0.45 1.21 0.805 1.385 signal input
# cn gate contact up to the cn lane
seq::pcon_v $gb 2.03
alder::rect li1 [expr {$gb-$m}] 2.03 [expr {$gb+$m}] $yN

# ---- core chain diffusion ----
alder::rect ndiff [expr {$c0-$e}] $ny0 [expr {$c8+$e}] $ny1
alder::rect pdiff [expr {$c0-$e}] $py0 [expr {$c8+$e}] $py1
# wider fingers: diffusion reaches 0.25 past the gate edges (poly.7)
alder::rect pdiff [expr {$g4-0.325}] 2.20 [expr {$g4+0.325}] $py1
alder::rect pdiff [expr {$g5-0.325}] 2.36 [expr {$g5+0.325}] $py1
foreach x [list $c0 $c1 $c3 $c4 $c5 $c7 $c8] {
    seq::col ndc $x $ny0 $ny1
    seq::col pdc $x $py0 $py1
}
foreach x [list $c3 $c7] {
    alder::rect li1 [expr {$x-$m}] 0 [expr {$x+$m}] 0.5
    alder::rect li1 [expr {$x-$m}] 2.8 [expr {$x+$m}] $H
}
# n-p joins in met1
foreach x [list $c0 $c1 $c4 $c5 $c8] { seq::m1v $x 0.54 2.79 }

# ---- master split pair g1/g2 (cross-coupled cn poly) ----
alder::gate $g1 $gn0 $yJ1
alder::rect poly [expr {$g1-0.075}] $yJ0 [expr {$g2+0.075}] $yJ1
alder::gate $g2 $yJ0 $gp1
seq::pcon_v $g2 $yU
alder::gate $g2 $gn0 [expr {$yP+0.1}]
seq::pcon_h $g2 $yP
alder::gate $g1 [expr {$yU-0.1}] $gp1
seq::pcon_h $g1 $yU
# cp: vertical at g1 from its p-gate contact down to the lane
alder::rect li1 [expr {$g1-$m}] [expr {$yP-$m}] [expr {$g1+$m}] $yU
# cn: stub from the g2 p-gate contact up to the lane
alder::rect li1 [expr {$g2-$m}] $yU [expr {$g2+$m}] $yN

# ---- shared gates ----
foreach x [list $g3 $g4 $g7 $g8] { alder::gate $x $gn0 $gp1 }
seq::pcon_h $g3 $yMB
seq::pcon_h $g4 $yM
seq::pcon_h $g7 $yMB
seq::pcon_h $g8 $yM
# M: c1 -> met1 at yM -> mcon over c3 -> li1 -> g4
alder::rect li1 [expr {$c3-$m}] [expr {$yM-$m}] [expr {$g4+$m}] [expr {$yM+$m}]
seq::m1h $yM $c1 $c3 [list $c3]
# MB: c4 -> met1 at yMB -> mcon on g3
seq::m1h $yMB $g3 $c4 [list $g3]
# S: c5 -> met1 at yM -> mcon over c7 -> li1 -> g8
alder::rect li1 [expr {$c7-$m}] [expr {$yM-$m}] [expr {$g8+$m}] [expr {$yM+$m}]
seq::m1h $yM $c5 $c7 [list $c7]
# SB: c8 -> met1 at yMB -> mcon on g7
seq::m1h $yMB $g7 $c8 [list $g7]

# ---- slave split pair g5/g6 (mirror of the master) ----
alder::gate $g6 $gn0 $yJ1
alder::rect poly [expr {$g5-0.075}] $yJ0 [expr {$g6+0.075}] $yJ1
alder::gate $g5 $yJ0 $gp1
seq::pcon_v $g5 $yU
alder::gate $g5 $gn0 [expr {$yP+0.1}]
seq::pcon_h $g5 $yP
alder::gate $g6 [expr {$yU-0.1}] $gp1
seq::pcon_h $g6 $yU
alder::rect li1 [expr {$g6-$m}] [expr {$yP-$m}] [expr {$g6+$m}] $yU
alder::rect li1 [expr {$g5-$m}] $yU [expr {$g5+$m}] $yN

# ---- clock lanes ----
alder::rect li1 [expr {$a2-$m}] [expr {$yP-$m}] [expr {$g6+$m}] [expr {$yP+$m}]
alder::rect li1 [expr {$a0-$m}] [expr {$yN-$m}] [expr {$g5+$m}] [expr {$yN+$m}]

# ---- D pin: L-shaped pad from the D met1 column (mcon at y 1.45) to the track crossing (1.68, 1.665) ----
seq::cut $c0 1.45
alder::rect li1 1.595 [expr {1.45-$m}] [expr {$c0+$m}] [expr {1.45+$m}]
alder::rect li1 1.595 [expr {1.45-$m}] 1.80 1.75
alder::pin D li1 1.595 [expr {1.45-$m}] 1.80 1.75 signal input

# ---- output inverter ----
alder::rect ndiff [expr {$q0-$e}] $ny0 [expr {$q1+$e}] 0.98
alder::rect pdiff [expr {$q0-$e}] 2.00 [expr {$q1+$e}] $py1
alder::gate $gq $gn0 $gp1
alder::rect poly [expr {$g8-0.075}] 1.72 [expr {$gq+0.075}] 1.87
seq::col ndc $q0 $ny0 0.98
seq::col pdc $q0 2.00 $py1
seq::col ndc $q1 $ny0 0.98
seq::col pdc $q1 2.00 $py1
alder::rect li1 [expr {$q0-$m}] 0 [expr {$q0+$m}] 0.5
alder::rect li1 [expr {$q0-$m}] 2.5 [expr {$q0+$m}] $H
alder::rect li1 [expr {$q1-$m}] 0.31 7.045 3.02
alder::pin Q li1 [expr {$q1-$m}] 0.31 7.045 3.02 signal output
alder::finish
