"""Liberty table points against the characteriser's points run alone at a fine step."""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, finished
from gesteer import liberty, settled, spice
from gesteer.characterise import arcs, edges, latch, library, setup
from gesteer.characterise.deck import Drive, Point
from gesteer.measure import MeasureError, read_wrdata

PS, FF = 1e-12, 1e-15
DELAYS = ("cell_rise", "cell_fall")
TABLES = DELAYS + ("rise_transition", "fall_transition")


@dataclass
class Case:
    """One table entry: every point of the characteriser's plans that switches PIN at SLEW
    with LOAD, and whose other inputs start as SIDE, is run again. The slowest OUT edge of
    the table's sense among them must match the table."""
    name: str
    cell: str
    corner: str
    pin: str
    out: str
    table: str
    slew: float
    load: float
    side: dict = field(default_factory=dict)

    @property
    def rising(self) -> bool:
        return "rise" in self.table

    @property
    def related(self) -> str:
        return self.pin if self.pin == "EN" else f"{self.pin}_P"


CASES = [
    Case("gs_dlat_1 CK_P Q_P cell_rise ss 160 ps 2 fF", "gs_dlat_1", "ss", "CK", "Q_P",
         "cell_rise", 160 * PS, 2 * FF),
    Case("gs_buf_1 A_P Y_P fall_transition tt 40 ps 10 fF", "gs_buf_1", "tt", "A", "Y_P",
         "fall_transition", 40 * PS, 10 * FF),
    Case("gs_buf_1 A_P Y_P fall_transition ss 40 ps 10 fF", "gs_buf_1", "ss", "A", "Y_P",
         "fall_transition", 40 * PS, 10 * FF),
    Case("gs_buf_1 EN Y_P cell_rise tt 20 ps 2 fF A=0", "gs_buf_1", "tt", "EN", "Y_P",
         "cell_rise", 20 * PS, 2 * FF, {"A": 0}),
    Case("gs_mux2_1 S_P Y_P fall_transition tt 160 ps 2 fF", "gs_mux2_1", "tt", "S", "Y_P",
         "fall_transition", 160 * PS, 2 * FF),
    Case("gs_mux2_1 S_P Y_P fall_transition ss 160 ps 2 fF", "gs_mux2_1", "ss", "S", "Y_P",
         "fall_transition", 160 * PS, 2 * FF),
    # an opening that signoff's arcs check runs only after 4 ns closed (tool: rows)
    Case("gs_dlat_1 CK_P Q_P cell_fall tt 80 ps 10 fF", "gs_dlat_1", "tt", "CK", "Q_P",
         "cell_fall", 80 * PS, 10 * FF),
]
# hold of a falling D_P against the closing CK_P edge, both at 40 ps
HOLD = ("tt", latch.Search("hold", False, 40 * PS, 40 * PS))


def lib_path(corner: str) -> Path:
    return ROOT / "lib" / f"gesteer_{corner}.lib"


# ------------------------------------------------------------------ the points

def plans_of(cell, corner) -> tuple:
    """(plans, outputs) of a cell as the characteriser makes them."""
    params = {item.name: item for item in library.library_cells()}[cell.name]
    if params.type == "dlat":
        return latch.plans(cell, corner), latch.OUTPUTS
    logic = library.logic_of(params, cell)
    return arcs.plans(cell, corner, logic), logic.outputs


def selected(case: Case, plans) -> tuple:
    """(plan of the case's points, {point: end of its last window}); none found raises."""
    chosen, ends = arcs.Plan(), {}
    for plan in plans:
        for point in plan.points:
            role = plan.roles[point.name]
            if not role.timing or role.pin != case.pin:
                continue
            if not (math.isclose(role.slew, case.slew, rel_tol=1e-9)
                    and math.isclose(role.load, case.load, rel_tol=1e-9)):
                continue
            if any(point.initial.get(name) != bit for name, bit in case.side.items()):
                continue
            chosen.add(point, role)
            ends[point.name] = point.events[-1][0] + plan.spacing
    if not chosen.points:
        raise MeasureError(f"{case.name}: the characteriser has no such point")
    return chosen, ends


