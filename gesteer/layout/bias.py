"""Layout of gs_bias."""
from .. import template as T
from .. import tech
from . import tile
from .common import (W1, EXT_GAP, NPN_RING_IN, SEG_PITCH, place_npn_row, via_stack_to_m3,
                     res_params, snap, column_right_of, join_chain)
from .draw import Drawer

Y0 = 1.50                    # lowest resistor body: lower head 0.22 above the VEE rail (M1.e)


def draw(circuit):
    c = circuit
    d = Drawer(c.name)

    # Rref segments in full-height columns
    segs = [dv for dv in c.devices if dv.role == "reference"]
    x0 = column_right_of(T.TAP_W + tech.PSD_ENC_ACT)
    top_limit = T.H - T.RAIL_IN - tech.M1_SPACE
    rs = []
    for k, dev in enumerate(segs):
        r = d.device(dev.name, dev.model, res_params(dev), x0 + k * SEG_PITCH, Y0)
        if r.t["B"].y1 > top_limit:
            raise ValueError(f"{c.name}: Rref segment of {dev.params['l'] * 1e6:.2f} um "
                             f"does not fit the tile's column")
        rs.append(r)

    # join the first upper head to VCC and the rest in series
    d.rect("Metal1", rs[0].t["B"].x0, rs[0].t["B"].y0, rs[0].t["B"].x1, T.H - T.RAIL_IN + 0.1)
    join_chain(d, rs, "A")
    last = rs[-1]
    vb_head = last.t["A"] if len(rs) % 2 == 1 else last.t["B"]

    # reference npn
    (QR,), _ = place_npn_row(d, [c.device("QR")], last.bbox.x1 + EXT_GAP + NPN_RING_IN + 0.01)
    yB, yE, yC = QR.t["B"].cy, QR.t["E"].cy, QR.t["C"].cy

    # VB: base and collector joined left of QR, to the last segment's head and to Metal3
    x_b = snap(QR.t["B"].x0 - 0.45)
    d.rect("Metal1", x_b - W1 / 2, yB - W1 / 2, QR.t["B"].x0 + 0.1, yB + W1 / 2)
    d.rect("Metal1", x_b - W1 / 2, yC - W1 / 2, QR.t["C"].x0 + 0.1, yC + W1 / 2)
    if vb_head.cy < yB:
        d.rect("Metal1", vb_head.x0, vb_head.y0, x_b + W1 / 2, vb_head.y1)
        d.rect("Metal1", x_b - W1 / 2, vb_head.y0, x_b + W1 / 2, yC + W1 / 2)
    else:
        raise ValueError(f"{c.name}: an even number of Rref segments is not laid out yet")
    via_stack_to_m3(d, x_b, yC, T.VB_Y)

    # emitter resistor in the last column: lower head to VEE, upper head to QR's emitter
    RER = c.device("RER")
    x_r = column_right_of(QR.act.x1 + NPN_RING_IN)
    r = d.device("RER", RER.model, res_params(RER), x_r, Y0)
    d.rect("Metal1", r.t["A"].x0, T.RAIL_IN - 0.1, r.t["A"].x1, r.t["A"].y1)
    x_j = snap(QR.t["C"].x1 + 0.5)
    d.rect("Metal1", QR.x, yE - W1 / 2, x_j + W1 / 2, yE + W1 / 2)
    d.rect("Metal1", x_j - W1 / 2, yE - W1 / 2, x_j + W1 / 2, r.t["B"].y1)
    d.rect("Metal1", x_j - W1 / 2, r.t["B"].y0, r.t["B"].x1, r.t["B"].y1)

    # tile
    width = T.width_for(r.bbox.x1 + EXT_GAP + tech.PSD_ENC_ACT + T.TAP_W + 0.01)
    tile.draw(d, width)
    d.finish(width, T.H)
    return d
