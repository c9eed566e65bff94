# alder_lsg.tcl - small drawing helpers shared by the level-converting gates (lsnand2_1, lsnor2_1)
# (um, cell space; same conventions as tech/magic/alder.tcl).
namespace eval lsg {}
proc lsg::liv {x y0 y1} { alder::rect li1 [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1 }
proc lsg::con {type x y0 y1} {
    alder::rect $type [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    alder::rect li1 [expr {$x-0.085}] [expr {$y0-0.08}] [expr {$x+0.085}] [expr {$y1+0.08}]
}
proc lsg::cut {x y} {
    alder::rect li1 [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
# poly contact, li1 pad horizontal (pch) or vertical (pcv); poly pad 0.27 x 0.33
proc lsg::pch {x y} {
    alder::rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    alder::rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect li1 [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
}
proc lsg::pcv {x y} {
    alder::rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    alder::rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    alder::rect li1 [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}
# vertical gate of length L centred on x from y0 to y1, device type DEV over diff dy0..dy1
proc lsg::gate {x y0 y1 L {dev ""} {dy0 0} {dy1 0}} {
    alder::rect poly [expr {$x-$L/2.0}] $y0 [expr {$x+$L/2.0}] $y1
    if {$dev ne ""} { alder::rect $dev [expr {$x-$L/2.0}] $dy0 [expr {$x+$L/2.0}] $dy1 }
}
# met1 rectangle
proc lsg::m1 {x0 y0 x1 y1} { alder::rect metal1 $x0 $y0 $x1 $y1 }
