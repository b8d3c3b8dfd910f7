"""Bench parts shared by the cells' benches."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design, levels, measure, spice, tech
from .library import load
from .params import CellParams, ParamError

ROOT = Path(__file__).resolve().parents[1]
EN_HIGH = 1.2                  # CMOS high of the tree switches
KIT_VDD = 1.2                  # the kit's digital supply
HI_SUPPLY = 1.05               # soa_hi: VCC + 5 %

# transients of every bench
SLOW_HZ = 1e9                  # delay runs: one input edge every half period
SLOW_PERIODS = 3
PROBE_PERIODS = 12             # fmax probes: the last half is judged
TOGGLE_PERIODS = 16            # ripple and soa at fmax: the last half is judged
STEPS_A_PERIOD = 400
FMAX_STEPS = 6
BRACKET = (0.6, 1.6)           # fmax bracket around the hand estimate
EDGE_S = 20e-12                # source edges, shaped by the driving stages

# EN raised once on a row that has settled off: the deck starts from its DC point with EN low
# and runs on well past the tails' turn-on. Halving the step moves the peak Vce by under
# 0.1 mV.
EN_RAISE_AT = 0.1e-9
EN_RAISE_RUN = 1.0e-9
EN_RAISE_STEP = 1e-12
EN_RAMP_S = 20e-12             # 20-80 % of the ideal edge
EN_KIT_LOAD = 10e-15           # on each kit buffer's output, beside the EN pins it drives
EN_EDGES = ("ideal", "kit")

HBT_MODELS = ("npn13G2",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES_MODELS = ("rppd", "rsil")


class BenchError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: list


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def of(self, models):
        return [d for d in self.devices if d.model in models]


def read_subckt(text: str, name: str) -> Subckt:
    """The devices of one subcircuit of a flat netlist (X calls and M cards)."""
    lines = logical_lines(text)
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = k
            break
    if start is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    ports = lines[start].split()[2:]
    devices = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower().startswith(".ends"):
            return Subckt(name, ports, devices)
        if words[0][0] in "XxMm":
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise BenchError(f"{name}: unreadable device line: {line}")
            devices.append(Device(words[0], plain[-1], plain[:-1]))
    raise BenchError(f".subckt {name} has no .ends")


def logical_lines(text: str) -> list:
    """The lines of a SPICE text, continuation lines joined, each stripped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


@dataclass
class Instance:
    """A subcircuit placed in a deck: its name and the outer net of each port."""
    name: str
    sub: Subckt
    nets: list

    def node(self, inner: str) -> str:
        """The ngspice vector of an inner node, or "0" for ground."""
        if inner in self.sub.ports:
            outer = self.nets[self.sub.ports.index(inner)]
            return "0" if outer == "0" else f"v({outer.lower()})"
        return f"v({self.name.lower()}.{inner.lower()})"

    def hbts(self):
        return [(d.name, *(self.node(n) for n in d.nodes[:3])) for d in self.sub.of(HBT_MODELS)]

    def mos(self):
        return [(d.name, *(self.node(n) for n in d.nodes[:3])) for d in self.sub.of(MOS_MODELS)]

    def vectors(self):
        """Every node vector that the HBT and MOS limits need."""
        found = {v for device in self.hbts() + self.mos() for v in device[1:]}
        found.discard("0")
        return sorted(found)

    def line(self) -> str:
        return f"{self.name} {' '.join(self.nets)} {self.sub.name}"


@dataclass
class Setup:
    """Where and how a bench runs: corner, supply, temperature, models and netlists."""
    corner: str
    vdd: float
    temp: float
    header: str
    netlists: dict
    folder: Path

    def deck(self, title: str, body: str, control: str) -> str:
        cells = "\n".join(self.netlists.values())
        return (f"* {title}\n{self.header}\n{cells}\n{body}\n"
                f".control\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")


def extracted(cell: str) -> Path:
    return ROOT / "build" / "pex" / f"{cell}.spice"


def kit_cells() -> str:
    path = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"the kit's standard-cell netlist {path} is missing")
    return f".include {path}"


