"""report_power against ngspice."""
import argparse
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import bench, liberty, measure, spice
from .characterise.deck import SLEW_SHARE
from .crosscheck import compare, within

ROOT = Path(__file__).resolve().parents[1]
CELL = "gs_buf_1"
CORNER = "tt"
DEFAULT_LIB = "lib/gesteer_tt.lib"
DEFAULT_WORK = "build/powercheck"
STA = "sta"
STA_TIMEOUT_S = 120
BAND = within(0.10)

# The data pair toggles as a 1 GHz square wave, 2 transitions a ns. Its 20-80 % time is a
# point of the Liberty's grid. EN never moves, so its transition only picks a row of the
# EN tables for the tool's default EN activity.
RATE_HZ = 1e9
SLEW_S = 20e-12
EN_SLEW_S = 100e-12
PERIODS = 12
JUDGED_PERIODS = 6
STEPS_A_PERIOD = 400

CASES = {"free": "EN unconstrained", "high": "set_case_analysis 1 on EN"}
TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", re.M)
ACTIVITY = re.compile(r"^en activity: (\S+) (\S+) (\S+)\s*$", re.M)
# report_power prints six digits, so its total can differ from the sum of its parts by their
# rounding.
SUM_TOLERANCE = 1e-5


class PowerCheckError(RuntimeError):
    pass


def say(text: str):
    print(f"powercheck: {text}", flush=True)


# ------------------------------------------------------------------ loads

def load_caps(lib_text: str) -> tuple:
    """(A_P, A_N) capacitance of CELL in the Liberty's unit (pF): the load that each output
    of the chain's last stage drives, as a third CELL would be seen by the tool."""
    try:
        cell = liberty.parse(lib_text).one("cell", CELL)
        found = [float(cell.one("pin", pin).attrs["capacitance"]) for pin in ("A_P", "A_N")]
    except (liberty.LibertyError, KeyError, ValueError) as error:
        raise PowerCheckError(f"the Liberty gives no input capacitance of {CELL}: "
                              f"{error}") from None
    if not all(math.isfinite(value) and value > 0 for value in found):
        raise PowerCheckError(f"{CELL} input capacitance {found} is not positive")
    return tuple(found)


# ------------------------------------------------------------------ ngspice

def chain_body(params, vdd: float, ports: list) -> str:
    """Two stages on VCCD, driven as a differential square wave, the second loaded by a third
    CELL. The load and gs_bias have supplies of their own, so only the two stages are
    counted, as the Liberty's leakage leaves the bias cell out."""
    low, high = bench.l1_levels(params, vdd)
    wave_p, wave_n = bench.pulse_pair(low, high, 1 / RATE_HZ, edge=SLEW_S / SLEW_SHARE)
    lines = [f"VCC vcc 0 {vdd}", "VCCD vccd vcc 0", f"VCCL vccl 0 {vdd}",
             f"VCCB vccb 0 {vdd}", "XBIAS vb vccb 0 gs_bias", f"VEN en 0 {bench.EN_HIGH}",
             f"VAP a_p 0 {wave_p}", f"VAN a_n 0 {wave_n}"]
    stages = [("X1", "a", "n1", "vccd"), ("X2", "n1", "y", "vccd"), ("XLOAD", "y", "z", "vccl")]
    for name, source, out, supply in stages:
        pins = {"A_P": f"{source}_p", "A_N": f"{source}_n", "Y_P": f"{out}_p",
                "Y_N": f"{out}_n", "EN": "en", "VB": "vb", "VCC": supply, "VEE": "0"}
        missing = [port for port in ports if port not in pins]
        if missing:
            raise PowerCheckError(f"{CELL} has port {missing[0]}, which the chain does not "
                                  "connect")
        lines.append(f"{name} {' '.join(pins[port] for port in ports)} {CELL}")
    return "\n".join(lines)


def spice_power(record: dict, vdd: float) -> float:
    """The two stages' mean VCC power over the judged periods. The last stage's output must
    follow the input, one crossing a transition."""
    period = 1 / RATE_HZ
    after = (PERIODS - JUDGED_PERIODS) * period
    t = record["time"]
    judged = t >= after
    out = record["vout"]
    found = len(measure.crossings(t[judged], out[judged]))
    if abs(found - 2 * JUDGED_PERIODS) > 1:
        raise PowerCheckError(f"the chain's output crosses {found} times in "
                              f"{JUDGED_PERIODS} periods, not {2 * JUDGED_PERIODS}")
    power = vdd * measure.mean_current(t, record["icc"], period, after)
    if not math.isfinite(power) or power <= 0:
        raise PowerCheckError(f"the chain draws {power!r} W")
    return power


