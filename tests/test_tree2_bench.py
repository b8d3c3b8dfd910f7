"""Benches of gs_mux2_1 and gs_dlat_1: level rule, state tables, run count."""
from types import SimpleNamespace

import pytest

import spice_stand_in as stand_in
from conftest import ROOT
from gesteer import bench, measure
from gesteer.levels import LevelError
from test_bench import (PROBES, RAISES, assert_en_raised, assert_stand_in_figures,
                        load_bench)

CELLS = ("gs_mux2_1", "gs_dlat_1")
LOW, HIGH = 2.15, 2.45


def read_blocks(control, sources, params):
    """{state: {input: bit}} of every supply block of a DC deck's control lines."""
    read = {}
    for block in control.split("alter VCC dc=")[1:]:
        supply = float(block.split()[0])
        low, high = bench.l1_levels(params, supply)
        read.update(bench.read_state_bits(block, sources, low, high))
    return read


class NoRuns:
    """A runner that fails the test if any deck reaches it."""
    runs = 0
    folder = ROOT / "build"

    def run(self, name, deck):
        pytest.fail(f"ngspice was started for {name} before the level check")


def stand_in_setup(cells):
    """A setup whose netlists are the cells' CDL, for work that runs no simulation."""
    from gesteer import cdl, circuits, spice
    netlists = {}
    for name in cells:
        params = bench.cell_params(name)
        netlists[name] = spice.as_subcircuit_calls(cdl.write(circuits.make(params)))
    return SimpleNamespace(vdd=2.5, netlists=netlists, folder=ROOT / "build")


def miswired(fixture, pin):
    """FIXTURE with the driver of the cell's PIN skipped: its last gs_buf drives the pin
    straight, and the gs_ef is left with nothing on its output."""
    for k, (instance, cell, pins) in enumerate(fixture.cells):
        if cell == "gs_ef_1" and pins["Y_P"] == next(
                p[pin] for _, c, p in fixture.cells if c.startswith("gs_") and pin in p):
            source = next(p for _, c, p in fixture.cells
                          if c == "gs_buf_1" and p["Y_P"] == pins["A_P"])
            source["Y_P"], source["Y_N"] = pins["Y_P"], pins["Y_N"]
            del fixture.cells[k]
            return fixture
    raise AssertionError(f"no gs_ef drives {pin}")


@pytest.mark.parametrize("cell, pin", [("gs_mux2_1", "S_P"), ("gs_dlat_1", "CK_P")])
def test_fixture_passes_the_level_rule(cell, pin):
    module = load_bench(cell)
    print(f"{cell}: checking the fixture's levels")
    found = module.fixture().check(bench.kinds_of(module.CELLS))
    assert found[f"{pin.lower()}"[:-2] + "_p"] == "L2"


@pytest.mark.parametrize("cell, pin", [("gs_mux2_1", "S_P"), ("gs_dlat_1", "CK_P")])
def test_l1_output_on_an_l2_pin_is_refused_before_any_run(cell, pin):
    module = load_bench(cell)
    setup = stand_in_setup(module.CELLS)
    bad = miswired(module.fixture(), pin)
    print(f"{cell}: gs_buf_1 straight onto {pin}")
    with pytest.raises(LevelError, match="drive an L2 pin through gs_ef"):
        if cell == "gs_mux2_1":
            module.figures(setup, fix=bad, runner=NoRuns())
        else:
            module.figures(setup, fixtures={"one": bad, "two": module.fixture(("1", "0"))},
                           runner=NoRuns())


def test_mux2_states_set_the_inputs_meant():
    module = load_bench("gs_mux2_1")
    print("gs_mux2_1: reading the state table back from the dc deck")
    run = module.Bench(stand_in_setup(module.CELLS), runner=NoRuns())
    control, _ = run.dc_control()
    read = read_blocks(control, module.SOURCES, run.params)
    meant = {"a1": {"S": 0, "A": 1, "B": 0}, "a0": {"S": 0, "A": 0, "B": 1},
             "b1": {"S": 1, "A": 0, "B": 1}, "b0": {"S": 1, "A": 1, "B": 0}}
    assert read == dict(meant, **{"hi_" + name: bits for name, bits in meant.items()})
    for name, bits in meant.items():
        # the unselected data is opposite to the selected one, and Y = S ? B : A
        assert bits["A"] != bits["B"]
        assert module.select(bits) == int(name[1])
        assert name[0] == "ab"[bits["S"]]


def test_dlat_states_set_the_inputs_meant():
    module = load_bench("gs_dlat_1")
    print("gs_dlat_1: reading the state tables back")
    run = module.Bench(stand_in_setup(module.CELLS), runner=NoRuns())
    control, _ = run.dc_control()
    read = read_blocks(control, run.all_sources(), run.params)
    meant = {"D1": 1, "CK1": 1, "D0": 0, "CK0": 1}
    assert read == {"transparent": meant, "hi_transparent": meant}
    # in hold, each copy's D is opposite to what it stores
    for copy, bits in module.STATES["hold"].items():
        assert bits["CK"] == 0 and bits["D"] != module.COPIES[copy]
        assert module.expected(copy, bits) == module.COPIES[copy]
    for copy, bits in module.STATES["transparent"].items():
        assert module.expected(copy, bits) == bits["D"] == module.COPIES[copy]


def test_dlat_holds_en_high_but_in_the_off_run():
    module = load_bench("gs_dlat_1")
    run = module.Bench(stand_in_setup(module.CELLS), runner=NoRuns())
    print("gs_dlat_1: EN of the cell in each deck body")
    assert "VEND en_dut 0 1.2" in run.body("one", 2.5, {})
    assert "VEND en_dut 0 1.2" in run.body("two", 2.5, {})
    assert "VEND en_dut 0 0" in run.body("one", 2.5, {}, dut_en=0)


