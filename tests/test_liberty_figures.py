"""Liberty figures against hand values and second simulations."""
import csv
import math
import pickle
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, finished
from gesteer import bench, crosscheck as cc, design, liberty, measure, spice
from gesteer.characterise import arcs, energy, grid, setup
from gesteer.characterise import library as characterise
from gesteer.characterise.deck import SLEW_SHARE
from gesteer.measure import MeasureError

CELL = "gs_buf_1"
CORNERS = ("tt", "ss")
NS, PF, UW = 1e-9, 1e-12, 1e-6

# A rising output is its load resistor charging the load with that side of the pair off, so
# the rise delay grows by 0.69 RL a farad of load.
BAND_SLOPE = 0.15
# The bench times differential zero crossings between real gs_buf_1 edges, the Liberty
# single-ended 50 % points after straight ramps. The mean of the rise and fall delays stands
# in for the crossing, which lies between them.
BAND_BENCH = 0.20
# wiring of the extraction and the pair's own charge along the input swing
BAND_PIN = 0.10
# The tail current at ss runs about 14 % short of its design value, because gs_bias's
# reference follows VCC and temperature (gs_buf_1's bench reads itail_err_pct -13.5 % at ss).
BAND_LEAKAGE = {"tt": 0.05, "ss": 0.20}
LEAKAGE_OFF = 1 * UW
PIN_STEPS = 24                 # DC points along the input swing, less one
PIN_HZ = 1e7                   # far under every pole of the pair and its loads
STEP = 1e-6


