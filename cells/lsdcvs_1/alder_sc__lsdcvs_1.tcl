# alder_sc__lsdcvs_1 - Magic Tcl layout source: DCVS v2 level converter VDDL -> VDDH, drive 1.
# Netlist: cells/lsdcvs_1/alder_sc__lsdcvs_1.cdl. Body in tech/magic/alder_dcvs.tcl.
source [file join [file dirname [info script]] ../../tech/magic/alder_dcvs.tcl]
set SITES 11
set W [alder::begin alder_sc__lsdcvs_1 $SITES]
alder::rails
dcvs::body 2 0.5 0.8 $W
alder::finish
