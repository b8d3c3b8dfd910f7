"""The bench of gs_ef_1."""
import pytest

import spice_stand_in as stand_in
from conftest import ROOT
from test_bench import (PROBES, RAISES, assert_en_raised, assert_stand_in_figures,
                        extracted_or_fail, load_bench)
from gesteer import bench, cdl, circuits, spice
from gesteer.bench import BenchError
from gesteer.levels import LevelError
from gesteer.params import CellParams

ef = load_bench("gs_ef_1")


class RefusingRunner:
    """A runner that fails the test if any deck reaches it."""
    runs = 0
    folder = ROOT / "build"

    def run(self, name, deck):
        self.runs += 1
        pytest.fail(f"deck {name} reached ngspice")


def schematic(type_name):
    return spice.as_subcircuit_calls(cdl.write(circuits.make(CellParams(type=type_name))))


def schematic_setup(folder, extracted=False):
    """The bench's cells from their CDL (gs_bias and gs_buf_1 from build/pex if asked)."""
    netlists = {ef.CELL: schematic("ef"), "gs_bias": schematic("bias"),
                ef.DRIVER: schematic("buf"), ef.LOAD: schematic("mux2")}
    if extracted:
        netlists.update({name: bench.extracted(name).read_text()
                         for name in ("gs_bias", ef.DRIVER)})
    netlists["kit"] = bench.kit_cells()
    header = f"{spice.models('tt')}\n.temp 25\n.param vdd=2.5"
    return bench.Setup("tt", 2.5, 25, header, netlists, folder)


@pytest.fixture(scope="module")
def kinds():
    return bench.kinds_of(("gs_bias", ef.DRIVER, ef.CELL, ef.LOAD))


# ------------------------------------------------------------------ level rule

def test_decks_keep_the_level_rule(kinds):
    for deck in (ef.dc_deck(kinds), ef.chain_deck(kinds)):
        found = deck.check(kinds)
        print("levels:", found)
        assert found["y_p"] == found["y_n"] == "L2"


@pytest.mark.parametrize("which", ["dc", "toggle"])
def test_a_follower_loaded_by_an_l1_pin_is_refused_before_ngspice(tmp_path, kinds, which):
    setup = schematic_setup(tmp_path)
    runner = RefusingRunner()
    params = bench.cell_params(ef.DRIVER)
    print(f"{which}: gs_ef_1 loaded by the A pair of gs_buf_1")
    with pytest.raises(LevelError, match="an L1 pin on net y_n, driven by XDUT.Y_N at L2"):
        if which == "dc":
            ef.dc(setup, runner, kinds, params, load=(ef.DRIVER, "A"))
        else:
            ef.toggle(setup, runner, kinds, params, 2.5, 1e-9, 3, "slow",
                      load=(ef.DRIVER, "A"))
    assert runner.runs == 0


def test_a_load_without_the_pair_or_with_an_l2_input_is_refused(kinds):
    with pytest.raises(BenchError, match="no pin pair B_P/B_N"):
        ef.chain_deck(kinds, (ef.DRIVER, "B"))
    # the mux's own S pair would need a fixed L2 source when the follower drives A
    with pytest.raises(BenchError, match="no fixed source for an L2 pin"):
        ef.chain_deck(kinds, (ef.LOAD, "A"))


def test_a_cell_outside_the_library_is_refused():
    print("the driver's parameters come from the library, by name")
    assert bench.cell_params(ef.DRIVER).name == ef.DRIVER
    with pytest.raises(BenchError, match="gs_ef_2 is not a cell of"):
        bench.cell_params("gs_ef_2")


# ------------------------------------------------------------------ netlist handling

NETLIST = """.subckt t_src Y VB VEE
XQT Y VB RE VEE npn13G2 le=9e-07
+ Nx=1
XR RE VEE VEE rppd w=5e-07 l=2e-06
.ends t_src
"""


def test_meter_sits_in_series_with_the_collector():
    text = ef.metered(NETLIST, "t_src", ["XQT"])
    print(text)
    assert "VMETER_XQT Y VMETER_XQT_N 0\n" in text
    assert "XQT VMETER_XQT_N VB RE VEE npn13G2 le=9e-07 Nx=1\n" in text
    assert ef.meter_vector("XDUT", "XQT") == "i(v.xdut.vmeter_xqt)"


