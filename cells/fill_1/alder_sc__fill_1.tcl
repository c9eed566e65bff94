# alder_sc__fill_1 - Magic Tcl layout source: 1-site filler (rails and n-well only).
alder::begin alder_sc__fill_1 1
alder::rails
alder::finish
