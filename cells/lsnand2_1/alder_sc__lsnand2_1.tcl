# alder_sc__lsnand2_1 - Magic Tcl layout source: level-converting NAND2 (DCVS), X = !(A&B).
# Netlist: cells/lsnand2_1/alder_sc__lsnand2_1.cdl. Left to right:
#   VDDL input inverters (AB | A | G/VDDL | B | BB; lvt pfets from VDDL) |
#   N3 lvt series stack of P: G B1 S1 A P A S1 B4 G (S1 columns joined by li1 at the bottom), under P4/P6 (hvt L 0.8: P|P4|VPWR|P6|Q) |
#   N5A/N5B lvt parallel pull-downs of Q: A Q A G A Q B G B Q B G | output inverter (gate Q) |
#   VDDL met2 strip at x = W - 0.24.
# li1 lanes: P y 1.74 (N3 drain, P4 drain, P6 gate), Q y 2.09 (P4 gate ... output gate).
# met1: A y 0.925, B y 1.82 (to both B gates), AB y 0.555, BB y 2.30, VDDL y 2.75.
source [file join [file dirname [info script]] lsg.tcl]
set SITES 20
set W [alder::begin alder_sc__lsnand2_1 $SITES]
alder::rails
set H $::T(ROW_HEIGHT)

# ---- input inverters ----
alder::rect ndiff 0.195 0.33 1.785 0.75
alder::rect pdiff 0.195 2.54 1.785 2.96
foreach {g} {0.655 1.325} {
    lsg::gate $g 0.20 2.13 0.15
    lsg::gate $g 2.13 3.09 0.35 pfetlvt 2.54 2.96
}
lsg::con ndc 0.32 0.39 0.69
lsg::con pdc 0.32 2.60 2.90
lsg::liv 0.32 0.31 2.98
lsg::con ndc 1.66 0.39 0.69
lsg::con pdc 1.66 2.60 2.90
lsg::liv 1.66 0.31 2.98
lsg::con ndc 0.99 0.39 0.56
lsg::liv 0.99 0 0.56
lsg::con pdc 0.99 2.60 2.90
# A: contact right of the A gate, pin on (0.72, 1.295)
alder::rect poly 0.73 1.135 1.00 1.465
alder::rect pc 0.78 1.215 0.95 1.385
alder::rect li1 0.635 1.135 0.95 1.465
alder::pin A li1 0.635 1.135 0.95 1.465 signal input
alder::rect li1 0.78 0.84 0.95 1.135
lsg::cut 0.865 0.925
# B: contact left of the B gate (joined to the PIB gate above), pin on (1.20, 2.035)
alder::rect poly 1.04 1.735 1.31 2.14
alder::rect pc 1.09 1.815 1.26 1.985
alder::rect li1 1.09 1.735 1.285 2.12
alder::pin B li1 1.09 1.91 1.285 2.12 signal input
lsg::cut 1.175 1.82

# ---- N3 stack (lvt, W 0.62): G B1 S1 A2 P A3 S1 B4 G; the two S1 columns joined by li1 at y 0.34 ----
alder::rect ndiff 2.055 0.37 4.81 0.99
foreach g {2.495 3.125 3.755 4.385} { lsg::gate $g 0.24 1.12 0.35 nfetlvt 0.37 0.99 }
alder::rect poly 2.95 1.105 3.93 1.255
lsg::pcv 2.495 1.27
lsg::pcv 3.095 1.27
lsg::pcv 4.385 1.27
lsg::con ndc 2.18 0.43 0.60
lsg::liv 2.18 0 0.60
lsg::con ndc 4.70 0.43 0.76
lsg::liv 4.70 0 0.76
lsg::con ndc 3.44 0.70 0.93
lsg::liv 3.44 0.62 1.825
foreach c {2.81 4.07} { lsg::con ndc $c 0.43 0.60 }
alder::rect li1 2.725 0.255 4.155 0.425
foreach c {2.81 4.07} { lsg::liv $c 0.255 0.68 }

