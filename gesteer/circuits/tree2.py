"""Circuits of the two-level trees: gs_mux2 and gs_dlat."""
from .netlist import Circuit, Device
from .buf import chain, filter_devices, switch_devices, load_chain, npn_params
from ..design import tail_sizes

# Upper pairs (left, right) and the lower pair: (device, base, collector) of each side.
# The left device of an upper pair pulls the N output low, so its base is the P input.
MUX2 = {
    "outputs": ("Y_P", "Y_N"),
    "upper": [("QAL", "A_P", "QAR", "A_N", "CA"),
              ("QBL", "B_P", "QBR", "B_N", "CB")],
    # S high selects B: the left lower device feeds pair B's emitters
    "lower": ("QSL", "S_P", "CB", "QSR", "S_N", "CA"),
    "inputs": ["A_P", "A_N", "B_P", "B_N", "S_P", "S_N"],
    "pins": {"A_P": "L1", "A_N": "L1", "B_P": "L1", "B_N": "L1", "S_P": "L2", "S_N": "L2"},
}
# The hold pair's bases are the outputs themselves, crossed, so that it keeps the state.
DLAT = {
    "outputs": ("Q_P", "Q_N"),
    "upper": [("QDL", "D_P", "QDR", "D_N", "CD"),
              ("QHL", "Q_P", "QHR", "Q_N", "CH")],
    # CK high makes the latch transparent: the left lower device feeds the data pair
    "lower": ("QCL", "CK_P", "CD", "QCR", "CK_N", "CH"),
    "inputs": ["D_P", "D_N", "CK_P", "CK_N"],
    "pins": {"D_P": "L1", "D_N": "L1", "CK_P": "L2", "CK_N": "L2"},
}
KINDS = {"mux2": MUX2, "dlat": DLAT}


def circuit(p):
    """Two upper pairs on one load pair, steered by a lower pair on the tail:

        VCCI -RLN- Y_N -+- upper left devices (pair 1, pair 2)
        VCCI -RLP- Y_P -+- upper right devices
        pair 1 emitters C1 -QSL or QSR-+- CS -QT(VB)- RE -RE- SW -MN(EN)- VEE
        pair 2 emitters C2 -QSR or QSL-+                     SW -MK(diode)- VEE
        VCC -RF- VCCI -CF- VEE

    There is no series diode: the lower pair takes the tail's spare Vbe.
    """
    k = KINDS[p.type]
    s = tail_sizes(p)
    out_p, out_n = k["outputs"]
    ports = k["inputs"] + [out_p, out_n] + (["EN"] if s.switch else []) + ["VB", "VCC", "VEE"]
    c = Circuit(name=p.name, ports=ports)
    c.pins = dict(k["pins"], **{out_p: "out", out_n: "out", "EN": "cmos", "VB": "bias",
                                "VCC": "supply", "VEE": "supply"})
    if not s.switch:
        del c.pins["EN"]

    # loads, upper pairs, lower pair, tail and switch
    npn = npn_params(s)
    devices = load_chain("RLN", out_n, p.load, s) + load_chain("RLP", out_p, p.load, s)
    for left, base_l, right, base_r, emitters in k["upper"]:
        devices += [
            Device(left, "npn13G2", {"C": out_n, "B": base_l, "E": emitters, "BN": "VEE"},
                   dict(npn), "upper pair"),
            Device(right, "npn13G2", {"C": out_p, "B": base_r, "E": emitters, "BN": "VEE"},
                   dict(npn), "upper pair")]
    left, base_l, coll_l, right, base_r, coll_r = k["lower"]
    tail_foot = "SW" if s.switch else "VEE"
    devices += [
        Device(left, "npn13G2", {"C": coll_l, "B": base_l, "E": "CS", "BN": "VEE"}, dict(npn),
               "lower pair"),
        Device(right, "npn13G2", {"C": coll_r, "B": base_r, "E": "CS", "BN": "VEE"}, dict(npn),
               "lower pair"),
        Device("QT", "npn13G2", {"C": "CS", "B": "VB", "E": "RE", "BN": "VEE"}, dict(npn),
               "tail"),
    ] + chain("RE", "RE", tail_foot, "rppd", s.re_segments, s.re_l, s.re_w, "degeneration")
    if s.switch:
        devices += switch_devices(s)
    c.devices = devices + filter_devices(p)
    return c
