"""gs_fill_N: no devices; the rails, the VB track and the substrate ties across a gap."""
from . import Circuit


def circuit(p):
    c = Circuit(name=p.name, ports=["VB", "VCC", "VEE"])
    c.pins = {"VB": "bias", "VCC": "supply", "VEE": "supply"}
    return c
