"""Layout of gs_buf."""
from .. import design
from .. import template as T
from .. import tech
from . import keeper, supply_filter, tile
from .common import (pair_inputs, W1, EXT_GAP, NPN_RING_IN, ACT_GAP, place_npn_row, track_between,
                     m2_pin, via_stack_to_m3, res_params, nmos_params, snap, up, column_right_of,
                     column_pitch, join_chain)
from .draw import Box, Drawer


def draw(circuit, params=None):
    c = circuit
    d = Drawer(c.name)

    # npn row: pair QL/QR, diode QD, tail QT
    (QL, QR, QD, QT), _ = place_npn_row(
        d, [c.device(n) for n in ("QL", "QR", "QD", "QT")], T.TAP_W + ACT_GAP)
    yB = QL.t["B"].cy
    yE = QL.t["E"].cy
    yC = QL.t["C"].cy

    # gap 1: pins and pair wiring
    # Keep the pin tracks off the npns' own Metal2 over their emitters.
    lo = QL.t["EM2"].x1 + tech.MN_SPACE + 0.05
    hi = QR.t["EM2"].x0 - tech.MN_SPACE - 0.05
    x_ap, x_an, x_yp, x_yn = track_between(lo, hi, 4)

    # join the bases to the input pins
    pair_inputs(d, QL, QR, "A_P", "A_N", x_ap, x_an)

    # join every emitter strip of the pair (CE) and run on into gap 2
    x_ce = snap((_last_emitter_x(QR) + QD.x) / 2)
    d.rect("Metal1", QL.x, yE - W1 / 2, x_ce + W1 / 2, yE + W1 / 2)

    # Take Y_N from QL's collector one level above Y_P, so that the pins keep P left of N.
    y_yn = snap(QL.t["C"].y1 + 0.65)
    d.rect("Metal1", x_yp, yC - W1 / 2, QR.t["C"].x0 + 0.1, yC + W1 / 2)
    d.via1(x_yp, yC)
    d.rect("Metal1", QL.x - 0.13, QL.t["C"].y1 - 0.05, QL.x + 0.13, y_yn + W1 / 2)
    d.rect("Metal1", QL.x - 0.13, y_yn - W1 / 2, x_yn, y_yn + W1 / 2)
    d.via1(x_yn, y_yn)
    m2_pin(d, "Y_P", x_yp, yC - 0.4, y_yn + 0.8)
    m2_pin(d, "Y_N", x_yn, yC - 0.4, y_yn + 0.8)

    # gap 2: CE to diode base and collector
    d.rect("Metal1", x_ce - W1 / 2, yB - W1 / 2, x_ce + W1 / 2, yC + W1 / 2)
    d.rect("Metal1", x_ce, yB - W1 / 2, QD.t["B"].x0 + 0.1, yB + W1 / 2)
    d.rect("Metal1", x_ce, yC - W1 / 2, QD.t["C"].x0 + 0.1, yC + W1 / 2)

    # gap 3: TC and VB
    x_tc = snap(QD.t["B"].x1 + 0.9)
    d.rect("Metal1", QD.x, yE - W1 / 2, x_tc + W1 / 2, yE + W1 / 2)
    d.rect("Metal1", x_tc - W1 / 2, yE - W1 / 2, x_tc + W1 / 2, yC + W1 / 2)
    d.rect("Metal1", x_tc - W1 / 2, yC - W1 / 2, QT.t["C"].x0 + 0.1, yC + W1 / 2)
    tie_vb(d, QT)

    rs, devices_w, foot = tail_column(d, c, QT)
    vcci, rf, devices_w = load_band(d, c, QL, QR, rs, params, devices_w)
    devices_w, source = keeper.over_tail(d, c, QT, rs, rf, devices_w)
    close(d, c, devices_w, [foot, source], vcci, rf)
    return d


def tie_vb(d, QT):
    """Tie the tail's base to the VB track through a via stack left of the base; return the
    stack's x."""
    x_vb = snap(QT.t["B"].x0 - 0.9)
    yB = QT.t["B"].cy
    d.rect("Metal1", x_vb - 0.145, yB - W1 / 2, QT.t["B"].x0 + 0.1, yB + W1 / 2)
    via_stack_to_m3(d, x_vb, yB, T.VB_Y)
    return x_vb


