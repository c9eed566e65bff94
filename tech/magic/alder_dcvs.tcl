# alder_dcvs.tcl - DCVS v2 level converter body shared by the lsdcvs cells (issue 12).
#
# Circuit (cells/lsdcvs_*/*.cdl): VDDL input inverter NIA/PIA (A -> AB), lvt pull-downs N3 (A, on
# P) and N5 (AB, on Q), cross-coupled hvt pull-ups each with a series hvt pfet gated by the input
# (VPWR - P4(Q) - P4S(A) - P and VPWR - P6(P) - P6S(AB) - Q), hvt/svt output inverter X = !P.
#
# Floorplan: the input inverter sits between the two DCVS halves, so A (the feeder's load) and
# AB (PIA's load, the slow edge at ss -40C) stay short; P and Q, which are driven by VDDH devices,
# take the long routes. Columns, left to right (c = contact column, [g] = gate):
#   top:    VPWR c2 [P] X [P] VPWR c4 | P c1 [A] [Q] VPWR c0 | VDDL c7 [A] AB c8 | Q c5 [AB] [P] VPWR c6
#   bottom: VGND c2 [P] X [P] VGND c4 | P c1 [A] VGND cn     |   VGND [A] AB c8   | Q c5 [AB] VGND c6
# Mid channel (between the nfet and pfet bands): poly contacts on lane 1 (y LANE1: P, A twice, AB)
# and lane 2 (y LANE2: Q at P4, P at P6). li1 on lane 1: P (c1 -> output gates), A (N3/P4S ->
# input inverter), AB (c8 -> N5/P6S). met1: Q on lane 2 (P4 -> c5), P at y YP (c1 -> P6), VDDL at
# y YV (c7 -> via1 -> the full-height met2 strip at x = W - 0.24, template VDDL pin).
# The pfet band ends at 2.96 and the lvt nfet band starts at 0.37, so hvtp/lvtn (0.18 beyond the
# devices) stay 0.38 apart across the shared rail of a flipped row.
namespace eval dcvs {}

set dcvs::LANE1 1.36
set dcvs::LANE2 1.84
set dcvs::YP 2.30
set dcvs::YV 2.75

