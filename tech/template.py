"""alder_sc cell template: the single source of truth for every layout rule value.

All lengths are in micrometres and lie on the 0.005 um manufacturing grid.
Generators (lclayout technology, Magic Tcl procedures, the GDS post-processor,
the LEF writer and the OpenROAD scripts) import or are generated from this module.
docs/template.md explains the choices.
"""
from __future__ import annotations

GRID = 0.005                     # manufacturing grid (um)

# ---- row and site ---------------------------------------------------------
ROW_HEIGHT = 3.33                # fixed by the user: 9 met1 tracks of 0.37
SITE_WIDTH = 0.48                # fixed by the user
SITE_NAME = "alder_sc_site"
LIB_NAME = "alder_sc"
CELL_PREFIX = "alder_sc__"

# ---- routing tracks (OpenROAD make_tracks: offset, pitch) -----------------
# Horizontal tracks: met1 pitch 0.37 with offset 0.185 puts one track on each
# rail centre-line (unused) and 7 free tracks inside the row.
# Vertical tracks are aligned to the site grid (site centres), so every cell
# sees the same access points wherever it is placed.
TRACKS = {
    #  layer: (x_offset, x_pitch, y_offset, y_pitch)
    "li1":  (0.24, 0.48, 0.185, 0.37),
    "met1": (0.24, 0.48, 0.185, 0.37),
    "met2": (0.24, 0.48, 0.185, 0.37),
    "met3": (0.34, 0.68, 0.34, 0.68),
    "met4": (0.46, 0.92, 0.46, 0.92),
    "met5": (1.70, 3.40, 1.70, 3.40),
}
M1_TRACK_X0, M1_TRACK_PITCH_X = 0.24, 0.48
M1_TRACK_Y0, M1_TRACK_PITCH_Y = 0.185, 0.37
# Pin-access points: x = 0.24 + 0.48 i, y = 0.555 + 0.37 j (j = 0..6); the
# tracks on the rail centre-lines (y = 0.185 and 3.145) are blocked by rails.
PIN_ACCESS_Y = tuple(round(0.555 + 0.37 * j, 3) for j in range(7))

# ---- rails ----------------------------------------------------------------
RAIL_MET1_WIDTH = 0.48           # met1 rail, centred on the cell top/bottom edge
RAIL_LI1_WIDTH = 0.17            # li1 rail, centred on the edge
RAIL_MCON_PITCH = 0.48           # one mcon per site, centred at x = 0.24 + 0.48 i
MCON = 0.17                      # mcon (and licon) cut size

# ---- wells and implants ---------------------------------------------------
NWELL_Y0 = 1.60                  # n-well lower edge (cell coordinates)
NWELL_EXT = 0.19                 # n-well extends past the top and side edges
IMPLANT_SPLIT_Y = 1.60           # nsdm below, psdm above (logic cells)
# Implants are drawn edge to edge of the cell (x 0..W, y 0..H) so that any two
# abutting cells, and MX-flipped rows, merge without notches or overlaps.
TAP_PSDM_Y1 = 1.18               # tap_1: psdm below, nsdm above. Offset from IMPLANT_SPLIT_Y by
                                 # >= 0.38 (nsdm.1/psdm.1) so a tap beside a logic cell shares an
                                 # implant edge segment instead of touching corner to corner.
TAP_HALF_WIDTH = 0.085           # tap diffusion 0.17 wide, centred on the site (0.155 off each edge)
PTAP_Y0, PTAP_Y1 = 0.25, 0.85    # p+ tap band (VGND side)
NTAP_Y0, NTAP_Y1 = 2.35, 3.00    # n+ tap band inside the n-well (VPWR side)

