# alder_sc__sdfxtp_2 - Magic Tcl layout source: scan positive-edge D flip-flop, drive 2 (30 devices).
# Netlist: cells/sdfxtp_2/alder_sc__sdfxtp_2.cdl. Body shared with sdfxtp_1:
# cells/sdfxtp_1/sdff_body.tcl (scan mux, SCE inverter, clock chain, dfxtp_1 core);
# here the two-finger output stage rail -[S]- Q -[S]- rail.
source [file join [file dirname [info script]] ../../tech/magic/alder_seq.tcl]
source [file join [file dirname [info script]] ../sdfxtp_1/sdff_body.tcl]

set cols [sdff::body alder_sc__sdfxtp_2 21 2]
set q1 [lindex $cols 1]
# Q column (middle) widened to hold the nearest x track
set t [expr {0.24 + round(($q1-0.24)/0.48)*0.48}]
set x0 [expr {min($q1, $t)-0.085}]; set x1 [expr {max($q1, $t)+0.085}]
alder::rect li1 $x0 0.31 $x1 3.02
alder::pin Q li1 $x0 0.31 $x1 3.02 signal output
alder::finish
