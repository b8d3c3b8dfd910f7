"""Circuit of gs_bias."""
from .netlist import Circuit, Device
from ..design import bias_sizes


def circuit(p):
    """The reference of a VB rail, which every tail on the rail mirrors:

        VCC -RR1-...-RRn- VB -QR(diode)- RE -RER- VEE
    """
    s = bias_sizes(p)
    c = Circuit(name=p.name, ports=["VB", "VCC", "VEE"])
    c.pins = {"VB": "bias", "VCC": "supply", "VEE": "supply"}
    nets = ["VCC"] + [f"R{k}" for k in range(1, s.rref_segments)] + ["VB"]
    devs = []

    # Rref segments of the load type
    for k in range(s.rref_segments):
        devs.append(Device(f"RR{k + 1}", p.load, {"A": nets[k], "B": nets[k + 1], "BN": "VEE"},
                           {"w": 0.5e-6, "l": s.rref_seg_l * 1e-6}, "reference"))

    # reference diode and its emitter resistor
    devs.append(Device("QR", "npn13G2", {"C": "VB", "B": "VB", "E": "RE", "BN": "VEE"},
                       {"Nx": p.nx, "le": 0.9e-6, "we": 0.07e-6}, "reference diode"))
    devs.append(Device("RER", "rppd", {"A": "RE", "B": "VEE", "BN": "VEE"},
                       {"w": 0.5e-6, "l": s.re_ref_l * 1e-6}, "degeneration"))
    c.devices = devs
    return c
