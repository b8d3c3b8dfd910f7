"""The gesteer tile in um (reasons in doc/template.md)."""
import math

SITE = "gesteer_cml"
SITE_W = 0.48                  # Metal2 pitch, as the kit's CoreSite width
ROW_PITCH = 0.42               # Metal1/Metal3 track pitch
H = 36 * ROW_PITCH             # 15.12 um, 4 kit rows

RAIL_W = 1.68                  # VCC and VEE on Metal1, centred on the top and bottom edge
RAIL_IN = RAIL_W / 2           # 0.84 inside the tile
VB_Y = 18 * ROW_PITCH          # 7.56: centre of the VB track on Metal3
VB_W = 0.42

# Keep a cell's Metal5 half the wide-metal space (Mn.f, 0.6) from its edges, and its MIM
# the Metal5 enclosure (MIM.c) further in, so that abutting and flipped cells stay apart.
M5_EDGE = 0.30
MIM_EDGE = M5_EDGE + 0.60
MIM_L = round(H - 2 * MIM_EDGE, 3)       # 13.32: height of every cell's filter MIM
TM1_EDGE = 0.82                          # half of TM1.b: TopMetal1 kept inside each edge

M2_PITCH = SITE_W              # signal pins: Metal2, one track each, x = (k + 0.5) * 0.48
PIN_W = 0.20

# Draw each substrate strip as half a full one inside the boundary, so that abutting tiles
# and flipped rows sharing VEE merge them into one.
TAP_W = 0.36                   # Activ width of each half strip (0.16 Cont + 2 x 0.07 + grid)


def track_x(k: int) -> float:
    """Centre of Metal2 track k (0 is the leftmost inside the tile)."""
    return round((k + 0.5) * M2_PITCH, 3)


def width_for(span: float) -> float:
    """The smallest whole number of sites that holds span um."""
    n = math.ceil(round(span / SITE_W, 6))
    return round(n * SITE_W, 3)
