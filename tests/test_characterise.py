"""Liberty characterisation without ngspice."""
import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from gesteer import liberty
from gesteer.characterise import arcs, deck, edges, grid, latch, library, setup
from gesteer.characterise.deck import Drive, Point
from gesteer.characterise.setup import Cell, Corner, SetupError
from gesteer.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "characterise"
PS = 1e-12
NS = 1e-9
TT = Corner("tt", "tt", 2.5, 25.0)
L1 = ["vdd - 0.35", "vdd - 0.05"]
OUT = ["vdd - 0.32", "vdd - 0.08"]
LOW, HIGH = 2.18, 2.42         # an output's levels at tt
SWING = HIGH - LOW
# 0 to 2 ns in 1 ps steps
T = np.arange(2001) * PS


def buf_cell(**levels) -> Cell:
    return Cell(name="gs_buf_1", ports="A_P A_N Y_P Y_N EN VB VCC VEE".split(),
                levels=dict({"A_P": L1, "A_N": L1, "EN": [0, 1.2], "Y_P": OUT, "Y_N": OUT},
                            **levels),
                fixture="xbias VB VCC VEE gs_bias", extracted=Path("build/pex/gs_buf_1.spice"),
                legal="A_P ^ A_N", bias={"VCC": "vdd", "VEE": "0", "VB": "open"})


def ramp(t0, t1, v0, v1, t=T):
    """Flat at V0 until T0, straight to V1 at T1, flat after."""
    return np.interp(t, [t0, t1], [v0, v1])


# ------------------------------------------------------------------ reading a run

class FakeRunner:
    """Writes TEXT where the deck's wrdata line asks, or nothing when TEXT is None."""

    def __init__(self, folder, text):
        self.folder, self.text, self.runs = folder, text, 0

    def run(self, name, deck):
        self.runs += 1
        result = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
        if self.text is not None:
            (self.folder / result).write_text(self.text)
        return ""


def one_point_plan():
    drive = Drive(("A_P", "A_N"), 2.15, 2.45, 20 * PS)
    point = Point("a0_0", {"A": drive}, {"A": 0}, [(0.3 * NS, {"A": 1})], 2e-15,
                  {"EN": arcs.EN_HIGH})
    plan = arcs.Plan()
    plan.add(point, arcs.Role("A", "", 20 * PS, 2e-15))
    return plan


def simulate(tmp_path, text):
    runner = FakeRunner(tmp_path, text)
    return arcs.simulate(buf_cell(), TT, one_point_plan(), ("Y_P", "Y_N"), runner, [], "a0")


def test_run_is_read(tmp_path):
    data = simulate(tmp_path, (CASES / "wave.txt").read_text())
    assert data["time"][-1] == pytest.approx(1.8 * NS)
    assert data["v(xa0_0.y_p)"][-1] == 2.42
    assert data["i(v.xa0_0.va_n)"][2] == 2.1e-5