def near(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any two
    femtofarads or femtocoulombs."""
    return pytest.approx(expected, rel=rel, abs=0)


# ------------------------------------------------------------------ Liberty access

@pytest.fixture(scope="module")
def libraries():
    """{corner: top group} of the committed Liberty files."""
    found = {}
    for corner in CORNERS:
        path = ROOT / "lib" / f"gesteer_{corner}.lib"
        print(f"reading {path.relative_to(ROOT)}")
        found[corner] = liberty.parse(path.read_text())
    return found


@pytest.fixture(scope="module")
def buf_netlist():
    path = bench.extracted(CELL)
    if not path.is_file():
        pytest.fail(f"{path} is missing: make check extracts the cells before pytest runs")
    return path.read_text()


def pin_of(top, cell, name):
    return top.one("cell", cell).one("pin", name)


def arc_of(pin, related, kind=None):
    found = [group for group in pin.find("timing") if group.attrs.get("related_pin") == related
             and (kind is None or group.attrs.get("timing_type") == kind)]
    if len(found) != 1:
        raise liberty.LibertyError(f"pin {pin.args}: {len(found)} timing groups from {related}")
    return found[0]


def table(top, arc, name):
    """(index_1, index_2, rows) of one table of an arc, indices from its template."""
    group = arc.one(name)
    template = top.find("lu_table_template", group.args[0]) or \
        top.find("power_lut_template", group.args[0])
    if len(template) != 1:
        raise liberty.LibertyError(f"{name}: no template {group.args[0]}")
    first, second = (liberty.numbers(template[0].attrs[key][0]) for key in ("index_1", "index_2"))
    rows = [liberty.numbers(row) for row in group.attrs["values"]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise liberty.LibertyError(f"{name}: {len(rows)} rows do not fit the template")
    return first, second, rows


def interpolate(first, second, rows, x, y):
    """Bilinear value at (x, y) inside a table's indices; outside is refused."""
    grid.inside(x, first, "index_1")
    grid.inside(y, second, "index_2")
    along = [float(np.interp(y, second, row)) for row in rows]
    return float(np.interp(x, first, along))


def bench_figure(cell, figure, corner) -> float:
    path = ROOT / "reports" / f"{cell}.csv"
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["figure"] == figure:
            return float(row[corner])
    raise KeyError(f"{path.name} has no row {figure}")


# ------------------------------------------------------------------ delay

def test_rise_slope_against_the_load_resistance(libraries, buf_netlist):
    top = libraries["tt"]
    first, second, rows = table(top, arc_of(pin_of(top, CELL, "Y_P"), "A_P"), "cell_rise")
    row = rows[first.index(0.04)]
    slope = (row[second.index(0.04)] - row[second.index(0.02)]) * NS / (0.02 * PF)

    # RL from the drawn load segments
    found = cc.parts(buf_netlist, CELL)
    sheet, head = cc.kit_resistor("tt")
    loads_top = bench.load_top(bench.read_subckt(buf_netlist, CELL))
    rl, path = cc.chain_resistance(found, "Y_P", loads_top, sheet, head)
    hand = cc.rc_delay(rl, 1.0)
    print(f"cell_rise slope at 40 ps, 20 to 40 fF: {slope:.0f} ohm; 0.69 RL = 0.69 x {rl:.0f} "
          f"ohm ({' + '.join(part.name for part in path)}) = {hand:.0f} ohm, "
          f"{100 * (slope / hand - 1):+.1f} %")
    assert slope == near(hand, BAND_SLOPE)


def test_delay_against_the_bench(libraries):
    top = libraries["tt"]
    arc = arc_of(pin_of(top, CELL, "Y_P"), "A_P")
    load = float(pin_of(top, CELL, "A_P").attrs["capacitance"])

    # settle the transition of a chain of gs_buf_1, each loaded by the next
    transitions = {}
    for rising, name in ((True, "rise_transition"), (False, "fall_transition")):
        slope_table = table(top, arc, name)
        slew = 0.04
        for _ in range(50):
            new = interpolate(*slope_table, slew, load)
            if abs(new - slew) < 1e-6:
                break
            slew = new
        else:
            pytest.fail(f"{name} of a gs_buf_1 chain does not settle")
        transitions[rising] = slew
    rise = interpolate(*table(top, arc, "cell_rise"), transitions[True], load)
    fall = interpolate(*table(top, arc, "cell_fall"), transitions[False], load)
    mean = (rise + fall) / 2 * NS

    measured = bench_figure(CELL, "delay_ps", "tt") * 1e-12
    print(f"A_P to Y_P into {load * 1e3:.3f} fF: rise {rise * 1e3:.2f} ps after a "
          f"{transitions[True] * 1e3:.1f} ps input, fall {fall * 1e3:.2f} ps after "
          f"{transitions[False] * 1e3:.1f} ps, mean {mean * 1e12:.2f} ps; bench "
          f"{measured * 1e12:.3f} ps, {100 * (mean / measured - 1):+.1f} %")
    assert mean == near(measured, BAND_BENCH)


# ------------------------------------------------------------------ pin capacitance

def pair_deck(found, rl, top_v, swing, itail, header) -> tuple:
    """(deck, printed names) of the input pair alone: ideal loads and tail, A_P and A_N
    stepped in opposite directions across the swing, an AC analysis at each step."""
    low = top_v - swing
    lines = [f"* input pair of {CELL} along its input swing", header,
             f"VTOP top 0 {top_v:.6g}", f"RLP top y_p {rl:.6g}", f"RLN top y_n {rl:.6g}",
             f"ITAIL ce 0 {itail:.6g}",
             cc.npn_call("QL", "y_n a_p ce 0", found["XQL"]),
             cc.npn_call("QR", "y_p a_n ce 0", found["XQR"]),
             f"VAP a_p 0 dc {low:.6g} ac 1", f"VAN a_n 0 dc {top_v:.6g} ac 1 180", ".control"]
    names = []
    for k in range(PIN_STEPS + 1):
        share = k / PIN_STEPS
        names.append(f"c_{k}")
        lines += [f"alter vap dc = {low + swing * share:.6f}",
                  f"alter van dc = {top_v - swing * share:.6f}",
                  f"ac lin 1 {PIN_HZ:g} {PIN_HZ:g}",
                  f"let c_{k} = -imag(i(vap)) / {2 * math.pi * PIN_HZ:.9g}", f"print c_{k}"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""]), names


