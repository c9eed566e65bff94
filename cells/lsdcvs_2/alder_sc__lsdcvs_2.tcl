# alder_sc__lsdcvs_2 - Magic Tcl layout source: DCVS level converter VDDL -> VDDH, drive 2.
# Netlist: cells/lsdcvs_2/alder_sc__lsdcvs_2.cdl. Body in dcvs.tcl (this folder).
source [file join [file dirname [info script]] dcvs.tcl]
set SITES 14
set ::LPI 0.6   ;# PIA gate length (um), as in the CDL
set W [alder::begin alder_sc__lsdcvs_2 $SITES]
alder::rails
dcvs::body 2 0.65 1.0 $W
alder::finish
