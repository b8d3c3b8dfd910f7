"""Select arc of gs_mux2_1 from a settled select."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gesteer import bench, settled, spice  # noqa: E402
from gesteer.characterise import setup as characterise_setup  # noqa: E402

CELL = "gs_mux2_1"
INPUTS = ("A", "B", "S")
OUTPUTS = ("Y_P", "Y_N")

# corners of the table's grid and its middle, (S transition, load on each output)
GRID = ((10e-12, 2e-15), (40e-12, 10e-15), (160e-12, 40e-15))
# both side states under which S moves Y, each from S held at 1 and at 0
SIDES = ({"A": 0, "B": 1}, {"A": 1, "B": 0})


def cases() -> list:
    return [settled.Case("S", bits, start, slew, load)
            for bits in SIDES for start in (1, 0) for slew, load in GRID]


def figures(setup, lib=None) -> dict:
    """settled_miss: the worst error of the S_P arc's cell_rise and cell_fall against the
    slowest of the runs whose select was held since the DC point, over what the requirement
    allows (5 % or 2 ps)."""
    cell = characterise_setup.cell(characterise_setup.read(), CELL)
    corner = characterise_setup.Corner(setup.corner, setup.corner, setup.vdd, setup.temp)
    lib = lib or settled.ROOT / "lib" / f"gesteer_{setup.corner}.lib"
    if not lib.is_file():
        raise bench.BenchError(f"{lib} is missing")
    netlists = [Path(os.environ.get("SIGNOFF_NETLIST", bench.extracted(CELL))),
                bench.extracted("gs_bias")]
    runner = spice.Runner(setup.folder)
    found = settled.measure(cell, corner, setup.header, cases(), INPUTS, OUTPUTS, runner,
                            netlists, lib, "settled")
    judged = settled.entries(found)
    for entry in judged:
        print(f"S_P to {entry.out} {'rise' if entry.rising else 'fall'} at "
              f"{entry.slew * 1e12:g} ps, {entry.load * 1e15:g} fF: slowest run "
              f"{entry.simulated * 1e12:.2f} ps, table {entry.table * 1e12:.2f} ps, "
              f"miss {entry.miss:.3f}", file=sys.stderr)
    return {"settled_miss": max(entry.miss for entry in judged), "runs": runner.runs}


if __name__ == "__main__":
    sys.exit(bench.run_main(figures, CELL, others=("gs_bias",)))