def fine_deck(cell, corner, points, outputs, stop, result) -> tuple:
    """(deck, vector names) of the points at the fine fixed step of the settled check."""
    header = f"{spice.models(corner.name)}\n.temp {corner.temp:g}"
    return settled.deck(cell, corner, header, points, outputs, library.netlists(cell), result,
                        stop)


def edges_of(case: Case, cell, corner, plan, ends, runs) -> list:
    """[(point, event, value)] of every OUT edge of the case's sense in each point's own run
    (RUNS[point]), the value a delay or a transition as the table holds. An event that the
    characteriser expects to switch the outputs and that leaves OUT still raises, because a
    point that started in the wrong state would otherwise drop out of the slowest unseen."""
    low, high = cell.level(case.out, corner.vdd)
    found = []
    for point in plan.points:
        role = plan.roles[point.name]
        t = runs[point.name]["time"]
        wave = runs[point.name][f"v(x{point.name}.{case.out.lower()})"]
        drive = point.drives[case.pin]
        for k in role.edges:
            when = point.events[k][0]
            end = point.events[k + 1][0] if k + 1 < len(point.events) else ends[point.name]
            end = min(end, t[-1])
            what = f"{case.name} {point.name} event {k}"
            response = edges.response(t, wave, when, when + drive.ramp / 2, end, high - low,
                                      what)
            if response is None and k in role.moves:
                raise MeasureError(f"{what}: {case.out} did not switch")
            if response is None or response.rising != case.rising:
                continue
            value = response.delay if case.table in DELAYS else response.slew
            found.append((point.name, k, value))
    if not found:
        raise MeasureError(f"{case.name}: no point gave a {case.out} "
                           f"{'rise' if case.rising else 'fall'}")
    return found


def run_case(case: Case, folder: Path) -> list:
    """Each point of the case in a run of its own, to the end of its last window."""
    doc = setup.read()
    cell = setup.cell(doc, case.cell)
    corner = setup.corners(doc)[case.corner]
    plans, outputs = plans_of(cell, corner)
    plan, ends = selected(case, plans)
    runs = {}
    for point in plan.points:
        stop = ends[point.name]
        text, names = fine_deck(cell, corner, [point], outputs, stop, f"{point.name}.txt")
        runner = spice.Runner(folder / case.corner / f"case{CASES.index(case)}")
        runner.run(point.name, text)
        data = read_wrdata(runner.folder / f"{point.name}.txt", names)
        if data["time"][-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{case.name} {point.name}: the run ends at "
                               f"{data['time'][-1]:g} s, short of {stop:g} s")
        runs[point.name] = data
    return edges_of(case, cell, corner, plan, ends, runs)


# ------------------------------------------------------------------ the hold

def bracket(value: float) -> tuple:
    """The offsets just inside and just outside the band around a table's hold: the knee of
    the documented criterion lies within the band when the first fails and the second
    passes."""
    band = max(settled.FLOOR_S, settled.BAND * abs(value))
    return value - band, value + band


def hold_table(corner: str, search: latch.Search) -> float:
    top = liberty.parse(lib_path(corner).read_text())
    pin = top.one("cell", "gs_dlat_1").one("pin", "D_P")
    (arc,) = [group for group in pin.find("timing")
              if group.attrs.get("related_pin") == "CK_P"
              and group.attrs.get("timing_type") == f"{search.kind}_falling"]
    table = arc.one("rise_constraint" if search.rising else "fall_constraint")
    return liberty.lookup(top, table, search.data_slew / liberty.TIME,
                          search.clock_slew / liberty.TIME, exact=True) * liberty.TIME


def run_hold(folder: Path) -> dict:
    corner_name, search = HOLD
    doc = setup.read()
    cell = setup.cell(doc, "gs_dlat_1")
    corner = setup.corners(doc)[corner_name]
    value = hold_table(corner_name, search)
    offsets = bracket(value)
    runner = spice.Runner(folder / corner_name / "hold")
    outcomes = []
    for k, offset in enumerate(offsets):
        point = latch.trial(cell, corner, search, offset, f"m{k}")
        text, names = fine_deck(cell, corner, [point], latch.OUTPUTS, latch.stop_time(),
                                f"{point.name}.txt")
        runner.run(point.name, text)
        data = read_wrdata(runner.folder / f"{point.name}.txt", names)
        outcomes.append(latch.outcome(cell, corner, data, point))
    return {"table": value, "offsets": offsets, "outcomes": outcomes}