# ---- device regions -------------------------------------------------------
NDIFF_Y0, NDIFF_Y1 = 0.33, 1.20  # nfet diffusion band (max single-finger W 0.87)
PDIFF_Y0, PDIFF_Y1 = 1.85, 3.00  # pfet diffusion band (max single-finger W 1.15)
GATE_Y = 1.565                   # poly-contact centre line (mid channel)
OUT_BAR_Y0, OUT_BAR_Y1 = 1.48, 1.75  # li1 output bar in the mid channel (covers track y 1.665)
NSRC_LICON_TOP = 1.15            # source licon strips stop here so source li1 clears the mid channel
PSRC_LICON_BOT = 2.00
# ---- spacing rules (sky130 periphery rules; both DRC decks, tests/test_gates_drc.py) --
DIFF_SPACING = 0.27              # difftap.3
POLY_SPACING = 0.21              # poly.2
LI1_SPACING = 0.17               # li.3
MET1_SPACING = 0.14              # met1.2 (KLayout m1.2)

CELL_EDGE_DIFF = DIFF_SPACING / 2  # diff/tap keep-out from the cell's left/right edge
CELL_EDGE_POLY = POLY_SPACING / 2  # poly keep-out from the cell edge
CELL_EDGE_LI1 = LI1_SPACING / 2    # li1 keep-out from the cell edge
CELL_EDGE_MET1 = MET1_SPACING / 2  # met1 keep-out from the cell edge
CELL_EDGE_PCON = 0.25            # poly licon keep-out: npc (licon + 0.1) stays 0.135 off the edge
GATE_PITCH = 0.43                # contact column to contact column: licon 0.17 + 2 x 0.055 + poly 0.15
FIRST_COLUMN_X = 0.32            # first contact column: its poly contact's npc stays 0.135 off the edge
DIFF_ENC_LICON_SIDE = 0.04       # diff enclosure of licon across the gate direction (x)
DIFF_BREAK = 0.52                # contact column to contact column across a diffusion break
                                 # (2 x (0.085 + 0.04) + diff spacing 0.27)
POLY_L = 0.15                    # drawn gate length (standard Vt)
POLY_L_LVT = 0.35                # drawn gate length of *_lvt devices
DIFF_ENC_LICON_END = 0.06        # diff enclosure of licon along the gate (y), one pair of sides 0.06
LI1_ENC_LICON_END = 0.08         # li1 enclosure of licon in one direction

# ---- VDDL pin (level-converting cells only) -------------------------------
# A full-height vertical met2 strip, 0.30 wide, centred on the track x = 0.24 of
# the cell's last site (x = W - 0.24). Full height lets a horizontal met3 strap
# at any y drop a via2 onto it in R0 and MX rows alike; it never touches the
# met1 rails (different layer) and carries no via1 to them.
VDDL_MET2_WIDTH = 0.30
VDDL_X_FROM_RIGHT = 0.24

# ---- taps -----------------------------------------------------------------
# LU.2/LU.3: every point of diffusion within 15 um of a well/substrate tap.
# A tap at column x serves 15 um either side, so taps may be 30 um apart;
# we leave 1 um margin for cell width: the placer rule is TAP_DISTANCE.
LU_MAX_DISTANCE = 15.0
TAP_DISTANCE = 14.0              # tapcell -distance (um): tap every 28 um, checkerboard
TAPCELL = CELL_PREFIX + "tap_1"

# ---- GDS layers (sky130 layer map) ----------------------------------------
GDS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon1": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon": (67, 44), "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via": (68, 44), "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "nwell.pin": (64, 16), "nwell.label": (64, 5), "pwell.label": (122, 5),
    "prBoundary": (235, 4), "areaid.sc": (81, 4), "hvtp": (78, 44), "lvtn": (125, 44),
}


def snap(v: float) -> float:
    """Round v to the manufacturing grid."""
    return round(round(v / GRID) * GRID, 3)


def sites_for(width: float) -> int:
    """Whole number of sites needed for a drawn width."""
    import math
    return max(1, math.ceil(round(width / SITE_WIDTH, 6)))


def tcl_constants() -> str:
    """The template as Tcl `set` commands for the Magic procedures."""
    lines = ["# generated from tech/template.py - do not edit"]
    for k, v in sorted(globals().items()):
        if k.isupper() and isinstance(v, (int, float, str)):
            lines.append(f"set ::T({k}) {v}")
    return "\n".join(lines) + "\n"
