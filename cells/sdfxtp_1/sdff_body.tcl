# sdff_body.tcl - shared Magic Tcl body of the scan flip-flops sdfxtp_1 / sdfxtp_2.
# Sourced by cells/sdfxtp_<n>/alder_sc__sdfxtp_<n>.tcl after alder.tcl and alder_seq.tcl.
#
# Left to right:
#   mux:    D -[gA: n sen / p SCE]- MI -[gB: n SCE / p sen]- SCD     (split gates, sen jog)
#   SCE inverter: sen -[SCE]- rail
#   clock:  cn -[CLK]- rail -[cn]- cp                                  (as dfxtp_1)
#   core:   MI -[g1]- M ... SB                                         (as dfxtp_1, D -> MI)
#   output: NQ fingers of the S inverter
# Routing of the mux: D and SCD are li1 columns (pins, D on track x 0.24, SCD widened onto
# track x 1.68 above y 2.0); MI is a met1 strap whose met1
# horizontal at y 1.90 runs right over the mux and the SCE inverter, drops to li1 on the
# SCE-inverter rail column and crosses the clock chain as a li1 lane at y 1.665, stepping
# down to y 1.45 before the core's first column (mcon on its strap). SCE: pcon on gA's p part + li1 to the pcon on gB's n part, which
# carries a poly bar (y 0.86..1.01) under SCD to the inverter gate. sen: the poly jog
# (y 1.40..1.55) from gA's n part to gB's p part runs on under SCD to a pcon tied by li1
# to the inverter's output column.
namespace eval sdff { variable DX 0 }

# alder::rect / alder::pin as in alder.tcl, plus the x offset ::sdff::DX (0 except while
# sdff::draw places the body to the right of another front end, as in sedfxtp_1).
proc alder::rect {layer x0 y0 x1 y1} {
    set d $::sdff::DX
    box [um [expr {$x0+$d}]] [um $y0] [um [expr {$x1+$d}]] [um $y1]
    paint $layer
}
proc alder::pin {name layer x0 y0 x1 y1 use class} {
    set d $::sdff::DX
    box [um [expr {$x0+$d}]] [um $y0] [um [expr {$x1+$d}]] [um $y1]
    label $name c $layer
    port make
    port use $use
    port class $class
}

proc sdff::body {name sites nq} {
    alder::begin $name $sites
    alder::rails
    return [sdff::draw 0 D $nq]
}

