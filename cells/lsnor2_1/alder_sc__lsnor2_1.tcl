# alder_sc__lsnor2_1 - Magic Tcl layout source: level-converting NOR2 (DCVS), X = !(A|B).
# Netlist: cells/lsnor2_1/alder_sc__lsnor2_1.cdl. Left to right:
#   VDDL input inverters (AB | A | G/VDDL | B | BB; lvt pfets from VDDL) |
#   N3A/N3B lvt pull-downs of P (G A P A G B P B G) under P4/P6 (hvt L 0.6: P|P4|VPWR|P6|Q) |
#   N5B lvt (BB, G-S1) | N5A lvt (AB, S1-Q) | output inverter (gate Q) | VDDL met2 strip.
# li1 lanes: P y 1.675 (N3 drains, P4 drain, P6 gate), Q y 2.02 (P4 gate ... output gate).
# met1: A y 1.06, B y 1.82, AB y 0.555 then y 1.06, BB y 2.30, S1 y 0.555, VDDL y 2.75.
source [file join [file dirname [info script]] lsg.tcl]
set SITES 25
set W [alder::begin alder_sc__lsnor2_1 $SITES]
alder::rails
set H $::T(ROW_HEIGHT)

# ---- input inverters ----
alder::rect ndiff 0.195 0.33 1.825 0.75
alder::rect pdiff 0.195 2.26 1.825 2.96
foreach {g} {0.665 1.355} {
    lsg::gate $g 0.20 2.13 0.15
    lsg::gate $g 2.13 3.09 0.35 pfetlvt 2.26 2.96
}
lsg::con ndc 0.32 0.39 0.69
lsg::con pdc 0.32 2.32 2.90
lsg::liv 0.32 0.31 2.98
lsg::con ndc 1.70 0.39 0.69
lsg::con pdc 1.70 2.32 2.90
lsg::liv 1.70 0.31 2.98
lsg::con ndc 1.01 0.39 0.56
lsg::liv 1.01 0 0.56
lsg::con pdc 1.01 2.40 2.90
# A: contact right of the A gate, pin on (0.72, 1.295)
alder::rect poly 0.74 1.135 1.01 1.465
alder::rect pc 0.79 1.215 0.96 1.385
alder::rect li1 0.635 1.135 0.96 1.465
alder::pin A li1 0.635 1.135 0.96 1.465 signal input
lsg::cut 0.875 1.06
# B: contact left of the B gate, pin on (1.20, 2.035)
alder::rect poly 1.05 1.735 1.32 2.14
alder::rect pc 1.10 1.815 1.27 1.985
alder::rect li1 1.10 1.735 1.285 2.12
alder::pin B li1 1.10 1.735 1.285 2.12 signal input
lsg::cut 1.185 1.82

# ---- N3A / N3B (lvt, W 0.45) ----
alder::rect ndiff 2.095 0.37 4.725 0.82
foreach g {2.535 3.165 3.795 4.425} { lsg::gate $g 0.24 1.05 0.35 nfetlvt 0.37 0.82 }
alder::rect poly 2.36 0.90 3.34 1.05
alder::rect poly 3.62 0.90 4.60 1.05
foreach c {2.22 3.48 4.74} { lsg::con ndc $c 0.43 0.76; lsg::liv $c 0 0.76 }
lsg::con ndc 2.85 0.43 0.76
lsg::liv 2.85 0.35 1.76
lsg::con ndc 4.11 0.43 0.76
lsg::liv 4.11 0.35 2.98
lsg::pcv 3.19 1.14
lsg::cut 3.19 1.06
lsg::pcv 4.45 1.14
lsg::cut 4.45 1.06

