# alder_dcvs.tcl - DCVS v2 level converter body shared by the lsdcvs cells (issue 12).
#
# Circuit (cells/lsdcvs_*/*.cdl): VDDL input inverter NIA/PIA (A -> AB), lvt pull-downs N3 (A, on
# P) and N5 (AB, on Q), cross-coupled hvt pull-ups each with a series hvt pfet gated by the input
# (VPWR - P4(Q) - P4S(A) - P and VPWR - P6(P) - P6S(AB) - Q), hvt/svt output inverter X = !P.
#
# Columns, left to right (c = contact column, [g] = gate):
#   top:    VPWR c0 [Q] [A] c1 P | VPWR c2 [P] X [P] .. VPWR c4 [P] [AB] c5 Q     | AB c7 [A] c8 VDDL
#   bottom:   VGND  [A=N3] c1 P  | VGND c2 [P] X [P] .. VGND c4  . [AB] c5 Q [AB] c6 VGND | AB c7 [A] VGND
# Mid channel: poly contacts on lane 1 (y LANE1: A, P, AB, the input inverter's A) and lane 2
# (y LANE2: Q); li1 lane 1 carries P (c1 -> output gates) and AB (-> c7); met1 carries A (lane 1)
# and Q (lane 2, P4's gate -> c5). VDDL: c8 -> met1 -> via1 ->
# the full-height met2 strip at x = W - 0.24 (template VDDL pin).
namespace eval dcvs {}

set dcvs::LANE1 1.36
set dcvs::LANE2 1.84