def _text(path: Path) -> str:
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def signoff_setup(cell: str, others=("gs_bias",)) -> Setup:
    """The setup signoff gives a bench command: its netlist, header and run folder."""
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_CORNER"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    netlists = {cell: _text(Path(os.environ["SIGNOFF_NETLIST"]))}
    for other in others:
        netlists[other] = _text(extracted(other))
    netlists["kit"] = kit_cells()
    return Setup(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                 temp=float(os.environ["SIGNOFF_TEMP"]),
                 header=_text(Path(os.environ["SIGNOFF_HEADER"])),
                 netlists=netlists, folder=Path(os.environ["SIGNOFF_DIR"]) / "runs")


def local_setup(cell: str, corner: str, folder: Path, vdd=None, temp=None,
                others=("gs_bias",)) -> Setup:
    """The same bench outside signoff, on build/pex, for the datasheets and the tests."""
    vdd = spice.CORNER_VCC[corner] if vdd is None else vdd
    temp = spice.CORNER_TEMP[corner] if temp is None else temp
    header = f"{spice.models(corner)}\n.temp {temp}\n.param vdd={vdd}"
    netlists = {name: _text(extracted(name)) for name in (cell, *others)}
    netlists["kit"] = kit_cells()
    return Setup(corner, vdd, temp, header, netlists, Path(folder))


def cell_params(name: str, library: Path = ROOT / "library.toml"):
    for params in load(library):
        if params.name == name:
            return params
    raise BenchError(f"{name} is not a cell of {library}")


def states(output: str, names) -> dict:
    """Split ngspice's output at the `echo @@ NAME` markers and read each part's prints."""
    parts = re.split(r"^@@ (\S+)\s*$", output, flags=re.M)
    found = {parts[k]: parts[k + 1] for k in range(1, len(parts) - 1, 2)}
    result = {}
    for state, vectors in names.items():
        if state not in found:
            raise BenchError(f"ngspice printed no state {state}")
        result[state] = measure.read_prints(found[state], vectors)
    return result


def value(values: dict, vector: str):
    return 0.0 if vector == "0" else values[vector]


def soa(instance: Instance, values: dict, limits: dict):
    """Worst HBT of an instance: (device, ratio, which)."""
    ratios = {}
    for name, c, b, e in instance.hbts():
        ratios[name] = measure.hbt_ratio(value(values, c), value(values, b), value(values, e),
                                         limits)
    return measure.worst(ratios)


def mos(instance: Instance, values: dict, limit=1.65):
    ratios = {}
    for name, d, g, s in instance.mos():
        ratios[name] = (measure.mos_ratio(value(values, d), value(values, g), value(values, s),
                                          limit), "v")
    return measure.worst(ratios)


def limit_figures(dut, states: dict, dut_fast, fast, hot, limits, raised=(),
                  raised_hi=()) -> dict:
    """soa_ratio, soa_hi_ratio and mos_ratio of a single-pair bench: the worst over the DC
    states one, zero and off (hi_ at VCC + 5 %), the toggling runs at VCC and VCC + 5 % and
    the EN raises, RAISED at VCC and RAISED_HI at VCC + 5 %, each (instance, record)."""
    nominal = [soa(dut, states[s], limits) for s in ("one", "zero", "off")]
    nominal.append(soa(dut_fast, fast, limits))
    nominal += [soa(instance, record, limits) for instance, record in raised]
    high = [soa(dut, states[s], limits) for s in ("hi_one", "hi_zero", "hi_off")]
    high.append(soa(dut_fast, hot, limits))
    high += [soa(instance, record, limits) for instance, record in raised_hi]
    switch = [mos(dut, states[s]) for s in ("one", "off")]
    switch.append(mos(dut_fast, fast))
    switch += [mos(instance, record) for instance, record in [*raised, *raised_hi]]
    return {"soa_ratio": max(r for _, r, _ in nominal),
            "soa_hi_ratio": max(r for _, r, _ in high),
            "mos_ratio": max(r for _, r, _ in switch)}


