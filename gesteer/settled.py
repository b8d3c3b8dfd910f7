"""Liberty delays against runs from a settled input."""
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .characterise import edges
from .characterise.deck import Drive, Point, point_lines, vectors
from .characterise.setup import Cell, Corner
from .measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
BAND = 0.05                    # of the simulated delay
FLOOR_S = 2e-12
FIRST_EDGE = 0.3e-9
WINDOW = 1.5e-9                # after the edge, as the characteriser's spacing
STEP_S = 0.25e-12
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"
EN_HIGH = 1.2


class SettledError(RuntimeError):
    pass


@dataclass
class Case:
    """One edge of PIN from a state held since the DC point: the other inputs at BITS, the
    pin starting at START and switching once, at one grid entry."""
    pin: str
    bits: dict
    start: int
    slew: float
    load: float

    @property
    def name(self) -> str:
        state = "".join(f"{k.lower()}{v}" for k, v in sorted(self.bits.items()))
        return (f"{self.pin.lower()}{self.start}{'f' if self.start else 'r'}_{state}_"
                f"{self.slew * 1e12:g}p_{self.load * 1e15:g}f")


@dataclass
class Result:
    case: Case
    out: str
    rising: bool
    simulated: float
    table: float


@dataclass
class Entry:
    """The slowest run of every case at one table entry, against the table."""
    out: str
    rising: bool
    slew: float
    load: float
    simulated: float
    table: float
    cases: list

    @property
    def miss(self) -> float:
        """The table's error over what the requirement allows: 5 % of the simulated delay
        or 2 ps, the greater."""
        return abs(self.table - self.simulated) / max(BAND * abs(self.simulated), FLOOR_S)


def entries(found: list) -> list:
    """The results grouped by output edge and grid entry, each group's slowest run kept,
    because a table entry holds the slowest side state and history."""
    groups = {}
    for result in found:
        key = (result.out, result.rising, result.case.slew, result.case.load)
        groups.setdefault(key, []).append(result)
    out = []
    for (pin, rising, slew, load), items in sorted(groups.items()):
        tables = {round(item.table, 18) for item in items}
        if len(tables) != 1:
            raise SettledError(f"{pin}: one table entry read as {sorted(tables)}")
        slowest = max(items, key=lambda item: item.simulated)
        out.append(Entry(pin, rising, slew, load, slowest.simulated, slowest.table,
                         [item.case.name for item in items]))
    if not out:
        raise SettledError("no result to judge")
    return out


def point(cell: Cell, corner: Corner, case: Case, inputs, index: int) -> Point:
    drives = {}
    for name in inputs:
        low, high = cell.level(f"{name}_P", corner.vdd)
        slew = case.slew if name == case.pin else 10e-12
        drives[name] = Drive((f"{name}_P", f"{name}_N"), low, high, slew)
    initial = dict(case.bits, **{case.pin: case.start})
    held = {"EN": EN_HIGH} if "EN" in cell.ports else {}
    events = [(FIRST_EDGE, {case.pin: 1 - case.start})]
    return Point(f"p{index}", drives, initial, events, case.load, held)


def deck(cell: Cell, corner: Corner, header: str, points: list, outputs, netlists,
         result: str, stop: float = FIRST_EDGE + WINDOW) -> tuple:
    """A transient over every point at a fine fixed step, from each point's DC state. HEADER
    holds the corner's models and temperature."""
    names = [name for p in points for name in vectors(p, outputs)]
    body = [f"* {cell.name} points at a fine step, {corner.name}", header,
            f".param vdd={corner.vdd:g}", OPTIONS]
    body += [f".include {path}" for path in netlists]
    for p in points:
        body += point_lines(cell, corner, p, list(outputs))
    body += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(names)}",
             f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}", f"wrdata {result} {' '.join(names)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(body), names


def table_value(top, cell: str, out: str, related: str, rising: bool, slew: float,
                load: float) -> float:
    """The cell_rise or cell_fall of an arc at one grid entry, in seconds."""
    pin = top.one("cell", cell).one("pin", out)
    arcs = [g for g in pin.find("timing") if g.attrs.get("related_pin") == related]
    if len(arcs) != 1:
        raise SettledError(f"{cell} {out}: {len(arcs)} arcs from {related}, not one")
    table = arcs[0].one("cell_rise" if rising else "cell_fall")
    return liberty.lookup(top, table, slew * 1e9, load * 1e12, exact=True) * liberty.TIME


def measure(cell: Cell, corner: Corner, header: str, cases: list, inputs, outputs, runner,
            netlists, lib: Path, name: str) -> list:
    """Simulate every case in one run and compare each output's edge with the table."""
    points = [point(cell, corner, case, inputs, k) for k, case in enumerate(cases)]
    text, names = deck(cell, corner, header, points, outputs, netlists, f"{name}.txt")
    runner.run(name, text)
    data = read_wrdata(runner.folder / f"{name}.txt", names)
    top = liberty.parse(lib.read_text())
    t = data["time"]
    found = []
    for case, p in zip(cases, points):
        drive = p.drives[case.pin]
        mid = FIRST_EDGE + drive.ramp / 2
        for out in outputs:
            low, high = cell.level(out, corner.vdd)
            wave = data[f"v(x{p.name}.{out.lower()})"]
            response = edges.response(t, wave, FIRST_EDGE, mid, t[-1], high - low,
                                      f"{cell.name} {case.name} {out}")
            if response is None:
                continue
            related = f"{case.pin}_P"
            table = table_value(top, cell.name, out, related, response.rising, case.slew,
                                case.load)
            found.append(Result(case, out, response.rising, response.delay, table))
    if not found:
        raise MeasureError(f"{cell.name}: no output switched in any case")
    return found