def tail_column(d, c, QT):
    """Draw the degeneration chain right of the tail QT, from its emitter, and the switch
    beside the chain. Return the segments, the width they need and the foot strap still to
    be run to the ring (None where the switch's fingers reach the VEE rail themselves)."""
    # degeneration chain (odd) right of QT
    x_re = column_right_of(QT.act.x1 + NPN_RING_IN)
    e_lo = QT.t["B"].y1 + tech.M1_SPACE + 0.01        # QT's emitter leaves above its base
    y_re = snap(e_lo + 0.43)
    res = [dv for dv in c.devices if dv.role == "degeneration"]
    rs = [d.device(dv.name, dv.model, res_params(dv), x_re + k * column_pitch(dv), y_re)
          for k, dv in enumerate(res)]
    if rs[-1].t["B"].y1 > T.H - T.RAIL_IN - tech.M1_SPACE:
        raise ValueError(f"{c.name}: degeneration segment does not fit the tile's column")
    d.rect("Metal1", QT.x, rs[0].t["A"].y0, rs[0].t["A"].x1, rs[0].t["A"].y1)
    join_chain(d, rs, "B")
    head = rs[-1].t["B"]                              # odd chain: the last upper head

    # switch beside the last segment, or the chain straight to VEE
    if "MN" in {dv.name for dv in c.devices}:
        MN = c.device("MN")
        if int(MN.params.get("ng", 1)) == 1:
            devices_w, foot = _switch(d, MN, head, rs[-1].bbox.x1)
        else:
            devices_w, foot = _switch_fingers(d, MN, head, rs[-1].bbox.x1)
    else:
        devices_w = T.width_for(rs[-1].bbox.x1 + EXT_GAP + tech.PSD_ENC_ACT + T.TAP_W + 0.01)
        foot = head
    return rs, devices_w, foot


def load_band(d, c, QL, QR, rs, params, devices_w):
    """Draw the loads over QL and QR, which carry the outputs, and Rf right of them. Return
    the VCCI heads, Rf and the width the devices need with Rf."""
    # loads above the pair, Rf right of them; each chain's last free head is VCCI
    loads = [dv for dv in c.devices if dv.role == "load"]
    chains = _loads(d, c, QL, QR, [dv for dv in loads if dv.name.startswith("RLN")],
                    [dv for dv in loads if dv.name.startswith("RLP")], rs, params)
    vcci = [segs[-1].t["A" if len(segs) % 2 == 0 else "B"] for segs in chains]
    last = chains[-1][-1]
    rf = supply_filter.draw_rf(d, c.device("RF"), last.x + column_pitch(loads[-1]), last.y)
    vcci.append(rf.t["A"])
    devices_w = max(devices_w, T.width_for(rf.bbox.x1 + EXT_GAP + tech.PSD_ENC_ACT + T.TAP_W
                                           + 0.01))
    return vcci, rf, devices_w


def close(d, c, devices_w, straps, vcci, rf):
    """Set the width, run the straps (tail foot, keeper source) to the ring, draw Cf over the
    cell, join VCCI and draw the tile."""
    # Widen the cell where Cf's MIM and its island need more than the devices.
    caps = c.filter_caps()
    mim_w = supply_filter.width_for_caps(caps)
    width = max(devices_w, mim_w)
    if mim_w > devices_w:
        d.note = supply_filter.mim_note(caps, width, devices_w)

    # run the foot and the keeper's source to the ring's right strip (VEE). Several fingers
    # reach the VEE rail themselves.
    for strap in straps:
        if strap is not None:
            d.rect("Metal1", strap.x0, strap.y0, width - T.TAP_W + 0.05, strap.y1)

    # Cf over the cell, VCCI on Metal2
    supply_filter.draw_cf(d, caps, width)
    supply_filter.join_vcci(d, vcci, rf.t["A"].cy, width)

    # tile
    tile.draw(d, width)
    d.finish(width, T.H)
    return width


