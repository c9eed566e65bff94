# alder_sc__lsdcvs_2 - Magic Tcl layout source: DCVS level converter VDDL -> VDDH, drive 2.
# Netlist: cells/lsdcvs_2/alder_sc__lsdcvs_2.cdl. Body in tech/magic/alder_dcvs.tcl.
source [file join [file dirname [info script]] ../../tech/magic/alder_dcvs.tcl]
set SITES 14
set ::LPI 0.6   ;# PIA gate length (um), as in the CDL
set W [alder::begin alder_sc__lsdcvs_2 $SITES]
alder::rails
dcvs::body 2 0.65 1.0 $W
alder::finish
