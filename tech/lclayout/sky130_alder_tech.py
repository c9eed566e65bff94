"""alder_sc technology file for LibreCell lclayout (SKY130).

Loaded by lclayout through `--tech`; plain Python module. Cell-template numbers
(row height, site width, rail width, GDS layer numbers, diffusion bands) come
from tech/template.py; SKY130 rule values are named constants below (um, then
converted to database units of 1 nm).

Layer mapping (lclayout name -> SKY130):
  ndiffusion/pdiffusion -> diff        ndiff/pdiff/poly_contact -> licon1
  poly -> poly                          metal1 -> li1
  via1 -> mcon                          metal2 -> met1
lclayout's nwell/pwell/nplus/pplus are not written: nwell, nsdm/psdm and npc are
drawn by the shared GDS post-processor. Well taps are suppressed (tap_1 cells
carry the taps), see TAP_SUPPRESS.
"""
from __future__ import annotations

import importlib.util
import inspect
import os
import sys

from lclayout.layout.layers import *  # noqa: F401,F403 (lclayout layer names)
from lclayout.writer.gds_writer import GdsWriter

# ---- load tech/template.py by path (lclayout loads this file by path, too) ----
# lclayout executes this file without setting __file__: take the path from the code object.
_HERE = os.path.dirname(os.path.abspath(inspect.currentframe().f_code.co_filename))
_spec = importlib.util.spec_from_file_location("alder_template", os.path.join(_HERE, "..", "template.py"))
template = importlib.util.module_from_spec(_spec)
sys.modules.setdefault("alder_template", template)
_spec.loader.exec_module(template)

# Physical size of one database unit in metres (1 nm).
db_unit = 1e-9


def nm(um: float) -> int:
    """Micrometres -> integer database units (nm), on the 5 nm grid."""
    return int(round(template.snap(um) * 1000))


# ---- SKY130 rule values (um) -------------------------------------------------
DIFF_WIDTH_MIN = 0.15            # difftap.1
DIFF_SPACE = 0.27                # difftap.3
NWELL_ENC_PDIFF = 0.18           # difftap.8
POLY_WIDTH = 0.15                # poly.1a
POLY_SPACE = 0.21                # poly.2
POLY_DIFF_SPACE = 0.075          # poly.4
# lclayout widens diff-licon-to-poly conflicts to (poly-diff spacing + licon
# enclosure) and tests them with a square window, so a contact 0.145 below the
# top of a diffusion "collides" with the gate's own routing terminal 0.13 above
# it and the negotiation never converges. The router is therefore given 0.05;
# on the template grid no routed poly lands 0.05..0.075 from diffusion, and the
# real 0.075 is checked by Magic DRC on the result.
POLY_DIFF_SPACE_ROUTER = 0.05
# With 0.05 a poly row on the rail track (y = 0.185 / 3.145) would become a
# routable island outside the diffusion; keep routed poly out of it.
POLY_ROW_EDGE_KEEPOUT = 0.12
POLY_ENDCAP = 0.13               # poly.8 (gate extension past diff)
LICON = 0.17                     # licon.1
LICON_SPACE = 0.17               # licon.2
DIFF_ENC_LICON = template.DIFF_ENC_LICON_END   # licon.5c: 0.06 in one direction (0.04 all round)
POLY_ENC_LICON = 0.05            # licon.8 (0.08 in one direction: licon.8a)
LICON_POLY_SPACE = 0.055         # licon.11: diff licon to gate
POLY_LICON_DIFF_SPACE = 0.19     # licon.14: poly licon to diff
LI1_WIDTH = 0.17                 # li.1
LI1_SPACE = 0.17                 # li.3
LI1_ENC_LICON = 0.0              # li.5 (0.08 on one pair of sides: li.5 end rule)
LI1_AREA = 0.0561                # li.6
MCON = template.MCON             # ct.1
MCON_SPACE = 0.19                # ct.2
LI1_ENC_MCON = 0.0               # ct.4
MET1_WIDTH = 0.14                # m1.1
MET1_SPACE = 0.14                # m1.2
MET1_ENC_MCON = 0.03             # m1.4 (0.06 on one pair of sides: m1.5)
MET1_AREA = 0.083                # m1.6
NFET_W_MIN = 0.42                # sky130 standard-cell minimum device width
PFET_W_MIN = 0.42

# ---- template ------------------------------------------------------------------
unit_cell_width = nm(template.SITE_WIDTH)      # = gate pitch (template.GATE_PITCH)
unit_cell_height = nm(template.ROW_HEIGHT)
assert template.GATE_PITCH == template.SITE_WIDTH

# Diffusion sits 0.33 um inside the top and bottom cell edges (NDIFF_Y0, 3.33 - PDIFF_Y1).
transistor_offset_y = nm(template.NDIFF_Y0)
assert abs(template.ROW_HEIGHT - template.PDIFF_Y1 - template.NDIFF_Y0) < 1e-9

transistor_channel_width_sizing = 1.0
gate_length = nm(POLY_WIDTH)
gate_extension = nm(POLY_ENDCAP)
minimum_gate_width_nfet = nm(NFET_W_MIN)
minimum_gate_width_pfet = nm(PFET_W_MIN)

# Routing grid: x every half site starting at the first track (x = 0.24): the
# diffusion contacts then land on the template's vertical tracks and the gates in
# between. y: the template met1 tracks (0.185 + 0.37 j) plus the poly-contact line.
routing_grid_pitch_x = nm(template.M1_TRACK_PITCH_X) // 2
routing_grid_pitch_y = nm(template.M1_TRACK_PITCH_Y)
grid_offset_x = nm(template.M1_TRACK_X0)
grid_offset_y = nm(template.M1_TRACK_Y0)
grid_ys = sorted({nm(template.M1_TRACK_Y0 + template.M1_TRACK_PITCH_Y * j) for j in range(9)}
                 | {nm(template.GATE_Y)})

