"""Layout of gs_buf: the pair QL/QR, the series diode QD and the tail QT in one npn row;
the loads above the pair; the degeneration RE and the switch MN in the last column.

Routing (Metal1 unless said): gap 1 (QL-QR) holds the pins A_P A_N Y_P Y_N on Metal2
tracks and the common emitter CE; gap 2 (QR-QD) joins CE to the diode's base and collector;
gap 3 (QD-QT) carries TC (QD emitter to QT collector) and VB (QT base, up to the Metal3 VB
track through Via1, Metal2 and Via2). Y_N leaves QL's collector one level higher than Y_P
leaves QR's, so that the pins keep the order P left of N.
"""
from .. import template as T
from .. import tech
from . import tile
from .common import (W1, place_npn_row, track_between, m2_pin, via_stack_to_m3,
                     res_params, nmos_params, snap, up, ACT_GAP)
from .draw import Drawer

EXT_GAP = 0.31          # rppd EXTBlock to a neighbour's Activ


def draw(circuit):
    c = circuit
    d = Drawer(c.name)
    (QL, QR, QD, QT), x_end = place_npn_row(
        d, [c.device(n) for n in ("QL", "QR", "QD", "QT")], T.TAP_W + ACT_GAP)
    yB = QL.t["B"].cy
    yE = QL.t["E"].cy
    yC = QL.t["C"].cy

    # --- gap 1: pins and the pair's wiring --------------------------------------------
    lo = QL.x + 0.925 + tech.MN_SPACE + 0.05
    hi = QR.x - 0.925 - tech.MN_SPACE - 0.05
    x_ap, x_an, x_yp, x_yn = track_between(lo, hi, 4)
    # bases to the input pins
    d.rect("Metal1", QL.t["B"].x1 - 0.1, yB - W1 / 2, x_ap, yB + W1 / 2)
    d.via1(x_ap, yB)
    d.rect("Metal1", x_an, yB - W1 / 2, QR.t["B"].x0 + 0.1, yB + W1 / 2)
    d.via1(x_an, yB)
    m2_pin(d, "A_P", x_ap, yB - 1.2, yB + 0.6)
    m2_pin(d, "A_N", x_an, yB - 1.2, yB + 0.6)
    # common emitter CE: QL.E - QR.E - gap 2
    x_ce = snap((QR.x + QD.x) / 2)
    d.rect("Metal1", QL.x, yE - W1 / 2, x_ce + W1 / 2, yE + W1 / 2)
    # collectors: Y_P from QR's collector at its own level, Y_N one level up
    y_yn = snap(QL.t["C"].y1 + 0.65)
    d.rect("Metal1", x_yp, yC - W1 / 2, QR.t["C"].x0 + 0.1, yC + W1 / 2)
    d.via1(x_yp, yC)
    d.rect("Metal1", QL.x - 0.13, QL.t["C"].y1 - 0.05, QL.x + 0.13, y_yn + W1 / 2)
    d.rect("Metal1", QL.x - 0.13, y_yn - W1 / 2, x_yn, y_yn + W1 / 2)
    d.via1(x_yn, y_yn)
    m2_pin(d, "Y_P", x_yp, yC - 0.4, y_yn + 0.8)
    m2_pin(d, "Y_N", x_yn, yC - 0.4, y_yn + 0.8)

    # --- gap 2: CE to the diode's base and collector ----------------------------------
    d.rect("Metal1", x_ce - W1 / 2, yB - W1 / 2, x_ce + W1 / 2, yC + W1 / 2)
    d.rect("Metal1", x_ce, yB - W1 / 2, QD.t["B"].x0 + 0.1, yB + W1 / 2)
    d.rect("Metal1", x_ce, yC - W1 / 2, QD.t["C"].x0 + 0.1, yC + W1 / 2)

    # --- gap 3: TC and VB ----------------------------------------------------------------
    x_tc = snap(QD.t["B"].x1 + 0.9)
    x_vb = snap(QT.t["B"].x0 - 0.9)
    d.rect("Metal1", QD.x, yE - W1 / 2, x_tc + W1 / 2, yE + W1 / 2)
    d.rect("Metal1", x_tc - W1 / 2, yE - W1 / 2, x_tc + W1 / 2, yC + W1 / 2)
    d.rect("Metal1", x_tc - W1 / 2, yC - W1 / 2, QT.t["C"].x0 + 0.1, yC + W1 / 2)
    d.rect("Metal1", x_vb - 0.145, yB - W1 / 2, QT.t["B"].x0 + 0.1, yB + W1 / 2)
    via_stack_to_m3(d, x_vb, yB, T.VB_Y)

    # --- RE and MN in the last column ----------------------------------------------------
    RE, MN = c.device("RE"), c.device("MN")
    x_re = snap(QT.act.x1 + 0.2 + EXT_GAP + 0.2 + 0.01)   # EXTB.c: 0.31 to QT's pSD
    e_lo = QT.t["B"].y1 + tech.M1_SPACE + 0.01        # QT's emitter leaves above its base
    y_re = snap(e_lo + 0.43)
    r = d.device("RE", "rppd", res_params(RE), x_re, y_re)
    d.rect("Metal1", QT.x, r.t["A"].y0, r.t["A"].x1, r.t["A"].y1)
    # the switch above RE: its left strip (drain) down to RE's upper head
    y_mn = snap(r.bbox.y1 + 0.35)
    m = d.device("MN", "nmos", nmos_params(MN), x_re, y_mn)
    sd0, sd1, g = m.t["SD0"], m.t["SD1"], m.t["G0"]
    d.rect("Metal1", sd0.x0, r.t["B"].y0, sd0.x1, sd0.y0 + 0.05)
    # gate contact above the device
    gx = g.cx
    d.rect("GatPoly", gx - 0.15, g.y1 - 0.01, gx + 0.15, g.y1 + 0.35)
    d.rect("Cont", gx - 0.08, g.y1 + 0.12, gx + 0.08, g.y1 + 0.28)
    d.rect("Metal1", gx - 0.13, g.y1 + 0.07, gx + 0.13, g.y1 + 0.33)
    width = T.width_for(sd1.x1 + tech.M1_SPACE + T.TAP_W + 0.3)
    # source to the ring's right strip (VEE)
    d.rect("Metal1", sd1.x0, sd1.cy - 0.15, width - T.TAP_W + 0.05, sd1.cy + 0.15)
    # EN: gate pad up to a Via1 on a Metal2 track
    (x_en,) = track_between(gx - 0.6, width - T.TAP_W - 0.3, 1)
    y_en = snap(g.y1 + 0.9)
    d.rect("Metal1", gx - 0.13, g.y1 + 0.07, gx + 0.13, y_en + W1 / 2)
    d.rect("Metal1", min(gx, x_en) - 0.13, y_en - W1 / 2, max(gx, x_en) + 0.145, y_en + W1 / 2)
    d.via1(x_en, y_en)
    m2_pin(d, "EN", x_en, y_en - 0.3, y_en + 1.2)

    # --- loads above the pair -------------------------------------------------------------
    for q, name in ((QL, "RLN"), (QR, "RLP")):
        dev = c.device(name)
        l = dev.params["l"] * 1e6
        y0 = up(q.act.y1 + 0.2 + EXT_GAP + 0.61 + 0.01)   # EXTB.c: 0.31 to the npn's pSD
        if y0 + l + 0.61 > T.H - 0.16:
            raise ValueError(f"{c.name}: load {name} of {l:.2f} um does not fit above the npn row")
        rl = d.device(name, dev.model, res_params(dev), q.x - 0.25, y0)
        # upper head to the VCC rail
        d.rect("Metal1", rl.t["B"].x0, rl.t["B"].y0, rl.t["B"].x1, T.H - T.RAIL_IN + 0.1)
        # collector up to the lower head (QL: continues the Y_N riser)
        d.rect("Metal1", q.x - 0.13, q.t["C"].y1 - 0.05, q.x + 0.13, rl.t["A"].y0 + 0.05)

    tile.draw(d, width)
    d.finish(width, T.H)
    return d
