"""The settled-select check of the Liberty."""
import re

import numpy as np
import pytest

from conftest import ROOT
from test_bench import load_bench
from gesteer import bench, liberty, settled
from gesteer.characterise import setup as characterise_setup
from gesteer.measure import MeasureError

PS, FF = 1e-12, 1e-15
LIB = ROOT / "lib" / "gesteer_tt.lib"


def entry(simulated, table):
    return settled.Entry("Y_P", False, 40 * PS, 10 * FF, simulated, table, ["case"])


# ------------------------------------------------------------------ the band

# a 100 ps run is allowed its 5 %, a 20 ps run the 2 ps floor
@pytest.mark.parametrize("run, allowed", [(100, 5), (20, 2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_miss_at_the_band(run, allowed, sign):
    print(f"{run} ps run, table {'over' if sign > 0 else 'under'} it by {allowed} ps")
    assert entry(run * PS, (run + sign * allowed) * PS).miss == pytest.approx(1.0)
    assert entry(run * PS, (run + sign * (allowed + 0.01)) * PS).miss > 1
    assert entry(run * PS, (run + sign * (allowed - 0.01)) * PS).miss < 1


# ------------------------------------------------------------------ grouping

def result(name, simulated, table=60 * PS, out="Y_P", rising=False):
    case = settled.Case("S", {"A": int(name == "b"), "B": 1}, 1, 40 * PS, 10 * FF)
    return settled.Result(case, out, rising, simulated, table)


@pytest.mark.parametrize("order", [1, -1])
def test_entries_keep_the_slowest_run_in_either_order(order):
    print(f"two runs of one entry, order {order}")
    found = [result("a", 71 * PS), result("b", 55 * PS)][::order]
    (judged,) = settled.entries(found)
    assert judged.simulated == 71 * PS
    assert judged.miss == pytest.approx(11 / (0.05 * 71))


def test_entries_keep_edges_and_outputs_apart():
    print("a rise and a fall of one output, and a second output")
    found = [result("a", 50 * PS), result("a", 40 * PS, rising=True),
             result("a", 45 * PS, out="Y_N")]
    assert len(settled.entries(found)) == 3


def test_entries_refuse_two_table_values_for_one_entry():
    print("one entry read as two table values")
    with pytest.raises(settled.SettledError, match="one table entry"):
        settled.entries([result("a", 50 * PS, 60 * PS), result("b", 50 * PS, 61 * PS)])


def test_entries_refuse_nothing_to_judge():
    with pytest.raises(settled.SettledError, match="no result"):
        settled.entries([])


# ------------------------------------------------------------------ the table

def test_table_value_is_the_files_entry():
    print("cell_fall of S_P to Y_P at 40 ps and 10 fF, read by hand from the file")
    text = LIB.read_text()
    top = liberty.parse(text)
    pin = top.one("cell", "gs_mux2_1").one("pin", "Y_P")
    (arc,) = [g for g in pin.find("timing") if g.attrs.get("related_pin") == "S_P"]
    rows = [liberty.numbers(row) for row in arc.one("cell_fall").attrs["values"]]
    expected = rows[2][2] * liberty.TIME          # third slew, third load
    got = settled.table_value(top, "gs_mux2_1", "Y_P", "S_P", False, 40 * PS, 10 * FF)
    assert got == pytest.approx(expected, rel=1e-12)
    rise = settled.table_value(top, "gs_mux2_1", "Y_P", "S_P", True, 40 * PS, 10 * FF)
    assert rise != got


def test_table_value_refuses_a_point_off_the_grid_and_a_missing_arc():
    top = liberty.parse(LIB.read_text())
    with pytest.raises(liberty.LibertyError):
        settled.table_value(top, "gs_mux2_1", "Y_P", "S_P", False, 30 * PS, 10 * FF)
    with pytest.raises(settled.SettledError, match="0 arcs from Q_P"):
        settled.table_value(top, "gs_mux2_1", "Y_P", "Q_P", False, 40 * PS, 10 * FF)


# ------------------------------------------------------------------ the runs

class FakeRunner:
    """Answers the settled deck with outputs that step DELAY after each point's input 50 %
    point: Y_P falls and Y_N rises, or the other way where S starts at 0."""

    def __init__(self, folder, delay, garble=False):
        self.folder, self.delay, self.garble, self.runs = folder, delay, garble, 0

    def run(self, name, deck):
        self.runs += 1
        (line,) = [l for l in deck.splitlines() if l.startswith("wrdata ")]
        names = line.split()[2:]
        (self.folder / f"{name}.sp").write_text(deck)
        time = np.arange(0, settled.FIRST_EDGE + settled.WINDOW, 0.25 * PS)
        columns = [time]
        for vector in names:
            match = re.fullmatch(r"v\(x(p\d+)\.(y_[pn])\)", vector)
            if not match:
                columns.append(np.zeros_like(time))
                continue
            point, out = match.groups()
            start, ramp = self.edge_of(deck, point)
            falls = (out == "y_p") == (start == 1)
            at = settled.FIRST_EDGE + ramp / 2 + self.delay
            high, low = 2.45, 2.15
            step = np.clip((time - at) / (2 * PS) + 0.5, 0, 1)
            columns.append(high - 0.3 * step if falls else low + 0.3 * step)
        table = np.column_stack(columns)
        if self.garble:
            table = table[: len(table) // 2]
        with open(self.folder / f"{name}.txt", "w") as out:
            out.write(" ".join(["time", *names]) + "\n")
            np.savetxt(out, table, fmt="%.12e")
            if self.garble:
                out.write("1.0e-9 2.4")
        return ""

    @staticmethod
    def edge_of(deck, point):
        """(S at the start, ramp) of one point, from its S_P source."""
        block = deck.split(f".subckt {point}\n")[1].split(".ends")[0]
        wave = re.search(r"^vs_p s_p 0 pwl\((.*)\)", block, re.M).group(1).split()
        values = [float(v) for v in wave]
        start = int(values[1] > values[-1])
        return start, values[4] - values[2]


def run_check(tmp_path, delay, garble=False):
    doc = characterise_setup.read()
    cell = characterise_setup.cell(doc, "gs_mux2_1")
    corner = characterise_setup.Corner("tt", "tt", 2.5, 25)
    module = load_bench("gs_mux2_1_settled")
    runner = FakeRunner(tmp_path, delay, garble)
    return settled.measure(cell, corner, "* models", module.cases(), module.INPUTS,
                           module.OUTPUTS, runner, [], LIB, "settled"), runner


def test_measure_reads_each_points_delay(tmp_path):
    print("a stand-in run whose outputs move 50 ps after the input's 50 % point")
    found, runner = run_check(tmp_path, 50 * PS)
    assert runner.runs == 1
    module = load_bench("gs_mux2_1_settled")
    assert len(found) == 2 * len(module.cases())
    for item in found:
        assert item.simulated == pytest.approx(50 * PS, abs=0.3 * PS), item.case.name

    # every point holds S from the DC point and switches it once, at the first edge
    deck = (tmp_path / "settled.sp").read_text()
    for block in deck.split(".subckt ")[1:]:
        wave = re.search(r"^vs_p s_p 0 pwl\((.*)\)", block, re.M).group(1).split()
        assert len(wave) == 6 and float(wave[2]) == pytest.approx(settled.FIRST_EDGE)
        assert wave[1] == wave[3] != wave[5]


def test_measure_fails_on_a_cut_run(tmp_path):
    print("a run file cut short")
    with pytest.raises(MeasureError):
        run_check(tmp_path, 50 * PS, garble=True)


def test_bench_refuses_a_missing_liberty(tmp_path):
    module = load_bench("gs_mux2_1_settled")
    setup = bench.Setup("tt", 2.5, 25, "* models", {}, tmp_path)
    with pytest.raises(bench.BenchError, match="is missing"):
        module.figures(setup, lib=tmp_path / "none.lib")