def run_spice(folder: Path) -> dict:
    """ngspice of the chain at CORNER: {power, vdd, temp, runs}."""
    setup = bench.local_setup(CELL, CORNER, folder)
    params = bench.cell_params(CELL)
    ports = bench.read_subckt(setup.netlists[CELL], CELL).ports
    period = 1 / RATE_HZ
    step = period / STEPS_A_PERIOD
    control = "\n".join([f"tran {step:.4g} {PERIODS * period:.4g} 0 {step:.4g}",
                         "let icc = -i(vccd)", "let vout = v(y_p) - v(y_n)",
                         "wrdata chain.txt icc vout"])
    runner = spice.Runner(folder)
    runner.run("chain", setup.deck(f"{CELL} chain under report_power",
                                   chain_body(params, setup.vdd, ports), control))
    record = measure.read_wrdata(folder / "chain.txt", ["icc", "vout"])
    return {"power": spice_power(record, setup.vdd), "vdd": setup.vdd, "temp": setup.temp,
            "runs": runner.runs}


# ------------------------------------------------------------------ OpenSTA

def netlist() -> str:
    return "\n".join([
        f"module {CELL}_chain (a_p, a_n, en, y_p, y_n);",
        "  input a_p, a_n, en;",
        "  output y_p, y_n;",
        "  wire n1_p, n1_n;",
        f"  {CELL} x1 (.A_P(a_p), .A_N(a_n), .EN(en), .Y_P(n1_p), .Y_N(n1_n));",
        f"  {CELL} x2 (.A_P(n1_p), .A_N(n1_n), .EN(en), .Y_P(y_p), .Y_N(y_n));",
        "endmodule", ""])


def script(lib: Path, loads: tuple, case: str) -> str:
    """The Tcl of one report_power. EN gets no activity of its own, so the tool gives it
    its default, which the script prints."""
    if case not in CASES:
        raise PowerCheckError(f"unknown case {case!r}")
    lines = [f"read_liberty {{{lib}}}", "read_verilog chain.v", f"link_design {CELL}_chain",
             f"set_load {loads[0]:.6g} [get_ports y_p]",
             f"set_load {loads[1]:.6g} [get_ports y_n]",
             f"set_input_transition {SLEW_S * 1e9:.6g} [get_ports {{a_p a_n}}]",
             f"set_input_transition {EN_SLEW_S * 1e9:.6g} [get_ports en]",
             f"set_power_activity -input_ports {{a_p a_n}} -density {2 * RATE_HZ * 1e-9:g}"]
    if case == "high":
        lines.append("set_case_analysis 1 [get_ports en]")
    lines += ['puts "en activity: [get_property [get_ports en] activity]"',
              "report_power -digits 6", ""]
    return "\n".join(lines)


