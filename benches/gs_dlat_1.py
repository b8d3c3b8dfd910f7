"""Bench of gs_dlat_1."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gesteer import bench, measure, spice  # noqa: E402
from gesteer.bench import (EN_EDGES, EN_HIGH, HI_SUPPLY, PROBE_PERIODS, SLOW_HZ,  # noqa: E402
                           STEPS_A_PERIOD, TOGGLE_PERIODS, Fixture)

CELL = "gs_dlat_1"
CELLS = (CELL, "gs_buf_1", "gs_ef_1", "gs_bias")

# input pairs and their level
INPUTS = {"D": ("D_P", "D_N", "L1"), "CK": ("CK_P", "CK_N", "L2")}

# The DC decks hold two copies of the latch, one storing 1 and one 0. In hold, each copy's D
# is opposite to the state it holds.
COPIES = {"1": 1, "0": 0}
STATES = {"transparent": {"1": {"CK": 1, "D": 1}, "0": {"CK": 1, "D": 0}},
          "hold": {"1": {"CK": 0, "D": 0}, "0": {"CK": 0, "D": 1}}}
OFF_STATE = {"CK": 1, "D": 1}

# An op of the held state lands on the latch's balanced point: with drivers in the deck
# ngspice's direct Newton fails, and gmin stepping drops any nodeset. Hold states are
# therefore read at the end of a short transient that stores D and then flips it, one half
# period of SLOW_HZ a step, with each step about 20 time constants of the cell.
HOLD_SLOTS = 3                 # CK falls after one half period, D flips after two

# Delay run in half periods of SLOW_HZ, starting transparent: D toggles four times, then
# D changes in every hold and CK passes it to Q four times.
DELAY_START = {"CK": 1, "D": 0}
DELAY_CHANGES = [(1, "D", 1), (2, "D", 0), (3, "D", 1), (4, "D", 0),
                 (5, "CK", 0), (6, "D", 1), (7, "CK", 1), (8, "CK", 0), (9, "D", 0),
                 (10, "CK", 1), (11, "CK", 0), (12, "D", 1), (13, "CK", 1), (14, "CK", 0),
                 (15, "D", 0), (16, "CK", 1)]
DATA_WINDOW = (0.5, 4.9)
CLOCK_WINDOW = (4.5, 16.9)
DELAY_SLOTS = 17

# Q toggles once a clock period, so its half period is a whole clock period: the hand
# estimate of the clock rate is twice a buffer's for the same delay.
FMAX_SCALE = 2.0


def expected(copy, bits):
    """Q of a copy in a state: D while CK is high, else the state the copy holds."""
    return bits["D"] if bits["CK"] else COPIES[copy]


def sources(copy):
    """{input: name of its source pair} of one copy."""
    return {name: f"{name.lower()}{copy}" for name in INPUTS}


def fixture(copies=("",)):
    """Each copy's D driven through two gs_buf stages from its source pair, CK through a
    gs_ef after them, and Q loaded by a gs_buf input."""
    fix = Fixture([], {"en": "cmos", "en_dut": "cmos"})
    for copy in copies:
        pins = {}
        for name, (pin_p, pin_n, level) in INPUTS.items():
            source = f"{name.lower()}{copy}"
            nets = (f"{pin_p.lower()}{copy}", f"{pin_n.lower()}{copy}")
            bench.drive(fix, source, (f"{source}s_p", f"{source}s_n"), nets, level)
            pins.update({pin_p: nets[0], pin_n: nets[1]})
        pins.update({"Q_P": f"q_p{copy}", "Q_N": f"q_n{copy}", "EN": "en_dut", "VB": "vb",
                     "VCC": "vccd", "VEE": f"veed{copy}"})
        fix.cells.append((f"XDUT{copy}", CELL, pins))
        fix.cells.append((f"XLOAD{copy}", "gs_buf_1",
                          {"A_P": f"q_p{copy}", "A_N": f"q_n{copy}", "Y_P": f"l_p{copy}",
                           "Y_N": f"l_n{copy}", "EN": "en", "VB": "vb", "VCC": "vcc",
                           "VEE": "0"}))
    return fix


class Bench:
    """One corner's runs of the bench, on fixtures that the level rule has passed."""

    def __init__(self, setup, fixtures=None, runner=None):
        self.setup = setup
        self.params = bench.cell_params(CELL)
        self.sub = bench.read_subckt(setup.netlists[CELL], CELL)
        self.fixtures = fixtures or {"one": fixture(), "two": fixture(tuple(COPIES))}
        self.kinds = bench.kinds_of(CELLS)
        self.ports = bench.ports_of(setup, CELLS)
        for fix in self.fixtures.values():
            fix.check(self.kinds)
        self.dut = bench.placed(self.fixtures["one"], "XDUT", self.sub)
        self.copies = {c: bench.placed(self.fixtures["two"], f"XDUT{c}", self.sub)
                       for c in COPIES}
        self.runner = spice.Runner(setup.folder) if runner is None else runner

    def body(self, which, vdd, waves, dut_en=EN_HIGH, en_edge=None):
        """The deck body of fixture WHICH with source pairs WAVES {source: (P, N)}; with
        EN_EDGE every cell's EN rises once from low."""
        fix = self.fixtures[which]
        fix.check(self.kinds)
        lines = bench.supply_lines(vdd, dut_en, en_edge)
        if which == "two":
            lines += [f"VEED{c} veed{c} 0 0" for c in COPIES]
        for source, (wave_p, wave_n) in waves.items():
            lines += bench.pair_sources(source, (f"{source}s_p", f"{source}s_n"), wave_p,
                                        wave_n)
        return lines + fix.lines(self.ports)

    def dc_waves(self, copy, bits, vdd):
        low, high = bench.l1_levels(self.params, vdd)
        return {sources(copy)[name]: bench.dc_pair(bits[name], low, high) for name in INPUTS}

    # -------------------------------------------------------------- DC

    def state_table(self, states=("transparent",)):
        """{state: {input of a copy: bit}} as the op deck's sources take them."""
        return {state: {f"{name}{copy}": bits[name] for copy, bits in STATES[state].items()
                        for name in INPUTS}
                for state in states}

    def all_sources(self):
        return {f"{name}{copy}": sources(copy)[name] for copy in COPIES for name in INPUTS}

    def off_devices(self):
        """The lower device that feeds the unselected pair: the hold pair's while CK is
        high, the data pair's while CK is low."""
        return {1: bench.device_by_base(self.sub, "CK_N").name,
                0: bench.device_by_base(self.sub, "CK_P").name}

    def probes(self):
        probes = []
        for copy, dut in self.copies.items():
            probes += [f"v(q_p{copy})", f"v(q_n{copy})", f"i(veed{copy})"]
            probes += [bench.hbt_current(dut, d) for d in self.off_devices().values()]
        for dut in self.copies.values():
            probes += [v for v in dut.vectors() if v not in probes]
        return probes

    def dc_control(self):
        """Control lines of the transparent states at VCC and VCC + 5 %, and the vectors
        printed."""
        probes = ["v(rl_q_p)", *self.probes()]
        steps = []
        for tag, supply in (("", self.setup.vdd), ("hi_", self.setup.vdd * HI_SUPPLY)):
            low, high = bench.l1_levels(self.params, supply)
            steps.append(f"alter VCC dc={supply}")
            steps += bench.state_steps(self.state_table(), self.all_sources(),
                                       " ".join(probes), low, high, tag)
        return "\n".join(steps), probes

    def dc(self):
        """Both copies transparent at VCC and VCC + 5 %, and the load resistor alone."""
        waves = {}
        for copy in COPIES:
            waves.update(self.dc_waves(copy, STATES["transparent"][copy], self.setup.vdd))
        body = self.body("two", self.setup.vdd, waves)
        loads, _ = bench.load_alone(self.setup, CELL, self.sub, "Q_P", self.params.itail)
        control, probes = self.dc_control()
        output = self.runner.run("dc", self.setup.deck(f"{CELL} dc states",
                                                       "\n".join(body + loads), control))
        names = [tag + "transparent" for tag in ("", "hi_")]
        return bench.states(output, {n: probes for n in names})

    def hold(self, tag, vdd):
        """Both copies store their bit, CK falls, D flips; the values at the end."""
        half = 0.5 / SLOW_HZ
        low, high = bench.l1_levels(self.params, vdd)
        waves = {}
        for copy, bit in COPIES.items():
            names = sources(copy)
            waves[names["CK"]] = (bench.pwl(1, [(half, 0)], low, high),
                                  bench.pwl(0, [(half, 1)], low, high))
            waves[names["D"]] = (bench.pwl(bit, [(2 * half, 1 - bit)], low, high),
                                 bench.pwl(1 - bit, [(2 * half, bit)], low, high))
        probes = self.probes()
        names = [f"p{k}" for k in range(len(probes))]
        step = 2 * half / STEPS_A_PERIOD
        currents = [p for p in probes if p.startswith("@")]
        control = [f"save all {' '.join(currents)}",
                   f"tran {step:.4g} {HOLD_SLOTS * half:.4g} 0 {step:.4g}"]
        control += [f"let {n} = {p}" for n, p in zip(names, probes)]
        control.append(f"wrdata {tag}hold.txt {' '.join(names)}")
        self.runner.run(f"{tag}hold", self.setup.deck(
            f"{CELL} {tag}hold", "\n".join(self.body("two", vdd, waves)), "\n".join(control)))
        record = measure.read_wrdata(self.runner.folder / f"{tag}hold.txt", names)
        return {p: float(record[n][-1]) for n, p in zip(names, probes)}

    def off(self):
        """EN low at VCC and VCC + 5 %: the one run in which the latch loses its state."""
        probes = ["i(veed)", *self.dut.vectors()]
        steps = []
        for tag, supply in (("", self.setup.vdd), ("hi_", self.setup.vdd * HI_SUPPLY)):
            low, high = bench.l1_levels(self.params, supply)
            steps.append(f"alter VCC dc={supply}")
            steps += bench.state_steps({"off": OFF_STATE}, sources(""), " ".join(probes), low,
                                       high, tag)
        body = self.body("one", self.setup.vdd, self.dc_waves("", OFF_STATE, self.setup.vdd),
                         dut_en=0)
        output = self.runner.run("off", self.setup.deck(f"{CELL} switched off",
                                                        "\n".join(body), "\n".join(steps)))
        return bench.states(output, {"off": probes, "hi_off": probes})

    def en_raise(self, vdd, edge):
        """EN raised once on the single copy's whole fixture, settled off while transparent,
        so that the follower on CK comes up with the cell; the record of the cell's nodes."""
        name = f"en_{edge}" + ("" if vdd == self.setup.vdd else "_hi")
        body = self.body("one", vdd, self.dc_waves("", OFF_STATE, vdd), en_edge=edge)
        control = "\n".join([bench.en_raise_analysis(),
                             f"wrdata {name}.txt {' '.join(self.dut.vectors())}"])
        self.runner.run(name, self.setup.deck(f"{CELL} EN raised {name}", "\n".join(body),
                                              control))
        return measure.read_wrdata(self.runner.folder / f"{name}.txt", self.dut.vectors())

    # -------------------------------------------------------------- transients

    def transient(self, name, vdd, waves, analysis):
        """One transient of the single copy with EN high; the record of its pins, its VCC
        current and its nodes."""
        vectors = ["vin_d", "vin_ck", "vout", "icc", *self.dut.vectors()]
        control = "\n".join([analysis, "let vin_d = v(d_p) - v(d_n)",
                             "let vin_ck = v(ck_p) - v(ck_n)", "let vout = v(q_p) - v(q_n)",
                             "let icc = -i(vccd)", f"wrdata {name}.txt {' '.join(vectors)}"])
        self.runner.run(name, self.setup.deck(f"{CELL} {name}",
                                              "\n".join(self.body("one", vdd, waves)),
                                              control))
        return measure.read_wrdata(self.runner.folder / f"{name}.txt", vectors)

    def delays(self):
        """{"D": worst D to Q while transparent, "CK": worst CK to Q} from one run."""
        half = 0.5 / SLOW_HZ
        low, high = bench.l1_levels(self.params, self.setup.vdd)
        waves = {}
        for name in INPUTS:
            changes = [(slot * half, bit) for slot, x, bit in DELAY_CHANGES if x == name]
            waves[sources("")[name]] = (
                bench.pwl(DELAY_START[name], changes, low, high),
                bench.pwl(1 - DELAY_START[name], [(t, 1 - b) for t, b in changes], low, high))
        step = 2 * half / STEPS_A_PERIOD
        record = self.transient("delay", self.setup.vdd, waves,
                                f"tran {step:.4g} {DELAY_SLOTS * half:.4g} 0 {step:.4g}")
        part = bench.window(record, DATA_WINDOW[0] * half, DATA_WINDOW[1] * half)
        data = measure.edge_delays(part["time"], part["vin_d"], part["vout"],
                                   after=DATA_WINDOW[0] * half)
        part = bench.window(record, CLOCK_WINDOW[0] * half, CLOCK_WINDOW[1] * half)
        clock = measure.latch_delays(part["time"], part["vin_ck"], part["vin_d"], part["vout"],
                                     after=CLOCK_WINDOW[0] * half)
        return {"D": max(d for _, d in data), "CK": max(d for _, d in clock)}

    def toggle(self, name, period, periods, vdd):
        """CK at PERIOD, starting high; D changes in the middle of every low phase, so that
        Q toggles every cycle."""
        low, high = bench.l1_levels(self.params, vdd)
        clock = bench.pulse_pair(high, low, period, delay=period / 2)
        data = bench.pulse_pair(low, high, 2 * period, delay=0.75 * period)
        waves = {sources("")["CK"]: clock, sources("")["D"]: data}
        return self.transient(name, vdd, waves, bench.tran(period, periods))


