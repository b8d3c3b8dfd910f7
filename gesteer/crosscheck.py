"""Second opinions on the bench figures."""
import argparse
import importlib.util
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, cdl, circuits, design, measure, spice, tech

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_OUT = "reports/checks.md"
DEFAULT_WORK = "build/crosscheck"
CORNER = "tt"
CELL = "gs_buf_1"
BIAS = "gs_bias"
FOLLOWER = "gs_ef_1"
BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
KELVIN = 273.15
MOS_LIMIT = 1.65

# a figure read again from the bench's run folder must match the reported one this closely
SAME = 1e-6

# agreement bands, bench over second opinion
# The delay's band is 30 % because CL is taken at the crossing, while the junction and
# diffusion capacitances change over the swing, and because a chain's input edge is not a step.
BAND_SWING = 0.05
BAND_ITAIL = 0.10
BAND_DELAY = 0.30
BAND_FMAX = 0.25
BAND_RING = 0.25
BAND_RIPPLE = 0.35
BAND_LOAD_RIPPLE = 0.35
BAND_OFF = 0.20
BAND_SOA = 0.10
BAND_MOS = 0.02
BAND_KIT_RIPPLE = 0.35
BAND_KIT_DELAY = 0.25
BAND_KIT_POWER = 0.20
BAND_POWER = 0.05
BAND_VB = 0.05
BAND_LEVEL = 0.05

# ring of five: run length and time step by count of the hand period
RING_STAGES = 5
RING_PERIODS = 40
RING_STEPS_A_PERIOD = 200
RING_MIN_CYCLES = 10

KIT_STEPS_A_PERIOD = 400      # kit buffer pair, as the bench's chain
AC_HZ = 1e9                    # device capacitances
TRANSITION = (0.1, 0.9)        # edge times between these fractions of a swing

# The rerun of the bench's chain with a 0 V source in the loads' branch must give the
# bench's ripple_pct at the VCC pin this closely, so that it is the bench's circuit.
PROBE_MATCH = 0.01


class CrossCheckError(RuntimeError):
    pass


# ------------------------------------------------------------------ comparison

@dataclass(frozen=True)
class Band:
    low: float
    high: float
    text: str


def within(fraction: float) -> Band:
    return Band(1 - fraction, 1 + fraction, f"within {100 * fraction:g} %")


def compare(bench_value, second, band: Band):
    """(bench / second, passed). Anything not a finite number, or a second opinion of
    zero, gives (nan, False)."""
    for value in (bench_value, second):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
            return math.nan, False
        if not math.isfinite(value):
            return math.nan, False
    if second == 0:
        return math.nan, False
    ratio = float(bench_value) / float(second)
    return ratio, bool(band.low <= ratio <= band.high)


@dataclass
class Row:
    figure: str
    cell: str
    bench: float
    second: float
    unit: str
    how: str
    band: Band
    error: str = ""

    @property
    def ratio(self):
        return compare(self.bench, self.second, self.band)[0]

    @property
    def passed(self):
        return not self.error and compare(self.bench, self.second, self.band)[1]


def failed_row(figure: str, cell: str, band: Band, error) -> Row:
    return Row(figure, cell, math.nan, math.nan, "", "", band, error=str(error))


def figure(figures: dict, name: str) -> float:
    """One bench figure, which must be there and be a finite number."""
    if name not in figures:
        raise CrossCheckError(f"the bench reported no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value):
        raise CrossCheckError(f"the bench's {name} is {value!r}, not a finite number")
    return float(value)


# ------------------------------------------------------------------ netlists

SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
      "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[afpnumkgt])?",
                          re.I)


def spice_number(text: str, where: str) -> float:
    """A SPICE value (0.176f, 5e-07, 2.2k) as a float; anything else raises."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise CrossCheckError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SI[match.group(2).lower()] if match.group(2) \
        else float(match.group(1))
    if not math.isfinite(value):
        raise CrossCheckError(f"{where}: {text!r} is not finite")
    return value


def subckt_lines(text: str, cell: str) -> list:
    """The lines of one .subckt, continuations joined, without its .subckt and .ends lines."""
    lines = bench.logical_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and line.split()[1:2] == [cell]), None)
    if start is None:
        raise CrossCheckError(f"no .subckt {cell} in the netlist")
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return [line for line in lines[start + 1:end] if line and not line.startswith("*")]
    raise CrossCheckError(f".subckt {cell} has no .ends")


def wiring_capacitance(text: str, cell: str, nets) -> tuple:
    """(farads, [(name, net, net, farads)]) of the capacitors of CELL that touch NETS,
    each counted once as if to ground; one between two of NETS moves with both ends and
    is left out."""
    nets = {nets} if isinstance(nets, str) else set(nets)
    total, used = 0.0, []
    for line in subckt_lines(text, cell):
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4 or any("=" not in word for word in words[4:]):
            raise CrossCheckError(f"{cell}: unreadable capacitor line: {line}")
        name, a, b, value = words[:4]
        farads = spice_number(value, f"{cell} {name}")
        if farads < 0:
            raise CrossCheckError(f"{cell} {name}: negative capacitance {value}")
        touching = (a in nets) + (b in nets)
        if touching == 1:
            total += farads
            used.append((name, a, b, farads))
    if not used:
        raise CrossCheckError(f"{cell}: no capacitor touches {', '.join(sorted(nets))}")
    return total, used


@dataclass
class Part:
    name: str
    nodes: list
    model: str
    params: dict
    line: str


def parts(text: str, cell: str) -> dict:
    """The X devices of CELL by name, with their nodes, model and parameters."""
    found = {}
    for line in subckt_lines(text, cell):
        if line[0] not in "Xx":
            continue
        words = line.split()
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise CrossCheckError(f"{cell}: unreadable device line: {line}")
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        found[words[0]] = Part(words[0], plain[:-1], plain[-1], params, line)
    return found


def corner_section(library: str, section: str) -> str:
    """The text of one `.lib SECTION` of a kit corner file."""
    folder = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    text = (folder / library).read_text(encoding="latin-1")
    body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not body:
        raise CrossCheckError(f"{library} has no section {section}")
    return body.group(1)


def kit_resistor(corner: str, model: str = "rppd") -> tuple:
    """(sheet ohm/sq, head ohm um) of a kit resistor at a corner, from the kit's model files."""
    folder = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    section = spice.SECTIONS[corner]["res"]
    sheet = re.search(rf"rsh_{model}\s*=\s*(\S+)", corner_section("cornerRES.lib", section))
    if not sheet:
        raise CrossCheckError(f"cornerRES.lib {section} gives no rsh_{model}")
    mod_text = (folder / "resistors_mod.lib").read_text(encoding="latin-1")
    sub = re.search(rf"^\.subckt\s+{model}\s(.*?)^\.ends", mod_text, re.M | re.S | re.I)
    head = re.search(r"rzspec\s*=\s*(\S+)", sub.group(1)) if sub else None
    if not head:
        raise CrossCheckError(f"resistors_mod.lib {model} gives no rzspec")
    return (spice_number(sheet.group(1), f"rsh_{model}"),
            spice_number(head.group(1), f"{model} rzspec") * 1e6)


def drawn_size(part: Part) -> tuple:
    """(w, l) of one drawn device in um."""
    try:
        w = spice_number(part.params["w"], part.name) * 1e6
        l = spice_number(part.params["l"], part.name) * 1e6
    except KeyError:
        raise CrossCheckError(f"{part.name}: no w or l") from None
    if not (w > 0 and l > 0):
        raise CrossCheckError(f"{part.name}: w {w} um, l {l} um")
    return w, l


