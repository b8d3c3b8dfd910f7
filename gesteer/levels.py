"""The level rule of CML signals."""
from collections import defaultdict

# level of each pin kind of a circuit's pin table; bias and supply pins are no signal
INPUTS = {"L1": "L1", "L2": "L2", "cmos": "cmos"}
OUTPUTS = {"out": "L1", "out2": "L2"}
NO_SIGNAL = ("bias", "supply")


class LevelError(ValueError):
    """A connection that breaks the level rule; the message names the net and the pins."""


def cell_kinds(params_list) -> dict:
    """{cell name: {pin: kind}} of checked cell parameters, from their circuits."""
    from . import circuits
    return {p.name: dict(circuits.make(p).pins) for p in params_list}


def check(instances, kinds: dict, sources: dict = None) -> dict:
    """Check every signal net of a netlist and return {net: level}.

    instances: (instance, cell, {pin: net}) for each cell placed; kinds: {cell: {pin: kind}};
    sources: {net: level} for nets driven from outside the cells (a bench's sources, a block's
    input ports). An L2 pin must be driven by an emitter follower's output, an L1 pin by an L1
    output, a CMOS pin from a CMOS source; every input needs exactly one driver."""
    drivers = defaultdict(list)
    loads = defaultdict(list)
    for net, level in (sources or {}).items():
        if level not in ("L1", "L2", "cmos"):
            raise LevelError(f"source on {net}: level {level!r} is not L1, L2 or cmos")
        drivers[net].append((f"source {net}", level))

    # sort every signal pin into drivers and loads
    for instance, cell, pins in instances:
        if cell not in kinds:
            raise LevelError(f"{instance}: cell {cell} has no pin table")
        table = kinds[cell]
        missing = sorted(set(table) - set(pins))
        if missing:
            raise LevelError(f"{instance} ({cell}): pin {missing[0]} is not connected")
        for pin, net in pins.items():
            if pin not in table:
                raise LevelError(f"{instance} ({cell}): no pin {pin}")
            kind = table[pin]
            where = f"{instance}.{pin}"
            if kind in OUTPUTS:
                drivers[net].append((where, OUTPUTS[kind]))
            elif kind in INPUTS:
                loads[net].append((where, INPUTS[kind]))
            elif kind not in NO_SIGNAL:
                raise LevelError(f"{where} ({cell}): unknown pin kind {kind!r}")

    # one driver a net, of each load's level
    levels = {}
    for net in sorted(set(drivers) | set(loads)):
        if len(drivers[net]) > 1:
            names = ", ".join(d for d, _ in drivers[net])
            raise LevelError(f"net {net} has {len(drivers[net])} drivers: {names}")
        if not drivers[net]:
            raise LevelError(f"net {net} has no driver: {', '.join(l for l, _ in loads[net])}")
        driver, level = drivers[net][0]
        for load, wanted in loads[net]:
            if wanted != level:
                raise LevelError(f"{load} is an {wanted} pin on net {net}, driven by {driver} "
                                 f"at {level}{_hint(wanted)}")
        levels[net] = level
    return levels


def _hint(wanted: str) -> str:
    if wanted == "L2":
        return "; drive an L2 pin through gs_ef"
    if wanted == "L1":
        return "; an L1 pin takes a load-resistor output or an L1 source"
    return ""
