"""Helpers shared by the cell layouts."""
import math

from .. import template as T
from .. import tech
from .draw import Box

W1 = 0.24           # Metal1 signal width (the npn13G2 strips are 0.24 high)
EXT_GAP = 0.31      # EXTB.c: EXTBlock to pSD
RES_EXT = 0.20      # an rppd's EXTBlock reaches 0.2 left of its origin
SEG_PITCH = 1.32    # resistor columns: Sal.b, 0.42 um between neighbouring SalBlocks
NPN_RING_IN = 0.20  # pSD of an npn13G2 reaches 0.2 past its Activ ring
ACT_GAP = tech.ACT_SPACE + 0.01
ROW_Y = T.TAP_W + ACT_GAP  # lowest Activ of an npn13G2 above the bottom ring strip


def up(x, g=tech.GRID):
    return round(math.ceil(round(x / g, 6)) * g, 3)


def snap(x, g=tech.GRID):
    return round(round(x / g) * g, 3)


def npn_params(dev):
    p = dev.params
    return {"Nx": int(p["Nx"]), "le": f"{p['le'] * 1e6:g}u", "we": f"{p['we'] * 1e6:g}u"}


def res_params(dev):
    p = dev.params
    return {"w": f"{p['w'] * 1e6:g}u", "l": f"{p['l'] * 1e6:g}u"}


def nmos_params(dev):
    p = dev.params
    return {"w": f"{p['w'] * 1e6:g}u", "l": f"{p['l'] * 1e6:g}u", "ng": str(int(p.get("ng", 1)))}


def place_npn_row(d, devs, x_start):
    """Place npn13G2 devices left to right on the npn row, rings ACT_GAP apart; return them
    and the x just right of the last ring's Activ."""
    placed = []
    x = x_start
    for dev in devs:
        probe = d.ly.create_cell("npn13G2", "SG13_dev", npn_params(dev))
        bb = probe.bbox()
        left = bb.left / 1000 + NPN_RING_IN      # Activ ring, relative to the origin
        right = bb.right / 1000 - NPN_RING_IN
        bottom = bb.bottom / 1000 + NPN_RING_IN
        xc = up(x - left)
        yc = up(ROW_Y - bottom)
        q = d.device(dev.name, "npn13G2", npn_params(dev), xc, yc)
        q.act = Box(xc + left, yc + bottom, xc + right, bb.top / 1000 - NPN_RING_IN + yc)
        placed.append(q)
        x = xc + right + ACT_GAP
    return placed, x


def column_pitch(dev):
    """Pitch (um) from a resistor column to the next: SEG_PITCH for the plain 0.5 um width,
    wider by what the device is wider."""
    return round(SEG_PITCH + (dev.params["w"] * 1e6 - 0.5), 3)


def track_between(lo, hi, count=1, width=T.PIN_W):
    """The first `count` Metal2 tracks whose wires lie wholly inside [lo, hi]."""
    ks = []
    k = 0
    while T.track_x(k) + width / 2 <= hi:
        if T.track_x(k) - width / 2 >= lo:
            ks.append(T.track_x(k))
            if len(ks) == count:
                return ks
        k += 1
    raise RuntimeError(f"no room for {count} Metal2 tracks between {lo:.3f} and {hi:.3f} um")


def m2_pin(d, name, x, y0, y1):
    """A signal pin: a Metal2 wire on the track at x, from y0 to y1."""
    d.pin("Metal2", name, Box(x - T.PIN_W / 2, y0, x + T.PIN_W / 2, y1))


def pair_inputs(d, left, right, name_p, name_n, x_p, x_n):
    """Take a pair's bases to its input pins on the Metal2 tracks x_p and x_n between them."""
    y = left.t["B"].cy
    d.rect("Metal1", left.t["B"].x1 - 0.1, y - W1 / 2, x_p, y + W1 / 2)
    d.via1(x_p, y)
    d.rect("Metal1", x_n, y - W1 / 2, right.t["B"].x0 + 0.1, y + W1 / 2)
    d.via1(x_n, y)
    m2_pin(d, name_p, x_p, y - 1.2, y + 0.6)
    m2_pin(d, name_n, x_n, y - 1.2, y + 0.6)


def via_stack_to_m3(d, x, y_m1, y_m3):
    """Metal1 at (x, y_m1) up to Metal3 at (x, y_m3) through Via1, Metal2 and Via2."""
    d.via1(x, y_m1)
    lo, hi = sorted((y_m1, y_m3))
    d.rect("Metal2", x - T.PIN_W / 2, lo - 0.145, x + T.PIN_W / 2, hi + 0.145)
    d.via2(x, y_m3)


def column_right_of(x_psd):
    """Origin x of a resistor column whose EXTBlock keeps EXTB.c from pSD ending at x_psd."""
    return snap(x_psd + EXT_GAP + RES_EXT + 0.01)


def join_chain(d, segs, first):
    """Join resistor segments (left to right) in series with Metal1 jumpers, starting on the
    heads `first` ("A" lower, "B" upper) and alternating."""
    other = {"A": "B", "B": "A"}
    h = first
    for k in range(len(segs) - 1):
        a, b = segs[k].t[h], segs[k + 1].t[h]
        d.rect("Metal1", a.x0, a.y0, b.x1, a.y1)
        h = other[h]
