"""Bench of gs_ef_1."""
import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gesteer import bench, design, levels, measure, spice  # noqa: E402
from gesteer.bench import (EDGE_S, EN_EDGES, EN_HIGH, FMAX_STEPS, HI_SUPPLY,  # noqa: E402
                           PROBE_PERIODS, SLOW_HZ, SLOW_PERIODS, TOGGLE_PERIODS, Instance,
                           device_params, kit_chain, kit_run, l1_levels, load_path, load_top,
                           tran)

CELL = "gs_ef_1"
DRIVER = "gs_buf_1"
LOAD = "gs_mux2_1"
LOAD_PAIR = "S"                # the follower drives the lower (select) pair of the mux
OTHERS = ("gs_bias", DRIVER, LOAD)

# dc, slow, kit, toggle, toggle at VCC + 5 %, the probes and the EN raises at VCC and VCC + 5 %
RUNS = 5 + FMAX_STEPS + 2 * len(EN_EDGES)


# ------------------------------------------------------------------ parts a bench can share

@dataclasses.dataclass
class Deck:
    """Cells placed by pin name, and the nets that sources drive, with their levels.

    sources: {net: (level, value)}, value a number or the name of a level of the supply
    ("high", "low" of L1, "en" for the CMOS high)."""
    placed: list
    sources: dict

    def check(self, kinds):
        """The level rule of the block flow, before anything is simulated."""
        return levels.check(self.placed, kinds, {net: level for net, (level, _) in
                                                 self.sources.items()})

    def instance(self, setup, name):
        for placed, cell, pins in self.placed:
            if placed == name:
                sub = bench.read_subckt(setup.netlists[cell], cell)
                return Instance(name, sub, ports_in_order(sub, pins, name))
        raise bench.BenchError(f"no instance {name} in the deck")

    def lines(self, setup, kinds):
        """The deck's cell and source lines; raises LevelError first if the rule is broken."""
        self.check(kinds)
        out = []
        for name, cell, pins in self.placed:
            sub = bench.read_subckt(setup.netlists[cell], cell)
            out.append(f"{name} {' '.join(ports_in_order(sub, pins, name))} {cell}")
        return out


def ports_in_order(sub, pins, name):
    """The outer nets of an instance in its subcircuit's port order."""
    missing = [port for port in sub.ports if port not in pins]
    extra = [pin for pin in pins if pin not in sub.ports]
    if missing or extra:
        raise bench.BenchError(f"{name} ({sub.name}): ports {' '.join(sub.ports)}, "
                               f"pins given {' '.join(pins)}")
    return [pins[port] for port in sub.ports]


def source_value(what, params, vdd):
    low, high = l1_levels(params, vdd)
    values = {"high": high, "low": low, "en": EN_HIGH}
    if isinstance(what, (int, float)):
        return float(what)
    if what not in values:
        raise bench.BenchError(f"no source level {what!r}")
    return values[what]


def metered(text, cell, devices, terminal=0):
    """The netlist with a 0 V source in series with one terminal (the collector by default)
    of each named device, so that the device's current can be printed as i(v.X.VMETER_D)."""
    lines = bench.logical_lines(text)
    out, inside, found = [], False, set()
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif inside and words and words[0] in devices:
            plain = [k for k, w in enumerate(words) if "=" not in w][1:]
            if len(plain) <= terminal + 1:
                raise bench.BenchError(f"{cell}: {words[0]} has no terminal {terminal}")
            meter = meter_name(words[0])
            net = words[plain[terminal]]
            words[plain[terminal]] = f"{meter}_N"
            out += [f"{meter} {net} {meter}_N 0", " ".join(words)]
            found.add(words[0])
            continue
        out.append(line)
    missing = sorted(set(devices) - found)
    if missing:
        raise bench.BenchError(f"{cell}: no device {', '.join(missing)} to meter")
    return "\n".join(out) + "\n"


def meter_name(device):
    return "VMETER_" + re.sub(r"\W", "_", device)


def meter_vector(instance, device):
    return f"i(v.{instance.lower()}.{meter_name(device).lower()})"


def load_alone(setup, cell, current, prefix="rl"):
    """Lines that drive `current` into one load chain of `cell` copied alone, from Y_P to
    ground, and the vector of its top: its resistance is that voltage over the current."""
    sub = bench.read_subckt(setup.netlists[cell], cell)
    top = load_top(sub)
    lines = [f"I{prefix.upper()} 0 {prefix}_y_p {current}"]
    for device in load_path(sub, "Y_P", top):
        rename = {"Y_P": f"{prefix}_y_p", top: "0", "VEE": "0"}
        nodes = [rename.get(n, f"{prefix}_{n.lower()}") for n in device.nodes[:3]]
        lines.append(f"X{prefix.upper()}{device.name} {' '.join(nodes)} {device.model} "
                     f"{device_params(setup.netlists[cell], sub, device.name)}")
    return lines, f"v({prefix}_y_p)"


