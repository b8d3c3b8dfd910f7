"""Bench of gs_bias."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gesteer import bench, design, spice  # noqa: E402
from gesteer.bench import EN_HIGH, HI_SUPPLY, Instance  # noqa: E402

CELL = "gs_bias"
TAIL = "gs_buf_1"              # the tail that the reference serves, as in a row


def figures(setup):
    sub = bench.read_subckt(setup.netlists[CELL], CELL)
    limits = bench.hbt_limits()
    runner = spice.Runner(setup.folder)
    vdd = setup.vdd
    swing = bench.cell_params(TAIL).swing
    vf = design.V_FILTER                 # the tail's inputs sit at a filtered stage's levels

    # the reference and one tail on its VB, at VCC and VCC + 5 %
    body = "\n".join([f"VCC vcc 0 {vdd}", "VCCB vccb vcc 0", f"VEN en 0 {EN_HIGH}",
                      f"XDUT vb vccb 0 {CELL}",
                      f"VAP a_p 0 {vdd - vf:.6g}", f"VAN a_n 0 {vdd - vf - swing:.6g}",
                      f"XTAIL a_p a_n y_p y_n en vb vcc 0 {TAIL}"])
    dut = Instance("XDUT", sub, ["vb", "vccb", "0"])
    probes = ["i(vccb)", *dict.fromkeys(["v(vb)", *dut.vectors()])]
    steps = []
    for tag, supply in (("nominal", vdd), ("hi", vdd * HI_SUPPLY)):
        steps += [f"alter VCC dc={supply}", f"alter VAP dc={supply - vf:.6g}",
                  f"alter VAN dc={supply - vf - swing:.6g}", "op", f"echo @@ {tag}",
                  f"print {' '.join(probes)}"]
    output = runner.run("dc", setup.deck(f"{CELL} dc", body, "\n".join(steps)))
    values = bench.states(output, {"nominal": probes, "hi": probes})

    # reference current into the VCC pin, and the HBT limits
    iref = -values["nominal"]["i(vccb)"]
    return {
        "itail_err_pct": 100 * (iref - design.IREF) / design.IREF,
        "soa_ratio": bench.soa(dut, values["nominal"], limits)[1],
        "soa_hi_ratio": bench.soa(dut, values["hi"], limits)[1],
        "vb_v": values["nominal"]["v(vb)"],
        "runs": runner.runs,
    }


if __name__ == "__main__":
    sys.exit(bench.run_main(figures, CELL, others=(TAIL,)))