# diffusion contact strip (licon of TYPE) centred on x with its li1 (0.08 beyond each end)
proc dcvs::con {type x y0 y1} {
    alder::rect $type [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    alder::rect li1 [expr {$x-0.085}] [expr {$y0-0.08}] [expr {$x+0.085}] [expr {$y1+0.08}]
}
proc dcvs::liv {x y0 y1} { alder::rect li1 [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1 }
proc dcvs::lih {x0 x1 y} { alder::rect li1 $x0 [expr {$y-0.085}] $x1 [expr {$y+0.085}] }
# mcon on li1 with a met1 landing 0.23 tall x 0.29 wide (met1 encloses 0.06 in x, 0.03 in y)
proc dcvs::cut {x y} {
    alder::rect li1 [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# horizontal met1 line 0.23 wide at y from x0 to x1 (ends at mcon landings)
proc dcvs::m1h {x0 x1 y} { alder::rect metal1 [expr {$x0-0.145}] [expr {$y-0.115}] [expr {$x1+0.145}] [expr {$y+0.115}] }
# poly contact: poly pad 0.33 x 0.27, licon, li1 pad horizontal (pch) or vertical (pcv)
proc dcvs::ppad {x y} {
    alder::rect poly [expr {$x-0.165}] [expr {$y-0.135}] [expr {$x+0.165}] [expr {$y+0.135}]
    alder::rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
proc dcvs::pch {x y} { ppad $x $y; lih [expr {$x-0.165}] [expr {$x+0.165}] $y }
proc dcvs::pcv {x y} {
    ppad $x $y
    alder::rect li1 [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}
# poly x0..x1 from y0 to y1; device type DEV painted where it crosses the band dy0..dy1
proc dcvs::gate {dev x0 x1 y0 y1 dy0 dy1} {
    alder::rect poly $x0 $y0 $x1 $y1
    alder::rect $dev $x0 $dy0 $x1 $dy1
}
# a diffusion strip between contact columns xa..xb (0.125 beyond each column centre)
proc dcvs::diff {type xa xb y0 y1} { alder::rect $type [expr {$xa-0.125}] $y0 [expr {$xb+0.125}] $y1 }
# source column to a rail: contact strip and li1 to the rail at the band's far side
proc dcvs::src_n {x y0 y1} { con ndc $x [expr {$y0+0.06}] [expr {$y1-0.06}]; liv $x 0 [expr {$y1-0.06}] }
proc dcvs::src_p {x y0 y1} { con pdc $x [expr {$y0+0.06}] [expr {$y1-0.06}]; liv $x [expr {$y0+0.06}] $::T(ROW_HEIGHT) }

# One DCVS half: drain column c shared by the two bands; top: c [g0] [g1] VPWR (a two-pfet hvt
# stack of width wp, L 0.15, g0 the input-gated series device), bottom: c [g0] VGND (one lvt nfet
# wn / ln, left-aligned under g0 on the same poly). g1 is top-only, its poly starting at lane 2's
# contact. Returns {top VPWR column, bottom VGND column, g0 left edge, g1 centre}.
proc dcvs::half {c wp wn ln py1 ny0 L1 L2} {
    set ct [expr {$c + 0.79}]
    set cb [expr {$c + 0.28 + $ln}]
    set g0 [expr {$c + 0.14}]
    set g1 [expr {$c + 0.575}]
    set py0 [expr {$py1-$wp}]
    set ny1 [expr {$ny0+$wn}]
    alder::rect pdiff [expr {$c-0.125}] $py0 [expr {$ct+0.125}] $py1
    diff ndiff $c $cb $ny0 $ny1
    gate nfetlvt $g0 [expr {$g0+$ln}] [expr {$ny0-0.13}] [expr {$L1+0.075}] $ny0 $ny1
    gate pfethvt $g0 [expr {$g0+0.15}] [expr {$L1+0.075}] [expr {$py1+0.13}] $py0 $py1
    gate pfethvt [expr {$g1-0.075}] [expr {$g1+0.075}] [expr {$L2-0.135}] [expr {$py1+0.13}] $py0 $py1
    con ndc $c [expr {$ny0+0.06}] [expr {$ny1-0.06}]
    con pdc $c [expr {$py0+0.06}] [expr {$py1-0.06}]
    liv $c [expr {$ny1-0.14}] [expr {$py0+0.14}]
    src_n $cb $ny0 $ny1
    src_p $ct $py0 $py1
    return [list $ct $cb $g0 $g1]
}

# The whole cell body.
#   nf: output-inverter fingers (even), wno/wpo: their widths; W: cell width.
#   wn3/ln3: N3 (lvt); wn5/ln5: N5 (lvt); wp4: P4 and P4S; wp6: P6 and P6S (hvt, L 0.15);
#   wnia: NIA (svt, L 0.15); wpia/lpia: PIA (lvt, source VDDL).
proc dcvs::body {nf wno wpo W {wn3 0.70} {ln3 0.25} {wn5 0.70} {ln5 0.25} {wp4 0.8} {wp6 0.42}
                 {wnia 0.42} {wpia 1.15} {lpia 0.38}} {
    set H $::T(ROW_HEIGHT)
    set L1 $::dcvs::LANE1; set L2 $::dcvs::LANE2
    set py1 2.96
    set ny0 0.37

    # ---------------- output inverter (nf fingers) ----------------
    set c2 0.28
    set c4 [expr {$c2 + $nf*0.43}]
    set noy1 [expr {$ny0+$wno}]
    set poy0 [expr {$py1-$wpo}]
    diff ndiff $c2 $c4 $ny0 $noy1
    diff pdiff $c2 $c4 $poy0 $py1
    set xcols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$c2 + $k*0.43}]
        if {$k % 2} {
            lappend xcols $x
            con ndc $x [expr {$ny0+0.06}] [expr {$noy1-0.06}]
            con pdc $x [expr {$poy0+0.06}] [expr {$py1-0.06}]
            liv $x [expr {$noy1-0.14}] [expr {$poy0+0.14}]
        } else {
            src_n $x $ny0 $noy1
            src_p $x $poy0 $py1
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        set g [expr {$c2 + 0.215 + $k*0.43}]
        alder::rect poly [expr {$g-0.075}] [expr {$ny0-0.13}] [expr {$g+0.075}] [expr {$py1+0.13}]
        alder::rect pfethvt [expr {$g-0.075}] $poy0 [expr {$g+0.075}] $py1
    }
    set xa [lindex $xcols 0]; set xb [lindex $xcols end]
    if {$xb > $xa} { lih [expr {$xa-0.085}] [expr {$xb+0.085}] $L2 }
    # X pin on the first X column, widened to hold a whole mcon on the nearest site track x
    set tx [expr {$::T(M1_TRACK_X0) + round(($xa - $::T(M1_TRACK_X0)) / $::T(M1_TRACK_PITCH_X)) * $::T(M1_TRACK_PITCH_X)}]
    set xl [expr {min($xa, $tx)-0.085}]; set xr [expr {max($xa, $tx)+0.085}]
    alder::rect li1 $xl [expr {$noy1-0.14}] $xr [expr {$poy0+0.14}]
    alder::pin X li1 $xl [expr {$noy1-0.14}] $xr [expr {$poy0+0.14}] signal output

    # ---------------- P4 chain over N3 ----------------
    set c1 [expr {$c4 + 0.52}]
    lassign [half $c1 $wp4 $wn3 $ln3 $py1 $ny0 $L1 $L2] c0 cn gA0 gQ
    # A: poly jog on lane 1 under the Q gate's x to a contact past it
    set xA [expr {$c1 + 0.70}]
    alder::rect poly $gA0 [expr {$L1-0.135}] $xA [expr {$L1+0.135}]
    pch $xA $L1
    # Q: contact on lane 2 right of the Q gate
    set xQ [expr {$c1 + 0.665}]
    pch $xQ $L2
    # P: contact between c4 and c1 on lane 1 (li1 to c1); the poly bar joins every output gate
    set xP [expr {$c1 - 0.28}]
    pch $xP $L1
    lih $xP $c1 $L1
    alder::rect poly [expr {$c2+0.14}] [expr {$L1-0.075}] $xP [expr {$L1+0.075}]

    # ---------------- input inverter: VDDL c7 [A] AB c8 (top), VGND [A] AB c8 (bottom) ----------
    set c7 [expr {$c0 + 0.52}]
    set c8 [expr {$c7 + 0.28 + $lpia}]
    set cs [expr {$c8 - 0.43}]          ;# NIA source (VGND)
    set piay0 [expr {$py1-$wpia}]
    set niay1 [expr {$ny0+$wnia}]
    alder::rect pdiff [expr {$c7-0.125}] $piay0 [expr {$c8+0.125}] $py1
    diff ndiff $cs $c8 $ny0 $niay1
    set gI1 [expr {$c8 - 0.14}]         ;# A poly right edge (PIA top, NIA bottom, right-aligned)
    gate nfet [expr {$gI1-0.15}] $gI1 [expr {$ny0-0.13}] [expr {$L1+0.075}] $ny0 $niay1
    gate pfetlvt [expr {$gI1-$lpia}] $gI1 [expr {$L1-0.075}] [expr {$py1+0.13}] $piay0 $py1
    con pdc $c7 [expr {$piay0+0.06}] [expr {$py1-0.06}]
    con pdc $c8 [expr {$piay0+0.06}] [expr {$py1-0.06}]
    con ndc $c8 [expr {$ny0+0.06}] [expr {$niay1-0.06}]
    liv $c8 [expr {$niay1-0.14}] [expr {$piay0+0.14}]
    src_n $cs $ny0 $niay1
    set xI [expr {$c8 - 0.42}]
    pcv $xI $L1
    # A li1 on lane 1 between the two A contacts; A pin on it. Router access: the lane is off the
    # met1 track y (tech/template.py M1_TRACK_Y0 + k x pitch), so at each site track x along it the li1 reaches down over a
    # whole mcon on the track below (clear of N3's source column cn by li spacing)
    set a0 [expr {$xA-0.165}]; set a1 [expr {$xI+0.085}]
    lih $a0 $a1 $L1
    alder::pin A li1 $a0 [expr {$L1-0.085}] $a1 [expr {$L1+0.085}] signal input
    set m [expr {$::T(MCON)/2.0}]
    set ya [expr {$::T(M1_TRACK_Y0) + floor(($L1 - $::T(M1_TRACK_Y0)) / $::T(M1_TRACK_PITCH_Y)) * $::T(M1_TRACK_PITCH_Y)}]
    for {set x [alder::track_right [expr {max($a0, $cn+0.34)+$m}]]} {$x+$m <= $a1} {set x [expr {$x+$::T(M1_TRACK_PITCH_X)}]} {
        alder::rect li1 [expr {$x-$m}] [expr {$ya-$m}] [expr {$x+$m}] [expr {$L1+0.085}]
        alder::pin A li1 [expr {$x-$m}] [expr {$ya-$m}] [expr {$x+$m}] [expr {$L1+0.085}] signal input
    }

    # ---------------- P6 chain over N5: Q c5 [AB] [P] VPWR c6 (top), Q c5 [AB] VGND c6 (bottom) --
    set c5 [expr {$c8 + 0.60}]
    lassign [half $c5 $wp6 $wn5 $ln5 $py1 $ny0 $L1 $L2] c6t c6 gB0 gP
    # AB: contact between c8 and c5 on lane 1 (li1 from c8), poly under the Q column to the gate
    set xB [expr {$c5 - 0.36}]
    pcv $xB $L1
    alder::rect li1 $c8 [expr {$L1-0.165}] $xB [expr {$L1+0.165}]
    alder::rect poly $xB [expr {$L1-0.075}] $gB0 [expr {$L1+0.075}]
    # P6's gate contact on lane 2
    set xP6 [expr {$c5 + 0.665}]
    pch $xP6 $L2

    # ---------------- met1: Q (lane 2), P (y YP), VDDL (y YV) ----------------
    cut $xQ $L2
    cut $c5 $L2
    m1h $xQ $c5 $L2
    set yp $::dcvs::YP
    cut $c1 $yp
    cut $xP6 $L2
    m1h $c1 $xP6 $yp
    alder::rect metal1 [expr {$xP6-0.115}] [expr {$L2-0.115}] [expr {$xP6+0.115}] [expr {$yp+0.115}]
    set yv $::dcvs::YV
    set xs [expr {$W - $::T(VDDL_X_FROM_RIGHT)}]
    cut $c7 $yv
    alder::rect metal1 [expr {$c7-0.145}] [expr {$yv-0.115}] [expr {$xs+0.16}] [expr {$yv+0.115}]
    alder::rect metal1 [expr {$xs-0.16}] [expr {$yv-0.16}] [expr {$xs+0.16}] [expr {$yv+0.16}]
    alder::rect m2c [expr {$xs-0.13}] [expr {$yv-0.13}] [expr {$xs+0.13}] [expr {$yv+0.13}]
    set hw [expr {$::T(VDDL_MET2_WIDTH)/2.0}]
    alder::rect metal2 [expr {$xs-$hw}] 0 [expr {$xs+$hw}] $H
    alder::pin VDDL metal2 [expr {$xs-$hw}] 0 [expr {$xs+$hw}] $H power inout
    return [expr {$c6t + 0.125}]
}
