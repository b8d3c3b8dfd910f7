"""Layout of the keeper beside the tree switch."""
import klayout.db as db

from .. import template as T
from .. import tech
from . import supply_filter
from .common import W1, NPN_RING_IN, nmos_params, snap, up
from .draw import Box

# Keep the keeper's Activ Act.b from the ring's right strip.
EDGE = tech.ACT_SPACE + T.TAP_W

# the keeper's shapes on each layer, as named by shapes()
LAYERS = {"Metal1": ("drain", "source", "jumper", "strap"), "Activ": ("act",),
          "channel": ("channel",), "GatPoly": ("gate", "stub")}

# spaces from the keeper's shapes to those already drawn: (its layer, drawn layer, space)
RULES = (
    ("Metal1", "Metal1", tech.M1_SPACE),
    ("Activ", "Activ", tech.ACT_SPACE),
    ("Activ", "pSD", tech.PSD_SPACE_NACT),
    ("channel", "pSD", tech.PSD_SPACE_NGATE),
    ("GatPoly", "GatPoly", tech.GAT_SPACE),
    ("GatPoly", "Activ", tech.GAT_SPACE_ACT),
    ("Activ", "GatPoly", tech.GAT_SPACE_ACT),
    ("GatPoly", "SalBlock", tech.SAL_SPACE),
    ("Activ", "SalBlock", tech.SAL_SPACE),
)


def over_tail(d, c, QT, rs, rf, devices_w):
    """Draw the keeper of a tail column (gs_buf, gs_mux2, gs_dlat) on a SW bar that rises from
    the degeneration's free head. Return the width the devices need and the keeper's source
    strap, still to be run right to the ring (devices_w and None without the switch)."""
    if not has_keeper(c):
        return devices_w, None
    MK = c.device("MK")
    t = d.terminals("nmos", nmos_params(MK))
    head = rs[-1].t["B"]
    rs_top = max(r.bbox.y1 for r in rs)
    cell_w = max(devices_w, supply_filter.width_for_caps(c.filter_caps()))

    # Run the bar right from the head one space over the switch's source strips. A keeper
    # left of the head needs its bar one space over the chain's other heads and the npn row.
    low = Box(head.x0, up(head.y0 + tech.M1_SPACE), head.x1, up(head.y0 + tech.M1_SPACE) + W1)
    y_high = up(max(head.y1, QT.act.y1) + tech.M1_SPACE)
    high = Box(head.x0, y_high, head.x1, y_high + W1)
    row_top = max(rs_top, QT.act.y1 + NPN_RING_IN)

    # Try the drain over the head, then the keeper against the right edge, first within the
    # width that the devices need and then within the one that Cf sets. Only then widen the
    # cell, by as little as the keeper needs right of Rf.
    x_head = snap(head.cx - t["SD0"].cx)
    x_rf = up(rf.bbox.x1 + tech.PSD_SPACE_NGATE - t["ACT"].x0)
    tries = [(x, room) for room in rooms(devices_w, cell_w)
             for x in (x_head, snap(room - t["ACT"].x1))]
    tries += [(x, None) for x in sorted((x_head, x_rf))]
    options = [(x, low, rs_top, room) if x >= x_head else (x, high, row_top, room)
               for x, room in tries]
    m, bar = place(d, MK, t, options)

    # run a riser from the head up to the bar
    d.rect("Metal1", head.x0, head.y0, head.x1, bar.y1)
    return needs(m, devices_w)


def over_wire(d, c, wire, head, floor, devices_w):
    """Draw the keeper of gs_ef above the SW wire that joins both chains' heads, its drain
    over REN's head where the devices' width allows. Return the width the devices need and
    the keeper's source strap (devices_w and None without the switch)."""
    if not has_keeper(c):
        return devices_w, None
    MK = c.device("MK")
    t = d.terminals("nmos", nmos_params(MK))
    (room,) = rooms(devices_w, devices_w)
    x_head = snap(head.cx - t["SD0"].cx)
    options = [(x, wire, floor, room) for x in (x_head, snap(room - t["ACT"].x1))]
    m, _ = place(d, MK, t, options + [(x_head, wire, floor, None)])
    return needs(m, devices_w)


def needs(m, devices_w):
    """The width the devices need with the keeper m, and its source strap."""
    source = m.t["SD1"]
    return max(devices_w, T.width_for(m.t["ACT"].x1 + EDGE + 0.01)), strap_from(source, source.x1)


def has_keeper(c):
    return any(dv.name == "MK" for dv in c.devices)


def rooms(devices_w, cell_w):
    """The right edges that the keeper's Activ may reach within the devices' width and within
    the cell's, once each."""
    return sorted({snap(w - EDGE - 0.01) for w in (devices_w, cell_w)})


