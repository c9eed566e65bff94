# lsff.tcl - helpers for the level-converting flip-flops (lsdfxtp_1, lssdfxtp_1).
# Same conventions as alder.tcl / alder_seq.tcl (um, cell space). Every shape
# goes through lsff::rect, which mirrors x about K when lsff::K is set, so the
# dfxtp-style latch core can be drawn in its own coordinates and placed
# mirrored (master input on the right, next to the level-converting front end).
namespace eval lsff {
    variable K ""
}

proc lsff::X {x} {
    variable K
    if {$K eq ""} { return $x }
    return [expr {$K - $x}]
}

proc lsff::rect {layer x0 y0 x1 y1} {
    set a [X $x0]; set b [X $x1]
    alder::rect $layer [expr {min($a,$b)}] $y0 [expr {max($a,$b)}] $y1
}

proc lsff::gate {x y0 y1 {L 0.15}} {
    rect poly [expr {$x-$L/2.0}] $y0 [expr {$x+$L/2.0}] $y1
}

# poly contact, li1 pad horizontal (0.33 x 0.17)
proc lsff::pcon_h {x y} {
    set m 0.085
    rect poly [expr {$x-$m-0.05}] [expr {$y-$m-0.08}] [expr {$x+$m+0.05}] [expr {$y+$m+0.08}]
    rect pc [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect li1 [expr {$x-$m-0.08}] [expr {$y-$m}] [expr {$x+$m+0.08}] [expr {$y+$m}]
}

# poly contact, li1 pad vertical (0.17 x 0.33)
proc lsff::pcon_v {x y} {
    set m 0.085
    rect poly [expr {$x-$m-0.05}] [expr {$y-$m-0.08}] [expr {$x+$m+0.05}] [expr {$y+$m+0.08}]
    rect pc [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect li1 [expr {$x-$m}] [expr {$y-$m-0.08}] [expr {$x+$m}] [expr {$y+$m+0.08}]
}

proc lsff::cut {x y} {
    set m 0.085
    rect li1 [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect mcon [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
}

proc lsff::m1v {x y0 y1} {
    set m 0.085
    cut $x $y0; cut $x $y1
    rect metal1 [expr {$x-$m-0.03}] [expr {min($y0,$y1)-$m-0.06}] [expr {$x+$m+0.03}] [expr {max($y0,$y1)+$m+0.06}]
}

proc lsff::m1h {y x0 x1 {cuts {}}} {
    set m 0.085
    foreach c $cuts { cut $c $y }
    rect metal1 [expr {min($x0,$x1)-$m-0.06}] [expr {$y-$m-0.03}] [expr {max($x0,$x1)+$m+0.06}] [expr {$y+$m+0.03}]
}

# li1 rectangle of width 0.17 centred on x from y0 to y1
proc lsff::liv {x y0 y1} {
    rect li1 [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
}

# li1 wire 0.17 tall centred on y from x0 to x1 (ends included as 0.085 overhang)
proc lsff::lih {y x0 x1} {
    rect li1 [expr {min($x0,$x1)-0.085}] [expr {$y-0.085}] [expr {max($x0,$x1)+0.085}] [expr {$y+0.085}]
}

# contact strip of TYPE on column x, licon from y0 to y1 (li1 0.08 past the ends)
proc lsff::con {type x y0 y1} {
    set m 0.085
    rect $type [expr {$x-$m}] $y0 [expr {$x+$m}] $y1
    rect li1 [expr {$x-$m}] [expr {$y0-0.08}] [expr {$x+$m}] [expr {$y1+0.08}]
}

# dfxtp-style latch core + output inverter, drawn in dfxtp coordinates
# (input column c0 = 2.05 ... SB column c8 = 5.98, output q0 6.50 / q1 6.93).
# Caller sets lsff::K to mirror. Returns nothing; the clock lanes and the
# Q pin pad are drawn by the caller in cell coordinates.
proc lsff::core {} {
    set H $::T(ROW_HEIGHT)
    set m 0.085
    set ny0 0.33; set ny1 0.75
    set py0 2.58; set py1 3.00
    set gn0 0.20; set gp1 3.13
    set yP 1.025; set yN 2.28; set yU 1.925; set yJ0 1.40; set yJ1 1.55
    set yMB 1.38; set yM 1.88
    set c0 2.05; set g1 2.39; set c1 2.63; set g2 2.87; set g3 3.35; set c3 3.565
    set g4 3.825; set c4 4.040; set g5 4.375; set c5 4.615; set g6 4.855; set g7 5.335
    set c7 5.550; set g8 5.765; set c8 5.980; set q0 6.500; set gq 6.715; set q1 6.930
    set e 0.125
    # chain diffusion
    rect ndiff [expr {$c0-$e}] $ny0 [expr {$c8+$e}] $ny1
    rect pdiff [expr {$c0-$e}] $py0 [expr {$c8+$e}] $py1
    rect pdiff [expr {$g4-0.325}] 2.20 [expr {$g4+0.325}] $py1
    rect pdiff [expr {$g5-0.325}] 2.36 [expr {$g5+0.325}] $py1
    foreach x [list $c0 $c1 $c3 $c4 $c5 $c7 $c8] {
        con ndc $x 0.39 0.69
        con pdc $x 2.64 2.94
    }
    foreach x [list $c3 $c7] {
        rect li1 [expr {$x-$m}] 0 [expr {$x+$m}] 0.5
        rect li1 [expr {$x-$m}] 2.8 [expr {$x+$m}] $H
    }
    foreach x [list $c0 $c1 $c4 $c5 $c8] { m1v $x 0.54 2.79 }
    # master split pair
    gate $g1 $gn0 $yJ1
    rect poly [expr {$g1-0.075}] $yJ0 [expr {$g2+0.075}] $yJ1
    gate $g2 $yJ0 $gp1
    pcon_v $g2 $yU
    gate $g2 $gn0 [expr {$yP+0.1}]
    pcon_h $g2 $yP
    gate $g1 [expr {$yU-0.1}] $gp1
    pcon_h $g1 $yU
    rect li1 [expr {$g1-$m}] [expr {$yP-$m}] [expr {$g1+$m}] $yU
    rect li1 [expr {$g2-$m}] $yU [expr {$g2+$m}] $yN
    # shared gates
    foreach x [list $g3 $g4 $g7 $g8] { gate $x $gn0 $gp1 }
    pcon_h $g3 $yMB
    pcon_h $g4 $yM
    pcon_h $g7 $yMB
    pcon_h $g8 $yM
    rect li1 [expr {$c3-$m}] [expr {$yM-$m}] [expr {$g4+$m}] [expr {$yM+$m}]
    m1h $yM $c1 $c3 [list $c3]
    m1h $yMB $g3 $c4 [list $g3]
    rect li1 [expr {$c7-$m}] [expr {$yM-$m}] [expr {$g8+$m}] [expr {$yM+$m}]
    m1h $yM $c5 $c7 [list $c7]
    m1h $yMB $g7 $c8 [list $g7]
    # slave split pair
    gate $g6 $gn0 $yJ1
    rect poly [expr {$g5-0.075}] $yJ0 [expr {$g6+0.075}] $yJ1
    gate $g5 $yJ0 $gp1
    pcon_v $g5 $yU
    gate $g5 $gn0 [expr {$yP+0.1}]
    pcon_h $g5 $yP
    gate $g6 [expr {$yU-0.1}] $gp1
    pcon_h $g6 $yU
    rect li1 [expr {$g6-$m}] [expr {$yP-$m}] [expr {$g6+$m}] $yU
    rect li1 [expr {$g5-$m}] $yU [expr {$g5+$m}] $yN
    # output inverter (contacts kept clear of the clock lanes that cross it)
    rect ndiff [expr {$q0-$e}] $ny0 [expr {$q1+$e}] 0.98
    rect pdiff [expr {$q0-$e}] 2.00 [expr {$q1+$e}] $py1
    gate $gq $gn0 $gp1
    rect poly [expr {$g8-0.075}] 1.72 [expr {$gq+0.075}] 1.87
    foreach x [list $q0 $q1] {
        con ndc $x 0.39 0.69
        con pdc $x 2.64 2.94
    }
    rect li1 [expr {$q0-$m}] 0 [expr {$q0+$m}] 0.5
    rect li1 [expr {$q0-$m}] 2.8 [expr {$q0+$m}] $H
    m1v $q1 0.54 2.79
}

# The dfxtp clock chain (cn at a0 = 0.32, rail a1, cp at a2 = 1.18), CLK pin on
# the track crossing (0.72, 1.295). Clock lanes are drawn by the caller.
proc lsff::clock {} {
    set H $::T(ROW_HEIGHT)
    set m 0.085
    set yP 1.025; set yN 2.28
    set a0 0.32; set ga 0.535; set a1 0.75; set gb 0.965; set a2 1.18
    set e 0.125
    rect ndiff [expr {$a0-$e}] 0.33 [expr {$a2+$e}] 0.75
    rect pdiff [expr {$a0-$e}] 2.36 [expr {$a2+$e}] 3.00
    gate $ga 0.20 3.13
    gate $gb 0.20 3.13
    foreach x [list $a0 $a1 $a2] { con ndc $x 0.39 0.69 }
    con pdc $a0 2.42 2.94
    con pdc $a1 2.64 2.94
    con pdc $a2 2.64 2.94
    rect li1 [expr {$a1-$m}] 0 [expr {$a1+$m}] 0.5
    rect li1 [expr {$a1-$m}] 2.8 [expr {$a1+$m}] $H
    rect li1 [expr {$a0-$m}] [expr {$yN-$m}] [expr {$a0+$m}] 2.6
    m1v $a0 0.54 $yN
    rect li1 [expr {$a2-$m}] 0.5 [expr {$a2+$m}] $yP
    m1v $a2 $yP 2.79
    pcon_h $ga 1.30
    rect li1 0.45 1.21 0.805 1.385
    alder::pin CLK li1 0.45 1.21 0.805 1.385 signal input
    pcon_v $gb 2.03
    rect li1 [expr {$gb-$m}] 2.03 [expr {$gb+$m}] $yN
}
