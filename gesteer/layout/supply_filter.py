"""Layout of the supply filter: Rf in the load band, Cf's MIM over the cell."""
from .. import template as T
from .. import tech
from .common import res_params, snap

ISLAND_HALF = tech.TV1 / 2 + tech.M5_ENC_TV1          # 0.31: Metal5 island under TopVia1
TM1_HALF = tech.TM1_W / 2                             # 0.82: TopMetal1 pad over the island

# Put the island stack two Metal3 pitches above VB, so that its Metal3 keeps a full pitch
# from the VB track.
Y_ISLAND = round(T.VB_Y + 2 * T.ROW_PITCH, 3)          # 8.40

# Land the bottom plate's vias in the plate's lower ring, over the VEE rail and under no MIM.
Y_VEE_STACK = round((T.M5_EDGE + T.MIM_EDGE) / 2, 3)  # 0.60


def island_x(width: float) -> float:
    """Centre of the TopVia1 island, as far right as TopMetal1's edge keep-out allows."""
    return round(width - T.TM1_EDGE - TM1_HALF, 3)


def mim_right(width: float) -> float:
    """Right edge of the MIM: its Metal5 plate one Mn.e space left of the island."""
    return round(island_x(width) - ISLAND_HALF - tech.MN_SPACE_WIDE - tech.M5_ENC_MIM, 3)


def width_for_mim(cf_w: float) -> float:
    """The cell width (whole sites) that a MIM cf_w um wide needs, with its island."""
    span = (T.MIM_EDGE + cf_w + tech.M5_ENC_MIM + tech.MN_SPACE_WIDE + ISLAND_HALF
            + TM1_HALF + T.TM1_EDGE)
    return T.width_for(span)


def draw_rf(d, dev, x, y0):
    """Rf in a load-band column at x, its body from y0: the upper head B straight up to the
    VCC rail. Returns the device; its lower head A is the VCCI end."""
    r = d.device(dev.name, dev.model, res_params(dev), x, y0)
    b = r.t["B"]
    if b.y1 > T.H - T.RAIL_IN:
        raise ValueError(f"{dev.name}: Rf of {dev.params['l'] * 1e6:.3f} um does not fit the "
                         f"load band")
    d.rect("Metal1", b.x0, b.y0, b.x1, T.H - T.RAIL_IN + 0.1)
    return r


def join_vcci(d, heads, y_bus, width):
    """Join the VCCI heads (Metal1 boxes) on Metal2: a bus at y_bus, a riser from each head
    that lies off it, and the bus on to the island stack."""
    x_island = island_x(width)
    y_bus = snap(y_bus)
    half = tech.MN_W / 2
    xs = []
    for h in heads:
        # centre the via on the grid, because a wide Rf's head has its centre off it
        x, y = snap(h.cx), snap(h.cy)
        d.via1(x, y)
        if abs(y - y_bus) > 1e-6:
            lo, hi = sorted((y, y_bus))
            d.rect("Metal2", x - half, lo - half, x + half, hi + half)
        xs.append(x)
    d.rect("Metal2", min(xs) - half, y_bus - half, x_island + half, y_bus + half)
    d.rect("Metal2", x_island - half, y_bus - half, x_island + half, Y_ISLAND)

    # Via2 up through Metal3 and Metal4 to the island's Metal5
    d.pad("Metal2", x_island, Y_ISLAND)
    for cut, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
        d.via(cut, x_island, Y_ISLAND)
        d.pad(metal, x_island, Y_ISLAND, ISLAND_HALF if metal == "Metal5" else 0.2)
    return x_island


def draw_cf(d, dev, width):
    """Cf's cmim right-aligned to its island, the top plate on the island through TopMetal1
    and TopVia1, the bottom plate down to the VEE rail. Returns the device."""
    w = dev.params["w"] * 1e6
    l = dev.params["l"] * 1e6
    if abs(l - T.MIM_L) > 1e-6:
        raise ValueError(f"{dev.name}: MIM {l:.3f} um high, not the tile's {T.MIM_L} um")
    x1 = mim_right(width)
    x0 = snap(x1 - w)
    if x0 < T.MIM_EDGE - 1e-6:
        raise ValueError(f"{dev.name}: MIM {w:.3f} um wide does not fit a cell {width:.2f} um "
                         f"wide")
    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    c = d.device(dev.name, "cmim", params, x0, T.MIM_EDGE)

    # top plate: TopMetal1 from the PCell's plate out to a pad over the island
    x_island = island_x(width)
    plus = c.t["PLUS"]
    d.rect("TopMetal1", plus.x1 - tech.TM1_W, Y_ISLAND - TM1_HALF,
           x_island + TM1_HALF, Y_ISLAND + TM1_HALF)
    d.via("TopVia1", x_island, Y_ISLAND, tech.TV1)

    # bottom plate: a via stack at each end of the lower ring
    minus = c.t["MINUS"]
    for x in (snap(minus.x0 + 1.0), snap(minus.x1 - 1.0)):
        d.via1(x, Y_VEE_STACK, m1=False, m2=False)
        for cut, metal in (("Via2", "Metal2"), ("Via3", "Metal3"), ("Via4", "Metal4")):
            d.pad(metal, x, Y_VEE_STACK)
            d.via(cut, x, Y_VEE_STACK)
    return c
