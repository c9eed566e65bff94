# alder_sc__buf_4 - Magic Tcl layout source (fallback generator; see reports/generators.md).
# Stage 1: one finger nfet w=0.65 / pfet w=1.0 driving node XB; stage 2: 4 fingers 0.65/1.0.
# The stages sit on separate diffusions (DIFF_BREAK apart); XB runs as the stage-1
# output bar straight into the stage-2 poly contact.
alder::begin alder_sc__buf_4 7
alder::rails
set s1 [alder::inv_stage $::T(FIRST_COLUMN_X) 1 0.65 1.0]
alder::input_pad A $::T(FIRST_COLUMN_X)
set c2 [expr {$::T(FIRST_COLUMN_X) + $::T(GATE_PITCH) + $::T(DIFF_BREAK)}]
set s2 [alder::inv_stage $c2 4 0.65 1.0]
alder::rect li1 [lindex $s1 1] $::T(OUT_BAR_Y0) [expr {$c2 + 0.085}] $::T(OUT_BAR_Y1)
alder::pin X li1 [lindex $s2 1] $::T(OUT_BAR_Y0) [lindex $s2 2] $::T(OUT_BAR_Y1) signal output
alder::finish
