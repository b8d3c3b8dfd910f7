"""Tests of gesteer.crosscheck."""
import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from gesteer import bench, cdl, circuits, crosscheck as cc, design
from gesteer.crosscheck import CrossCheckError
from gesteer.params import CellParams

BANDS = {name: getattr(cc, name) for name in dir(cc) if name.startswith("BAND_")}
STEP = 1e-6


# ------------------------------------------------------------------ compare

@pytest.mark.parametrize("name", sorted(BANDS))
def test_compare_just_inside_and_just_past_each_band(name):
    band = cc.within(BANDS[name])
    second = 3.7
    for edge in (band.low, band.high):
        inside = edge + STEP if edge == band.low else edge - STEP
        past = edge - STEP if edge == band.low else edge + STEP
        print(f"{name}: ratio {inside:.6f} passes, {past:.6f} fails")
        assert cc.compare(inside * second, second, band)[1]
        assert not cc.compare(past * second, second, band)[1]


@pytest.mark.parametrize("name", sorted(BANDS))
def test_a_factor_of_two_fails_every_band_both_ways(name):
    band = cc.within(BANDS[name])
    assert not cc.compare(2.0, 1.0, band)[1]
    assert not cc.compare(1.0, 2.0, band)[1]


def test_compare_unequal_values_in_both_orders():
    band = cc.within(0.05)
    assert cc.compare(1.0, 1.04, band)[1] and cc.compare(1.04, 1.0, band)[1]
    assert not cc.compare(1.0, 1.3, band)[1] and not cc.compare(1.3, 1.0, band)[1]
    assert cc.compare(1.3, 1.0, band)[0] == pytest.approx(1 / cc.compare(1.0, 1.3, band)[0])


def test_compare_a_swapped_sign_fails():
    assert not cc.compare(-1.0, 1.0, cc.within(0.4))[1]


@pytest.mark.parametrize("bench_value, second", [
    (math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, 0.0), (None, 1.0), ("1", 1.0),
    (True, 1.0)])
def test_compare_refuses_what_is_not_a_number(bench_value, second):
    ratio, passed = cc.compare(bench_value, second, cc.within(0.5))
    assert math.isnan(ratio) and not passed


def test_a_row_with_an_error_fails():
    row = cc.failed_row("delay_ps", "gs_buf_1", cc.within(0.3), "no record")
    assert not row.passed and math.isnan(row.ratio)


# ------------------------------------------------------------------ bench figures

FIGURES = {"swing_err_pct": -2.344, "swing_ir_err_pct": -0.3706, "itail_err_pct": 0.2823,
           "delay_ps": 22.8, "fmax_ghz": 6.272, "ripple_pct": 51.37, "power_uw": 249.6,
           "off_pct": 4.37e-5, "mos_ratio": 0.7273}
PARAMS = SimpleNamespace(swing=0.3, itail=100e-6)


def test_swing_rows_recover_the_bench_swing_and_product():
    rows = cc.swing_rows(FIGURES, PARAMS, 3000.0, 100e-6, "RL 3000 ohm")
    assert rows[0].bench == pytest.approx(300 * (1 - 0.02344))
    assert rows[1].bench == pytest.approx(300 * (1 - 0.02344) / (1 - 0.003706))
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("name", ["swing_err_pct", "swing_ir_err_pct"])
def test_a_missing_figure_fails(name):
    figures = {k: v for k, v in FIGURES.items() if k != name}
    with pytest.raises(CrossCheckError, match=f"no {name}"):
        cc.swing_rows(figures, PARAMS, 3000.0, 100e-6, "RL")
    rows = []
    cc.guarded(rows, "swing_err_pct", "gs_buf_1", cc.within(0.05),
               lambda: cc.swing_rows(figures, PARAMS, 3000.0, 100e-6, "RL"))
    assert len(rows) == 1 and not rows[0].passed and name in rows[0].error