# ------------------------------------------------------------------ background runs

def fine_runs(folder, corner):
    """Run every case of CORNER (and the hold at its corner) and write FOLDER/results.json."""
    folder = Path(folder)
    results = {}
    for case in CASES:
        if case.corner == corner:
            print(f"{case.name}: running its points alone at {settled.STEP_S / PS:g} ps",
                  flush=True)
            results[case.name] = run_case(case, folder)
    if HOLD[0] == corner:
        print(f"gs_dlat_1 hold at {corner}: running both ends of the band", flush=True)
        results["hold"] = run_hold(folder)
    (folder / "results.json").write_text(json.dumps(results, indent=1))


def fine_tt(folder):
    fine_runs(folder, "tt")


def fine_ss(folder):
    fine_runs(folder, "ss")


# Queue the runs with the session, because together they take about 90 core-seconds.
BACKGROUND = {"runs_tt": "fine_tt", "runs_ss": "fine_ss"}


def results_of(folder: Path) -> dict:
    path = Path(folder) / "results.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def runs_tt(background):
    return results_of(finished(background, "runs_tt", 4 * spice.TIMEOUT_S))


@pytest.fixture(scope="module")
def runs_ss(background):
    return results_of(finished(background, "runs_ss", 4 * spice.TIMEOUT_S))


# ------------------------------------------------------------------ against the tables

def table_value(case: Case) -> float:
    top = liberty.parse(lib_path(case.corner).read_text())
    pin = top.one("cell", case.cell).one("pin", case.out)
    arcs_ = [group for group in pin.find("timing")
             if group.attrs.get("related_pin") == case.related]
    if len(arcs_) != 1:
        raise MeasureError(f"{case.name}: {len(arcs_)} arcs from {case.related}, not one")
    return liberty.lookup(top, arcs_[0].one(case.table), case.slew / liberty.TIME,
                          case.load / liberty.CAP, exact=True) * liberty.TIME


def judged(case: Case, found: list) -> settled.Entry:
    """The slowest run against the table, by the settled check's rule (5 % or 2 ps)."""
    if not found:
        raise MeasureError(f"{case.name}: nothing was measured")
    slowest = max(found, key=lambda item: item[2])
    return settled.Entry(case.out, case.rising, case.slew, case.load, slowest[2],
                         table_value(case), [f"{slowest[0]} event {slowest[1]}"])


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_table_against_its_points_alone(case, runs_tt, runs_ss):
    found = {"tt": runs_tt, "ss": runs_ss}[case.corner].get(case.name)
    if found is None:
        pytest.fail(f"{case.name}: the run wrote no result")
    for point, event, value in found:
        print(f"{point} event {event}: {value / PS:.2f} ps")
    entry = judged(case, found)
    print(f"{case.name}: slowest run {entry.simulated / PS:.2f} ps ({entry.cases[0]}), table "
          f"{entry.table / PS:.2f} ps, miss {entry.miss:.3f}")
    assert entry.miss <= 1


def test_hold_within_the_band(runs_tt, runs_ss):
    corner_name, search = HOLD
    found = {"tt": runs_tt, "ss": runs_ss}[corner_name].get("hold")
    if found is None:
        pytest.fail("the hold run wrote no result")
    (inside, outside), (short, long) = found["offsets"], found["outcomes"]
    print(f"gs_dlat_1 hold of a D_P fall at {corner_name}: table {found['table'] / PS:.2f} ps; "
          f"at {inside / PS:.2f} ps bit {short[0]}, move {short[1]:.3f} of the swing; at "
          f"{outside / PS:.2f} ps bit {long[0]}, move {long[1]:.3f}")
    assert not search.passes(tuple(short))
    assert search.passes(tuple(long))


# ------------------------------------------------------------------ the helpers

TT = setup.Corner("tt", "tt", 2.5, 25.0)


