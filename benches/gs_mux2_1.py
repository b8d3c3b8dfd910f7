"""Bench of gs_mux2_1."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gesteer import bench, measure, spice  # noqa: E402
from gesteer.bench import (EN_EDGES, EN_HIGH, HI_SUPPLY, KIT_VDD, PROBE_PERIODS,  # noqa: E402
                           SLOW_HZ, STEPS_A_PERIOD, TOGGLE_PERIODS, Fixture)

CELL = "gs_mux2_1"
CELLS = (CELL, "gs_buf_1", "gs_ef_1", "gs_bias")

# input pairs, their level and the source pair that drives each
INPUTS = {"A": ("A_P", "A_N", "L1"), "B": ("B_P", "B_N", "L1"), "S": ("S_P", "S_N", "L2")}
SOURCES = {name: name.lower() for name in INPUTS}

# DC states, each select with the unselected data opposite to the selected one
STATES = {"a1": {"S": 0, "A": 1, "B": 0}, "a0": {"S": 0, "A": 0, "B": 1},
          "b1": {"S": 1, "A": 0, "B": 1}, "b0": {"S": 1, "A": 1, "B": 0}}
SELECTS = {0: ("a1", "a0"), 1: ("b1", "b0")}      # (output high, output low) of each select
OFF_STATE = "a1"

# Delay run in half periods of SLOW_HZ: each input toggles four times in its own window
# while the others hold values that pass it to Y.
DELAY_START = {"S": 0, "A": 0, "B": 0}
DELAY_CHANGES = [(1, "A", 1), (2, "A", 0), (3, "A", 1), (4, "A", 0),
                 (5, "S", 1), (6, "B", 1), (7, "B", 0), (8, "B", 1), (9, "B", 0),
                 (10, "B", 1), (11, "S", 0), (12, "S", 1), (13, "S", 0), (14, "S", 1)]
DELAY_WINDOWS = {"A": (0.5, 4.9), "B": (5.5, 9.9), "S": (10.5, 14.9)}
DELAY_SLOTS = 15

# the other inputs while one toggles alone, so that Y follows it
TOGGLE_HOLD = {"A": {"S": 0, "B": 1}, "B": {"S": 1, "A": 0}, "S": {"A": 0, "B": 1}}

KIT_CELL = "sg13g2_mux2_1"
KIT_PINS = {"A": "A0", "B": "A1", "S": "S"}
KIT_PORTS = ("X", "A0", "A1", "S", "VDD", "VSS")


def select(bits):
    """The mux's logic: Y = S ? B : A."""
    return bits["B"] if bits["S"] else bits["A"]


def fixture():
    """Every input pair driven through two gs_buf stages from its source pair, S through a
    gs_ef after them, and Y loaded by a gs_buf input."""
    fix = Fixture([], {"en": "cmos", "en_dut": "cmos"})
    pins = {}
    for name, (pin_p, pin_n, level) in INPUTS.items():
        low = name.lower()
        bench.drive(fix, low, (f"{low}0_p", f"{low}0_n"), (f"{low}_p", f"{low}_n"), level)
        pins.update({pin_p: f"{low}_p", pin_n: f"{low}_n"})
    pins.update({"Y_P": "y_p", "Y_N": "y_n", "EN": "en_dut", "VB": "vb", "VCC": "vccd",
                 "VEE": "veed"})
    fix.cells.append(("XDUT", CELL, pins))
    fix.cells.append(("XLOAD", "gs_buf_1", {"A_P": "y_p", "A_N": "y_n", "Y_P": "l_p",
                                            "Y_N": "l_n", "EN": "en", "VB": "vb",
                                            "VCC": "vcc", "VEE": "0"}))
    return fix