@pytest.mark.parametrize("value", [math.nan, math.inf, "22.8", None])
def test_a_garbled_figure_fails(value):
    with pytest.raises(CrossCheckError, match="delay_ps"):
        cc.figure({"delay_ps": value}, "delay_ps")


def test_a_doubled_swing_fails():
    figures = dict(FIGURES, swing_err_pct=100.0)
    assert not cc.swing_rows(figures, PARAMS, 3000.0, 100e-6, "RL")[0].passed


def test_bias_rows_hand_values():
    rows = cc.bias_rows({"itail_err_pct": 0.28}, {"itail_err_pct": 2.31}, 2.5, 1.022,
                        14780.0, 2300.0, 2000.0, 100e-6, 0.03, "Rref")
    assert rows[0].second == pytest.approx(1.478 / 14780 * 1e6)
    assert rows[1].second == pytest.approx(rows[0].second * 2300 / 2300)
    assert all(row.passed for row in rows)


def test_fmax_rows_against_the_hand_estimate_and_the_ring():
    rows = cc.fmax_rows(FIGURES, 1 / (10 * 22.8e-12))
    assert rows[0].second == pytest.approx(1 / (2 * 3.3 * 22.8e-12) / 1e9)
    assert rows[1].ratio == pytest.approx(1.0)
    assert not cc.fmax_rows(FIGURES, 2 / (10 * 22.8e-12))[1].passed


def test_ripple_row_against_the_second_simulation():
    assert cc.ripple_row(FIGURES, 51.37, "schematic").ratio == pytest.approx(1.0)
    assert not cc.ripple_row(FIGURES, 51.37 / 2, "schematic").passed
    assert not cc.ripple_row(FIGURES, 51.37 * 2, "schematic").passed


def test_load_ripple_row_uses_the_branch_mean():
    row = cc.load_ripple_row(50.0, 100e-6, 50e-6, "hand")
    assert row.second == pytest.approx(50.0) and row.passed
    assert not cc.load_ripple_row(50.0, 100e-6, 25e-6, "hand").passed


def test_mos_row_takes_the_greatest_voltage_in_either_order():
    assert cc.mos_row(FIGURES, 0.03, 0.6).second == pytest.approx(1.2 / 1.65)
    row = cc.mos_row(dict(FIGURES, mos_ratio=1.5 / 1.65), 0.03, 1.5)
    assert row.second == pytest.approx(1.5 / 1.65) and row.passed


# ------------------------------------------------------------------ delay edges

def square(t, period, delay, edge, invert=False, slow_fall=1.0):
    """A differential square wave of +-0.3 V, its edges linear over EDGE, delayed by DELAY."""
    phase = np.mod(t - delay, period)
    half = period / 2
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - half) / (edge * slow_fall), 0, 1)
    wave = 0.3 * (2 * (rise - fall) - 1)
    return -wave if invert else wave


def edge_case(delay_fall_extra=0.0, invert=False):
    period, edge = 1e-9, 40e-12
    t = np.linspace(0, 3e-9, 30001)
    vin = square(t, period, 0.0, edge)
    vout = square(t, period, 22e-12, edge)
    if delay_fall_extra:
        shifted = square(t, period, 22e-12 + delay_fall_extra, edge)
        vout = np.where(np.mod(t, period) > period / 2, shifted, vout)
    if invert:
        vout = -vout
    return t, vin, vout


def reported(t, vin, vout, after):
    from gesteer import measure
    return max(d for _, d in measure.edge_delays(t, vin, vout, after=after)) * 1e12


def test_edge_rows_pass_a_matching_delay():
    t, vin, vout = edge_case()
    rows = cc.edge_rows({"delay_ps": reported(t, vin, vout, 1.5e-9)}, t, vin, vout, 1.5e-9,
                        22e-12, "hand")
    assert [row.figure for row in rows] == ["delay_ps, rising input", "delay_ps, falling input"]
    assert all(row.passed for row in rows)


