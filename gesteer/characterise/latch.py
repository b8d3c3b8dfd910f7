"""The latch: D and CK to Q, and setup and hold against the closing clock edge."""
import itertools
from dataclasses import dataclass, field

import numpy as np

from ..measure import MeasureError
from . import edges, grid
from .arcs import (EDGE_SPACING, EN_HIGH, FIRST_EDGE, Logic, Plan, Role, drives_of,
                   en_charge, with_slew)
from .deck import SLEW_SHARE, Point

OUTPUTS = ("Q_P", "Q_N")
# Closed, the data pair carries no current and its emitter node drifts, so the opening delay
# changes with the time closed. The opening edge is taken after this closed phase and from a
# latch closed since the DC point.
CLOSED = 2e-9
# forced outputs settle to their own levels before the opening edge
RELEASE = 1e-9
CLOSE_AT = 0.5e-9              # ramp start of the closing clock edge
SETTLE = 0.6e-9                # after the last edge, before Q is read
SEARCH = (-120e-12, 120e-12)   # offsets of the data edge from the clock edge searched
STEPS = 9                      # bisection steps: 240 ps / 2^9 = 0.47 ps
GLITCH = 0.5                   # share of the swing a held output may move


def logic() -> Logic:
    """The latch as the arcs module sees it while transparent: Q = D."""
    return Logic(("D",), lambda bits: bits["D"], OUTPUTS, False)


def plans(cell, corner) -> list:
    """D to Q with the latch open, from either D; CK's opening edge to Q with D changed while
    closed, and from a latch closed since the DC point."""
    drives = drives_of(cell, corner, ("D", "CK"))
    held = {"EN": EN_HIGH}
    through, opening, settled = Plan(), Plan(), Plan()
    low, high = cell.level(OUTPUTS[0], corner.vdd)
    for slew, load in itertools.product(grid.SLEWS, grid.LOADS):
        for start in (0, 1):
            name = f"d_{len(through.points)}"
            events = [(FIRST_EDGE, {"D": 1 - start}), (FIRST_EDGE + EDGE_SPACING, {"D": start})]
            through.add(Point(name, with_slew(drives, "D", slew), {"D": start, "CK": 1}, events,
                              load, held), Role("D", "CK=1", slew, load, power=start == 0))

        # A closed latch has two operating points, so its outputs are held at the bit that D
        # does not give while the operating point is found, as if D had changed long after
        # the latch closed. A nodeset is not enough, because gmin stepping lost the bit at ss.
        for data in (1, 0):
            name = f"open_{len(settled.points)}"
            stored = {OUTPUTS[0]: low if data else high, OUTPUTS[1]: high if data else low}
            settled.add(Point(name, with_slew(drives, "CK", slew), {"D": data, "CK": 0},
                              [(RELEASE, {"CK": 1})], load, held, stored),
                        Role("CK", f"D={data} closed since the DC point", slew, load, (0,),
                             (0,), power=False))

        # close, change D, open: Q rises at the third event and falls at the sixth
        name = f"ck_{len(opening.points)}"
        second = FIRST_EDGE + 2 * CLOSED + EDGE_SPACING
        events = [(FIRST_EDGE, {"CK": 0}), (FIRST_EDGE + CLOSED, {"D": 1}),
                  (FIRST_EDGE + 2 * CLOSED, {"CK": 1}), (second, {"CK": 0}),
                  (second + CLOSED, {"D": 0}), (second + 2 * CLOSED, {"CK": 1})]
        opening.add(Point(name, with_slew(drives, "CK", slew), {"D": 0, "CK": 1}, events,
                          load, held), Role("CK", "D changed while closed", slew, load,
                                            (0, 2, 3, 5), (2, 5)))
    return [through, opening, settled, en_charge(cell, corner, drives)]


@dataclass
class Search:
    """One constraint at one grid entry: the data edge's offset from the closing clock edge
    (50 % points; negative is before it) lies between a failing LOW and a passing HIGH."""
    kind: str                  # setup or hold
    rising: bool               # the data edge
    data_slew: float
    clock_slew: float
    low: float = SEARCH[0]
    high: float = SEARCH[1]

    def offset(self, value: float) -> float:
        """The data edge's offset for a constraint VALUE: setup is before, hold after."""
        return -value if self.kind == "setup" else value

    def passes(self, result: tuple) -> bool:
        """Setup passes when the new value was stored; hold when the old one was kept and
        neither output moved by half of its swing on the way."""
        final_bit, moved = result
        new = int(self.rising)
        if self.kind == "setup":
            return final_bit == new
        return final_bit == 1 - new and moved < GLITCH

    @property
    def middle(self) -> float:
        return (self.low + self.high) / 2


