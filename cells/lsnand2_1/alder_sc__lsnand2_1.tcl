# alder_sc__lsnand2_1 - Magic Tcl layout source: level-converting NAND2 (DCVS), X = !(A&B).
# Netlist: cells/lsnand2_1/alder_sc__lsnand2_1.cdl. Left to right:
#   VDDL input inverters (AB | A | G/VDDL | B | BB; lvt pfets from VDDL) |
#   N3 lvt series stack of P: G B1 S1 A P A S1 B4 G (S1 columns joined by li1 at the bottom), under P4/P6 (hvt L 0.8: P|P4|VPWR|P6|Q) |
#   N5A/N5B lvt parallel pull-downs of Q: A Q A G A Q B G B Q B G | output inverter (gate Q) |
#   VDDL met2 strip at x = W - 0.24.
# li1 lanes: P y 1.74 (N3 drain, P4 drain, P6 gate), Q y 2.09 (P4 gate ... output gate).
# met1: A y 0.925, B y 1.82 (to both B gates), AB y 0.555, BB y 2.30, VDDL y 2.75.
source [file join [file dirname [info script]] ../../tech/magic/alder_lsg.tcl]
set SITES 21
set W [alder::begin alder_sc__lsnand2_1 $SITES]
alder::rails
set H $::T(ROW_HEIGHT)

# ---- input inverters ----
alder::rect ndiff 0.195 0.33 2.005 0.75
alder::rect pdiff 0.195 2.54 2.005 2.96
foreach {g} {0.71 1.49} {
    lsg::gate $g 0.20 2.13 0.15
    lsg::gate $g 2.13 3.09 0.5 pfetlvt 2.54 2.96
}
lsg::con ndc 0.32 0.39 0.69
lsg::con pdc 0.32 2.60 2.90
lsg::liv 0.32 0.31 2.98
lsg::con ndc 1.88 0.39 0.69
lsg::con pdc 1.88 2.60 2.90
lsg::liv 1.88 0.31 2.98
lsg::con ndc 1.10 0.39 0.56
lsg::liv 1.10 0 0.56
lsg::con pdc 1.10 2.60 2.90
# A: contact right of the A gate, pin on (0.72, 1.295)
alder::rect poly 0.785 1.135 1.055 1.465
alder::rect pc 0.835 1.215 1.005 1.385
alder::rect li1 0.635 1.135 1.005 1.465
alder::pin A li1 0.635 1.135 1.005 1.465 signal input
alder::rect li1 0.835 0.84 1.005 1.135
lsg::cut 0.92 0.925
# B: contact left of the B gate (joined to the PIB gate above), pin on (1.20, 2.035)
alder::rect poly 1.17 1.735 1.44 2.14
alder::rect pc 1.22 1.815 1.39 1.985
alder::rect li1 1.115 1.735 1.39 2.12
alder::pin B li1 1.115 1.91 1.39 2.12 signal input
lsg::cut 1.305 1.82

# ---- N3 stack (lvt, W 0.62): G B1 S1 A2 P A3 S1 B4 G; the two S1 columns joined by li1 at y 0.34 ----
alder::rect ndiff 2.275 0.37 5.03 0.99
foreach g {2.715 3.345 3.975 4.605} { lsg::gate $g 0.24 1.12 0.35 nfetlvt 0.37 0.99 }
alder::rect poly 3.17 1.105 4.15 1.255
lsg::pcv 2.715 1.27
lsg::pcv 3.315 1.27
lsg::pcv 4.605 1.27
lsg::con ndc 2.4 0.43 0.60
lsg::liv 2.4 0 0.60
lsg::con ndc 4.92 0.43 0.76
lsg::liv 4.92 0 0.76
lsg::con ndc 3.66 0.70 0.93
lsg::liv 3.66 0.62 1.825
foreach c {3.03 4.29} { lsg::con ndc $c 0.43 0.60 }
alder::rect li1 2.945 0.255 4.375 0.425
foreach c {3.03 4.29} { lsg::liv $c 0.255 0.68 }