# ------------------------------------------------------------------ the decks of gs_ef_1

def load_pins(kinds, cell, pair, drive, prefix, others):
    """Pins of a cell that loads the follower on its pin pair `pair` (S for S_P/S_N); its
    other inputs sit at fixed levels from sources, P high and N low, which go into `others`."""
    pins = {}
    for pin, kind in kinds[cell].items():
        if pin in (f"{pair}_P", f"{pair}_N"):
            pins[pin] = drive[pin[-1]]
        elif kind == "bias":
            pins[pin] = "vb"
        elif kind == "supply":
            pins[pin] = "vcc" if pin == "VCC" else "0"
        elif kind == "cmos":
            pins[pin] = "en"
        elif kind in levels.OUTPUTS:
            pins[pin] = f"{prefix}_{pin.lower()}"
        elif kind == "L1":
            net = f"{prefix}_{pin.lower()}"
            pins[pin] = net
            others[net] = ("L1", "high" if pin.endswith("_P") else "low")
        else:
            raise bench.BenchError(f"{cell}.{pin}: no fixed source for an {kind} pin")
    if f"{pair}_P" not in pins or f"{pair}_N" not in pins:
        raise bench.BenchError(f"{cell} has no pin pair {pair}_P/{pair}_N")
    return pins


def buf_pins(a, y, en, vcc, vee):
    return {"A_P": f"{a}_p", "A_N": f"{a}_n", "Y_P": f"{y}_p", "Y_N": f"{y}_n", "EN": en,
            "VB": "vb", "VCC": vcc, "VEE": vee}


def dc_deck(kinds, load=(LOAD, LOAD_PAIR)):
    """Sources at L1 drive one gs_buf_1, which drives the cell; the cell drives the load
    pair. The driver and the cell have VEE meters of their own, and the cell its own VCC
    meter and EN."""
    sources = {"a_p": ("L1", "high"), "a_n": ("L1", "low"), "en": ("cmos", "en"),
               "en_dut": ("cmos", "en")}
    placed = [("XBIAS", "gs_bias", {"VB": "vb", "VCC": "vcc", "VEE": "0"}),
              ("XDRV", DRIVER, buf_pins("a", "d", "en", "vcc", "veedrv")),
              ("XDUT", CELL, buf_pins("d", "y", "en_dut", "vccd", "veed"))]
    pins = load_pins(kinds, load[0], load[1], {"P": "y_p", "N": "y_n"}, "l", sources)
    placed.append(("XLOAD", load[0], pins))
    return Deck(placed, sources)


def chain_deck(kinds, load=(LOAD, LOAD_PAIR)):
    """Two gs_buf_1 stages shape the source's edges and drive the cell, which drives the
    load pair."""
    sources = {"n0_p": ("L1", "high"), "n0_n": ("L1", "low"), "en": ("cmos", "en")}
    placed = [("XBIAS", "gs_bias", {"VB": "vb", "VCC": "vcc", "VEE": "0"}),
              ("X1", DRIVER, buf_pins("n0", "n1", "en", "vcc", "0")),
              ("X2", DRIVER, buf_pins("n1", "n2", "en", "vcc", "0")),
              ("XDUT", CELL, buf_pins("n2", "y", "en", "vccd", "0"))]
    pins = load_pins(kinds, load[0], load[1], {"P": "y_p", "N": "y_n"}, "l", sources)
    placed.append(("XLOAD", load[0], pins))
    return Deck(placed, sources)


def source_lines(deck, params, vdd, pulsed=(), period=None, skip=()):
    """One V source for each source net but those in `skip`; `pulsed` nets toggle at
    `period`, N against P."""
    lines = []
    for net, (_, what) in deck.sources.items():
        if net in skip:
            continue
        if net in pulsed:
            low, high = l1_levels(params, vdd)
            edge = min(EDGE_S, period / 10)
            width = period / 2 - edge
            first, second = (low, high) if net.endswith("_p") else (high, low)
            lines.append(f"V{net.upper()} {net} 0 pulse({first} {second} 0 {edge} {edge} "
                         f"{width} {period})")
        else:
            lines.append(f"V{net.upper()} {net} 0 {source_value(what, params, vdd)}")
    return lines