def _field(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("edit, says", [
    (lambda text: None, "no such file"),
    (lambda text: "", "empty file"),
    (lambda text: _field(text, "2.41000000e+00", "2.41O00000e+00"), "is not a number"),
    (lambda text: _field(text, "1.35000000e-04 ", ""), "5 fields, the header has 6"),
    (lambda text: text.rstrip("\n")[:-20], "last line is cut short"),
])
def test_bad_run_fails(tmp_path, edit, says):
    print(f"reading a run that should fail with: {says}")
    with pytest.raises(MeasureError, match=says):
        simulate(tmp_path, edit((CASES / "wave.txt").read_text()))


def test_run_short_of_stop_time_fails(tmp_path):
    lines = (CASES / "wave.txt").read_text().splitlines(keepends=True)
    with pytest.raises(MeasureError):
        simulate(tmp_path, "".join(lines[:5]))


def one_point_run(power=True, forced=None) -> tuple:
    """(plan, waveforms) of one buffer point: A rises at 0.3 ns (50 % at 0.3167 ns), Y_P
    rises 0.35 to 0.40 ns and falls back from 1.85 ns, and each edge moves 2 fC through an
    input source and 2 fC more through VCC."""
    t = np.arange(3301) * PS
    events = [(0.3 * NS, {"A": 1}), (1.8 * NS, {"A": 0})]
    point = Point("a0_0", {"A": Drive(("A_P", "A_N"), 2.15, 2.45, 20 * PS)}, {"A": 0}, events,
                  2e-15, {"EN": arcs.EN_HIGH}, forced or {})
    plan = arcs.Plan()
    plan.add(point, arcs.Role("A", "", 20 * PS, 2e-15, power=power))

    def pulse(start):
        return np.interp(t, [start, start + 20 * PS, start + 40 * PS], [0, 1e-4, 0])
    y_p = ramp(0.35 * NS, 0.4 * NS, LOW, HIGH, t) + ramp(1.85 * NS, 1.9 * NS, 0, LOW - HIGH, t)
    data = {"time": t, "v(xa0_0.y_p)": y_p, "v(xa0_0.y_n)": LOW + HIGH - y_p,
            "i(v.xa0_0.vvccd)": 1e-4 + pulse(0.35 * NS) + pulse(1.85 * NS),
            "i(v.xa0_0.va_p)": pulse(1.8 * NS) - pulse(0.3 * NS),
            "i(v.xa0_0.va_n)": pulse(0.3 * NS) - pulse(1.8 * NS)}
    return plan, data


def test_measure_one_point():
    plan, data = one_point_run()
    results = arcs.Results()
    arcs.measure(plan, ("Y_P", "Y_N"), buf_cell(), TT, data, results)

    assert sorted(results.tables) == [("A", "Y_N", False), ("A", "Y_N", True),
                                      ("A", "Y_P", False), ("A", "Y_P", True)]
    delay, slew = results.tables[("A", "Y_P", True)].worst((20 * PS, 2e-15))
    assert delay == pytest.approx(375 * PS - 0.3 * NS - 20 * PS / 0.6 / 2, abs=1e-15)
    assert slew == pytest.approx(30 * PS, abs=1e-15)
    assert results.senses == {("A", "Y_P"): {1}, ("A", "Y_N"): {-1}}
    assert results.charges[("A_P", True)] == pytest.approx([2e-15 / 0.3])
    assert results.charges[("A_N", False)] == pytest.approx([2e-15 / 0.3])
    # 5 fJ from VCC shared by the two outputs, less half C VDD^2 on each, rising or falling
    half = 2e-15 * 2.5 ** 2 / 2
    assert results.energies[("A", "Y_N", False)][(20 * PS, 2e-15)] == \
        pytest.approx([2.5e-15 - half], rel=1e-9, abs=0)
    assert results.energies[("A", "Y_P", True)][(20 * PS, 2e-15)] == \
        pytest.approx([2.5e-15 - half], rel=1e-9, abs=0)


def test_measure_without_power_takes_timing_only():
    plan, data = one_point_run(power=False)
    results = arcs.Results()
    arcs.measure(plan, ("Y_P", "Y_N"), buf_cell(), TT, data, results)
    assert len(results.tables) == 4
    assert results.senses == {("A", "Y_P"): {1}, ("A", "Y_N"): {-1}}
    assert results.charges == {} and results.energies == {} and results.supply == {}


# Y_P reads 2.18 V and Y_N 2.42 V at the first edge, and a quarter of the 0.24 V swing is
# 60 mV
@pytest.mark.parametrize("offset, passes", [(0.0599, True), (0.0601, False),
                                            (-0.0599, True), (-0.0601, False)])
def test_measure_holds_the_forced_state(offset, passes):
    for pin, level in (("Y_P", LOW), ("Y_N", HIGH)):
        print(f"{pin} forced {offset * 1e3:+.1f} mV from what it reads at the first edge")
        plan, data = one_point_run(forced={pin: level + offset})
        if passes:
            arcs.measure(plan, ("Y_P", "Y_N"), buf_cell(), TT, data, arcs.Results())
        else:
            with pytest.raises(MeasureError, match=f"{pin} reads"):
                arcs.measure(plan, ("Y_P", "Y_N"), buf_cell(), TT, data, arcs.Results())


# ------------------------------------------------------------------ worst side state

def test_worst_takes_greatest_delay_and_slew_in_either_order():
    slow = edges.Response(True, 30 * PS, 20 * PS, SWING)
    sharp = edges.Response(True, 25 * PS, 28 * PS, SWING)
    for first, second in ((slow, sharp), (sharp, slow)):
        table = arcs.Table()
        table.add((10 * PS, 2e-15), "B=0 S=0", first)
        table.add((10 * PS, 2e-15), "B=1 S=0", second)
        assert table.worst((10 * PS, 2e-15)) == (30 * PS, 28 * PS)


def test_worst_without_entry_fails():
    table = arcs.Table()
    table.add((10 * PS, 2e-15), "", edges.Response(True, 30 * PS, 20 * PS, SWING))
    with pytest.raises(MeasureError, match="no measurement"):
        table.worst((20 * PS, 2e-15))


def test_merge_keeps_both_runs():
    key = (10 * PS, 2e-15)
    runs = []
    for state, delay in (("S=0", 30 * PS), ("S=1", 40 * PS)):
        results = arcs.Results()
        results.tables[("A", "Y_P", True)] = arcs.Table()
        results.tables[("A", "Y_P", True)].add(key, state, edges.Response(True, delay, delay,
                                                                           SWING))
        results.charges[("A_P", True)] = [delay * 1e-4]
        results.energies[("A", "Y_P", True)] = {key: [delay * 1e-3]}
        results.static[state] = [delay * 1e7]
        results.senses[("A", "Y_P")] = {1 if state == "S=0" else -1}
        runs.append(results)
    merged = arcs.Results()
    merged.merge(runs[0])
    merged.merge(runs[1])
    assert [item[0] for item in merged.tables[("A", "Y_P", True)].entries[key]] == ["S=0", "S=1"]
    assert merged.tables[("A", "Y_P", True)].worst(key) == (40 * PS, 40 * PS)
    assert len(merged.charges[("A_P", True)]) == 2
    assert len(merged.energies[("A", "Y_P", True)][key]) == 2
    assert sorted(merged.static) == ["S=0", "S=1"]
    assert merged.senses[("A", "Y_P")] == {1, -1}
    assert len(runs[0].tables[("A", "Y_P", True)].entries[key]) == 1


# ------------------------------------------------------------------ grids

INDEXES = {"SLEWS": grid.SLEWS, "LOADS": grid.LOADS, "EN_SLEWS": grid.EN_SLEWS,
           "CONSTRAINT_SLEWS": grid.CONSTRAINT_SLEWS}


@pytest.mark.parametrize("name", INDEXES)
def test_inside_takes_the_ends(name):
    index = INDEXES[name]
    assert grid.inside(min(index), index, name) == min(index)
    assert grid.inside(max(index), index, name) == max(index)


@pytest.mark.parametrize("name, share", list(itertools.product(INDEXES, (-1e-6, 1e-6))))
def test_inside_refuses_just_past_an_end(name, share):
    index = INDEXES[name]
    value = min(index) * (1 + share) if share < 0 else max(index) * (1 + share)
    with pytest.raises(MeasureError, match="outside"):
        grid.inside(value, index, name)


# ------------------------------------------------------------------ edges

def test_rising_ramp_delay_and_slew():
    wave = ramp(0.5 * NS, 0.6 * NS, LOW, HIGH)
    found = edges.response(T, wave, 0.3 * NS, 0.4 * NS, 1.8 * NS, SWING, "y_p")
    assert found.rising
    # 50 % at 0.55 ns, 20 % at 0.52 ns, 80 % at 0.58 ns
    assert found.delay == pytest.approx(150 * PS, abs=1e-15)
    assert found.slew == pytest.approx(60 * PS, abs=1e-15)
    assert found.step == pytest.approx(SWING)


def test_falling_ramp_delay_and_slew():
    wave = ramp(0.5 * NS, 0.65 * NS, HIGH, LOW)
    found = edges.response(T, wave, 0.3 * NS, 0.4 * NS, 1.8 * NS, SWING, "y_n")
    assert not found.rising
    # 50 % at 0.575 ns, 20-80 % over 0.6 of 150 ps
    assert found.delay == pytest.approx(175 * PS, abs=1e-15)
    assert found.slew == pytest.approx(90 * PS, abs=1e-15)


def test_output_under_half_swing_did_not_switch():
    wave = ramp(0.5 * NS, 0.6 * NS, LOW, LOW + 0.49 * SWING)
    assert edges.response(T, wave, 0.3 * NS, 0.4 * NS, 1.8 * NS, SWING, "y_p") is None


def test_output_moving_at_window_end_fails():
    wave = ramp(0.5 * NS, 1.8 * NS, LOW, HIGH)
    with pytest.raises(MeasureError, match="still moves"):
        edges.response(T, wave, 0.3 * NS, 0.4 * NS, 1.8 * NS, SWING, "y_p")


@pytest.mark.parametrize("drift, settled", [(0.004, True), (0.006, False)])
def test_drift_in_the_last_twentieth(drift, settled):
    # the last 5 % of the 1.5 ns window starts at 1.725 ns; 2 % of a 0.244 V step is 4.9 mV
    wave = ramp(0.5 * NS, 0.6 * NS, LOW, HIGH) + ramp(1.725 * NS, 1.8 * NS, 0, drift)
    if settled:
        assert edges.response(T, wave, 0.3 * NS, 0.4 * NS, 1.8 * NS, SWING, "y_p").rising
    else:
        with pytest.raises(MeasureError, match="still moves"):
            edges.response(T, wave, 0.3 * NS, 0.4 * NS, 1.8 * NS, SWING, "y_p")


def test_window_past_the_run_fails():
    wave = ramp(0.5 * NS, 0.6 * NS, LOW, HIGH)
    with pytest.raises(MeasureError, match="outside the run"):
        edges.response(T, wave, 0.3 * NS, 0.4 * NS, 2.5 * NS, SWING, "y_p")


def test_charge_of_a_triangle_pulse():
    # 1 mA peak over 100 ps on a settled -0.2 mA: 0.5 x 1 mA x 100 ps = 50 fC
    current = -0.2e-3 + np.interp(T, [0.5 * NS, 0.55 * NS, 0.6 * NS], [0, 1e-3, 0])
    assert edges.charge(T, current, 0.3 * NS, 1.8 * NS) == pytest.approx(50e-15, rel=1e-9)


def test_charge_window_ends_between_samples():
    # a window that starts and ends between samples still counts the whole pulse
    current = np.interp(T, [0.5 * NS, 0.55 * NS, 0.6 * NS], [0, 1e-3, 0])
    assert edges.charge(T, current, 0.3005 * NS, 1.7995 * NS) == pytest.approx(50e-15, rel=1e-6)


def test_charge_needs_three_samples():
    with pytest.raises(MeasureError, match="fewer than three"):
        edges.charge(T, np.zeros_like(T), 0.5 * NS, 0.5011 * NS)


# ------------------------------------------------------------------ latch

UNDER, OVER = latch.GLITCH * 0.999, latch.GLITCH * 1.001


@pytest.mark.parametrize("kind, rising, bit, moved, passes", [
    ("setup", True, 1, UNDER, True),
    ("setup", True, 1, OVER, True),
    ("setup", True, 0, UNDER, False),
    ("setup", True, -1, UNDER, False),
    ("setup", False, 0, OVER, True),
    ("setup", False, 1, UNDER, False),
    ("hold", True, 0, UNDER, True),
    ("hold", True, 0, OVER, False),
    ("hold", True, 1, UNDER, False),
    ("hold", True, -1, UNDER, False),
    ("hold", False, 1, UNDER, True),
    ("hold", False, 1, OVER, False),
    ("hold", False, 0, UNDER, False),
])
def test_search_passes(kind, rising, bit, moved, passes):
    assert latch.Search(kind, rising, 10 * PS, 10 * PS).passes((bit, moved)) is passes


def test_search_offsets():
    assert latch.Search("setup", True, 10 * PS, 10 * PS).offset(30 * PS) == -30 * PS
    assert latch.Search("hold", True, 10 * PS, 10 * PS).offset(30 * PS) == 30 * PS


def latch_cell() -> Cell:
    return Cell(name="gs_dlat_1", ports="D_P D_N CK_P CK_N Q_P Q_N EN VB VCC VEE".split(),
                levels={"Q_P": OUT, "Q_N": OUT}, fixture="", extracted=Path("none"),
                legal="EN")


def outcome(q_p, q_n):
    point = Point("m0", {}, {}, [], 2e-15)
    return latch.outcome(latch_cell(), TT, {"time": T, "v(xm0.q_p)": q_p, "v(xm0.q_n)": q_n},
                         point)


def test_outcome_bits():
    high, low = np.full_like(T, HIGH), np.full_like(T, LOW)
    assert outcome(high, low) == (1, 0.0)
    assert outcome(low, high) == (0, 0.0)


def test_outcome_balanced_pair_holds_no_bit():
    bit, moved = outcome(ramp(0.5 * NS, 0.6 * NS, HIGH, 2.30), ramp(0.5 * NS, 0.6 * NS, LOW, 2.30))
    assert bit == -1
    assert moved == pytest.approx(0.12 / SWING)


def test_outcome_takes_the_larger_glitch_of_either_output():
    def dip(depth):
        return HIGH - np.interp(T, [0.5 * NS, 0.55 * NS, 0.6 * NS], [0, depth, 0])
    for q_p, q_n in ((dip(0.10), LOW + HIGH - dip(0.05)), (dip(0.05), LOW + HIGH - dip(0.10))):
        bit, moved = outcome(q_p, q_n)
        assert bit == 1
        assert moved == pytest.approx(0.10 / SWING)


# ------------------------------------------------------------------ configuration

@pytest.mark.parametrize("item, volts", [
    ("vdd - 0.35", 2.15), ("vdd", 2.5), ("vdd+0.1", 2.6), ("vdd - .5", 2.0), (0, 0.0),
    (1.2, 1.2),
])
def test_volts(item, volts):
    assert setup.volts(item, 2.5, "test") == pytest.approx(volts)


@pytest.mark.parametrize("item", ["vdd * 2", "abc", "vdd - ", "2.5 - vdd", True, None,
                                  float("inf"), float("nan")])
def test_garbled_level_fails(item):
    with pytest.raises(SetupError, match="neither a number nor vdd"):
        setup.volts(item, 2.5, "test")


@pytest.mark.parametrize("levels", [["vdd - 0.05", "vdd - 0.35"], ["vdd - 0.2", "vdd - 0.2"]])
def test_level_refuses_low_not_under_high(levels):
    with pytest.raises(SetupError, match="is not under"):
        buf_cell(A_P=levels).level("A_P", 2.5)


def test_level_of_unknown_pin_fails():
    with pytest.raises(SetupError, match="no levels of pin VB"):
        buf_cell().level("VB", 2.5)


def test_read_missing_configuration_fails(tmp_path):
    with pytest.raises(SetupError, match="no such file"):
        setup.read(tmp_path / "nokit.toml")


def test_read_garbled_configuration_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[library\ncells = [\n")
    with pytest.raises(SetupError, match="garbled.toml"):
        setup.read(path)


# ------------------------------------------------------------------ the plan

# points of each job at one corner, runs of at most ten; None for the latch's searches
def job_sizes(cell, *plans) -> dict:
    sizes = [min(10, points - start) for points in plans for start in range(0, points, 10)]
    return {f"{cell}_{number}": size for number, size in enumerate(sizes)}


# two points a grid entry and side state: A and EN (two states) of gs_buf_1; A, B, S (two
# states each) and EN (eight) of gs_mux2_1; D and the opening from a latch closed since the
# DC point of gs_dlat_1 (the opening after 2 ns closed has one); A of gs_ef_1
POINTS = {**job_sizes("gs_buf_1", 50, 100), "gs_buf_1_static": 4,
          **job_sizes("gs_mux2_1", 100, 100, 100, 400), "gs_mux2_1_static": 16,
          **job_sizes("gs_dlat_1", 50, 25, 50, 5), "gs_dlat_1_static": 4,
          "gs_dlat_1_setup": None, "gs_dlat_1_hold": None,
          **job_sizes("gs_ef_1", 5, 50), "gs_ef_1_static": 2}


@pytest.fixture(scope="module")
def default_jobs():
    cells = library.library_cells()
    assert [params.name for params in cells] == ["gs_buf_1", "gs_mux2_1", "gs_dlat_1", "gs_ef_1"]
    return library.jobs(setup.read(), ["tt", "ss"], cells)


def test_run_count_of_default_library(default_jobs):
    print(f"{len(default_jobs)} jobs, {library.run_count(default_jobs)} ngspice runs")
    assert len(default_jobs) == 222
    assert library.run_count(default_jobs) == 258
    for corner in ("tt", "ss"):
        own = [job for job in default_jobs if job.corner.name == corner]
        assert (len(own), library.run_count(own)) == (111, 129)


def test_points_of_each_job(default_jobs):
    for corner in ("tt", "ss"):
        found = {}
        for job in default_jobs:
            if job.corner.name == corner:
                points = job.plan.points if job.plan else job.points
                found[job.name] = None if points is None else len(points)
                if points:
                    names = [point.name for point in points]
                    assert len(set(names)) == len(names), job.name
        assert found == POINTS
    assert all(0 < len(job.plan.points) <= library.CHUNK
               for job in default_jobs if job.kind == "arcs")


def test_each_edge_from_the_dc_point_and_after_the_opposite_edge():
    doc = setup.read()
    cell = setup.cell(doc, "gs_mux2_1")
    params = [item for item in library.library_cells() if item.name == "gs_mux2_1"][0]
    for plan in arcs.plans(cell, TT, library.logic_of(params, cell)):
        spacing = plan.spacing
        pairs = {}
        for point in plan.points:
            role = plan.roles[point.name]
            start = point.initial[role.pin]
            assert point.events == [(arcs.FIRST_EDGE, {role.pin: 1 - start}),
                                    (arcs.FIRST_EDGE + spacing, {role.pin: start})]
            assert role.power == (start == 0)
            key = (role.pin, role.state, role.slew, role.load)
            pairs.setdefault(key, []).append(start)
        print(f"{plan.roles[plan.points[0].name].pin}: {len(pairs)} entries and side states")
        assert all(sorted(starts) == [0, 1] for starts in pairs.values())


def test_latch_opens_after_two_nanoseconds_and_from_the_dc_point():
    doc = setup.read()
    cell = setup.cell(doc, "gs_dlat_1")
    low, high = cell.level("Q_P", TT.vdd)
    through, opening, settled, _ = latch.plans(cell, TT)
    assert sorted(point.initial["D"] for point in through.points) == [0] * 25 + [1] * 25
    assert all(point.events[2][0] - point.events[0][0] == 2 * latch.CLOSED
               for point in opening.points)
    assert len(settled.points) == 50
    for point in settled.points:
        role = settled.roles[point.name]
        data = point.initial["D"]
        assert point.initial["CK"] == 0
        assert point.events == [(latch.RELEASE, {"CK": 1})]
        assert point.forced == ({"Q_P": low, "Q_N": high} if data else
                                {"Q_P": high, "Q_N": low})
        assert (role.edges, role.moves, role.power) == ((0,), (0,), False)


def test_forced_outputs_are_written_after_the_points_instance():
    point = Point("open_0", {}, {}, [], 2e-15, {}, {"Q_P": 2.18, "Q_N": 2.42})
    lines = deck.point_lines(latch_cell(), TT, point, ["Q_P", "Q_N"])
    assert lines[-2:] == ["xopen_0 open_0", ".ic v(xopen_0.q_p)=2.18 v(xopen_0.q_n)=2.42"]
    plain = deck.point_lines(latch_cell(), TT, Point("m0", {}, {}, [], 2e-15), ["Q_P"])
    assert not any(line.startswith(".ic") for line in plain)


# ------------------------------------------------------------------ the Liberty view

def test_level_of_input_and_output():
    cell = buf_cell()
    level = library.level_of(cell, "A_P", "L1", TT)
    assert level.name == "cml_l1"
    assert (level.low, level.high) == pytest.approx((2.15, 2.45))
    assert (level.read_low, level.read_high) == pytest.approx((2.18, 2.42))
    level = library.level_of(cell, "Y_P", "out", TT)
    assert level.name == "cml_l1_out"
    assert (level.read_low, level.read_high) == pytest.approx((LOW, HIGH))
    assert (level.low, level.high) == pytest.approx((LOW - 0.03, HIGH + 0.03))


@pytest.mark.parametrize("senses, sense", [
    ({1}, "positive_unate"), ({-1}, "negative_unate"), ({1, -1}, "non_unate"),
])
def test_sense(senses, sense):
    assert library._sense(senses) == sense


def buf_results(on, off) -> arcs.Results:
    """Every table of gs_buf_1 filled, with the supply power ON and OFF by EN."""
    results = arcs.Results()
    for pin, slews in (("A", grid.SLEWS), ("EN", grid.EN_SLEWS)):
        for out, rising in itertools.product(("Y_P", "Y_N"), (True, False)):
            table = results.tables.setdefault((pin, out, rising), arcs.Table())
            for key in itertools.product(slews, grid.LOADS):
                table.add(key, "", edges.Response(rising, 30 * PS, 20 * PS, SWING))
                results.energies.setdefault((pin, out, rising), {})[key] = [10e-15]
            results.senses[(pin, out)] = {1 if out == "Y_P" else -1}
    for source, rising in itertools.product(("A_P", "A_N", "EN"), (True, False)):
        results.charges[(source, rising)] = [5e-15]
    for bit in (0, 1):
        results.static[f"A={bit} EN=1"] = [on]
        results.static[f"A={bit} EN=0"] = [off]
    return results


@pytest.fixture(scope="module")
def buf_setup():
    params = [item for item in library.library_cells() if item.name == "gs_buf_1"][0]
    doc = setup.read()
    return params, setup.cell(doc, "gs_buf_1"), doc


# the EN-high state whichever is greater, and no positive !EN group
@pytest.mark.parametrize("on, off", [(300e-6, 2e-6), (2e-6, 300e-6)])
def test_view_leakage_is_the_en_high_state(buf_setup, on, off):
    params, cell, _ = buf_setup
    view, levels = library.view(params, cell, TT, [(None, buf_results(on, off))])
    assert view.leakage_when == {"EN": on}
    assert view.leakage == on
    assert view.leakage_en_low == off
    assert sorted(levels) == ["cml_l1", "cml_l1_out", "cmos"]


def test_view_writes_a_liberty_the_reader_takes(buf_setup):
    params, cell, doc = buf_setup
    view = library.view(params, cell, TT, [(None, buf_results(300e-6, 2e-6))])
    text = liberty.text(library.library_view(TT, [view], doc, 1.0234))
    top = liberty.parse(text)
    group = top.one("cell", "gs_buf_1")
    pin = group.one("pin", "Y_N")
    assert pin.attrs["function"] == "(!A_P | !EN)"
    assert [(timing.attrs["related_pin"], timing.attrs["timing_sense"])
            for timing in pin.find("timing")] == \
        [("A_P", "negative_unate"), ("A_N", "positive_unate"), ("EN", "negative_unate")]
    assert [power.attrs["related_pin"] for power in pin.find("internal_power")] == \
        ["A_P", "A_N", "EN"]
    assert {pg.args[0]: pg.attrs["pg_type"] for pg in group.find("pg_pin")} == \
        {"VCC": "primary_power", "VEE": "primary_ground", "VB": "pwell"}
    assert [line.strip() for line in text.splitlines() if "voltage_map" in line] == \
        ["voltage_map (VCC, 2.5);", "voltage_map (VEE, 0);", "voltage_map (VB, 1.023);"]
    assert float(group.attrs[liberty.EN_LOW_LEAKAGE]) == pytest.approx(2)


def test_view_without_vb_voltage_fails(buf_setup):
    params, cell, doc = buf_setup
    view = library.view(params, cell, TT, [(None, buf_results(300e-6, 2e-6))])
    with pytest.raises(SetupError, match="no VB voltage"):
        library.library_view(TT, [view], doc)


# ------------------------------------------------------------------ the _N pins

def latch_pins() -> list:
    def pin(name):
        return liberty.Pin(name, "input", "cml_l1", (5e-15, 5e-15), 160 * PS)
    pins = [pin(name) for name in ("D_P", "D_N", "CK_P", "CK_N", "EN")]
    pins[0].constraints = [liberty.Constraint("CK_P", "setup_falling", [[1.0]], [[2.0]])]
    out = liberty.Pin("Q_P", "output", "cml_l1_out", function="IQ", max_capacitance=40e-15)
    out.arcs = [liberty.Arc("CK_P", "non_unate", "rising_edge", rise=[[3.0]], fall=[[4.0]]),
                liberty.Arc("D_P", "positive_unate", rise=[[5.0]], fall=[[6.0]]),
                liberty.Arc("EN", "negative_unate", rise=[[7.0]])]
    out.powers = [liberty.Power("D_P", "energy_cml", [[8.0]], [[9.0]])]
    return pins + [out]


def test_paired_gives_each_n_pin_its_partners_arcs():
    pins = latch_pins()
    found = {pin.name: pin for pin in library.paired(pins)}
    arcs_ = [(arc.related, arc.sense, arc.kind, arc.rise, arc.fall) for arc in found["Q_P"].arcs]
    assert arcs_ == [("CK_P", "non_unate", "rising_edge", [[3.0]], [[4.0]]),
                     ("CK_N", "non_unate", "falling_edge", [[3.0]], [[4.0]]),
                     ("D_P", "positive_unate", "combinational", [[5.0]], [[6.0]]),
                     ("D_N", "negative_unate", "combinational", [[5.0]], [[6.0]]),
                     ("EN", "negative_unate", "combinational", [[7.0]], None)]
    assert [(power.related, power.rise, power.fall) for power in found["Q_P"].powers] == \
        [("D_P", [[8.0]], [[9.0]]), ("D_N", [[8.0]], [[9.0]])]
    assert len(pins[-1].arcs) == 3


# a rise of D_N is a fall of D_P, so the unequal tables change places
def test_paired_swaps_the_constraint_tables():
    found = {pin.name: pin for pin in library.paired(latch_pins())}
    assert [(item.related, item.kind, item.rise, item.fall)
            for item in found["D_N"].constraints] == [("CK_P", "setup_falling", [[2.0]], [[1.0]])]
    assert found["D_P"].constraints[0].rise == [[1.0]]
    assert found["CK_N"].constraints == [] and found["EN"].constraints == []


def test_paired_leaves_a_pin_without_partner():
    pins = [pin for pin in latch_pins() if pin.name != "D_N"]
    found = {pin.name: pin for pin in library.paired(pins)}
    assert [arc.related for arc in found["Q_P"].arcs] == ["CK_P", "CK_N", "D_P", "EN"]


@pytest.mark.parametrize("name, other", [("A_P", "A_N"), ("CK_N", "CK_P"), ("EN", None),
                                         ("P", None)])
def test_partner(name, other):
    assert library.partner(name) == other


# ------------------------------------------------------------------ the fixture's VB

def static_text(vb):
    lines = ["supply_s0 = 1.0e-04", "y_p_s0 = 2.42", "y_n_s0 = 2.18"]
    return "\n".join(lines + ([f"vb_s0 = {vb}"] if vb is not None else [])) + "\n"


class PrintRunner:
    def __init__(self, text):
        self.text, self.decks = text, []

    def run(self, name, deck):
        self.decks.append(deck)
        return self.text


def static_point():
    return Point("s0", {}, {"A": 0}, [], 2e-15, {"EN": arcs.EN_HIGH})


def test_static_reads_the_fixtures_vb():
    results, runner = arcs.Results(), PrintRunner(static_text(1.023))
    arcs.static(buf_cell(), TT, [static_point()], ("Y_P", "Y_N"), runner, [], "st", results)
    assert "let vb_s0 = v(xs0.vb)" in runner.decks[0]
    assert results.rails == {"VB": [1.023]}
    assert results.static == {"A=0": [2.5e-4]}


@pytest.mark.parametrize("vb", [None, "1.O23"], ids=["missing", "garbled"])
def test_static_without_a_vb_reading_fails(vb):
    with pytest.raises(MeasureError):
        arcs.static(buf_cell(), TT, [static_point()], ("Y_P", "Y_N"), PrintRunner(static_text(vb)),
                    [], "st", arcs.Results())
