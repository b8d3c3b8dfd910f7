"""Devices and circuits."""
from dataclasses import dataclass, field

# Terminal order of each kit device, as its SPICE subcircuit or MOS card takes it.
TERMINALS = {
    "npn13G2": ("C", "B", "E", "BN"),
    "rppd": ("A", "B", "BN"),
    "rsil": ("A", "B", "BN"),
    "sg13_lv_nmos": ("D", "G", "S", "BN"),
    "cap_cmim": ("PLUS", "MINUS"),
}


@dataclass(frozen=True)
class Device:
    name: str                  # instance name without the SPICE prefix letter, e.g. "QL"
    model: str                 # a key of TERMINALS
    nets: dict                 # terminal -> net
    params: dict               # model parameters, numbers in SI units
    role: str = ""             # what it does in the cell, for the layout and the datasheet

    def net(self, terminal: str) -> str:
        return self.nets[terminal]


@dataclass
class Circuit:
    """A cell's devices and ports, read by both the CDL writer and the layout."""

    name: str
    ports: list                # port order of the subcircuit
    devices: list = field(default_factory=list)
    ground: str = "VEE"        # substrate net
    pins: dict = field(default_factory=dict)   # port -> "L1", "L2", "cmos", "bias", "supply",
                                               # "out" (L1) or "out2" (L2)

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    def filter_caps(self) -> list:
        """Cf of the supply filter: the one cap_cmim CF, or CF1, CF2, ... in parallel."""
        return [d for d in self.devices if d.model == "cap_cmim" and d.role == "filter"]

    def nets(self) -> list:
        seen = []
        for d in self.devices:
            for t in TERMINALS[d.model]:
                n = d.nets[t]
                if n not in seen:
                    seen.append(n)
        return seen