def toggle(setup, runner, kinds, params, vdd, period, periods, name, load=(LOAD, LOAD_PAIR)):
    """One transient of the chain; the records of the cell under test and of its driver."""
    deck = chain_deck(kinds, load)
    body = [f"VCC vcc 0 {vdd}", "VCCD vccd vcc 0",
            *source_lines(deck, params, vdd, ("n0_p", "n0_n"), period),
            *deck.lines(setup, kinds)]
    dut = deck.instance(setup, "XDUT")
    vectors = ["vdrv", "vin", "vout", "icc", *dut.vectors()]
    control = "\n".join([
        tran(period, periods),
        "let vdrv = v(n1_p) - v(n1_n)",
        "let vin = v(n2_p) - v(n2_n)",
        "let vout = v(y_p) - v(y_n)",
        "let icc = -i(vccd)",
        f"wrdata {name}.txt {' '.join(vectors)}"])
    runner.run(name, setup.deck(f"{CELL} chain {name}", "\n".join(body), control))
    return measure.read_wrdata(runner.folder / f"{name}.txt", vectors), dut


def en_raise(setup, runner, kinds, params, vdd, edge, load=(LOAD, LOAD_PAIR)):
    """EN raised once on the whole chain, settled off with its input at 1; the cell's placed
    view and the record of its nodes. The shunt is the DC deck's, for the same reason."""
    deck = chain_deck(kinds, load)
    body = [".option rshunt=1e16", f"VCC vcc 0 {vdd}", "VCCD vccd vcc 0",
            *source_lines(deck, params, vdd, skip=("en",)),
            *bench.en_raise_lines(edge, nets=("en",)), *deck.lines(setup, kinds)]
    dut = deck.instance(setup, "XDUT")
    name = f"en_{edge}" + ("" if vdd == setup.vdd else "_hi")
    control = "\n".join([bench.en_raise_analysis(),
                         f"wrdata {name}.txt {' '.join(dut.vectors())}"])
    runner.run(name, setup.deck(f"{CELL} EN raised {name}", "\n".join(body), control))
    return dut, measure.read_wrdata(runner.folder / f"{name}.txt", dut.vectors())


def sources_of(sub):
    """The follower's current sources: the HBTs whose base is on VB."""
    found = [d.name for d in sub.of(bench.HBT_MODELS) if d.nodes[1] == "VB"]
    if len(found) != 2:
        raise bench.BenchError(f"{sub.name}: {len(found)} HBTs on VB, a follower pair has 2")
    return found


def dc(setup, runner, kinds, driver_params, load=(LOAD, LOAD_PAIR)):
    """Both input states and the cell's EN low, at VCC and at VCC + 5 %, with each source's
    collector metered, and the driver's load resistor alone."""
    sub = bench.read_subckt(setup.netlists[CELL], CELL)
    tails = sources_of(sub)
    netlists = dict(setup.netlists, **{CELL: metered(setup.netlists[CELL], CELL, tails)})
    metered_setup = dataclasses.replace(setup, netlists=netlists)

    # Give every node a 1e16 ohm path to ground. With the follower's sources off its emitter
    # nodes have almost no DC path, and at ss the op then fails or not with the extracted
    # netlist's device order; the shunt moves no printed figure by more than 2e-6.
    deck = dc_deck(kinds, load)
    body = [".option rshunt=1e16",
            f"VCC vcc 0 {setup.vdd}", "VCCD vccd vcc 0", "VEED veed 0 0", "VEEDRV veedrv 0 0",
            *source_lines(deck, driver_params, setup.vdd), *deck.lines(metered_setup, kinds)]
    resistor, rl_vector = load_alone(setup, DRIVER, driver_params.itail)
    body += resistor
    dut = deck.instance(setup, "XDUT")
    meters = {name: meter_vector("XDUT", name) for name in tails}

    # each state, then again at VCC + 5 %
    probes = ["v(y_p)", "v(y_n)", "v(d_p)", "v(d_n)", "i(veedrv)", "i(vccd)", rl_vector,
              *meters.values(), *dut.vectors()]
    printed = " ".join(probes)
    steps = []
    for tag, supply in (("", setup.vdd), ("hi_", setup.vdd * HI_SUPPLY)):
        steps.append(f"alter VCC dc={supply}")
        steps += [f"alter V{net.upper()} dc={source_value(what, driver_params, supply)}"
                  for net, (_, what) in deck.sources.items()]
        low, high = l1_levels(driver_params, supply)
        steps += ["op", f"echo @@ {tag}one", f"print {printed}",
                  f"alter VA_P dc={low}", f"alter VA_N dc={high}", "op",
                  f"echo @@ {tag}zero", f"print {printed}",
                  "alter VEN_DUT dc=0", "op", f"echo @@ {tag}off", f"print {printed}"]
    output = runner.run("dc", metered_setup.deck(f"{CELL} dc states", "\n".join(body),
                                                 "\n".join(steps)))
    names = ["one", "zero", "off", "hi_one", "hi_zero", "hi_off"]
    values = bench.states(output, {n: probes for n in names})
    return values, dut, meters, rl_vector