def place(d, MK, t, options):
    """Draw MK at the first option (x, SW bar, floor, room) that keeps its Activ left of room
    and clear of the shapes drawn so far. A room of None lets the keeper widen the cell.
    Return the device and its bar."""
    for x, bar, floor, room in options:
        right = x + t["ACT"].x1
        if room is not None and right > room + 1e-9:
            continue
        y = lowest(t, bar, floor)
        if clear(d, shapes(t, x, y, right if room is None else room)):
            return draw(d, MK, t, x, y, bar), bar
    raise ValueError(f"{MK.name}: no room for the keeper of {MK.params['w'] * 1e6:g} x "
                     f"{MK.params['l'] * 1e6:g} um beside the switch")


def lowest(t, bar, floor):
    """The lowest origin y of the keeper: its Metal1 one space over the bar, its Activ and
    channel clear of pSD that ends at floor."""
    return up(max(bar.y1 + tech.M1_SPACE - min(t["SD0"].y0, t["SD1"].y0),
                  floor + tech.PSD_SPACE_NGATE - (t["G0"].y0 + tech.GAT_END),
                  floor + tech.PSD_SPACE_NACT - t["ACT"].y0))


def shapes(t, x, y, reach=None):
    """The keeper's shapes with its origin at (x, y): the PCell's, the gate contact on a poly
    stub over the channel's drain end, the jumper from it to the drain and, where reach is
    given, the source strap out to it."""
    gate, drain, source = (t[k].moved(x, y) for k in ("G0", "SD0", "SD1"))
    x_cont = gate.x0 + tech.GAT_ENC_CONT
    y_cont = up(gate.y1 - tech.GAT_END + tech.CONT_GAT_TO_ACT)
    cont = Box(x_cont, y_cont, x_cont + tech.CONT, y_cont + tech.CONT)
    return {
        "drain": drain, "source": source, "gate": gate, "act": t["ACT"].moved(x, y), "cont": cont,
        "channel": Box(gate.x0, gate.y0 + tech.GAT_END, gate.x1, gate.y1 - tech.GAT_END),
        "stub": Box(gate.x0, gate.y1 - 0.01, cont.x1 + tech.GAT_ENC_CONT,
                    cont.y1 + tech.GAT_ENC_CONT),
        "jumper": Box(drain.x0, cont.y0 - tech.M1_ENC_CONT_END, cont.x1 + tech.M1_ENC_CONT_END,
                      cont.y1 + tech.M1_ENC_CONT_END),
        "strap": strap_from(source, reach or source.x1)}


def clear(d, s):
    """Whether the keeper's shapes keep the RULES spaces from every shape drawn so far, and its
    top keeps M1.b under the VCC rail."""
    if s["jumper"].y1 > T.H - T.RAIL_IN - tech.M1_SPACE + 1e-9:
        return False
    drawn = {}
    for layer, other, space in RULES:
        if other not in drawn:
            drawn[other] = db.Region(d.top.begin_shapes_rec(d.li(other)))
        for b in (s[name] for name in LAYERS[layer]):
            probe = db.Box(round((b.x0 - space) * 1000), round((b.y0 - space) * 1000),
                           round((b.x1 + space) * 1000), round((b.y1 + space) * 1000))
            if not (drawn[other] & db.Region(probe)).is_empty():
                return False
    return True


def draw(d, MK, t, x, y, bar):
    """Draw the keeper at (x, y), tie its gate to its drain, and take the drain down to the
    bar, running the bar on under it."""
    m = d.device(MK.name, "nmos", nmos_params(MK), x, y)
    s = shapes(t, x, y)

    # The kit's nmos PCell leaves out the contacts of a finger under 0.3 um wide that is no
    # whole number of 10 nm (0.155 um at 101 uA), so they are drawn here, centred in its pads.
    if m.cell.shapes(d.li("Cont")).is_empty():
        pads = m.t["ACT"]
        for strip in (m.t["SD0"], m.t["SD1"]):
            cont = d.via("Cont", snap(strip.cx), snap(pads.cy), tech.CONT)
            d.rect("Metal1", cont.x0, cont.y0 - tech.M1_ENC_CONT_END, cont.x1,
                   cont.y1 + tech.M1_ENC_CONT_END)

    d.box("GatPoly", s["stub"])
    d.box("Cont", s["cont"])
    d.box("Metal1", s["jumper"])
    drain = s["drain"]
    d.rect("Metal1", drain.x0, bar.y0, drain.x1, s["jumper"].y1)
    d.rect("Metal1", min(bar.x0, drain.x0), bar.y0, max(bar.x1, drain.x1), bar.y1)
    return m


def strap_from(source, x1):
    """The strap from the keeper's source strip (a Metal1 box) right to x1, 0.3 um high."""
    return Box(source.x0, source.cy - 0.15, x1, source.cy + 0.15)
