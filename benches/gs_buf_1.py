"""Bench of gs_buf_1."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gesteer import bench, measure, spice  # noqa: E402
from gesteer.bench import (EDGE_S, EN_EDGES, EN_HIGH, HI_SUPPLY, PROBE_PERIODS,  # noqa: E402
                           SLOW_HZ, SLOW_PERIODS, TOGGLE_PERIODS, Instance, kit_chain, kit_run,
                           tran)

CELL = "gs_buf_1"
STAGES = 5                     # the cell under test is stage 3 of a chain of five
DUT = 3


def chain(params, vdd, period, periods):
    """The deck body of a gs_buf chain toggling at `period`, and its analysis line."""
    low, high = bench.l1_levels(params, vdd)
    edge = min(EDGE_S, period / 10)
    width = period / 2 - edge
    lines = [f"VCC vcc 0 {vdd}", f"VEN en 0 {EN_HIGH}", "XBIAS vb vcc 0 gs_bias",
             f"VSP n0_p 0 pulse({low} {high} 0 {edge} {edge} {width} {period})",
             f"VSN n0_n 0 pulse({high} {low} 0 {edge} {edge} {width} {period})",
             "VCCD vccd vcc 0"]
    for stage in range(1, STAGES + 1):
        supply = "vccd" if stage == DUT else "vcc"
        lines.append(f"X{stage} n{stage - 1}_p n{stage - 1}_n n{stage}_p n{stage}_n en vb "
                     f"{supply} 0 {CELL}")
    return "\n".join(lines), tran(period, periods)


def dut_instance(sub):
    return Instance(f"X{DUT}", sub, [f"n{DUT - 1}_p", f"n{DUT - 1}_n", f"n{DUT}_p",
                                     f"n{DUT}_n", "en", "vb", "vccd", "0"])


def toggle(setup, runner, params, sub, vdd, period, periods, name):
    """One transient of the chain; the records of the cell under test."""
    body, analysis = chain(params, vdd, period, periods)
    dut = dut_instance(sub)
    vectors = ["vin", "vout", "icc", *dut.vectors()]
    control = "\n".join([
        analysis,
        f"let vin = v(n{DUT - 1}_p) - v(n{DUT - 1}_n)",
        f"let vout = v(n{DUT}_p) - v(n{DUT}_n)",
        "let icc = -i(vccd)",
        f"wrdata {name}.txt {' '.join(vectors)}"])
    runner.run(name, setup.deck(f"{CELL} chain {name}", body, control))
    return measure.read_wrdata(runner.folder / f"{name}.txt", vectors), dut


def supply_waves(corner, folder, rate, periods):
    """The supply current of the cell and of sg13g2_buf_1, each at its own pin in its chain,
    toggling at RATE on build/pex: {cell: (time, current)}."""
    setup = bench.local_setup(CELL, corner, folder)
    params = bench.cell_params(CELL)
    sub = bench.read_subckt(setup.netlists[CELL], CELL)
    runner = spice.Runner(folder)
    period = 1 / rate
    record, _ = toggle(setup, runner, params, sub, setup.vdd, period, periods, "wave")

    # kit chain, metered at its third stage
    body, analysis = kit_chain(period, periods)
    control = "\n".join([analysis, "let ikit = -i(vddkd)", "wrdata kit_wave.txt ikit"])
    runner.run("kit_wave", setup.deck("sg13g2_buf_1 chain kit_wave", body, control))
    kit = measure.read_wrdata(runner.folder / "kit_wave.txt", ["ikit"])
    return {CELL: (record["time"], record["icc"]), "sg13g2_buf_1": (kit["time"], kit["ikit"])}


def dc(setup, runner, params, sub):
    """Both input states and EN low, at VCC and at VCC + 5 %, and the load resistor alone."""
    vdd = setup.vdd
    low, high = bench.l1_levels(params, vdd)
    body = [f"VCC vcc 0 {vdd}", f"VEN en 0 {EN_HIGH}", "XBIAS vb vcc 0 gs_bias",
            f"VAP a_p 0 {high}", f"VAN a_n 0 {low}",
            "VCCD vccd vcc 0", "VEED veed 0 0",
            f"XDUT a_p a_n y_p y_n en vb vccd veed {CELL}",
            f"XLOAD y_p y_n l_p l_n en vb vcc 0 {CELL}"]
    dut = Instance("XDUT", sub, ["a_p", "a_n", "y_p", "y_n", "en", "vb", "vccd", "veed"])

    # load resistor alone, at the tail current
    loads, rl_node = bench.load_alone(setup, CELL, sub, "Y_P", params.itail)
    body += loads

    probes = ["v(y_p)", "v(y_n)", "i(veed)", rl_node, *dut.vectors()]
    printed = " ".join(probes)
    steps = []
    for tag, supply in (("", vdd), ("hi_", vdd * HI_SUPPLY)):
        low, high = bench.l1_levels(params, supply)
        steps += [f"alter VCC dc={supply}", f"alter VEN dc={EN_HIGH}",
                  f"alter VAP dc={high}", f"alter VAN dc={low}", "op",
                  f"echo @@ {tag}one", f"print {printed}",
                  f"alter VAP dc={low}", f"alter VAN dc={high}", "op",
                  f"echo @@ {tag}zero", f"print {printed}",
                  "alter VEN dc=0", "op", f"echo @@ {tag}off", f"print {printed}"]
    output = runner.run("dc", setup.deck(f"{CELL} dc states", "\n".join(body),
                                         "\n".join(steps)))
    names = ["one", "zero", "off", "hi_one", "hi_zero", "hi_off"]
    return bench.states(output, {n: probes for n in names}), dut


def en_raise(setup, runner, params, sub, vdd, edge):
    """EN raised once on a driver, the cell and its load, all settled off, with A held at 1;
    the cell's placed view and the record of its nodes."""
    low, high = bench.l1_levels(params, vdd)
    body = [f"VCC vcc 0 {vdd}", "VCCD vccd vcc 0", "XBIAS vb vcc 0 gs_bias",
            *bench.en_raise_lines(edge), f"VAP a_p 0 {high}", f"VAN a_n 0 {low}",
            f"XDRV a_p a_n d_p d_n en vb vcc 0 {CELL}",
            f"XDUT d_p d_n y_p y_n en_dut vb vccd 0 {CELL}",
            f"XLOAD y_p y_n l_p l_n en vb vcc 0 {CELL}"]
    dut = Instance("XDUT", sub, ["d_p", "d_n", "y_p", "y_n", "en_dut", "vb", "vccd", "0"])
    name = f"en_{edge}" + ("" if vdd == setup.vdd else "_hi")
    control = "\n".join([bench.en_raise_analysis(),
                         f"wrdata {name}.txt {' '.join(dut.vectors())}"])
    runner.run(name, setup.deck(f"{CELL} EN raised {name}", "\n".join(body), control))
    return dut, measure.read_wrdata(runner.folder / f"{name}.txt", dut.vectors())