# ------------------------------------------------------------------ figures of a follower

def follower_levels(one, zero, vdd, target, ir):
    """Swing and levels of a follower pair from its two DC input states.

    The swing of each output is its high less its low. swing_err_pct holds it against the
    swing target of the L1 signal it follows (the cell's own swing), swing_ir_err_pct
    against the driving stage's tail current times its load resistance at the corner (IR).
    Each takes the output further from its reference. high_v is VCC less the lower of the
    two highs and low_v VCC less the higher of the two lows, the levels an L2 pin can
    count on."""
    for name, state in (("one", one), ("zero", zero)):
        for vector in ("v(y_p)", "v(y_n)"):
            if vector not in state:
                raise bench.BenchError(f"state {name} has no {vector}")
    if not target > 0 or not ir > 0:
        raise bench.BenchError(f"swing references {target:g} V and {ir:g} V must be positive")
    highs = {"Y_P": one["v(y_p)"], "Y_N": zero["v(y_n)"]}
    lows = {"Y_P": zero["v(y_p)"], "Y_N": one["v(y_n)"]}
    swings = {pin: highs[pin] - lows[pin] for pin in highs}
    if min(swings.values()) <= 0:
        raise bench.BenchError(f"an output does not follow its input: swings {swings}")
    errors = [100 * (s - target) / target for s in swings.values()]
    ir_errors = [100 * (s - ir) / ir for s in swings.values()]
    return {"swing_err_pct": max(errors, key=abs),
            "swing_ir_err_pct": max(ir_errors, key=abs),
            "high_v": vdd - min(highs.values()),
            "low_v": vdd - max(lows.values()),
            "swing": min(swings.values())}


def source_currents(on_states, off, meters, target):
    """Tail figures of a pair of switched sources, from their collector currents.

    itail_err_pct is the source further from its target, over every state with EN high;
    off_pct is the greatest ratio of a source's current with EN low to its least current
    with EN high."""
    if not meters:
        raise bench.BenchError("no source current metered")
    if not target > 0:
        raise bench.BenchError(f"tail target {target:g} A must be positive")
    errors, ratios = [], []
    for device, vector in meters.items():
        on = []
        for state in on_states:
            if vector not in state:
                raise bench.BenchError(f"no current {vector} of {device}")
            on.append(state[vector])
        if vector not in off:
            raise bench.BenchError(f"no current {vector} of {device} with EN low")
        if min(on) <= 0:
            raise bench.BenchError(f"{device} carries {min(on):g} A with EN high")
        errors += [100 * (current - target) / target for current in on]
        ratios.append(100 * abs(off[vector]) / min(on))
    return {"itail_err_pct": max(errors, key=abs), "off_pct": max(ratios)}


def stage_delay(record, vin, vout, after):
    delays = measure.edge_delays(record["time"], record[vin], record[vout], after=after)
    return max(d for _, d in delays)


def supply_waves(corner, folder, rate, periods):
    """The supply current of the cell in its chain and of sg13g2_buf_1 at its own pin in the
    kit chain, toggling at RATE on build/pex: {cell: (time, current)}."""
    setup = bench.local_setup(CELL, corner, folder, others=OTHERS)
    kinds = bench.kinds_of(("gs_bias", DRIVER, CELL, LOAD))
    runner = spice.Runner(folder)
    period = 1 / rate
    record, _ = toggle(setup, runner, kinds, bench.cell_params(DRIVER), setup.vdd, period,
                       periods, "wave")

    # kit chain, metered at its third stage
    body, analysis = kit_chain(period, periods)
    control = "\n".join([analysis, "let ikit = -i(vddkd)", "wrdata kit_wave.txt ikit"])
    runner.run("kit_wave", setup.deck("sg13g2_buf_1 chain kit_wave", body, control))
    kit = measure.read_wrdata(runner.folder / "kit_wave.txt", ["ikit"])
    return {CELL: (record["time"], record["icc"]), "sg13g2_buf_1": (kit["time"], kit["ikit"])}