def test_edge_rows_catch_one_slow_edge():
    t, vin, vout = edge_case(delay_fall_extra=40e-12)
    rows = cc.edge_rows({"delay_ps": reported(t, vin, vout, 1.5e-9)}, t, vin, vout, 1.5e-9,
                        22e-12, "hand")
    passed = {row.figure: row.passed for row in rows}
    assert passed == {"delay_ps, rising input": True, "delay_ps, falling input": False}


def test_edge_rows_catch_swapped_edges():
    t, vin, vout = edge_case(invert=True)
    rows = []
    cc.guarded(rows, "delay_ps", "gs_buf_1", cc.within(0.3),
               lambda: cc.edge_rows({"delay_ps": 22.0}, t, vin, vout, 1.5e-9, 22e-12, "hand"))
    assert len(rows) == 1 and not rows[0].passed and "no falling output" in rows[0].error


def test_edge_rows_catch_a_doubled_delay():
    t, vin, vout = edge_case()
    rows = cc.edge_rows({"delay_ps": reported(t, vin, vout, 1.5e-9)}, t, vin, vout, 1.5e-9,
                        11e-12, "hand")
    assert not any(row.passed for row in rows)


def test_edge_rows_refuse_a_record_that_is_not_the_bench_figure():
    t, vin, vout = edge_case()
    with pytest.raises(CrossCheckError, match="reported delay_ps"):
        cc.edge_rows({"delay_ps": 30.0}, t, vin, vout, 1.5e-9, 22e-12, "hand")


# ------------------------------------------------------------------ netlists