def test_bracket_takes_two_picoseconds_or_five_percent():
    assert bracket(6 * PS) == pytest.approx((4 * PS, 8 * PS), rel=1e-9)
    assert bracket(-6 * PS) == pytest.approx((-8 * PS, -4 * PS), rel=1e-9)
    assert bracket(100 * PS) == pytest.approx((95 * PS, 105 * PS), rel=1e-9)


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_every_case_has_points(case):
    doc = setup.read()
    cell = setup.cell(doc, case.cell)
    plans, _ = plans_of(cell, setup.corners(doc)[case.corner])
    plan, ends = selected(case, plans)
    print(f"{case.name}: {len(plan.points)} points, {[plan.roles[name].state for name in ends]}")
    for point in plan.points:
        role = plan.roles[point.name]
        assert role.pin == case.pin and role.slew == pytest.approx(case.slew)
        assert all(point.initial[name] == bit for name, bit in case.side.items())
        assert ends[point.name] > point.events[-1][0]


def test_a_point_off_the_grid_is_refused():
    doc = setup.read()
    cell = setup.cell(doc, "gs_buf_1")
    plans, _ = plans_of(cell, setup.corners(doc)["tt"])
    case = Case("off the grid", "gs_buf_1", "tt", "A", "Y_P", "cell_rise", 30 * PS, 2 * FF)
    with pytest.raises(MeasureError, match="no such point"):
        selected(case, plans)


def stand_in(delays: dict, moves=(0, 1), t_end=3.3e-9):
    """A plan of buffer points and a run of each in which Y_P falls DELAYS[point] after the
    input's 50 % point, at the second event."""
    t = np.arange(0, t_end, 0.5 * PS)
    plan, ends, runs = arcs.Plan(), {}, {}
    for name, delay in delays.items():
        drive = Drive(("A_P", "A_N"), 2.15, 2.45, 40 * PS)
        events = [(0.3e-9, {"A": 1}), (1.8e-9, {"A": 0})]
        plan.add(Point(name, {"A": drive}, {"A": 0}, events, 10 * FF),
                 arcs.Role("A", "", 40 * PS, 10 * FF, moves=moves))
        ends[name] = t[-1]
        at = [events[0][0] + drive.ramp / 2 + 20 * PS, events[1][0] + drive.ramp / 2 + delay]
        runs[name] = {"time": t, f"v(x{name}.y_p)": np.interp(
            t, [at[0] - 5 * PS, at[0] + 5 * PS, at[1] - 5 * PS, at[1] + 5 * PS],
            [2.18, 2.42, 2.42, 2.18])}
    return plan, ends, runs


@pytest.mark.parametrize("order", [1, -1])
def test_judged_takes_the_slowest_point_in_either_order(order):
    case = Case("stand-in", "gs_buf_1", "tt", "A", "Y_P", "cell_fall", 40 * PS, 10 * FF)
    delays = dict(list({"a": 25 * PS, "b": 31 * PS}.items())[::order])
    plan, ends, data = stand_in(delays)
    found = edges_of(case, setup.cell(setup.read(), "gs_buf_1"), TT, plan, ends, data)
    assert sorted((name, k) for name, k, _ in found) == [("a", 1), ("b", 1)]
    slowest = max(found, key=lambda item: item[2])
    assert slowest[0] == "b" and slowest[2] == pytest.approx(31 * PS, abs=0.1 * PS)


def test_no_edge_of_the_tables_sense_fails():
    case = Case("stand-in", "gs_buf_1", "tt", "A", "Y_P", "cell_fall", 40 * PS, 10 * FF)
    plan, ends, data = stand_in({"a": 25 * PS}, moves=())
    data["a"]["v(xa.y_p)"] = np.full_like(data["a"]["time"], 2.3)
    with pytest.raises(MeasureError, match="no point gave a Y_P fall"):
        edges_of(case, setup.cell(setup.read(), "gs_buf_1"), TT, plan, ends, data)


def test_a_point_that_does_not_switch_fails():
    case = Case("stand-in", "gs_buf_1", "tt", "A", "Y_P", "cell_fall", 40 * PS, 10 * FF)
    plan, ends, data = stand_in({"a": 25 * PS, "b": 31 * PS})
    data["b"]["v(xb.y_p)"] = np.full_like(data["b"]["time"], 2.42)
    with pytest.raises(MeasureError, match="b event 0: Y_P did not switch"):
        edges_of(case, setup.cell(setup.read(), "gs_buf_1"), TT, plan, ends, data)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        results_of(tmp_path)
    (tmp_path / "results.json").write_text("{\"gs_buf_1\": [")
    with pytest.raises(json.JSONDecodeError):
        results_of(tmp_path)
