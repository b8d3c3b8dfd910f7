"""Decks of many characterisation points, each a fixture of its own."""
from dataclasses import dataclass, field

from .. import spice
from .setup import Cell, Corner, SetupError

SLEW_SHARE = 0.6               # a straight ramp's 20-80 % time over its whole edge
# The truncation error (reltol, trtol) sets the step on an edge, not the step limit, so the
# quiet stretches between edges stay cheap.
MAX_STEP_S = 10e-12
# Give every node a 1e16 ohm path to ground. At reltol 1e-4 the operating point of a run of
# ten gs_mux2_1 points failed at ss (gmin and source stepping both), and it converges with the
# shunt, which draws 0.25 fA at 2.5 V.
OPTIONS = ".option method=gear reltol=1e-4 trtol=1 abstol=1e-12 chgtol=1e-16 rshunt=1e16"


@dataclass
class Drive:
    """A pin pair (or a single CMOS pin) with its levels and the slew of its edges."""
    pins: tuple
    low: float
    high: float
    slew: float = 20e-12

    @property
    def ramp(self) -> float:
        return self.slew / SLEW_SHARE

    @property
    def mid(self) -> float:
        return (self.low + self.high) / 2


@dataclass
class Point:
    """One fixture: the cell with its bias, its drives, a load on each output, and the
    events that change its inputs as (time, {input: bit}). FORCED holds output voltages
    that the operating point keeps and the transient then releases, which choose the state
    of a cell with two stable states (a closed latch)."""
    name: str
    drives: dict
    initial: dict
    events: list
    load: float
    held: dict = field(default_factory=dict)
    forced: dict = field(default_factory=dict)



def wave(drive: Drive, side: int, initial: int, events: list, name: str) -> str:
    """The PWL of one side of a drive (0 the P pin, 1 the N pin) through its events."""
    def level(bit):
        return drive.high if bit ^ side else drive.low
    points = [(0.0, level(initial))]
    bit = initial
    for time, new in events:
        if new == bit:
            continue
        if time < points[-1][0]:
            raise SetupError(f"{name}: edge at {time:g} s starts before the one before ends")
        points += [(time, level(bit)), (time + drive.ramp, level(new))]
        bit = new
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def source_name(pin: str) -> str:
    return f"v{pin.lower()}"


def point_lines(cell: Cell, corner: Corner, point: Point, outputs: list) -> list:
    """The subcircuit of one point, its DUT's VCC through a zero source of its own."""
    nets = {port: port.lower() for port in cell.ports}
    for port, value in cell.bias.items():
        if port == "VCC":
            nets[port] = "vccd"
    lines = [f".subckt {point.name}",
             f"xdut {' '.join(nets[port] for port in cell.ports)} {cell.name}"]

    # rails and the fixture
    for port, value in cell.bias.items():
        if value == "open":
            continue
        volts = corner.vdd if value == "vdd" else float(value)
        lines.append(f"v{port.lower()} {port.lower()} 0 {volts:g}")
    if "VCC" in cell.bias:
        lines.append("vvccd vcc vccd 0")
    if cell.fixture:
        lines.append(cell.fixture)

    # inputs
    for name, drive in point.drives.items():
        moves = [(time, changes[name]) for time, changes in sorted(point.events,
                                                                   key=lambda e: e[0])
                 if name in changes]
        for side, pin in enumerate(drive.pins):
            lines.append(f"{source_name(pin)} {pin.lower()} 0 "
                         f"{wave(drive, side, point.initial[name], moves, point.name)}")
    for pin, volts in point.held.items():
        lines.append(f"{source_name(pin)} {pin.lower()} 0 {volts:g}")

    # loads
    for pin in outputs:
        lines.append(f"c{pin.lower()} {pin.lower()} 0 {point.load:.6g}")
    lines += [".ends", f"x{point.name} {point.name}"]

    # the stored state
    if point.forced:
        lines.append(".ic " + " ".join(f"v(x{point.name}.{pin.lower()})={volts:.6g}"
                                       for pin, volts in point.forced.items()))
    return lines


def vectors(point: Point, outputs: list) -> list:
    """The vectors of a point that the measurements read."""
    names = [f"v(x{point.name}.{pin.lower()})" for pin in outputs]
    names.append(f"i(v.x{point.name}.vvccd)")
    for drive in point.drives.values():
        names += [f"i(v.x{point.name}.{source_name(pin)})" for pin in drive.pins]
    return names


def deck(cell: Cell, corner: Corner, points: list, outputs: list, stop: float,
         netlists: list, result: str) -> tuple:
    """(deck text, vector names) of one transient over every point."""
    if not points:
        raise SetupError(f"{cell.name}: a run with no point")
    names = [name for point in points for name in vectors(point, outputs)]
    body = [f"* {cell.name} characterisation at {corner.name}", spice.models(corner.name),
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", OPTIONS]
    body += [f".include {path}" for path in netlists]
    for point in points:
        body += point_lines(cell, corner, point, outputs)
    body += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(names)}",
             f"tran 1p {stop:.6g} 0 {MAX_STEP_S:g}", f"wrdata {result} {' '.join(names)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(body), names


def fixture_rails(cell: Cell) -> list:
    """The ports that the configuration leaves to the fixture (VB, set by gs_bias)."""
    return [port for port, value in cell.bias.items() if value == "open"]


def dc_deck(cell: Cell, corner: Corner, points: list, outputs: list, netlists: list) -> tuple:
    """(deck text, printed names) of one operating point over every point: the supply
    current of each point's cell, its outputs and the rails that the fixture sets."""
    if not points:
        raise SetupError(f"{cell.name}: a run with no point")
    body = [f"* {cell.name} static states at {corner.name}", spice.models(corner.name),
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    body += [f".include {path}" for path in netlists]
    for point in points:
        body += point_lines(cell, corner, point, outputs)
    printed, control = [], []
    for point in points:
        name = f"supply_{point.name}"
        control += [f"let {name} = i(v.x{point.name}.vvccd)", f"print {name}"]
        printed.append(name)
        for pin in list(outputs) + fixture_rails(cell):
            name = f"{pin.lower()}_{point.name}"
            control += [f"let {name} = v(x{point.name}.{pin.lower()})", f"print {name}"]
            printed.append(name)
    body += [".control", "op"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(body), printed
