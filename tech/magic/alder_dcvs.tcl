# dcvs.tcl - DCVS level converter body shared by the lsdcvs cells (helper of this folder).
# Left to right: output inverter (X column at the left edge, source column with the
# P gate contact) | N3 lvt pull-downs (P) under P4 (hvt) | N5 lvt pull-downs (Q) under
# P6 (hvt) | VDDL input inverter (NIA svt, PIA lvt from VDDL) | VDDL met2 strip.
# Mid-channel li1 lanes: P at y 1.675 (left part), Q at y 2.02 (right part); the
# cross-coupled gates reach the other lane in poly. A on met1 y 1.06, AB on met1 y 2.30,
# VDDL on met1 y 2.75 to a via1 on the strip. nf = output-inverter fingers.
namespace eval dcvs {}

proc dcvs::liv {x y0 y1} { alder::rect li1 [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1 }
proc dcvs::con {type x y0 y1} {
    alder::rect $type [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    alder::rect li1 [expr {$x-0.085}] [expr {$y0-0.08}] [expr {$x+0.085}] [expr {$y1+0.08}]
}
proc dcvs::cut {x y} {
    alder::rect li1 [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
# poly contact with horizontal li1 pad / vertical li1 pad
proc dcvs::pch {x y} {
    alder::rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    alder::rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect li1 [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
}
proc dcvs::pcv {x y} {
    alder::rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    alder::rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect li1 [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}


# The whole cell body. nf: output-inverter fingers (1: X|g|S, 2: S|g|X|g|S),
# wn/wp: their widths. W: cell width.
proc dcvs::body {nf wn wp W} {
    set H $::T(ROW_HEIGHT)
    # ---- output inverter ----
    set ny0 0.37; set ny1 [expr {$ny0+$wn}]
    set py1 3.00; set py0 [expr {$py1-$wp}]
    if {$nf == 1} {
        set xcol 0.32; set scols {0.75}; set gates {0.535}
    } else {
        set xcol 0.75; set scols {0.32 1.18}; set gates {0.535 0.965}
    }
    set sc [lindex $scols end]
    set o [expr {$sc-0.75+0.235}]
    alder::rect ndiff 0.195 $ny0 [expr {$sc+0.125}] $ny1
    alder::rect pdiff 0.195 $py0 [expr {$sc+0.125}] $py1
    foreach g $gates {
        alder::rect poly [expr {$g-0.075}] [expr {$ny0-0.13}] [expr {$g+0.075}] [expr {$py1+0.13}]
    }
    # X column: drains joined through the mid channel
    con ndc $xcol [expr {$ny0+0.06}] [expr {$ny1-0.06}]
    con pdc $xcol [expr {$py0+0.06}] [expr {$py1-0.06}]
    liv $xcol [expr {$ny1-0.1}] [expr {$py0+0.1}]
    set xt [expr {$xcol-0.08}]
    alder::rect li1 [expr {$xt-0.085}] 1.58 [expr {$xcol+0.085}] 1.75
    alder::pin X li1 [expr {$xt-0.085}] 1.58 [expr {$xcol+0.085}] 1.75 signal output
    # sources to the rails, cut short of the gate contact
    foreach s $scols {
        con ndc $s [expr {$ny0+0.06}] [expr {min($ny1-0.06, 1.10)}]
        liv $s 0 [expr {min($ny1-0.06, 1.10)}]
        con pdc $s 2.10 [expr {$py1-0.06}]
        liv $s 2.10 $H
    }
    # P gate contact on the last source column, poly bar from the first gate
    set yP 1.675
    pch $sc $yP
    alder::rect poly [expr {[lindex $gates 0]-0.075}] [expr {$yP-0.165}] $sc [expr {$yP+0.165}]

    # ---- N3 (lvt, A) under P4 (hvt) ----
    set n3a [expr {1.145+$o}]; set cP [expr {1.46+$o}]; set n3b [expr {1.775+$o}]; set cG2 [expr {2.09+$o}]
    set x5 [expr {2.15+$o}]
    alder::rect ndiff [expr {$sc+0.125}] 0.37 $x5 0.82
    foreach g [list $n3a $n3b] {
        alder::rect poly [expr {$g-0.175}] 0.24 [expr {$g+0.175}] 1.05
        alder::rect nfetlvt [expr {$g-0.175}] 0.37 [expr {$g+0.175}] 0.82
    }
    alder::rect poly [expr {$n3a-0.175}] 0.90 [expr {$n3b+0.175}] 1.05
    set xA3 [expr {1.80+$o}]
    pcv $xA3 1.14
    cut $xA3 1.06
    # A pin: the N3 gate contact pad widened to the crossing (track, 1.295)
    set tA [alder::track_right [expr {$xA3+0.01}]]
    alder::rect li1 [expr {$xA3-0.085}] 1.01 [expr {$tA+0.085}] 1.38
    alder::pin A li1 [expr {$tA-0.085}] 1.15 [expr {$tA+0.085}] 1.38 signal input
    con ndc $cP 0.43 0.76
    liv $cP 0.35 1.76
    con ndc $cG2 0.43 0.76
    liv $cG2 0 0.76

    # ---- N5 (lvt, AB) ----
    set n5 [list [expr {2.575+$o}] [expr {3.205+$o}] [expr {3.835+$o}]]
    set cQ1 [expr {2.89+$o}]; set cG3 [expr {3.52+$o}]; set cQ2 [expr {4.15+$o}]
    alder::rect ndiff $x5 0.37 [expr {$cQ2+0.125}] 1.17
    foreach g $n5 {
        alder::rect poly [expr {$g-0.175}] 0.11 [expr {$g+0.175}] 1.30
        alder::rect nfetlvt [expr {$g-0.175}] 0.37 [expr {$g+0.175}] 1.17
    }
    alder::rect poly [expr {[lindex $n5 0]-0.175}] 0.11 [expr {[lindex $n5 2]+0.175}] 0.26
    foreach c [list $cQ1 $cQ2] { con ndc $c 0.43 1.11; liv $c 0.35 2.105 }
    con ndc $cG3 0.43 0.95
    liv $cG3 0 0.95
    set xAB [expr {3.75+$o}]
    pcv $xAB 1.45
    cut $xAB 1.53

    # ---- P4 / P6 (hvt, L 0.6): P | P4 | VPWR | P6 | Q ----
    set pP [expr {1.27+$o}]; set p4 [expr {1.71+$o}]; set pV [expr {2.15+$o}]; set p6 [expr {2.59+$o}]; set pQ [expr {3.03+$o}]
    alder::rect pdiff [expr {$pP-0.125}] 2.54 [expr {$pQ+0.125}] 2.96
    alder::rect poly [expr {$p4-0.3}] 1.855 [expr {$p4+0.3}] 3.09
    alder::rect pfethvt [expr {$p4-0.3}] 2.54 [expr {$p4+0.3}] 2.96
    alder::rect poly [expr {$p6-0.3}] 2.41 [expr {$p6+0.3}] 3.09
    alder::rect pfethvt [expr {$p6-0.3}] 2.54 [expr {$p6+0.3}] 2.96
    set xQ4 [expr {1.80+$o}]
    pch $xQ4 2.02
    set xP6 [expr {2.45+$o}]
    pch $xP6 $yP
    alder::rect poly [expr {$xP6-0.135}] $yP [expr {$xP6+0.135}] 2.45
    con pdc $pP 2.60 2.90
    liv $pP $yP 2.98
    con pdc $pV 2.60 2.90
    liv $pV 2.60 $H
    con pdc $pQ 2.60 2.90
    liv $pQ 1.935 2.98
    # lanes
    alder::rect li1 [expr {$sc-0.165}] 1.59 [expr {$xP6+0.165}] 1.76
    alder::rect li1 [expr {$xQ4-0.165}] 1.935 [expr {$cQ2+0.085}] 2.105

    # ---- input inverter: NIA (svt) / PIA (lvt, VDDL) ----
    # PIA gate length from the netlist (::LPI, default 0.35); its contacts sit
    # 0.055 + 0.085 off the gate edge, and its diffusion stays 0.135 off the edge.
    set lp [expr {[info exists ::LPI] ? $::LPI : 0.35}]
    set gI [expr {min($W-0.64, $W-0.40-$lp/2.0)}]
    set cG4 [expr {$gI-0.215}]; set cAB [expr {$gI+0.215}]
    set pVL [expr {$gI-$lp/2.0-0.14}]; set pAB [expr {$gI+$lp/2.0+0.14}]
    alder::rect ndiff [expr {$cG4-0.125}] 0.33 [expr {$cAB+0.125}] 0.75
    alder::rect pdiff [expr {$pVL-0.125}] 2.26 [expr {$pAB+0.125}] 2.96
    alder::rect poly [expr {$gI-0.075}] 0.20 [expr {$gI+0.075}] 2.13
    alder::rect poly [expr {$gI-$lp/2.0}] 2.13 [expr {$gI+$lp/2.0}] 3.09
    alder::rect pfetlvt [expr {$gI-$lp/2.0}] 2.26 [expr {$gI+$lp/2.0}] 2.96
    con ndc $cG4 0.39 0.56
    liv $cG4 0 0.56
    con ndc $cAB 0.39 0.69
    con pdc $pVL 2.32 2.90
    con pdc $pAB 2.32 2.90
    alder::rect li1 [expr {$cAB-0.085}] 0.31 [expr {$pAB+0.085}] 2.98
    # A: gate contact left of the NIA gate, pin pad on the crossing (track, 1.295)
    set xA [expr {$gI-0.235}]
    pch $xA 1.20
    alder::rect poly [expr {$xA}] 1.035 [expr {$gI+0.075}] 1.365
    set xm [expr {$gI-0.145}]
    cut $xm 1.06
    alder::rect li1 [expr {$xA-0.165}] 0.975 [expr {$xm+0.085}] 1.285
    # A met1: N3 gate contact <-> input gate contact
    alder::rect metal1 [expr {$xA3-0.145}] 0.945 [expr {$xm+0.145}] 1.175
    # AB met1: N5 gate contact up to y 2.30, across to the AB column
    cut [expr {$pAB-0.05}] 2.30
    alder::rect metal1 [expr {$xAB-0.115}] 1.385 [expr {$xAB+0.115}] 2.415
    alder::rect metal1 [expr {$xAB-0.115}] 2.185 [expr {$pAB+0.095}] 2.415
    # VDDL: PIA source -> met1 y 2.75 -> via1 on the met2 strip
    set xs [expr {$W-0.24}]
    cut $pVL 2.75
    alder::rect metal1 [expr {$pVL-0.145}] 2.635 [expr {$xs+0.16}] 2.865
    alder::rect metal1 [expr {$xs-0.16}] 2.59 [expr {$xs+0.16}] 2.91
    alder::rect m2c [expr {$xs-0.13}] 2.62 [expr {$xs+0.13}] 2.88
    alder::rect metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H
    alder::pin VDDL metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H power inout
}