NETLIST = """* test netlist
.subckt other Y_P VEE
C1 Y_P VEE 9f
.ends other
.subckt cell A_P Y_P Y_N CE TC VCC VEE
XRLP Y_P VCC VEE rppd w=5e-07 l=5.5e-06 ps=0 b=0 m=1
XRA Y_N MID VEE rppd w=5e-07 l=2e-06 ps=0 b=0 m=1
XRB MID VCC VEE rppd w=5e-07 l=3.5e-06 ps=0 b=0 m=1
XQ Y_P A_P CE VEE npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
Cext_1 Y_P VEE 0.5f
Cext_2 Y_N Y_P 0.25f
Cext_3 VEE Y_P
+ 1e-16
Cext_4 CE TC 0.2f
Cext_5 CE VEE 1.0f
Cext_6 TC VB 0.3f
Cext_7 A_P VEE 0.4f
.ends cell
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path.read_text()


def test_wiring_counts_a_coupling_capacitor_once(tmp_path):
    text = write(tmp_path, NETLIST)
    total, used = cc.wiring_capacitance(text, "cell", "Y_P")
    assert total == pytest.approx(0.85e-15, rel=1e-6, abs=0)
    assert sorted(name for name, *_ in used) == ["Cext_1", "Cext_2", "Cext_3"]


def test_wiring_leaves_out_a_capacitor_inside_the_group(tmp_path):
    text = write(tmp_path, NETLIST)
    total, used = cc.wiring_capacitance(text, "cell", ("CE", "TC"))
    assert total == pytest.approx(1.3e-15, rel=1e-6, abs=0)
    assert "Cext_4" not in [name for name, *_ in used]


@pytest.mark.parametrize("value", ["0.5ff", "abc", "1e", "0.5 f"])
def test_wiring_fails_on_a_garbled_value(tmp_path, value):
    text = write(tmp_path, NETLIST.replace("Cext_1 Y_P VEE 0.5f", f"Cext_1 Y_P VEE {value}"))
    with pytest.raises(CrossCheckError):
        cc.wiring_capacitance(text, "cell", "Y_P")


def test_wiring_fails_on_a_short_line_a_missing_cell_or_no_capacitor(tmp_path):
    text = write(tmp_path, NETLIST)
    with pytest.raises(CrossCheckError, match="unreadable"):
        cc.wiring_capacitance(text.replace("Cext_7 A_P VEE 0.4f", "Cext_7 A_P"), "cell", "A_P")
    with pytest.raises(CrossCheckError, match="no .subckt"):
        cc.wiring_capacitance(text, "nocell", "Y_P")
    with pytest.raises(CrossCheckError, match="no capacitor"):
        cc.wiring_capacitance(text, "cell", "VCC")


def test_spice_numbers():
    assert cc.spice_number("0.176f", "x") == pytest.approx(0.176e-15, rel=1e-6, abs=0)
    assert cc.spice_number("5e-07", "x") == pytest.approx(5e-7)
    assert cc.spice_number("2.2k", "x") == pytest.approx(2200)
    assert cc.spice_number("1Meg", "x") == pytest.approx(1e6)
    with pytest.raises(CrossCheckError):
        cc.spice_number("nan", "x")


def test_chain_resistance_from_the_drawn_segments(tmp_path):
    found = cc.parts(write(tmp_path, NETLIST), "cell")
    one, _ = cc.chain_resistance(found, "Y_P", "VCC", 260.0, 35.0)
    assert one == pytest.approx(3000.0)
    two, path = cc.chain_resistance(found, "Y_N", "VCC", 260.0, 35.0)
    assert [p.name for p in path] == ["XRA", "XRB"]
    assert two == pytest.approx(260 * 11 + 280)
    with pytest.raises(CrossCheckError, match="no single resistor chain"):
        cc.chain_resistance(found, "Y_P", "VEE", 260.0, 35.0)


# ------------------------------------------------------------------ supply filter

FILTERED = """* filtered cell
.subckt cell A_P Y_P Y_N VCC VEE
XRLP1 Y_P Y_P_1 VEE rppd w=5e-07 l=2.615e-06 ps=0 b=0 m=1
XRLP2 Y_P_1 VCCI VEE rppd w=5e-07 l=2.615e-06 ps=0 b=0 m=1
XRLN1 Y_N Y_N_1 VEE rppd w=5e-07 l=2.615e-06 ps=0 b=0 m=1
XRLN2 Y_N_1 VCCI VEE rppd w=5e-07 l=2.615e-06 ps=0 b=0 m=1
XRF VCCI VCC VEE rppd w=5e-07 l=6.9e-07 ps=0 b=0 m=1
XCF VCCI VEE cap_cmim w=3.2075e-05 l=1.332e-05 m=1
Cext_1 VCCI VEE 1f
.ends cell
"""


def test_filter_parts_and_their_values(tmp_path):
    found = cc.parts(write(tmp_path, FILTERED), "cell")
    rf, (cf,) = cc.filter_parts(found)
    assert (rf.name, cf.name) == ("XRF", "XCF")
    assert cc.drawn_resistance(rf, 260.0, 35.0) == pytest.approx(260 * 1.38 + 140)
    assert cc.drawn_capacitance(cf, 1.5e-15, 40e-18) == pytest.approx(
        1.5e-15 * 32.075 * 13.32 + 40e-18 * 2 * (32.075 + 13.32))

    # a Cf split into several cap_cmim is read whole
    two = FILTERED.replace("Cext_1", "XCF2 VCCI VEE cap_cmim w=1e-06 l=1e-06\nCext_1")
    rf, caps = cc.filter_parts(cc.parts(write(tmp_path, two), "cell"))
    assert [p.name for p in caps] == ["XCF", "XCF2"]

    without = FILTERED.replace("XRF VCCI VCC", "XRF VCCI VB")
    no_cap = FILTERED.replace("XCF VCCI VEE cap_cmim", "XCF VB VEE cap_cmim")
    for text in (without, no_cap, NETLIST):
        with pytest.raises(CrossCheckError, match="not one and at least one"):
            cc.filter_parts(cc.parts(write(tmp_path, text), "cell"))


def test_kit_mim_reads_the_kit():
    assert cc.kit_mim("tt") == (pytest.approx(1.5e-15, rel=1e-6, abs=0),
                                pytest.approx(40e-18, rel=1e-6, abs=0))
    assert cc.kit_mim("ss")[0] == pytest.approx(1.1 * 1.5e-15, rel=1e-6, abs=0)


def test_schematic_cell_has_an_ideal_filter():
    text = cdl.write(circuits.make(CellParams.checked(type="buf")))
    out = cc.schematic_cell(text, "gs_buf_1", "XRF", 498.8, {"XCF": 6.4449e-13})
    lines = out.splitlines()
    assert "RXRF VCCI VCC 498.8" in lines and "CXCF VCCI VEE 6.4449e-13" in lines
    assert not any(line.startswith(("XRF ", "XCF ", "MMN ")) for line in lines)
    assert any(line.startswith("XMMN SW EN VEE VEE sg13_lv_nmos") for line in lines)


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("XCF VCCI", "XC2 VCCI"), "has no XCF"),
    (lambda t: t.replace(".ends", "XRF VCCI VCC VEE rppd w=500n l=690n\n.ends"), "repeated XRF"),
    (lambda t: t.replace("gs_buf_1 A_P", "gs_other A_P"), "has no XCF, XRF"),
])
def test_schematic_cell_refuses_a_missing_or_repeated_part(edit, says):
    text = edit(cdl.write(circuits.make(CellParams.checked(type="buf"))))
    with pytest.raises(CrossCheckError, match=says):
        cc.schematic_cell(text, "gs_buf_1", "XRF", 498.8, {"XCF": 6.4449e-13})


def test_probe_cell_moves_the_loads_behind_a_zero_volt_source(tmp_path):
    found = cc.parts(write(tmp_path, FILTERED), "cell")
    loads = [cc.chain(found, start, "VCCI")[-1] for start in ("Y_P", "Y_N")]
    assert [p.name for p in loads] == ["XRLP2", "XRLN2"]
    out = cc.probe_cell(FILTERED, "cell", loads).splitlines()
    assert out[:2] == [".subckt cell_probe A_P Y_P Y_N VCC VEE", "VLOADS VCCI VCCI_LOADS 0"]
    assert out[-1] == ".ends cell_probe"
    assert "XRLP2 Y_P_1 VCCI_LOADS VEE rppd w=5e-07 l=2.615e-06 ps=0 b=0 m=1" in out
    assert "XRF VCCI VCC VEE rppd w=5e-07 l=6.9e-07 ps=0 b=0 m=1" in out
    assert "Cext_1 VCCI VEE 1f" in out


def test_probe_cell_refuses_a_load_off_vcci_or_missing(tmp_path):
    found = cc.parts(write(tmp_path, FILTERED), "cell")
    with pytest.raises(CrossCheckError, match="XRLP1 does not end on VCCI"):
        cc.probe_cell(FILTERED, "cell", [found["XRLP1"]])
    other = cc.parts(write(tmp_path, NETLIST), "cell")
    with pytest.raises(CrossCheckError, match="no device XRA"):
        cc.probe_cell(FILTERED, "cell", [other["XRA"]])


def test_kit_resistor_reads_the_kit():
    sheet, head = cc.kit_resistor("tt")
    assert (sheet, head) == (pytest.approx(260.0), pytest.approx(35.0))
    assert cc.kit_resistor("ss")[0] == pytest.approx(286.0)


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="ihp-sg13g2"):
        cc.kit_resistor("tt")


# ------------------------------------------------------------------ dc output

DC_OUTPUT = """Circuit: * dc states
@@ one
v(c) = 9.0e-01
v(b) = 1.0e+00
v(e) = 2.3e-01
i(veed) = 1.0e-04
@@ off
v(c) = 1.7e+00
v(b) = 1.0e+00
v(e) = 6.2e-01
i(veed) = 4.4e-11
"""


def test_dc_states_reads_each_block():
    states = cc.dc_states(DC_OUTPUT)
    assert set(states) == {"one", "off"}
    assert states["off"]["v(c)"] == pytest.approx(1.7)


@pytest.mark.parametrize("text", ["no blocks here", DC_OUTPUT.replace("1.7e+00", "1.7x"),
                                  "@@ one\n@@ off\nv(c) = 1\n"])
def test_dc_states_fails_on_a_garbled_output(text):
    with pytest.raises((CrossCheckError, ValueError)):
        cc.dc_states(text)


class TwoHbts:
    def __init__(self, order):
        self.order = order

    def hbts(self):
        devices = [("XQT", "v(c)", "v(b)", "v(e)"), ("XQR", "v(c2)", "v(b)", "v(e)")]
        return devices if self.order else devices[::-1]


LIMITS = {"vce_max": 1.6, "vbe_max": 1.6, "vbc_max": 5.1}


@pytest.mark.parametrize("order", [True, False])
def test_worst_hbt_in_either_order(order):
    states = {"one": {"v(c)": 0.9, "v(c2)": 2.0, "v(b)": 1.0, "v(e)": 0.23},
              "off": {"v(c)": 1.7, "v(c2)": 1.0, "v(b)": 1.0, "v(e)": 0.62}}
    state, device, ratio, what = cc.worst_hbt(TwoHbts(order), states, ["one", "off"], LIMITS)
    assert (state, device, what) == ("one", "XQR", "vce")
    assert ratio == pytest.approx(1.77 / 1.6)


def test_worst_hbt_fails_on_a_missing_state_or_vector():
    states = {"one": {"v(c)": 0.9, "v(c2)": 2.0, "v(b)": 1.0, "v(e)": 0.23}}
    with pytest.raises(CrossCheckError, match="no state off"):
        cc.worst_hbt(TwoHbts(True), states, ["one", "off"], LIMITS)
    del states["one"]["v(c2)"]
    with pytest.raises(CrossCheckError, match="v\\(c2\\)"):
        cc.worst_hbt(TwoHbts(True), states, ["one"], LIMITS)


# ------------------------------------------------------------------ hand models

def test_bias_point_matches_the_design_vb():
    vb, iref = cc.bias_point(2.5, 14780.0, 2300.0, 0.792, 100e-6, cc.thermal_voltage(25))
    assert vb == pytest.approx(1.022, abs=1e-3)
    assert iref == pytest.approx(100e-6, rel=1e-2)


def test_vbe_falls_one_decade_at_a_time():
    vt = cc.thermal_voltage(25)
    assert cc.vbe_at(10e-6, 0.792, 100e-6, vt) == pytest.approx(0.792 - vt * math.log(10))
    with pytest.raises(CrossCheckError):
        cc.vbe_at(0.0, 0.792, 100e-6, vt)


def test_pulse_pair_without_a_load_filter_is_the_two_currents():
    pp = cc.pulse_pair_pp(1e-15, 10e-12, 20e-12, 80e-12, 1e-15)
    assert pp == pytest.approx(1e-15 / 10e-12 + 1e-15 / 20e-12, rel=1e-6)


def test_pulse_pair_doubles_with_the_charge_and_falls_with_the_filter():
    one = cc.pulse_pair_pp(1e-15, 15e-12, 35e-12, 80e-12, 30e-12)
    assert cc.pulse_pair_pp(2e-15, 15e-12, 35e-12, 80e-12, 30e-12) == pytest.approx(2 * one)
    assert one < 1e-15 / 15e-12 + 1e-15 / 35e-12


def test_pulse_pair_refuses_edges_longer_than_the_half_period():
    with pytest.raises(CrossCheckError, match="exceed"):
        cc.pulse_pair_pp(1e-15, 50e-12, 50e-12, 80e-12, 30e-12)


def test_dip_times_of_a_triangle():
    t = np.linspace(0, 1e-9, 10001)
    period = 100e-12
    phase = np.mod(t, period)
    v = np.where(phase < 20e-12, 1.7 - 0.1 * phase / 20e-12,
                 np.where(phase < 60e-12, 1.6 + 0.1 * (phase - 20e-12) / 40e-12, 1.7))
    depth, fall, rise = cc.dip_times(t, v, 0.5e-9)
    assert depth == pytest.approx(0.1, rel=1e-3)
    assert fall == pytest.approx(0.8 * 20e-12, rel=1e-2)
    assert rise == pytest.approx(0.8 * 40e-12, rel=1e-2)


def test_dip_times_of_a_flat_node_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(CrossCheckError, match="does not move"):
        cc.dip_times(t, np.full_like(t, 1.7), 0.5e-9)


def test_frequency_of_a_sine_and_its_failures():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.25 * np.sin(2 * np.pi * 4.7e9 * t)
    assert cc.frequency(t, v, 5e-9, 0.3) == pytest.approx(4.7e9, rel=1e-3)
    with pytest.raises(CrossCheckError, match="does not swing"):
        cc.frequency(t, v / 10, 5e-9, 0.3)
    with pytest.raises(CrossCheckError, match="rising crossings"):
        cc.frequency(t, v, 9e-9, 0.3)


def test_ring_body_crosses_the_last_stage_once():
    body = cc.ring_body(0.3, 2.5)
    assert "X5 n4_p n4_n n0_n n0_p en vb vcc 0 gs_buf_1" in body
    assert body.count(" gs_buf_1") == cc.RING_STAGES
    # it starts from the L1 levels of a filtered stage
    assert f".ic v(n0_p)={2.5 - design.V_FILTER:g} v(n0_n)={2.2 - design.V_FILTER:g}" in body


# ------------------------------------------------------------------ report

def test_report_names_the_run_and_every_failure():
    rows = [cc.Row("swing_err_pct", "gs_buf_1", 293.0, 300.0, "mV", "Itail x RL",
                   cc.within(0.05)),
            cc.Row("delay_ps, falling input", "gs_buf_1", 45.6, 21.2, "ps", "0.69 RL CL",
                   cc.within(0.3)),
            cc.failed_row("off_pct", "gs_buf_1", cc.within(0.2), "no i(veed)")]
    result = {"rows": rows, "seconds": 42.0, "runs": 18, "bench_runs": 13, "second_runs": 5,
              "temp": 25, "vdd": 2.5}
    text = cc.format_report(result, "python -m gesteer.crosscheck", "abc1234 with uncommitted "
                            "changes")
    first = text.splitlines()[0]
    assert "Written by gesteer.crosscheck" in first
    assert "commit abc1234 with uncommitted changes, corner tt" in text
    assert "| swing_err_pct | gs_buf_1 | 293 mV | 300 mV |" in text
    assert "2 of 3 comparisons fall outside their band" in text
    assert "could not run: no i(veed)" in text
    assert text.count("| FAIL |") == 2
    assert "ripple_pct, loads' branch checks the charge" in text


# ------------------------------------------------------------------ ngspice

@pytest.fixture
def runner(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    from gesteer import spice
    return spice.Runner(tmp_path)


def test_ac_reading_of_a_known_capacitor(runner):
    """ngspice: the sign and scale that capacitance_deck uses, on a plain 5 fF capacitor."""
    deck = ("* known capacitor\nV1 a 0 dc 1 ac 1\nC1 a 0 5f\n.control\n"
            f"ac lin 1 {cc.AC_HZ:g} {cc.AC_HZ:g}\nlet omega = 2 * pi * {cc.AC_HZ:g}\n"
            "let c_known = -imag(i(v1)) / omega\nprint c_known\n.endc\n.end\n")
    from gesteer import measure
    value = measure.read_prints(runner.run("known", deck), ["c_known"])["c_known"]
    assert value == pytest.approx(5e-15, rel=1e-6, abs=0)


def test_device_capacitances_of_the_extracted_cell(runner):
    """ngspice: every device capacitance of the drawn cell is a few femtofarads."""
    netlist = bench.extracted("gs_buf_1")
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing (make pex)")
    from gesteer import spice
    found = cc.parts(netlist.read_text(), "gs_buf_1")
    top = "VCCI" if any("VCCI" in p.nodes for p in found.values()) else "VCC"
    hand = {"vcc": 2.5, "itail": 100e-6, "vb": 1.022, "top": top, "v_top": 2.45,
            "v_cross": 2.3, "v_ce": 1.658, "v_tc": 0.866}
    caps = cc.device_capacitances(runner, f"{spice.models('tt')}\n.temp 25", found, hand)
    print({k: f"{v * 1e15:.3g} fF" for k, v in caps.items()})
    assert all(0.1e-15 < v < 20e-15 for v in caps.values())
    assert caps["c_in"] > caps["c_emitter"]


def test_probe_current_reads_inside_a_subcircuit(runner):
    """ngspice: the name under which the loads' current of the probed copy is read."""
    cell = ".subckt t_f A VCC\nRF VCCI VCC 100\nRL1 A VCCI 1k\n.ends t_f\n"
    found = {"RL1": cc.Part("RL1", ["A", "VCCI"], "r", {}, "RL1 A VCCI 1k")}
    probe = cc.probe_cell(cell, "t_f", [found["RL1"]])
    deck = (f"* probe\n{probe}V1 vcc 0 1.1\nX1 0 vcc t_f_probe\n.control\nop\n"
            "let iloads = i(v.x1.vloads)\nprint iloads\n.endc\n.end\n")
    from gesteer import measure
    value = measure.read_prints(runner.run("probe", deck), ["iloads"])["iloads"]
    assert value == pytest.approx(1e-3, rel=1e-6)