def drawn_resistance(part: Part, sheet: float, head: float) -> float:
    """Rsh l / w + 2 head / w of one drawn segment."""
    w, l = drawn_size(part)
    return sheet * l / w + 2 * head / w


def kit_mim(corner: str) -> tuple:
    """(area F/um2, perimeter F/um) of cap_cmim at a corner, from the kit's model files."""
    folder = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    section = spice.SECTIONS[corner]["cap"]
    area = re.search(r"cap_carea\s*=\s*(?:(\S+?)\*)?(\S+)",
                     corner_section("cornerCAP.lib", section))
    if not area:
        raise CrossCheckError(f"cornerCAP.lib {section} gives no cap_carea")
    factor = spice_number(area.group(1), "cap_carea factor") if area.group(1) else 1.0
    mod_text = (folder / "capacitors_mod.lib").read_text(encoding="latin-1")
    model = re.search(r"^\.model\s+cmim_core\s.*?CJSW\s*=\s*([^\s)]+)", mod_text, re.M | re.I)
    if not model:
        raise CrossCheckError("capacitors_mod.lib gives no CJSW of cmim_core")
    # The model scales w and l to um, so CJ and CJSW are per um2 and per um.
    return (factor * spice_number(area.group(2), "cap_carea"),
            spice_number(model.group(1), "cmim_core CJSW"))


def drawn_capacitance(part: Part, area: float, perimeter: float) -> float:
    """area w l + perimeter 2 (w + l) of one drawn MIM."""
    w, l = drawn_size(part)
    return area * w * l + perimeter * 2 * (w + l)


def filter_parts(found: dict, inner: str = "VCCI", supply: str = "VCC") -> tuple:
    """(Rf, [Cf]): the one resistor from SUPPLY to INNER and the cap_cmim on INNER, one or
    several in parallel."""
    rf = [p for p in found.values() if p.model in bench.RES_MODELS
          and set(p.nodes[:2]) == {inner, supply}]
    cf = [p for p in found.values() if p.model == "cap_cmim" and inner in p.nodes[:2]]
    if len(rf) != 1 or not cf:
        raise CrossCheckError(f"the cell has {len(rf)} filter resistors from {supply} to "
                              f"{inner} and {len(cf)} cap_cmim on {inner}, not one and at "
                              f"least one")
    return rf[0], cf


def chain(found: dict, start: str, end: str, models=bench.RES_MODELS) -> list:
    """The resistors in series from net START to net END."""
    resistors = [p for p in found.values() if p.model in models]
    path, net = [], start
    while net != end:
        step = [p for p in resistors if net in p.nodes[:2] and p not in path]
        if len(step) != 1:
            raise CrossCheckError(f"no single resistor chain from {start} to {end}")
        path.append(step[0])
        a, b = step[0].nodes[:2]
        net = b if a == net else a
    return path


def chain_resistance(found, start, end, sheet, head) -> tuple:
    path = chain(found, start, end)
    return sum(drawn_resistance(p, sheet, head) for p in path), path


# ------------------------------------------------------------------ run folder records

def dc_states(output: str) -> dict:
    """{state: {vector: value}} of every `@@ STATE` block of the bench's dc output."""
    parts_ = re.split(r"^@@ (\S+)\s*$", output, flags=re.M)
    if len(parts_) < 3:
        raise CrossCheckError("the dc output holds no @@ state blocks")
    states = {}
    for k in range(1, len(parts_) - 1, 2):
        values = {}
        for line in parts_[k + 1].splitlines():
            match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
            if match:
                values[match.group(1).lower()] = measure._number(match.group(2),
                                                                 f"{parts_[k]} {match.group(1)}")
        if not values:
            raise CrossCheckError(f"the dc output's state {parts_[k]} prints nothing")
        states[parts_[k]] = values
    return states


def worst_hbt(instance, states: dict, names, limits) -> tuple:
    """(state, device, ratio, what) of the greatest HBT ratio over the named dc states."""
    found = []
    for state in names:
        if state not in states:
            raise CrossCheckError(f"the dc output has no state {state}")
        values = states[state]
        for name, c, b, e in instance.hbts():
            try:
                volts = [0.0 if v == "0" else values[v] for v in (c, b, e)]
            except KeyError as missing:
                raise CrossCheckError(f"the dc output's {state} prints no {missing}") from None
            ratio, what = measure.hbt_ratio(*volts, limits)
            found.append((state, name, ratio, what))
    return max(found, key=lambda item: item[2])


def edges(t, v, low, high, after, least=2) -> tuple:
    """([fall times], [rise times]) of V between 10 % and 90 % of LOW..HIGH after AFTER,
    at least LEAST of each."""
    t, v = measure._waveforms("edges", t, v)
    lower = low + TRANSITION[0] * (high - low)
    upper = low + TRANSITION[1] * (high - low)
    below = [(x, s) for x, s in measure.crossings(t, v, lower) if x >= after]
    above = [(x, s) for x, s in measure.crossings(t, v, upper) if x >= after]

    def spans(starts, ends, sense):
        out = []
        for x, s in starts:
            if s == sense:
                end = next((y for y, s2 in ends if s2 == sense and y > x), None)
                if end is not None:
                    out.append(end - x)
        return out

    falls, rises = spans(above, below, -1), spans(below, above, 1)
    if len(falls) < least or len(rises) < least:
        raise CrossCheckError(f"{len(falls)} falls and {len(rises)} rises between "
                              f"{lower:.4g} and {upper:.4g} V after {after:g} s, at least "
                              f"{least} of each are needed")
    return falls, rises


def transition_time(t, v, low, high, after) -> float:
    """The mean 10-90 % time of V's edges between LOW and HIGH after AFTER."""
    falls, rises = edges(t, v, low, high, after, least=1)
    return float(np.mean(falls + rises))


def dip_times(t, v, after) -> tuple:
    """(depth, mean 90-10 % fall time, mean 10-90 % rise time) of a node's dips after AFTER."""
    t, v = measure._waveforms("dip_times", t, v)
    window = v[t >= after]
    if len(window) < 2 or not window.max() > window.min():
        raise CrossCheckError(f"the node does not move after {after:g} s")
    low, high = float(window.min()), float(window.max())
    falls, rises = edges(t, v, low, high, after)
    return high - low, float(np.mean(falls)), float(np.mean(rises))


# ------------------------------------------------------------------ hand models

def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def vbe_at(current: float, vbe_ref: float, i_ref: float, vt: float) -> float:
    """Vbe at CURRENT from Vbe at I_REF, one ideal junction."""
    if not (current > 0 and i_ref > 0):
        raise CrossCheckError(f"Vbe at {current:g} A: the current must be positive")
    return vbe_ref + vt * math.log(current / i_ref)


def bias_point(vcc, rref, re_ref, vbe_ref, i_ref, vt, steps=20) -> tuple:
    """(VB, Iref) of the reference: Iref = (VCC - VB)/Rref, VB = Vbe(Iref) + Iref Re_ref,
    by a fixed count of substitutions."""
    vb = vbe_ref
    for _ in range(steps):
        iref = (vcc - vb) / rref
        vb = vbe_at(iref, vbe_ref, i_ref, vt) + iref * re_ref
    return vb, (vcc - vb) / rref


