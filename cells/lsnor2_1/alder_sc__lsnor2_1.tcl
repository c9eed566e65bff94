# alder_sc__lsnor2_1 - Magic Tcl layout source: level-converting NOR2 (DCVS), X = !(A|B).
# Netlist: cells/lsnor2_1/alder_sc__lsnor2_1.cdl. Left to right:
#   VDDL input inverters (AB | A | G/VDDL | B | BB; lvt pfets from VDDL) |
#   N3A/N3B lvt pull-downs of P (G A P A G B P B G) under P4/P6 (hvt L 0.6: P|P4|VPWR|P6|Q) |
#   N5B lvt (BB, G-S1) | N5A lvt (AB, S1-Q) | output inverter (gate Q) | VDDL met2 strip.
# li1 lanes: P y 1.675 (N3 drains, P4 drain, P6 gate), Q y 2.02 (P4 gate ... output gate).
# met1: A y 1.06, B y 1.82, AB y 0.555 then y 1.06, BB y 2.30, S1 y 0.555, VDDL y 2.75.
source [file join [file dirname [info script]] ../../tech/magic/alder_lsg.tcl]
set SITES 25
set W [alder::begin alder_sc__lsnor2_1 $SITES]
alder::rails
set H $::T(ROW_HEIGHT)

# ---- input inverters ----
alder::rect ndiff 0.195 0.33 2.005 0.75
alder::rect pdiff 0.195 2.26 2.005 2.96
foreach {g} {0.71 1.49} {
    lsg::gate $g 0.20 2.13 0.15
    lsg::gate $g 2.13 3.09 0.5 pfetlvt 2.26 2.96
}
lsg::con ndc 0.32 0.39 0.69
lsg::con pdc 0.32 2.32 2.90
lsg::liv 0.32 0.31 2.98
lsg::con ndc 1.88 0.39 0.69
lsg::con pdc 1.88 2.32 2.90
lsg::liv 1.88 0.31 2.98
lsg::con ndc 1.10 0.39 0.56
lsg::liv 1.10 0 0.56
lsg::con pdc 1.10 2.40 2.90
# A: contact right of the A gate, pin on (0.72, 1.295)
alder::rect poly 0.785 1.135 1.055 1.465
alder::rect pc 0.835 1.215 1.005 1.385
alder::rect li1 0.635 1.135 1.005 1.465
alder::pin A li1 0.635 1.135 1.005 1.465 signal input
lsg::cut 0.92 1.06
# B: contact left of the B gate (joined to the PIB gate above), pin on (1.20, 2.035)
alder::rect poly 1.17 1.735 1.44 2.14
alder::rect pc 1.22 1.815 1.39 1.985
alder::rect li1 1.115 1.735 1.39 2.12
alder::pin B li1 1.115 1.91 1.39 2.12 signal input
lsg::cut 1.305 1.82

# ---- N3A / N3B (lvt, W 0.45) ----
alder::rect ndiff 2.275 0.37 4.855 0.82
foreach g {2.715 3.345 3.975 4.605} { lsg::gate $g 0.24 1.05 0.35 nfetlvt 0.37 0.82 }
alder::rect poly 2.54 0.90 3.52 1.05
alder::rect poly 3.8 0.90 4.78 1.05
foreach c {2.4 3.66} { lsg::con ndc $c 0.43 0.60; lsg::liv $c 0 0.60 }
lsg::con ndc 4.92 0.43 0.76
lsg::liv 4.92 0 0.76
lsg::con ndc 3.03 0.43 0.76
lsg::liv 3.03 0.35 1.76
lsg::con ndc 4.29 0.43 0.76
lsg::liv 4.29 0.35 1.76
lsg::pcv 3.37 1.14
lsg::cut 3.37 1.06
lsg::pcv 3.88 1.14
lsg::cut 3.88 1.06