@dataclass
class Constraints:
    searches: list = field(default_factory=list)
    runs: int = 0

    def value(self, kind, rising, data_slew, clock_slew) -> float:
        for search in self.searches:
            if (search.kind, search.rising, search.data_slew, search.clock_slew) == \
                    (kind, rising, data_slew, clock_slew):
                return search.high
        raise MeasureError(f"no {kind} search at {data_slew:g} s, {clock_slew:g} s")


def searches(kind: str) -> list:
    return [Search(kind, rising, data_slew, clock_slew) for rising in (True, False)
            for data_slew, clock_slew in itertools.product(grid.CONSTRAINT_SLEWS, repeat=2)]


def trial(cell, corner, search: Search, value: float, name: str) -> Point:
    """A point whose data edge sits VALUE from the closing clock edge."""
    drives = drives_of(cell, corner, ("D", "CK"))
    drives["D"].slew, drives["CK"].slew = search.data_slew, search.clock_slew
    clock_mid = CLOSE_AT + drives["CK"].ramp / 2
    data_start = clock_mid + search.offset(value) - drives["D"].ramp / 2
    old = 0 if search.rising else 1
    events = sorted([(CLOSE_AT, {"CK": 0}), (data_start, {"D": 1 - old})], key=lambda e: e[0])
    return Point(name, drives, {"D": old, "CK": 1}, events, grid.LOADS[0], {"EN": EN_HIGH})


def stop_time() -> float:
    return CLOSE_AT + max(grid.CONSTRAINT_SLEWS) / SLEW_SHARE + SEARCH[1] + SETTLE


def outcome(cell, corner, data, point: Point) -> tuple:
    """(the bit the latch holds at the run's end, the largest move of either output from
    its first value as a share of the swing between the output's levels). An output pair
    still within half that swing of balance at the end holds no bit (-1)."""
    t = data["time"]
    waves = [data[f"v(x{point.name}.{pin.lower()})"] for pin in OUTPUTS]
    low, high = cell.level(OUTPUTS[0], corner.vdd)
    swing = high - low
    moved = max(float(np.max(np.abs(wave - wave[0]))) for wave in waves) / swing
    q_p, q_n = (edges.value_at(t, wave, t[-1]) for wave in waves)
    if abs(q_p - q_n) < swing / 2:
        return -1, moved
    return int(q_p > q_n), moved


def search(cell, corner, kind, runner, netlists) -> Constraints:
    """Bisect every setup (or hold) offset at once: one run checks both ends of the searched
    range, then each step halves every interval."""
    from .arcs import simulate
    found = Constraints(searches(kind))

    # both ends first: the knee must lie inside
    plan_ = Plan()
    for number, item in enumerate(found.searches):
        for end, value in (("low", item.low), ("high", item.high)):
            plan_.add(trial(cell, corner, item, value, f"{end}{number}"),
                      Role("D", item.kind, item.data_slew, grid.LOADS[0]))
    data = simulate(cell, corner, plan_, OUTPUTS, runner, netlists, "ends", stop_time())
    for number, item in enumerate(found.searches):
        low = item.passes(outcome(cell, corner, data, plan_.points[2 * number]))
        high = item.passes(outcome(cell, corner, data, plan_.points[2 * number + 1]))
        if low or not high:
            raise MeasureError(f"{cell.name} {corner.name}: the {item.kind} knee of a "
                               f"{'rising' if item.rising else 'falling'} D edge lies outside "
                               f"{item.low * 1e12:g} to {item.high * 1e12:g} ps")

    # halve every interval
    for step in range(STEPS):
        plan_ = Plan()
        for number, item in enumerate(found.searches):
            plan_.add(trial(cell, corner, item, item.middle, f"m{number}"),
                      Role("D", item.kind, item.data_slew, grid.LOADS[0]))
        data = simulate(cell, corner, plan_, OUTPUTS, runner, netlists, f"step{step}",
                        stop_time())
        for number, item in enumerate(found.searches):
            middle = item.middle
            if item.passes(outcome(cell, corner, data, plan_.points[number])):
                item.high = middle
            else:
                item.low = middle
    found.runs = runner.runs
    return found