# ---- N5A / N5B (lvt, W 0.6): A Q A G A Q B G B Q B G ----
alder::rect ndiff 5.03 0.37 8.95 0.97
foreach g {5.28 5.91 6.54 7.17 7.8 8.43} { lsg::gate $g 0.11 1.25 0.35 nfetlvt 0.37 0.97 }
alder::rect poly 5.105 0.11 6.715 0.26
alder::rect poly 6.995 0.11 8.605 0.26
alder::rect poly 5.735 1.25 6.715 1.615
alder::rect poly 6.995 1.25 7.975 1.615
lsg::pcv 6.225 1.45
lsg::cut 6.225 1.53
lsg::pcv 7.485 1.45
lsg::cut 7.485 1.53
foreach c {6.225 7.485 8.745} { lsg::con ndc $c 0.43 0.91; lsg::liv $c 0 0.91 }
foreach c {5.595 6.855 8.115} { lsg::con ndc $c 0.43 0.91; lsg::liv $c 0.35 2.175 }

# ---- P4 / P6 (hvt, L 0.8): P | P4 | VPWR | P6 | Q ----
alder::rect pdiff 3.435 2.54 5.845 2.96
lsg::gate 4.1 1.925 3.09 0.8 pfethvt 2.54 2.96
lsg::gate 5.18 2.41 3.09 0.8 pfethvt 2.54 2.96
lsg::pch 4.31 2.09
lsg::pch 5.06 1.74
alder::rect poly 4.925 1.74 5.195 2.45
lsg::con pdc 3.56 2.60 2.90
lsg::liv 3.56 1.655 2.98
lsg::con pdc 4.64 2.60 2.90
lsg::liv 4.64 2.60 $H
lsg::con pdc 5.72 2.60 2.90
lsg::liv 5.72 2.005 2.98

# ---- output inverter (gate Q): NO shares G 8.525 | g 9.055 | X 9.27; PO VPWR 8.84 ----
alder::rect ndiff 8.95 0.37 9.615 1.22
alder::rect pdiff 8.935 2.00 9.615 3.00
lsg::gate 9.275 0.24 3.13 0.15
lsg::con pdc 9.06 2.10 2.94
lsg::liv 9.06 2.10 $H
lsg::con ndc 9.49 0.43 1.16
lsg::con pdc 9.49 2.06 2.94
lsg::liv 9.49 1.10 2.10
alder::rect li1 9.405 1.58 9.925 1.75
alder::pin X li1 9.405 1.58 9.925 1.75 signal output
lsg::pch 8.95 1.675
alder::rect poly 8.815 1.51 9.35 1.84

# ---- lanes ----
alder::rect li1 3.475 1.655 5.225 1.825
alder::rect li1 4.145 2.005 8.805 2.175
alder::rect li1 8.635 1.59 8.805 2.175

# ---- met1 ----
# A
lsg::m1 0.72 0.81 3.46 1.04
lsg::cut 3.315 1.19
lsg::m1 3.2 0.81 3.43 1.335
# B: input contact y 1.82 -> both B gate contacts
lsg::m1 1.16 1.705 4.72 1.935
lsg::cut 2.715 1.35
lsg::cut 4.605 1.35
lsg::m1 2.6 1.205 2.83 1.935
lsg::m1 4.49 1.205 4.72 1.935
# AB: AB column y 0.555 -> N5A gate contact
lsg::cut 0.32 0.555
lsg::m1 0.175 0.44 6.34 0.67
lsg::m1 6.11 0.44 6.34 1.675
# BB: BB column y 2.30 -> N5B gate contact
lsg::cut 1.88 2.30
lsg::m1 1.735 2.185 7.6 2.415
lsg::m1 7.37 1.385 7.6 2.415
# VDDL: PIA/PIB source -> met1 y 2.75 -> via1 on the met2 strip
set xs [expr {$W-0.24}]
lsg::cut 1.10 2.75
lsg::m1 0.955 2.635 [expr {$xs+0.16}] 2.865
lsg::m1 [expr {$xs-0.16}] 2.59 [expr {$xs+0.16}] 2.91
alder::rect m2c [expr {$xs-0.13}] 2.62 [expr {$xs+0.13}] 2.88
alder::rect metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H
alder::pin VDDL metal2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $H power inout
alder::finish
