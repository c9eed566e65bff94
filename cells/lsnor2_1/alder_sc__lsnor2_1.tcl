# alder_sc__lsnor2_1 - Magic Tcl layout source: level-converting NOR2 (DCVS), X = !(A|B).
# Netlist: cells/lsnor2_1/alder_sc__lsnor2_1.cdl. Left to right:
#   VDDL input inverters (AB | A | G/VDDL | B | BB; lvt pfets from VDDL) |
#   N3A/N3B lvt pull-downs of P (G A P A G B P B G) under P4/P6 (hvt L 0.6: P|P4|VPWR|P6|Q) |
#   N5B lvt (BB, G-S1) | N5A lvt (AB, S1-Q) | output inverter (gate Q) | VDDL met2 strip.
# li1 lanes: P y 1.675 (N3 drains, P4 drain, P6 gate), Q y 2.02 (P4 gate ... output gate).
# met1: A y 1.06, B y 1.82, AB y 0.555 then y 1.06, BB y 2.30, S1 y 0.555, VDDL y 2.75.
source [file join [file dirname [info script]] lsg.tcl]
set SITES 24
set W [alder::begin alder_sc__lsnor2_1 $SITES]
alder::rails
set H $::T(ROW_HEIGHT)

# ---- input inverters ----
alder::rect ndiff 0.195 0.33 1.785 0.75
alder::rect pdiff 0.195 2.26 1.785 2.96
foreach {g} {0.655 1.325} {
    lsg::gate $g 0.20 2.13 0.15
    lsg::gate $g 2.13 3.09 0.35 pfetlvt 2.26 2.96
}
lsg::con ndc 0.32 0.39 0.69
lsg::con pdc 0.32 2.32 2.90
lsg::liv 0.32 0.31 2.98
lsg::con ndc 1.66 0.39 0.69
lsg::con pdc 1.66 2.32 2.90
lsg::liv 1.66 0.31 2.98
lsg::con ndc 0.99 0.39 0.56
lsg::liv 0.99 0 0.56
lsg::con pdc 0.99 2.40 2.90
# A: contact right of the A gate, pin on (0.72, 1.295)
alder::rect poly 0.73 1.135 1.00 1.465
alder::rect pc 0.78 1.215 0.95 1.385
alder::rect li1 0.635 1.135 0.95 1.465
alder::pin A li1 0.635 1.135 0.95 1.465 signal input
lsg::cut 0.865 1.06
# B: contact left of the B gate (joined to the PIB gate above), pin on (1.20, 2.035)
alder::rect poly 1.04 1.735 1.31 2.14
alder::rect pc 1.09 1.815 1.26 1.985
alder::rect li1 1.09 1.735 1.285 2.12
alder::pin B li1 1.09 1.91 1.285 2.12 signal input
lsg::cut 1.175 1.82

# ---- N3A / N3B (lvt, W 0.45) ----
alder::rect ndiff 2.055 0.37 4.635 0.82
foreach g {2.495 3.125 3.755 4.385} { lsg::gate $g 0.24 1.05 0.35 nfetlvt 0.37 0.82 }
alder::rect poly 2.32 0.90 3.30 1.05
alder::rect poly 3.58 0.90 4.56 1.05
foreach c {2.18 3.44} { lsg::con ndc $c 0.43 0.60; lsg::liv $c 0 0.60 }
lsg::con ndc 4.70 0.43 0.76
lsg::liv 4.70 0 0.76
lsg::con ndc 2.81 0.43 0.76
lsg::liv 2.81 0.35 1.76
lsg::con ndc 4.07 0.43 0.76
lsg::liv 4.07 0.35 1.76
lsg::pcv 3.15 1.14
lsg::cut 3.15 1.06
lsg::pcv 3.66 1.14
lsg::cut 3.66 1.06

