# alder_sc__lsdcvs_1 - Magic Tcl layout source: DCVS level converter VDDL -> VDDH, drive 1.
# Netlist: cells/lsdcvs_1/alder_sc__lsdcvs_1.cdl. Body in dcvs.tcl (this folder).
source [file join [file dirname [info script]] dcvs.tcl]
set SITES 13
set ::LPI 0.6   ;# PIA gate length (um), as in the CDL
set W [alder::begin alder_sc__lsdcvs_1 $SITES]
alder::rails
dcvs::body 1 0.85 1.0 $W
alder::finish
