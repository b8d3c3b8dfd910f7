"""Energy of an EN cycle of gs_buf_1."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gesteer import bench, liberty, measure, spice  # noqa: E402
from gesteer.characterise.deck import SLEW_SHARE  # noqa: E402

CELL = "gs_buf_1"
CORNER = "tt"
SLEW_S = 100e-12
LOAD_F = 10e-15
ON_S = 2.5e-9
FIRST_S = 0.3e-9
OFF_TIMES_S = (2.5e-9, 20e-9, 200e-9)
# the step limit of the characteriser's runs, coarser for the long off times
STEPS_S = (2.5e-12, 5e-12, 20e-12)


def table_cycle(lib: Path) -> float:
    """EN to Y_P rise plus fall energy of the Liberty at SLEW_S and LOAD_F, plus the C V^2 that
    a power tool adds for the two transitions, in J."""
    top = liberty.parse(lib.read_text())
    cell = top.one("cell", CELL)
    vdd = float(top.attrs["nom_voltage"])
    power = [group for group in cell.one("pin", "Y_P").find("internal_power")
             if group.attrs.get("related_pin") == "EN"]
    if len(power) != 1:
        raise SystemExit(f"{lib}: {len(power)} EN internal_power groups on Y_P, not one")
    total = sum(liberty.lookup(top, power[0].one(kind), SLEW_S * 1e9, LOAD_F * 1e12, exact=True)
                for kind in ("rise_power", "fall_power"))
    return total * liberty.ENERGY + LOAD_F * vdd ** 2


def run(folder: Path, off: float, step: float, static: tuple) -> tuple:
    """Two EN cycles with A low, EN off for OFF between them and after them; the energy of
    each cycle beyond the leakage of the state that EN's 50 % points give, in J."""
    setup = bench.local_setup(CELL, CORNER, folder)
    params = bench.cell_params(CELL)
    low, high = bench.l1_levels(params, setup.vdd)
    ramp = SLEW_S / SLEW_SHARE
    starts = [FIRST_S, FIRST_S + ON_S + off]
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + ramp, bench.EN_HIGH), (start + ON_S, bench.EN_HIGH),
                   (start + ON_S + ramp, 0.0)]
    wave = "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"
    stop = starts[-1] + ON_S + off
    body = "\n".join([f"VCC vcc 0 {setup.vdd}", "VCCD vccd vcc 0", f"VCCB vccb 0 {setup.vdd}",
                      "XBIAS vb vccb 0 gs_bias", f"VEN en 0 {wave}", f"VAP a_p 0 {low}",
                      f"VAN a_n 0 {high}", f"X1 a_p a_n y_p y_n en vb vccd 0 {CELL}",
                      f"CP y_p 0 {LOAD_F:g}", f"CN y_n 0 {LOAD_F:g}"])
    control = "\n".join([f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", "let icc = -i(vccd)",
                         "wrdata cycle.txt icc"])
    runner = spice.Runner(folder)
    runner.run("cycle", setup.deck(f"{CELL} EN cycles", body, control))
    record = measure.read_wrdata(folder / "cycle.txt", ["icc"])
    t, i = record["time"], record["icc"]
    on, off_current = static
    found = []
    for start in starts:
        keep = (t >= start) & (t <= start + ON_S + off)
        high_now = (t[keep] >= start + ramp / 2) & (t[keep] < start + ON_S + ramp / 2)
        leak = np.where(high_now, on, off_current)
        found.append(setup.vdd * np.trapezoid(i[keep] - leak, t[keep]))
    return found, float(i[-1])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="scripts/en_cycle.py")
    parser.add_argument("--lib", default="lib/gesteer_tt.lib")
    parser.add_argument("--work", default="build/en_cycle")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    lib = root / args.lib
    top = liberty.parse(lib.read_text())
    cell = top.one("cell", CELL)
    vdd = float(top.attrs["nom_voltage"])
    leak = {group.attrs["when"]: float(group.attrs["value"]) * liberty.POWER / vdd
            for group in cell.find("leakage_power")}
    static = (leak["EN"], leak.get("!EN", 0.0))

    # the tables, then ngspice
    print(f"{args.lib}: EN cycle of Y_P at {SLEW_S * 1e12:g} ps, {LOAD_F * 1e15:g} fF, with "
          f"the tool's C V^2: {table_cycle(lib) * 1e15:.2f} fJ", flush=True)
    for off, step in zip(OFF_TIMES_S, STEPS_S):
        folder = root / args.work / f"off_{off * 1e9:g}ns"
        (first, second), last = run(folder, off, step, static)
        print(f"ngspice, EN off {off * 1e9:g} ns between cycles: first cycle (from the "
              f"operating point) {first * 1e15:.2f} fJ, second {second * 1e15:.2f} fJ, "
              f"{last * 1e9:.3g} nA from VCC at the end", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
