"""Layout of the two-level trees: gs_mux2 and gs_dlat."""
from .. import tech
from .. import template as T
from ..circuits.tree2 import KINDS
from . import buf, keeper
from .common import W1, ACT_GAP, pair_inputs, place_npn_row, track_between, m2_pin, snap
from .draw import Drawer


def draw(circuit, params):
    c = circuit
    kind = KINDS[params.type]
    d = Drawer(c.name)
    out_p, out_n = kind["outputs"]

    # Put the upper pair that feeds the lower-left collector next to the lower pair, so that
    # only the far pair's emitters need the channel under the bases.
    lower_l, base_sl, node_l, lower_r, base_sr, node_r = kind["lower"]
    pairs = {p[4]: p for p in kind["upper"]}
    far, near = pairs[node_r], pairs[node_l]

    # npn row: far pair, near pair, lower pair, tail
    names = (far[0], far[2], near[0], near[2], lower_l, lower_r, "QT")
    (FL, FR, NL, NR, SL, SR, QT), _ = place_npn_row(
        d, [c.device(n) for n in names], T.TAP_W + ACT_GAP)
    yB = FL.t["B"].cy
    yE = FL.t["E"].cy
    yC = FL.t["C"].cy
    y_low = snap(yB - 0.84)
    y_n = snap(yC + 0.65)
    y_p = round(y_n + 2 * T.ROW_PITCH, 3)

    # far pair's gap: its inputs, or the hold pair's bases on the outputs
    # Start the tracks one Metal1 space right of the collector strip, because the hold
    # wiring puts a via pad at the collectors' height.
    lo = FL.t["C"].x1 + tech.M1_SPACE + 0.05
    hi = FR.t["EM2"].x0 - tech.MN_SPACE - 0.05
    if far[1] == out_p:
        _hold(d, FL, FR, lo, hi, y_n)
    else:
        _inputs(d, FL, FR, far[1], far[3], lo, hi)

    # near pair's gap: its inputs
    if near[1] == out_p:
        raise RuntimeError(f"{c.name}: the hold pair {near[0]}/{near[2]} is not the far pair")
    lo = NL.t["C"].x1 + tech.M1_SPACE + 0.05
    hi = NR.t["EM2"].x0 - tech.MN_SPACE - 0.05
    _inputs(d, NL, NR, near[1], near[3], lo, hi)

    # lower pair's gap: its inputs and the riser of the far pair's emitters
    lo = SL.t["C"].x1 + tech.M1_SPACE + 0.05
    hi = SR.t["EM2"].x0 - tech.MN_SPACE - 0.05
    x_sp, x_sn, x_rise = track_between(lo, hi, 3)
    _inputs(d, SL, SR, base_sl, base_sr, lo, hi, (x_sp, x_sn))

    # far pair's emitters down to the channel under the bases, across to the riser, and up
    # to the lower-right collector
    x_far = snap((buf._last_emitter_x(FR) + NL.x) / 2)
    d.rect("Metal1", FL.x, yE - W1 / 2, x_far + W1 / 2, yE + W1 / 2)
    d.rect("Metal1", x_far - W1 / 2, y_low - W1 / 2, x_far + W1 / 2, yE + W1 / 2)
    d.rect("Metal1", x_far - W1 / 2, y_low - W1 / 2, x_rise + 0.145, y_low + W1 / 2)
    d.via1(x_rise, y_low)
    d.rect("Metal2", x_rise - T.PIN_W / 2, y_low, x_rise + T.PIN_W / 2, yC)
    d.via1(x_rise, yC)
    d.rect("Metal1", x_rise - 0.145, yC - W1 / 2, SR.t["C"].x0 + 0.1, yC + W1 / 2)

    # near pair's emitters and the lower pair's emitters, each to the next collector
    _emitters_to_collector(d, NL, NR, SL)
    _emitters_to_collector(d, SL, SR, QT)
    buf.tie_vb(d, QT)

    # outputs: the left collectors on Metal2 at y_n, the right ones on Metal1 at y_p
    d.rect("Metal1", NL.x - 0.13, NL.t["C"].y1 - 0.05, NL.x + 0.13, y_n + W1 / 2)
    d.via1(FL.x, y_n)
    d.via1(NL.x, y_n)
    d.rect("Metal2", FL.x, y_n - T.PIN_W / 2, NL.x, y_n + T.PIN_W / 2)
    d.rect("Metal1", NR.x - 0.13, NR.t["C"].y1 - 0.05, NR.x + 0.13, y_p + W1 / 2)
    d.rect("Metal1", FR.x - 0.13, y_p - W1 / 2, NR.x + 0.13, y_p + W1 / 2)

    # output pins between the pairs, Y_N on the Metal2 wire and Y_P above it
    lo = FR.t["C"].x1 + tech.M1_SPACE + 0.05
    hi = NL.t["EM2"].x0 - tech.MN_SPACE - 0.05
    x_op, x_on = track_between(lo, hi, 2)
    d.via1(x_op, y_p)
    m2_pin(d, out_p, x_op, y_p - 0.35, y_p + 0.6)
    m2_pin(d, out_n, x_on, y_n - 0.75, y_n + T.PIN_W / 2)

    # tail, loads over the far pair, keeper, filter and tile
    rs, devices_w, foot = buf.tail_column(d, c, QT)
    vcci, rf, devices_w = buf.load_band(d, c, FL, FR, rs, params, devices_w)
    devices_w, source = keeper.over_tail(d, c, QT, rs, rf, devices_w)
    buf.close(d, c, devices_w, [foot, source], vcci, rf)
    return d