class Bench:
    """One corner's runs of the bench, all on one fixture that the level rule has passed."""

    def __init__(self, setup, fix=None, runner=None):
        self.setup = setup
        self.params = bench.cell_params(CELL)
        self.sub = bench.read_subckt(setup.netlists[CELL], CELL)
        self.fixture = fixture() if fix is None else fix
        self.kinds = bench.kinds_of(CELLS)
        self.ports = bench.ports_of(setup, CELLS)
        self.fixture.check(self.kinds)
        self.dut = bench.placed(self.fixture, "XDUT", self.sub)
        self.runner = spice.Runner(setup.folder) if runner is None else runner

    def body(self, vdd, waves, dut_en=EN_HIGH, en_edge=None):
        """The deck body with source pairs WAVES {input: (wave P, wave N)}; with EN_EDGE every
        cell's EN rises once from low."""
        self.fixture.check(self.kinds)
        lines = bench.supply_lines(vdd, dut_en, en_edge)
        for name, (wave_p, wave_n) in waves.items():
            low = SOURCES[name]
            lines += bench.pair_sources(low, (f"{low}0_p", f"{low}0_n"), wave_p, wave_n)
        return lines + self.fixture.lines(self.ports)

    def dc_waves(self, bits, vdd):
        low, high = bench.l1_levels(self.params, vdd)
        return {name: bench.dc_pair(bits[name], low, high) for name in INPUTS}

    # -------------------------------------------------------------- DC

    def off_devices(self):
        """The lower device that feeds the unselected pair, for each select."""
        return {0: bench.device_by_base(self.sub, "S_P").name,
                1: bench.device_by_base(self.sub, "S_N").name}

    def dc_control(self):
        """Control lines of the DC states at VCC and VCC + 5 %, and the vectors printed."""
        lower = [bench.hbt_current(self.dut, d) for d in self.off_devices().values()]
        probes = ["v(y_p)", "v(y_n)", "i(veed)", "v(rl_y_p)", *lower, *self.dut.vectors()]
        steps = []
        for tag, supply in (("", self.setup.vdd), ("hi_", self.setup.vdd * HI_SUPPLY)):
            low, high = bench.l1_levels(self.params, supply)
            steps.append(f"alter VCC dc={supply}")
            steps += bench.state_steps(STATES, SOURCES, " ".join(probes), low, high, tag)
        return "\n".join(steps), probes

    def dc(self):
        """Each state at VCC and VCC + 5 %, and the load resistor alone."""
        body = self.body(self.setup.vdd, self.dc_waves(STATES[OFF_STATE], self.setup.vdd))
        loads, _ = bench.load_alone(self.setup, CELL, self.sub, "Y_P", self.params.itail)
        control, probes = self.dc_control()
        output = self.runner.run("dc", self.setup.deck(f"{CELL} dc states",
                                                       "\n".join(body + loads), control))
        names = [tag + state for tag in ("", "hi_") for state in STATES]
        values = bench.states(output, {n: probes for n in names})
        bench.check_states(values, {tag + s: select(b) for tag in ("", "hi_")
                                    for s, b in STATES.items()}, "v(y_p)", "v(y_n)",
                           self.params.swing / 2)
        return values

    def off(self):
        """The cell's EN low at VCC and VCC + 5 %, its inputs at one state."""
        probes = ["i(veed)", *self.dut.vectors()]
        steps = []
        for tag, supply in (("", self.setup.vdd), ("hi_", self.setup.vdd * HI_SUPPLY)):
            low, high = bench.l1_levels(self.params, supply)
            steps.append(f"alter VCC dc={supply}")
            steps += bench.state_steps({"off": STATES[OFF_STATE]}, SOURCES,
                                       " ".join(probes), low, high, tag)
        body = self.body(self.setup.vdd, self.dc_waves(STATES[OFF_STATE], self.setup.vdd),
                         dut_en=0)
        output = self.runner.run("off", self.setup.deck(f"{CELL} switched off",
                                                        "\n".join(body), "\n".join(steps)))
        return bench.states(output, {"off": probes, "hi_off": probes})

    def en_raise(self, vdd, edge):
        """EN raised once on the whole fixture, settled off at one state, so that the
        follower on S comes up with the cell; the record of the cell's nodes."""
        name = f"en_{edge}" + ("" if vdd == self.setup.vdd else "_hi")
        body = self.body(vdd, self.dc_waves(STATES[OFF_STATE], vdd), en_edge=edge)
        control = "\n".join([bench.en_raise_analysis(),
                             f"wrdata {name}.txt {' '.join(self.dut.vectors())}"])
        self.runner.run(name, self.setup.deck(f"{CELL} EN raised {name}", "\n".join(body),
                                              control))
        return measure.read_wrdata(self.runner.folder / f"{name}.txt", self.dut.vectors())

    # -------------------------------------------------------------- transients

    def transient(self, name, vdd, waves, analysis, toggled):
        """One transient; the record of the cell's pins, its VCC current and its nodes.
        vin_X is input X at the cell's pins, for each X in TOGGLED."""
        vectors = [f"vin_{x.lower()}" for x in toggled] + ["vout", "icc", *self.dut.vectors()]
        lets = [f"let vin_{x.lower()} = v({x.lower()}_p) - v({x.lower()}_n)" for x in toggled]
        control = "\n".join([analysis, *lets, "let vout = v(y_p) - v(y_n)",
                             "let icc = -i(vccd)", f"wrdata {name}.txt {' '.join(vectors)}"])
        self.runner.run(name, self.setup.deck(f"{CELL} {name}",
                                              "\n".join(self.body(vdd, waves)), control))
        return measure.read_wrdata(self.runner.folder / f"{name}.txt", vectors)

    def delay_waves(self, low, high, edge=bench.EDGE_S):
        half = 0.5 / SLOW_HZ
        waves = {}
        for name in INPUTS:
            changes = [(slot * half, bit) for slot, x, bit in DELAY_CHANGES if x == name]
            waves[name] = (bench.pwl(DELAY_START[name], changes, low, high, edge),
                           bench.pwl(1 - DELAY_START[name], [(t, 1 - b) for t, b in changes],
                                     low, high, edge))
        return waves

    def delays(self):
        """{input: worst delay to Y} from one run through the delay schedule."""
        half = 0.5 / SLOW_HZ
        low, high = bench.l1_levels(self.params, self.setup.vdd)
        step = 2 * half / STEPS_A_PERIOD
        analysis = f"tran {step:.4g} {DELAY_SLOTS * half:.4g} 0 {step:.4g}"
        record = self.transient("delay", self.setup.vdd, self.delay_waves(low, high), analysis,
                                INPUTS)
        worst = {}
        for name, (start, end) in DELAY_WINDOWS.items():
            part = bench.window(record, start * half, end * half)
            delays = measure.edge_delays(part["time"], part[f"vin_{name.lower()}"],
                                         part["vout"], after=start * half)
            worst[name] = max(d for _, d in delays)
        return worst

    def toggle_waves(self, name, period, vdd):
        low, high = bench.l1_levels(self.params, vdd)
        waves = {x: bench.dc_pair(bit, low, high) for x, bit in TOGGLE_HOLD[name].items()}
        waves[name] = bench.pulse_pair(low, high, period)
        return waves

    def toggle(self, name, input_name, period, periods, vdd):
        return self.transient(name, vdd, self.toggle_waves(input_name, period, vdd),
                              bench.tran(period, periods), [input_name])

    # -------------------------------------------------------------- the kit's mux

    def kit_body(self, waves):
        """The kit's mux2 between two sg13g2_buf_1 stages on each input and one as its load,
        at its own 1.2 V supply through VDDKD."""
        lines = [f"VDDK vddk 0 {KIT_VDD}", "VDDKD vddkd vddk 0"]
        for name, wave in waves.items():
            low = name.lower()
            lines += [f"VK{name} k{low}0 0 {wave}",
                      f"XK{name}1 k{low}1 k{low}0 vddk 0 sg13g2_buf_1",
                      f"XK{name}2 k{low} k{low}1 vddk 0 sg13g2_buf_1"]
        pins = {KIT_PINS[name]: f"k{name.lower()}" for name in INPUTS}
        pins.update({"X": "kx", "VDD": "vddkd", "VSS": "0"})
        lines.append(f"XKDUT {' '.join(pins[p] for p in KIT_PORTS)} {KIT_CELL}")
        lines.append("XKLOAD kl kx vddk 0 sg13g2_buf_1")
        return lines

    def kit_run(self, name, waves, analysis, toggled):
        vectors = [f"kin_{x.lower()}" for x in toggled] + ["kout", "ikit"]
        lets = [f"let kin_{x.lower()} = v(k{x.lower()}) - {KIT_VDD / 2}" for x in toggled]
        control = "\n".join([analysis, *lets, f"let kout = v(kx) - {KIT_VDD / 2}",
                             "let ikit = -i(vddkd)", f"wrdata {name}.txt {' '.join(vectors)}"])
        self.runner.run(name, self.setup.deck(f"{KIT_CELL} {name}",
                                              "\n".join(self.kit_body(waves)), control))
        return measure.read_wrdata(self.runner.folder / f"{name}.txt", vectors)

    def kit_delay(self):
        """The kit cell's worst input to X delay through the same schedule."""
        half = 0.5 / SLOW_HZ
        step = 2 * half / STEPS_A_PERIOD
        analysis = f"tran {step:.4g} {DELAY_SLOTS * half:.4g} 0 {step:.4g}"
        waves = {name: p for name, (p, _) in self.delay_waves(0, KIT_VDD).items()}
        record = self.kit_run("kit_delay", waves, analysis, INPUTS)
        worst = 0.0
        for name, (start, end) in DELAY_WINDOWS.items():
            part = bench.window(record, start * half, end * half)
            delays = measure.edge_delays(part["time"], part[f"kin_{name.lower()}"],
                                         part["kout"], after=start * half)
            worst = max(worst, max(d for _, d in delays))
        return worst

    def kit_toggle_waves(self, input_name, period):
        waves = {x: f"dc {KIT_VDD * bit}" for x, bit in TOGGLE_HOLD[input_name].items()}
        waves[input_name] = bench.pulse_pair(0, KIT_VDD, period)[0]
        return waves

    def kit_toggle(self, input_name, period):
        """Ripple and power of the kit cell with INPUT_NAME toggling at PERIOD."""
        record = self.kit_run("kit_toggle", self.kit_toggle_waves(input_name, period),
                              bench.tran(period, TOGGLE_PERIODS), [input_name])
        settle = TOGGLE_PERIODS / 2 * period
        return {"ripple": measure.ripple_pct(record["time"], record["ikit"], period, settle),
                "power": KIT_VDD * measure.mean_current(record["time"], record["ikit"],
                                                        period, settle)}


