"""ngspice stand-in for the bench tests."""
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from gesteer import bench, design, levels

# A switching cell is one stage with one pole. It switches its whole swing at its inputs'
# zero crossing, so a chain keeps its swing, and the kit's cells switch at half their
# supply. gs_ef_1 copies its input one Vbe down after a fixed delay, so a follower neither
# restores nor shapes an edge. EN is not modelled, and every current is a constant.
TAU = {"gs_buf_1": 20e-12, "gs_mux2_1": 30e-12, "gs_dlat_1": 30e-12, "sg13g2_buf_1": 10e-12,
       "sg13g2_mux2_1": 10e-12}
FOLLOWER = "gs_ef_1"
FOLLOWER_DELAY = 8e-12
VBE = 0.85
CURRENT = 100e-6               # every metered current
NODE = 1.0                     # a node that no source or modelled cell drives
DEVICE_CURRENT = 1e-9          # a terminal current of a device inside a cell
CMOS = (0.0, bench.EN_HIGH, bench.KIT_VDD)

VECTOR = re.compile(r"[vi]\([^()]*\)|@[\w.]+\[\w+\]", re.I)


class DeckError(AssertionError):
    """A deck that the stand-in cannot read, or one it has no answer for."""


def delay(cell):
    """The 50 % delay of a stage of CELL that starts from a settled level."""
    return FOLLOWER_DELAY if cell == FOLLOWER else math.log(2) * TAU[cell]


def top_rate(cell):
    """The toggle rate at which a limiting stage of CELL, fed a square wave, reaches exactly
    80 % of its swing: a half period of 2 atanh(0.8) time constants."""
    return 1 / (4 * math.atanh(0.8) * TAU[cell])


# ------------------------------------------------------------------ sources

def number(text):
    try:
        return float(text)
    except ValueError:
        raise DeckError(f"{text!r} is not a number the stand-in reads") from None


@dataclass
class Source:
    name: str
    plus: str
    minus: str
    spec: str

    def shape(self):
        """(kind, numbers) of the source's wave: dc, pulse or pwl."""
        text = self.spec.strip().lower()
        match = re.fullmatch(r"(pulse|pwl)\s*\((.*)\)", text)
        if match:
            return match.group(1), [number(word) for word in match.group(2).split()]
        words = text.split()
        if words[:1] == ["dc"]:
            words = words[1:]
        if len(words) != 1:
            raise DeckError(f"{self.name}: wave {self.spec!r} is not read by the stand-in")
        return "dc", [number(words[0])]

    def values(self):
        """The levels the source takes."""
        kind, args = self.shape()
        if kind == "pulse":
            return {args[0], args[1]}
        if kind == "pwl":
            return set(args[1::2])
        return {args[0]}

    def wave(self, time, dc=None):
        kind, args = self.shape()
        if dc is not None:
            if kind != "dc":
                raise DeckError(f"{self.name}: alter of a {kind} source")
            return np.full(len(time), dc)
        if kind == "dc":
            return np.full(len(time), args[0])
        if kind == "pwl":
            return np.interp(time, args[0::2], args[1::2])
        low, high, start, rise, fall, width, period = args
        phase = np.mod(time - start, period)
        value = np.select([phase < rise, phase < rise + width, phase < rise + width + fall],
                          [low + (high - low) * phase / rise, high,
                           high + (low - high) * (phase - rise - width) / fall], low)
        return np.where(time < start, low, value)


# ------------------------------------------------------------------ cells

@lru_cache(maxsize=None)
def cell_kinds(names):
    return bench.kinds_of(names)


@lru_cache(maxsize=None)
def swing(cell):
    return bench.cell_params(cell).swing


