# alder_sc__inv_1 - Magic Tcl layout source (fallback generator; see reports/generators.md).
# 1 finger(s) of nfet w=0.65 / pfet w=1.0, shared poly bar, output bar in the mid channel.
alder::begin alder_sc__inv_1 3
alder::rails
set r [alder::inv_stage $::T(FIRST_COLUMN_X) 1 0.65 1.0]
alder::input_pad A $::T(FIRST_COLUMN_X)
alder::pin Y li1 [lindex $r 1] $::T(OUT_BAR_Y0) [lindex $r 2] $::T(OUT_BAR_Y1) signal output
alder::finish