def _switch(d, MN, head, x_left):
    """Draw the tree switch right of the degeneration chain, its drain on the chain's free
    head; return the width it needs and its source strap."""
    # Activ top level with the head
    probe = d.ly.create_cell("nmos", "SG13_dev", nmos_params(MN))
    h = probe.bbox().height() / 1000 - 0.36          # Activ height: the poly overhangs 0.18
    x_mn = snap(x_left + EXT_GAP + 0.05)
    y_mn = snap(head.y0 - h)
    if y_mn - 0.9 < T.RAIL_IN + 0.5:
        raise ValueError(f"{MN.name}: the switch does not fit below the degeneration's head")
    m = d.device("MN", "nmos", nmos_params(MN), x_mn, y_mn)
    sd0, sd1, g = m.t["SD0"], m.t["SD1"], m.t["G0"]

    # drain up to the head, jogging left onto it
    d.rect("Metal1", sd0.x0, sd0.y1 - 0.05, sd0.x1, head.y1)
    d.rect("Metal1", head.x0, head.y0, sd0.x1, head.y1)

    # gate contact below the device
    gx = g.cx
    d.rect("GatPoly", gx - 0.15, g.y0 - 0.35, gx + 0.15, g.y0 + 0.01)
    d.rect("Cont", gx - 0.08, g.y0 - 0.28, gx + 0.08, g.y0 - 0.12)
    d.rect("Metal1", gx - 0.13, g.y0 - 0.33, gx + 0.13, g.y0 - 0.07)

    # source strap, drawn on to the ring's right strip (VEE) once the width is known
    width = T.width_for(sd1.x1 + tech.M1_SPACE + T.TAP_W + 0.3)
    foot = Box(sd1.x0, sd1.cy - 0.15, sd1.x1, sd1.cy + 0.15)

    # gate down to the EN pin
    (x_en,) = track_between(gx - 0.6, width - T.TAP_W - 0.3, 1)
    y_en = snap(g.y0 - 0.75)
    d.rect("Metal1", gx - 0.13, y_en - W1 / 2, gx + 0.13, g.y0 - 0.07)
    d.rect("Metal1", min(gx, x_en) - 0.145, y_en - W1 / 2, max(gx, x_en) + 0.145, y_en + W1 / 2)
    d.via1(x_en, y_en)
    # Run the pin on upward where the rail leaves it short of Metal2's least area (M2.d).
    y_lo = max(T.RAIL_IN + 0.3, y_en - 1.2)
    m2_pin(d, "EN", x_en, y_lo, max(y_en + 0.3, up(y_lo + tech.MN_AREA / T.PIN_W)))
    return width, foot


def _switch_fingers(d, MN, head, x_left):
    """Draw a switch of several fingers right of the degeneration chain: drains up to a bar
    at the chain's free head, sources down to the VEE rail, gates joined by a poly bar below
    and contacted right of the device. Return the width it needs and no foot strap."""
    ng = int(MN.params["ng"])
    probe = d.ly.create_cell("nmos", "SG13_dev", nmos_params(MN))
    h = probe.bbox().height() / 1000 - 0.36          # finger height: the poly overhangs 0.18

    # Keep the Activ one Metal1 space under the head, so that the drain bar clears the sources.
    x_mn = snap(x_left + EXT_GAP + 0.05)
    y_top = snap(head.y0 - tech.M1_SPACE - 0.02)
    y_mn = snap(y_top - h)
    y_gate = snap(y_mn - 0.33)
    if y_gate - 0.13 < T.RAIL_IN + tech.M1_SPACE - 1e-9:
        raise ValueError(f"{MN.name}: fingers of {h:.3f} um do not fit below the "
                         f"degeneration's head")
    m = d.device("MN", "nmos", nmos_params(MN), x_mn, y_mn)
    strips = sorted((b for k, b in m.t.items() if k.startswith("SD")), key=lambda b: b.cx)
    gates = sorted((b for k, b in m.t.items() if k.startswith("G")), key=lambda b: b.cx)
    if len(strips) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"nmos ng={ng} has {len(strips)} source/drain strips and "
                           f"{len(gates)} gates, expected {ng + 1} and {ng}")
    act = m.t["ACT"]
    sources, drains = strips[0::2], strips[1::2]

    # join the drains in a bar at the head
    for s in drains:
        d.rect("Metal1", s.x0, s.y1 - 0.05, s.x1, head.y1)
    d.rect("Metal1", head.x0, head.y0, drains[-1].x1, head.y1)

    # take the sources down to the VEE rail
    for s in sources:
        d.rect("Metal1", s.x0, T.RAIL_IN - 0.1, s.x1, s.y0 + 0.05)

    # join the gates below and contact them right of the Activ
    x_gate = snap(act.x1 + 0.30)
    d.rect("GatPoly", gates[0].x0, y_gate - 0.15, x_gate + 0.15, gates[0].y0 + 0.01)
    d.rect("Cont", x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)

    # run the gate on to the EN pin on the next track
    k = 0
    while T.track_x(k) < x_gate - 1e-9:
        k += 1
    x_en = T.track_x(k)
    # Raise the pad's top where the EN track is close, so that it keeps Metal1's minimum area.
    span = x_en + 0.145 - (x_gate - 0.13)
    top = up(max(y_gate + 0.13, y_gate - 0.13 + tech.M1_AREA / span))
    d.rect("Metal1", x_gate - 0.13, y_gate - 0.13, x_en + 0.145, top)
    d.via1(x_en, y_gate)
    y_lo = max(T.RAIL_IN + 0.3, y_gate - 1.2)
    m2_pin(d, "EN", x_en, y_lo, max(y_gate + 0.3, up(y_lo + tech.MN_AREA / T.PIN_W)))
    width = T.width_for(x_en + 0.145 + tech.M1_SPACE + T.TAP_W + 0.3)
    return width, None