def test_meter_of_a_missing_device_fails():
    with pytest.raises(BenchError, match="no device XQX to meter"):
        ef.metered(NETLIST, "t_src", ["XQT", "XQX"])
    with pytest.raises(BenchError, match="no device XQT to meter"):
        ef.metered(NETLIST, "t_other", ["XQT"])


def test_sources_are_the_two_hbts_on_vb():
    sub = bench.read_subckt(schematic("ef"), ef.CELL)
    assert sorted(ef.sources_of(sub)) == ["XQTN", "XQTP"]
    with pytest.raises(BenchError, match="1 HBTs on VB"):
        ef.sources_of(bench.read_subckt(NETLIST, "t_src"))


def test_ports_follow_the_subcircuit_and_refuse_a_gap():
    sub = bench.read_subckt(NETLIST, "t_src")
    assert ef.ports_in_order(sub, {"VEE": "0", "Y": "y", "VB": "vb"}, "X1") == ["y", "vb", "0"]
    with pytest.raises(BenchError, match="pins given Y VB"):
        ef.ports_in_order(sub, {"Y": "y", "VB": "vb"}, "X1")
    with pytest.raises(BenchError, match="pins given"):
        ef.ports_in_order(sub, {"Y": "y", "VB": "vb", "VEE": "0", "EN": "en"}, "X1")


# ------------------------------------------------------------------ figure definitions

def states(high_p, low_p, high_n, low_n):
    one = {"v(y_p)": high_p, "v(y_n)": low_n}
    zero = {"v(y_p)": low_p, "v(y_n)": high_n}
    return one, zero


def test_swing_against_the_l1_target_and_the_driver_ir():
    # Y_P swings 0.29 V, Y_N 0.28 V; the driver's IR is 0.30 V
    one, zero = states(1.66, 1.37, 1.65, 1.37)
    figures = ef.follower_levels(one, zero, 2.5, 0.3, 0.31)
    print(figures)
    assert figures["swing_err_pct"] == pytest.approx(100 * (0.28 - 0.3) / 0.3)
    assert figures["swing_ir_err_pct"] == pytest.approx(100 * (0.28 - 0.31) / 0.31)
    assert figures["swing"] == pytest.approx(0.28)


@pytest.mark.parametrize("outputs, worst", [
    ((1.66, 1.37, 1.65, 1.37), 0.28),   # Y_N further from the target
    ((1.65, 1.37, 1.66, 1.37), 0.28),   # Y_P further
    ((1.70, 1.37, 1.66, 1.37), 0.33),   # over the target counts as much as under it
])
def test_swing_takes_the_output_further_from_its_reference(outputs, worst):
    figures = ef.follower_levels(*states(*outputs), 2.5, 0.3, 0.3)
    assert figures["swing_err_pct"] == pytest.approx(100 * (worst - 0.3) / 0.3)


@pytest.mark.parametrize("outputs", [(1.66, 1.37, 1.65, 1.36), (1.65, 1.36, 1.66, 1.37)])
def test_levels_are_the_weaker_high_and_low_in_either_order(outputs):
    figures = ef.follower_levels(*states(*outputs), 2.5, 0.3, 0.3)
    assert figures["high_v"] == pytest.approx(2.5 - 1.65)
    assert figures["low_v"] == pytest.approx(2.5 - 1.37)


def test_an_output_that_does_not_follow_fails():
    # just past the limit: no swing on Y_N; just inside: 1 mV
    with pytest.raises(BenchError, match="does not follow"):
        ef.follower_levels(*states(1.66, 1.37, 1.40, 1.40), 2.5, 0.3, 0.3)
    assert ef.follower_levels(*states(1.66, 1.37, 1.401, 1.40), 2.5, 0.3, 0.3)["swing"] \
        == pytest.approx(0.001)


