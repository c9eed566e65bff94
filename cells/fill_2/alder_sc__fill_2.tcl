# alder_sc__fill_2 - Magic Tcl layout source: 2-site filler (rails and n-well only).
alder::begin alder_sc__fill_2 2
alder::rails
alder::finish