def test_input_capacitance_against_the_netlist(libraries, buf_netlist, tmp_path):
    top = libraries["tt"]
    liberty_cap = float(pin_of(top, CELL, "A_P").attrs["capacitance"]) * PF

    # wiring on A_P; the one to A_N sees twice the step, because A_N moves the other way
    wiring, used = cc.wiring_capacitance(buf_netlist, CELL, "A_P")
    coupling = sum(farads for _, a, b, farads in used if {a, b} == {"A_P", "A_N"})
    wiring += coupling

    # The Liberty's figure is the charge of a settled edge over its step, which is the mean
    # of the low-frequency input capacitance along the DC path from one state to the other.
    params = bench.cell_params(CELL)
    found = cc.parts(buf_netlist, CELL)
    sheet, head = cc.kit_resistor("tt")
    rl, _ = cc.chain_resistance(found, "Y_P", "VCCI", sheet, head)
    vdd = spice.CORNER_VCC["tt"]
    deck, names = pair_deck(found, rl, vdd - design.V_FILTER, params.swing, params.itail,
                            f"{spice.models('tt')}\n.temp {spice.CORNER_TEMP['tt']}")
    print(f"ngspice: {CELL}'s QL and QR alone, {PIN_STEPS + 1} AC points at "
          f"{PIN_HZ / 1e6:g} MHz across the input swing")
    values = measure.read_prints(spice.Runner(tmp_path).run("pair", deck), names)
    along = np.array([values[name] for name in names])
    device = float(np.trapezoid(along, dx=1 / PIN_STEPS))
    assert np.all(along > 0)

    second = wiring + device
    print(f"A_P: Liberty {liberty_cap * 1e15:.3f} fF; wiring {wiring * 1e15:.3f} fF "
          f"(A_N coupling {coupling * 1e15:.3f} fF counted twice) + pair "
          f"{device * 1e15:.3f} fF (from {along.min() * 1e15:.2f} to "
          f"{along.max() * 1e15:.2f} fF along the swing) = {second * 1e15:.3f} fF, "
          f"{100 * (liberty_cap / second - 1):+.1f} %")
    assert liberty_cap == near(second, BAND_PIN)


# ------------------------------------------------------------------ leakage

def leakage_of(top, cell) -> dict:
    """{"": cell_leakage_power, when: value, "!EN": en_low_leakage_power} in watts."""
    group = top.one("cell", cell)
    found = {"": float(group.attrs["cell_leakage_power"]) * UW}
    for entry in group.find("leakage_power"):
        found[entry.attrs["when"]] = float(entry.attrs["value"]) * UW
    if liberty.EN_LOW_LEAKAGE in group.attrs:
        found["!EN"] = float(group.attrs[liberty.EN_LOW_LEAKAGE]) * UW
    return found


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("params", characterise.library_cells(), ids=lambda params: params.name)
def test_leakage_against_the_tail_current(libraries, corner, params):
    top = libraries[corner]
    vdd = setup.corners(setup.read())[corner].vdd
    assert float(top.attrs["nom_voltage"]) == near(vdd)
    found = leakage_of(top, params.name)
    on = found.get("EN", found[""])
    hand = params.cell_current * vdd
    print(f"{params.name} {corner}: leakage {on / UW:.3f} uW against "
          f"{params.cell_current / 1e-6:g} uA x {vdd:g} V = {hand / UW:.1f} uW, "
          f"{100 * (on / hand - 1):+.1f} %")
    assert on == near(hand, BAND_LEAKAGE[corner])
    assert found[""] == near(on)
    if "!EN" in found:
        print(f"{params.name} {corner}: EN low {found['!EN'] / UW:.4g} uW")
        assert found["!EN"] < LEAKAGE_OFF