def supply_waves(corner, folder, rate, periods):
    """The supply current of the cell and of sg13g2_mux2_1, each at its own pin, with the
    slowest input toggling at RATE as in the ripple run, on build/pex: {cell: (time,
    current)}. The slowest input comes from a delay run of its own."""
    run = Bench(bench.local_setup(CELL, corner, folder, others=CELLS[1:]))
    delays = run.delays()
    slowest = max(delays, key=delays.get)
    period = 1 / rate
    record = run.toggle("wave", slowest, period, periods, run.setup.vdd)
    kit = run.kit_run("kit_wave", run.kit_toggle_waves(slowest, period),
                      bench.tran(period, periods), [slowest])
    return {CELL: (record["time"], record["icc"]), KIT_CELL: (kit["time"], kit["ikit"])}


def figures(setup, fix=None, runner=None):
    run = Bench(setup, fix, runner)
    params = run.params
    limits = bench.hbt_limits()
    result = {}

    # dc states and the switched-off tree
    dc = run.dc()
    off = run.off()
    swings, errors, ir_errors, itails, off_shares = [], [], [], [], []
    rl = dc[OFF_STATE]["v(rl_y_p)"] / params.itail
    lower = run.off_devices()
    for sel, (one, zero) in SELECTS.items():
        high, low = dc[one], dc[zero]
        itail = (high["i(veed)"] + low["i(veed)"]) / 2
        itails.append(itail)
        for swing in (high["v(y_p)"] - low["v(y_p)"], low["v(y_n)"] - high["v(y_n)"]):
            swings.append(swing)
            errors.append(100 * (swing - params.swing) / params.swing)
            ir_errors.append(100 * (swing - itail * rl) / (itail * rl))
        for state in (one, zero):
            unselected = dc[state][bench.hbt_current(run.dut, lower[sel])]
            off_shares.append(100 * abs(unselected) / dc[state]["i(veed)"])
    itail = sum(itails) / len(itails)
    off_shares.append(100 * abs(off["off"]["i(veed)"]) / itail)
    result["swing_err_pct"] = max(errors, key=abs)
    result["swing_ir_err_pct"] = max(ir_errors, key=abs)
    result["off_pct"] = max(off_shares)
    result["itail_err_pct"] = max((100 * (i - params.itail) / params.itail for i in itails),
                                  key=abs)

    # delay of every input, and the kit cell's through the same schedule
    delays = run.delays()
    slowest = max(delays, key=delays.get)
    result["delay_ps"] = delays[slowest] * 1e12
    result["kit_delay_ps"] = run.kit_delay() * 1e12

    # fmax on the slowest input by bisection
    swing = min(swings)
    probes = []

    def passes(rate):
        probes.append(rate)
        record = run.toggle(f"probe_{len(probes)}", slowest, 1 / rate, PROBE_PERIODS,
                            setup.vdd)
        return measure.full_swing(record["time"], record[f"vin_{slowest.lower()}"],
                                  record["vout"], swing, after=PROBE_PERIODS / 2 / rate)

    fmax = bench.find_fmax(passes, delays[slowest])
    result["fmax_ghz"] = fmax / 1e9

    # ripple, power, soa and mos toggling at fmax, beside the kit cell
    period = 1 / fmax
    settle = TOGGLE_PERIODS / 2 * period
    fast = run.toggle("toggle", slowest, period, TOGGLE_PERIODS, setup.vdd)
    result.update(bench.supply_figures(fast, period, settle, setup.vdd))
    kit = run.kit_toggle(slowest, period)
    result["kit_ripple_pct"] = kit["ripple"]
    result["kit_power_uw"] = kit["power"] * 1e6
    hot = run.toggle("toggle_hi", slowest, period, TOGGLE_PERIODS, setup.vdd * HI_SUPPLY)

    # EN raised on the settled-off fixture, at VCC and VCC + 5 %
    raised = [run.en_raise(setup.vdd, edge) for edge in EN_EDGES]
    raised_hi = [run.en_raise(setup.vdd * HI_SUPPLY, edge) for edge in EN_EDGES]

    # soa and mos, worst over states, toggling runs and EN raises
    soa = [bench.soa(run.dut, dc[s], limits) for s in STATES]
    soa += [bench.soa(run.dut, off["off"], limits), bench.soa(run.dut, fast, limits)]
    soa += [bench.soa(run.dut, record, limits) for record in raised]
    soa_hi = [bench.soa(run.dut, dc["hi_" + s], limits) for s in STATES]
    soa_hi += [bench.soa(run.dut, off["hi_off"], limits), bench.soa(run.dut, hot, limits)]
    soa_hi += [bench.soa(run.dut, record, limits) for record in raised_hi]
    mos = [bench.mos(run.dut, dc[s]) for s in STATES]
    mos += [bench.mos(run.dut, off["off"]), bench.mos(run.dut, fast)]
    mos += [bench.mos(run.dut, record) for record in raised + raised_hi]
    result["soa_ratio"] = bench.worst_of(soa)
    result["soa_hi_ratio"] = bench.worst_of(soa_hi)
    result["mos_ratio"] = bench.worst_of(mos)
    result["runs"] = run.runner.runs
    return result


if __name__ == "__main__":
    sys.exit(bench.run_main(figures, CELL, others=CELLS[1:]))