def rc_delay(rl: float, cl: float) -> float:
    return 0.69 * rl * cl


def pulse_pair_pp(charge, fall, rise, half_period, tau) -> float:
    """Peak-to-peak of the load current when a charge leaves over FALL and returns over
    RISE once every HALF_PERIOD, seen through a first-order load of time constant TAU
    (periodic steady state)."""
    if not (charge > 0 and fall > 0 and rise > 0 and tau > 0):
        raise CrossCheckError("pulse_pair_pp: charge, times and tau must be positive")
    rest = half_period - fall - rise
    if rest < 0:
        raise CrossCheckError(f"pulse_pair_pp: fall {fall:.3g} s and rise {rise:.3g} s "
                              f"exceed the half period {half_period:.3g} s")
    segments = [(-charge / fall, fall), (charge / rise, rise), (0.0, rest)]

    # find the value that repeats each half period
    gain, offset = 1.0, 0.0
    for current, duration in segments:
        decay = math.exp(-duration / tau)
        gain, offset = gain * decay, offset * decay + current * (1 - decay)
    level = offset / (1 - gain)
    levels = [level]
    for current, duration in segments:
        level = current + (level - current) * math.exp(-duration / tau)
        levels.append(level)
    return max(levels) - min(levels)


# ------------------------------------------------------------------ second simulations

def npn_call(name: str, nodes: str, part: Part) -> str:
    keep = " ".join(f"{k}={v}" for k, v in part.params.items() if k in ("nx", "le", "we"))
    return f"X{name} {nodes} {part.model} {keep}"


def res_call(name: str, nodes: str, part: Part) -> str:
    keep = " ".join(f"{k}={v}" for k, v in part.params.items() if k in ("w", "l", "ps", "b", "m"))
    return f"X{name} {nodes} {part.model} {keep}"


CAP_NAMES = ("c_out", "c_in", "c_emitter", "c_tail", "c_diode", "c_load")


