"""Combinational arcs: every input pair and EN against every output, by side state."""
import itertools
from dataclasses import dataclass, field

from ..measure import MeasureError, read_prints, read_wrdata
from . import edges, grid
from .deck import Drive, Point, dc_deck, deck, fixture_rails
from .setup import Cell, Corner

FIRST_EDGE = 0.3e-9
EDGE_SPACING = 1.5e-9
# EN's slow edges leave the outputs creeping towards VCC for longer
EN_SPACING = 2.5e-9
EN_HIGH = 1.2

# the function of each combinational type on the P output, with its input pairs
FUNCTIONS = {
    "buf": (("A",), lambda bits: bits["A"]),
    "ef": (("A",), lambda bits: bits["A"]),
    "mux2": (("A", "B", "S"), lambda bits: bits["B"] if bits["S"] else bits["A"]),
}


@dataclass
class Logic:
    """A combinational cell: its input pairs, the function on its P output, its outputs, and
    whether EN switches (a cell whose `legal` holds EN high has no EN arcs)."""
    inputs: tuple
    function: object
    outputs: tuple
    en: bool

    def value(self, bits: dict, out: str) -> int:
        """An output's bit with EN high."""
        bit = int(self.function(bits))
        return bit if out.endswith("_P") else 1 - bit


@dataclass
class Table:
    """Delay and slew of one arc and output edge: {(slew, load): [(state, delay, slew)]}."""
    entries: dict = field(default_factory=dict)

    def add(self, key, state, response):
        self.entries.setdefault(key, []).append((state, response.delay, response.slew))

    def worst(self, key) -> tuple:
        """(delay, slew) of the slowest side state at one grid point; each the greatest."""
        found = self.entries.get(key)
        if not found:
            raise MeasureError(f"no measurement at slew {key[0]:g} s, load {key[1]:g} F")
        return max(item[1] for item in found), max(item[2] for item in found)


@dataclass
class Results:
    """What a cell's runs measured at one corner."""
    tables: dict = field(default_factory=dict)        # (pin, out, rising) -> Table
    charges: dict = field(default_factory=dict)       # (pin, rising) -> [C]
    energies: dict = field(default_factory=dict)      # (pin, out, rising) -> {(slew, load): [E]}
    static: dict = field(default_factory=dict)        # state -> [power]
    supply: dict = field(default_factory=dict)        # (pin, rising) -> [(load, step, Q)]
    senses: dict = field(default_factory=dict)        # (pin, out) -> {+1, -1}
    rails: dict = field(default_factory=dict)         # fixture rail -> [V]

    def merge(self, other: "Results"):
        """Add another run's measurements of the same cell and corner."""
        for key, table in other.tables.items():
            mine = self.tables.setdefault(key, Table())
            for entry, items in table.entries.items():
                mine.entries.setdefault(entry, []).extend(items)
        for key, items in other.charges.items():
            self.charges.setdefault(key, []).extend(items)
        for key, by_entry in other.energies.items():
            mine = self.energies.setdefault(key, {})
            for entry, items in by_entry.items():
                mine.setdefault(entry, []).extend(items)
        for key, items in other.static.items():
            self.static.setdefault(key, []).extend(items)
        for key, items in other.supply.items():
            self.supply.setdefault(key, []).extend(items)
        for key, items in other.senses.items():
            self.senses.setdefault(key, set()).update(items)
        for key, items in other.rails.items():
            self.rails.setdefault(key, []).extend(items)


