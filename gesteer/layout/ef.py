"""Layout of gs_ef."""
import klayout.db as db

from .. import template as T
from .. import tech
from . import keeper, supply_filter, tile
from .buf import _last_emitter_x, _switch, _switch_fingers
from .common import (pair_inputs, W1, EXT_GAP, NPN_RING_IN, RES_EXT, place_npn_row, track_between,
                     m2_pin, via_stack_to_m3, res_params, snap, up, column_right_of, column_pitch,
                     join_chain)
from .draw import Box, Drawer, nm

SW_W = 0.50          # Metal1 width of the SW wire between the two chains
RISER_HALF = 0.13    # half width of the collector risers to the VCCI bus


def draw(circuit, params=None):
    c = circuit
    d = Drawer(c.name)

    # place Rf's column first and REP's columns right of it, the first segment rightmost
    left = column_right_of(T.TAP_W + tech.PSD_ENC_ACT)
    RF = c.device("RF")
    rep = [dv for dv in c.devices if dv.role == "degeneration" and dv.name.startswith("REP")]
    ren = [dv for dv in c.devices if dv.role == "degeneration" and dv.name.startswith("REN")]
    x_rep = [round(left + column_pitch(RF) + k * column_pitch(rep[0]), 3)
             for k in reversed(range(len(rep)))]

    # place the npn row, the P half mirroring the N half about the pin tracks
    x_row = x_rep[0] + rep[0].params["w"] * 1e6 + RES_EXT + EXT_GAP + NPN_RING_IN + 0.01
    order = ("QTP", "QDP", "QFP", "QFN", "QDN", "QTN")
    (QTP, QDP, QFP, QFN, QDN, QTN), _ = place_npn_row(d, [c.device(n) for n in order], x_row)
    yB = QFP.t["B"].cy
    yE = QFP.t["E"].cy
    yC = QFP.t["C"].cy

    # pick four pin tracks between the followers, clear of their emitter pads
    lo = QFP.t["EM2"].x1 + tech.MN_SPACE + 0.05
    hi = QFN.t["EM2"].x0 - tech.MN_SPACE - 0.05
    x_ap, x_an, x_yp, x_yn = track_between(lo, hi, 4)

    # join the follower bases to the input pins
    pair_inputs(d, QFP, QFN, "A_P", "A_N", x_ap, x_an)

    # run the follower emitters to the output pins and out to the diodes
    x_dp = snap((QDP.t["B"].x1 + QFP.t["B"].x0) / 2)
    x_dn = snap((QFN.t["B"].x1 + QDN.t["B"].x0) / 2)
    d.rect("Metal1", x_dp - W1 / 2, yE - W1 / 2, x_yp, yE + W1 / 2)
    d.via1(x_yp, yE)
    d.rect("Metal1", x_yn, yE - W1 / 2, x_dn + W1 / 2, yE + W1 / 2)
    d.via1(x_yn, yE)
    m2_pin(d, "Y_P", x_yp, yE - 0.6, yC + 0.6)
    m2_pin(d, "Y_N", x_yn, yE - 0.6, yC + 0.6)

    # tie each diode's base and collector to its output
    for x, strip_b, strip_c in ((x_dp, QDP.t["B"].x1 - 0.1, QDP.t["C"].x1 - 0.1),
                                (x_dn, QDN.t["B"].x0 + 0.1, QDN.t["C"].x0 + 0.1)):
        d.rect("Metal1", x - W1 / 2, yB - W1 / 2, x + W1 / 2, yC + W1 / 2)
        d.rect("Metal1", x, yB - W1 / 2, strip_b, yB + W1 / 2)
        d.rect("Metal1", x, yC - W1 / 2, strip_c, yC + W1 / 2)

    # join each diode's emitter to its source's collector, and the source's base to VB
    # The P half is wired leftward (outward = -1), the N half rightward, as in gs_buf.
    for q_d, q_t, outward in ((QDP, QTP, -1), (QDN, QTN, 1)):
        near_d = q_d.t["B"].x0 if outward < 0 else q_d.t["B"].x1
        near_t = q_t.t["B"].x1 if outward < 0 else q_t.t["B"].x0
        x_t = snap(near_d + outward * 0.9)
        x_vb = snap(near_t - outward * 0.9)
        d.rect("Metal1", _last_emitter_x(q_d) if outward < 0 else q_d.x, yE - W1 / 2,
               x_t + outward * W1 / 2, yE + W1 / 2)
        d.rect("Metal1", x_t - W1 / 2, yE - W1 / 2, x_t + W1 / 2, yC + W1 / 2)
        strip_c = q_t.t["C"].x1 - 0.1 if outward < 0 else q_t.t["C"].x0 + 0.1
        d.rect("Metal1", x_t, yC - W1 / 2, strip_c, yC + W1 / 2)
        d.rect("Metal1", x_vb - outward * 0.145, yB - W1 / 2, near_t + outward * 0.1,
               yB + W1 / 2)
        via_stack_to_m3(d, x_vb, yB, T.VB_Y)

    # place the degeneration chains, REP left of QTP and REN right of QTN
    y_re = snap(QTP.t["B"].y1 + tech.M1_SPACE + 0.01 + 0.43)
    rs_p = [d.device(dv.name, dv.model, res_params(dv), x, y_re) for dv, x in zip(rep, x_rep)]
    x_ren = column_right_of(QTN.act.x1 + NPN_RING_IN)
    rs_n = [d.device(dv.name, dv.model, res_params(dv), x_ren + k * column_pitch(dv), y_re)
            for k, dv in enumerate(ren)]
    if max(r.t["B"].y1 for r in rs_p + rs_n) > T.H - T.RAIL_IN - tech.M1_SPACE:
        raise ValueError(f"{c.name}: degeneration segment does not fit the tile's column")

    # join the chains to the source emitters and in series; odd chains end on an upper head
    a = rs_p[0].t["A"]
    d.rect("Metal1", a.x0, a.y0, _last_emitter_x(QTP), a.y1)
    a = rs_n[0].t["A"]
    d.rect("Metal1", QTN.x, a.y0, a.x1, a.y1)
    join_chain(d, rs_p[::-1], "B" if len(rs_p) % 2 == 0 else "A")
    join_chain(d, rs_n, "B")
    head_p, head_n = rs_p[-1].t["B"], rs_n[-1].t["B"]

    # draw the switch right of REN, or take REN straight to VEE
    if any(dv.name == "MN" for dv in c.devices):
        MN = c.device("MN")
        draw_switch = _switch if int(MN.params.get("ng", 1)) == 1 else _switch_fingers
        devices_w, foot = draw_switch(d, MN, head_n, rs_n[-1].bbox.x1)
    else:
        devices_w = T.width_for(rs_n[-1].bbox.x1 + EXT_GAP + tech.PSD_ENC_ACT + T.TAP_W
                                + 0.01)
        foot = head_n

    # place Rf in the band over its column; its lower head sets the VCCI bus
    y_band = up(QTP.act.y1 + NPN_RING_IN + EXT_GAP + 0.61 + 0.01)
    rf = supply_filter.draw_rf(d, RF, left, y_band)
    y_bus = snap(rf.t["A"].cy)

    # raise the follower collectors to the bus
    vcci = [rf.t["A"]]
    for q in (QFP, QFN):
        d.rect("Metal1", q.x - RISER_HALF, q.t["C"].y1 - 0.05, q.x + RISER_HALF,
               y_bus + RISER_HALF)
        vcci.append(Box(q.x - RISER_HALF, y_bus - RISER_HALF, q.x + RISER_HALF,
                        y_bus + RISER_HALF))

    # Join the chains' free heads above the collector risers. REP's current crosses the row
    # on this wire, so it is drawn wide to keep its drop small against the REN side.
    y_sw = up(y_bus + RISER_HALF + 0.25)
    for h in (head_p, head_n):
        d.rect("Metal1", h.x0, h.y0, h.x1, y_sw + SW_W)
    d.rect("Metal1", head_p.x0, y_sw, head_n.x1, y_sw + SW_W)

    # draw the keeper above the SW wire
    wire = Box(head_p.x0, y_sw, head_n.x1, y_sw + SW_W)
    devices_w, source = keeper.over_wire(d, c, wire, head_n, QTN.act.y1 + NPN_RING_IN,
                                         devices_w)

    # Move everything right by whole sites where Cf's MIM is wider than the devices, so
    # that the switch's source strap to the right strip stays short.
    caps = c.filter_caps()
    mim_w = supply_filter.width_for_caps(caps)
    width = max(devices_w, mim_w)
    shift = round(width - devices_w, 3)
    if shift:
        d.top.transform(db.Trans(db.Vector(nm(shift), 0)))
        vcci = [b.moved(shift, 0) for b in vcci]
        foot = foot.moved(shift, 0) if foot is not None else None
        source = source.moved(shift, 0) if source is not None else None
        d.note = supply_filter.mim_note(caps, width, devices_w)

    # strap the switch's source, or REN's head, and the keeper's source to the ring's right
    # strip (VEE)
    for strap in (foot, source):
        if strap is not None:
            d.rect("Metal1", strap.x0, strap.y0, width - T.TAP_W + 0.05, strap.y1)

    # draw Cf over the cell and join VCCI on Metal2
    supply_filter.draw_cf(d, caps, width)
    supply_filter.join_vcci(d, vcci, y_bus, width)

    # draw the tile
    tile.draw(d, width)
    d.finish(width, T.H)
    return d