# Power rails: met1 only, 0.48 wide, centred on the cell edges (template). The li1
# rail and its mcon row are added by alder/lclayout_gen.py after lclayout runs.
power_layer = [l_metal2]
power_rail_width = nm(template.RAIL_MET1_WIDTH)

# Pins on met1 (template pin-access grid is on met1 tracks).
pin_layer = l_metal2
minimum_pin_width = nm(MET1_WIDTH)

# ---- output -------------------------------------------------------------------
G = template.GDS
output_map = {
    l_ndiffusion: G["diff"],
    l_pdiffusion: G["diff"],
    l_poly: G["poly"],
    l_ndiff_contact: G["licon1"],
    l_pdiff_contact: G["licon1"],
    l_poly_contact: G["licon1"],
    l_metal1: G["li1"],
    l_metal1_label: G["li1.label"],
    l_metal1_pin: G["li1.pin"],
    l_via1: G["mcon"],
    l_metal2: G["met1"],
    l_metal2_label: G["met1.label"],
    l_metal2_pin: G["met1.pin"],
    l_abutment_box: G["prBoundary"],
}
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# ---- routing ------------------------------------------------------------------
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

wire_width = {
    l_poly: nm(POLY_WIDTH),
    l_metal1: nm(LI1_WIDTH),
    l_metal2: nm(MET1_WIDTH),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: nm(LICON),
    l_pdiff_contact: nm(LICON),
    l_poly_contact: nm(LICON),
    l_via1: nm(MCON),
}

# Double vias (1 = single).
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

min_spacing = {
    (l_ndiffusion, l_ndiffusion): nm(DIFF_SPACE),
    (l_pdiffusion, l_pdiffusion): nm(DIFF_SPACE),
    (l_ndiffusion, l_pdiffusion): nm(DIFF_SPACE),
    (l_nwell, l_nwell): nm(1.27),
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): nm(POLY_SPACE),
    (l_poly, l_border_vertical): nm(POLY_ROW_EDGE_KEEPOUT),
    (l_poly, l_ndiffusion): nm(POLY_DIFF_SPACE_ROUTER),
    (l_poly, l_pdiffusion): nm(POLY_DIFF_SPACE_ROUTER),
    (l_poly, l_ndiff_contact): nm(LICON_POLY_SPACE),
    (l_poly, l_pdiff_contact): nm(LICON_POLY_SPACE),
    (l_poly_contact, l_ndiffusion): nm(POLY_LICON_DIFF_SPACE),
    (l_poly_contact, l_pdiffusion): nm(POLY_LICON_DIFF_SPACE),
    (l_ndiff_contact, l_ndiff_contact): nm(LICON_SPACE),
    (l_pdiff_contact, l_pdiff_contact): nm(LICON_SPACE),
    (l_poly_contact, l_poly_contact): nm(LICON_SPACE),
    (l_ndiff_contact, l_poly_contact): nm(LICON_SPACE),
    (l_pdiff_contact, l_poly_contact): nm(LICON_SPACE),
    (l_metal1, l_metal1): nm(LI1_SPACE),
    (l_via1, l_via1): nm(MCON_SPACE),
    (l_metal2, l_metal2): nm(MET1_SPACE),
}

minimum_width = {
    l_poly: nm(POLY_WIDTH),
    l_metal1: nm(LI1_WIDTH),
    l_metal2: nm(MET1_WIDTH),
}

# Keep lclayout's well-tap search empty: a well enclosure larger than the cell
# leaves no tap location (taps come from the tap_1 cell, template.TAPCELL).
TAP_SUPPRESS = nm(10 * template.ROW_HEIGHT)

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): nm(DIFF_ENC_LICON),
    (l_pdiffusion, l_pdiff_contact): nm(DIFF_ENC_LICON),
    (l_poly, l_poly_contact): nm(POLY_ENC_LICON),
    (l_metal1, l_ndiff_contact): nm(LI1_ENC_LICON),
    (l_metal1, l_pdiff_contact): nm(LI1_ENC_LICON),
    (l_metal1, l_poly_contact): nm(LI1_ENC_LICON),
    (l_metal1, l_via1): nm(LI1_ENC_MCON),
    (l_metal2, l_via1): nm(MET1_ENC_MCON),
    (l_nwell, l_pdiffusion): nm(NWELL_ENC_PDIFF),
    (l_nwell, l_nplus): TAP_SUPPRESS,
    (l_pwell, l_pplus): TAP_SUPPRESS,
    (l_nplus, l_ndiff_contact): nm(0.125),
    (l_pplus, l_pdiff_contact): nm(0.125),
}

minimum_notch = {
    l_ndiffusion: nm(DIFF_SPACE),
    l_pdiffusion: nm(DIFF_SPACE),
    l_poly: nm(POLY_SPACE),
    l_metal1: nm(LI1_SPACE),
    l_metal2: nm(MET1_SPACE),
}

min_area = {
    l_metal1: int(LI1_AREA * 1e6),
    l_metal2: int(MET1_AREA * 1e6),
}

connectable_layers = {l_nwell, l_pwell}

# ---- router costs -------------------------------------------------------------
orientation_change_penalty = 100
weights_horizontal = {l_poly: 4, l_metal1: 1, l_metal2: 2}
weights_vertical = {l_poly: 4, l_metal1: 1, l_metal2: 2}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 800,
}
