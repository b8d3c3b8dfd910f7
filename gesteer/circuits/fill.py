"""Circuit of gs_fill_N, which has no devices."""
from .netlist import Circuit


def circuit(p):
    c = Circuit(name=p.name, ports=["VB", "VCC", "VEE"])
    c.pins = {"VB": "bias", "VCC": "supply", "VEE": "supply"}
    return c
