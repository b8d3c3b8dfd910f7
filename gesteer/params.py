"""Parameters of a gesteer cell (the plan's section 2): values, ranges and errors."""
from dataclasses import dataclass

TYPES = ("bias", "buf", "mux2", "dlat", "ef", "and2", "xor2", "mux4", "dlatc", "msff", "div2")
LOADS = ("rppd", "rsil")
DRIVE_UNIT = 100e-6            # Itail of drive 1


class ParamError(ValueError):
    """A parameter outside its allowed range; the message names the parameter and range."""


@dataclass(frozen=True)
class CellParams:
    type: str
    nx: int = 1
    itail: float = 100e-6      # A
    swing: float = 0.3         # V
    load: str = "rppd"
    levels: int = 1
    switch: bool = True

    @property
    def drive(self) -> int:
        return int(round(self.itail / DRIVE_UNIT))

    @property
    def name(self) -> str:
        if self.type == "bias":
            return "gs_bias"
        return f"gs_{self.type}_{self.drive}"
