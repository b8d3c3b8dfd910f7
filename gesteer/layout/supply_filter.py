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

# Space the MIMs of a split Cf so that their top plates keep TM1.b apart. The kit's PCell
# draws a top plate up to TV1.d - MIM.d = 0.06 um past its MIM. The bottom plates are then
# 0.56 um apart.
MIM_GAP = round(tech.TM1_SPACE + 2 * (tech.TM1_ENC_TV1 - tech.MIM_ENC_TV1), 3)   # 1.76


def island_x(width: float) -> float:
    """Centre of the TopVia1 island, as far right as TopMetal1's edge keep-out allows."""
    return round(width - T.TM1_EDGE - TM1_HALF, 3)


def mim_right(width: float) -> float:
    """Right edge of the MIM: its Metal5 plate one Mn.e space left of the island."""
    return round(island_x(width) - ISLAND_HALF - tech.MN_SPACE_WIDE - tech.M5_ENC_MIM, 3)


def width_for_mim(cf_w: float, count: int = 1) -> float:
    """The cell width (whole sites) that a MIM cf_w um wide needs, drawn as count cap_cmim
    side by side, with its island."""
    span = (T.MIM_EDGE + cf_w + MIM_GAP * (count - 1) + tech.M5_ENC_MIM + tech.MN_SPACE_WIDE
            + ISLAND_HALF + TM1_HALF + T.TM1_EDGE)
    return T.width_for(span)


def width_for_caps(caps) -> float:
    """The cell width (whole sites) that Cf's cap_cmim devices need with their island."""
    return width_for_mim(sum(cap.params["w"] * 1e6 for cap in caps), len(caps))


def mim_note(caps, width: float, devices_w: float) -> str:
    """The build's line on a cell that Cf's MIM makes wider than its devices."""
    l = caps[0].params["l"] * 1e6
    if len(caps) == 1:
        size = f"{caps[0].params['w'] * 1e6:g} x {l:g} um"
    else:
        size = (f"{len(caps)} cap_cmim of "
                + " + ".join(f"{c.params['w'] * 1e6:g}" for c in caps) + f" x {l:g} um")
    return (f"drawn {width:.2f} um wide, the width that Cf's MIM ({size}) sets; its devices "
            f"need {devices_w:.2f} um")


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


def draw_cf(d, caps, width):
    """Cf's cmim side by side, the last right-aligned to the island, their top plates on the
    island through one TopMetal1 strip and TopVia1, each bottom plate down to the VEE rail.
    Returns the devices."""
    l = caps[0].params["l"] * 1e6
    if any(abs(c.params["l"] * 1e6 - T.MIM_L) > 1e-6 for c in caps):
        raise ValueError(f"{caps[0].name}: MIM {l:.3f} um high, not the tile's {T.MIM_L} um")

    # left edges from the island leftwards
    x0s, x1 = [], mim_right(width)
    for c in reversed(caps):
        x0s.insert(0, snap(x1 - c.params["w"] * 1e6))
        x1 = x0s[0] - MIM_GAP
    if x0s[0] < T.MIM_EDGE - 1e-6:
        span = x0s[-1] + caps[-1].params["w"] * 1e6 - x0s[0]
        raise ValueError(f"{caps[0].name}: MIM {span:.3f} um wide does not fit a cell "
                         f"{width:.2f} um wide")
    placed = []
    for c, x0 in zip(caps, x0s):
        params = {"w": f"{c.params['w'] * 1e6:g}u", "l": f"{l:g}u"}
        placed.append(d.device(c.name, "cmim", params, x0, T.MIM_EDGE))

    # top plates: TopMetal1 from the first PCell's plate across the others to a pad over
    # the island
    x_island = island_x(width)
    plus = placed[0].t["PLUS"]
    d.rect("TopMetal1", plus.x1 - tech.TM1_W, Y_ISLAND - TM1_HALF,
           x_island + TM1_HALF, Y_ISLAND + TM1_HALF)
    d.via("TopVia1", x_island, Y_ISLAND, tech.TV1)

    # bottom plates: a via stack at each end of each lower ring
    for c in placed:
        minus = c.t["MINUS"]
        for x in (snap(minus.x0 + 1.0), snap(minus.x1 - 1.0)):
            d.via1(x, Y_VEE_STACK, m1=False, m2=False)
            for cut, metal in (("Via2", "Metal2"), ("Via3", "Metal3"), ("Via4", "Metal4")):
                d.pad(metal, x, Y_VEE_STACK)
                d.via(cut, x, Y_VEE_STACK)
    return placed
