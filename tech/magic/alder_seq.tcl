# alder_seq.tcl - extra Magic Tcl procedures for the sequential cells (dfxtp family).
# Sourced by the cell sources after alder.tcl; same conventions (um, cell space).
#
# Routing scheme of the flops (see cells/dfxtp_1/alder_sc__dfxtp_1.tcl):
#  - li1 runs horizontally in the mid channel (clock lanes, gate pads);
#  - contact columns whose n and p contacts must be joined across those lanes
#    use a vertical met1 strip (mcon on each contact) instead of li1;
#  - gate contacts (seq::pcon_h / seq::pcon_v) sit in the mid channel.
namespace eval seq {}

# Poly contact at (x,y) whose li1 pad runs horizontally (0.33 wide, 0.17 tall)
# and whose poly pad runs vertically (0.27 wide, 0.33 tall).
proc seq::pcon_h {x y} {
    set m [expr {$::T(MCON)/2.0}]
    alder::rect poly [expr {$x-$m-0.05}] [expr {$y-$m-0.08}] [expr {$x+$m+0.05}] [expr {$y+$m+0.08}]
    alder::rect pc [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    alder::rect li1 [expr {$x-$m-0.08}] [expr {$y-$m}] [expr {$x+$m+0.08}] [expr {$y+$m}]
}

# Poly contact at (x,y) with li1 pad vertical (0.17 wide, 0.33 tall).
proc seq::pcon_v {x y} {
    set m [expr {$::T(MCON)/2.0}]
    alder::rect poly [expr {$x-$m-0.05}] [expr {$y-$m-0.08}] [expr {$x+$m+0.05}] [expr {$y+$m+0.08}]
    alder::rect pc [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    alder::rect li1 [expr {$x-$m}] [expr {$y-$m-0.08}] [expr {$x+$m}] [expr {$y+$m+0.08}]
}

# li1 wire of width 0.17 between two points (horizontal or vertical, or an L
# going first horizontally at y0 then vertically at x1).
proc seq::li {x0 y0 x1 y1} {
    set m [expr {$::T(MCON)/2.0}]
    if {$x0 > $x1} {set t $x0; set x0 $x1; set x1a $t} else {set x1a $x1}
    alder::rect li1 [expr {$x0-$m}] [expr {$y0-$m}] [expr {$x1a+$m}] [expr {$y0+$m}]
    set ya [expr {min($y0,$y1)}]; set yb [expr {max($y0,$y1)}]
    alder::rect li1 [expr {$x1-$m}] [expr {$ya-$m}] [expr {$x1+$m}] [expr {$yb+$m}]
}

# mcon at (x,y) with only the li1 square under it (no met1).
proc seq::cut {x y} {
    set m [expr {$::T(MCON)/2.0}]
    alder::rect li1 [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    alder::rect mcon [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
}

# Vertical met1 strip at x from mcon at y0 to mcon at y1 (cuts included).
proc seq::m1v {x y0 y1} {
    set m [expr {$::T(MCON)/2.0}]
    cut $x $y0; cut $x $y1
    alder::rect metal1 [expr {$x-$m-0.03}] [expr {min($y0,$y1)-$m-0.06}] [expr {$x+$m+0.03}] [expr {max($y0,$y1)+$m+0.06}]
}

# Horizontal met1 strip at y from x0 to x1 (0.23 tall); CUTS: x list of mcons on it.
proc seq::m1h {y x0 x1 {cuts {}}} {
    set m [expr {$::T(MCON)/2.0}]
    foreach c $cuts { cut $c $y }
    alder::rect metal1 [expr {min($x0,$x1)-$m-0.06}] [expr {$y-$m-0.03}] [expr {max($x0,$x1)+$m+0.06}] [expr {$y+$m+0.03}]
}

# Contact strip on column x over a diffusion y0..y1 (licon DIFF_ENC_LICON_END inside).
proc seq::col {type x y0 y1} {
    set e $::T(DIFF_ENC_LICON_END)
    alder::contact $type $x [expr {$y0+$e}] [expr {$y1-$e}]
}
