#!/usr/bin/env python3
"""Tail current against the number of tails on one gs_bias."""
import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gesteer import bench, design, measure, spice  # noqa: E402

TAILS = (1, 2, 4, 6, 8, 10)


def deck(setup, tails):
    """gs_bias and TAILS extracted gs_buf_1 on its VB, the first one's tail metered."""
    high = setup.vdd - design.V_FILTER
    body = [f"VCC vcc 0 {setup.vdd}", "VEN en 0 1.2", "XBIAS vb vcc 0 gs_bias",
            f"VAP a_p 0 {high}", f"VAN a_n 0 {high - 0.3}", "VEE1 vee1 0 0",
            "X1 a_p a_n y1_p y1_n en vb vcc vee1 gs_buf_1"]
    body += [f"X{k} a_p a_n y{k}_p y{k}_n en vb vcc 0 gs_buf_1" for k in range(2, tails + 1)]
    return setup.deck(f"gs_bias with {tails} tails", "\n".join(body),
                      "op\nprint i(vee1) v(vb)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss", choices=("tt", "ss"))
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as work:
        setup = bench.local_setup("gs_buf_1", args.corner, Path(work))
        runner = spice.Runner(Path(work))
        first = None
        print(f"corner {args.corner}, build/pex at {bench.commit_label()}")
        print("| tails | tail current | VB | against one tail |")
        print("|---|---|---|---|")
        for tails in TAILS:
            values = measure.read_prints(runner.run(f"tails_{tails}", deck(setup, tails)),
                                         ["i(vee1)", "v(vb)"])
            current = values["i(vee1)"]
            first = first or current
            print(f"| {tails} | {current * 1e6:.2f} uA | {values['v(vb)']:.4f} V | "
                  f"{100 * (current - first) / first:+.2f} % |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