# diffusion contact strip (licon of TYPE) centred on x with its li1 (0.08 beyond each end)
proc dcvs::con {type x y0 y1} {
    alder::rect $type [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    alder::rect li1 [expr {$x-0.085}] [expr {$y0-0.08}] [expr {$x+0.085}] [expr {$y1+0.08}]
}
proc dcvs::liv {x y0 y1} { alder::rect li1 [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1 }
# mcon on li1 with a met1 landing 0.23 tall x 0.29 wide (met1 encloses 0.06 in x, 0.03 in y)
proc dcvs::cut {x y} {
    alder::rect li1 [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# poly contact: poly pad 0.33 x 0.27, licon, li1 pad horizontal (pch) or vertical (pcv)
proc dcvs::ppad {x y} {
    alder::rect poly [expr {$x-0.165}] [expr {$y-0.135}] [expr {$x+0.165}] [expr {$y+0.135}]
    alder::rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
proc dcvs::pch {x y} {
    ppad $x $y
    alder::rect li1 [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
}
proc dcvs::pcv {x y} {
    ppad $x $y
    alder::rect li1 [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}
# gate: poly x0..x1 from y0 to y1, device layer DEV over the diffusion dy0..dy1
proc dcvs::gate {dev x0 x1 y0 y1 dy0 dy1} {
    alder::rect poly $x0 $y0 $x1 $y1
    alder::rect $dev $x0 $dy0 $x1 $dy1
}

# The whole cell body.
#   nf: output-inverter fingers (even), wno/wpo: finger widths; W: cell width.
#   wn3/ln3: N3 (lvt); wn5/ln5: N5 (lvt, 2 fingers of wn5); wpx: P4, P4S, P6, P6S widths (hvt, L 0.15);
#   wnia: NIA (svt, L 0.15); wpia/lpia: PIA (lvt, source VDDL).
proc dcvs::body {nf wno wpo W {wn3 0.70} {ln3 0.25} {wn5 0.5} {ln5 0.35} {wpx 0.8} {wnia 0.42} {wpia 1.0} {lpia 0.35}} {
    set H $::T(ROW_HEIGHT)
    set L1 $::dcvs::LANE1; set L2 $::dcvs::LANE2
    set py1 2.96                         ;# pfet band top (hvtp/lvtn 0.18 beyond: 0.38 apart across a flipped row)
    set ny0 0.37                         ;# nfet band bottom (output, N5, NIA)
    set ny0n3 0.37                       ;# N3 band bottom (lvtn 0.38 apart across a flipped row)

    # ---------------- P4 chain over N3 (left edge) ----------------
    set c0 0.27
    set c1 [expr {$c0 + 0.79}]
    set gQ [expr {$c1 - 0.575}]          ;# P4 gate (Q), L 0.15
    set gA [expr {$c1 - 0.215}]          ;# P4S gate (A), L 0.15; N3 right-aligned under it
    set pyx [expr {$py1 - $wpx}]
    alder::rect pdiff [expr {$c0-0.125}] $pyx [expr {$c1+0.125}] $py1
    gate pfethvt [expr {$gQ-0.075}] [expr {$gQ+0.075}] [expr {$L2-0.135}] [expr {$py1+0.13}] $pyx $py1
    set n3x1 [expr {$gA+0.075}]; set n3x0 [expr {$n3x1-$ln3}]
    set cg3 [expr {$n3x0-0.14}]          ;# N3 source (VGND)
    set n3y1 [expr {$ny0n3+$wn3}]
    alder::rect ndiff [expr {$cg3-0.125}] $ny0n3 [expr {$c1+0.125}] $n3y1
    gate nfetlvt $n3x0 $n3x1 [expr {$ny0n3-0.13}] [expr {$n3y1+0.13}] $ny0n3 $n3y1
    # A poly: N3 (wide) -> narrow up through the channel to P4S (top)
    gate pfethvt [expr {$gA-0.075}] $n3x1 [expr {$n3y1+0.13}] [expr {$py1+0.13}] $pyx $py1
    con pdc $c0 [expr {$pyx+0.06}] [expr {$py1-0.06}]
    liv $c0 [expr {$pyx+0.06}] $H
    con ndc $cg3 [expr {$ny0n3+0.06}] [expr {$n3y1-0.06}]
    liv $cg3 0 [expr {$n3y1-0.06}]
    con pdc $c1 [expr {$pyx+0.06}] [expr {$py1-0.06}]
    con ndc $c1 [expr {$ny0n3+0.06}] [expr {$n3y1-0.06}]
    liv $c1 [expr {$n3y1-0.14}] [expr {$pyx+0.14}]
    # Q contact (lane 2) left of the P4 gate; A contact (lane 1) left of the A gate, poly jog
    set xQ [expr {$gQ-0.09}]
    pch $xQ $L2
    set xA [expr {$cg3+0.04}]
    pch $xA $L1
    # the contact pad, the jog and N3's wide poly as one block up to the pad top (no notches)
    alder::rect poly $xA [expr {$L1-0.135}] [expr {$gA+0.075}] [expr {$L1+0.135}]
    alder::rect poly $n3x0 [expr {$n3y1+0.13}] $n3x1 [expr {$L1+0.135}]
    cut $xA $L1
    cut $xQ $L2

    # ---------------- output inverter (nf fingers) ----------------
    set c2 [expr {$c1 + 0.52}]
    set c4 [expr {$c2 + $nf*0.43}]
    set noy1 [expr {$ny0+$wno}]
    set poy0 [expr {$py1-$wpo}]
    set xcols {}; set scols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$c2 + $k*0.43}]
        if {$k % 2} { lappend xcols $x } else { lappend scols $x }
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$c2 + 0.215 + $k*0.43}] }
    foreach g $gates {
        alder::rect poly [expr {$g-0.075}] [expr {$ny0-0.13}] [expr {$g+0.075}] [expr {$py1+0.13}]
        alder::rect pfethvt [expr {$g-0.075}] $poy0 [expr {$g+0.075}] $py1
    }
    foreach x $xcols {
        con ndc $x [expr {$ny0+0.06}] [expr {$noy1-0.06}]
        con pdc $x [expr {$poy0+0.06}] [expr {$py1-0.06}]
        liv $x [expr {$noy1-0.14}] [expr {$poy0+0.14}]
    }
    foreach x $scols {
        con ndc $x [expr {$ny0+0.06}] [expr {$noy1-0.06}]
        liv $x 0 [expr {$noy1-0.06}]
        con pdc $x [expr {$poy0+0.06}] [expr {$py1-0.06}]
        liv $x [expr {$poy0+0.06}] $H
    }
    # X columns joined on li1 lane 2 (nf >= 4); X pin on the first X column
    set xa [lindex $xcols 0]; set xb [lindex $xcols end]
    if {$xb > $xa} {
        alder::rect li1 [expr {$xa-0.085}] [expr {$L2-0.085}] [expr {$xb+0.085}] [expr {$L2+0.085}]
    }
    alder::pin X li1 [expr {$xa-0.085}] [expr {$noy1-0.14}] [expr {$xa+0.085}] [expr {$poy0+0.14}] signal output
    # P: poly contact between c1 and c2 on lane 1, li1 to the P column c1; the poly bar runs on
    # lane 1 through every output gate to the P6 gate
    set xP [expr {$c1 + 0.28}]
    pch $xP $L1
    alder::rect li1 [expr {$c1-0.085}] [expr {$L1-0.085}] $xP [expr {$L1+0.085}]

    # ---------------- P6 chain over N5 ----------------
    set c5 [expr {$c4 + 0.79}]
    set gP6 [expr {$c4 + 0.215}]
    set gAB [expr {$c5 - 0.215}]
    alder::rect poly $xP [expr {$L1-0.075}] [expr {$gP6+0.075}] [expr {$L1+0.075}]
    # top diffusion: output pfets + P6 chain share VPWR at c4
    set pyo [expr {min($poy0, $pyx)}]
    alder::rect pdiff [expr {$c2-0.125}] $poy0 [expr {$c4+0.125}] $py1
    alder::rect pdiff [expr {$c4-0.125}] $pyx [expr {$c5+0.125}] $py1
    gate pfethvt [expr {$gP6-0.075}] [expr {$gP6+0.075}] [expr {$L1-0.075}] [expr {$py1+0.13}] $pyx $py1
    # N5: two lvt fingers VGND(c4..) [AB] c5 Q [AB] c6 VGND, joined by a poly bar under the diffusion
    set n5y1 [expr {$ny0+$wn5}]
    set n5a1 [expr {$c5-0.14}]; set n5a0 [expr {$n5a1-$ln5}]
    set n5b0 [expr {$c5+0.14}]; set n5b1 [expr {$n5b0+$ln5}]
    set c6 [expr {$n5b1+0.14}]
    gate nfetlvt $n5a0 $n5a1 0.11 [expr {$n5y1+0.13}] $ny0 $n5y1
    gate nfetlvt $n5b0 $n5b1 0.11 [expr {$n5y1+0.13}] $ny0 $n5y1
    alder::rect poly $n5a0 0.11 $n5b1 0.26
    # AB poly up from N5's first finger (narrow) to P6S (top)
    gate pfethvt [expr {$gAB-0.075}] $n5a1 [expr {$n5y1+0.13}] [expr {$py1+0.13}] $pyx $py1
    # bottom diffusion: output nfets .. N5 (one strip, VGND shared at c4); NIA on its own strip
    alder::rect ndiff [expr {$c2-0.125}] $ny0 [expr {$c4+0.125}] $noy1
    alder::rect ndiff [expr {$c4-0.125}] $ny0 [expr {$c6+0.125}] $n5y1
    # contacts: c4 (VGND/VPWR, shared), c5 (Q), c6 (VGND)
    con ndc $c4 [expr {$ny0+0.06}] [expr {min($noy1, $n5y1)-0.06}]
    con pdc $c4 [expr {max($poy0, $pyx)+0.06}] [expr {$py1-0.06}]
    con ndc $c5 [expr {$ny0+0.06}] [expr {$n5y1-0.06}]
    con pdc $c5 [expr {$pyx+0.06}] [expr {$py1-0.06}]
    liv $c5 [expr {$n5y1-0.14}] [expr {$pyx+0.14}]
    con ndc $c6 [expr {$ny0+0.06}] [expr {$n5y1-0.06}]
    liv $c6 0 [expr {$n5y1-0.06}]
    # Q: met1 lane 2 from P4's gate contact to c5
    cut $c5 $L2
    alder::rect metal1 [expr {$xQ-0.145}] [expr {$L2-0.115}] [expr {$c5+0.145}] [expr {$L2+0.115}]
    # AB contact on lane 1 right of c5 (on N5's second finger, extended up)
    set xAB [expr {$c5 + 0.38}]
    alder::rect poly $n5b0 [expr {$n5y1+0.13}] $n5b1 [expr {$L1-0.135}]
    pcv $xAB $L1

    # ---------------- input inverter: AB column c7, NIA (bottom) under PIA (top, source VDDL) ------
    # one A poly: NIA (L 0.15) left-aligned under PIA (L lpia); c8 VDDL (top), c8 VGND (bottom)
    set c7 [expr {$c6 + 0.52}]
    set c8 [expr {$c7 + 0.28 + $lpia}]
    set c8n [expr {$c7 + 0.43}]
    set g0 [expr {$c7 + 0.14}]
    set niay1 [expr {$ny0+$wnia}]
    set piay0 [expr {$py1-$wpia}]
    alder::rect ndiff [expr {$c7-0.125}] $ny0 [expr {$c8n+0.125}] $niay1
    alder::rect pdiff [expr {$c7-0.125}] $piay0 [expr {$c8+0.125}] $py1
    gate nfet $g0 [expr {$g0+0.15}] [expr {$ny0-0.13}] [expr {$L1-0.135}] $ny0 $niay1
    gate pfetlvt $g0 [expr {$g0+$lpia}] [expr {$L1-0.135}] [expr {$py1+0.13}] $piay0 $py1
    con ndc $c7 [expr {$ny0+0.06}] [expr {$niay1-0.06}]
    con pdc $c7 [expr {$piay0+0.06}] [expr {$py1-0.06}]
    liv $c7 [expr {$niay1-0.14}] [expr {$piay0+0.14}]
    con ndc $c8n [expr {$ny0+0.06}] [expr {$niay1-0.06}]
    liv $c8n 0 [expr {$niay1-0.06}]
    con pdc $c8 [expr {$piay0+0.06}] [expr {$py1-0.06}]
    # AB li1 lane 1: AB contact -> c7
    alder::rect li1 [expr {$xAB-0.085}] [expr {$L1-0.085}] $c7 [expr {$L1+0.085}]
    # A contact of the input inverter on lane 1, right of c7
    set xI [expr {$c7 + 0.34}]
    pcv $xI $L1
    cut $xI $L1
    # A met1 on lane 1 from N3/P4S's contact to the input inverter's; A pin on it
    alder::rect metal1 [expr {$xA-0.145}] [expr {$L1-0.115}] [expr {$xI+0.145}] [expr {$L1+0.115}]
    alder::pin A metal1 [expr {$xA-0.145}] [expr {$L1-0.115}] [expr {$xI+0.145}] [expr {$L1+0.115}] signal input

    # ---------------- VDDL: c8 -> met1 -> via1 -> met2 strip ----------------
    set xs [expr {$W - $::T(VDDL_X_FROM_RIGHT)}]
    set yv 2.55
    cut $c8 $yv
    alder::rect metal1 [expr {$c8-0.145}] [expr {$yv-0.16}] [expr {$xs+0.16}] [expr {$yv+0.16}]
    alder::rect m2c [expr {$xs-0.13}] [expr {$yv-0.13}] [expr {$xs+0.13}] [expr {$yv+0.13}]
    set hw [expr {$::T(VDDL_MET2_WIDTH)/2.0}]
    alder::rect metal2 [expr {$xs-$hw}] 0 [expr {$xs+$hw}] $H
    alder::pin VDDL metal2 [expr {$xs-$hw}] 0 [expr {$xs+$hw}] $H power inout
    return [list $c8 [expr {$c8+0.125}]]
}
