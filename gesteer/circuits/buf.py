"""Circuit of gs_buf."""
from .netlist import Circuit, Device
from .. import template
from ..design import SWITCH_L, filter_sizes, tail_sizes


def circuit(p):
    """One differential pair on L1 inputs with its loads, a series diode, the degenerated tail
    on VB and the tree switch:

        VCCI -RLN- Y_N -QL(A_P)-+              QL on (A_P high) pulls Y_N low: Y = A
        VCCI -RLP- Y_P -QR(A_N)-+- CE -QD(diode)- TC -QT(VB)- RE -RE- SW -MN(EN)- VEE
                                                                    SW -MK(diode)- VEE
        VCC -RF- VCCI -CF- VEE

    With the switch off there is no MN, MK or EN, and RE goes to VEE.
    """
    s = tail_sizes(p)
    ports = ["A_P", "A_N", "Y_P", "Y_N"] + (["EN"] if s.switch else []) + ["VB", "VCC", "VEE"]
    c = Circuit(name=p.name, ports=ports)
    c.pins = {"A_P": "L1", "A_N": "L1", "Y_P": "out", "Y_N": "out", "EN": "cmos",
              "VB": "bias", "VCC": "supply", "VEE": "supply"}
    if not s.switch:
        del c.pins["EN"]

    # loads, pair, diode, tail and switch
    npn = npn_params(s)
    loads = load_chain("RLN", "Y_N", p.load, s) + load_chain("RLP", "Y_P", p.load, s)
    tail_foot = "SW" if s.switch else "VEE"
    c.devices = loads + [
        Device("QL", "npn13G2", {"C": "Y_N", "B": "A_P", "E": "CE", "BN": "VEE"}, dict(npn), "pair"),
        Device("QR", "npn13G2", {"C": "Y_P", "B": "A_N", "E": "CE", "BN": "VEE"}, dict(npn), "pair"),
        Device("QD", "npn13G2", {"C": "CE", "B": "CE", "E": "TC", "BN": "VEE"}, dict(npn), "diode"),
        Device("QT", "npn13G2", {"C": "TC", "B": "VB", "E": "RE", "BN": "VEE"}, dict(npn), "tail"),
    ] + chain("RE", "RE", tail_foot, "rppd", s.re_segments, s.re_l, s.re_w, "degeneration")
    if s.switch:
        c.devices += switch_devices(s)

    c.devices += filter_devices(p)
    return c


def switch_devices(s):
    """The tree switch at the foot of the tail (SW to VEE, gate EN) and its keeper beside it
    (SW to VEE, gate on SW)."""
    return [Device("MN", "sg13_lv_nmos", {"D": "SW", "G": "EN", "S": "VEE", "BN": "VEE"},
                   {"w": s.switch_w, "l": SWITCH_L, "ng": s.switch_ng}, "switch"),
            Device("MK", "sg13_lv_nmos", {"D": "SW", "G": "SW", "S": "VEE", "BN": "VEE"},
                   {"w": s.keeper_w * 1e-6, "l": s.keeper_l * 1e-6, "ng": 1}, "keeper")]


def npn_params(s):
    return {"Nx": s.nx, "le": 0.9e-6, "we": 0.07e-6}


def filter_devices(p):
    """The supply filter of a switching cell: Rf from VCC to VCCI, Cf from VCCI to VEE. Cf
    is one cap_cmim CF, or CF1, CF2, ... in parallel where one device would be over MIM.g."""
    f = filter_sizes(p, template.MIM_L)
    count = len(f.cf_widths)
    names = ["CF"] if count == 1 else [f"CF{k + 1}" for k in range(count)]
    rf = Device("RF", "rppd", {"A": "VCCI", "B": "VCC", "BN": "VEE"},
                {"w": f.rf_w * 1e-6, "l": f.rf_l * 1e-6}, "filter")
    return [rf] + [Device(name, "cap_cmim", {"PLUS": "VCCI", "MINUS": "VEE"},
                          {"w": w * 1e-6, "l": f.cf_l * 1e-6}, "filter")
                   for name, w in zip(names, f.cf_widths)]


def load_chain(name, out, load, s):
    """A load of s.rl_segments equal segments in series, from the output `out` to VCCI."""
    return chain(name, out, "VCCI", load, s.rl_segments, s.rl_l, s.rl_w, "load")


def chain(name, a, b, model, n, l_um, w_um, role):
    """n equal resistor segments in series from net a (first segment) to net b (last).
    One segment keeps the plain name (RLN); more are RLN1, RLN2, ... with nets a_1, a_2..."""
    nets = [a] + [f"{a}_{k}" for k in range(1, n)] + [b]
    res = {"w": w_um * 1e-6, "l": l_um * 1e-6}
    return [Device(name if n == 1 else f"{name}{k + 1}", model,
                   {"A": nets[k], "B": nets[k + 1], "BN": "VEE"}, dict(res), role)
            for k in range(n)]