def _last_emitter_x(q):
    """Centre of an npn's rightmost emitter strip."""
    strips = sorted((b for k, b in q.t.items() if k[:1] == "E" and k[1:].isdigit()),
                    key=lambda b: b.cx)
    return q.x + (strips[-1].cx - strips[0].cx)


def _loads(d, c, QL, QR, rln, rlp, rs, params=None):
    """Draw the load chains, RLN from QL's collector and RLP from QR's, and return their
    segments. RLP stands over QR where RLN ends before it. Otherwise it starts right of RLN,
    fed by a Metal1 wire under the load band, which the degeneration must stay below."""
    x_n, x_p = QL.x - 0.25, QR.x - 0.25
    segs_n = _load(d, c, QL, rln, x_n)
    free = snap(segs_n[-1].x + column_pitch(rln[-1]))
    if free <= x_p + 1e-9:
        return [segs_n, _load(d, c, QR, rlp, x_p)]

    # place RLP beyond RLN and feed it under the band
    segs_p = _load(d, c, QR, rlp, free, riser=False)
    y1 = snap(min(s.t["A"].y0 for s in segs_n + segs_p) - tech.M1_SPACE - 0.01)
    y0 = round(y1 - W1, 3)
    top = max(r.t["B"].y1 for r in rs)
    if top + tech.M1_SPACE > y0 + 1e-9:
        over_pair = int((x_p - x_n) / column_pitch(rln[-1]) + 1e-6)
        hint = f"; {design.swing_that_fits(params, over_pair)}" if params else ""
        raise ValueError(
            f"{_asked(c, params)}the loads take {len(rln)} segments each, more than the "
            f"{over_pair} that fit over the pair, and the degeneration's column reaches "
            f"y = {top:.3f} um, into the way of Y_P's wire under the load band (it must end "
            f"by {y0 - tech.M1_SPACE:.3f} um){hint}")
    x_r = segs_p[0].x + 0.25
    d.rect("Metal1", QR.x - 0.13, QR.t["C"].y1 - 0.05, QR.x + 0.13, y1)
    d.rect("Metal1", QR.x - 0.13, y0, x_r + 0.13, y1)
    d.rect("Metal1", x_r - 0.13, y0, x_r + 0.13, segs_p[0].t["A"].y0 + 0.05)
    return [segs_n, segs_p]


def _asked(c, params):
    if params is None:
        return f"{c.name}: "
    return (f"itail {params.itail * 1e6:.0f} uA, swing {params.swing * 1e3:.0f} mV: ")


def _load(d, c, q, chain, x0, riser=True):
    """Draw a load chain in the band above the npn row, its first column at x0, and, if
    asked, join the first lower head to the collector of the npn q below it. Return its
    segments, left to right. The chain's last free head is its VCCI end."""
    if not chain:
        raise ValueError(f"{c.name}: no load above {q.name}")

    # place the segments left to right
    l = chain[0].params["l"] * 1e6
    y0 = up(q.act.y1 + NPN_RING_IN + EXT_GAP + 0.61 + 0.01)   # EXTB.c to the npn's pSD
    if y0 + l + 0.61 > T.H - 0.16:
        raise ValueError(f"{c.name}: load segment of {l:.2f} um does not fit above the npn row")
    segs = [d.device(dv.name, dv.model, res_params(dv), x0 + k * column_pitch(dv), y0)
            for k, dv in enumerate(chain)]

    # collector up to the first lower head (for QL this continues the Y_N riser)
    if riser:
        d.rect("Metal1", q.x - 0.13, q.t["C"].y1 - 0.05, q.x + 0.13, segs[0].t["A"].y0 + 0.05)
    join_chain(d, segs, "B")
    return segs