def capacitance_deck(header: str, found: dict, hand: dict) -> str:
    """AC at AC_HZ: each device biased by hand, one terminal driven, the others held; the
    imaginary part of the driving source's current over omega is the capacitance."""
    qr, qt, qd = found["XQR"], found["XQT"], found["XQD"]
    load = chain(found, "Y_P", hand["top"])[0]
    cross, ce, tc, half = hand["v_cross"], hand["v_ce"], hand["v_tc"], hand["itail"] / 2
    lines = [
        "* output transistor at the crossing: collector driven",
        f"VC1 c1 0 dc {cross} ac 1", f"VB1 b1 0 {cross}", f"IE1 e1 0 {half}", "CE1 e1 0 1",
        npn_call("Q1", "c1 b1 e1 0", qr),
        "* input transistor of the next stage at the crossing: base driven",
        f"VB2 b2 0 dc {cross} ac 1", f"VC2 c2 0 {cross}", f"IE2 e2 0 {half}", "CE2 e2 0 1",
        npn_call("Q2", "c2 b2 e2 0", qr),
        "* pair transistor at the crossing: emitter driven through a large capacitor",
        f"VB3 b3 0 {cross}", f"VC3 c3 0 {cross}", f"IE3 e3 0 {half}",
        "VE3 x3 0 dc 0 ac 1", "CE3 x3 e3 1",
        npn_call("Q3", "c3 b3 e3 0", qr),
        "* tail transistor: collector driven",
        f"VC4 c4 0 dc {tc} ac 1", f"VB4 b4 0 {hand['vb']}", f"IE4 e4 0 {hand['itail']}",
        "CE4 e4 0 1",
        npn_call("Q4", "c4 b4 e4 0", qt),
        "* diode transistor: every terminal driven, the substrate held",
        f"VC5 c5 0 dc {ce} ac 1", f"IE5 e5 0 {hand['itail']}", "VE5 x5 0 dc 0 ac 1",
        "CE5 x5 e5 1",
        npn_call("Q5", "c5 c5 e5 0", qd),
        "* load resistor: output end driven",
        f"VR6 r6 0 dc {cross} ac 1", f"VS6 s6 0 {hand['v_top']}",
        res_call("R6", "r6 s6 0", load),
    ]
    control = [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let omega = 2 * pi * {AC_HZ:g}",
               "let c_out = -imag(i(vc1)) / omega", "let c_in = -imag(i(vb2)) / omega",
               "let c_emitter = -imag(i(ve3)) / omega", "let c_tail = -imag(i(vc4)) / omega",
               "let c_diode = -imag(i(vc5) + i(ve5)) / omega",
               "let c_load = -imag(i(vr6)) / omega", f"print {' '.join(CAP_NAMES)}"]
    return (f"* device capacitances at the hand bias\n{header}\n" + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def device_capacitances(runner, header, found, hand) -> dict:
    output = runner.run("capacitance", capacitance_deck(header, found, hand))
    values = measure.read_prints(output, CAP_NAMES)
    for name, value in values.items():
        if not 0 < value < 1e-12:
            raise CrossCheckError(f"{name} = {value:g} F is not a device capacitance")
    return values


def off_deck(header: str, found: dict, hand: dict) -> str:
    """The tail alone with EN low: QT, RE and the switch, the collector held by hand."""
    qt, re_, mn = found["XQT"], found["XRE"], found["XMMN"]
    switch = " ".join(f"{k}={v}" for k, v in mn.params.items())
    body = [f"VTC tc 0 {hand['v_tc_off']}", f"VB vb 0 {hand['vb']}", "VEN en 0 0",
            "VEE vee 0 0",
            npn_call("QT", "tc vb re vee", qt),
            res_call("RE", "re sw vee", re_),
            f"XMN vee en sw vee {mn.model} {switch}"]
    return (f"* tail alone with EN low\n{header}\n" + "\n".join(body)
            + "\n.control\nop\nprint i(vee) v(sw)\n.endc\n.end\n")


def follower_deck(header: str, part: Part, vcc: float, base: float, current: float) -> str:
    """One follower npn13G2 alone: collector at VCC, base held, `current` out of its emitter."""
    body = [f"VCC c 0 {vcc}", f"VB b 0 {base}", f"IE e 0 {current}",
            npn_call("QF", "c b e 0", part)]
    return (f"* lone follower at {current * 1e6:g} uA\n{header}\n" + "\n".join(body)
            + "\n.control\nop\nprint v(e)\n.endc\n.end\n")


def follower_vbe(runner, header, part, vcc, base, current) -> float:
    output = runner.run("follower", follower_deck(header, part, vcc, base, current))
    vbe = base - measure.read_prints(output, ["v(e)"])["v(e)"]
    if not 0.5 < vbe < 1.0:
        raise CrossCheckError(f"the lone follower's Vbe of {vbe:g} V is not a junction's")
    return vbe


def level_rows(figures, vf, swing, vbe, current) -> list:
    """gs_ef_1's L2 levels, as VCC minus the level, against Vf + Vbe and Vf + swing + Vbe."""
    how = (f"Vf {vf * 1e3:g} mV + {{}}Vbe {vbe:.4f} V of one follower npn13G2 alone at "
           f"{current * 1e6:g} uA with its base at the L1 high (second simulation)")
    return [Row("high_v", FOLLOWER, figure(figures, "high_v"), vf + vbe, "V",
                how.format(""), within(BAND_LEVEL)),
            Row("low_v", FOLLOWER, figure(figures, "low_v"), vf + swing + vbe, "V",
                how.format(f"swing {swing:g} V + "), within(BAND_LEVEL))]


def off_current(runner, header, found, hand) -> float:
    output = runner.run("tail_off", off_deck(header, found, hand))
    return abs(measure.read_prints(output, ["i(vee)"])["i(vee)"])


def ring_body(swing: float, vdd: float, stages=RING_STAGES) -> str:
    lines = [f"VCC vcc 0 {vdd}", f"VEN en 0 {bench.EN_HIGH}", f"XBIAS vb vcc 0 {BIAS}"]
    for stage in range(1, stages + 1):
        out = f"n{stage}_p n{stage}_n" if stage < stages else "n0_n n0_p"
        lines.append(f"X{stage} n{stage - 1}_p n{stage - 1}_n {out} en vb vcc 0 {CELL}")
    high = vdd - design.V_FILTER
    lines.append(f".ic v(n0_p)={high:.6g} v(n0_n)={high - swing:.6g}")
    return "\n".join(lines)


def ring_frequency(runner, setup, swing, delay) -> float:
    """Oscillation of a ring of five extracted cells with one crossed connection."""
    period = 2 * RING_STAGES * delay
    step = period / RING_STEPS_A_PERIOD
    stop = RING_PERIODS * period
    control = "\n".join([f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                         "let vring = v(n0_p) - v(n0_n)", "wrdata ring.txt vring"])
    runner.run("ring", setup.deck(f"{CELL} ring of {RING_STAGES}",
                                  ring_body(swing, setup.vdd), control))
    record = measure.read_wrdata(runner.folder / "ring.txt", ["vring"])
    return frequency(record["time"], record["vring"], stop / 2, swing)


def frequency(t, v, after, swing) -> float:
    """Rising zero crossings after AFTER, counted, over the time they span; the signal must
    reach half of SWING either way."""
    t, v = measure._waveforms("frequency", t, v)
    late = v[t >= after]
    if len(late) < 2 or late.max() < swing / 2 or late.min() > -swing / 2:
        raise CrossCheckError(f"the ring does not swing +-{swing / 2:.3g} V after {after:g} s")
    rising = [x for x, s in measure.crossings(t, v) if s > 0 and x >= after]
    if len(rising) < RING_MIN_CYCLES + 1:
        raise CrossCheckError(f"{len(rising)} rising crossings after {after:g} s, "
                              f"{RING_MIN_CYCLES + 1} are needed")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def schematic_cell(cdl_text: str, cell: str, rf_name: str, rf_ohm: float,
                   cf_farads: dict) -> str:
    """The cell's CDL for ngspice, its filter resistor and capacitors (name -> F) replaced by
    an ideal resistor and capacitors of the given values."""
    out, replaced, inside = [], set(), False
    for line in spice.as_subcircuit_calls(cdl_text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1:2] == [cell]
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and (words[0] == rf_name or words[0] in cf_farads):
            if len(words) < 3 or words[0] in replaced:
                raise CrossCheckError(f"{cell}: unreadable or repeated {words[0]} in the CDL")
            value = f"{rf_ohm:.6g}" if words[0] == rf_name else f"{cf_farads[words[0]]:.6g}"
            line = f"{'R' if words[0] == rf_name else 'C'}{words[0]} {words[1]} {words[2]} {value}"
            replaced.add(words[0])
        out.append(line)
    missing = {rf_name, *cf_farads} - replaced
    if missing:
        raise CrossCheckError(f"the CDL of {cell} has no {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def probe_cell(text: str, cell: str, loads, inner: str = "VCCI") -> str:
    """A copy of CELL, named CELL_probe, whose loads LOADS reach INNER through a 0 V source
    VLOADS, so that the loads' current can be read."""
    lines = subckt_lines(text, cell)
    head = next(line for line in text.splitlines()
                if line.split()[:2] and line.split()[0].lower() == ".subckt"
                and line.split()[1] == cell)
    names = {part.name for part in loads}
    moved, body = set(), []
    for line in lines:
        words = line.split()
        if words[0] in names:
            if inner not in words[1:3]:
                raise CrossCheckError(f"{cell}: load {words[0]} does not end on {inner}")
            words[1:3] = [f"{inner}_LOADS" if n == inner else n for n in words[1:3]]
            moved.add(words[0])
        body.append(" ".join(words))
    if moved != names:
        raise CrossCheckError(f"{cell}: no device {', '.join(sorted(names - moved))}")
    words = head.split()
    return "\n".join([" ".join([words[0], f"{cell}_probe", *words[2:]]),
                      f"VLOADS {inner} {inner}_LOADS 0", *body, f".ends {cell}_probe"]) + "\n"


def kit_pair(runner, setup, period, periods, edge, name) -> dict:
    """One sg13g2_buf_1 driven by an ideal source and loaded by a second one."""
    width = period / 2 - edge
    body = "\n".join([f"VDDD vddd 0 {bench.KIT_VDD}", f"VDDL vddl 0 {bench.KIT_VDD}",
                      f"VK k0 0 pulse(0 {bench.KIT_VDD} 0 {edge} {edge} {width} {period})",
                      "XK1 k1 k0 vddd 0 sg13g2_buf_1", "XK2 k2 k1 vddl 0 sg13g2_buf_1"])
    step = period / KIT_STEPS_A_PERIOD
    control = "\n".join([f"tran {step:.4g} {periods * period:.4g} 0 {step:.4g}",
                         "let ikit = -i(vddd)", f"let kin = v(k0) - {bench.KIT_VDD / 2}",
                         f"let kout = v(k1) - {bench.KIT_VDD / 2}",
                         f"wrdata {name}.txt ikit kin kout"])
    runner.run(name, setup.deck(f"sg13g2_buf_1 pair {name}", body, control))
    record = measure.read_wrdata(runner.folder / f"{name}.txt", ["ikit", "kin", "kout"])
    return bench.kit_figures(record, period, periods / 2 * period)


# ------------------------------------------------------------------ rows

def _f(value, digits=4) -> str:
    return f"{value:.{digits}g}"


def swing_rows(figures, params, rl, itail, rl_how) -> list:
    swing = params.swing * (1 + figure(figures, "swing_err_pct") / 100)
    ir = swing / (1 + figure(figures, "swing_ir_err_pct") / 100)
    hand = itail * rl
    how = f"Itail x RL = {_f(itail * 1e6)} uA x {rl_how}"
    return [
        Row("swing_err_pct", CELL, swing * 1e3, hand * 1e3, "mV",
            f"bench swing {params.swing:g} V x (1 + swing_err_pct/100) against {how}",
            within(BAND_SWING)),
        Row("swing_ir_err_pct", CELL, ir * 1e3, hand * 1e3, "mV",
            "bench Itail x RL = swing / (1 + swing_ir_err_pct/100) against " + how,
            within(BAND_SWING)),
    ]


def bias_rows(figures_buf, figures_bias, vcc, vb, rref, re_ref, re_tail, itail, v_switch,
              rref_how) -> list:
    iref = (vcc - vb) / rref
    r_switch = v_switch / itail
    tail = iref * re_ref / (re_tail + r_switch)
    iref_bench = design.IREF * (1 + figure(figures_bias, "itail_err_pct") / 100)
    tail_bench = itail * (1 + figure(figures_buf, "itail_err_pct") / 100)
    return [
        Row("itail_err_pct (Iref)", BIAS, iref_bench * 1e6, iref * 1e6, "uA",
            f"(VCC - VB) / Rref = ({vcc:g} - {vb:.4g}) V / {rref_how}, with VB = Vbe + V(Re) + "
            "V(switch) from gesteer.design", within(BAND_ITAIL)),
        Row("itail_err_pct", CELL, tail_bench * 1e6, tail * 1e6, "uA",
            f"Iref x Re_ref / (RE + V(switch)/Itail) = {_f(iref * 1e6)} uA x "
            f"{re_ref:.0f} / ({re_tail:.0f} + {r_switch:.0f}) ohm, taking equal Vbe in QR "
            "and QT, with Re_ref and RE from the drawn segments", within(BAND_ITAIL)),
    ]


def edge_rows(figures, t, vin, vout, after, hand_s, how) -> list:
    """The bench's worst delay of each input edge, from its record, against the hand delay."""
    delays = measure.edge_delays(t, vin, vout, after=after)
    worst = {}
    for sense, delay in delays:
        worst[sense] = max(worst.get(sense, 0.0), delay)
    if set(worst) != {1, -1}:
        raise CrossCheckError("the record does not hold both input edges")
    reported = figure(figures, "delay_ps") * 1e-12
    if abs(max(worst.values()) - reported) > SAME * reported:
        raise CrossCheckError(f"the record's edges give {max(worst.values()) * 1e12:.4g} ps, "
                              f"the bench reported delay_ps = {reported * 1e12:.4g}")
    return [Row(f"delay_ps, {'rising' if sense > 0 else 'falling'} input", CELL,
                worst[sense] * 1e12, hand_s * 1e12, "ps", how, within(BAND_DELAY))
            for sense in (1, -1)]


def fmax_rows(figures, ring_hz) -> list:
    delay = figure(figures, "delay_ps") * 1e-12
    fmax = figure(figures, "fmax_ghz")
    hand = 1 / (2 * 3.3 * delay)
    from_delay = 1 / (2 * RING_STAGES * delay)
    return [
        Row("fmax_ghz", CELL, fmax, hand / 1e9, "GHz",
            f"1 / (2 x 3.3 x delay_ps) with the bench's delay {delay * 1e12:.4g} ps",
            within(BAND_FMAX)),
        Row("delay_ps, ring", CELL, from_delay / 1e9, ring_hz / 1e9, "GHz",
            f"1 / (2 x {RING_STAGES} x delay_ps) against a ring of {RING_STAGES} extracted "
            f"{CELL} with one crossed connection (second simulation)", within(BAND_RING)),
    ]


def ripple_row(figures, second_pct, how) -> Row:
    return Row("ripple_pct", CELL, figure(figures, "ripple_pct"), second_pct, "%", how,
               within(BAND_RIPPLE))


def load_ripple_row(measured_pct, mean, pp_hand, how) -> Row:
    return Row("ripple_pct, loads' branch", CELL, measured_pct, 100 * pp_hand / mean, "%",
               f"{how}, over the branch's mean of {_f(mean * 1e6)} uA", within(BAND_LOAD_RIPPLE))


def off_row(figures, itail_bench, off_second, how) -> Row:
    return Row("off_pct", CELL, figure(figures, "off_pct"), 100 * off_second / itail_bench,
               "%", how, within(BAND_OFF))


def mos_row(figures, v_sw_on, v_sw_off) -> Row:
    volts = {"Vgs": bench.EN_HIGH, "Vgd (EN high)": bench.EN_HIGH - v_sw_on,
             "Vds (EN high)": v_sw_on, "Vgd, Vds (EN low)": v_sw_off}
    worst = max(volts.values())
    terms = ", ".join(f"{k} {v:.3g}" for k, v in volts.items())
    return Row("mos_ratio", CELL, figure(figures, "mos_ratio"), worst / MOS_LIMIT, "",
               f"max({terms}) V / {MOS_LIMIT} V. EN low leaves Vgs at 0 and SW at "
               "VB - Vbe(Ioff)", within(BAND_MOS))


# ------------------------------------------------------------------ the run

def load_bench(cell: str):
    path = ROOT / "benches" / f"{cell}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{cell}", path)
    if spec is None or not path.is_file():
        raise CrossCheckError(f"{path} is missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clear(folder: Path):
    """Remove the decks, outputs and records of an earlier run, so that none is read twice."""
    if folder.is_dir():
        for path in folder.iterdir():
            if path.suffix in (".sp", ".out", ".txt") and path.is_file():
                path.unlink()


def say(text: str):
    print(f"crosscheck: {text}", flush=True)


def guarded(rows: list, figure_name: str, cell: str, band: Band, make):
    """Append MAKE's rows, or one failing row that says why it could not run."""
    try:
        made = make()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        say(f"{figure_name}: cannot compare: {error}")
        rows.append(failed_row(figure_name, cell, band, error))
        return
    made = made if isinstance(made, list) else [made]
    for row in made:
        say(f"{row.figure} ({row.cell}): bench {_f(row.bench)} {row.unit}, second opinion "
            f"{_f(row.second)} {row.unit}, {'pass' if row.passed else 'FAIL'}")
    rows.extend(made)


def run_checks(work: Path) -> dict:
    started = time.monotonic()
    buf_bench, bias_bench = load_bench(CELL), load_bench(BIAS)
    folders = {name: work / name for name in (CELL, BIAS, FOLLOWER, "second")}
    for folder in folders.values():
        clear(folder)

    # run the benches once at tt
    say(f"{CELL} bench at {CORNER} in {folders[CELL]}")
    setup = bench.local_setup(CELL, CORNER, folders[CELL])
    figures = buf_bench.figures(setup)
    say(f"{CELL} bench: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()))
    say(f"{BIAS} bench at {CORNER} in {folders[BIAS]}")
    bias_setup = bench.local_setup(BIAS, CORNER, folders[BIAS], others=(CELL,))
    bias_figures = bias_bench.figures(bias_setup)
    say(f"{BIAS} bench: " + ", ".join(f"{k} {v:.4g}" for k, v in bias_figures.items()))
    bench_runs = figures.get("runs", 0) + bias_figures.get("runs", 0)

    # read the drawn devices and the kit's resistor
    params = bench.cell_params(CELL)
    bias_params = bench.cell_params(BIAS)
    found = parts(setup.netlists[CELL], CELL)
    bias_found = parts(setup.netlists[BIAS], BIAS)
    top = bench.load_top(bench.read_subckt(setup.netlists[CELL], CELL))
    sheet, head = kit_resistor(CORNER)
    rl, rl_parts = chain_resistance(found, "Y_P", top, sheet, head)
    rref, rref_parts = chain_resistance(bias_found, "VB", "VCC", sheet, head)
    re_ref, _ = chain_resistance(bias_found, "RE", "VEE", sheet, head)
    re_tail, _ = chain_resistance(found, "RE", "SW", sheet, head)
    resistor_source = (f"{sheet:g} ohm/sq and {head:g} ohm um a head from the kit's "
                       f"cornerRES.lib and resistors_mod.lib")

    def segments_text(path):
        return " + ".join(f"{p.name} {spice_number(p.params['l'], p.name) * 1e6:g}/"
                          f"{spice_number(p.params['w'], p.name) * 1e6:g} um" for p in path)

    rl_how = (f"RL {rl:.0f} ohm ({segments_text(rl_parts)} in build/pex/{CELL}.spice, "
              f"{resistor_source})")
    rref_how = f"Rref {rref:.0f} ohm ({segments_text(rref_parts)} in build/pex/{BIAS}.spice)"

    # set the hand bias, the L1 high Vf under VCC
    vcc, temp = setup.vdd, setup.temp
    vf = design.V_FILTER
    high = vcc - vf
    vt = thermal_voltage(temp)
    vbe = design.VBE_100U_25C
    itail = params.itail
    sizes = design.bias_sizes(bias_params)
    vb = sizes.vb
    hand = {"vcc": vcc, "itail": itail, "vb": vb, "top": top, "v_top": high,
            "v_cross": high - params.swing / 2,
            "v_ce": high - vbe, "v_tc": high - 2 * vbe}

    # read the bench's dc output
    states = dc_states((folders[CELL] / "dc.out").read_text())

    def bench_off_current(state="off"):
        if state not in states or "i(veed)" not in states[state]:
            raise CrossCheckError(f"the bench's dc output has no i(veed) in state {state}")
        return abs(states[state]["i(veed)"])

    rows = []
    second = spice.Runner(folders["second"])
    header = f"{spice.models(CORNER)}\n.temp {temp}"

    # swing and the bias
    guarded(rows, "swing_err_pct", CELL, within(BAND_SWING),
            lambda: swing_rows(figures, params, rl, itail, rl_how))
    guarded(rows, "itail_err_pct", CELL, within(BAND_ITAIL),
            lambda: bias_rows(figures, bias_figures, vcc, vb, rref, re_ref, re_tail, itail,
                              design.V_SWITCH, rref_how))

    # device capacitances and the delay
    say("device capacitances by AC at the hand bias")
    caps = {}
    cl = math.nan

    def delay_rows():
        nonlocal cl
        caps.update(device_capacitances(second, header, found, hand))
        wire_out, _ = wiring_capacitance(setup.netlists[CELL], CELL, "Y_P")
        wire_in, _ = wiring_capacitance(setup.netlists[CELL], CELL, "A_P")
        terms = {"Cext on Y_P": wire_out, "Cext on A_P of the next stage": wire_in,
                 "QR Cbc + Ccs": caps["c_out"], "next QL Cbe + Cbc": caps["c_in"],
                 "RLP end": caps["c_load"]}
        cl = sum(terms.values())
        hand_delay = rc_delay(rl, cl)
        how = (f"0.69 RL CL = 0.69 x {rl:.0f} ohm x {cl * 1e15:.3g} fF, with CL = "
               + " + ".join(f"{k} {v * 1e15:.3g}" for k, v in terms.items())
               + f" fF. The wiring is from build/pex/{CELL}.spice, each Cext once as if to ground, and "
               f"the devices come from ngspice AC at {AC_HZ / 1e9:g} GHz, each at Itail/2 with "
               f"base and collector at {hand['v_cross']:g} V")
        record = measure.read_wrdata(folders[CELL] / "slow.txt", ["vin", "vout"])
        after = buf_bench.SLOW_PERIODS / 2 / buf_bench.SLOW_HZ
        return edge_rows(figures, record["time"], record["vin"], record["vout"], after,
                         hand_delay, how)

    guarded(rows, "delay_ps", CELL, within(BAND_DELAY), delay_rows)

    # fmax and the ring
    say(f"ring of {RING_STAGES} {CELL}")
    guarded(rows, "fmax_ghz", CELL, within(BAND_FMAX),
            lambda: fmax_rows(figures, ring_frequency(
                second, bench.local_setup(CELL, CORNER, folders["second"]), params.swing,
                figure(figures, "delay_ps") * 1e-12)))

    # filtered ripple against the schematic with an ideal filter
    say(f"{CELL} schematic with an ideal filter in the bench's chain")

    def ripple():
        period = 1 / (figure(figures, "fmax_ghz") * 1e9)
        rf_part, cf_parts = filter_parts(found)
        area, perimeter = kit_mim(CORNER)
        rf = drawn_resistance(rf_part, sheet, head)
        farads = {p.name: drawn_capacitance(p, area, perimeter) for p in cf_parts}
        cf = sum(farads.values())
        text = schematic_cell(cdl.write(circuits.make(params)), CELL, rf_part.name, rf, farads)
        schematic = bench.Setup(setup.corner, setup.vdd, setup.temp, setup.header,
                                {**setup.netlists, CELL: text}, folders["second"])
        record, _ = buf_bench.toggle(schematic, second, params, bench.read_subckt(text, CELL),
                                     vcc, period, buf_bench.TOGGLE_PERIODS, "schematic_toggle")
        after = buf_bench.TOGGLE_PERIODS / 2 * period
        pct = measure.ripple_pct(record["time"], record["icc"], period, after)
        rf_w, rf_l = drawn_size(rf_part)
        sizes = [drawn_size(p) for p in cf_parts]
        cf_size = " + ".join(f"{w:g} x {l:g} um" for w, l in sizes)
        cf_text = (f"{cf_parts[0].name} an ideal {cf * 1e12:.4g} pF" if len(cf_parts) == 1 else
                   f"{', '.join(farads)} ideal capacitors of {cf * 1e12:.4g} pF in all")
        how = (f"second simulation: the CDL of {CELL} (gesteer.cdl of gesteer.circuits.make) "
               f"with {rf_part.name} an ideal {rf:.4g} ohm ({rf_l:g}/{rf_w:g} um of rppd) and "
               f"{cf_text} ({cf_size} of cap_cmim "
               f"at {area * 1e15:g} fF/um2 and {perimeter * 1e18:g} aF/um), all five stages of "
               f"the bench's chain at its fmax, {buf_bench.TOGGLE_PERIODS} periods, the last "
               f"half judged")
        return ripple_row(figures, pct, how)

    guarded(rows, "ripple_pct", CELL, within(BAND_RIPPLE), ripple)

    # unfiltered ripple of the loads' branch by C dV/dt of CE and TC
    say(f"{CELL} with a probe in the loads' branch, in the bench's chain")

    def load_ripple():
        if not caps or not math.isfinite(cl):
            raise CrossCheckError("the device capacitances did not run")
        period = 1 / (figure(figures, "fmax_ghz") * 1e9)
        loads = [chain(found, start, top)[-1] for start in ("Y_P", "Y_N")]
        probe = probe_cell(setup.netlists[CELL], CELL, loads, top)
        probed = bench.Setup(setup.corner, setup.vdd, setup.temp, setup.header,
                             {**setup.netlists, "probe": probe}, folders["second"])
        periods = buf_bench.TOGGLE_PERIODS
        body, analysis = buf_bench.chain(params, vcc, period, periods)
        dut = f"X{buf_bench.DUT} "
        body = "\n".join(f"{line}_probe" if line.startswith(dut) else line
                         for line in body.splitlines())
        control = "\n".join([analysis, "let icc = -i(vccd)",
                             f"let iloads = i(v.x{buf_bench.DUT}.vloads)",
                             f"let vce = v(x{buf_bench.DUT}.ce)",
                             "wrdata loads.txt icc iloads vce"])
        second.run("loads", probed.deck(f"{CELL} chain, loads' branch", body, control))
        record = measure.read_wrdata(folders["second"] / "loads.txt", ["icc", "iloads", "vce"])
        after = periods / 2 * period

        # the probe must leave the bench's circuit as it is
        pin = measure.ripple_pct(record["time"], record["icc"], period, after)
        if abs(pin / figure(figures, "ripple_pct") - 1) > PROBE_MATCH:
            raise CrossCheckError(f"the probed chain's VCC pin ripples {pin:.4g} %, the bench "
                                  f"reported ripple_pct = {figure(figures, 'ripple_pct'):.4g}")
        measured = measure.ripple_pct(record["time"], record["iloads"], period, after)
        mean = measure.mean_current(record["time"], record["iloads"], period, after)

        # hand charge of CE and TC through the outputs' RL CL
        wire, _ = wiring_capacitance(setup.netlists[CELL], CELL, ("CE", "TC"))
        c_nodes = wire + 2 * caps["c_emitter"] + caps["c_diode"] + caps["c_tail"]
        dip, fall, rise = dip_times(record["time"], record["vce"], after)
        span = TRANSITION[1] - TRANSITION[0]
        charge = c_nodes * span * dip
        tau = rl * cl
        pp = pulse_pair_pp(charge, fall, rise, period / 2, tau)
        how = (f"the loads' current ({' and '.join(p.name for p in loads)} to {top} through a "
               f"0 V source in a copy of build/pex/{CELL}.spice, stage {buf_bench.DUT} of the "
               f"bench's chain at its fmax, whose VCC pin gives {pin:.4g} %) against C dV/dt of "
               f"CE and TC with C = Cext on CE and TC {wire * 1e15:.3g} fF + 2 x "
               f"pair Cbe {caps['c_emitter'] * 1e15:.3g} fF + QD Ccs "
               f"{caps['c_diode'] * 1e15:.3g} fF + QT Cbc + Ccs {caps['c_tail'] * 1e15:.3g} "
               f"fF = {c_nodes * 1e15:.3g} fF. CE dips {dip * 1e3:.3g} mV in that run, and "
               f"{100 * span:g} % of that charge ({charge * 1e15:.3g} fC) leaves in "
               f"{fall * 1e12:.3g} ps and returns in {rise * 1e12:.3g} ps every half period, "
               f"seen through the outputs' RL CL of {tau * 1e12:.3g} ps. That gives "
               f"{pp * 1e6:.3g} uA peak to peak")
        return load_ripple_row(measured, mean, pp, how)

    guarded(rows, "ripple_pct, loads' branch", CELL, within(BAND_LOAD_RIPPLE), load_ripple)

    # off current of the tail alone
    say("tail alone with EN low")

    def off():
        itail_bench = itail * (1 + figure(figures, "itail_err_pct") / 100)
        hand["v_tc_off"] = high - 2 * vbe_at(bench_off_current(), vbe, design.IREF, vt)
        current = off_current(second, header, found, hand)
        how = (f"ngspice op of QT, RE and the switch alone with EN 0, VB {vb:.4g} V and the "
               f"collector at VCC - Vf - 2 Vbe(Ioff) = {hand['v_tc_off']:.3g} V: "
               f"{current * 1e12:.3g} pA over the bench's Itail {_f(itail_bench * 1e6)} uA")
        return off_row(figures, itail_bench, current, how)

    guarded(rows, "off_pct", CELL, within(BAND_OFF), off)

    # soa, soa_hi and mos by hand
    limits = bench.hbt_limits()
    instance = bench.Instance("XDUT", bench.read_subckt(setup.netlists[CELL], CELL),
                              ["a_p", "a_n", "y_p", "y_n", "en", "vb", "vccd", "veed"])

    def soa(name, state_names, supply):
        ratio_bench = figure(figures, name)
        state, device, ratio, what = worst_hbt(instance, states, state_names, limits)
        if abs(ratio - ratio_bench) > 1e-3 * ratio_bench:
            raise CrossCheckError(f"the bench's {name} {ratio_bench:.4g} is not its dc worst "
                                  f"({device} {what} {ratio:.4g} in {state}); the toggling "
                                  "run would need its own hand value")
        if device != "XQT" or what != "vce":
            raise CrossCheckError(f"the worst device is {device} ({what}), not the tail's Vce")
        vb_here, _ = bias_point(supply, rref, re_ref, vbe, design.IREF, vt)
        if state.endswith("off"):
            leak = bench_off_current(state)
            vbe_off = vbe_at(leak, vbe, design.IREF, vt)
            vce = supply - vf - vb_here - vbe_off
            how = (f"EN low ({state}, the bench's worst): Vce(QT) = VCC - Vf - VB - Vbe(Ioff) "
                   f"= {supply:.4g} - {vf:g} - {vb_here:.4g} - {vbe_off:.3g} V with the input "
                   f"high at VCC - Vf, Vbe at the bench's off current {leak * 1e12:.3g} pA "
                   f"from {vbe} V at 100 uA (VT {vt * 1e3:.4g} mV), and VB from Iref = "
                   f"(VCC - VB)/Rref")
        else:
            vce = supply - vf - 2 * vbe - design.V_RE - design.V_SWITCH
            how = (f"EN high ({state}, the bench's worst): Vce(QT) = VCC - Vf - 2 Vbe - V(Re) - "
                   f"V(switch) = {supply:.4g} - {vf:g} - 2 x {vbe} - {design.V_RE} - "
                   f"{design.V_SWITCH} V")
        return Row(name, CELL, ratio_bench, vce / limits["vce_max"], "",
                   f"{how}, over vce_max {limits['vce_max']:g} V", within(BAND_SOA))

    guarded(rows, "soa_ratio", CELL, within(BAND_SOA),
            lambda: soa("soa_ratio", ("one", "zero", "off"), vcc))
    guarded(rows, "soa_hi_ratio", CELL, within(BAND_SOA),
            lambda: soa("soa_hi_ratio", ("hi_one", "hi_zero", "hi_off"),
                        vcc * bench.HI_SUPPLY))

    def bias_soa(name, supply):
        _, iref = bias_point(supply, rref, re_ref, vbe, design.IREF, vt)
        vbe_ref = vbe_at(iref, vbe, design.IREF, vt)
        return Row(name + " (QR)", BIAS, figure(bias_figures, name),
                   vbe_ref / limits["vce_max"], "",
                   f"the diode-connected QR: Vce = Vbe(Iref {iref * 1e6:.4g} uA at VCC "
                   f"{supply:.4g} V) = {vbe_ref:.4g} V over vce_max {limits['vce_max']:g} V",
                   within(BAND_SOA))

    guarded(rows, "soa_ratio (QR)", BIAS, within(BAND_SOA),
            lambda: bias_soa("soa_ratio", vcc))
    guarded(rows, "soa_hi_ratio (QR)", BIAS, within(BAND_SOA),
            lambda: bias_soa("soa_hi_ratio", vcc * bench.HI_SUPPLY))

    def mos():
        leak = bench_off_current()
        return mos_row(figures, design.V_SWITCH, vb - vbe_at(leak, vbe, design.IREF, vt))

    guarded(rows, "mos_ratio", CELL, within(BAND_MOS), mos)

    # power and VB
    guarded(rows, "power_uw", CELL, within(BAND_POWER), lambda: Row(
        "power_uw", CELL, figure(figures, "power_uw"), vcc * itail * 1e6, "uW",
        f"VCC x Itail = {vcc:g} V x {_f(itail * 1e6)} uA (Rf and the loads carry the tail "
        "current)",
        within(BAND_POWER)))
    guarded(rows, "vb_v", BIAS, within(BAND_VB), lambda: Row(
        "vb_v", BIAS, figure(bias_figures, "vb_v"), vb, "V",
        f"Vbe + V(Re) + V(switch) = {vbe} + {design.V_RE} + {design.V_SWITCH} V "
        "(gesteer.design)", within(BAND_VB)))

    # the kit buffer, driven by an ideal source
    say("sg13g2_buf_1 pair with an ideal source")
    kit_setup = bench.local_setup(CELL, CORNER, folders["second"])

    def kit_rows():
        made = []
        for label, record_name, period, periods in (
                ("fmax", "kit_toggle", 1 / (figure(figures, "fmax_ghz") * 1e9),
                 buf_bench.TOGGLE_PERIODS),
                ("1 GHz", "kit_slow", 1 / buf_bench.SLOW_HZ, buf_bench.SLOW_PERIODS)):
            record = measure.read_wrdata(folders[CELL] / f"{record_name}.txt", ["kin"])
            after = periods / 2 * period
            edge = transition_time(record["time"], record["kin"] + bench.KIT_VDD / 2, 0.0,
                                   bench.KIT_VDD, after) / (TRANSITION[1] - TRANSITION[0])
            pair = kit_pair(second, kit_setup, period, periods, edge, f"kit_pair_{record_name}")
            how = (f"second simulation: one sg13g2_buf_1 at {bench.KIT_VDD} V driven by a "
                   f"pulse of {edge * 1e12:.3g} ps edges (the bench's 10-90 % input edge at "
                   f"{label} / 0.8) and loaded by a second one, {periods} periods at "
                   f"{1e-9 / period:.4g} GHz, the last half judged")
            if label == "fmax":
                made.append(Row("kit_ripple_pct", CELL, figure(figures, "kit_ripple_pct"),
                                pair["ripple"], "%", how, within(BAND_KIT_RIPPLE)))
                made.append(Row("kit_power_uw", CELL, figure(figures, "kit_power_uw"),
                                pair["power"] * 1e6, "uW", how, within(BAND_KIT_POWER)))
            else:
                made.append(Row("kit_delay_ps", CELL, figure(figures, "kit_delay_ps"),
                                pair["delay"] * 1e12, "ps", how, within(BAND_KIT_DELAY)))
        return made

    guarded(rows, "kit_ripple_pct", CELL, within(BAND_KIT_RIPPLE), kit_rows)

    # the follower's L2 levels
    ef_params = bench.cell_params(FOLLOWER)
    ef_figures = {}

    def levels():
        ef_bench = load_bench(FOLLOWER)
        say(f"{FOLLOWER} bench at {CORNER} in {folders[FOLLOWER]}")
        ef_setup = bench.local_setup(FOLLOWER, CORNER, folders[FOLLOWER],
                                     others=ef_bench.OTHERS)
        ef_figures.update(ef_bench.figures(ef_setup))
        ef_found = parts(ef_setup.netlists[FOLLOWER], FOLLOWER)
        vf = design.V_FILTER
        vbe = follower_vbe(second, setup.header, ef_found["XQFP"], vcc, vcc - vf,
                           ef_params.itail)
        return level_rows(ef_figures, vf, ef_params.swing, vbe, ef_params.itail)

    guarded(rows, "high_v", FOLLOWER, within(BAND_LEVEL), levels)
    bench_runs += ef_figures.get("runs", 0)

    return {"rows": rows, "seconds": time.monotonic() - started,
            "runs": bench_runs + second.runs, "bench_runs": bench_runs,
            "second_runs": second.runs, "temp": temp, "vdd": vcc}


# ------------------------------------------------------------------ report

NOT_COMPARED = ("ripple_1g_pct, power_1g_uw, kit_ripple_1g_pct and kit_power_1g_uw are the "
                "same kinds of figure at 1 GHz and are compared at the top rate only. The "
                "runs counts are not figures of the cell.")
LOADS_NOTE = ("The row ripple_pct, loads' branch checks the charge that the supply filter holds "
              "inside the cell. Its left value is not a bench figure but the ripple of the "
              "loads' current, which the filter does not see, in a rerun of the bench's chain "
              "with a 0 V source between VCCI and the loads. That rerun's VCC pin must give "
              f"the bench's ripple_pct within {100 * PROBE_MATCH:g} %.")


def _cell(value, unit) -> str:
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        return "none"
    text = f"{value:.4g}"
    return f"{text} {unit}" if unit else text


def format_report(result: dict, command: str, commit: str) -> str:
    rows = result["rows"]
    failed = [row for row in rows if not row.passed]
    lines = [
        "<!-- Written by gesteer.crosscheck. Run it again rather than editing this file. -->",
        "# Second opinions on the bench figures",
        "",
        f"Each kind of figure that the benches of {CELL} and {BIAS} report, and the L2 "
        f"levels that {FOLLOWER}'s bench adds, is compared here at least once with a hand "
        "calculation or a second simulation, at tt. The other cells' benches report the same "
        "kinds of figure by the same measures in gesteer.measure. The bands are tight "
        "enough to catch a factor of 2, a swapped edge or a swapped sense. The ratio is the "
        "bench's value over the second opinion, and a row passes when the ratio lies in its "
        "band.",
        "",
        "## Run",
        "",
        f"The figures come from `{command}` on commit {commit}, corner {CORNER} "
        f"({result['temp']:g} C, VCC {result['vdd']:g} V). It ran each bench once "
        f"({result['bench_runs']} ngspice runs) on build/pex and then "
        f"{result['second_runs']} ngspice runs of its own, one thread each, in "
        f"{result['seconds']:.0f} s. The decks, outputs and records stay in the work folder "
        f"({DEFAULT_WORK} unless --work names another). You can run the comparison again "
        "from the repository's top folder with `python -m gesteer.crosscheck`, which exits "
        "non-zero when any row fails.",
        "",
        "## Comparisons",
        "",
        "| figure | cell | bench | second opinion | made by | ratio | band | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        how = row.how if not row.error else f"could not run: {row.error}"
        ratio = f"{row.ratio:.3f}" if math.isfinite(row.ratio) else "none"
        lines.append(f"| {row.figure} | {row.cell} | {_cell(row.bench, row.unit)} | "
                     f"{_cell(row.second, row.unit)} | {how.replace('|', '/')} | {ratio} | "
                     f"{row.band.text} | {'pass' if row.passed else 'FAIL'} |")
    lines += ["", LOADS_NOTE, "", NOT_COMPARED, ""]
    if failed:
        lines.append(f"{len(failed)} of {len(rows)} comparisons fall outside their band: "
                     + ", ".join(f"{row.figure} ({row.cell})" for row in failed) + ".")
    else:
        lines.append(f"Every one of the {len(rows)} comparisons lies inside its band.")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m gesteer.crosscheck",
        description="Run the benches once at tt, compare each kind of figure with a hand "
                    "calculation or a second simulation, and write the report.")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"report (default {DEFAULT_OUT})")
    parser.add_argument("--work", default=DEFAULT_WORK,
                        help=f"work folder (default {DEFAULT_WORK})")
    args = parser.parse_args(argv)
    command = "python -m gesteer.crosscheck" + "".join(
        f" {flag} {value}" for flag, value, default in (
            ("--out", args.out, DEFAULT_OUT), ("--work", args.work, DEFAULT_WORK))
        if value != default)
    try:
        commit = bench.commit_label()
        result = run_checks(ROOT / args.work)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_report(result, command, commit))
    failed = [row for row in result["rows"] if not row.passed]
    say(f"wrote {args.out}: {len(result['rows']) - len(failed)} of {len(result['rows'])} "
        f"comparisons pass, {result['runs']} ngspice runs, {result['seconds']:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
