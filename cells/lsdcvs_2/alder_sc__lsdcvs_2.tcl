# alder_sc__lsdcvs_2 - Magic Tcl layout source: DCVS v2 level converter VDDL -> VDDH, drive 2.
# Netlist: cells/lsdcvs_2/alder_sc__lsdcvs_2.cdl. Body in tech/magic/alder_dcvs.tcl.
source [file join [file dirname [info script]] ../../tech/magic/alder_dcvs.tcl]
set SITES 13
set W [alder::begin alder_sc__lsdcvs_2 $SITES]
alder::rails
dcvs::body 4 0.5 0.8 $W
alder::finish
