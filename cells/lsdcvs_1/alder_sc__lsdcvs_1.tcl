# alder_sc__lsdcvs_1 - Magic Tcl layout source: DCVS level converter VDDL -> VDDH, drive 1.
# Netlist: cells/lsdcvs_1/alder_sc__lsdcvs_1.cdl. Body in tech/magic/alder_dcvs.tcl.
source [file join [file dirname [info script]] ../../tech/magic/alder_dcvs.tcl]
set SITES 13
set ::LPI 0.6   ;# PIA gate length (um), as in the CDL
set W [alder::begin alder_sc__lsdcvs_1 $SITES]
alder::rails
dcvs::body 1 0.85 1.0 $W
alder::finish