def side_states(logic: Logic, pin: str) -> list:
    """Every assignment of the other inputs under which PIN moves the P output."""
    others = [name for name in logic.inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        bits = dict(zip(others, values))
        if logic.function(dict(bits, **{pin: 0})) != logic.function(dict(bits, **{pin: 1})):
            states.append(bits)
    return states


def state_name(bits: dict) -> str:
    return " ".join(f"{name}={bit}" for name, bit in sorted(bits.items()))


@dataclass
class Role:
    """What a point measures: its switching pin at the events listed in EDGES, under a side
    state, at one grid entry; an edge in MOVES must switch an output. Only a point with
    POWER gives input charge and supply energy."""
    pin: str
    state: str
    slew: float
    load: float
    edges: tuple = (0, 1)
    moves: tuple = (0, 1)
    timing: bool = True
    power: bool = True


@dataclass
class Plan:
    """The points of one run, what each measures, and the time after the last event."""
    points: list = field(default_factory=list)
    roles: dict = field(default_factory=dict)
    spacing: float = EDGE_SPACING

    def add(self, point: Point, role: Role):
        self.points.append(point)
        self.roles[point.name] = role


def drives_of(cell: Cell, corner: Corner, names) -> dict:
    return {name: Drive((f"{name}_P", f"{name}_N"), *cell.level(f"{name}_P", corner.vdd))
            for name in names}


def with_slew(drives: dict, pin: str, slew: float) -> dict:
    """The drives of a point: PIN at SLEW, every other pair at the sharpest slew."""
    return {key: Drive(d.pins, d.low, d.high, slew if key == pin else grid.SLEWS[0])
            for key, d in drives.items()}


def plans(cell: Cell, corner: Corner, logic: Logic) -> list:
    """One plan an input pin: two points a grid entry and side state, one raising its pin at
    the first edge and dropping it at the second, the other the reverse. Each edge is then
    taken once from the settled DC state and once a spacing after the opposite edge."""
    drives = drives_of(cell, corner, logic.inputs)
    pins = [(name, side_states(logic, name), grid.SLEWS) for name in logic.inputs]
    if logic.en:
        everything = [dict(zip(logic.inputs, values))
                      for values in itertools.product((0, 1), repeat=len(logic.inputs))]
        pins.append(("EN", everything, grid.EN_SLEWS))
    found = []
    if not logic.en and "EN" in cell.ports:
        found.append(en_charge(cell, corner, drives))
    for pin, states, slews in pins:
        spacing = EN_SPACING if pin == "EN" else EDGE_SPACING
        plan_ = Plan(spacing=spacing)
        for number, bits in enumerate(states):
            for slew, load, start in itertools.product(slews, grid.LOADS, (0, 1)):
                name = f"{pin.lower()}{number}_{len(plan_.points)}"
                point_drives = with_slew(drives, pin, slew)
                held = {}
                if pin == "EN":
                    point_drives["EN"] = Drive(("EN",), 0.0, EN_HIGH, slew)
                elif "EN" in cell.ports:
                    held["EN"] = EN_HIGH
                initial = dict(bits, **{pin: start})
                events = [(FIRST_EDGE, {pin: 1 - start}), (FIRST_EDGE + spacing, {pin: start})]
                moves = () if pin == "EN" else (0, 1)

                # charge and energy keep one history, the pin raised first
                plan_.add(Point(name, point_drives, initial, events, load, held),
                          Role(pin, state_name(bits), slew, load, (0, 1), moves,
                               power=start == 0))
        found.append(plan_)
    return found


def en_charge(cell: Cell, corner: Corner, drives: dict) -> Plan:
    """A cell whose logic holds EN high still needs EN's capacitance: one point a slew turns
    it on and off again, and only the charge is read."""
    plan_ = Plan(spacing=EN_SPACING)
    for slew in grid.EN_SLEWS:
        name = f"en_{len(plan_.points)}"
        point_drives = with_slew(drives, None, grid.SLEWS[0])
        point_drives["EN"] = Drive(("EN",), 0.0, EN_HIGH, slew)
        initial = dict({key: 0 for key in drives}, EN=0)
        events = [(FIRST_EDGE, {"EN": 1}), (FIRST_EDGE + EN_SPACING, {"EN": 0})]
        plan_.add(Point(name, point_drives, initial, events, grid.LOADS[0]),
                  Role("EN", "", slew, grid.LOADS[0], (0, 1), (), False))
    return plan_


def stop_time(plan_: Plan) -> float:
    """Each point's last event and one spacing after it."""
    return max(point.events[-1][0] for point in plan_.points) + plan_.spacing


def measure(plan_: Plan, outputs, cell: Cell, corner: Corner, data: dict, results: Results):
    """Fill RESULTS from one run's waveforms."""
    t = data["time"]
    swing_out = {out: _swing(cell, out, corner) for out in outputs}
    for point in plan_.points:
        role = plan_.roles[point.name]
        pin, state, slew, load = role.pin, role.state, role.slew, role.load
        drive = point.drives[pin]
        supply = data[f"i(v.x{point.name}.vvccd)"]
        check_forced(point, data, swing_out, f"{cell.name} {corner.name} {point.name}")
        for k in role.edges:
            when, changes = point.events[k]
            end = point.events[k + 1][0] if k + 1 < len(point.events) else t[-1]
            rising_in = bool(changes[pin])
            mid = when + drive.ramp / 2
            what = f"{cell.name} {corner.name} {point.name} ({pin} {state})"

            # delay and slew of each output
            moved = {}
            for out in outputs if role.timing else ():
                wave = data[f"v(x{point.name}.{out.lower()})"]
                found = edges.response(t, wave, when, mid, end, swing_out[out], f"{what} {out}")
                if found is None:
                    continue
                moved[out] = found
                results.tables.setdefault((pin, out, found.rising), Table()).add(
                    (slew, load), state, found)
                sense = 1 if found.rising == rising_in else -1
                results.senses.setdefault((pin, out), set()).add(sense)
            if k in role.moves and not moved:
                raise MeasureError(f"{what}: no output switched")
            if not role.power:
                continue

            # Input charge and the supply's energy, each less its settled current. A source
            # delivers a negative current, the cell's VCC source a positive one.
            for side, source in enumerate(drive.pins):
                current = data[f"i(v.x{point.name}.v{source.lower()})"]
                rising = rising_in != bool(side)
                step_in = (drive.high - drive.low) * (1 if rising else -1)
                results.charges.setdefault((source, rising), []).append(
                    -edges.charge(t, current, when, end) / step_in)

            # A power tool adds half C V^2 of switching energy for every output edge, which a
            # CML edge does not draw from VCC, so each moved output takes its share of the
            # supply's energy less that half C V^2.
            energy = corner.vdd * edges.charge(t, supply, when, end)
            if moved:
                step = max(found.step for found in moved.values())
                results.supply.setdefault((pin, rising_in), []).append(
                    (load, step, edges.charge(t, supply, when, end)))
            for out, found in moved.items():
                internal = energy / len(moved) - load * corner.vdd ** 2 / 2
                results.energies.setdefault((pin, out, found.rising), {}).setdefault(
                    (slew, load), []).append(internal)



def check_forced(point: Point, data: dict, swings: dict, what: str):
    """Refuse a run in which a forced output has moved more than a quarter of its swing from
    its forced voltage by the point's first edge."""
    if not point.forced:
        return
    when = point.events[0][0]
    for pin, volts in point.forced.items():
        held = edges.value_at(data["time"], data[f"v(x{point.name}.{pin.lower()})"], when)
        if abs(held - volts) > swings[pin] / 4:
            raise MeasureError(f"{what}: {pin} reads {held:.4g} V at the first edge, not near "
                               f"its forced {volts:.4g} V")


def _swing(cell: Cell, out: str, corner: Corner) -> float:
    low, high = cell.level(out, corner.vdd)
    return high - low


def static_points(cell: Cell, corner: Corner, inputs, en: bool, fixed=None) -> list:
    """One point a state of the inputs (and of EN where it switches), with no event."""
    drives = drives_of(cell, corner, inputs)
    names = list(inputs) + (["EN"] if en else [])
    points = []
    for values in itertools.product((0, 1), repeat=len(names)):
        bits = dict(zip(names, values), **(fixed or {}))
        point_drives = {key: drive for key, drive in drives.items()}
        held = {}
        if en:
            point_drives["EN"] = Drive(("EN",), 0.0, EN_HIGH)
        elif "EN" in cell.ports:
            held["EN"] = EN_HIGH
        points.append(Point(f"s{len(points)}", point_drives, bits, [], grid.LOADS[0], held))
    return points


def static(cell: Cell, corner: Corner, points: list, outputs, runner, netlists: list,
           name: str, results: Results):
    """The cell's own supply power in each state, from one operating point."""
    text, printed = dc_deck(cell, corner, points, list(outputs), netlists)
    values = read_prints(runner.run(name, text), printed)
    for point in points:
        power = corner.vdd * values[f"supply_{point.name}"]
        if power <= 0:
            raise MeasureError(f"{cell.name} {corner.name}: state {state_name(point.initial)} "
                               f"draws {power:g} W from VCC")
        results.static.setdefault(state_name(point.initial), []).append(power)
        for port in fixture_rails(cell):
            results.rails.setdefault(port, []).append(values[f"{port.lower()}_{point.name}"])


def simulate(cell: Cell, corner: Corner, plan_: Plan, outputs, runner, netlists: list,
             name: str, stop: float = None) -> dict:
    """One transient over every point of a plan; the waveforms it wrote."""
    result = f"{name}.txt"
    stop = stop_time(plan_) if stop is None else stop
    text, names = deck(cell, corner, plan_.points, list(outputs), stop, netlists, result)
    runner.run(name, text)
    data = read_wrdata(runner.folder / result, names)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: the run ends at {data['time'][-1]:g} s, short of its "
                           f"stop time {stop:g} s")
    return data