# ---- N5B (lvt, W 0.75, BB): G B S1 B G B S1 B G ----
alder::rect ndiff 4.725 0.37 7.48 1.12
foreach g {5.15 5.78 6.41 7.04} { lsg::gate $g 0.11 1.25 0.35 nfetlvt 0.37 1.12 }
alder::rect poly 4.975 0.11 7.215 0.26
alder::rect poly 5.605 1.25 6.585 1.615
lsg::pcv 6.095 1.45
lsg::cut 6.095 1.53
foreach c {6.095 7.355} { lsg::con ndc $c 0.43 0.95; lsg::liv $c 0 0.95 }
# ---- N5A (lvt, W 0.75, AB): S1 A Q A S1 A Q A S1 ----
alder::rect ndiff 7.75 0.37 10.52 1.12
foreach g {8.19 8.82 9.45 10.08} { lsg::gate $g 0.11 1.25 0.35 nfetlvt 0.37 1.12 }
alder::rect poly 8.015 0.11 10.255 0.26
alder::rect poly 8.645 1.25 9.625 1.615
lsg::pcv 9.135 1.45
lsg::cut 9.135 1.53
foreach c {5.465 6.725 7.875 9.135 10.395} { lsg::con ndc $c 0.43 0.95; lsg::cut $c 0.555 }
foreach c {8.505 9.765} { lsg::con ndc $c 0.43 1.06; lsg::liv $c 0.35 2.105 }

# ---- P4 / P6 (hvt, L 0.6): P | P4 | VPWR | P6 | Q ----
alder::rect pdiff 3.985 2.54 5.995 2.96
lsg::gate 4.55 1.855 3.09 0.6 pfethvt 2.54 2.96
lsg::gate 5.43 2.41 3.09 0.6 pfethvt 2.54 2.96
lsg::pch 4.69 2.02
lsg::pch 5.24 1.675
alder::rect poly 5.105 1.675 5.375 2.45
lsg::con pdc 4.11 2.60 2.90
lsg::con pdc 4.99 2.60 2.90
lsg::liv 4.99 2.60 $H
lsg::con pdc 5.87 2.60 2.90
lsg::liv 5.87 1.935 2.98

# ---- output inverter (gate Q): G/VPWR 10.915 | g 11.13 | X 11.345 ----
alder::rect ndiff 10.79 0.37 11.47 1.22
alder::rect pdiff 10.79 2.00 11.47 3.00
lsg::gate 11.13 0.24 3.13 0.15
lsg::con ndc 10.915 0.43 1.10
lsg::liv 10.915 0 1.10
lsg::con pdc 10.915 2.10 2.94
lsg::liv 10.915 2.10 $H
lsg::con ndc 11.345 0.43 1.16
lsg::con pdc 11.345 2.06 2.94
lsg::liv 11.345 1.10 2.10
alder::rect li1 11.195 1.58 11.43 1.75
alder::pin X li1 11.195 1.58 11.43 1.75 signal output
lsg::pch 10.57 1.675
alder::rect poly 10.435 1.51 11.13 1.84

# ---- lanes ----
alder::rect li1 2.765 1.59 5.405 1.76
alder::rect li1 4.525 1.935 10.655 2.105
alder::rect li1 10.485 1.59 10.655 2.105

# ---- met1 ----
# A
lsg::m1 0.73 0.945 3.335 1.175
# B
lsg::m1 1.04 1.705 4.565 1.935
lsg::m1 4.335 0.915 4.565 1.935
# AB: AB column y 0.555 -> x 4.90 -> y 1.06 -> N5A gate contact
lsg::cut 0.32 0.555
lsg::m1 0.175 0.44 5.015 0.67
lsg::m1 4.785 0.44 5.015 1.175
lsg::m1 4.785 0.945 9.25 1.175
lsg::m1 9.02 0.945 9.25 1.675
# S1
lsg::m1 5.32 0.44 10.54 0.67
# BB: BB column y 2.30 -> N5B gate contact
lsg::cut 1.70 2.30
lsg::m1 1.555 2.185 6.21 2.415
lsg::m1 5.98 1.385 6.21 2.415
# VDDL: PIA/PIB source -> met1 y 2.75 -> via1 on the met2 strip
set xs [expr {$W-0.24}]
lsg::cut 1.01 2.75
lsg::m1 0.865 2.635 [expr {$xs+0.16}] 2.865
lsg::m1 [expr {$xs-0.16}] 2.59 [expr {$xs+0.16}] 2.91
alder::rect m2c [expr {$xs-0.13}] 2.62 [expr {$xs+0.13}] 2.88
alder::rect metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H
alder::pin VDDL metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H power inout
alder::finish