@lru_cache(maxsize=None)
def included_ports(path):
    """{subcircuit: ports} of an included netlist."""
    found = {}
    for line in bench.logical_lines(Path(path).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            found[words[1]] = [w for w in words[2:] if "=" not in w]
    return found


def settle(target, step, tau):
    """TARGET through one pole of time constant TAU, sampled every STEP (None: settled)."""
    if step is None:
        return target
    share = math.exp(-step / tau)
    out = np.empty_like(target)

    # decay towards each constant stretch of the target from the sample before it
    starts = np.concatenate([[0], np.flatnonzero(np.diff(target)) + 1, [len(target)]])
    before = target[0]
    for start, end in zip(starts[:-1], starts[1:]):
        level = target[start]
        out[start:end] = level + (before - level) * share ** np.arange(1, end - start + 1)
        before = out[end - 1]
    return out


def latch(data, clock, step):
    """The sign of D while CK is high, held while it is low."""
    if step is None and np.any(clock <= 0):
        raise DeckError("an op of a latch in hold has no answer in the stand-in")
    state = np.empty_like(data)
    held = data[0]
    for k in range(len(data)):
        if clock[k] > 0:
            held = data[k]
        state[k] = held
    return state


def difference(nodes, pins, name):
    return nodes[pins[f"{name}_P"]] - nodes[pins[f"{name}_N"]]


def cml(cell, target, pins, nodes, step, output="Y"):
    """The output pair of a limiting CML stage at its filtered load's levels."""
    common = nodes[pins["VCC"]] - design.V_FILTER - swing(cell) / 2
    half = settle(swing(cell) * target, step, TAU[cell]) / 2
    return {pins[f"{output}_P"]: common + half, pins[f"{output}_N"]: common - half}


def buffer(cell, pins, nodes, step):
    return cml(cell, np.sign(difference(nodes, pins, "A")), pins, nodes, step)


def follower(cell, pins, nodes, step):
    shift = 0 if step is None else round(FOLLOWER_DELAY / step)
    out = {}
    for side in "PN":
        wave = nodes[pins[f"A_{side}"]]
        out[pins[f"Y_{side}"]] = np.concatenate([np.full(shift, wave[0]),
                                                 wave[:len(wave) - shift]]) - VBE
    return out


def mux(cell, pins, nodes, step):
    chosen = np.where(difference(nodes, pins, "S") > 0, difference(nodes, pins, "B"),
                      difference(nodes, pins, "A"))
    return cml(cell, np.sign(chosen), pins, nodes, step)


def data_latch(cell, pins, nodes, step):
    state = latch(np.sign(difference(nodes, pins, "D")), difference(nodes, pins, "CK"), step)
    return cml(cell, state, pins, nodes, step, output="Q")


def kit_buffer(cell, pins, nodes, step):
    supply = nodes[pins["VDD"]]
    return {pins["X"]: settle(supply * (nodes[pins["A"]] > supply / 2), step, TAU[cell])}


def kit_mux(cell, pins, nodes, step):
    supply = nodes[pins["VDD"]]
    chosen = np.where(nodes[pins["S"]] > supply / 2, nodes[pins["A1"]], nodes[pins["A0"]])
    return {pins["X"]: settle(supply * (chosen > supply / 2), step, TAU[cell])}


# cell: (pins read, behaviour)
CELLS = {
    "gs_buf_1": (("A_P", "A_N", "VCC"), buffer),
    "gs_ef_1": (("A_P", "A_N"), follower),
    "gs_mux2_1": (("A_P", "A_N", "B_P", "B_N", "S_P", "S_N", "VCC"), mux),
    "gs_dlat_1": (("D_P", "D_N", "CK_P", "CK_N", "VCC"), data_latch),
    "sg13g2_buf_1": (("A", "VDD"), kit_buffer),
    "sg13g2_mux2_1": (("A0", "A1", "S", "VDD"), kit_mux),
}


# ------------------------------------------------------------------ decks

class Deck:
    """The top level of a bench deck: subcircuit ports, sources, placed cells and control."""

    def __init__(self, text):
        self.ports, self.sources, self.cells, self.control = {}, {}, [], []
        depth, control = 0, False
        for line in bench.logical_lines(text):
            words = line.split()
            if not words or line.startswith("*"):
                continue
            head = words[0].lower()
            if control:
                if head == ".endc":
                    control = False
                else:
                    self.control.append(line)
            elif head == ".control":
                control = True
            elif head == ".subckt":
                depth += 1
                self.ports[words[1]] = [w for w in words[2:] if "=" not in w]
            elif head == ".ends":
                depth -= 1
            elif depth:
                continue
            elif head == ".include":
                self.ports.update(included_ports(words[1]))
            elif head.startswith("."):
                continue
            elif head[0] == "v" and len(words) >= 4:
                self.sources[head] = Source(words[0], words[1].lower(), words[2].lower(),
                                            " ".join(words[3:]))
            elif head[0] in "ic":
                continue
            elif head[0] == "x":
                plain = [w for w in words if "=" not in w]
                self.cells.append((plain[0], plain[-1], [net.lower() for net in plain[1:-1]]))
            else:
                raise DeckError(f"top-level line not read by the stand-in: {line}")

    def pins(self, cell, nets, instance):
        if cell not in self.ports:
            raise DeckError(f"{instance}: no .subckt {cell} in the deck")
        if len(nets) != len(self.ports[cell]):
            raise DeckError(f"{instance}: {len(nets)} nets on the {len(self.ports[cell])} "
                            f"ports of {cell}")
        return dict(zip(self.ports[cell], nets))

    def supply(self):
        source = self.sources.get("vcc")
        return None if source is None else source.shape()[1][0]

    def check_levels(self):
        """levels.check over the deck's gesteer cells, each source's level read from the
        voltages it takes: L1 at a cell's L1 levels, CMOS at 0 or 1.2 V."""
        names = tuple(sorted({cell for _, cell, _ in self.cells if cell.startswith("gs_")}))
        kinds = cell_kinds(names)
        placed = [(instance, cell, self.pins(cell, nets, instance))
                  for instance, cell, nets in self.cells if cell in kinds]
        vdd = self.supply()
        if names and vdd is None:
            raise DeckError("a deck of gesteer cells without a VCC source")
        l1 = {level for cell in names if "L1" in kinds[cell].values()
              for level in bench.l1_levels(bench.cell_params(cell), vdd)}
        sources = {}
        for source in self.sources.values():
            # skip the meters in series with a rail and the rail itself
            values = {round(v, 6) for v in source.values()}
            if source.minus != "0" or values == {vdd}:
                continue
            if values <= set(CMOS):
                sources[source.plus] = "cmos"
            elif values <= l1:
                sources[source.plus] = "L1"
            else:
                raise DeckError(f"{source.name} on {source.plus} takes {sorted(values)}, "
                                f"neither the L1 levels {sorted(l1)} nor CMOS")

        # a kit cell's output is a CMOS source
        for instance, cell, nets in self.cells:
            if cell in CELLS and not cell.startswith("gs_"):
                sources[self.pins(cell, nets, instance)["X"]] = "cmos"
        return levels.check(placed, kinds, sources)

    # -------------------------------------------------------------- answers

    def solve(self, time, step, altered):
        """Every driven node over TIME: the sources, the meters' nodes and the outputs of the
        modelled cells, in the order their inputs allow."""
        nodes = {"0": np.zeros(len(time))}
        meters = []
        for key, source in self.sources.items():
            if source.minus == "0":
                nodes[source.plus] = source.wave(time, altered.get(key))
            else:
                meters.append(source)
        waiting = [(instance, cell, self.pins(cell, nets, instance))
                   for instance, cell, nets in self.cells if cell in CELLS]
        while meters or waiting:
            ready = [m for m in meters if m.minus in nodes]
            for meter in ready:
                nodes[meter.plus] = nodes[meter.minus]
            meters = [m for m in meters if m not in ready]
            later = []
            for instance, cell, pins in waiting:
                needs, behaviour = CELLS[cell]
                if all(pins[pin] in nodes for pin in needs):
                    nodes.update(behaviour(cell, pins, nodes, step))
                else:
                    later.append((instance, cell, pins))
            if not ready and len(later) == len(waiting):
                stuck = [i for i, _, _ in later] + [m.name for m in meters]
                raise DeckError(f"no driven inputs for {', '.join(stuck)}")
            waiting = later
        return nodes

    def current(self, name):
        """A source's current: negative through a meter that feeds a cell from a rail."""
        source = self.sources.get(name)
        rails = {s.plus for s in self.sources.values() if s.minus == "0"}
        if source is not None and source.minus != "0" and source.minus in rails:
            return -CURRENT
        return CURRENT

    def vector(self, name, nodes, named):
        key = name.lower()
        if key in named:
            return named[key]
        if key.startswith("v(") and key.endswith(")"):
            return nodes.get(key[2:-1], NODE)
        if key.startswith("i(") and key.endswith(")"):
            return self.current(key[2:-1])
        if key.startswith("@"):
            return DEVICE_CURRENT
        raise DeckError(f"vector {name} has no answer in the stand-in")

    def evaluate(self, expression, nodes, named):
        found = []

        def keep(match):
            found.append(self.vector(match.group(0), nodes, named))
            return f"found[{len(found) - 1}]"
        code = VECTOR.sub(keep, expression)
        if not re.fullmatch(r"(found\[\d+\]|[\d.eE+\-*/()\s])*", code):
            raise DeckError(f"expression {expression!r} is not read by the stand-in")
        return eval(code, {"__builtins__": {}}, {"found": found})

    def answer(self, folder):
        """Run the control lines against the model; the printed output, with each wrdata
        file written to FOLDER."""
        output, altered, named = [], {}, {}
        nodes, time = None, None
        for line in self.control:
            words = line.split()
            command = words[0].lower()
            if command in ("set", "save"):
                continue
            if command in ("let", "print", "wrdata") and nodes is None:
                raise DeckError(f"{command} before any analysis: {line}")
            if command == "alter":
                name, value = words[1].lower(), words[2].split("=")[1]
                if name not in self.sources:
                    raise DeckError(f"alter of a source the deck lacks: {line}")
                altered[name] = number(value)
            elif command == "op":
                time = np.zeros(1)
                nodes, named = self.solve(time, None, altered), {}
            elif command == "tran":
                step, stop = number(words[1]), number(words[2])
                time = np.arange(round(stop / step) + 1) * step
                nodes, named = self.solve(time, step, altered), {}
            elif command == "let":
                match = re.fullmatch(r"let\s+(\w+)\s*=\s*(.+)", line)
                if not match:
                    raise DeckError(f"let not read by the stand-in: {line}")
                named[match.group(1).lower()] = self.evaluate(match.group(2), nodes, named)
            elif command == "echo":
                output.append(" ".join(words[1:]))
            elif command == "print":
                if len(time) != 1:
                    raise DeckError(f"print after a transient: {line}")
                for name in words[1:]:
                    value = np.ravel(self.vector(name, nodes, named))[0]
                    output.append(f"{name} = {value:.6e}")
            elif command == "wrdata":
                columns = [time] + [np.broadcast_to(self.vector(n, nodes, named), time.shape)
                                    for n in words[2:]]
                table = np.column_stack(columns)
                with open(Path(folder) / words[1], "w") as out:
                    out.write(" ".join(["time", *words[2:]]) + "\n")
                    np.savetxt(out, table, fmt="%.12e")
            else:
                raise DeckError(f"control line not read by the stand-in: {line}")
        return "\n".join(output) + "\n"


class Runner:
    """Takes the place of spice.Runner. Each deck is written to the run folder, counted,
    checked against the level rule and answered from the model above; ngspice is never
    started."""

    def __init__(self, folder, timeout=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.names = []

    def run(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        self.runs += 1
        self.names.append(name)
        parsed = Deck(deck)
        parsed.check_levels()
        return parsed.answer(self.folder)