def supply_waves(corner, folder, rate, periods):
    """The cell's supply current clocked at RATE with Q toggling every cycle, as in the
    ripple run, on build/pex: {cell: (time, current)}. No kit cell is a latch of this kind."""
    run = Bench(bench.local_setup(CELL, corner, folder, others=CELLS[1:]))
    record = run.toggle("wave", 1 / rate, periods, run.setup.vdd)
    return {CELL: (record["time"], record["icc"])}


def figures(setup, fixtures=None, runner=None):
    run = Bench(setup, fixtures, runner)
    params = run.params
    limits = bench.hbt_limits()
    result = {}

    # dc states of both copies and the switched-off tree
    dc = run.dc()
    rl = dc["transparent"]["v(rl_q_p)"] / params.itail
    dc["hold"] = run.hold("", setup.vdd)
    dc["hi_hold"] = run.hold("hi_", setup.vdd * HI_SUPPLY)
    for copy in COPIES:
        bench.check_states(dc, {tag + s: expected(copy, b[copy]) for tag in ("", "hi_")
                                for s, b in STATES.items()},
                           f"v(q_p{copy})", f"v(q_n{copy})", params.swing / 2)
    off = run.off()
    lower = run.off_devices()
    swings, errors, ir_errors, itails, off_shares = [], [], [], [], []
    for state, by_copy in STATES.items():
        values = dc[state]
        itail = sum(values[f"i(veed{c})"] for c in COPIES) / len(COPIES)
        itails.append(itail)
        for swing in (values["v(q_p1)"] - values["v(q_p0)"],
                      values["v(q_n0)"] - values["v(q_n1)"]):
            swings.append(swing)
            errors.append(100 * (swing - params.swing) / params.swing)
            ir_errors.append(100 * (swing - itail * rl) / (itail * rl))
        for copy, dut in run.copies.items():
            unselected = values[bench.hbt_current(dut, lower[by_copy[copy]["CK"]])]
            off_shares.append(100 * abs(unselected) / values[f"i(veed{copy})"])
    off_shares.append(100 * abs(off["off"]["i(veed)"]) / (sum(itails) / len(itails)))
    result["swing_err_pct"] = max(errors, key=abs)
    result["swing_ir_err_pct"] = max(ir_errors, key=abs)
    result["off_pct"] = max(off_shares)
    result["itail_err_pct"] = max((100 * (i - params.itail) / params.itail for i in itails),
                                  key=abs)

    # D to Q while transparent and CK to Q
    delays = run.delays()
    result["delay_ps"] = max(delays.values()) * 1e12

    # fmax of the clock by bisection
    swing = min(swings)
    probes = []

    def passes(rate):
        probes.append(rate)
        record = run.toggle(f"probe_{len(probes)}", 1 / rate, PROBE_PERIODS, setup.vdd)
        return measure.latch_full_swing(record["time"], record["vin_ck"], record["vin_d"],
                                        record["vout"], swing, after=PROBE_PERIODS / 2 / rate)

    fmax = bench.find_fmax(passes, delays["CK"], FMAX_SCALE)
    result["fmax_ghz"] = fmax / 1e9

    # ripple, power, soa and mos toggling at fmax, over whole periods of Q
    period = 1 / fmax
    settle = TOGGLE_PERIODS / 2 * period
    fast = run.toggle("toggle", period, TOGGLE_PERIODS, setup.vdd)
    result.update(bench.supply_figures(fast, 2 * period, settle, setup.vdd))
    hot = run.toggle("toggle_hi", period, TOGGLE_PERIODS, setup.vdd * HI_SUPPLY)

    # soa and mos, worst over both copies' states, the toggling runs and the EN raises
    soa, soa_hi, mos = [], [], []
    for dut in run.copies.values():
        soa += [bench.soa(dut, dc[s], limits) for s in STATES]
        soa_hi += [bench.soa(dut, dc["hi_" + s], limits) for s in STATES]
        mos += [bench.mos(dut, dc[s]) for s in STATES]
    soa += [bench.soa(run.dut, off["off"], limits), bench.soa(run.dut, fast, limits)]
    soa_hi += [bench.soa(run.dut, off["hi_off"], limits), bench.soa(run.dut, hot, limits)]
    mos += [bench.mos(run.dut, off["off"]), bench.mos(run.dut, fast)]

    # EN raised on the settled-off fixture, at VCC and VCC + 5 %
    raised = [run.en_raise(setup.vdd, edge) for edge in EN_EDGES]
    raised_hi = [run.en_raise(setup.vdd * HI_SUPPLY, edge) for edge in EN_EDGES]
    soa += [bench.soa(run.dut, record, limits) for record in raised]
    soa_hi += [bench.soa(run.dut, record, limits) for record in raised_hi]
    mos += [bench.mos(run.dut, record) for record in raised + raised_hi]
    result["soa_ratio"] = bench.worst_of(soa)
    result["soa_hi_ratio"] = bench.worst_of(soa_hi)
    result["mos_ratio"] = bench.worst_of(mos)
    result["runs"] = run.runner.runs
    return result


if __name__ == "__main__":
    sys.exit(bench.run_main(figures, CELL, others=CELLS[1:]))