def _inputs(d, left, right, name_p, name_n, lo, hi, tracks=None):
    """Take a pair's bases to its input pins on the first two tracks between lo and hi."""
    x_p, x_n = tracks or track_between(lo, hi, 2)
    pair_inputs(d, left, right, name_p, name_n, x_p, x_n)


def _hold(d, left, right, lo, hi, y_n):
    """Cross the hold pair's bases onto the outputs: the left base up to the right collector
    (the P output), the right base up to the N output's Metal2 wire at y_n."""
    x_l, x_r = track_between(lo, hi, 2)
    yB, yC = left.t["B"].cy, left.t["C"].cy

    # left base to the right collector
    d.rect("Metal1", left.t["B"].x1 - 0.1, yB - W1 / 2, x_l, yB + W1 / 2)
    d.via1(x_l, yB)
    d.rect("Metal2", x_l - T.PIN_W / 2, yB, x_l + T.PIN_W / 2, yC)
    d.via1(x_l, yC)
    d.rect("Metal1", x_l - 0.145, yC - W1 / 2, right.t["C"].x0 + 0.1, yC + W1 / 2)

    # right base to the N output
    d.rect("Metal1", x_r, yB - W1 / 2, right.t["B"].x0 + 0.1, yB + W1 / 2)
    d.via1(x_r, yB)
    d.rect("Metal2", x_r - T.PIN_W / 2, yB, x_r + T.PIN_W / 2, y_n)


def _emitters_to_collector(d, left, right, nxt):
    """Join a pair's emitter strips and run them on, up through the gap, to the collector of
    the next npn."""
    yE, yC = left.t["E"].cy, left.t["C"].cy
    x_turn = snap(right.t["B"].x1 + 0.9)
    d.rect("Metal1", left.x, yE - W1 / 2, x_turn + W1 / 2, yE + W1 / 2)
    d.rect("Metal1", x_turn - W1 / 2, yE - W1 / 2, x_turn + W1 / 2, yC + W1 / 2)
    d.rect("Metal1", x_turn - W1 / 2, yC - W1 / 2, nxt.t["C"].x0 + 0.1, yC + W1 / 2)