# EN low is an attribute of its own, never a leakage_power group (Liberty, section
# Leakage and EN)
@pytest.mark.parametrize("corner", CORNERS)
def test_switching_cells_report_both_en_states(libraries, corner):
    for name in ("gs_buf_1", "gs_mux2_1"):
        assert {"EN", "!EN"} <= set(leakage_of(libraries[corner], name)), name
        whens = [group.attrs["when"]
                 for group in libraries[corner].one("cell", name).find("leakage_power")]
        assert whens == ["EN"], name


# ------------------------------------------------------------------ senses and constraints

@pytest.mark.parametrize("corner", CORNERS)
def test_buffer_senses(libraries, corner):
    top = libraries[corner]
    senses = {out: arc_of(pin_of(top, CELL, out), "A_P").attrs["timing_sense"]
              for out in ("Y_P", "Y_N")}
    print(f"{CELL} {corner}: A_P to {senses}")
    assert senses == {"Y_P": "positive_unate", "Y_N": "negative_unate"}


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_setup_and_hold(libraries, corner):
    top = libraries[corner]
    data = pin_of(top, "gs_dlat_1", "D_P")
    setup_arc = arc_of(data, "CK_P", "setup_falling")
    hold_arc = arc_of(data, "CK_P", "hold_falling")
    assert arc_of(pin_of(top, "gs_dlat_1", "Q_P"), "CK_P").attrs["timing_type"] == "rising_edge"
    for name in ("rise_constraint", "fall_constraint"):
        setups = np.array(table(top, setup_arc, name)[2])
        holds = np.array(table(top, hold_arc, name)[2])
        windows = setups + holds
        print(f"gs_dlat_1 {corner} {name}: setup {setups.min() * 1e3:.1f} to "
              f"{setups.max() * 1e3:.1f} ps, hold {holds.min() * 1e3:.1f} to "
              f"{holds.max() * 1e3:.1f} ps, setup + hold at least {windows.min() * 1e3:.1f} ps, "
              f"hold under setup at {int((holds < setups).sum())} of {holds.size} points")
        assert np.all(setups > 0)
        assert np.all(windows > 0)


# ------------------------------------------------------------------ supply charge per edge

TT = setup.Corner("tt", "tt", 2.5, 25)


def buf_params():
    return bench.cell_params(CELL)


def judged(found, params, passes, says):
    """Run the energy check, which must pass or fail with SAYS in its message."""
    if passes:
        energy.check(found, params, TT)
    else:
        with pytest.raises(MeasureError, match=says):
            energy.check(found, params, TT)


def results_of(supply, senses=None) -> arcs.Results:
    found = arcs.Results()
    found.supply = supply
    found.senses = senses if senses is not None else {(key[0], "Y_P"): {1} for key in supply}
    return found


def hand_of(params, load, step):
    filter_charge, own, _ = energy.en_hand(params)
    return filter_charge + (load + own) * step


def en_entries(params, rising, share=1.2, step=0.34):
    """One EN edge at each load, SHARE of the hand value with the sign of its direction."""
    sign = -1 if rising else 1
    return [(load, step, sign * share * hand_of(params, load, step)) for load in grid.LOADS]


def largest():
    return max(grid.LOADS)


def test_data_edge_just_under_and_past_its_share():
    params = buf_params()
    bound = energy.DATA_SHARE * largest() * 0.3
    for sign in (1, -1):
        inside = results_of({("A", True): [(largest(), 0.3, sign * bound * (1 - STEP))]})
        rows = energy.check(inside, params, TT)
        print(f"A rise: {rows[0][1] * 1e15:.6f} fC against {rows[0][2] * 1e15:.6f} fC passes")
        past = results_of({("A", True): [(largest(), 0.3, sign * bound * (1 + STEP))]})
        with pytest.raises(MeasureError, match="A rise"):
            energy.check(past, params, TT)


