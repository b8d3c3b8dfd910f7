"""Circuit of gs_ef."""
from .netlist import Circuit, Device
from .buf import chain, filter_devices, switch_devices, npn_params
from ..design import ef_sizes


def circuit(p):
    """An emitter-follower pair that shifts an L1 pair down one Vbe to L2, each follower with
    its own switched current source:

        VCCI -QFP(A_P)- Y_P -QDP(diode)- TP -QTP(VB)- REP -REP- SW
        VCCI -QFN(A_N)- Y_N -QDN(diode)- TN -QTN(VB)- REN -REN- SW -MN(EN)- VEE
                                                               SW -MK(diode)- VEE
        VCC -RF- VCCI -CF- VEE

    Both sources sit at the row's one V(Re). The diode takes the spare Vbe, so that a
    source's Vce stays near a two-level tail's. With the switch off there is no MN, MK or EN,
    and each degeneration chain goes to VEE.
    """
    s = ef_sizes(p)
    ports = ["A_P", "A_N", "Y_P", "Y_N"] + (["EN"] if s.switch else []) + ["VB", "VCC", "VEE"]
    c = Circuit(name=p.name, ports=ports)
    c.pins = {"A_P": "L1", "A_N": "L1", "Y_P": "out2", "Y_N": "out2", "EN": "cmos",
              "VB": "bias", "VCC": "supply", "VEE": "supply"}
    if not s.switch:
        del c.pins["EN"]

    # followers, diodes, sources
    npn = npn_params(s)
    foot = "SW" if s.switch else "VEE"
    devices = []
    for side, base, out in (("P", "A_P", "Y_P"), ("N", "A_N", "Y_N")):
        devices += [
            Device(f"QF{side}", "npn13G2", {"C": "VCCI", "B": base, "E": out, "BN": "VEE"},
                   dict(npn), "follower"),
            Device(f"QD{side}", "npn13G2", {"C": out, "B": out, "E": f"T{side}", "BN": "VEE"},
                   dict(npn), "diode"),
            Device(f"QT{side}", "npn13G2", {"C": f"T{side}", "B": "VB", "E": f"RE{side}",
                                             "BN": "VEE"}, dict(npn), "tail"),
        ] + chain(f"RE{side}", f"RE{side}", foot, "rppd", s.re_segments, s.re_l, s.re_w,
                  "degeneration")

    # one switch for both sources
    if s.switch:
        devices += switch_devices(s)
    c.devices = devices + filter_devices(p)
    return c