# Draw the body shifted right by OFFS (a multiple of the 0.48 site so the pins stay on their
# tracks). DPIN: pin name of the mux's left column (D), or "" when it is an internal node.
# Returns the output columns' x (cell coordinates).
proc sdff::draw {offs dpin nq} {
    set ::sdff::DX $offs
    set H $::T(ROW_HEIGHT)
    set m 0.085
    set ny0 0.33; set ny1 0.75
    set py0 2.58; set py1 3.00
    set gn0 0.20; set gp1 3.13
    set e 0.125

    # ================= scan mux =================
    set m0 0.32; set gA 0.58; set m1 0.795; set gB 1.01; set m2 1.585
    alder::rect ndiff [expr {$m0-$e}] $ny0 [expr {$m2+$e}] $ny1
    alder::rect pdiff [expr {$m0-$e}] $py0 [expr {$m2+$e}] $py1
    foreach x [list $m0 $m1 $m2] {
        seq::col ndc $x $ny0 $ny1
        seq::col pdc $x $py0 $py1
    }
    # D: li1 column with a bar on the x = 0.24 track
    alder::rect li1 0.155 0.31 0.325 3.02
    if {$dpin ne ""} { alder::pin $dpin li1 0.155 0.31 0.325 3.02 signal input }
    # MI: met1 strap
    seq::m1v $m1 0.54 2.79
    # SCD: li1 column, widened over its upper part onto the x = 1.68 track
    alder::rect li1 [expr {$m2-$m}] 0.31 [expr {$m2+$m}] 3.02
    alder::rect li1 [expr {$m2-$m}] 2.00 1.765 3.02
    alder::pin SCD li1 [expr {$m2-$m}] 2.00 1.765 3.02 signal input
    # gates
    set ySn 1.025; set ySp 2.035; set yJ0 1.40; set yJ1 1.55
    set xp 1.925; set yp 1.475
    alder::gate $gA $gn0 $yJ1
    alder::gate $gA [expr {$ySp-0.165}] $gp1
    seq::pcon_v $gA $ySp
    alder::gate $gB $gn0 [expr {$ySn+0.165}]
    seq::pcon_h $gB $ySn
    alder::gate $gB $yJ0 $gp1
    # sen jog, carried on to the sen pcon right of SCD
    alder::rect poly [expr {$gA-0.075}] $yJ0 $xp $yJ1
    seq::pcon_v $xp $yp
    # SCE li1: gA p-part pcon -> gB vertical -> gB n-part pcon; access pad at (1.20, 1.295)
    alder::rect li1 [expr {$gA-$m}] [expr {$ySp-$m}] [expr {$gB+$m}] [expr {$ySp+$m}]
    alder::rect li1 [expr {$gB-$m}] [expr {$ySn-$m}] [expr {$gB+$m}] [expr {$ySp+$m}]
    alder::rect li1 [expr {$gB-$m}] [expr {$ySn-$m}] 1.285 1.38
    alder::pin SCE li1 [expr {$gB-$m}] 1.21 1.285 1.38 signal input

    # ================= SCE inverter =================
    set i0 2.105; set gi 2.345; set i1 2.56
    alder::rect ndiff [expr {$i0-$e}] $ny0 [expr {$i1+$e}] $ny1
    alder::rect pdiff [expr {$i0-$e}] $py0 [expr {$i1+$e}] $py1
    foreach x [list $i0 $i1] {
        seq::col ndc $x $ny0 $ny1
        seq::col pdc $x $py0 $py1
    }
    alder::gate $gi $gn0 $gp1
    # SCE poly bar from the gB n-part pad to the inverter gate
    alder::rect poly [expr {$gB+0.135}] 0.86 [expr {$gi+0.075}] 1.01
    # sen: output column in li1, joined to the sen pcon
    alder::rect li1 [expr {$i0-$m}] 0.31 [expr {$i0+$m}] 3.02
    alder::rect li1 [expr {$xp-$m}] [expr {$yp-0.165}] [expr {$i0+$m}] [expr {$yp+0.165}]
    # rail column
    alder::rect li1 [expr {$i1-$m}] 0 [expr {$i1+$m}] 0.5
    alder::rect li1 [expr {$i1-$m}] 2.8 [expr {$i1+$m}] $H
    # MI met1 horizontal from the strap, dropping to li1 on the rail column
    set yMI 1.90
    alder::rect metal1 [expr {$m1-0.115}] [expr {$yMI-0.115}] [expr {$i1+0.145}] [expr {$yMI+0.115}]
    seq::cut $i1 $yMI
    alder::rect li1 [expr {$i1-$m}] 1.58 [expr {$i1+$m}] [expr {$yMI+$m}]

    # ================= clock chain (dfxtp_1 + dx) =================
    set a0 3.08
    set dx [expr {$a0 - 0.32}]
    set yP 1.025; set yN 2.28; set yU 1.925; set yJ0 1.40; set yJ1 1.55
    set yMB 1.38; set yM 1.88
    set ga [expr {$a0+0.215}]; set a1 [expr {$a0+0.43}]; set gb [expr {$a0+0.645}]; set a2 [expr {$a0+0.86}]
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
    alder::rect li1 [expr {$a0-$m}] [expr {$yN-$m}] [expr {$a0+$m}] 2.6
    seq::m1v $a0 0.54 $yN
    alder::rect li1 [expr {$a2-$m}] 0.5 [expr {$a2+$m}] $yP
    seq::m1v $a2 $yP 2.79
    # CLK gate contact + pin pad reaching left over the cn strap to the crossing (2.64, 1.295)
    seq::pcon_h $ga 1.30
    alder::rect li1 2.555 1.21 [expr {$ga+0.165}] 1.385
    alder::pin CLK li1 2.555 1.21 [expr {$ga+0.165}] 1.385 signal input
    # cn gate contact (horizontal pad, clear of the MI lane) up to the cn lane
    seq::pcon_h $gb 2.03
    alder::rect li1 [expr {$gb-0.165}] 2.03 [expr {$gb+0.165}] $yN

    # ================= core (dfxtp_1 + dc) =================
    set c0 [expr {$a2+0.52}]
    set dc [expr {$c0 - 2.05}]
    foreach {k v} {g1 2.39 c1 2.63 g2 2.87 g3 3.35 c3 3.565 g4 3.825 c4 4.040 g5 4.375 c5 4.615
                   g6 4.855 g7 5.335 c7 5.550 g8 5.765 c8 5.980} {
        set $k [expr {$v + $dc}]
    }
    alder::rect ndiff [expr {$c0-$e}] $ny0 [expr {$c8+$e}] $ny1
    alder::rect pdiff [expr {$c0-$e}] $py0 [expr {$c8+$e}] $py1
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
    foreach x [list $c0 $c1 $c4 $c5 $c8] { seq::m1v $x 0.54 2.79 }
    # master split pair
    alder::gate $g1 $gn0 $yJ1
    alder::rect poly [expr {$g1-0.075}] $yJ0 [expr {$g2+0.075}] $yJ1
    alder::gate $g2 $yJ0 $gp1
    seq::pcon_v $g2 $yU
    alder::gate $g2 $gn0 [expr {$yP+0.1}]
    seq::pcon_h $g2 $yP
    alder::gate $g1 [expr {$yU-0.1}] $gp1
    seq::pcon_h $g1 $yU
    alder::rect li1 [expr {$g1-$m}] [expr {$yP-$m}] [expr {$g1+$m}] $yU
    alder::rect li1 [expr {$g2-$m}] $yU [expr {$g2+$m}] $yN
    # shared gates
    foreach x [list $g3 $g4 $g7 $g8] { alder::gate $x $gn0 $gp1 }
    seq::pcon_h $g3 $yMB
    seq::pcon_h $g4 $yM
    seq::pcon_h $g7 $yMB
    seq::pcon_h $g8 $yM
    alder::rect li1 [expr {$c3-$m}] [expr {$yM-$m}] [expr {$g4+$m}] [expr {$yM+$m}]
    seq::m1h $yM $c1 $c3 [list $c3]
    seq::m1h $yMB $g3 $c4 [list $g3]
    alder::rect li1 [expr {$c7-$m}] [expr {$yM-$m}] [expr {$g8+$m}] [expr {$yM+$m}]
    seq::m1h $yM $c5 $c7 [list $c7]
    seq::m1h $yMB $g7 $c8 [list $g7]
    # slave split pair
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
    # clock lanes
    alder::rect li1 [expr {$a2-$m}] [expr {$yP-$m}] [expr {$g6+$m}] [expr {$yP+$m}]
    alder::rect li1 [expr {$a0-$m}] [expr {$yN-$m}] [expr {$g5+$m}] [expr {$yN+$m}]
    # MI lane from the SCE-inverter rail column to the core's first column
    # (steps down to y 1.45 in the break before the core, clear of g1's contact)
    set xs [expr {$a2+0.26}]
    alder::rect li1 [expr {$i1-$m}] 1.58 [expr {$xs+$m}] 1.75
    alder::rect li1 [expr {$xs-$m}] 1.365 [expr {$xs+$m}] 1.75
    alder::rect li1 [expr {$xs-$m}] 1.365 [expr {$c0+$m}] 1.535
    seq::cut $c0 1.45

    # ================= output: NQ fingers =================
    set cols [sdff::output $c8 $g8 $nq]
    set ::sdff::DX 0
    set out {}
    foreach x $cols { lappend out [expr {$x + $offs}] }
    return $out
}

