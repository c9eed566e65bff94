# alder_sc__fill_2

Filler, 2 sites.

- Size: 0.96 x 3.33 um (2 sites of 0.48 um), area 3.1968 um^2
- Layout generator: magic (source: cells/fill_2/)
- Supplies: VPWR, VGND, VPB, VNB

## Sign-off

- Magic drc(full) between two tap_1 cells: 0 errors
- KLayout sky130A_mr (feol, beol, offgrid), lone cell: 0 items
- LVS (Magic extraction vs CDL, netgen): match

## Timing and power

Not characterized yet (no lib/alder_sc__<corner>.lib holds this cell).