@pytest.mark.parametrize("one, zero, target, ir, says", [
    ({"v(y_p)": 1.66}, {"v(y_p)": 1.37, "v(y_n)": 1.66}, 0.3, 0.3, "one has no v\\(y_n\\)"),
    ({"v(y_p)": 1.66, "v(y_n)": 1.37}, {}, 0.3, 0.3, "zero has no v\\(y_p\\)"),
    ({"v(y_p)": 1.66, "v(y_n)": 1.37}, {"v(y_p)": 1.37, "v(y_n)": 1.66}, 0.0, 0.3, "positive"),
    ({"v(y_p)": 1.66, "v(y_n)": 1.37}, {"v(y_p)": 1.37, "v(y_n)": 1.66}, 0.3, -1, "positive"),
])
def test_swing_with_missing_or_bad_input_fails(one, zero, target, ir, says):
    with pytest.raises(BenchError, match=says):
        ef.follower_levels(one, zero, 2.5, target, ir)


METERS = {"XQTP": "i(p)", "XQTN": "i(n)"}


@pytest.mark.parametrize("p, n, worst", [(101e-6, 97e-6, -3.0), (97e-6, 101e-6, -3.0),
                                         (104e-6, 98e-6, 4.0)])
def test_itail_is_the_source_further_from_its_target(p, n, worst):
    on = [{"i(p)": p, "i(n)": n}, {"i(p)": 100e-6, "i(n)": 100e-6}]
    off = {"i(p)": 0.0, "i(n)": 0.0}
    figures = ef.source_currents(on, off, METERS, 100e-6)
    assert figures["itail_err_pct"] == pytest.approx(worst)


@pytest.mark.parametrize("p, n", [((100e-6, 2e-7), (50e-6, 5e-8)),
                                  ((50e-6, 5e-8), (100e-6, 2e-7)),
                                  ((100e-6, -2e-7), (50e-6, 5e-8))])
def test_off_is_the_worst_source_over_its_own_on_current(p, n):
    on = [{"i(p)": p[0], "i(n)": n[0]}]
    figures = ef.source_currents(on, {"i(p)": p[1], "i(n)": n[1]}, METERS, 100e-6)
    print(figures)
    assert figures["off_pct"] == pytest.approx(0.2)


def test_off_just_past_one_percent():
    on = [{"i(p)": 100e-6, "i(n)": 100e-6}]
    for off, expected in ((1.01e-6, 1.01), (0.99e-6, 0.99)):
        figures = ef.source_currents(on, {"i(p)": off, "i(n)": 0.0}, METERS, 100e-6)
        assert figures["off_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("on, off, meters, says", [
    ([{"i(p)": 1e-4}], {"i(p)": 0, "i(n)": 0}, METERS, "no current i\\(n\\) of XQTN"),
    ([{"i(p)": 1e-4, "i(n)": 1e-4}], {"i(p)": 0}, METERS, "with EN low"),
    ([{"i(p)": 1e-4, "i(n)": 0.0}], {"i(p)": 0, "i(n)": 0}, METERS, "with EN high"),
    ([{"i(p)": 1e-4, "i(n)": 1e-4}], {"i(p)": 0, "i(n)": 0}, {}, "no source current"),
])
def test_sources_with_missing_or_dead_input_fail(on, off, meters, says):
    with pytest.raises(BenchError, match=says):
        ef.source_currents(on, off, meters, 100e-6)


# ------------------------------------------------------------------ the bench itself

def test_bench_at_tt_on_the_schematic_counts_its_runs(tmp_path, spice_stand_in):
    extracted_or_fail("gs_bias", "gs_buf_1")
    setup = schematic_setup(tmp_path, extracted=True)
    print("gs_ef_1 bench at tt on its schematic, loaded by gs_mux2_1's schematic, ngspice "
          "stood in for")
    figures = ef.figures(setup)
    print(figures)
    assert figures["runs"] == ef.RUNS == 15
    assert [runner.names for runner in spice_stand_in] == [
        ["dc", "slow", "kit_slow", *PROBES, "toggle", "toggle_hi", *RAISES]]
    assert_en_raised(spice_stand_in[0].folder, ("X1", "X2", "XDUT"))
    # the off state's operating point needs a DC path on the sources' emitter nodes
    dc_deck = (spice_stand_in[0].folder / "dc.sp").read_text()
    assert ".option rshunt=1e16" in dc_deck.splitlines()
    # signoff's rows gs_ef_1_swing, _delay, _soa, _soa_hi and Y levels judge the simulated figures
    assert_stand_in_figures(figures, ef.CELL, stand_in.top_rate(ef.DRIVER))
    assert figures["low_v"] - figures["high_v"] == pytest.approx(
        bench.cell_params(ef.DRIVER).swing)