@pytest.mark.parametrize("bits, message", [
    ({"a1": (2.45, 2.15), "a0": (2.15, 2.45)}, None),
    ({"a1": (2.15, 2.45), "a0": (2.15, 2.45)}, "reads 0, 1 was expected"),
    ({"a1": (2.45, 2.15), "a0": (2.45, 2.15)}, "reads 1, 0 was expected"),
    ({"a1": (2.31, 2.30), "a0": (2.15, 2.45)}, "less than 0.15"),
])
def test_check_states_refuses_a_wrong_or_balanced_output(bits, message):
    values = {s: {"p": p, "n": n} for s, (p, n) in bits.items()}
    expected = {"a1": 1, "a0": 0}
    if message is None:
        bench.check_states(values, expected, "p", "n", 0.15)
    else:
        with pytest.raises(bench.BenchError, match=message):
            bench.check_states(values, expected, "p", "n", 0.15)


def test_read_state_bits_refuses_a_pair_off_its_levels():
    control = "alter VAP dc=2.45\nalter VAN dc=2.45\nop\necho @@ one\n"
    with pytest.raises(bench.BenchError, match="pair A sits at"):
        bench.read_state_bits(control, {"A": "a"}, LOW, HIGH)
    with pytest.raises(bench.BenchError, match="neither"):
        bench.read_state_bits("alter VAP dc=2.3\n", {"A": "a"}, LOW, HIGH)


def test_pwl_ramps_at_each_change_and_refuses_an_overlap():
    wave = bench.pwl(0, [(1e-9, 1), (2e-9, 1), (3e-9, 0)], LOW, HIGH, edge=2e-11)
    assert wave == "pwl(0 2.15 1e-09 2.15 1.02e-09 2.45 3e-09 2.45 3.02e-09 2.15)"
    with pytest.raises(bench.BenchError, match="overlaps"):
        bench.pwl(0, [(1e-9, 1), (1.01e-9, 0)], LOW, HIGH, edge=2e-11)


def test_device_by_base_needs_exactly_one():
    sub = bench.read_subckt(stand_in_setup(["gs_mux2_1"]).netlists["gs_mux2_1"], "gs_mux2_1")
    assert bench.device_by_base(sub, "S_P").name == "XQSL"
    with pytest.raises(bench.BenchError, match="0 HBTs"):
        bench.device_by_base(sub, "NOWHERE")


RUNS = {"gs_mux2_1": ["dc", "off", "delay", "kit_delay", *PROBES, "toggle", "kit_toggle",
                      "toggle_hi", *RAISES],
        "gs_dlat_1": ["dc", "hold", "hi_hold", "off", "delay", *PROBES, "toggle", "toggle_hi",
                      *RAISES]}
# every cell of the fixture rises with the cell, the follower on the lower pair among them
FIXTURE = {"gs_mux2_1": ("XDUT", "XLOAD", "XS3"), "gs_dlat_1": ("XDUT", "XLOAD", "XCK3")}
# The latch's Q toggles once a clock period, so its clock runs at twice a stage's top rate.
TOP_RATE = {"gs_mux2_1": 1, "gs_dlat_1": 2}


@pytest.mark.parametrize("cell", CELLS)
def test_bench_at_tt_counts_its_runs(cell, tmp_path, spice_stand_in):
    """The whole bench on build/pex at tt, ngspice stood in for."""
    module = load_bench(cell)
    for name in module.CELLS:
        if not bench.extracted(name).is_file():
            pytest.fail(f"{bench.extracted(name)} is missing: run `make pex` first")
    print(f"{cell}: running the bench at tt on the stand-in")
    figures = module.figures(bench.local_setup(cell, "tt", tmp_path, others=module.CELLS[1:]))
    print(figures)
    assert figures["runs"] == 11 + bench.FMAX_STEPS == 17
    assert [runner.names for runner in spice_stand_in] == [RUNS[cell]]
    assert_en_raised(tmp_path, FIXTURE[cell])
    # signoff's rows {cell}_swing, _off, _delay, _soa, _soa_hi and _mos judge the simulated figures
    assert_stand_in_figures(figures, cell, TOP_RATE[cell] * stand_in.top_rate(cell))


def test_latch_full_swing_and_delays_on_a_square_latch():
    import numpy as np
    period = 200e-12
    t = np.arange(0, 8 * period, period / 400)
    clock = np.where((t % period) < period / 2, 0.3, -0.3)
    cycle = np.floor((t - 0.75 * period) / period)
    data = np.where(cycle % 2 == 0, 0.3, -0.3)
    data[t < 0.75 * period] = -0.3
    # Q takes D 30 ps after each rise with a 10 ps ramp
    out = np.empty_like(t)
    level = -0.3
    for k, time in enumerate(t):
        rise = np.floor(time / period) * period
        if rise > 0 and time - rise >= 30e-12:
            level = data[np.searchsorted(t, rise)]
        out[k] = level
    print("latch measures on a built waveform")
    delays = measure.latch_delays(t, clock, data, out, after=period)
    assert all(abs(d - 30e-12) < 1e-12 for _, d in delays)
    assert measure.latch_full_swing(t, clock, data, out, 0.3, after=period)
    assert not measure.latch_full_swing(t, clock, data, 0.7 * out, 0.3, after=period)
    with pytest.raises(measure.MeasureError, match="every clock cycle"):
        measure.latch_full_swing(t, clock, np.full_like(t, 0.3), out, 0.3, after=period)
    with pytest.raises(measure.MeasureError, match="while transparent"):
        measure.latch_delays(t, clock, data, -out, after=period)
