"""Cells and corners as the signoff configuration states them."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import config

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "gesteer.toml"
EXPRESSION = re.compile(r"^\s*vdd\s*(?:([+-])\s*(\d+(?:\.\d*)?|\.\d+))?\s*$")


class SetupError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    """One cell as the configuration drives it: ports in the netlist's order, the level of
    each driven pin at a corner's supply, and the fixture around it."""
    name: str
    ports: list
    levels: dict
    fixture: str
    extracted: Path
    legal: str
    bias: dict = field(default_factory=dict)

    def level(self, pin: str, vdd: float) -> tuple:
        """(low, high) of a pin at supply VDD."""
        if pin not in self.levels:
            raise SetupError(f"{self.name}: no levels of pin {pin} in the configuration")
        low, high = (volts(item, vdd, f"{self.name} {pin}") for item in self.levels[pin])
        if not low < high:
            raise SetupError(f"{self.name} {pin}: low {low} is not under high {high}")
        return low, high


def volts(item, vdd: float, where: str) -> float:
    """A level as written in the configuration: a number, or vdd with an offset."""
    if isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item):
        return float(item)
    if isinstance(item, str):
        match = EXPRESSION.match(item)
        if match:
            sign, offset = match.groups()
            if sign is None:
                return vdd
            return vdd + float(offset) if sign == "+" else vdd - float(offset)
    raise SetupError(f"{where}: level {item!r} is neither a number nor vdd +- a number")


def read(path: Path = CONFIG) -> dict:
    """The configuration with its includes merged."""
    try:
        return config.read(path)
    except config.ConfigError as error:
        raise SetupError(str(error)) from None


def corners(doc: dict) -> dict:
    """{name: Corner} of the corners that give a process, in the configuration's order."""
    found = {}
    for entry in doc.get("corner", []):
        if "process" not in entry:
            continue
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]))
        except KeyError as error:
            raise SetupError(f"corner {entry.get('name')!r} has no {error}") from None
    if not found:
        raise SetupError("the configuration names no corner")
    return found


def cell(doc: dict, name: str) -> Cell:
    """A cell of the library with the [library] defaults under its own [[cell]] entry."""
    library = doc.get("library", {})
    if name not in library.get("cells", []):
        raise SetupError(f"{name} is not a cell of the configuration's library")
    entries = [entry for entry in doc.get("cell", []) if entry.get("name") == name]
    entry = dict(library, **(entries[0] if entries else {}))
    for key in ("ports", "levels", "extracted", "legal"):
        if not entry.get(key):
            raise SetupError(f"{name}: the configuration gives no {key}")
    return Cell(name=name, ports=entry["ports"].split(), levels=entry["levels"],
                fixture=entry.get("fixture", ""),
                extracted=ROOT / entry["extracted"].format(cell=name),
                legal=entry["legal"], bias=entry.get("bias", {}))