# ---- N5B (lvt, W 0.75, BB): G B S1 B G B S1 B G ----
alder::rect ndiff 4.635 0.37 7.39 1.12
foreach g {5.06 5.69 6.32 6.95} { lsg::gate $g 0.11 1.25 0.35 nfetlvt 0.37 1.12 }
alder::rect poly 4.885 0.11 7.125 0.26
alder::rect poly 5.515 1.25 6.495 1.615
lsg::pcv 6.005 1.45
lsg::cut 6.005 1.53
foreach c {6.005 7.265} { lsg::con ndc $c 0.43 0.95; lsg::liv $c 0 0.95 }
# ---- N5A (lvt, W 0.75, AB): S1 A Q A S1 A Q A S1 ----
alder::rect ndiff 7.66 0.37 10.43 1.12
foreach g {8.10 8.73 9.36 9.99} { lsg::gate $g 0.11 1.25 0.35 nfetlvt 0.37 1.12 }
alder::rect poly 7.925 0.11 10.165 0.26
alder::rect poly 8.555 1.25 9.535 1.615
lsg::pcv 9.045 1.45
lsg::cut 9.045 1.53
foreach c {5.375 6.635 7.785 9.045 10.305} { lsg::con ndc $c 0.43 0.95; lsg::cut $c 0.555 }
foreach c {8.415 9.675} { lsg::con ndc $c 0.43 1.06; lsg::liv $c 0.35 2.105 }

# ---- P4 / P6 (hvt, L 0.6): P | P4 | VPWR | P6 | Q ----
alder::rect pdiff 3.895 2.54 5.905 2.96
lsg::gate 4.46 1.855 3.09 0.6 pfethvt 2.54 2.96
lsg::gate 5.34 2.41 3.09 0.6 pfethvt 2.54 2.96
lsg::pch 4.60 2.02
lsg::pch 5.15 1.675
alder::rect poly 5.015 1.675 5.285 2.45
lsg::con pdc 4.02 2.60 2.90
lsg::liv 4.02 1.59 2.98
lsg::con pdc 4.90 2.60 2.90
lsg::liv 4.90 2.60 $H
lsg::con pdc 5.78 2.60 2.90
lsg::liv 5.78 1.935 2.98

# ---- output inverter (gate Q): G/VPWR 10.825 | g 11.04 | X 11.255 ----
alder::rect ndiff 10.70 0.37 11.38 1.22
alder::rect pdiff 10.70 2.00 11.38 3.00
lsg::gate 11.04 0.24 3.13 0.15
lsg::con ndc 10.825 0.43 1.10
lsg::liv 10.825 0 1.10
lsg::con pdc 10.825 2.10 2.94
lsg::liv 10.825 2.10 $H
lsg::con ndc 11.255 0.43 1.16
lsg::con pdc 11.255 2.06 2.94
lsg::liv 11.255 1.10 2.10
alder::rect li1 11.17 1.58 11.365 1.75
alder::pin X li1 11.17 1.58 11.365 1.75 signal output
lsg::pch 10.48 1.675
alder::rect poly 10.345 1.51 11.04 1.84

# ---- lanes ----
alder::rect li1 2.725 1.59 5.315 1.76
alder::rect li1 4.435 1.935 10.565 2.105
alder::rect li1 10.395 1.59 10.565 2.105

# ---- met1 ----
# A
lsg::m1 0.72 0.945 3.295 1.175
# B
lsg::m1 1.03 1.705 3.775 1.935
lsg::m1 3.545 0.915 3.775 1.935
# AB: AB column y 0.555 -> x 4.81 -> y 1.06 -> N5A gate contact
lsg::cut 0.32 0.555
lsg::m1 0.175 0.44 4.925 0.67
lsg::m1 4.695 0.44 4.925 1.175
lsg::m1 4.695 0.945 9.16 1.175
lsg::m1 8.93 0.945 9.16 1.675
# S1
lsg::m1 5.23 0.44 10.45 0.67
# BB: BB column y 2.30 -> N5B gate contact
lsg::cut 1.66 2.30
lsg::m1 1.515 2.185 6.12 2.415
lsg::m1 5.89 1.385 6.12 2.415
# VDDL: PIA/PIB source -> met1 y 2.75 -> via1 on the met2 strip
set xs [expr {$W-0.24}]
lsg::cut 0.99 2.75
lsg::m1 0.845 2.635 [expr {$xs+0.16}] 2.865
lsg::m1 [expr {$xs-0.16}] 2.59 [expr {$xs+0.16}] 2.91
alder::rect m2c [expr {$xs-0.13}] 2.62 [expr {$xs+0.13}] 2.88
alder::rect metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H
alder::pin VDDL metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H power inout
alder::finish
