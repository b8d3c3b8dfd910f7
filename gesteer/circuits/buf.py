"""gs_buf: one differential pair on L1 inputs, rppd loads, a series diode, a degenerated
tail source on VB and the tree switch EN at its foot.

    VCC -RLN- Y_N -QL(A_P)-+              QL on (A_P high) pulls Y_N low: Y = A
    VCC -RLP- Y_P -QR(A_N)-+- CE -QD(diode)- TC -QT(VB)- RE -RE- SW -MN(EN)- VEE
"""
from . import Circuit, Device
from ..design import tail_sizes


def circuit(p):
    s = tail_sizes(p)
    c = Circuit(name=p.name, ports=["A_P", "A_N", "Y_P", "Y_N", "EN", "VB", "VCC", "VEE"])
    c.pins = {"A_P": "L1", "A_N": "L1", "Y_P": "out", "Y_N": "out", "EN": "cmos",
              "VB": "bias", "VCC": "supply", "VEE": "supply"}
    npn = {"Nx": s.nx, "le": 0.9e-6, "we": 0.07e-6}
    res = {"w": 0.5e-6, "l": s.rl_l * 1e-6}
    c.devices = [
        Device("RLN", p.load, {"A": "VCC", "B": "Y_N", "BN": "VEE"}, dict(res), "load"),
        Device("RLP", p.load, {"A": "VCC", "B": "Y_P", "BN": "VEE"}, dict(res), "load"),
        Device("QL", "npn13G2", {"C": "Y_N", "B": "A_P", "E": "CE", "BN": "VEE"}, dict(npn), "pair"),
        Device("QR", "npn13G2", {"C": "Y_P", "B": "A_N", "E": "CE", "BN": "VEE"}, dict(npn), "pair"),
        Device("QD", "npn13G2", {"C": "CE", "B": "CE", "E": "TC", "BN": "VEE"}, dict(npn), "diode"),
        Device("QT", "npn13G2", {"C": "TC", "B": "VB", "E": "RE", "BN": "VEE"}, dict(npn), "tail"),
        Device("RE", "rppd", {"A": "RE", "B": "SW", "BN": "VEE"},
               {"w": 0.5e-6, "l": s.re_l * 1e-6}, "degeneration"),
        Device("MN", "sg13_lv_nmos", {"D": "SW", "G": "EN", "S": "VEE", "BN": "VEE"},
               {"w": s.switch_w, "l": 0.13e-6, "ng": s.switch_ng}, "switch"),
    ]
    return c
