"""gs_bias: the reference of a VB rail. Rref (the cells' load type, in series segments)
from VCC to VB, a diode-connected npn13G2 whose emitter resistor drops V(Re) plus the tail
switch's drop, so that every tail on the rail mirrors Iref.

    VCC -RR1-...-RRn- VB -QR(diode)- RE -RER- VEE
"""
from . import Circuit, Device
from ..design import bias_sizes


def circuit(p):
    s = bias_sizes(p)
    c = Circuit(name=p.name, ports=["VB", "VCC", "VEE"])
    c.pins = {"VB": "bias", "VCC": "supply", "VEE": "supply"}
    nets = ["VCC"] + [f"R{k}" for k in range(1, s.rref_segments)] + ["VB"]
    devs = []
    for k in range(s.rref_segments):
        devs.append(Device(f"RR{k + 1}", p.load, {"A": nets[k], "B": nets[k + 1], "BN": "VEE"},
                           {"w": 0.5e-6, "l": s.rref_seg_l * 1e-6}, "reference"))
    devs.append(Device("QR", "npn13G2", {"C": "VB", "B": "VB", "E": "RE", "BN": "VEE"},
                       {"Nx": p.nx, "le": 0.9e-6, "we": 0.07e-6}, "reference diode"))
    devs.append(Device("RER", "rppd", {"A": "RE", "B": "VEE", "BN": "VEE"},
                       {"w": 0.5e-6, "l": s.re_ref_l * 1e-6}, "degeneration"))
    c.devices = devs
    return c