def test_level_rows_from_vf_swing_and_vbe():
    print("L2 levels of the follower against Vf + Vbe and Vf + swing + Vbe")
    rows = cc.level_rows({"high_v": 0.842, "low_v": 1.142}, 0.05, 0.3, 0.792, 100e-6)
    assert [row.figure for row in rows] == ["high_v", "low_v"]
    assert rows[0].second == pytest.approx(0.842) and rows[1].second == pytest.approx(1.142)
    assert all(row.passed for row in rows)


def test_level_rows_catch_swapped_levels():
    print("high and low swapped, and a doubled Vbe")
    rows = cc.level_rows({"high_v": 1.142, "low_v": 0.842}, 0.05, 0.3, 0.792, 100e-6)
    assert not any(row.passed for row in rows)
    rows = cc.level_rows({"high_v": 0.842 + 0.792, "low_v": 1.142}, 0.05, 0.3, 0.792, 100e-6)
    assert not rows[0].passed and rows[1].passed


def test_level_rows_fail_on_a_missing_level():
    print("no low_v figure")
    with pytest.raises(cc.CrossCheckError):
        cc.level_rows({"high_v": 0.842}, 0.05, 0.3, 0.792, 100e-6)


def test_lone_follower_vbe_near_the_design_value(tmp_path):
    print("one npn13G2 follower of build/pex/gs_ef_1.spice at 100 uA, tt")
    from gesteer import spice
    header = f"{spice.models('tt')}\n.temp 25"
    part = cc.parts(bench.extracted("gs_ef_1").read_text(), "gs_ef_1")["XQFP"]
    vbe = cc.follower_vbe(spice.Runner(tmp_path), header, part, 2.5, 2.45, 100e-6)
    assert vbe == pytest.approx(design.VBE_100U_25C, abs=0.01)


def test_the_bench_parts_it_reads_exist():
    print("names that run_checks takes from the benches and gesteer.bench")
    buf_bench = cc.load_bench(cc.CELL)
    for name in ("figures", "toggle", "chain", "DUT", "SLOW_HZ", "SLOW_PERIODS",
                 "TOGGLE_PERIODS"):
        assert hasattr(buf_bench, name), name
    for name in ("figures", "OTHERS"):
        assert hasattr(cc.load_bench(cc.FOLLOWER), name), name
    for name in ("load_top", "kit_figures", "local_setup", "read_subckt"):
        assert hasattr(bench, name), name