def figures(setup):
    """The follower's figures, with gs_buf_1 driving it and the S pair of gs_mux2_1 as its load.

    Swing, levels, itail_err_pct and off_pct are defined with follower_levels and
    source_currents. delay_ps runs from A to Y, the differential zero crossings, worst edge.
    fmax_ghz is the highest toggle rate at which every output half cycle reaches 80 % of the
    least DC swing with the right logic, from 6 bisection steps. ripple_pct and power_uw come
    from the cell's own VCC current toggling at fmax over the last 8 of 16 periods, 400 steps
    a period. soa_ratio covers every HBT in the DC states, at fmax and while EN rises on the
    settled-off chain, soa_hi_ratio the same at VCC + 5 %, and mos_ratio the switch with EN
    high and low, at fmax and while EN rises."""
    kinds = bench.kinds_of(("gs_bias", DRIVER, CELL, LOAD))
    driver_params = bench.cell_params(DRIVER)
    own = bench.cell_params(CELL)
    limits = bench.hbt_limits()
    runner = spice.Runner(setup.folder)
    result = {}

    # refuse a deck that breaks the level rule before anything runs
    dc_deck(kinds).check(kinds)
    chain_deck(kinds).check(kinds)

    # dc states
    values, dut, meters, rl_vector = dc(setup, runner, kinds, driver_params)
    one, zero, off = values["one"], values["zero"], values["off"]
    itail = (one["i(veedrv)"] + zero["i(veedrv)"]) / 2
    rl = one[rl_vector] / driver_params.itail
    swing = follower_levels(one, zero, setup.vdd, own.swing, itail * rl)
    result.update({k: v for k, v in swing.items() if k != "swing"})
    result.update(source_currents([one, zero], off, meters, own.itail))

    # delay and the driver's own delay, which sets the hand estimate
    slow_period = 1 / SLOW_HZ
    slow_after = SLOW_PERIODS / 2 * slow_period
    slow, _ = toggle(setup, runner, kinds, driver_params, setup.vdd, slow_period,
                     SLOW_PERIODS, "slow")
    delay = stage_delay(slow, "vin", "vout", slow_after)
    driver_delay = stage_delay(slow, "vdrv", "vin", slow_after)
    result["delay_ps"] = delay * 1e12
    result.update(bench.supply_figures(slow, slow_period, slow_after, setup.vdd, "_1g"))

    # the kit's buffer at the same 1 GHz
    # Compare the kit cell at 1 GHz only, because sg13g2_buf_1 stops toggling well under the
    # follower's top rate (at 11 GHz its third stage does not switch at all).
    kit = kit_run(setup, runner, slow_period, SLOW_PERIODS, "kit_slow")
    result["kit_delay_ps"] = kit["delay"] * 1e12
    result["kit_ripple_1g_pct"] = kit["ripple"]
    result["kit_power_1g_uw"] = kit["power"] * 1e6

    # fmax by bisection
    # Take the bracket from the slower of the driving gs_buf_1 and the cell, because the
    # follower only copies its input and the driver sets the chain's top rate.
    probes = []

    def passes(rate):
        record, _ = toggle(setup, runner, kinds, driver_params, setup.vdd, 1 / rate,
                           PROBE_PERIODS, f"probe_{len(probes) + 1}")
        probes.append(rate)
        return measure.full_swing(record["time"], record["vin"], record["vout"],
                                  swing["swing"], after=PROBE_PERIODS / 2 / rate)

    fmax = bench.find_fmax(passes, max(delay, driver_delay))
    result["fmax_ghz"] = fmax / 1e9

    # ripple, soa and mos toggling at fmax
    period = 1 / fmax
    settle = TOGGLE_PERIODS / 2 * period
    fast, dut_fast = toggle(setup, runner, kinds, driver_params, setup.vdd, period,
                            TOGGLE_PERIODS, "toggle")
    result.update(bench.supply_figures(fast, period, settle, setup.vdd))
    hot, _ = toggle(setup, runner, kinds, driver_params, setup.vdd * HI_SUPPLY, period,
                    TOGGLE_PERIODS, "toggle_hi")

    # EN raised on the settled-off chain, at VCC and VCC + 5 %
    raised = [en_raise(setup, runner, kinds, driver_params, setup.vdd, edge)
              for edge in EN_EDGES]
    raised_hi = [en_raise(setup, runner, kinds, driver_params, setup.vdd * HI_SUPPLY, edge)
                 for edge in EN_EDGES]

    # soa and mos, worst over states, toggling runs and EN raises
    result.update(bench.limit_figures(dut, values, dut_fast, fast, hot, limits, raised,
                                      raised_hi))
    result["runs"] = runner.runs
    return result


if __name__ == "__main__":
    sys.exit(bench.run_main(figures, CELL, others=OTHERS))