def test_data_edge_judged_at_the_largest_load_only():
    params = buf_params()
    items = [(2e-15, 0.3, 0.9 * 2e-15 * 0.3), (largest(), 0.3, 1e-16)]
    rows = energy.check(results_of({("A", False): items}), params, TT)
    assert rows[0][1] == near(1e-16)


def test_data_edge_picks_the_worst_in_both_orders():
    params = buf_params()
    small, large = (largest(), 0.3, 1e-16), (largest(), 0.3, -2e-16)
    for items in ([small, large], [large, small]):
        rows = energy.check(results_of({("A", True): items}), params, TT)
        assert rows[0][1] == near(2e-16)


def test_data_edge_worst_by_share_not_by_charge():
    params = buf_params()
    big_step, small_step = (largest(), 0.6, 2e-16), (largest(), 0.1, 1.5e-16)
    for items in ([big_step, small_step], [small_step, big_step]):
        rows = energy.check(results_of({("A", True): items}), params, TT)
        assert rows[0][1:] == near((1.5e-16, energy.DATA_SHARE * largest() * 0.1))


@pytest.mark.parametrize("rising", (True, False))
def test_en_edges_inside_the_band_pass(rising):
    params = buf_params()
    rows = energy.check(results_of({("EN", rising): en_entries(params, rising)}), params, TT)
    for what, measured, bound in rows:
        print(f"{what}: {measured * 1e15:.3f} fC, bound {bound * 1e15:.3f} fC")
    assert len(rows) == 4


@pytest.mark.parametrize("rising", (True, False))
@pytest.mark.parametrize("edge, passes", [(energy.EN_BAND[0] * (1 + STEP), True),
                                          (energy.EN_BAND[0] * (1 - STEP), False),
                                          (energy.EN_BAND[1] * (1 - STEP), True),
                                          (energy.EN_BAND[1] * (1 + STEP), False)])
def test_en_edge_just_inside_and_past_the_band(rising, edge, passes):
    params = buf_params()
    items = en_entries(params, rising)
    load, step, charge = items[2]
    items[2] = (load, step, charge / 1.2 * edge)
    found = results_of({("EN", rising): items})
    judged(found, params, passes, "least")


@pytest.mark.parametrize("rising", (True, False))
def test_en_edge_just_under_and_past_the_slow_ramp_bound(rising):
    params = buf_params()
    _, _, current = energy.en_hand(params)
    ramp = max(grid.EN_SLEWS) / SLEW_SHARE
    sign = -1 if rising else 1
    for factor, passes in ((1 - STEP, True), (1 + STEP, False)):
        items = en_entries(params, rising)
        slow = (largest(), 0.34, sign * factor * (hand_of(params, largest(), 0.34)
                                                  + current * ramp))
        found = results_of({("EN", rising): items + [slow]})
        judged(found, params, passes, "Itail")


@pytest.mark.parametrize("rising", (True, False))
def test_en_edge_of_the_wrong_sign_fails(rising):
    params = buf_params()
    items = en_entries(params, rising)
    load, step, charge = items[0]
    items.append((load, step, -1.3 * charge))
    with pytest.raises(MeasureError, match="at (most|least) 0"):
        energy.check(results_of({("EN", rising): items}), params, TT)


def test_en_edge_takes_the_least_at_each_load_in_both_orders():
    params = buf_params()
    base = en_entries(params, True, share=1.3)
    sharp = (2e-15, 0.34, -1.0 * hand_of(params, 2e-15, 0.34))
    slow = (2e-15, 0.34, -1.6 * hand_of(params, 2e-15, 0.34))
    for pair in ([sharp, slow], [slow, sharp]):
        items = [item for item in base if item[0] != 2e-15] + pair
        rows = energy.check(results_of({("EN", True): items}), params, TT)
        low = next(row for row in rows if "at least 0.75" in row[0])
        high = next(row for row in rows if "at most 1.75" in row[0])
        assert low[1] == near(abs(sharp[2]))
        assert high[1] / high[2] == near(1.3 / energy.EN_BAND[1])


