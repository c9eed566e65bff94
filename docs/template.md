# The alder_sc cell template

Every number below lives in `tech/template.py` (the single source of truth); the Magic
procedures get them through the generated `build/tech/template.tcl`, the lclayout
technology file and the smoke-block scripts import the module. This page explains them.

## Row, site, tracks
- Row height **3.33 um**, SITE `alder_sc_site` **0.48 um** wide (`SYMMETRY Y`); every cell is
  a whole number of sites wide; all geometry sits on the 0.005 um grid (KLayout `offgrid` checks it).
- Tracks (`make_tracks`, offset/pitch in um): li1, met1, met2 x 0.24/0.48, y 0.185/0.37;
  met3 0.34/0.68; met4 0.46/0.92; met5 1.70/3.40. Horizontal met1 at 0.37 gives 9 tracks per
  row, of which the two on the rail centre-lines are taken by the rails; 7 are free.
  Vertical tracks sit on site centres, so a cell's access points do not depend on where it is placed.
- **Pin access**: every signal pin is a li1 shape that contains a whole 0.17 um mcon centred on at
  least one track crossing x = 0.24 + 0.48 i, y = 0.555 + 0.37 j (j = 0..6). The support cells put
  all pins on the mid track y = 1.665 (plus y = 1.295 for conb_1 LO). A test checks this per pin.

## Rails
- VGND at y = 0, VPWR at y = 3.33, each **met1 0.48 wide** and **li1 0.17 wide**, centred on the cell
  edge (so abutting rows share them), stitched by **one mcon per site** at x = 0.24 + 0.48 i.

## Wells and implants
- n-well from y = 1.60 to 0.19 um above the top edge and 0.19 um past both side edges: abutting
  cells and MX-flipped rows (which share VPWR) merge their wells into one rectangle.
- Implants are drawn edge to edge by the post-processor, not by the generator: logic cells and
  fillers nsdm y 0..1.60, psdm 1.60..3.33. tap_1 reverses them (psdm 0..1.18 around its p+ tap,
  nsdm above) with its split 0.42 below the logic split, so a tap beside any cell shares an edge
  segment of 0.42 >= 0.38 (nsdm.1/psdm.1) instead of touching corner to corner.
- Diffusion stays >= 0.135 um from the left/right edges (half of 0.27), poly >= 0.105, li1 >= 0.085,
  poly contacts >= 0.25 (so npc stays clear across an abutment).

## Device bands (logic cells)
- Contact columns 0.43 apart (licon 0.17 + 2 x 0.055 + gate 0.15), the first at x = 0.32 so its poly
  contact's npc stays clear of the neighbour's; diff encloses licon by 0.04 across and 0.06 along the
  gate; a diffusion break puts contact columns 0.52 apart.
- nfet diffusion y 0.33..1.20 (one finger up to 0.87 um), pfet 1.85..3.00 (up to 1.15 um).
- Mid channel 1.20..1.85: gate poly bar with the poly contact at y = 1.565 on a *source* column
  (which never enters the mid channel), output bar in li1 at y 1.48..1.75 joining the drains.
  Source licon strips stop at 1.15 / start at 2.00 to keep source li1 out of the mid channel.

## VDDL (level-converting cells, later issues)
A full-height vertical **met2** strip, 0.30 wide, centred at x = W - 0.24 (the centre of the cell's
last site). It never touches the met1 rails electrically (no via1 to them). Being full height, a
horizontal met3 strap at any y reaches it with a via2 in R0 and MX rows alike.

## Taps
Separate `alder_sc__tap_1` cells. LU.2/LU.3 allow 15 um from any diffusion to a tap; the placer rule
is `tapcell -distance 14` (`TAP_DISTANCE`): taps 28 um apart in a checkerboard, so every point of a
row is within 14 um of a tap in its own row where the row is long enough. Magic's LU checks run on
every cell in its tap context, and the smoke block checks tap spacing.

## Sign-off context
A lone cell without a tap shows Magic nwell.4 / LU faults (a test proves the count works there);
cells are signed off between two tap_1 cells, the context they are used in.
