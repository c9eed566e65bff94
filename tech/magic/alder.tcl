# alder.tcl - Magic Tcl procedures for the alder_sc fallback generator.
#
# Every number comes from tech/template.py through the generated array ::T
# (build/tech/template.tcl). Coordinates are micrometres in cell space:
# origin at the lower-left corner of the cell boundary.
namespace eval alder {
    variable W 0
    variable cell ""
}

proc alder::um {v} { return [format "%.3fum" $v] }

# Paint LAYER on the rectangle (x0,y0)-(x1,y1).
proc alder::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Start a new cell NAME that is SITES sites wide.
proc alder::begin {name sites} {
    variable W; variable cell
    set cell $name
    set W [expr {$sites * $::T(SITE_WIDTH)}]
    drc off
    snap internal
    load $name -silent
    box values 0 0 0 0
    property FIXED_BBOX "0 0 [expr {round($W/$::T(GRID))}] [expr {round($::T(ROW_HEIGHT)/$::T(GRID))}]"
    return $W
}

# A label on LAYER over the rectangle, made a port with USE and CLASS.
proc alder::pin {name layer x0 y0 x1 y1 use class} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
    port use $use
    port class $class
}

# VGND/VPWR rails (li1 + met1, one mcon per site), n-well rectangle, body labels.
proc alder::rails {} {
    variable W
    set H $::T(ROW_HEIGHT)
    set hl [expr {$::T(RAIL_LI1_WIDTH)/2.0}]
    set hm [expr {$::T(RAIL_MET1_WIDTH)/2.0}]
    set e $::T(NWELL_EXT)
    rect nwell [expr {-$e}] $::T(NWELL_Y0) [expr {$W+$e}] [expr {$H+$e}]
    foreach y [list 0 $H] {
        rect li1 0 [expr {$y-$hl}] $W [expr {$y+$hl}]
        rect metal1 0 [expr {$y-$hm}] $W [expr {$y+$hm}]
        set m [expr {$::T(MCON)/2.0}]
        for {set x $::T(M1_TRACK_X0)} {$x < $W} {set x [expr {$x + $::T(RAIL_MCON_PITCH)}]} {
            rect mcon [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
        }
    }
    pin VGND metal1 0 [expr {-$hm}] $W $hm ground inout
    pin VPWR metal1 0 [expr {$H-$hm}] $W [expr {$H+$hm}] power inout
    pin VPB nwell 0 [expr {$H-0.1}] $W $H power inout
    rect pwell 0 0 $W $::T(NWELL_Y0)
    pin VNB pwell 0 0 $W 0.1 ground inout
}

# Diffusion contact strip of TYPE (ndc, pdc, psc, nsc) centred on x, with li1
# extended LI1_ENC_LICON_END past both ends.
proc alder::contact {type x y0 y1} {
    set m [expr {$::T(MCON)/2.0}]
    set e $::T(LI1_ENC_LICON_END)
    rect $type [expr {$x-$m}] $y0 [expr {$x+$m}] $y1
    rect li1 [expr {$x-$m}] [expr {$y0-$e}] [expr {$x+$m}] [expr {$y1+$e}]
}

# Poly contact centred on (x,y): poly pad, licon, li1 pad.
proc alder::pcon {x y} {
    set m [expr {$::T(MCON)/2.0}]
    rect poly [expr {$x-$m-0.08}] [expr {$y-$m-0.05}] [expr {$x+$m+0.08}] [expr {$y+$m+0.05}]
    rect pc [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect li1 [expr {$x-$m}] [expr {$y-$m-0.08}] [expr {$x+$m}] [expr {$y+$m+0.08}]
}

# Vertical gate of length L centred on x from y0 to y1; FLAVOR may be a Magic
# device type (nfetlvt, pfetlvt, pfethvt) painted where the gate crosses diff.
proc alder::gate {x y0 y1 {L 0.15}} {
    rect poly [expr {$x-$L/2.0}] $y0 [expr {$x+$L/2.0}] $y1
}

# mcon with met1 landing at (x,y).
proc alder::mcon {x y} {
    set m [expr {$::T(MCON)/2.0}]
    rect li1 [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect mcon [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect metal1 [expr {$x-$m-0.03}] [expr {$y-$m-0.06}] [expr {$x+$m+0.03}] [expr {$y+$m+0.06}]
}

# Track x closest to and right of x (pin-access column).
proc alder::track_right {x} {
    set p $::T(M1_TRACK_PITCH_X); set x0 $::T(M1_TRACK_X0)
    return [expr {$x0 + ceil(($x - $x0)/$p - 1e-9) * $p}]
}

# One static CMOS inverter stage: NF fingers of WN/WP, contact columns at
# C0 + GATE_PITCH*k. Even columns are sources (to the rails), odd columns are
# drains joined in the mid channel. The gates share a poly bar with its poly
# contact at column 0 (a source column, which leaves the mid channel free).
# Returns {in_x out_x0 out_x1}: input pad x, output bar extent.
proc alder::inv_stage {c0 nf wn wp} {
    set H $::T(ROW_HEIGHT); set p $::T(GATE_PITCH); set m [expr {$::T(MCON)/2.0}]
    set ny0 $::T(NDIFF_Y0); set ny1 [expr {$ny0 + $wn}]
    set py1 $::T(PDIFF_Y1); set py0 [expr {$py1 - $wp}]
    set ed [expr {$m + $::T(DIFF_ENC_LICON_SIDE)}]
    set xl [expr {$c0 - $ed}]; set xr [expr {$c0 + $nf*$p + $ed}]
    rect ndiff $xl $ny0 $xr $ny1
    rect pdiff $xl $py0 $xr $py1
    set gy $::T(GATE_Y)
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$c0 + $p/2.0 + $k*$p}]
        gate $gx [expr {$ny0-0.13}] [expr {$py1+0.13}]
    }
    # poly bar joining the gates, contact on column 0
    rect poly [expr {$c0-$m-0.08}] [expr {$gy-$m-0.05}] [expr {$c0+($nf-1)*$p+$p/2.0+0.075}] [expr {$gy+$m+0.05}]
    pcon $c0 $gy
    # contact strips: keep source li1 clear of the mid channel
    set e $::T(DIFF_ENC_LICON_END)
    set ns0 [expr {$ny0+$e}]; set ns1 [expr {$ny1-$e}]
    set ps0 [expr {$py0+$e}]; set ps1 [expr {$py1-$e}]
    set ns1s [expr {min($ns1, $::T(NSRC_LICON_TOP))}]
    set ps0s [expr {max($ps0, $::T(PSRC_LICON_BOT))}]
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$c0 + $k*$p}]
        if {$k % 2 == 0} {
            contact ndc $x $ns0 $ns1s
            rect li1 [expr {$x-$m}] 0 [expr {$x+$m}] [expr {$ns1s+0.08}]
            contact pdc $x $ps0s $ps1
            rect li1 [expr {$x-$m}] [expr {$ps0s-0.08}] [expr {$x+$m}] $H
        } else {
            contact ndc $x $ns0 $ns1
            contact pdc $x $ps0 $ps1
            rect li1 [expr {$x-$m}] [expr {$ns0-0.08}] [expr {$x+$m}] [expr {$ps1+0.08}]
            lappend drains $x
        }
    }
    set d0 [lindex $drains 0]; set d1 [lindex $drains end]
    set ox0 [expr {$d0-$m}]
    set ox1 [expr {max($d1, [track_right [expr {$d0+0.01}]]) + $m}]
    rect li1 $ox0 $::T(OUT_BAR_Y0) $ox1 $::T(OUT_BAR_Y1)
    return [list $c0 $ox0 $ox1]
}

# Input pin pad: extend the poly-contact li1 pad of column C0 left to the
# access track x = 0.24 and up to cover the mid track.
proc alder::input_pad {name c0} {
    set m [expr {$::T(MCON)/2.0}]
    set x0 [expr {$::T(M1_TRACK_X0) - $m}]
    set y0 [expr {$::T(GATE_Y)-$m-0.08}]
    rect li1 $x0 $y0 [expr {$c0+$m}] $::T(OUT_BAR_Y1)
    pin $name li1 $x0 $y0 [expr {$c0+$m}] $::T(OUT_BAR_Y1) signal input
}

# Write the cell: .mag and GDS into the current directory.
proc alder::finish {} {
    variable cell
    select top cell
    save $cell
    gds write $cell.gds
}