def test_en_edge_picks_the_worst_slow_edge_and_sign_in_both_orders():
    params = buf_params()
    base = en_entries(params, True)
    light = (2e-15, 0.34, -1.8 * hand_of(params, 2e-15, 0.34))
    heavy = (largest(), 0.34, -1.4 * hand_of(params, largest(), 0.34))
    for pair in ([light, heavy], [heavy, light]):
        rows = energy.check(results_of({("EN", True): base + pair}), params, TT)
        sign = next(row for row in rows if "at most 0" in row[0])
        slow = next(row for row in rows if "Itail" in row[0])
        assert sign[1] == near(base[0][2])
        assert slow[1] == near(abs(light[2]))


def test_en_hand_from_the_circuit():
    params = buf_params()
    filter_charge, own, current = energy.en_hand(params)
    print(f"Cf Vf {filter_charge * 1e15:.2f} fC, Cout {own * 1e15:.1f} fF, "
          f"Itail {current * 1e6:g} uA")
    assert filter_charge == near(6.408585e-13 * 0.05)
    assert current == near(100e-6)


@pytest.mark.parametrize("supply, says", [
    ({}, "no supply charge was measured"),
    ({("A", True): []}, "no supply charge was measured"),
    ({("A", True): [(40e-15, 0.3, float("nan"))]}, "not finite"),
    ({("A", True): [(40e-15, 0.3)]}, "unreadable"),
    ({("A", True): [(40e-15, 0.0, 1e-16)]}, "no positive load and step"),
    ({("A", True): [(20e-15, 0.3, 1e-16)]}, "no edge at the largest load"),
])
def test_missing_or_garbled_charge_fails(supply, says):
    with pytest.raises(MeasureError, match=says):
        energy.check(results_of(supply, {("A", "Y_P"): {1}}), buf_params(), TT)


def test_a_pin_with_arcs_and_no_charge_fails():
    found = results_of({("A", True): [(largest(), 0.3, 1e-16)]},
                       {("A", "Y_P"): {1}, ("EN", "Y_P"): {-1}})
    with pytest.raises(MeasureError, match="no supply charge of EN edges"):
        energy.check(found, buf_params(), TT)


def energy_runs(folder):
    """Run the characteriser's arcs jobs of CELL at tt in FOLDER, one after the other, and
    pickle their merged results to FOLDER/results.pickle."""
    doc = setup.read()
    found = arcs.Results()
    for job in characterise.jobs(doc, ["tt"], [buf_params()]):
        if job.kind == "arcs":
            print(f"characteriser's job {job.name} of {CELL} at tt", flush=True)
            found.merge(characterise.execute(job, Path(folder))[0])
    (Path(folder) / "results.pickle").write_bytes(pickle.dumps(found))


# Queue the characteriser's runs with the session, because they take a core for about 40 s.
BACKGROUND = {"energy_results": "energy_runs"}


@pytest.fixture(scope="module")
def energy_results(buf_netlist, background):
    folder = finished(background, "energy_results", 4 * spice.TIMEOUT_S)
    return pickle.loads((folder / "results.pickle").read_bytes())


def test_energy_check_on_the_cells_own_runs(energy_results):
    print(f"energy check on the characteriser's arcs runs of {CELL} at tt")
    rows = energy.check(energy_results, buf_params(), setup.corners(setup.read())["tt"])
    for what, measured, bound in rows:
        print(f"{what}: {measured * 1e15:.3f} fC, bound {bound * 1e15:.3f} fC")
    assert {what.split(":")[0] for what, _, _ in rows} == {
        f"{CELL} tt A rise", f"{CELL} tt A fall", f"{CELL} tt EN rise", f"{CELL} tt EN fall"}