# ---- N5B (lvt, W 0.75, BB): G B S1 B G B S1 B G ----
alder::rect ndiff 4.855 0.37 7.61 1.12
foreach g {5.28 5.91 6.54 7.17} { lsg::gate $g 0.11 1.25 0.35 nfetlvt 0.37 1.12 }
alder::rect poly 5.105 0.11 7.345 0.26
alder::rect poly 5.735 1.25 6.715 1.615
lsg::pcv 6.225 1.45
lsg::cut 6.225 1.53
foreach c {6.225 7.485} { lsg::con ndc $c 0.43 0.95; lsg::liv $c 0 0.95 }
# ---- N5A (lvt, W 0.75, AB): S1 A Q A S1 A Q A S1 ----
alder::rect ndiff 7.88 0.37 10.65 1.12
foreach g {8.32 8.95 9.58 10.21} { lsg::gate $g 0.11 1.25 0.35 nfetlvt 0.37 1.12 }
alder::rect poly 8.145 0.11 10.385 0.26
alder::rect poly 8.775 1.25 9.755 1.615
lsg::pcv 9.265 1.45
lsg::cut 9.265 1.53
foreach c {5.595 6.855 8.005 9.265 10.525} { lsg::con ndc $c 0.43 0.95; lsg::cut $c 0.555 }
foreach c {8.635 9.895} { lsg::con ndc $c 0.43 1.06; lsg::liv $c 0.35 2.105 }

# ---- P4 / P6 (hvt, L 0.6): P | P4 | VPWR | P6 | Q ----
alder::rect pdiff 4.115 2.54 6.125 2.96
lsg::gate 4.68 1.855 3.09 0.6 pfethvt 2.54 2.96
lsg::gate 5.56 2.41 3.09 0.6 pfethvt 2.54 2.96
lsg::pch 4.82 2.02
lsg::pch 5.37 1.675
alder::rect poly 5.235 1.675 5.505 2.45
lsg::con pdc 4.24 2.60 2.90
lsg::liv 4.24 1.59 2.98
lsg::con pdc 5.12 2.60 2.90
lsg::liv 5.12 2.60 $H
lsg::con pdc 6 2.60 2.90
lsg::liv 6 1.935 2.98

# ---- output inverter (gate Q): G/VPWR 10.825 | g 11.04 | X 11.255 ----
alder::rect ndiff 10.92 0.37 11.6 1.22
alder::rect pdiff 10.92 2.00 11.6 3.00
lsg::gate 11.26 0.24 3.13 0.15
lsg::con ndc 11.045 0.43 1.10
lsg::liv 11.045 0 1.10
lsg::con pdc 11.045 2.10 2.94
lsg::liv 11.045 2.10 $H
lsg::con ndc 11.475 0.43 1.16
lsg::con pdc 11.475 2.06 2.94
lsg::liv 11.475 1.10 2.10
alder::rect li1 11.39 1.58 11.845 1.75
alder::pin X li1 11.39 1.58 11.845 1.75 signal output
lsg::pch 10.7 1.675
alder::rect poly 10.565 1.51 11.26 1.84

# ---- lanes ----
alder::rect li1 2.945 1.59 5.535 1.76
alder::rect li1 4.655 1.935 10.785 2.105
alder::rect li1 10.615 1.59 10.785 2.105

# ---- met1 ----
# A
lsg::m1 0.72 0.945 3.515 1.175
# B
lsg::m1 1.16 1.705 3.995 1.935
lsg::m1 3.765 0.915 3.995 1.935
# AB: AB column y 0.555 -> x 4.81 -> y 1.06 -> N5A gate contact
lsg::cut 0.32 0.555
lsg::m1 0.175 0.44 5.145 0.67
lsg::m1 4.915 0.44 5.145 1.175
lsg::m1 4.915 0.945 9.38 1.175
lsg::m1 9.15 0.945 9.38 1.675
# S1
lsg::m1 5.45 0.44 10.67 0.67
# BB: BB column y 2.30 -> N5B gate contact
lsg::cut 1.88 2.30
lsg::m1 1.735 2.185 6.34 2.415
lsg::m1 6.11 1.385 6.34 2.415
# VDDL: PIA/PIB source -> met1 y 2.75 -> via1 on the met2 strip
set xs [expr {$W-0.24}]
lsg::cut 1.10 2.75
lsg::m1 0.955 2.635 [expr {$xs+0.16}] 2.865
lsg::m1 [expr {$xs-0.16}] 2.59 [expr {$xs+0.16}] 2.91
alder::rect m2c [expr {$xs-0.13}] 2.62 [expr {$xs+0.13}] 2.88
alder::rect metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H
alder::pin VDDL metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H power inout
alder::finish
