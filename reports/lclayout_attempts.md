# lclayout (LibreCell 0.0.18, klayout 0.29.12, PYTHONHASHSEED=0) — alder_sc first pass

Tech: tech/lclayout/sky130_alder_tech.py (lclayout metal1 = li1, via1 = mcon, metal2 = met1; met1 rails 0.48, met1 pins;
li1 rails + rail mcons added by alder/lclayout_gen.py). Driver: `python -m alder.lclayout_gen <cell>`.
Times are wall-clock for the whole driver run (lclayout + post-process). Magic DRC: sky130A.magicrc, drc(full), per-rule box counts
from `drc listall why`. No nwell/nsdm/psdm/npc drawn yet (shared post-processor), so the "implant/well/tap" column is expected.

| cell | routed | W (um) | s | real geometry errors (rule: boxes) | implant/well/tap-related (expected now) |
|---|---|---|---|---|---|
| inv_1 | yes, LVS ok | 0.96 | 3.2 | li.3 8, li.c2 8, li.5 8, licon.8a 4, met1.5 24, met1.6 6, li.6 2 | diff/tap.8 24, nwell.1 4, nwell.2a 1, nwell.4 2, LU.3 4, hvi.5 2, licon.9+psdm.5a 1 |
| inv_2 | yes, LVS ok | 1.44 | 3.1 | li.3 8, li.c2 8, li.5 8, licon.8a 6, met1.5 24, met1.6 6, li.6 2 | diff/tap.8 24, nwell.2a 1, nwell.4 2, LU.3 6, hvi.5 2, licon.9+psdm.5a 3 |
| inv_4 | yes, LVS ok | 2.40 | 4.1 | li.3 8, li.c2 8, li.5 8, licon.8a 8, met1.5 24, met1.6 6, li.6 2 | diff/tap.8 24, nwell.2a 1, nwell.4 2, LU.3 10, hvi.5 2, licon.9+psdm.5a 3 |
| buf_2 | yes, LVS ok | 1.92 | 3.7 | li.3 8, li.c2 8, li.5 18, licon.8a 36, met1.5 32, met1.6 3, li.6 6, poly.2 8, poly.4 2 | diff/tap.8 42, nwell.1 2, nwell.2a 4, nwell.4 4, LU.3 10, hvi.5 2, licon.9+psdm.5a 6 |
| buf_4 | yes, LVS ok | 2.88 | 4.5 | li.3 8, li.c2 8, li.5 14, licon.8a 40, met1.5 36, met1.2 4, met1.6 3, li.6 6, poly.2 8 | diff/tap.8 24, nwell.2a 1, nwell.4 2, LU.3 12, hvi.5 2, licon.9+psdm.5a 9 |
| conb_1 | **no** | – | 5.8 | – | – |

No cell is DRC-clean: every routed cell still has real geometry errors.

What blocked it / causes:
- conb_1: PathFinder hit 200 iterations without resolving conflicts (two cross-coupled single devices in one column).
- Every cell: lclayout's minimum-area fixer (SMT) returns UNSAT, so li.6 and met1.6 stay.
- li.5, licon.8a and met1.5 are "0.08/0.06 in one direction" enclosures. lclayout only has symmetric enclosures, and
  symmetric 0.08 pads don't fit the 0.37 track pitch, so it draws pads with 0.05/0.03 or no extra enclosure.
- li.3/li.c2 come from the li1 rails added by the driver, which sit next to the lclayout li1 at y = 0.185 and 3.145.
  Either drop that post-process step or keep lclayout li1 off the rail tracks.
- poly.2, poly.4 (buf_*): jogs between adjacent gates. The router is given 0.05 poly-to-diff spacing instead of 0.075,
  because otherwise its square-window conflict test never converges (see the tech-file comment).
- Abutment, not checked here: lclayout's diffusion reaches 0.095 from the cell edge (template asks 0.135), so two
  abutting cells get 0.19 diff spacing (< 0.27). This follows from its diffusion width rule with a 0.48 gate pitch.
- Placement hints that reproduce these runs are in cells/<cell>/lclayout/placement.json. A rerun of buf_2 with the hint
  also routed, but its GDS was not shown to be identical to the first run's.