def run_sta(folder: Path, name: str, text: str) -> str:
    """Run one script with `sta` in FOLDER; its output. An exit other than 0, an error or a
    warning fails."""
    path = folder / f"{name}.tcl"
    path.write_text(text)
    try:
        done = subprocess.run([STA, "-no_init", "-no_splash", "-exit", path.name], cwd=folder,
                              capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except FileNotFoundError:
        raise PowerCheckError(f"{STA} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PowerCheckError(f"{name}: {STA} ran past {STA_TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise PowerCheckError(f"{name}: {STA} exited {done.returncode}: "
                              f"{' | '.join(output.strip().splitlines()[-3:])}")
    flagged = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if flagged:
        raise PowerCheckError(f"{name}: {flagged[0]}")
    return output


def parse_report(text: str) -> dict:
    """{internal, switching, leakage, total} in W from the Total line of report_power."""
    found = TOTAL.findall(text)
    if len(found) != 1:
        raise PowerCheckError(f"report_power printed {len(found)} Total lines, not one")
    words = found[0].split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise PowerCheckError(f"unreadable Total line: {' '.join(words)}") from None
    if not all(math.isfinite(value) for value in values):
        raise PowerCheckError(f"Total line {' '.join(words)} is not finite")
    figures = dict(zip(("internal", "switching", "leakage", "total"), values))
    parts = figures["internal"] + figures["switching"] + figures["leakage"]
    scale = max(abs(value) for value in values)
    if abs(parts - figures["total"]) > SUM_TOLERANCE * scale:
        raise PowerCheckError(f"Total line {' '.join(words)}: the total is not the sum of "
                              "internal, switching and leakage")
    return figures


def parse_activity(text: str) -> tuple:
    """(density /s, duty, origin) that the tool gave EN."""
    found = ACTIVITY.findall(text)
    if len(found) != 1:
        raise PowerCheckError("the script printed no activity of EN")
    density, duty, origin = found[0]
    try:
        return float(density), float(duty), origin
    except ValueError:
        raise PowerCheckError(f"unreadable activity of EN: {' '.join(found[0])}") from None


# ------------------------------------------------------------------ comparison

@dataclass
class Case:
    name: str
    figures: dict
    activity: tuple
    spice: float

    @property
    def ratio(self) -> float:
        return compare(self.figures["total"], self.spice, BAND)[0]

    @property
    def passed(self) -> bool:
        return compare(self.figures["total"], self.spice, BAND)[1]


def failed(cases) -> list:
    """The cases outside the band; an empty list of cases is refused."""
    if not cases:
        raise PowerCheckError("no case was compared")
    return [case for case in cases if not case.passed]


def clear(folder: Path):
    """Remove the scripts, decks, logs and records of an earlier run."""
    if folder.is_dir():
        for path in folder.iterdir():
            if path.suffix in (".sp", ".out", ".txt", ".tcl", ".log", ".v") and path.is_file():
                path.unlink()


def run(work: Path, lib: Path) -> dict:
    """Both report_power cases of the chain against one ngspice run."""
    started = time.monotonic()
    folders = {"spice": work / "spice", "sta": work / "sta"}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
        clear(folder)
    try:
        lib_text = lib.read_text()
    except OSError as error:
        raise PowerCheckError(f"{lib}: {error}") from None
    loads = load_caps(lib_text)

    say(f"ngspice of two {CELL} at {CORNER}, {RATE_HZ / 1e9:g} GHz, in {folders['spice']}")
    simulated = run_spice(folders["spice"])
    say(f"ngspice: {simulated['power'] * 1e6:.2f} uW from VCC of the two stages")

    (folders["sta"] / "chain.v").write_text(netlist())
    cases = []
    for case in CASES:
        say(f"report_power, {CASES[case]}, with {lib}")
        output = run_sta(folders["sta"], f"power_{case}", script(lib.resolve(), loads, case))
        found = Case(case, parse_report(output), parse_activity(output), simulated["power"])
        say(f"{CASES[case]}: total {found.figures['total'] * 1e6:.2f} uW, ratio "
            f"{found.ratio:.4f}, {'pass' if found.passed else 'FAIL'}")
        cases.append(found)
    return {"cases": cases, "loads": loads, "lib": lib, "runs": simulated["runs"],
            "vdd": simulated["vdd"], "temp": simulated["temp"],
            "seconds": time.monotonic() - started}


def table(result: dict) -> str:
    """The figures in uW, one row a case."""
    lines = ["| case | EN activity (tool) | internal | switching | leakage | total | ngspice "
             "| error | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for case in result["cases"]:
        density, duty, origin = case.activity
        cells = [f"{case.figures[key] * 1e6:.2f}" for key in
                 ("internal", "switching", "leakage", "total")]
        error = f"{100 * (case.ratio - 1):+.2f} %" if math.isfinite(case.ratio) else "none"
        lines.append(f"| {CASES[case.name]} | {density * 1e-9:g}/ns, duty {duty:g} ({origin}) "
                     f"| {' | '.join(cells)} | {case.spice * 1e6:.2f} | {error} | "
                     f"{'pass' if case.passed else 'FAIL'} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m gesteer.powercheck",
        description=f"Compare OpenSTA's report_power of a two-stage {CELL} chain with the "
                    f"chain's VCC power in ngspice at {CORNER}, within "
                    f"{BAND.text}.")
    parser.add_argument("--lib", default=DEFAULT_LIB, help=f"Liberty (default {DEFAULT_LIB})")
    parser.add_argument("--work", default=DEFAULT_WORK,
                        help=f"work folder (default {DEFAULT_WORK})")
    args = parser.parse_args(argv)
    try:
        result = run(ROOT / args.work, ROOT / args.lib)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"powercheck: {error}", file=sys.stderr)
        return 1
    print(table(result), flush=True)
    missed = failed(result["cases"])
    say(f"{len(result['cases']) - len(missed)} of {len(result['cases'])} cases "
        f"{BAND.text}, {result['runs']} ngspice run, {result['seconds']:.0f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
