# alder_sc__fill_1

Filler, 1 site.

- Size: 0.48 x 3.33 um (1 sites of 0.48 um), area 1.5984 um^2
- Layout generator: magic (source: cells/fill_1/)
- Supplies: VPWR, VGND, VPB, VNB

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

Not characterized yet (no lib/alder_sc__<corner>.lib holds this cell).