# Output inverter of NQ fingers after the core's last column C8; its gates hang on the
# S poly (gate G8) through a poly bar at y 1.72..1.87.
proc sdff::output {c8 g8 nq} {
    set H $::T(ROW_HEIGHT); set m 0.085; set e 0.125
    set ny0 0.33; set py1 3.00; set gn0 0.20; set gp1 3.13
    set q0 [expr {$c8+0.52}]
    set cols {}
    for {set k 0} {$k <= $nq} {incr k} { lappend cols [expr {$q0 + 0.43*$k}] }
    set qn [lindex $cols end]
    alder::rect ndiff [expr {$q0-$e}] $ny0 [expr {$qn+$e}] 0.98
    alder::rect pdiff [expr {$q0-$e}] 2.00 [expr {$qn+$e}] $py1
    set glast 0
    for {set k 0} {$k < $nq} {incr k} {
        set gx [expr {$q0 + 0.215 + 0.43*$k}]
        alder::gate $gx $gn0 $gp1
        set glast $gx
    }
    alder::rect poly [expr {$g8-0.075}] 1.72 [expr {$glast+0.075}] 1.87
    set k 0
    foreach x $cols {
        seq::col ndc $x $ny0 0.98
        seq::col pdc $x 2.00 $py1
        if {$k % 2 == 0} {
            alder::rect li1 [expr {$x-$m}] 0 [expr {$x+$m}] 0.5
            alder::rect li1 [expr {$x-$m}] 2.5 [expr {$x+$m}] $H
        }
        incr k
    }
    return $cols
}