def hbt_limits() -> dict:
    return measure.hbt_limits(tech.pdk_root() / "libs.tech" / "ngspice" / "models"
                              / "sg13g2_hbt_mod.lib")


def commit_label() -> str:
    """The commit a generated report comes from, and whether the tree holds changes."""
    def git(*args):
        try:
            done = subprocess.run(["git", "--no-optional-locks", *args], cwd=ROOT,
                                  capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"git {args[0]}: {error}") from None
        if done.returncode != 0:
            raise BenchError(f"git {args[0]} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    return commit + (" with uncommitted changes" if git("status", "--porcelain") else "")


def report(figures: dict, out=sys.stdout):
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}", file=out, flush=True)


def run_main(bench, cell: str, others=("gs_bias",)):
    """Entry point of a bench command: figures on stdout, exit 1 on any failure."""
    try:
        setup = signoff_setup(cell, others)
        figures = bench(setup)
    except (BenchError, measure.MeasureError, spice.SpiceError, RuntimeError) as error:
        print(f"{cell} bench: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


# ------------------------------------------------------------------ shared by the benches

def hand_fmax(delay_s: float) -> float:
    """A stage reaches 80 % of its swing in about 2.3 time constants, and its delay is
    0.69 of one, so a half period of 3.3 delays is the hand estimate of the top rate."""
    return 1.0 / (2 * 3.3 * delay_s)


def l1_levels(params, vdd):
    """(low, high) of an L1 signal: a filtered stage's load hangs from VCC - Vf."""
    high = vdd - design.V_FILTER
    return round(high - params.swing, 6), round(high, 6)


def tran(period, periods):
    step = period / STEPS_A_PERIOD
    return f"tran {step:.4g} {periods * period:.4g} 0 {step:.4g}"


def load_top(sub):
    """The net that the loads hang from: the filtered node VCCI, or VCC in a cell without
    a filter."""
    nets = {n for d in sub.devices for n in d.nodes}
    return "VCCI" if "VCCI" in nets else "VCC"


def load_path(sub, start, end):
    """The resistor devices of the series chain from net `start` to net `end`."""
    resistors = sub.of(RES_MODELS)
    chain, net = [], start
    while net != end:
        step = [d for d in resistors if net in d.nodes[:2] and d not in chain]
        if len(step) != 1:
            raise BenchError(f"{sub.name}: no single resistor chain from {start} to {end}")
        chain.append(step[0])
        a, b = step[0].nodes[:2]
        net = b if a == net else a
    return chain


def device_params(text, sub, name):
    """The `key=value` words of device NAME in a netlist's text."""
    for line in logical_lines(text):
        if line.split() and line.split()[0] == name:
            return " ".join(w for w in line.split() if "=" in w)
    raise BenchError(f"{sub.name}: no device {name}")


def load_alone(setup, cell, sub, output, current):
    """Deck lines of one output's load chain alone, fed with CURRENT from node rl_<output>,
    and the vector of that node: RL at the corner is its voltage over CURRENT."""
    top = load_top(sub)
    node = f"rl_{output.lower()}"
    lines = [f"IRL 0 {node} {current}"]
    for device in load_path(sub, output, top):
        a, b, bulk = device.nodes[:3]
        rename = {output: node, top: "0", "VEE": "0"}
        nodes = [rename.get(n, f"rl_{n.lower()}") for n in (a, b, bulk)]
        lines.append(f"XR{device.name} {' '.join(nodes)} {device.model} "
                     f"{device_params(setup.netlists[cell], sub, device.name)}")
    return lines, f"v({node})"


def kit_figures(record, period, after):
    """Ripple, power and worst stage delay of a kit cell's record (ikit, kin, kout)."""
    delays = measure.edge_delays(record["time"], record["kin"], record["kout"], after=after)
    return {"ripple": measure.ripple_pct(record["time"], record["ikit"], period, after),
            "power": KIT_VDD * measure.mean_current(record["time"], record["ikit"], period,
                                                    after),
            "delay": max(delay for _, delay in delays)}


def supply_figures(record, period, after, vdd, suffix="") -> dict:
    """ripple{suffix}_pct and power{suffix}_uw of a record's own supply current icc, over
    whole periods after `after`."""
    return {f"ripple{suffix}_pct": measure.ripple_pct(record["time"], record["icc"], period,
                                                      after),
            f"power{suffix}_uw": 1e6 * vdd * measure.mean_current(record["time"], record["icc"],
                                                                   period, after)}


def kit_chain(period, periods, stages=5, dut=3):
    """A chain of the kit's sg13g2_buf_1 at its own 1.2 V supply, stage `dut` metered."""
    edge = min(EDGE_S, period / 10)
    width = period / 2 - edge
    lines = [f"VDDK vddk 0 {KIT_VDD}", "VDDKD vddkd vddk 0",
             f"VK k0 0 pulse(0 {KIT_VDD} 0 {edge} {edge} {width} {period})"]
    for stage in range(1, stages + 1):
        supply = "vddkd" if stage == dut else "vddk"
        lines.append(f"XK{stage} k{stage} k{stage - 1} {supply} 0 sg13g2_buf_1")
    return "\n".join(lines), tran(period, periods)


def kit_run(setup, runner, period, periods, name, dut=3):
    """Ripple, power and stage delay of the kit's buffer at its own supply pin, judged over the
    last half of the run."""
    body, analysis = kit_chain(period, periods, dut=dut)
    control = "\n".join([analysis, "let ikit = -i(vddkd)",
                         f"let kin = v(k{dut - 1}) - {KIT_VDD / 2}",
                         f"let kout = v(k{dut}) - {KIT_VDD / 2}",
                         f"wrdata {name}.txt ikit kin kout"])
    runner.run(name, setup.deck(f"sg13g2_buf_1 chain {name}", body, control))
    record = measure.read_wrdata(runner.folder / f"{name}.txt", ["ikit", "kin", "kout"])
    return kit_figures(record, period, periods / 2 * period)


def find_fmax(passes, delay_s, scale=1.0):
    """The top rate by FMAX_STEPS bisection probes of PASSES(rate), bracketed around SCALE
    times the hand estimate from DELAY_S (the slowest stage's delay)."""
    if not delay_s > 0:
        raise BenchError(f"a stage delay of {delay_s} s gives no hand estimate of the top rate")
    estimate = scale * hand_fmax(delay_s)
    fmax, _ = measure.bisect_max(passes, BRACKET[0] * estimate, BRACKET[1] * estimate,
                                 FMAX_STEPS)
    return fmax


def window(record, start, end):
    """The samples of a record from START to END."""
    keep = (record["time"] >= start) & (record["time"] <= end)
    if keep.sum() < 2:
        raise BenchError(f"no samples between {start:g} and {end:g} s")
    return {name: values[keep] for name, values in record.items()}


def hbt_current(instance: Instance, device: str, which: str = "ic") -> str:
    """The ngspice vector of one terminal current of an HBT inside a placed cell."""
    return f"@q.{instance.name.lower()}.{device.lower()}.qnpn13g2[{which}]"


def device_by_base(sub, base):
    """The one HBT of a cell whose base is net BASE."""
    found = [d for d in sub.of(HBT_MODELS) if d.nodes[1] == base]
    if len(found) != 1:
        raise BenchError(f"{sub.name}: {len(found)} HBTs with their base on {base}, not one")
    return found[0]


def worst_of(ratios):
    """The greatest of (device, ratio, what) entries, refusing an empty list."""
    if not ratios:
        raise BenchError("no soa or mos ratio was measured")
    return max(ratio for _, ratio, _ in ratios)


# ------------------------------------------------------------------ decks under the level rule

@dataclass
class Fixture:
    """The cells of a bench deck and the nets its sources drive, kept under the level rule.

    cells holds (instance, cell, {pin: net}); sources maps a net to the level of the source
    that drives it (L1, L2 or cmos)."""
    cells: list
    sources: dict

    def check(self, kinds: dict) -> dict:
        """{net: level}, or LevelError for a connection that breaks the level rule."""
        return levels.check(self.cells, kinds, self.sources)

    def lines(self, ports: dict) -> list:
        """One X line a cell, with its pins in the order of PORTS[cell]."""
        out = []
        for instance, cell, pins in self.cells:
            if cell not in ports:
                raise BenchError(f"{instance}: no port order of {cell}")
            missing = [p for p in ports[cell] if p not in pins]
            if missing:
                raise BenchError(f"{instance} ({cell}): pin {missing[0]} is not connected")
            out.append(f"{instance} {' '.join(pins[p] for p in ports[cell])} {cell}")
        return out


def kinds_of(names) -> dict:
    """{cell: {pin: kind}} of the named cells, from their circuits."""
    return levels.cell_kinds([cell_params(name) for name in names])


def ports_of(setup, names) -> dict:
    """{cell: [port]} of the named cells, as their netlists declare them."""
    return {name: read_subckt(setup.netlists[name], name).ports for name in names}


def drive(fixture, name, source, pins, level, en="en", stages=2, buffer="gs_buf_1",
          follower="gs_ef_1"):
    """Drive a cell's input pair PINS from an L1 source pair on nets SOURCE through STAGES
    gs_buf stages, and through a gs_ef after them for an L2 pin."""
    nets = [source] + [(f"{name}{k}_p", f"{name}{k}_n") for k in range(1, stages + 1)]
    if level == "L2":
        nets.append((f"{name}f_p", f"{name}f_n"))
    nets[-1] = pins
    fixture.sources[source[0]] = fixture.sources[source[1]] = "L1"
    for k in range(1, len(nets)):
        cell = follower if level == "L2" and k == len(nets) - 1 else buffer
        (a_p, a_n), (y_p, y_n) = nets[k - 1], nets[k]
        fixture.cells.append((f"X{name.upper()}{k}", cell,
                              {"A_P": a_p, "A_N": a_n, "Y_P": y_p, "Y_N": y_n, "EN": en,
                               "VB": "vb", "VCC": "vcc", "VEE": "0"}))


def pwl(initial, changes, low, high, edge=EDGE_S):
    """A PWL wave that starts at bit INITIAL and ramps in EDGE to each (time, bit) of
    CHANGES, at the levels LOW and HIGH."""
    value = {0: low, 1: high}
    points = [(0.0, value[initial])]
    bit = initial
    for time, new in sorted(changes):
        if time < points[-1][0] + edge or new not in value:
            raise BenchError(f"pwl: change to {new!r} at {time:g} s overlaps the one before")
        if new != bit:
            points += [(time, value[bit]), (time + edge, value[new])]
            bit = new
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pair_sources(name, nets, wave_p, wave_n):
    """The two voltage sources of a differential source pair."""
    return [f"V{name.upper()}P {nets[0]} 0 {wave_p}", f"V{name.upper()}N {nets[1]} 0 {wave_n}"]


def check_states(values, expected, out_p, out_n, least):
    """Refuse a state whose output pair reads against its expected bit, or sits within LEAST
    of balance (a latch stuck at its metastable point reads neither)."""
    for state, bit in expected.items():
        difference = values[state][out_p] - values[state][out_n]
        if abs(difference) < least:
            raise BenchError(f"state {state}: the output pair is {difference:.4g} V apart, "
                             f"less than {least:g} V")
        reads = int(difference > 0)
        if reads != bit:
            raise BenchError(f"state {state}: the output reads {reads}, {bit} was expected")


def placed(fixture, instance, sub) -> Instance:
    """The probe view of one cell placed in a fixture."""
    for name, cell, pins in fixture.cells:
        if name == instance:
            return Instance(name, sub, [pins[port] for port in sub.ports])
    raise BenchError(f"no instance {instance} in the fixture")


def supply_lines(vdd, dut_en=EN_HIGH, en_edge=None):
    """The rails of a bench deck: the cell under test takes VCC through VCCD, VEE through
    VEED and EN from en_dut; every other cell takes en. With EN_EDGE, en and en_dut both
    rise once from low (en_raise_lines)."""
    enable = (en_raise_lines(en_edge) if en_edge is not None
              else [f"VEN en 0 {EN_HIGH}", f"VEND en_dut 0 {dut_en}"])
    return [f"VCC vcc 0 {vdd}", *enable, "VCCD vccd vcc 0", "VEED veed 0 0",
            "XBIAS vb vcc 0 gs_bias"]


def en_raise_lines(edge, nets=("en", "en_dut")):
    """Sources that hold every net of NETS low and raise them together at EN_RAISE_AT: an
    ideal ramp of EN_RAMP_S (20-80 %), or for edge "kit" one sg13g2_buf_1 a net at the kit's
    1.2 V, driven by that ramp and loaded by EN_KIT_LOAD besides the EN pins."""
    ramp = EN_RAMP_S / 0.6
    wave = f"pwl(0 0 {EN_RAISE_AT:.6g} 0 {EN_RAISE_AT + ramp:.6g} {EN_HIGH})"
    if edge == "ideal":
        return [f"V{net.upper()} {net} 0 {wave}" for net in nets]
    if edge != "kit":
        raise BenchError(f"no EN edge {edge!r}: {' or '.join(EN_EDGES)}")
    lines = [f"VDDK vddk 0 {KIT_VDD}", f"VENK enk 0 {wave}"]
    for net in nets:
        lines += [f"XK{net.upper()} {net} enk vddk 0 sg13g2_buf_1",
                  f"CK{net.upper()} {net} 0 {EN_KIT_LOAD:g}"]
    return lines


def en_raise_analysis():
    stop = EN_RAISE_AT + EN_RAISE_RUN
    return f"tran {EN_RAISE_STEP:.4g} {stop:.4g} 0 {EN_RAISE_STEP:.4g}"


def pulse_pair(low, high, period, delay=0.0, edge=EDGE_S):
    """The P and N waves of a differential square wave of PERIOD that rises at DELAY."""
    edge = min(edge, period / 10)
    width = period / 2 - edge
    return (f"pulse({low} {high} {delay:.6g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})",
            f"pulse({high} {low} {delay:.6g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})")


def dc_pair(bit, low, high):
    """The P and N values of a differential DC source at BIT."""
    return (high, low) if bit else (low, high)


def state_steps(states, sources, printed, low, high, tag=""):
    """Control lines that set each state's source pairs, run op and print under its marker.

    states: {state: {input: bit}}; sources: {input: name of its source pair}."""
    steps = []
    for state, bits in states.items():
        for name, bit in bits.items():
            value_p, value_n = dc_pair(bit, low, high)
            steps += [f"alter V{sources[name].upper()}P dc={value_p}",
                      f"alter V{sources[name].upper()}N dc={value_n}"]
        steps += ["op", f"echo @@ {tag}{state}", f"print {printed}"]
    return steps


def read_state_bits(control, sources, low, high):
    """{state: {input: bit}} read back from the control lines that state_steps wrote; a pair
    whose two sources do not sit at opposite levels is refused."""
    sides = {}
    for name, source in sources.items():
        sides[f"V{source.upper()}P"] = (name, 0)
        sides[f"V{source.upper()}N"] = (name, 1)
    found, current = {}, {}
    for line in control.splitlines():
        words = line.split()
        if words[:1] == ["alter"] and len(words) == 3 and words[1] in sides:
            level = float(words[2].split("=")[1])
            if level not in (low, high):
                raise BenchError(f"{line}: {level} is neither {low} nor {high}")
            name, side = sides[words[1]]
            current.setdefault(name, [None, None])[side] = level
        elif words[:2] == ["echo", "@@"]:
            bits = {}
            for name, (level_p, level_n) in current.items():
                if {level_p, level_n} != {low, high}:
                    raise BenchError(f"state {words[2]}: pair {name} sits at {level_p} and "
                                     f"{level_n}")
                bits[name] = int(level_p == high)
            found[words[2]] = bits
    return found
