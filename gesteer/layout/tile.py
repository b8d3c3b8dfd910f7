"""The tile, drawn."""
from .. import template as T
from .. import tech
from .draw import Box

CONT_PITCH = 0.36
PSD_SPACE = 0.31               # pSD.b: pSD space or notch


def draw(d, width: float):
    """Rails, substrate ring and the VB track of a tile `width` um wide."""
    H, W = T.H, width

    # VEE and VCC rails, centred on the bottom and top edges
    d.pin("Metal1", "VEE", Box(0, -T.RAIL_IN, W, T.RAIL_IN))
    d.pin("Metal1", "VCC", Box(0, H - T.RAIL_IN, W, H + T.RAIL_IN))

    # substrate ring
    # Leave the VCC edge without a tie, because a tie there could not be contacted under the
    # VCC rail and an uncontacted tie breaks LU.d1.
    t = T.TAP_W
    top = H - T.RAIL_IN - tech.M1_SPACE

    # End a tile's strips M1.f under the VCC rail where they join across it (gs_fill_1).
    # Abutted, such tiles and their neighbours' strips make one Metal1 line as wide as the
    # run, which M1.e and, past 10 um, M1.f keep from the rail.
    if W <= 2 * t:
        top = H - T.RAIL_IN - tech.M1_SPACE_WIDEST
    for x0, y0, x1, y1 in ((0, 0, W, t), (0, 0, t, top), (W - t, 0, W, top)):
        d.rect("Activ", x0, y0, x1, y1)
    e = tech.PSD_ENC_ACT
    for x0, y0, x1, y1 in ((-e, -e, W + e, t + e), (-e, -e, t + e, top + e),
                           (W - t - e, -e, W + e, top + e)):
        d.rect("pSD", x0, y0, x1, y1)

    # contact the bottom strip under the VEE rail
    c = tech.CONT
    m = (t - c) / 2
    n = int((W - 2 * m - c) / CONT_PITCH) + 1
    x = (W - (n - 1) * CONT_PITCH - c) / 2
    for k in range(n):
        d.rect("Cont", x + k * CONT_PITCH, m, x + k * CONT_PITCH + c, m + c)

    # side strips, contacted up to their top
    # Cover the whole width with pSD where the two strips would leave a notch under pSD.b,
    # and use one middle column of contacts where two do not fit (a one-site filler).
    if W - 2 * t < e * 2 + PSD_SPACE:
        d.rect("pSD", -e, -e, W + e, top + e)
    columns = [m, W - t + m] if W - 2 * (m + c) >= tech.CONT_SPACE else [(W - c) / 2]
    for x0 in (0, W - t):
        d.rect("Metal1", x0, 0, x0 + t, top)
    for cx in columns:
        y = t + 0.1
        while y + c <= top - 0.1:
            d.rect("Cont", cx, y, cx + c, y + c)
            y += CONT_PITCH

    # VB track
    d.pin("Metal3", "VB", Box(0, T.VB_Y - T.VB_W / 2, W, T.VB_Y + T.VB_W / 2))