# ---- N5A / N5B (lvt, W 0.6): A Q A G A Q B G B Q B G ----
alder::rect ndiff 4.81 0.37 8.73 0.97
foreach g {5.06 5.69 6.32 6.95 7.58 8.21} { lsg::gate $g 0.11 1.25 0.35 nfetlvt 0.37 0.97 }
alder::rect poly 4.885 0.11 6.495 0.26
alder::rect poly 6.775 0.11 8.385 0.26
alder::rect poly 5.515 1.25 6.495 1.615
alder::rect poly 6.775 1.25 7.755 1.615
lsg::pcv 6.005 1.45
lsg::cut 6.005 1.53
lsg::pcv 7.265 1.45
lsg::cut 7.265 1.53
foreach c {6.005 7.265 8.525} { lsg::con ndc $c 0.43 0.91; lsg::liv $c 0 0.91 }
foreach c {5.375 6.635 7.895} { lsg::con ndc $c 0.43 0.91; lsg::liv $c 0.35 2.175 }

# ---- P4 / P6 (hvt, L 0.8): P | P4 | VPWR | P6 | Q ----
alder::rect pdiff 3.215 2.54 5.625 2.96
lsg::gate 3.88 1.925 3.09 0.8 pfethvt 2.54 2.96
lsg::gate 4.96 2.41 3.09 0.8 pfethvt 2.54 2.96
lsg::pch 4.09 2.09
lsg::pch 4.84 1.74
alder::rect poly 4.705 1.74 4.975 2.45
lsg::con pdc 3.34 2.60 2.90
lsg::liv 3.34 1.655 2.98
lsg::con pdc 4.42 2.60 2.90
lsg::liv 4.42 2.60 $H
lsg::con pdc 5.5 2.60 2.90
lsg::liv 5.5 2.005 2.98

# ---- output inverter (gate Q): NO shares G 8.525 | g 9.055 | X 9.27; PO VPWR 8.84 ----
alder::rect ndiff 8.73 0.37 9.395 1.22
alder::rect pdiff 8.715 2.00 9.395 3.00
lsg::gate 9.055 0.24 3.13 0.15
lsg::con pdc 8.84 2.10 2.94
lsg::liv 8.84 2.10 $H
lsg::con ndc 9.27 0.43 1.16
lsg::con pdc 9.27 2.06 2.94
lsg::liv 9.27 1.10 2.10
alder::rect li1 9.185 1.58 9.445 1.75
alder::pin X li1 9.185 1.58 9.445 1.75 signal output
lsg::pch 8.73 1.675
alder::rect poly 8.595 1.51 9.13 1.84

# ---- lanes ----
alder::rect li1 3.255 1.655 5.005 1.825
alder::rect li1 3.925 2.005 8.585 2.175
alder::rect li1 8.415 1.59 8.585 2.175

# ---- met1 ----
# A
lsg::m1 0.72 0.81 3.24 1.04
lsg::cut 3.095 1.19
lsg::m1 2.98 0.81 3.21 1.335
# B: input contact y 1.82 -> both B gate contacts
lsg::m1 1.03 1.705 4.50 1.935
lsg::cut 2.495 1.35
lsg::cut 4.385 1.35
lsg::m1 2.38 1.205 2.61 1.935
lsg::m1 4.27 1.205 4.50 1.935
# AB: AB column y 0.555 -> N5A gate contact
lsg::cut 0.32 0.555
lsg::m1 0.175 0.44 6.12 0.67
lsg::m1 5.89 0.44 6.12 1.675
# BB: BB column y 2.30 -> N5B gate contact
lsg::cut 1.66 2.30
lsg::m1 1.515 2.185 7.38 2.415
lsg::m1 7.15 1.385 7.38 2.415
# VDDL: PIA/PIB source -> met1 y 2.75 -> via1 on the met2 strip
set xs [expr {$W-0.24}]
lsg::cut 0.99 2.75
lsg::m1 0.845 2.635 [expr {$xs+0.16}] 2.865
lsg::m1 [expr {$xs-0.16}] 2.59 [expr {$xs+0.16}] 2.91
alder::rect m2c [expr {$xs-0.13}] 2.62 [expr {$xs+0.13}] 2.88
alder::rect metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H
alder::pin VDDL metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H power inout
alder::finish