def figures(setup):
    params = bench.cell_params(CELL)
    sub = bench.read_subckt(setup.netlists[CELL], CELL)
    limits = bench.hbt_limits()
    runner = spice.Runner(setup.folder)
    result = {}

    # dc states
    dc_values, dut = dc(setup, runner, params, sub)
    one, zero, off = dc_values["one"], dc_values["zero"], dc_values["off"]
    swings = {"Y_P": one["v(y_p)"] - zero["v(y_p)"], "Y_N": zero["v(y_n)"] - one["v(y_n)"]}
    itail = (one["i(veed)"] + zero["i(veed)"]) / 2
    rl = one["v(rl_y_p)"] / params.itail
    errors = [100 * (s - params.swing) / params.swing for s in swings.values()]
    ir_errors = [100 * (s - itail * rl) / (itail * rl) for s in swings.values()]
    result["swing_err_pct"] = max(errors, key=abs)
    result["swing_ir_err_pct"] = max(ir_errors, key=abs)
    result["off_pct"] = 100 * abs(off["i(veed)"]) / itail
    result["itail_err_pct"] = 100 * (itail - params.itail) / params.itail

    # delay and the 1 GHz ripple
    slow_period = 1 / SLOW_HZ
    slow_after = SLOW_PERIODS / 2 * slow_period
    slow, _ = toggle(setup, runner, params, sub, setup.vdd, slow_period, SLOW_PERIODS, "slow")
    delays = measure.edge_delays(slow["time"], slow["vin"], slow["vout"], after=slow_after)
    delay = max(d for _, d in delays)
    result["delay_ps"] = delay * 1e12
    result.update(bench.supply_figures(slow, slow_period, slow_after, setup.vdd, "_1g"))
    kit = kit_run(setup, runner, slow_period, SLOW_PERIODS, "kit_slow")
    result["kit_delay_ps"] = kit["delay"] * 1e12
    result["kit_ripple_1g_pct"] = kit["ripple"]
    result["kit_power_1g_uw"] = kit["power"] * 1e6

    # fmax by bisection
    swing = min(swings.values())

    def passes(rate):
        record, _ = toggle(setup, runner, params, sub, setup.vdd, 1 / rate, PROBE_PERIODS,
                           f"probe_{len(probes) + 1}")
        probes.append(rate)
        return measure.full_swing(record["time"], record["vin"], record["vout"], swing,
                                  after=PROBE_PERIODS / 2 / rate)

    probes = []
    fmax = bench.find_fmax(passes, delay)
    result["fmax_ghz"] = fmax / 1e9

    # ripple, soa and mos toggling at fmax
    period = 1 / fmax
    settle = TOGGLE_PERIODS / 2 * period
    fast, dut_fast = toggle(setup, runner, params, sub, setup.vdd, period, TOGGLE_PERIODS,
                            "toggle")
    result.update(bench.supply_figures(fast, period, settle, setup.vdd))
    kit = kit_run(setup, runner, period, TOGGLE_PERIODS, "kit_toggle")
    result["kit_ripple_pct"] = kit["ripple"]
    result["kit_power_uw"] = kit["power"] * 1e6
    hot, _ = toggle(setup, runner, params, sub, setup.vdd * HI_SUPPLY, period, TOGGLE_PERIODS,
                    "toggle_hi")

    # EN raised on the settled-off chain, at VCC and VCC + 5 %
    raised = [en_raise(setup, runner, params, sub, setup.vdd, edge) for edge in EN_EDGES]
    raised_hi = [en_raise(setup, runner, params, sub, setup.vdd * HI_SUPPLY, edge)
                 for edge in EN_EDGES]

    # soa and mos, worst over states, toggling runs and EN raises
    result.update(bench.limit_figures(dut, dc_values, dut_fast, fast, hot, limits, raised,
                                      raised_hi))
    result["runs"] = runner.runs
    return result


if __name__ == "__main__":
    sys.exit(bench.run_main(figures, CELL))
