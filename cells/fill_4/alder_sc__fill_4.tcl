# alder_sc__fill_4 - Magic Tcl layout source: 4-site filler (rails and n-well only).
alder::begin alder_sc__fill_4 4
alder::rails
alder::finish
